Loop bench at tt stops in the pump-off preset read
==================================================

In the CI run of commit c00fbcc (schematic, quantiser and comparator cells in the core, the
quantiser at trim 25 from its own search) the loop bench at tt stopped before its closed runs.
Its pump-off read of the preset, preset_off_12_1083 (band 12, code 1083), found no operating
point: gmin stepping and source stepping both failed. The transient then ran from a state in
which the ring turned slowly, 30 rises of ph0 in 205 ns against 165 in the pump-on reads at the
same code, so the counter gave 2 feedback edges in 11 reference cycles and preset.py's
compared_edges() raised. The pump-on reads at codes 1083 and 1107 ran normally in the same
folder.

The same bench ran at tt with the first-drawn quantiser at trim 32 (commit 405b170,
/work/runs/loop/tt3), and at ss and ff with the current cell in the same CI run, so the failure
comes with the current cell or its trim in the pump-off deck at tt.

Cause
-----

Not found yet. Only the pump-off deck lost its operating point, and its nodes at time zero have
not been read.

Fix
---

Not made. The first step is to rerun preset_off_12_1083 alone at tt with the solver's
operating-point trace, and to compare the filter and bias nodes at time zero with the pump-on
read. Until then every loop row at tt stands in signoff/pending (lock_typical).
