Phase jump at a main-code borrow
================================

In the closed-loop run at tt (loop bench, sign-off run, schematic) the phase error jumped from -55 ps to
+30 ps in one reference cycle, 29 cycles after the start. The jump came as the integral code stepped
down from main code 96, fine 0 to main 95, fine 15, where six main bits switch at once. The phase
moved by the same 85 ps in one cycle and then kept its earlier slope, so the step behaves as a
glitch (a charge kick into the header) rather than a lasting error in the DAC's static step. This
is the main-carry case of the second review (R2-6) seen without mismatch. It is not fixed yet. A
DAC transient bench across the main carries, and switch timing that keeps the carry's glitch small,
are listed in signoff/pending under review_dac_carry.
