Control logic
=============

The control logic is ``omel_ctrl``, synthesisable SystemVerilog clocked by ref_clk (100 MHz)
and fb_clk (shortest period 7.8 ns). Only the modulator, ``mash11``, is written so far. The
rest of this note is the description that the other parts are built to, and each of them
stands in ``signoff/pending`` until it exists.

Modulator
---------

``mash11`` is a MASH 1-1 with two 16-bit accumulators, clocked by fb_clk. Both accumulators
start at 1 after reset, which breaks up short cycles on simple fractions and makes every block
of 65536 cycles from reset count exactly 65536 n_int + n_frac. Its output c runs from -1 to +2,
so the ratio n_int + c swings from 7 to 13 for a mean of 8.5 to 11.5.

The next ratio is decoded one cycle ahead, so the divider pins come straight from flip-flops.
The word set after fb_clk edge k sets the length of the division from edge k to edge k+1.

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

Sequencer and band search
-------------------------

After reset the sequencer waits for the bias, holds vctrl at vmid through the filter's preset
and tristates the pump. pfd_rst must be high from power-up until the pump is enabled, because
the detector's flip-flops are dynamic and have no defined state until rst clears them. Band search is a successive approximation over band[4:0] followed by
one neighbour trial. Each trial waits 16 reference cycles and then counts feedback edges over
256 reference cycles with the modulator running at the programmed ratio. The band whose count
lies nearest the target is kept, the preset is released and the pump is enabled.

A ratio commit that moves the mean ratio more than 1% from the ratio of the last band search
closes the output gate and runs band search again. Small commits keep the band, and that 1%
is part of each band's lock window. Without this rule, three commits of about 3% each move the
ratio from 8.5 to 9.25 at ss while the count never leaves the lock range, and vctrl is driven
towards 1.65 V, far outside the pump's range, while lock is still reported.

Lock detect
-----------

Lock is declared after four windows of 32 reference cycles with a feedback count of 31 to 33,
and the output gate opens after lock if out_en is set. Loss of lock needs two windows in a row
off by 2 or more, and is blanked for 2 us after a ratio commit. On loss of lock the gate closes
and band search runs again.

Reference monitor
-----------------

The monitor is clocked by fb_clk. While locked, it tristates the pump and holds the detector in
reset only after two feedback periods in a row that hold no reference edge. Its capture must not
lose two reference edges that fall in one feedback period. A single empty period is normal: a 1%
ratio step moves the mean phase error by about 1.1 ns, which leaves 0.4 ns of the 1.5 ns lead,
and the modulator's swing then brings some feedback edges ahead of their reference edge.
pump_en must stay high through the ratio_step bench. The down pulse that stays latched until
the pump is tristated is budgeted at about 25 ns.

Loss is declared after 8 feedback cycles without a reference edge. The monitor then freezes
band and modulator and drops gate_en, so each output stops in its own low phase. When reference
edges return for 4 feedback cycles it releases detector and pump with the old band, and the
sequencer reopens the gate after lock. If lock does not come within 15 us, band search runs
again.

Registers
---------

.. list-table::
   :header-rows: 1

   * - register
     - bits
     - function
   * - CTRL (0)
     - 0 enable, 1 out_en, 2 band_force, 8:4 band_value
     - start, output enable, band override
   * - N_INT (1)
     - 3:0
     - integer part of the mean ratio, 8 to 11; other values are refused and flagged
   * - N_FRAC (2)
     - 15:0
     - fraction; writing it commits N_INT and N_FRAC together
   * - STATUS (3, read)
     - 0 locked, 1 cal_done, 2 cal_fail, 3 ref_lost, 4 bad_ratio, 9:5 band
     -
