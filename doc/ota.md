# OTA Design Note

The OTA is a 0.6 V two-stage pseudo-differential amplifier with bulk-biased lvt NMOS and bulk-on-gate lvt PMOS, after the thesis "Design and TCAD Simulation of a ULV/P OTA" (sections Topology and Ultra-Low-Voltage Design Technique). The cell `ota` holds the core `ota_core` and the bias cell `ota_bias`, which servoes the three NMOS bulk rails `VBN`, `VL` and `VNR` from one reference current. Both are sized by `src/ota/design.rs` from the gm/ID and junction tables of `lut/` and written by `tiles ota --out build`, whose output is committed as `views/ota.spice`. The matched groups are instances of the primitives' own subcircuits, written from the same descriptions that will draw them.

Every figure in this note comes from commit c8c2e7f, except where a figure names another. The design figures were printed by `build/target/release/tiles ota --out build`. The operating points come from `signoff run signoff/ota.toml` and the mismatch figures from `signoff sim signoff/ota.toml op --corner tt_27c --schematic --samples 40`, both on the schematic netlist.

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

Stage 2 repeats stage 1 with its inputs at X1 and X2 and its outputs at `OUT` and Y2, except at the cross-coupled pair: M11S and M12S take the stage input on their gates and the opposite output on their bulks. Its level shift carries half of stage 1's current, and R1S and R2S are twice R1 and R2, so its outputs follow VY as X follows VX. Rc and Cc in series connect each stage 2 output to the stage 2 input on its own side, with Cc's bottom plate on the output.

The bias cell holds the three servo loops.

| Rail | Replica | How it is held |
|---|---|---|
| `VBN` | one 10 um finger of M9, gate at VCM | its bulk is tied to its drain, which takes 0.22 uA from a PMOS source |
| `VNR` | one M11 device, gate at VCM | its bulk is tied to its drain, fed in proportion to M11's design current |
| `VL` | stage 1's half circuit: M9, M1, R1, M2 with M7 and half of M5, M11 gated by its own X, half of M6 and of MS | a 10 um M9 finger with its gate at the replica's X drives `VL` from its drain against a 0.22 uA source, so the replica's X settles where that finger carries the unit density, at VCM |

VCM is taken from a divider of two matched res_xhigh_po strings from `VDD`, whose foot is switched by `EN`. `IREF` enters an NMOS diode, which is mirrored into the PMOS diode that sets PB, the gate and n-well of every PMOS source. The enable logic is an inverter from `EN` to ENB, a PMOS header from `VDD` to the internal supply VDDA (eight fingers of 10/0.35 um, n-well on `VDD`), and NMOS pull-downs on every high-impedance node of the core and the bias cell. With `EN` low, `IREF` still flows to `VSS` through its diode. No path through R1, R2 or Rc remains. With `EN` high the switches add no current: with the header replaced by a short and the pull-downs removed, the `op` bench's quiescent current was 0.03 to 1.67 % higher at the eleven corners (ss_0c the most), because the header's drop lowers VDDA by a few millivolts (runs outside the tests).

## 3. Design Choices

The input, correction and level-shift NMOS use L = 4 um, 10 um fingers and 22 nA per um of width. These are the length, finger width and density that keep `VBN` inside 0.05 to 0.55 V with junction and NPN current under 1 % of the drain current at every corner (bias range note, section 9). A 10 um finger is also the tables' own width.

The stage 1 cross-coupled pair sets the design. A pair at the unit density and the finger width of the other NMOS carries as much current as the input pair, and its gm of 10.7 uS is about seventy times the 0.15 uS that the stage's devices give at X, so the stage would latch at every corner. M11 and M12 are therefore small, two fingers of 0.75 um a side at 9 nA/um, where `VNR` stays inside its window. R1 is then chosen so that their gm is 0.65 of the conductance at X at tt_27c. R1 also sets how far X's level follows a difference between the level-shift currents of the core and of the replica, and a smaller M11 needs a larger R1. Three earlier choices show the trade, each judged by the 40 mismatch samples at tt_27c:

- Fingers of 0.42 um and a ratio of 0.75 (commit 16fa572): R1 of 10.6 MOhm, X's level spread 60 mV rms and the quiescent current reached 75 uA.
- Fingers of 0.75 um and a ratio of 0.75 (commit 6bce712): R1 of 3.5 MOhm, an offset of 44 mV rms and up to 37 uA.
- In runs outside the tests, 1 um fingers latched stage 1 at fs_0c, and 0.6 um fingers voided one mismatch sample with an ngspice error.

The bias range note's rule that every rail keeps junction and NPN current under 1 % of its devices' current cannot hold for such small devices. By the junction tables, the junction current of one 0.75 um finger at the `VNR` of the schematic run is 2.3 % of its design current at fs_0c and 4.6 % at fs_85c. The project's operating-point check of step 6 measures this share on the netlist.

The PMOS loads run near the low end of their density window (5.5 and 7.3 nA/um at L = 4 um, against a window of 4.9 to 25 nA/um), so that their VSG at sf_0c still leaves M6 and M7 their drain voltage. Every PMOS finger is 10 um wide, the tables' own width, because a 4.5 um finger lies in another width bin and carries 32 % more at the same bias. M2 and M3 cancel half of the input pair's current, so the load current is no small difference (design review R24). The correction PMOS use L = 2 um for the VCMC pole (R25).

M6's fingers are 8.5 um, narrower than the PMOS source feeding VX by a factor of 1.18. `VL` then rests above `VBN`, with room below it at sf_85c, where the level shift must sink less than its source gives.

Cc is sized for the UGF target with 15 % to spare at the corner where M9's gm/ID is lowest (fs_85c). Stage 2's input pair is sized for an output pole 1.6 times that UGF, and Rc puts its zero on that pole.

## 4. Devices

The devices are listed in the table below, with their design current at tt_27c. Each pair's dummies are left out of the finger count. The replicas of the bias cell repeat these devices or half of them.

| Device | Type | W per finger | L | Fingers | Current | gm/ID | Density | Bulk |
|---|---|---|---|---|---|---|---|---|
| M9, M10 | nfet_01v8_lvt | 10 um | 4 um | 2 each | 0.440 uA | 24.2 /V | 22 nA/um | `VBN` |
| M7, M8 | nfet_01v8_lvt | 10 um | 4 um | 2 each | 0.440 uA | 24.2 /V | 22 nA/um | `VBN` |
| M6 | nfet_01v8_lvt | 8.5 um | 4 um | 2 | 0.374 uA | 24.2 /V | 22 nA/um | `VL` |
| M11, M12 | nfet_01v8_lvt | 0.75 um | 4 um | 2 each | 13.5 nA | 26.1 /V | 9 nA/um | `VNR` |
| M1, M4 | pfet_01v8_lvt | 10 um | 4 um | 4 each | 0.220 uA | 18.2 /V | 5.5 nA/um | VX |
| M5 | pfet_01v8_lvt | 10 um | 2 um | 8 | 0.880 uA | 18.4 /V | 11 nA/um | VCMC |
| M2, M3 | pfet_01v8_lvt | 10 um | 2 um | 2 each | 0.220 uA | 18.4 /V | 11 nA/um | VCMC |
| MS | pfet_01v8_lvt | 10 um | 4 um | 4 | 0.440 uA | 16.8 /V | 11 nA/um | PB |
| M9S, M10S | nfet_01v8_lvt | 10 um | 4 um | 8 each | 1.760 uA | 24.2 /V | 22 nA/um | `VBN` |
| M7S, M8S | nfet_01v8_lvt | 10 um | 4 um | 2 each | 0.440 uA | 24.2 /V | 22 nA/um | `VBN` |
| M6S | nfet_01v8_lvt | 8.5 um | 4 um | 1 | 0.187 uA | 24.2 /V | 22 nA/um | `VL` |
| M1S, M4S | pfet_01v8_lvt | 10 um | 4 um | 12 each | 0.880 uA | 18.2 /V | 7.3 nA/um | VY |
| M5S | pfet_01v8_lvt | 10 um | 2 um | 8 | 0.880 uA | 18.4 /V | 11 nA/um | VCMC2 |
| M2S, M3S | pfet_01v8_lvt | 10 um | 2 um | 8 each | 0.880 uA | 18.4 /V | 11 nA/um | VCMC2 |
| MSS | pfet_01v8_lvt | 10 um | 4 um | 2 | 0.220 uA | 16.8 /V | 11 nA/um | PB |
| M11S, M12S | nfet_01v8_lvt | 0.42 um | 4 um | 1 each | 6.6 nA | 25.0 /V | 15.7 nA/um | the other output |

The passives are listed in the table below. The resistances are the kit model's at 25 C, which ngspice keeps at every temperature (design review R32).

| Element | Value | Drawn as |
|---|---|---|
| R1, R2 | 2.844 MOhm each | resistor pair, 2 strips of 0.35 by 192.8 um res_xhigh_po each |
| R1S, R2S | 5.688 MOhm each | resistor pair, 4 strips of 192.8 um each |
| Rc | 129.2 kOhm each side | resistor pair, 2 strips of 8.785 um each |
| Cc | 0.655 pF each side | MiM pair, two 12.65 um units each, with a ring of dummies |
| VCM divider | 20.0 MOhm each half | resistor pair, 14 strips of 193.7 um each |

## 5. Targets and Predicted Figures

The design code sizes for the binding rows of the specification, with CL = 2 pF. The predicted figures below are those of the tables at tt_27c, with the UGF also at the weakest corner.

| Figure | Target | Predicted |
|---|---|---|
| DC gain at `OUT` | at least 60 dB | 65.0 dB (stage 1 61, stage 2 59, halved at a single output) |
| Unity-gain frequency | at least 1 MHz | 1.29 MHz at tt_27c, 1.15 MHz at fs_85c |
| Output pole | above the UGF | 2.30 MHz |
| Stage 1 cross-coupled ratio | at most 0.65 at tt_27c | 0.65 |
| Stage 2 cross-coupled ratio | at most 0.5 at its strongest corner | 0.21 at sf_85c |
| Quiescent current | at most 10 uA | 8.65 uA, junction currents included |

The gain and the phase margin are measured by the loop bench of step 7, and the figures above are the design code's only.

## 6. Operating Point

The `op` bench runs the OTA as a unity-gain buffer with `INP` at 0.3 V and 2 pF at `OUT`, with `IREF` fed from its own 0.6 V source. It prints only port currents and net voltages. The table below gives its figures at the eleven corners, with the common-mode levels of X1 and X2 and of `OUT` and Y2.

| Corner | Iq (uA) | Offset (mV) | `VBN` (V) | `VNR` (V) | `VL` (V) | X level (V) | Stage 2 level (V) |
|---|---|---|---|---|---|---|---|
| tt_27c | 8.32 | 0.0006 | 0.342 | 0.366 | 0.372 | 0.300 | 0.291 |
| tt_0c | 8.01 | 0.0004 | 0.412 | 0.433 | 0.451 | 0.300 | 0.294 |
| tt_85c | 8.76 | 0.0008 | 0.178 | 0.204 | 0.175 | 0.302 | 0.283 |
| ss_0c | 6.90 | -0.0009 | 0.460 | 0.484 | 0.517 | 0.295 | 0.297 |
| ss_85c | 7.80 | -0.0004 | 0.226 | 0.262 | 0.262 | 0.304 | 0.287 |
| ff_0c | 8.41 | 0.0014 | 0.354 | 0.368 | 0.374 | 0.300 | 0.291 |
| ff_85c | 9.93 | 0.0053 | 0.113 | 0.128 | 0.059 | 0.305 | 0.273 |
| sf_0c | 8.13 | 0.0001 | 0.319 | 0.320 | 0.385 | 0.300 | 0.299 |
| sf_85c | 8.60 | 0.0009 | 0.056 | 0.055 | 0.068 | 0.303 | 0.287 |
| fs_0c | 7.17 | -0.0010 | 0.480 | 0.509 | 0.507 | 0.301 | 0.285 |
| fs_85c | 8.81 | 0.0177 | 0.261 | 0.306 | 0.206 | 0.310 | 0.220 |

Every rail stays inside 0.05 to 0.55 V, `VNR` by 5 mV and `VL` by 9 mV at their lowest (sf_85c, ff_85c), and the level of X stays within 10 mV of 0.3 V. The quiescent current is met at every corner, with 9.93 uA at ff_85c the highest, where `VL` nears its floor. Stage 2's level is not servoed and falls to 0.220 V at fs_85c.

Over 40 mismatch samples at tt_27c, X's level spreads from 0.234 to 0.334 V (19 mV rms), because X follows VX plus the level-shift current through R1 or R2, and the core's and the replica's level-shift currents differ by their mismatch. Stage 2, whose inputs sit at X, turns that into current: the quiescent current spreads from 5.11 to 13.6 uA, with 8 samples over 10 uA. The row `quiescent_current_mismatch/schematic` stands in `signoff/pending` with that figure. The offset spreads 1.50 mV rms, inside the 3 mV stretch row.

The bench also runs at 0.2 V and 0.4 V input, where the figures are not judged. At tt_27c the quiescent current is 15.0 uA at 0.2 V, with an offset of -1.3 mV and X at 0.347 V, and 16.7 uA at 0.4 V, with X at 0.190 V. The input pair has no tail, so its current follows the input level.

## 7. Design Check

The design check compares each device's current and gm from the tables at its tt_27c bias point with a fresh operating point of the device as drawn, at its own finger width, length and finger count and with its drawn junctions, at every corner (pytest `tests/test_ota_design.py`, 11 ngspice runs). The bound is 5 % on both at every corner. The table below gives the error, table less fresh over fresh, at tt_27c and at the two other corners where it is largest.

| Device | Finger, um | L, um | Fingers | tt_27c id | tt_27c gm | Worst corner | id | gm | Second corner | id | gm |
|---|---|---|---|---|---|---|---|---|---|---|---|
| M9 | 10 | 4 | 2 | -0.01% | -0.02% | ff_0c | +0.02% | +0.04% | tt_0c | -0.04% | -0.03% |
| M7 | 10 | 4 | 2 | -0.01% | -0.02% | ff_0c | +0.02% | +0.04% | tt_0c | -0.04% | -0.03% |
| M6 | 8.5 | 4 | 2 | +0.39% | +0.36% | ss_0c | +0.66% | +0.64% | fs_0c | +0.63% | +0.60% |
| M11 | 0.75 | 4 | 2 | +71.28% | +74.99% | ss_0c | +102.83% | +108.25% | fs_0c | +94.12% | +100.12% |
| M1 | 10 | 4 | 4 | -0.05% | -0.08% | fs_0c | -0.10% | -0.11% | ff_0c | -0.07% | -0.10% |
| M5 | 10 | 2 | 8 | -0.54% | -0.69% | fs_0c | -0.92% | -1.00% | ff_0c | -0.72% | -0.99% |
| M2 | 10 | 2 | 2 | -0.54% | -0.69% | fs_0c | -0.92% | -1.00% | ff_0c | -0.72% | -0.99% |
| MS | 10 | 4 | 4 | -1.89% | -2.54% | ff_0c | -2.41% | -3.00% | fs_0c | -2.59% | -2.29% |
| M9S | 10 | 4 | 8 | -0.01% | -0.02% | ff_0c | +0.02% | +0.04% | tt_0c | -0.04% | -0.03% |
| M1S | 10 | 4 | 12 | -1.35% | -1.84% | ff_0c | -1.76% | -2.26% | fs_0c | -1.98% | -1.84% |
| M2S | 10 | 2 | 8 | -0.54% | -0.69% | fs_0c | -0.92% | -1.00% | ff_0c | -0.72% | -0.99% |
| M11S | 0.42 | 4 | 1 | +111.05% | +112.97% | ss_0c | +201.39% | +203.74% | fs_0c | +171.69% | +175.04% |

Every device with 10 um fingers, whose width is the tables' own, is inside 3 %. MS and M1S sit between grid points on vsg and carry up to 3 % from the interpolation. M11 and M11S, with fingers under 1 um in another width bin of the model, carry about half of the tables' current at the same bias, and up to a third at ss_0c. Both are listed misses. Their currents are still held: the `VNR` replica has M11's own fingers, and M11S is sized at its strongest corner, where the tables overstate it.

## 8. Not Covered

The loop gain, phase margin, rejection, noise, start-up and power-down benches are not built yet, and neither is the layout. The servo loops are not stable yet. In a transient run from `EN` rising at tt_27c (pytest `test_ota_settle.py`, a listed miss), `VL` swings from rail to rail at about 0.7 MHz and `VBN` by 95 mV. With `VL` held by a source the rails settle, so the `VL` loop is the one that oscillates: its error amplifier has a gain near 80 and the replica's X and VX sit at megaohms with picofarads of well capacitance, which puts three poles close together. In runs outside the tests at commits 16fa572 and b6e9452, capacitors of 5 and 20 pF on `VL`, 2 or 5 pF on the replica's X, and 1 pF from `VL` to the replica's X did not stop it. An AC run at b6e9452 with a voltage injected at the error amplifier's gate gives a loop gain of 43.7 dB at low frequency that peaks again at 31 dB near 0.3 MHz with its phase through 180 deg, which points to an underdamped loop inside the replica's half circuit. The second half of step 6 must make this loop settle, with the rails' 10 pF observation load (design review R16). The operating-point check of the second half of step 6 is not built, so the conductance ratios and the bulk current shares on the netlist are the design code's and the tables' only.
