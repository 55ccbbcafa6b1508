.subckt ref_buffer vdd vss in out

xfirstp mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ ratio for equal edges
xfirstn mid in vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small load on the reference pin
xlastp out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ ratio for equal edges
xlastn out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives detector input and route

* ESTIMATED WIRE LOADS
cw_mid mid vss 1f
cw_out out vss 10f
.ends ref_buffer
