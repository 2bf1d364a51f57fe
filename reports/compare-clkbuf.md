# Post-layout comparison, function `clkbuf`

Run: `python -m ogris.compare --function clkbuf --report reports/compare-clkbuf.md -j 3`, commit 4c0ea72, 2026-12-17, corners tt and ss, 3 worker processes on an 8-core machine

Every figure: the cell's GDS extracted with klayout-pex 2.5D (coupling capacitance, no resistance), simulated with ngspice and the kit's models (`ogris/sim/bench.py`). Node spacing = the smallest Euclidean distance between the source/drain diffusions (Activ minus GatPoly) of two different sensitive nets, a sensitive net being one that holds a transistor source/drain and is not VDD, VSS or VDD1 (the output and the internal nodes); unlabelled internal nets carry their extraction names ($N). Two diffusions on one Activ strip are separated by a gate, so a stacked pair gives the gate length.

Wall time of `python -m ogris.compare --function clkbuf --corner tt -j 3` from an empty build directory (OGRIS_BUILD pointing to a new one; GDS generation, 52 re-run lines: extraction, bench, Qcrit; one corner): **1012 s**, 3 worker processes on a machine of 8 cores.

## tt

corner tt: mos_tt, VDD 1.20 V, 25 C; post-layout (kpex 2.5D, coupling C); input slew 60 ps (20-80 %, linear ramp); load: 4 x extracted sg13g2_inv_<drive> inputs (FO4); P_dyn at 100 MHz, activity 1 (one input rise and fall per period), supply energy minus leakage; leakage = supply power per input state; NST-VB: VDD and VDD1 counted; QPAR = Qcrit / (P_dyn x delay avg x area)

| cell | drive | delay rise [ps] | delay fall [ps] | delay avg [ps] | slew rise [ps] | slew fall [ps] | P_dyn [uW] | leakage per input state [pW] | area [um2] | worst-node Qcrit [fC] | node spacing [um] | QPAR [fC/(uW*ps*um2)] |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ogris_cmos_clkbuf_x1 | 1 | 97.2 | 96.3 | 96.7 | 92.3 | 70.1 | 3.805 | 120.2 / 94.8 (A=0, A=1) | 14.52 | 18.01 (out, A=1) | 0.68 ($2-X) | 0.00337 |
| ogris_cmos_clkbuf_x2 | 2 | 107.6 | 111.5 | 109.5 | 90.6 | 73.0 | 6.969 | 199.7 / 135.4 (A=0, A=1) | 14.52 | 25.75 (n1, A=0) | 0.68 ($2-X) | 0.00232 |
| ogris_cmos_clkbuf_x4 | 4 | 105.0 | 108.3 | 106.6 | 91.1 | 73.0 | 13.805 | 399.4 / 270.8 (A=0, A=1) | 21.77 | 49.18 (n1, A=0) | 1.15 ($2-X) | 0.00153 |
| ogris_cmos_clkbuf_x8 | 8 | 104.4 | 107.7 | 106.0 | 90.3 | 72.3 | 27.389 | 798.9 / 541.6 (A=0, A=1) | 38.71 | 97.04 (n1, A=0) | 1.15 ($2-X) | 0.000863 |
| ogris_st_clkbuf_x1 | 1 | 170.3 | 172.6 | 171.4 | 121.7 | 91.6 | 7.067 | 203.3 / 168.6 (A=0, A=1) | 29.03 | 19.75 (out, A=1) | 0.13 ($4-X) | 0.000561 |
| ogris_st_clkbuf_x2 | 2 | 223.2 | 223.0 | 223.1 | 124.5 | 99.9 | 12.826 | 353.2 / 266.2 (A=0, A=1) | 41.13 | 37.11 (out, A=1) | 0.13 ($5-X) | 0.000315 |
| ogris_st_clkbuf_x4 | 4 | 219.9 | 218.9 | 219.4 | 124.4 | 99.6 | 25.413 | 706.5 / 532.5 (A=0, A=1) | 67.74 | 70.89 (out, A=1) | 0.13 ($4-X) | 0.000188 |
| ogris_st_clkbuf_x8 | 8 | 218.8 | 217.6 | 218.2 | 123.0 | 98.6 | 50.412 | 1413.0 / 1064.9 (A=0, A=1) | 125.80 | 138.36 (out, A=1) | 0.13 ($4-X) | 0.0001 |
| ogris_nstvb_clkbuf_x1 | 1 | 353.9 | 256.8 | 305.3 | 112.0 | 104.4 | 18.512 | 324.0 / 195.6 (A=0, A=1) | 77.41 | 21.89 (out, A=1) | 0.13 ($10-X) | 5e-05 |
| ogris_nstvb_clkbuf_x2 | 2 | 419.3 | 263.6 | 341.4 | 106.8 | 130.7 | 44.193 | 749.2 / 485.8 (A=0, A=1) | 128.22 | 41.58 (out, A=1) | 0.13 ($10-X) | 2.15e-05 |
| ogris_nstvb_clkbuf_x4 | 4 | 412.7 | 258.1 | 335.4 | 107.0 | 130.6 | 86.989 | 1498.3 / 971.7 (A=0, A=1) | 227.40 | 79.64 (out, A=1) | 0.13 ($10-X) | 1.2e-05 |
| ogris_nstvb_clkbuf_x8 | 8 | 409.0 | 246.0 | 327.5 | 104.0 | 116.3 | 168.594 | 2543.9 / 1938.5 (A=0, A=1) | 420.94 | 143.70 (out, A=1) | 0.13 ($10-X) | 6.18e-06 |
| sg13g2_buf_1 (kit) | 1 | 102.4 | 101.9 | 102.1 | 92.9 | 71.6 | 3.696 | 108.2 / 83.7 (A=0, A=1) | 7.26 | 18.16 (out, A=1) | 0.68 ($2-X) | 0.00663 |
| sg13g2_buf_2 (kit) | 2 | 113.5 | 116.9 | 115.2 | 91.5 | 74.7 | 6.967 | 193.9 / 130.7 (A=0, A=1) | 9.07 | 24.06 (net1, A=0) | 0.64 ($4-X) | 0.0033 |
| sg13g2_buf_4 (kit) | 4 | 132.3 | 117.7 | 125.0 | 96.2 | 76.1 | 13.525 | 368.4 / 248.7 (A=0, A=1) | 14.52 | 37.82 (net1, A=1) | 0.64 ($2-X) | 0.00154 |
| sg13g2_buf_8 (kit) | 8 | 112.6 | 118.8 | 115.7 | 91.5 | 75.8 | 26.986 | 758.2 / 487.6 (A=0, A=1) | 23.59 | 79.85 (net1, A=0) | 0.64 ($2-X) | 0.00108 |

![tt](compare-clkbuf-tt.png)

Every OGRIS cell against the kit's sg13g2_buf_N of its drive at tt:

| cell | kit cell | area ratio | delay ratio | rise/fall mismatch | worst-node Qcrit ours / kit [fC] |
|---|---|---|---|---|---|
| ogris_cmos_clkbuf_x1 | sg13g2_buf_1 | 2.00 | 0.95 | +0.9 % | 18.01 / 18.16 |
| ogris_cmos_clkbuf_x2 | sg13g2_buf_2 | 1.60 | 0.95 | -3.6 % | 25.75 / 24.06 |
| ogris_cmos_clkbuf_x4 | sg13g2_buf_4 | 1.50 | 0.85 | -3.1 % | 49.18 / 37.82 |
| ogris_cmos_clkbuf_x8 | sg13g2_buf_8 | 1.64 | 0.92 | -3.1 % | 97.04 / 79.85 |
| ogris_st_clkbuf_x1 | sg13g2_buf_1 | 4.00 | 1.68 | -1.3 % | 19.75 / 18.16 |
| ogris_st_clkbuf_x2 | sg13g2_buf_2 | 4.53 | 1.94 | +0.1 % | 37.11 / 24.06 |
| ogris_st_clkbuf_x4 | sg13g2_buf_4 | 4.67 | 1.76 | +0.5 % | 70.89 / 37.82 |
| ogris_st_clkbuf_x8 | sg13g2_buf_8 | 5.33 | 1.89 | +0.5 % | 138.36 / 79.85 |
| ogris_nstvb_clkbuf_x1 | sg13g2_buf_1 | 10.67 | 2.99 | +31.8 % | 21.89 / 18.16 |
| ogris_nstvb_clkbuf_x2 | sg13g2_buf_2 | 14.13 | 2.96 | +45.6 % | 41.58 / 24.06 |
| ogris_nstvb_clkbuf_x4 | sg13g2_buf_4 | 15.67 | 2.68 | +46.1 % | 79.64 / 37.82 |
| ogris_nstvb_clkbuf_x8 | sg13g2_buf_8 | 17.85 | 2.83 | +49.8 % | 143.70 / 79.85 |

OGRIS CMOS against the kit cell of the same drive at tt (goal: delay within 5 %, leakage not higher in any input state, to 0.1 %):

| drive | cell | kit cell | delay avg ours / kit [ps] | delay diff | within 5 % | leakage per state ours / kit [pW] | leakage not higher |
|---|---|---|---|---|---|---|---|
| 1 | ogris_cmos_clkbuf_x1 | sg13g2_buf_1 | 96.7 / 102.1 | -5.3 % | NO | 120.2 / 94.8 / 108.2 / 83.7 | NO |
| 2 | ogris_cmos_clkbuf_x2 | sg13g2_buf_2 | 109.5 / 115.2 | -4.9 % | yes | 199.7 / 135.4 / 193.9 / 130.7 | NO |
| 4 | ogris_cmos_clkbuf_x4 | sg13g2_buf_4 | 106.6 / 125.0 | -14.7 % | NO | 399.4 / 270.8 / 368.4 / 248.7 | NO |
| 8 | ogris_cmos_clkbuf_x8 | sg13g2_buf_8 | 106.0 / 115.7 | -8.3 % | NO | 798.9 / 541.6 / 758.2 / 487.6 | NO |

(this corner's table took 989 s in build/, re-running what was not cached)

## ss

corner ss: mos_ss, VDD 1.08 V, 125 C; post-layout (kpex 2.5D, coupling C); input slew 60 ps (20-80 %, linear ramp); load: 4 x extracted sg13g2_inv_<drive> inputs (FO4); P_dyn at 100 MHz, activity 1 (one input rise and fall per period), supply energy minus leakage; leakage = supply power per input state; NST-VB: VDD and VDD1 counted; QPAR = Qcrit / (P_dyn x delay avg x area)

| cell | drive | delay rise [ps] | delay fall [ps] | delay avg [ps] | slew rise [ps] | slew fall [ps] | P_dyn [uW] | leakage per input state [pW] | area [um2] | worst-node Qcrit [fC] | node spacing [um] | QPAR [fC/(uW*ps*um2)] |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ogris_cmos_clkbuf_x1 | 1 | 137.7 | 137.8 | 137.7 | 138.1 | 110.1 | 2.999 | 608.3 / 603.7 (A=0, A=1) | 14.52 | 12.03 (out, A=1) | 0.68 ($2-X) | 0.00201 |
| ogris_cmos_clkbuf_x2 | 2 | 153.7 | 160.0 | 156.8 | 135.2 | 114.4 | 5.452 | 1083.7 / 736.4 (A=0, A=1) | 14.52 | 18.51 (n1, A=0) | 0.68 ($2-X) | 0.00149 |
| ogris_cmos_clkbuf_x4 | 4 | 149.1 | 154.6 | 151.8 | 136.2 | 114.5 | 10.785 | 2167.1 / 1472.8 (A=0, A=1) | 21.77 | 35.06 (n1, A=0) | 1.15 ($2-X) | 0.000983 |
| ogris_cmos_clkbuf_x8 | 8 | 148.2 | 153.6 | 150.9 | 134.8 | 113.3 | 21.390 | 4334.2 / 2945.7 (A=0, A=1) | 38.71 | 68.81 (n1, A=0) | 1.15 ($2-X) | 0.000551 |
| ogris_st_clkbuf_x1 | 1 | 251.3 | 254.7 | 253.0 | 182.8 | 144.2 | 5.514 | 1225.4 / 770.8 (A=0, A=1) | 29.03 | 13.74 (out, A=1) | 0.13 ($4-X) | 0.000339 |
| ogris_st_clkbuf_x2 | 2 | 336.5 | 329.7 | 333.1 | 187.2 | 156.0 | 9.945 | 2167.8 / 958.0 (A=0, A=1) | 41.13 | 25.27 (out, A=1) | 0.13 ($5-X) | 0.000185 |
| ogris_st_clkbuf_x4 | 4 | 330.7 | 322.8 | 326.7 | 187.1 | 155.5 | 19.690 | 4335.3 / 1915.8 (A=0, A=1) | 67.74 | 48.00 (out, A=1) | 0.13 ($4-X) | 0.00011 |
| ogris_st_clkbuf_x8 | 8 | 328.8 | 320.7 | 324.7 | 185.0 | 153.8 | 39.046 | 8670.6 / 3831.5 (A=0, A=1) | 125.80 | 93.18 (out, A=1) | 0.13 ($4-X) | 5.84e-05 |
| ogris_nstvb_clkbuf_x1 | 1 | 963.1 | 394.8 | 678.9 | 154.8 | 182.1 | 22.107 | 1290.3 / 857.4 (A=0, A=1) | 77.41 | 17.11 (out, A=1) | 0.13 ($10-X) | 1.47e-05 |
| ogris_nstvb_clkbuf_x2 | 2 | 1774.7 | 402.0 | 1088.3 | 147.9 | 193.8 | 77.188 | 3220.5 / 1935.9 (A=0, A=1) | 128.22 | 31.89 (out, A=1) | 0.13 ($10-X) | 2.96e-06 |
| ogris_nstvb_clkbuf_x4 | 4 | 1755.5 | 393.2 | 1074.4 | 148.3 | 193.6 | 152.571 | 6440.7 / 3871.2 (A=0, A=1) | 227.40 | 61.08 (out, A=1) | 0.13 ($10-X) | 1.64e-06 |
| ogris_nstvb_clkbuf_x8 | 8 | 1749.3 | 373.1 | 1061.2 | 144.5 | 175.1 | 300.609 | 9809.1 / 7702.0 (A=0, A=1) | 420.94 | 109.62 (out, A=1) | 0.13 ($10-X) | 8.16e-07 |
| sg13g2_buf_1 (kit) | 1 | 146.3 | 146.2 | 146.2 | 139.2 | 112.3 | 2.911 | 564.3 / 486.7 (A=0, A=1) | 7.26 | 12.20 (out, A=1) | 0.68 ($2-X) | 0.00395 |
| sg13g2_buf_2 (kit) | 2 | 163.7 | 168.3 | 166.0 | 136.7 | 116.8 | 5.449 | 1060.1 / 686.7 (A=0, A=1) | 9.07 | 17.39 (net1, A=0) | 0.64 ($4-X) | 0.00212 |
| sg13g2_buf_4 (kit) | 4 | 193.5 | 168.6 | 181.0 | 144.5 | 118.9 | 10.542 | 2037.2 / 1238.7 (A=0, A=1) | 14.52 | 26.38 (net1, A=1) | 0.64 ($2-X) | 0.000952 |
| sg13g2_buf_8 (kit) | 8 | 161.4 | 170.4 | 165.9 | 136.8 | 118.5 | 21.050 | 4201.5 / 2474.9 (A=0, A=1) | 23.59 | 57.24 (net1, A=0) | 0.64 ($2-X) | 0.000695 |

![ss](compare-clkbuf-ss.png)

Every OGRIS cell against the kit's sg13g2_buf_N of its drive at ss:

| cell | kit cell | area ratio | delay ratio | rise/fall mismatch | worst-node Qcrit ours / kit [fC] |
|---|---|---|---|---|---|
| ogris_cmos_clkbuf_x1 | sg13g2_buf_1 | 2.00 | 0.94 | -0.1 % | 12.03 / 12.20 |
| ogris_cmos_clkbuf_x2 | sg13g2_buf_2 | 1.60 | 0.94 | -4.0 % | 18.51 / 17.39 |
| ogris_cmos_clkbuf_x4 | sg13g2_buf_4 | 1.50 | 0.84 | -3.6 % | 35.06 / 26.38 |
| ogris_cmos_clkbuf_x8 | sg13g2_buf_8 | 1.64 | 0.91 | -3.6 % | 68.81 / 57.24 |
| ogris_st_clkbuf_x1 | sg13g2_buf_1 | 4.00 | 1.73 | -1.3 % | 13.74 / 12.20 |
| ogris_st_clkbuf_x2 | sg13g2_buf_2 | 4.53 | 2.01 | +2.0 % | 25.27 / 17.39 |
| ogris_st_clkbuf_x4 | sg13g2_buf_4 | 4.67 | 1.80 | +2.4 % | 48.00 / 26.38 |
| ogris_st_clkbuf_x8 | sg13g2_buf_8 | 5.33 | 1.96 | +2.5 % | 93.18 / 57.24 |
| ogris_nstvb_clkbuf_x1 | sg13g2_buf_1 | 10.67 | 4.64 | +83.7 % | 17.11 / 12.20 |
| ogris_nstvb_clkbuf_x2 | sg13g2_buf_2 | 14.13 | 6.56 | +126.1 % | 31.89 / 17.39 |
| ogris_nstvb_clkbuf_x4 | sg13g2_buf_4 | 15.67 | 5.93 | +126.8 % | 61.08 / 26.38 |
| ogris_nstvb_clkbuf_x8 | sg13g2_buf_8 | 17.85 | 6.40 | +129.7 % | 109.62 / 57.24 |

OGRIS CMOS against the kit cell of the same drive at ss (goal: delay within 5 %, leakage not higher in any input state, to 0.1 %):

| drive | cell | kit cell | delay avg ours / kit [ps] | delay diff | within 5 % | leakage per state ours / kit [pW] | leakage not higher |
|---|---|---|---|---|---|---|---|
| 1 | ogris_cmos_clkbuf_x1 | sg13g2_buf_1 | 137.7 / 146.2 | -5.8 % | NO | 608.3 / 603.7 / 564.3 / 486.7 | NO |
| 2 | ogris_cmos_clkbuf_x2 | sg13g2_buf_2 | 156.8 / 166.0 | -5.5 % | NO | 1083.7 / 736.4 / 1060.1 / 686.7 | NO |
| 4 | ogris_cmos_clkbuf_x4 | sg13g2_buf_4 | 151.8 / 181.0 | -16.1 % | NO | 2167.1 / 1472.8 / 2037.2 / 1238.7 | NO |
| 8 | ogris_cmos_clkbuf_x8 | sg13g2_buf_8 | 150.9 / 165.9 | -9.0 % | NO | 4334.2 / 2945.7 / 4201.5 / 2474.9 | NO |

(this corner's table took 817 s in build/, re-running what was not cached)
