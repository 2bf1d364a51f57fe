# The blocks' timing against their spec

Run: `python block/run.py`, commit a715ae7, 2026-12-17 (as reports/block.md records it; the commit is dated 2026-12-18 00:00 UTC), corners typ, slow and fast, cores not recorded (an 8-core machine other runs shared); demonstrator `ogris_demo`
Run: `python block/run.py --hybrid`, commit a715ae7, 2026-12-17 (as reports/block.md records it; the commit is dated 2026-12-18 00:00 UTC), corners typ, slow and fast, cores not recorded (an 8-core machine other runs shared); hybrid `ogris_hybrid`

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
| ogris_demo typ | 3.3176 | lat[36].genblk1.genblk1.dice.u/Q -> q | 1.0695 | lat[5].cmos.r$_DLATCH_P_/Q -> lat[6].cmos.r$_DLATCH_P_/D | 3.9617 | 1.0695 | 0 | 0 / 0 / 0 | 0.1705-0.1926 / 0.0220 | 0.1693-0.1915 / 0.0222 |
| ogris_demo slow | -6.6368 | a[2] -> y[2] | 1.1441 | lat[5].cmos.r$_DLATCH_P_/Q -> lat[6].cmos.r$_DLATCH_P_/D | 3.1768 | 1.1441 | 0 | 0 / 0 / 0 | 0.2467-0.2782 / 0.0316 | 0.2449-0.2771 / 0.0321 |
| ogris_demo fast | 3.5095 | lat[36].genblk1.genblk1.dice.u/Q -> q | 1.0294 | lat[5].cmos.r$_DLATCH_P_/Q -> lat[6].cmos.r$_DLATCH_P_/D | 3.9449 | 1.0294 | 0 | 0 / 0 / 0 | 0.1233-0.1395 / 0.0161 | 0.1226-0.1385 / 0.0160 |
| ogris_hybrid typ | 1.8454 | lat[4].genblk1.nstvb.u/Q -> y[7] | 1.3284 | lat[21].st.r$_DLATCH_P_/Q -> lat[22].genblk1.nstvb.u/D | 3.7089 | 1.3284 | 0 | 0 / 0 / 0 | 0.2178-0.2471 / 0.0293 | 0.2173-0.2428 / 0.0255 |
| ogris_hybrid slow | 0.0949 | lat[4].genblk1.nstvb.u/Q -> y[7] | 1.5294 | lat[21].st.r$_DLATCH_P_/Q -> lat[22].genblk1.nstvb.u/D | 2.8444 | 1.5294 | 0 | 0 / 0 / 0 | 0.3218-0.3657 / 0.0439 | 0.3207-0.3583 / 0.0376 |
| ogris_hybrid fast | 2.5583 | lat[4].genblk1.nstvb.u/Q -> y[7] | 1.2065 | lat[21].st.r$_DLATCH_P_/Q -> lat[22].genblk1.nstvb.u/D | 3.7722 | 1.2065 | 0 | 0 / 0 / 0 | 0.1555-0.1761 / 0.0206 | 0.1552-0.1735 / 0.0183 |

## Setup slack at each output [ns]

| block output | typ | slow | fast |
|---|---|---|---|
| ogris_demo q | 3.3176 | 2.9932 | 3.5095 |
| ogris_demo y[0] | 7.0261 | 6.5465 | 7.3194 |
| ogris_demo y[1] | 5.9160 | 4.8731 | 6.5703 |
| ogris_demo y[2] | 3.7501 | -6.6368 | 5.4222 |
| ogris_hybrid p | 1.9136 | 0.2387 | 2.5881 |
| ogris_hybrid q | 8.2483 | 7.8826 | 8.4624 |
| ogris_hybrid y[0] | 2.9536 | 2.4267 | 3.2697 |
| ogris_hybrid y[1] | 2.8902 | 2.3221 | 3.2221 |
| ogris_hybrid y[2] | 2.4547 | 1.1073 | 2.9444 |
| ogris_hybrid y[3] | 2.2260 | 0.7437 | 2.7969 |
| ogris_hybrid y[4] | 2.0764 | 0.5049 | 2.6984 |
| ogris_hybrid y[5] | 2.0321 | 0.4146 | 2.6746 |
| ogris_hybrid y[6] | 2.0499 | 0.4433 | 2.6808 |
| ogris_hybrid y[7] | 1.8454 | 0.0949 | 2.5583 |

## Verdict

`ogris_demo` (demonstrator): NOT SIGNED OFF (1): slow WNS setup slack -6.6368 ns, not above 0.0 ns (a[2] -> y[2])

```
block ogris_demo: 91 cells (42 masters + 779 fill + 46 end caps), area 6575.39 um2, util 47.46 %, WNS setup/hold typ 3.318/1.069, slow -6.637/1.144, fast 3.510/1.029 ns, max slew/cap/fanout violations typ 0/0/0 slow 0/0/0 fast 0/0/0, 37 latches setup/hold typ 3.962/1.069, slow 3.177/1.144, fast 3.945/1.029 ns, borrowing 0/0/0, CTS 6 ogris_cmos_clkbuf_x8 (dummy loads 2 ogris_cmos_clkbuf_x2) for clk 19 sinks 2-2 levels, phi2 18 sinks 2-2 levels, insertion/skew typ clk 0.171-0.193/0.022 phi2 0.169-0.192/0.022, slow clk 0.247-0.278/0.032 phi2 0.245-0.277/0.032, fast clk 0.123-0.140/0.016 phi2 0.123-0.139/0.016 ns (skew limit 0.1), SDC/STA/RC as the spec, power grid VDD OK VSS OK VDD1 OK, DRC 0, LVS match, rings 0 open, 0 uncontacted, 0 out of reach, wall 359 s (flow 185, DRC 103, LVS 13, rings 1)
```

`ogris_hybrid` (hybrid): signed off

```
block ogris_hybrid: 161 cells (24 masters + 1768 fill + 24 end caps), area 3594.93 um2, util 27.44 %, WNS setup/hold typ 1.845/1.328, slow 0.095/1.529, fast 2.558/1.206 ns, max slew/cap/fanout violations typ 0/0/0 slow 0/0/0 fast 0/0/0, 24 latches setup/hold typ 3.709/1.328, slow 2.844/1.529, fast 3.772/1.206 ns, borrowing 0/0/0, CTS 6 sg13g2_buf_4 (dummy loads none) for clk 12 sinks 2-2 levels, phi2 12 sinks 2-2 levels, insertion/skew typ clk 0.218-0.247/0.029 phi2 0.217-0.243/0.025, slow clk 0.322-0.366/0.044 phi2 0.321-0.358/0.038, fast clk 0.155-0.176/0.021 phi2 0.155-0.173/0.018 ns (skew limit 0.1), SDC/STA/RC as the spec, power grid VDD OK VSS OK VDD1 OK, DRC 0, LVS match, rings 0 open, 0 uncontacted, 0 out of reach, wall 208 s (flow 97, DRC 89, LVS 17, rings 2)
```
