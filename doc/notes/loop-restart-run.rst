Restart run: first feedback edge
================================

After the 40 locked cycles the loop bench restarts the ring and the counter as a relock will. On a
falling reference edge the PFD is cleared, the integral path's clock is gated off, the ring is
disabled and the counter is held in reset. Two reference cycles later the ring and the counter are
released together, timed to the rising reference edge as it reaches the PFD, and the PFD's clear is
released half a cycle after that. The pump stays on behind the cleared PFD (see the note on the pump
enabled after the operating point).

The counter gives its first fb edge about one ring clock after its release, and the PFD is still
cleared then. The first edge that the PFD compares is the one N ring cycles later, and first_edge_ps
is its error against the reference edge one period after the restart edge (positive is late).

.. list-table::
   :header-rows: 1

   * - Corner
     - Counter's release edge after the restart edge (ps)
     - first_edge_ps
   * - tt
     - 2045
     - +1213
   * - ff
     - 1374
     - +497

Both come from the loop runs of the new PFD and pump (schematic, band 13 at tt, band 8 at ff). The
tt run's bench printed an earlier form of first_edge_ps, so its two figures were taken again from
that run's waveform with the bench's present code. At tt the ring's first p[0] edge comes about 0.5 ns after the release and its
first period is 1.6 ns, so the counter's first edge is 2 ns late. The ring then runs about 4% fast
(periods of 1.14 ns rising to 1.24 ns against 1.25 ns), which takes back 0.83 ns over the 16
cycles. The net +1.2 ns is 24 times the 50 ps lock window. The start latency and the fast start
both belong to the ring's header, which is not changed here.
