# `make block`: the OGRIS demonstrator, placed and routed (NOT SIGNED OFF at slow: a listed setup miss)

Run: `python block/run.py`, commit a715ae7, 2026-12-17 (as the section 'Guard rings' records it; the commit is dated 2026-12-18 00:00 UTC), corners typ, slow and fast, cores not recorded (an 8-core machine other runs shared); demonstrator `ogris_demo`
Run: `python block/run.py --hybrid`, commit a715ae7, 2026-12-17 (as the section 'Guard rings' records it; the commit is dated 2026-12-18 00:00 UTC), corners typ, slow and fast, cores not recorded (an 8-core machine other runs shared); hybrid `ogris_hybrid`

Those two runs made the figures of the section 'Guard rings' and of reports/block-timing.md; every other section names the run of its own figures. The demonstrator is timed at typ, slow and fast: it is DRC and LVS clean and meets timing at typ and fast; at slow its NST-VB cell chain misses setup, WNS -6.637 ns (a test structure, not a design sized for 100 MHz; `ogris goals` lists the miss as `block_demo_setup`), so `make block` prints NOT SIGNED OFF and exits 1. The hybrid block signs off.

`make block` (`block/run.py`): cells (`ogris build`, skipped when a clean build of the current
sources is on record) → merged library LEF (`build/block/lib/ogris_merged.lef`, site + `lib/lef`)
→ OpenROAD-flow-scripts (`$FLOW_HOME`, platform `block/platform` through `PLATFORM_DIR`, kit tech
LEF read unchanged from `$PDK_ROOT`; every output under `build/block/orfs`) → `check_power_grid`
VDD/VSS/VDD1 and `write_cdl` → kit DRC (`run_drc.py --no_density`, main + maximal decks, nothing
disabled) and kit LVS (`run_lvs.py --run_mode=deep`, against `write_cdl` with the cells' xschem
CDLs in front; judged from the log and the lvsdb) on the merged `6_final.gds` → OpenSTA at typ,
slow and fast, each with its Liberty and its RC set (the timing spec, below) → one line, and
`build/block/summary.json`. `make block HYBRID=1` builds the hybrid block (below) into
`build/block_hybrid`.

## Timing spec: `block/spec.toml`, figures in `reports/block-timing.md`

Both blocks' SDC is written from `block/spec.toml` (`block/spec.py`): clocks `clk` and `phi2`,
10 ns, high 0–4 and 5–9 ns; clock uncertainty 0.10 ns setup, 0.05 ns hold; derates 0.95 early,
1.05 late on cell and net delays; 1 ns input and output delays (the demonstrator's cell chains on
`clk`, its latch chain's `d`/`q` on `phi2`; every hybrid IO on `phi2`); input transition 0.1 ns;
output load 10 fF; max transition 1.0 ns, max capacitance 0.3 pF, max fanout 16; clock skew
≤ 0.10 ns per clock at every corner. Corner pairs: `typ_1p20V_25C` with the flow's own extraction
(the kit's one RC set, `sg13g2_typ.itf` → ORFS `rcx_patterns.rules`), `slow_1p08V_125C` with the
block re-extracted and scaled by OpenRCX `adjust_rc` to R × 1.353 and C × 1.1, `fast_1p32V_m40C`
with R × 0.77055 and C × 0.9. The factors are the kit's own parasitic corners: C from
`cparasitic` × `cap_cpara` (`cornerCAP.lib`: 1.1 in `cap_wcs`, 0.9 in `cap_bcs`), R from
`Rparasitic` (`resistors_mod.lib`, aluminium, TC1 = 0.00353 /K; `res_rpara` = 1.0 in every
corner) over the corner's temperature from 25 °C. Setup and hold are signed off at all three corners
(setup is hardest at slow, hold at fast), as are max slew/capacitance/fanout and skew. `spec.py` checks the flow's
`6_final.sdc`, each STA script's Liberty/SPEF/SDC and each SPEF's total R and C against the spec
(the block's summary line says `SDC/STA/RC as the spec`, or how many differences).

The cell chains are timed by the real clock `clk` again (the virtual 20 ns clock `vchain` that
the resizing of the hardened cells (the sizing study's sizes) had brought in is gone). With the spec's uncertainty,
derates and the slow RC, the NST-VB chain `a[2] → y[2]` misses at slow: by 6.637 ns on the guard-ring
library (the runs named at the top), by 3.968 ns in the first run with the spec (`python block/run.py` at
d99eee8 with the changes committed as 33521cb, 2026-12-17, cores not recorded), by 3.24 ns before the spec. The demonstrator is a test structure that puts every OGRIS cell in series, not a design
sized to meet 100 MHz; the miss stands in the goals list (`block_demo_setup`) and `make block`
prints it as `NOT SIGNED OFF` and exits 1. tests/test_13 accepts no other problem, and that one
only while `block_demo_setup` is NOT MET in `ogris goals` and the committed `reports/block-timing.md` holds the run's figures.

## Result on main after the resizing of the hardened cells (before the spec)

Run: `pytest tests/test_13_block.py`, commit 86aac38, 2026-12-16, corners typ and slow, the flow on 6 cores (`taskset -c 2-7`) of an 8-core machine other jobs loaded; the block through `block/run.py`

The ST/NST-VB cells grew (the sizing study's sizes); the cell chains (12 cells in series per family, a test structure)
are now timed against a virtual 20 ns clock `vchain`: with `clk` (8 ns between the IO delays) the
NST-VB chain failed at slow by 3.24 ns (setup WNS -3.239 ns, measured). The latch chain stays on
`clk`/`phi2` (10 ns).

```
block ogris_demo: 91 cells (42 masters + 932 fill), area 5445.62 um2, util 39.31 %, WNS setup/hold
typ 3.458/1.148 ns, slow 3.164/1.233 ns, max slew/cap violations typ 0 slow 0, 37 latches setup/hold
typ 4.077/1.148 ns, slow 3.489/1.233 ns, borrowing 0/0, CTS 6 ogris_cmos_clkbuf_x8 (dummy loads 1
ogris_cmos_clkbuf_x4 + 1 ogris_cmos_inv_x2) for clk 19 sinks 2-2 levels, phi2 18 sinks 2-2 levels,
insertion/skew typ clk 0.181-0.186/0.004 phi2 0.178-0.181/0.003 ns, insertion/skew slow clk
0.260-0.265/0.005 phi2 0.254-0.257/0.003 ns, power grid VDD OK VSS OK VDD1 OK, DRC 0, LVS match,
wall 274 s (flow 140, DRC 103, LVS 18)
```

## Result on branch `block`, with the latch chain (before the resizing)

Run: `python block/run.py`, commit b59bba4, 2026-12-16, corners typ and slow, the flow on 2 cores (`taskset -c 0,1`) of an 8-core machine other jobs shared

```
block ogris_demo: 91 cells (42 masters + 1022 fill), area 4499.71 um2, util 32.48 %, WNS setup/hold
typ 3.454/1.146 ns, slow 1.332/1.233 ns, max slew/cap violations typ 0 slow 0, 37 latches setup/hold
typ 4.075/1.146 ns, slow 3.462/1.233 ns, borrowing 0/0, CTS 6 ogris_cmos_clkbuf_x8 (dummy loads 1
ogris_cmos_clkbuf_x2 + 1 ogris_cmos_clkbuf_x4) for clk 19 sinks 2-2 levels, phi2 18 sinks 2-2 levels,
insertion/skew typ clk 0.180-0.183/0.003 phi2 0.185-0.187/0.002 ns, insertion/skew slow clk
0.259-0.261/0.002 phi2 0.264-0.266/0.002 ns, power grid VDD OK VSS OK VDD1 OK, DRC 0, LVS match,
wall 257 s (flow 138, DRC 95, LVS 16)
```

The same line (wall 395 s: flow 236, DRC 123, LVS 25) came out of `tests/test_13` later, with the
machine's load average at about 5.

- Design (`block/design/ogris_demo.v`): per family (CMOS, ST, NST-VB) a chain `inv x8→x4→x2→x1 →
  buf x1..x8 → clkbuf x1..x8` from an input to an output, `ogris_tiehi`/`ogris_tielo` on outputs,
  kept by `set_dont_touch`; and a two-phase chain of 37 latches, even ones open on `clk`, odd ones
  on `phi2`: 12 `ogris_cmos_lat_x1` (inferred in the RTL, mapped by `LATCH_MAP_FILE`
  `block/platform/cells_latch.v`), 12 `ogris_st_lat_x1`, 12 `ogris_nstvb_lat_x1` and one
  `ogris_dice_lat_x1` (instantiated by name). Every OGRIS logic cell, latch and tie cell is in the
  block, no kit cell (test_13 checks both). The resizer added 7 port buffers (`ogris_cmos_buf_x1`).
  Die 175 × 175 µm, core 120 × 120 µm; area = cells without fill; util = that over the core.
- Timing conditions: `clk` 10 ns, high 0–4 ns; `phi2` 10 ns, high 5–9 ns; IO delay 1 ns (the cell
  chains' `a`/`y` against `clk`, the latch chain's `d`/`q` against `phi2`), input slew 0.1 ns,
  output load 10 fF, propagated clocks, SPEF from OpenRCX. Typ = `ogris_typ_1p20V_25C` (1.20 V,
  25 °C), slow = `ogris_slow_1p08V_125C` (1.08 V, 125 °C).
- Latch chain: setup slack 4.075 ns at typ (worst at `lat[0]`, the CMOS latch fed by `d`), 3.462 ns
  at slow (`lat[36]`, the DICE latch, fed by the last NST-VB latch); hold 1.146 / 1.233 ns (`lat[3]`).
  No latch borrows time at either corner (parsed from `report_checks -to` every latch D pin, all 37
  paths). The block's WNS (3.454 / 1.332 ns) is the NST-VB cell chain `a[2]→y[2]`, an IO path.
- Clock trees (CTS log and final netlist): per clock a root `ogris_cmos_clkbuf_x8` and two leaf
  `ogris_cmos_clkbuf_x8` (path depth 2 to every sink), `clk` 19 latch sinks, `phi2` 18; CTS added
  one dummy load per tree. Insertion delay = min–max network latency from the clock pin to the
  latches' GATE; skew = their difference (OpenSTA `report_clock_latency`, SPEF).
- VDD1 (`vdd1.tcl`): `VDD1: 23 row straps, 24 NST-VB pins with a Via2; 336 VDD/VSS Metal2/Metal3 shapes keep >= 0.21 um from VDD1`.

### What "WNS 0.000" and "no clock sinks" were (the latch trial on main)

- WNS exactly 0: time borrowing, measured. The input `d` was constrained against `clk` (input delay
  1 ns), the clock of the first latch, so it arrived at 1.109 ns while that latch was already open
  (from 0.189 ns): OpenSTA reported `time borrowed from endpoint 0.919 ns` and, as it does for any
  borrowing latch, slack 0. Every other latch path had 3.9–4.8 ns. `d` and `q` now belong to
  `phi2` (the phase before the first latch and after the last), and no latch borrows. test_13
  plants the old constraint back and checks that the parser then reports borrowing and slack 0.
- "No clock sinks": CTS had sinks (`CTS-0010`: `clk` 19, `phi2` 18) and built both trees. The phrase
  was the summary's reading of OpenSTA's `report_clock_skew` answering "No launch/capture paths
  found": that report only pairs launch and capture of one clock, and in a two-phase chain every
  latch-to-latch path goes from `clk` to `phi2` or back. The GATE pins are clock pins (Liberty
  `clock : true`, `latch (IQ, IQN)` group, `enable : "GATE"`). Skew and insertion delay now come
  from `report_clock_latency` per clock.

## The DICE latch had no pin access (fixed in the cell)

Figures from the tree of b59bba4 (2026-12-16, branch `block`); the commands and cores of the re-characterisation were not recorded.

In the first routed run with `ogris_dice_lat_x1`, global routing stopped with `DRT-0073: No access
point for .../GATE`: all eight DICE nets cross the cell on Metal2 between y = 0.6 and 3.74 µm, and the
GATE pad (1.66–3.18 µm) lies between its inverter's VSS and VDD straps, so no Via1 with its Metal2
fits on it. D and Q reach above the highest level. The GATE pin now continues on Metal1 up the
free pad column to its left to y = 4.46 µm, where a Via1 keeps Mn.b from the `db` line
(`ogris/layout/latch.py`, `_gate_escape`). Cell: LVS match, kit DRC 0 (and in the QA rows through
`ogris build --all`). LEF regenerated; the cell's Liberty re-characterised at all three corners
(only its block replaced; typ: largest change 0.42 %, median 0.013 %). Its README's measured figures
predate the change (noted there).

## VDD1 without the short

- Cell: the VDD1 Metal2 bar (and its pin) of every NST-VB cell now runs from
  y = RAIL_W/2 + Mn.b = 0.43 µm to 5.04 − 0.43 = 4.61 µm instead of 0 to 5.04 µm; nothing else in
  the cells changes (x, width, label, the Metal2 from the bar to the island's tie at y = 1.48 µm).
  Metal2 on a rail (a via stack pad cannot be wider than the 0.44 µm rail) then stays ≥ Mn.b away.
  Code: `ogris/cells_hardened.py` gains `VDD1_Y` and `params["vdd1_y"]` on the NST-VB inverters and
  buffers/clock buffers; `ogris/layout/nstvb.py` `_frame(cv, W, vdd1_y=(0, H))` and
  `_core(..., vdd1_y=(0, H))` are byte-for-byte the ones on branch `latch` (its NST-VB latch already
  keeps the same span), and `nstvb()`/`nstvb_buf()` pass `cell.params["vdd1_y"]`;
  `tests/test_08` takes branch `latch`'s `test_vdd1_track`. A trial merge of `latch` into `block`
  conflicts only in README. All 42 cells rebuilt: LVS match, kit DRC 0, QA rows 0 markers; the
  12 NST-VB LEFs regenerated (`ogris lib --lef-only`: only the VDD1 RECT changes).
  `tests/test_13` plants a bar drawn to the rail and sees test_08's check fail.
- Platform (`block/platform/vdd1.tcl`, after CTS): a Metal3 strap (0.30 µm) per row at mid-height,
  a Via2 (`Via2_YX`) where it crosses each VDD1 bar, a Metal4 spine left of the core with Via3,
  the block pin VDD1 at the bottom edge. Then a guard: every VDD/VSS Metal2/Metal3 shape (wires
  and via-stack pads) must keep 0.21 µm from every VDD1 bar and strap, or the flow stops. No cell
  may be added after this step (`SKIP_INCREMENTAL_REPAIR`, `SKIP_LAST_GASP`).

## Sign-off verdict

`block/run.py` exits 0 only when `signoff_problems(summary, expect())` returns nothing; each problem
is printed as a `NOT SIGNED OFF:` line after the summary line and kept in `summary.json`
(`problems`), and `tests/test_13` judges the summary with the same function. It checks: kit DRC
markers = 0 (`DRC_MAX`); LVS match; `check_power_grid` OK for VDD, VSS and VDD1; every OGRIS logic
and tie cell placed, a fill cell, no other than `ogris_*` cells; the latch chain (≥ 10 each of the
CMOS, ST and NST-VB latch, ≥ 1 DICE, ≥ 32 in all: `CHAIN_MIN`, `CHAIN_TOTAL_MIN`); CTS trees for
`clk` and `phi2` whose sinks are the latches, built from the platform's `CTS_BUF_LIST`; and at each
corner the spec signs off (typ, slow and fast, `block/spec.toml` `checks`): WNS setup and hold and the latch chain's setup and hold slack strictly above 0
(`SLACK_MIN_NS`), max slew/capacitance violators = 0 (`DRV_MAX`), latches borrowing = 0
(`BORROW_MAX`; a latch borrows when its `actual time borrow` is above 0.0000), every latch timed,
0 < insertion min ≤ max and skew ≥ 0 per clock. The hybrid block is judged by the same function
with its own chain (each of its three latch kinds at least once, kit cells allowed, CTS buffers
from its `-buf_list`). Before this verdict (420c6f5) the exit code looked at DRC, LVS and the power grid only:
timing was judged by test_13 alone, and the max slew/capacitance count was judged by nothing and
counted every `(VIOLATED)` in the OpenSTA log, violated timing paths included; it now counts the
rows of `report_check_types` only (between `BEGIN_DRV`/`END_DRV`). The summary line is unchanged.

The VDD1 guard (`vdd1.tcl`, its space 0.21 µm = Mn.b and the strap's place named once in
`block/platform/vdd1_check.tcl`) now also prints the smallest gap it measured; on branch `i20-d` (`python block/run.py` at
420c6f5, 2026-12-17, corners typ and slow, cores not recorded; again 23 row straps, 24 NST-VB pins, 336 shapes): `VDD1: smallest gap 0.285 um, VDD Metal2 to VDD1
(lat\[26\].genblk1.genblk1.nstvb.u)`. The strap check requires the Via2_YX's Metal2 (from the kit
tech LEF) within the cell's VDD1 bar, in x and y (before: the strap's y ± 0.145 µm, y only).

## Planted faults (tests/test_13_block.py; the VDD1 short and open: tests/faults/block_vdd1.py, on a copy of the routed GDS)

| fault | checker | result |
|---|---|---|
| VDD1 bar of the first NST-VB cell extended on Metal2 over its VDD rail + Via1 (the trial's short) | kit LVS on the GDS copy | mismatch (caught) |
| the Via2 of that cell's VDD1 bar removed (pin open) | kit LVS | mismatch (caught) |
| one VDD1 Via2 removed in the odb | `check_power_grid -net VDD1` | PSM-0069, "Unconnected instance …/VDD1" |
| a VDD Metal2 shape 0.205 µm below and one 0.205 µm left of a VDD1 bar, a VSS Metal3 shape 0.205 µm above a row strap | guard in `vdd1.tcl` | flow stops: "VDD1-VDD (VSS) short risk"; the same shapes at 0.210 µm pass, smallest gap printed 0.210 um |
| `d` constrained against `clk` again (first latch borrows) | `parse_sta`, `signoff_problems` | borrowing ≥ 1, latch setup slack 0: not signed off |
| clock uncertainty = the block's WNS + 0.0001 ns (typ, slow and fast, setup and hold) | `parse_sta`, `signoff_problems` | WNS -0.0001: not signed off; uncertainty = WNS - 0.0001 ns leaves 0.0001: signs off |
| max capacitance 0.0001 pF on the design (slow) | `report_check_types`, `signoff_problems` | violators counted: not signed off |

## CI time (tests/test_13_block.py)

Run: `pytest tests/test_13_block.py`, commit da18c14, 2026-12-16, corners typ and slow, 2 cores (`taskset -c 0,1`) of an 8-core machine other jobs shared (load average 5–7); in a worktree
Run: `.ci/run`, commit b59bba4, 2026-12-16, corners as each test sets them, 2 cores (`taskset -c 0,1`) of an 8-core machine other jobs shared (load average 5–7); a fresh clone with a fresh HOME

On 2 cores (`taskset -c 0,1`) of a machine other jobs shared, load average 5–7:
- in the worktree: the block 395 s, the two fault LVS runs 28 + 18 s, the other tests < 2 s: 443 s;
- in `.ci/run` on a fresh clone with a fresh HOME (commit b59bba4): the block 370 s (flow 218, DRC
  122, LVS 20; the same summary line as above), the fault runs 39 s: about 411 s (6.9 min).
Without load the block took 257 s (≈ 5 min for the file). Before this change (no latches) the file
took about 4.7 min quiet. The cell build test_13 needs is pytest's session-scoped `built_library`
fixture, shared with other tests.

The whole `.ci/run` at b59bba4 took 44:10 (pytest 42:26, 407 passed, 1 failed: test_03's
pin-on-track check, which read only the last label of the DICE GATE and so judged the new Metal1
escape instead of the pad; fixed in da18c14, after which test_03 passed on the same clone, 66 tests) under that load; the last CI on a quiet runner took
23.5 min. The whole-suite figure on a quiet 2-core machine is not measured here.

## Hybrid block (`make block HYBRID=1`; not in CI)

Run: `python block/run.py --hybrid`, commit 8bb285c, 2026-12-16, corners typ and slow, the flow on 6 cores (`taskset -c 2-7`) of an 8-core machine while a CI run held cores 0-1

Kit cells and OGRIS cells in one block: only the latches are hardened. Site `ogris_hybrid`
(`block/platform/ogris_hybrid_site.lef`, LEF 5.8 `ROWPATTERN CoreSite N ogris12t FS`, 8.82 µm): a kit
row (3.78 µm) as drawn, then an OGRIS row (5.04 µm) flipped, so the two share the VDD rail and
patterns stack VSS to VSS. Design `block/hybrid`: a two-phase chain of 24 latches (8 inferred and
mapped to `ogris_st_lat_x1` by `block/platform/cells_latch_hybrid.v`, 15 `ogris_nstvb_lat_x1`, one
`ogris_dice_lat_x1`), around it an input XOR, a parity tree and an 8-bit adder synthesised into kit
cells; clock trees by CTS from `sg13g2_buf_2/4/8`; kit tie cells; fill `sg13g2_fill_1/2` on kit rows
and `ogris_fill_1/2/4` on OGRIS rows. The platform switches by `OGRIS_HYBRID=1` (kit LEF/Liberty/GDS
first, the OGRIS ones added); `ENABLE_DPO=0`; VDD1 straps only on `ogris12t` rows.

```
block ogris_hybrid: 161 cells (24 masters + 1829 fill), area 3123.19 um2, util 23.84 %, WNS setup/hold
typ 2.143/1.380 ns, slow 0.623/1.588 ns, max slew/cap violations typ 0 slow 0, 24 latches setup/hold
typ 3.848/1.380 ns, slow 3.212/1.588 ns, borrowing 0/0, CTS 6 sg13g2_buf_4 (dummy loads none) for clk
12 sinks 2-2 levels, phi2 12 sinks 2-2 levels, insertion/skew typ clk 0.234-0.237/0.003 phi2
0.230-0.232/0.002 ns, insertion/skew slow clk 0.344-0.347/0.004 phi2 0.337-0.339/0.002 ns, power grid
VDD OK VSS OK VDD1 OK, DRC 0, LVS match, wall 153 s (flow 78, DRC 62, LVS 11)
```

Measured at 8bb285c (the sizing study's sizes, the Liberty regenerated under the libm pin), `taskset -c 2-7`
while a CI run held cores 0-1. The earlier line (before the resizing): WNS slow 0.592/1.582 ns,
latches slow 3.187/1.582 ns, 1833 fill, wall 319 s on 2 loaded cores.

- Rows: 13 `CoreSite`, 12 `ogris12t`; each of the 1994 instances of the earlier run sat on a row of its own
  site (checked in the odb then; not re-checked at 8bb285c). Timing with the kit's Liberty and OGRIS's at the same corners.
- Found on the way: CTS's dummy loads were two `sg13g2_buf_2` with floating outputs and no other
  `buf_2` in the block; the kit LVS then drops the unused pin X from the layout circuit ("port
  mismatch: layout pin None / schematic pin X"). The hybrid flow runs CTS with
  `-dont_use_dummy_load`; the OGRIS block keeps its dummy loads, since every OGRIS cell is
  instantiated there with its output used.

## Guard rings: end caps and the routed block's ring check

Every OGRIS row now ends in an end cap (`ogris_tap`, `block/platform/tapcell.tcl`: `cut_rows` and
`place_endcaps -left_edge/-right_edge ogris_tap`, the platform's `TAPCELL_TCL` in both branches);
the sign-off asks for exactly two end caps per OGRIS row and runs the ring check
(`ogris/verify/rings.py`, framed) on `6_final.gds` (in the hybrid block on the OGRIS cells' devices
only: the kit's rows have no rings). Both blocks on the guard-ring library at a715ae7
(2026-12-17, 8-core machine, other runs sharing it; the runs named at the top):

```
block ogris_demo: 91 cells (42 masters + 779 fill + 46 end caps), area 6575.39 um2, util 47.46 %,
WNS setup/hold typ 3.318/1.069, slow -6.637/1.144, fast 3.510/1.029 ns, ..., DRC 0, LVS match,
rings 0 open, 0 uncontacted, 0 out of reach, wall 359 s (flow 185, DRC 103, LVS 13, rings 1)
NOT SIGNED OFF: slow WNS setup slack -6.6368 ns, not above 0.0 ns (a[2] -> y[2])
block ogris_hybrid: 161 cells (24 masters + 1768 fill + 24 end caps), area 3594.93 um2, util 27.44 %,
WNS setup/hold typ 1.845/1.328, slow 0.095/1.529, fast 2.558/1.206 ns, ..., DRC 0, LVS match,
rings 0 open, 0 uncontacted, 0 out of reach, wall 208 s (flow 97, DRC 89, LVS 17, rings 2)
```

The demonstrator's slow setup miss (the NST-VB chain `a[2] -> y[2]`, listed as `block_demo_setup`)
grew from -3.968 ns to -6.637 ns: the re-floorplanned NST-VB buffers are slower at
slow_1p08V_125C (Liberty middle point, rise +25 %, fall +11 % for x2-x8; at typ +13 % / +11 %).
Planted (test_13 `test_routed_block_without_one_end_cap_has_open_rings`): a copy of the routed
demonstrator without the left end cap of its row at y 34.89 µm (the lowest row end beside a CMOS
cell; an NST-VB cell closes its neighbours' rings itself) has 4 open device Activ, all in that row;
a copy without any end cap, 636.

## Not done

- The hybrid block is not in CI (about 5 min more on 2 cores).
- Clock trees from the hardened clock buffers (ST/NST-VB clkbufs are DONT_USE; CTS uses the CMOS ones).
- The VDD1 guard uses one space, 0.21 µm (Mn.b), for every shape. The kit's Metal2/Metal3
  spacing table asks 0.24 µm between shapes of which one is ≥ 0.39 µm wide over a parallel run
  ≥ 1 µm; the VDD1 bars (0.27 µm) and straps (0.30 µm) are narrower, so only a wide VDD/VSS shape
  could need it, and the kit DRC on the routed GDS would report it. The guard does not.
- (Done since: the hybrid block's verdict includes timing and its chain, and its run on the guard-ring
  library, named at the top, signs off.)
