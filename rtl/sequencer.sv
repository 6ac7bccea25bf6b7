// Sequencer

module sequencer #(
  parameter logic [6:0] COARSE_RESET  = 7'd64,
  parameter logic       ENABLE_RESET  = 1'b0,
  parameter int         ACQUIRE_LIMIT = 1024,
  parameter int         MOVE_MARGIN   = 4,
  parameter int         MOVE_HOLD     = 32
) (
  input  logic               fref,
  input  logic               rst_n,

  input  logic               ratio_write,
  input  logic               preset_load,
  input  logic               preset_enable,
  input  logic [6:0]         coarse_preset,
  input  logic [15:0]        integ_preset,
  input  logic               calibration_enable,
  input  logic               delay_override,
  input  logic               coarse_moves,

  output logic               band_start,
  output logic               band_cancel,
  input  logic [1:0]         band_stage,
  input  logic               band_done,
  input  logic [6:0]         band_coarse,
  input  logic [15:0]        band_word,
  input  logic [15:0]        coarse_step,

  input  logic               gains_busy,

  input  logic               lock,
  input  logic               tracking,
  input  logic [8:0]         word,
  output logic               hold,
  output logic               restart,
  output logic [15:0]        integ_load,
  output logic signed [15:0] move_step,
  output logic               coarse_move,
  output logic [6:0]         coarse,

  output logic               calibration_start,
  input  logic               calibration_busy,

  output logic [3:0]         state,
  output logic               loss,
  output logic               preset_clear
);

  localparam logic [3:0] RESET     = 4'd0;
  localparam logic [3:0] SEARCH    = 4'd1;
  localparam logic [3:0] ACQUIRE   = 4'd4;
  localparam logic [3:0] LOCKED    = 4'd5;
  localparam logic [3:0] CALIBRATE = 4'd6;
  localparam logic [3:0] TRACK     = 4'd7;

  logic [3:0]  mode;
  logic [6:0]  coarse_code;
  logic        from_presets;
  logic        releasing;
  localparam int ACQUIRE_BITS = $clog2(ACQUIRE_LIMIT + 1);
  localparam int MOVE_BITS    = $clog2(MOVE_HOLD + 1);

  logic [ACQUIRE_BITS-1:0] acquire_count;
  logic [MOVE_BITS-1:0]    move_wait;
  logic        calibration_seen;
  logic        calibrated;
  logic        locked_once;

  // Flag a lock that was lost, whatever the cause, until the next lock
  assign loss = locked_once && !lock;

  // Report the band search's own stage while it runs
  logic searching;

  assign searching = mode == SEARCH;
  assign state     = searching ? ((band_stage == 2'd0) ? SEARCH : {2'b0, band_stage}) : mode;

  // Drive the loop
  assign hold       = searching || releasing;
  assign restart    = releasing;
  assign integ_load = from_presets ? integ_preset : band_word;
  assign coarse     = searching ? band_coarse : coarse_code;

  // Move the coarse code at the tracking ends
  // The integrator shifts by the measured coarse step on the same falling
  // edge as the code, so the DCO frequency hardly moves and lock is kept.
  logic in_lock;
  logic move_down;
  logic move_up;

  assign in_lock   = mode == LOCKED || mode == CALIBRATE || mode == TRACK;
  assign move_down = in_lock && coarse_moves && move_wait == '0 && coarse_step != '0 &&
                     !coarse_step[15] && word[8:3] < 6'(MOVE_MARGIN) && coarse_code != 7'd0;
  assign move_up   = in_lock && coarse_moves && move_wait == '0 && coarse_step != '0 &&
                     !coarse_step[15] && word[8:3] >= 6'(64 - MOVE_MARGIN) && coarse_code != 7'd127;

  // Choose the next step
  logic go_search;
  logic go_presets;
  logic lost;

  assign lost = in_lock && !lock;

  always_comb begin
    go_presets = 1'b0;
    go_search  = 1'b0;
    if (preset_load)
      go_presets = 1'b1;
    else if (ratio_write)
      go_search = 1'b1;
    else if (mode == RESET)
      go_search = !preset_enable;
    else if (lost)
      {go_presets, go_search} = preset_enable ? 2'b10 : 2'b01;
    else if (mode == ACQUIRE && !releasing && acquire_count == ACQUIRE_BITS'(ACQUIRE_LIMIT))
      go_search = 1'b1;
  end

  // Start and stop the band search in the cycle of the decision
  assign band_start  = go_search;
  assign band_cancel = go_presets;

  always_ff @(posedge fref or negedge rst_n) begin
    if (!rst_n) begin
      mode              <= RESET;
      coarse_code       <= ENABLE_RESET ? COARSE_RESET : 7'd64;
      from_presets      <= ENABLE_RESET;
      releasing         <= 1'b0;
      acquire_count     <= '0;
      move_wait         <= '0;
      calibration_seen  <= 1'b0;
      calibrated        <= 1'b0;
      calibration_start <= 1'b0;
      move_step         <= '0;
      coarse_move       <= 1'b0;
      locked_once       <= 1'b0;
      preset_clear      <= 1'b0;
    end else begin
      calibration_start <= 1'b0;
      coarse_move       <= 1'b0;
      preset_clear      <= 1'b0;

      if (lock)
        locked_once <= 1'b1;

      if (move_wait != '0)
        move_wait <= move_wait - 1'b1;

      if (go_presets) begin
        mode          <= ACQUIRE;
        coarse_code   <= coarse_preset;
        from_presets  <= 1'b1;
        calibrated    <= 1'b0;
        releasing     <= 1'b1;
        acquire_count <= '0;
      end else if (go_search) begin
        mode         <= SEARCH;
        from_presets <= 1'b0;
        releasing    <= 1'b0;
        calibrated   <= 1'b0;
        // Drop the presets of an acquisition that timed out
        preset_clear <= mode == ACQUIRE;
      end else begin
        case (mode)
          RESET: begin
            // Leave reset as a preset load would, with the units already in their preset state
            mode          <= ACQUIRE;
            acquire_count <= '0;
          end

          SEARCH: begin
            if (band_done) begin
              mode          <= ACQUIRE;
              coarse_code   <= band_coarse;
              releasing     <= 1'b1;
              acquire_count <= '0;
            end
          end

          ACQUIRE: begin
            if (releasing) begin
              releasing <= gains_busy;
            end else if (lock) begin
              mode <= LOCKED;
            end else begin
              acquire_count <= acquire_count + 1'b1;
            end
          end

          // Calibrate once a lock, at the first gear shift
          LOCKED: begin
            if (tracking) begin
              if (calibration_enable && !delay_override && !calibrated) begin
                mode              <= CALIBRATE;
                calibration_start <= 1'b1;
                calibration_seen  <= 1'b0;
              end else begin
                mode <= TRACK;
              end
            end
          end

          CALIBRATE: begin
            if (calibration_busy) begin
              calibration_seen <= 1'b1;
            end else if (calibration_seen) begin
              mode       <= TRACK;
              calibrated <= 1'b1;
            end
          end

          // Follow the filter back to the acquisition gear under gear hold
          TRACK: begin
            if (!tracking)
              mode <= LOCKED;
          end

          default: ;
        endcase

        if (move_down || move_up) begin
          coarse_code <= move_up ? coarse_code + 7'd1 : coarse_code - 7'd1;
          move_step   <= move_up ? -$signed(coarse_step) : $signed(coarse_step);
          coarse_move <= 1'b1;
          move_wait   <= MOVE_BITS'(MOVE_HOLD);
        end
      end
    end
  end

endmodule
