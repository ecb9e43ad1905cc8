// Mufar demo block: carry chain and configured switch box

module mufar_block (a, b, ci, x, cfg_d, cfg_we, s, co, y);
  input [3:0] a, b;
  input ci;
  input [3:0] x;
  input [3:0] cfg_d;
  input [3:0] cfg_we;
  output [3:0] s;
  output co;
  output [1:0] y;

  wire [4:0] carry;
  wire [3:0] z;
  wire [3:0] zb;
  wire [15:0] sel;

  // configuration storage, one word of four selects for each mux
  sg13g2_dlhq_1 cfg_0_0 (.D(cfg_d[0]), .GATE(cfg_we[0]), .Q(sel[0]));
  sg13g2_dlhq_1 cfg_0_1 (.D(cfg_d[1]), .GATE(cfg_we[0]), .Q(sel[1]));
  sg13g2_dlhq_1 cfg_0_2 (.D(cfg_d[2]), .GATE(cfg_we[0]), .Q(sel[2]));
  sg13g2_dlhq_1 cfg_0_3 (.D(cfg_d[3]), .GATE(cfg_we[0]), .Q(sel[3]));
  sg13g2_dlhq_1 cfg_1_0 (.D(cfg_d[0]), .GATE(cfg_we[1]), .Q(sel[4]));
  sg13g2_dlhq_1 cfg_1_1 (.D(cfg_d[1]), .GATE(cfg_we[1]), .Q(sel[5]));
  sg13g2_dlhq_1 cfg_1_2 (.D(cfg_d[2]), .GATE(cfg_we[1]), .Q(sel[6]));
  sg13g2_dlhq_1 cfg_1_3 (.D(cfg_d[3]), .GATE(cfg_we[1]), .Q(sel[7]));
  sg13g2_dlhq_1 cfg_2_0 (.D(cfg_d[0]), .GATE(cfg_we[2]), .Q(sel[8]));
  sg13g2_dlhq_1 cfg_2_1 (.D(cfg_d[1]), .GATE(cfg_we[2]), .Q(sel[9]));
  sg13g2_dlhq_1 cfg_2_2 (.D(cfg_d[2]), .GATE(cfg_we[2]), .Q(sel[10]));
  sg13g2_dlhq_1 cfg_2_3 (.D(cfg_d[3]), .GATE(cfg_we[2]), .Q(sel[11]));
  sg13g2_dlhq_1 cfg_3_0 (.D(cfg_d[0]), .GATE(cfg_we[3]), .Q(sel[12]));
  sg13g2_dlhq_1 cfg_3_1 (.D(cfg_d[1]), .GATE(cfg_we[3]), .Q(sel[13]));
  sg13g2_dlhq_1 cfg_3_2 (.D(cfg_d[2]), .GATE(cfg_we[3]), .Q(sel[14]));
  sg13g2_dlhq_1 cfg_3_3 (.D(cfg_d[3]), .GATE(cfg_we[3]), .Q(sel[15]));

  // switch box
  // mux 0 picks the chain's carry in, mux 1 the A input of bit 2
  mufar_rmux4_1 mux_0 (.D0(ci), .D1(x[0]), .D2(x[1]), .D3(x[2]),
                       .S0(sel[0]), .S1(sel[1]), .S2(sel[2]), .S3(sel[3]), .Z(z[0]));
  mufar_rmux4_1 mux_1 (.D0(a[2]), .D1(x[1]), .D2(x[2]), .D3(x[3]),
                       .S0(sel[4]), .S1(sel[5]), .S2(sel[6]), .S3(sel[7]), .Z(z[1]));
  // muxes 2 and 3 route chain results to the block outputs
  mufar_rmux4_1 mux_2 (.D0(s[0]), .D1(s[1]), .D2(s[2]), .D3(s[3]),
                       .S0(sel[8]), .S1(sel[9]), .S2(sel[10]), .S3(sel[11]), .Z(z[2]));
  mufar_rmux4_1 mux_3 (.D0(carry[4]), .D1(s[3]), .D2(x[3]), .D3(ci),
                       .S0(sel[12]), .S1(sel[13]), .S2(sel[14]), .S3(sel[15]), .Z(z[3]));

  // restoring buffers behind the muxes
  sg13g2_buf_1 zbuf_0 (.A(z[0]), .X(zb[0]));
  sg13g2_buf_1 zbuf_1 (.A(z[1]), .X(zb[1]));
  sg13g2_buf_1 zbuf_2 (.A(z[2]), .X(zb[2]));
  sg13g2_buf_1 zbuf_3 (.A(z[3]), .X(zb[3]));

  assign carry[0] = zb[0];
  assign y[0] = zb[2];
  assign y[1] = zb[3];
  assign co = carry[4];

  // carry chain, one adder kind for each bit once the others are drawn
  mufar_fa28_1 bit_0 (.A(a[0]), .B(b[0]), .CI(carry[0]), .S(s[0]), .CO(carry[1]));
  mufar_fa28_1 bit_1 (.A(a[1]), .B(b[1]), .CI(carry[1]), .S(s[1]), .CO(carry[2]));
  mufar_faserf_1 bit_2 (.A(zb[1]), .B(b[2]), .CI(carry[2]), .S(s[2]), .CO(carry[3]));
  mufar_fa28_1 bit_3 (.A(a[3]), .B(b[3]), .CI(carry[3]), .S(s[3]), .CO(carry[4]));
endmodule
