#!/usr/bin/env python3
"""Write cells/<cell>/<cell>.sch and .sym for every cell in the registry (pins only when no devices)."""
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from ogris.cells import CELLS  # noqa: E402
from ogris.schematic import write_schematic  # noqa: E402

for name, cell in sorted(CELLS.items()):
    print(write_schematic(cell, REPO / "cells" / name).relative_to(REPO))

# the hardened buffers' README (one text per family, ogris.cells_hardened.buf_readme)
from ogris.cells_hardened import buf_readme  # noqa: E402

for name, cell in sorted(CELLS.items()):
    if cell.generator in ("st_buf", "nstvb_buf"):
        (REPO / "cells" / name / "README.md").write_text(buf_readme(cell))

# the latches' README (ogris.cells_latch.readme)
from ogris.cells_latch import readme as latch_readme  # noqa: E402

for name, cell in sorted(CELLS.items()):
    if cell.sequential and cell.generator == "latch":
        (REPO / "cells" / name / "README.md").write_text(latch_readme(cell))

# the DICE latch's README, with the same-value node distances of its generated layout
from ogris.cells_latch import DICE_NAME, dice_readme  # noqa: E402
from ogris.layout import generate  # noqa: E402
from ogris.layout.latch import pair_distance  # noqa: E402

_cv = generate(DICE_NAME)
_pairs = CELLS[DICE_NAME].params["pairs"]
(REPO / "cells" / DICE_NAME / "README.md").write_text(
    dice_readme(CELLS[DICE_NAME], {p: pair_distance(_cv, *p) for p in _pairs}))
