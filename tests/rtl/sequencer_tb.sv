// Sequencer testbench

`timescale 1ps / 1ps

module sequencer_tb;

  localparam int FREF_PERIOD = 20000;

  logic               fref = 0;
  logic               rst_n = 0;
  logic               ratio_write = 0;
  logic               preset_load = 0;
  logic               preset_enable = 0;
  logic [6:0]         coarse_preset = 7'd99;
  logic [15:0]        integ_preset = 16'h9000;
  logic               calibration_enable = 1;
  logic               delay_override = 0;
  logic               coarse_moves = 1;
  logic [1:0]         band_stage = 2'd1;
  logic               band_done = 0;
  logic [6:0]         band_coarse = 7'd64;
  logic [15:0]        band_word = 16'h8000;
  logic [15:0]        coarse_step = 16'h2800;
  logic               gains_busy = 0;
  logic               lock = 0;
  logic               tracking = 0;
  logic [8:0]         word = 9'd256;
  logic               calibration_busy = 0;

  logic               band_start;
  logic               band_cancel;
  logic               hold;
  logic               restart;
  logic [15:0]        integ_load;
  logic signed [15:0] move_step;
  logic               coarse_move;
  logic [6:0]         coarse;
  logic               calibration_start;
  logic [3:0]         state;
  logic               loss;
  logic               preset_clear;

  logic               preset_hold;
  logic               preset_restart;
  logic [15:0]        preset_integ_load;
  logic [6:0]         preset_coarse;
  logic [3:0]         preset_state;

  int checks = 0;
  int failures = 0;

  sequencer #(.ACQUIRE_LIMIT (200)) dut (
    .fref (fref), .rst_n (rst_n),
    .ratio_write (ratio_write), .preset_load (preset_load), .preset_enable (preset_enable),
    .coarse_preset (coarse_preset), .integ_preset (integ_preset),
    .calibration_enable (calibration_enable), .delay_override (delay_override), .coarse_moves (coarse_moves),
    .band_start (band_start), .band_cancel (band_cancel), .band_stage (band_stage), .band_done (band_done),
    .band_coarse (band_coarse), .band_word (band_word), .coarse_step (coarse_step),
    .gains_busy (gains_busy),
    .lock (lock), .tracking (tracking), .word (word), .hold (hold), .restart (restart),
    .integ_load (integ_load), .move_step (move_step), .coarse_move (coarse_move), .coarse (coarse),
    .calibration_start (calibration_start), .calibration_busy (calibration_busy),
    .state (state), .loss (loss), .preset_clear (preset_clear)
  );

  // Leave reset with the presets in a second copy
  sequencer #(.COARSE_RESET (7'd99), .ENABLE_RESET (1'b1)) dut_preset (
    .fref (fref), .rst_n (rst_n),
    .ratio_write (1'b0), .preset_load (1'b0), .preset_enable (1'b1),
    .coarse_preset (coarse_preset), .integ_preset (integ_preset),
    .calibration_enable (1'b1), .delay_override (1'b0), .coarse_moves (1'b1),
    .band_start (), .band_cancel (), .band_stage (2'd0), .band_done (1'b0),
    .band_coarse (7'd64), .band_word (16'h8000), .coarse_step (16'h2800),
    .gains_busy (1'b0),
    .lock (1'b0), .tracking (1'b0), .word (9'd256), .hold (preset_hold), .restart (preset_restart),
    .integ_load (preset_integ_load), .move_step (), .coarse_move (), .coarse (preset_coarse),
    .calibration_start (), .calibration_busy (1'b0),
    .state (preset_state), .loss (), .preset_clear ()
  );

  always #(FREF_PERIOD / 2) fref = !fref;

  task automatic check(input bit condition, input string message);
    checks = checks + 1;
    if (!condition) begin
      failures = failures + 1;
      $display("  FAIL %s", message);
    end
  endtask

  // Advance to just after the next rising edge
  task automatic cycle(input int count = 1);
    repeat (count) @(posedge fref);
    #1000;
  endtask

  // Pulse an input for one cycle and check the sequencer's reply in that cycle
  task automatic pulse_ratio_write;
    ratio_write = 1;
    #1;
    check(band_start, "no band start in the cycle of a ratio write");
    cycle();
    ratio_write = 0;
  endtask

  task automatic pulse_preset_load;
    preset_load = 1;
    preset_enable = 1;
    #1;
    check(band_cancel, "no band cancel in the cycle of a preset load");
    cycle();
    preset_load = 0;
  endtask

  // Finish a band search and release the loop
  task automatic finish_search(input int code, input logic [15:0] start_word);
    band_stage = 2'd3;
    cycle(2);
    check(state == 4'd3, $sformatf("state %0d during the gain measurement", state));
    band_coarse = 7'(code);
    band_word = start_word;
    band_done = 1;
    band_stage = 2'd0;
    gains_busy = 1;
    cycle();
    band_done = 0;
    check(state == 4'd4 && hold && restart, "acquisition entry without hold and restart");
    check(coarse == 7'(code) && integ_load == start_word, "acquisition entry without the band's code and word");
    cycle(3);
    check(hold && restart, "loop released while the gains were busy");
    gains_busy = 0;
    cycle();
    check(!hold && !restart && state == 4'd4, "loop not released after the gains settled");
  endtask

  // Lock, shift gear and calibrate
  task automatic reach_tracking;
    lock = 1;
    cycle();
    check(state == 4'd5, $sformatf("state %0d after lock, expected 5", state));
    cycle(3);
    check(state == 4'd5, "left state 5 before the gear shift");
    tracking = 1;
    cycle();
    if (calibration_enable && !delay_override) begin
      check(state == 4'd6 && calibration_start, "no calibration start after the gear shift");
      cycle();
      check(!calibration_start, "calibration start longer than a cycle");
      calibration_busy = 1;
      cycle(20);
      check(state == 4'd6, "left calibration while busy");
      calibration_busy = 0;
      cycle();
    end
    check(state == 4'd7, $sformatf("state %0d, expected tracking", state));
  endtask

  // Count the moves over a number of cycles
  task automatic count_moves(input int cycles, output int moves, output int first_shift,
                             output int code_change);
    int code_start;
    code_start = coarse;
    moves = 0;
    first_shift = 0;
    for (int i = 0; i < cycles; i++) begin
      cycle();
      if (coarse_move) begin
        if (moves == 0)
          first_shift = move_step;
        moves = moves + 1;
      end
    end
    code_change = coarse - code_start;
  endtask

  initial begin
    int moves;
    int shift;
    int change;
    int cycles;

    $display("sequencer testbench");
    #(FREF_PERIOD + 3000);
    rst_n = 1;

    $display("case leaving reset with presets");
    #1;
    check(preset_state == 4'd0, "preset copy not in state 0 during the first cycle");
    cycle();
    check(preset_state == 4'd4 && !preset_hold && !preset_restart, "preset copy not acquiring at once");
    check(preset_coarse == 7'd99 && preset_integ_load == 16'h9000, "preset copy not at the preset code and word");

    $display("case cold start");
    check(state == 4'd1 && hold && !restart, "no band search after reset");
    check(coarse == 7'd64 && integ_load == 16'h8000, "band search code and word not passed through");
    band_coarse = 7'd96;
    band_word = 16'h4000;
    #1;
    check(coarse == 7'd96 && integ_load == 16'h4000, "band search outputs not followed at once");
    band_stage = 2'd2;
    cycle();
    check(state == 4'd2, "select stage not reported");
    finish_search(41, 16'h7400);
    cycle(10);
    reach_tracking();
    check(!loss, "loss set without a lost lock");

    $display("case gear hold in tracking, then released");
    tracking = 0;
    cycle();
    check(state == 4'd5, "tracking state kept in the acquisition gear");
    tracking = 1;
    cycle();
    check(state == 4'd7 && !calibration_start, "calibration ran twice in one lock");

    $display("case coarse move at the top end");
    word = 9'(61 * 8);
    count_moves(40, moves, shift, change);
    $display("  %0d moves, shift %0d, code change %0d", moves, shift, change);
    check(moves == 2 && shift == -16'sh2800 && change == 2, "top end move");
    word = 9'(30 * 8);
    cycle(40);

    $display("case coarse move at the bottom end");
    word = 9'(3 * 8 + 7);
    #1;
    check(coarse == 7'd43, "code changed before the edge");
    cycle();
    check(coarse_move && move_step == 16'sh2800 && coarse == 7'd42, "bottom end move");
    cycle();
    check(!coarse_move, "shift request longer than a cycle");
    word = 9'(4 * 8);
    count_moves(40, moves, shift, change);
    check(moves == 0, "move at 4 units from the bottom");
    word = 9'(59 * 8 + 7);
    count_moves(40, moves, shift, change);
    check(moves == 0, "move at 59.875 units");

    $display("case no move when disabled, unmeasured or too large");
    word = 9'(62 * 8);
    coarse_moves = 0;
    count_moves(40, moves, shift, change);
    check(moves == 0, "move with coarse moves disabled");
    coarse_moves = 1;
    coarse_step = 16'h0000;
    count_moves(40, moves, shift, change);
    check(moves == 0, "move with no measured step");
    coarse_step = 16'h8000;
    count_moves(40, moves, shift, change);
    check(moves == 0, "move with a step of 32 units");
    coarse_step = 16'h2800;
    word = 9'(30 * 8);
    cycle(2);

    $display("case loss of lock");
    lock = 0;
    tracking = 0;
    #1;
    check(band_start, "no band start when lock fell");
    cycle();
    check(state == 4'd1 && hold, "no band search after loss");
    cycle();
    check(loss, "loss flag not set");
    band_stage = 2'd1;
    finish_search(50, 16'h8400);
    lock = 1;
    cycle(2);
    check(!loss, "loss flag not cleared by a new lock");

    $display("case calibration again after a new lock");
    tracking = 1;
    cycle();
    check(state == 4'd6 && calibration_start, "no calibration after a new lock");
    cycle();
    calibration_busy = 1;
    cycle(3);
    calibration_busy = 0;
    cycle();
    check(state == 4'd7, "calibration did not end");

    $display("case ratio write while locked");
    calibration_enable = 0;
    pulse_ratio_write();
    check(state == 4'd1, "ratio write did not restart the band search");
    lock = 0;
    tracking = 0;
    cycle();
    band_stage = 2'd1;
    finish_search(52, 16'h8000);

    $display("case preset load");
    cycle(5);
    pulse_preset_load();
    check(state == 4'd4 && hold && restart, "preset load did not enter acquisition held");
    check(coarse == 7'd99 && integ_load == 16'h9000, "preset load did not use the presets");
    cycle();
    check(!hold && !restart, "loop not released after a preset load");
    lock = 1;
    cycle();
    delay_override = 1;
    calibration_enable = 1;
    reach_tracking();
    check(!calibration_start, "calibration started with the delay overridden");

    $display("case loss of lock with presets");
    lock = 0;
    tracking = 0;
    cycle();
    check(state == 4'd4 && hold && coarse == 7'd99 && integ_load == 16'h9000,
          "loss with presets did not return to acquisition with them");
    cycle();

    $display("case acquisition time-out");
    cycles = 0;
    while (state == 4'd4 && cycles < 400) begin
      cycle();
      cycles = cycles + 1;
      if (preset_clear)
        $display("  preset enable cleared after %0d cycles", cycles);
    end
    check(state == 4'd1 && cycles > 195 && cycles < 205, $sformatf("no band search after %0d cycles", cycles));

    $display("sequencer checks = %0d, failures = %0d", checks, failures);
    $finish;
  end

endmodule
