"""LEF views, written from the built GDS (pins from the pin shapes and their labels), and a
checker that every LEF pin lies on the layout's metal of that net."""
import re
from pathlib import Path

import klayout.db as kdb

from .. import atomic
from .. import cells as registry
from .. import tech
from ..layout import boundary, read_gds, row

CLASS = {"tap": "CORE WELLTAP", "fill": "CORE SPACER", "tiehi": "CORE TIEHIGH", "tielo": "CORE TIELOW"}
DIRECTION = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}
USE = {"VDD": "POWER", "VDD1": "POWER", "VSS": "GROUND"}
LAYER = {"Metal1": ("Metal1.drawing", "Metal1.pin", "Metal1.text"),
         "Metal2": ("Metal2.drawing", "Metal2.pin", "Metal2.text")}


def _um(v):
    return f"{v * tech.DBU_UM:.3f}".rstrip("0").rstrip(".")


def _rect(b):
    return f"RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;"


def pin_shapes(gds):
    """{net: [(lef layer, Box)]} from the pin shapes that hold a label of that net; plus the top cell."""
    ly, top = read_gds(gds)
    pins = {}
    for lname, (_, pin, text) in LAYER.items():
        li_p, li_t = ly.find_layer(*tech.layer(pin)), ly.find_layer(*tech.layer(text))
        if li_p is None or li_t is None:
            continue
        labels = [(s.text.string, s.text.position()) for s in top.shapes(li_t).each() if s.is_text()]
        for s in top.shapes(li_p).each():
            box = s.bbox()
            for net, pos in labels:
                if box.contains(pos):
                    pins.setdefault(net, []).append((lname, box))
    return ly, top, pins


def track_problems(cell, gds):
    """Signal pins off the routing tracks, one line each: every signal pin of the cell needs a
    labelled Metal1 pin shape, and one of its shapes on the tracks (layout.row.pin_on_tracks; a pin
    may have several, as the DICE GATE's Metal1 escape)."""
    pins = pin_shapes(gds)[2]
    out = []
    for net, _ in cell.pins:
        boxes = [b for lname, b in pins.get(net, []) if lname == "Metal1"]
        if net in USE:
            continue
        if not boxes:
            out.append(f"{Path(gds).name}: signal pin {net} has no Metal1 pin shape labelled {net}")
        elif not any(row.pin_on_tracks(b) for b in boxes):
            out.append(f"{Path(gds).name}: pin {net} {[str(b) for b in boxes]} is off the routing tracks")
    return out


def site_lef():
    w, h = tech.SITE_W * tech.DBU_UM, tech.ROW_H * tech.DBU_UM
    return (f"VERSION 5.8 ;\nSITE {tech.SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {w:g} BY {h:g} ;\nEND {tech.SITE_NAME}\n\nEND LIBRARY\n")


def macro_lef(cell, gds):
    ly, top, pins = pin_shapes(gds)
    bnd = boundary(ly, top)
    out = [f"MACRO {cell.name}", f"  CLASS {CLASS.get(cell.function, 'CORE')} ;", "  ORIGIN 0 0 ;",
           f"  FOREIGN {cell.name} 0 0 ;", f"  SIZE {_um(bnd.width())} BY {_um(bnd.height())} ;",
           "  SYMMETRY X Y ;", f"  SITE {tech.SITE_NAME} ;"]
    for net, direction in cell.pins:
        if net not in pins:
            raise RuntimeError(f"{cell.name}: pin {net} has no labelled pin shape in {gds}")
        out += [f"  PIN {net}", f"    DIRECTION {DIRECTION[direction]} ;", f"    USE {USE.get(net, 'SIGNAL')} ;"]
        if net in USE:
            out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        for lname in LAYER:
            boxes = [b for l, b in pins[net] if l == lname]
            if boxes:
                out.append(f"      LAYER {lname} ;")
                out += [f"        {_rect(b)}" for b in sorted(boxes, key=lambda b: (b.left, b.bottom))]
        out += ["    END", f"  END {net}"]
    out.append("  OBS")
    for lname, (drawing, pin, _) in LAYER.items():
        metal = kdb.Region(top.begin_shapes_rec(ly.layer(*tech.layer(drawing)))).merged()
        obs = (metal - kdb.Region(top.begin_shapes_rec(ly.layer(*tech.layer(pin))))).merged()
        if not obs.is_empty():
            out.append(f"    LAYER {lname} ;")
            for poly in sorted(obs.decompose_trapezoids_to_region().each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
                out.append(f"      {_rect(poly.bbox())}")
    out += ["  END", f"END {cell.name}", ""]
    return "\n".join(out)


def texts(names, gds_path):
    """{file name: text}: ogris_site.lef and <cell>.lef for each cell (nothing written)."""
    out = {"ogris_site.lef": site_lef()}
    for n in names:
        out[f"{n}.lef"] = ("VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
                           + macro_lef(registry.CELLS[n], gds_path(n)) + "\nEND LIBRARY\n")
    return out


def write(names, gds_path, outdir):
    """Write <outdir>/<cell>.lef for each cell and ogris_site.lef (all or none); return the paths."""
    return atomic.write_all({Path(outdir) / f: t for f, t in texts(names, gds_path).items()})


_PIN = re.compile(r"PIN (\S+)(.*?)END \1", re.S)


def stale(fresh, committed_dir):
    """Names of the freshly written files whose committed copy in committed_dir is missing or not
    byte for byte equal."""
    old = {p.name: Path(committed_dir) / p.name for p in fresh}
    return [p.name for p in fresh if not old[p.name].exists() or old[p.name].read_bytes() != p.read_bytes()]


def check(lef_path, gds):
    """Problems (one line each) where a LEF pin rectangle is not on the layout's pin shape of its
    net (the rectangle's corners inside it, edges on its edges allowed), a PIN has no RECT, a line
    of its PORT no readable `LAYER name ;` or `RECT x1 y1 x2 y2 ;`, or a labelled layout pin has no
    PIN in the LEF."""
    _, _, pins = pin_shapes(gds)
    problems = []
    name = Path(lef_path).name
    text = Path(lef_path).read_text()
    in_lef = {net for net, _ in _PIN.findall(text)}
    problems += [f"{name}: layout pin {n} is not in the LEF" for n in sorted(set(pins) - in_lef)]
    for net, body in _PIN.findall(text):
        layer, rects = None, 0
        for line in body.split("PORT", 1)[-1].splitlines():
            w = line.split()
            if w[:1] == ["LAYER"]:
                layer = w[1] if len(w) == 3 and w[2] == ";" else ""
                if not layer:
                    problems.append(f"{name}: pin {net}: unreadable line '{line.strip()}' (want LAYER name ;)")
            if w[:1] != ["RECT"]:
                continue
            rects += 1
            if layer == "":          # its LAYER line is unreadable (one problem already)
                continue
            try:
                if len(w) != 6 or w[5] != ";":
                    raise ValueError
                x1, y1, x2, y2 = (round(float(v) / tech.DBU_UM) for v in w[1:5])
            except ValueError:
                problems.append(f"{name}: pin {net}: unreadable line '{line.strip()}' (want RECT x1 y1 x2 y2 ;)")
                continue
            box = kdb.Box(x1, y1, x2, y2)
            if not any(l == layer and b.contains(box.p1) and b.contains(box.p2) for l, b in pins.get(net, [])):
                problems.append(f"{name}: pin {net} {layer} rect {' '.join(w[1:5])} is not on its layout pin shape")
        if not rects:
            problems.append(f"{name}: pin {net} has no RECT (every PIN needs its shape)")
    return problems
