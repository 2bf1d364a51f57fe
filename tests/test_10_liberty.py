"""Liberty: the committed libraries equal the regenerated ones; OpenSTA reads them with no warning;
every table carries the slews and loads that were simulated; one point of every cell's arc (a
latch's D->Q and GATE->Q) at every corner re-simulates within liberty_read.RESIM_TOL (10 %) of
its four delay tables, and a value 1 % of that tolerance past it is caught; a halved delay and a
wrong load index are caught; the Qcrit attributes regenerate (latches: tt and ss are the charge
study report's, ff re-derived); the latch path, run on the kit's sg13g2_dlhq_1 on a 2x2 grid,
gives a library with its latch group and arcs that OpenSTA reads and times (its values checked
only in loose ranges: first D->Q rise delay 0.05-0.5 ns, first setup 0-0.3 ns); one cell's
characterization is the same at full precision whatever its pool worker ran before, with 2
workers and at two numpy SIMD levels."""
import json
import math
import os
import re
import statistics
import subprocess
import sys

import pytest

from conftest import import_graph, require

from ogris import cells
from ogris.build import ROOT
from ogris.sim import nldm, nldm_kit, nldm_latch, qcrit
from ogris.views import liberty, liberty_read

LIBS = {c: ROOT / "lib" / "liberty" / f"ogris_{liberty.LIB_NAME[c]}.lib" for c in liberty.LIB_CORNERS}
TIMED = [n for n in liberty.lib_cells() if liberty.characterizable(cells.CELLS[n])
         and cells.CELLS[n].function not in ("tiehi", "tielo")]
# every logic cell and latch of the registry is timed (a cell that drops out loses its table checks)
assert TIMED and sorted(TIMED) == sorted(n for n, c in cells.CELLS.items() if c.logic and c.function not in ("tiehi", "tielo")
                              or getattr(c, "sequential", ())), TIMED
JOBS = len(os.sched_getaffinity(0))


def _sta(tmp_path, script):
    tcl = tmp_path / "sta.tcl"
    tcl.write_text(script)
    p = subprocess.run([require("sta"), "-no_splash", "-exit", str(tcl)], capture_output=True, text=True, timeout=300)
    return p.stdout + p.stderr


def _chain(cell_names):
    """A Verilog module: every combinational cell in one chain from a to y; every latch with D on
    the chain's start, GATE on the clock port, Q on an output."""
    insts, prev, outs = [], "a", []
    for k, n in enumerate(cell_names):
        c = cells.CELLS[n]
        rl = liberty.roles(c)
        if rl:
            insts.append(f"  {n} u{k} (.{rl['data']}({prev}), .{rl['enable']}(clk), .{rl['output']}(q{k}));")
            outs.append(f"q{k}")
            continue
        i, o = c.pins[0][0], c.pins[1][0]
        insts.append(f"  {n} u{k} (.{i}({prev}), .{o}(n{k}));")
        prev = f"n{k}"
    ports = ["a", "clk", "y"] + outs
    return ("module chain (" + ", ".join(ports) + ");\n  input a, clk; output " + ", ".join(["y"] + outs) + ";\n"
            + "".join(f"  wire n{k};\n" for k in range(len(cell_names))) + "\n".join(insts)
            + f"\n  assign y = {prev};\nendmodule\n")


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_opensta_reads_library_without_warning(tmp_path, corner):
    text = LIBS[corner].read_text()
    for n in liberty.lib_cells():
        assert f"cell ({n})" in text, f"{n} missing from {LIBS[corner].name}: run `ogris lib`"
    v = tmp_path / "chain.v"
    v.write_text(_chain(TIMED))
    latches = [(k, n) for k, n in enumerate(TIMED) if liberty.roles(cells.CELLS[n])]
    assert latches and len(latches) < len(TIMED)
    # the chain ends at a latch's D (transparent while clk is high): at ss the 38 cells before it
    # take 10.9 ns, more than the 10 ns a 20 ns clock lets it borrow, so the clock is 40 ns
    out = _sta(tmp_path, f"read_liberty {LIBS[corner]}\nread_verilog {v}\nlink_design chain\n"
                         "create_clock -name clk -period 40 [get_ports clk]\n"
                         "set_input_delay 0 -clock clk [get_ports a]\n"
                         "set_output_delay 0 -clock clk [all_outputs]\nreport_checks -digits 4\n"
                         + "".join(f"report_checks -to u{k}/{liberty.roles(cells.CELLS[n])['data']} -digits 4\n"
                                   for k, n in latches))
    assert not re.search(r"warning|error", out, re.I), out
    assert out.count("slack (MET)") == 1 + len(latches), out
    for k, n in enumerate(TIMED):
        rl = liberty.roles(cells.CELLS[n])
        assert (f"u{k}/{rl['data']} ({n})" if rl else f"({n})") in out, n
    assert out.count("library setup time") >= len(latches), out


def _blocks(text):
    return {m.group(1): liberty_read.block(text, m.group(1)) for m in re.finditer(r"^  cell \((\w+)\)", text, re.M)}


def index_problems(text, corner):
    """Every delay/transition/power table is 7x7 over SLEWS_NS x the cell's own loads (its drive
    times LOADS_PF_X1: what `characterize` simulates), max_capacitance is the last load index,
    VDD1 is the corner's computed VDD1, fill and tap are dont_use / dont_touch. Problems, one line each."""
    bad = []
    blocks = _blocks(text)
    if sorted(blocks) != sorted(liberty.lib_cells()):
        bad.append(f"cells {sorted(blocks)}, the library's {sorted(liberty.lib_cells())}")
    for name, b in blocks.items():
        c = cells.CELLS[name]
        if c.function in ("fill", "tap"):
            bad += [f"{name}: no {a}" for a in ("is_physical_only : true", "dont_use : true", "dont_touch : true")
                    if a not in b]
            continue
        tabs = re.findall(r"(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power) "
                          r"\(\w+\) \{\s*index_1 \(\"([^\"]+)\"\) ;\s*index_2 \(\"([^\"]+)\"\) ;\s*values \(([^;]+)\) ;", b)
        if name in TIMED:
            m = re.search(r"max_capacitance : ([\d.e-]+)", b)
            if len(tabs) < 6 or not m or float(m.group(1)) != pytest.approx(liberty.loads(c)[-1]):
                bad.append(f"{name}: {len(tabs)} tables, max_capacitance {m and m.group(1)}")
        elif tabs:
            bad.append(f"{name}: {len(tabs)} tables, but not a timed cell")
        for key, i1, i2, vals in tabs:
            if [float(x) for x in i1.split(",")] != pytest.approx(list(liberty.SLEWS_NS)):
                bad.append(f"{name} {key}: slew index {i1}")
            if [float(x) for x in i2.split(",")] != pytest.approx(list(liberty.loads(c))):
                bad.append(f"{name} {key}: load index {i2}, simulated {liberty.loads(c)}")
            rows = re.findall(r'"([^"]+)"', vals)
            if not (len(rows) == 7 and all(len(r.split(",")) == 7 for r in rows)):
                bad.append(f"{name} {key}: not 7x7")
        if c.has_vdd1 and "pg_pin (VDD1)" not in b:
            bad.append(f"{name}: no VDD1 pg_pin")
    v1 = re.search(r"voltage_map \(VDD1, ([\d.]+)\)", text)
    if not v1 or float(v1.group(1)) != pytest.approx(liberty.vdd1_at(corner), abs=1e-3):
        bad.append(f"VDD1 voltage_map {v1 and v1.group(1)}, computed {liberty.vdd1_at(corner)}")
    return bad


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_tables_carry_the_simulated_index(corner):
    problems = index_problems(LIBS[corner].read_text(), corner)
    assert not problems, "\n".join(problems)


def test_one_arc_per_cell_resimulates_within_10_percent():
    """One point (slew index 3, load index 3) of the first arc of every timed cell (latches: D->Q
    and GATE->Q) at every corner, each of its four delay tables judged by resim_problems."""
    tasks = [(str(LIBS[c]), n, c, 3, 3) for c in sorted(LIBS) for n in TIMED]
    assert len(tasks) == len(LIBS) * len(TIMED) > 0
    res = qcrit.pool_map(liberty_read.resimulate, tasks, JOBS)
    keys = sorted(k for k, _, _ in liberty_read.RESIM_KEYS)
    err = {}
    for (_, n, c, _, _), (name, corner, pts) in zip(tasks, res, strict=True):
        assert (name, corner) == (n, c)
        rl = liberty.roles(cells.CELLS[name])
        arcs = {f"{rl['data']}->{rl['output']}", f"{rl['enable']}->{rl['output']}"} if rl else {None}
        assert len({a for a, _, _, _ in pts}) == len(arcs) and (not rl or {a for a, _, _, _ in pts} == arcs), pts
        for a in {a for a, _, _, _ in pts}:
            assert sorted(k for b, k, _, _ in pts if b == a) == keys, (name, a)
        err.setdefault(corner, []).extend(abs(t - s) / abs(s) for _, _, t, s in pts)
    problems = [p for name, corner, pts in res for p in liberty_read.resim_problems(name, corner, pts)]
    for c, e in sorted(err.items()):
        print(f"re-simulation {c}: {len(e)} values, median {statistics.median(e) * 100:.3f} %, "
              f"worst {max(e) * 100:.3f} %")
    assert sorted(err) == sorted(LIBS)
    assert not problems, "\n".join(problems)


# the four delay tables re-simulated (liberty_read.RESIM_KEYS), written out
RESIM_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@pytest.mark.parametrize("corner", sorted(LIBS))
@pytest.mark.parametrize("key", RESIM_TABLES)
def test_resimulation_tolerance_just_inside_and_just_past(corner, key):
    """resim_problems on a library value of each table and corner as the simulation, the table
    1 % of the stated RESIM_TOL (10 %) inside it, x(1 ± 0.099), passes and past it, x(1 ± 0.101),
    fails, above and below; on the limit (<=), 11 and 9 ns against 10 ns, it passes; the tables are
    the ones the code re-simulates."""
    assert {k for k, _, _ in liberty_read.RESIM_KEYS} == set(RESIM_TABLES)
    s = liberty_read.table(LIBS[corner].read_text(), "ogris_cmos_inv_x2", key)[3][3]
    for side in (1, -1):
        assert liberty_read.resim_problems("c", corner, [("A->Y", key, s * (1 + side * 0.099), s)]) == []
        bad = liberty_read.resim_problems("c", corner, [("A->Y", key, s * (1 + side * 0.101), s)])
        assert len(bad) == 1 and key in bad[0], bad
    assert liberty_read.resim_problems("c", corner, [("A->Y", key, 11.0, 10.0), ("A->Y", key, 9.0, 10.0)]) == []


def _with_value(text, name, key, value, si=3, li=3):
    """The library text with value [si][li] of table `key` of a cell's first arc replaced (full precision)."""
    m = re.compile(rf"{key} \(\w+\) \{{[^}}]*?values \(([^;]+)\) ;").search(text, text.index(f"cell ({name})"))
    rows = list(re.finditer(r'"([^"]+)"', m.group(1)))
    row = rows[si].group(1).split(", ")
    row[li] = repr(value)
    a, b = m.start(1) + rows[si].start(1), m.start(1) + rows[si].end(1)
    return text[:a] + ", ".join(row) + text[b:]


def test_one_value_just_past_the_resimulation_tolerance_is_caught(tmp_path):
    """Copies of the library whose cell_rise [3][3] of one cell is its re-simulated value times
    1.099 or 0.901 pass the real re-simulation check; times 1.101 or 0.899 fail it, naming the table."""
    name, text = "ogris_cmos_inv_x2", LIBS["tt"].read_text()
    (_, _, pts), = qcrit.pool_map(liberty_read.resimulate, [(str(LIBS["tt"]), name, "tt", 3, 3)], 1)
    (sim,) = [x for _, k, _, x in pts if k == "cell_rise"]
    got = {}
    for f in (1.099, 0.901, 1.101, 0.899):
        lib = tmp_path / f"x{f}.lib"
        lib.write_text(_with_value(text, name, "cell_rise", sim * f))
        assert liberty_read.table(lib.read_text(), name, "cell_rise")[3][3] == sim * f
        got[f] = liberty_read.recheck(lib, name, "tt")
    print(f"cell_rise [3][3] re-simulated {sim:.6g} ns:", got)
    assert got[1.099] == [] and got[0.901] == [], got
    for f in (1.101, 0.899):
        assert len(got[f]) == 1 and "cell_rise" in got[f][0], got


def _replace_in_block(text, name, old, new):
    s = text.index(f"cell ({name})")
    e = text.find("\n  cell (", s + 1)
    blk = text[s:e]
    assert old in blk
    return text[:s] + blk.replace(old, new, 1) + text[e:]


def test_halved_delay_is_caught(tmp_path):
    name = "ogris_cmos_inv_x2"
    text = LIBS["tt"].read_text()
    rows = liberty_read.table(text, name, "cell_rise")
    m = re.compile(r"(cell_rise \(\w+\) \{[^}]*?values \()([^;]+)(\) ;)").search(text, text.index(f"cell ({name})"))
    halved = [[v / 2 for v in r] for r in rows]
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:m.start(2)] + liberty._values(halved) + text[m.end(2):])
    assert liberty_read.recheck(LIBS["tt"], name, "tt") == []
    problems = liberty_read.recheck(bad, name, "tt")
    assert len(problems) == 1 and "cell_rise" in problems[0], problems


def test_wrong_load_index_is_caught(tmp_path):
    """The phase-1 defect: x4 tables labelled with the x1 loads. The index check and the
    re-simulation (which simulates at the loads the table states) both catch it."""
    name = "ogris_cmos_inv_x4"
    text = LIBS["tt"].read_text()
    x1 = liberty._idx(liberty.LOADS_PF_X1)
    x4 = liberty._idx(liberty.loads(cells.CELLS[name]))
    assert x1 != x4
    bad_text = _replace_in_block(text, name, f"index_2 ({x4})", f"index_2 ({x1})")
    bad = tmp_path / "bad.lib"
    bad.write_text(bad_text)
    assert liberty_read.recheck(bad, name, "tt"), "a wrong load index went unnoticed by the re-simulation"
    problems = index_problems(bad_text, "tt")
    assert problems and all(name in p and "load index" in p for p in problems), problems


def test_latch_from_roles_on_kit_dlhq(tmp_path):
    """The sequential path, written for cells described by roles, on the kit's sg13g2_dlhq_1 (its
    own SPICE netlist): a short grid, a library with the latch group, D->Q combinational and
    GATE->Q rising_edge arcs, setup/hold_falling and min_pulse_width; OpenSTA reads it with no
    warning and times a path through the latch with a setup check."""
    spec = nldm_kit.kit_spec("sg13g2_dlhq_1", tmp_path)
    (res,) = qcrit.pool_map(_dlhq, [(spec, )], 1)
    cell = cells.Cell("sg13g2_dlhq_1", "kit", "lat", 1, (("D", "in"), ("GATE", "in"), ("Q", "out"),
                                                         ("VDD", "inout"), ("VSS", "inout")))
    assert liberty.roles(cell) == {"data": "D", "enable": "GATE", "output": "Q"}
    lib = "\n".join(liberty.header("dlhq_check", "tt") + liberty.cell_text(cell, res, 30.84) + ["}", ""])
    for want in ('latch (IQ, IQN)', 'data_in : "D"', 'enable : "GATE"', "clock : true", "timing_type : setup_falling",
                 "timing_type : hold_falling", "timing_type : min_pulse_width", "timing_type : rising_edge",
                 "timing_sense : positive_unate"):
        assert want in lib, want
    # a transparent latch: D->Q about as slow as GATE->Q, positive setup at the fastest slews
    assert 0.05 < res["arcs"]["D->Q"]["delay_rise"][0][0] < 0.5
    assert 0.0 < res["setup"]["rise"][0][0] < 0.3
    p = tmp_path / "dlhq.lib"
    p.write_text(lib)
    v = tmp_path / "l.v"
    v.write_text("module l (d, clk, q);\n input d, clk; output q;\n sg13g2_dlhq_1 u (.D(d), .GATE(clk), .Q(q));\nendmodule\n")
    out = _sta(tmp_path, f"read_liberty {p}\nread_verilog {v}\nlink_design l\ncreate_clock -name clk -period 10 [get_ports clk]\n"
                         "set_input_delay 1 -clock clk [get_ports d]\nset_output_delay 0 -clock clk [get_ports q]\n"
                         "report_checks -path_delay max -to u/D -format full\n")
    assert not re.search(r"warning|error", out, re.I), out
    assert "library setup time" in out and "slack" in out, out


def _dlhq(arg):
    (spec,) = arg
    return liberty.characterize_spec(spec, "tt", (0.03, 0.32), (0.002, 0.02), (0.03, 0.32))


# CI regenerates every library whole (all cells, the three corners): 818 s under taskset -c 0,1 on a
# machine shared with other jobs, 593 s scheduled from the tasks' CPU times (reports/liberty-engine.md).
REGEN_CORNERS = liberty.LIB_CORNERS


def test_committed_libraries_equal_the_regenerated_ones(tmp_path):
    """The statement of work: the committed Liberty equals the regenerated one, all cells, byte for
    byte apart from the charge-study attributes (their worst-node bisections cost more than the
    tables; test_qcrit_attributes_regenerate re-derives them for two cells), at every corner."""
    assert REGEN_CORNERS
    paths = liberty.write(REGEN_CORNERS, tmp_path, JOBS, echo=lambda *a: None, with_qcrit=False)
    diffs = {p.name: liberty_read.differences(liberty_read.without_qcrit(LIBS[c].read_text()), p.read_text())
             for c, p in zip(REGEN_CORNERS, paths)}
    assert not any(diffs.values()), "\n".join(f"{k}: {len(d)} lines differ, e.g. {d[:4]}" for k, d in diffs.items() if d)


# full precision: one cell on a 2x2 grid, characterized in different workers and at two numpy SIMD levels
FULL = ("ogris_cmos_inv_x1", "tt")
BEFORE = ("ogris_st_inv_x1", "ss")        # what a worker simulates first (another cell and corner)
FULL_GRID = ((0.01, 0.16), (0.001, 0.01))
SIMD_OFF = "X86_V3"                       # numpy's AVX2/FMA3 dispatch group; X86_V2 loops without it
FULL_SCRIPT = ("import json, sys\nfrom numpy._core._multiarray_umath import __cpu_features__ as f\n"
               "sys.path.insert(0, sys.argv[1])\nimport test_10_liberty as t\n"
               f"print(json.dumps([f[{SIMD_OFF!r}], t._full(t.FULL)]))\n")


def _full(arg):
    """The characterization of (cell, corner) on FULL_GRID with no rounding to the library's digits
    (liberty.FORMAT "{!r}": float(repr(x)) == x), its timing fields left out."""
    name, corner = arg
    liberty.FORMAT = "{!r}"
    c = cells.CELLS[name]
    res = liberty.characterize_spec(liberty.spec_of(c), corner, *FULL_GRID,
                                    vdd1=liberty.vdd1_at(corner) if c.has_vdd1 else None)
    return {k: v for k, v in res.items() if k not in ("seconds", "cpu_seconds")}


def test_characterization_is_the_same_whatever_the_worker_did_before():
    """Every number of FULL's characterization, at full precision, is the same in a fresh pool worker,
    in one worker after it characterized BEFORE, with 2 workers at once (BEFORE and FULL twice each),
    and in a process whose numpy runs without the X86_V3 (AVX2/FMA3) loops. One value moved by one
    unit of the last place is a difference (the comparison is exact)."""
    from numpy._core._multiarray_umath import __cpu_features__
    (ref,) = qcrit.pool_map(_full, [FULL], 1)
    after = qcrit.pool_map(_full, [BEFORE, FULL], 1)[1]
    two = qcrit.pool_map(_full, [BEFORE, FULL, BEFORE, FULL], 2)[1::2]
    assert ref["arcs"] and ref["leakage"] and ref["cin"] and ref["sims"] > 0, ref
    assert after == ref and two == [ref, ref], (after, two)
    moved = {**ref, "cin": {p: [math.nextafter(v[0], 1.0), *v[1:]] for p, v in ref["cin"].items()}}
    assert moved != ref
    assert __cpu_features__[SIMD_OFF], f"this CPU has no {SIMD_OFF}: numpy runs one SIMD level here, so " \
                                       "nothing shows that the level changes no digit"
    p = subprocess.run([sys.executable, "-c", FULL_SCRIPT, str(ROOT / "tests")], capture_output=True, text=True,
                       timeout=600, cwd=ROOT, env=dict(os.environ, NPY_DISABLE_CPU_FEATURES=SIMD_OFF))
    assert p.returncode == 0, p.stderr[-2000:]
    simd, low = json.loads(p.stdout.splitlines()[-1])
    assert simd is False, f"NPY_DISABLE_CPU_FEATURES={SIMD_OFF} left {SIMD_OFF} on"
    assert low == json.loads(json.dumps(ref)), "numpy without X86_V3 changed a number"


def _qcrit(arg):
    return liberty.qcrit_attr(*arg, cache=False)


# the cells whose Qcrit and LET attributes CI re-derives at every corner (README's statement-of-work
# table counts them against the cells that carry the attributes: goal liberty_qcrit_regenerated)
QCRIT_REGENERATED = ("ogris_cmos_inv_x1", "ogris_nstvb_inv_x1")


@pytest.mark.parametrize("name", QCRIT_REGENERATED)
def test_qcrit_attributes_regenerate(name):
    """Worst-node Qcrit and LET threshold of a cell, re-derived at every corner, equal the library's."""
    res = qcrit.pool_map(_qcrit, [(name, c) for c in sorted(LIBS)], JOBS)
    for c, q in zip(sorted(LIBS), res, strict=True):
        b = liberty_read.block(LIBS[c].read_text(), name)
        assert q is not None, (name, c)
        assert f"ogris_qcrit_fc : {q['q']:g} ;" in b and f"ogris_let_th_mev_cm2_mg : {q['let']:g} ;" in b, (c, q, b[:400])
        assert liberty.let_consistent(q["q"], q["let"]), q


def test_let_rounding_bound_just_inside_and_just_past():
    """let_consistent: the bound is what rounding Qcrit and LET_th can make of one charge, at the
    stated digits (Qcrit to 0.01 fC, LET_th to 0.001): LET_th(0.005 fC) + 0.0005; 1 % of it inside
    passes and 1 % past fails, above and below, at a small and a large Qcrit."""
    bound = qcrit.let_threshold(0.005) + 0.0005
    for q in (4.37, 109.91):
        let = qcrit.let_threshold(q)
        for side in (1, -1):
            assert liberty.let_consistent(q, let + side * 0.99 * bound)
            assert not liberty.let_consistent(q, let + side * 1.01 * bound)


def test_max_capacitance_is_the_largest_load_in_both_orders():
    """max_capacitance is the largest load a pin's tables hold, whichever order the loads are given in."""
    ld = liberty.loads(cells.CELLS["ogris_cmos_inv_x2"])
    assert ld == tuple(sorted(ld)) and len(set(ld)) == len(ld) > 2
    for x in (ld, ld[::-1]):
        assert liberty.max_capacitance(x) == ld[-1] == 2 * liberty.LOADS_PF_X1[-1], x


def _worst_node_rows(rep):
    """{latch: (tt q, node, state, ss q, node, state)} from the worst-node table of reports/qcrit-lat.md."""
    start = rep.index("## Worst node per latch\n")
    sec = rep[start:rep.index("\n## ", start + 1)]
    rows = re.findall(r"^\| (\w+) \| \*\*([\d.]+) fC\*\* \((\w+), (Q=\d)\) \| \*\*([\d.]+) fC\*\* \((\w+), (Q=\d)\) \|",
                      sec, re.M)
    return {r[0]: (float(r[1]), r[2], r[3], float(r[4]), r[5], r[6]) for r in rows}




LATCHES = [n for n in liberty.lib_cells() if liberty.roles(cells.CELLS[n])]


def test_latch_qcrit_attributes_match_the_charge_study_report():
    """Every latch carries the worst-node Qcrit, its node and LET threshold; at tt and ss they are
    the figures of reports/qcrit-lat.md (the same charge study, run by bench/latch_report.py), which
    must have a worst-node row for every latch of the library (a latch without one fails)."""
    rows = _worst_node_rows((ROOT / "reports" / "qcrit-lat.md").read_text())
    assert LATCHES
    missing = [n for n in LATCHES if n not in rows]
    assert not missing, f"reports/qcrit-lat.md has no worst-node row for {missing} (bench/latch_report.py CELLS_LAT)"
    for n in LATCHES:
        for c in sorted(LIBS):
            a = liberty_read.qcrit_attrs(LIBS[c].read_text(), n)
            assert a, f"{n} {c}: no Qcrit attributes"
            assert liberty.let_consistent(a[0], a[3]), (n, c, a)
            if c in ("tt", "ss"):
                k = 0 if c == "tt" else 3
                assert a[:3] == rows[n][k:k + 3], (n, c)


def _stated_node(arg):
    """The charge study of one latch at one corner, on the node the library states only (both
    stored states): [Result]."""
    name, corner, node = arg
    (task,), nl, _ = qcrit.strikes(cells.CELLS[name], corner, [node])
    return [qcrit.to_result(name, corner, node, nl.nets[node], r) for r in qcrit.solve(task)]


def test_latch_qcrit_attributes_regenerate_at_ff():
    """At ff, which the report does not cover, each latch's stated node is struck again (the
    study's bench, both stored states): its Qcrit in the stated state equals the library's value
    to the stated digits, and the other state of that node holds more charge. (The whole study at
    ff, every node, costs 4 CPU-minutes; the worst node's identity is checked at tt and ss
    against reports/qcrit-lat.md above.)"""
    assert LATCHES
    text = LIBS["ff"].read_text()
    stated = {n: liberty_read.qcrit_attrs(text, n) for n in LATCHES}
    assert all(stated.values()), stated
    res = qcrit.pool_map(_stated_node, [(n, "ff", stated[n][1]) for n in LATCHES], JOBS)
    for n, rs in zip(LATCHES, res, strict=True):
        q, node, state, let = stated[n]
        (r,) = [x for x in rs if x.state == state]
        assert r.status == "ok" and round(r.q, liberty.QCRIT_DIGITS) == q, (n, r.q, q)
        assert round(qcrit.let_threshold(r.q), liberty.LET_DIGITS) == let, (n, r.q, let)
        others = [x for x in rs if x.state != state and x.status == "ok"]
        assert all(x.q >= r.q for x in others), (n, [(x.state, x.q) for x in others])


# ---------------------------------------------------------------- removed and garbled library input
def _cut_block(text, name, old, new):
    """The library text with `old` (a regex, first match inside a cell's block) replaced by `new`."""
    s = text.index(f"cell ({name})")
    e = text.find("\n  cell (", s + 1)
    blk, n = re.subn(old, new, text[s:e], count=1, flags=re.S)
    assert n == 1, old
    return text[:s] + blk + text[e:]


RESIM_REMOVED = [("cell", r"^cell \(ogris_cmos_inv_x2\)", "cell (ogris_cmos_inv_x2_gone)", "no cell (ogris_cmos_inv_x2)"),
                 ("cell_fall-values", r"(cell_fall \(\w+\) \{[^}]*?)values \([^;]+\) ;", r"\1", "cell_fall related to A: no values"),
                 ("rise_transition", r"rise_transition \(", "rise_transitionx (", "no rise_transition table"),
                 ("index_2", r'(cell_rise \(\w+\) \{[^}]*?)index_2 \("[^"]*"\) ;', r"\1", "no index_2"),
                 ("last-row", r'(cell_rise \(\w+\) \{[^}]*?values \(.*?), \\\n\s*"[^"]*"\) ;', r"\1) ;", "6 x 7 values for its 7 x 7 index")]


@pytest.mark.parametrize("what,old,new,word", RESIM_REMOVED, ids=[r[0] for r in RESIM_REMOVED])
def test_resimulation_without_its_table_fails_naming_it(tmp_path, what, old, new, word):
    """Removed input: the cell's block, one of its four delay tables' values, a table, its load
    index, the table's last row: one ValueError naming it, raised before any simulation (an
    AttributeError or an IndexError before)."""
    lib = tmp_path / "cut.lib"
    lib.write_text(_cut_block(LIBS["tt"].read_text(), "ogris_cmos_inv_x2", old, new))
    with pytest.raises(ValueError, match=re.escape(word)):
        liberty_read.resimulate((str(lib), "ogris_cmos_inv_x2", "tt", 3, 3))
    with pytest.raises(ValueError, match="no re-simulated points"):
        liberty_read.resim_problems("ogris_cmos_inv_x2", "tt", [])


RESIM_GARBLED = [("value", r'(cell_rise \(\w+\) \{[^}]*?values \(")([\d.]+)', r"\g<1>0.0x1", "cell_rise related to A values"),
                 ("nan", r'(fall_transition \(\w+\) \{[^}]*?values \(")([\d.]+)', r"\g<1>nan", "fall_transition related to A values"),
                 ("index", r'(cell_rise \(\w+\) \{[^}]*?index_1 \(")([\d.]+)', r"\g<1>fast", "cell_rise related to A index_1")]


@pytest.mark.parametrize("what,old,new,word", RESIM_GARBLED, ids=[r[0] for r in RESIM_GARBLED])
def test_resimulation_with_a_table_value_not_a_number_fails_naming_it(tmp_path, what, old, new, word):
    """Garbled input: a table value or an index entry that is not a number (a float() ValueError
    naming no table, or a NaN that passed the 10 % check, before): one ValueError naming the table."""
    lib = tmp_path / "garbled.lib"
    lib.write_text(_cut_block(LIBS["tt"].read_text(), "ogris_cmos_inv_x2", old, new))
    with pytest.raises(ValueError, match=f"ogris_cmos_inv_x2 {re.escape(word)}"):
        liberty_read.resimulate((str(lib), "ogris_cmos_inv_x2", "tt", 3, 3))
    for pts in ([("A->Y", "cell_rise", float("nan"), 0.05)], [("A->Y", "cell_rise", 0.05, "0.05")]):
        with pytest.raises(ValueError, match="A->Y cell_rise"):
            liberty_read.resim_problems("c", "tt", pts)


def test_byte_equality_without_the_committed_library_fails_naming_it(tmp_path):
    """Removed input: the committed library missing, or emptied: ValueError naming it (the
    --check of main read a missing file before testing that it exists)."""
    text = LIBS["tt"].read_text()
    for ref, word in ((tmp_path / "ogris_typ_1p20V_25C.lib", "missing"), (tmp_path / "empty.lib", "empty")):
        if word == "empty":
            ref.write_text("\n")
        with pytest.raises(ValueError, match=f"committed library {re.escape(str(ref))}: {word}"):
            liberty_read.committed_differences(ref, text)
    assert liberty_read.committed_differences(LIBS["tt"], text) == []


def test_a_truncated_or_garbled_committed_library_is_a_difference():
    """Garbled input: the committed library cut in half, one line replaced by an unparsable one, or
    its charge-study attributes removed: differences, never equal."""
    text = LIBS["tt"].read_text()
    k = text.index("cell_rise")
    for bad in (text[:len(text) // 2], text[:k] + "@@ garbled @@" + text[k + 9:], liberty_read.without_qcrit(text)):
        assert liberty_read.differences(bad, text) and liberty_read.differences(text, bad)


def test_qcrit_attributes_removed_fail_naming_them():
    """Removed input: each charge-study attribute line of a cell taken out: ValueError naming the
    cell and the attribute (the reader gave None, and let_consistent a TypeError, before)."""
    text, name = LIBS["tt"].read_text(), "ogris_cmos_inv_x1"
    assert liberty_read.qcrit_attrs(text, name)
    for attr in ("ogris_qcrit_fc", "ogris_qcrit_node", "ogris_let_th_mev_cm2_mg"):
        with pytest.raises(ValueError, match=f"{name}: no readable '{attr}'"):
            liberty_read.qcrit_attrs(_cut_block(text, name, rf"\n\s*{attr} : [^\n]*", ""), name)


@pytest.mark.parametrize("attr,old,new", [("ogris_qcrit_fc", r"(ogris_qcrit_fc : )[\d.]+", r"\g<1>4.3x"),
                                          ("ogris_let_th_mev_cm2_mg", r"(ogris_let_th_mev_cm2_mg : )[\d.]+", r"\g<1>nan"),
                                          ("ogris_qcrit_node", r'(ogris_qcrit_node : )"(\w+) ', r'\g<1>"\2-')])
def test_qcrit_attributes_garbled_fail_naming_them(attr, old, new):
    """Garbled input: a Qcrit or LET that is not a number, a node without its state: ValueError
    naming the attribute; a NaN never agrees in let_consistent."""
    text, name = LIBS["tt"].read_text(), "ogris_cmos_inv_x1"
    with pytest.raises(ValueError, match=f"{name}.*{attr}"):
        liberty_read.qcrit_attrs(_cut_block(text, name, old, new), name)
    assert not liberty.let_consistent(float("nan"), 0.4) and not liberty.let_consistent(4.37, float("nan"))


def test_planted_change_in_a_library_is_a_difference():
    """The byte-for-byte comparison: one digit changed in a committed table is reported."""
    text = LIBS["tt"].read_text()
    k = text.index("values (", text.index("cell_rise")) + len('values ("')
    bad = text[:k] + ("1" if text[k] != "1" else "2") + text[k + 1:]
    assert liberty_read.differences(text, text) == []
    assert len(liberty_read.differences(text, bad)) == 2


def test_merged_fingers_keep_every_device(tmp_path):
    """nldm.merged joins identical parallel fingers (drain/source swapped too) and nothing else: the
    m values add up to the devices of the netlist; a finger with another width stays on its own."""
    net = tmp_path / "c.spice"
    net.write_text(".subckt c A Y VDD VSS\n"
                   "Xd1 Y A VSS VSS sg13_lv_nmos w=3e-07 l=1.3e-07 as=5.7e-14 ad=1.02e-13 ps=6.8e-07 pd=1.28e-06\n"
                   "Xd2 VSS A Y VSS sg13_lv_nmos w=3e-07 l=1.3e-07 as=1.02e-13 ad=5.7e-14 ps=1.28e-06 pd=6.8e-07\n"
                   "Xd3 Y A VSS VSS sg13_lv_nmos w=3e-07 l=1.3e-07 as=5.7e-14 ad=1.02e-13 ps=6.8e-07 pd=1.28e-06\n"
                   "Xd4 Y A VSS VSS sg13_lv_nmos w=4e-07 l=1.3e-07 as=5.7e-14 ad=1.02e-13 ps=6.8e-07 pd=1.28e-06\n"
                   "Xd5 Y A VDD VDD sg13_lv_pmos w=3e-07 l=1.3e-07 as=5.7e-14 ad=1.02e-13 ps=6.8e-07 pd=1.28e-06\n"
                   "C1 Y VSS 1f\n.ends\n")
    devs = [l for l in nldm.merged(net) if l.startswith("X")]
    ms = sorted(int(l.rsplit("m=", 1)[1]) for l in devs)
    assert ms == [1, 1, 3] and "C1 Y VSS 1f" in nldm.merged(net)
    for n in ("ogris_nstvb_buf_x8", "ogris_st_lat_x1"):
        p = liberty.spec_of(cells.CELLS[n]).netlist
        raw = [l for l in open(p).read().splitlines() if l.startswith("X")]
        assert raw, p
        assert sum(int(l.rsplit("m=", 1)[1]) for l in nldm.merged(p) if l.startswith("X")) == len(raw)


def test_threshold_search_finds_the_boundary():
    """The constraint search (walk from a guess, bisection to BISECT_PS) on a known boundary, from
    guesses on both sides and far away; both=True brackets it; a boundary outside the range fails."""
    for edge in (-123.4e-12, 0.0, 2.5e-9):
        for guess in (edge - 1e-9, edge - 3e-12, edge, edge + 40e-12, 1e-9):
            lo, hi = nldm_latch.threshold(lambda x: x >= edge, guess, -6e-9, 6e-9, "t", both=True)
            assert lo < edge <= hi and hi - lo <= nldm.BISECT_PS * 1e-12 + 1e-18, (edge, guess, lo, hi)
    with pytest.raises(RuntimeError):
        nldm_latch.threshold(lambda x: x >= 7e-9, 0.0, -6e-9, 6e-9, "t")


def test_cache_key_holds_every_engine_module(monkeypatch):
    """The characterization's cache key (liberty.char_key) holds ogris.provenance's stamp of
    liberty.py: the source of every module it reaches by its imports, the engine's nldm* among them,
    so that an edit in any of them recomputes the tables."""
    from ogris import provenance
    g = import_graph()
    mods = g.modules()
    edges = g.edges(mods)
    seen, todo = set(), ["ogris.views.liberty"]
    while todo:
        m = todo.pop()
        if m not in seen:
            seen.add(m)
            todo += edges[m]
    engine = sorted(m for m in seen if m.startswith("ogris.sim.nldm"))
    assert engine == ["ogris.sim.nldm", "ogris.sim.nldm_comb", "ogris.sim.nldm_latch"]
    assert set(provenance.closure("ogris.views.liberty")) == seen | {"ogris"}
    base = liberty.char_key("netlist", "tt", (1, 2), None)
    src = provenance.source
    for m in engine + ["ogris.views.liberty"]:
        provenance.clear()
        monkeypatch.setattr(provenance, "source", lambda x, m=m: src(x) + ("\n# edited" if x == m else ""))
        assert liberty.char_key("netlist", "tt", (1, 2), None) != base, m
    monkeypatch.setattr(provenance, "source", src)
    provenance.clear()
    assert liberty.char_key("netlist", "tt", (1, 2), None) == base


def test_cache_keys_ignore_the_netlist_comments(tmp_path):
    """The cache keys hash an extracted netlist without its comment lines (they hold the GDS path of
    the checkout): the same netlist from another checkout gives the same key, a changed device not."""
    body = ".subckt c A Y VDD VSS\nXd1 Y A VSS VSS sg13_lv_nmos w=3e-07 l=1.3e-07\n.ends\n"
    a, b, c = (tmp_path / f"{k}.spice" for k in "abc")
    a.write_text("* c: kpex 2.5D (coupling C) from /work/one/build/gds/c.gds\n" + body)
    b.write_text("* c: kpex 2.5D (coupling C) from /work/two/build/gds/c.gds\n" + body)
    c.write_text("* c: kpex 2.5D (coupling C) from /work/one/build/gds/c.gds\n" + body.replace("w=3e-07", "w=4e-07"))
    assert liberty._netlist_for_key(a) == liberty._netlist_for_key(b) != liberty._netlist_for_key(c)
