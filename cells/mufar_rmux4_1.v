// mufar_rmux4_1 one-hot routing mux

`timescale 1ns / 1ps

module mufar_rmux4_1 (D0, D1, D2, D3, S0, S1, S2, S3, Z);
  input D0, D1, D2, D3;
  input S0, S1, S2, S3;
  output Z;

  wire [3:0] select = {S3, S2, S1, S0};
  wire [3:0] data = {D3, D2, D1, D0};

  // Drive x for two selects high: the pass gates fight and Z sits mid-rail.
  assign Z = (select == 4'b0000) ? 1'bz :
             (select == 4'b0001) ? data[0] :
             (select == 4'b0010) ? data[1] :
             (select == 4'b0100) ? data[2] :
             (select == 4'b1000) ? data[3] : 1'bx;
endmodule
