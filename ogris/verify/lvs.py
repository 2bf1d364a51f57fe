"""Kit KLayout LVS (run_lvs.py) against the xschem netlist, judged from its log and its lvsdb.

run_lvs.py exits 0 on a mismatch, so the exit code proves nothing: a cell matches only when
the log says the netlists match AND the lvsdb cross-reference has every circuit, pin, net and
device pair in state Match AND every schematic pin is paired with a layout pin of its name AND
the reference lists its ports in the cell's declared order.
(KLayout pairs a device whose W or L differs by any amount, 0.1 nm measured, as
MatchWithWarning: a device pair must be Match; nets may be MatchWithWarning, an ambiguous
pairing of symmetric nets.)

KLayout pairs pins by name, so a reference whose `.subckt` line lists the cell's ports in another
order still matches the layout; every bench, the Verilog model, the Liberty pins and any netlist that
instantiates the cell read that order by position. The adapter therefore also compares the reference's
port order with the cell's pin order as its family module declares it (``Cell.pins``): another order is
a mismatch, whatever the kit says.
"""
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import spicefile, tech
from .tools import fresh_dir, kit_python, run_tool

CONGRATS = "Congratulations! Netlists match."


@dataclass
class LvsResult:
    top: str
    match: bool
    problems: list = field(default_factory=list)   # one line each
    log: Path = None

    def summary(self):
        return "match" if self.match else "MISMATCH: " + "; ".join(self.problems[:6])


def _name(obj):
    if obj is None:
        return None
    n = obj.name
    n = n() if callable(n) else n
    return n or (obj.expanded_name() if hasattr(obj, "expanded_name") else n)


def _wl(dev):
    """'W/L' of a MOS device in um, '-' for none."""
    if dev is None:
        return "-"
    p = {d.name: dev.parameter(d.id()) for d in dev.device_class().parameter_definitions()}
    return f"{p.get('W', 0):g}/{p.get('L', 0):g}"


def parse(run_dir, top):
    run_dir = Path(run_dir)
    logs = [p for p in run_dir.glob("*.log") if not p.name.startswith("lvs_run_")]
    lvsdbs = sorted(run_dir.glob("*.lvsdb"))
    problems = []
    if not logs or not lvsdbs:
        return LvsResult(top, False, [f"LVS wrote no {'log (*.log)' if not logs else 'report (*.lvsdb)'} in {run_dir}"])
    text = logs[0].read_text(errors="replace")
    if CONGRATS not in text:
        problems.append(f"log {logs[0].name} does not say the netlists match")
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdbs[0]))
    except RuntimeError as e:
        return LvsResult(top, False, problems + [f"LVS report {lvsdbs[0]} unreadable: {str(e).splitlines()[0]}"], logs[0])
    xref = lvs.xref()
    if xref is None:
        return LvsResult(top, False, problems + [f"LVS report {lvsdbs[0]} holds no cross-reference"], logs[0])
    ok = {kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning}
    npairs = 0
    for cp in xref.each_circuit_pair():
        npairs += 1
        a, b = _name(cp.first()), _name(cp.second())
        if cp.status() not in ok:
            problems.append(f"circuit {a}/{b}: {cp.status()}")
        for pp in xref.each_pin_pair(cp):
            pa, pb = _name(pp.first()), _name(pp.second())
            if pp.first() is None or pp.second() is None:
                problems.append(f"port mismatch: layout pin {pa} / schematic pin {pb}")
            elif pa.upper() != pb.upper():
                problems.append(f"port mismatch: layout pin {pa} paired with schematic pin {pb}")
        for np_ in xref.each_net_pair(cp):
            if np_.status() not in ok:
                problems.append(f"net {_name(np_.first())}/{_name(np_.second())}: {np_.status()}")
        for dp in xref.each_device_pair(cp):
            if dp.status() != kdb.NetlistCrossReference.Match:
                problems.append(f"device {_name(dp.first())}/{_name(dp.second())}: {dp.status()} "
                                f"(W/L {_wl(dp.first())} vs {_wl(dp.second())})")
    if npairs == 0:
        problems.append("no circuit was compared")
    return LvsResult(top, not problems, problems, logs[0])


def port_order_problems(netlist, top, pins):
    """One line when the reference's `.subckt top` ports are not ``pins`` in that order, else []."""
    ports = spicefile.read(Path(netlist), top).ports
    if [p.upper() for p in ports] == [p.upper() for p in pins]:
        return []
    return [f"port order: reference .subckt {top} {' '.join(ports)}; the cell declares {' '.join(pins)}"]


def run_lvs(gds, netlist, top, run_dir, pins):
    """The kit LVS of cell `top` of a GDS against its reference netlist, and the reference's port order
    against ``pins`` (the cell's declared order): an LvsResult that matches only when both do. A layout
    or netlist that is missing, or a netlist without a readable .subckt `top`, is a mismatch with one
    line naming it (the kit's script is not run)."""
    if not Path(gds).is_file():
        return LvsResult(top, False, [f"no layout {gds} for LVS"])
    try:
        order = port_order_problems(netlist, top, pins)
    except (OSError, RuntimeError, ValueError) as e:
        return LvsResult(top, False, [f"reference netlist for LVS: {str(e).splitlines()[0]}"])
    run_dir = fresh_dir(run_dir)
    script = tech.techdir() / "klayout/tech/lvs/run_lvs.py"
    run_tool([kit_python(), str(script), f"--layout={gds}", f"--netlist={netlist}",
              f"--topcell={top}", f"--run_dir={run_dir}"], run_dir / "lvs.out", "kit LVS", ok=(0, 1))
    out = (run_dir / "lvs.out").read_text(errors="replace")
    if "Traceback" in out or "execution failed" in out:
        return LvsResult(top, False, order + [f"kit LVS crashed (see {run_dir / 'lvs.out'})"])
    res = parse(run_dir, top)
    return LvsResult(top, res.match and not order, order + res.problems, res.log)
