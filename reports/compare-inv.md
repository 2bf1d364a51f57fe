# Post-layout comparison, function `inv`

Run: `python -m ogris.compare --function inv --report reports/compare-inv.md -j 3`, commit 4c0ea72, 2026-12-17, corners tt and ss, 3 worker processes on an 8-core machine

Every figure: the cell's GDS extracted with klayout-pex 2.5D (coupling capacitance, no resistance), simulated with ngspice and the kit's models (`ogris/sim/bench.py`). Node spacing = the smallest Euclidean distance between the source/drain diffusions (Activ minus GatPoly) of two different sensitive nets, a sensitive net being one that holds a transistor source/drain and is not VDD, VSS or VDD1 (the output and the internal nodes); unlabelled internal nets carry their extraction names ($N). Two diffusions on one Activ strip are separated by a gate, so a stacked pair gives the gate length.

Wall time of `python -m ogris.compare --function inv --corner tt -j 3` from an empty build directory (OGRIS_BUILD pointing to a new one; GDS generation, 48 re-run lines: extraction, bench, Qcrit; one corner): **613 s**, 3 worker processes on a machine of 8 cores.

## tt

corner tt: mos_tt, VDD 1.20 V, 25 C; post-layout (kpex 2.5D, coupling C); input slew 60 ps (20-80 %, linear ramp); load: 4 x extracted sg13g2_inv_<drive> inputs (FO4); P_dyn at 100 MHz, activity 1 (one input rise and fall per period), supply energy minus leakage; leakage = supply power per input state; NST-VB: VDD and VDD1 counted; QPAR = Qcrit / (P_dyn x delay avg x area)

| cell | drive | delay rise [ps] | delay fall [ps] | delay avg [ps] | slew rise [ps] | slew fall [ps] | P_dyn [uW] | leakage per input state [pW] | area [um2] | worst-node Qcrit [fC] | node spacing [um] | QPAR [fC/(uW*ps*um2)] |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ogris_cmos_inv_x1 | 1 | 69.9 | 62.0 | 65.9 | 91.1 | 66.9 | 2.775 | 40.7 / 54.1 (A=0, A=1) | 9.68 | 17.48 (out, A=0) | n/a (one sensitive node) | 0.00987 |
| ogris_cmos_inv_x2 | 2 | 67.7 | 60.2 | 63.9 | 87.5 | 65.1 | 5.331 | 81.3 / 108.2 (A=0, A=1) | 9.68 | 30.54 (out, A=0) | n/a (one sensitive node) | 0.00926 |
| ogris_cmos_inv_x4 | 4 | 67.4 | 59.9 | 63.6 | 88.4 | 65.6 | 10.710 | 162.6 / 216.4 (A=0, A=1) | 14.52 | 57.39 (out, A=0) | n/a (one sensitive node) | 0.0058 |
| ogris_cmos_inv_x8 | 8 | 67.2 | 59.7 | 63.4 | 87.6 | 65.1 | 21.228 | 325.3 / 432.8 (A=0, A=1) | 24.19 | 110.81 (out, A=0) | n/a (one sensitive node) | 0.0034 |
| ogris_st_inv_x1 | 1 | 112.6 | 93.2 | 102.9 | 117.1 | 80.8 | 4.385 | 114.6 / 81.3 (A=0, A=1) | 24.19 | 18.71 (out, A=0) | 0.13 ($4-Y) | 0.00171 |
| ogris_st_inv_x2 | 2 | 107.4 | 87.7 | 97.5 | 112.0 | 77.4 | 8.042 | 212.1 / 153.4 (A=0, A=1) | 36.29 | 33.21 (out, A=0) | 0.13 ($3-Y) | 0.00117 |
| ogris_st_inv_x4 | 4 | 106.8 | 86.8 | 96.8 | 112.2 | 77.4 | 16.028 | 424.3 / 306.8 (A=0, A=1) | 60.48 | 63.10 (out, A=0) | 0.13 ($3-Y) | 0.000672 |
| ogris_st_inv_x8 | 8 | 106.1 | 86.2 | 96.2 | 110.8 | 76.4 | 31.724 | 848.6 / 613.6 (A=0, A=1) | 111.28 | 122.49 (out, A=0) | 0.13 ($3-Y) | 0.000361 |
| ogris_nstvb_inv_x1 | 1 | 199.2 | 68.5 | 133.8 | 109.8 | 60.7 | 11.684 | 167.7 / 206.7 (A=0, A=1) | 67.74 | 21.77 (out, A=0) | 0.13 ($6-A) | 0.000206 |
| ogris_nstvb_inv_x2 | 2 | 160.7 | 82.6 | 121.6 | 103.8 | 99.2 | 23.616 | 430.0 / 546.3 (A=0, A=1) | 118.54 | 41.47 (out, A=0) | 0.13 ($6-A) | 0.000122 |
| ogris_nstvb_inv_x4 | 4 | 158.8 | 81.6 | 120.2 | 104.3 | 99.4 | 46.635 | 860.1 / 1092.5 (A=0, A=1) | 212.89 | 79.42 (out, A=0) | 0.13 ($6-A) | 6.66e-05 |
| ogris_nstvb_inv_x8 | 8 | 156.4 | 74.9 | 115.7 | 101.2 | 87.9 | 89.342 | 1715.3 / 1732.3 (A=0, A=1) | 396.75 | 143.32 (out, A=0) | 0.13 ($6-A) | 3.5e-05 |
| sg13g2_inv_1 (kit) | 1 | 69.3 | 61.4 | 65.3 | 90.7 | 66.6 | 2.751 | 40.7 / 54.1 (A=0, A=1) | 5.44 | 17.34 (out, A=0) | n/a (one sensitive node) | 0.0177 |
| sg13g2_inv_2 (kit) | 2 | 67.5 | 60.0 | 63.7 | 87.5 | 65.0 | 5.319 | 81.3 / 108.2 (A=0, A=1) | 7.26 | 30.46 (out, A=0) | n/a (one sensitive node) | 0.0124 |
| sg13g2_inv_4 (kit) | 4 | 67.4 | 59.9 | 63.6 | 88.3 | 65.6 | 10.695 | 162.6 / 216.4 (A=0, A=1) | 10.89 | 57.24 (out, A=0) | n/a (one sensitive node) | 0.00772 |
| sg13g2_inv_8 (kit) | 8 | 67.0 | 59.6 | 63.3 | 87.3 | 64.9 | 21.154 | 325.3 / 432.8 (A=0, A=1) | 18.14 | 109.91 (out, A=0) | n/a (one sensitive node) | 0.00452 |

![tt](compare-inv-tt.png)

Every OGRIS cell against the kit's sg13g2_inv_N of its drive at tt:

| cell | kit cell | area ratio | delay ratio | rise/fall mismatch | worst-node Qcrit ours / kit [fC] |
|---|---|---|---|---|---|
| ogris_cmos_inv_x1 | sg13g2_inv_1 | 1.78 | 1.01 | +12.0 % | 17.48 / 17.34 |
| ogris_cmos_inv_x2 | sg13g2_inv_2 | 1.33 | 1.00 | +11.7 % | 30.54 / 30.46 |
| ogris_cmos_inv_x4 | sg13g2_inv_4 | 1.33 | 1.00 | +11.8 % | 57.39 / 57.24 |
| ogris_cmos_inv_x8 | sg13g2_inv_8 | 1.33 | 1.00 | +11.8 % | 110.81 / 109.91 |
| ogris_st_inv_x1 | sg13g2_inv_1 | 4.44 | 1.57 | +18.9 % | 18.71 / 17.34 |
| ogris_st_inv_x2 | sg13g2_inv_2 | 5.00 | 1.53 | +20.2 % | 33.21 / 30.46 |
| ogris_st_inv_x4 | sg13g2_inv_4 | 5.56 | 1.52 | +20.7 % | 63.10 / 57.24 |
| ogris_st_inv_x8 | sg13g2_inv_8 | 6.13 | 1.52 | +20.7 % | 122.49 / 109.91 |
| ogris_nstvb_inv_x1 | sg13g2_inv_1 | 12.44 | 2.05 | +97.6 % | 21.77 / 17.34 |
| ogris_nstvb_inv_x2 | sg13g2_inv_2 | 16.33 | 1.91 | +64.2 % | 41.47 / 30.46 |
| ogris_nstvb_inv_x4 | sg13g2_inv_4 | 19.56 | 1.89 | +64.2 % | 79.42 / 57.24 |
| ogris_nstvb_inv_x8 | sg13g2_inv_8 | 21.87 | 1.83 | +70.5 % | 143.32 / 109.91 |

OGRIS CMOS against the kit cell of the same drive at tt (goal: delay within 5 %, leakage not higher in any input state, to 0.1 %):

| drive | cell | kit cell | delay avg ours / kit [ps] | delay diff | within 5 % | leakage per state ours / kit [pW] | leakage not higher |
|---|---|---|---|---|---|---|---|
| 1 | ogris_cmos_inv_x1 | sg13g2_inv_1 | 65.9 / 65.3 | +0.9 % | yes | 40.7 / 54.1 / 40.7 / 54.1 | yes |
| 2 | ogris_cmos_inv_x2 | sg13g2_inv_2 | 63.9 / 63.7 | +0.3 % | yes | 81.3 / 108.2 / 81.3 / 108.2 | yes |
| 4 | ogris_cmos_inv_x4 | sg13g2_inv_4 | 63.6 / 63.6 | +0.0 % | yes | 162.6 / 216.4 / 162.6 / 216.4 | yes |
| 8 | ogris_cmos_inv_x8 | sg13g2_inv_8 | 63.4 / 63.3 | +0.2 % | yes | 325.3 / 432.8 / 325.3 / 432.8 | yes |

(this corner's table took 566 s in build/, re-running what was not cached)

## ss

corner ss: mos_ss, VDD 1.08 V, 125 C; post-layout (kpex 2.5D, coupling C); input slew 60 ps (20-80 %, linear ramp); load: 4 x extracted sg13g2_inv_<drive> inputs (FO4); P_dyn at 100 MHz, activity 1 (one input rise and fall per period), supply energy minus leakage; leakage = supply power per input state; NST-VB: VDD and VDD1 counted; QPAR = Qcrit / (P_dyn x delay avg x area)

| cell | drive | delay rise [ps] | delay fall [ps] | delay avg [ps] | slew rise [ps] | slew fall [ps] | P_dyn [uW] | leakage per input state [pW] | area [um2] | worst-node Qcrit [fC] | node spacing [um] | QPAR [fC/(uW*ps*um2)] |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ogris_cmos_inv_x1 | 1 | 93.6 | 83.6 | 88.6 | 135.2 | 103.4 | 2.175 | 133.0 / 470.8 (A=0, A=1) | 9.68 | 11.58 (out, A=0) | n/a (one sensitive node) | 0.00621 |
| ogris_cmos_inv_x2 | 2 | 89.9 | 80.3 | 85.1 | 129.2 | 100.5 | 4.163 | 265.7 / 941.5 (A=0, A=1) | 9.68 | 19.80 (out, A=0) | n/a (one sensitive node) | 0.00578 |
| ogris_cmos_inv_x4 | 4 | 89.5 | 79.9 | 84.7 | 130.4 | 101.5 | 8.363 | 531.3 / 1883.0 (A=0, A=1) | 14.52 | 36.91 (out, A=0) | n/a (one sensitive node) | 0.00359 |
| ogris_cmos_inv_x8 | 8 | 89.0 | 79.6 | 84.3 | 128.9 | 100.5 | 16.569 | 1062.6 / 3766.0 (A=0, A=1) | 24.19 | 71.08 (out, A=0) | n/a (one sensitive node) | 0.0021 |
| ogris_st_inv_x1 | 1 | 158.6 | 132.1 | 145.3 | 175.2 | 127.9 | 3.425 | 300.0 / 1077.7 (A=0, A=1) | 24.19 | 12.94 (out, A=0) | 0.13 ($4-Y) | 0.00107 |
| ogris_st_inv_x2 | 2 | 150.7 | 123.8 | 137.3 | 167.1 | 122.6 | 6.314 | 487.2 / 2028.2 (A=0, A=1) | 36.29 | 22.67 (out, A=0) | 0.13 ($3-Y) | 0.000721 |
| ogris_st_inv_x4 | 4 | 149.7 | 122.3 | 136.0 | 167.4 | 122.8 | 12.583 | 974.3 / 4056.3 (A=0, A=1) | 60.48 | 42.72 (out, A=0) | 0.13 ($3-Y) | 0.000413 |
| ogris_st_inv_x8 | 8 | 148.7 | 121.3 | 135.0 | 165.3 | 121.1 | 24.895 | 1948.5 / 8112.6 (A=0, A=1) | 111.28 | 82.72 (out, A=0) | 0.13 ($3-Y) | 0.000221 |
| ogris_nstvb_inv_x1 | 1 | 316.3 | 94.7 | 205.5 | 150.2 | 96.1 | 10.929 | 653.5 / 1094.9 (A=0, A=1) | 67.74 | 17.06 (out, A=0) | 0.13 ($6-A) | 0.000112 |
| ogris_nstvb_inv_x2 | 2 | 254.4 | 116.8 | 185.6 | 141.9 | 150.3 | 22.087 | 1528.1 / 2838.0 (A=0, A=1) | 118.54 | 31.89 (out, A=0) | 0.13 ($6-A) | 6.56e-05 |
| ogris_nstvb_inv_x4 | 4 | 250.1 | 115.2 | 182.6 | 142.6 | 150.6 | 43.475 | 3055.6 / 5675.6 (A=0, A=1) | 212.89 | 61.08 (out, A=0) | 0.13 ($6-A) | 3.61e-05 |
| ogris_nstvb_inv_x8 | 8 | 246.5 | 104.1 | 175.3 | 138.7 | 132.9 | 83.538 | 6070.7 / 8279.2 (A=0, A=1) | 396.75 | 109.91 (out, A=0) | 0.13 ($6-A) | 1.89e-05 |
| sg13g2_inv_1 (kit) | 1 | 92.6 | 82.7 | 87.6 | 134.5 | 102.7 | 2.155 | 133.0 / 470.8 (A=0, A=1) | 5.44 | 11.49 (out, A=0) | n/a (one sensitive node) | 0.0112 |
| sg13g2_inv_2 (kit) | 2 | 89.6 | 80.1 | 84.8 | 129.0 | 100.4 | 4.152 | 265.7 / 941.5 (A=0, A=1) | 7.26 | 19.75 (out, A=0) | n/a (one sensitive node) | 0.00772 |
| sg13g2_inv_4 (kit) | 4 | 89.4 | 79.9 | 84.6 | 130.2 | 101.3 | 8.352 | 531.3 / 1883.0 (A=0, A=1) | 10.89 | 36.81 (out, A=0) | n/a (one sensitive node) | 0.00478 |
| sg13g2_inv_8 (kit) | 8 | 88.8 | 79.4 | 84.1 | 128.6 | 100.1 | 16.511 | 1062.6 / 3766.0 (A=0, A=1) | 18.14 | 70.50 (out, A=0) | n/a (one sensitive node) | 0.0028 |

![ss](compare-inv-ss.png)

Every OGRIS cell against the kit's sg13g2_inv_N of its drive at ss:

| cell | kit cell | area ratio | delay ratio | rise/fall mismatch | worst-node Qcrit ours / kit [fC] |
|---|---|---|---|---|---|
| ogris_cmos_inv_x1 | sg13g2_inv_1 | 1.78 | 1.01 | +11.3 % | 11.58 / 11.49 |
| ogris_cmos_inv_x2 | sg13g2_inv_2 | 1.33 | 1.00 | +11.3 % | 19.80 / 19.75 |
| ogris_cmos_inv_x4 | sg13g2_inv_4 | 1.33 | 1.00 | +11.3 % | 36.91 / 36.81 |
| ogris_cmos_inv_x8 | sg13g2_inv_8 | 1.33 | 1.00 | +11.2 % | 71.08 / 70.50 |
| ogris_st_inv_x1 | sg13g2_inv_1 | 4.44 | 1.66 | +18.2 % | 12.94 / 11.49 |
| ogris_st_inv_x2 | sg13g2_inv_2 | 5.00 | 1.62 | +19.6 % | 22.67 / 19.75 |
| ogris_st_inv_x4 | sg13g2_inv_4 | 5.56 | 1.61 | +20.1 % | 42.72 / 36.81 |
| ogris_st_inv_x8 | sg13g2_inv_8 | 6.13 | 1.61 | +20.3 % | 82.72 / 70.50 |
| ogris_nstvb_inv_x1 | sg13g2_inv_1 | 12.44 | 2.34 | +107.8 % | 17.06 / 11.49 |
| ogris_nstvb_inv_x2 | sg13g2_inv_2 | 16.33 | 2.19 | +74.1 % | 31.89 / 19.75 |
| ogris_nstvb_inv_x4 | sg13g2_inv_4 | 19.56 | 2.16 | +73.9 % | 61.08 / 36.81 |
| ogris_nstvb_inv_x8 | sg13g2_inv_8 | 21.87 | 2.08 | +81.2 % | 109.91 / 70.50 |

OGRIS CMOS against the kit cell of the same drive at ss (goal: delay within 5 %, leakage not higher in any input state, to 0.1 %):

| drive | cell | kit cell | delay avg ours / kit [ps] | delay diff | within 5 % | leakage per state ours / kit [pW] | leakage not higher |
|---|---|---|---|---|---|---|---|
| 1 | ogris_cmos_inv_x1 | sg13g2_inv_1 | 88.6 / 87.6 | +1.1 % | yes | 133.0 / 470.8 / 133.0 / 470.8 | yes |
| 2 | ogris_cmos_inv_x2 | sg13g2_inv_2 | 85.1 / 84.8 | +0.3 % | yes | 265.7 / 941.5 / 265.7 / 941.5 | yes |
| 4 | ogris_cmos_inv_x4 | sg13g2_inv_4 | 84.7 / 84.6 | +0.1 % | yes | 531.3 / 1883.0 / 531.3 / 1883.0 | yes |
| 8 | ogris_cmos_inv_x8 | sg13g2_inv_8 | 84.3 / 84.1 | +0.2 % | yes | 1062.6 / 3766.0 / 1062.6 / 3766.0 | yes |

(this corner's table took 599 s in build/, re-running what was not cached)
