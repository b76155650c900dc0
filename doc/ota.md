# OTA Design Note

The OTA is a 0.6 V two-stage pseudo-differential amplifier with bulk-biased lvt NMOS and bulk-on-gate lvt PMOS, after the thesis "Design and TCAD Simulation of a ULV/P OTA" (sections Topology and Ultra-Low-Voltage Design Technique). The cell `ota` holds the core `ota_core` and the bias cell `ota_bias`, which servoes the three NMOS bulk rails `VBN`, `VL` and `VNR` from one reference current. Both are sized by `src/ota/design.rs` from the gm/ID and junction tables of `lut/` and written by `tiles ota --out build`, whose output is committed as `views/ota.spice`. The matched groups are instances of the primitives' own subcircuits, written from the same descriptions that will draw them.

The figures of sections 6, 8.1, 12 (the table), 14, 15, 16 and 17 come from step 10's design, commits 335e04b and 8cc1d5c, each named where it is given. The other figures come from step 9's design, commit c00742a, and were not run again, except where a figure names another. The design figures were printed by `build/target/release/tiles ota --out build`. The operating points and the check's figures come from `python3 benches/opcheck/opcheck.py OUT --netlist plain` and `--netlist tc` (section 6), the benches' figures and the mismatch samples from `signoff run signoff/ota.toml` on a clone of that commit, all on the schematic netlist.

## 1. Ports

The ports of `ota` are listed in the table below.

| Port | Direction | Function |
|---|---|---|
| `VDD` | power | 0.6 V supply. Gain, UGF and phase margin are met at 0.6 V with `IREF` at 27.5 nA, with 0.27 dB of gain and 1.1 % of UGF to spare at ss_0c (section 8.1), and are missed at ss 0 C and 0.57 V (OTA Crossings, row C1) |
| `VSS` | ground | ground and p-substrate |
| `INP`, `INN` | input | non-inverting and inverting inputs, held at 0.3 V (VCM), where every row is judged. At 0.4 V the loop's phase margin is negative at six corners, and at 0.2 V stage 1 is latched or the loop flipped at every corner (section 8.1) |
| `OUT` | output | stage 2 output that follows `INP` |
| `EN` | input | enable, high is on |
| `IREF` | input | reference current into the bias cell, 27.5 nA at every corner, temperature and sample, on also while `EN` is low |
| `VBN`, `VNR`, `VL` | output | bulk rails of the input and correction NMOS, the stage 1 cross-coupled pair and the level shift, each through 10 MOhm, for observation with at most 10 pF |

## 2. Circuit

Stage 1 has the input pair M9 and M10 (gates at `INP` and `INN`, bulks at `VBN`) with the PMOS loads M1 and M4, whose gates and n-well sit at VX. R1 and R2 run from X1 and X2 to VX and hold the common-mode level of the loads. M6 sinks current from VX, with its gate at VCM and its bulk at `VL`, and the PMOS source MS feeds VX, so that VX can sit above or below X. M7 and M8 sense the input common mode into the PMOS diode M5, which M2 and M3 mirror into X1 and X2 to cancel half of the input pair's current. The cross-coupled pair M11 and M12, with its bulks at `VNR`, adds a negative conductance at X1 and X2.

Stage 2 turns X1 and X2 into the single-ended `OUT` through a PMOS mirror. Its input pair M9S and M10S (gates at X1 and X2, bulks at `VBN`) drives `OUT` and Y2, and the PMOS mirror M4S (the diode at Y2) and M1S (into `OUT`) loads it, both with their n-well on Y2. The cross-coupled pair M11S (drain `OUT`, gate X1, bulk Y2) and M12S (drain Y2, gate X2, bulk `OUT`) returns a negative conductance at `OUT` through the mirror. Stage 2 has no correction, resistor feedback or level shift of its own, because the loop around the OTA sets the level of `OUT` and the mirror rejects X's common mode. Rc and Cc in series run from `OUT` to X1, and an equal Rc and Cc from X2 to `VSS`, so both stage 1 outputs see the same load and the whole of gm9 drives Cc.

The bias cell holds the three servo loops.

| Rail | Replica | How it is held |
|---|---|---|
| `VBN` | one 10 um finger of M9, gate at VCM | its bulk is tied to its drain, which takes 0.22 uA from a PMOS source |
| `VNR` | twelve fingers of M11's width, gate at VCM | their bulk is tied to their drain, which takes one PMOS source finger's 0.11 uA |
| `VL` | stage 1's half circuit: M9, M1, R1, M2 with M7 and half of M5, M11 gated by its own X, half of M6 and of MS | a 10 um M9 finger with its gate at the replica's X drives `VL` from its drain against a 0.22 uA source, so the replica's X settles where that finger carries the unit density, at VCM |

`IREF` enters an NMOS diode of one 10 um finger, which four equal fingers mirror into the PMOS diode that sets PB, the gate and n-well of every PMOS source, so each PMOS source finger carries 0.11 uA. VCM is taken from a divider of two matched res_xhigh_po strings of 5 MOhm, whose top is switched to `VDD` by two PMOS fingers of 10/1 um gated by ENB. With `EN` low, VCM rests at `VSS` through the lower string, and when `EN` rises it reaches 0.3 V with a time constant of about 9 us, set by the replicas' gates. The `VL` servo's dominant pole is a 10.9 pF MiM capacitor from `VL` to VDDA (six units of 30 um). Tied to VDDA, it lifts `VL` as the header closes, so `VL` settles from above, where its error amplifier sinks many times the 0.22 uA that its source gives. The three rails reach the ports `VBN`, `VNR` and `VL` through 10 MOhm strings (eight strips of 169.5 um each), so that a servo need not charge an observation load of 10 pF on its port. The port then follows its rail with a time constant of 100 us, and while it lags, the string's current pulls the rail by up to about a tenth of the lag (section 16). The core and the bias cell use the rails' own nets, VBNI, VNRI and VLI.

The enable logic is an inverter from `EN` to ENB, a PMOS header from `VDD` to the internal supply VDDA (96 fingers of 10/1 um, n-well on `VDD`), and NMOS pull-downs on every high-impedance node of the core and the bias cell. With `EN` low, `IREF` still flows to `VSS` through its diode, and no path through R1, R2, Rc or the VCM divider remains. Every device with a terminal on `VDD` is a PMOS switch with its n-well on `VDD` that `EN` low opens (`tests/ota.rs`). With `EN` high the switches must add no more than 1 % to the quiescent current. The inverter's PMOS is off then, and at L = 0.35 um it leaked 0.38 uA at fs_85c, 3.9 % of the block's current (design review G4), so it is drawn at L = 4 um: the block then draws 8.46 uA at fs_85c, against 8.50 uA with every switch replaced by a short in the review's decks, because the header's drop lowers VDDA by a few millivolts. At commit c00742a, with step 9's header of eight 10/0.35 um fingers, whose drop at sf_0c is about the same as the kept header's (section 17), the shorted switches gave 0.03 to 1.67 % more current at the eleven corners (runs outside the tests).

## 3. Design Choices

The input, correction and level-shift NMOS use L = 4 um, 10 um fingers (8.5 um for M6) and 22 nA per um of width. These are the length, finger width and density that keep `VBN` inside 0.05 to 0.55 V with junction and NPN current under 1 % of the drain current at every corner (bias range note, section 9). A 10 um finger is also the tables' own width.

The stage 1 cross-coupled pair sets the design. A pair at the unit density and the finger width of the other NMOS carries as much current as the input pair, and its gm of 10.7 uS is about seventy times the 0.15 uS that the stage's devices give at X, so the stage would latch at every corner. M11 and M12 are therefore small, two fingers of 0.75 um a side at 12.2 nA/um. R1 is then chosen so that their gm is 0.65 of the conductance at X at tt_27c, which gives 1.88 MOhm. R1 also sets how far X's level follows a difference between the level-shift currents of the core and of the replica, and a smaller M11 needs a larger R1. Three earlier choices show the trade, each judged by the 40 mismatch samples at tt_27c:

- Fingers of 0.42 um and a ratio of 0.75 (commit 16fa572): R1 of 10.6 MOhm, X's level spread 60 mV rms and the quiescent current reached 75 uA.
- Fingers of 0.75 um and a ratio of 0.75 (commit 6bce712): R1 of 3.5 MOhm, an offset of 44 mV rms and up to 37 uA.
- In runs outside the tests, 1 um fingers latched stage 1 at fs_0c, and 0.6 um fingers voided one mismatch sample with an ngspice error.
- All three fed the `VNR` replica, one M11 device, from a PMOS source narrower than 3 um, which lies in another width bin of the model. At commit a1c1e04 that source was 1.2 um wide and gave 1.7 times its share of the PMOS diode's current, so M11 ran at 1.7 times its design current and stage 1 was latched at five corners, 1.04 at tt_27c (the design review of step 6 and the operating-point check both found it). The replica is now twelve fingers of M11's width fed by one 10 um PMOS finger, and M11's density was raised from 9 to 12.2 nA/um to keep `VNR` near its window.

The bias range note's rule that every rail keeps junction and NPN current under 1 % of its devices' current cannot hold for such small devices. The operating-point check measures the share on the netlist: 1.48 % at fs_0c and 2.88 % at fs_85c (section 6).

The PMOS loads run near the low end of their density window (5.5 and 7.3 nA/um at L = 4 um, against a window of 4.9 to 25 nA/um), so that their VSG at sf_0c still leaves M6 and M7 their drain voltage. Every PMOS finger is 10 um wide, the tables' own width, because a 4.5 um finger lies in another width bin and carries 32 % more at the same bias. M2 and M3 cancel half of the input pair's current, so the load current is no small difference (design review R24). The correction PMOS use L = 2 um for the VCMC pole (R25).

M6's fingers are 8.5 um, narrower than the PMOS source feeding VX by a factor of 1.18. `VL` then rests above `VBN`, with room below it at sf_85c, where the level shift must sink less than its source gives.

Stage 2 is sized first. At L = 4 um and the unit density the nfet's fT is only 4.1 to 4.8 MHz, so X1 would carry about 0.8 pF per uA of M9S (design review R38). M9S and M10S therefore use L = 2 um with their bulks on the same `VBN`, which halves the gate capacitance per um at about the same current. A stage 2 finger carries 1.08 times an M9 finger at tt_27c, and from 0.77 (ss_0c) to 1.73 (ff_85c and fs_85c) over the corners, where X's level adds to the length's own spread (section 6; 2.12 at ff_85c with its low resistors and capacitors, design review F1). With Cc equal to C_X1, the output pole is gm9S over 2 C_out plus C_X1, and the width is the least that puts it at the UGF target at every corner, eight fingers of 10 um. Cc is then at least C_X1, M9's fingers are the fewest that give the UGF 15 % above its target at the weakest corner (fs_85c), and Cc is raised to take up what the even finger count gives beyond that. Rc puts its zero on the output pole of the Miller loop, gm9S Cc over C_X1 C_out plus Cc (C_X1 + C_out). The mirror uses L = 1 um at the density where its VSG is 0.3 V at tt_27c, so its gate capacitance keeps the mirror's pole well above the UGF. The cross-coupled pair has as many 0.42 um fingers as keep its bulk conductance at 0.4 of the positive conductance at `OUT` at its strongest corner (sf_85c).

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
| VCM divider | 5.0 MOhm each half | resistor pair, 4 strips of 169.5 um each |
| `VL` servo capacitor | 10.91 pF | six cap_mim_m3_1 units of 30 um, from `VL` to VDDA |
| Rail isolation | 10.0 MOhm each rail | 8 strips of 169.5 um from VBNI, VNRI and VLI to the ports |

## 5. Targets and Predicted Figures

The design code sizes for the binding rows of the specification, with CL = 2 pF. The predicted figures below are those of the tables at tt_27c, with the UGF also at the weakest corner.

| Figure | Target | Predicted |
|---|---|---|
| DC gain at `OUT` | at least 60 dB | 63.9 dB (stage 1 44.6, stage 2 35.3) |
| Unity-gain frequency | at least 1 MHz | 1.29 MHz at tt_27c, 1.15 MHz at fs_85c |
| Output pole | at the UGF target at every corner, with Cc = C_X1 | 1.53 MHz at tt_27c, with C_X1 = 0.93 pF |
| Stage 1 cross-coupled ratio | at most 0.65 at tt_27c | 0.65 |
| Stage 2 cross-coupled ratio | at most 0.5 at its strongest corner | 0.36 at sf_85c |
| Quiescent current | at most 10 uA | 7.89 uA, junction currents included |

The gain and the phase margin are measured by the loop bench of step 7, and the figures above are the design code's only.

## 6. Operating Point

The operating-point check (`benches/opcheck/opcheck.py`, run by pytest `tests/test_opcheck.py`) runs the OTA as in the `op` bench, a unity-gain buffer with `INP` at 0.3 V and 2 pF at `OUT`, with one `.op` at each corner and the kit's resistor and capacitor corners as `signoff` sets them. It reads device figures by name on the schematic netlist, which a judged bench cannot do (design review R28). It fails when a rail leaves 0.05 to 0.55 V, when `VL` comes within 50 mV of either end of that window, when X's level is more than 20 mV from 0.3 V, when stage 1's ratio of negative to positive conductance exceeds 0.9 at any corner, when stage 2's exceeds 0.5 at its strongest corner, when a rail's junction and NPN current exceed 1 % of its devices' drain current, or when the wells on a net that holds the bulk of a bulk-on-gate PMOS conduct more than a tenth of that net's conductance. It runs the same check on the netlists whose resistors are redrawn for their value at each corner's temperature (`ota_tc0`, `ota_tc27`, `ota_tc85`, design review R32). Stage 1's ratio is gm of M11 over the gds of M9, M1, M2 and M11 on X1 plus 1/R1. Stage 2's is the bulk conductance of M12S, returned to `OUT` through the mirror's gain, and that of M11S at Y2's share of `OUT`'s swing, over the gds of M9S, M1S and M11S on `OUT`. The well share sums the junction conductances of every device whose bulk is on the net, against the conductance of the devices and resistor strings that end on it. The core's current is measured through a 0 V source in front of `ota_core`'s supply, in a wrapper of the check's own. The figures below are from the check on the netlist of commit f894ec8 (`python3 benches/opcheck/opcheck.py OUT --netlist plain` and `--netlist tc`).

The table below gives the levels and currents at every corner on the plain netlist. X's level is given against 0.3 V.

| Corner | `VBN` (V) | `VNR` (V) | `VL` (V) | X level (mV) | Y2 (V) | I(M2)/I(M9) | I(M1) (nA) | Iq (uA) | Core (uA) | Bias from `VDD` (uA) | `IREF` (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27c | 0.345 | 0.338 | 0.374 | -0.4 | 0.303 | 0.499 | 231.4 | 7.60 | 5.78 | 1.79 | 0.028 |
| tt_0c | 0.415 | 0.406 | 0.458 | -1.5 | 0.268 | 0.491 | 248.2 | 7.11 | 5.33 | 1.75 | 0.028 |
| tt_85c | 0.181 | 0.175 | 0.159 | +1.2 | 0.376 | 0.515 | 188.6 | 8.53 | 6.66 | 1.84 | 0.028 |
| ss_0c | 0.464 | 0.475 | 0.528 | -8.7 | 0.217 | 0.481 | 250.7 | 5.89 | 4.25 | 1.62 | 0.028 |
| ss_85c | 0.231 | 0.254 | 0.262 | +2.8 | 0.319 | 0.503 | 197.7 | 7.42 | 5.73 | 1.66 | 0.028 |
| ff_0c | 0.356 | 0.329 | 0.372 | -0.5 | 0.326 | 0.503 | 219.0 | 7.70 | 5.86 | 1.81 | 0.028 |
| ff_85c | 0.117 | 0.087 | 0.030 | +21.3 | 0.414 | 0.529 | 178.2 | 12.41 | 10.29 | 2.09 | 0.028 |
| sf_0c | 0.329 | 0.306 | 0.408 | -5.1 | 0.154 | 0.469 | 331.1 | 7.39 | 5.58 | 1.79 | 0.028 |
| sf_85c | 0.060 | 0.047 | 0.079 | +0.5 | 0.269 | 0.494 | 252.8 | 8.48 | 6.74 | 1.72 | 0.028 |
| fs_0c | 0.483 | 0.493 | 0.500 | +1.9 | 0.382 | 0.515 | 146.9 | 6.30 | 4.67 | 1.61 | 0.028 |
| fs_85c | 0.265 | 0.292 | 0.066 | +14.1 | 0.482 | 0.564 | 76.3 | 8.83 | 6.78 | 2.02 | 0.028 |

The table below gives the conductances at the stage outputs, the worst well share and the VCMC pole, gm of M5 over the capacitance at VCMC from the `.op` capacitances. The n-well's capacitance to the substrate is not in the model, so the pole is an upper bound.

| Corner | R1 (MOhm) | gm M11 (nS) | g at X1 (nS) | Stage 1 ratio | g at Y2 (nS) | Mirror gain | Y2 per `OUT` | g neg at `OUT` (nS) | g at `OUT` (nS) | Stage 2 ratio | Worst well | Well share (%) | gm M5 (uS) | C at VCMC (fF) | VCMC pole (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27c | 1.883 | 427.4 | 682.8 | 0.626 | 44373.0 | 0.969 | 0.0014 | 61.27 | 1408.0 | 0.044 | PB | 0.14 | 15.64 | 410 | 6.07 |
| tt_0c | 1.883 | 428.1 | 687.7 | 0.623 | 41601.5 | 0.955 | 0.0009 | 35.02 | 1324.7 | 0.026 | PB | 0.03 | 15.53 | 407 | 6.08 |
| tt_85c | 1.883 | 409.5 | 672.0 | 0.609 | 48927.2 | 0.996 | 0.0030 | 147.32 | 1564.4 | 0.094 | PB | 1.93 | 15.41 | 424 | 5.79 |
| ss_0c | 2.165 | 334.0 | 606.3 | 0.551 | 30878.2 | 0.934 | 0.0004 | 12.37 | 953.6 | 0.013 | PB | 0.19 | 13.99 | 449 | 4.96 |
| ss_85c | 2.165 | 379.3 | 588.2 | 0.645 | 42692.7 | 0.976 | 0.0019 | 78.42 | 1318.5 | 0.059 | PB | 8.14 | 13.21 | 442 | 4.76 |
| ff_0c | 1.600 | 460.0 | 785.4 | 0.586 | 46279.4 | 0.978 | 0.0018 | 79.67 | 1529.5 | 0.052 | PB | 0.01 | 16.46 | 376 | 6.97 |
| ff_85c | 1.600 | 678.0 | 782.4 | 0.867 | 81344.1 | 1.009 | 0.0046 | 383.33 | 2634.6 | 0.145 | Y2 | 0.50 | 16.70 | 406 | 6.54 |
| sf_0c | 1.883 | 438.1 | 703.9 | 0.622 | 44995.1 | 0.912 | 0.0018 | 74.74 | 1347.5 | 0.055 | PB | 0.59 | 15.98 | 506 | 5.03 |
| sf_85c | 1.883 | 434.5 | 675.3 | 0.643 | 51822.6 | 0.959 | 0.0054 | 269.53 | 1570.9 | 0.172 | PB | 20.23 | 14.67 | 461 | 5.06 |
| fs_0c | 1.883 | 405.6 | 662.8 | 0.612 | 35578.1 | 1.002 | 0.0004 | 15.64 | 1218.7 | 0.013 | PB | 0.00 | 13.80 | 363 | 6.06 |
| fs_85c | 1.883 | 473.8 | 652.3 | 0.726 | 52896.8 | 1.046 | 0.0017 | 95.17 | 1796.2 | 0.053 | Y2 | 4.22 | 13.57 | 393 | 5.50 |

The table below gives each rail's junction and NPN current over its devices' drain current, in per cent.

| Corner | `VBN` Junction | `VBN` NPN | `VBN` Share | `VNR` Junction | `VNR` NPN | `VNR` Share | `VL` Junction | `VL` NPN | `VL` Share |
|---|---|---|---|---|---|---|---|---|---|
| tt_27c | 0.058 | 0.000 | 0.058 | 0.134 | 0.001 | 0.134 | 0.278 | 0.003 | 0.281 |
| tt_0c | 0.045 | 0.000 | 0.045 | 0.094 | -0.000 | 0.094 | 0.308 | 0.003 | 0.311 |
| tt_85c | 0.068 | 0.001 | 0.069 | 0.176 | 0.001 | 0.177 | 0.115 | 0.001 | 0.116 |
| ss_0c | 0.283 | 0.003 | 0.286 | 0.982 | 0.009 | 0.991 | 2.870 | 0.046 | 2.916 |
| ss_85c | 0.279 | 0.004 | 0.284 | 1.424 | 0.017 | 1.441 | 1.366 | 0.019 | 1.384 |
| ff_0c | 0.006 | -0.000 | 0.006 | 0.010 | -0.000 | 0.010 | 0.022 | -0.000 | 0.021 |
| ff_85c | 0.008 | 0.000 | 0.008 | 0.012 | 0.000 | 0.012 | 0.001 | -0.000 | 0.001 |
| sf_0c | 0.003 | -0.000 | 0.003 | 0.007 | -0.000 | 0.007 | 0.049 | 0.000 | 0.049 |
| sf_85c | 0.002 | -0.000 | 0.002 | 0.003 | -0.000 | 0.003 | 0.010 | -0.000 | 0.010 |
| fs_0c | 0.464 | 0.008 | 0.472 | 1.578 | 0.021 | 1.599 | 1.667 | 0.025 | 1.693 |
| fs_85c | 0.554 | 0.013 | 0.566 | 3.008 | 0.056 | 3.063 | 0.024 | -0.000 | 0.023 |

The table below gives the well share of each such net, in per cent.

| Corner | PB | VXR | VCR | VCMC | VX | Y2 |
|---|---|---|---|---|---|---|
| tt_27c | 0.138 | 0.058 | 0.006 | 0.002 | 0.007 | 0.001 |
| tt_0c | 0.031 | 0.015 | 0.001 | 0.000 | 0.003 | 0.000 |
| tt_85c | 1.929 | 0.599 | 0.093 | 0.028 | 0.053 | 0.331 |
| ss_0c | 0.186 | 0.101 | 0.009 | 0.003 | 0.010 | 0.000 |
| ss_85c | 8.137 | 3.273 | 0.407 | 0.122 | 0.284 | 0.105 |
| ff_0c | 0.006 | 0.003 | 0.000 | 0.000 | 0.002 | 0.000 |
| ff_85c | 0.450 | 0.095 | 0.021 | 0.006 | 0.009 | 0.503 |
| sf_0c | 0.589 | 0.370 | 0.029 | 0.009 | 0.034 | 0.001 |
| sf_85c | 20.232 | 9.667 | 1.061 | 0.318 | 0.842 | 0.064 |
| fs_0c | 0.002 | 0.002 | 0.000 | 0.000 | 0.002 | 0.001 |
| fs_85c | 0.160 | 0.006 | 0.007 | 0.002 | 0.001 | 4.222 |

The check fails in six ways on the plain netlist, each a listed miss with its figures:

- `VL` stands at its floor at ff_85c (0.030 V). There the loads' VSG is small, VX sits above X, and the level shift must sink less than its PMOS source gives. M6 cannot, because its own corner spread already takes the rail's window. X then rises 21.3 mV, stage 2 with it, and the quiescent current reaches 12.41 uA (section 6.1).
- `VL` keeps less than 50 mV to spare at ff_85c (0.030 V) and at ss_0c (0.528 V), 0.023 and 0.527 V with the resistors at their temperature's value.
- `VNR` falls to 0.047 V at sf_85c. M11 runs at 12.2 nA/um with 0.75 um fingers.
- The junction share of `VNR` reaches 3.06 % (fs_85c) and that of `VL` 2.92 % (ss_0c). M11's fingers are narrow, and M6's rows have single end columns at a rail that sits near 0.5 V at the cold corners.
- The wells on PB conduct 20.2 % of PB's conductance at sf_85c, where each of its twelve PMOS wells draws about 41 nS against about 2 uS from the PB diode. The bias cell's VXR follows at 9.7 %.
- With the resistors at their 85 C value, X rises 31.9 mV at ff_85c and 29.1 mV at fs_85c, and stage 1's ratio reaches 0.947 at ff_85c.

Stage 2's ratio stays at 0.172 or less (sf_85c), well under its bound, and the wells on Y2 take at most 4.2 % (fs_85c, nearly all from M11S's tubs, because Y2 stands at 0.482 V there). The current of a stage 2 input finger against an M9 finger, from one `.op` at each corner with the kit's typical resistors and capacitors, is 1.08 at tt_27c and spreads from 0.77 (ss_0c) to 1.73 (ff_85c and fs_85c), where X stands 15 to 23 mV high (commit c00742a, not run again on this netlist).

### 6.1 Level Shift's Range

The level shift must sink what VX needs to hold X at VCM. That need follows the loads' VSG. VX moves from 0.13 V (sf_0c) to 0.51 V (fs_85c), R1's current into VX with it, and the loads' wells add current at 85 C, so M6 must carry from about 0.13 uA (fs_85c) to 0.60 uA (sf_0c) (one `.op` at each corner with M6 gated as in attempt 2 below). M6's bulk sits at `VL`, and a bulk-driven device gains about 1.6 times its current per 0.1 V at the hot corners, so `VL` must span about 0.5 V, which is the whole window. Three attempts were made on the mirror-form design, each run with `signoff sim signoff/ota.toml op loop rejection --schematic --samples 0` at the eleven corners outside the tests (M7 and M8 then on 5 um fingers).

| Attempt | Change | `VL` over the corners | Result |
|---|---|---|---|
| 1 | M6 gated by `VL`, its bulk on `VBN`, in the core and in the replica | 0.269 to 0.324 V | gain, UGF, phase margin and current met at every corner (60.87 dB, 1.04 MHz, 63.5 deg, 8.30 uA at the worst), but the operating points did not converge reliably: from the 0.2 V point the 0.3 V `.op` settled with VX at 23.7 V, the loop bench at fs_0c needed 5000 Newton iterations and a 1 TOhm shunt on every node, and over 40 mismatch samples at tt_27c the worst points were non-physical (`VBN` at -0.51 V, 591 uA) |
| 2 | M6's gate from a diode of three M6 fingers in the bias cell, fed by two source fingers, with its bulk at VCM, and `VL` on M6's bulk as a trim | 0.021 to 0.406 V | the diode's forward-biased bulk loads the 20 MOhm divider of VCM, X falls 67 to 93 mV at the 85 C corners and 102 mV at fs_0c, and the gain falls to 48.8 dB at fs_85c |
| 3 | M6's finger at 7.0 and 7.75 um instead of 8.5 um | 0.054 to 0.548 V at 7.0 um | at 7.0 um `VL` reaches its ceiling at ss_0c, X falls 17 mV and the gain and UGF fall to 58.38 dB and 0.89 MHz; at 7.75 um the current is 9.99 uA at ff_85c and ss_0c gives 59.58 dB and 0.99 MHz |

The design keeps 8.5 um, which meets gain, UGF and phase margin at every corner and misses the current at ff_85c alone. Attempt 1 shows that a gate-driven trim takes `VL` near VCM at every corner. It needs a loop whose operating point a simulator finds from any start, for example with the gate driven through a divider or with its own clamp, which is left for step 10 with the servo's redesign. The row `quiescent_current/schematic` stands in `signoff/pending` with the figure of ff_85c (design review R39).

Over 40 mismatch samples at tt_27c (commit 8cc1d5c) the quiescent current spreads from 6.21 to 9.79 uA, so the row holds in every sample, the latched sample 27 included (9.34 uA). The offset spreads 1.27 mV rms, inside the 3 mV stretch row.

The `op` bench also runs at 0.2 V and 0.4 V input, where the figures are not judged. The input pair has no tail, so its current follows the input level.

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
| M9S | 10 | 2 | 8 | +0.02% | +0.02% | sf_0c | -0.02% | -0.03% | ff_0c | -0.02% | -0.03% |
| M1S | 10 | 1 | 8 | -0.25% | -0.22% | fs_0c | -0.38% | -0.53% | ss_0c | -0.45% | -0.49% |
| M11S | 0.42 | 4 | 3 | +111.05% | +112.97% | ss_0c | +201.40% | +203.74% | fs_0c | +171.69% | +175.04% |

Every device with 10 um fingers, whose width is the tables' own, is inside 3 %. MS sits between grid points on vsg and carries up to 3 % from the interpolation. A trial with M7 and M8 on 5 um fingers, in the model's bin from 5 to 7 um, carried 24 to 42 % more than the tables and was dropped. M11 and M11S, with fingers under 1 um in another width bin of the model, carry about half of the tables' current at the same bias, and up to a third at ss_0c. Both are listed misses. Their currents are still held: the `VNR` replica has M11's own fingers, and M11S is sized at its strongest corner, where the tables overstate it.

## 8. Loop Gain

### 8.1 Figures

The `loop` bench (`benches/loop.sp`) runs the OTA as a unity-gain buffer with `INP` at 0.3 V, 2 pF at `OUT` and `IREF` from its own 0.6 V source, as in the `op` bench. The loop is broken between `OUT` and `INN` by Tian's probe, a 0 V source in series with the loop and a current source into `OUT`. Two AC runs, one with each injection, give the voltage and current loop gains Tv and Ti, which are combined into T = (Tv Ti - 1)/(Tv + Ti + 2), so the loading of `OUT` by `INN` is kept. `gain_db` is |T| at 0.1 Hz in dB with the sign of the real part of T there, so a flipped loop around a latched stage prints a negative gain (design review R2). `ugf_mhz` is the first falling crossing of 0 dB and `pm_deg` is 180 deg plus the continuous phase of T there. The bench then repeats at 0.2 V and 0.4 V input and prints the same figures under their own names, which are not judged. A measure that fails at 0.3 V voids the run. At 0.2 and 0.4 V the buffer can be latched or never reach unity gain, so the UGF and phase margin measures there are listed in the bench's `may_fail`.

The figures at every corner, from `signoff sim signoff/ota.toml op loop rejection startup powerdown --schematic --samples 40` on the netlist of commit 8cc1d5c, are given in the table below. A figure marked none was not measured, because T never falls through 0 dB below 100 MHz.

| Corner | Gain (dB) | UGF (MHz) | PM (deg) | Gain at 0.2 V (dB) | UGF at 0.2 V (MHz) | PM at 0.2 V (deg) | Gain at 0.4 V (dB) | UGF at 0.4 V (MHz) | PM at 0.4 V (deg) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27c | 62.47 | 1.410 | 65.3 | -32.92 | 0.097 | 87.4 | 61.09 | 0.816 | -19.8 |
| tt_0c | 62.06 | 1.347 | 63.2 | -186.97 | none | none | 61.84 | 0.761 | -29.9 |
| tt_85c | 62.31 | 1.434 | 70.7 | -32.56 | 0.117 | 88.8 | 48.80 | 0.695 | -1.0 |
| ss_0c | 60.27 | 1.011 | 63.6 | -180.27 | none | none | 61.21 | 0.507 | -49.2 |
| ss_85c | 62.34 | 1.163 | 75.7 | -34.82 | 0.092 | 89.2 | 50.89 | 0.759 | 4.4 |
| ff_0c | 61.21 | 1.469 | 61.4 | -181.59 | none | none | 61.91 | 0.837 | -38.4 |
| ff_85c | 73.98 | 2.091 | 74.0 | -27.88 | 0.133 | 87.2 | 49.49 | 0.869 | 2.3 |
| sf_0c | 61.98 | 1.427 | 61.3 | -191.91 | none | none | 39.07 | 0.007 | 71.4 |
| sf_85c | 63.25 | 1.430 | 71.4 | -139.30 | none | none | 53.31 | 1.016 | 2.6 |
| fs_0c | 61.32 | 1.084 | 66.0 | -26.45 | 0.064 | 85.5 | 60.75 | 0.620 | -54.9 |
| fs_85c | 66.08 | 1.128 | 82.9 | -115.08 | none | none | 31.87 | 0.934 | 27.9 |

The table below gives the four binding rows of this step at 0.3 V input with the margin of each to its limit, from the same run. A negative margin is a miss.

| Corner | Gain (dB) | Margin (dB) | UGF (MHz) | Margin | PM (deg) | Margin (deg) | Iq (uA) | Margin (uA) |
|---|---|---|---|---|---|---|---|---|
| tt_27c | 62.47 | +2.47 | 1.410 | +41.0 % | 65.3 | +10.3 | 7.60 | +2.40 |
| tt_0c | 62.06 | +2.06 | 1.347 | +34.7 % | 63.2 | +8.2 | 7.11 | +2.89 |
| tt_85c | 62.31 | +2.31 | 1.434 | +43.4 % | 70.7 | +15.7 | 8.50 | +1.50 |
| ss_0c | 60.27 | +0.27 | 1.011 | +1.1 % | 63.6 | +8.6 | 5.89 | +4.11 |
| ss_85c | 62.34 | +2.34 | 1.163 | +16.3 % | 75.7 | +20.7 | 7.42 | +2.58 |
| ff_0c | 61.21 | +1.21 | 1.469 | +46.9 % | 61.4 | +6.4 | 7.69 | +2.31 |
| ff_85c | 73.98 | +13.98 | 2.091 | +109.1 % | 74.0 | +19.0 | 12.24 | -2.24 |
| sf_0c | 61.98 | +1.98 | 1.427 | +42.7 % | 61.3 | +6.3 | 7.39 | +2.61 |
| sf_85c | 63.25 | +3.25 | 1.430 | +43.0 % | 71.4 | +16.4 | 8.48 | +1.52 |
| fs_0c | 61.32 | +1.32 | 1.084 | +8.4 % | 66.0 | +11.0 | 6.28 | +3.72 |
| fs_85c | 66.08 | +6.08 | 1.128 | +12.8 % | 82.9 | +27.9 | 8.46 | +1.54 |

Gain, UGF and phase margin are met at every corner. The thinnest margins are at ss_0c, 0.27 dB of gain and 1.1 % of UGF, where the nfet's gm/ID is highest but its current, set through `VBN` at the edge of its window, is lowest. Step 10's header of 96 fingers of 10/1 um took 0.19 dB and 0.6 % of those margins against step 9's (section 17). The quiescent current is missed at ff_85c alone (section 6.1).

Over the 40 mismatch samples at tt_27c, the gain spreads from 58.18 to 83.68 dB with 9 samples under 60 dB, besides sample 27, whose stage 1 is latched and whose loop is flipped (-93.59 dB). The UGF spreads from 1.030 MHz (sample 33) to 2.010 MHz, and the phase margin from 59.1 to 72.3 deg, so the UGF and phase margin rows are met in every sample. The mismatch draws are taken device by device in the netlist's order, so adding or removing a device changes every sample's draw: on step 9's netlist samples 10 and 14 were latched, on commit 335e04b's none was and the worst gain was 58.47 dB, and on this one sample 27 is. About one sample in forty latches, whichever the draw.

At 0.2 V input the buffer is latched or its loop is flipped at every corner, and at 0.4 V the phase margin is negative at six corners. These figures are not judged (design review R14), and the `step` and `thd` benches cross the range.

### 8.2 Stage 2 in the Mirror Form

Steps 7 and 8 drew stage 2 as a copy of stage 1 with `OUT` taken from one side. There `INN` reached X1, the side that feeds `OUT`, only through the correction mirror, so near the UGF only about a quarter of gm9 drove Cc. The UGF was 0.38 to 0.61 MHz and the phase margin 34 to 49 deg at the eleven corners at commit 75f9fa8, and three attempts at that form (Cc halved, stage 2's current doubled and `CANCEL` at 0.8) moved neither row past its limit (design review R33). The mirror form takes both sides of stage 1 into `OUT`, and the X2 network gives X2 the same load as X1, so the whole of gm9 drives Cc.

With the stage 2 pair at L = 4 um and M7 and M8 then on 5 um fingers, the first sizing of this step (eight 10 um fingers at 1.76 uA, Cc 0.66 pF) gave 68.7 to 73.1 dB, 1.40 to 1.87 MHz and 36 to 55 deg, because X1 held 2.1 pF of stage 2 gates. Raising Cc to 2.62 pF gave 52 to 75 deg, and trading Rc against the output pole moved the phase margin and the UGF against each other: 0.6 times the design Rc gave 55.0 deg at ff_0c but 0.82 MHz at fs_85c, 0.8 times gave 56.4 deg and 0.93 MHz (runs of `signoff sim signoff/ota.toml loop --schematic --samples 0` outside the tests). At L = 2 um the same current holds half the gate charge at X1, and all three rows are met with the design Rc.

### 8.3 Output Pole

A run at tt_27c outside the tests gives the output pole beside its bound (design review R38). It drives `INP` with `INN` held at DC from `OUT` through 1e12 H and grounded at AC through 1 F, on a copy of the netlist of commit c00742a whose Rc strips are 1 mOhm resistors, and fits A0 (1 - s/z) over (1 + s/p1)(1 + s/p2)(1 + s/p3) to the response from 10 Hz to 30 MHz (a least-squares fit on the logarithm, rms error 0.11). The fit gives p2 = 2.09 MHz with a right-half-plane zero at 3.05 MHz, against 1.53 MHz from the design code. The bound fT Cc/(Cc + C_X1) is 6.1 MHz, with fT = 10.4 MHz for M9S at its tt_27c bias (gm 0.583 uS and cgg 8.9 fF per um of width, from the tables), Cc = 1.31 pF and C_X1 = 0.93 pF. Without Rc the same break gives 1.00 MHz and 46.8 deg, and with Rc 1.50 MHz and 71.4 deg. That break reads about 7 % and 5 deg above Tian's probe, because it leaves the input's capacitance off `OUT` (section 8.4).

### 8.4 Second Measurement

A second measurement at tt_27c checks the probe (pytest `tests/test_loopcheck.py`, `benches/loopcheck/loopcheck.py`). It runs `benches/loopcheck/middlebrook.sp`, Middlebrook's double injection with the voltage injected between two 0 V sense sources and the current injected on the `INN` side, and fails when the two methods differ by more than 0.5 dB in gain, 3 % in UGF or 2 deg in phase margin. They agree within 0.0001 dB, MHz and deg (62.40 dB, 1.392 MHz, 65.9 deg) on the netlist of commit c00742a.

The break used by the design review, `INN` held at DC through 1e12 H from `OUT` and driven at AC through 1 F, reads high, 1.50 MHz and 71.4 deg at tt_27c (section 8.3). It leaves off `OUT` the load of `INN`, which in step 7's design was 0.68 to 0.78 pF between 10 Hz and 0.5 MHz against the 2 pF of CL.

## 9. Hand Model

`benches/hand_model.py` (pytest `tests/test_hand_model.py`) reads the `.op` gm, gds and gmbs of the schematic at tt_27c in the `op` bench's buffer, and R1, Rc and Cc from `views/ota.spice`. Stage 1's gain is gm9 over the conductance at X1 (the gds of M9, M1, M2 and M11 and 1/R1) less gm of M11. Stage 2's gain is gm9S over the conductance at `OUT` (the gds of M9S, M1S and M11S) less the conductance that the bulk-driven pair returns through the mirror, gmbs of M12S times the mirror's gain from Y2 to `OUT`. The gain at `OUT` is the product of the two, and the UGF is gm9 over 2 pi Cc. Both are compared with the loop bench at tt_27c (`benches/loop.sp` through `benches/loopcheck/loopcheck.py`) as linear values, and each must agree within 30 %. The figures below are from the test's report on the netlist of commit c00742a.

| Figure | Hand model | Loop bench | Disagreement | Within 30 % |
|---|---|---|---|---|
| gm9, conductance at X1, gm of M11 | 10.15 uS, 681.2 nS, 428.6 nS | | | |
| Stage 1 gain | 40.18 | | | |
| gm9S, conductance at `OUT`, returned conductance | 44.89 uS, 1415.3 nS, 62.4 nS | | | |
| Mirror's gain, conductance at Y2 | 0.970, 44.55 uS | | | |
| Stage 2 gain | 33.18 | | | |
| DC gain at `OUT` | 1333.0 (62.50 dB) | 1318.8 (62.40 dB) | +1.1 % | yes |
| UGF | 1.233 MHz | 1.392 MHz | -11.4 % | yes |

Both agree. The model's UGF is low by 11 %, because the X2 path reaches `OUT` through the mirror with a gain that the output pole lifts slightly near the UGF. The tests also check the model's rule, the stage 2 devices read from the netlist, a latched stage in either stage, rewired stage 2 nets, and missing or garbled inputs.

## 10. Faults

Two planted faults are patches in `tests/faults/`, listed in `signoff/ota.toml`, which `signoff run` applies to a copy of the project before it runs `make views` and the row's bench. `cc_quarter` draws each Cc unit at half its side in the design code, a quarter of the capacitance, and must fail `spec:phase_margin`. `m6_shrink` writes the core's M6 fingers at a fifth of their width, with the bias cell's replica of it unchanged, and must fail `spec:gain`. Both follow the mirror-form design code.

`signoff run signoff/ota.toml` on a clone of commit c00742a caught both, because both rows now pass without their fault. The loop bench on each faulted netlist gives the figures below at the eleven corners.

| Fault | Row | Without the fault | With the fault |
|---|---|---|---|
| `cc_quarter` | phase margin | 61.8 to 83.6 deg | 10.9 deg at ff_0c to 21.1 deg at fs_85c |
| `m6_shrink` | gain | 60.46 to 76.10 dB | 35.02 to 59.40 dB, every corner missed |

## 11. Crossings

The `op` and `loop` benches at the crossings of the plan's section 6.3 are in `doc/crossings.md`, run on the mirror form of commit c00742a, whose figures are given here. At ss 0 C and 0.57 V, `VL` runs out of range at the top, X sits 103 mV low and the loop gives 54.62 dB, 0.268 MHz and 12.6 deg. On the netlist of commit 02c9799 the buffer does not settle after `EN` at that crossing (OTA Crossings, row C1). At ss 0 C with low resistance the gain is 55.85 dB, and with low capacitance the phase margin is 53.9 deg. At ff 85 C with high resistance and capacitance the current is 10.37 uA. The crossings are not judged by `signoff run`.

## 12. Rejection

The `rejection` bench (`benches/rejection.sp`) closes the buffer's loop at DC from `OUT` to `INN` through 1e12 H, which holds the operating point, and opens it at AC through 1 F at `INN`. In that one set-up three AC runs at 1 kHz give the differential gain (over the measured v(`INP`) - v(`INN`)), the gain from a common-mode signal on both inputs and the gain from `VDD`, all to `OUT`, with `INP` at 0.3 V and 2 pF at `OUT`. `cmrr_db` is the differential gain over the common-mode gain and `psrr_db` the differential gain over the supply gain, both in dB, so good rejection is positive. The figures below are from `signoff sim` on the netlist of commit 8cc1d5c (section 8.1), with Y2 from the operating-point check (section 6).

| Corner | CMRR (dB) | PSRR (dB) | Y2 (V) |
|---|---|---|---|
| tt_27c | 62.36 | 70.81 | 0.303 |
| tt_0c | 77.92 | 62.02 | 0.268 |
| tt_85c | 50.92 | 60.02 | 0.376 |
| ss_0c | 91.69 | 53.50 | 0.217 |
| ss_85c | 59.56 | 86.48 | 0.319 |
| ff_0c | 56.84 | 85.85 | 0.326 |
| ff_85c | 43.36 | 40.42 | 0.414 |
| sf_0c | 58.81 | 52.70 | 0.154 |
| sf_85c | 81.57 | 61.67 | 0.269 |
| fs_0c | 48.36 | 52.43 | 0.382 |
| fs_85c | 28.29 | 34.91 | 0.482 |

CMRR is met at tt_27c, tt_0c, ss_0c and sf_85c (62.36 to 91.69 dB) and missed at the seven other corners, down to 28.29 dB at fs_85c. Stage 1 has no tail, so X's common mode follows the input's, and the mirror of stage 2 rejects it only as far as its two sides match. Y2, the mirror's diode, stands at `OUT`'s level only where the mirror's VSG is near 0.3 V. The corners where Y2 stands highest above `OUT` (0.376 to 0.482 V at tt_85c, ff_85c, fs_0c and fs_85c) give the four lowest figures (28.29 to 50.92 dB). At sf_0c, where Y2 is at 0.154 V, M10S keeps only 0.15 V across it and CMRR is 58.81 dB. PSRR, a stretch row of 50 dB, is missed at ff_85c and fs_85c (40.42 and 34.91 dB).

Three variants of this step were run with the rejection bench at the eleven corners (`signoff sim signoff/ota.toml op loop rejection --schematic --samples 0`, outside the tests, M7 and M8 then on 5 um fingers), and none met the row at every corner.

| Attempt | Change | CMRR over the corners | Corners under 60 dB |
|---|---|---|---|
| 1 | stage 2's pair at L = 4 um, Cc 0.66 pF | 36.05 dB (fs_85c) to 76.59 dB | five |
| 2 | M6 gated by `VL` (section 6.1), X within 10 mV of 0.3 V at every corner | 28.44 dB (fs_85c) to 73.66 dB | seven |
| 3 | M6's finger at 7.0 um | 28.97 dB (fs_85c) to 77.87 dB | seven |

Holding X at its level (attempt 2) leaves fs_85c where it was, so the level shift is not the cause there. A mirror whose diode follows `OUT`'s level over the corners, or a stage 1 with less common-mode gain, is the lever, and the row stays in `signoff/pending` with its figure.

Over the 40 mismatch samples at tt_27c (commit 8cc1d5c), CMRR spreads from 37.24 dB (sample 12) to 73.26 dB, with six samples at 60 dB or more, and sample 27, whose stage 1 is latched, reads -5.99 dB. The `cmrr_mismatch` row is expected to miss (design review R3), and its study belongs to step 12 (`unbuilt:ota:study:cmrr_mismatch`).

A second calculation compares one draw's CMRR with gm over delta-gm of the input pair (pytest `tests/test_cmrr_hand.py`, `benches/cmrr_hand.py`). It runs the bench at tt_27c with mismatch on and the seeds of samples 1 to 3, which give the same draws as the sign-off's samples (42.70, 45.03 and 52.70 dB in both), and compares the draw whose pair has the largest delta-gm over gm, seed 1, within 3 dB. The bench gives 42.70 dB against 27.80 dB from the pair's gm over delta-gm (4.07 %), +14.90 dB, a listed miss. Seed 2, with a delta-gm of 0.65 %, agrees within 1.26 dB. As in step 8, X, VX and VCMC follow the input common mode, so the other matched pairs of stage 1 convert it too, and the formula of design review R3 holds only for the input pair's share.

## 13. Noise

The `noise` bench (`benches/noise.sp`) runs `.noise` of the buffer with `INP` at 0.3 V and prints the input-referred density at 1 kHz, `vn_nv`. The kit's res_xhigh_po has a noiseless body in ngspice, so the figure leaves out the thermal noise of R1, R2 and Rc. The estimate 4kT/R1 on each side, referred through gm9, would add about 171 nV2/Hz, about 1 % on `vn_nv` (not run). The figures below are from `signoff run signoff/ota.toml` on the schematic netlist, on a clone of commit c00742a. Every corner meets the stretch row of 200 nV/rtHz.

| Corner | Input noise (nV/rtHz) |
|---|---|
| tt_27c | 89.0 |
| tt_0c | 84.5 |
| tt_85c | 99.3 |
| ss_0c | 88.1 |
| ss_85c | 105.6 |
| ff_0c | 82.0 |
| ff_85c | 96.9 |
| sf_0c | 85.6 |
| sf_85c | 101.4 |
| fs_0c | 86.6 |
| fs_85c | 101.5 |

A hand sum at tt_27c checks the bench within 20 % (pytest `tests/test_noise_sum.py`, `benches/noise_sum.py`). It takes the `.op` of the same netlist. The thermal part of each device is 2q|Id|, the weak-inversion form, referred to the input through the `.op` gm of the input device on its side (10.13 uS). The flicker part is taken from ngspice's own per-device contributions at 1 kHz, which `noise` keeps when its fifth argument is not zero (`onoise.m.PATH.1overf`). The sum holds M9 and M10, the loads M1 and M4, the correction mirror M2 and M3 with M5, M7 and M8 that feed it, and M11 and M12. By ngspice's per-device totals these carry 99.96 % of the output noise power, and a test checks that they carry over 99 %. Stage 2's devices are referred through gm9S and stage 1's gain of about 40, and Y2's through the mirror's gain as well, and together they carry under 0.03 %. The level shift, the bias cell and the rails reach X1 and X2 in common mode.

The table below gives the hand sum at tt_27c in nV2/Hz at the input.

| Group | Thermal, 2q Id | Flicker, from ngspice | Share of the sum |
|---|---|---|---|
| M9, M10 | 2593 | 1071 | 47.8 % |
| M2, M3 | 1294 | 901 | 28.6 % |
| M1, M4 | 1425 | 250 | 21.8 % |
| M11, M12 | 111 | 28 | 1.8 % |
| M5, M7, M8 | under 0.001 | under 0.001 | 0 % |
| M9S, M10S, M1S, M4S, M11S, M12S | 0.69 | 1.36 | 0.03 % |

The sum is 87.61 nV/rtHz against 88.96 nV/rtHz from the bench, -1.5 %, on the netlist of commit c00742a. The agreement of the groups is looser than that of the total. The kit's model (`tnoimod` = 1) gives the input pair 1.56 times 2qId and M11 and M12 1.45 times, while the PMOS loads and mirror, nearer moderate inversion at a gm/ID of about 18, get 0.50 to 0.57 times. These errors partly cancel in the total.

## 14. Distortion

The `thd` bench (`benches/thd.sp`) drives the buffer's `INP` with a 1 kHz sine of 200 mVpp around 0.3 V, with 2 pF at `OUT`. The transient uses gear integration with the step held at 100 ns, runs for 1.5 ms, and keeps the period from 0.5 to 1.5 ms, which is written on a uniform grid. The post script `benches/thd/thd.py` projects the record on the fundamental and its harmonics 2 to 10 over its whole periods, and prints `thd_pct`, the root sum square of harmonics 2 to 10 over the fundamental. It also prints `residual_mv`, the peak of `OUT` less its mean and harmonics 1 to 10, which shows an oscillation. It refuses a missing or garbled record, uneven steps, a record that is not a whole number of periods, and fewer than 100 points a period. Its tests cover a pure sine (under 0.01 %), a planted 1 % third and second harmonic (1 % within 0.05) and each refusal (pytest `tests/test_thd.py`).

The step was chosen again for step 10's design. `OUT` still carries an oscillation near the top of the sine at some corners (0.9 MHz at tt_27c and 0.62 MHz at ss_0c), and gear damps it when the step is coarse, so the step must stay fine. The table below gives `thd_pct` at four corners with steps from 25 ns to 1 us (runs of the bench on the netlist of commit 335e04b outside the tests, one thread each).

| Corner | 25 ns | 50 ns | 100 ns | 200 ns | 1 us |
|---|---|---|---|---|---|
| tt_27c | 0.3996 | 0.3961 | 0.3861 | 0.3863 | 0.3876 |
| ss_0c | 0.7828 | 0.7948 | 0.7799 | 0.7274 | 0.2800 |
| ff_85c | 1.3023 | 1.3023 | 1.3023 | 1.3023 | 1.3023 |
| fs_85c | 8.4213 | 8.4213 | 8.4213 | 8.4214 | 8.4221 |

At 100 ns the bench reads within 0.015 points of the run at half the step at each of the four corners, while 200 ns reads 0.053 points low at ss_0c and 1 us loses the oscillation. The step is therefore 100 ns, which halves the bench's run against 50 ns (48 to 64 s a corner on one core, against 94 to 121 s). Step 8's runs of 2 ms showed the periods from 0.5 to 1.5 ms and from 1 to 2 ms reading the same THD within 0.05 points at every corner (commit d809603), so the bench keeps the period after 0.5 ms.

The THD and the residual below are from `signoff run signoff/ota.toml` at commit 335e04b, at the eleven corners on the schematic netlist.

| Corner | THD (%) | Residual at `OUT` (mV) |
|---|---|---|
| tt_27c | 0.39 | 20.9 |
| tt_0c | 0.33 | 24.3 |
| tt_85c | 0.64 | 0.0 |
| ss_0c | 0.78 | 26.3 |
| ss_85c | 0.39 | 0.0 |
| ff_0c | 0.66 | 29.8 |
| ff_85c | 1.30 | 0.0 |
| sf_0c | 2.92 | 31.7 |
| sf_85c | 0.19 | 0.0 |
| fs_0c | 1.49 | 34.6 |
| fs_85c | 8.42 | 0.6 |

These figures hold for the 1 kHz sine only, and an input held near 0.4 V leaves `OUT` oscillating at the corners where the loop's phase margin there is negative (section 8.1).

The stretch row of 1 % is met at seven corners, from 0.19 % at sf_85c, and missed at ff_85c (1.30 %), fs_0c (1.49 %), sf_0c (2.92 %) and fs_85c (8.42 %). Step 9's design, whose `VL` servo oscillated, read 1.22 to 15.39 %. The residual of 20.9 to 34.6 mV at the six corners at 0 C and 27 C is the buffer's own oscillation at the top of the sine, where the input pair has no tail and its gm rises steeply, and the `loop` bench's phase margin at 0.4 V input is negative at five of those corners (section 8.1). At the 85 C corners the residual is under 1 mV, and the distortion there is static: at fs_85c the buffer's offset at 0.4 V input is 46.8 mV (the `op` bench's `offset_mv_cm400`, commit 8cc1d5c), so the top of the sine is flattened.

A second method checks the script at tt_27c (pytest `tests/test_thdcheck.py`, `benches/thd/thdcheck.py`). ngspice's `fourier` refuses a record of exactly one period ("wavelength longer than time span"), so the check runs the bench's deck with the record kept from 0.45 ms, adds `fourier` on `OUT`, which takes the record's last period, and gives the script that same period, from 0.5 to 1.5 ms, cut from the record. With the 100 ns step both read 0.3861 % at tt_27c on the netlist of commit 335e04b, against a bound of 5 %. Both read the same samples, so the check catches an error in the script's harmonics, scaling or window, not one of the simulation; the step runs above cover the simulation.

## 15. Servo Loops

The three rails are held by servo loops in `ota_bias`. `VBN` and `VNR` are each a replica whose bulk is tied to its drain, so the loop closes through the device's own bulk transconductance with one node, the rail, inside it. `VL` is held by an error amplifier, a 10 um M9 finger with its gate at the replica's X, driving `VL` against a PMOS source of 0.22 uA. That loop runs through the replica's half circuit (`VL` to M6's bulk, VXR, the loads and X) and its plant gain from `VL` to X is 2.26 at tt_27c. Its dominant pole is set by the 10.91 pF capacitor from `VL` to VDDA. The earlier servo had no such capacitor. Its loop gain, broken at the error amplifier's gate on the netlist of commit 9a18ae3 at tt_27c, was 39.1 dB at DC with a peak of 54.6 dB near 10 kHz and its phase through 180 deg there, and it crossed 0 dB at 2.55 MHz with a negative margin. The peak came from the coupling of the `VL` loop to the `VBN` loop, and it vanished with `VBN` held by a source (39 dB with a first pole near 80 kHz, still unstable at 2.55 MHz). With 10 pF on `VL` the same break read 233 kHz and 74 deg, with 20 pF 109 kHz and 88 deg, and with 5 pF 426 kHz and 59 deg (runs outside the tests). The kept 10.91 pF sits at VDDA rather than at `VSS`, because then `VL` starts above its operating point when the header closes and settles from above, where its error amplifier is strong (section 16).

The loop check (`benches/servo/servo.py`, run by pytest `tests/test_servo.py` at the eleven corners) breaks each loop at its error amplifier with a Tian probe (`VBN` and `VNR` at the replica's bulk, `VL` at the error amplifier's gate) and gives the loop gain at 1 Hz, the unity-gain frequency and the phase margin at every downward crossing of 0 dB, once with the rail ports unloaded and once with 10 pF on each. Every loop must have at least 60 deg. A loop without a crossing, for example one whose gain stays under 0 dB, is a miss, because the servo then does not hold its rail. The table below gives the figures on the netlist of commit f894ec8, unloaded and with 10 pF on each port. The 10 pF move no figure by more than a few per cent, because each port hangs from its rail through 10 MOhm.

| Corner | `VBN` gain (dB) | `VBN` UGF (kHz) | `VBN` PM (deg) | `VNR` gain (dB) | `VNR` UGF (kHz) | `VNR` PM (deg) | `VL` gain (dB) | `VL` UGF (kHz) | `VL` PM (deg) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27c | 18.20 | 75.1 / 73.0 | 112.7 / 116.5 | 23.82 | 717 / 780 | 95.0 / 96.9 | 39.13 | 212.1 / 212.5 | 80.0 / 80.3 |
| tt_0c | 18.80 | 77.1 / 75.4 | 111.7 / 115.3 | 22.99 | 752 / 812 | 94.6 / 96.1 | 36.09 | 273.6 / 274.1 | 75.8 / 76.0 |
| tt_85c | 15.66 | 67.5 / 64.4 | 115.7 / 120.6 | 21.81 | 628 / 694 | 98.4 / 101.9 | 36.83 | 100.5 / 100.8 | 86.9 / 87.6 |
| ss_0c | 8.03 | 55.5 / 52.6 | 128.0 / 131.6 | 14.68 | 661 / 707 | 101.1 / 101.6 | 19.66 | 240.1 / 240.4 | 88.2 / 88.4 |
| ss_85c | 6.54 | 43.9 / 39.3 | 133.1 / 138.2 | 16.22 | 544 / 598 | 101.9 / 104.0 | 30.06 | 122.3 / 122.6 | 87.0 / 87.4 |
| ff_0c | 25.37 | 85.2 / 83.1 | 108.2 / 112.4 | 25.18 | 807 / 878 | 93.2 / 96.8 | 42.05 | 201.1 / 201.3 | 82.8 / 83.2 |
| ff_85c | 17.27 | 72.4 / 67.8 | 115.5 / 121.2 | 11.68 | 620 / 654 | 116.4 / 124.6 | -4.86 | none | none |
| sf_0c | 25.93 | 82.5 / 81.1 | 106.8 / 110.7 | 25.08 | 739 / 805 | 94.6 / 96.3 | 41.54 | 151.9 / 152.0 | 99.8 / 100.0 |
| sf_85c | 1.09 | 13.4 / 4.7 | 161.5 / 171.3 | -4.45 | none | none | 24.79 | 96.5 / 96.7 | 92.1 / 92.8 |
| fs_0c | 3.11 | 32.8 / 27.5 | 147.0 / 151.6 | 10.88 | 663 / 709 | 106.0 / 108.2 | 23.29 | 167.6 / 167.8 | 83.6 / 84.0 |
| fs_85c | 0.22 | 4.4 / 0.9 | 172.1 / 176.2 | 11.22 | 604 / 655 | 106.9 / 110.6 | -2.44 | none | none |

Every loop with a crossing has at least 75.8 deg (`VL` at tt_0c). Three loops have no gain at all and are listed misses: `VL` at ff_85c and fs_85c, where `VL` stands at 0.030 and 0.066 V, at or near its floor, and `VNR` at sf_85c, where `VNR` stands at 0.047 V. A bulk near its source moves the device's current little, so the loop gain falls under unity, and these are the corners where the rail leaves its window (section 6.1, design review R39). `VBN` keeps 0.22 dB at fs_85c and 1.09 dB at sf_85c, so it holds its rail there only just.

The second calculation compares the `VL` loop's unity-gain frequency at tt_27c with gm over C of its dominant node, gm_ME A_p / (2 pi C_VL), with gm_ME = 5.18 uS from the `.op`, the plant gain A_p = 2.26 from `VL` to X at 1 Hz (with the error amplifier's drain held and `VL` driven) and C_VL = 10.91 pF. The hand value is 170.6 kHz against 212.1 kHz from the probe, a ratio of 1.24, outside the 0.8 to 1.1 that the test set before the run, so the case is a listed miss. The plant gain is not flat: it rises from 2.26 at DC to about 2.75 above 100 kHz with `VBN` and `VNR` held, and to 2.94 near 250 kHz with them free. Between 10 and 50 kHz the loop's magnitude times frequency is 164 to 170 kHz, within 4 % of the hand value (runs outside the tests).

## 16. Start-up

The `startup` bench (`benches/startup.sp`) runs the unity-gain buffer with `INP` at 0.3 V and 2 pF on `OUT`, `IREF` on throughout and `EN` rising at 1 us. The final value of `OUT` comes from a separate operating point with `EN` high, and the run is void when it lies more than 30 mV from `INP`. `settle_us` is the time from the `EN` edge to the last entry of `OUT` into the 1 % band around that value, the later of two runs of 31 us, one with the rail ports unloaded and one with 10 pF on each. A run that ends with `OUT` outside its band, or that finds no entry, is void. The bench also prints each run's figure and each rail's largest distance from its operating point at the end of the runs, watched at the servo's own nets. The table below gives the bench's figures from `signoff sim` on the netlist of commit 8cc1d5c (section 8.1).

| Corner | `settle_us` (us) | Unloaded (us) | 10 pF (us) | `VBN` end (mV) | `VNR` end (mV) | `VL` end (mV) |
|---|---|---|---|---|---|---|
| tt_27c | 3.43 | 3.16 | 3.43 | 13.7 | 29.5 | 2.3 |
| tt_0c | 3.86 | 3.86 | 3.73 | 17.2 | 34.7 | 1.6 |
| tt_85c | 4.20 | 4.13 | 4.20 | 4.8 | 13.8 | 4.7 |
| ss_0c | 8.54 | 6.51 | 8.54 | 15.8 | 36.1 | 2.0 |
| ss_85c | 7.29 | 6.61 | 7.29 | 5.9 | 20.8 | 4.8 |
| ff_0c | 3.19 | 3.19 | 2.88 | 17.2 | 31.1 | 2.8 |
| ff_85c | 2.98 | 2.79 | 2.98 | 3.5 | 4.8 | 1.1 |
| sf_0c | 5.20 | 4.80 | 5.20 | 13.4 | 26.4 | 2.3 |
| sf_85c | 4.40 | 4.40 | 4.30 | 5.1 | 3.0 | 7.7 |
| fs_0c | 4.28 | 4.07 | 4.28 | 15.6 | 37.9 | 5.2 |
| fs_85c | 1.61 | 1.59 | 1.61 | 8.2 | 24.7 | 19.8 |

The row is met at every corner, 8.54 us at ss_0c at the worst against 20 us. Over the 40 mismatch samples at tt_27c `settle_us` spreads from 3.32 to 3.70 us (sample 27, the latched one), so `startup_mismatch` is met too.

`OUT` settles before the rails do. In the unloaded run at tt_27c, `OUT` enters its band at 3.1 us, while `VBN`, `VNR` and `VL` come within 2 mV of their operating points 31 to 32 us after the edge (a run outside the sign-off). VCM rises from `VSS` with a time constant of about 9 us, set by the divider's 2.5 MOhm and the replicas' gates, and each rail follows it. The buffer's output does not wait for them, because its offset moves by only microvolts when `VBN` moves by 0.1 V, and by under 3 mV when `VL` lies anywhere from 0 to 0.35 V at tt_27c (operating points with the rail held by a source, outside the tests). A `VL` above its operating point, in contrast, raises X and can saturate stage 2 (at tt_27c, `VL` held 30 mV high left `OUT` at `VSS` in one operating point), which is why `VL` is brought down onto its value from above by the strong side of its error amplifier. With 10 pF on the ports, a port lags its rail with a time constant of 100 us, and the current through its 10 MOhm, 35 to 47 nA at first, pulls the rail by up to a tenth of the lag, which is the 13 to 38 mV of `VBN` and `VNR` in the table. The fresh review of step 10 ran the bench's set-up to 600 us: at tt_27c the ports enter their 1 % band 463 to 519 us after `EN`, and VNRI, the servo's own net, re-enters its band at 273 us (252 us at ss_0c). Unloaded, the rails enter their bands 26.5 to 28.3 us after `EN` at tt_27c and 41 to 47 us at ff_85c, following VCM, and at ff_85c `VNR` overshoots to 365 mV against its final 87 mV. A 30 mV step of the buffer 20 us after `EN` at ff_85c overshoots by 5.5 mV, against 4.2 mV for the same step at 420 us (design review G1 and G2). The row judges `OUT` alone and is met, but the bias is still moving for tens of microseconds unloaded and for hundreds with a probe on a port, and both are listed weaknesses. Without the isolation, the rails charged their 10 pF from their 0.11 to 0.22 uA sources, and `OUT` had not settled 39 us after the edge at tt_27c and sf_0c (runs outside the tests).

A first version of the bias cell's start-up was tried on the way. With the VCM divider of 20 MOhm halves switched at its foot, VCM started at `VDD`, every replica gate was high, X stood at VDDA and `OUT` stayed at 0.08 V for 25 us at tt_27c. With the divider switched at its top and VCM rising from `VSS`, every replica approaches its bias from below.

The second calculation compares `settle_us` at tt_27c with the slowest servo's closed-loop time constant plus the output's slew time (pytest `tests/test_startup.py`), within a factor of two.

## 17. Power-down

The `powerdown` bench (`benches/powerdown.sp`) holds `EN` low and prints `ipd_na`, the current from `VDD` and `IREF`. `IREF` is 27.5 nA at every corner and flows to `VSS` through its diode, and the rest is leakage, nearly all of it the header's. The table below gives the bench's figures from `signoff sim` on the netlist of commit 8cc1d5c, with VDDA as the header leaves it.

| Corner | `ipd_na` (nA) | VDDA (mV) |
|---|---|---|
| tt_27c | 30.2 | 50.6 |
| tt_0c | 27.8 | 50.4 |
| tt_85c | 137.4 | 59.8 |
| ss_0c | 27.6 | 73.1 |
| ss_85c | 42.4 | 55.4 |
| ff_0c | 31.5 | 49.3 |
| ff_85c | 768.5 | 70.8 |
| sf_0c | 27.6 | 104.0 |
| sf_85c | 31.7 | 54.2 |
| fs_0c | 52.5 | 51.7 |
| fs_85c | 2549.3 | 105.3 |

The stretch row of 50 nA is met at seven corners and missed at tt_85c, ff_85c, fs_0c and fs_85c, 2.55 uA at fs_85c at the worst, of which 2.47 uA flow through the header and 43 nA through the VCM divider's switch, which a pull-down holds at `VSS` (design review G3). The header must supply the block's current with little drop at sf_0c, and its off current at fs_85c grows with the same width. The table below gives the header's drop at 7.6 uA at sf_0c and its off current at fs_85c with 0.6 V across it, from one operating point of the header alone at each corner (runs outside the tests), and, where it was run, the gain and UGF of the whole block at ss_0c, the corner where they are closest to their rows.

| Header | Drop at sf_0c (mV) | Off current at fs_85c (uA) | Gain, UGF at ss_0c |
|---|---|---|---|
| 8 fingers of 10/0.35 um, step 9's | 13.7 | 14.0 | 60.34 dB, 1.011 MHz |
| 32 fingers of 10/0.5 um | 13.5 | 6.69 | 60.42 dB, 1.018 MHz |
| 48 fingers of 10/1 um | 33.8 | 1.29 | 59.90 dB, 0.987 MHz |
| 64 fingers of 10/1 um | 22.4 | 1.72 | 60.09 dB, 0.9997 MHz |
| 96 fingers of 10/1 um, kept | 13.6 | 2.57 | 60.28 dB, 1.012 MHz |
| two stacked rows of 96 fingers of 10/1 um | 33.3 | 1.12 | not run |
| 96 fingers of 10/4 um | cannot supply 7.6 uA | 0.46 | not run |
| 200 fingers of 10/4 um, from the fresh review | 22 | 1.02 | not run |

At equal drop the off current falls about fivefold from L = 0.35 um to L = 1 um and little beyond, and a stacked header gives about the same drop-times-leakage as a single one of twice the length. An lvt header of any of these forms leaks at least twenty times the row at fs_85c, so the stretch row stays unmet with the kept header's 2.55 uA. The kept header trades leakage for the margins of gain and UGF at ss_0c, which are 0.27 dB and 1.1 % on the netlist of commit 8cc1d5c (section 8.1).

## 18. Not Covered

The step bench is not built yet, and neither is the layout. The VCMC pole is in section 6, but the ringing of the X and VX loop through the X2 network was not measured at the corners. The area of the new passives is large for the block: the `VL` servo capacitor takes six 30 um MiM units, the three isolation strings 24 strips of 169.5 um and the header 96 fingers of 10/1 um, and the layout step will give the block's area against its 30000 um2 stretch row.
