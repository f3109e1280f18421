* Feedback divider: TSPC divide-by-2 and the 5 to 8 counter
* The q and qb routes are inside div2.
.subckt feedback_divider clk sel1 sel0 rstb fb fbb vdd vss
Xdiv2 clk q qb vdd vss div2
Xcount q sel1 sel0 rstb fb fbb vdd vss count58
.ends feedback_divider
