// does not compile
module dll_ctrl (input logic clk_logic
endmodule
