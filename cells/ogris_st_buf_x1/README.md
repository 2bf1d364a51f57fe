# ogris_st_buf_x1

Hardened buffer, logic X = A, pins A, X, VDD, VSS. Two stages:

- stage 1: CMOS inverter A -> n1 (MN0/MP0), 1 finger(s) of 740/1120 nm
  (NMOS/PMOS per finger), the first-stage fingers of ogris_cmos_buf_x1;
- stage 2: the output stage n1 -> X, exactly the devices of ogris_st_inv_x1: six-transistor Schmitt-trigger inverter (MP1, MP2, MN3, MN4 stacks; MN5, MP6 feedback).

**Which stage is hardened, and why (the same choice in every ogris_st_* and ogris_nstvb_* buffer
and clock buffer).** The output stage. X is the net every receiver sees, so its upset tolerance is what
the hardened topology is for; a strike on n1 reaches X only through the hardened stage's input, whose
hysteresis (VT+ > VT-) must be crossed for X to move. Stage 1 stays a small CMOS inverter so
that the cell presents the input of a CMOS inverter (stage 1 above) to its driver
instead of the hardened stage's (the four stacked input devices of the ST have 2 fingers each, 620 nm NMOS and 940 nm PMOS) and so that
the cell grows by one CMOS stage only. Hardening both stages would double the hardened area for a
node (n1) that no other cell sees. Measured on the x1 buffer only, at the phase-2 sizes (before the
resizing to ST_SIZE/NSTVB_SIZE; not re-run) (`ogris qcrit <family>_buf_x1 --schematic`, schematic netlist, tt, eq. 1 pulse 1/50 ps, flip = X crossing VDD/2): X 20.9 fC (A=1), 28.0 fC (A=0); n1 35.2 fC (A=0), 39.8 fC (A=1); ogris_cmos_buf_x1 worst 17.4 fC.
A strike on n1 needed more charge to move X than a strike on X itself; x2..x8 not run.

| device | type | D | G | S | B | W/finger | ng | stage |
|---|---|---|---|---|---|---|---|---|
| MN0 | sg13_lv_nmos | n1 | A | VSS | VSS | 740 nm | 1 | stage 1 |
| MP0 | sg13_lv_pmos | n1 | A | VDD | VDD | 1120 nm | 1 | stage 1 |
| MP1 | sg13_lv_pmos | nx | n1 | VDD | VDD | 940 nm | 2 | stage 2 (ogris_st_inv_x1) |
| MP2 | sg13_lv_pmos | X | n1 | nx | VDD | 940 nm | 2 | stage 2 (ogris_st_inv_x1) |
| MN3 | sg13_lv_nmos | X | n1 | ny | VSS | 620 nm | 2 | stage 2 (ogris_st_inv_x1) |
| MN4 | sg13_lv_nmos | ny | n1 | VSS | VSS | 620 nm | 2 | stage 2 (ogris_st_inv_x1) |
| MN5 | sg13_lv_nmos | VDD | X | ny | VSS | 300 nm | 1 | stage 2 (ogris_st_inv_x1) |
| MP6 | sg13_lv_pmos | VSS | X | nx | VDD | 300 nm | 1 | stage 2 (ogris_st_inv_x1) |

Layout (ogris/layout/gen.py st_buf): stage 1 on the first columns of the row template, the ST inverter on the next ones, n1 on Metal1 (TRACK_LO) from stage 1 drain to the ST input pad column.
