# Sizing of the hardened inverters

Run: `python bench/size_inv.py -j 2 --drives 1,2,4,8 --report reports/sizing-inv.md --note '...'`, commit 6a89aaf + the changes committed as 845851b, 2026-12-16, corners tt and ss, 2 worker processes on an 8-core machine

Question: the smallest area at which worst-node Qcrit(CMOS) < Qcrit(ST) < Qcrit(NST-VB) holds at tt (mos_tt, 1.20 V, 25 C) and ss (mos_ss, 1.08 V, 125 C), each step by at least 5%. Every candidate is a generated layout, extracted with klayout-pex 2.5D, struck on every node and stored state (eq. 1 pulse tr 1 ps / tf 50 ps, flip = Y crosses VDD/2 with one ogris_cmos_inv_x1 receiver, NST-VB at its corner's VDD1). Area = prBoundary. What was searched: see the docstring of `bench/size_inv.py` (60 candidates; 6.5 s for the run that wrote this report on 2 processes, which reused the extractions, benches and strikes cached in build/sizing by earlier runs; the study run that filled that cache took 3911 s wall on 2 processes on a shared 8-core machine (delay/power/leakage 1306 s, then strikes x1 343 s, x2 503 s, x4 894 s, x8 835 s; every NST-VB candidate re-extracted after main moved the VDD1 bar clear of the rails, every candidate re-struck; the 19 ST candidates' extractions and delay/power came from the cache of four earlier runs, which took 4470 s on 3 processes)). ![plot](sizing-inv.png)

| drive | CMOS area / Qcrit tt / ss | chosen ST (area, ratio, tt / ss) | chosen NST-VB (area, ratio, tt / ss) | ordering | NST-VB with the largest Qcrit within the area cap |
|---|---|---|---|---|---|
| x1 | 7.26 um2, 17.44 / 11.58 fC | `sz_st_x1_s2_n620_p940_f1` 24.19 um2, 3.33x, 18.71 / 12.94 fC | `sz_nstvb_x1_n4_b1_u900_f300` 55.64 um2, 7.67x, 21.13 / 16.56 fC | holds only at 7.7x: NOT within 6x CMOS area | `sz_nstvb_x1_n2_b2_u900_f900` 43.55 um2, 6.00x, 18.41 / 13.85 fC |
| x2 | 9.68 um2, 30.46 / 19.75 fC | `sz_st_x2_s4_n620_p940_f1` 36.29 um2, 3.75x, 33.21 / 22.67 fC | `sz_nstvb_x2_n6_b3_u900_f900` 77.41 um2, 8.00x, 39.82 / 30.54 fC | holds only at 8.0x: NOT within 6x CMOS area | `sz_nstvb_x2_n4_b2_u900_f900` 58.06 um2, 6.00x, 27.70 / 21.25 fC |
| x4 | 14.52 um2, 57.08 / 36.71 fC | `sz_st_x4_s8_n620_p940_f2` 60.48 um2, 4.17x, 62.92 / 42.72 fC | `sz_nstvb_x4_n12_b6_u900_f900` 147.57 um2, 10.17x, 76.06 / 58.33 fC | holds only at 10.2x: NOT within 6x CMOS area | `sz_nstvb_x1_n4_b2_u900_f300` 58.06 um2, 4.00x, 25.68 / 19.59 fC |
| x8 | 24.19 um2, 109.91 / 70.50 fC | `sz_st_x8_s16_n620_p940_f4` 111.28 um2, 4.60x, 122.16 / 82.72 fC | `sz_nstvb_x8_n24_b12_u900_f300` 285.47 um2, 11.80x, 135.76 / 103.84 fC | holds only at 11.8x: NOT within 6x CMOS area | `sz_nstvb_x2_n8_b4_u900_f300` 101.61 um2, 4.20x, 47.74 / 36.42 fC |

**Answer.** The smallest ST 5 % above CMOS at tt and ss is, at every drive, the 2d stack of the narrowest width searched that still clears CMOS (the row height is fixed, so per-finger width costs no area and the narrower stack leaves NST-VB the lower bar); a d stack falls short even at the row's widest 1000/1220 nm with 1000 nm feedback devices (x1 ST 3.33x, x2 ST 3.75x, x4 ST 4.17x, x8 ST 4.60x the CMOS area). Widening the NST-VB's T-row pull-up MN1/MN2 from 300 to 900 nm costs no area and raises its worst-node Qcrit (the output held high, A=0, at every candidate) 1.6-1.7x and cuts the x1 output rise slew from 618 to 207 ps (tt, 20-80 %, fan-out 4); a 900 nm feedback MN5 adds 6-11 %, more booster fingers 20-45 % at 4 and 8 core fingers (at the cost of a wider island). Still, the NST-VB needs about twice the columns of the ST per finger (two NMOS stacks in each of its two rows) beside a VDD1 island that keeps 2.04 um from both cell edges (about 6 um of width before any core finger), so the ordering CMOS < ST < NST-VB with 5 % steps does NOT hold within 6x the CMOS area at any drive: the smallest sizings that keep it are x1 7.7x (`sz_nstvb_x1_n4_b1_u900_f300`, 21.1 / 16.6 fC against ST 18.7 / 12.9 fC); x2 8.0x (`sz_nstvb_x2_n6_b3_u900_f900`, 39.8 / 30.5 fC against ST 33.2 / 22.7 fC); x4 10.2x (`sz_nstvb_x4_n12_b6_u900_f900`, 76.1 / 58.3 fC against ST 62.9 / 42.7 fC); x8 11.8x (`sz_nstvb_x8_n24_b12_u900_f300`, 135.8 / 103.8 fC against ST 122.2 / 82.7 fC).


Frontier: every candidate (area, worst-node Qcrit at tt and ss, worst node and state at tt).

Delay, dynamic power and leakage at tt (1.20 V, 25 C; 60 ps input slew, fan-out 4 of the extracted sg13g2_inv_<drive>, 100 MHz; delay = mean of rise and fall, power and leakage of VDD and VDD1 together; `ogris.sim.bench.measure`).

| candidate | devices (name w/finger nm x fingers) | area [um2] | x CMOS | Qcrit tt [fC] | Qcrit ss [fC] | worst (tt) | delay [ps] | P dyn [uW] | leakage [pW] |
|---|---|---|---|---|---|---|---|---|---|
| sz_nstvb_x1_n1_b1 | MN1 300x1 MN3 300x1 MN5 300x1 MN7 600x1 | 31.45 | 4.33 | 6.32 | 4.78 | out, A=0 | 196.7 | 6.7 | 112.4 |
| sz_nstvb_x1_n1_b1_u300_f900 | MN1 300x1 MN3 300x1 MN5 900x1 MN7 600x1 | 31.45 | 4.33 | 6.72 | 5.14 | out, A=0 | 211.8 | 7.0 | 121.9 |
| sz_nstvb_x1_n1_b1_u500_f300 | MN1 500x1 MN3 300x1 MN5 300x1 MN7 600x1 | 31.45 | 4.33 | 7.84 | 5.90 | out, A=0 | 174.5 | 6.9 | 115.2 |
| sz_nstvb_x1_n1_b1_u900_f300 | MN1 900x1 MN3 300x1 MN5 300x1 MN7 600x1 | 31.45 | 4.33 | 10.37 | 7.78 | out, A=0 | 159.6 | 7.2 | 121.9 |
| sz_nstvb_x1_n2_b1 | MN1 300x2 MN3 300x2 MN5 300x2 MN7 600x1 | 33.87 | 4.67 | 9.20 | 6.93 | out, A=0 | 138.6 | 7.4 | 124.7 |
| sz_nstvb_x1_n2_b1_u900_f300 | MN1 900x2 MN3 300x2 MN5 300x2 MN7 600x1 | 33.87 | 4.67 | 14.58 | 11.12 | out, A=0 | 127.3 | 8.4 | 143.6 |
| sz_nstvb_x1_n2_b1_u900_f900 | MN1 900x2 MN3 300x2 MN5 900x2 MN7 600x1 | 33.87 | 4.67 | 15.56 | 11.93 | out, A=0 | 132.3 | 8.8 | 162.7 |
| sz_nstvb_x1_n2_b2_u900_f300 | MN1 900x2 MN3 300x2 MN5 300x2 MN7 600x2 | 43.55 | 6.00 | 17.44 | 13.05 | out, A=0 | 115.0 | 11.1 | 243.7 |
| sz_nstvb_x1_n2_b2_u900_f900 | MN1 900x2 MN3 300x2 MN5 900x2 MN7 600x2 | 43.55 | 6.00 | 18.41 | 13.85 | out, A=0 | 121.1 | 11.4 | 262.8 |
| sz_nstvb_x1_n3_b1_u900_f300 | MN1 900x3 MN3 300x3 MN5 300x3 MN7 600x1 | 55.64 | 7.67 | 18.11 | 14.04 | out, A=0 | 128.0 | 10.0 | 165.4 |
| sz_nstvb_x1_n3_b1_u900_f900 | MN1 900x3 MN3 300x3 MN5 900x3 MN7 600x1 | 55.64 | 7.67 | 19.59 | 15.23 | out, A=0 | 132.0 | 10.5 | 194.0 |
| sz_nstvb_x1_n4_b1_u900_f300 | MN1 900x4 MN3 300x4 MN5 300x4 MN7 600x1 | 55.64 | 7.67 | 21.13 | 16.56 | out, A=0 | 132.0 | 11.5 | 187.2 |
| sz_nstvb_x1_n4_b2_u900_f300 | MN1 900x4 MN3 300x4 MN5 300x4 MN7 600x2 | 58.06 | 8.00 | 25.68 | 19.59 | out, A=0 | 108.2 | 13.7 | 287.3 |
| sz_st_x1_s1_n1000_p1220_f1 | MP1 1220x1 MN3 1000x1 MN5 300x1 MP6 300x1 | 19.35 | 2.67 | 13.89 | 9.82 | out, A=0 | 122.5 | 4.1 | 70.8 |
| sz_st_x1_s1_n1000_p1220_f1_w1000 | MP1 1220x1 MN3 1000x1 MN5 1000x1 MP6 1000x1 | 19.35 | 2.67 | 14.90 | 10.65 | out, A=0 | 140.8 | 5.1 | 100.6 |
| sz_st_x1_s2_n620_p940_f1 | MP1 940x2 MN3 620x2 MN5 300x1 MP6 300x1 | 24.19 | 3.33 | 18.71 | 12.94 | out, A=0 | 103.0 | 4.4 | 97.9 |
| sz_st_x1_s2_n740_p1120_f1 | MP1 1120x2 MN3 740x2 MN5 300x1 MP6 300x1 | 24.19 | 3.33 | 21.36 | 14.70 | out, A=0 | 94.2 | 4.6 | 114.2 |
| sz_st_x1_s2_n740_p1120_f1_w600 | MP1 1120x2 MN3 740x2 MN5 600x1 MP6 600x1 | 24.19 | 3.33 | 21.83 | 15.11 | out, A=0 | 98.8 | 5.0 | 128.5 |
| sz_nstvb_x1_n2_b1 | MN1 300x2 MN3 300x2 MN5 300x2 MN7 600x1 | 33.87 | 3.50 | 9.20 | 6.93 | out, A=0 | 138.6 | 7.4 | 124.7 |
| sz_nstvb_x2_n2_b1_u300_f900 | MN1 300x2 MN3 300x2 MN5 900x2 MN7 600x1 | 33.87 | 3.50 | 10.04 | 7.63 | out, A=0 | 209.2 | 10.4 | 143.7 |
| sz_nstvb_x2_n2_b1_u500_f300 | MN1 500x2 MN3 300x2 MN5 300x2 MN7 600x1 | 33.87 | 3.50 | 11.31 | 8.53 | out, A=0 | 175.9 | 10.2 | 130.3 |
| sz_nstvb_x1_n2_b1_u900_f300 | MN1 900x2 MN3 300x2 MN5 300x2 MN7 600x1 | 33.87 | 3.50 | 14.58 | 11.12 | out, A=0 | 127.3 | 8.4 | 143.6 |
| sz_nstvb_x2_n2_b2 | MN1 300x2 MN3 300x2 MN5 300x2 MN7 600x2 | 43.55 | 4.50 | 9.93 | 7.43 | out, A=0 | 192.6 | 12.6 | 224.7 |
| sz_nstvb_x2_n4_b2 | MN1 300x4 MN3 300x4 MN5 300x4 MN7 600x2 | 58.06 | 6.00 | 15.65 | 11.71 | out, A=0 | 134.9 | 14.2 | 249.3 |
| sz_nstvb_x1_n4_b2_u900_f300 | MN1 900x4 MN3 300x4 MN5 300x4 MN7 600x2 | 58.06 | 6.00 | 25.68 | 19.59 | out, A=0 | 108.2 | 13.7 | 287.3 |
| sz_nstvb_x2_n4_b2_u900_f900 | MN1 900x4 MN3 300x4 MN5 900x4 MN7 600x2 | 58.06 | 6.00 | 27.70 | 21.25 | out, A=0 | 128.5 | 16.9 | 325.4 |
| sz_nstvb_x2_n6_b1_u900_f300 | MN1 900x6 MN3 300x6 MN5 300x6 MN7 600x1 | 72.58 | 7.50 | 27.18 | 21.65 | out, A=0 | 159.0 | 17.6 | 230.8 |
| sz_nstvb_x2_n4_b4_u900_f900 | MN1 900x4 MN3 300x4 MN5 900x4 MN7 600x4 | 77.41 | 8.00 | 33.39 | 25.06 | out, A=0 | 118.3 | 22.5 | 525.6 |
| sz_nstvb_x2_n6_b3_u900_f300 | MN1 900x6 MN3 300x6 MN5 300x6 MN7 600x3 | 77.41 | 8.00 | 36.71 | 28.00 | out, A=0 | 113.0 | 21.8 | 430.9 |
| sz_nstvb_x2_n6_b3_u900_f900 | MN1 900x6 MN3 300x6 MN5 900x6 MN7 600x3 | 77.41 | 8.00 | 39.82 | 30.54 | out, A=0 | 116.8 | 22.7 | 488.2 |
| sz_nstvb_x2_n8_b1_u900_f300 | MN1 900x8 MN3 300x8 MN5 300x8 MN7 600x1 | 96.77 | 10.00 | 32.86 | 26.53 | out, A=0 | 172.1 | 21.5 | 274.4 |
| sz_nstvb_x2_n8_b4_u900_f300 | MN1 900x8 MN3 300x8 MN5 300x8 MN7 600x4 | 101.61 | 10.50 | 47.74 | 36.42 | out, A=0 | 107.0 | 27.1 | 574.6 |
| sz_st_x2_s2_n1000_p1220_f1 | MP1 1220x2 MN3 1000x2 MN5 300x1 MP6 300x1 | 24.19 | 2.50 | 23.11 | 15.90 | out, A=0 | 113.5 | 7.3 | 129.1 |
| sz_st_x2_s2_n1000_p1220_f1_w1000 | MP1 1220x2 MN3 1000x2 MN5 1000x1 MP6 1000x1 | 24.19 | 2.50 | 24.20 | 16.83 | out, A=0 | 123.2 | 8.4 | 160.3 |
| sz_st_x2_s4_n620_p940_f1 | MP1 940x4 MN3 620x4 MN5 300x1 MP6 300x1 | 36.29 | 3.75 | 33.21 | 22.67 | out, A=0 | 97.6 | 8.0 | 182.8 |
| sz_st_x2_s4_n740_p1120_f1 | MP1 1120x4 MN3 740x4 MN5 300x1 MP6 300x1 | 36.29 | 3.75 | 38.44 | 26.17 | out, A=0 | 89.8 | 8.4 | 214.9 |
| sz_st_x2_s4_n740_p1120_f1_w600 | MP1 1120x4 MN3 740x4 MN5 600x1 MP6 600x1 | 36.29 | 3.75 | 38.97 | 26.53 | out, A=0 | 92.2 | 8.9 | 230.7 |
| sz_nstvb_x2_n4_b2 | MN1 300x4 MN3 300x4 MN5 300x4 MN7 600x2 | 58.06 | 4.00 | 15.65 | 11.71 | out, A=0 | 134.9 | 14.2 | 249.3 |
| sz_nstvb_x4_n4_b2_u300_f900 | MN1 300x4 MN3 300x4 MN5 900x4 MN7 600x2 | 58.06 | 4.00 | 17.39 | 13.16 | out, A=0 | 205.9 | 20.3 | 287.5 |
| sz_nstvb_x4_n4_b2_u500_f300 | MN1 500x4 MN3 300x4 MN5 300x4 MN7 600x2 | 58.06 | 4.00 | 19.54 | 14.70 | out, A=0 | 172.7 | 19.9 | 260.6 |
| sz_nstvb_x1_n4_b2_u900_f300 | MN1 900x4 MN3 300x4 MN5 300x4 MN7 600x2 | 58.06 | 4.00 | 25.68 | 19.59 | out, A=0 | 108.2 | 13.7 | 287.3 |
| sz_nstvb_x4_n4_b4 | MN1 300x4 MN3 300x4 MN5 300x4 MN7 600x4 | 77.41 | 5.33 | 17.11 | 12.74 | out, A=0 | 190.3 | 24.9 | 449.4 |
| sz_nstvb_x4_n8_b4 | MN1 300x8 MN3 300x8 MN5 300x8 MN7 600x4 | 101.61 | 7.00 | 28.31 | 21.19 | out, A=0 | 133.6 | 28.3 | 498.7 |
| sz_nstvb_x2_n8_b4_u900_f300 | MN1 900x8 MN3 300x8 MN5 300x8 MN7 600x4 | 101.61 | 7.00 | 47.74 | 36.42 | out, A=0 | 107.0 | 27.1 | 574.6 |
| sz_nstvb_x4_n8_b4_u900_f900 | MN1 900x8 MN3 300x8 MN5 900x8 MN7 600x4 | 101.61 | 7.00 | 51.92 | 39.82 | out, A=0 | 127.2 | 33.5 | 650.9 |
| sz_nstvb_x4_n12_b2_u900_f300 | MN1 900x12 MN3 300x12 MN5 300x12 MN7 600x2 | 137.89 | 9.50 | 51.08 | 40.80 | out, A=0 | 156.4 | 34.7 | 461.6 |
| sz_nstvb_x4_n8_b8_u900_f900 | MN1 900x8 MN3 300x8 MN5 900x8 MN7 600x8 | 145.15 | 10.00 | 63.27 | 47.48 | out, A=0 | 117.2 | 44.7 | 1051.1 |
| sz_nstvb_x4_n12_b6_u900_f300 | MN1 900x12 MN3 300x12 MN5 300x12 MN7 600x6 | 147.57 | 10.17 | 69.74 | 53.20 | out, A=0 | 111.4 | 42.9 | 861.9 |
| sz_nstvb_x4_n12_b6_u900_f900 | MN1 900x12 MN3 300x12 MN5 900x12 MN7 600x6 | 147.57 | 10.17 | 76.06 | 58.33 | out, A=0 | 115.3 | 44.6 | 976.3 |
| sz_nstvb_x4_n16_b2_u900_f300 | MN1 900x16 MN3 300x16 MN5 300x16 MN7 600x2 | 179.02 | 12.33 | 62.58 | 50.53 | out, A=0 | 170.1 | 42.4 | 548.8 |
| sz_nstvb_x4_n16_b8_u900_f300 | MN1 900x16 MN3 300x16 MN5 300x16 MN7 600x8 | 193.54 | 13.33 | 91.68 | 70.12 | out, A=0 | 106.3 | 53.8 | 1149.2 |
| sz_st_x4_s4_n1000_p1220_f2 | MP1 1220x4 MN3 1000x4 MN5 300x2 MP6 300x2 | 41.13 | 2.83 | 42.84 | 29.32 | out, A=0 | 112.6 | 14.5 | 258.3 |
| sz_st_x4_s4_n1000_p1220_f2_w1000 | MP1 1220x4 MN3 1000x4 MN5 1000x2 MP6 1000x2 | 41.13 | 2.83 | 45.22 | 31.29 | out, A=0 | 122.3 | 16.8 | 320.6 |
| sz_st_x4_s8_n620_p940_f2 | MP1 940x8 MN3 620x8 MN5 300x2 MP6 300x2 | 60.48 | 4.17 | 62.92 | 42.72 | out, A=0 | 96.8 | 15.9 | 365.5 |
| sz_st_x4_s8_n740_p1120_f2 | MP1 1120x8 MN3 740x8 MN5 300x2 MP6 300x2 | 60.48 | 4.17 | 73.43 | 49.72 | out, A=0 | 89.2 | 16.8 | 429.9 |
| sz_st_x4_s8_n740_p1120_f2_w600 | MP1 1120x8 MN3 740x8 MN5 600x2 MP6 600x2 | 60.48 | 4.17 | 74.43 | 50.53 | out, A=0 | 91.6 | 17.7 | 461.3 |
| sz_nstvb_x4_n8_b4 | MN1 300x8 MN3 300x8 MN5 300x8 MN7 600x4 | 101.61 | 4.20 | 28.31 | 21.19 | out, A=0 | 133.6 | 28.3 | 498.7 |
| sz_nstvb_x8_n8_b4_u300_f900 | MN1 300x8 MN3 300x8 MN5 900x8 MN7 600x4 | 101.61 | 4.20 | 31.89 | 24.13 | out, A=0 | 203.7 | 40.1 | 574.9 |
| sz_nstvb_x8_n8_b4_u500_f300 | MN1 500x8 MN3 300x8 MN5 300x8 MN7 600x4 | 101.61 | 4.20 | 35.83 | 26.96 | out, A=0 | 170.9 | 39.3 | 521.2 |
| sz_nstvb_x2_n8_b4_u900_f300 | MN1 900x8 MN3 300x8 MN5 300x8 MN7 600x4 | 101.61 | 4.20 | 47.74 | 36.42 | out, A=0 | 107.0 | 27.1 | 574.6 |
| sz_nstvb_x4_n16_b8_u900_f300 | MN1 900x16 MN3 300x16 MN5 300x16 MN7 600x8 | 193.54 | 8.00 | 91.68 | 70.12 | out, A=0 | 106.3 | 53.8 | 1149.2 |
| sz_nstvb_x8_n16_b8_u900_f900 | MN1 900x16 MN3 300x16 MN5 900x16 MN7 600x8 | 193.54 | 8.00 | 100.25 | 76.88 | out, A=0 | 126.4 | 66.4 | 1301.7 |
| sz_nstvb_x8_n24_b12_u900_f300 | MN1 900x24 MN3 300x24 MN5 300x24 MN7 600x12 | 285.47 | 11.80 | 135.76 | 103.84 | out, A=0 | 111.0 | 85.5 | 1723.8 |
| sz_nstvb_x8_n32_b16_u900_f300 | MN1 900x32 MN3 300x32 MN5 300x32 MN7 600x16 | 379.81 | 15.70 | 179.92 | 137.24 | out, A=0 | 105.9 | 107.0 | 2298.4 |
| sz_st_x8_s8_n1000_p1220_f4 | MP1 1220x8 MN3 1000x8 MN5 300x4 MP6 300x4 | 70.16 | 2.90 | 82.27 | 56.01 | out, A=0 | 111.8 | 28.7 | 516.6 |
| sz_st_x8_s8_n1000_p1220_f4_w1000 | MP1 1220x8 MN3 1000x8 MN5 1000x4 MP6 1000x4 | 70.16 | 2.90 | 87.08 | 59.93 | out, A=0 | 121.4 | 33.2 | 641.1 |
| sz_st_x8_s16_n620_p940_f4 | MP1 940x16 MN3 620x16 MN5 300x4 MP6 300x4 | 111.28 | 4.60 | 122.16 | 82.72 | out, A=0 | 96.3 | 31.5 | 731.1 |
| sz_st_x8_s16_n740_p1120_f4 | MP1 1120x16 MN3 740x16 MN5 300x4 MP6 300x4 | 111.28 | 4.60 | 142.93 | 96.52 | out, A=0 | 88.6 | 33.2 | 859.8 |
| sz_st_x8_s16_n740_p1120_f4_w600 | MP1 1120x16 MN3 740x16 MN5 600x4 MP6 600x4 | 111.28 | 4.60 | 145.27 | 98.37 | out, A=0 | 91.1 | 35.1 | 922.7 |
