Ring: proportional leg offset shrinking the band range
======================================================

The first proportional leg (degenerated NMOS, 8x PMOS mirror into the rail) gave 0.65 mS but
also 0.18 mA of static current at vp = 0.9 V. That current is the same in every band, so it
added 0.18 mA to a bottom-band rail of about 0.5 mA and cut the tt frequency span from about
2.0:1 to 1.8:1. The static current cannot simply be lowered, because with vp at 0.9 V the ratio
of static current to transconductance stays near 0.28 V for any sensible NMOS and Rs. We now
feed a fixed current from the ibias mirror (seven unit devices, about 13 uA at tt) into the
mirror input, so the PMOS diode only carries the part of the leg current above it. The leg
gives 0.71 mS with 95 uA static at tt, and at ss and -40 C it still conducts down to vp of
about 0.82 V (schematic, scratch testbench, band 10 with the DAC at 30%).
