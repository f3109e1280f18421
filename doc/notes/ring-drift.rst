Ring: drift at fixed codes from -40 to 105 C
============================================

After lock the integral path must follow the ring's drift with the DAC alone, so the DAC's reach
on either side of every accepted main code (64 to 192) has to cover the drift at fixed codes over
the whole temperature range, with 20% to spare. The drift deck (benches/drift.sp) tunes the ring
to 800 MHz at 27 C, then runs it at that band and code at -40, 0, 27, 65 and 105 C, and reads the
reach from main codes 0, 64, 192 and 255 of the same band at 27 C.

Result
------

Run: ``signoff sim signoff/poiseclk.toml drift --corner tt --out build/drift_tt -j 1``, schematic,
tt, 1.8 V, band 11, code 2560 (main 160, fine 0).

=====  ===============  ==========================
Temp   Ring frequency   Supply current of the deck
=====  ===============  ==========================
-40 C  729.9 MHz        4.64 mA (probe run)
0 C    775.8 MHz
27 C   791.3 MHz        5.42 mA (probe run)
65 C   801.3 MHz
105 C  801.6 MHz        6.06 mA (probe run)
=====  ===============  ==========================

The frequency rises by 9.1% from -40 to 105 C, almost all of it below 27 C. At 27 C main code 64
runs 4.0% above main code 0, and full scale 3.3% above main code 192, so the reach on the short
side is 0.36 of the drift against the 1.2 that the plan asks for. A code accepted near either end
of the window at one extreme of temperature runs out of DAC at the other.

The supply currents come from a probe run of the same deck at band 11 and code 2560 (average over
16 ns of the ring, its buffers and the bias together, so only a stand-in for the rail current).
They rise with temperature as the beta multiplier's current does. Taking frequency as the 0.58
power of current, the ring at a fixed current would run about 1% faster at -40 C and 5% slower at
105 C than at 27 C. To hold the frequency, the current would have to fall by only about 1.5% from
27 to -40 C, where it now falls by 14%, and rise by about 9% to 105 C, where it now rises by 12%.
A linear temperature coefficient from the bias therefore removes only part of the drift.

A straight-line coefficient is not enough on its own. The best one, -0.064% per C applied to the
frequency, leaves the ring 3.8% low at both ends of the range against 27 C (-3.8, -0.3, 0, -1.2
and -3.8% at -40, 0, 27, 65 and 105 C, computed from the table above). That remainder is still
more than the 3.3% of reach above main code 192, and the plan's 20% to spare would need 2.75% or
less. A compensation therefore needs a bow (more current in the cold and at the hot end than the
straight line gives) or a DAC span about 40% wider as well.

Open
----

No compensation is designed yet, and the row that compares the remainder with the DAC's reach
comes with it. The two routes are a band reference with the curvature above (a mix of the beta
multiplier's current and a current that falls with temperature, with its own start-up), or a DAC
span and accepted window sized for the whole 9.1%, which needs about twice the present span and
so twice the main and fine steps.
