lock_cmp: clock lost on the short PFD pulse
===========================================

The later of up and dn is high only for the PFD's reset overlap (about 120 ps at tt). With a
resistor of 30 um in the clock path and the starved stage placed on up and dn directly, that pulse
ended before the RC node or the starved node had crossed mid-rail. ck_dn then rose 223 ps after dn
and fell 92 ps later, too short for the slave to take the master's level, and the starved data
edge moved with the pulse width (schematic, tt, single runs at 30 ps of skew). The input inverter's
pull-up is now a weak pmos (W 0.42, L 1.2) that holds up_n and dn_n low for some hundreds of
picoseconds after the pulse, and both the resistor and the starved stage sit behind it. An L of
1.5 um stretched the pulse so far that up_n was still at 1.38 V when the bench's second event came
2.5 ns later at ss. L 0.8 stretched it by only about 140 ps at tt, so the RC node of the later
input only just crossed mid-rail, and with a clock inverter of 2/4 in place of 1/2 it did not cross
at all and ck_dn never rose. With L 1.2 and the deck's events 3 ns apart, the node swings fully
and recovers before the next event at ss.
