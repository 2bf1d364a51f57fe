"""Layout: the row template, drawing primitives and one generator per topology."""
import os
import tempfile
from pathlib import Path


def generators():
    """Generator name -> function, over every generator module (each keeps its own GENERATORS)."""
    from . import gen, latch, nstvb
    return {**gen.GENERATORS, **nstvb.GENERATORS, **latch.GENERATORS}


def generate(name):
    """The klayout.db drawing (Canvas) of a cell, by full or short name."""
    from ..cells import resolve
    cell = resolve(name)
    return generators()[cell.generator](cell)


def read_gds(path):
    """(klayout.db Layout, its one top cell) of a cell's GDS. A missing or unreadable file, or one
    without exactly one top cell, raises one line naming the file."""
    import klayout.db as kdb
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no layout {path}")
    ly = kdb.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        raise RuntimeError(f"unreadable layout {path}: {str(e).splitlines()[0]}") from None
    tops = ly.top_cells()
    if len(tops) != 1:
        raise ValueError(f"layout {path} holds {len(tops)} top cells, one allowed")
    return ly, tops[0]


def boundary(ly, top):
    """The prBoundary box (kdb.Box, nm) of a cell; ValueError naming the cell when it has none."""
    from .. import tech
    li = ly.find_layer(*tech.layer("prBoundary.boundary"))
    box = top.bbox_per_layer(li) if li is not None else None
    if box is None or box.empty():
        raise ValueError(f"{top.name}: no prBoundary shape (layer {tech.layer('prBoundary.boundary')})")
    return box


def build_gds(name, outdir):
    """Write <outdir>/<cell>.gds atomically and return its path."""
    cv = generate(name)
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    path = outdir / f"{cv.cell.name}.gds"
    fd, tmp = tempfile.mkstemp(suffix=".gds", dir=outdir)
    os.close(fd)
    try:
        cv.write(tmp)
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)
    return path
