Control logic
=============

The control logic is ``omel_ctrl``, synthesisable SystemVerilog with two clocks: ref_clk
(100 MHz) and fb_clk from the feedback divider (shortest period 7.8 ns). It starts the loop,
chooses the band, detects lock and its loss, watches the reference, holds the registers and
runs the modulator. Every output to an analog block leaves a flip-flop through at most one
gate: an inverter on three divider pins, or a gate of two flip-flops where the reference
monitor must act while ref_clk is missing.

.. list-table::
   :header-rows: 1

   * - module
     - clock
     - function
   * - ``omel_ctrl``
     - both
     - top level, and the gates that merge the monitor into pump_en, pfd_rst, gate_en and lock
   * - ``sequencer``
     - ref_clk
     - start-up, acquisition, relock and the ratio commit rule
   * - ``band_search``
     - ref_clk
     - successive approximation over band[4:0] and the neighbour comparison
   * - ``lock_detect``
     - ref_clk
     - lock and loss of lock from 32-cycle windows
   * - ``feedback_counter``
     - both
     - feedback edges counted in a window of reference cycles (band search and lock detect
       each have one)
   * - ``ref_monitor``
     - fb_clk
     - reference loss: tristate, freeze and gate
   * - ``regs``
     - both
     - register block and the ratio handshake
   * - ``mash11``
     - fb_clk
     - MASH 1-1 modulator
   * - ``sync_level``, ``reset_sync``
     - either
     - two-flop synchroniser, and reset asserted at once and released on the clock

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - clock
     - meaning
   * - ref_clk, fb_clk
     - in
     -
     - reference and divided feedback
   * - rst_n
     - in
     - none
     - reset, low active
   * - reg_addr[1:0], reg_wdata[15:0], reg_we
     - in
     - ref_clk
     - register write, sampled on the rising edge
   * - reg_rdata[15:0]
     - out
     - ref_clk
     - register at reg_addr, one cycle after the address
   * - lock
     - out
     - ref_clk
     - the loop is locked (STATUS bit 0)
   * - bias_en
     - out
     - ref_clk
     - bias reference on
   * - preset
     - out
     - ref_clk
     - filter held at vmid
   * - pfd_rst, pump_en
     - out
     - both
     - detector held in reset, pump enabled
   * - band[4:0]
     - out
     - ref_clk
     - capacitor bank code, a higher code is a slower band
   * - div_p[3:0], div_ext[1:0]
     - out
     - fb_clk
     - divider ratio, from the modulator's flip-flops
   * - gate_en
     - out
     - both
     - output clock gate enable

Resets and crossings
--------------------

rst_n clears every flip-flop at once and is released through a ``reset_sync`` in each domain,
two edges of that domain's clock after the pin rises. The fb_clk domain stays in reset until
the ring runs.

.. list-table::
   :header-rows: 1

   * - signal
     - from, to
     - scheme
   * - ratio (20 bits)
     - ref_clk, fb_clk
     - request toggle through two flops; the word is held still until the acknowledge toggle
       comes back, and the feedback side takes all 20 bits on one edge
   * - counting window
     - ref_clk, fb_clk, ref_clk
     - window level through two flops each way; the count is read once the returned window is
       seen low, so it has stopped for at least one ref_clk cycle
   * - reference edges
     - ref_clk, fb_clk
     - 3-bit Gray count of reference edges, sampled on each fb_clk edge
   * - armed, acknowledge
     - ref_clk, fb_clk
     - two flops
   * - lost, loss toggle
     - fb_clk, ref_clk
     - two flops
   * - pump_en, pfd_rst, gate_en, lock
     - both, output
     - one AND or OR of a sequencer flop and a monitor flop

The feedback clock is close in rate to the reference but unrelated in phase, so feedback edges
are never sampled by ref_clk. They are counted in the fb_clk domain inside a window that
ref_clk opens and closes. The window seen by fb_clk starts and ends two or three feedback
edges late, which moves each end of a count by one edge at most. A window that the feedback
side never saw open reads as zero edges.

Registers
---------

.. list-table::
   :header-rows: 1

   * - register
     - bits
     - reset
     - function
   * - CTRL (0)
     - 0 enable, 1 out_en, 2 band_force, 8:4 band_value
     - 0
     - start, output enable, band override taken at the next band search
   * - N_INT (1)
     - 3:0
     - 10
     - integer part of the mean ratio, 8 to 11; a write of any other value is refused, sets
       bad_ratio and changes nothing else; an accepted write clears bad_ratio
   * - N_FRAC (2)
     - 15:0
     - 0
     - fraction; a write commits the accepted N_INT and N_FRAC together
   * - STATUS (3, read)
     - 0 locked, 1 cal_done, 2 cal_fail, 3 ref_lost, 4 bad_ratio, 9:5 band
     - 0
     -

N_INT reads back the last accepted value. A commit made while the previous one is still in
the handshake waits and follows it, and the modulator takes each on one fb_clk edge about four
feedback cycles after the write.

Start-up and band search
------------------------

The sequencer leaves IDLE when enable is written. It has no bias-good input, so it waits a
fixed 256 reference cycles (2.56 us) for the bias to start, then 288 cycles (2.88 us) for the
preset, which settles in 2 to 2.7 us. The preset is held from reset, and pfd_rst stays high
from reset until the pump is enabled, because the detector's flip-flops are dynamic and have
no state until rst clears them.

.. list-table::
   :header-rows: 1

   * - state
     - bias_en
     - preset, pfd_rst
     - pump_en
     - gate
     - leaves
   * - IDLE
     - 0
     - 1
     - 0
     - 0
     - enable set: BIAS
   * - BIAS
     - 1
     - 1
     - 0
     - 0
     - 256 cycles: PRESET
   * - PRESET
     - 1
     - 1
     - 0
     - 0
     - 288 cycles: SEARCH
   * - SEARCH
     - 1
     - 1
     - 0
     - 0
     - search done: ACQUIRE, or FAIL when the kept band misses by more than 8 counts
   * - ACQUIRE
     - 1
     - 0
     - 1
     - 0
     - lock: LOCKED; 1500 cycles (15 us) or a far commit: PRESET
   * - LOCKED
     - 1
     - 0
     - 1
     - out_en
     - reference loss: RELOCK; loss of lock or a far commit: PRESET
   * - RELOCK
     - 1
     - 0
     - 1
     - 0
     - lock: LOCKED; 1500 cycles after the return or a far commit: PRESET
   * - FAIL
     - 1
     - 1
     - 0
     - 0
     - a commit: PRESET

Clearing enable returns every state to IDLE.

Band search runs a successive approximation over band[4:0], from bit 4 down. A trial sets the
band, waits 16 reference cycles, and counts feedback edges in 256 reference cycles with the
modulator at the programmed ratio, so the target is 256 edges (0.4% a count). A trial of 256 or
more keeps its bit, because a higher code is slower. A trial takes 16 + 256 cycles and about
6 more for the count to come back, so five trials take 13.9 us.

The search then keeps whichever of the final code and its neighbour lies nearer 256, with a
tie going to the faster band (the lower code). Each code is counted once, and the neighbour's
count is already held: code + 1 was the last trial refused, and for code 31 the neighbour 30
was the code kept before it. Only when every trial ran slow (code 0) is band 0 counted, as a
sixth trial. The kept band is therefore exactly the one that ``omel.ring.search_band`` keeps
for the same counts, and the bench predicts it so. Calibration fails (cal_fail) when the kept
band's count is more than 8 away from 256, which is half the largest band step plus the
count's resolution. The sequencer then holds the preset and the pump off with the gate
closed until the next commit.

With band_force set, a search takes band_value at once and counts nothing.

Lock and ratio commits
----------------------

After the search the preset is released, the detector leaves reset and the pump is enabled
on the same edge. ``lock_detect`` counts feedback edges in windows of 32 reference cycles,
back to back apart from the 5 to 8 cycles that the count takes to come back. A window of 31
to 33 edges is good. Lock is declared after four good windows in a row, and the gate opens on
the same edge if out_en is set. Loss of lock needs two windows in a row off by 2 or more. A
bad window whose count comes back within 200 cycles (2 us) of a commit does not count towards
a loss. On loss the gate closes and band search runs again.

A commit whose mean ratio differs from the ratio of the last band search by more than 1.1%
closes the gate and runs band search. The test is exact on the 20-bit words,
\|N - N_searched\| x 1000 > N_searched x 11, and takes two cycles. After rounding to 16 bits a
1% step is 1.00008% from 8.5 and 0.99997% from 10.3, so a threshold of exactly 1% would
re-search on some 1% steps and not on others, and a 1% step must never close the gate.
Smaller commits keep the band and only blank loss of lock. A commit during a search restarts
it at the new ratio.

Reference monitor
-----------------

The monitor runs on fb_clk, since ref_clk is what it watches. Reference edges advance a 3-bit
Gray count in the ref_clk domain, which a capture flop samples on every fb_clk edge. A
feedback period held a reference edge when the capture differs from its value one edge
earlier. Two edges in one period still show as a change, where a toggle would cancel them.
The capture is the first synchroniser stage and is read a whole fb_clk period after it was
loaded. Because the Gray count changes one bit at a time, a capture made while it changes
only moves an edge into the next period.

While the sequencer is locked or relocking, the monitor acts on runs of feedback periods:

.. list-table::
   :header-rows: 1

   * - run
     - action
     - acts at
   * - 2 periods without a reference edge
     - pump_en low and pfd_rst high
     - the second feedback edge after the first one that latched down
   * - 8 periods without a reference edge
     - loss declared: modulator held (div_p and div_ext frozen), gate_en and lock low, STATUS
       ref_lost
     - the eighth feedback edge after the first one that latched down
   * - 4 periods with a reference edge
     - pump and detector released with the old band
     - the fifth feedback edge after the first returning reference edge

A single empty period is normal. A 1% ratio step leaves about 0.4 ns of the 1.5 ns lead, and
the modulator's swing then brings some feedback edges ahead of their reference edge, so one
period is empty and the next holds two edges. Two empty periods in a row need a slip of a
whole reference period. The down output that the first empty period latches is cut after two
feedback periods, about 20 ns at lock, plus the output delay of the flip-flop and its buffer.

The band register sits in the ref_clk domain and cannot change while the reference is
missing. gate_en and lock stay low after the return until the sequencer has seen the loss
(an acknowledge toggle), so the gate cannot reopen in the cycles before the sequencer enters
RELOCK. In RELOCK the lock windows restart once the monitor has released the pump, and the
sequencer reopens the gate after lock. If lock does not come within 15 us, band search runs
again.

Modulator
---------

``mash11`` is a MASH 1-1 with two 16-bit accumulators, clocked by fb_clk. Both accumulators
start at 1 after reset, which breaks up short cycles on simple fractions and makes every block
of 65536 cycles from reset count exactly 65536 n_int + n_frac. Its output c runs from -1 to +2,
so the ratio n_int + c swings from 7 to 13 for a mean of 8.5 to 11.5. The monitor's hold
freezes the accumulators and the divider pins together.

The next ratio is decoded one cycle ahead, so the divider pins come from flip-flops. The word
set after fb_clk edge k sets the length of the division from edge k to edge k+1. The codes of
n_int - 1 to n_int + 2 are formed from n_int alone, and the two carries and the delayed second
carry only select one of them. The flip-flops hold the code XOR its reset value (ratio 10), so
every one of them is a reset flop and three pins leave through an inverter. Both changes came
from the routed timing (Physical design of the control logic). Yosys's ``equiv_induct``
proved the pins' sequence equal to that of the previous modulator.

.. list-table::
   :header-rows: 1

   * - pin
     - meaning
   * - div_p[3:0]
     - N[3:0]
   * - div_ext[0]
     - N >= 8 (cell 2 of the divider in use)
   * - div_ext[1]
     - N >= 16 (cell 3 in use)

Synthesis
---------

``make rtl`` compiles the logic in Icarus and synthesises ``omel_ctrl`` in Yosys with
``read_slang``, ``synth -top omel_ctrl`` and ``check -assert -nolatches``. Undriven nets are
looked for before synthesis, because ``read_slang`` ties an undriven variable to x and
synthesis then folds it away without a word. The x that case statements leave in multiplexers
is removed first, and any tie-off that is still there fails the build. The tests put four
planted faults through the same target (a combinational hold, an ``always_latch``, an
undriven output bit and an open instance input), and each must fail.

Co-simulation
-------------

``benches/cosim/omel_ctrl_cosim.sv`` runs ``omel_ctrl`` in ngspice's d_cosim with Icarus, with
the input vector {rst_n, ref_clk, fb_clk} and the output vector {bias_en, pfd_rst, pump_en,
preset, gate_en, band[4:0], div_ext[1:0], div_p[3:0]}. When rst_n rises, bench code in the
wrapper loads the locked state through the hierarchy: enable and out_en set, the ratio
N_INT + N_FRAC/65536 committed and searched, band BAND, the sequencer locked with the gate
open, the lock detector's windows full and the monitor armed and idle. The modulator is left
in its reset state, so it steps from the first fb_clk edge after rst_n rises. Until
RELEASE_PS the wrapper holds pfd_rst high and pump_en low on its outputs while the logic runs.
Up to four register writes (WRITE0_PS to WRITE3_PS, each with its {reg_addr, reg_wdata} word
in WRITE0 to WRITE3) are presented 1 ps after the first ref_clk edge at or after their times
and held for one cycle. The output sequence benches use them for out_en and ratio commits.
Icarus time follows ngspice's, and the smoke deck checks that the release reaches the pins
at RELEASE_PS plus the output delay and half the slew.

Testbench
---------

The reset test starts every flip-flop at X, asserts rst_n with both clocks running, releases
it, and counts the output bits still X or Z four cycles of each clock later.

The logic bench (``benches/logic.py``) runs cocotb on Icarus and closes the logic's loops
around the loop model, ``omel.model.Plant`` with the typical corner's parameters. Reference
edges come from a schedule that a case may break, feedback edges from the model. After each
edge the bench reads the pins and sets the model's band, preset, pump_en and pfd_rst, and
after each feedback edge it starts the next division at the ratio on div_p and div_ext. No
feedback edge reaches the logic while bias_en is low. The model's filter starts at 0.45 V
before the preset pulls it to vmid. Register writes change the inputs 1 ps after a reference
edge.

The model's ring starts again from each rise of bias_en, at its settled frequency times
1 - exp(-t / tau) (at least 1%). tau puts it within 0.5% of settled 1.83 us after the enable,
the slowest of the bias_settle bench's figures (1.45, 1.83 and 1.18 us at tt, ss and ff,
schematic of bias_ref and vco_v2i with the ring's sources, make bias_settle on the circuits of commit
2a317bf). The start-up cases check that the first trial counts a ring within 1/256 of
settled.

.. list-table::
   :header-rows: 1

   * - case
     - checks
   * - start-up at 8.5, 10.3 and 11.5
     - lock; at least 4.7 us from bias_en to the first trial; the first trial counts a
       settled ring; pfd_rst and preset held until
       the pump is enabled; band as ``search_band`` keeps for the trial counts, and within one
       of the table's choice; each count within 2 of 256 f(vmid) / (N fref); gate at lock and
       not before; STATUS; mean division ratio and vctrl in lock
   * - calibration that cannot succeed (every band scaled so band 0 is 8% short at vmid)
     - cal_fail set and cal_done clear; gate and lock never rise; pump off and preset held
   * - 1% ratio steps at 8.5, 10.3 and 11.5, loop gain 0.5 and 2, 50 seeds each
     - lock, gate_en and pump_en never fall, band unchanged, no band search, over 3 us
   * - three commits from 8.5 to 8.75, 9.0 and 9.25
     - gate closes; band search runs and keeps ``search_band``'s band; lock within 15 us of the
       search's last trial; vctrl inside 0.45 to 1.25 V
   * - reference losses of 1 us and 100 us
     - pump tristated at the second feedback edge after the first empty period; down pulse
       15 to 35 ns; gate_en low by the declared loss; band held; lock and gate back within
       20 us of the return on the old band
   * - one reference edge delayed 1 ns past its feedback edge
     - pump_en and lock stay high
   * - refused writes of N_INT 7 and 12
     - bad_ratio set; N_INT and N_FRAC unchanged; a commit after them keeps the ratio;
       an accepted write clears bad_ratio
   * - target at a band's midpoint plus one count
     - the nearer band kept, as ``search_band`` predicts
   * - loss of lock (the ring moved 15% in lock)
     - lock lost and gate closed; band search runs and lock returns on a new band
   * - relock that does not come (ring moved and pump weakened during a 5 us loss)
     - no lock on the old band; preset back 15 us after the return; lock on a new band

A seed sets the number of reference cycles (0 to 63) before its commit, so each step meets the
modulator and the loop's phase at another point. Seeds step up from the base ratio, back,
down, and back, one commit each. Runs of one gain swap the model's parameters in lock, just
after a feedback edge's reset, so the detector starts idle.

The search, with its 2.88 us preset and five trials, takes about 17 us on its own, so a commit
that re-searches cannot lock within 15 us of the commit. The bench holds the three-commit case
to 15 us from the search's last trial, the sequencer's own acquisition limit, and prints the
time from the commit as well.

The bench prints ``unknown_outputs``, ``checks`` and ``failures``, and names every failed check.
It exits non-zero only when a simulation cannot run. An exception inside a case is a failed
check of that case, and the other cases still run.

Results
-------

These figures come from ``signoff sim signoff/omel.toml logic`` at the typical corner, with
the loop model's typical parameters (taken from the schematic block benches), and from
``make rtl`` and the smoke deck. The bench took about 320 s on one core of the shared machine.

.. list-table::
   :header-rows: 1

   * - figure
     - result
   * - checks, failures
     - 370, 0
   * - output bits unknown after reset
     - 0
   * - synthesis (Yosys generic cells, before mapping to the PDK)
     - 2139 cells, 406 flip-flops, no latch, no undriven net
   * - lock after enable at 8.5, 10.3 and 11.5
     - 20.93 us each, bands 15, 8 and 5
   * - three commits from 8.5
     - lock 18.4 us after each commit, 1.58 us after the search's last trial, vctrl 0.874 to 0.877 V
   * - reference losses of 1 us and 100 us
     - down pulse 20.8 and 19.8 ns, lock and gate back 1.79 and 1.78 us after the return
   * - 1% steps, 300 seeds
     - none lost lock, gate or pump; at loop gain 0.5 a step leaves up to 36 single empty
       feedback periods, never two in a row
   * - smoke deck
     - mean ratio 10.3000 over 180 cycles; release at RELEASE_PS plus 450 ps, as set
