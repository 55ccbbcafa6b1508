.subckt charge_pump vdd vss up upb dn dnb en ibias vctrl

* ENABLE
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, static signal
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, static signal

* BIAS
* Every current source is an nfet unit of ibias/16 or a pfet unit of four times that, repeated by the kit device's m (mult
* keeps the mismatch scaling right), because the models bin on total width and a ratio built from different widths or
* finger counts drifts by several percent. m copies the unit exactly and costs one device evaluation, not N.
* icp is 40 nfet units and the offset 6, so icp = 40 ibias / (m of xnb), with the offset at 15% of icp whatever that m
* is. The other bias branches count in units of ibias/(m of xnb) as well, so they carry 16/m of their former current.
xnb nbx ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32 $ 32 units take ibias, so icp = 1.25 ibias (12.6 uA at tt), chosen in the loop model for a 1.0 MHz crossover at ss, L=4 for output resistance
xnb_cas ibias vcas nbx vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4 $ eight units a cascode, as on the down sink
xpb_sink pbx ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8 $ eight units
xpb_cas pb vcas pbx vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units a cascode
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2 $ two pfet units, wide for headroom at vctrl 1.25 V
* vcas takes its own copy of ibias rather than one through pb. Fed through pb, the two cascode nodes held each
* other off after power-up with the pump at zero current.
xpc_sink pc ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ four units, no cascode, since a few percent here moves vcas by millivolts
xpc pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one pfet unit
xcas_src vcas pc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one pfet unit
xcas vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the units' drains at 0.14 to 0.21 V at tt, ss and ff

* UP BRANCH
* The steering switches keep the sizes of the 50 uA pump, since the detector's output edges are matched to these loads.
xup_src nu pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 mult=10 $ ten pfet units make icp, since twenty smaller ones on nu lengthened the lead by 0.1 ns
xup_on xu upb nu vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 24 mV drop at vctrl 1.25 V at ss
xup_en vctrl enb xu vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 16 mV drop at ss, sees under 0.1 V when off
xup_off dummy up nu vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xup_on
xup_park dummy en nu vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the source into dummy while disabled

* DOWN BRANCH
xdn_src ns ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40 $ forty units make icp
xdn_cas nd vcas ns vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5 mult=5 $ eight units a cascode, 0.23 V across it at vctrl 0.45 V at ss
xdn_on xd dn nd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 mV drop at vctrl 0.45 V at ss
xdn_en vctrl en xd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 10 mV drop at ss
xdn_off dummy dnb nd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xdn_on
xdn_park dummy enb nd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the sink from dummy while disabled

* OFFSET SINK
* The offset units need their own cascode. Without it they sat at vctrl and ran 4% above their share of icp.
xofs_src nos ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 mult=6 $ six units are 15% of icp
xofs_cas no vcas nos vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ six units a cascode, near the others' eight
xofs_en vctrl en no vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries 3.75 uA
xofs_park dummy enb no vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries 3.75 uA

* DUMMY FOLLOWER, NFET INPUT
* Two followers share the dummy node. The pfet pair covers vctrl below about 0.7 V and the nfet pair above it.
xna_tail ta ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16 $ sixteen units, 5 uA a side
xna_in a1 vctrl ta vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ weak inversion for a low input threshold
xna_fb dummy dummy ta vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches xna_in
xna_ld a1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 5 uA load
xna_lo dummy pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matches xna_ld
xna_sh vdd a1 pg vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts a1 so the input pair stays saturated up to vctrl 1.25 V
xna_shs pg ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ four units

* DUMMY FOLLOWER, PFET INPUT
xpa_tail ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4 $ four pfet units, 5 uA a side
xpa_in b1 vctrl ts ts sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ well tied to source for a lower threshold
xpa_fb dummy dummy ts ts sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches xpa_in
xpa_ld b1 b1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA load
xpa_lo dummy b1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xpa_ld
xcd dummy vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF holds dummy through an up pulse

* ESTIMATED WIRE LOADS
cw_enb enb vss 2f
cw_nbx nbx vss 2f
cw_pbx pbx vss 1f
cw_pb pb vss 6f
cw_vcas vcas vss 4f
cw_pc pc vss 3f
cw_nu nu vss 3f
cw_xu xu vss 1f
cw_ns ns vss 4f
cw_nd nd vss 2f
cw_xd xd vss 1f
cw_no no vss 2f
cw_nos nos vss 1f
cw_dummy dummy vss 5f
cw_ta ta vss 2f
cw_a1 a1 vss 1f
cw_pg pg vss 1f
cw_ts ts vss 2f
cw_b1 b1 vss 1f
cw_ibias ibias vss 5f
cw_vctrl vctrl vss 5f

.ends charge_pump
