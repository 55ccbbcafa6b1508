.subckt bias_ref vdd vss en ibias_pump ibias_vco

* ENABLE
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, static signal
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, static signal
xoff_pbias pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.5 keeps its leakage off pbias while running
xoff_nbias nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only holds nbias low while stopped
xoff_pvco pvco en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.5 keeps its leakage off pvco while running
xoff_sense sense en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only holds sense low while stopped

* BETA MULTIPLIER
xtop_big pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 10 uA unit, L=2 for the supply term
xtop_small nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same unit, equal currents in both sides
xsmall nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ sets 10.1 uA at tt with one R1 segment
xbig pbias nbias rbeta vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=4 mult=4 $ four units of xsmall
xrbeta rbeta vss vss sky130_fd_pr__res_high_po w=1.41 l=64 $ same segment as R1 of the filter
xcbeta pbias vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds Vsg through a supply step

* START-UP
* The leg pulls pbias down while nbias is low, so the multiplier cannot rest at zero current.
xstart_p1 start_s vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, well under 1 uA
xstart_p2 start vss start_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, well under 1 uA
xstart_n start nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns the pull-up once nbias is up
xkick pbias start kick vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pbias down while nbias is low
xkick_en kick en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no kick while stopped

* PUMP OUTPUT
xout_pump ibias_pump pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 10 uA into the pump's nfet diode

* OSCILLATOR CURRENT
* The multiplier's current rises about 70% from -40 to 105 C, which the ring cannot take. This loop holds the
* gate-source voltage of xsense across six R1 segments instead. With R1's own coefficient the current falls
* about 7.4% over that range at tt (6.3 to 8.3% over process), which cancels the ring's rise at a fixed current.
xvco_diode pvco pvco vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short for a fast pvco node in the loop
xvco_load sense pvco vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 10 uA into the sensing device
xvco_feed vref pvco vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the resistor string
xsense sense vref vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ width sets the slope over temperature
xgain pvco sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low gain in the loop
xr1 vref rtap1 vss sky130_fd_pr__res_high_po w=1.41 l=64 $ same segment as R1 of the filter
xr2 rtap1 rtap2 vss sky130_fd_pr__res_high_po w=1.41 l=64 $ same segment as R1 of the filter
xr3 rtap2 rtap3 vss sky130_fd_pr__res_high_po w=1.41 l=64 $ same segment as R1 of the filter
xr4 rtap3 rtap4 vss sky130_fd_pr__res_high_po w=1.41 l=64 $ same segment as R1 of the filter
xr5 rtap4 rtap5 vss sky130_fd_pr__res_high_po w=1.41 l=64 $ same segment as R1 of the filter
xr6 rtap5 vss vss sky130_fd_pr__res_high_po w=1.41 l=64 $ same segment as R1 of the filter
xcomp sense vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF dominant pole, 61 degrees or more of margin
* The multiplier starts this loop. The kick stays on and xgain takes that much less.
xvco_kick pvco nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.6 uA beside xgain's 9.1 uA at tt
* LOOP START-UP
* The kick alone charges xcomp slowly, so this loop took about 3 us to start at ss, -40 C. Until vref nears its
* running level, xvstart_n stays off and xvkick draws extra current from pvco.
xvstart_p1 vstart_s en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, off while stopped
xvstart_p2 vstart vss vstart_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
xvstart_n vstart vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the length of xsense, so fully on at its running vref
xvstart_off vstart en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds vstart low while stopped
xvkick pvco vstart vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a quarter of xvco_kick's length for a strong start; off once vref is up, its leakage the loop takes off xgain
xout_vco vco_out pvco vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ 0.87 of xvco_feed, 9.6 uA at tt
* A weak copy of the multiplier's rising current trims the slope over temperature by under 1%.
xout_trim vco_out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.33 uA of the multiplier's rising current at tt
* The cascode holds the outputs' drains about 0.5 V under vdd, so the current does not follow the supply.
xout_cas ibias_vco pbias vco_out vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Lmin, its Vsg well under that of the L=2 pbias

* ESTIMATED WIRE LOADS
cw_en_b en_b vss 1f
cw_pbias pbias vss 6f
cw_nbias nbias vss 3f
cw_rbeta rbeta vss 2f
cw_start start vss 1f
cw_start_s start_s vss 1f
cw_kick kick vss 1f
cw_vstart vstart vss 1f
cw_vstart_s vstart_s vss 1f
cw_pvco pvco vss 6f
cw_sense sense vss 3f
cw_vref vref vss 3f
cw_rtap1 rtap1 vss 2f
cw_rtap2 rtap2 vss 2f
cw_rtap3 rtap3 vss 2f
cw_rtap4 rtap4 vss 2f
cw_rtap5 rtap5 vss 2f
cw_ibias_pump ibias_pump vss 10f
cw_vco_out vco_out vss 1f
cw_ibias_vco ibias_vco vss 10f
.ends bias_ref
