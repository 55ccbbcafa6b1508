.subckt fb_divider vdd vss clk div_p3 div_p2 div_p1 div_p0 div_ext1 div_ext0 fb_clk

* CELL CHAIN
* The mod lines are active low. fb_clk is the inverted mod output of cell 2 and rises
* with ck2, four oscillator cycles before the first cell reads its control, whichever
* cells are bypassed.
xcell0 vdd vss clk div_p0 mod1 vdd ck1 mod0 tspc23
xcell1 vdd vss ck1 div_p1 mod2 vdd ck2 mod1 tspc23
xcell2 vdd vss ck2 div_p2 mod3 div_ext0 ck3 mod2 tspc23
xcell3 vdd vss ck3 div_p3 mod4 div_ext1 ck4 mod3 tspc23

* OUTPUT
xfb_p fb_clk mod2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives fb_clk, 25 fF
xfb_n fb_clk mod2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives fb_clk, 25 fF

* LAST CELL MOD INPUT
* Cell 3 has no cell after it, so it gets ck4 inverted, which is what a bypassed fifth
* cell would return.
xlast_p mod4 ck4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one cell input
xlast_n mod4 ck4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one cell input

* ESTIMATED WIRE LOADS
* Cells abut in a row, 15 um apart, and fb_clk leaves the block at cell 2.
cw_ck1 ck1 vss 2f
cw_ck2 ck2 vss 2f
cw_ck3 ck3 vss 2f
cw_ck4 ck4 vss 1f
cw_mod0 mod0 vss 1f
cw_mod1 mod1 vss 2f
cw_mod2 mod2 vss 2f
cw_mod3 mod3 vss 2f
cw_mod4 mod4 vss 1f
cw_fb_clk fb_clk vss 2f
.ends fb_divider
