"""NST-VB inverter and buffer layouts (ogris_nstvb_inv_x*, ogris_nstvb_buf_x*, ogris_nstvb_clkbuf_x*;
the core also serves ogris_nstvb_lat_x1): the floorplan of nstvb_plan.py (its docstring explains
it) drawn and routed.

Frame: the row template without its VDD NWell band and PMOS implant (the island keeps NW.b1 from
every VDD NWell), a thin NWell band under the VDD rail for the top N+ strip, and the VDD1 Metal2
track at x = 0.24 um. Devices: the B and T rows and the island as planned; every gate pad a poly
contact, under a Metal1 square in the rows, and in the island on Metal1 straight up to the b
loop or under a Via1 to the bb bus. Routing: straight verticals and stubs to the Metal2 buses as
planned; b, and the nx columns under the island, on Metal1 lines at Y_LO; a check that no two
nets' verticals at one x come closer than M1.b. Pins: a straight A or Y column that a vertical
routing track reaches.
"""
import klayout.db as kdb

from .. import tech
from .draw import M2_HALF, V1_END, V1_SIDE, Canvas, cont, m1_pin, m2_join, m2_line, via1
from .gen import _cols, _stage, _supply_labels
from .nstvb_plan import (BBAR, BPADY, BY0, BY1, G, ISLAND_EDGE, IY0, IY1, LO_HALF, NWTOP_Y, PA_Y0, PA_Y1,
                         PAD_OFF, PBAR0, PBAR1, PIN_WIDEN, T7BAR, T7PADY, T7Y0, TIE_Y0, TIE_Y1, TW_MAX, TY0,
                         TY1, UNIT_A, W0, Y_BB, Y_C, Y_LO, Y_LOOP, Y_NX, Y_NY, Y_TIE, Y_VDD1, Y_Y,
                         island_cols, plan, tbar, units)
from .row import (COL_HALF, EDGE, GATE_OFF, GATE_PITCH, M1W, PAD_H, PADM1, PIN_TRACK_MARGIN, column_contacts,
                  column_m1, contact_span, nwell_band, pad_contact, pad_y, sites_for, template, wells)

R = tech.RULES
H = tech.ROW_H
SITE = tech.SITE_W
GL = R["Gat_a"] // 2                      # 65
B_BOT, B_TOP = contact_span(BY0, BY1)     # 500, 760: Metal1 over the B row's contacts
T_TOP = contact_span(TY0, TY1)[1]         # 4180: over a 300 nm T run's (a wider run's top contact is lower)
T7_TOP = contact_span(T7Y0, TY1)[1]       # 4030: MN7's contact at 3900
BPAD_BOT = BPADY - PADM1 // 2             # 960
C_BOT, C_TOP = contact_span(PA_Y0, PA_Y1)  # 1980, 2240: over the island's contacts (its pads' too: all at Y_C)
BUS_Y = {"ny": Y_NY, "Y": Y_Y, "nx": Y_NX}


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
# rails' Metal2 footprint, so that Metal2 a power grid puts on a rail never touches it (issue 14).
VDD1_HW = min(tech.VDD1_M2_W, 2 * tech.VDD1_M2_X - R["M2_b"]) // 2     # 135
VDD1_Y_MIN = tech.RAIL_W // 2 + R["M2_b"]                             # 430 (and H - 430 at the top)


def vdd1_span_problems(y0, y1):
    """[] when the VDD1 track's span [y0, y1] keeps Mn.b from both rails' Metal2, else one line."""
    if y0 < VDD1_Y_MIN or y1 > H - VDD1_Y_MIN:
        return [f"VDD1 span {y0}..{y1} nm: Mn.b from the rails needs {VDD1_Y_MIN}..{H - VDD1_Y_MIN}"]
    return []


def vdd1_clear_of_rails(cv, y0, y1):
    """No Metal2 at the VDD1 track's x below y0 or above y1 (the rails' Metal2 area kept clear)."""
    x = tech.VDD1_M2_X
    outside = kdb.Region(kdb.Box(x - VDD1_HW, -H, x + VDD1_HW, y0)) + \
        kdb.Region(kdb.Box(x - VDD1_HW, y1, x + VDD1_HW, 2 * H))
    return (cv.region("Metal2.drawing") & outside).is_empty()


def _frame(cv, W, vdd1_y=None):
    """The row template without its VDD wells (boundary, rails, tie strips), a thin NWell band under
    the VDD rail (the top N+ strip's), and the VDD1 track over vdd1_y (default: the widest span
    vdd1_span_problems allows). Returns the track's x and half width."""
    template(cv, W // SITE, vdd_wells=False)
    nwell_band(cv, 0, W, NWTOP_Y)
    hw, x = VDD1_HW, tech.VDD1_M2_X
    vdd1_y = vdd1_y or (VDD1_Y_MIN, H - VDD1_Y_MIN)
    if vdd1_span_problems(*vdd1_y):
        raise ValueError(f"{cv.cell.name}: {vdd1_span_problems(*vdd1_y)[0]}")
    cv.box("Metal2.drawing", x - hw, vdd1_y[0], x + hw, vdd1_y[1])
    cv.box("Metal2.pin", x - hw, vdd1_y[0], x + hw, vdd1_y[1])
    cv.label("Metal2.text", "VDD1", x, H // 2)
    return x, hw


def _draw_b(cv, p):
    for run in _runs(p.B, p.bgates):
        cv.box("Activ.drawing", G(run[0]) - COL_HALF, BY0, G(run[-1]) + COL_HALF, BY1)
        for k in run:
            column_contacts(cv, G(k), BY0, BY1)
    xs = []
    for k in p.bgates:
        xg = G(k) + GATE_OFF
        cv.box("GatPoly.drawing", xg - GL, BY0 - R["Gat_c"], xg + GL, BBAR + PAD_H)
        xs += [xg - GL, xg + GL]
    for k in p.Bpad:
        xs += [G(k) - PAD_H // 2, G(k) + PAD_H // 2]
        pad_contact(cv, G(k), BPADY)
    cv.box("GatPoly.drawing", min(xs), BBAR, max(xs), BBAR + PAD_H)
    for k, net in p.B.items():
        if net == "VSS":
            column_m1(cv, G(k), 0, B_TOP)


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
        if mn7:
            for xg in gx:
                cv.box("GatPoly.drawing", xg - GL, y0 - R["Gat_c"], xg + GL, T7BAR + PAD_H)
            xp = G(run[0])
            cv.box("GatPoly.drawing", min(gx + [xp + GL]) - GL, T7BAR, max(gx) + GL, T7BAR + PAD_H)
            cv.box("GatPoly.drawing", xp - PAD_H // 2, T7BAR, xp + PAD_H // 2, T7BAR + PAD_H)
            pad_contact(cv, xp, T7PADY)
            column_m1(cv, xp, T7PADY, H)
        else:
            for xg in gx:
                cv.box("GatPoly.drawing", xg - GL, tb, xg + GL, TY1 + R["Gat_c"])
            lo, hi = min(gx) - GL, max(gx) + GL
            for k in run:
                if k in p.Tpad:
                    lo, hi = min(lo, G(k) - PAD_H // 2), max(hi, G(k) + PAD_H // 2)
                    pad_contact(cv, G(k), tb + PAD_H // 2)
            cv.box("GatPoly.drawing", lo, tb, hi, tb + PAD_H)
    for k, net in p.T.items():
        if net == "VDD":
            column_m1(cv, G(k), contact_span(TY1 - p.tw[k], TY1)[0], H)


def _bb_pad(cv, x):
    """Metal1 under a bb via, long enough for M1.d (area); it grows downwards, clear of the b loop."""
    top = Y_BB + V1_END
    h = (R["M1_d"] + 2 * V1_SIDE - 1) // (2 * V1_SIDE)
    bot = top - (-(-h // 10) * 10)
    cv.box("Metal1.drawing", x - V1_SIDE, bot, x + V1_SIDE, top)


def _b_or_bb(cv, x, net):
    """An island column or pad on b: Metal1 up to the b loop; on bb: a Via1 to the bb bus."""
    if net == "b":
        column_m1(cv, x, C_BOT, Y_LOOP + LO_HALF)
    else:
        via1(cv, x, Y_BB)
        _bb_pad(cv, x)


def _draw_island(cv, p):
    IL, nb = p.IL, p.nb
    us, pads = units(IL, nb)
    A0 = us[0][0]
    A1 = us[-1][0] + UNIT_A
    IR = A1 + R["NW_c"]
    cv.box("NWell.drawing", IL, IY0, IR, IY1)
    cv.box("pSD.drawing", A0 - R["pSD_i"], PA_Y0 - R["pSD_i"], A1 + R["pSD_i"], PA_Y1 + R["pSD_i"])
    # N+ tie (VDD1) along the bottom of the island
    cv.box("Activ.drawing", IL + R["NW_e"], TIE_Y0, IR - R["NW_e"], TIE_Y1)
    c1s = []
    for a, cols in us:
        cv.box("Activ.drawing", a, PA_Y0, a + UNIT_A, PA_Y1)
        for x, net in cols:
            column_contacts(cv, x, PA_Y0, PA_Y1)
            if net == "VDD1":
                c1s.append(x)
                column_contacts(cv, x, TIE_Y0, TIE_Y1)
                column_m1(cv, x, C_TOP, Y_TIE)
                via1(cv, x, Y_TIE)
            else:
                _b_or_bb(cv, x, net)
        # gates: g0 to the left pad, g1 to the right pad (a bar above the Activ)
        for i, side in ((0, -1), (1, 1)):
            xg = a + COL_HALF + GATE_OFF + i * GATE_PITCH
            cv.box("GatPoly.drawing", xg - GL, PA_Y0 - R["Gat_c"], xg + GL, PBAR1)
            xp = a - PAD_OFF if side < 0 else a + UNIT_A + PAD_OFF
            cv.box("GatPoly.drawing", min(xp - PAD_H // 2, xg - GL), PBAR0, max(xp + PAD_H // 2, xg + GL), PBAR1)
    for xp, net in pads:
        cv.box("GatPoly.drawing", xp - PAD_H // 2, Y_C - PAD_H // 2, xp + PAD_H // 2, PBAR1)
        cont(cv, xp, Y_C)
        _b_or_bb(cv, xp, net)
    # b loop
    bxs = island_cols(IL, nb, "b")
    cv.box("Metal1.drawing", min(bxs) - LO_HALF, Y_LOOP - LO_HALF, max(bxs) + LO_HALF, Y_LOOP + LO_HALF)
    # the left pad (b) down to the b_lo line
    xp0 = pads[0][0]
    column_m1(cv, xp0, Y_LOOP, Y_LO - LO_HALF)
    return dict(IR=IR, c1s=c1s, bxs=bxs, bbx=island_cols(IL, nb, "bb"), xp0=xp0, loop=(min(bxs), max(bxs)))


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
    """The NST-VB inverter of plan p in [0, p.W] of a cell W wide (frame, VDD1 track and rails over
    all of W); pins: the nets of {"A", "Y"} that get a pin, labelled labels.get(net, net).
    Returns {net: [(x, y0, y1)]}, the straight Metal1 verticals of A and Y."""
    vx, vhw = _frame(cv, W, vdd1_y)
    _draw_b(cv, p)
    _draw_t(cv, p)
    isl = _draw_island(cv, p)
    return _route(cv, p, isl, vx + vhw, pins, labels or {})


def nstvb(cell):
    n = cell.params["fingers"]
    nb = cell.params["booster_fingers"]
    p = plan(n, nb, *_check_drawn(cell, n, nb))
    cv = Canvas(cell.name)
    _core(cv, p, p.W, ("A", "Y"), vdd1_y=cell.params["vdd1_y"])
    _supply_labels(cv, p.W // SITE)
    return cv


def nstvb_buf(cell):
    """NST-VB buffer: the NST-VB inverter (n1 -> Y) on the left, so that VDD1 keeps its track at
    x = 0.24 um, and a CMOS stage 1 (A -> n1) on the right, drawn in the row template as an
    abutting CMOS cell would be (its NWell band then keeps NW.b1 from the VDD1 island, as the
    core's floorplan guarantees for any neighbour). n1: Metal2 at the ny bus level (free right of
    the core's L part) from the core's last straight input column to stage 1's last drain."""
    n, nb, f1 = cell.params["fingers"], cell.params["booster_fingers"], cell.params["stage1"]
    dev = {d.name: d for d in cell.devices}
    p = plan(n, nb, *_check_drawn(cell, n, nb))
    s1 = sites_for(f1 + 1)
    cols = [p.W + x for x in _cols(s1, f1 + 1, [(0, PADM1 // 2)])]
    W = p.W + s1 * SITE
    cv = Canvas(cell.name)
    cand = _core(cv, p, W, ("Y",), {"Y": "X"}, cell.params["vdd1_y"])     # the buffer's output pin is X
    wells(cv, p.W, W)
    drains, _, _ = _stage(cv, cols, dev["MN0"].w, dev["MP0"].w)
    x0, pn, pp = cols[0], pad_y(False), pad_y(True)
    m1_pin(cv, "A", x0 - PADM1 // 2, pn - PADM1 // 2, x0 + PADM1 // 2, pp + PADM1 // 2)
    m2_join(cv, [max(x for x, _, _ in cand["A"]), drains[-1]], Y_NY)
    _supply_labels(cv, W // SITE)
    return cv


# ----------------------------------------------------------------------------------------------
# floorplan checks on the drawn shapes: the distances that let any neighbour abut
# ----------------------------------------------------------------------------------------------

NEIGHBOUR_NW_IN = R["NW_e"]   # a neighbour's VDD NWell reaches NW.e into the cell ...
NEIGHBOUR_NW_Y = 2430         # ... at y >= 2430 (the row template's band starts at NW_Y = 2440)
ROW_ABOVE_NW_Y = NWTOP_Y      # the flipped row above: VDD NWell down to y = 4650


def island_problems(W, island, band, pact, thin_band):
    """NW.b1 around the VDD1 island (kdb.Box) of a cell W wide: from a neighbour's NWell, from the
    VDD NWell band (kdb.Region; thin_band: an inverter's, only under the rail), from the flipped
    rows' NWells; the P+ Activ (kdb.Region, the VSS ring strip aside) in the island (a buffer's
    stage-1 PMOS: in the band). One line per broken distance."""
    b, nwb1, p = island, R["NW_b1"], []
    if b.left < ISLAND_EDGE or b.right > W - ISLAND_EDGE:
        p.append(f"NW.b1: island x {b.left}..{b.right} nearer than {ISLAND_EDGE} to a cell edge")
    if thin_band and band.bbox().bottom < ROW_ABOVE_NW_Y:
        p.append(f"VDD band down to y {band.bbox().bottom} < {ROW_ABOVE_NW_Y}: an inverter's is thin")
    if not thin_band and not kdb.Region(b).separation_check(band, nwb1).is_empty():
        p.append(f"NW.b1: island nearer than {nwb1} to the VDD NWell")
    if b.top > ROW_ABOVE_NW_Y - nwb1:
        p.append(f"NW.b1: island top {b.top} > {ROW_ABOVE_NW_Y - nwb1} (the flipped row above)")
    if 2 * b.bottom < nwb1:
        p.append(f"NW.b1: island bottom {b.bottom} < {nwb1 / 2:g} (the mirrored island of the row below)")
    outside = pact - kdb.Region(b) - (kdb.Region() if thin_band else band)
    if (pact & kdb.Region(b)).is_empty() or not outside.is_empty():
        p.append("P+ Activ outside the island (or none in it)")
    return p


def nmos_problems(W, devices, nact, nwell):
    """N+ device Activ (kdb.Region nact) keeps NW.d from every NWell (nwell: the cell's; a
    neighbour's reaching NEIGHBOUR_NW_IN in), and all device Activ keeps Act.b/2 from the edges."""
    p = []
    neighbours = kdb.Region(kdb.Box(-NEIGHBOUR_NW_IN - 1000, NEIGHBOUR_NW_Y, NEIGHBOUR_NW_IN, H)) + \
        kdb.Region(kdb.Box(W - NEIGHBOUR_NW_IN, NEIGHBOUR_NW_Y, W + NEIGHBOUR_NW_IN + 1000, H))
    if not nact.separation_check(nwell + neighbours, R["NW_d"]).is_empty():
        p.append(f"NW.d: N+ Activ nearer than {R['NW_d']} to an NWell (the cell's or a neighbour's)")
    if not (devices - kdb.Region(kdb.Box(EDGE, -1000, W - EDGE, H + 1000))).is_empty():
        p.append(f"device Activ nearer than Act.b/2 = {EDGE} to a cell edge")
    return p


def floorplan_problems(cv, thin_band, max_sites):
    """The NST-VB floorplan distances of a drawn cell (island_problems, nmos_problems) and its
    width against max_sites; [] when every one holds."""
    W = cv.region("prBoundary.boundary").bbox().width()
    p = [] if W // SITE <= max_sites else [f"{W // SITE} sites > {max_sites}"]
    nw, act, psd = (cv.region(n).merged() for n in ("NWell.drawing", "Activ.drawing", "pSD.drawing"))
    band = [q for q in nw.each() if q.bbox().top >= H]            # the VDD NWell under the rail
    islands = [q for q in nw.each() if q.bbox().top < H]
    if len(band) != 1 or len(islands) != 1:
        return p + [f"{len(band)} VDD NWells under the rail and {len(islands)} islands, want 1 and 1"]
    pact = (act & psd) - kdb.Region(kdb.Box(-1000, -1000, W + 1000, 200))
    p += island_problems(W, islands[0].bbox(), kdb.Region(band[0]), pact, thin_band)
    rings = kdb.Region(kdb.Box(-10, -200, W + 10, 200)) + kdb.Region(kdb.Box(-10, H - 200, W + 10, H + 200))
    devices = act - rings
    return p + nmos_problems(W, devices, devices - psd - nw, nw)


# ----------------------------------------------------------------------------------------------
# routing
# ----------------------------------------------------------------------------------------------

def _route(cv, p, isl, track_right, pins=("A", "Y"), labels=None):
    labels = labels or {}
    attach = {"ny": [], "Y": [], "nx": [], "bb": []}
    segs = []    # (x, y0, y1, net) vertical Metal1 pieces in the middle band, for the clash check
    ks = sorted(set(p.B) | set(p.T))
    mn7_cols = set(p.qks)
    nx_in = set()
    if p.nx_lo:
        nx_in = {k for k in p.xks if p.B[k] == "nx" and p.nx_lo[0] <= k < p.nx_lo[1]}
    pin_cands = {}
    for k in ks:
        x = G(k)
        bn = p.B.get(k)
        tn = p.T.get(k)
        t_top = T7_TOP if k in mn7_cols else T_TOP
        if tn == "VDD":
            tn = p.Tpad.get(k)
            if tn == "b" and not (isl["loop"][0] <= x <= isl["loop"][1]):
                tn = None
            t_top = tbar(p.tw[k]) + PAD_H // 2 + PADM1 // 2
        if bn == "VSS" or k in p.Bpad:
            bn = "A" if k in p.Bpad else None
        # straight verticals
        if bn is not None and bn == tn and k not in nx_in:
            y0 = BPAD_BOT if bn == "A" else B_BOT
            column_m1(cv, x, y0, t_top)
            segs.append((x, y0, t_top, bn))
            if bn in attach:
                attach[bn].append(x)
            if bn in ("A", "Y"):
                pin_cands.setdefault(bn, []).append((x, y0, t_top))
            continue
        if bn is not None:
            if bn == "b" or k in nx_in:
                top = Y_LO + LO_HALF
            elif bn in BUS_Y:
                top = BUS_Y[bn] + V1_END
                attach[bn].append(x)
            else:
                raise RuntimeError(f"B column {k} net {bn}: no route")
            column_m1(cv, x, B_BOT, top)
            segs.append((x, B_BOT, top, bn))
        if tn is not None:
            if tn == "b":
                bot = Y_LOOP - LO_HALF
            elif tn == "bb":
                bot = Y_BB - V1_END
                attach["bb"].append(x)
            elif tn in BUS_Y:
                bot = BUS_Y[tn] - V1_END
                attach[tn].append(x)
            else:
                raise RuntimeError(f"T column {k} net {tn}: no route")
            column_m1(cv, x, t_top, bot)
            segs.append((x, bot, t_top, tn))
    # the nx_lo line and its exit
    if p.nx_lo:
        k0, ke = p.nx_lo
        x0, xe = G(k0), G(ke)
        cv.box("Metal1.drawing", x0 - M1W // 2, Y_LO - LO_HALF, xe + M1W // 2, Y_LO + LO_HALF)
        if p.T.get(ke) == "nx":
            column_m1(cv, xe, Y_LO - LO_HALF, T_TOP)
            segs.append((xe, Y_LO - LO_HALF, T_TOP, "nx"))
            attach["nx"] = [a for a in attach["nx"] if a != xe] + [xe]
        else:
            column_m1(cv, xe, Y_LO - LO_HALF, Y_NX + V1_END)
            segs.append((xe, Y_LO - LO_HALF, Y_NX + V1_END, "nx"))
            attach["nx"].append(xe)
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
    # VDD1: from the track to the last tie contact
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
