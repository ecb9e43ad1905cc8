// cell of a kit that has no extracted netlist

module kit_adder(A, B, CI, S, CO);
  input A;
  input B;
  input CI;
  output S;
  output CO;
  nokit_fa_1 adder (
    .A(A),
    .B(B),
    .CI(CI),
    .S(S),
    .CO(CO)
  );
endmodule
