`timescale 1ps / 1ps

// Reset test: output bits of dll_ctrl left unknown by reset, at its defaults and in the wrapper
module dll_ctrl_reset_tb;

  localparam int RESET_CYCLES = 4;
  localparam int RUN_CYCLES   = 40;

  logic       clk_logic = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n;
  logic [3:0] pd_a = 4'bxxxx;
  logic [3:0] pd_b = 4'bxxxx;
  logic       lol_hit = 1'bx;

  always #1000 if (clock_on) clk_logic = ~clk_logic;

  // at the default reset values, with the bus idle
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

  dll_ctrl product (
    .clk_logic      (clk_logic),
    .rst_n          (rst_n),
    .pd_a           (pd_a),
    .pd_b           (pd_b),
    .lol_hit        (lol_hit),
    .bus_address    (3'd0),
    .bus_write_data (32'd0),
    .bus_write      (1'b0),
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

  // at the shortest windows of the co-simulation wrapper, band pins at 5
  logic [12:0] digital_out;

  dll_ctrl_cosim wrapper (
    .digital_in  ({1'b0, 3'd5, clk_logic, rst_n, pd_a, pd_b, lol_hit}),
    .digital_out (digital_out)
  );

  // unknown bits seen at any sample, per output bit
  logic [31:0] unknown_read_data = '0;
  logic [14:0] unknown_product = '0;
  logic [12:0] unknown_wrapper = '0;
  int          samples = 0;

  function automatic int unknown_bits(input logic [31:0] seen);
    int count;
    count = 0;
    for (int i = 0; i < 32; i++) if (seen[i]) count++;
    return count;
  endfunction

  task automatic sample();
    logic [14:0] outputs;
    outputs = {band, preset, pump_en, frz, refresh_up, refresh_dn, lock, error, state};
    for (int i = 0; i < 32; i++) if ($isunknown(bus_read_data[i])) unknown_read_data[i] = 1'b1;
    for (int i = 0; i < 15; i++) if ($isunknown(outputs[i])) unknown_product[i] = 1'b1;
    for (int i = 0; i < 13; i++) if ($isunknown(digital_out[i])) unknown_wrapper[i] = 1'b1;
    samples++;
  endtask

  int total;

  initial begin
    // The fall from unknown is the negative edge that resets the flops, before any clock edge.
    rst_n = 1'b0;
    #1;
    sample();

    // clocks in reset, with the deserializer words and the monitor still unknown
    clock_on = 1'b1;
    repeat (RESET_CYCLES) begin
      @(negedge clk_logic);
      sample();
    end

    // release at a falling edge; the words are known by then
    pd_a    = 4'b1010;
    pd_b    = 4'b0101;
    lol_hit = 1'b0;
    rst_n   = 1'b1;
    repeat (RUN_CYCLES) begin
      @(negedge clk_logic);
      sample();
    end

    total = unknown_bits(unknown_read_data) + unknown_bits({17'd0, unknown_product})
            + unknown_bits({19'd0, unknown_wrapper});
    $display("reset test: %0d samples, dll_ctrl %0d unknown bits, dll_ctrl_cosim %0d unknown bits",
             samples, unknown_bits(unknown_read_data) + unknown_bits({17'd0, unknown_product}),
             unknown_bits({19'd0, unknown_wrapper}));
    $display("reset_unknown_outputs = %0d", total);
    $finish(0);
  end

endmodule
