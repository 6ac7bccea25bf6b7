// Gain normaliser

module gain_normaliser #(
  parameter logic [7:0] ALPHA_ACQ_RESET = 8'd52,
  parameter logic [7:0] ALPHA_TRK_RESET = 8'd32,
  parameter logic [7:0] RHO_ACQ_RESET   = 8'd32,
  parameter logic [7:0] RHO_TRK_RESET   = 8'd8,
  parameter logic [7:0] GAIN_RESET      = 8'd82
) (
  input  logic              fref,
  input  logic              rst_n,

  input  logic [7:0]        alpha_acq,
  input  logic [7:0]        alpha_trk,
  input  logic [7:0]        rho_acq,
  input  logic [7:0]        rho_trk,
  input  logic [7:0]        gain,

  output logic [3:0]        alpha_acq_mantissa,
  output logic signed [3:0] alpha_acq_shift,
  output logic [3:0]        alpha_trk_mantissa,
  output logic signed [3:0] alpha_trk_shift,
  output logic [3:0]        rho_acq_mantissa,
  output logic signed [3:0] rho_acq_shift,
  output logic [3:0]        rho_trk_mantissa,
  output logic signed [3:0] rho_trk_shift,
  output logic              busy
);

  // Set the fraction bits of the products
  // alpha / K = 32 A / G and rho / K = 2 R / G, so a register gain times
  // 2^18 / G carries 13 and 17 fraction bits of tracking units.
  localparam int ALPHA_FRACTION = 13;
  localparam int RHO_FRACTION   = 17;
  localparam int RECIPROCAL_BITS = 19;

  // Round a product to mantissa and shift, value = m * 2^(s - 3)
  function automatic logic [7:0] encode(input logic [26:0] product, input int fraction);
    int         leading;
    int         exponent;
    int         shift;
    logic [27:0] rounded;
    logic [4:0]  mantissa;

    leading = -1;
    for (int i = 0; i < 27; i++)
      if (product[i])
        leading = i;

    if (leading < 0)
      return {4'd0, 4'(-8)};

    // Keep four significant bits, rounding half up
    exponent = leading - 3;
    if (exponent > 0)
      rounded = ({1'b0, product} + (28'd1 << (exponent - 1))) >> exponent;
    else
      rounded = {1'b0, product} << (-exponent);
    mantissa = 5'(rounded);
    shift = leading - fraction;
    if (mantissa == 5'd16) begin
      mantissa = 5'd8;
      shift = shift + 1;
    end

    // Saturate above, go subnormal below
    if (shift > 7)
      return {4'd15, 4'sd7};
    if (shift < -8) begin
      rounded = ({1'b0, product} + (28'd1 << (fraction - 12))) >> (fraction - 11);
      return {4'(rounded), 4'(-8)};
    end
    return {4'(mantissa), 4'(shift)};
  endfunction

  function automatic logic [RECIPROCAL_BITS-1:0] reciprocal(input logic [7:0] value);
    return RECIPROCAL_BITS'((32'd1 << 18) / ((value == 8'd0) ? 32'd1 : 32'(value)));
  endfunction

  localparam logic [RECIPROCAL_BITS-1:0] RECIPROCAL_RESET = reciprocal(GAIN_RESET);
  localparam logic [7:0] ALPHA_ACQ_CODE = encode(27'(ALPHA_ACQ_RESET) * 27'(RECIPROCAL_RESET), ALPHA_FRACTION);
  localparam logic [7:0] ALPHA_TRK_CODE = encode(27'(ALPHA_TRK_RESET) * 27'(RECIPROCAL_RESET), ALPHA_FRACTION);
  localparam logic [7:0] RHO_ACQ_CODE   = encode(27'(RHO_ACQ_RESET) * 27'(RECIPROCAL_RESET), RHO_FRACTION);
  localparam logic [7:0] RHO_TRK_CODE   = encode(27'(RHO_TRK_RESET) * 27'(RECIPROCAL_RESET), RHO_FRACTION);

  // Hold the inputs of the pass in progress
  logic [39:0] inputs;
  logic [39:0] snapshot;
  logic        running;

  assign inputs = {alpha_acq, alpha_trk, rho_acq, rho_trk, gain};
  assign busy   = running || inputs != snapshot;

  // Divide 2^18 by the gain, one quotient bit a cycle
  logic [RECIPROCAL_BITS-1:0] quotient;
  logic [8:0]                 remainder;
  logic [8:0]                 trial;
  logic [7:0]                 divisor;
  logic [4:0]                 step;
  logic                       dividing;

  assign divisor = (snapshot[7:0] == 8'd0) ? 8'd1 : snapshot[7:0];
  assign trial   = {remainder[7:0], (step == 5'(RECIPROCAL_BITS - 1))};

  // Scale one gain a cycle
  logic [1:0]  item;
  logic [7:0]  gains [4];
  logic [7:0]  selected;
  logic [26:0] product;
  logic [7:0]  code;

  assign item = step[1:0];
  assign {gains[0], gains[1], gains[2], gains[3]} = snapshot[39:8];
  assign selected = gains[item];
  assign product  = 27'(selected) * 27'(quotient);
  assign code     = encode(product, item[1] ? RHO_FRACTION : ALPHA_FRACTION);

  logic [7:0] alpha_acq_code;
  logic [7:0] alpha_trk_code;
  logic [7:0] rho_acq_code;
  logic [7:0] rho_trk_code;
  logic [7:0] alpha_acq_next;
  logic [7:0] alpha_trk_next;
  logic [7:0] rho_acq_next;

  assign {alpha_acq_mantissa, alpha_acq_shift} = alpha_acq_code;
  assign {alpha_trk_mantissa, alpha_trk_shift} = alpha_trk_code;
  assign {rho_acq_mantissa, rho_acq_shift}     = rho_acq_code;
  assign {rho_trk_mantissa, rho_trk_shift}     = rho_trk_code;

  // Sequence a pass
  // The outputs change together at the end of a pass, so the loop filter
  // never runs with a mix of old and new gains.
  always_ff @(posedge fref or negedge rst_n) begin
    if (!rst_n) begin
      snapshot       <= {ALPHA_ACQ_RESET, ALPHA_TRK_RESET, RHO_ACQ_RESET, RHO_TRK_RESET, GAIN_RESET};
      running        <= 1'b0;
      dividing       <= 1'b0;
      step           <= '0;
      quotient       <= '0;
      remainder      <= '0;
      alpha_acq_next <= '0;
      alpha_trk_next <= '0;
      rho_acq_next   <= '0;
      alpha_acq_code <= ALPHA_ACQ_CODE;
      alpha_trk_code <= ALPHA_TRK_CODE;
      rho_acq_code   <= RHO_ACQ_CODE;
      rho_trk_code   <= RHO_TRK_CODE;
    end else if (!running) begin
      if (inputs != snapshot) begin
        snapshot  <= inputs;
        running   <= 1'b1;
        dividing  <= 1'b1;
        step      <= 5'(RECIPROCAL_BITS - 1);
        quotient  <= '0;
        remainder <= '0;
      end
    end else if (dividing) begin
      if (trial >= {1'b0, divisor}) begin
        remainder      <= trial - {1'b0, divisor};
        quotient[step] <= 1'b1;
      end else begin
        remainder <= trial;
      end
      if (step == 5'd0)
        dividing <= 1'b0;
      else
        step <= step - 5'd1;
    end else begin
      case (item)
        2'd0: alpha_acq_next <= code;
        2'd1: alpha_trk_next <= code;
        2'd2: rho_acq_next   <= code;
        default: begin
          alpha_acq_code <= alpha_acq_next;
          alpha_trk_code <= alpha_trk_next;
          rho_acq_code   <= rho_acq_next;
          rho_trk_code   <= code;
          running        <= 1'b0;
        end
      endcase
      step <= step + 5'd1;
    end
  end

endmodule
