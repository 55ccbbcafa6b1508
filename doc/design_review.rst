Design review
=============

The plan was read by reviewers who had only the specification and the plan, and who worked
concrete cases through it by hand and with small Python models. No circuit was simulated in
that review. The plan was then fixed. A second reading found five more cases (S1 to S5), which
were checked here with the shortest run that shows each. A third round (T1 to T11) read the
first transistor loop and the revised plan, and a fourth (U1 to U8, with V1 to V5) read the
drawn ring, the flow and the sequences.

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
     - The model's ``phase_margin`` row at every corner, in every band at both gain ends of
       its lock window, with the measured R, C, icp and Kvco. T8 later halved icp. The planted
       fault ``loop_filter_short_zero`` draws R1 at a quarter of its length, and the row then
       fails with 33.27 degrees at tt (model bench, patch applied to a copy).
   * - R2
     - The modulator's noise through the loop is 10 to 11 ps at ratio 8.5, not 8 ps, and
       15 ps at 1.3 times the loop gain, so the first total of 15.9 ps missed the limit.
     - high
     - Jitter budgeted at ratio 8.5 with 10.5 ps for the modulator and 10 ps for the
       oscillator (L(1 MHz) of -96 dBc/Hz at 850 MHz), bandwidth set at ss in the lowest band.
     - The model's ``jitter`` row at ss, and a unit test of the modulator noise against its
       closed form (``tests/test_model.py``). See also S5 and T8. The row is met: 11.89 ps at
       ss (model bench, clean-clone CI run of commit a6ec6bd).
   * - R3
     - With 16 bands a band's lock window needed 0.25 to 1.45 V, outside the 0.45 to 1.25 V
       control window. Extraction adds fixed capacitance and shrinks the bank's ratio.
     - high
     - 32 bands with steps of 5% or less, bank sized for 2.45:1 with wire loads, lock window
       vmid plus or minus (half the larger step, 0.4% and 1% drift), Kvco/f of 0.11 per volt
       or more, successive approximation plus one neighbour trial.
     - The ring bench prints each band's lock-window ends at every corner on the extracted
       ring: 0.53 to 1.15 V at tt, 0.50 to 1.18 V at ss and 0.55 to 1.12 V at ff, with the
       largest step 4.08, 4.73 and 3.54%. The logic bench runs band search from start-up at ratios 8.5,
       10.3 and 11.5 and a calibration that cannot succeed (row ``logic_bench``).
   * - R4
     - The quadrature shares were overspent. A 1.5% duty error of vco_buf alone is 2.7
       degrees, and its own mismatch had no share, so the total reached 5.6 to 5.8 degrees.
     - high
     - vco_buf duty under 0.7% (1.3 degrees), crossing and latch skew under 4 ps (0.8
       degrees), 3 sigma mismatch under 12 ps (2.5 degrees) at 575 MHz.
     - The quadrature bench (row ``quadrature``, 20 mismatch samples at tt, ss and ff, each at
       the corner's nominal band and vtune). With equal latches, vco_buf's own divider driver
       and matching sizes it gives 1.81, 2.32 and 1.51 deg at tt, ss and ff, every sample with a
       figure (extracted ring, clean-clone CI run of commit a6ec6bd); it was 7.49 deg at ss.
   * - R5
     - One synchronised enable cannot meet four gate latches that close a quarter period
       apart. Clock-to-Q plus setup of 0.44 ns at tt and 0.92 ns at ss lands on the 90 or
       180 degree latch's closing edge somewhere in the range, giving a runt or a wrong order.
     - high
     - The enable is synchronised on clk_0 and retimed phase by phase, each retime and latch
       within that phase's low time.
     - The ``pulse_enable``, ``pulse_ref_loss`` and ``pulse_closing`` rows (enable, ref_loss and
       closing benches, whole transistor loop at 515 MHz, tt, ss and ff), which also print the
       order of the phases' last and first edges. The gate arrivals bench closes and reopens the
       gate at 425 and 575 MHz from a clock source, with the stop and start order checked, at tt,
       ss, ff and the four crossings (``gate_arrival_misses`` 0 everywhere). No bench prints each
       latch's margin, and the whole loop does not run the gate at 425 and 575 MHz
       (``gate_frequency_range`` in ``signoff/pending``).
   * - R6
     - Nothing checked the divider's control timing. A combinational n_int + c path takes
       3.2 to 5 ns at ss against a 2.6 ns window, and a late bit turns 7 to 8 into 11.
     - high
     - div_p and div_ext come straight from flip-flops, decoded one cycle ahead. The path
       from fb_clk to the divider is constrained to 2.0 ns at the slow corner.
     - ``rtl/mash11.sv`` registers both outputs (tests/test_mash11.py). To close timing the
       flops now hold the code XOR its reset value, so three of the six pins pass one inverter
       after their flop. The routed path takes 1.77, 0.95 and 0.64 ns at ss, tt and ff
       (Physical design of the control logic, Results), and the divider bench, which changes
       the control at that time or 3 oscillator cycles after fb_clk through ratios 7 to 13,
       counted every division right at every corner in the clean-clone CI run of commit
       44dfa6a (row ``divider_count``).
   * - R7
     - The sequences run as one deck would need 7 to 9 us of simulated time, 26 to 57
       minutes a corner, and were not budgeted.
     - medium
     - Three pulse benches from the lock point, each at most 4.5 us and on its own core. The
       lock run takes 3 us, and every long bench prints its step count and CPU time.
     - The loop bench prints its step count and CPU time at every corner, and decides on the
       split from its own step rate (T11). The enable, ratio_step and ref_loss benches run
       0.36, 1.36 and twice 1.4 us and print their step counts and CPU times. They run in the
       sign-off run at tt, ss and ff, about 110 CPU minutes in all in the clean-clone CI run of
       commit a6ec6bd, whose pulse rows gave 48.37% or more.
   * - R8
     - A 1% ratio step down makes the feedback edge lead on about a quarter of the cycles near
       the peak, so a detector that needs a count of exactly 32 drops lock on a third to half
       of such steps.
     - medium
     - Lock holds for counts of 31 to 33. Loss needs two windows in a row off by 2 or more,
       and is blanked for 2 us after a ratio commit.
     - The logic bench's 1% steps up and down at 8.5, 10.3 and 11.5, at loop gain 0.5 and 2,
       over 50 seeds (row ``logic_bench``), and the ratio_step bench on transistors at tt, ss
       and ff outside CI (row ``pulse_ratio_step``, with pump_en and the gate held).
   * - R9
     - On reference loss the down output stayed latched for 2 + 8 feedback cycles before the
       pump was tristated, pulling vctrl 58 to 94 mV low.
     - medium
     - While locked, the monitor tristates the pump and resets the detector at the first
       feedback period with no reference edge. The count of 8 only declares the loss.
     - The model's ``relock`` row with the monitor's rules and the pump's leakage, and the
       logic bench's reference losses of 1 us and 100 us. S2 changed the rule to two empty
       periods. The ref_loss bench times pump_en and gate_en against the monitor's rules on
       transistors, outside CI (row ``pulse_ref_loss``).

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
     - The first ring drifted -241 to -52 ppm/C and about 60%/V at a fixed band (tt,
       schematic). Fixed with T1: the project row ``band_hold`` at tt, ss and ff, where every
       band chosen at one corner of supply and temperature must still reach its lock window's
       targets at every other within 0.45 to 1.25 V.
   * - S2
     - A 1% ratio step moves the mean phase error by about 1.1 ns, which cuts the 1.5 ns lead
       to 0.4 ns. The modulator then brings some feedback edges ahead of their reference
       edge, and a monitor that trips at the first feedback period without a reference edge
       opens the loop while the reference is present.
     - high
     - The monitor tristates only after two feedback periods in a row without a reference
       edge, with a capture that cannot lose two edges in one period. The down pulse is
       budgeted at about 25 ns, and pump_en must stay high through ratio_step.
     - Fixed in ``ref_monitor`` (two empty periods, and a Gray-coded capture of reference
       edges). The logic bench's 1% steps, its single reference edge 1 ns late, and its
       reference losses of 1 us and 100 us (row ``logic_bench``), and the planted fault
       ``monitor_toggle_capture``. The ratio_step bench holds pump_en high through 1% steps
       up and down on transistors (row ``pulse_ratio_step``).
   * - S3
     - Between ratios 7 and 8 the divider changes from two to three active cells. A bypassed
       cell that is still clocked is left halfway through its count, so the next division
       of 8 ends after 4 cycles, a 4.7 ns error each time a 7 occurs.
     - high
     - Each bypassed cell is held in its end-of-count state until it is used again.
     - The divider bench (project row ``divider_count``) counts the cycles of every division
       through every ordered pair of 7 to 13 and fixed ratios 4 to 31, at 1150 MHz and one band
       step above the fastest point of any band at the corner (T4), with the control at its
       latest time after fb_clk, at every corner. Fixed: bypassed cells are held in their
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
     - Fixed in ``sequencer`` with T10's threshold of 1.1%. The logic bench's three commits
       8.5, 8.75, 9.0 and 9.25, where band search runs and lock returns within 15 us (row
       ``logic_bench``).
   * - S5
     - At n_frac 0x8000 the first accumulator alternates between 1 and 0x8001, so the phase
       error repeats +0.5, 0, -0.5, 0 oscillator periods (checked with ``omel/mash.py``). That
       is one tone at 25 MHz, which the loop filters to about 4 ps, not the 10.5 ps budgeted,
       and 8.5 + 1/65536 gives the same pattern. The jitter row would pass where most ratios
       miss.
     - high
     - The model's jitter row is judged as the worst over ratio 8.5, nearby ordinary
       fractions (n_frac 0x8A3D among them) and 11.5.
     - The model's jitter row scans n_frac in steps of 1/256 from 8.5 to 11.5 (T8) and takes
       the whole estimate at the worst fraction, at 8.5 and at 11.5. At ss the modulator's
       worst fraction is 8.59375 (n_frac 0x9800).

Third review
------------

T1 to T7 came from reading the first transistor loop's netlists, benches and waveforms. T8 to
T11 came from a reader who had only the specification and the revised plan, and who checked
its numbers with a small loop model and a bit-exact MASH 1-1.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - At a fixed band and control voltage the first ring moved about 60%/V with supply and
       -52 to -241 ppm/C, so the supply range alone moved it about 11% against a lock window
       of 5.6%.
     - high
     - The V-to-I takes ibias_vco, whose Vgs-over-R loop falls with temperature as the ring
       speeds up, and the three stages share one supply node fed from a pfet current source,
       so the ring sets its own swing. Kvco/f is 0.16 to 0.20 per volt.
     - The project row ``band_hold`` at tt, ss and ff. Met by 0.094, 0.092 and
       0.022 V at tt, ss and ff (band_hold bench, schematic). At a fixed band and control
       voltage the ring still moves 3.4 to 4.35% over both ranges together, against the plan's
       2% (``band_drift`` in ``signoff/pending``).
   * - T2
     - bias_ref was a Vgs-over-R loop, where the specification names a beta multiplier with a
       start-up leg.
     - medium
     - The pump's current comes from a beta multiplier with its start-up leg. The Vgs-over-R
       loop stays for the oscillator's current, started by the multiplier, because the
       multiplier's current rises about 70% over temperature.
     - ``make bias_start`` (slow and fast supply ramps and a late enable) at every corner. The
       model bench prints icp and icp x R1 at every corner, and its phase margin and jitter
       rows judge the spread. icp is
       25.15, 25.45 and 24.82 uA at tt, ss and ff (loop bench), and icp x R1 is 0.377 V at tt
       and 0.452 V at ss (model bench).
   * - T3
     - An off bank bit's bottom plate floated, and band 0 crept 0.3% in 400 ns.
     - medium
     - A long, weak pfet holds every off plate at the ring's supply node.
     - The ring bench at every corner, with the bands remeasured (``vco_low``, ``vco_high``,
       ``band_overlap``).
   * - T4
     - Band search runs every band at vmid, beyond the 1150 MHz at which the divider was
       counted.
     - high
     - The divider is counted at the fastest point of any band in the control window at each
       corner, plus one band step (5%).
     - The divider bench (row ``divider_count``) at tt, ss and ff. No division miscounts
       at any corner (divider bench, schematic).
   * - T5
     - In div2_quad a state with i equal to ib is kept by the forward paths, and only the
       minimum keepers break it.
     - high
     - The keepers are equal, and preset sets both latches (i and q high) while the sequencer
       holds it. The set is strong enough that the slave keeps full levels through preset, so a
       release in any clock phase starts from it.
     - The project row ``div2_start``: start from i = ib and q = qb with preset held to 10 ns and
       released in a different quarter of the clock period in each case, 20 mismatch samples at
       tt, ss and ff. The quadrature is right 0.51, 0.41 and 0.42 ns after the release at worst
       (start_ns 10.95, 11.06 and 10.86 ns, div2_start bench, schematic, commit f18faa0). The
       planted fault ``div2_slave_clock_swap`` swaps the slave latch's clocks, and the row then
       fails with 1018.8 ns, the length of the run (div2_start bench at tt without mismatch,
       patch applied to a copy of commit f18faa0).
   * - T6
     - At ff the whole-loop deck had no operating point that ngspice found reliably.
     - high
     - Every loop run starts with uic from the static blocks' own operating point and set
       levels, and the lock run decides on the split from its step rate.
     - ``lock`` at tt, ss and ff. Met at tt, ss and ff (27.6 ps at
       ff, loop bench, schematic); five start voltages each started every time.
   * - T7
     - The loop bench co-simulated mash11 alone, while the monitor and lock detect also act in
       lock.
     - medium
     - The loop bench co-simulates omel_ctrl, loaded in its locked state, through stated
       bridge delays and a kit buffer on every analog control.
     - ``lock`` at every corner; the ten transistor cycles of a split run count with
       omel_ctrl in d_cosim.
   * - T8
     - icp of 50 uA at the measured gain put the crossover near 1.5 to 1.9 MHz, where the
       modulator term alone was 14.3 ps.
     - high
     - icp 25 uA with a 15% offset, set from the measured Kvco. The modulator term is scanned
       over n_frac in steps of 1/256 from 8.5 to 11.5.
     - The model's ``jitter`` row at ss at the worst fraction, 8.5 and 11.5, and
       ``tests/test_model.py`` at n_frac 0x8001 and 0x9800 with the plan's loop. Met: 11.89 ps at ss
       (clean-clone CI run of commit a6ec6bd), where it was 58.0 ps before the filtered bias.
   * - T9
     - band_hold as first written asked only for the frequency that vmid gives elsewhere, which
       a 2% drift passes at 0.142/V.
     - medium
     - Targets are the lock window's ends at each choosing point, with half the measured step,
       0.48% and 1.1%.
     - ``band_hold``, and ``tests/test_band_hold.py``, where a ring with 2% drift at 0.142/V
       fails.
   * - T10
     - A commit threshold of exactly 1% closes the gate on some 1% steps after rounding and not
       on others.
     - medium
     - Band search runs again only when a commit moves the ratio more than 1.1% from the last
       searched ratio.
     - The logic bench's 1% steps up and down at 8.5, 10.3 and 11.5 at loop gain 0.5 and 2,
       over 50 seeds, with band and gate_en held (row ``logic_bench``).
   * - T11
     - Twelve whole-loop runs of 4.5 us need at least 86 minutes on 8 cores.
     - medium
     - The lock run decides on the split at 0.3 us from its own step rate; the pulse benches
       are capped at 2.5 us of transistor run.
     - The loop bench prints its step count, CPU time and its decision at every corner; CI
       prints its wall time at its end.

Fourth review
-------------

The fourth round (U1 to U8) read the drawn ring, the flow and the sequences, and V1 to V5
were added on a second reading. Rows whose test is not built yet name their row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - The pump's cascode bias (pb, vcas) had a zero-current state and no start-up, so after a
       supply ramp or a late enable it carried 0.07 uA against 10.12 uA at tt.
     - high
     - vcas comes from a diode fed by the pump's own copy of ibias, and bias_ref's oscillator
       loop gets a start-up that turns itself off once the loop carries its current.
     - Project rows ``pump_start`` and ``bias_start`` at tt, ss and ff in CI. pump_start gave
       1.000 at tt, ss and ff and at the four crossings, and bias_start 0.64, 0.83 and 0.47 us
       at tt, ss and ff (0.47 to 0.79 us at the crossings) (pump_start and bias_start benches,
       schematic, commit f1234f7).
   * - U2
     - Jitter is 57.7 ps at ss, 56.6 ps of it from the oscillator's bias path.
     - high
     - A filtered fixed gate for the ring source, the tuning current on a gate of its own, and
       band_hold kept with a higher Kvco/f.
     - The ring's fixed current goes through a 200 kohm, 29 pF low pass onto vbp, bypassed
       while preset is held, and the tuning current reaches vr through a mirror of gain 28.
       The noise estimate at ss names its ten largest devices before and after (Oscillator in
       the design failures notes): -76.0 to -95.97 dBc/Hz at 1 MHz at 850 MHz (schematic ring).
       jitter is 11.89 ps at ss (model bench on the kept loop, extracted ring, estimate from
       simulated sensitivities and device noise); band_hold 0.051, 0.034 and 0.119 V at tt, ss
       and ff (band_hold bench, extracted ring).
   * - U3
     - The modulator gives 10.5 of the 15 ps at ss.
     - medium
     - The model chooses icp x R1, R3 and C3 for the lowest jitter at the worst fraction at
       ss, with phase margin of 57 degrees or more.
     - ``make choice`` (``omel/choice.py``) with model bench runs at tt, ss and ff: xnb at 32
       units, R1 22.8 kohm, C1 61.8 pF, R3 4.9 kohm, C3 7 um. On the present V-to-I the
       modulator gives 8.47 ps at ss and phase margin is 63.19 and 57.96 deg at tt and ss
       (model bench). A rerun of the choice on the present V-to-I picked 48 units and R1 30 kohm
       (6.89 ps), but its filter fit missed at ff, so it was not kept (Loop model in the design
       failures notes).
   * - U4
     - Quadrature at ss misses, and signoff judged the row at tt only.
     - high
     - The lock's quadrature row names tt, ss and ff. Each sample runs at its corner's nominal
       band and vtune. div2_quad's latches are made equal, with a defined start.
     - The ``quadrature`` row at tt, ss and ff: 1.81, 2.32 and 1.51 deg, every sample with a
       figure, against 4.61, 7.49 and 2.76 deg before the change (quadrature bench, extracted
       ring, 20 samples a corner, signoff sim on commit f18faa0; before, the clean-clone CI run of
       commit a092561). The systematic part is -0.33 deg at each corner, and the largest 3 sigma of
       one pair is 2.09 deg at ss. After the gate took over the divider's set, the clean-clone CI
       run of commit 6417cb7 gave 1.44, 1.80 and 1.20 deg with all 60 samples (the bench drives
       the set from its own source).
   * - U5
     - At ss, 1.71 V, -40 C band 1's lock window reaches 0.39 V, where the V-to-I has no gain.
     - high
     - The V-to-I keeps Kvco/f of 0.16 per volt down to 0.45 V there.
     - ``make crossings`` runs the ring, model, band_hold and loop benches at the four crossings
       (Corner crossings notes, circuits of commit 9fd30a4, extracted ring). At ss_cold the
       tuning mirror of gain 28 keeps Kvco/f at 0.169 per volt or more over lock windows from
       0.554 to 1.113 V, and the model bench gives phase margin 65.91 deg, relock 4.76 us and
       jitter 13.14 ps there. Phase margin is 62.47 deg or more at every crossing, and lock is
       met at every crossing. band_hold misses at ss_rc_low (``crossing_band_hold``) and
       model_agreement at three crossings (``crossing_model_agreement``).
   * - U6
     - model_agreement is 21.4 to 24.8% on the extracted ring.
     - medium
     - Find and model the dynamic the model lacks.
     - The loop runs start the bank plates from a 0.8 us free run, and the time-domain model
       carries the tuning path's lag and the pump's pulse charge (``make agreement`` prints both
       step responses cycle by cycle). model_agreement is 3.16, 3.79 and 3.23% at tt, ss and ff
       (loop bench, extracted ring, clean-clone CI run of commit a6ec6bd). The crossings were
       run before the change (``crossing_model_agreement``).
   * - U7
     - The pulse rows and two faults run outside CI.
     - high
     - Every row and fault in CI within 90 minutes.
     - The sign-off run measures the three pulse rows and quadrature at tt, ss and ff and plants
       the three faults of signoff/omel.toml, none release-only; signoff/vco_ring.toml plants the
       layout fault. The clean-clone CI run of commit a6ec6bd took 78 min 37 s and caught every
       fault, and each command bench printed its CPU minutes (README, CPU minutes by bench).
   * - U8
     - divider_count misses at ss_rc_low.
     - medium
     - Rerun with the routed delays, and mend the divider if it still misses.
     - divider_count is met at ss_rc_low with the routed control at 1.81 ns and a 1660 MHz test
       clock (divider bench, make crossings on commit 9fd30a4), and at the other three
       crossings.
   * - V1
     - The ring bias filter is still settling when band search starts.
     - high
     - A switch across the filter's resistor while preset is held; a start-up bench from
       enable through band search.
     - The filter's resistor has a transmission gate across it while preset is held, and the
       ring current settles within 0.5% by 1.2 to 1.8 us at tt, ss, ff and ss_cold, with a
       0.023 to 0.039% step when preset falls (bias_settle bench, tuning gain of 24; 1.45,
       1.83 and 1.18 us at tt, ss and ff with gain 28). The ``startup`` bench (project row
       ``startup_band``, outside CI) keeps the model's band at tt and ss on the filtered bias and
       misses by one band at ff, where the target lies near the middle of two bands and the
       whole circuit runs about 0.33% under the ring bench's deck; the bias is settled there
       (``startup_bench`` in ``signoff/pending``). The logic bench's plant carries the bias
       settling from bias_en, and its start-up cases check that the first trial counts a
       settled ring.
   * - V2
     - A tuning pole down to 10 MHz costs 6.5 degrees at the crossover.
     - high
     - The tuning pole stays at 33 MHz or above and is counted in phase margin.
     - The model bench measures the tuning path at the lock point (a pole and an excess delay)
       and the model counts both in phase margin and jitter. The present V-to-I lags as a
       12.96 MHz pole at ss and 15.48 MHz at tt, against the plan's 33 MHz (``tuning_pole`` in
       ``signoff/pending``). Phase margin is 63.19 and 57.96 deg at tt and ss (model bench,
       extracted ring). At the crossings the pole is 12.5 to 17.3 MHz and phase margin 62.47
       deg or more (make crossings on commit 9fd30a4).
   * - V3
     - 60 minutes of CI cannot hold every row and fault.
     - high
     - CI within 90 minutes on 8 cores with a per-bench CPU table.
     - As U7: 84 min 38 s on eight cores with every row and fault (clean-clone CI run of
       commit 6417cb7), and the README's CPU table by bench and corner from that run. Each
       sequence run stays within 2.5 us of transistor run.
   * - V4
     - Growing div2_latch for matching loads clk and clkb.
     - medium
     - vco_buf drives the divider's first TSPC cell from its own driver (``clk_div``), so clk
       and clkb carry div2_quad alone. The latches' clocked devices then grow too, since the
       mismatch of the clocked nfet set the latch's share, and clk still carries less than it
       did with the TSPC cell and its dummy.
     - vco_buf's clk and clkb duty within 49.2 to 50.9% and its crossing duty (clk against clkb)
       within 49.7 to 50.2% at 3 sigma over tt, ss and ff (quadrature bench, extracted ring, commit
       f18faa0). ``divider_count`` is 0 at tt, ss and ff (divider bench, commit f18faa0); the
       crossings were not rerun.
   * - V5
     - On the plan's own scale the filtered oscillator is about 7.9 ps, so the total is near
       12.6 ps.
     - medium
     - The jitter split is restated from the measured oscillator noise.
     - The oscillator reaches -95.97 dBc/Hz at ss (noise estimate, schematic ring), and jitter
       is 11.89 ps: modulator 8.47, bias path 7.48, ring 2.68, pump 2.27, R1 1.01 and R3
       0.51 ps (model bench at ss, extracted ring).
   * - V6
     - preset rose with gate_en's fall and stopped the divider before the gate had closed, so
       clk_0 ran on.
     - high
     - The gate closes on preset and sets the divider 37 to 55 ns later.
     - Rows ``pulse_closing``, ``closing_rules``, ``gate_arrival_pulse``, ``gate_arrival_misses``.
