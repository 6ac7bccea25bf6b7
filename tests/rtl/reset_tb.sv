// Reset testbench for the logic top

`timescale 1ps / 1ps

module reset_tb;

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
  logic [7:0]         preset_rdata;
  logic [6:0]         preset_c;
  logic [62:0]        preset_t;
  logic [2:0]         preset_f;
  logic [5:0]         preset_delay;
  logic               preset_lock;
  logic               preset_loss;
  logic signed [15:0] preset_phe;

  int seed = 11;
  int samples = 0;
  int unknowns = 0;
  int checks = 0;
  int failures = 0;

  umaret_logic dut (
    .fref (fref), .rst_n (rst_n), .q (q), .cv (cv),
    .addr (addr), .wdata (wdata), .we (we), .rdata (rdata),
    .c (c), .t (t), .f (f), .delay (delay), .lock (lock), .loss (loss), .phe (phe)
  );

  // Leave reset with the presets loaded in a second copy
  umaret_logic #(.ENABLE_RESET (1'b1)) dut_preset (
    .fref (fref), .rst_n (rst_n), .q (q), .cv (cv),
    .addr (addr), .wdata (wdata), .we (we), .rdata (preset_rdata),
    .c (preset_c), .t (preset_t), .f (preset_f), .delay (preset_delay), .lock (preset_lock),
    .loss (preset_loss), .phe (preset_phe)
  );

  always #(FREF_PERIOD / 2) fref = !fref;

  // Drive random inputs away from the clock edges
  always @(posedge fref) begin
    #3000;
    q  = {$random(seed), $random(seed), $random(seed), $random(seed)};
    cv = $random(seed);
    addr = $random(seed);
    wdata = $random(seed);
    we = ($random(seed) & 7) == 0 && rst_n;
  end

  // Count unknown bits on every output of both copies, four times a cycle
  task automatic sample_outputs;
    logic [319:0] outputs;
    outputs = {rdata, c, t, f, delay, lock, loss, phe,
               preset_rdata, preset_c, preset_t, preset_f, preset_delay, preset_lock, preset_loss, preset_phe};
    samples = samples + 1;
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i]))
        unknowns = unknowns + 1;
  endtask

  initial begin
    $display("reset testbench");
    #500;
    rst_n = 0;
    #500;

    $display("case outputs during reset");
    repeat (40) begin
      #(FREF_PERIOD / 4);
      sample_outputs();
    end
    $display("  %0d samples, %0d unknown bits", samples, unknowns);

    $display("case outputs after release");
    #(FREF_PERIOD / 4 + 1300);
    rst_n = 1;
    repeat (400) begin
      #(FREF_PERIOD / 4);
      sample_outputs();
    end
    $display("  %0d samples, %0d unknown bits", samples, unknowns);

    $display("case reset asserted mid-cycle");
    #7300;
    rst_n = 0;
    repeat (20) begin
      #(FREF_PERIOD / 4);
      sample_outputs();
    end
    rst_n = 1;
    repeat (100) begin
      #(FREF_PERIOD / 4);
      sample_outputs();
    end
    $display("  %0d samples, %0d unknown bits", samples, unknowns);

    checks = checks + 1;
    if (unknowns != 0) begin
      failures = failures + 1;
      $display("  FAIL unknown output bits");
    end
    $display("reset_unknowns = %0d", unknowns);
    $display("reset checks = %0d, failures = %0d", checks, failures);
    $finish;
  end

endmodule
