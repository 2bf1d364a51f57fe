# Library QA as a placer sees it (issue 8)

Kit DRC: `run_drc.py --no_density --density_thr=1` (main and sg13g2_maximal decks, nothing
disabled), KLayout 0.30.8, one run over the QA layout of `ogris/verify/drc.py::qa_layout`,
markers attributed to the placement that holds them. Placements: every cell alone; `abutment`
(every cell beside every cell, as drawn and mirrored, rows alternately flipped);
`fill_sandwich` (per cell: `fill | cell | fill | cell mirrored | fill` for fill_1, fill_2 and
fill_4); 8 seeded random rows `random_s2026_r0..7` (seed 2026; each row holds all 26 cells,
fill and tap cells included, in random order and orientation with random fill cells, and the
same row reversed in the flipped row above it); the directed row of the issue.

## Phase-1 template (inner ring strips contacted only in tap legs), 2026-12-16

The same QA on the phase-1 layouts (commit 8cbdf93 plus the QA code; no tap cells in the new
rows except the directed one, since the placement rule below needs none):

| placement | markers |
|---|---|
| ogris_fill_1 (alone) | Act.d 2, pSD.g 2, pSD.k 2 |
| ogris_st_inv_x8 (alone) | LU.d 1 |
| abutment | NBL.e 70, Act.d 14, pSD.g 14, pSD.k 7, LU.d 22, LU.d1 3 |
| fill_sandwich | NBL.e 17, Act.d 24, pSD.g 24, pSD.k 12, LU.d 3 |
| random_s2026_r0..r7 | NBL.e 20, LU.d 7, LU.d1 1 (r6 clean) |
| `tap \| nstvb_inv_x1 \| fill_1 \| nstvb_inv_x1 mirrored \| tap` | **Act.d 2, pSD.g 2, pSD.k 1** (the issue's figure) |
| total | NBL.e 107, Act.d 42, pSD.g 42, pSD.k 22, LU.d 33, LU.d1 4 |

NBL.e: two flipped rows' NWell bands merge into a band wide enough for the deck to derive
nBuLay, and a floating (untapped) inner N+ strip is "unrelated N+Activ" 1 µm from it.

With one thread per core (run_drc.py's default, 8 here) klayout crashed with SIGSEGV in the
maximal deck on this layout in 2 of 2 runs; the kit script then leaves only the main deck's
report. The phase-1 parser would have read that as a pass; it is now a one-line failure, and
DRC runs with one thread (completes every time so far).

## Current template (ties under the rails in every cell, no inner strips)

Every placement above: **0 markers** (26 cells, 135 s for `ogris build --all` on 8 cores,
of which the single-threaded QA DRC about 2 minutes).
