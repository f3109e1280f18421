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

Kv is the ring's frequency against vp, Ip the pump's DC current and Rp the filter's DC
transimpedance. Near lock the PFD and pump deliver more charge than Ip·e (a slope of about 1.6 at
tt within 20 ps of zero), so the loop gain used for the bandwidth and the jitter is beta times that
slope. The bench prints both, as beta_nXX and loop_gain_nXX. The bench also prints alpha, k = Ip/Iring and the leg's equivalent Rs (the value
that makes alpha·k·Rp/Rs equal the measured beta, so it folds in the leg's 8:1 mirror and the
leg transistor's 1/gm).

The PFD pairs edges in turn, counted from the moment its clear is let go. The cycle plant
(model/plant.py) does the same: the first feedback edge after the release goes with the first
reference edge after it, and the pump and the lock comparator read that pairing. The quantiser's
word and the settled error read the nearest feedback edge instead, as the cell and the
specification do. The pump takes no pulse from the compared edge before the release, which came
under the clear. The logic lets the clear go on the reference's falling edge after tracking
starts, so a feedback edge up to half a period late or early is paired with its own reference
edge. Released just after the reference edge that starts tracking, the PFD would take the
restart's late fb edge as its first event and pair every fb edge with the next reference edge.
The plant then drives the pump a whole period the wrong way and moves the ring by at most its
proportional range (10%) a cycle until it has slipped a period, as the cells do
(doc/notes/pfd-clear-release.rst).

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
   * - skew
     - PFD and pump with buffered clocks, feedback 20 ps late and 20 ps early, at N = 16
     - the charge slope near zero skew over Ip (pfd_gain)
   * - kernel
     - pump and bias, 105 fC put from vcm into vp
     - Rp and h[m] over 15 reference periods
   * - restart
     - ring with DAC, bias and divider at the band and code nearest 800 MHz (N = 16), stopped at
       20 ns and enabled at 60 ns, with the counter released at 100 ns, two reference cycles
       later, as on a self-refresh exit
     - the first compared feedback edge's error against one feedback period after the release
       (restart_first_edge_ps), which every relock of the sequence model starts from
   * - bias_start
     - the oscillator deck with the ring stopped, bias and pump enabled at 1 ns, band and code of N = 16
     - bias_start_ns, the time after which the header diode's current stays within 0.5% of its value
       over the last tenth of a 2 us run
   * - gate_noise (tt only)
     - the oscillator deck with the ring stopped, .noise at idac with the Sparse solver
     - bias, band leg, DAC and header noise, and the header diode's gm/Id

The DAC's reference creeps for about 100 ns after a band change. The code is never stepped down
inside a run, and the creep is taken out of the vp step through alpha and the ipump copy. The
filter is not a single pole, because vcm is a 5.5 kOhm node with 6.4 pF on it, so the model uses
the measured h[m]. The bench prints the single pole with the same first share as pole_mhz.

Jitter budget
-------------

The budget is taken at 800 MHz (N = 16) from 10 kHz to 25 MHz with the loop gain at N = 16. Sources inside the loop are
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
printed only once the ring's own noise is available.

Lock and relock
---------------

lock_us and relock_us come from the start-up sequence model (model/sequence.py, which mirrors the
RTL cycle by cycle) on the cycle plant, with the corner's band map, each N's loop gain and the
restart run's first-edge error. The bench runs the tdc and lock comparator benches at its own
corner. The quantiser is the tdc's measured transfer at the trim that the logic's search finds,
read at the nearest measured delay within one LSB and on the fitted line elsewhere, and the lock
flag reads the comparator's threshold for the sign that trips first. lock_us is the worst lock from reset over the four N, and relock_us
the worst of the relocks from codes that drifted by 1% of either sign at each N and of the N change
(lock at N = 10 and 25 C, N = 16 through 60 C, back to N = 10, printed as relock_n_change_us).
Times run until the phase error stays within 50 ps, and a case counts only if the lock flag is up
at the end of its run. A relock whose drifted ring no band and code can put at N x 50 MHz is a
range failure rather than a relock time: it is counted in relock_unreachable, relock_us is then not
printed, and the worst of the other relocks is printed as relock_reachable_us. lock_us is printed
even when a relock fails to lock. The sequence model waits BIAS_CYCLES reference cycles for the
bias, so a corner whose bias_start_ns is longer prints no lock or relock figure.

Step comparison
---------------

The loop bench holds the model to the closed loop on transistors over the 12 reference cycles
after a 300 ps phase step and after a 0.2% reference frequency step, both from preset codes at
N = 16. It runs the model's block decks beside its own transient, so the model's beta, PFD slope
and kernel come from the same corner, and model/step.py advances the phase error one cycle at a
time with integ_path's own steps. The figures phase_step_error_pct and freq_step_error_pct are
the rms difference over the transistors' rms, after the shared first error. The first run and
its reading are in the note on the model's step comparison.

Results
-------

The figures below come from the model bench's block runs on the schematic, one corner at a time
(``signoff sim signoff/poiseclk.toml model --corner C -j 1`` with one simulator slot, commit
0a83d15 at tt and 7a8bcb9 at ss and ff, whose block runs are the same, run folders /work/runs/model/base_tt, base_ss and
base_ff). No extracted layout is involved. The bandwidth rows are judged on bw_min_mhz and
bw_max_mhz over the four N.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band at N = 10, 12, 14, 16 (mid code)
     - 4, 7, 10, 12
     - 7, 10, 13, 15
     - 2, 5, 7, 9
   * - bandwidth at N = 10, 12, 14, 16 (MHz)
     - 3.36, 3.17, 2.94, 2.90
     - 3.06, 2.79, 2.47, 2.18
     - 3.68, 3.51, 3.43, 3.44
   * - loop gain at N = 10, 12, 14, 16
     - 0.341, 0.323, 0.300, 0.297
     - 0.318, 0.290, 0.257, 0.227
     - 0.359, 0.344, 0.337, 0.338
   * - beta at N = 10, 12, 14, 16 (plan's definition, DC pump current)
     - 0.212, 0.201, 0.187, 0.185
     - 0.186, 0.170, 0.150, 0.133
     - 0.228, 0.219, 0.214, 0.215
   * - PFD and pump slope near zero skew
     - 1.60
     - 1.71
     - 1.57
   * - DAC span over code 0 of a band
     - 0.133
     - 0.114
     - 0.143
   * - Rp (Ohm), equivalent pole (MHz), first share
     - 2393, 11.6, 0.77
     - 2811, 10.6, 0.74
     - 2009, 12.8, 0.80
   * - Ip at N = 16 (uA), k, alpha
     - 399.8, 0.197, 0.560
     - 524.2, 0.192, 0.407
     - 304.0, 0.199, 0.584
   * - bias_start_ns
     - 379.4
     - 377.3
     - 281.5
   * - block runs, CPU (s)
     - 586
     - 273
     - 567

At ss the ring reaches 800 MHz only near the top of band 15. Over the three corners and four N the
loop gain spans 0.227 to 0.359, which is 1.58:1 against the 1.3:1 that the plan allows, although
every bandwidth lies inside 1.5 to 4 MHz.

The jitter budget at tt (N = 16) from the same run gives these contributions, in ps rms from
10 kHz to 25 MHz.

.. list-table::
   :header-rows: 1

   * - Source
     - Jitter (ps rms)
   * - bias, mirror, header and DAC
     - 10.30
   * - ring (injected ISF and .noise)
     - 1.12
   * - integral path's limit cycle
     - 0.54
   * - reference
     - 0.29
   * - Rp
     - 0.17
   * - Rs and leg
     - 0.14
   * - total
     - 10.38

The bias path is led by the band legs' own noise (see the note on the bias noise filter). The
injected ISF gives Gamma-rms 0.189 and Gamma-dc 0.110, and the tangential one differs from it by
134%.

Lock and relock come from the bench with the cells' measured transfers at tt and ss (commit
c99da1d, /work/runs/model/cells2_tt and cells2_ss, the same block runs as above). The bench was not
run with the cells at ff, so its ff column is the cycle model with the sequence_inputs.json of
base_ff, the tdc bench's own transfer at ff (/work/runs/model/tdc_ff) and a 40 ps threshold.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff (cycle model)
   * - first compared edge after a self-refresh exit (ps, schematic)
     - +1782
     - +2718
     - +2214
   * - tdc trim, LSB (ps), offset (ps)
     - 25, 99.42, 37.28
     - 62, 99.50, 0.00
     - 0, 104.44, 13.05
   * - lock comparator threshold (ps)
     - 41.97
     - 40.16
     - 40 (not run)
   * - lock_us
     - 4.76
     - 4.52
     - 4.86
   * - relock_us
     - 1.00
     - 2.12
     - 1.04
   * - relock_n_change_us
     - 0.78
     - 0.86
     - 0.74
   * - CPU of the cells' runs in the bench (s)
     - 165
     - 160
     - not run

relock_time (at most 1 us) is met at tt on its limit and missed at ss, and at ff in the cycle
model. With an ideal 100 ps quantiser and a 40 ps threshold the cycle model gives 0.94, 1.88 and
0.88 us. The note on the relock after a self-refresh exit gives the hand-over and what was tried,
and the note on the tdc's transfer between its range points how the transfer is read.

The step comparison's figures are in the note on the model's step comparison.
