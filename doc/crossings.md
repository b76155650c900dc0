# OTA Crossings

The judged corners of the specification pair slow transistors with high resistance and capacitance and fast transistors with low, all at 0.6 V. The plan's section on crossings (6.3) adds the corners that the ranges allow beyond these: slow and cold and fast and hot at 0.57 V, and the passives against the transistors, ss with low resistance and capacitance and ff with high (design review R31). This note gives the `op` and `loop` benches at those corners on the schematic netlist. They run outside CI. The run on the extracted netlist belongs to step 12 and stands as `unbuilt:ota:study:crossings` in `signoff/pending`.

## 1. Run

`make crossings` runs `signoff sim benches/crossings/crossings.toml op loop --schematic --samples 0` at the six corners of the table below, one ngspice run per thread on two cores, into `build/crossings`. The configuration includes the locked limits, so each row is judged as in sign-off, but the run is not a sign-off. `signoff sim` exits with an error while a crossing misses a row. The figures below are from that run on the working tree that became commit 27f3261 (the design of `views/ota.spice` at commit 2ff51df), in 12 s.

| Corner | Transistors | Temperature | `VDD` | Resistors | Capacitors |
|---|---|---|---|---|---|
| ss_0c_v057 | ss | 0 C | 0.57 V | high | high |
| ff_85c_v057 | ff | 85 C | 0.57 V | low | low |
| ss_0c_rclow | ss | 0 C | 0.6 V | low | low |
| ff_85c_rchigh | ff | 85 C | 0.6 V | high | high |
| ss_0c_rlow | ss | 0 C | 0.6 V | low | high |
| ss_0c_clow | ss | 0 C | 0.6 V | high | low |

The last two split the passives crossing at ss 0 C into its resistor and capacitor parts. They are not crossings of the plan.

## 2. Figures at 0.3 V Input

The table below gives the judged figures and the rails. The levels of X and of the stage 2 outputs are given against 0.3 V. `IREF` comes from a source at `VDD`, so at 0.57 V it is still 0.11 uA.

| Corner | Gain (dB) | UGF (MHz) | PM (deg) | Iq (uA) | Offset (mV) | `VBN` (V) | `VNR` (V) | `VL` (V) | X level (mV) | Stage 2 level (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_0c_v057 | 38.11 | 0.182 | -13.6 | 3.95 | -0.07 | 0.484 | 0.497 | 0.549 | -110.8 | -5.8 |
| ff_85c_v057 | 54.07 | 0.536 | 26.0 | 8.07 | -0.04 | 0.168 | 0.137 | 0.078 | -33.4 | -21.2 |
| ss_0c_rclow | 51.61 | 0.429 | 22.1 | 2.92 | -17.90 | 0.495 | 0.517 | 0.037 | -141.9 | +139.1 |
| ff_85c_rchigh | 71.37 | 0.513 | 55.0 | 10.30 | -0.01 | 0.114 | 0.084 | 0.049 | +8.0 | -30.6 |
| ss_0c_rlow | 51.61 | 0.382 | 30.4 | 3.23 | -10.69 | 0.497 | 0.515 | 0.061 | -138.0 | +120.1 |
| ss_0c_clow | 57.41 | 0.441 | 29.9 | 6.82 | -0.00 | 0.460 | 0.471 | 0.525 | -7.7 | -1.1 |

For comparison, the judged corners give 57.41 dB, 0.393 MHz, 39.2 deg and 6.82 uA at ss_0c, and 74.39 dB, 0.608 MHz, 47.2 deg and 12.46 uA at ff_85c (`doc/ota.md`, sections 6 and 8).

## 3. Figures at 0.2 and 0.4 V Input

These are printed by the benches and not judged. None means that the loop never falls through 0 dB below 100 MHz.

| Corner | Gain at 0.2 V (dB) | UGF at 0.2 V (MHz) | PM at 0.2 V (deg) | Iq at 0.2 V (uA) | Gain at 0.4 V (dB) | UGF at 0.4 V (MHz) | PM at 0.4 V (deg) | Iq at 0.4 V (uA) |
|---|---|---|---|---|---|---|---|---|
| ss_0c_v057 | 34.22 | 0.070 | 64.2 | 3.83 | 18.47 | 0.079 | 27.5 | 11.54 |
| ff_85c_v057 | 79.54 | none | none | 40.31 | 27.56 | 0.541 | -19.1 | 19.56 |
| ss_0c_rclow | -106.41 | none | none | 9.29 | 39.43 | 0.585 | -81.8 | 15.74 |
| ff_85c_rchigh | 89.42 | none | none | 25.41 | 39.06 | 0.562 | -42.1 | 16.60 |
| ss_0c_rlow | -106.41 | none | none | 9.29 | 39.43 | 0.596 | -88.2 | 15.74 |
| ss_0c_clow | -110.86 | none | none | 26.75 | 42.21 | 0.552 | -82.6 | 15.70 |

## 4. Rows Missed

Every crossing misses the UGF row (1 MHz), as every judged corner does. The rows below are missed at a crossing in a way that the judged corners do not show. None is mended here; they stand as rows of this note until the design changes of the loop rows (`doc/ota.md`, section 8) are made, and the crossings then run again.

| No. | Crossing | Row | Figure | Cause |
|---|---|---|---|---|
| C1 | ss_0c_v057 | gain, phase margin, current | 38.11 dB, -13.6 deg (a loop that is not stable), 3.95 uA | `VL` stands at 0.549 V, 21 mV under `VDD`, so the level shift has no range left, and X sits 111 mV under 0.3 V. The quiescent current falls to 3.95 uA from 6.82 uA at ss_0c and 0.6 V, where `VL` is already at 0.525 V. |
| C2 | ss_0c_rclow | gain, phase margin, offset | 51.61 dB, 22.1 deg, -17.9 mV | The operating point that ngspice finds has `VL` at its floor (0.037 V), X 142 mV low and the stage 2 outputs 139 mV high, at 2.92 uA. ss_0c_rlow shows the same state and ss_0c_clow does not, so the low resistance is the cause. The same deck with a `.nodeset` of `VL` at 0.52 V and X and VX at 0.3 V, or with a `.nodeset` near the low state, gives a second operating point at 6.64 uA with `VL` at 0.532 V and X 10.8 mV low (runs outside the tests, `op` command of ngspice with the run's own `.spiceinit`). The circuit therefore has two operating points there. The `ac` runs of the loop bench land on the low one with or without the `.nodeset`, so its loop figures in the second state were not measured. Which state the OTA reaches from `EN` rising is for the `startup` bench. |
| C3 | ff_85c_rchigh | current | 10.30 uA against 10 uA | as at ff_85c: `VL` at 0.049 V, at its floor, so stage 2 draws the rest (`doc/ota.md`, section 6) |
| C4 | ff_85c_v057 | gain, phase margin | 54.07 dB, 26.0 deg | X 33 mV under 0.3 V, `VNR` at 0.137 V and `VL` at 0.078 V. At ff_85c and 0.6 V the gain of 74.39 dB goes with stage 1's ratio of 0.93 (`doc/ota.md`, section 6); the ratio at this crossing was not measured. |

Only ff_85c_rchigh meets the phase margin row (55.0 deg), with the resistors high and the transistors fast.

## 5. Not Run

The operating-point check of `doc/ota.md`, section 6, was not run at the crossings, so the conductance ratios and the junction shares there are not known. Mismatch samples were not drawn at the crossings. The crossings on the extracted netlist belong to step 12.
