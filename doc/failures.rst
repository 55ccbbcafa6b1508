Design failures
===============

Each failure met while building the blocks and closing the loop, with its cause and the fix.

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
- **The behavioural oscillator had no operating point.** Its phase integrator was a current
  into a capacitor, with no DC path. Fix: the current starts at time zero, and a large resistor
  holds the node at DC.
