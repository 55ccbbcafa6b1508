Physical design of the control logic
====================================

We place and route ``omel_ctrl`` with the stock OpenROAD flow (OpenROAD-flow-scripts) on
sky130hd. Yosys reads ``rtl/*.sv`` through ``read_slang``, and the flow runs with the kit's
platform as installed. ``make flow`` runs it in build/flow and then times the routed design in
OpenSTA with one corner's Liberty at a time. The ``flow`` bench does the same in its own folder
and prints the rows logic_setup, logic_hold, logic_routing and logic_power.

Floorplan
---------

The die is square, sized for 55% core utilisation, with a placement density of 0.65. The
analog controls and fb_clk leave on the bottom edge, towards the analog blocks, and the
register interface, ref_clk, rst_n and lock on the top edge. Inputs get the flow's port
buffers. Outputs leave their flip-flop or gate directly, because a port buffer costs the
divider controls 0.25 ns of their 2.0 ns at the slow corner.

Constraints
-----------

Every budget is in ``flow/constraint.sdc``. The slow corner is ss_100C_1v60 and the fast one
ff_n40C_1v95, both with a 5% derate on cells and nets, early and late. The flow repairs both
corners, with a margin of 0.1 ns for setup and for hold.

.. list-table::
   :header-rows: 1

   * - paths
     - budget
   * - ref_clk, fb_clk
     - 10 ns, 7 ns; unrelated in phase
   * - fb_clk port to div_p, div_ext
     - 2.0 ns, tree included
   * - fb_clk port to pfd_rst, pump_en, gate_en
     - 3.5 ns
   * - ref_clk port to bias_en, preset, band, pfd_rst, pump_en, gate_en
     - 5.0 ns
   * - either clock to lock
     - 5.0 ns
   * - reg_addr, reg_wdata, reg_we in, reg_rdata out
     - 5.0 ns late and 0 early, from ref_clk's mean arrival at the registers
   * - crossings between the clocks
     - 7.0 ns without the trees, no hold check
   * - rst_n
     - false path (it reaches only the reset synchronisers' clears)

fb_clk is driven as by clkinv_4, which matches the divider's output inverter (4 and 2 um),
ref_clk as by inv_2 for the reference buffer, and every other input by buf_2. Each output
carries 10 fF. The register interface budgets follow the clock tree, so the repair after the
tree runs in ``flow/post_cts.tcl`` once the SDC has been read again with the tree built.

Results
-------

These figures come from this revision's ``make flow`` run in build/flow (OpenROAD 26Q2,
OR_SEED 7), on the routed layout with its extracted parasitics. The slack per corner is
OpenSTA's with that corner's Liberty alone; the tt corner is tt_025C_1v80.

.. list-table::
   :header-rows: 1

   * - figure
     - ss
     - tt
     - ff
   * - worst setup slack
     - 0.195 ns
     - 1.046 ns
     - 1.355 ns
   * - worst hold slack
     - 0.376 ns
     - 0.240 ns
     - 0.171 ns
   * - clock tree, ref_clk (latest register)
     - 1.29 ns
     - 0.75 ns
     - 0.52 ns
   * - clock tree, fb_clk (latest register)
     - 0.79 ns
     - 0.46 ns
     - 0.32 ns
   * - fb_clk port to the latest divider control
     - 1.77 ns
     - 0.95 ns
     - 0.64 ns
   * - latest analog control from either clock (pfd_rst from ref_clk)
     - 2.86 ns
     - 1.50 ns
     - 0.99 ns

.. list-table::
   :header-rows: 1

   * - figure
     - result
   * - worst slack over both flow corners (logic_setup, logic_hold)
     - setup 0.195 ns, hold 0.163 ns
   * - violations after detailed routing (logic_routing)
     - 0
   * - power at tt (logic_power)
     - 8.07 mW: 4.86 mW internal, 3.21 mW switching
   * - cells
     - 2658 and 592 taps, of which 406 flip-flops, 80 clock buffers and inverters, and 108
       repair buffers
   * - die, core
     - 213.6 x 213.6 um, 44,221 um2
   * - cell area, utilisation
     - 27,549 um2, 62.3% of the core

The power is OpenSTA's at tt with both clocks at 100 MHz, as in lock, and every other input
toggling in 10% of the cycles, carried through the logic. It is an estimate from activity, not
from a simulation of the logic in lock.

The divider controls meet their 2.0 ns with 0.23 ns to spare. The flow and the three OpenSTA
runs took 11 to 14 minutes (18 to 23 CPU minutes) on 2 cores over four runs with the machine's
other cores busy. Synthesis, placement and the clock tree took about a minute and routing the
rest. In the ``make flow`` run that wrote the committed delays, the router's pin access took
2.2 minutes before global routing and 2.3 minutes again before detailed routing (4.2 and 4.5
CPU minutes for 177 and 195 distinct cell placements), and detailed routing itself 3 minutes.

Control delays for co-simulation
--------------------------------

``make flow`` writes the routed delays of every analog control, from each clock that launches
it, at ss, tt and ff to ``omel/control_delays.json``, which is committed with the name of its
generator. ``flow.control_delays`` reads it for the co-simulations and the divider bench. A
co-simulation has one input bridge for both clocks and one delay on every output, so the two
add up to the fb_clk to divider path. The input bridge carries the fb_clk tree and d_cosim the
rest. Controls from ref_clk therefore reach the loop earlier than routed, by up to 1.1 ns at ss
(pfd_rst, 2.86 ns routed). The divider bench takes the same divider path as its latest control time where it is
later than 3 oscillator cycles.

In the split of the lock run, the behavioural divider subtracts d_cosim's delay from the
measured divider delay. At ss that delay (0.82 ns in a CI run of the loop bench) is shorter than
the 0.98 ns past the tree, so the behavioural fb_clk comes about 0.16 ns late there.
