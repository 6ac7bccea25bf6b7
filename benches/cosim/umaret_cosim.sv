// Umaret logic for d_cosim

`timescale 1ps / 1ps

`ifndef PRESET_RATIO
`define PRESET_RATIO 20
`endif
`ifndef PRESET_ALPHA
`define PRESET_ALPHA 8'hCD
`endif
`ifndef PRESET_RHO
`define PRESET_RHO 8'h79
`endif
`ifndef PRESET_DELAY
`define PRESET_DELAY 32
`endif
`ifndef PRESET_COARSE
`define PRESET_COARSE 64
`endif
`ifndef PRESET_INTEG
`define PRESET_INTEG 16'h8000
`endif
`ifndef PRESET_PERIOD
`define PRESET_PERIOD 12'h500
`endif
`ifndef PRESET_ENABLE
`define PRESET_ENABLE 0
`endif

module umaret_cosim (
  input  [119:0] din,
  output [95:0]  dout
);

  logic [7:0] rdata;

  umaret_logic #(
    .RATIO_RESET  (`PRESET_RATIO),
    .ALPHA_RESET  (`PRESET_ALPHA),
    .RHO_RESET    (`PRESET_RHO),
    .DELAY_RESET  (`PRESET_DELAY),
    .COARSE_RESET (`PRESET_COARSE),
    .INTEG_RESET  (`PRESET_INTEG),
    .PERIOD_RESET (`PRESET_PERIOD),
    .ENABLE_RESET (`PRESET_ENABLE)
  ) logic_top (
    .fref  (din[0]),
    .rst_n (din[119]),
    .q     (din[112:1]),
    .cv    (din[118:113]),
    // Hold the register bus idle
    .addr  (4'd0),
    .wdata (8'd0),
    .we    (1'b0),
    .rdata (rdata),
    .c     (dout[6:0]),
    .t     (dout[69:7]),
    .f     (dout[72:70]),
    .delay (dout[78:73]),
    .lock  (dout[79]),
    .loss  (),
    .phe   (dout[95:80])
  );

endmodule
