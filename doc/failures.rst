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

Deserializer bench spent its time outside the transient
   The deserializer bench walked every point of its 5 ps grid in ngspice's control language, saved every node and solved with Sparse 1.3. Run side by side with the new deck on one machine, the old one took 137, 278 and 259 CPU s at tt, ss and ff, against 71, 152 and 167 s now. The crossings are now found with vector operations, only the measured vectors are saved, and the deck solves with KLU. Every figure at tt, ss and ff stayed the same except ``word_output_delay_max_ps``, which KLU moved by 0.03 to 0.06 ps, and the energies in their sixth digit. Saving only the measured vectors gained nothing in the offset bench (16.5 against 16.4 CPU s a sample, side by side) or the hand-over bench, and KLU gained nothing in the hand-over bench, so those decks are as they were.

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

Trim against a loop still leaving fast mode
   The trim counts 2.0 to 3.2 us after fast mode ends, and the tracking loop's time constant is about 28 us at ss. Fast mode leaves the TIA's mean output where the fast transconductor balances it, 11 mV above vref at ss, and the tracking loop holds the data 4.2 mV below vref there, so the slicers were trimmed to one level and sliced data at the other. In one transient of the logic's own sequence at ss (``benches/offset_training.sp``, driver, long route with both aggressors, extracted TIA, offset loop, reference and both slicers) the loop's filtered node sat 27.5 mV above vref at the first count and 16.0 mV at the verify count, and the search ended on codes +7 and +5. The offset bench had passed because each of its trials starts from the settled loop's operating point and lasts 5.5 ns, and the hand-over bench reads the drift of the mean over 2 us, not its distance from the tracking balance.

   ``cal_en`` now rises with fast mode and holds to the end of trim, and while it is high with fast low the offset loop runs a calibration gear of 64 times the tracking pair's tail current. The integrating capacitor stays, so the loop settles 25 to 30 times faster to the same balance (calibration corners of 173, 235 and 351 kHz in high gain at ss, tt and ff against tracking corners of 5.5, 8.4 and 14.9 kHz, ``benches/dcoc.sp``). Four changes keep that balance the same in both gears. The idle fast transconductor's output is clamped to a diode of its own, because its 0.5 nA leak through the output switch set 4 mV of the balance at ss and a current offset moves with the gear. The tracking pair has cascodes with a bias of their own, because its drains parted by 0.4 V in the gear (1.3 mV of balance at ss). Its mirror has four times the pair's W/L, so that both stay at one inversion level. And it senses the TIA through a filter of its own, so that the slicers' calibration kick and the fast switch's charge on ``mean`` never reach the loop. Over 16 mismatch samples at each corner the balance moves between the gears by at most 0.49, 1.08 and 1.29 mV at ss, tt and ff, with a standard deviation of 0.13, 0.46 and 0.59 mV. With nominal devices over the 135 conditions of ``python -m sicfwd.grid`` it moves by -0.03 to +0.46 mV at the 124 where the loop holds the output within 20 mV of vref; at the other 11, all at -40 or 27 C and 1.71 or 1.8 V, the front end sits 30 to 360 mV off vref in mission (Skewed and crossed corners). Both come from operating points of the extracted TIA, offset loop, reference and pad in a scratch deck outside the project and sign-off, with cal low and then high. In the sequence bench the filtered node now sits within 1.2 mV of vref at every count, against mission levels of 0.07, 0.14 and 0.20 mV at ss, tt and ff, and the residual against the data's level in mission is 3.5 mV at ss, 7.2 mV at tt and 7.4 mV at ff (row ``offset_training``, ``signoff sim`` at each corner), all with nominal devices, the even slicer on code +2 and the odd on 0 at each corner. The search ends on the first level at or above the node, so up to one step of each comes from rounding. At tt and ff the even slicer ends one step higher than the node alone explains: with both slicers clocked on ``mean`` its threshold on the calibration path sits 3 mV or more below its threshold on the data path, while the odd slicer's agree within 1 mV. The offset bench's trials, 5.5 ns from an operating point, do not reach that state, and its cause is not found yet.

   The attempts that did not go in: a gear alone, which moved the balance between the gears by 4.6 mV at ss (16 times the tail) through the leak. With the clamp but without cascodes the move was 0.8 mV (16 times) and 1.3 mV (64 times) at ss, and a gear of 8 left the node 4 mV from its balance 3.8 us after fast mode at ss. A split integrating capacitor whose larger part was parked on a copy of the summing node's bias in the gear: its switch added 3 dB of peaking to the fast loop, the copy sat 10 to 48 mV off the summing node, and the overlap of the two switches threw the TIA output 147 mV at ff. Cascodes biased from the slow bias mirror's gate, which left the pair at 0.08 V of drain-source voltage at ff and -40 C, so that the balance moved between gears by up to 4.8 mV over 12 mismatch samples at ff with a mirror of the pair's W/L and 4.2 mV with today's mirror. Cascodes of lvt devices on vref, which raised the spread over 16 samples to 0.72, 0.83 and 0.88 mV at ss, tt and ff. A gear switch of 0.15 um, which leaked 36 nA into the tail at ff, 105 C and 1.89 V and tripled the tracking corner to 48.5 kHz there. An idle clamp to ground behind a PMOS switch alone, which cut the fast corner at sf and -40 C to 1.6 MHz. An idle clamp to iref: while the fast tail turned off, the pair's last current ran through the clamp into iref and moved every bias, so that in a clean-clone ``.ci/run`` the mean moved 2.3, 1.4 and 2.8 mV in the 2 us after fast mode at tt, ss and ff (row ``dcoc_handover_drift``, at most 2 mV, against 0.41, 0.51 and 0.53 mV with the diode in ``signoff sim``), and the ss lane's width agreement rose to 20.9 % against its 20 % row. A gate that tied the tracking pair's filter to ``mean`` in fast mode, tried against that drift, left it at 2.4, 1.4 and 2.9 mV (``signoff sim``).

Fast-mode peaking
   A small filter switch was the dominant pole in fast mode. Widening it pushed the fast corner to 225 MHz with 4.6 dB of peaking, so the fast tail was cut from about 300 to 125 uA.

Whole Miller capacitor on the long route
   With 520 fF around the first inverter in both gains, the long route's eye at ss was 0.53 UI (lane, 176 bits). In ``benches/rx_pulse.sp`` a single bit reached only 89 % of the step at ss and left 15.5 % of its height one UI later (10.3 % at tt), because the capacitor, multiplied by the first inverter's gain, loads the input for most of a UI. The short route still needs the whole capacitor, so it is split: 60 fF in both gains and 460 fF that the gain switch adds in low gain only. The single bit now reaches 96.5 % of the step with a 6.1 % first post-cursor at ss (3.9 % at tt), and the lane's eye on the long route is 0.78 UI at ss, 0.82 UI at tt and 0.83 UI at ff, each with no error in 176 bits of PRBS7.

Miller capacitors tried in high gain
   Front-end runs at ss (driver, pads, long route with both aggressors, TIA and offset loop, 127 bits of PRBS7, aggressors 280 ps ahead of the victim as in the lane) gave 0.60 UI with 520 fF, 0.74 with 100 fF, 0.77 with 60 fF, 0.36 with 45 fF and 0.34 with 30 fF. Below 60 fF the wider bandwidth passes more far-end crosstalk (a quiet victim saw 240 mV peaks at the TIA output with 30 fF and 150 mV with 520 fF), which crossed the threshold in the middle of 1010 runs. These runs still carried the old offset loop's offset (see below), so only their order carries over.

Switch in series with the low-gain capacitor
   An 8/16 um switch, about 100 ohm, in series with the 460 fF raised the short route's overshoot in ``benches/rx_tia.sp`` from 3.0 % to 10.7 % at tt. A 64/128 um switch gives 3.8 % (0.9 % at ss, 5.2 % at ff). The clock TIA is always in high gain, so on the short route it now overshoots by 23 % at tt and 28 % at ff in a front-end run. Its squarer uses only the crossings, and the short-route lane at tt had no error in 176 bits with a 0.87 UI eye.

Offset left by fast mode
   In fast mode the filter switch tied the mean node to the TIA output, so the fast pair saw the 1 GHz preamble at full swing and, saturated, balanced the time spent above and below vref instead of the mean. In ``benches/dcoc_handover.sp`` the loop left 45 mV on the preamble and 36 mV on the first PRBS7 period at ss, the mean node held 43 mV of preamble when the switch opened, and the output's mean then moved 2.5 mV in 2 us at ss and 3.7 mV at tt. In a front-end run at ss a 40 mV offset let crosstalk cross the threshold in mid-bit and cut the eye from 0.87 to 0.56 UI at the worst aggressor phase. A 5 kohm resistor in the fast path brought the fast corner at ss down to 28 MHz (21 MHz in low gain), below its 30 MHz row. 1 kohm with 1.6 times the tail current left 13 mV at tt, and 1 kohm with twice the tail 17 mV. 2 kohm, a pole near 150 MHz with the filter and pair gates, and twice the tail leave 5 mV at tt and 14 mV at ss on the first period, move the mean by 0.5 and 1.0 mV in 2 us, and keep the fast corners at 57 and 38 MHz at ss.

TIA that stops inverting at ss and -40 C (open)
   At ss, -40 C and 1.71 V the lvt NMOS and standard PMOS thresholds leave about 0.13 V of overdrive at the trip point, and a replica-sized inverter carries 29 uA against 211 uA at tt. The second inverter's transconductance times its 140 ohm local resistor then falls to about 0.8, so the feed-forward through the resistor outweighs the inverter, the TIA stops inverting at DC, the offset loop's feedback turns positive and its integrator runs to the rail (output 0.599 V against vref 0.733 V, injector sinking 1.51 mA). The same product sets the input impedance at the other crossings, from 126 ohm at ss with low passives to 33 ohm at ff with high passives, because the poly resistor does not follow the transistors.

   A candidate front end was built and run at nine corners with ``sicfwd.kit`` and at tt, ss and ff with ``signoff sim`` (zin, dcoc, dcoc_handover): inverter units of 4 um lvt NMOS and 6/0.35 um lvt PMOS (4, 8 and 13 units), the replica on the same unit, about 110 ohm of poly in series with an always-on transmission gate as local feedback in both gains, 90 fF and 1.4 pF of Miller capacitance and a 103 ohm shorted segment. The loop then held at ss and -40 C (output 1 mV from vref, 53/63 ohm, corners 9.1/6.4 kHz and 64/40 MHz), every input impedance but one (90.4 ohm in low gain at ss with low passives) met 35 to 90 ohm at all nine corners, and the ss pulse improved (first post-cursor 3.8 % against 6.1 %). It did not go in, because it also raised the short route's low-gain overshoot to 7.2 % at tt and 17.4 % at ss, lowered the low-gain fast corner to 40 MHz at tt and 32.5 MHz at ss, cut the long-route pulse cursor at tt from 590 to 435 mV, and moved vref off the clock squarer's trip point, which gave a 27 ps duty error at ss in ``benches/clock_path.sp`` until clock_rx follows. Neither the lane, the model nor the TIA's noise ran on it. Lvt PMOS swapped unit for unit, a longer poly local resistor, a gate alone, and a stronger second inverter on standard PMOS each failed on the way (latched outputs, 23 to 278 ohm, or a DC jump at sf). At ff, 105 C and 1.71 V the off PMOS output switch of the offset loop leaks 7.5 nA against the 12 nA tracking pair, so the loop balances 55 mV below vref, and the two switch sizes tried for it cut the fast corner below 30 MHz at tt or with low passives.

   A second attempt kept that candidate's inverter units and always-on gate, with the gate in series with today's 140 ohm local resistor, and today's Miller capacitors, resistors and 82.5 ohm segment. It held the operating point at all nine corners (1 mV from vref at ss and -40 C, 57/75 ohm there), but the short route overshot by 12.5 % at tt and 37 % at ff with high passives in ``benches/rx_tia.sp``, a full driver step latched the TIA at ss and -40 C and in low gain at ss with low passives, the offset loop's transient rang at ff with high passives (444 mV left), low-gain impedance was 104 ohm at ss and the squarer's duty error was -12 ps at tt. Without the candidate's larger Miller capacitors the lvt PMOS TIA is less damped at the same loop gain, and the gate's capacitance on the first drains slows the node that the local loop must hold.

   A third attempt moved the gate to the second-drain end of the local resistors, split the inverters into 5, 6 and 12 units and retuned the squarer's taper PMOS to 20.5 um. The latch at ss and -40 C and the offset loop's ringing went away, ``signoff sim`` of zin, dcoc and dcoc_handover met every row at tt, ss and ff (89.2 ohm in low gain at ss), and the TIA drew 4.43 pJ/bit at tt against 4.75 today. It still missed: the short route overshot by 17 % at tt, 9.8 % at ss and 33 % at ff with high passives (3.8, 0.9 and 27 % today), the long-route cursor at tt fell from 590 to 467 mV, low-gain impedance was 106 ohm at ss with low passives where a full step still latched, the cursor at ss and -40 C was 128 mV, and the low-gain fast corner was 23 and 24 MHz at ff, 105 C, 1.71 V and at ss with low passives. Over 16 sizings the low-gain overshoot at tt fell only as the low-gain impedance rose (10 % at 82 ohm, 5.6 % at 91 ohm), so with today's Miller capacitors the overshoot cannot come back to today's level by transistor sizes alone. The slicer's trim step at ss and -40 C went from -0.17 to 3.33 mV, outside its 2.5 to 4 mV window, and the slicer's own copy of the reference inverter would have to follow the new replica. Neither attempt ran in the lane, the model or the mismatch bench, and neither went in. Both ran as the block benches of ``sicfwd.kit`` (zin, dcoc, rx_tia, rx_pulse, clock_rx and clock_path) at all nine corners on the schematic.

Output switch leakage at hot fast corners
   At every ff and fs condition at 105 C the TIA output rested 41 to 57 mV below vref in tracking mode, and 14 to 17 mV below it at tt and 105 C (``python -m sicfwd.grid``). The idle lvt mirror held the fast transconductor's output at vdd, so the off PMOS output switch had no gate overdrive and leaked 7.7 nA into the summing node at ff, 105 C and 1.71 V, against the 12 nA tracking pair. A T-switch of two 1/2 um switches stopped the leak but lowered the fast corners at ss to 36.8 MHz in high gain and 23.0 MHz in low gain. A clamp that ties the open switch's far side to a third-size copy of the integrator's input device, with the switch at 2/4 um, brought every grid condition within 2.5 mV of vref in both gains on the schematic of the lvt front end below, and kept the offset loop's rows at tt, ss and ff. With today's TIA it moved the ss lane's training to code 22 with trims 0 (code 23 and trims 1 before), and the lane's width agreement at ss to 20.8 % against its 20 % row (``signoff sim signoff/sicfwd.toml lane_long --corner ss``, extracted TIA, 176 bits, no error), so it did not go in.

   The idle output is now clamped to a diode of its own behind the same transmission gate (see Trim against a loop still leaving fast mode), and every ff and fs condition at 105 C rests within 0.3 mV of vref in ``python -m sicfwd.grid`` on the extraction. The idle lvt output device leaks 0.5 uA at tt and 1.7 uA at fs, 105 C into that diode (operating points of the extracted front end in a scratch deck, outside the project and sign-off). The ss lane trains to code 23 with trims 0 and its width agreement is 19.4 % (``signoff sim signoff/sicfwd.toml lane_long --corner ss``, extracted TIA, 176 bits, no error). With a clamp to ground in place of the diode it had trained to code 24 and agreed within 3.9 %.

Receiver front end on the lvt unit (open)
   Three front ends built on a new inverter unit, a 4 um lvt nfet (l 0.15) with an 8 um lvt pfet at 0.35 um, the kit's shortest lvt pfet, were run this time. The unit leaves about 0.5 V of overdrive at ss, -40 C and 1.71 V, and a self-biased unit draws 150 to 550 uA over the whole operating range, against 29 to 500 uA for the unit of today's TIA. ``vref_gen`` followed the unit in each.

   The first kept the three inverters (5, 5 and 12 units) and put an always-on gate of the unit's own devices in the local feedback, so that the second stage's gain would be a ratio of two conductances that follow the same overdrive. Its input impedance ran from 9 to 35 ohm over the 135 grid conditions (schematic, ``benches/zin.sp``), lowest at fs and -40 C, and it rose with vdd instead of falling, because the gate's conductance grows faster with supply than the inverter's velocity-saturated transconductance.

   The second loaded each stage with units wired as diodes (9, 5 and 12 units against 2, 2 and 4), with 500 ohm of local feedback, so that each stage's gain was a ratio of unit counts. All 135 grid conditions met 35 to 90 ohm in both gains (42.6 to 79.8 ohm on the schematic with wire estimates, 40.9 to 79.4 ohm on its extraction at the 27 points of each sign-off corner), the drawn TIA passed ``signoff run signoff/tia.toml``, and the lane at ss on the schematic carried 176 bits of PRBS7 without error. But the diode load on the output clipped its swing at about 0.38 V above vref: the eye at ss was 0.701 UI and 255 mV against 0.927 UI and 391 mV in the model for the same bits, so the agreement rows failed at 32 and 53 %. A lone 1 after zeros and a lone 0 after ones differed by 12 % at tt and 37 % at ss and -40 C in ``benches/rx_pulse.sp`` (2 % for today's TIA).

   The third dropped the output load and moved the gain into the first two stages (9 and 5 units against 4 and 4, 700 ohm local feedback, a switched 450 ohm path in low gain, today's 224 ohm feedback resistor). It met 35 to 90 ohm at all 135 grid conditions on its extraction (38.2 to 79.9 ohm, ``python -m sicfwd.grid``), every output within 2.5 mV of vref and every control node at least 0.6 V from a rail; the drawn TIA passed ``signoff run signoff/tia.toml`` (3238 um2); its pulse was 647, 673 and 633 mV at tt, ss and ff against 589, 612 and 575 mV, with the two lone-bit pulses within 0.4, 3.9 and 1.2 %. The lanes on its schematic at tt and ss carried 176 bits each without error, with eyes of 0.837 UI and 317 mV at tt and 0.825 UI and 307 mV at ss (today 0.819/273 and 0.734/294), but the model's eye for the same bits was 465 and 402 mV high, so the height agreement failed at 47 and 31 % (width 16 and 11 %). The transistor waveform matched the model within 0.6 % in gain and 0 ps in delay, and the difference (49 mV rms) sat on the rising output edges, whose timing against the model spread by 32 ps rms at tt while the falling edges spread by 4 ps. The rising output follows the input's fall, when the first stage's lvt pfet at 0.35 um pulls its output up from a swing of about 0.25 V, and the edge then depends on how far the last run of bits drove that node. A single pulse response cannot carry that. Two variants on the schematic, the feedback resistor 15 % shorter and the first Miller capacitor at 8 um, left the height agreement at 45 and 49 % and at 40 and 28 % at tt and ss, so the design did not go in. The next front end has to keep the first stage's output swing small at every condition, as today's low-impedance local feedback does, or the model has to carry both edges.

Input impedance of the drawn TIA
   The first extraction of the layout raised the input impedance at ss from 74.2 to 85.5 ohm in high gain and from 81.8 to 91.4 ohm in low gain in ``signoff sim signoff/tia.toml tia_zin`` (schematic without wire loads against the extraction), over the 90 ohm limit. With every extracted wiring capacitor taken out of the netlist the low gain still read 83.8 ohm, so about 2 ohm comes from the drawn devices themselves (the coupling between the 4 um fingers and their metal1) and about 6 ohm from the ``out`` and ``second`` nets, whose capacitance slows the loop at 1 GHz. Metal1 over half of each finger and shorter source and drain buses took off about 2 ohm. Shorter metal1, separate source fingers and a narrower output track changed nothing useful. The feedback resistor is now split 124 ohm and 100 ohm in place of 141.5 and 82.5 ohm, with the same total length, so the low gain falls from 168 to about 153 ohm, and the extraction gives 85.2 and 87.1 ohm at ss. The low-gain step overshoot in ``benches/rx_tia.sp`` on the extraction went from 5.9, 1.6 and 7.8 % to 6.1, 1.9 and 8.4 % at tt, ss and ff, and the low-gain transimpedance at 100 MHz from 116 to 102 ohm at tt.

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

Trim step outside its window
   The capacitive trim's step followed the input pair's current-to-transconductance ratio and the internal-node dynamics, so it varied 2.3 times between ss and ff, compressed on the negative side and had an over-weighted top bit (1.8 to 5.0 mV at tt). The trim is now a voltage on a copy of the input pair (see Slicer below).

Word clock rising where the byte changes
   The deserializer's word clock rose one gate delay after the quarter clock fell, and q0..q7 changed after the same fall, while the FIFO takes each byte on the rising edge of ``word_clk``. In the lane bench, with each bit loaded with 2 fF, the byte changed 59 to 141 ps after ``word_clk`` rose at ff (``python -m sicfwd.lane --route long --corner ff --code 78``, extracted TIA, on the revision before the fix), so it changed while the word clock tree carried that edge to the flip-flops. The logic bench could not show it, because its channel delivers each byte in zero-delay RTL 200 ps before its word clock rises. The flow could not show it either: it budgeted ``rx_word_i`` against the mean clock arrival at the flip-flops with ``-min 0``, which told the timer that the byte never changes before the clock reaches them, and its worst hold slack at the fast corner was +0.08 ns. Budgeted against the ``word_clk`` pins from the lane bench's 0.059 to 0.141 ns, the routed logic of a whole flow run with the old constraints (``flow/run.sh``, then OpenSTA on its final database and parasitics outside the flow script) has a hold slack of -0.01 to +0.04 ns at the fast corner from ``rx_word_i`` over the 16 lanes, on a clock tree 0.29 to 0.30 ns deep there, and +0.06 ns at worst at the slow corner.

   ``word_clk`` now follows the quarter clock through two inverters, so it rises in the middle of the byte, and the logic is unchanged. The first inverter is the one that was there, so the quarter clock's load is the same. In the lane bench the byte now changes 2.15, 2.17 and 2.19 ns after ``word_clk`` rises at ff, tt and ss, and 1.76, 1.70 and 1.62 ns before the next rise, and the lane carried 176 bits of PRBS7 without error at each corner (``python -m sicfwd.lane --route long --corner C --code N`` with the trained deskew codes 78, 46 and 23 and trims at zero, extracted TIA). The deserializer bench reads each word at the rising edge too, and over six more corners (sf, fs, ss at -40 C, ff at 105 C and 1.71 V, and both crossings of process and passives) its byte, with a gate and 5 fF on each bit, changes 2.17 to 2.48 ns after ``word_clk`` rises (``python -m sicfwd.corners --benches deserializer``, schematic), without an error. The constraints budget ``rx_word_i`` against each ``word_clk`` pin from 2.15 to 2.49 ns. A whole flow run on them (``flow/run.sh``, 3 cores, 1,880 s, beside the run above) gives a hold slack from ``rx_word_i`` of +2.07 ns at the fast corner and a setup slack of +0.86 ns at the slow corner. Its worst setup slack at the slow corner is -0.54 ns, on a lane's deskew code to its port (deskew_o[55]), against -0.51 ns in the run on the old constraints, whose worst was the PRBS7 checker's path, at -0.51 ns in both runs. Synthesis gave the same netlist in both runs, so the difference comes from placement, repair and routing under the changed input budget.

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

Squarer on the lvt unit
   With its threshold stages and vref_gen on the lvt unit of the front-end attempts, the squarer's duty error in ``benches/clock_rx.sp`` went from 1.7 to 2.6 ps at tt, from 0.9 to 3.6 ps at ff and from 6.1 to 4.8 ps at ss. At the far lane (``benches/clock_path.sp``) the phase error went from -10.2 to -11.5 ps at ss and improved at tt and ff. The taper PMOS shifts every corner the same way, so it cannot restore the spread between them. 22 um brought the ss phase error to -4.8 ps but the tt duty error to 7.8 ps, and 26 um took the ss phase error to -17.4 ps. The squarer keeps today's unit, as the TIA does.

Lane bench
----------

Supply taps in the lane levels
   To split the lane's energy by block, every block of the transmit and receive lanes was fed through a 0 V source of its own from the lane's supply. The first 60 ns of the typical long-route lane then took more than 16 CPU minutes against 87 s without the taps (``ngspice -b lane.sp`` on the same deck, cut to 60 ns), and a whole lane ran for over 35 CPU minutes unfinished. The taps were taken out, and the lane's energy is split only by its four supplies.

Operating point of the whole lane
   The DC operating point of the whole lane took 3.5 minutes of gmin stepping, because the dividers and latches have no reset and several solutions. The lane now starts from a supply ramp with ``uic``, as a chip powers up.

Offset loop not settled at the first bit
   After the supply ramp the offset loops' filtered bias takes about 80 ns to settle, and the loop held in fast mode against the transmitter's static level ran its integrator into the rail, so the clock path stayed stuck for 18 ns of a 16 ns preamble. The clocks and data now start at 90 ns, and fast mode covers the preamble only.

Probe deskew lines too slow
   Extra deskew lines loaded by whole slicers and deserializers made the code search run slower than the lane. The search now runs the lane at code 0 for the clock phase and a deskew-only deck, with a single spine edge, for the delay each code adds. The probe run has since gone, because the lane takes its codes from the logic's training on the model.

Launch read at the pad
   The lane finds the clock edge that launched bit 0, so that the model's eye covers the same bits. At ss the transmit pad also carries the aggressors' near-end crosstalk, and reading the bits there failed. The lane now reads the serializer's output, before the driver.

Lane transient too slow for CI
   At tt the lane's transient took 1,134 s of analysis in one profiled run: 882 s went to loading the devices (1,814 MOSFETs, 11,869 equations), 98 s to factoring, over 20,293 accepted and 3,626 rejected time points and 86,944 Newton iterations. The 90 ns before the clocks start held 3,750 of the time points, nearly all at the 25 ps largest step, and after them only 29 steps reached it. The transient now runs with device bypass and a largest step of 100 ps, and the active part still steps at under 30 ps. Started 2.5 minutes apart on the same machine, the lane bench at tt took 951 s wall and 1,038 CPU s against 1,306 s and 1,301 CPU s, and its transient 811 against 1,030 CPU s. The figures moved by 0.0001 UI of eye width, 0.29 mV of height, 0.08 ps of centre offset and 0.0001 pJ/bit, and the zero crossings by 0.2 ps rms. The same deck at ``reltol=1e-4`` (2,774 CPU s) moved them by 0.003 UI, 2.2 mV, 7.1 ps and 0.0002 pJ/bit and the latency from 41 to 39 bits, with its crossings 3.1 ps earlier on average, so the change stays well inside the bench's own numerical error. At ss (trained codes, transient alone) the change moved the eye width by 0.0016 UI, its height by 0.41 mV and the centre by 0.31 ps. A print step of 1.9 ps in place of 2 ps in the old deck moved them by 0.0015 UI, 0.59 mV and 0.39 ps, and ``reltol=1e-4`` by 0.0049 UI, 5.7 mV and 3.5 ps. The change and the print step each move the ss width agreement (18.7 % against its 20 % row in the last CI run) by about 0.3 %. At ff, bypass alone cut the transient from 1,082 to 877 CPU s and moved the eye by 0.06 mV and 0.1 ps, and the short route at tt ran clean with 8.64 pJ/bit as before. The deck's PRBS, codes, sources, saved vectors and rows are as before. The 17 saved vectors write 5.9 MB, so cutting the save list or output gains nothing. A 250 ps largest step cut the quiet 90 ns from 116 to 27 CPU s but left floating nodes in the slicer reset stacks and the deserializer up to 89 mV apart at 90 ns, so it was not taken.

Datapath logic
--------------

Enum state set through a conditional operator
   The sideband receiver first chose its next state with ``state_d = line ? StIdle : StData``. Icarus stopped with "This assignment requires an explicit cast", so no unit test could run. The choice is now an ``if`` with one enum assignment in each branch.

FIFO start level
   With reading started at 4 of 8 words, the synchroniser delays leave the write side seeing the FIFO nearly full. In the FIFO unit test with ``word_clk`` 1% fast the first word was lost after 1.2 words of drift, and a pair of periods 0.16% apart lost words within 1500 cycles. Reading now starts at 2 words, and the same tests lose the first word after 3.2 words of drift and none in the 1500 cycles.

FIFO start level raised to replace the raw word's register
   To drop the register of the FIFO's raw word without moving any word in time, reading was started at 3 words, so that each word would wait one cycle longer in the memory. In the FIFO unit test with ``word_clk`` 1% fast the first word was then lost after 1.7 words of drift, under the test's 2 words, and periods of 3999 and 8011 ps lost a word within 1500 cycles. Reading still starts at 2 words, and the raw word comes from the memory entry just read, which the write side cannot take back before the next ``clk`` edge (see Logic, Receive).

Default values on the checker's new inputs
   The PRBS7 checker's inputs for the trim's ones and for the hold of its count first had default values, as ``valid_i`` has. The checker's own unit test drives it as the top level, where a default does not apply, so both inputs stayed unknown and four of its tests failed on unknown counts. A ``tri0`` port stopped Yosys's ``read_slang`` with an abort. The checker now reads both inputs only with its parameter ``Training`` set, as the receive lane sets it.

Assignment patterns by member name in Icarus
   The training engine first loaded its window registers from assignment patterns with member names and set a member of an indexed array element. Yosys took both and the unit tests passed, but Icarus rejected them, so the two-die bench did not compile. Both are now concatenations and a temporary variable.

Logic control and training
--------------------------

Package constants in port connections
   The first two-die run never saw a PRBS7 word: the checker stayed unlocked at all 128 codes and every lane failed as no eye. An expression with a package constant in a port connection (``.enable_i(pattern_i == PatPrbs)``) left the whole instance frozen in Icarus, so the transmit lanes kept sending the idle word. Every such port is now driven by a plain signal assigned beside it.

Lane at 1e-4 passed training
   With only the window rule (at least 4 codes, errors on both sides), a lane whose best error rate was 1e-4 trained as ready in the ``ber_1e4`` case. Its eye was closed by noise rather than by timing, so it was flat over most of the UI, and at a pass probability of 0.66 for 256 words a code, runs of 4 clean codes came up by chance. The kept code is now counted once more over 4096 words, which such a lane passes with probability 0.0014, and any error fails it as no eye.

Idle lanes slowed the bench
   With one lane trained on 16-lane dies, 30 us of simulation took 19.6 CPU seconds, against 2.6 s on one-lane dies. Every idle lane still rewrote its 45 registers and re-evaluated its next-state logic on a word counter shared by all lanes. The lane's registers now load only while an operation runs, the skew word count is noted in the sequencer instead of in each lane, and the idle search and check logic sees a constant input. The same run then took 12.7 s, and cases with up to four lanes run on four-lane dies.

Skew reference as a logic loop
   Yosys found a logic loop in the skew reference search, whose temporaries were assigned only on some paths of the loop. The search is now two blocks, one that marks which lanes may be the reference and one that takes the delays from the last such lane.

Idle words sent after a numbered word
   In ``normal_tt`` and ``normal_ff`` 125 words arrived as wrong and none as idle. The bench's source read the idle count as a global inside a function of a continuous assignment, which was not evaluated again when the case set the count, so the first word went out numbered. The idle count is now an argument, and words are numbered from 1 so that a one-lane case can tell word 0 from an idle zero.

Hop never reached in the drift case
   The first ``drift_track`` run at ss kept code 97, tracked 25 steps down to code 72 and never came within half a window of either end, so no hop was seen. The case now runs at tt on a lane whose delay steps are longer above code 50, which makes the least-delay window the widest, and starts it near code 27.

Trim search ran the wrong way
   The slicer's trim raises its own threshold for a positive signed trim, but the TIA inverts and the deserializer takes qb, so a positive trim lowers the received bit's threshold. On the model's link files, whose trim step came out negative, the successive approximation ran to the rail and the lane failed as offset out of range. The logic now sends a level that raises the received bit's threshold with the sign bit clear, and the bench's channel takes the step with its sign.

Drift case set up on the synthetic link
   On the model's typical link the drift case trained at code 54, so the 400 ps ramp never came near an end and no hop was seen (2 of 9 checks failed). The lane's clock delay in that case is now 220 ps later, which puts the kept window's centre near code 30, and the case passed its 9 checks (``python -m sicfwd.logic_bench --case drift_track``).

A neighbour lane held to one window
   In ``ber_1e4`` the neighbour lane's check took only the least-delay window, while training may keep any window within a code of the widest. On the model's typical link the lane kept code 93 of two windows of 36 and 37 codes. The check now uses the same rule as every other lane check, and the case passed its 9 checks.


Soft code at the end of the line
   On the model's ff link of the extracted TIA, with the launch-edge tables, lane 1 of ``eye_fraction`` kept code 23 where its check expected the window centred at 78. Its code 0 shows an error over 256 words with a probability of 0.17, so the expected sweep, which takes a code as failing above 0.5, had the window from code 0 open at its lower end. In the run code 0 failed, the window from 1 to 45 became whole and came within a code of the widest (46), and the lane kept the least delay, as the rule says. The expected windows are now also taken with every code failing whose error probability is above 0.01, and a kept code is checked against the centres of both sets.

Planted search fault left behind by the retimed lane
   In the first clean-clone CI run on the retimed receive lane, signoff's faults check could not apply ``tests/faults/search.patch``, because the centre of the kept window is now taken in a state of its own (``StSweepEnd``) from the registered window, and the run ended in SIGNOFF FAIL with every row met or pending. The patch now makes the same slip in that state, keeping the window's first code instead of its centre.

Link model
----------

Margin after the sampling point on the extracted TIA
   On the schematic with estimated wire loads the model gave 0.176 UI before and 0.154 UI after the sampling point at ss. In the clean-clone CI run on the merged extraction of the drawn TIA it gave 0.189 and 0.138 UI, so ``margin_late`` missed its 0.15 UI limit at ss and CI failed. The sum of both margins barely moved (0.330 against 0.327 UI). The logic trained to code 24, whose sampling point sat 0.037 UI (1.2 deskew steps) after the centre of the peak-distortion eye. The cause was in the training's channel, not in the circuit. The model's eye takes a bit launched on the transmit clock's falling edge with its own pulse (``odd_pulse_v``), but the error tables of the logic bench's channel took the rising-edge pulse for every bit. At ss, without noise and over its 2048 random patterns, the channel's eye opened from -180 to +223 ps about its reference time, where the model's peak-distortion eye opens from -206 to +210 ps, so the error-free window (codes 13 to 36) lay late. The tables now come in two sets, one for each launch edge, built from the pulse of each bit's own edge, and the channel looks up the decided bit's set. The channel's eye at ss then opens from -206 to +210 ps for a rising-edge bit and from -196 to +199 ps for a falling-edge one, as the model's two eyes do. On the link files of that CI run the training then keeps codes 46, 23 and 77 at tt, ss and ff, and the budget gives 0.186/0.244, 0.165/0.155 and 0.208/0.282 UI before and after the sampling point (``python -m sicfwd.model --link LINK --code C``). After the sampling point at ss only 0.005 UI is left.

Deskew lines simulated all at once
   Two supplies of 24 full deskew lines in one deck took 5.5 GB and more than 100 CPU seconds at tt, because every line carries its static decoder and select drivers through the whole transient. The model now simulates codes 0, 1, 2, 4, 8, 120 and 127 (0 and 127 again at the stepped supply), sums the fine bits, interpolates the identical thermometer cells and checks the sum at code 127, to within 4 ps at tt. The run stops once the slowest line has switched.

Coarse time step on the clock path
   A largest step of 50 ps put a deskew line's delay at code 0 68 ps late against a 2 ps step, and 20 ps put it 50 ps late. Every model transient now takes 10 ps, which is within 16 ps of the 2 ps result in the absolute delay and within 0.2 ps in a difference.

Clock path with its slicers cost too much
   The clock path down to clocked slicers, with the lane's own line, took more than 170 CPU seconds for 54 ns at tt. The clock run now ends at the spine with sixteen line input stages, and the lines run drives each line with the spine's measured edge and duty cycle.

Clock offset loop not settled
   With 20 ns of fast mode the slicer clock's high time still stood 80 ps above half a period, and starting the integrator from a guessed voltage made it slew away first. The fast loop has a slow tail that takes about 50 ns to settle within a picosecond, so the clock run keeps fast mode for 80 ns. It fails unless the high time has stopped moving before the handover, and the budget carries what it still moves after it. The handover itself moves the high time from 536 to 519 ps at tt.

Supply step inside a crosstalk pulse
   With the 1% supply step placed 1.5 ns after the second aggressor's bit, its crosstalk pulse ended in a 16 mV tail and its peak-distortion sum reached 299 mV against 155 mV for the first aggressor. The step now comes after the last crosstalk window has ended.

Crosstalk at its worst phase
   Taking each aggressor at its worst phase as well as its worst pattern closed the peak-distortion eye at tt to 0.57 UI and the early margin to -0.13 UI, because a crosstalk pulse of 82 mV followed by -63 mV adds up to 155 mV on some phase. Lanes launched by one clock keep their aggressors on the victim's grid, so the model now takes the aggressors' bits on that grid, referred to the victim's own launch-to-pad delay, with their worst pattern.

Half the input ramp taken off twice
   When the model's line runs moved to one line stepping through its codes, the delays were first taken from the input's mid-rail crossing, while the clock table still took half the input ramp off them, so every code's delay came out about 72 ps short at ss. In the model's own world training only shifts its code, but the lane then put that code into the transistors, and at ss the sampling point sat 81 ps (4.6 steps) from the transistor eye's centre, with a 0.73 UI eye and a 21.7 % width error against the model (``signoff sim signoff/sicfwd.toml lane_long --corner ss``). The line runs now give delays from the start of the ramp, as before.

Model eye ended on a bit with nothing after it
   The lane compares its transistor eye with the model's for the same bits, in a window from half a UI before the first counted bit's main cursor to half a UI after the last one's. The model summed the pulses of the stream alone, so after the last bit its waveform fell toward zero, while the lane's serializer sends its last word again. Between two revisions of the offset loop the peak sample of the ff pulse moved from 1002 to 1009 ps (its top is flat within 0.1 mV), and the window's end then took in a crossing of that fall 1 ps before it, in mid-eye. The model eye at ff read 0.636 UI and 419 mV against 0.905 UI and 284 mV before, and the width and height agreement at ff failed at 23.1 and 34.3 % (clean-clone ``.ci/run``). The model now sends the lane's flush words after the stream, and the same link file gives 0.906 UI and 285 mV at either peak sample. The lane's test has the known answer of a triangle pulse with a tail, 0.95 UI and 380 mV, with the window ending on a 0 after a 1.

Block simulations one after another
   The lane and model benches ran their eight block simulations one after another, 250 s of the lane bench at tt before its transient could start. They now run two at a time, each ngspice run on one thread in a folder of its own. The clock run and the nominal line run that needs its result (about 115 s) are the longest chain, so a third run would not shorten it. The link file at tt came out byte for byte the same. Splitting the nominal line run by codes would shorten the chain further, but it changes that deck, so it was not done.

Same blocks simulated by two benches (store taken out)
   The model bench and ``lane_long`` simulated the same eight blocks at the same corner. Each block run was then stored in ``build/cache/`` under a hash of its deck without comment lines (signoff heads each bench's copy of the cells with the bench's name), every file that the deck includes, its ``.spiceinit`` and the ngspice binary. A run takes a lock on its hash, so a second bench waits for the first instead of simulating, and an entry is read only when it is whole and every file matches its manifest. A deck whose includes cannot all be read runs without the store. The model bench at tt took 18 s wall and 17.5 CPU s behind ``lane_long`` with every figure the same, 130 s and 213 CPU s with an empty store, and 231 s and 228 CPU s before the change. CPU time of one deck varied by up to 40 % with the machine's load (the nominal line run took 93 to 154 CPU s), so the model benches before and after ran back to back. The store let one bench take another bench's runs, which the project's benches must not do, so it was taken out again: each bench simulates its own blocks, and the model bench at tt takes 191 CPU s (``signoff sim signoff/sicfwd.toml model --corner tt``, margins unchanged at 0.185 and 0.243 UI).

Device bypass in the block runs
   Bypass cut the pulse run from 73 to 60 CPU s, but moved the pulse by up to 3.9 mV on its edges. The block runs feed the training, and the margin after the sampling point at ss sits within 0.005 UI of its row, so they keep their decks and the link file stays the same.

   The offset training transient is the longest run of the sign-off (2,054 s at ss in the clean-clone CI, which started it about 9 minutes in). Device bypass in its deck cut the run to 25 minutes (``signoff sim signoff/sicfwd.toml offset_training --corner ss``) but let the loop's filtered node sit 17 to 60 mV above vref at the counts and ended both trims on +17, with a residual of 16.8 mV, so the deck keeps full device evaluation.

Slicer
------

Binary trim pairs on ladder taps
   Trim pairs of 1, 1, 1, 2 and 4 units of 0.42 um, on 1, 2 and 4 steps of a 30 mV ladder and driven by small lvt inverters, moved the threshold back by 25 mV from code -16 to -15 at tt, and the other steps ran from 0.3 to 6.8 mV. The sense nodes kicked each weakly held trim gate by tens of millivolts, differently on the two sides.

Hold capacitors on the trim pairs
   With 4 um by 4 um of mim a unit on every trim gate the step grew from 4.7 mV near code 0 to 8.1 mV near full scale at tt. The input pair compresses at a large imbalance, so a trim that adds current to one side expands toward full scale. The trim is now a copy of the input pair whose reference-side gate takes a ladder tap, which moves the threshold by the tap voltage itself.

Trim gates stronger than the input pair
   The first copy of the input pair had its trim gates on hold capacitors and the ladder, without switches. A 51 mV tap moved the threshold by 87 mV at tt, and ideal sources on the trim gates gave 88 mV. The input pair's gates dip with the tail through their switches, and the trim gates did not. The trim gates now sit behind the same switches as the input pair.

Trim codes displaced by the pin drive
   With the tree's pass gates switched by the trim pin on one side and by a local inverter on the other, every code that used the inverter side sat about 1 mV low at tt, steady over 31 decisions, and the steps ran from 1.5 to 5.0 mV while the ladder itself was uniform within 0.1 mV. A larger hold capacitor (2 pF), a ladder of 32 uA and wider pass gates each left it in place. Both sides are now switched by local inverters, and codes -31 to -29 then stepped by 3.5 and 3.1 mV. With the later changes to the hold and the ladder, single codes still sit up to about 1.2 mV off, and the steps at tt run from 1.4 to 5.2 mV with 40 of 62 inside the 2.5 to 4 mV window (open).

Selected tap too slow
   A 1 pF hold capacitor on the selected tap left 18 mV of a full-scale code change 60 ns later at tt, through up to 50 kohm of pass gates and ladder, against the logic's default settle time of 64 ns. 200 fF settles within 0.4 mV in the same time.

Ladder hung from vref
   With the ladder's middle on vref, each slicer drew up to 0.7 uA from vref where vref sat at mid-supply. The deserializer testbench feeds vref through 1 kohm, and with 5 mV inputs at ss it then saw 1, and with a further change 5, errors in 104 bits. The ladder is now a share of vdd whose middle sits within 1 mV of vref at tt and connects to nothing outside the slicer, and the same bench shows no errors at ss. At ss the middle then sits below vref and the trim pair works at a lower common mode than the input pair, so the steps shrink to 0.8 to 3.3 mV there (open, with the trim step below).

Residual offset between the calibration and data paths
   In the offset bench the search ends within a step or two of the calibration-path threshold, and the nominal residual is under 0.3 mV, but in the first mismatch sample the even slicer's threshold on the data path sits 7.3, 8.8 and 11.4 mV above the eye centre at tt, ss and ff. Both slicers load the offset loop's filtered node during calibration, so a likely cause is the other slicer's kick left on that slow node, which the data path never sees. Only 2 of the 16 samples a corner were run.

   The first whole run of the row (16 samples a corner) gave 7.4, 12.4 and 11.4 mV at tt, ss and ff, with one sample at ss over the 12 mV limit. A second attempt gave each slicer its own path from the filtered node, 20 kohm and a 200 fF hold, so that the other slicer's kick could not reach its calibration input. At ss the worst of 16 samples grew to 17.4 mV, with 6 samples over the limit (``signoff sim signoff/sicfwd.toml offset --corner ss --samples 16``), so the other slicer's kick is not the cause, and the change was taken out. The slicer's own kick, held on the new 200 fF for about 4 ns, is the likely reason it got worse.

   A third attempt found the causes on ss sample 8 by driving both paths from ideal 1 ohm sources at the same code: the even slicer's threshold was 3.96 mV on the calibration path and 16.96 mV on the data path. The input pair's gate dips with the tail through whichever select switch is on, and calibration uses a different switch from the data path, so that switch's mismatch stayed in the data path after trim. 4 um switches, both driven from local inverters, cut the gap to 4.0 mV. The offset bench's loose tolerances (1 mV node tolerance, 1 nA current tolerance, device bypass) also let ``mean`` climb 56 mV above the TIA output within 200 ns of calibration, although its only DC path is the filter resistor, so the bench now runs at the default tolerances, about 1.5 times slower. The worst of 16 samples is now 6.4, 4.7 and 4.6 mV at tt, ss and ff (``signoff sim signoff/sicfwd.toml offset --samples 16``).

Trim ladder middle fixed to vdd
   The ladder's middle sat at 0.45 of vdd while vref moves from 0.76 V (sf) to 0.87 V (fs), so the trim pair worked at another common mode than the input pair, and the steps ran from 0.8 mV at ss to about 10 mV at sf. The middle is now held by the slicer's own full-size copy of the reference inverter. The ladder alone puts the middle near vref at tt, so the copy supplies under 1 uA and vref carries no load. A copy with 2 um fingers sat 6 mV below to 18 mV above vref over the corners, and at ss its steps grew to 4.2 mV toward code -31. Every step is now inside 2.5 to 4 mV at tt, ss, ff, sf and fs. The copy draws about 210 uA a slicer.

Latch hysteresis splitting trim codes
   The SR latch's load on each decide node depended on the state it held, which gave 1.8 mV of hysteresis at tt (thresholds of 1.35 and 3.18 mV after 20 ns at +30 and -30 mV) and split single trim codes by about 2 mV. Two inverters on each side in front of the latch leave 0.09 mV. They add 30 to 40 ps of clock to q, and the input switches raise the slicer's input capacitance from about 11 to 26 fF.

Trim ladder on the lvt unit
   With the slicer's copy of the reference inverter on the lvt unit of the front-end attempts (see Receiver front end on the lvt unit), vref at tt rose from 0.81 to 0.84 V while the ladder's own division still put its middle at 0.45 vdd. The copy then held the two halves of the ladder at different currents, and the steps in ``benches/slicer.sp`` ran from 2.88 to 3.37 mV at ss and from 3.26 to 3.82 mV at ff, against 2.94 to 3.29 and 3.19 to 3.70 mV on today's unit. Ladder ends of 1134.7 and 986.3 um put the ladder's own middle at 0.469 vdd, vref at tt, and gave 2.98 to 3.24 and 3.33 to 3.68 mV. On that unit the input pair keeps 0.117 V of overdrive at ss, -40 C and 1.71 V, where the steps ran from 2.32 to 3.26 mV and today's slicer fails. The same copy run against today's vref_gen gave steps of up to 5.9 mV at ff with high passives, so the copy must always change together with vref_gen. The slicer keeps today's unit, as the TIA does.

Deskew line
-----------

Whole next stages in the bench
   With both slicers and the deserializer as whole cells on the line's outputs, 4 ns of the sweep took 13.6 CPU seconds at tt against 3.0 s for the line alone, because the deserializer's dividers and the slicers' decisions add time points. The bench now carries copies of the devices that hang on the clock nets: each slicer's tail and precharge devices, with drains on nodes that fall while the clock is high, and the deserializer's first two clock buffer stages.

Coarse time steps in the code sweep
   With a largest time step of 50 ps, neighbouring codes differed by -10 to +32 ps at tt. At 20 ps the largest step read 19.4 ps against 15.1 ps at 10 ps, with a smallest step of 6.1 ps against 10.3 ps. The runs of one code each that followed used 10 ps. The single sweep that replaced them (below) uses 50 ps with a tighter transient tolerance.

Neighbouring codes on one time grid
   Eight lines at neighbouring codes in one run, so that each step would be taken on a shared grid, gave steps from 0.7 to 48 ps at tt on a 50 ps grid, because every crossing snapped to the shared time points. The sweep keeps one line a run.

Delays taken at the first edges
   To shorten each run, the sweep first took the delays at the first edges after the operating point. At ff the operating point often needed more than gmin stepping and left the splitter's keepers in either state, and the rising delay then stepped by -15 to +37 ps while the falling delay stepped by 6 to 11 ps. The delays are taken one period in, as before.

Sweep over its run-time target (open)
   One run a code took about 13 minutes of one core at ss and at ff, against a target of 2 minutes a corner. The sweep now runs all 128 codes in one transient, one 4.5 ns window a code, with the code changed while the line's input is low. With the default transient tolerance and a 1 mV node tolerance the steps came out from -12 to 38.7 ps at tt, so the sweep runs with ``trtol=1`` and a 50 ps largest step (without a largest step ngspice took the 5 ps print step and ran over 10 minutes). It takes about 4 to 5.5 CPU minutes a corner, still over the target. About half of the line's 590 devices are static decoder and select gates.

   Three more attempts ran with ``signoff sim signoff/sicfwd.toml deskew`` at tt, ss and ff, each to be kept only if the range moved by less than 1 % and the largest step by less than 0.5 ps. In the tt run, 218 CPU s went to the analysis, 146 s of it to device evaluation, over 27,298 accepted and 7,125 rejected time points, and the 640 measures took under 1 s. A largest step of 500 ps in place of 50 ps cut the Newton iterations by 12 % and moved the largest step at ss from 20.45 to 19.03 ps, out of bounds. The same with a 4.0 ns window cut them by 12.3 % and gave 18.93 ps at ss. Saving only the vectors that the measures read left every delay as before and halved the memory to 0.54 GB, and the bench keeps it, but it saves no CPU time that a shared machine can show (177 to 275 s a corner). ``itl4=40`` and ``bypass=0`` changed nothing, and ``method=gear`` took 26 % more iterations. A run at ``trtol=0.2`` with a 10 ps largest step on codes 0 to 15 at ss differed from the bench by up to 1.43 ps on single steps, so the bench's own integration error at ss is about 1.5 ps, and any change of the time grid moves the ss step by about that much. Reaching 2 CPU minutes would take a looser transient tolerance, which was not tried because it weakens the bench.

Every stage in the path at every code
   The chain with a switched load on every stage kept all 17 of its stages in the clock path at every code, so code 0 was 2.6 ns at ss. With a 1% supply step the clock path moves about 1.7 % of its delay, and the model's budget at ss charged 58 ps (0.116 UI) for it against 6 ps in the architecture's budget. Loads on fewer stages either left nodes that never swung (0.8 um pass gates on 0.84 um inverters, code 0 at 1.2 ns at tt) or did not settle within the 500 ps high phase (the high time moved 38 to 45 ps at code 127). The line now turns the edge back after the cells that the code counts, so code 0 passes the fine loads, one turn and the buffers (482 ps at ss).

Uneven turnaround cells
   Cells that alternated NOR and NAND gates stepped by 64 and 121 ps at tt, and rise and fall drifted about 20 ps a cell apart, because the NOR's stacked PMOS is much weaker. A tristate return path cost about 125 ps a cell, and a turn gate smaller than the others made steps of 104 and 62 ps. Every gate of a cell is now the same NAND2 of 1.26/2.52, and the cells step within about 1 ps of each other at ss.

Operating point of the turnaround line
   At ss and ff the operating point stopped in a half-level state, with about 170 mA through the line, and every delay measured from it was meaningless. The sweep starts from zero and lets the line settle for 2 ns. Select overlap inverters 0.8 um long had not settled 0.45 ns after a code change at tt, so code 16 measured like code 8, and they are of minimum length now.

Largest step taken forwards only
   The sweep first took the largest step as the largest increase from one code to the next, so a step backwards of any size would have passed ``deskew_step``. It now takes the largest step by size. At ss the figure stayed 20.45 ps (``signoff sim signoff/sicfwd.toml deskew --corner ss``), because no step there runs backwards by more than the largest forward one.

Logic flow
----------

Flow run time and timing (open)
   The stock ORFS flow on sky130_fd_sc_hd (``make flow``, ``flow/run.sh`` on 3 cores) synthesised the 16-lane logic to 71,974 cells and 12.6k flip-flops (695,585 um2), grew it to 111,026 cells at 51 % utilisation by repair, and took 62 minutes to the end of global routing (placement 21.9, clock tree 10.8 and global routing 23.4 minutes). With the platform's adder map the PRBS7 error counters became ripple chains of full-adder cells, and the worst setup slack at the slow corner was -15.9 ns after global placement. Leaving adders to ABC gave -7.4 ns, and setup repair after the tree over all 7,029 failing endpoints was still at -5.7 ns after 330 passes in two minutes. Repair over the worst 5 % of endpoints reached -5.5 ns in 7 minutes, and after global routing the worst setup slack was -6.11 ns and the worst hold slack +0.060 ns. The failing paths run from the sixteen-bit mismatch count of each lane's PRBS7 checker into its saturating error counter in the same cycle, and through the track loop's compare chain to its hop and code registers, which allow a clk period of 14.1 ns at the slow corner against 8 ns. Registering the mismatch count and the probe comparisons in the receive lane is the fix still to be made. Detailed routing's first iteration took 13.5 minutes and left 46,144 violations, mostly metal1 shorts with nearly all wire on metal1 and metal2, and the run was stopped in the second iteration with 35,079 left. Synthesis also merged the sixteen read-side reset synchronisers into one register with a fanout of 2,400. The flow runs outside CI until it closes in a time that CI can carry.

Retimed receive lanes still late at the slow corner (open)
   A per-module synthesis of the 16-lane logic (Yosys with read_slang, tt library) put 24,688 of its 72,258 cells in the receive lanes' control, 14,911 in their FIFOs, 13,424 in their word search and 3,904 in 32 scramblers that held the same state in every lane. The logic now holds each word's PRBS7 mismatches a cycle before the error count (with a popcount tree), takes the sweep end, the track hop and the window compares in cycles of their own, splits the time-out compares into registered halves, keeps one run count in the word search, shares one PRBS7 generator and one scrambler per direction among the lanes, registers the last-word counts and keeps every synchroniser apart. The logic bench passes on it and the training keeps the same codes on every committed link file. Synthesis then gave 60,483 cells and 11,060 flip-flops (601,638 um2). Six flow runs followed on 3 cores. At 40 % utilisation the clock-tree repair started at -7.5 ns over 8,544 endpoints, with ``rst_ni`` buffered as a 10 ns chain and the sequencer's skew and time-out paths. Timing-driven placement took 630 s at a congestion of 1.12, and 35 % utilisation with a density of 0.50 still overflowed 3.4 % of the routing tiles until half of metal1 was kept for pin access (``flow/fastroute.tcl``), after which global routing had no overflow. Repair had used delay cells as fanout buffers at 1.7 ns a stage, so they are now excluded. The APB read mux misses 4 ns from the ports, and the SDC now gives it the two cycles that APB allows from address, select and direction. The best run (repair over the worst 5 % of failing endpoints) reached the end of global routing in 48 minutes with a worst setup slack of -3.375 ns over 6,531 endpoints (``rst_ni`` into a lane's write-side reset synchroniser under its 4 ns bound, then lane control fed from the register block and sequencer across the die) and a worst hold slack of +0.050 ns after 679 hold buffers, and detailed routing still had 6,053 violations 4 minutes into its first iteration when it was stopped. Registering each lane's static configuration (settle and last-word counts) near the lane is the next change to make. A reset synchroniser per domain moved the ss training window from 24 to 25 codes and was taken out again.

Training held in every lane (open)
   The training was replicated sixteen times (each receive lane held its own control, window search, word search and checker), the sequencer picked the skew reference by comparing every lane with every other in one cycle, ``rst_ni`` reached 6,084 flip-flops, lane start and abort came from the sequencer's next state through a 16-lane AND, and the APB read data came from the address through a combinational mux. The lanes now count in parallel and one shared engine (``sicfwd_train_engine``) decides one lane a cycle, the word search slips the rotation one bit at a time, the skew reference comes from a map of arrival phases, ``rst_ni`` reaches only the synchronisers on ``clk`` and ``clk_tx``, lane control and settings leave registers, and the read data is registered at the end of the setup phase. The logic bench passes with the same 376 checks. Generic Yosys synthesis went from 67,118 to 42,725 cells and from 11,060 to 10,460 flip-flops, and a sky130hd mapping at the slow corner from 57,058 to 38,370 cells. The sixteen receive FIFOs now hold 4,896 of the flip-flops and about 15,200 of the sky130hd cells, the PRBS7 checkers about 3,600 and the transmit lanes about 2,000. One whole flow on 3 cores, with 45 % utilisation, a density of 0.60, timing-driven placement and the clk_tx tree delayed after the tree to the clk tree's mean arrival (settings that ``flow/`` does not hold yet), took 86 s for synthesis, 32 s for the floorplan, 379 s for placement, 446 s for the clock tree and its repair, and 4,664 s for routing, 64 minutes of them in detailed routing (10,983 CPU s), which ended with no violation after 18 iterations. After repair at global routing the worst setup slack, not split by corner, was -0.710 ns over 2,161 endpoints, from a lane's PRBS7 mismatch count into its pending register, and three hold violations were buffered. The finish stage did not run, so the bench has no figure from it, and a flow of this length cannot run in CI. A further pass kept the behaviour cycle for cycle (a side-by-side run of both revisions compared every output on every edge, outside the repository) and took generic synthesis from 43,872 to 37,186 cells and from 10,670 to 10,217 flip-flops. (The same synthesis of the earlier revision gave 43,872 cells, not the 42,725 first recorded.) The wide 16-way selects of the engine and of the FIFO memory are driven from register copies of their own indices, the run length is derived from the sweep code, the transmit lanes share one pattern-word select, the sequencer compares its timer with one time-out, and the per-lane training state fell from 121 to 94 bits. The budget of 35,000 cells and 7,000 flip-flops is still missed, and the flip-flops cannot reach it with the FIFO as it is. The FIFO's read delay cannot move into its memory at a depth of 8 words, because the write side already sees 4 to 5 of the 8 words in use, and a word clock 1 % fast fills it after 2 to 4 words of drift, so 4 more words held back would overflow it. A depth of 16 adds 128 flip-flops a lane to save 68. The FIFO memories hold 2,048 flip-flops, the per-lane training state 1,504, and the rest is counters that the registers show and the synchronisers. On this logic the training on the model's long-route link at ss keeps deskew code 22, the centre of a window from 11 to 34, where the logic before it kept 23 from a window of 25 codes. The count now covers exactly 256 words and its random draws fall on other cycles, and code 35 shows 3 errors where it showed none. The reset synchronisers alone give the same 22 on the same link, through the two cycles they add. At code 22 the model's margin at ss is 0.132 UI before the sampling point and 0.189 UI after it, so the margin_early row (0.15 UI) fails at ss in the clean-clone run of ``.ci/run`` on this logic, which ended in SIGNOFF FAIL. The ss margin lies within one deskew step (17.1 ps, 0.034 UI) of its row, so a change in the logic's timing that moves the ss code by one step takes it below, and the training's choice between the two middle codes of an even window decides it. In the same run the error counts just outside the kept window were 45 and 3 at ss (codes 10 and 35), 24 and 3 at tt (codes 28 and 64) and 75 and 9 at ff (codes 54 and 101), so every corner's window is softer on its early side, and the margin after the sampling point exceeds the one before it at every corner (0.244 and 0.187 UI at tt, 0.189 and 0.132 at ss, 0.282 and 0.208 at ff). The engine now breaks the tie of an even window by those counts. Each lane passes the bit length of its error count with the error flag, the engine keeps the level of the code that opened each run, and it takes the upper middle code when that level exceeds the level of the code that closed the window. The track probes follow the chosen code, so they stay two codes inside each edge. On the committed link files the training (``python -m sicfwd.train LINK --route long``) then keeps 46 at tt (an odd window, unchanged), 23 at ss and 78 at ff. The model bench at ss on the extracted TIA (``signoff sim signoff/sicfwd.toml model --corner ss``) gives 0.165 UI before the sampling point and 0.155 UI after it at code 23, and the logic bench passes with 0 failures and 0 unknown outputs.

Flip-flop budget (open)
   A further pass kept every analog control, serializer byte, sideband frame, register read and sequencer state of every bench case the same on every edge (a side-by-side run of both revisions, outside the repository), except the user words after a reset in mission, which are numbered two apart because ``tx_ready_o`` now follows the patterns two cycles later. Generic synthesis went from 37,290 to 34,834 cells and from 10,281 to 8,805 flip-flops: 506 flip-flops from the transmit lanes, which keep only the gearbox's word, 288 from the FIFO's raw word, 270 from the descrambled word, 114 from the widest window's length and the status that the engine read, 64 from copies of the lane status and of a time-out, 16 from the word search's run count, and 218 from the trim's ones counts and error levels, which now go through the checker's count. The flow's synthesis went from 33,372 cells of 445,830 um2 to 35,170 cells of 411,020 um2, on the same machine. The sixteen receive and transmit lanes still hold about 7,500 flip-flops, 3,072 of them in the FIFO memories and read delays, and the shared logic about 1,300, so 7,000 cannot be met while the FIFO keeps its depth margins and its read delay of 4 words. Three changes saved nothing and were taken out again. The APB read mux written as trees of two-way muxes gave 3,725 cells against 3,616, because ABC rebuilt it as an and-or decode of the whole address. One register for all of the engine's candidate codes saved 43 flip-flops but added 49 cells. The word search's input gate taken out changed nothing, because the compare had already absorbed it.

Slow routing (open)
   The run at 45 % utilisation above spent 78 of its 93 minutes in routing. The router's pin access ran three times, each for 6 to 8 minutes on 3 cores: at the start of global routing (385 s), at the start of detailed routing (415 s) and once more after the antenna repair that followed (462 s). Nearly all of it went into the access patterns of rows of abutting cells. The detailed router reroutes every net in its first three passes, and each pass took 6 to 7 minutes, because the first left 14,983 violations, mostly metal1 and metal2 shorts and spacing at cell pins. Global routing had met no overflow, with metal1 at 70 % of its reduced capacity and metal4 and metal5 at 17 and 11 %. The design was clean after nine passes and 26 minutes, and then 38 nets broke the antenna rule, so the repair's diodes sent the whole design through pin access and routing again. Placement took 379 s because routability-driven placement ran 16 inflation rounds (1,561 of its 1,916 iterations) towards a congestion target of 1.01 that its estimate never reached.

   Three flow settings changed. One free site is kept beside every cell (``CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`` and ``CELL_PAD_IN_SITES_DETAIL_PLACEMENT``), detailed routing takes the access points that global routing computed and kept current through its repairs (``-no_pin_access`` in ``DETAILED_ROUTE_ARGS``), and routability-driven placement is off. At 40 % utilisation without padding (density 0.55), pin access took 396 s and the detailed router's first pass 8.4 minutes with 15,002 violations, and that run was stopped in the second pass. With the padding (density 0.60), pin access took 52 s, the first pass 4.1 minutes with 13,409 violations, and detailed routing was clean after 17.6 minutes. Two free sites at a density of 0.68 left global routing with overflow after 30 extra iterations, and that run was stopped. The antenna repair after detailed routing is left out, because its diodes would have no access points.

   With one free site and the other settings as now, except a hold margin of 0.05 ns, placement, clock tree, routing and finish ran on the synthesis (35,163 cells, 461,797 um2) and floorplan of the run without padding. The stages took 107 s for synthesis, 39 s for the floorplan, 286 s for placement, 272 s for the clock tree and its repair, 1,365 s for routing (270 s global, 1,081 s detailed) and 206 s for the finish, 2,275 s in all (4,961 CPU s). The finish reports gave no routing violation, a worst setup slack of -0.22 ns at the slow corner (a lane's status register through the APB read mux into ``u_regs.prdata_o[3]``, with 1.7 ns in one ``or3_2`` driving 0.12 pF) and +2.39 ns at the fast corner, a worst hold slack of -0.01 ns at the slow corner and -0.02 ns at the fast corner (clk to clk_tx paths into the transmit gearboxes), and the 5 % derate, on 55,974 cells, 544,158 um2 and 47.3 % utilisation. Two word clock paths of the receive FIFOs also missed setup at the slow corner by 30 and 40 ps, from the write pointer through the full compare to the write enables of an entry's 16 flip-flops. After detailed routing 49 nets broke the side-area antenna rule on met2 and met3, by up to 5.5 times. The hold margin is now 0.1 ns. A whole run with it, on a machine shared with another flow run, was stopped after 32 minutes in global routing. Its setup repair there took 299 s against 130 s, and the incremental route after it was still working around the clock nets of the clk_tx delay chain, whose non-default rules it had to drop, after 8 minutes, so the new margin's effect on hold is not measured. Detailed routing remains the costliest stage, because each of its first three passes still takes 4 to 5 minutes on 3 cores, and the flow does not meet its 25-minute target.

   The logic that followed (generic synthesis 37,290 cells and 10,281 flip-flops, 33,383 sky130hd cells and 444,809 um2 at synthesis), with the lane status copied ahead of the APB read mux and the FIFO's full flag registered to clear the paths above, has not routed. Four whole runs on 3 cores, each about 12 minutes to the end of the clock tree, stopped in global routing with overflow: the settings as committed (40 %, density 0.60, hold margin 0.1 ns) with 25 overflowed edges, the same at 35 % utilisation with 79, the same at 40 % with a hold margin of 0.05 ns, where the routing after repair gave up on congestion, and the committed settings with the I/O pins five tracks apart (``PLACE_PINS_ARGS``) with 29. In every run the overflow sat on the lower edge of the die, between about 800 and 1,000 um from its left corner and within 35 um of the edge, among the nets of ``tx_data_i``, ``tx_word_o`` and the transmit lanes, while each layer as a whole was at most 62 % used. The 1,225 pins are placed near the cells they drive, and the transmit lanes' 256 data inputs and 128 serializer outputs end up in one stretch of that edge. A fifth run, with the pins five tracks apart and a placement density of 0.50 (the settings ``flow/`` now holds), took 102 s for synthesis, 32 s for the floorplan, 312 s for placement and 261 s for the clock tree, and its first global route had no overflow. The repair after it inserted 407 antenna diodes and buffered the pin nets, and the route that followed gave up on congestion at the same place. The pins of each lane's data and serializer word still need to be spread along the edges, for example by pin constraints that place each lane's pins in a region of its own.

   The pins are now placed by constraints (``flow/io.tcl``): each lane's 71 pins take a stretch of an edge of their own, four lanes an edge, and the register, clock and sideband pins take the middle of the left edge, at least three tracks apart. With the other settings as committed, the whole flow on the current logic ran to the end on 3 cores for the first time, on a machine shared with two other jobs: 109 s for synthesis, 40 s for the floorplan, 366 s for placement (281 s of it in timing-driven global placement), 269 s for the clock tree and its repair (245 s in ``post_cts.tcl``, of which the repair took 79 s and the delay chain of ``clk_tx`` with the constraints sourced again the rest; sourcing the constraints alone on the built tree took about 60 s in a separate run, also with every port delay's reference register looked up before any delay was set), 1,743 s for routing (377 s global with 185 s of timing repair, 1,310 s detailed) and 191 s for the finish, 2,718 s in all. Global routing had no overflow (met1 at 73 % of its reduced capacity, met2 and met3 at 49 and 50 %) but 2.71 m of wire against 2.26 m in the run without constraints, because every lane now reaches the shared engine, sequencer and register block from its own edge. Detailed routing left 13,808 violations after its first pass (7.6 minutes) and was clean after the ninth. The finish reports gave no routing violation, a worst setup slack of -0.35 ns at the slow corner (a lane's PRBS7 checker, its mismatch count into ``pending_o``) and +2.44 ns at the fast corner, a worst hold slack of +0.12 and +0.08 ns, and the 5 % derate, on 54,472 cells, 533,332 um2 and 48.0 % utilisation. At 45 minutes the flow is still far from the 25 minutes that CI can carry, so it stays outside CI.

   Two routing settings were tried from that run's clock tree, each on 2 cores beside other jobs, and compared by the detailed router's CPU time in its first pass: with a metal1 adjustment of 0.9 instead of 0.7, global routing used metal1 to 88 % and metal3 to 64 %, and the first pass left 13,959 violations in 23.8 CPU minutes against 13,808 in 22.2. With 0.3 instead of 0.2 on metal2 to metal5, it left 13,008 in 19.7 CPU minutes, 12 % less, but global routing took 1.5 times as long. A whole run with that adjustment and without timing-driven placement spent 176 s in placement against 366 s, but the repair after the clock tree took 289 s against 79 s, and the route after the repair of global routing gave up on congestion. None of the three is kept.

   The whole flow then ran on the logic after the second size pass (35,170 sky130hd cells and 411,020 um2 at synthesis), with the settings that ``flow/`` holds, on a machine shared with other jobs: 96 s for synthesis, 34 s for the floorplan, 302 s for placement, 313 s for the clock tree and its repair, 2,536 s for routing (775 s global, 560 s of it in timing repair, and 1,710 s detailed) and 165 s for the finish, 3,446 s in all (7,826 CPU s). Global routing had no overflow with 2.80 m of wire. Detailed routing left 16,554 violations after its first pass (9.2 minutes) and was clean at the end. The finish reports gave no routing violation, a worst setup slack of -0.88 ns at the slow corner (a lane's PRBS7 checker into its pending register, which now also counts the slicers' ones in trim) and +2.43 ns at the fast corner, a worst hold slack of +0.12 and +0.08 ns, and the 5 % derate, on 55,265 cells, 497,353 um2 and 48.5 % utilisation. The smaller logic maps to more cells (nand2 where mux2 stood), and its detailed routing took longer. The checker's count path and the flow's time remain open. On the current logic, with ``rx_word_i`` budgeted against the ``word_clk`` pins and one other flow run beside it on the same machine, the whole flow took 1,880 s (detailed routing 1,085 s, 16,283 violations after its first pass) and its worst setup slack at the slow corner was -0.54 ns (see Word clock rising where the byte changes).
