// Lock detector testbench

`timescale 1ps / 1ps

module lock_detect_tb;

  localparam int FREF_PERIOD = 20000;

  logic               fref = 0;
  logic               rst_n = 1'bx;
  logic               restart = 0;
  logic signed [15:0] phe = '0;
  logic               phe_valid = 0;
  logic [15:0]        r_v = 16'd100;
  logic [4:0]         ratio = 5'd20;
  logic               lock;
  logic               loss;

  int checks = 0;
  int failures = 0;

  lock_detect dut (
    .fref (fref), .rst_n (rst_n), .restart (restart),
    .phe (phe), .phe_valid (phe_valid), .r_v (r_v), .ratio (ratio),
    .lock (lock), .loss (loss)
  );

  always #(FREF_PERIOD / 2) fref = !fref;

  task automatic check(input bit condition, input string message);
    checks = checks + 1;
    if (!condition) begin
      failures = failures + 1;
      $display("  FAIL %s", message);
    end
  endtask

  // Present one sample a cycle and return the cycles until lock, or -1
  task automatic run(input int cycles, input real error, input int extra_count,
                     output int lock_cycle);
    lock_cycle = -1;
    for (int i = 1; i <= cycles; i++) begin
      phe = 16'($rtoi(error * 1024.0));
      phe_valid = 1;
      r_v = r_v + ratio + 16'(extra_count);
      @(posedge fref);
      #500;
      if (lock && lock_cycle < 0)
        lock_cycle = i;
    end
  endtask

  task automatic restart_detector;
    restart = 1;
    @(posedge fref);
    #500;
    restart = 0;
  endtask

  initial begin
    int lock_cycle;
    $display("lock detector testbench");
    #500;
    rst_n = 0;
    #(2 * FREF_PERIOD);
    rst_n = 1;
    @(posedge fref);
    #500;

    $display("case PHE 0.1 cycle, count exact");
    run(60, 0.1, 0, lock_cycle);
    $display("  lock after %0d samples", lock_cycle);
    check(lock_cycle == 32, "lock not on the 32nd small sample");

    $display("case PHE 0.6 cycle for 7 samples, then for 8");
    run(7, 0.6, 0, lock_cycle);
    check(lock && !loss, "lock dropped before 8 large samples");
    run(1, 0.0, 0, lock_cycle);
    run(8, -0.6, 0, lock_cycle);
    $display("  lock %0d, loss %0d", lock, loss);
    check(!lock && loss, "lock held after 8 large samples");

    $display("case PHE 0.2 cycle, count exact");
    restart_detector();
    run(200, 0.2, 0, lock_cycle);
    $display("  lock after %0d samples", lock_cycle);
    check(lock_cycle < 0, "lock with abs(PHE) above 1/8");

    $display("case count 2 over 16 cycles, then 3");
    restart_detector();
    run(40, 0.0, 0, lock_cycle);
    check(lock, "no lock with zero error");
    run(1, 0.0, 2, lock_cycle);
    run(15, 0.0, 0, lock_cycle);
    check(lock, "lock dropped with the count 2 high");
    run(16, 0.0, 0, lock_cycle);
    run(1, 0.0, -3, lock_cycle);
    $display("  lock %0d, loss %0d", lock, loss);
    check(!lock && loss, "lock held with the count 3 low");

    $display("case PHE small but count one high every cycle");
    restart_detector();
    run(200, 0.0, 1, lock_cycle);
    $display("  lock after %0d samples", lock_cycle);
    check(lock_cycle < 0, "lock with the count 16 high");

    $display("lock_detect checks = %0d, failures = %0d", checks, failures);
    $finish;
  end

endmodule
