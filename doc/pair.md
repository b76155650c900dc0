# Common-Centroid Pair

## 1. Design

The pair holds two matched MOS devices, A and B, in one diffusion row with a shared source. Fingers are grouped in twos around a shared drain column, and the groups alternate between the devices, so the row reads D, A, BB, AA, BB, ..., A, D from left to right (D is a dummy). A has a single finger at each end of the row. Both devices then have the same centroid for any even finger count, and every source column lies between one A finger and one B finger.

The dummy at each end shares its inner diffusion with the end finger of A, which is a drain of A, and its outer diffusion is tied to `DA` as well. Its gate is tied to `S`. The dummy therefore has no drain-source voltage and carries no current at any gate or body bias, and neither drain carries a dummy gate. Its diffusion continues the row, so the end fingers see the same poly pitch and diffusion as the inner ones. Because the gate is not on the shorted net, LVS matches the dummies as devices rather than dropping them, so any netlist that uses the pair must carry them, as its subcircuit does.

The gates of A are joined by a poly bar below the row and the gates of B by a bar above it. Each bar is strapped in local interconnect to a metal 1 pad beyond the end of the row. Every diffusion column has a metal 1 strip. Source strips run down to a metal 2 track (`S`), and drain strips, the two outer end columns among them, run up to one of two metal 2 tracks (`DA`, `DB`). Each dummy gate has a poly contact below the row, strapped in local interconnect under the end column to a metal 1 drop beyond the row, which runs down to the `S` track. An optional closed tap ring (p+ for NMOS, n+ in an n-well for PMOS), contacted to metal 1, is the body port `B`. A pair drawn without its ring keeps `B` in its subcircuit and is tapped by the well around it.

The pair has the ports below, in the order of its subcircuit.

| Port | Direction | Metal | Description |
|---|---|---|---|
| `DA` | output | met2 | drain of A, and both diffusions of both dummies |
| `DB` | output | met2 | drain of B |
| `GA` | input | met1 | gate of A |
| `GB` | input | met1 | gate of B |
| `S` | inout | met2 | shared source, and the gates of both dummies |
| `B` | bias | met1 | body, on the tap ring |

A description gives the device (`nfet_01v8_lvt` or `pfet_01v8_lvt`), the finger width `w` and length `l` in micrometres, the finger count of each device and the ring. The builder refuses a length off the 5 nm grid, a gate shorter than 0.35 um (poly.1b), a finger narrower than 0.42 um (difftap.2), and a finger count that is zero, odd or over 400.

## 2. Source Balance

The first arrangement drawn was the usual ABBA of source-drain-source units, in which the two end source columns carry one finger and the inner ones carry two. With the extracted source resistance of about 100 Ohm per column, B's sources sat higher than A's by half a finger's IR drop. On an earlier, smaller `pair_s` (nfet, W = 1 um, L = 0.5 um, 4 fingers) the pair bench read 48.5 uV at the OTA's density and 482 uV at ten times that (`signoff sim signoff/primitives.toml pair --corner tt_27c`, on a tree that was not committed), against the 100 uV limit. The arrangement of section 1 removes that term, because each source column then carries exactly one A and one B current.

What is left is the drain side. The end columns of A carry one finger where the inner drain columns carry two, so A's drain voltage differs by a few uV, and this reaches VGS only through the output conductance.

## 3. Systematic Offset

The bench `benches/pair.sp` diode-connects each half of each extracted pair and feeds both halves the same current. It prints the absolute difference of the gate voltages (`{s,m,l}_dvgs_uv`) at the highest current density the OTA may use and at ten times that, and the signed difference (`{s,m,l}_delta_uv`, VGS(A) minus VGS(B), or VSG for the PMOS pair) at the OTA's density. The OTA's density is taken as 1 uA per um of gate width, which the gm/ID sizing must not exceed. The pending row `unbuilt:sizing:gmid` carries that bound.

The cells are extracted with `parasitics = "rc"`. The values below are the two printed values of each figure, from `signoff sim signoff/primitives.toml pair --corner C` at commit cdc28d8.

| Figure | tt_27c | ss_0c | ff_85c | Limit |
|---|---|---|---|---|
| `s_dvgs_uv`, 1x and 10x | 0.36, 3.83 | 0.36, 3.74 | 0.37, 4.03 | 100 |
| `m_dvgs_uv`, 1x and 10x | 0.53, 6.31 | 0.53, 6.04 | 0.54, 7.01 | 100 |
| `l_dvgs_uv`, 1x and 10x | 0.60, 6.60 | 0.53, 6.06 | 1.00, 9.67 | 100 |

The honest values are small but well above the point where a missing unit prefix would be suspected, so the bench has no `as_printed` list.

The sigma of the signed difference, against the 2 mV stretch row, is given below for 40 samples at tt_27c (the row's run) and for 300 samples, both at commit cdc28d8 (`signoff sim signoff/primitives.toml pair --corner tt_27c --samples 300`). The 40-sample figures moved from 1.58, 1.43 and 1.27 mV at commit 5957b48, because each change of the dummy ties reordered the devices of the extracted netlist, and the fixed draws then fell on other devices. A 40-sample sigma has a standard error of about 11 %.

| Cell | Area per device | 40 samples | 300 samples | Hand value from the kit's Vt mismatch |
|---|---|---|---|---|
| `pair_s`, nfet_01v8_lvt | 20 um2 | 1.89 mV | 1.77 mV | 1.73 mV |
| `pair_m`, nfet_01v8_lvt | 40 um2 | 1.32 mV | 1.26 mV | 1.22 mV |
| `pair_l`, pfet_01v8_lvt | 80 um2 | 1.21 mV | 1.30 mV | 1.72 mV |

The hand value takes the card's sw_mm_vth0 (5.456 mV um for the nfet, 10.89 mV um for the pfet) over the square root of one finger's area, divides by the square root of the finger count and multiplies by the square root of 2 for the difference. It leaves out current-factor mismatch. The nfet pairs agree within 4 %. The pfet pair reads 25 % below the hand value, which this note does not explain. A single pfet_01v8_lvt of 5/2 at 1 uA gave a VSG sigma of 3.14 mV over 200 instances in ngspice, against 3.44 mV from the same card value.

## 4. Dummy Ties

Three ties of the dummies were drawn and measured. The first put the gate and both diffusions on `DA`, which loaded `DA` with the dummies' gates. The second, asked for by the review of step 1, tied the gate and the outer diffusion to `S`. That dummy is an off device from `DA` to `S`, and its leakage flows into `DA` alone. A review of that change showed the leakage in the use that the OTA makes of a pfet pair, as the load M1 and M4 with the body on the gates, where the forward-biased body lowers the dummy's threshold. The third tie, now drawn, keeps both diffusions on `DA` and the gate on `S`.

The table below compares the three. The drain capacitance is `{m,l}_dcap_ff` at tt_27c on the extracted cells. The leakage figure is `l_dvgs_uv` at 1x and ff_85c. The load figure is the relative current difference of the schematic `pair_l` with its gates and body on one node, its source at 0.6 V, its drains at 0.3 V and 1 uA in side B, at fs 85 C (`load_imbalance` in `tests/test_pair_bench.py`, with the dummy lines of the subcircuit edited for the first two ties).

| Tie | Commit | `m_dcap_ff` | `l_dcap_ff` | `l_dvgs_uv`, ff_85c | Load imbalance, fs 85 C | LVS |
|---|---|---|---|---|---|---|
| gate and both diffusions on `DA` | 5957b48 | 39.58 fF | 46.62 fF | 1.01 uV | 0.00007 % | drops the dummies |
| gate and outer diffusion on `S` | a3a72a7 | 7.05 fF | 4.76 fF | 17.42 uV | 2.6 % | matches them |
| gate on `S`, both diffusions on `DA` | cdc28d8 | 14.43 fF | 9.94 fF | 1.00 uV | 0.00007 % | matches them |

An imbalance of 2.6 % at the load's 0.025 uA/um is about 1.3 mV of offset, far past the 100 uV row. With the body on the source, the second tie reached the row at about 0.07 uA/um at ff_85c (an ngspice sweep of the schematic `pair_l` at commit a3a72a7 read 16.5, 74 and 126 uV at 1, 0.1 and 0.05 uA/um). The third tie costs one more gate overlap and the outer column's junction on `DA` against the second, and still carries less than a third of the first tie's drain capacitance.

## 5. Drain Capacitance

In the OTA, `DA` and `DB` are the stage outputs X1 and X2, so a capacitance that only one of them carries unbalances the two halves at high frequency. The bench drives both drains of a third copy of each pair from equal AC sources at 1 MHz, with the gates and drains at mid supply (0.3 V), the source on its rail and the body on the source. Because both drains move together, the capacitance between them carries no current, and each source sees its drain's capacitance to every held node. The bench prints the signed difference as `{s,m,l}_dcap_ff`, `DA` minus `DB`, which no row judges.

The table below gives the figure before the dummies were tied off (commit 5957b48) and with the tie now drawn (commit cdc28d8), from `signoff sim signoff/primitives.toml pair --corner C` on the extracted cells.

| Figure | tt_27c before | tt_27c after | ss_0c before | ss_0c after | ff_85c before | ff_85c after |
|---|---|---|---|---|---|---|
| `s_dcap_ff` | 11.46 | 6.79 | 11.93 | 6.96 | 10.99 | 6.96 |
| `m_dcap_ff` | 39.58 | 14.43 | 40.70 | 14.54 | 38.57 | 15.83 |
| `l_dcap_ff` | 46.62 | 9.94 | 49.02 | 10.24 | 44.03 | 9.82 |

The before figures are well below the 170 fF that two full gate areas of `pair_l` would give at 8.5 fF/um2, because the dummies' gates sat at the drain voltage, so their channels were off and only the depletion capacitance to the body was left.

What remains has three parts. The row A BB AA BB A gives A one drain column more than B (f/2 + 1 against f/2 for f fingers per device). Each dummy puts two diffusions, with their gate overlaps, and the outer end column on `DA`. The `DA` wiring is longer, because its metal 2 track spans the end columns.

The `pair_m` figure at tt_27c was compared with a hand calculation from the drawn geometry and the kit's nfet_01v8_lvt model card, with the junctions reverse biased by 0.3 V. `DA` has three inner drain columns of 5 um by 0.28 um and two outer columns of 5 um by 0.285 um, and `DB` two inner columns. `DA` has eight gate edges of 5 um on its diffusions (four of A, four of the dummies) and `DB` four. The wiring term is the sum of the extracted capacitors on `DA` less those on `DB`, leaving out the capacitance between the two.

| Part | Drawn quantity, `DA` less `DB` | Unit value | Capacitance |
|---|---|---|---|
| Bottom junction | 4.25 um2 | CJS 1.21 fF/um2, at 0.3 V 1.05 fF/um2 | 4.46 fF |
| Gate-edge junction | 20 um | CJSWGS 0.180 fF/um, at 0.3 V 0.139 fF/um | 2.78 fF |
| Field-edge junction | 11.7 um | CJSWS 0.032 fF/um | 0.38 fF |
| Overlap of the dummies' four diffusion edges | 20 um | CGDO 0.239, CF 0.010 and CGDL at -0.3 V 0.010 fF/um | 5.18 fF |
| Wiring | extracted netlist | | 3.48 fF |
| Sum | | | 16.28 fF |

The bench reads 14.43 fF, 1.85 fF less. Magic's extraction gives the second diffusion of each dummy, which lies on the same net as its first, no area and no perimeter (`as=0 ps=0` in `signoff extract signoff/primitives.toml pair_m`). That leaves 2.13 um2 and 5.85 um of field edge out of the extracted netlist, 2.42 fF, so the hand value on the extracted areas is 13.86 fF. The rest, 0.57 fF, is the dummies' own intrinsic capacitance, which an ngspice run of one nfet_01v8_lvt 5/2 with drain and source at 0.3 V and gate and body at 0 V puts at 0.28 fF per dummy above its overlap and gate-edge terms. A factor of 2 in any part, or a swapped sign, would show. The test `test_dummy_drain_capacitance_against_hand_value` repeats the sum on the schematic pair at every CI run, where the netlist carries the drawn junction of every finger, the dummies' second diffusions included. The missing junction area is listed in `doc/misses.md`.

## 6. Bench Checks

The pytest file `tests/test_pair_bench.py` runs the bench in ngspice on the schematic netlists with a DC source of known value in series with one gate, a capacitor of known value on one drain, or a current of known value into one drain. The bench must read the planted offset less the share that the output conductance takes back (about one per cent). The cases are listed below.

| Case | Planted | Expected reading |
|---|---|---|
| Matched pairs | none | under 0.05 uV at both densities |
| Just past the limit | 103 uV in A of `pair_s` and of `pair_l` | above 100 uV, at most 103 uV |
| Just under the limit | 99 uV in A of `pair_m` | under 100 uV |
| Sense | 50 uV in A, then in B, of `pair_s` and `pair_l` | +48.5 to +50 uV, then -50 to -48.5 uV, equal magnitudes within 0.1 uV |
| Drain capacitance sense | 20 fF on `DA`, then on `DB`, of `pair_m` and `pair_l` | `dcap_ff` moves by +20 fF, then -20 fF, within 1 fF |
| Drain capacitance by hand | none | `m_dcap_ff` on the schematic within 15 % of the overlap and gate-edge junction of four dummy diffusions and the drawn junction of both dummies, 12.80 fF (the schematic reads 13.37 fF, the rest being the dummies' intrinsic capacitance) |
| Load with the body on the gates | none, `pair_l` at ff and fs 85 C, 1 uA in side B | current difference under 0.01 % |
| Load imbalance sense | 0.12 nA into `DA`, then into `DB`, at ff 85 C | +0.012 %, then -0.012 %, within 5 %, and past the 0.01 % bound |
| Missing cell | `pair_m` left out | ngspice error, and no `m_dvgs_uv` or `m_dcap_ff` line |
| Garbled load deck | `pair_l` without its `.ends` | ngspice error, and the load measurement fails |

The gate voltage of `pair_s` at 1 uA/um reads 549.8 mV at tt_27c. A hand estimate for W/L = 20/1 at 20 uA, with a threshold near 0.45 V and an inversion coefficient near 2, gives about 0.53 V.
