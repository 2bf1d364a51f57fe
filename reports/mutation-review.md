# Mutation review: single-line changes of the judging code, and the tests that pin them

RUNLINE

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
ROWS

Survivors still unpinned: 0 of 20 (the goal `mutation_survivors_unpinned` reads the `state` column).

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
