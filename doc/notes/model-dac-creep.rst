model: DAC creep in the tuning run
==================================

The first model bench run read beta at each N from three windows (base, code 16 main steps up,
base again with 25 uA into vp) and gave 0.131, 0.232, 0.196 and 0.169 for N = 10 to 16, with the
leg's equivalent Rs ranging from 1.0 to 1.8 kOhm (schematic, tt). Edge by edge, the ring's current
still crept by about 1% over 30 ns some 40 ns after each band change, and after the code stepped
back down the current took over 20 ns to return, so the vp window carried part of the code step.

The code is now never stepped down (base, code up, code up with current into vp), the ipump copy is
read in every window, and the creep between the last two windows is taken out through alpha before
Kv is formed. The second run gave beta 0.179, 0.169, 0.164 and 0.153 with the equivalent Rs at 1.34
to 1.45 kOhm, which is the spread expected from alpha alone (model bench run build/model_tt).
