"""The import graph of the ogris package (module-level and function-level imports alike) and its
cycles: `ogris.provenance` (modules(), edges(), cycles()), which also keys every cache on the
import closure of the module that made it. `python tools/import_graph.py` prints every cycle and
exits 1 if there is one."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ogris.provenance import cycles, edges, modules  # noqa: E402

if __name__ == "__main__":
    cs = cycles(edges(modules()))
    for c in cs:
        print("cycle: " + " <-> ".join(c))
    sys.exit(1 if cs else 0)
