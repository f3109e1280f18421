lock_cmp: threshold spread under mismatch
=========================================

Under 30 mismatch samples at tt the threshold at the PFD's inputs spreads with a standard deviation
of about 7 ps in each sign (commit e507b5a: ref early 29.8 to 55.2 ps, fb early 31.8 to 55.4 ps over
29 samples, and sample 18 beyond the 20 to 76 ps bracket), so only 17 of the 29 measured samples
hold both signs within 35 to 50 ps. The two signs move against each other (the standard deviation
of their sum is 3.3 ps, of their difference 13.3 ps), so most of the spread is a mismatch between
the up and dn paths rather than in the flops. A 30 mV gate offset moved one sign by 4.3 ps on the
clock inverter's pmos (W 2) and by 4.9 ps on the starving nmos (W 8): the clock inverter reads a
slow RC ramp, and the starved stage runs near its threshold, so both turn small offsets into
picoseconds. The cell of commit cb04cde, with a shorter stretch, spread the same way (27.6 to
54.5 ps).

Widening the clock inverter to 2/4 and the starving device to W 16 cut neither, because the wider
inverter loaded the RC node so much that the later input's clock did not rise at all. Starving
devices of 20/0.3 (five times the area, with the resistors shortened to 20.7 and 21.9 um to hold
the threshold at tt) took the starving offset out of the threshold, but the first 24 samples spread
just as before (33.3 to 55.2 ps in ref early, 31.2 to 54.8 ps in fb early) and ff fell to 36.7 ps,
so that change was not kept. The spread therefore sits in the clock path. The next attempt must
lower the ramp's sensitivity there (a steeper edge into a larger clock inverter, with the delay
taken by a larger capacitance on a smaller resistor) and then be re-centred over the corners.
