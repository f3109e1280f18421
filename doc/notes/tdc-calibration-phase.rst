tdc: calibration phase
======================

In calibration the cell measures every other reference period, and which periods it measures is
set by the first window after cal rises. The logic raises cal just after a reference rise, and the
bench's latency run (feedback 1 ns after each rise) reads the count of the new trim two rises
later within one count, which is the latency of rtl/tdc_calibrate.sv and the model. If instead the
feedback edge comes before that rise, the window ends with first set, the cell resets at the next
fall and measures the odd periods, so the logic reads a running count (511) at every decision and
the search ends at trim 0. A feedback edge within the logic's clock-to-output delay after the rise
stops the ring before cal blocks the feedback input, and the first decision then reads a short
count. Neither case is run in the bench yet. The planned fix is a second reference catcher set
only when ref rises with cal already high, gating the reset hold-off in place of b, with the
logic's first decision one edge later.
