# Listed Misses

A test case that fails stays in the tests and is listed here. A listed miss does not fail CI. A weakness found by reasoning is listed with the case that would show it.

## 1. Failing Cases

The cases below fail at commit a3a72a7 (`make test`). Each is marked as an expected failure in pytest, with strict checking, so it fails CI once it starts to pass and this list must then be changed.

| Case | Reading | Cause |
|---|---|---|
| `test_matched_schematic_pair_reads_zero[l]` | `l_dvgs_uv` of the matched schematic `pair_l` reads 0.061 uV at tt_27c, over the case's 0.05 uV bound | The two off dummies leak about 17 pA from `S` into `DA`. |
| `test_sign_follows_the_side[pair_l-l]` | 50 uV planted in A reads 49.57 uV, and in B 49.69 uV, which differ by more than the case's 0.1 uV | The same leakage adds its own -0.06 uV to both readings. |

## 2. Weaknesses Without a Failing Case

The weaknesses below are known and have no case that fails yet.

| Part | Weakness | Case that would show it |
|---|---|---|
| `pair` | The off dummies leak from `S` into `DA`. On the extracted `pair_l` at ff_85c this adds 16 uV to the systematic offset at 1 uA/um (`l_dvgs_uv` 17.42 uV, `doc/pair.md`). The term grows as the current density falls. An ngspice sweep of the schematic `pair_l` at ff_85c (commit a3a72a7) read 16.5, 74 and 126 uV at 1, 0.1 and 0.05 uA/um, so below about 0.07 uA/um it passes the 100 uV limit. A dummy whose outer diffusion is on `DA` as well would carry no drain-source voltage and no leakage, at the cost of a second gate overlap and an end column on `DA`. | the pair bench at the density that the gm/ID sizing of step 6 chooses for each pfet pair |
| `pair` | `DA` carries 3.2 to 7.4 fF more than `DB` over the three corners (`{s,m,l}_dcap_ff`, `doc/pair.md`). A has one drain column more than B, each off dummy puts its gate overlap on `DA`, and the `DA` track is longer. No row judges it. | a step response of the OTA's stage 1 at its unity-gain frequency, with `DA` and `DB` as X1 and X2 |
| `pair` | The OTA's highest current density (1 uA/um) is a planning bound until the sizing exists. | the gm/ID sizing of step 6 reports the density of every device against 1 uA/um |
