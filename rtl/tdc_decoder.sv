// TDC edge decoder

module tdc_decoder (
  input  logic [111:0] q,
  output logic [6:0]   rise,
  output logic         rise_valid,
  output logic [6:0]   fall,
  output logic         fall_valid
);

  // Scan from the far end so that the lowest matching tap wins
  always_comb begin
    rise       = '0;
    rise_valid = 1'b0;
    fall       = '0;
    fall_valid = 1'b0;
    for (int i = 110; i >= 0; i--) begin
      if (q[i] && !q[i+1]) begin
        rise       = 7'(i);
        rise_valid = 1'b1;
      end
      if (!q[i] && q[i+1]) begin
        fall       = 7'(i);
        fall_valid = 1'b1;
      end
    end
  end

endmodule
