Ring: linear re-band and the loss of lock
=========================================

The first re-band of the ring kept binary legs but widened them. The always-on leg went from 18 to
15 units and the switched legs from 2, 4, 8 and 16 units to 3, 6, 12 and 24 units, so the band
current runs from 15 to 60 units (4:1) in equal steps of 3. The replica legs were scaled to one
third and the iband mirror to 4:3, so iband stays a quarter of the band current.

On the schematic with wire loads the ring bench gave 409.7 to 1011.6 MHz with 26.4% least overlap at
tt, and 356.9 to 844.8 MHz with 20.2% at ss, with no divider miscount (`signoff sim
signoff/poiseclk.toml ring` at each corner). ff was not run to the end. The range rows were met at
both corners, but the ss overlap sits just above its 20% floor and the corner aims of 1 GHz at ss
and 400 MHz at ff are not reached.

The closed loop at tt on this ring (loop bench, schematic, preset band 10 and code 1198) ended with
no locked cycle, against at least 10 needed, while its static phase (-16.3 ps), spur (-51.1 dBc) and
power (10.73 mW) stayed as before. The cause has not been found. Equal current steps also leave the
bottom bands with the least overlap, which is what ratio-weighted legs are meant to avoid, so this
leg set was not taken. The next attempt uses legs in roughly equal ratios over at least 5:1, and
the loop run at tt is read for the preset choice before the ring lands.
