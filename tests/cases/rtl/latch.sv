// one latch and one flop
module dll_ctrl (input logic clk_logic, input logic enable, input logic d, output logic q, output logic r);
  always_latch if (enable) q = d;
  always_ff @(posedge clk_logic) r <= d;
endmodule
