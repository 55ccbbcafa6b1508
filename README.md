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

Each figure names the run that made it and what it was simulated from. Nothing here is from
an extracted layout yet: no block is drawn.

Runs named "loop", "ring" and "divider" are `signoff sim signoff/omel.toml BENCH --corner C`
on the sources of this commit (`make loop` and `make ring` at tt). The loop runs start from
the ring's measured lock point, corrected by a free run, with a 2 ns phase step and the
modulator in d_cosim at a mean ratio of 10.3. They searched the band with the ring deck's
previous start (a gmin of 1e-10 in place of set levels in the buffer), which gives the same
frequencies within 0.05%. The three ran at once with other benches on the machine's eight
cores, and their CPU times include that sharing. Limits marked (plan) are budgets of the
architecture, not rows of the specification.

| figure | limit | tt | ss | ff | run | from |
|---|---|---|---|---|---|---|
| lock error (`lock_typical`, `lock`) | 100 ps | 34.8 ps | 49.4 ps | 27.0 ps | loop | schematic |
| power in lock, four outputs into 100 fF | 70 mW | 5.46 mW | 4.55 mW | 6.50 mW | loop | schematic |
| settling of the 10-cycle mean to within 100 ps | | 1.64 us | 1.89 us | 1.40 us | loop | schematic |
| overshoot of the 10-cycle mean | | 16% | 22% | 14% | loop | schematic |
| vctrl in lock, ripple of its cycle means | 0.45 to 1.25 V (plan) | 0.739 V, 72 mV | 0.769 V, 55 mV | 0.837 V, 96 mV | loop | schematic |
| band chosen, Kvco at the lock point | | 8, 146 MHz/V (0.142/V) | 2, 141 MHz/V (0.137/V) | 17, 142 MHz/V (0.138/V) | loop | schematic |
| icp up / down, offset | 50 uA, 7.5 uA at tt (plan) | 50.1 / 50.4 uA, 7.80 uA | 41.9 / 42.1 uA, 6.51 uA | 60.0 / 60.4 uA, 9.45 uA | loop | schematic |
| lock run: time points, CPU time on one thread | 30 min (plan) | 161,928, 28.6 min | 161,926, 28.1 min | 167,548, 31.2 min | loop | schematic |
| lowest oscillator frequency (`vco_low`) | 850 MHz | 554.4 MHz | 406.0 MHz | 734.8 MHz | ring | schematic |
| highest oscillator frequency (`vco_high`) | 1150 MHz | 1496.3 MHz | 1194.9 MHz | 1824.3 MHz | ring | schematic |
| smallest band overlap (`band_overlap`) | 10% | 54.6% | 50.3% | 57.9% | ring | schematic |
| largest band step | 5% (plan) | 4.40% | 4.99% | 4.02% | ring | schematic |
| miscounted divisions of 134 (`divider_count`) | 0 | 0 | 0 | 0 | divider | schematic |

The ff figures come from the one ff run whose operating point converged. At ff the whole
loop's operating point is found only at some start voltages, so the `lock` row stays open
at ff and stands in `signoff/pending`.

At a mean ratio of 8.5 (`make loop85`, tt, schematic, run before the bench corrected its
start voltage from the free run) the loop locks with a lock error of 43.1 ps, with the
modulator moving the divider between ratios 7 and 10.

The lock error is the largest departure of any of the last four 25-cycle window means of the
phase error from their common mean. Settling, overshoot and ripple are read from the lock
transient and are not rows of the specification. No figure here is random jitter: the runs
are noiseless transients. Every other row of the specification is open and stands in
`signoff/pending` with its reason.

![Lock transient at tt](doc/lock_transient.png)

![Tuning curves at tt](doc/tuning_curves.png)

The plots are generated: `make loop` writes the lock transient and `make ring` the tuning
curves.

## Using it

Two commands do all the set-up on a fresh machine with the tools of the design kit image
(ngspice 45, Icarus Verilog, Yosys, the sky130A PDK under `$PDK_ROOT`, and `signoff`):

```
bash .ci/run                                  # installs the Python packages, builds and passes the tests
make loop                                     # the closed loop at typical: prints the lock figures, writes doc/lock_transient.png
```

`make loop` needs the virtual environment that `.ci/run` makes. `make ring` runs the ring
bench at typical and writes `doc/tuning_curves.png`. `make loop85` runs the same loop bench at
typical at a mean ratio of 8.5, where the modulator moves the divider between ratios 7 and 10.

The test command is `make check`. It runs the project's own tests (`pytest`, with a cocotb
bench of the modulator on Icarus) and then `signoff run` on every configuration in `signoff/`.

## Sign-off

`signoff` is a tool the project needs. It is installed on the machine and is not part of this
repository. `signoff run signoff/omel.toml` judges every row of the specification at the
typical, slow and fast corners; its last line is the verdict, and only SIGNOFF PASS is signed
off. While rows stay open the verdict is SIGNOFF OPEN, and `signoff/pending` lists each open
row with its reason. `make check` prints that list.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, with the reason for each size beside the device |
| `rtl/` | synthesisable SystemVerilog |
| `benches/` | ngspice benches and the scripts that run them, with the co-simulation wrapper |
| `omel/` | measurement code of the benches and the modulator's reference model |
| `tests/` | the project's own tests |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review, the failure log and plots |
