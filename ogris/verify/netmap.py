"""Netlists for the report check (``ogris.verify.reportcheck``), read and rewritten by code of its own:

- ``devices``: the MOS devices of a subckt in an extracted (klayout-pex, X-instances) or xschem CDL
  (M-instances) netlist: (name, type n/p, d, g, s, b);
- ``net_map``: schematic net -> extracted net, matched from the pins inwards: a net is mapped when its
  connectivity signature (per device: type, terminal, the labels of its other terminals) is shared by
  exactly one unmapped net on each side; labels are pins and nets mapped before. The result is
  proved by comparing the two device sets (type, gate, drain/source pair) under the map;
- ``simulable``: an xschem CDL subckt as X-instances of the kit's MOS subcircuits (ngspice);
- ``exposing``: a copy of an extracted netlist whose subckt has some internal nets as extra ports,
  so that a deck can strike, probe or nodeset them.
Copies go to build/libcheck/reportcheck/ under a hash of their text.
"""
import re
from pathlib import Path

from . import libdecks as D

OUT = D.CACHE / "reportcheck" / "netlists"
_SUPPLY = {"VDD", "VSS", "VDD1"}


class NetlistError(ValueError):
    pass


def _lines(path):
    text = Path(path).read_text().replace("\r", "")
    return re.sub(r"\n\+", " ", text).splitlines()


def _subckt(path, name):
    """(ports, body lines) of .subckt `name`."""
    lines, ports, body, inside = _lines(path), None, [], False
    for ln in lines:
        t = ln.split()
        if not t:
            continue
        if t[0].lower() == ".subckt" and len(t) > 1 and t[1].lower() == name.lower():
            ports, inside = [x for x in t[2:] if "=" not in x], True
            continue
        if inside and t[0].lower() == ".ends":
            break
        if inside:
            body.append(ln)
    if ports is None:
        raise NetlistError(f"{path}: no .subckt {name}")
    return ports, body


def devices(path, name):
    """(ports, [(instance, 'n'|'p', d, g, s, b)]) of the MOS devices of .subckt `name`."""
    ports, body = _subckt(path, name)
    out = []
    for ln in body:
        t = ln.split()
        if t[0][0].upper() not in "MX" or len(t) < 6:
            continue
        model = t[5].lower()
        if "nmos" in model or "pmos" in model:
            out.append((t[0], "n" if "nmos" in model else "p", *t[1:5]))
    if not out:
        raise NetlistError(f"{path}: .subckt {name} has no MOS device")
    return ports, out


def _signature(devs, net, label):
    sig = set()
    for _, typ, d, g, s, _b in devs:
        if net in (d, s):
            sig.add((typ, "sd", label(s if d == net else d), label(g)))
        if net == g:
            sig.add((typ, "g", tuple(sorted((label(d), label(s))))))
    return frozenset(sig)


def net_map(sch_path, ext_path, name):
    """{schematic net: extracted net} for every net of the schematic's devices (pins by name)."""
    sp, sd = devices(sch_path, name)
    ep, ed = devices(ext_path, name)
    eports = {p.upper(): p for p in ep}
    m = {}
    for p in sp:
        if p.upper() not in eports:
            raise NetlistError(f"{name}: pin {p} of the schematic is not a port of {Path(ext_path).name}")
        m[p] = eports[p.upper()]
    s_nets = {t for dv in sd for t in dv[2:5]}
    e_nets = {t for dv in ed for t in dv[2:5]}
    while True:
        inv = {v: k for k, v in m.items()}
        ls = lambda n: ("=" + n) if n in m else "?"
        le = lambda n: ("=" + inv[n]) if n in inv else "?"
        todo = sorted(n for n in s_nets if n not in m)
        free = [n for n in e_nets if n not in inv]
        sig_s = {n: _signature(sd, n, ls) for n in todo}
        sig_e = {n: _signature(ed, n, le) for n in free}
        found = False
        for n in todo:
            same_s = [k for k in todo if sig_s[k] == sig_s[n]]
            same_e = [k for k in free if sig_e[k] == sig_s[n]]
            if len(same_s) == 1 and len(same_e) == 1:
                m[n] = same_e[0]
                found = True
        if not found:
            break
    lost = sorted(n for n in s_nets if n not in m)
    if lost:
        raise NetlistError(f"{name}: nets {', '.join(lost)} of the schematic match no unique net of the extraction")
    key = lambda typ, d, g, s, f: (typ, f(g), frozenset((f(d), f(s))))
    want = {key(typ, d, g, s, lambda x: m[x]) for _, typ, d, g, s, _b in sd}
    got = {key(typ, d, g, s, lambda x: x) for _, typ, d, g, s, _b in ed}
    if want != got:
        raise NetlistError(f"{name}: the mapped schematic devices differ from the extraction's "
                           f"({len(want - got)} missing, {len(got - want)} extra)")
    return m


def _store(stem, text):
    return D.stored(OUT, stem, text)


def simulable(cdl_path, name, as_name=None):
    """Path of a copy of the CDL subckt `name` with X-instances (the kit's MOS are subcircuits),
    named `as_name` if given (a receiver that is the struck cell's own kind must not replace the
    extracted cell's .subckt in the deck)."""
    ports, body = _subckt(cdl_path, name)
    out = [f".subckt {as_name or name} {' '.join(ports)}"]
    for ln in body:
        t = ln.split()
        if t[0].startswith("*"):
            continue
        if t[0][0].upper() == "M":
            t[0] = "X" + t[0]
        out.append(" ".join(t))
    return _store(f"{as_name or name}.cdl", "\n".join(out + [".ends", ""]))


def exposing(ext_path, name, nets):
    """Path of a copy of the extracted netlist whose .subckt `name` has `nets` as extra ports (after
    its own, in the given order); the netlist itself when nets is empty."""
    nets = [n for n in nets]
    if not nets:
        return Path(ext_path)
    ports, _ = _subckt(ext_path, name)
    bad = [n for n in nets if n in ports]
    if bad:
        raise NetlistError(f"{name}: {', '.join(bad)} already a port")
    out = []
    for ln in _lines(ext_path):
        t = ln.split()
        if t and t[0].lower() == ".subckt" and len(t) > 1 and t[1].lower() == name.lower():
            ln = " ".join(t[:2] + ports + nets + [x for x in t[2:] if "=" in x])
        out.append(ln)
    return _store(f"{name}.x{len(nets)}", "\n".join(out) + "\n")


def schematic_net(name, sch_ports, sch_devs, node, output):
    """The schematic net of a report's node name: 'out' = the output pin, else the net of that name
    (the reports' x, y are the schematic's nx, ny)."""
    if node == "out":
        return output
    nets = {t for dv in sch_devs for t in dv[2:5]} | set(sch_ports)
    for cand in (node, "n" + node):
        hit = [n for n in nets if n.lower() == cand.lower()]
        if hit:
            return hit[0]
    raise NetlistError(f"{name}: node '{node}' is no net of its schematic")
