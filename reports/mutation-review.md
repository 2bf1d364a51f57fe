# Mutation review: single-line changes of the judging code, and the tests that pin them

Run: `python bench/mutation_review.py -j 4`, commit 1567e9c, 2026-12-18, no simulation corner, 4 worker processes on an 8-core machine

A mutation draw is a score taken at review, never a CI gate: single-line changes of the code that
judges (a comparison flipped, min and max exchanged, a limit moved by 1 % or one unit, `and` and `or`
exchanged, a verdict's return replaced, `[0]` and `[-1]` exchanged, `abs()` removed) are applied to a
copy of the repository one at a time, and the tests run on each. A change that no test fails on
(a survivor) is a check that can be loosened with every test green. Each survivor is written down as a
patch, `tests/faults/mutants/<id>.patch` (a deliberate test bug: its first lines say so, name the change
and the tests that pin it), and stays in the table below as `unpinned` until a test fails on it; the
goal `mutation_survivors_unpinned` (goals.toml) counts the rows that are not `pinned` and stands in the
list of figures not yet met while it is above 0. `bench/mutation_review.py` applies each patch to a fresh
copy of the tracked files and runs the tests its header names there, after running them on an unchanged
copy (where they must pass); a row is `pinned` only where that run found the tests failing on the
change. Nothing in `make test` applies a mutant: test_20 checks only that this table, the patches and
the named tests agree. A later draw with a new seed adds a section of its own below, with its scope and
run, and its survivors to the same table (ids `s<seed>-<draw number>`).

## The draw with seed 1218

Taken at review on commit 205ad35 (2026-12-18); its tool is not in the repository, and its command and
cores were not recorded. 60 single-line changes were drawn with `random.Random(1218)` from the judging
code: `ogris/goals.py`, `ogris/sim/qcrit.py`, `ogris/sim/strike.py`, `ogris/sim/vdd1.py`, `ogris/sim/dc.py`,
`ogris/verify/libcheck.py`, `ogris/verify/libexp.py`, `ogris/verify/reportcompare.py`,
`ogris/verify/rings.py`, `ogris/verify/lvs.py`, `ogris/verify/drc.py`, `ogris/views/lef.py`,
`ogris/views/liberty.py`, `block/spec.py` and `block/run.py`. Each mutant ran against the tests that
execute the mutated module among the 1230 that run without built cells (each under 15 s). Result:
34 killed; 5 equivalent; 1 reached only by the ORFS block test; 19 survived that no test pinned.

The changes of the survivors are known from the review's description of each, not from its own
patches: the patches under `tests/faults/mutants/` write each description as one line of the current
code (`s1218-46` and `s1218-59` are the two forms of "fewer than 2 figures refused -> fewer than 3"
that the description gives one line for; `s1218-16` is the check that accepted a `LAYER` line without
its `;`, which the code at 205ad35 did by reading the layer name whatever followed it: `lef.check` now
refuses such a line, and the mutant gives that back).

Equivalent, as judged at review (not re-run in this project): 5 mutants, by three reasons: the
parallel and the single DRC path of `drc.check_many` give the same markers (a change that picks one
path for the other); a fresh run folder holds one lvsdb (`sorted(...)[0]` and `[-1]` are the same
file); a list of one field (`[0]` and `[-1]` are the same element).

Reached only by the block test: `DrcResult.clean` `== 0` -> `== 1` (`s1218-block` below), pinned now
by a test of its own that needs no block.

## Survivors

| mutant | draw no. | where | change | state | pinned by |
|---|---|---|---|---|---|
| s1218-05 | 5 | sim/dc.py | sim/dc.py VOL_MAX 0.05 -> 0.0495 V | pinned | `tests/test_05_hardened_dc.py::test_dc_limits_just_inside_and_just_past`, `tests/test_17_goals.py::test_gate_table_states_each_limit_as_the_code_does` |
| s1218-07 | 7 | verify/reportcompare.py | verify/reportcompare.py _grid: the upper check point from the cluster's largest figure instead of its smallest | pinned | `tests/test_16_reportcheck.py::test_a_cluster_of_two_figures_is_checked_at_its_strictest_ends` |
| s1218-15 | 15 | verify/libcheck.py | verify/libcheck.py TOL ogris_qcrit_fc 0.01 -> 0.0099 | pinned | `tests/test_15_libcheck.py::test_each_tolerance_has_a_case_just_inside_and_just_past`, `tests/test_17_goals.py::test_gate_table_states_each_limit_as_the_code_does` |
| s1218-16 | 16 | views/lef.py | views/lef.py check: a LAYER line without its ; accepted | pinned | `tests/test_09_lef.py::test_a_garbled_lef_fails_the_pin_check` |
| s1218-19 | 19 | sim/qcrit.py | sim/qcrit.py strikes: tolerance bound 0.5 -> 0.505 | pinned | `tests/test_07_qcrit.py::test_strike_arguments_at_their_bounds` |
| s1218-22 | 22 | verify/reportcompare.py | verify/reportcompare.py TOL hold 2 ps + 1 % -> 2 ps + 1.01 % | pinned | `tests/test_16_reportcheck.py::test_ps_tolerance_is_the_stated_one_for_either_sign`, `tests/test_17_goals.py::test_gate_table_states_each_limit_as_the_code_does` |
| s1218-24 | 24 | verify/rings.py | verify/rings.py check_many: or -> and in attributing a problem to placements | pinned | `tests/test_03_build.py::test_a_ring_problem_spanning_two_placements_counts_for_both` |
| s1218-29 | 29 | verify/libcheck.py | verify/libcheck.py TOL rise_power 0.05 -> 0.0505 | pinned | `tests/test_15_libcheck.py::test_each_tolerance_has_a_case_just_inside_and_just_past`, `tests/test_17_goals.py::test_gate_table_states_each_limit_as_the_code_does` |
| s1218-31 | 31 | verify/drc.py | verify/drc.py check_many (marker placement at the top cell): or -> and | pinned | `tests/test_03_build.py::test_a_marker_between_two_placements_counts_for_both` |
| s1218-35 | 35 | sim/vdd1.py | sim/vdd1.py static_ok: < -> <= | pinned | `tests/test_05_hardened_dc.py::test_static_current_exactly_on_the_limit_fails` |
| s1218-36 | 36 | verify/reportcompare.py | verify/reportcompare.py tol_of: abs() removed (a negative setup/hold figure gets 2 ps - 1 %) | pinned | `tests/test_16_reportcheck.py::test_ps_tolerance_is_the_stated_one_for_either_sign`, `tests/test_16_reportcheck.py::test_a_negative_setup_figure_against_literal_thresholds` |
| s1218-43 | 43 | verify/libcheck.py | verify/libcheck.py TOL rise_transition 0.03 -> 0.0297 | pinned | `tests/test_15_libcheck.py::test_each_tolerance_has_a_case_just_inside_and_just_past`, `tests/test_17_goals.py::test_gate_table_states_each_limit_as_the_code_does` |
| s1218-46 | 46 | sim/qcrit.py | sim/qcrit.py ordered: fewer than 2 -> fewer than 3 figures refused | pinned | `tests/test_07_qcrit.py::test_an_ordering_of_exactly_two_figures_is_judged` |
| s1218-49 | 49 | verify/reportcompare.py | verify/reportcompare.py Point.line: a relative difference printed in the figure's unit | pinned | `tests/test_16_reportcheck.py::test_a_point_line_prints_a_relative_difference_in_percent_and_an_absolute_one_in_its_unit` |
| s1218-50 | 50 | verify/lvs.py | verify/lvs.py parse (pin pairing): or -> and (a crash instead of a mismatch line) | pinned | `tests/test_03_build.py::test_a_layout_pin_without_its_label_is_a_port_mismatch` |
| s1218-55 | 55 | goals.py | goals.py measure (worst-row label): first column -> last column | pinned | `tests/test_17_goals.py::test_a_table_without_a_cell_column_names_its_worst_row_by_the_first_column` |
| s1218-56 | 56 | verify/libcheck.py | verify/libcheck.py LEVEL_TOL 0.1 -> 0.099 (x VDD) | pinned | `tests/test_15_libcheck.py::test_level_and_max_capacitance_limits_just_inside_and_just_past`, `tests/test_17_goals.py::test_gate_table_states_each_limit_as_the_code_does` |
| s1218-59 | 59 | sim/qcrit.py | sim/qcrit.py ordered: < 2 -> <= 2 (two figures refused) | pinned | `tests/test_07_qcrit.py::test_an_ordering_of_exactly_two_figures_is_judged` |
| s1218-60 | 60 | sim/dc.py | sim/dc.py RAIL_CURRENT_MAX 1e-12 -> 1.01e-12 A | pinned | `tests/test_06_postlayout.py::test_rail_current_just_inside_and_just_past`, `tests/test_17_goals.py::test_gate_table_states_each_limit_as_the_code_does` |
| s1218-block | (block test) | verify/drc.py | verify/drc.py DrcResult.clean: == 0 -> == 1 | pinned | `tests/test_03_build.py::test_drc_result_is_clean_only_with_no_marker` |

Survivors still unpinned: 0 of 20 (the goal `mutation_survivors_unpinned` reads the `state` column). In
the run named at the top, every mutant was killed by every test its row names, each run on its own on
the copy with the change, and every one of those tests passed on an unchanged copy.

## How each is pinned

- The limits (`s1218-05`, `-15`, `-22`, `-29`, `-43`, `-56`, `-60`): every limit a gate judges is stated
  once in the README's gate table as `FILE:NAME = LITERAL`, and test_17
  `test_gate_table_states_each_limit_as_the_code_does` compares each literal with the value the code
  uses (a limit moved on one side alone fails, naming it); the just-inside and just-past cases are
  written from the stated values as numbers, so they fail too when the code's constant moves.
- `s1218-36`, `-22`: the setup/hold/pulse tolerance, 2 ps + 1 % of the figure's magnitude, as numbers
  for both signs (a figure of -38.1 ps has 2.381 ps), and a negative setup figure against thresholds
  2.371 ps (passes) and 2.391 ps (fails) away.
- `s1218-07`: a cluster of two figures (setup 100 / 100.5 ps; Qcrit 10 / 10.02 fC) is checked at the
  larger figure - its tolerance and the smaller + its tolerance, in both orders.
- `s1218-49`: the printed line of a point, a relative kind's difference in %, an absolute one's in its unit.
- `s1218-35`: each supply current exactly at 1 nA fails the strict check alone.
- `s1218-46`, `-59`: an ordering of exactly two figures is judged (true, false, undecided), never refused.
- `s1218-19`: the strike arguments at their bounds: tolerance 0.5 and 0 refused, 0.499 and 0.001 accepted;
  Q_max 0 refused, 0.001 fC accepted.
- `s1218-24`, `-31`: a ring problem and a DRC marker spanning two placements belong to both; one of no
  area to the placement that holds it; one outside every placement to "(elsewhere)".
- `s1218-50`: a real kit LVS run of `ogris_cmos_inv_x1` drawn afresh with the label of pin A removed: the
  mismatch line `port mismatch: layout pin None / schematic pin A`, never a crash.
- `s1218-55`: a goal over a table without a `cell` column names its worst row by the first column.
- `s1218-16`: a `LAYER` line without its `;`, or without its name, is one unreadable-line problem of
  `lef.check`.
- `s1218-block`: `DrcResult.clean` with no marker, one marker and several.
