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

RESULTS_TABLE

## Set-up

On a fresh machine with the SKY130 kit under `$PDK_ROOT`, ngspice and `signoff` installed, two commands do all the set-up and work:

| Command | What it does |
|---|---|
| `make lane` | The main job: the long-route lane at the typical corner, on transistors. It makes the Python environment in `.venv`, prints the PRBS7 errors, eye and energy, and writes `doc/plots/eye_long_tt.png`. |
| `make test` | The tests: the project's own tests (`pytest`), then `signoff run` whole on each configuration in `signoff/`, then the open items of `signoff/pending`. |

`signoff` is a tool that the project needs. It judges what the project has built at the typical, slow and fast corners. The last line of its run is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

Other targets: `make lane-short` (the short route at tt), `make channel` (rewrites the route models and their plot), `make bench BENCH=zin CORNER=ss` (one bench deck at one corner, outside signoff).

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
