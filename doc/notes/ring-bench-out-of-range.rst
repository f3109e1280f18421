Ring bench: targets outside the range
=====================================

The ring bench checked the divider at the bands that hold each N, and it stopped with an error when
no band held one. In the CI run on a clean clone it stopped at ss (no band holds 800 MHz for
N = 16) and at ff (none holds 500 MHz for N = 10), so band_overlap and divider_range had no value
there, although both were met in earlier runs.

A target outside the range is already the miss of range_low or range_high. The bench now checks
the divider at the two ends of the range alone for such an N, because they give the counter its
fastest and slowest clocks, and it runs the restart at the nearest end of the range, which
restart_band and restart_code print.
