"""A Liberty reader of its own, for the independent check (``ogris.verify.libcheck``): it shares no
code with the writer (``ogris.views.liberty``) or its read-back (``ogris.views.liberty_read``).

The grammar is Liberty's: a group ``name (args) { statements }``, a simple attribute
``name : value ;``, a complex attribute ``name (args) ;``; strings in double quotes, comments in
``/* */``, a backslash before a newline continues the line. ``parse`` returns the top group; every
group keeps its statements in file order.
"""
import re
from dataclasses import dataclass, field

_TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


class LibertySyntaxError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)         # simple attributes: name -> value (str)
    complex: dict = field(default_factory=dict)       # complex attributes: name -> [args, ...]
    groups: list = field(default_factory=list)
    line: int = 0

    def all(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def one(self, kind, arg=None):
        """The group of this kind (with this first argument), or None."""
        for g in self.groups:
            if g.kind == kind and (arg is None or (g.args and g.args[0] == arg)):
                return g
        return None

    def get(self, name, default=None):
        return self.attrs.get(name, default)

    def num(self, name, default=None):
        """A numeric attribute (default when absent); LibertySyntaxError naming it and the group's
        line when it is not a number."""
        v = self.attrs.get(name)
        if v is None:
            return default
        try:
            return float(v)
        except ValueError:
            raise LibertySyntaxError(f"line {self.line}: {self.kind} {name} '{v}' is not a number") from None


def _tokens(text):
    line, out = 1, []
    pos = 0
    for m in _TOKEN.finditer(text):
        if m.start() != pos:
            raise LibertySyntaxError(f"line {line}: cannot read {text[pos:pos + 20]!r}")
        pos = m.end()
        tok = m.group(0)
        if not (tok.isspace() or tok.startswith("/*") or tok == "\\\n"):
            out.append((tok, line))
        line += tok.count("\n")
    if pos != len(text):
        raise LibertySyntaxError(f"line {line}: cannot read {text[pos:pos + 20]!r}")
    return out


def _unquote(tok):
    return tok[1:-1].replace("\\\n", "").replace('\\"', '"') if tok.startswith('"') else tok


def parse(text):
    toks = _tokens(text)
    k = 0

    def expect(t):
        nonlocal k
        if k >= len(toks) or toks[k][0] != t:
            got = toks[k] if k < len(toks) else ("end of file", toks[-1][1] if toks else 0)
            raise LibertySyntaxError(f"line {got[1]}: expected '{t}', found '{got[0]}'")
        k += 1

    def statements(group):
        nonlocal k
        while k < len(toks) and toks[k][0] != "}":
            name, line = toks[k]
            k += 1
            if k >= len(toks):
                raise LibertySyntaxError(f"line {line}: '{name}' ends the file")
            if toks[k][0] == ":":
                k += 1
                val = []
                while k < len(toks) and toks[k][0] not in (";", "}"):
                    val.append(_unquote(toks[k][0]))
                    k += 1
                if k < len(toks) and toks[k][0] == ";":
                    k += 1
                group.attrs[name] = " ".join(val)
            elif toks[k][0] == "(":
                k += 1
                args = []
                while k < len(toks) and toks[k][0] != ")":
                    if toks[k][0] != ",":
                        args.append(_unquote(toks[k][0]))
                    k += 1
                expect(")")
                if k < len(toks) and toks[k][0] == "{":
                    k += 1
                    sub = Group(name, args, line=line)
                    statements(sub)
                    expect("}")
                    group.groups.append(sub)
                else:
                    if k < len(toks) and toks[k][0] == ";":
                        k += 1
                    group.complex.setdefault(name, []).append(args)
            else:
                raise LibertySyntaxError(f"line {line}: '{name}' followed by '{toks[k][0]}'")

    top = Group("", [])
    statements(top)
    if k != len(toks):
        raise LibertySyntaxError(f"line {toks[k][1]}: unmatched '}}'")
    libs = top.all("library")
    if len(libs) != 1:
        raise LibertySyntaxError(f"{len(libs)} library groups (one expected)")
    return libs[0]


def numbers(s, line=None):
    """The numbers of a comma- or space-separated text; with ``line`` (where it stands), a text that
    is not numbers is a LibertySyntaxError naming that line."""
    try:
        return [float(v) for v in s.replace(",", " ").split()]
    except ValueError:
        if line is None:
            raise
        raise LibertySyntaxError(f"line {line}: '{s[:40]}' is not numbers") from None


def table(group):
    """(index_1, index_2 or None, values as rows) of a table group (lu_table / power / constraint);
    LibertySyntaxError naming the group's line when its values are missing or not numbers."""
    if not group.complex.get("values"):
        raise LibertySyntaxError(f"line {group.line}: {group.kind} without values")
    i1 = numbers(group.complex["index_1"][0][0], group.line) if "index_1" in group.complex else []
    i2 = numbers(group.complex["index_2"][0][0], group.line) if "index_2" in group.complex else None
    rows = [numbers(r, group.line) for r in group.complex["values"][0]]
    if i2 is None and len(rows) == 1:
        return i1, None, rows[0]
    if len(rows) != len(i1) or any(len(r) != len(i2 or ()) for r in rows):
        raise LibertySyntaxError(f"line {group.line}: {group.kind} values are not {len(i1)}x{len(i2 or ())}")
    return i1, i2, rows
