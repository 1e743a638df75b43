Link model
==========

The link model predicts the timing margin of a lane at a bit error ratio of 1e-12. It takes
every input from block simulations that it runs itself at the corner under study, so the model
at ss describes the ss transistors and nothing else. From those simulations it writes the link
parameters, builds the worst-case eye by peak-distortion analysis, and subtracts the random and
bounded terms of the timing budget on each side of the sampling point. Every figure it prints is
a model estimate from the schematic. The margin assumes 3 ps rms of random jitter on data and on
the clock, plus the TIA's simulated output noise.

The same parameters serve the logic bench, which closes its training loops around the model, and
the lane benches, which compare the model's eye with the transistor eye for the same bits.

Running the model
-----------------

You can run the model at one corner with::

   make model CORNER=ss

This runs ``python -m sicfwd.model --route long --corner ss``, writes the link parameters to
``tests/cases/link_ss_long.json`` and draws ``doc/plots/bathtub_long_ss.png``. Under signoff the
bench ``model`` runs the same command at tt, ss and ff, takes the corner's header and netlist
from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, and leaves ``link.json`` in its run folder.
The command exits non-zero when any simulation or step fails.

Other options:

========================= =========================================================================
Option                    Effect
========================= =========================================================================
``--route short``         Short route in low gain, with no aggressors
``--link FILE``           Takes the link parameters from a file instead of simulating
``--code N``              Takes the margins at deskew code N instead of the trained code (design runs)
``--write FILE``          Also writes the link parameters to FILE
========================= =========================================================================

The sampling point is the deskew code that the logic trains on these link parameters. The bench
writes ``link.json``, runs ``sicfwd.train`` on it in Icarus (lane 0 of two dies joined by the
model), and takes every margin at the code that training kept.

Block simulations
-----------------

Five kinds of run make the link parameters. Each block is loaded by its next stage as in the
lane.

================= ============================================================== =========================================
Run               Circuit                                                        Result
================= ============================================================== =========================================
``pulses``        Last serializer stage from bench half-rate data and a 1 GHz    Pulse of a 1 launched on a rising and on a
                  clock, driver, pads, route with both aggressors, TIA, offset   falling clock edge, both crosstalk pulses,
                  loop, reference and both slicers                               the data path's move for a 1% supply step
``noise_*``       The same front end at an operating point, ``.noise``           TIA output noise at the slicer input, the
                                                                                 offset loop's residual
``trim``          Slicer alone, threshold found by bisection at trims -31, 0,    Threshold at zero trim, trim step
                  +31
``clock``         Clock launch, shielded route, clock TIA with its offset loop,  Transmit edge to spine, spine duty cycle
                  squarer, spine and the input stage of sixteen deskew lines     and edge, move for a 1% supply step
``lines``         Deskew lines alone at codes 0, 1, 2, 4, 8, 120 and 127, and    Delay to clk and clkb at each code, the
                  at 0 and 127 with the supply 1% higher, driven with the        line's move for a 1% supply step
                  spine's own edge and duty cycle
================= ============================================================== =========================================

The runs go two at a time, each ngspice run on one thread in a folder of its own inside the run
folder. The clock run and the nominal line run that needs its result form the longest chain, so
they start first and the other runs share the second slot.

Every bench simulates these runs itself, at its own corner: the model bench and ``lane_long``
simulate the same blocks, and neither takes a run of the other. The model bench takes about 190
CPU seconds a corner (191 at tt in ``signoff sim signoff/sicfwd.toml model --corner tt``).

Note the following points about these runs:

- The pulse run starts from the DC operating point with the driver at 0. A 20 ns 1010 preamble,
  with the offset loop in its fast mode for the first 18 ns, centres the TIA output before the
  isolated bits are sent.
  Each pulse is the TIA output against ``vref`` less a straight baseline fitted to the 2.5 ns of
  zeros before it, with its sign flipped because the TIA inverts and the deserializer takes
  ``qb``.
- The slicers are held in reset during the pulse run, so their input load is the precharge one
  and no kickback lands on a pulse.
- The aggressors are driven at the near end of the route through 350 ohm, as in the lane. Their
  pulses are referred to a clock edge that the victim's own launch-to-pad delay earlier, so that
  an aggressor lane with the victim's transmitter would send them on the same grid.
- The noise comes from three operating points: the driver holding 0, holding 1, and a balanced
  source of half of ``vdd_far`` through 350 ohm at the route. The largest is used. The balanced
  point also gives the residual offset of the offset loop, which it holds on ``vref`` as it holds
  the mean of random data.
- The clock run keeps the clock's offset loop in its fast mode for 80 ns and then hands over to
  tracking, as the acquire step does. The spine's high time must have stopped moving before the
  handover. What it still moves over the 6 ns window after the handover is the loop's drift,
  which the budget carries, and a drift beyond 5 ps fails the run.
- The deskew line's fine loads add and its thermometer cells are identical, so the delay at every
  code is the sum of the fine bits alone plus the cells, interpolated between one and fifteen
  cells. Code 127 is simulated to check the sum, and the difference is written to the link file
  as ``line_sum_error_s``.
- Capacitors of 75 fF stand in for the slicer and deserializer clock pins on the line outputs,
  as in the lane's deskew probe.
- The clock's transmit-to-spine delay is the sum of two stages that each take less than a clock
  period, transmit edge to the receive pad and receive pad to spine, and the run checks the sum
  against the spine's phase. Decisions only depend on it modulo 2 UI, but its supply
  sensitivity grows with the whole delay.
- Every transient runs with a largest step of 10 ps. Steps of 25 ps moved a 2 ns line by tens of
  picoseconds.

Link-parameter file
-------------------

The file is JSON, one per corner and route. The format below is shared with the logic bench and
the training, whose names and meanings stay fixed.

=========================== ===============================================================================
Key                         Meaning
=========================== ===============================================================================
``format``                  ``sicfwd-link-1``
``generator``               The command that made the file
``corner``, ``route``       For example ``ss``, ``long``
``source``                  ``schematic``
``ui_s``, ``dt_s``          500 ps, and the sample spacing of every waveform (1 ps)
``t0_s``                    Time of the first pulse sample after the launching clock edge (0)
``pulse_v``                 Pulse of a 1 among 0s launched on a rising edge, transmitted 1 positive
``odd_pulse_v``             The same launched on a falling edge (odd bits)
``aggressor_pulse_v``       Both aggressors' crosstalk pulses at the victim's slicer input (empty on the short route)
``aggressor_pad_delay_s``   The victim's launch-to-pad delay that the aggressor pulses are shifted by
``noise_rms_v``             TIA output noise at the slicer input, rms
``offset_v``                Decision offset at zero trim, positive when a zero input decides 1
``trim_step_v``             Threshold move per trim step on the model's slicer input, signed
``clock_delay_s``           128 values: transmit rising edge to the even slicer's decision instant
``odd_offset_s``            The odd slicer's decision less the even one's and one UI, at code 0
``odd_offset_by_code_s``    The same at every code
``supply_delay_s_per_pct``  128 values: move of the clock path against the data path for a 1% supply step
``clock_drift_s``           Change of the spine's high time over the window after the offset loop's handover
``gain_high``               The TIA gain that the route uses
``line_sum_error_s``        Code 127 simulated less the sum of its fine bits and cells
``data_supply_shift_s``     The data path's move for a 1% supply step
``loop_residual_v``         The offset loop's residual on a balanced input
=========================== ===============================================================================

Bit n is launched at n UI. With the offset loop holding the mean on ``vref``, the slicer input is

.. math::

   x(t) = \sum_k \left(b_k - \tfrac{1}{2}\right) p(t - kT - t_0)
        + \sum_a \sum_k \left(a_k - \tfrac{1}{2}\right) g_a(t - kT - t_0)
        + V_{os} - s\,V_{trim} + n(t)

and a bit is decided 1 when :math:`x > 0`. The even slicer decides at
:math:`2mT + t_{clk}(\mathrm{code})` and the odd slicer one UI plus ``odd_offset_s`` later.

The slicer raises its own threshold for a positive trim, but the TIA inverts and the lane takes
``qb``, so on the model's slicer input a positive trim lowers the threshold. ``trim_step_v`` is
therefore negative with the present slicer, and the decision rule above holds with that sign.

``slicer_waveform`` in ``sicfwd/model.py`` returns :math:`x(t)` without offset and noise for given
victim and aggressor bits, by convolution on the 1 ps grid. The lane benches measure it with the
same eye code as the transistor waveform.

Peak-distortion eye
-------------------

For a 1 whose pulse is sampled at time :math:`\tau` after its launch, the worst level is

.. math::

   y_1(\tau) = \tfrac{1}{2}\Big(p(\tau) - \sum_{k \ne 0} |p_k(\tau - kT)|
               - \sum_a \sum_k |g_a(\tau - kT)|\Big)

where :math:`p_k` is the even or odd pulse by the parity of bit k. The worst 0 is
:math:`-y_1`. The aggressors' bits lie on the victim's grid, because all lanes are launched by
one clock, and take their worst pattern. The eye at a threshold :math:`\theta` is the run of
:math:`\tau` around the sampling point where :math:`y_1 > |\theta|`, and the eye height at the
sampling point is :math:`2 y_1`. Each slicer is judged on the pulses of the bits it decides.

Timing budget
-------------

Each side's margin is the distance from the sampling point to the eye edge less the terms below.
The worse slicer sets each side.

======================== =============================================================== =====================
Term                     What it is                                                      Source
======================== =============================================================== =====================
Half eye                 Half the peak-distortion eye at zero threshold                  Pulse run
Placement                Sampling point against that eye's centre: the duty-cycle        Clock and lines runs
                         error, the odd pulse's own timing and the code's delay
Offset and wander        Eye edge moved by a threshold of 12 mV plus Q times the         The specification's
                         baseline wander                                                 offset limit, wander
                                                                                         from the pulse
Random                   Q times the rss of 3 ps data jitter, 3 ps clock jitter and the  The specification's
                         TIA noise over the edge slope                                   jitter, noise run
Deskew quantization      One full step at the sampling code                              Lines run
Track dead band          One full step at the sampling code                              Lines run
Supply step              Move of the clock path against the data path for 1% of          Clock, lines and
                         supply, at the sampling code                                    pulse runs
Clock drift              The clock offset loop's drift after its handover                Clock run
Slicer aperture          10 ps                                                           Allowance, not
                                                                                         simulated
Clock crosstalk          3 ps residual through the shields                               Allowance, not
                                                                                         simulated
======================== =============================================================== =====================

Q is 7.03 at 1e-12. Baseline wander of scrambled data through the offset loop's track corner
:math:`f_c` is Gaussian with

.. math::

   \sigma_w = A \sqrt{\pi f_c T}

where A is half the settled swing, the sum of the pulse's cursors over two. The track corner is
taken at the 20 kHz limit of the offset loop's own row. The residual offset is the
specification's 12 mV limit, not a measured figure, until the offset bench gives one.

Results
-------

The figures below come from the model bench in ``signoff run signoff/sicfwd.toml`` as ``make test``
ran it on a clean clone, on the merged extraction of the drawn TIA with the turnaround deskew line
and the slicer whose ladder sits on its own reference copy, long route with both aggressors. The
committed link files ``tests/cases/link_C_long.json`` are the link files of that run. Margins are
model estimates at 1e-12 with 3 ps rms random jitter on data and on the clock and the noise in the
table.

================================== =========== =========== ===========
Figure                             tt          ss          ff
================================== =========== =========== ===========
Margin before the sampling point   0.187 UI    0.165 UI    0.208 UI
Margin after the sampling point    0.244 UI    0.155 UI    0.282 UI
Peak-distortion eye width          0.847 UI    0.788 UI    0.849 UI
Peak-distortion eye height         372 mV      369 mV      382 mV
Pulse peak                         637 mV      701 mV      582 mV
TIA output noise, rms              0.72 mV     0.85 mV     0.62 mV
Baseline wander, rms               1.93 mV     2.08 mV     1.78 mV
Duty-cycle error at the code       -1.7 ps     7.3 ps      -3.8 ps
Deskew step at the code            13.1 ps     17.1 ps     9.7 ps
Supply step, clock against data    23.1 ps     24.7 ps     19.7 ps
Clock delay at code 0              1382 ps     1667 ps     1165 ps
Trim step on the model's input     -2.28 mV    -2.44 mV    -2.52 mV
Trained sampling code              46          23          77
================================== =========== =========== ===========

Each side's budget at the three corners, in UI, for the slicer that sets it:

================================== ================= ================= =================
Term                               tt                ss                ff
================================== ================= ================= =================
Half eye                           0.423             0.394             0.424
Placement                          -0.020 / +0.020   +0.017 / -0.017   -0.031 / +0.031
Offset and wander                  -0.031 / -0.013   -0.041 / -0.017   -0.021 / -0.008
Random                             -0.060            -0.060            -0.060
Deskew quantization                -0.026            -0.034            -0.019
Track dead band                    -0.026            -0.034            -0.019
Supply step                        -0.046            -0.049            -0.039
Clock drift                        -0.002            -0.001            -0.001
Slicer aperture                    -0.020            -0.020            -0.020
Clock crosstalk                    -0.006            -0.006            -0.006
Margin                             0.187 / 0.244     0.165 / 0.155     0.208 / 0.282
================================== ================= ================= =================

Where two figures are given, the first is before the sampling point and the second after it.

The short route in low gain at tt, in the lane bench of the same run, trained to code 49. Its link
file is ``tests/cases/link_tt_short.json``.

The margin row of the specification (0.15 UI a side) is met at every corner, with 0.005 UI to
spare after the sampling point at ss, and the stretch rows (0.2 UI) are missed at ss. On the
switched-load deskew line the clock path was 3.6 ns long at ss, of which the line at code 0 was
2.6 ns, and a 1% supply step cost 58 ps with a 28 ps carry step charged twice, which left
0.081 and 0.022 UI at ss. The turnaround line passes no idle cell at code 0 (536 ps at ss with
the spine's edge), so the supply step now costs 25 ps, and its carries match eight fine steps.
The training keeps the centre of its error-free window at 256 words a code, which lies within
two steps of the centre of the peak-distortion eye at every corner, now that the logic
bench's channel takes each bit with the pulse of its own launch edge (see Design failures,
Margin after the sampling point on the extracted TIA).

Bathtub
-------

.. image:: plots/bathtub_long_ss.png

The bathtub above was drawn by ``python -m sicfwd.bathtub tests/cases/link_ss_long.json --code 23
--plot doc/plots/bathtub_long_ss.png`` from the committed ss link file, which the model bench
(``python -m sicfwd.model --corner ss --route long``) wrote on the extracted TIA in a clean-clone CI
run, at its trained code 23 (0.165 UI before and 0.155 UI after the sampling point). It is a
model estimate on the long route at ss. The red lines are the deterministic eye edges, which
hold the peak-distortion eye and every bounded term of the budget, and each side's Gaussian tail
holds that side's random terms.

Planted fault
-------------

The fault ``tests/faults/miller.patch`` enters the TIA's Miller capacitor nine times too large, as ``m=9`` in the schematic and a 3 x 3 array of the same unit in the layout, so the extraction carries it too. In the faults check of the clean-clone CI run, signoff applied it to a copy, rebuilt the layout and its extraction (``make extract``) and ran the model bench at every corner: the margin before the sampling point fell to 0.012 UI at ss and below 0.15 UI at one more corner, so ``margin_early`` failed and the fault was caught. Before that run, ``signoff sim signoff/sicfwd.toml model`` on a patched copy gave 0.143 UI at tt and -0.001 UI at ss. A thousandfold capacitor, as first planned, was drawn as a 40 x 25 array with 3.6 pF of wiring of its own. On the extraction the clock TIA then passed only two whole high phases in the model's window, so the model bench stopped in its clock stage at tt, and a bench that stops is no catch.

The fault now names the row ``margin_early_slow``, the same figure and limit as ``margin_early`` at ss alone, so its faults check runs the model bench once instead of at every corner. On the revision with the tie-break of even windows, ``signoff sim signoff/sicfwd.toml model --corner ss`` gave 0.165 UI before the sampling point unpatched and -0.010 UI on a patched copy.

Limits of the model
-------------------

- A short transient proves no error rate. Every rate the model gives is an estimate from
  Gaussian tails of the assumed jitter and the simulated noise.
- The model is linear in the bits. The pulse is taken around the zero level, so a TIA that
  compresses a 1 differently is not caught.
- The aggressors are synchronous with the victim. At their worst phase, rather than on the
  victim's grid, the peak-distortion eye at tt closed to 0.57 UI.
- The slicer aperture and the clock's crosstalk through the shields are allowances from the
  timing table of the architecture, not simulations. The clock route model has no aggressor.
