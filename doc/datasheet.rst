sicfwd datasheet
================

sicfwd carries one data bit at 2 Gb/s and a 1 GHz forwarded clock between two dies on an organic package, on SKY130 at 1.8 V. The far die serializes eight 250 Mb/s bits and drives them through a push-pull driver of about 350 ohm into a 50 ohm route. The near die terminates the route in a three-inverter shunt-feedback TIA, slices its output on both clock edges and deserializes the bits back to 250 Mb/s. The clock takes the same kind of driver, a shielded route and a TIA, is squared once for the module and is delayed for each lane by a turnaround line of NAND cells.

Every figure below names the bench that printed it and says whether the TIA in it was the schematic or its extraction. Every other block is simulated from its schematic with estimated wire loads. The lane figures come from ``sicfwd/lane.py``, the others from the decks in ``benches/`` run with ``make bench BENCH=NAME CORNER=C``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (near die)
     - vdd_far (far die)
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 1.80 V
     - 27 C
     - typical
   * - ss
     - ss
     - 1.71 V
     - 1.89 V
     - 105 C
     - high
   * - ff
     - ff
     - 1.89 V
     - 1.71 V
     - -40 C
     - low

The far die's supply sits at the other end of its range, so that the driver's midpoint and the TIA's bias differ as much as they can.

Blocks and ports
----------------

Every block is one file in ``circuits/`` with ``vdd`` and ``vss`` as its last two ports. The far-die blocks run from ``vdd_far``.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports before vdd vss
     - Function
   * - serializer
     - d0..d7 clk250 clk500 clk1g out
     - 8:1 tree of half-rate muxes. d0 leaves first. The inputs must change between 0.2 ns and 3.3 ns after a clk250 rising edge. The word that changes after the clk250 rising edge at t0 leaves with d0 at t0 + 3.5 ns.
   * - tx_driver
     - in pad
     - Non-inverting predriver and push-pull output with kit poly resistors, 357 ohm out at tt.
   * - pad_esd
     - pad
     - Kit ESD diodes to both rails and the pad's metal, 200 fF at 0.9 V at tt.
   * - tia
     - in out gain_high
     - Inverting shunt-feedback TIA. gain_high high selects 224 ohm feedback and 60 fF of Miller capacitance (long route), low selects about 153 ohm and 520 fF (short route).
   * - dcoc
     - sense vref inject mean fast cal iref
     - Offset loop: holds the TIA's mean output on vref by current into the TIA input. fast high for acquisition. cal high, with fast low, selects the calibration gear, 64 times the tracking transconductor's current, which balances at the same level. iref takes 20 uA from vdd.
   * - vref_gen
     - vref
     - Replica of the TIA's first inverter with a 1.8 pF kit capacitor.
   * - slicer
     - in mean vref clk cal_en trim0..trim5 q qb
     - StrongARM latch and SR latch. Evaluates while clk is high. cal_en high compares ``mean`` instead of ``in``. Sign-magnitude trim: the threshold moves up by trim[4:0] steps while trim5 is high and down by trim[4:0] steps while it is low. A step is one step of a resistor ladder whose middle a copy of the reference inverter holds at vref, about 3.2 mV.
   * - deserializer
     - even odd clk clkb q0..q7 word_clk
     - Retimes each slicer on the opposite phase, then two 1:4 trees. q0 is the earliest bit. q0..q7 change after word_clk falls, and word_clk rises in the middle of the byte: read q0..q7 at the rising edge of word_clk.
   * - clock_rx
     - in clk clkb
     - Squarer after the clock TIA, once a module, driving the spine.
   * - deskew_line
     - in code0..code6 clk clkb
     - Binary fine loads (code0..code2, one to four units) ahead of 16 turnaround cells of NAND2 gates. The edge runs forward through as many cells as code3..code6 count, turns back in the next one and returns, so a code of 0 passes no idle cell. Eight fine units match one cell.

The slicer carries a ``mean`` port beyond the plan's list, because cal_en must connect the slicer to the offset loop's filtered node. The offset loop carries a ``cal`` port beyond the plan's list, because cal_en also selects its calibration gear.

TIA layout
----------

The TIA is the one drawn block. ``layout/tia.tcl`` draws it in Magic from the kit's own device generators and writes ``build/layout/tia.gds`` (``make layout``). The signal runs left to right along one row of NMOS under one row of PMOS: the gain switch, the gain control inverter, the first inverter, the low-gain Miller switch, the second inverter with its local feedback switch, and the third inverter. The feedback resistor's two segments sit below the row at the left, beside the input, and away from the third inverter, whose output reaches them on a metal3 track. The Miller capacitors and their 400 ohm resistor sit below the first inverter. Every MOSFET has its own guard ring tied to its rail. The ports (in, out, gain_high, vdd, vss) are labelled on metal in the top cell.

.. figure:: plots/tia_layout.png

   The drawn TIA, from ``make layout-plot`` on the GDS of this revision.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Size
     - 94.5 x 47.1 um, 4451 um2
     - ``signoff run signoff/tia.toml`` (tia.area_um2)
   * - Wiring capacitance, capacitance-only extraction
     - 391 fF, of which about 80 fF lies between vdd and vss
     - ``signoff run signoff/tia.toml`` (tia.wiring_fF)
   * - DRC (KLayout deck and Magic's full rules)
     - 0 errors
     - ``signoff run signoff/tia.toml``
   * - LVS against ``circuits/tia.sp``
     - match, 21 devices
     - ``signoff run signoff/tia.toml``

Magic extracts each 4 um finger as a device of its own, 207 MOSFETs in all. ``make extract`` writes that netlist (``signoff extract``) and ``layout/merge.py`` merges parallel fingers into the schematic's 14 multi-finger MOSFETs with their summed areas and perimeters, keeping every wiring capacitor. The lane and the other benches of ``signoff/sicfwd.toml`` simulate the merged netlist (its ``extracted`` key), because a lane on 207 devices in each of its four TIAs ran more than twice as long. The TIA's own configuration simulates Magic's netlist as it is. The two read the same within 2 % (input impedance at ss 81.8 and 84.5 ohm merged against 83.4 and 86.0 ohm as extracted, ``signoff sim signoff/sicfwd.toml zin --corner ss``).

The input impedance of the TIA alone comes from ``benches/tia_zin.sp``: the TIA behind the pad and ESD cell (200 fF), driven through 437 ohm (high gain) or 356 ohm (low gain) from the far driver's midpoint, loaded by both slicers, the offset loop with its reference and the wire estimate of the receive lane.

.. list-table::
   :header-rows: 1

   * - Input impedance at 1 GHz (ohm)
     - tt
     - ss
     - ff
   * - High gain, extracted
     - 58.4
     - 85.2
     - 44.2
   * - Low gain, extracted
     - 60.3
     - 87.1
     - 44.3
   * - High gain, schematic without wire loads
     - 54.7
     - 74.0
     - 43.1
   * - Low gain, schematic without wire loads
     - 57.4
     - 78.4
     - 43.4

The extracted rows come from ``signoff sim signoff/tia.toml tia_zin --corner C`` and the schematic rows from the same with ``--schematic``, both on this revision. The extraction adds 15 % at ss in high gain and 11 % in low gain, from the capacitance of the output and second-stage nets and of the drawn fingers themselves (see Design failures, Input impedance of the drawn TIA).

Schematic against extracted
---------------------------

The schematic column comes from the clean-clone CI run of the earlier revision, on the TIA's schematic with its estimated wire loads and the earlier feedback split (141.5 and 82.5 ohm). The extracted column comes from the clean-clone CI run of this revision (``signoff run signoff/sicfwd.toml``), on the merged extraction of the drawn TIA. Both are the lane's own benches.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
     - Change
   * - Input impedance, high gain, tt / ss / ff (ohm)
     - 54.5 / 73.3 / 43.1
     - 57.9 / 81.8 / 44.5
     - +6 / +12 / +3 %
   * - Input impedance, low gain, tt / ss / ff (ohm)
     - 59.7 / 81.3 / 45.5
     - 60.0 / 84.5 / 44.5
     - +1 / +4 / -2 %
   * - Eye on the long route at ss, width / height
     - 0.747 UI / 293 mV
     - 0.734 UI / 294 mV
     - -2 / 0 %
   * - Energy on the long route at tt (pJ/bit)
     - 8.37
     - 8.39
     - 0 %
   * - Model margin after the sampling point at ss (UI)
     - 0.154
     - 0.155
     - +1 %

The input impedance at ss in high gain moved by more than 10 %, and the low gain's move is smaller only because the feedback split changed with the layout (see Design failures, Input impedance of the drawn TIA). On the extraction the margin after the sampling point at ss first fell to 0.138 UI, because the training's channel took one pulse for bits of both launch edges. With a table for each edge the training keeps code 23 instead of 24, and the margin is 0.155 UI (see Design failures, Margin after the sampling point on the extracted TIA).

Energy
------

The lane bench integrates each of its four supplies over whole words of PRBS7 on the long route. The clock path serves 16 lanes, so a sixteenth of it is counted. The figures come from the clean-clone CI run of this revision, on the merged extraction of the drawn TIA.

.. list-table::
   :header-rows: 1

   * - Supply (pJ/bit)
     - tt
     - ss
     - ff
   * - Far die, data: serializer, driver and pad
     - 1.25
     - 1.31
     - 1.14
   * - Near die, data: pad, TIA, offset loop, reference, slicers, deskew line and deserializer
     - 6.56
     - 4.95
     - 9.83
   * - Far die, clock, one sixteenth
     - 0.08
     - 0.08
     - 0.07
   * - Near die, clock (pad, TIA, offset loop and squarer), one sixteenth
     - 0.52
     - 0.42
     - 0.72
   * - Total
     - 8.40
     - 6.76
     - 11.75

The lane's supplies are not split further by block. Feeding each block through a 0 V source of its own slowed the lane's transient more than tenfold (see Design failures, Supply taps in the lane levels).

Block figures
-------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - Input impedance at 1 GHz, high gain (ohm)
     - 58.0
     - 81.9
     - 44.5
     - zin
   * - Input impedance at 1 GHz, low gain (ohm)
     - 60.0
     - 84.1
     - 44.5
     - zin
   * - Single bit on the long route, peak as a share of the step / first post-cursor (%)
     - 96.0 / 3.9
     - 96.5 / 6.1
     - 98.0 / 2.3
     - rx_pulse
   * - Offset loop track corner, high / low gain (kHz)
     - 8.4 / 4.9
     - 5.5 / 3.6
     - 14.9 / 8.2
     - dcoc
   * - Offset loop fast corner, high / low gain (MHz)
     - 85 / 42
     - 58 / 34
     - 121 / 55
     - dcoc
   * - Offset loop calibration gear corner, high / low gain (kHz)
     - 235 / 150
     - 173 / 121
     - 351 / 213
     - dcoc
   * - Drift of the mean over 2 us of PRBS7 after fast mode (mV)
     - 0.41
     - 0.51
     - 0.53
     - dcoc_handover
   * - Driver output resistance (ohm)
     - 357
     - 418
     - 311
     - tx
   * - Deskew range (ps)
     - 1480
     - 2006
     - 1114
     - deskew
   * - Largest deskew step (ps)
     - 14.5
     - 20.4
     - 12.7
     - deskew
   * - Deskew delay at code 0, input to clk (ps)
     - 363
     - 482
     - 276
     - deskew
   * - Deserializer errors with 5 mV and 350 mV slicer inputs (of 104 bits)
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - deserializer
   * - Byte against the word_clk rising edge in the lane, time to the next change / from the last change, 2 fF a bit (ps)
     - 2173 / 1696
     - 2191 / 1616
     - 2150 / 1756
     - lane_long
   * - Clock phase error at the lanes, clkb against clk (ps)
     - -7.2
     - -3.5
     - -5.4
     - clock_path
   * - Clock duty error at the squarer's pin (ps)
     - 1.7
     - 6.1
     - 0.9
     - clock_rx
   * - Slicer trim step, smallest to largest over all 62 steps (mV)
     - 2.96 to 3.37
     - 2.94 to 3.29
     - 3.19 to 3.70
     - slicer
   * - Slicer clock to q at 5 mV, rise / fall (ps)
     - 273 / 323
     - 356 / 458
     - 182 / 233
     - slicer
   * - Slicer input capacitance, precharge / evaluate (fF)
     - 23.0 / 25.7
     - 24.5 / 26.8
     - 21.2 / 24.1
     - slicer
   * - Residual slicer offset after trim, worse slicer, worst of 16 mismatch samples (mV)
     - 6.6
     - 5.2
     - 5.8
     - offset
   * - Residual slicer offset after a trim in the training sequence, worse slicer, nominal devices (mV)
     - 7.2
     - 3.5
     - 7.4
     - offset_training

The input impedance, offset loop, hand-over, deserializer, byte timing, deskew and offset figures come from the clean-clone CI run of this revision (``signoff run signoff/sicfwd.toml``), the benches with a TIA on its merged extraction, and the offset with the sixteen mismatch samples that sign-off runs at each corner. The single-bit pulse, driver, clock path and squarer figures and the slicer's own figures come from ``python -m sicfwd.kit`` on the schematic of the earlier revision, before the TIA was drawn, and have not been run again. The slicer's trim step was inside its 2.5 to 4 mV window at tt, ss and ff, and also at sf (2.80 to 3.57 mV) and fs (3.07 to 3.53 mV), but not at ss and -40 C (see Skewed and crossed corners).

``benches/offset_training.sp`` runs the trim as the logic sequences it, in one transient from fast mode on the 1010 pattern through the sideband exchange to the verify count (lane 0 of a one-lane die, whose counts come soonest after fast mode and after each code write), on the far driver, the long route with both aggressors, the extracted TIA, the offset loop, the reference and both slicers. It then reads each slicer's threshold against the TIA output's level with the loop settled on balanced data and cal_en low. Sign-off runs it at ss, 27 to 43 CPU minutes. Its tt and ff figures come from ``signoff sim signoff/sicfwd.toml offset_training --corner C`` on the revision before the deserializer's word clock change, whose deck and cells for this bench are the same. The transient has not run at other conditions. Over the operating grid only the operating points were run: the loop's balance moves between the gears by at most 0.46 mV at the 124 conditions where the loop holds (Design failures, Trim against a loop still leaving fast mode).

The deskew bench sweeps all 128 codes in one transient, changing the code while the line's input is low, and takes about 3 to 5 CPU minutes a corner.

The deck's parameter ``codes`` (128 by default) sets how many codes the sweep covers from code 0. The row ``deskew_step_first`` sweeps codes 0 to 15 alone (``at = {codes = 16}``), in about 30 CPU s a corner, and the planted fault ``deskew_bits`` names that row. Its range and its delay at code 127 are printed only from a sweep of all 128 codes.

The impedance and offset-loop benches drive the TIA from the far driver's midpoint through the driver's 350 ohm and the route's DC resistance, 437 ohm for the long route in high gain and 356 ohm for the short route in low gain. The lane's own figures (PRBS7 errors, eye, energy) are in the README's table of results.

Logic ports
-----------

The logic (``rtl/sicfwd_top.sv``) serves 16 lanes each way and is the same on both dies. Its registers follow in the next section.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Clock
     - Function
   * - clk
     - in
     - 1
     -
     - Word clock, 125 MHz
   * - clk_tx
     - in
     - 1
     -
     - Outer serializer clock, 250 MHz, every clk rising edge on a clk_tx rising edge
   * - rst_ni
     - in
     - 1
     -
     - Asynchronous reset, low active
   * - psel_i, penable_i, pwrite_i, paddr_i, pwdata_i
     - in
     - 1, 1, 1, 12, 32
     - clk
     - APB requests
   * - prdata_o, pready_o, pslverr_o
     - out
     - 32, 1, 1
     - clk
     - APB answers, always ready, never an error
   * - sb_i, sb_o
     - in, out
     - 1, 1
     - clk
     - Sideband frames between the dies (HELLO, REQ, ACK, DONE)
   * - tx_word_o
     - out
     - 16 x 8
     - clk_tx
     - Byte to each lane's serializer (d0..d7), two a word
   * - word_clk
     - in
     - 16
     -
     - Each receive lane's word clock from its deserializer
   * - rx_word_i
     - in
     - 16 x 8
     - word_clk
     - Each deserializer's byte (q0..q7)
   * - gain_high_o, dcoc_fast_o, cal_en_o
     - out
     - 16 each
     - clk
     - TIA gain, offset loop fast mode, calibration (slicers on the loop's mean and the loop's calibration gear, from the start of fast mode to the end of trim)
   * - trim_even_o, trim_odd_o
     - out
     - 16 x 6 each
     - clk
     - Slicer trims, sign in bit 5
   * - deskew_o
     - out
     - 16 x 7
     - clk
     - Deskew code of each lane
   * - tx_data_i, tx_ready_o
     - in, out
     - 16 x 16, 1
     - clk
     - User words to send, taken while tx_ready_o is high
   * - rx_data_o, rx_valid_o
     - out
     - 16 x 16, 1
     - clk
     - Received user words, aligned across the lanes
   * - link_up_o
     - out
     - 1
     - clk
     - Sideband link up

Training
--------

After reset each die links up on the sideband, then leads the training of its own receive lanes step by step, while the other die sends the pattern of each step. The times below come from ``python -m sicfwd.train tests/cases/link_tt_long.json --route long``, one lane of the logic in Icarus on the typical corner's link model (long route), with the default registers. They count ``clk`` cycles (8 ns) from the release of reset.

.. list-table::
   :header-rows: 1

   * - Step
     - What it does
     - Cycles
     - Time (us)
   * - link-up
     - HELLO both ways on the sideband
     - 243
     - 1.94
   * - acquire
     - offset loop in fast mode for 64 words on the 1010 pattern, with cal_en high from the start
     - 235
     - 1.88
   * - trim
     - both slicers compare the offset loop's mean, settled in its calibration gear, and a successive approximation finds each trim from 64 decisions a trial
     - 369
     - 2.95
   * - deskew
     - PRBS7 errors counted over 256 words at each of the 128 codes, the centre of the chosen window kept and confirmed over 4096 words
     - 38367
     - 306.9
   * - marker
     - the FIFO rotation that shows the marker ``0x00FF`` in 8 words running
     - 260
     - 2.08
   * - skew
     - arrival of ``0xFF00`` in each lane, taken out by the FIFO read delays
     - 284
     - 2.27
   * - start
     - descrambler seeded on ``0xFF00``, then mission
     - 171
     - 1.37
   * - whole training
     - reset to mission
     - 39930
     - 319.4

The sweep takes nearly all of the time. Each code costs the settle time (8 words) and the sweep count (256 words, register ``SWEEP_WORDS``) plus the sideband messages. In mission the track bursts take about 3,000 cycles (24 us) every 10 ms.

Registers
---------

The logic's register block is an APB slave with a 12-bit byte address and 32-bit data. It is always ready and never signals an error. It takes the read data on the ``clk`` edge that ends the setup phase and drives it from a register in the access phase. Addresses that are not listed read as zero and ignore writes. The table follows ``rtl/sicfwd_pkg.sv``, where the addresses and reset values are defined once. Time-outs and intervals count ``clk`` cycles (8 ns), and the settle time counts words (one word per ``clk`` cycle).

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0x000
     - CONTROL
     - RW
     - 0x3
     - [0] train enable, [1] track enable, [2] PRBS7 mission instead of user data, [8] retrain (write 1, reads 0), [9] clear error counts (write 1, reads 0)
   * - 0x004
     - LANE_ENABLE
     - RW
     - 0xFFFF
     - [15:0] receive lanes that take part in training and alignment
   * - 0x008
     - GAIN_HIGH
     - RW
     - 0xFFFF
     - [15:0] TIA gain per lane: 1 high (long route), 0 low (short route)
   * - 0x00C
     - SETTLE
     - RW
     - 8
     - [7:0] words waited after every code or pattern change before counting
   * - 0x010
     - TIMEOUT_LINK_UP
     - RW
     - 125000
     - link-up time before no partner is reported
   * - 0x014
     - TIMEOUT_ACK
     - RW
     - 2000
     - wait for an ACK, and for the stop word of a track burst
   * - 0x018
     - TIMEOUT_TRIM
     - RW
     - 8192
     - trim step
   * - 0x01C
     - TIMEOUT_DESKEW
     - RW
     - 131072
     - deskew step, including the confirmation count
   * - 0x020
     - TIMEOUT_ALIGN
     - RW
     - 4096
     - marker, skew and start steps
   * - 0x024
     - TIMEOUT_TRACK
     - RW
     - 8192
     - track probes
   * - 0x028
     - TIMEOUT_HOLD
     - RW
     - 262144
     - far end: longest hold of a pattern without DONE
   * - 0x02C
     - TRACK_INTERVAL
     - RW
     - 1250000
     - mission time between track bursts (10 ms)
   * - 0x030
     - STATUS
     - RO
     - 0
     - [3:0] state, [8:4] failed step, [12:9] failure reason, [13] link up, [14] no partner, [31:16] failed lanes
   * - 0x034
     - LANE_STATUS_LOW
     - RO
     - 0
     - 4 bits a lane, lanes 0 to 7
   * - 0x038
     - LANE_STATUS_HIGH
     - RO
     - 0
     - 4 bits a lane, lanes 8 to 15
   * - 0x03C
     - BURSTS
     - RO
     - 0
     - [15:0] track bursts since training
   * - 0x040
     - ID
     - RO
     - 0x53460001
     - identification
   * - 0x044
     - SWEEP_WORDS
     - RW
     - 256
     - [10:0] words counted at each deskew code
   * - 0x048
     - PROBE_WORDS
     - RW
     - 1024
     - [10:0] words counted at each track probe
   * - 0x100 + 4n
     - LANE_CODES[n]
     - RO
     - 0x00202000
     - [6:0] deskew code, [13:8] trim_even, [21:16] trim_odd, [31:24] window width
   * - 0x140 + 4n
     - LANE_TRACK[n]
     - RO
     - 0
     - [6:0] period in codes, [15:8] track moves, [23:16] hops, [27:24] rotation, [30:28] read delay
   * - 0x180 + 4n
     - LANE_ERRORS[n]
     - RO
     - 0
     - [15:0] PRBS7 errors in mission, saturating

.. list-table::
   :header-rows: 1

   * - State (STATUS[3:0])
     - Code
   * - idle, link up
     - 0
   * - link-up
     - 1
   * - acquire, trim, deskew, marker, skew, start
     - 2 to 7
   * - mission
     - 8
   * - track burst
     - 9
   * - failed
     - 10

The failure reasons are no partner (1), no ACK (2), time-out (3), lane (4, the lanes are in STATUS[31:16] and their codes in the lane status registers) and skew (5). The steps are numbered as in the sideband messages (acquire 1, trim 2, deskew 3, marker 4, skew 5, start 6 and 7, track 8).

Logic implementation
--------------------

The logic goes through the kit's stock OpenROAD flow on sky130_fd_sc_hd (``make flow``) with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries and a 5 % derate early and late. The logic is not signed off for timing or routing, and the flow is not part of CI (see Design failures, Logic flow and Slow routing).

Generic Yosys synthesis of the current logic (``synth -flatten -top sicfwd_top``) gives 34,834 cells and 8,805 flip-flops, against a budget of 35,000 and 7,000. The flow's synthesis maps it to 35,161 cells of 410,902 um2. Each lane's pins take a stretch of an edge of their own (``flow/io.tcl``), four lanes an edge, with the register, clock and sideband pins in the middle of the left edge. The constraints budget each lane's ``rx_word_i`` against its ``word_clk`` pin, changing 2.15 to 2.49 ns after ``word_clk`` rises (the lane bench gives 2.15 to 2.39 ns at tt, ss and ff and the deserializer bench up to 2.48 ns at six more corners), so the word clock tree's delay counts as it does in the lane. One whole run of the flow on this logic (``flow/run.sh`` on 3 cores, beside one other flow run on the same machine, then ``python -m sicfwd.flow_report``) gave these figures from the finish stage's reports, on the routed layout with parasitics extracted by OpenRCX:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells at synthesis / cell area (um2)
     - 35,161 / 410,902
   * - Cells after the finish stage / design area (um2) / utilisation
     - 55,025 / 496,205 / 48.5 %
   * - Routing violations
     - 0 (107 nets over the antenna ratio after detailed routing, which has no antenna repair)
   * - Worst setup slack, slow / fast corner (ns)
     - -0.54 / +1.32
   * - Worst hold slack, slow / fast corner (ns)
     - +0.11 / +0.08
   * - From ``rx_word_i``: worst setup slack at the slow corner / hold slack at the fast corner (ns)
     - +0.86 / +2.07
   * - Derate read back from the final constraints
     - 5 %
   * - Wall time on 3 cores, synthesis to finish
     - 1,880 s (4,602 CPU s), 1,085 s of it in detailed routing

The setup misses at the slow corner are a lane's deskew code to its port (``deskew_o[55]``, -0.54 ns) and a lane's PRBS7 checker, whose count reaches its pending register 0.51 ns after the required time. The worst setup slack at the fast corner is the path from ``rx_word_i`` into a lane's FIFO. The flow takes longer than the 25 minutes that CI can carry, so it is not part of CI, and the flow rows stand open (see Design failures, Logic flow and Slow routing).

What is not claimed
-------------------

sicfwd claims no compliance with any standard. It borrows the style of a parallel die-to-die interface (a forwarded clock, single-ended lanes, a sideband and per-lane training), but its routes are the project's own RLGC models and no text or channel file of a standard was used.

A PRBS7 row shows that the lane carried the bits it was given without an error. A transistor run carries 176 bits after its preamble, which says nothing about an error rate of 1e-12. ngspice's devices add no noise in a transient, so the transistor eye has no random noise and no random jitter in it.

The timing margins at 1e-12 are estimates of the link model. They assume 3 ps rms of random jitter on the data and 3 ps on the clock, and the TIA's output noise from the ``.noise`` run at the corner, with Gaussian tails. The model's eye is compared with the transistor eye on the same bits at every corner, and that agreement is the evidence for the model.

The logic's training and tracking were simulated in Icarus around the link model, not around the transistor lane. The lane bench puts the codes that the logic found into the transistor lane.
