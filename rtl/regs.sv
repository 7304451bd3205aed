// =============================================================================
// regs.sv                        register block on the logic clock
// =============================================================================

`timescale 1ns / 1ps

module regs
  import nevquad_pkg::*;
#(
  parameter logic [2:0]             CONTROL_RESET  = 3'b011,   // enable, re-search
  parameter logic [COARSE_BITS-1:0] PRESET_COARSE  = COARSE_MID,
  parameter logic [FINE_BITS-1:0]   PRESET_FINE    = FINE_MID,
  parameter logic [AMP_BITS-1:0]    PRESET_AMP     = 3'd4,
  parameter logic                   START_WEAK     = 1'b0,
  parameter logic [15:0]            WEAK_TABLE_RESET = 16'h05AF
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic [4:0]             reg_addr,
  input  logic [15:0]            reg_wdata,
  input  logic                   reg_we,
  input  mode_t                  mode,
  input  logic                   lock,
  input  logic                   lol,
  input  logic                   cal_fail,
  input  logic                   inj_en,
  input  logic                   inj_weak,
  input  logic [COARSE_BITS-1:0] coarse,
  input  logic [FINE_BITS-1:0]   fine,
  input  logic [AMP_BITS-1:0]    amp,
  input  logic [COUNT_BITS-1:0]  last_count,
  input  logic [FINE_BITS-1:0]   handover_code,
  input  logic                   centred,
  input  logic [3:0]             band_width,
  input  logic [1:0]             weak_sel,       // in force, from the table
  output logic                   enable,
  output logic                   re_search,
  output logic                   start_in_track,
  output logic                   start_weak,
  output logic [15:0]            weak_table,     // weak_sel for amp code k at bits 2k + 1:2k
  output logic [COARSE_BITS-1:0] preset_coarse,
  output logic [FINE_BITS-1:0]   preset_fine,
  output logic [AMP_BITS-1:0]    preset_amp,
  output logic                   lol_clear,
  output logic [15:0]            reg_rdata
);

  // ---- address map ------------------------------------------------------------
  localparam logic [4:0] ADDR_CONTROL   = 5'h00;
  localparam logic [4:0] ADDR_PRESET    = 5'h01;
  localparam logic [4:0] ADDR_STATUS    = 5'h02;
  localparam logic [4:0] ADDR_CODES     = 5'h03;
  localparam logic [4:0] ADDR_COUNT     = 5'h04;
  localparam logic [4:0] ADDR_BAND      = 5'h05;
  localparam logic [4:0] ADDR_AMPLITUDE = 5'h06;
  localparam logic [4:0] ADDR_WEAK      = 5'h07;

  // ---- writes -----------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {start_in_track, re_search, enable} <= CONTROL_RESET;
      start_weak                          <= START_WEAK;
      weak_table                          <= WEAK_TABLE_RESET;
      preset_coarse                       <= PRESET_COARSE;
      preset_fine                         <= PRESET_FINE;
      preset_amp                          <= PRESET_AMP;
      lol_clear                           <= 1'b0;
    end else begin
      lol_clear <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          ADDR_CONTROL: begin
            {start_in_track, re_search, enable} <= reg_wdata[2:0];
            start_weak                          <= reg_wdata[3];
          end
          ADDR_PRESET: begin
            preset_coarse <= reg_wdata[5:0];
            preset_fine   <= reg_wdata[15:8];
          end
          ADDR_STATUS:    lol_clear  <= reg_wdata[4];
          ADDR_AMPLITUDE: preset_amp <= reg_wdata[6:4];
          ADDR_WEAK:      weak_table <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  // ---- reads, one cycle after the address --------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        ADDR_CONTROL:   reg_rdata <= {10'd0, weak_sel, start_weak, start_in_track, re_search, enable};
        ADDR_PRESET:    reg_rdata <= {preset_fine, 2'd0, preset_coarse};
        ADDR_STATUS:    reg_rdata <= {8'd0, inj_en, inj_weak, cal_fail, lol, lock, mode};
        ADDR_CODES:     reg_rdata <= {fine, 2'd0, coarse};
        ADDR_COUNT:     reg_rdata <= {3'd0, last_count};
        ADDR_BAND:      reg_rdata <= {handover_code, 3'd0, centred, band_width};
        ADDR_AMPLITUDE: reg_rdata <= {9'd0, preset_amp, 1'b0, amp};
        ADDR_WEAK:      reg_rdata <= weak_table;
        default:        reg_rdata <= '0;
      endcase
    end
  end

endmodule
