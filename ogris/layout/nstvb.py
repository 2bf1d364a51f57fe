"""NST-VB inverter and buffer layouts (ogris_nstvb_inv_x*, ogris_nstvb_buf_x*, ogris_nstvb_clkbuf_x*;
the core also serves ogris_nstvb_lat_x1): the floorplan of nstvb_plan.py (its docstring explains
it) drawn and routed.

Frame: the row template's rails and rail strips without its wells and mid strips, a thin NWell
band under the VDD rail, the guard-ring frame (edge pieces at both core edges, the P+ loop with its
top strip, contacted last by top_contacts), and the VDD1 Metal2 track at x = 0.24 um. Devices: the
B and T rows and the island as planned; every gate pad a poly contact under a Metal1 pad. Routing:
straight verticals and stubs to the Metal2 buses as planned; b on the island's loop and on a
Metal1 line at Y_LO to MN8; a check that no two nets' verticals at one x come closer than M1.b.
Pins: a straight A or Y column that a vertical routing track reaches.

A part drawn right of the core (a buffer's stage 1, the latch's CMOS part) is a row-template cell
abutting the core at x = p.W: _core draws the rails over the whole width and the template's mid
strips right of p.W, the core's right edge pieces close that part's rings at p.W; the buffer draws
its stage 1 on a Canvas of its own (with its ring_contacts) and merges it (merge_part).
"""
import klayout.db as kdb

from .. import tech
from .draw import M2_HALF, V1_END, V1_SIDE, Canvas, cont, cont_positions, m1_pin, m2_join, m2_line, via1
from .gen import _cols, _stage, _supply_labels
from .nstvb_plan import (P_LEG_PSD1, RIGHT_SIDE, B_EDGE, BBAR, BPADY, BULGE_Y1, BY0, BY1, G, IY0, IY1, LEG_NW, LO_HALF,
                         N_LEG_X0, N_LEG_X1, N_STUB_Y0, N_STUB_Y1, NWTOP_Y, P_LEG_PSD, P_LEG_X0, P_LEG_X1,
                         P_STUB_Y0, P_STUB_Y1, PA_Y0, PA_Y1, PAD_OFF, PBAR0, PBAR1, PIN_WIDEN, RING_B0, RING_B1,
                         RING_T0, RING_T1, SIDE_X0, SIDE_X1, T7BAR, T7PADY, T7Y0, TOP_CY, TOP_WIDE, TOP_Y0, TOP_Y1,
                         TW_MAX, TY0, TY1, UNIT_A, W0, Y_A, Y_RC, Y_STRAP, Y_BB, Y_C, Y_LO, Y_LOOP, Y_NX, Y_NY, Y_VDD1, Y_Y,
                         island_cols, plan, tbar, units)
from .row import (CH, COL_HALF, GATE_OFF, GATE_PITCH, M1_EDGE, M1W, PAD_H, PADM1, PIN_TRACK_MARGIN, PSD_TIE_OV,
                  RING_REACH, STRIP, TRACK_MID, RingReach, column_contacts, column_m1, contact_span, m1_clean_near, nwell_band, pad_y,
                  ring_contacts, sites_for, template, wells)

R = tech.RULES
H = tech.ROW_H
SITE = tech.SITE_W
GL = R["Gat_a"] // 2                      # 65
B_BOT, B_TOP = contact_span(BY0, BY1)     # 500, 760: Metal1 over the B row's contacts
T7_TOP = contact_span(T7Y0, TY1)[1]       # MN7's top contact
C_BOT, C_TOP = contact_span(PA_Y0, PA_Y1)  # 1640, 1900: over the island's contacts (its pads' too: all at Y_C)
PM1_W, PM1_H = M1W, PADM1                 # an island pad's Metal1: flush with its contact in x, M1.c1 past it in y
BPAD_BOT = BPADY - M1W // 2               # 1010: bottom of a B pad's Metal1
BUS_Y = {"ny": Y_NY, "Y": Y_Y, "nx": Y_NX, "A": Y_A}


def _runs(cols, gates):
    """Maximal runs of columns joined by gates."""
    runs, cur = [], []
    for k in sorted(cols):
        if cur and (k - 1) in gates and cur[-1] == k - 1:
            cur.append(k)
        else:
            if cur:
                runs.append(cur)
            cur = [k]
    if cur:
        runs.append(cur)
    return runs


# VDD1: its own Metal2 track, lined up across abutting and flipped cells. Width: at most
# 2*(x - Mn.b/2), so that a mirrored neighbour's track keeps Mn.b. Its y span keeps Mn.b from the
# rails' Metal2 footprint, so that Metal2 a power grid puts on a rail never touches it.
VDD1_HW = min(tech.VDD1_M2_W, 2 * tech.VDD1_M2_X - R["M2_b"]) // 2     # 135
VDD1_Y_MIN = tech.RAIL_W // 2 + R["M2_b"]                             # 430 (and H - 430 at the top)


def vdd1_span_problems(y0, y1):
    """[] when the VDD1 track's span [y0, y1] (whole nm, y0 < y1) keeps Mn.b from both rails' Metal2,
    else one line."""
    if not all(isinstance(v, int) and not isinstance(v, bool) for v in (y0, y1)) or y0 >= y1:
        return [f"VDD1 span {y0!r}..{y1!r}: want two whole nm values y0 < y1"]
    if y0 < VDD1_Y_MIN or y1 > H - VDD1_Y_MIN:
        return [f"VDD1 span {y0}..{y1} nm: Mn.b from the rails needs {VDD1_Y_MIN}..{H - VDD1_Y_MIN}"]
    return []


def vdd1_clear_of_rails(cv, y0, y1):
    """No Metal2 at the VDD1 track's x below y0 or above y1 (the rails' Metal2 area kept clear). A
    cell without the track's Metal2 over [y0, y1] has nothing to check: ValueError naming it."""
    x = tech.VDD1_M2_X
    if not (kdb.Region(kdb.Box(x - VDD1_HW, y0, x + VDD1_HW, y1)) - cv.region("Metal2.drawing")).is_empty():
        raise ValueError(f"{cv.cell.name}: no VDD1 Metal2 track at x {x} over {y0}..{y1}")
    outside = kdb.Region(kdb.Box(x - VDD1_HW, -H, x + VDD1_HW, y0)) + \
        kdb.Region(kdb.Box(x - VDD1_HW, y1, x + VDD1_HW, 2 * H))
    return (cv.region("Metal2.drawing") & outside).is_empty()


def _frame(cv, W, Wc, vdd1_y=None):
    """Rails and rail strips over [0, W] (the row template without its wells and mid strips), the
    thin NWell band under the VDD rail, the guard-ring frame of the core [0, Wc] (edge pieces at both
    of its edges, the P+ loop), the template's mid strips right of the core, and the VDD1 track over
    vdd1_y (default: the widest span vdd1_span_problems allows). Returns the track's x and half width."""
    template(cv, W // SITE, vdd_wells=False, mid_strips=False)
    nwell_band(cv, 0, W, NWTOP_Y)
    for x, s in ((0, 1), (Wc, -1)):
        _edge(cv, x, s)
    # the P+ loop: its sides and top strip
    cv.box("Activ.drawing", SIDE_X0, P_STUB_Y0, SIDE_X1, TOP_Y1)
    cv.box("Activ.drawing", Wc - SIDE_X1, P_STUB_Y0, Wc - SIDE_X0, TOP_Y1)
    cv.box("Activ.drawing", SIDE_X0, TOP_Y0, Wc - SIDE_X0, TOP_Y1)
    c1 = R["pSD_c1"]
    # (pSD.a wide: the sides' implant grows outwards, the top strip's upwards)
    a = R["pSD_a"]
    cv.box("pSD.drawing", SIDE_X1 + c1 - a, P_STUB_Y0 - c1, SIDE_X1 + c1, TOP_Y1 + c1)
    cv.box("pSD.drawing", Wc - SIDE_X1 - c1, P_STUB_Y0 - c1, Wc - SIDE_X1 - c1 + a, TOP_Y1 + c1)
    cv.box("pSD.drawing", SIDE_X1 + c1 - a, TOP_Y0 - c1, Wc - SIDE_X1 - c1 + a, TOP_Y0 - c1 + a)
    if W > Wc:
        from .row import ring_strips
        ring_strips(cv, Wc, W)
    hw, x = VDD1_HW, tech.VDD1_M2_X
    vdd1_y = vdd1_y or (VDD1_Y_MIN, H - VDD1_Y_MIN)
    bad = vdd1_span_problems(*vdd1_y) if isinstance(vdd1_y, (tuple, list)) and len(vdd1_y) == 2 else \
        [f"VDD1 span {vdd1_y!r}: want (y0, y1)"]
    if bad:
        raise ValueError(f"{cv.cell.name}: {bad[0]}")
    cv.box("Metal2.drawing", x - hw, vdd1_y[0], x + hw, vdd1_y[1])
    cv.box("Metal2.pin", x - hw, vdd1_y[0], x + hw, vdd1_y[1])
    cv.label("Metal2.text", "VDD1", x, H // 2)
    return x, hw


def _edge(cv, x, s):
    """The edge pieces at the cell edge x (s = 1: left edge, -1: right edge, mirrored): a P+ leg from
    the VSS rail strip up to a P+ stub at the P+ mid strip level that reaches the edge (a neighbour's
    P+ mid strip to VSS), and an N+ leg in a VDD NWell piece from an N+ stub at the N+ mid strip
    level up to the VDD rail strip (a neighbour's N+ mid strip to VDD)."""
    def box(layer, x0, y0, x1, y1):
        cv.box(layer, x + s * x0, y0, x + s * x1, y1)
    c1 = R["pSD_c1"]
    box("Activ.drawing", P_LEG_X0, 0, P_LEG_X1, P_STUB_Y1)
    box("pSD.drawing", P_LEG_PSD, 0, P_LEG_PSD1, P_STUB_Y1 + c1)
    box("Activ.drawing", 0, P_STUB_Y0, SIDE_X1, P_STUB_Y1)
    box("pSD.drawing", -PSD_TIE_OV, P_STUB_Y0 - c1, SIDE_X1 + c1, P_STUB_Y1 + c1)
    box("Activ.drawing", 0, N_STUB_Y0, N_LEG_X1, N_STUB_Y1)
    box("Activ.drawing", N_LEG_X0, N_STUB_Y0, N_LEG_X1, H)
    box("NWell.drawing", -R["NW_e"], N_STUB_Y0 - R["NW_e"], LEG_NW, H + STRIP // 2 + R["NW_e"])


def _draw_b(cv, p):
    for run in _runs(p.B, p.bgates):
        cv.box("Activ.drawing", G(run[0]) - COL_HALF, BY0, G(run[-1]) + COL_HALF, BY1)
        for k in run:
            column_contacts(cv, G(k), BY0, BY1)
    # one poly bar each side of the island (the island's ring keeps the bar from passing under it)
    for side in (lambda x: x < p.IL, lambda x: x > p.IL):
        xs = []
        for k in p.bgates:
            xg = G(k) + GATE_OFF
            if side(xg):
                cv.box("GatPoly.drawing", xg - GL, BY0 - R["Gat_c"], xg + GL, BBAR + PAD_H)
                xs += [xg - GL, xg + GL]
        for k in p.Bpad:
            if side(G(k)):
                xs += [G(k) - PAD_H // 2, G(k) + PAD_H // 2]
                _pad(cv, G(k), BPADY)
        if xs:
            cv.box("GatPoly.drawing", min(xs), BBAR, max(xs), BBAR + PAD_H)
    for k, net in p.B.items():
        if net == "VSS":
            column_m1(cv, G(k), 0, B_TOP)


def _pad(cv, x, y, w=PADM1, h=M1W):
    """A gate pad's contact and the Metal1 over it (w by h, flush with the contact in the short side)."""
    cont(cv, x, y)
    cv.box("Metal1.drawing", x - w // 2, y - h // 2, x + w // 2, y + h // 2)


def _draw_t(cv, p):
    for run in _runs(p.T, set(p.tgates)):
        kinds = {p.tgates[k][1] for k in run[:-1]}
        mn7 = "mn7" in kinds
        y0 = T7Y0 if mn7 else TY1 - p.tw[run[0]]
        tb = tbar(TY1 - y0)
        cv.box("Activ.drawing", G(run[0]) - COL_HALF, y0, G(run[-1]) + COL_HALF, TY1)
        for k in run:
            column_contacts(cv, G(k), y0, TY1)
        gx = [G(k) + GATE_OFF for k in run[:-1]]
        for xg in gx:
            cv.box("GatPoly.drawing", xg - GL, tb, xg + GL, TY1 + R["Gat_c"])
        lo, hi = min(gx) - GL, max(gx) + GL
        if mn7:     # gate on VDD: the pad beside the run, Metal1 up to the rail
            xp = G(p.k7pad)
            lo, hi = min(lo, xp - PAD_H // 2), max(hi, xp + PAD_H // 2)
            _pad(cv, xp, T7PADY)
            column_m1(cv, xp, T7PADY - M1W // 2, H)
        else:
            for k in run:
                if k in p.Tpad:
                    lo, hi = min(lo, G(k) - PAD_H // 2), max(hi, G(k) + PAD_H // 2)
                    _pad(cv, G(k), tb + PAD_H // 2)
        cv.box("GatPoly.drawing", lo, tb, hi, tb + PAD_H)
    # M's runs share one bar (b), bridged under the empty column between them
    mr = [r for r in _runs(p.T, set(p.tgates)) if r[0] in p.m]
    for a, b in zip(mr, mr[1:]):
        cv.box("GatPoly.drawing", G(a[-1]) - GATE_OFF - GL, tbar(p.wu), G(b[0]) + GATE_OFF + GL, tbar(p.wu) + PAD_H)
    for k, net in p.T.items():
        if net == "VDD":
            column_m1(cv, G(k), contact_span(TY1 - p.tw[k], TY1)[0], H)


def _draw_island(cv, p):
    """The VDD1 island: NWell, N+ ring (contacted at its bottom right corner and in the rungs), the
    booster units, their gate bars and pads, the b loop; VDD1 on Via1 to its Metal2 line, bb on Via1
    to the bb line at the pads' level, b up to the loop (the left pad also down to the b_lo line)."""
    IL, nb, IR = p.IL, p.nb, p.IR
    us, pads, rungs = units(IL, nb)
    e, a = R["NW_e"], R["Act_a"]
    cv.box("NWell.drawing", IL, IY0, IR, IY1)
    # ring
    cv.box("Activ.drawing", IL + e, RING_B0, IR - e, RING_B1)
    cv.box("Activ.drawing", IL + e, RING_T0, IR - e, RING_T1)
    cv.box("Activ.drawing", IL + e, RING_B0, IL + e + a, RING_T1)
    cv.box("Activ.drawing", IR - e - RIGHT_SIDE, RING_B0, IR - e, RING_T1)
    c1s = []
    xb = IR - e - STRIP // 2                 # the right side's contact
    cont(cv, xb, Y_RC)
    via1(cv, xb, Y_VDD1)
    column_m1(cv, xb, Y_VDD1 - V1_END, Y_VDD1 - V1_END + _m1d_h(), 2 * V1_SIDE)     # M1.d
    c1s.append(xb)
    for xr in rungs:
        cv.box("Activ.drawing", xr - STRIP // 2, RING_B0, xr + STRIP // 2, RING_T1)
        ys = [Y_RC + i * (R["Cnt_a"] + R["Cnt_b"]) for i in range(2)]
        for y in ys:
            cont(cv, xr, y)
        column_m1(cv, xr, Y_VDD1 - V1_END, ys[-1] + CH + R["M1_c1"])
        via1(cv, xr, Y_VDD1)
        c1s.append(xr)
    # units: pSD per segment between rungs
    segs, cur = [], []
    for ua, cols in us:
        if cur and any(cur[-1][0] < xr < ua for xr in rungs):
            segs.append(cur)
            cur = []
        cur.append((ua, cols))
    segs.append(cur)
    for seg in segs:
        cv.box("pSD.drawing", seg[0][0] - R["pSD_c"], PA_Y0 - R["pSD_i"], seg[-1][0] + UNIT_A + R["pSD_c"],
               PA_Y1 + R["pSD_i"])
    for ua, cols in us:
        cv.box("Activ.drawing", ua, PA_Y0, ua + UNIT_A, PA_Y1)
        for x, net in cols:
            column_contacts(cv, x, PA_Y0, PA_Y1)
            if net == "VDD1":
                column_m1(cv, x, C_TOP, Y_VDD1 - V1_END)
                via1(cv, x, Y_VDD1)
                c1s.append(x)
            else:
                _b_or_bb(cv, x, net)
        # gates: g0 to the left pad, g1 to the right pad (bar pieces Gat.d above the Activ)
        for i, side in ((0, -1), (1, 1)):
            xg = ua + COL_HALF + GATE_OFF + i * GATE_PITCH
            cv.box("GatPoly.drawing", xg - GL, PA_Y0 - R["Gat_c"], xg + GL, PBAR1)
            xp = ua - PAD_OFF if side < 0 else ua + UNIT_A + PAD_OFF
            cv.box("GatPoly.drawing", min(xp - PAD_H // 2, xg - GL), PBAR0, max(xp + PAD_H // 2, xg + GL), PBAR1)
    for xp, net in pads:
        cv.box("GatPoly.drawing", xp - PAD_H // 2, Y_C - PAD_H // 2, xp + PAD_H // 2, PBAR1)
        _pad(cv, xp, Y_C, PM1_W, PM1_H)
        _b_or_bb(cv, xp, net)
    # b loop, reaching M's b pads
    cv.box("Metal1.drawing", p.loop[0] - LO_HALF, Y_LOOP - LO_HALF, p.loop[1] + LO_HALF, Y_LOOP + LO_HALF)
    # the left pad (b) down to the b_lo line
    xp0 = pads[0][0]
    column_m1(cv, xp0, Y_LOOP, Y_LO - LO_HALF)
    return dict(c1s=c1s, bbx=island_cols(IL, nb, "bb"), xp0=xp0)


def _b_or_bb(cv, x, net):
    """An island column or pad on b: Metal1 up to the b loop; on bb: a Via1 to the bb bus."""
    if net == "b":
        column_m1(cv, x, C_BOT, Y_LOOP + LO_HALF)
    else:
        via1(cv, x, Y_BB)
        column_m1(cv, x, Y_BB + V1_END, Y_BB + V1_END - _m1d_h(), 2 * V1_SIDE)   # M1.d: down, off the b loop


def _m1d_h():
    """Height of a Via1-wide Metal1 piece of M1.d area (on the 10 nm grid)."""
    h = -(-R["M1_d"] // (2 * V1_SIDE))
    return -(-h // 10) * 10


def _check_drawn(cell, n, nb):
    """The NST-VB devices of a cell (stage 1 of a buffer, MN0/MP0, aside) have sizes drawn here:
    every core device n fingers, the booster nb; per-finger widths W0 = 300 nm except MN7 (600 nm)
    and the T-row devices MN1/MN2 (one width, wu) and MN5 (w5), 300..TW_MAX nm in steps of 10.
    Returns (wu, w5)."""
    dev = {d.name: d for d in cell.devices}
    wu, w5 = dev["MN1"].w, dev["MN5"].w
    for w, what in ((wu, "MN1/MN2"), (w5, "MN5")):
        if not (W0 <= w <= TW_MAX and w % 10 == 0):
            raise ValueError(f"{cell.name}: {what} w={w}, the generator draws {W0}..{TW_MAX} nm in steps of 10")
    drawn = {"MN7": (2 * W0, nb), "MN8": (W0, nb), "MP9": (W0, nb), "MP10": (W0, nb),
             "MN1": (wu, n), "MN2": (wu, n), "MN5": (w5, n)}
    for d in cell.devices:
        if d.name in ("MN0", "MP0"):
            continue
        w, ng = drawn.get(d.name, (W0, n))
        if (d.w, d.ng) != (w, ng):
            raise ValueError(f"{cell.name}: {d.name} w={d.w} ng={d.ng}, the generator draws w={w} ng={ng}")
    return wu, w5


def _core(cv, p, W, pins, labels=None, vdd1_y=None):
    """The NST-VB inverter of plan p in [0, p.W] of a cell W wide: its guard-ring frame (edge pieces
    at x = 0 and x = p.W), rails and rail strips over all of W, the row template's mid strips over
    [p.W, W] (for a part drawn right of the core on the row template), and the VDD1 track;
    pins: the nets of {"A", "Y"} that get a pin, labelled labels.get(net, net). The P+ top strip's
    contacts come last (top_contacts: after every Metal1 of the core). Returns {net: [(x, y0, y1)]},
    the straight Metal1 verticals of A and Y."""
    vx, vhw = _frame(cv, W, p.W, vdd1_y)
    _draw_b(cv, p)
    _draw_t(cv, p)
    isl = _draw_island(cv, p)
    cand = _route(cv, p, isl, vx + vhw, pins, labels or {})
    top_contacts(cv, p.W)
    return cand


def top_contacts(cv, Wc):
    """VSS contacts on the P+ top strip of a core [0, Wc], each under a Metal1 line from the VSS rail
    and on a piece of the strip widened to hold it, wherever the line keeps M1.b from every other
    net's Metal1 and the widened piece keeps Act.b, pSD.d and pSD.j from the NMOS. Candidates: every
    site centre and grid column. Raises RingReach when a point of the strip lies farther than
    RING_REACH from them (the path up the loop's sides from the rail contacts counted)."""
    half = tech.RAIL_W // 2
    act = cv.region("Activ.drawing").merged()
    gate = cv.region("GatPoly.drawing") & act
    nact = act.interacting(gate)
    cands = sorted({i * SITE + SITE // 2 for i in range(Wc // SITE)} |
                   {G(k) for k in range(Wc // GATE_PITCH + 1)})
    got, full, strap = [], [], []
    c1, ptop = R["pSD_c1"], TOP_CY + CH + R["M1_c1"]
    edge_keep = SIDE_X1 + c1 + R["pSD_b"] + STRIP // 2 + c1     # widened pieces keep pSD.b from the sides' implant
    for x in cands:
        if abs(x - Wc / 2) > Wc / 2 - edge_keep:
            continue
        if got and x - got[-1] < STRIP + 2 * c1 + R["pSD_b"]:     # widened pieces keep pSD.b
            continue
        wide = kdb.Region(kdb.Box(x - STRIP // 2, TOP_WIDE, x + STRIP // 2, TOP_Y1))
        psd = wide.sized(c1)
        if not (wide.sized(R["Act_b"] - 1) & nact).is_empty() or \
                not (psd.sized(R["pSD_d"] - 1) & nact).is_empty() or \
                not (psd.sized(R["pSD_j"] - 1) & gate).is_empty():
            continue
        m1 = cv.region("Metal1.drawing").merged()
        net = m1.interacting(kdb.Region(kdb.Box(0, -half, Wc, half)))
        for y0 in (0, Y_STRAP - V1_END):     # a line from the rail, else down to the strap
            line = kdb.Region(kdb.Box(x - M1W // 2, y0, x + M1W // 2, ptop))
            if not (line.sized(R["M1_b"] - 1) & (m1 - net)).is_empty():
                continue
            if not m1_clean_near((m1 + line).merged(), line.bbox().enlarged(R["M1_b"] + M1W, R["M1_b"] + M1W)):
                continue
            m2 = cv.region("Metal2.drawing")
            if y0 and not (m2 & kdb.Region(kdb.Box(x - V1_END - R["M2_b"], Y_STRAP - M2_HALF - R["M2_b"],
                                                   x + V1_END + R["M2_b"], Y_STRAP + M2_HALF + R["M2_b"]))).is_empty():
                continue
            break
        else:
            continue
        cv.box("Activ.drawing", x - STRIP // 2, TOP_WIDE, x + STRIP // 2, TOP_Y1)
        cv.box("pSD.drawing", x - STRIP // 2 - c1, TOP_WIDE - c1, x + STRIP // 2 + c1, TOP_Y1 + c1)
        cv.box("Metal1.drawing", x - M1W // 2, y0, x + M1W // 2, ptop)
        cont(cv, x, TOP_CY)
        got.append(x)
        (strap if y0 else full).append(x)
    if strap:       # the strapped contacts reach VSS through the lines from the rail
        if not full:
            raise RingReach(f"{cv.cell.name}: no VSS line from the rail to the P+ top strip")
        xs = sorted(strap + full)
        m2_join(cv, xs, Y_STRAP)
    # reach along the strip: from its contacts, and from the corners (the rail's contacts up the
    # edge leg, along the stub and up the side)
    corner = TOP_Y1 - P_STUB_Y0 + SIDE_X0 + P_STUB_Y1 + SITE // 2
    reach = RING_REACH - STRIP
    lo, hi = SIDE_X0, Wc - SIDE_X0
    pts = [(x, 0) for x in got] + [(lo, corner), (hi, corner)]
    x = lo
    while x <= hi:
        if min(abs(x - a) + d for a, d in pts) > reach:
            raise RingReach(f"{cv.cell.name}: the P+ top strip at x = {x} nm lies farther than {reach} nm "
                            f"from its VSS contacts {got}")
        x += 100
    return got


def nstvb(cell):
    n = cell.params["fingers"]
    nb = cell.params["booster_fingers"]
    p = plan(n, nb, *_check_drawn(cell, n, nb))
    for more in range(4):
        cv = Canvas(cell.name)
        try:
            _core(cv, p, p.W, ("A", "Y"), vdd1_y=cell.params["vdd1_y"])
            break
        except RingReach:
            if more == 3:
                raise
            p.W += SITE
    _supply_labels(cv, p.W // SITE)
    return cv


def merge_part(cv, part, x0):
    """Copy every shape of the Canvas part (a row-template cell drawn on its own) into cv at x0,
    except its boundary (the part abuts the core at x0 as a neighbour would)."""
    skip = cv.li("prBoundary.boundary")
    for li in part.layout.layer_indexes():
        info = part.layout.get_info(li)
        tgt = cv.layout.layer(info)
        if tgt == skip:
            continue
        cv.cell.shapes(tgt).insert(part.cell.shapes(li), kdb.Trans(x0, 0))


def nstvb_buf(cell):
    """NST-VB buffer: the NST-VB inverter (n1 -> Y) on the left, so that VDD1 keeps its track at
    x = 0.24 um, and a CMOS stage 1 (A -> n1) on the right, drawn as an abutting row-template cell
    (its own rails, wells, mid strips and their contacts; the core's right edge pieces close its
    rings there). n1: Metal2 at the ny bus level from the core's last straight input column to
    stage 1's last drain."""
    n, nb, f1 = cell.params["fingers"], cell.params["booster_fingers"], cell.params["stage1"]
    dev = {d.name: d for d in cell.devices}
    p = plan(n, nb, *_check_drawn(cell, n, nb))
    s1 = sites_for(f1 + 1)
    for more in range(4):
        cols = _cols(s1, f1 + 1, [(0, PADM1 // 2)])
        part = Canvas(cell.name + "_stage1")
        W1 = template(part, s1)
        drains, _, _ = _stage(part, cols, dev["MN0"].w, dev["MP0"].w)
        x0, pn, pp = cols[0], pad_y(False), pad_y(True)
        m1_pin(part, "A", x0 - PADM1 // 2, pn - M1W // 2, x0 + PADM1 // 2, pp + M1W // 2)
        try:
            ring_contacts(part, W1, cols)
        except RingReach:
            s1 += 1
            continue
        break
    W = p.W + s1 * SITE
    for more in range(4):
        cv = Canvas(cell.name)
        try:
            cand = _core(cv, p, p.W + s1 * SITE, ("Y",), {"Y": "X"}, cell.params["vdd1_y"])
            break
        except RingReach:
            if more == 3:
                raise
            p.W += SITE
    W = p.W + s1 * SITE
    merge_part(cv, part, p.W)
    xd = p.W + drains[-1]
    m2_join(cv, [max(x for x, _, _ in cand["A"]), xd], Y_NY)
    # the via's Metal1 and stage 1's drain line (TRACK_MID) as one piece (no notch between them)
    cv.box("Metal1.drawing", xd - V1_SIDE, Y_NY - V1_END, xd + V1_SIDE, TRACK_MID + M1W // 2)
    _supply_labels(cv, W // SITE)
    return cv


# ----------------------------------------------------------------------------------------------
# routing
# ----------------------------------------------------------------------------------------------

def _route(cv, p, isl, track_right, pins=("A", "Y"), labels=None):
    labels = labels or {}
    attach = {"ny": [], "Y": [], "nx": [], "bb": [], "A": []}
    segs = []    # (x, y0, y1, net) vertical Metal1 pieces in the middle band, for the clash check
    ks = sorted(set(p.B) | set(p.T) | set(p.Bpad))
    mn7_cols = set(p.qks)
    pin_cands = {}
    for k in ks:
        x = G(k)
        bn = p.B.get(k)
        tn = p.T.get(k)
        t_bot = contact_span(T7Y0 if k in mn7_cols else TY1 - p.tw.get(k, W0), TY1)[0]
        t_top = contact_span(T7Y0 if k in mn7_cols else TY1 - p.tw.get(k, W0), TY1)[1]
        if tn == "VDD":
            tn = p.Tpad.get(k)
            t_bot = tbar(p.tw[k]) + PAD_H // 2 - M1W // 2
            t_top = t_bot + M1W
        if bn == "VSS" or k in p.Bpad:
            bn = "A" if k in p.Bpad else None
        # straight verticals
        if bn is not None and bn == tn:
            y0 = BPAD_BOT if bn == "A" else B_BOT
            column_m1(cv, x, y0, t_top)
            segs.append((x, y0, t_top, bn))
            if bn in attach:
                attach[bn].append(x)
            if bn in ("A", "Y"):
                pin_cands.setdefault(bn, []).append((x, y0, t_top))
            continue
        if bn is not None:
            y0 = B_BOT
            if bn == "b":
                top = Y_LO + LO_HALF
            elif bn in BUS_Y:
                top = BUS_Y[bn] + V1_END
                attach[bn].append(x)
                if bn == "A":
                    y0 = BPAD_BOT
                    pin_cands.setdefault("A", []).append((x, y0, top))
            else:
                raise RuntimeError(f"B column {k} net {bn}: no route")
            column_m1(cv, x, y0, top)
            segs.append((x, y0, top, bn))
        if tn is not None:
            if tn == "b":
                bot = Y_LOOP - LO_HALF
            elif tn == "bb":
                bot = Y_BB - V1_END
                attach["bb"].append(x)
            elif tn == "A":
                bot = min(t_bot, Y_A - V1_END)
                attach["A"].append(x)
            elif tn in BUS_Y:
                bot = min(t_bot, BUS_Y[tn] - V1_END)
                attach[tn].append(x)
            else:
                raise RuntimeError(f"T column {k} net {tn}: no route")
            column_m1(cv, x, t_top, bot)
            segs.append((x, bot, t_top, tn))
    # the b_lo line: left island pad down to MN8's b columns
    bcols = [G(k) for k in p.B if p.B[k] == "b"]
    cv.box("Metal1.drawing", min(bcols + [isl["xp0"]]) - M1W // 2, Y_LO - LO_HALF,
           max(bcols + [isl["xp0"]]) + M1W // 2, Y_LO + LO_HALF)
    # buses
    for net, xs in attach.items():
        xs = sorted(set(xs))
        if net == "bb":
            xs = sorted(set(xs) | set(isl["bbx"]))
            for x in xs:
                if x not in isl["bbx"]:
                    via1(cv, x, Y_BB)
            m2_line(cv, xs[0], xs[-1], Y_BB)
            continue
        if len(xs) < 2:
            continue
        m2_join(cv, xs, BUS_Y[net])
        assert xs[0] - V1_END >= track_right + R["M2_b"], f"{net} bus too close to VDD1"
    # VDD1: from the track to the last contact on VDD1
    cv.box("Metal2.drawing", tech.VDD1_M2_X, Y_VDD1 - M2_HALF, max(isl["c1s"]) + V1_END, Y_VDD1 + M2_HALF)
    # clash check: vertical pieces of different nets at one x must keep M1.b
    byx = {}
    for s in segs:
        byx.setdefault(s[0], []).append(s)
    for x, ss in byx.items():
        for i in range(len(ss)):
            for j in range(i + 1, len(ss)):
                a, b = ss[i], ss[j]
                if a[3] != b[3] and a[1] < b[2] + R["M1_b"] and b[1] < a[2] + R["M1_b"]:
                    raise RuntimeError(f"nets {a[3]} and {b[3]} clash at x={x}")
    # pins: a straight column of the net that a vertical routing track (x = k*SITE) can reach,
    # the pin metal widened towards the track (at most PIN_WIDEN, which keeps M1.b to a via pad
    # on the next column)
    for net in pins:
        for x, y0, y1 in pin_cands[net]:
            t = round(x / SITE) * SITE
            lo, hi = min(x - M1W // 2, t - PIN_TRACK_MARGIN), max(x + M1W // 2, t + PIN_TRACK_MARGIN)
            if max(x - M1W // 2 - lo, hi - x - M1W // 2) <= PIN_WIDEN:
                m1_pin(cv, labels.get(net, net), lo, y0, hi, y1)
                break
        else:
            raise RuntimeError(f"nstvb x{p.n}: no {net} column reaches a routing track")
    return pin_cands


GENERATORS = {"nstvb": nstvb, "nstvb_buf": nstvb_buf}
