"""Liberty libraries read back and checked: a cell's block, a table and its indices (``block``,
``table``, ``table_index``), one point of a cell's delay arcs re-simulated at the slew and load
the library states for it and judged by ``resim_problems`` (``resimulate``, ``recheck``), the
text without the charge-study attributes (``without_qcrit``), those attributes read
(``qcrit_attrs``) and the lines in which two texts differ (``differences``, against a committed
file ``committed_differences``); a table, index or attribute missing or not a number is a
ValueError naming it; ``main``: regenerate
the libraries (``ogris.views.liberty.write``) and compare them with the committed ones:
``python -m ogris.views.liberty_read [-j N] [--no-qcrit] [--out DIR --check]``."""
import re
from pathlib import Path

from .. import cells as registry
from ..goals import finite, number
from ..sim import nldm, nldm_comb, nldm_latch, spice
from .liberty import LIB_CORNERS, LIB_NAME, roles, spec_of, write


def block(lib_text, cell):
    """A cell's block of the library text; ValueError naming the cell when the library has none."""
    start = lib_text.find(f"cell ({cell})")
    if start < 0:
        raise ValueError(f"no cell ({cell}) in the library")
    end = lib_text.find("\n  cell (", start + 1)
    return lib_text[start:end if end > 0 else None]


def _numbers(text, what):
    """The comma-separated numbers of a table's values or index; ValueError naming what when one is
    not a finite number."""
    try:
        out = [float(v) for v in text.split(",")]
    except ValueError:
        out = [float("nan")]
    if not all(map(finite, out)):
        raise ValueError(f"{what}: '{text[:60]}' holds a value that is not a number")
    return out


def _group(lib_text, cell, key, related=None):
    """The body of table `key` of a cell's first arc, or of the first timing group whose related
    pin is `related` and that has the table."""
    b = block(lib_text, cell)
    parts = [p for p in b.split("timing () {")[1:] if f'related_pin : "{related}"' in p] if related else [b]
    for part in parts:
        m = re.search(rf"\b{key} \((\w+)\) \{{([^}}]*)\}}", part)
        if m:
            return m.group(2)
    raise ValueError(f"no {key} table for {cell}" + (f" related to {related}" if related else ""))


def table(lib_text, cell, key, related=None):
    """The values of table `key` (cell_rise, cell_fall, ...) of a cell's first arc, as rows;
    ValueError naming the table when its values are missing, ragged or not numbers."""
    what = f"{cell} {key}" + (f" related to {related}" if related else "")
    m = re.search(r"values \(([^;]+)\) ;", _group(lib_text, cell, key, related))
    rows = [_numbers(row, f"{what} values") for row in re.findall(r'"([^"]+)"', m.group(1))] if m else []
    if not rows or len({len(r) for r in rows}) != 1:
        raise ValueError(f"{what}: no values, or rows of unequal length")
    return rows


def table_index(lib_text, cell, key, related=None):
    """(index_1, index_2) of table `key` of a cell's first arc: slews (ns) and loads (pF);
    ValueError naming the index when it is missing or not numbers."""
    what = f"{cell} {key}" + (f" related to {related}" if related else "")
    g = _group(lib_text, cell, key, related)
    found = [re.search(rf'index_{k} \("([^"]+)"\)', g) for k in (1, 2)]
    if not all(found):
        raise ValueError(f"{what}: no index_{1 if not found[0] else 2}")
    return tuple(_numbers(m.group(1), f"{what} index_{k}") for k, m in zip((1, 2), found))


RESIM_TOL = 0.10    # a table value within this part of its re-simulated value, either side
# (table, edge, figure): the four delay tables of an arc and the figure of the simulation for each
RESIM_KEYS = (("cell_rise", "rise", "delay"), ("cell_fall", "fall", "delay"),
              ("rise_transition", "rise", "transition"), ("fall_transition", "fall", "transition"))


def resimulate(arg):
    """Re-simulate one point (si, li) of a cell's delay arcs (a combinational cell's first arc; a
    latch's D->Q and GATE->Q) at the slew and load the library states for it. Returns
    (name, corner, [(arc, key, table value, simulated value)]), one entry per arc and RESIM_KEYS."""
    lib_path, name, corner, si, li = arg
    cell = registry.CELLS[name]
    text = Path(lib_path).read_text()
    spec = spec_of(cell)
    v1 = None
    m = re.search(r"voltage_map \(VDD1, ([\d.]+)\)", text)
    if m and cell.has_vdd1:
        v1 = float(m.group(1))
    rl = roles(cell)
    arc = None if rl else nldm_comb.comb_arcs(spec)[0]
    related, pin = ((rl["data"], rl["enable"]), rl["output"]) if rl else ((arc[0],), arc[2])
    read = {}                       # the tables are read (and refused) before any simulation
    for rel in related:
        slews, cl = table_index(text, name, "cell_rise", rel)
        rows = {key: table(text, name, key, rel) for key, _, _ in RESIM_KEYS}
        for key, v in rows.items():
            if (len(v), len(v[0])) != (len(slews), len(cl)):
                raise ValueError(f"{name} {key} related to {rel}: {len(v)} x {len(v[0])} values for its "
                                 f"{len(slews)} x {len(cl)} index")
        if not (si < len(slews) and li < len(cl)):
            raise ValueError(f"{name} {rel}: no table point [{si}][{li}] (index {len(slews)} x {len(cl)})")
        read[rel] = (slews[si], cl[li], {key: v[si][li] for key, v in rows.items()})
    from ..sim import qcrit
    b = nldm.Bench(qcrit.engine(), spec, corner, v1)
    if rl:
        lt = nldm_latch.Latch(b, rl)
        sims = {rl["data"]: lt.d_to_q, rl["enable"]: lt.g_to_q}
    else:
        sims = {arc[0]: lambda s, c: nldm_comb.comb_point(b, arc, s, c)}
    out = []
    for rel, (slew, load, vals) in read.items():
        r = sims[rel](slew, load)
        out += [(f"{rel}->{pin}", key, vals[key], r[e][q] * 1e9) for key, e, q in RESIM_KEYS]
    return name, corner, out


def resim_problems(name, corner, pts, tol=RESIM_TOL):
    """Problems (one line each) of re-simulated points [(arc, key, table, simulated)]: a table value
    farther than ``tol`` x |simulated| from its simulated value, above or below; no points, or a
    value that is not a number, is a ValueError naming it."""
    if not pts:
        raise ValueError(f"{name} {corner}: no re-simulated points")
    for a, k, t, s in pts:
        number(t, f"{name} {corner} {a} {k} table value")
        number(s, f"{name} {corner} {a} {k} re-simulated value")
    return [f"{name} {corner} {a} {k}: table {t:.4g} ns, re-simulated {s:.4g} ns"
            for a, k, t, s in pts if abs(t - s) > tol * abs(s)]


def recheck(lib_path, name, corner, si=3, li=3, tol=RESIM_TOL):
    """Problems (one line each) of one re-simulated point against its tables (in a worker process)."""
    from ..sim import qcrit
    (_, _, pts), = qcrit.pool_map(resimulate, [(str(lib_path), name, corner, si, li)], 1)
    return resim_problems(name, corner, pts, tol)


QCRIT_ATTRS = ("ogris_qcrit_fc :", "ogris_qcrit_node :", "ogris_let_th_mev_cm2_mg :")


def without_qcrit(text):
    """The library text without the per-cell charge-study attribute lines."""
    return "\n".join(l for l in text.splitlines() if not l.strip().startswith(QCRIT_ATTRS))


def qcrit_attrs(lib_text, cell):
    """(Qcrit fC, node, state, LET_th) a cell states in the library (ogris_qcrit_fc, ogris_qcrit_node
    "node STATE", ogris_let_th_mev_cm2_mg); ValueError naming the attribute when it is missing or
    does not read."""
    b = block(lib_text, cell)
    found = {}
    for attr, rx in (("ogris_qcrit_fc", r"(\S+)"), ("ogris_qcrit_node", r'"(\w+) (\w+=\d)"'),
                     ("ogris_let_th_mev_cm2_mg", r"(\S+)")):
        m = re.search(rf"^\s*{attr} : {rx} ;$", b, re.M)
        if not m:
            raise ValueError(f"{cell}: no readable '{attr}' line in the library")
        found[attr] = m.groups()
    q, let = (_numbers(found[a][0], f"{cell} {a}")[0] for a in ("ogris_qcrit_fc", "ogris_let_th_mev_cm2_mg"))
    return q, *found["ogris_qcrit_node"], let


def committed_differences(ref, text, no_qcrit=False):
    """Lines in which a regenerated library text differs from the committed file ``ref`` (without
    the charge-study attributes with ``no_qcrit``); ValueError naming ``ref`` when it is missing or
    empty (never a pass)."""
    ref = Path(ref)
    if not ref.is_file() or not ref.read_text().strip():
        raise ValueError(f"committed library {ref}: {'empty' if ref.is_file() else 'missing'}")
    want = ref.read_text()
    return differences(without_qcrit(want) if no_qcrit else want, text)


def differences(a, b):
    """Lines that differ between two library texts (dates are not written, so byte for byte)."""
    import difflib
    return [l for l in difflib.unified_diff(a.splitlines(), b.splitlines(), lineterm="", n=0)
            if l[:1] in "+-" and l[:3] not in ("+++", "---")]


def main(argv=None):
    import sys
    import time
    from ..build import ROOT
    from ..command import Parser, add_jobs
    ap = Parser(prog="python -m ogris.views.liberty_read",
                description="regenerate the Liberty libraries (and compare with the committed ones)")
    ap.add_argument("--corners", default=",".join(LIB_NAME[c] for c in LIB_CORNERS))
    add_jobs(ap)
    ap.add_argument("--out", default=None, help="output folder (default lib/liberty)")
    ap.add_argument("--check", action="store_true",
                    help="write into --out and compare with lib/liberty; exit 1 on any difference")
    ap.add_argument("--no-qcrit", action="store_true",
                    help="leave out the charge-study attributes (and compare without them)")
    a = ap.parse_args(argv)
    try:
        corners = tuple(spice.canonical(c.strip()) for c in a.corners.split(",") if c.strip())
    except ValueError as e:
        print(e, file=sys.stderr)
        return 2
    if a.check and not a.out:
        print("--check needs --out (a folder other than lib/liberty)", file=sys.stderr)
        return 2
    t0 = time.time()
    paths = write(corners, a.out, a.jobs, with_qcrit=not a.no_qcrit)
    print(f"{len(paths)} libraries in {time.time() - t0:.0f} s")
    bad = 0
    for p in paths:
        if a.check:
            try:
                d = committed_differences(ROOT / "lib" / "liberty" / p.name, p.read_text(), a.no_qcrit)
            except ValueError as e:
                d = [str(e)]
            bad += bool(d)
            print(f"{p.name}: {'identical to the committed file' if not d else f'{len(d)} lines differ'}")
            for l in d[:20]:
                print("  " + l)
        else:
            print(f"wrote {p}")
    return 1 if bad else 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
