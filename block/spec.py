"""The blocks' timing spec (block/spec.toml): read it, write a block's SDC from it, and check
against it what the flow and the sign-off STA really used.

- ``load()``: the spec, every key checked (one-line SpecError naming the key and what is allowed).
- ``write_sdc(spec, top)``: the block's SDC (clocks, uncertainty, derates, IO delays, input
  transition, load, max transition/capacitance/fanout).
- ``sdc_problems(text, spec, top, ports)``: every difference between an SDC (ours, or the one
  OpenSTA's write_sdc leaves at the end of the flow, 6_final.sdc) and the spec; its own reader,
  which knows nothing of write_sdc.
- ``script_problems(tcl, spec, corner, ...)``: the Liberty, SPEF and SDC an STA script reads
  against the corner's pair.
- ``rc_ratio`` / ``rc_problems``: a corner's SPEF against the typical one, total R and C, against
  the RC corner's factors.
"""
import math
import re
import tomllib
from pathlib import Path

SPEC = Path(__file__).resolve().parent / "spec.toml"
BLOCK_KEYS = {"setup_uncertainty_ns", "hold_uncertainty_ns", "cell_derate_early", "cell_derate_late",
              "net_derate_early", "net_derate_late", "input_transition_ns", "output_load_pf",
              "max_transition_ns", "max_capacitance_pf", "max_fanout", "clock_skew_max_ns"}
RC_KEYS = {"source", "cap_corner", "c_factor", "temp_c", "r_factor"}
CHECKS = ("setup", "hold")
DIGITS = 4                 # OpenSTA writes SDC values with 4 decimals: values agree at that digit
RC_TOL = 1e-3              # a corner SPEF's total R and C over the typ one: within 0.1 % of the factor


class SpecError(ValueError):
    pass


def _num(d, k, where, positive=True):
    v = d.get(k)
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or (positive and v <= 0):
        raise SpecError(f"{where}.{k} must be a {'positive ' if positive else ''}number (got {v!r})")
    return float(v)


def load(path=SPEC):
    """The spec, checked: rc sets, corners (Liberty name, rc set, checks), blocks (the block keys,
    clocks with name/port/period/waveform, inputs and outputs with ports/clock/delay)."""
    try:
        spec = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise SpecError(f"block spec {path}: {e}") from None
    for k in ("rc", "corner", "block"):
        if not isinstance(spec.get(k), dict) or not spec[k]:
            raise SpecError(f"block spec {path}: no [{k}] tables")
    rc = spec["rc"]
    _num(rc, "r_tc1_per_k", "rc")
    _num(rc, "r_t0_c", "rc", positive=False)
    sets = {k: v for k, v in rc.items() if isinstance(v, dict)}
    for name, r in sets.items():
        if set(r) != RC_KEYS:
            raise SpecError(f"rc.{name} must have exactly the keys {sorted(RC_KEYS)} (got {sorted(r)})")
        if r["source"] not in ("flow", "adjust_rc"):
            raise SpecError(f"rc.{name}.source must be 'flow' or 'adjust_rc' (got {r['source']!r})")
        for k in ("c_factor", "r_factor"):
            _num(r, k, f"rc.{name}")
        _num(r, "temp_c", f"rc.{name}", positive=False)
    for name, c in spec["corner"].items():
        if set(c) != {"liberty", "rc", "checks"}:
            raise SpecError(f"corner.{name} must have exactly the keys liberty, rc, checks (got {sorted(c)})")
        if c["rc"] not in sets:
            raise SpecError(f"corner.{name}.rc must be one of {sorted(sets)} (got {c['rc']!r})")
        if not re.fullmatch(r"(typ|slow|fast)_\dp\d\dV_m?\d+C", str(c["liberty"])):
            raise SpecError(f"corner.{name}.liberty must be a kit corner name like typ_1p20V_25C (got {c['liberty']!r})")
        if not c["checks"] or any(k not in CHECKS for k in c["checks"]):
            raise SpecError(f"corner.{name}.checks must be a non-empty list of {list(CHECKS)} (got {c['checks']!r})")
    for top, b in spec["block"].items():
        scalars = {k for k, v in b.items() if not isinstance(v, list)}
        if scalars != BLOCK_KEYS:
            raise SpecError(f"block.{top} must have exactly the keys {sorted(BLOCK_KEYS)}"
                            f" (missing {sorted(BLOCK_KEYS - scalars)}, unknown {sorted(scalars - BLOCK_KEYS)})")
        for k in BLOCK_KEYS:
            if round(_num(b, k, f"block.{top}"), DIGITS) != b[k]:
                raise SpecError(f"block.{top}.{k} has more than the {DIGITS} decimals an SDC carries (got {b[k]})")
        for c in b.get("clock", []):
            if set(c) != {"name", "port", "period_ns", "waveform_ns"}:
                raise SpecError(f"block.{top}.clock must have name, port, period_ns, waveform_ns (got {sorted(c)})")
            p = _num(c, "period_ns", f"block.{top}.clock.{c['name']}")
            w = c["waveform_ns"]
            if len(w) != 2 or not 0 <= w[0] < w[1] <= p:
                raise SpecError(f"block.{top}.clock.{c['name']}.waveform_ns must be [rise, fall] within"
                                f" 0..{p:g} ns, rise first (got {w})")
        if not b.get("clock"):
            raise SpecError(f"block.{top} has no clock")
        names = {c["name"] for c in b["clock"]}
        for kind in ("input", "output"):
            for io in b.get(kind, []):
                if set(io) != {"ports", "clock", "delay_ns"} or io["clock"] not in names:
                    raise SpecError(f"block.{top}.{kind} must have ports, clock (one of {sorted(names)}) and"
                                    f" delay_ns (got {io})")
                _num(io, "delay_ns", f"block.{top}.{kind}", positive=False)
    return spec


def rc_sets(spec):
    return {k: v for k, v in spec["rc"].items() if isinstance(v, dict)}


def rc_of(spec, corner):
    """(name, rc set) timed with this corner."""
    name = spec["corner"][corner]["rc"]
    return name, rc_sets(spec)[name]


def _g(v):
    return f"{v:.{DIGITS}f}".rstrip("0").rstrip(".") if v != int(v) else f"{v:.1f}"


def _ports(patterns):
    return "[get_ports {" + " ".join(patterns) + "}]"


def write_sdc(spec, top):
    """The block's SDC, every value from block.<top> of the spec."""
    b = spec["block"][top]
    out = [f"# {top}: written by block/spec.py from block/spec.toml [block.{top}]; edit the spec, not this file"]
    for c in b["clock"]:
        out.append(f"create_clock -name {c['name']} -period {_g(c['period_ns'])} -waveform "
                   f"{{{_g(c['waveform_ns'][0])} {_g(c['waveform_ns'][1])}}} [get_ports {c['port']}]")
    out.append(f"set_clock_uncertainty -setup {_g(b['setup_uncertainty_ns'])} [all_clocks]")
    out.append(f"set_clock_uncertainty -hold {_g(b['hold_uncertainty_ns'])} [all_clocks]")
    for kind in ("cell", "net"):
        for when in ("early", "late"):
            out.append(f"set_timing_derate -{when} -{kind}_delay {_g(b[f'{kind}_derate_{when}'])}")
    for kind in ("input", "output"):
        for io in b.get(kind, []):
            out.append(f"set_{kind}_delay {_g(io['delay_ns'])} -clock {io['clock']} {_ports(io['ports'])}")
    out.append(f"set_input_transition {_g(b['input_transition_ns'])} [all_inputs]")
    out.append(f"set_load {_g(b['output_load_pf'])} [all_outputs]")
    out.append(f"set_max_transition {_g(b['max_transition_ns'])} [current_design]")
    out.append(f"set_max_capacitance {_g(b['max_capacitance_pf'])} [current_design]")
    out.append(f"set_max_fanout {b['max_fanout']:g} [current_design]")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------ reading an SDC

def verilog_ports(text, top):
    """{port bit: 'input'|'output'} of an ANSI-style module header (the blocks' RTL)."""
    m = re.search(rf"\bmodule\s+{re.escape(top)}\s*\((.*?)\)\s*;", text, re.S)
    if not m:
        raise SpecError(f"no module {top} in the Verilog")
    body = re.sub(r"//[^\n]*", "", m.group(1))
    ports, direction, rng = {}, None, None
    for item in body.split(","):
        t = item.split()
        if not t:
            continue
        if t[0] in ("input", "output"):
            direction, t = t[0], t[1:]
            rng = None
            if t and t[0] == "wire":
                t = t[1:]
            if t and t[0].startswith("["):
                r = re.fullmatch(r"\[(\d+):(\d+)\]", t[0])
                rng, t = (int(r.group(1)), int(r.group(2))), t[1:]
        for name in t:
            if rng:
                for i in range(min(rng), max(rng) + 1):
                    ports[f"{name}[{i}]"] = direction
            else:
                ports[name] = direction
    return ports


def _words(text):
    """Tcl words of one command: a {braced} word keeps its text, a [bracketed] word becomes a list of
    its own words, a bare word may hold brackets only as an index (a[0])."""
    words, i, n = [], 0, len(text)
    while i < n:
        if text[i].isspace():
            i += 1
            continue
        if text[i] in "{[":
            close = "}" if text[i] == "{" else "]"
            depth, j = 0, i
            while j < n:
                if text[j] in "{[":
                    depth += 1
                elif text[j] in "}]":
                    depth -= 1
                    if depth == 0:
                        break
                j += 1
            if j >= n or text[j] != close:
                raise SpecError(f"SDC: unbalanced {text[i]} in '{text[:80]}'")
            inner = text[i + 1:j]
            words.append(inner if close == "}" else _words(inner))
            i = j + 1
        else:
            j = i
            while j < n and not text[j].isspace():
                j += 1
            words.append(text[i:j])
            i = j
    return words


def _commands(text):
    """The SDC as a list of word lists, comments dropped, continuation lines joined."""
    text = re.sub(r"\\\n", " ", text)
    return [_words(line) for line in (ln.strip() for ln in text.splitlines()) if line and not line.startswith("#")]


def _f(v, words):
    try:
        return float(v[0] if isinstance(v, list) else v)
    except (ValueError, TypeError, IndexError):
        raise SpecError(f"SDC: not a number ({v!r}) in '{_text(words)[:80]}'") from None


def _text(words):
    return " ".join(f"[{_text(w)}]" if isinstance(w, list) else w for w in words)


def match_ports(pattern, ports):
    """The ports a get_ports pattern names (* is any text; brackets are the bit index)."""
    rx = re.compile(re.escape(pattern).replace(r"\*", ".*"))
    return [q for q in ports if rx.fullmatch(q)]


def _objects(cmd, ports):
    """(kind, names) of an object command (a bracketed word): get_ports, get_clocks, all_inputs,
    all_outputs, all_clocks, current_design; port patterns expanded over the block's ports."""
    name, args = cmd[0], [a for w in cmd[1:] for a in (w.split() if isinstance(w, str) else [])]
    if name == "get_ports":
        return "ports", [q for a in args for q in (match_ports(a, ports) or [a])]
    if name == "get_clocks":
        return "clocks", args
    if name in ("all_inputs", "all_outputs"):
        return "ports", [q for q, d in ports.items() if d == name[4:-1]]
    if name in ("all_clocks", "current_design"):
        return name, []
    raise SpecError(f"SDC: unknown object command {name}")


def read_sdc(text, ports):
    """What an SDC sets, in the spec's terms: clocks {name: (port, period, rise, fall)},
    uncertainty {(setup|hold, clock or '*'): v}, derate {(cell|net, early|late): v}, io {(port,
    input|output): (clock, delay)}, transition {port: v}, load {port: v}, limits {name: v},
    propagated [clocks]; unknown commands listed under 'other'."""
    r = {"clocks": {}, "uncertainty": {}, "derate": {}, "io": {}, "transition": {}, "load": {}, "limits": {},
         "propagated": [], "units": {}, "other": []}
    valued = {"name", "period", "clock", "waveform", "time", "capacitance", "resistance", "voltage", "current",
              "power", "distance"}
    for w in _commands(text):
        cmd, opts, pos, i, objs = w[0], {}, [], 1, None
        while i < len(w):
            a = w[i]
            if isinstance(a, list):
                objs = _objects(a, ports)
            elif a.startswith("-") and not re.fullmatch(r"-?\d+(\.\d*)?(e-?\d+)?", a):
                if a[1:] in valued and i + 1 < len(w):
                    v = w[i + 1]
                    opts[a[1:]] = _objects(v, ports)[1] if isinstance(v, list) else v.split() if " " in v else v
                    i += 1
                else:
                    opts[a[1:]] = True
            else:
                pos.append(a)
            i += 1
        names = objs[1] if objs else []
        if cmd == "create_clock":
            wf = [_f(v, w) for v in opts.get("waveform", [])]
            port = names[0] if names else None
            if not isinstance(opts.get("name"), (str, list)) or not opts["name"]:
                raise SpecError(f"SDC: create_clock without -name in '{_text(w)[:80]}'")
            r["clocks"][opts["name"] if isinstance(opts.get("name"), str) else opts["name"][0]] = (
                port, _f(opts.get("period"), w), *(wf or [0.0, _f(opts.get("period"), w) / 2]))
        elif cmd == "set_clock_uncertainty":
            kinds = [k for k in CHECKS if k in opts] or list(CHECKS)
            # the clocks: [get_clocks ..], bare names after the value (write_sdc's form), or [all_clocks]
            clocks = names if objs and objs[0] == "clocks" else pos[1:] or ["*"]
            for k in kinds:
                for c in clocks:
                    r["uncertainty"][(k, c)] = _f(pos, w)
        elif cmd == "set_timing_derate":
            whens = [k for k in ("early", "late") if k in opts] or ["early", "late"]
            kinds = [k for k in ("cell", "net") if f"{k}_delay" in opts] or ["cell", "net"]
            if any(k in opts for k in ("rise", "fall", "clock", "data", "cell_check")) or objs:
                r["other"].append(_text(w))
                continue
            for k in kinds:
                for when in whens:
                    r["derate"][(k, when)] = _f(pos, w)
        elif cmd in ("set_input_delay", "set_output_delay"):
            clk = opts.get("clock")
            clk = clk[0] if isinstance(clk, list) else clk
            if any(k in opts for k in ("min", "max", "rise", "fall", "clock_fall")):
                r["other"].append(_text(w))
                continue
            for p in names:
                r["io"][(p, cmd[4:-6])] = (clk, _f(pos, w))
        elif cmd == "set_input_transition":
            for p in names:
                r["transition"][p] = _f(pos, w)
        elif cmd == "set_load":
            for p in names:
                r["load"][p] = _f(pos, w)
        elif cmd in ("set_max_transition", "set_max_capacitance", "set_max_fanout"):
            if objs and objs[0] != "current_design":
                r["other"].append(_text(w))
                continue
            r["limits"][cmd[8:]] = _f(pos, w)
        elif cmd == "set_propagated_clock":
            r["propagated"] += names
        elif cmd == "set_units":
            r["units"].update({k: v for k, v in opts.items() if isinstance(v, str)})
        elif cmd in ("current_design",):
            pass
        else:
            r["other"].append(_text(w))
    return r


def _eq(a, b):
    return round(a, DIGITS) == round(b, DIGITS)


def sdc_problems(text, spec, top, ports):
    """Every difference between the SDC text and block.<top> of the spec, one line each; [] when
    they agree to the 4th decimal (the digit OpenSTA writes). ports: verilog_ports of the block."""
    b = spec["block"][top]
    s = read_sdc(text, ports)
    p = []
    for k, want in (("time", "ns"), ("capacitance", "pF")):
        got = s["units"].get(k)
        if got is not None and got.lower() not in (want.lower(), "1" + want.lower()):
            p.append(f"SDC units {k} {got}, the spec is in {want}")
    want_clocks = {c["name"]: (c["port"], c["period_ns"], *c["waveform_ns"]) for c in b["clock"]}
    for n, w in want_clocks.items():
        g = s["clocks"].get(n)
        if g is None:
            p.append(f"clock {n}: not in the SDC")
        elif g[0] != w[0] or not all(_eq(x, y) for x, y in zip(g[1:], w[1:])):
            p.append(f"clock {n}: port {g[0]} period {g[1]:g} waveform {g[2]:g} {g[3]:g} ns;"
                     f" spec port {w[0]} period {w[1]:g} waveform {w[2]:g} {w[3]:g} ns")
    p += [f"clock {n}: in the SDC, not in the spec" for n in s["clocks"] if n not in want_clocks]
    for k in CHECKS:
        want = b[f"{k}_uncertainty_ns"]
        for c in want_clocks:
            got = s["uncertainty"].get((k, c), s["uncertainty"].get((k, "*")))
            if got is None or not _eq(got, want):
                p.append(f"{k} uncertainty of {c}: {got} ns, spec {want:g} ns")
    for kind in ("cell", "net"):
        for when in ("early", "late"):
            want, got = b[f"{kind}_derate_{when}"], s["derate"].get((kind, when))
            if got is None or not _eq(got, want):
                p.append(f"{when} {kind} derate {got}, spec {want:g}")
    want_io = {}
    for kind in ("input", "output"):
        for io in b.get(kind, []):
            for pat in io["ports"]:
                hit = match_ports(pat, ports)
                if not hit:
                    p.append(f"{kind} ports {pat}: no such port of {top}")
                for q in hit:
                    want_io[(q, kind)] = (io["clock"], io["delay_ns"])
    for key, (clk, d) in sorted(want_io.items()):
        got = s["io"].get(key)
        if got is None or got[0] != clk or not _eq(got[1], d):
            p.append(f"{key[1]} delay of {key[0]}: {got[1] if got else None} ns on {got[0] if got else None},"
                     f" spec {d:g} ns on {clk}")
    p += [f"{k[1]} delay of {k[0]}: in the SDC, not in the spec" for k in sorted(s["io"]) if k not in want_io]
    for what, key, direction in (("input transition", "input_transition_ns", "input"), ("load", "output_load_pf", "output")):
        table = s["transition" if direction == "input" else "load"]
        for q in sorted(q for q, d in ports.items() if d == direction):
            if q not in table or not _eq(table[q], b[key]):
                p.append(f"{what} of {q}: {table.get(q)}, spec {b[key]:g}")
    for lim, key in (("transition", "max_transition_ns"), ("capacitance", "max_capacitance_pf"), ("fanout", "max_fanout")):
        got = s["limits"].get(lim)
        if got is None or not _eq(got, b[key]):
            p.append(f"max {lim} {got}, spec {b[key]:g}")
    p += [f"SDC command outside the spec: {o}" for o in s["other"]]
    return p


# ------------------------------------------------------------------ STA scripts and RC corners

def script_problems(tcl, spec, corner, liberties, spef, sdc):
    """The Liberty files, SPEF and SDC an STA script reads, against the corner's pair: every
    read_liberty names the corner's Liberty (liberties: the files wanted, in order), read_spef the
    corner's RC set's file, read_sdc the spec's SDC."""
    p = []
    got = re.findall(r"^\s*read_liberty\s+(\S+)", tcl, re.M)
    if [Path(g).name for g in got] != [Path(w).name for w in liberties]:
        p.append(f"{corner}: reads Liberty {[Path(g).name for g in got]}, spec {[Path(w).name for w in liberties]}")
    got = re.findall(r"^\s*read_spef\s+(\S+)", tcl, re.M)
    if got != [str(spef)]:
        p.append(f"{corner}: reads SPEF {got}, its RC set {spec['corner'][corner]['rc']} is {spef}")
    got = re.findall(r"^\s*read_sdc\s+(\S+)", tcl, re.M)
    if got != [str(sdc)]:
        p.append(f"{corner}: reads SDC {got}, the spec's is {sdc}")
    return p


def spef_totals(text):
    """(total capacitance in F, total resistance in ohm, nets, resistors) of a SPEF: the sum of
    every *D_NET total and of every *RES value, in the file's units."""
    unit = {"F": 1, "PF": 1e-12, "FF": 1e-15, "OHM": 1, "KOHM": 1e3}
    cu = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    ru = re.search(r"^\*R_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    if not cu or not ru:
        raise SpecError("SPEF without *C_UNIT or *R_UNIT")
    for m in (cu, ru):
        if m.group(2).upper() not in unit:
            raise SpecError(f"SPEF unit '{m.group(0)}' (allowed: {', '.join(unit)})")
    cs = _f(cu.group(1), [cu.group(0)])
    rs = _f(ru.group(1), [ru.group(0)])
    c = r = 0.0
    nets = res = 0
    section = None
    for k, line in enumerate(text.splitlines(), 1):
        try:
            if line.startswith("*D_NET"):
                c += float(line.split()[2])
                nets += 1
                section = None
            elif line.startswith("*RES"):
                section = "res"
            elif line.startswith("*"):
                section = None
            elif section == "res" and line.strip():
                r += float(line.split()[3])
                res += 1
        except (ValueError, IndexError):
            raise SpecError(f"SPEF line {k}: no number where one belongs in '{line[:60]}'") from None
    return c * cs, r * rs, nets, res


def rc_ratio(typ_text, corner_text):
    """(R ratio, C ratio) of a corner's SPEF over the typ one; SpecError when the two do not hold the
    same nets and resistors (another block, or another extraction)."""
    ct, rt, nt, kt = spef_totals(typ_text)
    cc, rc, nc, kc = spef_totals(corner_text)
    if (nt, kt) != (nc, kc) or not ct or not rt:
        raise SpecError(f"SPEFs differ in extent: {nt} nets, {kt} resistors (typ) vs {nc}, {kc}")
    return rc / rt, cc / ct


def rc_problems(spec, corner, ratio):
    """The corner's SPEF (ratio: rc_ratio over the typ SPEF) against its RC set's factors, each
    within RC_TOL."""
    name, rc = rc_of(spec, corner)
    p = []
    for what, got, want in (("R", ratio[0], rc["r_factor"]), ("C", ratio[1], rc["c_factor"])):
        if not abs(got / want - 1) <= RC_TOL:
            p.append(f"{corner}: SPEF {what} is {got:.5f} x typ, its RC set {name} asks {want:g} x")
    return p
