`timescale 1ps / 1ps
`default_nettype none

// dll_ctrl at its product settings with its own 500 MHz clock, for the cocotb bench around the
// loop model. The clock runs in the simulator and the ports are packed into one vector each way,
// so that cocotb wakes once a cycle and reads and writes one value.
module dll_ctrl_cocotb (
  input  logic        rst_n,
  input  logic [8:0]  decisions,      // lol_hit, pd_b[3:0], pd_a[3:0]
  input  logic [2:0]  bus_address,
  input  logic [31:0] bus_write_data,
  input  logic        bus_write,
  output logic [31:0] bus_read_data,
  output logic        clk_logic,
  output logic [12:0] controls        // state[2:0], error, lock, refresh_dn, refresh_up, frz, pump_en, preset, band[2:0]
);

  initial clk_logic = 1'b0;
  always #1000 clk_logic = ~clk_logic;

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
    .clk_logic      (clk_logic),
    .rst_n          (rst_n),
    .pd_a           (decisions[3:0]),
    .pd_b           (decisions[7:4]),
    .lol_hit        (decisions[8]),
    .bus_address    (bus_address),
    .bus_write_data (bus_write_data),
    .bus_write      (bus_write),
    .bus_read_data  (bus_read_data),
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

  assign controls = {state, error, lock, refresh_dn, refresh_up, frz, pump_en, preset, band};

endmodule

`default_nettype wire
