Skewed and crossed corners
==========================

Sign-off judges the lane at the three corners of the specification (tt, ss and ff). The corners below lie inside the specification's ranges too, but no row is held there in CI. You run them with ``make corners`` (``sicfwd/corners.py``), which runs each block's shortest bench and the long-route lane at every corner below, one simulation a core, and writes every figure to ``build/corners/results.csv``.

Every run recorded below simulated the TIA's schematic with its estimated wire loads and the earlier feedback split (141.5 and 82.5 ohm), before the TIA was drawn. ``make corners`` now simulates the TIA's merged extraction, and these corners have not been run again on it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - vdd_far
     - Temperature
     - Resistors and capacitors
   * - sf
     - sf
     - 1.80 V
     - 1.80 V
     - 27 C
     - typical
   * - fs
     - fs
     - 1.80 V
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.71 V
     - 1.89 V
     - -40 C
     - high
   * - ff_hot_low
     - ff
     - 1.71 V
     - 1.71 V
     - 105 C
     - low
   * - ss_passives_low
     - ss
     - 1.71 V
     - 1.89 V
     - 105 C
     - low
   * - ff_passives_high
     - ff
     - 1.89 V
     - 1.71 V
     - -40 C
     - high

Results
-------

The figures below come from ``python -m sicfwd.corners --benches zin dcoc clock_rx tx`` and ``python -m sicfwd.corners --benches deserializer``, on the schematic with the circuits of commit 58af655. A figure outside the range that the same row holds at tt, ss and ff is marked as a miss.

.. list-table::
   :header-rows: 1

   * - Figure (row at tt, ss, ff)
     - sf
     - fs
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - Input impedance, high / low gain (35 to 90 ohm)
     - 57.3 / 63.2
     - 53.0 / 57.8
     - 195 / 157, miss
     - 62.4 / 63.9
     - 126 / 121, miss
     - 32.9 / 34.2, miss
   * - Offset loop track corner, high / low gain (at most 20 kHz)
     - 7.4 / 4.7
     - 10.3 / 7.3
     - no corner found, miss
     - 6.8 / 5.0
     - 3.2 / 1.8
     - 17.8 / 11.7
   * - Offset loop fast corner, high / low gain (at least 30 MHz)
     - 100 / 54
     - 67 / 44
     - no corner found, miss
     - 39 / 25, miss
     - 24 / 14, miss
     - 204 / 148
   * - TIA input and output bias in high gain, vref (V)
     - 0.759 / 0.756, 0.755
     - 0.864 / 0.871, 0.869
     - 0.486 / 0.599, 0.733
     - 0.845 / 0.771, 0.824
     - 0.817 / 0.812, 0.816
     - 0.822 / 0.824, 0.821
   * - Clock duty error at the squarer (ps)
     - -0.1
     - 2.9
     - 25.0
     - 3.4
     - 6.0
     - 1.0
   * - Transmit pattern errors, driver output resistance (ohm)
     - 0, 373
     - 0, 347
     - 0, 376
     - 0, 352
     - 0, 362
     - 0, 358
   * - Deserializer errors with 5 mV and 350 mV inputs, least retiming margin (0, at least 250 ps)
     - 0 / 0, 363 ps
     - 0 / 0, 389 ps
     - 0 / 0, 355 ps
     - 0 / 0, 388 ps
     - 0 / 0, 349 ps
     - 0 / 0, 393 ps

Long-route lane and slicer
--------------------------

The lane and slicer figures come from ``python -m sicfwd.corners --benches slicer lane_long --jobs 3`` on commit 58af655, the schematic, once. Each lane ran the model's blocks at its corner, trained on the model in Icarus, and carried 176 bits of PRBS7 on the trained codes. A lane took 795 to 997 s of wall time on one core. The agreement rows and the one-step limit on the sampling point hold at tt, ss and ff only, and are marked here where the same limit would fail.

.. list-table::
   :header-rows: 1

   * - Figure
     - sf
     - fs
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - PRBS7 errors in 176 bits
     - 0
     - 0
     - lane stopped, miss
     - 0
     - 0
     - 0
   * - Eye width (UI) and height (mV)
     - 0.784, 272
     - 0.843, 300
     -
     - 0.821, 205
     - 0.390, 87, miss
     - 0.549, 576
   * - Model eye width (UI), width and height error (%, at most 20)
     - 0.885, 12.9, 1.8
     - 0.930, 10.3, 5.8
     -
     - 0.907, 10.5, 8.4
     - 0.848, 118, 57, miss
     - 0.666, 21.5, 10.4, miss
   * - Sampling point from the eye centre (steps, within one)
     - 1.38, miss
     - 0.27
     -
     - 0.65
     - 4.89, miss
     - 6.37, miss
   * - Deskew code, trim codes
     - 52, 33 / 33
     - 45, 34 / 34
     -
     - 62, 24 / 24
     - 18, 1 / 1
     - 71, 33 / 33
   * - Energy (pJ/bit)
     - 8.29
     - 8.82
     -
     - 11.2
     - 7.35
     - 11.5
   * - Slicer trim step, smallest and largest (mV, window 2.5 to 4)
     - ten codes from -31 to -21 beyond the search, miss
     - 1.11, 3.35, miss
     - codes -31 to 5 beyond the search, miss
     - -0.92, 5.93, miss
     - 0.91, 3.30, miss
     - 3.61, 5.47, then the delay test failed, miss
   * - Slicer threshold at code 0 (mV)
     - 1.96
     - 0.28
     - beyond the search
     - 3.62
     - 0.30
     - 3.22

At ss and -40 C the lane stopped after the model's noise runs with "the offset loop leaves -134 mV on a balanced input, it has saturated", and the long-route pulse at the TIA output peaked at 111 mV against 693 mV at ss. With low passives at ss the lane made no error, but its eye closed to 0.39 UI and the model, which assumes a settled offset loop, saw 0.85 UI. With high passives at ff the eye was 0.55 UI and the trained point sat 6.4 steps from the transistor eye's centre. Both follow the front end's operating point below.

The slicer's trim step follows the distance between the ladder's middle, a fixed share of vdd, and vref. Where vref sits low (sf, 0.755 V) the trim pair has more overdrive than the input pair, so the steps near code -31 reach 5 to 10 mV and ten thresholds between codes -31 and -21 leave the bench's search window (each later code is searched from 2 mV below to 10 mV above its neighbour). Where the trim pair is weaker the steps shrink below 1 mV. At ss and -40 C every code up to +5 left the window, and the steps above it ran from -1.4 to 9.2 mV. At ff, -40 C and high passives the thresholds ran, but the slicer did not follow the 5 mV alternating input of the delay test at code 0, whose threshold was 3.2 mV. The lane trains the trims, so at sf and the ff crossings these are misses of the slicer bench, and the lane made no error there.

Lane and slicer on the final circuits
-------------------------------------

``python -m sicfwd.corners --benches lane_long slicer --jobs 6`` ran once more on the circuits of the clean-clone CI run (turnaround deskew line, slicer with its own reference copy), the schematic, 176 bits of PRBS7 a lane on its trained codes.

.. list-table::
   :header-rows: 1

   * - Figure
     - sf
     - fs
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - PRBS7 errors in 176 bits
     - 0
     - 0
     - lane stopped, miss
     - 0
     - 0
     - 0
   * - Eye width (UI) and height (mV)
     - 0.784, 270
     - 0.843, 296
     -
     - 0.820, 204
     - 0.391, 88, miss
     - 0.550, 586
   * - Width and height error against the model (%, at most 20)
     - 12.7, 0.7
     - 10.1, 8.0
     -
     - 10.3, 9.3
     - 116, 55, miss
     - 21.4, 7.8, miss
   * - Sampling point from the eye centre (steps, within one)
     - 0.72
     - 0.53
     -
     - 1.13, miss
     - 4.62, miss
     - 8.03, miss
   * - Deskew code, trim codes
     - 46, 1 / 1
     - 48, 33 / 33
     -
     - 51, 19 / 19
     - 18, 1 / 1
     - 25, 1 / 1
   * - Energy (pJ/bit)
     - 8.07
     - 8.62
     -
     - 11.2
     - 7.08
     - 11.2
   * - Slicer trim step, smallest and largest (mV, window 2.5 to 4)
     - 2.80, 3.57
     - 3.07, 3.53
     - bench failed, miss
     - 2.81, 3.46
     - 2.94, 3.29
     - 3.19, 3.69
   * - Slicer threshold at code 0 (mV)
     - 3.73
     - 1.06
     -
     - 2.86
     - 0.73
     - 5.98

The slicer's trim step is now inside its window at every corner but ss and -40 C, where the slicer bench fails as before. The lane stops at ss and -40 C with the same message as on commit 58af655, and the misses with passives against transistors are those of the receiver front end below.

Deskew line
-----------

The deskew figures come from ``python -m sicfwd.corners --benches deskew --jobs 2`` on the turnaround line of commit 257f79a, once. The kit's runner stops at the per-code measure that the sweep expects to fail at its end (signoff lists it in the bench's ``may_fail``), so each figure was read from the run's own log, where the bench had printed all of them.

.. list-table::
   :header-rows: 1

   * - Figure (row at its corners)
     - sf
     - fs
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - Range (at least 520 ps)
     - 1492
     - 1487
     - 1834
     - 1466
     - 2006
     - 1114
   * - Largest step (at most 32 ps)
     - 17.2
     - 14.5
     - 22.3
     - 17.2
     - 20.5
     - 12.7
   * - Smallest step (ps)
     - 0.43
     - 5.2
     - 2.2
     - 7.8
     - 7.3
     - -0.05
   * - Delay at code 0 (ps)
     - 360
     - 369
     - 443
     - 357
     - 482
     - 276
   * - Energy (pJ/bit)
     - 1.19
     - 1.21
     - 1.05
     - 1.17
     - 1.12
     - 1.29

The line meets both of its rows at every corner. At ff with high passives, as at ff, one step (code 15 to 16) is flat within 0.05 ps, so the line is not strictly monotonic there.

What failed
-----------

The receiver front end does not hold its operating point over the crossings. At ss and -40 C the TIA stops inverting at DC: the inverters have about 0.13 V of overdrive at the trip point, the second inverter's transconductance times its 140 ohm local resistor falls to about 0.8, and the feed-forward through that resistor wins. The offset loop's feedback then turns positive and its integrator runs to the rail, with the TIA output at 0.599 V against vref 0.733 V and the input at 0.486 V. The input impedance rises to 195 ohm, the offset-loop bench finds no closed-loop corner, the clock squarer's duty error grows to 25 ps, and the lane stops. The same product of transconductance and poly resistance sets the other misses: 126 ohm and a 24 MHz fast corner at ss with low passives, 33 ohm at ff with high passives. At ff, 105 C and 1.71 V the fast corner is 25 MHz in low gain, and the off output switch of the offset loop leaks about 7.5 nA against its 12 nA tracking pair, so the loop balances about 55 mV below vref.

A candidate front end with lvt PMOS inverters and a transmission gate in the local feedback held its operating point at all nine corners in the block benches, but it raised the short route's overshoot, lowered the low-gain fast corner at tt and ss, and needs the clock squarer to follow it, so it did not go in. Its figures are in Design failures, under Receiver front end. These cases stand in ``signoff/pending`` (``crossed_corners``).

The slicer of commit 58af655 missed its trim step window at every skewed and crossed corner that ran, and its bench failed at sf, ss and -40 C, and ff with high passives (see above). The slicer that followed, whose ladder middle sits on its own copy of the reference inverter, keeps every step inside 2.5 to 4 mV at sf (2.80 to 3.57 mV) and fs (3.07 to 3.53 mV), but at ss and -40 C its steps run from -1.04 to 5.21 mV and its output did not follow the delay test's input (``python -m sicfwd.kit benches/slicer.sp``). On the final circuits its step is inside the window at every corner but ss and -40 C (see Lane and slicer on the final circuits). On the final circuits the skewed corners (sf and fs) pass every figure that was run (on commit 58af655 the sampling point sat 1.38 steps from the transistor eye's centre at sf, 0.72 steps now), and the deserializer behind real slicers makes no error at any of the six corners.
