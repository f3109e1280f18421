Floorplan sketch and wire loads
===============================

The schematics carry wire loads taken from this sketch, because an extracted ring runs well below
its bare schematic and the range must be designed with the routes in place. Once a block is drawn,
its extracted netlist replaces these estimates.

The core is planned as a strip about 120 um wide. The ring sits in the middle with its four stages
in a row and the header and band legs on one side. The eight phase buffers and the eight clock
buffers sit on the other side, each under its own ring node. The divider sits at the end next to
node 0, and the PFD, pump, sampler and DAC lie between the divider and the ring's header. Every
route below is on met1 or met2, taken at 0.2 fF/um with fringe.

.. list-table::
   :header-rows: 1

   * - Net
     - Route
     - Load
   * - ring node to the next stage
     - 30 um
     - 6 fF
   * - ring node to its phase buffer and clock buffer
     - 20 um
     - 4 fF
   * - phase buffer output to the PHY's strobe drivers
     - given by the PHY
     - 100 fF
   * - divider and counter internal nets
     - 10 um
     - 2 fF
   * - PFD, pump and sampler internal nets
     - 10 um
     - 2 fF
   * - feedback clock to the PFD and the sampler
     - 30 um
     - 6 fF each
   * - vp, pump to the proportional leg
     - 40 um
     - 8 fF
   * - header gate (idac) and DAC output
     - 60 um
     - 12 fF

The estimates are plain capacitors named Cw in the schematics and in the levels above. They do
not follow the process corner, which the extracted netlist will.
