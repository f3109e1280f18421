tdc: calibration phase
======================

In calibration the cell measures every other reference period, and as first drawn the periods it
measured were set by the first window after cal rose. The logic raises cal 0.3 ns after a
reference rise. With the feedback edge after cal, the cell measured from that same rise and the
count came two rises later. With the feedback edge just before the rise, the window ended with
first set, the cell reset at the next fall and measured the other periods, so the logic read a
running count (511) at every decision and the search would end at trim 0. With the feedback edge
between the rise and cal, the ring stopped before cal blocked the feedback input, and the first
decision read a count of 0 (tdc bench deck at tt, schematic, commit 43ff1bb's cell). A catcher
that only a reference rise with cal already high can set (ref, the third delay stage's inverted
ref and cal in series) now holds off the reset in place of b, so the first measured period always
starts on the rise after the one that set cal. rtl/tdc_calibrate.sv and the model wait one more
edge for the first count (START_CYCLES, CAL_START_CYCLES). The bench's latency run puts the first
feedback edge between the rise and cal and the later ones just before each rise.
