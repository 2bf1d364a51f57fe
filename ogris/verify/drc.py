"""Kit DRC (run_drc.py, main and maximal decks, --no_density), parsed from its report database.

The verdict comes from counting the markers in the .lyrdb, never from the exit code.
Many cells are checked in one run: they are placed apart in one layout and each marker
is attributed to the cell whose placement holds it.
"""
import re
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


def deck_rules():
    """{deck: the rule names its output() calls report} of the kit's main deck (ihp-sg13g2.drc and
    its rule_decks/<chapter>/*.drc) and its maximal deck (rule_decks/sg13g2_maximal.drc)."""
    d = tech.techdir() / "klayout/tech/drc"
    name = re.compile(r"""output\(\s*["']([^"']+)["']""")
    decks = {"main": [d / "ihp-sg13g2.drc", *sorted(d.glob("rule_decks/*/*.drc"))],
             "maximal": [d / "rule_decks/sg13g2_maximal.drc"]}
    return {k: {r for f in files for r in name.findall(f.read_text())} for k, files in decks.items()}


def parse_lyrdb(path):
    """(rule -> markers, [(rule, DBox, cell)]) of a kit DRC report. An unreadable report, or one that
    lists none of a deck's rules (a deck that did not run, or whose report was lost in the merge)
    raises one line naming the report and the deck: never 0 markers."""
    db = krdb.ReportDatabase("drc")
    try:
        db.load(str(path))
    except RuntimeError as e:
        raise RuntimeError(f"kit DRC report {path} unreadable: {str(e).splitlines()[0]}") from None
    listed = {c.name() for c in db.each_category()}
    for deck, rules in deck_rules().items():
        if not listed & rules:
            raise RuntimeError(f"kit DRC report {path} lists none of the {deck} deck's {len(rules)} rules "
                               f"(a report lists every rule its deck ran)")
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


# klayout 0.30.8 crashes (SIGSEGV in a compound region operation of the sg13g2_maximal deck)
# when run_drc.py gives it one thread per core on the QA layout (twice in two runs with 8
# threads); one thread finished every time. Every rule still runs: only the thread count differs.
DRC_THREADS = 1


def run_drc(gds, top, run_dir):
    """Run the kit's DRC on one top cell; return the parsed result."""
    run_dir = fresh_dir(run_dir)
    script = tech.techdir() / "klayout/tech/drc/run_drc.py"
    run_tool([kit_python(), str(script), f"--path={gds}", f"--topcell={top}",
              f"--run_dir={run_dir}", "--no_density", f"--density_thr={DRC_THREADS}"], run_dir / "drc.out", "kit DRC", ok=(0, 1))
    # Both decks (main, sg13g2_maximal) run, so a finished run leaves the merged _full report.
    # A deck whose klayout crashed leaves a traceback and no merged report: that is a failure,
    # never a pass on the decks that did finish.
    out = (run_dir / "drc.out").read_text(errors="replace")
    if "Traceback" in out or "CalledProcessError" in out:
        last = [ln for ln in out.splitlines() if ln.strip()][-1].strip()
        raise RuntimeError(f"kit DRC crashed ({last[:160]}; see {run_dir / 'drc.out'})")
    dbs = sorted(run_dir.glob("*_full.lyrdb"))
    if len(dbs) != 1:
        raise RuntimeError(f"kit DRC wrote no merged report (*_full.lyrdb) in {run_dir} (see drc.out)")
    counts, markers = parse_lyrdb(dbs[0])
    return DrcResult(top, counts, markers)


# The QA layout is checked in parts, one kit DRC run per worker, in parallel: the kit DRC runs one
# thread (DRC_THREADS) and its time grows with the rows' length (the maximal deck's LU rules grow
# every contact 6 um inside the Activ, in 29 steps, along the rows' ring strips), so one run over
# the whole QA takes the sum of all. Each run also costs a fixed time for the cells it holds (about
# 100 s for every cell of the library, measured on the QA's parts), so there are no more parts than
# workers. A placement of many rows is cut into pieces of PART_ROWS rows that overlap by one row, so
# that every pair of neighbouring rows (the flipped rows' shared rails and wells) lies whole in one
# piece; a marker two pieces both report (same rule, same box) counts once.
PART_ROWS = 6


def pieces(placements, rows=PART_ROWS):
    """[(placement, DBox)]: each placement whole, or, when it holds more than rows + 1 rows of the
    row template, cut into pieces of rows + 1 rows, each sharing its last row with the next."""
    H = tech.ROW_H * tech.DBU_UM
    out = []
    for name, box in placements.items():
        n = round((box.height() - 1.0) / H)
        if n <= rows + 1:
            out.append((name, box))
            continue
        y0 = box.bottom + 0.5
        for i in range(0, n - 1, rows):
            top = y0 + min(i + rows + 1, n) * H
            out.append((name, kdb.DBox(box.left, y0 + i * H - 0.5, box.right, top + 0.5)))
    return out


def partition(layout, top, placements, parts):
    """The QA layout split into at most `parts` layouts of whole pieces (pieces(): placements, or
    row pieces of a tall one), balanced by the width of the instances they hold (longest first).
    Every instance of the top cell lies in at least one part; an instance outside every placement
    is an error (it would go unchecked). Returns [(kdb.Layout, top name, instances)]."""
    topc = layout.cell(top) if isinstance(top, str) else top
    insts = list(topc.each_inst())
    centres = [i.dbbox().center() for i in insts]
    work = []
    for name, box in pieces(placements):
        sel = [k for k, c in enumerate(centres) if box.contains(c)]
        work.append((sum(insts[k].dbbox().width() for k in sel), sel))
    placed = {k for _, sel in work for k in sel}
    lost = [insts[k] for k in range(len(insts)) if k not in placed]
    if lost:
        raise RuntimeError(f"{len(lost)} QA instances lie in no placement (first: "
                           f"{layout.cell(lost[0].cell_index).name} at {lost[0].dbbox().center()})")
    bins = [[0.0, []] for _ in range(max(1, min(parts, len(work))))]
    for w, sel in sorted(work, key=lambda t: -t[0]):
        b = min(bins, key=lambda t: t[0])
        b[0] += w
        b[1] += sel
    out = []
    for _, sel in bins:
        ly = kdb.Layout()
        ly.dbu = layout.dbu
        t = ly.create_cell(topc.name)
        made = {}
        for i in (insts[k] for k in sel):
            c = layout.cell(i.cell_index)
            if c.name not in made:
                made[c.name] = ly.create_cell(c.name)
                made[c.name].copy_tree(c)
            a = i.cell_inst.dup()
            a.cell_index = made[c.name].cell_index()
            t.insert(a)
        out.append((ly, t.name, len(sel)))
    return out


def check_many(layout, top, placements, run_dir, jobs=1):
    """DRC one layout whose top cell holds `placements` (name -> DBox) and attribute each marker to
    the placement (or the cell) that holds it: with jobs > 1, in parts (partition) run in parallel,
    each marker once."""
    from concurrent.futures import ThreadPoolExecutor
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    top = layout.cell(top).name if not isinstance(top, str) else top
    parts = partition(layout, top, placements, jobs) if jobs > 1 else [(layout, top, None)]

    def one(k):
        ly, t, _ = parts[k]
        d = run_dir / (f"part{k}" if len(parts) > 1 else "")
        d.mkdir(parents=True, exist_ok=True)
        gds = d / f"{t}.gds"
        ly.write(str(gds))
        return run_drc(gds, t, d / "drc")

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        results = list(ex.map(one, range(len(parts))))
    seen, markers, counts = set(), [], {}
    for r in results:
        for rule, box, cname in r.markers:
            key = (rule, round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4), cname)
            if key in seen:
                continue
            seen.add(key)
            markers.append((rule, box, cname))
            counts[rule] = counts.get(rule, 0) + 1
    res = DrcResult(top, counts, markers)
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


# Library QA as a placer sees it. The placement rule (README): cells of the ogris12t site abut in
# any order and orientation, with fill cells of any width between them, rows alternately
# flipped, any row width, and an end cap (the tap cell) at each row end, which closes the rows'
# guard rings. Every QA row starts and ends with one.
QA_SEED = 2026          # the random rows' seed (printed in their placement names)
QA_RANDOM_ROWS = 8
END_CAP = "ogris_tap"
FILLS = ("ogris_fill_1", "ogris_fill_2", "ogris_fill_4")
# rows a placer made that once failed: (name, [(cell, mirrored), ...]), end caps included
DIRECTED = [("row_nstvb_fill1_nstvb", [(END_CAP, False), ("ogris_nstvb_inv_x1", False),
                                       ("ogris_fill_1", False), ("ogris_nstvb_inv_x1", True),
                                       (END_CAP, False)])]


def capped(row):
    """A row (list of (cell, mirrored)) with an end cap at each end."""
    return [(END_CAP, False)] + list(row) + [(END_CAP, False)]


def _boundary(cell):
    """prBoundary box of a cell (um)."""
    li = cell.layout().find_layer(*tech.layer("prBoundary.boundary"))
    return cell.dbbox_per_layer(li) if li is not None else cell.dbbox()


def random_rows(names, seed=QA_SEED, rows=QA_RANDOM_ROWS):
    """Seeded random rows: each holds every cell once (fill and tap cells included) in random
    order, each cell mirrored or not at random, a fill cell of random width between some pairs,
    and an end cap at each end."""
    import random
    rng = random.Random(seed)
    fills = [f for f in FILLS if f in names]
    out = []
    for _ in range(rows):
        order = list(names)
        rng.shuffle(order)
        row = []
        for n in order:
            row.append((n, rng.random() < 0.5))
            if fills and rng.random() < 0.3:
                row.append((rng.choice(fills), False))
        out.append(capped(row))
    return out


def qa_layout(gds_paths, top="ogris_qa", abutment=True, seed=QA_SEED, rows=QA_RANDOM_ROWS,
              directed=DIRECTED):
    """The library QA layout. Placements (name -> box), each checked for zero markers and closed,
    contacted rings:
    - every cell alone between two end caps, spaced apart (placement named after the cell);
    - "abutment": one row per cell in which it stands beside every cell, as drawn and mirrored;
    - "fill_sandwich": per cell, fill | cell | fill | cell mirrored | fill for each fill width;
    - "random_s<seed>_r<k>": seeded random rows (random_rows);
    - the directed rows (DIRECTED, as given: their end caps are part of them).
    Every row but the directed ones starts and ends with an end cap (END_CAP, which must be among
    the layouts); rows of each group are stacked alternately flipped, so that neighbouring rows
    share rails."""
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

    if END_CAP not in cells:
        raise ValueError(f"the QA rows need the end cap {END_CAP}: no layout of it among {sorted(cells)}")
    placements = {}
    x = 0.0
    names = sorted(cells)
    for n in names:
        x0 = x
        for name, _ in capped([(n, False)]):
            x += place(name, x, 0)
        placements[n] = kdb.DBox(x0, -0.5, x, H + 0.5)
        x += 6.0
    if not abutment:
        return ly, top, placements

    y = [2 * H + 6.0]

    def group(label, row_list):
        """Stack rows (lists of (cell, mirrored)) alternately flipped; one placement box."""
        y0, width = y[0], 0.0
        for r, row in enumerate(row_list):
            x = 0.0
            for name, mirror in row:
                x += place(name, x, y[0], mirror_x=mirror, flip=r % 2 == 1)
            width = max(width, x)
            y[0] += H
        placements[label] = kdb.DBox(0, y0 - 0.5, width, y[0] + 0.5)
        y[0] += H + 6.0

    group("abutment", [capped([(n, False)] + [p for k, o in enumerate(names)
                                               for p in ((o, k % 3 == 1), (n, k % 2 == 0))])
                       for n in names])
    fills = [f for f in FILLS if f in cells]
    if fills:
        group("fill_sandwich", [capped([p for f in fills for p in ((f, False), (n, False), (f, False), (n, True))]
                                       + [(fills[0], False)]) for n in names])
    for k, row in enumerate(random_rows(names, seed, rows)):
        group(f"random_s{seed}_r{k}", [row, row[::-1]])
    for label, row in directed:
        if all(n in cells for n, _ in row):
            group(label, [row])
    return ly, top, placements


def members(ly, top, placements):
    """{placement: the names of the cells placed in it} (by the centre of each instance)."""
    out = {name: set() for name in placements}
    for inst in ly.cell(top).each_inst():
        c = inst.dbbox().center()
        for name, box in placements.items():
            if box.contains(c):
                out[name].add(inst.cell.name)
    return out
