# Primitive Library Datasheet

The primitive library holds six primitives at three sizes each, eighteen cells in all, described in `cells/primitives.toml` and built by `tiles primitives`. Every cell has a GDS, a SPICE subcircuit in the kit's model names and a LEF abstract. Each MOS finger of a subcircuit carries the junction area and perimeter that the layout draws for it: half of every inner diffusion column (0.28 um wide) and the whole of an end column (0.285 um) with its outer edge, the perimeter counting the gate edge as the kit's model expects. These are the values Magic extracts, except where Magic gives a second diffusion of the same net no area. LVS leaves them out of the comparison. The library is signed off by `signoff run signoff/primitives.toml`, which ended in the line below at commit 135a5f5.

    SIGNOFF PASS primitives: 7 passed; not applicable: rebuilt, goals

DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and netgen), LEF and extraction with resistance and capacitance passed for all eighteen cells in that run, and the planted fault `tub_without_dnw` was caught. Density and antenna rules were not run, because no cell is a finished tile.

The builder records every licon and mcon it draws in a contact group: a diffusion column, one side of a tap ring, a poly contact, a resistor head or an mcon pad. The Rust test `tests/contacts.rs` reads each written GDS back and requires every group to hold exactly the count drawn and every contact to lie in exactly one group, which fails a contact lost or added between the builder and the file although DRC, LVS and extraction pass it. The test does not check that a column holds as many contacts as the rules allow, only that the file holds what the builder drew, and a builder that draws too few contacts passes it.

## 1. Cells

The cells are listed in the table below. The cell size is the LEF size and the area is the layout area, both as that run reported them. Each primitive's own note gives its structure, ports and bench.

| Cell | Contents | Cell size | Area |
|---|---|---|---|
| `pair_s` | nfet_01v8_lvt pair, 8 fingers of 2.5 um by 1 um each, p+ ring | 26.25 by 6.795 um | 178.37 um2 |
| `pair_m` | nfet_01v8_lvt pair, 4 fingers of 5 um by 2 um each, p+ ring | 26.01 by 9.295 um | 241.76 um2 |
| `pair_l` | pfet_01v8_lvt pair, 8 fingers of 5 um by 2 um each, n-well and n+ ring | 44.36 by 9.405 um | 417.21 um2 |
| `mirror_s` | nfet_01v8_lvt mirror 1:1, fingers of 2 um by 1 um, p+ ring | 15.75 by 7.265 um | 114.42 um2 |
| `mirror_m` | pfet_01v8_lvt mirror 1:2, fingers of 2 um by 1 um, n-well and n+ ring | 20.98 by 7.375 um | 154.73 um2 |
| `mirror_l` | nfet_01v8_lvt mirror 1:4, fingers of 2 um by 2 um, deep-n-well tub | 55.98 by 10.135 um | 567.36 um2 |
| `resistors_s` | res_xhigh_po 1:1, 0.35 um strips of 10 um, 2 and 2 strips | 5.64 by 16.465 um | 92.86 um2 |
| `resistors_m` | res_xhigh_po 1:2, 0.69 um strips of 8 um, 4 and 2 strips | 8.78 by 14.58 um | 128.01 um2 |
| `resistors_l` | res_xhigh_po 1:4, 1.41 um strips of 5 um, 16 and 4 strips | 37.22 by 11.98 um | 445.90 um2 |
| `mim_s` | cap_mim_m3_1 1:1, 5 um units, core of 2 by 2 and a dummy ring | 31.08 by 24.72 um | 768.30 um2 |
| `mim_m` | cap_mim_m3_1 1:2, 7 um units, core of 3 by 2 and a dummy ring | 47.85 by 32.72 um | 1565.70 um2 |
| `mim_l` | cap_mim_m3_1 1:4, 8 um units, core of 5 by 2 and a dummy ring | 72.39 by 36.72 um | 2658.20 um2 |
| `guard_ring_s` | p+ ring of 2.025 by 2.175 um inside, nfet_01v8_lvt of 1 um by 0.5 um | 2.855 by 3.005 um | 8.58 um2 |
| `guard_ring_m` | n+ ring in n-well, 8 by 6 um inside, pfet_01v8_lvt of 2 um by 1 um | 8.94 by 6.94 um | 62.04 um2 |
| `guard_ring_l` | p+ ring of 20 by 12 um inside, nfet_01v8_lvt of 4 um by 2 um | 20.83 by 12.83 um | 267.25 um2 |
| `tub_s` | deep-n-well tub, 1 hole of 2.865 by 3.015 um | 5.725 by 5.875 um | 33.63 um2 |
| `tub_m` | deep-n-well tub, 2 holes of 8 by 6 um | 19.86 by 8.86 um | 175.96 um2 |
| `tub_l` | deep-n-well tub, 3 holes of 12 by 8 um | 40.86 by 10.86 um | 443.74 um2 |

The pair is described in `doc/pair.md`, the mirror in `doc/mirror.md`, the resistor pair in `doc/resistors.md`, the MiM pair in `doc/mim.md`, and the guard ring and the tub in `doc/wells.md`.

## 2. Measured Figures

Each matched primitive has one bench, run on the extracted netlists at tt_27c, ss_0c and ff_85c. The table below gives the worst value of each row over the corners and runs of that sign-off, with the corner where it fell. The pair and the mirror were run at 1 uA per um of gate width, the highest density the OTA may use, and at ten times that.

| Row | Figure | Worst value | Corner | Limit |
|---|---|---|---|---|
| `pair_s` | systematic offset | 4.03 uV | ff_85c | at most 100 uV |
| `pair_m` | systematic offset | 7.01 uV | ff_85c | at most 100 uV |
| `pair_l` | systematic offset | 9.67 uV | ff_85c | at most 100 uV |
| `mirror_s` | ratio error | 0.0042 % | ss_0c | at most 1 % |
| `mirror_m` | ratio error | 0.0029 % | ff_85c | at most 1 % |
| `mirror_l` | ratio error | 0.0057 % | ss_0c | at most 1 % |
| `resistors_s` | ratio error | 0.00023 % | ff_85c | at most 0.5 % |
| `resistors_m` | ratio error | 0.0081 % | ff_85c | at most 0.5 % |
| `resistors_l` | ratio error | 0.0147 % | ss_0c | at most 0.5 % |
| `mim_s` | ratio error | 0.00021 % | ff_85c | at most 1 % |
| `mim_m` | ratio error | 0.056 % | ff_85c | at most 1 % |
| `mim_l` | ratio error | 0.075 % | ff_85c | at most 1 % |

The pair's stretch rows, the sigma of the offset over 40 mismatch samples at tt_27c, were met in the same run. They are given in the table below.

| Row | Sigma | Limit |
|---|---|---|
| `pair_s_sigma` | 1892 uV | at most 2000 uV |
| `pair_m_sigma` | 1323 uV | at most 2000 uV |
| `pair_l_sigma` | 1209 uV | at most 2000 uV |

The values of the passives at tt_27c are listed below, as the benches printed them on the extracted netlists.

| Cell | A | B |
|---|---|---|
| `resistors_s` | 147.16 kohm | 147.16 kohm |
| `resistors_m` | 101.05 kohm | 50.52 kohm |
| `resistors_l` | 119.34 kohm | 29.84 kohm |
| `mim_s` | 108.21 fF | 108.21 fF |
| `mim_m` | 414.42 fF | 207.31 fF |
| `mim_l` | 1074.78 fF | 268.87 fF |

## 3. Not Covered

The guard ring and the tub have no bench. They are judged by DRC, LVS and LEF, and the tub's isolation by the LVS of its holes' separate body ports. Mismatch is sampled for the pair only. The mirror, the resistor pair and the MiM pair have systematic rows alone, although the kit models mismatch for all three. The corners sf and fs were not run, because the primitives' specification names only tt_27c, ss_0c and ff_85c.
