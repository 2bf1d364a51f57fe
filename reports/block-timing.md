# The blocks' timing against their spec (issue 21)

Written by `block/run.py --report reports/block-timing.md` from `build/block/summary.json` and
`build/block_hybrid/summary.json` (`make block`, `make block HYBRID=1`); the spec is `block/spec.toml`.
A figure in parentheses is timed but not signed off at that corner (the spec's `checks`).

## Corners

| corner | Liberty | RC set | R x typ | C x typ | signed off |
|---|---|---|---|---|---|
| typ | typ_1p20V_25C | typ (flow) | 1 | 1 | setup, hold |
| slow | slow_1p08V_125C | wcs_125C (adjust_rc) | 1.353 | 1.1 | setup, hold |
| fast | fast_1p32V_m40C | bcs_m40C (adjust_rc) | 0.77055 | 0.9 | setup, hold |

## Spec per block

| block | clocks (period, waveform) [ns] | uncertainty setup / hold [ns] | derate cell / net (early-late) | IO delay [ns] | input transition [ns] | load [pF] | max transition [ns] / capacitance [pF] / fanout | skew limit [ns] |
|---|---|---|---|---|---|---|---|---|
| ogris_demo | clk 10 (0-4); phi2 10 (5-9) | 0.1 / 0.05 | 0.95-1.05 / 0.95-1.05 | input a[*] 1 on clk; input d 1 on phi2; output y[*] hi lo 1 on clk; output q 1 on phi2 | 0.1 | 0.01 | 1 / 0.3 / 16 | 0.1 |
| ogris_hybrid | clk 10 (0-4); phi2 10 (5-9) | 0.1 / 0.05 | 0.95-1.05 / 0.95-1.05 | input d a[*] 1 on phi2; output q p y[*] 1 on phi2 | 0.1 | 0.01 | 1 / 0.3 / 16 | 0.1 |

## Sign-off timing

| block corner | setup WNS [ns] | worst setup path | hold WNS [ns] | worst hold path | latch setup [ns] | latch hold [ns] | latches borrowing | max slew / cap / fanout violations | clk insertion / skew [ns] | phi2 insertion / skew [ns] |
|---|---|---|---|---|---|---|---|---|---|---|
| ogris_demo typ | 3.3216 | lat[36].genblk1.genblk1.dice.u/Q -> q | 1.0709 | lat[9].cmos.r$_DLATCH_P_/Q -> lat[10].cmos.r$_DLATCH_P_/D | 3.9624 | 1.0709 | 0 | 0 / 0 / 0 | 0.1714-0.1936 / 0.0221 | 0.1700-0.1930 / 0.0230 |
| ogris_demo slow | -3.9679 | a[2] -> y[2] | 1.1457 | lat[9].cmos.r$_DLATCH_P_/Q -> lat[10].cmos.r$_DLATCH_P_/D | 3.2650 | 1.1457 | 0 | 0 / 0 / 0 | 0.2481-0.2799 / 0.0318 | 0.2454-0.2790 / 0.0335 |
| ogris_demo fast | 3.5122 | lat[36].genblk1.genblk1.dice.u/Q -> q | 1.0303 | lat[9].cmos.r$_DLATCH_P_/Q -> lat[10].cmos.r$_DLATCH_P_/D | 3.9451 | 1.0303 | 0 | 0 / 0 / 0 | 0.1239-0.1400 / 0.0161 | 0.1232-0.1398 / 0.0166 |
| ogris_hybrid typ | 1.9626 | lat[4].genblk1.nstvb.u/Q -> p | 1.2912 | lat[15].st.r$_DLATCH_P_/Q -> lat[16].genblk1.nstvb.u/D | 3.7130 | 1.2912 | 0 | 0 / 0 / 0 | 0.2207-0.2473 / 0.0266 | 0.2166-0.2425 / 0.0259 |
| ogris_hybrid slow | 0.3500 | lat[4].genblk1.nstvb.u/Q -> p | 1.4788 | lat[15].st.r$_DLATCH_P_/Q -> lat[16].genblk1.nstvb.u/D | 2.9505 | 1.4788 | 0 | 0 / 0 / 0 | 0.3270-0.3664 / 0.0394 | 0.3198-0.3576 / 0.0378 |
| ogris_hybrid fast | 2.6255 | lat[4].genblk1.nstvb.u/Q -> p | 1.1818 | lat[15].st.r$_DLATCH_P_/Q -> lat[16].genblk1.nstvb.u/D | 3.7745 | 1.1818 | 0 | 0 / 0 / 0 | 0.1571-0.1761 / 0.0189 | 0.1547-0.1733 / 0.0186 |

## Setup slack at each output [ns]

| block output | typ | slow | fast |
|---|---|---|---|
| ogris_demo q | 3.3216 | 2.9998 | 3.5122 |
| ogris_demo y[0] | 7.0067 | 6.5103 | 7.3079 |
| ogris_demo y[1] | 5.9010 | 4.8467 | 6.5620 |
| ogris_demo y[2] | 4.2069 | -3.9679 | 5.6292 |
| ogris_hybrid p | 1.9626 | 0.3500 | 2.6255 |
| ogris_hybrid q | 8.2508 | 7.8866 | 8.4640 |
| ogris_hybrid y[0] | 2.9921 | 2.4910 | 3.2946 |
| ogris_hybrid y[1] | 2.9381 | 2.4051 | 3.2527 |
| ogris_hybrid y[2] | 2.5216 | 1.2522 | 2.9873 |
| ogris_hybrid y[3] | 2.2906 | 0.8761 | 2.8355 |
| ogris_hybrid y[4] | 2.1164 | 0.5957 | 2.7236 |
| ogris_hybrid y[5] | 2.1094 | 0.5856 | 2.7200 |
| ogris_hybrid y[6] | 2.1081 | 0.5892 | 2.7258 |
| ogris_hybrid y[7] | 1.9836 | 0.3640 | 2.6453 |

## Verdict

`ogris_demo` (demonstrator): NOT SIGNED OFF (1): slow WNS setup slack -3.9679 ns, not above 0.0 ns (a[2] -> y[2])

```
block ogris_demo: 91 cells (42 masters + 922 fill), area 5450.46 um2, util 39.34 %, WNS setup/hold typ 3.322/1.071, slow -3.968/1.146, fast 3.512/1.030 ns, max slew/cap/fanout violations typ 0/0/0 slow 0/0/0 fast 0/0/0, 37 latches setup/hold typ 3.962/1.071, slow 3.265/1.146, fast 3.945/1.030 ns, borrowing 0/0/0, CTS 6 ogris_cmos_clkbuf_x8 (dummy loads 1 ogris_cmos_clkbuf_x2 + 1 ogris_cmos_clkbuf_x4) for clk 19 sinks 2-2 levels, phi2 18 sinks 2-2 levels, insertion/skew typ clk 0.171-0.194/0.022 phi2 0.170-0.193/0.023, slow clk 0.248-0.280/0.032 phi2 0.245-0.279/0.034, fast clk 0.124-0.140/0.016 phi2 0.123-0.140/0.017 ns (skew limit 0.1), SDC/STA/RC as the spec, power grid VDD OK VSS OK VDD1 OK, DRC 0, LVS match, wall 193 s (flow 95, DRC 76, LVS 12)
```

`ogris_hybrid` (hybrid): signed off

```
block ogris_hybrid: 161 cells (24 masters + 1832 fill), area 3123.19 um2, util 23.84 %, WNS setup/hold typ 1.963/1.291, slow 0.350/1.479, fast 2.626/1.182 ns, max slew/cap/fanout violations typ 0/0/0 slow 0/0/0 fast 0/0/0, 24 latches setup/hold typ 3.713/1.291, slow 2.951/1.479, fast 3.774/1.182 ns, borrowing 0/0/0, CTS 6 sg13g2_buf_4 (dummy loads none) for clk 12 sinks 2-2 levels, phi2 12 sinks 2-2 levels, insertion/skew typ clk 0.221-0.247/0.027 phi2 0.217-0.242/0.026, slow clk 0.327-0.366/0.039 phi2 0.320-0.358/0.038, fast clk 0.157-0.176/0.019 phi2 0.155-0.173/0.019 ns (skew limit 0.1), SDC/STA/RC as the spec, power grid VDD OK VSS OK VDD1 OK, DRC 0, LVS match, wall 161 s (flow 73, DRC 74, LVS 12)
```
