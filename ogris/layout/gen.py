"""One layout generator per topology: each is a function of (cell record) -> Canvas."""
from .. import tech
from . import row
from .draw import Canvas, cont, cont_positions, m1_pin
from .row import (COL_HALF, EDGE, GATE_PITCH, H, M1W, PADM1, TRACK_HI, TRACK_LO,
                  column_m1, contact_span, mos_row, pad_y, sites_for, template)

R = tech.RULES
RAIL_IN = tech.RAIL_W // 2          # rail edge inside the cell


def _cols(sites, ncols, left_extra=0):
    """x of ncols contact columns centred in a cell `sites` wide (left_extra reserved on the left)."""
    W = row.row_width(sites)
    span = 2 * COL_HALF + (ncols - 1) * GATE_PITCH
    x0 = left_extra + (W - left_extra - span) // 2 + COL_HALF
    x0 = max(x0, EDGE + COL_HALF + left_extra)
    return [x0 + i * GATE_PITCH for i in range(ncols)]


def _finger_widths(cell):
    wn = max(d.w for d in cell.devices if d.model.endswith("nmos"))
    wp = max(d.w for d in cell.devices if d.model.endswith("pmos"))
    assert wn <= row.WN_MAX and wp <= row.WP_MAX, f"{cell.name}: finger widths exceed the row template"
    return wn, wp


def inverter(cell):
    """CMOS inverter of `fingers` fingers: S G D G S ..., sources on the rails, drains joined."""
    ng = cell.params["fingers"]
    wn, wp = _finger_widths(cell)
    sites = sites_for(ng + 1)
    cv = Canvas(cell.name)
    template(cv, sites)
    cols = _cols(sites, ng + 1)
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
    sites = sites_for(2, extra=GATE_PITCH)
    cv = Canvas(cell.name)
    template(cv, sites)
    cols = _cols(sites, 3)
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
