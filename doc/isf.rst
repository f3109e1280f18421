Impulse sensitivity of the ring and its phase noise
===================================================

The ring's phase noise is estimated from its impulse sensitivity function (ISF) and from the
device noise that .noise gives at frozen points of the cycle. ngspice has no periodic noise
analysis and its devices are silent in transient, so every figure here is an estimate from
simulated sensitivities and device noise. The tangential form of the ISF neglects
amplitude-to-phase coupling, and on this ring that matters a lot (see the results below).

The extractor is ``model/isf.py``, its tests are ``tests/test_isf.py`` (SciPy only), and the bench
that runs it on the ring is ``scripts/ring_noise.py``.

Tangential ISF
--------------

We describe the oscillator by its state ``s`` (the node voltages, and for an LC tank also the
inductor current) and its steady-state orbit ``s(x)`` over one cycle, with ``x`` the phase in
radians. A charge ``q`` dumped into node ``i`` moves the state by ``dx = q C^-1 e_i``, where ``C``
is the node capacitance matrix. The tangential form keeps only the part of that move along the
orbit, measured in the metric of the stored energy, ``<a, b> = a^T C b``:

.. code-block:: text

   dphi = <dx, s'> / <s', s'> = q s_i'(x) / (s'(x)^T C s'(x))        s' = ds/dx

With Hajimiri's normalisation ``dphi = Gamma_i(x) q / q_max,i`` this gives

.. code-block:: text

   Gamma_i(x) = q_max,i s_i'(x) / (s'(x)^T C s'(x))

We take ``q_max,i`` as the node's own capacitance times half its peak-to-peak swing, which is the
charge amplitude of a sinusoidal node. Hajimiri's ring figures use the full swing, which halves
Gamma. An inductor enters as one more state whose weight in ``C`` is its inductance. For an LC
tank with ``v = A cos x`` the denominator is ``C A^2`` at every phase and ``Gamma = -sin x``, so
Gamma-rms is ``1/sqrt(2)``. For a ring with equal diagonal node capacitance, ``C`` drops out
and ``Gamma_i = (V_pp/2) v_i' / sum_j v_j'^2``. The sum stays fairly flat over the cycle because
some node is always switching, so this is the familiar ``v'/|v'|max^2`` shape with its own
normalisation.

A positive Gamma means that positive charge advances the phase. Phase zero is the rising
mid-level crossing of the first state.

The extractor folds the last cycles of a settled transient onto a grid of 1024 phases. It takes
the derivative in the frequency domain with harmonics above the 64th cut, to keep the
interpolation kinks out of ``s'``. It raises on a missing, empty, ragged, NaN or non-numeric trace,
on time that does not increase, on fewer than 50 samples per cycle, on a flat state, and on a
record whose cycles differ by more than 2% in length or in shape.

Phase noise
-----------

Each node's noise current is split into a white level ``S_w,i(x)`` and a flicker excess
``S_f,i(x, f)``, both known at 16 bias points and interpolated over the cycle. The nodes are
taken as uncorrelated.

.. code-block:: text

   L(df) = 10 log10( sum_i [ <(Gamma_i/q_max,i)^2 S_w,i> + <(Gamma_i/q_max,i) sqrt(S_f,i(df))>^2 ]
                     / (2 (2 pi df)^2) )

Here ``<>`` is the mean over the cycle. For spectra that do not change over the cycle, the first
term is ``Gamma_rms^2 S_w / (2 q_max^2 (2 pi df)^2)`` and the second is the same with
``Gamma_dc^2`` and the flicker spectrum at the offset. We keep the flicker spectrum as .noise gives
it rather than fitting ``1/f``, because the kit's devices fall closer to ``1/f^1.2`` at 10 to 100
kHz.

Tests of the extractor
----------------------

The tests integrate an LC tank with a nonlinear conductance in SciPy,
``C dv/dt = -i + eps (v - k v^2 - v^3/3)`` with ``C = L = 1``.

.. list-table::
   :header-rows: 1

   * - Case
     - Check
     - Limit
   * - weakly cubic, eps = 0.1
     - Gamma-rms, Gamma-dc of the capacitor node
     - within 5% of 1/sqrt(2), below 0.01
   * - eps = 0.1, quadratic k = 0.3
     - tangential ISF against direct injection at 12 phases, rms difference
     - under 10%
   * - same
     - twice the ISF, its negative, and a shift of 90 degrees
     - must miss by more than 50%
   * - garbled input
     - none, empty, NaN, text, too short, time backwards, flat, ragged, chirp, growing
     - must raise

Direct injection kicks the settled tank by ``+-1e-3 q_max`` at each phase, integrates 15 cycles
and reads the shift of the last rising crossing, so the second-order part cancels. The quadratic
case agrees within about 7%. Note that the exact Gamma-dc of this tank is zero, because the
inductor carries any DC current, while the tangential form gives -0.03. The tangential form
degrades as the waveform departs from a sine: with eps = 0.2 and k = 0.3 the same comparison gives
about 14%, which is outside the test's limit, so the test uses the weaker case.

Ring bench
----------

``scripts/ring_noise.py`` runs as a command bench through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``. It flattens the oscillator level (ring, phase buffers, strobe loads, clock
buffer and its dummies) into the deck, with the bias and the DAC on transistors, so that the ring
nodes ``r0`` to ``r7`` are nets of the deck. The divider is left out because it hangs behind the
clock buffer and does not load a ring node. Its ``measure(run)`` returns the ring frequency,
Gamma-rms and Gamma-dc of every node, ``isf_error_pct``, the node noise spectra and
``phase_noise_dbc_hz(offsets)`` with white and flicker parts. The model bench is meant to call it.

The bench runs in three steps:

1. Tuning. The band is found by bisection at mid code and the code within the band, as the
   phases bench does, until the ring is within 0.5% of 800 MHz. The period is then read again
   over ten cycles from 20 ns at the chosen setting. Every run starts the ring held, enabled from
   the operating point with r0 and r1 low, as the ring bench does.
2. One transient at a 10 ps step (125 steps per cycle) with the KLU solver. The ring settles
   for 20 ns from the held start, 10 ns of steady state give the orbit, and then 32 current
   pulses of 400 uA (5 ps edges, 10 ps flat, 6 fC, about 4% of ``q_max``) are injected into ``r0``, one every
   ``8 + 1/32`` periods. Each kick's phase shift is the step between straight-line fits of the
   ``r0`` crossings over 4 cycles before it and 4 cycles from the third cycle after it. The phase
   settles within one cycle after a kick (a scratch run with four kicks 20 cycles apart). The
   results below were taken at a 5 ps step with the default solver. The model bench's run at tt
   with the held start and the 10 ps step gave the kicks' Gamma-rms 0.1893 and Gamma-dc 0.1096,
   against 0.1881 and 0.1085 with the old enable start and a 6.25 ps step (see the note on the
   model bench's run time).
3. Frozen points. At 16 phases of the orbit, every ring node and the rail (``xring.vr``) are held
   by DC sources at their transient values. An .ac run at 800 MHz on each source in turn gives
   the capacitance matrix from the imaginary parts of the source currents, and .noise gives the
   noise current into each source through a current-controlled probe. The rail is held so that
   the ring devices see their transient bias. The header's noise then lands in the rail's own
   source, and it is reported separately for the path through the ring's current gain. The
   default solver is used, because KLU breaks .noise.

``isf_error_pct`` is the rms difference between the kicked and the tangential ISF of ``r0`` at the
32 kick phases, as a percentage of the tangential ISF's rms. The kicked ISF of ``r0`` is also
repeated on every node by its lag, which gives a second phase noise estimate from the same noise
spectra.

Results at tt
-------------

Schematic, tt, 1.8 V, 27 C, one run of ``signoff sim CONFIG ring_noise --corner tt --out
build/rn3`` with a scratch configuration holding a ``ring_noise`` bench (``python3
scripts/ring_noise.py``). Tuning chose band 12 and code 2048. The run took 5.0 minutes of CPU on
one thread. The eight nodes are loaded alike and give the same figures to
four digits, so the table shows node 0.

.. list-table::
   :header-rows: 1

   * - Figure
     - Tangential ISF
     - Charge kicks
   * - Gamma-rms
     - 0.105
     - 0.185
   * - Gamma-dc
     - 0.0002
     - 0.106
   * - L at 1 MHz, total
     - -110.8 dBc/Hz
     - -107.1 dBc/Hz
   * - L at 1 MHz, flicker part
     - -124.7 dBc/Hz
     - -115.0 dBc/Hz

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ring frequency in the 5 ps transient
     - 796.9 MHz
   * - isf_error_pct
     - 110
   * - node capacitance, diagonal, mean over the cycle
     - 260 fF
   * - q_max of a node
     - 139 fC
   * - rail ripple, peak to peak
     - 14 mV

The two ISFs have the same sign on the edges of ``r0``, but at the falling edge the tangential
ISF peaks at -0.28 against -0.13 from the kicks. From the rising edge to about 115 degrees, where
``r0`` is high and flat, the kicks give 0.12 to 0.36 while the tangential ISF stays below 0.02.
After the falling edge the kicks stay near -0.06 for another 60 degrees. A kick there leaves ``r0`` off its rail,
and the node relaxes slowly through the starved stage while it drives the next stages' gates, so
the disturbance turns into phase. That is amplitude-to-phase coupling, which the tangential form
leaves out by construction. The tangential Gamma-dc of 0.0002 is therefore not a finding about
the ring. The kicks give Gamma-dc = 0.106, more than half of their Gamma-rms, so the ring as
sized does not have a small Gamma-dc, and its flicker upconversion is about 10 dB above the
tangential estimate at 1 MHz. The stretch row for the cross-check (10%) is not met. The kicks are in
the linear range: a run with half the kick (200 uA, 3 fC, run build/rn_half, 4.8 minutes of CPU)
gave Gamma-rms 0.1855 and Gamma-dc 0.1066 against 0.1849 and 0.1060, and ``isf_error_pct`` of
111.

Until the ring is changed, the model bench should take the phase noise from the kicks
(``phase_noise_dbc_hz(offsets, source="kicks")``), because it is the larger of the two and it
rests on a measured sensitivity. The tangential figures stay in the report as the method the
specification names.

Caveats
-------

- The nodes are treated as uncorrelated, although the rail and the latches tie them together.
- The capacitance matrix is averaged over the 16 frozen points. The diagonal swings from about 180
  to 320 fF over the cycle. Taking the matrix phase by phase (interpolated between the frozen
  points) brings ``isf_error_pct`` from 110 to 91, and the diagonal alone gives 95, both worked
  out offline from the same run's files. Neither closes the gap.
- In the frozen points each phase buffer's AC-coupled input sits at its self-bias, not at its
  transient value.
- The 20 ps kick spans about 6 degrees of the cycle. Averaging the tangential ISF over the pulse
  changes ``isf_error_pct`` by less than 0.1 point. Adding the rail as a ninth state changes it by
  0.2 point.
- The rail's noise (header, mirror and DAC) is not in these figures. It goes through the ring's
  current gain and belongs to the model's budget for bias noise.
- Only tt was run.
