// Umaret logic top

module umaret_logic #(
  parameter logic [4:0]  RATIO_RESET     = 5'd20,
  parameter logic [7:0]  ALPHA_ACQ_RESET = 8'd52,
  parameter logic [7:0]  ALPHA_TRK_RESET = 8'd32,
  parameter logic [7:0]  RHO_ACQ_RESET   = 8'd32,
  parameter logic [7:0]  RHO_TRK_RESET   = 8'd8,
  parameter logic [3:0]  CONTROL_RESET   = 4'b1001,
  parameter logic [5:0]  DELAY_RESET     = 6'd32,
  parameter logic [6:0]  COARSE_RESET    = 7'd64,
  parameter logic [15:0] INTEG_RESET     = 16'h8000,
  parameter logic [11:0] PERIOD_RESET    = 12'h500,
  parameter logic [7:0]  GAIN_RESET      = 8'd82,
  parameter logic [7:0]  WINDOW_RESET    = 8'h46,
  parameter logic        ENABLE_RESET    = 1'b0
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

  // Decode the bus
  logic [4:0]        ratio;
  logic              ratio_write;
  logic [7:0]        alpha_acq;
  logic [7:0]        alpha_trk;
  logic [7:0]        rho_acq;
  logic [7:0]        rho_trk;
  logic              calibration_enable;
  logic              delay_override;
  logic              gear_hold;
  logic              coarse_moves;
  logic [5:0]        delay_default;
  logic [6:0]        coarse_preset;
  logic [15:0]       integ_preset;
  logic [11:0]       period_preset;
  logic              preset_enable;
  logic              preset_load;
  logic [7:0]        gain_preset;
  logic signed [4:0] window_position;
  logic [2:0]        window_half_width;
  logic              preset_clear;
  logic [3:0]        state;
  logic [7:0]        gain;
  logic              calibration_done;
  logic              calibration_failed;
  logic [5:0]        parked;

  registers #(
    .RATIO_RESET     (RATIO_RESET),
    .ALPHA_ACQ_RESET (ALPHA_ACQ_RESET),
    .ALPHA_TRK_RESET (ALPHA_TRK_RESET),
    .RHO_ACQ_RESET   (RHO_ACQ_RESET),
    .RHO_TRK_RESET   (RHO_TRK_RESET),
    .CONTROL_RESET   (CONTROL_RESET),
    .DELAY_RESET     (DELAY_RESET),
    .COARSE_RESET    (COARSE_RESET),
    .INTEG_RESET     (INTEG_RESET),
    .PERIOD_RESET    (PERIOD_RESET),
    .GAIN_RESET      (GAIN_RESET),
    .WINDOW_RESET    (WINDOW_RESET),
    .ENABLE_RESET    (ENABLE_RESET)
  ) register_block (
    .fref               (fref),
    .rst_n              (reset_n),
    .addr               (addr),
    .wdata              (wdata),
    .we                 (we),
    .rdata              (rdata),
    .lock               (lock),
    .loss               (loss),
    .calibration_done   (calibration_done),
    .calibration_failed (calibration_failed),
    .state              (state),
    .parked             (parked),
    .delay_now          (delay),
    .coarse_now         (c),
    .gain_now           (gain),
    .preset_clear       (preset_clear),
    .ratio              (ratio),
    .ratio_write        (ratio_write),
    .alpha_acq          (alpha_acq),
    .alpha_trk          (alpha_trk),
    .rho_acq            (rho_acq),
    .rho_trk            (rho_trk),
    .calibration_enable (calibration_enable),
    .delay_override     (delay_override),
    .gear_hold          (gear_hold),
    .coarse_moves       (coarse_moves),
    .delay              (delay_default),
    .coarse_preset      (coarse_preset),
    .integ_preset       (integ_preset),
    .period_preset      (period_preset),
    .preset_enable      (preset_enable),
    .preset_load        (preset_load),
    .gain_preset        (gain_preset),
    .window_position    (window_position),
    .window_half_width  (window_half_width)
  );

  // Measure the phase
  logic               phe_valid;
  logic [15:0]        r_v;
  logic signed [12:0] eps;
  logic               hold_restart;

  phase_detector #(
    .PERIOD_RESET (PERIOD_RESET)
  ) detector (
    .fref              (fref),
    .rst_n             (reset_n),
    .restart           (hold_restart),
    .q                 (q),
    .cv                (cv),
    .ratio             (ratio),
    .period_preset     (period_preset),
    .preset_enable     (preset_enable),
    .lock              (lock),
    .window_position   (window_position),
    .window_half_width (window_half_width),
    .phe               (phe),
    .phe_valid         (phe_valid),
    .r_v               (r_v),
    .eps               (eps),
    .period            ()
  );

  // Search the band
  logic        band_start;
  logic        band_cancel;
  logic [1:0]  band_stage;
  logic        band_done;
  logic [6:0]  band_coarse;
  logic [15:0] band_word;
  logic [7:0]  band_gain;
  logic [15:0] coarse_step;

  band_search #(
    .GAIN_RESET (GAIN_RESET)
  ) search (
    .fref        (fref),
    .rst_n       (reset_n),
    .start       (band_start),
    .cancel      (band_cancel),
    .ratio       (ratio),
    .r_v         (r_v),
    .eps         (eps),
    .phe_valid   (phe_valid),
    .stage       (band_stage),
    .done        (band_done),
    .coarse      (band_coarse),
    .word        (band_word),
    .gain        (band_gain),
    .coarse_step (coarse_step)
  );

  // Normalise the gains to tracking units
  logic [3:0]        alpha_acq_mantissa;
  logic signed [3:0] alpha_acq_shift;
  logic [3:0]        alpha_trk_mantissa;
  logic signed [3:0] alpha_trk_shift;
  logic [3:0]        rho_acq_mantissa;
  logic signed [3:0] rho_acq_shift;
  logic [3:0]        rho_trk_mantissa;
  logic signed [3:0] rho_trk_shift;
  logic              gains_busy;

  assign gain = preset_enable ? gain_preset : band_gain;

  gain_normaliser #(
    .ALPHA_ACQ_RESET (ALPHA_ACQ_RESET),
    .ALPHA_TRK_RESET (ALPHA_TRK_RESET),
    .RHO_ACQ_RESET   (RHO_ACQ_RESET),
    .RHO_TRK_RESET   (RHO_TRK_RESET),
    .GAIN_RESET      (GAIN_RESET)
  ) normaliser (
    .fref               (fref),
    .rst_n              (reset_n),
    .alpha_acq          (alpha_acq),
    .alpha_trk          (alpha_trk),
    .rho_acq            (rho_acq),
    .rho_trk            (rho_trk),
    .gain               (gain),
    .alpha_acq_mantissa (alpha_acq_mantissa),
    .alpha_acq_shift    (alpha_acq_shift),
    .alpha_trk_mantissa (alpha_trk_mantissa),
    .alpha_trk_shift    (alpha_trk_shift),
    .rho_acq_mantissa   (rho_acq_mantissa),
    .rho_acq_shift      (rho_acq_shift),
    .rho_trk_mantissa   (rho_trk_mantissa),
    .rho_trk_shift      (rho_trk_shift),
    .busy               (gains_busy)
  );

  // Sequence the loop
  logic               hold;
  logic [15:0]        integ_load;
  logic signed [15:0] move_step;
  logic               coarse_move;
  logic [6:0]         coarse;
  logic               calibration_start;
  logic               calibration_busy;
  logic               tracking;
  logic [8:0]         word;

  sequencer #(
    .COARSE_RESET (COARSE_RESET),
    .ENABLE_RESET (ENABLE_RESET)
  ) control (
    .fref               (fref),
    .rst_n              (reset_n),
    .ratio_write        (ratio_write),
    .preset_load        (preset_load),
    .preset_enable      (preset_enable),
    .coarse_preset      (coarse_preset),
    .integ_preset       (integ_preset),
    .calibration_enable (calibration_enable),
    .delay_override     (delay_override),
    .coarse_moves       (coarse_moves),
    .band_start         (band_start),
    .band_cancel        (band_cancel),
    .band_stage         (band_stage),
    .band_done          (band_done),
    .band_coarse        (band_coarse),
    .band_word          (band_word),
    .coarse_step        (coarse_step),
    .gains_busy         (gains_busy),
    .lock               (lock),
    .tracking           (tracking),
    .word               (word),
    .hold               (hold),
    .restart            (hold_restart),
    .integ_load         (integ_load),
    .move_step          (move_step),
    .coarse_move        (coarse_move),
    .coarse             (coarse),
    .calibration_start  (calibration_start),
    .calibration_busy   (calibration_busy),
    .state              (state),
    .loss               (loss),
    .preset_clear       (preset_clear)
  );

  // Register the coarse code on the falling edge, with the tracking word
  always_ff @(negedge fref or negedge reset_n) begin
    if (!reset_n)
      c <= ENABLE_RESET ? COARSE_RESET : 7'd64;
    else
      c <= coarse;
  end

  // Filter the phase error
  loop_filter #(
    .INTEG_RESET (INTEG_RESET)
  ) filter (
    .fref               (fref),
    .rst_n              (reset_n),
    .load               (hold),
    .integ_preset       (integ_load),
    .coarse_move        (coarse_move),
    .coarse_step        (move_step),
    .phe                (phe),
    .phe_valid          (phe_valid),
    .lock               (lock),
    .gear_hold          (gear_hold),
    .alpha_acq_mantissa (alpha_acq_mantissa),
    .alpha_acq_shift    (alpha_acq_shift),
    .alpha_trk_mantissa (alpha_trk_mantissa),
    .alpha_trk_shift    (alpha_trk_shift),
    .rho_acq_mantissa   (rho_acq_mantissa),
    .rho_acq_shift      (rho_acq_shift),
    .rho_trk_mantissa   (rho_trk_mantissa),
    .rho_trk_shift      (rho_trk_shift),
    .t                  (t),
    .f                  (f),
    .word               (word),
    .integ              (),
    .tracking           (tracking)
  );

  // Detect lock, held while the sequencer holds the loop
  lock_detect lock_detector (
    .fref      (fref),
    .rst_n     (reset_n),
    .restart   (hold),
    .phe       (phe),
    .phe_valid (phe_valid),
    .r_v       (r_v),
    .ratio     (ratio),
    .lock      (lock),
    .loss      ()
  );

  // Calibrate the flyback delay
  logic [5:0] calibration_code;

  flyback_calibration calibration (
    .fref         (fref),
    .rst_n        (reset_n),
    .start        (calibration_start),
    .phe          (phe),
    .phe_valid    (phe_valid),
    .default_code (delay_default),
    .code         (calibration_code),
    .busy         (calibration_busy),
    .done         (calibration_done),
    .failed       (calibration_failed),
    .parked       (parked),
    .modulo       ()
  );

  // Select the delay code
  always_comb begin
    if (delay_override)
      delay = delay_default;
    else if (calibration_busy || (calibration_done && !calibration_failed))
      delay = calibration_code;
    else
      delay = delay_default;
  end

endmodule
