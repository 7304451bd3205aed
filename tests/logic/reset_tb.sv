// =============================================================================
// reset_tb.sv                    unknown outputs after reset, Icarus
// =============================================================================

`timescale 1ns / 1ps

module reset_tb;

  // ---- stimulus ---------------------------------------------------------------
  logic         clk = 1'b0, clock_running = 1'b0;
  logic         rst_n, ref_ok, early, late, amp_hi, reg_we;
  logic [12:0]  count;
  logic [4:0]   reg_addr;
  logic [15:0]  reg_wdata;

  // ---- design -----------------------------------------------------------------
  logic [5:0]   coarse;
  logic [127:0] fine;
  logic [2:0]   amp;
  logic [1:0]   weak_sel;
  logic         inj_en, inj_weak, cnt_gate, cnt_clr, div_en, lock, lol, cal_fail;
  logic [15:0]  reg_rdata;

  nevquad_logic dut (.*);

  always #5 if (clock_running) clk = ~clk;

  // ---- plant -------------------------------------------------------------------
  // Oscillator cycles counted over the window: the window holds 8 reference
  // cycles a logic cycle, and the tank falls 45 MHz a coarse step and 0.8 MHz
  // a fine step from 14.4 GHz. The dead band spans one fine code either side
  // of the code that puts the tank at 16 x 800 MHz. The amplitude
  // comparator reads high for tail codes above 5.
  localparam real REFERENCE_HZ = 800.0e6;

  function automatic int fine_code(input logic [127:0] units);
    int total = 0;
    for (int unit = 0; unit < 128; unit++)
      total += (units[unit] === 1'b1);
    return total;
  endfunction

  real window_cycles, null_code;

  assign null_code = (14.4e9 - 45.0e6 * coarse - 16.0 * REFERENCE_HZ) / 0.8e6;

  always @(posedge clk) begin
    if (cnt_clr === 1'b1) begin
      window_cycles = 0.0;
    end else if (cnt_gate === 1'b1) begin
      window_cycles = window_cycles
        + 8.0 * (14.4e9 - 45.0e6 * coarse - 0.8e6 * fine_code(fine)) / REFERENCE_HZ;
    end
  end

  always @(negedge clk) begin
    if (rst_n === 1'b1) begin
      amp_hi <= (amp > 3'd5);
      count <= 13'($rtoi(window_cycles));
      early <= (inj_en === 1'b1) && (fine_code(fine) < null_code - 1.0);
      late  <= (inj_en === 1'b1) && (fine_code(fine) > null_code + 1.0);
    end
  end

  // ---- checker ------------------------------------------------------------------
  // Every output bit is checked each nanosecond from the first reset onward.
  // An input that is unknown while rst_n is high counts as well, so that a
  // test that leaves an input floating cannot pass.
  logic [178:0] outputs_now, outputs_bad = '0;
  logic [39:0]  inputs_now,  inputs_bad  = '0;
  logic         checking = 1'b0;

  assign outputs_now = {coarse, fine, inj_en, inj_weak, cnt_gate, cnt_clr, div_en,
                        amp, weak_sel, lock, lol, cal_fail, reg_rdata, 16'd0};
  assign inputs_now  = {rst_n, ref_ok, early, late, amp_hi, reg_we, count, reg_addr, reg_wdata};

  always #1 if (checking) begin
    for (int position = 16; position < 179; position++)
      if ($isunknown(outputs_now[position]))
        outputs_bad[position] = 1'b1;
    if (rst_n === 1'b1)
      for (int position = 0; position < 40; position++)
        if ($isunknown(inputs_now[position]))
          inputs_bad[position] = 1'b1;
  end

  // ---- sequence -------------------------------------------------------------------
  int   lol_while_stopped, lock_while_stopped, relocked;
  time  lock_time;

  initial begin
    // reset with the clock stopped and every other input unknown
    rst_n     = 1'b0;
    ref_ok    = 1'b1;
    early     = 1'bx;
    late      = 1'bx;
    amp_hi    = 1'bx;
    count     = 'x;
    reg_we    = 1'bx;
    reg_addr  = 'x;
    reg_wdata = 'x;
    #0.5 checking = 1'b1;
    #49.5 clock_running = 1'b1;

    // inputs known, then release between clock edges
    #50   {early, late, amp_hi, count, reg_we, reg_addr, reg_wdata} = '0;
    #7    rst_n = 1'b1;

    // power-on search, acquire and lock
    wait (lock === 1'b1);
    lock_time = $time;
    #500;

    // reference stops: the clock stops, then refmon drops ref_ok
    @(negedge clk) clock_running = 1'b0;
    #50  ref_ok = 1'b0;
    #20  lol_while_stopped  = (lol  === 1'b1);
         lock_while_stopped = (lock === 1'b0);

    // reset with the reference stopped, released before it returns
    #30  rst_n = 1'b0;
    #50  rst_n = 1'b1;
    #100 ref_ok = 1'b1;
         clock_running = 1'b1;

    // re-search and relock
    fork
      begin wait (lock === 1'b1); relocked = 1; end
      begin #6000; relocked = 0; end
    join_any
    disable fork;
    #200;

    $display("lock_time_ns = %0d", lock_time);
    $display("lol_while_stopped = %0d", lol_while_stopped);
    $display("lock_cleared_while_stopped = %0d", lock_while_stopped);
    $display("relocked = %0d", relocked);
    $display("unknown_output_bits = %0d", $countones(outputs_bad));
    $display("unknown_input_bits = %0d", $countones(inputs_bad));
    $display("reset_unknown = %0d", $countones(outputs_bad) + $countones(inputs_bad));
    $finish;
  end

  // ---- simulated-time limit --------------------------------------------------------------
  initial begin
    #20000;
    $display("reset_tb: no lock within 20 us");
    $display("reset_unknown = %0d", 1 + $countones(outputs_bad) + $countones(inputs_bad));
    $finish;
  end

endmodule
