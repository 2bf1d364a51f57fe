# Worst-node critical charge of the inverters

Run: `python -m ogris.sim.qcrit --report reports/qcrit-inv.md --corners tt,ss -j 5`, commit a715ae7, 2026-12-18, corners tt and ss, 5 worker processes on an 8-core machine

Netlist: extracted netlist (klayout-pex, 2.5D, build/pex/<cell>/<cell>.pex.spice). Pulse: eq. 1 double exponential, tr = 1 ps, tf = 50 ps; Qcrit = the whole pulse's charge (eq. 3), found by bisection on Ipeak to 0.5 % (midpoint of the final bracket). Strike polarity per Fig. 3 (a node holding high gets an NMOS-drain strike, a low one a PMOS-drain strike). Flip: the output Y, loaded by one ogris_cmos_inv_x1 as receiver, crosses VDD/2. Largest charge tried: 500 fC. Corners: tt = mos_tt, VDD 1.20 V, 25 C; ss = mos_ss, VDD 1.08 V, 125 C; NST-VB at VDD1 = 1.768 V (tt), 1.649 V (ss) (reports/vdd1.md method).

72 node tasks, 1116 transient simulations, largest delivered-charge error 0.011 %, 289 s on 5 processes.

Device width on the output node at x1 (sum of W of the devices with a drain or source on Y, from ogris/cells*.py): cmos 1.86 um, st 3.12 um, nstvb 4.80 um; drive N has N times that.

| drive | corner | CMOS (node, state) | ST (node, state) | NST-VB (node, state) | CMOS < ST < NST-VB |
|---|---|---|---|---|---|
| x1 | tt | **17.483 fC** (out, A=0) | **18.708 fC** (out, A=0) | **21.770 fC** (out, A=0) | holds |
| x1 | ss | **11.585 fC** (out, A=0) | **12.945 fC** (out, A=0) | **17.062 fC** (out, A=0) | holds |
| x2 | tt | **30.539 fC** (out, A=0) | **33.213 fC** (out, A=0) | **41.470 fC** (out, A=0) | holds |
| x2 | ss | **19.802 fC** (out, A=0) | **22.673 fC** (out, A=0) | **31.891 fC** (out, A=0) | holds |
| x4 | tt | **57.390 fC** (out, A=0) | **63.095 fC** (out, A=0) | **79.423 fC** (out, A=0) | holds |
| x4 | ss | **36.912 fC** (out, A=0) | **42.723 fC** (out, A=0) | **61.078 fC** (out, A=0) | holds |
| x8 | tt | **110.811 fC** (out, A=0) | **122.487 fC** (out, A=0) | **143.316 fC** (out, A=0) | holds |
| x8 | ss | **71.078 fC** (out, A=0) | **82.715 fC** (out, A=0) | **109.915 fC** (out, A=0) | holds |

Every node and state (NA: the node cannot be struck with the needed polarity):

| cell | corner | node | state | stored | strike | Qcrit |
|---|---|---|---|---|---|---|
| ogris_cmos_inv_x1 | ss | out | A=0 | high | NMOS | 11.585 fC |
| ogris_cmos_inv_x1 | ss | out | A=1 | low | PMOS | 13.481 fC |
| ogris_cmos_inv_x2 | ss | out | A=0 | high | NMOS | 19.802 fC |
| ogris_cmos_inv_x2 | ss | out | A=1 | low | PMOS | 23.232 fC |
| ogris_cmos_inv_x4 | ss | out | A=0 | high | NMOS | 36.912 fC |
| ogris_cmos_inv_x4 | ss | out | A=1 | low | PMOS | 43.541 fC |
| ogris_cmos_inv_x8 | ss | out | A=0 | high | NMOS | 71.078 fC |
| ogris_cmos_inv_x8 | ss | out | A=1 | low | PMOS | 84.070 fC |
| ogris_nstvb_inv_x1 | ss | out | A=0 | high | NMOS | 17.062 fC |
| ogris_nstvb_inv_x1 | ss | out | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_inv_x1 | ss | b | A=0 | high | NMOS | 29.966 fC |
| ogris_nstvb_inv_x1 | ss | b | A=1 | low | PMOS | 24.792 fC |
| ogris_nstvb_inv_x1 | ss | bb | A=0 | low | PMOS | no flip below 500 fC |
| ogris_nstvb_inv_x1 | ss | bb | A=1 | high | NMOS | no flip below 500 fC |
| ogris_nstvb_inv_x1 | ss | x | A=0 | high | NMOS | 31.377 fC |
| ogris_nstvb_inv_x1 | ss | x | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_inv_x1 | ss | y | A=0 | high | NMOS | 239.077 fC |
| ogris_nstvb_inv_x1 | ss | y | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_inv_x2 | ss | out | A=0 | high | NMOS | 31.891 fC |
| ogris_nstvb_inv_x2 | ss | out | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_inv_x2 | ss | b | A=0 | high | NMOS | 89.230 fC |
| ogris_nstvb_inv_x2 | ss | b | A=1 | low | PMOS | 51.221 fC |
| ogris_nstvb_inv_x2 | ss | bb | A=0 | low | PMOS | no flip below 500 fC |
| ogris_nstvb_inv_x2 | ss | bb | A=1 | high | NMOS | no flip below 500 fC |
| ogris_nstvb_inv_x2 | ss | x | A=0 | high | NMOS | 60.748 fC |
| ogris_nstvb_inv_x2 | ss | x | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_inv_x2 | ss | y | A=0 | high | NMOS | no flip below 500 fC |
| ogris_nstvb_inv_x2 | ss | y | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_inv_x4 | ss | out | A=0 | high | NMOS | 61.078 fC |
| ogris_nstvb_inv_x4 | ss | out | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_inv_x4 | ss | b | A=0 | high | NMOS | 124.157 fC |
| ogris_nstvb_inv_x4 | ss | b | A=1 | low | PMOS | 101.890 fC |
| ogris_nstvb_inv_x4 | ss | bb | A=0 | low | PMOS | no flip below 500 fC |
| ogris_nstvb_inv_x4 | ss | bb | A=1 | high | NMOS | no flip below 500 fC |
| ogris_nstvb_inv_x4 | ss | x | A=0 | high | NMOS | 115.717 fC |
| ogris_nstvb_inv_x4 | ss | x | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_inv_x4 | ss | y | A=0 | high | NMOS | no flip below 500 fC |
| ogris_nstvb_inv_x4 | ss | y | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_inv_x8 | ss | out | A=0 | high | NMOS | 109.915 fC |
| ogris_nstvb_inv_x8 | ss | out | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_inv_x8 | ss | b | A=0 | high | NMOS | 225.863 fC |
| ogris_nstvb_inv_x8 | ss | b | A=1 | low | PMOS | 202.679 fC |
| ogris_nstvb_inv_x8 | ss | bb | A=0 | low | PMOS | no flip below 500 fC |
| ogris_nstvb_inv_x8 | ss | bb | A=1 | high | NMOS | no flip below 500 fC |
| ogris_nstvb_inv_x8 | ss | x | A=0 | high | NMOS | 203.228 fC |
| ogris_nstvb_inv_x8 | ss | x | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_inv_x8 | ss | y | A=0 | high | NMOS | no flip below 500 fC |
| ogris_nstvb_inv_x8 | ss | y | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_st_inv_x1 | ss | out | A=0 | high | NMOS | 12.945 fC |
| ogris_st_inv_x1 | ss | out | A=1 | low | PMOS | 15.064 fC |
| ogris_st_inv_x1 | ss | x | A=0 | high | NMOS | NA (no NMOS drain) |
| ogris_st_inv_x1 | ss | x | A=1 | low | PMOS | 62.416 fC |
| ogris_st_inv_x1 | ss | y | A=0 | high | NMOS | 52.913 fC |
| ogris_st_inv_x1 | ss | y | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_st_inv_x2 | ss | out | A=0 | high | NMOS | 22.673 fC |
| ogris_st_inv_x2 | ss | out | A=1 | low | PMOS | 26.528 fC |
| ogris_st_inv_x2 | ss | x | A=0 | high | NMOS | NA (no NMOS drain) |
| ogris_st_inv_x2 | ss | x | A=1 | low | PMOS | 91.928 fC |
| ogris_st_inv_x2 | ss | y | A=0 | high | NMOS | 74.024 fC |
| ogris_st_inv_x2 | ss | y | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_st_inv_x4 | ss | out | A=0 | high | NMOS | 42.723 fC |
| ogris_st_inv_x4 | ss | out | A=1 | low | PMOS | 49.988 fC |
| ogris_st_inv_x4 | ss | x | A=0 | high | NMOS | NA (no NMOS drain) |
| ogris_st_inv_x4 | ss | x | A=1 | low | PMOS | 168.596 fC |
| ogris_st_inv_x4 | ss | y | A=0 | high | NMOS | 136.868 fC |
| ogris_st_inv_x4 | ss | y | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_st_inv_x8 | ss | out | A=0 | high | NMOS | 82.715 fC |
| ogris_st_inv_x8 | ss | out | A=1 | low | PMOS | 96.781 fC |
| ogris_st_inv_x8 | ss | x | A=0 | high | NMOS | NA (no NMOS drain) |
| ogris_st_inv_x8 | ss | x | A=1 | low | PMOS | 321.152 fC |
| ogris_st_inv_x8 | ss | y | A=0 | high | NMOS | 260.715 fC |
| ogris_st_inv_x8 | ss | y | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_cmos_inv_x1 | tt | out | A=0 | high | NMOS | 17.483 fC |
| ogris_cmos_inv_x1 | tt | out | A=1 | low | PMOS | 21.594 fC |
| ogris_cmos_inv_x2 | tt | out | A=0 | high | NMOS | 30.539 fC |
| ogris_cmos_inv_x2 | tt | out | A=1 | low | PMOS | 38.234 fC |
| ogris_cmos_inv_x4 | tt | out | A=0 | high | NMOS | 57.390 fC |
| ogris_cmos_inv_x4 | tt | out | A=1 | low | PMOS | 72.242 fC |
| ogris_cmos_inv_x8 | tt | out | A=0 | high | NMOS | 110.811 fC |
| ogris_cmos_inv_x8 | tt | out | A=1 | low | PMOS | 140.245 fC |
| ogris_nstvb_inv_x1 | tt | out | A=0 | high | NMOS | 21.770 fC |
| ogris_nstvb_inv_x1 | tt | out | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_inv_x1 | tt | b | A=0 | high | NMOS | 38.131 fC |
| ogris_nstvb_inv_x1 | tt | b | A=1 | low | PMOS | 33.575 fC |
| ogris_nstvb_inv_x1 | tt | bb | A=0 | low | PMOS | no flip below 500 fC |
| ogris_nstvb_inv_x1 | tt | bb | A=1 | high | NMOS | no flip below 500 fC |
| ogris_nstvb_inv_x1 | tt | x | A=0 | high | NMOS | 40.691 fC |
| ogris_nstvb_inv_x1 | tt | x | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_inv_x1 | tt | y | A=0 | high | NMOS | 113.544 fC |
| ogris_nstvb_inv_x1 | tt | y | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_inv_x2 | tt | out | A=0 | high | NMOS | 41.470 fC |
| ogris_nstvb_inv_x2 | tt | out | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_inv_x2 | tt | b | A=0 | high | NMOS | 102.999 fC |
| ogris_nstvb_inv_x2 | tt | b | A=1 | low | PMOS | 72.047 fC |
| ogris_nstvb_inv_x2 | tt | bb | A=0 | low | PMOS | no flip below 500 fC |
| ogris_nstvb_inv_x2 | tt | bb | A=1 | high | NMOS | no flip below 500 fC |
| ogris_nstvb_inv_x2 | tt | x | A=0 | high | NMOS | 80.506 fC |
| ogris_nstvb_inv_x2 | tt | x | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_inv_x2 | tt | y | A=0 | high | NMOS | 358.858 fC |
| ogris_nstvb_inv_x2 | tt | y | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_inv_x4 | tt | out | A=0 | high | NMOS | 79.423 fC |
| ogris_nstvb_inv_x4 | tt | out | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_inv_x4 | tt | b | A=0 | high | NMOS | 161.448 fC |
| ogris_nstvb_inv_x4 | tt | b | A=1 | low | PMOS | 143.316 fC |
| ogris_nstvb_inv_x4 | tt | bb | A=0 | low | PMOS | no flip below 500 fC |
| ogris_nstvb_inv_x4 | tt | bb | A=1 | high | NMOS | no flip below 500 fC |
| ogris_nstvb_inv_x4 | tt | x | A=0 | high | NMOS | 153.352 fC |
| ogris_nstvb_inv_x4 | tt | x | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_inv_x4 | tt | y | A=0 | high | NMOS | no flip below 500 fC |
| ogris_nstvb_inv_x4 | tt | y | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_inv_x8 | tt | out | A=0 | high | NMOS | 143.316 fC |
| ogris_nstvb_inv_x8 | tt | out | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_inv_x8 | tt | b | A=0 | high | NMOS | 288.187 fC |
| ogris_nstvb_inv_x8 | tt | b | A=1 | low | PMOS | 285.856 fC |
| ogris_nstvb_inv_x8 | tt | bb | A=0 | low | PMOS | no flip below 500 fC |
| ogris_nstvb_inv_x8 | tt | bb | A=1 | high | NMOS | no flip below 500 fC |
| ogris_nstvb_inv_x8 | tt | x | A=0 | high | NMOS | 270.056 fC |
| ogris_nstvb_inv_x8 | tt | x | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_nstvb_inv_x8 | tt | y | A=0 | high | NMOS | no flip below 500 fC |
| ogris_nstvb_inv_x8 | tt | y | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_st_inv_x1 | tt | out | A=0 | high | NMOS | 18.708 fC |
| ogris_st_inv_x1 | tt | out | A=1 | low | PMOS | 23.169 fC |
| ogris_st_inv_x1 | tt | x | A=0 | high | NMOS | NA (no NMOS drain) |
| ogris_st_inv_x1 | tt | x | A=1 | low | PMOS | 66.606 fC |
| ogris_st_inv_x1 | tt | y | A=0 | high | NMOS | 58.489 fC |
| ogris_st_inv_x1 | tt | y | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_st_inv_x2 | tt | out | A=0 | high | NMOS | 33.213 fC |
| ogris_st_inv_x2 | tt | out | A=1 | low | PMOS | 41.582 fC |
| ogris_st_inv_x2 | tt | x | A=0 | high | NMOS | NA (no NMOS drain) |
| ogris_st_inv_x2 | tt | x | A=1 | low | PMOS | 105.540 fC |
| ogris_st_inv_x2 | tt | y | A=0 | high | NMOS | 88.269 fC |
| ogris_st_inv_x2 | tt | y | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_st_inv_x4 | tt | out | A=0 | high | NMOS | 63.095 fC |
| ogris_st_inv_x4 | tt | out | A=1 | low | PMOS | 78.781 fC |
| ogris_st_inv_x4 | tt | x | A=0 | high | NMOS | NA (no NMOS drain) |
| ogris_st_inv_x4 | tt | x | A=1 | low | PMOS | 200.496 fC |
| ogris_st_inv_x4 | tt | y | A=0 | high | NMOS | 168.596 fC |
| ogris_st_inv_x4 | tt | y | A=1 | low | PMOS | NA (no PMOS drain) |
| ogris_st_inv_x8 | tt | out | A=0 | high | NMOS | 122.487 fC |
| ogris_st_inv_x8 | tt | out | A=1 | low | PMOS | 153.352 fC |
| ogris_st_inv_x8 | tt | x | A=0 | high | NMOS | NA (no NMOS drain) |
| ogris_st_inv_x8 | tt | x | A=1 | low | PMOS | 390.279 fC |
| ogris_st_inv_x8 | tt | y | A=0 | high | NMOS | 329.074 fC |
| ogris_st_inv_x8 | tt | y | A=1 | low | PMOS | NA (no PMOS drain) |
