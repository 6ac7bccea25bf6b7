// Loop filter

module loop_filter #(
  parameter logic [15:0] INTEG_RESET = 16'h8000
) (
  input  logic               fref,
  input  logic               rst_n,
  input  logic               load,
  input  logic [15:0]        integ_preset,

  input  logic signed [15:0] phe,
  input  logic               phe_valid,
  input  logic               lock,

  input  logic [3:0]         alpha_acq,
  input  logic [3:0]         alpha_trk,
  input  logic [3:0]         rho_acq,
  input  logic [3:0]         rho_trk,

  output logic [62:0]        t,
  output logic [2:0]         f,
  output logic [8:0]         word,
  output logic [15:0]        integ,
  output logic               tracking
);

  localparam logic [8:0]  WORD_RESET = INTEG_RESET[15:7];
  localparam logic [62:0] THERM_RESET = 63'((64'd1 << WORD_RESET[8:3]) - 64'd1);

  // Gear one PHE term, 2^(code-8) tracking units per DCO cycle, 10 fraction bits
  function automatic logic signed [25:0] scale(input logic signed [15:0] value,
                                               input logic [3:0] code);
    if (code >= 4'd8)
      return 26'(value) <<< (code - 4'd8);
    else
      return 26'(value) >>> (4'd8 - code);
  endfunction

  // Choose the gear
  logic signed [16:0] phe_magnitude;
  logic               shift_down;
  logic               shift_up;
  logic               tracking_next;

  assign phe_magnitude = (phe < 0) ? -17'(phe) : 17'(phe);
  assign shift_down    = !tracking && lock && phe_magnitude < 17'sd64;
  assign shift_up      = tracking && !lock;
  assign tracking_next = (tracking || shift_down) && !shift_up;

  // Sum the paths
  // PHE > 0 means CKV lags, and a higher word slows the DCO, so both paths
  // subtract. A gear change adds the step of the proportional term to the
  // integrator, so the word is the same either side of the shift.
  logic signed [25:0] proportional_now;
  logic signed [25:0] proportional_next;
  logic signed [25:0] integral_step;
  logic signed [25:0] word_wide;
  logic signed [25:0] integ_wide;
  logic [15:0]        integ_next;
  logic [8:0]         word_next;
  logic [8:0]         word_bits;
  logic [15:0]        integ_bits;

  assign word_bits  = word_wide[15:7];
  assign integ_bits = integ_wide[15:0];

  always_comb begin
    proportional_now  = scale(phe, tracking ? alpha_trk : alpha_acq);
    proportional_next = scale(phe, tracking_next ? alpha_trk : alpha_acq);
    integral_step     = scale(phe, tracking_next ? rho_trk : rho_acq);

    word_wide  = $signed({10'b0, integ}) - proportional_now;
    integ_wide = $signed({10'b0, integ}) - proportional_now + proportional_next - integral_step;

    // Clamp at the ends
    if (word_wide < 0)
      word_next = '0;
    else if (word_wide > 26'sd65535)
      word_next = 9'd511;
    else
      word_next = word_bits;

    if (integ_wide < 0)
      integ_next = '0;
    else if (integ_wide > 26'sd65535)
      integ_next = 16'hffff;
    else
      integ_next = integ_bits;
  end

  // Update on the falling edge
  // PHE is registered on the rising edge, so the word changes half a
  // reference cycle later, away from the TDC's sampling edge.
  always_ff @(negedge fref or negedge rst_n) begin
    if (!rst_n) begin
      integ    <= INTEG_RESET;
      tracking <= 1'b0;
      word     <= WORD_RESET;
      t        <= THERM_RESET;
      f        <= WORD_RESET[2:0];
    end else if (load) begin
      integ    <= integ_preset;
      tracking <= 1'b0;
      word     <= integ_preset[15:7];
      t        <= 63'((64'd1 << integ_preset[15:10]) - 64'd1);
      f        <= integ_preset[9:7];
    end else if (phe_valid) begin
      integ    <= integ_next;
      tracking <= tracking_next;
      word     <= word_next;
      t        <= 63'((64'd1 << word_next[8:3]) - 64'd1);
      f        <= word_next[2:0];
    end
  end

endmodule
