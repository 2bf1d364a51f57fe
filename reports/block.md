# `make block`: the OGRIS demonstrator, placed, routed and signed off (issue 14)

`make block` (`block/run.py`): cells (`ogris build`, skipped when a clean build of the current
sources is on record) → merged library LEF (`build/block/lib/ogris_merged.lef`, site + `lib/lef`)
→ OpenROAD-flow-scripts (`$FLOW_HOME`, platform `block/platform` through `PLATFORM_DIR`, kit tech
LEF read unchanged from `$PDK_ROOT`; every output under `build/block/orfs`) → `check_power_grid`
VDD/VSS/VDD1 and `write_cdl` → kit DRC (`run_drc.py --no_density`, main + maximal decks, nothing
disabled) and kit LVS (`run_lvs.py --run_mode=deep`, against `write_cdl` with the cells' xschem
CDLs in front; judged from the log and the lvsdb) on the merged `6_final.gds` → OpenSTA at typ
and slow with `lib/liberty` and the flow's SPEF → one line, and `build/block/summary.json`.

## Result (branch `block`, 2026-12-16, `taskset -c 0,1`, machine shared with 3 other engineers)

```
block ogris_demo: 44 cells (38 masters + 1265 fill), area 1935.36 um2, util 13.97 %, WNS setup/hold
typ 4.911/2.783 ns, slow 1.350/3.226 ns, max slew/cap violations typ 0 slow 0, clock skew n/a (no
clock sinks), power grid VDD OK VSS OK VDD1 OK, DRC 0, LVS match, wall 246 s (flow 127, DRC 94, LVS 16)
```

- Design: per family (CMOS, ST, NST-VB) a chain `inv x8→x4→x2→x1 → buf x1..x8 → clkbuf x1..x8`
  from an input to an output, plus `ogris_tiehi`/`ogris_tielo` on outputs: all 36 logic cells and
  both tie cells, kept by `set_dont_touch` (cells and chain nets). The resizer added 7 port
  buffers (`ogris_cmos_buf_x1`; ST and NST-VB cells are DONT_USE for synthesis and the resizer).
  Die 175 × 175 µm, core 120 × 120 µm (the power ring needs ≥ 100 µm); area = cells without fill;
  util = that over the core. Fill: `ogris_fill_1/2/4`. No tap cell (README, placement rule).
- Timing: clock `clk` 10 ns, input and output delay 1 ns, input slew 0.1 ns, output load 10 fF,
  propagated clock, SPEF from OpenRCX. Typ = `ogris_typ_1p20V_25C`, slow =
  `ogris_slow_1p08V_125C` (the Liberty on main; NLDM 3x3). Worst setup path at both corners is the
  NST-VB chain (`a[2]→y[2]`, 7.6 ns at slow). These are IO paths: with no latch yet there is no
  clock sink, so CTS builds no tree and there is no skew or insertion delay to report.
- VDD1: `VDD1: 23 row straps, 12 NST-VB pins with a Via2; 336 VDD/VSS Metal2/Metal3 shapes keep
  >= 0.21 um from VDD1`. Two NST-VB cells (`u_nstvb_buf_x1`, `u_nstvb_inv_x4`) sit under the
  TopMetal1 stripe at x = 117.04 µm, where the grid's via stacks put a 2.2 × 0.44 µm Metal2 pad on
  each rail: the situation that shorted VDD1 to VDD in the trial. LVS matches.
- Time on 2 cores (`taskset -c 0,1`, on a machine shared with other engineers' jobs): `make block`
  with the cells on record 246 s (flow 127, DRC 94, LVS 16, STA and checks ~9) and, rerun later
  at the final commit under heavier load, 469 s (flow 310, DRC 129, LVS 19), same result line.
  The two planted-fault LVS runs: 15 + 17 s; the other block tests < 1 s.
- CI: `tests/test_13_block.py` adds one `make block` (through `block/run.py`) and the fault runs:
  about 4.7 min on 2 quiet cores (the 246 s run), up to ~8.5 min under load. The whole suite
  (`taskset -c 0,1 make test`, 376 passed) took 44:01 on this shared machine while other jobs
  ran; that figure is not the clean-machine CI time (~9 min before this change), which should
  become ~14 min. The next CI run will tell.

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

## Planted faults (tests/test_13_block.py)

| fault | checker | result |
|---|---|---|
| VDD1 bar of `u_nstvb_buf_x1` extended on Metal2 over its VDD rail + Via1 (the trial's short) | kit LVS on the GDS copy | mismatch: VDD1 port lost, circuit NoMatch |
| the Via2 of `u_nstvb_buf_x1` removed (pin open) | kit LVS | mismatch: `ogris_nstvb_buf_x1` NoMatch |
| one VDD1 Via2 removed in the odb | `check_power_grid -net VDD1` | PSM-0069, "Unconnected instance …/VDD1" |
| a VDD Metal2 shape 0.2 µm from a VDD1 bar | guard in `vdd1.tcl` | flow stops: "VDD1-VDD short risk" |

## Latches (switched on by `make block LATCHES=1`, not run yet)

The RTL (`` `define OGRIS_LATCHES ``) adds a two-phase chain of 36 latches, 12 per topology:
CMOS latches inferred and mapped by `block/platform/cells_latch.v` (`$_DLATCH_P_` →
`ogris_cmos_lat_x1`; `$_DLATCH_N_` → `ogris_cmos_inv_x1` + `ogris_cmos_lat_x1`), ST and NST-VB
latches instantiated by name; even latches on `clk`, odd on `phi2` (two clocks in the SDC),
trees by CTS from `ogris_cmos_clkbuf_x1..x8`. Checked with Yosys on blackbox models: 12 + 12 + 12
OGRIS latches, no kit cell.

Trial (a scratch clone of `block` merged with `latch` at e8a2b46; only README conflicted): the
three latches built clean there (LVS match, kit DRC 0, QA rows 0; the NST-VB latch's VDD1 bar spans
the same 0.43–4.61 µm, so the row strap crosses it). `make block LATCHES=1` then stopped in Yosys
(`check -assert`: "Wire lat[11].cmos.r is used but has no driver"): the inferred latches become
`ogris_cmos_lat_x1` only at the LATCH_MAP step, and with no Liberty for the latches (none on
`latch` yet) Yosys most likely does not know that cell's Q is an output (a Verilog blackbox stub read with the
RTL is probably dropped by `hierarchy` before the map; not confirmed). It needs the latches' Liberty, which also gives STA
its latch arcs and CTS its sinks. Not verified yet.

## Not done

- Clock-tree skew/insertion delay and latch setup/hold: need the latches.
- Hybrid row pattern with kit cells (beyond).

## Latch chain on main (after the latches and their Liberty landed, 2026-12-16)

`make block LATCHES=1` on main (6 cores, `taskset -c 2-7`, quiet machine), one run:

```
block ogris_demo: 90 cells (41 masters + 1026 fill), area 4405.36 um2, util 31.80 %, WNS setup/hold typ 0.000/1.145 ns, slow 0.000/1.233 ns, max slew/cap violations typ 0 slow 0, clock skew n/a (no clock sinks), power grid VDD OK VSS OK VDD1 OK, DRC 0, LVS match, wall 237 s (flow 114, DRC 98, LVS 17)
```

36 latches (12 `ogris_cmos_lat_x1`, 12 `ogris_st_lat_x1`, 12 `ogris_nstvb_lat_x1`), kit DRC 0 and
kit LVS match on the merged GDS. Not yet understood, so not claimed: the setup WNS of exactly 0.000
at both corners (latch time borrowing is the likely reading) and the summary's "no clock sinks"
although the latches' GATE pins are clocked and the flow placed 7 `ogris_cmos_clkbuf_x8`; the
skew and insertion delay are therefore not reported yet. `make block` without `LATCHES=1` (CI's
test) is unchanged.
