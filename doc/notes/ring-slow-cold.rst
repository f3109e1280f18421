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
