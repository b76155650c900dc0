# Bias Range of the Bulk Rails

The OTA's NMOS bulks are driven by three rails, `VBN`, `VL` and `VNR`, which the bias cell servoes from a 0.6 V supply over 0.05 to 0.55 V. This note answers whether those rails can hold their replicas at every one of the eleven corners of the OTA's specification, and at what cost in forward-biased junction current. It does so before any OTA is drawn, so that step 6 can choose the gate length and the current density.

The answer is yes at a gate length of 4 um and an input-device density of 21 to 22 nA per um of width, drawn as pairs with fingers at least 10 um wide. `VBN` and `VNR` then span 0.054 V (sf_85c) to 0.508 V (fs_0c), and the junction and NPN currents together stay under 0.72 % of the drain current (fs_85c). Narrower fingers need more forward bias for the same density, and at 6 um and below the share passes 1 % at fs_0c and fs_85c (section 9). At 2 um and shorter no density meets both ends of the window within the 1 % junction limit. `VNR` fits only if the cross-coupled device runs at the input device's density, where it equals `VBN`. `VL` spans 0.074 V (ff_85c) to 0.502 V (fs_0c) with the single 25 um device of section 4, which was not run again with drawn fingers.

The figures of sections 2 to 8 come from `python3 benches/bias_range/run.py build/bias_range 2` (with `PDK_ROOT` set) at commit 08c3a06, which ran the deck `benches/bias_range/rails.sp` once per corner and length in 101 s on 2 cores. The figures of section 9 come from `python3 benches/bias_range/fingers.py build/fingers 2` at the same commit, after `make views`, which ran `benches/bias_range/fingers.sp` once per corner and finger width in 154 s on 2 cores. The run at commit 5b9a695 gave the same figures at tt, sf and fs; its ss and ff figures differed by up to 0.003 V in the rails and 3 % in current, because its deck gave the length as a .param expression, which takes the other of two length bins at every length of the study (design review R22).

## 1. Method

The deck is run at each corner with the process section of the kit's combined model library (tt, ss, ff, sf and fs) and the corner's temperature. In that library the lvt NMOS is fastest at sf and slowest at fs. Each figure is found at gate lengths of 0.5, 1, 2 and 4 um, each written into the deck as a number. The gate and drain of every NMOS replica sit at `VCM` = 0.3 V with the source at 0 V. The bulk is swept from -0.6 to 0.9 V in 1 mV steps, and each rail is the first rising crossing of its target current. The devices and the design values that the study assumes are listed in the table below. Step 6 may change any of them in the deck.

| Item | Value |
|---|---|
| M9 (input device) | nfet_01v8_lvt, W = 50 um, 22 nA/um (1.1 uA) |
| M11 (stage 1 cross-coupled device) | nfet_01v8_lvt, 11 nA/um, half of M9's density |
| M1 (load) | pfet_01v8_lvt 16/1, bulk on gate, source at VDD |
| R1 | 2 Mohm, ideal, from X to VX |
| PMOS source into VX | 550 nA, ideal |
| M6 (level shift) | nfet_01v8_lvt, W = 25 um, gate at `VCM`, bulk `VL` |
| Diffusion | as = ad = 0.29 um x W, a single column on each side; the shared case of sections 3 and 8 halves area and perimeter, which leaves almost no perimeter away from the gate (section 9 has drawn pairs) |
| Parasitic NPN | npn_05v5 of 1 um2 emitter, collector at VDD, base at the rail, emitter at 0 V, scaled by the source area (0.29 um x W) |

The junction share is the bulk terminal's current over the drain current. The NPN share is its collector current, less the value at zero base bias (the deep n-well's reverse leakage), times the source area in um2, over the drain current. Shares under about 0.001 % are at the level of that leakage and carry no sign.

## 2. Input Device at a Fixed Bulk Bias

With the bulk held at 0.2 V, the drain current of M9 spreads over the corners as in design review R1. The table below gives it in nA per um of width.

| Corner | L = 0.5 um | L = 1 um | L = 2 um | L = 4 um |
|---|---|---|---|---|
| tt_27c | 9.32 | 9.52 | 9.19 | 8.16 |
| tt_0c | 3.95 | 4.40 | 4.47 | 4.12 |
| tt_85c | 37.22 | 33.18 | 29.60 | 25.11 |
| ss_0c | 1.98 | 2.35 | 2.46 | 2.33 |
| ss_85c | 22.35 | 20.93 | 19.10 | 16.50 |
| ff_0c | 7.76 | 8.13 | 7.98 | 7.11 |
| ff_85c | 61.29 | 52.14 | 45.43 | 37.73 |
| sf_0c | 10.41 | 10.52 | 10.12 | 8.86 |
| sf_85c | 75.53 | 62.97 | 54.18 | 44.41 |
| fs_0c | 1.46 | 1.79 | 1.90 | 1.83 |
| fs_85c | 18.01 | 17.19 | 15.85 | 13.84 |

The spread from fs_0c to sf_85c is 51.7, 35.2, 28.5 and 24.2 times at 0.5, 1, 2 and 4 um.

## 3. VBN

The bulk voltage that holds M9 at 22 nA/um is given in the table below, in volts. A negative value is a reverse-biased bulk, which a rail from 0.05 to 0.55 V cannot give.

| Corner | L = 0.5 um | L = 1 um | L = 2 um | L = 4 um |
|---|---|---|---|---|
| tt_27c | 0.341 | 0.335 | 0.337 | 0.347 |
| tt_0c | 0.443 | 0.425 | 0.420 | 0.422 |
| tt_85c | 0.086 | 0.113 | 0.141 | 0.176 |
| ss_0c | 0.520 | 0.496 | 0.486 | 0.481 |
| ss_85c | 0.197 | 0.210 | 0.227 | 0.251 |
| ff_0c | 0.357 | 0.347 | 0.348 | 0.358 |
| ff_85c | -0.035 | 0.008 | 0.049 | 0.096 |
| sf_0c | 0.316 | 0.312 | 0.316 | 0.330 |
| sf_85c | -0.089 | -0.038 | 0.009 | 0.062 |
| fs_0c | 0.552 | 0.525 | 0.513 | 0.505 |
| fs_85c | 0.240 | 0.249 | 0.261 | 0.281 |

The junction share at that bias is given below in per cent, first for single diffusion columns and then for the shared columns of the primitives.

| Corner | L = 0.5 um | L = 1 um | L = 2 um | L = 4 um |
|---|---|---|---|---|
| tt_27c | 0.12 | 0.10 | 0.10 | 0.14 |
| tt_0c | 0.24 | 0.13 | 0.11 | 0.12 |
| tt_85c | 0.01 | 0.03 | 0.06 | 0.15 |
| ss_0c | 2.97 | 1.36 | 0.97 | 0.83 |
| ss_85c | 0.27 | 0.37 | 0.57 | 1.04 |
| ff_0c | 0.01 | 0.01 | 0.01 | 0.01 |
| ff_85c | -0.00 | -0.00 | 0.00 | 0.02 |
| sf_0c | 0.00 | 0.00 | 0.00 | 0.01 |
| sf_85c | -0.00 | -0.00 | -0.00 | 0.01 |
| fs_0c | 8.36 | 3.50 | 2.33 | 1.80 |
| fs_85c | 0.80 | 1.00 | 1.36 | 2.20 |

| Corner | L = 0.5 um | L = 1 um | L = 2 um | L = 4 um |
|---|---|---|---|---|
| tt_27c | 0.03 | 0.03 | 0.03 | 0.04 |
| tt_0c | 0.07 | 0.04 | 0.03 | 0.03 |
| tt_85c | 0.00 | 0.01 | 0.02 | 0.04 |
| ss_0c | 0.85 | 0.39 | 0.28 | 0.24 |
| ss_85c | 0.08 | 0.11 | 0.16 | 0.30 |
| ff_0c | 0.00 | 0.00 | 0.00 | 0.00 |
| ff_85c | -0.00 | -0.00 | 0.00 | 0.01 |
| sf_0c | 0.00 | 0.00 | 0.00 | 0.00 |
| sf_85c | -0.00 | -0.00 | -0.00 | 0.00 |
| fs_0c | 2.40 | 1.00 | 0.67 | 0.52 |
| fs_85c | 0.23 | 0.29 | 0.39 | 0.63 |

The NPN share is given below in per cent. It peaks at fs_0c, where the bulk is forward-biased the most, and stays under 0.21 % at every length.

| Corner | L = 0.5 um | L = 1 um | L = 2 um | L = 4 um |
|---|---|---|---|---|
| tt_27c | 0.001 | 0.000 | 0.000 | 0.001 |
| tt_0c | 0.002 | 0.001 | 0.000 | 0.000 |
| tt_85c | -0.000 | 0.000 | 0.000 | 0.001 |
| ss_0c | 0.056 | 0.021 | 0.013 | 0.011 |
| ss_85c | 0.003 | 0.004 | 0.008 | 0.017 |
| ff_0c | -0.000 | -0.000 | -0.000 | -0.000 |
| ff_85c | 0.000 | -0.000 | -0.000 | 0.000 |
| sf_0c | -0.000 | -0.000 | -0.000 | -0.000 |
| sf_85c | 0.000 | 0.000 | -0.000 | -0.000 |
| fs_0c | 0.204 | 0.069 | 0.041 | 0.030 |
| fs_85c | 0.012 | 0.016 | 0.023 | 0.042 |

The table below repeats the search at other densities. Each cell gives the range of `VBN` over the eleven corners and the largest junction share with shared columns. The low end always falls at sf_85c and the high end at fs_0c, and the largest share at fs_0c or fs_85c.

| Density | L = 0.5 um | L = 1 um | L = 2 um | L = 4 um |
|---|---|---|---|---|
| 5 nA/um | -0.464 to 0.366 V, 0.02 % | -0.396 to 0.337 V, 0.01 % | -0.320 to 0.327 V, 0.01 % | -0.243 to 0.326 V, 0.01 % |
| 10 nA/um | -0.284 to 0.455 V, 0.22 % | -0.225 to 0.426 V, 0.09 % | -0.164 to 0.415 V, 0.06 % | -0.098 to 0.411 V, 0.05 % |
| 15 nA/um | -0.183 to 0.505 V, 0.76 % | -0.128 to 0.478 V, 0.31 % | -0.074 to 0.466 V, 0.21 % | -0.015 to 0.460 V, 0.17 % |
| 20 nA/um | -0.112 to 0.540 V, 1.80 % | -0.061 to 0.513 V, 0.75 % | -0.011 to 0.501 V, 0.50 % | 0.042 to 0.494 V, 0.46 % |
| 22 nA/um | -0.089 to 0.552 V, 2.40 % | -0.038 to 0.525 V, 1.00 % | 0.009 to 0.513 V, 0.67 % | 0.062 to 0.505 V, 0.63 % |
| 25 nA/um | -0.058 to 0.567 V, 3.51 % | -0.009 to 0.541 V, 1.48 % | 0.037 to 0.528 V, 0.98 % | 0.087 to 0.520 V, 0.96 % |
| 30 nA/um | -0.014 to 0.589 V, 6.02 % | 0.033 to 0.563 V, 2.58 % | 0.076 to 0.550 V, 1.68 % | 0.123 to 0.541 V, 1.75 % |
| 50 nA/um | 0.106 to 0.651 V, 27.91 % | 0.149 to 0.626 V, 12.09 % | 0.183 to 0.611 V, 7.49 % | 0.223 to 0.600 V, 9.11 % |

At 4 um the window of 0.05 to 0.55 V is met from about 21 nA/um to above 30 nA/um, and the junction share stays under 1 % up to about 25 nA/um. At 2 um the low end needs about 27 nA/um, where the share is already above 1 %. At 1 um and 0.5 um the two bounds are further apart.

## 4. VL and the Level Shift

The half circuit of stage 1 holds X at 0.3 V with an ideal source, and `VL` is the bulk voltage of M6 at which that source carries no current. The table below gives `VL` in volts.

| Corner | L = 0.5 um | L = 1 um | L = 2 um | L = 4 um |
|---|---|---|---|---|
| tt_27c | 0.352 | 0.345 | 0.346 | 0.355 |
| tt_0c | 0.460 | 0.441 | 0.434 | 0.434 |
| tt_85c | 0.076 | 0.104 | 0.133 | 0.169 |
| ss_0c | 0.548 | 0.521 | 0.509 | 0.501 |
| ss_85c | 0.207 | 0.220 | 0.236 | 0.258 |
| ff_0c | 0.361 | 0.351 | 0.351 | 0.361 |
| ff_85c | -0.069 | -0.022 | 0.023 | 0.074 |
| sf_0c | 0.358 | 0.349 | 0.349 | 0.358 |
| sf_85c | -0.063 | -0.015 | 0.030 | 0.079 |
| fs_0c | 0.548 | 0.522 | 0.510 | 0.502 |
| fs_85c | 0.199 | 0.212 | 0.228 | 0.253 |

VX and the current of M6 do not depend on the NMOS length, because X is held and M1's length is fixed. They are given in the table below for L = 4 um.

| Corner | VX | VSG of M1 | I6 |
|---|---|---|---|
| tt_27c | 0.255 V | 0.345 V | 573 nA |
| tt_0c | 0.217 V | 0.383 V | 592 nA |
| tt_85c | 0.336 V | 0.264 V | 533 nA |
| ss_0c | 0.154 V | 0.446 V | 623 nA |
| ss_85c | 0.270 V | 0.330 V | 567 nA |
| ff_0c | 0.281 V | 0.319 V | 560 nA |
| ff_85c | 0.403 V | 0.197 V | 499 nA |
| sf_0c | 0.115 V | 0.485 V | 643 nA |
| sf_85c | 0.228 V | 0.372 V | 592 nA |
| fs_0c | 0.326 V | 0.274 V | 537 nA |
| fs_85c | 0.450 V | 0.150 V | 475 nA |

VSG of M1 stays between 0.150 V (fs_85c) and 0.485 V (sf_0c), inside the 0.1 to 0.5 V window of design review R18. M6 sinks 475 to 643 nA, the source's 550 nA plus or minus the current of R1 and the load's well.

## 5. VNR

The stage 1 cross-coupled device M11 has its gate, drain and source at the same voltages as M9, so `VNR` at a density equals `VBN` at that density. At half of M9's density (11 nA/um) it needs the values below, in volts.

| Corner | L = 0.5 um | L = 1 um | L = 2 um | L = 4 um |
|---|---|---|---|---|
| tt_27c | 0.228 | 0.224 | 0.229 | 0.245 |
| tt_0c | 0.348 | 0.330 | 0.326 | 0.332 |
| tt_85c | -0.070 | -0.039 | -0.000 | 0.045 |
| ss_0c | 0.432 | 0.407 | 0.398 | 0.397 |
| ss_85c | 0.051 | 0.067 | 0.093 | 0.127 |
| ff_0c | 0.254 | 0.245 | 0.247 | 0.262 |
| ff_85c | -0.202 | -0.153 | -0.100 | -0.042 |
| sf_0c | 0.209 | 0.207 | 0.213 | 0.231 |
| sf_85c | -0.260 | -0.202 | -0.142 | -0.079 |
| fs_0c | 0.467 | 0.439 | 0.427 | 0.423 |
| fs_85c | 0.099 | 0.110 | 0.130 | 0.159 |

`VNR` then needs reverse bias at 85 C at every length, down to -0.079 V (sf_85c) at 4 um. At that density its junction share with single columns peaks at fs_0c, at 1.02, 0.41, 0.28 and 0.24 % for 0.5, 1, 2 and 4 um, and its NPN share stays under 0.012 %. M11 must therefore run at M9's density, and its share of the load current is set by its width. Its junction and NPN shares are then those of section 3.

## 6. PMOS Load Window

M1, 16 um wide with its bulk on its gate and its drain at 0.3 V, carries the densities below at VSG = 0.1 V and at VSG = 0.5 V, in nA per um of width.

| Corner | L = 0.5 um | L = 1 um | L = 2 um | L = 4 um |
|---|---|---|---|---|
| tt_27c | 0.455 | 0.0812 | 0.0246 | 0.0162 |
| tt_0c | 0.0668 | 0.0124 | 0.00329 | 0.00233 |
| tt_85c | 9.06 | 1.6 | 0.609 | 0.352 |
| ss_0c | 0.00426 | 0.000925 | 0.000273 | 0.000206 |
| ss_85c | 1.36 | 0.26 | 0.102 | 0.0624 |
| ff_0c | 0.919 | 0.151 | 0.0384 | 0.0254 |
| ff_85c | 48.3 | 8.25 | 3.16 | 1.73 |
| sf_0c | 0.000803 | 0.000182 | 6.17e-05 | 5.02e-05 |
| sf_85c | 0.419 | 0.0765 | 0.0301 | 0.0191 |
| fs_0c | 4.29 | 0.734 | 0.201 | 0.124 |
| fs_85c | 122 | 23.3 | 9.33 | 4.92 |

| Corner | L = 0.5 um | L = 1 um | L = 2 um | L = 4 um |
|---|---|---|---|---|
| tt_27c | 2.25e+03 | 879 | 396 | 183 |
| tt_0c | 1.6e+03 | 604 | 263 | 125 |
| tt_85c | 3.69e+03 | 1.55e+03 | 738 | 328 |
| ss_0c | 634 | 230 | 100 | 52.4 |
| ss_85c | 2.27e+03 | 912 | 441 | 204 |
| ff_0c | 3.02e+03 | 1.2e+03 | 517 | 233 |
| ff_85c | 5.21e+03 | 2.29e+03 | 1.07e+03 | 468 |
| sf_0c | 309 | 105 | 44.5 | 25 |
| sf_85c | 1.6e+03 | 593 | 288 | 138 |
| fs_0c | 3.99e+03 | 1.68e+03 | 733 | 323 |
| fs_85c | 5.99e+03 | 2.76e+03 | 1.29e+03 | 566 |

A density between the largest value of the first table and the smallest of the second keeps VSG between 0.1 and 0.5 V at every corner. The window is 122 to 309 nA/um at 0.5 um, 23.3 to 105 nA/um at 1 um, 9.33 to 44.5 nA/um at 2 um and 4.92 to 25.0 nA/um at 4 um, bounded by fs_85c below and sf_0c above. The 16/1 load of section 4 runs at 69 nA/um.

## 7. Stage 2 Cross-Coupled Device

The stage 2 pair has its gate, bulk and drain at 0.3 V, and no servo sets its bias (design review R19). Its current and gmb per um of width, for a device 10 um wide, are given below in nA/um and nS/um.

| Corner | L = 0.5 um | L = 1 um | L = 2 um | L = 4 um |
|---|---|---|---|---|
| tt_27c | 16.76 | 17.31 | 17.02 | 15.65 |
| tt_0c | 7.70 | 8.71 | 8.96 | 8.49 |
| tt_85c | 58.83 | 52.91 | 48.60 | 42.71 |
| ss_0c | 3.92 | 4.73 | 5.03 | 4.93 |
| ss_85c | 35.64 | 33.64 | 31.64 | 28.43 |
| ff_0c | 14.89 | 15.78 | 15.64 | 14.33 |
| ff_85c | 96.11 | 82.49 | 73.84 | 63.20 |
| sf_0c | 19.76 | 20.16 | 19.57 | 17.60 |
| sf_85c | 117.55 | 98.89 | 87.23 | 73.45 |
| fs_0c | 2.92 | 3.65 | 3.95 | 3.93 |
| fs_85c | 28.96 | 27.85 | 26.48 | 24.08 |

| Corner | L = 0.5 um | L = 1 um | L = 2 um | L = 4 um |
|---|---|---|---|---|
| tt_27c | 103.0 | 107.9 | 109.3 | 106.0 |
| tt_0c | 54.0 | 62.0 | 64.7 | 63.8 |
| tt_85c | 281.7 | 258.4 | 251.5 | 235.3 |
| ss_0c | 28.8 | 35.2 | 38.1 | 38.7 |
| ss_85c | 178.4 | 170.5 | 169.7 | 163.3 |
| ff_0c | 99.3 | 107.1 | 107.8 | 103.1 |
| ff_85c | 440.4 | 388.0 | 366.9 | 331.3 |
| sf_0c | 129.2 | 134.2 | 132.4 | 124.2 |
| sf_85c | 530.0 | 458.5 | 425.7 | 375.8 |
| fs_0c | 21.8 | 27.6 | 30.4 | 31.5 |
| fs_85c | 147.5 | 143.1 | 143.9 | 140.6 |

The current spreads 40.3, 27.1, 22.1 and 18.7 times from fs_0c to sf_85c at 0.5, 1, 2 and 4 um, and gmb 24.3, 16.6, 14.0 and 11.9 times.

## 8. Rail Ranges

The ranges of the three rails at L = 4 um, 22 nA/um, are listed in the table below against the 0.05 to 0.55 V that a bias cell from 0.6 V can drive.

| Rail | Lowest | Highest | Inside 0.05 to 0.55 V |
|---|---|---|---|
| `VBN` | 0.062 V (sf_85c) | 0.505 V (fs_0c) | yes |
| `VL` | 0.074 V (ff_85c) | 0.502 V (fs_0c) | yes |
| `VNR` at 22 nA/um | 0.062 V (sf_85c) | 0.505 V (fs_0c) | yes |
| `VNR` at 11 nA/um | -0.079 V (sf_85c) | 0.423 V (fs_0c) | no, 0.129 V short at sf_85c |

The largest junction share is 0.63 % (fs_85c) with the halved columns and 2.20 % (fs_85c) with single columns, and the largest NPN share is 0.042 % (fs_85c), at 4 um and 22 nA/um. The halved columns are not a drawn device, and section 9 gives the share and the window of drawn pairs.

At 2 um, `VBN` falls to 0.009 V at sf_85c (0.041 V short) and `VL` to 0.023 V at ff_85c (0.027 V short). At 1 um and 0.5 um both go below 0 V at 85 C, and `VBN` reaches 0.552 V at fs_0c at 0.5 um.

Step 6 must therefore:

- use L = 4 um for M9, M10, M7, M8, M11, M12 and M6, since no density fits at 2 um;
- run M9, M11 and M6 at 21 to 22 nA/um, and set the cross-coupled share by width, not by density;
- draw every bulk-biased NMOS as a pair or row with fingers at least 10 um wide, since narrower fingers take the share over 1 % (section 9);
- run M1 and M4 between 4.9 and 25.0 nA/um if their length is 4 um, or between 23.3 and 105 nA/um at 1 um.

## 9. Drawn Pairs

An nfet pair is written by `tiles primitives` at L = 4 um with 8 fingers per device and finger widths of 2.5, 3.75, 6, 10, 15 and 20 um, which lie in four of the kit's width bins. Its netlist carries the area and perimeter that the pair primitive draws: every finger takes half of each inner diffusion column (0.28 um wide) and the dummies take the end columns. Both devices have their gates and drains at `VCM`, so the pair stands for M9 and M10 at `VBN` and for M11 and M12 at `VNR` at the same density. The bulk current of the pair, dummies included, is taken over the drain current of both devices, and the NPN share is that of section 3 scaled by the area of the source net.

The table below gives, for each finger width and density, the range of the rail over the eleven corners and the largest share of junction and NPN current together.

| Finger | 21 nA/um | 22 nA/um | 25 nA/um |
|---|---|---|---|
| 2.5 um | 0.109 to 0.535 V, 2.64 % | 0.118 to 0.540 V, 3.06 % | 0.143 to 0.554 V, 4.61 % |
| 3.75 um | 0.095 to 0.543 V, 2.13 % | 0.104 to 0.548 V, 2.49 % | 0.130 to 0.563 V, 3.84 % |
| 6 um | 0.066 to 0.524 V, 1.09 % | 0.075 to 0.530 V, 1.25 % | 0.101 to 0.545 V, 1.85 % |
| 10 um | 0.054 to 0.503 V, 0.62 % | 0.063 to 0.508 V, 0.72 % | 0.089 to 0.523 V, 1.11 % |
| 15 um | 0.053 to 0.501 V, 0.58 % | 0.062 to 0.507 V, 0.68 % | 0.088 to 0.522 V, 1.05 % |
| 20 um | 0.053 to 0.501 V, 0.57 % | 0.062 to 0.506 V, 0.66 % | 0.088 to 0.521 V, 1.02 % |

The low end of each range falls at sf_85c and the high end at fs_0c. The largest share falls at fs_85c, except at 6 um and 21 or 22 nA/um, where it falls at fs_0c. The NPN part is at most 0.20 % (2.5 um, 25 nA/um, fs_85c), and the rest is junction current.

A narrow finger needs more forward bias for the same density, 41 mV more at 3.75 um than at 10 um at tt_27c and 22 nA/um, and the junction current grows with that bias. At 3.75 um the share passes 1 % at ss_0c, ss_85c, fs_0c and fs_85c at 22 nA/um, and at ss_85c, fs_0c and fs_85c even at 21 nA/um. None of the three densities meets the 1 % limit with fingers of 6 um or less. At 6 um and 21 nA/um the share is 1.09 % with the low end at 0.066 V, so a density low enough for the share would leave little of the window at sf_85c. Densities under 21 nA/um were not run with drawn pairs.

The table below gives every corner at 3.75 um fingers, in volts and per cent of junction and NPN current together.

| Corner | VBN at 21 | share at 21 | VBN at 22 | share at 22 | VBN at 25 | share at 25 |
|---|---|---|---|---|---|---|
| tt_27c | 0.385 | 0.15 % | 0.391 | 0.17 % | 0.410 | 0.26 % |
| tt_0c | 0.458 | 0.13 % | 0.464 | 0.15 % | 0.480 | 0.23 % |
| tt_85c | 0.214 | 0.14 % | 0.222 | 0.16 % | 0.246 | 0.26 % |
| ss_0c | 0.520 | 0.99 % | 0.525 | 1.14 % | 0.540 | 1.65 % |
| ss_85c | 0.294 | 1.04 % | 0.302 | 1.22 % | 0.325 | 1.90 % |
| ff_0c | 0.391 | 0.01 % | 0.397 | 0.02 % | 0.415 | 0.03 % |
| ff_85c | 0.128 | 0.01 % | 0.137 | 0.02 % | 0.163 | 0.03 % |
| sf_0c | 0.363 | 0.01 % | 0.370 | 0.01 % | 0.388 | 0.01 % |
| sf_85c | 0.095 | 0.01 % | 0.104 | 0.01 % | 0.130 | 0.01 % |
| fs_0c | 0.543 | 2.12 % | 0.548 | 2.42 % | 0.563 | 3.47 % |
| fs_85c | 0.322 | 2.13 % | 0.330 | 2.49 % | 0.353 | 3.84 % |

The table below gives every corner at 10 um fingers in the same way.

| Corner | VBN at 21 | share at 21 | VBN at 22 | share at 22 | VBN at 25 | share at 25 |
|---|---|---|---|---|---|---|
| tt_27c | 0.343 | 0.04 % | 0.350 | 0.05 % | 0.369 | 0.07 % |
| tt_0c | 0.418 | 0.03 % | 0.424 | 0.04 % | 0.441 | 0.06 % |
| tt_85c | 0.170 | 0.04 % | 0.178 | 0.05 % | 0.202 | 0.08 % |
| ss_0c | 0.479 | 0.24 % | 0.485 | 0.28 % | 0.500 | 0.40 % |
| ss_85c | 0.247 | 0.29 % | 0.255 | 0.34 % | 0.278 | 0.53 % |
| ff_0c | 0.353 | 0.00 % | 0.359 | 0.00 % | 0.377 | 0.01 % |
| ff_85c | 0.088 | 0.00 % | 0.097 | 0.00 % | 0.122 | 0.01 % |
| sf_0c | 0.325 | 0.00 % | 0.331 | 0.00 % | 0.349 | 0.00 % |
| sf_85c | 0.054 | 0.00 % | 0.063 | 0.00 % | 0.089 | 0.00 % |
| fs_0c | 0.503 | 0.52 % | 0.508 | 0.59 % | 0.523 | 0.85 % |
| fs_85c | 0.276 | 0.62 % | 0.284 | 0.72 % | 0.306 | 1.11 % |

The pytest case `test_drawn_pair_share_against_the_junction_table` runs the 10 um pair at fs_85c and 22 nA/um again and sums the junction current of every diffusion of its netlist from the junction tables (`doc/lut.md`, section 3), each source diffusion at `VBN` and each drain diffusion at `VBN` less 0.3 V. The run gives a junction share of 0.6988 % and the tables 0.6986 %, against a 5 % bound.

With 10 um fingers at 22 nA/um, the rail keeps 13 mV above the window's low end and 42 mV below its high end, and the share keeps 0.28 % below the limit. At 21 nA/um the low end is only 4 mV inside, so 22 nA/um is the better choice. The 25 nA/um that the earlier halved-column figures allowed exceeds 1 % at fs_85c with every finger width up to 20 um. Fingers wider than 10 um gain at most 2 mV and 0.06 %.

## 10. Not Covered

Mismatch and the sf and fs temperature crossings were not run. R1 and the PMOS source are ideal, so the spread of the real source's current is not in `VL`. The NPN is the kit's 1 um2 device scaled by area, which leaves out its perimeter. The gate-bulk coupling of the stage 2 pair to its own output is not in the figures of section 7, which hold the bulk at 0.3 V. `VL` was not run again with M6 drawn as fingers, so its range is that of the single 25 um device; the OTA's own operating-point check measures it on the netlist. The drawn pairs were run at 21, 22 and 25 nA/um only.
