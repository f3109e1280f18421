Integral step for a phase step
==============================

With the integral path starting at one main code, a 300 ps phase step from correct codes did not
settle in the behavioural loop (tt, oscillator fitted to the schematic ring). The sampler reports the same sign for some eight cycles while the
proportional path works the phase down, and in that time the accumulator ramps eight main codes, so
the phase swings some 300 ps the other way and the loop rings. One main code is the right start after
a relock from codes that drifted by 1%, where a large frequency error has to be taken out.

The phase-step run starts from codes read off the tuning runs, so we start it at two fine codes. In
the behavioural loop (tt, oscillator fitted to the schematic ring) a preset 0.2 MHz off either way then settles with 31 to
33 locked cycles out of 40. One fine code was too slow once the preset was 1.4 MHz off (see
loop-preset-inl.rst): the phase stood at about -200 ps for the whole run.
