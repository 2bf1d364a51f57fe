# Post-layout comparison, function `lat`

Run: `python -m ogris.compare --function lat --report reports/compare-lat.md -j 2`, commit 6281287, 2026-12-18, corners tt and ss, 2 worker processes on an 8-core machine (its two plots redrawn from the same rows at 3df5a24 with corrected labels)

Every figure: the cell's GDS extracted with klayout-pex 2.5D (coupling capacitance, no resistance), simulated with ngspice and the kit's models (`ogris/sim/bench.py`). Node spacing = the smallest Euclidean distance between the source/drain diffusions (Activ minus GatPoly) of two different sensitive nets, a sensitive net being one that holds a transistor source/drain and is not VDD, VSS or VDD1 (the output and the internal nodes); unlabelled internal nets carry their extraction names ($N). Two diffusions on one Activ strip are separated by a gate, so a stacked pair gives the gate length.

Wall time of `python -m ogris.compare --function lat --corner tt -j 2` from an empty build directory (OGRIS_BUILD pointing to a new one; GDS generation, 16 re-run lines: extraction, bench, Qcrit; one corner): **506 s**, 2 worker processes on a machine of 8 cores.

## tt

corner tt: mos_tt, VDD 1.20 V, 25 C; post-layout (kpex 2.5D, coupling C); input slew 60 ps (20-80 %, linear ramp); load: 4 x extracted sg13g2_inv_1 inputs (FO4); times at 50 % of VDD; setup/hold/pulse by bisection to 1 ps, failure = Q not at the value to capture 1.5 ns after GATE falls; P_dyn: GATE clocked at 100 MHz, D changing once per period while GATE is low (Q toggles every period), supply energy minus leakage; leakage = supply power in hold (GATE=0) per stored Q and D; NST-VB: VDD and VDD1 counted; Qcrit: worst node, both stored states in hold, flip = stored state lost (ogris/sim/qcrit.py); QPAR = Qcrit / (P_dyn x t_delay x area), t_delay = max(setup rise, setup fall) + max(GATE->Q rise, GATE->Q fall) [ps] (the document's t_setup + t_CLK-Q)

| cell | D->Q rise/fall [ps] | GATE->Q rise/fall [ps] | setup rise/fall [ps] | hold rise/fall [ps] | min GATE pulse [ps] | P_dyn [uW] | leakage per stored state [pW] | area [um2] | worst-node Qcrit [fC] | node spacing [um] | QPAR [fC/(uW*ps*um2)] |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ogris_cmos_lat_x1 | 136.9 / 133.4 | 190.1 / 204.9 | 14.6 / -37.1 | 37.5 / -13.8 | 101.0 | 4.502 | 272 / 271 / 316 / 247 (Q=0 D=0 GATE=0, Q=0 D=1 GATE=0, Q=1 D=0 GATE=0, Q=1 D=1 GATE=0) | 48.38 | 10.71 (n1, Q=1) | 0.13 ($5-$9) | 0.000224 |
| ogris_st_lat_x1 | 214.0 / 204.0 | 281.5 / 277.2 | 59.6 / -2.9 | 3.9 / -59.0 | 128.2 | 5.491 | 367 / 366 / 431 / 362 (Q=0 D=0 GATE=0, Q=0 D=1 GATE=0, Q=1 D=0 GATE=0, Q=1 D=1 GATE=0) | 62.90 | 23.42 (n1, Q=1) | 0.13 ($10-$9) | 0.000199 |
| ogris_nstvb_lat_x1 | 308.1 / 513.5 | 368.6 / 588.2 | 71.3 / 158.2 | -157.2 / -70.6 | 232.7 | 7.988 | 362 / 360 / 356 / 287 (Q=0 D=0 GATE=0, Q=0 D=1 GATE=0, Q=1 D=0 GATE=0, Q=1 D=1 GATE=0) | 104.03 | 20.13 (bb, Q=1) | 0.13 ($10-$14) | 3.24e-05 |
| ogris_dice_lat_x1 | 193.9 / 203.1 | 252.2 / 299.6 | 30.3 / -51.8 | 52.1 / -29.1 | 122.1 | 8.799 | 334 / 481 / 566 / 307 (Q=0 D=0 GATE=0, Q=0 D=1 GATE=0, Q=1 D=0 GATE=0, Q=1 D=1 GATE=0) | 94.35 | 34.12 (clkb, Q=1) | 0.13 ($10-$12) | 0.000125 |
| sg13g2_dlhq_1 (kit) | 249.2 / 218.0 | 227.5 / 233.7 | 111.3 / 40.0 | -39.4 / -110.8 | 103.6 | 5.223 | 333 / 378 / 317 / 311 (Q=0 D=0 GATE=0, Q=0 D=1 GATE=0, Q=1 D=0 GATE=0, Q=1 D=1 GATE=0) | 30.84 | 9.61 (qint, Q=1) | 0.13 ($11-$8) | 0.000173 |

![tt](compare-lat-tt.png)

(this corner's table took 38 s in build/, re-running what was not cached)

## ss

corner ss: mos_ss, VDD 1.08 V, 125 C; post-layout (kpex 2.5D, coupling C); input slew 60 ps (20-80 %, linear ramp); load: 4 x extracted sg13g2_inv_1 inputs (FO4); times at 50 % of VDD; setup/hold/pulse by bisection to 1 ps, failure = Q not at the value to capture 1.5 ns after GATE falls; P_dyn: GATE clocked at 100 MHz, D changing once per period while GATE is low (Q toggles every period), supply energy minus leakage; leakage = supply power in hold (GATE=0) per stored Q and D; NST-VB: VDD and VDD1 counted; Qcrit: worst node, both stored states in hold, flip = stored state lost (ogris/sim/qcrit.py); QPAR = Qcrit / (P_dyn x t_delay x area), t_delay = max(setup rise, setup fall) + max(GATE->Q rise, GATE->Q fall) [ps] (the document's t_setup + t_CLK-Q)

| cell | D->Q rise/fall [ps] | GATE->Q rise/fall [ps] | setup rise/fall [ps] | hold rise/fall [ps] | min GATE pulse [ps] | P_dyn [uW] | leakage per stored state [pW] | area [um2] | worst-node Qcrit [fC] | node spacing [um] | QPAR [fC/(uW*ps*um2)] |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ogris_cmos_lat_x1 | 201.4 / 197.4 | 285.2 / 311.2 | 20.5 / -54.7 | 55.2 / -19.9 | 124.7 | 3.578 | 1572 / 1464 / 1709 / 1162 (Q=0 D=0 GATE=0, Q=0 D=1 GATE=0, Q=1 D=0 GATE=0, Q=1 D=1 GATE=0) | 48.38 | 8.74 (n1, Q=1) | 0.13 ($5-$9) | 0.000152 |
| ogris_st_lat_x1 | 323.6 / 309.2 | 425.3 / 423.8 | 87.9 / -4.9 | 5.7 / -87.6 | 191.4 | 4.354 | 1789 / 1680 / 2513 / 1966 (Q=0 D=0 GATE=0, Q=0 D=1 GATE=0, Q=1 D=0 GATE=0, Q=1 D=1 GATE=0) | 62.90 | 19.33 (clkb, Q=1) | 0.13 ($10-$9) | 0.000137 |
| ogris_nstvb_lat_x1 | 472.5 / 1303.3 | 567.4 / 1417.4 | 100.6 / 770.5 | -769.4 / -99.9 | 885.0 | 9.748 | 1871 / 1762 / 1596 / 1048 (Q=0 D=0 GATE=0, Q=0 D=1 GATE=0, Q=1 D=0 GATE=0, Q=1 D=1 GATE=0) | 104.03 | 15.65 (bb, Q=1) | 0.13 ($10-$14) | 7.05e-06 |
| ogris_dice_lat_x1 | 295.1 / 309.6 | 386.7 / 462.2 | 48.8 / -73.2 | 73.5 / -48.0 | 179.1 | 6.980 | 1993 / 3206 / 3405 / 1987 (Q=0 D=0 GATE=0, Q=0 D=1 GATE=0, Q=1 D=0 GATE=0, Q=1 D=1 GATE=0) | 94.35 | 26.74 (clkb, Q=1) | 0.13 ($10-$12) | 7.95e-05 |
| sg13g2_dlhq_1 (kit) | 376.8 / 331.4 | 344.4 / 358.1 | 168.9 / 64.5 | -63.2 / -167.6 | 150.2 | 4.172 | 1632 / 2104 / 1374 / 1545 (Q=0 D=0 GATE=0, Q=0 D=1 GATE=0, Q=1 D=0 GATE=0, Q=1 D=1 GATE=0) | 30.84 | 7.70 (qint, Q=1) | 0.13 ($11-$8) | 0.000113 |

![ss](compare-lat-ss.png)

(this corner's table took 3 s in build/, re-running what was not cached)
