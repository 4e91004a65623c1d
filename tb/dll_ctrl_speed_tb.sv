`timescale 1ps / 1ps

// Simulator speed run: dll_ctrl at its default settings for a set count of logic cycles on
// pseudo-random words that lean toward the slow side, so drift tracking runs after lock
module dll_ctrl_speed_tb;

  localparam int CYCLES = 100000;

  logic        clk_logic = 1'b0;
  logic        rst_n;
  logic [3:0]  pd_a = 4'b1010;
  logic [3:0]  pd_b = 4'b0101;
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

  dll_ctrl dut (
    .clk_logic      (clk_logic),
    .rst_n          (rst_n),
    .pd_a           (pd_a),
    .pd_b           (pd_b),
    .lol_hit        (1'b0),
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

  always #1000 clk_logic = ~clk_logic;

  // words from a 16-bit LFSR, changed on falling edges
  logic [15:0] lfsr = 16'hace1;
  int          refreshes = 0;
  int          cycles = 0;

  always @(negedge clk_logic) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    pd_a <= (lfsr[2:0] == 3'd0) ? 4'b1111 : (lfsr[2:0] < 3'd4) ? 4'b0000 : lfsr[7:4];
    pd_b <= (lfsr[2:0] == 3'd0) ? 4'b1111 : (lfsr[2:0] < 3'd4) ? 4'b0000 : lfsr[11:8];
  end

  always @(posedge clk_logic) begin
    refreshes <= refreshes + int'(refresh_up) + int'(refresh_dn);
    cycles    <= cycles + 1;
    if (cycles == CYCLES) begin
      $display("%0d logic cycles, state %0d, band %0d, lock %0d, %0d refreshes", cycles, state, band, lock, refreshes);
      $finish;
    end
  end

  initial begin
    rst_n = 1'b0;
    #3500;
    rst_n = 1'b1;
  end

endmodule
