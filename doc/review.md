# Review Table

## 1. Design Review

Each finding of the design review of the plan is listed below with the test or run that covers it. A finding whose part is not built yet names the release step that will cover it, and that part stands in `signoff/pending`.

| No. | Finding | Covered by | Status |
|---|---|---|---|
| R1 | Fixed bulk rails make the current and unity-gain rows exclusive | corner spread at fixed and replica bias (step 5), `ota_bias` and the OTA rows over corners (step 6) | not built yet |
| R2 | A latched stage or a stuck output passes every binding row | signed `gain_db` in `loop` (step 6), void on a final error over 30 mV in `startup` (step 7) | not built yet |
| R3 | The CMRR row over mismatch is set by matching | CMRR study with three recorded attempts (step 8) | not built yet |
| R4 | Cells without a device fail LVS | `guard_ring` and `tub` drawn around a kit device (step 2); every pair size holds ten devices and passes `lvs` | pair: covered; rest not built yet |
| R5 | The guard-ring fault slips through | the pair's ring can be left out (`ring = false`, Rust test `pair_without_ring_has_no_tap`); ring count test (step 2); fault `input_guard_removed` (step 9) | pair option built; rest not built yet |
| R6 | The hand model is off by two and misses R1 and R2 | `scripts/hand_model.py` and its test (step 6) | not built yet |
| R7 | Absolute offset values make the offset sigma read 40 % low | `{s,m,l}_delta_uv` printed signed by `benches/pair.sp`, with the sense test in `tests/test_pair_bench.py`; `offset_mv` signed (step 6) | pair: covered; OTA not built yet |
| R8 | The `m6_shrink` fault could not be written | one fault entry with `fails = "spec:gain"` (step 6) | not built yet |
| R9 | The pair and mirror rows read as unit errors | pair cells extracted with `parasitics = "rc"`, bench at 1 and 10 uA/um; honest values of 0.37 to 9.74 uV, so no `as_printed` (`signoff run signoff/primitives.toml`, see `doc/pair.md`); mirror (step 3) | pair: covered; mirror not built yet |
| R10 | Budgets were set for 8 cores | `.ci/run` prints the time of each stage; the job was timed under `taskset -c 0,1` on a fresh clone (section 3) | covered |
| R11 | Three release steps exceeded three hours | step 1 kept to the device, three writers, one primitive and CI; `signoff run` was started as soon as the first cell existed | covered for step 1 |
| R12 | The lookup tables were 5 to 14 times over budget | size test on `lut/` (step 5) | not built yet |

## 2. Second Review of the Plan

A second review, made by reading the plan and the specification, raised five cases. Each case held for the plan as written. The two that a short simulation could show were run with the decks of `benches/review` at commit e28c977, at tt by `make review` and at ss and ff by `benches/review/run.sh benches/review/case1_vsg_temp.sp DIR CORNER`. None of the parts concerned is built yet, so each rule below is carried into the reason of the pending row of its part.

| Case | Holds | Evidence | Rule for the part | Pending row |
|---|---|---|---|---|
| 1. The bias servos do not hold stage 2 or the cross-coupled pair, whose gates sit at X1 and X2 | yes | VSG of a pfet_01v8_lvt load (W/L = 4/1, bulk on gate) falls 93 to 114 mV from 0 to 85 C at tt, ss and ff, at 0.5 and 2 uA, against about 70 mV in the case. The X shift alone changes a stage-2 nfet's current 10 to 37 times (`case1_vsg_temp.sp`). | `ota_bias` servoes the stage 1 output common-mode level to the input common-mode voltage (through `VL`), not only M6's current | `unbuilt:ota:bias_cell` |
| 2. Phase margin and current are judged at one input voltage | yes | An nfet_01v8_lvt of W/L = 20/2 gains 9.9 to 12.7 times in gm from 0.3 to 0.4 V at the gate, with the bulk at 0 and at +0.2 V (`case2_input_swing.sp`). | `loop` and `op` run at 0.2, 0.3 and 0.4 V input and print every value, so each is judged | `unbuilt:ota:bench:loop`, `unbuilt:ota:bench:op` |
| 3. The state of IREF while EN is low is undefined | yes, by reading | Section 4.5 of the plan cuts VDD and the rails but names no state for IREF. | IREF keeps its stated value while EN is low in both `powerdown` and `startup`; `ota_bias` gives it a defined path, and `ipd_na` counts it | `unbuilt:ota:bench:powerdown`, `unbuilt:ota:bench:startup` |
| 4. A bulk-rail servo can oscillate while every row passes | yes, by reading | No bench watches `VBN`, `VNR` or `VL`, and only `OUT` is loaded. | `startup` voids its run unless the three rails settle too, and runs with the rails unloaded and with the largest observation load that the datasheet allows | `unbuilt:ota:bench:startup`, `unbuilt:ota:bias_cell` |
| 5. The start-up bench can take an unsettled output as its final value | yes, by reading | The 30 mV void and an unset run length let a slow tail pass. | the final value comes from a separate operating point with EN high, and `settle_us` is the last entry into the 1 % band around it | `unbuilt:ota:bench:startup` |

## 3. Budget

The CI job was run on a fresh clone of commit e28c977 with an empty HOME under `taskset -c 0,1`. Its stage times are listed below.

| Stage | Time |
|---|---|
| packages, tools, set-up | 3 s |
| views (crates fetched and built) | 55 s |
| tests (cargo test and pytest) | 60 s |
| `signoff run signoff/primitives.toml` | 16 s |
| whole job | 134 s |
