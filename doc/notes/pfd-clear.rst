pfd: clear input
================

The PFD now has a clear input (clr), so the sequencer can put it into its reset state before it
enables the pump. The benches used to preset the two NAND latches with .ic instead, because with
both inputs low the three-state PFD is bistable (see the note on the PFD left in its dn state).

Our first attempt turned the inverter after the delay resistor into a NAND with the inverted clear.
It worked, but the stacked pull-down and the clear device's drain on rd1 made the zero-skew dn
pulse 200.7 ps at ss, over the 200 ps ceiling (benches/pfd.sp, schematic, against 197.1 ps before
the change). A clear asserted 0.6 ns into an up pulse also had not taken effect at ss by the end
of the window, because the minimum pull-up on rd1 was slow.

The clear now acts on the NAND4 output instead. A second inverter restores clr's polarity (clri),
an NMOS holds rs0 low, and a wide PMOS in series with the four NAND4 pull-ups cuts them off. The
reset's start path (rs0 falling through the wide pull-down stacks) only sees one more small drain,
and the series PMOS slows only the end of reset. With rs0 low the delayed reset net holds x3, ub,
y3 and db high, so up and dn stay low whatever ref and fb do.

Results of benches/pfd.sp on the schematic (`signoff sim signoff/poiseclk.toml pfd --corner C`):

.. list-table::
   :header-rows: 1

   * - Corner
     - Zero skew, up / dn (ps)
     - Late side, 0.5 ns skew, up / dn (ps)
     - clr to up low (ps)
     - up, dn while cleared (V)
   * - tt
     - 134.5 / 147.0
     - 126.1 / 125.8
     - 510
     - under 1e-5
   * - ss
     - 164.0 / 180.6
     - 153.5 / 152.6
     - 700
     - under 1e-5
   * - ff
     - 112.1 / 121.6
     - 104.5 / 104.3
     - 387
     - under 1e-5

The zero-skew dn pulse is longer than up because the reference node carries 10 fF of route
against 6 fF on fb, so ref arrives later. Releasing the clear with both inputs low or both high
gives no pulse, and the next pair of edges gives the normal reset pulse. The internal reset net
stays low 406 ps at tt (538 ps at ss), longer than before, because the series PMOS slows the NAND4's
rising edge. That only limits how soon the PFD can take a new edge, which is far from the 20 ns
reference period.
