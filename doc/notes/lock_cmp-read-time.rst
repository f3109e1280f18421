lock_cmp: wide not settled at the bench's read
==============================================

The deck first read wide on ref's falling edge 1 ns after its rise, and at ss it stopped with
"wide not settled" for skews within about 1 ps of the threshold: the flops' clock-to-output time
grows as the data edge nears the clock edge, and at 105 C and 1.71 V the output was still between
the rails about 400 ps after the clock. Stronger keepers (W 1) did not settle it either. The
product reads wide on the reference's falling edge 10 ns after the rise, so the deck now reads it
1.5 ns after the rise (and events come 3 ns apart), which settles every probe of the search at tt,
ss and ff. The read is still the earlier one of the two, so a slow decision fails in the bench
before it could fail in the product.
