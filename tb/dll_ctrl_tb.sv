`timescale 1ps / 1ps

// Self-checking testbench of dll_ctrl
module dll_ctrl_tb;

  import dll_ctrl_settings::*;

  localparam logic [3:0] ALL_UP   = 4'b0000;
  localparam logic [3:0] ALL_DOWN = 4'b1111;
  localparam logic [3:0] DITHER_A = 4'b1010;
  localparam logic [3:0] DITHER_B = 4'b0101;

  // stimulus
  logic       clk_logic = 1'b0;
  logic       rst_n;
  logic [3:0] pd_a = ALL_DOWN;
  logic [3:0] pd_b = ALL_DOWN;
  logic       lol_hit = 1'b0;

  logic [7:0] window_length;
  logic [3:0] fast_windows;
  logic [3:0] refresh_windows;
  logic [1:0] lambda;
  logic [7:0] duty_threshold;
  logic [7:0] duty_delta;
  logic [7:0] preset_cycles;
  logic [2:0] band_preset;

  // response
  logic [2:0]  band;
  logic        preset;
  logic        pump_en;
  logic        frz;
  logic        refresh_up;
  logic        refresh_dn;
  logic        lock;
  logic        error;
  logic [2:0]  state;
  logic [18:0] duty;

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
    if ($isunknown({band, preset, pump_en, frz, refresh_up, refresh_dn, lock, error, state, duty}))
      unknown_edges++;

  // settings
  task automatic use_default();
    window_length   = DEFAULT_WINDOW_LENGTH;
    fast_windows    = DEFAULT_FAST_WINDOWS;
    refresh_windows = DEFAULT_REFRESH_WINDOWS;
    lambda          = DEFAULT_LAMBDA;
    duty_threshold  = DEFAULT_DUTY_THRESHOLD;
    duty_delta      = DEFAULT_DUTY_DELTA;
    preset_cycles   = DEFAULT_PRESET_CYCLES;
    band_preset     = DEFAULT_BAND_PRESET;
  endtask

  task automatic use_shortest();
    window_length   = SHORT_WINDOW_LENGTH;
    fast_windows    = SHORT_FAST_WINDOWS;
    refresh_windows = SHORT_REFRESH_WINDOWS;
    lambda          = SHORT_LAMBDA;
    duty_threshold  = SHORT_DUTY_THRESHOLD;
    duty_delta      = SHORT_DUTY_DELTA;
    preset_cycles   = SHORT_PRESET_CYCLES;
    band_preset     = SHORT_BAND_PRESET;
  endtask

  // One logic cycle: the words are applied at a falling edge, sampled at the rising edge and
  // the outputs are read at the next falling edge.
  task automatic step(input logic [3:0] a, input logic [3:0] b);
    pd_a = a;
    pd_b = b;
    @(negedge clk_logic);
  endtask

  // a whole window of one word pair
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

  // Reset with the current settings, then release at a falling edge. Two rising edges later
  // the synchronizer lets go, and the third runs the first PRESET cycle.
  task automatic restart();
    @(negedge clk_logic);
    rst_n = 1'b0;
    repeat (2) step(ALL_DOWN, ALL_DOWN);
    rst_n = 1'b1;
    repeat (2) step(ALL_DOWN, ALL_DOWN);
  endtask

  // run one word pair until state reaches target, giving the cycle count
  task automatic run_until(input logic [2:0] target, input logic [3:0] a, input logic [3:0] b,
                           input int limit, output int cycles);
    cycles = 0;
    while (state !== target && cycles < limit) begin
      step(a, b);
      cycles++;
    end
  endtask

  function automatic real duty_share();
    return real'(duty) / (2048.0 * window_length);
  endfunction

  function automatic logic quiet();
    return refresh_up === 1'b0 && refresh_dn === 1'b0;
  endfunction

  // tests
  int  cycles;
  int  pulses;
  int  ups[$];
  real expected;
  logic ok;

  initial begin
    // The fall from unknown is the negative edge that resets the flops.
    rst_n = 1'b0;
    use_default();
    band_preset = 3'd5;
    pd_a = 4'bxxxx;
    pd_b = 4'bxxxx;

    // reset values, held asynchronously before any clock edge
    #1;
    check(band == 3'd3 && !preset && !pump_en && !frz && !lock && !error && quiet()
          && state == STATE_PRESET && duty == 19'd0, "reset values before the first clock edge");

    // Preset holds for exactly PRESET_CYCLES with the pump off, even while the deserializers
    // still deliver unknown words.
    repeat (2) @(negedge clk_logic);
    rst_n = 1'b1;
    repeat (3) @(negedge clk_logic);
    check(preset && !pump_en && band == 3'd5 && state == STATE_PRESET, "preset asserted, band loaded");
    cycles = 1;
    ok = 1'b1;
    while (preset === 1'b1 && cycles < 100) begin
      ok &= !pump_en && !frz && !lock && quiet();
      @(negedge clk_logic);
      cycles++;
    end
    check(cycles - 1 == DEFAULT_PRESET_CYCLES, $sformatf("preset held %0d cycles", cycles - 1));
    check(ok, "pump off and no refresh in preset");
    check(pump_en && !frz && state == STATE_FAST, "fast mode after preset");
    pd_a = ALL_DOWN;
    pd_b = ALL_DOWN;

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
    preset_cycles = 8'd0;
    window_length = 8'd4;
    fast_windows  = 4'd15;
    lambda        = 2'd2;
    restart();
    run_until(STATE_FAST, ALL_DOWN, ALL_DOWN, 10, cycles);
    check(duty == 19'd4096, $sformatf("tracker starts at DCTH, duty %0d", duty));
    window_with_ups(32);
    check(duty == 19'd5120, $sformatf("x = 1 moves y from 1/2 to 5/8, duty %0d", duty));
    window_with_ups(0);
    check(duty == 19'd3840, $sformatf("x = 0 moves y from 5/8 to 15/32, duty %0d", duty));
    step(ALL_UP, ALL_UP);
    step(ALL_UP, ALL_UP);
    check(duty == 19'd3840, "y holds inside a window");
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

    // default settings on a clean dither
    use_default();
    restart();
    run_until(STATE_FAST, DITHER_A, DITHER_B, 100, cycles);
    check(cycles == DEFAULT_PRESET_CYCLES + 1, $sformatf("default preset, FAST after %0d cycles", cycles));
    run_until(STATE_FINE, DITHER_A, DITHER_B, 1000, cycles);
    check(cycles == DEFAULT_FAST_WINDOWS * DEFAULT_WINDOW_LENGTH, $sformatf("default fast mode %0d cycles", cycles));
    run_until(STATE_LOCK, DITHER_A, DITHER_B, 1000, cycles);
    check(cycles == DEFAULT_WINDOW_LENGTH, $sformatf("default lock %0d cycles after frz", cycles));

    // One-sided words after frz: all up asks for refresh_up every R windows, one cycle wide.
    use_shortest();
    restart();
    run_until(STATE_FINE, DITHER_A, DITHER_B, 100, cycles);
    pulses = 0;
    ok = 1'b1;
    for (int i = 1; i <= 12; i++) begin
      step(ALL_UP, ALL_UP);
      ok &= !refresh_dn && refresh_up == (i % 4 == 0);
      pulses += refresh_up;
    end
    check(ok && pulses == 3, $sformatf("refresh_up once every two windows, %0d pulses", pulses));
    check(state == STATE_FINE && !lock, "one-sided windows do not lock");

    // all down asks for refresh_dn
    ok = 1'b1;
    pulses = 0;
    for (int i = 1; i <= 8; i++) begin
      step(ALL_DOWN, ALL_DOWN);
      ok &= !refresh_up && refresh_dn == (i % 4 == 0);
      pulses += refresh_dn;
    end
    check(ok && pulses == 2, $sformatf("refresh_dn once every two windows, %0d pulses", pulses));

    // a change of direction restarts the count
    window(ALL_UP, ALL_UP);
    check(quiet(), "first window up after down");
    window(ALL_DOWN, ALL_DOWN);
    check(quiet(), "no refresh when the side changes");
    window(ALL_DOWN, ALL_DOWN);
    check(refresh_dn && !refresh_up, "refresh_dn after two windows down");
    step(ALL_DOWN, ALL_DOWN);
    check(quiet(), "refresh pulse one cycle wide");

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
    window(ALL_UP, ALL_UP);
    window(ALL_UP, ALL_UP);
    check(!lock && refresh_up, "early_a and early_b both up: refresh, no lock");
    window(ALL_UP, 4'b0101);
    check(lock && state == STATE_LOCK, "lock with early_a constant and early_b toggling");

    // in lock a window with both values restarts the refresh count
    window(ALL_UP, ALL_UP);
    window(ALL_UP, 4'b0001);
    window(ALL_UP, ALL_UP);
    check(quiet() && lock, "no refresh after a window with both values");
    window(ALL_UP, ALL_UP);
    check(refresh_up && lock, "refresh in lock after two windows up");

    // reset asserts without a clock
    @(posedge clk_logic);
    #500;
    rst_n = 1'b0;
    #1;
    check(!lock && !frz && !pump_en && !preset && quiet() && state == STATE_PRESET && band == 3'd3,
          "asynchronous reset from lock");
    step(ALL_DOWN, ALL_DOWN);

    check(unknown_edges == 0, $sformatf("no unknown output at any falling edge (%0d seen)", unknown_edges));

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
