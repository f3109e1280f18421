Loop: the quantiser's word stays at zero through pull-in
=========================================================

With the pulse quantiser in the core, the late restart at tt no longer settles to a limit cycle in
its 60 cycles. Its figures from the loop bench at tt (schematic, first-drawn tdc cell at trim 32
given in LOOP_TDC_TRIM, run folder /work/runs/loop/tt3, commit 405b170) stand beside those of the
stand-in quantiser in the CI run of commit 5110438:

==============================  ================  ===================
Figure                          tdc cell (tt3)    stand-in (5110438)
==============================  ================  ===================
lock_cycles                     7                 14
static_phase_ps                 32.8              -10.4
settled_trend_ps_per_cycle      -3.66             within 0.3
spur_dbc                        -53.9             -66.6
pull_in_cycles                  1
==============================  ================  ===================

Cause
-----

The word read 0 at every one of the 60 edges, from the first compared error of 296 ps down to the
settled cycles. The first-drawn cell loses its ring's first step from rest
(doc/notes/tdc-dead-zone.rst), and at trim 32 that zone reached past 300 ps. The pull-in rule
(rtl/pull_in.sv) releases the integral path once the word is within one LSB, so it let go at the
first tracking edge and the bang-bang path stepped through the whole pull-in. The error then sat
near -29 ps for ten cycles and jumped from 11 to 59 ps nine cycles before the end, which is where
the trend and the static phase come from.

Fix
---

The loop needs a word that reads the restart's offset, so the fix is in the cell's start, which
the quantiser's own note describes. The loop bench now runs the logic's trim search on the cell at
each corner, so the next runs read the drawn cell at the trim that the product would use.

At ss (commit b773529, run folder /work/runs/loop/ss1) the bench read the drawn cell at trim 62,
the result of its own search. The word again read 0 at every edge, from 298 ps on, and the rule
released the integral path at the first edge. The loop locked for 14 cycles with a static phase
of -3.8 ps and a spur of -62.0 dBc, but the error still moved 0.95 ps a cycle over the last ten
cycles. The rows lock_typical, lock_corners and settled_trend stand in signoff/pending until a
loop with a working word meets them.
