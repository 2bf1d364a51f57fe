"""KLayout XOR of Activ, GatPoly and Metal1 of OGRIS cells against every kit cell.

No OGRIS cell may equal a kit cell (also not mirrored, nor inside a boundary of another width):
equal means an XOR area of exactly 0 (on a 1 nm grid) in some orientation, with either the
boundaries' or the drawn shapes' lower-left corners aligned. The XOR is taken against the kit
cells of the same width (the closest is reported) and against any kit cell whose area on each
layer equals the OGRIS cell's; for every other pair the difference of the layer areas, a lower bound of the
XOR area and more than 0, already proves them different. Usage:
    python -m ogris.verify.xor a.gds b.gds ...
exits 1 if any cell equals a kit cell, 2 with one line when a layout (an OGRIS one or the kit's) is missing,
unreadable or holds no cell.
"""
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
BOUNDARY = (189, 4)  # prBoundary; the kit cells carry it too
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
NM = 0.001  # common grid (um) all regions are scaled to
# Orientations the OGRIS cell is tried in: as drawn, mirrored in x (x -> -x), mirrored in y, rotated 180.
ORIENTS = {"r0": kdb.Trans.R0, "mx": kdb.Trans.M90, "my": kdb.Trans.M0, "r180": kdb.Trans.R180}


ALIGN = ("boundary", "shapes")   # which lower-left corners are put on each other


@dataclass
class XorResult:
    cell: str                 # the OGRIS cell
    kit_cell: str             # kit cell compared
    orient: str = ""          # orientation and alignment of the OGRIS cell giving the smallest XOR
    areas: dict = field(default_factory=dict)  # layer name -> XOR area, um^2
    width: float = 0.0        # boundary width, um
    exact: bool = True        # areas are XOR areas (False: differences of the layer areas, a lower bound)

    @property
    def total(self) -> float:
        return sum(self.areas.values())

    @property
    def equal(self) -> bool:
        return self.total == 0


class _Cell:
    """Flattened Activ/GatPoly/Metal1 of one cell on a 1 nm grid, boundary at the origin."""

    def __init__(self, layout: kdb.Layout, cell: kdb.Cell):
        self.name = cell.name
        scale = kdb.ICplxTrans(layout.dbu / NM)
        bi = layout.find_layer(*BOUNDARY)
        box = cell.bbox_per_layer(bi) if bi is not None else kdb.Box()
        if box.empty():
            box = cell.bbox()
        self.box = box.transformed(scale)
        self.regions = {}
        for name, (l, d) in LAYERS.items():
            li = layout.find_layer(l, d)
            r = kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()
            self.regions[name] = r.transformed(scale).merged()

    def placed(self, orient: str, align: str = "boundary") -> dict:
        """Regions in orientation `orient`, shifted so that the lower-left of the boundary (align
        "boundary") or of the drawn shapes of all three layers ("shapes") is at (0, 0): a copy
        inside a wider or shifted boundary still lines up with its original."""
        t = kdb.Trans(ORIENTS[orient])
        regs = {n: r.transformed(t) for n, r in self.regions.items()}
        shapes = sum((r.bbox() for r in regs.values()), kdb.Box())
        b = self.box.transformed(t) if align == "boundary" else shapes
        return {n: r.transformed(kdb.Trans(-b.left, -b.bottom)) for n, r in regs.items()}

    @property
    def width(self) -> int:
        return self.box.width()

    def areas(self) -> dict:
        return {n: r.area() for n, r in self.regions.items()}


def _read(path, what="layout") -> list[_Cell]:
    """The top cells of a GDS; a missing or unreadable file, or one with no cell, raises one line."""
    ly = kdb.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        raise RuntimeError(f"unreadable {what} {path}: {str(e).splitlines()[0]}") from None
    if not ly.top_cells():
        raise ValueError(f"{what} {path} holds no cell: nothing to compare")
    return [_Cell(ly, c) for c in ly.top_cells()]


def xor_against_kit(gds_paths: list[Path], kit_gds=None) -> list[XorResult]:
    """One result per (OGRIS top cell, kit cell), whatever their widths, with the orientation and
    alignment of the smallest XOR (``_read``: a layout that cannot be compared raises)."""
    kit = _read(kit_gds or KIT_GDS, "kit layout")
    kit_placed = {(k.name, a): k.placed("r0", a) for k in kit for a in ALIGN}
    results = []
    for path in gds_paths:
        for ours in _read(path):
            placed = {(o, a): ours.placed(o, a) for o in ORIENTS for a in ALIGN}
            mine = ours.areas()
            for k in kit:
                diff = {n: abs(mine[n] - a) * NM * NM for n, a in k.areas().items()}
                if k.width != ours.width and sum(diff.values()) > 0:
                    results.append(XorResult(ours.name, k.name, "", diff, ours.width * NM, exact=False))
                    continue
                best = None
                for (o, a), regs in placed.items():
                    areas = {n: (regs[n] ^ kit_placed[k.name, a][n]).area() * NM * NM for n in LAYERS}
                    r = XorResult(ours.name, k.name, f"{o}/{a}", areas, ours.width * NM)
                    if best is None or r.total < best.total:
                        best = r
                results.append(best)
    return results


def closest(results: list[XorResult]) -> dict[str, XorResult]:
    """Per OGRIS cell, the result with the minimal XOR area (exact XORs before lower bounds)."""
    out = {}
    for r in results:
        if r.cell not in out or (not r.exact, r.total) < (not out[r.cell].exact, out[r.cell].total):
            out[r.cell] = r
    return out


def main(argv=None) -> int:
    paths = [Path(p) for p in (sys.argv[1:] if argv is None else argv)]
    if not paths:
        print("usage: python -m ogris.verify.xor a.gds b.gds ...", file=sys.stderr)
        return 2
    try:
        best = closest(xor_against_kit(paths))
    except (RuntimeError, ValueError) as e:
        print(f"python -m ogris.verify.xor: error: {str(e).splitlines()[0]}", file=sys.stderr)
        return 2
    for r in best.values():
        per = " ".join(f"{n}={a:.4f}" for n, a in r.areas.items())
        what = f"({r.orient}) XOR" if r.exact else "XOR >= layer area difference"
        print(f"{r.cell}: closest {r.kit_cell} {what} {r.total:.4f} um^2 [{per}]")
    equal = [r for r in best.values() if r.equal]
    if equal:
        print("FAIL: " + ", ".join(f"{r.cell} equals kit cell {r.kit_cell} ({r.orient})" for r in equal))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
