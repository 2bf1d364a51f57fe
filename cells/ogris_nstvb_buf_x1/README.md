# ogris_nstvb_buf_x1

Hardened buffer, logic X = A, pins A, X, VDD, VSS, VDD1. Two stages:

- stage 1: CMOS inverter A -> n1 (MN0/MP0), 1 finger(s) of 960/1120 nm
  (NMOS/PMOS per finger), the first-stage fingers of ogris_cmos_buf_x1; the NMOS
  fingers are the row template's widest, 960 nm, because stage 1 also sinks the booster current (MP10
  through MN7) until the booster flips: with 740 nm the extracted x8 buffer rose too late at ss (ogris/cells_hardened.py, BUF_W1);
- stage 2: the output stage n1 -> X, exactly the devices of ogris_nstvb_inv_x1: NMOS-only Schmitt trigger with voltage booster (MN1..MN6 core, MN7..MP10 booster on VDD1).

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

| device | type | D | G | S | B | W/finger | ng | stage |
|---|---|---|---|---|---|---|---|---|
| MN0 | sg13_lv_nmos | n1 | A | VSS | VSS | 960 nm | 1 | stage 1 |
| MP0 | sg13_lv_pmos | n1 | A | VDD | VDD | 1120 nm | 1 | stage 1 |
| MN1 | sg13_lv_nmos | VDD | b | nx | VSS | 900 nm | 4 | stage 2 (ogris_nstvb_inv_x1) |
| MN2 | sg13_lv_nmos | nx | b | X | VSS | 900 nm | 4 | stage 2 (ogris_nstvb_inv_x1) |
| MN3 | sg13_lv_nmos | X | n1 | ny | VSS | 300 nm | 4 | stage 2 (ogris_nstvb_inv_x1) |
| MN4 | sg13_lv_nmos | ny | n1 | VSS | VSS | 300 nm | 4 | stage 2 (ogris_nstvb_inv_x1) |
| MN5 | sg13_lv_nmos | VDD | X | ny | VSS | 300 nm | 4 | stage 2 (ogris_nstvb_inv_x1) |
| MN6 | sg13_lv_nmos | nx | n1 | VSS | VSS | 300 nm | 4 | stage 2 (ogris_nstvb_inv_x1) |
| MN7 | sg13_lv_nmos | bb | VDD | n1 | VSS | 600 nm | 1 | stage 2 (ogris_nstvb_inv_x1) |
| MN8 | sg13_lv_nmos | b | n1 | VSS | VSS | 300 nm | 1 | stage 2 (ogris_nstvb_inv_x1) |
| MP9 | sg13_lv_pmos | b | bb | VDD1 | VDD1 | 300 nm | 1 | stage 2 (ogris_nstvb_inv_x1) |
| MP10 | sg13_lv_pmos | bb | b | VDD1 | VDD1 | 300 nm | 1 | stage 2 (ogris_nstvb_inv_x1) |

Layout (ogris/layout/nstvb.py nstvb_buf): the NST-VB inverter on the left (VDD1 on its Metal2 track at x = 0.24 um), stage 1 on the right in the row template as an abutting CMOS cell would be (its NWell keeps NW.b1 from the VDD1 island), n1 on Metal2 from the core input column to stage 1 drain.
