Corner crossings
================

The three locked corners pair slow devices with heat and low supply, and fast devices with cold
and high supply, each with the resistors and capacitors of its own side. The specification's ranges
allow the other pairings too, so we ran each block's shortest bench once at four crossings of them.
None of these runs is part of CI.

.. list-table::
   :header-rows: 1

   * - crossing
     - devices
     - supply
     - temperature
     - R and C
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.71 V
     - 105 C
     - low
   * - ss_rc_low
     - ss
     - 1.71 V
     - 105 C
     - low
   * - ff_rc_high
     - ff
     - 1.89 V
     - -40 C
     - high

How the runs are made
---------------------

``make crossings`` runs ``benches/crossings.py``, which calls ``signoff sim`` once for each bench
and crossing on ``signoff/crossings/omel_crossings.toml``. That configuration includes
``signoff/omel.toml`` whole, so it has the same cells, benches and rows, and adds the four crossings
as corners. ``signoff validate`` accepts it, and ``--at`` was not needed. It sits outside
``signoff/*.toml`` because ``make signoff`` runs every configuration there.

Each row is judged by signoff at the crossing that ``--corner`` names, including the rows that the
specification sets at one corner only (ref_spur). The div2_start and quadrature benches run with
``--samples 0``, which leaves their sampled rows out, so their nominal figures are given here but
not judged. The runner starts the most likely failures first (the divider and div2_start at
ss_cold, the ring and divider at ff_hot, the pump with crossed passives) and keeps to two cores, with
the ring bench counting as two. It writes ``build/crossings/table.md`` and prints the CPU minutes
of each run.

The model and band_hold benches are in the sweep as well, each counting as two cores. The model
bench runs there with ``OMEL_MODEL_JITTER=1``, so it makes its noise estimate and prints the jitter
split at a crossing, where no row judges it. The loop bench is left out, since its whole transistor
run takes about 45 CPU minutes a corner (three hours at the four crossings), so the lock rows are not
printed at the crossings.

Every bench that holds the ring simulates its extraction (``build/layout/vco_ring.spice``, Magic's
capacitance with the fingers merged). Every other block is its schematic with estimated wire loads,
which is why signoff reports each row as judged "on the schematic".

The runs
--------

- The six project benches: ``make crossings`` on commit aa2110c, 24 runs on two cores, 87.1 CPU
  minutes in all. The runner has since gained row names, wall times and clearer failure lines, and
  the pump_start bench. The benches and the four crossings are unchanged.
- pump_start (added after the first run showed its case) and bias_start, after the pump's cascode
  bias got its own copy of ibias and bias_ref's oscillator loop its start-up: ``.venv/bin/python
  benches/crossings.py --bench pump_start,bias_start --jobs 1`` on commit f1234f7, 0.1 CPU minutes
  a run. Both are project rows of ``signoff/omel.toml`` now, and ``signoff sim signoff/omel.toml
  pump_start bias_start --corner tt,ss,ff`` on the same commit met both at every corner.
- The pump bench again after the same change: ``.venv/bin/python benches/crossings.py --bench pump
  --jobs 1`` on the circuits of commit f1234f7.
- Two working runs by hand, named where they are used below.
- The model bench at ss_cold, after the loop choice: ``.venv/bin/python benches/crossings.py --bench
  model --crossing ss_cold`` on commit 3636b6d, 8.3 CPU minutes. An earlier run on commit b20e579
  stopped in the tuning path's AC run (Blocks that stop working or miss a row).

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 14 24 15 15 15 17

   * - bench
     - figure
     - ss_cold
     - ff_hot
     - ss_rc_low
     - ff_rc_high
   * - ring
     - lowest frequency (``vco_low``, at most 850 MHz)
     - 415.8 MHz, met
     - 768.6 MHz, met
     - 725.1 MHz, met
     - 447.0 MHz, met
   * - ring
     - highest frequency (``vco_high``, at least 1150 MHz)
     - 1241.2 MHz, met
     - 1776.0 MHz, met
     - 1607.6 MHz, met
     - 1396.9 MHz, met
   * - ring
     - smallest band overlap (``band_overlap``, at least 10%)
     - 65.7%, met
     - 76.3%, met
     - 70.4%, met
     - 68.6%, met
   * - ring
     - largest band step (plan 5%)
     - 5.11%
     - 3.33%
     - 3.46%
     - 5.39%
   * - ring
     - Kvco/f over the lock windows (plan 0.16 to 0.20 per volt)
     - 0.120 to 0.203
     - 0.156 to 0.176
     - 0.108 to 0.148
     - 0.179 to 0.224
   * - ring
     - lock windows, lowest and highest end (inside 0.45 to 1.25 V)
     - 0.467, 1.163 V
     - 0.528, 1.163 V
     - 0.467, 1.256 V (3 bands outside)
     - 0.528, 1.141 V
   * - divider
     - miscounted divisions (``divider_count``, 0)
     - 0, met
     - 0, met
     - 55 of 134 at 1688 MHz, missed
     - 0, met
   * - divider
     - top test clock, control after fb_clk
     - 1303 MHz, 2.30 ns
     - 1865 MHz, 1.61 ns
     - 1688 MHz, 2.00 ns
     - 1467 MHz, 2.05 ns
   * - pump
     - reference spur (``ref_spur``, at most -35 dBc)
     - -65.6 dBc, met
     - -53.8 dBc, met
     - -55.7 dBc, met
     - -64.4 dBc, met
   * - pump
     - icp up / down at the lock point, offset
     - 15.4 / 15.6 uA, 15.2%
     - 37.1 / 37.3 uA, 15.1%
     - 37.0 / 37.2 uA, 15.1%
     - 14.6 / 14.7 uA, 15.1%
   * - pump
     - worst up/down mismatch over 0.45 to 1.25 V (plan 3%)
     - -1.53%
     - -1.32%
     - -1.42%
     - -1.06% (-30.1% before the pump's bias was mended, see below)
   * - pump
     - off leakage at 0.45 and 1.25 V (plan 1 nA)
     - 0.4 pA, -2.0 pA
     - 18.9 pA, -18.1 pA
     - 17.2 pA, -15.2 pA
     - 0.9 pA, -1.9 pA
   * - pump
     - band, Kvco/f at the 1030 MHz lock point, lead
     - 2, 0.193/V, 1.78 ns
     - 19, 0.172/V, 1.63 ns
     - 15, 0.147/V, 1.67 ns
     - 5, 0.214/V, 1.73 ns
   * - div2_start
     - latest start in order, nominal (row: 1000 ns over 20 samples, not judged)
     - 2.51 ns
     - 1.14 ns
     - 1.29 ns
     - 1.22 ns
   * - quadrature
     - largest departure from 90 deg, nominal (row: 5 deg at 3 sigma, not judged)
     - no result, stopped at 10 min
     - refused at ff
     - 0.99 deg
     - refused at ff
   * - bias_start
     - latest start of either output (``bias_start``, at most 2 us)
     - 0.79 us, met
     - 0.50 us, met
     - 0.55 us, met
     - 0.73 us, met
   * - bias_start
     - latest start of the pump bias alone
     - 0.04 us
     - 0.04 us
     - 0.05 us
     - 0.03 us
   * - bias_start
     - smallest final value of the pump bias, of ibias_vco
     - 6.21 uA, 8.71 uA
     - 14.88 uA, 10.84 uA
     - 14.85 uA, 11.81 uA
     - 5.70 uA, 8.14 uA
   * - bias_start
     - ibias_pump x R1 (tt 151.7, ss 181.3, ff 125.2 mV)
     - 102.4 mV
     - 200.9 mV
     - 197.4 mV
     - 98.2 mV
   * - pump_start
     - pump bias 10 us after power-up, smallest share of its operating point (``pump_start``, at least 0.9)
     - 1.000, met
     - 1.000, met
     - 1.000, met
     - 1.000, met
   * - pump_start
     - pump bias at the operating point
     - 6.22 uA
     - 14.90 uA
     - 14.87 uA
     - 5.87 uA
   * - every bench
     - CPU minutes: ring, divider, pump, div2_start, quadrature, bias_start
     - 8.0, 10.4, 1.3, 0.7, 0.6 (see below), 0.1
     - 8.9, 10.1, 1.0, 0.6, 0.1, 0.1
     - 7.4, 7.9, 1.1, 0.6, 2.0, 0.1
     - 8.0, 9.8, 1.3, 0.7, 0.1, 0.1

The ibias_pump x R1 figures at tt, ss and ff come from ``signoff sim signoff/omel.toml pump_start
bias_start --corner tt,ss,ff`` on commit f1234f7 (schematic). The pump's CPU minutes are those of the
later runs. The earlier bias_start figures ran with trap, which moved the enable run's current by up
to 4.3 mV of ibias_pump x R1 and read a late start at ss_cold (Detector, pump and bias notes).

Blocks that stop working or miss a row
--------------------------------------

- **The model bench stops at ss_cold.** Band 1's lock window runs from 0.390 to 1.114 V, and
  below 0.45 V the V-to-I has no gain, so the bench judges nothing (phase margin, relock and jitter
  are not measured there). The block figures before the stop: band 2 at 0.7695 V, icp 7.69 uA
  (12.75 uA at ss), Kvco/f 0.192 per volt at the lock point, icp x R1 0.192 V, and a tuning path of
  23.6 MHz with 18.7 ns of excess delay. Taken over the bands whose windows keep a positive gain,
  the model gives 19.2 deg in band 0 at 0.39 MHz/V and 27.7 deg in band 2 at 0.84 MHz/V, where the
  tuning curves flatten at the bottom of the window (the model on that run's written parameters,
  not a row). The fix belongs to the V-to-I, which must keep Kvco/f of 0.16 per volt down to
  0.45 V here.
- **The tuning path's AC run at ss_cold.** The first run read the path from the ring's supply
  current and stopped: at the ring's balance point the stages starve the source (145 uA against
  720 uA at ss), and the current followed vtune at 3 uA/V with a phase lead. The bench now reads the
  gate of the ring's source, whose drain current follows it without a pole of its own.

- **The divider miscounts at ss_rc_low.** divider_count is missed with 55 of 134 divisions wrong at
  1688 MHz, which is 5% above the ring's fastest point at this crossing (band 0 at 1.25 V,
  1607.6 MHz). The control word comes 2.0 ns after fb_clk, the logic's path delay at ss, and the
  misses spread over every ratio from 4 to 31. At 1150 MHz nothing is miscounted. Low R and C let
  the ring run 29% faster than at ss (1244.6 MHz) while the divider's devices stay slow. The
  divider reads its word about 4 oscillator cycles after fb_clk, less the first stage's setup,
  which is under 2.4 ns at 1688 MHz, so the likely cause is the word arriving too late, the
  failure that the divider bench had shown at ff with a 2.0 ns word. The routed flow has since
  put the word at 1.77 ns at ss. We did not rerun the crossing with it, so the cause is not
  confirmed.
- **The pump's own bias did not start from power-up, at any corner (mended).** The charge_pump's
  cascode bias (pb, vcas) had a second operating state with no current. In it vcas sat near
  0.24 V, the input cascode was off and ibias_pump rose to the supply, so the pump carried almost
  no current. pump_start ramps the supply from 0 V in 1 ns and in 10 us, and raises the enables
  1 us after a 1 ns ramp. In every case the bias current 10 us later was under 1% of its
  operating point's value, at the four crossings and at tt, ss and ff (at most 0.073 uA against
  10.12 uA at tt, commit 4a2800e). The pump bench and the loop bench both start from an operating
  point, and bias_start loads bias_ref with diodes alone, which is why no earlier run showed this.
  vcas now takes its own copy of ibias, and pump_start reads 1.000 everywhere. The runs hold up
  and dn still, and vctrl at 0.85 V. We did not try the detector switching the pump.
- **The pump bench's mismatch of -30.1% at ff_rc_high was the same state.** At 0.70 V the DC
  sweep of the idle pump landed in the zero-current bias state, and in a working run by hand (the
  bench's current deck, idle, swept in 10 mV steps) 68 of 81 points at ff_rc_high read an offset
  more than 0.05 uA away from the operating point's. With the mend the bench gives -1.06%, and
  the same working run finds every one of the 81 points within 0.004 uA of the operating point's
  2.214 uA (commit f1234f7).
- **The quadrature bench finds no operating point at ss_cold.** The bench found its bands
  (8 search runs and 1 tuning run) and then did not finish its first held run of the low band
  within its 10 minutes, so signoff stopped it. A working run by hand of that deck's operating point
  alone (``op`` in place of ``tran``, under ngbehavior=hsa) showed gmin and source stepping both
  failing, and ngspice going on to its transient operating point. This is the failure that the
  bench already has at ff, which it reports at once at both ff crossings. The 0.6 CPU minutes
  counted for this run do not include the ngspice run that signoff stopped. These runs came
  before the bench's start changed (commit 879d7a6), after which it runs at ff with 18 of 20
  samples giving figures; the crossings have not been run with it.
- **bias_ref's 2.41 us at ss_cold was the integration's.** The earlier bench ran with trap, whose
  currents alternate from step to step and drift after a 1 ns ramp. With gear the pump bias is up
  within 0.05 us at every crossing. The same runs showed ibias_vco late instead, 2.56 us at
  ff_rc_high and to the end of the 3 us run at ss_cold, because only xvco_kick charges the loop's
  3.2 pF at first. bias_ref's oscillator loop has a start-up of its own now, and the bias_start
  row, which takes the later of the two outputs, is met at every crossing (0.50 to 0.79 us).

Plan figures missed
-------------------

These are budgets of the architecture, not rows of the specification.

- The largest band step is 5.11% at ss_cold and 5.39% at ff_rc_high, against 5%.
- Kvco/f over the lock windows falls to 0.120 per volt at ss_cold and 0.108 at ss_rc_low, and
  rises to 0.224 at ff_rc_high, against 0.16 to 0.20.
- At ss_rc_low the lock windows of bands 1, 2 and 8 reach 1.252 to 1.256 V, past the 1.25 V end
  of the control window. This is the ring bench's window without drift. band_hold, which adds the
  drift, was not run at the crossings.
- The pump current at the lock point runs from 14.6 uA (ff_rc_high) to 37.3 uA (ff_hot), and
  ibias_pump x R1 from 93.9 to 201.5 mV, against 122.9 to 180.6 mV at the locked corners. At
  ff_hot and ss_rc_low icp x R1 is higher than at ss, where the plan puts the top of the loop
  gain's spread. The model bench was not run at the crossings, so phase margin, relock and
  jitter there are open.

Not run at the crossings
------------------------

The loop and band_hold benches were not run, the model bench only at ss_cold, and the
quadrature and div2_start rows over mismatch were not judged. The quadrature bench gave a figure only at ss_rc_low.
