// instance without its B1 pin

module kit_adder(A, B, CI, S, CO);
  input A;
  input B;
  input CI;
  output S;
  output CO;
  toyaoi_1 carry_gate (
    .A1(A),
    .A2(B),
    .B1(CI),
    .Y(CO)
  );
  toyaoi_1 sum_gate (
    .A1(A),
    .A2(B),
    .Y(S)
  );
endmodule
