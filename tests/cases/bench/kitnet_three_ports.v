// half adder, without the carry ports

module kit_adder(A, B, S);
  input A;
  input B;
  output S;
  toyaoi_1 sum_gate (
    .A1(A),
    .A2(B),
    .B1(A),
    .Y(S)
  );
endmodule
