`timescale 1ps / 1ps
`default_nettype none

// Window settings of dll_ctrl: the default set and the shortest set for transistor runs
package dll_ctrl_settings;

  // default set
  localparam logic [7:0] DEFAULT_WINDOW_LENGTH   = 8'd48;
  localparam logic [3:0] DEFAULT_FAST_WINDOWS    = 4'd4;
  localparam logic [3:0] DEFAULT_REFRESH_WINDOWS = 4'd2;
  localparam logic [1:0] DEFAULT_LAMBDA          = 2'd2;
  localparam logic [7:0] DEFAULT_DUTY_THRESHOLD  = 8'd128;
  localparam logic [7:0] DEFAULT_DUTY_DELTA      = 8'd96;
  localparam logic [7:0] DEFAULT_PRESET_CYCLES   = 8'd32;
  localparam logic [2:0] DEFAULT_BAND_PRESET     = 3'd3;

  // shortest set
  localparam logic [7:0] SHORT_WINDOW_LENGTH     = 8'd2;
  localparam logic [3:0] SHORT_FAST_WINDOWS      = 4'd2;
  localparam logic [3:0] SHORT_REFRESH_WINDOWS   = 4'd2;
  localparam logic [1:0] SHORT_LAMBDA            = 2'd1;
  localparam logic [7:0] SHORT_DUTY_THRESHOLD    = 8'd128;
  localparam logic [7:0] SHORT_DUTY_DELTA        = 8'd96;
  localparam logic [7:0] SHORT_PRESET_CYCLES     = 8'd0;
  localparam logic [2:0] SHORT_BAND_PRESET       = 3'd3;

  // state codes
  localparam logic [2:0] STATE_PRESET = 3'd0;
  localparam logic [2:0] STATE_FAST   = 3'd1;
  localparam logic [2:0] STATE_FINE   = 3'd2;
  localparam logic [2:0] STATE_LOCK   = 3'd3;

endpackage


// Lock controller of the DLL. After reset it holds vtune at mid-supply for a set number of
// cycles, then runs the pump in fast mode while a tracker filters the share of up decisions
// in each window of W logic cycles. Fast mode ends (frz) after K windows in a row that hold
// both decision values with the filtered share inside DCTH +- DELTA, and the next window
// holding both values sets lock. From frz on, R one-sided windows in a row earn one refresh.
module dll_ctrl (
  input  logic        clk_logic,
  input  logic        rst_n,
  input  logic [3:0]  pd_a,
  input  logic [3:0]  pd_b,
  input  logic        lol_hit,  // not used yet: this revision keeps no loss-of-lock count

  input  logic [7:0]  window_length,
  input  logic [3:0]  fast_windows,
  input  logic [3:0]  refresh_windows,
  input  logic [1:0]  lambda,
  input  logic [7:0]  duty_threshold,
  input  logic [7:0]  duty_delta,
  input  logic [7:0]  preset_cycles,
  input  logic [2:0]  band_preset,

  output logic [2:0]  band,
  output logic        preset,
  output logic        pump_en,
  output logic        frz,
  output logic        refresh_up,
  output logic        refresh_dn,
  output logic        lock,
  output logic        error,
  output logic [2:0]  state,
  output logic [18:0] duty
);

  import dll_ctrl_settings::*;

  // no error source in this revision
  assign error = 1'b0;

  // reset synchronizer
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // settings as used
  logic [7:0] window_span;
  logic [1:0] shift;
  logic [8:0] duty_low_share;
  logic [8:0] duty_high_share;
  logic [19:0] duty_low;
  logic [19:0] duty_high;
  logic [18:0] duty_centre;

  assign window_span     = (window_length == 8'd0) ? 8'd1 : window_length;
  assign shift           = (lambda == 2'd0) ? 2'd1 : lambda;
  assign duty_low_share  = (duty_threshold > duty_delta) ? {1'b0, duty_threshold - duty_delta} : 9'd0;
  assign duty_high_share = {1'b0, duty_threshold} + {1'b0, duty_delta};

  // The tracker keeps y as a count of up decisions per window (out of 8W) with 8 fractional
  // bits, so it needs no divider. A share s/256 of the window is then s x 8W in that unit.
  assign duty_low    = {17'(duty_low_share)  * 17'(window_span), 3'b000};
  assign duty_high   = {17'(duty_high_share) * 17'(window_span), 3'b000};
  assign duty_centre = {16'(duty_threshold) * 16'(window_span), 3'b000};

  // decisions of this cycle
  logic [7:0] decisions;
  logic [3:0] up_now;

  assign decisions = {pd_b, pd_a};
  always_comb begin
    up_now = 4'd0;
    for (int i = 0; i < 8; i++) up_now += {3'b000, ~decisions[i]};
  end

  // window totals including this cycle
  logic [7:0]  cycle_count;
  logic [10:0] up_count;
  logic        seen_up;
  logic        seen_down;
  logic        window_end;
  logic [10:0] up_total;
  logic        mixed;
  logic        all_up;
  logic        all_down;

  assign window_end = ({1'b0, cycle_count} + 9'd1) >= {1'b0, window_span};
  assign up_total   = up_count + {7'd0, up_now};
  assign mixed      = (seen_up || up_now != 4'd0) && (seen_down || up_now != 4'd8);
  assign all_up     = !mixed && up_now == 4'd8;
  assign all_down   = !mixed && up_now == 4'd0;

  // duty filter: y += (x - y) >> lambda
  logic signed [20:0] duty_error;
  logic        [18:0] duty_next;
  logic               duty_inside;

  assign duty_error  = $signed({2'b00, up_total, 8'd0}) - $signed({2'b00, duty});
  assign duty_next   = duty + 19'(duty_error >>> shift);
  assign duty_inside = {1'b0, duty_next} >= duty_low && {1'b0, duty_next} <= duty_high;

  // window streaks
  logic [3:0] mixed_streak;
  logic [3:0] mixed_streak_next;
  logic [3:0] sided_streak;
  logic [3:0] sided_streak_next;
  logic       sided_up;
  logic       fast_done;
  logic       refresh_due;

  assign mixed_streak_next = !mixed ? 4'd0 : (mixed_streak == 4'hf) ? mixed_streak : mixed_streak + 4'd1;
  assign sided_streak_next = mixed                                   ? 4'd0 :
                             (sided_streak != 4'd0 && sided_up != all_up) ? 4'd1 :
                             (sided_streak == 4'hf)                  ? sided_streak : sided_streak + 4'd1;
  assign fast_done   = mixed && mixed_streak_next >= fast_windows && duty_inside;
  assign refresh_due = !mixed && sided_streak_next >= refresh_windows;

  // window accumulators and tracker
  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n) begin
      cycle_count <= 8'd0;
      up_count    <= 11'd0;
      seen_up     <= 1'b0;
      seen_down   <= 1'b0;
      duty        <= 19'd0;
    end else if (state == STATE_PRESET) begin
      cycle_count <= 8'd0;
      up_count    <= 11'd0;
      seen_up     <= 1'b0;
      seen_down   <= 1'b0;
      duty        <= duty_centre;
    end else if (window_end) begin
      cycle_count <= 8'd0;
      up_count    <= 11'd0;
      seen_up     <= 1'b0;
      seen_down   <= 1'b0;
      duty        <= duty_next;
    end else begin
      cycle_count <= cycle_count + 8'd1;
      up_count    <= up_total;
      seen_up     <= seen_up || up_now != 4'd0;
      seen_down   <= seen_down || up_now != 4'd8;
    end
  end

  // sequencer
  logic [7:0] preset_count;

  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n) begin
      state        <= STATE_PRESET;
      preset_count <= 8'd0;
      band         <= DEFAULT_BAND_PRESET;
      preset       <= 1'b0;
      pump_en      <= 1'b0;
      frz          <= 1'b0;
      lock         <= 1'b0;
      refresh_up   <= 1'b0;
      refresh_dn   <= 1'b0;
      mixed_streak <= 4'd0;
      sided_streak <= 4'd0;
      sided_up     <= 1'b0;
    end else begin
      refresh_up <= 1'b0;
      refresh_dn <= 1'b0;

      case (state)
        STATE_PRESET: begin
          band <= band_preset;
          if (preset_count < preset_cycles) begin
            preset       <= 1'b1;
            preset_count <= preset_count + 8'd1;
          end else begin
            preset  <= 1'b0;
            pump_en <= 1'b1;
            state   <= STATE_FAST;
          end
        end

        STATE_FAST: begin
          if (window_end) begin
            mixed_streak <= mixed_streak_next;
            if (fast_done) begin
              frz   <= 1'b1;
              state <= STATE_FINE;
            end
          end
        end

        default: begin
          if (window_end) begin
            if (mixed && state == STATE_FINE) begin
              lock  <= 1'b1;
              state <= STATE_LOCK;
            end

            // drift tracking
            sided_up <= all_up;
            if (refresh_due) begin
              refresh_up   <= all_up;
              refresh_dn   <= all_down;
              sided_streak <= 4'd0;
            end else begin
              sided_streak <= sided_streak_next;
            end
          end
        end
      endcase
    end
  end

endmodule

`default_nettype wire
