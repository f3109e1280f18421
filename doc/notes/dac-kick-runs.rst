DAC kick: one short run per carry
=================================

Cause
-----

The earlier kick deck (one ngspice deck, since replaced by scripts/dac_kick.py) ran the ring and the DAC through all eight measured carries
and borrows in one transient of 1272 ns at band 8. Between two measured steps the code jumped on
to the next pair. The ring's frequency drifts for a while after a start or a jump, and that drift
would read as a kick, so the deck waited 250 ns after the start and 60 to 220 ns after each jump. Three quarters of the run were
waits. It took 411 s of CPU and 6.9 minutes of wall time at tt (``signoff sim
signoff/poiseclk.toml dac_kick --corner tt -j 1``, build/kick-before-tt, commit 506821f), and it
runs at three corners in every CI run.

Fix
---

scripts/dac_kick.py runs one short deck per carry, two at a time. Each deck starts from the
operating point with the DAC already at the code before the step, starts the ring at 1 ns and
changes the code 60.3 ns later, so no jump of the code comes ahead of the measured step. The code
goes through the same source inverters, 0.3 ns after a reference rise, and the ring carries the
same loads and held divider as in the deck. The kick is formed as the deck formed it (the period
over some 19 ns before the step and from 20 ns after it, and the edge about one reference period
on against an instant change of period), now in Python from the edges of ph0, with tests in
tests/test_dac_kick.py. The bench prints the kick of each carry (``kick_bit6_ps`` and so on) and
``carry_kick_ps``, the largest size.

The wait after the ring's start was chosen from null runs, in which the code stays at 2048 and
the kick is formed at updates every 10 ns (scratch runs at tt and ss, schematic, build/kick-null).
The drift read as a kick falls from 31 ps at tt and 11 ps at ss for an update at 21 ns to under
0.5 ps at 51 ns. From there on the null kick scatters by up to 3 ps either way with no trend up to
141 ns. That scatter is the deck's own numerical noise, and it is in every figure of the old deck
too. The code changes 10 ns after the drift has gone at the slower corner.

Results
-------

Schematic, band 8. Old deck: ``signoff sim signoff/poiseclk.toml dac_kick --corner C -j 1`` at
commit 506821f (build/kick-before-C). New bench: ``signoff sim CONFIG dac_kick --corner C -j 1`` at
commit 4c81b78, with a scratch configuration whose dac_kick entry runs ``python3
scripts/dac_kick.py`` on the cells bias, dac, ring, phase_buf, clock_buf, div2 and count58
(build/kick-after-C). Kicks in ps, CPU in s, wall in minutes and seconds. The old deck's runs at ss and ff went
side by side, each on one core.

==============  ======  ======  ======  ======  ======  ======  ======  ======  =====  =====  =====
Run             bit 6   bit 5   bit 4   bit 3   bit 2   bit 1   bit 0   bit 7   worst  CPU    wall
==============  ======  ======  ======  ======  ======  ======  ======  ======  =====  =====  =====
old deck, tt    -64.6   -79.9   -4.7    -46.3   13.2    -36.4   19.2    -218.5  218.5  411    6:52
new bench, tt   -63.9   -82.1   -2.2    -44.8   10.5    -37.8   17.1    -219.7  219.7  330    3:09
old deck, ss    -60.6   -74.6   -5.9    -41.7   10.4    -33.1   14.5    -201.1  201.1  310    5:12
new bench, ss   -60.9   -75.4   -3.7    -42.9   10.6    -33.8   16.4    -199.3  199.3  218    1:53
old deck, ff    -50.5   -75.0   0.7     -45.5   15.0    -38.5   20.9    -194.6  194.6  583    9:46
new bench, ff   -50.9   -73.8   -0.2    -45.6   14.7    -39.4   19.1    -193.7  193.7  413    3:32
==============  ======  ======  ======  ======  ======  ======  ======  ======  =====  =====  =====

Every carry moves by at most 2.8 ps, inside the scatter of the null runs, and the worst kick by at
most 0.9%. Over the three corners the bench takes 961 s of CPU against 1304 s. A KLU run of the bit
7 deck at tt read -221.1 ps and saved only 7% of its CPU, so the bench keeps the default solver.
