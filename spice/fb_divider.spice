.subckt fb_divider vdd vss clk div_p3 div_p2 div_p1 div_p0 div_ext1 div_ext0 fb_clk

* CELL CHAIN
* fb_clk is the mod output of cell 2. It rises with the cell 1 clock four oscillator
* cycles before every cell reads its control, whichever cells are bypassed.
xcell0 vdd vss clk div_p0 mod1 vdd ck1 mod0 tspc23
xcell1 vdd vss ck1 div_p1 fb_clk vdd ck2 mod1 tspc23
xcell2 vdd vss ck2 div_p2 mod3 div_ext0 ck3 fb_clk tspc23
xcell3 vdd vss ck3 div_p3 vdd div_ext1 ck4 mod3 tspc23

* ESTIMATED WIRE LOADS
* Cells abut in a row, 15 um apart; fb_clk leaves the block from cell 2.
cw_ck1 ck1 vss 2f
cw_ck2 ck2 vss 2f
cw_ck3 ck3 vss 2f
cw_ck4 ck4 vss 1f
cw_mod0 mod0 vss 1f
cw_mod1 mod1 vss 2f
cw_mod3 mod3 vss 2f
cw_fb_clk fb_clk vss 2f
.ends fb_divider
