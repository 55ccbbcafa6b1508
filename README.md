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

| figure | limit | value | run | from |
|---|---|---|---|---|

## Using it

Two commands do all the set-up on a fresh machine with the tools of the design kit image
(ngspice 45, Icarus Verilog, Yosys, the sky130A PDK under `$PDK_ROOT`, and `signoff`):

```
bash .ci/run                                  # installs the Python packages, builds and passes the tests
make loop                                     # the closed loop at typical: prints the lock figures, writes doc/lock_transient.png
```

`make loop` needs the virtual environment that `.ci/run` makes. `make ring` runs the ring
bench at typical and writes `doc/tuning_curves.png`.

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
