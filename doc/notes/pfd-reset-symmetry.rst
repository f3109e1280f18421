pfd: reset gate symmetry
========================

The first NAND4 stacked its inputs as x1, y1, x2, y2, so a late ref switched the top device and a
late fb the second one. The reset pulse was then 15 ps longer when fb came last than when ref came
last (schematic, tt). The pull-down is now two half-width stacks in swapped order (x1, y1, x2, y2
and y1, x1, y2, x2), and the two cases agree to under 1 ps.
