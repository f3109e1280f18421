* Feedback divider: TSPC divide-by-2 and the 5 to 8 counter
.subckt feedback_divider clk sel1 sel0 rstb fb fbb vdd vss
Xdiv2 clk q qb vdd vss div2
Xcount q sel1 sel0 rstb fb fbb vdd vss count58
Cw_q q vss 4f
Cw_qb qb vss 2f
.ends feedback_divider
