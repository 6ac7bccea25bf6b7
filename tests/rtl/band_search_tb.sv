// Band search testbench

`timescale 1ps / 1ps

module band_search_tb;

  localparam int  FREF_PERIOD = 20000;
  localparam real FREF_HZ = 50.0e6;

  logic               fref = 0;
  logic               rst_n = 0;
  logic               start = 0;
  logic               cancel = 0;
  logic [4:0]         ratio = 5'd20;
  logic [15:0]        r_v = '0;
  logic signed [12:0] eps = '0;
  logic               phe_valid = 0;
  logic [1:0]         stage;
  logic               done;
  logic [6:0]         coarse;
  logic [15:0]        word;
  logic [7:0]         gain;
  logic [15:0]        coarse_step;

  int checks = 0;
  int failures = 0;

  band_search dut (
    .fref (fref), .rst_n (rst_n), .start (start), .cancel (cancel),
    .ratio (ratio), .r_v (r_v), .eps (eps), .phe_valid (phe_valid),
    .stage (stage), .done (done), .coarse (coarse), .word (word), .gain (gain),
    .coarse_step (coarse_step)
  );

  always #(FREF_PERIOD / 2) fref = !fref;

  task automatic check(input bit condition, input string message);
    checks = checks + 1;
    if (!condition) begin
      failures = failures + 1;
      $display("  FAIL %s", message);
    end
  endtask

  // Model the DCO
  // Every set coarse bit and tracking unit adds capacitance, and the
  // frequency goes as one over the square root of the total. Bit i of the
  // coarse bank weighs 2^i (1 + mismatch[i]).
  real top_hz = 1.3e9;
  real coarse_load = 0.02;
  real unit_load = 0.0017;
  real mismatch [7] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
  real stages = 80.0;
  real phase = 1000.3;
  int  cycle = 0;

  function automatic real dco_hz(input int code, input real units);
    real load;
    load = unit_load * units;
    for (int i = 0; i < 7; i++)
      if (code[i])
        load = load + coarse_load * (2.0 ** i) * (1.0 + mismatch[i]);
    return top_hz / $sqrt(1.0 + load);
  endfunction

  // Hold the controls as the top does, from the falling edge
  int  held_code = 64;
  real held_units = 32.0;

  // Integrate the phase and report it through a two-stage pipeline
  // invalid_from and invalid_cycles take phe_valid low for a stretch.
  logic [15:0]        pending_count;
  logic signed [12:0] pending_eps;
  logic               pending_valid = 0;
  int                 invalid_from = -1;
  int                 invalid_cycles = 1;

  always @(posedge fref) begin
    real fraction;
    int  edge_index;
    phase = phase + 0.5 * dco_hz(held_code, held_units) / FREF_HZ;
    edge_index = $rtoi($floor(phase)) + 1;
    fraction = $floor((edge_index - phase) * stages + 0.5) / stages;
    r_v <= pending_count;
    eps <= pending_eps;
    phe_valid <= pending_valid && !(cycle >= invalid_from && cycle < invalid_from + invalid_cycles);
    pending_count <= 16'(edge_index);
    pending_eps <= 13'($rtoi(fraction * 1024.0));
    pending_valid <= 1'b1;
    cycle = cycle + 1;
  end

  always @(negedge fref) begin
    phase = phase + 0.5 * dco_hz(held_code, held_units) / FREF_HZ;
    held_code = coarse;
    held_units = word / 1024.0;
  end

  // Pulse one input for a cycle
  task automatic pulse_start;
    @(posedge fref);
    #1000;
    start = 1;
    @(posedge fref);
    #1000;
    start = 0;
  endtask

  // Run one search and judge it against the DCO
  task automatic run_case(input string name, input int n, input real top, input real per_code,
                          input real per_unit, input real spread, input int valid_gap);
    real target;
    real best_error;
    int  best;
    int  low;
    int  cycles;
    int  step_cycles;
    int  changes;
    int  last_change;
    real k_true;
    real k_measured;
    real step_true;
    real error_low;
    real error_high;
    real units_needed;
    real lower;
    real upper;

    $display("case %s, N = %0d", name, n);
    ratio = 5'(n);
    top_hz = top;
    coarse_load = per_code;
    unit_load = per_unit;
    for (int i = 0; i < 7; i++)
      mismatch[i] = spread * ((i % 2 == 0) ? 1.0 : -1.0) * (i + 1) / 7.0;
    target = n * FREF_HZ;

    pulse_start();
    invalid_from = (valid_gap > 0) ? cycle + valid_gap : -1;

    // Follow the stages
    cycles = 1;
    changes = 0;
    step_cycles = 0;
    last_change = 0;
    low = -1;
    while (!done && cycles < 2000) begin
      int code_before;
      code_before = coarse;
      @(posedge fref);
      #1000;
      cycles = cycles + 1;
      if (stage == 2'd1 && coarse != code_before) begin
        if (changes > 0 && step_cycles == 0)
          step_cycles = cycles - last_change;
        changes = changes + 1;
        last_change = cycles;
      end
      if (stage == 2'd2 && low < 0)
        low = coarse;
    end
    check(done, "band search never finished");

    // Find the best code by brute force
    best = 0;
    best_error = 1.0e12;
    for (int code = 0; code < 128; code++)
      if ($abs(dco_hz(code, 32.0) - target) < best_error) begin
        best_error = $abs(dco_hz(code, 32.0) - target);
        best = code;
      end
    error_low = $abs(dco_hz(low, 32.0) - target);
    error_high = $abs(dco_hz(low + 1, 32.0) - target);
    $display("  %0d cycles (%0d a search step), best code %0d, select between %0d and %0d, kept %0d",
             cycles, step_cycles, best, low, low + 1, coarse);
    $display("  %.2f MHz a code, %.3f MHz a unit at the kept code",
             (dco_hz(coarse, 32.0) - dco_hz(coarse + 1, 32.0)) / 1.0e6,
             (dco_hz(coarse, 16.0) - dco_hz(coarse, 48.0)) / 32.0e6);
    $display("  errors at word 32: code %0d %+.3f MHz, code %0d %+.3f MHz",
             low, (dco_hz(low, 32.0) - target) / 1.0e6, low + 1, (dco_hz(low + 1, 32.0) - target) / 1.0e6);
    check(coarse >= best - 1 && coarse <= best + 1, $sformatf("code %0d more than one from %0d", coarse, best));
    if ($abs(error_low - error_high) > 0.05e6)
      check(coarse == (error_high < error_low ? low + 1 : low), "select kept the farther code");
    check($abs(dco_hz(coarse, 32.0) - target) - best_error <= 0.05e6, "search and select missed the best code");
    // Allow one long measurement again for missing samples
    check(cycles <= ((valid_gap > 0) ? 569 : 500), "band search too long");
    if (valid_gap <= 0)
      check(step_cycles == 21, $sformatf("search step of %0d cycles", step_cycles));

    // Judge the gain between words 16 and 48
    k_true = (dco_hz(coarse, 16.0) - dco_hz(coarse, 48.0)) / 32.0 / FREF_HZ;
    k_measured = gain / 8192.0;
    $display("  K %.5f measured, %.5f true (%+.2f %%)", k_measured, k_true, 100.0 * (k_measured / k_true - 1.0));
    check($abs(k_measured / k_true - 1.0) < 0.03, "K more than 3 % off");

    // Judge the coarse step in units, with the secant gain
    step_true = (dco_hz(low, 32.0) - dco_hz(low + 1, 32.0)) / FREF_HZ / k_true;
    $display("  coarse step %.3f units measured, %.3f true", coarse_step / 1024.0, step_true);
    check($abs(coarse_step / 1024.0 / step_true - 1.0) < 0.03, "coarse step more than 3 % off");

    // Find the word that meets the target
    lower = 0.0;
    upper = 64.0;
    repeat (40) begin
      units_needed = (lower + upper) / 2.0;
      if (dco_hz(coarse, units_needed) > target)
        lower = units_needed;
      else
        upper = units_needed;
    end
    $display("  start word %.3f, target needs %.3f", word / 1024.0, units_needed);
    if (units_needed > 0.5 && units_needed < 63.5)
      check($abs(word / 1024.0 - units_needed) < 1.0, "start word more than a unit off");
  endtask

  initial begin
    $display("band search testbench");
    #(FREF_PERIOD + 3000);
    rst_n = 1;
    repeat (3) @(posedge fref);

    run_case("typical", 20, 1.3e9, 0.020, 0.0017, 0.0, 0);
    run_case("typical N = 16", 16, 1.3e9, 0.020, 0.0017, 0.0, 0);
    run_case("small unit", 18, 1.25e9, 0.010, 0.00070, 0.03, 0);
    run_case("large unit", 17, 1.4e9, 0.030, 0.0032, -0.03, 0);
    run_case("slow ring", 20, 1.12e9, 0.012, 0.0014, 0.02, 0);
    run_case("fast ring", 16, 1.5e9, 0.028, 0.0030, -0.02, 0);
    run_case("one sample missing", 19, 1.3e9, 0.020, 0.0017, 0.0, 77);
    invalid_cycles = 8;
    run_case("eight samples missing in the select stage", 18, 1.3e9, 0.020, 0.0017, 0.01, 190);
    invalid_cycles = 1;
    for (int j = 0; j < 16; j++)
      run_case($sformatf("target %0d/16 of a step along", j), 20, 1.3e9 * (1.0 + 0.0075 * j / 16.0),
               0.020, 0.0017, 0.02, 0);

    $display("case restart during the search");
    pulse_start();
    repeat (30) @(posedge fref);
    pulse_start();
    #1;
    check(stage == 2'd1 && coarse == 7'd64 && word == 16'h8000, "restart did not begin at code 64, word 32");

    $display("case cancel");
    @(posedge fref);
    #1000;
    cancel = 1;
    @(posedge fref);
    #1000;
    cancel = 0;
    repeat (600) @(posedge fref);
    check(stage == 2'd0 && !done, "search ran on after cancel");

    $display("band_search checks = %0d, failures = %0d", checks, failures);
    $finish;
  end

endmodule
