Design review
=============

The plan was read by reviewers who had only the specification and the plan, and who worked
concrete cases through it by hand and with small Python models. No circuit was simulated in
that review. The plan was then fixed. A second reading found five more cases (S1 to S5), which
were checked here with the shortest run that shows each.

The last column names the test or run that covers a finding. Where that test is not built yet,
the finding's row in ``signoff/pending`` is named instead, and the finding stays open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The filter did not fit its own figures. With icp 100 uA, Kvco 150 MHz/V and N 10, a
       1.2 MHz crossover needs C1 of 165 pF, not 50 pF. With 50 pF the margin fell to 48 to
       51 degrees, and to 50 degrees at ss where R, C and icp x R1 run high.
     - high
     - icp 50 uA with a 7.5 uA offset, Kvco near 110 MHz/V, R1 15 kohm, C1 70 pF, C2 1.2 pF,
       third pole near 14 MHz. Loop gain stays within 0.75 to 1.25 of nominal and never above
       nominal at ss.
     - The model's ``phase_margin`` row at every corner with the measured R, C, icp and Kvco.
       Not built yet (``omel:spec:phase_margin``). The loop bench prints icp and Kvco at
       each corner now.
   * - R2
     - The modulator's noise through the loop is 10 to 11 ps at ratio 8.5, not 8 ps, and
       15 ps at 1.3 times the loop gain, so the first total of 15.9 ps missed the limit.
     - high
     - Jitter budgeted at ratio 8.5 with 10.5 ps for the modulator and 10 ps for the
       oscillator (L(1 MHz) of -96 dBc/Hz at 850 MHz), bandwidth set at ss in the lowest band.
     - The model's ``jitter`` row at ss, and a unit test of the modulator noise against its
       closed form. Not built yet (``omel:spec:jitter``); see also S5.
   * - R3
     - With 16 bands a band's lock window needed 0.25 to 1.45 V, outside the 0.45 to 1.25 V
       control window. Extraction adds fixed capacitance and shrinks the bank's ratio.
     - high
     - 32 bands with steps of 5% or less, bank sized for 2.45:1 with wire loads, lock window
       vmid plus or minus (half the larger step, 0.4% and 1% drift), Kvco/f of 0.11 per volt
       or more, successive approximation plus one neighbour trial.
     - The ring bench prints each band's lock-window ends at every corner (schematic now,
       extracted once drawn). The band search case in cocotb is not built yet
       (``omel:spec:logic_bench``).
   * - R4
     - The quadrature shares were overspent. A 1.5% duty error of vco_buf alone is 2.7
       degrees, and its own mismatch had no share, so the total reached 5.6 to 5.8 degrees.
     - high
     - vco_buf duty under 0.7% (1.3 degrees), crossing and latch skew under 4 ps (0.8
       degrees), 3 sigma mismatch under 12 ps (2.5 degrees) at 575 MHz.
     - The quadrature bench with 20 samples at every corner. Not built yet
       (``omel:spec:quadrature``).
   * - R5
     - One synchronised enable cannot meet four gate latches that close a quarter period
       apart. Clock-to-Q plus setup of 0.44 ns at tt and 0.92 ns at ss lands on the 90 or
       180 degree latch's closing edge somewhere in the range, giving a runt or a wrong order.
     - high
     - The enable is synchronised on clk_0 and retimed phase by phase, each retime and latch
       within that phase's low time.
     - A clock_gate bench at 425, 500 and 575 MHz at every corner, and the ``pulse_enable``
       and ``pulse_ref_loss`` rows. Not built yet (``omel:spec:pulse_enable``).
   * - R6
     - Nothing checked the divider's control timing. A combinational n_int + c path takes
       3.2 to 5 ns at ss against a 2.6 ns window, and a late bit turns 7 to 8 into 11.
     - high
     - div_p and div_ext come straight from flip-flops, decoded one cycle ahead. The path
       from fb_clk to the divider is constrained to 2.0 ns at the slow corner.
     - ``rtl/mash11.sv`` registers both outputs (tests/test_mash11.py). The divider bench
       changes the control at its latest time through ratios 7 to 13. The flow's slack on
       the path is not built yet (``omel:spec:logic_setup``).
   * - R7
     - The sequences run as one deck would need 7 to 9 us of simulated time, 26 to 57
       minutes a corner, and were not budgeted.
     - medium
     - Three pulse benches from the lock point, each at most 4.5 us and on its own core. The
       lock run takes 3 us, and every long bench prints its step count and CPU time.
     - The loop bench prints ``lock_timepoints`` and ``lock_cpu_s`` at every corner. On the
       schematic the 3 us lock run takes about 162,000 steps and 28 to 31 CPU minutes at tt, ss
       and ff, with three loop runs and other benches sharing the machine. The pulse benches
       are not built yet.
   * - R8
     - A 1% ratio step down makes the feedback edge lead on about a quarter of the cycles near
       the peak, so a detector that needs a count of exactly 32 drops lock on a third to half
       of such steps.
     - medium
     - Lock holds for counts of 31 to 33. Loss needs two windows in a row off by 2 or more,
       and is blanked for 2 us after a ratio commit.
     - A cocotb case of 1% steps at ratios 8.5 and 11.5 over 50 seeds, and the
       ``pulse_ratio_step`` row. Not built yet (``omel:spec:logic_bench``).
   * - R9
     - On reference loss the down output stayed latched for 2 + 8 feedback cycles before the
       pump was tristated, pulling vctrl 58 to 94 mV low.
     - medium
     - While locked, the monitor tristates the pump and resets the detector at the first
       feedback period with no reference edge. The count of 8 only declares the loss.
     - The model's relock run and the ref_loss bench. Not built yet
       (``omel:spec:relock``, ``omel:spec:pulse_ref_loss``). S2 changes this rule.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The band is fixed at lock, but the control window leaves only about 1.5% for
       temperature and supply drift after half a band step and the count resolution. A ring
       that locks cold and warms to 105 C can leave the window.
     - high
     - Measure each band's drift at a fixed code over -40 to 105 C and 1.71 to 1.89 V, and
       size the window for it, or compensate the ring current.
     - Measured at tt on the schematic, at vmid, -40 to 105 C and 1.71 to 1.89 V: bands 0, 15
       and 31 drift -241, -104 and -52 ppm/C, and about 60%/V with supply, so the ±5% supply
       range alone moves the ring about 5% at a fixed band, against 2 to 3% of room in the
       window. Band 0 misses the temperature range too. Still open (``band_hold_drift`` in
       ``signoff/pending``): the ring's own supply sensitivity needs a regulated ring supply.
   * - S2
     - A 1% ratio step moves the mean phase error by about 1.1 ns, which cuts the 1.5 ns lead
       to 0.4 ns. The modulator then brings some feedback edges ahead of their reference
       edge, and a monitor that trips at the first feedback period without a reference edge
       opens the loop while the reference is present.
     - high
     - The monitor tristates only after two feedback periods in a row without a reference
       edge, with a capture that cannot lose two edges in one period. The down pulse is
       budgeted at about 25 ns, and pump_en must stay high through ratio_step.
     - Not built yet: the rule stands in the Control logic note (section Reference monitor)
       and the case in ``signoff/pending`` (``ref_monitor_two_periods``).
   * - S3
     - Between ratios 7 and 8 the divider changes from two to three active cells. A bypassed
       cell that is still clocked is left halfway through its count, so the next division
       of 8 ends after 4 cycles, a 4.7 ns error each time a 7 occurs.
     - high
     - Each bypassed cell is held in its end-of-count state until it is used again.
     - The divider bench (project row ``divider_count``) counts the cycles of every division
       through every ordered pair of 7 to 13 and fixed ratios 4 to 31, at 1150 MHz with the
       control 2.6 ns after fb_clk, at every corner. Fixed: bypassed cells are held in their
       end-of-count state. The transistor loop at ratio 8.5 (``make loop85``, tt, schematic)
       locks with a lock error of 43 ps, and its phase error per cycle shows only the two
       levels of the modulator's tone, with no 4.7 ns jump.
   * - S4
     - Ratio commits that each move less than the loss-of-lock threshold keep the old band.
       Three steps from 8.5 to 9.25 at ss need vctrl near 1.65 V, far outside the pump's
       range, while lock is still reported.
     - high
     - A commit that takes the ratio more than 1% from the last searched value closes the
       gate and runs band search. That 1% is part of the lock window.
     - Not built yet: the rule stands in the Control logic note (section Sequencer and band
       search) and the case in ``signoff/pending`` (``band_search_on_commit``).
   * - S5
     - At n_frac 0x8000 the first accumulator alternates between 1 and 0x8001, so the phase
       error repeats +0.5, 0, -0.5, 0 oscillator periods (checked with ``omel/mash.py``). That
       is one tone at 25 MHz, which the loop filters to about 4 ps, not the 10.5 ps budgeted,
       and 8.5 + 1/65536 gives the same pattern. The jitter row would pass where most ratios
       miss.
     - high
     - The model's jitter row is judged as the worst over ratio 8.5, nearby ordinary
       fractions (n_frac 0x8A3D among them) and 11.5.
     - Not built yet: the model's jitter row (``omel:spec:jitter``) carries this rule.
