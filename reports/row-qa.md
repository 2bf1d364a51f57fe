# Library QA as a placer sees it

Run: `python bench/row_qa.py --gds /work/main/build/gds -j 2`, commit dad5785, 2026-12-18, no simulation corner, 2 worker processes on an 8-core machine; the current library, 46 cells (section 'Current library' below; the older sections name their own runs)

Kit DRC: `run_drc.py --no_density --density_thr=1` (main and sg13g2_maximal decks, nothing
disabled), KLayout 0.30.8, one run (since 71a7031, parts run in parallel) over the QA layout of
`ogris/verify/drc.py::qa_layout`,
markers attributed to the placement that holds them. Placements: every cell alone; `abutment`
(every cell beside every cell, as drawn and mirrored, rows alternately flipped);
`fill_sandwich` (per cell: `fill | cell | fill | cell mirrored | fill` for fill_1, fill_2 and
fill_4); 8 seeded random rows `random_s2026_r0..7` (seed 2026; each row holds every cell of the
library, 46 in the current run, fill and tap cells included, in random order and orientation with
random fill cells, and the same row reversed in the flipped row above it); the directed row
(`DIRECTED` in `ogris/verify/drc.py`: a row a placer made that once failed the kit DRC).

## Phase-1 template (inner ring strips contacted only in tap legs), 2026-12-16

Figures: the QA code committed as 785ae01 on the layouts of 8cbdf93, 2026-12-16, no simulation corner, 26 cells; the command and cores: run not recorded.

The same QA on the phase-1 layouts (commit 8cbdf93 plus the QA code; no tap cells in the new
rows except the directed one, since the placement rule below needs none):

| placement | markers |
|---|---|
| ogris_fill_1 (alone) | Act.d 2, pSD.g 2, pSD.k 2 |
| ogris_st_inv_x8 (alone) | LU.d 1 |
| abutment | NBL.e 70, Act.d 14, pSD.g 14, pSD.k 7, LU.d 22, LU.d1 3 |
| fill_sandwich | NBL.e 17, Act.d 24, pSD.g 24, pSD.k 12, LU.d 3 |
| random_s2026_r0..r7 | NBL.e 20, LU.d 7, LU.d1 1 (r6 clean) |
| `tap \| nstvb_inv_x1 \| fill_1 \| nstvb_inv_x1 mirrored \| tap` | **Act.d 2, pSD.g 2, pSD.k 1** (the markers that made it a directed QA row) |
| total | NBL.e 107, Act.d 42, pSD.g 42, pSD.k 22, LU.d 33, LU.d1 4 |

NBL.e: two flipped rows' NWell bands merge into a band wide enough for the deck to derive
nBuLay, and a floating (untapped) inner N+ strip is "unrelated N+Activ" 1 µm from it.

With one thread per core (run_drc.py's default, 8 here) klayout crashed with SIGSEGV in the
maximal deck on this layout in 2 of 2 runs; the kit script then leaves only the main deck's
report. The phase-1 parser would have read that as a pass; it is now a one-line failure, and
DRC runs with one thread (completes every time so far).

## Template with ties under the rails in every cell (no inner strips), 26 cells

Run: `ogris build --all`, commit 89b8508, 2026-12-16, no simulation corner, 8 worker processes on an 8-core machine (the QA DRC: one thread)

Every placement above: **0 markers** (26 cells, 135 s for `ogris build --all` on 8 cores,
of which the single-threaded QA DRC about 2 minutes).

## Guard-ring template (P+ and N+ mid strips edge to edge, rows closed by end caps), 2026-12-17

Run: `ogris build --all -j 8`, commit 2274f51, 2026-12-17, no simulation corner, 8 worker processes on an 8-core machine; 618 s wall (47 min CPU)

Every cell carries, besides the rail ties, a P+ strip (pSD Activ, y 1.90–2.20 µm) above its NMOS
and an N+ strip (y 2.68–2.98 µm) below its PMOS, edge to edge; the end cap `ogris_tap` at each row
end joins the rail tie and the mid strip of each well with a contacted leg, so every NMOS Activ
lies in a hole of the merged P+ tie Activ and every PMOS Activ in a hole of the merged N+ tie
Activ (the NST-VB booster PMOS in its own N+ ring on VDD1). The QA above, now with an end cap at
both ends of every row and every cell alone as `tap | cell | tap`, on 46 cells (seed 2026, 8
random rows), checked by the kit DRC and by the ring check of `ogris/verify/rings.py` (closed
rings; every tie piece within 6 µm, LU.d/LU.d1, of a contact on its rail net):

| placement | kit DRC markers | ring check |
|---|---|---|
| every cell alone (46) | 0 | 0 open, 0 uncontacted, 0 out of reach |
| abutment | 0 | 0 open, 0 uncontacted, 0 out of reach |
| fill_sandwich | 0 | 0 open, 0 uncontacted, 0 out of reach |
| random_s2026_r0..r7 | 0 | 0 open, 0 uncontacted, 0 out of reach |
| `tap \| nstvb_inv_x1 \| fill_1 \| nstvb_inv_x1 mirrored \| tap` | 0 | 0 open, 0 uncontacted, 0 out of reach |

That run: 618 s wall (47 min CPU) on 8 cores,
the QA DRC in 8 parts run in parallel (the tall placements cut into pieces of 6 rows sharing a row
with the next). The maximal deck's LU rules dominate: one single-threaded run over the same QA
layout before the end caps took 1845 s against 691 s for the template without rings (008b897).
The planted ring faults (test_03: an end cap without its P+ or N+ leg, `ogris_fill_2` without its
P+ strip, `ogris_cmos_inv_x1` without its only P+ strip contact, a tie 6000/6005 nm from its
contact, a contact on the wrong net, one bad row among good ones, a garbled layout) each fail.

## Current library (46 cells), re-run 2026-12-18

The same QA (every cell alone between end caps, `abutment`, `fill_sandwich`, the 8 random rows of
seed 2026, the directed row), on the GDS of every cell of the library in the shared build folder,
each first checked byte for byte against the layout the sources of dad5785 generate (all 46 equal),
without a rebuild: the kit DRC (`run_drc.py --no_density`, main and maximal decks, nothing
disabled, one thread per run) in 2 parts run in parallel, the ring check of every placement and of
every cell's own GDS (`bench/row_qa.py`; the run line at the top). Every random row holds all 46
cells. 648 s wall; each part's kit DRC about 550 s.

| placement | kit DRC markers | ring check |
|---|---|---|
| every cell alone (46) | 0 | 0 open, 0 uncontacted, 0 out of reach |
| abutment | 0 | 0 open, 0 uncontacted, 0 out of reach |
| fill_sandwich | 0 | 0 open, 0 uncontacted, 0 out of reach |
| random_s2026_r0..r7 | 0 | 0 open, 0 uncontacted, 0 out of reach |
| directed `row_nstvb_fill1_nstvb` | 0 | 0 open, 0 uncontacted, 0 out of reach |
| (elsewhere) | 0 | 0 open, 0 uncontacted, 0 out of reach |
| own GDS of every cell (46) | - | 0 open, 0 uncontacted, 0 out of reach |
