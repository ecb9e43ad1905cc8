// full adder with a continuous assignment

module kit_adder(A, B, CI, S, CO);
  input A;
  input B;
  input CI;
  output S;
  output CO;
  wire carry;
  toyaoi_1 carry_gate (
    .A1(A),
    .A2(B),
    .B1(CI),
    .Y(carry)
  );
  assign CO = carry;
  assign S = A ^ B ^ CI;
endmodule
