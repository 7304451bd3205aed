// =============================================================================
// nevquad_logic.sv               logic top: sequencer, search, tracking, registers
// =============================================================================

`timescale 1ns / 1ps

module nevquad_logic
  import nevquad_pkg::*;
#(
  parameter logic [2:0]             CONTROL_RESET  = 3'b011,   // enable, re-search
  parameter logic [COARSE_BITS-1:0] PRESET_COARSE  = COARSE_MID,
  parameter logic [FINE_BITS-1:0]   PRESET_FINE    = FINE_MID,
  parameter logic [AMP_BITS-1:0]    PRESET_AMP     = 3'd4,     // loaded with start in track
  parameter logic [4:0]             START_CYCLES   = 5'd19,    // 200 ns
  parameter logic                   START_WEAK     = 1'b0,     // start in track: 1 weak, 0 acquire
  // weak_sel for amp code k at bits 2k + 1:2k: codes 0 and 1 to 3, 2 and 3
  // to 2, 4 and 5 to 1, 6 and 7 to 0, for f_L,w in 2.7 to 3.3 MHz. At the
  // codes the corners calibrate to, adler.py's span runs in the make plant
  // run of f90c7be (schematic) read f_L,w 2.897 MHz at tt (code 1),
  // 2.819 MHz at slow (code 6) and 2.878 MHz at fast (code 0); the other
  // codes are not measured
  parameter logic [15:0]            WEAK_TABLE_RESET = 16'h05AF,
  parameter logic [AMP_BITS-1:0]    AMP_RESET      = 3'd4,     // tail DAC before calibration
  parameter logic [2:0]             AMP_WAIT       = 3'd3      // cycles from trial code to read
) (
  input  logic                   clk,            // clk_lg, reference / 8
  input  logic                   rst_n,
  input  logic                   ref_ok,
  input  logic [COUNT_BITS-1:0]  count,
  input  logic                   early,
  input  logic                   late,
  input  logic                   amp_hi,
  input  logic [4:0]             reg_addr,
  input  logic [15:0]            reg_wdata,
  input  logic                   reg_we,
  output logic [COARSE_BITS-1:0] coarse,
  output logic [FINE_UNITS-1:0]  fine,
  output logic                   inj_en,
  output logic                   inj_weak,
  output logic                   cnt_gate,
  output logic                   cnt_clr,
  output logic                   div_en,
  output logic [AMP_BITS-1:0]    amp,
  output logic [1:0]             weak_sel,
  output logic                   lock,
  output logic                   lol,
  output logic                   cal_fail,
  output logic [15:0]            reg_rdata
);

  // ---- resets -------------------------------------------------------------------
  // Both resets assert at once and release two clocks after their inputs.
  // power_rst_n follows rst_n alone and keeps the registers through a
  // reference loss. core_rst_n also follows ref_ok, so that a low ref_ok
  // resets the loop logic at once, since clk_lg stops with the reference.
  // powered is set once the loop logic has left its first reset and stays
  // set through a reference loss, so powered & ~core_rst_n marks a loss and
  // never the release after power-up.
  logic hold_n, power_first, power_rst_n, core_first, core_rst_n;
  logic powered, reference_lost;

  assign hold_n = rst_n & ref_ok;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {power_rst_n, power_first} <= 2'b00;
    else        {power_rst_n, power_first} <= {power_first, 1'b1};

  always_ff @(posedge clk or negedge hold_n)
    if (!hold_n) {core_rst_n, core_first} <= 2'b00;
    else         {core_rst_n, core_first} <= {core_first, 1'b1};

  always_ff @(posedge clk or negedge power_rst_n)
    if (!power_rst_n)    powered <= 1'b0;
    else if (core_rst_n) powered <= 1'b1;

  assign reference_lost = powered & ~core_rst_n;

  // ---- decisions, re-timed on the reference before they arrive ----------------------
  logic early_q, late_q;

  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) {early_q, late_q} <= 2'b00;
    else             {early_q, late_q} <= {early, late};

  // ---- blocks ---------------------------------------------------------------------
  mode_t                  mode, search_mode;
  logic                   enable, re_search, start_in_track, start_weak, lol_clear;
  logic [COARSE_BITS-1:0] preset_coarse;
  logic [FINE_BITS-1:0]   preset_fine;
  logic [AMP_BITS-1:0]    preset_amp, amp_code;
  logic                   amp_set;
  logic                   search_start, load_preset, track_start, track_start_weak;
  logic                   track_from_search, searching, tracking, lost, loss_event;
  logic                   search_done, search_fail, search_busy;
  logic [COARSE_BITS-1:0] search_coarse;
  logic [FINE_BITS-1:0]   search_fine, track_fine, fine_code, fine_applied, track_start_code;
  logic                   code_update;
  logic [COUNT_BITS-1:0]  last_count;
  logic                   track_step, track_step_up, track_null_step, track_weak, track_slip;
  logic                   track_probe_step, track_centred;
  logic [3:0]             band_width;
  logic                   detector_lock, loss;
  logic [FINE_BITS-1:0]   handover_code;
  logic                   ref_hold, lol_sticky;
  logic [15:0]            weak_table;

  regs #(
    .CONTROL_RESET    (CONTROL_RESET),
    .PRESET_COARSE    (PRESET_COARSE),
    .PRESET_FINE      (PRESET_FINE),
    .PRESET_AMP       (PRESET_AMP),
    .START_WEAK       (START_WEAK),
    .WEAK_TABLE_RESET (WEAK_TABLE_RESET)
  ) registers (
    .clk            (clk),
    .rst_n          (power_rst_n),
    .reg_addr       (reg_addr),
    .reg_wdata      (reg_wdata),
    .reg_we         (reg_we),
    .mode           (mode),
    .lock           (lock),
    .lol            (lol),
    .cal_fail       (cal_fail),
    .inj_en         (inj_en),
    .inj_weak       (inj_weak),
    .coarse         (coarse),
    .fine           (fine_applied),
    .amp            (amp),
    .last_count     (last_count),
    .handover_code  (handover_code),
    .centred        (track_centred),
    .band_width     (band_width),
    .weak_sel       (weak_sel),
    .enable         (enable),
    .re_search      (re_search),
    .start_in_track (start_in_track),
    .start_weak     (start_weak),
    .weak_table     (weak_table),
    .preset_coarse  (preset_coarse),
    .preset_fine    (preset_fine),
    .preset_amp     (preset_amp),
    .lol_clear      (lol_clear),
    .reg_rdata      (reg_rdata)
  );

  seq #(
    .START_CYCLES (START_CYCLES),
    .AMP_WAIT     (AMP_WAIT)
  ) sequencer (
    .clk               (clk),
    .rst_n             (core_rst_n),
    .enable            (enable),
    .re_search         (re_search),
    .start_in_track    (start_in_track),
    .start_weak        (start_weak),
    .ref_hold          (ref_hold),
    .amp_hi            (amp_hi),
    .amp               (amp),
    .preset_amp        (preset_amp),
    .search_done       (search_done),
    .search_fail       (search_fail),
    .search_mode       (search_mode),
    .lock              (detector_lock),
    .loss              (loss),
    .mode              (mode),
    .amp_set           (amp_set),
    .amp_code          (amp_code),
    .search_start      (search_start),
    .load_preset       (load_preset),
    .track_start       (track_start),
    .track_start_weak  (track_start_weak),
    .track_from_search (track_from_search),
    .searching         (searching),
    .tracking          (tracking),
    .lost              (lost),
    .loss_event        (loss_event)
  );

  band_search search (
    .clk           (clk),
    .rst_n         (core_rst_n),
    .run           (searching),
    .start         (search_start),
    .load_preset   (load_preset),
    .preset_coarse (preset_coarse),
    .count         (count),
    .coarse        (search_coarse),
    .fine          (search_fine),
    .cnt_gate      (cnt_gate),
    .cnt_clr       (cnt_clr),
    .div_en        (div_en),
    .busy          (search_busy),
    .done          (search_done),
    .fail          (search_fail),
    .mode          (search_mode),
    .last_count    (last_count)
  );

  always_comb begin
    if (load_preset)            track_start_code = preset_fine;
    else if (track_from_search) track_start_code = search_fine;
    else                        track_start_code = track_fine;
  end

  track tracker (
    .clk           (clk),
    .rst_n         (core_rst_n),
    .start         (track_start),
    .start_weak    (track_start_weak),
    .start_code    (track_start_code),
    .run           (tracking),
    .early         (early_q),
    .late          (late_q),
    .slip          (track_slip),
    .locked        (detector_lock),
    .fine          (track_fine),
    .step          (track_step),
    .step_up       (track_step_up),
    .null_step     (track_null_step),
    .weak_mode     (track_weak),
    .probe_step    (track_probe_step),
    .centred       (track_centred),
    .width         (band_width),
    .handover_code (handover_code)
  );

  lock_det detector (
    .clk        (clk),
    .rst_n      (core_rst_n),
    .tracking   (tracking),
    .weak_mode  (track_weak && tracking && !lost),
    .early      (early_q),
    .late       (late_q),
    .step       (track_step),
    .step_up    (track_step_up),
    .null_step  (track_null_step),
    .probe_step (track_probe_step),
    .fine       (track_fine),
    .lock       (detector_lock),
    .loss       (loss),
    .slip       (track_slip)
  );

  // ---- reference-loss memory and sticky loss of lock -----------------------------------
  always_ff @(posedge clk or negedge power_rst_n) begin
    if (!power_rst_n) begin
      ref_hold   <= 1'b0;
      lol_sticky <= 1'b0;
    end else begin
      if (reference_lost)  ref_hold <= 1'b1;
      else if (!enable)    ref_hold <= 1'b0;

      if (reference_lost || loss_event) lol_sticky <= 1'b1;
      else if (lol_clear)               lol_sticky <= 1'b0;
    end
  end

  assign lol  = lol_sticky | reference_lost;
  assign lock = detector_lock;

  // ---- bank codes and registered controls ------------------------------------------------
  // The codes are registered so that no decode glitch reaches the banks, and
  // they hold through a reference loss: a reset of the loop logic does not
  // move them, so the oscillator stays near its last frequency until a new
  // search or acquire sets them. Power-on reset sets the middle codes.
  // Unit i of the fine thermometer is on when code > i, in groups of eight.
  logic [16:0]           group_above, group_equal;
  logic [7:0]            unit_above;
  logic [4:0]            group_code;
  logic [2:0]            unit_code;
  logic [FINE_UNITS-1:0] thermometer;

  assign fine_code = tracking ? track_fine : search_fine;

  assign group_code = fine_code[7:3];
  assign unit_code  = fine_code[2:0];

  for (genvar group = 0; group <= 16; group++) begin : groups
    assign group_above[group] = group_code >  5'(group);
    assign group_equal[group] = group_code == 5'(group);
  end

  for (genvar unit = 0; unit < 8; unit++) begin : units
    assign unit_above[unit] = unit_code > 3'(unit);
  end

  for (genvar unit = 0; unit < FINE_UNITS; unit++) begin : decode
    assign thermometer[unit] = group_above[unit / 8]
                             | (group_equal[unit / 8] & unit_above[unit % 8]);
  end

  assign code_update = core_rst_n && (mode != MODE_START);

  always_ff @(posedge clk or negedge power_rst_n) begin
    if (!power_rst_n) begin
      // the bank starts at the preset registers' reset values (mid codes)
      for (int unit = 0; unit < FINE_UNITS; unit++)
        fine[unit] <= (unit < PRESET_FINE);
      fine_applied <= PRESET_FINE;
      coarse       <= PRESET_COARSE;
    end else if (code_update) begin
      fine         <= thermometer;
      fine_applied <= fine_code;
      coarse       <= search_coarse;
    end
  end

  // The tail DAC code holds through a reference loss like the bank codes;
  // power-on reset sets AMP_RESET, the calibration in start sets it again.
  always_ff @(posedge clk or negedge power_rst_n) begin
    if (!power_rst_n)
      amp <= AMP_RESET;
    else if (core_rst_n && amp_set)
      amp <= amp_code;
  end

  // Weak strength from the calibrated tail code: the table sets the weak
  // slices so that the weak injection bandwidth holds at every corner,
  // which the amplitude calibration's code tells apart on each die.
  always_ff @(posedge clk or negedge power_rst_n) begin
    if (!power_rst_n)
      weak_sel <= WEAK_TABLE_RESET[2 * AMP_RESET +: 2];
    else
      weak_sel <= weak_table[2 * amp +: 2];
  end

  // Injection: strong in acquire and when lost, weak once handed over.
  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      inj_en   <= 1'b0;
      inj_weak <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      inj_en   <= tracking;
      inj_weak <= tracking && track_weak && !lost;
      cal_fail <= (mode == MODE_CAL_FAIL);
    end
  end

endmodule
