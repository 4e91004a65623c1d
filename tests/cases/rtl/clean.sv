// a flop with reset, an inverter and a constant
module dll_ctrl (input logic clk_logic, input logic rst_n, input logic d, output logic q, output logic y, output logic one);
  always_ff @(posedge clk_logic or negedge rst_n)
    if (!rst_n) q <= 1'b0;
    else        q <= d;
  assign y = ~d;
  assign one = 1'b1;
endmodule
