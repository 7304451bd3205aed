// =============================================================================
// loop_cosim.sv                  logic wrapper with fine bank views for the loop
// =============================================================================
//
// The loop decks read the fine thermometer in two ways, so that 128 lines
// need not cross into the analog side one by one:
//   fine_units   how many units are on (behavioural bank)
//   fine_window  the 16 units from WINDOW_FIRST up, each to its own switch
//   held_ok      1 while every unit outside the window holds its start
//                state (below the window on, above it off), so a
//                transistor deck whose other units are merged can check it
// ngspice lists every port most significant bit first:
//
//   input bracket (19 nodes)          output bracket (44 nodes)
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
//                                     19 to 26   fine units on, bit 7 to 0
//                                     27 to 42   fine[WINDOW_FIRST+15] down
//                                                to fine[WINDOW_FIRST]
//                                     43         held_ok

`timescale 1ns / 1ps

module loop_cosim #(
  parameter logic [2:0] CONTROL_RESET  = 3'b011,
  parameter logic [5:0] PRESET_COARSE  = 6'd32,
  parameter logic [7:0] PRESET_FINE    = 8'd64,
  parameter logic [4:0] START_CYCLES   = 5'd19,
  parameter logic [2:0] AMP_RESET      = 3'd4,
  parameter logic [2:0] PRESET_AMP     = 3'd4,
  parameter logic       START_WEAK     = 1'b0,
  parameter int         WINDOW_FIRST   = 56
) (
  input  logic [18:0] pins_in,
  output logic [18:0] control_out,
  output logic [7:0]  fine_units,
  output logic [15:0] fine_window,
  output logic        held_ok
);

  logic [31:0]  fine_word3, fine_word2, fine_word1, fine_word0;
  logic [127:0] fine;

  nevquad_logic_cosim #(
    .CONTROL_RESET (CONTROL_RESET),
    .PRESET_COARSE (PRESET_COARSE),
    .PRESET_FINE   (PRESET_FINE),
    .START_CYCLES  (START_CYCLES),
    .AMP_RESET     (AMP_RESET),
    .PRESET_AMP    (PRESET_AMP),
    .START_WEAK    (START_WEAK)
  ) logic_cosim (
    .pins_in     (pins_in),
    .control_out (control_out),
    .fine_word3  (fine_word3),
    .fine_word2  (fine_word2),
    .fine_word1  (fine_word1),
    .fine_word0  (fine_word0)
  );

  assign fine        = {fine_word3, fine_word2, fine_word1, fine_word0};
  assign fine_units  = 8'($countones(fine));
  assign fine_window = fine[WINDOW_FIRST +: 16];

  // start state outside the window: units below it on, above it off
  always_comb begin
    held_ok = 1'b1;
    for (int k = 0; k < 128; k++)
      if ((k < WINDOW_FIRST || k >= WINDOW_FIRST + 16) && fine[k] != (k < WINDOW_FIRST))
        held_ok = 1'b0;
  end

endmodule
