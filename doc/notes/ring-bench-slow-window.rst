Ring bench: windows too short at slow-cold
==========================================

The ring bench reads every band and code setting over a 14 ns window from 20 ns, and checks it
against the 14 ns window before. Both were sized for the slowest setting at the sign-off corners
(band 0 at code 0 at ss, about 296 MHz), where a window of 14 ns holds four periods. At the
slow-cold crossing (ss, 1.71 V, -40 C, high R and C) band 0 at code 0 runs at 163.8 MHz, its
window held two or three edges, and the bench stopped with no figure at all, although the ring
oscillates there.

Fix
---

We size the window from each setting's own first run. The 32 settings run as before. A setting
whose last three periods in that run show that 14 ns holds fewer than four of them runs once
more, with its settle and window stretched together until the window holds four periods and a
tenth more (a stretch of at most 4, so a ring below about 70 MHz is refused plainly). The window
before is stretched alike, so the drift check still compares two windows of equal length. A
setting that the first run reads well is not run again, so the bench costs the same at tt, ss
and ff. tuning.csv gives each setting's window.

A window of fixed length for the slowest setting of every crossing would have had to be some
27 ns from about 38 ns on, which nearly doubles the 32 range runs at every corner.

Runs
----

Schematic, ``signoff sim signoff/poiseclk.toml ring --corner tt --samples 0 -j 1`` with
POISECLK_SIMULATORS=1 and RING_BENCH_JOBS=1. Before: commit 36244e1, /work/runs/ring/tt_before.
After: commit 44ab7be, /work/runs/ring/tt_after. ss_cold from ``scripts/crossings.py --bench ring
--corner ss_cold --out /work/runs/ring/crossings`` at commit 44ab7be. CPU is ring_cpu_s, and the
time points are the data rows of every transient.

TT_TABLE_PLACEHOLDER

At ss_cold eight settings ran again (bands 0 to 2 at both codes, bands 3 and 4 at code 0) with
windows of 17.1 to 26.9 ns, and every one read within 0.006% of its window before. Band 3 at the
top code (296.6 MHz) and band 5 at code 0 (290.2 MHz) kept the 14 ns window, which holds four of
their periods. The figures are in doc/crossings.rst.
