// Kit full adder

module kit_adder(A, B, CI, S, CO);
  input A, B, CI;
  output S, CO;

  assign {CO, S} = A + B + CI;
endmodule
