// Umaret logic for d_cosim

`timescale 1ps / 1ps

`ifndef PRESET_RATIO
`define PRESET_RATIO 20
`endif
`ifndef PRESET_ALPHA_ACQ
`define PRESET_ALPHA_ACQ 52
`endif
`ifndef PRESET_ALPHA_TRK
`define PRESET_ALPHA_TRK 32
`endif
`ifndef PRESET_RHO_ACQ
`define PRESET_RHO_ACQ 32
`endif
`ifndef PRESET_RHO_TRK
`define PRESET_RHO_TRK 8
`endif
`ifndef PRESET_CONTROL
`define PRESET_CONTROL 4'b1001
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
`ifndef PRESET_GAIN
`define PRESET_GAIN 82
`endif
`ifndef PRESET_WINDOW
`define PRESET_WINDOW 8'h46
`endif
`ifndef PRESET_ENABLE
`define PRESET_ENABLE 0
`endif

module umaret_cosim (
  input  [119:0] din,
  output [95:0]  dout
);

  // Refuse the gain codes of the first logic
  // Their meaning changed, so a bench that still sets them would run with
  // the wrong loop gains and no warning.
`ifdef PRESET_ALPHA
  initial $fatal(1, "PRESET_ALPHA is no longer read, set PRESET_ALPHA_ACQ and PRESET_ALPHA_TRK");
`endif
`ifdef PRESET_RHO
  initial $fatal(1, "PRESET_RHO is no longer read, set PRESET_RHO_ACQ and PRESET_RHO_TRK");
`endif

  logic [7:0] rdata;

  umaret_logic #(
    .RATIO_RESET     (`PRESET_RATIO),
    .ALPHA_ACQ_RESET (`PRESET_ALPHA_ACQ),
    .ALPHA_TRK_RESET (`PRESET_ALPHA_TRK),
    .RHO_ACQ_RESET   (`PRESET_RHO_ACQ),
    .RHO_TRK_RESET   (`PRESET_RHO_TRK),
    .CONTROL_RESET   (`PRESET_CONTROL),
    .DELAY_RESET     (`PRESET_DELAY),
    .COARSE_RESET    (`PRESET_COARSE),
    .INTEG_RESET     (`PRESET_INTEG),
    .PERIOD_RESET    (`PRESET_PERIOD),
    .GAIN_RESET      (`PRESET_GAIN),
    .WINDOW_RESET    (`PRESET_WINDOW),
    .ENABLE_RESET    (`PRESET_ENABLE)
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
