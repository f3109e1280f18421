Phase-domain model
==================

The model describes the loop one reference cycle at a time. Its parameters are measured at each
corner by short ngspice runs of the leaf cells, in the model bench (`signoff sim
signoff/poiseclk.toml model --corner tt`, or `make model` at tt, which also draws
plots/phase_noise.png). Nothing is taken from a fit made at another corner.

Proportional path
-----------------

Phase error e is the feedback edge's time minus the reference edge's time. A PFD pulse of width e
puts Ip·e of charge from vcm into vp. The ring integrates vp through its proportional leg, so the
feedback edges that follow move by beta·e in all. The share that lands on edge k+1+m is h[m],
and the loop gain is ::

    L(z) = beta · H(z) / (z - 1),    H(z) = sum of h[m] z^-m

Written as z^-1/(1 - z^-1), the 1/(z - 1) holds both the ring's integration and the PFD's
one-cycle delay. With a plain
Rp·Cp pole, h[m] = (1 - a) a^m with a = exp(-2 pi fp / f_ref), which is what the review's figures
assume. The closed loop is L/(1 + L), sampled at the reference edges, and model/transfer.py finds
its -3 dB point numerically below the Nyquist frequency. For example, beta 0.30 with a 20 MHz pole
gives 2.96 MHz, and beta 0.22 gives 2.03 MHz.

beta is measured directly rather than built from the ratio alpha·k·Rp/Rs ::

    beta = Kv · Ip · Rp / f

Kv is the ring's frequency against vp, Ip the pump's current and Rp the filter's DC
transimpedance. The bench also prints alpha, k = Ip/Iring and the leg's equivalent Rs (the value
that makes alpha·k·Rp/Rs equal the measured beta, so it folds in the leg's 8:1 mirror and the
leg transistor's 1/gm).

Block runs
----------

Every run is one ngspice process on one thread with trap integration.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - What it gives
   * - band_map
     - oscillator with DAC, bias, pump (idle) and divider, bands 0, 5, 10 and 15 at mid code
     - the band nearest N x 50 MHz for each N
   * - operating
     - the same, three windows for each N: base, 16 main codes up, then 25 uA from vcm into vp
     - f, alpha from the code step (against the ipump copy), Kv from the vp step
   * - pump
     - one pump and bias for each N and side, vp held at vcm, reference at that N's ipump copy
     - Ip as the mean of the up and down currents
   * - kernel
     - pump and bias, 105 fC put from vcm into vp
     - Rp and h[m] over 15 reference periods
   * - gate_noise (tt only)
     - the oscillator deck with the ring stopped, .noise at idac with the Sparse solver
     - bias, band leg, DAC and header noise, and the header diode's gm/Id

The DAC's reference creeps for about 100 ns after a band change. The code is never stepped down
inside a run, and the creep is taken out of the vp step through alpha and the ipump copy. The
filter is not a single pole, because vcm is a 5.5 kOhm node with 6.4 pF on it, so the model uses
the measured h[m]. The bench prints the single pole with the same first share as pole_mhz.

Jitter budget
-------------

The budget is taken at 800 MHz (N = 16) from 10 kHz to 25 MHz. Sources inside the loop are
shaped by 1 - T, and the reference by N^2·T.

.. list-table::
   :header-rows: 1

   * - Source
     - How it enters
   * - ring
     - free-running phase noise from the ISF extractor's script, when it is there
   * - reference
     - crystal oscillator at -135 dBc/Hz at 10 kHz with a -150 dBc/Hz floor
   * - Rp
     - 4kTRp low-passed by the filter's pole, through Kv
   * - Rs and leg
     - 4kT times the equivalent Rs, referred to vp, through Kv
   * - bias
     - .noise at the header's gate, through alpha·f·gm/Id
   * - limit cycle
     - cycle run of model/plant.py under the integral path's step rule, band-limited rms

The tangential ISF neglects amplitude-to-phase coupling, and every jitter figure is an estimate
from simulated sensitivities and device noise. ngspice has no periodic noise analysis, so the
running loop's noise is never simulated as such. The total (jitter_ps) and isf_error_pct are
printed only once the ring's own noise is available. lock_us and relock_us come from the start-up
sequence model and are printed only once it is there.

Results
-------

All figures below come from the model with parameters from schematic block runs at the corner
named, one run each. No extracted layout is involved.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - beta at N = 10, 12, 14, 16
     - 0.179, 0.169, 0.164, 0.153
   * - bandwidth at N = 10, 12, 14, 16 (MHz)
     - 1.74, 1.64, 1.58, 1.47
   * - Rp (Ohm), equivalent pole (MHz)
     - 1998, 8.8
   * - Ip at N = 16 (uA), k, alpha
     - 372.5, 0.197, 0.565
   * - jitter from bias, mirror, header and DAC (ps rms)
     - 89.0
   * - jitter from Rp, Rs and leg, reference (ps rms)
     - 0.23, 0.20, 0.21
   * - jitter from the integral path's limit cycle (ps rms)
     - 1.28

bandwidth_low misses at tt (1.47 MHz at N = 16 against 1.5), because the loop gain has not yet
been raised. The bias noise alone is far over the 12 ps row. The ring's own noise, lock and relock
were not run, because their parts are not in the model yet.
