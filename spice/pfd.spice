.subckt pfd vdd vss ref fb rst up upb dn dnb

* REF FLIP-FLOP
* Each side arms while its clock is low and sets on the rising edge, and the shared reset clears both.
xref_inv_p ref_n ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the input
xref_inv_n ref_n ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the input
xref_armb_p1 ref_armb_s ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, twice the nfet ratio
xref_armb_p2 ref_armb ref_arm ref_armb_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, twice the nfet ratio
xref_armb_n1 ref_armb ref_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the timing path
xref_armb_n2 ref_armb ref_arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the timing path
xref_arm_p1 ref_arm_s reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair
xref_arm_p2 ref_arm ref_armb ref_arm_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair
xref_arm_n1 ref_arm reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ disarms well inside the reset pulse
xref_arm_n2 ref_arm ref_armb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch feedback
xref_qb_p1 ref_qb_s ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ parallel pair under the series q device
xref_qb_p2 ref_qb_s ref_arm vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ parallel pair under the series q device
xref_qb_p3 ref_qb ref_q ref_qb_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ latch feedback
xref_qb_n1 ref_qb ref ref_qb_n vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fast set on the clock edge
xref_qb_n2 ref_qb_n ref_arm vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fast set on the clock edge
xref_qb_n3 ref_qb ref_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch feedback
xref_q_p1 ref_q_s reset vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pair, fast q rise
xref_q_p2 ref_q ref_qb ref_q_s vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pair, fast q rise
xref_q_n1 ref_q reset vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ fast clear keeps the falling edges off the delay budget
xref_q_n2 ref_q ref_qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch feedback

* FB FLIP-FLOP
xfb_inv_p fb_n fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the input
xfb_inv_n fb_n fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the input
xfb_armb_p1 fb_armb_s fb_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, twice the nfet ratio
xfb_armb_p2 fb_armb fb_arm fb_armb_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, twice the nfet ratio
xfb_armb_n1 fb_armb fb_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the timing path
xfb_armb_n2 fb_armb fb_arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the timing path
xfb_arm_p1 fb_arm_s reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair
xfb_arm_p2 fb_arm fb_armb fb_arm_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair
xfb_arm_n1 fb_arm reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ disarms well inside the reset pulse
xfb_arm_n2 fb_arm fb_armb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch feedback
xfb_qb_p1 fb_qb_s fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ parallel pair under the series q device
xfb_qb_p2 fb_qb_s fb_arm vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ parallel pair under the series q device
xfb_qb_p3 fb_qb fb_q fb_qb_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ latch feedback
xfb_qb_n1 fb_qb fb fb_qb_n vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fast set on the clock edge
xfb_qb_n2 fb_qb_n fb_arm vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fast set on the clock edge
xfb_qb_n3 fb_qb fb_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch feedback
xfb_q_p1 fb_q_s reset vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pair, fast q rise
xfb_q_p2 fb_q fb_qb fb_q_s vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pair, fast q rise
xfb_q_n1 fb_q reset vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ fast clear keeps the falling edges off the delay budget
xfb_q_n2 fb_q fb_qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch feedback

* RESET PATH
* The delay sits on one pfet-driven rising edge into a pfet gate load. That edge slows less at ss than the nfet-driven
* edges do, which keeps the pulse width inside 250 to 400 ps at all three corners. The other stages are sized fast.
xboth_p1 both_b ref_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ quick release after reset
xboth_p2 both_b fb_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ quick release after reset
xboth_n1 both_b ref_q both_b_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast fall, series pair
xboth_n2 both_b_s fb_q vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast fall, series pair
xdelay_p delay both_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow rise sets the delay
xdelay_n delay both_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast release
xdelay_c vdd delay vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ gate load tuned for 250 to 400 ps
xlate_p late delay vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ quick release
xlate_n late delay vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, fast fall
xrst_p rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control input
xrst_n rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control input
xreset_p1 reset late vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives eight gates in both flip-flops
xreset_p2 reset rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives eight gates in both flip-flops
xreset_n1 reset late reset_s vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pair, quick release
xreset_n2 reset_s rst_b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pair, quick release

* UP OUTPUTS
* upb goes through a pass gate, so both outputs have one gate delay after up_n. The cross-coupled pair pulls the crossings together.
xup_inv_p up_n ref_q vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives the output stage and pass gate
xup_inv_n up_n ref_q vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the output stage and pass gate
xup_out_p up up_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ rise matched to the pass gate
xup_out_n up up_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fall matched to the pass gate
xup_pass_n upb vdd up_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate, sized for crossings within 12 ps
xup_pass_p upb vss up_n vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pass gate, sized for crossings within 12 ps
xup_hold1_p up upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair
xup_hold1_n up upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair
xup_hold2_p upb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair
xup_hold2_n upb up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair

* DOWN OUTPUTS
xdn_inv_p dn_n fb_q vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives the output stage and pass gate
xdn_inv_n dn_n fb_q vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the output stage and pass gate
xdn_out_p dn dn_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ rise matched to the pass gate
xdn_out_n dn dn_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fall matched to the pass gate
xdn_pass_n dnb vdd dn_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate, sized for crossings within 12 ps
xdn_pass_p dnb vss dn_n vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pass gate, sized for crossings within 12 ps
xdn_hold1_p dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair
xdn_hold1_n dn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair
xdn_hold2_p dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair
xdn_hold2_n dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair

* ESTIMATED WIRE LOADS
cw_ref_n ref_n vss 1f
cw_ref_armb_s ref_armb_s vss 1f
cw_ref_armb ref_armb vss 1f
cw_ref_arm_s ref_arm_s vss 1f
cw_ref_arm ref_arm vss 1f
cw_ref_qb_s ref_qb_s vss 1f
cw_ref_qb_n ref_qb_n vss 1f
cw_ref_qb ref_qb vss 1f
cw_ref_q_s ref_q_s vss 1f
cw_ref_q ref_q vss 2f
cw_fb_n fb_n vss 1f
cw_fb_armb_s fb_armb_s vss 1f
cw_fb_armb fb_armb vss 1f
cw_fb_arm_s fb_arm_s vss 1f
cw_fb_arm fb_arm vss 1f
cw_fb_qb_s fb_qb_s vss 1f
cw_fb_qb_n fb_qb_n vss 1f
cw_fb_qb fb_qb vss 1f
cw_fb_q_s fb_q_s vss 1f
cw_fb_q fb_q vss 2f
cw_both_b both_b vss 2f
cw_both_b_s both_b_s vss 1f
cw_delay delay vss 1f
cw_late late vss 1f
cw_rst_b rst_b vss 1f
cw_reset reset vss 3f
cw_reset_s reset_s vss 1f
cw_up_n up_n vss 1f
cw_up up vss 2f
cw_upb upb vss 2f
cw_dn_n dn_n vss 1f
cw_dn dn vss 2f
cw_dnb dnb vss 2f

.ends pfd
