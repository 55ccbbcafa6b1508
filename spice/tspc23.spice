.subckt tspc23 vdd vss ck p mod_in ext ck_out mod_out

* TOGGLE FLOP
* ck_out' = not ck_out, except when eoc and p are both high (swallow). p enters the first
* stage, so a falling p must pull toggle_a up through three pfets before ck rises.
xta_pe ta_p1 eoc vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ settles every ordinary rise before ck, whatever p
xta_pp ta_p1 p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ alone in the read cycle, sized for p setup at ss
xta_pt ta_p2 ck_out ta_p1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, p setup at ss
xta_pc toggle_a ck ta_p2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ next to the output, or charge sharing toggles it
xta_nt toggle_a ck_out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falls while ck is high, not timed
xta_ne toggle_a eoc ta_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, a rising p needs under 50 ps
xta_np ta_n1 p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, a rising p needs under 50 ps
xtb_pc toggle_b ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge within half a 1.4 GHz cycle at ss
xtb_na toggle_b toggle_a foot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the ck_out rise, part of the fb_clk delay
xt_p ck_out toggle_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the next cell clock, 13 fF
xt_nc ck_out ck t_n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, falling edge not timed
xt_nb t_n1 toggle_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, falling edge not timed

* WINDOW, MOD OUTPUT AND END OF COUNT
* mod_in and mod_out are active low. mod_out is precharged while ck is low and falls
* for the high phase of ck when window is set, so it is the inverse of ck and window.
* window takes toggle_a in place of ck_out: the two differ only in the cycle after a
* swallow is set up, and then mod_in is high because the next cell's clock is low. The
* last cell of a chain needs its own ck_out inverted on mod_in for the same reason.
xw_pm w_p1 mod_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, a whole low phase to settle
xw_pa w_p2 toggle_a w_p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, a whole low phase to settle
xw_pc window ck w_p2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ next to the output, or charge sharing lifts window
xw_nm window mod_in w_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, not timed
xw_na window toggle_a w_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, not timed

* toggle_b and mod_out share one clock foot. They never evaluate in the same cycle,
* because window high means ck_out high, which holds toggle_a low.
xmo_pc mod_out ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, cell 2 adds the fb_clk inverter
xmo_nw mod_out window foot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sets the fb_clk rise
xfoot foot ck vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ carries either evaluating stage

xe_p eoc mod_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, its Miller charge on mod_out moves fb_clk
xe_nc eoc ck e_n1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two in series, a whole cycle to fall
xe_nm e_n1 mod_out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two in series, a whole cycle to fall

* BYPASS
* With ext low, window is forced high, so mod_out follows ck, and eoc is held high,
* which holds ck_out low through xt_hold. The holds are static, because a bypassed cell
* can lose its clock. A bypassed cell whose clock still runs always has p high (cell 2
* at ratios 4 to 7, cell 3 at 8 to 15), so toggle_a stays low and nothing fights them.
xw_px window ext vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static line
xw_nx w_n1 ext vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ in series with both window pull-downs
xe_hold eoc ext vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static line
xt_hold ck_out eoc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, ck_out is low whenever eoc is high

* ESTIMATED WIRE LOADS
cw_ta_p1 ta_p1 vss 1f
cw_ta_p2 ta_p2 vss 1f
cw_ta_n1 ta_n1 vss 1f
cw_toggle_a toggle_a vss 1.5f
cw_toggle_b toggle_b vss 1f
cw_t_n1 t_n1 vss 1f
cw_ck_out ck_out vss 2f
cw_w_p1 w_p1 vss 1f
cw_w_p2 w_p2 vss 1f
cw_w_n1 w_n1 vss 1f
cw_window window vss 1f
cw_foot foot vss 1f
cw_mod_out mod_out vss 2f
cw_eoc eoc vss 1.5f
cw_e_n1 e_n1 vss 1f
.ends tspc23
