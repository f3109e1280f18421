Closing the loop, one swap at a time
====================================

The loop was closed first around a behavioural oscillator and ideal dividers: an XSPICE controlled
oscillator whose frequency is fitted at the corner to the transistor ring (frequency against DAC code
and against vp, at the preset band and code) and an XSPICE divide-by-16, with the PFD, pump,
sampler and bias on transistors and the integral path in Icarus. That loop (then a bench of its own,
at tt) is what showed the PFD's power-up state (loop-pfd-power-up.rst) and the integral step
(loop-integral-step.rst). The step was chosen in it: with a preset 0.2 MHz off in either direction,
two fine codes gave 31 to 33 locked cycles out of 40 and one main code rang (behavioural loop, tt,
oscillator fitted to the schematic ring).

The oscillator and the dividers were then swapped for their transistors together (ring, eight phase
buffers with the PHY's strobe loads, eight clock buffers, div2 and count58). The dividers were not
swapped on their own, because their only behavioural stand-in is exact by construction. That swap
found three faults that the behavioural loop could not show: the phase buffers did not switch on the
ring's low swing (phase_buf-low-swing-input.rst), vcm was pulled down as the ring started
(loop-vcm-at-ring-start.rst), and the preset code was off by the DAC's nonlinearity
(loop-preset-inl.rst). The behavioural loop is now the loop bench's settling run in the two-run
fallback, with the quantiser and lock comparator on transistors too (ci-loop-fallback.rst).
