.subckt clock_gate vdd vss i q ib qb gate_en gi gq gib gqb

* INPUT STAGES
* Every phase pin sees the same two inverters, which keeps the divider's four outputs
* equally loaded. The output path and the control clocks share no net.
xpath_ip path_n_i i vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ strong pull-up evens the gate's duty
xpath_in path_n_i i vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one NOR input
xclock_n_ip clock_n_i i vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 2x nfet
xclock_n_in clock_n_i i vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ control clock, small for input load
xclock_ip clock_i clock_n_i vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 2x nfet
xclock_in clock_i clock_n_i vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one latch, or the synchroniser clock at i
xpath_qp path_n_q q vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ strong pull-up evens the gate's duty
xpath_qn path_n_q q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one NOR input
xclock_n_qp clock_n_q q vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 2x nfet
xclock_n_qn clock_n_q q vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ control clock, small for input load
xclock_qp clock_q clock_n_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 2x nfet
xclock_qn clock_q clock_n_q vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one latch, or the synchroniser clock at i
xpath_ibp path_n_ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ strong pull-up evens the gate's duty
xpath_ibn path_n_ib ib vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one NOR input
xclock_n_ibp clock_n_ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 2x nfet
xclock_n_ibn clock_n_ib ib vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ control clock, small for input load
xclock_ibp clock_ib clock_n_ib vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 2x nfet
xclock_ibn clock_ib clock_n_ib vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one latch, or the synchroniser clock at i
xpath_qbp path_n_qb qb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ strong pull-up evens the gate's duty
xpath_qbn path_n_qb qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one NOR input
xclock_n_qbp clock_n_qb qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 2x nfet
xclock_n_qbn clock_n_qb qb vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ control clock, small for input load
xclock_qbp clock_qb clock_n_qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 2x nfet
xclock_qbn clock_qb clock_n_qb vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one latch, or the synchroniser clock at i

* ENABLE INPUT
xenable_inp enable_n gate_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xenable_inn enable_n gate_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one inverter load
xenable_bufp enable_buf enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xenable_bufn enable_buf enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one pass gate load

* SYNCHRONISER CLOCK
* The flip-flops run two inverters behind the clock of latch i. Their new output then
* arrives after latch i has closed, which keeps a hold race out of the first pulse.
xsync_clock_np sync_clock_n clock_i vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 2x nfet
xsync_clock_nn sync_clock_n clock_i vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ two flip-flops
xsync_clockp sync_clock sync_clock_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 2x nfet
xsync_clockn sync_clock sync_clock_n vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ two flip-flops

* SYNCHRONISER ON I
xsync1_master_pass_n sync1_master sync_clock_n enable_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xsync1_master_pass_p sync1_master sync_clock enable_buf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xsync1_master_invp sync1_master_n sync1_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xsync1_master_invn sync1_master_n sync1_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xsync1_master_keep_p1 sync1_master_keep_p sync1_master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xsync1_master_keep_p2 sync1_master sync_clock_n sync1_master_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xsync1_master_keep_n2 sync1_master sync_clock sync1_master_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xsync1_master_keep_n1 sync1_master_keep_n sync1_master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xsync1_slave_pass_n sync1_slave sync_clock sync1_master_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xsync1_slave_pass_p sync1_slave sync_clock_n sync1_master_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xsync1_slave_invp sync1_q sync1_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xsync1_slave_invn sync1_q sync1_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xsync1_slave_keep_p1 sync1_slave_keep_p sync1_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xsync1_slave_keep_p2 sync1_slave sync_clock sync1_slave_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xsync1_slave_keep_n2 sync1_slave sync_clock_n sync1_slave_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xsync1_slave_keep_n1 sync1_slave_keep_n sync1_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xsync2_master_pass_n sync2_master sync_clock_n sync1_q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xsync2_master_pass_p sync2_master sync_clock sync1_q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xsync2_master_invp sync2_master_n sync2_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xsync2_master_invn sync2_master_n sync2_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xsync2_master_keep_p1 sync2_master_keep_p sync2_master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xsync2_master_keep_p2 sync2_master sync_clock_n sync2_master_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xsync2_master_keep_n2 sync2_master sync_clock sync2_master_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xsync2_master_keep_n1 sync2_master_keep_n sync2_master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xsync2_slave_pass_n sync2_slave sync_clock sync2_master_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xsync2_slave_pass_p sync2_slave sync_clock_n sync2_master_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xsync2_slave_invp sync2_q sync2_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xsync2_slave_invn sync2_q sync2_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xsync2_slave_keep_p1 sync2_slave_keep_p sync2_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xsync2_slave_keep_p2 sync2_slave sync_clock sync2_slave_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xsync2_slave_keep_n2 sync2_slave sync_clock_n sync2_slave_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xsync2_slave_keep_n1 sync2_slave_keep_n sync2_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only

* RETIMING LATCHES
* Each latch is open while its own phase is low and takes its data from the latch
* of the phase before, so the enable steps on a quarter period at a time.
xhold_i_pass_n hold_i clock_n_i sync2_q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xhold_i_pass_p hold_i clock_i sync2_q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xhold_i_invp hold_n_i hold_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xhold_i_invn hold_n_i hold_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one NOR input
xhold_i_keep_p1 hold_i_keep_p hold_n_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xhold_i_keep_p2 hold_i clock_n_i hold_i_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xhold_i_keep_n2 hold_i clock_i hold_i_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xhold_i_keep_n1 hold_i_keep_n hold_n_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xhold_i_outp enable_i hold_n_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xhold_i_outn enable_i hold_n_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one pass gate load
xhold_q_pass_n hold_q clock_n_q enable_i vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xhold_q_pass_p hold_q clock_q enable_i vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xhold_q_invp hold_n_q hold_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xhold_q_invn hold_n_q hold_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one NOR input
xhold_q_keep_p1 hold_q_keep_p hold_n_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xhold_q_keep_p2 hold_q clock_n_q hold_q_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xhold_q_keep_n2 hold_q clock_q hold_q_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xhold_q_keep_n1 hold_q_keep_n hold_n_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xhold_q_outp enable_q hold_n_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xhold_q_outn enable_q hold_n_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one pass gate load
xhold_ib_pass_n hold_ib clock_n_ib enable_q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xhold_ib_pass_p hold_ib clock_ib enable_q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xhold_ib_invp hold_n_ib hold_ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xhold_ib_invn hold_n_ib hold_ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one NOR input
xhold_ib_keep_p1 hold_ib_keep_p hold_n_ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xhold_ib_keep_p2 hold_ib clock_n_ib hold_ib_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xhold_ib_keep_n2 hold_ib clock_ib hold_ib_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xhold_ib_keep_n1 hold_ib_keep_n hold_n_ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xhold_ib_outp enable_ib hold_n_ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xhold_ib_outn enable_ib hold_n_ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one pass gate load
xhold_qb_pass_n hold_qb clock_n_qb enable_ib vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xhold_qb_pass_p hold_qb clock_qb enable_ib vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xhold_qb_invp hold_n_qb hold_qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
xhold_qb_invn hold_n_qb hold_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one NOR input
xhold_qb_keep_p1 hold_qb_keep_p hold_n_qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xhold_qb_keep_p2 hold_qb clock_n_qb hold_qb_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xhold_qb_keep_n2 hold_qb clock_qb hold_qb_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only
xhold_qb_keep_n1 hold_qb_keep_n hold_n_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper only

* OUTPUT GATES
* Each output is its phase AND its latch, built as a NOR of the inverted phase and the
* inverted latch. The static latch input sits at the rail end of the pfet stack.
xnor_i_p_hold stack_i hold_n_i vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, rise matched to fall
xnor_i_p_phase gi path_n_i stack_i vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, rise matched to fall
xnor_i_n_phase gi path_n_i vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives out_buffer input
xnor_i_n_hold gi hold_n_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the output low
xnor_q_p_hold stack_q hold_n_q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, rise matched to fall
xnor_q_p_phase gq path_n_q stack_q vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, rise matched to fall
xnor_q_n_phase gq path_n_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives out_buffer input
xnor_q_n_hold gq hold_n_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the output low
xnor_ib_p_hold stack_ib hold_n_ib vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, rise matched to fall
xnor_ib_p_phase gib path_n_ib stack_ib vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, rise matched to fall
xnor_ib_n_phase gib path_n_ib vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives out_buffer input
xnor_ib_n_hold gib hold_n_ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the output low
xnor_qb_p_hold stack_qb hold_n_qb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, rise matched to fall
xnor_qb_p_phase gqb path_n_qb stack_qb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, rise matched to fall
xnor_qb_n_phase gqb path_n_qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives out_buffer input
xnor_qb_n_hold gqb hold_n_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the output low

* ESTIMATED WIRE LOADS
cw_path_n_i path_n_i vss 1f
cw_clock_n_i clock_n_i vss 2.5f
cw_clock_i clock_i vss 2.5f
cw_path_n_q path_n_q vss 1f
cw_clock_n_q clock_n_q vss 1.5f
cw_clock_q clock_q vss 1.5f
cw_path_n_ib path_n_ib vss 1f
cw_clock_n_ib clock_n_ib vss 1.5f
cw_clock_ib clock_ib vss 1.5f
cw_path_n_qb path_n_qb vss 1f
cw_clock_n_qb clock_n_qb vss 1.5f
cw_clock_qb clock_qb vss 1.5f
cw_enable_n enable_n vss 1f
cw_enable_buf enable_buf vss 1f
cw_sync_clock_n sync_clock_n vss 2f
cw_sync_clock sync_clock vss 2f
cw_sync1_master sync1_master vss 1f
cw_sync1_master_n sync1_master_n vss 1f
cw_sync1_slave sync1_slave vss 1f
cw_sync1_q sync1_q vss 1f
cw_sync1_master_keep_p sync1_master_keep_p vss 1f
cw_sync1_master_keep_n sync1_master_keep_n vss 1f
cw_sync1_slave_keep_p sync1_slave_keep_p vss 1f
cw_sync1_slave_keep_n sync1_slave_keep_n vss 1f
cw_sync2_master sync2_master vss 1f
cw_sync2_master_n sync2_master_n vss 1f
cw_sync2_slave sync2_slave vss 1f
cw_sync2_q sync2_q vss 1f
cw_sync2_master_keep_p sync2_master_keep_p vss 1f
cw_sync2_master_keep_n sync2_master_keep_n vss 1f
cw_sync2_slave_keep_p sync2_slave_keep_p vss 1f
cw_sync2_slave_keep_n sync2_slave_keep_n vss 1f
cw_hold_i hold_i vss 1f
cw_hold_n_i hold_n_i vss 1f
cw_hold_i_keep_p hold_i_keep_p vss 1f
cw_hold_i_keep_n hold_i_keep_n vss 1f
cw_enable_i enable_i vss 1f
cw_hold_q hold_q vss 1f
cw_hold_n_q hold_n_q vss 1f
cw_hold_q_keep_p hold_q_keep_p vss 1f
cw_hold_q_keep_n hold_q_keep_n vss 1f
cw_enable_q enable_q vss 1f
cw_hold_ib hold_ib vss 1f
cw_hold_n_ib hold_n_ib vss 1f
cw_hold_ib_keep_p hold_ib_keep_p vss 1f
cw_hold_ib_keep_n hold_ib_keep_n vss 1f
cw_enable_ib enable_ib vss 1f
cw_hold_qb hold_qb vss 1f
cw_hold_n_qb hold_n_qb vss 1f
cw_hold_qb_keep_p hold_qb_keep_p vss 1f
cw_hold_qb_keep_n hold_qb_keep_n vss 1f
cw_stack_i stack_i vss 1f
cw_gi gi vss 2f
cw_stack_q stack_q vss 1f
cw_gq gq vss 2f
cw_stack_ib stack_ib vss 1f
cw_gib gib vss 2f
cw_stack_qb stack_qb vss 1f
cw_gqb gqb vss 2f
.ends clock_gate
