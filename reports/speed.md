# Speed: CI's profile, the stages' times, and what bounds them from below

Run: `bash .ci/run`, commit 7708c2d, 2026-12-18 (a fresh clone; every test timed: the Makefile's durations set to 0 in it), corners as each test sets them, the tests on 2 cores (taskset -c 0,1) on an 8-core machine

This report holds CI's profile before the speed work (the run above), the stage times of a
library designer's commands on 8 cores and fewer (each section names its run), what the work
inside costs, the byte identity of every view, and the floor below which CI cannot go on 2 cores
without checking less. CI's wall time after the work is in `reports/ci.md` (2 cores) and
`reports/ci-8-cores.md` (8 cores), each written by `bench/ci_time.py` with its own profile.

## Before: CI on 2 cores at 7708c2d

1546 passed, 3194 s of pytest, 3233 s wall for `.ci/run` (venvs created from scratch included).
Conditions: cores 2-7 were busy for most of the run with the work that made this profile (a KLayout
profile of the kit's maximal DRC deck, `ogris lib` on 5 cores, two builds on 6 cores): the run shared
memory and caches with them, so its times are an upper bound of a quiet run. Its CPU share was not
recorded (it ran before `bench/ci_time.py` measured CPU); the one on record is 162 % for 008b897
(2528 s on 2 cores with other cores busy, 869 tests).

Time per test file (setup, call and teardown of every test, pytest --durations=0):

| file | phases timed | seconds |
|---|---|---|
| `tests/test_10_liberty.py` | 29 | 1109 |
| `tests/test_03_build.py` | 57 | 688 |
| `tests/test_15_libcheck.py` | 18 | 422 |
| `tests/test_06_postlayout.py` | 73 | 302 |
| `tests/test_13_block.py` | 45 | 208 |
| `tests/test_07_qcrit.py` | 21 | 123 |
| `tests/test_18_hygiene.py` | 34 | 103 |
| `tests/test_16_reportcheck.py` | 29 | 93 |
| `tests/test_12_latch.py` | 23 | 36 |
| `tests/test_14_repro.py` | 3 | 26 |
| `tests/test_04_xor.py` | 14 | 21 |
| `tests/test_08_nstvb_layout.py` | 32 | 21 |
| `tests/test_11_hardened_buf.py` | 4 | 16 |
| `tests/test_05_hardened_dc.py` | 33 | 10 |
| `tests/test_17_goals.py` | 20 | 5 |
| `tests/test_19_block_spec.py` | 12 | 4 |
| `tests/test_02_schematic.py` | 45 | 3 |
| `tests/test_09_lef.py` | 16 | 0 |
| `tests/test_00_model.py` | 2 | 0 |
| `tests/test_20_mutation_review.py` | 9 | 0 |
| `tests/test_01_tech.py` | 1 | 0 |

Slowest tests:

| seconds | phase | test |
|---|---|---|
| 929.45 | call | `tests/test_10_liberty.py::test_committed_libraries_equal_the_regenerated_ones` |
| 498.39 | setup | `tests/test_03_build.py::test_library_builds_clean` |
| 306.61 | call | `tests/test_15_libcheck.py::test_committed_library_agrees_with_the_independent_check[typ]` |
| 205.42 | setup | `tests/test_06_postlayout.py::test_extracted_netlist_nontrivial[ogris_cmos_buf_x1]` |
| 177.76 | setup | `tests/test_13_block.py::test_block_signs_off_but_for_the_listed_misses` |
| 84.27 | call | `tests/test_07_qcrit.py::test_mc_command_on_the_st_latch` |
| 82.10 | setup | `tests/test_16_reportcheck.py::test_every_figure_of_the_committed_reports_agrees_at_tt` |
| 73.22 | call | `tests/test_10_liberty.py::test_one_arc_per_cell_resimulates_within_10_percent` |
| 65.84 | call | `tests/test_03_build.py::test_views_refused_without_a_clean_build` |
| 57.86 | call | `tests/test_18_hygiene.py::test_lib_writes_lef_and_liberty_together_or_not_at_all` |
| 55.34 | call | `tests/test_15_libcheck.py::test_committed_library_agrees_with_the_independent_check[slow]` |
| 50.72 | call | `tests/test_15_libcheck.py::test_committed_library_agrees_with_the_independent_check[fast]` |
| 47.27 | call | `tests/test_10_liberty.py::test_latch_qcrit_attributes_regenerate_at_ff` |
| 30.91 | call | `tests/test_10_liberty.py::test_qcrit_attributes_regenerate[ogris_nstvb_inv_x1]` |
| 25.52 | setup | `tests/test_06_postlayout.py::test_functional_match_postlayout[ogris_cmos_buf_x1-tt]` |

The work inside the tests (runs, seconds summed over them, read from the clone's build folder; the characterization of a cell at a corner counted once, three corners summed per family):

| work | runs | seconds |
|---|---|---|
| characterization cmos (tt, ss, ff) | 36 | 74 |
| characterization cmos_lat (tt, ss, ff) | 3 | 129 |
| characterization dice_lat (tt, ss, ff) | 3 | 211 |
| characterization nstvb (tt, ss, ff) | 36 | 511 |
| characterization nstvb_lat (tt, ss, ff) | 3 | 268 |
| characterization st (tt, ss, ff) | 36 | 177 |
| characterization st_lat (tt, ss, ff) | 3 | 175 |
| kit DRC, main deck | 2 | 168 |
| kit DRC, maximal deck | 2 | 558 |
| kit LVS (klayout part) | 42 | 51 |
| kpex 2.5D extraction | 51 | 227 |

## What bounds CI from below on 2 cores

The work inside the run above that no scheduling removes, in CPU seconds: the characterization of
every cell at three corners (the regeneration that must equal the committed Liberty byte for byte,
1545 s), the kit DRC of the QA layout (the maximal deck 558 s, the main deck 168 s, in two parts),
kpex (227 s, 51 extractions) and the kit LVS (51 s): 2549 s, at least 1275 s of wall time on 2 cores
before the independent Liberty check (test_15, 413 s of wall time), the block (178 s, one core most
of it), the report check and every other test run. CI's goal of 1260 s on 2 cores
(`ci_wall_2_cores_headroom`) is therefore not reachable by running the same work in another order:
it needs the kit's DRC of the QA rows or the characterization's simulations to cost less, which
would either change a kit deck's run or change the tables' numbers (their step and window rules are
what the Liberty accuracy rests on, `ogris/sim/nldm.py`). Neither was done. Where the time goes in
the kit's maximal deck (a KLayout profile of one of the six QA parts on one core, 176 s with the
profiler on): the LU
rules' `ext_enlarge_inside`, which grows every contact 6 um inside the Activ in 29 steps, 79 s;
the deck run in flat mode instead of deep took 220 s on the same part (profiler on too), so the
deep mode stays.
One QA DRC run over the whole layout took 770 s on one core (main 174 s, maximal 590 s; the other
cores busy). Parts cost CPU: the build of half the cells took 334, 423 and 739 s of CPU at -j 1, 2
and 8 (one, two and eight DRC parts; runs B, C and A below).

## What changed, and what it saved (2 cores, before against after)

- The Metal1 check of the ring-contact placement (`ogris/layout/row.py:m1_clean_near`, used by the
  row template and the NST-VB core) runs on Metal1 clipped to a window 2 um around the line it
  judges instead of on every shape of the cell: every cell's layout 21.1 s -> 3.8 s on one core
  (`ogris_nstvb_inv_x8` 6.0 s -> 0.5 s), every GDS byte-identical. Each regeneration of the layouts
  gains it: `test_views_refused_without_a_clean_build` 65.8 -> 21.1 s,
  `test_lib_writes_lef_and_liberty_together_or_not_at_all` 57.9 -> 18.3 s,
  `test_one_arc_per_cell_resimulates_within_10_percent` 73.2 -> 41.0 s,
  `test_every_layout_is_the_same_bytes_in_another_process` 23.1 -> 4.2 s,
  `test_ogris_cells_differ_from_kit` 20.5 -> 5.0 s, the NST-VB x8 layout tests 5-6 s -> 0.6 s each.
- `ogris build`: the kit DRC of the QA layout starts as soon as the layouts exist and runs beside
  the cells' LVS, and the ring check runs in a worker beside both (it had run alone after the DRC,
  47 s on one core). On 2 cores this did not gain: `test_library_builds_clean`'s setup went 498.4 ->
  538.2 s (four and five processes sharing two cores; the runs are not quiet enough to tell a 40 s
  difference from noise). On 6 cores, back to back on an otherwise idle machine, 316 s (7708c2d) ->
  296 s.
- `ogris lib`: the worst-node search of the charge-study attributes stops a node's bisection once
  its lower bound passes the smallest Qcrit found before it (`ogris/views/liberty.py:worst_node`;
  the worst node is never stopped, its figures are its own bisection's): `ogris_st_inv_x1` at tt
  30.7 s -> 9.9 s, `ogris_cmos_lat_x1` 81.0 -> 70.0 s, the same attribute values; and the
  extractions run in the pool, one kpex per worker, instead of one at a time.
- Not changed: what CI checks, its tolerances, its table points, its cases; nothing is carried in
  from outside the clone.

CI on 2 cores after (`reports/ci.md`, 8c7384a): 3073 s wall, 175 % CPU, 1565 tests, 3022 s of test
phases against 3190 s before (the 4 failures of that run were the goals of this report, which did
not exist yet). The regeneration of the three corners went 929.5 -> 873.9 s, inside the noise of
runs with the other cores busy. CI on 8 cores after (`reports/ci-8-cores.md`, 8c38dbf, nothing else
running): 1482 s wall, 361 % CPU, 1565 passed in 1442 s of pytest, against 1546 passed in 1638 s of
pytest at 7708c2d (the previous clean-clone run on 8 cores; its wall time and CPU share were not
recorded).

## Stage times

Runs (each stage from an empty build folder; lib = `ogris lib` with every cell, extraction and
charge-study attributes included, or the same characterization of half the cells):

A. Run: `python bench/speed.py --cores 0-7 --jobs 8 --cells all,half --identity 7708c2d`, commit b2f40f5, 2026-12-18, corners typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C (lib; build: none), 8 worker processes (-j) under taskset -c 0-7 on an 8-core machine; nothing else running. Its lib of every cell extracted one cell at a time (before f82a61b); its half set ran with the pool's extraction (the change of f82a61b, not yet committed).
B. Run: `python bench/speed.py --cores 2 --jobs 1 --cells half`, commit 8c7384a, 2026-12-18, corners typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C (lib; build: none), 1 worker processes (-j) under taskset -c 2 on an 8-core machine; beside CI on cores 0,1 and run C on 3,4.
C. Run: `python bench/speed.py --cores 3,4 --jobs 2 --cells half` and `--cells all --stages build`, commit 8c7384a, 2026-12-18, corners typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C (lib; build: none), 2 worker processes (-j) under taskset -c 3,4 on an 8-core machine; beside CI on cores 0,1 and run B on 2.
D. Run: `python bench/speed.py --cores 0-7 --jobs 8 --cells all`, commit 8c7384a, 2026-12-19, corners typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C (lib; build: none), 8 worker processes (-j) under taskset -c 0-7 on an 8-core machine; nothing else running.

| stage | cells | count | -j | wall [s] | CPU [s] | CPU share | run |
|---|---|---|---|---|---|---|---|
| build | all | 46 | 8 | 239 | 1408 | 589% | D |
| lib | all | 46 | 8 | 668 | 5056 | 757% | D |
| build | half | 23 | 8 | 134 | 739 | 553% | A |
| lib | half | 23 | 8 | 353 | 2611 | 739% | A |
| build | all | 46 | 2 | 614 | 1190 | 194% | C |
| build | half | 23 | 2 | 218 | 423 | 194% | C |
| lib | half | 23 | 2 | 1345 | 2663 | 198% | C |
| build | half | 23 | 1 | 336 | 334 | 99% | B |
| lib | half | 23 | 1 | 2753 | 2752 | 100% | B |

The work inside run D (every cell, -j 8; seconds each run spent, summed, read from its run folder):
kit DRC main deck 444 s and maximal deck 941 s over 8 parts, kit LVS 145 s over 42 cells, kpex 223 s
over 42 cells. The DRC parts run beside the LVS, so these are wall times inside each run, not CPU.

Speed-up over -j 1 (half the cells, run B against A and C): build 2.51 at -j 8 (336 / 134 s), 1.54
at -j 2 (336 / 218 s); lib 7.80 at -j 8 (2753 / 353 s), 2.05 at -j 2 (2753 / 1345 s). Every cell
at -j 1 was not run (`ogris lib` at -j 1 takes about 90 minutes).

Growth with the number of cells (half: 23 cells, all: 46; the QA's abutment rows hold every pair
of cells, so the kit DRC grows with the square of the count): build CPU at -j 2 423 -> 1190 s, at
-j 8 739 -> 1548 s. A fit of CPU = a n + b n^2 to the -j 2 pair gives a = 10.9 s and b = 0.325 s:
the next 15 cells (x16 drives, flip-flops) bring the build to about 1870 s of CPU, 940 s on 2
cores. lib CPU at -j 8: half 2611 s, every cell 5056 s (runs A and D), 106 s per added cell. Run A's lib
of every cell, one extraction at a time, took 1181 s wall and 5835 s CPU against run D's 668 s and 5056 s. The characterization per cell family
and corner (CPU seconds of one cell at one corner, run A): CMOS inverters and buffers 2-3 s, ST
5-6 s, NST-VB 13-15 s, latches 40-90 s; per corner CI's regeneration costs about 515 s of CPU (the
three corners: 1545 s), so each corner added to CI adds about 260 s of wall time on 2 cores before
its independent check.

## Byte identity

- Every cell's GDS (dates zeroed, `ogris.verify.pex.gds_hash`) made by the sources of 7708c2d and
  of b2f40f5: 46 of 46 identical (run A, `--identity 7708c2d`).
- `ogris lib` of every cell (run A, from an empty build folder, charge-study attributes included):
  its 47 LEF files and 3 Liberty files, 50 files, equal lib/ byte for byte. CI's `test_committed_libraries_equal_the_regenerated_ones` regenerated the three Liberty
  corners at 8c7384a equal to the committed ones (apart from the charge-study attributes, which it
  leaves to `test_qcrit_attributes_regenerate`), and its build matched LVS and DRC clean for every
  cell as before.
