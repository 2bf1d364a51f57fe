"""`make block` (statement of work, Phase 2 and CI): the demonstrator placed, routed and signed off, and its checkers shown
to fail on planted faults (VDD1 shorted to VDD and one VDD1 pin left open, in copies of the routed
GDS by tests/faults/block_vdd1.py; a power-grid pad near a VDD1 bar). The sign-off verdict is run.signoff_problems, the one run.py's exit code comes from;
each of its limits has a case just inside and just past, on synthetic summaries and OpenSTA text
and, where the routed block makes it cheap, on the block itself."""
import copy
import inspect
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import hanging_tools, require
from faults import block_vdd1

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "block" / "run.py"
sys.path.insert(0, str(ROOT / "block"))
import run  # noqa: E402

from ogris import tech  # noqa: E402
from ogris.verify import rings  # noqa: E402
from ogris.cells import CELLS  # noqa: E402

TECH_LEF = (tech.pdk_root() / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef").read_text()
GRID_UM = float(re.search(r"^MANUFACTURINGGRID (\S+) ;", TECH_LEF, re.M).group(1))
VDD1_SPACE_UM = float(re.search(r"^set ::ogris_vdd1_space_um (\S+)$",
                                (ROOT / "block" / "platform" / "vdd1_check.tcl").read_text(), re.M).group(1))
UNIT = 1e-4             # the last digit OpenSTA prints of a slack, a borrow, a latency (-digits 4)
SKEW_MAX = run.block_spec()["clock_skew_max_ns"]
CHECKED = [(c, k) for c, v in run.SPEC["corner"].items() for k in v["checks"]]      # (corner, setup|hold)
LATCH_UNIT = 1e-6       # the last digit of get_property slack (LATCH_SETUP/LATCH_HOLD lines)
# the sign-off limits as stated (README, block sign-off and block timing), written out so that a
# limit moved in block/run.py fails the cases built from them: 0 DRC markers, 0 DRV violators of
# each kind, 0 latches borrowing, slack strictly above 0 ns, at least so many latches of each kind
# and 32 in all
CHAIN = {"ogris_cmos_lat_x1": 10, "ogris_st_lat_x1": 10, "ogris_nstvb_lat_x1": 10, "ogris_dice_lat_x1": 1}
DRV_KINDS = ("slew", "capacitance", "fanout")
# the stop of a whole `make block` run from the test (cells, flow, sign-off): only against a hang
BLOCK_STOP_S = run.FLOW_STOP_S + 3600


def _env():
    return dict(os.environ, FLOW_HOME=os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


@pytest.fixture(scope="module")
def block(built_library):
    for tool in ("openroad", "yosys", "sta", "klayout"):
        require(tool)
    ok, _, lines = built_library
    assert ok, "the library must build clean first:\n" + "\n".join(lines[-10:])
    p = subprocess.run([sys.executable, str(RUN)], capture_output=True, text=True, env=_env(), cwd=ROOT,
                       timeout=BLOCK_STOP_S)
    from ogris.build import BUILD
    out = BUILD / "block"
    return p, out


def _summary(out):
    return json.loads((out / "summary.json").read_text())


# a timing miss at a corner the spec signs off: (corner, setup|hold)
MISS = re.compile(r"^(\w+) (?:WNS|latch) (setup|hold) slack (-?[\d.]+) ns, not above ")
REPORT = ROOT / "reports" / "block-timing.md"


def _report_rows():
    """{"<block> <corner>": {column: cell}} of the committed report's sign-off table."""
    from ogris import goals
    (hs, header, rows), = [t for t in goals.tables(REPORT.read_text()) if "Sign-off timing" in t[0]]
    return {r[0]: dict(zip(header, r)) for r in rows}


def _num(cell):
    return float(cell.strip("()"))


def test_block_signs_off_but_for_the_listed_misses(block):
    """The block is judged by signoff_problems, and the run exits 0 only when it finds nothing. The
    one kind of problem allowed to stand is a timing miss at a corner the spec signs off, and only
    as a figure not yet met: its goal (block_demo_setup or _hold) is NOT MET in the goals list, and
    the committed report holds this run's figures. Any other problem (DRC, LVS, power grid, cells,
    clock trees, max slew/capacitance/fanout, skew, borrowing, the SDC/STA/RC against the spec)
    fails here."""
    from ogris import goals
    p, out = block
    s = _summary(out)
    assert s["line"] in p.stdout
    assert s["problems"] == run.signoff_problems(s, run.expect())
    assert p.returncode == (1 if s["problems"] else 0), p.stdout[-2000:] + p.stderr[-2000:]
    assert all(f"NOT SIGNED OFF: {q}" in p.stdout for q in s["problems"])
    assert [q for q in s["problems"] if not MISS.match(q)] == []
    verdicts = {v.goal.name: v for v in goals.evaluate(goals.load())}
    for q in s["problems"]:
        corner, kind, value = MISS.match(q).groups()
        v = verdicts[f"block_demo_{kind}"]
        assert not v.met and v.value <= float(value), (q, v.line())
    rows = _report_rows()
    for c in run.CORNERS:
        for k in ("setup_ns", "hold_ns", "latch_setup_ns", "latch_hold_ns"):
            col = {"setup_ns": "setup WNS [ns]", "hold_ns": "hold WNS [ns]", "latch_setup_ns": "latch setup [ns]",
                   "latch_hold_ns": "latch hold [ns]"}[k]
            assert _num(rows[f"ogris_demo {c}"][col]) == round(s["timing"][c][k], 4), (c, col)
    assert "latches setup/hold typ" in s["line"] and "insertion/skew typ" in s["line"] and "fast" in s["line"]


def test_block_sdc_sta_scripts_and_rc_are_the_spec(block, tmp_path):
    """What the flow and STA used is the spec: the SDC the flow ended with (write_sdc's 6_final.sdc),
    each corner's STA script and SPEF. Planted: one period and one derate changed in 6_final.sdc,
    the slow corner's script reading the typ SPEF, the spec pairing slow with the fast RC set:
    each fails."""
    import spec as blockspec
    p, out = block
    s = _summary(out)
    assert s["spec_problems"] == [] and "SDC/STA/RC as the spec" in s["line"]
    res = _res(out)
    ports = blockspec.verilog_ports(run.rtl().read_text(), "ogris_demo")
    final = (res / "6_final.sdc").read_text()
    assert blockspec.sdc_problems(final, run.SPEC, "ogris_demo", ports) == []
    bad = final.replace("-name clk -period 10.0000", "-name clk -period 10.0001")
    assert bad != final
    assert blockspec.sdc_problems(bad, run.SPEC, "ogris_demo", ports) == [
        "clock clk: port clk period 10.0001 waveform 0 4 ns; spec port clk period 10 waveform 0 4 ns"]
    bad = final.replace("set_timing_derate -early 0.9500", "set_timing_derate -early 0.9499")
    assert bad != final
    assert blockspec.sdc_problems(bad, run.SPEC, "ogris_demo", ports) == [
        "early cell derate 0.9499, spec 0.95", "early net derate 0.9499, spec 0.95"]
    spefs = {c: run.spef_path(res, c) for c in run.CORNERS}
    typ = spefs["typ"].read_text()
    for c in run.CORNERS:
        tcl = (out / "sta" / f"{c}.tcl").read_text()
        assert blockspec.script_problems(tcl, run.SPEC, c, run.liberties(c), spefs[c], run.sdc_path()) == []
        assert blockspec.rc_problems(run.SPEC, c, blockspec.rc_ratio(typ, spefs[c].read_text())) == []
    tcl = (out / "sta" / "slow.tcl").read_text().replace(str(spefs["slow"]), str(spefs["typ"]))
    assert len(blockspec.script_problems(tcl, run.SPEC, "slow", run.liberties("slow"), spefs["slow"], run.sdc_path())) == 1
    assert len(blockspec.rc_problems(run.SPEC, "slow", blockspec.rc_ratio(typ, typ))) == 2
    swapped = copy.deepcopy(run.SPEC)
    swapped["corner"]["slow"]["rc"] = run.SPEC["corner"]["fast"]["rc"]
    p = blockspec.rc_problems(swapped, "slow", blockspec.rc_ratio(typ, spefs["slow"].read_text()))
    assert len(p) == 2 and all("slow: SPEF" in q for q in p), p


def test_a_hanging_orfs_flow_is_stopped(tmp_path, monkeypatch):
    """The ORFS `make` has its stop (run.FLOW_STOP_S, made small here): a flow that hangs fails
    naming make and the stop; the stop run_flow takes by default is the stated 7200 s."""
    hanging_tools(tmp_path, monkeypatch, "make")
    monkeypatch.setattr(run, "OUT", tmp_path / "block")
    (tmp_path / "block").mkdir()
    with pytest.raises(RuntimeError, match=r"^ORFS flow \(log .*flow\.log\): make stopped after 1 s"):
        run.run_flow(str(tmp_path), dict(os.environ), [], timeout=1)
    assert inspect.signature(run.run_flow).parameters["timeout"].default == 7200


# --- signoff_problems on synthetic summaries: every value at or one unit inside its limit

WANT = run.expect()


ROWS = 23       # OGRIS rows of the synthetic summary: an end cap at each end of each


def _good():
    """A summary that signs off with every figure at its limit or one printed unit inside it: no DRC
    marker, CHAIN's latches with the CMOS latch topped up to 32 in all, slack 0.0001 ns (latch slack
    0.000001 ns), no latch borrowing, no DRV violator."""
    lat = dict(CHAIN)
    lat["ogris_cmos_lat_x1"] += max(0, 32 - sum(lat.values()))
    n = sum(lat.values())
    cells = {m: 1 for m in WANT["cells"]} | lat | {run.ENDCAP: 2 * ROWS}
    clock = {"insertion_min_ns": UNIT, "insertion_max_ns": UNIT + SKEW_MAX}
    clock["skew_ns"] = SKEW_MAX
    t = {"setup_ns": 0.0001, "hold_ns": 0.0001, "latches": n,
         "setup_path": "a[2] -> y[2]", "hold_path": "d -> lat[0].u/D",
         "latch_setup_ns": 0.000001, "latch_hold_ns": 0.000001,
         "latches_borrowing": 0, "drv": {k: 0 for k in DRV_KINDS},
         "clocks": {c: dict(clock) for c in run.CLOCKS}}
    nets = {c: {"sinks": 0} for c in run.CLOCKS}
    nets[run.CLOCKS[0]]["sinks"] = n
    return {"drc": {}, "lvs_match": True, "lvs_problems": [], "spec_problems": [], "ogris_rows": ROWS,
            "rings": {"figure": "0 open, 0 uncontacted, 0 out of reach", "problems": [], "nmos": 1, "pmos": 1},
            "power_grid": {n: "OK" for n in run.PG_NETS},
            "cells": cells, "cts": {"nets": nets, "buffers": {WANT["cts_buffers"][0]: 1}},
            "timing": {c: copy.deepcopy(t) for c in run.CORNERS}}


def _latches(s, lat):
    """s with these latch counts, the clock trees' sinks and the timed latches following them."""
    s["cells"].update(lat)
    n = sum(s["cells"].get(m, 0) for m in run.LATCHES)
    s["cts"]["nets"][run.CLOCKS[0]]["sinks"] = n
    for t in s["timing"].values():
        t["latches"] = n
    return s


def _past():
    """(id, change, a word of the one problem it must give): each limit one unit past (1 DRC marker,
    one latch of a kind under CHAIN, 31 latches, slack 0 and one printed unit under it, 1 DRV
    violator of a kind, 1 latch borrowing, ...)."""
    cases = [("drc", lambda s: s["drc"].update({"M1.b": 1}), "DRC"),
             ("lvs", lambda s: s.update(lvs_match=False), "LVS"),
             ("rings-open", lambda s: s["rings"].update(figure="1 open, 0 uncontacted, 0 out of reach",
                                                        problems=["NMOS Activ at (1, 2)-(3, 4) um is not inside a closed P+ ring"]), "rings"),
             ("rings-no-nmos", lambda s: s["rings"].update(nmos=0), "rings"),
             ("rings-no-pmos", lambda s: s["rings"].update(pmos=0), "rings")]
    cases += [(f"pg-{n}", lambda s, n=n: s["power_grid"].update({n: "FAIL"}), f"power grid {n}") for n in run.PG_NETS]
    cases += [(f"pg-{n}-missing", lambda s, n=n: s["power_grid"].pop(n), f"power grid {n}") for n in run.PG_NETS]
    for m, k in CHAIN.items():
        other = next(o for o in CHAIN if o != m)
        cases.append((f"{m}-{k - 1}", lambda s, m=m, k=k, o=other:
                      _latches(s, {m: k - 1, o: s["cells"][o] + s["cells"][m] - (k - 1)}), m))
    total = dict(CHAIN)
    total["ogris_cmos_lat_x1"] += 31 - sum(total.values())
    cases.append(("latches-total", lambda s: _latches(s, total), "31 latches"))
    cases += [(f"no-{m}", lambda s, m=m: s["cells"].pop(m), m) for m in WANT["cells"]]
    cases += [("no-fill", lambda s: s["cells"].pop("ogris_fill_1"), "fill"),
              ("endcaps-1", lambda s: s["cells"].update({run.ENDCAP: 2 * ROWS - 1}), "end caps"),
              ("endcaps+1", lambda s: s["cells"].update({run.ENDCAP: 2 * ROWS + 1}), "end caps"),
              ("no-endcap", lambda s: s["cells"].pop(run.ENDCAP), "end caps"),
              ("no-rows", lambda s: s.update(ogris_rows=0), "end caps"),
              ("kit-cell", lambda s: s["cells"].update({"sg13g2_inv_1": 1}), "sg13g2_inv_1"),
              ("cts-net", lambda s: s["cts"]["nets"].pop(run.CLOCKS[1]), "clock trees"),
              ("cts-sinks", lambda s: s["cts"]["nets"][run.CLOCKS[1]].update(sinks=1), "sinks"),
              ("cts-buffer", lambda s: s["cts"]["buffers"].update({"ogris_st_clkbuf_x8": 1}), "clock buffers"),
              ("cts-no-buffer", lambda s: s["cts"]["buffers"].clear(), "clock buffers")]
    cases.append(("spec", lambda s: s["spec_problems"].append("6_final.sdc: max fanout 17.0, spec 16"), "spec: 6_final.sdc"))
    for c in run.CORNERS:
        def at(s, c=c, **kv):
            s["timing"][c].update(kv)
        for k, what, unit in (("setup_ns", "WNS setup", UNIT), ("hold_ns", "WNS hold", UNIT),
                              ("latch_setup_ns", "latch setup", LATCH_UNIT),
                              ("latch_hold_ns", "latch hold", LATCH_UNIT)):
            if (c, k.replace("latch_", "")[:-3]) not in CHECKED:
                continue
            for v in (0.0, -unit):
                cases.append((f"{c}-{k}-{v:+.6f}", lambda s, at=at, k=k, v=v: at(s, **{k: v}), f"{c} {what} slack"))
        for kind in DRV_KINDS:
            cases.append((f"{c}-drv-{kind}", lambda s, c=c, kind=kind: s["timing"][c]["drv"].update({kind: 1}),
                          f"{c} 1 max {kind} violations"))
        cases += [(f"{c}-borrow", lambda s, at=at: at(s, latches_borrowing=1),
                   f"{c} 1 latches borrow"),
                  (f"{c}-timed+1", lambda s, c=c: s["timing"][c].update(latches=s["timing"][c]["latches"] + 1),
                   "latches timed"),
                  (f"{c}-timed-1", lambda s, c=c: s["timing"][c].update(latches=s["timing"][c]["latches"] - 1),
                   "latches timed"),
                  (f"{c}-not-timed", lambda s, c=c: s["timing"].pop(c), f"{c}: not timed"),
                  (f"{c}-clock-missing", lambda s, c=c: s["timing"][c]["clocks"].pop(run.CLOCKS[1]),
                   "latency of clocks")]
        for k, kv in (("insertion-0", {"insertion_min_ns": 0.0}),
                      ("insertion-min>max", {"insertion_min_ns": 2 * UNIT + SKEW_MAX}),
                      ("skew<0", {"skew_ns": -UNIT}),
                      ("skew>limit", {"skew_ns": round(SKEW_MAX + UNIT, 4)})):
            for clk in run.CLOCKS:        # each clock on its own, the other at its limits
                cases.append((f"{c}-{clk}-{k}", lambda s, c=c, kv=kv, clk=clk: s["timing"][c]["clocks"][clk].update(kv),
                              f"{c} clock {clk}:"))
    return cases


PAST = _past()
assert PAST


def test_expect_asks_for_every_cell():
    """The statement of work, CI: a block that uses every cell. The demonstrator's required cells
    (each placed at least once), its latches (counted) and the end cap (one per row end) are every
    cell of the registry, read here independently of run.cells_needed."""
    assert len(CELLS) >= 46 and sorted(WANT["cells"] + list(run.LATCHES) + [run.ENDCAP]) == sorted(CELLS)
    assert WANT["prefix"] == "ogris_" and WANT["cts_buffers"] and set(run.CHAIN_MIN) == set(run.LATCHES)


def test_signoff_passes_just_inside_every_limit():
    """_good() signs off; its latches are 32 in all and each kind but the topped-up CMOS latch at
    its CHAIN count; CHAIN and DRV_KINDS name the latch kinds and DRV kinds the sign-off judges."""
    assert set(CHAIN) == set(run.CHAIN_MIN) and set(DRV_KINDS) == set(run.DRV_KINDS)
    s = _good()
    assert run.signoff_problems(s, WANT) == []
    assert sum(s["cells"][m] for m in run.LATCHES) == 32
    assert all(s["cells"][m] == k for m, k in CHAIN.items() if m != "ogris_cmos_lat_x1")


@pytest.mark.parametrize("change,word", [c[1:] for c in PAST], ids=[c[0] for c in PAST])
def test_signoff_fails_just_past_each_limit(change, word):
    s = _good()
    change(s)
    problems = run.signoff_problems(s, WANT)
    assert len(problems) == 1 and word in problems[0], problems


def test_every_corner_signs_off_setup_and_hold():
    """The spec signs setup and hold off at typ, slow and fast (block/spec.toml; the goals
    block_demo_setup/_hold and block_hybrid_setup/_hold: every corner signed off; the judgement
    before the spec took both at typ and slow)."""
    assert sorted(CHECKED) == sorted((c, k) for c in run.CORNERS for k in ("setup", "hold"))


@pytest.mark.parametrize("corner,kind", CHECKED)
def test_a_check_the_spec_leaves_out_at_a_corner_is_reported_not_judged(monkeypatch, corner, kind):
    """signoff_problems follows the spec's checks: with one check taken out of one corner's list
    (a copy of the spec), a negative slack there is printed but no problem; in the spec as it is,
    the same slack is one problem per figure."""
    s = _good()
    s["timing"][corner].update({f"{kind}_ns": -1.0, f"latch_{kind}_ns": -1.0})
    assert len(run.signoff_problems(s, WANT)) == 2
    spec = copy.deepcopy(run.SPEC)
    spec["corner"][corner]["checks"].remove(kind)
    monkeypatch.setattr(run, "SPEC", spec)
    assert run.signoff_problems(s, WANT) == []
    assert f"({-1.0:.3f})" in run.timing_text(s["timing"])


def test_the_hybrid_block_is_judged_by_its_own_chain(monkeypatch):
    """The hybrid block (expect() with --hybrid): kit cells allowed, each of its three latch kinds
    at least once, its own CTS buffers."""
    monkeypatch.setattr(run, "HYBRID", True)
    hybrid = run.expect()
    s = _good()
    s["cells"] = {m: v for m, v in s["cells"].items() if m in run.LATCHES or m == run.ENDCAP}
    s["cells"] |= {"sg13g2_inv_1": 1, "sg13g2_fill_1": 1}
    s["cts"]["buffers"] = {hybrid["cts_buffers"][0]: 1}
    assert run.signoff_problems(s, hybrid) == []
    _latches(s, {"ogris_nstvb_lat_x1": 0,
                 "ogris_cmos_lat_x1": s["cells"]["ogris_cmos_lat_x1"] + s["cells"]["ogris_nstvb_lat_x1"]})
    assert run.signoff_problems(s, hybrid) == ["0 ogris_nstvb_lat_x1, at least 1 wanted"]
    s["cells"][run.ENDCAP] -= 1        # its OGRIS rows need their end caps too
    assert len(run.signoff_problems(s, hybrid)) == 2 and "end caps" in run.signoff_problems(s, hybrid)[-1]


# --- parse_sta on synthetic OpenSTA text, in the layout of the real log (block/run.py sta())

N = 32      # latches in _good()


LATENCY = ("0.1819", "0.1862", "0.0043")     # a clock's insertion min, max and skew as sta() prints them


def _sta_text(setup="0.0001", hold="0.0001", latch_setup="0.000001", latch_hold="0.000001", borrow=None,
              drv=(), drv_kind="slew", timing_violated=False, latency=None):
    """OpenSTA output as sta() prints it for N latches; borrow: {latch index: actual time borrow};
    latency: {clock: (insertion min, max, skew)}, LATENCY for the others."""
    paths = "".join(f"""Startpoint: lat[{i}].u (positive level-sensitive latch clocked by phi2)
Endpoint: lat[{i + 1}].u (positive level-sensitive latch clocked by clk)
Path Type: max

             4.0774   slack (MET)

Time Borrowing Information
----------------------------------------------
max time borrow                         4.0412
actual time borrow                      {(borrow or {}).get(i, "0.0000")}
----------------------------------------------

""" for i in range(N))
    clocks = "".join(f"""Clock {c}
rise -> rise
    min     max
 0.0000  0.0000 source latency
 {lo:>6}         network latency lat[8].u/GATE
         {hi:>6} network latency lat[30].u/GATE
---------------
 {lo:>6}  {hi:>6} latency
         {skew:>6} skew

""" for c in run.CLOCKS for lo, hi, skew in [(latency or {}).get(c, LATENCY)])
    viol = "            -0.0100   slack (VIOLATED)\n" if timing_violated else ""
    rows = "".join(f"{p:<39}0.05    0.29   -0.24 (VIOLATED)\n" for p in drv)
    sections = "".join(f"BEGIN_DRV_{k}\n" + (f"max {k}\n\nPin   Limit    Slew   Slack\n{rows}" if drv and k == drv_kind else "")
                       + f"END_DRV_{k}\n" for k in DRV_KINDS)
    return (f"SETUP {setup}\nHOLD {hold}\nPATH_SETUP a[2] y[2]\nPATH_HOLD d lat[0].u/D\nOUTPUT y[2] {setup}\n"
            f"LATCHES {N}\nLATCH_SETUP {N} {latch_setup} lat[0].u/D\n"
            f"LATCH_HOLD {N} {latch_hold} lat[1].u/D\nBEGIN_LATCH_PATHS\n{paths}END_LATCH_PATHS\n{viol}{clocks}{sections}")


def _judged(corner, text):
    """signoff_problems of _good() with that corner's timing parsed from the text."""
    s = _good()
    s["timing"][corner] = run.parse_sta(text, "synthetic")
    return run.signoff_problems(s, WANT)


@pytest.mark.parametrize("corner,check", CHECKED)
@pytest.mark.parametrize("latch,unit", [("", "0.0001"), ("latch_", "0.000001")])
def test_parse_sta_slack_at_the_printed_digit(corner, check, latch, unit):
    """Slack one printed digit above 0 passes; 0 and one digit below fail (strict), per corner and
    the checks the spec signs off there."""
    kind = latch + check
    assert _judged(corner, _sta_text(**{kind: unit})) == []
    zero = "0." + "0" * (len(unit) - 2)
    for v in (zero, "-" + unit):
        problems = _judged(corner, _sta_text(**{kind: v}))
        assert len(problems) == 1 and f"{corner} " in problems[0] and "slack" in problems[0], (v, problems)


@pytest.mark.parametrize("corner", list(run.CORNERS))
def test_parse_sta_borrow_at_the_printed_digit(corner):
    """actual time borrow 0.0000 is no borrowing; 0.0001 at one latch is one latch borrowing."""
    text = _sta_text(borrow={N - 1: "0.0000"})
    assert run.parse_sta(text, "synthetic")["latches_borrowing"] == 0 and _judged(corner, text) == []
    text = _sta_text(borrow={N - 1: "0.0001"})
    assert run.parse_sta(text, "synthetic")["latches_borrowing"] == 1
    assert _judged(corner, text) == [f"{corner} 1 latches borrow time, at most 0"]


@pytest.mark.parametrize("kind", DRV_KINDS)
@pytest.mark.parametrize("corner", list(run.CORNERS))
def test_parse_sta_counts_a_violated_max_slew_cap_or_fanout_line(corner, kind):
    """One (VIOLATED) row of report_check_types fails; none passes; a violated timing path outside
    the DRV sections is no DRV (the old count took every (VIOLATED) in the log)."""
    assert run.parse_sta(_sta_text(timing_violated=True), "synthetic")["drv"] == {k: 0 for k in DRV_KINDS}
    assert _judged(corner, _sta_text()) == []
    text = _sta_text(drv=("u1/A",), drv_kind=kind)
    assert run.parse_sta(text, "synthetic")["drv"] == {k: int(k == kind) for k in DRV_KINDS}
    assert _judged(corner, text) == [f"{corner} 1 max {kind} violations, at most 0"]


def _latency_cases():
    """(id, (insertion min, max, skew) as printed, passes): each term of a clock's verdict (0 < min,
    min <= max, 0 <= skew <= the spec's clock_skew_max_ns) on its limit or one printed digit inside
    it, and one printed digit past it on each side."""
    lim, past = f"{SKEW_MAX:.4f}", f"{SKEW_MAX + UNIT:.4f}"
    return [("skew-on-limit", ("0.1819", "0.1862", lim), True), ("skew-past-limit", ("0.1819", "0.1862", past), False),
            ("skew-zero", ("0.1862", "0.1862", "0.0000"), True),
            ("min-one-digit", ("0.0001", "0.0044", "0.0043"), True), ("min-zero", ("0.0000", "0.0043", "0.0043"), False),
            ("min-on-max", ("0.1862", "0.1862", "0.0043"), True), ("min-past-max", ("0.1863", "0.1862", "0.0043"), False),
            ("max-under-min", ("0.1819", "0.1818", "0.0043"), False)]


@pytest.mark.parametrize("case,latency,passes", _latency_cases(), ids=[c[0] for c in _latency_cases()])
@pytest.mark.parametrize("clock", run.CLOCKS)
@pytest.mark.parametrize("corner", list(run.CORNERS))
def test_one_clock_alone_past_its_skew_or_insertion_limit_is_named(corner, clock, case, latency, passes):
    """One clock's insertion delay or skew, in the OpenSTA text of one corner, on or one digit
    inside a limit passes; one digit past it is exactly one problem, naming that corner and that
    clock, while the other clock (and every other corner) passes."""
    problems = _judged(corner, _sta_text(latency={clock: latency}))
    if passes:
        assert problems == [], problems
    else:
        other = next(c for c in run.CLOCKS if c != clock)
        assert len(problems) == 1 and problems[0].startswith(f"{corner} clock {clock}: "), problems
        assert f"clock {other}" not in problems[0]


def test_a_negative_skew_or_latency_in_the_log_is_refused_naming_the_clock():
    """A latency line OpenSTA would not print (a negative skew or insertion) is no figure read as
    a pass: parse_sta fails naming the clock."""
    for clock in run.CLOCKS:
        for latency in (("0.1819", "0.1862", "-0.0001"), ("-0.0001", "0.1862", "0.0043")):
            with pytest.raises(run.BlockError, match=f"no latency/skew of clock {clock} "):
                run.parse_sta(_sta_text(latency={clock: latency}), "synthetic")


def test_parse_sta_refuses_a_log_without_its_sections():
    text = _sta_text()
    for cut in ("BEGIN_DRV_fanout", "END_LATCH_PATHS", "PATH_HOLD"):
        with pytest.raises(run.BlockError):
            run.parse_sta(text.replace(cut, ""), "synthetic")
    with pytest.raises(run.BlockError):
        run.parse_sta(text.replace(f"LATCH_SETUP {N}", f"LATCH_SETUP {N - 1}"), "synthetic")


def _summary_places(s):
    """Every figure check_summary asks of a summary: (where, getter of its container, key)."""
    out = [(k, lambda s: s, k) for k in run.SUMMARY]
    out += [(f"rings {k}", lambda s: s["rings"], k) for k in ("figure", "problems", "nmos", "pmos")]
    out += [(f"cts {k}", lambda s: s["cts"], k) for k in ("nets", "buffers")]
    out += [(f"cts nets {n} sinks", lambda s, n=n: s["cts"]["nets"][n], "sinks") for n in run.CLOCKS]
    for c in run.CORNERS:
        out += [(f"timing {c} {k}", lambda s, c=c: s["timing"][c], k) for k in run.TIMED]
        out += [(f"timing {c} drv {k}", lambda s, c=c: s["timing"][c]["drv"], k) for k in run.DRV_KINDS]
        out += [(f"timing {c} clock {n} {k}", lambda s, c=c, n=n: s["timing"][c]["clocks"][n], k)
                for n in run.CLOCKS for k in ("insertion_min_ns", "insertion_max_ns", "skew_ns")]
    return out


PLACES = _summary_places(None)


@pytest.mark.parametrize("where,get,key", PLACES, ids=[p[0] for p in PLACES])
def test_signoff_refuses_a_summary_without_a_figure(where, get, key):
    """Removed input: each figure signoff_problems reads taken out of a passing summary: one
    BlockError naming it (a KeyError before), never a pass."""
    s = _good()
    get(s).pop(key)
    with pytest.raises(run.BlockError, match=f"^summary: {re.escape(where)} is missing; "):
        run.signoff_problems(s, WANT)


@pytest.mark.parametrize("where,get,key", PLACES, ids=[p[0] for p in PLACES])
def test_signoff_refuses_a_garbled_summary_figure(where, get, key):
    """Garbled input: each figure replaced by a text (a text by a number), and each number by NaN (a NaN skew and a
    text 'false' for the LVS match passed before): one BlockError naming it."""
    v = get(_good())[key]
    for bad in ("x", float("nan")) if isinstance(v, (int, float)) else (3.0,) if isinstance(v, str) else ("x",):
        s = _good()
        get(s)[key] = bad
        with pytest.raises(run.BlockError, match=f"^summary: {re.escape(where)} is "):
            run.signoff_problems(s, WANT)
    s = _good()
    s["lvs_match"] = "false"
    with pytest.raises(run.BlockError, match="lvs_match is 'false'; true or false required"):
        run.signoff_problems(s, WANT)


def test_timing_report_refuses_a_garbled_or_partial_summary(tmp_path, monkeypatch):
    """The timing report reads both blocks' summary.json: missing, not JSON, or without a figure:
    one BlockError naming the file or the figure."""
    dirs = {top: tmp_path / top for top in run.BLOCKS}
    monkeypatch.setattr(run, "BLOCKS", {top: (what, dirs[top]) for top, (what, _) in run.BLOCKS.items()})
    for d in dirs.values():
        d.mkdir()
    top = next(iter(dirs))
    with pytest.raises(run.BlockError, match=f"no {re.escape(str(dirs[top] / 'summary.json'))}"):
        run.write_report(tmp_path / "r.md")
    for d in dirs.values():
        (d / "summary.json").write_text(json.dumps(_good())[:-40])
    with pytest.raises(run.BlockError, match="summary.json: not JSON"):
        run.write_report(tmp_path / "r.md")
    s = _good()
    s["timing"][next(iter(run.CORNERS))].pop("hold_ns")
    for d in dirs.values():
        (d / "summary.json").write_text(json.dumps(s))
    with pytest.raises(run.BlockError, match="hold_ns is missing"):
        run.write_report(tmp_path / "r.md")
    assert not (tmp_path / "r.md").exists()


@pytest.mark.parametrize("cut", ["SETUP", "HOLD", "LATCHES", "LATCH_SETUP", "LATCH_HOLD", "actual time borrow",
                                 "empty", "truncated"])
def test_parse_sta_refuses_a_log_without_a_figure(cut):
    """Removed input: each figure line of the OpenSTA log taken out (the SETUP/HOLD/LATCHES lines
    raised AttributeError; a missing borrow line counted as no borrowing), an empty log, the log
    cut in half: one BlockError naming the line."""
    text = _sta_text()
    if cut == "empty":
        text, word = "", "no 'SETUP' line"
    elif cut == "truncated":
        text, word = text[:len(text) // 2], "LATCH_PATHS"
    else:
        lines = text.splitlines(keepends=True)
        k = next(i for i, ln in enumerate(lines) if ln.startswith(cut + " "))
        text, word = "".join(lines[:k] + lines[k + 1:]), cut
    with pytest.raises(run.BlockError, match=f"OpenSTA: .*{word}.*synthetic"):
        run.parse_sta(text, "synthetic")


@pytest.mark.parametrize("line,bad,word", [("SETUP 0.0001", "SETUP x", "SETUP 'x'"), ("HOLD 0.0001", "HOLD nan", "HOLD 'nan'"),
                                           (f"LATCHES {N}", "LATCHES 3x", "LATCHES '3x'"),
                                           (f"LATCH_SETUP {N} 0.000001", f"LATCH_SETUP {N} slack", "LATCH_SETUP slack 'slack'"),
                                           (f"LATCH_HOLD {N}", "LATCH_HOLD n", "LATCH_HOLD count 'n'"),
                                           ("actual time borrow                      0.0000", "actual time borrow  0.00x0",
                                            "'actual time borrow' figures")])
def test_parse_sta_refuses_a_figure_that_is_not_a_number(line, bad, word):
    """Garbled input: a figure of the log that is not a number (a float() ValueError before, a
    borrow that did not read counted as none): one BlockError naming the line and the log."""
    text = _sta_text()
    assert line in text
    with pytest.raises(run.BlockError, match=f"OpenSTA: .*{re.escape(word)}.*synthetic"):
        run.parse_sta(text.replace(line, bad, 1), "synthetic")


def _spec_inputs(tmp_path, monkeypatch):
    """(res, spefs) of a block whose SDCs, STA scripts and SPEFs are the spec's (written here, no
    flow): the SDC written from the spec and a copy as 6_final.sdc, each corner's script as sta()
    writes it, SPEFs the test writes whose R and C are each corner's factors times typ's."""
    from test_19_block_spec import _spef
    monkeypatch.setattr(run, "OUT", tmp_path / "block")
    res = tmp_path / "res"
    res.mkdir()
    (res / "6_final.sdc").write_text(run.write_block_sdc().read_text())
    spefs = {}
    for c in run.CORNERS:
        rc = run.blockspec.rc_of(run.SPEC, c)[1]
        spefs[c] = run.spef_path(res, c)
        spefs[c].parent.mkdir(parents=True, exist_ok=True)
        spefs[c].write_text(_spef(rc["c_factor"], rc["r_factor"]))
        (run.OUT / "sta").mkdir(parents=True, exist_ok=True)
        (run.OUT / "sta" / f"{c}.tcl").write_text(run.sta_load(res, c))
    assert run.spec_problems(res, spefs) == []
    return res, spefs


def _spec_files(res, spefs):
    """{what the error names: path} of every file spec_problems reads."""
    files = {"SDC": run.sdc_path(), "SDC ": res / "6_final.sdc"}
    files |= {f"STA script {c}": run.OUT / "sta" / f"{c}.tcl" for c in run.CORNERS}
    files |= {("typ SPEF" if p == res / "6_final.spef" else f"SPEF {c}"): p for c, p in spefs.items()}
    return files


@pytest.mark.parametrize("how", ["missing", "empty"])
def test_spec_check_without_an_input_file_fails_naming_it(tmp_path, monkeypatch, how):
    """Removed input: the written SDC, the flow's 6_final.sdc, an STA script or a corner SPEF taken
    away, or left empty: one BlockError naming the file (FileNotFoundError, or an empty SPEF read
    as 'no units' at another corner, before)."""
    res, spefs = _spec_inputs(tmp_path, monkeypatch)
    for what, f in _spec_files(res, spefs).items():
        keep = f.read_text()
        f.unlink() if how == "missing" else f.write_text("\n")
        with pytest.raises(run.BlockError, match=f"^{re.escape(what.strip())}: .*{re.escape(f.name)}"):
            run.spec_problems(res, spefs)
        f.write_text(keep)
    assert run.spec_problems(res, spefs) == []


def test_spec_check_with_a_garbled_input_file_fails_naming_it(tmp_path, monkeypatch):
    """Garbled input: 6_final.sdc cut in the middle of a bracket, or with a period that is not a
    number; a corner SPEF cut in half (at a line's end, in a line), or with a resistance that is not a number: each a failure
    naming the file or its line, never a pass."""
    res, spefs = _spec_inputs(tmp_path, monkeypatch)
    sdc = res / "6_final.sdc"
    text = sdc.read_text()
    k = text.index("[get_ports")
    for bad, word in ((text[:k + 5], "unbalanced"), (re.sub(r"-period \S+", "-period ten", text, count=1), "not a number")):
        sdc.write_text(bad)
        with pytest.raises(run.blockspec.SpecError, match=word):
            run.spec_problems(res, spefs)
    sdc.write_text(text)
    slow = spefs["slow"]
    good = slow.read_text()
    half = "".join(good.splitlines(keepends=True)[:good.count("\n") // 2])
    for bad, word in ((half, "differ in extent"), (good[:len(good) // 2], "SPEF line"),
                      (good.replace("*RES\n1 ", "*RES\n1 x ", 1), "SPEF line")):
        slow.write_text(bad)
        p = run.spec_problems(res, spefs)
        assert len(p) == 1 and p[0].startswith("slow: ") and word in p[0] and slow.name in p[0], p
    slow.write_text(good)
    assert run.spec_problems(res, spefs) == []


# --- the routed block's own timing, planted at the limits

def _res(out):
    return out / "orfs" / "results" / "ihp-sg13g2" / "ogris_demo" / "base"


def _wns_full(res, corner, tmp_path):
    """WNS setup and hold (ns) at 9 digits, for shifting them onto the printed limit."""
    tcl = tmp_path / f"probe_{corner}.tcl"
    tcl.write_text(run.sta_load(res, corner) +
                   'puts "WNS [sta::format_time [sta::worst_slack_cmd max] 9] [sta::format_time [sta::worst_slack_cmd min] 9]"\n')
    p = subprocess.run([require("sta"), "-no_splash", "-exit", str(tcl)], capture_output=True, text=True, timeout=600)
    m = re.search(r"^WNS (\S+) (\S+)$", p.stdout, re.M)
    assert m, p.stdout[-1500:] + p.stderr[-1500:]
    return {"setup": float(m.group(1)), "hold": float(m.group(2))}


@pytest.mark.parametrize("corner,kind", CHECKED)
def test_block_wns_at_the_printed_limit(block, tmp_path, corner, kind):
    """The spec's clock uncertainty moved by the block's WNS less one printed unit leaves slack
    0.0001 (this corner signs off); moved by WNS plus one unit, -0.0001 (it does not): run.sta,
    parse_sta, signoff_problems, at each corner and check the spec signs off (a negative WNS, the
    NST-VB chain at slow, is moved up onto the limit the same way)."""
    p, out = block
    res = _res(out)
    w = _wns_full(res, corner, tmp_path)[kind]
    base = run.block_spec()[f"{kind}_uncertainty_ns"]
    got = {}
    for name, delta in (("inside", w - UNIT), ("past", w + UNIT)):
        s, problems = _timed_with(out, corner, f"set_clock_uncertainty -{kind} {base + delta:.9f} [all_clocks]",
                                  tmp_path / name)
        # this corner's problems of this kind (the NST-VB chain's setup miss at slow stays, whatever hold does)
        got[name] = (s["timing"][corner][f"{kind}_ns"],
                     [q for q in problems if q.startswith(f"{corner} ") and f" {kind} slack" in q])
    assert got["inside"] == (UNIT, []), got
    assert got["past"][0] == -UNIT and f"{corner} WNS {kind} slack {-UNIT} ns, not above 0.0 ns" in got["past"][1][0], got


def _timed_with(out, corner, extra, outdir):
    """(summary with the corner re-timed, its signoff problems): the routed block's SDC with the
    line `extra` appended, OpenSTA at that corner."""
    res = _res(out)
    outdir.mkdir(parents=True, exist_ok=True)
    sdc = outdir / "planted.sdc"
    sdc.write_text(run.sdc_path().read_text() + f"\n{extra}\n")
    s = _summary(out)
    s["timing"][corner] = run.sta(res, corner, sdc=sdc, outdir=outdir)
    return s, run.signoff_problems(s, run.expect())


def test_latch_timing_check_fails_when_the_first_latch_borrows(block, tmp_path):
    """Planted fault: the chain's input d launched on clk (the phase of the first latch) arrives
    while that latch is open; the parsed report shows borrowed time and a latch setup slack of 0,
    and signoff_problems rejects both."""
    p, out = block
    s, problems = _timed_with(out, "typ", "set_input_delay 1.0 -clock clk [get_ports d]", tmp_path)
    t = s["timing"]["typ"]
    assert t["latches_borrowing"] >= 1 and t["latch_setup_ns"] == 0, t
    assert "typ latch setup slack 0.0 ns, not above 0.0 ns" in problems
    assert f"typ {t['latches_borrowing']} latches borrow time, at most 0" in problems


def test_drv_check_counts_the_real_report(block, tmp_path):
    """Planted: a max capacitance no pin of the block meets; the violators of report_check_types
    are counted and the block does not sign off."""
    p, out = block
    s, problems = _timed_with(out, "slow", "set_max_capacitance 0.0001 [current_design]", tmp_path)
    t = s["timing"]["slow"]
    assert t["drv"]["capacitance"] >= 1, t
    assert f"slow {t['drv']['capacitance']} max capacitance violations, at most 0" in problems


@pytest.mark.parametrize("fault", block_vdd1.KINDS)
def test_block_lvs_catches_vdd1_fault(block, fault, tmp_path):
    """The block's sign-off LVS (run.run_lvs_deep, the reference netlist of the sign-off) on a copy
    of the routed GDS with the deliberate test bug `fault` planted at the first NST-VB cell."""
    p, out = block
    assert _summary(out)["lvs_match"]
    res = _res(out)
    inst, at = block_vdd1.site(res / "6_final.odb", tmp_path)
    gds = block_vdd1.plant(res / "6_final.gds", run.TOP, fault, at, tmp_path / f"{fault}.gds")
    r, _ = run.run_lvs_deep(gds, out / "signoff" / f"{run.TOP}.cdl", tmp_path / f"lvs_{fault}")
    print(f"block fault {fault} at {inst}: LVS {'match' if r.match else 'mismatch: ' + '; '.join(r.problems[:3])}")
    assert not r.match, f"{fault} at {inst}: the block's LVS matches the faulty copy"


def test_routed_block_without_one_end_cap_has_open_rings(block, tmp_path):
    """The ring check of the routed block reads its layout: 6_final.gds as routed has no open ring
    (the sign-off line). A copy without one end cap: the lowest row's end cap whose nearest logic
    cell is not an NST-VB cell (an NST-VB cell closes its neighbours' rings itself, so a cap beside
    one, or beside fill only, opens nothing): open rings, every one of them in that row. A copy
    without any end cap: more open rings."""
    import klayout.db as kdb
    p, out = block
    gds = _res(out) / "6_final.gds"
    assert run.ring_check(gds)["figure"] == "0 open, 0 uncontacted, 0 out of reach"

    def opened(edit, name):
        ly = kdb.Layout()
        ly.read(str(gds))
        band = edit(ly, ly.cell(run.TOP))
        f = tmp_path / f"{name}.gds"
        ly.write(str(f))
        r = rings.check_gds(f, framed=True)
        return [box for kind, box in r.markers if kind in rings.OPEN], band

    def one_cap(ly, top):
        """Deliberate test fault (on a copy of the routed GDS): one end cap deleted; the ring check
        must report open rings in its row. Returns that row's y span (dbu)."""
        rows = {}
        for i in top.each_inst():
            if i.cell.name.startswith("ogris_") and not run.is_fill(i.cell.name):
                rows.setdefault(i.bbox().bottom, []).append(i)
        for y in sorted(rows):
            seq = sorted(rows[y], key=lambda i: i.bbox().left)
            for cap, nxt in ((seq[0], seq[1]), (seq[-1], seq[-2])):
                if cap.cell.name == run.ENDCAP and nxt.cell.name != run.ENDCAP and "nstvb" not in nxt.cell.name:
                    band = (cap.bbox().bottom, cap.bbox().top)
                    cap.delete()
                    return band
        raise AssertionError("no row end beside a CMOS/ST/DICE cell")

    def every_cap(ly, top):
        """Deliberate test fault (on a copy of the routed GDS): every end cap deleted; the ring check
        must report more open rings than with one deleted."""
        n = sum(1 for i in top.each_inst() if i.cell.name == run.ENDCAP)
        assert n == 2 * _summary(out)["ogris_rows"]
        ly.delete_cell(ly.cell_by_name(run.ENDCAP))

    one, (y0, y1) = opened(one_cap, "no_endcap_one")
    every, _ = opened(every_cap, "no_endcap_every")
    assert one and all(y0 <= b.bottom and b.top <= y1 for b in one), (len(one), (y0, y1), one[:3])
    assert len(every) > len(one), (len(one), len(every))
    print(f"open rings: {len(one)} without one end cap, {len(every)} without any")


def _openroad(tcl, tmp_path):
    script = tmp_path / "t.tcl"
    script.write_text(tcl)
    p = subprocess.run([require("openroad"), "-no_splash", "-exit", str(script)], capture_output=True,
                       text=True, cwd=ROOT, timeout=600)
    return p.stdout + p.stderr


def test_power_grid_check_fails_on_open_vdd1_pin(block, tmp_path):
    p, out = block
    log = _openroad(f"""
read_db {_res(out) / '6_final.odb'}
set net [[ord::get_db_block] findNet VDD1]
set n 0
foreach w [$net getSWires] {{ foreach sb [$w getWires] {{
  if {{!$n && [$sb isVia] && [[$sb getTechVia] getName] eq "Via2_YX"}} {{ odb::dbSBox_destroy $sb; incr n }}
}} }}
puts "removed $n"
if {{[catch {{check_power_grid -net VDD1}} e]}} {{ puts "PG FAIL $e" }} else {{ puts "PG OK" }}
""", tmp_path)
    assert "removed 1" in log and "PG FAIL" in log and "Unconnected instance" in log, log[-1500:]


# --- the VDD1 guard (vdd1.tcl): VDD/VSS Metal2/Metal3 keeps VDD1_SPACE_UM from VDD1, strict

def test_vdd1_space_is_the_metal_space_rule():
    assert round(VDD1_SPACE_UM * 1000) == tech.RULES["M2_b"]
    assert f"WIDTH 0.00        {VDD1_SPACE_UM:.2f}" in TECH_LEF.split("LAYER Metal3")[1].split("END Metal3")[0]


def _guard(out, tmp_path, plant=""):
    """vdd1.tcl on the placed block, after an optional planted shape (Tcl using $b, the VDD1 bar
    of u_nstvb_inv_x1, $strap_top, the top of its row's strap, and [at um] in dbu)."""
    return _openroad(f"""
read_db {_res(out) / '3_place.odb'}
source {ROOT / 'block/platform/vdd1_check.tcl'}
set block [ord::get_db_block]
set dbu [$block getDefUnits]
proc at {{um}} {{ return [expr {{round($um * $::dbu)}}] }}
set inst [$block findInst u_nstvb_inv_x1]
set b [[$inst findITerm VDD1] getBBox]
set strap_top [expr {{[[$inst getBBox] yMin] + [at $::ogris_vdd1_strap_y_um] + [at $::ogris_vdd1_strap_w_um] / 2}}]
{plant}
if {{[catch {{source {ROOT / 'block/platform/vdd1.tcl'}}} e]}} {{ puts "GUARD: $e" }} else {{ puts "GUARD SILENT" }}
""", tmp_path)


def _gap(log):
    m = re.search(r"^VDD1: smallest gap (\S+) um", log, re.M)
    return float(m.group(1)) if m else None


def test_vdd1_guard_is_silent_on_the_block(block, tmp_path):
    p, out = block
    log = _guard(out, tmp_path)
    assert "GUARD SILENT" in log and "NST-VB pins with a Via2" in log, log[-1500:]
    assert _gap(log) >= VDD1_SPACE_UM, log[-1500:]


# a VDD Metal2 shape below the bar and one left of it, a VSS Metal3 shape above the row's strap,
# each {g} um away: (net, layer, x0, y0, x1, y1)
PLANTS = {
    "M2-below-bar": ("VDD", "Metal2", "[$b xMin]-[at 1.0]", "[$b yMin]-[at {g}]-[at 0.4]", "[$b xMax]+[at 1.0]", "[$b yMin]-[at {g}]"),
    "M2-left-of-bar": ("VDD", "Metal2", "[$b xMin]-[at {g}]-[at 0.2]", "[$b yMin]", "[$b xMin]-[at {g}]", "[$b yMax]"),
    "M3-above-strap": ("VSS", "Metal3", "[$b xMin]-[at 1.0]", "$strap_top+[at {g}]", "[$b xMax]+[at 1.0]", "$strap_top+[at {g}]+[at 0.4]"),
}


@pytest.mark.parametrize("where", list(PLANTS))
def test_vdd1_guard_at_the_space_and_one_grid_step_under(block, tmp_path, where):
    """A shape exactly VDD1_SPACE_UM away passes (the smallest gap printed is that space); one grid
    step nearer stops the flow."""
    p, out = block
    net, layer, *box = PLANTS[where]
    for g, stops in ((VDD1_SPACE_UM, False), (round(VDD1_SPACE_UM - GRID_UM, 3), True)):
        coords = " ".join(f"[expr {{{c.format(g=g)}}}]" for c in box)
        log = _guard(out, tmp_path, f"""
set w [odb::dbSWire_create [$block findNet {net}] ROUTED]
odb::dbSBox_create $w [[ord::get_db_tech] findLayer {layer}] {coords} STRIPE
""")
        if stops:
            assert f"GUARD: VDD1: {net} {layer}" in log and f" {g} um from VDD1" in log and "short risk" in log, log[-1500:]
        else:
            assert "GUARD SILENT" in log and _gap(log) == g, log[-1500:]


def _procs(calls, tmp_path):
    """Each call to a proc of vdd1_check.tcl, its result: openroad without a design."""
    log = _openroad(f"source {ROOT / 'block/platform/vdd1_check.tcl'}\n" + "".join(f'puts "R [{c}]"\n' for c in calls),
                    tmp_path)
    return re.findall(r"^R (-?\d+)$", log, re.M)


def _bar():
    """The VDD1 bar of an NST-VB cell (nm): x0 y0 x1 y1."""
    y0, y1 = CELLS["ogris_nstvb_inv_x1"].params["vdd1_y"]
    return tech.VDD1_M2_X - tech.VDD1_M2_W // 2, y0, tech.VDD1_M2_X + tech.VDD1_M2_W // 2, y1


def _tcl_box(x0, y0, x1, y1):
    return f"{{{x0} {y0} {x1} {y1}}}"


def test_vdd1_gap_on_each_side(tmp_path):
    """vdd1_gap, the guard's measure: a box VDD1_SPACE_UM away on any side is not under the space,
    one grid step nearer is; overlapping boxes are negative."""
    s, d = round(VDD1_SPACE_UM * 1000), round(GRID_UM * 1000)
    x0, y0, x1, y1 = bar = _bar()
    calls = []
    for g in (s, s - d):
        for box in ((x0 - 500, y0 - g - 400, x1 + 500, y0 - g), (x0 - 500, y1 + g, x1 + 500, y1 + g + 400),
                    (x0 - g - 200, y0, x0 - g, y1), (x1 + g, y0, x1 + g + 200, y1)):
            calls.append(f"vdd1_gap {_tcl_box(*box)} {_tcl_box(*bar)}")
    calls.append(f"vdd1_gap {_tcl_box(x0 + 10, y0 + 10, x0 + 100, y0 + 500)} {_tcl_box(*bar)}")
    assert _procs(calls, tmp_path) == [str(s)] * 4 + [str(s - d)] * 4 + ["-100"]


def _proc_errors(calls, tmp_path):
    """Each call to a proc of vdd1_check.tcl, its error message (or its result when it has none)."""
    log = _openroad(f"source {ROOT / 'block/platform/vdd1_check.tcl'}\n" + "".join(
        f'if {{[catch {{{c}}} e]}} {{ puts "E $e" }} else {{ puts "R $e" }}\n' for c in calls), tmp_path)
    return re.findall(r"^([ER] .*)$", log, re.M)


@pytest.mark.parametrize("proc", ["vdd1_gap", "vdd1_within"])
def test_vdd1_guard_refuses_a_box_without_a_corner(tmp_path, proc):
    """Removed input: a shape's or a bar's box with a coordinate missing, or empty (a gap from an
    empty coordinate, or a 'within' that read it as 0, before): the proc stops with one line naming
    the box, never a gap or a 1."""
    bar = _tcl_box(*_bar())
    calls = [f"{proc} {{100 200 300}} {bar}", f"{proc} {bar} {{100 200 300}}", f"{proc} {{}} {bar}"]
    got = _proc_errors(calls, tmp_path)
    assert got == ["E VDD1 guard: box {100 200 300} is not x0 y0 x1 y1"] * 2 + ["E VDD1 guard: box {} is not x0 y0 x1 y1"], got


@pytest.mark.parametrize("proc", ["vdd1_gap", "vdd1_within"])
def test_vdd1_guard_refuses_a_garbled_box(tmp_path, proc):
    """Garbled input: a coordinate that is a text, a fraction of a dbu, or corners swapped: one
    line naming the box and the value."""
    bar = _tcl_box(*_bar())
    calls = [f"{proc} {{100 2x0 300 400}} {bar}", f"{proc} {bar} {{100 200 300.5 400}}", f"{proc} {{300 200 100 400}} {bar}"]
    got = _proc_errors(calls, tmp_path)
    assert got == ["E VDD1 guard: box {100 2x0 300 400}: '2x0' is not a whole number of dbu",
                   "E VDD1 guard: box {100 200 300.5 400}: '300.5' is not a whole number of dbu",
                   "E VDD1 guard: box {300 200 100 400} has x0 > x1 or y0 > y1"], got
    assert _proc_errors([f"{proc} {{100 200 300 400}} {bar}"], tmp_path)[0][0] == "R"


def _tiny_block(tmp_path, stripes):
    """vdd1.tcl on a block made here (no flow): one ogris12t row holding ogris_nstvb_inv_x1, VDD
    and VSS special nets with these Metal2 stripes {net: (x0, y0, x1, y1) dbu}; the guard's line."""
    lef = tech.pdk_root() / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    add = "".join(f"""set w [odb::dbSWire_create [$block findNet {n}] ROUTED]
odb::dbSBox_create $w [$tech findLayer Metal2] {' '.join(map(str, box))} STRIPE
""" for n, box in stripes.items())
    log = _openroad(f"""read_lef {lef}
read_lef {ROOT / 'lib/lef/ogris_site.lef'}
read_lef {ROOT / 'lib/lef/ogris_nstvb_inv_x1.lef'}
set db [ord::get_db]
set tech [$db getTech]
set block [odb::dbBlock_create [odb::dbChip_create $db $tech] top]
$block setDefUnits [$tech getDbUnitsPerMicron]
$block setDieArea [odb::Rect x 0 0 40000 20000]
odb::dbRow_create $block row0 [[$db findLib ogris_site] findSite ogris12t] 10000 5040 R0 HORIZONTAL 20 480
set i [odb::dbInst_create $block [$db findMaster ogris_nstvb_inv_x1] u1]
$i setLocation 12000 5040
$i setPlacementStatus PLACED
foreach n {{VDD VSS}} {{ [odb::dbNet_create $block $n] setSpecial }}
{add}if {{[catch {{source {ROOT / 'block/platform/vdd1.tcl'}}} e]}} {{ puts "GUARD: $e" }} else {{ puts "GUARD SILENT" }}
""", tmp_path)
    return re.search(r"^GUARD.*$", log, re.M).group(0) if re.search(r"^GUARD.*$", log, re.M) else log[-1500:]


def test_vdd1_guard_without_power_shapes_fails(tmp_path):
    """Removed input: a block whose VDD and VSS nets hold no Metal2/Metal3 shape (the guard checked
    0 shapes and was silent before) stops the flow with one line; the same block with one VDD
    stripe 1 um below the bar passes."""
    assert _tiny_block(tmp_path, {}) == ("GUARD: VDD1: the guard found 2 VDD1 shapes and 0 VDD/VSS Metal2/Metal3 "
                                         "shapes to check: nothing to judge")
    assert _tiny_block(tmp_path, {"VDD": (10000, 3000, 20000, 4470)}) == "GUARD SILENT"


def test_vdd1_strap_via_within_the_bar(tmp_path):
    """vdd1_within (vdd1.tcl: the strap's Via2_YX Metal2 within the cell's VDD1 bar): the via's
    Metal2 edge on the bar's edge passes, one grid step beyond fails, on each of the four sides."""
    m = re.search(r"^Via\s+Via2_YX DEFAULT\n.*?LAYER Metal2 ;\n\s*RECT (\S+) (\S+) (\S+) (\S+) ;", TECH_LEF, re.S | re.M)
    v0, w0, v1, w1 = (round(float(v) * 1000) for v in m.groups())
    x0, y0, x1, y1 = bar = _bar()
    xc, yc, d = (x0 + x1) // 2, (y0 + y1) // 2, round(GRID_UM * 1000)
    calls = []
    for step in (0, d):
        for cx, cy in ((xc, y0 - w0 - step), (xc, y1 - w1 + step), (x0 - v0 - step, yc), (x1 - v1 + step, yc)):
            calls.append(f"vdd1_within {_tcl_box(cx + v0, cy + w0, cx + v1, cy + w1)} {_tcl_box(*bar)}")
    assert _procs(calls, tmp_path) == ["1"] * 4 + ["0"] * 4, calls


def test_vdd1_clear_of_rails_check_fails_on_a_planted_bar():
    """The layout's check that an NST-VB cell's VDD1 bar keeps clear of the rails' Metal2 (what
    makes the VDD1-VDD short impossible in a block) fails when the bar is drawn to the rail."""
    from ogris import tech
    from ogris.cells import CELLS
    from ogris.layout import generate
    from ogris.layout.nstvb import vdd1_clear_of_rails, vdd1_span_problems
    for name in ("ogris_nstvb_inv_x1", "ogris_nstvb_buf_x1"):
        cv = generate(name)
        y0, y1 = CELLS[name].params["vdd1_y"]
        assert vdd1_span_problems(y0, y1) == []
        assert vdd1_clear_of_rails(cv, y0, y1)
        cv.box("Metal2.drawing", tech.VDD1_M2_X - 100, y1, tech.VDD1_M2_X + 100, tech.ROW_H)
        assert not vdd1_clear_of_rails(cv, y0, y1)
