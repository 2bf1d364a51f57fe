"""The cell registry: every OGRIS cell, its pins and its devices, as data.

A cell's devices here are what its xschem schematic (cells/<cell>/<cell>.sch) is written
from (``ogris.schematic``); the schematic, netlisted by xschem, is the LVS reference.
Widths are per finger, in nm; ``ng`` fingers.
"""
from dataclasses import dataclass, field

N, P = "sg13_lv_nmos", "sg13_lv_pmos"


@dataclass(frozen=True)
class Dev:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: int          # nm, per finger
    ng: int = 1
    l: int = 130    # nm


@dataclass(frozen=True)
class Cell:
    name: str
    topology: str           # cmos | st | nstvb | util
    function: str           # inv | buf | clkbuf | lat | tap | tiehi | tielo | fill
    drive: int
    pins: tuple             # (name, direction) in subckt order; direction in|out|inout
    devices: tuple = ()
    generator: str = ""     # name of the layout generator in ogris.layout
    params: dict = field(default_factory=dict, hash=False, compare=False)
    logic: str = ""         # Verilog expression of the outputs, e.g. "Y = ~A" (combinational cells)
    sequential: tuple = ()  # a latch: (enable pin, active level, data pin, output pin); logic stays ""

    @property
    def combinational(self):
        """A cell whose outputs are a function of its inputs only (the DC, liberty and truth-table stages)."""
        return bool(self.logic) and not self.sequential

    @property
    def has_layout(self):
        from .layout.gen import GENERATORS
        return self.generator in GENERATORS

    @property
    def has_vdd1(self):
        return any(p == "VDD1" for p, _ in self.pins)


TOPOLOGIES = ("cmos", "st", "nstvb")
DRIVES = (1, 2, 4, 8)
WN1, WP1 = 740, 1120     # x1 finger widths: drives like sg13g2_inv_1 (w=0.74u / 1.12u)

SUPPLY = (("VDD", "inout"), ("VSS", "inout"))


def _cmos_inv(drive):
    devs = (Dev("MN0", N, "Y", "A", "VSS", "VSS", WN1, drive),
            Dev("MP0", P, "Y", "A", "VDD", "VDD", WP1, drive))
    return Cell(f"ogris_cmos_inv_x{drive}", "cmos", "inv", drive,
                (("A", "in"), ("Y", "out")) + SUPPLY, devs, "inverter",
                {"fingers": drive}, "Y = ~A")


# first-stage fingers of the two-stage buffers: buf follows the kit's taper (sg13g2_buf_N),
# clkbuf drives its output stage harder (half the output fingers) for steeper, balanced edges
BUF_STAGE1 = {"buf": {1: 1, 2: 1, 4: 2, 8: 3}, "clkbuf": {1: 1, 2: 1, 4: 2, 8: 4}}


def _cmos_buf(drive, function):
    f1 = BUF_STAGE1[function][drive]
    devs = (Dev("MN0", N, "n1", "A", "VSS", "VSS", WN1, f1),
            Dev("MP0", P, "n1", "A", "VDD", "VDD", WP1, f1),
            Dev("MN1", N, "X", "n1", "VSS", "VSS", WN1, drive),
            Dev("MP1", P, "X", "n1", "VDD", "VDD", WP1, drive))
    return Cell(f"ogris_cmos_{function}_x{drive}", "cmos", function, drive,
                (("A", "in"), ("X", "out")) + SUPPLY, devs, "buffer",
                {"stage1": f1, "fingers": drive}, "X = A")


def _registry():
    cells = [_cmos_inv(d) for d in DRIVES]
    cells += [_cmos_buf(d, f) for f in ("buf", "clkbuf") for d in DRIVES]
    cells.append(Cell("ogris_tiehi", "util", "tiehi", 1, (("HI", "out"),) + SUPPLY,
                      (Dev("MN0", N, "lo", "HI", "VSS", "VSS", 420),
                       Dev("MP0", P, "HI", "lo", "VDD", "VDD", 420)), "tie", {"high": True}, "HI = 1'b1"))
    cells.append(Cell("ogris_tielo", "util", "tielo", 1, (("LO", "out"),) + SUPPLY,
                      (Dev("MN0", N, "LO", "hi", "VSS", "VSS", 420),
                       Dev("MP0", P, "hi", "LO", "VDD", "VDD", 420)), "tie", {"high": False}, "LO = 1'b0"))
    cells.append(Cell("ogris_tap", "util", "tap", 1, SUPPLY, (), "tap", {"sites": 2}))
    for n in (1, 2, 4):
        cells.append(Cell(f"ogris_fill_{n}", "util", "fill", n, SUPPLY, (), "fill", {"sites": n}))
    from . import cells_hardened   # the hardened topologies; a broken module must fail loudly
    cells.extend(cells_hardened.cells())
    from . import cells_latch      # the latch family (issue 12)
    cells.extend(cells_latch.cells())
    return {c.name: c for c in cells}


CELLS = _registry()


def with_layout():
    """Names of the cells whose layout generator exists (the ones `ogris build --all` builds)."""
    return sorted(n for n, c in CELLS.items() if c.has_layout)


def short_names(cell):
    """The short forms the group types for a cell: inv_x1, cmos_inv_x1, stinv_x4, nstvb_inv_x2, stlat_x1."""
    n = cell.name[len("ogris_"):]
    out = {n}
    if cell.topology in TOPOLOGIES:
        rest = n[len(cell.topology) + 1:]          # inv_x4
        out.add(cell.topology + rest)              # stinv_x4, cmosinv_x4
        if cell.topology == "cmos":
            out.add(rest)                          # inv_x4
    return out


def resolve(name):
    """Full cell name for a full or short name; ValueError listing the valid names otherwise."""
    if name in CELLS:
        return CELLS[name]
    for c in CELLS.values():
        if name in short_names(c):
            return c
    raise ValueError(f"unknown cell '{name}'; valid cells: {', '.join(sorted(CELLS))}")
