DAC kick bench: cost per carry
==============================

The dac_kick bench now enables the ring from the operating point and holds r0 and r1 low there,
which is the state that the ring's stop circuit holds. The ring starts at time 0 without the kick
that an enable edge gives idac through the header, and the code changes 20.3 ns later. The eight
carries of a corner go through two ngspice processes of four transients each. Between transients the
deck alters the PWL points of the twelve code sources, so every transient still starts from its own
operating point with the DAC at the code before the step. The period before the step is now taken
over the whole ring cycles in the 8 ns ahead of it, and the run stops 42 ns after the step.
Everything else (band 8, the loads, the source inverters and the kick formed from ph0) is as in the
note on one short run per carry, except that the divider's input stage stands in for the held
divider and the transients run with the KLU solver (see Divider input and KLU).

Cause
-----

Each carry cost a 106 ns transient in a process of its own. The ring started from an enable edge at
1 ns, and the code changed 60.3 ns later, because the recovery from that edge would have read as a
kick. The window for the period before the step began 19.5 ns ahead of it, and the transient ran 45
ns past it, of which some 41 ns are needed. Of the 106 ns, 61 ns came before the step. The work of a
transient is close to proportional to its length. At tt both starts save about 54 points of ph0 per
ns, and the held start takes about 310 Newton iterations per ns.

The period before the step only sets where the step falls within a ring cycle, so an error in it
moves the kick by at most 1.5 times that error. The old window counted as many cycles as the 19 ns
window after the step and could end up to one period minus 0.5 ns past the step, so an edge that the
step had already moved could enter it. The new window counts the whole cycles that end before the
step.

Zero check
----------

A run with the code held at 2048 gives the bench's own zero. The kick and the period drift are
formed along one 150 ns record, at updates every 5 ns. It runs with ``python3 scripts/dac_kick.py
--zero`` in place of the bench's command (a scratch copy of the configuration,
build/kick-zero.toml).

======  ====================  =======================  ==================  ================
Corner  Zero kick at 20.3 ns  Zero kick, 25 to 105 ns  Standard deviation  Drift at 20.3 ns
======  ====================  =======================  ==================  ================
tt      -2.2 ps               -2.4 to 3.1 ps           1.5 ps              84 ppm
ss      -0.7 ps               -1.6 to 2.6 ps           1.1 ps              -173 ppm
ff      -0.2 ps               -2.0 to 1.4 ps           0.8 ps              -86 ppm
======  ====================  =======================  ==================  ================

Schematic, band 8, code 2048, commit a866f93 (``signoff sim build/kick-zero.toml dac_kick --corner C
--out build/kick-zero2-C -j 1``). The standard deviation is that of the zero kicks from 25 to 105
ns. The drift is the period after the update against the period before it. From 25 to 105 ns it
stays between -176 and 288 ppm at every corner. At 15.3 ns the drift was still -267, -755 and -16
ppm.

From an update at 20.3 ns on, the zero kick stays within the scatter that it shows anywhere up to
105 ns. The drift at ss is slightly outside its later range, and through the position of the step
within a cycle it can move a kick by at most 0.4 ps. The scatter itself is the bench's numerical
noise. An earlier record of the same circuit, whose code sources' breakpoints and reference edges
lay 15 ns later (build/kick-zero-C, from an uncommitted state of the script), gave zero kicks that
differ from these by up to 5.1 ps at tt and 2.4 ps at ss at the same updates, with the kicks formed
the same way from its saved edges. One carry's kick can't be resolved more finely than that with
this bench.

Results
-------

All figures are from the schematic, band 8. Before: ``signoff sim signoff/poiseclk.toml dac_kick
--corner C --out build/kick-C-before -j 1`` at commit a0f759c. After: the same command at commit
a866f93 (build/kick-C-after). The old bench's ff run went through a scratch configuration
(build/kick-before.toml) whose dac_kick command runs the script of commit a0f759c, because the
script had changed by then. Kicks in ps. CPU in s is the user time of the ``signoff sim`` command
with all its ngspice processes, and wall time is in minutes and seconds.

==============  ======  ======  ======  ======  ======  ======  ======  =======  =====  =====  ====
Run             bit 6   bit 5   bit 4   bit 3   bit 2   bit 1   bit 0   bit 7    worst  CPU    wall
==============  ======  ======  ======  ======  ======  ======  ======  =======  =====  =====  ====
before, tt      -63.9   -82.1   -2.2    -44.8   10.5    -37.8   17.1    -219.7   219.7  339    2:54
after, tt       -65.5   -80.4   -4.9    -48.1   12.1    -37.8   16.0    -218.1   218.1  237    2:02
before, ss      -60.9   -75.4   -3.7    -42.9   10.6    -33.8   16.4    -199.3   199.3  245    2:08
after, ss       -61.0   -75.2   -4.4    -43.1   9.9     -35.1   13.6    -198.9   198.9  173    1:29
before, ff      -50.9   -73.8   -0.2    -45.6   14.7    -39.4   19.1    -193.7   193.7  583    5:05
after, ff       -50.9   -72.8   0.6     -45.1   15.1    -38.3   17.5    -195.6   195.6  293    2:30
==============  ======  ======  ======  ======  ======  ======  ======  =======  =====  =====  ====

The runs in the table went one corner at a time, each with its two ngspice processes, while other
jobs shared the machine, so their CPU varied by some 30% with the load. For a comparison under one
load, both benches ran side by side at tt with one ngspice process each (``DAC_KICK_JOBS=1``,
build/kick-tt-before-j1 and build/kick-tt-after-j1). The old bench took 330 s and the new one 203 s,
38% less. The new bench gave the same kicks in one process as in two.

The saved points of ph0 do not depend on load. They fell from 45696 to 26867 at tt, from 39672 to
23392 at ss and from 57806 to 34122 at ff, 41% at each corner. The new bench's Newton iterations
(153303 at tt, 113674 at ss, 220568 at ff) scale with the simulated time in the same way: a run with
the held start and the code change at 60.3 ns took 251241 at tt, and 153303 is 61% of that for 61%
of the simulated time. Reading the models and the operating point cost some 4 s of each process (a
0.2 ns run of the new deck outside sign-off).

The changes are of the size of the differences between the two zero records of one circuit. The
worst kick moves by 0.7% at tt, 0.2% at ss and 0.99% at ff (193.7 to 195.6 ps). The carries move by
up to 3.2 ps at tt (bit 3), 2.8 ps at ss (bit 0) and 1.9 ps at ff (bit 7). Seven of the 24 kicks are
more than 1 ps and 3% away from the old bench's: bits 4, 3, 2 and 0 at tt, bits 1 and 0 at ss, and
bit 0 at ff.

A difference of that size comes from any change in how the transient starts, not from the shorter
wait. With the held start but the old wait and windows (code change at 60.3 ns, scratch runs
build/kick-tt-held60 and build/kick-ff-held60 from an uncommitted state of the script), the tt kicks
moved from the old bench's by up to 4.7 ps (bit 5 -77.3 ps, bit 3 -48.5, bit 2 8.3, bit 7 -217.5),
six of the eight by more than 1 ps and 3%, and the ff kicks by up to 1.2 ps. A kick is formed from
one landed edge, so it carries the ring's numerical phase wander over some 20 ns, which is the
scatter of the zero check.

The new window alone, applied to the old bench's own records (same waveforms, no new simulation),
moves every kick by 0.5 ps or less, except bit 6 at ss by 1.1 ps, where the old window reached past
the step.

Divider input and KLU
---------------------

The held divider is gone from the kick decks. In its place clk drives div2's input inverter with
10 fF for the gates that it drives (DIVIDER_INPUT in scripts/ring_bench.py), so the clock buffer
sees the same load. div2 has no reset, so the held divider's first stage and the counter's clock
still toggled at every ring cycle, and no figure of this bench reads them. The transients also run
with the KLU solver. The windows and the stop 42 ns after the step are unchanged.

Both benches ran side by side at tt with one ngspice process each (``DAC_KICK_JOBS=1``), the old
one from an export of commit 4036118 (/work/runs/ringc_kick_tt_before2) and the new one at commit
657601e (/work/runs/ringc_kick_tt_after2).

==========  =======  ===========  ==========
Bench       CPU (s)  Time points  Iterations
==========  =======  ===========  ==========
before      175.7    33877        150009
after       118.1    34000        149184
==========  =======  ===========  ==========

The counts hardly move, so the 33% is saved in the cost of each iteration. The corner runs below
took 156.6, 118.8 and 228.6 s of CPU and 1:20, 1:02 and 2:04 of wall time at tt, ss and ff with
two processes, while other jobs kept the machine's load near 7.

Kicks in ps, schematic, band 8. Before: the CI run of commit 71772fb, whose script and cells are
those of 4036118. After: ``signoff sim signoff/poiseclk.toml dac_kick --corner C --out
/work/runs/ringc_kick_C_after -j 1`` at commit a09e434 (the kick script of 657601e, which later
commits change in a comment only).

==========  ======  ======  ======  ======  ======  ======  ======  =======  ===========
Run         bit 6   bit 5   bit 4   bit 3   bit 2   bit 1   bit 0   bit 7    carry_kick
==========  ======  ======  ======  ======  ======  ======  ======  =======  ===========
before, tt  -33.3   -64.0   4.3     -39.8   15.8    -35.2   18.0    -158.3   158.26
after, tt   -34.1   -62.0   4.2     -43.5   16.9    -35.4   18.6    -158.8   158.79
before, ss  -36.3   -56.7   2.2     -36.7   11.6    -31.6   15.2    -148.6   148.62
after, ss   -36.1   -56.8   1.4     -36.3   11.5    -31.0   14.1    -148.6   148.56
before, ff  -26.6   -60.8   9.5     -40.3   18.4    -36.5   22.5    -142.8   142.83
after, ff   -26.6   -60.3   9.7     -40.8   19.1    -35.6   24.0    -142.6   142.55
==========  ======  ======  ======  ======  ======  ======  ======  =======  ===========

carry_kick moves by +0.53, -0.06 and -0.28 ps. The single kicks move by up to 3.7 ps at tt (bit
3), 1.1 ps at ss and 1.5 ps at ff, the size of the changes that any change in how the transient
starts gave before (see Results).

Zero run
~~~~~~~~

The zero check (``python3 scripts/dac_kick.py --zero`` through a scratch copy of the
configuration, build/kick-zero.toml) ran on the cut bench at each corner
(/work/runs/ringc_zero_C_after, commit 657601e's script) and on the old bench at tt beside it
(/work/runs/ringc_zero_tt_before, export of 4036118).

============  ====================  =======================  ==================  ================
Run           Zero kick at 20.3 ns  Zero kick, 25 to 105 ns  Standard deviation  Drift at 20.3 ns
============  ====================  =======================  ==================  ================
before, tt    0.37 ps               -0.95 to 1.19 ps         0.63 ps             -37 ppm
after, tt     -1.38 ps              -1.09 to 1.26 ps         0.65 ps             -130 ppm
after, ss     0.17 ps               -1.31 to 1.09 ps         0.68 ps             -245 ppm
after, ff     1.68 ps               -1.25 to 1.32 ps         0.75 ps             14 ppm
============  ====================  =======================  ==================  ================

The cut leaves the zero run's scatter where it was, 0.65 against 0.63 ps at tt, and on this ring
the scatter is less than half of the 1.5 ps of commit a866f93's record above. The two tt records
differ by 0.74 ps rms and at most 1.6 ps at the same updates. That is the size of the carry_kick
changes above, while single carries moved by up to 3.7 ps, so a single carry's kick still carries
more numerical wander than the zero run shows.

Window after the step
~~~~~~~~~~~~~~~~~~~~~

The same cut on the retimed cell also read the period after the step over 12 ns, which let each
transient stop 35 ns after the step. With the product DAC that window moves carry_kick by more
than the bench's scatter. Read from the old bench's own records at tt (no new simulation), the
kicks fall steadily as the window shortens, because the ring's period still changes 20 to 39 ns
after a carry:

=========  ======  ======  ======  ======  ======  ======  ======  ======
Window     19 ns   18 ns   17 ns   16 ns   15 ns   14 ns   13 ns   12 ns
=========  ======  ======  ======  ======  ======  ======  ======  ======
bit 7      -158.3  -156.1  -156.1  -154.7  -153.6  -153.6  -151.6  -149.7
bit 5      -64.0   -63.2   -63.2   -63.2   -62.3   -60.2   -60.2   -59.5
=========  ======  ======  ======  ======  ======  ======  ======  ======

The bench with the 12 ns window as well (commit 168cddf, /work/runs/ringc_kick_tt_after1) read
carry_kick 150.43 ps at tt, 7.8 ps below the old bench, and took 105.9 s of CPU beside the old
bench's 174.8 s. The bench keeps the 19 ns window.
