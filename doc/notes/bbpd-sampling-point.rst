bbpd: sampling point
====================

With minimum inverters on every input, the decision flipped when fb rose 72 ps after ref, so the
sampler would have called a late feedback edge early (schematic, tt, bisection of the skew at the
pins). The clock path drives the tail and four precharge gates, and the sampler resolves some tens
of picoseconds after its clock edge. The second clock inverter is now W 2 um and the first data
inverters have L 0.44 um, which delays the data by about the sampler's aperture. The flip point is
now 3.1 ps at tt, 7.0 ps at ss and 4.7 ps at ff, fb after ref.
