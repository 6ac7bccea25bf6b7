// Behavioural settling loop

`timescale 1ps / 1fs

module settling_loop #(
  parameter real FMID = 1.0e9,
  parameter real KCOARSE = 10.0e6,
  parameter real KTRACK = 0.5e6,
  parameter integer COARSE = 64,
  parameter real TMID = 32.0,
  parameter real STAGE_PS = 16.0,
  parameter real TDC_DELAY_PS = 150.0,
  parameter real FLYBACK_INSERTION_PS = 200.0,
  parameter real FLYBACK_CELL_PS = 100.0,
  parameter real START_PS = 10000.0,
  parameter integer CYCLES = 145,
  parameter integer STEP_CYCLE = 60,
  parameter real STEP_PS = 200.0
);

  localparam real REFERENCE_PS = 20000.0;

  reg fref = 1'b0;
  reg rst_n = 1'b1;
  reg ckv = 1'b0;
  reg [111:0] q = 112'd0;
  wire [95:0] dout;
  wire [5:0] cv;
  wire d;
  integer edges_file;
  integer cycles_file;

  // Reference with a phase step, and reset released before the first edge
  integer cycle;
  initial begin
    edges_file = $fopen("settling_edges.txt", "w");
    cycles_file = $fopen("settling_cycles.txt", "w");
    #1 rst_n = 1'b0;
    #(START_PS / 2) rst_n = 1'b1;
    #(START_PS / 2 - 1);
    for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
      if (cycle == STEP_CYCLE)
        #(STEP_PS);
      fref = 1'b1;
      #(REFERENCE_PS / 2) fref = 1'b0;
      #(REFERENCE_PS / 2);
    end
    $fclose(edges_file);
    $fclose(cycles_file);
    $finish;
  end

  // Oscillator period from the coarse code and the tracking units
  integer units;
  integer coarse_code;
  integer bit_index;
  real frequency;
  always begin
    units = d;
    for (bit_index = 0; bit_index < 63; bit_index = bit_index + 1)
      units = units + dout[7 + bit_index];
    coarse_code = dout[6:0];
    if (^dout[69:0] === 1'bx)
      frequency = FMID;
    else
      frequency = FMID - KCOARSE * (coarse_code - COARSE) - KTRACK * (units - TMID);
    if (frequency < 0.1e9)
      $fatal(1, "behavioural DCO frequency %g Hz out of range", frequency);
    #(0.5e12 / frequency) ckv = ~ckv;
  end

  // Keep the last CKV edges for the TDC
  real edge_time [0:7];
  reg edge_level [0:7];
  integer slot;
  initial for (slot = 0; slot < 8; slot = slot + 1) begin
    edge_time[slot] = -1.0e9;
    edge_level[slot] = 1'b0;
  end
  always @(ckv) begin
    for (slot = 7; slot > 0; slot = slot - 1) begin
      edge_time[slot] = edge_time[slot - 1];
      edge_level[slot] = edge_level[slot - 1];
    end
    edge_time[0] = $realtime;
    edge_level[0] = ckv;
    if (ckv)
      $fdisplay(edges_file, "%0.4f", $realtime);
  end

  // Sample CKV as it was i stages before FREF rose
  integer tap;
  real back;
  reg [111:0] word;
  always @(posedge fref) begin
    for (tap = 0; tap < 112; tap = tap + 1) begin
      back = $realtime - tap * STAGE_PS;
      word[tap] = 1'b0;
      for (slot = 7; slot >= 0; slot = slot - 1)
        if (edge_time[slot] <= back)
          word[tap] = edge_level[slot];
    end
    q <= #(TDC_DELAY_PS) word;
  end

  // Record lock and PHE a quarter cycle after each FREF edge
  always @(posedge fref) begin
    #(REFERENCE_PS / 4);
    $fdisplay(cycles_file, "%0.4f %0d %0d", $realtime - REFERENCE_PS / 4, dout[79], $signed(dout[95:80]));
  end

  umaret_cosim logic_cosim (
    .din  ({rst_n, cv, q, fref}),
    .dout (dout)
  );

  umaret_blocks #(
    .FLYBACK_INSERTION_PS (FLYBACK_INSERTION_PS),
    .FLYBACK_CELL_PS      (FLYBACK_CELL_PS)
  ) blocks (
    .ckv  (ckv),
    .fref (fref),
    .f    (dout[72:70]),
    .code (dout[78:73]),
    .cv   (cv),
    .d    (d)
  );

endmodule
