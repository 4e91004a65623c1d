// a latch written as incomplete combinational logic
module dll_ctrl (input logic enable, input logic d, output logic q);
  always_comb if (enable) q = d;
endmodule
