"""The independent Liberty check (ogris.verify.libcheck): its own decks agree with every committed
library entry type (every cell at typ_1p20V_25C, one cell per family at the other corners); every
planted fault fails it; every tolerance has a case just inside (passes) and just past (fails) on
each side; it shares no code with the engine; bad input gets one line and exit 2."""
import os
import re
import subprocess
import sys

import pytest

from conftest import import_graph
from faults import libfaults

from ogris.build import ROOT
from ogris.verify import libcheck, libdecks, libmodel, libparse

LIBDIR = ROOT / "lib" / "liberty"
LIBS = {"typ": LIBDIR / "ogris_typ_1p20V_25C.lib", "slow": LIBDIR / "ogris_slow_1p08V_125C.lib",
        "fast": LIBDIR / "ogris_fast_1p32V_m40C.lib"}
# one cell per family at the corners other than typ: plain CMOS, ST, NST-VB, latch (the DICE latch,
# whose GATE pulse width was the smaller of its two values before the check)
FAMILY_CELLS = ["ogris_cmos_inv_x1", "ogris_st_buf_x4", "ogris_nstvb_clkbuf_x8", "ogris_dice_lat_x1"]
CI_CELLS = {"typ": None, "slow": FAMILY_CELLS, "fast": FAMILY_CELLS}
# the stated tolerance of each entry type (README, gate table): (kind, tolerance); 'rel' of the
# measured value, 'abs' in ns; the cases below are written from these, never from libcheck.TOL
STATED_TOL = {
    "cell_rise": ("rel", 0.02), "cell_fall": ("rel", 0.02),
    "rise_transition": ("rel", 0.03), "fall_transition": ("rel", 0.03),
    "rise_power": ("rel", 0.05), "fall_power": ("rel", 0.05),
    "leakage_power": ("rel", 0.02), "cell_leakage_power": ("rel", 0.02),
    "rise_capacitance": ("rel", 0.03), "fall_capacitance": ("rel", 0.03), "capacitance": ("rel", 0.03),
    "setup_rising": ("abs", 0.003), "setup_falling": ("abs", 0.003),
    "hold_rising": ("abs", 0.003), "hold_falling": ("abs", 0.003),
    "min_pulse_width": ("rel", 0.03),
    "ogris_qcrit_fc": ("rel", 0.01),
}
JOBS = len(os.sched_getaffinity(0))
_RUNS = {}


def _run(corner):
    """(clean points, planted-fault rows) of a committed library, once per session."""
    if corner not in _RUNS:
        _RUNS[corner] = libfaults.run_faults(LIBS[corner], CI_CELLS[corner], JOBS, ROOT / "build" / "pex")
    return _RUNS[corner]


@pytest.mark.parametrize("corner", list(LIBS))
def test_committed_library_agrees_with_the_independent_check(corner):
    points, _ = _run(corner)
    print(f"\n{LIBS[corner].name} ({'every cell' if CI_CELLS[corner] is None else ', '.join(CI_CELLS[corner])}):")
    for line in libcheck.summary(points):
        print("  " + line)
    entries = {p.entry for p in points}
    for want in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
                 "leakage_power", "cell_leakage_power", "capacitance", "rise_capacitance", "fall_capacitance",
                 "max_capacitance", "timing_sense", "timing_type", "function", "setup_falling", "hold_falling",
                 "min_pulse_width", "latch", "clock", "ogris_qcrit_fc"):
        assert want in entries, f"{corner}: no {want} was checked"
    bad = [p.line() for p in points if not p.ok]
    assert not bad, "\n".join(bad[:40])


@pytest.mark.parametrize("corner", list(LIBS))
def test_every_planted_fault_fails_the_check(corner):
    """Each fault of libfaults.FAULTS (tests/faults/libfaults.py, deliberate test bugs) on a copy of
    the committed library must give a miss the library itself does not have. Where a swap leaves a
    cell within tolerance at every point checked (rise and fall alike), the cell is named, not
    hidden by a wider tolerance."""
    points, rows = _run(corner)
    cells = {p.cell for p in points}
    print(f"\n{LIBS[corner].name}: planted faults")
    for name, caught, entries, where, err in rows:
        print(f"  {name:55s} {'caught' if caught else 'NOT CAUGHT'} by {', '.join(sorted(entries)) or '-'} "
              f"in {len(where)} of {len(cells)} cells {err}")
        if name.endswith("swapped"):
            same = sorted(c for c in cells if c not in where and any(p.cell == c and p.entry.startswith(("cell_", "rise_t", "fall_t"))
                                                                      for p in points))
            print(f"    rise and fall within tolerance at every point checked: {', '.join(same) or 'none'}")
    missed = [f"{n}: {e or 'no new miss'}" for n, caught, _, _, e in rows if not caught]
    assert not missed, "\n".join(missed)
    assert len(rows) == len(libfaults.FAULTS)


def test_the_stated_tolerances_cover_every_entry_type_of_the_check():
    """The written table STATED_TOL has exactly the entry types libcheck judges (one added to or
    removed from libcheck.TOL is seen here)."""
    assert set(STATED_TOL) == set(libcheck.TOL)


@pytest.mark.parametrize("entry", sorted(STATED_TOL))
def test_each_tolerance_has_a_case_just_inside_and_just_past(entry):
    """libcheck.within, as the check calls it (its own tolerance): a library value 0.99 x the stated
    tolerance of STATED_TOL from the measured one passes, 1.01 x fails, above and below, for a
    positive and a negative measurement (and, for the power entries, against the edge-energy scale);
    on the limit itself (<=) it passes, above and below: a library value of ± the tolerance against
    a measurement of 0 (with a reference scale of 1 for a 'rel' entry), where the difference is exact."""
    assert entry in libcheck.TOL
    kind, tol = STATED_TOL[entry]
    for lib in (tol, -tol):
        assert libcheck.within(entry, lib, 0.0, 1.0 if kind == "rel" else 0.0), (entry, lib)
    for meas in (0.1234, -0.0567):
        if kind == "rel":
            inside = [meas * (1 + s * tol * 0.99) for s in (1, -1)]
            past = [meas * (1 + s * tol * 1.01) for s in (1, -1)]
        else:
            inside = [meas + s * tol * 0.99 for s in (1, -1)]
            past = [meas + s * tol * 1.01 for s in (1, -1)]
        for lib in inside:
            assert libcheck.within(entry, lib, meas), (entry, lib, meas)
        for lib in past:
            assert not libcheck.within(entry, lib, meas), (entry, lib, meas)
    if entry in ("rise_power", "fall_power"):    # relative to the point's larger edge energy
        meas, scale = -0.001, 0.02
        for sgn in (1, -1):
            assert libcheck.within(entry, meas + sgn * tol * 0.99 * scale, meas, scale)
            assert not libcheck.within(entry, meas + sgn * tol * 1.01 * scale, meas, scale)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_names_the_worst_point_in_both_orders(order):
    """The summary's worst is the point with the largest |difference| (reportcompare.worst_diff, the
    report check's selector too), whichever order the points come in and whatever its sign; a
    point without a measurement is left out."""
    P = lambda cell, lib, meas: libcheck.Point("cell_rise", cell, "Y", "A->Y", "[0,0]", lib, meas)
    ps = [P("c_x1", 1.02, 1.0), P("c_x2", 0.95, 1.0), P("c_x4", 1.03, 1.0), P("c_x8", 9.0, None)][::order]
    d, w = libcheck.worst_diff(ps)
    assert w is ps[[p.cell for p in ps].index("c_x2")] and d == pytest.approx(0.05)
    (line,) = libcheck.summary(ps)[1:]
    assert line.split()[4:6] == ["5.000", "%"] and line.endswith("c_x2 A->Y [0,0]"), line


@pytest.mark.parametrize("order", [1, -1])
def test_energy_scale_is_the_larger_edge_in_both_orders(order):
    """libexp.energy_scale (the settling tail of the edge decks and the power tolerance of libcheck):
    the largest |edge energy| of a point, whichever edge holds it; an edge with no energy counts 0."""
    from ogris.verify import libexp
    edges = dict(list({"r": {"energy_pj": 0.002}, "f": {"energy_pj": -0.03}, "x": {"energy_pj": None}}.items())[::order])
    assert libexp.energy_scale(edges) == 0.03 and libexp.energy_scale({}) == 0.0


def test_relative_reference_is_the_larger_in_both_orders():
    """A 'rel' entry's difference is relative to the larger of |measured| and the scale (libcheck.rel_ref)."""
    for meas, scale, want in ((-0.001, 0.02, 0.02), (0.5, 0.02, 0.5), (-0.5, 0.02, 0.5), (0.0, 0.0, 0.0)):
        assert libcheck.rel_ref(meas, scale) == want, (meas, scale)
    assert libcheck.Point("rise_power", "c", "Y", "A->Y", "", 0.019, -0.001, scale=0.02).diff() == pytest.approx(1.0)


@pytest.mark.parametrize("flip", [False, True])
def test_constraint_point_is_the_largest_magnitude_in_both_orders(flip):
    """The setup/hold point whose boundary is simulated is the table entry of largest |value|
    (libcheck.largest_entry), wherever it stands, negative or not."""
    rows = [[0.1, -0.25, 0.0], [0.2, 0.05, 0.12]]
    if flip:
        rows = [r[::-1] for r in rows[::-1]]
    i, j = libcheck.largest_entry(rows)
    assert rows[i][j] == -0.25 and (i, j) == ((1, 1) if flip else (0, 1))



def test_scan_boundaries_are_gated_like_the_tables(tmp_path):
    """A setup and a min_pulse_width 0.99 x / 1.01 x their stated tolerance (STATED_TOL: 3 ps, 3 %)
    around the boundary the decks measured (the boundary cache: no new simulation)."""
    points, _ = _run("typ")
    for entry in ("setup_falling", "min_pulse_width"):
        p = next(p for p in points if p.entry == entry and p.meas is not None)
        kind, tol = STATED_TOL[entry]
        d = tol * (abs(p.meas) if kind == "rel" else 1)
        for s in (1, -1):
            assert libcheck.compare(entry, p.cell, p.pin, p.arc, p.where, p.meas + s * 0.99 * d, p.meas).ok
            assert not libcheck.compare(entry, p.cell, p.pin, p.arc, p.where, p.meas + s * 1.01 * d, p.meas).ok


def test_the_checker_shares_no_code_with_the_engine():
    """ogris.verify.lib* reach no module of ogris.sim, ogris.views or ogris.compare by any import
    (function-level ones included)."""
    g = import_graph()
    mods = g.modules()
    edges = g.edges(mods)
    starts = [m for m in mods if m.startswith("ogris.verify.lib")]
    assert "ogris.verify.libcheck" in starts, starts
    for start in starts:
        seen, todo = set(), [start]
        while todo:
            m = todo.pop()
            if m not in seen:
                seen.add(m)
                todo += edges[m]
        bad = sorted(m for m in seen if m.startswith(("ogris.sim", "ogris.views", "ogris.compare")))
        assert not bad, f"{start} reaches {bad}"


def test_reader_and_evaluator():
    lib = libparse.parse('library (x) { /* c */ a : "q r" ; b (1, "2") ;\n cell (c) { area : 1.5 ; '
                         'pin (A) { t (tt) { index_1 ("1, 2") ; values ("3, \\\n 4") ; } } } }')
    c = lib.one("cell", "c")
    assert lib.get("a") == "q r" and lib.complex["b"] == [["1", "2"]] and c.num("area") == 1.5
    assert libparse.table(c.one("pin", "A").one("t")) == ([1.0, 2.0], None, [3.0, 4.0])
    for bad in ("library (x) { a : 1 ; ", "library (x) { } }", "cell (c) { }", 'library (x) { "a }'):
        with pytest.raises(libparse.LibertySyntaxError):
            libparse.parse(bad)
    for expr, env, want in (("!A", {"A": 1}, 0), ("A & !B", {"A": 1, "B": 0}, 1), ("~(A | B)", {"A": 0, "B": 0}, 1),
                            ("A ^ B", {"A": 1, "B": 1}, 0), ("1'b1", {}, 1), ("A'", {"A": 0}, 1), ("A * B + C", {"A": 1, "B": 0, "C": 1}, 1)):
        assert libmodel.evaluate(expr, env) == want, expr
    with pytest.raises(ValueError):
        libmodel.evaluate("A & Z", {"A": 1})


def test_merged_fingers_are_the_same_devices(tmp_path):
    net = tmp_path / "c.spice"
    net.write_text(".subckt c A Y VDD VSS\n"
                   "Xd1 Y A VSS VSS sg13_lv_nmos w=3e-07 l=1.3e-07 as=1e-13 ad=2e-13 ps=1e-06 pd=2e-06\n"
                   "Xd2 VSS A Y VSS sg13_lv_nmos w=3e-07 l=1.3e-07 as=2e-13 ad=1e-13 ps=2e-06 pd=1e-06\n"
                   "Xd3 Y A VSS VSS sg13_lv_nmos w=4e-07 l=1.3e-07 as=1e-13 ad=2e-13 ps=1e-06 pd=2e-06\n"
                   "Xd4 Y A VDD VDD sg13_lv_pmos w=3e-07 l=1.3e-07 as=1e-13 ad=2e-13 ps=1e-06 pd=2e-06 m=2\n"
                   "C1 Y VSS 1f\n.ends\n")
    text = libdecks.merged(net).read_text()
    ms = sorted(int(m) for m in re.findall(r" m=(\d+)", text))
    assert ms == [1, 2, 2] and "C1 Y VSS 1f" in text


def test_a_wrong_verilog_model_fails_the_function_checks(tmp_path):
    """The function (combinational) and the latch group (D and GATE swapped) against the model."""
    for cell, old, new, entry in (("ogris_cmos_inv_x1", "assign Y = ~A;", "assign Y = A;", "function"),
                                  ("ogris_cmos_lat_x1", "if (GATE == 1'b1) Q = D;", "if (D == 1'b1) Q = GATE;", "latch")):
        v = (ROOT / "lib" / "verilog" / f"{cell}.v").read_text()
        assert old in v
        (tmp_path / f"{cell}.v").write_text(v.replace(old, new))
        lib = libparse.parse(LIBS["typ"].read_text())
        lc = libcheck.cells_of(lib)[cell]
        lc.attach(ROOT / "build" / "pex" / cell / f"{cell}.pex.spice", libmodel.verilog_model(tmp_path / f"{cell}.v", cell))
        bad = [p for p in libcheck.static_checks(lc, libdecks.Conditions.from_library(lib)) if not p.ok]
        assert any(p.entry == entry for p in bad), (cell, [p.line() for p in bad])


def _cli(*args):
    p = subprocess.run([sys.executable, "-m", "ogris.verify.libcheck", *args], capture_output=True, text=True, cwd=ROOT,
                       timeout=3600)     # a stop against a hang: fails the test
    return p.returncode, p.stdout, p.stderr


def test_bad_input_gets_one_line_and_exit_2(tmp_path):
    wrong = tmp_path / "nokit.lib"
    wrong.write_text(LIBS["typ"].read_text().replace("typ_1p20V_25C", "nokit_1p20V_25C"))
    broken = tmp_path / "broken.lib"
    broken.write_text(LIBS["typ"].read_text()[:5000])
    for args, words in (([str(tmp_path / "none.lib")], "no such Liberty file"),
                        ([str(LIBS["typ"]), "--cells", "nokit_inv_x1"], "nokit_inv_x1"),
                        ([str(LIBS["typ"]), "-j", "0"], "--jobs"),
                        ([str(wrong)], "nokit_1p20V_25C"),
                        ([str(broken)], "broken.lib")):
        rc, out, err = _cli(*args)
        assert rc == 2 and len(err.strip().splitlines()) == 1 and words in err, (args, rc, out, err)


def _inv_x1_table(text):
    """(start, end) of the first values (...) ; of ogris_cmos_inv_x1 (its cell_rise) in a library text."""
    k = text.index("values (", text.index("cell (ogris_cmos_inv_x1)"))
    return k, text.index(") ;", k) + 3


def test_a_library_without_a_table_s_values_is_one_line_and_exit_2(tmp_path):
    """Removed input: the values of one table taken out (a KeyError traceback before): one line
    naming the file, the line and the table, exit 2, before any deck runs."""
    text = LIBS["typ"].read_text()
    k, e = _inv_x1_table(text)
    bad = tmp_path / "novalues.lib"
    bad.write_text(text[:k] + text[e:])
    rc, out, err = _cli(str(bad), "--cells", "ogris_cmos_inv_x1", "-j", "1")
    line = text[:k].count("\n") + 1
    assert rc == 2 and err.strip() == f"{bad}: line {line - 3}: cell_rise without values", (rc, out, err)


@pytest.mark.parametrize("what", ["table value", "attribute"])
def test_a_library_value_not_a_number_is_one_line_and_exit_2(tmp_path, what):
    """Garbled input: a table value, or a numeric attribute (cell_leakage_power), that is not a
    number (a float() message naming no line before): one line naming the file and the line, exit 2."""
    text = LIBS["typ"].read_text()
    if what == "table value":
        k, _ = _inv_x1_table(text)
        text = text[:k + 9] + "0.0x1" + text[k + 9 + 7:]
        word = "' is not numbers"
    else:
        text = re.sub(r"(cell \(ogris_cmos_inv_x1\) \{.*?cell_leakage_power : )[^ ;]+", r"\g<1>abc", text, count=1, flags=re.S)
        word = "cell_leakage_power 'abc' is not a number"
    bad = tmp_path / "garbled.lib"
    bad.write_text(text)
    rc, out, err = _cli(str(bad), "--cells", "ogris_cmos_inv_x1", "-j", "1")
    assert rc == 2 and len(err.strip().splitlines()) == 1 and err.startswith(f"{bad}: line ") and word in err, (rc, out, err)


def test_a_miss_names_cell_pin_arc_and_entry(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text(libfaults.plant(LIBS["typ"].read_text(), "cell_rise x 2"))
    rc, out, err = _cli(str(bad), "--cells", "ogris_cmos_inv_x1", "-j", "2")
    assert rc == 1, (out, err)
    assert re.search(r"MISS ogris_cmos_inv_x1 pin Y arc A->Y cell_rise \[0,0\]", out), out


# one value of one cell off at one corner, the rest of the library untouched: checked on two cells,
# whose decks the committed library's check has cached (a damaged copy re-uses every simulation)
TWO = ["ogris_cmos_inv_x1", "ogris_cmos_inv_x2"]
ONE_OFF = [  # (cell, entry, what the point's where starts with, pattern of the value in the cell's text)
    ("ogris_cmos_inv_x2", "cell_rise", "[0,0]", r"cell_rise \(\w+\) \{.*?values \(\"([-\d.e]+)"),
    ("ogris_cmos_inv_x2", "fall_transition", "[6,6]", r"fall_transition \(\w+\) \{.*?values \(.*?([-\d.e]+)\"\) ;"),
    ("ogris_cmos_inv_x1", "leakage_power", "when A", r'when : "A" ;\s*value : ([-\d.e]+) ;'),
    ("ogris_cmos_inv_x1", "rise_capacitance", "", r"pin \(A\) \{.*?rise_capacitance : ([-\d.e]+) ;"),
]


_TWO = {}


def _two_cells(corner):
    """The committed library's points on TWO at a corner (every one agrees), once per session."""
    if corner not in _TWO:
        points, _, cond = libcheck.check(LIBS[corner], TWO, 2, ROOT / "build" / "pex")
        assert LIBS[corner].name == f"ogris_{cond.corner}.lib" and all(p.ok for p in points), \
            [p.line() for p in points if not p.ok]
        _TWO[corner] = points
    return _TWO[corner]


def _one_value(corner, cell, pattern, value):
    """The committed library of a corner with the first match of `pattern`'s group in `cell` set to value."""
    text = LIBS[corner].read_text()
    start = text.index(f"  cell ({cell}) {{")
    end = text.index("\n  cell (", start + 1)
    m = re.compile(pattern, re.S).search(text, start, end)
    assert m, (cell, pattern)
    return text[:m.start(1)] + f"{value:.10g}" + text[m.end(1):]


@pytest.mark.parametrize("cell,entry,where,pattern", ONE_OFF, ids=[f"{c}:{e}" for c, e, _, _ in ONE_OFF])
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_one_value_of_one_cell_just_past_its_tolerance_is_the_one_miss(tmp_path, corner, cell, entry, where, pattern):
    """A copy of one corner's library with one value of one cell at 0.99 x its stated tolerance
    (STATED_TOL) from what the check measures, on either side, agrees; at 1.01 x on either side it
    is exactly one miss, naming that cell, entry and point, at that library's corner, while the
    other cell and every other entry of this one agree."""
    kind, tol = STATED_TOL[entry]
    two_cells = _two_cells(corner)
    meas = next(p.meas for p in two_cells if p.cell == cell and p.entry == entry and p.where.startswith(where))
    for side in (1, -1):
        for f, ok in ((0.99, True), (1.01, False)):
            lib = tmp_path / f"one_off_{side}_{f}.lib"
            lib.write_text(_one_value(corner, cell, pattern, meas * (1 + side * f * tol)))
            points, _, cond = libcheck.check(lib, TWO, 2, ROOT / "build" / "pex")
            bad = [p for p in points if not p.ok]
            assert LIBS[corner].name == f"ogris_{cond.corner}.lib" and len(points) == len(two_cells)
            if ok:
                assert not bad, [p.line() for p in bad]
            else:
                assert len(bad) == 1 and (bad[0].cell, bad[0].entry) == (cell, entry), [p.line() for p in bad]
                assert bad[0].where.startswith(where) and bad[0].diff() == pytest.approx(side * f * tol, rel=1e-6)


def test_level_and_max_capacitance_limits_just_inside_and_just_past():
    """libcheck.level_ok (a DC level or a held latch output within LEVEL_TOL x VDD of the model's 0
    or 1, the stated 0.1) and max_cap_ok (max_capacitance the one last load index, to CAP_INDEX_TOL,
    the stated 1e-9 pF), as literal figures 1 % of the tolerance inside and past, on each side:
    ±0.099 VDD passes, ±0.101 VDD fails; ±0.99e-9 pF passes, ±1.01e-9 pF fails; on the limit itself
    (<=) each passes: ±0.1 from 0, ±1e-9 pF from a last load of 0 pF (differences that are exact)."""
    for side in (1, -1):
        assert libcheck.level_ok(side * 0.1, 0) and libcheck.max_cap_ok(side * 1e-9, {0.0})
    for want in (0, 1):
        for side in (1, -1):
            assert libcheck.level_ok(want + side * 0.099, want)
            assert not libcheck.level_ok(want + side * 0.101, want)
        assert not libcheck.level_ok(None, want)
    c = 0.3
    for side in (1, -1):
        assert libcheck.max_cap_ok(c + side * 0.99e-9, {c})
        assert not libcheck.max_cap_ok(c + side * 1.01e-9, {c})
    assert not libcheck.max_cap_ok(None, {c}) and not libcheck.max_cap_ok(c, {c, 0.15}) and not libcheck.max_cap_ok(c, set())
