.subckt div2_quad vdd vss clk clkb i q ib qb

* MASTER AND SLAVE
* Crossed feedback from slave to master makes the pair toggle.
* A simulation that starts both latches from the same DC point can stay there with i equal to ib.
* Benches set i, ib, q and qb apart with .ic.
xmaster vdd vss qb q clk clkb i ib div2_latch
xslave vdd vss i ib clkb clk q qb div2_latch

* ESTIMATED WIRE LOADS
cw_i i vss 3f
cw_q q vss 3f
cw_ib ib vss 3f
cw_qb qb vss 3f
.ends div2_quad
