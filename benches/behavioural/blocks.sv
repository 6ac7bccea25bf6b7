// Behavioural counter, retimer and dither path

`timescale 1ps / 1fs

module umaret_blocks #(
  parameter real FLYBACK_INSERTION_PS = 200.0,
  parameter real FLYBACK_CELL_PS = 100.0,
  parameter real CLOCK_TO_Q_PS = 40.0
) (
  input        ckv,
  input        fref,
  input  [2:0] f,
  input  [5:0] code,
  output [5:0] cv,
  output       d
);

  // Count CKV rising edges mod 64
  reg [5:0] count = 6'd0;
  always @(posedge ckv) count <= #(CLOCK_TO_Q_PS) count + 6'd1;

  // Retime FREF on two CKV falling edges
  reg sync = 1'b0;
  reg ckr = 1'b0;
  always @(negedge ckv) begin
    sync <= #(CLOCK_TO_Q_PS) fref;
    ckr <= #(CLOCK_TO_Q_PS) sync;
  end

  // Capture the count on CKR
  reg [5:0] captured = 6'd0;
  always @(posedge ckr) captured <= #(CLOCK_TO_Q_PS) count;
  assign cv = captured;

  // Divide CKV by four
  reg [1:0] johnson = 2'b00;
  always @(posedge ckv) johnson <= #(CLOCK_TO_Q_PS) {johnson[0], ~johnson[1]};

  // Delay the divided clock through the flyback line
  reg ckd = 1'b0;
  real line_delay;
  always @(johnson[1]) begin
    line_delay = FLYBACK_INSERTION_PS + FLYBACK_CELL_PS * (code + 1);
    ckd <= #(line_delay) johnson[1];
  end

  // First-order modulator on CKD
  reg [2:0] word = 3'd0;
  reg [2:0] accumulator = 3'd0;
  reg carry = 1'b0;
  always @(posedge ckd) begin
    word <= #(CLOCK_TO_Q_PS) f;
    {carry, accumulator} <= #(CLOCK_TO_Q_PS) accumulator + word;
  end
  assign d = carry;

endmodule
