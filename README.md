# sicfwd

sicfwd is die-to-die interface IP for chiplets on an organic package: a 2 Gb/s single-ended lane with a 1 GHz forwarded clock, on SKY130 at 1.8 V. A weak push-pull driver launches each bit into a 50 ohm package route. At the far end a three-inverter shunt-feedback TIA terminates the route and turns its current into a voltage for two StrongARM slicers, one on each clock edge. The clock travels on a matching driver, a shielded route and a TIA, is squared once for the module and is delayed per lane by a line that turns the edge back after as many cells as its code counts.

```
 far die (vdd_far)                                         near die (vdd)
 d0..d7 250 Mb/s                                                              q0..q7, word_clk
    |                                                                                ^
 serializer 8:1 -> tx_driver -> pad_esd ==route== pad_esd -> tia -+-> slicer x2 -> deserializer
  ^   ^   ^                                            ^          |     ^  ^            ^
 250M 500M 1G                                    inject|   dcoc <-+     | vref (vref_gen)|
                                                       +-------+                        |
 clock: last 2:1 stage -> tx_driver -> pad_esd ==shielded route== pad_esd -> tia (+dcoc)
        -> clock_rx ==spine, 16 lanes==> deskew_line -> slicer clocks and deserializer
```

## Results

The lane trains itself. At each corner the lane bench simulates the blocks for the link model, runs the logic's training on the model in Icarus, and puts the codes that the logic found (gain, both slicer trims, deskew) into the transistor lane, which then carries 176 bits of PRBS7 after a 32-bit preamble. The eye of the model for the same bits is compared with the transistor eye.

The TIA is drawn (`layout/tia.tcl`), and every figure of a bench that holds it comes from its extraction: the lane, the link model, the input impedance, the offset loop and the slicer offset. Magic's netlist is simulated with its parallel fingers merged into the schematic's multi-finger devices. Every other block is simulated from its schematic with estimated wire loads. The figures below come from `.ci/run` on a clean clone with an empty HOME, on the revision whose deserializer raises `word_clk` in the middle of its byte, with the rows that time the byte against that edge. `.ci/run` passed in 2,315 s (38.6 minutes) on 8 cores of this machine, under its 45-minute aim. The offset training transient at ss sets that length: it runs on one ngspice thread, and the sign-off started it about 10 minutes in, after the runs of the locked rows, and it ended 1,600 s later, near the end of the sign-off. Two later clean-clone runs, after the documents and after the block-run store was taken out, passed in 41.7 and 57.2 minutes. In the last the machine ran slower throughout (`signoff/tia.toml`, which did not change, took 61 s against 33 s, and the offset training transient 2,532 s), so the 45-minute aim is not held, and the item `ci_time` in `signoff/pending` says so. A host that runs about 2.3 times slower than the first run's, as the landing's 8-core Xeon at 2.0 GHz did, would take near 89 minutes by that ratio (an estimate, not a run), inside the 120-minute limit. In `signoff run signoff/sicfwd.toml` (2,211 s wall, 7,200 CPU s) every row that is not in `signoff/pending` was met, and the lock passed. Its faults check caught all three planted faults in 79 s: the Miller capacitor entered nine times too large (row margin_early_slow, margin_early at ss alone, in the schematic and the layout), the reversed deskew code bits (row deskew_step_first, the first 16 codes swept on their own) and the search that keeps the first passing code (row logic_centre, the logic bench's case noisy_edge alone). It ended in **SIGNOFF OPEN**, because the two input impedance rows and the eight flow rows stand in `signoff/pending`. `signoff/tia.toml` also ended in SIGNOFF OPEN (DRC, LVS, extraction and the layout fault passed, and its two input impedance rows are pending). The PRBS rows show that the lane carries data, not that its error rate is low. The margins are model estimates at 1e-12, with 3 ps rms random jitter on data and on the clock and the extracted TIA's simulated output noise (0.62 to 0.85 mV rms).

| Row of the specification | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| PRBS7 errors, long route with crosstalk (bits compared) | 0 (at least 127) | 0 (176) | 0 (176) | 0 (176) | transistors, extracted TIA |
| PRBS7 errors, short route (bits compared) | 0 (at least 127) | 0 (176) | | | transistors, extracted TIA |
| Eye width at the slicer input, long route | at least 0.45 UI at ss | 0.818 UI | 0.731 UI | 0.827 UI | transistors, extracted TIA |
| Eye height at the slicer input, long route | at least 60 mV | 272 mV | 295 mV | 312 mV | transistors, extracted TIA |
| Input impedance at 1 GHz, high gain | 35 to 90 ohm | 58.0 ohm | 81.9 ohm | 44.5 ohm | extracted TIA |
| Input impedance at 1 GHz, low gain | 35 to 90 ohm | 60.0 ohm | 84.1 ohm | 44.5 ohm | extracted TIA |
| Energy, long route (data bit and 1/16 of the clock path) | at most 28 pJ/bit at tt | 8.40 pJ/bit | 6.76 pJ/bit | 11.7 pJ/bit | transistors, extracted TIA |
| Energy, short route | at most 28 pJ/bit at tt | 8.65 pJ/bit | | | transistors, extracted TIA |
| Residual slicer offset after trim, worst of 16 mismatch samples | at most 12 mV | 6.6 mV | 5.2 mV | 5.8 mV | transistors, extracted TIA |
| Residual slicer offset after a trim in the training's own sequence, nominal devices | at most 12 mV | 7.2 mV | 3.5 mV | 7.4 mV | transistors, extracted TIA; tt and ff from `signoff sim` on the revision before, outside CI |
| Deskew range / largest step | at least 520 ps / at most 32 ps | 1480 / 14.5 ps | 2006 / 20.5 ps | 1114 / 12.7 ps | transistors, schematic |
| Timing margin before / after the sampling point at 1e-12 | at least 0.15 UI | 0.185 / 0.243 UI | 0.166 / 0.154 UI | 0.227 / 0.262 UI | model, extracted TIA |
| Model against transistors, eye width / height difference | within 20 % | 10.4 / 8.5 % | 19.3 / 10.9 % | 9.5 / 8.5 % | model and transistors |
| Byte against the word_clk rising edge that the logic takes it on: time to the next change / from the last change, long route, 2 fF a bit (project's own rows) | at least 1000 / 1000 ps | 2173 / 1696 ps | 2191 / 1616 ps | 2150 / 1756 ps | transistors, extracted TIA |
| Logic bench failed checks / unknown outputs after reset | 0 / 0 | 0 / 0 | | | Icarus |
| Flow: routing, slack at slow and fast corners, derate | 0 violations, no negative slack, 5 % | not run in CI (see below) | | | |

The input impedance rows are judged at -40, 27 and 105 C and at 1.71, 1.8 and 1.89 V at each corner. The table gives their nominal points. Over those 27 points the extracted TIA misses at four (ss at -40 C and 1.71 or 1.8 V, ss at 27 C and 1.71 V, tt at -40 C and 1.71 V), up to 213.2 ohm in high gain at ss, -40 C, 1.8 V, where the TIA stops inverting. These rows stand in `signoff/pending`. `make grid` meets 100 of 135 conditions of process, temperature, supply and passives (Skewed and crossed corners, Input impedance over the operating range).

The trained codes were deskew 46, 23 and 78 on the long route at tt, ss and ff and 49 on the short route, with trim codes 1 at tt on both routes, 0 at ss and 2 at ff on both slicers. The sampling point lay 1.23, 0.30 and 1.50 steps early of the transistor eye's centre on the long route and 2.9 steps on the short route. Training keeps the centre of the model's eye, and the transistor eye over 176 bits is centred later at tt and ff. A lane bench took 607 to 685 CPU seconds, and a model bench 12 to 14, because in that run it took the block runs that the lane bench had stored. That store is gone, so every bench now simulates its own blocks: the model bench at tt took 191 CPU seconds without it (`signoff sim signoff/sicfwd.toml model --corner tt`, extracted TIA, the same margins). The stretch rows of the margin (0.2 UI a side) are missed at ss, and the width agreement at ss (19.4 %) sits close to its limit.

The drawn TIA's own configuration, `signoff run signoff/tia.toml --release` on this revision, ended in SIGNOFF FAIL, because a release allows nothing open and its two input impedance rows stand in `signoff/pending`. Every other check passed: no DRC violation (the KLayout deck and Magic's rules, both run), an LVS match of 21 devices and 5 ports, an area of 4451 um2 with 391 fF of wiring, and the planted fault `fault_layout` (a contact left out of the feedback resistor) caught by LVS. The input impedance of the TIA alone is 58.4/60.3, 85.3/86.7 and 44.2/44.3 ohm (high/low gain) at the nominal points of tt, ss and ff, and up to 222.4 ohm at ss, -40 C, 1.8 V, one of the 4 of its 27 points outside the row. The release check of `signoff/sicfwd.toml` was not run on this revision. A release allows nothing open, and the eight flow rows, `flow`, `crossed_corners` and `deskew_bench_time` stand in `signoff/pending`.

The receive lanes' training is one engine shared by the sixteen lanes, with a reset synchroniser per clock domain and registered lane control and APB read data, and the logic bench passes on it with the same 376 checks (Logic, Logic bench). Generic synthesis gives 34,834 cells and 8,805 flip-flops, within the logic's budget of 35,000 cells but over its 7,000 flip-flops, because the sixteen lanes hold about 7,500 of them, 3,072 in the receive FIFOs' memories and read delays. The stock flow (`make flow`) is not in CI. Each lane's pins now take a stretch of an edge of their own, and with them the flow routes the current logic without violation: its one whole run (`flow/run.sh`, timing on the routed layout with extracted parasitics) took 31 minutes on 3 cores beside one other flow run, against the 25 that CI can carry, with setup slack of -0.54 ns at the slow corner (a lane's deskew code to its port, and -0.51 ns on a lane's PRBS7 checker) and +1.32 ns at the fast one, and hold slack of +0.11 and +0.08 ns. The deserializer's byte into the logic, budgeted against each `word_clk` pin, has +0.86 ns of setup slack at the slow corner and +2.07 ns of hold slack at the fast one. The eight flow rows stand in `signoff/pending` with these figures (see Design failures, Logic flow and Slow routing). On the first engine the training at ss kept deskew code 22, the lower middle code of an even window, and the margin before the sampling point at ss fell to 0.132 UI against its 0.15 UI row. The engine now takes the middle code away from the window edge with more errors, which keeps 23 at ss and 78 at ff (see Design failures, Training held in every lane).

What is open stands in `signoff/pending`, which `make test` prints. The skewed and crossed corners are run outside CI by `make corners` and recorded in Skewed and crossed corners, on the schematic of the earlier revision, where the receiver front end stops working at ss and -40 C and misses its impedance with passives against transistors.

![Eye at the slicer input, long route, ss](doc/plots/eye_long_ss.png)

The eye above and its copies at tt and ff were written by the lane benches of the clean-clone CI run above, which write `eye.png` into their run folders (`python -m sicfwd.lane --route long --corner C`, long route with both aggressors, 176 bits of PRBS7, the logic's codes 46, 23 and 78), on the merged extraction of the TIA.

| Plot | What it shows | Made by |
|---|---|---|
| `doc/plots/channel_loss.png` | Loss and crosstalk of the route models | `make channel` (`python -m sicfwd.channel --plot`) |
| `doc/plots/eye_long_tt.png`, `eye_long_ss.png`, `eye_long_ff.png` | The transistor eye at the slicer input, long route, extracted TIA, from the lane benches of the CI run above | `python -m sicfwd.lane --route long --corner C` writes `eye.png` in its run folder, or `--plot PNG` (`make lane` writes the tt one) |
| `doc/plots/bathtub_long_ss.png` | The model's error rate against sampling phase at ss, at the trained code 23, from the ss link file in `tests/cases/link_ss_long.json`, which `python -m sicfwd.model --corner ss --route long` wrote on an earlier revision, before the offset loop's calibration gear, and which was not written again | `python -m sicfwd.bathtub LINK --plot PNG` (`make model CORNER=ss`) |
| `doc/plots/training_trace.png` | One lane's PRBS7 errors at each deskew code during training, on the tt link file in `tests/cases/link_tt_long.json`, written in the same way on that revision | `python -m sicfwd.train LINK --route long --plot PNG` |
| `doc/plots/tia_layout.png` | The drawn TIA with its main devices named | `make layout-plot` (`layout/plot.py`) |

## Set-up

On a fresh machine with the SKY130 kit under `$PDK_ROOT`, ngspice, Magic, netgen and `signoff` installed, two commands do all the set-up and work:

| Command | What it does |
|---|---|
| `make lane` | The main job: the long-route lane at the typical corner, on transistors with the extracted TIA. It makes the Python environment in `.venv`, draws and extracts the TIA, prints the PRBS7 errors, eye and energy, and writes `doc/plots/eye_long_tt.png`. |
| `make test` | The tests: the project's own tests (`pytest`), then `signoff run` whole on each configuration in `signoff/`, then the open items of `signoff/pending`. |

`signoff` is a tool that the project needs. It judges what the project has built at the typical, slow and fast corners. The last line of its run is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

`make test` needs Icarus Verilog 13 and Yosys with read_slang (both in `/usr/local/bin` on the project's machines) for the logic's tests and bench, and cocotb, which comes from `requirements.txt`.

Other targets:

| Command | What it does |
|---|---|
| `make lane-short` | The short route at tt |
| `make model CORNER=ss` | The link model at one corner, its link file in `tests/cases/` and its bathtub |
| `make logic` | The two-die logic bench and reset test, then one training trace on the typical link |
| `make corners` | Each block's shortest bench and the long-route lane at the skewed and crossed corners |
| `make grid` | The receiver's input impedance and offset loops at all 135 combinations of process, temperature, vdd and passives, judged and tabled in `build/grid/` |
| `make channel` | Rewrites the route models and their plot |
| `make bench BENCH=zin CORNER=ss` | One bench deck at one corner, outside signoff |
| `make layout` | Draws the TIA into `build/layout/tia.gds` |
| `make extract` | Draws and extracts the TIA, and merges its parallel fingers into `build/extracted/tia_merged.spice`, which every bench outside signoff simulates (`SICFWD_CELLS=schematic` keeps the schematic) |
| `make layout-plot` | Draws `doc/plots/tia_layout.png` from the GDS with KLayout's Python module (`$PYTHON_EXE`) |
| `make flow` | The logic through the stock OpenROAD flow at the slow and fast corners (about 30 minutes on 3 cores, outside CI), then its figures |

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | Operating conditions, blocks and ports, the TIA layout, block figures, energy, the logic's ports, training and registers, what is not claimed |
| `doc/channel.rst` | The route models and their cross-sections |
| `doc/design_review.rst` | The plan review, each finding with its fix and the run that covers it |
| `doc/model.rst` | The link model: its equations, block simulations, budget and results |
| `doc/logic.rst` | The logic: datapath, control and training, and the cases of its bench |
| `doc/corners.rst` | Skewed and crossed corners |
| `doc/failures.rst` | Design failures met on the way, with cause and fix |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | Leaf blocks, one `.subckt` a file |
| `layout/` | The TIA's Magic script, the finger merge of its extraction and its plot |
| `flow/` | The logic's flow script, its ORFS configuration and constraints |
| `lane/` | Levels above the leaves: transmit lane, receive lane, clock path, spine |
| `channel/` | Route models written by `python3 -m sicfwd.channel` |
| `benches/` | Plain ngspice decks, and the logic's two-die bench in `benches/logic/` |
| `rtl/` | The logic in SystemVerilog, one module a file |
| `sicfwd/` | Python: route generator, lane bench, link model, training and logic-bench runners, measurements |
| `tests/` | Tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, failures met, plots |
| `signoff/` | The sign-off configuration, the locked limits and the open items |
