// two made-up cells, pins listed out of port order

module kit_adder(A, B, CI, S, CO);
  input A;
  input B;
  input CI;
  output S;
  output CO;
  wire middle;
  toyaoi_1 first (
    .Y(middle),
    .B1(CI),
    .A1(A),
    .A2(B)
  );
  toyaoi_1 second (.A2(middle), .Y(CO), .A1(B), .B1(CI));
  toyaoi_1 third (
    .B1(middle),
    .A2(CI),
    .A1(A),
    .Y(S)
  );
endmodule
