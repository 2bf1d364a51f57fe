# Liberty engine: where the time went, what changed, what it costs in accuracy

Run: `python -m ogris.views.liberty_read -j 8`, commit 220fd6d + the changes committed as 56a179b, 2026-12-17, corners typ, slow and fast, 8 worker processes on an 8-core machine (the libraries as committed, regenerated with the constraint step of the last section); the report's other figures come from several runs, each named in its section (or "run not recorded" where the history cannot tell)

Engine: `ogris/sim/nldm.py` (conditions in its docstring); libraries: `ogris/views/liberty.py`;
benchmarks: `bench/liberty_bench.py`, `bench/liberty_engine_compare.py`. Figures measured on
an 8-core machine other jobs shared (load average 6-7).

## Where the time went (old engine, profiled)

Figures of the engine before and after the change committed as 20930cc (commit c7d8664 + the changes committed as 20930cc, 2026-12-16); the profiling and timing commands, corners and cores: run not recorded.

One ngspice transient costs a fixed ~4-12 ms (DC operating point, set-up) plus, per time point,
0.2 ms (ogris_st_inv_x1) to 1.2 ms (ogris_nstvb_buf_x8, 70 MOS instances): the PSP model
evaluations. Time points are the cost; the step is set by the engine (the PSP models add nothing
to ngspice's truncation-error control: `trtol` 7, 1 or 0.5 gave the same points).

| task (tt) | old: runs | old: time points | old: s | new: runs | new: time points | new: s |
|---|---|---|---|---|---|---|
| ogris_st_lat_x1, all tables | 941 | 162 k | 116 | 544 | 57 k | 40 |
| - D->Q 7x7 | 115 | 11 k | 10 | 126 | 11.5 k | 9 |
| - GATE->Q 7x7 (old: one 6-edge sequence per point, 20 ps steps) | 49 | 25 k | 15 | 129 | 16 k | 11 |
| - setup + hold, 2 x 2 x 4x4 (old: 4 searches per point, bisection from 20 ps steps) | 720 | 106 k | 80 | 240 | 24 k | 16 |
| - min_pulse_width x4 (old: bisection from [0, 1 ns + 2 ramps]) | 51 | 17 k | 9 | 48 | 6 k | 4 |
| ogris_nstvb_buf_x8 7x7 | 106 | 20 k | 42 | 120 | 9.8 k | 7.4 |

(new latch row measured before the last change, which reads Q 1 ns after the inputs instead of
stopping early; see below.)

## What changed

Figures in this list: the tree of commit c7d8664 + the changes committed as 20930cc (2026-12-16); the commands, corners and cores: run not recorded.

1. **Time points where the output moves.** A comb of PWL breakpoints over the output edge
   (2.5 intervals per 20-80 % transition, ngspice puts ~4 points in each; since the fixes at the
   end of this report 4, from 4 transitions before the edge's 50 %), placed from the
   neighbouring table points (linear extrapolation along the row) and checked against the edge
   it measures; a miss re-runs the point with a comb from its own measurement. A coarser comb
   covers the measured ramp and the cell's inner nodes; elsewhere the step may grow to the
   comb's spacing, at most 20 ps (40 ps moved NST-VB delays by 2 %, 1 ns stalled an NST-VB
   buffer at ss). This is also an accuracy fix: the old step followed the input ramp.
2. **Identical parallel fingers merged** into one instance with `m` (the kit's subcircuit passes
   it to PSP as `mult`): exact (every digit of delay, transition, energy and capacitance equal on
   ogris_nstvb_buf_x8, 70 -> 20 instances, 3.3x faster).
3. **Setup and hold from one search.** On a pass/fail criterion they are the same boundary (D's
   edge time after GATE's fall at which Q stops taking D): hold = the earliest y that keeps the
   old value, setup = -(the latest y that takes D). Half the searches.
4. **Searches start from the neighbouring points** (constraints: the plane through the left,
   upper and upper-left points, lines in the first row/column; min_pulse_width: the line
   through the previous slews), 5 ps first step, bisection to 1 ps as before.
5. **GATE->Q** as two transients from the DC state (G=1, D=Q; G falls, D changes, G rises at the
   measured slew), each stopped at 90 % of Q (now paused there and resumed until settled, see
   the end of this report), instead of one long six-edge sequence.
6. Shorter lead-ins (5-20 ps instead of 50-300 ps of flat input at the fine step).
7. Tried and dropped: stopping the setup/hold runs once Q was within 10 % of a rail 0.3 ns after
   the inputs stopped (moved a setup of ogris_st_lat_x1 at ss by 9 ps: its storage resolves
   behind a Q that has not moved yet); `.option klu`/`sparse`, `OMP_NUM_THREADS` (no gain).

Defects found on the way and fixed: the transition error of the old step (below); pulses
shorter than their ramps were non-monotonic PWL in the min_pulse_width bench (now triangles of
the same slopes), which had given near-0 widths at slow GATE edges.

## Accuracy against 0.25 ps steps (7x7 tables, worst point)

On the tree of commit c7d8664 + the changes committed as 20930cc, 2026-12-16; the command, corner and cores: run not recorded.

(The engine as first built; the figures after the fixes of the independent check are at the end
of this report: delay and transition within 1 % of 0.25 ps steps.)

| table | old engine: delay / transition | new engine: delay / transition / internal energy* |
|---|---|---|
| sg13g2_inv_1 A->Y (kit SPICE netlist) | 0.64 % / 6.8 % | 1.3 % / 1.3 % / 0.9 % |
| sg13g2_dlhq_1 D->Q | 1.3 % / 62.9 % | 0.7 % / 4.8 % / 0.6 % |
| sg13g2_dlhq_1 GATE->Q | 1.1 % / 47.8 % | 1.0 % / 1.6 % / 1.1 % |
| ogris_st_inv_x1 A->Y (extracted) | 0.73 % / 8.5 % | 1.0 % / 2.0 % / 0.6 % |

\* of the table's largest value (energies cross zero). Medians are 0.1-0.4 %. Setup/hold with
20 ps steps vs 1 ps steps: within 0.7 ps (ogris_st_lat_x1, 8 points).

## Regeneration time (all 46 cells, three corners, 138 tasks, from an empty cache)

Run: `taskset -c 0,1 pytest tests/test_10_liberty.py`, commit c7d8664 + the changes committed as 20930cc, 2026-12-16, corners typ, slow and fast, 2 worker processes on an 8-core machine (cores 0 and 1, other jobs sharing them); its regeneration test; the 8-worker columns are scheduled from that run's task times, not measured

(The engine as first built; the fixes at the end of this report cost 1.8x its CPU time.)

Measured in CI's way (`taskset -c 0,1`, 2 worker processes) inside `test_10`'s regeneration
test, final engine: **818 s wall**, on two cores that other jobs shared (the
tasks got 1177 s of CPU in 1603 s of wall inside them). 20 929 simulations.

| | 2 workers | 8 workers |
|---|---|---|
| measured wall, shared cores (the test) | 818 s | not measured (the run was limited to 2 processes) |
| scheduled from the tasks' measured wall times (pool order) | 806 s | 209 s |
| scheduled from the tasks' CPU times (an unshared machine) | 593 s | 156 s |

The longest task is a latch at ss (75 s CPU, 130 s wall shared), which bounds the 8-worker
figure. Old engine, for comparison: a latch task took ~110 s per core (12 latch tasks 10.5 min
on 2 cores), and all three corners were estimated at ~35 min on 2 cores; new latch tasks take
29-75 s of CPU. The goal (<= 10 min on 8 cores) is met by the scheduled figures (2.6-3.5 min);
`bench/liberty_bench.py -j N` prints all of these for a machine it runs on.

`test_10_liberty.py` as a whole on 2 shared cores: 935 s (15.6 min; the regeneration 818 s, the
re-simulation of one point per arc per corner 75 s, the Qcrit re-derivation 27 s).

## Qcrit attributes of the latches

Figures: the libraries committed as 20930cc (regenerated on commit c7d8664 with the changes committed there, 2026-12-16, corners tt, ss and ff); the regeneration's command and cores: run not recorded.

Latches now carry `ogris_qcrit_fc`, `ogris_qcrit_node` ("node state") and
`ogris_let_th_mev_cm2_mg` like the combinational cells: the worst node of `ogris.sim.qcrit`'s
study at that corner (stored state lost; each stored state held with GATE inactive and D
opposite; eq. 1 pulse 1/50 ps; cached in build/liberty/qcrit; tt and ss equal
reports/qcrit-lat.md, which test_10 checks):

| latch | tt | ss | ff |
|---|---|---|---|
| ogris_cmos_lat_x1 | 10.57 fC (n1, Q=1) | 8.62 fC (n1, Q=1) | 13.48 fC (n1, Q=1) |
| ogris_st_lat_x1 | 23.30 fC (n1, Q=1) | 19.33 fC (n1, Q=1) | 28.16 fC (n1, Q=1) |
| ogris_nstvb_lat_x1 | 18.51 fC (bb, Q=1) | 14.27 fC (bb, Q=1) | 24.33 fC (bb, Q=1) |
| ogris_dice_lat_x1 | 34.03 fC (clkb, Q=1) | 26.67 fC (clkb, Q=1) | 44.49 fC (clkb, Q=1) |

Cost: 2.5-5.5 min per latch and corner on one core (not part of CI's regeneration: the
comparison leaves the attributes out; test_10 re-derives two combinational cells' and checks
the latches' against the report). Tie cells get no attributes: they have no input, so the study
has no state to set, and they store nothing (the keeper pair restores the output after a
strike); a glitch Qcrit for them is not computed.

## Old engine against new: the committed libraries of 6911bbf against these

Run: `python bench/liberty_engine_compare.py --git 6911bbf`, commit c7d8664 + the changes committed as 20930cc, 2026-12-16, corners typ, slow and fast, 1 worker process (a comparison of library texts, no simulation); cores not recorded

`bench/liberty_engine_compare.py --git 6911bbf`; every table value over the same indices.
Delay: median 0.04-0.11 %, worst 4.7 % (an NST-VB x1 light-load rise, where the old 20 ps step was coarse).
Transition: median 0.07-0.25 %; the large differences are GATE->Q of the latches, which the old six-edge
sequence ran at 20 ps steps on 12-25 ps edges (old engine off by up to 48 % against 0.25 ps steps there).
Setup/hold: median 0.1 ps, worst 3.2 ps (ogris_nstvb_lat_x1 at ss). GATE->Q internal energy and GATE's
fall capacitance changed by definition (integrated from the measured ramp to the output's 90 %, resp. over
GATE's falling ramp, like every other arc and pin); min_pulse_width changed by the triangle-pulse fix.

### typ_1p20V_25C

| quantity | points | median abs diff | worst diff | worst at (old -> new) |
|---|---|---|---|---|
| input capacitance | 88 | 0.13 % | -11.6 % | ogris_dice_lat_x1 ->GATE fall_capacitance #0 (0.003913 -> 0.003458) |
| delay | 4312 | 0.07 % | -3.3 % | ogris_nstvb_buf_x8 A->X cell_rise #2 (0.3151 -> 0.3046) |
| transition | 4312 | 0.15 % | -29.7 % | ogris_cmos_lat_x1 GATE->Q fall_transition #42 (0.02491 -> 0.01752) |
| internal energy | 4312 | 0.11 % | -18.8 % | ogris_st_lat_x1 GATE->Q rise_power #21 (0.01387 -> 0.01067) |
| hold | 128 | 0.10 ps | -1.0 ps | ogris_nstvb_lat_x1 GATE->D fall_constraint #12 (-1.047 -> -1.048) |
| setup | 128 | 0.10 ps | +0.6 ps | ogris_st_lat_x1 GATE->D rise_constraint #4 (0.08 -> 0.08063) |
| min_pulse_width | 16 | 104.40 ps | +468.7 ps | ogris_dice_lat_x1 GATE->GATE rise_constraint #3 (0.0006429 -> 0.4693) |

### slow_1p08V_125C

| quantity | points | median abs diff | worst diff | worst at (old -> new) |
|---|---|---|---|---|
| input capacitance | 88 | 0.13 % | -16.7 % | ogris_dice_lat_x1 ->GATE fall_capacitance #0 (0.003705 -> 0.003086) |
| delay | 4312 | 0.04 % | -2.5 % | ogris_nstvb_clkbuf_x4 A->X cell_rise #2 (0.6306 -> 0.6149) |
| transition | 4312 | 0.07 % | -15.3 % | ogris_cmos_lat_x1 GATE->Q rise_transition #35 (0.03328 -> 0.02819) |
| internal energy | 4312 | 0.08 % | +124.1 % | ogris_st_lat_x1 GATE->Q rise_power #6 (-0.002891 -> 0.01223) |
| hold | 128 | 0.10 ps | -3.2 ps | ogris_nstvb_lat_x1 GATE->D fall_constraint #1 (-0.7537 -> -0.7569) |
| setup | 128 | 0.14 ps | +3.2 ps | ogris_nstvb_lat_x1 GATE->D fall_constraint #0 (0.7837 -> 0.7869) |
| min_pulse_width | 16 | 59.90 ps | +673.2 ps | ogris_dice_lat_x1 GATE->GATE rise_constraint #3 (0.0006429 -> 0.6738) |

### fast_1p32V_m40C

| quantity | points | median abs diff | worst diff | worst at (old -> new) |
|---|---|---|---|---|
| input capacitance | 88 | 0.12 % | -5.1 % | ogris_dice_lat_x1 ->GATE fall_capacitance #0 (0.004093 -> 0.003884) |
| delay | 4312 | 0.11 % | -4.7 % | ogris_nstvb_buf_x1 A->X cell_rise #2 (0.1713 -> 0.1632) |
| transition | 4312 | 0.25 % | -46.2 % | ogris_cmos_lat_x1 GATE->Q fall_transition #35 (0.02191 -> 0.01178) |
| internal energy | 4312 | 0.12 % | -14.8 % | ogris_st_lat_x1 GATE->Q rise_power #14 (0.0169 -> 0.01267) |
| hold | 128 | 0.10 ps | -0.6 ps | ogris_nstvb_lat_x1 GATE->D fall_constraint #1 (-0.04187 -> -0.0425) |
| setup | 128 | 0.10 ps | -0.6 ps | ogris_nstvb_lat_x1 GATE->D rise_constraint #0 (0.02938 -> 0.02875) |
| min_pulse_width | 16 | 92.73 ps | +318.7 ps | ogris_dice_lat_x1 GATE->GATE rise_constraint #3 (0.0006429 -> 0.3193) |


## Defects found by the independent check, fixed (min_pulse_width, internal power, time step)

Figures of this section and its subsections: commit 220fd6d + the changes committed as 56a179b, 2026-12-17, on an 8-core machine other jobs shared; each subsection names its command where the history records it.

The independent check (`ogris/verify/libcheck*.py`) found three defects; all are fixed in the
engine (`ogris/sim/nldm.py` states the conditions, `nldm_comb.py`, `nldm_latch.py`), two more
were found on the way, and the three libraries are regenerated. Figures measured on an 8-core
machine other jobs shared, 3 or 2 worker processes.

1. **min_pulse_width** was the shortest GATE pulse that writes a 1. It is now the pulse that writes
   both values: the larger of the shortest pulse writing 1 (from D=Q=0, D rises, then the pulse)
   and the shortest writing 0 (from D=Q=1, D falls) (`Latch.min_pulse_width`, `Latch._writes`).
   GATE slews 0.01 / 0.08 / 0.32 / 1.28 ns:

   | latch | corner | before (ns) | after (ns) |
   |---|---|---|---|
   | ogris_dice_lat_x1 | typ | 0.09604, 0.136, 0.2632, 0.4693 | **0.1017**, 0.136, 0.2633, 0.4691 |
   | ogris_dice_lat_x1 | slow | 0.1548, 0.1873, 0.355, 0.6738 | **0.1667**, 0.1879, 0.3545, 0.6741 |
   | ogris_dice_lat_x1 | fast | 0.06604, 0.1067, 0.1922, 0.3193 | **0.06792**, 0.1067, 0.1926, 0.3191 |
   | ogris_nstvb_lat_x1 | typ | 0.09792, 0.1204, 0.2188, 0.3874 | **0.2135, 0.2154, 0.2262**, 0.3876 |
   | ogris_nstvb_lat_x1 | slow | 0.1485, 0.1692, 0.3024, 0.5671 | **0.8235, 0.8249, 0.8283, 0.8296** |
   | ogris_nstvb_lat_x1 | fast | 0.06542, 0.09104, 0.1576, 0.2528 | **0.116, 0.1142**, 0.1577, 0.2526 |

   ogris_cmos_lat_x1 and ogris_st_lat_x1 are unchanged (writing 1 is their longer pulse). The
   NST-VB latch is the large one: its booster holds the node until it flips, and at slow a 0 is
   written only from 0.83 ns on (0.80 and 0.82 ns leave Q high, read 1 ns or 5 ns after the pulse).

2. **Internal power** was integrated from the start of the input ramp until the output passed
   90 %. It is now the supply energy until the edge has settled, the independent check's
   definition: the window runs until the output is within 1 % of its rail and the supply
   energies (VDD and VDD1) of its last two fifths differ by at most 0.1 % of the edge's energy;
   minus the static power (mean over the window's last fifth) times the window, minus on an
   output rise C_L * VDD * (V_end - V_start). The run that measures delay and transition pauses
   at 90 % as before and is resumed (`Bench.resume`, `settled_energy`); the window first ends at
   (the output's 99 %, at least the ramp's end) / 0.6 and grows by 1.25 until settled, at most 2x
   (a supply current still drifting by leakage there counts as static: some ST edges near zero
   energy; against a 5x longer window within 0.8 % of the table's largest energy). Before/after:
   ogris_nstvb_inv_x1 fall_power at (0.01 ns, 1 fF): typ 0.01479 -> 0.0326 pJ, slow 0.01814 ->
   0.03675, fast 0.0154 -> 0.03075; the ST buffers' tables move up by 0-36 % (ogris_st_buf_x4
   typ rise/fall_power at the first point 0.05537 -> 0.0678, 0.06102 -> 0.07824 pJ); against a
   settled 0.25 ps reference the old engine's energies were up to 31.5 % (of the larger of the
   point's two energies) off, now within 0.96 % (table below).

3. **Time step.** STEPS_PER_EDGE 2.5 -> 4; the output's comb starts 4 transitions before its
   50 % crossing instead of 1.5 (COMB_LEAD: a latch's Q is driven by an inner node that switches
   just before it; with 1.5 a 20 ps step across that switch made ogris_cmos_lat_x1 GATE->Q
   rise transitions at fast 9-11 % long); a cell with a VDD1 supply (the NST-VB booster, whose
   flip is first-order in the step: uniform 20 / 10 / 5 ps steps put the ogris_nstvb_clkbuf_x8
   typ rise delay at (0.01 ns, 1.2 pF) 2.1 / 0.8 / 0.2 % short) steps by at most the input
   ramp / 25 within [8, 20] ps. Which knob: raising STEPS_PER_EDGE alone (4, 5, 8) left NST-VB
   delays 1.9-2.2 % off (the comb only refines the output's edge, the booster flips before it);
   STEP_SLACK 1.0 failed (the comb never covered some edges); 3 instead of 4 left transitions
   1.0-1.5 % off; a 10 ps cap left 1.2 %; TMAX_HI 7 ps for every cell passed too, at 1.4x the
   CPU of the cap on VDD1 cells alone; a finer breakpoint comb over the booster's flip instead of
   the cap (20 ps steps in the tail) was as accurate but cost more time points.
   ogris_nstvb_clkbuf_x8 first point (0.01 ns, 8 fF): fall_transition typ 0.06682 -> 0.06665 ns
   (0.25 ps reference 0.06664, also with 0.1 and 0.05 ps steps, with fingers unmerged, gmin
   1e-12 and the ramp at 50 or 500 ps: the engine's typ fall transition there was already within
   0.3 %, so the 8.3 % the check reports must come from its deck, not from this step);
   rise_transition slow 0.07281 -> 0.07043 ns (reference 0.07026: was 3.6 % long).

4. **Found on the way: ngspice cuts a command at 1024 characters**, silently. The breakpoint comb
   was one `alter` of one source; a comb of more than ~59 corners (the NST-VB cells at slow,
   whose rise comes 1.5 ns after the ramp) was cut, and what ngspice read then depended on the ngspice
   session's earlier commands: tables differed by up to 0.8 % from run to run (the committed
   slow library differed from a regeneration in 94 lines of six NST-VB buffers, and one run
   failed with "missing }"). The comb is now spread over 8 sources of at most 40 corners
   (`Bench.tran`); a regeneration with 3 workers (`liberty_read -j 3`) and one with 2 (every
   cell and corner from scratch) give the same tables, setup/hold, pulse widths, capacitances
   and leakage (414 of 414 compared).

### Step control against 0.25 ps steps of the same engine

Run: `python bench/liberty_step_accuracy.py -j 3 --points "0,0 0,6 3,3 6,0 6,6"`, commit 220fd6d + the changes committed as 56a179b, 2026-12-17, corners typ and slow (the second set: typ, slow and fast), 3 worker processes on an 8-core machine

`bench/liberty_step_accuracy.py -j 3 --points "0,0 0,6 3,3 6,0 6,6"`: the engine runs the whole
7x7 grid as the library does; the reference re-runs the table's corners and middle with a
uniform 0.25 ps maximum step (no comb, no estimate; 0.1 and 0.05 ps agree with it). Worst
|difference| over the 5 points and both edges, before (committed engine) and after:

| cell | arc | corner | delay before | delay after | transition before | transition after | energy before* | energy after* |
|---|---|---|---|---|---|---|---|---|
| ogris_nstvb_clkbuf_x8 | A->X | typ | 2.11 % | 0.53 % | 1.45 % | 0.33 % | 12.7 % | 0.71 % |
| ogris_st_buf_x4 | A->X | typ | 0.31 % | 0.26 % | 0.80 % | 0.35 % | 21.9 % | 0.15 % |
| ogris_cmos_inv_x1 | A->Y | typ | 0.18 % | 0.12 % | 0.98 % | 0.24 % | 5.2 % | 0.63 % |
| ogris_nstvb_inv_x1 | A->Y | typ | 0.33 % | 0.15 % | 1.43 % | 0.52 % | 30.7 % | 0.24 % |
| ogris_st_lat_x1 | D->Q | typ | 0.18 % | 0.17 % | 1.03 % | 0.39 % | 14.6 % | 0.96 % |
| ogris_st_lat_x1 | GATE->Q | typ | 0.20 % | 0.22 % | 1.07 % | 0.49 % | 12.3 % | 0.39 % |
| ogris_nstvb_clkbuf_x8 | A->X | slow | 0.36 % | 0.25 % | 3.63 % | 0.47 % | 4.6 % | 0.26 % |
| ogris_st_buf_x4 | A->X | slow | 0.22 % | 0.14 % | 0.92 % | 0.37 % | 20.7 % | 0.12 % |
| ogris_cmos_inv_x1 | A->Y | slow | 0.20 % | 0.14 % | 0.53 % | 0.25 % | 5.0 % | 0.63 % |
| ogris_nstvb_inv_x1 | A->Y | slow | 0.30 % | 0.27 % | 1.14 % | 0.25 % | 31.5 % | 0.15 % |
| ogris_st_lat_x1 | D->Q | slow | 0.12 % | 0.11 % | 0.97 % | 0.46 % | 13.9 % | 0.33 % |
| ogris_st_lat_x1 | GATE->Q | slow | 0.15 % | 0.14 % | 1.03 % | 0.55 % | 11.8 % | 0.20 % |

\* of the larger of the point's two energies, against the settled reference (the "before"
column is defect 2). Before, 14 edges of these 120 were beyond 1 % in delay or transition; after,
none (worst 0.53 % delay, 0.55 % transition). A second set at slews 0.03-0.32 ns (points (1,1),
(2,2), (2,4), (3,3), (4,4), (1,5), (3,0)) on ogris_nstvb_clkbuf_x8, ogris_nstvb_buf_x2,
ogris_nstvb_inv_x1, ogris_nstvb_lat_x1 D->Q and GATE->Q, ogris_dice_lat_x1 and ogris_cmos_lat_x1
GATE->Q, ogris_st_inv_x8, ogris_cmos_buf_x8 at typ, slow and fast: within 1 % (worst 0.87 %
delay, 0.88 % transition).

### Cost

commit 220fd6d + the changes committed as 56a179b, 2026-12-17; the from-scratch runs' command: run not recorded (2 worker processes, as the text says); `liberty_read -j 3`: 3 worker processes.

Every cell and corner from scratch, 2 worker processes, back to back on the same machine
(CPU of the characterization tasks; time points counted in the engine, deterministic):

| engine | CPU (s) | wall, 2 workers (s) | simulations | time points |
|---|---|---|---|---|
| committed | 571 | 290 | 20 106 | 2.35 M |
| + settled energy, both-value pulse width, comb fix (steps as before) | 787 | 398 | 17 534 | 3.76 M |
| + step control (this engine) | 1048 | 529 | 17 434 | 5.00 M |

By family (CPU, committed -> now): CMOS 45 -> 62 s, ST 87 -> 150 s, NST-VB 161 -> 401 s (its
rises creep over their last percent for ns, at 8 ps steps up to 0.08 ns slews), latches 275 ->
432 s. `liberty_read -j 3`: 317 s wall, 903 s CPU. Scaled to CI's 818 s for the committed engine
(2 shared cores), the regeneration takes about 1490 s, about 11 minutes more.

### What moved in the libraries (committed -> regenerated)

Run: `python bench/liberty_engine_compare.py --git HEAD`, commit 220fd6d + the changes committed as 56a179b, 2026-12-17, corners typ, slow and fast, 1 worker process (a comparison of library texts); cores not recorded

Changed lines: typ 1928, slow 1920, fast 1908 of 5120 each (the Qcrit attributes, re-derived,
are unchanged). Largest move per entry type (`bench/liberty_engine_compare.py --git HEAD`, and
relative to the old value):

| entry | typ | slow | fast |
|---|---|---|---|
| cell_rise | +3.1 % (nstvb_buf_x2 #8) | +1.8 % (nstvb_buf_x4 #7) | +3.0 % (nstvb_buf_x1 #7) |
| cell_fall | +1.4 % (nstvb_lat_x1 D->Q #7) | +1.0 % (nstvb_inv_x8 #10) | +1.9 % (nstvb_lat_x1 GATE->Q #18) |
| rise_transition | -3.0 % (cmos_buf_x4 #21) | -4.2 % (nstvb_buf_x8 #0) | -3.8 % (cmos_buf_x2 #21) |
| fall_transition | -2.1 % (st_inv_x1 #21) | -1.5 % (nstvb_inv_x1 #14) | -4.4 % (cmos_lat_x1 D->Q #21) |
| rise_power (of the table's largest) | +24.6 % (cmos_lat_x1 D->Q #14) | +37.0 % (cmos_lat_x1 D->Q #0) | +15.1 % (st_buf_x8 #21) |
| fall_power (of the table's largest) | +18.5 % (nstvb_buf_x1 #7) | +20.5 % (nstvb_buf_x1 #14) | +15.8 % (st_buf_x8 #28) |
| min_pulse_width | +118 % (nstvb_lat_x1, 0.01 ns) | +455 % (nstvb_lat_x1, 0.01 ns) | +77 % (nstvb_lat_x1, 0.01 ns) |
| capacitance | -0.3 % | -0.3 % | +0.2 % |
| setup, hold, leakage | unchanged | unchanged | unchanged |

Internal energies move up (median 1.8 % typ, 3.2 % slow, 0.9 % fast of the table's largest; no
sign turned negative); relative to the old value the largest are near-zero entries (an ST
inverter's fall_power -1.1e-05 -> 0.00055 pJ, ogris_st_lat_x1 D->Q rise_power 0.0004 -> 0.003 pJ:
its storage loop settles after Q's 90 %).

### Constraint step (TMAX_C 20 -> 5 ps), after the independent check

Run: `python -m ogris.views.liberty_read -j 8`, commit 220fd6d + the changes committed as 56a179b, 2026-12-17, corners typ, slow and fast, 8 worker processes on an 8-core machine (the single-point figures below: run not recorded)

The independent check (`ogris/verify/libcheck.py`, `reports/libcheck.md`) found two constraint
figures at the fast corner off by more than its tolerance with the 20 ps step of the setup/hold and
pulse-width benches (the claim above, "within 0.7 ps" on ogris_st_lat_x1, does not hold for the
DICE and NST-VB latches at ff): ogris_dice_lat_x1 setup (D falling, D slew 1.28 ns, GATE slew
0.01 ns) 0.3429 ns against 0.3395 ns measured (the engine at 5 ps and at 2 ps: 0.3400 ns), and
ogris_nstvb_lat_x1 min_pulse_width at 0.08 ns 0.1142 ns against 0.1181 ns (engine at 5 ps and
2 ps: 0.1190 ns; at 10 ps still 0.5 % and 1.25 ps off). TMAX_C is now 5 ps; the libraries were
regenerated with it (`python -m ogris.views.liberty_read -j 8`, 149 s on 8 cores with the Qcrit
attributes cached); the check then finds every entry within its tolerance at every corner.
