// Loop filter testbench

`timescale 1ps / 1ps

module loop_filter_tb;

  localparam int FREF_PERIOD = 20000;

  logic               fref = 0;
  logic               rst_n = 1'bx;
  logic               load = 0;
  logic [15:0]        integ_preset = 16'h8000;
  logic signed [15:0] phe = '0;
  logic               phe_valid = 0;
  logic               lock = 0;
  logic               gear_hold = 0;
  logic [3:0]         alpha_acq_mantissa = 4'd8;
  logic signed [3:0]  alpha_acq_shift = 4'sd4;
  logic [3:0]         alpha_trk_mantissa = 4'd8;
  logic signed [3:0]  alpha_trk_shift = 4'sd4;
  logic [3:0]         rho_acq_mantissa = 4'd4;
  logic signed [3:0]  rho_acq_shift = 4'sd0;
  logic [3:0]         rho_trk_mantissa = 4'd4;
  logic signed [3:0]  rho_trk_shift = 4'sd0;
  logic               coarse_move = 0;
  logic signed [15:0] coarse_step = '0;
  logic [62:0]        t;
  logic [2:0]         f;
  logic [8:0]         word;
  logic [15:0]        integ;
  logic               tracking;

  int checks = 0;
  int failures = 0;
  int seed = 5;
  int offsets [6] = '{-14, -8, -2, 2, 8, 14};

  // Lock detector closing the gear loop
  logic [15:0] closed_r_v = '0;
  logic [4:0]  closed_ratio = 5'd20;
  logic        closed_restart = 0;
  logic        closed_lock;
  logic        closed_loss;
  logic        closed_mode = 0;

  lock_detect detector (
    .fref (fref), .rst_n (rst_n), .restart (closed_restart),
    .phe (phe), .phe_valid (phe_valid), .r_v (closed_r_v), .ratio (closed_ratio),
    .lock (closed_lock), .loss (closed_loss)
  );

  loop_filter dut (
    .fref (fref), .rst_n (rst_n), .load (load), .integ_preset (integ_preset),
    .phe (phe), .phe_valid (phe_valid), .lock (closed_mode ? closed_lock : lock),
    .gear_hold (gear_hold),
    .alpha_acq_mantissa (alpha_acq_mantissa), .alpha_acq_shift (alpha_acq_shift),
    .alpha_trk_mantissa (alpha_trk_mantissa), .alpha_trk_shift (alpha_trk_shift),
    .rho_acq_mantissa (rho_acq_mantissa), .rho_acq_shift (rho_acq_shift),
    .rho_trk_mantissa (rho_trk_mantissa), .rho_trk_shift (rho_trk_shift),
    .coarse_move (coarse_move), .coarse_step (coarse_step),
    .t (t), .f (f), .word (word), .integ (integ), .tracking (tracking)
  );

  always #(FREF_PERIOD / 2) fref = !fref;

  task automatic check(input bit condition, input string message);
    checks = checks + 1;
    if (!condition) begin
      failures = failures + 1;
      $display("  FAIL %s", message);
    end
  endtask

  // Set a gain pair from its value, m * 2^(s-3) units a cycle
  task automatic set_gains(input int alpha_acq_m, input int alpha_acq_s,
                           input int alpha_trk_m, input int alpha_trk_s,
                           input int rho_acq_m, input int rho_acq_s,
                           input int rho_trk_m, input int rho_trk_s);
    alpha_acq_mantissa = 4'(alpha_acq_m);
    alpha_acq_shift = 4'(alpha_acq_s);
    alpha_trk_mantissa = 4'(alpha_trk_m);
    alpha_trk_shift = 4'(alpha_trk_s);
    rho_acq_mantissa = 4'(rho_acq_m);
    rho_acq_shift = 4'(rho_acq_s);
    rho_trk_mantissa = 4'(rho_trk_m);
    rho_trk_shift = 4'(rho_trk_s);
  endtask

  // Thermometer and fraction must agree with the word
  function automatic bit outputs_match(input int expected_word);
    logic [62:0] thermometer;
    for (int i = 0; i < 63; i++)
      thermometer[i] = (expected_word / 8) > i;
    return word == expected_word && t == thermometer && f == expected_word % 8;
  endfunction

  // Present one PHE after a rising edge and read the result after the falling edge
  task automatic apply(input real cycles);
    @(posedge fref);
    #1000;
    phe = 16'($rtoi($floor(cycles * 1024.0 + 0.5)));
    phe_valid = 1;
    @(negedge fref);
    #1000;
  endtask

  task automatic expect_state(input string name, input int expected_word,
                              input int expected_integ);
    $display("  %s: word %.3f (expected %.3f), integrator %.4f (expected %.4f)", name,
             word / 8.0, expected_word / 8.0, integ / 1024.0, expected_integ / 1024.0);
    check(outputs_match(expected_word), {name, ": word"});
    check(integ == expected_integ, {name, ": integrator"});
  endtask

  task automatic preset(input int value);
    @(posedge fref);
    #1000;
    integ_preset = 16'(value);
    load = 1;
    phe_valid = 0;
    @(posedge fref);
    #1000;
    load = 0;
  endtask

  // Reference model, written from the gain definition
  // Every term is kept in 2^-21 of a tracking unit, where each is an integer.
  longint model_integ;
  longint model_proportional;
  bit     model_tracking;
  int     model_word;

  function automatic longint term(input int value, input int mantissa, input int shift);
    return longint'(value) * mantissa * (longint'(1) << (shift + 8));
  endfunction

  function automatic int model_step(input int value, input bit valid, input bit locked,
                                    input bit hold, input bit move, input int step);
    int     magnitude;
    bit     next_tracking;
    longint proportional_now;
    longint proportional_next;
    longint integral;
    longint base;
    longint word_value;
    longint limit;
    limit = (longint'(1) << 27) - 1;
    if (!valid && !move)
      return model_word;
    magnitude = value < 0 ? -value : value;
    base = model_integ + (move ? longint'(step) * 2048 : 0);
    if (!valid) begin
      word_value = base - model_proportional;
      model_integ = base;
    end else begin
      next_tracking = model_tracking ? (locked && !hold) : (locked && !hold && magnitude < 64);
      proportional_now = model_tracking ? term(value, alpha_trk_mantissa, alpha_trk_shift)
                                        : term(value, alpha_acq_mantissa, alpha_acq_shift);
      proportional_next = next_tracking ? term(value, alpha_trk_mantissa, alpha_trk_shift)
                                        : term(value, alpha_acq_mantissa, alpha_acq_shift);
      integral = next_tracking ? term(value, rho_trk_mantissa, rho_trk_shift)
                               : term(value, rho_acq_mantissa, rho_acq_shift);
      word_value = base - proportional_now;
      model_integ = base - proportional_now + proportional_next - integral;
      model_proportional = proportional_next;
      model_tracking = next_tracking;
    end
    if (model_integ < 0) model_integ = 0;
    if (model_integ > limit) model_integ = limit;
    if (word_value < 0)
      model_word = 0;
    else if (word_value > limit)
      model_word = 511;
    else
      model_word = int'(word_value >> 18);
    return model_word;
  endfunction

  // Closed loop with a phase-domain DCO, started at a given integrator
  // A tracking unit is 0.5 MHz, 0.01 cycle a reference cycle. A coarse move
  // at move_cycle shifts the DCO by coarse_units and asks the filter for
  // step_units, and the largest abs(PHE) after it is returned.
  task automatic closed_loop(input real target, input int preset_units, input int cycles,
                             input int move_cycle, input real coarse_units,
                             input real step_units, output int shift_cycle,
                             output real phe_at_shift, output int largest_jump,
                             output real largest_phe, output bit lost,
                             output real largest_after_move);
    real phase;
    real reference;
    real measured;
    real unit_step;
    real coarse_offset;
    real offset_early;
    int  previous_word;
    int  word_early;
    int  phe_code;

    preset(preset_units * 1024);
    unit_step = 0.01;
    coarse_offset = 0.0;
    reference = 0.0;
    phase = -0.45;
    measured = 0.2;
    shift_cycle = -1;
    phe_at_shift = 0.0;
    largest_jump = 0;
    largest_phe = 0.0;
    largest_after_move = 0.0;
    lost = 0;
    previous_word = word;
    closed_ratio = 5'd20;
    closed_mode = 1;
    closed_restart = 1;
    @(posedge fref);
    #1000;
    closed_restart = 0;

    for (int cycle = 0; cycle < cycles; cycle++) begin
      // Present the last edge's PHE and measure this edge
      @(posedge fref);
      #1000;
      phe_code = $rtoi($floor(measured * 1024.0 + 0.5));
      if (phe_code > 32767) phe_code = 32767;
      if (phe_code < -32768) phe_code = -32768;
      phe = 16'(phe_code);
      phe_valid = 1;
      closed_r_v = 16'($rtoi($floor(phase)) + 1);
      measured = reference - phase - 0.25;
      word_early = word;
      offset_early = coarse_offset;
      coarse_move = cycle == move_cycle;
      coarse_step = 16'($rtoi(step_units * 1024.0));

      // Advance the DCO over both halves of the cycle
      @(negedge fref);
      #1000;
      if (cycle == move_cycle)
        coarse_offset = coarse_units;
      coarse_move = 0;
      phase = phase + 0.5 * (20.0 + unit_step * (target + offset_early - word_early / 8.0))
                    + 0.5 * (20.0 + unit_step * (target + coarse_offset - word / 8.0));
      reference = reference + 20.0;

      if (shift_cycle < 0 && tracking) begin
        shift_cycle = cycle;
        phe_at_shift = phe / 1024.0;
      end
      if (shift_cycle >= 0 && cycle <= shift_cycle + 3 &&
          (word - previous_word > largest_jump || previous_word - word > largest_jump))
        largest_jump = word > previous_word ? word - previous_word : previous_word - word;
      if (shift_cycle >= 0 && $abs(phe / 1024.0) > largest_phe)
        largest_phe = $abs(phe / 1024.0);
      if (move_cycle >= 0 && cycle > move_cycle && $abs(measured) > largest_after_move)
        largest_after_move = $abs(measured);
      if (closed_loss)
        lost = 1;
      previous_word = word;
    end
    closed_mode = 0;
  endtask

  // Gear shift from the acquisition to the tracking gains in closed loop
  task automatic gear_case(input int offset, input bit preset_at_target);
    int  shift_cycle;
    real phe_at_shift;
    int  largest_jump;
    real largest_phe;
    bit  lost;
    real unused;
    $display("case gear shift, word needed %0d, integrator preset %0d", 32 + offset,
             preset_at_target ? 32 + offset : 32);
    set_gains(8, 5, 8, 4, 8, 1, 4, 0);
    closed_loop(32.0 + offset, preset_at_target ? 32 + offset : 32, 900, -1, 0.0, 0.0,
                shift_cycle, phe_at_shift, largest_jump, largest_phe, lost, unused);
    $display("  shift at cycle %0d with PHE %.4f, largest step %.3f unit", shift_cycle,
             phe_at_shift, largest_jump / 8.0);
    $display("  after the shift: largest abs(PHE) %.4f, loss %0d, lock %0d, word %.3f",
             largest_phe, lost, closed_lock, word / 8.0);
    check(shift_cycle >= 0, "no gear shift");
    check($abs(phe_at_shift) < 1.0 / 16.0, "shift outside abs(PHE) < 1/16");
    check(largest_jump <= 8, "word moved more than 1 unit across the shift");
    check(largest_phe < 0.25, "abs(PHE) reached 1/4 after the shift");
    check(!lost && closed_lock, "lock lost");
    check($abs(word / 8.0 - (32 + offset)) <= 1.0, "word away from the target");
  endtask

  initial begin
    int expected;
    int mismatches;
    int shift_cycle;
    real phe_at_shift;
    int largest_jump;
    real largest_phe;
    bit lost;
    real after_move;
    real after_unshifted;
    $display("loop filter testbench");
    #500;
    rst_n = 0;
    #(2 * FREF_PERIOD);
    rst_n = 1;
    @(negedge fref);
    #1000;

    $display("case reset word");
    check(outputs_match(256) && integ == 16'h8000, "reset word not 32.0");

    $display("case proportional and integral paths, alpha 8 x 2^1, rho 4 x 2^-3");
    apply(0.25);
    expect_state("PHE +0.25", 224, 32640);
    apply(0.0);
    expect_state("PHE 0", 255, 32640);
    apply(-0.25);
    expect_state("PHE -0.25", 287, 32768);

    $display("case clamp");
    apply(31.0);
    expect_state("PHE +31", 0, 16896);
    apply(-31.0);
    expect_state("PHE -31", 511, 32768);
    apply(-31.0);
    expect_state("PHE -31 again", 511, 48640);
    apply(-31.0);
    apply(-31.0);
    expect_state("PHE -31 to the integrator limit", 511, 65535);
    apply(31.0);
    apply(31.0);
    apply(31.0);
    apply(31.0);
    apply(31.0);
    expect_state("PHE +31 to the lower limit", 0, 0);

    $display("case integral accumulation, rho 1 x 2^0");
    preset(32768);
    set_gains(8, 4, 8, 4, 1, 3, 1, 3);
    repeat (8) apply(0.125);
    expect_state("8 cycles of PHE +0.125", 233, 31744);

    $display("case other mantissas, alpha 3 x 2^2, rho 5 x 2^-1");
    preset(32768);
    set_gains(3, 5, 3, 5, 5, 2, 5, 2);
    apply(0.5);
    expect_state("PHE +0.5", 208, 31488);
    apply(-0.75);
    expect_state("PHE -0.75", 318, 33408);

    $display("case smallest gains, 1 x 2^-11");
    preset(32768);
    set_gains(1, -8, 1, -8, 1, -8, 1, -8);
    apply(1.0);
    expect_state("PHE +1 once", 255, 32767);
    apply(1.0);
    expect_state("PHE +1 twice", 255, 32767);
    apply(1.0);
    expect_state("PHE +1 three times", 255, 32766);

    $display("case largest gains, 15 x 2^4");
    preset(32768);
    set_gains(15, 7, 15, 7, 15, 7, 15, 7);
    apply(-1.0 / 64.0);
    expect_state("PHE -1/64", 286, 36608);

    $display("case rho 0, proportional path alone");
    preset(20000);
    set_gains(8, 4, 8, 4, 0, 0, 0, 0);
    mismatches = 0;
    for (int i = 0; i < 50; i++) begin
      int value;
      value = $random(seed) % 1024;
      apply(value / 1024.0);
      if (integ != 20000 || word != ((20000 * 2 - value * 16 * 2) >>> 8))
        mismatches = mismatches + 1;
    end
    $display("  %0d of 50 samples off, integrator %.4f", mismatches, integ / 1024.0);
    check(mismatches == 0, "integrator moved or word wrong with rho 0");

    $display("case gear shift only below 1/16");
    preset(32768);
    set_gains(8, 5, 8, 4, 8, 1, 4, 0);
    lock = 1;
    apply(0.07);
    check(!tracking, "shift with abs(PHE) > 1/16");
    apply(0.05);
    $display("  tracking %0d, word %.3f", tracking, word / 8.0);
    check(tracking, "no shift with abs(PHE) < 1/16");
    lock = 0;
    apply(0.05);
    check(!tracking, "no return to acquisition on loss");

    $display("case gear hold");
    preset(32768);
    lock = 1;
    gear_hold = 1;
    repeat (5) apply(0.01);
    check(!tracking, "shift with gear hold set");
    gear_hold = 0;
    apply(0.01);
    check(tracking, "no shift after gear hold cleared");
    expected = word;
    gear_hold = 1;
    apply(0.01);
    $display("  hold set in tracking: tracking %0d, word %.3f before, %.3f after", tracking,
             expected / 8.0, word / 8.0);
    check(!tracking, "no return to acquisition with gear hold set");
    check(word >= expected - 1 && word <= expected + 1, "word jumped on the return");
    gear_hold = 0;
    lock = 0;

    $display("case coarse move with PHE");
    preset(32768);
    set_gains(8, 4, 8, 4, 4, 0, 4, 0);
    apply(0.25);
    @(posedge fref);
    #1000;
    phe = 16'sd256;
    coarse_move = 1;
    coarse_step = 16'sd5632;
    @(negedge fref);
    #1000;
    coarse_move = 0;
    expect_state("PHE +0.25, step +5.5 units", 267, 38144);
    @(posedge fref);
    #1000;
    phe = 16'sd0;
    coarse_move = 1;
    coarse_step = -16'sd9216;
    @(negedge fref);
    #1000;
    coarse_move = 0;
    expect_state("PHE 0, step -9 units", 226, 28928);

    $display("case coarse move without a valid PHE");
    apply(0.5);
    expected = word;
    @(posedge fref);
    #1000;
    phe_valid = 0;
    phe = 16'sd4096;
    coarse_move = 1;
    coarse_step = 16'sd2048;
    @(negedge fref);
    #1000;
    coarse_move = 0;
    $display("  word %.3f before, %.3f after a 2-unit step", expected / 8.0, word / 8.0);
    check(word == 176, "word not the integrator and step less the last proportional term");
    check(integ == 30720, "integrator did not move by the step alone");

    $display("case random PHE, gains, lock, hold and moves against the reference model");
    preset(20000);
    model_integ = longint'(20000) << 11;
    model_proportional = 0;
    model_tracking = 0;
    model_word = word;
    mismatches = 0;
    for (int i = 0; i < 4000; i++) begin
      int value;
      int expected_word;
      bit valid;
      bit move;
      int step;
      if (i % 200 == 0)
        set_gains({$random(seed)} % 16, $random(seed) % 8 - ({$random(seed)} % 2),
                  {$random(seed)} % 16, $random(seed) % 8 - ({$random(seed)} % 2),
                  {$random(seed)} % 16, $random(seed) % 8 - ({$random(seed)} % 2),
                  {$random(seed)} % 16, $random(seed) % 8 - ({$random(seed)} % 2));
      case ({$random(seed)} % 4)
        0: value = $random(seed) % 64;
        1: value = $random(seed) % 1024;
        2: value = $random(seed) % 8192;
        default: value = $random(seed) % 32768;
      endcase
      if (i % 37 == 0)
        lock = !lock;
      if (i % 53 == 0)
        gear_hold = !gear_hold;
      valid = {$random(seed)} % 20 != 0;
      move = {$random(seed)} % 25 == 0;
      step = $random(seed) % 16384;
      @(posedge fref);
      #1000;
      phe = 16'(value);
      phe_valid = valid;
      coarse_move = move;
      coarse_step = 16'(step);
      expected_word = model_step(value, valid, lock, gear_hold, move, step);
      @(negedge fref);
      #1000;
      coarse_move = 0;
      if (!outputs_match(expected_word) || integ != 16'(model_integ >> 11) ||
          tracking != model_tracking) begin
        mismatches = mismatches + 1;
        if (mismatches <= 5)
          $display("  cycle %0d: word %0d (model %0d), integrator %0d (model %0d)", i, word,
                   expected_word, integ, model_integ >> 11);
      end
    end
    lock = 0;
    gear_hold = 0;
    $display("  %0d mismatches in 4000 cycles", mismatches);
    check(mismatches == 0, "filter differs from the reference model");

    // Gear shift in closed loop
    for (int k = 0; k < 6; k++) begin
      gear_case(offsets[k], 0);
      gear_case(offsets[k], 1);
    end

    // Coarse move in closed loop
    // At cycle 500 the coarse code changes and the DCO then needs 6.5 more
    // units. Without the integrator step PHE swings well past 1/8.
    $display("case coarse move in lock, DCO needs 6.5 more units, step +6.5 units");
    set_gains(8, 5, 8, 4, 8, 1, 4, 0);
    closed_loop(30.0, 30, 700, 500, 6.5, 6.5, shift_cycle, phe_at_shift, largest_jump,
                largest_phe, lost, after_move);
    $display("  largest abs(PHE) after the move %.4f, loss %0d, lock %0d", after_move, lost,
             closed_lock);
    check(after_move < 0.05, "PHE moved after a compensated coarse move");
    check(!lost && closed_lock, "lock lost at a compensated coarse move");
    $display("case coarse move in lock without the step");
    closed_loop(30.0, 30, 700, 500, 6.5, 0.0, shift_cycle, phe_at_shift, largest_jump,
                largest_phe, lost, after_unshifted);
    $display("  largest abs(PHE) after the move %.4f", after_unshifted);
    check(after_unshifted > 4.0 * after_move && after_unshifted > 0.125,
          "an uncompensated move did not disturb the loop");

    $display("loop_filter checks = %0d, failures = %0d", checks, failures);
    $finish;
  end

endmodule
