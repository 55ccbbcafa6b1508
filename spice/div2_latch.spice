.subckt div2_latch vdd vss d db ck ckb q qb

* FORWARD CLOCKED INVERTERS
xfq_p1 fq_p db vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 3x nfet, two in series
xfq_p2 q ckb fq_p vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 3x nfet, two in series
xfq_n2 q ck fq_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ toggles to 2.2 GHz at ss
xfq_n1 fq_n db vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ toggles to 2.2 GHz at ss
xfqb_p1 fqb_p d vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 3x nfet, two in series
xfqb_p2 qb ckb fqb_p vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 3x nfet, two in series
xfqb_n2 qb ck fqb_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ toggles to 2.2 GHz at ss
xfqb_n1 fqb_n d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ toggles to 2.2 GHz at ss

* CLOCKED KEEPER
* The keeper is off while the latch is open and does not fight the forward path.
* The qb keeper is twice as wide as the q keeper. From a start with q equal to qb it moves
* qb first, which breaks a state that the forward paths of div2_quad would otherwise keep.
xkq_p1 kq_p qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds only
xkq_p2 q ck kq_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds only
xkq_n2 q ckb kq_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds only
xkq_n1 kq_n qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds only
xkqb_p1 kqb_p q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the q keeper, sets the start state
xkqb_p2 qb ck kqb_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the q keeper, sets the start state
xkqb_n2 qb ckb kqb_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the q keeper, sets the start state
xkqb_n1 kqb_n q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the q keeper, sets the start state

* ESTIMATED WIRE LOADS
cw_fq_p fq_p vss 1f
cw_fq_n fq_n vss 1f
cw_fqb_p fqb_p vss 1f
cw_fqb_n fqb_n vss 1f
cw_kq_p kq_p vss 1f
cw_kq_n kq_n vss 1f
cw_kqb_p kqb_p vss 1f
cw_kqb_n kqb_n vss 1f
cw_q q vss 1.5f
cw_qb qb vss 1.5f
.ends div2_latch
