DAC reference slow to start
===========================

In the first tuning runs of the loop bench (schematic, tt) the ring never reached its band frequency within 150 ns of enable. The
DAC's reference diode has about 7 pF of gate, and the band copy (about 17 uA) needs some 250 ns to
charge it, while the bias's vcm divider needs about 170 ns. The benches now start with the bias on at
the operating point, which is the state that self-refresh keeps, and enable only the ring after it.
A cold start has to wait for the reference, and the start-up budget must allow for it.
