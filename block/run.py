"""`make block`: the OGRIS demonstrator through OpenROAD-flow-scripts, signed off with the kit's decks.

  python block/run.py [--hybrid]

Cells (ogris build, unless a clean build is on record) -> the block's SDC written from the spec
(block/spec.toml, block/spec.py) -> merged library LEF in build/block -> ORFS (platform
block/platform, design block/design; all outputs under build/block/orfs) -> check_power_grid
VDD/VSS/VDD1 and write_cdl -> kit DRC (--no_density, nothing disabled) and kit LVS (deep) on the
merged GDS -> the corner SPEFs (the spec's RC sets: the flow's extraction at typ, OpenRCX
re-extraction scaled by adjust_rc at slow and fast) -> OpenSTA at every corner of the spec, each
with its Liberty and its RC -> one summary line, also written to build/block/summary.json.
Exit 0 only when signoff_problems finds nothing: DRC 0 markers, LVS match, the power grid of
VDD/VSS/VDD1 OK, the block's cells, latch chain and clock trees; the SDC the flow ended with, the
STA scripts and the corner SPEFs as the spec says; at each corner the checks the spec names for
it (setup: WNS setup and the latch chain's setup slack; hold: WNS hold and the latch chain's hold
slack; all strictly above 0) and at every corner no max slew/capacitance/fanout violation, no
latch borrowing, each clock's skew within the spec's limit. Each problem is printed as a NOT
SIGNED OFF line and kept in summary.json. (The VDD1 faults its LVS must catch are planted by
tests/test_13_block.py in copies of the routed GDS: tests/faults/block_vdd1.py.)
--hybrid: the hybrid block instead (block/hybrid: kit cells on CoreSite rows, only the latches
OGRIS, on ogris12t rows of one ROWPATTERN site), into build/block_hybrid.
"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ogris import cells as registry            # noqa: E402
from ogris.build import BUILD, build, gds_path, netlist_path, require_clean   # noqa: E402
from ogris.provenance import run_line            # noqa: E402
from ogris.verify import rings                  # noqa: E402
from ogris.verify.drc import run_drc           # noqa: E402
from ogris.verify.lvs import parse as parse_lvs   # noqa: E402
from ogris.verify.tools import fresh_dir, kit_python, run_stopped, run_tool   # noqa: E402
from ogris import tech                          # noqa: E402
sys.path.insert(0, str(ROOT / "block"))
import spec as blockspec                        # noqa: E402

BLOCK = ROOT / "block"
OUT = BUILD / "block"
TOP = "ogris_demo"
DESIGN = BLOCK / "design" / "config.mk"
HYBRID = False          # main() switches these three and OUT for --hybrid
LATCHES = ("ogris_cmos_lat_x1", "ogris_st_lat_x1", "ogris_nstvb_lat_x1", "ogris_dice_lat_x1")
# the end cap at both ends of every OGRIS row (platform/tapcell.tcl): it closes the rows' rings
ENDCAP = "ogris_tap"
try:
    SPEC = blockspec.load(os.environ.get("OGRIS_BLOCK_SPEC", blockspec.SPEC))
except blockspec.SpecError as e:
    if __name__ == "__main__":
        print(f"block: {e}", file=sys.stderr)
        sys.exit(2)
    raise
# the STA corners of the spec, each with its OGRIS Liberty (and the kit's, for the hybrid block)
CORNERS = {c: f"ogris_{v['liberty']}.lib" for c, v in SPEC["corner"].items()}
KIT_LIB = {c: f"sg13g2_stdcell_{v['liberty']}.lib" for c, v in SPEC["corner"].items()}
CLOCKS = ("clk", "phi2")
PG_NETS = ("VDD", "VSS", "VDD1")
# Sign-off limits (signoff_problems: main()'s exit code and tests/test_13 judge with them)
SLACK_MIN_NS = 0.0      # WNS setup and hold, latch setup and hold, at the corners the spec checks them: strictly above
DRV_MAX = 0             # max slew/capacitance/fanout violators (report_check_types) per corner
DRV_KINDS = ("slew", "capacitance", "fanout")
BORROW_NS = 0.0         # a latch whose actual time borrow is above this borrows
BORROW_MAX = 0          # latches borrowing per corner
DRC_MAX = 0             # kit DRC markers
# the stop of the ORFS flow (about a minute on 8 cores): only against a hang, far above any run
FLOW_STOP_S = 7200
# the demonstrator's latch chain: at least so many of each latch, and in all
CHAIN_MIN = {"ogris_cmos_lat_x1": 10, "ogris_st_lat_x1": 10, "ogris_nstvb_lat_x1": 10, "ogris_dice_lat_x1": 1}
CHAIN_TOTAL_MIN = 32


class BlockError(Exception):
    pass


def block_spec():
    """The spec of the block being built (block.<TOP> of block/spec.toml)."""
    return SPEC["block"][TOP]


def rtl():
    """The block's RTL, as its ORFS design config names it (VERILOG_FILES, one file)."""
    m = re.search(r"^export VERILOG_FILES = \$\(OGRIS_BLOCK\)/(\S+)$", DESIGN.read_text(), re.M)
    if not m:
        raise BlockError(f"{DESIGN}: no single VERILOG_FILES under $(OGRIS_BLOCK)")
    return BLOCK / m.group(1)


def kit_cells():
    return tech.pdk_root() / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def is_fill(master):
    return master.startswith(("ogris_fill", "sg13g2_fill"))


def is_physical(master):
    """Fill cells and the end cap (ogris_tap): no logic, not counted in the cell area."""
    return is_fill(master) or master == ENDCAP


def cells_needed():
    """Every OGRIS logic cell (inverters, buffers, clock buffers of every family and drive, the
    latches, tie cells) and the fill cells; for the hybrid block the hardened latches and fill."""
    if HYBRID:
        return ["ogris_dice_lat_x1", "ogris_fill_1", "ogris_fill_2", "ogris_fill_4", "ogris_nstvb_lat_x1",
                "ogris_st_lat_x1", ENDCAP]
    names = [n for n in registry.CELLS if re.match(r"ogris_(cmos|st|nstvb)_(inv|buf|clkbuf)_x\d+$", n)]
    names += ["ogris_tiehi", "ogris_tielo", "ogris_fill_1", "ogris_fill_2", "ogris_fill_4", ENDCAP]
    missing = [n for n in LATCHES if n not in registry.CELLS]
    if missing:
        raise BlockError(f"no cell {', '.join(missing)} in the registry")
    return sorted(names + list(LATCHES))


def expect():
    """What the block must hold (signoff_problems): at least so many of each latch and in all, the
    masters each placed at least once, the prefix of every master, the buffers CTS may use (the
    platform's CTS_BUF_LIST; the hybrid's CTS_ARGS -buf_list). The hybrid block: each of its three
    latch kinds, kit cells allowed."""
    if HYBRID:
        bufs = re.search(r"-buf_list \{([^}]*)\}", (BLOCK / "hybrid" / "config.mk").read_text()).group(1)
        kinds = {n: 1 for n in LATCHES if n != "ogris_cmos_lat_x1"}
        return {"latches": kinds, "total": len(kinds), "cells": [], "prefix": "", "cts_buffers": bufs.split()}
    bufs = re.search(r"^export CTS_BUF_LIST \?= (.*)$", (BLOCK / "platform" / "config.mk").read_text(), re.M).group(1)
    cells = [n for n in cells_needed() if n != ENDCAP and n not in LATCHES]     # end caps: one per row end
    return {"latches": CHAIN_MIN, "total": CHAIN_TOTAL_MIN, "cells": cells, "prefix": "ogris_", "cts_buffers": bufs.split()}


NUMBER = (int, float)
# what signoff_problems reads from a summary, by kind (a summary missing one, or holding another
# kind, is refused: BlockError naming it)
SUMMARY = {"drc": dict, "lvs_match": bool, "lvs_problems": list, "rings": dict, "power_grid": dict,
           "cells": dict, "ogris_rows": int, "cts": dict, "spec_problems": list, "timing": dict}
TIMED = {"setup_ns": NUMBER, "hold_ns": NUMBER, "latch_setup_ns": NUMBER, "latch_hold_ns": NUMBER,
         "drv": dict, "latches_borrowing": int, "latches": int, "clocks": dict}


def _need(v, kind, where):
    """v, when it is of this kind (a bool is no number; a number is finite); BlockError naming where."""
    ok = isinstance(v, kind) and (kind is bool or not isinstance(v, bool))
    if ok and kind in (int, NUMBER):
        ok = math.isfinite(v)
    if not ok:
        name = {bool: "true or false", int: "a whole number", NUMBER: "a number"}.get(kind) or kind.__name__
        raise BlockError(f"summary: {where} is {'missing' if v is None else repr(v)}; {name} required")
    return v


def check_summary(s):
    """Refuse a summary that lacks a figure signoff_problems reads or holds one of another kind
    (BlockError naming it): a check that cannot read its input fails, never passes."""
    _need(s, dict, "the summary")
    for k, kind in SUMMARY.items():
        _need(s.get(k), kind, k)
    for k, v in s["drc"].items():
        _need(v, int, f"drc {k}")
    for m, v in s["cells"].items():
        _need(v, int, f"cells {m}")
    for k, kind in (("figure", str), ("problems", list), ("nmos", int), ("pmos", int)):
        _need(s["rings"].get(k), kind, f"rings {k}")
    for k in ("nets", "buffers"):
        _need(s["cts"].get(k), dict, f"cts {k}")
    for n, v in s["cts"]["nets"].items():
        _need(_need(v, dict, f"cts nets {n}").get("sinks"), int, f"cts nets {n} sinks")
    for c, t in s["timing"].items():
        for k, kind in TIMED.items():
            _need(_need(t, dict, f"timing {c}").get(k), kind, f"timing {c} {k}")
        for k in DRV_KINDS:
            _need(t["drv"].get(k), int, f"timing {c} drv {k}")
        for n, v in t["clocks"].items():
            for k in ("insertion_min_ns", "insertion_max_ns", "skew_ns"):
                _need(_need(v, dict, f"timing {c} clock {n}").get(k), NUMBER, f"timing {c} clock {n} {k}")


def signoff_problems(s, want):
    """Every reason the block's summary `s` (summary.json) does not sign off, one line each; []
    when it does. `want`: expect(). DRC markers, LVS, the power grid of each net; the cells, the
    latch chain and its clock trees; per corner the WNS and the latch chain's setup and hold slack
    (strictly above SLACK_MIN_NS), max slew/capacitance violators, latches borrowing, insertion
    delay and skew per clock. BlockError when the summary lacks a figure or holds one that is not
    of its kind (check_summary)."""
    check_summary(s)
    p = []
    if sum(s["drc"].values()) > DRC_MAX:
        p.append(f"DRC {sum(s['drc'].values())} markers: " + ", ".join(f"{k} {v}" for k, v in sorted(s["drc"].items())))
    if not s["lvs_match"]:
        p.append("LVS mismatch: " + "; ".join(s["lvs_problems"][:3]))
    if s["rings"]["problems"] or not s["rings"]["nmos"] or not s["rings"]["pmos"]:
        p.append(f"rings: {s['rings']['figure']} ({s['rings']['nmos']} NMOS, {s['rings']['pmos']} PMOS judged)"
                 + "".join(f"; {q}" for q in s["rings"]["problems"][:2]))
    p += [f"power grid {n}: {s['power_grid'].get(n, 'not checked')}" for n in PG_NETS if s["power_grid"].get(n) != "OK"]
    cells = s["cells"]
    lat = {m: cells.get(m, 0) for m in LATCHES}
    nlat = sum(lat.values())
    p += [f"{lat[m]} {m}, at least {k} wanted" for m, k in want["latches"].items() if lat[m] < k]
    if nlat < want["total"]:
        p.append(f"{nlat} latches, at least {want['total']} wanted")
    missing = [m for m in want["cells"] if not cells.get(m)]
    if missing:
        p.append("not in the block: " + ", ".join(missing))
    if not any(is_fill(m) for m in cells):
        p.append("no fill cell in the block")
    if not s["ogris_rows"] or cells.get(ENDCAP, 0) != 2 * s["ogris_rows"]:
        p.append(f"{cells.get(ENDCAP, 0)} end caps ({ENDCAP}) for {s['ogris_rows']} OGRIS rows: one at each row end wanted")
    foreign = [m for m in cells if not m.startswith(want["prefix"])]
    if foreign:
        p.append(f"not {want['prefix']} cells: " + ", ".join(foreign))
    nets = s["cts"]["nets"]
    if sorted(nets) != sorted(CLOCKS):
        p.append(f"clock trees for {sorted(nets)}, wanted {list(CLOCKS)}")
    if sum(v["sinks"] for v in nets.values()) != nlat:
        p.append(f"{sum(v['sinks'] for v in nets.values())} clock tree sinks for {nlat} latches")
    bad = [m for m in s["cts"]["buffers"] if m not in want["cts_buffers"]]
    if not s["cts"]["buffers"] or bad:
        p.append(f"clock buffers {sorted(s['cts']['buffers'])}, wanted from {want['cts_buffers']}")
    p += [f"spec: {q}" for q in s["spec_problems"]]
    skew_max = block_spec()["clock_skew_max_ns"]
    for c in CORNERS:
        t = s["timing"].get(c)
        if t is None:
            p.append(f"{c}: not timed")
            continue
        checks = SPEC["corner"][c]["checks"]
        for k, what, check in (("setup_ns", "WNS setup", "setup"), ("hold_ns", "WNS hold", "hold"),
                               ("latch_setup_ns", "latch setup", "setup"), ("latch_hold_ns", "latch hold", "hold")):
            if check in checks and not t[k] > SLACK_MIN_NS:
                p.append(f"{c} {what} slack {t[k]} ns, not above {SLACK_MIN_NS} ns"
                         + (f" ({t[k[:-3] + '_path']})" if k[:-3] + "_path" in t else ""))
        for kind in DRV_KINDS:
            if t["drv"][kind] > DRV_MAX:
                p.append(f"{c} {t['drv'][kind]} max {kind} violations, at most {DRV_MAX}")
        if t["latches_borrowing"] > BORROW_MAX:
            p.append(f"{c} {t['latches_borrowing']} latches borrow time, at most {BORROW_MAX}")
        if t["latches"] != nlat:
            p.append(f"{c} {t['latches']} latches timed, {nlat} in the block")
        if sorted(t["clocks"]) != sorted(CLOCKS):
            p.append(f"{c} latency of clocks {sorted(t['clocks'])}, wanted {list(CLOCKS)}")
        for k, v in t["clocks"].items():
            if not 0 < v["insertion_min_ns"] <= v["insertion_max_ns"] or v["skew_ns"] < 0:
                p.append(f"{c} clock {k}: insertion {v['insertion_min_ns']}-{v['insertion_max_ns']} ns,"
                         f" skew {v['skew_ns']} ns (0 < min <= max, skew >= 0)")
            elif v["skew_ns"] > skew_max:
                p.append(f"{c} clock {k}: skew {v['skew_ns']} ns, above the spec's {skew_max} ns")
    return p


def ensure_cells(names):
    try:
        require_clean(names)
        return "on record"
    except ValueError:
        ok, _ = build(names, jobs=min(3, len(os.sched_getaffinity(0))), echo=lambda s: print(s, flush=True))
        if not ok:
            raise BlockError("ogris build failed for the block's cells (see above)")
        return "built"


def merged_lef(names):
    """Site LEF + each cell's LEF from lib/lef as one library LEF (ORFS takes one SC_LEF)."""
    lefdir = ROOT / "lib" / "lef"
    parts = [(lefdir / "ogris_site.lef").read_text()]
    for n in names:
        p = lefdir / f"{n}.lef"
        if not p.exists():
            raise BlockError(f"no LEF {p.relative_to(ROOT)} for {n}: run `ogris lib --lef-only`")
        parts.append(p.read_text())
    body = []
    for i, t in enumerate(parts):
        t = t.replace("END LIBRARY", "")
        if i:
            t = re.sub(r"^(VERSION|BUSBITCHARS|DIVIDERCHAR)[^\n]*\n", "", t, flags=re.M)
        body.append(t.strip() + "\n")
    out = OUT / "lib" / "ogris_merged.lef"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(body) + "\nEND LIBRARY\n")
    return out


def flow_env(names, lef):
    flow = os.environ.get("FLOW_HOME")
    if not flow or not Path(flow, "Makefile").exists():
        raise BlockError(f"FLOW_HOME={flow!r} holds no OpenROAD-flow-scripts Makefile")
    env = dict(os.environ, PDK_ROOT=str(tech.pdk_root()), TMPDIR=os.environ.get("TMPDIR", "/tmp"))
    args = [f"DESIGN_CONFIG={DESIGN}", f"WORK_HOME={OUT / 'orfs'}",
            f"OGRIS_BLOCK={BLOCK}", f"OGRIS_MERGED_LEF={lef}", f"OGRIS_LIBERTY={ROOT / 'lib' / 'liberty'}",
            f"OGRIS_SDC={sdc_path()}",
            "OGRIS_GDS_FILES=" + " ".join(str(gds_path(n)) for n in names)]
    return flow, env, args


def run_flow(flow, env, args, timeout=FLOW_STOP_S):
    """ORFS `make` to the routed block; BlockError when it fails, RuntimeError naming `make` when
    it is stopped after `timeout` seconds."""
    orfs = OUT / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    log = OUT / "flow.log"
    with open(log, "w") as f:
        p = run_stopped(["make", "-f", f"{flow}/Makefile", *args], f"ORFS flow (log {log})", timeout,
                        stdout=f, stderr=subprocess.STDOUT, env=env, cwd=OUT)
    if p.returncode:
        tail = [ln for ln in log.read_text(errors="replace").splitlines() if "ERROR" in ln or "Error" in ln]
        raise BlockError(f"ORFS flow failed (exit {p.returncode}): {(tail or ['see log'])[-1][:200]} ({log})")
    res = orfs / "results" / "ihp-sg13g2" / TOP / "base"
    for f in ("6_final.gds", "6_final.odb", "6_final.v", "6_final.spef"):
        if not (res / f).exists():
            raise BlockError(f"ORFS wrote no {f} in {res}")
    return res


def openroad_checks(res, names):
    """check_power_grid for VDD, VSS and VDD1; write_cdl; area, utilisation, cells used."""
    d = OUT / "signoff"
    d.mkdir(parents=True, exist_ok=True)
    masters = d / "masters.cdl"     # write_cdl wants the masters' netlists: the cells' xschem CDLs
    txt = [(kit_cells() / "cdl" / "sg13g2_stdcell.cdl").read_text()] if HYBRID else []
    for n in names:
        p = netlist_path(n)
        if p.exists():
            txt.append(p.read_text())
        else:    # device-less cells (fill): an empty subckt with the LEF's supply pins
            txt.append(f".subckt {n} VDD VSS\n.ends\n")
    masters.write_text("\n".join(txt))
    tcl = d / "checks.tcl"
    tcl.write_text(f"""
read_db {res / '6_final.odb'}
foreach n {{VDD VSS VDD1}} {{
  if {{[catch {{check_power_grid -net $n}} e]}} {{ puts "PGRID $n FAIL $e" }} else {{ puts "PGRID $n OK" }}
}}
write_cdl -masters {masters} -include_fillers {d / 'top.cdl'}
set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDefUnits]
foreach inst [$block getInsts] {{
  set m [$inst getMaster]
  set a [expr {{[$m getWidth] * [$m getHeight] / double($dbu * $dbu)}}]
  puts "INST [$m getName] $a"
}}
puts "CORE [expr {{[$core dx] * [$core dy] / double($dbu * $dbu)}}]"
foreach row [$block getRows] {{ if {{[[$row getSite] getName] eq "{tech.SITE_NAME}"}} {{ puts "OGRISROW [$row getName]" }} }}
exit
""")
    log = d / "checks.log"
    run_tool(["openroad", "-no_splash", "-exit", str(tcl)], log, "openroad checks")
    out = log.read_text(errors="replace")
    pg = dict(re.findall(r"^PGRID (\S+) (OK|FAIL)", out, re.M))
    if set(pg) != {"VDD", "VSS", "VDD1"}:
        raise BlockError(f"check_power_grid did not report every net ({log})")
    insts = re.findall(r"^INST (\S+) (\S+)", out, re.M)
    core = float(re.search(r"^CORE (\S+)", out, re.M).group(1))
    used = {}
    for m, a in insts:
        used.setdefault(m, [0, 0.0])
        used[m][0] += 1
        used[m][1] += float(a)
    logic = {m: v for m, v in used.items() if not is_physical(m)}
    area = sum(v[1] for v in logic.values())
    # the LVS netlist: every master's CDL in front of the block's
    lvs_cdl = d / f"{TOP}.cdl"
    lvs_cdl.write_text(masters.read_text() + "\n" + (d / "top.cdl").read_text())
    return {"power_grid": pg, "cells": {m: v[0] for m, v in sorted(used.items())},
            "ogris_rows": len(re.findall(r"^OGRISROW ", out, re.M)),
            "area_um2": round(area, 2), "core_um2": round(core, 1), "util": round(area / core, 4),
            "lvs_netlist": str(lvs_cdl)}


def ring_check(gds):
    """The guard rings of the routed block (verify.rings, framed: every OGRIS row closed by its end
    caps, every tie within reach of a contact to its rail); in the hybrid block the devices of the
    OGRIS cells only (the kit's rows have no rings). {figure, problems (the first 20), nmos, pmos}."""
    r = rings.check_gds(gds, framed=True, prefix="ogris_" if HYBRID else None)
    return {"figure": rings.figure(k for k, _ in r.markers), "problems": r.problems[:20],
            "nmos": r.nmos, "pmos": r.pmos}


def run_lvs_deep(gds, cdl, run_dir):
    run_dir = fresh_dir(run_dir)
    script = tech.techdir() / "klayout/tech/lvs/run_lvs.py"
    t = time.time()
    run_tool([kit_python(), str(script), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={TOP}",
              f"--run_dir={run_dir}", "--run_mode=deep"], run_dir / "lvs.out", "kit LVS", ok=(0, 1))
    out = (run_dir / "lvs.out").read_text(errors="replace")
    if "Traceback" in out or "execution failed" in out:
        raise BlockError(f"kit LVS crashed (see {run_dir / 'lvs.out'})")
    r = parse_lvs(run_dir, TOP)
    return r, time.time() - t


def sdc_path():
    return OUT / "constraints" / f"{TOP}.sdc"


def write_block_sdc():
    """The block's SDC, written from the spec (the flow and the sign-off STA read this file)."""
    path = sdc_path()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(blockspec.write_sdc(SPEC, TOP))
    return path


def liberties(corner):
    """The Liberty files timed at a corner: the kit's first in the hybrid block, then OGRIS's."""
    kit = [kit_cells() / "lib" / KIT_LIB[corner]] if HYBRID else []
    return kit + [ROOT / "lib" / "liberty" / CORNERS[corner]]


def spef_path(res, corner):
    """The SPEF of the corner's RC set: the flow's own extraction, or the re-extracted, scaled one."""
    name, rc = blockspec.rc_of(SPEC, corner)
    return res / "6_final.spef" if rc["source"] == "flow" else OUT / "rc" / f"{name}.spef"


def corner_spefs(res):
    """{corner: SPEF}: for each RC set the spec scales, the routed block re-extracted with the
    platform's OpenRCX rules and every R and C scaled (adjust_rc) by its factors."""
    rules = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "rcx_patterns.rules"
    if not rules.exists():
        raise BlockError(f"no OpenRCX rules {rules}")
    out, done = {}, set()
    for c in CORNERS:
        name, rc = blockspec.rc_of(SPEC, c)
        path = out[c] = spef_path(res, c)
        if rc["source"] == "flow" or name in done:
            continue
        done.add(name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.unlink(missing_ok=True)
        tcl = path.with_suffix(".tcl")
        tcl.write_text(f"""read_db {res / '6_final.odb'}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
adjust_rc -res_factor {rc['r_factor']} -cc_factor {rc['c_factor']} -gndc_factor {rc['c_factor']}
write_spef {path}
exit
""")
        run_tool(["openroad", "-no_splash", "-exit", str(tcl)], path.with_suffix(".log"), f"OpenRCX {name}")
        if not path.exists():
            raise BlockError(f"OpenRCX wrote no {path}")
    return out


def sta_load(res, corner, sdc=None):
    """OpenSTA commands that load the routed block at one corner: its Liberty, the netlist, the
    spec's SDC, the SPEF of the corner's RC set."""
    libs = "".join(f"read_liberty {p}\n" for p in liberties(corner))
    return f"""
{libs}read_verilog {res / '6_final.v'}
link_design {TOP}
read_sdc {sdc or sdc_path()}
read_spef {spef_path(res, corner)}
set_propagated_clock [all_clocks]
"""


def sta(res, corner, sdc=None, outdir=None):
    """OpenSTA at one corner: worst setup/hold slack of the block (and its path) and of the latch
    chain (the latches' D pins), each output's setup slack, the latch endpoints that borrow time,
    max slew/capacitance/fanout violators, and per clock the insertion delay (min/max network
    latency to its latches) and skew (report_clock_latency)."""
    d = Path(outdir or OUT / "sta")
    d.mkdir(parents=True, exist_ok=True)
    tcl = d / f"{corner}.tcl"
    tcl.write_text(sta_load(res, corner, sdc) + f"""
puts "SETUP [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "HOLD [sta::format_time [sta::worst_slack_cmd min] 4]"
foreach {{k dl}} {{SETUP max HOLD min}} {{
  set p [lindex [find_timing_paths -path_delay $dl -group_path_count 1 -sort_by_slack] 0]
  puts "PATH_$k [get_full_name [get_property $p startpoint]] [get_full_name [get_property $p endpoint]]"
}}
foreach o [all_outputs] {{
  set p [lindex [find_timing_paths -to $o -path_delay max] 0]
  if {{$p ne ""}} {{ puts "OUTPUT [get_full_name $o] [get_property $p slack]" }}
}}
set ld [all_registers -level_sensitive -data_pins]
puts "LATCHES [llength $ld]"
foreach {{k dl}} {{SETUP max HOLD min}} {{
  set ps [find_timing_paths -to $ld -path_delay $dl -group_path_count 1000 -endpoint_path_count 1 -sort_by_slack]
  set p [lindex $ps 0]
  puts "LATCH_$k [llength $ps] [get_property $p slack] [get_full_name [get_property $p endpoint]]"
}}
puts "BEGIN_LATCH_PATHS"
report_checks -to $ld -path_delay max -group_path_count 1000 -endpoint_path_count 1 -format full -digits 4
puts "END_LATCH_PATHS"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_clock_latency -clock [get_clocks {{{' '.join(CLOCKS)}}}] -digits 4
foreach k {{slew capacitance fanout}} {{
  puts "BEGIN_DRV_$k"
  report_check_types -max_$k -violators
  puts "END_DRV_$k"
}}
""")
    log = d / f"{corner}.log"
    run_tool(["sta", "-no_splash", "-exit", str(tcl)], log, f"OpenSTA {corner}")
    out = log.read_text(errors="replace")
    if re.search(r"^(Error|\[ERROR)", out, re.M):
        raise BlockError(f"OpenSTA {corner}: {re.search(r'^(Error|.ERROR).*', out, re.M).group(0)[:160]}")
    return parse_sta(out, log)


def _section(out, name, log):
    m = re.search(rf"^BEGIN_{name}\n(.*?)^END_{name}$", out, re.M | re.S)
    if not m:
        raise BlockError(f"OpenSTA: no {name} section ({log})")
    return m.group(1)


def _sta_number(text, what, log, kind=float):
    """A number OpenSTA printed: BlockError naming the line and the log when it is not one."""
    try:
        v = kind(text)
    except (TypeError, ValueError):
        v = None
    if v is None or v != v or v in (float("inf"), float("-inf")):
        raise BlockError(f"OpenSTA: {what} '{text}' is not a number ({log})")
    return v


def _sta_line(out, key, log, n):
    """The first n fields after `key` on its line of the log; BlockError naming the line when it is
    missing or shorter."""
    m = re.search(rf"^{key}[ \t]+(.*)$", out, re.M)
    if not m or len(m.group(1).split()) < n:
        raise BlockError(f"OpenSTA: no '{key}' line with {n} fields ({log})")
    return m.group(1).split()[:n]


def parse_sta(out, log):
    setup = _sta_number(_sta_line(out, "SETUP", log, 1)[0], "SETUP", log)
    hold = _sta_number(_sta_line(out, "HOLD", log, 1)[0], "HOLD", log)
    paths = {k: re.search(rf"^PATH_{k} (\S+) (\S+)$", out, re.M) for k in ("SETUP", "HOLD")}
    if not all(paths.values()):
        raise BlockError(f"OpenSTA: no worst setup or hold path ({log})")
    nlat = _sta_number(_sta_line(out, "LATCHES", log, 1)[0], "LATCHES", log, int)
    lat = {k: _sta_line(out, f"LATCH_{k}", log, 3) for k in ("SETUP", "HOLD")}
    for k, (n, slack, _) in lat.items():
        if _sta_number(n, f"LATCH_{k} count", log, int) != nlat:
            raise BlockError(f"OpenSTA: {n} {k.lower()} paths to the {nlat} latches ({log})")
        _sta_number(slack, f"LATCH_{k} slack", log)
    lpaths = _section(out, "LATCH_PATHS", log)
    if lpaths.count("Startpoint:") != nlat:
        raise BlockError(f"OpenSTA: {lpaths.count('Startpoint:')} setup paths reported for {nlat} latches ({log})")
    borrow = [float(v) for v in re.findall(r"^actual time borrow\s+(-?\d+\.\d+)$", lpaths, re.M)]
    if len(borrow) != nlat:         # one per latch path: a missing or unreadable one is no zero
        raise BlockError(f"OpenSTA: {len(borrow)} 'actual time borrow' figures for {nlat} latch paths ({log})")
    # report_check_types only: a violated timing path is no DRV
    drv = {k: _section(out, f"DRV_{k}", log).count("(VIOLATED)") for k in DRV_KINDS}
    clocks = {}
    for name, body in re.findall(r"^Clock (\S+)\nrise -> rise\n(.*?)\n\n", out, re.M | re.S):
        m = re.search(r"^\s*(\d+\.\d+)\s+(\d+\.\d+) latency\n\s*(\d+\.\d+) skew", body, re.M)
        if not m:
            raise BlockError(f"OpenSTA: no latency/skew of clock {name} ({log})")
        clocks[name] = {"insertion_min_ns": float(m.group(1)), "insertion_max_ns": float(m.group(2)),
                        "skew_ns": float(m.group(3))}
    return {"setup_ns": setup, "hold_ns": hold,
            "setup_path": " -> ".join(paths["SETUP"].groups()), "hold_path": " -> ".join(paths["HOLD"].groups()),
            "outputs": {m[0]: float(m[1]) for m in re.findall(r"^OUTPUT (\S+) (\S+)$", out, re.M)},
            "latches": nlat,
            "latch_setup_ns": float(lat["SETUP"][1]), "latch_setup_at": lat["SETUP"][2],
            "latch_hold_ns": float(lat["HOLD"][1]), "latch_hold_at": lat["HOLD"][2],
            "latches_borrowing": sum(1 for b in borrow if b > BORROW_NS), "clocks": clocks,
            "drv": drv, "log": str(log)}


def spec_problems(res, spefs):
    """What the flow and the sign-off STA used, against the spec: the SDC written from it and the
    one the flow ended with (6_final.sdc, OpenSTA's write_sdc), each STA script's Liberty, SPEF
    and SDC, each corner SPEF's total R and C over the typ extraction against its RC set's factors."""
    ports = blockspec.verilog_ports(rtl().read_text(), TOP)
    p = []
    for sdc in (sdc_path(), res / "6_final.sdc"):
        p += [f"{sdc.name}: {q}" for q in blockspec.sdc_problems(signoff_text(sdc, "SDC"), SPEC, TOP, ports)]
    typ_path = next(v for c, v in spefs.items() if blockspec.rc_of(SPEC, c)[1]["source"] == "flow")
    typ = signoff_text(typ_path, "typ SPEF")
    for c in CORNERS:
        p += blockspec.script_problems(signoff_text(OUT / "sta" / f"{c}.tcl", f"STA script {c}"), SPEC, c,
                                       liberties(c), spefs[c], sdc_path())
        try:
            p += blockspec.rc_problems(SPEC, c, blockspec.rc_ratio(typ, signoff_text(spefs[c], f"SPEF {c}")))
        except blockspec.SpecError as e:
            p.append(f"{c}: {e} ({typ_path.name} over {spefs[c].name})")
    return p


def signoff_text(path, what):
    """The text of a file the sign-off reads (an SDC, an STA script, a SPEF); BlockError naming it
    when it is missing or empty: a check without its input fails, never passes."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{what}: no {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise BlockError(f"{what}: {path} is empty")
    return text


def cts_report(res):
    """What CTS built, from its log (sinks and buffer levels per clock net) and the final netlist
    (the clock buffers and dummy loads it inserted, by master)."""
    log = OUT / "orfs" / "logs" / "ihp-sg13g2" / TOP / "base" / "4_1_cts.log"
    txt = log.read_text(errors="replace")
    sinks = dict(re.findall(r'CTS-0010\]\s+Clock net "(\S+)" has (\d+) sinks', txt))
    nets = {}
    for net, lo, hi, dummy in re.findall(r'CTS-0098\] Clock net "(\S+)"\n.*?CTS-0102\]\s+Path depth (\d+) - (\d+)\n'
                                         r'(?:\[INFO CTS-0207\]\s+Dummy loads inserted (\d+))?', txt, re.S):
        nets[net] = {"sinks": int(sinks.get(net, 0)), "depth": (int(lo), int(hi)), "dummy_loads": int(dummy or 0)}
    if not nets or set(nets) != set(sinks):
        raise BlockError(f"CTS built no clock tree for every clock net ({log})")
    bufs, loads = {}, {}
    for m, inst in re.findall(r"^\s*(\S+) (clkbuf_\S+|clkload\d+) \(", (res / "6_final.v").read_text(), re.M):
        d = loads if inst.startswith("clkload") else bufs
        d[m] = d.get(m, 0) + 1
    return {"nets": nets, "buffers": bufs, "dummy_loads": loads}


def clock_text(cts, timing):
    """CTS's trees (sinks, buffers, levels) and per clock insertion delay and skew at each corner."""
    bufs = " + ".join(f"{n} {m}" for m, n in sorted(cts["buffers"].items()))
    loads = " + ".join(f"{n} {m}" for m, n in sorted(cts["dummy_loads"].items())) or "none"
    out = [f"CTS {bufs} (dummy loads {loads}) for " + ", ".join(
        f"{c} {v['sinks']} sinks {v['depth'][0]}-{v['depth'][1]} levels" for c, v in cts["nets"].items())]
    out.append("insertion/skew " + ", ".join(f"{c} " + " ".join(
        f"{k} {v['insertion_min_ns']:.3f}-{v['insertion_max_ns']:.3f}/{v['skew_ns']:.3f}"
        for k, v in timing[c]["clocks"].items()) for c in CORNERS) + f" ns (skew limit {block_spec()['clock_skew_max_ns']:g})")
    return ", ".join(out)


def timing_text(timing):
    """Per corner WNS setup/hold, the latch chain's setup/hold, borrowing and max slew/cap/fanout
    violators; a figure in parentheses is not signed off at that corner (the spec's checks)."""
    def two(c, a, b):
        checks = SPEC["corner"][c]["checks"]
        t = timing[c]
        return "/".join(f"{t[k]:.3f}" if chk in checks else f"({t[k]:.3f})" for k, chk in ((a, "setup"), (b, "hold")))
    return (f"WNS setup/hold {', '.join(f'{c} ' + two(c, 'setup_ns', 'hold_ns') for c in CORNERS)} ns, "
            f"max slew/cap/fanout violations {' '.join(f'{c} ' + '/'.join(str(timing[c]['drv'][k]) for k in DRV_KINDS) for c in CORNERS)}, "
            f"{timing[next(iter(CORNERS))]['latches']} latches setup/hold "
            f"{', '.join(f'{c} ' + two(c, 'latch_setup_ns', 'latch_hold_ns') for c in CORNERS)} ns, "
            f"borrowing {'/'.join(str(timing[c]['latches_borrowing']) for c in CORNERS)}")


BLOCKS = {"ogris_demo": ("demonstrator", BUILD / "block"), "ogris_hybrid": ("hybrid", BUILD / "block_hybrid")}


def _fmt(t, k, checked):
    return f"{t[k]:.4f}" if checked else f"({t[k]:.4f})"


def timing_report(summaries):
    """reports/block-timing.md from each block's summary.json: the spec's values, per block and
    corner the sign-off figures (a figure in parentheses is not signed off at that corner), the
    setup slack at each output, the sign-off verdict."""
    out = ["# The blocks' timing against their spec", "",
           *(f"{s['run']}; {BLOCKS[top][0]} `{top}`" for top, s in summaries.items()), "",
           "Written by `block/run.py --report reports/block-timing.md` from `build/block/summary.json` and",
           "`build/block_hybrid/summary.json` (`make block`, `make block HYBRID=1`); the spec is `block/spec.toml`.",
           "A figure in parentheses is timed but not signed off at that corner (the spec's `checks`).", "",
           "## Corners", "", "| corner | Liberty | RC set | R x typ | C x typ | signed off |", "|---|---|---|---|---|---|"]
    for c, v in SPEC["corner"].items():
        name, rc = blockspec.rc_of(SPEC, c)
        out.append(f"| {c} | {v['liberty']} | {name} ({rc['source']}) | {rc['r_factor']:g} | {rc['c_factor']:g} |"
                   f" {', '.join(v['checks'])} |")
    out += ["", "## Spec per block", "", "| block | clocks (period, waveform) [ns] | uncertainty setup / hold [ns] |"
            " derate cell / net (early-late) | IO delay [ns] | input transition [ns] | load [pF] |"
            " max transition [ns] / capacitance [pF] / fanout | skew limit [ns] |", "|---|---|---|---|---|---|---|---|---|"]
    for top in summaries:
        b = SPEC["block"][top]
        clocks = "; ".join(f"{c['name']} {c['period_ns']:g} ({c['waveform_ns'][0]:g}-{c['waveform_ns'][1]:g})" for c in b["clock"])
        io = "; ".join(f"{k} {' '.join(x['ports'])} {x['delay_ns']:g} on {x['clock']}" for k in ("input", "output")
                       for x in b.get(k, []))
        out.append(f"| {top} | {clocks} | {b['setup_uncertainty_ns']:g} / {b['hold_uncertainty_ns']:g} |"
                   f" {b['cell_derate_early']:g}-{b['cell_derate_late']:g} / {b['net_derate_early']:g}-{b['net_derate_late']:g} |"
                   f" {io} | {b['input_transition_ns']:g} | {b['output_load_pf']:g} | {b['max_transition_ns']:g} /"
                   f" {b['max_capacitance_pf']:g} / {b['max_fanout']:g} | {b['clock_skew_max_ns']:g} |")
    out += ["", "## Sign-off timing", "",
            "| block corner | setup WNS [ns] | worst setup path | hold WNS [ns] | worst hold path | latch setup [ns] |"
            " latch hold [ns] | latches borrowing | max slew / cap / fanout violations | " +
            " | ".join(f"{c} insertion / skew [ns]" for c in CLOCKS) + " |", "|---" * (9 + len(CLOCKS)) + "|"]
    for top, s in summaries.items():
        for c in CORNERS:
            t, checks = s["timing"][c], SPEC["corner"][c]["checks"]
            out.append(f"| {top} {c} | {_fmt(t, 'setup_ns', 'setup' in checks)} | {t['setup_path']} |"
                       f" {_fmt(t, 'hold_ns', 'hold' in checks)} | {t['hold_path']} |"
                       f" {_fmt(t, 'latch_setup_ns', 'setup' in checks)} | {_fmt(t, 'latch_hold_ns', 'hold' in checks)} |"
                       f" {t['latches_borrowing']} | {' / '.join(str(t['drv'][k]) for k in DRV_KINDS)} | " +
                       " | ".join(f"{v['insertion_min_ns']:.4f}-{v['insertion_max_ns']:.4f} / {v['skew_ns']:.4f}"
                                  for v in (t["clocks"][k] for k in CLOCKS)) + " |")
    out += ["", "## Setup slack at each output [ns]", "", "| block output | " + " | ".join(CORNERS) + " |",
            "|---" * (1 + len(CORNERS)) + "|"]
    for top, s in summaries.items():
        for o in sorted(s["timing"][next(iter(CORNERS))]["outputs"]):
            out.append(f"| {top} {o} | " + " | ".join(
                _fmt(s["timing"][c]["outputs"], o, "setup" in SPEC["corner"][c]["checks"]) for c in CORNERS) + " |")
    out += ["", "## Verdict", ""]
    for top, s in summaries.items():
        out += [f"`{top}` ({BLOCKS[top][0]}): " + ("signed off" if not s["problems"] else
                f"NOT SIGNED OFF ({len(s['problems'])}): " + "; ".join(s["problems"])), "", "```", s["line"], "```", ""]
    return "\n".join(out)


def write_report(path):
    summaries = {}
    for top, (what, d) in BLOCKS.items():
        f = d / "summary.json"
        if not f.exists():
            raise BlockError(f"--report needs both blocks' summaries: no {f} (run `make block` and `make block HYBRID=1`)")
        try:
            summaries[top] = json.loads(f.read_text())
        except json.JSONDecodeError as e:
            raise BlockError(f"{f}: not JSON ({e})") from None
        if "spec_problems" not in summaries[top]:
            raise BlockError(f"{f} predates the block spec: run the block again")
        check_summary(summaries[top])
        if not isinstance(summaries[top].get("run"), str):
            raise BlockError(f"{f} names no run (a block run before the reports' run lines): run the block again")
    text = timing_report(summaries)
    tmp = Path(path).with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    print(f"wrote {path}")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="block/run.py", description=__doc__.splitlines()[0])
    ap.add_argument("--hybrid", action="store_true", help="the hybrid block (kit cells, OGRIS latches)")
    ap.add_argument("--report", metavar="FILE", help="write the timing report of both blocks from their summaries")
    args = ap.parse_args(argv)
    if args.report:
        return write_report(args.report)
    if args.hybrid:
        global TOP, OUT, DESIGN, HYBRID
        TOP, OUT, DESIGN, HYBRID = "ogris_hybrid", BUILD / "block_hybrid", BLOCK / "hybrid" / "config.mk", True
    n = len(os.sched_getaffinity(0))
    run = run_line("python block/run.py" + " --hybrid" * HYBRID, list(CORNERS),
                   f"the flow on {n} threads (ORFS NUM_CORES = nproc), the cells' builds on {min(3, n)} worker processes")
    t0 = time.time()
    names = cells_needed()
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "summary.json").unlink(missing_ok=True)     # no stale verdict if this run stops early
    how = ensure_cells(names)
    write_block_sdc()
    lef = merged_lef(names)
    flow, env, fargs = flow_env(names, lef)
    t_flow = time.time()
    res = run_flow(flow, env, fargs)
    t_flow = time.time() - t_flow
    info = openroad_checks(res, names)
    t = time.time()
    drc = run_drc(res / "6_final.gds", TOP, OUT / "drc")
    t_drc = time.time() - t
    lvs, t_lvs = run_lvs_deep(res / "6_final.gds", info["lvs_netlist"], OUT / "lvs")
    t = time.time()
    ring = ring_check(res / "6_final.gds")
    t_rings = time.time() - t
    spefs = corner_spefs(res)
    timing = {c: sta(res, c) for c in CORNERS}
    spec_p = spec_problems(res, spefs)
    cts = cts_report(res)
    wall = time.time() - t0
    ncells = sum(v for m, v in info["cells"].items() if not is_physical(m))
    drc_txt = "0" if drc.clean else ", ".join(f"{k} {v}" for k, v in sorted(drc.counts.items()))
    line = (f"block {TOP}: {ncells} cells ({len([m for m in info['cells'] if not is_physical(m)])} masters"
            f" + {sum(v for m, v in info['cells'].items() if is_fill(m))} fill"
            f" + {info['cells'].get(ENDCAP, 0)} end caps), "
            f"area {info['area_um2']} um2, util {100 * info['util']:.2f} %, "
            f"{timing_text(timing)}, {clock_text(cts, timing)}, "
            f"SDC/STA/RC {'as the spec' if not spec_p else f'{len(spec_p)} differences from the spec'}, "
            f"power grid {' '.join(f'{k} {v}' for k, v in info['power_grid'].items())}, "
            f"DRC {drc_txt}, LVS {'match' if lvs.match else 'MISMATCH'}, rings {ring['figure']}, "
            f"wall {wall:.0f} s (flow {t_flow:.0f}, DRC {t_drc:.0f}, LVS {t_lvs:.0f}, rings {t_rings:.0f})")
    summary = {"line": line, "run": run, "cells": info["cells"], "ogris_rows": info["ogris_rows"],
               "area_um2": info["area_um2"], "util": info["util"],
               "timing": timing, "cts": cts, "power_grid": info["power_grid"], "drc": drc.counts, "lvs_match": lvs.match,
               "lvs_problems": lvs.problems[:20], "rings": ring, "spec_problems": spec_p, "wall_s": round(wall, 1),
               "flow_s": round(t_flow, 1), "drc_s": round(t_drc, 1), "lvs_s": round(t_lvs, 1), "cells_from": how}
    problems = signoff_problems(summary, expect())
    summary["problems"] = problems
    (OUT / "summary.json").write_text(json.dumps(summary, indent=1))
    print(line)
    if not lvs.match:
        print("LVS: " + "; ".join(lvs.problems[:6]))
    for q in problems:
        print(f"NOT SIGNED OFF: {q}")
    return 1 if problems else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockError, RuntimeError) as e:
        print(f"block: {e}", file=sys.stderr)
        sys.exit(2)
