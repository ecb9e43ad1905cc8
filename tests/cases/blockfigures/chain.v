// Three-bit carry chain for the block figures check

module tiny_chain (a, b, ci, co);
  input [2:0] a, b;
  input ci;
  output co;

  wire [1:0] carry;

  tiny_fa_1 add_0 (.A(a[0]), .B(b[0]), .CI(ci), .CO(carry[0]));
  tiny_fx_1 add_1 (.A(a[1]), .B(b[1]), .CI(carry[0]), .CO(carry[1]));
  tiny_fa_1 add_2 (.A(a[2]), .B(b[2]), .CI(carry[1]), .CO(co));
endmodule
