model: the loop filter is not a single Rp·Cp pole
==================================================

The plan takes the proportional path's filter as Rp with Cp, a pole near 20 MHz, so that about 92%
of each cycle's correction lands on the next feedback edge. A charge put from vcm into vp (the way
the current-steering pump delivers it) gave a different shape (schematic, tt, model bench run
build/model_tt, kernel run). Rp comes out at 1998 Ohm, but only 67% of the correction lands in
the first reference period, 10% in the second and 6.6% in the third, and the rest trails off over
some 200 ns. A single pole with the same first share sits at 8.8 MHz.

The cause is vcm. It is the mid point of two res_high_po of about 11 kOhm in the bias with 6.4 pF
on it, so it is not a low-impedance return for Rp. The charge splits between Cp and the vcm
capacitor, and the common part drains through the divider's 5.5 kOhm.

The model now uses the measured share for each period (the kernel) in place of the pole, and the
bench prints the equivalent pole as pole_mhz. The kernel gives about 10% more bandwidth than a
20 MHz pole would (1.47 against 1.34 MHz at beta 0.153, N = 16). A lower vcm impedance (a buffer,
or a smaller divider) would bring the filter back to the planned shape. No circuit was changed.
