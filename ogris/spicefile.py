"""The one SPICE reader of the project: every netlist it reads (xschem's LVS and simulation netlists,
klayout-pex output, the kit's CDL) goes through ``read``.

A file is cut into logical lines (``+`` continuations joined, ``*`` comments dropped); a subcircuit
is its header (ports, parameters), its MOS devices (M lines, or X lines calling sg13_lv_nmos/pmos
with four terminals) and its capacitors. Values keep SPICE's scale suffixes (``value``).
tests/test_00_model.py checks the reader against klayout.db's NetlistSpiceReader (ports, MOS devices
and their nets, capacitance per net pair) on two files: the kit's standard-cell CDL (all its
subcircuits, M devices, no continuation lines) and tests/cases/reader_mix.spice, a case written in this
project in klayout-pex's form (X calls of sg13_lv_nmos/pmos, ``+`` continuations, capacitors with
scale suffixes, M devices). No xschem netlist and no output of a klayout-pex run is among them.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_[np]mos", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}

# a MOS with drain and source exchanged keeps its geometry with these parameters exchanged
SWAP_DS = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


def value(tok):
    """A SPICE number with an optional scale suffix (740.00n, 1.12u, 0.31f, 2e-7, 3meg) as a float."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", tok.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: '{tok}'")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def logical_lines(text):
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


@dataclass(frozen=True)
class Device:
    inst: str               # instance name as written (MMN0, Xd1, MN0)
    model: str              # lower case
    d: str
    g: str
    s: str
    b: str
    params: dict = field(default_factory=dict, hash=False, compare=False)   # lower-case keys, text values

    @property
    def ng(self):
        return int(value(self.params.get("ng", "1")))

    def _nm(self, key):
        if key not in self.params:
            raise ValueError(f"device {self.inst} has no {key}= value")
        try:
            return round(value(self.params[key]) * 1e9)
        except ValueError as e:
            raise ValueError(f"device {self.inst}: {key}= {e}") from None

    @property
    def w_nm(self):
        """Total width (all fingers), nm."""
        return self._nm("w")

    @property
    def l_nm(self):
        return self._nm("l")

    @property
    def kind(self):
        return "n" if "nmos" in self.model else "p"


@dataclass
class Subckt:
    name: str
    ports: list
    params: list            # header tokens with '='
    devices: list           # [Device]
    caps: dict              # {(net, net) sorted: fF}, summed
    body: list              # logical lines between the header and its .ends
    lines: list             # logical lines of the whole file
    header: int             # index of the header in ``lines``


def subckt_names(text):
    return [l.split()[1] for l in logical_lines(text) if l.split()[0].lower() == ".subckt" and len(l.split()) > 1]


def read(text, name=None, where="netlist"):
    """The subcircuit ``name`` (case-blind; the first one when None) of a SPICE text or file path."""
    if isinstance(text, Path):
        where, text = str(text), text.read_text()
    lines = logical_lines(text)
    hdr = None
    for i, l in enumerate(lines):
        t = l.split()
        if t[0].lower() == ".subckt" and len(t) > 1 and (name is None or t[1].lower() == name.lower()):
            hdr = i
            break
    if hdr is None:
        raise RuntimeError(f"{where}: no .subckt {name or ''}".rstrip())
    t = lines[hdr].split()
    body, devs, caps, depth = [], [], {}, 0
    for l in lines[hdr + 1:]:
        w = l.split()
        key = w[0].lower()
        if key == ".subckt":
            depth += 1
        elif key == ".ends":
            if depth == 0:
                break
            depth -= 1
        if depth or key.startswith(".ends"):
            continue
        body.append(l)
        if key[0] in "mx":
            pos = [i for i, tok in enumerate(w[1:], 1) if MOS.fullmatch(tok)]
            if pos:
                if pos[0] != 5:
                    raise RuntimeError(f"{where}: cannot read device line '{l[:80]}' (expected 4 terminals)")
                kv = dict(tok.lower().split("=", 1) for tok in w[6:] if "=" in tok)
                devs.append(Device(w[0], w[5].lower(), *w[1:5], kv))
        elif key[0] == "c":
            try:
                c = value(w[3]) * 1e15
            except (IndexError, ValueError):
                raise RuntimeError(f"{where}: cannot read capacitor line '{l[:80]}' (want C<name> n1 n2 value)") from None
            k = tuple(sorted(w[1:3]))
            caps[k] = caps.get(k, 0.0) + c
    return Subckt(t[1], [x for x in t[2:] if "=" not in x], [x for x in t[2:] if "=" in x], devs, caps, body,
                  lines, hdr)
