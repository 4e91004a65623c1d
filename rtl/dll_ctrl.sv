`timescale 1ps / 1ps
`default_nettype none

// Register map, reset values and codes of dll_ctrl
package dll_ctrl_settings;

  // default set, the reset values of the product
  localparam logic       DEFAULT_ENABLE          = 1'b1;
  localparam logic       DEFAULT_WALK            = 1'b1;
  localparam logic [1:0] DEFAULT_HOLD            = 2'd0;
  localparam logic [1:0] DEFAULT_LAMBDA          = 2'd2;
  localparam logic [7:0] DEFAULT_PRESET_CYCLES   = 8'd32;
  localparam logic [2:0] DEFAULT_BAND_PRESET     = 3'd3;
  localparam logic [7:0] DEFAULT_DUTY_THRESHOLD  = 8'd128;
  localparam logic [7:0] DEFAULT_DUTY_DELTA      = 8'd96;
  localparam logic [7:0] DEFAULT_CENTRE_LOW      = 8'd99;
  localparam logic [7:0] DEFAULT_CENTRE_HIGH     = 8'd129;
  localparam logic [7:0] DEFAULT_WINDOW_LENGTH   = 8'd48;
  localparam logic [3:0] DEFAULT_FAST_WINDOWS    = 4'd4;
  localparam logic [5:0] DEFAULT_SETTLE_CYCLES   = 6'd16;
  localparam logic [5:0] DEFAULT_VOTE_CYCLES     = 6'd32;
  localparam logic [1:0] DEFAULT_REFRESH_WORDS   = 2'd1;
  localparam logic [1:0] DEFAULT_REFRESH_HOLD    = 2'd2;
  localparam logic [3:0] DEFAULT_RAIL_COUNT      = 4'd8;

  // shortest set, for transistor runs
  localparam logic [1:0] SHORT_LAMBDA            = 2'd1;
  localparam logic [7:0] SHORT_PRESET_CYCLES     = 8'd0;
  localparam logic [7:0] SHORT_WINDOW_LENGTH     = 8'd2;
  localparam logic [3:0] SHORT_FAST_WINDOWS      = 4'd2;
  localparam logic [5:0] SHORT_SETTLE_CYCLES     = 6'd1;
  localparam logic [5:0] SHORT_VOTE_CYCLES       = 6'd1;

  // register addresses
  localparam logic [2:0] ADDRESS_CTRL        = 3'd0;
  localparam logic [2:0] ADDRESS_STATUS      = 3'd1;
  localparam logic [2:0] ADDRESS_BAND        = 3'd2;
  localparam logic [2:0] ADDRESS_DUTY_WINDOW = 3'd3;
  localparam logic [2:0] ADDRESS_WINDOWS     = 3'd4;
  localparam logic [2:0] ADDRESS_LOL_COUNT   = 3'd5;
  localparam logic [2:0] ADDRESS_DUTY        = 3'd6;
  localparam logic [2:0] ADDRESS_ID          = 3'd7;

  localparam logic [31:0] DESIGN_ID = 32'h444d_0002;

  // mode hold codes
  localparam logic [1:0] HOLD_NONE   = 2'd0;
  localparam logic [1:0] HOLD_PRESET = 2'd1;
  localparam logic [1:0] HOLD_FAST   = 2'd2;
  localparam logic [1:0] HOLD_FINE   = 2'd3;

  // state codes
  localparam logic [2:0] STATE_PRESET = 3'd0;
  localparam logic [2:0] STATE_FAST   = 3'd1;
  localparam logic [2:0] STATE_FINE   = 3'd2;
  localparam logic [2:0] STATE_LOCK   = 3'd3;
  localparam logic [2:0] STATE_WALK   = 3'd4;
  localparam logic [2:0] STATE_ERROR  = 3'd5;
  localparam logic [2:0] STATE_IDLE   = 3'd6;

endpackage


// Lock controller of the DLL. After reset it holds vtune at mid-supply, walks the band one
// step at a time until the majority of the decisions flips, then runs the pump in fast mode
// while a tracker filters the share of up decisions per window. Fast mode ends (frz) after K
// windows in a row with both decision values and y inside DCTH +- DELTA, unless y lies outside
// the centre window, which moves the band one step and runs fast mode again. A rail in fast
// mode (vtune pinned at a supply) steps the band toward the lock point, or stops the loop with
// the error bit where no band is left. From frz on, one-sided word pairs earn single refresh
// steps, and two monitor trips in a row in lock send the loop back to fast mode.
module dll_ctrl
  import dll_ctrl_settings::*;
#(
  parameter logic       ENABLE         = DEFAULT_ENABLE,
  parameter logic       WALK           = DEFAULT_WALK,
  parameter logic [1:0] HOLD           = DEFAULT_HOLD,
  parameter logic [1:0] LAMBDA         = DEFAULT_LAMBDA,
  parameter logic [7:0] PRESET_CYCLES  = DEFAULT_PRESET_CYCLES,
  parameter logic [2:0] BAND_PRESET    = DEFAULT_BAND_PRESET,
  parameter logic [7:0] DUTY_THRESHOLD = DEFAULT_DUTY_THRESHOLD,
  parameter logic [7:0] DUTY_DELTA     = DEFAULT_DUTY_DELTA,
  parameter logic [7:0] CENTRE_LOW     = DEFAULT_CENTRE_LOW,
  parameter logic [7:0] CENTRE_HIGH    = DEFAULT_CENTRE_HIGH,
  parameter logic [7:0] WINDOW_LENGTH  = DEFAULT_WINDOW_LENGTH,
  parameter logic [3:0] FAST_WINDOWS   = DEFAULT_FAST_WINDOWS,
  parameter logic [5:0] SETTLE_CYCLES  = DEFAULT_SETTLE_CYCLES,
  parameter logic [5:0] VOTE_CYCLES    = DEFAULT_VOTE_CYCLES,
  parameter logic [1:0] REFRESH_WORDS  = DEFAULT_REFRESH_WORDS,
  parameter logic [1:0] REFRESH_HOLD   = DEFAULT_REFRESH_HOLD,
  parameter logic [3:0] RAIL_COUNT     = DEFAULT_RAIL_COUNT
) (
  input  logic        clk_logic,
  input  logic        rst_n,
  input  logic [3:0]  pd_a,
  input  logic [3:0]  pd_b,
  input  logic        lol_hit,

  input  logic [2:0]  bus_address,
  input  logic [31:0] bus_write_data,
  input  logic        bus_write,
  output logic [31:0] bus_read_data,

  output logic [2:0]  band,
  output logic        preset,
  output logic        pump_en,
  output logic        frz,
  output logic        refresh_up,
  output logic        refresh_dn,
  output logic        lock,
  output logic        error,
  output logic [2:0]  state
);

  // reset synchronizer
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // registers
  logic        enable;
  logic        walk;
  logic [1:0]  hold;
  logic [1:0]  lambda;
  logic [7:0]  preset_cycles;
  logic [2:0]  band_preset;
  logic [7:0]  duty_threshold;
  logic [7:0]  duty_delta;
  logic [7:0]  centre_low;
  logic [7:0]  centre_high;
  logic [7:0]  window_length;
  logic [3:0]  fast_windows;
  logic [5:0]  settle_cycles;
  logic [5:0]  vote_cycles;
  logic [1:0]  refresh_words;
  logic [1:0]  refresh_hold;
  logic [3:0]  rail_count;
  logic        lol_sticky;
  logic [15:0] lol_count;
  logic [18:0] duty;

  logic write_ctrl;
  logic restart;
  logic lol_event;
  logic lol_trip;

  assign write_ctrl = bus_write && bus_address == ADDRESS_CTRL;
  assign restart    = write_ctrl && bus_write_data[1];

  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n) begin
      enable         <= ENABLE;
      walk           <= WALK;
      hold           <= HOLD;
      lambda         <= LAMBDA;
      preset_cycles  <= PRESET_CYCLES;
      band_preset    <= BAND_PRESET;
      duty_threshold <= DUTY_THRESHOLD;
      duty_delta     <= DUTY_DELTA;
      centre_low     <= CENTRE_LOW;
      centre_high    <= CENTRE_HIGH;
      window_length  <= WINDOW_LENGTH;
      fast_windows   <= FAST_WINDOWS;
      settle_cycles  <= SETTLE_CYCLES;
      vote_cycles    <= VOTE_CYCLES;
      refresh_words  <= REFRESH_WORDS;
      refresh_hold   <= REFRESH_HOLD;
      rail_count     <= RAIL_COUNT;
      lol_sticky     <= 1'b0;
      lol_count      <= 16'd0;
    end else begin
      if (write_ctrl) begin
        enable        <= bus_write_data[0];
        walk          <= bus_write_data[2];
        hold          <= bus_write_data[5:4];
        lambda        <= bus_write_data[9:8];
        preset_cycles <= bus_write_data[23:16];
      end
      if (bus_write && bus_address == ADDRESS_BAND)
        band_preset <= bus_write_data[2:0];
      if (bus_write && bus_address == ADDRESS_DUTY_WINDOW) begin
        duty_threshold <= bus_write_data[7:0];
        duty_delta     <= bus_write_data[15:8];
        centre_low     <= bus_write_data[23:16];
        centre_high    <= bus_write_data[31:24];
      end
      if (bus_write && bus_address == ADDRESS_WINDOWS) begin
        window_length <= bus_write_data[7:0];
        fast_windows  <= bus_write_data[11:8];
        settle_cycles <= bus_write_data[17:12];
        vote_cycles   <= bus_write_data[23:18];
        refresh_words <= bus_write_data[25:24];
        refresh_hold  <= bus_write_data[27:26];
        rail_count    <= bus_write_data[31:28];
      end

      // loss of lock, a trip counted in the same cycle as a clear is kept
      if (lol_event)
        lol_sticky <= 1'b1;
      else if (bus_write && bus_address == ADDRESS_STATUS && bus_write_data[6])
        lol_sticky <= 1'b0;

      if (bus_write && bus_address == ADDRESS_LOL_COUNT)
        lol_count <= 16'd0;
      else if (lol_trip && lol_count != 16'hffff)
        lol_count <= lol_count + 16'd1;
    end
  end

  // read port, one cycle behind the address
  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n) begin
      bus_read_data <= 32'd0;
    end else begin
      case (bus_address)
        ADDRESS_CTRL:        bus_read_data <= {8'd0, preset_cycles, 6'd0, lambda, 2'd0, hold, 1'b0, walk, 1'b0, enable};
        ADDRESS_STATUS:      bus_read_data <= {21'd0, band, 1'b0, lol_sticky, error, lock, frz, state};
        ADDRESS_BAND:        bus_read_data <= {21'd0, band, 5'd0, band_preset};
        ADDRESS_DUTY_WINDOW: bus_read_data <= {centre_high, centre_low, duty_delta, duty_threshold};
        ADDRESS_WINDOWS:     bus_read_data <= {rail_count, refresh_hold, refresh_words, vote_cycles, settle_cycles,
                                               fast_windows, window_length};
        ADDRESS_LOL_COUNT:   bus_read_data <= {16'd0, lol_count};
        ADDRESS_DUTY:        bus_read_data <= {13'd0, duty};
        default:             bus_read_data <= DESIGN_ID;
      endcase
    end
  end

  // settings as used, a zero count acts as one
  logic [7:0]  window_span;
  logic [1:0]  shift;
  logic [5:0]  vote_span;
  logic [1:0]  words_needed;
  logic [1:0]  hold_span;
  logic [8:0]  rail_span;
  logic [8:0]  duty_low_share;
  logic [8:0]  duty_high_share;
  logic [19:0] duty_low;
  logic [19:0] duty_high;
  logic [19:0] centre_floor;
  logic [19:0] centre_ceiling;
  logic [18:0] duty_centre;

  assign window_span     = (window_length == 8'd0) ? 8'd1 : window_length;
  assign shift           = (lambda == 2'd0) ? 2'd1 : lambda;
  assign vote_span       = (vote_cycles == 6'd0) ? 6'd1 : vote_cycles;
  assign words_needed    = (refresh_words == 2'd0) ? 2'd1 : refresh_words;
  assign hold_span       = (refresh_hold == 2'd0) ? 2'd1 : refresh_hold;
  assign rail_span       = {((rail_count == 4'd0) ? 4'd1 : rail_count), 5'd0};
  assign duty_low_share  = (duty_threshold > duty_delta) ? {1'b0, duty_threshold - duty_delta} : 9'd0;
  assign duty_high_share = {1'b0, duty_threshold} + {1'b0, duty_delta};

  // The tracker keeps y as a count of up decisions per window (out of 8W) with 8 fractional
  // bits, so it needs no divider. A share s/256 of the window is then s x 8W in that unit.
  assign duty_low       = {17'(duty_low_share)  * 17'(window_span), 3'b000};
  assign duty_high      = {17'(duty_high_share) * 17'(window_span), 3'b000};
  assign centre_floor   = {17'(centre_low)      * 17'(window_span), 3'b000};
  assign centre_ceiling = {17'(centre_high)     * 17'(window_span), 3'b000};
  assign duty_centre    = {16'(duty_threshold)  * 16'(window_span), 3'b000};

  // decisions of this cycle, a 0 asks for up
  logic [7:0] decisions;
  logic [3:0] up_now;
  logic       pair_up;
  logic       pair_down;

  assign decisions = {pd_b, pd_a};
  always_comb begin
    up_now = 4'd0;
    for (int i = 0; i < 8; i++) up_now += {3'b000, ~decisions[i]};
  end
  assign pair_up   = decisions == 8'h00;
  assign pair_down = decisions == 8'hff;

  // window totals including this cycle
  logic [7:0]  cycle_count;
  logic [10:0] up_count;
  logic        seen_up;
  logic        seen_down;
  logic        window_end;
  logic [10:0] up_total;
  logic        mixed;

  assign window_end = ({1'b0, cycle_count} + 9'd1) >= {1'b0, window_span};
  assign up_total   = up_count + {7'd0, up_now};
  assign mixed      = (seen_up || !pair_down) && (seen_down || !pair_up);

  // duty filter: y += (x - y) >> lambda
  logic signed [20:0] duty_error;
  logic        [18:0] duty_next;
  logic               duty_inside;
  logic               duty_above_centre;
  logic               duty_below_centre;

  assign duty_error        = $signed({2'b00, up_total, 8'd0}) - $signed({2'b00, duty});
  assign duty_next         = duty + 19'(duty_error >>> shift);
  assign duty_inside       = {1'b0, duty_next} >= duty_low && {1'b0, duty_next} <= duty_high;
  assign duty_above_centre = {1'b0, duty_next} > centre_ceiling;
  assign duty_below_centre = {1'b0, duty_next} < centre_floor;

  // fast-mode window streak
  logic [3:0] mixed_streak;
  logic [3:0] mixed_streak_next;
  logic       fast_done;

  assign mixed_streak_next = !mixed ? 4'd0 : (mixed_streak == 4'hf) ? mixed_streak : mixed_streak + 4'd1;
  assign fast_done         = mixed && mixed_streak_next >= fast_windows && duty_inside;

  // walk vote: fast decisions minus up decisions over the vote window
  logic [8:0]        phase_count;
  logic signed [9:0] vote_balance;
  logic signed [9:0] vote_total;
  logic              walk_settling;
  logic              walk_moved;
  logic              walk_heavier;
  logic              vote_heavier;
  logic              vote_lighter;
  logic              vote_done;

  assign vote_total   = vote_balance + 10'sd8 - $signed({5'd0, up_now, 1'b0});
  assign vote_heavier = vote_total > 10'sd0;
  assign vote_lighter = vote_total < 10'sd0;
  assign vote_done    = {3'd0, phase_count[5:0]} + 9'd1 >= {3'd0, vote_span};

  // Rail detection in every band. A cycle asks up when its words are all up or y lies above
  // the duty window, down when they are all down or y lies below it. The second form catches a
  // lock point so close to a rail that mixed words still come now and then, where fast mode
  // can never end. A cycle that asks both ways keeps the run on its side.
  logic [8:0] rail_run;
  logic       rail_up;
  logic       duty_over;
  logic       duty_under;
  logic       ask_up;
  logic       ask_down;
  logic       rail_keeps;
  logic [8:0] rail_run_next;
  logic       rail_up_next;
  logic       rail;

  assign duty_over     = {1'b0, duty} > duty_high;
  assign duty_under    = {1'b0, duty} < duty_low;
  assign ask_up        = pair_up || duty_over;
  assign ask_down      = pair_down || duty_under;
  assign rail_keeps    = rail_run != 9'd0 && (rail_up ? ask_up : ask_down);
  assign rail_run_next = rail_keeps           ? ((rail_run == 9'h1ff) ? rail_run : rail_run + 9'd1) :
                         (ask_up || ask_down) ? 9'd1 : 9'd0;
  assign rail_up_next  = rail_keeps ? rail_up : ask_up && !duty_under;
  assign rail          = rail_run_next >= rail_span;

  // drift tracking: one-sided word pairs of the same sign in a row
  logic [1:0] word_count;
  logic       word_up;
  logic [1:0] hold_count;
  logic [1:0] word_count_next;

  assign word_count_next = (word_count != 2'd0 && word_up == pair_up) ? word_count + 2'd1 : 2'd1;

  // re-centring steps taken since the last start, so the band cannot swing back
  logic recentred_lighter;
  logic recentred_heavier;
  logic recentred_last;
  logic recentring_blocked;
  logic lol_last;

  // Rail steps taken since the last start. A rail that asks back across a rail step finds a
  // gap between two bands, and one that undoes the last re-centring returns and stays.
  logic rail_lighter;
  logic rail_heavier;
  logic rerun;
  logic rail_steps;
  logic rail_back;
  logic rail_gap;

  assign rail_steps = walk && hold != HOLD_FAST;
  assign rail_back  = recentred_last && (rail_up_next ? recentred_heavier : recentred_lighter);
  assign rail_gap   = rail_up_next ? band == 3'd0 || rail_heavier : band == 3'd7 || rail_lighter;

  assign lol_trip  = state == STATE_LOCK && lol_hit;
  assign lol_event = lol_trip && lol_last;

  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n) begin
      state             <= ENABLE ? STATE_PRESET : STATE_IDLE;
      band              <= BAND_PRESET;
      preset            <= 1'b0;
      pump_en           <= 1'b0;
      frz               <= 1'b0;
      lock              <= 1'b0;
      error             <= 1'b0;
      refresh_up        <= 1'b0;
      refresh_dn        <= 1'b0;
      cycle_count       <= 8'd0;
      up_count          <= 11'd0;
      seen_up           <= 1'b0;
      seen_down         <= 1'b0;
      duty              <= 19'd0;
      mixed_streak      <= 4'd0;
      phase_count       <= 9'd0;
      vote_balance      <= 10'sd0;
      walk_settling     <= 1'b0;
      walk_moved        <= 1'b0;
      walk_heavier      <= 1'b0;
      rail_run          <= 9'd0;
      rail_up           <= 1'b0;
      word_count        <= 2'd0;
      word_up           <= 1'b0;
      hold_count        <= 2'd0;
      recentred_lighter  <= 1'b0;
      recentred_heavier  <= 1'b0;
      recentred_last     <= 1'b0;
      recentring_blocked <= 1'b0;
      rail_lighter       <= 1'b0;
      rail_heavier       <= 1'b0;
      rerun              <= 1'b0;
      lol_last           <= 1'b0;
    end else begin
      refresh_up <= 1'b0;
      refresh_dn <= 1'b0;
      lol_last   <= lol_trip;

      // windows run on in every state and are restarted where a mode begins
      if (window_end) begin
        cycle_count <= 8'd0;
        up_count    <= 11'd0;
        seen_up     <= 1'b0;
        seen_down   <= 1'b0;
      end else begin
        cycle_count <= cycle_count + 8'd1;
        up_count    <= up_total;
        seen_up     <= seen_up || !pair_down;
        seen_down   <= seen_down || !pair_up;
      end

      if (restart || (state == STATE_IDLE && enable)) begin
        state             <= STATE_PRESET;
        preset            <= 1'b0;
        pump_en           <= 1'b0;
        frz               <= 1'b0;
        lock              <= 1'b0;
        error             <= 1'b0;
        phase_count       <= 9'd0;
        word_count        <= 2'd0;
        hold_count        <= 2'd0;
      end else if (!enable) begin
        state      <= STATE_IDLE;
        preset     <= 1'b0;
        pump_en    <= 1'b0;
        frz        <= 1'b0;
        lock       <= 1'b0;
        error      <= 1'b0;
        word_count <= 2'd0;
        hold_count <= 2'd0;
      end else begin
        case (state)
          STATE_PRESET: begin
            band               <= band_preset;
            duty               <= duty_centre;
            recentred_lighter  <= 1'b0;
            recentred_heavier  <= 1'b0;
            recentred_last     <= 1'b0;
            recentring_blocked <= 1'b0;
            rail_lighter       <= 1'b0;
            rail_heavier       <= 1'b0;
            rerun              <= 1'b0;
            if (hold == HOLD_PRESET) begin
              preset <= 1'b1;
            end else if (phase_count < {1'b0, preset_cycles}) begin
              preset      <= 1'b1;
              phase_count <= phase_count + 9'd1;
            end else if (walk) begin
              state         <= STATE_WALK;
              preset        <= 1'b1;
              phase_count   <= 9'd0;
              vote_balance  <= 10'sd0;
              walk_settling <= 1'b0;
              walk_moved    <= 1'b0;
            end else begin
              state   <= STATE_FAST;
              preset  <= 1'b0;
              pump_en <= 1'b1;
            end
          end

          // Preset stays on through the walk, so every band is judged at mid-supply.
          STATE_WALK: begin
            duty <= duty_centre;
            if (walk_settling) begin
              if (phase_count + 9'd1 >= {3'd0, settle_cycles}) begin
                walk_settling <= 1'b0;
                phase_count   <= 9'd0;
                vote_balance  <= 10'sd0;
              end else begin
                phase_count <= phase_count + 9'd1;
              end
            end else if (!vote_done) begin
              phase_count  <= phase_count + 9'd1;
              vote_balance <= vote_total;
            end else if ((vote_heavier || vote_lighter) && !(walk_moved && walk_heavier != vote_heavier)
                         && !(vote_heavier ? band == 3'd7 : band == 3'd0)) begin
              band          <= vote_heavier ? band + 3'd1 : band - 3'd1;
              walk_moved    <= 1'b1;
              walk_heavier  <= vote_heavier;
              walk_settling <= settle_cycles != 6'd0;
              phase_count   <= 9'd0;
              vote_balance  <= 10'sd0;
            end else begin
              state   <= STATE_FAST;
              preset  <= 1'b0;
              pump_en <= 1'b1;
            end
          end

          STATE_FAST: begin
            rail_run <= rail_run_next;
            rail_up  <= rail_up_next;
            if (window_end) begin
              duty         <= duty_next;
              mixed_streak <= mixed_streak_next;
            end

            // a rail wins over the end of fast mode in the same cycle
            if (rail) begin
              if (!rail_steps || (!rerun && !rail_back && rail_gap)) begin
                state   <= STATE_ERROR;
                pump_en <= 1'b0;
                error   <= 1'b1;
              end else if (rerun) begin
                state       <= STATE_PRESET;
                pump_en     <= 1'b0;
                phase_count <= 9'd0;
              end else begin
                // vtune stays at the rail and the loop slews from there in the new band
                band               <= rail_up_next ? band - 3'd1 : band + 3'd1;
                rail_lighter       <= rail_lighter || rail_up_next;
                rail_heavier       <= rail_heavier || !rail_up_next;
                recentred_last     <= 1'b0;
                recentring_blocked <= recentring_blocked || rail_back;
                duty               <= duty_centre;
                mixed_streak       <= 4'd0;
                rail_run           <= 9'd0;
                cycle_count        <= 8'd0;
                up_count           <= 11'd0;
                seen_up            <= 1'b0;
                seen_down          <= 1'b0;
              end
            end else if (window_end && fast_done && hold != HOLD_FAST) begin
              if (walk && duty_above_centre && band != 3'd0 && !recentred_heavier && !recentring_blocked
                  && !rail_heavier) begin
                band              <= band - 3'd1;
                recentred_lighter <= 1'b1;
                recentred_last    <= 1'b1;
                mixed_streak      <= 4'd0;
              end else if (walk && duty_below_centre && band != 3'd7 && !recentred_lighter && !recentring_blocked
                           && !rail_lighter) begin
                band              <= band + 3'd1;
                recentred_heavier <= 1'b1;
                recentred_last    <= 1'b1;
                mixed_streak      <= 4'd0;
              end else begin
                state <= STATE_FINE;
                frz   <= 1'b1;
              end
            end
          end

          STATE_FINE, STATE_LOCK: begin
            if (state == STATE_FINE && window_end && mixed && hold != HOLD_FINE) begin
              state <= STATE_LOCK;
              lock  <= 1'b1;
            end

            // one refresh a grant, then no word counted for the hold
            if (hold_count != 2'd0) begin
              hold_count <= hold_count - 2'd1;
            end else if (pair_up || pair_down) begin
              word_up <= pair_up;
              if (word_count_next >= words_needed) begin
                refresh_up <= pair_up;
                refresh_dn <= pair_down;
                word_count <= 2'd0;
                hold_count <= hold_span;
              end else begin
                word_count <= word_count_next;
              end
            end else begin
              word_count <= 2'd0;
            end

            // two trips in a row: tracker re-run in the same band
            if (lol_event) begin
              state        <= STATE_FAST;
              rerun        <= 1'b1;
              frz          <= 1'b0;
              lock         <= 1'b0;
              refresh_up   <= 1'b0;
              refresh_dn   <= 1'b0;
              word_count   <= 2'd0;
              hold_count   <= 2'd0;
              mixed_streak <= 4'd0;
              rail_run     <= 9'd0;
              cycle_count  <= 8'd0;
              up_count     <= 11'd0;
              seen_up      <= 1'b0;
              seen_down    <= 1'b0;
            end
          end

          default: begin
            pump_en <= 1'b0;
            frz     <= 1'b0;
            lock    <= 1'b0;
          end
        endcase

        // a mode that starts now starts a fresh window
        if (state != STATE_FAST && state != STATE_FINE && state != STATE_LOCK) begin
          cycle_count  <= 8'd0;
          up_count     <= 11'd0;
          seen_up      <= 1'b0;
          seen_down    <= 1'b0;
          mixed_streak <= 4'd0;
          rail_run     <= 9'd0;
        end
      end
    end
  end

endmodule

`default_nettype wire
