Frequency run aliased by a fast ring
====================================

With every band three times too fast (logic bench case cal_fail_ring_fast, tt band plan scaled
by 3, N = 16), the feedback clock ran near 150 MHz, and the PFD word at the end of a frequency
run paired the reference with whichever feedback edge lay nearest. It read small and often
positive, so the code went up, the runs converged, and the loop tracked with two feedback edges
per reference cycle instead of raising cal_fail. The lock detector of that version allowed a
count of 0 to 2 in every cycle, so it would have declared lock there as well.

During a frequency run the sequencer now watches the feedback count from the second cycle on.
Two or more edges in one reference cycle mean the ring is fast, and none means it is slow, and
either one replaces the PFD word by a full step in that direction. The lock detector now keeps the
running slip of the count against one edge per cycle and accepts at most one edge of slip, which
still allows for the capture's one count of uncertainty.
