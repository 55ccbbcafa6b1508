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
bench runs there with ``OMEL_MODEL_JITTER=1``, so it makes its noise estimate and judges jitter at
every crossing, although the specification sets that row at ss only. The loop bench, the whole
transistor loop from its lock point with the model held to it, takes about 35 CPU minutes a
crossing, so its four runs start first. At a crossing its bridges take the routed delays of the
crossing's devices (ss or ff), since the flow times the logic at its slow and fast corners only.

Every bench that holds the ring simulates its extraction (``build/layout/vco_ring.spice``, Magic's
capacitance with the fingers merged). Every other block is its schematic with estimated wire loads,
which is why signoff reports each row as judged "on the schematic".

The runs
--------

Every figure below comes from one sweep on the circuits of commit 9fd30a4 (the filtered oscillator
bias, the tuning mirror of gain 28 and the kept loop), run as ``.venv/bin/python
benches/crossings.py --jobs 6`` and, for the loop bench, ``--bench loop --jobs 4`` beside it, on
the runner and benches of that commit. The quadrature bench at ss_cold stopped in that sweep
(below) and was run again on its own with the same command after the fix. The sweep took 188
CPU minutes for the short benches, and each loop run's lock run took 32 to 38 CPU minutes more
(161,000 to 167,000 time points).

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
     - 405.1 MHz, met
     - 757.2 MHz, met
     - 710.3 MHz, met
     - 435.5 MHz, met
   * - ring
     - highest frequency (``vco_high``, at least 1150 MHz)
     - 1220.2 MHz, met
     - 1768.2 MHz, met
     - 1581.3 MHz, met
     - 1375.8 MHz, met
   * - ring
     - smallest band overlap (``band_overlap``, at least 10%)
     - 71.2%, met
     - 79.7%, met
     - 72.7%, met
     - 73.8%, met
   * - ring
     - largest band step (plan 5%)
     - 5.01%
     - 3.37%
     - 3.51%
     - 5.31%
   * - ring
     - Kvco/f over the lock windows (plan 0.16 to 0.20 per volt)
     - 0.169 to 0.243
     - 0.181 to 0.201
     - 0.119 to 0.163
     - 0.224 to 0.255
   * - ring
     - lock windows, lowest and highest end (inside 0.45 to 1.25 V)
     - 0.554, 1.113 V
     - 0.571, 1.118 V
     - 0.500, 1.214 V
     - 0.582, 1.101 V
   * - band_hold
     - ``band_hold`` (at least 0 V), largest drift
     - 0.036 V, met; 5.39%
     - 0.119 V, met; 3.49%
     - -0.300 V, missed; 7.41%
     - 0.104 V, met; 4.42%
   * - model
     - ``phase_margin`` (at least 55 deg), worst band
     - 65.91 deg, met; 31
     - 62.47 deg, met; 31
     - 64.94 deg, met; 31
     - 65.04 deg, met; 31
   * - model
     - ``relock`` (at most 20 us)
     - 4.76 us, met
     - 2.84 us, met
     - 3.26 us, met
     - 5.03 us, met
   * - model
     - ``jitter`` (at most 15 ps; stretch 12 ps), modulator alone
     - 13.14 ps, met; 5.00 ps
     - 11.78 ps, met; 9.95 ps
     - 10.03 ps, met; 7.87 ps
     - 14.94 ps, met; 5.05 ps
   * - model
     - band, lock voltage, icp, Kvco/f at the lock point
     - 2, 0.889 V, 7.69 uA, 0.229/V
     - 18, 0.838 V, 18.6 uA, 0.198/V
     - 15, 0.871 V, 18.5 uA, 0.157/V
     - 4, 0.798 V, 7.31 uA, 0.249/V
   * - model
     - tuning path pole, top crossover, closed-loop bandwidth
     - 14.3, 0.70, 1.10 MHz
     - 15.9, 1.16, 1.95 MHz
     - 17.3, 0.95, 1.50 MHz
     - 12.5, 0.72, 1.15 MHz
   * - loop
     - ``lock`` (at most 100 ps)
     - 58.68 ps, met
     - 15.92 ps, met
     - 44.91 ps, met
     - 65.21 ps, met
   * - loop
     - ``model_agreement`` (at most 20%)
     - 24.29%, missed
     - 23.87%, missed
     - 15.09%, met
     - 37.92%, missed
   * - loop
     - ``power`` (at most 70 mW), lead in lock
     - 4.19 mW, met; 1.62 ns
     - 5.04 mW, met; 1.70 ns
     - 5.10 mW, met; 1.64 ns
     - 4.79 mW, met; 2.16 ns
   * - loop
     - CPU minutes of the lock run (held whole, no split)
     - 33.9
     - 34.6
     - 32.3
     - 38.4
   * - divider
     - miscounted divisions (``divider_count``, 0)
     - 0, met
     - 0, met
     - 0, met
     - 0, met
   * - divider
     - top test clock, control after fb_clk
     - 1281 MHz, 2.34 ns
     - 1857 MHz, 1.62 ns
     - 1660 MHz, 1.81 ns
     - 1445 MHz, 2.08 ns
   * - pump
     - reference spur (``ref_spur``, at most -35 dBc)
     - -58.97 dBc, met
     - -48.49 dBc, met
     - -50.51 dBc, met
     - -58.92 dBc, met
   * - pump
     - icp up / down at the lock point, worst mismatch over the window (plan 3%)
     - 7.69 / 7.78 uA, -1.56%
     - 18.60 / 18.64 uA, -1.07%
     - 18.52 / 18.61 uA, -1.15%
     - 7.31 / 7.35 uA, -1.14%
   * - div2_start
     - latest start in order, nominal (row: 1000 ns over 20 samples, not judged)
     - 2.51 ns
     - 1.14 ns
     - 1.29 ns
     - 1.22 ns
   * - quadrature
     - largest departure from 90 deg, nominal (row: 5 deg at 3 sigma, not judged)
     - 2.90 deg
     - 1.03 deg
     - 0.78 deg
     - 1.82 deg
   * - bias_start
     - latest start of either output (``bias_start``, at most 2 us)
     - 0.79 us, met
     - 0.50 us, met
     - 0.55 us, met
     - 0.73 us, met
   * - pump_start
     - pump bias 10 us after power-up, smallest share of its operating point (``pump_start``, at least 0.9)
     - 1.000, met
     - 1.000, met
     - 1.000, met
     - 1.000, met

Output gate and divide-by-two
-----------------------------

After clock_gate took preset, the benches that hold it (gate_arrivals, div2_start, quadrature) ran
again at the four crossings on the circuits of commit 5c67d82, as ``.venv/bin/python
benches/crossings.py --jobs 7 --bench gate_arrivals,div2_start,quadrature``. The sweep took 47.5
CPU minutes. The gate arrivals rows are judged there, the other two nominally.

.. list-table::
   :header-rows: 1
   :widths: 14 24 15 15 15 17

   * - bench
     - figure
     - ss_cold
     - ff_hot
     - ss_rc_low
     - ff_rc_high
   * - gate_arrivals
     - shortest high or low time (``gate_arrival_pulse``, at least 40%)
     - 46.58%, met
     - 49.72%, met
     - 49.74%, met
     - 48.70%, met
   * - gate_arrivals
     - cases that break a rule (``gate_arrival_misses``, at most 0)
     - 0, met
     - 0, met
     - 0, met
     - 0, met
   * - gate_arrivals
     - set after preset, latest stop after the close
     - 59.7 ns, 2.53 periods
     - 35.8 ns, 2.61 periods
     - 33.1 ns, 2.69 periods
     - 61.9 ns, 2.57 periods
   * - gate_arrivals
     - stuck cases that left i = ib before set rose
     - 0
     - 1
     - 0
     - 2
   * - div2_start
     - latest start from i = ib (nominal)
     - 1013.9 ns, not in order
     - 10.90 ns
     - 11.02 ns
     - 10.86 ns
   * - quadrature
     - largest departure from 90 deg (nominal)
     - 0.37 deg
     - 0.39 deg
     - 0.31 deg
     - 0.34 deg

Blocks that stop working or miss a row
--------------------------------------

- **band_hold misses at ss_rc_low.** The row reads -0.300 V. Its high end is band 0, chosen at
  105 C and 1.89 V and held at -40 C and 1.71 V, where its upper target (1583.25 MHz) lies beyond
  the band's reach. Band 0 runs at 1581.3 MHz at the top of the window here, far above the 1150 MHz
  that the outputs need, so band search never keeps it for a target in range, but the row takes
  every band's window. Its low end is band 15, a band in range: chosen at -40 C and 1.71 V and
  held at 105 C and 1.89 V, its lower target (967.87 MHz) needs 0.378 V, 72 mV below the window.
  The largest drift at a fixed band and control voltage is 7.41% (band 31 at 1.25 V), against
  5.39% at ss_cold and 3.49 to 4.42% at the ff crossings. We have not measured why. The likely
  cause is that low resistors raise the bias currents while the devices stay slow, which moves
  the balance between the fixed current's fall and the tuning current's rise with temperature.
  The case is listed in signoff/pending.
- **model_agreement misses at three crossings.** 24.29, 23.87 and 37.92% at ss_cold, ff_hot and
  ff_rc_high, 15.09% at ss_rc_low, with each lock run held whole. The same row misses at tt, ss
  and ff, and its cause is open (signoff/pending). Lock itself is met everywhere.
- **The loop bench had no routed delays at the crossings (mended).** Its first runs stopped at
  once, because the flow's delays name tt, ss and ff only. The bridges now take the delays of the
  crossing's devices.
- **The quadrature bench's search ran the ring fast at ss_cold (mended).** Its first held run
  started from the static operating point, which leaves the ring's supply node vr at vdd, and band
  7 ran at 883.2 MHz at 0.925 V against 850.1 MHz on the ring alone (+3.9%, over the bench's 3%).
  The search's first run now starts vr at 0.75 of vdd, as the loop bench does, and ss_cold gives
  2.90 deg nominally. The runs from the corner's nominal points, which CI makes, carry vr in their
  start already.
- **div2_quad stays at i = ib at ss_cold, 1150 MHz.** The div2_start case that starts i and ib
  high and releases preset at 10.435 ns ends its 1 us run with i and ib both near 0.07 V and q
  and qb near 1.41 V, so the outputs never toggle in quadrature (14 rising edges over all
  phases in the first 40 ns). The 850 MHz cases at ss_cold start in 10.1 and 10.7 ns, and the
  bench stops before its last case (1150 MHz, i and ib low). The same
  case on the circuits of commit 7dee326, before the gate took preset, gives the same 1013.9 ns,
  so it belongs to the equal latches, whose crossings had not been run since they landed. It is
  listed in signoff/pending (``crossing_div2_start``) and has not been worked on.
- **The divider's count at ss_rc_low is met now.** With the routed control at 1.81 ns and the top
  test clock at 1660 MHz, 5% above the ring's fastest point, no division is miscounted. The former
  miss (55 of 134 at 1688 MHz, control at 2.0 ns, commit aa2110c) is not seen again.

Plan figures missed
-------------------

These are budgets of the architecture, not rows of the specification.

- The largest band step is 5.01% at ss_cold and 5.31% at ff_rc_high, against 5%.
- Kvco/f over the lock windows falls to 0.119 per volt at ss_rc_low and rises to 0.255 at
  ff_rc_high, against 0.16 to 0.20. At ss_cold it stays at 0.169 per volt or more, and every lock
  window there lies inside 0.45 to 1.25 V (0.554 to 1.113 V).
- The pump current at the lock point runs from 7.31 uA (ff_rc_high) to 18.6 uA (ff_hot). Phase
  margin stays at 62.5 deg or more at every crossing.

Not run at the crossings
------------------------

The sampled rows (quadrature and div2_start over mismatch) were run nominally only, and the
start-up and sequence benches, the closing bench among them, were not run at the crossings.
