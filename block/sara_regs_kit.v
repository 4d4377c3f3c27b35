// Register of the SARA block: the kit's D flip-flop with active-low reset.
// Budl's flip-flops drop in as another file defining module sara_dff
// (block/sara_regs_budl.v); INDEX, the register's number, and ARRAY, the
// array it serves (block/sara.v), let such a file vary the cell from register
// to register, and are unused here.
module sara_dff #(parameter INDEX = 0, parameter ARRAY = "") (clk, rst_n, d, q);
  input clk, rst_n, d;
  output q;
  sg13g2_dfrbpq_1 ff (.CLK(clk), .RESET_B(rst_n), .D(d), .Q(q));
endmodule
