Design failures
===============

Each failure met while building the blocks and closing the loop, with its cause and the fix.
Every figure here is from a schematic run with estimated wire loads.

Oscillator
----------

- **A fingered device aborted the run.** w=6 nf=8 stopped ngspice with a negative u0. The
  kit's models pick their bin by total width and evaluate it at the finger width. Fix: nf only
  where a finger is 7 um or wider (checked to 0.3% against single fingers at all corners), and
  one wide finger elsewhere. The output buffer met the same trap with 1 um fingers (negative
  Pclm and Drout at ss) and now uses 2 um fingers or wider.
- **The first V-to-I railed.** Its pfet diode at L=0.5 had |Vt| near 1 V, so there was no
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
- **Open bottom plates creep.** With a bit off, its bottom plate floats, so band 0 rises about
  0.3% over 400 ns and the ring bench reads it about 0.3% low. Not fixed yet; a bleed
  resistor on each plate is the likely fix.

Detector, pump and bias
-----------------------

- **icp x R1 moved with temperature.** The textbook beta multiplier (a delta-Vgs over R) gave
  icp x R1 +16.5% at ss and -12% at ff, because its current times R rises with temperature.
  Fix: one transistor's Vgs held across six R1-sized segments, with that device near its
  zero-temperature-coefficient point, which holds icp x R1 within 1%.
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
- **The divide-by-two started stuck.** From a DC point both latches sat at the same level with
  i equal to ib. Fix: benches set the outputs apart with .ic.
- **The clock gate added 0.65% of duty.** Its rising edge was slow. Fix: a stronger pull-up in
  the phase inverter before the NOR, and retuned output buffer ratios.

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
  integrator settled. This is not yet robust for the whole loop at ff: source stepping
  converged at a start of 0.8397 V and failed at 0.8398 V, and neither set levels near the
  buffer's operating point nor a gmin of 1e-10 helped there. The loop deck now limits the
  transient fallback to 2 ns, so such a run fails in minutes, and the ff lock stays open.
- **The lock runs overshot by 26 to 34%, and ss did not settle by 3 us.** With the buffer's
  input started low in the ring decks, the lock voltage came out 22 to 25 mV high, so the lock
  run began with a frequency error as well as the phase step. Fix: the ring decks start near
  the buffer's operating point, and a free run measures the ring inside the loop. The lock run
  starts from the control voltage corrected by the measured Kvco, a correction of 0.02 to
  0.08% in frequency now.
- **Settling read from single cycles never settled.** The modulator swings the phase error by
  about 1 ns from cycle to cycle, so no single cycle stays within 100 ps of the final mean.
  Fix: settling and overshoot are read from a 10-cycle moving mean.
