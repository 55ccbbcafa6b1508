.subckt vco_v2i vdd vss vtune vbn vbp

* TUNING BRANCHES
* The nfet branch adds current above about 0.6 V and the pfet branch takes away less of it
* below about 1 V, so the gain holds over the whole window without a low-Vt device.
xtunen vbp vtune sn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 33 fF on vtune
xrtunen sn vss vss sky130_fd_pr__res_high_po w=1 l=110 $ half of Kvco/f near 0.13 per volt
xtunep vbp vtune sp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Lmin keeps |Vt| low, 5 fF on vtune
xrtunep vdd sp vss sky130_fd_pr__res_high_po w=1 l=110 $ matches the nfet branch gain

* FIXED BRANCH
* The reference runs in weak inversion, so its current falls with temperature and holds the
* ring frequency within about 3% from -40 to 105 C.
xrfeed vdd gx vss sky130_fd_pr__res_high_po w=1 l=960 $ a few uA keep xref in weak inversion
xref gx gy vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ weak inversion for a falling Vgs
xfix vbp gx gy vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ wide, saturates under vbp at -40 C and 1.71 V
xrfix gy vss vss sky130_fd_pr__res_high_po w=1 l=8.7 $ sets band 0 near 1440 MHz at vmid at tt

* MIRRORS
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1/16 of the ring pfet starve
xpm vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same current into the nfet side
xnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1/16 of the ring nfet starve

* ESTIMATED WIRE LOADS
cw_sn sn vss 1f
cw_sp sp vss 1f
cw_gx gx vss 1f
cw_gy gy vss 1f
cw_vbn vbn vss 3f
cw_vbp vbp vss 3f
.ends vco_v2i
