.subckt omel_pll vdd vss ref_clk bias_en pfd_rst pump_en preset band4 band3 band2 band1 band0
+ div_p3 div_p2 div_p1 div_p0 div_ext1 div_ext0 gate_en fb_clk ref clk_0 clk_90 clk_180 clk_270

* REFERENCE AND DETECTOR
xref vdd vss ref_clk ref ref_buffer
xbias vdd vss bias_en ibias_pump ibias_vco bias_ref
xpfd vdd vss ref fb_clk pfd_rst up upb dn dnb pfd
xpump vdd vss up upb dn dnb pump_en ibias_pump vctrl charge_pump
xfilter vdd vss vctrl vtune preset loop_filter

* OSCILLATOR
xv2i vdd vss vtune ibias_vco preset vbn vbp vr vco_v2i
xring vdd vss vbn vbp vr band4 band3 band2 band1 band0 osc vco_ring
xbuf vdd vss osc clk clkb clk_div vco_buf

* FEEDBACK
xdivider vdd vss clk_div div_p3 div_p2 div_p1 div_p0 div_ext1 div_ext0 fb_clk fb_divider

* QUADRATURE OUTPUTS
* The gate takes preset and sets the divider only after the outputs have stopped.
xquad vdd vss clk clkb quad_set i q ib qb div2_quad
xgate vdd vss i q ib qb gate_en preset gi gq gib gqb quad_set clock_gate
xout0 vdd vss gi clk_0 out_buffer
xout90 vdd vss gq clk_90 out_buffer
xout180 vdd vss gib clk_180 out_buffer
xout270 vdd vss gqb clk_270 out_buffer

* ESTIMATED WIRE LOADS
* Routes between blocks, from a floorplan with the filter capacitors beside the pump.
cw_ref ref vss 10f
cw_fb_clk fb_clk vss 15f
cw_up up vss 2f
cw_upb upb vss 2f
cw_dn dn vss 2f
cw_dnb dnb vss 2f
cw_ibias_pump ibias_pump vss 5f
cw_ibias_vco ibias_vco vss 8f
cw_vctrl vctrl vss 5f
cw_vtune vtune vss 3f
cw_vbn vbn vss 2f
cw_vbp vbp vss 2f
cw_clk clk vss 5f
cw_clkb clkb vss 5f
cw_clk_div clk_div vss 5f
cw_i i vss 2f
cw_q q vss 2f
cw_ib ib vss 2f
cw_qb qb vss 2f
cw_quad_set quad_set vss 2f
cw_gi gi vss 2f
cw_gq gq vss 2f
cw_gib gib vss 2f
cw_gqb gqb vss 2f
.ends omel_pll
