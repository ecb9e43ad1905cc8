// Master check netlist: three adders, a mux, a latch with an escaped name and a buffer

module masters_small (a, b, ci, d, we, s, co, y);
  input [2:0] a, b;
  input ci, d, we;
  output [2:0] s;
  output co, y;

  wire [3:1] carry;
  wire q, z;

  sg13g2_dlhq_1 \cfg[0]  (.D(d), .GATE(we), .Q(q));
  mufar_rmux4_1 mux_0 (.D0(ci), .D1(a[0]), .D2(b[0]), .D3(d),
                       .S0(q), .S1(q), .S2(q), .S3(q), .Z(z));
  sg13g2_buf_1 zbuf_0 (.A(z), .X(y));

  /* carry chain */
  mufar_fa28_1 bit_0 (.A(a[0]), .B(b[0]), .CI(ci), .S(s[0]), .CO(carry[1]));
  mufar_fa28_1 bit_1 (.A(a[1]), .B(b[1]), .CI(carry[1]), .S(s[1]), .CO(carry[2]));
  mufar_fa28_1 bit_2 (.A(a[2]), .B(b[2]), .CI(carry[2]), .S(s[2]), .CO(carry[3]));
  assign co = carry[3];
endmodule
