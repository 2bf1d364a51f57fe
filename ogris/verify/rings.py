"""Guard-ring check on any layout (a cell, or a QA placement of many): the rings of the row
template (ogris/layout/row.py), judged from the drawn shapes alone.

Definitions (flat, merged shapes):
  device Activ  an Activ polygon that GatPoly overlaps; NMOS outside NWell, PMOS inside
  tie Activ     an Activ polygon that no GatPoly overlaps; P+ tie outside NWell (under pSD),
                N+ tie inside NWell (outside pSD)
  ring contact  a Cont on a tie whose net (Cont, Metal1, Via1, Metal2 and their labels) is the
                tie's rail: VSS for a P+ tie, VDD or VDD1 for an N+ tie

Verdicts, each a list of one-line problems (empty: the rings hold):
  enclosure  every NMOS Activ lies in a hole of the merged P+ tie Activ, every PMOS Activ in a
             hole of the merged N+ tie Activ (a closed ring around it)
  contacts   every point of every tie Activ lies within REACH (the kit's LU.d/LU.d1 reach, 6 um)
             of a ring contact, measured inside the tie Activ from the contact's edge (grown in
             steps of STEP, under Act.b so that it never jumps between ties); a tie with no ring
             contact is uncontacted
A lone cell's rings are open by design (the end caps close a row's): its contacts are judged
alone (framed=False), its enclosure between two end caps (framed=True).

A layout without the check's input (no Activ, Cont or Metal1 shapes) raises ValueError, and one
without a P+ or an N+ tie is uncontacted: never a pass. check_many judges a layout of many
placements (the library QA) once and gives each placement the problems that lie in it.
"""
from dataclasses import dataclass, field

import klayout.db as kdb

from .. import tech
from ..layout import read_gds, row

REACH = row.RING_REACH          # 6000 nm
STEP = 200                      # growth step, nm (< Act.b: a step never crosses to another tie)
assert REACH % STEP == 0 and STEP < tech.RULES["Act_b"]
RAILS = {"P": ("VSS",), "N": ("VDD", "VDD1")}
REQUIRED = ("Activ.drawing", "Cont.drawing", "Metal1.drawing")   # no check without them
OPEN, UNCONTACTED, REACH_KIND = ("NMOS", "PMOS"), "uncontacted", "reach"


@dataclass
class RingResult:
    problems: list = field(default_factory=list)
    markers: list = field(default_factory=list)     # (kind, kdb.Box) of each problem
    nmos: int = 0
    pmos: int = 0
    ties: int = 0
    contacts: int = 0

    @property
    def ok(self):
        return not self.problems


def _um(b):
    return f"({b.left / 1000:.3f}, {b.bottom / 1000:.3f})-({b.right / 1000:.3f}, {b.top / 1000:.3f}) um"


def shapes(ly, top):
    """Flat merged regions of the check's layers, and the ring contacts by rail (nets from labels,
    extracted on a flattened copy: a row's rails and rings are one net across its cells)."""
    for name in REQUIRED:
        li = ly.find_layer(*tech.layer(name))
        if li is None or top.bbox_per_layer(li).empty():
            raise ValueError(f"{top.name}: no {name} shapes ({tech.layer(name)}): nothing for the ring check")
    ly = ly.dup()
    top = ly.cell(top.cell_index())
    top.flatten(True)
    it = kdb.RecursiveShapeIterator(ly, top, [])
    l2n = kdb.LayoutToNetlist(it)

    def reg(name):
        li = ly.find_layer(*tech.layer(name))
        if li is None:
            li = ly.layer(*tech.layer(name))
        return l2n.make_layer(li, name.replace(".", "_"))

    activ, gat, psd, nwell = reg("Activ.drawing"), reg("GatPoly.drawing"), reg("pSD.drawing"), reg("NWell.drawing")
    cont, m1, v1, m2 = reg("Cont.drawing"), reg("Metal1.drawing"), reg("Via1.drawing"), reg("Metal2.drawing")
    texts = [l2n.make_text_layer(ly.layer(*tech.layer(t)), t.replace(".", "_")) for t in ("Metal1.text", "Metal2.text")]
    for r in (cont, m1, v1, m2):
        l2n.connect(r)
    for a, b in ((cont, m1), (m1, v1), (v1, m2), (m1, texts[0]), (m2, texts[1])):
        l2n.connect(a, b)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(top.name)
    on = {}
    for net in circ.each_net() if circ else ():
        names = set((net.name or "").split(",")) - {""}
        if len(names) == 1:
            on.setdefault(names.pop(), kdb.Region()).insert(l2n.shapes_of_net(net, cont, True))
    flat = {n: kdb.Region(kdb.RecursiveShapeIterator(ly, top, ly.layer(*tech.layer(n)))).merged()
            for n in ("Activ.drawing", "GatPoly.drawing", "pSD.drawing", "NWell.drawing", "Cont.drawing")}
    act, gp, nw = flat["Activ.drawing"], flat["GatPoly.drawing"], flat["NWell.drawing"]
    dev, tie = act.overlapping(gp), act.not_overlapping(gp)
    return {"nmos": dev.not_overlapping(nw), "pmos": dev.overlapping(nw),
            "ptie": tie.not_overlapping(nw), "ntie": tie.overlapping(nw),
            "cont": flat["Cont.drawing"], "on": on}


def enclosure_problems(devices, ties, kind):
    """Devices (Region) not inside a hole of the merged ties (Region): one line each."""
    holes = ties.merged().holes()
    out = []
    for p in devices.not_inside(holes).each():
        out.append((kind, p.bbox(), f"{kind} Activ at {_um(p.bbox())} is not inside a closed "
                                    f"{'P+' if kind == 'NMOS' else 'N+'} ring"))
    return out


def reach_problems(ties, contacts, strip, reach=REACH, step=STEP):
    """Tie Activ (Region) farther than reach from its contacts (Region), grown inside it: one line per
    uncovered piece (naming the tie), one per tie with no contact at all, and one when there is no
    tie of this kind at all."""
    out = []
    good = contacts & ties
    bare = ties.not_interacting(good)
    for p in bare.each():
        out.append((UNCONTACTED, p.bbox(), f"{strip}+ tie at {_um(p.bbox())} has no contact to "
                                           f"{' or '.join(RAILS[strip])}"))
    if ties.is_empty():
        out.append((UNCONTACTED, kdb.Box(), f"no {strip}+ tie Activ at all"))
    reached = ties.interacting(good)
    grown = good.dup()
    for _ in range(reach // step):
        grown = (grown.sized(step) & reached).merged()
    for p in (reached - grown).each():
        out.append((REACH_KIND, p.bbox(), f"{strip}+ tie Activ at {_um(p.bbox())} lies farther than "
                                          f"{reach} nm from a contact to {' or '.join(RAILS[strip])}"))
    return out


def check(ly, top, framed=True, within=None):
    """The verdict on one layout (kdb.Layout, top cell): enclosure (when framed) and contacts.
    within (kdb.Region, database units): judge only the devices inside it (a block that holds
    cells of another library too, whose rows have no rings); every tie is judged."""
    s = shapes(ly, top)
    if within is not None:
        s["nmos"], s["pmos"] = s["nmos"].inside(within), s["pmos"].inside(within)
    res = RingResult(nmos=s["nmos"].count(), pmos=s["pmos"].count(),
                     ties=s["ptie"].count() + s["ntie"].count())
    found = []
    for strip, ties in (("P", s["ptie"]), ("N", s["ntie"])):
        ok = kdb.Region()
        for net in RAILS[strip]:
            ok += s["on"].get(net, kdb.Region())
        res.contacts += (ok & ties).count()
        found += reach_problems(ties, ok, strip)
    if framed:
        found += enclosure_problems(s["nmos"], s["ptie"], "NMOS")
        found += enclosure_problems(s["pmos"], s["ntie"], "PMOS")
    everywhere = top.bbox()             # a problem of the whole layout (no tie at all) lies everywhere
    res.problems = [line for _, _, line in found]
    res.markers = [(kind, box if not box.empty() else everywhere) for kind, box, _ in found]
    return res


def check_gds(path, framed=True, prefix=None):
    """check() on the top cell of a GDS file (a missing or unreadable file raises); prefix: judge
    only the devices of the top cell's instances of cells named so (e.g. "ogris_")."""
    ly, top = read_gds(path)
    within = None
    if prefix is not None:
        within = kdb.Region([i.bbox() for i in top.each_inst() if ly.cell(i.cell_index).name.startswith(prefix)])
        if within.is_empty():
            raise ValueError(f"{path}: no instance of a cell named {prefix}*: nothing for the ring check")
    return check(ly, top, framed, within)


def figure(kinds):
    """The ring verdict in one figure, from the problems' kinds: open rings (devices outside a
    closed ring), ties without a contact to their rail, tie pieces out of reach."""
    kinds = list(kinds)
    return (f"{sum(k in OPEN for k in kinds)} open, {kinds.count(UNCONTACTED)} uncontacted, "
            f"{kinds.count(REACH_KIND)} out of reach")


def check_many(ly, top, placements, framed=True):
    """One check of a layout whose top cell (its name) holds `placements` (name -> kdb.DBox, um),
    as the library QA lays them out (drc.qa_layout); returns (RingResult, {placement: [(kind,
    line)]}). A problem belongs to every placement whose box holds it, "(elsewhere)" when none does."""
    res = check(ly, ly.cell(top), framed)
    out = {name: [] for name in placements}
    out["(elsewhere)"] = []
    for (kind, box), line in zip(res.markers, res.problems):
        b = box.to_dtype(ly.dbu)
        hits = [n for n, pb in placements.items() if pb.overlaps(b) or pb.contains(b.center())]
        for name in hits or ["(elsewhere)"]:
            out[name].append((kind, line))
    return res, out
