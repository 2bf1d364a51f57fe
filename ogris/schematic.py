"""xschem schematics for OGRIS cells, and their xschem netlists (the LVS reference).

write_schematic(cell, folder) writes <cell>.sch/.sym from the registry (ogris.cells);
netlist(cell, outdir) runs xschem on cells/<cell>/<cell>.sch and checks the result.
"""
import os
import re
import tempfile
from pathlib import Path

from . import spicefile
from .verify.tools import run_stopped

REPO = Path(__file__).resolve().parent.parent
HEADER = "v {xschem version=3.4.7 file_version=1.2}\n"
XSCHEM_STOP_S = 120     # the stop of one xschem netlisting (0.07 s measured): only against a hang
PINSYM = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
# pin offsets at rotation 0 (x, y): D, G, S, B
OFFS = {"sg13_lv_nmos": ((20, -30), (-20, 0), (20, 30), (20, 0)),
        "sg13_lv_pmos": ((20, 30), (-20, 0), (20, -30), (20, 0))}
PITCH_X, ROW_Y, PIN_X, PIN_DY = 200, {"sg13_lv_pmos": -200, "sg13_lv_nmos": 0}, -400, 40


def um(nm):
    """nm -> xschem micron string: 1480 -> '1.48u'."""
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".") + "u"


def _write(path, text):
    path = Path(path)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=path.name + ".")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.chmod(tmp, 0o644)
    os.replace(tmp, path)


def sch_text(cell):
    out = [HEADER, "G {}\nK {}\nV {}\nS {}\nE {}\n"]
    for i, (p, d) in enumerate(cell.pins):          # file order = subckt order
        x, y = PIN_X, i * PIN_DY
        out.append(f"N {x} {y} {x + 60} {y} {{lab={p}}}\n")
        out.append(f"C {{{PINSYM[d]}}} {x} {y} 0 0 {{name=p{i} lab={p}}}\n")
        out.append(f"C {{lab_pin.sym}} {x + 60} {y} 0 1 {{name=lp{i} lab={p}}}\n")
    n = 0
    cols = {}
    for dev in cell.devices:
        col = cols[dev.model] = cols.get(dev.model, -1) + 1
        x, y = col * PITCH_X, ROW_Y[dev.model]
        out.append(f"C {{sg13g2_pr/{dev.model}.sym}} {x} {y} 0 0 {{name={dev.name} l={um(dev.l)} "
                   f"w={um(dev.w * dev.ng)} ng={dev.ng} m=1 model={dev.model} spiceprefix=X}}\n")
        for (dx, dy), net in zip(OFFS[dev.model], (dev.d, dev.g, dev.s, dev.b)):
            flip = 0 if dx < 0 else 1   # gate label text to the left, others to the right
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{n} sig_type=std_logic lab={net}}}\n")
            n += 1
    return "".join(out)


def sym_text(cell):
    left = [p for p in cell.pins if p[1] == "in"]
    right = [p for p in cell.pins if p[1] != "in"]
    h = 20 * max(len(left), len(right), 1)
    out = [HEADER, "G {}\n", 'K {type=subcircuit\nformat="@name @pinlist @symname"\n'
           'template="name=x1"\n}\n', "V {}\nS {}\nE {}\n",
           f"B 4 -40 -{h} 40 {h} {{}}\n", f"T {{@symname}} -35 -{h + 20} 0 0 0.2 0.2 {{}}\n",
           f"T {{@name}} -35 {h + 5} 0 0 0.2 0.2 {{}}\n"]
    for pins, x0, x1, tx, j in ((left, -60, -40, -35, 0), (right, 40, 60, 35, 1)):
        for i, (p, d) in enumerate(pins):
            y = -h + 20 + 40 * i if len(pins) > 1 else 0
            px = x0 if j == 0 else x1
            out.append(f"L 4 {x0} {y} {x1} {y} {{}}\n")
            out.append(f"B 5 {px - 2.5} {y - 2.5} {px + 2.5} {y + 2.5} {{name={p} dir={d}}}\n")
            out.append(f"T {{{p}}} {tx} {y - 6} 0 {j} 0.2 0.2 {{}}\n")
    return "".join(out)


def write_schematic(cell, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _write(folder / f"{cell.name}.sch", sch_text(cell))
    _write(folder / f"{cell.name}.sym", sym_text(cell))
    return folder / f"{cell.name}.sch"


def netlist(cell, outdir, lvs=True, sch=None, timeout=XSCHEM_STOP_S):
    """Netlist the cell's schematic with xschem into outdir/<name>.cdl (or .spice); return the path.
    RuntimeError when xschem cannot run, is stopped after `timeout` seconds or fails."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not Path(pdk).is_dir():
        raise RuntimeError(f"{cell.name}: PDK_ROOT is not set or missing; cannot netlist")
    rc = Path(pdk) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    sch = Path(sch).resolve() if sch else REPO / "cells" / cell.name / f"{cell.name}.sch"
    if not sch.is_file():
        raise RuntimeError(f"{cell.name}: schematic {sch} not found")
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    fname = f"{cell.name}.cdl" if lvs else f"{cell.name}.spice"
    tcl = ("set lvs_netlist 1; " if lvs else "") + "set top_is_subckt 1"
    with tempfile.TemporaryDirectory(dir=outdir, prefix=".xschem.") as tmp:
        # xschem creates its user folder ~/.xschem at start-up; xschem processes started together
        # on a machine without it race to create it and the losers exit 1 without a message.
        # Each run gets a HOME of its own (empty, private), so no run depends on or races for
        # the user's HOME.
        env = dict(os.environ, HOME=tmp)
        try:
            r = run_stopped(["xschem", "--rcfile", str(rc), "-n", "-s", "-q", "-x", "-o", tmp,
                             "-N", fname, "--tcl", tcl, str(sch)], cell.name, timeout,
                            capture_output=True, text=True, cwd=tmp, env=env)
        except OSError as e:
            raise RuntimeError(f"{cell.name}: xschem failed to run: {e}") from None
        if r.returncode:
            msg = (r.stderr.strip().splitlines() or ["no message"])[-1]
            raise RuntimeError(f"{cell.name}: xschem exited {r.returncode}: {msg}")
        src = Path(tmp) / fname
        if not src.is_file():
            raise RuntimeError(f"{cell.name}: xschem wrote no netlist {fname}")
        _check(cell, src.read_text(), lvs)
        dst = outdir / fname
        os.replace(src, dst)
    return dst


def _check(cell, text, lvs):
    pins = [p for p, _ in cell.pins]
    sub = re.search(rf"^\.subckt\s+{re.escape(cell.name)}\s+(.*)$", text, re.M | re.I)
    if not sub or sub.group(1).split() != pins:
        raise RuntimeError(f"{cell.name}: netlist lacks '.subckt {cell.name} {' '.join(pins)}'")
    devs = parse_devices(text)
    want = {("M" if lvs else "X") + d.name for d in cell.devices}
    if set(devs) != want or len(spicefile.read(text).devices) != len(cell.devices):
        raise RuntimeError(f"{cell.name}: netlist devices {sorted(devs)} != registry {sorted(want)}")


def parse_devices(text):
    """{instance: (model, d, g, s, b, w_total_nm, l_nm, ng)} from an xschem netlist's text or file
    (ogris.spicefile)."""
    return {d.inst: (d.model, d.d, d.g, d.s, d.b, d.w_nm, d.l_nm, d.ng) for d in spicefile.read(text).devices}


def expected_devices(cell, lvs=True):
    """The registry's devices in parse_devices form (total width = w per finger x ng)."""
    p = "M" if lvs else "X"
    return {p + d.name: (d.model, d.d, d.g, d.s, d.b, d.w * d.ng, d.l, d.ng) for d in cell.devices}


def compare(cell, netlist_path, lvs=True):
    """List of differences between a netlist and the registry (empty when equal); a netlist that
    is missing, has no .subckt or a device without a readable w or l raises one line naming it."""
    try:
        got = parse_devices(Path(netlist_path))
    except ValueError as e:
        raise ValueError(f"{netlist_path}: {e}") from None
    want = expected_devices(cell, lvs)
    return [f"{k}: netlist {got.get(k)} registry {want.get(k)}"
            for k in sorted(set(got) | set(want)) if got.get(k) != want.get(k)]
