"""The goals (goals.toml, ogris.goals): every goal is measured from its report, the NOT MET list is
printed, `make release` refuses while it has a row; the goal decision has a case just inside and
just past its limit for each sense and side; every way a source can be wrong is an error, never a
pass; a report that states a goal has one in the file; the README's gate table states every limit
as the code holds it."""
import ast
import importlib
import importlib.util
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from ogris import goals as G
from ogris.build import ROOT

GOALS = G.load()


def test_every_goal_is_measured_from_its_report():
    verdicts = G.evaluate(GOALS)
    assert len(verdicts) == len(GOALS) >= 20
    print()
    print("\n".join(G.report_lines(verdicts)))
    for v in verdicts:
        # a figure where one belongs; a text ("not measured") only ever as a miss
        assert isinstance(v.value, float) or not v.met, v.line()
        assert v.met == G.judge(v.goal.sense, v.value, v.goal.limit)
    names = {v.goal.name for v in G.not_met(verdicts)}
    # the misses the project knows of stay visible until they are met (the goals NOT MET when this list was written)
    for known in ("nstvb_inv_area_at_ordering", "nstvb_oxide_vgs", "nstvb_oxide_vds", "nstvb_clkbuf_rise_fall",
                  "liberty_calibration_input_cap_median", "liberty_calibration_delay_worst", "latch_function_walk"):
        assert known in names, f"{known} is met: say so in the note and drop it from this list"


def test_every_report_that_states_a_goal_has_one_in_the_file():
    sources = {g.source["report"] for g in GOALS}
    stating = [p.relative_to(ROOT).as_posix() for p in sorted((ROOT / "reports").glob("*.md"))
               if re.search(r"\bgoal\b", p.read_text(), re.I)]
    assert stating
    assert not [r for r in stating if r not in sources], "a report states a goal that goals.toml does not hold"


# ----------------------------------------------------------------------------- the decision
@pytest.mark.parametrize("sense", G.SENSES)
@pytest.mark.parametrize("limit", [5.0, 0.0, -3.239, 600.0])
def test_goal_decision_just_inside_and_just_past(sense, limit):
    step = 0.01 * max(1.0, abs(limit))
    below, above = limit - step, limit + step
    if sense in ("<=", "<"):
        assert G.judge(sense, below, limit) and not G.judge(sense, above, limit)
    else:
        assert G.judge(sense, above, limit) and not G.judge(sense, below, limit)
    assert G.judge(sense, limit, limit) == (sense in ("<=", ">="))     # on the limit: met only by <=, >=
    for bad in ("not measured", float("nan"), float("inf") if sense in ("<=", "<") else float("-inf"), None):
        assert not G.judge(sense, bad, limit)


# ----------------------------------------------------------------------------- sources
REPORT = """# t

## tt

| cell | drive | delay diff | mismatch | function | 8 workers |
|---|---|---|---|---|---|
| `a_x1` | 1 | {d1} % | {m1} % | match | 12.5 |
| `a_x2` | 2 | {d2} % | -1.0 % | {f2} | not measured (2 processes) |

## ss

| cell | drive | delay diff | mismatch | function | 8 workers |
|---|---|---|---|---|---|
| `a_x1` | 1 | 0.5 % | 0.1 % | match | 13 |

The chain failed by 3.24 ns (setup WNS {wns} ns, measured).
"""


def _goal(**source):
    return f"""[[goal]]
name = "g"
what = "w"
limit = {source.pop('limit', 5.0)}
unit = "%"
sense = "{source.pop('sense', '<=')}"
condition = "c"
origin = "o"
source = {{ report = "r.md", {', '.join(f'{k} = {v}' for k, v in source.items())} }}
"""


def _verdict(tmp_path, goal, **fill):
    vals = {"d1": "1.0", "d2": "2.0", "m1": "0.5", "f2": "match", "wns": "-3.239", **fill}
    (tmp_path / "r.md").write_text(REPORT.format(**vals))
    (tmp_path / "g.toml").write_text(goal)
    (v,) = G.evaluate(G.load(tmp_path / "g.toml"), tmp_path)
    return v


@pytest.mark.parametrize("side", [1, -1])
def test_maxabs_over_sections_just_inside_and_past(tmp_path, side):
    goal = _goal(section='["tt", "ss"]', key='"cell"', value='"{delay diff}"', reduce='"maxabs"')
    assert _verdict(tmp_path, goal, d2=f"{side * 4.99}").met
    v = _verdict(tmp_path, goal, d2=f"{side * 5.01}")
    assert not v.met and v.value == pytest.approx(5.01) and v.where == "a_x2 (tt)"


ROWS_REPORT = """# t

## tt

| cell | delay diff |
|---|---|
| `a_x1` | {0} % |
| `a_x2` | {1} % |
| `a_x4` | {2} % |
"""


def _rows_verdict(tmp_path, goal, values):
    (tmp_path / "r.md").write_text(ROWS_REPORT.format(*values))
    (tmp_path / "g.toml").write_text(goal)
    (v,) = G.evaluate(G.load(tmp_path / "g.toml"), tmp_path)
    return v


@pytest.mark.parametrize("bad", range(3))
@pytest.mark.parametrize("sense,reduce", [("<=", "max"), ("<", "max"), (">=", "min"), (">", "min"), ("<=", "maxabs")])
def test_one_row_alone_past_the_goal_among_rows_that_meet_it(tmp_path, sense, reduce, bad):
    """min/max/maxabs over a table's rows: with the other rows well inside the goal, one row (each
    position in turn) a step of 1 % of the limit inside it meets the goal; the same row a step past
    it (on the limit for < and >) misses, the verdict's value and row being that row's."""
    limit = 5.0
    step = 0.01 * limit
    good = {"max": 1.0, "min": 9.0, "maxabs": -1.0}[reduce]
    inside, past = {"<=": (limit - step, limit + step), "<": (limit - step, limit), ">=": (limit + step, limit - step),
                    ">": (limit + step, limit)}[sense]
    goal = _goal(section='"tt"', value='"{delay diff}"', reduce=f'"{reduce}"', sense=sense, limit=limit)
    for value, met in [(inside, True), (past, False)] + ([(-inside, True), (-past, False)] if reduce == "maxabs" else []):
        values = [good] * 3
        values[bad] = value
        v = _rows_verdict(tmp_path, goal, values)
        assert v.met is met and v.where == f"a_x{2 ** bad}" and v.value == pytest.approx(abs(value) if reduce == "maxabs" else value), \
            (sense, reduce, values, v.line())


def test_expression_with_row_references(tmp_path):
    goal = _goal(section='"tt"', value='"100 * ({delay diff@a_x2} / {delay diff@a_x1} - 1)"',
                 rows='{ cell = "a_x1" }', reduce='"min"', sense='>=', limit=0.0)
    assert not _verdict(tmp_path, goal, d1="1.0", d2="0.99").met
    assert _verdict(tmp_path, goal, d1="1.0", d2="1.0").met


def test_rows_filter_and_max(tmp_path):
    goal = _goal(section='"tt"', rows='{ cell = "a_x1" }', value='"{mismatch}"', reduce='"max"')
    assert _verdict(tmp_path, goal, m1="4.99", d2="99").met           # a_x2's row is not this goal's
    assert not _verdict(tmp_path, goal, m1="5.01").met


@pytest.mark.parametrize("order", [1, -1])
def test_reduce_picks_the_right_row_in_both_orders(order):
    """goals.reduce_rows: max, min and maxabs name the row they took, whichever order the rows come in."""
    found = [(1.5, "a_x1"), (-4.0, "a_x2"), (3.0, "a_x4")][::order]
    assert G.reduce_rows(found, "max") == (3.0, "a_x4")
    assert G.reduce_rows(found, "min") == (-4.0, "a_x2")
    assert G.reduce_rows(found, "maxabs") == (4.0, "a_x2")


NO_CELL_REPORT = """# t

| corner | kind | slack |
|---|---|---|
| typ | setup | {0} ns |
| slow | hold | {1} ns |
"""


@pytest.mark.parametrize("order", [1, -1])
def test_a_table_without_a_cell_column_names_its_worst_row_by_the_first_column(tmp_path, order):
    """A goal over a table with no `cell` column names the row it judged by the row's first cell (the
    corner here, never the last column's figure), whichever row is the worst."""
    vals = ("-0.2", "0.3")[::order]
    (tmp_path / "r.md").write_text(NO_CELL_REPORT.format(*vals))
    (tmp_path / "g.toml").write_text(_goal(value='"{slack}"', reduce='"min"', sense=">=", limit=0.0))
    (v,) = G.evaluate(G.load(tmp_path / "g.toml"), tmp_path)
    assert not v.met and v.value == -0.2 and v.where == ("typ" if order == 1 else "slow"), v


def test_count_not(tmp_path):
    goal = _goal(section='["tt", "ss"]', value='"{function}"', count_not='"match"', limit=0.0)
    assert _verdict(tmp_path, goal).met
    v = _verdict(tmp_path, goal, f2="MISMATCH / fails as it must")
    assert not v.met and v.value == 1.0 and "a_x2" in v.where


@pytest.mark.parametrize("wns,met", [("0.001", True), ("0.000", True), ("-0.001", False)])
def test_figure_stated_in_prose(tmp_path, wns, met):
    goal = _goal(regex=r"'setup WNS (-?[0-9.]+) ns'", sense='>=', limit=0.0)
    assert _verdict(tmp_path, goal, wns=wns).met is met


def test_a_text_where_a_figure_belongs_is_a_miss(tmp_path):
    goal = _goal(section='"tt"', value='"{8 workers}"', reduce='"max"', limit=600.0)
    v = _verdict(tmp_path, goal)
    assert not v.met and v.value.startswith("not measured")


@pytest.mark.parametrize("source,msg", [
    ('section = "ff", value = "{delay diff}", reduce = "max"', "0 tables under 'ff'"),
    ('section = "tt", value = "{no such column}", reduce = "max"', "0 tables"),
    ('section = "tt", rows = { cell = "nothing" }, value = "{mismatch}", reduce = "max"', "no row"),
    ('value = "{delay diff}", reduce = "max"', "2 tables"),
    ('section = "tt", value = "{delay diff@nobody}", reduce = "max"', "no row 'nobody'"),
    ('regex = "setup TNS (-?[0-9.]+)"', "does not occur"),
])
def test_a_missing_place_is_an_error_never_a_pass(tmp_path, source, msg):
    (tmp_path / "r.md").write_text(REPORT.format(d1=1, d2=2, m1=0, f2="match", wns=0))
    (tmp_path / "g.toml").write_text(_goal().replace('source = { report = "r.md",  }', f'source = {{ report = "r.md", {source} }}'))
    with pytest.raises(G.GoalError, match=re.escape(msg)):
        G.evaluate(G.load(tmp_path / "g.toml"), tmp_path)


def test_a_goal_without_its_report_is_an_error_never_a_pass(tmp_path):
    """Removed input: the report a goal reads missing, or emptied: GoalError naming the goal and
    the report, never a verdict."""
    (tmp_path / "g.toml").write_text(_goal(section='"tt"', value='"{delay diff}"', reduce='"max"'))
    goals = G.load(tmp_path / "g.toml")
    with pytest.raises(G.GoalError, match=re.escape(f"goal {goals[0].name}: r.md: no report r.md")):
        G.evaluate(goals, tmp_path)
    (tmp_path / "r.md").write_text("")
    with pytest.raises(G.GoalError, match=re.escape("r.md: 0 tables under 'tt'")):
        G.evaluate(goals, tmp_path)


@pytest.mark.parametrize("text,msg", [
    ('[[goal]]\nname = "g"\n', "missing field"),
    (_goal(value='"{a}"', reduce='"max"').replace('origin = "o"', 'origin = "o"\nvalue = 3.0'), "unknown field(s) value"),
    (_goal(value='"{a}"', reduce='"max"', sense='=='), "sense '=='"),
    (_goal(value='"{a}"', reduce='"mean"'), "reduce must be"),
    (_goal(value='"{a}"', reduce='"max"') * 2, "used twice"),
    (_goal(reduce='"max"'), "needs a value"),
    ("goal = 1\n", "[[goal]] tables only"),
    ("[[goal\n", "not TOML"),
])
def test_a_malformed_goals_file_is_refused(tmp_path, text, msg):
    (tmp_path / "g.toml").write_text(text)
    with pytest.raises(G.GoalError, match=re.escape(msg)):
        G.load(tmp_path / "g.toml")


def test_planted_change_in_a_committed_report_flips_its_goal(tmp_path):
    """The NST-VB clock buffers' rise/fall mismatch (compare-clkbuf.md, tt) set just inside and
    just past the 5 % goal in a copy of the reports: the goal follows the report."""
    shutil.copytree(ROOT / "reports", tmp_path / "reports")
    p = tmp_path / "reports" / "compare-clkbuf.md"
    text = p.read_text()
    goal = next(g for g in GOALS if g.name == "nstvb_clkbuf_rise_fall")
    for value, met in (("+4.99 %", True), ("-4.99 %", True), ("+5.01 %", False), ("-5.01 %", False)):
        tt = text.index("## tt")
        head, tail = text[:tt], text[tt:]
        tail = re.sub(r"^(\| ogris_nstvb_clkbuf_x\d \| sg13g2_buf_\d \|[^|]*\|[^|]*\| )[-+][0-9.]+ %", rf"\g<1>{value}",
                      tail, flags=re.M)
        p.write_text(head + tail)
        (v,) = G.evaluate([goal], tmp_path)
        assert v.met is met, (value, v.line())


# ----------------------------------------------------------------------------- command, CI, release
def test_command_prints_the_list_and_strict_fails():
    p = subprocess.run([sys.executable, "-m", "ogris.goals", "--not-met"], capture_output=True, text=True, cwd=ROOT,
                       timeout=120)
    assert p.returncode == 0 and p.stdout.startswith("NOT MET (")
    miss = G.not_met(G.evaluate(GOALS))
    assert len([ln for ln in p.stdout.splitlines() if ln.startswith("  - ")]) == len(miss) > 0
    p = subprocess.run([sys.executable, "-m", "ogris.goals", "--strict"], capture_output=True, text=True, cwd=ROOT,
                       timeout=120)
    assert p.returncode == 1


def test_bad_goals_file_is_one_line_and_exit_2(tmp_path):
    (tmp_path / "g.toml").write_text("[[goal\n")
    for f in (tmp_path / "g.toml", tmp_path / "nokit.toml"):
        p = subprocess.run([sys.executable, "-m", "ogris.goals", "--file", str(f)], capture_output=True, text=True, cwd=ROOT,
                           timeout=120)
        assert p.returncode == 2 and p.stdout == "" and len(p.stderr.strip().splitlines()) == 1, p.stderr


def test_ci_prints_the_not_met_list_after_the_tests():
    text = (ROOT / ".ci" / "run").read_text()
    assert text.index("make test") < text.index("ogris goals --not-met")


def test_release_refuses_while_a_goal_is_not_met():
    assert G.not_met(G.evaluate(GOALS))
    tags = subprocess.run(["git", "tag", "--list"], capture_output=True, text=True, cwd=ROOT, timeout=60).stdout
    p = subprocess.run(["make", "-s", "release", "VERSION=0.0.1"], capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert p.returncode != 0 and "NOT MET (" in p.stdout, p.stdout + p.stderr
    assert subprocess.run(["git", "tag", "--list"], capture_output=True, text=True, cwd=ROOT, timeout=60).stdout == tags
    p = subprocess.run(["make", "-s", "release"], capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert p.returncode != 0 and "VERSION" in p.stderr and len(p.stderr.strip().splitlines()) <= 2, p.stderr


def test_goal_limits_are_the_limits_the_code_decides_with():
    """Where the code judges the same figure (report verdicts, the sizing study), its constant and
    the goal's limit are one value: a change to either shows here."""
    import importlib.util

    from ogris import compare
    from ogris.sim import spice
    spec = importlib.util.spec_from_file_location("size_inv", ROOT / "bench" / "size_inv.py")
    size_inv = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(size_inv)
    by = {g.name: g for g in GOALS}
    for f in ("inv", "buf", "clkbuf"):
        assert by[f"cmos_{f}_delay_vs_kit"].limit == pytest.approx(compare.DELAY_TOL * 100)
        assert by[f"cmos_{f}_leakage_vs_kit"].limit == pytest.approx(compare.LEAK_TOL * 100)
    assert by["nstvb_oxide_vgs"].limit == spice.VGS_MAX and by["nstvb_oxide_vds"].limit == spice.VDS_MAX
    assert by["nstvb_inv_area_at_ordering"].limit == size_inv.AREA_MAX
    assert by["inv_qcrit_ordering"].limit == pytest.approx(size_inv.MARGIN * 100)
    sys.path.insert(0, str(ROOT / "block"))
    import run as block_run
    for top in ("demo", "hybrid"):
        for kind in ("setup", "hold"):
            g = by[f"block_{top}_{kind}"]
            assert (g.limit, g.sense) == (block_run.SLACK_MIN_NS, ">"), g
            corners = re.search(r"\((.*)\)", g.source["rows"]["block corner"]).group(1).split("|")
            assert sorted(corners) == sorted(c for c, v in block_run.SPEC["corner"].items() if kind in v["checks"]), g


# how the last column's test names say what they do to the gate's input
REMOVED_WORDS = ("without", "missing", "removed")
GARBLED_WORDS = ("garbled", "not_a_number", "malformed")


def _named_tests(column, tests, row):
    """(files, names) a gate-table column names in the form "test_NN `name`, `name2`; test_MM
    `name3`"; each name must be a test function of the file named before it."""
    files, names = [], []
    for tok in re.findall(r"test_(\d\d)\b|`(test_\w+)`", column):
        if tok[0]:
            files.append(tok[0])
        else:
            assert files, row
            assert re.search(rf"^def {tok[1]}\b", tests[files[-1]], re.M), f"README gate table: no {tok[1]} in test_{files[-1]}"
            names.append(tok[1])
    return files, names


def test_readme_gate_table_names_tests_and_functions_that_exist():
    """Every row of the README's gate table names its decision function, its tests and, in its last
    column, at least one test that removes its input and one that garbles it (named so: "without",
    "missing" or "removed"; "garbled", "not_a_number" or "malformed"); each name exists (a renamed or removed test or function
    shows here)."""
    rows, problems = gate_rows((ROOT / "README.md").read_text())
    assert not problems and len(rows) >= 30, problems
    sources = "\n".join(p.read_text() for d in ("ogris", "block", "bench") for p in (ROOT / d).rglob("*")
                        if p.suffix in (".py", ".tcl"))
    tests = {p.stem.split("_")[1]: p.read_text() for p in (ROOT / "tests").glob("test_*.py")}
    bad = []
    for r in rows:
        gate = r["gate"]
        funcs = [n.split(".")[-1].split("(")[0] for n in re.findall(r"`([\w.]+)`", r["decided in"])]
        funcs = [f for f in funcs if not f.isupper() and not f.endswith("tcl")]
        assert funcs, gate
        for f in funcs:
            assert re.search(rf"^\s*(def|proc) {f}\b", sources, re.M), f"README gate table: no function {f} ({gate})"
        assert _named_tests(r["tests"], tests, gate)[0], f"README gate table: a row without tests ({gate})"
        names = _named_tests(r["removed / garbled input"], tests, gate)[1]
        if not (any(w in n for n in names for w in REMOVED_WORDS) and any(w in n for n in names for w in GARBLED_WORDS)):
            bad.append(gate)
    assert not bad, f"README gate table: no removed and garbled input test named in the last column of: {bad}"


# ---------------------------------------------------------------- the gate table's limits, as the code holds them
GATE_HEADING = "### Gates: every limit, with a case just inside and one just past it"
STATED_COL = "stated (code = value)"
GATE_COLS = ("gate", "limit", STATED_COL, "source", "decided in", "tests", "removed / garbled input")
STATED = re.compile(r"^([\w./-]+\.(?:py|toml|tcl)):(.+?) = (.+)$")      # `FILE:NAME = LITERAL`
CONSTANT = re.compile(r"^(?:(\w+)\.)?([A-Z][A-Z0-9]*(?:_[A-Z0-9]+)+|[A-Z]{2,})$")     # `NAME` or `module.NAME`


def gate_rows(text):
    """[{column: text}] of the README's gate table (its header names the columns), and the problems
    of reading it: the section, a column or the rows missing, a row with another number of cells."""
    if GATE_HEADING not in text:
        return [], [f"README: no section '{GATE_HEADING}'"]
    start = text.index(GATE_HEADING) + len(GATE_HEADING)
    end = re.search(r"\n#{1,3} |$", text[start:]).start() + start
    lines = [r for r in text[start:end].splitlines() if r.startswith("|")]
    header = _split(lines[0]) if lines else []
    missing = [c for c in GATE_COLS if c not in header]
    if missing:
        return [], [f"README gate table: no column '{c}'" for c in missing]
    rows, problems = [], []
    for r in lines[2:]:
        cells = _split(r)
        if len(cells) != len(header):
            problems.append(f"README gate table: a row of {len(cells)} cells, not {len(header)} ({r[:60]})")
        else:
            rows.append(dict(zip(header, cells)))
    return rows, problems or ([] if rows else ["README gate table: no rows"])


def _module(file):
    """The module of a Python file of the repository: ogris/ by its dotted name, block/ and bench/ the
    module already loaded from that file, else loaded from it."""
    if file.startswith("ogris/"):
        return importlib.import_module(file[:-3].replace("/", "."))
    path = (ROOT / file).resolve()
    for mod in list(sys.modules.values()):
        if getattr(mod, "__file__", None) and Path(mod.__file__).resolve() == path:
            return mod
    name = "stated_" + re.sub(r"\W", "_", file[:-3])
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    spec.loader.exec_module(mod)
    return mod


def code_value(file, name):
    """The value the code uses for `FILE:NAME`: a Python module's constant (a dict or tuple entry by
    its key), a dotted key of a TOML file, the VALUE of a Tcl `set ::NAME VALUE` line; LookupError
    naming what is missing."""
    path = ROOT / file
    if not path.is_file():
        raise LookupError(f"no file {file}")
    if file.endswith(".toml"):
        v = tomllib.loads(path.read_text())
        for k in name.split("."):
            if not isinstance(v, dict) or k not in v:
                raise LookupError(f"no key {name}")
            v = v[k]
        return v
    if file.endswith(".tcl"):
        found = re.findall(rf"^set ::{re.escape(name)}[ \t]+(\S+)[ \t]*$", path.read_text(), re.M)
        if len(found) != 1:
            raise LookupError(f"{len(found)} lines 'set ::{name} VALUE'")
        try:
            return ast.literal_eval(found[0])
        except (ValueError, SyntaxError):
            return found[0]
    try:
        expr, keys = ast.parse(name, mode="eval").body, []
        while isinstance(expr, ast.Subscript):
            keys.insert(0, ast.literal_eval(expr.slice))
            expr = expr.value
    except (ValueError, SyntaxError):
        raise LookupError(f"{name} is not NAME or NAME[key]") from None
    if not isinstance(expr, ast.Name):
        raise LookupError(f"{name} is not NAME or NAME[key]")
    mod = _module(file)
    if not hasattr(mod, expr.id):
        raise LookupError(f"no {expr.id} in {mod.__name__}")
    v = getattr(mod, expr.id)
    for k in keys:
        try:
            v = v[k]
        except (LookupError, TypeError):
            raise LookupError(f"no entry {k!r} in {expr.id}") from None
    return v


def _same(stated, code):
    """Equal in value and kind, element by element (floats exactly; a tuple is no list, 0 no 0.0)."""
    if isinstance(stated, (tuple, list)):
        return type(stated) is type(code) and len(stated) == len(code) and all(map(_same, stated, code))
    return type(stated) is type(code) and stated == code


def gate_table_problems(text):
    """Every problem of the gate table's stated limits, one line each naming the row: a stated value
    that is not the code's, a reference stated twice, one that cannot be resolved, a literal that
    cannot be parsed, a reference not of the form FILE:NAME = LITERAL, an empty stated column, an
    UPPER_CASE constant of the limit column that its row does not state."""
    rows, problems = gate_rows(text)
    first = {}
    for r in rows:
        gate, stated = r["gate"], r[STATED_COL]
        if not stated:
            problems.append(f"{gate}: the stated column is empty")
        names = set()
        for ref in (s for s in re.findall(r"`([^`]*)`", stated) if re.search(r"\.(?:py|toml|tcl)\b", s)):
            m = STATED.match(ref)
            if not m:
                problems.append(f"{gate}: `{ref}` is not FILE:NAME = LITERAL")
                continue
            file, name, lit = m.groups()
            names.add((Path(file).stem, re.match(r"[\w.]*", name).group(0)))
            key = (file, re.sub(r"\s", "", name).replace("'", '"'))
            if key in first:
                problems.append(f"{gate}: {file}:{name} stated twice (first in {first[key]})")
                continue
            first[key] = gate
            try:
                want = ast.literal_eval(lit)
            except (ValueError, SyntaxError):
                problems.append(f"{gate}: {file}:{name}: literal '{lit}' cannot be parsed")
                continue
            try:
                got = code_value(file, name)
            except LookupError as e:
                problems.append(f"{gate}: {file}:{name} cannot be resolved ({e})")
                continue
            if not _same(want, got):
                problems.append(f"{gate}: {file}:{name} stated {lit}, the code holds {got!r}")
        for tok in re.findall(r"`([^`]*)`", r["limit"]):
            m = CONSTANT.match(tok)
            if m and not any(n == m.group(2) and m.group(1) in (None, stem) for stem, n in names):
                problems.append(f"{gate}: `{tok}` of the limit column is not stated")
    return problems


def test_gate_table_states_each_limit_as_the_code_does():
    """Every limit of the README's gate table is stated once, as `FILE:NAME = LITERAL`, and equals the
    value the code uses (a float exactly, a tuple element by element); every row states its limits
    or says why none is named; every constant its limit column names is stated in its row."""
    text = (ROOT / "README.md").read_text()
    rows, _ = gate_rows(text)
    assert len(rows) >= 40 and len(re.findall(r"`[\w./-]+\.(?:py|toml|tcl):", text)) >= 100
    problems = gate_table_problems(text)
    assert not problems, f"{len(problems)} problems of the README gate table:\n" + "\n".join(problems)


def test_gate_table_check_catches_one_planted_disagreement(monkeypatch):
    """One damage of the README text, or the code's value changed alone, is exactly one problem that
    names it (the table as committed has none, test above)."""
    from ogris.sim import dc
    text = (ROOT / "README.md").read_text()
    vol, rise = "`ogris/sim/dc.py:VOL_MAX = 0.05`", '`ogris/verify/libcheck.py:TOL["cell_rise"] = ("rel", 0.02)`'
    fixed = "`ogris/sim/vdd1.py:ITERATIONS = 10` steps"
    assert text.count(vol) == text.count(rise) == text.count(fixed) == 1

    def planted(old, new):
        bad = text.replace(old, new)
        assert bad != text, old
        return gate_table_problems(bad)
    assert planted(vol, vol.replace("0.05", "0.0495")) == [
        "hysteresis, VOL: ogris/sim/dc.py:VOL_MAX stated 0.0495, the code holds 0.05"]
    assert planted(rise, rise.replace("0.02", "0.0198")) == [
        'independent Liberty check: ogris/verify/libcheck.py:TOL["cell_rise"] stated ("rel", 0.0198), '
        "the code holds ('rel', 0.02)"]
    assert planted(fixed, f"{fixed}; {vol} V") == [
        "VDD1 fixed point: ogris/sim/dc.py:VOL_MAX stated twice (first in hysteresis, VOL)"]
    assert planted(vol, f"{vol} V; `ogris/sim/dc.py:NO_SUCH_LIMIT = 0.05`") == [
        "hysteresis, VOL: ogris/sim/dc.py:NO_SUCH_LIMIT cannot be resolved (no NO_SUCH_LIMIT in ogris.sim.dc)"]
    assert planted(GATE_HEADING, "### Another section") == [f"README: no section '{GATE_HEADING}'"]
    assert planted(vol, vol.replace("0.05", "0.0x5")) == [
        "hysteresis, VOL: ogris/sim/dc.py:VOL_MAX: literal '0.0x5' cannot be parsed"]
    monkeypatch.setattr(dc, "VOL_MAX", 0.0495)
    assert gate_table_problems(text) == ["hysteresis, VOL: ogris/sim/dc.py:VOL_MAX stated 0.05, the code holds 0.0495"]


# ---------------------------------------------------------------- the statement of work, row by row
SOW_HEADING = "## The statement of work, requirement by requirement"
SOW_COLS = ["id", "part", "requirement", "shown by", "not met (goal)", "built"]
SOW_PARTS = ("What the group will type", "What stands behind the commands", "Cells", "Phase 1", "Phase 2",
             "Method for the charge studies", "Proof", "Deliverables", "CI")


def _split(row):
    return [c.strip() for c in re.split(r"(?<!\\)\|", row.strip().strip("|"))]


def sow_rows(text):
    """{id: {column: text}} of the README's statement-of-work table, and the problems of reading it."""
    if SOW_HEADING not in text:
        return {}, [f"README: no section '{SOW_HEADING}'"]
    start = text.index(SOW_HEADING) + len(SOW_HEADING)
    end = text.find("\n## ", start)
    lines = [r for r in text[start:end if end > 0 else None].splitlines() if r.startswith("|")]
    if len(lines) < 3 or _split(lines[0]) != SOW_COLS:
        return {}, [f"README {SOW_HEADING[3:]}: no table with the columns {', '.join(SOW_COLS)}"]
    rows, problems = {}, []
    for r in lines[2:]:
        cells = _split(r)
        if len(cells) != len(SOW_COLS) or not cells[0]:
            problems.append(f"README statement-of-work table: a garbled row ({r[:60]})")
        elif cells[0] in rows:
            problems.append(f"README statement-of-work table: id {cells[0]} twice")
        else:
            rows[cells[0]] = dict(zip(SOW_COLS, cells))
    return rows, problems


def sow_table_problems(text, tests, goal_names):
    """Every problem of the statement-of-work table: a garbled row; a part of the statement of work with
    no row; a row that names no test and no goal; a test or goal that does not exist; a goal of goals.toml
    in no row; a `built` figure not "<n> of <m>" with n <= m; a row built for fewer than asked that names
    no goal."""
    rows, problems = sow_rows(text)
    if not rows:
        return problems or ["README statement-of-work table: no rows"]
    named = set()
    for rid, r in rows.items():
        if r["part"] not in SOW_PARTS:
            problems.append(f"{rid}: part '{r['part']}' is not one of the statement of work's")
        files, names = [], 0
        for tok in re.findall(r"test_(\d\d)\b|`(test_\w+)`", r["shown by"]):
            if tok[0]:
                files.append(tok[0])
            elif not files or files[-1] not in tests:
                problems.append(f"{rid}: {tok[1]} named without its test file")
            elif not re.search(rf"^def {tok[1]}\b", tests[files[-1]], re.M):
                problems.append(f"{rid}: no {tok[1]} in test_{files[-1]}")
            else:
                names += 1
        goals_here = [g.strip() for g in r["not met (goal)"].split(",") if g.strip()]
        problems += [f"{rid}: no goal {g} in goals.toml" for g in goals_here if g not in goal_names]
        named.update(goals_here)
        if not names and not goals_here:
            problems.append(f"{rid}: names no test and no goal")
        if r["built"]:
            m = re.fullmatch(r"(\d+) of (\d+)", r["built"])
            if not m or int(m.group(1)) > int(m.group(2)):
                problems.append(f"{rid}: built '{r['built']}' is not '<n> of <m>' with n <= m")
            elif int(m.group(1)) < int(m.group(2)) and not goals_here:
                problems.append(f"{rid}: built {r['built']} and no goal lists it")
    problems += [f"no row for the part '{p}'" for p in SOW_PARTS if p not in {r["part"] for r in rows.values()}]
    problems += [f"goal {g} stands in no row of the statement-of-work table" for g in sorted(goal_names - named)]
    return problems


def _tests_text():
    return {p.stem.split("_")[1]: p.read_text() for p in (ROOT / "tests").glob("test_*.py")}


def test_sow_table_names_tests_and_goals_that_exist():
    """The README walks the statement of work requirement by requirement: every row names tests that
    exist or a goal that does, every part of the statement of work has rows, every goal stands in one."""
    text = (ROOT / "README.md").read_text()
    rows, _ = sow_rows(text)
    assert len(rows) >= 40
    assert sow_table_problems(text, _tests_text(), {g.name for g in GOALS}) == []


def _sow_damage():
    """(name, change of the README text, a word the problem names)."""
    first = "| cmd-build | What the group will type |"
    return [
        ("section-removed", lambda t: t.replace(SOW_HEADING, "## Another section"), "no section"),
        ("garbled-row", lambda t: t.replace("| proof-contact | Proof |", "| proof-contact Proof |"), "garbled row"),
        ("test-renamed", lambda t: t.replace("`test_moved_contact_of_st_inner_node_fails_lvs`",
                                             "`test_moved_contact_of_st_inner_node_fails_drc`"), "proof-contact"),
        ("goal-unknown", lambda t: t.replace("| datasheet_per_cell |", "| datasheet_for_every_cell |"), "no goal"),
        ("goal-dropped", lambda t: t.replace("| latch_function_walk |", "| |"), "latch_function_walk"),
        ("part-missing", lambda t: "\n".join(l for l in t.splitlines() if "| Proof |" not in l), "Proof"),
        ("built-over", lambda t: t.replace("| 12 of 46 |", "| 47 of 46 |"), "47 of 46"),
        ("built-garbled", lambda t: t.replace("| 12 of 46 |", "| twelve of 46 |"), "twelve of 46"),
        ("built-short-no-goal", lambda t: t.replace("| datasheet_per_cell | 12 of 46 |", "| | 12 of 46 |"),
         "no goal lists it"),
        ("no-test-no-goal", lambda t: t.replace(t[t.index(first):t.index("\n", t.index(first))],
                                                first + " x | | | |"), "names no test and no goal"),
    ]


@pytest.mark.parametrize("name, change, word", _sow_damage(), ids=[d[0] for d in _sow_damage()])
def test_sow_table_check_fails_on_each_damage(name, change, word):
    """Each damage of the README's table alone is one problem that names it (the table as committed
    has none, test above); a removed section and a garbled row are problems, never an empty pass."""
    text = (ROOT / "README.md").read_text()
    bad = change(text)
    assert bad != text, name
    problems = sow_table_problems(bad, _tests_text(), {g.name for g in GOALS})
    assert problems and any(word in p for p in problems), (name, problems)


def _built(rid):
    rows, _ = sow_rows((ROOT / "README.md").read_text())
    return tuple(int(x) for x in rows[rid]["built"].split(" of "))


def test_sow_table_counts_are_the_codes():
    """The `built` figures the goals read are the code's: the datasheets `make` writes (Makefile
    DATASHEET_CELLS) of the registry's cells; the cells test_10 re-derives Qcrit attributes for, of the
    cells that carry them in the committed typ library; the cells with no input that test_06 gives a
    DC test (the tie cells' one-state walk, the tap and fill cells' rail current), of the cells with
    no input pin (tie, tap, fill)."""
    from ogris.cells import CELLS
    out = subprocess.run(["make", "-s", "-C", str(ROOT), "--eval", "print-ds:\n\t@echo $(DATASHEET_CELLS)", "print-ds"],
                         capture_output=True, text=True, timeout=60)
    assert out.returncode == 0, out.stderr
    ds = out.stdout.split()
    assert ds and all(n in CELLS for n in ds), ds
    assert _built("deliver-datasheets") == (len(ds), len(CELLS))
    regen = re.search(r"^QCRIT_REGENERATED = \(([^)]*)\)", (ROOT / "tests" / "test_10_liberty.py").read_text(), re.M)
    assert regen, "tests/test_10_liberty.py: no QCRIT_REGENERATED"
    regen = re.findall(r'"(\w+)"', regen.group(1))
    lib = (ROOT / "lib" / "liberty" / "ogris_typ_1p20V_25C.lib").read_text()
    carry = set(re.findall(r"cell \((\w+)\)\s*\{(?:(?!\bcell \().)*?ogris_qcrit_fc", lib, re.S))
    assert regen and set(regen) <= carry, (regen, sorted(carry))
    assert _built("ci-views") == (len(regen), len(carry))
    import test_06_postlayout as t06
    no_input = [n for n, c in CELLS.items() if not any(d == "in" for _, d in c.pins)]
    dc = [n for n in t06.LOGIC if n in no_input] + t06.RAILS_ONLY
    assert _built("ci-no-logic") == (len(dc), len(no_input)), (dc, no_input)


def origin_problems(goals):
    """A goal's origin cites the statement of work by its part ("statement of work, <part> (...)"), and
    a limit of the project's own is a "project goal" with its reason after a colon; an origin naming a
    report, the README or a person's list instead is a problem."""
    out = []
    for g in goals:
        m = re.match(r"statement of work, (.+?) \(", g.origin)
        if not m or not any(m.group(1).startswith(p) for p in SOW_PARTS):
            out.append(f"{g.name}: origin does not cite a part of the statement of work: {g.origin[:60]}")
        if "project goal" in g.origin and not re.search(r"project goal[^:;]*: \S", g.origin):
            out.append(f"{g.name}: a project goal without its reason")
    return out


def test_every_goal_origin_cites_the_statement_of_work_by_part():
    assert GOALS and origin_problems(GOALS) == []


@pytest.mark.parametrize("origin, word", [
    ("reports/compare-inv.md (goal: delay within 5 %)", "does not cite"),
    ("statement of work (CI ends within 60 minutes)", "does not cite"),
    ("statement of work, Chapter 9 (none)", "does not cite"),
    ("statement of work, CI (ends within 60 minutes); project goal 45 minutes", "without its reason")])
def test_an_origin_without_its_part_or_reason_is_named(origin, word):
    import dataclasses
    bad = [dataclasses.replace(GOALS[0], origin=origin)] + GOALS[1:]
    (p,) = origin_problems(bad)
    assert p.startswith(GOALS[0].name) and word in p
