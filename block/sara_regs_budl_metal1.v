// Falling-edge registers for the SARA block's dynamic design, every one a Budl flip-flop drawn
// on GatPoly and Metal1 alone (row ff-metal1-only): budl_sdfrbn_2 for every sixth register,
// budl_sdfrbn_1 for the others.  The other five Budl flip-flops still carry Metal2, which the
// block's router trips over (rows find-ff-pin-access, find-ff-block-metal2-spacing), so they
// are left out here; block/sara_regs_budl.v holds all seven.
//
// Routed with `python -m budl.block --dynamic-registers block/sara_regs_budl_metal1.v
// --orfs-designs dynamic` (docs/flipflops.md, In the routed block).  Each register captures d
// on every falling clock edge: scan input off (SCE = 0), rst_n clears it.
module sara_dff #(parameter INDEX = 0) (clk, rst_n, d, q);
  input clk, rst_n, d;
  output q;
  generate
    if (INDEX % 6 == 0) begin : sdfrbn_2
      budl_sdfrbn_2 ff (.CLK(clk), .RESET_B(rst_n), .D(d), .SCD(1'b0), .SCE(1'b0), .Q(q), .Q_N());
    end else begin : sdfrbn_1
      budl_sdfrbn_1 ff (.CLK(clk), .RESET_B(rst_n), .D(d), .SCD(1'b0), .SCE(1'b0), .Q(q), .Q_N());
    end
  endgenerate
endmodule
