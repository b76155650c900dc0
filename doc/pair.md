# Common-Centroid Pair

## 1. Design

The pair holds two matched MOS devices, A and B, in one diffusion row with a shared source. Fingers are grouped in twos around a shared drain column, and the groups alternate between the devices, so the row reads D, A, BB, AA, BB, ..., A, D from left to right (D is a dummy). A has a single finger at each end of the row. Both devices then have the same centroid for any even finger count, and every source column lies between one A finger and one B finger.

The dummy at each end shares its inner diffusion with the end finger of A, which is a drain of A. Its gate and its outer diffusion are tied to `S`, so it is an off device from `DA` to `S`, and neither drain carries a dummy gate. Its diffusion continues the row, so the end fingers see the same poly pitch and diffusion as the inner ones. The subcircuit lists both dummies with those nets, and LVS matches them as devices.

The gates of A are joined by a poly bar below the row and the gates of B by a bar above it. Each bar is strapped in local interconnect to a metal 1 pad beyond the end of the row. Every diffusion column has a metal 1 strip. Source strips, the two outer end columns among them, run down to a metal 2 track (`S`), and drain strips run up to one of two metal 2 tracks (`DA`, `DB`). An optional closed tap ring (p+ for NMOS, n+ in an n-well for PMOS), contacted to metal 1, is the body port `B`. A pair drawn without its ring keeps `B` in its subcircuit and is tapped by the well around it.

The pair has the ports below, in the order of its subcircuit.

| Port | Direction | Metal | Description |
|---|---|---|---|
| `DA` | output | met2 | drain of A, and the inner diffusion of both dummies |
| `DB` | output | met2 | drain of B |
| `GA` | input | met1 | gate of A |
| `GB` | input | met1 | gate of B |
| `S` | inout | met2 | shared source, gate and outer diffusion of both dummies |
| `B` | bias | met1 | body, on the tap ring |

A description gives the device (`nfet_01v8_lvt` or `pfet_01v8_lvt`), the finger width `w` and length `l` in micrometres, the finger count of each device and the ring. The builder refuses a length off the 5 nm grid, a gate shorter than 0.35 um (poly.1b), a finger narrower than 0.42 um (difftap.2), and a finger count that is zero, odd or over 400.

## 2. Source Balance

The first arrangement drawn was the usual ABBA of source-drain-source units, in which the two end source columns carry one finger and the inner ones carry two. With the extracted source resistance of about 100 Ohm per column, B's sources sat higher than A's by half a finger's IR drop. On an earlier, smaller `pair_s` (nfet, W = 1 um, L = 0.5 um, 4 fingers) the pair bench read 48.5 uV at the OTA's density and 482 uV at ten times that (`signoff sim signoff/primitives.toml pair --corner tt_27c`, on a tree that was not committed), against the 100 uV limit. The arrangement of section 1 removes that term, because each source column then carries exactly one A and one B current.

What is left is the drain side. The end columns of A carry one finger where the inner drain columns carry two, so A's drain voltage differs by a few uV, and this reaches VGS only through the output conductance.

## 3. Systematic Offset

The bench `benches/pair.sp` diode-connects each half of each extracted pair and feeds both halves the same current. It prints the absolute difference of the gate voltages (`{s,m,l}_dvgs_uv`) at the highest current density the OTA may use and at ten times that, and the signed difference (`{s,m,l}_delta_uv`, VGS(A) minus VGS(B), or VSG for the PMOS pair) at the OTA's density. The OTA's density is taken as 1 uA per um of gate width, which the gm/ID sizing must not exceed. The pending row `unbuilt:sizing:gmid` carries that bound.

The cells are extracted with `parasitics = "rc"`. The values below are the two printed values of each figure, from `signoff sim signoff/primitives.toml pair --corner C` at commit a3a72a7.

| Figure | tt_27c | ss_0c | ff_85c | Limit |
|---|---|---|---|---|
| `s_dvgs_uv`, 1x and 10x | 0.31, 3.27 | 0.31, 3.19 | 0.57, 3.51 | 100 |
| `m_dvgs_uv`, 1x and 10x | 0.50, 5.93 | 0.49, 5.67 | 0.90, 6.71 | 100 |
| `l_dvgs_uv`, 1x and 10x | 0.61, 6.14 | 0.48, 5.62 | 17.42, 13.08 | 100 |

The honest values are small but well above the point where a missing unit prefix would be suspected, so the bench has no `as_printed` list.

The off dummies leak from `S` into `DA`, which shifts A's share of the bench current. At ff_85c the two pfet dummies of `pair_l` leak 3.9 nA, which at a gm of 247 uS is 15.7 uV (an ngspice operating point of one 5/2 dummy at the drain voltage of A, at commit a3a72a7). That accounts for the rise of `l_dvgs_uv` at 1x from 1.01 uV, when the dummies were shorted to `DA` (commit 5957b48), to 17.42 uV, and it comes with a negative sign, because A then carries less current. At tt_27c the same estimate gives 0.059 uV, and the schematic bench reads 0.061 uV. The term grows as the current density falls (126 uV at 0.05 uA/um in the schematic), so it is listed in `doc/misses.md`.

Over 40 mismatch samples at tt_27c, the sigma of the signed difference was 1.58 mV (`pair_s`, 20 um2 per device), 1.43 mV (`pair_m`, 40 um2) and 1.27 mV (`pair_l`, 80 um2), against the 2 mV stretch row, in the same runs.

## 4. Drain Capacitance

In the OTA, `DA` and `DB` are the stage outputs X1 and X2, so a capacitance that only one of them carries unbalances the two halves at high frequency. The bench drives both drains of a third copy of each pair from equal AC sources at 1 MHz, with the gates and drains at mid supply (0.3 V), the source on its rail and the body on the source. Because both drains move together, the capacitance between them carries no current, and each source sees its drain's capacitance to every held node. The bench prints the signed difference as `{s,m,l}_dcap_ff`, `DA` minus `DB`, which no row judges.

The table below gives the figure before the dummies were tied off (dummies' gates and both diffusions on `DA`, commit 5957b48) and after (commit a3a72a7), from `signoff sim signoff/primitives.toml pair --corner C` on the extracted cells.

| Figure | tt_27c before | tt_27c after | ss_0c before | ss_0c after | ff_85c before | ff_85c after |
|---|---|---|---|---|---|---|
| `s_dcap_ff` | 11.46 | 3.40 | 11.93 | 3.55 | 10.99 | 3.23 |
| `m_dcap_ff` | 39.58 | 7.05 | 40.70 | 7.35 | 38.57 | 6.75 |
| `l_dcap_ff` | 46.62 | 4.76 | 49.02 | 4.91 | 44.03 | 4.59 |

The before figures are well below the 170 fF that two full gate areas of `pair_l` would give at 8.5 fF/um2, because the dummies' gates sat at the drain voltage, so their channels were off and only the depletion capacitance to the body was left.

What remains after the change has three parts. The row A BB AA BB A gives A one drain column more than B (f/2 + 1 against f/2 for f fingers per device). Each off dummy adds its gate overlap on the `DA` side. The `DA` wiring is longer, because its metal 2 track spans the end drains of A.

The `pair_m` figure at tt_27c was compared with a hand calculation from the drawn geometry and the kit's nfet_01v8_lvt model card, with the junctions reverse biased by 0.3 V. The extra drain column is 5 um by 0.28 um, read from Magic's extraction as two half columns of 0.7 um2. The wiring term is the sum of the extracted capacitors on `DA` less those on `DB`, leaving out the capacitance between the two.

| Part | Drawn quantity | Unit value | Capacitance |
|---|---|---|---|
| Bottom junction of the extra column | 1.4 um2 | CJS 1.21 fF/um2, at 0.3 V 1.05 fF/um2 | 1.47 fF |
| Gate-edge junction of the extra column | 10 um | CJSWGS 0.180 fF/um, at 0.3 V 0.139 fF/um | 1.39 fF |
| Field-edge junction of the extra column | 0.56 um | CJSWS 0.032 fF/um | 0.02 fF |
| Overlap of the two off dummies on `DA` | 10 um | CGDO 0.239 fF/um and CF 0.010 fF/um | 2.49 fF |
| Wiring, `DA` less `DB` | extracted netlist | | 1.66 fF |
| Sum | | | 7.03 fF |

The bench reads 7.05 fF. The bias-dependent overlap term CGDL can add up to 0.23 fF more. A factor of 2 in any part, or the sign of the difference, would show. The test `test_dummy_drain_capacitance_against_hand_value` repeats the dummy part of this sum on the schematic pair at every CI run.

## 5. Bench Checks

The pytest file `tests/test_pair_bench.py` runs the bench in ngspice on the schematic netlists with a DC source of known value in series with one gate, or a capacitor of known value on one drain. The bench must read the planted offset less the share that the output conductance takes back (about one per cent). The cases are listed below.

| Case | Planted | Expected reading |
|---|---|---|
| Matched pairs | none | under 0.05 uV at both densities; `pair_l` reads 0.061 uV and is a listed miss |
| Just past the limit | 103 uV in A of `pair_s` and of `pair_l` | above 100 uV, at most 103 uV |
| Just under the limit | 99 uV in A of `pair_m` | under 100 uV |
| Sense | 50 uV in A, then in B | +48.5 to +50 uV, then -50 to -48.5 uV, equal magnitudes within 0.1 uV; the magnitudes of `pair_l` differ by its own 0.06 uV twice, a listed miss |
| Sense about the pair's own offset | 50 uV in A, then in B, of `pair_s` and `pair_l` | the shift from the matched reading is +48.5 to +50 uV, then -50 to -48.5 uV, equal within 0.1 uV |
| Drain capacitance sense | 20 fF on `DA`, then on `DB`, of `pair_m` and `pair_l` | `dcap_ff` moves by +20 fF, then -20 fF, within 1 fF |
| Drain capacitance by hand | none | `m_dcap_ff` within 10 % of two dummies' overlap and gate-edge junction, 3.88 fF |
| Missing cell | `pair_m` left out | ngspice error, and no `m_dvgs_uv` or `m_dcap_ff` line |

The gate voltage of `pair_s` at 1 uA/um reads 549.8 mV at tt_27c. A hand estimate for W/L = 20/1 at 20 uA, with a threshold near 0.45 V and an inversion coefficient near 2, gives about 0.53 V.
