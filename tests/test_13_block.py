"""`make block` (issue 14): the demonstrator placed, routed and signed off, and its checkers shown
to fail on planted faults (VDD1 shorted to VDD, one VDD1 pin left open, a power-grid pad near a
VDD1 bar)."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import require

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "block" / "run.py"


def _env():
    return dict(os.environ, FLOW_HOME=os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


@pytest.fixture(scope="module")
def block(built_library):
    for tool in ("openroad", "yosys", "sta", "klayout"):
        require(tool)
    ok, _, lines = built_library
    assert ok, "the library must build clean first:\n" + "\n".join(lines[-10:])
    p = subprocess.run([sys.executable, str(RUN)], capture_output=True, text=True, env=_env(), cwd=ROOT)
    from ogris.build import BUILD
    out = BUILD / "block"
    return p, out


def test_block_signs_off(block):
    p, out = block
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    s = json.loads((out / "summary.json").read_text())
    assert s["line"] in p.stdout
    assert s["drc"] == {}, f"kit DRC markers: {s['drc']}"
    assert s["lvs_match"], s["lvs_problems"]
    assert s["power_grid"] == {"VDD": "OK", "VSS": "OK", "VDD1": "OK"}
    from ogris import cells
    logic = [n for n in cells.CELLS if any(f"_{k}_x" in n for k in ("inv", "buf", "clkbuf"))
             and n.startswith(("ogris_cmos_", "ogris_st_", "ogris_nstvb_"))]
    missing = [n for n in logic + ["ogris_tiehi", "ogris_tielo"] if not s["cells"].get(n)]
    assert not missing, f"cells not in the block: {missing}"
    assert any(n.startswith("ogris_fill") for n in s["cells"])
    assert not [n for n in s["cells"] if not n.startswith("ogris_")], "a non-OGRIS cell in the block"
    for corner in ("typ", "slow"):
        assert s["timing"][corner]["setup_ns"] > 0 and s["timing"][corner]["hold_ns"] > 0, s["timing"]


def test_block_latch_chain_and_clock_trees(block):
    """>= 32 latches of the three document topologies and the DICE latch, their GATEs CTS sinks
    of trees of OGRIS clock buffers; latch setup/hold met at typ and slow with no borrowed time;
    insertion delay and skew reported per clock."""
    p, out = block
    assert p.returncode == 0
    s = json.loads((out / "summary.json").read_text())
    lat = {k: s["cells"].get(f"ogris_{k}_lat_x1", 0) for k in ("cmos", "st", "nstvb", "dice")}
    assert sum(lat.values()) >= 32 and min(lat.values()) >= 1 and min(lat["cmos"], lat["st"], lat["nstvb"]) >= 10, lat
    assert s["cts"]["nets"].keys() == {"clk", "phi2"}
    assert sum(v["sinks"] for v in s["cts"]["nets"].values()) == sum(lat.values())
    flow_bufs = (ROOT / "block" / "platform" / "config.mk").read_text()
    assert s["cts"]["buffers"] and all(m in flow_bufs for m in s["cts"]["buffers"]), s["cts"]
    for corner in ("typ", "slow"):
        t = s["timing"][corner]
        assert t["latches"] == sum(lat.values())
        assert t["latch_setup_ns"] > 0 and t["latch_hold_ns"] > 0 and t["latches_borrowing"] == 0, t
        assert t["clocks"].keys() == {"clk", "phi2"}
        for c in t["clocks"].values():
            assert 0 < c["insertion_min_ns"] <= c["insertion_max_ns"] and c["skew_ns"] >= 0, t["clocks"]
    assert "latches setup/hold typ" in s["line"] and "insertion/skew slow" in s["line"]


def test_latch_timing_check_fails_when_the_first_latch_borrows(block, tmp_path):
    """Planted fault: the chain's input d launched on clk (the phase of the first latch) arrives
    while that latch is open; the parsed report must show borrowed time and a latch setup slack of 0,
    which the check above rejects."""
    p, out = block
    sys.path.insert(0, str(ROOT / "block"))
    import run
    res = _res(out)
    sdc = tmp_path / "bad.sdc"
    sdc.write_text((res / "6_final.sdc").read_text() + "\nset_input_delay 1.0 -clock clk [get_ports d]\n")
    t = run.sta(res, "typ", run.CORNERS["typ"], sdc=sdc, outdir=tmp_path)
    assert t["latches_borrowing"] >= 1 and t["latch_setup_ns"] == 0, t


@pytest.mark.parametrize("fault", ["vdd1-short", "vdd1-open"])
def test_block_lvs_catches_vdd1_fault(block, fault):
    p, out = block
    assert p.returncode == 0
    f = subprocess.run([sys.executable, str(RUN), "--fault", fault], capture_output=True, text=True,
                       env=_env(), cwd=ROOT)
    assert f.returncode == 0 and "mismatch (caught)" in f.stdout, f.stdout + f.stderr


def _openroad(tcl, tmp_path):
    script = tmp_path / "t.tcl"
    script.write_text(tcl)
    p = subprocess.run([require("openroad"), "-no_splash", "-exit", str(script)], capture_output=True,
                       text=True, cwd=ROOT)
    return p.stdout + p.stderr


def _res(out):
    return out / "orfs" / "results" / "ihp-sg13g2" / "ogris_demo" / "base"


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


def test_vdd1_guard_stops_a_grid_pad_near_a_vdd1_bar(block, tmp_path):
    """vdd1.tcl refuses a VDD Metal2 shape 0.2 um (< Mn.b) from a VDD1 bar, and passes without it."""
    p, out = block
    common = f"""
read_db {_res(out) / '3_place.odb'}
set block [ord::get_db_block]
set b [[[$block findInst u_nstvb_inv_x1] findITerm VDD1] getBBox]
"""
    plant = """
set w [odb::dbSWire_create [$block findNet VDD] ROUTED]
odb::dbSBox_create $w [[ord::get_db_tech] findLayer Metal2] [expr {[$b xMin]-1000}] [expr {[$b yMin]-600}] [expr {[$b xMax]+1000}] [expr {[$b yMin]-200}] STRIPE
"""
    run = f"""
if {{[catch {{source {ROOT / 'block/platform/vdd1.tcl'}}} e]}} {{ puts "GUARD: $e" }} else {{ puts "GUARD SILENT" }}
"""
    clean = _openroad(common + run, tmp_path)
    assert "GUARD SILENT" in clean and "NST-VB pins with a Via2" in clean, clean[-1500:]
    bad = _openroad(common + plant + run, tmp_path)
    assert "GUARD: VDD1: VDD Metal2" in bad and "short risk" in bad, bad[-1500:]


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
