.subckt out_buffer vdd vss in out

xfirstp mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ ratio for equal edges
xfirstn mid in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ input load of a few fF on the gate
xlastp out mid vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 nf=4 ad=1.392 as=2.088 pd=10.76 ps=16.14 $ ratio for equal edges
xlastn out mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fanout near 4.5 into 100 fF, 2 um fingers avoid a bad model bin

* ESTIMATED WIRE LOADS
cw_mid mid vss 1f
cw_out out vss 5f
.ends out_buffer
