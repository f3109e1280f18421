Integral step too large for a phase step
========================================

With the integral path starting at one main code, a 300 ps phase step from correct codes did not
settle in the behavioural loop. The sampler reports the same sign for some ten cycles while the
proportional path works the phase down, and in that time the accumulator ramps ten main codes (about
250 ps of drift a cycle), so the phase swings some 300 ps the other way and the loop rings. One main
code is the right start after a relock from codes that drifted by 1%. The phase-step run starts from
codes read off the tuning runs, so it now starts at one fine code, and the loop settles in about
eight reference cycles.
