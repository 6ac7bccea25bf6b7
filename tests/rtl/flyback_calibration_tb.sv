// Flyback calibration testbench

`timescale 1ps / 1ps

module flyback_calibration_tb;

  localparam int  FREF_PERIOD  = 20000;
  localparam int  SETTLE       = 16;
  localparam int  SAMPLES      = 272;
  localparam int  DEFAULT_CODE = 21;
  localparam real PI           = 3.14159265358979;

  logic               fref = 0;
  logic               rst_n = 1'bx;
  logic               start = 0;
  logic signed [15:0] phe = '0;
  logic               phe_valid = 0;
  logic [5:0]         default_code = 6'(DEFAULT_CODE);
  logic [5:0]         code;
  logic               busy;
  logic               done;
  logic               failed;
  logic [5:0]         parked;
  logic [4:0]         modulo;

  int checks = 0;
  int failures = 0;

  flyback_calibration dut (
    .fref (fref), .rst_n (rst_n), .start (start),
    .phe (phe), .phe_valid (phe_valid), .default_code (default_code),
    .code (code), .busy (busy), .done (done), .failed (failed),
    .parked (parked), .modulo (modulo)
  );

  always #(FREF_PERIOD / 2) fref = !fref;

  task automatic check(input bit condition, input string message);
    checks = checks + 1;
    if (!condition) begin
      failures = failures + 1;
      $display("  FAIL %s", message);
    end
  endtask

  // Disturbance curve
  // Shapes: 0 raised cosine with noise, 1 flat noise, 2 silent,
  // 3 raised cosine with an exact magnitude and a random sign.
  int  shape = 0;
  real period = 10.0;
  real worst = 0.0;
  real floor_rms = 24.0;
  real amplitude = 40.0;
  real boost [0:15];
  int  invalid_every = 0;
  bit  never_valid = 0;
  real rms_table [0:63];

  function automatic real curve_rms(input int delay_code);
    real phase;
    real raised;
    int  nearest;
    real scale;
    phase   = 2.0 * PI * (delay_code - worst) / period;
    raised  = 0.5 * (1.0 + $cos(phase));
    nearest = $rtoi($floor((delay_code - worst) / period + 0.5));
    scale   = (nearest >= 0 && nearest < 16) ? boost[nearest] : 1.0;
    return $sqrt(floor_rms * floor_rms + amplitude * amplitude * scale * scale * raised);
  endfunction

  // Draw uniforms from a 64-bit mixing generator
  // The low bits of $random repeat every 65536 draws, about 60 codes of
  // this sweep, which put a false pattern on the curve.
  longint unsigned random_state = 64'd1;

  function automatic longint unsigned next_random();
    longint unsigned z;
    random_state = random_state + 64'h9e3779b97f4a7c15;
    z = random_state;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    return z ^ (z >> 31);
  endfunction

  // Draw unit normals in pairs by the Box-Muller method
  real spare_normal = 0.0;
  bit  spare_ready = 0;

  function automatic real normal_sample();
    longint unsigned bits;
    real radius;
    real angle;
    if (spare_ready) begin
      spare_ready = 0;
      return spare_normal;
    end
    bits   = next_random();
    radius = $sqrt(-2.0 * $ln((real'(bits >> 32) + 1.0) / 4294967296.0));
    angle  = 2.0 * PI * real'(bits & 64'hffffffff) / 4294967296.0;
    spare_normal = radius * $sin(angle);
    spare_ready  = 1;
    return radius * $cos(angle);
  endfunction

  function automatic logic signed [15:0] saturate(input real value);
    if (value > 32767.0)
      return 16'sd32767;
    if (value < -32768.0)
      return -16'sd32768;
    return 16'($rtoi(value < 0.0 ? value - 0.5 : value + 0.5));
  endfunction

  // Tabulate the curve before each run
  task automatic tabulate_curve;
    for (int i = 0; i < 64; i++)
      rms_table[i] = curve_rms(i);
  endtask

  function automatic logic signed [15:0] next_phe(input int delay_code);
    real magnitude;
    case (shape)
      0: return saturate(rms_table[delay_code] * normal_sample());
      1: return saturate(floor_rms * normal_sample());
      2: return '0;
      default: begin
        magnitude = rms_table[delay_code];
        if (magnitude >= 32767.5)
          return -16'sd32768;
        return (next_random() >> 63) != 0 ? saturate(magnitude) : -saturate(magnitude);
      end
    endcase
  endfunction

  // Log every run of one delay code: cycles, valid samples, summed square
  int  pattern_count = 0;
  int  runs = 0;
  int  run_code [0:127];
  int  run_cycles [0:127];
  int  run_valid [0:127];
  real run_square [0:127];
  int  previous_code = -1;

  task automatic clear_log;
    runs = 0;
    previous_code = -1;
  endtask

  // Drive PHE from the delay code in use, away from the clock edge
  // The first samples after each code step carry a loud transient in
  // antiphase with the curve, which the settling wait must keep out.
  always @(posedge fref) begin
    #500;
    pattern_count = pattern_count + 1;
    phe_valid = !never_valid && !(invalid_every > 0 && pattern_count % invalid_every == 0);
    if (busy && code != previous_code && runs < 128) begin
      run_code[runs] = code;
      run_cycles[runs] = 0;
      run_valid[runs] = 0;
      run_square[runs] = 0.0;
      runs = runs + 1;
    end
    previous_code = busy ? code : -1;
    if (!phe_valid)
      phe = 16'sh5a5a;
    else if (busy && runs > 0 && run_valid[runs-1] < SETTLE && shape != 2)
      phe = saturate(4.0 * rms_table[(code + $rtoi(period / 2.0 + 0.5)) % 64] * normal_sample());
    else
      phe = next_phe(code);
    if (busy && runs > 0) begin
      run_cycles[runs-1] = run_cycles[runs-1] + 1;
      if (phe_valid) begin
        run_valid[runs-1] = run_valid[runs-1] + 1;
        if (run_valid[runs-1] > SETTLE)
          run_square[runs-1] = run_square[runs-1] + real'(phe) * real'(phe);
      end
    end
  end

  task automatic pulse_start;
    tabulate_curve();
    @(posedge fref);
    #200;
    start = 1;
    @(posedge fref);
    #200;
    start = 0;
    clear_log();
  endtask

  // Wait for done within a cycle limit, return the cycles taken or -1
  task automatic wait_done(input int limit, output int taken);
    taken = -1;
    for (int i = 1; i <= limit; i++) begin
      @(posedge fref);
      #100;
      if (done) begin
        taken = i;
        return;
      end
    end
  endtask

  task automatic set_curve(input int new_shape, input real new_period, input real new_worst,
                           input real new_floor, input real new_amplitude, input int new_seed);
    shape     = new_shape;
    period    = new_period;
    worst     = new_worst;
    floor_rms = new_floor;
    amplitude = new_amplitude;
    random_state = 64'(new_seed);
    spare_ready  = 0;
    for (int i = 0; i < 16; i++)
      boost[i] = 1.0;
  endtask

  // Check that the sweep visited every code in order for its full count
  task automatic check_sweep(input int expected_cycles, input int tolerance);
    int wrong;
    int cycles;
    wrong = 0;
    cycles = 0;
    for (int i = 0; i < 64; i++) begin
      if (i >= runs || run_code[i] != i || run_valid[i] != SAMPLES)
        wrong = wrong + 1;
      else
        cycles = cycles + run_cycles[i];
    end
    $display("  sweep: %0d cycles, %0d of 64 codes out of order or not %0d samples",
             cycles, wrong, SAMPLES);
    check(wrong == 0, "sweep did not hold each code 0 to 63 for 272 samples in order");
    check(cycles >= expected_cycles - tolerance && cycles <= expected_cycles + tolerance,
          "sweep length wrong");
  endtask

  // Check the park against the maxima of the curve that was driven
  task automatic check_park(input string name);
    real first_target;
    real target_error;
    real nearest;
    real distance;
    real peak;
    first_target = -1.0;
    target_error = 1.0e9;
    nearest = 1.0e9;
    for (int n = -64; n < 64; n++) begin
      peak = worst + n * period;
      distance = (parked > peak) ? parked - peak : peak - parked;
      if (distance < nearest)
        nearest = distance;
      if (peak >= -1.0 && peak < period + 0.5) begin
        distance = parked - (peak + period / 2.0);
        distance = distance < 0.0 ? -distance : distance;
        if (distance < target_error) begin
          target_error = distance;
          first_target = peak + period / 2.0;
        end
      end
    end
    $display("  %s: modulo %0d, parked %0d, target %.2f, %.2f codes from the target, nearest maximum %.2f codes (%.2f periods)",
             name, modulo, parked, first_target, target_error, nearest, nearest / period);
    check(done && !failed, {name, ": calibration failed"});
    check(modulo == $rtoi(period + 0.5), {name, ": modulo is not the nearest whole period"});
    check(target_error <= period / 8.0 + 0.5, {name, ": park is not half a period after the first maximum"});
    check(nearest >= period / 4.0, {name, ": park within a quarter period of a maximum"});
    check(code == parked, {name, ": code is not the parked code"});
    check(!busy, {name, ": busy after done"});
  endtask

  task automatic check_failure(input string name, input int expected_modulo);
    $display("  %s: done %0d, failed %0d, modulo %0d, parked %0d, code %0d",
             name, done, failed, modulo, parked, code);
    check(done && failed, {name, ": failure not flagged"});
    check(parked == default_code && code == default_code, {name, ": default code not kept"});
    check(modulo == expected_modulo, {name, ": wrong modulo reported with the failure"});
  endtask

  task automatic run_periodic(input string name, input real new_period, input real new_worst,
                              input int new_seed);
    int taken;
    $display("case %s: period %.1f codes, worst code %.1f", name, new_period, new_worst);
    set_curve(0, new_period, new_worst, 24.0, 40.0, new_seed);
    pulse_start();
    wait_done(64 * SAMPLES + 4000, taken);
    $display("  done after %0d cycles", taken);
    check(taken > 0, {name, ": no done"});
    check_sweep(64 * SAMPLES, 0);
    check_park(name);
  endtask

  // Find the largest reading near each maximum of the driven curve
  task automatic rank_maxima(output int first, output int second);
    real height [0:15];
    real peak;
    for (int n = 0; n < 16; n++) begin
      height[n] = -1.0;
      peak = worst + n * period;
      for (int i = 0; i < 64 && i < runs; i++)
        if (run_code[i] > peak - period / 4.0 && run_code[i] < peak + period / 4.0 &&
            run_square[i] > height[n])
          height[n] = run_square[i];
    end
    first = 0;
    for (int n = 1; n < 16; n++)
      if (height[n] > height[first])
        first = n;
    second = first == 0 ? 1 : 0;
    for (int n = 0; n < 16; n++)
      if (n != first && height[n] > height[second])
        second = n;
  endtask

  // Stop a hung run as a failure
  initial begin
    #(64'(FREF_PERIOD) * 1000000);
    failures = failures + 1;
    $display("  FAIL testbench timed out after 1000000 cycles");
    $display("flyback_calibration checks = %0d, failures = %0d", checks, failures);
    $finish;
  end

  initial begin
    int taken;
    int first;
    int second;

    $display("flyback calibration testbench");
    for (int i = 0; i < 16; i++)
      boost[i] = 1.0;
    #500;
    rst_n = 0;
    #(2 * FREF_PERIOD);

    $display("case reset");
    $display("  code %0d, busy %0d, done %0d, failed %0d, parked %0d, modulo %0d",
             code, busy, done, failed, parked, modulo);
    check(code == default_code && parked == default_code, "reset: code is not the default");
    check(busy === 1'b0 && done === 1'b0 && failed === 1'b0 && modulo === 5'd0,
          "reset: flags not clear");
    rst_n = 1;
    repeat (4) @(posedge fref);

    // Periods near the slow, typical and fast ends
    run_periodic("slow period, worst 2.0", 6.7, 2.0, 101);
    run_periodic("slow period, worst 5.5", 6.7, 5.5, 102);
    run_periodic("slow period, worst 30.2", 6.7, 30.2, 103);
    run_periodic("period 10, worst 0.0", 10.0, 0.0, 104);
    run_periodic("period 10, worst 7.3", 10.0, 7.3, 105);
    run_periodic("period 10, worst 45.0", 10.0, 45.0, 106);
    run_periodic("period 14, worst 9.0", 14.0, 9.0, 107);
    run_periodic("period 14, worst 13.5", 14.0, 13.5, 108);
    run_periodic("period 14, worst 50.0", 14.0, 50.0, 109);

    // Two largest maxima two periods apart
    $display("case two largest maxima not adjacent: period 6.7, worst 1.5");
    set_curve(0, 6.7, 1.5, 24.0, 40.0, 110);
    boost[1] = 1.3;
    boost[3] = 1.3;
    pulse_start();
    wait_done(64 * SAMPLES + 4000, taken);
    check(taken > 0, "two largest maxima: no done");
    rank_maxima(first, second);
    $display("  largest maxima of the driven curve near codes %.1f and %.1f",
             worst + first * period, worst + second * period);
    check(first - second >= 2 || second - first >= 2,
          "two largest maxima: the driven curve has them adjacent");
    check_park("two largest maxima");

    // Full-scale PHE at the maxima, exact magnitudes
    $display("case full-scale PHE: period 10, worst 4.0, exact magnitudes");
    set_curve(3, 10.0, 4.0, 8000.0, 31777.0, 111);
    pulse_start();
    wait_done(64 * SAMPLES + 4000, taken);
    check(taken > 0, "full scale: no done");
    $display("  driven sum at code 4: %.0f, 2^38 is %.0f", run_square[4], 2.0 ** 38);
    check(run_square[4] == 2.0 ** 38, "full scale: the driven curve did not reach full scale");
    check_park("full scale");

    // Small PHE, a few LSB
    $display("case small PHE: period 10, worst 6.0, floor 3 LSB, amplitude 5 LSB");
    set_curve(0, 10.0, 6.0, 3.0, 5.0, 112);
    pulse_start();
    wait_done(64 * SAMPLES + 4000, taken);
    check(taken > 0, "small PHE: no done");
    check_park("small PHE");

    // A period longer than the line
    $display("case period 62.5, worst 20.0");
    set_curve(0, 62.5, 20.0, 24.0, 40.0, 113);
    pulse_start();
    wait_done(64 * SAMPLES + 4000, taken);
    check(taken > 0, "period 62.5: no done");
    check_failure("period 62.5", 0);

    // Change the default after the failure
    default_code = 6'd9;
    #1000;
    $display("  default changed to 9: parked %0d, code %0d", parked, code);
    check(parked == 6'd9 && code == 6'd9, "period 62.5: parked does not follow the default code");
    default_code = 6'(DEFAULT_CODE);

    $display("case period 20, beyond the largest modulo, worst 5.0");
    set_curve(0, 20.0, 5.0, 24.0, 40.0, 123);
    pulse_start();
    wait_done(64 * SAMPLES + 4000, taken);
    check(taken > 0, "period 20: no done");
    check_failure("period 20", 0);

    $display("case flat curve");
    set_curve(1, 10.0, 0.0, 40.0, 0.0, 114);
    pulse_start();
    wait_done(64 * SAMPLES + 4000, taken);
    check(taken > 0, "flat: no done");
    check_failure("flat", 0);

    $display("case silent PHE");
    set_curve(2, 10.0, 0.0, 0.0, 0.0, 115);
    pulse_start();
    wait_done(64 * SAMPLES + 4000, taken);
    check(taken > 0, "silent: no done");
    check_failure("silent", 0);

    // Exact curves either side of the peak ratio
    $display("case low contrast: exact curve, maxima 1.15 times the mean");
    set_curve(3, 10.0, 3.0, 100.0, 59.4, 116);
    pulse_start();
    wait_done(64 * SAMPLES + 4000, taken);
    check(taken > 0, "low contrast: no done");
    check_failure("low contrast", 10);

    $display("case enough contrast: exact curve, maxima 1.4 times the mean");
    set_curve(3, 10.0, 3.0, 100.0, 115.5, 117);
    pulse_start();
    wait_done(64 * SAMPLES + 4000, taken);
    check(taken > 0, "enough contrast: no done");
    check_park("enough contrast");

    // Gaps in PHE
    $display("case PHE invalid every third cycle: period 10, worst 2.0");
    set_curve(0, 10.0, 2.0, 24.0, 40.0, 118);
    invalid_every = 3;
    pulse_start();
    wait_done(2 * 64 * SAMPLES + 4000, taken);
    $display("  done after %0d cycles", taken);
    check(taken > 0, "gaps: no done");
    check_sweep(64 * SAMPLES * 3 / 2, 2);
    check_park("gaps");
    invalid_every = 0;

    $display("case PHE never valid");
    never_valid = 1;
    pulse_start();
    wait_done(4 * SAMPLES, taken);
    $display("  after %0d cycles: busy %0d, done %0d, code %0d", 4 * SAMPLES, busy, done, code);
    check(taken < 0 && busy && code == 0, "never valid: the sweep moved or finished");
    never_valid = 0;

    // Restart in the middle of the sweep with a different curve
    $display("case restart at code 30: period 10 then period 14, worst 9.0");
    set_curve(0, 10.0, 3.0, 24.0, 40.0, 119);
    pulse_start();
    for (int i = 0; i < 64 * SAMPLES && code != 6'd30; i++)
      @(posedge fref);
    check(code == 6'd30, "restart in sweep: code 30 never reached");
    set_curve(0, 14.0, 9.0, 24.0, 40.0, 120);
    pulse_start();
    @(posedge fref);
    #1000;
    $display("  code %0d, busy %0d, done %0d one cycle after the restart", code, busy, done);
    check(code == 0 && busy && !done, "restart in sweep: sweep did not begin again at code 0");
    wait_done(64 * SAMPLES + 4000, taken);
    check(taken > 0, "restart in sweep: no done");
    check_sweep(64 * SAMPLES, 0);
    check_park("restart in sweep");

    // Restart while the curve is analysed
    $display("case restart during analysis: period 14 then period 6.7, worst 4.0");
    set_curve(0, 14.0, 9.0, 24.0, 40.0, 121);
    pulse_start();
    for (int i = 0; i < 64 * SAMPLES + 100 && runs < 65; i++)
      @(posedge fref);
    repeat (200) @(posedge fref);
    $display("  busy %0d, done %0d, code %0d 200 cycles after the sweep", busy, done, code);
    check(busy && !done && code == default_code, "restart in analysis: not analysing");
    set_curve(0, 6.7, 4.0, 24.0, 40.0, 122);
    pulse_start();
    wait_done(64 * SAMPLES + 4000, taken);
    check(taken > 0, "restart in analysis: no done");
    check_sweep(64 * SAMPLES, 0);
    check_park("restart in analysis");

    $display("flyback_calibration checks = %0d, failures = %0d", checks, failures);
    $finish;
  end

endmodule
