pump: loop gain
===============

The proportional path's gain is beta = alpha k Rp/Rs, the fraction of a phase step that the loop
takes out in the first reference cycle. The loop bench reads it as 1 - e1/e0 from the 300 ps step.
The first loop gave 0.145 at tt (300.2 ps, then 256.8 ps), about 1.6 times short of the 0.22 the
bandwidth rows need.

We raised Rp rather than the pump current. Rp goes from 2.0 to 3.2 kOhm (res_high_po, W 1.41 um,
L 7.5 to 12.7 um) and Cp from 4.0 to 2.5 pF (MIM, two 25 um squares instead of 31.5 um), so the
Rp Cp pole stays near 20 MHz (19.8 MHz before, 19.7 MHz now, values from an operating point and
an AC run of the two devices at tt). The pump's mirrors and switches are untouched, so its
headroom and its up/down mismatch (under 1.8% at every corner) are as before, and so is its power.
Rp and Rs are both res_high_po, so their ratio holds over the corners. The PFD and pump now give a
vp step about 1.6 times as large for the same charge, about 70 mV for 300 ps at 600 uA.

Note that this moves Rp away from the 2 kOhm that the plan's pump row gives. Raising the pump
current instead would have needed 1.6 times the source and sink fingers and wider switches to keep
the headroom, and about 0.7 mW more.

Loop bench on the schematic at N = 16 (`signoff sim signoff/poiseclk.toml loop --corner C --out
build/loop_C -j 1`):

.. list-table::
   :header-rows: 1

   * - Corner
     - beta
     - First errors (ps)
     - Locked cycles
     - Static phase (ps)
   * - tt
     - 0.252
     - 300.9, 225.0, 154.5, 98.5
     - 10
     - -11.9
   * - ff
     - 0.250
     - 299.0, 224.3, 163.1, 107.5
     - 36
     - -0.1

The two corners now agree within 1.01:1 (0.14 against 0.18 before). ss was not run, and no N
other than 16 was run. beta at tt came out at 1.74 times the first loop's rather than 1.6, because the vp step is larger and
the leg's transconductance is not linear over it. At tt the error is inside 50 ps after five
cycles. A main-code carry of the DAC at cycle 30 still throws it by +83 ps (from -27.4 to +55.1 ps),
so only the last 10 of 40 cycles count as locked.

Rp back to 2.4 kOhm
-------------------

The model bench then measured the PFD and pump's charge slope near zero skew, which is about 1.6
times what the 300 ps step shows, because near lock the PFD passes more than the skew itself. With
Rp at 3.2 kOhm the exact sampled transfer gave 3.92 to 4.58 MHz at tt, 3.25 to 4.19 MHz at ss and
4.67 to 5.10 MHz at ff over N = 10 to 16, so bandwidth_high failed at every corner. Rp is now
2.4 kOhm (L 9.2 um), chosen to bring N = 10 at ff under 4 MHz. Cp is unchanged, so the Rp Cp pole
moves up.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bandwidth over N (model bench)
     - beta (loop bench)
     - Locked cycles
     - Static phase (ps)
   * - tt
     - 2.93 to 3.40 MHz
     - 0.201
     - 13
     - -27.5
   * - ss
     - 2.44 to 3.12 MHz
     - no run (no band at 800 MHz)
     -
     -
   * - ff
     - 3.29 to 3.72 MHz
     - 0.227
     - 22
     - -17.3

All runs are `signoff sim signoff/poiseclk.toml BENCH --corner C -j 1` on the schematic. The
spread over corners and N is 1.53:1, over the 1.3:1 aimed at. At tt the phase now undershoots to
-77 ps after the step and creeps back at the tracking step, and a main-code carry at cycle 37
throws it from -37 to +47 ps, which still counts as locked.
