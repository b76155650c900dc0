# cliff-tiles

cliff-tiles is a Rust library of SKY130 analog layout primitives, from which a 0.6 V two-stage bulk-biased OTA for duty-cycled biopotential front ends will be built. Each primitive is described once, in a typed Rust structure, and that description writes its SPICE subcircuit, its GDS and its LEF. Geometry is drawn by the library's own code from the rule values of the kit's decks. No kit PCell or macro is used.

## 1. Status

The primitive library is complete (v0.1). The common-centroid pair, the guard ring, the deep-n-well tub, the ratioed mirror, the resistor pair and the MiM pair are built at three sizes each, and `signoff run signoff/primitives.toml` ends in SIGNOFF PASS for all eighteen cells (`doc/primitives.md`). Every systematic row of the pair, mirror, resistor and MiM benches is met at every corner. The guard ring and the tub have no bench of their own, and the planted fault `tub_without_dnw` must fail their LVS. The gm/ID lookup tables of both lvt devices at the eleven corners (`doc/lut.md`), the sizing library (`doc/sizing.md`) and the study of the bulk rails' range (`doc/bias_range.md`) are built. The study finds that the rails stay inside 0.05 to 0.55 V at every corner at L = 4 um and about 22 nA/um, with the junction share under 1 % when the fingers are at least 10 um wide. The OTA's schematic is built (steps 6 to 10): `tiles ota` sizes `ota_core` and its bias cell `ota_bias` from the tables and writes `views/ota.spice`, and `signoff run signoff/ota.toml` judges its operating-point, loop, rejection, noise, distortion, start-up and power-down benches at the eleven corners on that netlist (`doc/ota.md`). Every bench feeds `IREF` with 27.5 nA, the one value for every corner, temperature and sample. Stage 2 turns X1 and X2 into `OUT` through a PMOS mirror. The loop bench breaks the buffer's loop with Tian's probe, and a test checks it against Middlebrook's injection at tt_27c. A hand model of the gain and the UGF from the `.op` conductances (`benches/hand_model.py`) agrees with the bench in both, and the planted faults `cc_quarter` and `m6_shrink` are caught. `make crossings` runs the benches outside CI at the crossings of slow and fast transistors with supply and passives (`doc/crossings.md`). The run ends in SIGNOFF OPEN: gain, UGF, phase margin and start-up are met at every corner, the quiescent current at ten corners (missed at ff_85c, where the level shift runs out of range) and CMRR at four, the input noise meets its stretch row, and the power-down current and the THD meet theirs at seven corners each, and every row without a bench or a layout yet stands as a row of `signoff/pending`, which CI prints. The project's servo check (`benches/servo/servo.py`, run in the tests) breaks each of the bias cell's three rail loops at its error amplifier and requires 60 deg of phase margin at every corner, with and without 10 pF on each rail. The project's operating-point check (`benches/opcheck/opcheck.py`, run in the tests) judges the rails, the level of X, the stages' conductance ratios and the rails' junction share at every corner, also with the resistors at their temperature's value; its misses are listed in `doc/misses.md`.

| Cell | Device | W per finger | L | Fingers per device |
|---|---|---|---|---|
| `pair_s` | nfet_01v8_lvt | 2.5 um | 1 um | 8 |
| `pair_m` | nfet_01v8_lvt | 5 um | 2 um | 4 |
| `pair_l` | pfet_01v8_lvt | 5 um | 2 um | 8 |

| Cell | Ring or wells | Inner size or holes | Device inside |
|---|---|---|---|
| `guard_ring_s` | p+ ring in the substrate | 2.025 by 2.175 um, the smallest | nfet_01v8_lvt, W 1 um, L 0.5 um |
| `guard_ring_m` | n+ ring in its n-well | 8 by 6 um | pfet_01v8_lvt, W 2 um, L 1 um |
| `guard_ring_l` | p+ ring in the substrate | 20 by 12 um | nfet_01v8_lvt, W 4 um, L 2 um |
| `tub_s` | deep n-well, n-well ring, p+ ring in each hole | 1 hole, 2.865 by 3.015 um, the smallest | nfet_01v8_lvt, W 1 um, L 0.5 um |
| `tub_m` | as above | 2 holes, 8 by 6 um | nfet_01v8_lvt, W 2 um, L 1 um, in each |
| `tub_l` | as above | 3 holes, 12 by 8 um | nfet_01v8_lvt, W 4 um, L 2 um, in each |

| Cell | Device | Ratio | W per finger | L | Body |
|---|---|---|---|---|---|
| `mirror_s` | nfet_01v8_lvt | 1:1 | 2 um | 1 um | p+ ring |
| `mirror_m` | pfet_01v8_lvt | 1:2 | 2 um | 1 um | n-well and n+ ring |
| `mirror_l` | nfet_01v8_lvt | 1:4 | 2 um | 2 um | deep-n-well tub |

| Cell | Device | Width bin | Strip length | Ratio | Strips of B, A |
|---|---|---|---|---|---|
| `resistors_s` | res_xhigh_po | 0.35 um | 10 um | 1:1 | 2, 2 |
| `resistors_m` | res_xhigh_po | 0.69 um | 8 um | 1:2 | 2, 4 |
| `resistors_l` | res_xhigh_po | 1.41 um | 5 um | 1:4 | 4, 16 |

| Cell | Unit | Core, with a ring of dummies around it | Ratio |
|---|---|---|---|
| `mim_s` | 5 by 5 um | 2 by 2 units | 1:1 |
| `mim_m` | 7 by 7 um | 3 by 2 units | 1:2 |
| `mim_l` | 8 by 8 um | 5 by 2 units | 1:4 |

## 2. Commands

Two commands cover the project on a fresh machine of the `chip` kind, where `PDK_ROOT` holds sky130A and `signoff` is on the PATH. Each one installs what it needs first (pytest, with KLayout and numpy if the interpreter lacks them, into `build/pylib`, and the Rust crates into `build/cargo`).

| Purpose | Command |
|---|---|
| Set up and run the main job: build every view and run the sign-off of the primitives and of the OTA | `make signoff` |
| Set up and pass the tests | `make test` |

`make views` builds the views alone, `tiles ota --out DIR [--devices]` sizes the OTA and writes its netlist (with each device's bias point and table predictions), `make lut` sweeps the gm/ID and junction tables again (outside CI), `tiles lut TABLE AXIS=VALUE ...` prints one interpolated table point, `tiles terminal TABLE JUNCTION SIZES AXIS=VALUE ...` prints the drain, source and bulk currents of a drawn device, `python3 benches/bias_range/run.py OUT [JOBS]` runs the bias range study, `make review` runs the decks of `benches/review`, and `make ci` runs the whole CI job (`.ci/run`), which ends with an `N passed, N failed` line.

A primitive is described in a TOML file such as `cells/primitives.toml`, with lengths in micrometres. `tiles primitives --cells FILE --out DIR` writes `DIR/gds`, `DIR/spice` and `DIR/lef` for every cell in the file. A missing or garbled description, an unknown kit or device, a length off the 5 nm grid, or a size under a rule gives a message and exit status 2, and nothing is written.

## 3. Sign-off

The project needs the command `signoff`, which is installed on the machine and is the project's sign-off. `signoff run signoff/primitives.toml` runs DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and netgen), LEF, extraction with resistance and capacitance, and the specification rows. `signoff run signoff/ota.toml` runs the OTA's rows on its schematic netlist until it has a layout, and compares `views/ota.spice` with the netlist just built. Only a last line that reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

The specification and the pending list are locked. The project keeps copies of the limits in `signoff/*.limits.toml`, and `signoff lock` compares them with the locked originals.

## 4. Tools

The tools below are used where they are installed, and none of their files is copied into the repository.

| Tool | Use |
|---|---|
| Rust 1.95 and cargo, with `RUSTUP_HOME=/root/.rustup` | library and `tiles` |
| gds21 0.2.0, lef21 0.2.0, serde, toml (crates.io) | GDS, LEF and description reading |
| ngspice 45 | benches |
| Magic 8.3, netgen 1.5, KLayout 0.30 | run by `signoff` |
| Python 3.11 with the klayout module (`$PYTHON_EXE`), pytest, numpy | GDS read-back, bench tests and measurement scripts |
| sky130A in `$PDK_ROOT` | models, rules and decks |

## 5. Repository

The folders below follow the flow from description to sign-off.

| Path | Contents |
|---|---|
| `src/` | units, pins, rules (`src/tech`), geometry, devices, primitives, the three writers and the sizing library (`src/sizing`) |
| `cells/primitives.toml` | descriptions of the signed-off primitive cells |
| `lut/` | gm/ID and junction sweep decks, their scripts and the 22 gm/ID and 22 junction tables they wrote |
| `benches/` | ngspice decks and their measurement scripts; `benches/review` holds decks run for cases of a plan review |
| `signoff/` | configurations, locked limits, pending list |
| `tests/` | Rust and pytest tests, with inputs in `tests/cases` and planted faults in `tests/faults` |
| `doc/` | the primitives' datasheet (`doc/primitives.md`), design notes, the review table (`doc/design_review.rst`), the CI budget (`doc/ci.rst`) and the listed misses |

Built files (GDS, extracted netlists, logs) go to `build/` and are never committed.
