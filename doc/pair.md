# Common-Centroid Pair

## 1. Design

The pair holds two matched MOS devices, A and B, in one diffusion row with a shared source. Fingers are grouped in twos around a shared drain column, and the groups alternate between the devices, so the row reads D, A, BB, AA, BB, ..., A, D from left to right (D is a dummy). A has a single finger at each end of the row. Both devices then have the same centroid for any even finger count, and every source column lies between one A finger and one B finger.

The dummy at each end has its gate and both diffusions on `DA`, so it carries no current and LVS drops it as a shorted device. Its diffusion continues the row, so the end fingers see the same poly pitch and diffusion as the inner ones.

The gates of A are joined by a poly bar below the row and the gates of B by a bar above it. Each bar is strapped in local interconnect to a metal 1 pad beyond the end of the row. Every diffusion column has a metal 1 strip. Source strips run down to a metal 2 track (`S`), and drain strips run up to one of two metal 2 tracks (`DA`, `DB`). An optional closed tap ring (p+ for NMOS, n+ in an n-well for PMOS), contacted to metal 1, is the body port `B`. A pair drawn without its ring keeps `B` in its subcircuit and is tapped by the well around it.

The pair has the ports below, in the order of its subcircuit.

| Port | Direction | Metal | Description |
|---|---|---|---|
| `DA` | output | met2 | drain of A and both dummies |
| `DB` | output | met2 | drain of B |
| `GA` | input | met1 | gate of A |
| `GB` | input | met1 | gate of B |
| `S` | inout | met2 | shared source |
| `B` | bias | met1 | body, on the tap ring |

A description gives the device (`nfet_01v8_lvt` or `pfet_01v8_lvt`), the finger width `w` and length `l` in micrometres, the finger count of each device and the ring. The builder refuses a length off the 5 nm grid, a gate shorter than 0.35 um (poly.1b), a finger narrower than 0.42 um (difftap.2), and a finger count that is zero, odd or over 400.

## 2. Source Balance

The first arrangement drawn was the usual ABBA of source-drain-source units, in which the two end source columns carry one finger and the inner ones carry two. With the extracted source resistance of about 100 Ohm per column, B's sources sat higher than A's by half a finger's IR drop. On an earlier, smaller `pair_s` (nfet, W = 1 um, L = 0.5 um, 4 fingers) the pair bench read 48.5 uV at the OTA's density and 482 uV at ten times that (`signoff sim signoff/primitives.toml pair --corner tt_27c`, on a tree that was not committed), against the 100 uV limit. The arrangement of section 1 removes that term, because each source column then carries exactly one A and one B current.

What is left is the drain side. The end columns of A carry one finger where the inner drain columns carry two, so A's drain voltage differs by a few uV, and this reaches VGS only through the output conductance.

The dummies put their junction and gate capacitance on `DA` alone, a few fF at these sizes, which `DB` does not carry. This imbalance does not show in a DC bench. It is noted here for the OTA, where `DA` and `DB` are the stage outputs.

## 3. Systematic Offset

The bench `benches/pair.sp` diode-connects each half of each extracted pair and feeds both halves the same current. It prints the absolute difference of the gate voltages (`{s,m,l}_dvgs_uv`) at the highest current density the OTA may use and at ten times that, and the signed difference (`{s,m,l}_delta_uv`, VGS(A) minus VGS(B), or VSG for the PMOS pair) at the OTA's density. The OTA's density is taken as 1 uA per um of gate width, which the gm/ID sizing must not exceed. The pending row `unbuilt:sizing:gmid` carries that bound.

The cells are extracted with `parasitics = "rc"`. The values below are the two printed values of each figure, from `signoff run signoff/primitives.toml` and `signoff sim signoff/primitives.toml pair --corner C` at commit e28c977.

| Figure | tt_27c | ss_0c | ff_85c | Limit |
|---|---|---|---|---|
| `s_dvgs_uv`, 1x and 10x | 0.37, 3.87 | 0.37, 3.79 | 0.37, 4.08 | 100 |
| `m_dvgs_uv`, 1x and 10x | 0.54, 6.42 | 0.54, 6.15 | 0.55, 7.14 | 100 |
| `l_dvgs_uv`, 1x and 10x | 0.60, 6.65 | 0.53, 6.10 | 1.01, 9.74 | 100 |

The honest values are small but well above the point where a missing unit prefix would be suspected, so the bench has no `as_printed` list.

Over 40 mismatch samples at tt_27c, the sigma of the signed difference was 1.58 mV (`pair_s`, 20 um2 per device), 1.43 mV (`pair_m`, 40 um2) and 1.27 mV (`pair_l`, 80 um2), against the 2 mV stretch row, in the same run.

## 4. Bench Checks

The pytest file `tests/test_pair_bench.py` runs the bench in ngspice on the schematic netlists with a DC source of known value in series with one gate. The bench must read that value less the share that the output conductance takes back (about one per cent). The cases are listed below.

| Case | Planted | Expected reading |
|---|---|---|
| Matched pairs | none | under 0.05 uV at both densities |
| Just past the limit | 103 uV in A of `pair_s` and of `pair_l` | above 100 uV, at most 103 uV |
| Just under the limit | 99 uV in A of `pair_m` | under 100 uV |
| Sense | 50 uV in A, then in B | +48.5 to +50 uV, then -50 to -48.5 uV |
| Missing cell | `pair_m` left out | ngspice error and no `m_dvgs_uv` line |

The gate voltage of `pair_s` at 1 uA/um reads 549.8 mV at tt_27c. A hand estimate for W/L = 20/1 at 20 uA, with a threshold near 0.45 V and an inversion coefficient near 2, gives about 0.53 V.
