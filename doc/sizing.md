# Sizing Library

The sizing library in `src/sizing/` reads the gm/ID tables of `lut/` (described in `doc/lut.md`) and answers the bias questions of the OTA's design from them. It never extrapolates. A question that leaves the swept grid is an error that names the axis and the range the grid covers.

## 1. Queries

`Library::load(folder)` reads every `.lut` file of a folder, and `library.table(device, corner)` returns one table. A bias point is a `Point` of named axis values in any order, so an axis is never taken by position, and every axis of the table must be given exactly once. The queries are listed in the table below.

| Query | Answer |
|---|---|
| `table.at(point)`, `table.value(name, point)` | every value, or one value, at the point |
| `table.current_density(point)`, `table.gm_id(point)` | id_per_w (A/um) and gm/ID (1/V) |
| `table.vgs_for_current_density(target, fixed)`, `table.vgs_for_gm_id(target, fixed)` | gate voltage (vsg on a pfet table) at the other axes |
| `table.vsb_for_current_density(target, fixed)` | source-bulk voltage at l_um, vgs and vds (nfet tables only) |
| `worst_corner(figures, Worse::Larger or Worse::Smaller)` | corner and value of the worst figure; on a tie the corner listed first |

Interpolation is multilinear over the cell around the point, on the logarithm for the current density and the junction current and linear for every other value. The junction current grows about sevenfold over one 50 mV step of forward bulk bias, and a linear step read it 17 % above a fresh run of a 10 um device at tt_27c with the bulk at 0.337 V (L = 2 um), where the logarithmic step reads it 0.4 % low. A grid node returns the stored number. An inverse query samples the grid nodes of the swept axis and bisects, down to 1e-12 V, inside the bracketing interval at the highest voltage, because that is the branch where gm/ID falls as the channel inverts.

`tiles lut TABLE AXIS=VALUE ...` prints one `name = value` line per table value, with seven significant digits. For example, `tiles lut lut/nfet_01v8_lvt_ss_0c.lut l_um=1 vgs=0.325 vds=0.3 vsb=-0.125` prints the seven values of that point.

## 2. Errors

The reader refuses a table with a missing or repeated header key, a header that does not match its file name, a row of the wrong length, a non-number, a non-positive id_per_w or ijun_per_w, or a repeated, missing or out-of-order grid point. Each message names the file, and the line where there is one. A gate length under 0.35 um is refused before any grid check. A point more than 1e-9 V (or um) outside an axis is refused, and so is a target that the grid does not reach, whose message gives the range that it does reach. The command exits with status 2 and one line of text on any error.

## 3. Accuracy

At a grid node the library returns the table, which matches a fresh ngspice operating point of the table's own width to four significant digits at every corner, when the instance line gives the sizes as numbers (`doc/lut.md`, section 5). A size given as a .param expression takes another model bin at every grid length from 0.5 um up, which moves ss and ff points by up to 3 %, so every netlist that the design code writes must carry its sizes as numbers. Between bias points at a grid length it matched fresh runs within 2.2 % on the current and 0.4 % on gm/ID at the points of `tests/test_lut_interpolation.py`. Midway between the lengths of 1 and 2 um it was off by up to 7.7 % on the current, so the OTA is sized at the grid's own lengths (`doc/lut.md`, section 5, and `doc/misses.md`).

## 4. Tests

The Rust tests (`tests/sizing.rs`, `tests/lut_cli.rs` and the module tests) run on small tables in `tests/cases/lut/`, written for the tests from an EKV formula. They check that every grid node comes back exactly and a midpoint on each axis lies between its neighbours, at their geometric mean for the two currents and their mean for the rest, that every edge is answered and 1 mV past it refused, that a gate length under 0.35 um is refused, that the worst-corner search follows the values when the two extremes are swapped between two corners in both orders and for both senses, that a missing table and garbled ones (a truncated row, a non-number, a missing key, a repeated, missing or out-of-order point) fail with the file named, that each inverse query gives back its target within 1e-9 and refuses one off the grid, and that `tiles lut` prints a good query and refuses a bad axis, an off-grid value, a missing file and a garbled one with status 2.
