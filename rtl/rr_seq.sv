module rr_seq (
  input  logic        clk,
  input  logic        rst_n,

  // from the registers (pclk)
  input  logic        ctrl_en,
  input  logic        calibrate,
  input  logic        relock,
  input  logic [2:0]  ratio_bus,
  input  logic        ratio_request,

  // window comparators, latched on ref
  input  logic        near_lo,
  input  logic        near_hi,

  // watchdog (fdiv)
  input  logic        wd_search_dead,
  input  logic        wd_tripped,

  // band table, a synchronised copy
  input  logic [31:0] table_entries,
  output logic        table_found,
  output logic [2:0]  table_index,

  // band search
  output logic        band_start,
  output logic        band_abort,
  output logic        band_set,
  output logic [2:0]  band_set_value,
  input  logic [2:0]  band,
  input  logic        band_done,
  input  logic        band_error,
  input  logic        band_retried,

  // lock detector
  output logic        lock_enable,
  output logic        lock_restart,
  output logic        lock_mask,
  input  logic        lock_locked,
  input  logic        lock_settled,
  input  logic        lock_lost,

  // ratio launch
  output logic        hop_clear,
  output logic        hop_load,
  output logic [2:0]  hop_ratio,
  input  logic        hop_busy,

  // macro and status
  output logic        en,
  output logic        hold,
  output logic        gate,
  output logic        searching,
  output logic        cal_busy,
  output logic        locked,
  output logic        near_edge,
  output logic        lol_event,
  output logic        cal_err_event,
  output logic        ref_gap_event,
  output logic        calibrate_seen,
  output logic        relock_seen,
  output logic        command_open,
  output logic        ratio_taken,
  output logic        ratio_open
);

  // the timing file holds every block's values
  /* verilator lint_off UNUSEDPARAM */
  `include "rr_timing.svh"
  /* verilator lint_on UNUSEDPARAM */

  // d2s retimes clk_en through two flops on its own clock before hold may follow
  localparam int GATE_CYCLES = 8;
  // a ratio launch, a same-band hop and an acquisition must end within these
  localparam int LOAD_LIMIT = 64;
  localparam int HOP_LIMIT = 64;
  localparam int ACQUIRE_LIMIT = 80 * WINDOW_CYCLES;
  // consecutive near-edge samples that count as a flag
  localparam int NEAR_SAMPLES = 4;

  typedef enum logic [3:0] {
    OFF,
    BIAS,
    ENTRY,
    SEARCH,
    SETTLE,
    ACQUIRE,
    LOCKED,
    HOP,
    GATE,
    ERROR
  } state_t;

  state_t state;

  // inputs from pclk: levels and toggles; the ratio toggle has one flop more than its data
  logic       ctrl_en_s;
  logic       calibrate_s;
  logic       relock_s;
  logic [2:0] ratio_s;
  logic       request_s;
  logic       request_late;

  rr_sync #(.WIDTH(7)) u_bus_sync (
    .clk(clk), .rst_n(rst_n),
    .d({ctrl_en, calibrate, relock, ratio_bus, ratio_request}),
    .q({ctrl_en_s, calibrate_s, relock_s, ratio_s, request_s})
  );

  // comparator outputs may resolve late within their cycle; watchdog levels from fdiv
  logic near_lo_s;
  logic near_hi_s;
  logic search_dead_s;
  logic tripped_s;

  rr_sync #(.WIDTH(4)) u_flag_sync (
    .clk(clk), .rst_n(rst_n),
    .d({near_lo, near_hi, wd_search_dead, wd_tripped}),
    .q({near_lo_s, near_hi_s, search_dead_s, tripped_s})
  );

  logic        calibrate_last;
  logic        relock_last;
  logic        request_taken;
  logic [2:0]  target;
  logic [2:0]  ratio_now;
  logic        sweeping;
  logic [2:0]  sweep_ratio;
  logic        force_search;
  logic        near_search;
  logic        near_hold;
  logic [2:0]  band_before;
  logic [2:0]  near_run;
  logic        retried;
  logic [11:0] timer;
  logic [8:0]  held;

  logic       command;
  logic       new_request;
  logic [2:0] load_ratio;
  logic [3:0] entry_of_target;
  logic [3:0] entry_of_load;
  logic       same_band;
  logic       search_due;
  logic       loop_closed;
  logic       near_flag;

  assign command = (calibrate_s != calibrate_last) || (relock_s != relock_last);
  assign new_request = request_late != request_taken;
  assign load_ratio = sweeping ? sweep_ratio : target;
  assign entry_of_target = table_entries[ratio_s*4 +: 4];
  assign entry_of_load = table_entries[load_ratio*4 +: 4];
  assign same_band = entry_of_target[3] && (entry_of_target[2:0] == band);
  assign search_due = sweeping || force_search || !entry_of_load[3];
  assign loop_closed = (state == ACQUIRE) || (state == LOCKED) || (state == HOP);
  assign near_flag = near_run == 3'(NEAR_SAMPLES);

  assign lock_enable = loop_closed;
  assign lock_mask = state == HOP;
  assign hop_clear = state == OFF;
  assign hop_ratio = load_ratio;
  assign table_index = ratio_now;
  assign cal_busy = searching || sweeping;
  assign calibrate_seen = calibrate_last;
  assign relock_seen = relock_last;
  assign ratio_taken = request_taken;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      en <= 1'b0;
      hold <= 1'b1;
      gate <= 1'b0;
      searching <= 1'b0;
      locked <= 1'b0;
      near_edge <= 1'b0;
      lol_event <= 1'b0;
      cal_err_event <= 1'b0;
      ref_gap_event <= 1'b0;
      ratio_open <= 1'b0;
      command_open <= 1'b0;
      table_found <= 1'b0;
      band_start <= 1'b0;
      band_abort <= 1'b0;
      band_set <= 1'b0;
      band_set_value <= 3'd0;
      lock_restart <= 1'b0;
      hop_load <= 1'b0;
      request_late <= 1'b0;
      calibrate_last <= 1'b0;
      relock_last <= 1'b0;
      request_taken <= 1'b0;
      target <= 3'd0;
      ratio_now <= 3'd0;
      sweeping <= 1'b0;
      sweep_ratio <= 3'd0;
      force_search <= 1'b0;
      near_search <= 1'b0;
      near_hold <= 1'b0;
      band_before <= 3'd0;
      near_run <= 3'd0;
      retried <= 1'b0;
      timer <= '0;
      held <= '0;
    end else begin
      table_found <= 1'b0;
      band_start <= 1'b0;
      band_abort <= 1'b0;
      band_set <= 1'b0;
      lock_restart <= 1'b0;
      hop_load <= 1'b0;
      request_late <= request_s;
      calibrate_last <= calibrate_s;
      relock_last <= relock_s;
      timer <= timer + 1'b1;

      // cycles of vctrl tied to vpre since hold rose or en
      if (!hold || state == OFF) held <= '0;
      else if (held != 9'(PRESET_CYCLES)) held <= held + 1'b1;

      // a trial restarted after a reference gap is reported as a reference loss
      if (band_retried) ref_gap_event <= ~ref_gap_event;

      if (!(near_lo_s || near_hi_s)) near_run <= 3'd0;
      else if (!near_flag) near_run <= near_run + 1'b1;

      // commands are kept from the first cycle, so en and calibrate may be written together
      if (calibrate_s != calibrate_last) begin
        sweeping <= 1'b1;
        sweep_ratio <= 3'd0;
      end
      if (relock_s != relock_last) force_search <= 1'b1;

      // a command or a ratio taken stays open until the loop has locked, or at once while off or failed
      if (state == OFF || state == ERROR || state == LOCKED) begin
        ratio_open <= 1'b0;
        command_open <= 1'b0;
      end
      if (command) command_open <= 1'b1;

      if (!ctrl_en_s) begin
        // en = 0 from any state: the safe state, the table and the sticky flags kept
        state <= OFF;
        en <= 1'b0;
        hold <= 1'b1;
        gate <= 1'b0;
        searching <= 1'b0;
        locked <= 1'b0;
        sweeping <= 1'b0;
        near_search <= 1'b0;
        near_hold <= 1'b0;
        near_edge <= 1'b0;
        force_search <= 1'b0;
        command_open <= 1'b0;
        band_abort <= 1'b1;
        if (new_request) begin
          request_taken <= request_late;
          ratio_open <= 1'b1;
          target <= ratio_s;
        end
      end else if (command && state != OFF && state != BIAS) begin
        // calibrate (a search at every ratio) or relock (a search at the current one)
        retried <= 1'b0;
        band_abort <= 1'b1;
        searching <= 1'b0;
        locked <= 1'b0;
        gate <= 1'b0;
        near_search <= 1'b0;
        near_hold <= 1'b0;
        near_edge <= 1'b0;
        state <= GATE;
        timer <= '0;
      end else begin
        case (state)
          OFF: begin
            if (new_request) begin
              request_taken <= request_late;
              ratio_open <= 1'b1;
              target <= ratio_s;
            end
            en <= 1'b1;
            retried <= 1'b0;
            state <= BIAS;
            timer <= '0;
          end

          BIAS: begin
            if (timer == 12'(BIAS_CYCLES - 1)) begin
              state <= ENTRY;
              timer <= '0;
            end
          end

          ENTRY: begin
            hold <= 1'b1;
            if (search_due && held != 9'(PRESET_CYCLES)) begin
              // vctrl still on its way to vpre, so the load limit runs from the end of the wait
              searching <= 1'b1;
              timer <= '0;
            end else if (!hop_busy) begin
              // the divider gets the ratio first; the settle time covers its launch
              hop_load <= 1'b1;
              ratio_now <= load_ratio;
              if (search_due) begin
                band_start <= 1'b1;
                searching <= 1'b1;
              end else begin
                band_set <= 1'b1;
                band_set_value <= entry_of_load[2:0];
              end
              force_search <= 1'b0;
              state <= SEARCH;
              timer <= '0;
            end else if (timer == 12'(LOAD_LIMIT)) begin
              // the divider never took the last ratio: a dead ring or divider
              cal_err_event <= ~cal_err_event;
              sweeping <= 1'b0;
              state <= ERROR;
            end
          end

          SEARCH: begin
            if (search_dead_s) begin
              // the watchdog saw no reference edge for 256 fdiv edges
              band_abort <= 1'b1;
              searching <= 1'b0;
              sweeping <= 1'b0;
              state <= ERROR;
            end else if (band_error) begin
              cal_err_event <= ~cal_err_event;
              searching <= 1'b0;
              sweeping <= 1'b0;
              state <= ERROR;
            end else if (band_done) begin
              searching <= 1'b0;
              if (searching) table_found <= 1'b1;
              if (sweeping) begin
                if (sweep_ratio == 3'd7) sweeping <= 1'b0;
                else sweep_ratio <= sweep_ratio + 1'b1;
                state <= ENTRY;
                timer <= '0;
              end else begin
                // S1: the same band found again stays, reported, and is not searched again
                if (near_search) begin
                  near_hold <= band == band_before;
                  near_edge <= band == band_before;
                  near_search <= 1'b0;
                end
                state <= SETTLE;
                timer <= '0;
              end
            end
          end

          SETTLE: begin
            // release after the (S + 1)th fall from the band's change, as the model does
            if (timer == 12'(SETTLE_CYCLES - 1)) begin
              hold <= 1'b0;
              lock_restart <= 1'b1;
              state <= ACQUIRE;
              timer <= '0;
            end
          end

          ACQUIRE, LOCKED: begin
            if (tripped_s || lock_lost || (state == ACQUIRE && timer == 12'(ACQUIRE_LIMIT))) begin
              // loss of lock: search again at the current ratio, once more after a failed acquisition
              lol_event <= ~lol_event;
              gate <= 1'b0;
              locked <= 1'b0;
              near_hold <= 1'b0;
              near_edge <= 1'b0;
              if (state == ACQUIRE && !tripped_s && retried) begin
                cal_err_event <= ~cal_err_event;
                hold <= 1'b1;
                state <= ERROR;
              end else begin
                retried <= state == ACQUIRE;
                force_search <= 1'b1;
                state <= GATE;
                timer <= '0;
              end
            end else if (new_request) begin
              request_taken <= request_late;
              ratio_open <= 1'b1;
              target <= ratio_s;
              locked <= 1'b0;
              near_hold <= 1'b0;
              near_edge <= 1'b0;
              timer <= '0;
              if (same_band) begin
                // same band: the divider alone, at its load edge; the gate stays as it is
                state <= HOP;
              end else begin
                gate <= 1'b0;
                state <= GATE;
              end
            end else if (state == ACQUIRE && lock_locked) begin
              state <= LOCKED;
              gate <= 1'b1;
              locked <= 1'b1;
              retried <= 1'b0;
            end else if (state == LOCKED && lock_settled && near_flag && !near_hold) begin
              // S1: near a window end after a settled lock, a search at the current ratio
              near_search <= 1'b1;
              band_before <= band;
              force_search <= 1'b1;
              gate <= 1'b0;
              locked <= 1'b0;
              state <= GATE;
              timer <= '0;
            end
          end

          HOP: begin
            if (timer == 12'd0) begin
              hop_load <= 1'b1;
              ratio_now <= target;
            end else if (timer >= 12'd3 && !hop_busy) begin
              lock_restart <= 1'b1;
              state <= ACQUIRE;
              timer <= '0;
            end else if (timer == 12'(HOP_LIMIT) || tripped_s) begin
              lol_event <= ~lol_event;
              gate <= 1'b0;
              force_search <= 1'b1;
              state <= GATE;
              timer <= '0;
            end
          end

          GATE: begin
            // the gate closes before the loop is held or the band changes
            if (timer == 12'(GATE_CYCLES - 1)) begin
              hold <= 1'b1;
              state <= ENTRY;
              timer <= '0;
            end
          end

          ERROR: begin
            hold <= 1'b1;
            gate <= 1'b0;
            if (new_request) begin
              request_taken <= request_late;
              ratio_open <= 1'b1;
              target <= ratio_s;
            end
          end

          default: state <= OFF;
        endcase
      end
    end
  end

endmodule
