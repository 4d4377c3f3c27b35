// SARA: the 16-bit shift-and-rotate array of Rafati et al. (D3L barrel
// shifter, Fig. 4) with its static control logic and registers on the inputs
// and outputs.  One source, five versions chosen by a define:
//
//   (none)          static: qmux as an AO22 function in module sara_qmux
//                   (SARA_STATIC_CELL: instantiate budl_qmux_1 instead)
//   SARA_D3L        budl_d3lqmux_1 in every stage, every Ci pair through a
//                   budl_d3lif_1 interface cell (precharged by Ci1 = Ci2 = 0)
//   SARA_D3LIN      right stage as SARA_D3L; the four left stages are
//                   budl_d3lqmuxin_1, precharged by In1 = In2 = 0 (the wave of
//                   zeros from the right stage), so their Ci need no interface
//   SARA_DOMINO     budl_dominoqmux_1 in every stage, clocked by dyn_clk
//   SARA_EXERCISER  the library exerciser: the x2 and x4 cells that the other
//                   versions leave out, one cell kind per stage, in the order
//                   their precharge needs: right stage budl_dominoqmux_2
//                   (clocked by dyn_clk, so F = 0 in precharge); left 1
//                   budl_d3lqmuxin_2 (precharged by that wave of zeros on
//                   In1 and In2); left 2 budl_d3lqmux_2, its Ci pair through
//                   a budl_d3lif_1; left 4 budl_qmux_2 and left 8 budl_qmux_4
//                   (static, after every dynamic stage)
//
// Wiring and control decode: budl/shifter_model.py (the reference model).
// Registers: module sara_dff, from a separate file (block/sara_regs_kit.v
// holds the kit's flip-flop, block/sara_regs_budl.v Budl's seven), so that
// another flip-flop drops in by file.
//
// Timing of the dynamic versions: dyn_clk is the array's own clock, as the
// paper's D3L_CLK and Domino_CLK (its Fig. 9): 0 precharges, 1 evaluates.
// The registers capture on one edge of clk (the kit's: rising; Budl's:
// falling); the array precharges after that edge, while the new inputs
// settle, and evaluates up to the next one, where the output registers
// capture its result; precharge starts only after the capture (hold).  With
// Budl's falling-edge registers dyn_clk is clk itself, delayed for hold.
// The static version has no dyn_clk.

`ifdef SARA_D3L
  `define SARA_DYNAMIC
`elsif SARA_D3LIN
  `define SARA_DYNAMIC
`elsif SARA_DOMINO
  `define SARA_DYNAMIC
`elsif SARA_EXERCISER
  `define SARA_DYNAMIC
`endif
`ifdef SARA_STATIC_CELL
  `define SARA_STATIC_QMUX budl_qmux_1
`else
  `define SARA_STATIC_QMUX sara_qmux
`endif

module sara_block (clk, rst_n, data_in, ctrl_in, data_out
`ifdef SARA_DYNAMIC
  , dyn_clk
`endif
  );
  input clk, rst_n;
`ifdef SARA_DYNAMIC
  input dyn_clk;
`else
  wire dyn_clk = 1'b0;  // the static array has no phases
`endif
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
      sara_dff #(.INDEX(i)) r (.clk(clk), .rst_n(rst_n), .d(data_in[i]), .q(data[i]));
    end
    for (i = 0; i < 6; i = i + 1) begin : ctrl_reg
      sara_dff #(.INDEX(16 + i)) r (.clk(clk), .rst_n(rst_n), .d(ctrl_in[i]), .q(ctrl[i]));
    end
    for (i = 0; i < 16; i = i + 1) begin : out_reg
      sara_dff #(.INDEX(22 + i)) r (.clk(clk), .rst_n(rst_n), .d(result[i]), .q(data_out[i]));
    end
  endgenerate

  sara_control control (.ctrl(ctrl), .right_ci1(right_ci1), .right_ci2(right_ci2),
                        .left_ci1(left_ci1), .left_ci2(left_ci2));
  sara_array array (.dyn_clk(dyn_clk), .data(data), .right_ci1(right_ci1), .right_ci2(right_ci2),
                    .left_ci1(left_ci1), .left_ci2(left_ci2), .result(result));
endmodule

// Static control logic: ctrl[3:0] length s, ctrl[4] right, ctrl[5] rotate.
module sara_control (ctrl, right_ci1, right_ci2, left_ci1, left_ci2);
  input [5:0] ctrl;
  output [15:0] right_ci1, right_ci2;
  output [3:0] left_ci1, left_ci2;

  wire [3:0] s = ctrl[3:0];
  wire right = ctrl[4];
  wire rotate = ctrl[5];
  // Rotation of the left stages: s, or 1 - s after the right stage's one right.
  wire [3:0] rotation = right ? 4'd1 - s : s;
  assign left_ci2 = rotation;
  assign left_ci1 = ~rotation;

  genvar q;
  generate
    for (q = 0; q < 16; q = q + 1) begin : right_select
      // Clear the source bits a shift drops: the top s (left), the bottom s (right).
      assign right_ci1[q] = ~right & (rotate | (s <= 4'd15 - q));
      assign right_ci2[q] = right & (rotate | (s <= (q + 1) % 16));
    end
  endgenerate
endmodule

// The 80 qmux cells.  Right stage cell q: In1 = bit q, In2 = bit q+1.
// Left stage k cell j: In1 = bit j, In2 = bit j - 2^k (both mod 16).
module sara_array (dyn_clk, data, right_ci1, right_ci2, left_ci1, left_ci2, result);
  input dyn_clk;  // 0: precharge, 1: evaluate (unused by the static array)
  input [15:0] data, right_ci1, right_ci2;
  input [3:0] left_ci1, left_ci2;
  output [15:0] result;

  wire [16 * 5 - 1:0] word;  // stage k, bit j: word[16 * k + j]
  assign result = word[16 * 5 - 1:16 * 4];

  genvar q, k, j;
  generate
    for (q = 0; q < 16; q = q + 1) begin : right_stage
`ifdef SARA_EXERCISER
      budl_dominoqmux_2 m (.F(word[q]), .Ci1(right_ci1[q]), .In1(data[q]),
                           .Ci2(right_ci2[q]), .In2(data[(q + 1) % 16]), .CLK(dyn_clk));
`elsif SARA_DOMINO
      budl_dominoqmux_1 m (.F(word[q]), .Ci1(right_ci1[q]), .In1(data[q]),
                           .Ci2(right_ci2[q]), .In2(data[(q + 1) % 16]), .CLK(dyn_clk));
`elsif SARA_DYNAMIC
      wire ci1, ci2;
      budl_d3lif_1 g (.Ci1o(ci1), .Ci2o(ci2), .Ci1(right_ci1[q]), .Ci2(right_ci2[q]), .CLK(dyn_clk));
      budl_d3lqmux_1 m (.F(word[q]), .Ci1(ci1), .In1(data[q]), .Ci2(ci2), .In2(data[(q + 1) % 16]));
`else
      `SARA_STATIC_QMUX m (.F(word[q]), .Ci1(right_ci1[q]), .In1(data[q]),
                           .Ci2(right_ci2[q]), .In2(data[(q + 1) % 16]));
`endif
    end
    for (k = 0; k < 4; k = k + 1) begin : left_stage
`ifdef SARA_D3L
      wire ci1, ci2;
      budl_d3lif_1 g (.Ci1o(ci1), .Ci2o(ci2), .Ci1(left_ci1[k]), .Ci2(left_ci2[k]), .CLK(dyn_clk));
`elsif SARA_EXERCISER
      wire ci1, ci2;
      case (k)
        1: begin : gated  // the D3L stage: its Ci pair held low in precharge
          budl_d3lif_1 g (.Ci1o(ci1), .Ci2o(ci2), .Ci1(left_ci1[k]), .Ci2(left_ci2[k]), .CLK(dyn_clk));
        end
        default: begin : direct
          assign ci1 = left_ci1[k];
          assign ci2 = left_ci2[k];
        end
      endcase
`else
      wire ci1 = left_ci1[k];
      wire ci2 = left_ci2[k];
`endif
      for (j = 0; j < 16; j = j + 1) begin : bits
`ifdef SARA_EXERCISER
        wire in1 = word[16 * k + j], in2 = word[16 * k + (j + 16 - (1 << k)) % 16];
        case (k)
          0: begin : d3lin
            budl_d3lqmuxin_2 m (.F(word[16 * (k + 1) + j]), .Ci1(ci1), .In1(in1), .Ci2(ci2), .In2(in2));
          end
          1: begin : d3l
            budl_d3lqmux_2 m (.F(word[16 * (k + 1) + j]), .Ci1(ci1), .In1(in1), .Ci2(ci2), .In2(in2));
          end
          2: begin : static_x2
            budl_qmux_2 m (.F(word[16 * (k + 1) + j]), .Ci1(ci1), .In1(in1), .Ci2(ci2), .In2(in2));
          end
          default: begin : static_x4
            budl_qmux_4 m (.F(word[16 * (k + 1) + j]), .Ci1(ci1), .In1(in1), .Ci2(ci2), .In2(in2));
          end
        endcase
`elsif SARA_DOMINO
        budl_dominoqmux_1 m (.F(word[16 * (k + 1) + j]), .Ci1(ci1), .In1(word[16 * k + j]),
                             .Ci2(ci2), .In2(word[16 * k + (j + 16 - (1 << k)) % 16]), .CLK(dyn_clk));
`elsif SARA_D3L
        budl_d3lqmux_1 m (.F(word[16 * (k + 1) + j]), .Ci1(ci1), .In1(word[16 * k + j]),
                          .Ci2(ci2), .In2(word[16 * k + (j + 16 - (1 << k)) % 16]));
`elsif SARA_D3LIN
        budl_d3lqmuxin_1 m (.F(word[16 * (k + 1) + j]), .Ci1(ci1), .In1(word[16 * k + j]),
                            .Ci2(ci2), .In2(word[16 * k + (j + 16 - (1 << k)) % 16]));
`else
        `SARA_STATIC_QMUX m (.F(word[16 * (k + 1) + j]), .Ci1(ci1), .In1(word[16 * k + j]),
                             .Ci2(ci2), .In2(word[16 * k + (j + 16 - (1 << k)) % 16]));
`endif
      end
    end
  endgenerate
endmodule

// The static qmux as a function, so that synthesis chooses its cells; a
// module of its own so that its hierarchy can be kept or flattened.
module sara_qmux (F, Ci1, In1, Ci2, In2);
  input Ci1, In1, Ci2, In2;
  output F;
  assign F = (Ci1 & In1) | (Ci2 & In2);
endmodule
