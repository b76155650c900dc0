# OTA Crossings

The judged corners of the specification pair slow transistors with high resistance and capacitance and fast transistors with low, all at 0.6 V. The plan's section on crossings (6.3) adds the corners that the ranges allow beyond these: slow and cold and fast and hot at 0.57 V, and the passives against the transistors, ss with low resistance and capacitance and ff with high (design review R31). This note gives the `op` and `loop` benches at those corners on the schematic netlist. They run outside CI. The run on the extracted netlist belongs to step 12 and stands as `unbuilt:ota:study:crossings` in `signoff/pending`.

## 1. Run

`make crossings` runs `signoff sim benches/crossings/crossings.toml op loop --schematic --samples 0` at the six corners of the table below, one ngspice run per thread on two cores, into `build/crossings`. The configuration includes the locked limits, so each row is judged as in sign-off, but the run is not a sign-off. `signoff sim` exits with an error while a crossing misses a row. The figures below are from that run on a clone of commit c00742a, the mirror-form stage 2 of step 9.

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

The table below gives the judged figures and the rails from the run on commit c00742a. The crossings were not run again on step 10's design, apart from what row C1 gives. X's level is given against 0.3 V. In that run `IREF` came from a source at `VDD`, 0.11 uA also at 0.57 V.

| Corner | Gain (dB) | UGF (MHz) | PM (deg) | Iq (uA) | Offset (mV) | `VBN` (V) | `VNR` (V) | `VL` (V) | X level (mV) | Y2 (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_0c_v057 | 54.62 | 0.268 | 12.6 | 3.74 | -0.05 | 0.484 | 0.497 | 0.551 | -103.0 | 0.271 |
| ff_85c_v057 | 57.96 | 1.419 | 52.6 | 7.99 | +0.22 | 0.168 | 0.137 | 0.078 | -33.7 | 0.427 |
| ss_0c_rclow | 55.85 | 0.916 | 52.5 | 5.87 | -0.13 | 0.460 | 0.471 | 0.532 | -8.8 | 0.216 |
| ff_85c_rchigh | 73.11 | 2.384 | 56.0 | 10.37 | +0.04 | 0.114 | 0.084 | 0.049 | +7.9 | 0.427 |
| ss_0c_rlow | 55.85 | 0.820 | 63.8 | 5.87 | -0.13 | 0.460 | 0.471 | 0.532 | -8.8 | 0.216 |
| ss_0c_clow | 60.46 | 1.075 | 53.9 | 5.99 | -0.08 | 0.461 | 0.471 | 0.525 | -6.1 | 0.213 |

For comparison, the judged corners give 60.46 dB, 1.017 MHz, 64.7 deg and 5.99 uA at ss_0c, and 76.10 dB, 2.082 MHz, 75.2 deg and 12.60 uA at ff_85c (`doc/ota.md`, sections 6 and 8).

## 3. Figures at 0.2 and 0.4 V Input

These are printed by the benches and not judged. None means that the loop never falls through 0 dB below 100 MHz.

| Corner | Gain at 0.2 V (dB) | UGF at 0.2 V (MHz) | PM at 0.2 V (deg) | Iq at 0.2 V (uA) | Gain at 0.4 V (dB) | UGF at 0.4 V (MHz) | PM at 0.4 V (deg) | Iq at 0.4 V (uA) |
|---|---|---|---|---|---|---|---|---|
| ss_0c_v057 | 39.63 | 0.079 | 82.9 | 3.39 | 27.43 | 0.001 | 82.7 | 14.02 |
| ff_85c_v057 | 43.90 | none | none | 17.24 | 33.68 | 0.651 | -7.7 | 19.68 |
| ss_0c_rclow | -49.20 | 0.085 | 85.1 | 2.71 | 60.18 | 0.659 | -65.9 | 15.49 |
| ff_85c_rchigh | -28.31 | 0.104 | 89.9 | 26.83 | 46.36 | 0.647 | 1.5 | 16.74 |
| ss_0c_rlow | -49.20 | 0.067 | 86.8 | 2.71 | 60.18 | 0.617 | -66.8 | 15.49 |
| ss_0c_clow | -36.33 | 0.088 | 85.7 | 8.65 | 61.06 | 0.616 | -60.8 | 15.45 |

## 4. Rows Missed

The rows below are missed at a crossing. None is mended here. They stand as rows of this note until the level shift's range (`doc/ota.md`, section 6.1) is mended, and the crossings are run again then.

| No. | Crossing | Row | Figure | Cause |
|---|---|---|---|---|
| C1 | ss_0c_v057 | gain, UGF, phase margin, settling after `EN` | 54.62 dB, 0.268 MHz, 12.6 deg on commit c00742a. On the netlist of commit 02c9799 the buffer does not settle after `EN` (the `startup` set-up with 10 pF on each rail port, outside the tests) | `VL` stands at 0.551 V, 19 mV under `VDD`, so the level shift has no range left, X sits 103 mV under 0.3 V and stage 2, gated by X, carries a fraction of its current (3.74 uA in all, commit c00742a). The cause is the same on commit 02c9799 (OTA Design Note, section 6.1) |
| C2 | ff_85c_v057 | gain, phase margin | 57.96 dB, 52.6 deg | X 34 mV under 0.3 V with `VL` at 0.078 V and `VNR` at 0.137 V |
| C3 | ss_0c_rclow, ss_0c_rlow | gain, UGF at ss_0c_rlow, phase margin at ss_0c_rclow | 55.85 dB, 0.820 MHz, 52.5 deg | `VL` at 0.532 V near its ceiling with R1 low, X 9 mV low, stage 2's level low (Y2 at 0.216 V) |
| C4 | ss_0c_clow | phase margin | 53.9 deg | not diagnosed; the operating point, gain and UGF equal those of ss_0c, where the phase margin is 64.7 deg, so the low capacitors are the cause |
| C5 | ff_85c_rchigh | current | 10.37 uA against 10 uA | as at ff_85c: `VL` at 0.049 V, at its floor, so stage 2 draws the rest (`doc/ota.md`, section 6.1) |

The second operating point that step 7's design showed at ss_0c with low resistance (`VL` at its floor and X 142 mV low) was not found in this run.

## 5. Not Run

The operating-point check of `doc/ota.md`, section 6, was not run at the crossings, so the conductance ratios and the junction shares there are not known. Mismatch samples were not drawn at the crossings. The crossings on the extracted netlist belong to step 12.
