pfd: reset delay
================

With the NAND4 output wired straight to the reset net, the late side produced only a runt when one
input led by 0.5 ns, so its output never reached mid-rail and the pump would have seen no down pulse
(schematic, tt, net up minus down width 0.65 ns for a 0.5 ns skew). Two minimum inverters in the
reset path fixed the runt but gave a reset pulse of 149 ps at ff and 268 ps at ss, because every
part of that delay scales with the transistor corner. The delay now starts with a res_high_po
resistor of about 6.4 kOhm into the first inverter's gate, whose RC part moves by only a few percent
over the corners, and the NAND4 pull-down was made more than twice as wide to cut the gate part.
Putting the resistor on the reset net itself, with no inverters after it, left edges so slow that
the runt came back at ss, so two inverters restore the edge after the resistor. Over zero skew and
0.5 ns either way the reset pulse is now 125 to 152 ps at tt, 144 to 185 ps at ss and 110 to 129 ps
at ff.
