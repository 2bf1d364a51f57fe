"""One layout generator per topology: each is a function of (cell record) -> Canvas."""
from .. import tech
from . import row
from .draw import Canvas, cont, cont_positions, m1_pin
from .row import (COL_HALF, EDGE, GATE_PITCH, H, M1W, PADM1, TRACK_HI, TRACK_LO,
                  column_m1, contact_span, mos_row, pad_y, sites_for, template)

R = tech.RULES
RAIL_IN = tech.RAIL_W // 2          # rail edge inside the cell


def _cols(sites, ncols, pins=()):
    """x of ncols contact columns (pitch GATE_PITCH) in a cell `sites` wide.

    Centred, but shifted (within the slack) so that every pin column in `pins`, given as
    (column index, half width of its pin), holds a vertical routing track (x = k * SITE_W)."""
    W = row.row_width(sites)
    span = 2 * COL_HALF + (ncols - 1) * GATE_PITCH
    lo, hi = EDGE + COL_HALF, W - EDGE - COL_HALF - (ncols - 1) * GATE_PITCH
    centre = (W - span) // 2 + COL_HALF

    def on_track(x0):
        return all(abs((x0 + i * GATE_PITCH + tech.SITE_W // 2) % tech.SITE_W - tech.SITE_W // 2) <= h - 20
                   for i, h in pins)
    for d in range(0, hi - lo + 1, 5):
        for x0 in (centre - d, centre + d):
            if lo <= x0 <= hi and on_track(x0):
                return [x0 + i * GATE_PITCH for i in range(ncols)]
    raise ValueError(f"no column placement puts pins {pins} on tracks in {sites} sites")


def _place(ncols, pins, extra=0):
    """The fewest sites (and their columns) for ncols columns with the pins on tracks."""
    sites = sites_for(ncols, extra)
    for more in range(3):
        try:
            return sites + more, _cols(sites + more, ncols, pins)
        except ValueError:
            continue
    raise ValueError(f"no placement of {ncols} columns puts pins {pins} on tracks")


def _finger_widths(cell):
    wn = max(d.w for d in cell.devices if d.model.endswith("nmos"))
    wp = max(d.w for d in cell.devices if d.model.endswith("pmos"))
    assert wn <= row.WN_MAX and wp <= row.WP_MAX, f"{cell.name}: finger widths exceed the row template"
    return wn, wp


def inverter(cell):
    """CMOS inverter of `fingers` fingers: S G D G S ..., sources on the rails, drains joined."""
    ng = cell.params["fingers"]
    wn, wp = _finger_widths(cell)
    sites, cols = _place(ng + 1, [(0, PADM1 // 2), (1, M1W // 2)])
    cv = Canvas(cell.name)
    template(cv, sites)
    ny = mos_row(cv, False, cols, wn)
    py = mos_row(cv, True, cols, wp)
    nspan, pspan = contact_span(*ny), contact_span(*py)
    for i, x in enumerate(cols):
        if i % 2 == 0:   # source: to the rails
            column_m1(cv, x, 0, nspan[1])
            column_m1(cv, x, pspan[0], H)
        else:            # drain: NMOS drain to PMOS drain
            column_m1(cv, x, nspan[0], pspan[1])
    drains = cols[1::2]
    if len(drains) > 1:
        cv.box("Metal1.drawing", drains[0] - M1W // 2, TRACK_HI - M1W // 2,
               drains[-1] + M1W // 2, TRACK_HI + M1W // 2)
    # input: poly contacts at the first source column, joined by a vertical Metal1 pin
    xa = cols[0]
    m1_pin(cv, "A", xa - PADM1 // 2, pad_y(False) - PADM1 // 2, xa + PADM1 // 2, pad_y(True) + PADM1 // 2)
    xy = drains[0]
    m1_pin(cv, "Y", xy - M1W // 2, nspan[0], xy + M1W // 2, pspan[1])
    _supply_labels(cv, sites)
    return cv


def tie(cell):
    """Tie-high / tie-low: the output comes from a transistor drain, never from a rail.

    tiehi: MP0 (VDD -> HI, gate lo), MN0 (VSS -> lo, gate HI): HI high holds lo low and back.
    tielo: MN0 (VSS -> LO, gate hi), MP0 (VDD -> hi, gate LO).
    """
    high = cell.params["high"]
    wn, wp = _finger_widths(cell)
    sites, cols = _place(3, [(2 if high else 1, M1W // 2)])
    cv = Canvas(cell.name)
    template(cv, sites)
    c0, c1, c2 = cols
    # NMOS gate pad at c2 (right), PMOS gate pad at c0 (left): the two cross-links do not cross
    ny = mos_row(cv, False, cols[:2], wn, pad_cols=[c2])
    py = mos_row(cv, True, cols[:2], wp, pad_cols=[c0])
    nspan, pspan = contact_span(*ny), contact_span(*py)
    column_m1(cv, c0, 0, nspan[1])
    column_m1(cv, c0, pspan[0], H)
    # NMOS drain up to TRACK_LO, left to c0, up to the PMOS gate pad
    column_m1(cv, c1, nspan[0], TRACK_LO + M1W // 2)
    cv.box("Metal1.drawing", c0 - M1W // 2, TRACK_LO - M1W // 2, c1 + M1W // 2, TRACK_LO + M1W // 2)
    column_m1(cv, c0, TRACK_LO - M1W // 2, pad_y(True))
    # PMOS drain down to TRACK_HI, right to c2, down to the NMOS gate pad
    column_m1(cv, c1, TRACK_HI - M1W // 2, pspan[1])
    cv.box("Metal1.drawing", c1 - M1W // 2, TRACK_HI - M1W // 2, c2 + M1W // 2, TRACK_HI + M1W // 2)
    column_m1(cv, c2, pad_y(False), TRACK_HI + M1W // 2)
    out = "HI" if high else "LO"
    if high:   # output on the PMOS drain side: the c2 column
        m1_pin(cv, out, c2 - M1W // 2, pad_y(False), c2 + M1W // 2, TRACK_HI + M1W // 2)
    else:      # output on the NMOS drain side
        m1_pin(cv, out, c1 - M1W // 2, nspan[0], c1 + M1W // 2, TRACK_LO + M1W // 2)
    _supply_labels(cv, sites)
    return cv


def tap(cell):
    """Tap cell: closes the P+ and N+ rings with contacted vertical legs."""
    sites = cell.params["sites"]
    cv = Canvas(cell.name)
    W = template(cv, sites, pmos_implant=False)
    # the leg implant keeps pSD.d from a neighbour's N+Activ (at EDGE) and half of pSD.b from
    # the edge, so that two tap cells may also abut
    ov = max(R["pSD_d"] - EDGE, (R["pSD_b"] + 1) // 2)
    x0, x1 = ov + R["pSD_c1"], W - ov - R["pSD_c1"]
    # P+ leg from the bottom strip to the P+ top strip
    cv.box("Activ.drawing", x0, 0, x1, row.PSTRIP_Y + row.MID_W)
    cv.box("pSD.drawing", ov, -row.STRIP // 2 - R["pSD_c1"], W - ov, row.PSTRIP_Y - 80 + R["pSD_a"])
    # N+ leg from the N+ bottom strip to the top strip
    cv.box("Activ.drawing", EDGE, row.NSTRIP_Y, W - EDGE, H)
    xc = W // 2
    # leg contacts clear of the rail contacts (Cnt.b) and inside the legs
    clear = row.CH + R["Cnt_b"] + row.CH
    ps = cont_positions(clear - row.CH, row.PSTRIP_Y + row.MID_W, enc=R["Cnt_c"])
    ns = cont_positions(row.NSTRIP_Y, H - clear + row.CH, enc=R["Cnt_c"])
    for y in ps + ns:
        cont(cv, xc, y)
    e = row.CH + R["M1_c1"]
    column_m1(cv, xc, 0, ps[-1] + e)
    column_m1(cv, xc, ns[0] - e, H)
    _supply_labels(cv, sites)
    return cv


def fill(cell):
    cv = Canvas(cell.name)
    template(cv, cell.params["sites"])
    _supply_labels(cv, cell.params["sites"])
    return cv


def _supply_labels(cv, sites):
    W = row.row_width(sites)
    for net, y in (("VSS", 0), ("VDD", H)):
        cv.box("Metal1.pin", 0, y - tech.RAIL_W // 2, W, y + tech.RAIL_W // 2)
        cv.label("Metal1.text", net, W // 2, y)


GENERATORS = {"inverter": inverter, "tie": tie, "tap": tap, "fill": fill}


def _via_m1_m2(cv, x, y):
    """Via1 with Metal1 and Metal2 pads whose end caps (V1.c1, M2.c1) point left and right."""
    h = R["V1_a"] // 2
    e = h + R["V1_c1"]
    cv.box("Via1.drawing", x - h, y - h, x + h, y + h)
    cv.box("Metal1.drawing", x - e, y - h - 10, x + e, y + h + 10)
    cv.box("Metal2.drawing", x - e, y - 100, x + e, y + 100)


def _m2_link(cv, xa, xb, y):
    _via_m1_m2(cv, xa, y)
    _via_m1_m2(cv, xb, y)
    cv.box("Metal2.drawing", min(xa, xb) - 145, y - 100, max(xa, xb) + 145, y + 100)


def st(cell):
    """Six-transistor Schmitt-trigger inverter, one tile of 8 columns per finger.

    Columns c0..c7. NMOS: [VSS c0] MN4 [y c1] MN3 [Y c2] and [y c3] MN5 [VDD c4].
    PMOS: [VDD c0] MP1 [x c1] MP2 [Y c2] and [x c6] MP6 [VSS c7].
    A gate pads at c0, feedback (Y) gate pads at c5 joined by a Metal1 column; the links
    y (c1-c3), x (c1-c6) and Y to the feedback column (c2-c5) are Metal2 jumpers.
    """
    ng = cell.params["fingers"]
    wn, wp = _finger_widths(cell)
    tile = 8
    sites, allc = _place(tile * ng, [(0, PADM1 // 2), (2, M1W // 2)])
    cv = Canvas(cell.name)
    template(cv, sites)
    pn, pp = pad_y(False), pad_y(True)
    for t in range(ng):
        c = allc[t * tile:(t + 1) * tile]
        ny = mos_row(cv, False, c[0:3], wn, pad_cols=[c[0]])
        mos_row(cv, False, c[3:5], wn, pad_cols=[c[5]])
        py = mos_row(cv, True, c[0:3], wp, pad_cols=[c[0]])
        mos_row(cv, True, c[6:8], wp, pad_cols=[c[5]])
        nspan, pspan = contact_span(*ny), contact_span(*py)
        column_m1(cv, c[0], 0, nspan[1])                 # VSS (MN4 source)
        column_m1(cv, c[0], pspan[0], H)                 # VDD (MP1 source)
        column_m1(cv, c[2], nspan[0], pspan[1])          # Y
        column_m1(cv, c[4], nspan[0], H)                 # VDD (MN5 drain)
        column_m1(cv, c[7], 0, pspan[1])                 # VSS (MP6 drain)
        column_m1(cv, c[1], nspan[0], TRACK_LO)          # y
        column_m1(cv, c[3], nspan[0], TRACK_LO)          # y
        column_m1(cv, c[1], TRACK_HI, pspan[1])          # x
        column_m1(cv, c[6], TRACK_HI, pspan[1])          # x
        _m2_link(cv, c[1], c[3], TRACK_LO)
        _m2_link(cv, c[1], c[6], TRACK_HI)
        column_m1(cv, c[5], pn, pp)                      # feedback gates
        _m2_link(cv, c[2], c[5], pn)                     # ... tied to Y
        if t == 0:
            m1_pin(cv, "A", c[0] - PADM1 // 2, pn - PADM1 // 2, c[0] + PADM1 // 2, pp + PADM1 // 2)
            m1_pin(cv, "Y", c[2] - M1W // 2, nspan[0], c[2] + M1W // 2, pspan[1])
        else:
            column_m1(cv, c[0], pn, pp, PADM1)
    if ng > 1:   # join the tiles' A, Y, x and y nets on Metal2 (one horizontal line each)
        _m2_join(cv, allc[0::tile], pp)
        _m2_join(cv, allc[2::tile], pn - 500)
        cv.box("Metal2.drawing", allc[1] - 145, TRACK_LO - 100, allc[-5] + 145, TRACK_LO + 100)
        cv.box("Metal2.drawing", allc[1] - 145, TRACK_HI - 100, allc[-2] + 145, TRACK_HI + 100)
    _supply_labels(cv, sites)
    return cv


def _m2_join(cv, xs, y):
    for x in xs:
        _via_m1_m2(cv, x, y)
    cv.box("Metal2.drawing", xs[0] - 145, y - 100, xs[-1] + 145, y + 100)


GENERATORS["st"] = st


try:   # the NST-VB generator lives in its own module and registers itself
    from . import nstvb as _nstvb  # noqa: F401,E402
except ImportError:
    pass
