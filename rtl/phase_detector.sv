// Phase detector

// Count, retimer and TDC relation. Let R be the number of CKV rising edges
// up to the FREF rising edge. The retimer captures the count at the second
// CKV falling edge after FREF, so cv = R + 1 when FREF falls in the CKV high
// phase (q0 = 1) and cv = R + 2 in the low phase (q0 = 0). R_V = cv - 1 in
// the low phase and cv in the high phase is then the index of the first
// rising edge after FREF. The retimer sees FREF window_position stages later
// than the TDC does, so the phase that matters here is the one at that
// offset, which differs from q0 only near a falling edge. The decoder's rise
// index counts the stages since the last rising edge, so the fraction of a
// period from FREF to rising edge R_V is eps = 1 - (rise + 1/2) / T, and the
// CKV phase at FREF is R_V - eps.

module phase_detector #(
  parameter logic [11:0] PERIOD_RESET = 12'h500
) (
  input  logic               fref,
  input  logic               rst_n,
  input  logic               restart,

  input  logic [111:0]       q,
  input  logic [5:0]         cv,

  input  logic [4:0]         ratio,
  input  logic [11:0]        period_preset,
  input  logic               preset_enable,
  input  logic               lock,
  input  logic signed [4:0]  window_position,
  input  logic [2:0]         window_half_width,

  output logic signed [15:0] phe,
  output logic               phe_valid,
  output logic [15:0]        r_v,
  output logic signed [12:0] eps,
  output logic [11:0]        period
);

  localparam logic [11:0] PERIOD_MIN = 12'd512;
  localparam logic [11:0] PERIOD_START =
    (PERIOD_RESET < PERIOD_MIN) ? PERIOD_MIN : PERIOD_RESET;
  localparam logic [13:0] RECIP_RESET = 14'((1 << 22) / PERIOD_START);
  localparam logic [10:0] HALF_RESET = 11'(PERIOD_START >> 1);

  // Capture on the falling edge
  // The TDC word settles about 0.15 ns and the count 1 to 2.5 ns after FREF
  // rises, so both are taken half a reference cycle later.
  logic [111:0] q_held;
  logic [5:0]   cv_held;
  logic         held_valid;

  always_ff @(negedge fref or negedge rst_n) begin
    if (!rst_n) begin
      q_held     <= '0;
      cv_held    <= '0;
      held_valid <= 1'b0;
    end else begin
      q_held     <= q;
      cv_held    <= cv;
      held_valid <= 1'b1;
    end
  end

  // Decode the TDC word
  logic [6:0] rise;
  logic [6:0] fall;
  logic       rise_valid;
  logic       fall_valid;
  logic       phase_low;

  tdc_decoder decoder (
    .q          (q_held),
    .rise       (rise),
    .rise_valid (rise_valid),
    .fall       (fall),
    .fall_valid (fall_valid)
  );

  assign phase_low = !q_held[0];

  // Average the high and low times
  logic [10:0] high_time;
  logic [10:0] low_time;
  logic [11:0] period_sum;
  logic [10:0] spacing;
  logic        averaging;

  assign spacing    = phase_low ? {rise - fall, 4'b0} : {fall - rise, 4'b0};
  assign averaging  = !preset_enable && !lock && rise_valid && fall_valid;
  assign period_sum = 12'(high_time) + 12'(low_time);

  logic signed [12:0] high_step;
  logic signed [12:0] low_step;

  assign high_step = ($signed({2'b0, spacing}) - $signed({2'b0, high_time}) + 13'sd4) >>> 3;
  assign low_step  = ($signed({2'b0, spacing}) - $signed({2'b0, low_time}) + 13'sd4) >>> 3;

  always_ff @(posedge fref or negedge rst_n) begin
    if (!rst_n) begin
      high_time <= HALF_RESET;
      low_time  <= HALF_RESET;
    end else if (preset_enable) begin
      high_time <= 11'(period_preset >> 1);
      low_time  <= 11'(period_preset - (period_preset >> 1));
    end else if (averaging) begin
      if (phase_low)
        high_time <= 11'($signed({2'b0, high_time}) + high_step);
      else
        low_time  <= 11'($signed({2'b0, low_time}) + low_step);
    end
  end

  always_comb begin
    period = preset_enable ? period_preset : period_sum;
    if (period < PERIOD_MIN)
      period = PERIOD_MIN;
  end

  // Reciprocal of the period, one quotient bit a cycle
  // A new value lands 15 cycles after the period moves. That is fast enough
  // because the averages themselves move over about 8 cycles.
  logic [13:0] recip;
  logic [11:0] recip_period;
  logic [13:0] quotient;
  logic [12:0] remainder;
  logic [11:0] divisor;
  logic [3:0]  div_bit;
  logic        div_busy;
  logic [12:0] trial;

  assign trial = {remainder[11:0], 1'b0};

  always_ff @(posedge fref or negedge rst_n) begin
    if (!rst_n) begin
      recip     <= RECIP_RESET;
      recip_period <= PERIOD_START;
      quotient  <= '0;
      remainder <= '0;
      divisor   <= PERIOD_START;
      div_bit   <= '0;
      div_busy  <= 1'b0;
    end else if (!div_busy) begin
      divisor   <= period;
      remainder <= 13'd256;
      quotient  <= '0;
      div_bit   <= 4'd13;
      div_busy  <= 1'b1;
    end else begin
      if (trial >= {1'b0, divisor}) begin
        remainder         <= trial - {1'b0, divisor};
        quotient[div_bit] <= 1'b1;
      end else begin
        remainder <= trial;
      end
      if (div_bit == 4'd0) begin
        div_busy <= 1'b0;
        recip    <= (trial >= {1'b0, divisor}) ? (quotient | 14'd1) : quotient;
        recip_period <= divisor;
      end else begin
        div_bit <= div_bit - 4'd1;
      end
    end
  end

  // Normalise the fraction
  logic [21:0]        rise_scaled;
  logic signed [12:0] eps_next;

  assign rise_scaled = ({14'b0, rise, 1'b1}) * recip;
  assign eps_next = rise_valid ? 13'sd1024 - $signed({1'b0, 12'(rise_scaled >> 9)}) : 13'sd0;

  // Unwrap the count
  logic [15:0] count;
  logic [15:0] count_next;
  logic [5:0]  cv_last;
  logic [1:0]  history;

  assign count_next = (history == 2'd0) ? {10'b0, cv_held}
                                        : count + {10'b0, 6'(cv_held - cv_last)};

  // Place FREF against the falling edge, in 1/16 stage
  // The distance is negative before the TDC's view of the edge and positive
  // after it. The fall index is up to one stage short of the true time since
  // the edge, so its middle is used. In the high phase the distance is held
  // negative, so that a period estimate still too short cannot carry it past
  // the edge.
  logic signed [13:0] fall_distance;
  logic signed [13:0] high_distance;
  logic signed [13:0] retimer_distance;
  logic [13:0]        retimer_magnitude;
  logic               near_edge;
  logic               retimer_high;

  assign high_distance     = $signed({3'b0, fall, 4'b1000}) - $signed({2'b0, period});
  assign fall_distance     = phase_low ? $signed({3'b0, fall, 4'b1000})
                           : (high_distance < 0 ? high_distance : -14'sd1);
  assign retimer_distance  = fall_distance + $signed({{5{window_position[4]}}, window_position, 4'b0});
  assign retimer_magnitude = retimer_distance < 0 ? 14'(-retimer_distance) : 14'(retimer_distance);
  assign near_edge         = fall_valid && retimer_magnitude < {7'b0, window_half_width, 4'b0};
  assign retimer_high      = fall_valid ? retimer_distance < 0 : !phase_low;

  // Pick the integer correction
  // The count follows the phase that the retimer saw. Only near its sampling
  // edge, where one stage of error decides, is the candidate nearer the
  // predicted phase error taken, once an error is known.
  logic [15:0]        reference;
  logic signed [17:0] phe_last;
  logic signed [17:0] phe_before;
  logic signed [18:0] predicted;
  logic               extrapolate;
  logic [15:0]        reference_next;
  logic signed [15:0] diff_low;
  logic signed [26:0] phe_low;
  logic               take_count;
  logic [15:0]        r_v_next;
  logic signed [15:0] diff;

  // Judge the second sample after a seed against the first error alone,
  // because the plain rule can take the wrong count inside the window.
  assign predicted = (history == 2'd2) ? 19'(phe_last) + 19'(phe_last) - 19'(phe_before)
                                       : 19'(phe_last);
  assign extrapolate = near_edge && history != 2'd0;
  assign reference_next = reference + 16'(ratio);

  always_comb begin
    diff_low = $signed(reference_next - (count_next - 16'd1));
    phe_low  = 27'(diff_low) * 27'sd1024 + 27'(eps_next) - 27'sd256;

    if (extrapolate)
      take_count = (phe_low - 27'(predicted)) >= 27'sd512;
    else
      take_count = retimer_high;

    r_v_next = take_count ? count_next : count_next - 16'd1;
    diff     = take_count ? diff_low - 16'sd1 : diff_low;
  end

  // Form the phase error
  // After a restart the reference is seeded one cycle back when eps is 3/4 or
  // more, so the first error lies in [-1/2, 1/2). A sustained frequency error
  // would walk k*N away from R_V without bound, so the reference phase slips
  // to hold the error at the 16-bit limit.
  logic [15:0]        reference_store;
  logic signed [15:0] diff_held;
  logic signed [26:0] phe_wide;
  logic signed [15:0] phe_next;
  logic signed [17:0] slip;

  always_comb begin
    if (history == 2'd0) begin
      diff_held       = (eps_next >= 13'sd768) ? -16'sd1 : 16'sd0;
      reference_store = r_v_next + 16'(diff_held);
    end else if (diff > 16'sd31) begin
      diff_held       = 16'sd31;
      reference_store = r_v_next + 16'd31;
    end else if (diff < -16'sd32) begin
      diff_held       = -16'sd32;
      reference_store = r_v_next - 16'd32;
    end else begin
      diff_held       = diff;
      reference_store = reference_next;
    end

    phe_wide = 27'(diff_held) * 27'sd1024 + 27'(eps_next) - 27'sd256;
    if (phe_wide > 27'sd32767)
      phe_next = 16'sh7fff;
    else if (phe_wide < -27'sd32768)
      phe_next = 16'sh8000;
    else
      phe_next = 16'(phe_wide);

    // Carry the older error over a slip so that the extrapolation keeps
    // the frequency error
    slip = 18'(diff_held - diff) * 18'sd1024;
  end

  // Hold off the seed
  // Near the retimer's edge the count can be one off and nothing yet tells
  // which way, and a wrong seed would later show as a whole-cycle step in
  // PHE, so the seed waits up to 8 samples for FREF to leave the window. A
  // preset load can move the period by far more than the averages do, and
  // the seed then waits up to 24 cycles for the divider, so that the first
  // fraction is scaled right.
  logic [4:0]         seed_wait;
  logic signed [12:0] recip_lag;
  logic               recip_stale;
  logic               seed_hold;

  assign recip_lag   = $signed({1'b0, period}) - $signed({1'b0, recip_period});
  assign recip_stale = recip_lag > 13'sd16 || recip_lag < -13'sd16;
  assign seed_hold   = history == 2'd0 &&
                       ((near_edge && seed_wait < 5'd8) || (recip_stale && seed_wait < 5'd24));

  // Register the result
  always_ff @(posedge fref or negedge rst_n) begin
    if (!rst_n) begin
      seed_wait  <= '0;
      history    <= '0;
      count      <= '0;
      cv_last    <= '0;
      reference  <= '0;
      r_v        <= '0;
      eps        <= '0;
      phe        <= '0;
      phe_valid  <= 1'b0;
      phe_last   <= '0;
      phe_before <= '0;
    end else if (restart || !held_valid) begin
      seed_wait <= '0;
      history   <= '0;
      phe_valid <= 1'b0;
    end else if (seed_hold) begin
      seed_wait <= seed_wait + 5'd1;
    end else begin
      history    <= (history == 2'd2) ? history : history + 2'd1;
      count      <= count_next;
      cv_last    <= cv_held;
      reference  <= reference_store;
      r_v        <= r_v_next;
      eps        <= eps_next;
      phe        <= phe_next;
      phe_valid  <= 1'b1;
      phe_last   <= 18'(phe_wide);
      phe_before <= phe_last + slip;
    end
  end

endmodule
