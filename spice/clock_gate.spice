.subckt clock_gate vdd vss i q ib qb gate_en preset gi gq gib gqb set

* INPUT STAGES
* Every phase pin drives the same two inverters and nothing else, so the divider sees
* four equal loads whatever the latches hold. The output path shares no net with the control.
xpath_ip path_n_i i vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 2x nfet, keeps the gate's duty
xpath_in path_n_i i vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matching, 9.5 mV sigma where 0.84 um gave 24, the largest source
xclock_n_ip clock_n_i i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xclock_n_in clock_n_i i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, less pin coupling from the unequal clock loads
xpath_qp path_n_q q vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 2x nfet, keeps the gate's duty
xpath_qn path_n_q q vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matching, 9.5 mV sigma where 0.84 um gave 24, the largest source
xclock_n_qp clock_n_q q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xclock_n_qn clock_n_q q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, less pin coupling from the unequal clock loads
xpath_ibp path_n_ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 2x nfet, keeps the gate's duty
xpath_ibn path_n_ib ib vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matching, 9.5 mV sigma where 0.84 um gave 24, the largest source
xclock_n_ibp clock_n_ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xclock_n_ibn clock_n_ib ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, less pin coupling from the unequal clock loads
xpath_qbp path_n_qb qb vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 2x nfet, keeps the gate's duty
xpath_qbn path_n_qb qb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matching, 9.5 mV sigma where 0.84 um gave 24, the largest source
xclock_n_qbp clock_n_qb qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xclock_n_qbn clock_n_qb qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, less pin coupling from the unequal clock loads

* SYNCHRONISER ON I
* Both flip-flops sample on the fall of clock_n_ib, just after i falls, so latch i is open
* when the new value arrives and has half a period before it closes.
* The last stages of sync1 and sync2 differ on purpose. While enabled, the nodes of sync2
* stand still, and sync1 glitches only as the clock falls, when the input of sync2 is closed.
* sync1 samples gate_en AND NOT preset, so preset alone closes the gate, each output in its
* own low phase.
xsync1_in_n sync1_stack_x gate_en sync1_stack_preset vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, half a period to settle
xsync1_in_preset sync1_stack_preset preset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static while the gate runs
xsync1_in_clock sync1_x clock_n_ib sync1_stack_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light clock load
xsync1_in_p sync1_x gate_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xsync1_in_preset_p sync1_x preset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet, preset closes the gate as gate_en low does
xsync1_eval_pre sync1_y clock_n_ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, discharge only
xsync1_eval_p sync1_y sync1_x sync1_stack_y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, fast enough at ss
xsync1_eval_clock sync1_stack_y clock_n_ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, fast enough at ss
xsync1_out_n sync1_qn sync1_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xsync1_out_p sync1_stack_q sync1_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x nfet
xsync1_out_clock sync1_qn clock_n_ib sync1_stack_q vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x nfet
xsync2_in_n sync2_stack_x sync1_qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, half a period to settle
xsync2_in_clock sync2_x clock_n_ib sync2_stack_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light clock load
xsync2_in_p sync2_x sync1_qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xsync2_eval_pre sync2_y clock_n_ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, discharge only
xsync2_eval_p sync2_y sync2_x sync2_stack_y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, fast enough at ss
xsync2_eval_clock sync2_stack_y clock_n_ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, fast enough at ss
xsync2_out_n sync2_q sync2_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xsync2_out_p sync2_q sync2_y sync2_stack_q vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x nfet
xsync2_out_clock sync2_stack_q clock_n_ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x nfet

* RETIMING LATCHES
* Each latch is a transmission gate, open while its phase is low, and an inverter, so the
* enable changes sense from latch to latch. The q and qb latches add an inverter, so every
* NOR gets an active-low enable. Storage is dynamic and is refreshed every period.
* Each pfet takes the clock of the opposite phase to keep the pins free of any load that
* depends on the stored enable.
xpass_i_n store_i clock_n_i sync2_q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xpass_i_p store_i clock_n_ib sync2_q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xlatch_ip hold_n_i store_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xlatch_in hold_n_i store_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one NOR and one gate
xpass_q_n store_q clock_n_q hold_n_i vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xpass_q_p store_q clock_n_qb hold_n_i vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xlatch_qp enable_q store_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xlatch_qn enable_q store_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xhold_qp hold_n_q enable_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xhold_qn hold_n_q enable_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one NOR
xpass_ib_n store_ib clock_n_ib enable_q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xpass_ib_p store_ib clock_n_i enable_q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xlatch_ibp hold_n_ib store_ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xlatch_ibn hold_n_ib store_ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one NOR and one gate
xpass_qb_n store_qb clock_n_qb hold_n_ib vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xpass_qb_p store_qb clock_n_q hold_n_ib vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xlatch_qbp enable_qb store_qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xlatch_qbn enable_qb store_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xhold_qbp hold_n_qb enable_qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xhold_qbn hold_n_qb enable_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one NOR

* PRESET AND DELAYED SET
* The divider's set follows preset only after the RC delay, 37 to 55 ns over the corners, so the
* phases keep running while the synchroniser closes the gate (three output periods, 14 ns at the
* slowest ring). The release pfet charges delay at once when preset falls, so set falls within
* 0.75 ns. hold rises over 8 to 15 ns, since its input ramps slowly, and set is buffered from
* hold_b to give the divider a sharp edge.
xpreset_inv_p preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xpreset_inv_n preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static signal
xdelay_r preset_b delay vss sky130_fd_pr__res_high_po w=0.35 l=130 $ 130 kohm at tt, the same strip as vco_buf's feedback resistor
xdelay_c delay vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF, with the resistor 46 ns at tt, 37 ns at ff and 55 ns at ss
xdelay_release delay preset vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.44 to 0.75 ns release, where 4 um took up to 1 ns
xdelay_out_p hold delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xdelay_out_n hold delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, little crowbar current while its input ramps
xhold_out_p hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xhold_out_n hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sharpens the edge of hold
xset_out_p set hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xset_out_n set hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the divider's set is about 5 um of gate

* HELD CLOSED
* While hold is high every dynamic node of the control is forced to its closed level, which is
* also what its own drivers give with gate_en and preset closing the gate, so nothing fights.
* This holds the gate whether or not the phases run, as at the start from idle.
xheld_sync1_y sync1_y hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static hold
xheld_sync1_qn sync1_qn hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet, static hold
xheld_sync2_x sync2_x hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static hold
xheld_sync2_q sync2_q hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static hold
xheld_store_i store_i hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static hold
xheld_store_q store_q hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet, static hold
xheld_store_ib store_ib hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static hold
xheld_store_qb store_qb hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet, static hold

* OUTPUT GATES
* Each output is its phase AND its latch, built as a NOR of the inverted phase and the
* inverted latch. The static latch input sits at the rail end of the pfet stack.
xnor_i_p_hold stack_i hold_n_i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair, rise matched to fall
xnor_i_p_phase gi path_n_i stack_i vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair, rise matched to fall
xnor_i_n_phase gi path_n_i vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matching, 9.5 mV sigma where 0.84 um gave 24
xnor_i_n_hold gi hold_n_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the output low
xnor_q_p_hold stack_q hold_n_q vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair, rise matched to fall
xnor_q_p_phase gq path_n_q stack_q vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair, rise matched to fall
xnor_q_n_phase gq path_n_q vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matching, 9.5 mV sigma where 0.84 um gave 24
xnor_q_n_hold gq hold_n_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the output low
xnor_ib_p_hold stack_ib hold_n_ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair, rise matched to fall
xnor_ib_p_phase gib path_n_ib stack_ib vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair, rise matched to fall
xnor_ib_n_phase gib path_n_ib vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matching, 9.5 mV sigma where 0.84 um gave 24
xnor_ib_n_hold gib hold_n_ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the output low
xnor_qb_p_hold stack_qb hold_n_qb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair, rise matched to fall
xnor_qb_p_phase gqb path_n_qb stack_qb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair, rise matched to fall
xnor_qb_n_phase gqb path_n_qb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matching, 9.5 mV sigma where 0.84 um gave 24
xnor_qb_n_hold gqb hold_n_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the output low

* ESTIMATED WIRE LOADS
cw_path_n_i path_n_i vss 1f
cw_clock_n_i clock_n_i vss 2f
cw_path_n_q path_n_q vss 1f
cw_clock_n_q clock_n_q vss 2f
cw_path_n_ib path_n_ib vss 1f
cw_clock_n_ib clock_n_ib vss 3f
cw_path_n_qb path_n_qb vss 1f
cw_clock_n_qb clock_n_qb vss 2f
cw_sync1_x sync1_x vss 1f
cw_sync1_y sync1_y vss 1f
cw_sync1_qn sync1_qn vss 1f
cw_sync1_stack_x sync1_stack_x vss 1f
cw_sync1_stack_y sync1_stack_y vss 1f
cw_sync1_stack_q sync1_stack_q vss 1f
cw_sync2_x sync2_x vss 1f
cw_sync2_y sync2_y vss 1f
cw_sync2_q sync2_q vss 1f
cw_sync2_stack_x sync2_stack_x vss 1f
cw_sync2_stack_y sync2_stack_y vss 1f
cw_sync2_stack_q sync2_stack_q vss 1f
cw_store_i store_i vss 1f
cw_hold_n_i hold_n_i vss 1f
cw_store_q store_q vss 1f
cw_enable_q enable_q vss 1f
cw_hold_n_q hold_n_q vss 1f
cw_store_ib store_ib vss 1f
cw_hold_n_ib hold_n_ib vss 1f
cw_store_qb store_qb vss 1f
cw_enable_qb enable_qb vss 1f
cw_hold_n_qb hold_n_qb vss 1f
cw_stack_i stack_i vss 1f
cw_gi gi vss 2f
cw_stack_q stack_q vss 1f
cw_gq gq vss 2f
cw_stack_ib stack_ib vss 1f
cw_gib gib vss 2f
cw_stack_qb stack_qb vss 1f
cw_gqb gqb vss 2f
cw_sync1_stack_preset sync1_stack_preset vss 1f
cw_preset_b preset_b vss 2f
cw_delay delay vss 2f
cw_hold hold vss 2f
cw_hold_b hold_b vss 2f
cw_set set vss 1f
.ends clock_gate
