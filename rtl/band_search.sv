// Band search

module band_search #(
  parameter logic [7:0] GAIN_RESET = 8'd82,
  parameter int         SETTLE     = 2
) (
  input  logic               fref,
  input  logic               rst_n,
  input  logic               start,
  input  logic               cancel,

  input  logic [4:0]         ratio,
  input  logic [15:0]        r_v,
  input  logic signed [12:0] eps,
  input  logic               phe_valid,

  output logic [1:0]         stage,
  output logic               done,
  output logic [6:0]         coarse,
  output logic [15:0]        word,
  output logic [7:0]         gain,
  output logic [15:0]        coarse_step
);

  localparam logic [1:0] IDLE   = 2'd0;
  localparam logic [1:0] SEARCH = 2'd1;
  localparam logic [1:0] SELECT = 2'd2;
  localparam logic [1:0] GAIN   = 2'd3;

  localparam logic [15:0] WORD_LOW  = 16'h4000;
  localparam logic [15:0] WORD_MID  = 16'h8000;
  localparam logic [15:0] WORD_HIGH = 16'hC000;

  // Place the samples of a measurement
  // The coarse code and the word reach the DCO on the falling edge after
  // they are set here, and a FREF edge shows up in r_v and eps one and a
  // half cycles after it. The first counted edge is SETTLE + 1/2 cycles
  // after the change, so a step takes SETTLE + 3 cycles beyond its count.
  // Near the retimer's edge the phase detector picks the count from the
  // two samples before, which straddle a change for two samples, so SETTLE
  // is 2.
  localparam int FIRST = SETTLE + 2;
  localparam int SHORT = 16;
  localparam int LONG  = 64;

  // Form the DCO phase at FREF, 10 fraction bits
  logic [25:0] phase;

  assign phase = {r_v, 10'b0} - 26'(eps);

  // Scale the reference advance to both lengths
  logic signed [23:0] short_target;
  logic signed [23:0] long_target;

  assign short_target = $signed({5'b0, ratio, 4'b0, 10'b0});
  assign long_target  = $signed({3'b0, ratio, 6'b0, 10'b0});

  // Track the measurement
  logic [2:0]         count;
  logic               started;
  logic [6:0]         span;
  logic [6:0]         last;
  logic [25:0]        start_phase;
  logic               second;
  logic [2:0]         bit_index;
  logic signed [23:0] first_delta;
  logic signed [23:0] delta;

  assign last  = (stage == SEARCH) ? 7'(SHORT) : 7'(LONG);

  // Keep the bit under test while CKV runs at or above 16 N
  // The TDC fraction is counted as well as whole edges, because whole edges
  // alone leave 3 MHz of doubt, which can end the search a code past the
  // pair that the select stage compares.
  logic [6:0] kept;

  assign kept = (delta < short_target) ? coarse & ~(7'd1 << bit_index) : coarse;
  assign delta = 24'(phase - start_phase);

  // Compare the select codes with 64 N
  logic signed [23:0] error_low;
  logic signed [23:0] error_high;
  logic [23:0]        size_low;
  logic [23:0]        size_high;

  assign error_low  = first_delta - long_target;
  assign error_high = delta - long_target;
  assign size_low   = error_low < 0 ? 24'(-error_low) : 24'(error_low);
  assign size_high  = error_high < 0 ? 24'(-error_high) : 24'(error_high);

  // Round the spread between words 16 and 48 to the gain code
  logic signed [23:0] spread;
  logic [7:0]         gain_code;

  assign spread = first_delta - delta;

  always_comb begin
    if (spread <= 0 || spread >= 24'sd65408)
      gain_code = 8'd255;
    else if (spread < 24'sd384)
      gain_code = 8'd1;
    else
      gain_code = 8'((spread + 24'sd128) >>> 8);
  end

  // Divide magnitude * 2^15 by the spread, one quotient bit a cycle
  logic               dividing;
  logic               divide_word;
  logic [4:0]         divide_bit;
  logic [23:0]        remainder;
  logic [24:0]        divide_trial;
  logic [15:0]        quotient;
  logic signed [23:0] divisor;
  logic signed [23:0] step_numerator;
  logic signed [23:0] word_numerator;
  logic signed [23:0] numerator;
  logic [23:0]        magnitude;

  assign numerator = divide_word ? word_numerator : step_numerator;
  assign magnitude = numerator < 0 ? 24'(-numerator) : 24'(numerator);
  assign divide_trial = {remainder, (divide_bit == 5'd15) ? magnitude[0] : 1'b0};

  // Offset the start word from 16 units
  logic [15:0] step_result;
  logic [16:0] word_up;
  logic [16:0] word_down;

  assign word_up   = 17'(WORD_LOW) + 17'(quotient);
  assign word_down = 17'(WORD_LOW) - 17'(quotient);

  always_ff @(posedge fref or negedge rst_n) begin
    if (!rst_n) begin
      stage          <= IDLE;
      done           <= 1'b0;
      coarse         <= 7'd64;
      word           <= WORD_MID;
      gain           <= GAIN_RESET;
      coarse_step    <= '0;
      count          <= '0;
      started        <= 1'b0;
      span           <= '0;
      start_phase    <= '0;
      second         <= 1'b0;
      bit_index      <= '0;
      first_delta    <= '0;
      dividing       <= 1'b0;
      divide_word    <= 1'b0;
      divide_bit     <= '0;
      remainder      <= '0;
      quotient       <= '0;
      divisor        <= '0;
      step_numerator <= '0;
      word_numerator <= '0;
      step_result    <= '0;
    end else if (start) begin
      stage     <= SEARCH;
      done      <= 1'b0;
      coarse    <= 7'd64;
      word      <= WORD_MID;
      bit_index <= 3'd6;
      second    <= 1'b0;
      count     <= '0;
      started   <= 1'b0;
      dividing  <= 1'b0;
    end else if (cancel) begin
      done     <= 1'b0;
      stage    <= IDLE;
      dividing <= 1'b0;
    end else if (dividing) begin
      done <= 1'b0;

      // Divide the coarse step, then the start word
      if (divide_bit == 5'd16) begin
        remainder <= magnitude >> 1;
        quotient  <= '0;
        if (24'(magnitude >> 1) >= 24'(divisor)) begin
          quotient   <= 16'hffff;
          divide_bit <= 5'd31;
        end else begin
          divide_bit <= 5'd15;
        end
      end else if (divide_bit != 5'd31) begin
        if (divide_trial >= 25'(divisor)) begin
          remainder                 <= 24'(divide_trial - 25'(divisor));
          quotient[divide_bit[3:0]] <= 1'b1;
        end else begin
          remainder <= 24'(divide_trial);
        end
        if (divide_bit == 5'd0)
          divide_bit <= 5'd31;
        else
          divide_bit <= divide_bit - 5'd1;
      end else if (!divide_word) begin
        step_result <= (step_numerator > 0) ? quotient : 16'd0;
        divide_word <= 1'b1;
        divide_bit  <= 5'd16;
      end else begin
        // Set the start word to 16 + 32 (advance at 16 - target) / spread
        coarse_step <= step_result;
        if (word_numerator < 0)
          word <= word_down[16] ? 16'd0 : word_down[15:0];
        else
          word <= word_up[16] ? 16'hffff : word_up[15:0];
        dividing <= 1'b0;
        stage    <= IDLE;
        done     <= 1'b1;
      end
    end else if (stage == IDLE) begin
      done <= 1'b0;
    end else begin
      // Settle, then take the first valid sample
      if (count != 3'(FIRST)) begin
        count <= count + 3'd1;
      end else if (!phe_valid) begin
        started <= 1'b0;
      end else if (!started) begin
        started     <= 1'b1;
        span        <= 7'd1;
        start_phase <= phase;
      end else if (span != last) begin
        span <= span + 7'd1;
      end else begin
        // Close the measurement and set up the next one
        count   <= '0;
        started <= 1'b0;
        second  <= !second;

        case (stage)
          SEARCH: begin
            second <= 1'b0;
            if (bit_index == 3'd0) begin
              coarse <= (kept == 7'd127) ? 7'd126 : kept;
              stage  <= SELECT;
            end else begin
              coarse    <= kept | (7'd1 << (bit_index - 3'd1));
              bit_index <= bit_index - 3'd1;
            end
          end

          SELECT: begin
            if (!second) begin
              first_delta <= delta;
              coarse      <= coarse + 7'd1;
            end else begin
              if (size_high >= size_low)
                coarse <= coarse - 7'd1;
              step_numerator <= first_delta - delta;
              word           <= WORD_LOW;
              stage          <= GAIN;
            end
          end

          // Measure the gain, then divide
          default: begin
            if (!second) begin
              first_delta <= delta;
              word        <= WORD_HIGH;
            end else begin
              gain           <= gain_code;
              divisor        <= spread;
              word_numerator <= first_delta - long_target;
              divide_word    <= 1'b0;
              divide_bit     <= 5'd16;
              dividing       <= spread > 0;
              if (spread <= 0) begin
                coarse_step <= '0;
                word        <= WORD_MID;
                stage       <= IDLE;
                done        <= 1'b1;
              end
            end
          end
        endcase
      end
    end
  end

endmodule
