// Closed-loop harness for umaret_logic

`timescale 1ps / 1fs

`ifndef UMARET_PARAMETERS
`define UMARET_PARAMETERS
`endif

module umaret_harness;

  localparam real HALF_PERIOD = 10000.0;

  // Reference clock
  // The testbench stretches one low phase to move every later FREF edge.
  logic fref = 1'b0;
  real  stretch = 0.0;

  initial begin
    forever begin
      #(HALF_PERIOD + stretch);
      stretch = 0.0;
      fref = 1'b1;
      #(HALF_PERIOD);
      fref = 1'b0;
    end
  end

  // Inputs, each set a fixed time after the edge the testbench acts on
  logic               reset_drive = 1'b0;
  logic [111:0]       q_drive = '0;
  logic [5:0]         cv_drive = '0;
  logic [3:0]         addr_drive = 4'd14;
  logic [7:0]         wdata_drive = '0;
  logic               we_drive = 1'b0;

  logic               rst_n = 1'b0;
  logic [111:0]       q = '0;
  logic [5:0]         cv = '0;
  logic [3:0]         addr = 4'd14;
  logic [7:0]         wdata = '0;
  logic               we = 1'b0;

  always @(reset_drive) rst_n <= #5000 reset_drive;
  always @(q_drive) q <= #150 q_drive;
  always @(cv_drive) cv <= #1700 cv_drive;
  always @(addr_drive, wdata_drive, we_drive) begin
    addr  <= #2000 addr_drive;
    wdata <= #2000 wdata_drive;
    we    <= #2000 we_drive;
  end

  // Logic under test
  logic [7:0]         rdata;
  logic [6:0]         c;
  logic [62:0]        t;
  logic [2:0]         f;
  logic [5:0]         delay;
  logic               lock;
  logic               loss;
  logic signed [15:0] phe;

  umaret_logic #(`UMARET_PARAMETERS) dut (
    .fref (fref), .rst_n (rst_n), .q (q), .cv (cv),
    .addr (addr), .wdata (wdata), .we (we), .rdata (rdata),
    .c (c), .t (t), .f (f), .delay (delay), .lock (lock), .loss (loss), .phe (phe)
  );

  // Count the tracking units that are switched in
  logic [6:0] units;

  always_comb begin
    units = '0;
    for (int i = 0; i < 63; i++)
      units = units + 7'(t[i]);
  end

  // Pack the outputs for one read a cycle
  // phe_valid is read inside the top, because PHE holds its last value while
  // the phase detector waits for a seed.
  logic [49:0] outputs;

  assign outputs = {dut.phe_valid, rdata, delay, c, units, f, lock, loss, phe};

  // Time the last change of the DCO controls and of the delay code
  // Bits that change in one time step count as one change.
  real control_time = -1.0;
  int  control_changes = 0;
  real delay_time = -1.0;
  int  delay_changes = 0;

  always @(c, t, f) begin
    if ($realtime != control_time) begin
      control_time = $realtime;
      control_changes = control_changes + 1;
    end
  end

  always @(delay) begin
    if ($realtime != delay_time) begin
      delay_time = $realtime;
      delay_changes = delay_changes + 1;
    end
  end

endmodule
