`timescale 1ps / 1ps
`default_nettype none

// dll_ctrl at its shortest windows with a pinned band and a fast-mode hold pin, packed into
// one input and one output vector for d_cosim
module dll_ctrl_cosim (
  input  logic [14:0] digital_in,   // hold_fast, band_preset[2:0], clk_logic, rst_n, pd_a[3:0], pd_b[3:0], lol_hit
  output logic [12:0] digital_out   // band[2:0], preset, pump_en, frz, refresh_up, refresh_dn, lock, error, state[2:0]
);

  import dll_ctrl_settings::*;

  logic       hold_fast;
  logic [2:0] band_preset;
  logic       clk_logic;
  logic       rst_n;

  assign hold_fast   = digital_in[14];
  assign band_preset = digital_in[13:11];
  assign clk_logic   = digital_in[10];
  assign rst_n       = digital_in[9];

  // Bus writes after reset: the band pins into BAND, then CTRL every cycle with the hold pin.
  // The controller starts disabled, so it loads the pinned band before its first preset.
  logic [1:0]  reset_sync;
  logic        writing_band;
  logic [2:0]  bus_address;
  logic [31:0] bus_write_data;
  logic        bus_write;

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) writing_band <= 1'b1;
    else        writing_band <= !reset_sync[1];
  end

  assign bus_write      = reset_sync[1];
  assign bus_address    = writing_band ? ADDRESS_BAND : ADDRESS_CTRL;
  assign bus_write_data = writing_band ? {29'd0, band_preset}
                                       : {8'd0, SHORT_PRESET_CYCLES, 6'd0, SHORT_LAMBDA, 2'd0,
                                          hold_fast ? HOLD_FAST : HOLD_NONE, 3'b000, 1'b1};

  logic [2:0] band;
  logic       preset;
  logic       pump_en;
  logic       frz;
  logic       refresh_up;
  logic       refresh_dn;
  logic       lock;
  logic       error;
  logic [2:0] state;

  // The walk and re-centring stay off, because the line stand-in of the settling run follows
  // one band only. Rail detection keeps its product count, which stands for a physical slew, and
  // with the walk off a rail in any band stops the loop with the error bit.
  // The refresh rule keeps its product values, so ripple is measured with the product's rule.
  dll_ctrl #(
    .ENABLE        (1'b0),
    .WALK          (1'b0),
    .LAMBDA        (SHORT_LAMBDA),
    .PRESET_CYCLES (SHORT_PRESET_CYCLES),
    .WINDOW_LENGTH (SHORT_WINDOW_LENGTH),
    .FAST_WINDOWS  (SHORT_FAST_WINDOWS),
    .SETTLE_CYCLES (SHORT_SETTLE_CYCLES),
    .VOTE_CYCLES   (SHORT_VOTE_CYCLES)
  ) controller (
    .clk_logic      (clk_logic),
    .rst_n          (rst_n),
    .pd_a           (digital_in[8:5]),
    .pd_b           (digital_in[4:1]),
    .lol_hit        (digital_in[0]),
    .bus_address    (bus_address),
    .bus_write_data (bus_write_data),
    .bus_write      (bus_write),
    .bus_read_data  (),
    .band           (band),
    .preset         (preset),
    .pump_en        (pump_en),
    .frz            (frz),
    .refresh_up     (refresh_up),
    .refresh_dn     (refresh_dn),
    .lock           (lock),
    .error          (error),
    .state          (state)
  );

  assign digital_out = {band, preset, pump_en, frz, refresh_up, refresh_dn, lock, error, state};

endmodule

`default_nettype wire
