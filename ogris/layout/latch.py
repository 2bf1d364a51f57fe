"""Latch layouts (ogris_cmos/st/nstvb_lat_x1: one generator parametrised by the I1 variant; ogris_dice_lat_x1).

The latch is a row of blocks on the contact-column grid (pitch GATE_PITCH) of the row template:
  inv  [s d]   a CMOS inverter, its gate pads on the source column s joined by Metal1 (the input),
               the drain column d from NMOS to PMOS
  tg   [a b]   a transmission gate: NMOS and PMOS between the full-height columns a and b, the
               NMOS gate's pad on the pad column to its left, the PMOS gate's on the one to its right
  pad  [p]     a pad column without diffusion: the NMOS pad, the PMOS pad, or both (one net)
  ring [r]     a column without devices for the mid strips' contacts (row.ring_contacts)
  I1           the swapped inverter: the CMOS inverter, the ST core of ogris_st_inv (gen._st_core),
               or, for NST-VB, the core of ogris_nstvb_inv on the left of the cell (nstvb._core)
Nets between blocks run on Metal2 at one level each (LEVELS), dropped by Via1 on the blocks'
Metal1; a net whose level is PADS (None) takes its Via1 on each lone pad itself, with one
Metal2 line per pad level. Order and levels:
  CMOS, ST:  INV(GATE->clkb) INV(clkb->clk) pad(clk,-) TG1[D n1] pad(clkb) TG2[n1 n2] pad(-,clk)
             I1 INV(nq->n2) INV(nq->Q); n1 and nq at the NMOS pad level PN (the ST core's Y line),
             clkb one step (M1_PITCH >= Mn.a + Mn.b) above, n2 one step above the PMOS pad level
             PP (above the ST core's lines), clk on its pads (PN and PP)
  NST-VB:    the same row mirrored, I1 (the NST-VB core, VDD1 track at x = 0.24 um) leftmost, the
             rest a row-template part abutting it; nq on the core's Y bus level Y_Y (from its last
             Y column), n1 one step below on its ny level Y_NY (the x1 core's ny needs no bus), from
             its last A column; clk on its pads (PN and PP), so that both lone pad columns take a
             mid-strip contact; clkb at Y_Y (its line begins right of nq's end), n2 one step
             above PP. Right of the core's last A column its other buses (nx, A, the top strip's
             VSS strap) lie at other levels.
Ring contacts (row.ring_contacts, called last): a Metal1 line from VDD to a contact on the N+
strip fits on a column whose other Metal1 stays M1.b below the line (a pad column with the NMOS
pad alone and its Via1 at or below it; a DICE storage source column, its NMOS pad's run going
no higher), a line from VSS to the P+ strip on a column whose other Metal1 stays above (a pad
column with the PMOS pad alone and its Via1 on it); a source column without a gate pad (the ST
core's) takes both. Where these leave a strip point farther than row.RING_REACH from a contact,
_fit adds a ring block.
"""
from dataclasses import replace

from .. import tech
from . import row
from .draw import M2_HALF, V1_END, V1_SIDE, Canvas, m1_pin, m2_join, m2_line, via1
from .gen import _cols, _st_columns, _st_core, _supply_labels
from .nstvb_plan import Y_NY, Y_Y
from .row import (GATE_PITCH, H, M1W, PADM1, PADM1_H, RingReach, column_m1, contact_span, mos_row, pad_y,
                  ring_contacts, sites_for, template)

R = tech.RULES
PN, PP = pad_y(False), pad_y(True)                    # 1680, 3200: gate-pad contact centres
PAD_LO, PAD_HI = PN - PADM1_H // 2, PP + PADM1_H // 2  # Metal1 joining a column's two pads, flush with them
# half height of a lone pad's Metal1 under a Via1 (PADM1 wide, M1.d area, on a 10 nm grid): 180
LONE_HALF = -(-R["M1_d"] // (2 * PADM1 * 10)) * 10
STEP = tech.M1_PITCH                                  # between Metal2 levels that overlap in x
assert STEP >= R["M2_a"] + R["M2_b"]
PADS = None                                           # level of a net routed on its lone pads

LEVELS = {
    "fwd": {"n1": PN, "nq": PN, "clkb": PN + STEP, "clk": PADS, "n2": PP + STEP},
    "mirror": {"n1": Y_NY, "nq": Y_Y, "clk": PADS, "clkb": Y_Y, "n2": PP + STEP},
}
assert min(Y_NY - PN, Y_Y - Y_NY, PP - Y_Y) >= STEP


def _blocks(dev, kind):
    """The blocks left to right (forward order; the NST-VB cell uses it mirrored)."""
    d = lambda n: dev[n]
    i1 = {"cmos": lambda: [("inv", "n1", "nq", d("MI1N"), d("MI1P"))],
          "st": lambda: [("st",)], "nstvb": lambda: []}[kind]()
    return ([("inv", "GATE", "clkb", d("MCKN0"), d("MCKP0")),
             ("inv", "clkb", "clk", d("MCKN1"), d("MCKP1")),
             ("pad", "clk", None),
             ("tg", "D", "n1", d("MTG1N"), d("MTG1P")),
             ("pad", "clkb", "clkb"),
             ("tg", "n1", "n2", d("MTG2N"), d("MTG2P")),
             ("pad", None, "clk")]
            + i1
            + [("inv", "nq", "n2", d("MI2N"), d("MI2P")),
               ("inv", "nq", "Q", d("MI3N"), d("MI3P"))])


def _ncols(b, st_dev):
    return {"inv": 2, "tg": 2, "pad": 1, "ring": 1, "sto": 3}.get(b[0]) or _st_columns(st_dev)


def _with_ring(blocks):
    """The blocks, then the blocks with one ring block at each slot where it parts no transmission
    gate from its pad columns and no chained inverter from the drain before it, middle slots first."""
    slots = [k for k in range(len(blocks) + 1)
             if all(b[0] != "tg" for b in blocks[max(k - 1, 0):k + 1])
             and not (k < len(blocks) and blocks[k][5:] == ("chain",))]
    slots.sort(key=lambda k: abs(2 * k - len(blocks)))
    return [blocks] + [blocks[:k] + [("ring",)] + blocks[k:] for k in slots]


class _Net:
    def __init__(self):
        self.at = {}        # net -> [x] where a via drops to the net's Metal1 at its level
        self.pads = {}      # net -> [(x, pad y)] of pad-only columns
        self.nodes = {}     # net -> [x] of the diffusion columns a transmission gate or storage pair drives

    def add(self, net, x):
        self.at.setdefault(net, []).append(x)


def _draw_blocks(cv, blocks, cols, mirror, st_dev, nets, pins):
    """Draw the blocks on the columns; record via columns per net and the pin shapes."""
    i = 0
    for b in blocks:
        k = _ncols(b, st_dev)
        c = cols[i:i + k]
        i += k
        if b[0] == "inv":
            _, a, y, dn, dp = b[:5]
            s, dr = (c[1], c[0]) if mirror else (c[0], c[1])
            ny = mos_row(cv, False, sorted(c), dn.w, pad_cols=[s])
            py = mos_row(cv, True, sorted(c), dp.w, pad_cols=[s])
            nspan, pspan = contact_span(*ny), contact_span(*py)
            column_m1(cv, s, 0, nspan[1])
            column_m1(cv, s, pspan[0], H)
            column_m1(cv, dr, nspan[0], pspan[1])
            column_m1(cv, s, PAD_LO, PAD_HI, PADM1)
            if b[5:] == ("chain",):   # the input is the previous column's drain: Metal1 on TRACK_LO
                cv.box("Metal1.drawing", s - GATE_PITCH - M1W // 2, row.TRACK_LO - M1W // 2, s, row.TRACK_LO + M1W // 2)
            else:
                nets.add(a, s)
            nets.add(y, dr)
            pins.setdefault(a, (s, PADM1 // 2, PAD_LO, PAD_HI))
            pins.setdefault(y, (dr, M1W // 2, nspan[0], pspan[1]))
        elif b[0] == "tg":
            _, a, y, dn, dp = b
            ca, cb = (c[1], c[0]) if mirror else (c[0], c[1])
            left, right = min(c) - GATE_PITCH, max(c) + GATE_PITCH    # the pad columns beside it
            npad, ppad = (right, left) if mirror else (left, right)
            ny = mos_row(cv, False, sorted(c), dn.w, pad_cols=[npad])
            py = mos_row(cv, True, sorted(c), dp.w, pad_cols=[ppad])
            nspan, pspan = contact_span(*ny), contact_span(*py)
            nets.nodes.setdefault(y, []).append(cb)
            for x, net in ((ca, a), (cb, y)):
                column_m1(cv, x, nspan[0], pspan[1])
                nets.add(net, x)
                pins.setdefault(net, (x, M1W // 2, nspan[0], pspan[1]))
        elif b[0] == "pad":   # the pads themselves are drawn by the devices they gate
            _, nn, pn = b
            x = c[0]
            if nn and nn == pn:
                column_m1(cv, x, PAD_LO, PAD_HI, PADM1)
                nets.add(nn, x)
            else:
                for net, yp in ((nn, PN), (pn, PP)):
                    if net:
                        nets.pads.setdefault(net, []).append((x, yp))
        elif b[0] == "ring":
            pass
        elif b[0] == "sto":   # [p s d]: a DICE storage node d, NMOS gate pad on s, PMOS gate pad on p
            _, x, gn, gp, dn, dp = b
            p_, s_, d_ = c[::-1] if mirror else c
            ny = mos_row(cv, False, sorted([s_, d_]), dn.w, pad_cols=[s_])
            py = mos_row(cv, True, sorted([s_, d_]), dp.w, pad_cols=[p_])
            nspan, pspan = contact_span(*ny), contact_span(*py)
            column_m1(cv, s_, 0, nspan[1])
            column_m1(cv, s_, pspan[0], H)
            column_m1(cv, d_, nspan[0], pspan[1])
            nets.add(x, d_)
            nets.nodes.setdefault(x, []).append(d_)
            for xx, net, yp in ((s_, gn, PN), (p_, gp, PP)):
                nets.pads.setdefault(net, []).append((xx, yp))
        else:   # the ST core: input on its first column, output on its third
            _st_core(cv, c, st_dev)
            column_m1(cv, c[0], PAD_LO, PAD_HI, PADM1)     # the input: both gate pads
            nets.add("n1", c[0])
            nets.add("nq", c[2])


def _route(cv, nets, levels):
    """One Metal2 line per net at its level, a pad-only column joined to it by Metal1 from its pad
    (Via1 on the pad, on a lone pad's Metal1, when the level is the pad's own); a net at PADS takes
    one line per pad level, over its pads and its other columns."""
    for net in sorted(set(nets.at) | set(nets.pads)):
        if net not in levels:
            continue
        y = levels[net]
        lines = {}
        for x, yp in nets.pads.get(net, ()):
            at = yp if y is PADS else y
            lo, hi = (at - V1_END, yp + PADM1_H // 2) if at < yp else (yp - PADM1_H // 2, at + V1_END)
            if at != yp:
                column_m1(cv, x, lo, hi, 2 * V1_SIDE)
            if 2 * V1_SIDE * (hi - lo) + (PADM1 - 2 * V1_SIDE) * PADM1_H < R["M1_d"]:   # short run: a lone pad
                cv.box("Metal1.drawing", x - PADM1 // 2, yp - LONE_HALF, x + PADM1 // 2, yp + LONE_HALF)
            lines.setdefault(at, []).append(x)
        for at in lines or [y]:
            m2_join(cv, sorted(set(lines.get(at, []) + nets.at.get(net, []))), at)


# a pin's Metal1 may widen this much towards its routing track (x = k * SITE_W): it then keeps
# M1.b to a via pad (105 nm half width) or a gate pad (130) on the next column
PIN_WIDEN = 90


def _pins(cv, pins, names):
    """The pin shapes, each widened towards the nearest vertical routing track so that it holds it."""
    for net in names:
        x, hw, y0, y1 = pins[net]
        t = round(x / tech.SITE_W) * tech.SITE_W
        lo, hi = min(x - hw, t - row.PIN_TRACK_MARGIN), max(x + hw, t + row.PIN_TRACK_MARGIN)
        assert max(x - hw - lo, hi - x - hw) <= PIN_WIDEN, f"pin {net} at {x} cannot reach track {t}"
        m1_pin(cv, net, lo, y0, hi, y1)


def _fit(variants, draw, st_dev=None):
    """The drawing of the fewest sites. variants: block arrangements [(blocks, mirrored)] left to
    right, in order of preference; for each width from the least, the first variant whose columns
    put the pins on tracks and whose drawing, draw(groups, sites, cols) -> Canvas ending with
    ring_contacts, reaches every point of both mid strips (RingReach otherwise)."""
    def ncols(groups):
        return sum(_ncols(b, st_dev) for g, _ in groups for b in g)
    first = min(sites_for(ncols(v)) for v in variants)
    err = None
    for sites in range(first, first + 4):
        for groups in variants:
            n = ncols(groups)
            if sites_for(n) > sites:
                continue
            try:
                cols = _cols(sites, n, _pin_columns(groups, st_dev))
            except ValueError as e:
                err = err or e
                continue
            try:
                return draw(groups, sites, cols)
            except RingReach as e:
                err = e
    raise err


def latch(cell):
    kind = cell.params["i1"]
    dev = {d.name: d for d in cell.devices}
    st_dev = {d.name[len("MI1_"):]: d for d in cell.devices if d.name.startswith("MI1_")}
    blocks = _blocks(dev, kind)
    if kind == "nstvb":
        return _nstvb_latch(cell, blocks[::-1], st_dev)

    def draw(groups, sites, cols):
        cv = Canvas(cell.name)
        W = template(cv, sites)
        nets, pins = _Net(), {}
        _draw_blocks(cv, groups[0][0], cols, False, st_dev, nets, pins)
        _route(cv, nets, LEVELS["fwd"])
        _pins(cv, pins, ("D", "GATE", "Q"))
        _supply_labels(cv, sites)
        ring_contacts(cv, W, cols)
        return cv
    return _fit([[(v, False)] for v in _with_ring(blocks)], draw, st_dev)


def _pin_columns(groups, st_dev=None):
    """(column index, half width) of the D, GATE and Q pins (the first of each), for the track
    placement; groups = [(blocks, mirrored)] left to right."""
    out, i, seen = [], 0, set()
    for g, mirror in groups:
        for b in g:
            pin = None
            if b[0] == "inv" and b[1] == "GATE":
                pin = ("GATE", 1 if mirror else 0, PADM1 // 2)
            elif b[0] == "inv" and b[2] == "Q":
                pin = ("Q", 0 if mirror else 1, M1W // 2)
            elif b[0] == "tg" and b[1] == "D":
                pin = ("D", 1 if mirror else 0, M1W // 2)
            if pin and pin[0] not in seen:
                seen.add(pin[0])
                out.append((i + pin[1], pin[2] + PIN_WIDEN))
            i += _ncols(b, st_dev)
    return out


def _nstvb_latch(cell, blocks, st_dev):
    """The NST-VB core (n1 -> nq) on the left, the rest of the latch mirrored to its right as a
    row-template part abutting the core at x = p.W (nstvb.py): drawn on a Canvas of its own with its
    wells, mid strips and their contacts (ring_contacts over the part alone, a ring block added by
    _fit where needed), then merged; n1 and nq reach the core's last A and Y columns on Metal2
    at their levels (LEVELS["mirror"])."""
    from . import nstvb as NV
    from .nstvb_plan import plan
    NV._check_drawn(_AsCell(cell.name, [replace(d, name=k) for k, d in st_dev.items()]), 1, 1)
    p = plan(1, 1)
    levels = LEVELS["mirror"]

    def draw(groups, sites, cols):
        part = Canvas(cell.name + "_cmos")
        W1 = template(part, sites)
        nets, pins = _Net(), {}
        _draw_blocks(part, groups[0][0], cols, True, st_dev, nets, pins)
        _route(part, nets, levels)
        _pins(part, pins, ("D", "GATE", "Q"))
        ring_contacts(part, W1, cols)
        part.sites, part.at = sites, nets.at
        return part
    part = _fit([[(v, True)] for v in _with_ring(blocks)], draw, st_dev)
    for more in range(4):      # the core one site wider when its P+ top strip is out of reach
        cv = Canvas(cell.name)
        try:
            cand = NV._core(cv, p, p.W + part.sites * tech.SITE_W, (), {}, vdd1_y=cell.params["vdd1_y"])
            break
        except RingReach:
            if more == 3:
                raise
            p.W += tech.SITE_W
    W = p.W + part.sites * tech.SITE_W
    NV.merge_part(cv, part, p.W)
    # n1 from the core's last A column, nq from its last Y column, to their first columns in the part
    for net, core in (("n1", "A"), ("nq", "Y")):
        x = max(x for x, _, _ in cand[core])
        via1(cv, x, levels[net])
        m2_line(cv, x, p.W + min(part.at[net]), levels[net])
    _supply_labels(cv, W // tech.SITE_W)
    return cv


class _AsCell:
    def __init__(self, name, devices):
        self.name, self.devices = name, tuple(devices)


# ------------------------------------------------------------------------------------------------
# DICE latch (ogris_dice_lat_x1): four parts, one per storage node, x1 and x2 on the left, x3 and
# x4 on the right, the clock, data and output inverters between them, so that the nodes of equal
# value (x1/x3, x2/x4) are as far apart as the row allows. A part: pad(clk) TG[src x] pad(clkb)
# then the storage pair [p s d] (MSPi gate pad on p, MSNi gate pad on s, drain x); the left parts
# are mirrored, so every part's node columns lie on the side away from its same-value partner.
# Metal2 levels: every net spans the cell, so each has its own, Mn.a + Mn.b apart (dice_levels).
# ------------------------------------------------------------------------------------------------
DICE_STEP = R["M2_a"] + R["M2_b"]      # 410


def dice_levels(dev):
    """{net: y} of the DICE Metal2 lines: the storage nodes x1..x4 one step apart from the lowest
    level at which a Via1 on a storage source column (on the Metal1 run from its NMOS gate pad)
    keeps M1.b from the column's VSS Metal1; clk one step below them; clkb on the PMOS pads, D one
    step below, db one step above. So the runs from the NMOS pads end M1.b below the N+ strip
    contacts' lines and the clkb pads' Metal1 M1.b above the P+ ones' (see the module docstring)."""
    base = contact_span(row.NY0, row.NY0 + dev["MSN1"].w)[1] + R["M1_b"] + V1_END   # 1145
    lv = {"clk": base - DICE_STEP}
    lv.update({f"x{i}": base + (i - 1) * DICE_STEP for i in range(1, 5)})
    lv.update({"D": PP - DICE_STEP, "clkb": PP, "db": PP + DICE_STEP})
    assert lv["x4"] + V1_END + R["M1_b"] <= row.N_LINE_BOT and lv["D"] - lv["x4"] >= DICE_STEP
    assert PP - LONE_HALF - R["M1_b"] >= row.P_LINE_TOP
    return lv


def _dice_groups(dev):
    """[(blocks, mirrored)] left to right: x1, x2 parts mirrored (their nodes towards the left
    edge), the inverters, x3, x4 parts as drawn (their nodes towards the right edge)."""
    d = lambda n: dev[n]
    x = lambda i: f"x{(i - 1) % 4 + 1}"

    def part(i, mirror):
        src = "D" if i % 2 else "db"
        blocks = [("pad", "clk", None), ("tg", src, x(i), d(f"MTW{i}N"), d(f"MTW{i}P")), ("pad", None, "clkb"),
                  ("sto", x(i), x(i + 1), x(i - 1), d(f"MSN{i}"), d(f"MSP{i}"))]
        return (blocks[::-1] if mirror else blocks), mirror
    mid = [("inv", "GATE", "clkb", d("MCKN0"), d("MCKP0")),
           ("inv", "clkb", "clk", d("MCKN1"), d("MCKP1"), "chain"),
           ("inv", "D", "db", d("MDN"), d("MDP")),
           ("inv", "x2", "Q", d("MI3N"), d("MI3P"))]
    return [part(1, True), part(2, True), (mid, False), part(3, False), part(4, False)]


def dice_latch(cell):
    dev = {d.name: d for d in cell.devices}
    groups = _dice_groups(dev)
    levels = dice_levels(dev)

    def draw(groups, sites, cols):
        cv = Canvas(cell.name)
        W = template(cv, sites)
        nets, pins = _Net(), {}
        i = 0
        for g, mirror in groups:
            k = sum(_ncols(b, None) for b in g)
            _draw_blocks(cv, g, cols[i:i + k], mirror, None, nets, pins)
            i += k
        _route(cv, nets, levels)
        _pins(cv, pins, ("D", "GATE", "Q"))
        _gate_escape(cv, pins["GATE"], levels)
        _supply_labels(cv, sites)
        ring_contacts(cv, W, cols)
        cv.node_columns = nets.nodes
        return cv
    mid = next(i for i, (_, mirror) in enumerate(groups) if not mirror)
    variants = [groups[:mid] + [(v, False)] + groups[mid + 1:] for v in _with_ring(groups[mid][0])]
    return _fit(variants, draw)


def _gate_escape(cv, pin, levels):
    """Every DICE net crosses the GATE pad on Metal2, and the pad lies between its inverter's supply
    straps, so a router finds no Via1 spot on it (OpenROAD DRT-0073). The pin reaches up the pad
    column to its left (a clk pad: its Metal1 runs down from the pad to the clk level) to above the
    highest level, where a Via1 with its Metal2 keeps Mn.b from that level's line."""
    x, hw, y0, y1 = pin
    xl = x - GATE_PITCH
    top = H - tech.RAIL_W // 2 - R["M1_b"] - 180
    assert levels["clk"] < PN and top - max(levels.values()) - M2_HALF >= R["M2_b"] + 2 * M2_HALF + (V1_END - M2_HALF), \
        "no Via1 spot above the levels"
    m1_pin(cv, "GATE", xl - M1W // 2, y1 - M1W, x - hw, y1)
    m1_pin(cv, "GATE", xl - M1W // 2, y1 - M1W, xl + M1W // 2, top)


def pair_distance(cv, a, b):
    """Edge-to-edge x distance (nm) between the nearest diffusion columns of nodes a and b
    (a column's Activ reaches COL_HALF either side of it)."""
    cols = cv.node_columns
    return min(abs(xa - xb) for xa in cols[a] for xb in cols[b]) - 2 * row.COL_HALF


GENERATORS = {"latch": latch, "dice_latch": dice_latch}
