// The body of a version of the SARA block (block/sara.v): its 38 registers,
// its control logic and the array its ARRAY names, on dyn_clk (both declared
// by the module that includes it).  sara_static and sara_block include it, so
// that the static design keeps the structure it had as a module of its own:
// Yosys's mapping of it (P3) follows its netlist's names and nets, and a
// level of hierarchy more moved its area by up to 2.5 %.
  input clk, rst_n;
  input [15:0] data_in;
  input [5:0] ctrl_in;
  output [15:0] data_out;

  wire [15:0] data, result;
  wire [5:0] ctrl;
  wire [15:0] right_ci1, right_ci2;
  wire [3:0] left_ci1, left_ci2;

  genvar i;
  generate
    for (i = 0; i < 16; i = i + 1) begin : data_reg
      sara_dff #(.INDEX(i), .ARRAY(ARRAY)) r (.clk(clk), .rst_n(rst_n), .d(data_in[i]), .q(data[i]));
    end
    for (i = 0; i < 6; i = i + 1) begin : ctrl_reg
      sara_dff #(.INDEX(16 + i), .ARRAY(ARRAY)) r (.clk(clk), .rst_n(rst_n), .d(ctrl_in[i]), .q(ctrl[i]));
    end
    for (i = 0; i < 16; i = i + 1) begin : out_reg
      sara_dff #(.INDEX(22 + i), .ARRAY(ARRAY)) r (.clk(clk), .rst_n(rst_n), .d(result[i]), .q(data_out[i]));
    end
  endgenerate

  sara_control control (.ctrl(ctrl), .right_ci1(right_ci1), .right_ci2(right_ci2),
                        .left_ci1(left_ci1), .left_ci2(left_ci2));
  sara_array #(.ARRAY(ARRAY)) array (.dyn_clk(dyn_clk), .data(data), .right_ci1(right_ci1),
                                     .right_ci2(right_ci2), .left_ci1(left_ci1), .left_ci2(left_ci2),
                                     .result(result));
