// =============================================================================
// seq.sv                         sequencer, amplitude calibration and modes
// =============================================================================

`timescale 1ns / 1ps

module seq
  import nevquad_pkg::*;
#(
  // 200 ns for the bias to settle. A co-simulation that starts from a
  // settled operating point may shorten it.
  parameter logic [4:0] START_CYCLES = 5'd19,
  // logic cycles from a trial amplitude code to the comparator read that
  // decides it
  parameter logic [2:0] AMP_WAIT     = 3'd3
) (
  input  logic                clk,
  input  logic                rst_n,           // released in step with the reference
  input  logic                enable,
  input  logic                re_search,
  input  logic                start_in_track,
  input  logic                start_weak,
  input  logic                ref_hold,        // the reference was lost since the last enable
  input  logic                amp_hi,          // tank peak above the threshold
  input  logic [AMP_BITS-1:0] amp,             // tail DAC code now applied
  input  logic [AMP_BITS-1:0] preset_amp,
  input  logic                search_done,
  input  logic                search_fail,
  input  mode_t               search_mode,
  input  logic                lock,
  input  logic                loss,
  output mode_t               mode,
  output logic                amp_set,
  output logic [AMP_BITS-1:0] amp_code,
  output logic                search_start,
  output logic                load_preset,
  output logic                track_start,
  output logic                track_start_weak,
  output logic                track_from_search,
  output logic                searching,
  output logic                tracking,
  output logic                lost,
  output logic                loss_event
);

  typedef enum logic [2:0] {
    Q_START, Q_AMPLITUDE, Q_SEARCH, Q_TRACK, Q_LOST, Q_REACQUIRE, Q_CAL_FAIL
  } state_t;

  state_t     state,    state_next;
  logic [4:0] timer,    timer_next;
  logic [2:0] amp_wait, amp_wait_next;
  logic [1:0] amp_bit,  amp_bit_next;
  logic       go;

  // After a reference loss the sequencer leaves start only with re-search on.
  assign go = enable && !(ref_hold && !re_search);

  // ---- next state -----------------------------------------------------------------
  always_comb begin
    state_next        = state;
    timer_next        = timer;
    amp_wait_next     = amp_wait;
    amp_bit_next      = amp_bit;
    amp_set           = 1'b0;
    amp_code          = amp;
    search_start      = 1'b0;
    load_preset       = 1'b0;
    track_start       = 1'b0;
    track_start_weak  = 1'b0;
    track_from_search = 1'b0;
    loss_event        = 1'b0;

    case (state)
      Q_START: begin
        if (!go) begin
          timer_next = '0;
        end else if (timer != START_CYCLES) begin
          timer_next = timer + 5'd1;
        end else if (start_in_track) begin
          load_preset      = 1'b1;
          amp_set          = 1'b1;
          amp_code         = preset_amp;
          track_start      = !start_weak;
          track_start_weak = start_weak;
          state_next       = Q_TRACK;
        end else begin
          // first trial: the top bit alone
          amp_set       = 1'b1;
          amp_code      = 3'b100;
          amp_bit_next  = 2'd2;
          amp_wait_next = '0;
          state_next    = Q_AMPLITUDE;
        end
      end

      // Successive approximation from the top bit: keep a trial bit when
      // the comparator reads the peak below its threshold.
      Q_AMPLITUDE: begin
        if (amp_wait != AMP_WAIT) begin
          amp_wait_next = amp_wait + 3'd1;
        end else begin
          amp_set       = 1'b1;
          amp_wait_next = '0;
          if (amp_hi)
            amp_code[amp_bit] = 1'b0;
          if (amp_bit == 2'd0) begin
            search_start = 1'b1;
            state_next   = Q_SEARCH;
          end else begin
            amp_bit_next           = amp_bit - 2'd1;
            amp_code[amp_bit - 1]  = 1'b1;
          end
        end
      end

      Q_SEARCH: begin
        if (search_fail) begin
          state_next = Q_CAL_FAIL;
        end else if (search_done) begin
          track_start       = 1'b1;
          track_from_search = 1'b1;
          state_next        = Q_TRACK;
        end
      end

      Q_TRACK: begin
        if (loss) begin
          loss_event = 1'b1;
          state_next = Q_LOST;
        end
      end

      // re-search, or acquire again from the present code
      Q_LOST: begin
        if (re_search) begin
          timer_next = '0;
          state_next = Q_START;
        end else begin
          track_start = 1'b1;
          state_next  = Q_REACQUIRE;
        end
      end

      Q_REACQUIRE: begin
        if (lock && !loss)
          state_next = Q_TRACK;
      end

      Q_CAL_FAIL: ;

      default: state_next = Q_START;
    endcase

    if (!enable) begin
      state_next = Q_START;
      timer_next = '0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= Q_START;
      timer    <= '0;
      amp_wait <= '0;
      amp_bit  <= 2'd2;
    end else begin
      state    <= state_next;
      timer    <= timer_next;
      amp_wait <= amp_wait_next;
      amp_bit  <= amp_bit_next;
    end
  end

  // ---- outputs ----------------------------------------------------------------------
  assign searching = (state == Q_SEARCH);
  assign tracking  = (state == Q_TRACK) || (state == Q_LOST) || (state == Q_REACQUIRE);
  assign lost      = (state == Q_LOST);

  mode_t tracking_mode;

  always_comb begin
    if (lock) tracking_mode = MODE_LOCKED;
    else      tracking_mode = MODE_ACQUIRE;
  end

  always_comb begin
    case (state)
      Q_SEARCH:    mode = search_mode;
      Q_TRACK:     mode = tracking_mode;
      Q_LOST,
      Q_REACQUIRE: mode = MODE_LOST;
      Q_CAL_FAIL:  mode = MODE_CAL_FAIL;
      default:     mode = MODE_START;
    endcase
  end

endmodule
