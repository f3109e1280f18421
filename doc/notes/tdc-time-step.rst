tdc: time step
==============

With the decks' 100 ps step ceiling and ngspice's default truncation tolerance, the running ring
took steps on the ceiling itself, so its period came out in whole steps (1000 or 1100 ps) and the
calibration count stood at 202 from trim 25 to 28 at tt. The decks now set trtol=1, which makes
the step follow the ring's edges and leaves the ceiling for the idle parts of each window. Against
a 10 ps ceiling the counts at trim 24 and 32 differ by one (198 and 213 against 199 and 214), and a
calibration deck costs 11 to 13 s of CPU in place of 18 to 19.
