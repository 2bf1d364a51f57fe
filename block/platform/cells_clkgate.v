// OGRIS has no clock-gating cell: a gated clock is never made; the clock passes through.
module OPENROAD_CLKGATE (CK, E, GCK);
  input CK;
  input E;
  output GCK;
  assign GCK = CK;
endmodule
