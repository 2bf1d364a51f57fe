"""The OGRIS 12-track row template (5.04 um on a 0.48 um site) with its guard rings, and the MOS row primitive.

Floorplan, bottom to top (nm; every y is fixed so that rails, rings and wells line up in every
cell, left-right and in flipped rows):

  VSS rail (Metal1, centred on y=0) over the P+ ring's rail strip, contacted at every site
  NMOS Activ from y=NY0 up (width <= WN_MAX), gate pads above it (poly bar at NPAD)
  P+ ring mid strip (PSTRIP_Y, 300 nm: contactable), contacted to VSS in every cell
  middle Metal1 channel: TRACK_LO over the P+ strip, TRACK_MID between the strips' contacts,
  TRACK_HI over the N+ strip; NWell edge at NW_Y
  N+ ring mid strip (NSTRIP_Y, 300 nm) in the NWell, contacted to VDD in every cell
  PMOS gate pads (poly bar at PPAD), PMOS Activ from y=PY0 up (width <= WP_MAX)
  N+ ring rail strip under the VDD rail, contacted at every site, centred on y=ROW_H

Guard rings. Every NMOS lies between the two P+ strips (substrate ties, VSS) and every PMOS
between the two N+ strips (NWell ties, VDD). The strips run edge to edge through every cell
and fill cell; the rings of a row are closed at each row end by an end cap, the tap cell
(ogris_tap), whose contacted P+ and N+ legs join the strips (an NST-VB cell closes them at its
own edges: its VDD1 island interrupts the strips). The gates cross from the N to the P gate pads
on Metal1 only, so no poly crosses a strip.

Contacts (the ring's pitch): the rail strips carry a contact at every site (0.48 um); each mid
strip carries contacts of its own cell (ring_contacts) so that every point of it lies within
RING_REACH (6 um, the kit's LU.d/LU.d1 reach) of one of them, each under a Metal1 line to its
rail. So the placement rule stays: cells abut in any order and orientation, fill cells of any
width between them, rows flipped, any row width, and an end cap at each row end. No other
Activ comes nearer than Act.b/2 to a cell edge, and no Metal1 but the rails nearer than
M1_EDGE (M1.b/2), so that neighbours keep Act.b and M1.b.

The NWell band stays 2.99 um tall (NW_Y to NW.e past the VDD strip): the kit's maximal deck derives
nBuLay from NWell shrunk by 1.5 um on each side (then grown by 0.5 um), so a lone band under 3 um
derives none and no NBL rule applies to it.
"""
from .. import tech
from .draw import cont, cont_positions

R = tech.RULES
H = tech.ROW_H
CNT = R["Cnt_a"]
CH = CNT // 2                                  # 80
STRIP = R["Cnt_a"] + 2 * R["Cnt_c"]            # 300: contacted ring strip
EDGE = R["Act_b"] // 2                         # 105: device Activ to cell edge
M1_EDGE = R["M1_b"] // 2                       # 90: signal Metal1 to cell edge
COL_HALF = CH + R["Cnt_c"]                     # 150: Activ past a contact column centre
GATE_PITCH = R["Gat_a"] + 2 * R["Cnt_f"] + CNT  # 510: contacted pitch
GATE_OFF = GATE_PITCH // 2                     # 255: column centre to gate centre
COL_M1_IN = R["Cnt_c"] - R["M1_c1"]            # 20: a column's Metal1 ends this far inside its Activ
PAD_H = CNT + 2 * R["Cnt_d"]                                # 300: gate pad (poly)

# y positions (nm)
NY0 = STRIP // 2 + R["pSD_c1"] + R["pSD_j"]                 # 480: NMOS Activ bottom (pSD.j from ring pSD)
WN_MAX = 960
# gate pad bar: its contact's Metal1 (flush with the contact below and above) M1.b above a column's
NPAD = NY0 + WN_MAX - COL_M1_IN + R["M1_b"] - R["Cnt_d"]     # 1530
PSTRIP_Y = NPAD + PAD_H + R["Gat_d"]                        # 1900: P+ ring mid strip (to 2200)
NW_Y = PSTRIP_Y + STRIP + R["NW_f"]                         # 2440: NWell bottom
NSTRIP_Y = NW_Y + R["NW_e"]                                 # 2680: N+ ring mid strip (to 2980)
PSD_P_Y = NSTRIP_Y + STRIP + R["pSD_d1"]                    # 3010: PMOS pSD bottom
PPAD = NSTRIP_Y + STRIP + R["Gat_d"]                        # 3050: bottom of P gate poly bar
PY0 = PPAD + R["Cnt_d"] + CNT + R["M1_b"] - COL_M1_IN        # 3440: its columns' Metal1 M1.b above the pad's
PSD_P_TOP = H - STRIP // 2 - R["pSD_c1"]                    # 4860
WP_MAX = PSD_P_TOP - R["pSD_i"] - PY0                       # 1120
NW_BAND = H + STRIP // 2 + R["NW_e"] - NW_Y                 # 2990: < 3 um (nBuLay, see above)
assert NW_BAND < 3000 and WP_MAX >= 1120, (NW_BAND, WP_MAX)
MID_W = STRIP
# the mid strips' contacts (centres) and the Metal1 line over each, from its rail
PC_Y = PSTRIP_Y + STRIP // 2                                # 2050: P+ strip contacts
NC_Y = NSTRIP_Y + STRIP // 2                                # 2830: N+ strip contacts
P_LINE_TOP = PC_Y + CH + R["M1_c1"]                         # 2180
N_LINE_BOT = NC_Y - CH - R["M1_c1"]                         # 2700
RING_REACH = 6000                                           # LU.d / LU.d1: tie Activ to a contact


class RingReach(ValueError):
    """A cell's mid strip has a point farther than RING_REACH from the cell's own contacts."""
M1W = CNT                                                   # 160: column metal width
PADM1 = CNT + 2 * R["M1_c1"]                                # 260: metal over a poly contact (x)
PADM1_H = CNT                                               # 160: ... flush with it in y (M1.c1 allows
#                                                             two opposite sides at M1.c = 0)
# middle Metal1 channel: three horizontal tracks (centres), M1.b from the pads' Metal1 and from
# each other; TRACK_MID also clears the strip contacts' lines, TRACK_LO runs over the P+ strip
# (no P+ contact under it), TRACK_HI over the N+ strip (no N+ contact under it)
TRACK_LO = NPAD + R["Cnt_d"] + PADM1_H + R["M1_b"] + M1W // 2   # 2020
TRACK_MID = P_LINE_TOP + R["M1_b"] + M1W // 2                   # 2440
TRACK_HI = PPAD + R["Cnt_d"] - R["M1_b"] - M1W // 2             # 2860
assert TRACK_MID + M1W // 2 + R["M1_b"] <= N_LINE_BOT and TRACK_LO + M1W + R["M1_b"] <= TRACK_MID


def row_width(sites):
    return sites * tech.SITE_W


def boundary_problems(box):
    """What keeps a cell boundary (kdb.Box, nm) off the row template: whole sites wide, one row high."""
    p = []
    if box.width() <= 0 or box.width() % tech.SITE_W:
        p.append(f"width {box.width()} nm is not a whole number of {tech.SITE_W} nm sites")
    if box.height() != H:
        p.append(f"height {box.height()} nm is not the row height {H} nm")
    return p


# Signal pins: the Metal1 of a pin holds a vertical routing track (Metal2, x = k*SITE_W) at least
# PIN_TRACK_MARGIN inside both of its edges and crosses PIN_Y_TRACKS horizontal Metal1 tracks
# (y = k*M1_PITCH in the row), so that a router reaches it from above and along the row.
PIN_TRACK_MARGIN = 20
PIN_Y_TRACKS = 2


def holds_track(lo, hi):
    """Metal1 over x in [lo, hi] holds a vertical routing track PIN_TRACK_MARGIN inside both edges."""
    a, b = lo + PIN_TRACK_MARGIN, hi - PIN_TRACK_MARGIN
    return a <= b and -(-a // tech.SITE_W) * tech.SITE_W <= b


def pin_on_tracks(box):
    """A Metal1 pin box (kdb.Box, nm) holds a vertical track and crosses PIN_Y_TRACKS horizontal tracks."""
    lo, hi = max(box.bottom, 0), min(box.top, H)
    ys = hi // tech.M1_PITCH - -(-lo // tech.M1_PITCH) + 1 if lo <= hi else 0
    return holds_track(box.left, box.right) and ys >= PIN_Y_TRACKS


def sites_for(ncols, extra=0):
    """Sites needed for ncols contact columns (pitch GATE_PITCH) plus extra nm."""
    need = 2 * EDGE + 2 * COL_HALF + (ncols - 1) * GATE_PITCH + extra
    return -(-need // tech.SITE_W)


def template(cv, sites, psd_gaps=(), vdd_wells=True, mid_strips=True):
    """Rails, ring strips, wells, PMOS implant and boundary of a cell `sites` wide (vdd_wells False:
    no VDD NWell band and PMOS implant; mid_strips False: no mid strips, for a cell that draws its
    own, as NST-VB does). The mid strips' contacts come last (ring_contacts), once the cell's
    Metal1 is drawn."""
    W = row_width(sites)
    # boundary
    cv.box("prBoundary.boundary", 0, 0, W, H)
    rails_and_ties(cv, W)
    if mid_strips:
        ring_strips(cv, 0, W)
    if vdd_wells:
        wells(cv, 0, W, psd_gaps)
    return W


def nwell_band(cv, x0, x1, y0=NW_Y):
    """The VDD NWell band over [x0, x1] from y0 up, past the N+ tie strip by NW.e and past both ends."""
    cv.box("NWell.drawing", x0 - R["NW_e"], y0, x1 + R["NW_e"], H + STRIP // 2 + R["NW_e"])


def wells(cv, x0, x1, psd_gaps=()):
    """The VDD NWell band and the PMOS implant of the template over [x0, x1], running past both
    ends as they run past a cell's edges (so a CMOS stage drawn beside another part of a cell
    meets that part as an abutting cell would)."""
    nwell_band(cv, x0, x1)
    # PMOS implant: edge to edge and past it, so that abutting cells merge
    ov = R["pSD_c"] - EDGE   # 75: so P+ Activ at EDGE from the edge keeps pSD.c
    # psd_gaps: x ranges kept free of it for tap legs (the implant stops ov inside them)
    # (a gap that reaches a cell edge takes the implant's overhang past that edge with it)
    edges = [x0 - ov] + [e for xl, xr in sorted(psd_gaps) for e in (xl + ov if xl > x0 else x0 - ov,
                                                                     xr - ov if xr < x1 else x1 + ov)] + [x1 + ov]
    for xa, xb in zip(edges[::2], edges[1::2]):
        if xb > xa:
            cv.box("pSD.drawing", xa, PSD_P_Y, xb, PSD_P_TOP)


# the tie implant runs this far past the cell edges: a lone one-site cell still has pSD.k area
_PSD_TIE_H = STRIP + 2 * R["pSD_c1"]
PSD_TIE_OV = max(R["pSD_c1"], -(-(-(-R["pSD_k"] // _PSD_TIE_H) - tech.SITE_W) // 20) * 10)


def rails_and_ties(cv, W):
    """Both rails and the tie strips under them (every cell, every family): the P+ substrate tie
    under VSS and the N+ NWell tie under VDD (its NWell is the caller's), contacted at every site."""
    cv.box("Metal1.drawing", 0, -tech.RAIL_W // 2, W, tech.RAIL_W // 2)
    cv.box("Metal1.drawing", 0, H - tech.RAIL_W // 2, W, H + tech.RAIL_W // 2)
    cv.box("Activ.drawing", 0, -STRIP // 2, W, STRIP // 2)
    cv.box("pSD.drawing", -PSD_TIE_OV, -_PSD_TIE_H // 2, W + PSD_TIE_OV, _PSD_TIE_H // 2)
    cv.box("Activ.drawing", 0, H - STRIP // 2, W, H + STRIP // 2)
    for i in range(W // tech.SITE_W):
        x = i * tech.SITE_W + tech.SITE_W // 2
        cont(cv, x, 0)
        cont(cv, x, H)


def ring_strips(cv, x0, x1):
    """The rings' mid strips over [x0, x1]: the P+ strip (substrate tie, its implant past both ends
    as the rail strip's) and the N+ strip (in the caller's NWell)."""
    cv.box("Activ.drawing", x0, PSTRIP_Y, x1, PSTRIP_Y + STRIP)
    cv.box("pSD.drawing", x0 - PSD_TIE_OV, PSTRIP_Y - R["pSD_c1"], x1 + PSD_TIE_OV, PSTRIP_Y + STRIP + R["pSD_c1"])
    cv.box("Activ.drawing", x0, NSTRIP_Y, x1, NSTRIP_Y + STRIP)


# m1_clean_near checks Metal1 clipped to the box it judges, enlarged by this: a marker the clip's own
# edges make lies within M1.b or M1.a of them, farther than that from the box, so the clipped check
# finds what the whole cell's does there (the layouts are byte-identical; the check runs in a window
# instead of over every shape of a wide cell)
NEAR_WINDOW = 2000


def m1_clean_near(m1, box):
    """True when merged Metal1 `m1` has no M1.b space and no M1.a width marker touching `box`
    (kdb.Box), both checked on m1 within box enlarged by NEAR_WINDOW."""
    import klayout.db as kdb
    near = kdb.Region(box)
    local = m1 & kdb.Region(box.enlarged(NEAR_WINDOW, NEAR_WINDOW))
    return local.space_check(R["M1_b"]).polygons().interacting(near).is_empty() and \
        local.width_check(R["M1_a"]).polygons().interacting(near).is_empty()


def ring_contacts(cv, W, xs=(), strips=("P", "N")):
    """Contacts on the mid strips, each under a vertical Metal1 line from its rail (P+: from the
    VSS rail up to the contact, N+: from the VDD rail down), wherever such a line keeps M1.b from
    every other net's Metal1 and from the cell edge (M1_EDGE), and makes no notch under M1.b.
    Candidates: the x of xs (the cell's contact columns, where a source column already runs from
    its rail) and every site centre, left to right; the lines are drawn at every candidate that
    fits (Cnt.b between contacts). Returns {strip: [x]}; raises RingReach when a strip has a
    point farther than RING_REACH from its contacts (the cell needs room for one more)."""
    import klayout.db as kdb
    half = tech.RAIL_W // 2
    rails = {"P": kdb.Box(0, -half, W, half), "N": kdb.Box(0, H - half, W, H + half)}
    cands = sorted({int(x) for x in xs} | {i * tech.SITE_W + tech.SITE_W // 2 for i in range(W // tech.SITE_W)})
    placed = {}
    for strip in strips:
        yc = PC_Y if strip == "P" else NC_Y
        got = []
        for x in cands:
            if x - M1W // 2 < M1_EDGE or x + M1W // 2 > W - M1_EDGE:
                continue
            if got and x - got[-1] < CNT + R["Cnt_b"]:
                continue
            line = kdb.Box(x - M1W // 2, 0, x + M1W // 2, P_LINE_TOP) if strip == "P" else \
                kdb.Box(x - M1W // 2, N_LINE_BOT, x + M1W // 2, H)
            m1 = cv.region("Metal1.drawing").merged()
            net = m1.interacting(kdb.Region(rails[strip]))
            lr = kdb.Region(line)
            if not (lr.sized(R["M1_b"] - 1) & (m1 - net)).is_empty():
                continue
            if not m1_clean_near((m1 + lr).merged(), line.enlarged(R["M1_b"] + M1W, R["M1_b"] + M1W)):
                continue
            cv.box("Metal1.drawing", line.left, line.bottom, line.right, line.top)
            cont(cv, x, yc)
            got.append(x)
        if not got:
            raise RingReach(f"{cv.cell.name}: no place for a contact on the {strip}+ mid strip")
        gaps = [got[0] - CH] + [(b - a) / 2 - CH for a, b in zip(got, got[1:])] + [W - got[-1] - CH]
        if max(gaps) > RING_REACH:
            raise RingReach(f"{cv.cell.name}: the {strip}+ mid strip has a point {max(gaps)} nm from its "
                             f"contacts (RING_REACH {RING_REACH} nm); contacts at {got}")
        placed[strip] = got
    return placed


def mos_row(cv, pmos, cols, w, contacted=None, pad_cols=None, split=None):
    """A row of fingers: contact columns at x=cols (len n+1), gates between them.

    Activ spans the columns; NMOS Activ starts at NY0, PMOS at PY0. Each gate runs to the
    poly gate-pad bar (above NMOS, below PMOS). Poly is joined into bars by `split`:
    a list of gate-index groups (default: all gates one bar). For each group, `pad_cols`
    gives the x of its poly contact. Returns the y-range of the Activ.
    """
    n = len(cols) - 1
    y0 = PY0 if pmos else NY0
    y1 = y0 + w
    cv.box("Activ.drawing", cols[0] - COL_HALF, y0, cols[-1] + COL_HALF, y1)
    contacted = contacted if contacted is not None else [True] * (n + 1)
    for x, c in zip(cols, contacted):
        if c:
            column_contacts(cv, x, y0, y1)
    gl = R["Gat_a"] // 2
    pad_lo = PPAD if pmos else NPAD
    split = split or [list(range(n))]
    pad_cols = pad_cols or [cols[0]]
    for group, px in zip(split, pad_cols):
        xs = [cols[i] + GATE_OFF for i in group]
        for x in xs:
            if pmos:
                cv.box("GatPoly.drawing", x - gl, pad_lo, x + gl, y1 + R["Gat_c"])
            else:
                cv.box("GatPoly.drawing", x - gl, y0 - R["Gat_c"], x + gl, pad_lo + PAD_H)
        lo = min(xs + [px - PAD_H // 2])
        hi = max(xs + [px + PAD_H // 2])
        cv.box("GatPoly.drawing", lo - (0 if lo == px - PAD_H // 2 else gl), pad_lo,
               hi + (0 if hi == px + PAD_H // 2 else gl), pad_lo + PAD_H)
        pad_contact(cv, px, pad_lo + PAD_H // 2)
    return y0, y1


def pad_contact(cv, x, y):
    """A gate pad's contact and the Metal1 over it: M1.c1 past the contact left and right, flush
    with it below and above (so a device column's Metal1 may come within M1.b of the contact)."""
    cont(cv, x, y)
    cv.box("Metal1.drawing", x - PADM1 // 2, y - PADM1_H // 2, x + PADM1 // 2, y + PADM1_H // 2)


def column_contacts(cv, x, y0, y1):
    """The contacts of a column at x over Activ [y0, y1] (Cnt.c inside it)."""
    for y in cont_positions(y0, y1, enc=R["Cnt_c"]):
        cont(cv, x, y)


def pad_y(pmos):
    return (PPAD if pmos else NPAD) + PAD_H // 2


def column_m1(cv, x, ya, yb, w=M1W):
    cv.box("Metal1.drawing", x - w // 2, min(ya, yb), x + w // 2, max(ya, yb))


def contact_span(y0, y1):
    """Metal1 extent over a column's contacts in Activ [y0, y1]."""
    ys = cont_positions(y0, y1, enc=R["Cnt_c"])
    return ys[0] - CH - R["M1_c1"], ys[-1] + CH + R["M1_c1"]
