PWL reference and feedback clocks for the wrdata reader tests
* 0.9 V crossings: ref rises at 0.55n and 2.55n and falls at 1.55n, fb 37 ps later
vref ref 0 PWL(0 0 0.5n 0 0.6n 1.8 1.5n 1.8 1.6n 0 2.5n 0 2.6n 1.8)
vfb fb 0 PWL(0 0 0.537n 0 0.637n 1.8 1.537n 1.8 1.637n 0 2.537n 0 2.637n 1.8)
rref ref 0 1k
rfb fb 0 1k
.option method=trap
.control
set num_threads=1
tran 0.5n 3n 0 0.5n
wrdata clocks_pairs.txt v(ref) v(fb)
set wr_singlescale
set wr_vecnames
wrdata clocks_single.txt v(ref) v(fb)
.endc
.end
