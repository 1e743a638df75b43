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

The table below comes from ``python -m sicfwd.grid --jobs 8`` on the extracted TIA of this revision (the drawing in ``layout/tia.tcl``, merged by ``make extract``). 82 of 135 conditions meet. The input impedance misses at 35 conditions, from 33.1 ohm (low gain, ff with high passives, -40 C, 1.89 V) to 225.7 ohm (high gain, ss with high passives, -40 C, 1.8 V), 16 of them at ss. The offset loop sits at a rail at 20 conditions, all at tt, ss, sf or fs at -40 or 27 C, 19 of them at 1.71 or 1.8 V, where the TIA stops inverting (see What failed). At 18 further conditions, every ff and fs condition at 105 C, the output rests 41 to 57 mV below vref, because the offset loop's open output switch leaks into its summing node (Design failures, Output switch leakage at hot fast corners). The sign-off corners pair slow devices with high passives and fast devices with low passives, which favours a figure set by a transconductance times a poly resistance, so only the supply and temperature points of ``signoff/sicfwd.toml`` and ``signoff/tia.toml`` see part of this. Those rows stand in ``signoff/pending``.

A front end on an lvt inverter unit with diode-wired loads met all 135 conditions on its own extraction (38.2 to 79.9 ohm, every output within 2.5 mV of vref, every control node at least 0.6 V from a rail) but failed the model agreement in the lane, so it did not go in. Its figures are in Design failures, Receiver front end on the lvt unit.

.. csv-table:: Input impedance and operating point of the extracted TIA over the operating range
   :header: "Process", "Passives", "Temp. (C)", "vdd (V)", "Zin high (ohm)", "Zin low (ohm)", "Out - vref high (mV)", "Out - vref low (mV)", "Control high (V)", "Control low (V)", "Result"
   :widths: 6 7 6 6 8 8 8 8 8 8 7

   tt, typical, -40, 1.71, 190.2, 135.4, +73.3, -49.5, 0.000, 1.671, miss
   tt, typical, -40, 1.80, 86.1, 86.3, +1.8, +1.8, 0.910, 0.961, meets
   tt, typical, -40, 1.89, 50.4, 53.4, +1.9, +1.9, 0.778, 0.800, meets
   tt, typical, 27, 1.71, 88.8, 87.2, +1.2, +1.2, 0.995, 1.061, meets
   tt, typical, 27, 1.80, 57.9, 60.0, +1.4, +1.4, 0.855, 0.893, meets
   tt, typical, 27, 1.89, 44.3, 46.2, +1.5, +1.5, 0.746, 0.750, meets
   tt, typical, 105, 1.71, 66.5, 67.8, -16.4, -16.4, 0.849, 0.851, meets
   tt, typical, 105, 1.80, 53.0, 54.6, -15.3, -15.2, 0.748, 0.726, meets
   tt, typical, 105, 1.89, 45.3, 46.6, -14.4, -14.3, 0.682, 0.637, meets
   tt, high, -40, 1.71, 168.2, 132.2, +1.7, +1.6, 1.026, 1.130, miss
   tt, high, -40, 1.80, 68.4, 70.5, +1.8, +1.8, 0.907, 0.953, meets
   tt, high, -40, 1.89, 42.0, 44.1, +1.9, +1.9, 0.776, 0.796, meets
   tt, high, 27, 1.71, 71.1, 71.7, +1.2, +1.2, 0.994, 1.057, meets
   tt, high, 27, 1.80, 48.2, 49.6, +1.4, +1.4, 0.853, 0.890, meets
   tt, high, 27, 1.89, 37.8, 38.7, +1.5, +1.5, 0.745, 0.748, meets
   tt, high, 105, 1.71, 55.4, 56.3, -16.5, -16.5, 0.865, 0.880, meets
   tt, high, 105, 1.80, 45.2, 45.9, -15.3, -15.3, 0.759, 0.744, meets
   tt, high, 105, 1.89, 39.1, 39.5, -14.4, -14.3, 0.690, 0.652, meets
   tt, low, -40, 1.71, 185.0, 134.3, -75.1, -129.2, 1.672, 1.673, miss
   tt, low, -40, 1.80, 112.1, 140.0, +1.8, +62.0, 0.915, 0.000, miss
   tt, low, -40, 1.89, 62.0, 65.4, +1.9, +1.9, 0.781, 0.807, meets
   tt, low, 27, 1.71, 114.2, 104.9, +1.2, +1.2, 0.999, 1.073, miss
   tt, low, 27, 1.80, 71.5, 73.2, +1.4, +1.3, 0.857, 0.898, meets
   tt, low, 27, 1.89, 53.1, 55.7, +1.5, +1.5, 0.747, 0.753, meets
   tt, low, 105, 1.71, 81.8, 82.1, -16.3, -16.2, 0.824, 0.799, meets
   tt, low, 105, 1.80, 63.7, 65.6, -15.2, -15.1, 0.733, 0.697, meets
   tt, low, 105, 1.89, 53.4, 55.4, -14.4, -14.2, 0.671, 0.616, meets
   ss, typical, -40, 1.71, 213.8, 158.3, +357.9, +447.1, 0.000, 0.000, miss
   ss, typical, -40, 1.80, 195.9, 135.3, +127.7, -125.2, 0.000, 1.758, miss
   ss, typical, -40, 1.89, 102.3, 102.1, +1.2, +1.2, 0.820, 0.873, miss
   ss, typical, 27, 1.71, 217.9, 159.0, +76.7, +158.1, 0.000, 0.000, miss
   ss, typical, 27, 1.80, 103.4, 101.4, +0.8, +0.8, 0.903, 0.957, miss
   ss, typical, 27, 1.89, 61.5, 66.2, +0.9, +0.9, 0.766, 0.778, meets
   ss, typical, 105, 1.71, 105.0, 103.4, -4.2, -4.3, 0.957, 1.005, miss
   ss, typical, 105, 1.80, 69.9, 74.0, -3.8, -3.8, 0.815, 0.826, meets
   ss, typical, 105, 1.89, 53.6, 57.7, -3.5, -3.5, 0.725, 0.707, meets
   ss, high, -40, 1.71, 206.6, 168.5, +204.1, +283.0, 0.000, 0.000, miss
   ss, high, -40, 1.80, 225.7, 154.3, +1.6, +91.3, 0.152, 0.000, miss
   ss, high, -40, 1.89, 77.5, 82.2, +1.2, +1.2, 0.812, 0.845, meets
   ss, high, 27, 1.71, 175.6, 139.1, +0.7, +0.6, 1.049, 1.136, miss
   ss, high, 27, 1.80, 79.3, 82.0, +0.8, +0.8, 0.897, 0.944, meets
   ss, high, 27, 1.89, 49.7, 53.3, +0.9, +0.9, 0.764, 0.772, meets
   ss, high, 105, 1.71, 81.8, 84.5, -4.2, -4.3, 0.961, 1.012, meets
   ss, high, 105, 1.80, 56.6, 60.2, -3.8, -3.8, 0.817, 0.830, meets
   ss, high, 105, 1.89, 44.5, 47.4, -3.5, -3.5, 0.726, 0.709, meets
   ss, low, -40, 1.71, 201.9, 140.6, +541.6, -351.6, 0.000, 1.669, miss
   ss, low, -40, 1.80, 168.9, 134.8, -174.7, -245.7, 1.759, 1.760, miss
   ss, low, -40, 1.89, 207.0, 145.4, +15.1, +133.4, 0.000, 0.000, miss
   ss, low, 27, 1.71, 204.6, 143.3, +276.9, -106.2, 0.000, 1.659, miss
   ss, low, 27, 1.80, 138.8, 139.2, +0.8, +37.8, 0.917, 0.000, miss
   ss, low, 27, 1.89, 78.9, 82.8, +0.9, +0.9, 0.771, 0.790, meets
   ss, low, 105, 1.71, 138.5, 123.0, -4.2, -4.2, 0.949, 0.980, miss
   ss, low, 105, 1.80, 89.2, 91.2, -3.8, -3.8, 0.812, 0.820, miss
   ss, low, 105, 1.89, 66.3, 70.9, -3.5, -3.4, 0.724, 0.703, meets
   ff, typical, -40, 1.71, 72.1, 70.1, +2.3, +2.3, 0.974, 1.033, meets
   ff, typical, -40, 1.80, 48.9, 48.6, +2.4, +2.4, 0.860, 0.900, meets
   ff, typical, -40, 1.89, 38.6, 38.2, +2.5, +2.5, 0.745, 0.758, meets
   ff, typical, 27, 1.71, 57.1, 56.0, +1.2, +1.2, 0.940, 0.996, meets
   ff, typical, 27, 1.80, 46.3, 45.6, +1.4, +1.4, 0.812, 0.839, meets
   ff, typical, 27, 1.89, 40.0, 39.2, +1.5, +1.5, 0.727, 0.725, meets
   ff, typical, 105, 1.71, 56.2, 54.2, -55.8, -54.0, 0.661, 0.557, miss
   ff, typical, 105, 1.80, 49.2, 47.6, -52.5, -50.7, 0.610, 0.498, miss
   ff, typical, 105, 1.89, 44.5, 43.0, -49.7, -47.8, 0.574, 0.449, miss
   ff, high, -40, 1.71, 60.5, 59.0, +2.3, +2.3, 0.974, 1.032, meets
   ff, high, -40, 1.80, 42.3, 41.5, +2.4, +2.4, 0.860, 0.899, meets
   ff, high, -40, 1.89, 34.1, 33.1, +2.5, +2.5, 0.745, 0.757, miss
   ff, high, 27, 1.71, 49.2, 47.8, +1.2, +1.2, 0.941, 0.997, meets
   ff, high, 27, 1.80, 40.6, 39.3, +1.4, +1.4, 0.812, 0.840, meets
   ff, high, 27, 1.89, 35.5, 34.1, +1.5, +1.5, 0.727, 0.725, miss
   ff, high, 105, 1.71, 49.1, 46.7, -56.6, -55.3, 0.702, 0.631, miss
   ff, high, 105, 1.80, 43.6, 41.4, -53.0, -51.6, 0.643, 0.557, miss
   ff, high, 105, 1.89, 39.8, 37.7, -50.1, -48.6, 0.601, 0.499, miss
   ff, low, -40, 1.71, 88.3, 83.5, +2.3, +2.3, 0.975, 1.035, meets
   ff, low, -40, 1.80, 57.7, 57.5, +2.4, +2.4, 0.861, 0.902, meets
   ff, low, -40, 1.89, 44.5, 44.5, +2.5, +2.5, 0.746, 0.760, meets
   ff, low, 27, 1.71, 67.6, 66.2, +1.2, +1.2, 0.940, 0.994, meets
   ff, low, 27, 1.80, 53.8, 53.3, +1.4, +1.4, 0.812, 0.839, meets
   ff, low, 27, 1.89, 45.8, 45.4, +1.5, +1.5, 0.727, 0.725, meets
   ff, low, 105, 1.71, 65.4, 63.5, -54.8, -52.0, 0.602, 0.442, miss
   ff, low, 105, 1.80, 56.6, 55.2, -51.8, -49.3, 0.566, 0.413, miss
   ff, low, 105, 1.89, 50.6, 49.5, -49.2, -46.8, 0.538, 0.382, miss
   sf, typical, -40, 1.71, 179.7, 132.1, -6.0, -82.4, 1.662, 1.666, miss
   sf, typical, -40, 1.80, 97.6, 97.8, +1.2, +1.1, 0.923, 0.945, miss
   sf, typical, -40, 1.89, 53.9, 58.0, +1.2, +1.2, 0.805, 0.827, meets
   sf, typical, 27, 1.71, 96.5, 94.3, +0.7, +0.7, 1.016, 1.070, miss
   sf, typical, 27, 1.80, 61.0, 63.4, +0.9, +0.8, 0.885, 0.926, meets
   sf, typical, 27, 1.89, 46.0, 48.1, +1.0, +1.0, 0.762, 0.773, meets
   sf, typical, 105, 1.71, 68.7, 69.9, -2.9, -2.9, 0.952, 1.002, meets
   sf, typical, 105, 1.80, 54.3, 55.9, -2.5, -2.5, 0.815, 0.832, meets
   sf, typical, 105, 1.89, 46.1, 47.4, -2.3, -2.2, 0.728, 0.717, meets
   sf, high, -40, 1.71, 203.9, 134.6, +1.1, -16.6, 1.016, 1.663, miss
   sf, high, -40, 1.80, 76.6, 79.8, +1.2, +1.1, 0.928, 0.970, meets
   sf, high, -40, 1.89, 44.8, 47.7, +1.2, +1.2, 0.808, 0.834, meets
   sf, high, 27, 1.71, 76.8, 77.5, +0.7, +0.7, 1.021, 1.085, meets
   sf, high, 27, 1.80, 50.6, 52.4, +0.9, +0.8, 0.889, 0.933, meets
   sf, high, 27, 1.89, 39.2, 40.3, +1.0, +1.0, 0.764, 0.777, meets
   sf, high, 105, 1.71, 57.2, 58.2, -2.9, -3.0, 0.959, 1.016, meets
   sf, high, 105, 1.80, 46.2, 47.0, -2.5, -2.5, 0.820, 0.841, meets
   sf, high, 105, 1.89, 39.8, 40.3, -2.3, -2.3, 0.731, 0.723, meets
   sf, low, -40, 1.71, 173.4, 125.2, -104.2, -162.4, 1.666, 1.667, miss
   sf, low, -40, 1.80, 129.2, 120.1, +1.2, -23.2, 0.909, 1.755, miss
   sf, low, -40, 1.89, 66.8, 71.4, +1.3, +1.2, 0.801, 0.812, meets
   sf, low, 27, 1.71, 125.3, 142.6, +0.8, +55.2, 1.003, 0.000, miss
   sf, low, 27, 1.80, 75.6, 77.5, +0.9, +0.9, 0.880, 0.911, meets
   sf, low, 27, 1.89, 55.2, 58.1, +1.0, +1.0, 0.759, 0.766, meets
   sf, low, 105, 1.71, 84.7, 84.6, -2.8, -2.9, 0.940, 0.974, meets
   sf, low, 105, 1.80, 65.3, 67.3, -2.5, -2.5, 0.809, 0.817, meets
   sf, low, 105, 1.89, 54.4, 56.5, -2.3, -2.2, 0.723, 0.707, meets
   fs, typical, -40, 1.71, 176.1, 139.7, +2.2, -12.7, 1.069, 1.673, miss
   fs, typical, -40, 1.80, 79.0, 79.1, +2.4, +2.3, 0.888, 0.939, meets
   fs, typical, -40, 1.89, 48.2, 50.6, +2.5, +2.4, 0.753, 0.766, meets
   fs, typical, 27, 1.71, 84.0, 83.2, +1.4, +1.3, 0.968, 1.028, meets
   fs, typical, 27, 1.80, 56.3, 58.2, +1.5, +1.5, 0.825, 0.850, meets
   fs, typical, 27, 1.89, 43.6, 45.3, +1.6, +1.6, 0.732, 0.727, meets
   fs, typical, 105, 1.71, 65.6, 66.6, -48.0, -47.1, 0.678, 0.594, miss
   fs, typical, 105, 1.80, 52.7, 53.8, -45.4, -44.4, 0.621, 0.522, miss
   fs, typical, 105, 1.89, 45.2, 46.1, -43.1, -42.0, 0.578, 0.464, miss
   fs, high, -40, 1.71, 143.4, 120.9, +2.3, +2.2, 1.017, 1.097, miss
   fs, high, -40, 1.80, 63.2, 64.6, +2.4, +2.3, 0.879, 0.920, meets
   fs, high, -40, 1.89, 40.4, 41.9, +2.5, +2.5, 0.747, 0.755, meets
   fs, high, 27, 1.71, 67.5, 68.5, +1.4, +1.3, 0.960, 1.015, meets
   fs, high, 27, 1.80, 46.9, 48.2, +1.5, +1.5, 0.819, 0.842, meets
   fs, high, 27, 1.89, 37.2, 38.0, +1.6, +1.6, 0.729, 0.720, meets
   fs, high, 105, 1.71, 54.7, 55.2, -48.5, -47.9, 0.719, 0.663, miss
   fs, high, 105, 1.80, 44.9, 45.2, -45.7, -44.9, 0.651, 0.573, miss
   fs, high, 105, 1.89, 39.1, 39.2, -43.4, -42.4, 0.603, 0.503, miss
   fs, low, -40, 1.71, 190.9, 145.7, -50.5, -92.2, 1.675, 1.676, miss
   fs, low, -40, 1.80, 101.9, 96.1, +2.4, +2.3, 0.908, 0.996, miss
   fs, low, -40, 1.89, 59.2, 61.9, +2.4, +2.4, 0.762, 0.786, meets
   fs, low, 27, 1.71, 107.5, 100.4, +1.3, +1.3, 0.984, 1.060, miss
   fs, low, 27, 1.80, 69.3, 71.0, +1.5, +1.5, 0.833, 0.866, meets
   fs, low, 27, 1.89, 52.2, 54.6, +1.6, +1.6, 0.737, 0.736, meets
   fs, low, 105, 1.71, 80.8, 81.0, -47.3, -45.7, 0.613, 0.475, miss
   fs, low, 105, 1.80, 63.3, 64.7, -45.0, -43.6, 0.577, 0.447, miss
   fs, low, 105, 1.89, 53.3, 54.8, -42.8, -41.4, 0.545, 0.409, miss

What failed
-----------

The receiver front end does not hold its operating point over the crossings. At ss and -40 C the TIA stops inverting at DC: the inverters have about 0.13 V of overdrive at the trip point, the second inverter's transconductance times its 140 ohm local resistor falls to about 0.8, and the feed-forward through that resistor wins. The offset loop's feedback then turns positive and its integrator runs to the rail, with the TIA output at 0.599 V against vref 0.733 V and the input at 0.486 V. The input impedance rises to 195 ohm, the offset-loop bench finds no closed-loop corner, the clock squarer's duty error grows to 25 ps, and the lane stops. The same product of transconductance and poly resistance sets the other misses: 126 ohm and a 24 MHz fast corner at ss with low passives, 33 ohm at ff with high passives. At ff, 105 C and 1.71 V the fast corner is 25 MHz in low gain, and the off output switch of the offset loop leaks about 7.5 nA against its 12 nA tracking pair, so the loop balances about 55 mV below vref.

A candidate front end with lvt PMOS inverters and a transmission gate in the local feedback held its operating point at all nine corners in the block benches, but it raised the short route's overshoot, lowered the low-gain fast corner at tt and ss, and needs the clock squarer to follow it, so it did not go in. Its figures are in Design failures, under Receiver front end. These cases stand in ``signoff/pending`` (``crossed_corners``).

The slicer of commit 58af655 missed its trim step window at every skewed and crossed corner that ran, and its bench failed at sf, ss and -40 C, and ff with high passives (see above). The slicer that followed, whose ladder middle sits on its own copy of the reference inverter, keeps every step inside 2.5 to 4 mV at sf (2.80 to 3.57 mV) and fs (3.07 to 3.53 mV), but at ss and -40 C its steps run from -1.04 to 5.21 mV and its output did not follow the delay test's input (``python -m sicfwd.kit benches/slicer.sp``). On the final circuits its step is inside the window at every corner but ss and -40 C (see Lane and slicer on the final circuits). On the final circuits the skewed corners (sf and fs) pass every figure that was run (on commit 58af655 the sampling point sat 1.38 steps from the transistor eye's centre at sf, 0.72 steps now), and the deserializer behind real slicers makes no error at any of the six corners.
