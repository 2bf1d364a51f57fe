"""One layout generator per topology: each is a function of (cell record) -> Canvas."""
from .. import tech
from . import row
from .draw import Canvas, cont, cont_positions, m1_pin, m2_join
from .row import (COL_HALF, EDGE, GATE_PITCH, H, M1W, PADM1, PADM1_H, TRACK_HI, TRACK_LO, TRACK_MID,
                  RingReach, column_m1, contact_span, mos_row, pad_y, ring_contacts, sites_for, template)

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

    def on_track(x0):   # a pin given as a tuple of column indices may take any of them
        return all(any(_on_track(x0 + i * GATE_PITCH, h) for i in (ix if isinstance(ix, tuple) else (ix,)))
                   for ix, h in pins)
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


def _fit(ncols, pins, draw, extra=0):
    """The drawing of the fewest sites whose columns put the pins on tracks and whose mid strips
    the drawing can contact: draw(sites, cols) -> Canvas, which ends with ring_contacts (RingReach
    when a strip is out of reach: one more site gives the lines room)."""
    first = sites_for(ncols, extra)
    err = None
    for sites in range(first, first + 4):
        try:
            cols = _cols(sites, ncols, pins)
        except ValueError as e:
            err = e
            continue
        try:
            return draw(sites, cols)
        except RingReach as e:
            err = e
    raise err


def _a_pin(cv, x):
    """The input pin on a pad column: Metal1 from the NMOS gate pad to the PMOS one (flush with both
    contacts in y, M1.c1 past them in x)."""
    m1_pin(cv, "A", x - PADM1 // 2, pad_y(False) - PADM1_H // 2, x + PADM1 // 2, pad_y(True) + PADM1_H // 2)


def _finger_widths(cell):
    wn = max(d.w for d in cell.devices if d.model.endswith("nmos"))
    wp = max(d.w for d in cell.devices if d.model.endswith("pmos"))
    assert wn <= row.WN_MAX and wp <= row.WP_MAX, f"{cell.name}: finger widths exceed the row template"
    return wn, wp


def _stage(cv, cols, wn, wp):
    """One CMOS inverter stage on columns S D S D ...: sources on the rails, each drain column from
    the NMOS to the PMOS drain, drains joined on TRACK_MID. Returns (drain xs, NMOS span, PMOS span)."""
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
        cv.box("Metal1.drawing", drains[0] - M1W // 2, TRACK_MID - M1W // 2,
               drains[-1] + M1W // 2, TRACK_MID + M1W // 2)
    return drains, nspan, pspan


def _on_track(x, half):
    return row.holds_track(x - half, x + half)


def inverter(cell):
    """CMOS inverter of `fingers` fingers: S G D G S ..., the input pin on the first source column."""
    ng = cell.params["fingers"]
    wn, wp = _finger_widths(cell)

    def draw(sites, cols):
        cv = Canvas(cell.name)
        W = template(cv, sites)
        drains, nspan, pspan = _stage(cv, cols, wn, wp)
        _a_pin(cv, cols[0])
        xy = drains[0]
        m1_pin(cv, "Y", xy - M1W // 2, nspan[0], xy + M1W // 2, pspan[1])
        ring_contacts(cv, W, cols)
        _supply_labels(cv, sites)
        return cv
    return _fit(ng + 1, [(0, PADM1 // 2), (1, M1W // 2)], draw)


def _first_stage(cv, cols, k, wn, wp):
    """Stage 1 of a two-stage cell on cols[:k] (input pin A on the pad column cols[0]); its last drain
    joined on TRACK_LO to the input pad column cols[k] of the stage drawn from cols[k] on."""
    pn, pp = pad_y(False), pad_y(True)
    d1, _, _ = _stage(cv, cols[:k], wn, wp)
    x0, x1 = cols[0], cols[k]
    _a_pin(cv, x0)
    column_m1(cv, x1, pn - PADM1_H // 2, pp + PADM1_H // 2, PADM1)
    cv.box("Metal1.drawing", d1[-1] - M1W // 2, TRACK_LO - M1W // 2, x1, TRACK_LO + M1W // 2)


def buffer(cell):
    """Two-stage CMOS buffer: stage 1 (f1 fingers, input A) drives n1, stage 2 (n fingers) drives X.

    Each stage is laid out as the inverter; n1 runs on TRACK_LO from stage 1's last drain to
    stage 2's gate-pad column (its first source)."""
    f1, n = cell.params["stage1"], cell.params["fingers"]
    wn, wp = _finger_widths(cell)
    k = f1 + 1                                  # stage 2 starts at column k
    outs = tuple(range(k + 1, k + n + 1, 2))   # stage-2 drains: the X pin takes one on a track

    def draw(sites, cols):
        cv = Canvas(cell.name)
        W = template(cv, sites)
        _first_stage(cv, cols, k, wn, wp)
        d2, nspan, pspan = _stage(cv, cols[k:], wn, wp)
        xo = next(x for x in d2 if _on_track(x, M1W // 2))
        m1_pin(cv, "X", xo - M1W // 2, nspan[0], xo + M1W // 2, pspan[1])
        ring_contacts(cv, W, cols)
        _supply_labels(cv, sites)
        return cv
    return _fit(k + n + 1, [(0, PADM1 // 2), (outs, M1W // 2)], draw)


def tie(cell):
    """Tie-high / tie-low: the output comes from a transistor drain, never from a rail.

    tiehi: MP0 (VDD -> HI, gate lo), MN0 (VSS -> lo, gate HI): HI high holds lo low and back.
    tielo: MN0 (VSS -> LO, gate hi), MP0 (VDD -> hi, gate LO).
    """
    high = cell.params["high"]
    wn, wp = _finger_widths(cell)

    def draw(sites, cols):
        cv = Canvas(cell.name)
        W = template(cv, sites)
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
        ring_contacts(cv, W, cols)
        _supply_labels(cv, sites)
        return cv
    return _fit(3, [(2 if high else 1, M1W // 2)], draw)


def tap_leg(cv, xl, xr):
    """Contacted vertical ring legs between xl and xr: a P+ leg from the VSS rail strip up through
    the P+ mid strip and an N+ leg from the N+ mid strip up to the VDD rail strip, each contacted
    along its length under a Metal1 line to its rail (the PMOS implant must leave the gap open).
    At a row end they close the rings; anywhere else they tie the strips once more."""
    # the leg implant keeps pSD.d from a neighbour's N+Activ (at EDGE) and half of pSD.b from
    # the edge, so that two tap cells may also abut
    ov = max(R["pSD_d"] - EDGE, (R["pSD_b"] + 1) // 2)
    ptop = row.PSTRIP_Y + row.STRIP
    cv.box("Activ.drawing", xl + ov + R["pSD_c1"], 0, xr - ov - R["pSD_c1"], ptop)
    cv.box("pSD.drawing", xl + ov, -row.STRIP // 2 - R["pSD_c1"], xr - ov, ptop + R["pSD_c1"])
    cv.box("Activ.drawing", xl + EDGE, row.NSTRIP_Y, xr - EDGE, H)
    xc = (xl + xr) // 2
    # leg contacts clear of the rail contacts (Cnt.b) and inside the legs
    clear = row.CH + R["Cnt_b"] + row.CH
    ps = cont_positions(clear - row.CH, ptop, enc=R["Cnt_c"])
    ns = cont_positions(row.NSTRIP_Y, H - clear + row.CH, enc=R["Cnt_c"])
    for y in ps + ns:
        cont(cv, xc, y)
    e = row.CH + R["M1_c1"]
    column_m1(cv, xc, 0, ps[-1] + e)
    column_m1(cv, xc, ns[0] - e, H)


TAP_W = 2 * tech.SITE_W


def tap(cell):
    """Tap cell, the rows' end cap: contacted P+ and N+ legs that close the rings' strips at a row
    end (tapcell -endcap_master); placed inside a row it ties the strips once more."""
    sites = cell.params["sites"]
    cv = Canvas(cell.name)
    W = template(cv, sites, psd_gaps=[(0, row.row_width(sites))])
    tap_leg(cv, 0, W)
    _supply_labels(cv, sites)
    return cv


def fill(cell):
    """Fill cell: the row template (rails, ring strips, wells) and its mid strips' contacts."""
    cv = Canvas(cell.name)
    W = template(cv, cell.params["sites"])
    ring_contacts(cv, W)
    _supply_labels(cv, cell.params["sites"])
    return cv


def _supply_labels(cv, sites):
    W = row.row_width(sites)
    for net, y in (("VSS", 0), ("VDD", H)):
        cv.box("Metal1.pin", 0, y - tech.RAIL_W // 2, W, y + tech.RAIL_W // 2)
        cv.label("Metal1.text", net, W // 2, y)


GENERATORS = {"inverter": inverter, "buffer": buffer, "tie": tie, "tap": tap, "fill": fill}


def st(cell):
    """Six-transistor Schmitt-trigger inverter (see _st_core): input pin A on the first column, Y on the third."""
    dev = {d.name: d for d in cell.devices}

    def draw(sites, c):
        cv = Canvas(cell.name)
        W = template(cv, sites)
        nspan, pspan = _st_core(cv, c, dev)
        _a_pin(cv, c[0])
        m1_pin(cv, "Y", c[2] - M1W // 2, nspan[0], c[2] + M1W // 2, pspan[1])
        ring_contacts(cv, W, c)
        _supply_labels(cv, sites)
        return cv
    return _fit(_st_columns(dev), [(0, PADM1 // 2), (2, M1W // 2)], draw)


# the ST core's Metal2 levels: Y at both gate pad levels, ny and nx one Metal1 pitch (>= Mn.a + Mn.b)
# inside them
ST_NY = row.pad_y(False) + tech.M1_PITCH     # 2100
ST_NX = row.pad_y(True) - tech.M1_PITCH      # 2780
assert tech.M1_PITCH >= R["M2_a"] + R["M2_b"] and ST_NX - ST_NY >= R["M2_a"] + R["M2_b"]


def _st_columns(dev):
    return 2 * dev["MN3"].ng + 2 * dev["MN5"].ng + 3


def _st_core(cv, c, dev):
    """The Schmitt-trigger inverter's devices and wiring on the columns c (2n+2fb+3 of them; n stacked
    fingers, fb feedback fingers); its input is the gate-pad column c[0], its output the column c[2].

    Piece A (columns c0..c2n), all gates on A:
      NMOS [VSS] MN4 [ny] MN3 [Y] MN3 [ny] MN4 [VSS] ...   PMOS [VDD] MP1 [nx] MP2 [Y] MP2 [nx] MP1 [VDD] ...
    NMOS piece B (fb+1 columns): [ny] MN5 [VDD] MN5 [ny] ...   (gates on Y)
    PMOS piece B (fb+1 columns): [nx] MP6 [VSS] MP6 [nx] ...   (gates on Y)
    The two B pieces sit side by side so that each one's rail columns cross the other row where
    it has no diffusion. Metal2 lines join ny (ST_NY), nx (ST_NX), the Y columns with the
    NMOS feedback pad (at the NMOS pad level) and a Y column with the PMOS feedback pad (PMOS pad level).
    Returns the NMOS and PMOS Metal1 spans of the stacked rows.
    """
    n, fb = dev["MN3"].ng, dev["MN5"].ng          # stacked fingers, feedback fingers
    pn, pp = pad_y(False), pad_y(True)
    a_cols = c[:2 * n + 1]
    nb = c[2 * n + 1:2 * n + fb + 2]
    pb = c[2 * n + fb + 2:]
    xp, xq = pb[0], nb[0]          # NMOS feedback pad over a PMOS-B nx column; PMOS pad under an NMOS-B ny column
    ny = mos_row(cv, False, a_cols, dev["MN3"].w, pad_cols=[a_cols[0]])
    nby = mos_row(cv, False, nb, dev["MN5"].w, pad_cols=[xp])
    py = mos_row(cv, True, a_cols, dev["MP1"].w, pad_cols=[a_cols[0]])
    pby = mos_row(cv, True, pb, dev["MP6"].w, pad_cols=[xq])
    nspan, pspan = contact_span(*ny), contact_span(*py)
    ys, nys, nxs = [], [], []
    for i, x in enumerate(a_cols):
        role = i % 4
        if role == 0:                                   # VSS / VDD
            column_m1(cv, x, 0, nspan[1])
            column_m1(cv, x, pspan[0], H)
        elif role == 2:                                 # Y
            column_m1(cv, x, nspan[0], pspan[1])
            ys.append(x)
        else:                                           # ny below, nx above
            column_m1(cv, x, nspan[0], ST_NY)
            column_m1(cv, x, ST_NX, pspan[1])
            nys.append(x)
            nxs.append(x)
    nbspan, pbspan = contact_span(*nby), contact_span(*pby)
    for i, x in enumerate(nb):
        if i % 2:                                       # MN5 drain on VDD
            column_m1(cv, x, nbspan[0], H)
        else:
            column_m1(cv, x, nbspan[0], ST_NY)
            nys.append(x)
    for i, x in enumerate(pb):
        if i % 2:                                       # MP6 drain on VSS
            column_m1(cv, x, 0, pbspan[1])
        else:
            column_m1(cv, x, ST_NX, pbspan[1])
            nxs.append(x)
    m2_join(cv, nys, ST_NY, "x")
    m2_join(cv, nxs, ST_NX, "x")
    m2_join(cv, ys + [xp], pn, "x")
    m2_join(cv, [ys[-1], xq], pp, "x")
    for x, y in ((xp, pn), (xq, pp)):      # lone pads: Metal1 of at least M1.d area
        cv.box("Metal1.drawing", x - PADM1 // 2, y - 180, x + PADM1 // 2, y + 180)
    return nspan, pspan


def st_buf(cell):
    """ST buffer: a CMOS stage 1 (A -> n1, the first columns) beside the Schmitt-trigger inverter
    (n1 -> Y, _st_core); n1 on TRACK_LO from stage 1's last drain to the ST input pad column."""
    dev = {d.name: d for d in cell.devices}
    k = dev["MN0"].ng + 1
    outs = tuple(range(k + 2, k + 2 * dev["MN3"].ng + 1, 4))   # the ST's Y columns: the pin takes one on a track

    def draw(sites, cols):
        cv = Canvas(cell.name)
        W = template(cv, sites)
        _first_stage(cv, cols, k, dev["MN0"].w, dev["MP0"].w)
        nspan, pspan = _st_core(cv, cols[k:], dev)
        x = next(cols[i] for i in outs if _on_track(cols[i], M1W // 2))
        m1_pin(cv, "X", x - M1W // 2, nspan[0], x + M1W // 2, pspan[1])
        ring_contacts(cv, W, cols)
        _supply_labels(cv, sites)
        return cv
    return _fit(k + _st_columns(dev), [(0, PADM1 // 2), (outs, M1W // 2)], draw)


GENERATORS["st"] = st
GENERATORS["st_buf"] = st_buf
