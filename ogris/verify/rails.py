"""Connectivity check for cells without devices (tap, fill), where LVS has nothing to compare:
every supply label must sit on its own net, VDD and VSS must not be shorted, and every
piece of Metal1 must belong to a labelled net."""
import klayout.db as kdb

from .. import tech
from ..layout import read_gds


def check(gds, labels=("VDD", "VSS")):
    ly, top = read_gds(gds)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))

    def reg(name):
        return l2n.make_layer(ly.layer(*tech.layer(name)), name)

    activ, psd, nwell = reg("Activ.drawing"), reg("pSD.drawing"), reg("NWell.drawing")
    cont, m1, v1, m2 = reg("Cont.drawing"), reg("Metal1.drawing"), reg("Via1.drawing"), reg("Metal2.drawing")
    m1t = l2n.make_text_layer(ly.layer(*tech.layer("Metal1.text")), "m1t")
    ptap = activ & psd
    ntap = (activ - psd) & nwell
    for name, r in (("ptap", ptap), ("ntap", ntap)):
        l2n.register(r, name)
    for r in (ptap, ntap, cont, m1, v1, m2, nwell):
        l2n.connect(r)
    for a, b in ((ptap, cont), (ntap, cont), (ntap, nwell), (cont, m1), (m1, v1), (v1, m2), (m1, m1t)):
        l2n.connect(a, b)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(top.name)
    problems = []
    named = {}
    for net in circ.each_net():
        for lab in (net.name or "").split(","):
            if lab in labels:
                named[lab] = net.cluster_id
    for lab in labels:
        if lab not in named:
            problems.append(f"no net labelled {lab}")
    if len(set(named.values())) < len(named):
        problems.append("VDD and VSS are shorted")
    m1_nets = [n for n in circ.each_net() if not l2n.shapes_of_net(n, m1, True).is_empty()]
    unnamed = [n.expanded_name() for n in m1_nets if n.cluster_id not in named.values()]
    if unnamed:
        problems.append(f"Metal1 on unlabelled nets: {', '.join(unnamed)}")
    return problems
