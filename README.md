# OGRIS — upset-tolerant standard cells for IHP SG13G2

```sh
make          # creates the venvs (Python 3.11 project venv, Python 3.12 klayout-pex venv) and builds every cell
make test     # the test suite (what CI runs through .ci/run)
```

Both commands install what they need by themselves (`.venv/` from `pyproject.toml`, `.venv-pex/`
with klayout-pex). They expect the kit in `$PDK_ROOT` (default `/opt/pdk`, holding `ihp-sg13g2`),
`$PYTHON_EXE` (default `/opt/eda/bin/python`, the Python with klayout/pandas/docopt that runs the
kit's `run_drc.py` and `run_lvs.py`), xschem, ngspice and KLayout on `PATH`. Everything they
generate goes into `build/` (ignored): GDS, netlists, DRC/LVS run directories.

## What the group types

```sh
.venv/bin/ogris build stinv_x1           # one cell: xschem netlist -> layout -> kit LVS -> kit DRC
.venv/bin/ogris build inv_x1 tiehi       # several; short names (inv_x1, cmos_inv_x4, stinv_x4, nstvb_inv_x2) or full names
.venv/bin/ogris build --all              # every cell with a layout, in parallel, plus the abutment array
.venv/bin/ogris qcrit nstvb_inv_x2 --node all --corner tt   # critical charge per node and stored state (fC)
.venv/bin/ogris compare --function inv --corner ss --csv t.csv --plot t.png
.venv/bin/ogris mc stinv_x1 --samples 200 --seed 1
.venv/bin/ogris qcrit stlat_x1 --corner ss               # latches too (stored states in hold), and sg13g2_dlhq_1
.venv/bin/ogris compare --function lat --corner tt       # the latches and sg13g2_dlhq_1: timing, power, leakage, Qcrit
.venv/bin/python bench/latch_report.py -j 3              # reports/qcrit-lat.md (charge study, MC, benches, area)
.venv/bin/ogris lib                      # lib/lef/*.lef and lib/liberty/ogris_<corner>.lib (typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C)
.venv/bin/ogris datasheet stinv_x1       # build/datasheets/<cell>.md
.venv/bin/python -m ogris.sim.vdd1 --report reports/vdd1.md   # VDD1 per corner, oxide stress, hysteresis
make block                               # the demonstrator through ORFS, kit DRC + LVS, OpenSTA: one summary line
make block HYBRID=1                      # the hybrid block: kit cells, only the latches OGRIS (ROWPATTERN site)
.venv/bin/python -m ogris.verify.libcheck lib/liberty/ogris_typ_1p20V_25C.lib -j 8   # independent check of a library
make libcheck                            # that check on every cell of the three libraries + planted faults: reports/libcheck.md
```

Corners carry the kit's names (`typ_1p20V_25C`, `slow_1p08V_125C`, `fast_1p32V_m40C`, and
`sf_1p20V_25C`/`fs_1p20V_25C` for the skews); `tt`, `ss`, `ff`, `sf`, `fs` are their short forms,
accepted wherever a corner is asked for (one table: `ogris/sim/spice.py`).

`ogris build` prints one line per stage with its figure (devices netlisted, LVS match or the
mismatches, DRC errors by rule) and exits non-zero if any stage fails. Bad input (unknown cell,
missing `PDK_ROOT`, a tool that fails) gives one line on stderr and exit code 2, and no
half-written file is left (netlists and GDS are written to a temporary name and moved into place).

## Layout of the repository

| path | what |
|---|---|
| `cells/<cell>/` | the source of each cell: its xschem schematic (`.sch`, `.sym`), written by `tools/mkschematics.py` from the registry; hardened cells also carry a README on the topology |
| `ogris/tech.py` | layers and rule values in nm, keyed by SG13G2 rule ID; `tests/test_01_tech.py` checks them against the kit's `sg13g2_tech_default.json` and `sg13g2.lyp` |
| `ogris/model.py` | the cell model: `Dev`, `Cell` (pins with directions, devices, generator, logic or `sequential` latch behaviour, `reference` = the cell it is hardened against, family data in `params`: storage pair, strike nodes, VDD1 bar) |
| `ogris/cells_cmos.py`, `ogris/cells_hardened.py`, `ogris/cells_latch.py` | one module per cell family: its devices and sizes, the cells it contributes (`cells()`). **A new family** = one module here added to `FAMILIES` in `ogris/cells.py`, its generator in `ogris/layout/` (added to `generators()`), and its cells' folders under `cells/`; no edit to qcrit, benches, Liberty, Verilog or datasheet code |
| `ogris/cells.py` | the registry: collects the families' cells, short names, `resolve` |
| `ogris/spicefile.py` | the one SPICE reader (xschem, klayout-pex, kit CDL); checked against klayout.db's reader (`tests/test_00_model.py`) |
| `ogris/schematic.py` | writes the xschem schematics; netlists them with xschem (the LVS reference) |
| `ogris/layout/` | `draw.py` primitives, `row.py` the 12-track row template and MOS row, `gen.py` one generator per topology, `nstvb_plan.py` the NST-VB floorplan and `nstvb.py` its drawing and routing, `latch.py` the latches |
| `ogris/verify/` | `drc.py` (kit `run_drc.py`, parsed from the .lyrdb, markers attributed to cells), `lvs.py` (kit `run_lvs.py`, judged from the log and the lvsdb cross-reference), `rails.py` (connectivity of device-less cells), `xor.py` (XOR against every kit cell) |
| `ogris/sim/` | ngspice: `spice.py` (THE corner table, deck runner), `ngspice.py` (libngspice session, process pool), benches (`bench.py`, `latch.py`), the Liberty engine (`nldm.py` with its conditions, `nldm_comb.py`, `nldm_latch.py`; `nldm_kit.py` the kit's cells for its calibration), DC hysteresis/VOH, VDD1 and oxide stress; the charge study in `pulse.py` (eq. 1-7), `netlist.py` (netlist + node mapping), `strike.py` (bench + bisection solver), `qcrit.py` (cell API, report, CLI), `mc.py` |
| `ogris/build.py`, `ogris/cli.py` | the pipeline and the `ogris` command |
| `block/` | `make block`: ORFS platform for the `ogris12t` site (`platform/`, used through `PLATFORM_DIR`), demonstrator RTL/SDC/config (`design/`), the hybrid block (`hybrid/`), `run.py` (flow, sign-off, STA, planted VDD1 faults); `reports/block.md` |
| `reports/` | short committed reports (`vdd1.md`) |

## The row template (`ogris/layout/row.py`)

12 Metal1 tracks of 0.42 µm: 5.04 µm high, on the site `ogris12t` of 0.48 µm. Metal1 rails
0.44 µm wide centred on the cell edges (VSS at the bottom, VDD at the top), so flipped rows share
them. Under the VSS rail a P+ substrate tie strip and under the VDD rail an N+ NWell tie strip
run edge to edge through every cell, contacted at every site (as in the kit's own cells). No other
Activ comes nearer than Act.b/2 (0.105 µm) to a cell edge; the NWell (VDD band), the PMOS implant
and the tie implant run past the edges, so abutting cells merge them.

**Placement rule.** Any placement of OGRIS cells on `ogris12t` rows is legal: cells in any
order, each as drawn or mirrored, fill cells (`ogris_fill_1/2/4`) of any width between them,
rows alternately flipped to share rails, and **no tap cell** — every cell ties substrate and
well under its own rails (LU.a/LU.b: every device lies within 5 µm of a tie; LU.d/LU.d1: a tie
contact every 0.48 µm), so no cell has a width limit. `ogris_tap` (contacted tie legs, 2 sites)
remains for flows that insert one (OpenROAD `tapcell` at any distance). The kit's DRC decks stay
the authority: the library QA below checks the rule with them.

(Phase 1 had inner ring strips contacted only in tap legs; with them a filler between two cells
that broke the strips left an Activ sliver, and cells wider than 11 µm could not sit between
`tapcell` taps. See issue 8.)

Utility cells: `ogris_tap`, `ogris_tiehi`/`ogris_tielo` (output from a transistor drain held by
a cross-coupled pair, never a gate on a rail), `ogris_fill_1/2/4`.

## Verification (run by `make test`)

- Every cell with a layout is rebuilt from source; one kit DRC run (`run_drc.py --no_density`,
  main and maximal decks, nothing disabled) checks the library QA layout (`ogris/verify/drc.py`),
  and zero markers are required on each of its placements:
  - every cell alone;
  - `abutment`: every cell beside every cell, as drawn and mirrored, rows alternately flipped;
  - `fill_sandwich`: per cell, `fill | cell | fill | cell mirrored | fill` for each fill width;
  - `random_s2026_r0..7`: 8 seeded random rows (seed 2026), each holding every cell (fill and tap
    cells included) in random order and orientation with random fill cells, and the same row
    reversed in the flipped row above;
  - `row_nstvb_fill1_nstvb`: `tap | nstvb_inv_x1 | fill_1 | nstvb_inv_x1 mirrored | tap`, the row
    that failed on the phase-1 template (Act.d 2, pSD.g 2, pSD.k 1).
  A DRC deck whose klayout crashes (the kit script then writes a traceback and no merged
  `_full.lyrdb`) fails with one line, as does a signal-killed LVS. KLayout 0.30.8 crashed (SIGSEGV)
  in the maximal deck on the QA layout with one thread per core, so DRC runs with one thread.
- Views only from clean builds: `ogris build` keeps a record per cell (`build/results/cells/<cell>.json`:
  its stages and the SHA-256 of the GDS and netlist they judged). `ogris lib` and `ogris datasheet`
  regenerate the layout and netlist and refuse, with one line naming the cells, any cell whose
  record is missing, failed, or hashes to other sources; nothing is written then. GDS are
  written without timestamps, so the same drawing gives the same bytes.
- Reproducible numbers across machines: glibc picks exp/log/pow/atan by the CPU (FMA/AVX2/AVX
  variants round some results differently in the last bit), and a last-bit difference now and
  then flips a step decision of a transient, so another machine gave other 4-digit table values
  (CI's fast-corner Liberty differed from the committed one in 10 lines of `ogris_st_buf_x4`;
  measured here: native vs baseline libm moved 30 of 312 values of `ogris_nstvb_inv_x2` at ss
  by up to 1.5e-4, the others by under 1e-11). `make` exports
  `GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX,-AVX2,-FMA,-FMA4` (glibc's baseline paths, on every
  x86-64 CPU), `ogris` sets it for every subprocess, and the simulation pool spawns its workers
  with it when the calling process did not start with it (`ogris/__init__.py`,
  `tests/test_14_repro.py`). klayout-pex and klayout are pinned to the versions the committed
  figures were made with. The worker's history (which cells and corners it simulated before),
  the number of workers and numpy's SIMD level change no digit (checked at full precision).
- Extracted netlists in a canonical order (`ogris.verify.pex.canonical`): klayout-pex numbers
  devices and internal nets in the order its threads finish (its LVS step runs the kit deck with
  22 threads whatever `--threads` says), so the same GDS extracted twice on a loaded machine came
  out reordered in 9 of 42 cells, and a reordered netlist moved table values by about 1e-6
  (`ogris_nstvb_clkbuf_x2` typ: 0.0717750 vs 0.0717749, one side of a 4-digit rounding each; this
  failed the byte-for-byte Liberty check on a fresh clone). Named nets keep their names, internal
  nets are named by colour refinement of what they connect, devices and capacitors are sorted;
  reordered, renamed and drain/source-swapped copies give one text, a moved gate or a changed
  capacitor another (test_14).
- xschem and KLayout run with a private HOME each, so parallel runs on a machine that never ran
  them do not race for `~/.xschem`; `.ci/run` runs `make test` with a fresh, empty HOME.
- LVS with the kit's KLayout deck against the xschem netlist: match only when the log says so,
  every circuit and net pair in the lvsdb is in state Match (a net also MatchWithWarning, an
  ambiguous pairing), every device pair is Match (KLayout pairs a device whose W or L differs, by
  as little as 0.1 nm, as MatchWithWarning) and every pin is paired with its name.
- Every gate has a case at its limit that passes and one a grid step (5 nm) past it that fails:
  Metal1 and GatPoly stubs at M1.b and Gat.b and a Metal1 line at M1.a are clean, 5 nm under
  each gives exactly one marker of that rule (one DRC run); the reference netlist's W 5 nm wider
  or narrower, or L 5 nm longer or shorter, fails LVS; a Metal1 bar overlapping or touching the
  VSS rail of a fill cell shorts VDD to VSS (rails check), 5 nm short of it does not; a copy of a
  kit cell is flagged by the XOR, also mirrored and in a boundary a site wider, one Metal1 shape
  moved 5 nm is not; a LEF pin rectangle 5 nm outside its pin shape fails. Other planted faults:
  the only contact of the PMOS gate removed (LVS mismatch); VDD1 tied to VDD (NST-VB output-high
  check fails).
- XOR of Activ, GatPoly and Metal1 of every cell against every kit cell, whatever its width: none
  equal (a pair whose layer areas differ is different without an XOR).
- Cached results never outlive what made them (`ogris/provenance.py`): every cache key (benches,
  latch benches, the charge study of `ogris compare`, the Liberty characterization and Qcrit
  attributes, the independent check's decks and boundaries, extractions, the bench/ scripts)
  holds the source of every ogris module the cache's module reaches by its imports, the
  `ngspice --version` text and the libngspice bytes, sha256 of the kit files the decks read
  (`cornerMOSlv.lib` and every file it includes, `osdi/*.osdi`, the kit `.spiceinit`, the stdcell
  CDL/Verilog), the libm pin, and for extractions the installed klayout-pex/klayout and kpex's
  SG13G2 tech files; besides the corner's values and VDD1. Written atomically; a failed or
  aborted run is never kept. Batch ngspice runs with one thread (`set num_threads=1`: with the
  kit's `.spiceinit` alone ngspice runs 2 OpenMP threads whatever OMP_NUM_THREADS says; measured
  in /proc by `tests/test_18_hygiene.py`). `-j/--jobs` of every command takes 1 or more (0 and
  negative values: one line, exit 2, before anything runs); `ogris mc` draws with seed 1 unless
  given; `ogris lib` writes LEF and Liberty together after the characterization, or nothing.
- An independent check of the Liberty (`ogris/verify/libcheck.py`, `tests/test_15_libcheck.py`): a second
  opinion that shares no code with the engine that wrote the libraries (its import graph reaches
  nothing in `ogris.sim`, `ogris.views` or `ogris.compare`; the test checks it). Its own reader
  (`libparse.py`, `libmodel.py`), its own plain SPICE decks with `.meas` statements (`libexp.py`),
  batch ngspice with one thread and one run folder per worker (`libdecks.py`, identical parallel
  fingers merged into one instance with m); it reads only the library, the extracted netlists, the
  Verilog models, the xschem netlists (node names of the charge study) and the kit's models. Per
  cell it re-measures `cell_rise/fall` and `rise/fall_transition` at the first/first,
  middle/middle, last/last table points and at (middle slew, first load), `rise/fall_power` there,
  every `leakage_power` state and `cell_leakage_power`, the pin capacitances, `max_capacitance`
  (the last load index), `timing_sense`, `timing_type`, `related_pin`, `function` (against the
  Verilog truth table and the DC level in every state), the latch group and `clock` flag, the
  `ogris_qcrit_fc` attribute of every combinational cell (strikes on its named node under the
  pulse and receiver the library states), and for latches `setup_falling`/`hold_falling` at the
  table point of the largest magnitude and `min_pulse_width` at every index (the width that writes
  both 0 and 1), as boundaries found by copies of the latch on a fixed grid around the library's
  value. Which edge a number belongs to comes from the output edge the deck measured, never from
  the library's labels. Tolerances per entry type (`libcheck.TOL`): delays 2 %, transitions 3 %,
  internal power 5 % (of the larger of the point's two edge energies: a falling inverter output's
  is near zero, a difference of supply charges), leakage 2 %, capacitance 3 %, setup/hold 3 ps,
  min_pulse_width 3 %, Qcrit 1 %; each has a case just inside and just past it on both sides. CI
  runs it on every cell at `typ_1p20V_25C` and on one cell per family (`ogris_cmos_inv_x1`,
  `ogris_st_buf_x4`, `ogris_nstvb_clkbuf_x8`, `ogris_dice_lat_x1`) at the slow and fast corners,
  and applies 38 planted faults (`ogris/verify/libfaults.py`: cell_rise/cell_fall swapped,
  transitions swapped, each of 16 entry types x2 and x0.5, unateness exchanged, setup given the
  hold values, min_pulse_width given its table's smallest value, max_capacitance at the first
  load index) to a copy of each library: every one must fail. `make libcheck` checks every cell
  of the three libraries with the faults and writes `reports/libcheck.md` (per entry type and
  corner: points, median and worst difference; the fault table; wall time): 161 s from an empty
  simulation cache on 8 cores, 639 s on 2 (`taskset -c 0,1`, -j 2).
- An independent check of the reports (`ogris/verify/reportcheck.py`, `tests/test_16_reportcheck.py`):
  every figure of `reports/compare-*.md`, `qcrit-inv.md`, `qcrit-lat.md` and the DC rows of
  `vdd1.md` for one cell per function and topology (inv, buf, clkbuf x2 in CMOS, ST, NST-VB; the
  four latches) re-measured by decks of its own under the conditions each report states (delay,
  slew, P_dyn, leakage per state, the worst node's Qcrit by strikes on the net mapped from the
  schematic, the latches' bench table); `python -m ogris.verify.reportcheck [--corner tt|ss]`.
- NST-VB inverter inputs are not purely capacitive: a falling input, until the booster flips,
  takes the booster's VDD1-held node through the pass transistor MN7, a DC current out of the pin
  (DC sweep, extracted netlists, typ: 58.8 uA at x1, 0.71 mA at x8; ss 34 uA / 0.41 mA; ff 99 uA /
  1.19 mA). An NLDM pin holds a capacitance only: the Liberty lists the charge of the middle
  slew's ramp (0.16 ns), and a slower falling input draws more (at 1.28 ns the falling ramp's
  charge is about 3.4x the listed fall capacitance of `ogris_nstvb_inv_x1` at typ). The datasheet's DC table
  gives the input current per corner and says so. The buffers' inputs drive a CMOS stage: gate
  leakage only.

## Status

Built and verified (kit DRC, kit LVS, QA rows, XOR, pins on tracks, LEF): the template,
tap/tie/fill cells, `ogris_cmos_inv_x1/2/4/8`, `ogris_cmos_buf_x1/2/4/8`,
`ogris_cmos_clkbuf_x1/2/4/8`, `ogris_st_inv_x1/2/4/8`, `ogris_nstvb_inv_x1/2/4/8`,
`ogris_st_buf/clkbuf_x1/2/4/8`, `ogris_nstvb_buf/clkbuf_x1/2/4/8`.

- Sizes (issue 10, `ogris/cells_hardened.py` ST_SIZE / NSTVB_SIZE, chosen by `bench/size_inv.py`):
  the ST inverter of drive n has 2n stacked fingers of 620/940 nm and max(1, n/2) feedback
  fingers of 300 nm (the narrowest stack searched that stays 5 % above CMOS at tt and ss). The
  NST-VB's T-row pull-up MN1/MN2 is 900 nm (the generator draws MN1/MN2 and MN5 at 300..900 nm);
  core / booster fingers x1 4/1, x2 6/3, x4 12/6, x8 24/12, and MN5 900 nm at x2 and x4 (the
  smallest searched that keep CMOS < ST < NST-VB by 5 % at tt and ss: 7.7x, 8.0x, 10.2x, 11.8x the
  CMOS area, none within 6x). The NST-VB buffers' stage 1 has at least ceil(2 nb / 3) fingers (nb
  booster fingers): it sinks the booster PMOS MP10's current through MN7 until the booster flips.
  The latches' I1 keeps the phase-2 x1 sizes (see `ogris/cells_latch.py`).
- The NST-VB's booster PMOS sit on VDD1 in an NWell island of their own, 1.8 µm (NW.b1) from
  every VDD NWell, which sets its width; VDD1 enters on a Metal2 track at x = 0.24 µm, the full
  cell height except Mn.b around each rail's footprint (0.43 µm to 4.61 µm), so that no Metal2 a
  power grid drops on a rail can touch it. VDD1 per corner and the oxide stress it causes: `reports/vdd1.md` (the stress
  margins are negative: the booster PMOS see about 2 V).
- Charge study on extracted netlists: `ogris qcrit`, `ogris mc`, `ogris datasheet`,
  `reports/qcrit-inv.md`. Post-layout comparison beside the kit: `ogris compare`,
  `reports/compare-inv.md`.
- Liberty (`lib/liberty/`, typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C; issue 13):
  `ogris/sim/nldm.py` (with `nldm_comb.py` and `nldm_latch.py`) characterizes the extracted
  netlists in one libngspice session per cell and corner (its docstring states every condition:
  internal power is the supply energy until the edge has settled, i.e. the output within 1 % of
  its rail and the supply energy of the window's last two fifths flat to 0.1 %; min_pulse_width is
  the GATE pulse that writes both 0 and 1; the time step resolves every delay and transition
  within 1 % of 0.25 ps steps, `bench/liberty_step_accuracy.py`);
  `ogris/views/liberty.py` writes 7x7 delay, transition and internal-power tables over input
  slew 0.01-1.28 ns (20-80 %) x load 1-150 fF
  times the drive (each cell's tables carry the loads it was simulated at; max_capacitance is the
  last), leakage per state, rise/fall pin capacitance, VDD1 as a pg_pin at the corner's VDD1, fill
  and tap physical-only with dont_use/dont_touch, and per cell the worst-node Qcrit and LET
  threshold (`ogris_qcrit_fc`, `ogris_qcrit_node`, `ogris_let_th_mev_cm2_mg`; cached in
  build/liberty/qcrit). Latches are characterized from pin roles (data D, enable GATE, output Q;
  `liberty.roles`): latch group, D->Q and GATE->Q arcs, setup/hold_falling, min_pulse_width, as
  the kit's sg13g2_dlhq_1 (proved on that cell: `tests/test_10_liberty.py`); latches carry the
  Qcrit attributes too (worst stored-state loss, e.g. `"n1 Q=1"`), tie cells none (no input, no
  stored state). **Regenerate** (after any change to cells, sizes or the engine): `make`, then
  `.venv/bin/ogris lib -j N` (LEF + the three libraries; the characterization is cached per cell
  and corner in build/liberty/char, the Qcrit attributes in build/liberty/qcrit). Or the Liberty
  alone: `python -m ogris.views.liberty_read [-j N] [--no-qcrit] [--out DIR --check]`
  (`ogris/views/liberty_read.py` also reads the libraries back and checks them). Speed and
  accuracy of the engine: `bench/liberty_bench.py`, `bench/liberty_engine_compare.py`,
  `bench/liberty_step_accuracy.py`, `reports/liberty-engine.md`; calibration against the kit's Liberty:
  `bench/liberty_calibration.py`, `reports/liberty-calibration.md`. CI regenerates every library
  whole (all cells, three corners) and compares it byte for byte with the committed files (the
  Qcrit attributes apart: they are re-derived for two cells and checked against
  reports/qcrit-lat.md for the latches), re-simulates one point of every arc at every corner, and
  plants a halved delay, a wrong load index and a changed digit.
- Hardened buffers and clock buffers (issue 11): a small CMOS stage 1 (A -> n1) and the family's
  inverter as the output stage (n1 -> X; the output pin is X on every buffer, as on the kit's); the clock buffers' stage-1 P/N widths balance the
  rise and fall delays (`tools/clkbuf_balance.py`). Why, sizes and measurements:
  `cells/ogris_st_buf_x1/README.md`, `cells/ogris_nstvb_buf_x1/README.md`. Post-layout beside the
  kit's `sg13g2_buf_N` (clock buffers too: the kit has no clock buffer), with every node's Qcrit
  and the rise/fall mismatch: `reports/compare-buf.md`, `reports/compare-clkbuf.md`.
- Sizing study of the inverters (issue 10): `.venv/bin/python bench/size_inv.py -j 3 --report
  reports/sizing-inv.md` generates, extracts and strikes ST and NST-VB sizings per drive (1-D
  sweeps per device group, then refinements; the docstring says what was searched), with delay,
  dynamic power and leakage, and picks the smallest area that keeps CMOS < ST < NST-VB (5 % steps,
  tt and ss). Result: the ordering holds at every drive, but only beyond 6x the CMOS area;
  `reports/sizing-inv.md`. 60 candidates; the last full run about 65 minutes wall on 2 processes (results
  cached in build/sizing/).
- Block (issue 14): `make block` places and routes every logic cell and tie cell with fill cells,
  VDD1 on a Metal3 strap per row, kit DRC 0 and kit LVS match on the merged GDS; planted VDD1
  short/open fail its LVS (`reports/block.md`, `tests/test_13_block.py`, ~5 min on 2 cores).
  The block holds a two-phase chain of 37 latches (12 each of the reference, ST and NST-VB latch,
  one DICE), timed at typ and slow with the latches' Liberty (`reports/block.md`).
- Latch benches and charge study (issue 12): `ogris/sim/latch.py` (function against the Verilog model
  under Icarus, with the D/GATE-swap fault; D->Q, GATE->Q, setup/hold/minimum GATE pulse by
  bisection, power, leakage per stored state); the charge study takes latches from their data
  (`Cell.sequential`; storage pair N1/NQ from `params['storage']` or the netlist): stored states written,
  then held with D opposite, flip = stored state lost. `reports/qcrit-lat.md`.
- Latches (issue 12), built and verified like the cells above (kit DRC 0, LVS match, QA rows, LEF,
  Verilog model with an always block): `ogris_cmos_lat_x1`, `ogris_st_lat_x1`, `ogris_nstvb_lat_x1`
  (the document's reference, ST and NST-VB latches: only I1 swapped) and `ogris_dice_lat_x1`
  (DICE, beyond the document). Pins D, GATE (transparent while 1), Q, VDD, VSS (+ VDD1); the clock
  inverters are inside; Q is buffered. One generator (`ogris/layout/latch.py`) places blocks on the
  row template and joins nets on Metal2 levels; the NST-VB latch uses the NST-VB core on its left,
  its VDD1 Metal2 bar stops 0.43 um short of each cell edge (clear of the rails' Metal2). Topology,
  sizes, net names and what is inferred: `cells/<latch>/README.md`. Their Liberty entries come
  from pin roles (latch group, D->Q, GATE->Q, setup/hold_falling, min_pulse_width) and carry the
  Qcrit attributes of their worst stored-state loss (`reports/qcrit-lat.md`: the charge study).

Netlist names: SPICE is case-blind, so the document's inner nodes x and y are the nets `nx`
and `ny` (a net `y` would merge with the output pin `Y`); `ogris qcrit --node x|y` takes the
document's names.

Deviations from the statement of work: klayout-pex is used for extraction (Magic is not used as
a cross-check yet).
