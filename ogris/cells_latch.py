"""The latch family: the reference latch of the document (Shah, Gupta, Waltl 2021,
Fig. 1a) and its two hardened variants, in which only the forward inverter I1 is swapped:
the ST latch (Fig. 2c, I1 = the six-transistor Schmitt-trigger inverter) and the NST-VB latch
(Fig. 7, I1 = the NMOS-only Schmitt trigger with voltage booster on VDD1).

A library latch, pins D, GATE, Q (+ VDD, VSS, and VDD1 for NST-VB): transparent while GATE = 1,
holding while GATE = 0, as the kit's sg13g2_dlhq_1. Nets (SPICE is case-blind: lower case):

  clock:   GATE -> (MCKN0/MCKP0) -> clkb -> (MCKN1/MCKP1) -> clk      (the document's CLKB, CLK)
  TG1:     D <-> n1, on while GATE = 1 (MTG1N gate clk, MTG1P gate clkb)
  I1:      n1 -> nq, the swapped inverter (CMOS MI1N/MI1P; ST or NST-VB devices MI1_<name>,
           inner nodes nx, ny, and b, bb for the NST-VB booster)
  I2:      nq -> n2, the feedback inverter (MI2N/MI2P)
  TG2:     n2 <-> n1, on while GATE = 0 (MTG2N gate clkb, MTG2P gate clk)
  I3:      nq -> Q, the output buffer (MI3N/MI3P): the storage nodes never see the load

Sizes (nm per finger, l = 130 nm): I1 = the x1 inverter of its family, for CMOS the devices of
ogris_cmos_inv_x1, for ST and NST-VB the x1 sizes before ST_SIZE/NSTVB_SIZE (see _i1); the rest
close to sg13g2_dlhq_1 (kit CDL): clock inverters 740/840 (its GATE_B/GATE_BB inverters), input
transmission gate 740/1000 (its input path MN3/MP4 widths), feedback inverter and feedback
transmission gate 420/420 (its keeper MN5/MN6/MP5/MP6), output inverter 740/1120 (its MN8/MP8).
See cells/<cell>/README.md.
"""
from dataclasses import replace

from . import cells_hardened as hard
from .cells_cmos import WN1, WP1
from .model import N, P, Cell, Dev


I1_KINDS = ("cmos", "st", "nstvb")
NAMES = {"cmos": "ogris_cmos_lat_x1", "st": "ogris_st_lat_x1", "nstvb": "ogris_nstvb_lat_x1"}
PINS = (("D", "in"), ("GATE", "in"), ("Q", "out"), ("VDD", "inout"), ("VSS", "inout"))

# (NMOS, PMOS) width per finger, nm
W_CLK = (740, 840)
W_TG1 = (740, 1000)
W_KEEP = (420, 420)      # I2 and TG2
W_OUT = (740, 1120)

# the VDD1 Metal2 bar of the NST-VB latch: the span every NST-VB cell keeps clear of the rails'
# Metal2 area (cells_hardened.VDD1_Y); VDD1 is reached from Metal3 straps over the cell
VDD1_Y = hard.VDD1_Y

# the storage and inner nodes a strike may hit, per I1 kind (the charge study); params["storage"]
# is the pair (N1, NQ): the node that follows D and its complement
NODES = {"cmos": ("n1", "n2", "nq", "Q", "clk", "clkb"),
         "st": ("n1", "n2", "nq", "Q", "clk", "clkb", "nx", "ny"),
         "nstvb": ("n1", "n2", "nq", "Q", "clk", "clkb", "nx", "ny", "b", "bb")}

# latch behaviour as data (the Verilog view writes it; combinational stages skip cells with it):
# (enable pin, its active level, data pin, output pin)
BEHAVIOUR = ("GATE", 1, "D", "Q")


def _i1(kind):
    """Devices of I1 (n1 -> nq): the x1 inverter of the family, its devices renamed MI1_<name>."""
    if kind == "cmos":
        return (Dev("MI1N", N, "nq", "n1", "VSS", "VSS", WN1),
                Dev("MI1P", P, "nq", "n1", "VDD", "VDD", WP1))
    # I1 keeps the phase-2 x1 sizes (ST: 2 stacked fingers of 740/1120 nm, 1 feedback finger of 300 nm;
    # NST-VB: one core finger of 300 nm, MN7 600 nm, one booster finger), not the inverter sizes of
    # ST_SIZE/NSTVB_SIZE: the latch layouts and reports/qcrit-lat.md were measured at these.
    devs = (hard.st_devices(1, hard.ST_W, (hard.ST_STACK, 1)) if kind == "st"
            else hard.nstvb_devices(1, hard.NSTVB_W, (1, 1)))
    devs = hard._rename(hard._rename(devs, "A", "n1"), "Y", "nq")
    return tuple(d.__class__("MI1_" + d.name, d.model, d.d, d.g, d.s, d.b, d.w, d.ng, d.l) for d in devs)


def devices(kind):
    return ((Dev("MCKN0", N, "clkb", "GATE", "VSS", "VSS", W_CLK[0]),
             Dev("MCKP0", P, "clkb", "GATE", "VDD", "VDD", W_CLK[1]),
             Dev("MCKN1", N, "clk", "clkb", "VSS", "VSS", W_CLK[0]),
             Dev("MCKP1", P, "clk", "clkb", "VDD", "VDD", W_CLK[1]),
             Dev("MTG1N", N, "n1", "clk", "D", "VSS", W_TG1[0]),
             Dev("MTG1P", P, "n1", "clkb", "D", "VDD", W_TG1[1]))
            + _i1(kind)
            + (Dev("MI2N", N, "n2", "nq", "VSS", "VSS", W_KEEP[0]),
               Dev("MI2P", P, "n2", "nq", "VDD", "VDD", W_KEEP[1]),
               Dev("MTG2N", N, "n1", "clkb", "n2", "VSS", W_KEEP[0]),
               Dev("MTG2P", P, "n1", "clk", "n2", "VDD", W_KEEP[1]),
               Dev("MI3N", N, "Q", "nq", "VSS", "VSS", W_OUT[0]),
               Dev("MI3P", P, "Q", "nq", "VDD", "VDD", W_OUT[1])))


def latch(kind):
    if kind not in I1_KINDS:
        raise ValueError(f"unknown I1 kind '{kind}'; allowed: {', '.join(I1_KINDS)}")
    pins = PINS + ((("VDD1", "inout"),) if kind == "nstvb" else ())
    params = {"i1": kind, "nodes": NODES[kind], "storage": ("n1", "nq")}
    if kind == "nstvb":
        params["vdd1_y"] = VDD1_Y
    return Cell(NAMES[kind], kind, "lat", 1, pins, devices(kind), "latch", params, "", BEHAVIOUR)


# ------------------------------------------------------------------------------------------------
# Beyond the document: the DICE latch (dual interlocked storage cell; T. Calin, M. Nicolaidis,
# R. Velazco, "Upset hardened memory design for submicron CMOS technology", 1996). Four storage
# nodes x1..x4; node i is pulled up by MSPi (gate x(i-1)) and pulled down by MSNi (gate x(i+1)),
# so x1 = x3 and x2 = x4 = not x1: a strike on one node is restored by the other three. While
# GATE = 1 four transmission gates write x1, x3 from D and x2, x4 from db = not D (MDN/MDP);
# Q = not x2 (the output inverter). Its weakness: charge collected by two nodes of the same value
# (x1 and x3, or x2 and x4), so the layout puts those pairs at the two ends of the cell.
# ------------------------------------------------------------------------------------------------

DICE_NAME = "ogris_dice_lat_x1"
W_STORE = W_KEEP
W_DATA = (740, 1120)
DICE_NODES = ("x1", "x2", "x3", "x4", "db", "Q", "clk", "clkb")


def dice_devices():
    x = lambda i: f"x{(i - 1) % 4 + 1}"
    out = [Dev("MCKN0", N, "clkb", "GATE", "VSS", "VSS", W_CLK[0]),
           Dev("MCKP0", P, "clkb", "GATE", "VDD", "VDD", W_CLK[1]),
           Dev("MCKN1", N, "clk", "clkb", "VSS", "VSS", W_CLK[0]),
           Dev("MCKP1", P, "clk", "clkb", "VDD", "VDD", W_CLK[1]),
           Dev("MDN", N, "db", "D", "VSS", "VSS", W_DATA[0]),
           Dev("MDP", P, "db", "D", "VDD", "VDD", W_DATA[1])]
    for i in range(1, 5):
        src = "D" if i % 2 else "db"
        out += [Dev(f"MTW{i}N", N, x(i), "clk", src, "VSS", W_TG1[0]),
                Dev(f"MTW{i}P", P, x(i), "clkb", src, "VDD", W_TG1[1]),
                Dev(f"MSN{i}", N, x(i), x(i + 1), "VSS", "VSS", W_STORE[0]),
                Dev(f"MSP{i}", P, x(i), x(i - 1), "VDD", "VDD", W_STORE[1])]
    out += [Dev("MI3N", N, "Q", "x2", "VSS", "VSS", W_OUT[0]),
            Dev("MI3P", P, "Q", "x2", "VDD", "VDD", W_OUT[1])]
    return tuple(out)


def dice():
    return Cell(DICE_NAME, "dice", "lat", 1, PINS, dice_devices(), "dice_latch",
                       {"nodes": DICE_NODES, "pairs": (("x1", "x3"), ("x2", "x4")), "storage": ("x1", "x2")},
                       "", BEHAVIOUR)


def cells():
    """The four latches; the hardened ones are compared with the document's reference latch."""
    return [latch(k) if k == "cmos" else replace(latch(k), reference=NAMES["cmos"]) for k in I1_KINDS] \
        + [replace(dice(), reference=NAMES["cmos"])]


_I1_TEXT = {
    "cmos": ("the reference latch of Fig. 1(a)", "a plain CMOS inverter, the devices of ogris_cmos_inv_x1 (740/1120 nm)", ""),
    "st": ("the ST latch of Fig. 2(c)",
           "the six-transistor Schmitt-trigger inverter at the x1 sizes of ogris_st_inv_x1 before ST_SIZE (stacks "
           "2 x 740/1120 nm, feedback 300 nm)",
           "\nThe document's Section 1 takes this latch from S. Lin, Y.-B. Kim, F. Lombardi, \"Design and performance "
           "evaluation of radiation\nhardened latches for nanoscale CMOS\", IEEE Transactions on Very Large Scale "
           "Integration (VLSI) Systems, 2010.\n"),
    "nstvb": ("the NST-VB latch of Fig. 7",
              "the NMOS-only Schmitt trigger with voltage booster at the x1 sizes of ogris_nstvb_inv_x1 before "
              "NSTVB_SIZE (one core finger of 300 nm, MI1_MN7 600 nm, one booster finger, booster PMOS on VDD1)", ""),
}


def readme(cell):
    """cells/<cell>/README.md of a latch (written by tools/mkschematics.py)."""
    kind = cell.params["i1"]
    fig, i1, origin = _I1_TEXT[kind]
    rows = "\n".join(f"| {d.name} | {d.model} | {d.d} | {d.g} | {d.s} | {d.b} | {d.w} nm | {d.ng} |" for d in cell.devices)
    inner = {"cmos": "",
             "st": "- `nx`, `ny`: I1's PMOS and NMOS stack inner nodes (the document's x, y; Fig. 5a).\n",
             "nstvb": "- `nx`, `ny`: I1's pull-up and pull-down stack inner nodes (the document's x, y).\n"
                      "- `b`, `bb`: the booster nodes (b drives MI1_MN1/MI1_MN2; bb is the MI1_MN7 pass node, "
                      "MI1_MP10 drain).\n"}[kind]
    vdd1 = ("\nVDD1 (booster supply, about VDD + Vth,n; `reports/vdd1.md`) enters on its own Metal2 track, as in "
            "the NST-VB inverters; in this cell the VDD1 Metal2 bar stops short of the rails' Metal2 area "
            "(reached from Metal3 straps over the cell).\n" if kind == "nstvb" else "")
    return f"""# {cell.name}

{fig[0].upper() + fig[1:]} of A. P. Shah, N. Gupta, M. Waltl,
"High-performance radiation hardened NMOS only Schmitt Trigger based latch designs" (2021), as a library latch: pins
{', '.join(p for p, _ in cell.pins)}; transparent while GATE = 1, holding while GATE = 0 (as the kit's
sg13g2_dlhq_1). Q = D while transparent. {len(cell.devices)} devices.
{origin}{vdd1}
## What the document's text states
- Fig. 1(a): the reference latch has input D, output Q, internal nodes N1, N2 and NQ, and the clock
  signals CLK and CLKB; N1, N2 and NQ are the sensitive nodes studied (N1 the most sensitive, Fig. 12).
- Sect. 1: the ST latch introduces "an ST inverter in place of the inverter I1 of the unhardened
  latch"; the NST-VB latch replaces I1 by the NST-VB inverter "similar to" that.
- Sect. 4: "if the CLK is at logic '0', the circuit operates in latch mode, whereas when the CLK is at
  logic '1', the circuit is in transparent mode"; "When the N1 is logical low, the node NQ is logically
  high" (so I1 is the inverter N1 -> NQ); Fig. 7 also mentions "an inverter is added to the transparent
  path of the latch" (not specified further).
- Sect. 4 suggests that all three inverters could be swapped but does not do it: only I1 is swapped.

## What is inferred (the figures are not in the text)
- The topology: D -> transmission gate (on while CLK = 1) -> N1; I1: N1 -> NQ; feedback inverter
  I2: NQ -> N2; transmission gate (on while CLK = 0) N2 -> N1; output inverter I3: NQ -> Q.
  This is the usual static latch with the node names of Fig. 1(a) and Fig. 14 (Q follows D).
- The clock: the library pin GATE; CLKB = not GATE and CLK = not CLKB are made inside the cell by two
  inverters (as sg13g2_dlhq_1 makes GATE_B and GATE_BB), so the cell has one clock pin.
- Q is buffered (I3) so that the load never sits on a storage node; D enters the transmission gate
  directly, as in the document (sg13g2_dlhq_1 buffers D; the OGRIS latches do not, to keep the document's N1).
- The document's "inverter added to the transparent path" of Fig. 7 is not added: the statement of
  work says only I1 is swapped, and the three latches differ in I1 only.
- Sizes: I1 is {i1}; every other device is the same in the three latches, near sg13g2_dlhq_1's
  drive (kit CDL, 18 devices): clock inverters {W_CLK[0]}/{W_CLK[1]} nm, input transmission gate
  {W_TG1[0]}/{W_TG1[1]} nm, feedback inverter and feedback transmission gate {W_KEEP[0]}/{W_KEEP[1]} nm
  (its keeper), output inverter {W_OUT[0]}/{W_OUT[1]} nm (NMOS/PMOS per finger, l = 130 nm).

## Net names (the charge study uses these; SPICE is case-blind, so nets are lower case)
- `n1`, `n2`, `nq`: the document's N1, N2, NQ; `Q` the output pin.
- `clkb` = not GATE, `clk` = not clkb: the document's CLKB and CLK.
{inner}- In hold (GATE = 0) with Q = 1: n1 = 1, nq = 0, n2 = 1; with Q = 0 the opposite.

| device | type | D | G | S | B | W/finger | ng |
|---|---|---|---|---|---|---|---|
{rows}
"""


# measured with the benches of ogris/sim/latch.py (`cached("functional"|"measure", ...)`) and
# `ogris qcrit dice_lat_x1 --corner tt`; rerun them after any change to the cell
DICE_MEASURED = """- Function against the Verilog model (16-step walk, ogris/sim/latch.py): match at tt and ss; with D and
  GATE swapped in the netlist 8 of 16 steps read wrong (the planted fault fails, as it must).
- tt (mos_tt, 1.20 V, 25 C; 60 ps input slew, Q loaded by 4 extracted sg13g2_inv_1): D->Q 193 / 201 ps
  (rise / fall), GATE->Q 252 / 298 ps, setup 30 ps, hold 53 ps, minimum GATE pulse 122 ps, dynamic
  power 8.74 uW (GATE at 100 MHz, Q toggling once a period), mean leakage 422 pW; area 94.35 um2.
- ss (mos_ss, 1.08 V, 125 C, same conditions): D->Q 294 / 307 ps, GATE->Q 385 / 459 ps, setup 50 ps,
  hold 75 ps, minimum GATE pulse 178 ps, 6.93 uW, 2.65 nW.
- Single-node strikes at tt (eq. 1, tr 1 ps, tf 50 ps, hold with D opposite, both stored states):
  x1..x4, db and Q do not flip the cell below 500 fC (the largest charge tried); the worst node is
  the internal clock `clkb` (34.0 fC, Q=1; `clk` 41.0 fC): a strike there opens the write gates in
  hold. Two-node (same-value pair) strikes are not simulated yet."""


def dice_readme(cell, dist):
    """cells/ogris_dice_lat_x1/README.md; dist = {(a, b): nm} measured on the generated layout."""
    rows = "\n".join(f"| {d.name} | {d.model} | {d.d} | {d.g} | {d.s} | {d.b} | {d.w} nm | {d.ng} |" for d in cell.devices)
    pairs = "\n".join(f"- {a} / {b}: {v / 1000:.2f} um" for (a, b), v in dist.items())
    return f"""# {cell.name}

Beyond the document: a latch on the dual interlocked storage cell (DICE; T. Calin, M. Nicolaidis,
R. Velazco, "Upset hardened memory design for submicron CMOS technology", IEEE Transactions on
Nuclear Science, 1996), with the same pins as the other OGRIS latches: {', '.join(p for p, _ in cell.pins)};
transparent while GATE = 1, holding while GATE = 0. {len(cell.devices)} devices.

- Storage: four nodes `x1`..`x4`; node i is pulled up by MSPi (gate x(i-1)) and pulled down by MSNi
  (gate x(i+1)), {W_STORE[0]}/{W_STORE[1]} nm. Stored: x1 = x3 = D, x2 = x4 = not D. A strike on one
  node is restored by the other three; the weakness is charge collected by two nodes of the same value.
- Write: four transmission gates (MTWi, {W_TG1[0]}/{W_TG1[1]} nm, on while GATE = 1) write x1, x3 from D
  and x2, x4 from `db` = not D (MDN/MDP, {W_DATA[0]}/{W_DATA[1]} nm).
- Clock: `clkb` = not GATE, `clk` = not clkb, as in the other latches. Output: Q = not x2 (MI3N/MI3P,
  {W_OUT[0]}/{W_OUT[1]} nm), so the load never sits on a storage node.

## Layout: same-value nodes apart
The row holds one part per node (pad, write gate, pad, storage pair): x1 and x2 on the left, the
clock, data and output inverters in the middle, x3 and x4 on the right, so each same-value pair is
separated by the middle and one other node's part. Edge-to-edge distance between the nearest
diffusions of the two nodes of a pair (generated layout, `ogris.layout.latch.pair_distance`):
{pairs}

## Measured (extracted layout, klayout-pex 2.5D, ngspice, 2026-12-16)
The figures below were measured before the GATE pin gained its Metal1 escape (the routed block's
DRT-0073); re-characterised after it, the typ Liberty of this cell moved by 0.42 % at most (median 0.013 %).
{DICE_MEASURED}

## Net names (for the charge study)
`x1`, `x2`, `x3`, `x4`, `db`, `clk`, `clkb`, `Q`. In hold (GATE = 0) with Q = 1: x1 = x3 = 1, x2 = x4 = 0.

| device | type | D | G | S | B | W/finger | ng |
|---|---|---|---|---|---|---|---|
{rows}
"""
