.subckt loop_filter vdd vss vctrl vtune preset

* ZERO AND MAIN CAPACITOR
xr1 vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=64 $ 15 kohm, icp x R1 sets the loop gain
xc1_0 zero vss sky130_fd_pr__cap_mim_m3_1 w=46.8 l=46.8 $ one of 16 units, 70 pF in all
xc1_1 zero vss sky130_fd_pr__cap_mim_m3_1 w=46.8 l=46.8 $ one of 16 units, 70 pF in all
xc1_2 zero vss sky130_fd_pr__cap_mim_m3_1 w=46.8 l=46.8 $ one of 16 units, 70 pF in all
xc1_3 zero vss sky130_fd_pr__cap_mim_m3_1 w=46.8 l=46.8 $ one of 16 units, 70 pF in all
xc1_4 zero vss sky130_fd_pr__cap_mim_m3_1 w=46.8 l=46.8 $ one of 16 units, 70 pF in all
xc1_5 zero vss sky130_fd_pr__cap_mim_m3_1 w=46.8 l=46.8 $ one of 16 units, 70 pF in all
xc1_6 zero vss sky130_fd_pr__cap_mim_m3_1 w=46.8 l=46.8 $ one of 16 units, 70 pF in all
xc1_7 zero vss sky130_fd_pr__cap_mim_m3_1 w=46.8 l=46.8 $ one of 16 units, 70 pF in all
xc1_8 zero vss sky130_fd_pr__cap_mim_m3_1 w=46.8 l=46.8 $ one of 16 units, 70 pF in all
xc1_9 zero vss sky130_fd_pr__cap_mim_m3_1 w=46.8 l=46.8 $ one of 16 units, 70 pF in all
xc1_10 zero vss sky130_fd_pr__cap_mim_m3_1 w=46.8 l=46.8 $ one of 16 units, 70 pF in all
xc1_11 zero vss sky130_fd_pr__cap_mim_m3_1 w=46.8 l=46.8 $ one of 16 units, 70 pF in all
xc1_12 zero vss sky130_fd_pr__cap_mim_m3_1 w=46.8 l=46.8 $ one of 16 units, 70 pF in all
xc1_13 zero vss sky130_fd_pr__cap_mim_m3_1 w=46.8 l=46.8 $ one of 16 units, 70 pF in all
xc1_14 zero vss sky130_fd_pr__cap_mim_m3_1 w=46.8 l=46.8 $ one of 16 units, 70 pF in all
xc1_15 zero vss sky130_fd_pr__cap_mim_m3_1 w=46.8 l=46.8 $ one of 16 units, 70 pF in all

* RIPPLE CAPACITOR
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5 $ 1.2 pF, C1/C2 near 60

* THIRD POLE
xr3 vctrl vtune vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm, with C3 a pole near 14 MHz
xc3 vtune vss sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 $ 1.1 pF, the V-to-I gate adds about 40 fF

* PRESET TO VMID
* The divider draws current only while preset is high, and vmid floats otherwise, so the
* open switch leaks into vctrl only through a node with no path to either rail.
xpre_p presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, static control
xpre_n presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, static control
xtop_sw dtop presetb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 1% of the divider's resistance
xbot_sw dbot preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 1% of the divider's resistance
xrt0 dtop dt1 vss sky130_fd_pr__res_high_po w=1.41 l=20 $ unit, 9 over 8 puts vmid at 0.847 V
xrt1 dt1 dt2 vss sky130_fd_pr__res_high_po w=1.41 l=20 $ unit, 9 over 8 puts vmid at 0.847 V
xrt2 dt2 dt3 vss sky130_fd_pr__res_high_po w=1.41 l=20 $ unit, 9 over 8 puts vmid at 0.847 V
xrt3 dt3 dt4 vss sky130_fd_pr__res_high_po w=1.41 l=20 $ unit, 9 over 8 puts vmid at 0.847 V
xrt4 dt4 dt5 vss sky130_fd_pr__res_high_po w=1.41 l=20 $ unit, 9 over 8 puts vmid at 0.847 V
xrt5 dt5 dt6 vss sky130_fd_pr__res_high_po w=1.41 l=20 $ unit, 9 over 8 puts vmid at 0.847 V
xrt6 dt6 dt7 vss sky130_fd_pr__res_high_po w=1.41 l=20 $ unit, 9 over 8 puts vmid at 0.847 V
xrt7 dt7 dt8 vss sky130_fd_pr__res_high_po w=1.41 l=20 $ unit, 9 over 8 puts vmid at 0.847 V
xrt8 dt8 vmid vss sky130_fd_pr__res_high_po w=1.41 l=20 $ unit, 9 over 8 puts vmid at 0.847 V
xrb0 vmid db1 vss sky130_fd_pr__res_high_po w=1.41 l=20 $ unit, 9 over 8 puts vmid at 0.847 V
xrb1 db1 db2 vss sky130_fd_pr__res_high_po w=1.41 l=20 $ unit, 9 over 8 puts vmid at 0.847 V
xrb2 db2 db3 vss sky130_fd_pr__res_high_po w=1.41 l=20 $ unit, 9 over 8 puts vmid at 0.847 V
xrb3 db3 db4 vss sky130_fd_pr__res_high_po w=1.41 l=20 $ unit, 9 over 8 puts vmid at 0.847 V
xrb4 db4 db5 vss sky130_fd_pr__res_high_po w=1.41 l=20 $ unit, 9 over 8 puts vmid at 0.847 V
xrb5 db5 db6 vss sky130_fd_pr__res_high_po w=1.41 l=20 $ unit, 9 over 8 puts vmid at 0.847 V
xrb6 db6 db7 vss sky130_fd_pr__res_high_po w=1.41 l=20 $ unit, 9 over 8 puts vmid at 0.847 V
xrb7 db7 dbot vss sky130_fd_pr__res_high_po w=1.41 l=20 $ unit, 9 over 8 puts vmid at 0.847 V
xset_n vctrl preset vmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage, 70 pF settles in a few us
xset_p vctrl presetb vmid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ long for low leakage, 70 pF settles in a few us

* ESTIMATED WIRE LOADS
cw_vctrl vctrl vss 3f
cw_zero zero vss 5f
cw_vtune vtune vss 2f
cw_presetb presetb vss 1f
cw_vmid vmid vss 2f
cw_dtop dtop vss 1f
cw_dbot dbot vss 1f
cw_dt1 dt1 vss 1f
cw_dt2 dt2 vss 1f
cw_dt3 dt3 vss 1f
cw_dt4 dt4 vss 1f
cw_dt5 dt5 vss 1f
cw_dt6 dt6 vss 1f
cw_dt7 dt7 vss 1f
cw_dt8 dt8 vss 1f
cw_db1 db1 vss 1f
cw_db2 db2 vss 1f
cw_db3 db3 vss 1f
cw_db4 db4 vss 1f
cw_db5 db5 vss 1f
cw_db6 db6 vss 1f
cw_db7 db7 vss 1f
.ends loop_filter
