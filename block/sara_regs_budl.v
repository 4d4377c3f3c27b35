// Falling-edge registers for the SARA block's D3L version, one of each of
// Budl's seven flip-flops (specification rows C7a-C7g) among them.  The
// gate-level checks (Yosys, OpenSTA, Icarus) use them.  Routing them does not
// run yet: `python -m budl.block --dynamic-registers block/sara_regs_budl.v
// --orfs-designs dynamic` stops at its pin-access probe, which finds no access
// point on budl_sedfrbn_1/SCD (row find-ff-pin-access), so V6 stays on the
// unmet list for the seven.  block/sara_regs_budl_metal1.v routes: every
// register one of the two flip-flops drawn on Metal1 alone.
//
// The array evaluates while clk is high and precharges while it is low, so a
// register that captures on the falling edge takes the array's result at the
// end of evaluation and launches the next word at the start of precharge,
// with the array's own clock (docs/flipflops.md).  budl.block_synth reads the
// edge from the Budl cells' *.FF lines and times the testbench to it.
//
// Registers 0, 6, 12 (data), 18 (control), 24, 30 and 36 (result) are Budl's
// seven flip-flops, so that one routed block places and signs off each of
// them; the other 31 are the kit's flip-flop on the inverted clock, which is
// what a design without a falling-edge flip-flop has to do.
//
// Each keeps the register's capture of d on every cycle: scan inputs off
// (SCE = 0), enables on (DE = 1), an unused set held off.  rst_n clears every
// register but the set-only cell's, which it presets to 1: the block's
// function does not depend on the registers' value before the first word
// (the testbench checks from the first result on), and D, Q and rst_n keep
// their roles in every register, as budl.block_dynamic expects.
module sara_dff #(parameter INDEX = 0) (clk, rst_n, d, q);
  input clk, rst_n, d;
  output q;
  generate
    if (INDEX == 0) begin : sdfrbn_1
      budl_sdfrbn_1 ff (.CLK(clk), .RESET_B(rst_n), .D(d), .SCD(1'b0), .SCE(1'b0), .Q(q), .Q_N());
    end else if (INDEX == 6) begin : sdfrbn_2
      budl_sdfrbn_2 ff (.CLK(clk), .RESET_B(rst_n), .D(d), .SCD(1'b0), .SCE(1'b0), .Q(q), .Q_N());
    end else if (INDEX == 12) begin : sdfsbn_1
      budl_sdfsbn_1 ff (.CLK(clk), .SET_B(rst_n), .D(d), .SCD(1'b0), .SCE(1'b0), .Q(q), .Q_N());
    end else if (INDEX == 18) begin : sdfbbn_1
      budl_sdfbbn_1 ff (.CLK(clk), .RESET_B(rst_n), .SET_B(1'b1), .D(d), .SCD(1'b0), .SCE(1'b0), .Q(q), .Q_N());
    end else if (INDEX == 24) begin : edfrbn_1
      budl_edfrbn_1 ff (.CLK(clk), .RESET_B(rst_n), .D(d), .DE(1'b1), .Q(q), .Q_N());
    end else if (INDEX == 30) begin : edfrbn_2
      budl_edfrbn_2 ff (.CLK(clk), .RESET_B(rst_n), .D(d), .DE(1'b1), .Q(q), .Q_N());
    end else if (INDEX == 36) begin : sedfrbn_1
      budl_sedfrbn_1 ff (.CLK(clk), .RESET_B(rst_n), .D(d), .DE(1'b1), .SCD(1'b0), .SCE(1'b0), .Q(q), .Q_N());
    end else begin : kit
      sg13g2_dfrbpq_1 ff (.CLK(~clk), .RESET_B(rst_n), .D(d), .Q(q));
    end
  endgenerate
endmodule
