// Register block

// Default gains for a 0.5 MHz tracking unit at 1 GHz. Tracking alpha 16
// (code 12) moves CKV by 16 x 0.5 MHz / 50 MHz = 0.16 cycle a reference
// cycle per cycle of PHE, a bandwidth near 0.16 x 50 MHz / 2 pi = 1.3 MHz.
// Tracking rho 1/2 (code 7) puts the zero near 50 MHz / 32 / 2 pi = 0.25 MHz.
// Acquisition doubles alpha (code 13) and quadruples rho (code 9).
module registers #(
  parameter logic [4:0]  RATIO_RESET  = 5'd20,
  parameter logic [7:0]  ALPHA_RESET  = 8'hCD,
  parameter logic [7:0]  RHO_RESET    = 8'h79,
  parameter logic [5:0]  DELAY_RESET  = 6'd32,
  parameter logic [6:0]  COARSE_RESET = 7'd64,
  parameter logic [15:0] INTEG_RESET  = 16'h8000,
  parameter logic [11:0] PERIOD_RESET = 12'h500,
  parameter logic        ENABLE_RESET = 1'b0
) (
  input  logic        fref,
  input  logic        rst_n,

  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,

  input  logic        lock,
  input  logic        loss,
  input  logic [6:0]  coarse_now,

  output logic [4:0]  ratio,
  output logic [3:0]  alpha_acq,
  output logic [3:0]  alpha_trk,
  output logic [3:0]  rho_acq,
  output logic [3:0]  rho_trk,
  output logic [5:0]  delay,
  output logic [6:0]  coarse_preset,
  output logic [15:0] integ_preset,
  output logic [11:0] period_preset,
  output logic        preset_enable,
  output logic        preset_load
);

  logic [7:0] alpha_codes;
  logic [7:0] rho_codes;

  assign alpha_acq = alpha_codes[3:0];
  assign alpha_trk = alpha_codes[7:4];
  assign rho_acq   = rho_codes[3:0];
  assign rho_trk   = rho_codes[7:4];

  // Write port
  always_ff @(posedge fref or negedge rst_n) begin
    if (!rst_n) begin
      ratio         <= RATIO_RESET;
      alpha_codes   <= ALPHA_RESET;
      rho_codes     <= RHO_RESET;
      delay         <= DELAY_RESET;
      coarse_preset <= COARSE_RESET;
      integ_preset  <= INTEG_RESET;
      period_preset <= PERIOD_RESET;
      preset_enable <= ENABLE_RESET;
      preset_load   <= 1'b0;
    end else begin
      preset_load <= 1'b0;
      if (we) begin
        case (addr)
          4'd0: ratio               <= wdata[4:0];
          4'd1: alpha_codes         <= wdata;
          4'd2: rho_codes           <= wdata;
          4'd3: delay               <= wdata[5:0];
          4'd4: coarse_preset       <= wdata[6:0];
          4'd5: integ_preset[7:0]   <= wdata;
          4'd6: integ_preset[15:8]  <= wdata;
          4'd7: period_preset[11:4] <= wdata;
          4'd8: begin
            period_preset[3:0] <= wdata[7:4];
            preset_enable      <= wdata[0];
            preset_load        <= wdata[0];
          end
          default: ;
        endcase
      end
    end
  end

  // Read port, one cycle after the address
  always_ff @(posedge fref or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= '0;
    end else begin
      case (addr)
        4'd0:    rdata <= {3'b0, ratio};
        4'd1:    rdata <= alpha_codes;
        4'd2:    rdata <= rho_codes;
        4'd3:    rdata <= {2'b0, delay};
        4'd4:    rdata <= {1'b0, coarse_preset};
        4'd5:    rdata <= integ_preset[7:0];
        4'd6:    rdata <= integ_preset[15:8];
        4'd7:    rdata <= period_preset[11:4];
        4'd8:    rdata <= {period_preset[3:0], 3'b0, preset_enable};
        4'd9:    rdata <= {6'b0, loss, lock};
        4'd10:   rdata <= {1'b0, coarse_now};
        default: rdata <= '0;
      endcase
    end
  end

endmodule
