# Omel

Omel is a fractional-N ring PLL for the clocking of a wide stacked-memory PHY on SKY130 at 1.8 V.
From a 100 MHz reference it makes four phases (0, 90, 180 and 270 degrees) at 425 to 575 MHz.
A three-stage current-starved ring runs at twice the output frequency, 850 to 1150 MHz, and a
static master-slave divide-by-two splits it into quadrature. The mean feedback ratio of 8.5 to
11.5 is set by a MASH 1-1 modulator, and a 5-bit capacitor bank on the ring is chosen by band
search. Supply is 1.71 to 1.89 V and temperature -40 to 105 C.

The pump carries a constant sinking offset of 15% of its current. In lock this holds the
feedback edge about 1.5 ns behind the reference, more than the modulator's swing of one
oscillator period either way, so every swing is taken by the up branch alone and up/down
mismatch cannot fold quantisation noise into the band.

```
 ref_clk ─▶ ref_buffer ─▶ pfd ─▶ charge_pump ─▶ loop_filter ─▶ vco_v2i ─▶ vco_ring ─▶ vco_buf
                           ▲        ▲ bias_ref                               ▲ band[4:0]   │ clk, clkb
                           │                                                               ├─▶ div2_quad ─▶ clock_gate ─▶ out_buffer x4 ─▶ clk_0/90/180/270
                           └──────── fb_clk ◀── fb_divider (4 x tspc23, 4 to 31) ◀─────────┘
                                                   ▲ div_p[3:0], div_ext[1:0]
                                             mash11 (SystemVerilog, clocked by fb_clk)
```

## Results

<!-- results table: written by doc/datasheet.py --readme from the run named below; do not edit -->
Sign-off run of 'omel' at commit 6417cb7: PASS.

| row | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|
| vco_low | at most 850 MHz | 550.4 | 421.4 | 746.4 | extracted ring | met |
| vco_high | at least 1150 MHz | 1479 | 1235 | 1830 | extracted ring | met |
| band_overlap | at least 10 % | 78.02 | 73.4 | 81.07 | extracted ring | met |
| quadrature | at most 5 deg | 0.03281 to 1.441 (3sigma of 20 samples) | 0.1233 to 1.804 (3sigma of 20 samples) | -0.05161 to 1.197 (3sigma of 20 samples) | extracted ring | met |
| pulse_enable | at least 40 % | 49.14 | 49.92 | 48.92 | extracted ring | met |
| pulse_ratio_step | at least 40 % | 48.55 | 49.34 | 48.37 | extracted ring | met |
| pulse_ref_loss | at least 40 % | 49.14 | 49.92 | 48.99 | extracted ring | met |
| relock | at most 20 us | 3.5 | 3.9 | 3.15 | model, extracted ring | met |
| phase_margin | at least 55 deg | 63.19 | 57.96 | 65.34 | model, extracted ring | met |
| jitter | at most 15 ps |  | 11.89 |  | model, extracted ring | met |
| jitter_stretch | at most 12 ps |  | 11.89 |  | model, extracted ring | met, stretch |
| ref_spur | at most -35 dBc |  | -54.79 |  | extracted ring | met |
| power | at most 70 mW | 5.391 |  |  | extracted ring | met |
| logic_power | at most 70 mW | 8.069 |  |  | RTL | met |
| lock_typical | at most 100 ps | 32.15 |  |  | extracted ring | met |
| lock | at most 100 ps | 32.15 | 30.64 | 27.24 | extracted ring | met |
| model_agreement | at most 20 % | 3.163 | 3.781 | 3.285 | extracted ring | met |
| logic_bench | at most 0 | 0 |  |  | RTL | met |
| logic_reset | at most 0 | 0 |  |  | RTL | met |
| logic_setup | at least 0 ns | 0.1948 |  |  | RTL | met |
| logic_hold | at least 0 ns | 0.1627 |  |  | RTL | met |
| logic_routing | at most 0 | 0 |  |  | RTL | met |
| divider_count | at most 0 | 0 | 0 | 0 | extracted ring | met |
| div2_start | at most 1000 ns | 10.92 to 10.95 (20 samples) | not measured | not measured | schematic | met |
| bias_start | at most 2 us | 0.6361 | 0.8314 | 0.4729 | schematic | met |
| pump_start | at least 0.9 | 1 | 1 | 1 | schematic | met |
| band_hold | at least 0 V | 0.0532 | 0.0357 | 0.1186 | extracted ring | met |
| pulse_closing | at least 40 % | 47.68 | 48.43 | 47.49 | extracted ring | met |
| closing_rules | at most 0 | 0 | 0 | 0 | extracted ring | met |
| gate_arrival_pulse | at least 40 % | 48.92 |  |  | schematic | met |
| gate_arrival_misses | at most 0 | 0 |  |  | schematic | met |
<!-- end of the results table -->

That run is the clean-clone CI run of commit 6417cb7 (84 min 38 s on eight cores). Every row was
met, its faults check caught all three of its planted faults, and signoff/vco_ring.toml also gave
SIGNOFF PASS in the same CI run. div2_start and the gate arrival rows are judged at tt only. The
open items of `signoff/pending` are parts and plan figures, which the verdict does not judge.

The datasheet, [`doc/datasheet.rst`](doc/datasheet.rst), gives the pins, registers and start-up
sequence, and every row over the corners from one whole sign-off run. `make datasheet RUN=FOLDER
COMMIT=HASH` writes it again from the folder of a run, and the file names its run at the top.

The ring (vco_ring) is drawn, and every bench simulates it from its extracted layout: Magic's
capacitance, with the parallel fingers that Magic writes one by one merged into one instance
each. Every other block is its schematic with estimated wire loads. Each figure names its run,
and "extracted ring" marks those that the drawn ring bears on. "loop", "model", "pump", "ring",
"band_hold", "quadrature", "enable", "ratio_step", "ref_loss", "closing" and "gate_arrivals" are `signoff sim signoff/omel.toml
BENCH --corner C`, and "startup" the same with `signoff/sequences/omel_sequences.toml`, on this
commit's circuits unless a commit is named, run one bench a corner with up to
twenty ngspice runs sharing the machine's eight cores, so CPU times include that sharing. Limits marked (plan) are budgets of the
architecture, not rows of the specification.

### Ring layout

`layout/vco_ring.tcl` draws the ring in Magic from the kit's device generators. The three stages
are equal tiles in a row, each with its inverter, five band switches and holds, and its bank of
31 MiM units on a grid above. The stage nets run as three 0.5 um metal4 tracks on a 3 um pitch
across the whole row, so every stage drives the same wire, and the ring's current source is one
row of 76 fingers under the tiles. `signoff run signoff/vco_ring.toml` signs the block off on
its own.

The ring's supply node vr is a port, so that the V-to-I can feed its tuning current (up to about 0.5
mA) straight into it. Its pin is a 2.8 um met2 strap at the left edge, joined to a met1 pad under the
rail by an array of via1 cuts. Each stage takes its share of the source current up its own 3 um met3
riser, which lands under the stage's pfet on a met2 plate over the pfet's sources, so the 0.8 um met1
rail carries only the difference between stages. The source's 38 drains reach a 3.2 um met2 bar
through nine via1 cuts each, and stage 0's riser reaches that bar through a met3 extension.

We size this path to half of a density estimate: 0.65 mA/um for met1 and met2, 1.5 mA/um for met3,
0.07 mA a via1 cut and 0.11 mA a via2 cut. That is about a quarter of the Tj = 90 C averages in the
kit's technology LEF (2.8 and 6.8 mA/um, 0.29 and 0.48 mA a cut), which leaves room for 105 C.
`layout/vr_path.py` splits the current over the drawn path with the kit's sheet and cut resistances.
At 1.7 mA, the ring's current at the top of band 31 at ff, its busiest pieces are these (the pin
strap with 0.5 mA of tuning current and 1.2 mA from the source).

| piece | width or cuts | current | density | half the estimate |
|---|---|---|---|---|
| drain bar, met2 | 3.21 um | 0.60 mA | 0.19 mA/um | 0.325 mA/um |
| riser, met3 | 3 um | 0.61 mA | 0.20 mA/um | 0.75 mA/um |
| plate on a pfet's sources, met2 | 2.24 um | 0.57 mA | 0.25 mA/um | 0.325 mA/um |
| pin strap, met2 | 2.8 um | 0.50 mA | 0.18 mA/um | 0.325 mA/um |
| vr rail, met1 | 0.8 um | 0.04 mA | 0.06 mA/um | 0.325 mA/um |
| each end of a riser, via2 | 42 to 105 | 0.61 mA | 0.015 mA a cut | 0.055 mA a cut |
| rail landing, via1 | 80 or 160 | 0.04 mA | under 0.001 mA a cut | 0.035 mA a cut |
| middle source of a pfet, via1 | 10 | 0.28 mA | 0.028 mA a cut | 0.035 mA a cut |
| each drain of the source, via1 | 9 | 0.045 mA | 0.005 mA a cut | 0.035 mA a cut |

At 1.9 mA, the whole core's current at ff, the worst piece reaches 0.91 of half the estimate. The
inverters' own wiring is not sized to the estimate. It carries a stage's 0.57 mA in pulses, on the
devices' 0.23 to 0.32 um stripes and on the 0.3 um met3 output riser, and widening it would load the
stage nets.

| figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| DRC, KLayout deck and Magic's full rules | no error | no error | | | vco_ring.toml |
| LVS | match | 135 devices and 11 ports match | | | vco_ring.toml |
| area, wiring capacitance | | 11324 um2, 1003 fF | | | vco_ring.toml |
| smallest band overlap, drawn ring (`band_overlap_drawn`) | 10% | 73.5% | 68.0% | 77.5% | ring, extracted ring |
| planted slip, a bank unit without its top-plate via (`bank_plate_open`) | caught | caught by LVS | | | vco_ring.toml faults |

The drawn ring first ran at 0.76 of its schematic. Each stage node carried about 90 fF of wiring
and the bank's low bits lost weight to their bottom-plate wiring. The tracks were spread, xn went
to Lmin, and the low bits' units grew (`doc/failures.rst`, ring layout).

![Drawn ring](doc/vco_ring_layout.png)

### Lock on transistors

The loop bench starts the whole transistor loop from the lock point with a 2 ns phase step, the
modulator at a mean ratio of 10.3 and omel_ctrl co-simulated in its locked state. A first free
run of 0.8 us sets the ring's bank plates, each on its line against its stage's output, since
plates started at 0 V slowed the ring by 0.2 to 0.4% through the step response. The lock run
then goes on for 3 us on transistors, and none projected past 30 CPU minutes, so none took the
split. The model is held to the same step with the same modulator sequence, cycle by cycle.

| figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lock error (`lock_typical`, `lock`) | 100 ps | 31.98 ps | 30.66 ps | 27.33 ps | loop |
| model against transistors (`model_agreement`) | 20% | 3.16% | 3.79% | 3.23% | loop |
| power in lock, four outputs into 100 fF (`power`) | 70 mW | 5.39 mW | 4.64 mW | 6.25 mW | loop |
| IP power, the loop's plus the routed logic's (goal `ip_power_mw`) | 70 mW | 13.46 mW | | | loop and flow (8.07 mW) |
| settling of the 10-cycle mean to within 100 ps, overshoot | | 1.45 us, 10.3% | 1.25 us, 11.9% | 1.31 us, 7.7% | loop |
| lead in lock, vctrl in lock | 1.5 ns (plan) | 1.72 ns, 0.859 V | 1.72 ns, 0.799 V | 1.76 ns, 0.848 V | loop |
| band chosen, Kvco at the lock point | | 8, 228.5 MHz/V (0.222/V) | 2, 219.8 MHz/V (0.213/V) | 18, 236.2 MHz/V (0.229/V) | loop |
| icp up / down, offset | | 12.60 / 12.66 uA, 1.91 uA | 12.76 / 12.80 uA, 1.93 uA | 12.43 / 12.51 uA, 1.89 uA | loop |
| time points and CPU minutes of the lock run, whole bench | 30 (a run) | 173,279, 18.0, 22.5 | 162,764, 16.9, 20.8 | 183,611, 19.5, 25.4 | loop |

The table comes from the clean-clone CI run of commit a6ec6bd (extracted ring).

### Loop model

The model bench measures every block at the corner and runs the loop model on those figures. The
figures below come from the model bench on commit 72bfa36 (extracted ring, other blocks schematic),
with the pump at 32 units and the filter of the loop choice below. The ff column comes from the
sign-off run.

| figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| phase margin, worst band and gain end (`phase_margin`) | 55 deg | 63.19 deg | 57.96 deg (band 31) | | model |
| crossover and closed-loop 3 dB at the top of the gain spread | | | 1.10, 1.95 MHz | | model |
| tuning path: pole, excess delay | | | 12.96 MHz, 0 | | model bench, AC run |
| relock after a 100 us reference absence (`relock`) | 20 us | 3.6 us | 4.04 us | | model |
| integrated jitter, 10 kHz to 50 MHz (`jitter`, `jitter_stretch`) | 15 ps, goal 12 ps, at ss | | 11.89 ps | | model |
| icp, Kvco/f at the lock point | | 12.6 uA, 0.2224 per volt | 12.76 uA, 0.2136 per volt | | model bench |

The jitter rows are judged at ss only, so the model bench makes its noise estimate there and
prints no jitter figure at tt or ff. The jitter figures are estimates from simulated sensitivities
and device noise. At ss the worst fraction is 8.65625. The split there is given below, on the former
bias with the earlier loop choice (model bench at ss on commit 3636b6d) and on the filtered fixed
current with a tuning mirror of gain 28 and the kept loop (model bench at ss on commit 72bfa36).

| source | former bias | filtered bias, gain 28 |
|---|---|---|
| oscillator's bias path | 69.1 ps | 7.48 ps |
| modulator (worst fraction) | 7.7 ps | 8.47 ps |
| ring's own devices | 4.7 ps | 2.68 ps |
| pump | 2.2 ps | 2.27 ps |
| R1 | 1.0 ps | 1.01 ps |
| R3 | 0.5 ps | 0.51 ps |
| total | 69.7 ps | 11.89 ps |

The noise estimate at ss and 850 MHz (`make noise NOISE_MHZ=850`, schematic ring) names the largest
devices at 1 MHz. On the former bias the oscillator gave -75.97 dBc/Hz, and on the filtered bias
with the tuning mirror of gain 28 it gives -95.97 dBc/Hz (bias -96.82, ring -103.46).

| rank | former bias | share | filtered bias, gain 28 | share |
|---|---|---|---|---|
| 1 | xv2i.xfixed_in | 40.4% | xv2i.xfold | 68.1% |
| 2 | xbias.xvco_feed | 20.1% | xv2i.xrtune | 14.4% |
| 3 | xbias.xout_vco | 14.0% | xv2i.xrfilter | 6.4% |
| 4 | xv2i.xfixed | 6.8% | xv2i.xtune | 2.5% |
| 5 | xbias.xsense | 3.6% | xv2i.xtsrc | 2.5% |
| 6 | xv2i.xdiode | 2.4% | xv2i.xstarve | 1.7% |
| 7 | xv2i.xsink_in | 2.3% | xv2i.xfixed_in | 1.5% |
| 8 | xbias.xgain | 1.6% | xbias.xvco_feed | 0.75% |
| 9 | xbias.xvco_load | 1.3% | xv2i.xrvbn | 0.7% |
| 10 | xv2i.xsink | 1.2% | xbias.xout_vco | 0.5% |

We measure the tuning path in an AC run of bias_ref, vco_v2i and the ring at its balance point, from
vtune to the tuning current, read in a zero-volt source between the V-to-I's vr and the ring's vr, at
the band and control voltage of the lock point. The model takes it as a real pole and an excess
delay, which is the phase lag at 0.5 to 2 MHz that the pole leaves. Where the magnitude falls
through 5 to 25%, the pole is read there. On the present V-to-I it never does, because the
res_high_po's own capacitance lifts the magnitude again above the pole (at ss it dips to 0.95 near
40 MHz and reaches 1.3 at 1 GHz), so the pole is taken as the single pole that lags 45 degrees where
the path does. That pole lags slightly more than the path near the crossover, so the delay reads
zero. Both enter the loop gain, the phase margin, the step response and the jitter transfers. The
time-domain model (relock, the logic bench and the comparison with the loop bench) does not carry
them yet.

| corner | band, vtune | tuning pole | delay | ring current |
|---|---|---|---|---|
| tt | 8, 0.854 V | 15.5 MHz | 0 | 0.73 mA |
| ss | 2, 0.801 V | 13.0 MHz | 0 | 0.61 mA |
| ff | 18, 0.837 V | 16.5 MHz | 0 | 1.05 mA |

These come from the model bench runs on commit d02827a (tt, ss) and the blocks-only runs of
`make choice` on commit ccc4ac6 (ff), all with the extracted ring. Those commits have this
commit's V-to-I and ring, and the lock point does not depend on the pump or the filter.

#### Loop choice

`make choice` runs the model bench at tt, ss and ff without its noise estimate, then
`omel/choice.py` on the runs. The choice scales each measured value to a candidate design: icp with
the count of xnb (icp = 40 ibias / m, in steps of eight units so that each xnb_cas keeps eight), R1 and
R3 with their length, C1 with its number of 30 um tiles and C3 with its side. It keeps the designs
whose crossover at the top of the ss gain spread lies within 5% of 1.0 MHz, whose phase margin is
57 deg or more at both gain ends of every band at every corner, and whose MIM area stays within
33,000 um2. Among those it takes the lowest jitter from the modulator (at the 14 fractions that the
present loop finds worst) and the thermal noise of R1 and R3 at ss. The chosen design is then
checked over every band and the whole 1/256 fraction scan. When the V-to-I changes, the same
command gives a new choice from the new tuning tables and tuning path. `CHOICE_RUNS` names earlier
model or ring bench runs instead (a ring run's tuning table replaces the model bench's at its
corner).

The table below comes from the blocks-only model bench runs at tt, ss and ff on commit ccc4ac6,
with the tuning mirror of gain 28. These are the model's figures.

| design | worst margin tt, ss, ff | top crossover at ss | closed-loop 3 dB at ss | modulator at ss | MIM |
|---|---|---|---|---|---|
| kept: xnb 32, R1 22.8 kohm, C1 61.8 pF, R3 4.9 kohm, C3 0.1 pF | 63.2, 58.0, 65.3 deg | 1.10 MHz | 1.95 MHz | 8.5 ps | 31,241 um2 |
| chosen on gain 28: xnb 48, R1 30.0 kohm, C1 50.9 pF, R3 4.9 kohm, C3 0.05 pF | 62.2, 57.0, 64.4 deg | 0.95 MHz | 1.67 MHz | 6.9 ps | 25,817 um2 |

Resistances and capacitances are typical values, and C3 is the MIM device beside the V-to-I's
gate. The second row is what `make choice` gives on the present V-to-I. Its filter did not fit the
measured admittance at ff (6.6% at 100 MHz against the fit's 5%), so the model bench stopped there,
and the design keeps the first row, chosen on the former V-to-I, which meets 57 deg at every corner
and 15 ps at ss. The first row's crossover at ss is 10% above the choice's target of 1.0 MHz.

### Quadrature over mismatch

div2_quad is two equal static latches, equal in keepers and loads on q and qb, i and ib. Equal
latches would keep a state with i equal to ib, so preset, which the sequencer holds from IDLE
through band search while the output gate is closed, sets both latches (i and q high), and each
set device has an off twin on the other output. vco_buf drives div2_quad alone on clk and clkb,
and the divider's first TSPC cell from its own output clk_div, with a loaded twin on the other
side, since that cell's input load changes with its state and put the falling edges of clk and
clkb 7 to 9 ps apart. The latches' clocked devices, clock_gate's path and out_buffer are sized
for matching where a sensitivity run at ss put the mismatch.

The quadrature bench runs the ring bench's oscillator core (bias_ref, vco_v2i, vco_ring and
vco_buf) into div2_quad, with the divider's first tspc23 cell on clk_div, the clock_gate held
open and four out_buffer instances into 100 fF. preset is held over the ring's first four
cycles, as in the IP, and the latches start in its set state. Each of the row's 20 mismatch
samples runs at the band and vtune that the corner's nominal run gives for 850 and 1150 MHz, and
measures the four outputs over six output cycles at 100 steps an oscillator cycle. Its figure
is the largest departure of adjacent phases from 90 degrees, on rising and falling edges, over
both bands. The row judges the mean plus 3 sigma of that figure.

The nominal points are design data in `omel/quadrature_points.json`, which `make
quadrature_points` writes. The target runs the bench without mismatch at tt, ss and ff on the
extracted ring, with `OMEL_QUADRATURE_SEARCH=1`. There the bench makes the logic's band search on
the ring alone at vmid, sets vtune on the ring alone, and then moves vtune until the whole
circuit's measured run lies within 0.5% of its target. Its first run starts the ring's supply
node vr at 0.75 of vdd, since the static operating point leaves it at vdd and the ring ran 3.9%
fast from there at ss, -40 C. The table keeps the nominal duty-loop balance and slow-node
voltages, from which every sample's first run starts, and a SHA-256 stamp of the sources that
set the ring's frequency (the bias_ref, vco_v2i, vco_ring and vco_buf schematics,
`layout/vco_ring.tcl` and `layout/merge_fingers.py`). When the stamp does not match the checkout,
every sample fails with a message that names the target. The committed points come from `make
quadrature_points` at commit a6ec6bd (extracted ring), about 1.5 CPU minutes a corner.

| corner | 425 MHz out | 575 MHz out |
|---|---|---|
| tt | band 15 at 0.8551 V | band 5 at 0.9293 V |
| ss | band 7 at 0.8319 V | band 0 at 0.9012 V |
| ff | band 28 at 0.8539 V | band 14 at 0.8950 V |

vco_buf's duty loop rings for over 400 ns after any start, far longer than a sample can run.
The bench therefore holds the loop's integrator output (ctl) with a source at the loop's own
equilibrium, found by short runs and a secant on the clk and clkb averages. When ngspice's
operating point fails and its transient start leaves bias_ref, vr, vbn or vbp off, the run is
repeated with those nodes forced.

| figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| largest departure from 90 deg, mean + 3 sigma (`quadrature`) | 5 deg | 1.81 deg | 2.32 deg | 1.51 deg | quadrature, extracted ring |
| samples that gave figures, of 20 | | 20 | 20 | 20 | quadrature |
| the same figure, mean of the samples | | 0.77 deg | 1.00 deg | 0.61 deg | quadrature |
| largest systematic part (mean signed departure of one pair) | 0.8 deg (plan) | -0.33 deg | -0.33 deg | -0.33 deg | quadrature |
| largest 3 sigma of one pair | 2.5 deg (plan) | 1.56 deg | 2.09 deg | 1.20 deg | quadrature |
| vco_buf crossing duty (clk against clkb), 3 sigma range | 50 +/- 0.7% (plan) | within 49.7 to 50.2% | | | quadrature, every corner |
| CPU minutes of the 20 samples | | 20.4 | 19.4 | 27.7 | quadrature |

The table comes from `signoff sim signoff/omel.toml quadrature --corner C` with the row's own
seeds on the extracted ring at commit f18faa0, three samples at a time. The former divider, with
keepers of 1:2 and the divider's first cell on clk, gave 4.61, 7.49 and 2.76 deg in the
clean-clone CI run of commit a092561. vco_buf's single-ended clk and clkb duty at mid-rail spans
49.2 to 50.9% at 3 sigma, past its 0.7% share at ff, where edges rise faster than they fall at
-40 C, while the crossing duty that its loop holds stays within 0.3% (`vco_buf_duty_share` in
`signoff/pending`). The results table at the top gives the same row from the CI run, and the
plot below comes from that run's samples (clean-clone CI run of commit a6ec6bd).

![Quadrature over mismatch](doc/quadrature_mismatch.png)

### Output sequences

The enable, ratio_step, ref_loss and closing benches run the whole transistor loop from the
corner's lock point with omel_ctrl co-simulated in its locked state, and register writes, a
reference gap or a reference step scheduled in the run. closing leaves lock for band search
twice, by a commit 2% from the searched ratio and by a loss of lock, where gate_en falls and
preset rises on the same reference edge. Each prints the shortest high or low time of the four outputs as a share
of the output period, over the run while the outputs are enabled (a held low time is left out).
The Output sequences note in `doc/` describes the sequences, the measurement and the rules for
pump_en and the phase order.

| figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| shortest high or low time, out_en low and high (`pulse_enable`) | 40% | 49.14% | 49.92% | 48.95% | enable, extracted ring |
| the same through 1% ratio steps up and down (`pulse_ratio_step`) | 40% | 48.55% | 49.34% | 48.37% | ratio_step, extracted ring |
| the same through a 1 us reference loss, worse of held high and low (`pulse_ref_loss`) | 40% | 49.14% | 49.92% | 48.99% | ref_loss, extracted ring |
| phase order errors, pump_en low where it must be high | 0 | 0, 0 ns | 0, 0 ns | 0, 0 ns | all three |
| CPU minutes of the bench (bench_cpu_min) | | 6.5, 11.8, 17.6 | 6.0, 10.6, 17.0 | 7.0, 13.1, 20.8 | enable, ratio_step, ref_loss |

The table comes from the clean-clone CI run of commit a6ec6bd. The closing bench came later, and
its figures are from `signoff sim` at each corner on this revision's circuits:

| figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| shortest high or low time, far commit and loss of lock into band search (`pulse_closing`) | 40% | 47.68% | 48.43% | 47.49% | closing, extracted ring |
| late crossings, outputs high at the end, order errors (`closing_rules`) | 0 | 0 | 0 | 0 | closing |
| latest output stop after gate_en falls | 4 periods | 2.04 | 2.40 | 2.05 | closing |
| CPU minutes of the bench | | 14.7 | 14.0 | 14.5 | closing |

The sign-off run measures the four benches at tt, ss and ff, so CI judges the pulse rows.

preset reaches clock_gate as well as the filter and the V-to-I. It closes the gate through the
synchroniser, and the gate sets div2_quad from an RC delay of 37 to 55 ns, after every output has
stopped in its own low phase, and holds its own dynamic nodes closed while that set is high. The
gate arrivals bench drives the gate and the divider from a clock source and closes the gate with
every order of gate_en and preset, at three phases and two frequencies, then reopens it:

| figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| shortest high or low time (`gate_arrival_pulse`, tt in CI) | 40% | 48.92% | 49.81% | 48.66% | gate_arrivals, schematic |
| cases that break a rule (`gate_arrival_misses`, tt in CI) | 0 | 0 | 0 | 0 | gate_arrivals |
| set after preset | 25 ns | 46.0 ns | 55.0 ns | 36.7 ns | gate_arrivals |
| latest output stop after the close | 4 periods | 2.62 | 2.53 | 2.56 | gate_arrivals |
| CPU minutes of the bench | | 11.0 | 9.6 | 11.3 | gate_arrivals |

The Output sequences note in `doc/` gives the cases and rules of both benches.

The ref_loss runs end 0.3 us after the return, before relock reopens the gate, because a
transistor run is capped at 2.5 us; the gate's opening is run in the enable bench
(`signoff/pending`, ref_loss_reopen).

![Output enable at tt](doc/sequence_enable.png)

![Ratio steps at tt](doc/sequence_ratio_step.png)

![Reference loss at tt](doc/sequence_ref_loss.png)

![Far commit and loss of lock at tt](doc/sequence_closing.png)

### Blocks

| figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lowest oscillator frequency (`vco_low`) | 850 MHz | 561.0 MHz | 430.4 MHz | 762.0 MHz | ring, extracted ring (`signoff run` of vco_ring.toml at 33d4fdb) |
| highest oscillator frequency (`vco_high`) | 1150 MHz | 1484.2 MHz | 1242.3 MHz | 1843.9 MHz | ring, extracted ring (`signoff run` of vco_ring.toml at 33d4fdb) |
| smallest band overlap (`band_overlap`, `band_overlap_drawn`) | 10% | 73.5% | 68.0% | 77.5% | ring, extracted ring (`signoff run` of vco_ring.toml at 33d4fdb) |
| largest band step | 5% (plan) | 4.07% | 4.71% | 3.53% | ring, extracted ring (`signoff run` of vco_ring.toml at 33d4fdb) |
| Kvco/f over every band's lock window | 0.16 to 0.20 per volt (plan) | 0.169 to 0.194 | 0.166 to 0.189 | 0.164 to 0.202 | ring, extracted ring (`signoff run` of vco_ring.toml at 33d4fdb) |
| band held over 1.71 to 1.89 V and -40 to 105 C (`band_hold`) | margin 0 V or more | 0.027 V | 0.004 V | 0.023 V | band_hold, an extracted ring drawn before 33d4fdb |
| control voltage that the held band needs, lowest and highest | 0.45 to 1.25 V | 0.477, 1.199 V | 0.454, 1.233 V | 0.515, 1.227 V | band_hold, an extracted ring drawn before 33d4fdb |
| drift at a fixed band and control voltage over supply and temperature | 2% (plan) | 4.6% | 5.0% | 4.0% | band_hold, an extracted ring drawn before 33d4fdb |
| reference spur at the ring, at the outputs (`ref_spur`) | -35 dBc at ss | | -56.0 dBc, -62.0 dBc | | pump, extracted ring, commit 5b1b3e3 |
| pump mismatch, off leakage at 0.45 and 1.25 V | | | -1.08%, 17 pA and -15 pA | | pump, extracted ring, commit 5b1b3e3 |
| latest start of bias_ref's two outputs after a 1 ns, 10 us or 100 us supply ramp or a late enable (`bias_start`) | 2 us | 0.64 us | 0.83 us | 0.47 us | bias_start, schematic |
| pump bias 10 us after a supply ramp or a late enable, smallest share of its operating point (`pump_start`) | 0.9 or more | 1.000 | 1.000 | 1.000 | pump_start, schematic |
| miscounted divisions (`divider_count`) | 0 | 0 | 0 | 0 | divider, extracted ring, with the routed control delays (clean-clone CI run of commit 44dfa6a) |
| time until the quadrature is right from i = ib, 20 samples (`div2_start`) | | 1.31 ns | 2.02 ns | 1.11 ns | div2_start, an earlier run on the same divider (the bench has no ring) |
| logic bench: checks, failures (`logic_bench`) | 0 failures | 370, 0 | | | logic, this revision's run with the new modulator |
| outputs unknown after reset (`logic_reset`) | 0 | 0 | | | logic, this revision's run with the new modulator |
| worst setup and hold slack of the routed logic, both flow corners (`logic_setup`, `logic_hold`) | 0 ns or more | 0.195, 0.163 ns | | | flow, this revision's `make flow` (ss_100C_1v60 and ff_n40C_1v95, 5% derate) |
| routing violations (`logic_routing`) | 0 | 0 | | | flow, the same run |
| routed logic power (`logic_power`) | 70 mW | 8.07 mW | | | flow, the same run (OpenSTA, activity in doc/flow.rst) |
| fb_clk to the latest divider control, routed | 2.0 ns at ss | 0.95 ns | 1.77 ns | 0.64 ns | flow, the same run |

![Lock transient at tt](doc/lock_transient.png)

![Phase noise by source at ss](doc/phase_noise.png)

![Tuning curves at tt](doc/tuning_curves.png)

![Pump ripple at ss](doc/pump_ripple.png)

The plots are generated: `make loop` writes the settling run's lock transient at tt,
`make phase_noise` the phase noise by source at ss, `make ring` the tuning curves at tt and
`make pump` the pump's ripple at ss, `make quadrature` the spacing and duty over mismatch, and
`make sequences` the four output sequences at tt. Every other row of the specification is open and stands in
`signoff/pending` with its reason.

## Using it

Two commands do all the set-up on a fresh machine with the tools of the design kit image
(ngspice 45, Icarus Verilog, Yosys, Magic, Netgen, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, KLayout's Python module in `$PYTHON_EXE`, the sky130A PDK under `$PDK_ROOT`, and
`signoff`):

```
bash .ci/run                                  # installs the Python packages, builds and passes the tests
make loop                                     # the closed loop at typical: prints the lock figures, writes doc/lock_transient.png
```

The test command is `make check`. It runs the project's own tests (`pytest`, with cocotb
benches of the modulator and omel_ctrl on Icarus, after the RTL is built and synthesised in
Yosys), draws and extracts the ring (`make layout`), and then runs `signoff run` on every
configuration in `signoff/`: `omel.toml` for the whole IP and `vco_ring.toml` for the drawn ring. The other targets need the
virtual environment that `.ci/run` makes, and each runs one bench:

| target | bench and corner |
|---|---|
| `make loop` | the whole loop at tt, with the plot of its lock transient |
| `make loop85` | the same loop at a mean ratio of 8.5, where the divider moves between ratios 7 and 10 |
| `make ring` | every band over the control window at tt, with the tuning curves |
| `make datasheet` | `doc/datasheet.rst` and its plots from a whole sign-off run (`RUN`, `COMMIT`) |
| `make band_hold` | a band held over supply and temperature, at tt, ss and ff |
| `make bias_start` | bias_ref from slow and fast supply ramps and a late enable, at tt, ss and ff |
| `make pump` | detector, pump and filter in lock at ss: spur, mismatch and leakage, with the ripple plot |
| `make nominal` | the model bench at tt, which writes the loop parameters that the logic bench uses (`omel/nominal_tt.json`) |
| `make phase_noise` | the model bench at ss, with the plot of phase noise by source |
| `make choice` | model bench block figures at tt, ss and ff (`CHOICE_CORNERS`), then the pump's unit count and the filter chosen by the loop model (`CHOICE_RUNS` chooses from earlier runs alone) |
| `make noise` | the noise estimate alone at one lock point (`NOISE_CORNER`, `NOISE_MHZ`) |
| `make quadrature` | the quadrature row's 20 samples at tt, ss and ff, with the systematic and mismatch parts and their plot |
| `make quadrature_points` | the quadrature bench's nominal search at tt, ss and ff, which writes the band and vtune that the samples run at (`omel/quadrature_points.json`) |
| `make crossings` | each block's shortest bench at the four crossings of the corners' ranges, outside CI, with a table of figures, rows and CPU minutes in `build/crossings/table.md` (Corner crossings notes) |
| `make sequences` | the enable, ratio_step, ref_loss and closing benches at tt (`SEQUENCE_CORNERS`), outside CI, with their plots (`make -j4` runs them side by side) |
| `make gate_arrivals` | the gate arrivals bench at tt, ss and ff (CI runs tt) |
| `make layout` | the ring drawn by Magic from `layout/vco_ring.tcl`, and its extracted netlist with the fingers merged |
| `make layout_plot` | the plot of the drawn ring, `doc/vco_ring_layout.png` |
| `make flow` | omel_ctrl through the stock OpenROAD flow on sky130hd and OpenSTA at ss, tt and ff, which writes `omel/control_delays.json` |

## Sign-off

`signoff` is a tool the project needs. It is installed on the machine and is not part of this
repository. `signoff run signoff/omel.toml` judges every row of the specification at the
typical, slow and fast corners; its last line is the verdict, and only SIGNOFF PASS is signed
off. While rows stay open the verdict is SIGNOFF OPEN, and `signoff/pending` lists each open
row with its reason. `make check` prints that list.
`signoff run signoff/vco_ring.toml` signs off the drawn ring on its own: DRC in the kit's KLayout
deck and Magic's full rules, LVS, extraction and `band_overlap_drawn` at tt, ss and ff, with the
planted layout fault `bank_plate_open` that LVS must catch.

Once every row has run, `signoff run signoff/omel.toml` plants each fault of that configuration
in a copy of the project, one after another, and reruns the fault's row at every corner of the
row. Each fault must fail its row, and each patch under `signoff/faults/` begins by saying that
it is a deliberate test bug. In the clean-clone CI run of commit a6ec6bd the faults check caught
all three in 879 s:

| planted fault | slip | row that must fail | with the fault (CI run of commit a6ec6bd) |
|---|---|---|---|
| `monitor_toggle_capture` | the reference monitor captures reference edges with a toggle in place of a Gray count | `logic_bench` | 177 failed checks |
| `loop_filter_short_zero` | R1 drawn 24.4 um long, a quarter of its length | `phase_margin` | 36.46, 43.19 and 28.93 deg at tt, ss and ff, model bench |
| `div2_slave_clock_swap` | div2_quad's slave latch takes clk and clkb in the master's order | `div2_start` | 1018.8 ns in all 20 samples at tt |

### CPU minutes by bench

Each command bench prints bench_cpu_min, its own CPU time and that of the simulations it waited
for (the flow prints cpu_minutes). The clean-clone CI run of commit 6417cb7 took 84 min 38 s of
wall time on eight cores, 64 minutes of it in the rows and 17 in the faults.

| bench | tt | ss | ff |
|---|---|---|---|
| ring | 5.3 | 5.0 | 5.9 |
| band_hold | 18.2 | 17.0 | 18.5 |
| model | 11.7 | 16.6 | 14.0 |
| loop | 25.5 | 23.6 | 27.5 |
| enable | 7.3 | 6.7 | 8.2 |
| ratio_step | 13.4 | 11.7 | 14.8 |
| ref_loss | 20.9 | 19.5 | 23.9 |
| closing | 14.6 | 13.5 | 15.3 |
| quadrature, 20 samples | 19.7 | 16.6 | 27.7 |
| divider | 4.3 | 4.3 | 4.5 |
| pump | | 1.2 | |
| div2_start, 20 samples | 6.7 | | |
| gate_arrivals | 10.2 | | |
| flow | 11.0 | | |
| logic | 2.2 | | |

bias_start and pump_start are ngspice decks with no command of their own, so they print no CPU
time.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, with the reason for each size beside the device |
| `layout/` | the Magic script that draws the ring, the finger merge of its extraction and the layout plot |
| `rtl/` | synthesisable SystemVerilog |
| `flow/` | the stock OpenROAD flow's configuration, constraints and routed timing script for omel_ctrl |
| `benches/` | ngspice benches and the scripts that run them, with the co-simulation wrapper |
| `omel/` | measurement code of the benches and the modulator's reference model |
| `tests/` | the project's own tests |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review, the failure log and plots |
