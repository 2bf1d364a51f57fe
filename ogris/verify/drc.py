"""Kit DRC (run_drc.py, main and maximal decks, --no_density), parsed from its report database.

The verdict comes from counting the markers in the .lyrdb, never from the exit code.
Many cells are checked in one run: they are placed apart in one layout and each marker
is attributed to the cell whose placement holds it.
"""
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as krdb

from .. import tech
from .tools import fresh_dir, kit_python, run_tool


@dataclass
class DrcResult:
    top: str
    counts: dict = field(default_factory=dict)      # rule -> markers
    markers: list = field(default_factory=list)     # (rule, DBox)
    by_cell: dict = field(default_factory=dict)     # placed cell -> {rule: count}

    @property
    def errors(self):
        return sum(self.counts.values())

    @property
    def clean(self):
        return self.errors == 0


def parse_lyrdb(path):
    db = krdb.ReportDatabase("drc")
    db.load(str(path))
    counts, markers = {}, []
    for item in db.each_item():
        rule = db.category_by_id(item.category_id()).name()
        cname = db.cell_by_id(item.cell_id()).name()
        counts[rule] = counts.get(rule, 0) + 1
        box = kdb.DBox()
        for v in item.each_value():
            if v.is_box():
                box += v.box()
            elif v.is_polygon():
                box += v.polygon().bbox()
            elif v.is_edge():
                box += kdb.DBox(v.edge().p1, v.edge().p2)
            elif v.is_edge_pair():
                box += v.edge_pair().bbox()
        markers.append((rule, box, cname))
    return counts, markers


def run_drc(gds, top, run_dir):
    """Run the kit's DRC on one top cell; return the parsed result."""
    run_dir = fresh_dir(run_dir)
    script = tech.techdir() / "klayout/tech/drc/run_drc.py"
    run_tool([kit_python(), str(script), f"--path={gds}", f"--topcell={top}",
              f"--run_dir={run_dir}", "--no_density"], run_dir / "drc.out", "kit DRC", ok=(0, 1))
    dbs = sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*_main.lyrdb"))
    if not dbs:
        raise RuntimeError(f"kit DRC wrote no report database in {run_dir} (see drc.out)")
    counts, markers = parse_lyrdb(dbs[0])
    return DrcResult(top, counts, markers)


def check_many(layout, top, placements, run_dir):
    """DRC one layout whose top cell holds `placements` (name -> DBox); markers by cell."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = run_dir / f"{top}.gds"
    layout.write(str(gds))
    res = run_drc(gds, top, run_dir / "drc")
    res.by_cell = {name: {} for name in placements}
    res.by_cell["(elsewhere)"] = {}
    for rule, box, cname in res.markers:
        # a marker reported inside a cell is that cell's own error; a marker in the top cell
        # belongs to every placement that holds it
        hits = [cname] if cname != top else [n for n, pb in placements.items()
                                              if pb.overlaps(box) or pb.contains(box.center())]
        for name in hits or ["(elsewhere)"]:
            d = res.by_cell.setdefault(name, {})
            d[rule] = d.get(rule, 0) + 1
    return res


# The rings' inner strips are contacted only in the tap cells; LU.d/LU.d1 allow 6 um of tie
# Activ beyond a contact, so ring contacts (tap legs) may be at most 12 um apart along a row.
TAP_PITCH_UM = 11.5


def _legs(cell):
    """x (um, from the cell's left edge) of the contacted P+ legs that close the rings in a cell:
    P+ Activ (Activ and pSD) that runs from the bottom strip to the top of the P+ ring."""
    ly = cell.layout()
    act = kdb.Region(cell.begin_shapes_rec(ly.layer(*tech.layer("Activ.drawing"))))
    psd = kdb.Region(cell.begin_shapes_rec(ly.layer(*tech.layer("pSD.drawing"))))
    x0 = _boundary(cell).left
    return sorted((p.bbox().center().x * ly.dbu - x0) for p in (act & psd).decompose_convex_to_region().each()
                  if p.bbox().height() > 1500 and p.bbox().width() < 2000)


def _boundary(cell):
    """prBoundary box of a cell (um)."""
    li = cell.layout().find_layer(*tech.layer("prBoundary.boundary"))
    return cell.dbbox_per_layer(li) if li is not None else cell.dbbox()


def qa_layout(gds_paths, tap="ogris_tap", top="ogris_qa", abutment=True):
    """The library QA layout: every cell between two tap cells, spaced apart (placement named
    after the cell), and an abutment array (placement "abutment"): one row per cell in which it
    stands beside every cell, as drawn and mirrored, rows alternately flipped to share rails,
    with tap cells at both ends of every row."""
    ly = kdb.Layout()
    ly.dbu = tech.DBU_UM
    topc = ly.create_cell(top)
    cells = {}
    for p in gds_paths:
        src = kdb.Layout()
        src.read(str(p))
        sc = src.top_cell()
        c = ly.create_cell(sc.name)
        c.copy_tree(sc)
        cells[sc.name] = c
    if tap not in cells:
        raise RuntimeError(f"library QA needs the tap cell {tap}")
    H = tech.ROW_H * tech.DBU_UM

    def place(name, x, y, mirror_x=False, flip=False):
        c = cells[name]
        w = _boundary(c).width()
        # mirror_x: mirror about the cell's vertical axis; flip: mirror about y (row flipped)
        if flip:
            t = kdb.DCplxTrans(1, 0, True, x, y + H) if not mirror_x else kdb.DCplxTrans(1, 180, False, x + w, y + H)
        else:
            t = kdb.DCplxTrans(1, 0, False, x, y) if not mirror_x else kdb.DCplxTrans(1, 180, True, x + w, y)
        topc.insert(kdb.DCellInstArray(c.cell_index(), t))
        return w

    placements = {}
    x = 0.0
    names = sorted(cells)
    for n in names:
        x0 = x
        x += place(tap, x, 0)
        x += place(n, x, 0)
        x += place(tap, x, 0)
        placements[n] = kdb.DBox(x0, -0.5, x, H + 0.5)
        x += 6.0
    if not abutment:
        return ly, top, placements
    y = 2 * H + 6.0
    y0 = y
    width = 0.0
    legs = {n: _legs(c) for n, c in cells.items()}
    for r, n in enumerate(names):
        flip = r % 2 == 1
        x = 0.0
        x += place(tap, x, y, flip=flip)
        last = x - tech.SITE_W * tech.DBU_UM      # x of the last ring contact (the tap's leg)

        def put(name, mirror):
            """Place a cell, after a tap cell if the rings would otherwise run more than
            TAP_PITCH_UM between contacts (as a tap-cell placer would)."""
            nonlocal x, last
            w = _boundary(cells[name]).width()
            first = x + (legs[name][0] if legs[name] else w + tech.SITE_W * tech.DBU_UM)
            if first - last > TAP_PITCH_UM:
                x += place(tap, x, y, flip=flip)
                last = x - tech.SITE_W * tech.DBU_UM
            x += place(name, x, y, mirror_x=mirror, flip=flip)
            if legs[name]:
                last = x - w + legs[name][-1]

        for k, other in enumerate(names):
            put(n, k % 2 == 1)
            put(other, k % 3 == 1)
        put(n, True)
        x += place(tap, x, y, flip=flip)
        width = max(width, x)
        y += H
    placements["abutment"] = kdb.DBox(0, y0 - 0.5, width, y + 0.5)
    return ly, top, placements
