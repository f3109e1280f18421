Model: the DAC's span
=====================

Cause
-----

The cycle plant took the DAC's full scale as 30% of a band's code-0 frequency, the plan's span of
the band current. The ring's frequency follows its current only as about the 0.58 power, and the
model bench's code steps (16 main codes up at each N's operating point) give a full scale of
16.5% at tt, 13.7% at ss and 17.4% at ff. With twice the real gain per code in the model, three
things went wrong:

- The frequency runs stepped 16, 8 and 4 fine codes per LSB of the word over 2, 4 and 8 periods,
  which suited the model's DAC but corrects only about 0.55 to 0.7 of the error on the circuit.
- The band fit put code 0 of each band 7% below the ring bench's figure, so the model locked at
  N = 16 at ss (the ring tops out at 765 MHz there) and at N = 10 at ff (529 MHz at the bottom),
  where no band and code reach the target on the schematic.
- With the real span, the resized ring that the logic bench runs at ss has a gap between the
  accepted windows of bands 9 and 10 (556 to 593 and 601 to 641 MHz), and lock at N = 12 and 14
  hopped between the two bands for ever.

Fix
---

- The model bench reads the span from its operating points (dac_span, the mean over the four N),
  and the plant's default and corner spans are the measured ones.
- The frequency runs step 32, 16 and 8 fine codes per LSB (MEASURE_SHIFT 9 in startup_seq and the
  model), which is 0.8 to 1.1 of the error at the three corners' spans.
- A settled code outside the window that asks to hop back to the band that the last window hop
  left is accepted where it is, in the RTL and the model alike.
- A lock or relock whose target no band and code reach at the corner is a range failure. The
  bench then gives no lock_us or relock_us and prints the worst of the other cases as
  lock_reachable_us and relock_reachable_us, with the count of cases out of range.

Results
-------

Model bench, blocks from the schematic, one ``signoff sim signoff/poiseclk.toml model --corner X
-j 1`` run each (build/model_tt, build/model_ss, build/model_ff).

======  =========  =========================  =============================  ==============
Corner  DAC span   lock_us                    relock_us                      N change (us)
======  =========  =========================  =============================  ==============
tt      0.165      3.94                       0.66                           0.60
ss      0.137      no value (N = 16 out of    no value (N = 16 out of range, not run (N = 16)
                   range), 3.90 for the rest  3 cases), 0.74 for the rest
ff      0.174      no value (N = 10 out of    no value (N = 10 out of range, not run (N = 10)
                   range), 4.04 for the rest  3 cases), 0.82 for the rest
======  =========  =========================  =============================  ==============

With the span still at 30%, the same decks gave 3.92, 4.38 and 4.08 us of lock and 0.68, 0.76 and
0.68 us of relock (ff without N = 10), so lock at ss and ff only looked met. The logic bench, whose
corners use the resized ring with the measured spans, passes all its cases again with 0 unknown
outputs after reset.
