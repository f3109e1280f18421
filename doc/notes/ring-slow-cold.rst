Ring: slow and cold is the lowest top of the range
==================================================

At the slow-cold crossing (ss, 1.71 V, -40 C, resistors and capacitors high) the phases bench
found no band at 800 MHz. Band 15 with the DAC at full code ran at 681 MHz, against 777 MHz at the
ss corner of the sign-off (1.71 V, 105 C). The threshold voltage rises in the cold and the low
supply leaves the starved ring little headroom, which outweighs the faster mobility. The band
legs must therefore be sized for 800 MHz at slow-cold, not at slow-hot, and the margin in the
Blocks section of the poiseclk architecture has to be held there.

The ring bench's range pass at ss_cold agrees: 251 to 670 MHz over the 16 bands, with the
bands still overlapping by at least 50%.

Runs: ``make crossings`` (phases at ss_cold), the range pass of
``python3 scripts/crossings.py --bench ring --corner ss_cold`` (stopped before its divider pass), and
``signoff sim signoff/poiseclk.toml phases --corner ss --samples 0 -j 1`` for the ss corner, both
on the schematic.

The equal-ratio ring reaches 816.1 MHz at ss_cold (band 15 at full code) and runs down to 163.8
MHz (band 0 at code 0), with every row of the ring bench met on the schematic (ring bench at
ss_cold, commit 44ab7be, /work/runs/ring/crossings/ring_ss_cold, doc/crossings.rst). Its top at
ss is 861.6 MHz, so slow-cold is still the lowest top, and its 2% of margin is far less than
extraction will take.
