.subckt div2_quad vdd vss clk clkb preset i q ib qb

* MASTER AND SLAVE
* Crossed feedback from slave to master makes the pair toggle.
* The forward paths alone would keep a state with i equal to ib, since each half cycle copies
* i to ib and ib to i. preset sets both latches (i and q high) and breaks that state, and the
* latches are otherwise equal in keepers and loads.
xmaster vdd vss qb q clk clkb preset i ib div2_latch
xslave vdd vss i ib clkb clk preset q qb div2_latch

* ESTIMATED WIRE LOADS
cw_i i vss 3f
cw_q q vss 3f
cw_ib ib vss 3f
cw_qb qb vss 3f
.ends div2_quad
