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
  int  bubble_edge = 0;
  int  cycle = 0;
  int  disagreements = 0;
  real phase_log [0:255];

  // Checker state
  int  checks = 0;
  int  failures = 0;
  bit  check_phe = 1;
  real worst_phase;
  int  phase_misses;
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
  real first_value;
  real first_phase;
  int  window_samples;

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
  logic signed [4:0]  window_position = 5'sd0;
  logic [2:0]         window_half_width = 3'd2;
  logic signed [15:0] phe;
  logic               phe_valid;
  logic [15:0]        r_v;
  logic signed [12:0] eps;
  logic [11:0]        period;

  phase_detector dut (
    .fref              (fref),
    .rst_n             (rst_n),
    .restart           (restart),
    .q                 (q),
    .cv                (cv),
    .ratio             (ratio),
    .period_preset     (period_preset),
    .preset_enable     (preset_enable),
    .lock              (lock),
    .window_position   (window_position),
    .window_half_width (window_half_width),
    .phe               (phe),
    .phe_valid         (phe_valid),
    .r_v               (r_v),
    .eps               (eps),
    .period            (period)
  );

  always #(FREF_PERIOD / 2) fref = !fref;

  // Drive the TDC word and the retimed count as the transistors would
  always @(posedge fref) begin
    cycle = cycle + 1;
    phase = phase + step;
    phase_log[cycle % 256] = phase;
    if (retimed_count(phase, stages, duty, lag, count_offset) !=
        ideal_count(phase, duty, count_offset))
      disagreements = disagreements + 1;
    q  <= #150 bubbled(tdc_word(phase, stages, duty));
    cv <= #1700 retimed_count(phase, stages, duty, lag, count_offset);
  end

  // Count the samples that the window's extrapolation decides
  always @(posedge fref)
    if (rst_n && !restart && dut.near_edge && dut.history == 2'd2)
      window_samples = window_samples + 1;

  // Flip one tap beside the rising (1) or falling (2) edge, a different one each cycle
  function automatic logic [111:0] bubbled(input logic [111:0] word);
    real position;
    int  tap;
    if (bubble_edge == 0)
      return word;
    position = fraction_of(phase - (bubble_edge == 2 ? duty : 0.0)) * stages;
    tap = $rtoi($floor(position)) + cycle % 4 - 1;
    if (tap >= 0 && tap < 112)
      word[tap] = !word[tap];
    return word;
  endfunction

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
        seed_edge = $rtoi($floor(value + phase_log[edge_index % 256] + 0.25 + 0.5));
        first_after_seed = 1;
        first_value = value;
        first_phase = phase_log[edge_index % 256];
      end
      expected = seed_edge + (edge_index - seed_cycle) * ratio
                 - phase_log[edge_index % 256] - 0.25;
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
      // R_V - eps is the CKV phase at FREF, the count offset aside
      if (check_phe) begin
        real phase_error;
        phase_error = r_v - eps / 1024.0 - phase_log[edge_index % 256] - count_offset;
        phase_error = phase_error - 64.0 * $floor((phase_error + 32.0) / 64.0);
        if ($abs(phase_error) > worst_phase)
          worst_phase = $abs(phase_error);
        if ($abs(phase_error) > tolerance)
          phase_misses = phase_misses + 1;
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
    if (name != "")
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
    worst_phase = 0.0;
    phase_misses = 0;
    window_samples = 0;
  endtask

  task automatic finish_case(input bit expect_disagreement);
    $display("  error %.4f cycle (limit %.4f), jump %.4f, PHE %.3f to %.3f, retimer disagreements %0d",
             worst_error, tolerance, worst_jump, phe_min, phe_max, disagreements);
    $display("  R_V - eps against the CKV phase: %0d misses, largest error %.4f cycle",
             phase_misses, worst_phase);
    check(phase_misses == 0, "R_V - eps away from the CKV phase");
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

  // Retimer lags from -8 to +8 stages with the window at the lag
  task automatic lag_cases;
    window_half_width = 3'd2;

    // Sweep FREF through the window, the true lag 0.4 stage off the register
    for (int lag_stages = -8; lag_stages <= 8; lag_stages++) begin
      real true_lag;
      true_lag = lag_stages + ((lag_stages % 2 != 0) ? 0.4 : -0.4);
      window_position = 5'(lag_stages);
      window_half_width = (lag_stages % 2 != 0) ? 3'd3 : 3'd2;
      drift($sformatf("drift, retimer %.1f stages late, window at %0d, half width %0d",
                      true_lag, lag_stages, window_half_width),
            20, (lag_stages % 2 != 0) ? 0.0037 : -0.0037, 0.5, true_lag, 400);
      $display("  %0d samples decided by extrapolation", window_samples);
      check(window_samples > 0, "no sample inside the window");
    end

    // Hold FREF at fixed places across the window after a restart
    window_half_width = 3'd2;
    for (int lag_stages = -8; lag_stages <= 8; lag_stages++) begin
      int  misses;
      int  out_of_range;
      real worst;
      window_position = 5'(lag_stages);
      misses = 0;
      out_of_range = 0;
      worst = 0.0;
      for (int k = -6; k <= 6; k++) begin
        real retimer_offset;
        retimer_offset = 0.5 * k + 0.25;
        start_case("", 20.0, 3000.5 + (retimer_offset - lag_stages) / 80.0, 80.0, 0.5, lag_stages);
        @(posedge phe_valid);
        repeat (6) @(negedge fref);
        misses = misses + phase_misses;
        if (worst_phase > worst)
          worst = worst_phase;
        if (first_value < -0.5 || first_value >= 0.5 || phe_max - phe_min > 1.5 / 1024.0)
          out_of_range = out_of_range + 1;
      end
      $display("case retimer %0d stages late, FREF held at 13 places from -2.75 to +3.25 stages of its edge",
               lag_stages);
      $display("  R_V - eps misses %0d, largest error %.4f, first PHE out of range or moving %0d",
               misses, worst, out_of_range);
      check(misses == 0, "R_V - eps away from the CKV phase with FREF held in the window");
      check(out_of_range == 0, "first PHE outside [-1/2, 1/2) or PHE not constant");
    end

    // Restart where the register's lag gives the wrong count
    // With the true lag at 6.4 and the register at 6, FREF 6.2 stages before
    // the TDC's falling edge is 0.2 stage past the retimer's edge. The first
    // sample lands there, one step after the given phase, and the seed must
    // wait for FREF to leave the window.
    window_position = 5'sd6;
    for (int direction = -1; direction <= 1; direction += 2) begin
      start_case(direction > 0 ? "restart where the lag rule is wrong, FREF moving later"
                               : "restart where the lag rule is wrong, FREF moving earlier",
                 20.0 + direction * 0.004, 4000.5 + (-6.2 - direction * 0.32) / 80.0,
                 80.0, 0.5, 6.4);
      repeat (60) @(negedge fref);
      finish_case(0);
    end

    // One bubble beside an edge in every word
    // A bubble moves the decoded edge by up to one stage, so the limit grows
    // by one stage.
    window_position = 5'sd6;
    for (int side = 1; side <= 2; side++) begin
      bubble_edge = side;
      start_case(side == 1 ? "drift with a bubble beside the rising edge, retimer 6.4 stages late"
                           : "drift with a bubble beside the falling edge, retimer 6.4 stages late",
                 20.0037, 1000.37, 80.0, 0.5, 6.4);
      tolerance = 1.5 / stages + 3.0 / 1024.0;
      repeat (600) @(negedge fref);
      finish_case(1);
    end
    period_preset = 12'd768;
    bubble_edge = 1;
    start_case("48-stage period, bubble beside the rising edge, retimer 6.4 stages late",
               19.9961, 1000.37, 48.0, 0.5, 6.4);
    tolerance = 1.5 / stages + 3.0 / 1024.0;
    repeat (600) @(negedge fref);
    finish_case(1);
    bubble_edge = 0;
    period_preset = 12'd1280;

    // Large frequency errors, as band search sees them
    window_position = 5'sd6;
    start_case("30 MHz fast, retimer 6.4 stages late", 20.6013, 1000.37, 80.0, 0.5, 6.4);
    repeat (300) @(negedge fref);
    finish_case(1);
    $display("  %0d samples decided by extrapolation", window_samples);
    check(window_samples > 0, "no sample inside the window");
    window_position = -5'sd6;
    start_case("35 MHz slow, retimer 5.6 stages early", 19.3011, 1000.37, 80.0, 0.5, -5.6);
    repeat (300) @(negedge fref);
    finish_case(1);
    $display("  %0d samples decided by extrapolation", window_samples);
    check(window_samples > 0, "no sample inside the window");
    window_position = 5'sd8;
    start_case("70 MHz fast, retimer 7.6 stages late", 21.4017, 1000.37, 80.0, 0.5, 7.6);
    repeat (300) @(negedge fref);
    finish_case(1);
    $display("  %0d samples decided by extrapolation", window_samples);
    check(window_samples > 0, "no sample inside the window");

    // Slow corner case, 48 stages a period, FREF drifting up to a falling edge
    // With the window left at 0 and the retimer 6 stages late, the count is
    // one high from 6 stages before the edge, and PHE reads a cycle low.
    period_preset = 12'd768;
    window_position = 5'sd0;
    start_case("48-stage period, retimer 6 stages late, window left at 0", 20.0026,
               5000.5 - 12.0 / 48.0, 48.0, 0.5, 6.0);
    repeat (75) @(negedge fref);
    $display("  PHE error %.3f cycle, R_V - eps misses %0d (both expected)", worst_error, phase_misses);
    check(worst_error > 0.9 && phase_misses > 0, "wrong window not detected");
    window_position = 5'sd6;
    start_case("48-stage period, retimer 6 stages late, window at 6", 20.0026,
               5000.5 - 12.0 / 48.0, 48.0, 0.5, 6.0);
    repeat (75) @(negedge fref);
    finish_case(1);
    period_preset = 12'd1280;
    window_position = 5'sd0;
  endtask

  // First PHE after restarts at eps from 0 to 0.95
  // The first restart follows a move of the period preset from 48 to 80
  // stages, so it also checks that the seed waits for the reciprocal.
  task automatic restart_cases;
    for (int lag_stages = 0; lag_stages <= 6; lag_stages += 6) begin
      int  out_of_range;
      int  misplaced;
      int  discontinuous;
      real at_nine_tenths;
      window_position = 5'(lag_stages);
      out_of_range = 0;
      misplaced = 0;
      discontinuous = 0;
      for (int k = 0; k < 20; k++) begin
        real target;
        real expected;
        real offset;
        target = 0.05 * k;
        start_case("", 20.0011, 6000.0 - target - 0.0033, 80.0, 0.5, lag_stages + 0.3);
        @(posedge phe_valid);
        repeat (12) @(negedge fref);
        expected = ($ceil(first_phase) - first_phase) - 0.25;
        offset = first_value - expected;
        offset = offset - $floor(offset + 0.5);
        if (first_value < -0.5 || first_value >= 0.5)
          out_of_range = out_of_range + 1;
        if ($abs(offset) > tolerance)
          misplaced = misplaced + 1;
        if (worst_error > tolerance || worst_jump > 2.0 * tolerance || phase_misses != 0)
          discontinuous = discontinuous + 1;
        if (k == 18)
          at_nine_tenths = first_value;
      end
      $display("case restarts at eps 0 to 0.95, retimer %.1f stages late, window at %0d",
               lag_stages + 0.3, lag_stages);
      $display("  first PHE at eps 0.9: %.3f; outside [-1/2, 1/2) %0d, misplaced %0d, later PHE off %0d",
               at_nine_tenths, out_of_range, misplaced, discontinuous);
      check(out_of_range == 0, "first PHE outside [-1/2, 1/2)");
      check(misplaced == 0, "first PHE not the phase error");
      check(discontinuous == 0, "PHE after the first not continuous");
      check($abs(at_nine_tenths + 0.35) < 0.02, "first PHE at eps 0.9 not -0.35");
    end
    window_position = 5'sd0;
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

    // FREF stays at one place in the CKV cycle under a whole-cycle error, so
    // only a window placed at the lag can tell which count the retimer took
    window_position = 5'sd2;
    slipping("N+1 with FREF just before a falling edge, retimer late", 21.0, 0.51, 0.5, 1.5, -1.0);
    window_position = -5'sd2;
    slipping("N-1 with FREF just after a falling edge, retimer early", 19.0, 0.49, 0.5, -1.5, 1.0);
    window_position = 5'sd0;

    // Count wrap and the retimer window
    drift("drift at N = 20 over 600 cycles", 20, 0.0037, 0.5, 0.0, 600);
    drift("drift at N = 16 over 600 cycles", 16, -0.0041, 0.5, 0.0, 600);
    drift("drift with the retimer 1.5 stages late", 20, 0.0037, 0.5, 1.5, 600);
    drift("drift with the retimer 1.5 stages early", 20, -0.0037, 0.5, -1.5, 600);
    drift("drift at 45% duty, retimer late", 20, 0.0029, 0.45, 1.5, 700);
    drift("drift at 55% duty, retimer early", 18, -0.0029, 0.55, -1.5, 700);
    ratio = 5'd20;

    lag_cases();
    restart_cases();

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
