// mufar_rmux4_1 model testbench

`timescale 1ns / 1ps

module tb;
  reg [3:0] d, s;
  wire z;
  integer k, errors;

  mufar_rmux4_1 dut (.D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]),
                     .S0(s[0]), .S1(s[1]), .S2(s[2]), .S3(s[3]), .Z(z));

  initial begin
    errors = 0;

    // no select high
    d = 4'b1010; s = 4'b0000; #1;
    $display("none z=%b", z);
    if (z !== 1'bz) errors = errors + 1;

    // each select alone passes its data input, at both levels
    for (k = 0; k < 4; k = k + 1) begin
      s = 4'b0001 << k;
      d = 4'b0000; d[k] = 1'b1; #1;
      $display("one s=%b d=%b z=%b", s, d, z);
      if (z !== 1'b1) errors = errors + 1;
      d = 4'b1111; d[k] = 1'b0; #1;
      $display("one s=%b d=%b z=%b", s, d, z);
      if (z !== 1'b0) errors = errors + 1;
    end

    // two selects high fight
    s = 4'b0011; d = 4'b0001; #1;
    $display("two s=%b d=%b z=%b", s, d, z);
    if (z !== 1'bx) errors = errors + 1;
    s = 4'b1001; d = 4'b1001; #1;
    $display("two s=%b d=%b z=%b", s, d, z);
    if (z !== 1'bx) errors = errors + 1;

    $display("errors %0d", errors);
    $finish;
  end
endmodule
