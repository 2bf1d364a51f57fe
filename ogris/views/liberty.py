"""Liberty (NLDM) views from the project's own ngspice runs on the extracted netlists.

Per corner one library, lib/liberty/ogris_<kit corner name>.lib (typ_1p20V_25C, slow_1p08V_125C,
fast_1p32V_m40C). The characterization engine and its conditions are ``ogris.sim.nldm`` (one
libngspice session per cell and corner, many transients per loaded deck). Per cell:

- delay and transition tables 7x7 over SLEWS_NS x loads(cell): the load index of a cell is
  LOADS_PF_X1 times its drive, and its tables carry exactly the loads it was simulated at;
  max_capacitance is the last load index (inside the table);
- internal_power (pJ per output transition) per arc, leakage per state, pin capacitance rise/fall;
- latches (cells with a data / enable / output role, see ``roles``): a latch group, the D->Q
  (combinational, positive_unate) and GATE->Q (rising_edge) arcs, setup_falling / hold_falling
  4x4 tables over CONSTRAINT_SLEWS_NS, min_pulse_width on the enable, clock : true on it;
- user attributes ogris_qcrit_fc / ogris_qcrit_node / ogris_let_th_mev_cm2_mg: the worst-node
  critical charge of ``ogris.sim.qcrit`` at that corner, cached per cell and corner in
  build/liberty/qcrit/: single-input single-output cells (an output glitch through VDD/2) and
  latches (a stored state lost, each stored state held with the data pin opposite; the node
  attribute names the node and the state, e.g. "n1 Q=1"). Tie cells get none: they have no
  input, so the study has no state to set, and they store nothing (their output's keeper pair
  restores it after a strike; a glitch Qcrit for them is not computed);
- the charge study's pulse and receiver that the Qcrit attributes were measured with, stated in the
  library (ogris_qcrit_tr_ps, ogris_qcrit_tf_ps, ogris_qcrit_receiver);
- input pins: a capacitance only (NLDM has nothing else). An NST-VB inverter's input is not purely
  capacitive: falling through the booster's threshold it takes the booster's VDD1-held node
  through the pass transistor MN7, a DC current out of the pin (the datasheet's DC table gives it);
  the listed capacitance is the charge of the middle slew's ramp, a slower falling ramp draws more
  (README, Liberty);
- fill and tap: physical only, dont_use and dont_touch; VDD1 a pg_pin with the corner's VDD1
  (``ogris.sim.vdd1.vdd1_for``, computed per corner).

Reading the libraries back and checking them (tables, one point re-simulated, differences) and
the command line that regenerates them: ``ogris.views.liberty_read``.
"""
import dataclasses
import hashlib
import json
import re
import time
from pathlib import Path

from .. import atomic, provenance
from .. import cells as registry
from ..sim import nldm, nldm_comb, nldm_latch, spice

SLEWS_NS = (0.01, 0.03, 0.08, 0.16, 0.32, 0.64, 1.28)               # 20-80 % input slews
LOADS_PF_X1 = (0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.15)          # times the drive
CONSTRAINT_SLEWS_NS = (0.01, 0.08, 0.32, 1.28)
LIB_CORNERS = ("tt", "ss", "ff")          # the kit's three 1.2 V-family corners
LIB_NAME = spice.NAMES
ROLE_PINS = {"data": "D", "enable": "GATE", "output": "Q"}           # a latch's pins by role (default)
FORMAT = "{:.4g}"                 # 4 significant digits: 0.1 %, far below what the checks resolve


def lib_cells():
    """Cells that get a Liberty entry: every cell with a layout."""
    return registry.with_layout()


def loads(cell):
    return tuple(round(c * max(1, cell.drive), 6) for c in LOADS_PF_X1)


def max_capacitance(loads_pf):
    """An output pin's max_capacitance (pF): the largest load its tables hold (their last index)."""
    return max(loads_pf)


def roles(cell):
    """{data, enable, output} pins of a latch (cell.params['roles'] or the default pin names), or {}."""
    r = cell.params.get("roles") if cell.params else None
    if r is None and cell.function not in ("lat", "latch"):
        return {}
    r = dict(r or ROLE_PINS)
    names = {p for p, _ in cell.pins}
    missing = [f"{k}={v}" for k, v in r.items() if v not in names]
    if missing or set(r) != set(ROLE_PINS):
        raise ValueError(f"{cell.name}: latch roles {r} do not name its pins ({', '.join(sorted(names))}); "
                         f"roles needed: {', '.join(ROLE_PINS)}")
    return r


def characterizable(cell):
    return bool(cell.devices) and (bool(cell.logic) or bool(roles(cell)))


def spec_of(cell):
    from ..sim import bench
    net = bench.extracted(cell.name, echo=lambda *a: None)
    ins = tuple(p for p, d in cell.pins if d == "in")
    outs = tuple(p for p, d in cell.pins if d == "out")
    return nldm.Spec(cell.name, str(net), ins, outs, cell.logic, roles(cell), cell.has_vdd1)


def vdd1_at(corner):
    from ..sim import vdd1
    return vdd1.at(corner)


def _r(v):
    return float(FORMAT.format(v))


def characterize_spec(spec, corner, slews, load_idx, cslews=CONSTRAINT_SLEWS_NS, vdd1=None):
    """The JSON-able characterization of a Spec at a corner (numbers rounded as written)."""
    from ..sim import qcrit
    t0, c0 = time.time(), time.process_time()
    eng = qcrit.engine()
    b = nldm.Bench(eng, spec, corner, vdd1)
    out = {"name": spec.name, "corner": corner, "slews": list(slews), "loads": list(load_idx), "arcs": {},
           "cin": {}, "leakage": []}
    if spec.latch:
        L = nldm_latch.Latch(b, spec.latch)
        leak = L.leakage()
        res = nldm_latch.latch_characterize(b, spec.latch, slews, load_idx, cslews)
        out.update({k: res[k] for k in ("setup", "hold", "mpw", "roles")})
        out["cslews"] = list(cslews)
        arcs, cin = res["arcs"], res["cin"]
    else:
        states, _ = nldm_comb.states_of(spec)
        leak = list(zip(states, b.static(states)))
        arcs, cin = ({}, {}) if not spec.inputs else nldm_comb.comb_characterize(b, spec, slews, load_idx)
    out["leakage"] = [(st, _r(p * 1e9)) for st, p in leak]
    for k, a in arcs.items():
        out["arcs"][k] = {"inv": a["inv"], "type": a.get("type", "combinational"),
                          **{f"{q}_{e}": [[_r(v) for v in row] for row in nldm_comb.tables(a["grid"], q, e)]
                             for q in ("delay", "transition", "energy") for e in ("rise", "fall")}}
    out["cin"] = {p: [_r(c) for c in v] for p, v in cin.items()}
    for k in ("setup", "hold"):
        if k in out:
            out[k] = {e: [[_r(v) for v in row] for row in t] for e, t in out[k].items()}
    if "mpw" in out:
        out["mpw"] = [_r(v) for v in out["mpw"]]
    out["sims"] = b.sims
    out["seconds"] = round(time.time() - t0, 2)
    out["cpu_seconds"] = round(time.process_time() - c0, 2)     # this process's CPU (ngspice runs in it)
    return out


def _sha(*parts):
    h = hashlib.sha256()
    for p in parts:
        h.update(str(p).encode())
    return h.hexdigest()[:16]


def _netlist_for_key(path):
    """A netlist's text for a cache key: without its comment lines (lines starting with '*'), which
    hold the path of the GDS it was extracted from (another checkout, another path) and change
    nothing simulated, so that every checkout finds the same key."""
    return "\n".join(l for l in Path(path).read_text().splitlines() if not l.startswith("*"))


QCRIT_DIGITS, LET_DIGITS = 2, 3    # ogris_qcrit_fc to 0.01 fC, ogris_let_th_mev_cm2_mg to 0.001


def let_consistent(q_fc, let):
    """A stated LET threshold agrees with the stated Qcrit: both are rounded (QCRIT_DIGITS,
    LET_DIGITS) from one Qcrit, so |let - LET_th(q)| <= LET_th(half a Qcrit step) + half a LET step."""
    from ..sim.pulse import let_threshold
    return abs(let - let_threshold(q_fc)) <= let_threshold(0.5 * 10 ** -QCRIT_DIGITS) + 0.5 * 10 ** -LET_DIGITS


def qcrit_attr(name, corner, cache=True):
    """{'q': fC, 'node', 'state', 'let'} of the worst node (cached in build/liberty/qcrit/), or None when
    the charge study does not apply (not one output and one input or a latch) or nothing flips
    below Q_max."""
    from ..build import BUILD
    from ..sim import qcrit
    cell = registry.CELLS[name]
    ins, outs = [d for _, d in cell.pins].count("in"), [d for _, d in cell.pins].count("out")
    if outs != 1 or not (ins == 1 or (roles(cell) and cell.sequential)):
        return None
    net = qcrit.extracted_path(cell)
    key = qcrit_key(_netlist_for_key(net), corner, vdd1_at(corner) if cell.has_vdd1 else None)
    f = BUILD / "liberty" / "qcrit" / f"{name}_{corner}_{key}.json"
    if cache and f.exists():
        return json.loads(f.read_text())
    tasks, nl, _ = qcrit.strikes(cell, corner)
    w = worst_node(name, corner, tasks, nl.nets, qcrit.solve)
    val = None if w is None else {"q": round(w.q, QCRIT_DIGITS), "node": w.node, "state": w.state,
                                  "let": round(qcrit.let_threshold(w.q), LET_DIGITS)}
    atomic.write_text(f, json.dumps(val))
    return val


def worst_node(name, corner, tasks, nets, solve):
    """The ok Result of the smallest Qcrit over the Strike tasks (one per node, solved in order by
    `solve`), or None. Each node's bisection stops once its bracket's lower bound passes the upper
    bound of the smallest Qcrit found before it (its own Qcrit is then larger): the worst node is
    never stopped, so it is bisected as it would be alone and its figures do not depend on the
    order of the nodes."""
    from ..sim import qcrit
    res = []
    for t in tasks:
        best = qcrit.worst(res)
        for r in solve(t if best is None else dataclasses.replace(t, above=best.q_hi)):
            res.append(qcrit.to_result(name, corner, t.label, nets[t.label], r))
    return qcrit.worst(res)


def characterize(name, corner, vdd1=None, with_qcrit=True):
    cell = registry.CELLS[name]
    if not characterizable(cell):
        return {"name": name, "corner": corner, "arcs": {}, "cin": {}, "leakage": []}
    spec = spec_of(cell)
    out = characterize_spec(spec, corner, SLEWS_NS, loads(cell), vdd1=vdd1)
    out["qcrit"] = qcrit_attr(name, corner) if with_qcrit else None
    return out


# ----------------------------------------------------------------------------- writing
def _num(v):
    return FORMAT.format(v)


def _idx(vals):
    return '"' + ", ".join(_num(v) for v in vals) + '"'


def _values(rows):
    return ", \\\n            ".join('"' + ", ".join(_num(v) for v in row) + '"' for row in rows)


def _table(key, template, rows, i1, i2=None, ind="        "):
    L = [f"{ind}{key} ({template}) {{", f"{ind}  index_1 ({_idx(i1)}) ;"]
    if i2 is not None:
        L.append(f"{ind}  index_2 ({_idx(i2)}) ;")
    body = _values(rows) if i2 is not None else _values([rows])
    return L + [f"{ind}  values ({body}) ;", f"{ind}}}"]


def _when(state):
    return " & ".join(p if v else f"!{p}" for p, v in state.items()) or "1"


def _function(cell, pin):
    """Liberty function of an output pin from the cell's Verilog expression."""
    m = re.search(rf"\b{pin}\s*=\s*([^;]+)", cell.logic)
    expr = m.group(1).strip()
    return {"1'b1": "1", "1'b0": "0"}.get(expr, expr.replace("~", "!"))


def header(name, corner, vdd1=None):
    lib, vdd, temp = spice.corner(corner)
    L = [f"library ({name}) {{", "  delay_model : table_lookup ;", '  time_unit : "1ns" ;',
         '  voltage_unit : "1V" ;', '  current_unit : "1mA" ;', '  leakage_power_unit : "1nW" ;',
         "  capacitive_load_unit (1, pf) ;", '  pulling_resistance_unit : "1kohm" ;',
         "  nom_process : 1 ;", f"  nom_voltage : {vdd:g} ;", f"  nom_temperature : {temp:g} ;",
         "  slew_lower_threshold_pct_rise : 20 ;", "  slew_upper_threshold_pct_rise : 80 ;",
         "  slew_lower_threshold_pct_fall : 20 ;", "  slew_upper_threshold_pct_fall : 80 ;",
         "  input_threshold_pct_rise : 50 ;", "  input_threshold_pct_fall : 50 ;",
         "  output_threshold_pct_rise : 50 ;", "  output_threshold_pct_fall : 50 ;",
         "  slew_derate_from_library : 1 ;", f"  default_max_transition : {SLEWS_NS[-1]:g} ;",
         f"  operating_conditions ({LIB_NAME[corner]}) {{", "    process : 1 ;", f"    voltage : {vdd:g} ;",
         f"    temperature : {temp:g} ;", "  }", f"  default_operating_conditions : {LIB_NAME[corner]} ;",
         f"  voltage_map (VDD, {vdd:g}) ;", "  voltage_map (VSS, 0) ;"]
    if vdd1:
        L.append(f"  voltage_map (VDD1, {vdd1:.4g}) ;")
    from ..sim import pulse, strike
    L += ["  define (ogris_qcrit_fc, cell, float) ;", "  define (ogris_qcrit_node, cell, string) ;",
          "  define (ogris_let_th_mev_cm2_mg, cell, float) ;",
          "  define (ogris_qcrit_tr_ps, library, float) ;", "  define (ogris_qcrit_tf_ps, library, float) ;",
          "  define (ogris_qcrit_receiver, library, string) ;",
          f"  ogris_qcrit_tr_ps : {pulse.TR * 1e12:g} ;", f"  ogris_qcrit_tf_ps : {pulse.TF * 1e12:g} ;",
          f'  ogris_qcrit_receiver : "{strike.RECEIVER}" ;',
          "  lu_table_template (ogris_delay) {", "    variable_1 : input_net_transition ;",
          "    variable_2 : total_output_net_capacitance ;",
          f"    index_1 ({_idx(SLEWS_NS)}) ;", f"    index_2 ({_idx(LOADS_PF_X1)}) ;", "  }",
          "  power_lut_template (ogris_power) {", "    variable_1 : input_transition_time ;",
          "    variable_2 : total_output_net_capacitance ;",
          f"    index_1 ({_idx(SLEWS_NS)}) ;", f"    index_2 ({_idx(LOADS_PF_X1)}) ;", "  }",
          "  lu_table_template (ogris_constraint) {", "    variable_1 : constrained_pin_transition ;",
          "    variable_2 : related_pin_transition ;", f"    index_1 ({_idx(CONSTRAINT_SLEWS_NS)}) ;",
          f"    index_2 ({_idx(CONSTRAINT_SLEWS_NS)}) ;", "  }",
          "  lu_table_template (ogris_mpw) {", "    variable_1 : related_pin_transition ;",
          f"    index_1 ({_idx(CONSTRAINT_SLEWS_NS)}) ;", "  }"]
    return L


def _arc_tables(res, arc):
    t = res["arcs"][arc]
    s, c = res["slews"], res["loads"]
    L = []
    for key, q, e in (("cell_rise", "delay", "rise"), ("rise_transition", "transition", "rise"),
                      ("cell_fall", "delay", "fall"), ("fall_transition", "transition", "fall")):
        L += _table(key, "ogris_delay", t[f"{q}_{e}"], s, c)
    return L


def cell_text(cell, res, area):
    L = [f"  cell ({cell.name}) {{", f"    area : {area:.4f} ;"]
    if cell.function in ("fill", "tap"):
        L += ["    is_physical_only : true ;", "    dont_use : true ;", "    dont_touch : true ;"]
    q = res.get("qcrit")
    if q:
        L += [f"    ogris_qcrit_fc : {q['q']:g} ;", f'    ogris_qcrit_node : "{q["node"]} {q["state"]}" ;',
              f"    ogris_let_th_mev_cm2_mg : {q['let']:g} ;"]
    for pg, kind in (("VDD", "primary_power"), ("VSS", "primary_ground"), ("VDD1", "primary_power")):
        if any(p == pg for p, _ in cell.pins):
            L += [f"    pg_pin ({pg}) {{", f"      voltage_name : {pg} ;", f"      pg_type : {kind} ;", "    }"]
    if res["leakage"]:
        mean = sum(p for _, p in res["leakage"]) / len(res["leakage"])
        L.append(f"    cell_leakage_power : {_num(mean)} ;")
        for st, p in res["leakage"]:
            L += ["    leakage_power () {", f'      when : "{_when(st)}" ;', f"      value : {_num(p)} ;", "    }"]
    rl = res.get("roles") or {}
    for pin, d in cell.pins:
        if pin in ("VDD", "VSS", "VDD1"):
            continue
        L.append(f"    pin ({pin}) {{")
        if d == "in":
            cr, cf = res["cin"].get(pin, (0.0, 0.0))
            L += ["      direction : input ;", f"      capacitance : {_num((cr + cf) / 2)} ;",
                  f"      rise_capacitance : {_num(cr)} ;", f"      fall_capacitance : {_num(cf)} ;"]
            if rl and pin == rl["enable"]:
                L += ["      clock : true ;", "      timing () {", f'        related_pin : "{pin}" ;',
                      "        timing_type : min_pulse_width ;"]
                L += _table("rise_constraint", "ogris_mpw", res["mpw"], res["cslews"], ind="        ")
                L.append("      }")
            if rl and pin == rl["data"]:
                for kind in ("setup", "hold"):
                    L += ["      timing () {", f'        related_pin : "{rl["enable"]}" ;',
                          f"        timing_type : {kind}_falling ;"]
                    for e in ("rise", "fall"):
                        L += _table(f"{e}_constraint", "ogris_constraint", res[kind][e], res["cslews"],
                                    res["cslews"])
                    L.append("      }")
        else:
            L += ["      direction : output ;"]
            if rl:
                L.append('      function : "IQ" ;')
            else:
                L.append(f'      function : "{_function(cell, pin)}" ;')
            if res["arcs"]:
                L.append(f"      max_capacitance : {_num(max_capacitance(res['loads']))} ;")
            for arc, t in res["arcs"].items():
                i, o = arc.split("->")
                if o != pin:
                    continue
                sense = "negative_unate" if t["inv"] else "positive_unate"
                L += ["      timing () {", f'        related_pin : "{i}" ;']
                if t["type"] == "rising_edge":
                    L += ["        timing_sense : non_unate ;", "        timing_type : rising_edge ;"]
                else:
                    L += [f"        timing_sense : {sense} ;", "        timing_type : combinational ;"]
                L += _arc_tables(res, arc) + ["      }"]
            for arc, t in res["arcs"].items():
                i, o = arc.split("->")
                if o != pin:
                    continue
                L += ["      internal_power () {", f'        related_pin : "{i}" ;']
                L += _table("rise_power", "ogris_power", t["energy_rise"], res["slews"], res["loads"])
                L += _table("fall_power", "ogris_power", t["energy_fall"], res["slews"], res["loads"])
                L.append("      }")
        L.append("    }")
    if rl:
        L += ["    latch (IQ, IQN) {", f'      data_in : "{rl["data"]}" ;', f'      enable : "{rl["enable"]}" ;', "    }"]
    L.append("  }")
    return L


def library(corner, results, vdd1=None, areas=None):
    """Text of a corner's library; `areas` {cell: um2} (default: from the built GDS)."""
    name = f"ogris_{LIB_NAME[corner]}"
    L = header(name, corner, vdd1)
    if areas is None:
        from ..sim import bench
        from ..verify import pex
        areas = {r["name"]: pex.area(bench.gds_for(r["name"])[0], r["name"]) for r in results}
    for res in results:
        L += cell_text(registry.CELLS[res["name"]], res, areas[res["name"]])
    L += ["}", ""]
    return "\n".join(L)


def char_key(netlist_text, corner, load_idx, vdd1):
    """Key of a characterization: the netlist (without its comments), the corner's values, the
    indices, VDD1, the number format, and what made it (``ogris.provenance.stamp`` of this module:
    its code and every module it reaches, the engine ogris.sim.nldm* included, ngspice and
    libngspice, the kit's models, the libm pin)."""
    return _sha(netlist_text, corner, spice.corner(corner), SLEWS_NS, load_idx, CONSTRAINT_SLEWS_NS, vdd1, FORMAT,
                provenance.stamp(__name__))


def qcrit_key(netlist_text, corner, vdd1):
    """Key of the Qcrit attributes: the netlist (without its comments), the corner's values, VDD1,
    the study's limits and pulse, the receiver, and ``ogris.provenance.stamp`` of this module (its
    code reaches the charge study's)."""
    from ..sim import qcrit
    return _sha("qcrit", netlist_text, corner, spice.corner(corner), vdd1, qcrit.Q_MAX, qcrit.TOL, qcrit.Pulse(),
                qcrit.RECEIVER, provenance.stamp(__name__))


def _job(arg):
    """characterize() without the charge study, cached in build/liberty/char/ under ``char_key`` (a
    failed run loses nothing already characterized); then the Qcrit attributes (their own cache)
    when with_q."""
    from ..build import BUILD
    name, corner, vdd1, with_q = arg
    cell = registry.CELLS[name]
    net = spec_of(cell).netlist if characterizable(cell) else ""
    key = char_key(net and _netlist_for_key(net), corner, loads(cell), vdd1)
    f = BUILD / "liberty" / "char" / f"{name}_{corner}_{key}.json"
    if not f.exists():
        res = characterize(name, corner, vdd1, with_qcrit=False)
        atomic.write_text(f, json.dumps(res))
    res = json.loads(f.read_text())
    res["qcrit"] = qcrit_attr(name, corner) if with_q and characterizable(cell) else None
    return res


def _extract(name):
    """The extracted netlist of a cell (ogris.sim.bench.extracted: cached, re-run when stale)."""
    from ..sim import bench
    return bench.extracted(name, echo=lambda *a: None)


def libraries(corners=LIB_CORNERS, jobs=None, names=None, with_qcrit=True):
    """{file name: text} of the corners' libraries (characterized, nothing written)."""
    from ..sim import qcrit
    names = names or lib_cells()
    # every extraction first, one kpex per worker (each cell's extraction holds its own lock)
    qcrit.pool_map(_extract, [n for n in names if characterizable(registry.CELLS[n])], jobs)
    v1 = {c: vdd1_at(c) if any(registry.CELLS[n].has_vdd1 for n in names) else None for c in corners}
    tasks = [(n, c, v1[c], with_qcrit) for c in corners for n in names]
    # the slowest cells first, so that the pool's last tasks are short
    order = sorted(range(len(tasks)), key=lambda k: (not roles(registry.CELLS[tasks[k][0]]),
                                                     -registry.CELLS[tasks[k][0]].drive))
    res = qcrit.pool_map(_job, [tasks[k] for k in order], jobs)
    byk = {tasks[k][:2]: r for k, r in zip(order, res)}
    return {f"ogris_{LIB_NAME[c]}.lib": library(c, [byk[(n, c)] for n in names], v1[c]) for c in corners}


def write(corners=LIB_CORNERS, outdir=None, jobs=None, names=None, echo=print, with_qcrit=True):
    """Characterize and write the corners' libraries into outdir (default lib/liberty), all or none;
    return the paths."""
    from ..build import ROOT
    outdir = Path(outdir or ROOT / "lib" / "liberty")
    return atomic.write_all({outdir / f: t for f, t in libraries(corners, jobs, names, with_qcrit).items()})


if __name__ == "__main__":
    raise SystemExit("the command line is python -m ogris.views.liberty_read")
