// TDC sweep decode

module tdc_sweep_tb;

  logic [111:0] q;
  logic [6:0]   rise;
  logic         rise_valid;
  logic [6:0]   fall;
  logic         fall_valid;

  tdc_decoder dut (
    .q          (q),
    .rise       (rise),
    .rise_valid (rise_valid),
    .fall       (fall),
    .fall_valid (fall_valid)
  );

  string  path;
  integer file;
  integer point;

  initial begin
    // Open the word file named on the command line
    if (!$value$plusargs("words=%s", path)) begin
      $display("tdc_sweep_tb: no +words=FILE given");
      $fatal(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("tdc_sweep_tb: cannot open %s", path);
      $fatal(1);
    end

    // Decode one word a line, q111 first
    point = 0;
    while ($fscanf(file, "%h\n", q) == 1) begin
      #1;
      if ($isunknown({rise, rise_valid, fall, fall_valid})) begin
        $display("tdc_sweep_tb: unknown output at point %0d", point);
        $fatal(1);
      end
      $display("decoded %0d %0d %0d %0d %0d", point, rise, rise_valid, fall, fall_valid);
      point++;
    end
    $fclose(file);
    $display("tdc_sweep_tb: %0d words", point);
    $finish;
  end

endmodule
