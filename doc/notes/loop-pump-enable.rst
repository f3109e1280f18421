Pump enabled after the operating point
======================================

With the new clear input we first had the loop bench hold the PFD cleared from the operating point
and enable the pump 1 ns later, so that the clear came strictly first. The loop then lost lock at
tt (loop bench, schematic, old Rp and Cp, build/loop_tt run of the first PFD change). vp sat at
0.814 V when the counter was released and crept up to 0.878 V over the next 120 ns, the ring ran
fast, and the phase error went from +300 ps to -1.89 ns in 24 cycles and was still -1.67 ns after
40 (0 locked cycles, 1237 s of CPU for the closed loop).

This is the vcm disturbance met before when the ring switched the pump's reference: the pump's
sources coming up feed their mirror mismatch into vcm, whose divider is slow to pull it back. The
benches now enable the pump at the operating point again, with the clear already high there, and
the restart run keeps the pump on behind the cleared PFD rather than switching it. The sequencer
will have to do the same, or wait some 200 ns after enabling the pump before it releases the clear.
