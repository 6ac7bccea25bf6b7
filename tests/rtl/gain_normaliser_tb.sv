// Gain normaliser testbench

`timescale 1ps / 1ps

module gain_normaliser_tb;

  localparam int FREF_PERIOD = 20000;

  logic              fref = 0;
  logic              rst_n = 0;
  logic [7:0]        alpha_acq = 8'd52;
  logic [7:0]        alpha_trk = 8'd32;
  logic [7:0]        rho_acq = 8'd32;
  logic [7:0]        rho_trk = 8'd8;
  logic [7:0]        gain = 8'd82;
  logic [3:0]        mantissa [4];
  logic signed [3:0] shift [4];
  logic              busy;

  int checks = 0;
  int failures = 0;
  int seed = 5;
  real worst_error = 0.0;
  int  codes [6] = '{0, 1, 33, 82, 164, 255};

  gain_normaliser dut (
    .fref (fref), .rst_n (rst_n),
    .alpha_acq (alpha_acq), .alpha_trk (alpha_trk), .rho_acq (rho_acq), .rho_trk (rho_trk),
    .gain (gain),
    .alpha_acq_mantissa (mantissa[0]), .alpha_acq_shift (shift[0]),
    .alpha_trk_mantissa (mantissa[1]), .alpha_trk_shift (shift[1]),
    .rho_acq_mantissa (mantissa[2]), .rho_acq_shift (shift[2]),
    .rho_trk_mantissa (mantissa[3]), .rho_trk_shift (shift[3]),
    .busy (busy)
  );

  always #(FREF_PERIOD / 2) fref = !fref;

  task automatic check(input bit condition, input string message);
    checks = checks + 1;
    if (!condition) begin
      failures = failures + 1;
      $display("  FAIL %s", message);
    end
  endtask

  function automatic real decoded(input int index);
    return mantissa[index] * 2.0 ** (shift[index] - 3);
  endfunction

  // Compare one pair with a / K in tracking units
  task automatic compare(input int index, input real exact, input string name);
    real value;
    real step;
    real error;
    value = decoded(index);
    if (exact >= 15.5 * 16.0) begin
      check(mantissa[index] == 4'd15 && shift[index] == 4'sd7,
            $sformatf("%s %.4f not saturated (m %0d, s %0d)", name, exact, mantissa[index], shift[index]));
      return;
    end

    // Allow half a mantissa step and the reciprocal's truncation
    step = 2.0 ** (shift[index] - 3);
    error = value - exact;
    if (error < 0)
      error = -error;
    check(error <= 0.5 * step + 0.002 * exact,
          $sformatf("%s exact %.5f, got %0d x 2^%0d = %.5f", name, exact, mantissa[index], shift[index] - 3, value));
    if (exact >= 2.0 ** -8) begin
      check(mantissa[index] >= 4'd8, $sformatf("%s mantissa %0d not normalised", name, mantissa[index]));
      if (error / exact > worst_error)
        worst_error = error / exact;
    end else begin
      check(shift[index] == -4'sd8, $sformatf("%s small value not at the lowest shift", name));
    end
  endtask

  task automatic compare_all;
    real k;
    k = ((gain == 0) ? 1 : gain) / 8192.0;
    compare(0, alpha_acq / 256.0 / k, "alpha_acq");
    compare(1, alpha_trk / 256.0 / k, "alpha_trk");
    compare(2, rho_acq / 4096.0 / k, "rho_acq");
    compare(3, rho_trk / 4096.0 / k, "rho_trk");
  endtask

  // Change the inputs and wait for the pass, counting cycles
  task automatic apply(input int a_acq, input int a_trk, input int r_acq, input int r_trk,
                       input int g, output int cycles);
    @(posedge fref);
    #1000;
    alpha_acq = 8'(a_acq);
    alpha_trk = 8'(a_trk);
    rho_acq = 8'(r_acq);
    rho_trk = 8'(r_trk);
    gain = 8'(g);
    cycles = 0;
    #1;
    while (busy && cycles < 100) begin
      @(posedge fref);
      #1000;
      cycles = cycles + 1;
    end
  endtask

  initial begin
    int cycles;
    int slowest;
    logic [31:0] earlier;
    $display("gain normaliser testbench");
    #(FREF_PERIOD + 3000);
    rst_n = 1;

    $display("case reset values, K = 0.01");
    #1;
    check(!busy, "busy after reset with unchanged inputs");
    compare_all();
    $display("  alpha acq %0d x 2^%0d, alpha trk %0d x 2^%0d, rho acq %0d x 2^%0d, rho trk %0d x 2^%0d",
             mantissa[0], shift[0] - 3, mantissa[1], shift[1] - 3,
             mantissa[2], shift[2] - 3, mantissa[3], shift[3] - 3);
    check(mantissa[0] == 4'd10 && shift[0] == 4'sd4, "alpha acq 52 at K = 0.01 is not 20 units");
    check(mantissa[3] == 4'd12 && shift[3] == -4'sd3, "rho trk 8 at K = 0.01 is not 0.1875 units");

    $display("case every gain code from K = 0.004 to 0.02");
    slowest = 0;
    for (int g = 33; g <= 164; g++) begin
      apply($urandom(seed) % 256, $urandom(seed) % 256, $urandom(seed) % 256, $urandom(seed) % 256, g, cycles);
      if (cycles > slowest)
        slowest = cycles;
      compare_all();
    end
    $display("  largest relative error %.2f %%, slowest pass %0d cycles", 100.0 * worst_error, slowest);
    check(worst_error < 0.065, "relative error beyond a 4-bit mantissa");
    check(slowest > 0 && slowest <= 30, "pass length");

    $display("case typical gains at the corner ends and beyond");
    for (int g = 0; g < 6; g++) begin
      apply(92, 41, 82, 20, codes[g], cycles);
      compare_all();
      apply(255, 1, 255, 1, codes[g], cycles);
      compare_all();
      apply(0, 128, 0, 3, codes[g], cycles);
      compare_all();
      check(mantissa[0] == 4'd0 && mantissa[2] == 4'd0, "zero gain not zero");
    end

    $display("case an input changed during a pass");
    apply(82, 41, 82, 20, 82, cycles);
    @(posedge fref);
    #1000;
    gain = 8'd41;
    repeat (5) @(posedge fref);
    #1000;
    earlier = {mantissa[0], shift[0], mantissa[1], shift[1], mantissa[2], shift[2], mantissa[3], shift[3]};
    check(busy, "not busy five cycles into a pass");
    alpha_acq = 8'd164;
    repeat (12) @(posedge fref);
    #1000;
    check({mantissa[0], shift[0], mantissa[1], shift[1], mantissa[2], shift[2], mantissa[3], shift[3]} == earlier,
          "outputs moved before the pass ended");
    cycles = 0;
    while (busy && cycles < 100) begin
      @(posedge fref);
      #1000;
      cycles = cycles + 1;
    end
    compare_all();
    check(mantissa[0] == 4'd8 && shift[0] == 4'sd7, "alpha acq 164 at K = 0.005 is not 128 units");

    $display("gain_normaliser checks = %0d, failures = %0d", checks, failures);
    $finish;
  end

endmodule
