// =============================================================================
// nevquad_logic_cosim.sv         nevquad_logic packed for ngspice d_cosim
// =============================================================================
//
// ngspice's Icarus bridge (ivlng) keeps one 32-bit word for each port, so no
// port here is wider than 32 bits. There is one input vector, and the outputs
// are five vectors declared in a fixed order. The bridge lists every port
// most significant bit first, in declaration order, so the d_cosim instance
// reads its nodes as below (position 0 is the first node in each bracket).
//
//   input bracket (19 nodes)          output bracket (147 nodes)
//   position  signal                  position   signal
//   0         clk                     0 to 5     coarse[5] to coarse[0]
//   1         rst_n                   6          inj_en
//   2         ref_ok                  7          inj_weak
//   3         early                   8          cnt_gate
//   4         late                    9          cnt_clr
//   5         amp_hi                  10         div_en
//   6 to 18   count[12] to count[0]   11         lock
//                                     12         lol
//                                     13         cal_fail
//                                     14 to 16   amp[2] to amp[0]
//                                     17 to 18   weak_sel[1] to weak_sel[0]
//                                     19 to 146  fine[127] to fine[0]
//
// The register bus is not brought out: reg_we is tied low, and the reset
// values of the control, preset and amplitude registers are set when the
// wrapper is compiled (iverilog -P), which is how a closed-loop deck starts
// in track.

`timescale 1ns / 1ps

module nevquad_logic_cosim #(
  parameter logic [2:0]  CONTROL_RESET    = 3'b011,   // enable, re-search
  parameter logic [5:0]  PRESET_COARSE    = 6'd32,
  parameter logic [7:0]  PRESET_FINE      = 8'd64,
  parameter logic [2:0]  PRESET_AMP       = 3'd4,
  parameter logic [4:0]  START_CYCLES     = 5'd19,
  parameter logic        START_WEAK       = 1'b0,
  parameter logic [15:0] WEAK_TABLE_RESET = 16'h05AF,
  parameter logic [2:0]  AMP_RESET        = 3'd4,
  parameter logic [2:0]  AMP_WAIT         = 3'd3
) (
  input  logic [18:0] pins_in,
  output logic [18:0] control_out,
  output logic [31:0] fine_word3,      // fine[127:96]
  output logic [31:0] fine_word2,      // fine[95:64]
  output logic [31:0] fine_word1,      // fine[63:32]
  output logic [31:0] fine_word0       // fine[31:0]
);

  logic [5:0]   coarse;
  logic [127:0] fine;
  logic [2:0]   amp;
  logic [1:0]   weak_sel;
  logic         inj_en, inj_weak, cnt_gate, cnt_clr, div_en, lock, lol, cal_fail;
  logic [15:0]  reg_rdata;

  nevquad_logic #(
    .CONTROL_RESET    (CONTROL_RESET),
    .PRESET_COARSE    (PRESET_COARSE),
    .PRESET_FINE      (PRESET_FINE),
    .PRESET_AMP       (PRESET_AMP),
    .START_CYCLES     (START_CYCLES),
    .START_WEAK       (START_WEAK),
    .WEAK_TABLE_RESET (WEAK_TABLE_RESET),
    .AMP_RESET        (AMP_RESET),
    .AMP_WAIT         (AMP_WAIT)
  ) logic_core (
    .clk       (pins_in[18]),
    .rst_n     (pins_in[17]),
    .ref_ok    (pins_in[16]),
    .early     (pins_in[15]),
    .late      (pins_in[14]),
    .amp_hi    (pins_in[13]),
    .count     (pins_in[12:0]),
    .reg_addr  (5'd0),
    .reg_wdata (16'd0),
    .reg_we    (1'b0),
    .coarse    (coarse),
    .fine      (fine),
    .inj_en    (inj_en),
    .inj_weak  (inj_weak),
    .cnt_gate  (cnt_gate),
    .cnt_clr   (cnt_clr),
    .div_en    (div_en),
    .amp       (amp),
    .weak_sel  (weak_sel),
    .lock      (lock),
    .lol       (lol),
    .cal_fail  (cal_fail),
    .reg_rdata (reg_rdata)
  );

  assign control_out = {coarse, inj_en, inj_weak, cnt_gate, cnt_clr, div_en,
                        lock, lol, cal_fail, amp, weak_sel};
  assign fine_word3  = fine[127:96];
  assign fine_word2  = fine[95:64];
  assign fine_word1  = fine[63:32];
  assign fine_word0  = fine[31:0];

endmodule
