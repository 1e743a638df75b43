Routes
======

The package routes are striplines on one copper layer of an organic build-up substrate, between two copper planes. The generator ``sicfwd/channel.py`` solves the stated cross-section for its inductance and capacitance matrices, adds the conductor and dielectric losses, and writes each route as an RLGC ladder of plain R, L, C and K elements in ``channel/``. The routes hold no kit device, so they do not change with the corner.

Cross-section
-------------

Every route lies on the same layer. The numbers below are the whole input of the generator.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Copper thickness
     - 1.65 um
   * - Dielectric from the trace to each plane
     - 4.55 um (10.75 um between the planes)
   * - Dielectric constant and loss tangent at 1 GHz
     - 3.3 and 0.01
   * - Copper resistivity (planes and traces)
     - 1.72 uohm cm
   * - Long route: victim and both aggressors
     - 3.00 um wide, 3.50 um apart (edge to edge)
   * - Short route: single trace
     - 3.60 um wide, no close neighbour
   * - Clock routes: clock trace
     - 2.65 um wide, between 3.00 um shield traces 3.50 um away

The short route has its own width. The long route's 3.00 um trace alone is 53.7 ohm and loses 0.59 dB in 2 mm, so the short route is widened to 3.60 um, which brings it to 50 ohm and 0.50 dB. The clock trace is narrowed to 2.65 um because its shields add capacitance. The shields are stitched to the planes at every ladder section, so they enter the model only through the clock line's own L and C, and ``ref`` is the only return.

Model
-----

A finite-volume solution of the vacuum cross-section gives the capacitance matrix C0, so that L = mu0 eps0 C0^-1 and, in the homogeneous dielectric, C = eps_r C0. The high-frequency surface current follows the surface charge of the same solution, which gives the skin coefficient Rs of each line with its return in the planes and shields.

The series impedance per metre is Zi + j omega L with Zi = sqrt(Rdc^2 + (1 + j)^2 Rs^2 f). It equals Rdc at low frequency and Rs sqrt(f) (1 + j) at high frequency, and its imaginary part is the falling internal inductance. The quadrature sum keeps a trace thinner than a skin depth at its DC resistance until the skin depth comes down to its thickness, where a plain sum Rdc + Rs sqrt(f) would overstate the loss at 1 GHz. The dielectric has a constant loss angle, eps(f) = eps_r (j f / 1 GHz)^(-2 theta / pi) with tan theta = 0.01, which is causal and gives G = omega C tan(delta).

Each ladder has 25 sections with half shunts at both ends. A section holds, for each line:

* the DC resistance in series with the high-frequency inductance and up to five parallel R-L pairs, fitted to Zi + j omega L from 1 MHz to 100 GHz (within 0.3 % from 10 MHz to 20 GHz),
* a capacitor to ``ref`` with three series R-C branches, fitted to eps(f) (within 0.7 %, loss tangent 0.009 to 0.012 from 100 MHz to 10 GHz).

On the long route, K elements couple the high-frequency inductors of every pair of lines in every section, and coupling capacitors with the same R-C branches join the lines. Mutual resistance through the planes is left out.

Subcircuits
-----------

.. list-table::
   :header-rows: 1

   * - File
     - Ports
     - Size
   * - ``channel/route_short.sp``
     - ``near far ref``
     - 18 kB
   * - ``channel/route_long.sp``
     - ``a1_near v_near a2_near a1_far v_far a2_far ref``
     - 70 kB
   * - ``channel/route_clock_short.sp``
     - ``near far ref``
     - 18 kB
   * - ``channel/route_clock_long.sp``
     - ``near far ref``
     - 18 kB

On the long route, ``v`` is the victim between the aggressors ``a1`` and ``a2``. Connect ``ref`` to the ground of the near die's pads. A 100 ns transient of ``route_long`` alone with 2 Gb/s PRBS7 on all three lines, with a 2 ps cap on the time step, took 17 CPU seconds in ngspice 45.

Figures
-------

Loss is |S21| of the line alone with every port in 50 ohm, at 1 GHz. On the long route the aggressor ports are terminated too. The characteristic impedance and alpha are those of the centre line's own terms. All figures come from the closed-form line, and the ladder is checked against it.

.. list-table::
   :header-rows: 1

   * - Figure
     - route_short
     - route_long
     - route_clock_short
     - route_clock_long
   * - Loss at 1 GHz (dB)
     - 0.50
     - 6.05
     - 0.67
     - 6.37
   * - alpha at 1 GHz (dB/mm)
     - 0.201
     - 0.233
     - 0.253
     - 0.253
   * - DC resistance (ohm)
     - 5.8
     - 86.9
     - 7.9
     - 98.3
   * - Lossless sqrt(L/C) (ohm)
     - 50.2
     - 50.1
     - 49.9
     - 49.9
   * - \|Zc\| at 100 MHz, 1 GHz, 5 GHz (ohm)
     - 194, 71, 57
     - 208, 74, 58
     - 226, 79, 59
     - 226, 79, 59
   * - Delay (ps)
     - 12.1
     - 151.5
     - 12.1
     - 151.5

.. image:: plots/channel_loss.png

On the long route, each aggressor gives -26.0 dB of far-end crosstalk at 1 GHz, and the near-end crosstalk is -20.1 dB. The long route needs 3.53 ohm/mm at 1 GHz. Because the 1.65 um trace is thinner than a skin depth, only 1.5 % of that is skin effect, so the DC resistance of the long route is 87 ohm rather than the 75 ohm first estimate. Use 87 ohm in the voltage budget.

For the clock's crosstalk, a data trace 3.00 um wide is placed 3.50 um outside one shield. At 1 GHz it couples -65 dB far-end and -60 dB near-end into the long clock route, and -100 dB and -77 dB into the short one.

Checks
------

The tests in ``tests/test_channel.py`` run the committed subcircuits in ngspice and compare them with the closed-form line. The ``.ac`` run from 10 MHz to 5 GHz must lie within 0.3 dB of the closed-form S21 (largest difference 0.04 dB through the long route and 0.07 dB on its far-end crosstalk). A 500 ps pulse with 30 ps edges from a 50 ohm source into a 50 ohm load must match the inverse FFT of the closed-form S21 with the peak within 2 %, the rms difference over 8 ns within 0.5 % of the peak, the largest difference within 5 % of the peak and the rising edge within 3 ps. The long route gave 0.09 %, 0.22 %, 3.0 % and 1.4 ps. The largest difference falls on the steepest part of each edge, which the lumped ladder rounds.

The resistivity is that of copper at 20 C and the models do not follow the corner temperature, because the specification gives the route loss as a fixed figure. At 105 C copper is about a third more resistive, which would raise the long route's loss to about 7.5 dB.

Regenerating
------------

Edit the cross-section in ``sicfwd/channel.py`` and run::

    python3 -m sicfwd.channel --plot doc/plots/channel_loss.png

It writes the four subcircuits and the plot, and prints every figure as ``name = value``. Then run ``python3 -m pytest -s tests/test_channel.py``, which fails if a committed subcircuit differs from what the generator writes.
