model: bias noise through the ring's current gain
=================================================

The jitter budget gives 2 ps to the bias, mirror, header and DAC noise. The model bench puts it at
64 ps rms from 10 kHz to 25 MHz at 800 MHz (model at tt with .noise of the schematic, run
build/model_tt, loop gain 0.251 at N = 16). The figure is an estimate from simulated
sensitivities and device noise.

We take .noise at the header's gate (idac) with the ring stopped, band 13 and mid code, so that
bias, band legs, DAC and header diode all carry their running currents. The gate sees 632 nV/rtHz
at 10 kHz, 141 nV/rtHz at 1 MHz and 65 nV/rtHz at 10 MHz. The header diode's gm/Id of 5.09 /V
and alpha of 0.565 turn that into 0.41 ppm/rtHz of frequency noise at 1 MHz, which is -73 dBc/Hz
free-running and -78.6 dBc/Hz after the loop's high-pass. The jitter is spread over the band
(25 ps below 100 kHz, 37 ps from 100 kHz to 1 MHz, 46 ps above), so the integral path can't take
much of it out. The gate's voltage in the tuning run gives the same gain as gm/Id.

Between 100 kHz and 1 MHz the beta multiplier makes most of it. Its diode XM1 (W 2 um, L 2 um,
mostly flicker), then XM3, XM2, XM4 and the bias resistor lead the device list, followed by the
ring's own bias diode XMBD and the band legs. Every band current and the DAC's reference are
mirrored from ibias, so the bias's relative noise reaches the whole rail current.

No circuit was changed. A low-pass on the ibias line into the ring (a res_high_po and a MIM
capacitor well below 10 kHz) and larger bias devices would be the first things to try, and the
model bench will show the effect at once.
