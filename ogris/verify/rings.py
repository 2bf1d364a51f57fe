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
"""
from dataclasses import dataclass, field

import klayout.db as kdb

from .. import tech
from ..layout import row

REACH = row.RING_REACH          # 6000 nm
STEP = 200                      # growth step, nm (< Act.b: a step never crosses to another tie)
assert REACH % STEP == 0 and STEP < tech.RULES["Act_b"]
RAILS = {"P": ("VSS",), "N": ("VDD", "VDD1")}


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
    uncovered piece (naming the tie), and one per tie with no contact at all."""
    out = []
    good = contacts & ties
    bare = ties.not_interacting(good)
    for p in bare.each():
        out.append(("uncontacted", p.bbox(), f"{strip}+ tie at {_um(p.bbox())} has no contact to "
                                             f"{' or '.join(RAILS[strip])}"))
    reached = ties.interacting(good)
    grown = good.dup()
    for _ in range(reach // step):
        grown = (grown.sized(step) & reached).merged()
    for p in (reached - grown).each():
        out.append(("reach", p.bbox(), f"{strip}+ tie Activ at {_um(p.bbox())} lies farther than "
                                       f"{reach} nm from a contact to {' or '.join(RAILS[strip])}"))
    return out


def check(ly, top, framed=True):
    """The verdict on one layout (kdb.Layout, top cell): enclosure (when framed) and contacts."""
    s = shapes(ly, top)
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
    res.problems = [line for _, _, line in found]
    res.markers = [(kind, box) for kind, box, _ in found]
    return res


def check_gds(path, framed=True):
    ly = kdb.Layout()
    ly.read(str(path))
    return check(ly, ly.top_cell(), framed)
