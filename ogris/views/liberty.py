"""Liberty (NLDM) views from the project's own ngspice runs on the extracted netlists.

Per corner one library, lib/liberty/ogris_<corner>.lib. Every single-input cell gets, for its
arc, cell_rise/cell_fall (input 50 % to output 50 %) and rise/fall_transition (output 20-80 %)
tables over input slew (20-80 %) x load capacitance, measured by ``ogris.sim.bench.measure``
with a lumped load (no fan-out); input pin capacitance from the charge the input draws; leakage
per input state. NST-VB cells carry VDD1 as a pg_pin with its corner voltage.
"""
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import cells as registry
from ..sim import bench, spice
from . import verilog

SLEWS_NS = (0.02, 0.08, 0.32)                  # 20-80 % input slew
LOADS_PF_X1 = (0.002, 0.008, 0.032)            # times the drive
LIB_CORNERS = ("tt", "ss", "ff")          # the kit's three 1.2 V-family corners
LIB_NAME = spice.NAMES
PERIOD = 10e-9                                 # one input pulse period of the bench (s): slow enough for NST-VB at the largest load


def lib_cells():
    """Cells that get a Liberty entry: every cell with a layout, latches (Cell.sequential) aside:
    this characterization knows combinational arcs only (latch timing: issue 12's Liberty part)."""
    return [n for n in registry.with_layout() if not registry.CELLS[n].sequential]


def loads(cell):
    return tuple(round(c * max(1, cell.drive), 6) for c in LOADS_PF_X1)


def characterize(name, corner):
    """{'arcs': {(i, o): {key: [[...]]}}, 'cin': {pin: pF}, 'leakage': [(state, nW)]} of one cell."""
    cell = registry.CELLS[name]
    out = {"name": name, "corner": corner, "arcs": {}, "cin": {}, "leakage": []}
    if not cell.devices or not cell.combinational:
        return out
    net = bench.extracted(name, echo=lambda *a: None)
    vdd1 = bench.vdd1_for(cell, corner)
    ins, outs, rows = verilog.truth_table(verilog.model_text(cell))
    tables = {}
    for si, slew in enumerate(SLEWS_NS):
        for li, cl in enumerate(loads(cell)):
            r = bench.measure(cell, net, corner, None, {"slew": slew * 1e-9, "fanout": 0, "cload": cl * 1e-12,
                                                        "freq": 1 / PERIOD}, vdd1)
            for arc, a in r["arcs"].items():
                t = tables.setdefault(arc, {k: [[0.0] * len(LOADS_PF_X1) for _ in SLEWS_NS] for k in
                                            ("cell_rise", "cell_fall", "rise_transition", "fall_transition")})
                t["cell_rise"][si][li] = a["delay_rise"] * 1e9
                t["cell_fall"][si][li] = a["delay_fall"] * 1e9
                t["rise_transition"][si][li] = a["slew_rise"] * 1e9
                t["fall_transition"][si][li] = a["slew_fall"] * 1e9
                if si == 1 and li == 0:
                    out["cin"][arc.split("->")[0]] = a["c_in"] * 1e12
            if si == 0 and li == 0:
                out["leakage"] = [(st["state"], st["power"] * 1e9) for st in r["leakage"]]
    out["arcs"] = tables
    return out


def _num(v):
    return f"{v:.4g}"


def _table(key, rows, cell):
    """One NLDM table with the indices it was simulated at: the template's slews and the
    cell's own loads (loads scale with the drive, so each table states its load index)."""
    body = ", \\\n          ".join('"' + ", ".join(_num(v) for v in row) + '"' for row in rows)
    return [f"        {key} (ogris_slew_load) {{",
            f'          index_1 ("{", ".join(_num(v) for v in SLEWS_NS)}") ;',
            f'          index_2 ("{", ".join(_num(v) for v in loads(cell))}") ;',
            f"          values ({body}) ;", "        }"]


def _when(state):
    return " & ".join(p if v else f"!{p}" for p, v in state.items()) or "1"


def _function(cell, pin):
    """Liberty function of an output pin from the cell's Verilog expression."""
    m = re.search(rf"\b{pin}\s*=\s*([^;]+)", cell.logic)
    expr = m.group(1).strip()
    return {"1'b1": "1", "1'b0": "0"}.get(expr, expr.replace("~", "!"))


def library(corner, results):
    lib, vdd, temp = spice.corner(corner)
    name = f"ogris_{LIB_NAME[corner]}"
    L = [f"library ({name}) {{", '  delay_model : table_lookup ;', '  time_unit : "1ns" ;',
         '  voltage_unit : "1V" ;', '  current_unit : "1mA" ;', '  leakage_power_unit : "1nW" ;',
         '  capacitive_load_unit (1, pf) ;', '  pulling_resistance_unit : "1kohm" ;',
         f"  nom_process : 1 ;", f"  nom_voltage : {vdd:g} ;", f"  nom_temperature : {temp:g} ;",
         "  slew_lower_threshold_pct_rise : 20 ;", "  slew_upper_threshold_pct_rise : 80 ;",
         "  slew_lower_threshold_pct_fall : 20 ;", "  slew_upper_threshold_pct_fall : 80 ;",
         "  input_threshold_pct_rise : 50 ;", "  input_threshold_pct_fall : 50 ;",
         "  output_threshold_pct_rise : 50 ;", "  output_threshold_pct_fall : 50 ;",
         "  slew_derate_from_library : 1 ;", "  default_max_transition : 1.5 ;",
         f"  operating_conditions ({LIB_NAME[corner]}) {{", f"    process : 1 ;", f"    voltage : {vdd:g} ;",
         f"    temperature : {temp:g} ;", "  }", f"  default_operating_conditions : {LIB_NAME[corner]} ;",
         f"  voltage_map (VDD, {vdd:g}) ;", "  voltage_map (VSS, 0) ;"]
    v1 = bench.vdd1_for(registry.CELLS["ogris_nstvb_inv_x1"], corner) if "ogris_nstvb_inv_x1" in registry.CELLS else None
    if v1:
        L.append(f"  voltage_map (VDD1, {v1:.4g}) ;")
    L += ["  lu_table_template (ogris_slew_load) {", "    variable_1 : input_net_transition ;",
          "    variable_2 : total_output_net_capacitance ;",
          f'    index_1 ("{", ".join(_num(s) for s in SLEWS_NS)}") ;',
          f'    index_2 ("{", ".join(_num(c) for c in LOADS_PF_X1)}") ;', "  }"]
    from ..build import gds_path
    from ..verify import pex
    for res in results:
        cell = registry.CELLS[res["name"]]
        area = pex.area(gds_path(cell.name), cell.name)
        L += [f"  cell ({cell.name}) {{", f"    area : {area:.4f} ;"]
        if cell.function == "tap":
            L.append("    is_physical_only : true ;")
        if cell.function == "fill":
            L += ["    is_physical_only : true ;", "    dont_touch : true ;"]
        for pg, kind in (("VDD", "primary_power"), ("VSS", "primary_ground"), ("VDD1", "primary_power")):
            if any(p == pg for p, _ in cell.pins):
                L += [f"    pg_pin ({pg}) {{", f"      voltage_name : {pg} ;", f"      pg_type : {kind} ;", "    }"]
        if res["leakage"]:
            mean = sum(p for _, p in res["leakage"]) / len(res["leakage"])
            L.append(f"    cell_leakage_power : {_num(mean)} ;")
            for st, p in res["leakage"]:
                L += ["    leakage_power () {", f'      when : "{_when(st)}" ;', f"      value : {_num(p)} ;", "    }"]
        for pin, d in cell.pins:
            if pin in ("VDD", "VSS", "VDD1"):
                continue
            L.append(f"    pin ({pin}) {{")
            if d == "in":
                L += ["      direction : input ;", f"      capacitance : {_num(res['cin'].get(pin, 0.0))} ;"]
            else:
                L += ["      direction : output ;", f'      function : "{_function(cell, pin)}" ;',
                      f"      max_capacitance : {_num(loads(cell)[-1])} ;"]
                for arc, t in res["arcs"].items():
                    i, o = arc.split("->")
                    if o != pin:
                        continue
                    sense = "negative_unate" if "~" in _function(cell, pin).replace("!", "~") else "positive_unate"
                    L += ["      timing () {", f'        related_pin : "{i}" ;', f"        timing_sense : {sense} ;"]
                    for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                        rows = [[v for v in row] for row in t[key]]
                        L += _table(key, rows, cell)
                    L.append("      }")
            L.append("    }")
        L.append("  }")
    L += ["}", ""]
    return "\n".join(L)


def _job(arg):
    return characterize(*arg)


def write(corners=LIB_CORNERS, outdir=None, jobs=None, names=None):
    from ..build import ROOT
    import os
    outdir = Path(outdir or ROOT / "lib" / "liberty")
    outdir.mkdir(parents=True, exist_ok=True)
    names = names or lib_cells()
    jobs = jobs or max(1, len(os.sched_getaffinity(0)))
    for n in names:                       # extract first, one at a time (kpex is heavy)
        if registry.CELLS[n].devices and registry.CELLS[n].combinational:
            bench.extracted(n, echo=lambda *a: None)
    paths = []
    for corner in corners:
        with ProcessPoolExecutor(max_workers=jobs) as ex:
            results = list(ex.map(_job, [(n, corner) for n in names]))
        p = outdir / f"ogris_{LIB_NAME[corner]}.lib"
        tmp = p.with_suffix(".lib.tmp")
        tmp.write_text(library(corner, results))
        tmp.replace(p)
        paths.append(p)
    return paths


def _block(lib_text, cell):
    start = lib_text.index(f"cell ({cell})")
    end = lib_text.find("\n  cell (", start + 1)
    return lib_text[start:end if end > 0 else None]


def _group(lib_text, cell, key):
    m = re.search(rf"{key} \(ogris_slew_load\) \{{([^}}]*)\}}", _block(lib_text, cell))
    if not m:
        raise ValueError(f"no {key} table for {cell}")
    return m.group(1)


def table(lib_text, cell, key):
    """The values of table `key` (cell_rise, cell_fall, ...) of a cell's first arc, as rows (ns)."""
    m = re.search(r"values \(([^;]+)\) ;", _group(lib_text, cell, key))
    return [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]+)"', m.group(1))]


def table_index(lib_text, cell, key):
    """(index_1, index_2) of table `key` of a cell's first arc: slews (ns) and loads (pF)."""
    g = _group(lib_text, cell, key)
    return tuple([float(v) for v in re.search(rf'index_{k} \("([^"]+)"\)', g).group(1).split(",")]
                 for k in (1, 2))


def recheck(lib_path, name, corner, si=1, li=1, tol=0.10):
    """Re-simulate one point of a cell's arc and compare with its tables: problems, one line each."""
    cell = registry.CELLS[name]
    text = Path(lib_path).read_text()
    net = bench.extracted(name, echo=lambda *a: None)
    # simulate at the slew and load the library states for this point, so that a table labelled
    # with loads other than those simulated fails as surely as a wrong value
    slews, cloads = table_index(text, name, "cell_rise")
    r = bench.measure(cell, net, corner, None, {"slew": slews[si] * 1e-9, "fanout": 0,
                                                "cload": cloads[li] * 1e-12, "freq": 1 / PERIOD},
                      bench.vdd1_for(cell, corner))
    a = next(iter(r["arcs"].values()))
    problems = []
    for key, sim in (("cell_rise", a["delay_rise"]), ("cell_fall", a["delay_fall"]),
                     ("rise_transition", a["slew_rise"]), ("fall_transition", a["slew_fall"])):
        lib_v = table(text, name, key)[si][li]
        if abs(lib_v - sim * 1e9) > tol * abs(sim * 1e9):
            problems.append(f"{name} {key}: table {lib_v:.4g} ns, re-simulated {sim * 1e9:.4g} ns")
    return problems
