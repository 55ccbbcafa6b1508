.subckt div2_latch vdd vss d db ck ckb set q qb

* FORWARD CLOCKED INVERTERS
xfq_p1 fq_p db vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two in series, 2x nfet, for 49 to 50% output duty
xfq_p2 q ckb fq_p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matching, 5.8 mV sigma; the clock load stays under the former TSPC and dummy
xfq_n2 q ck fq_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matching, sets the falling edge, 8 mV sigma where 1.5 um gave 14
xfq_n1 fq_n db vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as wide as the clocked nfet, keeps the stack fast
xfqb_p1 fqb_p d vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two in series, 2x nfet, for 49 to 50% output duty
xfqb_p2 qb ckb fqb_p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matching, 5.8 mV sigma; the clock load stays under the former TSPC and dummy
xfqb_n2 qb ck fqb_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matching, sets the falling edge, 8 mV sigma where 1.5 um gave 14
xfqb_n1 fqb_n d vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as wide as the clocked nfet, keeps the stack fast

* CLOCKED KEEPER
* The keeper is off while the latch is open and does not fight the forward path.
xkq_p1 kq_p qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ equal keepers, same clock load as the 1:2 pair before
xkq_p2 q ck kq_p vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ equal keepers, same clock load as the 1:2 pair before
xkq_n2 q ckb kq_n vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ equal keepers, same clock load as the 1:2 pair before
xkq_n1 kq_n qb vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ equal keepers, same clock load as the 1:2 pair before
xkqb_p1 kqb_p q vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ equal keepers, same clock load as the 1:2 pair before
xkqb_p2 qb ck kqb_p vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ equal keepers, same clock load as the 1:2 pair before
xkqb_n2 qb ckb kqb_n vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ equal keepers, same clock load as the 1:2 pair before
xkqb_n1 kqb_n q vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ equal keepers, same clock load as the 1:2 pair before

* START SET
* While set is high, q is pulled high and qb low beside the forward path. In the open master
* this only drags i and ib towards each other (to about 0.7 V at ss), but the slave opens only
* while the master holds, so it keeps full levels, and a release in any clock phase starts from
* it. A minimum set let the master toggle, and some release phases then left i near ib for
* several nanoseconds. Each set device has an off twin on the other output for equal loads.
xset_inv_p setb set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, 2x nfet
xset_inv_n setb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xset_p q setb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of this let the master toggle through preset
xset_n qb set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of this let the master toggle through preset
xtwin_p qb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off, loads qb as xset_p loads q
xtwin_n q vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off, loads q as xset_n loads qb

* ESTIMATED WIRE LOADS
cw_fq_p fq_p vss 1f
cw_fq_n fq_n vss 1f
cw_fqb_p fqb_p vss 1f
cw_fqb_n fqb_n vss 1f
cw_kq_p kq_p vss 1f
cw_kq_n kq_n vss 1f
cw_kqb_p kqb_p vss 1f
cw_kqb_n kqb_n vss 1f
cw_setb setb vss 1f
cw_q q vss 1.5f
cw_qb qb vss 1.5f
.ends div2_latch
