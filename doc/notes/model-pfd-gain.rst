model: PFD and pump gain near lock
==================================

The plan's beta = alpha·k·Rp/Rs assumes that a skew e gives a pump pulse of exactly e. The PFD's
own note already found a slope of about 1.5 within 50 ps of zero. We measured the charge that the
PFD and pump deliver into vp for the feedback 20 ps late and 20 ps early, through buffered clocks
with real edges, and took the difference over 40 ps (schematic, tt, skew run of the model bench).
It gives 1.60 times the pump's DC current (13.6 fC late, -10.3 fC early at Ip of 372.5 uA), and the
1.7 fC common to both is the reset pulse's up and down mismatch.

The bandwidth is a small-signal figure of the locked loop, where the error stays within a few
tens of ps, so the model bench now uses beta times this slope as the loop gain (loop_gain_nXX) and
still prints the plan's beta (beta_nXX) beside it. Before this change the bench gave 1.47 to
1.74 MHz at tt. F-3's first-cycle correction of 14% came from a 300 ps step, where the PFD's gain is
close to 1.

Note that the repair planned under F-3 (Ip or Rp/Rs raised about 1.6 times) would then put the
loop gain near 0.46 at N = 10 at tt, and the kernel measured at tt reaches 4 MHz at 0.42. The repair
should be sized against loop_gain, not beta.
