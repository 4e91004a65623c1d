// dll_ctrl stand-in with the real ports: band is a flop with no reset that holds its value,
// error floats, and every other output is 0, so reset leaves 4 bits unknown an instance
package dll_ctrl_settings;
  localparam logic [1:0] SHORT_LAMBDA        = 2'd1;
  localparam logic [7:0] SHORT_PRESET_CYCLES = 8'd0;
  localparam logic [7:0] SHORT_WINDOW_LENGTH = 8'd2;
  localparam logic [3:0] SHORT_FAST_WINDOWS  = 4'd2;
  localparam logic [5:0] SHORT_SETTLE_CYCLES = 6'd1;
  localparam logic [5:0] SHORT_VOTE_CYCLES   = 6'd1;
  localparam logic [2:0] ADDRESS_CTRL        = 3'd0;
  localparam logic [2:0] ADDRESS_BAND        = 3'd2;
  localparam logic [1:0] HOLD_NONE           = 2'd0;
  localparam logic [1:0] HOLD_FAST           = 2'd2;
endpackage

module dll_ctrl #(
  parameter logic       ENABLE = 1'b1, WALK = 1'b1,
  parameter logic [1:0] HOLD = 2'd0, LAMBDA = 2'd2, REFRESH_WORDS = 2'd1, REFRESH_HOLD = 2'd2,
  parameter logic [7:0] PRESET_CYCLES = 8'd32, DUTY_THRESHOLD = 8'd128, DUTY_DELTA = 8'd96,
  parameter logic [7:0] CENTRE_LOW = 8'd77, CENTRE_HIGH = 8'd179, WINDOW_LENGTH = 8'd48,
  parameter logic [2:0] BAND_PRESET = 3'd3,
  parameter logic [3:0] FAST_WINDOWS = 4'd4, RAIL_COUNT = 4'd8,
  parameter logic [5:0] SETTLE_CYCLES = 6'd16, VOTE_CYCLES = 6'd32
) (
  input  logic clk_logic, rst_n, lol_hit,
  input  logic [3:0] pd_a, pd_b,
  input  logic [2:0] bus_address,
  input  logic [31:0] bus_write_data,
  input  logic bus_write,
  output logic [31:0] bus_read_data,
  output logic [2:0] band,
  output logic preset, pump_en, frz, refresh_up, refresh_dn, lock, error,
  output logic [2:0] state
);
  always_ff @(posedge clk_logic) band <= band;
  assign error = 1'bz;
  assign bus_read_data = 32'd0;
  assign {preset, pump_en, frz, refresh_up, refresh_dn, lock} = 6'd0;
  assign state = 3'd0;
endmodule
