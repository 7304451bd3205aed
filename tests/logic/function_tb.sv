// =============================================================================
// function_tb.sv                 self-checking sequence tests of the logic
// =============================================================================

`timescale 1ns / 1ps

module function_tb;

  // ---- design -------------------------------------------------------------------
  logic         clk = 1'b0, clock_running = 1'b1;
  logic         rst_n = 1'b0, ref_ok = 1'b1, early = 1'b0, late = 1'b0, reg_we = 1'b0;
  logic         amp_hi = 1'b0;
  logic [12:0]  count = '0;
  logic [4:0]   reg_addr = '0;
  logic [15:0]  reg_wdata = '0;
  logic [5:0]   coarse;
  logic [127:0] fine;
  logic [2:0]   amp;
  logic [1:0]   weak_sel;
  logic         inj_en, inj_weak, cnt_gate, cnt_clr, div_en, lock, lol, cal_fail;
  logic [15:0]  reg_rdata;

  nevquad_logic dut (.*);

  always #5 if (clock_running) clk = ~clk;

  // ---- plant ----------------------------------------------------------------------
  // Tank frequency falls linearly with both codes from top_hz. Count windows
  // hold 8 reference cycles a logic cycle; short_error is added to the count
  // of every window of 2 logic cycles (W = 16), coarse_error to every window
  // of 8 (W = 64). The decisions agree early
  // below null - band and late above null + band, where null is the fine
  // code that puts the tank at 16 times the reference, moved by drift codes.
  // For the first slip_cycles logic cycles of injection both decisions read
  // late whatever the code, as when the phase slips once at turn-on.
  // The tank amplitude follows the tail code two clock edges late, and the
  // clocked comparator reads it on each rising edge: amp_hi is 1 for codes
  // above amp_limit.
  real reference_hz = 800.0e6;
  real top_hz, coarse_hz, fine_hz, band_codes, drift_codes;
  int  slip_cycles = 0, injecting_cycles = 0, short_error = 0, coarse_error = 0;
  int  amp_limit = 5;
  int  gate_cycles = 0;
  real window_cycles, null_code, code_now;
  logic [2:0] amp_seen = '0, amp_tank = '0;

  function automatic int units_on(input logic [127:0] units);
    int total = 0;
    for (int unit = 0; unit < 128; unit++)
      total += (units[unit] === 1'b1);
    return total;
  endfunction

  function automatic real tank_hz(input int coarse_code, input int fine_code);
    return top_hz - coarse_hz * coarse_code - fine_hz * fine_code;
  endfunction

  always @(posedge clk) begin
    if (cnt_clr === 1'b1) begin
      window_cycles = 0.0;
      gate_cycles   = 0;
    end else if (cnt_gate === 1'b1) begin
      window_cycles = window_cycles + 8.0 * tank_hz(coarse, units_on(fine)) / reference_hz;
      gate_cycles++;
    end
    amp_hi   <= (int'(amp_tank) > amp_limit);
    amp_tank <= amp_seen;
    amp_seen <= amp;
  end

  always @(negedge clk) begin
    null_code = (top_hz - coarse_hz * coarse - 16.0 * reference_hz) / fine_hz + drift_codes;
    code_now  = units_on(fine);
    injecting_cycles = (inj_en === 1'b1) ? injecting_cycles + 1 : 0;
    count <= 13'($rtoi(window_cycles) + ((gate_cycles == 2) ? short_error : 0)
                 + ((gate_cycles == 8) ? coarse_error : 0));
    if ((inj_en === 1'b1) && (injecting_cycles <= slip_cycles)) begin
      early <= 1'b0;
      late  <= 1'b1;
    end else begin
      early <= (inj_en === 1'b1) && (code_now < null_code - band_codes);
      late  <= (inj_en === 1'b1) && (code_now > null_code + band_codes);
    end
  end

  // ---- sequence records -------------------------------------------------------------
  // Window lengths in logic cycles since power-up; the fine code and
  // injection strength at every code change in acquire and after.
  int  windows[$];
  int  window_length = 0;
  int  codes_seen[$];
  bit  weak_seen[$];
  int  div_en_misses = 0;
  logic div_en_before = 1'b0, gate_before = 1'b0;
  int  previous_code = -1;

  always @(posedge clk) begin
    if (cnt_gate === 1'b1) begin
      window_length++;
    end else if (gate_before === 1'b1) begin
      windows.push_back(window_length);
      window_length = 0;
    end
    gate_before = cnt_gate;

    // div8 is biased from the clear of a count to its read-out only
    if ((cnt_gate === 1'b1) && (div_en !== 1'b1))
      div_en_misses++;
    if ((div_en === 1'b1) && (div_en_before !== 1'b1) && (cnt_clr !== 1'b1))
      div_en_misses++;
    if ((div_en === 1'b1) && ((inj_en === 1'b1) || (dut.mode == 3'd0)))
      div_en_misses++;
    div_en_before = div_en;

    if ((inj_en === 1'b1) && (units_on(fine) != previous_code)) begin
      codes_seen.push_back(units_on(fine));
      weak_seen.push_back(inj_weak === 1'b1);
    end
    previous_code = (inj_en === 1'b1) ? units_on(fine) : -1;
  end

  // ---- helpers ------------------------------------------------------------------------
  int  failures = 0, cases = 0;
  time released;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("miss: %s (t = %0t ns, mode %0d, lock %b, lol %b, coarse %0d, fine %0d, null %0.2f)",
               what, $time, dut.mode, lock, lol, coarse, units_on(fine), null_code);
    end
  endtask

  task automatic plant(input real top, input real coarse_step, input real fine_step,
                       input real band);
    top_hz      = top;
    coarse_hz   = coarse_step;
    fine_hz     = fine_step;
    band_codes  = band;
    drift_codes  = 0.0;
    short_error  = 0;
    coarse_error = 0;
  endtask

  task automatic power_up();
    rst_n = 1'b0;
    #33 rst_n = 1'b1;
    released = $time;
    // the register block leaves reset two cycles after rst_n
    repeat (3) @(posedge clk);
    windows.delete();
    codes_seen.delete();
    weak_seen.delete();
    window_length = 0;
    div_en_misses = 0;
  endtask

  task automatic write_register(input logic [4:0] address, input logic [15:0] data);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk);
    reg_we    = 1'b0;
  endtask

  task automatic read_register(input logic [4:0] address, output logic [15:0] data);
    @(negedge clk);
    reg_addr = address;
    @(negedge clk);
    data = reg_rdata;
  endtask

  // wait for a condition up to a number of logic cycles; 1 when it came
  task automatic wait_lock(input int cycles, output bit came);
    came = 1'b0;
    repeat (cycles) begin
      @(posedge clk);
      if (lock === 1'b1) begin
        came = 1'b1;
        break;
      end
    end
  endtask

  task automatic wait_cal_fail(input int cycles, output bit came);
    came = 1'b0;
    repeat (cycles) begin
      @(posedge clk);
      if (cal_fail === 1'b1) begin
        came = 1'b1;
        break;
      end
    end
  endtask

  task automatic wait_injection(input int cycles, output bit came);
    came = 1'b0;
    repeat (cycles) begin
      @(posedge clk);
      if (inj_en === 1'b1) begin
        came = 1'b1;
        break;
      end
    end
  endtask

  task automatic check_centre(input string name);
    check((code_now >= null_code - band_codes - 1.0) && (code_now <= null_code + band_codes + 1.0),
          {name, ": fine code held in the dead band"});
  endtask

  // Watch the code for a number of logic cycles: lowest and highest code,
  // whether lock stayed high, whether lol rose.
  int  watch_low, watch_high;
  bit  watch_locked, watch_lol;

  task automatic watch(input int cycles);
    watch_low    = 999;
    watch_high   = -1;
    watch_locked = 1'b1;
    watch_lol    = 1'b0;
    repeat (cycles) begin
      @(posedge clk);
      if (units_on(fine) < watch_low)  watch_low  = units_on(fine);
      if (units_on(fine) > watch_high) watch_high = units_on(fine);
      if (lock !== 1'b1) watch_locked = 1'b0;
      if (lol === 1'b1)  watch_lol    = 1'b1;
    end
  endtask

  // windows of a given length recorded since power-up
  function automatic int windows_of(input int length);
    int total = 0;
    foreach (windows[index])
      total += (windows[index] == length);
    return total;
  endfunction

  // ---- cases ------------------------------------------------------------------------
  bit          came;
  logic [15:0] data;
  int          div_en_rises;
  time         stopped, returned;
  int          held_coarse, held_fine, search_end, amp_steps[$];
  bit          sequence_ok, acquire_steps_ok, strong_seen;
  int          handover_index, handover_before;
  real         turn_on_null;

  task automatic lol_cleared();
    write_register(5'h02, 16'h0010);
    @(negedge clk);
  endtask

  always @(posedge div_en) div_en_rises++;

  // amplitude codes as they change in start, and when
  time amp_times[$];
  always @(amp) if (rst_n === 1'b1) begin
    amp_steps.push_back(amp);
    amp_times.push_back($time);
  end

  // start in track from preset codes, acquire strong unless weak is asked
  task automatic start_in_track(input int coarse_code, input int fine_code, input bit weak_start);
    write_register(5'h00, 16'h0010);
    write_register(5'h01, {8'(fine_code), 2'd0, 6'(coarse_code)});
    codes_seen.delete();
    weak_seen.delete();
    write_register(5'h00, {10'd0, 2'b01, weak_start, 3'b111});
  endtask

  // dead band narrow or wide around a null at code 50.5 of coarse 35
  task automatic null_at(input real null_fine, input real band);
    plant(12.8e9 + 35 * 45.0e6 + null_fine * 0.8e6, 45.0e6, 0.8e6, band);
  endtask

  initial begin
    // ---- nominal plant: lock from power-up within 4 us ------------------------------
    cases++;
    plant(14.4e9, 45.0e6, 0.8e6, 1.0);
    power_up();
    #1;
    check(amp == 3'd4, "amplitude: AMP_RESET before calibration");
    wait_lock(400, came);
    check(came, "nominal: lock within 4 us");
    check(($time - released) <= 4000, "nominal: lock time");
    $display("nominal_lock_time_ns = %0d", ($time - released));
    check_centre("nominal");
    check(lol === 1'b0 && cal_fail === 1'b0 && inj_en === 1'b1 && inj_weak === 1'b1,
          "nominal: flags, weak injection");
    check(amp == 3'd5 && weak_sel == 2'd1, "nominal: weak_sel 1, the default table's entry for amp code 5");

    // ---- count windows: 3 at W = 16, 4 at W = 64, 2 + 2 at W = 128, 1 at 256 -------
    // The W = 64 search spans 16 codes about the short result; the kept
    // band's pick count decides fine bit 6, so the fine search counts bits
    // 5 and 4, then once over 2 Wf at bit 3's trial code.
    cases++;
    check(windows.size() == 12, "windows: twelve counts, no re-centre");
    sequence_ok = (windows.size() == 12);
    foreach (windows[index])
      if (windows[index] != ((index < 3) ? 2 : (index < 7) ? 8 : (index < 11) ? 16 : 32))
        sequence_ok = 1'b0;
    check(sequence_ok, "windows: 2, 2, 2, 8, 8, 8, 8, 16, 16, 16, 16, then 32 logic cycles");
    check(div_en_misses == 0, "windows: div_en high from the clear to the read-out only");
    check(div_en === 1'b0, "windows: div_en low in locked mode");

    // ---- read-back registers ------------------------------------------------------------
    cases++;
    read_register(5'h02, data);
    check(data[2:0] == 3'd5 && data[3] == 1'b1 && data[5:4] == 2'b00 && data[7:6] == 2'b11,
          "registers: status reads locked, weak injection");
    read_register(5'h03, data);
    check(data[5:0] == coarse && data[15:8] == units_on(fine), "registers: codes read back");
    read_register(5'h06, data);
    check(data[2:0] == amp && data[6:4] == 3'd4, "registers: amplitude code and preset");
    // weak_sel follows the table's entry for the amp code in force; the
    // control register's weak_sel bits read it and ignore writes
    write_register(5'h07, 16'h0003 << (2 * amp));
    @(negedge clk);
    check(weak_sel == 2'd3, "registers: weak_sel from the table's entry for the amp code");
    read_register(5'h07, data);
    check(data == (16'h0003 << (2 * amp)), "registers: weak table reads back");
    write_register(5'h00, 16'h0003);
    read_register(5'h00, data);
    check(data == 16'h0033, "registers: control reads back, weak_sel as in force");
    write_register(5'h07, 16'h05AF);
    @(negedge clk);
    check(weak_sel == 2'd1, "registers: weak table rewritten to its default");
    write_register(5'h00, 16'h0013);

    // ---- slow drift of the null, 6 codes at one code a microsecond ------------------------
    cases++;
    repeat (6) begin
      drift_codes = drift_codes + 1.0;
      #1000;
    end
    #1000;
    check(lock === 1'b1 && lol === 1'b0, "drift: lock held");
    check_centre("drift");

    // ---- a jump of 30 codes is a loss; re-search finds the new null -----------------------
    cases++;
    drift_codes = drift_codes + 30.0;
    #2000;
    check(lol === 1'b1, "jump: lol raised");
    wait_lock(600, came);
    check(came, "jump: relock after re-search");
    check_centre("jump");
    write_register(5'h02, 16'h0010);
    @(negedge clk);
    check(lol === 1'b0, "registers: lol cleared by writing 1");

    // ---- amplitude calibration: largest code below the threshold, every threshold -----
    // amp_hi is high for codes above amp_limit; -1 puts every code above.
    cases++;
    plant(14.4e9, 45.0e6, 0.8e6, 1.0);
    // The weak table holds amp code k mod 4 at entry k, so weak_sel must
    // follow each calibrated code.
    for (int limit = -1; limit <= 7; limit++) begin
      amp_limit = limit;
      power_up();
      write_register(5'h07, 16'hE4E4);
      wait (dut.mode == 3'd1);
      check(amp == 3'((limit < 0) ? 0 : limit),
            $sformatf("amplitude: comparator high above code %0d calibrates to %0d (read %0d)",
                      limit, (limit < 0) ? 0 : limit, amp));
      // weak_sel is registered: one cycle after the code
      repeat (2) @(negedge clk);
      check(weak_sel == amp[1:0],
            $sformatf("amplitude: weak_sel %0d from the table's entry for amp code %0d", weak_sel, amp));
    end
    // after reset at 4 (the first trial), trials 6 and 5, 4 logic cycles apart
    amp_limit = 5;
    rst_n = 1'b0;
    #33;
    amp_steps.delete();
    amp_times.delete();
    rst_n = 1'b1;
    released = $time;
    wait (dut.mode == 3'd1);
    check(amp_steps.size() == 2 && amp_steps[0] == 6 && amp_steps[1] == 5
          && (amp_times[1] - amp_times[0]) == 40,
          "amplitude: trials 4, 6, 5 at 4 logic cycles for a threshold above 5");
    check(($time - released) >= 320 && ($time - released) <= 350,
          "amplitude: reset release 2, start 20 and calibration 12 logic cycles");
    $display("start_and_amplitude_ns = %0d", ($time - released));

    // ---- the 2 Wf count sets the code ------------------------------------------------------
    // At coarse 35 and fine 64 the tank is 1 MHz above 16 f_ref, which counts
    // exactly 2048 over 128 reference cycles: ">=" keeps fine bit 6, bits 5
    // and 4 read slow, and the count over 256 at code 72 (12.7946 GHz) reads
    // 4094: d = -2, 9 half codes a count at 72, so the code ends at
    // 72 + floor((9 x -2 + 1) / 2) - 1 = 62 (a swapped sign ends at 80).
    cases++;
    plant(12.801e9 + 35 * 45.0e6 + 64 * 0.8e6, 45.0e6, 0.8e6, 1.0);
    power_up();
    wait_injection(400, came);
    search_end = units_on(fine);
    check(came && coarse == 6'd35 && search_end == 62,
          $sformatf("2 Wf count below the target: search ends at coarse 35, fine 62 (read %0d, %0d)",
                    coarse, search_end));
    wait_lock(400, came);
    check(came, "2 Wf count: lock");

    // Code 88 runs 3.75 MHz above 16 f_ref: bits 6 and 4 are kept, 5 is not,
    // and the count over 256 at 88 reads 4097: d = +1, 10 half codes a count
    // from code 80, so the code ends at 88 + floor((10 + 1) / 2) - 1 = 92
    // (a swapped sign ends at 82).
    cases++;
    plant(12.80375e9 + 35 * 45.0e6 + 88 * 0.8e6, 45.0e6, 0.8e6, 1.0);
    power_up();
    wait_injection(400, came);
    search_end = units_on(fine);
    check(came && coarse == 6'd35 && search_end == 92,
          $sformatf("2 Wf count above the target: search ends at coarse 35, fine 92 (read %0d, %0d)",
                    coarse, search_end));

    // ---- re-centre by bit 4 and a 2 Wf count, never a second full search ----------------
    // The null lies 0.1 coarse step slow of coarse 39. Short windows count 2
    // high and the W = 64 windows 6 high (75 MHz, over a coarse step),
    // so the coarse search ends at 40; the pick keeps 40, the fine search
    // ends below 16, coarse steps to 39, and bit 4 about the predicted code
    // and the 2 Wf count find the null (fine 69.6).
    cases++;
    plant(12.8e9 + 39.1 * 45.0e6 + 64 * 0.8e6, 45.0e6, 0.8e6, 1.0);
    short_error  = 2;
    coarse_error = 6;
    power_up();
    wait_injection(600, came);
    search_end = units_on(fine);
    check(came && coarse == 6'd39, $sformatf("re-centre: coarse stepped to 39 (read %0d)", coarse));
    check(search_end >= 16 && search_end <= 112 && search_end >= 65 && search_end <= 72,
          $sformatf("re-centre: fine within 4 codes of the null 69.6 less the trim of 1 (read %0d)",
                    search_end));
    check(windows.size() == 14 && windows_of(16) == 5 && windows_of(32) == 2,
          $sformatf("re-centre: 2 pick, 2 fine, 1 long, 1 re-centre and 1 long window (read %0d windows)",
                    windows.size()));
    wait_lock(400, came);
    check(came, "re-centre: lock");
    check(($time - released) <= 4000, "re-centre: lock within 4 us");
    $display("recentre_lock_time_ns = %0d", ($time - released));
    short_error  = 0;
    coarse_error = 0;

    // ---- target 75 MHz below the centre of band 33 ----------------------------------------
    cases++;
    plant(12.8e9 + 75.0e6 + 33 * 45.0e6 + 64 * 0.8e6, 45.0e6, 0.8e6, 1.0);
    power_up();
    wait_lock(400, came);
    check(came, "75 MHz below band centre: lock within 4 us");
    check(code_now >= 16 && code_now <= 112, "75 MHz below band centre: fine at least 16 from either end");
    check_centre("75 MHz below band centre");

    // ---- target between the middle halves of two bands (step of 66 fine codes) -----------
    cases++;
    plant(12.8e9 + 32 * 52.8e6 + 97 * 0.8e6, 52.8e6, 0.8e6, 1.0);
    power_up();
    wait_lock(500, came);
    check(came, "between two bands: lock");
    check(cal_fail === 1'b0, "between two bands: no cal fail");
    check(code_now >= 16 && code_now <= 112, "between two bands: fine at least 16 from either end");

    // ---- target above every band: cal fail, flagged, stopped -----------------------------
    cases++;
    plant(12.6e9, 45.0e6, 0.8e6, 1.0);
    power_up();
    wait_cal_fail(600, came);
    check(came, "above every band: cal fail");
    repeat (20) @(posedge clk);
    check(inj_en === 1'b0 && lock === 1'b0 && div_en === 1'b0 && cnt_gate === 1'b0,
          "above every band: stopped");
    read_register(5'h02, data);
    check(data[2:0] == 3'd7 && data[5] == 1'b1, "above every band: status reads cal fail");

    // ---- target below every band ----------------------------------------------------------
    cases++;
    plant(12.8e9 + 63 * 45.0e6 + 128 * 0.8e6 + 50.0e6, 45.0e6, 0.8e6, 1.0);
    power_up();
    wait_cal_fail(600, came);
    check(came, "below every band: cal fail");

    // ---- start in track from the preset codes, no search ----------------------------------
    cases++;
    plant(14.4e9, 45.0e6, 0.8e6, 1.0);
    power_up();
    div_en_rises = 0;
    start_in_track(35, 80, 1'b0);
    wait_lock(200, came);
    check(came, "start in track: lock");
    check(div_en_rises == 0, "start in track: no count window");
    check(coarse == 6'd35, "start in track: preset coarse kept");
    check(amp == 3'd4, "start in track: preset amplitude code");
    check_centre("start in track");

    // ---- reference loss with re-search off holds start until enable is cleared ----------
    cases++;
    write_register(5'h00, 16'h0011);
    @(negedge clk) clock_running = 1'b0;
    held_coarse = coarse;
    held_fine   = units_on(fine);
    #60  ref_ok = 1'b0;
    #10  check(lol === 1'b1 && lock === 1'b0 && inj_en === 1'b0 && inj_weak === 1'b0,
               "reference loss: lol, no lock, no injection");
    #200 ref_ok = 1'b1;
         clock_running = 1'b1;
    #2000;
    check(dut.mode == 3'd0, "reference loss, re-search off: held in start");
    check(coarse == held_coarse && units_on(fine) == held_fine,
          "reference loss, re-search off: codes held");
    write_register(5'h00, 16'h0010);
    write_register(5'h00, 16'h0013);
    wait_lock(400, came);
    check(came, "reference loss: lock after enable");

    // ---- reference stops for 1 us and returns 1% high: lol at once, relock --------------
    cases++;
    lol_cleared();
    @(negedge clk) clock_running = 1'b0;
    stopped = $time;
    #50  ref_ok = 1'b0;
    wait (lol === 1'b1);
    check(($time - stopped) <= 100, "reference returns 1% off: lol within 100 ns");
    #950 reference_hz = 808.0e6;
         ref_ok = 1'b1;
         clock_running = 1'b1;
    returned = $time;
    wait_lock(400, came);
    check(came, "reference returns 1% off: relock within 4 us");
    check(lol === 1'b1, "reference returns 1% off: lol stays set");
    $display("reference_return_lock_time_ns = %0d", ($time - returned));
    check_centre("reference returns 1% off");
    reference_hz = 800.0e6;

    // ---- the phase slips at injection turn-on: decisions read late for 12 cycles ---------
    cases++;
    plant(14.4e9, 45.0e6, 0.8e6, 1.0);
    slip_cycles = 12;
    power_up();
    wait_lock(400, came);
    check(came, "slip at turn-on: lock within 4 us");
    $display("slip_lock_time_ns = %0d", ($time - released));
    check(lol === 1'b0, "slip at turn-on: no loss");
    check_centre("slip at turn-on");
    slip_cycles = 0;

    // ---- dead band of 0.3 codes, null at 50.5: no code inside, still locks ------------
    // Acquire walks 40, 42 ... 50, 52 with strong injection and hands over
    // to weak at the first reversal, one code back at 51; the weak loop then
    // steps between 50 and 51, each step reversing the one before with no
    // dead cycle between them.
    cases++;
    null_at(50.5, 0.3);
    power_up();
    start_in_track(35, 40, 1'b0);
    wait_lock(300, came);
    check(came, "dead band 0.3 codes: lock");
    $display("narrow_band_lock_time_ns = %0d", ($time - released));
    sequence_ok = (codes_seen.size() >= 9);
    for (int index = 0; index < 7 && sequence_ok; index++)
      if (codes_seen[index] != 40 + 2 * index || weak_seen[index])
        sequence_ok = 1'b0;
    check(sequence_ok, "hand-over: strong acquire walks 40, 42 ... 52");
    check(sequence_ok && codes_seen[7] == 51 && weak_seen[7],
          "hand-over: weak at the first reversal, one code back at 51");
    check(sequence_ok && codes_seen[8] == 50 && weak_seen[8], "hand-over: weak loop steps to 50");
    read_register(5'h05, data);
    check(data[15:8] == 8'd52, "registers: band reads the hand-over code 52");
    watch(400);
    check(watch_locked && !watch_lol, "dead band 0.3 codes: lock held 4 us, no loss");
    check(watch_low >= 50 && watch_high <= 51, "dead band 0.3 codes: code between 50 and 51");

    // ---- dead band of 0.7 codes, null at 50.5: codes 50 and 51 inside -----------------
    cases++;
    null_at(50.5, 0.7);
    power_up();
    start_in_track(35, 40, 1'b0);
    wait_lock(300, came);
    check(came, "dead band 0.7 codes: lock");
    watch(200);
    check(watch_locked && !watch_lol, "dead band 0.7 codes: lock held while centring, no loss");
    check(watch_low >= 49 && watch_high <= 52,
          "dead band 0.7 codes: centring at most one code past the band (49 to 52)");
    watch(200);
    check(watch_locked && !watch_lol, "dead band 0.7 codes: lock held 4 us, no loss");
    check(watch_low >= 50 && watch_high <= 51 && watch_low == watch_high,
          "dead band 0.7 codes: one code inside the band");
    read_register(5'h05, data);
    check(data[4] == 1'b1 && data[3:0] == 4'd2,
          $sformatf("registers: band reads centred, 2 codes dead (read %0d, %0d)", data[4], data[3:0]));

    // ---- the 0.7-code band drifts half a code in locked mode -----------------------------
    // Lock must fall, or the code must settle inside the band; a loop that
    // hunts across codes must not read locked.
    cases++;
    drift_codes = 0.5;
    watch(200);
    watch(400);
    check(!watch_lol, "drifting band 0.7 codes: no loss");
    check(!watch_locked || (watch_low == watch_high), "drifting band 0.7 codes: no hunt while locked");
    check((code_now >= null_code - band_codes) && (code_now <= null_code + band_codes),
          "drifting band 0.7 codes: code settles inside the band");
    check(lock === 1'b1, "drifting band 0.7 codes: locked inside the band");

    // ---- the 0.3-code band drifts half a code: 51 alone inside ----------------------------
    cases++;
    null_at(50.5, 0.3);
    power_up();
    start_in_track(35, 40, 1'b0);
    wait_lock(300, came);
    drift_codes = 0.5;
    watch(200);
    watch(400);
    check(!watch_lol, "drifting band 0.3 codes: no loss");
    check(!watch_locked || (watch_low == watch_high), "drifting band 0.3 codes: no hunt while locked");
    check(code_now == 51.0 && lock === 1'b1, "drifting band 0.3 codes: locked at 51, inside");

    // ---- a null that jumps two codes and back moves the code up and down -----------
    // The second walk reverses the first with no settled stretch between
    // them, which the lock detector reads as a hunt across codes.
    cases++;
    null_at(50.5, 0.7);
    power_up();
    start_in_track(35, 40, 1'b0);
    wait_lock(300, came);
    watch(200);
    check(came && watch_locked, "hunt across codes: locked and centred before the jump");
    drift_codes = 2.0;
    repeat (40) @(posedge clk);
    drift_codes = 0.0;
    watch(150);
    check(!watch_locked && !watch_lol, "hunt across codes: lock falls, no loss");
    wait_lock(300, came);
    check(came && code_now >= 50 && code_now <= 51, "hunt across codes: relock in the band");

    // ---- dead band of 1.6 codes, null at 50.2: codes 49, 50 and 51 inside --------------
    // Acquire walks up from 40 and hands over at 51, which reads dead; the
    // centring steps once past each side of the band (52, then 48) and
    // holds the middle, 50.
    cases++;
    null_at(50.2, 1.6);
    power_up();
    start_in_track(35, 40, 1'b0);
    wait_lock(300, came);
    check(came, "wide band: lock");
    watch(200);
    check(watch_locked && !watch_lol, "wide band: lock held while centring, no loss");
    check(watch_low >= 48 && watch_high <= 52,
          "wide band: centring at most one code past the band (48 to 52)");
    watch(200);
    check(watch_locked && watch_low == 50 && watch_high == 50,
          $sformatf("wide band: held at the middle code 50 (read %0d to %0d)", watch_low, watch_high));
    read_register(5'h05, data);
    check(data[4] == 1'b1 && data[3:0] == 4'd3,
          $sformatf("registers: band reads centred, 3 codes dead (read %0d, %0d)", data[4], data[3:0]));

    // ---- a jump of 2 codes in the centring: no loss, relock in the band -----------------
    cases++;
    null_at(50.2, 1.6);
    power_up();
    start_in_track(35, 40, 1'b0);
    wait_lock(300, came);
    watch(40);
    drift_codes = 2.0;
    watch(300);
    check(!watch_lol, "jump in the centring: no loss");
    watch(300);
    check(watch_locked && watch_low == watch_high && code_now >= null_code - band_codes
          && code_now <= null_code + band_codes,
          $sformatf("jump in the centring: held inside the moved band (read %0d to %0d)", watch_low, watch_high));

    // ---- start in track weak: no acquire, locked-mode rules at once ---------------------
    cases++;
    null_at(50.5, 0.7);
    power_up();
    write_register(5'h06, 16'h0060);
    start_in_track(35, 48, 1'b1);
    wait_injection(100, came);
    #1;
    check(came && inj_en === 1'b1 && inj_weak === 1'b1, "start weak: weak injection at once");
    check(amp == 3'd6, $sformatf("start weak: amplitude from the preset register (read %0d, preset %0d)", amp, dut.preset_amp));
    wait_lock(300, came);
    check(came && code_now >= 50 && code_now <= 51, "start weak: lock in the band");
    strong_seen = 1'b0;
    foreach (weak_seen[index])
      if (!weak_seen[index]) strong_seen = 1'b1;
    check(!strong_seen, "start weak: no strong step");

    $display("function_cases = %0d", cases);
    $display("function_failures = %0d", failures);
    $finish;
  end

  initial begin
    #300000;
    $display("function_tb: time limit");
    $display("function_failures = %0d", failures + 1);
    $finish;
  end

endmodule
