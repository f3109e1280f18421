vcm pulled down when the ring starts
====================================

In the first closed-loop run on transistors (loop bench, tt, schematic), vp had fallen from 0.90 V to 0.77 V by the first
reference edge, so the 300 ps step grew to 1.1 ns before the loop turned it round. The ring cut its
copy of the header current to the pump while stopped, so the pump's sources came up together with the
ring. Their two mirrors settle at different speeds, and the difference ran into vcm, whose divider has
some 6 kOhm of source resistance and a 34 ns time constant. The switch was taken out of the ring, so the
pump's reference is settled at the operating point and the pump's own enable is what turns it off.
A stiffer vcm would also cut the static shift from the pump's DC mismatch (about 5.7 mV per uA).
