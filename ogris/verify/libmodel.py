"""What the independent Liberty check (``ogris.verify.libcheck``) reads: a library cell as data
(``LibCell``: pins, arcs and their tables, power, leakage, latch group, constraints), the cell's
Verilog model (``verilog_model``: its assignments or its latch block) and a Boolean evaluator for
both languages (``evaluate``). Written for the check alone: it shares nothing with the writer."""
import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import libexp as E
from . import libparse

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# ----------------------------------------------------------------------------- Boolean expressions
_TOK = re.compile(r"\s*(1'b[01]|[A-Za-z_]\w*|[01]|[!~&|^*+()'])")


def evaluate(expr, env):
    """Value (0/1) of a Liberty (! & | ^ * +, postfix ') or Verilog (~ & | ^, 1'b0/1'b1) expression."""
    toks, pos = [], 0
    expr = expr.strip()
    while pos < len(expr):
        m = _TOK.match(expr, pos)
        if not m:
            raise ValueError(f"cannot read the expression '{expr}' at '{expr[pos:]}'")
        toks.append(m.group(1))
        pos = m.end()
    k = 0

    def atom():
        nonlocal k
        t = toks[k] if k < len(toks) else None
        k += 1
        if t in ("!", "~"):
            v = 1 - atom()
        elif t == "(":
            v = orx()
            if k >= len(toks) or toks[k] != ")":
                raise ValueError(f"unbalanced parentheses in '{expr}'")
            k += 1
        elif t in ("1", "1'b1"):
            v = 1
        elif t in ("0", "1'b0"):
            v = 0
        elif t and re.fullmatch(r"[A-Za-z_]\w*", t):
            if t not in env:
                raise ValueError(f"'{t}' in '{expr}' is not a pin")
            v = int(env[t])
        else:
            raise ValueError(f"unexpected '{t}' in '{expr}'")
        while k < len(toks) and toks[k] == "'":
            v, k = 1 - v, k + 1
        return v

    def andx():
        nonlocal k
        v = atom()
        while k < len(toks) and toks[k] in ("&", "*"):
            k += 1
            v &= atom()
        return v

    def xorx():
        nonlocal k
        v = andx()
        while k < len(toks) and toks[k] == "^":
            k += 1
            v ^= andx()
        return v

    def orx():
        nonlocal k
        v = xorx()
        while k < len(toks) and toks[k] in ("|", "+"):
            k += 1
            v |= xorx()
        return v

    v = orx()
    if k != len(toks):
        raise ValueError(f"cannot read the expression '{expr}'")
    return v


def verilog_model(path, name):
    """{'inputs', 'outputs', 'assign': {out: expr}} or, for a latch (an always block
    ``if (EN == 1'bL) Q = D;``), {'inputs', 'outputs', 'latch': {enable, level, data, output}}."""
    p = Path(path)
    if not p.is_file():
        raise ValueError(f"{name}: no Verilog model {p}")
    text = re.sub(r"//[^\n]*", "", p.read_text())
    m = re.search(rf"module\s+{re.escape(name)}\s*\(([^)]*)\)\s*;(.*?)endmodule", text, re.S)
    if not m:
        raise ValueError(f"{p}: no module {name}")
    body = m.group(2)
    ins = [x for d in re.findall(r"\binput\s+([^;]+);", body) for x in re.split(r"\s*,\s*", d.strip())]
    outs = [x for d in re.findall(r"\boutput\s+([^;]+);", body) for x in re.split(r"\s*,\s*", d.strip())]
    model = {"inputs": ins, "outputs": outs}
    lat = re.search(r"always\s*@\([^)]*\)\s*if\s*\(\s*(\w+)\s*==\s*1'b([01])\s*\)\s*(\w+)\s*=\s*(\w+)\s*;", body)
    if lat:
        model["latch"] = {"enable": lat.group(1), "level": int(lat.group(2)), "output": lat.group(3),
                          "data": lat.group(4)}
    else:
        model["assign"] = {a: e.strip() for a, e in re.findall(r"\bassign\s+(\w+)\s*=\s*([^;]+);", body)}
        missing = [o for o in outs if o not in model["assign"]]
        if missing:
            raise ValueError(f"{p}: outputs {missing} have no assign and no latch block")
    return model


# ----------------------------------------------------------------------------- library cells
@dataclass
class Arc:
    related: str
    pin: str
    sense: str
    ttype: str
    tables: dict            # entry -> (index_1, index_2, rows)

    def value(self, entry, slew, load):
        """The table value at the index values (slew, load); None when the table lacks them."""
        if entry not in self.tables:
            return None
        i1, i2, rows = self.tables[entry]
        try:
            return rows[_index(i1, slew)][_index(i2, load)]
        except ValueError:
            return None


def _index(idx, x):
    for k, v in enumerate(idx):
        if abs(v - x) <= 1e-9 * max(1.0, abs(x)):
            return k
    raise ValueError(x)


@dataclass
class LibCell:
    name: str
    group: object
    physical: bool = False
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    arcs: list = field(default_factory=list)
    power: dict = field(default_factory=dict)          # (related, pin) -> {entry: table}
    leakage: list = field(default_factory=list)        # [(when, nW)]
    constraints: dict = field(default_factory=dict)    # (timing_type, 'rise'|'fall') -> table
    mpw: tuple = None                                  # (index, values) of the enable's min_pulse_width
    model: dict = None
    deck_cell: object = None
    library: object = None                             # the parsed library the cell belongs to

    @property
    def latch(self):
        return self.model.get("latch") if self.model else None

    def pin(self, name):
        return self.group.one("pin", name)

    def attach(self, netlist, model):
        self.model = model
        self.deck_cell = E.Cell(self.name, netlist, self.inputs, self.outputs)

    # -------------------------------------------------------------- what to simulate
    def leak_states(self):
        """Every input state (combinational) or every reachable {data, enable, output} state (latch)."""
        if self.latch:
            L = self.latch
            out = []
            for en in (1, 0):
                for q in (0, 1):
                    for d in (0, 1):
                        if en == L["level"] and d != q:
                            continue
                        out.append({L["data"]: d, L["enable"]: en, L["output"]: q})
            return out
        ins = self.model["inputs"]
        return [dict(zip(ins, bits)) for bits in itertools.product((0, 1), repeat=len(ins))]

    def side(self, arc):
        """Values of the other inputs that let `arc.related` set `arc.pin` (first such state);
        for a latch's data arc: the enable on."""
        if self.latch:
            return {self.latch["enable"]: self.latch["level"]} if arc.related == self.latch["data"] else {}
        ins = [i for i in self.model["inputs"] if i != arc.related]
        for bits in itertools.product((0, 1), repeat=len(ins)):
            env = dict(zip(ins, bits))
            f = self.model["assign"][arc.pin]
            if evaluate(f, {**env, arc.related: 0}) != evaluate(f, {**env, arc.related: 1}):
                return env
        raise ValueError(f"{self.name}: {arc.pin} does not depend on {arc.related} in the Verilog model")

    def arc_kind(self, arc):
        """'edges' (the output follows the related input) or 'gate_edges' (a latch's enable)."""
        return "gate_edges" if self.latch and arc.related == self.latch["enable"] else "edges"


def _table_of(g):
    return libparse.table(g)


def cells_of(lib):
    """{name: LibCell} of a parsed library."""
    out = {}
    for g in lib.all("cell"):
        lc = LibCell(g.args[0], g, physical=g.get("is_physical_only") == "true")
        for p in g.all("pin"):
            d = p.get("direction")
            (lc.inputs if d == "input" else lc.outputs if d == "output" else []).append(p.args[0])
            for t in p.all("timing"):
                tt = t.get("timing_type", "combinational")
                rel = t.get("related_pin")
                if tt in ("setup_falling", "hold_falling", "setup_rising", "hold_rising"):
                    for e in ("rise", "fall"):
                        c = t.one(f"{e}_constraint")
                        if c:
                            lc.constraints[(tt, e)] = _table_of(c)
                elif tt == "min_pulse_width":
                    c = t.one("rise_constraint")
                    if c:
                        i1, _, vals = _table_of(c)
                        lc.mpw = (i1, vals)
                else:
                    tabs = {k: _table_of(t.one(k)) for k in TABLES if t.one(k)}
                    lc.arcs.append(Arc(rel, p.args[0], t.get("timing_sense"), tt, tabs))
            for ip in p.all("internal_power"):
                lc.power[(ip.get("related_pin"), p.args[0])] = {k: _table_of(ip.one(k)) for k in
                                                               ("rise_power", "fall_power") if ip.one(k)}
        for lp in g.all("leakage_power"):
            lc.leakage.append((lp.get("when", "1"), float(lp.get("value"))))
        out[lc.name] = lc
    return out
