"""The report check (ogris.verify.reportcheck): every figure of the committed reports for one
cell per function and topology agrees at tt with the check's own decks; planted faults on copies of
the reports fail (pure comparisons against the committed run's measurements, and once through the
command); each tolerance passes a figure just inside it and fails one just past it, on both sides;
the DC thresholds of an ST and an NST-VB inverter agree with what the datasheet code computes; bad
input is one line and exit 2. The check shares no code with ogris.sim: the import graph says so."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import import_graph

from ogris.build import ROOT
from ogris.verify import reportcheck as K
from ogris.verify import reportcompare as C
from ogris.verify import reportmeasure as RM
from ogris.verify import reportparse as P

JOBS = max(1, min(2, len(os.sched_getaffinity(0))))
CHECK = [sys.executable, "-m", "ogris.verify.reportcheck"]


@pytest.fixture(scope="module")
def committed():
    """The check of the committed reports at tt: (points, results)."""
    points, figs, results = K.check(ROOT / "reports", corners=["tt"], jobs=JOBS)
    return points, results


def test_every_figure_of_the_committed_reports_agrees_at_tt(committed):
    points, _ = committed
    kinds = {p.fig.kind for p in points}
    assert {"delay", "slew", "p_dyn", "leakage", "mismatch", "qcrit", "qcrit_dde", "polarity", "setup", "hold",
            "min_pulse", "dc_threshold"} <= kinds
    assert {p.fig.cell for p in points} == set(K.CELLS)
    bad = [p.line() for p in points if not p.ok]
    assert not bad, f"{len(bad)} figures disagree:\n" + "\n".join(bad)


# ----------------------------------------------------------------------------- planted faults
def _row_sub(text, cell, old, new, header=None):
    """Replace `old` by `new` in the first table row of `cell` (after the line starting `header`)."""
    start = text.index(header) if header else 0
    m = re.compile(rf"^\| {re.escape(cell)} \|.*$", re.M).search(text, start)
    assert m and old in m.group(0), (cell, old)
    row = m.group(0).replace(old, new, 1)
    return text[:m.start()] + row + text[m.end():]


FAULTS = [  # (report, cell, old, new, section header, figure that must miss)
    ("compare-inv.md", "ogris_cmos_inv_x2", "| 67.7 |", "| 135.4 |", "## tt", "delay rise"),
    ("compare-inv.md", "ogris_st_inv_x2", "| 77.4 |", "| 38.7 |", "## tt", "slew fall"),
    ("compare-inv.md", "ogris_nstvb_inv_x2", "| 160.7 | 82.6 |", "| 82.6 | 160.7 |", "## tt", "delay rise"),
    ("compare-inv.md", "ogris_cmos_inv_x2", "81.3 / 108.2 (A=0", "108.2 / 81.3 (A=0", "## tt", "leakage A=0"),
    ("compare-buf.md", "ogris_cmos_buf_x2", "| 6.969 |", "| 13.938 |", "## tt", "P_dyn"),
    ("qcrit-inv.md", "x2", "**30.539 fC**", "**61.078 fC**", "| drive |", "Qcrit out A=0"),
    ("qcrit-lat.md", "ogris_cmos_lat_x1", "**10.71 fC**", "**5.355 fC**", "## Worst node", "Qcrit n1 Q=1"),
    ("qcrit-lat.md", "ogris_cmos_lat_x1", "| 136.9 / 133.4 |", "| 133.4 / 136.9 |", "### tt", "D->Q rise"),
    ("qcrit-lat.md", "ogris_cmos_lat_x1", "| 14.6 / -37.1 |", "| 29.2 / -37.1 |", "### tt", "setup D rise"),
    ("qcrit-lat.md", "ogris_st_lat_x1", "| 128.2 |", "| 64.1 |", "### tt", "min GATE pulse"),
    ("vdd1.md", "ogris_st_inv_x2", "| 0.659 V | 0.579 V |", "| 0.579 V | 0.659 V |", "DC:", "VT+"),
]


def _damaged(tmp_path, faults):
    d = tmp_path / "reports"
    shutil.copytree(ROOT / "reports", d)
    for rep, cell, old, new, header, _ in faults:
        p = d / rep
        p.write_text(_row_sub(p.read_text(), cell, old, new, header))
    return d


def _cell_of(fault):
    rep, cell = fault[:2]
    return "ogris_cmos_inv_x2" if rep == "qcrit-inv.md" else cell


@pytest.mark.parametrize("fault", FAULTS, ids=[f"{f[0]}:{_cell_of(f)}:{f[5]}" for f in FAULTS])
def test_planted_fault_is_a_miss(committed, tmp_path, fault):
    """Each fault alone, compared with the committed run's measurements (no simulation): its figure
    misses and every other figure of the same cell in that report still agrees."""
    _, results = committed
    d = _damaged(tmp_path, [fault])
    figs, conds = K.read(d)
    cell = _cell_of(fault)
    figs = [f for f in figs if f.cell == cell and f.corner == "tt" and f.report == fault[0]]
    tasks, uses = K.plan(figs, conds)
    assert set(tasks) <= set(results), "the damaged copy needs a measurement the committed run did not make"
    pts = RM.evaluate(figs, uses, results, tasks)
    missed = [p for p in pts if not p.ok]
    assert any(p.fig.what == fault[5] for p in missed), [p.line() for p in pts]
    swapped = fault[2].count("|") > 2 or "/" in fault[2]
    for p in pts:
        if p.fig.what != fault[5] and not swapped:
            assert p.ok or "leakage" in fault[5], p.line()


def test_planted_faults_fail_the_command(tmp_path, committed):
    """Every fault at once through the command on the damaged copies: exit 1, one MISS line each."""
    d = _damaged(tmp_path, FAULTS)
    cells = sorted({_cell_of(f) for f in FAULTS})
    p = subprocess.run(CHECK + ["--reports", str(d), "--corner", "tt", "-j", str(JOBS), "--cells", *cells],
                       capture_output=True, text=True, timeout=600)
    assert p.returncode == 1, p.stdout + p.stderr
    misses = [ln for ln in p.stdout.splitlines() if ln.startswith("MISS ")]
    for rep, _, _, _, _, what in FAULTS:
        assert any(f" {rep} " in f" {ln[5:]}" and f" {what} (" in ln for ln in misses), (rep, what, misses)


# ----------------------------------------------------------------------------- tolerances, both sides
def _fig(kind, value):
    return P.Fig("t.md", "t", "c", "tt", kind, kind, value, (kind,))


@pytest.mark.parametrize("kind", [k for k, (t, _) in C.TOL.items() if t in ("rel", "abs")])
def test_value_tolerance_edges(kind):
    meas = 100.0 if kind not in ("dc_threshold", "dc_level") else 0.6
    for side in (1, -1):
        t = C.tol_of(kind, meas)
        step = t * meas if C.TOL[kind][0] == "rel" else t
        assert C.value_point(_fig(kind, meas + side * 0.99 * step), meas).ok, (kind, side)
        assert not C.value_point(_fig(kind, meas + side * 1.01 * step), meas).ok, (kind, side)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_names_the_worst_figure_in_both_orders(order):
    """The summary's worst is the figure with the largest |difference| (C.worst_diff), whichever order
    the figures come in and whatever its sign; a figure without a measurement is left out."""
    def pt(cell, value, meas):
        return C.Point(P.Fig("t.md", "t", cell, "tt", "delay", "delay rise", value, ("delay",)), meas)
    ps = [pt("c_x1", 102.0, 100.0), pt("c_x2", 95.0, 100.0), pt("c_x4", 103.0, 100.0), pt("c_x8", 900.0, None)][::order]
    d, w = C.worst_diff(ps)
    assert w is ps[[p.fig.cell for p in ps].index("c_x2")] and d == pytest.approx(0.05)
    line = C.summary(ps)[1]
    assert line.split()[-7:-2] == ["5.000", "%", "t.md", "c_x2", "tt"], line


@pytest.mark.parametrize("order", [1, -1])
def test_scan_bracket_and_worst_row_in_both_orders(order):
    """C.bracket: the largest charge (or time) that does not flip (capture) and the smallest that does,
    whichever order the scan comes in; S.worst_row: a datasheet's worst node is its least-Qcrit row."""
    from ogris.verify import reportsheets as S
    scan = [(10.0, False), (11.5, False), (12.0, True), (14.0, True), (9.0, False)]
    assert C.bracket(scan[::order]) == (11.5, 12.0)
    rows = [(21.5, "out", "A=0", "high", "NMOS"), (9.75, "x", "A=1", "low", "PMOS"), (33.0, "y", "A=0", "high", "NMOS")]
    assert S.worst_row(rows[::order]) == rows[1]


def _edge_value(kind, theta, side):
    """The figure whose lower (side +1) or upper (side -1) check point lies on the threshold."""
    lo, hi = theta / 10 if theta > 0 else theta * 10, theta * 10 if theta > 0 else theta / 10
    lo, hi = min(lo, hi) - 50, max(lo, hi) + 50
    f = lambda v: (v * (1 - side * C.tol_of(kind, v)) if C.TOL[kind][0] == "rel" else v - side * C.tol_of(kind, v))
    for _ in range(200):
        m = (lo + hi) / 2
        lo, hi = (m, hi) if f(m) < theta else (lo, m)
    return (lo + hi) / 2


@pytest.mark.parametrize("kind,theta", [("qcrit", 30.0), ("qcrit_dde", 12.0), ("setup", 13.7), ("setup", -38.1),
                                        ("hold", 38.7), ("hold", -4.9), ("min_pulse", 218.6)])
def test_threshold_tolerance_edges(kind, theta):
    """A scan's outcome is x >= theta; a figure just inside either side passes, just past fails."""
    def point(v):
        pts = [(x, x >= theta) for x in C.scan_points(kind, [v])]
        return C.bracket_point(_fig(kind, v), pts)
    for side in (1, -1):         # +1: the figure above the threshold (its lower check near it)
        v = _edge_value(kind, theta, side)
        eps = 1e-4 * max(1.0, abs(v))
        inside, past = v - side * eps, v + side * eps
        assert point(inside).ok, (kind, theta, side, inside, point(inside).line())
        assert not point(past).ok, (kind, theta, side, past)


def test_pulse_at_the_floor():
    """A minimum pulse at the bench's floor (its narrowest pulse) passes when the floor writes, or the
    width that does lies within the tolerance; below the floor, or the width beyond it, fails."""
    fl = 101.0
    pts = [(x, True) for x in C.scan_points("min_pulse", [fl]) if x >= fl]
    f = _fig("min_pulse", fl)
    assert C.bracket_point(f, pts + [(fl, True)], fl).ok
    assert not C.bracket_point(_fig("min_pulse", 50.5), [(fl, True), (103.0, True)], fl).ok
    t = C.tol_of("min_pulse", fl)
    assert C.bracket_point(f, [(fl, False), (fl + 0.99 * t, True)], fl).ok
    assert not C.bracket_point(f, [(fl, False), (fl + 1.01 * t, False), (fl + 2 * t, True)], fl).ok


@pytest.mark.parametrize("kind", ["setup", "hold", "min_pulse"])
@pytest.mark.parametrize("value, tol", [(100.0, 3.0), (-100.0, 3.0), (-38.1, 2.381), (0.0, 2.0)])
def test_ps_tolerance_is_the_stated_one_for_either_sign(kind, value, tol):
    """Setup, hold and pulse figures: 2 ps + 1 % of the figure's magnitude (the stated tolerance,
    written here as numbers): a negative figure gets the same tolerance as a positive one."""
    assert C.tol_of(kind, value) == pytest.approx(tol, rel=1e-12, abs=1e-12)


@pytest.mark.parametrize("value, theta_in, theta_past", [(-38.1, -35.739, -35.709), (-38.1, -40.471, -40.491),
                                                         (100.0, 102.97, 103.03), (100.0, 97.03, 96.97)])
def test_a_negative_setup_figure_against_literal_thresholds(value, theta_in, theta_past):
    """A setup figure -38.1 ps (tolerance 2.381 ps) and 100 ps (3 ps) against a scan x >= theta whose
    threshold lies 2.371 / 2.97 ps away (passes) or 2.391 / 3.03 ps away (fails), above and below."""
    def point(theta):
        pts = [(value - 10.0, False), (theta - 1e-4, False), (theta, True), (value + 10.0, True)]
        return C.bracket_point(_fig("setup", value), [(x, x >= theta) for x, _ in pts])
    assert point(theta_in).ok, point(theta_in).line()
    assert not point(theta_past).ok, point(theta_past).line()


@pytest.mark.parametrize("order", [1, -1])
def test_a_cluster_of_two_figures_is_checked_at_its_strictest_ends(order):
    """Two figures of one measurement printed with different digits (one cluster): the scan's ends are
    the larger figure - its tolerance and the smaller figure + its tolerance, whichever order they
    come in (setup 100 / 100.5 ps: 97.495 and 103.0; Qcrit 10 / 10.02 fC: 9.9198 and 10.1)."""
    pts = C.scan_points("setup", [100.0, 100.5][::order])
    assert min(pts) == pytest.approx(97.495) and max(pts) == pytest.approx(103.0), pts
    pts = C.scan_points("qcrit", [10.0, 10.02][::order])
    assert min(pts) == pytest.approx(9.9198) and max(pts) == pytest.approx(10.1), pts


def test_a_point_line_prints_a_relative_difference_in_percent_and_an_absolute_one_in_its_unit():
    """The printed line of a figure: a relative kind's difference in % (with the bracket's half width),
    an absolute kind's in the figure's unit."""
    assert C.Point(_fig("delay", 101.0), 100.0).line() == "t.md c tt delay (t): report 101 ps, measured 100 (+1.00 %)"
    assert C.Point(_fig("qcrit", 10.1), 10.0, 0.02).line() == \
        "t.md c tt qcrit (t): report 10.1 fC, measured 10 (+1.00 % +- 0.20 %)"
    assert C.Point(_fig("dc_level", 0.602), 0.6).line() == \
        "t.md c tt dc_level (t): report 0.602 V, measured 0.6 (+0.002 V)"


# ----------------------------------------------------------------------------- DC and datasheets
def test_dc_thresholds_agree_with_the_datasheet_function():
    """VT+ / VT- of ogris_st_inv_x2 and ogris_nstvb_inv_x2 by the check's DC sweeps against
    ogris.sim.dc.dc (what `ogris datasheet` prints in its DC table), within the check's tolerance."""
    from ogris.cells import CELLS
    from ogris.sim import dc, qcrit
    from ogris.verify import libdecks as D
    from ogris.verify import reportdecks as R
    v1 = P.vdd1_report(ROOT / "reports" / "vdd1.md")["tt"]
    for name in ("ogris_st_inv_x2", "ogris_nstvb_inv_x2"):
        cell = CELLS[name]
        vdd1 = qcrit.vdd1_at("tt") if cell.has_vdd1 else None
        ds = dc.dc(cell, "tt", vdd1)
        cond = D.Conditions("tt", v1["section"], v1["vdd"], v1["temp"], vdd1 or 0.0)
        mine = R.dc_sweep(name, str(K.cdl_path(name)), cond, "A", "Y")
        for k in ("vtp", "vtm", "vol", "voh"):
            assert abs(mine[k] - ds[k]) <= C.TOL["dc_threshold"][1], (name, k, mine[k], ds[k])


# ----------------------------------------------------------------------------- bad input, independence
def test_a_missing_report_or_garbled_condition_is_one_line_and_exit_2(tmp_path):
    d = tmp_path / "reports"
    shutil.copytree(ROOT / "reports", d)
    (d / "qcrit-lat.md").unlink()
    p = subprocess.run(CHECK + ["--reports", str(d)], capture_output=True, text=True, timeout=120)
    assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1 and "qcrit-lat.md" in p.stderr
    shutil.copy(ROOT / "reports" / "qcrit-lat.md", d / "qcrit-lat.md")
    t = (d / "compare-inv.md").read_text().replace("input slew 60 ps", "input 60 ps")
    (d / "compare-inv.md").write_text(t)
    p = subprocess.run(CHECK + ["--reports", str(d)], capture_output=True, text=True, timeout=120)
    assert p.returncode == 2 and "input slew" in p.stderr and len(p.stderr.strip().splitlines()) == 1
    p = subprocess.run(CHECK + ["--cells", "ogris_nand2_x1"], capture_output=True, text=True, timeout=120)
    assert p.returncode == 2 and "ogris_nand2_x1" in p.stderr


@pytest.mark.parametrize("report,old,new,word", [
    ("compare-inv.md", "| 66.9 | 2.775 | 40.7 / 54.1 (A=0, A=1) |", "| 66.9 | 2.7x5 | 40.7 / 54.1 (A=0, A=1) |",
     "ogris_cmos_inv_x1: '2.7x5' in column 'P_dyn [uW]' is not a number"),
    ("compare-inv.md", "| 66.9 | 2.775 | 40.7 / 54.1 (A=0, A=1) |", "| 66.9 | 2.775 | 40.7 (A=0, A=1) |",
     "ogris_cmos_inv_x1: leakage"),
    ("qcrit-lat.md", None, None, "is not 2 numbers")])
def test_a_report_figure_not_a_number_is_one_line_and_exit_2(tmp_path, report, old, new, word):
    """Garbled input: a figure of a report table that is not a number (a float() traceback before),
    a leakage list one state short, a rise/fall pair with one figure gone (dropped silently before):
    one line naming the report, the row and the column, exit 2, before any deck runs."""
    d = tmp_path / "reports"
    shutil.copytree(ROOT / "reports", d)
    t = (d / report).read_text()
    if old is None:         # the setup pair of the first latch row of the bench table cut to one figure
        m = re.search(r"^\| ogris_cmos_lat_x1 \| [\d.]+ \| [^|]+\| [^|]+\| ([-\d.]+) / ([-\d.]+) \|", t, re.M)
        old, new = m.group(0), m.group(0).replace(f"{m.group(1)} / {m.group(2)}", m.group(1))
    assert t.count(old) == 1, old
    (d / report).write_text(t.replace(old, new))
    p = subprocess.run(CHECK + ["--reports", str(d)], capture_output=True, text=True, timeout=120)
    assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1, (p.returncode, p.stderr[-2000:])
    assert report in p.stderr and word in p.stderr, p.stderr


def test_the_check_imports_no_simulation_code():
    """Not even through another module: nothing the check imports reaches ogris.sim, ogris.compare or
    ogris.views (the extraction adapter ogris.verify.pex and the Liberty check's decks are shared)."""
    g = import_graph()
    edges = g.edges(g.modules())
    mods = [m for m in edges if m.startswith("ogris.verify.report") or m == "ogris.verify.netmap"]
    assert len(mods) >= 5
    seen, todo = set(), list(mods)
    while todo:
        for dep in edges[todo.pop()]:
            if dep not in seen:
                seen.add(dep)
                todo.append(dep)
    assert not [m for m in seen if m.startswith(("ogris.sim", "ogris.compare", "ogris.views"))]


# ----------------------------------------------------------------------------- every report names its run
# The line under a report's title (ogris.provenance.run_line, or written from the report's git history
# for the reports no generator writes): "Run: `<command>`, commit <hash>[ + ...], <date>[ (...)],
# <corners>, <workers or cores> on an N-core machine" or "..., cores not recorded". A section made by
# another run names it in a "Run:" line under its heading; every "Run:" line is held to the same form.
RUN_HEAD = 5
RUN = re.compile(r"^Run: `(?P<cmd>[^`]+)`, commit (?P<commit>[0-9a-f]{7,40})(?: \+ [^,]*)?, "
                 r"(?P<date>\d{4}-\d{2}-\d{2})(?: \([^)]*\))?, (?P<rest>.+)$")
CORNERS = re.compile(r"^(?:corners? \S|no simulation corner)")
CORES = re.compile(r"cores not recorded|\b\d+ (?:worker process(?:es)?|cores|threads)\b.*\b(?:on|of) an? \d+-core machine")


def run_line_problems(path, root=ROOT):
    """'<report>: what is wrong' for a report with no run line in its first RUN_HEAD lines and for
    every "Run:" line of it that lacks its command, commit, date, corners or cores, or names a
    commit the repository's history does not hold (`git cat-file -e`); [] when all are there."""
    import datetime
    lines = Path(path).read_text().splitlines()
    runs = [(k, ln) for k, ln in enumerate(lines, 1) if ln.startswith("Run:")]
    out = [] if any(k <= RUN_HEAD for k, _ in runs) else [f"{Path(path).name}: no run line in its first {RUN_HEAD} lines"]
    for k, ln in runs:
        m = RUN.match(ln)
        where = f"{Path(path).name}:{k}"
        if not m:
            out.append(f"{where}: not a run line (Run: `command`, commit <hash>, <date>, <corners>, <cores>): {ln[:80]}")
            continue
        try:
            datetime.date.fromisoformat(m["date"])
        except ValueError:
            out.append(f"{where}: no such date {m['date']}")
        if not CORNERS.match(m["rest"]):
            out.append(f"{where}: names no corners")
        if not CORES.search(m["rest"]):
            out.append(f"{where}: names no cores (or 'cores not recorded')")
        p = subprocess.run(["git", "-C", str(root), "cat-file", "-e", f"{m['commit']}^{{commit}}"],
                           capture_output=True, text=True, timeout=60)
        if p.returncode:
            out.append(f"{where}: commit {m['commit']} is not in the repository's history")
    return out


def test_every_report_names_the_run_that_made_it():
    reports = sorted((ROOT / "reports").glob("*.md"))
    assert len(reports) >= 17
    problems = [q for r in reports for q in run_line_problems(r)]
    assert not problems, "\n".join(problems)


def _report(tmp_path, line, at=3):
    """A copy of reports/vdd1.md with its run line replaced by `line` (None: removed), moved to line `at`."""
    lines = (ROOT / "reports" / "vdd1.md").read_text().splitlines()
    assert lines[2].startswith("Run: ")
    good = lines.pop(2)
    if line is not None:
        lines.insert(at - 1, good if line == "good" else line)
    p = tmp_path / "vdd1.md"
    p.write_text("\n".join(lines) + "\n")
    return p


def test_a_run_line_at_line_5_passes_at_line_6_fails(tmp_path):
    """The limit (the first RUN_HEAD lines): just inside passes, just past fails naming the report."""
    assert run_line_problems(_report(tmp_path, "good", at=RUN_HEAD)) == []
    assert run_line_problems(_report(tmp_path, "good", at=RUN_HEAD + 1)) == [f"vdd1.md: no run line in its first {RUN_HEAD} lines"]


GOOD = "Run: `python -m ogris.sim.vdd1 --report reports/vdd1.md`, commit 829c5b1, 2026-12-18, corners tt and ss, 1 worker process on an 8-core machine"


@pytest.mark.parametrize("case,line,word", [
    ("removed", None, "no run line in its first 5 lines"),
    ("garbled commit", GOOD.replace("829c5b1", "829c5b0"), "commit 829c5b0 is not in the repository's history"),
    ("commit not hex", GOOD.replace("829c5b1", "829x5b1"), "not a run line"),
    ("no command", GOOD.replace("`python -m ogris.sim.vdd1 --report reports/vdd1.md`", "python -m ogris.sim.vdd1"), "not a run line"),
    ("no date", GOOD.replace(", 2026-12-18", ""), "not a run line"),
    ("no such date", GOOD.replace("2026-12-18", "2026-13-18"), "no such date 2026-13-18"),
    ("no corners", GOOD.replace("corners tt and ss, ", ""), "names no corners"),
    ("no cores", GOOD.replace(", 1 worker process on an 8-core machine", ""), "names no cores"),
    ("workers without the machine", GOOD.replace(" on an 8-core machine", ""), "names no cores"),
])
def test_a_report_without_its_run_line_or_with_a_part_garbled_fails_naming_it(tmp_path, case, line, word):
    assert run_line_problems(_report(tmp_path, GOOD)) == []
    got = run_line_problems(_report(tmp_path, line))
    assert got and all(g.startswith("vdd1.md") for g in got) and any(word in g for g in got), got


def test_a_section_run_line_is_checked_too(tmp_path):
    """A section's own run (a "Run:" line under its heading) with a commit the history lacks fails."""
    p = _report(tmp_path, "good")
    p.write_text(p.read_text() + "\n## A later run\n\n" + GOOD.replace("829c5b1", "0000000") + "\n")
    got = run_line_problems(p)
    assert len(got) == 1 and "commit 0000000 is not in the repository's history" in got[0], got
    assert got[0].startswith(f"vdd1.md:{len(p.read_text().splitlines())}: ")


def _git(repo, *args):
    subprocess.run(["git", "-C", str(repo), "-c", "user.name=t", "-c", "user.email=t@t", *args],
                   check=True, capture_output=True, timeout=60)


def test_run_line_names_the_commit_and_an_uncommitted_change(tmp_path, monkeypatch):
    """provenance.run_line in a repository of its own: the commit of HEAD, "+ uncommitted changes"
    when a source differs from it (a changed report under reports/ does not count), and a line the
    check above accepts; without git it fails with one line naming git."""
    from ogris import provenance
    repo = tmp_path / "repo"
    (repo / "pkg").mkdir(parents=True)
    (repo / "reports").mkdir()
    (repo / "pkg" / "m.py").write_text("x = 1\n")
    (repo / "reports" / "r.md").write_text("# r\n")
    _git(repo, "init", "-q")
    _git(repo, "add", ".")
    _git(repo, "commit", "-q", "-m", "one")
    head = subprocess.run(["git", "-C", str(repo), "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True, timeout=60).stdout.strip()
    monkeypatch.setattr(provenance, "PKG", repo / "pkg")
    line = provenance.run_line("python -m pkg.m --report reports/r.md -j 2", ["tt", "ss"], 2)
    assert re.match(rf"^Run: `python -m pkg.m --report reports/r.md -j 2`, commit {head}, \d{{4}}-\d\d-\d\d, "
                    r"corners tt and ss, 2 worker processes on an? \d+-core machine$", line), line
    (repo / "reports" / "r.md").write_text(f"# r\n\n{line}\n")
    assert run_line_problems(repo / "reports" / "r.md", root=repo) == []
    assert "uncommitted" not in provenance.run_line("c", [], 1)
    (repo / "pkg" / "m.py").write_text("x = 2\n")
    assert f"commit {head} + uncommitted changes, " in provenance.run_line("c", [], 1)
    assert "no simulation corner, 1 worker process" in provenance.run_line("c", [], 1)
    monkeypatch.setenv("PATH", str(tmp_path / "no_bin"))
    with pytest.raises(ValueError, match=r"^git: cannot read the commit") as e:
        provenance.run_line("c", [], 1)
    assert len(str(e.value).splitlines()) == 1


# the generators of reports/*.md: each writes its run line itself (provenance.run_line)
GENERATORS = ("ogris/compare.py", "ogris/sim/qcrit.py", "ogris/sim/vdd1.py", "block/run.py", "bench/latch_report.py",
              "bench/calibration_residuals.py", "bench/liberty_calibration.py", "bench/ci_time.py",
              "bench/libcheck_report.py", "bench/ring_options.py", "bench/size_inv.py", "bench/row_qa.py",
              "tests/faults/libfaults.py")


def test_every_report_generator_writes_the_run_line():
    missing = [g for g in GENERATORS if "run_line(" not in (ROOT / g).read_text()]
    assert not missing, f"report generators without provenance.run_line: {missing}"


def test_row_qa_refuses_gds_that_are_not_the_current_library(tmp_path, monkeypatch, capsys):
    """bench/row_qa.py (reports/row-qa.md): a GDS folder without a cell's layout, or with a layout that
    differs from what the sources generate (one byte garbled), is one line naming the cell, exit 2,
    and no DRC runs."""
    import importlib.util
    from ogris import cells
    from ogris.layout import build_gds
    from ogris.verify import drc
    spec = importlib.util.spec_from_file_location("row_qa", ROOT / "bench" / "row_qa.py")
    rq = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(rq)
    names = ["ogris_tap", "ogris_cmos_inv_x1"]
    monkeypatch.setattr(cells, "with_layout", lambda: names)
    monkeypatch.setattr(drc, "check_many", lambda *a, **k: pytest.fail("the kit DRC ran on a refused GDS folder"))
    gds = tmp_path / "gds"
    for n in names:
        build_gds(n, gds)
    assert rq.current(gds, names) == [gds / f"{n}.gds" for n in names]      # the current library passes
    (gds / "ogris_cmos_inv_x1.gds").unlink()
    assert rq.main(["--gds", str(gds), "-j", "1"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "ogris_cmos_inv_x1 (no " in err[0], err
    build_gds("ogris_cmos_inv_x1", gds)
    b = bytearray((gds / "ogris_cmos_inv_x1.gds").read_bytes())
    b[len(b) // 2] ^= 0xFF
    (gds / "ogris_cmos_inv_x1.gds").write_bytes(bytes(b))
    assert rq.main(["--gds", str(gds), "-j", "1"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "ogris_cmos_inv_x1 (differs from the layout of the current sources)" in err[0], err


def test_reports_the_check_leaves_out_are_counted():
    """The README's count of the reports of measured cell figures that the check does not cover (goal
    reportcheck_coverage reads it) is the repository's: reports/compare-*.md, qcrit-*.md and vdd1.md
    against reportcheck.REPORTS; every report the check names exists."""
    figures = {p.name for p in (ROOT / "reports").glob("*.md") if re.match(r"(compare-|qcrit-|vdd1\.md)", p.name)}
    assert figures and set(K.REPORTS) <= figures, sorted(set(K.REPORTS) - figures)
    m = re.search(r"Reports of figures the report check does not\s+cover: (\d+) \(([^)]*)\)", (ROOT / "README.md").read_text())
    assert m, "README.md: no count of the reports the report check does not cover"
    left = sorted(figures - set(K.REPORTS))
    assert int(m.group(1)) == len(left) and all(f"reports/{n}" in m.group(2) for n in left), (m.group(0), left)
