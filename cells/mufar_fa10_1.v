// mufar_fa10_1 full adder

`timescale 1ns / 1ps

module mufar_fa10_1 (A, B, CI, S, CO);
  input A, B, CI;
  output S, CO;

  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (CI & (A | B));
endmodule
