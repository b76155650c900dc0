# gm/ID Lookup Tables

The lookup tables hold the small-signal figures of nfet_01v8_lvt and pfet_01v8_lvt per unit of width over a grid of bias and gate length, one plain-text file per device and corner in `lut/`. The sizing code in `src/sizing/` interpolates them. Every table is swept in ngspice at a reference width of 10 um with nf = 1, in the model's width bin from 7 um up where the OTA's devices lie, on the sky130A models of `sky130.lib.spice`, and every value at a grid point is the simulator's at that bias to four significant digits.

The current of a gm/ID table is the channel current. Beside each gm/ID table lies a junction table of the same device and corner, which holds the current of a drain or source junction per unit of drawn area, perimeter and gate edge. The sizing code adds the junction currents of the drawn diffusion to the channel current to give the current of each terminal (section 3).

## 1. Devices and Grid

The 22 tables are listed below. The nfet at tt_27c is the only one with a full drain axis, and the other nfet corners carry three drain voltages. The pfet has its n-well on its gate, as in the OTA's bulk-driven loads, so its bulk is not an axis.

| Table | Corners | Axes, outermost first | Rows | Size |
|---|---|---|---|---|
| `nfet_01v8_lvt_tt_27c` | tt_27c | l_um, vgs, vds, vsb | 10 140 | 732 484 bytes |
| `nfet_01v8_lvt_{corner}` | tt_0c tt_85c ss_0c ss_85c ff_0c ff_85c sf_0c sf_85c fs_0c fs_85c | l_um, vgs, vds, vsb | 2 535 each | 181 516 to 182 008 bytes each |
| `pfet_01v8_lvt_{corner}` | all eleven | l_um, vsg, vsd | 780 each | 52 386 to 53 544 bytes each |

The axis values are given in the table below. A negative vsb is the bulk forward-biased above the source, down to -0.55 V. The pfet axes are magnitudes.

| Axis | Values | Count |
|---|---|---|
| l_um | 0.35, 0.5, 1, 2, 4 | 5 |
| vgs (nfet), vsg (pfet) | 0 to 0.6 V in 50 mV steps | 13 |
| vds (nfet tt_27c), vsd (pfet) | 0.05 to 0.6 V in 50 mV steps | 12 |
| vds (nfet, other corners) | 0.1, 0.3, 0.5 V | 3 |
| vsb (nfet) | -0.55 to 0.05 V in 50 mV steps | 13 |

The 22 gm/ID tables hold 44 070 rows and 3 130 007 bytes. With the 22 junction tables of section 3 (113 954 bytes) the folder holds 3 243 961 bytes of tables, against a limit of 4 000 000 bytes.

## 2. Values

Each row holds the seven values below, after the axis values. They are computed from the ngspice device quantities of the BSIM4 instance `m.<inst>.msky130_fd_pr__{n,p}fet_01v8_lvt`.

| Value | Unit | From ngspice | Note |
|---|---|---|---|
| id_per_w | A/um | \|id\| / 10 | channel current, always positive, not a terminal current (below) |
| gm_id | 1/V | gm / \|id\| | |
| gds_id | 1/V | gds / \|id\| | |
| gmb_id | 1/V | gmbs / \|id\| | |
| cgg_per_w | F/um | cgg / 10 | |
| vth | V | vth | on the vsg scale for the pfet, signed |
| ijun_per_w | A/um | \|ibs + ibd\| / 10 | both junctions of the bulk terminal, for the table's own diffusion only |

The pfet threshold is stored as ngspice reports it, which is positive for a normal enhancement device. With the bulk on the gate it falls as vsg rises and passes through zero at fs_85c (from vsg 0.2 V at L 0.35 um and 0.45 V at L 1 um) and at ff_85c (from 0.4 V and 0.6 V), down to -0.154 V. A magnitude would fold back there, so the sign is kept and linear interpolation stays correct.

The junction diodes of the model carry gmin in parallel. At the default of 1e-12 S that term alone passes 0.5 pA at 0.5 V of reverse bias, more than the junction, so both decks set gmin to 1e-15 S. The tables' ijun_per_w is then the junction current to within about 1e-16 A/um.

The drain terminal carries the channel current less the current of the drain junction, and the source terminal the channel current plus that of the source junction. The two differ from id_per_w wherever a junction is forward-biased, which happens when the bulk is forward-biased and the drain voltage is low, and for the pfet, whose n-well sits on its gate, at any vsg. At sf_85c, L 2 um, vgs 0.15 V, vds 0.1 V and vsb -0.45 V the drain junction is forward-biased by 0.35 V. The drain terminal then carries 5.14 nA/um against the stored 7.95 nA/um, 35 % less, and the source terminal 42.5 nA/um. The figures were printed by the command below, and a fresh operating point agrees with them within 0.01 % (section 6).

```
tiles terminal lut/nfet_01v8_lvt_sf_85c.lut lut/nfet_01v8_lvt_sf_85c.jun \
    w=10 ad=2.9 pd=20.58 as=2.9 ps=20.58 l_um=2 vgs=0.15 vds=0.1 vsb=-0.45
```

ijun_per_w is the junction current of the table's own diffusion, which no drawn device has. The design code therefore takes the terminal currents from the sizing library's `terminal_currents`, which scales the junction tables to the drawn width and diffusion (`doc/sizing.md`, section 2).

## 3. Junction Tables

A junction table holds the current densities of the drain and source junctions of one device at one corner, as a function of the forward bias vj across the junction. A diffusion of area as and perimeter ps (gate edge included, as the kit's models count it with perMod = 1) on a device W wide carries the current below, positive when forward.

```
I = j_area as + j_perimeter (ps - W + dw) + j_gate (W - dw)
```

The model's junction ends dw short of the drawn gate edge. dw is twice the model's dwc, which gives 0.052 um for the nfet and 0 for the pfet at every corner. The forward bias of each junction follows from the gm/ID table's axes, as the table below gives it.

| Device | vj of the drain | vj of the source | Junction |
|---|---|---|---|
| nfet | -vsb - vds | -vsb | bulk above the n+ diffusion |
| pfet, n-well on gate | vsg - vsd | vsg | p+ diffusion above the n-well |

The axis vj runs from -0.65 to 0.6 V in 10 mV steps (126 rows). It covers every junction bias of the gm/ID tables, from the nfet drain at vds 0.6 V and vsb 0.05 V up to the pfet source at vsg 0.6 V. The values of a row are listed below.

| Value | Unit | Part of the diffusion |
|---|---|---|
| j_area | A/um2 | area |
| j_perimeter | A/um | perimeter away from the gate, ps - W + dw |
| j_gate | A/um | gate edge, W - dw |

The sweep deck places four diffusions on one junction bias, with plain numbers for their sizes. Three are at W = 10 um (as 2.9 um2 and ps 20.58 um, as 5.8 um2 and ps 20.58 um, as 2.9 um2 and ps 30.58 um), and one is at W = 20 um (as 2.9 um2 and ps 20.58 um). Once dw is known, the three of one width give the three densities, and the fourth gives dw, fitted at every bias from 0.1 to 0.25 V and rounded to the nm. Above about 0.3 V at 85 C the model's 50 ohm body resistors bend the four currents unequally, and a fit there would read dw as 0.057 um at 0.4 V. The gmin term of every junction is taken out of the sweep, so the tables hold the junctions alone.

The models leave the gate-edge density (jswgs) unset, so j_gate holds what the table's own diffusion carries beyond its area and perimeter. Up to a forward bias of 0.45 V it is under 1e-4 of j_perimeter at 0 C and 27 C. At 85 C it grows with the bend of the body resistors, to 1.4e-3 of j_perimeter at 0.45 V and 1.7e-2 at 0.55 V (nfet). The corners leave the junctions unchanged, so the five tables of one device at one temperature hold the same rows. The densities at a forward bias of 0.45 V are given in the table below, as `tiles junction lut/{device}_{corner}.jun vj=0.45` prints them.

| Table | j_area | j_perimeter | j_gate |
|---|---|---|---|
| nfet tt_27c | 1.330e-9 A/um2 | 2.901e-10 A/um | 9.485e-15 A/um |
| nfet fs_85c | 6.616e-8 A/um2 | 1.444e-8 A/um | 1.969e-11 A/um |
| pfet tt_27c | 5.162e-12 A/um2 | 3.477e-11 A/um | 4.583e-17 A/um |
| pfet fs_85c | 3.181e-10 A/um2 | 2.142e-9 A/um | 1.459e-13 A/um |

The ratio of j_perimeter to j_area is 6.7 um for the pfet and 0.22 um for the nfet, so the pfet's junction current flows mostly through the perimeter.

## 4. File Format

A table is ASCII text. Header lines start with `#`, each holding a key and its value. The first line names the file, its generator and the command, and the keys device, corner, process, temp_c, width_um, axes, values and units are always present. Then follows one row per grid point, whitespace-separated, axes first in the order of `axes` and values in the order of `values`. Every combination of axis values appears exactly once, sorted with the last axis fastest. Axis values are exact to the mV (the length to the nm) and values carry four significant digits. The header of the nfet table at tt_27c reads as follows.

```
# nfet_01v8_lvt_tt_27c.lut   gm/ID table, generated by lut/sweep.py from lut/nfet_01v8_lvt.sp; command: make lut
# device    nfet_01v8_lvt
# corner    tt_27c
# process   tt
# temp_c    27
# width_um  10
# diffusion as = ad = 0.29 um x W, ps = pd = 2 (W + 0.29) um
# simulator ngspice-45, nf = 1, gmin = 1e-15 S
# axes      l_um vgs vds vsb
# values    id_per_w gm_id gds_id gmb_id cgg_per_w vth ijun_per_w
# units     um V V V A/um 1/V 1/V 1/V F/um V A/um
```

The pfet tables add a `bulk` line and name their axes `l_um vsg vsd`.

A junction table has the same form with the keys device, corner, process, temp_c, dw_um, axes, values and units, one axis vj and the three values of section 3. The header of the nfet junction table at tt_27c reads as follows.

```
# nfet_01v8_lvt_tt_27c.jun   junction table, generated by lut/junction.py from lut/nfet_01v8_lvt_junction.sp; command: make lut
# device    nfet_01v8_lvt
# corner    tt_27c
# process   tt
# temp_c    27
# junction  n+ diffusion in the p-well, vj = bulk less diffusion
# current   j_area as + j_perimeter (ps - W + dw) + j_gate (W - dw), gmin excluded
# dw_um     0.052
# separated from W 10 as 2.9 ps 20.58, W 10 as 5.8 ps 20.58, W 10 as 2.9 ps 30.58, W 20 as 2.9 ps 20.58 (um, um2)
# simulator ngspice-45, nf = 1, gmin = 1e-15 S
# axes      vj
# values    j_area j_perimeter j_gate
# units     V A/um2 A/um A/um
```

## 5. Generation

The tables are made by `make lut`, which is not part of CI. It runs `lut/sweep.py` under `taskset -c 2-5`, and the script runs the deck of every table in its own folder under `build/lut/`, at most four ngspice runs at once and each on one thread (`set num_threads=1` in the folder's `.spiceinit`). The folder's `run.spi` holds the kit section, the temperature and the drain grid, and the deck (`lut/nfet_01v8_lvt.sp` or `lut/pfet_01v8_lvt.sp`) places one device per gate length on common bias sources. The nfet deck loops over vsb in its control section and runs a nested DC sweep of vgs and vds at each value, the pfet deck one nested sweep of vsg and vsd. The device quantities are saved as vectors and written with `wrdata`. The script then checks the ngspice log for error lines, reads the sweep, checks that the grid is complete and free of repeats, sorts it and writes the table.

The script refuses a run whose log holds an error line, a sweep file with a short row, a non-number or a missing vector, a bias off the mV grid, a zero drain current and a pfet threshold at or below zero at vsg = 0 (another sign rule). A table is written only when its run passes every check.

`make lut` then runs `lut/junction.py`, which runs the junction deck of every device and corner (`lut/nfet_01v8_lvt_junction.sp` or `lut/pfet_01v8_lvt_junction.sp`) in the same way. The deck holds the gate, drain and source of its four devices on ground, so that no channel current flows, and sweeps the junction bias. The script reads the four devices' sizes from the deck's instance lines and refuses a deck without three diffusions of one width and one of another, a source current unlike the drain current of the same device, a missing vector or bias, and a dw that spreads by more than 2 nm over its fitting range.

`make lut` took 28.5 s, 34.7 s and 34.9 s in three runs on the four cores 2 to 5 with a reference width of 5 um, and 45 s on cores 0 to 3 for the first tables at 10 um. The gm/ID tables with sizes written as numbers took 24 s on cores 2 to 5 at commit 217c56e. With the junction tables, `make lut LUT_CORES=4,5 LUT_JOBS=2` took 114 s on two cores, 52 s of it for the junction tables. That run wrote the 22 gm/ID tables byte for byte as committed, and a second run of `lut/junction.py` wrote the 22 junction tables byte for byte again.

## 6. Checks

The checks below are in `tests/test_lut.py` and run in about 45 s with twelve ngspice runs. The table points at tt_27c are compared with a fresh operating point of devices 20, 10 and 5 um wide, drawn with the same diffusion rule, in one deck. The results are given in the table below.

| Device and bias | Width | id_per_w table, fresh | Error | gm_id table, fresh | Error | Limits | Result |
|---|---|---|---|---|---|---|---|
| nfet, L 1 um, vgs 0.35, vds 0.3, vsb -0.2 V | 20 um | 33.74, 34.11 nA/um | -1.08 % | 24.92, 24.91 /V | +0.04 % | 1 %, 2 % | fails on id, listed miss |
| pfet, L 0.5 um, vsg 0.45, vsd 0.3 V | 20 um | 1.318, 1.310 uA/um | +0.61 % | 9.293, 9.277 /V | +0.17 % | 1 %, 2 % | passes |
| nfet, as above | 5 um | 33.74, 34.19 nA/um | -1.32 % | 24.92, 24.99 /V | -0.28 % | 1 %, 2 % | fails on id, listed miss |
| pfet, as above | 5 um | 1.318, 1.363 uA/um | -3.30 % | 9.293, 8.752 /V | +6.18 % | 1 %, 2 % | fails on both, listed miss |
| nfet, as above | 10 um | equal to four digits | | equal | | 0.1 %, 0.1 % | passes |
| pfet, as above | 10 um | equal to four digits | | equal | | 0.1 %, 0.1 % | passes |

One grid node of every corner's table is compared with a fresh operating point of the table's own device, for both devices: the nfet at L 1 um, vgs 0.45, vds 0.5 and vsb -0.35 V, and the pfet at L 0.5 um, vsg 0.35 and vsd 0.45 V. Current, gm/ID, gds/ID and gmb/ID must agree within 0.1 %, and all 44 values agree within 0.041 %. Both nodes lie on an edge between two of the kit's length bins, as do the grid lengths 0.5, 1, 2 and 4 um. ngspice takes the bin that starts at such a length when the instance line gives the size as a number, and the bin that ends there when the width or length is a .param expression. At tt, sf and fs the two bins agree within 0.04 %, but the ss and ff corner shifts are set per bin and differ at the edges. The first tables were swept with the width as an expression, and the review of step 5 found their ss and ff points off by -0.56 % (nfet, ss_0c, at the node above) and by -2.94 % and +0.41 % (pfet, ss_0c and ff_85c). The decks now write every size as a number, as the project's netlists and Magic's extraction do, and the new check fails on the first tables at all four ss and ff corners.

The error is the table's value less the fresh one, relative to the fresh one. The 10 um cases show that the table reproduces the simulator, so the other differences are the model's own width dependence. The sky130 models are binned in width, and `showmod` places W = 5 um in the bin from 5 to 7 um and W = 10 and 20 um in the bin from 7 um up, for both devices at these lengths. A width sweep at the same bias, run once outside the tests, read pfet gm/ID of 8.75, 9.07, 9.31, 9.30, 9.29 and 9.28 /V at W = 5, 6, 7, 8, 10 and 20 um. The tables were first swept at 5 um, where the 10 um device failed by 1.33 % (nfet current) and by 3.35 % and 5.82 % (pfet current and gm/ID). They were then moved to 10 um, in the bin of the OTA's devices, and the 5 um device in the other bin stays in the tests as a miss. Within the bin, the nfet current per width still moves by 1.1 % from 10 to 20 um.

The interpolation is checked in `tests/test_lut_interpolation.py` through `tiles lut`, against fresh operating points at 10 um. Midway on every axis (nfet at ss_0c, L 1.5 um, vgs 0.325, vds 0.2, vsb -0.125 V; pfet at ff_85c, L 1.5 um, vsg 0.425, vsd 0.275 V) the current is off by -7.7 % and +6.0 % against a limit of 5 %, and gm/ID by -0.7 % and +1.0 % against 3 %. Both cases are listed misses. At L = 1 um with the bias axes midway the errors are -2.1 % and -1.3 % on the current and -0.3 % and +0.3 % on gm/ID, so most of the error comes from the length axis. Between 1 and 2 um the current per width of these devices changes little and not monotonically, as the bias range note also shows for the stage 2 cross-coupled device (section 7 there), and a linear step in length does not follow it. Sizing at the grid's own lengths avoids it.

Deep in weak inversion the table is compared with the hand value 1/(n kT/q). For the nfet at tt_27c, L 1 um, vds 0.3 V and vsb 0, the slope of ln(id_per_w) from vgs 0.05 V to 0.15 V gives n = 1.285 (kT/q = 25.86 mV). The hand gm/ID is then 30.09 /V and the table gives 30.10 /V at vgs 0.1 V, within the 10 % limit.

A test also holds the total size of the gm/ID and junction tables under 4 000 000 bytes, counts 22 of each and checks that the first line of every table names its generator and the command. The tables are read by the sizing library itself. Its Rust test `committed_tables_hold_the_planned_grid` loads `lut/` and checks each table's process, temperature, width, value names and axis grids, and a positive gate capacitance at every node. The library's reader refuses a truncated row, a non-number, a missing key and a repeated, missing or out-of-order point (`doc/sizing.md`), and the table values of the checks above are read through `tiles lut`. A table written by `lut/sweep.py` is read back the same way. The parsing, grid, sign and log checks of `lut/sweep.py` have cases of their own on synthetic sweeps.

The junction tables and the terminal currents are checked in `tests/test_junction.py`, which runs in about 40 s with eight ngspice runs. A 3.75 um finger on a column shared by two fingers (as = 0.525 um2, ps = 4.03 um), a geometry that took no part in the separation, is predicted from the densities and compared with the junction current of a fresh device, gmin taken out. The results are given in the table below, against a limit of 2 %.

| Device | Corner | vj 0.3 V | vj 0.45 V |
|---|---|---|---|
| nfet | ss_0c | -0.002 % | +0.022 % |
| nfet | ff_85c | +0.015 % | +0.098 % |
| pfet | ss_0c | +0.003 % | +0.007 % |
| pfet | ff_85c | +0.001 % | +0.048 % |

The terminal currents of `tiles terminal` are compared with a fresh operating point at the three points of the table below, each current per um of width and against a limit of 2 %. The input device M9 of the bias range note is taken at its `VBN` of fs_0c and 4 um, drawn as one 3.75 um finger with the shared-column diffusion above on both sides.

| Point | Diffusion | Drain, library and fresh | Source, library and fresh | Bulk, library and fresh | Result |
|---|---|---|---|---|---|
| nfet sf_85c, L 2 um, vgs 0.15, vds 0.1, vsb -0.45 V | table's, W 10 um | 5.135, 5.135 nA/um (+0.003 %) | 42.51, 42.51 nA/um (+0.009 %) | 37.38, 37.37 nA/um (+0.010 %) | passes |
| pfet fs_85c, L 1 um, vsg 0.45, vsd 0.1 V | table's, W 10 um | 1.052, 1.052 uA/um (-0.005 %) | 1.054, 1.054 uA/um (-0.004 %) | 2.578, 2.567 nA/um (+0.43 %) | passes |
| nfet fs_0c, L 4 um, vgs 0.3, vds 0.3, vsb -0.5 V | 3.75 um finger | 20.54, 14.56 nA/um (+41 %) | 20.65, 14.67 nA/um (+41 %) | 0.1054, 0.1054 nA/um (+0.012 %) | drain and source fail, listed misses |

The bulk currents agree at every point, so the junction part is right at the finger too. The finger's drain and source fail because the channel current per um of a 3.75 um device, in another width bin of the model, is 41 % below the 10 um table's at this weak-inversion bias. The pfet's bulk current is 0.43 % high because the model places each junction behind the diffusion's series resistance (rsh nrs, 21 ohm here), and the 10.5 uA of the channel lowers the source junction's forward bias by about 0.2 mV.

The edges of the junction axis are answered and 1 mV past each is refused, and a terminal query at vsb 0.05 V and vds 0.6 V puts the nfet drain junction on the lower edge. A missing junction table, a truncated row, a missing key, a missing point and a non-number are refused with exit status 2. The generator's separation, width fit and refusals have cases of their own on synthetic sweeps.

## 7. Device Data

The figures of this section and of the pfet threshold in section 2 were read from the first tables, swept at 5 um, and were not read again at 10 um.

At forward bulk bias the junction current of the nfet grows with temperature far faster than its channel current. At vsb = -0.55 V, L 1 um and vds 0.3 V it is 14 nA/um at 27 C and 0.43 uA/um at 85 C, the same at every process corner because the corners leave the junction unchanged. At 85 C it is twice the channel current at vgs 0.3 V (tt) and three times it at ss, and up to 22 times it at vgs 0.2 V (ss). At 0 C it is 1.8 nA/um.

The pfet with its bulk on its gate forward-biases its source junction by vsg. At vsg 0.6 V and L 1 um the junction current is 2.8 nA/um at 27 C and 87 nA/um at 85 C, 0.1 % and 3 % of the channel current. Its threshold falls from 0.444 V at vsg = 0 to 0.195 V at vsg = 0.6 V at tt_27c, and at 85 C it nears or passes zero (section 2).

## 8. Not Checked

The gate capacitance comes from the DC sweep and was compared with an operating point at one bias only, during set-up, and not with an AC measurement. Widths in other bins than the one from 7 um up and nf above 1 are not covered by these tables. The junction tables were checked at forward biases up to 0.45 V. Above that at 85 C the body resistors bend the current of a large diffusion, which the linear form of section 3 does not follow, and a diffusion whose drawn perimeter is shorter than its width (as Magic extracts for the second diffusion of a shared net) is refused by the sizing library.
