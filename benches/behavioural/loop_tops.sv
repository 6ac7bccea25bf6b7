// Co-simulation tops of the loop benches

`timescale 1ps / 1fs

// The Icarus bridge of ngspice packs each port into 32 bits, so every
// bus is split into ports of at most 28 bits here.

module loop_transistor (
  input         fref,
  input         rst_n,
  input  [5:0]  cv,
  input  [27:0] q_0,
  input  [27:0] q_1,
  input  [27:0] q_2,
  input  [27:0] q_3,
  output [6:0]  c,
  output [20:0] t_0,
  output [20:0] t_1,
  output [20:0] t_2,
  output [2:0]  f,
  output [5:0]  code,
  output        lock,
  output [15:0] phe
);

  wire [95:0] dout;

  umaret_cosim logic_cosim (
    .din  ({rst_n, cv, q_3, q_2, q_1, q_0, fref}),
    .dout (dout)
  );

  assign c = dout[6:0];
  assign {t_2, t_1, t_0} = dout[69:7];
  assign f = dout[72:70];
  assign code = dout[78:73];
  assign lock = dout[79];
  assign phe = dout[95:80];

endmodule
