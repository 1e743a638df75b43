sicfwd datasheet
================

sicfwd carries one data bit at 2 Gb/s and a 1 GHz forwarded clock between two dies on an organic package, on SKY130 at 1.8 V. The far die serializes eight 250 Mb/s bits and drives them through a push-pull driver of about 350 ohm into a 50 ohm route. The near die terminates the route in a three-inverter shunt-feedback TIA, slices its output on both clock edges and deserializes the bits back to 250 Mb/s. The clock takes the same kind of driver, a shielded route and a TIA, is squared once for the module and is delayed for each lane by a switched-load line.

Every figure below comes from the schematic (no layout is drawn yet) and names the bench that printed it. The lane figures come from ``sicfwd/lane.py``, the others from the decks in ``benches/`` run with ``make bench BENCH=NAME CORNER=C``.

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
     - Inverting shunt-feedback TIA. gain_high high selects 224 ohm feedback (long route), low selects 168 ohm (short route).
   * - dcoc
     - sense vref inject mean fast iref
     - Offset loop: holds the TIA's mean output on vref by current into the TIA input. fast high for acquisition. iref takes 20 uA from vdd.
   * - vref_gen
     - vref
     - Replica of the TIA's first inverter with a 1.8 pF kit capacitor.
   * - slicer
     - in mean vref clk cal_en trim0..trim5 q qb
     - StrongARM latch and SR latch. Evaluates while clk is high. cal_en high compares ``mean`` instead of ``in``. Sign-magnitude trim, trim5 the sign, a high trim5 raises the threshold.
   * - deserializer
     - even odd clk clkb q0..q7 word_clk
     - Retimes each slicer on the opposite phase, then two 1:4 trees. q0 is the earliest bit. Read q0..q7 at the falling edge of word_clk.
   * - clock_rx
     - in clk clkb
     - Squarer after the clock TIA, once a module, driving the spine.
   * - deskew_line
     - in code0..code6 clk clkb
     - Inverter chain with switched capacitor loads. code0..code2 binary, code3..code6 decoded to 15 groups of 8 unit loads.

The slicer carries a ``mean`` port beyond the plan's list, because cal_en must connect the slicer to the offset loop's filtered node.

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
     - 56.0
     - 74.4
     - 43.7
     - zin
   * - Input impedance at 1 GHz, low gain (ohm)
     - 58.0
     - 79.0
     - 44.1
     - zin
   * - Offset loop track corner, high / low gain (kHz)
     - 8.6 / 5.7
     - 5.6 / 4.0
     - 15.3 / 9.6
     - dcoc
   * - Offset loop fast corner, high / low gain (MHz)
     - 122 / 49
     - 85 / 43
     - 163 / 60
     - dcoc
   * - Driver output resistance (ohm)
     - 357
     - 418
     - 311
     - tx
   * - Deskew range (ps)
     - 1439
     - 1996
     - 1048
     - deskew
   * - Largest deskew step (ps)
     - 12.2
     - 17.0
     - 9.9
     - deskew
   * - Deserializer errors with 5 mV and 350 mV slicer inputs (of 104 bits)
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - deserializer
   * - Clock phase error at the lanes, clkb against clk (ps)
     - -6.7
     - -3.5
     - -4.4
     - clock_path
   * - Clock duty error at the squarer's pin (ps)
     - 1.9
     - 6.1
     - 1.1
     - clock_rx
   * - Slicer trim step, smallest to largest (mV)
     - 1.8 to 5.0
     - 1.5 to 3.4
     - 2.4 to 7.9
     - slicer

The trim step misses its 2.5 to 4 mV window at every corner and is an open item. The lane's own figures (PRBS7 errors, eye, energy) are in the README's table of results.
