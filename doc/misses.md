# Listed Misses

A test case that fails stays in the tests and is listed here. A listed miss does not fail CI. A weakness found by reasoning is listed with the case that would show it.

## 1. Failing Cases

Twenty-eight pytest cases fail (counting each parametrised device, terminal or criterion) and are marked as expected failures, so that they do not stop `make test`. They are listed in the table below. No other case fails.

| Case | What fails | Reason |
|---|---|---|
| `test_lut.py::test_table_point_against_fresh_op_of_20um[n]` | nfet current per width of the 10 um table against a 20 um device, -1.08 % against a 1 % limit | the model's current per width moves within one width bin |
| `test_lut.py::test_table_point_against_fresh_op_in_another_width_bin[n]` and `[p]` | the 10 um table against a 5 um device in the bin from 5 to 7 um: nfet current -1.32 %, pfet current -3.30 % and gm/ID +6.18 % | one table width cannot follow the model's width bins; the same case failed the other way round with the first tables at 5 um against a 10 um device |
| `test_junction.py::test_input_device_finger_against_fresh_op[drain]` and `[source]` | drain and source current of a 3.75 um nfet finger at fs_0c, L 4 um, vgs 0.3, vds 0.3, vsb -0.5 V, from the 10 um table and the junction table: 20.54 against 14.56 nA (+41 %), against a 2 % limit | the finger lies in the model's width bin from 3 to 5 um, where the channel current per um is 41 % under the 10 um table's; the bulk current, which the junction table gives, agrees to 0.012 % |
| `test_ota_design.py::test_device_within_bound[M11]` and `[M11S]` | the tables' current and gm for M11 (0.75 um fingers) and M11S (0.42 um) at their tt_27c bias point, against a fresh operating point of each as drawn: +71 % and +111 % at tt_27c, up to +108 % and +204 % at ss_0c, against a 5 % bound | fingers under 1 um lie in the model's width bin from 0.42 to 1 um, where the current per um is half of the 10 um table's or less; their currents are held by their own replica (M11) or sized at the tables' overstated strongest corner (M11S) |
| `test_opcheck.py::test_criterion[plain-rails]` and `[tc-rails]` | `VNR` 0.047 V at sf_85c; `VL` 0.030 V at ff_85c, and with the resistors at 85 C 0.023 V at ff_85c, under 0.05 V | `VL`'s span over the corners exceeds its window (`doc/ota.md`, section 6.1, design review R39); M11's density sets `VNR` |
| `test_opcheck.py::test_criterion[plain-vl_spare]` and `[tc-vl_spare]` | `VL` 0.030 V at ff_85c and 0.528 V at ss_0c, and 0.023 and 0.527 V with the resistors at 85 C, against 0.10 to 0.50 V, the window less 50 mV at both ends | `VL`'s span over the corners exceeds its window (`doc/ota.md`, section 6.1, design review R39) |
| `test_opcheck.py::test_criterion[plain-x_level]` and `[tc-x_level]` | X 21.3 mV above 0.3 V at ff_85c, and 31.9 and 29.1 mV at ff_85c and fs_85c with the resistors at 85 C, against 20 mV | `VL` at its floor, so the level shift cannot pull VX down further |
| `test_opcheck.py::test_criterion[tc-stage1_ratio]` | stage 1's ratio 0.947 at ff_85c with the resistors at 85 C, over 0.9 (0.867 on the plain netlist) | X high with `VL` at its floor, and R1 14 % lower at 85 C |
| `test_opcheck.py::test_criterion[plain-rail_share]` and `[tc-rail_share]` | `VNR` 1.44 to 3.06 % at ss_85c, fs_0c and fs_85c, `VL` 1.34 to 2.92 % at ss_0c, ss_85c and fs_0c, against 1 % | M11's fingers are narrow, and M6's rows have single end columns at a rail near 0.5 V at the cold corners |
| `test_opcheck.py::test_criterion[plain-well_share]` and `[tc-well_share]` | the wells on PB conduct 20.2 % of PB's conductance at sf_85c (the bias cell's VXR 9.7 %), against 10 % | twelve PMOS wells of about 41 nS each at sf_85c against about 2 uS from the PB diode |
| `test_cmrr_hand.py::test_cmrr_agrees_with_gm_over_delta_gm` | CMRR of the draw of seed 1 at tt_27c, 42.70 dB from the rejection bench against 27.80 dB from gm over delta-gm of M9 and M10 (4.07 %), +14.90 dB against 3 dB | X, VX and VCMC follow the input common mode, so M2 and M3, M1 and M4 and M11 and M12 turn it into differential currents as large as the pair's (`doc/ota.md`, section 12) |
| `test_lut_interpolation.py::test_midpoint_against_fresh_op[n]` and `[p]` | midway on every axis (L 1.5 um), current -7.7 % (nfet, ss_0c) and +6.0 % (pfet, ff_85c) against a 5 % limit | linear interpolation along the gate length between 1 and 2 um |
| `test_servo.py::test_loop_meets_its_margin[vnr-none-sf_85c]` | loop gain of the `VNR` servo at sf_85c without rail loads, -4.45 dB at 1 Hz, so it has no unity-gain crossing for the 60 deg phase margin | `VNR` sits at its floor (0.047 V on the servo bench), where its servo has less than unity gain. M11's density sets `VNR` |
| `test_servo.py::test_loop_meets_its_margin[vnr-10pF-sf_85c]` | loop gain of the `VNR` servo at sf_85c with 10 pF on each rail port, -4.45 dB at 1 Hz, so it has no unity-gain crossing for the 60 deg phase margin | `VNR` sits at its floor (0.047 V on the servo bench), where its servo has less than unity gain. M11's density sets `VNR` |
| `test_servo.py::test_loop_meets_its_margin[vl-none-ff_85c]` | loop gain of the `VL` servo at ff_85c without rail loads, -4.86 dB at 1 Hz, so it has no unity-gain crossing for the 60 deg phase margin | `VL` sits at its floor (0.030 V on the servo bench), because the level shift's coarse current does not track the corners (`doc/ota.md`, section 6.1, design review R39) |
| `test_servo.py::test_loop_meets_its_margin[vl-10pF-ff_85c]` | loop gain of the `VL` servo at ff_85c with 10 pF on each rail port, -4.86 dB at 1 Hz, so it has no unity-gain crossing for the 60 deg phase margin | `VL` sits at its floor (0.030 V on the servo bench), because the level shift's coarse current does not track the corners (`doc/ota.md`, section 6.1, design review R39) |
| `test_servo.py::test_loop_meets_its_margin[vl-none-fs_85c]` | loop gain of the `VL` servo at fs_85c without rail loads, -2.44 dB at 1 Hz, so it has no unity-gain crossing for the 60 deg phase margin | `VL` sits at its floor (0.066 V on the servo bench), because the level shift's coarse current does not track the corners (`doc/ota.md`, section 6.1, design review R39) |
| `test_servo.py::test_loop_meets_its_margin[vl-10pF-fs_85c]` | loop gain of the `VL` servo at fs_85c with 10 pF on each rail port, -2.44 dB at 1 Hz, so it has no unity-gain crossing for the 60 deg phase margin | `VL` sits at its floor (0.066 V on the servo bench), because the level shift's coarse current does not track the corners (`doc/ota.md`, section 6.1, design review R39) |
| `test_servo.py::test_vl_unity_gain_against_hand_value` | the `VL` loop's unity-gain frequency at tt_27c without rail loads, 212.14 kHz from the Tian probe against 170.57 kHz from gm_ME A_p / (2 pi C_VL) with gm_ME 5.177 uS, A_p 2.258 and C_VL 10.908 pF, a ratio of 1.244 against 0.8 to 1.1 | A_p, the gain from `VL` to the replica's X, is 2.26 at DC and rises to about 2.75 above 100 kHz with `VBN` and `VNR` held by sources, and to 2.94 near 250 kHz with them free (runs outside the tests). The DC value therefore reads the crossing low. From 10 to 50 kHz the loop's magnitude times frequency is 164 to 170 kHz, within 4 % of the hand value |

Two cases on `pair_l` failed at commit a3a72a7, where the dummies' leakage into `DA` read 0.061 uV on the matched schematic pair. They pass since the dummies were tied so that they carry no current (`doc/pair.md`, section 4).

## 2. Planted Faults That Cannot Be Shown Yet

`signoff` counts a planted fault as caught only when its row passes without it. Both faults of the loop rows, `cc_quarter` and `m6_shrink`, are caught since step 9 (`doc/ota.md`, section 10), so no planted fault stands here.

## 3. Weaknesses Without a Failing Case

The weaknesses below are known and have no case that fails yet.

| Part | Weakness | Case that would show it |
|---|---|---|
| `pair` | `DA` carries 6.8 to 15.8 fF more than `DB` over the three corners (`{s,m,l}_dcap_ff`, `doc/pair.md`). A has one drain column more than B, both diffusions of each dummy and the outer end columns are on `DA`, and the `DA` track is longer. No row judges it. | a step response of the OTA's stage 1 near its unity-gain frequency, with `DA` and `DB` as X1 and X2 |
| `pair` | Magic's extraction gives the second diffusion of each dummy no area or perimeter, because it lies on the same net as the first. The extracted `pair_m` leaves out 2.13 um2 of `DA` junction, about 2.4 fF, so every simulation on the extracted netlist sees `DA` that much lighter than drawn. | the hand calculation of `m_dcap_ff` from the drawn geometry, 16.28 fF against the bench's 14.43 fF (`doc/pair.md`, section 5) |
| `pair` | The OTA's highest current density (1 uA/um) is a planning bound until the sizing exists. | the gm/ID sizing of step 6 reports the density of every device against 1 uA/um |
| `resistors` | The ratio error carries the model's substrate voltage coefficient, which follows the bias: 0.0115 % of the -0.0132 % that `resistors_l` reads at tt comes from A sitting higher above `SUB` than B (design review P1). No row separates the bias term from the layout term. | the bench run with A and B swapped in potential, which would flip the sign of the bias term and leave the wiring term |
| `mim` | The bottom plate carries about six times the top plate's capacitance to the substrate (15.6 fF on `BA` of `mim_l`), and no row judges on which node the OTA puts it (design review P2). | the OTA's loop bench on the extracted layout with a Cc turned round |
| `sizing` | The tables hold one width (10 um) and five lengths. A device under 7 um wide, or at a length between the grid's, is predicted with errors of a few per cent or, under 1 um, of a factor of two (the listed misses above). | the design check of every OTA device, `tests/test_ota_design.py` |
| bias range study | R1, the PMOS source into VX and the NPN's area scaling are idealised, and the junction share is taken from the MOS model's junction alone. The drawn pairs of section 9 were run at 21, 22 and 25 nA/um only, and `VL` was not run with drawn fingers (`doc/bias_range.md`, section 10). | the replica bias cell of step 6 at fs_85c and fs_0c, with its own source and the drawn diffusion |
| extraction | Magic gives a second diffusion of the same net `as=0 ps=0`, and the kit's model then computes a junction far larger than the drawn one: a 3.75/4 nfet with `as=0 ps=0` on its source draws 137 nA from its bulk at 0.5 V forward bias at fs_0c, against 0.40 nA with the drawn `as=0.525 ps=4.03` (one ngspice operating point, outside the tests). In the pairs this falls on the dummies' second diffusions, which sit on the drain; a device with both diffusions on a forward-biased source would carry it at full bias. The sizing library refuses a perimeter shorter than the width for this reason. | the bulk current of each rail on the extracted OTA against the schematic at fs_0c (step 12) |
| OTA | In step 7's design, at ss 0 C with low resistance and capacitance, ngspice's default operating point had `VL` at 0.037 V and X 142 mV low, and a `.nodeset` gave another. The mirror form's run at that crossing did not show it, but which point the OTA reaches from `EN` rising is not known (`doc/crossings.md`). | the `startup` bench at ss_0c with low resistance and capacitance |
| OTA | At ss 0 C and 0.57 V `VL` stands 19 mV under `VDD`, X is 103 mV low and the phase margin is 12.6 deg on commit c00742a. On the netlist of commit 02c9799 the buffer does not settle after `EN` there (OTA Crossings, row C1). The crossings are not judged by `signoff run`. | `make crossings` and the `startup` bench at that crossing, outside CI |
| OTA noise | The hand sum agrees with the `noise` bench within 1.5 % at tt_27c, but group by group its thermal part (2q Id) is 0.50 to 1.56 times the model's (`tnoimod` = 1), and the errors partly cancel (`doc/ota.md`, section 13). | the hand sum at a corner where the PMOS groups' share is larger, for example ss_85c |
| OTA | With M6 gated by `VL`, the operating points of the OTA did not converge reliably in ngspice (design review S1). The kept design is bulk-driven, and no case shows whether it has a second operating point at a corner not run. | `op` at every corner from more than one starting point, for example from the 0.2 and 0.4 V points |
| `resistors_m` layout | A random layout fault drawn at the design review after steps 6 to 8 (seed 20261228) removed one of about a dozen mcons on a resistor head of `resistors_m`, and `signoff run signoff/primitives.toml` still ended in SIGNOFF PASS (the review record, section 7; not run here). The loss changes that head's resistance by well under 1 Ohm against hundreds of kOhm. By the review, the contact test (`tests/contacts.rs`, which counts the contacts of GDS files it writes itself) catches the same loss when the builder drops a contact, and the fault survives because no check reads the built GDS after the build. | a test that counts the mcons of every resistor head in the built GDS against the count the builder drew |
| OTA | Gain and UGF are judged on the netlist whose resistors keep their 25 C value (design review R32). With the resistors scaled to 85 C, a reviewer's decks gave 59.71 dB at tt_85c and 59.55 dB and 0.990 MHz at ss_85c with high resistors and capacitors, under the rows (design review F2). | the `loop` bench on `ota_tc85.spice` at the 85 C corners |
| OTA bias cell | VCM hangs from a PMOS switch of two 10/1 um fingers, which drops about 4 mV at the divider's 60 nA at sf_0c, so VCM stands 2 mV under `VDD`/2 there (0.298 V), and the replicas bias the core for an input 2 mV lower than the datasheet's (design review T4). No row or check reads VCM. | an operating-point check criterion on VCM at every corner |
| OTA bias cell | With 10 pF on a rail port, the port lags its rail with a time constant of 100 us, and the current through the 10 MOhm string pulls the servo's own net by up to 38 mV (VNRI re-enters its 1 % band 273 us after `EN` at tt_27c, in the fresh review's runs). The `startup` row judges `OUT` alone, which settles in 8.54 us at the worst (design review G1). | the `startup` bench's rails' distances (`vnr_dev_mv` 24.7 to 37.9 mV at seven corners, 30 us after `EN`), or the set-up run to 600 us |
| OTA bias cell | Unloaded, the rails follow VCM's time constant of about 6 to 9 us and enter their 1 % band 26.5 to 28.3 us after `EN` at tt_27c and 41 to 47 us at ff_85c, where `VNR` overshoots to 365 mV against 87 mV (design review G2). | a step of the buffer 20 us after `EN` against one at 420 us at ff_85c (5.5 against 4.2 mV of overshoot in the review's runs) |
