// Umaret logic top

module umaret_logic #(
  parameter logic [4:0]  RATIO_RESET  = 5'd20,
  parameter logic [7:0]  ALPHA_RESET  = 8'hCD,
  parameter logic [7:0]  RHO_RESET    = 8'h79,
  parameter logic [5:0]  DELAY_RESET  = 6'd32,
  parameter logic [6:0]  COARSE_RESET = 7'd64,
  parameter logic [15:0] INTEG_RESET  = 16'h8000,
  parameter logic [11:0] PERIOD_RESET = 12'h500,
  parameter logic        ENABLE_RESET = 1'b0
) (
  input  logic               fref,
  input  logic               rst_n,

  input  logic [111:0]       q,
  input  logic [5:0]         cv,

  input  logic [3:0]         addr,
  input  logic [7:0]         wdata,
  input  logic               we,
  output logic [7:0]         rdata,

  output logic [6:0]         c,
  output logic [62:0]        t,
  output logic [2:0]         f,
  output logic [5:0]         delay,
  output logic               lock,
  output logic               loss,
  output logic signed [15:0] phe
);

  // Release reset on a rising edge
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge fref or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Registers
  logic [4:0]  ratio;
  logic [3:0]  alpha_acq;
  logic [3:0]  alpha_trk;
  logic [3:0]  rho_acq;
  logic [3:0]  rho_trk;
  logic [6:0]  coarse_preset;
  logic [15:0] integ_preset;
  logic [11:0] period_preset;
  logic        preset_enable;
  logic        preset_load;

  registers #(
    .RATIO_RESET  (RATIO_RESET),
    .ALPHA_RESET  (ALPHA_RESET),
    .RHO_RESET    (RHO_RESET),
    .DELAY_RESET  (DELAY_RESET),
    .COARSE_RESET (COARSE_RESET),
    .INTEG_RESET  (INTEG_RESET),
    .PERIOD_RESET (PERIOD_RESET),
    .ENABLE_RESET (ENABLE_RESET)
  ) register_block (
    .fref          (fref),
    .rst_n         (reset_n),
    .addr          (addr),
    .wdata         (wdata),
    .we            (we),
    .rdata         (rdata),
    .lock          (lock),
    .loss          (loss),
    .coarse_now    (c),
    .ratio         (ratio),
    .alpha_acq     (alpha_acq),
    .alpha_trk     (alpha_trk),
    .rho_acq       (rho_acq),
    .rho_trk       (rho_trk),
    .delay         (delay),
    .coarse_preset (coarse_preset),
    .integ_preset  (integ_preset),
    .period_preset (period_preset),
    .preset_enable (preset_enable),
    .preset_load   (preset_load)
  );

  // Coarse code straight from its register
  assign c = coarse_preset;

  // Phase detector
  logic        phe_valid;
  logic [15:0] r_v;
  logic [11:0] period;

  phase_detector #(
    .PERIOD_RESET (PERIOD_RESET)
  ) detector (
    .fref          (fref),
    .rst_n         (reset_n),
    .restart       (preset_load),
    .q             (q),
    .cv            (cv),
    .ratio         (ratio),
    .period_preset (period_preset),
    .preset_enable (preset_enable),
    .lock          (lock),
    .phe           (phe),
    .phe_valid     (phe_valid),
    .r_v           (r_v),
    .period        (period)
  );

  // Loop filter
  logic [8:0]  word;
  logic [15:0] integ;
  logic        tracking;

  loop_filter #(
    .INTEG_RESET (INTEG_RESET)
  ) filter (
    .fref         (fref),
    .rst_n        (reset_n),
    .load         (preset_load),
    .integ_preset (integ_preset),
    .phe          (phe),
    .phe_valid    (phe_valid),
    .lock         (lock),
    .alpha_acq    (alpha_acq),
    .alpha_trk    (alpha_trk),
    .rho_acq      (rho_acq),
    .rho_trk      (rho_trk),
    .t            (t),
    .f            (f),
    .word         (word),
    .integ        (integ),
    .tracking     (tracking)
  );

  // Lock detector
  lock_detect lock_detector (
    .fref      (fref),
    .rst_n     (reset_n),
    .restart   (preset_load),
    .phe       (phe),
    .phe_valid (phe_valid),
    .r_v       (r_v),
    .ratio     (ratio),
    .lock      (lock),
    .loss      (loss)
  );

endmodule
