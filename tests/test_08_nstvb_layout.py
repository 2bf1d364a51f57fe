"""NST-VB layouts: the floorplan rules that let any neighbour abut, checked on the drawn shapes.

The kit DRC and LVS of these cells run in test_03 (between tap cells and in the abutment array);
these checks are fast and say which floorplan rule broke.
"""
import re
from dataclasses import replace

import klayout.db as kdb
import pytest

from ogris import tech
from ogris.cells import CELLS
from ogris.layout import generate, generators, row
from ogris.layout import nstvb as NV
from ogris.layout import nstvb_checks as NC

R = tech.RULES
H = tech.ROW_H
NSTVB = sorted(n for n, c in CELLS.items() if c.topology == "nstvb")
assert NSTVB
# widths reached by ogris/layout/nstvb.py (sites of 0.48 um); a regression makes a cell wider
# (the sizing study's sizes: core/booster fingers x1 4/1, x2 6/3, x4 12/6, x8 24/12; ogris/cells_hardened.py NSTVB_SIZE)
# (guard rings, nstvb_plan.py: no NMOS under the island; before them: inv 23/32/61/118, buf and
# clkbuf 26/36/67/128, lat 30; the latch 43 since its CMOS part is an abutting row-template part
# with its own ring contacts, e3eead6)
MAX_SITES = {"inv": {1: 28, 2: 49, 4: 88, 8: 164},
             "buf": {1: 32, 2: 53, 4: 94, 8: 174}, "clkbuf": {1: 32, 2: 53, 4: 94, 8: 174},
             "lat": {1: 43}}


def _floorplan(name, cv):
    c = CELLS[name]
    return NC.floorplan_problems(cv, c.function == "inv", MAX_SITES[c.function][c.drive])


@pytest.fixture(scope="module", params=NSTVB)
def drawn(request):
    cv = generate(request.param)
    return request.param, cv


def test_generator_registered():
    assert "nstvb" in generators()
    assert all(CELLS[n].has_layout for n in NSTVB)


def test_width_in_whole_sites(drawn):
    name, cv = drawn
    bnd = cv.region("prBoundary.boundary").bbox()
    assert (bnd.left, bnd.bottom) == (0, 0) and row.boundary_problems(bnd) == []


def test_floorplan_keeps_every_distance(drawn):
    """NW.b1 around the VDD1 island, NW.d and Act.b/2 of the NMOS, the width in sites
    (several sit exactly at their limit: every cell at MAX_SITES)."""
    name, cv = drawn
    assert _floorplan(name, cv) == []


# a cell W wide whose island, band and P+ Activ sit clear of every limit (ogris_nstvb_inv_x1's);
# the limits as literal nm: NW.b1 1800; the island 2295 from each edge (NW.b1 + the edge leg's
# NWell to 495), its top at most 4650 - NW.b1 (the flipped row above: VDD NWell down to 4650),
# 2 x its bottom at least NW.b1; NMOS 310 (NW.d) from every NWell, a neighbour's NWell 240 (NW.e)
# into the cell from each edge and from y = 2430 up; device Activ 105 (Act.b/2) from the edges
W1 = 13440
ISLAND = kdb.Box(6505, 900, 9665, 2640)
THIN_BAND = kdb.Region(kdb.Box(-240, 4650, W1 + 240, H + 390))
PACT = kdb.Region(kdb.Box(7335, 1620, 8655, 1920))
NWB1 = 1800


def _island(left=ISLAND.left, bottom=ISLAND.bottom, right=ISLAND.right, top=ISLAND.top,
            band=THIN_BAND, pact=PACT, thin=True):
    return NC.island_problems(W1, kdb.Box(left, bottom, right, top), band, pact, thin)


def _one(problems, what):
    assert len(problems) == 1 and what in problems[0], problems


def test_island_distances_at_and_past_their_limits():
    """Each NW.b1 distance of the island at its limit passes and one grid step past it fails, as
    literal nm: 2295 from each edge (2290 fails), top 2850 (2855 fails), bottom 900 (895 fails),
    the band from 4650 (from 4645 fails), a buffer's band NW.b1 (1800) from the island, the edge
    leg's NWell to 495 (500 fails)."""
    assert _island() == []
    edge = 2295                                            # the edge legs' NWell (and a neighbour's)
    assert _island(left=edge) == [] and _island(right=W1 - edge) == []
    _one(_island(left=edge - 5), "cell edge")
    _one(_island(right=W1 - edge + 5), "cell edge")
    top = 4650 - 1800                                      # the flipped row above
    assert _island(top=top) == []
    _one(_island(top=top + 5), "island top")
    assert _island(bottom=900) == []                       # the mirrored island of the row below
    _one(_island(bottom=895), "island bottom")
    low = kdb.Region(kdb.Box(0, 4645, W1, 4650))
    _one(_island(band=(THIN_BAND + low).merged()), "thin")
    # a buffer's band joins its stage-1 NWell: NW.b1 from the island (and the stage-1 PMOS in it)
    stage1 = kdb.Region(kdb.Box(ISLAND.right + NWB1, 2440, W1 + 240, H + 390))
    _one(_island(band=(THIN_BAND + kdb.Region(kdb.Box(ISLAND.right + NWB1 - 5, 2440, W1, H))).merged(),
                 thin=False), "VDD NWell")
    band = (THIN_BAND + stage1).merged()
    pact = PACT + kdb.Region(kdb.Box(ISLAND.right + NWB1 + 400, 3340, W1 - 500, 4460))
    assert _island(band=band, pact=pact, thin=False) == []
    _one(_island(band=band, pact=pact, thin=False, right=ISLAND.right + 5), "VDD NWell")
    _one(_island(band=band), "thin")
    # P+ Activ: to the island's edge passes, 5 nm past it fails
    assert _island(pact=kdb.Region(kdb.Box(ISLAND.left, 1960, ISLAND.right, 2260))) == []
    _one(_island(pact=kdb.Region(kdb.Box(ISLAND.left - 5, 1960, ISLAND.right, 2260))), "P+")
    # an edge leg's NWell (down to the N+ mid strip's level) is no thin-band fault, one past it is
    leg = kdb.Region(kdb.Box(-240, 2440, 495, H))
    assert _island(band=(THIN_BAND + leg).merged()) == []
    _one(_island(band=(THIN_BAND + kdb.Region(kdb.Box(-240, 2440, 500, H))).merged()), "thin")


def _nmos(box, nwell=kdb.Region(ISLAND)):
    """nmos_problems for a cell holding one N+ device Activ box."""
    r = kdb.Region(box)
    return NC.nmos_problems(W1, r, r, nwell)


def test_nmos_distances_at_and_past_their_limits():
    """NW.d (310 nm) from the island and from both neighbours' NWell (240 nm into the cell, and from
    y = 2430 up), Act.b/2 (105 nm) from both edges, as literal nm: at the limit passes, one grid step
    past fails."""
    nwd, edge = 310, 105
    x = ISLAND.left - nwd
    assert _nmos(kdb.Box(x - 300, 1500, x, 1800)) == []
    _one(_nmos(kdb.Box(x - 295, 1500, x + 5, 1800)), "NW.d")
    y = ISLAND.bottom - nwd
    assert _nmos(kdb.Box(7000, y - 300, 7300, y)) == []
    _one(_nmos(kdb.Box(7000, y - 295, 7300, y + 5)), "NW.d")
    x = W1 - 240 - nwd                                     # a right neighbour's NWell
    assert _nmos(kdb.Box(x - 300, 3600, x, 4200)) == []
    _one(_nmos(kdb.Box(x - 295, 3600, x + 5, 4200)), "NW.d")
    x = 240 + nwd                                          # a left neighbour's
    assert _nmos(kdb.Box(x, 3600, x + 300, 4200)) == []
    _one(_nmos(kdb.Box(x - 5, 3600, x + 295, 4200)), "NW.d")
    y = 2430 - nwd                                         # below a neighbour's band
    assert _nmos(kdb.Box(edge, y - 300, 400, y)) == []
    _one(_nmos(kdb.Box(edge, y - 295, 400, y + 5)), "NW.d")
    y = ISLAND.top + nwd                                   # a T-row device over the island
    assert _nmos(kdb.Box(7000, y, 8000, y + 900)) == []
    _one(_nmos(kdb.Box(7000, y - 5, 8000, y + 895)), "NW.d")
    assert _nmos(kdb.Box(edge, 480, 1000, 780)) == [] and _nmos(kdb.Box(W1 - 1000, 480, W1 - edge, 780)) == []
    _one(_nmos(kdb.Box(edge - 5, 480, 1000, 780)), "Act.b/2")
    _one(_nmos(kdb.Box(W1 - 1000, 480, W1 - edge + 5, 780)), "Act.b/2")


def test_width_at_and_past_max_sites():
    name = "ogris_nstvb_inv_x1"
    cv = generate(name)
    sites = cv.region("prBoundary.boundary").bbox().width() // tech.SITE_W
    assert NC.floorplan_problems(cv, True, sites) == []
    _one(NC.floorplan_problems(cv, True, sites - 1), "sites")


def test_vdd1_track(drawn):
    name, cv = drawn
    m2 = cv.region("Metal2.drawing").merged()
    hw = NV.VDD1_HW
    # the span a cell keeps clear of the rails' Metal2 (Cell.params["vdd1_y"], README)
    assert "vdd1_y" in CELLS[name].params
    y0, y1 = CELLS[name].params["vdd1_y"]
    track = kdb.Box(tech.VDD1_M2_X - hw, y0, tech.VDD1_M2_X + hw, y1)
    assert (kdb.Region(track) - m2).is_empty(), "VDD1 Metal2 track over its span"
    assert NV.vdd1_span_problems(y0, y1) == []
    assert NV.vdd1_clear_of_rails(cv, y0, y1)
    # a mirrored neighbour's track (at x = -VDD1_M2_X) keeps Mn.b
    assert 2 * (tech.VDD1_M2_X - hw) >= R["M2_b"]
    pins = cv.region("Metal2.pin")
    assert (kdb.Region(track) - pins).is_empty()
    texts = [s.text.string for s in cv.cell.shapes(cv.li("Metal2.text")).each() if s.is_text()]
    assert texts == ["VDD1"]
    m1_texts = sorted(s.text.string for s in cv.cell.shapes(cv.li("Metal1.text")).each() if s.is_text())
    want = sorted(p for p, _ in CELLS[name].pins if p != "VDD1")      # Y for inverters, X for buffers
    assert m1_texts == want, "VDD1 is never on Metal1"


def test_vdd1_span_at_and_past_its_limits():
    """The span keeps Mn.b from the rails' Metal2, as literal nm: (430, 4610) passes, (425, 4610)
    and (430, 4615) fail, and the generator refuses a cell drawn from 425."""
    lo, hi = 430, 4610
    assert NV.vdd1_span_problems(lo, hi) == []
    assert len(NV.vdd1_span_problems(lo - 5, hi)) == 1 and len(NV.vdd1_span_problems(lo, hi + 5)) == 1
    cell = CELLS["ogris_nstvb_inv_x1"]
    with pytest.raises(ValueError, match=f"VDD1 span {lo - 5}..{hi}"):
        generators()["nstvb"](replace(cell, params={**cell.params, "vdd1_y": (lo - 5, hi)}))


def test_vdd1_bar_over_a_rail_is_caught():
    """Planted faults: a Metal2 bar at the VDD1 track from the span's end to the rail fails the
    clear-of-rails check; one ending exactly at the span's end (touching it) passes, one grid
    step past it fails, at both ends."""
    name = "ogris_nstvb_lat_x1"
    y0, y1 = CELLS[name].params["vdd1_y"]
    x = tech.VDD1_M2_X

    def planted(ya, yb):
        cv = generate(name)
        cv.box("Metal2.drawing", x - 100, ya, x + 100, yb)
        return NV.vdd1_clear_of_rails(cv, y0, y1)
    assert NV.vdd1_clear_of_rails(generate(name), y0, y1)
    assert not planted(0, y0)
    assert planted(y0, y0 + 300) and not planted(y0 - 5, y0 + 300)
    assert planted(y1 - 300, y1) and not planted(y1 - 300, y1 + 5)


def test_t_row_widths_drawn_and_limited():
    """MN1/MN2 and MN5 are drawn at their per-finger widths (T-row Activ height); widths the
    floorplan cannot hold (above TW_MAX: Gat.b/M1.b to the island, measured at 1000 nm) are refused."""
    from bench.size_inv import nstvb_cell
    from ogris.layout import nstvb as NV
    c = nstvb_cell(1, 1, 1, 740, 500)
    cv = generators()["nstvb"](c)
    act = cv.region("Activ.drawing").merged()
    heights = {p.bbox().height() for p in act.each() if p.bbox().top == NV.TY1}
    assert {740, 500} <= heights, heights
    for wu, w5 in ((NV.TW_MAX + 100, 300), (300, 290)):
        with pytest.raises(ValueError, match=r"w=\d+, the generator draws 300\.\.900"):
            generators()["nstvb"](nstvb_cell(1, 1, 1, wu, w5))


def _move_layer(cv, name, datatype=99):
    """Deliberate test fault (maker): the drawn cell's shapes of a layer moved to another datatype."""
    cv.layout.move_layer(cv.li(name), cv.layout.layer(tech.layer(name)[0], datatype))


@pytest.mark.parametrize("layer, what", [("prBoundary.boundary", "no prBoundary"),
                                         ("NWell.drawing", "0 VDD NWells under the rail and 0 islands"),
                                         ("Activ.drawing", "P+ Activ outside the island (or none in it)"),
                                         ("pSD.drawing", "P+ Activ outside the island (or none in it)"),
                                         ("GatPoly.drawing", "P+ Activ outside the island (or none in it)")])
def test_a_floorplan_without_a_layer_fails(layer, what):
    """floorplan_problems of ogris_nstvb_inv_x1 with one of the layers it reads removed: a problem
    naming what is missing (never [])."""
    cv = generate("ogris_nstvb_inv_x1")
    cv.layout.clear_layer(cv.li(layer))
    problems = _floorplan("ogris_nstvb_inv_x1", cv)
    assert problems and any(what in p for p in problems), problems


@pytest.mark.parametrize("garble, what", [
    ("band_cut", "2 VDD NWells under the rail and 1 islands"),
    ("second_island", "1 VDD NWells under the rail and 2 islands"),
    ("nwell_datatype", "0 VDD NWells under the rail and 0 islands"),
    ("activ_datatype", "P+ Activ outside the island (or none in it)"),
])
def test_a_garbled_floorplan_fails(garble, what):
    """The VDD NWell cut in two, a stray second island, the NWell or the Activ on another datatype:
    a problem naming it (never [])."""
    cv = generate("ogris_nstvb_inv_x1")
    if garble == "band_cut":
        nw = cv.region("NWell.drawing").merged()
        band = next(q.bbox() for q in nw.each() if q.bbox().top >= H)
        cut = kdb.Region(kdb.Box(band.center().x - 5, band.bottom - 10, band.center().x + 5, band.top + 10))
        cv.layout.clear_layer(cv.li("NWell.drawing"))
        cv.cell.shapes(cv.li("NWell.drawing")).insert(nw - cut)
    elif garble == "second_island":
        cv.box("NWell.drawing", 13000, 900, 13400, 1300)
    else:
        _move_layer(cv, "NWell.drawing" if garble == "nwell_datatype" else "Activ.drawing")
    problems = _floorplan("ogris_nstvb_inv_x1", cv)
    assert problems and any(what in p for p in problems), problems


def test_a_vdd1_track_without_its_metal2_or_span_fails():
    """The VDD1 track's Metal2 removed: the clear-of-rails check raises naming the cell (never
    'clear'); a span of one value: the generator refuses it."""
    name = "ogris_nstvb_inv_x1"
    y0, y1 = CELLS[name].params["vdd1_y"]
    cv = generate(name)
    cv.layout.clear_layer(cv.li("Metal2.drawing"))
    with pytest.raises(ValueError, match=f"{name}: no VDD1 Metal2 track at x {tech.VDD1_M2_X} over {y0}..{y1}"):
        NV.vdd1_clear_of_rails(cv, y0, y1)
    cell = CELLS[name]
    with pytest.raises(ValueError, match=r"VDD1 span \(430,\): want \(y0, y1\)"):
        generators()["nstvb"](replace(cell, params={**cell.params, "vdd1_y": (430,)}))


@pytest.mark.parametrize("span", [("430", 4610), (4610, 430), (430, 4610.5), (430, None)])
def test_a_garbled_vdd1_span_fails(span):
    """A span value that is not a whole number of nm, or a span reversed: one line naming it, from
    the check and from the generator; the track cut short (a 10 nm gap): the clear-of-rails check
    raises."""
    want = f"VDD1 span {span[0]!r}..{span[1]!r}: want two whole nm values y0 < y1"
    assert NV.vdd1_span_problems(*span) == [want]
    cell = CELLS["ogris_nstvb_inv_x1"]
    with pytest.raises(ValueError, match=re.escape(want)):
        generators()["nstvb"](replace(cell, params={**cell.params, "vdd1_y": span}))
    cv = generate(cell.name)
    y0, y1 = cell.params["vdd1_y"]
    m2 = cv.region("Metal2.drawing") - kdb.Region(kdb.Box(0, 2000, 1000, 2010))
    cv.layout.clear_layer(cv.li("Metal2.drawing"))
    cv.cell.shapes(cv.li("Metal2.drawing")).insert(m2)
    with pytest.raises(ValueError, match="no VDD1 Metal2 track"):
        NV.vdd1_clear_of_rails(cv, y0, y1)
