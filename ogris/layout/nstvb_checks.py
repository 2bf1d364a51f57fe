"""Floorplan checks of a drawn NST-VB cell (ogris/layout/nstvb.py draws it): the distances that let
any neighbour abut, read from the drawn shapes alone. Each returns one line per broken distance."""
import klayout.db as kdb

from .. import tech
from .nstvb_plan import ISLAND_EDGE, LEG_NW, NWTOP_Y
from .row import EDGE

R = tech.RULES
H = tech.ROW_H
SITE = tech.SITE_W


NEIGHBOUR_NW_IN = R["NW_e"]   # a neighbour's VDD NWell reaches NW.e into the cell ...
NEIGHBOUR_NW_Y = 2430         # ... checked from y = 2430, 10 nm below the row template's band (NW_Y = 2440)
ROW_ABOVE_NW_Y = NWTOP_Y      # the flipped row above: VDD NWell down to y = 4650


def island_problems(W, island, band, pact, thin_band):
    """NW.b1 around the VDD1 island (kdb.Box) of a cell W wide: from a neighbour's NWell and the
    edge legs' NWell (ISLAND_EDGE), from the cell's VDD NWell (kdb.Region band: the edge legs, the
    band under the rail; thin_band: an inverter's, which reaches below y 4650 only at the edge
    legs, whose distance ISLAND_EDGE covers), from the flipped rows' NWells; the P+ device Activ
    (kdb.Region pact) in the island.
    One line per broken distance."""
    b, nwb1, p = island, R["NW_b1"], []
    if b.left < ISLAND_EDGE or b.right > W - ISLAND_EDGE:
        p.append(f"NW.b1: island x {b.left}..{b.right} nearer than {ISLAND_EDGE} to a cell edge")
    mid = band & kdb.Region(kdb.Box(LEG_NW, -H, W - LEG_NW, 2 * H))
    if thin_band and not mid.is_empty() and mid.bbox().bottom < ROW_ABOVE_NW_Y:
        p.append(f"VDD band down to y {mid.bbox().bottom} < {ROW_ABOVE_NW_Y}: an inverter's is thin")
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
    bnd = cv.region("prBoundary.boundary").bbox()
    if bnd.empty():
        return [f"{cv.cell.name}: no prBoundary: no cell edges to keep the floorplan distances from"]
    W = bnd.width()
    p = [] if W // SITE <= max_sites else [f"{W // SITE} sites > {max_sites}"]
    nw, act = cv.region("NWell.drawing").merged(), cv.region("Activ.drawing").merged()
    psd = cv.region("pSD.drawing").merged()
    band = [q for q in nw.each() if q.bbox().top >= H]            # the VDD NWell under the rail
    islands = [q for q in nw.each() if q.bbox().top < H]
    if len(band) != 1 or len(islands) != 1:
        return p + [f"{len(band)} VDD NWells under the rail and {len(islands)} islands, want 1 and 1"]
    devices = act.interacting(cv.region("GatPoly.drawing") & act)
    p += island_problems(W, islands[0].bbox(), kdb.Region(band[0]), devices & psd, thin_band)
    return p + nmos_problems(W, devices, devices - psd - nw, nw)
