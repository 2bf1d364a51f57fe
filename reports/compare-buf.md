# Post-layout comparison, function `buf`

Run: `python -m ogris.compare --function buf --report reports/compare-buf.md -j 3`, commit 4c0ea72, 2026-12-17, corners tt and ss, 3 worker processes on an 8-core machine

Every figure: the cell's GDS extracted with klayout-pex 2.5D (coupling capacitance, no resistance), simulated with ngspice and the kit's models (`ogris/sim/bench.py`). Node spacing = the smallest Euclidean distance between the source/drain diffusions (Activ minus GatPoly) of two different sensitive nets, a sensitive net being one that holds a transistor source/drain and is not VDD, VSS or VDD1 (the output and the internal nodes); unlabelled internal nets carry their extraction names ($N). Two diffusions on one Activ strip are separated by a gate, so a stacked pair gives the gate length.

Wall time of `python -m ogris.compare --function buf --corner tt -j 3` from an empty build directory (OGRIS_BUILD pointing to a new one; GDS generation, 52 re-run lines: extraction, bench, Qcrit; one corner): **941 s**, 3 worker processes on a machine of 8 cores.

## tt

corner tt: mos_tt, VDD 1.20 V, 25 C; post-layout (kpex 2.5D, coupling C); input slew 60 ps (20-80 %, linear ramp); load: 4 x extracted sg13g2_inv_<drive> inputs (FO4); P_dyn at 100 MHz, activity 1 (one input rise and fall per period), supply energy minus leakage; leakage = supply power per input state; NST-VB: VDD and VDD1 counted; QPAR = Qcrit / (P_dyn x delay avg x area)

| cell | drive | delay rise [ps] | delay fall [ps] | delay avg [ps] | slew rise [ps] | slew fall [ps] | P_dyn [uW] | leakage per input state [pW] | area [um2] | worst-node Qcrit [fC] | node spacing [um] | QPAR [fC/(uW*ps*um2)] |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ogris_cmos_buf_x1 | 1 | 97.2 | 96.3 | 96.7 | 92.3 | 70.1 | 3.805 | 120.2 / 94.8 (A=0, A=1) | 14.52 | 18.01 (out, A=1) | 0.68 ($2-X) | 0.00337 |
| ogris_cmos_buf_x2 | 2 | 107.6 | 111.5 | 109.5 | 90.6 | 73.0 | 6.969 | 199.7 / 135.4 (A=0, A=1) | 14.52 | 25.75 (n1, A=0) | 0.68 ($2-X) | 0.00232 |
| ogris_cmos_buf_x4 | 4 | 105.0 | 108.3 | 106.6 | 91.1 | 73.0 | 13.805 | 399.4 / 270.8 (A=0, A=1) | 21.77 | 49.18 (n1, A=0) | 1.15 ($2-X) | 0.00153 |
| ogris_cmos_buf_x8 | 8 | 113.3 | 119.6 | 116.4 | 91.9 | 76.0 | 27.127 | 758.2 / 487.6 (A=0, A=1) | 36.29 | 80.29 (n1, A=0) | 0.68 ($2-X) | 0.0007 |
| ogris_st_buf_x1 | 1 | 170.3 | 172.6 | 171.4 | 121.7 | 91.6 | 7.067 | 203.3 / 168.6 (A=0, A=1) | 29.03 | 19.75 (out, A=1) | 0.13 ($4-X) | 0.000561 |
| ogris_st_buf_x2 | 2 | 207.1 | 223.6 | 215.3 | 122.1 | 99.9 | 12.845 | 356.6 / 266.2 (A=0, A=1) | 41.13 | 36.81 (out, A=1) | 0.13 ($5-X) | 0.000324 |
| ogris_st_buf_x4 | 4 | 204.2 | 219.5 | 211.8 | 122.1 | 99.7 | 25.448 | 713.1 / 532.5 (A=0, A=1) | 67.74 | 70.50 (out, A=1) | 0.13 ($4-X) | 0.000193 |
| ogris_st_buf_x8 | 8 | 231.8 | 256.3 | 244.0 | 125.4 | 107.4 | 50.320 | 1385.6 / 1010.8 (A=0, A=1) | 123.38 | 139.11 (out, A=1) | 0.13 ($4-X) | 9.18e-05 |
| ogris_nstvb_buf_x1 | 1 | 356.6 | 162.1 | 259.3 | 112.0 | 78.3 | 17.626 | 336.8 / 221.8 (A=0, A=1) | 77.41 | 21.89 (out, A=1) | 0.13 ($10-X) | 6.19e-05 |
| ogris_nstvb_buf_x2 | 2 | 421.5 | 171.4 | 296.4 | 106.8 | 111.5 | 42.675 | 774.8 / 538.2 (A=0, A=1) | 128.22 | 41.58 (out, A=1) | 0.13 ($10-X) | 2.56e-05 |
| ogris_nstvb_buf_x4 | 4 | 414.9 | 168.3 | 291.6 | 107.0 | 111.6 | 84.025 | 1549.6 / 1076.5 (A=0, A=1) | 227.40 | 79.64 (out, A=1) | 0.13 ($10-X) | 1.43e-05 |
| ogris_nstvb_buf_x8 | 8 | 411.3 | 159.0 | 285.1 | 104.0 | 99.1 | 163.055 | 2646.4 / 2148.1 (A=0, A=1) | 420.94 | 143.70 (out, A=1) | 0.13 ($10-X) | 7.34e-06 |
| sg13g2_buf_1 (kit) | 1 | 102.4 | 101.9 | 102.1 | 92.9 | 71.6 | 3.696 | 108.2 / 83.7 (A=0, A=1) | 7.26 | 18.16 (out, A=1) | 0.68 ($2-X) | 0.00663 |
| sg13g2_buf_2 (kit) | 2 | 113.5 | 116.9 | 115.2 | 91.5 | 74.7 | 6.967 | 193.9 / 130.7 (A=0, A=1) | 9.07 | 24.06 (net1, A=0) | 0.64 ($4-X) | 0.0033 |
| sg13g2_buf_4 (kit) | 4 | 132.3 | 117.7 | 125.0 | 96.2 | 76.1 | 13.525 | 368.4 / 248.7 (A=0, A=1) | 14.52 | 37.82 (net1, A=1) | 0.64 ($2-X) | 0.00154 |
| sg13g2_buf_8 (kit) | 8 | 112.6 | 118.8 | 115.7 | 91.5 | 75.8 | 26.986 | 758.2 / 487.6 (A=0, A=1) | 23.59 | 79.85 (net1, A=0) | 0.64 ($2-X) | 0.00108 |

![tt](compare-buf-tt.png)

Every OGRIS cell against the kit's sg13g2_buf_N of its drive at tt:

| cell | kit cell | area ratio | delay ratio | rise/fall mismatch | worst-node Qcrit ours / kit [fC] |
|---|---|---|---|---|---|
| ogris_cmos_buf_x1 | sg13g2_buf_1 | 2.00 | 0.95 | +0.9 % | 18.01 / 18.16 |
| ogris_cmos_buf_x2 | sg13g2_buf_2 | 1.60 | 0.95 | -3.6 % | 25.75 / 24.06 |
| ogris_cmos_buf_x4 | sg13g2_buf_4 | 1.50 | 0.85 | -3.1 % | 49.18 / 37.82 |
| ogris_cmos_buf_x8 | sg13g2_buf_8 | 1.54 | 1.01 | -5.4 % | 80.29 / 79.85 |
| ogris_st_buf_x1 | sg13g2_buf_1 | 4.00 | 1.68 | -1.3 % | 19.75 / 18.16 |
| ogris_st_buf_x2 | sg13g2_buf_2 | 4.53 | 1.87 | -7.7 % | 36.81 / 24.06 |
| ogris_st_buf_x4 | sg13g2_buf_4 | 4.67 | 1.69 | -7.2 % | 70.50 / 37.82 |
| ogris_st_buf_x8 | sg13g2_buf_8 | 5.23 | 2.11 | -10.0 % | 139.11 / 79.85 |
| ogris_nstvb_buf_x1 | sg13g2_buf_1 | 10.67 | 2.54 | +75.0 % | 21.89 / 18.16 |
| ogris_nstvb_buf_x2 | sg13g2_buf_2 | 14.13 | 2.57 | +84.4 % | 41.58 / 24.06 |
| ogris_nstvb_buf_x4 | sg13g2_buf_4 | 15.67 | 2.33 | +84.6 % | 79.64 / 37.82 |
| ogris_nstvb_buf_x8 | sg13g2_buf_8 | 17.85 | 2.46 | +88.5 % | 143.70 / 79.85 |

OGRIS CMOS against the kit cell of the same drive at tt (goal: delay within 5 %, leakage not higher in any input state, to 0.1 %):

| drive | cell | kit cell | delay avg ours / kit [ps] | delay diff | within 5 % | leakage per state ours / kit [pW] | leakage not higher |
|---|---|---|---|---|---|---|---|
| 1 | ogris_cmos_buf_x1 | sg13g2_buf_1 | 96.7 / 102.1 | -5.3 % | NO | 120.2 / 94.8 / 108.2 / 83.7 | NO |
| 2 | ogris_cmos_buf_x2 | sg13g2_buf_2 | 109.5 / 115.2 | -4.9 % | yes | 199.7 / 135.4 / 193.9 / 130.7 | NO |
| 4 | ogris_cmos_buf_x4 | sg13g2_buf_4 | 106.6 / 125.0 | -14.7 % | NO | 399.4 / 270.8 / 368.4 / 248.7 | NO |
| 8 | ogris_cmos_buf_x8 | sg13g2_buf_8 | 116.4 / 115.7 | +0.6 % | yes | 758.2 / 487.6 / 758.2 / 487.6 | yes |

(this corner's table took 787 s in build/, re-running what was not cached)

## ss

corner ss: mos_ss, VDD 1.08 V, 125 C; post-layout (kpex 2.5D, coupling C); input slew 60 ps (20-80 %, linear ramp); load: 4 x extracted sg13g2_inv_<drive> inputs (FO4); P_dyn at 100 MHz, activity 1 (one input rise and fall per period), supply energy minus leakage; leakage = supply power per input state; NST-VB: VDD and VDD1 counted; QPAR = Qcrit / (P_dyn x delay avg x area)

| cell | drive | delay rise [ps] | delay fall [ps] | delay avg [ps] | slew rise [ps] | slew fall [ps] | P_dyn [uW] | leakage per input state [pW] | area [um2] | worst-node Qcrit [fC] | node spacing [um] | QPAR [fC/(uW*ps*um2)] |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ogris_cmos_buf_x1 | 1 | 137.7 | 137.8 | 137.7 | 138.1 | 110.1 | 2.999 | 608.3 / 603.7 (A=0, A=1) | 14.52 | 12.03 (out, A=1) | 0.68 ($2-X) | 0.00201 |
| ogris_cmos_buf_x2 | 2 | 153.7 | 160.0 | 156.8 | 135.2 | 114.4 | 5.452 | 1083.7 / 736.4 (A=0, A=1) | 14.52 | 18.51 (n1, A=0) | 0.68 ($2-X) | 0.00149 |
| ogris_cmos_buf_x4 | 4 | 149.1 | 154.6 | 151.8 | 136.2 | 114.5 | 10.785 | 2167.1 / 1472.8 (A=0, A=1) | 21.77 | 35.06 (n1, A=0) | 1.15 ($2-X) | 0.000983 |
| ogris_cmos_buf_x8 | 8 | 162.6 | 171.7 | 167.1 | 137.4 | 118.9 | 21.160 | 4201.5 / 2474.9 (A=0, A=1) | 36.29 | 57.70 (n1, A=0) | 0.68 ($2-X) | 0.00045 |
| ogris_st_buf_x1 | 1 | 251.3 | 254.7 | 253.0 | 182.8 | 144.2 | 5.514 | 1225.4 / 770.8 (A=0, A=1) | 29.03 | 13.74 (out, A=1) | 0.13 ($4-X) | 0.000339 |
| ogris_st_buf_x2 | 2 | 310.0 | 330.7 | 320.3 | 183.3 | 156.1 | 9.963 | 2190.7 / 958.0 (A=0, A=1) | 41.13 | 25.13 (out, A=1) | 0.13 ($5-X) | 0.000191 |
| ogris_st_buf_x4 | 4 | 304.8 | 323.7 | 314.2 | 183.4 | 155.6 | 19.723 | 4380.9 / 1915.8 (A=0, A=1) | 67.74 | 47.74 (out, A=1) | 0.13 ($4-X) | 0.000114 |
| ogris_st_buf_x8 | 8 | 349.1 | 379.1 | 364.1 | 188.4 | 166.8 | 38.906 | 8629.1 / 3360.8 (A=0, A=1) | 123.38 | 93.69 (out, A=1) | 0.13 ($4-X) | 5.36e-05 |
| ogris_nstvb_buf_x1 | 1 | 966.4 | 242.6 | 604.5 | 155.0 | 129.5 | 21.051 | 1294.0 / 1124.2 (A=0, A=1) | 77.41 | 17.06 (out, A=1) | 0.13 ($10-X) | 1.73e-05 |
| ogris_nstvb_buf_x2 | 2 | 1776.2 | 256.1 | 1016.1 | 148.0 | 166.2 | 75.609 | 3228.0 / 2469.6 (A=0, A=1) | 128.22 | 31.89 (out, A=1) | 0.13 ($10-X) | 3.24e-06 |
| ogris_nstvb_buf_x4 | 4 | 1757.2 | 251.1 | 1004.1 | 148.3 | 166.4 | 149.487 | 6455.7 / 4938.6 (A=0, A=1) | 227.40 | 61.08 (out, A=1) | 0.13 ($10-X) | 1.79e-06 |
| ogris_nstvb_buf_x8 | 8 | 1751.0 | 235.7 | 993.4 | 144.5 | 147.5 | 294.672 | 9839.1 / 9836.8 (A=0, A=1) | 420.94 | 109.62 (out, A=1) | 0.13 ($10-X) | 8.9e-07 |
| sg13g2_buf_1 (kit) | 1 | 146.3 | 146.2 | 146.2 | 139.2 | 112.3 | 2.911 | 564.3 / 486.7 (A=0, A=1) | 7.26 | 12.20 (out, A=1) | 0.68 ($2-X) | 0.00395 |
| sg13g2_buf_2 (kit) | 2 | 163.7 | 168.3 | 166.0 | 136.7 | 116.8 | 5.449 | 1060.1 / 686.7 (A=0, A=1) | 9.07 | 17.39 (net1, A=0) | 0.64 ($4-X) | 0.00212 |
| sg13g2_buf_4 (kit) | 4 | 193.5 | 168.6 | 181.0 | 144.5 | 118.9 | 10.542 | 2037.2 / 1238.7 (A=0, A=1) | 14.52 | 26.38 (net1, A=1) | 0.64 ($2-X) | 0.000952 |
| sg13g2_buf_8 (kit) | 8 | 161.4 | 170.4 | 165.9 | 136.8 | 118.5 | 21.050 | 4201.5 / 2474.9 (A=0, A=1) | 23.59 | 57.24 (net1, A=0) | 0.64 ($2-X) | 0.000695 |

![ss](compare-buf-ss.png)

Every OGRIS cell against the kit's sg13g2_buf_N of its drive at ss:

| cell | kit cell | area ratio | delay ratio | rise/fall mismatch | worst-node Qcrit ours / kit [fC] |
|---|---|---|---|---|---|
| ogris_cmos_buf_x1 | sg13g2_buf_1 | 2.00 | 0.94 | -0.1 % | 12.03 / 12.20 |
| ogris_cmos_buf_x2 | sg13g2_buf_2 | 1.60 | 0.94 | -4.0 % | 18.51 / 17.39 |
| ogris_cmos_buf_x4 | sg13g2_buf_4 | 1.50 | 0.84 | -3.6 % | 35.06 / 26.38 |
| ogris_cmos_buf_x8 | sg13g2_buf_8 | 1.54 | 1.01 | -5.4 % | 57.70 / 57.24 |
| ogris_st_buf_x1 | sg13g2_buf_1 | 4.00 | 1.73 | -1.3 % | 13.74 / 12.20 |
| ogris_st_buf_x2 | sg13g2_buf_2 | 4.53 | 1.93 | -6.5 % | 25.13 / 17.39 |
| ogris_st_buf_x4 | sg13g2_buf_4 | 4.67 | 1.74 | -6.0 % | 47.74 / 26.38 |
| ogris_st_buf_x8 | sg13g2_buf_8 | 5.23 | 2.19 | -8.2 % | 93.69 / 57.24 |
| ogris_nstvb_buf_x1 | sg13g2_buf_1 | 10.67 | 4.13 | +119.7 % | 17.06 / 12.20 |
| ogris_nstvb_buf_x2 | sg13g2_buf_2 | 14.13 | 6.12 | +149.6 % | 31.89 / 17.39 |
| ogris_nstvb_buf_x4 | sg13g2_buf_4 | 15.67 | 5.55 | +150.0 % | 61.08 / 26.38 |
| ogris_nstvb_buf_x8 | sg13g2_buf_8 | 17.85 | 5.99 | +152.5 % | 109.62 / 57.24 |

OGRIS CMOS against the kit cell of the same drive at ss (goal: delay within 5 %, leakage not higher in any input state, to 0.1 %):

| drive | cell | kit cell | delay avg ours / kit [ps] | delay diff | within 5 % | leakage per state ours / kit [pW] | leakage not higher |
|---|---|---|---|---|---|---|---|
| 1 | ogris_cmos_buf_x1 | sg13g2_buf_1 | 137.7 / 146.2 | -5.8 % | NO | 608.3 / 603.7 / 564.3 / 486.7 | NO |
| 2 | ogris_cmos_buf_x2 | sg13g2_buf_2 | 156.8 / 166.0 | -5.5 % | NO | 1083.7 / 736.4 / 1060.1 / 686.7 | NO |
| 4 | ogris_cmos_buf_x4 | sg13g2_buf_4 | 151.8 / 181.0 | -16.1 % | NO | 2167.1 / 1472.8 / 2037.2 / 1238.7 | NO |
| 8 | ogris_cmos_buf_x8 | sg13g2_buf_8 | 167.1 / 165.9 | +0.8 % | yes | 4201.5 / 2474.9 / 4201.5 / 2474.9 | yes |

(this corner's table took 828 s in build/, re-running what was not cached)
