"""The goals the project has set itself (`goals.toml`), each measured from a committed report, and
the one list of those not yet met.

    ogris goals [--file goals.toml] [--not-met] [--strict]

A goal names its limit, the sense of the comparison (``<=``, ``<``, ``>=``, ``>``), the condition
it is measured at, where it was set (``origin``) and its ``source``: a report of the repository and
the place in it that holds the measured figure. Nothing in the goals file is a measured number:
the value is read from the report every time. A source is

- ``report``: the file (relative to the repository);
- ``section``: one heading (or a list) under which the table stands; optional;
- ``key``: the header of the table's first column, to tell tables apart; optional;
- ``value``: an expression over cells of the row, ``{header}`` (the first number of that column
  in this row), ``{header#k}`` (its k-th number), ``{header@row}`` (the row whose first cell is
  ``row``); repeated headers are ``header``, ``header.1``, ...; ``min``, ``max``, ``abs`` allowed;
- ``rows``: ``{header = "regex"}``, the rows the goal covers (full match, every one must match);
- ``reduce``: ``max``, ``min`` or ``maxabs`` over the rows (the worst is shown with its row);
- or ``count_not``: instead of a value, the number of rows whose ``value`` text does not start
  with this word (e.g. ``match``);
- or ``regex``: a pattern with one group over the whole report text (a figure stated in prose).

A cell that holds no number where one belongs ("not measured") is a miss, shown as its text. A
report, section, table, column or row that is not there is an error (one line, exit 2), never a
pass.
"""
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .command import one_line_errors

ROOT = Path(__file__).resolve().parent.parent
GOALS_FILE = ROOT / "goals.toml"
SENSES = ("<=", "<", ">=", ">")
FIELDS = {"name", "what", "limit", "unit", "sense", "condition", "origin", "source"}
SOURCE_FIELDS = {"report", "section", "key", "value", "rows", "reduce", "count_not", "regex"}
REDUCE = ("max", "min", "maxabs")
_NUM = re.compile(r"(?<![\w.])[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
_REF = re.compile(r"\{([^{}#@]+?)(?:#(\d+))?(?:@([^{}]+))?\}")


class GoalError(ValueError):
    pass


@dataclass(frozen=True)
class Goal:
    name: str
    what: str
    limit: float
    unit: str
    sense: str
    condition: str
    origin: str
    source: dict


@dataclass(frozen=True)
class Verdict:
    goal: Goal
    value: object          # float, or the text found where a number belongs
    where: str             # the row (or place) that gave the value
    met: bool

    def line(self):
        g, v = self.goal, self.value
        shown = f"{v:.4g}" if isinstance(v, float) else repr(v)
        return (f"{g.name}: {shown} {g.unit} ({self.where}); goal {g.sense} {g.limit:g} {g.unit}; "
                f"{g.condition}")


def finite(value):
    """A finite number (int or float, not a bool, not NaN or infinite)."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def number(value, what):
    """A value a gate decides on, as a float; ValueError naming ``what`` when it is missing (None)
    or not a finite number (a text, NaN, a bool): never a pass, a zero or a skip."""
    if not finite(value):
        raise ValueError(f"{what}: {'missing' if value is None else repr(value)}; a finite number is required")
    return float(value)


def judge(sense, value, limit):
    """THE decision of a goal: the measured value against the limit in the goal's sense. A value
    that is not a finite number never meets a goal."""
    if not finite(value):
        return False
    return {"<=": value <= limit, "<": value < limit, ">=": value >= limit, ">": value > limit}[sense]


# ----------------------------------------------------------------------------- the goals file
def load(path=GOALS_FILE):
    """[Goal] of a goals file; GoalError naming the goal and field on anything malformed."""
    p = Path(path)
    if not p.is_file():
        raise GoalError(f"{p}: no such goals file")
    try:
        data = tomllib.loads(p.read_text())
    except tomllib.TOMLDecodeError as e:
        raise GoalError(f"{p}: not TOML ({e})") from None
    if set(data) != {"goal"} or not isinstance(data["goal"], list) or not data["goal"]:
        raise GoalError(f"{p}: expected [[goal]] tables only, and at least one")
    out, names = [], set()
    for i, g in enumerate(data["goal"]):
        where = f"{p.name}: goal {g.get('name', f'#{i + 1}')}"
        extra, missing = set(g) - FIELDS, FIELDS - set(g)
        if extra:
            raise GoalError(f"{where}: unknown field(s) {', '.join(sorted(extra))} (allowed: "
                            f"{', '.join(sorted(FIELDS))}; a measured value is read from its source, never written here)")
        if missing:
            raise GoalError(f"{where}: missing field(s) {', '.join(sorted(missing))}")
        if g["name"] in names:
            raise GoalError(f"{where}: the name is used twice")
        names.add(g["name"])
        if g["sense"] not in SENSES:
            raise GoalError(f"{where}: sense '{g['sense']}' (allowed: {', '.join(SENSES)})")
        if isinstance(g["limit"], bool) or not isinstance(g["limit"], (int, float)):
            raise GoalError(f"{where}: limit must be a number")
        s = g["source"]
        if not isinstance(s, dict) or "report" not in s:
            raise GoalError(f"{where}: source must be a table with a report")
        if set(s) - SOURCE_FIELDS:
            raise GoalError(f"{where}: unknown source field(s) {', '.join(sorted(set(s) - SOURCE_FIELDS))}")
        kinds = [k for k in ("value", "count_not", "regex") if k in s]
        if kinds not in (["value"], ["regex"], ["value", "count_not"]):
            raise GoalError(f"{where}: the source needs a value (optionally with count_not) or a regex")
        if "value" in s and "count_not" not in s and s.get("reduce") not in REDUCE:
            raise GoalError(f"{where}: reduce must be one of {', '.join(REDUCE)}")
        out.append(Goal(g["name"], g["what"], float(g["limit"]), g["unit"], g["sense"], g["condition"],
                        g["origin"], s))
    return out


# ----------------------------------------------------------------------------- reports
def tables(text):
    """[(section headings above it, header, rows)] of every Markdown table in the text, read by the
    reports' one Markdown reader (``ogris.verify.reportparse.tables``); repeated headers get .1, .2
    (the first stays as it is)."""
    from .verify.reportparse import tables as markdown_tables
    out = []
    for heads, header, rows in markdown_tables(text):
        named, seen = [], {}
        for h in header:
            named.append(h if h not in seen else f"{h}.{seen[h]}")
            seen[h] = seen.get(h, 0) + 1
        out.append((tuple(heads.values()), named, rows))
    return out


def _plain(cell):
    """A table cell without Markdown marks (bold, code)."""
    return cell.replace("**", "").replace("`", "").strip()


def _numbers(cell):
    """The numbers of a table cell that states a figure: it starts with one (after any `name` and
    bold marks); a cell that starts with words ("not measured", "NA") holds none. Digits inside
    words (x1, um2, sz_x1_n4) are not numbers."""
    text = re.sub(r"`[^`]*`", " ", cell).replace("**", "").strip()
    if not _NUM.match(text):
        return []
    return [float(x) for x in _NUM.findall(text)]


def _cell(row, header, col):
    if col not in header:
        raise GoalError(f"no column '{col}'")
    k = header.index(col)
    return row[k] if k < len(row) else ""


def _row_value(expr, header, rows, row):
    """The expression's value in one row: a float, or the text of the first cell without the
    number it needs."""
    env, missing = {}, []

    def ref(m):
        col, k, at = m.group(1), int(m.group(2) or 0), m.group(3)
        r = row
        if at is not None:
            r = next((x for x in rows if x and _plain(x[0]) == at.strip()), None)
            if r is None:
                raise GoalError(f"no row '{at}'")
        text = _cell(r, header, col)
        nums = _numbers(text)
        if len(nums) <= k:
            missing.append(text)
            return "0"
        env[f"v{len(env)}"] = nums[k]
        return f"v{len(env) - 1}"

    code = _REF.sub(ref, expr)
    if missing:
        return missing[0]
    try:
        return float(eval(code, {"__builtins__": {}}, {"min": min, "max": max, "abs": abs, **env}))  # noqa: S307
    except ZeroDivisionError:
        return "division by zero"
    except Exception as e:
        raise GoalError(f"value '{expr}': {e}") from None


def reduce_rows(found, how):
    """(value, row label) a goal is judged on, of [(value, label)] over its rows: the largest
    (``max``), the smallest (``min``) or the largest magnitude, given as that magnitude (``maxabs``)."""
    key = {"max": lambda x: x[0], "min": lambda x: -x[0], "maxabs": lambda x: abs(x[0])}[how]
    v, lab = max(found, key=key)
    return (abs(v) if how == "maxabs" else v), lab


def measure(goal, root=ROOT):
    """(value, where) of a goal from its report."""
    s = goal.source
    path = Path(root) / s["report"]
    try:
        if not path.is_file():
            raise GoalError(f"no report {s['report']}")
        text = path.read_text()
        if "regex" in s:
            m = re.search(s["regex"], text)
            if not m:
                raise GoalError(f"'{s['regex']}' does not occur in the report")
            nums = _numbers(m.group(1))
            return (nums[0] if nums else m.group(1)), f"{s['report']}: {m.group(0).strip()}"
        sections = s.get("section")
        sections = [sections] if isinstance(sections, str) else (sections or [None])
        cols = [m.group(1) for m in _REF.finditer(s["value"])] + list(s.get("rows", {}))
        if not cols:
            raise GoalError(f"value '{s['value']}' names no column")
        found = []
        for sec in sections:
            cand = [(hs, h, rs) for hs, h, rs in tables(text)
                    if (sec is None or sec in hs) and all(c in h for c in cols)
                    and ("key" not in s or h[0] == s["key"])]
            if len(cand) != 1:
                raise GoalError(f"{len(cand)} tables {'under ' + repr(sec) + ' ' if sec else ''}"
                                f"with the columns {', '.join(repr(c) for c in cols)}; expected one")
            hs, header, rows = cand[0]
            sel = [r for r in rows if all(re.fullmatch(rx, _plain(_cell(r, header, c))) for c, rx in s.get("rows", {}).items())]
            if not sel:
                raise GoalError(f"no row {'under ' + repr(sec) + ' ' if sec else ''}matches {s.get('rows', {})}")
            for r in sel:
                label = _plain(r[header.index("cell")] if "cell" in header else r[0]) + (f" ({sec.lstrip('# ')})" if sec and len(sections) > 1 else "")
                if "count_not" in s:
                    found.append((_cell(r, header, _REF.search(s["value"]).group(1)), label))
                else:
                    found.append((_row_value(s["value"], header, rows, r), label))
        if "count_not" in s:
            bad = [lab for t, lab in found if not _plain(t).startswith(s["count_not"])]
            return float(len(bad)), (", ".join(bad) if bad else f"all {len(found)} rows '{s['count_not']}'")
        texts = [(v, lab) for v, lab in found if isinstance(v, str)]
        if texts:
            return texts[0]
        return reduce_rows(found, s["reduce"])
    except GoalError as e:
        raise GoalError(f"goal {goal.name}: {s['report']}: {e}") from None


def evaluate(goals, root=ROOT):
    out = []
    for g in goals:
        v, where = measure(g, root)
        out.append(Verdict(g, v, where, judge(g.sense, v, g.limit)))
    return out


def not_met(verdicts):
    return [v for v in verdicts if not v.met]


def report_lines(verdicts, only_not_met=False):
    miss = not_met(verdicts)
    lines = []
    if not only_not_met:
        lines.append(f"Goals ({len(verdicts)}, {len(verdicts) - len(miss)} met):")
        lines += [f"  {'met    ' if v.met else 'NOT MET'} {v.line()}" for v in verdicts]
        lines.append("")
    lines.append(f"NOT MET ({len(miss)} of {len(verdicts)} goals):" if miss else
                 f"NOT MET: none (all {len(verdicts)} goals met)")
    lines += [f"  - {v.line()} [origin: {v.goal.origin}]" for v in miss]
    return lines


# ----------------------------------------------------------------------------- command
def add_parser(sub):
    p = sub.add_parser("goals", help="every goal of goals.toml, met or NOT MET, with the measured value")
    p.add_argument("--file", default=str(GOALS_FILE), help="the goals file (default: goals.toml)")
    p.add_argument("--root", default=str(ROOT), help="where the reports are (default: the repository)")
    p.add_argument("--not-met", action="store_true", help="print only the list of goals not yet met")
    p.add_argument("--strict", action="store_true", help="exit 1 while any goal is not met (make release)")
    p.set_defaults(func=run)
    return p


@one_line_errors("goals")
def run(args):
    verdicts = evaluate(load(args.file), args.root)
    print("\n".join(report_lines(verdicts, args.not_met)))
    return 1 if args.strict and not_met(verdicts) else 0


if __name__ == "__main__":
    from .command import module_main
    sys.exit(module_main(sys.modules[__name__], "goals"))
