"""Deliberate test bugs for the independent Liberty check: damaged copies of a library's text that
``ogris.verify.libcheck`` must reject, each with a miss the library itself has not
(tests/test_15_libcheck.py ``test_every_planted_fault_fails_the_check``).

Each fault is a function of the library text; ``FAULTS`` names them. A fault that changes nothing
(the entry is absent from the library) raises, so a fault can never pass by being empty.

    .venv/bin/python tests/faults/libfaults.py [-j N] [--report reports/libcheck-faults.md]

checks every fault on every cell of the three committed libraries and writes the fault table
(exit status 1 when a fault goes uncaught or cannot be planted).
"""
import re
import sys
import tempfile
from pathlib import Path

from ogris.command import Parser, add_jobs, cores
from ogris.provenance import run_line
from ogris.verify import libcheck

ROOT = Path(__file__).resolve().parents[2]
LIBS = ("ogris_typ_1p20V_25C.lib", "ogris_slow_1p08V_125C.lib", "ogris_fast_1p32V_m40C.lib")

SCALED = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
          "leakage_power", "cell_leakage_power", "capacitance", "rise_capacitance", "fall_capacitance",
          "max_capacitance", "setup_falling", "hold_falling", "min_pulse_width", "ogris_qcrit_fc")


def _num(x):
    return f"{x:.4g}"


def _scale_values(block, k):
    return re.sub(r'values \(([^;]*)\) ;', lambda m: "values (" + re.sub(
        r"-?\d[\d.]*(?:e[-+]?\d+)?", lambda n: _num(float(n.group(0)) * k), m.group(1)) + ") ;", block)


def _groups(text, head):
    """(start, end) of every group whose header line matches `head` (a regex), braces balanced."""
    out = []
    for m in re.finditer(head, text, re.M):
        i = text.index("{", m.start())
        depth = 0
        for j in range(i, len(text)):
            depth += {"{": 1, "}": -1}.get(text[j], 0)
            if depth == 0:
                out.append((m.start(), j + 1))
                break
    return out


def _edit_groups(text, head, fn):
    parts, last = [], 0
    for a, b in _groups(text, head):
        parts += [text[last:a], fn(text[a:b])]
        last = b
    return "".join(parts + [text[last:]])


def _timing_of(kind):
    return rf"^\s*timing \(\) \{{\s*related_pin : \"\w+\" ;\s*timing_type : {kind} ;"


def scale(entry, k):
    def f(text):
        if entry in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
            return _edit_groups(text, rf"^\s*{entry} \(\w+\) \{{", lambda b: _scale_values(b, k))
        if entry in ("setup_falling", "hold_falling", "min_pulse_width"):
            return _edit_groups(text, _timing_of(entry), lambda b: _scale_values(b, k))
        if entry == "leakage_power":
            return _edit_groups(text, r"^\s*leakage_power \(\) \{",
                                lambda b: re.sub(r"value : (\S+) ;", lambda m: f"value : {_num(float(m.group(1)) * k)} ;", b))
        return re.sub(rf"^(\s*){entry} : (\S+) ;", lambda m: f"{m.group(1)}{entry} : {_num(float(m.group(2)) * k)} ;",
                      text, flags=re.M)
    return f


def swap_words(a, b):
    def f(text):
        tmp = "\0swap\0"
        return text.replace(a, tmp).replace(b, a).replace(tmp, b)
    return f


def setup_from_hold(text):
    """Every setup_falling group takes the tables of the hold_falling group of the same pin."""
    def pin(block):
        hold = _groups(block, _timing_of("hold_falling"))
        setup = _groups(block, _timing_of("setup_falling"))
        if not hold or not setup:
            return block
        (ha, hb), (sa, sb) = hold[0], setup[0]
        new = block[ha:hb].replace("hold_falling", "setup_falling")
        return block[:sa] + new + block[sb:]
    return _edit_groups(text, r"^\s*pin \(\w+\) \{", pin)


def mpw_smallest(text):
    """min_pulse_width: every value of its table replaced by the table's smallest."""
    def f(block):
        m = re.search(r'values \("([^"]+)"\)', block)
        lo = min(float(v) for v in m.group(1).split(","))
        return block[:m.start(1)] + ", ".join(_num(lo) for _ in m.group(1).split(",")) + block[m.end(1):]
    return _edit_groups(text, _timing_of("min_pulse_width"), f)


def max_cap_first_index(text):
    """max_capacitance of every output pin set to its tables' first load index."""
    def pin(block):
        m = re.search(r'index_2 \("([^",]+)', block)
        if not m or "max_capacitance" not in block:
            return block
        return re.sub(r"max_capacitance : \S+ ;", f"max_capacitance : {m.group(1).strip()} ;", block)
    return _edit_groups(text, r"^\s*pin \(\w+\) \{", pin)


FAULTS = {
    "cell_rise and cell_fall swapped": swap_words("cell_rise (", "cell_fall ("),
    "rise_transition and fall_transition swapped": swap_words("rise_transition (", "fall_transition ("),
    "positive_unate and negative_unate exchanged": swap_words("positive_unate", "negative_unate"),
    "setup_falling given the values of hold_falling": setup_from_hold,
    "min_pulse_width replaced by its table's smallest value": mpw_smallest,
    "max_capacitance set to the first load index": max_cap_first_index,
}
for _e in SCALED:
    FAULTS[f"{_e} x 2"] = scale(_e, 2.0)
    FAULTS[f"{_e} x 0.5"] = scale(_e, 0.5)


def plant(text, name):
    """The library text with fault `name`; ValueError when it would change nothing."""
    if name not in FAULTS:
        raise ValueError(f"unknown fault '{name}'; faults: {', '.join(FAULTS)}")
    out = FAULTS[name](text)
    if out == text:
        raise ValueError(f"fault '{name}' changes nothing in this library")
    return out


def _key(p):
    return (p.cell, p.pin, p.arc, p.entry, p.where)


def run_faults(lib_path, cells=None, jobs=1, netlists=None, faults=None, workdir=None):
    """The planted-fault table of a library: [(fault, caught?, {entries that caught it},
    {cells}, error)], each fault's copy checked like the library itself (the simulations are the
    library's, cached: a fault changes table values, never the experiments). A fault is caught
    when its copy has a miss the clean library does not have."""
    text = Path(lib_path).read_text()
    clean, _, _ = libcheck.check(lib_path, cells, jobs, netlists)
    base = {_key(p) for p in clean if not p.ok}
    rows = []
    with tempfile.TemporaryDirectory(dir=workdir) as tmp:
        for name in faults or FAULTS:
            try:
                bad = plant(text, name)
            except ValueError as e:
                rows.append((name, False, set(), set(), str(e)))
                continue
            f = Path(tmp) / Path(lib_path).name
            f.write_text(bad)
            pts, _, _ = libcheck.check(f, cells, jobs, netlists)
            new = [p for p in pts if not p.ok and _key(p) not in base]
            rows.append((name, bool(new), {p.entry for p in new}, {p.cell for p in new}, ""))
    return clean, rows


def table(faults):
    """The Markdown fault table of {library: (rows of run_faults, {cells checked})}."""
    libs = list(faults)
    out = ["| fault | " + " | ".join(f"{n.split('_')[1]}: caught by (cells)" for n in libs) + " |",
           "|---|" + "---|" * len(libs)]
    for k, fname in enumerate(r[0] for r in faults[libs[0]][0]):
        cols = []
        for n in libs:
            _, caught, entries, where, err = faults[n][0][k]
            cols.append(f"{'yes' if caught else '**NO**'}: {', '.join(sorted(entries)) or err} ({len(where)})")
        out.append(f"| {fname} | " + " | ".join(cols) + " |")
    for n in libs:
        rows, cells = faults[n]
        for fname, caught, entries, where, err in rows:
            if fname.endswith("swapped"):
                same = sorted(cells - where - {c for c in cells if "fill" in c or "tap" in c or "tie" in c})
                out.append(f"- {n}, {fname}: rise and fall within tolerance at every point checked in "
                           f"{len(same)} cells{': ' + ', '.join(same) if same else ''}.")
    return out


def main(argv=None):
    ap = Parser(description="the planted-fault table of the independent Liberty check")
    add_jobs(ap, default=cores())
    ap.add_argument("--report", default=None, help="write the Markdown report here")
    a = ap.parse_args(argv)
    line = run_line(f"python tests/faults/libfaults.py -j {a.jobs}" + (f" --report {a.report}" if a.report else ""),
                    [n[len("ogris_"):-len(".lib")] for n in LIBS], a.jobs)
    faults = {}
    for name in LIBS:
        points, rows = run_faults(ROOT / "lib" / "liberty" / name, None, a.jobs, ROOT / "build" / "pex")
        faults[name] = (rows, {p.cell for p in points})
        print(f"{name}: {sum(r[1] for r in rows)}/{len(rows)} faults caught", flush=True)
    text = "\n".join(["# Planted faults of the independent Liberty check", "", line, "",
                      "Each fault (a deliberate test bug of tests/faults/libfaults.py) applied to a copy of the "
                      "committed library, checked like the library itself (`ogris.verify.libcheck`, every cell); "
                      "caught = the copy has a miss the library has not.", "", *table(faults)]) + "\n"
    if a.report:
        Path(a.report).write_text(text)
        print(f"wrote {a.report}")
    else:
        print(text)
    return 0 if all(r[1] for rows, _ in faults.values() for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
