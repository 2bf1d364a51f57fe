# ogris_dice_lat_x1

Beyond the document: a latch on the dual interlocked storage cell (DICE; T. Calin, M. Nicolaidis,
R. Velazco, "Upset hardened memory design for submicron CMOS technology", IEEE Transactions on
Nuclear Science, 1996), with the same pins as the other OGRIS latches: D, GATE, Q, VDD, VSS;
transparent while GATE = 1, holding while GATE = 0. 24 devices.

- Storage: four nodes `x1`..`x4`; node i is pulled up by MSPi (gate x(i-1)) and pulled down by MSNi
  (gate x(i+1)), 420/420 nm. Stored: x1 = x3 = D, x2 = x4 = not D. A strike on one
  node is restored by the other three; the weakness is charge collected by two nodes of the same value.
- Write: four transmission gates (MTWi, 740/1000 nm, on while GATE = 1) write x1, x3 from D
  and x2, x4 from `db` = not D (MDN/MDP, 740/1120 nm).
- Clock: `clkb` = not GATE, `clk` = not clkb, as in the other latches. Output: Q = not x2 (MI3N/MI3P,
  740/1120 nm), so the load never sits on a storage node.

## Layout: same-value nodes apart
The row holds one part per node (pad, write gate, pad, storage pair): x1 and x2 on the left, the
clock, data and output inverters in the middle, x3 and x4 on the right, so each same-value pair is
separated by the middle and one other node's part. Edge-to-edge distance between the nearest
diffusions of the two nodes of a pair (generated layout, `ogris.layout.latch.pair_distance`):
- x1 / x3: 9.90 um
- x2 / x4: 9.90 um

## Measured (extracted layout, klayout-pex 2.5D, ngspice, 2026-12-16)
The figures below were measured before the GATE pin gained its Metal1 escape (the routed block's
DRT-0073); re-characterised after it, the typ Liberty of this cell moved by 0.42 % at most (median 0.013 %).
- Function against the Verilog model (16-step walk, ogris/sim/latch.py): match at tt and ss; with D and
  GATE swapped in the netlist 8 of 16 steps read wrong (the planted fault fails, as it must).
- tt (mos_tt, 1.20 V, 25 C; 60 ps input slew, Q loaded by 4 extracted sg13g2_inv_1): D->Q 193 / 201 ps
  (rise / fall), GATE->Q 252 / 298 ps, setup 30 ps, hold 53 ps, minimum GATE pulse 122 ps, dynamic
  power 8.74 uW (GATE at 100 MHz, Q toggling once a period), mean leakage 422 pW; area 94.35 um2.
- ss (mos_ss, 1.08 V, 125 C, same conditions): D->Q 294 / 307 ps, GATE->Q 385 / 459 ps, setup 50 ps,
  hold 75 ps, minimum GATE pulse 178 ps, 6.93 uW, 2.65 nW.
- Single-node strikes at tt (eq. 1, tr 1 ps, tf 50 ps, hold with D opposite, both stored states):
  x1..x4, db and Q do not flip the cell below 500 fC (the largest charge tried); the worst node is
  the internal clock `clkb` (34.0 fC, Q=1; `clk` 41.0 fC): a strike there opens the write gates in
  hold. Two-node (same-value pair) strikes are not simulated yet.

## Net names (for the charge study)
`x1`, `x2`, `x3`, `x4`, `db`, `clk`, `clkb`, `Q`. In hold (GATE = 0) with Q = 1: x1 = x3 = 1, x2 = x4 = 0.

| device | type | D | G | S | B | W/finger | ng |
|---|---|---|---|---|---|---|---|
| MCKN0 | sg13_lv_nmos | clkb | GATE | VSS | VSS | 740 nm | 1 |
| MCKP0 | sg13_lv_pmos | clkb | GATE | VDD | VDD | 840 nm | 1 |
| MCKN1 | sg13_lv_nmos | clk | clkb | VSS | VSS | 740 nm | 1 |
| MCKP1 | sg13_lv_pmos | clk | clkb | VDD | VDD | 840 nm | 1 |
| MDN | sg13_lv_nmos | db | D | VSS | VSS | 740 nm | 1 |
| MDP | sg13_lv_pmos | db | D | VDD | VDD | 1120 nm | 1 |
| MTW1N | sg13_lv_nmos | x1 | clk | D | VSS | 740 nm | 1 |
| MTW1P | sg13_lv_pmos | x1 | clkb | D | VDD | 1000 nm | 1 |
| MSN1 | sg13_lv_nmos | x1 | x2 | VSS | VSS | 420 nm | 1 |
| MSP1 | sg13_lv_pmos | x1 | x4 | VDD | VDD | 420 nm | 1 |
| MTW2N | sg13_lv_nmos | x2 | clk | db | VSS | 740 nm | 1 |
| MTW2P | sg13_lv_pmos | x2 | clkb | db | VDD | 1000 nm | 1 |
| MSN2 | sg13_lv_nmos | x2 | x3 | VSS | VSS | 420 nm | 1 |
| MSP2 | sg13_lv_pmos | x2 | x1 | VDD | VDD | 420 nm | 1 |
| MTW3N | sg13_lv_nmos | x3 | clk | D | VSS | 740 nm | 1 |
| MTW3P | sg13_lv_pmos | x3 | clkb | D | VDD | 1000 nm | 1 |
| MSN3 | sg13_lv_nmos | x3 | x4 | VSS | VSS | 420 nm | 1 |
| MSP3 | sg13_lv_pmos | x3 | x2 | VDD | VDD | 420 nm | 1 |
| MTW4N | sg13_lv_nmos | x4 | clk | db | VSS | 740 nm | 1 |
| MTW4P | sg13_lv_pmos | x4 | clkb | db | VDD | 1000 nm | 1 |
| MSN4 | sg13_lv_nmos | x4 | x1 | VSS | VSS | 420 nm | 1 |
| MSP4 | sg13_lv_pmos | x4 | x3 | VDD | VDD | 420 nm | 1 |
| MI3N | sg13_lv_nmos | Q | x2 | VSS | VSS | 740 nm | 1 |
| MI3P | sg13_lv_pmos | Q | x2 | VDD | VDD | 1120 nm | 1 |
