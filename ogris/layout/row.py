"""The OGRIS 12-track row template (5.04 um on a 0.48 um site) and the MOS row primitive.

Floorplan, bottom to top (nm; every y is fixed so that rails, ties and wells line up in
every cell, left-right and in flipped rows):

  VSS rail (Metal1, centred on y=0) over the P+ substrate tie strip, contacted at every site
  NMOS Activ from y=NY0 up (width <= WN_MAX), gate pads above it (poly bar at NPAD)
  middle Metal1 channel (TRACK_LO, TRACK_HI); NWell edge at NW_Y
  PMOS gate pads (poly bar at PPAD), PMOS Activ from y=PY0 up (width <= WP_MAX)
  N+ NWell tie strip under the VDD rail, contacted at every site, centred on y=ROW_H

The placement rule that follows: every cell ties its substrate and its well under its own
rails at every site, as the kit's own cells do, and the tie strips, rails, NWell and PMOS
implant run edge to edge; no other Activ comes nearer than Act.b/2 to a cell edge. So cells
abut in any order and orientation, fill cells of any width between them, rows flipped, and no
tap cell is needed (LU.a/LU.b: every device is within 5 um of a tie; LU.d/LU.d1: a tie
contact every 0.48 um). The tap cell remains for flows that insert one (`tapcell`).
(PSTRIP_Y, NSTRIP_Y: the reach of the tap cell's contacted legs.)
"""
from .. import tech
from .draw import cont, cont_positions

R = tech.RULES
H = tech.ROW_H
CNT = R["Cnt_a"]
CH = CNT // 2                                  # 80
STRIP = R["Cnt_a"] + 2 * R["Cnt_c"]            # 300: contacted ring strip on a rail
EDGE = R["Act_b"] // 2                         # 105: device Activ to cell edge
COL_HALF = CH + R["Cnt_c"]                     # 150: Activ past a contact column centre
GATE_PITCH = R["Gat_a"] + 2 * R["Cnt_f"] + CNT  # 510: contacted pitch
GATE_OFF = GATE_PITCH // 2                     # 255: column centre to gate centre

# y positions (nm)
NY0 = STRIP // 2 + R["pSD_c1"] + R["pSD_j"]                 # 480: NMOS Activ bottom (pSD.j from ring pSD)
WN_MAX = 1000
NPAD = NY0 + WN_MAX + R["Cnt_e"] + 20                       # 1640: bottom of N gate poly bar
PAD_H = CNT + 2 * R["Cnt_d"]                                # 300
PSTRIP_Y = NPAD + PAD_H + 100                               # 2040: P+ ring top strip (Activ)
MID_W = R["Act_a"]                                          # 150: uncontacted mid strips
NW_Y = PSTRIP_Y + MID_W + R["NW_f"] + 10                    # 2440: NWell bottom; the band stays under
# 2.99 um, so a lone band makes no nBuLay (the deck derives it from NWell sized -1.495 um)
NSTRIP_Y = NW_Y + R["NW_e"]                                 # 2670: N+ ring bottom strip
PSD_P_Y = NSTRIP_Y + MID_W + R["pSD_d1"]                    # 2850: PMOS pSD bottom
PPAD = NSTRIP_Y + MID_W + R["Gat_d"]                        # 2890: bottom of P gate poly bar
PY0 = PPAD + PAD_H // 2 + (CNT + 2 * R["M1_c1"]) // 2 + R["M1_b"] - (R["Cnt_c"] - R["M1_c1"])  # 3330
PSD_P_TOP = H - STRIP // 2 - R["pSD_d1"]                    # 4860
WP_MAX = PSD_P_TOP - R["pSD_i"] - PY0                       # 1230
# middle Metal1 channel: two horizontal tracks (centres)
TRACK_LO = 2200
TRACK_HI = 2620
M1W = CNT                                                   # 160: column metal width
PADM1 = CNT + 2 * R["M1_c1"]                                # 260: metal over a poly contact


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


def template(cv, sites, psd_gaps=(), vdd_wells=True):
    """Rails, tie strips, wells, PMOS implant and boundary of a cell `sites` wide (vdd_wells False:
    no VDD NWell band and PMOS implant, for a cell that draws its own, as NST-VB does)."""
    W = row_width(sites)
    # boundary
    cv.box("prBoundary.boundary", 0, 0, W, H)
    rails_and_ties(cv, W)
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
    """A gate pad's contact and the Metal1 square over it (M1.c1 past the contact)."""
    cont(cv, x, y)
    cv.box("Metal1.drawing", x - PADM1 // 2, y - PADM1 // 2, x + PADM1 // 2, y + PADM1 // 2)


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
