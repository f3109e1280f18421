Model: the tdc's transfer between its range points
==================================================

Cause
-----

The tdc bench gives its transfer as a fine sweep of 25 ps steps within about 640 ps of zero and
range points at 2, 4, 6 and 8 ns of either sign. The sequence model took the word of the nearest
measured delay anywhere between the lowest and the highest, so a restart's 2.4 ns read 20 and
3.0 ns read 40. Every frequency run then stepped the code by some 20 LSB, the runs restarted
without end, and no relock with the ring 1% fast raised the lock flag at tt (model bench, tt,
schematic, commit 2d9a355, /work/runs/model/cells_tt). The quantiser also refused a transfer with
a word out of order, which the tdc at tt has (15 at +487.5 ps between two words of 5 and 6).

Fix
---

A time within one LSB of a measured delay takes that delay's word, and any other time the fitted
line's, so the range points bound the line without setting the words between them. A word out of
order is kept as measured. With the same block runs and the tdc's transfer at tt (trim 25, LSB
99.42 ps, offset 37.28 ps) and a threshold of 41.97 ps, lock_us went from 6.88 to 4.76 us, and
relock_us, which was not given (four relocks never raised the flag, the others took 3.02 us), is
1.00 us.
