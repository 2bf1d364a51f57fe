"""Deliberate test bugs in a COPY of the routed block's GDS (build/block/orfs/.../6_final.gds):
at the first NST-VB cell (by instance name),
- ``vdd1-short``: its VDD1 bar extended on Metal2 over its VDD rail with a Via1 onto the rail (the
  short a power grid's via-stack pad would make);
- ``vdd1-open``: the Via2 that joins its VDD1 bar to its row strap removed (the pin left floating).
The block's sign-off LVS (block/run.py ``run_lvs_deep``) must give a mismatch on each copy:
tests/test_13_block.py ``test_block_lvs_catches_vdd1_fault``.
"""
import re

from ogris import tech
from ogris.verify.tools import run_tool

KINDS = ("vdd1-short", "vdd1-open")


def site(odb, workdir):
    """(instance, (x, y, VDD rail y) in um) of the first NST-VB cell's Via2 on its VDD1 bar, read
    from the routed database by OpenROAD."""
    tcl = workdir / "site.tcl"
    tcl.write_text(f"""
read_db {odb}
set block [ord::get_db_block]
set dbu [$block getDefUnits]
foreach inst [lsort -command {{apply {{{{a b}} {{string compare [$a getName] [$b getName]}}}}}} [$block getInsts]] {{
  set it [$inst findITerm VDD1]
  if {{$it == "NULL"}} {{ continue }}
  set b [$it getBBox]
  set ib [$inst getBBox]
  set x [expr {{([$b xMin] + [$b xMax]) / 2.0 / $dbu}}]
  set y [expr {{[$ib yMin] / double($dbu) + 2.52}}]
  set o [$inst getOrient]
  set rail [expr {{$o eq "R0" || $o eq "MY" ? [$ib yMax] / double($dbu) : [$ib yMin] / double($dbu)}}]
  puts "SITE [$inst getName] $x $y $rail"
  break
}}
exit
""")
    log = workdir / "site.log"
    run_tool(["openroad", "-no_splash", "-exit", str(tcl)], log, "openroad fault site")
    m = re.search(r"^SITE (\S+) (\S+) (\S+) (\S+)", log.read_text(), re.M)
    if not m:
        raise RuntimeError(f"no NST-VB cell in {odb} to plant a VDD1 fault in")
    return m.group(1), (float(m.group(2)), float(m.group(3)), float(m.group(4)))


def plant(gds, top, kind, at, out):
    """Deliberate test bug: the copy `out` of the routed GDS with fault `kind` (KINDS) at the site
    `at` (``site``); the block's LVS must not match it."""
    import klayout.db as kdb
    if kind not in KINDS:
        raise ValueError(f"unknown block fault '{kind}'; faults: {', '.join(KINDS)}")
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    x, y, rail_y = (round(v / ly.dbu) for v in at)
    if kind == "vdd1-short":
        m2 = ly.layer(*tech.LAYERS["Metal2.drawing"])
        v1 = ly.layer(*tech.LAYERS["Via1.drawing"])
        cell.shapes(m2).insert(kdb.Box(x - 135, min(y, rail_y) - 145, x + 135, max(y, rail_y) + 145))
        cell.shapes(v1).insert(kdb.Box(x - 95, rail_y - 95, x + 95, rail_y + 95))
    else:
        hit = [i for i in cell.each_inst() if i.cell.name.startswith("VIA_Via2")
               and (i.trans.disp.x, i.trans.disp.y) == (x, y)]
        if len(hit) != 1:
            raise RuntimeError(f"vdd1-open: {len(hit)} Via2 at the NST-VB cell's strap crossing, expected 1")
        hit[0].delete()
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out
