// Lock detector

module lock_detect (
  input  logic               fref,
  input  logic               rst_n,
  input  logic               restart,

  input  logic signed [15:0] phe,
  input  logic               phe_valid,
  input  logic [15:0]        r_v,
  input  logic [4:0]         ratio,

  output logic               lock,
  output logic               loss
);

  // Classify the phase error, 10 fraction bits
  logic signed [16:0] phe_magnitude;
  logic               phe_small;
  logic               phe_large;

  assign phe_magnitude = (phe < 0) ? -17'(phe) : 17'(phe);
  assign phe_small     = phe_magnitude < 17'sd128;
  assign phe_large     = phe_magnitude > 17'sd512;

  // Count CKV over the last 16 reference cycles
  logic [11:0] past [16];
  logic [4:0]  filled;
  logic [11:0] count_error;
  logic        count_ok;

  assign count_error = r_v[11:0] - past[15] - {3'b0, ratio, 4'b0};
  assign count_ok    = filled == 5'd16 &&
                       ($signed(count_error) <= 12'sd2 && $signed(count_error) >= -12'sd2);

  // Run lengths
  logic [5:0] small_run;
  logic [3:0] large_run;
  logic [5:0] small_next;
  logic [3:0] large_next;

  assign small_next = !phe_small ? 6'd0 : (small_run == 6'd32 ? small_run : small_run + 6'd1);
  assign large_next = !phe_large ? 4'd0 : (large_run == 4'd8 ? large_run : large_run + 4'd1);

  always_ff @(posedge fref or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 16; i++)
        past[i] <= '0;
      filled    <= '0;
      small_run <= '0;
      large_run <= '0;
      lock      <= 1'b0;
      loss      <= 1'b0;
    end else if (restart || !phe_valid) begin
      filled    <= '0;
      small_run <= '0;
      large_run <= '0;
      lock      <= 1'b0;
      if (restart)
        loss <= 1'b0;
    end else begin
      past[0] <= r_v[11:0];
      for (int i = 1; i < 16; i++)
        past[i] <= past[i-1];
      filled    <= (filled == 5'd16) ? filled : filled + 5'd1;
      small_run <= small_next;
      large_run <= large_next;

      // Set and clear the flags
      if (!lock && small_next == 6'd32 && count_ok) begin
        lock <= 1'b1;
        loss <= 1'b0;
      end else if (lock && (large_next == 4'd8 || !count_ok)) begin
        lock <= 1'b0;
        loss <= 1'b1;
      end
    end
  end

endmodule
