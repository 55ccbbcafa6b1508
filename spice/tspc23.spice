.subckt tspc23 vdd vss ck p mod_in ext ck_out mod_out

* BYPASS
* With ext low the cell is held in its end-of-count state (t low, eoc high) and mod_out
* follows ck, which the previous cell reads as a constant 1. The hold is static, because
* a bypassed cell may also lose its clock.
xext_p extb ext vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static line
xext_n extb ext vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static line

* TOGGLE FLOP
* t' = not t, except when eoc and p are both 1 (swallow). p enters the evaluating stage
* through pb, because it settles less than 0.3 ns before cell 0 reads it. toggle_a
* (eoc low) and toggle_p (eoc high) never conduct together, so p cannot move the
* ordinary toggle edges and with them fb_clk.
xpb_p pb p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ its rise sets the setup time of p
xpb_n pb p vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half the pfet
xta_pe ta_p1 eoc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, sized for 1.4 GHz at ss
xta_pt ta_p2 t ta_p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, sized for 1.4 GHz at ss
xta_pc toggle_a ck ta_p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next to the output, or charge sharing toggles it
xta_nt toggle_a t vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falls while ck is high, not critical
xta_ne toggle_a eoc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falls while ck is high, not critical
xtp_px tp_p1 extb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series, settled before ck falls
xtp_pe tp_p2 eoc_n tp_p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series, settled before ck falls
xtp_pt tp_p3 t tp_p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series, settled before ck falls
xtp_pc toggle_p ck tp_p3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next to the output, or charge sharing toggles it
xtp_nt toggle_p t vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ falls while ck is high, not critical
xtp_ne toggle_p eoc_n vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ falls while ck is high, not critical
xtp_nx toggle_p extb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, bypass only
xtb_pc toggle_b ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge within half a 1.4 GHz cycle
xtb_na toggle_b toggle_a tb_n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, the toggle path
xtb_np toggle_b toggle_p tb_n2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ three in series, the read path
xtb_nb tb_n2 pb tb_n3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ three in series, the read path
xtb_nf tb_n3 ck vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ own foot, so p never loads the toggle path
xtb_nc tb_n1 ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, the toggle path
xt_p t toggle_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the loop and the output buffer
xt_nb t toggle_b t_n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xt_nc t_n1 ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xt_hold t extb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold at 0 while bypassed

* END-OF-COUNT FLOP AND WINDOW LATCH
* Both share the first stage, eoc_a = not(mod_in and t or bypass), open while ck is low.
xea_px ea_p1 extb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series, rises within half a cycle
xea_pm ea_p2 mod_in ea_p1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series, rises within half a cycle
xea_pt ea_p2 t ea_p1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series, rises within half a cycle
xea_pc eoc_a ck ea_p2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series, rises within half a cycle
xea_nm eoc_a mod_in ea_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xea_nt ea_n1 t vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xea_hold eoc_a extb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold while bypassed
xeb_pc eoc_b ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ precharge within half a cycle
xeb_na eoc_b eoc_a eb_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xeb_nc eb_n1 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xen_p eoc_n eoc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one inverter
xen_nb eoc_n eoc_b en_n1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ two in series
xen_nc en_n1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ two in series
xen_hold eoc_n extb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold at 0 while bypassed
xeoc_p eoc eoc_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the toggle stage
xeoc_n eoc eoc_n vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ drives the toggle stage
xw_pa w_p1 eoc_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ two in series, one gate load
xw_pc window ck w_p1 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ next to the output, or charge sharing lifts window
xw_na window eoc_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one gate load

* MOD OUTPUT
* mod_out = ck and window. window only moves while ck is low, so the gate never glitches.
xmn_pc mod_n ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ falling output edge is not used
xmn_pw mod_n window vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ falling output edge is not used
xmn_nc mod_n ck mn_n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series, sets the fb_clk rise
xmn_nw mn_n1 window vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series, sets the fb_clk rise
xmo_p mod_out mod_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives fb_clk, 25 fF
xmo_n mod_out mod_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives fb_clk, 25 fF

* CLOCK OUTPUT
xco1_p t_n t vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ tapered to the next clock load
xco1_n t_n t vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ tapered to the next clock load
xco2_p ck_out t_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the next cell clock, 20 fF
xco2_n ck_out t_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the next cell clock, 20 fF

* ESTIMATED WIRE LOADS
cw_extb extb vss 1f
cw_ta_p1 ta_p1 vss 1f
cw_ta_p2 ta_p2 vss 1f
cw_pb pb vss 1f
cw_tp_p1 tp_p1 vss 1f
cw_tp_p2 tp_p2 vss 1f
cw_tp_p3 tp_p3 vss 1f
cw_toggle_p toggle_p vss 1f
cw_tb_n2 tb_n2 vss 1f
cw_tb_n3 tb_n3 vss 1f
cw_toggle_a toggle_a vss 1f
cw_tb_n1 tb_n1 vss 1f
cw_toggle_b toggle_b vss 1f
cw_t_n1 t_n1 vss 1f
cw_t t vss 2f
cw_ea_p1 ea_p1 vss 1f
cw_ea_p2 ea_p2 vss 1f
cw_ea_n1 ea_n1 vss 1f
cw_eoc_a eoc_a vss 1.5f
cw_eb_n1 eb_n1 vss 1f
cw_eoc_b eoc_b vss 1f
cw_en_n1 en_n1 vss 1f
cw_eoc_n eoc_n vss 1f
cw_eoc eoc vss 1.5f
cw_w_p1 w_p1 vss 1f
cw_window window vss 1f
cw_mn_n1 mn_n1 vss 1f
cw_mod_n mod_n vss 1f
cw_mod_out mod_out vss 2f
cw_t_n t_n vss 1f
cw_ck_out ck_out vss 2f
.ends tspc23
