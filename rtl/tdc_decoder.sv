// TDC edge decoder

module tdc_decoder (
  input  logic [111:0] q,
  output logic [6:0]   rise,
  output logic         rise_valid,
  output logic [6:0]   fall,
  output logic         fall_valid
);

  // Vote over three neighbouring taps
  // A flip-flop caught on an edge may resolve either way, so one tap beside an
  // edge can be flipped. The vote moves that edge by at most one stage, where
  // a rule needing two like bits each side would skip to the next edge, a
  // whole period away. The end taps count themselves twice, which keeps every
  // clean word exact.
  logic [111:0] below;
  logic [111:0] above;
  logic [111:0] vote;

  assign below = {q[110:0], q[0]};
  assign above = {q[111], q[111:1]};
  assign vote  = (below & q) | (q & above) | (below & above);

  // Scan from the far end so that the lowest matching tap wins
  always_comb begin
    rise       = '0;
    rise_valid = 1'b0;
    fall       = '0;
    fall_valid = 1'b0;
    for (int i = 110; i >= 0; i--) begin
      if (vote[i] && !vote[i+1]) begin
        rise       = 7'(i);
        rise_valid = 1'b1;
      end
      if (!vote[i] && vote[i+1]) begin
        fall       = 7'(i);
        fall_valid = 1'b1;
      end
    end
  end

endmodule
