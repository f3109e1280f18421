lock_cmp: threshold spread over corners
=======================================

The first drawing made its matched delay from an inverter, a res_high_po resistor into the clock
inverter's gate, and a second inverter, against two inverters in the data path. Read 2 ns after the
reference's rise, its threshold at the PFD's inputs was 44.0 and 39.3 ps at tt (ref early and fb
early), 45.7 and 40.4 ps at ss and 36.8 and 32.8 ps at ff, so fb early at ff fell below 35 ps
(lock_cmp deck, schematic, the deck of commit 77cccbf on the first cell). The resistor did not
help, because res_high_po moves with the corner as much as the transistors do: its sheet
resistance is 370 Ohm at the high corner and 277 Ohm at the low one, and with its positive
temperature coefficient it runs about 19% high at ss (105 C) and 18% low at ff (-40 C). The RC
segment alone took 56.8, 47.0 and 39.5 ps at ss, tt and ff.

The data path now holds a starved stage whose nmos sits at vb, 0.42 of vdd from an xhigh_po
divider. Near threshold that stage slows from ff to ss about as much as the clock path does, so
the difference between the paths, and the threshold with it, stays nearly flat: 40.3 to 43.5 ps
over tt, ss and ff (commit e507b5a). A pmos starved the same way went the other way (its delay was flat over
the corners, because the hot ss corner lowers its threshold), and so did an nmos biased at a fixed
vb rather than at a fraction of vdd.
