# OTA Design Note

The OTA is a 0.6 V two-stage pseudo-differential amplifier with bulk-biased lvt NMOS and bulk-on-gate lvt PMOS, after the thesis "Design and TCAD Simulation of a ULV/P OTA" (sections Topology and Ultra-Low-Voltage Design Technique). The cell `ota` holds the core `ota_core` and the bias cell `ota_bias`, which servoes the three NMOS bulk rails `VBN`, `VL` and `VNR` from one reference current. Both are sized by `src/ota/design.rs` from the gm/ID and junction tables of `lut/` and written by `tiles ota --out build`, whose output is committed as `views/ota.spice`. The matched groups are instances of the primitives' own subcircuits, written from the same descriptions that will draw them.

Every figure in this note comes from commit 2ff51df, except where a figure names another. The design figures were printed by `build/target/release/tiles ota --out build`. The operating points and the check's figures come from `python3 benches/opcheck/opcheck.py OUT --netlist plain` and `--netlist tc` (section 6), the same corners as `signoff run signoff/ota.toml`, and the mismatch figures from `signoff sim signoff/ota.toml op --corner tt_27c --schematic --samples 40`, all on the schematic netlist.

## 1. Ports

The ports of `ota` are listed in the table below.

| Port | Direction | Function |
|---|---|---|
| `VDD` | power | 0.6 V supply |
| `VSS` | ground | ground and p-substrate |
| `INP`, `INN` | input | non-inverting and inverting inputs |
| `OUT` | output | stage 2 output that follows `INP` |
| `EN` | input | enable, high is on |
| `IREF` | input | reference current into the bias cell, 0.11 uA |
| `VBN`, `VNR`, `VL` | output | bulk rails of the input and correction NMOS, the stage 1 cross-coupled pair and the level shift |

## 2. Circuit

Stage 1 has the input pair M9 and M10 (gates at `INP` and `INN`, bulks at `VBN`) with the PMOS loads M1 and M4, whose gates and n-well sit at VX. R1 and R2 run from X1 and X2 to VX and hold the common-mode level of the loads. M6 sinks current from VX, with its gate at VCM and its bulk at `VL`, and the PMOS source MS feeds VX, so that VX can sit above or below X. M7 and M8 sense the input common mode into the PMOS diode M5, which M2 and M3 mirror into X1 and X2 to cancel half of the input pair's current. The cross-coupled pair M11 and M12, with its bulks at `VNR`, adds a negative conductance at X1 and X2.

Stage 2 turns X1 and X2 into the single-ended `OUT` through a PMOS mirror. Its input pair M9S and M10S (gates at X1 and X2, bulks at `VBN`) drives `OUT` and Y2, and the PMOS mirror M4S (the diode at Y2) and M1S (into `OUT`) loads it, both with their n-well on Y2. The cross-coupled pair M11S (drain `OUT`, gate X1, bulk Y2) and M12S (drain Y2, gate X2, bulk `OUT`) returns a negative conductance at `OUT` through the mirror. Stage 2 has no correction, resistor feedback or level shift of its own, because the loop around the OTA sets the level of `OUT` and the mirror rejects X's common mode. Rc and Cc in series run from `OUT` to X1, and an equal Rc and Cc from X2 to `VSS`, so both stage 1 outputs see the same load and the whole of gm9 drives Cc.

The bias cell holds the three servo loops.

| Rail | Replica | How it is held |
|---|---|---|
| `VBN` | one 10 um finger of M9, gate at VCM | its bulk is tied to its drain, which takes 0.22 uA from a PMOS source |
| `VNR` | twelve fingers of M11's width, gate at VCM | their bulk is tied to their drain, which takes one PMOS source finger's 0.11 uA |
| `VL` | stage 1's half circuit: M9, M1, R1, M2 with M7 and half of M5, M11 gated by its own X, half of M6 and of MS | a 10 um M9 finger with its gate at the replica's X drives `VL` from its drain against a 0.22 uA source, so the replica's X settles where that finger carries the unit density, at VCM |

VCM is taken from a divider of two matched res_xhigh_po strings from `VDD`, whose foot is switched by `EN`. `IREF` enters an NMOS diode, which is mirrored into the PMOS diode that sets PB, the gate and n-well of every PMOS source. The enable logic is an inverter from `EN` to ENB, a PMOS header from `VDD` to the internal supply VDDA (eight fingers of 10/0.35 um, n-well on `VDD`), and NMOS pull-downs on every high-impedance node of the core and the bias cell. With `EN` low, `IREF` still flows to `VSS` through its diode. No path through R1, R2 or Rc remains. With `EN` high the switches add no current: with the header replaced by a short and the pull-downs removed, the `op` bench's quiescent current was 0.03 to 1.67 % higher at the eleven corners (ss_0c the most), because the header's drop lowers VDDA by a few millivolts (runs outside the tests).

## 3. Design Choices

The input, correction and level-shift NMOS use L = 4 um, 10 um fingers (8.5 um for M6) and 22 nA per um of width. These are the length, finger width and density that keep `VBN` inside 0.05 to 0.55 V with junction and NPN current under 1 % of the drain current at every corner (bias range note, section 9). A 10 um finger is also the tables' own width.

The stage 1 cross-coupled pair sets the design. A pair at the unit density and the finger width of the other NMOS carries as much current as the input pair, and its gm of 10.7 uS is about seventy times the 0.15 uS that the stage's devices give at X, so the stage would latch at every corner. M11 and M12 are therefore small, two fingers of 0.75 um a side at 12.2 nA/um. R1 is then chosen so that their gm is 0.65 of the conductance at X at tt_27c, which gives 1.88 MOhm. R1 also sets how far X's level follows a difference between the level-shift currents of the core and of the replica, and a smaller M11 needs a larger R1. Three earlier choices show the trade, each judged by the 40 mismatch samples at tt_27c:

- Fingers of 0.42 um and a ratio of 0.75 (commit 16fa572): R1 of 10.6 MOhm, X's level spread 60 mV rms and the quiescent current reached 75 uA.
- Fingers of 0.75 um and a ratio of 0.75 (commit 6bce712): R1 of 3.5 MOhm, an offset of 44 mV rms and up to 37 uA.
- In runs outside the tests, 1 um fingers latched stage 1 at fs_0c, and 0.6 um fingers voided one mismatch sample with an ngspice error.
- All three fed the `VNR` replica, one M11 device, from a PMOS source narrower than 3 um, which lies in another width bin of the model. At commit a1c1e04 that source was 1.2 um wide and gave 1.7 times its share of the PMOS diode's current, so M11 ran at 1.7 times its design current and stage 1 was latched at five corners, 1.04 at tt_27c (the design review of step 6 and the operating-point check both found it). The replica is now twelve fingers of M11's width fed by one 10 um PMOS finger, and M11's density was raised from 9 to 12.2 nA/um to keep `VNR` near its window.

The bias range note's rule that every rail keeps junction and NPN current under 1 % of its devices' current cannot hold for such small devices. The operating-point check measures the share on the netlist: 1.48 % at fs_0c and 2.84 % at fs_85c (section 6).

The PMOS loads run near the low end of their density window (5.5 and 7.3 nA/um at L = 4 um, against a window of 4.9 to 25 nA/um), so that their VSG at sf_0c still leaves M6 and M7 their drain voltage. Every PMOS finger is 10 um wide, the tables' own width, because a 4.5 um finger lies in another width bin and carries 32 % more at the same bias. M2 and M3 cancel half of the input pair's current, so the load current is no small difference (design review R24). The correction PMOS use L = 2 um for the VCMC pole (R25).

M6's fingers are 8.5 um, narrower than the PMOS source feeding VX by a factor of 1.18. `VL` then rests above `VBN`, with room below it at sf_85c, where the level shift must sink less than its source gives.

Stage 2 is sized first. At L = 4 um and the unit density the nfet's fT is only 4.1 to 4.8 MHz, so X1 would carry about 0.8 pF per uA of M9S (design review R38). M9S and M10S therefore use L = 2 um with their bulks on the same `VBN`, which halves the gate capacitance per um at about the same current. Their current against M9's, from the tables at the `VBN` that the L = 4 um replica sets, is 1.07 at tt_27c and spreads from 0.95 (fs_0c) to 1.28 (sf_85c). With Cc equal to C_X1, the output pole is gm9S over 2 C_out plus C_X1, and the width is the least that puts it at the UGF target at every corner, eight fingers of 10 um. Cc is then at least C_X1, M9's fingers are the fewest that give the UGF 15 % above its target at the weakest corner (fs_85c), and Cc is raised to take up what the even finger count gives beyond that. Rc puts its zero on the output pole of the Miller loop, gm9S Cc over C_X1 C_out plus Cc (C_X1 + C_out). The mirror uses L = 1 um at the density where its VSG is 0.3 V at tt_27c, so its gate capacitance keeps the mirror's pole well above the UGF. The cross-coupled pair has as many 0.42 um fingers as keep its bulk conductance at 0.4 of the positive conductance at `OUT` at its strongest corner (sf_85c).

## 4. Devices

The devices are listed in the table below, with their design current at tt_27c. Each pair's dummies are left out of the finger count. The replicas of the bias cell repeat these devices or half of them.

| Device | Type | W per finger | L | Fingers | Current | gm/ID | Density | Bulk |
|---|---|---|---|---|---|---|---|---|
| M9, M10 | nfet_01v8_lvt | 10 um | 4 um | 2 each | 0.440 uA | 24.2 /V | 22 nA/um | `VBN` |
| M7, M8 | nfet_01v8_lvt | 10 um | 4 um | 2 each | 0.440 uA | 24.2 /V | 22 nA/um | `VBN` |
| M6 | nfet_01v8_lvt | 8.5 um | 4 um | 2 | 0.374 uA | 24.2 /V | 22 nA/um | `VL` |
| M11, M12 | nfet_01v8_lvt | 0.75 um | 4 um | 2 each | 18.3 nA | 25.5 /V | 12.2 nA/um | `VNR` |
| M1, M4 | pfet_01v8_lvt | 10 um | 4 um | 4 each | 0.220 uA | 18.2 /V | 5.5 nA/um | VX |
| M5 | pfet_01v8_lvt | 10 um | 2 um | 8 | 0.880 uA | 18.4 /V | 11 nA/um | VCMC |
| M2, M3 | pfet_01v8_lvt | 10 um | 2 um | 2 each | 0.220 uA | 18.4 /V | 11 nA/um | VCMC |
| MS | pfet_01v8_lvt | 10 um | 4 um | 4 | 0.440 uA | 16.8 /V | 11 nA/um | PB |
| M9S, M10S | nfet_01v8_lvt | 10 um | 2 um | 8 each | 1.882 uA | 24.8 /V | 23.5 nA/um | `VBN` |
| M1S, M4S | pfet_01v8_lvt | 10 um | 1 um | 8 each | 1.882 uA | 17.6 /V | 23.5 nA/um | Y2 |
| M11S, M12S | nfet_01v8_lvt | 0.42 um | 4 um | 3 each | 19.7 nA | 25.0 /V | 15.7 nA/um | Y2 and `OUT` |

The passives are listed in the table below. The resistances are the kit model's at 25 C, which ngspice keeps at every temperature (design review R32).

| Element | Value | Drawn as |
|---|---|---|
| R1, R2 | 1.883 MOhm each | resistor pair, 2 strips of 0.35 by 127.7 um res_xhigh_po each |
| Rc | 101.1 kOhm each side | resistor pair, 2 strips of 6.88 um each |
| Cc | 1.310 pF each side | MiM pair, two 17.95 um units each, with a ring of dummies |
| VCM divider | 20.0 MOhm each half | resistor pair, 14 strips of 193.7 um each |

## 5. Targets and Predicted Figures

The design code sizes for the binding rows of the specification, with CL = 2 pF. The predicted figures below are those of the tables at tt_27c, with the UGF also at the weakest corner.

| Figure | Target | Predicted |
|---|---|---|
| DC gain at `OUT` | at least 60 dB | 63.9 dB (stage 1 44.6, stage 2 35.3) |
| Unity-gain frequency | at least 1 MHz | 1.29 MHz at tt_27c, 1.15 MHz at fs_85c |
| Output pole | at the UGF target at every corner, with Cc = C_X1 | 1.53 MHz at tt_27c, with C_X1 = 0.93 pF |
| Stage 1 cross-coupled ratio | at most 0.65 at tt_27c | 0.65 |
| Stage 2 cross-coupled ratio | at most 0.5 at its strongest corner | 0.36 at sf_85c |
| Quiescent current | at most 10 uA | 7.93 uA, junction currents included |

The gain and the phase margin are measured by the loop bench of step 7, and the figures above are the design code's only.

## 6. Operating Point

The operating-point check (`benches/opcheck/opcheck.py`, run by pytest `tests/test_opcheck.py`) runs the OTA as in the `op` bench, a unity-gain buffer with `INP` at 0.3 V and 2 pF at `OUT`, with one `.op` at each corner and the kit's resistor and capacitor corners as `signoff` sets them. It reads device figures by name on the schematic netlist, which a judged bench cannot do (design review R28). It fails when a rail leaves 0.05 to 0.55 V, when X's level is more than 20 mV from 0.3 V, when stage 1's ratio of negative to positive conductance exceeds 0.9 at any corner, when stage 2's exceeds 0.5 at its strongest corner, or when a rail's junction and NPN current exceed 1 % of its devices' drain current. It runs the same check on the netlists whose resistors are redrawn for their value at each corner's temperature (`ota_tc0`, `ota_tc27`, `ota_tc85`, design review R32). Stage 1's ratio is gm of M11 over the gds of M9, M1, M2 and M11 on X1 plus 1/R1. Stage 2's is gmb of M11S over the gds of M9S, M1S, M2S and M11S on `OUT` plus 1/R2. The core's current is measured through a 0 V source in front of `ota_core`'s supply, in a wrapper of the check's own.

The table below gives the levels and currents at every corner on the plain netlist. The X and stage 2 levels are given against 0.3 V.

| Corner | `VBN` (V) | `VNR` (V) | `VL` (V) | X level (mV) | Stage 2 level (mV) | I(M2)/I(M9) | I(M1) (nA) | Iq (uA) | Core (uA) | Bias from `VDD` (uA) | `IREF` (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27c | 0.342 | 0.335 | 0.372 | +0.3 | -9.0 | 0.499 | 228.7 | 8.39 | 6.55 | 1.73 | 0.110 |
| tt_0c | 0.412 | 0.403 | 0.456 | -0.5 | -5.0 | 0.491 | 245.4 | 8.09 | 6.28 | 1.70 | 0.110 |
| tt_85c | 0.178 | 0.171 | 0.156 | +1.9 | -20.6 | 0.515 | 185.2 | 8.78 | 6.89 | 1.78 | 0.110 |
| ss_0c | 0.460 | 0.471 | 0.525 | -7.7 | -1.1 | 0.480 | 246.2 | 6.82 | 5.13 | 1.58 | 0.110 |
| ss_85c | 0.226 | 0.249 | 0.257 | +3.2 | -13.0 | 0.503 | 192.7 | 7.80 | 6.10 | 1.58 | 0.110 |
| ff_0c | 0.354 | 0.327 | 0.371 | +0.2 | -11.0 | 0.503 | 216.5 | 8.46 | 6.61 | 1.74 | 0.110 |
| ff_85c | 0.113 | 0.084 | 0.028 | +23.3 | -32.8 | 0.528 | 178.3 | 12.46 | 10.32 | 2.02 | 0.110 |
| sf_0c | 0.319 | 0.297 | 0.400 | -0.8 | +2.6 | 0.468 | 320.1 | 8.29 | 6.45 | 1.73 | 0.110 |
| sf_85c | 0.055 | 0.043 | 0.070 | +1.0 | -10.2 | 0.494 | 248.5 | 8.41 | 6.67 | 1.63 | 0.110 |
| fs_0c | 0.480 | 0.490 | 0.497 | +3.0 | -18.4 | 0.515 | 143.9 | 7.35 | 5.69 | 1.55 | 0.110 |
| fs_85c | 0.260 | 0.289 | 0.061 | +16.9 | -117.1 | 0.564 | 75.0 | 9.16 | 7.09 | 1.96 | 0.110 |

The table below gives the conductances at the stage outputs and the VCMC pole, gm of M5 over the capacitance at VCMC from the `.op` capacitances. The n-well's capacitance to the substrate is not in the model, so the pole is an upper bound.

| Corner | R1 (MOhm) | gm M11 (nS) | g at X1 (nS) | Stage 1 ratio | R2 (MOhm) | gmb M11S (nS) | g at `OUT` (nS) | Stage 2 ratio | gm M5 (uS) | C at VCMC (fF) | VCMC pole (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27c | 1.883 | 429.8 | 681.1 | 0.631 | 3.766 | 18.76 | 837.9 | 0.022 | 15.36 | 409 | 5.98 |
| tt_0c | 1.883 | 425.7 | 685.9 | 0.621 | 3.766 | 11.48 | 837.3 | 0.014 | 15.22 | 405 | 5.98 |
| tt_85c | 1.883 | 421.9 | 670.1 | 0.630 | 3.766 | 39.33 | 829.6 | 0.047 | 15.12 | 422 | 5.71 |
| ss_0c | 2.165 | 321.5 | 603.5 | 0.533 | 4.331 | 4.41 | 675.5 | 0.007 | 13.57 | 446 | 4.84 |
| ss_85c | 2.165 | 376.6 | 585.6 | 0.643 | 4.330 | 22.95 | 731.6 | 0.031 | 12.86 | 439 | 4.66 |
| ff_0c | 1.600 | 468.1 | 783.6 | 0.597 | 3.201 | 23.30 | 921.8 | 0.025 | 16.18 | 374 | 6.88 |
| ff_85c | 1.600 | 730.4 | 781.7 | 0.934 | 3.201 | 93.84 | 1226.1 | 0.077 | 16.45 | 405 | 6.46 |
| sf_0c | 1.883 | 433.2 | 697.6 | 0.621 | 3.766 | 31.13 | 855.3 | 0.036 | 15.02 | 498 | 4.80 |
| sf_85c | 1.883 | 430.2 | 673.2 | 0.639 | 3.766 | 84.00 | 811.5 | 0.104 | 14.33 | 459 | 4.97 |
| fs_0c | 1.883 | 425.8 | 660.7 | 0.644 | 3.766 | 3.92 | 801.5 | 0.005 | 13.49 | 361 | 5.95 |
| fs_85c | 1.883 | 589.1 | 650.3 | 0.906 | 3.765 | 8.07 | 891.0 | 0.009 | 13.24 | 391 | 5.40 |

The table below gives each rail's junction and NPN current over its devices' drain current, in per cent.

| Corner | `VBN` Junction | `VBN` NPN | `VBN` Share | `VNR` Junction | `VNR` NPN | `VNR` Share | `VL` Junction | `VL` NPN | `VL` Share |
|---|---|---|---|---|---|---|---|---|---|
| tt_27c | 0.053 | 0.000 | 0.054 | 0.125 | 0.000 | 0.125 | 0.263 | 0.002 | 0.266 |
| tt_0c | 0.040 | 0.000 | 0.040 | 0.087 | -0.000 | 0.087 | 0.290 | 0.003 | 0.293 |
| tt_85c | 0.066 | 0.001 | 0.067 | 0.162 | 0.001 | 0.164 | 0.106 | 0.001 | 0.107 |
| ss_0c | 0.239 | 0.003 | 0.242 | 0.871 | 0.007 | 0.878 | 2.566 | 0.040 | 2.606 |
| ss_85c | 0.260 | 0.004 | 0.264 | 1.285 | 0.015 | 1.300 | 1.224 | 0.016 | 1.240 |
| ff_0c | 0.006 | -0.000 | 0.005 | 0.010 | -0.000 | 0.010 | 0.020 | -0.000 | 0.020 |
| ff_85c | 0.008 | 0.000 | 0.008 | 0.011 | -0.000 | 0.011 | 0.001 | -0.000 | 0.001 |
| sf_0c | 0.002 | -0.000 | 0.002 | 0.006 | -0.000 | 0.006 | 0.038 | -0.000 | 0.037 |
| sf_85c | 0.001 | -0.000 | 0.001 | 0.002 | -0.000 | 0.002 | 0.008 | -0.000 | 0.008 |
| fs_0c | 0.398 | 0.007 | 0.405 | 1.464 | 0.019 | 1.482 | 1.540 | 0.023 | 1.563 |
| fs_85c | 0.534 | 0.012 | 0.546 | 2.790 | 0.051 | 2.841 | 0.019 | -0.000 | 0.019 |

The check fails in four ways, each a listed miss with its figures:

- `VL` stands at its floor at ff_85c (0.028 V) and nearly at fs_85c (0.061 V). There the loads' VSG is small, VX sits above X, and the level shift must sink less than its PMOS source gives. M6 cannot: its own corner spread already takes the rail's window. X then rises 23 mV, M11 with it, and stage 1's ratio reaches 0.93 at ff_85c and 0.91 at fs_85c. The quiescent current reaches 12.46 uA at ff_85c, the one corner where `quiescent_current/schematic` is missed.
- `VNR` falls to 0.043 V at sf_85c. M11 runs at 12.2 nA/um with 0.75 um fingers. A higher density keeps `VNR` in its window but needs a smaller R1, which takes the level shift further out of its range and the predicted gain under 60 dB (16 nA/um gave 57.7 dB).
- The junction share of `VNR` reaches 2.84 % (fs_85c) and that of `VL` 2.61 % (ss_0c). M11's fingers are narrow, and M6's rows have single end columns at a rail that sits near 0.5 V at the cold corners.
- With the resistors at their 85 C value, R1 falls to 1.38 MOhm at ff_85c, `VL` falls to 0.022 V, X rises 34 mV, stage 1 latches (ratio 1.01 at ff_85c and 1.05 at fs_85c) and the current reaches 14.36 uA.

The three attempts at the quiescent current at ff_85c are recorded in section 3: M6 narrower than its source (commit 16fa572 onward), R1 set through M11's finger and ratio (commits b6e9452 to c8c2e7f), and the mended `VNR` replica with M11 at 12.2 nA/um (commit 2ff51df). The level shift's range is the cause in each. A larger R1 gives it more range but needs a smaller M11, which the `VNR` window does not allow, and a larger level-shift current costs about 1 uA that the current row does not have.

Over 40 mismatch samples at tt_27c, X's level spreads from 0.281 to 0.321 V (11 mV rms) and the quiescent current from 6.47 to 11.8 uA, with 7 samples over 10 uA. The row `quiescent_current_mismatch/schematic` stands in `signoff/pending` with that figure. The offset spreads 1.37 mV rms, inside the 3 mV stretch row.

The `op` bench also runs at 0.2 V and 0.4 V input, where the figures are not judged. At tt_27c the buffer latches at 0.2 V (offset -179 mV, 45.5 uA), and draws 16.8 uA at 0.4 V with X at 0.195 V. The input pair has no tail, so its current follows the input level.

## 7. Design Check

The design check compares each device's current and gm from the tables at its tt_27c bias point with a fresh operating point of the device as drawn, at its own finger width, length and finger count and with its drawn junctions, at every corner (pytest `tests/test_ota_design.py`, 11 ngspice runs). The bound is 5 % on both at every corner. The table below gives the error, table less fresh over fresh, at tt_27c and at the two other corners where it is largest.

| Device | Finger, um | L, um | Fingers | tt_27c id | tt_27c gm | Worst corner | id | gm | Second corner | id | gm |
|---|---|---|---|---|---|---|---|---|---|---|---|
| M9 | 10 | 4 | 2 | -0.01% | -0.02% | ff_0c | +0.02% | +0.04% | tt_0c | -0.04% | -0.03% |
| M7 | 10 | 4 | 2 | -0.01% | -0.02% | ff_0c | +0.02% | +0.04% | tt_0c | -0.04% | -0.03% |
| M6 | 8.5 | 4 | 2 | +0.39% | +0.36% | ss_0c | +0.66% | +0.64% | fs_0c | +0.63% | +0.60% |
| M11 | 0.75 | 4 | 2 | +70.66% | +73.88% | ss_0c | +101.43% | +106.08% | fs_0c | +92.78% | +98.01% |
| M1 | 10 | 4 | 4 | -0.05% | -0.08% | fs_0c | -0.10% | -0.11% | ff_0c | -0.07% | -0.10% |
| M5 | 10 | 2 | 8 | -0.54% | -0.69% | fs_0c | -0.92% | -1.00% | ff_0c | -0.72% | -0.99% |
| M2 | 10 | 2 | 2 | -0.54% | -0.69% | fs_0c | -0.92% | -1.00% | ff_0c | -0.72% | -0.99% |
| MS | 10 | 4 | 4 | -1.89% | -2.54% | ff_0c | -2.41% | -3.00% | fs_0c | -2.59% | -2.29% |
| M9S | 10 | 4 | 8 | -0.01% | -0.02% | ff_0c | +0.02% | +0.04% | tt_0c | -0.04% | -0.03% |
| M1S | 10 | 4 | 12 | -1.35% | -1.84% | ff_0c | -1.76% | -2.26% | fs_0c | -1.98% | -1.84% |
| M2S | 10 | 2 | 8 | -0.54% | -0.69% | fs_0c | -0.92% | -1.00% | ff_0c | -0.72% | -0.99% |
| M11S | 0.42 | 4 | 1 | +111.05% | +112.97% | ss_0c | +201.39% | +203.74% | fs_0c | +171.69% | +175.04% |

Every device with 10 um fingers, whose width is the tables' own, is inside 3 %. MS and M1S sit between grid points on vsg and carry up to 3 % from the interpolation. M11 and M11S, with fingers under 1 um in another width bin of the model, carry about half of the tables' current at the same bias, and up to a third at ss_0c. Both are listed misses. Their currents are still held: the `VNR` replica has M11's own fingers, and M11S is sized at its strongest corner, where the tables overstate it.

## 8. Loop Gain

### 8.1 Figures

The `loop` bench (`benches/loop.sp`) runs the OTA as a unity-gain buffer with `INP` at 0.3 V, 2 pF at `OUT` and `IREF` from its own 0.6 V source, as in the `op` bench. The loop is broken between `OUT` and `INN` by Tian's probe, a 0 V source in series with the loop and a current source into `OUT`. Two AC runs, one with each injection, give the voltage and current loop gains Tv and Ti, which are combined into T = (Tv Ti - 1)/(Tv + Ti + 2), so the loading of `OUT` by `INN` is kept. `gain_db` is |T| at 0.1 Hz in dB with the sign of the real part of T there, so a flipped loop around a latched stage prints a negative gain (design review R2). `ugf_mhz` is the first falling crossing of 0 dB and `pm_deg` is 180 deg plus the continuous phase of T there. The bench then repeats at 0.2 V and 0.4 V input and prints the same figures under their own names, which are not judged. A measure that fails at 0.3 V voids the run. At 0.2 and 0.4 V the buffer can be latched or never reach unity gain, so the UGF and phase margin measures there are listed in the bench's `may_fail`.

The figures at every corner, from `signoff run signoff/ota.toml` on the schematic netlist of this design, are given in the table below. A figure marked none was not measured, because T never falls through 0 dB below 100 MHz.

| Corner | Gain (dB) | UGF (MHz) | PM (deg) | Gain at 0.2 V (dB) | UGF at 0.2 V (MHz) | PM at 0.2 V (deg) | Gain at 0.4 V (dB) | UGF at 0.4 V (MHz) | PM at 0.4 V (deg) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27c | 60.03 | 0.489 | 41.3 | 52.64 | none | none | 46.03 | 0.638 | -62.1 |
| tt_0c | 59.71 | 0.491 | 39.5 | -31.80 | 0.084 | 73.1 | 45.61 | 0.657 | -70.9 |
| tt_85c | 59.62 | 0.467 | 43.4 | 89.14 | none | none | 40.93 | 0.581 | -48.0 |
| ss_0c | 57.41 | 0.393 | 39.2 | -110.86 | none | none | 42.21 | 0.557 | -88.3 |
| ss_85c | 59.52 | 0.376 | 47.9 | -34.15 | 0.088 | 64.2 | 43.84 | 0.526 | -43.8 |
| ff_0c | 58.48 | 0.554 | 33.7 | 124.86 | none | none | 43.36 | 0.711 | -73.0 |
| ff_85c | 74.39 | 0.608 | 47.2 | 38.41 | none | none | 41.37 | 0.666 | -35.1 |
| sf_0c | 59.85 | 0.495 | 39.5 | -34.10 | 0.082 | 74.7 | -13.32 | none | none |
| sf_85c | 59.99 | 0.456 | 43.0 | 52.15 | none | none | 44.72 | 0.614 | -44.4 |
| fs_0c | 59.06 | 0.438 | 37.9 | 105.15 | none | none | 42.31 | 0.588 | -78.6 |
| fs_85c | 56.52 | 0.488 | 48.8 | 85.23 | none | none | 25.05 | 0.521 | 14.2 |

The table below gives the four binding rows of this step at 0.3 V input with the margin of each to its limit, from the same run. A negative margin is a miss.

| Corner | Gain (dB) | Margin (dB) | UGF (MHz) | Margin | PM (deg) | Margin (deg) | Iq (uA) | Margin (uA) |
|---|---|---|---|---|---|---|---|---|
| tt_27c | 60.03 | +0.03 | 0.489 | -51.1 % | 41.3 | -13.7 | 8.39 | +1.61 |
| tt_0c | 59.71 | -0.29 | 0.491 | -50.9 % | 39.5 | -15.5 | 8.09 | +1.91 |
| tt_85c | 59.62 | -0.38 | 0.467 | -53.3 % | 43.4 | -11.6 | 8.78 | +1.22 |
| ss_0c | 57.41 | -2.59 | 0.393 | -60.7 % | 39.2 | -15.8 | 6.82 | +3.18 |
| ss_85c | 59.52 | -0.48 | 0.376 | -62.4 % | 47.9 | -7.1 | 7.80 | +2.20 |
| ff_0c | 58.48 | -1.52 | 0.554 | -44.6 % | 33.7 | -21.3 | 8.46 | +1.54 |
| ff_85c | 74.39 | +14.39 | 0.608 | -39.2 % | 47.2 | -7.8 | 12.46 | -2.46 |
| sf_0c | 59.85 | -0.15 | 0.495 | -50.5 % | 39.5 | -15.5 | 8.29 | +1.71 |
| sf_85c | 59.99 | -0.01 | 0.456 | -54.4 % | 43.0 | -12.0 | 8.41 | +1.59 |
| fs_0c | 59.06 | -0.94 | 0.438 | -56.2 % | 37.9 | -17.1 | 7.35 | +2.65 |
| fs_85c | 56.52 | -3.48 | 0.488 | -51.2 % | 48.8 | -6.2 | 9.16 | +0.84 |

Over the 40 mismatch samples at tt_27c the figures spread as given in the table below. The current is the `op` bench's.

| Figure | At 0.3 V | At 0.2 V | At 0.4 V |
|---|---|---|---|
| Gain (dB) | -77.86 to 85.09 | -167.80 to 126.56 | 39.78 to 51.66 |
| UGF (MHz) | 0.405 to 0.623 | 0.050 to 0.127 (13 of 40) | 0.589 to 0.763 |
| PM (deg) | 28.4 to 53.3 | 57.7 to 78.5 (13 of 40) | -83.3 to -34.1 |
| Iq (uA) | 6.47 to 11.82 | not kept | not kept |

At 0.3 V the UGF row (1 MHz) and the phase margin row (55 deg) are missed at every corner and in every sample, and the gain row at nine corners. The gain of 74.4 dB at ff_85c goes with stage 1's ratio of 0.93 there, close to latching. Sample 10 prints -77.9 dB, a flipped loop around a latched stage, and is the sample that draws 11.8 uA in the `op` bench. The design code's UGF, gm9 over 4 pi Cc, is 2.5 times the measured one at tt_27c (section 9). Its cause is given in section 8.2. At 0.4 V the phase margin is negative at nine corners, 14.2 deg at fs_85c, and the loop is flipped at sf_0c. At 0.2 V the loop is flipped or never crosses unity at every corner (design review V4). The rows stand in `signoff/pending` with these figures.

### 8.2 Cause and Attempts

`OUT` is the drain of M9S's A side, whose gate is X1, and Cc with Rc runs from X1 to `OUT`. In the buffer `INN` drives X2 through M10. It reaches X1 only through the correction path, where M8 moves M5's current and M2 mirrors CANCEL/2 = 1/4 of it into X1, and at low frequencies through VX and the cross-coupled pair. The design code took half of gm9 as the current that drives Cc, as for a differential input. A run outside the tests at tt_27c held X1 at AC ground through 1 F, broke the loop as the design review did (1e12 H from `OUT` to `INN`, the signal through 1 F), and measured the current into X1 per volt at `INN`: 9.47 uS at 1 kHz, 2.72 uS at 0.5 MHz and 2.40 uS at 1 MHz, against gm9 = 10.13 uS from the hand model's `.op` (section 9). Near the UGF Cc is thus driven by about a quarter of gm9. gm9 over 8 pi Cc is 0.615 MHz, 26 % above the bench's 0.489 MHz; the rest is stage 2's finite gain near the UGF. The phase of that current turns through -180 deg near 0.13 MHz and by about -350 deg at 0.5 MHz. In the closed buffer at AC, VX follows `INN` by 0.38 at 1 kHz, peaks at 0.45 near 0.1 to 0.18 MHz and falls to 0.08 at 0.3 MHz, so the common-mode loop of X and VX rings near 0.15 MHz, below the UGF. `VBN` moves by 0.05 to 0.16 of `INN` between 1 kHz and 0.3 MHz, and every NMOS of the core with its bulk on `VBN` sees it.

Three attempts at the UGF and phase margin rows and one further run were made on a clone of commit 75f9fa8, each with one change to the design, and the loop bench run at three corners. In the clone the design code's current bound was doubled, so that attempt 2, which the design code counts at 12.28 uA, could be written. None of them was kept.

| Run | Change | tt_27c gain, UGF, PM | ss_0c | ff_0c | Result |
|---|---|---|---|---|---|
| attempt 1 | Cc halved to 0.327 pF (MiM units of 8.9 um, in the built netlist) | 60.03 dB, 0.625 MHz, 17.3 deg | not run | not run | the UGF rises by 28 % and the phase margin falls by 24 deg: a second pole lies near 0.6 MHz |
| attempt 2 | stage 2's current doubled (`POLE_SPLIT` 3.2, M9S 16 fingers a side) | 61.46 dB, 0.511 MHz, 48.3 deg | 58.86 dB, 0.409 MHz, 46.1 deg | 59.98 dB, 0.585 MHz, 42.1 deg | the output pole is not the one that limits; 12.28 uA by the design code's count |
| attempt 3 | `CANCEL` 0.8, which the mirror's finger counts round to 0.67 of M9's current in M2 | 59.12 dB, 0.490 MHz, 50.1 deg | 56.21 dB, 0.393 MHz, 47.7 deg | 57.63 dB, 0.546 MHz, 44.5 deg | 9 deg more phase margin, no more UGF; the loads carry 0.147 uA of M9's 0.44 uA, closer to a small difference of two currents (design review R24) |
| further run | the PMOS loads at L = 2 um (`LOAD_L` 2) | 59.31 dB, 0.567 MHz, 35.7 deg | 56.42 dB, 0.454 MHz, 35.1 deg | 57.94 dB, 0.652 MHz, 28.2 deg | a faster VX gives 16 % more UGF and 6 deg less phase margin |

The rows need the signal of `INN` on `OUT`'s side at the full transconductance of the pair, for example a stage 2 that turns X1 and X2 into one output through a mirror load, or compensation that takes both sides into `OUT`, and a common-mode loop of X and VX well above the UGF. Both change the topology of the plan's section 4, which needs its own issue and a fresh review. The rows stay in `signoff/pending` with the figures of section 8.1.

### 8.3 Second Measurement

A second measurement at tt_27c checks the probe (pytest `tests/test_loopcheck.py`, `benches/loopcheck/loopcheck.py`). It runs `benches/loopcheck/middlebrook.sp`, Middlebrook's double injection with the voltage injected between two 0 V sense sources and the current injected on the `INN` side, and fails when the two methods differ by more than 0.5 dB in gain, 3 % in UGF or 2 deg in phase margin. They agree within 0.0001 dB, MHz and deg (60.03 dB, 0.489 MHz, 41.3 deg).

The break used by the design review, `INN` held at DC through 1e12 H from `OUT` and driven at AC through 1 F, reads high at tt_27c: 0.534 MHz and 47.6 deg (a run outside the tests). It leaves off `OUT` the load of `INN`, which the same run gives as 0.68 to 0.78 pF between 10 Hz and 0.5 MHz, against the 2 pF of CL. The figures of that break in the earlier version of this note are therefore superseded by the table above.

## 9. Hand Model

`benches/hand_model.py` (pytest `tests/test_hand_model.py`) reads the `.op` gm, gds and gmbs of the schematic at tt_27c in the `op` bench's buffer, and R1, R2, Rc and Cc from `views/ota.spice`. Each stage gain is gm of its input device over the conductance at its output, the gds of every device there and 1/R of R1 or R2, less the cross-coupled conductance (gm of M11 in stage 1, gmbs of M11S in stage 2). The gain at `OUT` is half the product of the two, and the UGF is gm9 over 4 pi Cc. Both are compared with the loop bench at tt_27c (`benches/loop.sp` through `benches/loopcheck/loopcheck.py`) as linear values, and each must agree within 30 %. The figures below are from `benches/hand_model.py OUT --bench` on the working tree that became commit 27f3261.

| Figure | Hand model | Loop bench | Disagreement | Within 30 % |
|---|---|---|---|---|
| gm9, conductance at X1, gm of M11 | 10.13 uS, 681.05 nS, 429.84 nS | | | |
| Stage 1 gain | 40.34 | | | |
| gm9S, conductance at `OUT`, gmbs of M11S | 40.68 uS, 837.84 nS, 18.76 nS | | | |
| Stage 2 gain | 49.67 | | | |
| DC gain at `OUT` | 1001.7 (60.01 dB) | 1003.7 (60.03 dB) | -0.2 % | yes |
| UGF | 1.230 MHz | 0.489 MHz | +151.7 % | no, a listed miss |

The gain agrees. The UGF does not, because near the UGF about a quarter of gm9 drives Cc, not half (section 8.2): gm9 over 8 pi Cc is 0.615 MHz, 26 % above the bench. The model keeps the formula of the plan's section 5.3, and its UGF case is a listed miss in `doc/misses.md`. The tests also check that a disagreement of 31 % fails and one of 29 % passes in both directions, that a missing or garbled `.op` or loop file fails, that doubling the gds at either stage's output lowers the predicted gain by the expected factor, and that a latched stage is refused.

## 10. Faults

Two planted faults of this step are patches in `tests/faults/`, listed in `signoff/ota.toml`, which `signoff run` applies to a copy of the project before it runs `make views` and the benches. `cc_quarter` draws each Cc unit at 6.25 um instead of 12.65 um in the design code, a quarter of the capacitance, and must fail `spec:phase_margin`. `m6_shrink` writes the core's M6 fingers at 1.7 um instead of 8.5 um, with the bias cell's replica of it unchanged, and must fail `spec:gain`.

`signoff run signoff/ota.toml --only faults` on the working tree that became commit 27f3261 failed both, because each row already fails without its fault (phase margin 33.7 deg at ff_0c, gain 56.52 dB at fs_85c), so a fault cannot turn it. They stand in `signoff/pending` as `ota:faults:cc_quarter` and `ota:faults:m6_shrink` until the rows pass. The loop bench on each faulted netlist at the eleven corners (`signoff sim` on a clone of commit 75f9fa8, whose design is the same, with the patch applied, outside the tests) gives the figures below, so each fault moves its row the expected way.

| Fault | Row | Without the fault | With the fault |
|---|---|---|---|
| `cc_quarter` | phase margin | 33.7 to 48.8 deg | -4.7 deg at ff_0c to 16.3 deg; UGF 0.597 to 0.913 MHz |
| `m6_shrink` | gain | 56.52 to 74.39 dB, two corners met | 24.24 dB at sf_85c to 55.75 dB, every corner missed; current 3.71 to 7.78 uA |

## 11. Crossings

The `op` and `loop` benches at the crossings of the plan's section 6.3 are in `doc/crossings.md`. At ss 0 C and 0.57 V, `VL` runs out of range at the top and the loop is not stable (phase margin -13.6 deg). At ss 0 C with low resistance, ngspice finds a second operating point with `VL` at its floor and X 142 mV low. At ff 85 C with high resistance and capacitance, the current is 10.30 uA.

## 12. Rejection

The `rejection` bench (`benches/rejection.sp`) closes the buffer's loop at DC from `OUT` to `INN` through 1e12 H, which holds the operating point, and opens it at AC through 1 F at `INN`. In that one set-up three AC runs at 1 kHz give the differential gain (over the measured v(`INP`) - v(`INN`)), the gain from a common-mode signal on both inputs and the gain from `VDD`, all to `OUT`, with `INP` at 0.3 V and 2 pF at `OUT`. `cmrr_db` is the differential gain over the common-mode gain and `psrr_db` the differential gain over the supply gain, both in dB, so good rejection is positive. The figures below are from `signoff run signoff/ota.toml` on the schematic netlist, on a clone of commit fc72874 (the same figures to every printed digit as at commit 7a039e3, where the bench was added).

| Corner | CMRR (dB) | PSRR (dB) |
|---|---|---|
| tt_27c | 58.74 | 75.39 |
| tt_0c | 58.70 | 77.77 |
| tt_85c | 57.62 | 68.53 |
| ss_0c | 56.59 | 75.30 |
| ss_85c | 56.99 | 69.97 |
| ff_0c | 58.23 | 75.13 |
| ff_85c | 53.47 | 50.63 |
| sf_0c | 58.61 | 102.97 |
| sf_85c | 59.24 | 68.62 |
| fs_0c | 56.49 | 63.18 |
| fs_85c | 35.92 | 39.10 |

CMRR is under the 60 dB row at every corner, also without mismatch. Stage 1 turns the input common mode into X's common mode: per volt of input common mode at 1 kHz, X1 and X2 move by -0.96 and -0.82 V, VX by -0.78 V and VCMC by -0.94 V (runs outside the tests at tt_27c). The rejection from the input to the difference of X1 and X2 is 73.0 dB without mismatch. `OUT` is single-ended, and it follows X1's common mode through stage 2 at 0.85 V/V, which caps CMRR near 59 dB at tt_27c whatever the matching. At fs_85c, where `VL` stands at its floor and stage 2's level is 117 mV low (section 6), CMRR falls to 35.9 dB and PSRR to 39.1 dB. PSRR is a stretch row of 50 dB and is missed at fs_85c alone.

Over the 40 mismatch samples at tt_27c, CMRR spreads from 29.49 dB (sample 14) to 60.92 dB (sample 28), with three samples at 60 dB or more. Sample 10, whose stage 1 is latched (section 8.1), prints 41.63 dB. The `cmrr_mismatch` row is expected to miss (design review R3). Its study belongs to step 10 (`unbuilt:ota:study:cmrr_mismatch`).

A second calculation compares one draw's CMRR with gm over delta-gm of the input pair (pytest `tests/test_cmrr_hand.py`, `benches/cmrr_hand.py`). It runs the bench at tt_27c with mismatch on and the seeds of samples 1 to 3, which give the same draws as the sign-off's samples (the figures agree to every printed digit), and compares the draw whose pair has the largest delta-gm over gm, seed 3, within 3 dB. The bench gives 42.77 dB against 35.35 dB from the pair's gm over delta-gm (1.71 %), +7.42 dB, a listed miss. Because X, VX and VCMC follow the input common mode, the other matched pairs of stage 1 convert it too. In that draw the differential currents per volt of common mode are 173.7 nS from M9 and M10, 180.3 nS of the opposite sign from M2 and M3, 30.4 nS from M1 and M4 and 30.5 nS from M11 and M12. Their sum, 67.5 nS, predicts 43.60 dB at X against 43.67 dB measured there (runs outside the tests). The formula of design review R3 therefore holds only for the input pair's share.

## 13. Noise

The `noise` bench (`benches/noise.sp`) runs `.noise` of the buffer with `INP` at 0.3 V and prints the input-referred density at 1 kHz, `vn_nv`. The kit's res_xhigh_po has a noiseless body in ngspice, so the figure leaves out the thermal noise of R1, R2 and Rc. The estimate 4kT/R1 on each side, referred through gm9, would add about 171 nV2/Hz, about 1 % on `vn_nv` (not run). The figures below are from `signoff run signoff/ota.toml` on the schematic netlist, on a clone of commit fc72874 (the same figures to every printed digit as at commit 7a039e3, where the bench was added). Every corner meets the stretch row of 200 nV/rtHz.

| Corner | Input noise (nV/rtHz) |
|---|---|
| tt_27c | 89.0 |
| tt_0c | 84.5 |
| tt_85c | 99.6 |
| ss_0c | 88.1 |
| ss_85c | 106.1 |
| ff_0c | 82.0 |
| ff_85c | 97.3 |
| sf_0c | 85.5 |
| sf_85c | 101.8 |
| fs_0c | 86.9 |
| fs_85c | 104.6 |

A hand sum at tt_27c checks the bench within 20 % (pytest `tests/test_noise_sum.py`, `benches/noise_sum.py`). It takes the `.op` of the same netlist. The thermal part of each device is 2q|Id|, the weak-inversion form, referred to the input through the `.op` gm of the input device on its side (10.13 uS). The flicker part is taken from ngspice's own per-device contributions at 1 kHz, which `noise` keeps when its fifth argument is not zero (`onoise.m.PATH.1overf`). The sum holds M9 and M10, the loads M1 and M4, the correction mirror M2 and M3 with M5, M7 and M8 that feed it, and M11 and M12. By ngspice's per-device totals these carry 99.96 % of the output noise power, and a test checks that they carry over 99 %. Stage 2 is referred through stage 1's gain of about 40. The level shift, the bias cell and the rails reach X1 and X2 in common mode.

The table below gives the hand sum at tt_27c in nV2/Hz at the input.

| Group | Thermal, 2q Id | Flicker, from ngspice | Share of the sum |
|---|---|---|---|
| M9, M10 | 2597 | 1071 | 47.8 % |
| M2, M3 | 1295 | 901 | 28.6 % |
| M1, M4 | 1428 | 250 | 21.8 % |
| M11, M12 | 111 | 28 | 1.8 % |
| M5, M7, M8 | under 0.001 | under 0.001 | 0 % |

The sum is 87.64 nV/rtHz against 89.01 nV/rtHz from the bench, -1.5 %. The agreement of the groups is looser than that of the total. The kit's model (`tnoimod` = 1) gives the input pair 1.56 times 2qId and M11 and M12 1.45 times, while the PMOS loads and mirror, nearer moderate inversion at a gm/ID of about 18, get 0.50 to 0.57 times. These errors partly cancel in the total.

## 14. Distortion

The `thd` bench (`benches/thd.sp`) drives the buffer's `INP` with a 1 kHz sine of 200 mVpp around 0.3 V, with 2 pF at `OUT`. The transient uses gear integration with the step held at 50 ns, runs for 1.5 ms, and keeps the period from 0.5 to 1.5 ms, which is written on a uniform grid. The step must stay that fine because `OUT` carries oscillations near 0.7 MHz (below). At a 1 us step, gear damps them out and reads 0.32 % at tt_27c instead of 16 %, and trap stopped with its timestep too small. With a step of 25, 50 and 100 ns, tt_27c reads 16.1 %, 16.3 to 16.45 % and 16.3 to 16.7 %. In runs of 3 ms the periods from 1 to 2 ms and from 2 to 3 ms agreed within 0.2 points at every corner but fs_0c, where they read 23.97 and 23.49 %. In runs of 2 ms at commit d809603 (`signoff sim` of the bench with `tran 50n 2m 0.5m 50n` at the eleven corners, each record read over both windows by the functions of `benches/thd/thd.py`), the periods from 0.5 to 1.5 ms and from 1 to 2 ms read the same THD within 0.05 points at every corner: 16.327 and 16.323 % at tt_27c, 23.950 and 23.970 % at fs_0c, and the widest difference, 0.042 points, at tt_0c. These were runs outside the tests. So the bench keeps the period after 0.5 ms, which cuts its run by a quarter against the period after 1 ms. The post script `benches/thd/thd.py` projects the record on the fundamental and its harmonics 2 to 10 over its whole periods, and prints `thd_pct`, the root sum square of harmonics 2 to 10 over the fundamental. It also prints `residual_mv`, the peak of `OUT` less its mean and harmonics 1 to 10, which shows an oscillation. It refuses a missing or garbled record, uneven steps, a record that is not a whole number of periods, and fewer than 100 points a period. Its tests cover a pure sine (under 0.01 %), a planted 1 % third and second harmonic (1 % within 0.05) and each refusal (pytest `tests/test_thd.py`).

The THD and the residual below are from `signoff run signoff/ota.toml` on a clone of commit fc72874, at the eleven corners on the schematic netlist, where each corner's run of this bench took 67 to 136 s with six runs side by side. The columns on the right are from runs of 3 ms outside the tests: the peak-to-peak swing of `VL`, the servo's oscillation at `OUT` in the half of the cycle with the input under 0.3 V, and the THD with `VL` held at its operating point through 1 Ohm.

| Corner | THD (%) | Residual at `OUT` (mV) | `VL` peak to peak (mV) | Servo at `OUT`, input under 0.3 V (mV peak) | THD with `VL` held (%) |
|---|---|---|---|---|---|
| tt_27c | 16.33 | 44.6 | 447 | 23.3 | 2.80 |
| tt_0c | 18.37 | 34.3 | 511 | 15.7 | 3.53 |
| tt_85c | 5.98 | 118.8 | 267 | 19.6 | 1.94 |
| ss_0c | 22.08 | 38.3 | 557 | 10.8 | 3.89 |
| ss_85c | 8.12 | 90.2 | 346 | 25.4 | 1.43 |
| ff_0c | 17.49 | 91.0 | 435 | 36.4 | 5.63 |
| ff_85c | 1.89 | 60.0 | 10.6 | none (0.4) | 1.91 |
| sf_0c | 20.83 | 15.7 | 468 | 11.8 | 5.29 |
| sf_85c | 2.27 | 90.5 | 176 | 12.5 | 1.75 |
| fs_0c | 23.95 | 116.6 | 533 | 32.8 | 5.38 |
| fs_85c | 19.78 | 0.7 | 7.1 | none (0.2) | 20.04 |

The stretch row of 1 % is missed at every corner. At nine corners the `VL` servo oscillates at 0.48 to 1.17 MHz (0.74 MHz at tt_27c) with `VL` swinging nearly from rail to rail, and `OUT` carries it over the whole cycle (section 15). Holding `VL` cuts the THD to 1.4 to 5.6 % at those corners. Two effects remain with `VL` held. Above about 0.35 V input `OUT` oscillates at 0.58 to 0.85 MHz at ten corners, which agrees with the negative phase margin at 0.4 V (section 8.1). At fs_85c there is no oscillation, and the 20 % come from a static error: `OUT` sits 32 mV above `INP` at 0.2 V and 33 mV above at 0.4 V.

A second method checks the script at tt_27c (pytest `tests/test_thdcheck.py`, `benches/thd/thdcheck.py`). ngspice's `fourier` refuses a record of exactly one period ("wavelength longer than time span"), so the check runs the bench's deck with the record kept from 0.45 ms, adds `fourier` on `OUT`, which takes the record's last period, and gives the script that same period, from 0.5 to 1.5 ms, cut from the record. `benches/thd/thdcheck.py` on the files of commit fc72874 gives 16.3265 % from both, against a bound of 5 %. Both read the same samples, so the check catches an error in the script's harmonics, scaling or window, not one of the simulation; the step and window runs above cover the simulation. An earlier form of the check, with runs of 3 ms and the script over the last two periods, agreed with `fourier` within 1 % at every corner.

## 15. Not Covered

The start-up, step and power-down benches are not built yet, and neither is the layout. The design review also measured the power-down current at 110 nA to 10.8 uA over the corners against the 50 nA stretch row: `IREF` alone is 110 nA, and the header's eight 10/0.35 um fingers leak 1.3 uA each at fs_85c. The servo loops are not stable yet. In a transient run from `EN` rising at tt_27c (pytest `test_ota_settle.py`, a listed miss), `VL` swings from rail to rail at about 0.7 MHz and `VBN` by 110 mV. With `VL` held by a source the rails settle, so the `VL` loop is the one that oscillates: its error amplifier has a gain near 80 and the replica's X and VX sit at megaohms with picofarads of well capacitance, which puts three poles close together. In runs outside the tests between commits 16fa572 and c8c2e7f, capacitors of 5 to 50 pF on `VL`, 2 to 5 pF on the replica's X, 1 to 50 pF across the replica's R1, and 1 to 20 pF from `VL` to the replica's X did not stop it. An AC run at b6e9452 with a voltage injected at the error amplifier's gate gives a loop gain of 43.7 dB at low frequency that peaks again at 31 dB near 0.3 MHz with its phase through 180 deg, which points to an underdamped loop inside the replica's half circuit. It needs a servo whose dominant pole lies well under the replica's own, or faster replica nodes, and the `startup` bench must show it settling with the rails' 10 pF observation load (design review R16).
