"""The mutation review's report (reports/mutation-review.md) agrees with its mutants and their pins:
every survivor of a draw is a row, every row a mutant under tests/faults/mutants/ (a deliberate test bug
with its change and the tests that pin it), every pinning test exists, and the goal
`mutation_survivors_unpinned` counts the rows not pinned. The mutants themselves are applied only by
bench/mutation_review.py at review (a score, never a gate): nothing here applies them."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench.mutation_review import header  # noqa: E402
from ogris import goals as G  # noqa: E402

REPORT = ROOT / "reports" / "mutation-review.md"
MUTANTS = ROOT / "tests" / "faults" / "mutants"
COLS = ["mutant", "draw no.", "where", "change", "state", "pinned by"]


def survivor_rows(text):
    """{mutant: row} of the report's table under '## Survivors'; ValueError naming what is missing."""
    m = re.search(r"^## Survivors\b.*?\n(\|.*?)(?:\n\n|\Z)", text, re.S | re.M)
    if not m:
        raise ValueError("no table under '## Survivors'")
    lines = m.group(1).splitlines()
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    if head != COLS:
        raise ValueError(f"survivors table columns {head}, want {COLS}")
    rows = {}
    for ln in lines[2:]:
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cells) != len(COLS):
            raise ValueError(f"garbled survivors row: {ln[:80]}")
        rows[cells[0].strip("`")] = dict(zip(COLS, cells))
    return rows


def _pin_exists(ref):
    """True when `tests/test_xx.py::name` names a file of tests/ that defines that test."""
    path, _, name = ref.partition("::")
    p = ROOT / path
    return p.is_file() and path.startswith("tests/test_") and re.search(rf"^def {re.escape(name)}\b", p.read_text(), re.M) is not None


def report_problems(text, mutants):
    """Every disagreement of the report's survivors table with the mutant patches `mutants`
    ({id: path}): a row without its patch or a patch without its row, a state other than pinned or
    unpinned, a pinned row without tests, a row's tests unlike its patch's 'Pinned by:', a pinning
    test that does not exist, a change unlike the patch's."""
    try:
        rows = survivor_rows(text)
    except ValueError as e:
        return [str(e)]
    out = [f"{m}: no mutant patch" for m in sorted(set(rows) - set(mutants))]
    out += [f"{m}: mutant patch without a row in the report" for m in sorted(set(mutants) - set(rows))]
    for mid in sorted(set(rows) & set(mutants)):
        r = rows[mid]
        try:
            change, pins = header(mutants[mid])
        except ValueError as e:
            out.append(f"{mid}: {e}")
            continue
        named = re.findall(r"`([^`]+)`", r["pinned by"])
        if r["state"] not in ("pinned", "unpinned"):
            out.append(f"{mid}: state '{r['state']}' is neither pinned nor unpinned")
        if r["state"] == "pinned" and not named:
            out.append(f"{mid}: pinned by no test")
        if named and named != pins:
            out.append(f"{mid}: the report names {named}, the patch {pins}")
        out += [f"{mid}: no test {t}" for t in named if not _pin_exists(t)]
        if r["change"] != change:
            out.append(f"{mid}: change '{r['change']}' in the report, '{change}' in the patch")
    return out


def _mutants():
    return {p.stem: p for p in sorted(MUTANTS.glob("*.patch"))}


def test_the_report_agrees_with_its_mutants_and_pins():
    assert len(_mutants()) >= 20
    assert report_problems(REPORT.read_text(), _mutants()) == []


def test_every_mutant_is_a_deliberate_test_bug_with_one_changed_line():
    """Each patch is headed as a deliberate test bug and changes one line of one product module."""
    for mid, p in _mutants().items():
        text = p.read_text()
        assert text.startswith("Deliberate test bug"), mid
        body = text.split("\ndiff --git ", 1)[1].splitlines()
        minus = [ln for ln in body if ln.startswith("-") and not ln.startswith("---")]
        plus = [ln for ln in body if ln.startswith("+") and not ln.startswith("+++")]
        assert len(minus) == len(plus) == 1, mid
        assert re.fullmatch(r"a/((?:ogris|block)/\S+\.py) b/\1", body[0]), (mid, body[0])


def _damaged(text, old, new):
    assert text.count(old) >= 1, old
    return text.replace(old, new, 1)


@pytest.mark.parametrize("damage, word", [
    (lambda t: t.replace("## Survivors", "## Others"), "no table under '## Survivors'"),
    (lambda t: _damaged(t, "| s1218-05 |", "| s1218-99 |"), "s1218-99: no mutant patch"),
    (lambda t: _damaged(t, "| pinned | `tests/test_05_hardened_dc.py::test_static_current_exactly_on_the_limit_fails` |",
                        "| pinned | `tests/test_05_hardened_dc.py::test_no_such_test` |"), "no test tests/test_05"),
    (lambda t: _damaged(t, "| pinned | `tests/test_05_hardened_dc.py::test_static_current_exactly_on_the_limit_fails` |",
                        "| pinned |  |"), "pinned by no test"),
    (lambda t: _damaged(t, "| pinned |", "| equivalent |"), "is neither pinned nor unpinned"),
    (lambda t: _damaged(t, "| sim/vdd1.py static_ok: < -> <= |", "| sim/vdd1.py static_ok: < -> > |"), "change 'sim/vdd1.py"),
])
def test_each_damage_of_the_report_is_named(damage, word):
    """The committed report passes; each damage alone (the table's heading, a row's mutant, a test that
    does not exist, no test, another state, another change) is named."""
    text = REPORT.read_text()
    assert report_problems(text, _mutants()) == []
    got = report_problems(damage(text), _mutants())
    assert got and any(word in g for g in got), got


def test_a_patch_without_its_row_is_named(tmp_path):
    """A mutant added under tests/faults/mutants/ without a row, or a row whose patch lost its header."""
    ms = _mutants()
    extra = tmp_path / "s9999-01.patch"
    extra.write_text(ms["s1218-05"].read_text())
    assert report_problems(REPORT.read_text(), {**ms, "s9999-01": extra}) == ["s9999-01: mutant patch without a row in the report"]
    bare = tmp_path / "s1218-05.patch"
    bare.write_text(ms["s1218-05"].read_text().split("\n\n", 1)[1])
    (got,) = report_problems(REPORT.read_text(), {**ms, "s1218-05": bare})
    assert got.startswith("s1218-05: ") and "not a mutant" in got


def test_the_goal_counts_the_rows_not_pinned(tmp_path):
    """mutation_survivors_unpinned reads the survivors table: 0 while every row is pinned; a row made
    unpinned (a copy of the report) is 1, named, and the goal is NOT MET."""
    (goal,) = [g for g in G.load() if g.name == "mutation_survivors_unpinned"]
    (v,) = G.evaluate([goal], ROOT)
    rows = survivor_rows(REPORT.read_text())
    assert v.value == sum(r["state"] != "pinned" for r in rows.values())
    (tmp_path / "reports").mkdir()
    text = _damaged(REPORT.read_text(), "| s1218-35 | 35 | sim/vdd1.py | sim/vdd1.py static_ok: < -> <= | pinned |",
                    "| s1218-35 | 35 | sim/vdd1.py | sim/vdd1.py static_ok: < -> <= | unpinned |")
    (tmp_path / "reports" / "mutation-review.md").write_text(text)
    (v,) = G.evaluate([goal], tmp_path)
    assert v.value == 1.0 and not v.met and "s1218-35" in v.where
