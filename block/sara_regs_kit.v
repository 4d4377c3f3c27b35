// Register of the SARA block: the kit's D flip-flop with active-low reset.
// Budl's flip-flops drop in as another file defining module sara_dff.
module sara_dff (clk, rst_n, d, q);
  input clk, rst_n, d;
  output q;
  sg13g2_dfrbpq_1 ff (.CLK(clk), .RESET_B(rst_n), .D(d), .Q(q));
endmodule
