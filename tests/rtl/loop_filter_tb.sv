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
  logic [3:0]         alpha_acq = 4'd12;
  logic [3:0]         alpha_trk = 4'd12;
  logic [3:0]         rho_acq = 4'd7;
  logic [3:0]         rho_trk = 4'd7;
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
    .alpha_acq (alpha_acq), .alpha_trk (alpha_trk), .rho_acq (rho_acq), .rho_trk (rho_trk),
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

  // Reference model, written from the register definitions
  int  model_integ;
  bit  model_tracking;

  function automatic int gain(input int value, input int code);
    return $rtoi($floor(value * (2.0 ** (code - 8))));
  endfunction

  function automatic int model_step(input int value, input bit locked);
    int  magnitude;
    bit  next_tracking;
    int  proportional_now;
    int  proportional_next;
    int  word_value;
    magnitude = value < 0 ? -value : value;
    next_tracking = model_tracking ? locked : (locked && magnitude < 64);
    proportional_now  = gain(value, model_tracking ? alpha_trk : alpha_acq);
    proportional_next = gain(value, next_tracking ? alpha_trk : alpha_acq);
    word_value = $rtoi($floor((model_integ - proportional_now) / 128.0));
    if (word_value < 0) word_value = 0;
    if (word_value > 511) word_value = 511;
    model_integ = model_integ - proportional_now + proportional_next
                  - gain(value, next_tracking ? rho_trk : rho_acq);
    if (model_integ < 0) model_integ = 0;
    if (model_integ > 65535) model_integ = 65535;
    model_tracking = next_tracking;
    return word_value;
  endfunction

  // Closed loop with a phase-domain DCO, started at a given integrator
  task automatic gear_case(input int offset, input bit preset_at_target);
    real    phase;
    real    reference;
    real    measured;
    real    unit_step;
    real    target;
    int     shift_cycle;
    int     word_before;
    int     largest_jump;
    int     previous_word;
    real    largest_phe;
    real    phe_at_shift;
    int     cycle;
    int     phe_code;
    int     word_early;
    bit     lost;

    target = 32.0 + offset;
    $display("case gear shift, word needed %.0f, integrator preset %0d", target,
             preset_at_target ? 32 + offset : 32);
    alpha_acq = 4'd13;
    alpha_trk = 4'd12;
    rho_acq = 4'd9;
    rho_trk = 4'd7;
    preset((preset_at_target ? 32 + offset : 32) * 1024);

    // Tracking unit 0.5 MHz at FREF 50 MHz
    unit_step = 0.01;
    reference = 0.0;
    phase = -0.45;
    measured = 0.2;
    shift_cycle = -1;
    largest_jump = 0;
    largest_phe = 0.0;
    lost = 0;
    previous_word = word;
    closed_ratio = 5'd20;
    closed_mode = 1;
    closed_restart = 1;
    @(posedge fref);
    #1000;
    closed_restart = 0;

    for (cycle = 0; cycle < 900; cycle++) begin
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

      // Advance the DCO over both halves of the cycle
      @(negedge fref);
      #1000;
      phase = phase + 0.5 * (20.0 + unit_step * (target - word_early / 8.0))
                    + 0.5 * (20.0 + unit_step * (target - word / 8.0));
      reference = reference + 20.0;

      if (shift_cycle < 0 && tracking) begin
        shift_cycle = cycle;
        word_before = previous_word;
        phe_at_shift = phe / 1024.0;
      end
      if (shift_cycle >= 0 && cycle <= shift_cycle + 3 &&
          (word - previous_word > largest_jump || previous_word - word > largest_jump))
        largest_jump = word > previous_word ? word - previous_word : previous_word - word;
      if (shift_cycle >= 0 && $abs(phe / 1024.0) > largest_phe)
        largest_phe = $abs(phe / 1024.0);
      if (closed_loss)
        lost = 1;
      previous_word = word;
    end
    closed_mode = 0;

    $display("  shift at cycle %0d with PHE %.4f, word %.3f before, largest step %.3f unit",
             shift_cycle, phe_at_shift, word_before / 8.0, largest_jump / 8.0);
    $display("  after the shift: largest abs(PHE) %.4f, loss %0d, lock %0d, word %.3f",
             largest_phe, lost, closed_lock, word / 8.0);
    check(shift_cycle >= 0, "no gear shift");
    check($abs(phe_at_shift) < 1.0 / 16.0, "shift outside abs(PHE) < 1/16");
    check(largest_jump <= 8, "word moved more than 1 unit across the shift");
    check(largest_phe < 0.25, "abs(PHE) reached 1/4 after the shift");
    check(!lost && closed_lock, "lock lost");
    check($abs(word / 8.0 - target) <= 1.0, "word away from the target");
  endtask

  initial begin
    int expected;
    int mismatches;
    $display("loop filter testbench");
    #500;
    rst_n = 0;
    #(2 * FREF_PERIOD);
    rst_n = 1;
    @(negedge fref);
    #1000;

    $display("case reset word");
    check(outputs_match(256) && integ == 16'h8000, "reset word not 32.0");

    $display("case proportional and integral paths, alpha 16, rho 1/2");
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

    $display("case integral accumulation, rho 1");
    preset(32768);
    rho_acq = 4'd8;
    repeat (8) apply(0.125);
    expect_state("8 cycles of PHE +0.125", 233, 31744);

    $display("case smallest gains");
    preset(32768);
    alpha_acq = 4'd0;
    rho_acq = 4'd0;
    apply(1.0);
    expect_state("PHE +1 at 2^-8", 255, 32764);

    $display("case gear shift only below 1/16");
    preset(32768);
    alpha_acq = 4'd13;
    alpha_trk = 4'd12;
    rho_acq = 4'd9;
    rho_trk = 4'd7;
    lock = 1;
    apply(0.07);
    check(!tracking, "shift with abs(PHE) > 1/16");
    expected = word;
    apply(0.05);
    $display("  tracking %0d, word %.3f", tracking, word / 8.0);
    check(tracking, "no shift with abs(PHE) < 1/16");
    lock = 0;
    apply(0.05);
    check(!tracking, "no return to acquisition on loss");

    $display("case random PHE against the reference model");
    preset(20000);
    model_integ = 20000;
    model_tracking = 0;
    mismatches = 0;
    for (int i = 0; i < 3000; i++) begin
      int value;
      int expected_word;
      if (i % 200 == 0) begin
        alpha_acq = $random(seed);
        alpha_trk = $random(seed);
        rho_acq = $random(seed);
        rho_trk = $random(seed);
      end
      case ({$random(seed)} % 4)
        0: value = $random(seed) % 64;
        1: value = $random(seed) % 1024;
        2: value = $random(seed) % 8192;
        default: value = $random(seed) % 32768;
      endcase
      if (i % 37 == 0)
        lock = !lock;
      @(posedge fref);
      #1000;
      phe = 16'(value);
      phe_valid = 1;
      expected_word = model_step(value, lock);
      @(negedge fref);
      #1000;
      if (!outputs_match(expected_word) || integ != model_integ || tracking != model_tracking)
        mismatches = mismatches + 1;
    end
    lock = 0;
    $display("  %0d mismatches in 3000 cycles", mismatches);
    check(mismatches == 0, "filter differs from the reference model");

    // Gear shift in closed loop
    for (int k = 0; k < 6; k++) begin
      gear_case(offsets[k], 0);
      gear_case(offsets[k], 1);
    end

    $display("loop_filter checks = %0d, failures = %0d", checks, failures);
    $finish;
  end

endmodule
