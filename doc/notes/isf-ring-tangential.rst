ISF: the tangential form misses the ring's flat half cycles
===========================================================

On the ring at 800 MHz the tangential ISF of ``r0`` and the ISF from 32 charge kicks into ``r0``
differ by 110% rms (``isf_error_pct``, against a stretch row of 10%). The tangential ISF is near
zero wherever ``r0`` sits on its rail, while the kicks give 0.12 to 0.36 for about a third of the
cycle after the rising edge. A kick there leaves the node off its rail, and it relaxes slowly
through the starved stage while it drives the next gates, so amplitude turns into phase. With the
kicks, Gamma-rms is 0.185 and Gamma-dc 0.106, against 0.105 and 0.0002 from the tangential form,
and the phase noise at 1 MHz is -107.1 dBc/Hz against -110.8 dBc/Hz (flicker part -115.0 against
-124.7 dBc/Hz). Neither a phase-dependent capacitance matrix (91%) nor averaging over the kick
pulse closes the gap. Half the kick charge gives the same kicked ISF within 1% (run
build/rn_half), so the kicks are linear. Nothing is fixed yet. The model should take the phase noise from the kicks,
and a ring sized for a small Gamma-dc has to be judged by the kicks too (schematic, tt, run
build/rn3 of ``scripts/ring_noise.py``).
