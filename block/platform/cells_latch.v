// Yosys latch map: level-sensitive latches to OGRIS latches (never to kit cells).
// A positive latch is ogris_cmos_lat_x1; a negative one the same latch behind an OGRIS inverter
// on its enable. The ST and NST-VB latches are instantiated by name in the RTL.
module \$_DLATCH_P_ (input E, input D, output Q);
  ogris_cmos_lat_x1 _TECHMAP_REPLACE_ (.D(D), .GATE(E), .Q(Q));
endmodule

module \$_DLATCH_N_ (input E, input D, output Q);
  wire en;
  ogris_cmos_inv_x1 inv (.A(E), .Y(en));
  ogris_cmos_lat_x1 _TECHMAP_REPLACE_ (.D(D), .GATE(en), .Q(Q));
endmodule
