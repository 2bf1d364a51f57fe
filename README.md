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
.venv/bin/ogris compare --function lat --corner tt       # the latches and sg13g2_dlhq_1: timing, power, leakage, Qcrit, node spacing, QPAR
.venv/bin/python bench/latch_report.py -j 3              # reports/qcrit-lat.md (charge study, MC, benches, area)
.venv/bin/ogris lib                      # lib/lef/*.lef and lib/liberty/ogris_<corner>.lib (typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C)
.venv/bin/ogris datasheet stinv_x1       # build/datasheets/<cell>.md
.venv/bin/python -m ogris.sim.vdd1 --report reports/vdd1.md   # VDD1 per corner, oxide stress, hysteresis
make block                               # the demonstrator through ORFS (end caps at every row end), kit DRC + LVS, ring check, OpenSTA at 3 corners (block/spec.toml): one summary line
make block HYBRID=1                      # the hybrid block: kit cells, only the latches OGRIS (ROWPATTERN site)
.venv/bin/python -m ogris.verify.libcheck lib/liberty/ogris_typ_1p20V_25C.lib -j 8   # independent check of a library
make libcheck                            # that check on every cell of the three libraries: reports/libcheck.md;
                                        # the test harness's planted faults through it: reports/libcheck-faults.md
.venv/bin/ogris goals                    # every goal of goals.toml, met or NOT MET, with the value its report holds
make release VERSION=1.0.0               # tags a release, refused while any goal is NOT MET
.venv/bin/python bench/ci_time.py --cores 0,1 --report reports/ci.md   # CI's wall time and CPU share on 2 cores, its profile
.venv/bin/python bench/speed.py --cores 0-7 --jobs 8 --cells all,half --identity REV --report build/speed.md
                                        # build and lib times from an empty build folder, growth per cell, byte identity
.venv/bin/python bench/ring_options.py --report reports/rings.md       # the guard rings' cost: widths, delay, Qcrit, end caps, QA
.venv/bin/python bench/mutation_review.py -j 4     # the mutation review's pins, each mutant applied to a copy: reports/mutation-review.md
```

Corners carry the kit's names (`typ_1p20V_25C`, `slow_1p08V_125C`, `fast_1p32V_m40C`, and
`sf_1p20V_25C`/`fs_1p20V_25C` for the skews); `tt`, `ss`, `ff`, `sf`, `fs` are their short forms,
accepted wherever a corner is asked for (one table: `ogris/sim/spice.py`).

`ogris build` prints one line per stage with its figure (devices netlisted, LVS match or the
mismatches, DRC errors by rule, guard rings open, uncontacted or out of reach) and exits non-zero
if any stage fails. Bad input (unknown cell, missing `PDK_ROOT`, a tool that fails) gives one line
on stderr and exit code 2, and no half-written file is left (netlists and GDS are written to a temporary name and moved into place).

## Tools and versions

The statement of work (Deliverables) names the tools: "Python 3.11 with klayout, numpy, scipy,
matplotlib and pytest; xschem 3.4; ngspice 45; klayout-pex; OpenROAD and OpenSTA". Every one is
installed here under its own name; none was replaced by a nearest one. `ogris.verify.tools.versions`
runs each one's version command (stopped after 60 s) and judges what it prints: a version the
statement of work gives is compared by the parts it states (xschem 3.4: 3.4.0 and 3.4.99 pass,
3.3.9, 3.5.0 and 3 (fewer parts) fail; ngspice 45: 45 and 45.2 pass, 44.2 and 46 fail; Python
3.11: 3.11.0 and 3.11.99 pass, 3.10.16 and 3.12.0 fail); a tool it names without a version passes
when its command prints one. A tool missing, a command that exits non-zero, crashes, is stopped or
prints no version is a failure with one line naming the tool, never a pass.

| tool | the statement of work | found here | how checked (command; test_18 test) |
|---|---|---|---|
| Python of the project venv `.venv` | 3.11 | 3.11.7 | `.venv/bin/python -V`; `test_installed_tool_versions_meet_the_statement_of_work`, `test_tool_version_just_inside_and_just_past` |
| klayout, numpy, scipy, matplotlib, pytest in `.venv` | named, no version | 0.30.12, 2.4.6, 1.17.1, 3.11.2, 9.2.0 | `importlib.metadata.version` run by `.venv/bin/python`; `test_installed_tool_versions_meet_the_statement_of_work` |
| xschem | 3.4 | 3.4.7 | `xschem --version`; `test_installed_tool_versions_meet_the_statement_of_work`, `test_tool_version_just_inside_and_just_past` |
| ngspice | 45 | 45 | `ngspice --version`; `test_installed_tool_versions_meet_the_statement_of_work`, `test_tool_version_just_inside_and_just_past` |
| klayout-pex | named, no version | 0.6.12 (in `.venv-pex`, Python 3.12.1) | `.venv-pex/bin/kpex --version`; `test_installed_tool_versions_meet_the_statement_of_work` |
| OpenROAD | named, no version | 26Q2 | `openroad -version`; `test_installed_tool_versions_meet_the_statement_of_work` |
| OpenSTA | named, no version | 3.1.0 | `sta -version`; `test_installed_tool_versions_meet_the_statement_of_work` |
| KLayout program on `PATH` | named, no version (klayout) | 0.30.8 | `klayout -v`; `test_installed_tool_versions_meet_the_statement_of_work` |

The limits of xschem, ngspice and Python are tested by stand-ins printing the versions listed
above. Every row's version command removed (off `PATH`, or a stand-in exiting 127) or garbled
(printing nothing, or no version) fails naming its tool: test_18
`test_a_removed_tool_version_command_fails_naming_it`, `test_a_garbled_tool_version_fails_naming_it`;
ngspice's killed by a signal and xschem's hanging past the stop:
`test_a_crashing_or_hanging_version_command_fails_naming_it`.

Deviation: klayout-pex runs in its own venv `.venv-pex` on Python 3.12 (3.12.1), because klayout-pex
0.6.12 needs Python 3.12 (its package metadata: `Requires-Python: >=3.12,<4.0`), while the project
is Python 3.11 (the statement of work's). The klayout module is 0.30.12 in both venvs; the KLayout
program on `PATH` is 0.30.8 (the statement of work gives no KLayout version).

The "found here" figures come from
`.venv/bin/python -c "from ogris.verify import tools; [print(v.line) for v in tools.versions()]"`
(and `.venv-pex/bin/python -V` for klayout-pex's Python) at commit b4ccd0b on 2026-12-18: every
row ok. The tests above were run at the same commit, `.venv/bin/python -m pytest -q
tests/test_18_hygiene.py -k "installed_tool_versions or tool_version_just_inside or
removed_tool_version or garbled_tool_version or crashing_or_hanging_version"`: 19 passed in 3 s
(cores not recorded).

## Layout of the repository

| path | what |
|---|---|
| `cells/<cell>/` | the source of each cell: its xschem schematic (`.sch`, `.sym`), written by `tools/mkschematics.py` from the registry; hardened cells also carry a README on the topology |
| `ogris/tech.py` | layers and rule values in nm, keyed by SG13G2 rule ID; `tests/test_01_tech.py` checks them against the kit's `sg13g2_tech_default.json` and `sg13g2.lyp` |
| `ogris/model.py` | the cell model: `Dev`, `Cell` (pins with directions, devices, generator, logic or `sequential` latch behaviour, `reference` = the cell it is hardened against, family data in `params`: storage pair, strike nodes, VDD1 bar) |
| `ogris/cells_cmos.py`, `ogris/cells_hardened.py`, `ogris/cells_latch.py` | one module per cell family: its devices and sizes, the cells it contributes (`cells()`). **A new family** = one module here added to `FAMILIES` in `ogris/cells.py`, its generator in `ogris/layout/` (added to `generators()`), and its cells' folders under `cells/`; no edit to qcrit, benches, Liberty, Verilog or datasheet code |
| `ogris/cells.py` | the registry: collects the families' cells, short names, `resolve` |
| `ogris/spicefile.py` | the one SPICE reader (xschem, klayout-pex, kit CDL); checked against klayout.db's reader on the kit's CDL and a case in klayout-pex's form (`tests/test_00_model.py`; no xschem or real klayout-pex netlist among them) |
| `ogris/schematic.py` | writes the xschem schematics; netlists them with xschem (the LVS reference) |
| `ogris/layout/` | `draw.py` primitives, `row.py` the 12-track row template and MOS row, `gen.py` one generator per topology, `nstvb_plan.py` the NST-VB floorplan, `nstvb.py` its drawing and routing, `nstvb_checks.py` its floorplan checks on the drawn shapes, `latch.py` the latches |
| `ogris/verify/` | `drc.py` (kit `run_drc.py`, parsed from the .lyrdb, markers attributed to cells), `lvs.py` (kit `run_lvs.py`, judged from the log and the lvsdb cross-reference), `rails.py` (connectivity of device-less cells), `xor.py` (XOR against every kit cell) |
| `ogris/sim/` | ngspice: `spice.py` (THE corner table, deck runner), `ngspice.py` (libngspice session, process pool), benches (`bench.py`, `latch.py`), the Liberty engine (`nldm.py` with its conditions, `nldm_comb.py`, `nldm_latch.py`; `nldm_kit.py` the kit's cells for its calibration), DC hysteresis/VOH, VDD1 and oxide stress; the charge study in `pulse.py` (eq. 1-7), `netlist.py` (netlist + node mapping), `strike.py` (bench + bisection solver), `qcrit.py` (cell API, report, CLI), `mc.py` |
| `ogris/build.py`, `ogris/cli.py` | the pipeline and the `ogris` command |
| `block/` | `make block`: ORFS platform for the `ogris12t` site (`platform/`, used through `PLATFORM_DIR`), demonstrator RTL/config (`design/`), the hybrid block (`hybrid/`), the timing spec of both (`spec.toml`: clocks, uncertainty, derates, IO, limits, corner-RC pairs; `spec.py` writes the SDC and checks what the flow used), `run.py` (flow, sign-off, RC corners, STA at three corners); `reports/block.md`, `reports/block-timing.md` |
| `tests/faults/` | the planted faults: deliberate test bugs that the tests apply to copies (`netlists.py`: a latch's D and GATE exchanged, VDD1 tied to VDD; `block_vdd1.py`: VDD1 shorted or open in the routed block's GDS; `libfaults.py`: damaged Liberty texts); no product module takes a fault switch (test_18 `test_no_fault_switch_in_the_product`) |
| `reports/` | short committed reports (`vdd1.md`) |

## The row template (`ogris/layout/row.py`)

12 Metal1 tracks of 0.42 µm: 5.04 µm high, on the site `ogris12t` of 0.48 µm. Metal1 rails
0.44 µm wide centred on the cell edges (VSS at the bottom, VDD at the top), so flipped rows share
them. Under the VSS rail a P+ substrate tie strip and under the VDD rail an N+ NWell tie strip
run edge to edge through every cell, contacted at every site (as in the kit's own cells), and so do
the two mid strips of the guard rings (below). No other Activ comes nearer than Act.b/2
(0.105 µm) to a cell edge; the NWell (VDD band), the PMOS implant and the tie implant run past the
edges, so abutting cells merge them.

**Placement rule.** Any placement of OGRIS cells on `ogris12t` rows is legal when each row ends
in an end cap: cells in any order, each as drawn or mirrored, fill cells (`ogris_fill_1/2/4`) of
any width between them, rows alternately flipped to share rails, any row width, and an end cap
(`ogris_tap`, 2 sites; OpenROAD `tapcell -endcap_master`) at each row end. The guard rings are the
rail strips, the mid strips that run edge to edge through every cell and fill cell (P+ at
y 1.90-2.20 µm, N+ at 2.68-2.98 µm in the VDD NWell), and the end caps' contacted P+ and N+ legs
that join them at the row ends: every NMOS lies inside a closed P+ ring (substrate tie, VSS) and
every PMOS inside a closed N+ ring (NWell tie, VDD). A tap cell inside a row ties the strips once
more and is legal anywhere.

**Ring contact rule.** Every point of every ring lies within 6 µm of a contact to its rail (VSS
for P+, VDD or VDD1 for N+), the kit's LU.d/LU.d1 reach (`row.RING_REACH`): the rail strips carry
a contact at every site, and each cell contacts its own mid strips (`row.ring_contacts`) so that
its own contacts reach every point of them (the per-cell rule). So no cell and no row has a width
limit, and fill cells may be of any width. The ring check (`ogris/verify/rings.py`) checks both
rules in the library QA below, beside the kit's DRC decks, which do not see an open ring (a row
whose fill cell lacks its P+ strip: 2 open NMOS, test_03 `test_a_fill_without_its_strip_opens_the_row`;
0 kit DRC markers, run not recorded).

(Phase 1 had inner ring strips contacted only in tap legs; with them a filler between two cells
that broke the strips left an Activ sliver, and cells wider than 11 µm could not sit between
`tapcell` taps: the row QA, `reports/row-qa.md`. The other option for closed rings, every cell closing its own with
P+ and N+ columns at both edges and no end caps, keeps device Activ 360 nm from each edge instead
of 105 nm; `bench/ring_options.py --report FILE` tabulates the widths it would take, computed
from the built cells' device extents, beside the widths as built, before the rings and of the
kit's cells. `reports/rings.md` is its report: the two options' widths, the area per family against
the kit, the delay and worst-node Qcrit at tt before and after, the end caps in the demonstrator and
the QA's verdicts.)

Utility cells: `ogris_tap`, `ogris_tiehi`/`ogris_tielo` (output from a transistor drain held by
a cross-coupled pair, never a gate on a rail), `ogris_fill_1/2/4`.

## Verification (run by `make test`)

- Every cell with a layout is rebuilt from source; the kit DRC (`run_drc.py --no_density`, main
  and maximal decks, nothing disabled) checks the library QA layout (`ogris/verify/drc.py`), and
  zero markers are required on each of its placements. With N workers (`ogris build -j N`) the
  layout is checked in N parts in parallel (`drc.partition`): whole placements, and the tall ones
  cut into pieces of 7 rows that share a row with the next, so every pair of neighbouring rows is
  checked whole; a marker two parts report counts once (test_03 `test_parallel_drc_finds_what_one_run_finds`).
  The guard rings made the QA's kit DRC about 2.7 times longer: one run over the 46 cells' QA
  layout took 691 s on the layouts of 008b897 and 1845 s on the ring layouts before the QA rows
  had end caps (their commit not recorded), most of it the maximal deck's LU rules, which grow
  every contact inside the Activ in 29 steps (the kit's `run_drc.py --no_density` with one thread,
  2026-12-17, an 8-core machine; `reports/row-qa.md`, section 'Guard-ring template'). Every row of the QA, and every cell alone, stands between two
  end caps (`ogris_tap`):
  - every cell alone (`tap | cell | tap`);
  - `abutment`: every cell beside every cell, as drawn and mirrored, rows alternately flipped;
  - `fill_sandwich`: per cell, `fill | cell | fill | cell mirrored | fill` for each fill width;
  - `random_s2026_r0..7`: 8 seeded random rows (seed 2026), each holding every cell (fill and tap
    cells included) in random order and orientation with random fill cells, and the same row
    reversed in the flipped row above;
  - `row_nstvb_fill1_nstvb`: `tap | nstvb_inv_x1 | fill_1 | nstvb_inv_x1 mirrored | tap`, the row
    that failed on the phase-1 template (Act.d 2, pSD.g 2, pSD.k 1: `reports/row-qa.md`, section
    'Phase-1 template', which names what is recorded of its run).
  A DRC deck whose klayout crashes (the kit script then writes a traceback and no merged
  `_full.lyrdb`) fails with one line, as does a signal-killed LVS. KLayout 0.30.8 crashed (SIGSEGV)
  in the maximal deck on the QA layout with one thread per core (2 of 2 runs on the phase-1
  layouts, the same section of `reports/row-qa.md`), so DRC runs with one thread.
- The guard rings (`ogris/verify/rings.py`, build stage `rings`): on the same QA layout, one check
  (framed) judges every placement: every NMOS Activ inside a hole of the merged P+ tie Activ,
  every PMOS inside a hole of the merged N+ tie Activ, and every point of every tie Activ within
  6 µm (grown inside the tie) of a contact whose Metal1 net is its rail (VSS; VDD or VDD1);
  problems are attributed to placements by position, as DRC markers are. Each cell's own GDS is
  judged by the per-cell rule (framed=False: contacts only, a lone cell's rings being open by
  design). A cell's `rings` stage ("0 open, 0 uncontacted, 0 out of reach") covers its own GDS
  and every QA placement that holds it, so a broken row fails every cell in it; a placement of
  its own (abutment, a random or directed row) gets a line too, and any problem fails the build
  and the cell's record (`ogris lib` and `ogris datasheet` require `lvs`, `drc` and `rings` on
  record). A check that cannot run (no Activ, Cont or Metal1 shapes, an unreadable or missing
  GDS, an exception) fails, never passes.
- Views only from clean builds: `ogris build` keeps a record per cell (`build/results/cells/<cell>.json`:
  its stages and the SHA-256 of the GDS and netlist they judged). `ogris lib` and `ogris datasheet`
  regenerate the layout and netlist and refuse, with one line naming the cells, any cell whose
  record is missing, failed, or hashes to other sources; nothing is written then. GDS are
  written without timestamps, so the same drawing gives the same bytes.
- Reproducible numbers across machines: glibc picks exp/log/pow/atan by the CPU (FMA/AVX2/AVX
  variants round some results differently in the last bit), and a last-bit difference now and
  then flips a step decision of a transient, so another machine gave other 4-digit table values
  (CI's fast-corner Liberty differed from the committed one in 10 lines of `ogris_st_buf_x4`;
  native vs baseline libm moved 30 of 312 values of `ogris_nstvb_inv_x2` at ss by up to 1.5e-4,
  the others by under 1e-11; both runs not recorded). `make` exports
  `GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX,-AVX2,-FMA,-FMA4` (glibc's baseline paths, on every
  x86-64 CPU), `ogris` sets it for every subprocess, and the simulation pool spawns its workers
  with it when the calling process did not start with it (`ogris/__init__.py`,
  `tests/test_14_repro.py`). klayout-pex and klayout are pinned to the versions the committed
  figures were made with. A cell's characterization, at full precision (before the libraries'
  4 digits), is the same in a fresh pool worker, in a worker that characterized another cell at
  another corner before, with 2 workers at once, and with numpy's SIMD dispatch lowered from
  X86_V3 (AVX2/FMA3) to X86_V2 (test_10 `test_characterization_is_the_same_whatever_the_worker_did_before`:
  `ogris_cmos_inv_x1` at typ on a 2x2 grid, after `ogris_st_inv_x1` at slow); the libraries
  themselves are compared at their 4 digits (`test_committed_libraries_equal_the_regenerated_ones`).
- Extracted netlists in a canonical order (`ogris.verify.pex.canonical`): klayout-pex numbers
  devices and internal nets in the order its threads finish (its LVS step runs the kit deck with
  22 threads whatever `--threads` says), so the same GDS extracted twice on a loaded machine came
  out reordered in 9 of 42 cells, and a reordered netlist moved table values by about 1e-6
  (`ogris_nstvb_clkbuf_x2` typ: 0.0717750 vs 0.0717749, one side of a 4-digit rounding each; this
  failed the byte-for-byte Liberty check on a fresh clone; these runs not recorded). Named nets keep their names, internal
  nets are named by colour refinement of what they connect, devices and capacitors are sorted;
  reordered, renamed and drain/source-swapped copies give one text, a moved gate or a changed
  capacitor another (test_14).
- xschem and KLayout run with a private HOME each, so parallel runs on a machine that never ran
  them do not race for `~/.xschem`; `.ci/run` runs `make test` with a fresh, empty HOME.
- LVS with the kit's KLayout deck against the xschem netlist: match only when the log says so,
  every circuit and net pair in the lvsdb is in state Match (a net also MatchWithWarning, an
  ambiguous pairing), every device pair is Match (KLayout pairs a device whose W or L differs, by
  as little as 0.1 nm, as MatchWithWarning; that run not recorded) and every pin is paired with its name.
- The layout gates have a case at their limit that passes and one just past it that fails (all
  gates: the Gates table below): Metal1 and GatPoly stubs at M1.b and Gat.b and a Metal1 line at
  M1.a are clean, 5 nm under each gives exactly one marker of that rule (one DRC run); the
  reference netlist's W or L 1 nm off either way fails LVS; a Metal1 bar overlapping or touching the
  VSS rail of a fill cell shorts VDD to VSS (rails check), 5 nm short of it does not; a copy of a
  kit cell is flagged by the XOR, also mirrored and in a boundary a site wider, one Metal1 shape
  moved 5 nm is not; a LEF pin rectangle 5 nm outside its pin shape fails. Other planted faults:
  the only contact of the PMOS gate removed (LVS mismatch); a copy of the NST-VB netlist with VDD1
  tied to VDD (`tests/faults/netlists.py`: the output-high check fails).
- XOR of Activ, GatPoly and Metal1 of every cell against every kit cell, whatever its width: none
  equal (a pair whose layer areas differ is different without an XOR).
- A cached result is reused only under the key of what made it (`ogris/provenance.py`): every cache key (benches,
  latch benches, the charge study of `ogris compare`, the Liberty characterization and Qcrit
  attributes, the independent check's decks and boundaries, extractions, the bench/ scripts)
  holds the source of every ogris module the cache's module reaches by its imports, the
  `ngspice --version` text and the libngspice bytes, sha256 of the kit files the decks read
  (`cornerMOSlv.lib` and every file it includes, `osdi/*.osdi`, the kit `.spiceinit`, the stdcell
  CDL/Verilog), the libm pin, and for extractions the installed klayout-pex/klayout and kpex's
  SG13G2 tech files; besides the corner's values and VDD1 (test_18
  `test_cache_keys_change_with_what_made_them` changes each of these; the Python, numpy and scipy
  versions are not in the key). Written atomically; a failed or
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
  and applies 38 planted faults (`tests/faults/libfaults.py`: cell_rise/cell_fall swapped,
  transitions swapped, each of 16 entry types x2 and x0.5, unateness exchanged, setup given the
  hold values, min_pulse_width given its table's smallest value, max_capacitance at the first
  load index) to a copy of each library: every one must fail. `make libcheck` checks every cell
  of the three libraries and writes `reports/libcheck.md` (per entry type and corner: points,
  median and worst difference; wall time), then runs the faults through the same check and writes
  their table, `reports/libcheck-faults.md` (`tests/faults/libfaults.py`). Checks and faults
  together took 161 s from an empty simulation cache with -j 8 on 8 cores, 639 s with -j 2 on 2
  (`taskset -c 0,1`) (`bench/libcheck_report.py`, commit ba53da7 + the changes committed as
  c0d21c4, 2026-12-17, the three corners, on the libraries before the guard rings); the run of
  the committed `reports/libcheck.md` (its run line: -j 2 on an 8-core machine, commit 39674ad) took 1977 s
  with the simulation cache as found.
- An independent check of the reports (`ogris/verify/reportcheck.py`, `tests/test_16_reportcheck.py`):
  every figure of `reports/compare-inv.md`, `compare-buf.md`, `compare-clkbuf.md`, `qcrit-inv.md`, `qcrit-lat.md` and the DC rows of
  `vdd1.md` for one cell per function and topology (inv, buf, clkbuf x2 in CMOS, ST, NST-VB; the
  four latches) re-measured by decks of its own under the conditions each report states (delay,
  slew, P_dyn, leakage per state, the worst node's Qcrit by strikes on the net mapped from the
  schematic, the latches' bench table); `python -m ogris.verify.reportcheck [--corner tt|ss]`
  (test_16 runs it at tt; ss only by the command). Reports of figures the report check does not
  cover: 1 (`reports/compare-lat.md`: the latches' bench figures there come from the engine whose
  figures in `qcrit-lat.md` it does check; its node spacing and QPAR are tested by test_06; goal
  `reportcheck_coverage`, counted by test_16 `test_reports_the_check_leaves_out_are_counted`).
- NST-VB inverter inputs are not purely capacitive: a falling input, until the booster flips,
  takes the booster's VDD1-held node through the pass transistor MN7, a DC current out of the pin
  (DC sweep, extracted netlists, typ: 58.8 uA at x1, 0.71 mA at x8; ss 34 uA / 0.41 mA; ff 99 uA /
  1.19 mA; on the layouts before the guard rings, run not recorded). An NLDM pin holds a capacitance only: the Liberty lists the charge of the middle
  slew's ramp (0.16 ns), and a slower falling input draws more (at 1.28 ns the falling ramp's
  charge is about 3.4x the listed fall capacitance of `ogris_nstvb_inv_x1` at typ; run not recorded). The datasheet's DC table
  gives the input current per corner and says so. The buffers' inputs drive a CMOS stage: gate
  leakage only.
- The mutation review (`reports/mutation-review.md`): single-line changes of the judging code drawn at
  review with a fixed seed (a score, never a gate), and each survivor written as a deliberate test bug,
  `tests/faults/mutants/<id>.patch`, with the tests that pin it. `bench/mutation_review.py` applies each
  to a fresh copy of the tracked files and runs its tests there (they must pass unchanged and fail on
  the change); test_20 checks that the report, the patches and the named tests agree, and the goal
  `mutation_survivors_unpinned` counts the survivors not pinned yet. `make test` applies no mutant.

### Goals: the one list of figures not yet met

`goals.toml` holds every goal the project has set itself (the statement of work, the
README and the reports): its limit, the sense of the comparison, the condition it is measured at,
where it was set, and the report place that holds the measured figure (never a number written in
the file: `ogris/goals.py` reads it from the report each time; a missing report, table, row or
column is an error, a text where a figure belongs a miss). `ogris goals` prints each goal as met or
NOT MET with its measured value; `.ci/run` prints the NOT MET list after the tests, whatever they
gave; `make release VERSION=x.y.z` refuses while the list has a row. A goal that is met stays in
the file. CI's own wall time on 2 cores is one of them (`ci_wall_2_cores`: `bench/ci_time.py`
writes `reports/ci.md`, against the statement of work's 60 minutes; `ci_wall_2_cores_headroom`
asks for half of the 2528 s once measured, room for the next cells and corners), and so are the
library designer's rebuild and views on 8 cores (`build_all_8_cores`, `lib_all_8_cores`:
`bench/speed.py`, `reports/speed.md`, which also holds CI's profile and what bounds it from below:
the kit DRC of the QA rows and the characterization's simulations). Nothing else is skipped: no test calls skip or xfail, and an empty parametrize list
fails at collection (`pyproject.toml`); a loop that asserts is meant to assert first that it has
something to loop over (kept by review: no test checks these two).

### Gates: every limit, with a case just inside and one just past it

Each gate below is one named limit and one decision function, used by the code that decides and
by its tests. Each gate below has, beside its normal case, a case just inside its limit that must pass
and one just past it that must fail, on each side and for each kind it judges ("just": one grid
step of 5 nm for geometry, one unit of the last printed digit for tool text, 1 % of the tolerance
for numbers; a limit written "≥"/"≤" passes on the limit itself). The last column names the tests
that remove each input the gate reads (a file, section, layer or value missing) and that garble it
(empty, truncated, an unparsable line, a value that is no number): each must fail with one line
naming that input, never pass, count 0 or skip. The column "stated (code = value)" gives every limit
a gate judges once, as `FILE:NAME = LITERAL` and its unit, and "source" where it comes from and why;
test_17 `test_gate_table_states_each_limit_as_the_code_does` compares each stated literal with the
value the code uses (a limit stated twice, one it cannot find or parse, a row without one, or a
constant of the "limit" column left out fails too), and the just-inside and just-past cases are
written from the stated values.

| gate | limit | stated (code = value) | source | decided in | just inside (passes) | just past (fails) | tests | removed / garbled input |
|---|---|---|---|---|---|---|---|---|
| kit DRC, one marker | 0 markers per placement (every rule of the main and maximal decks) | none: 0 markers per placement, no constant (the rules are the kit decks') | statement of work, CI: the kit's run_drc.py --no_density, zero errors on each cell and on an abutment array | `drc.check_many` → `build.drc_steps` | Metal1 stubs at M1.b (180 nm), a GatPoly stub at Gat.b (180 nm), a Metal1 line at M1.a (160 nm): 0 markers | each 5 nm under: exactly one marker of that rule; a built cell with no placement in the run fails; a marker spanning two placements counts for both, one of no area for the placement that holds it; `DrcResult.clean` false with one marker | test_03 `test_planted_spacing_faults_fail_drc`, `test_a_built_cell_missing_from_the_drc_run_fails`; test_03 `test_drc_result_is_clean_only_with_no_marker`, `test_a_marker_between_two_placements_counts_for_both` | test_03 `test_a_drc_run_without_its_report_or_a_deck_fails`, `test_a_garbled_drc_report_fails` |
| guard rings | every NMOS (PMOS) Activ inside a hole of the merged P+ (N+) tie Activ; every tie Activ point within 6000 nm (LU.d/LU.d1) of a contact on its rail's net, grown inside the tie; per QA placement and per cell's own GDS (contacts only) | `ogris/layout/row.py:RING_REACH = 6000` nm; `ogris/verify/rings.py:REACH = 6000` nm; `ogris/verify/rings.py:STEP = 200` nm (growth step); the enclosure: none, a closed ring | statement of work, Cells: a P+ guard ring around NMOS and an N+ ring around PMOS; the reach: the kit's rules LU.d and LU.d1 (every point of a tie within 6 µm of its contact); the growth step written in this project, under Act.b so that a step never crosses to another tie | `rings.check` (`enclosure_problems`, `reach_problems`), `rings.check_many` → `build.ring_steps` | a P+ and an N+ strip ending exactly 6000 nm from its only contact's edge; a row closed by an untouched copy of the end cap; the built cells alone and in every QA row | 6005 nm: exactly one out-of-reach problem (a 5 nm piece), for P+ and N+; an end cap without its P+ (N+) leg: each NMOS (PMOS) of its row open; a copy of `ogris_fill_2` without its P+ strip between two cells: the row's NMOS open; the only P+ mid-strip contact of `ogris_cmos_inv_x1` removed, or a strip contacted on the other rail: uncontacted; `ogris_st_inv_x8` with only its leftmost P+ strip contact: the strip out of reach from exactly 6000 nm past it; no Activ, Cont or Metal1, Activ on another datatype, an unreadable or missing GDS: raises, the cell's stage fails; one bad row among good rows: only it reported; the routed demonstrator without one end cap beside a CMOS cell: open rings in that row only, without any end cap more; a problem spanning two placements reported for both | test_13 `test_routed_block_without_one_end_cap_has_open_rings`; test_03 `test_reach_limit_just_inside_and_past`, `test_a_removed_ring_side_opens_the_row`, `test_a_fill_without_its_strip_opens_the_row`, `test_a_removed_ring_contact_leaves_the_strip_uncontacted`, `test_a_wide_cell_with_one_strip_contact_is_out_of_reach`, `test_a_tie_contacted_to_the_wrong_net_is_uncontacted`, `test_a_ring_check_without_its_input_fails_loudly`, `test_a_garbled_gds_fails_the_rings_stage`, `test_one_bad_row_among_good_rows_is_reported_alone`, `test_rings_of_the_finished_cells`, `test_every_qa_row_between_end_caps`, `test_cell_drc_and_lvs`; test_03 `test_a_ring_problem_spanning_two_placements_counts_for_both` | test_03 `test_a_ring_check_without_its_input_fails_loudly`, `test_a_garbled_gds_fails_the_rings_stage` |
| kit LVS, device parameters and port order | exact W and L (KLayout pairs a changed device as MatchWithWarning: a device pair must be Match); the reference's `.subckt` ports in the order the cell's family module declares (`Cell.pins`, the order of the Verilog model, the Liberty pins and every bench: KLayout pairs pins by name) | none: a match (every device pair Match, W and L equal) and the declared port order, by equality | statement of work, CI: LVS with the kit's KLayout deck matches a schematic not derived from the layout; What stands behind the commands: the netlist xschem writes is the LVS reference | `lvs.parse`, `lvs.port_order_problems` (`lvs.run_lvs`) | the reference netlist as written: match (ogris_cmos_inv_x1, ogris_st_lat_x1, ogris_nstvb_inv_x1) | MN0 W +1 / -1 nm, L +1 / -1 nm: mismatch named at the device; two ports exchanged in the `.subckt` line only, A/Y and A/VDD (ogris_cmos_inv_x1), D/Q, Q/VSS and D/GATE (ogris_st_lat_x1), A/Y and Y/VDD1 (ogris_nstvb_inv_x1): exactly one port-order line, the kit's comparison finding nothing; one port moved, missing or added; no `.subckt` of the cell, an empty netlist, no netlist: raises naming the file; the label of pin A removed from the layout: the one-sided pin pair named, never a crash | test_03 `test_changed_reference_width_fails_lvs`, `test_a_port_order_swap_fails_lvs`, `test_port_order_check_on_its_own` | test_03 `test_an_lvs_run_without_its_log_or_report_fails`, `test_a_garbled_lvs_report_fails`, `test_lvs_without_its_layout_or_reference_netlist_fails`, `test_lvs_with_a_garbled_reference_netlist_fails`; test_03 `test_a_layout_pin_without_its_label_is_a_port_mismatch` |
| rails of device-less cells | VDD and VSS apart, every Metal1 on a labelled net | none: connectivity (VDD and VSS two nets, every Metal1 on a labelled one) | statement of work, Cells: its own tie, tap and fill cells with Metal1 rails; LVS has no device to compare in them | `rails.check` | a bar from VDD ending 5 nm above the VSS rail | touching or 5 nm over the rail: short; 5 nm short of both rails: unlabelled Metal1; VSS label removed | test_03 `test_rails_check_catches_a_short` | test_03 `test_a_rails_check_without_its_layout_metal_or_labels_fails`, `test_a_garbled_layout_fails_the_rails_check` |
| XOR against the kit | XOR area 0 = a copy (every kit cell, any width) | none: an XOR area of 0 is a copy (equality) | statement of work, CI: a KLayout XOR of diffusion, poly and first metal finds no cell equal to a kit cell | `xor.XorResult.equal`, `xor_against_kit` | one Metal1 shape moved 5 nm: not a copy | exact copy, mirrored, in a boundary a site wider on either side: flagged | test_04 | test_04 `test_xor_without_the_kit_layout_or_ours_fails`, `test_xor_with_a_garbled_layout_fails` |
| pin on a routing track | a vertical track ≥ `PIN_TRACK_MARGIN` (20 nm) inside both pin edges; ≥ `PIN_Y_TRACKS` (2) horizontal tracks | `ogris/layout/row.py:PIN_TRACK_MARGIN = 20` nm; `ogris/layout/row.py:PIN_Y_TRACKS = 2` tracks; `ogris/tech.py:M1_PITCH = 420` nm (horizontal track pitch); the vertical tracks on the site grid (cell boundary) | statement of work, Cells: Metal1 rails and pins; project goal: the router reaches every signal pin from above, on a vertical track that lies on the pin 20 nm inside both its edges, and along the row, on 2 horizontal tracks | `row.pin_on_tracks`, `holds_track` | track exactly 20 nm from the left or right edge; 2 tracks | 15 nm from either edge; 1 track | test_03 `test_pin_on_tracks_at_and_past_its_limits`, `test_signal_pins_on_routing_tracks` | test_03 `test_pins_on_tracks_without_the_layout_pin_or_label_fail`, `test_pins_on_tracks_of_a_garbled_layout_fail` |
| cell boundary | width k x 480 nm, height 5040 nm | `ogris/tech.py:SITE_W = 480` nm; `ogris/tech.py:ROW_H = 5040` nm | statement of work, Cells: a 12-track row, 5.04 µm high on a 0.48 µm site, its own SITE | `row.boundary_problems` | every cell | width or height 5 nm off either way; a copy with its boundary 5 nm wider | test_03 `test_boundary_one_grid_step_off_the_sites_is_caught`; test_08 | test_03 `test_a_cell_without_its_boundary_fails`, `test_a_garbled_boundary_fails` |
| NST-VB floorplan | width ≤ its registered sites; VDD1 island ≥ NW.b1 + the edge leg's NWell (2295 nm) from each edge, top ≤ 4650 - NW.b1, 2 x bottom ≥ NW.b1; band bottom ≥ 4650 (the edge legs aside); buffer band ≥ NW.b1 from the island; P+ Activ inside the island; NMOS ≥ NW.d (310 nm) from every NWell; device Activ ≥ Act.b/2 (105 nm) from the edges | `ogris/tech.py:RULES["NW_b1"] = 1800` nm; `ogris/tech.py:RULES["NW_d"] = 310` nm; `ogris/layout/nstvb_plan.py:ISLAND_EDGE = 2295` nm; `ogris/layout/nstvb_plan.py:LEG_NW = 495` nm; `ogris/layout/nstvb_checks.py:ROW_ABOVE_NW_Y = 4650` nm; `ogris/layout/nstvb_checks.py:NEIGHBOUR_NW_IN = 240` nm; `ogris/layout/nstvb_checks.py:NEIGHBOUR_NW_Y = 2430` nm; `ogris/layout/row.py:EDGE = 105` nm; the width against the cell's registered sites: none, a count | the kit's rules NW.b1 (NWell space, different nets: the VDD1 island to every VDD NWell), NW.d (NWell to N+ Activ) and Act.b (Activ space, half of it on each side of a cell edge); project goal: any neighbour, mirrored or in a flipped row, abuts an NST-VB cell (statement of work, Cells: a 12-track row on its own SITE) | `nstvb.floorplan_problems`, `island_problems`, `nmos_problems` | each distance exactly at its limit (most cells sit there) | each distance 5 nm past; one site fewer than the width | test_08 `test_width_at_and_past_max_sites`, `test_island_distances_at_and_past_their_limits`, `test_nmos_distances_at_and_past_their_limits` | test_08 `test_a_floorplan_without_a_layer_fails`, `test_a_garbled_floorplan_fails` |
| VDD1 span and clear of rails | Metal2 of the track from y0 ≥ 430 nm to y1 ≤ 4610 nm, none outside it in its x band | `ogris/layout/nstvb.py:VDD1_Y_MIN = 430` nm (y0; y1 = row height - 430); `ogris/layout/nstvb.py:VDD1_HW = 135` nm (half width of the x band); `ogris/tech.py:VDD1_M2_X = 240` nm (centre of the x band) | statement of work, What stands behind the commands: VDD1 enters on its own Metal2 track, never on the shared rails; the kit's rule Mn.b (Metal2 space, 210 nm) from the rails' Metal2 footprint (half the 440 nm rail) | `nstvb.vdd1_span_problems` (the generator refuses too), `vdd1_clear_of_rails` | span (430, 4610); a bar starting exactly at y0 or ending at y1 | (425, 4610), (430, 4615); a bar from y0 - 5 or to y1 + 5 nm | test_08 `test_vdd1_span_at_and_past_its_limits`, `test_vdd1_bar_over_a_rail_is_caught`; test_13 | test_08 `test_a_vdd1_track_without_its_metal2_or_span_fails`, `test_a_garbled_vdd1_span_fails` |
| LEF pin on its shape | both RECT corners inside the layout pin shape | none: containment (the RECT's corners inside the pin shape, edges on its edges) | statement of work, CI: a LEF pin moved off its shape is caught | `lef.check` | the committed RECTs (edges on the shape) | each edge 5 nm outward; a pin missing | test_09 `test_pin_edge_one_grid_step_out_is_caught`, `test_missing_pin_is_caught` | test_09 `test_lef_check_without_its_lef_layout_or_rect_fails`, `test_a_garbled_lef_fails_the_pin_check` |
| committed LEF | byte equality with the regenerated files | none: byte equality | statement of work, CI: the committed LEF and Liberty equal the regenerated ones | `lef.stale` | a fresh copy | one changed character; a missing file | test_09 `test_one_changed_character_is_stale` | test_09 `test_a_lef_without_its_committed_copy_or_layout_is_refused`, `test_a_garbled_committed_lef_or_layout_is_refused` |
| rule values vs the kit | equal to 1 nm (1 nm² for areas) | none: equality, each value rounded to 1 nm (1 nm²) | statement of work, What stands behind the commands: layout from Python scripts on klayout.db that follow the kit's rule values | `tech.kit_rule_problems` | the committed values | one rule 1 nm (or 1 nm²) off either way | test_01 `test_a_rule_one_nm_off_fails` | test_01 `test_a_rule_table_without_its_file_section_or_value_fails`, `test_a_garbled_rule_table_fails` |
| schematic devices | equal device list | none: equality of the device lists | statement of work, What stands behind the commands: every cell's source is an xschem schematic of sg13_lv_nmos and sg13_lv_pmos | `schematic.compare` | the registry's netlist | MN0 5 nm wider or narrower | test_02 `test_altered_width_is_detected` | test_02 `test_a_schematic_netlist_without_its_file_subckt_device_or_width_fails`, `test_a_garbled_schematic_netlist_fails` |
| NST-VB output high | VDD - VOH ≤ `VOH_MARGIN` (30 mV) | `ogris/sim/dc.py:VOH_MARGIN = 0.03` V | statement of work, Proof: tying VDD1 to VDD fails the NST-VB output-high check; project goal: 30 mV, 2.5 % of VDD at tt, which the output high meets with the measured VDD1 (0 mV low, the vdd1 report) and misses by more than 0.1 V with VDD1 tied to VDD | `dc.voh_ok` (`voh_check`, the vdd1 report) | 29.7 mV low at tt and ss VDD; real: VDD1 1.3407 V (tt, 29.51 mV) and 1.2125 V (ss, 29.22 mV) | 30.3 mV low; real: VDD1 1.3375 V (tt, 31.26 mV), 1.2093 V (ss, 30.78 mV); a copy of the netlist with VDD1 tied to VDD | test_05 `test_voh_margin_just_inside_and_just_past`, `test_voh_check_flips_at_the_margin`, `test_nstvb_voh_and_vdd1_tied_copy` | test_05 `test_voh_check_without_its_measurement_fails`, `test_a_garbled_voh_measurement_fails` |
| hysteresis, VOL | VT+ - VT- > `HYST_MIN` (50 mV); VOL < `VOL_MAX` (50 mV), the 8 hardened inverters at tt and ss | `ogris/sim/dc.py:HYST_MIN = 0.05` V; `ogris/sim/dc.py:VOL_MAX = 0.05` V | project goal: hysteresis, the Schmitt-trigger action the ST and NST-VB topologies exist for, above 25 steps of the 2 mV DC sweep, so that it is never a sweep's rounding; VOL within 50 mV of VSS, far inside the 0.2 VDD the functional walks read as 0 | `dc.dc_problems` | 50.5 mV; 49.5 mV | 50.0 and 49.5 mV; 50.0 and 50.5 mV | test_05 `test_dc_limits_just_inside_and_just_past` | test_05 `test_dc_check_without_its_measurement_fails`, `test_a_garbled_dc_measurement_fails` |
| VDD1 fixed point | \|VDD + Vth - VDD1\| < `VDD1_TOL` (0.5 mV), re-measured at the returned VDD1 | `ogris/sim/vdd1.py:VDD1_TOL = 5e-4` V; `ogris/sim/vdd1.py:ITERATIONS = 10` steps | statement of work, What stands behind the commands: VDD1 = VDD + Vth,n from the Vth ngspice reports for the sized device at each corner; project goal: the fixed point to half of the 1 mV VDD1 is stated to, in at most 10 steps (VDD1 moves the bias only slightly) | `vdd1.converged`, `fixed_point` | 0.99 x tol either way | 1.01 x tol either way; an oscillating map; an unreachable tolerance raises | test_05 `test_vdd1_fixed_point_just_inside_and_just_past` | test_05 `test_vdd1_without_its_vth_fails`, `test_a_garbled_vth_fails` |
| booster static current | < `STATIC_MAX` (1 nA), I(VDD) and I(VDD1), A = 0 and 1 | `ogris/sim/vdd1.py:STATIC_MAX = 1e-9` A | project goal: the booster draws no static current in either input state, leakage only (at most 0.75 nA measured, ss, the vdd1 report), far under a device left on | `vdd1.static_ok` | 0.99 nA | 1.01 nA in each current; exactly 1 nA in any one current (strict) | test_05 `test_static_current_just_inside_and_just_past`, `test_static_current_exactly_on_the_limit_fails` | test_05 `test_static_current_without_its_measurement_fails`, `test_a_garbled_static_current_fails` |
| oxide stress (report) | \|VGS\|, \|VGD\| ≤ `VGS_MAX` (1.65 V); \|VDS\| ≤ `VDS_MAX` (1.5 V) | `ogris/sim/spice.py:VGS_MAX = 1.65` V; `ogris/sim/spice.py:VDS_MAX = 1.5` V | the kit's sg13_lv device rating (VGS at 125 °C, VDS); statement of work, What stands behind the commands: VDD1's oxide-stress margin recorded in the datasheet | `vdd1.over_limit` | 1.6499 V, 1.4999 V, and on the limits | 1.6501 V, 1.5001 V, each quantity | test_05 `test_oxide_stress_limits_just_inside_and_just_past` | test_05 `test_oxide_stress_without_its_measurement_fails`, `test_a_garbled_oxide_stress_fails` |
| RC bench proof | ±`RC_TOL` (1 %) of the closed-form calculation | `ogris/sim/bench.py:RC_TOL = 0.01` (fraction) | statement of work, Phase 1: extracted ngspice benches; project goal: the bench within 1 % of an ideal-switch RC inverter's closed forms, a fifth of the 5 % the CMOS cells are held to against the kit | `bench.rc_problems` | ±0.99 % for delay and slew rise/fall, P_dyn, each leakage state | ±1.01 % each; a missing state | test_06 `test_rc_limits_just_inside_and_just_past`, `test_bench_reproduces_rc_closed_form` | test_06 `test_rc_proof_without_its_measurement_fails`, `test_a_garbled_rc_measurement_fails` |
| functional read level | 1 at ≥ 0.8 VDD, 0 at ≤ 0.2 VDD, else X (combinational and latch walks) | `ogris/sim/bench.py:SETTINGS["vlo"] = 0.2` (x VDD); `ogris/sim/bench.py:SETTINGS["vhi"] = 0.8` (x VDD); `ogris/sim/latch.py:SETTINGS["vlo"] = 0.2` (x VDD); `ogris/sim/latch.py:SETTINGS["vhi"] = 0.8` (x VDD) | statement of work, CI: ngspice on the extracted netlist matches the Verilog model, and cells with no logic get a stated DC test instead (here the tie cells' output level); project goal: 20 % and 80 % of VDD, the ends of the 20-80 % transition the benches measure | `bench.read_level` | on each threshold, at 1.2 and 1.08 V | 2.4 mV on the wrong side: X | test_06 `test_read_level_at_the_thresholds` | test_06 `test_functional_walk_without_a_read_level_fails`, `test_a_garbled_read_level_fails` |
| latch function walk | every latch of the registry (`Cell.sequential`): its klayout-pex netlist under ngspice matches its Verilog model (Icarus) over the 16-step walk, read at the end of each 1 ns step, at tt and ss (statement of work, CI: a typical and a slow corner); the verdict agrees with the latch's `function` row of reports/qcrit-lat.md; a row MISMATCH is a listed miss only while the walk still fails and goal `latch_function_walk` is NOT MET with that row among its misses | none: a match at every step (equality with the Verilog model's values); the read levels: functional read level | statement of work, CI: ngspice on a netlist with klayout-pex parasitics matches the Verilog model at a typical and a slow corner, the latches included | `latch.walk_verdict` (`latch.report_function`, and the goal list of goals.toml) | every walk matching where its row says match; a walk failing where its row says MISMATCH and the goal lists it (today the NST-VB latch at ss; made-up rows too) | made-up rows: one latch alone one step wrong at one corner while the rest match; a match where the row says MISMATCH (the stale row named); a miss the goal does not list (a copy of goals.toml allowing one); a walk that did not run or lost a step; each latch's netlist (and sg13g2_dlhq_1's) with D and GATE exchanged, at tt and ss, where the netlist's own walk matches (where it is the listed miss the copy is not judged, and the case says so) | test_12 `test_functional_match`, `test_walk_verdict_one_latch_alone_past`, `test_walk_verdict_each_side`, `test_walk_verdict_a_miss_the_goal_does_not_list_fails`, `test_walk_verdict_a_walk_that_did_not_run_fails`, `test_dgate_swapped_copy_fails_the_function` | test_12 `test_walk_verdict_without_the_report_or_its_row_fails`, `test_walk_verdict_with_a_garbled_function_cell_fails` |
| output parasitic | extracted C on the output > `C_OUT_MIN` (0.05 fF) | `ogris/sim/bench.py:C_OUT_MIN = 0.05` fF | statement of work, Phase 1: extracted ngspice benches; project goal: more than 0.05 fF on a cell's output, so that a netlist without parasitics is never taken for an extracted one | `bench.output_cap_problems` | 0.0505 fF | 0.0495 fF | test_06 `test_output_cap_limit_just_inside_and_just_past` | test_06 `test_output_cap_without_its_netlist_pin_or_caps_fails`, `test_a_garbled_output_cap_netlist_fails` |
| capacitor charge proof | Qcrit = C x VDD/2 within `CHARGE_TOL` (2 %); bracket ≤ `TOL`; delivered-charge error < `Q_ERR_MAX` (0.2 %) | `ogris/sim/strike.py:CHARGE_TOL = 0.02` (fraction); `ogris/sim/strike.py:TOL = 0.005` (fraction, the final bracket); `ogris/sim/strike.py:Q_ERR_MAX = 0.002` (fraction) | statement of work, Proof: the bisection reproduces a plain capacitor node's charge, C times the swing, within 2 %; project goal: the bisection's final bracket a quarter of that (0.5 %) and the delivered charge within a tenth (0.2 %), so that neither uses up the 2 % | `strike.charge_problems`, `bracketed` | ±1.98 %, 0.99 x TOL, ±0.99 x Q_ERR_MAX, strikes down and up | ±2.02 %, 1.01 x TOL, ±1.01 x Q_ERR_MAX; wrong polarity; strike arguments: bracket tolerance 0.5 or 0, Q_max 0 refused (0.499, 0.001 and Q_max 0.001 fC accepted) | test_07 `test_charge_proof_limits_just_inside_and_just_past`, `test_capacitor_charge_is_c_times_swing`; test_07 `test_strike_arguments_at_their_bounds` | test_07 `test_charge_proof_with_a_figure_removed_fails_naming_it`, `test_charge_proof_with_a_figure_not_a_number_fails_naming_it` |
| latch slopes | dQ/dC in (0.5 VDD - 50 mV, VDD), spread < `LINEAR_SPREAD` (10 %); N1 in (0.4, 1.1) x VDD x C | `ogris/sim/strike.py:PAIR_TRIP_MARGIN = 0.05` V; `ogris/sim/strike.py:CELL_SWING = (0.4, 1.1)` (x VDD); `ogris/sim/strike.py:LINEAR_SPREAD = 0.1` (fraction); the pair's upper bound VDD: none, the full swing | project goal: the capacitor proof (statement of work, Proof: C times the swing) carried to the latches: an added C raises Qcrit by C times a swing that a cross-coupled pair drives from half the swing to its trip point (50 mV allowed below) up to VDD, and N1 of a latch cell between 0.4 and 1.1 VDD (its transmission gate and input stage on it), linear in C to 10 % | `strike.swing_problems` | 1 % inside each bound; 0.99 x spread | on each bound and 1 % past; 1.01 x spread | test_07 `test_swing_limits_just_inside_and_just_past`; test_12 | test_07 `test_swing_check_without_slopes_fails`, `test_swing_check_with_a_slope_not_a_number_fails_naming_it` |
| latch state held | the hold level on the written side of VDD/2 | none: the side of VDD/2, the flip criterion of the charge study | statement of work, Method for the charge studies: Qcrit of the latches in hold; project goal: the charge study's flip criterion, the watched node's side of VDD/2, the trip point of a symmetric swing | `strike.held` | 1 mV on the written side, 1 and 0 written | 1 mV across; exactly VDD/2 | test_12 `test_held_just_inside_and_just_past` | test_12 `test_held_without_a_level_fails_naming_it`, `test_held_with_a_level_not_a_number_fails_naming_it` |
| ours vs kit Qcrit | \|kit - ours\| ≤ `KIT_QCRIT_TOL` (10 %) of ours | `ogris/compare.py:KIT_QCRIT_TOL = 0.1` (fraction of ours) | statement of work, Cells: each cell compared with the kit cell of the same drive; project goal: a kit cell given the OGRIS cell's device widths within 10 % of the OGRIS cell's worst-node Qcrit, so that the charge study measures the kit's cells as it measures the OGRIS cells | `compare.qcrit_agrees` | ±9.9 % | ±10.1 % | test_07 `test_kit_qcrit_agreement_just_inside_and_just_past` | test_07 `test_kit_qcrit_agreement_without_a_qcrit_fails_naming_it`, `test_kit_qcrit_agreement_with_a_qcrit_not_a_number_fails_naming_it` |
| Qcrit ordering (reports) | CMOS < ST < NST-VB, strict | none: strict order | statement of work, Method for the charge studies: the smallest area that keeps the hardened ordering (CMOS < ST < NST-VB) measured here | `qcrit.ordered` | 10, 10.001, 11; two figures 10, 10.001 | equal neighbours; each step reversed | test_07 `test_ordering_at_the_limit_and_just_past`, `test_an_ordering_of_exactly_two_figures_is_judged` | test_07 `test_ordering_without_its_figures_fails`, `test_ordering_with_a_figure_not_a_number_fails_naming_it` |
| sizing step and area (study) | each step ≥ (1 + `MARGIN`) (5 %) at tt and ss; area ≤ `AREA_MAX` (6x CMOS) | `bench/size_inv.py:MARGIN = 0.05` (fraction); `bench/size_inv.py:AREA_MAX = 6.0` (x the CMOS area); `bench/size_inv.py:CORNERS = ("tt", "ss")` (corners) | statement of work, Method for the charge studies: the smallest area that keeps the hardened ordering; project goal: each step at least 5 %, twice the 2 % the capacitor proof allows the harness; the ordering held within 6x the CMOS area, the bound the sizing study set itself before its search | `size_inv.step_ok`, `within_area` | 1.05x and 1.0505x; 6.0x and 5.94x | 1.0495x at either corner; 6.06x | test_07 `test_sizing_step_and_area_at_the_limit_and_just_past` | test_07 `test_sizing_step_and_area_without_a_figure_fail_naming_it`, `test_sizing_step_and_area_with_a_figure_not_a_number_fail_naming_it` |
| CMOS vs kit (reports) | \|delay ours/kit - 1\| ≤ `DELAY_TOL` (5 %); leakage ≤ kit x (1 + `LEAK_TOL`) (0.1 %) in every state | `ogris/compare.py:DELAY_TOL = 0.05` (fraction); `ogris/compare.py:LEAK_TOL = 1e-3` (fraction) | statement of work, Cells: each cell compared with the sg13g2_inv and sg13g2_buf cell of the same drive; project goal: the plain CMOS cell within 5 % of the kit's delay, and leaking no more than the kit's in any input state (to the report's 0.1 % print), the baseline of the hardened cells' costs | `compare.delay_ok`, `leak_ok` | ±4.95 %; +0.099 % | ±5.05 %; +0.101 %; unequal state lists refused | test_06 `test_cmos_kit_goal_just_inside_and_just_past` | test_06 `test_cmos_kit_goal_without_its_kit_cell_or_a_figure_fails_naming_it`, `test_cmos_kit_goal_with_a_figure_not_a_number_fails_naming_it` |
| Liberty re-simulation | table within ±`RESIM_TOL` (10 %) of the re-simulated value | `ogris/views/liberty_read.py:RESIM_TOL = 0.1` (fraction) | statement of work, CI: one arc a cell re-simulates within 10 % of its table | `liberty_read.resim_problems` | x(1 ± 0.099) for cell_rise, cell_fall, rise/fall_transition at tt, ss, ff; real: cell_rise [3][3] x1.099 / x0.901 | x(1 ± 0.101); real x1.101 / x0.899 | test_10 `test_resimulation_tolerance_just_inside_and_just_past`, `test_one_value_just_past_the_resimulation_tolerance_is_caught` | test_10 `test_resimulation_without_its_table_fails_naming_it`, `test_resimulation_with_a_table_value_not_a_number_fails_naming_it` |
| Liberty byte equality | regenerated = committed (Qcrit lines apart) | none: byte equality (the Qcrit lines apart) | statement of work, CI: the committed LEF and Liberty equal the regenerated ones | `liberty_read.differences` | the committed files | one digit changed | test_10 `test_planted_change_in_a_library_is_a_difference`, `test_committed_libraries_equal_the_regenerated_ones` | test_10 `test_byte_equality_without_the_committed_library_fails_naming_it`, `test_a_truncated_or_garbled_committed_library_is_a_difference` |
| Qcrit and LET attributes | \|LET - LET_th(Qcrit)\| within the rounding bound of the stated digits | `ogris/views/liberty.py:QCRIT_DIGITS = 2` decimals (fC); `ogris/views/liberty.py:LET_DIGITS = 3` decimals (MeV cm²/mg) | statement of work, Method for the charge studies: LET (equation 7) with a stated collection depth; project goal: both attributes rounded from one Qcrit, so they differ by at most the rounding of their printed digits | `liberty.let_consistent` | 0.99 x bound either way | 1.01 x bound either way | test_10 `test_let_rounding_bound_just_inside_and_just_past` | test_10 `test_qcrit_attributes_removed_fail_naming_them`, `test_qcrit_attributes_garbled_fail_naming_them` |
| independent Liberty check | per entry type (`libcheck.TOL`): delay 2 %, transition 3 %, power 5 %, leakage 2 %, capacitance 3 %, setup/hold 3 ps, min_pulse_width 3 %, Qcrit 1 %; DC levels within `LEVEL_TOL` (0.1 VDD); max_capacitance = last load ± `CAP_INDEX_TOL` | `ogris/verify/libcheck.py:TOL["cell_rise"] = ("rel", 0.02)` (fraction); `ogris/verify/libcheck.py:TOL["cell_fall"] = ("rel", 0.02)` (fraction); `ogris/verify/libcheck.py:TOL["rise_transition"] = ("rel", 0.03)` (fraction); `ogris/verify/libcheck.py:TOL["fall_transition"] = ("rel", 0.03)` (fraction); `ogris/verify/libcheck.py:TOL["rise_power"] = ("rel", 0.05)` (fraction); `ogris/verify/libcheck.py:TOL["fall_power"] = ("rel", 0.05)` (fraction); `ogris/verify/libcheck.py:TOL["leakage_power"] = ("rel", 0.02)` (fraction); `ogris/verify/libcheck.py:TOL["cell_leakage_power"] = ("rel", 0.02)` (fraction); `ogris/verify/libcheck.py:TOL["rise_capacitance"] = ("rel", 0.03)` (fraction); `ogris/verify/libcheck.py:TOL["fall_capacitance"] = ("rel", 0.03)` (fraction); `ogris/verify/libcheck.py:TOL["capacitance"] = ("rel", 0.03)` (fraction); `ogris/verify/libcheck.py:TOL["setup_rising"] = ("abs", 0.003)` ns; `ogris/verify/libcheck.py:TOL["setup_falling"] = ("abs", 0.003)` ns; `ogris/verify/libcheck.py:TOL["hold_rising"] = ("abs", 0.003)` ns; `ogris/verify/libcheck.py:TOL["hold_falling"] = ("abs", 0.003)` ns; `ogris/verify/libcheck.py:TOL["min_pulse_width"] = ("rel", 0.03)` (fraction); `ogris/verify/libcheck.py:TOL["ogris_qcrit_fc"] = ("rel", 0.01)` (fraction); `ogris/verify/libcheck.py:LEVEL_TOL = 0.1` (x VDD); `ogris/verify/libcheck.py:CAP_INDEX_TOL = 1e-9` pF | statement of work, Phase 2: Liberty tables from the project's own ngspice runs; project goal: a second opinion that shares no code with the engine, far tighter than the 10 % of statement of work, CI, and wide enough for two engines' differences (worst seen: delay 0.98 %, transition 0.83 %, internal power 4.0 %, setup/hold 1 ps, the libcheck report): internal power 5 % (an edge's energy is a difference of supply charges), Qcrit 1 % (strikes at 1 % either side); a DC level within 0.1 VDD reads as 0 or 1; max_capacitance equals the last load index, to the float's rounding | `libcheck.within`, `level_ok`, `max_cap_ok` | 0.99 x each tolerance, both signs; ±0.099 VDD; ±0.99e-9 pF | 1.01 x each tolerance, both signs; ±0.101 VDD; ±1.01e-9 pF; 38 planted faults per library | test_15 | test_15 `test_bad_input_gets_one_line_and_exit_2`, `test_a_library_without_a_table_s_values_is_one_line_and_exit_2`, `test_a_library_value_not_a_number_is_one_line_and_exit_2` |
| independent report check | per figure type (`reportcompare.TOL`) | `ogris/verify/reportcompare.py:TOL["delay"] = ("rel", 0.01)` (fraction); `ogris/verify/reportcompare.py:TOL["slew"] = ("rel", 0.01)` (fraction); `ogris/verify/reportcompare.py:TOL["p_dyn"] = ("rel", 0.01)` (fraction); `ogris/verify/reportcompare.py:TOL["leakage"] = ("rel", 0.01)` (fraction); `ogris/verify/reportcompare.py:TOL["mismatch"] = ("abs", 1.0)` percentage points; `ogris/verify/reportcompare.py:TOL["qcrit"] = ("rel", 0.01)` (fraction); `ogris/verify/reportcompare.py:TOL["qcrit_dde"] = ("rel", 0.01)` (fraction); `ogris/verify/reportcompare.py:TOL["setup"] = ("ps", (2.0, 0.01))` (ps, plus a fraction of the figure); `ogris/verify/reportcompare.py:TOL["hold"] = ("ps", (2.0, 0.01))` (ps, plus a fraction of the figure); `ogris/verify/reportcompare.py:TOL["min_pulse"] = ("ps", (2.0, 0.01))` (ps, plus a fraction of the figure); `ogris/verify/reportcompare.py:TOL["dc_threshold"] = ("abs", 0.002)` V; `ogris/verify/reportcompare.py:TOL["dc_level"] = ("abs", 0.002)` V | project goal: every reported figure re-measured by a simulation of its own, so that a figure halved or swapped is caught (statement of work, What the group will type: ogris compare prints the figures the topologies are compared by): 1 % where the reports round to 0.4 % and bisect to 0.5 %, 1 point of mismatch, 2 ps + 1 % where they bisect to 1 ps, 2 mV for DC (one step of both sweeps) | `reportcompare.value_point`, `bracket_point` | 0.99 x each tolerance, both sides | 1.01 x each tolerance, both sides; planted report faults; a setup figure of -38.1 ps against a threshold 2.391 ps away (2 ps + 1 % of its magnitude); a cluster of two figures checked at its strictest ends | test_16 `test_ps_tolerance_is_the_stated_one_for_either_sign`, `test_a_negative_setup_figure_against_literal_thresholds`, `test_a_cluster_of_two_figures_is_checked_at_its_strictest_ends`, `test_a_point_line_prints_a_relative_difference_in_percent_and_an_absolute_one_in_its_unit` | test_16 `test_a_missing_report_or_garbled_condition_is_one_line_and_exit_2`, `test_a_report_figure_not_a_number_is_one_line_and_exit_2` |
| goals | each goal's limit in its sense (`<=`, `<`, `>=`, `>`) | none: each goal's own limit and sense in goals.toml, compared as written | each goal's origin in goals.toml: a part of the statement of work, or a project goal with its reason | `goals.judge` | a step of 1 % of the limit on the good side; on the limit for ≤, ≥ | a step on the bad side; on the limit for <, >; a text or NaN | test_17 `test_goal_decision_just_inside_and_just_past`, `test_maxabs_over_sections_just_inside_and_past`, `test_planted_change_in_a_committed_report_flips_its_goal`, `test_a_table_without_a_cell_column_names_its_worst_row_by_the_first_column` | test_17 `test_a_goal_without_its_report_is_an_error_never_a_pass`, `test_a_missing_place_is_an_error_never_a_pass`, `test_bad_goals_file_is_one_line_and_exit_2`, `test_a_text_where_a_figure_belongs_is_a_miss`, `test_a_malformed_goals_file_is_refused` |
| `--jobs` | ≥ 1 worker | none: at least 1 worker (a count) | project goal: -j 0 or a negative count is a mistake, one line and exit 2, never a request for all cores | `command.jobs`, `command.workers` (every command, `pool_map`) | `-j 1` | `-j 0`, `-j -1`: one line naming `--jobs`, exit 2, nothing written | test_18 `test_every_jobs_option_refuses_fewer_than_one`, `test_pool_and_workers_refuse_fewer_than_one` | test_18 `test_every_jobs_option_refuses_a_missing_or_garbled_value` |
| one ngspice thread | 1 thread per batch run (measured in /proc) | none: equality, 1 thread (`set num_threads=1` in each run's .spiceinit) | project goal: parallel workers never share cores with ngspice's OpenMP team (the kit's .spiceinit alone runs 2 threads, and busy-waiting threads made two decks on 2 cores 25x slower) | `spice.run`, `libdecks.workdir` | 1 thread | the kit's `.spiceinit` alone: 2 threads | test_18 `test_batch_ngspice_runs_with_one_thread`, `test_libcheck_decks_run_with_one_thread` | test_18 `test_batch_ngspice_without_the_kit_spiceinit_fails_naming_it`, `test_batch_ngspice_with_a_garbled_kit_spiceinit_fails` |
| cache provenance | a cached result is reused only under an equal stamp | none: equality of the stamps | statement of work, CI: every cell rebuilt from source; project goal: a cached result stands only for the inputs that made it | `provenance.stamp` in every cache key | the same inputs, also in a second process; an edit outside the module's import closure | one module of the closure, the ngspice text, libngspice, a kit model file, libm, klayout-pex, the corner's values, VDD1 | test_18 `test_cache_keys_change_with_what_made_them` | test_18 `test_stamp_without_a_kit_file_or_tool_fails_naming_it`, `test_stamp_is_memoized_and_follows_the_kit_includes`, `test_stamp_with_a_garbled_module_or_tool_fails_naming_it` |
| external run stop | every external run ends within its stop, a time-out far above any run that finishes (only against a hang): ORFS `make` `FLOW_STOP_S` (7200 s); batch ngspice of the deck benches `STOP_S` (600 s) and of the independent Liberty check `DECK_STOP_S` (1800 s); iverilog and vvp `VERILOG_STOP_S` (300 s); xschem `XSCHEM_STOP_S` (120 s); the kit's DRC/LVS, kpex, openroad, OpenSTA, OpenRCX (`run_tool`, `TOOL_STOP_S` 3600 s; kpex `KPEX_STOP_S` 900 s); the extraction venv `VENV_STOP_S` (1800 s); version commands and ldconfig (`VERSION_STOP_S`, 60 s); the report's clean compare run `REPORT_STOP_S` (4 h); the run line's and the bench scripts' git (`GIT_STOP_S`, 60/300 s) and CI run (`--stop`, `CI_STOP_S` 6 h); a stopped run is a failure naming the tool and the stop, nothing kept | `block/run.py:FLOW_STOP_S = 7200` s; `ogris/sim/spice.py:STOP_S = 600` s; `ogris/verify/libdecks.py:DECK_STOP_S = 1800` s; `ogris/sim/latch.py:VERILOG_STOP_S = 300` s; `ogris/schematic.py:XSCHEM_STOP_S = 120` s; `ogris/verify/tools.py:TOOL_STOP_S = 3600` s; `ogris/verify/pex.py:KPEX_STOP_S = 900` s; `ogris/verify/pex.py:VENV_STOP_S = 1800` s; `ogris/verify/tools.py:VERSION_STOP_S = 60` s; `ogris/provenance.py:VERSION_STOP_S = 60` s; `ogris/compare.py:REPORT_STOP_S = 14400` s; `ogris/provenance.py:GIT_STOP_S = 60` s; `bench/ring_options.py:GIT_STOP_S = 60` s; `bench/liberty_engine_compare.py:GIT_STOP_S = 60` s; `bench/ci_time.py:GIT_STOP_S = 300` s; `bench/ci_time.py:CI_STOP_S = 21600` s | project goal: every external run ends, a hang being a failure that names the tool; each stop only against a hang, far above any run that finishes (the ORFS flow about a minute on 8 cores, an xschem netlisting 0.07 s, the CI run 6677 s on 2 cores) | `tools.run_stopped` (`run_tool`), `provenance.tool_version` | a tool that finishes inside its stop: its result | a stand-in that hangs (on PATH) against the stop made 1 s: RuntimeError (ValueError for a version) naming the tool and the stop, for each run above; `bench/ci_time.py` one line, exit 1, no report | test_18 `test_a_run_inside_its_stop_passes_and_a_hanging_one_fails`, `test_batch_ngspice_is_stopped`, `test_icarus_verilog_is_stopped`, `test_xschem_is_stopped`, `test_creating_the_extraction_venv_is_stopped`, `test_a_tool_version_is_stopped`, `test_the_clean_compare_run_of_the_report_is_stopped`, `test_the_ci_run_and_the_bench_git_commands_are_stopped`; test_13 `test_a_hanging_orfs_flow_is_stopped` | test_18 `test_a_run_without_its_tool_or_with_a_garbled_stop_fails` |
| block sign-off | DRC markers ≤ `DRC_MAX` (0); LVS match; power grid OK for VDD, VSS, VDD1; every cell of the library (the latches counted, the end cap at each row end), no kit cell; the latch chain ≥ `CHAIN_MIN` per kind and `CHAIN_TOTAL_MIN` (32); CTS nets, sinks and buffers; latches timed at each corner; 0 < insertion min ≤ max, skew ≥ 0 | `block/run.py:DRC_MAX = 0` markers; `block/run.py:CHAIN_MIN["ogris_cmos_lat_x1"] = 10` latches; `block/run.py:CHAIN_MIN["ogris_st_lat_x1"] = 10` latches; `block/run.py:CHAIN_MIN["ogris_nstvb_lat_x1"] = 10` latches; `block/run.py:CHAIN_MIN["ogris_dice_lat_x1"] = 1` latches; `block/run.py:CHAIN_TOTAL_MIN = 32` latches; LVS, power grid, cells, sinks, timed latches, insertion and skew signs: none, equality or a sign | statement of work, CI: OpenROAD places and routes a block that uses every cell, its merged GDS passes DRC and LVS; Phase 2: the demonstrator, a clock-buffer tree driving a chain of the latches; project goal: the chain at least 10 of each of the three latches of Shah, Gupta, Waltl, "High-performance radiation hardened NMOS only Schmitt Trigger based latch designs" (2021), one DICE, 32 in all (its RTL: 12 of each, one DICE, 37) | `run.signoff_problems` (`make block`'s exit code, test_13) | each figure on its limit (chain counts exactly at the minimum, latency min = max) | each one unit past: a marker, a mismatch, a net FAIL or missing, a cell missing, a kind one short, a sink or a timed latch ±1, skew -0.0001; the SDC/STA/RC one difference from the spec | test_13 `test_signoff_fails_just_past_each_limit`, `test_expect_asks_for_every_cell` | test_13 `test_signoff_refuses_a_summary_without_a_figure`, `test_signoff_refuses_a_garbled_summary_figure` |
| block timing | at each corner the checks the spec signs off there (`block/spec.toml` `checks`: setup and hold at typ, slow and fast): WNS and latch setup/hold slack > `SLACK_MIN_NS` (0 ns); at every corner max slew/capacitance/fanout violators ≤ `DRV_MAX` (0) each, latches borrowing ≤ `BORROW_MAX` (0), each clock's skew ≤ the spec's `clock_skew_max_ns` (0.1 ns) | `block/run.py:SLACK_MIN_NS = 0.0` ns; `block/run.py:DRV_MAX = 0` violators; `block/run.py:BORROW_NS = 0.0` ns (a latch borrows above it); `block/run.py:BORROW_MAX = 0` latches; `block/spec.toml:block.ogris_demo.clock_skew_max_ns = 0.1` ns; `block/spec.toml:block.ogris_hybrid.clock_skew_max_ns = 0.1` ns; `block/spec.toml:corner.typ.checks = ["setup", "hold"]` (checks); `block/spec.toml:corner.slow.checks = ["setup", "hold"]` (checks); `block/spec.toml:corner.fast.checks = ["setup", "hold"]` (checks) | statement of work, Phase 2: the demonstrator; project goal: the block timing spec, 100 MHz clocks and every corner signed off on setup and hold: positive slack, no max slew, capacitance or fanout violator, no latch borrowing (in the two-phase chain each latch's data arrives before it opens), each clock's skew within 0.1 ns, 1 % of its period | `run.parse_sta`, `signoff_problems` | 0.0001 ns as OpenSTA prints it; real: the routed block's WNS shifted to +0.0001 by the clock uncertainty, each checked corner and kind; borrow 0.0000; skew on the limit; a negative slack where a copy of the spec drops that check | 0.0000 and -0.0001; real: -0.0001; one `(VIOLATED)` row of each kind in `report_check_types`; borrow 0.0001; skew limit + 0.0001; real: the first latch borrowing 0.919 ns (`reports/block.md`, the latch trial on main; run not recorded) | test_13 `test_parse_sta_slack_at_the_printed_digit`, `test_block_wns_at_the_printed_limit`, `test_parse_sta_counts_a_violated_max_slew_cap_or_fanout_line`, `test_parse_sta_borrow_at_the_printed_digit`, `test_signoff_fails_just_past_each_limit`, `test_a_check_the_spec_leaves_out_at_a_corner_is_reported_not_judged` | test_13 `test_parse_sta_refuses_a_log_without_a_figure`, `test_parse_sta_refuses_a_log_without_its_sections`, `test_parse_sta_refuses_a_figure_that_is_not_a_number`, `test_timing_report_refuses_a_garbled_or_partial_summary` |
| block SDC against the spec | every value of the SDC (clocks, uncertainty, derates, IO delays and clocks per port, input transition, load, max transition/capacitance/fanout) equal to `block/spec.toml` at the 4th decimal (`DIGITS`, what write_sdc prints); no command outside the spec | `block/spec.py:DIGITS = 4` decimals; each value: equality with the block timing spec at that digit | project goal: the SDC the flow ended with is the block timing spec, at the 4 decimals OpenSTA's write_sdc prints | `spec.sdc_problems` (`run.spec_problems`: the SDC written from the spec and the flow's 6_final.sdc) | the written SDC of both blocks; the routed block's 6_final.sdc; write_sdc's form (fixture) | each value one digit (0.0001) off either way, a fanout ±1, a clock on another port, an IO on another clock, a derate or limit missing, an extra command; real: one period, one derate changed in 6_final.sdc | test_19 `test_each_sdc_value_one_digit_off_is_caught`, `test_one_value_changed_in_the_written_sdc_is_caught`; test_13 `test_block_sdc_sta_scripts_and_rc_are_the_spec` | test_13 `test_spec_check_without_an_input_file_fails_naming_it`, `test_spec_check_with_a_garbled_input_file_fails_naming_it`; test_19 `test_an_sdc_without_one_of_its_commands_fails`, `test_a_garbled_sdc_is_refused_naming_its_line` |
| block RC corners | each corner's SPEF: total R and C over the typ extraction within `RC_TOL` (0.1 %) of its RC set's factors (R: the kit's Rparasitic TC1 over the temperature; C: the kit's cap_cpara); each STA script reads its corner's Liberty, SPEF and the spec's SDC | `block/spec.py:RC_TOL = 1e-3` (fraction); the scripts' Liberty, SPEF and SDC: none, equality | the kit's parasitic corners as its ngspice models state them (cap_cpara 1.1 and 0.9 in the worst and best C corners, Rparasitic TC1 0.00353 /K); project goal: 0.1 %, so that a corner timed with another corner's RC set (10 % and more apart) is caught | `spec.rc_problems`, `rc_ratio`, `script_problems` | R and C at 0.999 x the tolerance either side; the routed block's three SPEFs | 1.001 x the tolerance either side; the typ SPEF timed at slow; the spec pairing slow with the fast RC set; a script reading another Liberty, SPEF or SDC | test_19 `test_rc_ratio_at_and_past_its_tolerance`, `test_sta_script_reading_another_corners_liberty_or_rc_is_caught`, `test_rc_factors_are_the_kits_parasitic_corners`; test_13 `test_block_sdc_sta_scripts_and_rc_are_the_spec` | test_13 `test_spec_check_without_an_input_file_fails_naming_it`, `test_spec_check_with_a_garbled_input_file_fails_naming_it`; test_19 `test_a_spef_without_its_units_or_nets_is_refused`, `test_a_garbled_spef_is_refused_naming_its_line` |
| VDD1 guard in the flow | VDD/VSS Metal2/Metal3 ≥ 0.21 µm (Mn.b) from a VDD1 bar or strap; each strap's Via2 within its bar | `block/platform/vdd1_check.tcl:ogris_vdd1_space_um = 0.21` µm; the via within its bar: none, containment | the kit's rule Mn.b (Metal2 and Metal3 space, 0.21 µm) between VDD1 and the VDD/VSS grid; statement of work, What stands behind the commands: VDD1 enters on its own Metal2 track, never on the shared rails | `vdd1_check.tcl`: `vdd1_gap`, `vdd1_within` | a VDD shape exactly 0.210 µm below or beside a bar, a VSS shape 0.210 µm above a strap (real, on the placed block); the via's edges on the bar's | 0.205 µm: the flow stops; the via 5 nm outside on each side | test_13 `test_vdd1_guard_at_the_space_and_one_grid_step_under`, `test_vdd1_strap_via_within_the_bar` | test_13 `test_vdd1_guard_refuses_a_box_without_a_corner`, `test_vdd1_guard_without_power_shapes_fails`, `test_vdd1_guard_refuses_a_garbled_box` |
| rail current of a cell with no logic | at most `RAIL_CURRENT_MAX` (1 pA) from VDD to VSS on the extracted netlist of the tap and fill cells, tt and ss | `ogris/sim/dc.py:RAIL_CURRENT_MAX = 1e-12` A | statement of work, CI: cells with no logic get a stated DC test instead; project goal: at most 1 pA from VDD to VSS, no DC path between the rails | `dc.rail_current_problems` | a resistor between the rails drawing 0.99 pA | 1.01 pA | test_06 `test_no_logic_cell_draws_no_rail_current`, `test_rail_current_just_inside_and_just_past` | test_06 `test_rail_current_without_its_netlist_or_subckt_fails`, `test_rail_current_not_a_number_fails_naming_it` |
| tool versions | each version the statement of work gives (`ASKED`), by its stated parts: xschem 3.4, ngspice 45, Python 3.11 (`.venv`); the named tools without a version print one | `ogris/verify/tools.py:ASKED["Python (.venv)"] = "3.11"` (version); `ogris/verify/tools.py:ASKED["xschem"] = "3.4"` (version); `ogris/verify/tools.py:ASKED["ngspice"] = "45"` (version); each compared by the parts it states; a named tool without a version: none, a version printed | statement of work, Deliverables: Python 3.11 with klayout, numpy, scipy, matplotlib and pytest; xschem 3.4; ngspice 45; klayout-pex; OpenROAD and OpenSTA | `tools.tool_version` (`tools.versions`) | 3.4.0 and 3.4.99; 45 and 45.2; 3.11.0 and 3.11.99 | 3.3.9, 3.5.0, 3 (fewer parts); 44.2, 46; 3.10.16, 3.12.0 | test_18 `test_installed_tool_versions_meet_the_statement_of_work`, `test_tool_version_just_inside_and_just_past` | test_18 `test_a_removed_tool_version_command_fails_naming_it`, `test_a_garbled_tool_version_fails_naming_it` |

## The statement of work, requirement by requirement

Each requirement of the statement of work, by its part (What the group will type; What stands behind
the commands; Cells; Phase 1; Phase 2; Method for the charge studies; Proof; Deliverables; CI), with
the tests that show it and, where it is not met or not built, the goal of `goals.toml` that lists it
(`ogris goals`; the list is empty only when every row here is met). The `built` column counts, for a
requirement built for only some cells, what is built of what is asked; test_17
`test_sow_table_counts_are_the_codes` counts the same from the code (the Makefile, the registry, the
tests, the committed Liberty), and `test_sow_table_names_tests_and_goals_that_exist` checks that
every named test and goal exists and that every goal of `goals.toml` stands in a row here.

| id | part | requirement | shown by | not met (goal) | built |
|---|---|---|---|---|---|
| cmd-build | What the group will type | `ogris build stinv_x4`: xschem netlist, klayout.db layout, kit DRC, KLayout LVS against the xschem netlist | test_03 `test_cell_drc_and_lvs`, `test_help_lists_commands`, `test_unknown_cell_is_one_line_error` | | |
| cmd-build-all | What the group will type | `ogris build --all` builds every cell | test_03 `test_library_builds_clean` | | |
| cmd-qcrit | What the group will type | `ogris qcrit nstvb_inv_x2 --node out --corner tt`: Qcrit in fC per stored state | test_07 `test_qcrit_command_prints_each_state`, `test_bad_input_is_one_line_error` | | |
| cmd-compare | What the group will type | `ogris compare --function clkbuf --corner ss`: one row per topology and drive, delay, dynamic power, leakage, area, worst-node Qcrit, node spacing, QPAR | test_16 `test_every_figure_of_the_committed_reports_agrees_at_tt`; test_06 `test_worst_arc_is_the_slowest_in_both_orders`, `test_latch_qpar_reproduces_the_documents_reference_latch`, `test_latch_qpar_delay_is_the_larger_setup_plus_the_larger_gate_to_q`, `test_node_spacing_of_a_layout_with_a_known_distance`, `test_latch_node_spacing_against_the_kit_lvs` | reportcheck_coverage | |
| cmd-mc | What the group will type | `ogris mc stlat_x1 --samples 200`: flip probability at the nominal critical current | test_07 `test_mc_command_on_the_st_latch`, `test_mc_repeatable_with_a_seed`, `test_mc_zero_spread_returns_the_nominal_answer` | | |
| cmd-lib | What the group will type | `ogris lib`: per-cell LEF and per-corner Liberty | test_09 `test_committed_lef_is_regenerated`; test_10 `test_committed_libraries_equal_the_regenerated_ones`; test_18 `test_lib_writes_lef_and_liberty_together_or_not_at_all` | | |
| cmd-block | What the group will type | `make block` places and routes the demonstrator | test_13 `test_block_signs_off_but_for_the_listed_misses` | block_demo_setup, block_demo_hold, block_hybrid_setup, block_hybrid_hold | |
| src-schematic | What stands behind the commands | every cell's source is an xschem schematic of sg13_lv_nmos and sg13_lv_pmos | test_02 `test_netlist_matches_registry`, `test_altered_width_is_detected` | | |
| src-lvs-reference | What stands behind the commands | the netlist xschem writes is the LVS reference | test_03 `test_changed_reference_width_fails_lvs`, `test_a_port_order_swap_fails_lvs` | | |
| src-layout | What stands behind the commands | layout from Python scripts on klayout.db that follow the kit's rule values | test_01 `test_rules_match_kit_deck`, `test_a_rule_one_nm_off_fails`; test_14 `test_every_layout_is_the_same_bytes_in_another_process` | | |
| src-topologies | What stands behind the commands | each function in three topologies of the document (plain CMOS, six-transistor ST, NST-VB), resized for 1.2 V devices | test_05 `test_registry`, `test_hysteresis_and_vol`; test_11 `test_registry`; test_07 `test_sizing_choice_in_both_orders` | inv_qcrit_ordering | |
| src-vdd1 | What stands behind the commands | VDD1 = VDD + Vth,n from the Vth ngspice reports for the sized device at each corner | test_05 `test_vdd1_fixed_point_just_inside_and_just_past`, `test_vdd1_takes_the_larger_driven_vth_in_both_orders` | | |
| src-vdd1-record | What stands behind the commands | VDD1's value and its oxide-stress margin recorded in the datasheet | test_07 `test_datasheet`; test_05 `test_oxide_stress_limits_just_inside_and_just_past` | nstvb_oxide_vgs, nstvb_oxide_vds | |
| src-vdd1-track | What stands behind the commands | VDD1 enters on its own Metal2 track, never on the shared rails | test_08 `test_vdd1_track`, `test_vdd1_bar_over_a_rail_is_caught` | | |
| cells-set | Cells | inverters, buffers and clock buffers at drives 1, 2, 4 and 8 in each topology | test_06 `test_functional_match_postlayout`; test_13 `test_expect_asks_for_every_cell` | cmos_clkbuf_rise_fall, st_clkbuf_rise_fall, nstvb_clkbuf_rise_fall | |
| cells-row | Cells | a 12-track row, 5.04 um high on a 0.48 um site, its own SITE | test_01 `test_row_is_twelve_tracks_of_sites`; test_03 `test_cell_widths_are_whole_sites`, `test_boundary_one_grid_step_off_the_sites_is_caught` | | |
| cells-rings | Cells | a P+ guard ring around NMOS and an N+ ring around PMOS | test_03 `test_rings_of_the_finished_cells`, `test_a_removed_ring_side_opens_the_row`, `test_a_removed_ring_contact_leaves_the_strip_uncontacted`; test_13 `test_routed_block_without_one_end_cap_has_open_rings` | | |
| cells-physical | Cells | its own tie, tap and fill cells | test_03 `test_qa_needs_its_end_cap`, `test_a_tie_contacted_to_the_wrong_net_is_uncontacted`, `test_a_fill_without_its_strip_opens_the_row` | | |
| cells-rails-pins | Cells | Metal1 rails and pins | test_03 `test_rails_check_catches_a_short`, `test_signal_pins_on_routing_tracks`, `test_pin_on_tracks_at_and_past_its_limits` | | |
| cells-kit | Cells | each cell compared with the sg13g2_inv and sg13g2_buf cell of the same drive | test_06 `test_cmos_kit_goal_just_inside_and_just_past`; test_16 `test_every_figure_of_the_committed_reports_agrees_at_tt` | cmos_inv_delay_vs_kit, cmos_buf_delay_vs_kit, cmos_clkbuf_delay_vs_kit, cmos_inv_leakage_vs_kit, cmos_buf_leakage_vs_kit, cmos_clkbuf_leakage_vs_kit | |
| phase1 | Phase 1 | the inverter cells usable alone: DRC, LVS, extracted ngspice benches, the qcrit and compare commands | test_03 `test_cell_drc_and_lvs`; test_06 `test_extracted_netlist_nontrivial`, `test_bench_reproduces_rc_closed_form`; test_07 `test_extracted_netlist_qcrit` | | |
| phase2-latches | Phase 2 | the reference, ST and NST-VB latches of the document, inverter I1 swapped for each variant | test_12 `test_latch_qcrit_storage_node_and_criterion`; test_03 `test_latch_with_d_and_gate_swapped_fails_lvs` | | |
| phase2-dlhq | Phase 2 | the latches compared beside sg13g2_dlhq_1 (`ogris compare --function lat`, `reports/compare-lat.md`; `reports/qcrit-lat.md`) | test_06 `test_latch_report_holds_the_latch_tables_and_no_kit_goal`; test_10 `test_latch_from_roles_on_kit_dlhq`; test_12 `test_dgate_swapped_copy_fails_the_function` | latch_qcrit_ordering | |
| phase2-liberty | Phase 2 | Liberty tables from the project's own ngspice runs | test_10 `test_committed_libraries_equal_the_regenerated_ones`; test_15 `test_committed_library_agrees_with_the_independent_check` | liberty_calibration_delay_median, liberty_calibration_delay_worst, liberty_calibration_transition_median, liberty_calibration_transition_worst, liberty_calibration_input_cap_median, liberty_calibration_input_cap_worst, liberty_calibration_constraint_worst, liberty_step_accuracy | |
| phase2-demo | Phase 2 | the demonstrator: a clock-buffer tree driving a chain of the latches | test_13 `test_block_signs_off_but_for_the_listed_misses`; test_19 `test_the_demonstrators_chains_are_timed_by_the_real_clock` | block_demo_setup | |
| method-pulse | Method for the charge studies | double-exponential current pulses (equation 1) on each node | test_07 `test_pulse_charge_matches_numeric_integral`, `test_inverter_qcrit_states_and_polarity` | | |
| method-bisection | Method for the charge studies | Qcrit by bisection on I_peak on the extracted netlist | test_07 `test_extracted_netlist_qcrit`, `test_extracted_style_netlist_gives_the_schematic_answer` | | |
| method-dde | Method for the charge studies | the dual double-exponential model as an option | test_07 `test_dde_shape_is_equation_2` | | |
| method-serr-let | Method for the charge studies | SERR (equation 6) against the plain cell, LET (equation 7) with a stated collection depth | test_07 `test_let_constant_and_serr` | | |
| method-mc | Method for the charge studies | Monte Carlo as the document did, a normal Vth shift bounded at ±10 % on each device | test_07 `test_truncated_draws`, `test_mc_repeatable_with_a_seed` | | |
| method-area | Method for the charge studies | the smallest area that keeps the hardened ordering measured here | test_07 `test_sizing_step_and_area_at_the_limit_and_just_past`, `test_ordering_at_the_limit_and_just_past` | nstvb_inv_area_at_ordering, st_inv_area, nstvb_inv_area, latch_qcrit_ordering | |
| proof-capacitor | Proof | the bisection reproduces a plain capacitor node's charge, C times the swing, within 2 % | test_07 `test_capacitor_charge_is_c_times_swing`, `test_charge_proof_limits_just_inside_and_just_past` | | |
| proof-contact | Proof | moving the only contact of the ST inverter's inner stacked node fails LVS | test_03 `test_moved_contact_of_st_inner_node_fails_lvs` | | |
| proof-d-clk | Proof | swapping D and CLK in a latch fails the Verilog match | test_12 `test_dgate_swapped_copy_fails_the_function`; test_06 `test_latch_model_with_swapped_d_and_gate_fails` | | |
| proof-vdd1 | Proof | tying VDD1 to VDD fails the NST-VB output-high check | test_05 `test_nstvb_voh_and_vdd1_tied_copy`; test_13 `test_block_lvs_catches_vdd1_fault` | | |
| deliver-python | Deliverables | Python 3.11 with klayout, numpy, scipy, matplotlib and pytest | test_18 `test_installed_tool_versions_meet_the_statement_of_work`, `test_tool_version_just_inside_and_just_past` | | |
| deliver-tools | Deliverables | xschem 3.4; ngspice 45; klayout-pex; OpenROAD and OpenSTA (a package not served: the nearest one, said in the README; klayout-pex's own Python 3.12 is said in "Tools and versions") | test_18 `test_installed_tool_versions_meet_the_statement_of_work`, `test_a_removed_tool_version_command_fails_naming_it` | | |
| deliver-datasheets | Deliverables | a datasheet per cell | test_07 `test_datasheet` | datasheet_per_cell | 12 of 46 |
| deliver-inputs | Deliverables | test inputs the project writes in tests/cases/, files from elsewhere in tests/fixtures/; no committed GDS, extraction files, waveforms or routed results | test_18 `test_no_generated_file_is_tracked`, `test_test_files_live_in_cases_fixtures_or_faults` | | |
| ci-rebuild | CI | every cell rebuilt from source | test_03 `test_library_builds_clean`, `test_failing_xschem_leaves_no_netlist` | build_all_8_cores | |
| ci-drc | CI | the kit's run_drc.py --no_density: zero errors on each cell (tapless cells between tap cells) and on an abutment array | test_03 `test_cell_drc_and_lvs`, `test_every_qa_row_between_end_caps`, `test_abutment_array_clean` | | |
| ci-lvs | CI | LVS (the kit's KLayout deck) matches a schematic not derived from the layout | test_03 `test_cell_drc_and_lvs`, `test_changed_reference_width_fails_lvs` | | |
| ci-verilog | CI | ngspice on a netlist with klayout-pex parasitics matches the Verilog model at a typical and a slow corner, the latches included | test_06 `test_functional_match_postlayout`; test_12 `test_functional_match`, `test_walk_verdict_each_side` | latch_function_walk | |
| ci-no-logic | CI | cells with no logic get a stated DC test instead | test_06 `test_functional_match_postlayout` (the tie cells: output level at 20 %/80 % of VDD), `test_no_logic_cell_draws_no_rail_current` (tap and fill: at most 1 pA from VDD to VSS at tt and ss), `test_rail_current_just_inside_and_just_past` | no_logic_cells_dc_test | 6 of 6 |
| ci-sta | CI | OpenSTA reads the Liberty file | test_10 `test_opensta_reads_library_without_warning` | | |
| ci-block | CI | OpenROAD places and routes a block that uses every cell; its merged GDS passes DRC and LVS | test_13 `test_block_signs_off_but_for_the_listed_misses`, `test_expect_asks_for_every_cell`, `test_signoff_fails_just_past_each_limit` | | |
| ci-views | CI | the committed LEF and Liberty equal the regenerated ones | test_09 `test_committed_lef_is_regenerated`; test_10 `test_committed_libraries_equal_the_regenerated_ones`, `test_qcrit_attributes_regenerate` | liberty_qcrit_regenerated, liberty_regeneration_8_cores, lib_all_8_cores | 2 of 40 |
| ci-arc | CI | one arc a cell re-simulates within 10 % of its table | test_10 `test_one_arc_per_cell_resimulates_within_10_percent`; test_15 `test_committed_library_agrees_with_the_independent_check` | liberty_resimulation | |
| ci-xor | CI | a KLayout XOR of diffusion, poly and first metal finds no cell equal to a kit cell | test_04 `test_ogris_cells_differ_from_kit`, `test_copy_of_kit_cell_is_flagged` | | |
| ci-faults | CI | damaged copies caught: a spacing cut below the rule, the only contact of a node removed, two inputs of an asymmetric cell swapped or an inner node cut, a LEF pin moved off its shape, a Liberty delay halved | test_03 `test_planted_spacing_faults_fail_drc`, `test_removed_contact_fails_lvs`, `test_latch_with_d_and_gate_swapped_fails_lvs`; test_11 `test_cut_inner_node_fails_lvs`; test_09 `test_moved_pin_is_caught`; test_10 `test_halved_delay_is_caught`; test_20 `test_the_report_agrees_with_its_mutants_and_pins`, `test_the_goal_counts_the_rows_not_pinned` | mutation_survivors_unpinned | |
| ci-time | CI | CI ends within 60 minutes | test_17 `test_ci_prints_the_not_met_list_after_the_tests`; test_21 (the speed work keeps every verdict and number) | ci_wall_2_cores, ci_wall_2_cores_headroom | |

## Status

Built and verified (kit DRC, kit LVS, QA rows, XOR, pins on tracks, LEF): the template,
tap/tie/fill cells, `ogris_cmos_inv_x1/2/4/8`, `ogris_cmos_buf_x1/2/4/8`,
`ogris_cmos_clkbuf_x1/2/4/8`, `ogris_st_inv_x1/2/4/8`, `ogris_nstvb_inv_x1/2/4/8`,
`ogris_st_buf/clkbuf_x1/2/4/8`, `ogris_nstvb_buf/clkbuf_x1/2/4/8`.

- Sizes (the sizing study below, `ogris/cells_hardened.py` ST_SIZE / NSTVB_SIZE, chosen by `bench/size_inv.py`):
  the ST inverter of drive n has 2n stacked fingers of 620/940 nm and max(1, n/2) feedback
  fingers of 300 nm (the narrowest stack searched that stays 5 % above CMOS at tt and ss). The
  NST-VB's T-row pull-up MN1/MN2 is 900 nm (the generator draws MN1/MN2 and MN5 at 300..900 nm);
  core / booster fingers x1 4/1, x2 6/3, x4 12/6, x8 24/12, and MN5 900 nm at x2 and x4 (the
  smallest searched that keep CMOS < ST < NST-VB by 5 % at tt and ss: 7.7x, 8.0x, 10.2x, 11.8x the
  CMOS area, none within 6x, on the layouts before the guard rings: `reports/sizing-inv.md`, whose
  run line names the run). The NST-VB buffers' stage 1 has at least ceil(2 nb / 3) fingers (nb
  booster fingers): it sinks the booster PMOS MP10's current through MN7 until the booster flips.
  The latches' I1 keeps the phase-2 x1 sizes (see `ogris/cells_latch.py`).
- The NST-VB's booster PMOS sit on VDD1 in an NWell island of their own, 1.8 µm (NW.b1) from
  every VDD NWell, which sets its width; VDD1 enters on a Metal2 track at x = 0.24 µm, the full
  cell height except Mn.b around each rail's footprint (0.43 µm to 4.61 µm), so that no Metal2 a
  power grid drops on a rail can touch it. VDD1 per corner and the oxide stress it causes: `reports/vdd1.md` (the stress
  margins are negative: the booster PMOS see about 2 V).
- NST-VB guard rings (`ogris/layout/nstvb_plan.py`): the island interrupts the row template's mid
  strips, so each NST-VB cell closes its neighbours' rings at both edges (a P+ leg and stub to the
  VSS rail strip, an N+ leg in a VDD NWell piece to the VDD rail strip), encloses its NMOS in a P+
  loop (rail strip, sides, a top strip at 4.26-4.41 µm contacted to VSS through T-row gaps) and its
  booster PMOS in an N+ loop on VDD1 inside the island. No NMOS sits under the island (it needs
  its bottom at 0.9 µm), which sets the widths: inverters 28/49/88/164 sites (x1/x2/x4/x8, before
  the rings 23/32/61/118), buffers and clock buffers 32/53/94/174 (before 26/36/67/128), the
  NST-VB latch 43 (before 30) (`reports/rings.md`: before = the LEF of 008b897).
- Charge study on extracted netlists: `ogris qcrit`, `ogris mc`, `ogris datasheet`,
  `reports/qcrit-inv.md`. Post-layout comparison beside the kit: `ogris compare`,
  `reports/compare-inv.md`; every row with its node spacing and QPAR (the figure of merit of
  Shah, Gupta, Waltl, "High-performance radiation hardened NMOS only Schmitt Trigger based latch
  designs", eq. 9) = Qcrit / (P_dyn x delay x area) in fC/(uW*ps*um2): delay avg for inverters and
  buffers; for the latches (`--function lat`, beside sg13g2_dlhq_1, `reports/compare-lat.md`)
  t_delay = max(setup rise, setup fall) + max(GATE->Q rise, GATE->Q fall), the document's
  t_setup + t_CLK-Q (its QPAR is per ns, 1000 x ours).
- Liberty (`lib/liberty/`, typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C; statement of work, Phase 2: Liberty tables from the project's own ngspice runs):
  `ogris/sim/nldm.py` (with `nldm_comb.py` and `nldm_latch.py`) characterizes the extracted
  netlists in one libngspice session per cell and corner (its docstring states the conditions:
  internal power is the supply energy until the edge has settled, i.e. the output within 1 % of
  its rail and the supply energy of the window's last two fifths flat to 0.1 %; min_pulse_width is
  the GATE pulse that writes both 0 and 1; the time step puts delay and transition within 1 % of
  0.25 ps steps at the points `bench/liberty_step_accuracy.py` runs: the cells of `reports/liberty-engine.md`'s
  step-control table, the table's corners and middle, typ and slow, goal `liberty_step_accuracy`);
  `ogris/views/liberty.py` writes 7x7 delay, transition and internal-power tables over input
  slew 0.01-1.28 ns (20-80 %) x load 1-150 fF
  times the drive (each cell's tables carry the loads it was simulated at; max_capacitance is the
  last), leakage per state, rise/fall pin capacitance, VDD1 as a pg_pin at the corner's VDD1, fill
  and tap physical-only with dont_use/dont_touch, and per cell the worst-node Qcrit and LET
  threshold (`ogris_qcrit_fc`, `ogris_qcrit_node`, `ogris_let_th_mev_cm2_mg`; cached in
  build/liberty/qcrit). Latches are characterized from pin roles (data D, enable GATE, output Q;
  `liberty.roles`): latch group, D->Q and GATE->Q arcs, setup/hold_falling, min_pulse_width, as
  the kit's sg13g2_dlhq_1 (test_10 `test_latch_from_roles_on_kit_dlhq` runs that path on the
  kit's own netlist of sg13g2_dlhq_1, slews 0.03/0.32 ns x loads 2/20 fF: the library holds the
  latch group and those arcs, its first D->Q rise delay lies in 0.05-0.5 ns and its first setup in
  0-0.3 ns, and OpenSTA times a path through it with a setup check; against the kit's own
  Liberty, `reports/liberty-calibration.md`, whose run line names the run, its setup differs by up to -116.6 ps and hold by up
  to -11.1 ps, which no goal row holds yet: the `liberty_calibration_*` rows judge delay,
  transition and input capacitance); latches carry the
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
- Hardened buffers and clock buffers (statement of work, Cells: buffers and clock buffers in each topology): a small CMOS stage 1 (A -> n1) and the family's
  inverter as the output stage (n1 -> X; the output pin is X on every buffer, as on the kit's); the clock buffers' stage-1 P/N widths balance the
  rise and fall delays (`tools/clkbuf_balance.py`). Why, sizes and measurements:
  `cells/ogris_st_buf_x1/README.md`, `cells/ogris_nstvb_buf_x1/README.md`. Post-layout beside the
  kit's `sg13g2_buf_N` (clock buffers too: the kit has no clock buffer), with every node's Qcrit
  and the rise/fall mismatch: `reports/compare-buf.md`, `reports/compare-clkbuf.md`.
- Sizing study of the inverters (statement of work, Method: the smallest area that keeps the hardened ordering measured here): `.venv/bin/python bench/size_inv.py -j 3 --report
  reports/sizing-inv.md` generates, extracts and strikes ST and NST-VB sizings per drive (1-D
  sweeps per device group, then refinements; the docstring says what was searched), with delay,
  dynamic power and leakage, and picks the smallest area that keeps CMOS < ST < NST-VB (5 % steps,
  tt and ss). Result: the ordering holds at every drive, but only beyond 6x the CMOS area;
  `reports/sizing-inv.md`. 60 candidates; the study run that filled the cache took 3911 s (about
  65 minutes) wall on 2 processes (results cached in build/sizing/; `reports/sizing-inv.md` names
  that run and the one that wrote it). That study was run on the layouts before the guard rings and has not
  been re-run on the ring generators: the registered sizes are its choice, their areas and
  figures in the compare reports are the guard-ring layouts'.
- Block (statement of work, Phase 2: the demonstrator; CI: a block that uses every cell, its merged GDS through DRC and LVS): `make block` places and routes every cell of the library (each logic, tie and fill cell at least once, the latches in their chain, an end cap at each row end: `run.expect`),
  VDD1 on a Metal3 strap per row, kit DRC 0 and kit LVS match on the merged GDS; VDD1 short
  and open planted in copies of the routed GDS (`tests/faults/block_vdd1.py`) fail its LVS
  (`reports/block.md`, `tests/test_13_block.py`; the block took 296 s on 2 cores in the CI run
  of `reports/ci.md`, whose run line names it).
  The block holds a two-phase chain of 37 latches (12 each of the reference, ST and NST-VB latch,
  one DICE), timed at typ, slow and fast (block/spec.toml) with the latches' Liberty (`reports/block.md`).
- Block timing spec (the goals `block_demo_setup`/`_hold` and `block_hybrid_setup`/`_hold`: every corner signed off): `block/spec.toml` holds, for the demonstrator and the hybrid block,
  the clocks, setup/hold uncertainty, cell and net derates, IO delays, input transition, output
  load, max transition/capacitance/fanout, the skew limit and the corner-RC pairs (typ with the
  flow's extraction; slow with C x 1.1 and R x 1.353, fast with C x 0.9 and R x 0.77055: the kit's
  cap_cpara corners and its aluminium TC1 over the corner's temperature). `block/spec.py` writes
  each block's SDC from it and checks the flow's 6_final.sdc, the STA scripts and the corner SPEFs
  against it; OpenSTA signs setup and hold off at typ, slow and fast, and max slew/cap/fanout and
  skew at all three. The demonstrator's cell chains are timed by `clk` (no virtual clock): the
  NST-VB chain misses at slow and stands in the goals list (`block_demo_setup`).
  `block/run.py --report reports/block-timing.md` tabulates both blocks.
- Latch benches and charge study (statement of work, Phase 2: the latches beside sg13g2_dlhq_1; Proof: swapping D and the clock must fail the Verilog match): `ogris/sim/latch.py` (function against the Verilog model under
  Icarus: in CI the extracted netlists of the registry's four latches, `ogris_cmos_lat_x1`,
  `ogris_st_lat_x1`, `ogris_nstvb_lat_x1` and `ogris_dice_lat_x1`, at tt and ss, each verdict as its
  `function` row of reports/qcrit-lat.md (test_12 `test_functional_match`): all match but the NST-VB
  latch at ss, a listed miss (goal `latch_function_walk`: its output is slower than the 1 ns step
  there, it matches with 2 ns steps); failed at tt and ss by a copy of each latch's netlist (and
  sg13g2_dlhq_1's) with D and GATE exchanged, test_12 `test_dgate_swapped_copy_fails_the_function`,
  not judged where the netlist itself is the listed miss; D->Q, GATE->Q, setup/hold/minimum GATE
  pulse by bisection, power, leakage per stored state); the charge study takes latches from their data
  (`Cell.sequential`; storage pair N1/NQ from `params['storage']` or the netlist): stored states written,
  then held with D opposite, flip = stored state lost. `reports/qcrit-lat.md`.
- Latches (statement of work, Phase 2), built and verified like the cells above (kit DRC 0, LVS match, QA rows, LEF,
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
