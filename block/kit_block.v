// Kit-only baseline of the Mufar demo block

module kit_block (a, b, ci, x, cfg_d, cfg_we, s, co, y);
  input [3:0] a, b;
  input ci;
  input [3:0] x;
  input [3:0] cfg_d;
  input [3:0] cfg_we;
  output [3:0] s;
  output co;
  output [1:0] y;

  reg [3:0] sel_0, sel_1, sel_2, sel_3;
  wire [3:0] z;

  // configuration latches, transparent while their write enable is high
  always @* if (cfg_we[0]) sel_0 = cfg_d;
  always @* if (cfg_we[1]) sel_1 = cfg_d;
  always @* if (cfg_we[2]) sel_2 = cfg_d;
  always @* if (cfg_we[3]) sel_3 = cfg_d;

  // one-hot muxes with the Mufar block's data inputs
  assign z[0] = |(sel_0 & {x[2], x[1], x[0], ci});
  assign z[1] = |(sel_1 & {x[3], x[2], x[1], a[2]});
  assign z[2] = |(sel_2 & s);
  assign z[3] = |(sel_3 & {ci, x[3], s[3], co});

  // carry chain
  assign {co, s} = {a[3], z[1], a[1:0]} + b + z[0];

  assign y = z[3:2];
endmodule
