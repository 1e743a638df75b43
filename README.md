# sicfwd

sicfwd is die-to-die interface IP for chiplets on an organic package: a 2 Gb/s single-ended lane with a 1 GHz forwarded clock, on SKY130 at 1.8 V. A weak push-pull driver launches each bit into a 50 ohm package route. At the far end a three-inverter shunt-feedback TIA terminates the route and turns its current into a voltage for two StrongARM slicers, one on each clock edge. The clock travels on a matching driver, a shielded route and a TIA, is squared once for the module and is delayed per lane by a switched-load line.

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

Every figure below comes from the schematic: no block is drawn yet, and no layout is extracted. The lane figures come from `signoff run signoff/sicfwd.toml` as `make test` ran it on a clean clone (SIGNOFF OPEN, 695 s wall and 2935 s of CPU on 8 cores), whose lane benches run `sicfwd/lane.py` on the whole transistor lane at each corner. A lane bench takes 560 to 690 CPU seconds. The PRBS rows compare 176 bits of PRBS7 after a 32-bit preamble, so they show that the lane carries data, not that its error rate is low.

| Row of the specification | Limit | tt | ss | ff |
|---|---|---|---|---|
| PRBS7 errors, long route with crosstalk (bits compared) | 0 (at least 127) | 0 (176) | 0 (176) | 0 (176) |
| PRBS7 errors, short route (bits compared) | 0 (at least 127) | 0 (176) | | |
| Eye width at the slicer input, long route | at least 0.45 UI at ss | 0.775 UI | 0.532 UI | 0.825 UI |
| Eye height at the slicer input, long route | at least 60 mV | 241 mV | 239 mV | 289 mV |
| Input impedance at 1 GHz, high gain | 35 to 90 ohm | 56.0 ohm | 74.4 ohm | 43.7 ohm |
| Input impedance at 1 GHz, low gain | 35 to 90 ohm | 58.0 ohm | 79.0 ohm | 44.1 ohm |
| Energy, long route (data bit and 1/16 of the clock path) | at most 28 pJ/bit at tt | 8.55 pJ/bit | 6.94 pJ/bit | 11.3 pJ/bit |
| Energy, short route | at most 28 pJ/bit at tt | 8.68 pJ/bit | | |
| Residual slicer offset after trim | at most 12 mV | not built | | |
| Deskew range / largest step | at least 520 ps / at most 32 ps | 1439 ps / 12.2 ps | 1996 ps / 17.0 ps | 1048 ps / 9.9 ps |
| Timing margin per side at 1e-12, model | at least 0.15 UI | not built | | |
| Model against transistors, eye width and height | within 20 % | not built | | |

The deskew figures come from `benches/deskew.sp` run at each corner with `make bench BENCH=deskew CORNER=C`; that bench is not in the sign-off configuration yet. The lane used deskew codes 64 (tt), 35 (ss) and 25 (ff) on the long route and 23 on the short route, found by a short run of the clock path against the data path at the same corner, with the gain set by route and the slicer trims at zero. Codes found by the logic on the model come later. What is open stands in `signoff/pending`, which `make test` prints.

![Eye at the slicer input, long route, tt](doc/plots/eye_long_tt.png)

The eye above was written by `make lane` (schematic, long route with both aggressors, tt, 176 bits of PRBS7).

## Set-up

On a fresh machine with the SKY130 kit under `$PDK_ROOT`, ngspice and `signoff` installed, two commands do all the set-up and work:

| Command | What it does |
|---|---|
| `make lane` | The main job: the long-route lane at the typical corner, on transistors. It makes the Python environment in `.venv`, prints the PRBS7 errors, eye and energy, and writes `doc/plots/eye_long_tt.png`. |
| `make test` | The tests: the project's own tests (`pytest`), then `signoff run` whole on each configuration in `signoff/`, then the open items of `signoff/pending`. |

`signoff` is a tool that the project needs. It judges what the project has built at the typical, slow and fast corners. The last line of its run is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

Other targets: `make lane-short` (the short route at tt), `make channel` (rewrites the route models and their plot), `make bench BENCH=zin CORNER=ss` (one bench deck at one corner, outside signoff).

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | Operating conditions, blocks and ports, block figures |
| `doc/channel.rst` | The route models and their cross-sections |
| `doc/design_review.rst` | The plan review, each finding with its fix and the run that covers it |
| `doc/failures.rst` | Design failures met on the way, with cause and fix |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | Leaf blocks, one `.subckt` a file |
| `lane/` | Levels above the leaves: transmit lane, receive lane, clock path, spine |
| `channel/` | Route models written by `python3 -m sicfwd.channel` |
| `benches/` | Plain ngspice decks |
| `sicfwd/` | Python: route generator, lane bench, measurements |
| `tests/` | Tests, with their inputs in `tests/cases/` |
| `doc/` | Datasheet, design review, failures met, plots |
| `signoff/` | The sign-off configuration, the locked limits and the open items |
