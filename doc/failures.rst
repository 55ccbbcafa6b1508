Design failures
===============

Each failure met while building the blocks and closing the loop, with its cause and the fix.
Every figure here is from a schematic run with estimated wire loads, except in the ring layout
notes, whose figures come from the extracted ring.

Oscillator
----------

- **A fingered device aborted the run.** w=6 nf=8 stopped ngspice with a negative u0. The
  kit's models pick their bin by total width and evaluate it at the finger width. Fix: nf only
  where a finger is 7 um or wider (checked to 0.3% against single fingers at all corners), and
  one wide finger elsewhere. The output buffer met the same trap with 1 um fingers (negative
  Pclm and Drout at ss) and now uses 2 um fingers or wider.
- **The first V-to-I railed.** Its pfet diode at L=0.5 had a threshold near -1 V, so there was no
  headroom. pfets longer than about 0.2 um jump to that threshold in this kit. Fix: L=0.15 for
  every bias pfet.
- **Band 0 lost the bottom of its lock window.** An nfet_01v8 tuning device stops conducting
  below about 0.6 V, so the window fell to 0.40 V. Fix: a second, pfet tuning branch that
  removes less current below about 1 V.
- **A mirror added +1600 ppm/C of current drift.** The diode's Vsg moved with temperature.
  Fix: the current source sinks straight from the vbp diode, with no mirror between.
- **The bank's least step missed 5% at ss.** The 1 fF minimum wire load on each bottom plate
  made the LSB about 8% light (5.03% step); the first trim overshot to 5.31%. Fix: the LSB
  cap at 2.08 um, giving 4.98%.
- **Open bottom plates crept.** With a bit off, its bottom plate floated, so band 0 rose about
  0.3% over 400 ns and the ring bench read it about 0.3% low. Fix: a long pfet (w=0.42 l=4)
  holds each off plate at the ring supply. Holding the plates at vdd instead let them swing
  above the supply into the hold's junction, and an L=20 hold loaded the off caps through its
  gate (band 0 fell from 1360 to 1148 MHz).
- **The lightly starved ring followed the supply even at a fixed bias.** With 100 uA into the
  first V-to-I's diode, the ring rose 12% from 1.71 to 1.89 V and 26% from -40 to 105 C
  (tt), because the starve devices sat in triode. Fix: the three stages share one supply
  node, vr, fed from one current source.
- **The first shared-supply source sat in triode.** With L=0.5 and vr at 1.41 V, the ring
  current rose 10% over the supply. L=2 units would have put about 37 pF on vbp, a pole near
  3.4 MHz in the tuning path. Fix: wider inverters to lower vr, and w=32 l=1 source units
  (about 5 pF on vbp).
- **The mirror's drain voltages differed.** The V-to-I's diode sat at its Vsg (about 1.25 V)
  while the ring's source had 0.36 V across it, so the ring current rose 1.6 to 1.9% over the
  supply. Fix: a cascode holds the diode's drain near vr (0.2% over the supply).
- **An Lmin fold mirror gave a supply-dependent gain** of 2 to 3 at ff, and 8% more ring
  current over the supply. A cascode biased from the fold's own output latched at 0.23 of the
  intended current at -40 C. Fix: an L=0.3 fold that carries only the tuning current.
- **The tuning transconductor had a dead zone** at the bottom of the window (Kvco/f 0.152 at
  0.5 V, tt, with w=60). Fix: w=180 l=1, giving 0.165, at the cost of 0.33 to 0.47 pF on vtune.
- **A band's temperature slope depends on the band.** At a fixed ring current band 0 moves
  -0.6 to +1% and band 31 +3 to +4.6% over -40 to 105 C, so no common current slope centres
  both, and 3.4% (tt, ss) to 4.3% (ff) of drift remains at a fixed control voltage against
  the plan's 2%. The band_hold row, which judges the whole lock window, is met at every
  corner.
- **The ring bench's time step was too coarse at ff.** One assumed bank span put band 16's
  speed bound at 1210 MHz while it ran at 1228 MHz. Fix: separate fast and slow span bounds.
- **The band-holding ring raised the oscillator's bias noise.** The ring's 1.2 mA is a 1:19
  copy of a 65 uA reference built from several small devices, so that reference's relative
  noise reaches the ring whole. The bias term came to -76.3 dBc/Hz at 1 MHz at 850 MHz at ss
  against -87.4 for the previous V-to-I (noise estimate, schematic), and the model's jitter at
  ss to 58.0 ps. Not fixed yet. We tried splitting the ring current: the fixed part through a
  28 kohm, 71 pF low pass of 2.2 us onto the ring's fixed sources, and the tuning current from
  an lvt transconductor straight into its own pfet diode, whose gate drives 38 tune sources on
  the ring's supply node. That brought the oscillator to -98.0 dBc/Hz at ss (noise estimate,
  schematic) and kept the ring rows and Kvco/f of 0.166 to 0.194 per volt. But band 0 then
  drifted 3.8% at 0.85 V between -40 C, 1.89 V and 105 C, 1.71 V at ff, against 3.2% before,
  because the tuning current no longer rose as much with temperature, so band_hold missed at
  ff by 0.028 V. The tuning path's pole also fell to 11.4 MHz at ss, -40 C and 0.45 V. That
  version is therefore not in the design.
- **A filtered fixed gate with its own tuning gate lost band_hold at ff again.** The fourth
  attempt on the oscillator's bias noise puts the ring's fixed current through a 470 kohm,
  60 pF low pass (28 us, res_high_po and pfets in accumulation) onto 19 fixed source units, with
  a transmission gate across the resistor while preset is held, and gives the tuning current a
  second gate (vbp_tune) and its own short source group. The tuning path is an nfet with 3.9 kohm
  of degeneration into a pfet diode, with a pfet pair on a replica reference that takes over
  below about 0.6 V. On the schematic ring the ring rows were met at tt, ss and ff (largest step
  4.0, 4.6 and 3.4%), the tuning pole was 45.4, 42.3 and 53.5 MHz at tt, ss and ff and 42.3 MHz
  at ss, 1.71 V, -40 C (tuning_pole bench), and the ring current settled 1.5 us before band
  search at tt with a 0.014% step at the release. But band 0 drifted 6.7% at ff, so band_hold
  missed there by 0.190 V (met at tt and ss with 0.032 and 0.038 V), and at ss, 1.71 V, -40 C
  the ring current was still 5.6% from its final value at the end of the settling run (ring,
  band_hold, tuning_pole and bias_settle benches, each with signoff sim at the corner on the
  schematic ring). Its phase noise was not run, and the layout's source split is not finished,
  so this version is not in the design either. The cause of band 0's drift at ff has not been
  found yet.
- **The fifth attempt meets band_hold and sits on the noise budget, but misses the tuning
  path's pole.** We first split band 0's drift at 0.85 V at ff into its parts (split deck on
  the extracted ring with a pin on vr). The ring itself, fed a fixed 1.40 mA, moves only -0.7%
  from -40 to 105 C and +0.1% over the supply, with a frequency that follows the current as
  I^0.64 to I^0.72. The fixed current, a copy of ibias_vco, falls 6.8% over the same range.
  Band 0's drift is therefore set by how much the tuning current rises with temperature.
  Today's path holds band 0 to 2.75% (1728.7 to 1682.5 MHz), and a copy of its weak-inversion
  transconductor and mirrors rose 44%. A transconductor at a higher current density rises
  less: an lvt one at 20 to 50 uA left the ring current 5.3% lower at 105 C, 1.71 V than at
  -40 C, 1.89 V, and one at L=0.5 with four times the current rose 29%, which spread band 0 by
  3.5%. That is the loss of attempts three and four. The fifth version keeps today's
  transconductor at twice its current (48 kohm), feeds the ring's vr through a single cascoded
  pfet mirror of gain 24, and puts the 60 uA fixed current through a 200 kohm, 30 pF low pass
  (pfets in accumulation) with a transmission gate across the resistor while preset is held.
  Band 0 at ff then spreads 2.35% and band 31 at ss 4.1% (4.4% today) before vbn's low pass.
  With vbn's low pass in place (the note on vbn's capacitor below), band_hold on the extracted
  ring gave 0.017 V at tt and 0.075 V at ff but -0.002 V at ss, where band 31 drifts 5.0%
  (0.004 V at ss today). A mirror gain of 28 in place of 24 raises Kvco/f, which narrows every
  window, and band_hold is then met at tt, ss and ff with 0.051, 0.034 and 0.119 V (largest
  drift 5.1, 5.4 and 3.5%). Before that low pass took effect the same circuit met band_hold at
  tt, ss and ff with 0.040, 0.022 and 0.065 V (largest drift 4.4, 4.7 and 3.9%), so the
  quieter vbn also steepens band 31's rise with temperature. On that earlier circuit the ring
  bench gives Kvco/f 0.171 to 0.206 per volt at tt, 0.172 to 0.197 at ss and 0.165 to 0.213 at
  ff over the lock windows, largest steps 4.03, 4.69 and 3.47%, and 0.128 to 0.221 at ss, 1.71
  V, -40 C, where the lowest window starts at 0.51 V, so the U5 figure of 0.16 is still missed
  there, and the largest step there is 5.04%. The ring current settles within 0.5% by 1.2 to
  1.8 us and moves 0.02 to 0.04% when preset falls (bias_settle bench at tt, ss, ff and ss,
  1.71 V, -40 C). The noise estimate at ss puts the whole oscillator at -96.4 dBc/Hz at 1 MHz
  at 850 MHz (bias -97.4, ring -103.3, schematic ring), against -76.0 today and the plan's
  -96. The rest of the bias noise is the tuning mirror's diode (67%), mostly white, and the
  tuning and fixed-path resistors (13 and 8%). The tuning path lags 3.1 degrees at 1.14 MHz at
  vmid at ss (a 16 MHz pole, taken as the single pole with the same 45-degree lag, tuning_pole
  bench), against about 7 degrees for today's path at tt and at ss, 1.71 V, -40 C, but at the
  window's ends at ss, 1.71 V, -40 C it lags 62 degrees at 0.45 V and 31 degrees at 1.25 V,
  where the transconductor is nearly off or in triode (today 78 and 13 degrees). At gain 28
  the noise estimate gives -96.0 dBc/Hz (bias -96.8, the mirror's diode 68% of it), on the
  budget's line. The 33 MHz pole and the window's ends are not met.
- **The first fifth-attempt tuning path followed the supply and carried most of the noise.**
  A fold, an nfet sink of gain 4 and a cascoded tuning diode of gain 5 copied today's currents
  to 0.6%, but the fold's output drain moved with vdd, so the tuning current rose 8.8% from
  1.71 to 1.89 V at -40 C at ff, and the sink's input device alone gave 45% of the bias noise
  (oscillator -90.2 dBc/Hz at ss). Fix: one pfet mirror whose diode's drain a cascode holds
  near vr.
- **The noise estimate missed the tuning current.** It read noise on vbn and vbp only, so a
  tuning current fed straight into vr was silent and the first estimate read -96.1 dBc/Hz.
  Fix: the V-to-I's vr is sensed as a current with its own frequency slope from a 10 uA offset
  (5.2e5 Hz/uA at ss), which gave -90.2 dBc/Hz for the same circuit.
- **A short tuning mirror followed the supply.** With the mirror at L=0.15 the tuning current
  rose 28% from 1.71 to 1.89 V at 105 C at ff, and band 0 spread 2.6%. Fix: L=0.3.
- **A temperature trim on the fixed current cost band_hold at tt and ss.** A weak-inversion
  device on ibias_vco's gate with its own resistor, ahead of the filter, flattened band 0 at ff
  to 1.9% and met band_hold there by 0.003 V, but it raised band 31 with temperature, so
  band_hold missed at ss by 0.201 V and at tt by 0.151 V (drift 5.4 and 4.9% in band 31). The
  trim is not in the design, and the tuning gain went from 20 to 24 instead.
- **The schematic ring outran the ring bench at ff.** Without its wire loads it runs band 0 at
  2.64 GHz, above the 2.2 GHz that sets the bench's time step, so band_hold stopped at ff. The
  attempt's ring and band_hold figures therefore come from the drawn ring, extracted against
  the earlier port list with a pin added on vr in its netlist.
- **An nfet capacitor on vbn gave only its overlap.** The first low pass between the starve
  diode and the ring's vbn used nfets of w=10 l=10 with the gate on vbn near 1 V, and left the
  diode's flicker at 32% of the bias noise at ss (oscillator -94.0 dBc/Hz). The kit's nfet
  model gave each one about 4 fF there, its overlap alone, while a pfet of the same size in
  accumulation gives 0.81 pF. Fix: twenty pfets in accumulation, gate on vbn and well at vss
  (about 16 pF with the 58 kohm resistor), which took the diode's share to 1.8% and the
  oscillator to -96.4 dBc/Hz.

Ring layout
-----------

The figures here come from the ring bench on Magic's extraction of layout/vco_ring.tcl (tt unless
named).

- **The generators drew broken devices.** The script set Magic's units to microns before it
  called the kit's generators, which then drew every transistor shrunk (hundreds of poly,
  diffusion and contact errors in both decks). Fix: the generators run in Magic's default
  units and the script changes to microns only to place and paint.
- **Lone gate contacts were under metal1's minimum area.** With contacts at both ends of the
  fingers, the bottom ones had no wire (99 errors of met1.6). Fix: a bottom gate bar joined to
  the top bar by a strap outside the guard ring.
- **A bank riser sat 0.3 um below a bridge between two units.** Magic read that stub as
  unrelated metal3 within 1.34 um of a MiM cap (capm.11). Fix: bridges between units run the
  full height of the bottom plates. The larger units of the low bits later met the same rule
  against the next bit's plate, and the last two columns moved right by 0.45 and 0.55 um.
- **The schematic's wire loads failed LVS.** Ideal capacitors can't be drawn. Fix: the
  estimated loads and the fixed load caps left the schematic, and the extraction supplies the
  wiring.
- **The drawn ring ran at 0.76 of its schematic.** f_high fell to 1133 MHz at tt. The three
  stage nets ran 145 um side by side in metal4 at 0.3 um spacing (20 fF between each pair),
  and each node carried about 90 fF of wiring. Fix: tracks 0.5 um wide on a 3 um pitch
  (8 fF between stages), and xn at Lmin with half the width, which takes about 70 fF of gate
  off every node. The ring gives 1487 and 1245 MHz at tt and ss.
- **More source current was not the cure.** 26 source units in place of 19 raised f_high at ss
  only to 1154 MHz and pulled Kvco/f down to 0.136 per volt, because the source neared triode.
  Not kept.
- **The bank's carries stepped 7.6% at ss.** Each off bit's bottom plate carries about 10 fF
  of riser, switch and hold, which takes a larger share of a small bit, so the LSB weighed 0.6
  of a bit4 unit. Fix: units of 2.55, 2.30, 2.14 and 2.07 um for bits 0 to 3 (2.05 um for bit
  4). The largest step is now 4.08, 4.73 and 3.54% at tt, ss and ff.
- **The extracted ring simulated four times slower.** Magic writes each finger as its own
  transistor (220 transistors, 40 once merged). Fix: layout/merge_fingers.py
  joins fingers with the same nets and size into one instance with m and mult, and signoff
  simulates that netlist, which keeps all of Magic's capacitance.
- **The vr supply wiring ran at up to 2.9 mA/um.** The ring's current (about 1.7 mA at the top of
  band 31 at ff) came up two 0.3 um met3 risers with one via1 and one via2 cut at each end. A
  resistive model of that path, by the method of layout/vr_path.py, put 0.88 mA on each riser and
  its cuts, 1.4 mA/um on the 0.32 um met2 bar over the source's drains, and 0.7 mA/um on the 0.8
  um met1 rail that carried stage 0's share along 43 um. Fix: a 3 um met3 riser under each stage's
  pfet, landing on a met2 plate over the pfet's sources with ten via1 cuts on each source, a 3.2
  um met2 bar on the source's drains with nine via1 cuts on each, and 42 or more via2 cuts at each
  end of a riser. Every piece of the path now carries at most 0.91 of half the density estimate at
  1.9 mA, and the rail 0.04 mA. The stage nets gained 0.6 fF each, f_high at tt went from 1486.8
  to 1484.2 MHz and the largest step from 4.077 to 4.065%.
- **A met2 strip on each pfet source was too narrow.** The first landing ran a 0.32 um met2 strip up
  each source with its column of cuts, so the strip on the middle source carried nearly that
  source's 0.28 mA at 0.8 mA/um. Fix: one plate over the lower 3.5 um of the pfet, which carries the
  stage's 0.57 mA at 0.25 mA/um.

Detector, pump and bias
-----------------------

- **icp x R1 moved with temperature.** The textbook beta multiplier (a delta-Vgs over R) gave
  icp x R1 +16.5% at ss and -12% at ff, because its current times R rises with temperature.
  Fix: one transistor's Vgs held across six R1-sized segments, with that device near its
  zero-temperature-coefficient point, which holds icp x R1 within 1%.
- **The beta multiplier's current rises 69% from -40 to 105 C,** which the ring cannot take.
  Fix: the pump alone is biased by the beta multiplier. The oscillator takes its current
  from a Vgs-over-R loop that the multiplier starts (-7.4% over temperature at tt), with a
  cascode on its output, since an L=1 output pfet alone added 0.8% in every band over the
  supply. ibias_pump x R1 now spreads +21.3% at ss and -17.5% at ff, wider than the earlier
  textbook multiplier's +16.5/-12%; the loop model's phase margin row judges that spread.
- **The offset ran above its share of icp.** The offset units sat directly on vctrl, while
  the reference diode and the down units sit behind cascodes, and L=4 units still follow their
  drain voltage. At 50 uA the offset was 15.3 to 15.7% of icp over 0.45 to 1.25 V at tt. Fix:
  a cascode on the offset units, giving 15.06 to 15.17% at tt, ss, ff and both crossings.
- **More pfet units on the up node lengthened the lock lead.** With twenty pfet units the pump
  locked at a 1.79 ns lead at tt; ten units of twice the current gave 1.70 ns. The lead grows
  with the drain area on the up source's node. It still exceeds offset/icp x 10 ns by about
  0.19 ns.
- **The first spur measurement removed drift and took other frequencies for it.** A ramp
  through the first and last cycle means pulled a 200 uV fundamental down to 84 uV when a
  1030 MHz or 50 MHz ripple was added. Fix: a plain Fourier amplitude over whole cycles, and a
  check that the remaining drift moves it by under 1%.
- **The bias loop oscillated.** With a 0.8 pF Miller capacitor across the sensing device, a
  right-half-plane zero and a slow pbias node (about 1.4 pF of pfet gates) left no margin.
  Fix: smaller mirror pfets and 3.2 pF from the sense node to vss (61 degrees or more).
- **Mirror ratios came out several percent off.** Mirrors built from devices of different total
  widths fall in different model bins. Fix: every current source of the pump and the bias is
  built from repeated unit devices. Merging those units into one wide device each, tried later
  to cut simulation time, gave 4% up/down mismatch in the loop (48.7 against 50.7 uA). Fix:
  each group of units is one kit device with m set to the unit count (and mult, so that a
  mismatch draw scales with the area). This copies the unit exactly, gives the same pump
  currents to five digits as the repeated instances, and costs one evaluation in place of up
  to twenty, which took the pump from 86 to 35 transistor evaluations.
- **Pump match was 3.3% at ff at 1.25 V** with L=2 sinks. Fix: L=4 units and cascodes on the
  down sink and the reference diode (1.3% or better).
- **One input pair could not follow vctrl from 0.45 to 1.25 V,** because the pfets' threshold is
  near 1 V. Fix: complementary nfet and pfet followers that share the dummy node, with a lifted
  mirror on the nfet side.
- **The reset delay spread 1.71 times from ss to ff** (316 to 541 ps) as a plain gate delay.
  Fix: the delay sits on one pfet-driven rising edge into a pfet gate load, and the other edges
  are fast. A stage starved from a fixed fraction of vdd reached 1.9 ns at ss, -40 C, and one
  starved from a PTAT current did no better than plain gates.
- **The first detector cost 75 transistors and carried an offset.** Its static flip-flops and
  output keepers made dn 15 to 27 ps wider than up at zero error, so the width difference kept
  the wrong sign at +5 ps, and the reset width reached 417 to 444 ps at ss, -40 C, 1.71 V.
  Fix: dynamic flip-flops with a matched pass gate for each complementary output, the
  detector's own rst folded into the gate that sees both outputs high, and the delay pfets
  built as 1 um units with m. It has 29 transistor evaluations, widths of 266 to 382 ps at
  the three corners and both crossings, an offset within 3.3 ps and crossings within 8.2 ps.
- **The preset took 9 to 11 us** through R1. Fix: a switch on C1's own node and an 18 kohm
  divider, giving 2 to 2.7 us.
- **The pump's cascode bias rested at zero current after power-up.** The vcas diode took its
  current from a pfet on pb, and pb's sink ran through a cascode on vcas, so the two nodes could
  hold each other off. vcas then sat near 0.24 V, the input cascode was off, ibias_pump rose to
  the supply, and 10 us after every supply ramp and late enable the pump carried under 1% of its
  current, at every corner and crossing. The pump and loop benches start from an operating point
  and did not show it. Fix: vcas takes its own copy of ibias (four nfet units without a cascode
  into a pfet diode, copied into the vcas diode), so it rises whenever ibias does. pump_start
  reads 1.000 at tt, ss, ff and the four crossings. Two start-up devices came first:

  - An nfet from vdd to vcas gated by pb started the bias, but ngspice's operating point at ff
    under ngbehavior=hsa failed gmin and source stepping, and its transient start ended in a
    false state (vcas 0.14 V, pb -0.21 V, 1.0 uA of bias).
  - An nfet from vdd to vcas gated by ibias, which sits 0.17 V or more under vcas in operation,
    started the bias as well. At ss, -40 C, 1.71 V the operating point of the pump_start deck
    then failed every gmin and source step, and the transient start ended at 0.34 uA of bias
    with vcas at 0.16 V.

  With the copy, every operating point of the pump, model and loop decks at ff is found by the
  first gmin stepping, where some of them needed source stepping before.
- **bias_ref's oscillator loop took up to 3 us to start.** Until xgain conducts, sense is charged
  only by xvco_kick's 1.2 to 1.6 uA into the 3.2 pF of xcomp. After a 1 ns ramp ibias_vco
  reached 90% of its final value in 1.63 us at tt and 1.86 us at ss, in 2.56 us at ff, 1.89 V,
  -40 C, and at ss, -40 C only at the end of the 3 us run. Fix: a start-up leg. A weak pull-up
  holds vstart high until vref nears its running level, and xvkick meanwhile draws extra current
  from pvco. The loop now starts in 0.43 to 0.83 us at every corner and crossing, and both
  outputs at the operating point are unchanged to five digits. The first version lifted sense
  straight from vdd. It started as fast, but the ring decks' operating point at ff then needed
  true gmin or source stepping where one gmin stepping had done. Through pvco the loop still
  sets its own current, and the ring decks converge as before.
- **bias_start read a late start that trap had made.** Its 2.41 us at ss, -40 C came from the
  integration, not the circuit. With trap and 2 ns steps the outputs' currents alternate from one
  step to the next (about 11% for ibias_vco at ff) and drift for microseconds after a 1 ns ramp,
  even for a device with every terminal held by a source. The pump's bias was up within 0.1 us.
  Fix: gear, set with ``.options`` in the netlist, because reset drops an option set in the
  control section. ibias_pump x R1 at the enable run moved by up to 4.3 mV with the change.

Clock path
----------

- **The self-biased inverter did not restore 50% duty.** With 45% and 55% inputs it gave
  47.6% and 51.5% at tt, 1 GHz, because it slices at the waveform's mean. Fix: a duty loop
  that filters clk and clkb and trims the input bias.
- **clk and clkb were 12 ps apart.** The divider's clock input sat on clk only, and the
  quadrature spacing came out at 91.8 degrees. Fix: a dummy on clkb, a stronger cross-coupled
  pair and a 10% wider inverter after the pass gate. The dummy was first sized for a 5 fF
  divider input. The first divider measured 21.5 fF and the lean one 13 fF, and the dummy now
  matches the lean one (16 fF with 3 fF of wire).
- **div2_latch was slow at ss.** With pull-ups only twice the nfet width, the swing fell to 91%
  at 1.6 GHz. Fix: forward devices of 1.5 um n and 4.5 um p.
- **The divide-by-two kept a start with i equal to ib.** Each half cycle the forward paths
  copy i to ib and ib to i, so a state with i = ib and q = qb is kept. Started there with the
  clocks at 1150 MHz (tt), the outputs never toggled in 40 ns without mismatch, nor in two of
  three mismatch samples, and one sample was still out of order after 1 us. The minimum
  keepers pulled i and ib only to about 0.9 V before the other latch restored them. Fix: the
  qb keeper of each latch at twice the width of the q keeper. Over 20 samples at 850 and
  1150 MHz from both start levels the order is right by 1.31 ns at tt, 2.02 ns at ss and
  1.11 ns at ff, and the worst q-to-qb departure from half a period fell from 2.45 to 1.79 ps.
  A 2x nfet-only keeper moved i and ib by up to 2.9 ps, and widening the q keeper's clocked
  pair as well overcorrected to -2.5 and -5.0 ps.
- **A divider that never started stopped the div2_start bench.** A case still out of order at
  the end of its 1 us run raised an error, so the bench exited instead of failing the row, and a
  planted slip that keeps div2_quad from dividing counted as a crash. Fix: such a case gives the
  run's length as its start time, above the row's 1000 ns, and the sample ends there. A broken
  waveform still stops the bench. That length is the same in every sample, so signoff then left
  the row unmeasured for want of any sign of mismatch. The case now also prints each output's
  mean level over the run's last 8 output periods.
- **The clock gate added 0.65% of duty.** Its rising edge was slow. Fix: a stronger pull-up in
  the phase inverter before the NOR, and retuned output buffer ratios.

- **The quadrature bench never started at ff.** Two operating points that measured the duty
  integrator's offset fell back to ngspice's transient operating point and did not finish in
  over 6 minutes, and some samples' first transient did the same. Fix: the offset comes from a
  step of lpk within the first held run's transient, the divider's latches start in one state
  of their sequence, and source stepping may take 100 steps. One such sample's start went from
  over 4 minutes to 34 s (extracted ring, ff).
- **Under signoff's settings the quadrature bench still found no start at ff.** signoff runs
  ngspice with ngbehavior=hsa, and there gmin and source stepping failed for every held run at
  ff. The fallback is a transient of 10 us at 100 ns steps, which ran past the 10 minute time-out.
  Forcing the ring's stages or vco_buf's input made it worse. Fix: only the latch outputs and the
  slow bias nodes are forced, vco_buf's input gets a nodeset, a 10 fC current kick starts the
  ring, and the transient start is set to 100 ns at 50 ps steps. A first try of 3 ns left the
  bias nodes unsettled, and 10 of 20 mismatch samples at ff ran 4 to 5% fast in their first held
  run, or did not oscillate (extracted ring, commit 8554d1a). With 100 ns the same sample ran
  within 1.2% of the ring alone.
- **The nominal search left its points up to 1.6% slow.** The operating point takes the first
  held run that balances the duty loop, before vtune follows the frequency. The measured runs
  gave 1131.9 MHz at tt and 1133.5 MHz at ss for 1150 MHz, and 840.6 MHz at ss for 850 MHz.
  Fix: the nominal search moves vtune by a secant on its measured runs until one lies within
  0.5% of the target. One retune was needed at tt (1151.0 MHz) and one at ss (850.6 MHz), and
  the samples run at the vtune found (make quadrature_points, extracted ring, commit eb1901b).
- **Three samples at ff did not oscillate at the nominal points.** Their operating points failed
  gmin and source stepping, and after ngspice's 100 ns transient start bias_ref's sense loop was
  still short of its current (ibias_vco 0.60 V against 0.75 V, vbn 0.48 V against 1.08 V), so
  the ring sat still through the held run. 13 of 145 runs at ff took the transient start
  (extracted ring, commit aa2089b). A longer transient start of 300 ns left the same state,
  since the sense loop charges its 3.2 pF at about 0.2 mV/ns there, and more gmin steps or DC
  iterations did not help. Forcing bias_ref's pbias, nbias, pvco, sense and ibias_vco from the
  nominal points let true gmin stepping converge in all but 4 of 157 runs, and ctl moved by 0.5
  mV made those converge (commits ff72467 and 13c1449). With every run forced, though, the slow
  sense loop kept the ring up to 1.8% from its own frequency at ss. Fix: a run that took the
  transient start and whose ring is still, or whose bias_ref ends over 50 mV from its start, is
  repeated with bias_ref's nodes forced and ctl moved by 0.5 mV, up to three times. At ff that
  repeated 13 of 175 runs, and every sample gave a figure (extracted ring, commit 632442d).
- **A sample at ff kept a 4.9 mV residual through both measured runs.** The held runs use the
  integrator offset of the first, taken at the nominal ctl, and this sample balanced 115 mV of
  ctl away, where the offset differs by 5 mV. The measured run saw the difference, but its
  secant mixed residuals against both offsets over two runs 0.5 mV apart (one of them repeated
  after a failed start), so its second run stayed off (commit 5f8e7cd). Fix: the measured run's
  secant takes every run's clk and clkb balance against its own offset, and falls back to the
  guessed slope for runs closer than 2 mV.
- **Equal keepers alone did not bring quadrature in at ss.** With the keepers made equal and
  nothing else changed, ss still gave 5.53 deg over 20 samples, with a -2.44 deg systematic
  part. The divider's first TSPC cell sat on clk, and its input load changes with its state,
  which a fixed 16 fF dummy on clkb could not balance: the falling edges of clk and clkb were 7
  to 9 ps apart. With that cell replaced by a plain capacitor, ss gave 1.0 deg. Fix: vco_buf
  drives the divider from its own output (clk_div), with a loaded twin on the other side.
- **A weak set left i near ib after some releases.** A single minimum nfet on qb let the master
  toggle while preset was held, and one release phase in 16 came into order 4.3 ns late at tt
  (another 7 ns). A set through the keeper path was 3.9 ns late. Fix: a 2 um pfet and 1 um nfet
  set on each latch, with off twins on the other output for equal loads. The latest of 16
  release phases is then 0.75 ns at 850 and 1150 MHz at tt, ss and ff.
- **The mismatch was in the minimum nfets, not the latches' data devices.** A sensitivity run at
  ss and 575 MHz put about 1.1 to 1.2 deg (1 sigma a pair) in the latches, gates and buffers, the
  largest parts in clock_gate's path nfets (0.33 deg each), out_buffer's first nfet and the NOR
  nfets (0.23 deg) and the latches' clocked nfets (0.22 deg). The data devices gave under 0.08
  deg, because the clocked device sets the edge. Fix: the area went to those devices (1.85
  times the width of the path, not 3.4), and the figure fell to 0.41 to 0.61 deg.
- **A runt clock at start trapped the equal latches.** 5 of 20 samples at ss gave no figure: the
  ring's first cycles carried a runt that put div2_quad into i = ib, which equal latches keep
  (one sample for over 40 ns). Fix: the quadrature bench holds preset over the ring's first 4
  cycles, as the sequencer does through band search.
- **Four samples at ff did not start.** 16 of 145 runs fell back to ngspice's transient start,
  because the forced start put q low against the set, and a retry checked only bias_ref's nodes
  (sample 17's vr was 68 mV low and its ring 16% slow). Fix: the runs start the latches in the
  set state, and a retry checks vr, vbn and vbp as well. Every one of the 20 samples gives a
  figure, with 11 fallbacks in 167 runs. These figures are from quadrature runs at tt, ss and
  ff on commit f18faa0 (extracted ring, 20 samples a corner).
- **A transient start left the ring 11% slow at ff.** In the clean-clone CI run of commit be15075
  one of 60 samples (ff, sample 10) gave no figure: its second held run of the high band fell
  back to ngspice's transient start, which left vr 49 mV and vbn 19 mV low on average and xbuf.a
  at 0.30 V against 0.83 V, and band 14 ran at 1019.6 MHz against 1150 MHz. The retry took only starts
  more than 50 mV off. Fix: a fell-back start more than 30 mV off is run again, still well
  above a sample's own spread of about 20 mV. The same sample then gave 1147.5 MHz and
  1.09 deg, with two retries (the bench run outside sign-off on that sample's header and netlist).

Feedback divider
----------------

- **p was read late at ss.** 26 of 134 divisions miscounted, each where p0 fell. p passed two
  minimum gates and a three-high pfet stack, needing 210 to 240 ps of setup where about 275 ps
  was there. Fix: p through an inverter that gates an nfet branch of the evaluating stage.
- **A stack toggled with no clock edge.** With the clock pfet at the supply end, charge sharing
  flipped the toggle flop, dividing by 2 instead of 3 at 1.4 GHz. Fix: the clock pfet next to
  the output node, here and in the window latch.
- **The fb_clk delay followed the modulator.** The new p branch made the delay depend on the
  previous word by 11 to 38 ps, a phase error that tracks the modulator. Fix: the branch
  conducts only in the end-of-count window, on its own clock foot (spread now 2.6 ps).
- **No operating point.** The solver found none for the clocked nodes, and one run spent over
  19 CPU minutes in the fallback. Fix: the divider bench starts from zero with warm-up divisions.
- **The first divider cost too much simulation time.** At 55 transistors a cell it held 220 of
  the loop's 600, and each kit transistor costs about 5 us a Newton iteration here. Fix: a
  27-transistor cell that reads p in its first stage, shares one clock foot between the toggle
  flop and the window latch, and drives the next cell's clock directly.
- **The lean cell read p late.** Its first candidate read the control about 2.8 ns after
  fb_clk at ss, because a falling p charged the first stage through three 2 um pfets in series.
  Fix: a 3 um stack, a 6 um output pull-up and larger evaluating devices (fb_clk delay 347 ps).
- **eoc undershot to -0.5 V at ff** through the channel of the pfet it gates, with the ck_out
  pfet at the supply end of the stack. Fix: the eoc and p pfets at the supply end (-0.05 V).
- **The fb_clk delay followed cell 2's bypass state** by about 2 ps, through Miller charge from
  the eoc pull-up onto mod_out. Fix: that stage shrunk to 0.5 um (spread 1.5 ps at tt).
- **The divider was counted at 1150 MHz only.** Band search runs band 0 at vmid up to
  1431 MHz at tt and 1743 MHz at ff, and the control window reaches 1496 and 1824 MHz. At ff,
  5% above that point (1915 MHz), a control word arriving 2.0 ns after fb_clk was read one
  division late in 59 of 134 divisions, and at 1.87 ns in 29. The divider reads its word
  about 4 oscillator cycles after fb_clk, less the first stage's setup. Fix: the divider bench
  finds the fastest ring point at its corner and counts 5% above it as well as at 1150 MHz,
  with the word 3 oscillator cycles after fb_clk or at the logic's path delay where later.
  The cells themselves miss nothing there.

Logic and co-simulation
-----------------------

- **The modulator stepped twice on every fb_clk edge.** In co-simulation the mean ratio came
  out 10.29 for 10.3. The adc_bridge had a band between in_low and in_high, so each edge passed
  through X, and Verilog counts both 0 to X and X to 1 as rising edges. Fix: one threshold
  (in_low = in_high = vdd/2) on every bridge that carries a clock.
- **Even fractions counted one too many in each 65536-cycle block.** With the second
  accumulator reset to 0, the last cycle of a block raised carry2. Fix: both accumulators
  start at 1, and every block from reset counts exactly 65536 n_int + n_frac.
- **Two 16-bit adders in series missed 7 ns at ss** (slack -10.1 ns with ripple adders, -1.57 ns
  with a parallel-prefix map, from a Yosys and OpenSTA estimate without wires). Fix: one
  three-operand sum through a carry-save stage and a single adder (+0.95 ns in the same
  estimate). The output sequence is unchanged, proved by induction in Yosys.
- **A missing compiled modulator hangs ngspice.** d_cosim waits forever when the file in
  sim_args does not exist. Fix: the loop bench compiles the modulator into its own run folder
  and checks the file before it starts ngspice.
- **A second d_cosim instance crashed ngspice.** The behavioural loop first had its divider as
  a Verilator model beside the Icarus modulator, and ngspice stopped with a segmentation fault
  at the first time step; either model alone ran. Fix: the behavioural loop used a fixed-ratio
  XSPICE divider, and all the logic that acts in one transistor run must sit in one d_cosim
  instance.
- **read_slang hides undriven nets.** A used variable with no driver reaches Yosys tied to x,
  synthesis folds it away, and ``check -assert`` passes. An incomplete ``always_comb`` arrives
  as a combinational loop, not as a latch. Fix: before synthesis the rtl target removes the x
  from case-statement multiplexers (``opt_expr -mux_undef``) and fails on any x tie-off that is
  left; after synthesis it runs ``check -assert -nolatches``. Four planted inputs must each fail.
- **The co-simulation wrapper could not load an enum state.** Assigning the sequencer's enum
  through the hierarchy needs a cast, and vvp stopped with "$cast() is not defined". Fix: the
  state is a 3-bit vector with named constants.
- **The 1% step cases at loop gain 2 ran the model away.** The bench swapped in a plant with
  new parameters while the detector's up output was on, and the new plant started idle, so
  the next feedback edge latched down for a whole reference period. Fix: the swap waits until
  just after a feedback edge's reset, and a case stops if the ring passes 4 GHz.
- **A relock that should fail locked anyway.** The model's control voltage has no rail, so a
  ring moved 15% during a reference loss relocked on the old band. Fix: that case also weakens
  the pump to 0.02 of nominal during the loss.
- **The modulator missed 7 ns after the clock tree.** In the stock flow the next-ratio adder
  after the carry chain, its decode and the hold multiplexer took 8.6 ns at ss_100C_1v60 (routed
  slack -1.71 ns). Fix: the codes of n_int - 1 to n_int + 2 come from n_int alone and the
  carries only select one (worst routed setup slack at ss now 0.195 ns). Yosys's
  ``equiv_induct`` proved the pins' sequence unchanged.
- **The divider controls missed 2.0 ns from the fb_clk port** (2.00 to 2.43 ns at the slow
  corner). A 0.8 ns tree, the kit's set flop for the bits that reset to 1 (1.1 to 1.3 ns from
  clock to Q, against 0.8 ns for the reset flop) and a 0.25 ns port buffer did not fit. Fix: the
  flops hold the code XOR its reset value, so all six are reset flops, and outputs have no port
  buffer (routed 1.77 ns).

Closing the loop
----------------

The loop was first closed on behavioural blocks (oscillator, detector and pump, and a
fixed-ratio divider) to prove the bench. The transistor blocks then went in together, with an
ideal filter, and the kit filter went in last. The swap was therefore made in two steps, not
one block at a time, and each block's own bench stood in for pinning a failure to one block.

- **The behavioural oscillator had no operating point.** Its phase integrator was a current
  into a capacitor, with no DC path. Fix: the current starts at time zero, and a large resistor
  holds the node at DC.
- **The behavioural loop started 3% off frequency.** With the fixed divider at 10 and the
  oscillator set for 10.3, the run showed a frequency step, not a phase step, and was still
  settling after 3 us. Fix: none needed on transistors, where the lock voltage comes from the
  ring measured at the same corner; the behavioural run only proved the bench.
- **The first transistor lock run took 47 CPU minutes.** ngspice cuts trtol to 1 when XSPICE
  devices are present, which doubled the time points and raised the rejected steps to a
  quarter. Fix: xtrtol=7 keeps the default tolerance (2128 in place of 4214 time points over
  40 ns, none rejected). The bank switches are merged into one device per bit, the pump's
  units are kit devices with m, and KLU solves the matrix.
- **The lock run stayed near 35 CPU minutes.** Every step is held at the 19 ps maximum, so the
  3 us run has about 162,000 time points at 4.3 Newton iterations each, and 77% of the time
  goes into loading the transistors. Neither a looser reltol, abstol and vntol nor the gear
  method changed the iteration count, and a 40 ps maximum step saved only 18%. The cost
  therefore follows the transistor count, and we cut it: the feedback divider from 220 to
  112, the kit buffers from buf_2 to buf_1, and the pump from 86 to 35 evaluations.
- **The loop bench ran out of time at ff.** Under ngbehavior=hsa, which the sign-off runs set,
  the operating point of every deck with vco_buf failed all gmin and source steps at ff. The
  buffer's input bias loop runs through its inverter chain and the duty integrator, and Newton
  found no point for it. ngspice then fell back to a transient operating point of 5 to 7
  minutes for each ring point, and the band search alone took most of the bench's 45 minutes.
  Fix: the ring decks start two ring stages, the buffer's input and its duty integrator from
  set levels near their operating point, and the loop deck starts the buffer's input low, so
  its ff operating point converged by source stepping in seconds. A gmin of 1e-10 cured only
  some points, and a low start on the input alone read the short ring runs 0.2% slow while the
  integrator settled. This was not robust for the whole loop at ff: source stepping
  converged at a start of 0.8397 V and failed at 0.8398 V. The next two notes give the fix.
- **No start voltage gave the whole loop an operating point at ff.** Fix: every loop run starts
  with uic. The static blocks (bias, pump, filter, V-to-I) take their node voltages from an
  operating point of those blocks alone with vctrl held at the start voltage, two ring stages
  and the divide-by-two start from set levels, and the buffer's slow nodes start from the
  free run. A sweep of five start voltages up to 30 mV above the lock point started every time.
- **Supply nodes started at 0 V under uic.** The logic supply, the reset source and the
  controls' buffers began the run unpowered. Fix: they get initial conditions too.
- **The co-simulated logic drove 0 at t = 0.** d_cosim gives 0 on every output until its first
  delay has passed, which dropped bias_en and pfd_rst at the start. Fix: each control passes
  a transparent XSPICE latch that holds its preset level for the first nanosecond.
- **A 1 ps bridge delay stopped the run.** With the co-simulation's delays at 1 ps, ngspice
  stopped with a time step behind an accepted event. Fix: the bridges carry the routed logic's
  estimated delays (200 ps clock insertion, 400 ps clock to Q), stated in the deck.
- **The lock run does not fit 30 CPU minutes on the new blocks.** With omel_ctrl in d_cosim and
  the held bank plates the rate fell, and the run projected 36 minutes at tt from its first
  0.3 us. Fix: the split that the specification allows. The run decides at 0.3 us from its
  own step rate; a split run goes on to 1.5 us on transistors for the lead and power, then
  runs the settling on a behavioural oscillator and dividers fitted to their benches, and ten
  reference cycles on transistors from the settled point, which count and correct.
- **The lock runs overshot by 26 to 34%, and ss did not settle by 3 us.** With the buffer's
  input started low in the ring decks, the lock voltage came out 22 to 25 mV high, so the lock
  run began with a frequency error as well as the phase step. Fix: the ring decks start near
  the buffer's operating point, and a free run measures the ring inside the loop. The lock run
  starts from the control voltage corrected by the measured Kvco, a correction of 0.02 to
  0.08% in frequency now.
- **Settling read from single cycles never settled.** The modulator swings the phase error by
  about 1 ns from cycle to cycle, so no single cycle stays within 100 ps of the final mean.
  Fix: settling and overshoot are read from a 10-cycle moving mean.
- **The loop bench refused every corner once the ring's supply node became a port.** The
  static operating point that starts the whole-loop runs holds the V-to-I without the ring, so
  vr floated at vdd there and the runs started from it. The ring then ran 4.7% fast for about
  400 ns at tt (1078 MHz against 1031 MHz from 240 ns on, band 8), and the loop bench stopped on
  its free-run check (clean-clone CI run of commit 02550af). Started at 0 V with the ring's
  own nodes it ran 1.6% slow and had not settled by 600 ns. Fix: vr starts at 0.75 of vdd,
  which gave 1031 MHz from 40 ns on, and the later runs take it from the first free run.

Output sequences
----------------

- **pump_en came back two feedback edges late after a reference loss.** The first ref_loss
  runs (tt) counted seven feedback edges from the first returning reference edge to pump_en
  rising, where the monitor's table gives five. The monitor's hold freezes the modulator, so
  the divider stays at one ratio (10 for a mean of 10.3) and fb_clk runs 2.5% fast through
  the loss. After the return, one feedback edge came 75 ps before its reference edge, that
  period held no edge and the run of four full periods started again. The logic was right.
  Fix: the bench applies the monitor's rules to the run's own reference and feedback edges
  and times each control from the feedback edge that calls for it.

- **Band search on transistors chose one band below the model at ss.** From enable with omel_ctrl
  co-simulated from reset, every trial counted 0.36 to 0.89% below the ring's settled frequency
  at that band and vmid, and at ss the last trial (band 3) read 249 against 250.7, so the search
  kept band 2 where the model kept band 3. tt and ff kept the model's bands 8 and 19 (startup
  bench, extracted ring, commit a092561). The trials were right and the model's side was not
  settled. The bench took the ring's frequency from cycles 4 to 12 of a run from its operating
  point, and over the first 0.3 us the off bank plates pump down from their operating point to
  about 1.0 V while the ring runs fast. Alone at ss and 0.85 V, band 3 read 252.32 counts over
  those cycles and 250.95 from 0.4 us on, band 2 263.09 against 261.92 and band 4 242.86 against
  241.64. Bands 7 to 9 read 0.30 to 0.40% fast at tt and bands 18 to 20 0.10 to 0.12% at ff
  (ring core with vco_buf, extracted ring, runs outside sign-off at commit 04b3657). The other
  suspects were measured and ruled out. The bench's time step (18.5 ps with xtrtol=7, against
  10 ps) moved the settled figure by 0.04%.
  When band 4 gave way to band 3, the plate of the bit turned off rose from 0 to 1.0 V in 0.3 us,
  and the ring ran up to 0.3% fast meanwhile, which adds about 0.1 count to a trial.
  Fix: the bench reads the ring alone from 0.4 to 0.7 us of its run, and it places each count
  window on the reference edges where the logic opens and closes it. The bench's window had
  been one reference cycle late, which is worth at most one edge. At ss the search now keeps
  band 2, the model's band, and every trial lies within 0.24% (one edge) of the settled count,
  with band 3 at 249 against 249.08 and band 2 at 260 against 259.89 (startup bench at ss,
  extracted ring, commit 1e8cb67, 53.4 CPU minutes). At tt it keeps band 8, the model's band,
  with every trial within 0.07% (commit 1e8cb67). The ring bench's tuning table is read the
  same way, so its frequencies are high by the same 0.1 to 0.55%.

- **The gate stayed open when preset came with the close.** On leaving LOCKED for band search
  (a commit more than 1.1% away, or a loss of lock), the sequencer clears gate_en and raises
  preset on one reference edge. preset set div2_quad at once, so q and qb stopped and i and ib
  swung only part way. The gate's synchroniser and retiming latches are dynamic and move only on
  full phase edges, so they kept the open state, and the i gate passed the partial swings of i
  at the oscillator rate. In the closing bench at tt (commit 7dee326's circuits) clk_0 ran on
  with pulses down to 9.2% of the period after a far commit and 3.2% after a loss of lock, with
  707 and 1237 crossings after the close and one output left high in each. The gate arrivals
  bench on the same gate failed all ten cases that it ran at tt (gate_en and preset together at
  three phases and two frequencies, and the stuck and stopped cases), with pulses down to 7.0%
  and 108 to 149 edges in each hold. No earlier bench moved from LOCKED to PRESET on transistors: the
  enable bench clears out_en with preset low, ratio_step keeps the band, and ref_loss goes to
  RELOCK. The logic bench checks gate_en itself, not the outputs.
  Fix: clock_gate takes preset. preset closes the gate through the synchroniser, as gate_en
  does, and the gate drives div2_quad's set itself, from an RC delay of 37 to 55 ns over the
  corners. That is well past the slowest close, about 2.6 output periods (6.2 ns). While the
  delayed set is high, every dynamic node of the gate is held at its closed level, which also
  closes the gate at the first start from idle, where the idle operating point had left
  sync2_q open at 1.66 V (it is now under 5 uV at tt, ss and ff, with every hold_n node at
  vdd). A release pfet clears the set within 0.75 ns when preset falls. The figures are from
  the gate arrivals bench at tt, ss and ff (schematic).
  An earlier run of the whole circuit with preset raised 30 ns after gate_en fell closed every
  output in its own low phase within two cycles, but an order set in the logic alone would leave
  the first start to the dynamic nodes, and the gate to whatever order its controls arrive in.

Loop model
----------

- **A parabola through three points misread the gain.** With the tuning table at 0.45, 0.85
  and 1.25 V the tt lock point read 129 MHz/V where a local fit gives 146. Fix: nine voltages
  and a cubic spline (144.9 MHz/V at 0.748 V).
- **scipy's quad tolerance swamped the jitter integrals.** Its default absolute bound
  (1.5e-8) is larger than these phase variances. It gave 111.5 fs for the 112 fs case. Fix:
  each integrand is divided by its own magnitude so the bound is relative, and the infinite
  tail is mapped onto (0, 1].
- **An ngspice let vector vanished after the next op.** Fix: each figure is printed straight
  after its own op.
- **The filter is not quite five elements.** The pump's followers load vctrl with a little
  more than a capacitance between 1 and 10 MHz. The fitted network misses the measured
  admittance by 1.5 to 3.2%, while vtune per ampere stays within 2.4% and 1 degree up to
  100 MHz. The fit accepts up to 5%.
- **The latched down pulse lands on C2 first.** In the model at tt with the first loop's pump
  (50 uA, 31 ns), vtune dips about 0.3 V for tens of ns before R1 shares the charge with C1;
  what remains is -19 to -35 mV over the corners.
- **With the first loop's pump the phase margin at ss was 54.0 degrees.** The crossover was
  1.63 MHz. The pump at 25 uA (21 uA at ss) brings it to 0.88 MHz and 64.9 degrees.
- **The tuning path cost phase margin once the model counted it.** From vtune to the ring
  current the former V-to-I had a 17 to 26 MHz pole and 12 to 16 ns of excess delay, which
  cost 6.5 to 9.6 degrees at the crossover, and the former filter then gave 51.9 degrees at ss
  against 55 (model bench, extracted ring). Fix: the model carries the path's pole and delay,
  read by an AC run in the model bench, and the loop is chosen with them (make choice): 32
  pump units, R1 22.8 kohm, C1 61.8 pF, R3 4.9 kohm and C3 7 um.
- **The model bench lost the tuning path when the V-to-I changed.** It read v(vbp), which no
  longer carries tuning, and its ring had no vr. Fix: the current from the V-to-I's vr into
  the ring's, through a zero-volt source.
- **The new tuning path's magnitude never falls.** The degeneration resistor's own capacitance
  holds it at 0.95 or more and lifts it to about 1.3 at 1 GHz, so no pole can be read from the
  magnitude. Fix: the pole is taken where the phase lags 45 degrees (12.96 MHz at ss and
  15.48 MHz at tt at the lock point, model bench on the tuning gain of 28).
- **A loop chosen for the least modulator noise stopped the model bench at ff.** With the
  tuning gain of 28 the choice moved to 48 pump units, R1 30 kohm (129 um), C1 50.9 pF and C3
  5 um, which gave 11.66 ps at ss (model bench at ss, extracted ring), but at ff the fitted
  filter missed the measured admittance by 6.6% at 100 MHz against the fit's 5%, so phase
  margin and relock were not measured there. Not kept: the design stays at 32 pump units, R1
  22.8 kohm and C3 7 um, whose fit holds at every corner. The long R1's own capacitance is
  the first suspect.
- **The logic bench's failing calibration case started to pass.** It scaled its oscillator so
  that band 0 ran at 0.92 of the target at the middle voltage. With Kvco/f at 0.21 to 0.23 per
  volt band 0 then reached 1030.7 MHz at 1.25 V against a 1030.0 MHz target. Fix: the case
  scales from band 0 at 1.25 V to 0.97 of the target, so calibration still cannot succeed.
- **The loop runs started the ring's bank plates at 0 V.** Nothing set them under ``uic``, so
  the transistor ring ran up to 0.7% fast and slowed over 0.5 to 1 us, through the whole step
  response (free_error_pct +0.42% at ss). The model has no such drift, and model_agreement read
  26.15% at tt and 39.73% at ss. Fix: a first free run of 0.8 us, whose end sets the plates.
- **A plate set to its mean beside an output started at a rail was knocked off by the first
  edge.** The drift came back at 0.15% for 0.5 us. Fix: each plate starts on its straight-line
  fit against its stage's output (slope 0.60 to 0.84), taken at that output's start level.
- **The model's lead left out the pump's pulse charge.** It gave 1515.8 ps against 1723 ps on
  transistors at tt, a steady gap of about 13% of the step once the drift was gone. Fix: the
  parameter pulse_charge, read by running the detector and pump on real edges at three lags
  (-2.62, -2.74 and -2.72 fC a cycle at tt, ss and ff), which enters the lead and is added at
  each detector reset. model_agreement is then 3.23, 3.77 and 3.19% at tt, ss and ff (loop
  bench, extracted ring, commit 921966d).
- **The time-domain model had no tuning path.** It cost about 2.6% of the step in the first
  cycles at tt. Fix: the ring follows vtune through one lag of 1/(2 pi pole) plus the excess
  delay (10.2, 12.3 and 9.5 ns at tt, ss and ff), a fourth state of the filter's modal form.

Noise estimate
--------------

- **The bias slopes read zero.** One port map served both the V-to-I and the ring, so the
  ring's vbn and vbp landed on the V-to-I's side of the offset sources and every run gave the
  same frequency. Fix: the ring has its own map (1.26 and -2.07 GHz/V at ss).
- **The kick run failed its step check at tt and ff.** The step was planned from the 50-step
  frequency, which read 0.04% slow. Fix: the kick run plans its step 2% finer.
- **Threshold shifts were below print resolution.** ``echo`` prints six digits, so a device's
  current change rounded to zero and the signs of 7 of 21 devices were lost. Fix: ``let`` and
  ``print`` with ``numdgt=12``.
- **Pump noise doubled when states were averaged without signs.** Bias-chain noise moves the
  up source and the offset sink together, and the lead sets their net charge to zero.
  Averaging the idle and up densities gave 7.9 pA/rtHz at ss, adding amplitudes with their
  signs 3.2 pA/rtHz.
- **The kick run at ff had one edge more than the unkicked run.** A kick moved the run's last
  edge past its end (1157 against 1156 edges, extracted ring). Fix: one unpaired edge at the
  end is dropped, and the edges that remain must still pair.
- **The V-to-I, not the ring, set the oscillator's noise.** With the first V-to-I, at ss and
  850 MHz, the ring gave -101.8 dBc/Hz at 1 MHz and the bias -87.4 dBc/Hz, from the 3/0.3 um
  vbn diode's flicker mirrored 1:16 into all three stages together and the weak-inversion
  reference branch.

Corner crossings
----------------

These come from the benches at the crossings of the corners' ranges (Corner crossings notes,
extracted ring where the bench holds it).

- **The divider miscounted with slow devices and low passives.** At ss devices, 105 C, 1.71 V and
  low R and C, the ring reaches 1607.6 MHz, and at 1688 MHz with the control 2.0 ns after fb_clk
  55 of 134 divisions were wrong. The likely cause is the control word arriving after the divider
  reads it, about 4 oscillator cycles after fb_clk less its setup. With the routed control at
  1.81 ns and the present ring (1660 MHz test clock) nothing is miscounted, so the divider was
  left as it is.
- **band_hold misses with slow devices and low passives.** On the filtered bias the drift at a
  fixed band and control voltage reaches 7.41% there, and band 15, a band in range, needs 0.378 V
  when chosen cold at 1.71 V and held hot at 1.89 V. Not fixed: it stands in signoff/pending.
- **The loop bench found no routed delays at a crossing.** The flow times the logic at tt, ss and
  ff. Fix: a crossing takes the delays of its own devices.
- **The quadrature search ran the ring 3.9% fast at ss, -40 C.** Its first run started from the
  static operating point, where the ring's supply node vr sits at vdd. Fix: that run starts vr at
  0.75 of vdd, as the loop bench does.
- **The pump's cascode bias stayed off after power-up.** Its pb and vcas nodes held each other
  off, at every corner and crossing, and at ff with high R and C a DC sweep of the idle pump
  landed in the same state (-30.1% of up/down mismatch). vcas now has its own copy of ibias
  (Detector, pump and bias).
