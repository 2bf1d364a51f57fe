# CI wall time

Run: `python bench/ci_time.py --cores 0,1 --report reports/ci.md`, commit 8c7384a, 2026-12-18, corners as each test sets them, the tests on 2 cores (taskset -c 0,1) on an 8-core machine

A fresh clone of 8c7384abb268, `.ci/run` (venvs from scratch, `make test` with an empty HOME, then the goals list) under `taskset -c 0,1` on a 8-CPU machine; load average 2.8 before, 2.3 after.
(The command wrote the report to a scratch path, copied here. Cores 2-4 ran bench/speed.py's runs B and C
throughout, so these times are an upper bound of a quiet run. The 4 failures are the three goals of
reports/speed.md, a report that did not exist yet: the goals list could not read it.)

| cores | wall [s] | CPU [s] | CPU share | exit | tests | test time [s] |
|---|---|---|---|---|---|---|
| 2 | 3073 | 5383 | 175% | 2 | 4 failed, 1561 passed | 3026.55 |

Time per test file (setup, call and teardown of every test, pytest --durations=0):

| file | phases timed | seconds |
|---|---|---|
| `tests/test_10_liberty.py` | 30 | 1010 |
| `tests/test_03_build.py` | 62 | 712 |
| `tests/test_15_libcheck.py` | 18 | 440 |
| `tests/test_06_postlayout.py` | 77 | 297 |
| `tests/test_13_block.py` | 31 | 196 |
| `tests/test_07_qcrit.py` | 21 | 124 |
| `tests/test_16_reportcheck.py` | 29 | 84 |
| `tests/test_18_hygiene.py` | 35 | 62 |
| `tests/test_12_latch.py` | 23 | 38 |
| `tests/test_11_hardened_buf.py` | 4 | 15 |
| `tests/test_05_hardened_dc.py` | 33 | 14 |
| `tests/test_14_repro.py` | 3 | 7 |
| `tests/test_04_xor.py` | 15 | 6 |
| `tests/test_17_goals.py` | 19 | 4 |
| `tests/test_19_block_spec.py` | 12 | 4 |
| `tests/test_02_schematic.py` | 45 | 4 |
| `tests/test_08_nstvb_layout.py` | 32 | 3 |
| `tests/test_21_speed.py` | 4 | 2 |
| `tests/test_00_model.py` | 2 | 0 |
| `tests/test_09_lef.py` | 16 | 0 |
| `tests/test_20_mutation_review.py` | 9 | 0 |

Slowest tests:

| seconds | phase | test |
|---|---|---|
| 873.90 | call | `tests/test_10_liberty.py::test_committed_libraries_equal_the_regenerated_ones` |
| 538.23 | setup | `tests/test_03_build.py::test_library_builds_clean` |
| 307.21 | call | `tests/test_15_libcheck.py::test_committed_library_agrees_with_the_independent_check[typ]` |
| 211.55 | setup | `tests/test_06_postlayout.py::test_extracted_netlist_nontrivial[ogris_cmos_buf_x1]` |
| 172.08 | setup | `tests/test_13_block.py::test_block_signs_off_but_for_the_listed_misses` |
| 88.94 | call | `tests/test_07_qcrit.py::test_mc_command_on_the_st_latch` |
| 74.75 | setup | `tests/test_16_reportcheck.py::test_every_figure_of_the_committed_reports_agrees_at_tt` |
| 72.10 | call | `tests/test_15_libcheck.py::test_committed_library_agrees_with_the_independent_check[slow]` |
| 53.37 | call | `tests/test_15_libcheck.py::test_committed_library_agrees_with_the_independent_check[fast]` |
| 50.21 | call | `tests/test_10_liberty.py::test_latch_qcrit_attributes_regenerate_at_ff` |
| 41.00 | call | `tests/test_10_liberty.py::test_one_arc_per_cell_resimulates_within_10_percent` |
| 25.68 | call | `tests/test_03_build.py::test_parallel_drc_finds_what_one_run_finds` |
| 21.22 | setup | `tests/test_06_postlayout.py::test_functional_match_postlayout[ogris_cmos_buf_x1-tt]` |
| 21.07 | call | `tests/test_03_build.py::test_views_refused_without_a_clean_build` |
| 19.65 | call | `tests/test_10_liberty.py::test_qcrit_attributes_regenerate[ogris_nstvb_inv_x1]` |
| 18.34 | call | `tests/test_18_hygiene.py::test_lib_writes_lef_and_liberty_together_or_not_at_all` |
| 17.51 | call | `tests/test_03_build.py::test_planted_spacing_faults_fail_drc` |
| 13.28 | call | `tests/test_10_liberty.py::test_latch_from_roles_on_kit_dlhq` |
| 13.14 | call | `tests/test_06_postlayout.py::test_nstvb_buffer_with_a_weak_stage1_fails_functional` |
| 11.13 | call | `tests/test_12_latch.py::test_dgate_swapped_copy_fails_the_function[sg13g2_dlhq_1-tt]` |
| 9.26 | call | `tests/test_12_latch.py::test_latch_qcrit_storage_node_and_criterion` |
| 8.98 | call | `tests/test_18_hygiene.py::test_cache_keys_change_with_what_made_them` |
| 8.08 | call | `tests/test_13_block.py::test_block_lvs_catches_vdd1_fault[vdd1-open]` |
| 7.87 | call | `tests/test_18_hygiene.py::test_every_jobs_option_refuses_fewer_than_one` |
| 7.83 | call | `tests/test_03_build.py::test_latch_with_d_and_gate_swapped_fails_lvs` |

The work inside the tests (runs, seconds summed over them, read from the clone's build folder; the characterization of a cell at a corner is counted once, its later uses are cached):

| work | runs | seconds |
|---|---|---|
| characterization cmos ff | 12 | 24 |
| characterization cmos ss | 12 | 27 |
| characterization cmos tt | 12 | 26 |
| characterization cmos_lat ff | 1 | 45 |
| characterization cmos_lat ss | 1 | 64 |
| characterization cmos_lat tt | 1 | 50 |
| characterization dice_lat ff | 1 | 77 |
| characterization dice_lat ss | 1 | 95 |
| characterization dice_lat tt | 1 | 78 |
| characterization fill ff | 3 | 0 |
| characterization fill ss | 3 | 0 |
| characterization fill tt | 3 | 0 |
| characterization nstvb ff | 12 | 160 |
| characterization nstvb ss | 12 | 179 |
| characterization nstvb tt | 12 | 162 |
| characterization nstvb_lat ff | 1 | 91 |
| characterization nstvb_lat ss | 1 | 140 |
| characterization nstvb_lat tt | 1 | 89 |
| characterization st ff | 12 | 52 |
| characterization st ss | 12 | 62 |
| characterization st tt | 12 | 54 |
| characterization st_lat ff | 1 | 70 |
| characterization st_lat ss | 1 | 78 |
| characterization st_lat tt | 1 | 66 |
| characterization tap ff | 1 | 0 |
| characterization tap ss | 1 | 0 |
| characterization tap tt | 1 | 0 |
| characterization tiehi ff | 1 | 0 |
| characterization tiehi ss | 1 | 0 |
| characterization tiehi tt | 1 | 0 |
| characterization tielo ff | 1 | 0 |
| characterization tielo ss | 1 | 0 |
| characterization tielo tt | 1 | 0 |
| kit DRC, main deck | 2 | 419 |
| kit DRC, maximal deck | 2 | 611 |
| kit LVS (klayout part) | 42 | 148 |
| kpex 2.5D extraction | 51 | 244 |
