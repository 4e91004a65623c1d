`timescale 1ps / 1ps
`default_nettype none

// dll_ctrl with its shortest windows and a pinned preset band, packed into one input and one output vector for d_cosim
module dll_ctrl_cosim (
  input  logic [13:0] digital_in,   // band_preset[2:0], clk_logic, rst_n, pd_a[3:0], pd_b[3:0], lol_hit
  output logic [12:0] digital_out   // band[2:0], preset, pump_en, frz, refresh_up, refresh_dn, lock, error, state[2:0]
);

  import dll_ctrl_settings::*;

  logic [2:0] band;
  logic       preset;
  logic       pump_en;
  logic       frz;
  logic       refresh_up;
  logic       refresh_dn;
  logic       lock;
  logic       error;
  logic [2:0] state;

  dll_ctrl controller (
    .clk_logic       (digital_in[10]),
    .rst_n           (digital_in[9]),
    .pd_a            (digital_in[8:5]),
    .pd_b            (digital_in[4:1]),
    .lol_hit         (digital_in[0]),
    .window_length   (SHORT_WINDOW_LENGTH),
    .fast_windows    (SHORT_FAST_WINDOWS),
    .refresh_windows (SHORT_REFRESH_WINDOWS),
    .lambda          (SHORT_LAMBDA),
    .duty_threshold  (SHORT_DUTY_THRESHOLD),
    .duty_delta      (SHORT_DUTY_DELTA),
    .preset_cycles   (SHORT_PRESET_CYCLES),
    .band_preset     (digital_in[13:11]),
    .band            (band),
    .preset          (preset),
    .pump_en         (pump_en),
    .frz             (frz),
    .refresh_up      (refresh_up),
    .refresh_dn      (refresh_dn),
    .lock            (lock),
    .error           (error),
    .state           (state),
    .duty            ()
  );

  assign digital_out = {band, preset, pump_en, frz, refresh_up, refresh_dn, lock, error, state};

endmodule

`default_nettype wire
