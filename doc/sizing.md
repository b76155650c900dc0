# Sizing Library

The sizing library in `src/sizing/` reads the gm/ID and junction tables of `lut/` (described in `doc/lut.md`) and answers the bias questions of the OTA's design from them. It never extrapolates. A question that leaves the swept grid is an error that names the axis and the range the grid covers.

## 1. Queries

`Library::load(folder)` reads every `.lut` and `.jun` file of a folder, and `library.table(device, corner)` and `library.junction(device, corner)` return one gm/ID table and one junction table. A bias point is a `Point` of named axis values in any order, so an axis is never taken by position, and every axis of the table must be given exactly once. The queries are listed in the table below.

| Query | Answer |
|---|---|
| `table.at(point)`, `table.value(name, point)` | every value, or one value, at the point |
| `table.current_density(point)`, `table.gm_id(point)` | id_per_w (A/um) and gm/ID (1/V) |
| `table.vgs_for_current_density(target, fixed)`, `table.vgs_for_gm_id(target, fixed)` | gate voltage (vsg on a pfet table) at the other axes |
| `table.vsb_for_current_density(target, fixed)` | source-bulk voltage at l_um, vgs and vds (nfet tables only) |
| `worst_corner(figures, Worse::Larger or Worse::Smaller)` | corner and value of the worst figure; on a tie the corner listed first |

Interpolation is multilinear over the cell around the point, on the logarithm for the current density and the junction current and linear for every other value. The junction current grows about sevenfold over one 50 mV step of forward bulk bias, and a linear step read it 17 % above a fresh run of a 10 um device at tt_27c with the bulk at 0.337 V (L = 2 um), where the logarithmic step reads it 0.4 % low. A grid node returns the stored number. An inverse query samples the grid nodes of the swept axis and bisects, down to 1e-12 V, inside the bracketing interval at the highest voltage, because that is the branch where gm/ID falls as the channel inverts.

`tiles lut TABLE AXIS=VALUE ...` prints one `name = value` line per table value, with seven significant digits. For example, `tiles lut lut/nfet_01v8_lvt_ss_0c.lut l_um=1 vgs=0.325 vds=0.3 vsb=-0.125` prints the seven values of that point.

## 2. Terminal Currents

A gm/ID table gives the channel current, and no terminal carries that current alone. `terminal_currents(table, junction, drawn, point)` gives the currents of a drawn device at a point of its gm/ID table. `library.terminal(device, corner, drawn, point)` does the same with the tables of one device and corner. The device is a `Drawn` of one finger (nf = 1), with its width and a `Diffusion` (area in um2, perimeter in um with the gate edge) on each side. The channel current is id_per_w times the width. The junction current of each diffusion is scaled from the junction table at that junction's forward bias (`doc/lut.md`, section 3), where the drain and source biases come from vsb and vds on an nfet table and from vsg and vsd on a pfet table, whose n-well is on its gate. `junction.current(vj, width, diffusion)` gives one diffusion's current, and `junction.densities(vj)` the three densities.

The answer is a `Terminal` of six currents in A, each positive in the direction of the channel current. They are listed in the table below.

| Current | nfet | pfet, n-well on gate |
|---|---|---|
| channel | drain to source | source to drain |
| drain_junction, source_junction | bulk into the n+ diffusion, positive when forward | p+ diffusion into the n-well, positive when forward |
| drain | into the drain, channel - drain_junction | out of the drain, channel - drain_junction |
| source | out of the source, channel + source_junction | into the source, channel + source_junction |
| bulk | into the bulk, drain_junction + source_junction | out of the n-well, drain_junction + source_junction |

The drain and bulk currents then add up to the source current. A junction table is interpolated on the logarithm of the magnitude between two rows of one sign, where the current is exponential in its bias, and linearly between rows of opposite sign and in the two 10 mV cells beside zero bias, where the current passes through zero.

`tiles junction JUNCTION vj=VALUE [w=W area=AREA perimeter=PERIMETER]` prints the three densities at one bias and, with the sizes of one diffusion, its current. `tiles terminal TABLE JUNCTION w=W ad=AD pd=PD as=AS ps=PS AXIS=VALUE ...` prints the six currents, one `name = value` line each. For example, the following command prints the currents at the point of `doc/lut.md`, section 2, where the drain carries 51.35 nA against a channel current of 79.54 nA.

```
tiles terminal lut/nfet_01v8_lvt_sf_85c.lut lut/nfet_01v8_lvt_sf_85c.jun \
    w=10 ad=2.9 pd=20.58 as=2.9 ps=20.58 l_um=2 vgs=0.15 vds=0.1 vsb=-0.45
```

## 3. Errors

The reader refuses a table with a missing or repeated header key, a header that does not match its file name, a row of the wrong length, a non-number, a non-positive id_per_w or ijun_per_w, or a repeated, missing or out-of-order grid point. Each message names the file, and the line where there is one. A gate length under 0.35 um is refused before any grid check. A point more than 1e-9 V (or um) outside an axis is refused, and so is a target that the grid does not reach, whose message gives the range that it does reach. The junction reader refuses a missing or repeated header key, a dw_um outside 0 to 1 um, axes, values or units other than those of `doc/lut.md`, a row of the wrong length, a non-number, a repeated or out-of-order bias and a missing bias or uneven step. A junction bias more than 1e-9 V past the table's edge is refused, and its message names the drain or the source. The terminal query also refuses a gm/ID table and a junction table of different devices or corners, a table without the axes that give the junction biases, a width not above dw, a negative area and a perimeter shorter than the width. The kit's model reads a diffusion whose perimeter does not reach around its gate edge in a way the densities do not follow (in a run outside the tests, a source given as = 0 and ps = 0, as Magic extracts the second diffusion of a shared net, carried 0.14 uA at 0.5 V forward at fs_0c, where a 3.75 um finger's carries 0.40 nA). The commands exit with status 2 and one line of text on any error.

## 4. Accuracy

At a grid node the library returns the table, which matches a fresh ngspice operating point of the table's own width to four significant digits at every corner, when the instance line gives the sizes as numbers (`doc/lut.md`, section 6). A size given as a .param expression takes another model bin at every grid length from 0.5 um up, which moves ss and ff points by up to 3 %, so every netlist that the design code writes must carry its sizes as numbers. Between bias points at a grid length it matched fresh runs within 2.2 % on the current and 0.4 % on gm/ID at the points of `tests/test_lut_interpolation.py`. Midway between the lengths of 1 and 2 um it was off by up to 7.7 % on the current, so the OTA is sized at the grid's own lengths (`doc/lut.md`, section 6, and `doc/misses.md`).

The terminal currents matched fresh runs within 0.01 % on every terminal at the review's nfet point and within 0.43 % at a pfet point, both with the table's own diffusion. The junction currents of a 3.75 um finger matched within 0.1 % up to 0.45 V. The finger's drain and source currents were 41 % high at an input-device point at fs_0c, because its channel current per um lies 41 % under the 10 um table's in the model's narrower width bin. The bulk current was right there to 0.012 % (`doc/lut.md`, section 6).

## 5. Tests

The Rust tests (`tests/sizing.rs`, `tests/lut_cli.rs` and the module tests) run on small tables in `tests/cases/lut/`, written for the tests from an EKV formula. They check that every grid node comes back exactly and a midpoint on each axis lies between its neighbours, at their geometric mean for the two currents and their mean for the rest, that every edge is answered and 1 mV past it refused, that a gate length under 0.35 um is refused, that the worst-corner search follows the values when the two extremes are swapped between two corners in both orders and for both senses, that a missing table and garbled ones (a truncated row, a non-number, a missing key, a repeated, missing or out-of-order point) fail with the file named, that each inverse query gives back its target within 1e-9 and refuses one off the grid, and that `tiles lut` prints a good query and refuses a bad axis, an off-grid value, a missing file and a garbled one with status 2.

The junction and terminal code is tested on two small junction tables in `tests/cases/lut/`, written for the tests from an ideal diode formula, in `tests/terminal.rs`, `tests/lut_cli.rs` and the module tests. They check the logarithmic step between rows of one sign and the linear step beside zero bias and across a change of sign, that the junction current of a diffusion follows the formula, that the terminal currents of both devices obey their sign conventions and add up, with a forward and a reverse drain junction, that the junction edge is answered and 1 mV past it refused, on the drain side, that a mismatched device or corner, a table without junction axes and a bad width, area or perimeter are refused, that a missing junction table and garbled ones (a truncated row, a missing key, a non-number, a repeated, out-of-order or missing bias, an uneven step) fail with the file named, and that `tiles junction` and `tiles terminal` print good queries and refuse bad ones with status 2. `committed_junction_tables_hold_the_planned_grid` loads the 22 junction tables of `lut/` and checks their corners, dw and grid, and that the area and perimeter densities are positive and rise with forward bias.
