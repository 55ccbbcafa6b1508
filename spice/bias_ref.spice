.subckt bias_ref vdd vss en ibias_pump ibias_vco

* ENABLE
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, static signal
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, static signal
xoff_pbias pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.5 keeps its leakage off pbias while running
xoff_sense sense en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only holds sense low while stopped

* PFET MIRROR
xdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short for a fast pbias node in the loop
xload sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 10 uA into the sensing device
xfeed vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the resistor string
xout_pump ibias_pump pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ 0.92 of xfeed gives 10 uA
xout_vco ibias_vco pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ 0.92 of xfeed gives 10 uA

* VGS OVER R
* The loop holds the gate-source voltage of xsense across six R1-sized res_high_po segments, so the output current
* times R1 stays within 1% over corners. xsense runs near its zero-temperature-coefficient point.
xsense sense vref vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 0.96 V at 10.7 uA, flat over temperature
xgain pbias sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low gain in the loop
xr1 vref rtap1 vss sky130_fd_pr__res_high_po w=1.41 l=64 $ same segment as R1 of the filter
xr2 rtap1 rtap2 vss sky130_fd_pr__res_high_po w=1.41 l=64 $ same segment as R1 of the filter
xr3 rtap2 rtap3 vss sky130_fd_pr__res_high_po w=1.41 l=64 $ same segment as R1 of the filter
xr4 rtap3 rtap4 vss sky130_fd_pr__res_high_po w=1.41 l=64 $ same segment as R1 of the filter
xr5 rtap4 rtap5 vss sky130_fd_pr__res_high_po w=1.41 l=64 $ same segment as R1 of the filter
xr6 rtap5 vss vss sky130_fd_pr__res_high_po w=1.41 l=64 $ same segment as R1 of the filter
xcomp sense vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF dominant pole, 61 degrees or more of margin

* START-UP
xstart_p1 start_s vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, well under 1 uA
xstart_n start vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns the pull-up once vref is up
xstart_p2 start vss start_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, well under 1 uA
xkick pbias start kick vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pbias down while vref is low
xkick_en kick en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no kick while stopped

* ESTIMATED WIRE LOADS
cw_en_b en_b vss 1f
cw_pbias pbias vss 8f
cw_sense sense vss 3f
cw_vref vref vss 3f
cw_rtap1 rtap1 vss 2f
cw_rtap2 rtap2 vss 2f
cw_rtap3 rtap3 vss 2f
cw_rtap4 rtap4 vss 2f
cw_rtap5 rtap5 vss 2f
cw_start start vss 1f
cw_start_s start_s vss 1f
cw_kick kick vss 1f
cw_ibias_pump ibias_pump vss 10f
cw_ibias_vco ibias_vco vss 10f

.ends bias_ref
