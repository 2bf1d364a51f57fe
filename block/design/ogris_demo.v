// OGRIS block demonstrator, written in this project.
// Every OGRIS logic cell once at least: per family a chain inv x8..x1 -> buf x1..x8 -> clkbuf
// x1..x8 from an input to an output, IO paths timed against clk (inverters in falling drive:
// each drives no more than its Liberty max_capacitance); tie cells on outputs.
// A two-phase chain of 37 latches (12 per document topology: CMOS inferred and mapped by
// LATCH_MAP_FILE, ST and NST-VB by name; then one ogris_dice_lat_x1), clk/phi2 clock trees
// built by CTS from CTS_BUF_LIST.
module ogris_demo (
  input  wire clk,
  input  wire [2:0] a,
  output wire [2:0] y,
  output wire hi, lo,
  input  wire phi2, input wire d, output wire q
);
  // cmos
  wire [12:0] cmos_n;
  assign cmos_n[0] = a[0];
  (* keep *) ogris_cmos_inv_x1 u_cmos_inv_x1 (.A(cmos_n[3]), .Y(cmos_n[4]));
  (* keep *) ogris_cmos_inv_x2 u_cmos_inv_x2 (.A(cmos_n[2]), .Y(cmos_n[3]));
  (* keep *) ogris_cmos_inv_x4 u_cmos_inv_x4 (.A(cmos_n[1]), .Y(cmos_n[2]));
  (* keep *) ogris_cmos_inv_x8 u_cmos_inv_x8 (.A(cmos_n[0]), .Y(cmos_n[1]));
  (* keep *) ogris_cmos_buf_x1 u_cmos_buf_x1 (.A(cmos_n[4]), .X(cmos_n[5]));
  (* keep *) ogris_cmos_buf_x2 u_cmos_buf_x2 (.A(cmos_n[5]), .X(cmos_n[6]));
  (* keep *) ogris_cmos_buf_x4 u_cmos_buf_x4 (.A(cmos_n[6]), .X(cmos_n[7]));
  (* keep *) ogris_cmos_buf_x8 u_cmos_buf_x8 (.A(cmos_n[7]), .X(cmos_n[8]));
  (* keep *) ogris_cmos_clkbuf_x1 u_cmos_clkbuf_x1 (.A(cmos_n[8]), .X(cmos_n[9]));
  (* keep *) ogris_cmos_clkbuf_x2 u_cmos_clkbuf_x2 (.A(cmos_n[9]), .X(cmos_n[10]));
  (* keep *) ogris_cmos_clkbuf_x4 u_cmos_clkbuf_x4 (.A(cmos_n[10]), .X(cmos_n[11]));
  (* keep *) ogris_cmos_clkbuf_x8 u_cmos_clkbuf_x8 (.A(cmos_n[11]), .X(cmos_n[12]));
  assign y[0] = cmos_n[12];
  // st
  wire [12:0] st_n;
  assign st_n[0] = a[1];
  (* keep *) ogris_st_inv_x1 u_st_inv_x1 (.A(st_n[3]), .Y(st_n[4]));
  (* keep *) ogris_st_inv_x2 u_st_inv_x2 (.A(st_n[2]), .Y(st_n[3]));
  (* keep *) ogris_st_inv_x4 u_st_inv_x4 (.A(st_n[1]), .Y(st_n[2]));
  (* keep *) ogris_st_inv_x8 u_st_inv_x8 (.A(st_n[0]), .Y(st_n[1]));
  (* keep *) ogris_st_buf_x1 u_st_buf_x1 (.A(st_n[4]), .X(st_n[5]));
  (* keep *) ogris_st_buf_x2 u_st_buf_x2 (.A(st_n[5]), .X(st_n[6]));
  (* keep *) ogris_st_buf_x4 u_st_buf_x4 (.A(st_n[6]), .X(st_n[7]));
  (* keep *) ogris_st_buf_x8 u_st_buf_x8 (.A(st_n[7]), .X(st_n[8]));
  (* keep *) ogris_st_clkbuf_x1 u_st_clkbuf_x1 (.A(st_n[8]), .X(st_n[9]));
  (* keep *) ogris_st_clkbuf_x2 u_st_clkbuf_x2 (.A(st_n[9]), .X(st_n[10]));
  (* keep *) ogris_st_clkbuf_x4 u_st_clkbuf_x4 (.A(st_n[10]), .X(st_n[11]));
  (* keep *) ogris_st_clkbuf_x8 u_st_clkbuf_x8 (.A(st_n[11]), .X(st_n[12]));
  assign y[1] = st_n[12];
  // nstvb
  wire [12:0] nstvb_n;
  assign nstvb_n[0] = a[2];
  (* keep *) ogris_nstvb_inv_x1 u_nstvb_inv_x1 (.A(nstvb_n[3]), .Y(nstvb_n[4]));
  (* keep *) ogris_nstvb_inv_x2 u_nstvb_inv_x2 (.A(nstvb_n[2]), .Y(nstvb_n[3]));
  (* keep *) ogris_nstvb_inv_x4 u_nstvb_inv_x4 (.A(nstvb_n[1]), .Y(nstvb_n[2]));
  (* keep *) ogris_nstvb_inv_x8 u_nstvb_inv_x8 (.A(nstvb_n[0]), .Y(nstvb_n[1]));
  (* keep *) ogris_nstvb_buf_x1 u_nstvb_buf_x1 (.A(nstvb_n[4]), .X(nstvb_n[5]));
  (* keep *) ogris_nstvb_buf_x2 u_nstvb_buf_x2 (.A(nstvb_n[5]), .X(nstvb_n[6]));
  (* keep *) ogris_nstvb_buf_x4 u_nstvb_buf_x4 (.A(nstvb_n[6]), .X(nstvb_n[7]));
  (* keep *) ogris_nstvb_buf_x8 u_nstvb_buf_x8 (.A(nstvb_n[7]), .X(nstvb_n[8]));
  (* keep *) ogris_nstvb_clkbuf_x1 u_nstvb_clkbuf_x1 (.A(nstvb_n[8]), .X(nstvb_n[9]));
  (* keep *) ogris_nstvb_clkbuf_x2 u_nstvb_clkbuf_x2 (.A(nstvb_n[9]), .X(nstvb_n[10]));
  (* keep *) ogris_nstvb_clkbuf_x4 u_nstvb_clkbuf_x4 (.A(nstvb_n[10]), .X(nstvb_n[11]));
  (* keep *) ogris_nstvb_clkbuf_x8 u_nstvb_clkbuf_x8 (.A(nstvb_n[11]), .X(nstvb_n[12]));
  assign y[2] = nstvb_n[12];
  (* keep *) ogris_tiehi u_tiehi (.HI(hi));
  (* keep *) ogris_tielo u_tielo (.LO(lo));
  // two-phase shift register: even latches open on clk (phi1), odd ones on phi2
  localparam N = 37;
  wire [N:0] s;
  assign s[0] = d;
  genvar j;
  generate for (j = 0; j < N; j = j + 1) begin : lat
    wire g = (j % 2 == 0) ? clk : phi2;
    if (j < 12) begin : cmos
      reg r;
      always @* if (g) r = s[j];
      assign s[j+1] = r;
    end else if (j < 24) begin : st
      (* keep *) ogris_st_lat_x1 u (.D(s[j]), .GATE(g), .Q(s[j+1]));
    end else if (j < 36) begin : nstvb
      (* keep *) ogris_nstvb_lat_x1 u (.D(s[j]), .GATE(g), .Q(s[j+1]));
    end else begin : dice
      (* keep *) ogris_dice_lat_x1 u (.D(s[j]), .GATE(g), .Q(s[j+1]));
    end
  end endgenerate
  assign q = s[N];
endmodule
