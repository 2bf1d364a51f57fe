# VDD1 and hardened-inverter DC figures

Run: `python -m ogris.sim.vdd1 --report reports/vdd1.md`, commit 63dbebe + the changes committed as 722026f, 2026-12-18, corners tt, ss, ff, sf and fs, 1 worker process on an 8-core machine

Measured with ngspice on the schematic netlist written from `ogris/cells_hardened.py` (no parasitics). Vth method: the PSP operating-point ``vth`` (ngspice ``@n.xmn?.nsg13_lv_nmos[vth]``) of MN1 and MN2 (gates on the booster node b) in the NST-VB x1 cell biased in its output-high state (A = 0, Y = VDD, so VSB ~ VDD, VDS ~ 0), the larger of the two; VDD1 is iterated to a fixed point (VDD1 changes the bias only slightly). Every drive uses the same per-finger width, so the x1 device stands for all. Stress: the largest |VGS|, |VGD|, |VDS| of every device in a transient (A pulses 0 <-> VDD, 5 fF load on Y), against VGS <= 1.65 V and VDS <= 1.5 V.

| corner | model, VDD, T | vth MN1/MN2 (VDS at op) | VDD1 | Y(A=0) | I(VDD), I(VDD1) A=0 | I(VDD), I(VDD1) A=VDD | max VGS/VGD (device) | margin to 1.65 V | max VDS (device) | margin to 1.5 V | tran Y high/low |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | mos_tt, 1.20 V, 25 C | 0.568 / 0.568 V (0.0 / 0.0 mV) | **1.768 V** | 1.2000 V | 5.51e-11, 5.75e-11 A | 1.04e-10, 4.64e-11 A | 1.913 V (MP10) | -263 mV (NEGATIVE) | 1.913 V (MP9) | -413 mV (NEGATIVE) | 1.200 / 0.000 V |
| ss | mos_ss, 1.08 V, 125 C | 0.569 / 0.569 V (0.0 / 0.0 mV) | **1.649 V** | 1.0800 V | 2.76e-10, 2.16e-10 A | 7.49e-10, 1.73e-10 A | 1.779 V (MP10) | -129 mV (NEGATIVE) | 1.779 V (MP9) | -279 mV (NEGATIVE) | 1.080 / 0.000 V |
| ff | mos_ff, 1.32 V, -40 C | 0.543 / 0.543 V (0.0 / 0.0 mV) | **1.863 V** | 1.3200 V | 8.93e-11, 7.75e-11 A | 3.83e-11, 6.09e-11 A | 2.006 V (MP10) | -356 mV (NEGATIVE) | 2.006 V (MP9) | -506 mV (NEGATIVE) | 1.320 / 0.000 V |
| sf | mos_sf, 1.20 V, 25 C | 0.593 / 0.593 V (0.0 / 0.0 mV) | **1.793 V** | 1.2000 V | 1.66e-11, 1.27e-10 A | 2.47e-11, 1.22e-10 A | 1.935 V (MP10) | -285 mV (NEGATIVE) | 1.935 V (MP9) | -435 mV (NEGATIVE) | 1.200 / 0.000 V |
| fs | mos_fs, 1.20 V, 25 C | 0.540 / 0.540 V (0.0 / 0.0 mV) | **1.740 V** | 1.2000 V | 1.47e-10, 4.51e-11 A | 2.79e-10, 2.02e-11 A | 1.886 V (MP10) | -236 mV (NEGATIVE) | 1.886 V (MP9) | -386 mV (NEGATIVE) | 1.200 / 0.000 V |

Devices over a limit (all corners):

- tt: MN5 (VGS 0.781, VGD 1.356, VDS 1.503 V); MN8 (VGS 1.200, VGD 1.831, VDS 1.831 V); MP9 (VGS 1.768, VGD 1.831, VDS 1.913 V); MP10 (VGS 1.913, VGD 1.831, VDS 1.768 V)
- ss: MN8 (VGS 1.080, VGD 1.703, VDS 1.703 V); MP9 (VGS 1.649, VGD 1.703, VDS 1.779 V); MP10 (VGS 1.779, VGD 1.703, VDS 1.649 V)
- ff: MN5 (VGS 0.830, VGD 1.488, VDS 1.634 V); MN8 (VGS 1.320, VGD 1.934, VDS 1.934 V); MP9 (VGS 1.863, VGD 1.934, VDS 2.006 V); MP10 (VGS 2.006, VGD 1.934, VDS 1.863 V)
- sf: MN5 (VGS 0.795, VGD 1.353, VDS 1.511 V); MN8 (VGS 1.200, VGD 1.858, VDS 1.858 V); MP9 (VGS 1.793, VGD 1.858, VDS 1.935 V); MP10 (VGS 1.935, VGD 1.858, VDS 1.793 V)
- fs: MN8 (VGS 1.200, VGD 1.801, VDS 1.801 V); MP9 (VGS 1.740, VGD 1.801, VDS 1.886 V); MP10 (VGS 1.886, VGD 1.801, VDS 1.740 V)

DC: VT+ / VT- = input where Y crosses VDD/2 sweeping A up / down (step 2 mV), no load; VOH = Y at A = 0. NST-VB with the VDD1 above; the VOH check passes when VDD - VOH <= 30 mV. That it fails with VDD1 tied to VDD (the statement of work's proof) is a test on a copy of the netlist, tests/test_05_hardened_dc.py `test_nstvb_voh_and_vdd1_tied_copy`, not a column here.

| cell | corner | VT+ | VT- | hysteresis | VOL | VOH | VOH check |
|---|---|---|---|---|---|---|---|
| ogris_st_inv_x1 | tt | 0.697 V | 0.547 V | 150 mV | 0.0000 V | 1.2000 V | n/a |
| ogris_st_inv_x1 | ss | 0.629 V | 0.493 V | 136 mV | 0.0000 V | 1.0800 V | n/a |
| ogris_st_inv_x2 | tt | 0.659 V | 0.579 V | 80 mV | 0.0000 V | 1.2000 V | n/a |
| ogris_st_inv_x2 | ss | 0.599 V | 0.521 V | 78 mV | 0.0000 V | 1.0800 V | n/a |
| ogris_st_inv_x4 | tt | 0.659 V | 0.579 V | 80 mV | 0.0000 V | 1.2000 V | n/a |
| ogris_st_inv_x4 | ss | 0.599 V | 0.521 V | 78 mV | 0.0000 V | 1.0800 V | n/a |
| ogris_st_inv_x8 | tt | 0.659 V | 0.579 V | 80 mV | 0.0000 V | 1.2000 V | n/a |
| ogris_st_inv_x8 | ss | 0.599 V | 0.521 V | 78 mV | 0.0000 V | 1.0800 V | n/a |
| ogris_nstvb_inv_x1 | tt | 0.756 V | 0.345 V | 411 mV | 0.0000 V | 1.2000 V | pass |
| ogris_nstvb_inv_x1 | ss | 0.704 V | 0.293 V | 411 mV | 0.0000 V | 1.0800 V | pass |
| ogris_nstvb_inv_x2 | tt | 0.756 V | 0.345 V | 411 mV | 0.0000 V | 1.2000 V | pass |
| ogris_nstvb_inv_x2 | ss | 0.705 V | 0.293 V | 412 mV | 0.0000 V | 1.0800 V | pass |
| ogris_nstvb_inv_x4 | tt | 0.756 V | 0.345 V | 411 mV | 0.0000 V | 1.2000 V | pass |
| ogris_nstvb_inv_x4 | ss | 0.705 V | 0.293 V | 412 mV | 0.0000 V | 1.0800 V | pass |
| ogris_nstvb_inv_x8 | tt | 0.756 V | 0.345 V | 411 mV | 0.0000 V | 1.2000 V | pass |
| ogris_nstvb_inv_x8 | ss | 0.704 V | 0.293 V | 411 mV | 0.0000 V | 1.0800 V | pass |
| ogris_st_buf_x1 | tt | 0.609 V | 0.601 V | 8 mV | 0.0000 V | 1.2000 V | n/a |
| ogris_st_buf_x1 | ss | 0.549 V | 0.539 V | 10 mV | 0.0000 V | 1.0800 V | n/a |
| ogris_st_buf_x2 | tt | 0.607 V | 0.603 V | 4 mV | 0.0000 V | 1.2000 V | n/a |
| ogris_st_buf_x2 | ss | 0.547 V | 0.541 V | 6 mV | 0.0000 V | 1.0800 V | n/a |
| ogris_st_buf_x4 | tt | 0.607 V | 0.603 V | 4 mV | 0.0000 V | 1.2000 V | n/a |
| ogris_st_buf_x4 | ss | 0.547 V | 0.541 V | 6 mV | 0.0000 V | 1.0800 V | n/a |
| ogris_st_buf_x8 | tt | 0.607 V | 0.603 V | 4 mV | 0.0000 V | 1.2000 V | n/a |
| ogris_st_buf_x8 | ss | 0.547 V | 0.541 V | 6 mV | 0.0000 V | 1.0800 V | n/a |
| ogris_st_clkbuf_x1 | tt | 0.609 V | 0.601 V | 8 mV | 0.0000 V | 1.2000 V | n/a |
| ogris_st_clkbuf_x1 | ss | 0.549 V | 0.539 V | 10 mV | 0.0000 V | 1.0800 V | n/a |
| ogris_st_clkbuf_x2 | tt | 0.615 V | 0.611 V | 4 mV | 0.0000 V | 1.2000 V | n/a |
| ogris_st_clkbuf_x2 | ss | 0.555 V | 0.549 V | 6 mV | 0.0000 V | 1.0800 V | n/a |
| ogris_st_clkbuf_x4 | tt | 0.615 V | 0.611 V | 4 mV | 0.0000 V | 1.2000 V | n/a |
| ogris_st_clkbuf_x4 | ss | 0.555 V | 0.549 V | 6 mV | 0.0000 V | 1.0800 V | n/a |
| ogris_st_clkbuf_x8 | tt | 0.615 V | 0.611 V | 4 mV | 0.0000 V | 1.2000 V | n/a |
| ogris_st_clkbuf_x8 | ss | 0.555 V | 0.549 V | 6 mV | 0.0000 V | 1.0800 V | n/a |
| ogris_nstvb_buf_x1 | tt | 0.773 V | 0.581 V | 192 mV | 0.0000 V | 1.2000 V | pass |
| ogris_nstvb_buf_x1 | ss | 0.723 V | 0.521 V | 202 mV | 0.0000 V | 1.0800 V | pass |
| ogris_nstvb_buf_x2 | tt | 0.843 V | 0.581 V | 262 mV | 0.0000 V | 1.2000 V | pass |
| ogris_nstvb_buf_x2 | ss | 0.789 V | 0.521 V | 268 mV | 0.0000 V | 1.0800 V | pass |
| ogris_nstvb_buf_x4 | tt | 0.843 V | 0.581 V | 262 mV | 0.0000 V | 1.2000 V | pass |
| ogris_nstvb_buf_x4 | ss | 0.789 V | 0.521 V | 268 mV | 0.0000 V | 1.0800 V | pass |
| ogris_nstvb_buf_x8 | tt | 0.843 V | 0.581 V | 262 mV | 0.0000 V | 1.2000 V | pass |
| ogris_nstvb_buf_x8 | ss | 0.789 V | 0.521 V | 268 mV | 0.0000 V | 1.0800 V | pass |
| ogris_nstvb_clkbuf_x1 | tt | 0.771 V | 0.537 V | 234 mV | 0.0000 V | 1.2000 V | pass |
| ogris_nstvb_clkbuf_x1 | ss | 0.723 V | 0.481 V | 242 mV | 0.0000 V | 1.0800 V | pass |
| ogris_nstvb_clkbuf_x2 | tt | 0.843 V | 0.537 V | 306 mV | 0.0000 V | 1.2000 V | pass |
| ogris_nstvb_clkbuf_x2 | ss | 0.789 V | 0.481 V | 308 mV | 0.0000 V | 1.0800 V | pass |
| ogris_nstvb_clkbuf_x4 | tt | 0.843 V | 0.537 V | 306 mV | 0.0000 V | 1.2000 V | pass |
| ogris_nstvb_clkbuf_x4 | ss | 0.789 V | 0.481 V | 308 mV | 0.0000 V | 1.0800 V | pass |
| ogris_nstvb_clkbuf_x8 | tt | 0.843 V | 0.537 V | 306 mV | 0.0000 V | 1.2000 V | pass |
| ogris_nstvb_clkbuf_x8 | ss | 0.789 V | 0.481 V | 308 mV | 0.0000 V | 1.0800 V | pass |
