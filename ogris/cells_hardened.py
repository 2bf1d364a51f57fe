"""The two hardened inverter topologies of the document (Shah, Gupta, Waltl 2021, Fig. 5).

ST inverter (Fig. 5a), six devices; x = inner node of the PMOS stack, y = inner node of the NMOS stack:
  MP1 VDD-x, MP2 x-Y (gate A); MN3 Y-y, MN4 y-VSS (gate A);
  MN5 VDD-y (gate Y, NMOS feedback); MP6 x-VSS (gate Y, PMOS feedback).
NST-VB (Fig. 5b): M1, M2, M6 of the pull-up side become NMOS; M1/M2 are driven by node b of a
voltage booster on VDD1 = VDD + Vth,n (a pass-transistor level shifter), so Y reaches VDD:
  MN1 VDD-x, MN2 x-Y (gate b); MN3 Y-y, MN4 y-VSS (gate A); MN5 VDD-y (gate Y); MN6 x-VSS (gate A);
  booster: MN7 A-bb pass (gate VDD), MN8 b-VSS (gate A), MP9 VDD1-b (gate bb), MP10 VDD1-bb (gate b).
SPICE is case-blind, so the document's x and y are the nets nx and ny here (y would merge
with the output pin Y); reports and the CLI give them as x and y.
Drive N: the fingers and per-finger widths (nm) of ST_SIZE / NSTVB_SIZE below. See cells/<cell>/README.md.
"""
from dataclasses import replace

from . import tech
from .cells_cmos import BUF_STAGE1
from .model import DRIVES, N, P, Cell, Dev


ST_PINS = (("A", "in"), ("Y", "out"), ("VDD", "inout"), ("VSS", "inout"))
NSTVB_PINS = ST_PINS + (("VDD1", "inout"),)

# x1 per-finger widths (nm): the smallest found to keep every cell working at all five corners
# (tests/test_05_hardened_dc.py, reports/vdd1.md); l = 130 nm everywhere. MN7 is 600 nm: at
# 300 nm the pass device lost the fight with MP10 at ss 125 C (Y stayed low for 2 ns in transient).
# Phase 2 (ST_W below, kept as the defaults that ST_SIZE overrides): each ST stacked device of drive n
# had 2n fingers of the CMOS x1 widths (740/1120 nm), so the stack drove like ogris_cmos_inv_xn; the feedback devices have n fingers of 300 nm. With the
# 300 nm stacks first tried, the ST's worst-node Qcrit (out, A=0) was a third of the CMOS cell's;
# 2 x 600/900 only equals it (schematic netlists, tt: 16.5 vs 17.0 fC); 2 x 740/1120 gives
# 19.6 fC (tt) / 13.2 fC (ss) against 17.0 / 11.2 fC for ogris_cmos_inv_x1 -- the smallest of
# the sizes tried that keeps ST above CMOS. ST_STACK = stacked fingers per drive.
# x8 takes 16 stacked fingers like the others (since the row template ties under the rails in
# every cell, no ring strip limits a cell's width).
ST_W = {"MP1": 1120, "MP2": 1120, "MN3": 740, "MN4": 740, "MN5": 300, "MP6": 300}
ST_STACK = 2
NSTVB_W = {"MN1": 300, "MN2": 300, "MN3": 300, "MN4": 300, "MN5": 300, "MN6": 300,
           "MN7": 600, "MN8": 300, "MP9": 300, "MP10": 300}
# Sizing per drive (bench/size_inv.py, reports/sizing-inv.md): the smallest-area
# candidates that keep worst-node Qcrit(CMOS) < Qcrit(ST) < Qcrit(NST-VB) by 5 % at tt and ss.
# ST: drive -> (stacked fingers, feedback fingers, {per-finger widths that differ from ST_W}).
# NST-VB: drive -> (core fingers, booster fingers, {per-finger widths that differ from NSTVB_W}).
# ST: 2n stacked fingers of 620/940 nm (the narrowest searched that stays 5 % above CMOS at tt and
# ss; the same area as 740/1120, and a lower bar for NST-VB), max(1, n/2) feedback fingers of 300 nm.
# NST-VB (all with the T-row pull-up MN1/MN2 at 900 nm, which costs no area): the smallest searched
# sizing 5 % above that ST at tt and ss -- x1 4 core / 1 booster fingers (7.7x the CMOS area),
# x2 6 / 3 with MN5 900 nm, x4 12 / 6 with MN5 900 nm, x8 24 / 12 (none within 6x; ties on area go
# to the larger Qcrit). reports/sizing-inv.md gives the figures.
_ST_NARROW = {"MN3": 620, "MN4": 620, "MP1": 940, "MP2": 940}
_PU900 = {"MN1": 900, "MN2": 900}
ST_SIZE = {n: (ST_STACK * n, max(1, n // 2), _ST_NARROW) for n in (1, 2, 4, 8)}
_PU_FB900 = {"MN1": 900, "MN2": 900, "MN5": 900}
NSTVB_SIZE = {1: (4, 1, _PU900), 2: (6, 3, _PU_FB900), 4: (12, 6, _PU_FB900), 8: (24, 12, _PU900)}


def st_devices(n, w=None, fingers=None):
    """ST devices of drive n at its chosen sizing (ST_SIZE), or with widths w and
    fingers = (stacked, feedback) given."""
    s, fb, w0 = ST_SIZE.get(n, (ST_STACK * n, n, {}))
    s, fb = fingers or (s, fb)
    w = {**ST_W, **w0, **(w or {})}
    return (Dev("MP1", P, "nx", "A", "VDD", "VDD", w["MP1"], s),
            Dev("MP2", P, "Y", "A", "nx", "VDD", w["MP2"], s),
            Dev("MN3", N, "Y", "A", "ny", "VSS", w["MN3"], s),
            Dev("MN4", N, "ny", "A", "VSS", "VSS", w["MN4"], s),
            Dev("MN5", N, "VDD", "Y", "ny", "VSS", w["MN5"], fb),
            Dev("MP6", P, "VSS", "Y", "nx", "VDD", w["MP6"], fb))


def nstvb_fingers(n):
    """(core fingers, booster fingers) of the NST-VB of drive n."""
    return NSTVB_SIZE.get(n, (n, max(1, n // 2), {}))[:2]


def nstvb_devices(n, w=None, fingers=None):
    """NST-VB devices of drive n at its chosen sizing (NSTVB_SIZE), or with widths w and
    fingers = (core, booster) given."""
    c, nb = fingers or nstvb_fingers(n)
    w = {**NSTVB_W, **NSTVB_SIZE.get(n, (0, 0, {}))[2], **(w or {})}
    return (Dev("MN1", N, "VDD", "b", "nx", "VSS", w["MN1"], c),
            Dev("MN2", N, "nx", "b", "Y", "VSS", w["MN2"], c),
            Dev("MN3", N, "Y", "A", "ny", "VSS", w["MN3"], c),
            Dev("MN4", N, "ny", "A", "VSS", "VSS", w["MN4"], c),
            Dev("MN5", N, "VDD", "Y", "ny", "VSS", w["MN5"], c),
            Dev("MN6", N, "nx", "A", "VSS", "VSS", w["MN6"], c),
            Dev("MN7", N, "bb", "VDD", "A", "VSS", w["MN7"], nb),
            Dev("MN8", N, "b", "A", "VSS", "VSS", w["MN8"], nb),
            Dev("MP9", P, "b", "bb", "VDD1", "VDD1", w["MP9"], nb),
            Dev("MP10", P, "bb", "b", "VDD1", "VDD1", w["MP10"], nb))


def st_inv(n, w=None):
    return Cell(f"ogris_st_inv_x{n}", "st", "inv", n, ST_PINS, st_devices(n, w), "st",
                {"fingers": n}, "Y = ~A")


# The VDD1 Metal2 bar of every NST-VB cell (y span, nm) stops Metal2 space short of the rails' 0.44 um
# footprint: Metal2 a power grid puts on a rail (via stack pads) can never touch it.
VDD1_Y = (tech.RAIL_W // 2 + tech.RULES["M2_b"], tech.ROW_H - tech.RAIL_W // 2 - tech.RULES["M2_b"])


def nstvb_inv(n, w=None):
    c, nb = nstvb_fingers(n)
    return Cell(f"ogris_nstvb_inv_x{n}", "nstvb", "inv", n, NSTVB_PINS, nstvb_devices(n, w), "nstvb",
                {"fingers": c, "booster_fingers": nb, "vdd1_y": VDD1_Y}, "Y = ~A")


def cells():
    """Every hardened cell, each compared with the plain CMOS cell of its function and drive."""
    drives = DRIVES
    out = ([st_inv(n) for n in drives] + [nstvb_inv(n) for n in drives]
           + [hardened_buf(fam, fn, n) for fam in ("st", "nstvb") for fn in ("buf", "clkbuf") for n in drives])
    return [replace(c, reference=f"ogris_cmos_{c.function}_x{c.drive}") for c in out]


# ------------------------------------------------------------------------------------------------
# Hardened buffers and clock buffers: Y = A in two stages.
# Stage 2 (the output stage: the net other cells see) is the hardened inverter of the family,
# exactly the devices of ogris_<family>_inv_xN with its input A renamed n1; stage 1 is a small
# CMOS inverter A -> n1 (MN0/MP0) with the first-stage fingers of ogris_cmos_<function>_xN
# (cells_cmos.BUF_STAGE1), an NST-VB buffer's at least nstvb_stage1_fingers. n1 is a CMOS node;
# see cells/<cell>/README.md for why.
# Clock buffers: stage 1's per-finger widths (BUF_W1) set its P/N ratio so that the rise and
# fall delays of Y match (ngspice on the schematic netlist, tt 1.2 V 25 C: tools/clkbuf_balance.py).
# ------------------------------------------------------------------------------------------------

# (family, function) -> {drive: (NMOS, PMOS) stage-1 width per finger, nm}. buf: the CMOS x1 widths.
# clkbuf, measured with tools/clkbuf_balance.py (tt, 1.2 V, 25 C, 60 ps input, fan-out 4 of
# ogris_cmos_inv_x<drive>, schematic netlists), rise/fall delay mismatch (rise-fall)/mean:
#   ST    740/1120: -2.2 % (x1), -9.1..-8.9 % (x2..x8); 740/1230: +2.0 %, -3.8..-3.6 %;
#         700/1230: +4.3 % (x1), -0.7..-0.5 % (x2..x8); 640/1120: +3.8 % (x1), -0.9..-0.8 % (x2, x8)
#         -> x1 740/1120, x2..x8 640/1120 (a 1230 nm PMOS finger is 110 nm past row.WP_MAX, 1120 nm:
#            from row.PY0 its gate would end 190 nm under the PMOS implant's top edge, pSD.i is 300 nm)
#   NST-VB 1000/1120: +17.6..+23.1 %; 1000/740: +9.6..+13.0 %; 1000/500: -1.3..+0.5 %;
#         1000/300: -20.2..-17.1 %                            -> 1000/500
# (the NST-VB output stage pulls up through NMOS driven by the booster: slow rise; a weaker
# stage-1 PMOS delays n1's rise, i.e. Y's fall, by as much)
# NST-VB buf: stage 1 also sinks, through the booster pass device MN7, the current of MP10
# (VDD1 -> bb) until the booster flips, so a weak stage-1 NMOS slows Y's rise: x8 at ss 125 C
# (schematic, 120 fF on Y) 1535 ps with 740 nm NMOS fingers, 669 ps with 1000 nm; the extracted
# x8 with 740 nm did not reach 0.8 VDD within the 2 ns functional hold at ss (tests/test_06).
# So its stage-1 NMOS fingers were 1000 nm, the PMOS 1120 nm. The row template with guard rings
# (ogris/layout/row.py) takes NMOS fingers up to 960 nm (row.WN_MAX: the P+ ring's mid strip sits
# above the NMOS gate pads): 960 nm since then, for the buffers and the clock buffers.
_CMOS_W1 = {n: (740, 1120) for n in (1, 2, 4, 8)}
BUF_W1 = {
    ("st", "buf"): _CMOS_W1, ("nstvb", "buf"): {n: (960, 1120) for n in (1, 2, 4, 8)},
    ("st", "clkbuf"): {1: (740, 1120), 2: (640, 1120), 4: (640, 1120), 8: (640, 1120)},
    ("nstvb", "clkbuf"): {n: (960, 500) for n in (1, 2, 4, 8)},
}


def nstvb_stage1_fingers(n):
    """Stage-1 fingers an NST-VB buffer of drive n needs at least: stage 1 sinks, through the nb
    booster pass devices MN7, the current of the nb booster PMOS MP10 until the booster flips.
    With the booster fingers of the first NSTVB_SIZE the CMOS buffer's stage 1 (1, 1, 2, 3
    fingers) lost that fight at x2/x4 (nb = 4/8 at the time: n1 and X stuck in the post-layout
    functional walk); the x8 buffer with 3 fingers against nb = 4 worked. So stage 1 gets ceil(2 nb / 3) fingers."""
    nb = nstvb_fingers(n)[1]
    return -(-2 * nb // 3)


def _rename(devs, old, new):
    f = lambda net: new if net == old else net
    return tuple(d.__class__(d.name, d.model, f(d.d), f(d.g), f(d.s), f(d.b), d.w, d.ng, d.l) for d in devs)


def hardened_buf(family, function, n, w1=None):
    f1 = BUF_STAGE1[function][n]
    if family == "nstvb":
        f1 = max(f1, nstvb_stage1_fingers(n))
    wn0, wp0 = w1 or BUF_W1[(family, function)][n]
    stage1 = (Dev("MN0", N, "n1", "A", "VSS", "VSS", wn0, f1),
              Dev("MP0", P, "n1", "A", "VDD", "VDD", wp0, f1))
    core = st_devices(n) if family == "st" else nstvb_devices(n)
    # the output pin is X, as on ogris_cmos_buf_* and the kit's sg13g2_buf_* (cells interchangeable)
    pins = tuple(("X", d) if q == "Y" else (q, d) for q, d in (ST_PINS if family == "st" else NSTVB_PINS))
    params = {"fingers": n, "stage1": f1}
    if family == "nstvb":
        params["fingers"], params["booster_fingers"] = nstvb_fingers(n)
        params["vdd1_y"] = VDD1_Y
    return Cell(f"ogris_{family}_{function}_x{n}", family, function, n, pins,
                    stage1 + _rename(_rename(core, "A", "n1"), "Y", "X"), f"{family}_buf", params, "X = A")


_FAMILY = {"st": ("ogris_st_inv", "six-transistor Schmitt-trigger inverter (MP1, MP2, MN3, MN4 stacks; MN5, MP6 feedback)"),
           "nstvb": ("ogris_nstvb_inv", "NMOS-only Schmitt trigger with voltage booster (MN1..MN6 core, MN7..MP10 booster on VDD1)")}


_QC = {"st": "X 20.9 fC (A=1), 28.0 fC (A=0); n1 35.2 fC (A=0), 39.8 fC (A=1); ogris_cmos_buf_x1 worst 17.4 fC",
       "nstvb": "X 5.7 fC (A=1, the worst node; X low cannot be struck: no PMOS drain); n1 36.3 fC (A=0), "
                "40.1 fC (A=1); ogris_cmos_buf_x1 worst 17.4 fC"}




def buf_readme(cell):
    """cells/<cell>/README.md of a hardened buffer or clock buffer (written by tools/mkschematics.py)."""
    inv, what = _FAMILY[cell.topology]
    dev = {d.name: d for d in cell.devices}
    clk = cell.function == "clkbuf"
    f1, nb = BUF_STAGE1[cell.function][cell.drive], cell.params.get("booster_fingers")
    stage1 = (f"the first-stage fingers of ogris_cmos_{cell.function}_x{cell.drive}" if dev['MN0'].ng == f1 else
              f"more than the {f1} first-stage finger(s) of ogris_cmos_{cell.function}_x{cell.drive}: "
              f"ceil(2 nb / 3) for its nb = {nb} booster fingers (nstvb_stage1_fingers)")
    rows = "\n".join(f"| {d.name} | {d.model} | {d.d} | {d.g} | {d.s} | {d.b} | {d.w} nm | {d.ng} | "
                     f"{'stage 1' if d.name in ('MN0', 'MP0') else 'stage 2 (' + inv + '_x' + str(cell.drive) + ')'} |"
                     for d in cell.devices)
    pins = ", ".join(p for p, _ in cell.pins)
    return f"""# {cell.name}

Hardened {'clock ' if clk else ''}buffer, logic X = A, pins {pins}. Two stages:

- stage 1: CMOS inverter A -> n1 (MN0/MP0), {dev['MN0'].ng} finger(s) of {dev['MN0'].w}/{dev['MP0'].w} nm
  (NMOS/PMOS per finger), {stage1}{f'''; the NMOS
  fingers are the row template's widest, {dev['MN0'].w} nm, because stage 1 also sinks the booster current (MP10
  through MN7) until the booster flips: with 740 nm the extracted x8 buffer rose too late at ss (ogris/cells_hardened.py, BUF_W1)''' if cell.topology == 'nstvb' and not clk else ''};
- stage 2: the output stage n1 -> X, exactly the devices of {inv}_x{cell.drive}: {what}.

**Which stage is hardened, and why (the same choice in every ogris_st_* and ogris_nstvb_* buffer
and clock buffer).** The output stage. X is the net every receiver sees, so its upset tolerance is what
the hardened topology is for; a strike on n1 reaches X only through the hardened stage's input, whose
hysteresis (VT+ > VT-) must be crossed for X to move. Stage 1 stays a small CMOS inverter so
that the cell presents the input of a CMOS inverter (stage 1 above) to its driver
instead of the hardened stage's ({f"the four stacked input devices of the ST have {dev['MN3'].ng} fingers each, {dev['MN3'].w} nm NMOS and {dev['MP1'].w} nm PMOS" if cell.topology == 'st' else 'the NST-VB input is also the source of the booster pass device MN7, which the driver would have to pull against MP10'}) and so that
the cell grows by one CMOS stage only. Hardening both stages would double the hardened area for a
node (n1) that no other cell sees. Measured on the x1 buffer only, at the phase-2 sizes (before the
resizing to ST_SIZE/NSTVB_SIZE; not re-run) (`ogris qcrit <family>_buf_x1 --schematic`, schematic netlist, tt, eq. 1 pulse 1/50 ps, flip = X crossing VDD/2): {_QC[cell.topology]}.
A strike on n1 needed more charge to move X than a strike on X itself; x2..x8 not run.
{('''
**Clock buffer sizing.** Stage 2 is fixed (the family's inverter); stage 1's P/N ratio is set so that
the rise and fall delays of X match: X rises after n1 falls and falls after n1 rises, so a stage 1
that is faster on one edge offsets a stage 2 that is slower on the other. Measured with
tools/clkbuf_balance.py (ngspice on the schematic netlist, tt, 1.2 V, 25 C''' + (', VDD1 = vdd1_for(tt)' if cell.has_vdd1 else '') + ''',
60 ps 20-80 % input ramp, load 4 x ogris_cmos_inv_x<drive>); the widths tried and the mismatch each
gave are in ogris/cells_hardened.py (BUF_W1). The output slews are set by stage 2 and stay unequal.
Post-layout check (kpex 2.5D netlist, tt, 60 ps input, load 4 x extracted sg13g2_inv_<drive>,
`ogris.sim.bench.measure`), delay mismatch (rise-fall)/mean at the current sizes: the column "rise/fall
mismatch" of reports/compare-clkbuf.md; the goal (within 5 % at tt) is `''' + cell.topology + '''_clkbuf_rise_fall`
in goals.toml, which `ogris goals` reports as met or NOT MET.
''') if clk else ''}
| device | type | D | G | S | B | W/finger | ng | stage |
|---|---|---|---|---|---|---|---|---|
{rows}

Layout (ogris/layout/{'gen.py st_buf' if cell.topology == 'st' else 'nstvb.py nstvb_buf'}): {
'stage 1 on the first columns of the row template, the ST inverter on the next ones, n1 on Metal1 (TRACK_LO) from stage 1 drain to the ST input pad column.'
if cell.topology == 'st' else
'the NST-VB inverter on the left (VDD1 on its Metal2 track at x = 0.24 um), stage 1 on the right in the row template as an abutting CMOS cell would be (its NWell keeps NW.b1 from the VDD1 island), n1 on Metal2 from the core input column to stage 1 drain.'}
"""
