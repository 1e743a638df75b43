Design review
=============

The plan of the lane was reviewed before design work by reviewers who had no part in it and saw only the requirements and the plan. They worked concrete cases by hand and simulated nothing. A second reading of the plan and the specification added cases R1 to R4. Each finding below held for the plan. The table gives the failing case, its severity, the fix that is built or planned, and the test or run that covers it. Where the covering part is not built yet or its row is not met, the part stands in ``signoff/pending``.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The model mapped a deskew code to a phase from the step alone, without the clock path's insertion delay (about 500 ps at tt, up to 860 ps at ss), so trained codes put the slicers 0.25 UI off centre at ss and ff.
     - serious
     - The model bench simulates the delay from the clock TIA input to the slicer clock at every code, against the data path, at its corner.
     - The model bench's clock-path table at every code (``sicfwd/pulse.py``), and the lane bench, which prints the distance of the trained sampling point from the transistor eye's centre (``centre_offset_ps``, ``centre_offset_steps``).
   * - 2
     - A 6-bit line of 880 ps at tt gave 550 to 630 ps at ff, less than 1 UI plus the eye, so the search centred a cut window.
     - serious
     - A 7-bit line with at least 1000 ps at ff, and windows must have errors on both sides.
     - The deskew bench's range at every corner (row ``deskew_range``), and the logic bench's cases on the model's ff parameters and with the eye moved by fractions of a step (``normal_ff``, ``eye_fraction``).
   * - 3
     - Training counted decisions made before the code changed, so the trim search ended 38 mV off.
     - serious
     - A settle time after every code write (register, default 8 words), and the model carries the analog latency.
     - The logic-bench case ``settle_latency`` (a 10 mV offset at analog latencies of 0, 4 and 8 words).
   * - 4
     - A lane at 1e-4 BER passed deskew with a one-code window.
     - serious
     - A window needs at least 4 codes and errors on both sides, and its width is reported.
     - The logic-bench case ``ber_1e4``, which must report no eye. The kept code is also confirmed over 4096 words.
   * - 5
     - The clock path had no offset or duty control, and a far die at 1.71 V against a near die at 1.89 V gave 25 ps of duty error.
     - serious
     - The clock TIA has its own dcoc loop against a replica of the squarer threshold, the deskew loads are equal on both edges, and the corners carry vdd_far at the other end of its range.
     - Built in ``lane/clock_path.sp`` and ``circuits/clock_rx.sp``; the corners carry vdd_far. The model bench simulates the duty error at every code, and it enters the margin.
   * - 6
     - Both 1:4 trees ran from one divide-by-2, so the first stage sampled inside the slicer's output delay.
     - serious
     - Each slicer output is retimed on the opposite clock phase, and every first-stage sample lies at least 250 ps from a slicer transition.
     - The deserializer bench with real slicers at 5 mV and 350 mV, at every corner (rows ``deserializer_small``, ``deserializer_large``, ``deserializer_retime_small``, ``deserializer_retime_large``).
   * - 7
     - Crosstalk on the forwarded clock moved every lane's sampling point by up to 31 ps.
     - serious
     - The clock route runs between grounded shields, and the residual enters the budget.
     - The route generator's test of the clock line's crosstalk (``tests/test_channel.py``), and the clock-crosstalk line of the model's budget.
   * - 8
     - Unscrambled idle data moved the offset loop's baseline by 63 mV of a 150 mV eye.
     - serious
     - User data is scrambled by a 23-bit LFSR synchronised during training.
     - The scrambler's unit tests (``tests/logic/test_scrambler.py``), the model's baseline-wander term, and the logic-bench case ``normal_tt`` with a microsecond of idle before data.
   * - 9
     - Deskew quantization is a full step, not half.
     - serious
     - The budget and the model carry one full step.
     - The model's budget, which takes one full step at the trained code, and the logic-bench case ``eye_fraction``.
   * - 10
     - Binary deskew weights left a third of an LSB for DNL at the code 31 to 32 transition.
     - serious
     - The upper bits are thermometer coded, so a carry moves the edge's turning point by one cell, which matches eight fine units.
     - Built in ``circuits/deskew_line.sp``. The deskew bench prints the largest step over all 127 transitions at every corner (row ``deskew_step``), and the model simulates every fine code before and after the first cell and every cell count.
   * - 11
     - Faults aimed at lane rows would rerun six lanes each and push CI past 30 minutes.
     - serious
     - Every fault names one row of a short bench, and the preamble is at most 32 bits.
     - The lane runs 32 bits of preamble, the three planted faults of the lane name rows of the model, deskew and logic benches, and the layout fault names the TIA's LVS in its own configuration. The logic bench decides a word at a time and the deskew bench sweeps every code in one transient, but the deskew bench still takes 3 to 5 CPU minutes a corner against 2 (``signoff/pending``). The lane's CI run on the extracted TIA took 1684 s of wall time in signoff, without the logic's flow, which runs outside CI (``signoff/pending``).
   * - 12
     - The route targets contradicted each other (30 ohm DC against 0.24 dB/mm at 1 GHz).
     - serious
     - The generator starts from a stated cross-section, and loss is defined once as abs(S21) of the line alone in 50 ohm.
     - The route generator's tests on alpha, DC resistance, Zc and S21 (``tests/test_channel.py``).

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 20 35 30

   * - Finding
     - Fix
     - Covered by
   * - Trim window too narrow
     - Trim step between 2.5 and 4 mV at every corner.
     - The slicer bench prints every step, and the offset bench holds the residual offset (row ``slicer_offset``). With the ladder's middle on the slicer's own copy of the reference inverter every step is inside the window at tt, ss, ff, sf and fs, but not at ss and -40 C (``signoff/pending``).
   * - Offset-loop fast corner a third lower in low gain
     - At least 30 MHz in both gains.
     - The dcoc bench in each gain (rows ``dcoc_fast_high``, ``dcoc_fast_low``).
   * - The dcoc's own offset was never trimmed
     - cal_en connects the slicer to the dcoc's filtered node (``mean``).
     - Built in ``circuits/slicer.sp`` (port ``mean``). The offset bench calibrates both slicers behind the TIA, dcoc and vref_gen with their mismatch.
   * - Energy counted the wrong supplies
     - Supplies are split by what they feed.
     - The lane bench's energy figure: data lane whole, clock path one sixteenth, aggressors and bench sources never.
   * - The eye-width row is not the binding one
     - The design target is about 0.72 UI at ss.
     - The lane bench's eye width at every corner.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a 1 MHz track corner, random data makes 12.5 mV rms of baseline wander on a 315 mV signal, 88 mV at 1e-12, more than half the eye. PRBS7 repeats every 63.5 ns and shows none of it.
     - serious
     - The closed-loop track corner is at most 20 kHz at every corner and in both gains (about 12 mV at 1e-12), and the loop settles in fast mode before trim. The model's budgets get a baseline-wander term for random data.
     - The dcoc bench (rows ``dcoc_track_high``, ``dcoc_track_low``) and the model's baseline-wander term.
   * - R2
     - The deserializer's dividers start in any phase, so a user word can arrive rotated by any of 16 bit positions, and a PRBS7 checker that locks to the stream accepts every rotation.
     - serious
     - An align step after deskew: the far end sends a marker word, each lane rotates to it, starts its descrambler there and aligns its FIFO with the other lanes. Tested with random divider phases.
     - The align step in the logic, the unit tests of the FIFO and word alignment with random divider phases, and the logic-bench cases ``normal_tt`` and ``bursts`` with random divider phases and lane-to-lane skew.
   * - R3
     - The deskew code is fixed after training, but a supply or temperature change within the specified range moves the clock path's delay by about 8%, nearly the whole timing margin.
     - serious
     - Phase tracking or triggered retraining in mission, with a stated maximum drift between updates, which enters the timing budget. A logic case shifts the clock delay after lock.
     - The logic's track bursts, the logic-bench case ``drift_track`` (the clock delay ramped by 400 ps after lock), and the model's dead-band and supply-step lines.
   * - R4
     - Nothing holds the far end's training pattern until the near end has finished, so a far die that leaves training early truncates the deskew window and a code near the eye's edge is kept.
     - serious
     - A request and acknowledge for each step between the dies. The far end holds each pattern until the near end reports the step done. Tested with staggered resets.
     - The logic's REQ, ACK and DONE for every step, and the logic-bench cases ``staggered_reset`` and ``reset_in_step``.

Logic revision
--------------

The logic, model and budget sections of the plan were revised to take in cases R1 to R4. One reviewer who had no part in the revision read it with the specification and worked cases by hand. Four findings held. A fifth did not hold and is kept with its reason.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A sideband frame is decoded about 624 ns after its start bit. When die B leaves reset inside one of die A's frames, A decodes B's second HELLO after A has left link-up, takes it for a reset and drops back, which drops B in turn, and the race can repeat for ever.
     - serious
     - A three-way HELLO with a heard-you bit. After link-up only a HELLO with the bit clear means that the other die was reset.
     - Logic-bench cases with staggered resets at offsets across one sideband frame, and a reset of either die during each step.
   * - L2
     - About 70 words pass between REQ and the decoded ACK of a track burst, so PRBS7 words reach the user as descrambled noise, or accepted user words are lost.
     - serious
     - The far end sends the stop word 0x00FF on every lane in the same word before PRBS7, and the near end ends rx_valid and freezes its descrambler on the first word where every lane shows it.
     - Logic-bench case of numbered user words across several track bursts (each arrives once, in order, unchanged).
   * - L3
     - The clock path is at least 750 ps longer than the data path and up to 3 ns when the last eye is kept, so a 1% supply step moves the sampling point 6 to 24 ps. Probing the window's own edge codes made the code dither by up to 1.5 steps. The ss margin fell to 0.126 UI.
     - serious
     - The search keeps the least-delay eye among windows within one code of the widest. The track probes lie two steps inside each edge with a hysteresis of two bursts. The budget carries a dead band of one step and the supply step that the model measures at the trained code.
     - The model bench's clock-path supply sensitivity at the trained code, and logic-bench cases with equal eyes and with a noisy window edge.
   * - L4
     - A code trained near 117 at 105 C reaches code 127 after a fall of about 60 C, and drift then eats the margin.
     - serious
     - When the code comes within half the trained width of either end, the track step hops one UI to the neighbouring eye, and the align that follows absorbs the bit shift.
     - Logic-bench case that ramps the model's clock delay by 400 ps after lock.
   * - L5
     - The route's DC resistance would use up the whole 6 dB at 1 GHz.
     - did not hold
     - None. The trace is thinner than a skin depth at 1 GHz, so its resistance stays near the DC value, and most of the long route's loss is flat.
     - The route generator's tests, which measure 6.05 dB at 1 GHz over 25 mm and 0.500 dB over 2 mm (``tests/test_channel.py``).

First lane
----------

The first lane, as built, was read block by block with its benches and its eye at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Wire loads stopped at the block boundary. The lane levels and the serializer carried them, but no net inside the TIA, slicer, dcoc, vref_gen, deserializer, clock_rx or deskew line did.
     - serious
     - An estimated capacitance on every internal net longer than a few micrometres, each with the length and layer it stands for. The TIA keeps its estimates until its extracted layout replaces them.
     - The lane rows at every corner after the change.
   * - F2
     - The transistor eye on the long route at ss was 0.53 UI over 176 bits of PRBS7, against about 0.74 UI of peak-distortion eye that the timing budget needs for 0.15 UI a side.
     - serious
     - Raise the receiver's bandwidth at ss until the transistor eye at ss reaches at least 0.70 UI, with energy at tt under 10 pJ/bit.
     - The eye rows at ss and the model's margin rows at every corner.
   * - F3
     - The trim counted 2 to 3 us after fast mode, against the tracking loop's 28 us at ss, 16 mV from the data's mission level.
     - serious
     - A calibration gear of the offset loop while cal_en is high.
     - Row ``offset_training`` at ss.
   * - F4
     - word_clk rose 59 ps before q0..q7 changed, on the edge where the logic takes them.
     - minor
     - word_clk follows the quarter clock and rises mid-byte.
     - Rows ``word_hold`` and ``word_setup``, and ``flow_word_hold_fast`` outside CI.

Operating range
---------------

The receiver front end was read again against the specification's whole operating range (1.71 to 1.89 V, -40 to 105 C, every process and passive corner), not only the three sign-off corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - At ss, -40 C and 1.71 V the TIA's unit (lvt NMOS, standard PMOS) keeps about 0.12 V of overdrive, the second inverter's transconductance times its 140 ohm local resistor falls below 1, the TIA stops inverting and its offset loop runs to a rail. The input impedance of the extracted TIA spans 33.1 to 225.7 ohm over 135 conditions, with 35 misses. The sign-off corners pair slow devices with high passives and fast with low, which hides the spread of a transconductance times a poly resistance.
     - serious
     - None built yet. A front end on an lvt unit with diode-wired stage loads met all 135 conditions on its extraction, but its eye-height agreement with the model failed in the lane (Design failures, Receiver front end on the lvt unit).
     - ``make grid`` (table in Skewed and crossed corners, Input impedance over the operating range), and the rows ``zin_high_gain``, ``zin_low_gain``, ``tia_zin_high`` and ``tia_zin_low``, now judged at -40, 27 and 105 C and 1.71, 1.8 and 1.89 V at each corner, which stand in ``signoff/pending``.

Logic implementation
--------------------

The logic was read again against the stock flow after its first runs, which stopped at global routing with 6,053 violations and the slow corner 3.4 ns short.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The training was built sixteen times, once in each receive lane (about 3,240 generic cells a lane), and the sequencer picked the skew reference by comparing every lane with every other in one cycle (about 6,100 cells). Generic synthesis gave 67,118 cells and 11,060 flip-flops.
     - serious
     - Counting stays in the lanes, and one training engine decides one lane a cycle. Words align by bit-slip, and the skew reference comes from a map of arrival phases.
     - The logic bench (all cases, same checks), the training codes on the committed link files, and generic synthesis of ``rtl/`` against the budget of 35,000 cells and 7,000 flip-flops.
   * - L2
     - ``rst_ni`` reached 6,084 flip-flops without a synchroniser, so its recovery and removal paths crossed the die.
     - serious
     - A two-flop synchroniser for each clock domain, asserted asynchronously and released on its own clock. FIFO memories and data registers take no reset.
     - The reset test (``tb_reset.sv``), the staggered-reset and reset-in-step cases of the logic bench, and the flow's timing of the synchronised resets.
   * - L3
     - Lane start and abort came from the sequencer's next state through a 16-lane AND of done flags and drove the enables of about 3,000 flip-flops, about 7.5 ns at the slow corner.
     - serious
     - Lane operations, start and abort leave the sequencer from flip-flops, and static settings reach the lanes as registered copies.
     - The logic bench, and the flow's setup slack at the slow corner (row ``flow_setup_slow``).
   * - L4
     - The APB read data came from the address through a combinational mux and needed a multicycle path.
     - minor
     - The read data is registered on the edge that ends the setup phase, and the constraints hold no multicycle path.
     - The reset test's reads of all 67 registers, and the flow's timing with ``flow/constraint.sdc``.
   * - L5
     - The reset test tied ``psel`` low and sampled once, so the register block's outputs were never read after reset.
     - minor
     - The reset test reads every register over APB after release and counts unknown values on every output at every clk edge for 2.6 us.
     - The reset test (``unknown_outputs`` and the count of wrong register reads in the logic bench's output).
   * - L6
     - An even window's centre was always its lower middle code. At ss the window is 24 codes wide and far softer on its early side (45 errors just before it against 3 just after), and the lower middle code left 0.132 UI before the sampling point against the 0.15 UI row.
     - serious
     - The engine takes the middle code away from the edge whose error count has the greater bit length.
     - The model bench's margin rows at ss, and the logic bench's window checks.
