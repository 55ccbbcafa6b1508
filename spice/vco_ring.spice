.subckt vco_ring vdd vss vbn vbp vr band4 band3 band2 band1 band0 osc

* RING SUPPLY
* The three stages share one supply node, vr, fed from current sources, so the ring sets its own swing and
* its frequency at a given current follows neither vdd nor the temperature much. These units carry the fixed
* current from the filtered vbp, and the V-to-I adds the tuning current through the vr port. The V-to-I's
* diodes see the same drain voltage as these units, which holds the ratio over the supply range with 0.3 V
* across them.
xsrc vr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 m=19 mult=19 $ 19 units of the v2i diode, 1.2 mA at vmid, L=1 keeps vbp near 5 pF

* BANK
* A bit's nfet switch grounds the bottom plates of its caps. A long pfet holds an off bit's plates at vr, so
* they never float.

* STAGE 1
xp1 ph1 osc vr vr sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 $ Lmin, own nwell on vr so no body effect follows vdd
xn1 ph1 osc sn1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ Lmin, since the drawn ring's wiring leaves no speed for 2x Lmin; sized to the pfet
xns1 sn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.3 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ 2x Lmin, lightly starved from vbn
xcd1 ph1 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ matches the vco_buf input on osc
xsw1_0 bk1_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one unit switch, Ron well under the unit cap at 1.5 GHz
xhold1_0 bk1_0 band0 vr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, so it barely loads the off cap
xc1_0_0 ph1 bk1_0 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xsw1_1 bk1_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 unit switches of 1.5 um in one device, Ron scales with its caps
xhold1_1 bk1_1 band1 vr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, so it barely loads the off cap
xc1_1_0 ph1 bk1_1 sky130_fd_pr__cap_mim_m3_1 w=2.30 l=2.30 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc1_1_1 ph1 bk1_1 sky130_fd_pr__cap_mim_m3_1 w=2.30 l=2.30 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xsw1_2 bk1_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 4 unit switches of 1.5 um in one device, Ron scales with its caps
xhold1_2 bk1_2 band2 vr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, so it barely loads the off cap
xc1_2_0 ph1 bk1_2 sky130_fd_pr__cap_mim_m3_1 w=2.14 l=2.14 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc1_2_1 ph1 bk1_2 sky130_fd_pr__cap_mim_m3_1 w=2.14 l=2.14 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc1_2_2 ph1 bk1_2 sky130_fd_pr__cap_mim_m3_1 w=2.14 l=2.14 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc1_2_3 ph1 bk1_2 sky130_fd_pr__cap_mim_m3_1 w=2.14 l=2.14 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xsw1_3 bk1_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 8 unit switches of 1.5 um in one device, Ron scales with its caps
xhold1_3 bk1_3 band3 vr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, so it barely loads the off cap
xc1_3_0 ph1 bk1_3 sky130_fd_pr__cap_mim_m3_1 w=2.07 l=2.07 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc1_3_1 ph1 bk1_3 sky130_fd_pr__cap_mim_m3_1 w=2.07 l=2.07 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc1_3_2 ph1 bk1_3 sky130_fd_pr__cap_mim_m3_1 w=2.07 l=2.07 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc1_3_3 ph1 bk1_3 sky130_fd_pr__cap_mim_m3_1 w=2.07 l=2.07 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc1_3_4 ph1 bk1_3 sky130_fd_pr__cap_mim_m3_1 w=2.07 l=2.07 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc1_3_5 ph1 bk1_3 sky130_fd_pr__cap_mim_m3_1 w=2.07 l=2.07 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc1_3_6 ph1 bk1_3 sky130_fd_pr__cap_mim_m3_1 w=2.07 l=2.07 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc1_3_7 ph1 bk1_3 sky130_fd_pr__cap_mim_m3_1 w=2.07 l=2.07 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xsw1_4 bk1_4 band4 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 16 unit switches of 1.5 um in one device, Ron scales with its caps
xhold1_4 bk1_4 band4 vr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, so it barely loads the off cap
xc1_4_0 ph1 bk1_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc1_4_1 ph1 bk1_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc1_4_2 ph1 bk1_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc1_4_3 ph1 bk1_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc1_4_4 ph1 bk1_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc1_4_5 ph1 bk1_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc1_4_6 ph1 bk1_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc1_4_7 ph1 bk1_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc1_4_8 ph1 bk1_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc1_4_9 ph1 bk1_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc1_4_10 ph1 bk1_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc1_4_11 ph1 bk1_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc1_4_12 ph1 bk1_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc1_4_13 ph1 bk1_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc1_4_14 ph1 bk1_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc1_4_15 ph1 bk1_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap

* STAGE 2
xp2 ph2 ph1 vr vr sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 $ Lmin, own nwell on vr so no body effect follows vdd
xn2 ph2 ph1 sn2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ Lmin, since the drawn ring's wiring leaves no speed for 2x Lmin; sized to the pfet
xns2 sn2 vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.3 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ 2x Lmin, lightly starved from vbn
xcd2 ph2 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ matches the vco_buf input on osc
xsw2_0 bk2_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one unit switch, Ron well under the unit cap at 1.5 GHz
xhold2_0 bk2_0 band0 vr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, so it barely loads the off cap
xc2_0_0 ph2 bk2_0 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xsw2_1 bk2_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 unit switches of 1.5 um in one device, Ron scales with its caps
xhold2_1 bk2_1 band1 vr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, so it barely loads the off cap
xc2_1_0 ph2 bk2_1 sky130_fd_pr__cap_mim_m3_1 w=2.30 l=2.30 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc2_1_1 ph2 bk2_1 sky130_fd_pr__cap_mim_m3_1 w=2.30 l=2.30 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xsw2_2 bk2_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 4 unit switches of 1.5 um in one device, Ron scales with its caps
xhold2_2 bk2_2 band2 vr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, so it barely loads the off cap
xc2_2_0 ph2 bk2_2 sky130_fd_pr__cap_mim_m3_1 w=2.14 l=2.14 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc2_2_1 ph2 bk2_2 sky130_fd_pr__cap_mim_m3_1 w=2.14 l=2.14 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc2_2_2 ph2 bk2_2 sky130_fd_pr__cap_mim_m3_1 w=2.14 l=2.14 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc2_2_3 ph2 bk2_2 sky130_fd_pr__cap_mim_m3_1 w=2.14 l=2.14 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xsw2_3 bk2_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 8 unit switches of 1.5 um in one device, Ron scales with its caps
xhold2_3 bk2_3 band3 vr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, so it barely loads the off cap
xc2_3_0 ph2 bk2_3 sky130_fd_pr__cap_mim_m3_1 w=2.07 l=2.07 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc2_3_1 ph2 bk2_3 sky130_fd_pr__cap_mim_m3_1 w=2.07 l=2.07 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc2_3_2 ph2 bk2_3 sky130_fd_pr__cap_mim_m3_1 w=2.07 l=2.07 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc2_3_3 ph2 bk2_3 sky130_fd_pr__cap_mim_m3_1 w=2.07 l=2.07 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc2_3_4 ph2 bk2_3 sky130_fd_pr__cap_mim_m3_1 w=2.07 l=2.07 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc2_3_5 ph2 bk2_3 sky130_fd_pr__cap_mim_m3_1 w=2.07 l=2.07 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc2_3_6 ph2 bk2_3 sky130_fd_pr__cap_mim_m3_1 w=2.07 l=2.07 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc2_3_7 ph2 bk2_3 sky130_fd_pr__cap_mim_m3_1 w=2.07 l=2.07 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xsw2_4 bk2_4 band4 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 16 unit switches of 1.5 um in one device, Ron scales with its caps
xhold2_4 bk2_4 band4 vr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, so it barely loads the off cap
xc2_4_0 ph2 bk2_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc2_4_1 ph2 bk2_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc2_4_2 ph2 bk2_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc2_4_3 ph2 bk2_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc2_4_4 ph2 bk2_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc2_4_5 ph2 bk2_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc2_4_6 ph2 bk2_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc2_4_7 ph2 bk2_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc2_4_8 ph2 bk2_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc2_4_9 ph2 bk2_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc2_4_10 ph2 bk2_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc2_4_11 ph2 bk2_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc2_4_12 ph2 bk2_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc2_4_13 ph2 bk2_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc2_4_14 ph2 bk2_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc2_4_15 ph2 bk2_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap

* STAGE 3
xp3 osc ph2 vr vr sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 $ Lmin, own nwell on vr so no body effect follows vdd
xn3 osc ph2 sn3 vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ Lmin, since the drawn ring's wiring leaves no speed for 2x Lmin; sized to the pfet
xns3 sn3 vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.3 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ 2x Lmin, lightly starved from vbn
xsw3_0 bk3_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one unit switch, Ron well under the unit cap at 1.5 GHz
xhold3_0 bk3_0 band0 vr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, so it barely loads the off cap
xc3_0_0 osc bk3_0 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xsw3_1 bk3_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 unit switches of 1.5 um in one device, Ron scales with its caps
xhold3_1 bk3_1 band1 vr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, so it barely loads the off cap
xc3_1_0 osc bk3_1 sky130_fd_pr__cap_mim_m3_1 w=2.30 l=2.30 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc3_1_1 osc bk3_1 sky130_fd_pr__cap_mim_m3_1 w=2.30 l=2.30 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xsw3_2 bk3_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 4 unit switches of 1.5 um in one device, Ron scales with its caps
xhold3_2 bk3_2 band2 vr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, so it barely loads the off cap
xc3_2_0 osc bk3_2 sky130_fd_pr__cap_mim_m3_1 w=2.14 l=2.14 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc3_2_1 osc bk3_2 sky130_fd_pr__cap_mim_m3_1 w=2.14 l=2.14 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc3_2_2 osc bk3_2 sky130_fd_pr__cap_mim_m3_1 w=2.14 l=2.14 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc3_2_3 osc bk3_2 sky130_fd_pr__cap_mim_m3_1 w=2.14 l=2.14 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xsw3_3 bk3_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 8 unit switches of 1.5 um in one device, Ron scales with its caps
xhold3_3 bk3_3 band3 vr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, so it barely loads the off cap
xc3_3_0 osc bk3_3 sky130_fd_pr__cap_mim_m3_1 w=2.07 l=2.07 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc3_3_1 osc bk3_3 sky130_fd_pr__cap_mim_m3_1 w=2.07 l=2.07 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc3_3_2 osc bk3_3 sky130_fd_pr__cap_mim_m3_1 w=2.07 l=2.07 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc3_3_3 osc bk3_3 sky130_fd_pr__cap_mim_m3_1 w=2.07 l=2.07 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc3_3_4 osc bk3_3 sky130_fd_pr__cap_mim_m3_1 w=2.07 l=2.07 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc3_3_5 osc bk3_3 sky130_fd_pr__cap_mim_m3_1 w=2.07 l=2.07 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc3_3_6 osc bk3_3 sky130_fd_pr__cap_mim_m3_1 w=2.07 l=2.07 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xc3_3_7 osc bk3_3 sky130_fd_pr__cap_mim_m3_1 w=2.07 l=2.07 $ unit cap, larger for the bit's share of bottom-plate wiring when off
xsw3_4 bk3_4 band4 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 16 unit switches of 1.5 um in one device, Ron scales with its caps
xhold3_4 bk3_4 band4 vr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, so it barely loads the off cap
xc3_4_0 osc bk3_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc3_4_1 osc bk3_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc3_4_2 osc bk3_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc3_4_3 osc bk3_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc3_4_4 osc bk3_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc3_4_5 osc bk3_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc3_4_6 osc bk3_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc3_4_7 osc bk3_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc3_4_8 osc bk3_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc3_4_9 osc bk3_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc3_4_10 osc bk3_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc3_4_11 osc bk3_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc3_4_12 osc bk3_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc3_4_13 osc bk3_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc3_4_14 osc bk3_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap
xc3_4_15 osc bk3_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ unit cap

.ends vco_ring
