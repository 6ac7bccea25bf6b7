// Falling-edge capture testbench

`timescale 1ps / 1ps

module capture_tb;

  `include "ckv_stimulus.svh"

  localparam int FREF_PERIOD = 20000;
  localparam int CYCLES = 500;

  real phase = 1000.37;
  real step = 20.0037;
  int  cycle = 0;
  int  checks = 0;
  int  failures = 0;
  int  seed = 7;

  logic               fref = 0;
  logic               fref_late = 0;
  logic               rst_n = 0;
  logic [111:0]       q_steady = '0;
  logic [5:0]         cv_steady = '0;
  logic [111:0]       q_moving = '0;
  logic [5:0]         cv_moving = '0;
  logic signed [15:0] phe [3];
  logic               phe_valid [3];
  logic [15:0]        r_v [3];
  logic signed [12:0] eps [3];
  logic [11:0]        period [3];
  logic signed [15:0] sequence_of [3][CYCLES];
  int                 count_of [3];

  always #(FREF_PERIOD / 2) fref = !fref;
  always @(fref) fref_late <= #500 fref;

  // Present each cycle's word three ways
  always @(posedge fref) begin
    logic [111:0] word;
    logic [5:0]   count;
    int           count_delay;
    cycle = cycle + 1;
    phase = phase + step;
    word  = tdc_word(phase, 80.0, 0.5);
    count = retimed_count(phase, 80.0, 0.5, 1.5, 11);
    count_delay = 1000 + {$random(seed)} % 1501;
    q_moving   <= #150 word;
    cv_moving  <= #(count_delay) count;
    q_steady   <= #5000 word;
    cv_steady  <= #5000 count;
  end

  // Three detectors
  phase_detector steady (
    .fref (fref), .rst_n (rst_n), .restart (1'b0),
    .q (q_steady), .cv (cv_steady),
    .ratio (5'd20), .period_preset (12'd1280), .preset_enable (1'b1), .lock (1'b0),
    .window_position (5'sd2), .window_half_width (3'd2),
    .phe (phe[0]), .phe_valid (phe_valid[0]), .r_v (r_v[0]), .eps (eps[0]),
    .period (period[0])
  );

  phase_detector moving (
    .fref (fref), .rst_n (rst_n), .restart (1'b0),
    .q (q_moving), .cv (cv_moving),
    .ratio (5'd20), .period_preset (12'd1280), .preset_enable (1'b1), .lock (1'b0),
    .window_position (5'sd2), .window_half_width (3'd2),
    .phe (phe[1]), .phe_valid (phe_valid[1]), .r_v (r_v[1]), .eps (eps[1]),
    .period (period[1])
  );

  phase_detector delayed (
    .fref (fref_late), .rst_n (rst_n), .restart (1'b0),
    .q (q_moving), .cv (cv_moving),
    .ratio (5'd20), .period_preset (12'd1280), .preset_enable (1'b1), .lock (1'b0),
    .window_position (5'sd2), .window_half_width (3'd2),
    .phe (phe[2]), .phe_valid (phe_valid[2]), .r_v (r_v[2]), .eps (eps[2]),
    .period (period[2])
  );

  // Record every valid PHE
  for (genvar unit = 0; unit < 3; unit++) begin : record
    always @(posedge (unit == 2 ? fref_late : fref)) begin
      #1000;
      if (phe_valid[unit] && count_of[unit] < CYCLES) begin
        sequence_of[unit][count_of[unit]] = phe[unit];
        count_of[unit] = count_of[unit] + 1;
      end
    end
  end

  initial begin
    int mismatches;
    $display("falling-edge capture testbench");
    count_of = '{0, 0, 0};
    #(3 * FREF_PERIOD + 3000);
    rst_n = 1;
    repeat (CYCLES + 10) @(negedge fref);

    $display("case q after 0.15 ns and cv after 1 to 2.5 ns against steady inputs");
    mismatches = 0;
    for (int i = 0; i < CYCLES; i++)
      if (sequence_of[1][i] !== sequence_of[0][i])
        mismatches = mismatches + 1;
    $display("  %0d of %0d samples differ", mismatches, count_of[1]);
    checks = checks + 1;
    if (mismatches != 0 || count_of[1] != CYCLES) begin
      failures = failures + 1;
      $display("  FAIL moving inputs change the PHE sequence");
    end

    $display("case logic FREF delayed by 0.5 ns");
    mismatches = 0;
    for (int i = 0; i < CYCLES; i++)
      if (sequence_of[2][i] !== sequence_of[0][i])
        mismatches = mismatches + 1;
    $display("  %0d of %0d samples differ", mismatches, count_of[2]);
    checks = checks + 1;
    if (mismatches != 0 || count_of[2] != CYCLES) begin
      failures = failures + 1;
      $display("  FAIL delayed FREF changes the PHE sequence");
    end

    $display("case PHE sequence spans the TDC range");
    $display("  PHE from %.3f to %.3f", sequence_of[0][0] / 1024.0,
             sequence_of[0][CYCLES-1] / 1024.0);
    checks = checks + 1;
    if (sequence_of[0][0] - sequence_of[0][CYCLES-1] < 16'sd1536) begin
      failures = failures + 1;
      $display("  FAIL sequence too short to cover a whole cycle");
    end

    $display("capture checks = %0d, failures = %0d", checks, failures);
    $finish;
  end

endmodule
