// mufar_faserf_1 full adder

`timescale 1ns / 1ps

// The transistors leave CO near 0.4 V for A = B = 1 (see doc/cells.rst), where this
// model gives 1. Timing holds only the arcs whose output crosses 50 %.
module mufar_faserf_1 (A, B, CI, S, CO);
  input A, B, CI;
  output S, CO;

  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (CI & (A | B));
endmodule
