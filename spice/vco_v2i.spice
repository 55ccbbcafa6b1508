.subckt vco_v2i vdd vss vtune ibias vbn vbp

* RING CURRENT REFERENCE
* The ring's source copies this diode. Its cascode holds the diode's drain about 1.3 V above vss, near the
* ring's own vr, so both units see the same drain voltage and the ratio holds over the supply range.
xdiode diode vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ one unit of the ring source
xdiode_cas vbp vss diode vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds the diode's drain near the ring's own vr
xfixed_in ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ takes ibias_vco, 10 uA
xfixed vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6 mult=6 $ six units, 60 uA of the diode's 65 uA at vmid

* TUNING
* Weak inversion keeps the transconductor conducting down to the bottom of the window, and L=1 has the lower
* threshold in this kit. Its drain folds through a pfet mirror, because vtune - Vgs reaches above vbp.
xtune fold vtune tune_s vss sky130_fd_pr__nfet_01v8 w=180 l=1 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8 $ 0.33 to 0.47 pF on vtune, which C3 of the filter must allow for
xrtune tune_s vss vss sky130_fd_pr__res_high_po w=1 l=287 $ 95 kohm, Kvco/f near 0.18 per volt
xfold_in fold fold vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vsg leaves xtune 0.15 V at vtune 1.25 V, 1.71 V
xfold_out sink fold vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2x Lmin, output resistance for a small supply term
xsink_in sink sink vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for matching
xsink vbp sink vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2 $ doubles the folded current

* STARVE BIAS
xstarve_src vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ one unit of the ring source
xstarve vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/48 of a stage's starve device, so it starves lightly

* ESTIMATED WIRE LOADS
cw_ibias ibias vss 1f
cw_tune_s tune_s vss 2f
cw_fold fold vss 2f
cw_sink sink vss 1f
cw_vbn vbn vss 3f
cw_vbp vbp vss 3f
cw_diode diode vss 1f
.ends vco_v2i
