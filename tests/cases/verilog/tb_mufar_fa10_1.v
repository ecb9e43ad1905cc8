// mufar_fa10_1 model testbench

`timescale 1ns / 1ps

module tb;
  reg a, b, ci;
  wire s, co;
  integer k, errors;

  mufar_fa10_1 dut (.A(a), .B(b), .CI(ci), .S(s), .CO(co));

  initial begin
    errors = 0;
    for (k = 0; k < 8; k = k + 1) begin
      {a, b, ci} = k[2:0]; #1;
      $display("a=%b b=%b ci=%b s=%b co=%b", a, b, ci, s, co);
      if ({co, s} !== a + b + ci) errors = errors + 1;
    end
    $display("errors %0d", errors);
    $finish;
  end
endmodule
