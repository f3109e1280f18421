tdc bench: every deck ran twice, and the bench timed out in CI
==============================================================

The tdc bench's decks measure the raw bits with .meas lines and run the transient from a control
block. In batch mode ngspice runs such a deck's analysis once more after the control block ends,
so every trim-search and transfer deck ran its transient twice and printed every measure twice.
The parser took the last value. In the CI run of commit 53f061b, all 34 doubled decks of the tdc,
loop and model benches gave the same measures in both runs, so no figure moved, but the bench
paid twice its CPU. A two-line deck shows the same (two "Initial Transient Solution" lines with a
.meas line and a `run`, one with `quit` after the `run`). The control block now quits after its run
(commit 59c3c22). The tdc bench then took 72, 71 and 86 CPU-seconds at tt, ss and ff (run folders
/work/runs/coord/tdc_tt, tdc_ss and tdc_ff), against 138 to 167 before, with the same words.

In the same CI run the tdc bench gave no value at any corner. Its decks wait for the simulator
slots that every command bench shares, and the loop benches hold them for minutes at a time. The
bench's 10-minute limit counts that wait, and at tt it had run 12 minutes with four decks still
waiting. The limit is now 90 minutes. In the CI run of commit 76b7108 the bench finished at every
corner with the figures above.

The four mismatch samples of ``make tdc-offset`` that timed out did so in the second run of a
calibration deck, whose operating point search hung. They have not been rerun with one run.
