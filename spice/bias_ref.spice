.subckt bias_ref vdd vss en ibias_pump ibias_vco

* ENABLE
xinv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_pb pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.5 keeps its leakage off pb when running
xoff_d d enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PFET MIRROR
xmpd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short for a fast pb node
xmp1 d pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2 g pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout_pump ibias_pump pb vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ 0.92 of xm2 for 10 uA
xout_vco ibias_vco pb vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=1 ad=1.595 as=1.595 pd=11.58 ps=11.58

* VGS REFERENCE
xm1 d g vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ current density near its zero temperature coefficient
xm3 pb d vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low gain in the loop
xr1 g r1 vss sky130_fd_pr__res_high_po w=1.41 l=64
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=64
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=64
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=1.41 l=64
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=1.41 l=64
xr6 r5 vss vss sky130_fd_pr__res_high_po w=1.41 l=64
xcc d vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ dominant pole of the reference loop

* START-UP
xst_p st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst_n st g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst_kick pb st kick vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst_en kick en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ESTIMATED WIRE LOADS
cw_pb pb vss 8f
cw_d d vss 3f
cw_g g vss 3f
cw_enb enb vss 1f
cw_st st vss 1f
cw_kick kick vss 1f
cw_r1 r1 vss 2f
cw_r2 r2 vss 2f
cw_r3 r3 vss 2f
cw_r4 r4 vss 2f
cw_r5 r5 vss 2f
cw_ibias_pump ibias_pump vss 10f
cw_ibias_vco ibias_vco vss 10f

.ends bias_ref
