// Falling-edge registers for the SARA block's dynamic design, every one a Budl
// flip-flop, six of Budl's seven (specification rows C7a-C7g) among them.  The D3L,
// In-pair D3L and Domino arrays take the two drawn on GatPoly and Metal1 alone (row
// ff-metal1-only): budl_sdfrbn_2 for every sixth register, budl_sdfrbn_1 for the
// others.  The library-exerciser array, which holds what the other arrays leave
// out, takes four more once each, at registers 12 (data), 18 (control), 24 and 30
// (result): those still carry Metal2, which makes the router's pin access on each
// instance of them slow (docs/flipflops.md, In the routed block), and one of each
// is what the block's routing and sign-off need.  budl_sedfrbn_1 is not
// among them: OpenROAD finds no access point on its SCD, which its own Metal2
// boxes in (row find-ff-pin-access).
//
// The array evaluates while clk is high and precharges while it is low, so a
// register that captures on the falling edge takes the array's result at the
// end of evaluation and launches the next word at the start of precharge,
// with the array's own clock (docs/flipflops.md).  budl.block_synth reads the
// edge from the Budl cells' *.FF lines and times the testbench to it.
//
// Each keeps the register's capture of d on every cycle: scan inputs off
// (SCE = 0), enables on (DE = 1), an unused set held off.  rst_n clears every
// register but the set-only cell's, which it presets to 1: the block's
// function does not depend on the registers' value before the first word
// (the testbench checks from the first result on), and D, Q and rst_n keep
// their roles in every register, as budl.block_dynamic expects.
module sara_dff #(parameter INDEX = 0, parameter ARRAY = "") (clk, rst_n, d, q);
  input clk, rst_n, d;
  output q;
  localparam EXERCISER = ARRAY == "exerciser";
  generate
    if (EXERCISER && INDEX == 12) begin : sdfsbn_1
      budl_sdfsbn_1 ff (.CLK(clk), .SET_B(rst_n), .D(d), .SCD(1'b0), .SCE(1'b0), .Q(q), .Q_N());
    end else if (EXERCISER && INDEX == 18) begin : sdfbbn_1
      budl_sdfbbn_1 ff (.CLK(clk), .RESET_B(rst_n), .SET_B(1'b1), .D(d), .SCD(1'b0), .SCE(1'b0), .Q(q), .Q_N());
    end else if (EXERCISER && INDEX == 24) begin : edfrbn_1
      budl_edfrbn_1 ff (.CLK(clk), .RESET_B(rst_n), .D(d), .DE(1'b1), .Q(q), .Q_N());
    end else if (EXERCISER && INDEX == 30) begin : edfrbn_2
      budl_edfrbn_2 ff (.CLK(clk), .RESET_B(rst_n), .D(d), .DE(1'b1), .Q(q), .Q_N());
    end else if (INDEX % 6 == 0) begin : sdfrbn_2
      budl_sdfrbn_2 ff (.CLK(clk), .RESET_B(rst_n), .D(d), .SCD(1'b0), .SCE(1'b0), .Q(q), .Q_N());
    end else begin : sdfrbn_1
      budl_sdfrbn_1 ff (.CLK(clk), .RESET_B(rst_n), .D(d), .SCD(1'b0), .SCE(1'b0), .Q(q), .Q_N());
    end
  endgenerate
endmodule
