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

Input impedance over the operating range
----------------------------------------

``make grid`` (``python -m sicfwd.grid``) runs ``benches/zin.sp`` on the extracted TIA with its offset loop at 135 conditions: process tt, ss, ff, sf and fs, -40, 27 and 105 C, vdd at 1.71, 1.8 and 1.89 V with vdd_far at the other end of its range, and typical, high and low passives. A condition meets when both gains lie within 35 to 90 ohm, each output rests within 20 mV of its vref, and each offset loop's control node (the integrator output) stays at least 0.2 V from both rails. A run that fails or lacks a figure is a miss. The grid takes about 4 CPU minutes and writes ``build/grid/grid.csv``.

The table below comes from ``python -m sicfwd.grid --jobs 2`` on the extracted TIA of this revision (the drawing in ``layout/tia.tcl``, merged by ``make extract``). 100 of 135 conditions meet. The input impedance misses at 35 conditions, from 33.1 ohm (low gain, ff with high passives, -40 C, 1.89 V) to 214.0 ohm (high gain, ss with high passives, -40 C, 1.8 V), 16 of them at ss. The offset loop sits at a rail at 19 conditions, all at tt, ss, sf or fs at -40 or 27 C, 18 of them at 1.71 or 1.8 V, where the TIA stops inverting (see What failed). Every other output rests within 0.3 mV of its vref, also at 105 C at ff and fs, where the open output switch of the offset loop leaked into its summing node before its idle output was clamped (Design failures, Output switch leakage at hot fast corners). The sign-off corners pair slow devices with high passives and fast devices with low passives, which favours a figure set by a transconductance times a poly resistance, so only the supply and temperature points of ``signoff/sicfwd.toml`` and ``signoff/tia.toml`` see part of this. Those rows stand in ``signoff/pending``.

A front end on an lvt inverter unit with diode-wired loads met all 135 conditions on its own extraction (38.2 to 79.9 ohm, every output within 2.5 mV of vref, every control node at least 0.6 V from a rail) but failed the model agreement in the lane, so it did not go in. Its figures are in Design failures, Receiver front end on the lvt unit.

.. csv-table:: Input impedance and operating point of the extracted TIA over the operating range
   :header: "Process", "Passives", "Temp. (C)", "vdd (V)", "Zin high (ohm)", "Zin low (ohm)", "Out - vref high (mV)", "Out - vref low (mV)", "Control high (V)", "Control low (V)", "Result"
   :widths: 6 7 6 6 8 8 8 8 8 8 7

   tt, typical, -40, 1.71, 201.8, 135.3, +0.2, -49.5, 1.024, 1.671, miss
   tt, typical, -40, 1.80, 86.2, 86.4, +0.1, +0.1, 0.901, 0.943, meets
   tt, typical, -40, 1.89, 50.4, 53.3, +0.1, +0.1, 0.770, 0.785, meets
   tt, typical, 27, 1.71, 88.8, 87.2, +0.1, +0.1, 0.989, 1.050, meets
   tt, typical, 27, 1.80, 58.0, 60.0, +0.1, +0.1, 0.849, 0.883, meets
   tt, typical, 27, 1.89, 44.4, 46.1, +0.1, +0.1, 0.741, 0.742, meets
   tt, typical, 105, 1.71, 66.5, 67.9, +0.1, +0.1, 0.928, 0.981, meets
   tt, typical, 105, 1.80, 53.1, 54.7, +0.1, +0.1, 0.804, 0.817, meets
   tt, typical, 105, 1.89, 45.3, 46.7, +0.1, +0.1, 0.726, 0.712, meets
   tt, high, -40, 1.71, 169.0, 133.5, +0.2, +0.2, 1.017, 1.083, miss
   tt, high, -40, 1.80, 68.4, 70.5, +0.1, +0.1, 0.901, 0.942, meets
   tt, high, -40, 1.89, 42.1, 44.1, +0.1, +0.1, 0.770, 0.785, meets
   tt, high, 27, 1.71, 71.1, 71.6, +0.1, +0.1, 0.989, 1.050, meets
   tt, high, 27, 1.80, 48.3, 49.6, +0.1, +0.1, 0.849, 0.883, meets
   tt, high, 27, 1.89, 37.9, 38.7, +0.1, +0.1, 0.741, 0.742, meets
   tt, high, 105, 1.71, 55.5, 56.5, +0.1, +0.1, 0.928, 0.981, meets
   tt, high, 105, 1.80, 45.2, 46.0, +0.1, +0.1, 0.804, 0.817, meets
   tt, high, 105, 1.89, 39.1, 39.6, +0.1, +0.1, 0.726, 0.712, meets
   tt, low, -40, 1.71, 185.0, 134.2, -75.1, -129.2, 1.672, 1.673, miss
   tt, low, -40, 1.80, 112.3, 140.0, +0.1, +62.0, 0.902, 0.000, miss
   tt, low, -40, 1.89, 62.0, 65.4, +0.1, +0.1, 0.770, 0.786, meets
   tt, low, 27, 1.71, 114.3, 105.0, +0.1, +0.1, 0.990, 1.052, miss
   tt, low, 27, 1.80, 71.5, 73.2, +0.1, +0.1, 0.849, 0.883, meets
   tt, low, 27, 1.89, 53.2, 55.7, +0.1, +0.1, 0.741, 0.742, meets
   tt, low, 105, 1.71, 81.8, 82.0, +0.1, +0.1, 0.929, 0.982, meets
   tt, low, 105, 1.80, 63.8, 65.8, +0.1, +0.1, 0.804, 0.818, meets
   tt, low, 105, 1.89, 53.5, 55.6, +0.1, +0.1, 0.727, 0.712, meets
   ss, typical, -40, 1.71, 173.4, 149.0, -238.4, -264.9, 1.669, 1.669, miss
   ss, typical, -40, 1.80, 184.2, 135.3, -30.0, -125.2, 1.756, 1.758, miss
   ss, typical, -40, 1.89, 102.4, 102.2, +0.1, +0.1, 0.812, 0.853, miss
   ss, typical, 27, 1.71, 209.6, 144.3, +0.1, -24.3, 1.078, 1.655, miss
   ss, typical, 27, 1.80, 103.5, 101.4, +0.1, +0.1, 0.898, 0.948, miss
   ss, typical, 27, 1.89, 61.6, 66.2, +0.1, +0.1, 0.763, 0.771, meets
   ss, typical, 105, 1.71, 105.1, 102.9, +0.0, +0.0, 0.983, 1.048, miss
   ss, typical, 105, 1.80, 70.0, 73.8, +0.0, +0.0, 0.832, 0.854, meets
   ss, typical, 105, 1.89, 53.7, 57.6, +0.1, +0.1, 0.738, 0.727, meets
   ss, high, -40, 1.71, 190.3, 151.0, -134.9, -188.6, 1.668, 1.668, miss
   ss, high, -40, 1.80, 214.0, 137.7, +0.1, -26.6, 0.962, 1.756, miss
   ss, high, -40, 1.89, 77.5, 82.2, +0.1, +0.1, 0.807, 0.835, meets
   ss, high, 27, 1.71, 175.9, 139.3, +0.1, +0.1, 1.045, 1.127, miss
   ss, high, 27, 1.80, 79.4, 82.0, +0.1, +0.1, 0.894, 0.938, meets
   ss, high, 27, 1.89, 49.7, 53.3, +0.1, +0.1, 0.761, 0.767, meets
   ss, high, 105, 1.71, 81.9, 84.1, +0.0, +0.0, 0.980, 1.042, meets
   ss, high, 105, 1.80, 56.7, 60.0, +0.0, +0.0, 0.831, 0.851, meets
   ss, high, 105, 1.89, 44.6, 47.3, +0.1, +0.1, 0.736, 0.725, meets
   ss, low, -40, 1.71, 159.2, 140.5, -354.5, -351.6, 1.669, 1.669, miss
   ss, low, -40, 1.80, 168.8, 134.7, -174.7, -245.7, 1.759, 1.760, miss
   ss, low, -40, 1.89, 139.5, 127.2, +0.1, -66.6, 0.826, 1.848, miss
   ss, low, 27, 1.71, 192.8, 149.1, -73.3, +370.0, 1.657, 0.000, miss
   ss, low, 27, 1.80, 138.9, 139.2, +0.1, +37.8, 0.908, 0.000, miss
   ss, low, 27, 1.89, 79.0, 82.7, +0.1, +0.1, 0.766, 0.779, meets
   ss, low, 105, 1.71, 138.3, 122.1, +0.0, +0.0, 0.991, 1.071, miss
   ss, low, 105, 1.80, 89.3, 91.1, +0.0, +0.0, 0.835, 0.861, miss
   ss, low, 105, 1.89, 66.4, 70.8, +0.1, +0.1, 0.739, 0.731, meets
   ff, typical, -40, 1.71, 72.2, 70.1, +0.2, +0.2, 0.965, 1.016, meets
   ff, typical, -40, 1.80, 48.9, 48.6, +0.2, +0.2, 0.851, 0.885, meets
   ff, typical, -40, 1.89, 38.6, 38.2, +0.2, +0.2, 0.737, 0.743, meets
   ff, typical, 27, 1.71, 57.1, 56.0, +0.2, +0.2, 0.936, 0.989, meets
   ff, typical, 27, 1.80, 46.3, 45.6, +0.2, +0.2, 0.807, 0.831, meets
   ff, typical, 27, 1.89, 40.0, 39.2, +0.2, +0.2, 0.723, 0.718, meets
   ff, typical, 105, 1.71, 56.0, 54.8, +0.2, +0.2, 0.883, 0.925, meets
   ff, typical, 105, 1.80, 49.1, 48.0, +0.2, +0.2, 0.782, 0.789, meets
   ff, typical, 105, 1.89, 44.4, 43.3, +0.2, +0.2, 0.719, 0.702, meets
   ff, high, -40, 1.71, 60.5, 59.0, +0.2, +0.2, 0.967, 1.020, meets
   ff, high, -40, 1.80, 42.4, 41.5, +0.2, +0.2, 0.852, 0.887, meets
   ff, high, -40, 1.89, 34.1, 33.1, +0.2, +0.2, 0.738, 0.745, miss
   ff, high, 27, 1.71, 49.2, 47.8, +0.2, +0.2, 0.937, 0.992, meets
   ff, high, 27, 1.80, 40.7, 39.3, +0.2, +0.2, 0.808, 0.833, meets
   ff, high, 27, 1.89, 35.6, 34.2, +0.2, +0.2, 0.724, 0.720, miss
   ff, high, 105, 1.71, 49.0, 47.3, +0.2, +0.2, 0.884, 0.927, meets
   ff, high, 105, 1.80, 43.4, 41.8, +0.2, +0.2, 0.783, 0.790, meets
   ff, high, 105, 1.89, 39.7, 37.9, +0.2, +0.2, 0.719, 0.703, meets
   ff, low, -40, 1.71, 88.4, 83.7, +0.2, +0.2, 0.962, 1.004, meets
   ff, low, -40, 1.80, 57.7, 57.5, +0.2, +0.2, 0.849, 0.880, meets
   ff, low, -40, 1.89, 44.5, 44.5, +0.2, +0.2, 0.736, 0.740, meets
   ff, low, 27, 1.71, 67.6, 66.1, +0.2, +0.2, 0.934, 0.984, meets
   ff, low, 27, 1.80, 53.8, 53.3, +0.2, +0.2, 0.806, 0.828, meets
   ff, low, 27, 1.89, 45.8, 45.5, +0.2, +0.2, 0.722, 0.716, meets
   ff, low, 105, 1.71, 65.2, 64.0, +0.2, +0.2, 0.881, 0.921, meets
   ff, low, 105, 1.80, 56.5, 55.7, +0.2, +0.2, 0.781, 0.787, meets
   ff, low, 105, 1.89, 50.6, 49.9, +0.2, +0.2, 0.718, 0.700, meets
   sf, typical, -40, 1.71, 197.2, 144.7, +115.1, +0.1, 0.000, 1.139, miss
   sf, typical, -40, 1.80, 97.8, 98.1, +0.1, +0.1, 0.918, 0.928, miss
   sf, typical, -40, 1.89, 54.0, 58.0, +0.1, +0.1, 0.800, 0.817, meets
   sf, typical, 27, 1.71, 96.6, 94.3, +0.1, +0.1, 1.012, 1.062, miss
   sf, typical, 27, 1.80, 61.0, 63.4, +0.1, +0.1, 0.882, 0.919, meets
   sf, typical, 27, 1.89, 46.0, 48.1, +0.1, +0.1, 0.759, 0.767, meets
   sf, typical, 105, 1.71, 68.7, 70.0, +0.0, +0.0, 0.966, 1.027, meets
   sf, typical, 105, 1.80, 54.3, 56.0, +0.0, +0.0, 0.826, 0.849, meets
   sf, typical, 105, 1.89, 46.1, 47.5, +0.1, +0.1, 0.735, 0.729, meets
   sf, high, -40, 1.71, 205.2, 134.6, +0.1, -16.6, 1.007, 1.663, miss
   sf, high, -40, 1.80, 76.6, 79.9, +0.1, +0.1, 0.925, 0.962, meets
   sf, high, -40, 1.89, 44.8, 47.8, +0.1, +0.1, 0.804, 0.827, meets
   sf, high, 27, 1.71, 76.8, 77.5, +0.1, +0.1, 1.018, 1.081, meets
   sf, high, 27, 1.80, 50.6, 52.4, +0.1, +0.1, 0.886, 0.928, meets
   sf, high, 27, 1.89, 39.2, 40.3, +0.1, +0.1, 0.762, 0.772, meets
   sf, high, 105, 1.71, 57.2, 58.2, +0.0, +0.0, 0.970, 1.035, meets
   sf, high, 105, 1.80, 46.2, 47.1, +0.0, +0.0, 0.828, 0.855, meets
   sf, high, 105, 1.89, 39.8, 40.3, +0.1, +0.1, 0.737, 0.732, meets
   sf, low, -40, 1.71, 173.3, 125.2, -104.2, -162.4, 1.666, 1.667, miss
   sf, low, -40, 1.80, 129.7, 120.0, +0.1, -23.2, 0.898, 1.755, miss
   sf, low, -40, 1.89, 66.8, 71.4, +0.1, +0.1, 0.794, 0.795, meets
   sf, low, 27, 1.71, 125.5, 117.2, +0.1, +0.1, 0.997, 0.871, miss
   sf, low, 27, 1.80, 75.6, 77.5, +0.1, +0.1, 0.875, 0.900, meets
   sf, low, 27, 1.89, 55.2, 58.1, +0.1, +0.1, 0.755, 0.758, meets
   sf, low, 105, 1.71, 84.7, 84.6, +0.0, +0.0, 0.959, 1.010, meets
   sf, low, 105, 1.80, 65.3, 67.3, +0.0, +0.0, 0.821, 0.840, meets
   sf, low, 105, 1.89, 54.5, 56.6, +0.1, +0.1, 0.732, 0.723, meets
   fs, typical, -40, 1.71, 187.6, 139.7, +42.9, -12.7, 0.000, 1.673, miss
   fs, typical, -40, 1.80, 79.0, 79.0, +0.2, +0.2, 0.876, 0.920, meets
   fs, typical, -40, 1.89, 48.3, 50.5, +0.2, +0.2, 0.742, 0.749, meets
   fs, typical, 27, 1.71, 84.0, 83.2, +0.2, +0.2, 0.962, 1.019, meets
   fs, typical, 27, 1.80, 56.3, 58.2, +0.2, +0.2, 0.819, 0.841, meets
   fs, typical, 27, 1.89, 43.6, 45.3, +0.2, +0.2, 0.727, 0.718, meets
   fs, typical, 105, 1.71, 65.6, 67.3, +0.0, -0.0, 0.893, 0.932, meets
   fs, typical, 105, 1.80, 52.8, 54.5, +0.2, +0.2, 0.788, 0.791, meets
   fs, typical, 105, 1.89, 45.3, 46.6, +0.2, +0.2, 0.720, 0.696, meets
   fs, high, -40, 1.71, 143.9, 121.0, +0.3, +0.3, 1.007, 1.077, miss
   fs, high, -40, 1.80, 63.2, 64.5, +0.2, +0.2, 0.870, 0.906, meets
   fs, high, -40, 1.89, 40.4, 41.8, +0.2, +0.2, 0.738, 0.742, meets
   fs, high, 27, 1.71, 67.6, 68.5, +0.2, +0.2, 0.956, 1.008, meets
   fs, high, 27, 1.80, 46.9, 48.2, +0.2, +0.2, 0.815, 0.835, meets
   fs, high, 27, 1.89, 37.2, 38.0, +0.2, +0.2, 0.724, 0.714, meets
   fs, high, 105, 1.71, 54.8, 56.0, +0.0, -0.0, 0.889, 0.925, meets
   fs, high, 105, 1.80, 45.0, 45.8, +0.2, +0.2, 0.785, 0.786, meets
   fs, high, 105, 1.89, 39.1, 39.6, +0.2, +0.2, 0.718, 0.693, meets
   fs, low, -40, 1.71, 190.8, 145.7, -50.5, -92.2, 1.675, 1.676, miss
   fs, low, -40, 1.80, 102.0, 96.1, +0.2, +0.2, 0.890, 0.961, miss
   fs, low, -40, 1.89, 59.2, 61.8, +0.2, +0.2, 0.748, 0.762, meets
   fs, low, 27, 1.71, 107.6, 100.4, +0.2, +0.2, 0.975, 1.045, miss
   fs, low, 27, 1.80, 69.3, 70.9, +0.2, +0.2, 0.825, 0.853, meets
   fs, low, 27, 1.89, 52.2, 54.6, +0.2, +0.2, 0.731, 0.725, meets
   fs, low, 105, 1.71, 80.7, 81.2, -0.0, -0.0, 0.899, 0.943, meets
   fs, low, 105, 1.80, 63.4, 65.5, +0.2, +0.2, 0.792, 0.798, meets
   fs, low, 105, 1.89, 53.5, 55.6, +0.2, +0.2, 0.723, 0.702, meets

What failed
-----------

The receiver front end does not hold its operating point over the crossings. At ss and -40 C the TIA stops inverting at DC: the inverters have about 0.13 V of overdrive at the trip point, the second inverter's transconductance times its 140 ohm local resistor falls to about 0.8, and the feed-forward through that resistor wins. The offset loop's feedback then turns positive and its integrator runs to the rail, with the TIA output at 0.599 V against vref 0.733 V and the input at 0.486 V. The input impedance rises to 195 ohm, the offset-loop bench finds no closed-loop corner, the clock squarer's duty error grows to 25 ps, and the lane stops. The same product of transconductance and poly resistance sets the other misses: 126 ohm and a 24 MHz fast corner at ss with low passives, 33 ohm at ff with high passives. At ff, 105 C and 1.71 V the fast corner is 25 MHz in low gain. In that revision the off output switch of the offset loop also leaked about 7.5 nA against its 12 nA tracking pair there, so the loop balanced about 55 mV below vref, which the clamp on its idle output has since removed (Design failures, Output switch leakage at hot fast corners).

A candidate front end with lvt PMOS inverters and a transmission gate in the local feedback held its operating point at all nine corners in the block benches, but it raised the short route's overshoot, lowered the low-gain fast corner at tt and ss, and needs the clock squarer to follow it, so it did not go in. Its figures are in Design failures, under Receiver front end. These cases stand in ``signoff/pending`` (``crossed_corners``).

The slicer of commit 58af655 missed its trim step window at every skewed and crossed corner that ran, and its bench failed at sf, ss and -40 C, and ff with high passives (see above). The slicer that followed, whose ladder middle sits on its own copy of the reference inverter, keeps every step inside 2.5 to 4 mV at sf (2.80 to 3.57 mV) and fs (3.07 to 3.53 mV), but at ss and -40 C its steps run from -1.04 to 5.21 mV and its output did not follow the delay test's input (``python -m sicfwd.kit benches/slicer.sp``). On the final circuits its step is inside the window at every corner but ss and -40 C (see Lane and slicer on the final circuits). On the final circuits the skewed corners (sf and fs) pass every figure that was run (on commit 58af655 the sampling point sat 1.38 steps from the transistor eye's centre at sf, 0.72 steps now), and the deserializer behind real slicers makes no error at any of the six corners.
