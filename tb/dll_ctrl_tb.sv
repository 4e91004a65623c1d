`timescale 1ps / 1ps

// Self-checking testbench of dll_ctrl
module dll_ctrl_tb;

  import dll_ctrl_settings::*;

  localparam logic [3:0] ALL_UP   = 4'b0000;
  localparam logic [3:0] ALL_DOWN = 4'b1111;
  localparam logic [3:0] DITHER_A = 4'b1010;
  localparam logic [3:0] DITHER_B = 4'b0101;

  // stimulus
  logic        clk_logic = 1'b0;
  logic        rst_n;
  logic [3:0]  pd_a = ALL_DOWN;
  logic [3:0]  pd_b = ALL_DOWN;
  logic        lol_hit = 1'b0;
  logic [2:0]  bus_address = 3'd0;
  logic [31:0] bus_write_data = 32'd0;
  logic        bus_write = 1'b0;

  // response
  logic [31:0] bus_read_data;
  logic [2:0]  band;
  logic        preset;
  logic        pump_en;
  logic        frz;
  logic        refresh_up;
  logic        refresh_dn;
  logic        lock;
  logic        error;
  logic [2:0]  state;

  always #1000 clk_logic = ~clk_logic;

  dll_ctrl dut (.*);

  // tally
  int passed = 0;
  int failed = 0;

  task automatic check(input logic condition, input string what);
    if (condition === 1'b1) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // Every output is watched at every falling edge, in reset too.
  int unknown_edges = 0;

  always @(negedge clk_logic)
    if ($isunknown({bus_read_data, band, preset, pump_en, frz, refresh_up, refresh_dn, lock, error, state,
                    dut.duty}))
      unknown_edges++;

  // settings, written over the bus by configure()
  logic       walk;
  logic [1:0] hold;
  logic [1:0] lambda;
  logic [7:0] preset_cycles;
  logic [2:0] band_preset;
  logic [7:0] duty_threshold;
  logic [7:0] duty_delta;
  logic [7:0] centre_low;
  logic [7:0] centre_high;
  logic [7:0] window_length;
  logic [3:0] fast_windows;
  logic [5:0] settle_cycles;
  logic [5:0] vote_cycles;
  logic [1:0] refresh_words;
  logic [1:0] refresh_hold;
  logic [3:0] rail_count;

  task automatic use_default();
    walk           = DEFAULT_WALK;
    hold           = DEFAULT_HOLD;
    lambda         = DEFAULT_LAMBDA;
    preset_cycles  = DEFAULT_PRESET_CYCLES;
    band_preset    = DEFAULT_BAND_PRESET;
    duty_threshold = DEFAULT_DUTY_THRESHOLD;
    duty_delta     = DEFAULT_DUTY_DELTA;
    centre_low     = DEFAULT_CENTRE_LOW;
    centre_high    = DEFAULT_CENTRE_HIGH;
    window_length  = DEFAULT_WINDOW_LENGTH;
    fast_windows   = DEFAULT_FAST_WINDOWS;
    settle_cycles  = DEFAULT_SETTLE_CYCLES;
    vote_cycles    = DEFAULT_VOTE_CYCLES;
    refresh_words  = DEFAULT_REFRESH_WORDS;
    refresh_hold   = DEFAULT_REFRESH_HOLD;
    rail_count     = DEFAULT_RAIL_COUNT;
  endtask

  // the co-simulation set: shortest windows, no walk, product refresh rule
  task automatic use_shortest();
    use_default();
    walk          = 1'b0;
    lambda        = SHORT_LAMBDA;
    preset_cycles = SHORT_PRESET_CYCLES;
    window_length = SHORT_WINDOW_LENGTH;
    fast_windows  = SHORT_FAST_WINDOWS;
    settle_cycles = SHORT_SETTLE_CYCLES;
    vote_cycles   = SHORT_VOTE_CYCLES;
  endtask

  function automatic logic [31:0] ctrl_word(input logic enable, input logic start);
    return {8'd0, preset_cycles, 6'd0, lambda, 2'd0, hold, 1'b0, walk, start, enable};
  endfunction

  function automatic logic [31:0] windows_word();
    return {rail_count, refresh_hold, refresh_words, vote_cycles, settle_cycles, fast_windows, window_length};
  endfunction

  function automatic logic [31:0] duty_window_word();
    return {centre_high, centre_low, duty_delta, duty_threshold};
  endfunction

  // bus access: set at a falling edge, taken at the rising edge
  task automatic write_register(input logic [2:0] address, input logic [31:0] data);
    bus_address    = address;
    bus_write_data = data;
    bus_write      = 1'b1;
    @(negedge clk_logic);
    bus_write      = 1'b0;
    bus_write_data = 32'd0;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [31:0] data);
    bus_address = address;
    @(negedge clk_logic);
    data = bus_read_data;
  endtask

  // every setting, then a start, which runs the first PRESET cycle at the next rising edge
  task automatic configure();
    write_register(ADDRESS_WINDOWS, windows_word());
    write_register(ADDRESS_DUTY_WINDOW, duty_window_word());
    write_register(ADDRESS_BAND, {29'd0, band_preset});
    write_register(ADDRESS_CTRL, ctrl_word(1'b1, 1'b1));
  endtask

  task automatic update_ctrl();
    write_register(ADDRESS_CTRL, ctrl_word(1'b1, 1'b0));
  endtask

  // One logic cycle: the words are applied at a falling edge, sampled at the rising edge and
  // the outputs are read at the next falling edge.
  task automatic step(input logic [3:0] a, input logic [3:0] b);
    pd_a = a;
    pd_b = b;
    @(negedge clk_logic);
  endtask

  task automatic window(input logic [3:0] a, input logic [3:0] b);
    repeat (window_length) step(a, b);
  endtask

  // A window with a given count of up decisions, filled from the first cycle on. A 0 in a
  // word is an up decision.
  task automatic window_with_ups(input int ups);
    int left;
    logic [7:0] word;
    left = ups;
    repeat (window_length) begin
      word = 8'hff << ((left > 8) ? 8 : left);
      left = (left > 8) ? left - 8 : 0;
      step(word[3:0], word[7:4]);
    end
  endtask

  // reset, then the settings over the bus
  task automatic restart();
    @(negedge clk_logic);
    rst_n = 1'b0;
    repeat (2) step(ALL_DOWN, ALL_DOWN);
    rst_n = 1'b1;
    repeat (2) step(ALL_DOWN, ALL_DOWN);
    configure();
  endtask

  task automatic run_until(input logic [2:0] target, input logic [3:0] a, input logic [3:0] b,
                           input int limit, output int cycles);
    cycles = 0;
    while (state !== target && cycles < limit) begin
      step(a, b);
      cycles++;
    end
  endtask

  // A line whose delay at mid-supply is too short below band `target`: fast words there,
  // slow words from it on.
  task automatic line_step(input int target);
    if (band < target) step(ALL_DOWN, ALL_DOWN);
    else               step(ALL_UP, ALL_UP);
  endtask

  // cycles spent in WALK, counted from its first cycle
  task automatic walk_on_line(input int target, output int cycles);
    int guard;
    guard = 0;
    while (state !== STATE_WALK && guard < 300) begin
      line_step(target);
      guard++;
    end
    cycles = 0;
    while (state === STATE_WALK && cycles < 1000) begin
      line_step(target);
      cycles++;
    end
  endtask

  // walk on a tie, so fast mode starts in the preset band
  task automatic fast_in_band(input logic [2:0] target);
    int count;
    band_preset = target;
    restart();
    run_until(STATE_FAST, DITHER_A, DITHER_B, 100, count);
  endtask

  // cycles in fast mode until the band moves or the state changes
  task automatic until_band_moves(input logic [3:0] a, input logic [3:0] b, input int limit,
                                  output int count);
    logic [2:0] start_band;
    start_band = band;
    count = 0;
    while (band === start_band && state === STATE_FAST && count < limit) begin
      step(a, b);
      count++;
    end
  endtask

  task automatic windows_with_ups_until_moved(input int ups, input int limit, output int count);
    logic [2:0] start_band;
    start_band = band;
    count = 0;
    while (band === start_band && state === STATE_FAST && count < limit) begin
      window_with_ups(ups);
      count += window_length;
    end
  endtask

  function automatic real duty_share();
    return real'(dut.duty) / (2048.0 * window_length);
  endfunction

  function automatic logic quiet();
    return refresh_up === 1'b0 && refresh_dn === 1'b0;
  endfunction

  // tests
  int          cycles;
  int          pulses;
  int          ups[$];
  int          walk_cycles;
  real         expected;
  logic        ok;
  logic        ever_locked;
  logic [31:0] data;
  logic [18:0] held_duty;
  logic [15:0] count_before;

  initial begin
    // The fall from unknown is the negative edge that resets the flops.
    rst_n = 1'b0;
    use_default();
    pd_a = 4'bxxxx;
    pd_b = 4'bxxxx;

    // reset values, held asynchronously before any clock edge
    #1;
    check(band == DEFAULT_BAND_PRESET && !preset && !pump_en && !frz && !lock && !error && quiet()
          && state == STATE_PRESET && dut.duty == 19'd0 && bus_read_data == 32'd0,
          "reset values before the first clock edge");

    // Preset holds for exactly PRESET_CYCLES with the pump off, even while the deserializers
    // still deliver unknown words. The walk follows with preset still on.
    repeat (2) @(negedge clk_logic);
    rst_n = 1'b1;
    repeat (3) @(negedge clk_logic);
    check(preset && !pump_en && band == DEFAULT_BAND_PRESET && state == STATE_PRESET, "preset asserted, band loaded");
    cycles = 1;
    ok = 1'b1;
    while (state === STATE_PRESET && cycles < 100) begin
      ok &= preset && !pump_en && !frz && !lock && quiet();
      @(negedge clk_logic);
      cycles++;
    end
    check(cycles - 1 == DEFAULT_PRESET_CYCLES, $sformatf("preset held %0d cycles", cycles - 1));
    check(ok, "pump off and no refresh in preset");
    check(preset && !pump_en && state == STATE_WALK, "walk after preset, preset still on");

    // register reset values, read while the default walk runs
    pd_a = ALL_DOWN;
    pd_b = ALL_DOWN;
    read_register(ADDRESS_CTRL, data);
    check(data == {8'd0, DEFAULT_PRESET_CYCLES, 6'd0, DEFAULT_LAMBDA, 2'd0, DEFAULT_HOLD, 1'b0, DEFAULT_WALK,
                   1'b0, DEFAULT_ENABLE}, $sformatf("CTRL reset value %h", data));
    read_register(ADDRESS_STATUS, data);
    check(data == {21'd0, DEFAULT_BAND_PRESET, 5'd0, STATE_WALK}, $sformatf("STATUS reset value %h", data));
    read_register(ADDRESS_BAND, data);
    check(data == {21'd0, DEFAULT_BAND_PRESET, 5'd0, DEFAULT_BAND_PRESET}, $sformatf("BAND reset value %h", data));
    read_register(ADDRESS_DUTY_WINDOW, data);
    check(data == {DEFAULT_CENTRE_HIGH, DEFAULT_CENTRE_LOW, DEFAULT_DUTY_DELTA, DEFAULT_DUTY_THRESHOLD},
          $sformatf("DUTY_WINDOW reset value %h", data));
    read_register(ADDRESS_WINDOWS, data);
    check(data == {DEFAULT_RAIL_COUNT, DEFAULT_REFRESH_HOLD, DEFAULT_REFRESH_WORDS, DEFAULT_VOTE_CYCLES,
                   DEFAULT_SETTLE_CYCLES, DEFAULT_FAST_WINDOWS, DEFAULT_WINDOW_LENGTH},
          $sformatf("WINDOWS reset value %h", data));
    read_register(ADDRESS_LOL_COUNT, data);
    check(data == 32'd0, $sformatf("LOL_COUNT reset value %h", data));
    read_register(ADDRESS_DUTY, data);
    check(data == 32'(DEFAULT_DUTY_THRESHOLD) * DEFAULT_WINDOW_LENGTH * 8, $sformatf("DUTY holds DCTH in the walk, %0d", data));
    read_register(ADDRESS_ID, data);
    check(data == DESIGN_ID, $sformatf("ID %h", data));

    // Default walk on a line that is fast in every band: up from 3 one step per vote and
    // settle, then fast mode at band 7, where the rail count stops the loop.
    cycles = 8;
    while (state === STATE_WALK && cycles < 1000) begin
      step(ALL_DOWN, ALL_DOWN);
      cycles++;
    end
    check(state == STATE_FAST && band == 3'd7 && pump_en && !preset,
          $sformatf("default walk ends at band 7 in fast mode, band %0d", band));
    check(cycles == 4 * (DEFAULT_VOTE_CYCLES + DEFAULT_SETTLE_CYCLES) + DEFAULT_VOTE_CYCLES,
          $sformatf("default walk over four steps took %0d cycles", cycles));
    cycles = 0;
    ever_locked = 1'b0;
    while (state === STATE_FAST && cycles < 1000) begin
      step(ALL_DOWN, ALL_DOWN);
      ever_locked |= lock | frz;
      cycles++;
    end
    check(state == STATE_ERROR && error && !pump_en && !ever_locked && !lock,
          "default rail count at band 7: error, pump off, no lock");
    check(cycles == 32 * DEFAULT_RAIL_COUNT, $sformatf("rail error after %0d one-sided cycles", cycles));

    // no preset pulse with PRESET_CYCLES = 0
    use_shortest();
    restart();
    ok = 1'b1;
    cycles = 0;
    while (state !== STATE_FAST && cycles < 10) begin
      ok &= !preset && !pump_en;
      step(ALL_DOWN, ALL_DOWN);
      cycles++;
    end
    check(ok && cycles == 1 && pump_en && !preset, "preset skipped when PRESET_CYCLES is 0");

    // tracker arithmetic, y += (x - y) >> 2 over windows of 4 cycles (32 decisions)
    use_default();
    walk          = 1'b0;
    preset_cycles = 8'd0;
    window_length = 8'd4;
    fast_windows  = 4'd15;
    lambda        = 2'd2;
    restart();
    run_until(STATE_FAST, ALL_DOWN, ALL_DOWN, 10, cycles);
    check(dut.duty == 19'd4096, $sformatf("tracker starts at DCTH, duty %0d", dut.duty));
    window_with_ups(32);
    check(dut.duty == 19'd5120, $sformatf("x = 1 moves y from 1/2 to 5/8, duty %0d", dut.duty));
    window_with_ups(0);
    check(dut.duty == 19'd3840, $sformatf("x = 0 moves y from 5/8 to 15/32, duty %0d", dut.duty));
    step(ALL_UP, ALL_UP);
    step(ALL_UP, ALL_UP);
    check(dut.duty == 19'd3840, "y holds inside a window");
    step(ALL_DOWN, ALL_DOWN);
    step(ALL_DOWN, ALL_DOWN);
    expected = 15.0 / 32.0;
    expected += (0.5 - expected) / 4.0;
    ups = '{8, 24, 16, 5, 31, 0, 0, 0, 27, 13};
    ok = 1'b1;
    foreach (ups[i]) begin
      window_with_ups(ups[i]);
      expected += (ups[i] / 32.0 - expected) / 4.0;
      if (duty_share() - expected > 1e-3 || expected - duty_share() > 1e-3) begin
        ok = 1'b0;
        $display("  window %0d: y %f, expected %f", i, duty_share(), expected);
      end
    end
    check(ok, "tracker follows y += (x - y) / 4 on a mixed word stream");
    check(state == STATE_FAST, "fast mode held by K = 15");
    read_register(ADDRESS_DUTY, data);
    check(data == {13'd0, dut.duty}, "DUTY reads y");

    // same stream with the slowest and the fastest filter
    for (int shift = 1; shift <= 3; shift += 2) begin
      lambda = 2'(shift);
      restart();
      run_until(STATE_FAST, ALL_DOWN, ALL_DOWN, 10, cycles);
      expected = 0.5;
      ok = 1'b1;
      foreach (ups[i]) begin
        window_with_ups(ups[i]);
        expected += (ups[i] / 32.0 - expected) / (2.0 ** shift);
        if (duty_share() - expected > 1e-3 || expected - duty_share() > 1e-3) ok = 1'b0;
      end
      check(ok, $sformatf("tracker follows y += (x - y) >> %0d", shift));
    end

    // fast mode ends at the end of the K-th window with both values
    use_default();
    walk          = 1'b0;
    preset_cycles = 8'd0;
    window_length = 8'd4;
    fast_windows  = 4'd3;
    lambda        = 2'd1;
    restart();
    run_until(STATE_FAST, ALL_DOWN, ALL_DOWN, 10, cycles);
    repeat (11) step(DITHER_A, DITHER_B);
    check(!frz && state == STATE_FAST, "still fast one cycle before the third window ends");
    step(DITHER_A, DITHER_B);
    check(frz && pump_en && !lock && state == STATE_FINE, "frz after three windows with both values");

    // a one-sided window restarts the count
    restart();
    run_until(STATE_FAST, ALL_DOWN, ALL_DOWN, 10, cycles);
    window(DITHER_A, DITHER_B);
    window(DITHER_A, DITHER_B);
    window(ALL_DOWN, ALL_DOWN);
    window(DITHER_A, DITHER_B);
    window(DITHER_A, DITHER_B);
    check(!frz && quiet(), "no frz and no refresh while the count restarts");
    window(DITHER_A, DITHER_B);
    check(frz && state == STATE_FINE, "frz after three windows in a row following a one-sided one");

    // mixed windows with y below the duty window keep fast mode, until y enters it
    fast_windows = 4'd2;
    restart();
    run_until(STATE_FAST, ALL_DOWN, ALL_DOWN, 10, cycles);
    repeat (3) window_with_ups(0);
    ok = 1'b1;
    repeat (6) begin
      window_with_ups(1);
      ok &= !frz;
    end
    check(ok && duty_share() < 0.125, $sformatf("no frz with both values but y = %f below 1/8", duty_share()));
    window_with_ups(16);
    check(frz && duty_share() >= 0.125, $sformatf("frz once y = %f enters the window", duty_share()));

    // and above it
    restart();
    run_until(STATE_FAST, ALL_DOWN, ALL_DOWN, 10, cycles);
    repeat (3) window_with_ups(32);
    ok = 1'b1;
    repeat (6) begin
      window_with_ups(31);
      ok &= !frz && quiet();
    end
    check(ok && duty_share() > 0.875, $sformatf("no frz with both values but y = %f above 7/8", duty_share()));
    window_with_ups(16);
    check(frz && duty_share() <= 0.875, $sformatf("frz once y = %f falls into the window", duty_share()));

    // shortest settings on a clean dither: FAST entry to lock
    use_shortest();
    restart();
    run_until(STATE_FAST, DITHER_A, DITHER_B, 10, cycles);
    run_until(STATE_LOCK, DITHER_A, DITHER_B, 100, cycles);
    $display("shortest settings: %0d logic cycles from FAST entry to lock", cycles);
    check(cycles == 3 * SHORT_WINDOW_LENGTH, $sformatf("lock %0d cycles after FAST entry", cycles));
    check(lock && frz && pump_en, "lock with frz and pump on");

    // default settings without the walk on a clean dither
    use_default();
    walk = 1'b0;
    restart();
    run_until(STATE_FAST, DITHER_A, DITHER_B, 100, cycles);
    check(cycles == DEFAULT_PRESET_CYCLES + 1, $sformatf("default preset, FAST after %0d cycles", cycles));
    run_until(STATE_FINE, DITHER_A, DITHER_B, 1000, cycles);
    check(cycles == DEFAULT_FAST_WINDOWS * DEFAULT_WINDOW_LENGTH, $sformatf("default fast mode %0d cycles", cycles));
    run_until(STATE_LOCK, DITHER_A, DITHER_B, 1000, cycles);
    check(cycles == DEFAULT_WINDOW_LENGTH, $sformatf("default lock %0d cycles after frz", cycles));

    // and with the walk, which a tie in its first vote ends at once
    use_default();
    restart();
    run_until(STATE_WALK, DITHER_A, DITHER_B, 100, cycles);
    run_until(STATE_FAST, DITHER_A, DITHER_B, 100, cycles);
    check(cycles == DEFAULT_VOTE_CYCLES && band == DEFAULT_BAND_PRESET,
          $sformatf("walk ends on a tie after one vote of %0d cycles", cycles));

    // Walk from band 0 up a line that turns slow at band 4: four steps, stop at the flip.
    use_default();
    preset_cycles = 8'd2;
    band_preset   = 3'd0;
    vote_cycles   = 6'd4;
    settle_cycles = 6'd3;
    window_length = 8'd4;
    fast_windows  = 4'd2;
    lambda        = 2'd1;
    rail_count    = 4'd1;
    restart();
    walk_on_line(4, walk_cycles);
    check(band == 3'd4 && state == STATE_FAST && pump_en && !preset,
          $sformatf("walk up from band 0 stops at band %0d where the majority flips", band));
    check(walk_cycles == 4 * (4 + 3) + 4, $sformatf("walk up took %0d cycles", walk_cycles));

    // from band 7 down a line that is fast below band 5: stops at band 4, the first fast one
    band_preset = 3'd7;
    restart();
    walk_on_line(5, walk_cycles);
    check(band == 3'd4 && state == STATE_FAST, $sformatf("walk down from band 7 stops at band %0d", band));
    check(walk_cycles == 3 * (4 + 3) + 4, $sformatf("walk down took %0d cycles", walk_cycles));

    // band 0 on a line slow in every band: the walk stays there and the rail count stops it
    band_preset = 3'd0;
    restart();
    walk_on_line(0, walk_cycles);
    check(band == 3'd0 && state == STATE_FAST && walk_cycles == 4, "walk that would pass band 0 stays there");
    cycles = 0;
    ever_locked = 1'b0;
    while (state === STATE_FAST && cycles < 100) begin
      step(ALL_UP, ALL_UP);
      ever_locked |= lock | frz;
      cycles++;
    end
    check(state == STATE_ERROR && error && !pump_en && !preset && !ever_locked && band == 3'd0,
          "rail at band 0: error, pump off, no lock");
    check(cycles == 32, $sformatf("band 0 rail error after %0d one-sided cycles", cycles));
    ok = 1'b1;
    repeat (20) begin
      step(DITHER_A, DITHER_B);
      ok &= state == STATE_ERROR && error && !pump_en && !lock && !frz && quiet();
    end
    check(ok, "the sequence stays stopped when the decisions dither again");
    read_register(ADDRESS_STATUS, data);
    check(data[5] && data[2:0] == STATE_ERROR && !data[4], "STATUS shows the error");

    // band 7 on a line fast in every band
    band_preset = 3'd7;
    restart();
    walk_on_line(8, walk_cycles);
    check(band == 3'd7 && state == STATE_FAST && walk_cycles == 4, "walk that would pass band 7 stays there");
    cycles = 0;
    ever_locked = 1'b0;
    while (state === STATE_FAST && cycles < 100) begin
      step(ALL_DOWN, ALL_DOWN);
      ever_locked |= lock | frz;
      cycles++;
    end
    check(state == STATE_ERROR && error && !pump_en && !ever_locked && band == 3'd7 && cycles == 32,
          $sformatf("rail at band 7: error after %0d cycles, pump off, no lock", cycles));

    // A cycle with both values, or the other sign, restarts the count of one-sided words.
    // Windows of 64 keep y inside the duty window here, so only the words count.
    band_preset   = 3'd0;
    window_length = 8'd64;
    restart();
    walk_on_line(0, walk_cycles);
    repeat (31) step(ALL_UP, ALL_UP);
    step(DITHER_A, ALL_UP);
    repeat (31) step(ALL_UP, ALL_UP);
    repeat (31) step(ALL_DOWN, ALL_DOWN);
    check(state == STATE_FAST && !error && band == 3'd0,
          "rail count restarted by a mixed cycle and by a change of sign");
    step(ALL_DOWN, ALL_DOWN);
    check(state == STATE_FAST && !error && band == 3'd1 && pump_en,
          $sformatf("32nd down cycle in a row at band 0: rail step to band %0d", band));
    window_length = 8'd4;

    // Rail in a middle band, asking up: one band lighter after 32 cycles, fast mode goes on
    // from vtune where it is.
    fast_in_band(3'd3);
    until_band_moves(ALL_UP, ALL_UP, 100, cycles);
    check(cycles == 32 && band == 3'd2 && state == STATE_FAST && pump_en && !preset && !error && !frz,
          $sformatf("rail asking up in band 3: band %0d after %0d cycles, fast mode goes on", band, cycles));
    check(dut.duty == 19'd4096 && dut.rail_run == 9'd0 && dut.mixed_streak == 4'd0 && dut.cycle_count == 8'd0,
          $sformatf("at the rail step y is the duty centre (%0d), rail run, streak and window cleared", dut.duty));
    check(dut.rail_lighter && !dut.rail_heavier && !dut.recentred_lighter && !dut.recentred_heavier,
          "rail step flag lighter set, re-centring flags untouched");
    window(DITHER_A, DITHER_B);
    check(state == STATE_FAST, "one window after the rail step: still fast");
    window(DITHER_A, DITHER_B);
    check(frz && band == 3'd2 && state == STATE_FINE, "frz in band 2, K windows after the rail step");

    // and asking down: one band heavier
    fast_in_band(3'd3);
    until_band_moves(ALL_DOWN, ALL_DOWN, 100, cycles);
    check(cycles == 32 && band == 3'd4 && state == STATE_FAST && pump_en && !error
          && dut.rail_heavier && !dut.rail_lighter && dut.duty == 19'd4096,
          $sformatf("rail asking down in band 3: band %0d after %0d cycles", band, cycles));

    // Re-centring never undoes a rail step: y above the centre window after a heavier rail step
    // keeps band 4.
    window_with_ups(26);
    window_with_ups(26);
    check(frz && band == 3'd4 && duty_share() > 0.7,
          $sformatf("y = %f high after a heavier rail step: frz in band 4, no step back", duty_share()));

    fast_in_band(3'd3);
    until_band_moves(ALL_UP, ALL_UP, 100, cycles);
    window_with_ups(6);
    window_with_ups(6);
    check(frz && band == 3'd2 && duty_share() < 0.3,
          $sformatf("y = %f low after a lighter rail step: frz in band 2, no step back", duty_share()));

    // Near the rail: a mixed word in every window breaks every run of one-sided words, but y
    // above the duty window (7/8) asks up. The run starts with the first cycle that sees y above
    // it, after the third window (cycle 13), so the step comes at cycle 44. K = 15 keeps
    // re-centring out of the way.
    fast_windows = 4'd15;
    fast_in_band(3'd5);
    windows_with_ups_until_moved(31, 200, cycles);
    check(cycles == 44 && band == 3'd4 && state == STATE_FAST && !error && !frz,
          $sformatf("near the top rail with mixed words: band %0d after %0d cycles", band, cycles));
    check(dut.rail_lighter && dut.duty == 19'd4096, "near-rail step: lighter flag, y at the centre");

    fast_in_band(3'd5);
    repeat (10) window_with_ups(31);
    repeat (3) step(ALL_UP, ALL_UP);
    check(band == 3'd5 && state == STATE_FAST, "no near-rail step in the first 43 cycles");
    step(ALL_UP, 4'b1000);
    check(band == 3'd4 && state == STATE_FAST, "near-rail step at the 44th cycle, a mixed one");

    // and below it (1/8), asking down
    fast_in_band(3'd2);
    windows_with_ups_until_moved(1, 200, cycles);
    check(cycles == 44 && band == 3'd3 && state == STATE_FAST && !error && dut.rail_heavier,
          $sformatf("near the bottom rail with mixed words: band %0d after %0d cycles", band, cycles));

    // the same words with a duty window reaching 255/256 keep y inside: no rail, no error
    duty_delta = 8'd127;
    hold       = HOLD_FAST;
    fast_in_band(3'd5);
    ok = 1'b1;
    repeat (50) begin
      window_with_ups(31);
      ok &= band == 3'd5 && !error && state == STATE_FAST;
    end
    check(ok && duty_share() > 0.95, $sformatf("y = %f inside a wider duty window: no rail", duty_share()));
    duty_delta   = DEFAULT_DUTY_DELTA;
    hold         = HOLD_NONE;
    fast_windows = 4'd2;

    // A rail that reverses a rail step finds a gap between the bands: error, pump off.
    fast_in_band(3'd3);
    until_band_moves(ALL_UP, ALL_UP, 100, cycles);
    cycles = 0;
    ever_locked = 1'b0;
    while (state === STATE_FAST && cycles < 100) begin
      step(ALL_DOWN, ALL_DOWN);
      ever_locked |= lock | frz;
      cycles++;
    end
    check(state == STATE_ERROR && error && !pump_en && band == 3'd2 && cycles == 32 && !ever_locked,
          $sformatf("rail down after a rail up step: error in band %0d after %0d cycles", band, cycles));

    fast_in_band(3'd3);
    until_band_moves(ALL_DOWN, ALL_DOWN, 100, cycles);
    until_band_moves(ALL_UP, ALL_UP, 100, cycles);
    check(state == STATE_ERROR && error && !pump_en && band == 3'd4,
          $sformatf("rail up after a rail down step: error in band %0d", band));

    // A rail that reverses a re-centring step returns to the band before it, and re-centring
    // stays off from then on.
    fast_in_band(3'd3);
    window_with_ups(6);
    window_with_ups(6);
    check(band == 3'd4 && dut.recentred_heavier && state == STATE_FAST, "re-centring heavier, band 3 to 4");
    until_band_moves(ALL_UP, ALL_UP, 100, cycles);
    check(cycles == 32 && band == 3'd3 && state == STATE_FAST && !error && dut.recentring_blocked,
          $sformatf("rail up after re-centring heavier: back to band %0d after %0d cycles, no error", band, cycles));
    window_with_ups(6);
    window_with_ups(6);
    check(frz && band == 3'd3 && duty_share() < 0.3,
          $sformatf("y = %f low after the return: no further re-centring, frz in band 3", duty_share()));

    fast_in_band(3'd3);
    window_with_ups(26);
    window_with_ups(26);
    check(band == 3'd2 && dut.recentred_lighter, "re-centring lighter, band 3 to 2");
    until_band_moves(ALL_DOWN, ALL_DOWN, 100, cycles);
    check(cycles == 32 && band == 3'd3 && state == STATE_FAST && !error,
          $sformatf("rail down after re-centring lighter: back to band %0d, no error", band));
    until_band_moves(ALL_UP, ALL_UP, 100, cycles);
    check(state == STATE_ERROR && error && !pump_en && band == 3'd3,
          "a rail up after that return reverses its step: error");

    // with fast mode held or the walk off a rail raises the error bit, in any band
    hold = HOLD_FAST;
    fast_in_band(3'd3);
    until_band_moves(ALL_UP, ALL_UP, 100, cycles);
    check(state == STATE_ERROR && error && !pump_en && band == 3'd3 && cycles == 32,
          $sformatf("fast mode held: rail error in band %0d after %0d cycles", band, cycles));
    hold = HOLD_NONE;

    band_preset = 3'd3;
    walk        = 1'b0;
    restart();
    run_until(STATE_FAST, ALL_UP, ALL_UP, 10, cycles);
    until_band_moves(ALL_DOWN, ALL_DOWN, 100, cycles);
    check(state == STATE_ERROR && error && !pump_en && band == 3'd3 && cycles == 32,
          $sformatf("walk off: rail error in band %0d after %0d cycles", band, cycles));

    hold = HOLD_FAST;
    restart();
    run_until(STATE_FAST, DITHER_A, DITHER_B, 10, cycles);
    ok = 1'b1;
    repeat (200) begin
      step(DITHER_A, DITHER_B);
      ok &= state == STATE_FAST && !error && band == 3'd3;
    end
    check(ok, "no rail on a dither in band 3");
    hold = HOLD_NONE;
    walk = 1'b1;

    // A rail and the end of fast mode in the same cycle, W = 40 and K = 1: 8 up cycles, then
    // 32 down cycles end a mixed window with y at 0.35, inside both windows. The rail wins.
    // The centre window is widened to 0.30 to 0.55, because the reset window starts above 0.35.
    window_length = 8'd40;
    fast_windows  = 4'd1;
    centre_low    = 8'd77;
    centre_high   = 8'd141;
    fast_in_band(3'd3);
    repeat (8) step(ALL_UP, ALL_UP);
    repeat (31) step(ALL_DOWN, ALL_DOWN);
    check(state == STATE_FAST && band == 3'd3, "still fast one cycle before the window ends");
    step(ALL_DOWN, ALL_DOWN);
    check(state == STATE_FAST && band == 3'd4 && !frz && dut.rail_heavier && !dut.recentred_heavier
          && dut.mixed_streak == 4'd0 && dut.duty == 19'd40960,
          "rail and end of fast mode in one cycle: rail step, no frz");

    fast_in_band(3'd3);
    repeat (9) step(ALL_UP, ALL_UP);
    repeat (31) step(ALL_DOWN, ALL_DOWN);
    check(frz && band == 3'd3 && state == STATE_FINE, "one down cycle fewer: frz in band 3");
    window_length = 8'd4;
    fast_windows  = 4'd2;
    centre_low    = DEFAULT_CENTRE_LOW;
    centre_high   = DEFAULT_CENTRE_HIGH;

    // The widest rail count, 15 x 32 = 480 cycles, fits the run counter.
    rail_count = 4'hf;
    fast_in_band(3'd3);
    until_band_moves(ALL_UP, ALL_UP, 1000, cycles);
    check(cycles == 480 && band == 3'd2 && !error, $sformatf("rail count 15: step after %0d cycles", cycles));
    rail_count = 4'd1;

    // A rail in the fast-mode rerun after a loss of lock starts over from PRESET and the walk,
    // from the band in BAND, with the flags cleared.
    fast_in_band(3'd4);
    until_band_moves(ALL_UP, ALL_UP, 100, cycles);
    run_until(STATE_LOCK, DITHER_A, DITHER_B, 100, cycles);
    check(lock && band == 3'd3 && dut.rail_lighter, "lock in band 3 after a rail step from band 4");
    lol_hit = 1'b1;
    repeat (2) step(DITHER_A, DITHER_B);
    lol_hit = 1'b0;
    check(state == STATE_FAST && band == 3'd3 && dut.rerun, "loss of lock: fast mode rerun in band 3");
    cycles = 0;
    while (state === STATE_FAST && cycles < 100) begin
      step(ALL_UP, ALL_UP);
      cycles++;
    end
    check(cycles == 32 && state == STATE_PRESET && !pump_en && !error && !lock,
          $sformatf("rail in the rerun after %0d cycles: PRESET again", cycles));
    step(DITHER_A, DITHER_B);
    check(band == 3'd4 && preset && !dut.rail_lighter && !dut.rail_heavier && !dut.rerun,
          $sformatf("band %0d from BAND, flags cleared", band));
    run_until(STATE_LOCK, DITHER_A, DITHER_B, 200, cycles);
    check(lock && band == 3'd4, "lock again after the restart");
    band_preset = 3'd3;

    // Re-centring: y above the centre window moves the band one step lighter, and fast mode
    // runs again there until y is inside.
    walk = 1'b1;
    restart();
    run_until(STATE_FAST, DITHER_A, DITHER_B, 20, cycles);
    window_with_ups(26);
    check(band == 3'd3 && state == STATE_FAST, "no re-centring before K windows");
    window_with_ups(26);
    check(band == 3'd2 && state == STATE_FAST && !frz && duty_share() > 0.7,
          $sformatf("y = %f high: band 3 to 2, fast mode again", duty_share()));
    window_with_ups(10);
    window_with_ups(10);
    check(frz && band == 3'd2 && state == STATE_FINE, $sformatf("frz in band 2 at y = %f", duty_share()));

    // y below it: one step heavier
    restart();
    run_until(STATE_FAST, DITHER_A, DITHER_B, 20, cycles);
    window_with_ups(6);
    window_with_ups(6);
    check(band == 3'd4 && state == STATE_FAST && !frz && duty_share() < 0.3,
          $sformatf("y = %f low: band 3 to 4, fast mode again", duty_share()));
    window_with_ups(16);
    window_with_ups(16);
    check(frz && band == 3'd4, "frz in band 4");

    // no swing back after a step the other way
    restart();
    run_until(STATE_FAST, DITHER_A, DITHER_B, 20, cycles);
    window_with_ups(26);
    window_with_ups(26);
    window_with_ups(2);
    window_with_ups(2);
    check(frz && band == 3'd2 && duty_share() < 0.3,
          $sformatf("y = %f low after a lighter step: frz in band 2, no step back", duty_share()));

    // never past band 0
    band_preset = 3'd0;
    restart();
    run_until(STATE_FAST, DITHER_A, DITHER_B, 20, cycles);
    window_with_ups(26);
    window_with_ups(26);
    check(frz && band == 3'd0 && duty_share() > 0.7, "y high in band 0: frz there");

    // never past band 7
    band_preset = 3'd7;
    restart();
    run_until(STATE_FAST, DITHER_A, DITHER_B, 20, cycles);
    window_with_ups(6);
    window_with_ups(6);
    check(frz && band == 3'd7 && duty_share() < 0.3, "y low in band 7: frz there");

    // walk off: no re-centring
    band_preset = 3'd3;
    walk        = 1'b0;
    restart();
    run_until(STATE_FAST, DITHER_A, DITHER_B, 20, cycles);
    window_with_ups(26);
    window_with_ups(26);
    check(frz && band == 3'd3, "walk off: y high keeps the band");

    // One-sided word pairs after frz, product rule: a grant on the first, then two held.
    use_shortest();
    restart();
    run_until(STATE_FINE, DITHER_A, DITHER_B, 100, cycles);
    pulses = 0;
    ok = 1'b1;
    for (int i = 1; i <= 12; i++) begin
      step(ALL_UP, ALL_UP);
      ok &= !refresh_dn && refresh_up == (i % 3 == 1);
      pulses += refresh_up;
    end
    check(ok && pulses == 4, $sformatf("refresh_up once a pair, then two pairs held, %0d pulses", pulses));

    ok = 1'b1;
    pulses = 0;
    for (int i = 1; i <= 12; i++) begin
      step(ALL_DOWN, ALL_DOWN);
      ok &= !refresh_up && refresh_dn == (i % 3 == 1);
      pulses += refresh_dn;
    end
    check(ok && pulses == 4, $sformatf("refresh_dn on all-down pairs, %0d pulses", pulses));

    // a pair with one decision of the other value earns nothing
    ok = 1'b1;
    repeat (6) begin
      step(4'b1000, ALL_UP);
      ok &= quiet();
    end
    check(ok, "no refresh on pairs that are not one-sided");

    // three pairs a grant and one held
    refresh_words = 2'd3;
    refresh_hold  = 2'd1;
    write_register(ADDRESS_WINDOWS, windows_word());
    step(DITHER_A, DITHER_B);
    ok = 1'b1;
    pulses = 0;
    for (int i = 1; i <= 12; i++) begin
      step(ALL_UP, ALL_UP);
      ok &= !refresh_dn && refresh_up == (i % 4 == 3);
      pulses += refresh_up;
    end
    check(ok && pulses == 3, $sformatf("three words a grant and one held, %0d pulses", pulses));

    // a mixed pair clears the count, and the other sign starts it again at 1
    step(DITHER_A, DITHER_B);
    step(ALL_UP, ALL_UP);
    step(ALL_UP, ALL_UP);
    step(DITHER_A, ALL_UP);
    step(ALL_UP, ALL_UP);
    step(ALL_UP, ALL_UP);
    check(quiet(), "no refresh after a mixed pair broke the run");
    step(ALL_UP, ALL_UP);
    check(refresh_up && !refresh_dn, "refresh_up after three up pairs in a row");
    step(DITHER_A, DITHER_B);
    step(ALL_UP, ALL_UP);
    step(ALL_UP, ALL_UP);
    step(ALL_DOWN, ALL_DOWN);
    step(ALL_DOWN, ALL_DOWN);
    check(quiet(), "no refresh when the side changes");
    step(ALL_DOWN, ALL_DOWN);
    check(refresh_dn && !refresh_up, "refresh_dn after three down pairs");
    step(ALL_DOWN, ALL_DOWN);
    check(quiet(), "refresh pulse one cycle wide");

    // zero words and zero hold act as one
    refresh_words = 2'd0;
    refresh_hold  = 2'd0;
    write_register(ADDRESS_WINDOWS, windows_word());
    repeat (2) step(DITHER_A, DITHER_B);
    ok = 1'b1;
    for (int i = 1; i <= 8; i++) begin
      step(ALL_UP, ALL_UP);
      ok &= refresh_up == (i % 2 == 1);
    end
    check(ok, "REFRESH_WORDS and REFRESH_HOLD of 0 act as 1");

    // the field holds at most 3 words
    write_register(ADDRESS_WINDOWS, 32'hffff_ffff);
    read_register(ADDRESS_WINDOWS, data);
    check(data[25:24] == 2'd3 && data == 32'hffff_ffff, "REFRESH_WORDS reads 3 at most");

    // Lock when early_a changes sign and early_b stays down. The one-sided windows before it
    // keep FINE.
    use_shortest();
    restart();
    run_until(STATE_FINE, DITHER_A, DITHER_B, 100, cycles);
    window(ALL_DOWN, ALL_DOWN);
    check(!lock && state == STATE_FINE, "no lock on one-sided window");
    step(ALL_DOWN, ALL_DOWN);
    step(4'b0011, ALL_DOWN);
    check(lock && frz && state == STATE_LOCK, "lock when early_a changes sign");

    // and across words
    restart();
    run_until(STATE_FINE, DITHER_A, DITHER_B, 100, cycles);
    window(ALL_DOWN, ALL_DOWN);
    step(ALL_DOWN, ALL_DOWN);
    step(ALL_UP, ALL_DOWN);
    check(lock && state == STATE_LOCK, "lock when early_a changes sign between words");

    // Parked at early_b's edge: early_a stays up while early_b toggles.
    restart();
    run_until(STATE_FINE, DITHER_A, DITHER_B, 100, cycles);
    step(ALL_UP, ALL_UP);
    check(!lock && refresh_up, "early_a and early_b both up: refresh, no lock");
    step(ALL_UP, ALL_UP);
    window(ALL_UP, 4'b0101);
    check(lock && state == STATE_LOCK, "lock with early_a constant and early_b toggling");

    // C6: from frz on, y is held and the walk, re-centring and rail detection are off
    use_shortest();
    walk        = 1'b1;
    band_preset = 3'd0;
    rail_count  = 4'd1;
    restart();
    run_until(STATE_FINE, DITHER_A, DITHER_B, 100, cycles);
    check(band == 3'd0, "frz in band 0 with the walk on");
    held_duty = dut.duty;
    ok = 1'b1;
    repeat (100) begin
      step(ALL_UP, ALL_UP);
      ok &= dut.duty == held_duty && band == 3'd0 && !error && pump_en && frz;
    end
    repeat (20) begin
      step(DITHER_A, ALL_UP);
      ok &= dut.duty == held_duty && band == 3'd0 && !error && frz;
    end
    check(ok && state == STATE_LOCK, "after frz: y held, band kept, no rail error in band 0");

    // C6: the refresh count and the hold clear when frz falls
    refresh_words = 2'd3;
    write_register(ADDRESS_WINDOWS, windows_word());
    step(DITHER_A, DITHER_B);
    step(ALL_UP, ALL_UP);
    lol_hit = 1'b1;
    step(ALL_UP, ALL_UP);
    check(lock && quiet(), "one trip keeps lock");
    step(ALL_UP, ALL_UP);
    lol_hit = 1'b0;
    check(!lock && !frz && state == STATE_FAST && quiet() && band == 3'd0,
          "two trips in a row: lock and frz cleared, no refresh at the third word, same band");
    run_until(STATE_FINE, DITHER_A, DITHER_B, 100, cycles);
    step(ALL_UP, ALL_UP);
    step(ALL_UP, ALL_UP);
    check(quiet(), "count cleared by the loss of lock: two words earn nothing");
    step(ALL_UP, ALL_UP);
    check(refresh_up, "third word after frz earns the refresh");

    refresh_words = 2'd1;
    refresh_hold  = 2'd3;
    write_register(ADDRESS_WINDOWS, windows_word());
    run_until(STATE_LOCK, DITHER_A, DITHER_B, 100, cycles);
    step(ALL_UP, ALL_UP);
    check(refresh_up, "grant in lock, hold of 3 follows");
    lol_hit = 1'b1;
    repeat (2) step(DITHER_A, DITHER_B);
    lol_hit = 1'b0;
    check(state == STATE_FAST, "loss of lock inside the hold");
    run_until(STATE_FINE, DITHER_A, DITHER_B, 100, cycles);
    step(ALL_UP, ALL_UP);
    check(refresh_up, "hold cleared by the change of frz: the first word after frz is granted");

    // C7: loss of lock, the tracker re-run in the same band, the count and the sticky flag
    use_shortest();
    band_preset = 3'd5;
    restart();
    run_until(STATE_LOCK, DITHER_A, DITHER_B, 100, cycles);
    read_register(ADDRESS_LOL_COUNT, data);
    check(data == 32'd0, "no trip counted before lock");
    lol_hit = 1'b1;
    step(DITHER_A, DITHER_B);
    lol_hit = 1'b0;
    step(DITHER_A, DITHER_B);
    check(lock && state == STATE_LOCK, "a single trip keeps lock");
    read_register(ADDRESS_STATUS, data);
    check(!data[6] && data[4], "no loss of lock flagged for a single trip");
    lol_hit = 1'b1;
    step(DITHER_A, DITHER_B);
    check(lock, "first of two trips");
    step(DITHER_A, DITHER_B);
    lol_hit = 1'b0;
    check(!lock && !frz && pump_en && state == STATE_FAST && band == 3'd5, "second trip: fast mode in band 5");
    read_register(ADDRESS_STATUS, data);
    check(data[6] && !data[4] && data[10:8] == 3'd5, $sformatf("loss of lock sticky in STATUS %h", data));
    read_register(ADDRESS_LOL_COUNT, data);
    check(data == 32'd3, $sformatf("LOL_COUNT %0d after three trips in lock", data));
    lol_hit = 1'b1;
    run_until(STATE_FINE, DITHER_A, DITHER_B, 100, cycles);
    check(cycles + 2 == SHORT_FAST_WINDOWS * SHORT_WINDOW_LENGTH && frz,
          $sformatf("tracker re-run: frz %0d cycles after the loss of lock", cycles + 2));
    lol_hit = 1'b0;
    run_until(STATE_LOCK, DITHER_A, DITHER_B, 100, cycles);
    check(lock && band == 3'd5, "lock again in the same band");
    read_register(ADDRESS_LOL_COUNT, data);
    check(data == 32'd3, "trips outside lock are not counted");

    // sticky flag: a write of 0 keeps it, a write of 1 clears it
    write_register(ADDRESS_STATUS, 32'h0000_ffbf);
    read_register(ADDRESS_STATUS, data);
    check(data[6] && data[2:0] == STATE_LOCK, "sticky kept by a write of 0, status bits read-only");
    write_register(ADDRESS_STATUS, 32'h0000_0040);
    read_register(ADDRESS_STATUS, data);
    check(!data[6] && data[4], "sticky cleared by a write of 1");
    write_register(ADDRESS_LOL_COUNT, 32'd0);
    read_register(ADDRESS_LOL_COUNT, data);
    check(data == 32'd0, "LOL_COUNT cleared by a write");

    // Saturation: isolated trips keep lock and are each counted.
    for (int i = 0; i < 65540; i++) begin
      lol_hit = 1'b1;
      step(DITHER_A, DITHER_B);
      lol_hit = 1'b0;
      step(DITHER_A, DITHER_B);
      if (i == 65533) count_before = dut.lol_count;
    end
    read_register(ADDRESS_LOL_COUNT, data);
    check(count_before == 16'd65534 && data == 32'h0000_ffff && lock,
          $sformatf("LOL_COUNT saturates at %0d, lock held", data));

    // mode holds: preset
    use_shortest();
    preset_cycles = 8'd2;
    hold          = HOLD_PRESET;
    restart();
    ok = 1'b1;
    repeat (20) begin
      step(DITHER_A, DITHER_B);
      ok &= preset && !pump_en && state == STATE_PRESET;
    end
    check(ok, "hold in preset");
    hold = HOLD_NONE;
    update_ctrl();
    run_until(STATE_FAST, DITHER_A, DITHER_B, 10, cycles);
    check(state == STATE_FAST && !preset && pump_en, "preset hold released");

    // fast, the hold of the 10 ps step run
    preset_cycles = 8'd0;
    hold          = HOLD_FAST;
    restart();
    ok = 1'b1;
    repeat (40) begin
      step(DITHER_A, DITHER_B);
      ok &= !frz && pump_en && quiet();
    end
    check(ok && state == STATE_FAST, "hold in fast mode on a clean dither");
    hold = HOLD_NONE;
    update_ctrl();
    run_until(STATE_LOCK, DITHER_A, DITHER_B, 20, cycles);
    check(lock && frz, "fast hold released: frz and lock");

    // fine: frz without lock, with drift tracking
    hold = HOLD_FINE;
    restart();
    run_until(STATE_FINE, DITHER_A, DITHER_B, 20, cycles);
    ok = 1'b1;
    repeat (10) begin
      step(DITHER_A, DITHER_B);
      ok &= frz && !lock && state == STATE_FINE;
    end
    step(ALL_UP, ALL_UP);
    check(ok && refresh_up && !lock, "hold in fine mode, refresh still granted");
    hold = HOLD_NONE;
    update_ctrl();
    run_until(STATE_LOCK, DITHER_A, DITHER_B, 20, cycles);
    check(lock, "fine hold released: lock");

    // enable and start
    write_register(ADDRESS_CTRL, ctrl_word(1'b0, 1'b0));
    step(ALL_UP, ALL_UP);
    check(state == STATE_IDLE && !pump_en && !preset && !frz && !lock && !error && quiet(),
          "enable 0: idle with every output off");
    repeat (5) step(ALL_UP, ALL_UP);
    check(state == STATE_IDLE, "idle holds");
    write_register(ADDRESS_CTRL, ctrl_word(1'b1, 1'b0));
    step(DITHER_A, DITHER_B);
    check(state == STATE_PRESET, "enable 1: the sequence starts from preset");
    run_until(STATE_LOCK, DITHER_A, DITHER_B, 20, cycles);
    write_register(ADDRESS_CTRL, ctrl_word(1'b1, 1'b1));
    check(state == STATE_PRESET && !lock && !frz && !pump_en, "start restarts from lock");

    // register write and read-back
    write_register(ADDRESS_DUTY_WINDOW, 32'h1234_5678);
    read_register(ADDRESS_DUTY_WINDOW, data);
    check(data == 32'h1234_5678, $sformatf("DUTY_WINDOW read back %h", data));
    write_register(ADDRESS_WINDOWS, 32'h5a5a_a5a5);
    read_register(ADDRESS_WINDOWS, data);
    check(data == 32'h5a5a_a5a5, $sformatf("WINDOWS read back %h", data));
    write_register(ADDRESS_BAND, 32'hffff_fffe);
    read_register(ADDRESS_BAND, data);
    check(data[2:0] == 3'd6 && data[31:11] == 21'd0 && data[7:3] == 5'd0, $sformatf("BAND read back %h", data));
    write_register(ADDRESS_CTRL, 32'hffff_fff5);
    read_register(ADDRESS_CTRL, data);
    check(data == 32'h00ff_0335, $sformatf("CTRL read back %h, start reads 0", data));
    write_register(ADDRESS_DUTY, 32'hffff_ffff);
    write_register(ADDRESS_ID, 32'd0);
    read_register(ADDRESS_ID, data);
    check(data == DESIGN_ID, "ID read-only");
    read_register(ADDRESS_DUTY, data);
    check(data == {13'd0, dut.duty}, "DUTY read-only");

    // reset asserts without a clock
    use_shortest();
    restart();
    run_until(STATE_LOCK, DITHER_A, DITHER_B, 20, cycles);
    @(posedge clk_logic);
    #500;
    rst_n = 1'b0;
    #1;
    check(!lock && !frz && !pump_en && !preset && quiet() && state == STATE_PRESET
          && band == DEFAULT_BAND_PRESET, "asynchronous reset from lock");
    step(ALL_DOWN, ALL_DOWN);

    check(unknown_edges == 0, $sformatf("no unknown output at any falling edge (%0d seen)", unknown_edges));

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
