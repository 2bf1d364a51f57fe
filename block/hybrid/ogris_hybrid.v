// OGRIS hybrid demonstrator (beyond the statement of work, Phase 2): kit sg13g2 cells on 3.78 um rows for everything
// but the latches, which are OGRIS hardened latches on 5.04 um rows (one ROWPATTERN site).
// A two-phase chain of 24 latches (even ones open on clk, odd ones on phi2): inferred latches
// mapped by LATCH_MAP_FILE to ogris_st_lat_x1, the NST-VB and DICE latches by name; the logic
// around it (input XOR, parity, an adder) is synthesised into kit cells, the clock trees are
// built by CTS from kit buffers.
module ogris_hybrid (
  input  wire clk, phi2, d,
  input  wire [7:0] a,
  output wire q, p,
  output wire [7:0] y
);
  localparam N = 24;
  wire [N:0] s;
  assign s[0] = d ^ a[0];
  genvar j;
  generate for (j = 0; j < N; j = j + 1) begin : lat
    wire g = (j % 2 == 0) ? clk : phi2;
    if (j % 3 == 0) begin : st
      reg r;
      always @* if (g) r = s[j];
      assign s[j+1] = r;
    end else if (j != 23) begin : nstvb
      (* keep *) ogris_nstvb_lat_x1 u (.D(s[j]), .GATE(g), .Q(s[j+1]));
    end else begin : dice
      (* keep *) ogris_dice_lat_x1 u (.D(s[j]), .GATE(g), .Q(s[j+1]));
    end
  end endgenerate
  assign q = s[N];
  assign p = ^s[N:1];
  assign y = a + s[8:1];
endmodule
