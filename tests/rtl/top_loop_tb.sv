// Closed-loop testbench for the logic top

`timescale 1ps / 1ps

module top_loop_tb;

  `include "ckv_stimulus.svh"

  localparam int FREF_PERIOD = 20000;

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

  // Phase-domain DCO, 0.5 MHz a tracking unit
  real phase = 1000.2;
  real center = 20.0;
  real unit_step = 0.01;
  real target = 40.0;
  real word_early;
  int  checks = 0;
  int  failures = 0;

  umaret_logic #(
    .PERIOD_RESET (12'd1280),
    .ENABLE_RESET (1'b1)
  ) dut (
    .fref (fref), .rst_n (rst_n), .q (q), .cv (cv),
    .addr (addr), .wdata (wdata), .we (we), .rdata (rdata),
    .c (c), .t (t), .f (f), .delay (delay), .lock (lock), .loss (loss), .phe (phe)
  );

  always #(FREF_PERIOD / 2) fref = !fref;

  function automatic real word_now;
    int ones;
    ones = 0;
    for (int i = 0; i < 63; i++)
      ones = ones + t[i];
    return ones + f / 8.0;
  endfunction

  // Step the DCO a half cycle at a time and drive the TDC and count
  always @(posedge fref) begin
    q  <= #150 tdc_word(phase, 80.0, 0.5);
    cv <= #1700 retimed_count(phase, 80.0, 0.5, 0.0, 5);
    #1000;
    word_early = word_now();
    @(negedge fref);
    #1000;
    phase = phase + 0.5 * (center + unit_step * (target - word_early))
                  + 0.5 * (center + unit_step * (target - word_now()));
  end

  task automatic check(input bit condition, input string message);
    checks = checks + 1;
    if (!condition) begin
      failures = failures + 1;
      $display("  FAIL %s", message);
    end
  endtask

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

  initial begin
    int lock_cycle;
    int lock_drops;
    real largest;
    $display("closed-loop testbench for the logic top");
    #500;
    rst_n = 0;
    #(2 * FREF_PERIOD);
    rst_n = 1;

    $display("case acquisition from 32 units with the DCO needing %.0f", target);
    lock_cycle = -1;
    for (int i = 0; i < 400 && lock_cycle < 0; i++) begin
      @(posedge fref);
      if (lock)
        lock_cycle = i;
    end
    $display("  lock after %0d cycles, word %.3f, PHE %.4f", lock_cycle, word_now(), phe / 1024.0);
    check(lock_cycle > 0, "no lock");

    $display("case holding lock");
    lock_drops = 0;
    largest = 0.0;
    repeat (600) begin
      @(posedge fref);
      #1000;
      if (!lock) lock_drops = lock_drops + 1;
      if ($abs(phe / 1024.0) > largest) largest = $abs(phe / 1024.0);
    end
    $display("  cycles unlocked %0d, largest abs(PHE) %.4f, word %.3f, tracking gear %0d",
             lock_drops, largest, word_now(), dut.tracking);
    check(lock_drops == 0 && !loss, "lock dropped");
    check(largest < 0.125, "abs(PHE) reached 1/8 in lock");
    check($abs(word_now() - target) <= 0.5, "word away from the DCO's need");
    check(dut.tracking, "filter not in the tracking gear");

    $display("case ratio written from 20 to 16 while locked");
    write_register(0, 16);
    repeat (40) @(posedge fref);
    $display("  lock %0d, loss %0d", lock, loss);
    check(!lock && loss, "lock held after a ratio change");
    repeat (400) @(posedge fref);
    $display("  lock %0d after 400 more cycles, PHE %.3f", lock, phe / 1024.0);
    check(!lock, "false lock at the old ratio");

    $display("case restart 50 MHz off, DCO at N+1");
    unit_step = 0.0;
    center = 17.0;
    write_register(8, 8'h01);
    lock_drops = 0;
    repeat (600) begin
      @(posedge fref);
      if (lock) lock_drops = lock_drops + 1;
    end
    $display("  cycles with the lock flag set %0d, PHE %.3f", lock_drops, phe / 1024.0);
    check(lock_drops == 0, "lock flag set 50 MHz off");

    $display("case status readback");
    addr = 4'd9;
    @(posedge fref);
    #1000;
    $display("  status %08b", rdata);
    check(rdata == 8'b0000_0000 || rdata == 8'b0000_0010, "status bits");
    addr = 4'd10;
    @(posedge fref);
    #1000;
    check(rdata == 8'(c), "coarse readback");
    addr = 4'd12;
    @(posedge fref);
    #1000;
    check(rdata == 8'd0, "reserved register not zero");

    $display("top_loop checks = %0d, failures = %0d", checks, failures);
    $finish;
  end

endmodule
