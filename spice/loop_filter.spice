.subckt loop_filter vdd vss vctrl vtune preset

* ZERO
xr1 vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=97.7 $ 22.8 kohm at tt, icp x R1 and the zero chosen in the loop model, same segment as the bias string
xc1_1 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_2 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_3 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_4 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_5 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_6 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_7 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_8 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_9 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_10 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_11 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_12 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_13 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_14 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_15 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_16 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_17 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_18 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_19 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_20 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_21 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_22 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_23 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_24 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_25 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_26 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_27 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_28 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_29 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_30 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_31 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_32 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_33 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1
xc1_34 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um tile of C1, 34 tiles make 61.8 pF at tt

* RIPPLE
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34 $ 1.2 pF, C1/C2 of 51

* THIRD POLE
xr3 vctrl vtune vss sky130_fd_pr__res_high_po w=1.41 l=20 $ 4.9 kohm, pole near 60 MHz; the model finds the V-to-I's own pole and delay filter enough, and margin costs more
xc3 vtune vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF beside the V-to-I's 0.33 to 0.47 pF gate

* PRESET
* vmid is 0.472 of the supply (0.85 V at 1.8 V). C1 gets its own switch so the preset settles in about 2 us.
* The divider is off while preset is low, so vmid floats and the released switches see little voltage.
xpre_p preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, static signal
xpre_n preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, static signal
xdiv_on vtop preset_b vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ small beside the 18 kohm divider, L=0.5 for low leakage
xdiv_top vtop vmid vss sky130_fd_pr__res_high_po w=1.41 l=40.1 $ 9.5 kohm
xdiv_bot vmid vbot vss sky130_fd_pr__res_high_po w=1.41 l=35.8 $ 8.5 kohm
xdiv_off vbot preset vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ small beside the 18 kohm divider, L=0.5 for low leakage
xset_zero zero preset vmid vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ charges C1 directly, L=0.5 for low leakage
xset_ctrl vctrl preset vmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L=0.5 for low leakage
xset_tune vtune preset vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.5 for low leakage

* ESTIMATED WIRE LOADS
cw_vctrl vctrl vss 5f
cw_zero zero vss 20f
cw_vtune vtune vss 3f
cw_preset_b preset_b vss 2f
cw_vtop vtop vss 1f
cw_vmid vmid vss 3f
cw_vbot vbot vss 1f

.ends loop_filter
