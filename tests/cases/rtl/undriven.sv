// output r has no driver
module dll_ctrl (input logic clk_logic, input logic d, output logic q, output logic [1:0] r);
  always_ff @(posedge clk_logic) q <= d;
endmodule
