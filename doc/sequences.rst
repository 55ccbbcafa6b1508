Output sequences
================

The four outputs pass through ``clock_gate``, which synchronises gate_en on clk_0 and retimes it
phase by phase, so each output starts and stops in its own low phase and the phases start and
stop in the order i, q, ib, qb (clk_0, clk_90, clk_180, clk_270). gate_en is the sequencer's
gate (LOCKED and out_en) with the reference monitor's suspend term. Four sequences move it or
the loop while the outputs run:

- out_en written low and high again, which closes and opens the gate at an arbitrary moment;
- a ratio commit of 1%, which keeps the band and the gate, so the outputs run on while the loop
  follows the step;
- a reference loss, where the monitor tristates the pump, freezes band and modulator and
  closes the gate, and releases the pump when the reference returns.
- a commit more than 1.1% from the searched ratio, or a loss of lock, which closes the gate and
  raises preset on the same reference edge, so that band search runs again.

preset also reaches the gate. It closes the gate through the synchroniser, as gate_en does,
and the gate passes it on to div2_quad's set only after an RC delay of 37 to 55 ns, once every
output has stopped in its own low phase. While that delayed set is high, the gate's dynamic
nodes are held at their closed levels, so the gate stays closed through band search with the
divider stopped, and at the first start from idle whatever those nodes held before.

The specification asks that no output high or low time falls under 40% of the period through
any of them, on transistors with the logic co-simulated.

Testbenches
-----------

Each sequence has a command bench (``enable``, ``ratio_step``, ``ref_loss``, ``closing``) of the models
configuration, run by ``benches/sequence.py``. A bench starts as the loop bench starts its lock
run:

- the ring bench finds the band and lock voltage at the corner, and a pump deck the pump
  currents, which set the planned lead (offset over icp times 10 ns);
- two free runs of 120 ns of the whole loop measure the ring inside the loop, correct the
  start voltage and find the feedback edges;
- the transistor run starts with uic from the static blocks' own operating point and the slow
  nodes of the free run, with the reference placed at the planned lead, and omel_ctrl in
  d_cosim with its locked state loaded. The release at the first feedback edge after 50 ns
  enables the pump and the detector.

Every run is the whole transistor loop (all twelve blocks, the ring from its extraction) with
each output buffer into 100 fF. The bridge delays are the loop bench's own, and a kit buffer
drives every control. The wrapper takes up to four register writes as parameters, each
presented 1 ps after the first ref_clk edge at or after its time and held for one cycle.

.. list-table::
   :header-rows: 1

   * - bench
     - sequence, from the release
     - run length
   * - enable
     - CTRL = 0x0001 (out_en low) after 0.1 us, CTRL = 0x0003 0.1 us later
     - 0.36 us
   * - ratio_step
     - N_FRAC for 1% up after 0.1 us, then 1% down from there 0.6 us later (10.3 to 10.403 to
       10.299 at the default ratio)
     - 1.36 us
   * - ref_loss
     - no rising reference edge from 0.1 to 1.1 us of the run, the source held high in one run
       and low in the other, then edges again on the same grid
     - 1.4 us, two runs side by side
   * - closing
     - far_commit: N_FRAC for 2% up after 0.1 us (10.3 to 10.506). lock_loss: the reference
       runs at 125 MHz from 20 ns on, beyond any band's lock window, so two lock windows in a
       row count off and the loss is declared about 0.56 us after the step
     - 0.46 us and 1.02 us, side by side

The 0.6 us after each commit is past the peak of the phase error. At tt its 10-cycle mean
peaks at 3.43 ns, 0.36 us after the commit up, and single cycles stay within 0.61 to 3.89 ns, so
no feedback edge came ahead of its reference. The ref_loss runs stop 0.3 us after the return.
The gate reopens only after relock, four good lock windows of 32 reference cycles, which the
logic bench puts 1.8 us after the return and which does not fit the 2.5 us cap of a transistor
run. The outputs are therefore held from the loss to the end of each ref_loss run, and the
opening of the gate is covered by the enable bench, where the same gate term rises.

Measurement
-----------

High and low times are taken between mid-supply crossings of clk_0, clk_90, clk_180 and
clk_270, linearly interpolated between time points, from the release to the end of the run.
Only complete times count, so the partial time at each end is dropped. A low time longer than
one output period is the gate's hold and is left out, because a held output is not a pulse and
the hold is the longest low time in the run anyway. The figure ``min_pulse_pct`` is the shortest
remaining time of any output as a share of the output period at the lock frequency (2 / (N x
100 MHz) at the base ratio). The ratio_step bench therefore reads the faster half of its run
against a period about 1% too long, which errs low.

At each hold the bench prints the last falling edges before it and the first rising edges after
it. They must come in the order clk_0, clk_90, clk_180, clk_270, each within half a period of
the one before; ``phase_order_errors`` counts the holds that do not.

pump_en is read at the pump's input and gate_en at the gate's, after their kit buffers:

- enable and ratio_step: pump_en high from the release (plus the control delay below) to the
  end, because out_en acts on the gate alone and a 1% step leaves at most single empty
  feedback periods. The gate must close and open once in enable and never close in
  ratio_step.
- ref_loss: the reference monitor's rules of the Control logic note (section Reference
  monitor) are applied to the reference and feedback edges of the run itself. A feedback
  period held a reference edge when one came between the two feedback edges before it, since
  the capture is read a period after it was loaded. pump_en must fall after two empty periods
  in a row, gate_en after eight, and pump_en rise after four full periods. Each control must
  follow the feedback edge that calls for it within the control delay, the bridge and output
  delays plus 1 ns (1.7 ns with the present delays; ``pump_en_fall_ns``, ``gate_en_fall_ns``,
  ``pump_en_rise_ns``), and pump_en must be high from the release to the tristate and after its
  rise.

- closing: every output must stop within 4 output periods of gate_en's fall, where its stop is
  the falling edge that begins its first low time of over one period. No output may cross
  mid-supply after its own stop or after those 4 periods, or stand high at the end of the run
  (``stop_periods``, ``late_crossings``, ``high_at_end``). The last falling edges must come in the phase order
  above. Each run goes on for at least 0.25 us after the close with preset held.

``rule_breaks`` counts what departs from these rules. In enable, ratio_step and ref_loss it is
printed and judged by no row. In closing it is the project row ``closing_rules`` (at most 0),
beside ``pulse_closing`` for the shortest time (at least 40%).

Each bench writes ``sequence_BENCH.png`` into its run folder: the high and low times of the four
outputs against time, gate_en, pump_en and preset, and vctrl. ``make sequences`` runs the four at
tt and copies the plots to ``doc/``.

Results
-------

The figures come from ``signoff sim signoff/omel.toml BENCH --corner C`` on the extracted ring
with every other block as its schematic with estimated wire loads, at a mean ratio of 10.3
(515 MHz out). Up to 14 ngspice runs shared the eight cores, and CPU minutes include that.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - enable, ``min_pulse_pct`` (row ``pulse_enable``, at least 40%)
     - 48.76%
     - 49.31%
     - 48.73%
   * - ratio_step, ``min_pulse_pct`` (row ``pulse_ratio_step``)
     - 48.23%
     - 48.74%
     - 48.11%
   * - ref_loss, ``min_pulse_pct``, worse of held high and held low (row ``pulse_ref_loss``)
     - 48.76%
     - 49.31%
     - 48.73%
   * - last falling and first rising edges of clk_90, clk_180, clk_270 after clk_0
     - +0.49, +0.97, +1.47 ns; +0.48, +0.97, +1.46 ns
     - +0.50, +0.97, +1.47 ns; +0.48, +0.97, +1.45 ns
     - +0.49, +0.97, +1.46 ns; +0.49, +0.97, +1.46 ns
   * - ref_loss, pump_en fall, gate_en fall and pump_en rise after their feedback edges
     - 0.76 to 0.77, 0.73 to 0.74, 0.76 to 0.77 ns
     - 0.78 to 0.79, 0.74 to 0.75, 0.80 ns
     - 0.75, 0.72, 0.75 ns
   * - pump_en low where it must be high, phase order errors, rule breaks
     - 0 ns, 0, 0
     - 0 ns, 0, 0
     - 0 ns, 0, 0
   * - band, lock voltage
     - 8, 0.777 V
     - 3, 0.923 V
     - 19, 0.866 V
   * - steps and CPU minutes: enable
     - 19,425, 4.5
     - 19,444, 3.6
     - 19,896, 3.9
   * - ratio_step
     - 73,231, 16.1
     - 73,251, 15.5
     - 75,746, 14.9
   * - ref_loss, each of the two runs
     - 74,078, 15.5 and 74,080, 15.4
     - 74,074, 14.9 and 74,074, 14.7
     - 74,427, 11.8 and 74,435, 11.8

The edge spacings are for the enable bench. The ref_loss runs stop the outputs in the same
order, with spacings within 25 ps of these.

Every row is met at every corner with about 8 points of margin. The shortest time is always a
high time of clk_180 or clk_270, a little short of half a period, and none of the sequences
sets it:

- enable and ref_loss find it in the first 20 ns after the release, at the start of the closed
  loop, and not at the gate's edges. The gate stops and starts every output after a whole high
  time.
- ratio_step finds it where the ring runs fastest after the step up (0.60 to 0.76 us), and
  the period of the base ratio reads that about 1% short.
- In ref_loss the latched down pulse pulls vctrl down by about 0.23 V (tt) for some tens of ns
  before the pump is tristated. The ring slows, and the pulses widen to 52.8% before the gate
  closes.

The closing bench was run the same way on the mended gate, one bench a corner with up to seven
ngspice runs on the machine.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - ``min_pulse_pct``, worse of far_commit and lock_loss (row ``pulse_closing``, at least 40%)
     - 47.68%
     - 48.43%
     - 47.49%
   * - far_commit, lock_loss: gate_en's fall
     - 0.2075, 0.6395 us
     - 0.2086, 0.6406 us
     - 0.2071, 0.6391 us
   * - last output stop after gate_en's fall (``stop_periods``)
     - 1.83, 2.04 periods
     - 2.38, 2.40 periods
     - 2.05, 1.97 periods
   * - late crossings, outputs high at the end, order errors (row ``closing_rules``)
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - steps and CPU minutes of the two runs, whole bench
     - 25,430, 2.9 and 57,223, 6.4; 14.7
     - 24,787, 2.8 and 55,479, 5.9; 14.0
     - 26,135, 2.7 and 59,083, 5.8; 14.5

In lock_loss the shortest time is a high time while the ring runs about 2.5% fast behind the
stepped reference. On the former gate the same bench at tt gave 9.20% and 3.23%, with 707 and
1237 late crossings and one output left high in each run (Design failures, Output sequences).

Gate arrivals
-------------

The ``gate_arrivals`` bench drives vco_buf from a source through 1 kohm with edges of a fifth of
the period, at 850 and 1150 MHz, into div2_quad, clock_gate wired as in omel_pll, the divider's
first tspc23 cell and four out_buffer into 100 fF. gate_en and preset come through 1 kohm with
100 ps edges. Each case opens the gate, closes it with preset's rise 2 ns before gate_en's fall,
together, 0.1 ns after or 2 ns after, at three closing phases a third of an output period
apart, holds preset 65 ns past the delayed set, releases it and opens the gate again 20 ns
later. Two more cases at each frequency raise preset with the gate open on a divider stuck at
i = ib, or with the clock stopped. A case misses where an output stops later than 4 output
periods after the close, moves in the hold, stops or starts out of order, stands above a tenth
of the supply at the end of the hold, or where set rises under 25 ns after preset. The rows
``gate_arrival_pulse`` and ``gate_arrival_misses`` judge it at tt in CI, and ``make
gate_arrivals`` runs tt, ss and ff.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - shortest high or low time outside the holds
     - 48.92%
     - 49.81%
     - 48.66%
   * - latest stop after the close
     - 2.62 periods (6.17 ns)
     - 2.53 periods (5.96 ns)
     - 2.56 periods (6.03 ns)
   * - set after preset, set's fall after preset's fall
     - 46.0 to 46.3 ns, 0.57 ns
     - 55.0 to 55.3 ns, 0.75 ns
     - 36.7 to 36.9 ns, 0.44 ns
   * - edges in the holds, order errors, cases that miss
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - stuck cases where set found the divider still at i = ib
     - 1150 MHz
     - both
     - neither
   * - steps, CPU minutes
     - 278,712, 11.0
     - 286,190, 9.6
     - 276,124, 11.3

These come from ``signoff sim`` of a configuration holding the bench alone, on the circuits of
this revision (schematic). The former gate, with preset on the divider, missed every one of the
ten cases it ran at tt (preset and gate_en together, and the stuck and stopped cases).

.. image:: sequence_enable.png

.. image:: sequence_ratio_step.png

.. image:: sequence_ref_loss.png

.. image:: sequence_closing.png

The plots are the tt runs of ``make sequences``, and the closing plot that of the run above.
