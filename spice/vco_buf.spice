.subckt vco_buf vdd vss osc clk clkb clk_div

* INPUT COUPLING
xcin a osc sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, about 6 fF seen by the ring

* SELF-BIASED INVERTER
xinv1_p b a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x nfet, trip near mid-rail
xinv1_n b a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, it loads the coupling divider
xrf a b vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, input corner well below 650 MHz

* DUTY CORRECTION INJECTION
* A weak inverter driven by the duty integrator moves the input node's bias.
* It leaves the integrator output without a resistive load, which keeps its gain high.
xinj_p a ctl vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ long, a few uA into the input node
xinj_n a ctl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, a few uA out of the input node

* RESTORING INVERTER
xinv2_p c b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x nfet
xinv2_n c b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 3 into both branches

* TRUE BRANCH
xp1_p p1 c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x nfet
xp1_n p1 c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as restoring stage
xp2_p p2 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x nfet
xp2_n p2 p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives clkb driver

* COMPLEMENT BRANCH
* The pass gate stands in for the true branch's first inverter.
* The inverter after it is 10% wider, which cancels the mean delay difference of the two branches.
xtg_n n0 vdd c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches p1 inverter delay
xtg_p n0 vss c vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches p1 inverter delay
xn1_p n1 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 2x nfet
xn1_n n1 n0 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ tuned for zero mean clk/clkb skew

* CROSS-COUPLED ALIGNMENT
xx1_p n1 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x nfet
xx1_n n1 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ most of a branch stage, pulls crossings together
xx2_p p2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x nfet
xx2_n p2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ most of a branch stage, pulls crossings together

* OUTPUT DRIVERS
* clk and clkb drive div2_quad alone, and clk_div the divider's first TSPC cell. That cell's input
* load changes with its state, and on clk it moved the falling edges of clk and clkb 7 ps apart.
xk_p clk n1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 nf=2 ad=0.7975 as=1.595 pd=6.08 ps=12.16 $ under 2x nfet, so clk crosses mid-rail at 50% duty
xk_n clk n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ fanout near 2 into two latches and wire
xkb_p clkb p2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 nf=2 ad=0.7975 as=1.595 pd=6.08 ps=12.16 $ same as clk driver
xkb_n clkb p2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ same as clk driver
xd_p clk_div n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 2x nfet
xd_n clk_div n1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fanout near 4 into the TSPC input and route
* A twin of the divider driver on p2 keeps n1 and p2 equally loaded.
xdt_p div_twin p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ same as divider driver
xdt_n div_twin p2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ same as divider driver
xdt_load div_twin vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 $ 18 fF, the TSPC input (13 fF measured) and its route

* DUTY SENSE FILTERS
* The loop compares the averages of clk and clkb. It makes their high times equal but cannot see a delay
* common to both edges of one output, which the branch sizing above keeps near zero.
xrs_k clk lpk vss sky130_fd_pr__res_high_po w=0.35 l=300 $ 300 kohm, 22 mV ripple at 650 MHz
xrs_kb clkb lpkb vss sky130_fd_pr__res_high_po w=0.35 l=300 $ same as clk side
xcs_k lpk vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF, with the pair's gate a pole near 5 MHz
xcs_kb lpkb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ same as clk side

* DUTY INTEGRATOR
xrb vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=600 $ 600 kohm, about 2 uA of bias
xbias nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for a steady mirror
xtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with bias
xin_k md lpk tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ large and long for offset and gain
xin_kb ctl lpkb tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ large and long for offset and gain
xmd md md vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for output resistance
xmo ctl md vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for output resistance
xcc ctl vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.52 pF, settles within 500 ns from either rail

* ESTIMATED WIRE LOADS
cw_a a vss 1f
cw_b b vss 1f
cw_c c vss 1.5f
cw_p1 p1 vss 1f
cw_p2 p2 vss 1f
cw_n0 n0 vss 1f
cw_n1 n1 vss 1f
cw_clk clk vss 3f
cw_clkb clkb vss 3f
cw_clk_div clk_div vss 1f
cw_div_twin div_twin vss 1f
cw_lpk lpk vss 1f
cw_lpkb lpkb vss 1f
cw_nb nb vss 1f
cw_tail tail vss 1f
cw_md md vss 1f
cw_ctl ctl vss 2f
.ends vco_buf
