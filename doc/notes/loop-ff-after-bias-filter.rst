Loop at ff after the bias filter and the new phase buffers
==========================================================

In the sign-off run of the tree with the filtered bias line, the steered band legs and the larger
phase buffers, the closed loop at ff kept only 3 locked cycles of 40 (it had 22 before), with a
static phase of -73.5 ps against the 60 ps limit. At tt the same run gave 24 locked cycles,
-8.7 ps, -53.7 dBc and 11.93 mW, and the model met both step comparisons there (18.3% and 12.1%).
Runs: the loop bench at tt and ff in the CI run of commit 1053a5f, schematic, band 8 and code 1773
at ff.

What the run shows
------------------

After the 300 ps step the ff phase went 299, 211, 136, 48, -4 and -41 ps, overshot to -152 ps by
cycle 13, and then came back only in jumps of about +40 ps at cycles 14, 30 and 38, which are main
code carries of the product DAC (its carry kick is 195 ps at ff). The integral path was left to
remove a frequency error the whole run.

The frequency step run starts from the same preset with no phase error. With the reference 0.2%
faster the first cycles should move by about +40 ps each, as they did at tt (+34 and +37 ps). At ff
they moved by +8 and +8 ps and then stayed near +12 ps, so the ring ran about 0.16% fast at the
preset code. The model, which takes the preset's frequency from the tuning runs, predicted 39 ps
for the first cycle, which is why freq_step_error_pct came out at 1160% there.

Cause and next step
-------------------

The preset code comes from the loop bench's tuning runs, which read each setting 15 to 40 ns after
a change, and the bias cell's note gives the rail current 4.6% low 12 ns after a band change with
the filtered line. A probe of the bench with 80 ns windows read from 50 ns after each change chose
band 8 and code 1775 at ff, against 1773 in the sign-off run, so the tuning windows are not the
cause. (The same probe at tt chose band 13 and code 2011 where the sign-off run chose band 14 and
code 1351. Its closed loops were stopped before they ended, and the bench keeps its 40 ns windows.)

The offset therefore comes from a difference between the tuning runs and the closed loop at ff
that we have not found. One suspect is the filtered bias line. Both decks start from the operating
point, but the ring's start and the pump's first pulses can leave a disturbance on that line, and
with a 40 us time constant it decays only very slowly. The next step is to probe ibias and the
header's current through the tuning run and the closed loop at ff.
