// Register block

module registers #(
  parameter logic [4:0]  RATIO_RESET     = 5'd20,
  parameter logic [7:0]  ALPHA_ACQ_RESET = 8'd52,
  parameter logic [7:0]  ALPHA_TRK_RESET = 8'd32,
  parameter logic [7:0]  RHO_ACQ_RESET   = 8'd32,
  parameter logic [7:0]  RHO_TRK_RESET   = 8'd8,
  parameter logic [3:0]  CONTROL_RESET   = 4'b1001,
  parameter logic [5:0]  DELAY_RESET     = 6'd32,
  parameter logic [6:0]  COARSE_RESET    = 7'd64,
  parameter logic [15:0] INTEG_RESET     = 16'h8000,
  parameter logic [11:0] PERIOD_RESET    = 12'h500,
  parameter logic [7:0]  GAIN_RESET      = 8'd82,
  parameter logic [7:0]  WINDOW_RESET    = 8'h46,
  parameter logic        ENABLE_RESET    = 1'b0
) (
  input  logic              fref,
  input  logic              rst_n,

  input  logic [3:0]        addr,
  input  logic [7:0]        wdata,
  input  logic              we,
  output logic [7:0]        rdata,

  input  logic              lock,
  input  logic              loss,
  input  logic              calibration_done,
  input  logic              calibration_failed,
  input  logic [3:0]        state,
  input  logic [5:0]        parked,
  input  logic [5:0]        delay_now,
  input  logic [6:0]        coarse_now,
  input  logic [7:0]        gain_now,
  input  logic              preset_clear,

  output logic [4:0]        ratio,
  output logic              ratio_write,
  output logic [7:0]        alpha_acq,
  output logic [7:0]        alpha_trk,
  output logic [7:0]        rho_acq,
  output logic [7:0]        rho_trk,
  output logic              calibration_enable,
  output logic              delay_override,
  output logic              gear_hold,
  output logic              coarse_moves,
  output logic [5:0]        delay,
  output logic [6:0]        coarse_preset,
  output logic [15:0]       integ_preset,
  output logic [11:0]       period_preset,
  output logic              preset_enable,
  output logic              preset_load,
  output logic [7:0]        gain_preset,
  output logic signed [4:0] window_position,
  output logic [2:0]        window_half_width
);

  logic [3:0] control;
  logic [7:0] window;

  assign {coarse_moves, gear_hold, delay_override, calibration_enable} = control;
  assign window_position   = window[4:0];
  assign window_half_width = window[7:5];

  // Decode writes
  // A ratio write, and an acquisition that gave up on its presets, clear
  // preset enable, so the next band search uses its own gain and period.
  always_ff @(posedge fref or negedge rst_n) begin
    if (!rst_n) begin
      ratio         <= RATIO_RESET;
      alpha_acq     <= ALPHA_ACQ_RESET;
      alpha_trk     <= ALPHA_TRK_RESET;
      rho_acq       <= RHO_ACQ_RESET;
      rho_trk       <= RHO_TRK_RESET;
      control       <= CONTROL_RESET;
      delay         <= DELAY_RESET;
      coarse_preset <= COARSE_RESET;
      integ_preset  <= INTEG_RESET;
      period_preset <= PERIOD_RESET;
      gain_preset   <= GAIN_RESET;
      window        <= WINDOW_RESET;
      preset_enable <= ENABLE_RESET;
      preset_load   <= 1'b0;
      ratio_write   <= 1'b0;
    end else begin
      preset_load <= 1'b0;
      ratio_write <= 1'b0;
      if (preset_clear)
        preset_enable <= 1'b0;
      if (we) begin
        case (addr)
          4'd0: begin
            ratio         <= wdata[4:0];
            ratio_write   <= 1'b1;
            preset_enable <= 1'b0;
          end
          4'd1:  alpha_acq           <= wdata;
          4'd2:  alpha_trk           <= wdata;
          4'd3:  rho_acq             <= wdata;
          4'd4:  rho_trk             <= wdata;
          4'd5:  control             <= wdata[3:0];
          4'd6:  delay               <= wdata[5:0];
          4'd7:  coarse_preset       <= wdata[6:0];
          4'd8:  integ_preset[7:0]   <= wdata;
          4'd9:  integ_preset[15:8]  <= wdata;
          4'd10: period_preset[11:4] <= wdata;
          4'd11: begin
            period_preset[3:0] <= wdata[7:4];
            preset_enable      <= wdata[0];
            preset_load        <= wdata[0];
          end
          4'd12: gain_preset <= wdata;
          4'd13: window      <= wdata;
          default: ;
        endcase
      end
    end
  end

  // Return reads one cycle after the address
  always_ff @(posedge fref or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= '0;
    end else begin
      case (addr)
        4'd0:    rdata <= {3'b0, ratio};
        4'd1:    rdata <= alpha_acq;
        4'd2:    rdata <= alpha_trk;
        4'd3:    rdata <= rho_acq;
        4'd4:    rdata <= rho_trk;
        4'd5:    rdata <= {4'b0, control};
        4'd6:    rdata <= {2'b0, delay_now};
        4'd7:    rdata <= {1'b0, coarse_now};
        4'd8:    rdata <= integ_preset[7:0];
        4'd9:    rdata <= integ_preset[15:8];
        4'd10:   rdata <= period_preset[11:4];
        4'd11:   rdata <= {period_preset[3:0], 3'b0, preset_enable};
        4'd12:   rdata <= gain_now;
        4'd13:   rdata <= window;
        4'd14:   rdata <= {state, calibration_failed, calibration_done, loss, lock};
        default: rdata <= {2'b0, parked};
      endcase
    end
  end

endmodule
