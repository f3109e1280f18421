Ring: band legs in equal ratios
===============================

Binary legs add currents, so on their own they can only step the band current in equal amounts.
We now take the two upper band bits out of the legs and let them set the header's gain instead.
The header diode is made of 1 um fingers, and band[2] and band[3] switch groups of them out, so the
diode is 48, 30, 19 or 12 fingers wide and the header (400 fingers of the same width) mirrors 8.3,
13.3, 21 or 33 times the diode current. Each group of four bands therefore sits about 1.6 times
above the one below, and the legs (28 units always on, 4 and 8 units on band[0] and band[1]) fill
it in steps of 1.11 to 1.14. Band current spans 5.7:1 from band 0 to band 15. The replica that
makes iband copies only the legs, so the DAC still spans 30% of every band.

Attempts
--------

The second attempt used 0.5 um diode fingers against the header's 5 um fingers and legs of half
the present size. A scratch DC run at tt showed that ten 0.5 um fingers mirror 64 to 70 times
into the 80 x 5 um header (15 to 35 uA) instead of 80 times, and that 1 um fingers against 5 um
ones still give only 67 to 72. The band groups then landed off their planned ratios. The third
attempt gives the header and the diode the same finger width and doubles the legs, which also
keeps iband (about 12 to 18 uA) inside the range the DAC was sized for.

All figures are from the ring bench on the schematic with wire loads.

=========  ======  ==============  ================  ===================  ============
Attempt    Corner  Range (MHz)     Least overlap     Divider miscounts    CPU (s)
=========  ======  ==============  ================  ===================  ============
landed     tt      457.1 to 905.5  55.8%             0                    1542
2          tt      274.9 to 1053.2 -8.1%             0                    997
3          tt      348.6 to 1045.6 37.3%             0                    1131
3          ss      302.6 to 859.2  30.5%             0                    903
3          ff      406.7 to 1251.5 43.4%             0                    1506
=========  ======  ==============  ================  ===================  ============

The bottom at ff (406.7 MHz) is 1.7% above the 400 MHz aimed at, and the range rows (at most
500 MHz and at least 800 MHz) hold at every corner.

Top of the range at ss
----------------------

The plan asks for 1 GHz at ss with wire loads, and the third attempt reaches 859 MHz. More band
current does not close that gap. With extra legs added in a scratch testbench at ss (band 0, DAC at
zero), the ring gave 791 MHz at 66 units, 894 MHz at 90 and 931 MHz at 102, where vr had risen to
1.21 V and the slope of frequency against rail current had fallen to about 0.3. Shortening the
header mirror to L 0.5 moved 931 MHz to 941 MHz. The ring core itself (stage width against its
loads) has to change to reach 1 GHz at ss, which is left for the drawn ring.

Closed loop at tt
-----------------

The loop bench at tt on the third attempt (schematic, 1150 s of CPU for the closed loop) chose band
12 and code 702 and ended with no locked cycle, a static phase of -174.4 ps, -40.6 dBc and 10.64 mW.
The phase fell from +300 ps by about 80 ps per cycle, overshot to -266 ps after 20 cycles, and was
still draining at 2 to 7 ps per cycle when the run ended, with two jumps of about +49 ps at main-code
carries (cycles 29 and 38). This is the same pattern as the rerun of the linear attempt, but with an
overshoot three times larger, and the preset code lies below main code 64, at the low end of the
band. We have not yet separated the preset's frequency error from the loop's gain on this ring.
Because lock_typical gates CI, this attempt was kept off the product at the time. It was later
rebuilt from this note and is now the product ring (see the note Ring: bands in equal ratios).
