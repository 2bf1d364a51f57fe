# CI wall time

Run: `python bench/ci_time.py --cores 0,1,2,3,4,5,6,7 --report reports/ci-8-cores.md`, commit 8c38dbf, 2026-12-19, corners as each test sets them, the tests on 8 cores (taskset -c 0,1,2,3,4,5,6,7) on an 8-core machine

A fresh clone of 8c38dbfd06ab, `.ci/run` (venvs from scratch, `make test` with an empty HOME, then the goals list) under `taskset -c 0,1,2,3,4,5,6,7` on a 8-CPU machine; load average 0.1 before, 1.8 after.

| cores | wall [s] | CPU [s] | CPU share | exit | tests | test time [s] |
|---|---|---|---|---|---|---|
| 8 | 1482 | 5357 | 361% | 0 | 1565 passed | 1441.64 |

Time per test file (setup, call and teardown of every test, pytest --durations=0):

| file | phases timed | seconds |
|---|---|---|
| `tests/test_03_build.py` | 58 | 369 |
| `tests/test_10_liberty.py` | 29 | 251 |
| `tests/test_13_block.py` | 31 | 191 |
| `tests/test_15_libcheck.py` | 18 | 155 |
| `tests/test_06_postlayout.py` | 72 | 124 |
| `tests/test_07_qcrit.py` | 19 | 111 |
| `tests/test_16_reportcheck.py` | 29 | 86 |
| `tests/test_18_hygiene.py` | 34 | 56 |
| `tests/test_12_latch.py` | 23 | 37 |
| `tests/test_11_hardened_buf.py` | 4 | 15 |
| `tests/test_05_hardened_dc.py` | 33 | 11 |
| `tests/test_14_repro.py` | 3 | 7 |
| `tests/test_04_xor.py` | 16 | 6 |
| `tests/test_17_goals.py` | 19 | 5 |
| `tests/test_19_block_spec.py` | 12 | 4 |
| `tests/test_02_schematic.py` | 45 | 4 |
| `tests/test_08_nstvb_layout.py` | 31 | 3 |
| `tests/test_21_speed.py` | 4 | 2 |
| `tests/test_00_model.py` | 2 | 0 |
| `tests/test_09_lef.py` | 5 | 0 |
| `tests/test_20_mutation_review.py` | 9 | 0 |

Slowest tests:

| seconds | phase | test |
|---|---|---|
| 216.50 | setup | `tests/test_03_build.py::test_library_builds_clean` |
| 190.04 | call | `tests/test_10_liberty.py::test_committed_libraries_equal_the_regenerated_ones` |
| 165.51 | setup | `tests/test_13_block.py::test_block_signs_off_but_for_the_listed_misses` |
| 90.43 | call | `tests/test_15_libcheck.py::test_committed_library_agrees_with_the_independent_check[typ]` |
| 76.86 | setup | `tests/test_16_reportcheck.py::test_every_figure_of_the_committed_reports_agrees_at_tt` |
| 73.82 | call | `tests/test_07_qcrit.py::test_mc_command_on_the_st_latch` |
| 52.92 | setup | `tests/test_06_postlayout.py::test_extracted_netlist_nontrivial[ogris_cmos_buf_x1]` |
| 28.86 | call | `tests/test_15_libcheck.py::test_committed_library_agrees_with_the_independent_check[slow]` |
| 27.17 | call | `tests/test_15_libcheck.py::test_committed_library_agrees_with_the_independent_check[fast]` |
| 24.49 | call | `tests/test_03_build.py::test_parallel_drc_finds_what_one_run_finds` |
| 23.96 | call | `tests/test_10_liberty.py::test_latch_qcrit_attributes_regenerate_at_ff` |
| 23.88 | call | `tests/test_03_build.py::test_views_refused_without_a_clean_build` |
| 13.72 | call | `tests/test_18_hygiene.py::test_lib_writes_lef_and_liberty_together_or_not_at_all` |
| 12.94 | call | `tests/test_06_postlayout.py::test_nstvb_buffer_with_a_weak_stage1_fails_functional` |
| 11.43 | call | `tests/test_03_build.py::test_planted_spacing_faults_fail_drc` |
| 11.03 | call | `tests/test_10_liberty.py::test_latch_from_roles_on_kit_dlhq` |
| 10.13 | call | `tests/test_12_latch.py::test_latch_qcrit_storage_node_and_criterion` |
| 9.87 | call | `tests/test_10_liberty.py::test_one_arc_per_cell_resimulates_within_10_percent` |
| 9.77 | call | `tests/test_18_hygiene.py::test_cache_keys_change_with_what_made_them` |
| 9.03 | call | `tests/test_12_latch.py::test_dgate_swapped_copy_fails_the_function[sg13g2_dlhq_1-tt]` |
| 8.73 | call | `tests/test_10_liberty.py::test_qcrit_attributes_regenerate[ogris_nstvb_inv_x1]` |
| 8.56 | call | `tests/test_13_block.py::test_block_lvs_catches_vdd1_fault[vdd1-short]` |
| 8.41 | call | `tests/test_13_block.py::test_block_lvs_catches_vdd1_fault[vdd1-open]` |
| 7.02 | call | `tests/test_03_build.py::test_latch_with_d_and_gate_swapped_fails_lvs` |
| 6.61 | call | `tests/test_18_hygiene.py::test_every_jobs_option_refuses_fewer_than_one` |

The work inside the tests (runs, seconds summed over them, read from the clone's build folder; the characterization of a cell at a corner is counted once, its later uses are cached):

| work | runs | seconds |
|---|---|---|
| characterization cmos ff | 12 | 19 |
| characterization cmos ss | 12 | 22 |
| characterization cmos tt | 12 | 20 |
| characterization cmos_lat ff | 1 | 36 |
| characterization cmos_lat ss | 1 | 43 |
| characterization cmos_lat tt | 1 | 39 |
| characterization dice_lat ff | 1 | 65 |
| characterization dice_lat ss | 1 | 70 |
| characterization dice_lat tt | 1 | 65 |
| characterization fill ff | 3 | 0 |
| characterization fill ss | 3 | 0 |
| characterization fill tt | 3 | 0 |
| characterization nstvb ff | 12 | 132 |
| characterization nstvb ss | 12 | 150 |
| characterization nstvb tt | 12 | 136 |
| characterization nstvb_lat ff | 1 | 72 |
| characterization nstvb_lat ss | 1 | 101 |
| characterization nstvb_lat tt | 1 | 81 |
| characterization st ff | 12 | 44 |
| characterization st ss | 12 | 54 |
| characterization st tt | 12 | 49 |
| characterization st_lat ff | 1 | 51 |
| characterization st_lat ss | 1 | 61 |
| characterization st_lat tt | 1 | 58 |
| characterization tap ff | 1 | 0 |
| characterization tap ss | 1 | 0 |
| characterization tap tt | 1 | 0 |
| characterization tiehi ff | 1 | 0 |
| characterization tiehi ss | 1 | 0 |
| characterization tiehi tt | 1 | 0 |
| characterization tielo ff | 1 | 0 |
| characterization tielo ss | 1 | 0 |
| characterization tielo tt | 1 | 0 |
| kit DRC, main deck | 8 | 396 |
| kit DRC, maximal deck | 8 | 887 |
| kit LVS (klayout part) | 42 | 123 |
| kpex 2.5D extraction | 51 | 220 |
