.subckt vco_v2i vdd vss vtune ibias preset vbn vbp vr

* FIXED CURRENT REFERENCE
* The ring's 19 fixed source units copy this diode through the filter below. Its cascode holds the diode's
* drain about 1.3 V above vss, near the ring's own vr, so both see the same drain voltage over the supply range.
xdiode diode bias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ one unit of the ring source
xdiode_cas bias vss diode vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds the diode's drain near the ring's own vr
xfixed_in ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ takes ibias_vco, 10 uA
xfixed bias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6 mult=6 $ six units, 60 uA into the diode

* FIXED CURRENT FILTER
* The reference's own noise, white and flicker, would reach the ring whole. About 200 kohm and 30 pF hold it
* under 30 kHz on vbp, which carries no tuning signal. The switches short the resistor while preset is held,
* so band search counts a settled current and the capacitor already sits at the diode's voltage when it opens.
xrfilter bias vbp vss sky130_fd_pr__res_high_po w=1 l=600 $ about 200 kohm, whose own noise the 30 pF then holds down
xcfilter vbp vdd vbp vbp sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=36 mult=36 $ in accumulation, gate at vdd, about 30 pF with no threshold to cross
xpreset_p preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, static signal
xpreset_n preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, static signal
xbypass_n bias preset vbp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kohm against 30 pF, small charge at release
xbypass_p bias preset_b vbp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts where vbp is too high for the nfet

* TUNING
* The transconductor runs in weak inversion, so its current rises with temperature and offsets the fall of
* ibias_vco. It reaches the ring's vr through one pfet mirror, never through vbp. The cascode holds the mirror diode's
* drain near vr, where the source units' drains sit, so the ratio holds over the supply range.
xtune fold vtune tune_s vss sky130_fd_pr__nfet_01v8 w=180 l=1 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8 $ weak inversion down to 0.45 V, 0.33 to 0.47 pF on vtune
xrtune tune_s vss vss sky130_fd_pr__res_high_po w=1 l=143.5 $ about 48 kohm
xfold_cas fold vss fx vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ gate at vss, holds fx near vr
xfold fx fold vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ short for a low Vsg, leaving xtune its headroom at vtune 1.25 V
xtsrc vr fold vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=28 mult=28 $ 28 units of xfold into vr, for a Kvco/f near 0.2 per volt and band_hold margin at ss; small units for the pole on fold

* STARVE BIAS
* The diode's own flicker would reach the ring through the starve devices, so vbn has a low pass of its own near
* 170 kHz.
xstarve_src starve vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ one unit of the ring source, on the filtered gate
xstarve starve starve vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starves lightly; L=0.6 gave band 0 a flatter temperature slope at ff than L=0.3
xrvbn starve vbn vss sky130_fd_pr__res_high_po w=1 l=150 $ about 50 kohm
xcvbn vss vbn vss vss sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20 mult=20 $ about 16 pF in accumulation, gate on vbn and well at vss; an nfet here gave only its overlap

* ESTIMATED WIRE LOADS
cw_ibias ibias vss 1f
cw_tune_s tune_s vss 2f
cw_fold fold vss 2f
cw_fx fx vss 1f
cw_vbn vbn vss 3f
cw_starve starve vss 1f
cw_bias bias vss 3f
cw_diode diode vss 1f
.ends vco_v2i
