# ogris_nstvb_clkbuf_x4

Hardened clock buffer, logic X = A, pins A, X, VDD, VSS, VDD1. Two stages:

- stage 1: CMOS inverter A -> n1 (MN0/MP0), 4 finger(s) of 960/500 nm
  (NMOS/PMOS per finger), more than the 2 first-stage finger(s) of ogris_cmos_clkbuf_x4: ceil(2 nb / 3) for its nb = 6 booster fingers (nstvb_stage1_fingers);
- stage 2: the output stage n1 -> X, exactly the devices of ogris_nstvb_inv_x4: NMOS-only Schmitt trigger with voltage booster (MN1..MN6 core, MN7..MP10 booster on VDD1).

**Which stage is hardened, and why (the same choice in every ogris_st_* and ogris_nstvb_* buffer
and clock buffer).** The output stage. X is the net every receiver sees, so its upset tolerance is what
the hardened topology is for; a strike on n1 reaches X only through the hardened stage's input, whose
hysteresis (VT+ > VT-) must be crossed for X to move. Stage 1 stays a small CMOS inverter so
that the cell presents the input of a CMOS inverter (stage 1 above) to its driver
instead of the hardened stage's (the NST-VB input is also the source of the booster pass device MN7, which the driver would have to pull against MP10) and so that
the cell grows by one CMOS stage only. Hardening both stages would double the hardened area for a
node (n1) that no other cell sees. Measured on the x1 buffer only, at the phase-2 sizes (before the
resizing to ST_SIZE/NSTVB_SIZE; not re-run) (`ogris qcrit <family>_buf_x1 --schematic`, schematic netlist, tt, eq. 1 pulse 1/50 ps, flip = X crossing VDD/2): X 5.7 fC (A=1, the worst node; X low cannot be struck: no PMOS drain); n1 36.3 fC (A=0), 40.1 fC (A=1); ogris_cmos_buf_x1 worst 17.4 fC.
A strike on n1 needed more charge to move X than a strike on X itself; x2..x8 not run.

**Clock buffer sizing.** Stage 2 is fixed (the family's inverter); stage 1's P/N ratio is set so that
the rise and fall delays of X match: X rises after n1 falls and falls after n1 rises, so a stage 1
that is faster on one edge offsets a stage 2 that is slower on the other. Measured with
tools/clkbuf_balance.py (ngspice on the schematic netlist, tt, 1.2 V, 25 C, VDD1 = vdd1_for(tt),
60 ps 20-80 % input ramp, load 4 x ogris_cmos_inv_x<drive>); the widths tried and the mismatch each
gave are in ogris/cells_hardened.py (BUF_W1). The output slews are set by stage 2 and stay unequal.
Post-layout check (kpex 2.5D netlist, tt, 60 ps input, load 4 x extracted sg13g2_inv_<drive>,
`ogris.sim.bench.measure`), delay mismatch (rise-fall)/mean at the current sizes: the column "rise/fall
mismatch" of reports/compare-clkbuf.md; the goal (within 5 % at tt) is `nstvb_clkbuf_rise_fall`
in goals.toml, which `ogris goals` reports as met or NOT MET.

| device | type | D | G | S | B | W/finger | ng | stage |
|---|---|---|---|---|---|---|---|---|
| MN0 | sg13_lv_nmos | n1 | A | VSS | VSS | 960 nm | 4 | stage 1 |
| MP0 | sg13_lv_pmos | n1 | A | VDD | VDD | 500 nm | 4 | stage 1 |
| MN1 | sg13_lv_nmos | VDD | b | nx | VSS | 900 nm | 12 | stage 2 (ogris_nstvb_inv_x4) |
| MN2 | sg13_lv_nmos | nx | b | X | VSS | 900 nm | 12 | stage 2 (ogris_nstvb_inv_x4) |
| MN3 | sg13_lv_nmos | X | n1 | ny | VSS | 300 nm | 12 | stage 2 (ogris_nstvb_inv_x4) |
| MN4 | sg13_lv_nmos | ny | n1 | VSS | VSS | 300 nm | 12 | stage 2 (ogris_nstvb_inv_x4) |
| MN5 | sg13_lv_nmos | VDD | X | ny | VSS | 900 nm | 12 | stage 2 (ogris_nstvb_inv_x4) |
| MN6 | sg13_lv_nmos | nx | n1 | VSS | VSS | 300 nm | 12 | stage 2 (ogris_nstvb_inv_x4) |
| MN7 | sg13_lv_nmos | bb | VDD | n1 | VSS | 600 nm | 6 | stage 2 (ogris_nstvb_inv_x4) |
| MN8 | sg13_lv_nmos | b | n1 | VSS | VSS | 300 nm | 6 | stage 2 (ogris_nstvb_inv_x4) |
| MP9 | sg13_lv_pmos | b | bb | VDD1 | VDD1 | 300 nm | 6 | stage 2 (ogris_nstvb_inv_x4) |
| MP10 | sg13_lv_pmos | bb | b | VDD1 | VDD1 | 300 nm | 6 | stage 2 (ogris_nstvb_inv_x4) |

Layout (ogris/layout/nstvb.py nstvb_buf): the NST-VB inverter on the left (VDD1 on its Metal2 track at x = 0.24 um), stage 1 on the right in the row template as an abutting CMOS cell would be (its NWell keeps NW.b1 from the VDD1 island), n1 on Metal2 from the core input column to stage 1 drain.
