Design failures
===============

Each failure met while the lane was built, with its cause and the fix that went in.

Routes
------

Crosstalk too weak on the surface layer
   A trace on the build-up with air above reached only -33 dB far-end crosstalk, even at 2 um spacing, because the line's loss and the small difference between inductive and capacitive coupling keep it low. The routes are now striplines between two planes, where 3.5 um spacing gives -26 dB.

One width for both routes
   6 dB over 25 mm and 0.5 dB over 2 mm do not fit one cross-section: the lone 3 um trace is 53.7 ohm and loses 0.59 dB in 2 mm. The short route is 3.6 um wide on the same layer.

Slow closed form for the pulse check
   One matrix exponential per frequency over 8193 frequencies took 43 s. A vectorised modal solution takes 0.13 s, and a test checks it against the matrix exponential.

Transient cost of the dielectric branches
   Four R-C branches per capacitor doubled the transient cost of the long route. Three branches keep the loss tangent between 0.009 and 0.012 from 100 MHz to 10 GHz.

Pulse timing compared at the wrong point
   The pulse's peak position on its flat top said nothing about timing. Timing is compared at the half-height crossing of the rising edge.

Measurement code
----------------

Energy tests passed a wrong answer
   An error in the interpolation at the ends of the window went through, because ``pytest.approx`` keeps an absolute tolerance of 1e-12, which hides any error in picojoules given in joules, and because a window symmetric about a linear ramp cancels the error. The tests now compare in pJ with no absolute tolerance and add an asymmetric window.

Sine eye-height test too tight
   Linear interpolation of a sine on a 0.5 ps grid is off by about 1e-6 relative, more than the first tolerance. The tolerance is 1e-5, which still catches a factor of 2 or a phase error.

Receiver front end
------------------

Short-route overshoot
   With a 130 fF Miller capacitor the short route (350 ohm driver) overshot by 27 %, because the input impedance turns inductive and rings with the 200 fF pad. A 520 fF Miller capacitor with 400 ohm in series removed it.

Weak gain switch
   A 20/40 um switch is about 110 ohm at 0.8 V, so the low-gain transimpedance was 147 ohm. A 60/120 um switch across an 82.5 ohm segment gives 117 ohm.

Input impedance too high at ss
   Low-gain input impedance was 91 ohm at ss with a five-finger first inverter. Six fingers give more loop gain and bring it to 79 ohm.

Integrator offset
   A single-stage transconductor driving the integrating capacitor had a 13 mV offset that changed between modes, because its output swung with the correction. A Miller integrator whose output stage matches the fast mirror's current density removed it.

Fast tail in triode
   A standard PMOS mirror at 0.5 um length pushed the fast tail into triode. An lvt PMOS mirror at 0.35 um and a wider pair fixed it.

Leakage in tracking mode
   The idle lvt fast pair leaked into the summing node and swamped the 12 nA tracking transconductor, giving a 55 mV error. A switch at the fast transconductor's output removed it.

Hand-over kick
   The fast tail's switching edge coupled into iref and moved the output stage's load, a 40 mV kick when fast mode ended. An RC-filtered bias for the other mirrors and a slow tail turn-off after the switch opens bring it under 6 mV.

Fast-mode peaking
   A small filter switch was the dominant pole in fast mode. Widening it pushed the fast corner to 225 MHz with 4.6 dB of peaking, so the fast tail was cut from about 300 to 125 uA.

Transmitter
-----------

Pad diodes stall transients
   With the kit's default internal series resistance of under a nano-ohm, both pad diodes leave a badly conditioned internal node. Transients at ss hit "Timestep too small" or crawled, and the whole lane failed at every corner within 2 ns. ``rs_int=0`` on both diodes, as in the kit's own composite diodes, cleared it.

Pass-gate latch input
   The serializer's first latch took ``b`` through a transmission gate with a DC input and nearly no drain-source voltage, which was part of the ss stall. A clocked-inverter input lets every data input drive only gates.

Slow clock buffer
   Minimum-size clock inverters made the clk1g-to-pad delay 343 ps with slow internal edges. Two and three times minimum give 316 ps.

Bits sampled too early in the bench
   The transmitter bench first sampled 400 ps after each clk1g edge, only 60 ps after the pad crossing, and read a low of 0.78 V instead of 0.69 V. It now samples at 600 ps.

Slicer and deserializer
-----------------------

Latch hysteresis
   The decision node drove the top NMOS of the SR latch's NAND, so its load depended on the held state and gave more than 5 mV of hysteresis. The decision node now drives the lower NMOS.

Slow kickback recovery
   Small transmission gates let the input pair's gates recover slowly from kickback, which gave an offset that depended on history. 1 um lvt NMOS and 1 um PMOS gates (about 800 ohm) fixed it.

Toggling near threshold
   Without full resets on the two nodes between the input pair and the cross-coupled pair, the slicer toggled every cycle over about +-11 mV. All four nodes are reset now.

Current trim abandoned
   Long trim devices gated by vref kicked vref through their channel charge (+45 mV at code 0), and their capacitance reversed the sign of the step. Switched MOS capacitors replaced them.

Unequal trim drivers
   Capacitor controls taken from NAND and NOR outputs of different source impedance gave a sign-dependent offset and lopsided first steps. Every control is driven by an inverter now.

Slow slicer with capacitance always switched in
   Keeping trim capacitance on at code 0 slowed the slicer to 375 to 455 ps at 5 mV and cut the retiming margin to 203 ps. Capacitance is switched in only for nonzero codes, and the deserializer's clock buffer has seven stages instead of five.

Trim step outside its window (open)
   The step follows the input pair's current-to-transconductance ratio and the internal-node dynamics, so it varies 2.3 times between ss and ff, compresses on the negative side and has an over-weighted top bit. It is 1.8 to 5.0 mV at tt, against the 2.5 to 4 mV window. A voltage-domain trim (a resistor ladder into a small auxiliary pair), whose step depends only on a width ratio and vdd, is the planned fix.

Clock receiver and deskew line
------------------------------

Loads that kept their charge
   An NMOS switch in front of a PMOS capacitor only pulled the plate to vdd minus a threshold and kept charge between edges, so the high time drifted by up to 70 ps along the line at tt. The loads are transmission gates now, whose channel and junctions are the capacitance.

Select lines coupling the edges
   Select lines shared by both nodes of a cell, or driven weakly, coupled node edges through the gate capacitance and stretched the high time by 2.6 ps a cell at ss. Each node has its own select pair, driven by a local inverter.

Group fingers with shared diffusion
   A group of 8 units had less junction per unit than the binary loads, so the 7 to 8 step was 4.3 ps against 11 ps elsewhere at ss. Every finger has its own diffusion now.

Too much load a node
   At the first sizing each node took 143 ps at tt and pulses shrank along the line. The pass gate alone is the unit load now.

Pulse-width gain at ss
   Nodes that did not settle within half a period stretched duty errors 2.3 times. Smaller units and stronger select drivers cut that to about 1.5 times, at the cost of range at ff (1048 ps).

Last group's step too large
   The last cell drove a heavily loaded stage and gave a 19.1 ps step at ss. A spare cell that is never selected now follows cell 15.

Clock splitter on a weak node
   The clk and clkb splitter fed from a chain node gave 20 to 30 ps of skew. A predriver, a balanced splitter inverter and sized pass gates bring it to 3 to 6 ps.

Squarer's gain stage loading the first stage
   A two-unit second stage loaded the first and spread the duty cycle by 12 ps over corners. One unit followed by a taper fixed it.

Squarer trip point off the reference
   The squarer's first two stages first had a 4/8 um ratio, while vref_gen copies the TIA's 4/12 um first inverter, so the clock's offset loop centred the clock off the squarer's trip point. Both stages now copy the TIA's first inverter, and the taper's PMOS was retuned from 19.2 to 24 um: the phase error at the lanes is -6.7, -3.5 and -4.4 ps at tt, ss and ff (``benches/clock_path.sp``), where the first stages alone at 4/12 um, before the retune, gave 7.9 to 19.5 ps.

Lane bench
----------

Operating point of the whole lane
   The DC operating point of the whole lane took 3.5 minutes of gmin stepping, because the dividers and latches have no reset and several solutions. The lane now starts from a supply ramp with ``uic``, as a chip powers up.

Offset loop not settled at the first bit
   After the supply ramp the offset loops' filtered bias takes about 80 ns to settle, and the loop held in fast mode against the transmitter's static level ran its integrator into the rail, so the clock path stayed stuck for 18 ns of a 16 ns preamble. The clocks and data now start at 90 ns, and fast mode covers the preamble only.

Probe deskew lines too slow
   Extra deskew lines loaded by whole slicers and deserializers made the code search run slower than the lane. The search now runs the lane at code 0 for the clock phase and a deskew-only deck, with a single spine edge, for the delay each code adds.
