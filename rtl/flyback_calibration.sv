// Flyback delay calibration

module flyback_calibration #(
  parameter int SETTLE_CYCLES     = 16,
  parameter int ACCUMULATE_CYCLES = 256,
  parameter int MIN_MODULO        = 4,
  parameter int MAX_MODULO        = 16,
  parameter int REPEAT_THRESHOLD  = 4,
  parameter int PEAK_RATIO        = 10
) (
  input  logic               fref,
  input  logic               rst_n,
  input  logic               start,

  input  logic signed [15:0] phe,
  input  logic               phe_valid,
  input  logic [5:0]         default_code,

  output logic [5:0]         code,
  output logic               busy,
  output logic               done,
  output logic               failed,
  output logic [5:0]         parked,
  output logic [4:0]         modulo
);

  localparam int CODES       = 64;
  localparam int SAMPLES     = SETTLE_CYCLES + ACCUMULATE_CYCLES;
  localparam int COUNT_WIDTH = $clog2(SAMPLES);
  localparam int SUM_WIDTH   = 31 + $clog2(ACCUMULATE_CYCLES);
  localparam int WINDOW      = CODES - MAX_MODULO - 1;

  // Reject widths the counters and sums were not sized for
  if (SETTLE_CYCLES < 1 || MIN_MODULO < 3 || MIN_MODULO >= MAX_MODULO || MAX_MODULO > 30 ||
      ACCUMULATE_CYCLES < 2 || ACCUMULATE_CYCLES > 4096 || REPEAT_THRESHOLD < 1 ||
      PEAK_RATIO < 1 || PEAK_RATIO > 255) begin : unsupported_parameters
    $error("flyback_calibration: unsupported parameters");
  end

  localparam logic [COUNT_WIDTH-1:0] LAST_SAMPLE = COUNT_WIDTH'(SAMPLES - 1);
  localparam logic [COUNT_WIDTH-1:0] FIRST_TAKEN = COUNT_WIDTH'(SETTLE_CYCLES);

  typedef enum logic [3:0] {
    IDLE, SWEEP, DRAIN, NORMALIZE, CORRELATE, LAG_WAIT, DIVIDE, COMB, COMB_END, FINISH
  } calibration_state;

  calibration_state state;

  // Readings as 12-bit mantissa and exponent
  // A square of phe is at most 2^30, so 256 of them need 39 bits. Keeping
  // the readings as mantissa and exponent until the sweep ends avoids 64
  // registers of that width.
  logic [11:0] mantissa [CODES];
  logic [4:0]  exponent [CODES];

  logic [5:0]  address_a;
  logic [5:0]  address_b;
  logic [11:0] reading_a;
  logic [11:0] reading_b;

  assign reading_a = mantissa[address_a];
  assign reading_b = mantissa[address_b];

  // Sweep control
  logic [5:0]             sweep_code;
  logic [COUNT_WIDTH-1:0] sample_count;
  logic [5:0]             store_code;
  logic                   last_issued;
  logic                   sum_ready;
  logic [4:0]             exponent_max;

  // Shared multiply-accumulate, squares during the sweep and lag products after it
  logic signed [15:0]        factor_a;
  logic signed [15:0]        factor_b;
  logic signed [31:0]        product;
  logic                      product_take;
  logic signed [SUM_WIDTH:0] accumulator;

  // Curve statistics
  logic [5:0]  index;
  logic [4:0]  lag;
  logic [17:0] total;
  logic [11:0] mean;
  logic signed [15:0] deviation_a;
  logic signed [15:0] deviation_b;

  assign mean        = 12'((total + 18'd32) >> 6);
  assign deviation_a = $signed({4'b0, reading_a}) - $signed({4'b0, mean});
  assign deviation_b = $signed({4'b0, reading_b}) - $signed({4'b0, mean});

  always_comb begin
    if (state == SWEEP) begin
      factor_a = phe;
      factor_b = phe;
    end else begin
      factor_a = deviation_a;
      factor_b = deviation_b;
    end
  end

  // Convert a finished sum to mantissa and exponent
  logic [SUM_WIDTH-1:0] finished_sum;
  logic [4:0]           finished_exponent;
  logic [11:0]          finished_mantissa;

  assign finished_sum = accumulator[SUM_WIDTH-1:0];

  always_comb begin
    finished_exponent = '0;
    for (int level = 4; level >= 0; level--)
      if ((finished_sum >> (finished_exponent + 5'(1 << level))) >= 2048)
        finished_exponent = finished_exponent + 5'(1 << level);
    finished_mantissa = 12'(finished_sum >> finished_exponent);
  end

  // Scale a stored reading to the largest exponent
  logic [11:0] scaled_reading;

  assign scaled_reading = reading_a >> (exponent_max - exponent[address_a]);

  // Autocorrelation at the lag just finished
  logic signed [31:0] correlation;
  logic signed [31:0] correlation_zero;
  logic signed [31:0] correlation_previous;
  logic signed [31:0] correlation_current;
  logic               valley;
  logic [4:0]         repeat_lag;

  logic signed [39:0] wide_zero;
  logic signed [39:0] wide_previous;
  logic signed [39:0] wide_current;
  logic signed [39:0] wide_next;
  logic               lag_is_repeat;

  assign correlation   = accumulator[31:0];
  assign wide_zero     = correlation_zero;
  assign wide_previous = correlation_previous;
  assign wide_current  = correlation_current;
  assign wide_next     = correlation;

  // A repeat is a local maximum of the autocorrelation that follows a lag
  // where the curve has decorrelated (negative autocorrelation). The dip
  // keeps the slow fall of a long period from passing as a short repeat.
  assign lag_is_repeat = lag >= 5'(MIN_MODULO + 1) && valley &&
                         correlation_zero > 0 &&
                         wide_current > wide_previous && wide_current >= wide_next &&
                         (wide_current <<< 3) >= 40'(REPEAT_THRESHOLD) * wide_zero;

  // Sequential divider for the parabola vertex, sixteenths of a code
  logic [39:0]       remainder;
  logic [39:0]       divisor;
  logic [3:0]        quotient;
  logic [1:0]        divide_step;
  logic              divide_negative;
  logic              divide_for_peak;
  logic [39:0]       divide_shifted;
  logic              divide_fits;
  logic [3:0]        quotient_next;
  logic [3:0]        delta_magnitude;
  logic signed [5:0] delta;
  logic signed [9:0] delta_wide;

  assign divide_shifted  = divisor << divide_step;
  assign divide_fits     = remainder >= divide_shifted;
  assign quotient_next   = quotient | (divide_fits ? 4'(1 << divide_step) : 4'd0);
  assign delta_magnitude = quotient_next > 4'd8 ? 4'd8 : quotient_next;
  assign delta           = divide_negative ? -$signed({2'b0, delta_magnitude})
                                           : $signed({2'b0, delta_magnitude});
  assign delta_wide      = delta;

  // Vertex through three points (left, middle, right) with the middle highest
  logic signed [39:0] vertex_numerator;
  logic signed [39:0] vertex_denominator;
  logic [39:0]        numerator_magnitude;

  // Comb over the periods of the curve
  logic [9:0]  period_sixteenths;
  logic [4:0]  offset;
  logic [10:0] tooth_position;
  logic [6:0]  tooth;
  logic        tooth_in_line;
  logic [16:0] comb_sum;
  logic [4:0]  teeth;
  logic [4:0]  teeth_count;
  logic [16:0] comb_best;
  logic [16:0] comb_left;
  logic [16:0] comb_right;
  logic [16:0] comb_previous;
  logic [4:0]  best_offset;
  logic        right_pending;

  assign tooth         = 7'((tooth_position + 11'd8) >> 4);
  assign tooth_in_line = tooth <= 7'(63 - repeat_lag);

  // Test the maxima against the mean
  logic [39:0] peak_level;
  logic [39:0] mean_level;
  logic        peak_stands;

  assign peak_level  = 40'(comb_best) << 9;
  assign mean_level  = 40'(PEAK_RATIO) * 40'(total) * 40'(teeth_count);
  assign peak_stands = peak_level > mean_level;

  // Park half a period after the first maximum
  logic [9:0]  peak_sixteenths;
  logic [10:0] park_sixteenths;
  logic [5:0]  park_code;
  logic [4:0]  modulo_found;

  assign park_sixteenths = 11'(peak_sixteenths) + 11'(period_sixteenths >> 1) + 11'd8;

  // Choose the memory addresses
  always_comb begin
    address_a = index;
    if (state == COMB)
      address_a = 6'(7'(offset) + tooth);
    address_b = 6'(index + lag);
  end

  // Write readings
  logic        write_enable;
  logic [5:0]  write_address;
  logic [11:0] write_mantissa;
  logic [4:0]  write_exponent;

  always_comb begin
    write_enable   = 1'b0;
    write_address  = store_code;
    write_mantissa = finished_mantissa;
    write_exponent = finished_exponent;
    if ((state == SWEEP || state == DRAIN) && sum_ready) begin
      write_enable = 1'b1;
    end else if (state == NORMALIZE) begin
      write_enable   = 1'b1;
      write_address  = index;
      write_mantissa = scaled_reading;
      write_exponent = exponent_max;
    end
  end

  always_ff @(posedge fref) begin
    if (write_enable) begin
      mantissa[write_address] <= write_mantissa;
      exponent[write_address] <= write_exponent;
    end
  end

  // Outputs
  assign busy   = state != IDLE;
  assign parked = (done && !failed) ? park_code : default_code;
  assign code   = (state == SWEEP) ? sweep_code : parked;
  assign modulo = done ? modulo_found : 5'd0;

  always_ff @(posedge fref or negedge rst_n) begin
    if (!rst_n) begin
      state                <= IDLE;
      done                 <= 1'b0;
      failed               <= 1'b0;
      sweep_code           <= '0;
      sample_count         <= '0;
      store_code           <= '0;
      last_issued          <= 1'b0;
      sum_ready            <= 1'b0;
      exponent_max         <= '0;
      product              <= '0;
      product_take         <= 1'b0;
      accumulator          <= '0;
      index                <= '0;
      lag                  <= '0;
      total                <= '0;
      correlation_zero     <= '0;
      correlation_previous <= '0;
      correlation_current  <= '0;
      valley               <= 1'b0;
      repeat_lag           <= '0;
      remainder            <= '0;
      divisor              <= '0;
      quotient             <= '0;
      divide_step          <= '0;
      divide_negative      <= 1'b0;
      divide_for_peak      <= 1'b0;
      period_sixteenths    <= '0;
      offset               <= '0;
      tooth_position       <= '0;
      comb_sum             <= '0;
      teeth                <= '0;
      teeth_count          <= '0;
      comb_best            <= '0;
      comb_left            <= '0;
      comb_right           <= '0;
      comb_previous        <= '0;
      best_offset          <= '0;
      right_pending        <= 1'b0;
      peak_sixteenths      <= '0;
      park_code            <= '0;
      modulo_found         <= '0;
    end else if (start) begin
      state        <= SWEEP;
      done         <= 1'b0;
      failed       <= 1'b0;
      sweep_code   <= '0;
      sample_count <= '0;
      last_issued  <= 1'b0;
      sum_ready    <= 1'b0;
      exponent_max <= '0;
      product_take <= 1'b0;
      accumulator  <= '0;
      modulo_found <= '0;
    end else begin

      // Run the multiply-accumulate pipeline
      product      <= factor_a * factor_b;
      product_take <= 1'b0;
      last_issued  <= 1'b0;
      sum_ready    <= last_issued;
      accumulator  <= accumulator + (product_take ? product : 32'sd0);

      case (state)

        // Step the delay code and sum PHE squared at each code
        SWEEP, DRAIN: begin
          if (state == SWEEP && phe_valid) begin
            product_take <= sample_count >= FIRST_TAKEN;
            if (sample_count == LAST_SAMPLE) begin
              sample_count <= '0;
              last_issued  <= 1'b1;
              store_code   <= sweep_code;
              if (sweep_code == 6'd63)
                state <= DRAIN;
              else
                sweep_code <= sweep_code + 6'd1;
            end else begin
              sample_count <= sample_count + 1'b1;
            end
          end

          // Store the finished code two cycles after its last sample
          if (sum_ready) begin
            accumulator <= '0;
            if (finished_exponent > exponent_max)
              exponent_max <= finished_exponent;
            if (state == DRAIN) begin
              state <= NORMALIZE;
              index <= '0;
              total <= '0;
            end
          end
        end

        // Bring every reading to the largest exponent and sum the curve
        NORMALIZE: begin
          total <= total + 18'(scaled_reading);
          index <= index + 6'd1;
          if (index == 6'd63) begin
            state       <= CORRELATE;
            index       <= '0;
            lag         <= '0;
            valley      <= 1'b0;
            accumulator <= '0;
          end
        end

        // Sum deviation products over a fixed window at one lag
        CORRELATE: begin
          product_take <= 1'b1;
          if (index == 6'(WINDOW - 1)) begin
            last_issued <= 1'b1;
            state     <= LAG_WAIT;
          end else begin
            index <= index + 6'd1;
          end
        end

        // Test the previous lag for a repeat once its sum is complete
        LAG_WAIT: begin
          if (sum_ready) begin
            accumulator <= '0;
            index       <= '0;
            if (lag == 5'd0) begin
              correlation_zero    <= correlation;
              correlation_current <= correlation;
              lag                 <= 5'd1;
              state               <= CORRELATE;
            end else if (lag_is_repeat) begin
              repeat_lag      <= lag - 5'd1;
              modulo_found    <= lag - 5'd1;
              remainder       <= (numerator_magnitude << 3) + 40'(vertex_denominator >>> 1);
              divisor         <= 40'(vertex_denominator);
              quotient        <= '0;
              divide_step     <= 2'd3;
              divide_negative <= vertex_numerator < 0;
              divide_for_peak <= 1'b0;
              state           <= DIVIDE;
            end else if (lag == 5'(MAX_MODULO + 1)) begin
              failed <= 1'b1;
              state  <= FINISH;
            end else begin
              valley               <= valley || correlation_current < 0;
              correlation_previous <= correlation_current;
              correlation_current  <= correlation;
              lag                  <= lag + 5'd1;
              state                <= CORRELATE;
            end
          end
        end

        // Divide one quotient bit a cycle
        DIVIDE: begin
          quotient    <= quotient_next;
          divide_step <= divide_step - 2'd1;
          if (divide_fits)
            remainder <= remainder - divide_shifted;
          if (divide_step == 2'd0) begin
            if (divide_for_peak) begin
              peak_sixteenths <= {1'b0, best_offset, 4'b0} + delta_wide;
              state           <= FINISH;
            end else begin
              period_sixteenths <= {1'b0, repeat_lag, 4'b0} + delta_wide;
              offset            <= '0;
              tooth_position    <= '0;
              comb_sum          <= '0;
              teeth             <= '0;
              right_pending     <= 1'b0;
              state             <= COMB;
            end
          end
        end

        // Sum the readings one period apart for each offset up to the repeat
        COMB: begin
          if (tooth_in_line) begin
            comb_sum       <= comb_sum + 17'(reading_a);
            tooth_position <= tooth_position + 11'(period_sixteenths);
            teeth          <= teeth + 5'd1;
          end else begin
            if (offset < repeat_lag && (offset == 5'd0 || comb_sum > comb_best)) begin
              comb_best     <= comb_sum;
              best_offset   <= offset;
              comb_left     <= comb_previous;
              right_pending <= 1'b1;
            end else if (right_pending) begin
              comb_right    <= comb_sum;
              right_pending <= 1'b0;
            end
            comb_previous  <= comb_sum;
            teeth_count    <= teeth;
            comb_sum       <= '0;
            tooth_position <= '0;
            teeth          <= '0;
            if (offset == repeat_lag)
              state <= COMB_END;
            else
              offset <= offset + 5'd1;
          end
        end

        // Check the maxima and refine the first one
        COMB_END: begin
          if (!peak_stands) begin
            failed <= 1'b1;
            state  <= FINISH;
          end else if (best_offset == 5'd0) begin
            peak_sixteenths <= '0;
            state           <= FINISH;
          end else if (vertex_denominator <= 0) begin
            if (vertex_numerator > 0)
              peak_sixteenths <= {1'b0, best_offset, 4'b0} + 10'd8;
            else if (vertex_numerator < 0)
              peak_sixteenths <= {1'b0, best_offset, 4'b0} - 10'd8;
            else
              peak_sixteenths <= {1'b0, best_offset, 4'b0};
            state <= FINISH;
          end else begin
            remainder       <= (numerator_magnitude << 3) + 40'(vertex_denominator >>> 1);
            divisor         <= 40'(vertex_denominator);
            quotient        <= '0;
            divide_step     <= 2'd3;
            divide_negative <= vertex_numerator < 0;
            divide_for_peak <= 1'b1;
            state           <= DIVIDE;
          end
        end

        // Park, or keep the default code after a failure
        FINISH: begin
          if (park_sixteenths[10:4] > 7'd63)
            park_code <= 6'd63;
          else
            park_code <= park_sixteenths[9:4];
          done  <= 1'b1;
          state <= IDLE;
        end

        default: ;
      endcase
    end
  end

  // Select the vertex inputs for the autocorrelation or the comb
  always_comb begin
    if (state == LAG_WAIT) begin
      vertex_numerator   = wide_next - wide_previous;
      vertex_denominator = (wide_current <<< 1) - wide_previous - wide_next;
    end else begin
      vertex_numerator   = 40'(comb_right) - 40'(comb_left);
      vertex_denominator = (40'(comb_best) << 1) - 40'(comb_left) - 40'(comb_right);
    end
    numerator_magnitude = vertex_numerator < 0 ? 40'(-vertex_numerator) : 40'(vertex_numerator);
  end

endmodule
