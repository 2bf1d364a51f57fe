# CI wall time

Run: `python bench/ci_time.py --cores 0,1 --report reports/ci.md`, commit b55b9d1, 2026-12-18, corners as each test sets them, the tests on 2 cores (taskset -c 0,1) on an 8-core machine

A fresh clone of b55b9d16dad1, `.ci/run` (venvs from scratch, `make test` with an empty HOME, then the goals list) under `taskset -c 0,1` on a 8-CPU machine; load average 0.3 before, 0.9 after.

| cores | wall [s] | exit | tests | test time [s] |
|---|---|---|---|---|
| 2 | 4993 | 0 | 1377 passed | 4926.44 |

Conditions not as the goal asks: during this run another `.ci/run` on a clean clone of the same
commit held cores 2-7 (`taskset -c 2-7`, 06:51-07:41 UTC; the run here went from 06:51 to 08:14), so
the 2-core figure shares memory and caches with it for its first 50 minutes and is an upper bound of
a quiet run. That 6-core run took 2938 s of pytest, 3004 s wall (exit 0, 1377 passed).

Slowest tests (pytest --durations):

| seconds | phase | test |
|---|---|---|
| 1287.58 | call | `tests/test_10_liberty.py::test_committed_libraries_equal_the_regenerated_ones` |
| 985.76 | setup | `tests/test_03_build.py::test_library_builds_clean` |
| 458.07 | call | `tests/test_15_libcheck.py::test_committed_library_agrees_with_the_independent_check[typ]` |
| 424.32 | setup | `tests/test_06_postlayout.py::test_extracted_netlist_nontrivial[ogris_cmos_buf_x1]` |
| 296.38 | setup | `tests/test_13_block.py::test_block_signs_off_but_for_the_listed_misses` |
| 126.60 | call | `tests/test_03_build.py::test_views_refused_without_a_clean_build` |
| 120.99 | setup | `tests/test_16_reportcheck.py::test_every_figure_of_the_committed_reports_agrees_at_tt` |
| 116.75 | call | `tests/test_10_liberty.py::test_one_arc_per_cell_resimulates_within_10_percent` |
| 88.37 | call | `tests/test_18_hygiene.py::test_lib_writes_lef_and_liberty_together_or_not_at_all` |
| 83.24 | call | `tests/test_15_libcheck.py::test_committed_library_agrees_with_the_independent_check[slow]` |
| 72.81 | call | `tests/test_15_libcheck.py::test_committed_library_agrees_with_the_independent_check[fast]` |
| 66.24 | call | `tests/test_10_liberty.py::test_latch_qcrit_attributes_regenerate_at_ff` |
