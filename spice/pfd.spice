.subckt pfd vdd vss ref fb rst up upb dn dnb

* arm and set_b are dynamic nodes, refreshed every reference cycle. They have no defined state at power-up,
* so rst must be high until the supply is up.
* Most pfets are 1 um units repeated with m: the kit's models spread least over the corners in that width bin.

* REF FLIP-FLOP
xref_arm_p1 ref_arm_s reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ re-arms in the clock low time only, minimum will do
xref_arm_p2 ref_arm ref ref_arm_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ next to arm, so no charge is shared onto it after reset
xref_arm_n ref_arm reset vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ disarms low on the reset ramp
xref_set_p ref_set_b ref_arm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7 $ clears set_b and the output stage quickly
xref_set_n1 ref_set_b ref ref_set_s vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast set on the clock edge
xref_set_n2 ref_set_s ref_arm vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast set on the clock edge

* UP OUTPUTS
xup_p up ref_set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7 $ rise matched to the pass gate, w=6 dummy load
xup_n up ref_set_b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fall matched to the pass gate
xupb_pass_n upb vdd ref_set_b vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ small, slows the upb fall onto the up rise
xupb_pass_p upb vss ref_set_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3 $ upb rise onto the up fall

* FB FLIP-FLOP
* The set pair is narrower than on the ref side. That trims the up-minus-dn width at zero error to within 3.5 ps.
xfb_arm_p1 fb_arm_s reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ re-arms in the clock low time only, minimum will do
xfb_arm_p2 fb_arm fb fb_arm_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ next to arm, so no charge is shared onto it after reset
xfb_arm_n fb_arm reset vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ disarms low on the reset ramp
xfb_set_p fb_set_b fb_arm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7 $ clears set_b and the output stage quickly
xfb_set_n1 fb_set_b fb fb_set_s vss sky130_fd_pr__nfet_01v8 w=2.35 l=0.15 ad=0.6815 as=0.6815 pd=5.28 ps=5.28 $ offset trim against the ref side
xfb_set_n2 fb_set_s fb_arm vss vss sky130_fd_pr__nfet_01v8 w=2.35 l=0.15 ad=0.6815 as=0.6815 pd=5.28 ps=5.28 $ offset trim against the ref side

* DOWN OUTPUTS
xdn_p dn fb_set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 mult=6 $ rise matched to the pass gate, w=2 nfet load
xdn_n dn fb_set_b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fall matched to the pass gate
xdnb_pass_n dnb vdd fb_set_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slows the dnb fall onto the dn rise
xdnb_pass_p dnb vss fb_set_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3 $ dnb rise onto the dn fall

* RESET PATH
* The width is set by one pfet edge into a pfet gate load. The load drops as reset nears vdd minus the pfet
* threshold, which comes earlier at the slow corners, so the ramp spreads about 1.3x where a fixed load spreads 1.6x.
* rst pulls both_b low and holds reset high through the same ramp, so it clears in 330 to 520 ps.
xboth_p0 both_r rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ release only, sized for a quick one
xboth_p1 both_b up both_r vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ release only, sized for a quick one
xboth_p2 both_b dn both_r vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ release only, sized for a quick one
xboth_n0 both_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control input
xboth_n1 both_b up both_s vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast fall starts the ramp
xboth_n2 both_s dn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast fall starts the ramp
xreset_p reset both_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3 $ ramp current, sets the width with xreset_c
xreset_n reset both_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quick release, re-arms both sides
xreset_c vdd reset vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ gate load for 265 to 380 ps over corners

* ESTIMATED WIRE LOADS
cw_ref_arm_s ref_arm_s vss 1f
cw_ref_arm ref_arm vss 1f
cw_ref_set_s ref_set_s vss 1f
cw_ref_set_b ref_set_b vss 2f
cw_fb_arm_s fb_arm_s vss 1f
cw_fb_arm fb_arm vss 1f
cw_fb_set_s fb_set_s vss 1f
cw_fb_set_b fb_set_b vss 2f
cw_both_r both_r vss 1f
cw_both_b both_b vss 1f
cw_both_s both_s vss 1f
cw_reset reset vss 3f
cw_up up vss 2f
cw_upb upb vss 2f
cw_dn dn vss 2f
cw_dnb dnb vss 2f

.ends pfd
