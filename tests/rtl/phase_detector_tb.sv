// Phase detector testbench

`timescale 1ps / 1ps

module phase_detector_tb;

  `include "ckv_stimulus.svh"

  localparam int FREF_PERIOD = 20000;

  // Stimulus state
  real phase = 1000.0;
  real step = 20.0;
  real stages = 80.0;
  real duty = 0.5;
  real lag = 0.0;
  int  count_offset = 37;
  int  cycle = 0;
  int  disagreements = 0;
  real phase_log [0:8191];

  // Checker state
  int  checks = 0;
  int  failures = 0;
  bit  check_phe = 1;
  bit  seeded = 0;
  int  seed_cycle;
  int  seed_edge;
  real tolerance;
  real worst_error;
  real worst_jump;
  real last_phe;
  real last_expected;
  real phe_min;
  real phe_max;
  bit  saturated_wrong;
  int  first_after_seed;

  // Device under test
  logic               fref = 0;
  logic               rst_n = 0;
  logic               restart = 0;
  logic [111:0]       q = '0;
  logic [5:0]         cv = '0;
  logic [4:0]         ratio = 5'd20;
  logic [11:0]        period_preset = 12'd1280;
  logic               preset_enable = 1;
  logic               lock = 0;
  logic signed [15:0] phe;
  logic               phe_valid;
  logic [15:0]        r_v;
  logic [11:0]        period;

  phase_detector dut (
    .fref          (fref),
    .rst_n         (rst_n),
    .restart       (restart),
    .q             (q),
    .cv            (cv),
    .ratio         (ratio),
    .period_preset (period_preset),
    .preset_enable (preset_enable),
    .lock          (lock),
    .phe           (phe),
    .phe_valid     (phe_valid),
    .r_v           (r_v),
    .period        (period)
  );

  always #(FREF_PERIOD / 2) fref = !fref;

  // Drive the TDC word and the retimed count as the transistors would
  always @(posedge fref) begin
    cycle = cycle + 1;
    phase = phase + step;
    phase_log[cycle] = phase;
    if (retimed_count(phase, stages, duty, lag, count_offset) !=
        ideal_count(phase, duty, count_offset))
      disagreements = disagreements + 1;
    q  <= #150 tdc_word(phase, stages, duty);
    cv <= #1700 retimed_count(phase, stages, duty, lag, count_offset);
  end

  task automatic check(input bit condition, input string message);
    checks = checks + 1;
    if (!condition) begin
      failures = failures + 1;
      $display("  FAIL %s", message);
    end
  endtask

  // Compare every PHE with the true phase error
  always @(posedge fref) begin
    real value;
    real expected;
    int  edge_index;
    #1000;
    if (!phe_valid) begin
      seeded = 0;
    end else begin
      edge_index = cycle - 1;
      value = phe / 1024.0;
      if (!seeded) begin
        seeded = 1;
        seed_cycle = edge_index;
        seed_edge = $rtoi($floor(value + phase_log[edge_index] + 0.25 + 0.5));
        first_after_seed = 1;
      end
      expected = seed_edge + (edge_index - seed_cycle) * ratio
                 - phase_log[edge_index] - 0.25;
      if (check_phe) begin
        if (expected > 30.0 || expected < -30.0) begin
          if ((expected > 0) != (value > 0) || value < 30.0 && value > -30.0)
            saturated_wrong = 1;
        end else begin
          if ($abs(value - expected) > worst_error)
            worst_error = $abs(value - expected);
          if (!first_after_seed &&
              $abs((value - last_phe) - (expected - last_expected)) > worst_jump)
            worst_jump = $abs((value - last_phe) - (expected - last_expected));
        end
      end
      if (value < phe_min) phe_min = value;
      if (value > phe_max) phe_max = value;
      last_phe = value;
      last_expected = expected;
      first_after_seed = 0;
    end
  end

  // Restart the detector on a new edge train
  task automatic start_case(input string name, input real new_step,
                            input real new_phase, input real new_stages,
                            input real new_duty, input real new_lag);
    $display("case %s", name);
    step = new_step;
    stages = new_stages;
    duty = new_duty;
    lag = new_lag;
    phase = new_phase - new_step;
    tolerance = 0.5 / new_stages + 3.0 / 1024.0;
    @(negedge fref);
    restart = 1;
    @(negedge fref);
    restart = 0;
    disagreements = 0;
    worst_error = 0.0;
    worst_jump = 0.0;
    phe_min = 1.0e9;
    phe_max = -1.0e9;
    saturated_wrong = 0;
  endtask

  task automatic finish_case(input bit expect_disagreement);
    $display("  error %.4f cycle (limit %.4f), jump %.4f, PHE %.3f to %.3f, retimer disagreements %0d",
             worst_error, tolerance, worst_jump, phe_min, phe_max, disagreements);
    check(worst_error <= tolerance, "PHE away from the true phase error");
    check(worst_jump <= 2.0 * tolerance, "PHE not continuous");
    check(!saturated_wrong, "PHE wrapped or left saturation");
    if (expect_disagreement)
      check(disagreements > 0, "the retimer window was not exercised");
  endtask

  // Check one fixed phase a whole number of cycles per reference
  task automatic fixed_phase(input string name, input real cycles,
                             input real before_edge, input real expected_phe);
    start_case(name, cycles, 1000.0 - before_edge, 80.0, 0.5, 0.0);
    repeat (40) @(negedge fref);
    finish_case(0);
    $display("  PHE %.4f, expected %.4f", phe / 1024.0, expected_phe);
    check($abs(phe / 1024.0 - expected_phe) <= tolerance, "quarter-cycle offset");
    check(phe_max - phe_min < 1.5 / 1024.0, "PHE not constant");
  endtask

  // Check a whole-cycle frequency error
  task automatic slipping(input string name, input real cycles, input real before_edge,
                          input real new_duty, input real new_lag, input real direction);
    real previous;
    int  steps_ok;
    int  steps;
    start_case(name, cycles, 1000.0 - before_edge, 80.0, new_duty, new_lag);
    @(posedge phe_valid);
    @(posedge fref);
    #1000;
    previous = phe / 1024.0;
    steps_ok = 0;
    steps = 0;
    repeat (28) begin
      @(posedge fref);
      #1000;
      steps = steps + 1;
      if ($abs(phe / 1024.0 - previous - direction) <= 2.0 / 1024.0)
        steps_ok = steps_ok + 1;
      previous = phe / 1024.0;
    end
    $display("  %0d of %0d steps exactly %+.0f cycle, PHE now %.3f", steps_ok, steps,
             direction, phe / 1024.0);
    check(steps_ok == steps, "PHE step not one cycle");
    repeat (200) @(negedge fref);
    $display("  PHE after 200 more cycles %.3f", phe / 1024.0);
    check(direction > 0 ? phe > 16'sd30720 : phe < -16'sd30720, "PHE wrapped");
    finish_case(0);
  endtask

  // Sweep the phase slowly through every TDC position
  task automatic drift(input string name, input int new_ratio, input real offset,
                       input real new_duty, input real new_lag, input int cycles);
    ratio = 5'(new_ratio);
    start_case(name, new_ratio + offset, 1000.37, 80.0, new_duty, new_lag);
    repeat (cycles) @(negedge fref);
    finish_case(new_lag != 0.0);
  endtask

  initial begin
    $display("phase detector testbench");
    #(3 * FREF_PERIOD + 3000);
    rst_n = 1;

    // Lock point and offset
    fixed_phase("locked, FREF a quarter cycle before a rising edge", 20.0, 0.25, 0.0);
    fixed_phase("FREF 0.1 cycle before a rising edge", 20.0, 0.1, -0.15);
    fixed_phase("FREF 0.5 cycle before a rising edge", 20.0, 0.5, 0.25);
    fixed_phase("FREF 0.7 cycle before a rising edge", 20.0, 0.7, 0.45);

    // Frequency 50 MHz off
    slipping("N+1 cycles a reference cycle", 21.0, 0.25, 0.5, 0.0, -1.0);
    slipping("N-1 cycles a reference cycle", 19.0, 0.25, 0.5, 0.0, 1.0);
    slipping("N+1 with FREF just before a falling edge, retimer late", 21.0, 0.51, 0.5, 1.5, -1.0);
    slipping("N-1 with FREF just after a falling edge, retimer early", 19.0, 0.49, 0.5, -1.5, 1.0);

    // Count wrap and the retimer window
    drift("drift at N = 20 over 600 cycles", 20, 0.0037, 0.5, 0.0, 600);
    drift("drift at N = 16 over 600 cycles", 16, -0.0041, 0.5, 0.0, 600);
    drift("drift with the retimer 1.5 stages late", 20, 0.0037, 0.5, 1.5, 600);
    drift("drift with the retimer 1.5 stages early", 20, -0.0037, 0.5, -1.5, 600);
    drift("drift at 45% duty, retimer late", 20, 0.0029, 0.45, 1.5, 700);
    drift("drift at 55% duty, retimer early", 18, -0.0029, 0.55, -1.5, 700);
    ratio = 5'd20;

    // Restart seeds the phase again
    start_case("restart after a frequency error", 21.0, 1000.2, 80.0, 0.5, 0.0);
    repeat (12) @(negedge fref);
    $display("  PHE before restart %.3f", phe / 1024.0);
    check(phe < -16'sd9216, "PHE did not ramp before restart");
    start_case("restart", 20.0, 2000.63, 80.0, 0.5, 0.0);
    @(posedge phe_valid);
    @(posedge fref);
    #1000;
    $display("  first PHE after restart %.3f, expected %.3f", phe / 1024.0, 0.37 - 0.25);
    check($abs(phe / 1024.0 - 0.12) <= tolerance, "phase not seeded after restart");
    repeat (20) @(negedge fref);
    finish_case(0);

    // Normalisation from high and low times
    $display("case period averaged while eps sweeps");
    check_phe = 0;
    preset_enable = 0;
    period_preset = 12'd1120;
    start_case("averaging from a 70-stage preset, CKV at 80 stages and 45% duty",
               20.0123, 1000.1, 80.0, 0.45, 0.0);
    repeat (400) @(negedge fref);
    $display("  period %.2f stages, expected 80", period / 16.0);
    check(period >= 12'd1272 && period <= 12'd1288, "period average off");
    lock = 1;
    stages = 74.0;
    repeat (100) @(negedge fref);
    $display("  period held in lock %.2f stages", period / 16.0);
    check(period >= 12'd1272 && period <= 12'd1288, "period not held in lock");
    lock = 0;
    repeat (400) @(negedge fref);
    $display("  period after lock drops %.2f stages, expected 74", period / 16.0);
    check(period >= 12'd1176 && period <= 12'd1192, "period did not follow");

    $display("phase_detector checks = %0d, failures = %0d", checks, failures);
    $finish;
  end

endmodule
