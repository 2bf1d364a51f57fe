# ogris_st_lat_x1

The ST latch of Fig. 2(c) of A. P. Shah, N. Gupta, M. Waltl,
"High-performance radiation hardened NMOS only Schmitt Trigger based latch designs" (2021), as a library latch: pins
D, GATE, Q, VDD, VSS; transparent while GATE = 1, holding while GATE = 0 (as the kit's
sg13g2_dlhq_1). Q = D while transparent. 18 devices.

The document's Section 1 takes this latch from S. Lin, Y.-B. Kim, F. Lombardi, "Design and performance evaluation of radiation
hardened latches for nanoscale CMOS", IEEE Transactions on Very Large Scale Integration (VLSI) Systems, 2010.

## What the document's text states
- Fig. 1(a): the reference latch has input D, output Q, internal nodes N1, N2 and NQ, and the clock
  signals CLK and CLKB; N1, N2 and NQ are the sensitive nodes studied (N1 the most sensitive, Fig. 12).
- Sect. 1: the ST latch introduces "an ST inverter in place of the inverter I1 of the unhardened
  latch"; the NST-VB latch replaces I1 by the NST-VB inverter "similar to" that.
- Sect. 4: "if the CLK is at logic '0', the circuit operates in latch mode, whereas when the CLK is at
  logic '1', the circuit is in transparent mode"; "When the N1 is logical low, the node NQ is logically
  high" (so I1 is the inverter N1 -> NQ); Fig. 7 also mentions "an inverter is added to the transparent
  path of the latch" (not specified further).
- Sect. 4 suggests that all three inverters could be swapped but does not do it: only I1 is swapped.

## What is inferred (the figures are not in the text)
- The topology: D -> transmission gate (on while CLK = 1) -> N1; I1: N1 -> NQ; feedback inverter
  I2: NQ -> N2; transmission gate (on while CLK = 0) N2 -> N1; output inverter I3: NQ -> Q.
  This is the usual static latch with the node names of Fig. 1(a) and Fig. 14 (Q follows D).
- The clock: the library pin GATE; CLKB = not GATE and CLK = not CLKB are made inside the cell by two
  inverters (as sg13g2_dlhq_1 makes GATE_B and GATE_BB), so the cell has one clock pin.
- Q is buffered (I3) so that the load never sits on a storage node; D enters the transmission gate
  directly, as in the document (sg13g2_dlhq_1 buffers D; the OGRIS latches do not, to keep the document's N1).
- The document's "inverter added to the transparent path" of Fig. 7 is not added: the statement of
  work says only I1 is swapped, and the three latches differ in I1 only.
- Sizes: I1 is the six-transistor Schmitt-trigger inverter at the x1 sizes of ogris_st_inv_x1 before ST_SIZE (stacks 2 x 740/1120 nm, feedback 300 nm); every other device is the same in the three latches, near sg13g2_dlhq_1's
  drive (kit CDL, 18 devices): clock inverters 740/840 nm, input transmission gate
  740/1000 nm, feedback inverter and feedback transmission gate 420/420 nm
  (its keeper), output inverter 740/1120 nm (NMOS/PMOS per finger, l = 130 nm).

## Net names (the charge study uses these; SPICE is case-blind, so nets are lower case)
- `n1`, `n2`, `nq`: the document's N1, N2, NQ; `Q` the output pin.
- `clkb` = not GATE, `clk` = not clkb: the document's CLKB and CLK.
- `nx`, `ny`: I1's PMOS and NMOS stack inner nodes (the document's x, y; Fig. 5a).
- In hold (GATE = 0) with Q = 1: n1 = 1, nq = 0, n2 = 1; with Q = 0 the opposite.

| device | type | D | G | S | B | W/finger | ng |
|---|---|---|---|---|---|---|---|
| MCKN0 | sg13_lv_nmos | clkb | GATE | VSS | VSS | 740 nm | 1 |
| MCKP0 | sg13_lv_pmos | clkb | GATE | VDD | VDD | 840 nm | 1 |
| MCKN1 | sg13_lv_nmos | clk | clkb | VSS | VSS | 740 nm | 1 |
| MCKP1 | sg13_lv_pmos | clk | clkb | VDD | VDD | 840 nm | 1 |
| MTG1N | sg13_lv_nmos | n1 | clk | D | VSS | 740 nm | 1 |
| MTG1P | sg13_lv_pmos | n1 | clkb | D | VDD | 1000 nm | 1 |
| MI1_MP1 | sg13_lv_pmos | nx | n1 | VDD | VDD | 1120 nm | 2 |
| MI1_MP2 | sg13_lv_pmos | nq | n1 | nx | VDD | 1120 nm | 2 |
| MI1_MN3 | sg13_lv_nmos | nq | n1 | ny | VSS | 740 nm | 2 |
| MI1_MN4 | sg13_lv_nmos | ny | n1 | VSS | VSS | 740 nm | 2 |
| MI1_MN5 | sg13_lv_nmos | VDD | nq | ny | VSS | 300 nm | 1 |
| MI1_MP6 | sg13_lv_pmos | VSS | nq | nx | VDD | 300 nm | 1 |
| MI2N | sg13_lv_nmos | n2 | nq | VSS | VSS | 420 nm | 1 |
| MI2P | sg13_lv_pmos | n2 | nq | VDD | VDD | 420 nm | 1 |
| MTG2N | sg13_lv_nmos | n1 | clkb | n2 | VSS | 420 nm | 1 |
| MTG2P | sg13_lv_pmos | n1 | clk | n2 | VDD | 420 nm | 1 |
| MI3N | sg13_lv_nmos | Q | nq | VSS | VSS | 740 nm | 1 |
| MI3P | sg13_lv_pmos | Q | nq | VDD | VDD | 1120 nm | 1 |
