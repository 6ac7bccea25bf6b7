// Closed-loop testbench for the logic top

`timescale 1ps / 1ps

module top_loop_tb;

  `include "ckv_stimulus.svh"

  localparam int  FREF_PERIOD = 20000;
  localparam real FREF_HZ = 50.0e6;
  localparam real STAGE_PS = 12.5;
  localparam int  LAG = 6;

  logic               fref = 0;
  logic               rst_n = 1'bx;
  logic [111:0]       q = '0;
  logic [5:0]         cv = '0;
  logic [3:0]         addr = '0;
  logic [7:0]         wdata = '0;
  logic               we = 0;
  logic [7:0]         rdata;
  logic [6:0]         c;
  logic [62:0]        t;
  logic [2:0]         f;
  logic [5:0]         delay;
  logic               lock;
  logic               loss;
  logic signed [15:0] phe;

  int checks = 0;
  int failures = 0;

  // Start cold at N = 16, with calibration off and coarse moves on
  umaret_logic #(
    .RATIO_RESET   (5'd16),
    .CONTROL_RESET (4'b1000),
    .WINDOW_RESET  ({3'd2, 5'(LAG)})
  ) dut (
    .fref (fref), .rst_n (rst_n), .q (q), .cv (cv),
    .addr (addr), .wdata (wdata), .we (we), .rdata (rdata),
    .c (c), .t (t), .f (f), .delay (delay), .lock (lock), .loss (loss), .phe (phe)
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
  // Capacitance from the coarse bits and tracking units lowers the frequency
  // as one over the square root of the total. Bit i of the coarse bank is
  // 2^i unit cells with 1.5 % mismatch each. drift_hz moves the whole curve
  // a reference cycle, and a stuck DCO ignores its controls.
  real top_hz = 1.3e9;
  real drift_hz = 0.0;
  bit  stuck = 0;
  real stuck_hz = 0.0;
  real mismatch [7] = '{0.015, -0.0106, 0.0075, -0.0053, 0.00375, -0.00265, 0.0019};

  function automatic real dco_hz(input int code, input real units);
    real load;
    if (stuck)
      return stuck_hz;
    load = 0.0017 * units;
    for (int i = 0; i < 7; i++)
      if (code[i])
        load = load + 0.020 * (2.0 ** i) * (1.0 + mismatch[i]);
    return top_hz / $sqrt(1.0 + load);
  endfunction

  function automatic real units_now;
    int ones;
    ones = 0;
    for (int i = 0; i < 63; i++)
      ones = ones + t[i];
    return ones + f / 8.0;
  endfunction

  // Keep the phase in CKV cycles at each FREF rising edge
  real phase = 1000.3;
  real phase_history [128];
  int  cycle = 0;
  real cycles_per_reference;

  // Drive the TDC and count, and advance the phase a half cycle at a time
  always @(posedge fref) begin
    real stages;
    stages = 1.0e12 / dco_hz(c, units_now()) / STAGE_PS;
    q  <= #150 tdc_word(phase, stages, 0.5);
    cv <= #1700 retimed_count(phase, stages, 0.5, LAG, 5);
    phase_history[cycle % 128] = phase;
    cycle = cycle + 1;
    #1000;
    cycles_per_reference = 0.5 * dco_hz(c, units_now()) / FREF_HZ;
    @(negedge fref);
    #1000;
    phase = phase + cycles_per_reference + 0.5 * dco_hz(c, units_now()) / FREF_HZ;
    top_hz = top_hz + drift_hz;
  end

  // Count CKV cycles over the last span reference cycles, from the DCO itself
  function automatic real advance(input int span);
    return phase_history[(cycle - 1) % 128] - phase_history[(cycle - 1 - span) % 128];
  endfunction

  // Drive the register bus
  task automatic write_register(input int register, input int value);
    @(posedge fref);
    #2000;
    addr = 4'(register);
    wdata = 8'(value);
    we = 1;
    @(posedge fref);
    #2000;
    we = 0;
  endtask

  task automatic read_register(input int register, output logic [7:0] value);
    @(posedge fref);
    #2000;
    addr = 4'(register);
    @(posedge fref);
    #2000;
    value = rdata;
  endtask

  // Wait for lock and report the cycles, -1 if none
  task automatic wait_lock(input int limit, input int ratio, output int lock_cycle,
                           output int false_locks);
    lock_cycle = -1;
    false_locks = 0;
    for (int i = 0; i < limit && lock_cycle < 0; i++) begin
      @(posedge fref);
      #3000;
      if (lock) begin
        lock_cycle = i;
        if (cycle > 20 && $abs(advance(16) - 16.0 * ratio) > 2.0)
          false_locks = false_locks + 1;
      end
    end
  endtask

  // Hold lock for a number of cycles and report drops, the largest PHE and
  // the worst frequency over 64 cycles that all lie in the hold
  task automatic hold_lock(input int cycles, input int ratio, output int drops, output real largest,
                           output real worst_ppm);
    real error_ppm;
    drops = 0;
    largest = 0.0;
    worst_ppm = 0.0;
    for (int i = 0; i < cycles; i++) begin
      @(posedge fref);
      #3000;
      if (!lock || loss)
        drops = drops + 1;
      if ($abs(phe / 1024.0) > largest)
        largest = $abs(phe / 1024.0);
      error_ppm = $abs(advance(64) / (64.0 * ratio) - 1.0) * 1.0e6;
      if (i >= 64 && error_ppm > worst_ppm)
        worst_ppm = error_ppm;
    end
  endtask

  initial begin
    int lock_cycle;
    int false_locks;
    int drops;
    int lock_count;
    int code_before;
    real largest;
    real worst_ppm;
    real jump;
    real step;
    logic [7:0] value;

    $display("closed-loop testbench for the logic top");
    #500;
    rst_n = 0;
    #(2 * FREF_PERIOD);
    rst_n = 1;

    $display("case cold start at N = 16");
    wait_lock(1000, 16, lock_cycle, false_locks);
    $display("  lock after %0d cycles (%.2f us), code %0d, word %.3f, K register %0d",
             lock_cycle, lock_cycle * 0.02, c, units_now(), dut.gain);
    check(lock_cycle > 0 && lock_cycle < 1000, "no lock within 20 us");
    check(false_locks == 0, "lock set with the wrong count");
    hold_lock(200, 16, drops, largest, worst_ppm);
    $display("  200 locked cycles: %0d unlocked, largest abs(PHE) %.4f, worst 64-cycle error %.1f ppm",
             drops, largest, worst_ppm);
    check(drops == 0, "lock dropped after a cold start");
    check(largest < 0.125, "abs(PHE) reached 1/8 in lock");
    check(worst_ppm < 100.0, "DCO frequency more than 100 ppm from 16 FREF");
    check(units_now() >= 4.0 && units_now() < 60.0, "word at a tracking end");
    read_register(14, value);
    $display("  status %08b", value);
    check(value[7:4] == 4'd7 && value[0] && !value[1], "status not tracking and locked");
    read_register(7, value);
    check(value == 8'(c), "coarse readback");

    $display("case ratio 16 to 20 while locked");
    write_register(0, 20);
    repeat (3) @(posedge fref);
    #3000;
    $display("  lock %0d, loss %0d", lock, loss);
    check(!lock && loss, "no loss after a ratio write");
    wait_lock(1000, 20, lock_cycle, false_locks);
    $display("  relock after %0d cycles, code %0d, word %.3f", lock_cycle, c, units_now());
    check(lock_cycle > 0, "no relock within 20 us");
    check(false_locks == 0, "lock set with the wrong count");
    check(!loss, "loss still set after relock");
    hold_lock(200, 20, drops, largest, worst_ppm);
    $display("  200 locked cycles: %0d unlocked, worst 64-cycle error %.1f ppm", drops, worst_ppm);
    check(drops == 0 && worst_ppm < 100.0, "not locked at 1.0 GHz");

    $display("case slow drift through the top tracking end");
    drift_hz = 8.0e3;
    code_before = c;
    drops = 0;
    jump = 0.0;
    step = 0.0;
    repeat (3000) begin
      int  code_last;
      real units_last;
      code_last = c;
      units_last = units_now();
      @(posedge fref);
      #3000;
      if (!lock || loss)
        drops = drops + 1;
      if (c != code_last && step == 0.0) begin
        step = dco_hz(code_last, units_last) - dco_hz(c, units_last);
        jump = dco_hz(c, units_now()) - dco_hz(code_last, units_last);
        $display("  code %0d to %0d with the word from %.3f to %.3f, %+.3f MHz against a %.3f MHz step",
                 code_last, c, units_last, units_now(), jump / 1.0e6, step / 1.0e6);
      end
    end
    drift_hz = 0.0;
    $display("  code %0d to %0d, word %.3f, %0d cycles unlocked", code_before, c, units_now(), drops);
    check(c > code_before, "no coarse move");
    check(step > 0.0 && $abs(jump) < 0.2 * step, "frequency jump at the coarse move");
    check(drops == 0, "lock lost at a coarse move");

    $display("case preset start 50 MHz off");
    write_register(7, c - 8);
    write_register(11, 8'h51);
    repeat (4) @(posedge fref);
    #3000;
    check(!lock, "lock held through a preset load");
    wait_lock(3000, 20, lock_cycle, false_locks);
    $display("  %0d cycles to lock, code %0d", lock_cycle, c);
    check(false_locks == 0, "lock set before the count matched");
    check(lock_cycle > 0, "no lock after the preset start");
    hold_lock(200, 20, drops, largest, worst_ppm);
    check(drops == 0 && worst_ppm < 100.0, "not locked at 1.0 GHz after the preset start");

    $display("case stuck DCO at N + 1 never locks");
    stuck = 1;
    stuck_hz = 21.0 * FREF_HZ;
    write_register(11, 8'h51);
    repeat (4) @(posedge fref);
    lock_count = 0;
    repeat (2000) begin
      @(posedge fref);
      if (lock)
        lock_count = lock_count + 1;
    end
    $display("  cycles with the lock flag set %0d, state %0d", lock_count, dut.state);
    check(lock_count == 0, "lock flag set 50 MHz off");

    $display("top_loop checks = %0d, failures = %0d", checks, failures);
    $finish;
  end

endmodule
