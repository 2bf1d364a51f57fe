"""Liberty: OpenSTA reads the committed libraries; one point of every cell's arc re-simulates
within 10 % of its table; a halved delay in a copy is caught by the same check."""
import os
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor

import pytest

from conftest import require

from ogris import cells
from ogris.build import ROOT
from ogris.views import liberty

LIBS = {c: ROOT / "lib" / "liberty" / f"ogris_{liberty.LIB_NAME[c]}.lib" for c in liberty.LIB_CORNERS}
LOGIC = [n for n in liberty.lib_cells() if cells.CELLS[n].devices and cells.CELLS[n].combinational
         and cells.CELLS[n].function not in ("tiehi", "tielo")]
JOBS = len(os.sched_getaffinity(0))


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_opensta_reads_library(tmp_path, corner):
    text = LIBS[corner].read_text()
    for n in liberty.lib_cells():
        assert f"cell ({n})" in text, f"{n} missing from {LIBS[corner].name}: run `ogris lib`"
    insts = []
    prev = "a"
    for k, n in enumerate(LOGIC):
        c = cells.CELLS[n]
        i, o = c.pins[0][0], c.pins[1][0]
        insts.append(f"  {n} u{k} (.{i}({prev}), .{o}(n{k}));")
        prev = f"n{k}"
    v = tmp_path / "chain.v"
    v.write_text("module chain (a, y);\n  input a; output y;\n" + "".join(f"  wire n{k};\n" for k in range(len(LOGIC)))
                 + "\n".join(insts) + f"\n  assign y = {prev};\nendmodule\n")
    tcl = tmp_path / "sta.tcl"
    tcl.write_text(f"read_liberty {LIBS[corner]}\nread_verilog {v}\nlink_design chain\n"
                   "create_clock -name vclk -period 20\nset_input_delay 0 -clock vclk [get_ports a]\n"
                   "set_output_delay 0 -clock vclk [get_ports y]\nreport_checks -digits 4\n")
    require("sta")
    p = subprocess.run(["sta", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True, timeout=300)
    out = p.stdout + p.stderr
    assert "Error" not in out, out
    assert "slack (MET)" in out, out
    # every cell of the chain is on the reported path
    for n in LOGIC:
        assert f"({n})" in out, n


def _recheck(name):
    return liberty.recheck(LIBS["tt"], name, "tt")


def test_one_arc_per_cell_resimulates_within_10_percent():
    assert len(LOGIC) >= 20, LOGIC
    with ProcessPoolExecutor(max_workers=JOBS) as ex:
        problems = [p for ps in ex.map(_recheck, LOGIC) for p in ps]
    assert not problems, "\n".join(problems)


def test_halved_delay_is_caught(tmp_path):
    name = "ogris_cmos_inv_x2"
    text = LIBS["tt"].read_text()
    rows = liberty.table(text, name, "cell_rise")
    start = text.index(f"cell ({name})")
    m = re.compile(r"(cell_rise \(ogris_slew_load\) \{[^}]*?values \()([^;]+)(\) ;)").search(text, start)
    halved = [[v / 2 for v in r] for r in rows]
    new = ", \\\n          ".join('"' + ", ".join(f"{v:.4g}" for v in r) + '"' for r in halved)
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:m.start(2)] + new + text[m.end(2):])
    assert liberty.recheck(LIBS["tt"], name, "tt") == []
    problems = liberty.recheck(bad, name, "tt")
    assert len(problems) == 1 and "cell_rise" in problems[0]


def test_load_index_is_the_simulated_one(tmp_path):
    """Every table's index_2 is the loads that cell was simulated at (scaled by its drive);
    a library whose x4 tables carry the x1 load index (the phase-1 defect) fails the re-simulation."""
    text = LIBS["tt"].read_text()
    for name in LOGIC:
        slews, cl = liberty.table_index(text, name, "cell_rise")
        assert slews == pytest.approx(list(liberty.SLEWS_NS)) and cl == pytest.approx(list(liberty.loads(cells.CELLS[name])))
    name = "ogris_cmos_inv_x4"
    block_start = text.index(f"cell ({name})")
    block_end = text.index("\n  cell (", block_start + 1)
    x1 = ", ".join(liberty._num(v) for v in liberty.LOADS_PF_X1)
    x4 = ", ".join(liberty._num(v) for v in liberty.loads(cells.CELLS[name]))
    assert x1 != x4
    block = text[block_start:block_end].replace(f'index_2 ("{x4}")', f'index_2 ("{x1}")')
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:block_start] + block + text[block_end:])
    problems = liberty.recheck(bad, name, "tt")
    assert problems, "a wrong load index went unnoticed"
