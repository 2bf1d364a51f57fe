# Latches: charge study and benches

Run: `python bench/latch_report.py -j 5 --samples 200 --seed 1 --report reports/qcrit-lat.md`, commit 34c00c0 + the changes committed as 63dbebe, 2026-12-18, corners tt and ss, 5 worker processes on an 8-core machine

Cells: ogris_cmos_lat_x1 (the document's reference latch, Fig. 1a), ogris_st_lat_x1 (I1 = ST inverter, Fig. 2c), ogris_nstvb_lat_x1 (I1 = NST-VB inverter, Fig. 7), ogris_dice_lat_x1 (the DICE latch, beyond the document: four interlocked storage nodes x1..x4) and the kit's sg13g2_dlhq_1. Every figure is from the cell's own layout extracted with klayout-pex 2.5D (coupling capacitance, no resistance) and simulated with ngspice and the kit's models. Corners: tt = mos_tt, VDD 1.20 V, 25 C; ss = mos_ss, VDD 1.08 V, 125 C; NST-VB at VDD1 = 1.768 V (tt), 1.649 V (ss).

**Charge study** (`ogris/sim/qcrit.py`). Stored states Q=0 and Q=1, each written with GATE = 1 and D at the value, then held with GATE = 0 and D at the OPPOSITE value (a .nodeset from the written operating point selects the state). Polarity per Fig. 3: a node holding high gets an NMOS-drain strike (current out of the node), a node holding low a PMOS-drain strike; NA = no device of that type has a drain on the node. Pulse eq. 1, tr = 1 ps, tf = 50 ps (eq. 1 double exponential, tr = 1 ps, tf = 50 ps); Qcrit = whole pulse charge (eq. 3), bisection on Ipeak to 0.5 %, largest charge tried 500 fC. **Flip = stored state lost**: Q (loaded by one ogris_cmos_inv_x1) on the wrong side of VDD/2 at the end of the window, 12 tf + 1 ns after the pulse's onset, with the storage pair N1/NQ (ogris_dice_lat_x1: x1/x2; sg13g2_dlhq_1: qint/qint_b) in swapped order there too. Every node with a transistor drain/source is struck, including the internal clock nodes clkb/clk (dlhq_1: GATE_B/GATE_BB) while GATE = 0. Node names: out = Q; n1, n2, nq = the document's N1, N2, NQ; x, y = the ST/NST-VB inner nodes; b, bb = the booster nodes; clkb, clk = the document's CLKB, CLK; x1..x4 = the DICE storage nodes (x1 = x3 follow D), db = its inverted D.

## Worst node per latch

| cell | tt worst (node, state) | ss worst (node, state) | tt DDE (eq. 2, t_d2 - t_d1 = 20 ps), same node |
|---|---|---|---|
| ogris_cmos_lat_x1 | **10.71 fC** (n1, Q=1) | **8.74 fC** (n1, Q=1) | 10.74 fC (n1, Q=1) |
| ogris_st_lat_x1 | **23.42 fC** (n1, Q=1) | **19.33 fC** (clkb, Q=1) | 23.42 fC (n1, Q=1) |
| ogris_nstvb_lat_x1 | **20.13 fC** (bb, Q=1) | **15.65 fC** (bb, Q=1) | 20.46 fC (bb, Q=1) |
| ogris_dice_lat_x1 | **34.12 fC** (clkb, Q=1) | **26.74 fC** (clkb, Q=1) | 34.40 fC (clkb, Q=1) |
| sg13g2_dlhq_1 | **9.61 fC** (qint, Q=1) | **7.70 fC** (qint, Q=1) | 9.66 fC (qint, Q=1) |

- tt: reference < ST < NST-VB **does NOT hold** (10.71 < 23.42 < 20.13 fC as ordered reference, ST, NST-VB); sg13g2_dlhq_1 9.61 fC.
- ss: reference < ST < NST-VB **does NOT hold** (8.74 < 19.33 < 15.65 fC as ordered reference, ST, NST-VB); sg13g2_dlhq_1 7.70 fC.

I1 of each latch is the family's x1 inverter as registered in ogris/cells_hardened.py (the sizing study of reports/sizing-inv.md has not been applied to the cells yet), so the ordering is at the cells' current sizes.

## Monte Carlo at tt (200 samples, seed 1)

Each latch's worst node and state at tt, struck with the smallest charge that flipped the nominal cell (top of the final bisection bracket); every device's Vth shifted by a normal draw, sigma = 10/3 % of |Vth|, bounded at +/-10 % (`ogris/sim/mc.py`). Interval: 95 % Wilson.

| cell | node, state | injected [fC] | flips | flip probability [95 % CI] | document (5000 samples, the document's simulation) |
|---|---|---|---|---|---|
| ogris_cmos_lat_x1 | n1, Q=1 | 10.724 | 115/200 | 57.5 % [50.6, 64.1] | 100 % |
| ogris_st_lat_x1 | n1, Q=1 | 23.453 | 103/200 | 51.5 % [44.6, 58.3] | 53.04 % |
| ogris_nstvb_lat_x1 | bb, Q=1 | 20.154 | 114/200 | 57.0 % [50.1, 63.7] | 48.32 % |
| ogris_dice_lat_x1 | clkb, Q=1 | 34.171 | 98/200 | 49.0 % [42.2, 55.9] | - |
| sg13g2_dlhq_1 | qint, Q=1 | 9.624 | 129/200 | 64.5 % [57.7, 70.8] | - |

Every latch is struck at its own nominal critical charge (the bisection's smallest flipping charge), so the nominal cell sits at the edge and a probability near 50 % is what the method gives when the Vth draws push both ways; the document's 100 % for the reference latch cannot come from this setup. The difference between cells says how the draws skew the edge, not which latch is harder (that is the Qcrit above).

## Area

| cell | area [um2] | ratio to the reference latch | document |
|---|---|---|---|
| ogris_cmos_lat_x1 | 48.38 | 1.00 | 1 |
| ogris_st_lat_x1 | 62.90 | 1.30 | 1.19x |
| ogris_nstvb_lat_x1 | 104.03 | 2.15 | 1.43x |
| ogris_dice_lat_x1 | 94.35 | 1.95 | - |
| sg13g2_dlhq_1 | 30.84 | 0.64 | - |

## Benches

`ogris/sim/latch.py`: input slew 60 ps (20-80 %), Q loaded by 4 extracted sg13g2_inv_1 (FO4, their supply not counted), times at 50 % of VDD. Setup/hold/minimum GATE pulse by bisection on the data edge (pulse: its width) to 1 ps; **failure criterion**: Q not on the side of VDD/2 of the value to capture 1.5 ns after GATE falls. Setup: the opposite value stored, D moves to the new value t before GATE falls; hold: D holds the value, leaves t after GATE falls (negative: may leave before); both D edges, the larger given first. A minimum pulse equal to the bracket floor (101 ps, the 0-100 % ramp) means the narrowest pulse tried still writes. P_dyn: GATE clocked at 100 MHz, D changing once per period while GATE is low, so Q toggles once per period; supply energy of two periods over their time minus the mean leakage. Leakage: the cell alone, GATE = 0, per stored Q and D, at the DC operating point (a DC sweep writes the value, closes GATE, then moves D); NST-VB counts VDD and VDD1. Function: the 16-step walk against the Verilog model under Icarus; that the walk fails with D and GATE exchanged (the statement of work's proof) is a test on a copy of each netlist, tests/test_12_latch.py `test_dgate_swapped_copy_fails_the_function`, not a column here.

### tt

| cell | area [um2] | D->Q rise / fall [ps] | GATE->Q rise / fall [ps] | setup (D rise / fall) [ps] | hold (D rise / fall) [ps] | min GATE pulse [ps] | P_dyn [uW] | leakage Q0D0 / Q0D1 / Q1D0 / Q1D1 [pW] | worst Qcrit [fC] | function |
|---|---|---|---|---|---|---|---|---|---|---|
| ogris_cmos_lat_x1 | 48.38 | 136.9 / 133.4 | 190.1 / 204.9 | 14.6 / -37.1 | 37.5 / -13.8 | 101.0 | 4.502 | 272 / 271 / 316 / 247 | 10.71 | match |
| ogris_st_lat_x1 | 62.90 | 214.0 / 204.0 | 281.5 / 277.2 | 59.6 / -2.9 | 3.9 / -59.0 | 128.2 | 5.491 | 367 / 366 / 431 / 362 | 23.42 | match |
| ogris_nstvb_lat_x1 | 104.03 | 308.1 / 513.5 | 368.6 / 588.2 | 71.3 / 158.2 | -157.2 / -70.6 | 232.7 | 7.988 | 362 / 360 / 356 / 287 | 20.13 | match |
| ogris_dice_lat_x1 | 94.35 | 193.9 / 203.1 | 252.2 / 299.6 | 30.3 / -51.8 | 52.1 / -29.1 | 122.1 | 8.799 | 334 / 481 / 566 / 307 | 34.12 | match |
| sg13g2_dlhq_1 | 30.84 | 249.2 / 218.0 | 227.5 / 233.7 | 111.3 / 40.0 | -39.4 / -110.8 | 103.6 | 5.223 | 333 / 378 / 317 / 311 | 9.61 | match |

### ss

| cell | area [um2] | D->Q rise / fall [ps] | GATE->Q rise / fall [ps] | setup (D rise / fall) [ps] | hold (D rise / fall) [ps] | min GATE pulse [ps] | P_dyn [uW] | leakage Q0D0 / Q0D1 / Q1D0 / Q1D1 [pW] | worst Qcrit [fC] | function |
|---|---|---|---|---|---|---|---|---|---|---|
| ogris_cmos_lat_x1 | 48.38 | 201.4 / 197.4 | 285.2 / 311.2 | 20.5 / -54.7 | 55.2 / -19.9 | 124.7 | 3.578 | 1572 / 1464 / 1709 / 1162 | 8.74 | match |
| ogris_st_lat_x1 | 62.90 | 323.6 / 309.2 | 425.3 / 423.8 | 87.9 / -4.9 | 5.7 / -87.6 | 191.4 | 4.354 | 1789 / 1680 / 2513 / 1966 | 19.33 | match |
| ogris_nstvb_lat_x1 | 104.03 | 472.5 / 1303.3 | 567.4 / 1417.4 | 100.6 / 770.5 | -769.4 / -99.9 | 885.0 | 9.748 | 1871 / 1762 / 1596 / 1048 | 15.65 | MISMATCH |
| ogris_dice_lat_x1 | 94.35 | 295.1 / 309.6 | 386.7 / 462.2 | 48.8 / -73.2 | 73.5 / -48.0 | 179.1 | 6.980 | 1993 / 3206 / 3405 / 1987 | 26.74 | match |
| sg13g2_dlhq_1 | 30.84 | 376.8 / 331.4 | 344.4 / 358.1 | 168.9 / 64.5 | -63.2 / -167.6 | 150.2 | 4.172 | 1632 / 2104 / 1374 / 1545 | 7.70 | match |

- ogris_nstvb_lat_x1 at ss: with 1 ns steps the walk mismatches at step(s) 6 (D=0, GATE=1: model Q=0, netlist 1.081 V), 12 (D=0, GATE=1: model Q=0, netlist 1.109 V); with 2 ns steps it matches: the output is slower than one step there (see its D->Q and GATE->Q fall times), not a wrong function.

## Every node and state

| cell | corner | node | state | stored | strike | Qcrit |
|---|---|---|---|---|---|---|
| ogris_cmos_lat_x1 | tt | out | Q=0 | low | PMOS | no flip below 500 fC |
| ogris_cmos_lat_x1 | tt | out | Q=1 | high | NMOS | no flip below 500 fC |
| ogris_cmos_lat_x1 | tt | clk | Q=0 | low | PMOS | 49.183 fC |
| ogris_cmos_lat_x1 | tt | clk | Q=1 | low | PMOS | 30.374 fC |
| ogris_cmos_lat_x1 | tt | clkb | Q=0 | high | NMOS | 25.820 fC |
| ogris_cmos_lat_x1 | tt | clkb | Q=1 | high | NMOS | 23.549 fC |
| ogris_cmos_lat_x1 | tt | n1 | Q=0 | low | PMOS | 14.662 fC |
| ogris_cmos_lat_x1 | tt | n1 | Q=1 | high | NMOS | 10.710 fC |
| ogris_cmos_lat_x1 | tt | n2 | Q=0 | low | PMOS | 25.335 fC |
| ogris_cmos_lat_x1 | tt | n2 | Q=1 | high | NMOS | 17.155 fC |
| ogris_cmos_lat_x1 | tt | nq | Q=0 | high | NMOS | 34.310 fC |
| ogris_cmos_lat_x1 | tt | nq | Q=1 | low | PMOS | 37.314 fC |
| ogris_st_lat_x1 | tt | out | Q=0 | low | PMOS | no flip below 500 fC |
| ogris_st_lat_x1 | tt | out | Q=1 | high | NMOS | no flip below 500 fC |
| ogris_st_lat_x1 | tt | clk | Q=0 | low | PMOS | 137.239 fC |
| ogris_st_lat_x1 | tt | clk | Q=1 | low | PMOS | 35.635 fC |
| ogris_st_lat_x1 | tt | clkb | Q=0 | high | NMOS | 31.377 fC |
| ogris_st_lat_x1 | tt | clkb | Q=1 | high | NMOS | 25.335 fC |
| ogris_st_lat_x1 | tt | n1 | Q=0 | low | PMOS | 29.086 fC |
| ogris_st_lat_x1 | tt | n1 | Q=1 | high | NMOS | 23.422 fC |
| ogris_st_lat_x1 | tt | n2 | Q=0 | low | PMOS | 45.469 fC |
| ogris_st_lat_x1 | tt | n2 | Q=1 | high | NMOS | 32.151 fC |
| ogris_st_lat_x1 | tt | nq | Q=0 | high | NMOS | 46.590 fC |
| ogris_st_lat_x1 | tt | nq | Q=1 | low | PMOS | 52.770 fC |
| ogris_st_lat_x1 | tt | x | Q=0 | high | NMOS | NA (no NMOS drain) |
| ogris_st_lat_x1 | tt | x | Q=1 | low | PMOS | no flip below 500 fC |
| ogris_st_lat_x1 | tt | y | Q=0 | high | NMOS | no flip below 500 fC |
| ogris_st_lat_x1 | tt | y | Q=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_lat_x1 | tt | out | Q=0 | low | PMOS | no flip below 500 fC |
| ogris_nstvb_lat_x1 | tt | out | Q=1 | high | NMOS | no flip below 500 fC |
| ogris_nstvb_lat_x1 | tt | b | Q=0 | high | NMOS | no flip below 500 fC |
| ogris_nstvb_lat_x1 | tt | b | Q=1 | low | PMOS | no flip below 500 fC |
| ogris_nstvb_lat_x1 | tt | bb | Q=0 | low | PMOS | no flip below 500 fC |
| ogris_nstvb_lat_x1 | tt | bb | Q=1 | high | NMOS | 20.126 fC |
| ogris_nstvb_lat_x1 | tt | clk | Q=0 | low | PMOS | 295.296 fC |
| ogris_nstvb_lat_x1 | tt | clk | Q=1 | low | PMOS | 184.354 fC |
| ogris_nstvb_lat_x1 | tt | clkb | Q=0 | high | NMOS | 31.978 fC |
| ogris_nstvb_lat_x1 | tt | clkb | Q=1 | high | NMOS | 59.447 fC |
| ogris_nstvb_lat_x1 | tt | n1 | Q=0 | low | PMOS | 27.036 fC |
| ogris_nstvb_lat_x1 | tt | n1 | Q=1 | high | NMOS | 35.829 fC |
| ogris_nstvb_lat_x1 | tt | n2 | Q=0 | low | PMOS | 44.615 fC |
| ogris_nstvb_lat_x1 | tt | n2 | Q=1 | high | NMOS | 44.374 fC |
| ogris_nstvb_lat_x1 | tt | nq | Q=0 | high | NMOS | 38.234 fC |
| ogris_nstvb_lat_x1 | tt | nq | Q=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_lat_x1 | tt | x | Q=0 | high | NMOS | 66.426 fC |
| ogris_nstvb_lat_x1 | tt | x | Q=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_lat_x1 | tt | y | Q=0 | high | NMOS | no flip below 500 fC |
| ogris_nstvb_lat_x1 | tt | y | Q=1 | low | PMOS | NA (no PMOS drain) |
| ogris_dice_lat_x1 | tt | out | Q=0 | low | PMOS | no flip below 500 fC |
| ogris_dice_lat_x1 | tt | out | Q=1 | high | NMOS | no flip below 500 fC |
| ogris_dice_lat_x1 | tt | clk | Q=0 | low | PMOS | 46.970 fC |
| ogris_dice_lat_x1 | tt | clk | Q=1 | low | PMOS | 41.023 fC |
| ogris_dice_lat_x1 | tt | clkb | Q=0 | high | NMOS | 34.778 fC |
| ogris_dice_lat_x1 | tt | clkb | Q=1 | high | NMOS | 34.125 fC |
| ogris_dice_lat_x1 | tt | db | Q=0 | low | PMOS | no flip below 500 fC |
| ogris_dice_lat_x1 | tt | db | Q=1 | high | NMOS | no flip below 500 fC |
| ogris_dice_lat_x1 | tt | x1 | Q=0 | low | PMOS | no flip below 500 fC |
| ogris_dice_lat_x1 | tt | x1 | Q=1 | high | NMOS | no flip below 500 fC |
| ogris_dice_lat_x1 | tt | x2 | Q=0 | high | NMOS | no flip below 500 fC |
| ogris_dice_lat_x1 | tt | x2 | Q=1 | low | PMOS | no flip below 500 fC |
| ogris_dice_lat_x1 | tt | x3 | Q=0 | low | PMOS | no flip below 500 fC |
| ogris_dice_lat_x1 | tt | x3 | Q=1 | high | NMOS | no flip below 500 fC |
| ogris_dice_lat_x1 | tt | x4 | Q=0 | high | NMOS | no flip below 500 fC |
| ogris_dice_lat_x1 | tt | x4 | Q=1 | low | PMOS | no flip below 500 fC |
| sg13g2_dlhq_1 | tt | out | Q=0 | low | PMOS | no flip below 500 fC |
| sg13g2_dlhq_1 | tt | out | Q=1 | high | NMOS | no flip below 500 fC |
| sg13g2_dlhq_1 | tt | Db | Q=0 | low | PMOS | no flip below 500 fC |
| sg13g2_dlhq_1 | tt | Db | Q=1 | high | NMOS | no flip below 500 fC |
| sg13g2_dlhq_1 | tt | GATE_B | Q=0 | high | NMOS | 28.004 fC |
| sg13g2_dlhq_1 | tt | GATE_B | Q=1 | high | NMOS | 24.064 fC |
| sg13g2_dlhq_1 | tt | GATE_BB | Q=0 | low | PMOS | no flip below 500 fC |
| sg13g2_dlhq_1 | tt | GATE_BB | Q=1 | low | PMOS | 31.292 fC |
| sg13g2_dlhq_1 | tt | net4 | Q=0 | high | NMOS | NA (no NMOS drain) |
| sg13g2_dlhq_1 | tt | net4 | Q=1 | high | NMOS | NA (no NMOS drain) |
| sg13g2_dlhq_1 | tt | net7 | Q=0 | low | PMOS | NA (no PMOS drain) |
| sg13g2_dlhq_1 | tt | net7 | Q=1 | low | PMOS | NA (no PMOS drain) |
| sg13g2_dlhq_1 | tt | net8 | Q=0 | low | PMOS | 14.078 fC |
| sg13g2_dlhq_1 | tt | net8 | Q=1 | high | NMOS | NA (no NMOS drain) |
| sg13g2_dlhq_1 | tt | net9 | Q=0 | low | PMOS | NA (no PMOS drain) |
| sg13g2_dlhq_1 | tt | net9 | Q=1 | high | NMOS | 9.663 fC |
| sg13g2_dlhq_1 | tt | qint | Q=0 | low | PMOS | 13.555 fC |
| sg13g2_dlhq_1 | tt | qint | Q=1 | high | NMOS | 9.611 fC |
| sg13g2_dlhq_1 | tt | qint_b | Q=0 | high | NMOS | 39.712 fC |
| sg13g2_dlhq_1 | tt | qint_b | Q=1 | low | PMOS | 38.234 fC |
| ogris_cmos_lat_x1 | ss | out | Q=0 | low | PMOS | no flip below 500 fC |
| ogris_cmos_lat_x1 | ss | out | Q=1 | high | NMOS | no flip below 500 fC |
| ogris_cmos_lat_x1 | ss | clk | Q=0 | low | PMOS | 45.346 fC |
| ogris_cmos_lat_x1 | ss | clk | Q=1 | low | PMOS | 20.679 fC |
| ogris_cmos_lat_x1 | ss | clkb | Q=0 | high | NMOS | 19.430 fC |
| ogris_cmos_lat_x1 | ss | clkb | Q=1 | high | NMOS | 17.721 fC |
| ogris_cmos_lat_x1 | ss | n1 | Q=0 | low | PMOS | 11.124 fC |
| ogris_cmos_lat_x1 | ss | n1 | Q=1 | high | NMOS | 8.742 fC |
| ogris_cmos_lat_x1 | ss | n2 | Q=0 | low | PMOS | 18.657 fC |
| ogris_cmos_lat_x1 | ss | n2 | Q=1 | high | NMOS | 13.555 fC |
| ogris_cmos_lat_x1 | ss | nq | Q=0 | high | NMOS | 26.172 fC |
| ogris_cmos_lat_x1 | ss | nq | Q=1 | low | PMOS | 26.890 fC |
| ogris_st_lat_x1 | ss | out | Q=0 | low | PMOS | no flip below 500 fC |
| ogris_st_lat_x1 | ss | out | Q=1 | high | NMOS | no flip below 500 fC |
| ogris_st_lat_x1 | ss | clk | Q=0 | low | PMOS | 284.312 fC |
| ogris_st_lat_x1 | ss | clk | Q=1 | low | PMOS | 24.859 fC |
| ogris_st_lat_x1 | ss | clkb | Q=0 | high | NMOS | 23.935 fC |
| ogris_st_lat_x1 | ss | clkb | Q=1 | high | NMOS | 19.325 fC |
| ogris_st_lat_x1 | ss | n1 | Q=0 | low | PMOS | 22.858 fC |
| ogris_st_lat_x1 | ss | n1 | Q=1 | high | NMOS | 19.430 fC |
| ogris_st_lat_x1 | ss | n2 | Q=0 | low | PMOS | 35.926 fC |
| ogris_st_lat_x1 | ss | n2 | Q=1 | high | NMOS | 26.172 fC |
| ogris_st_lat_x1 | ss | nq | Q=0 | high | NMOS | 36.023 fC |
| ogris_st_lat_x1 | ss | nq | Q=1 | low | PMOS | 39.072 fC |
| ogris_st_lat_x1 | ss | x | Q=0 | high | NMOS | NA (no NMOS drain) |
| ogris_st_lat_x1 | ss | x | Q=1 | low | PMOS | no flip below 500 fC |
| ogris_st_lat_x1 | ss | y | Q=0 | high | NMOS | no flip below 500 fC |
| ogris_st_lat_x1 | ss | y | Q=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_lat_x1 | ss | out | Q=0 | low | PMOS | no flip below 500 fC |
| ogris_nstvb_lat_x1 | ss | out | Q=1 | high | NMOS | no flip below 500 fC |
| ogris_nstvb_lat_x1 | ss | b | Q=0 | high | NMOS | no flip below 500 fC |
| ogris_nstvb_lat_x1 | ss | b | Q=1 | low | PMOS | no flip below 500 fC |
| ogris_nstvb_lat_x1 | ss | bb | Q=0 | low | PMOS | no flip below 500 fC |
| ogris_nstvb_lat_x1 | ss | bb | Q=1 | high | NMOS | 15.646 fC |
| ogris_nstvb_lat_x1 | ss | clk | Q=0 | low | PMOS | no flip below 500 fC |
| ogris_nstvb_lat_x1 | ss | clk | Q=1 | low | PMOS | no flip below 500 fC |
| ogris_nstvb_lat_x1 | ss | clkb | Q=0 | high | NMOS | 24.195 fC |
| ogris_nstvb_lat_x1 | ss | clkb | Q=1 | high | NMOS | no flip below 500 fC |
| ogris_nstvb_lat_x1 | ss | n1 | Q=0 | low | PMOS | 21.246 fC |
| ogris_nstvb_lat_x1 | ss | n1 | Q=1 | high | NMOS | 29.804 fC |
| ogris_nstvb_lat_x1 | ss | n2 | Q=0 | low | PMOS | 34.872 fC |
| ogris_nstvb_lat_x1 | ss | n2 | Q=1 | high | NMOS | 42.723 fC |
| ogris_nstvb_lat_x1 | ss | nq | Q=0 | high | NMOS | 43.659 fC |
| ogris_nstvb_lat_x1 | ss | nq | Q=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_lat_x1 | ss | x | Q=0 | high | NMOS | 104.686 fC |
| ogris_nstvb_lat_x1 | ss | x | Q=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_lat_x1 | ss | y | Q=0 | high | NMOS | no flip below 500 fC |
| ogris_nstvb_lat_x1 | ss | y | Q=1 | low | PMOS | NA (no PMOS drain) |
| ogris_dice_lat_x1 | ss | out | Q=0 | low | PMOS | no flip below 500 fC |
| ogris_dice_lat_x1 | ss | out | Q=1 | high | NMOS | no flip below 500 fC |
| ogris_dice_lat_x1 | ss | clk | Q=0 | low | PMOS | 34.966 fC |
| ogris_dice_lat_x1 | ss | clk | Q=1 | low | PMOS | 29.563 fC |
| ogris_dice_lat_x1 | ss | clkb | Q=0 | high | NMOS | 27.109 fC |
| ogris_dice_lat_x1 | ss | clkb | Q=1 | high | NMOS | 26.745 fC |
| ogris_dice_lat_x1 | ss | db | Q=0 | low | PMOS | no flip below 500 fC |
| ogris_dice_lat_x1 | ss | db | Q=1 | high | NMOS | no flip below 500 fC |
| ogris_dice_lat_x1 | ss | x1 | Q=0 | low | PMOS | no flip below 500 fC |
| ogris_dice_lat_x1 | ss | x1 | Q=1 | high | NMOS | no flip below 500 fC |
| ogris_dice_lat_x1 | ss | x2 | Q=0 | high | NMOS | no flip below 500 fC |
| ogris_dice_lat_x1 | ss | x2 | Q=1 | low | PMOS | no flip below 500 fC |
| ogris_dice_lat_x1 | ss | x3 | Q=0 | low | PMOS | no flip below 500 fC |
| ogris_dice_lat_x1 | ss | x3 | Q=1 | high | NMOS | no flip below 500 fC |
| ogris_dice_lat_x1 | ss | x4 | Q=0 | high | NMOS | no flip below 500 fC |
| ogris_dice_lat_x1 | ss | x4 | Q=1 | low | PMOS | no flip below 500 fC |
| sg13g2_dlhq_1 | ss | out | Q=0 | low | PMOS | no flip below 500 fC |
| sg13g2_dlhq_1 | ss | out | Q=1 | high | NMOS | no flip below 500 fC |
| sg13g2_dlhq_1 | ss | Db | Q=0 | low | PMOS | no flip below 500 fC |
| sg13g2_dlhq_1 | ss | Db | Q=1 | high | NMOS | no flip below 500 fC |
| sg13g2_dlhq_1 | ss | GATE_B | Q=0 | high | NMOS | 21.304 fC |
| sg13g2_dlhq_1 | ss | GATE_B | Q=1 | high | NMOS | 18.159 fC |
| sg13g2_dlhq_1 | ss | GATE_BB | Q=0 | low | PMOS | no flip below 500 fC |
| sg13g2_dlhq_1 | ss | GATE_BB | Q=1 | low | PMOS | 21.478 fC |
| sg13g2_dlhq_1 | ss | net4 | Q=0 | high | NMOS | NA (no NMOS drain) |
| sg13g2_dlhq_1 | ss | net4 | Q=1 | high | NMOS | NA (no NMOS drain) |
| sg13g2_dlhq_1 | ss | net7 | Q=0 | low | PMOS | NA (no PMOS drain) |
| sg13g2_dlhq_1 | ss | net7 | Q=1 | low | PMOS | NA (no PMOS drain) |
| sg13g2_dlhq_1 | ss | net8 | Q=0 | low | PMOS | 10.566 fC |
| sg13g2_dlhq_1 | ss | net8 | Q=1 | high | NMOS | NA (no NMOS drain) |
| sg13g2_dlhq_1 | ss | net9 | Q=0 | low | PMOS | NA (no PMOS drain) |
| sg13g2_dlhq_1 | ss | net9 | Q=1 | high | NMOS | 7.760 fC |
| sg13g2_dlhq_1 | ss | qint | Q=0 | low | PMOS | 10.063 fC |
| sg13g2_dlhq_1 | ss | qint | Q=1 | high | NMOS | 7.697 fC |
| sg13g2_dlhq_1 | ss | qint_b | Q=0 | high | NMOS | 32.413 fC |
| sg13g2_dlhq_1 | ss | qint_b | Q=1 | low | PMOS | 27.628 fC |

Compute time recorded with the cached results: charge study 681 s, Monte Carlo 331 s, on 5 processes (this rendering: 117 s).
