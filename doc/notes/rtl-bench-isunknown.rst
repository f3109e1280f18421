Unknown-output check always failing
===================================

The first run of the integ_path bench failed every "outputs known" check although code and saturated
were plainly 0 or 1. Icarus 13 returns 1 from $isunknown on a concatenation such as {code, saturated}
even when every bit is known, while the same call on a single signal is correct. The bench now
reduces the outputs with XOR and compares the result with x, which flags any x or z bit.
