// A netlist for block/sara.sdc's edges (tests/unit/test_sdc_edges.py): a data input, a
// dyn_clk input and a register output, each on its own path through one kit cell.
module edge_probe (clk, rst_n, probe_dyn_clk, d, q);
  input clk, rst_n, probe_dyn_clk, d;
  output q;
  wire n;
  sg13g2_and2_1 g (.A(d), .B(probe_dyn_clk), .X(n));
  sg13g2_dfrbpq_1 r (.CLK(clk), .RESET_B(rst_n), .D(n), .Q(q));
endmodule
