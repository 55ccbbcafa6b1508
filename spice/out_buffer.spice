.subckt out_buffer vdd vss in out

xfirstp mid in vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ ratio for 50% output duty
xfirstn mid in vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ matching, 7.4 mV sigma where 1.2 um gave 17
xlastp out mid vdd vdd sky130_fd_pr__pfet_01v8 w=14.4 l=0.15 nf=4 ad=2.088 as=3.132 pd=15.56 ps=23.34 $ ratio for equal edges
xlastn out mid vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ fanout near 3 into 100 fF, 3 um fingers avoid a bad model bin

* ESTIMATED WIRE LOADS
cw_mid mid vss 1f
cw_out out vss 5f
.ends out_buffer
