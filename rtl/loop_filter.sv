// Loop filter

module loop_filter #(
  parameter logic [15:0] INTEG_RESET = 16'h8000
) (
  input  logic               fref,
  input  logic               rst_n,
  input  logic               load,
  input  logic [15:0]        integ_preset,
  input  logic signed [15:0] coarse_step,
  input  logic               coarse_move,

  input  logic signed [15:0] phe,
  input  logic               phe_valid,
  input  logic               lock,
  input  logic               gear_hold,

  input  logic [3:0]         alpha_acq_mantissa,
  input  logic signed [3:0]  alpha_acq_shift,
  input  logic [3:0]         alpha_trk_mantissa,
  input  logic signed [3:0]  alpha_trk_shift,
  input  logic [3:0]         rho_acq_mantissa,
  input  logic signed [3:0]  rho_acq_shift,
  input  logic [3:0]         rho_trk_mantissa,
  input  logic signed [3:0]  rho_trk_shift,

  output logic [62:0]        t,
  output logic [2:0]         f,
  output logic [8:0]         word,
  output logic [15:0]        integ,
  output logic               tracking
);

  // Integrator width
  // The integrator keeps 21 fraction bits of a tracking unit, enough for the
  // smallest gain (2^-11) on one PHE step (2^-10 cycle), so no gain rounds a
  // term. integ shows its top 16 bits (6.10).
  localparam int FRACTION = 21;
  localparam int WIDTH = 6 + FRACTION;
  localparam int TERM = WIDTH + 11;
  localparam logic [WIDTH-1:0] INTEG_FULL_RESET = {INTEG_RESET, 11'b0};
  localparam logic [WIDTH-1:0] INTEG_LIMIT = '1;
  localparam logic [8:0]  WORD_RESET = INTEG_RESET[15:7];
  localparam logic [62:0] THERM_RESET = 63'((64'd1 << WORD_RESET[8:3]) - 64'd1);

  // Scale PHE by one gain, m * 2^(s-3) tracking units a cycle
  // PHE carries 10 fraction bits, so the product carries 21 after a shift
  // of s + 8, which ranges from 0 to 15.
  function automatic logic signed [TERM-1:0] scale(input logic signed [15:0] value,
                                                   input logic [3:0] mantissa,
                                                   input logic signed [3:0] shift);
    logic signed [20:0] product;
    product = value * $signed({1'b0, mantissa});
    return TERM'(product) <<< (4'(shift) + 4'd8);
  endfunction

  // Choose the gear
  logic [16:0] phe_magnitude;
  logic        to_tracking;
  logic        to_acquisition;
  logic        tracking_next;

  assign phe_magnitude  = (phe < 0) ? 17'(-17'(phe)) : 17'(phe);
  assign to_tracking    = !tracking && lock && !gear_hold && phe_magnitude < 17'd64;
  assign to_acquisition = tracking && (!lock || gear_hold);
  assign tracking_next  = (tracking || to_tracking) && !to_acquisition;

  // Sum the paths
  // PHE > 0 means CKV lags, and a higher word slows the DCO, so both paths
  // subtract. A gear change adds the step of the proportional term to the
  // integrator, so the word is the same either side of the shift. A coarse
  // move adds its step to the integrator on the same edge as the new coarse
  // code, so the frequency does not jump.
  logic signed [TERM-1:0] proportional;
  logic signed [TERM-1:0] proportional_now;
  logic signed [TERM-1:0] proportional_next;
  logic signed [TERM-1:0] integral_step;
  logic signed [TERM-1:0] base;
  logic signed [TERM-1:0] word_wide;
  logic signed [TERM-1:0] integ_wide;
  logic [WIDTH-1:0]       integ_full;
  logic [WIDTH-1:0]       integ_next;
  logic [8:0]             word_next;
  logic [8:0]             word_bits;
  logic [WIDTH-1:0]       integ_bits;

  assign word_bits  = word_wide[WIDTH-1 -: 9];
  assign integ_bits = integ_wide[WIDTH-1:0];

  always_comb begin
    proportional_now  = tracking ? scale(phe, alpha_trk_mantissa, alpha_trk_shift)
                                 : scale(phe, alpha_acq_mantissa, alpha_acq_shift);
    proportional_next = tracking_next ? scale(phe, alpha_trk_mantissa, alpha_trk_shift)
                                      : scale(phe, alpha_acq_mantissa, alpha_acq_shift);
    integral_step     = tracking_next ? scale(phe, rho_trk_mantissa, rho_trk_shift)
                                      : scale(phe, rho_acq_mantissa, rho_acq_shift);

    base = TERM'($signed({1'b0, integ_full}));
    if (coarse_move)
      base = base + (TERM'(coarse_step) <<< (FRACTION - 10));

    if (phe_valid) begin
      word_wide  = base - proportional_now;
      integ_wide = base - proportional_now + proportional_next - integral_step;
    end else begin
      word_wide  = base - proportional;
      integ_wide = base;
    end

    // Clamp at the ends
    if (word_wide < 0)
      word_next = '0;
    else if (word_wide > TERM'($signed({1'b0, INTEG_LIMIT})))
      word_next = 9'd511;
    else
      word_next = word_bits;

    if (integ_wide < 0)
      integ_next = '0;
    else if (integ_wide > TERM'($signed({1'b0, INTEG_LIMIT})))
      integ_next = INTEG_LIMIT;
    else
      integ_next = integ_bits;
  end

  assign integ = integ_full[WIDTH-1 -: 16];

  // Update on the falling edge
  // PHE is registered on the rising edge, so the word changes half a
  // reference cycle later, away from the TDC's sampling edge.
  always_ff @(negedge fref or negedge rst_n) begin
    if (!rst_n) begin
      integ_full   <= INTEG_FULL_RESET;
      proportional <= '0;
      tracking     <= 1'b0;
      word         <= WORD_RESET;
      t            <= THERM_RESET;
      f            <= WORD_RESET[2:0];
    end else if (load) begin
      integ_full   <= {integ_preset, 11'b0};
      proportional <= '0;
      tracking     <= 1'b0;
      word         <= integ_preset[15:7];
      t            <= 63'((64'd1 << integ_preset[15:10]) - 64'd1);
      f            <= integ_preset[9:7];
    end else if (phe_valid || coarse_move) begin
      integ_full <= integ_next;
      word       <= word_next;
      t          <= 63'((64'd1 << word_next[8:3]) - 64'd1);
      f          <= word_next[2:0];
      if (phe_valid) begin
        proportional <= proportional_next;
        tracking     <= tracking_next;
      end
    end
  end

endmodule
