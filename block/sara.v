// SARA: the 16-bit shift-and-rotate array of Rafati et al. (D3L barrel
// shifter, Fig. 4) with its static control logic and registers on the inputs
// and outputs.  Five arrays, each a value of sara_array's parameter ARRAY:
//
//   "static"     qmux as an AO22 function in module sara_qmux
//                (SARA_STATIC_CELL: instantiate budl_qmux_1 instead)
//   "d3l"        budl_d3lqmux_1 in every stage, every Ci pair through a
//                budl_d3lif_1 interface cell (precharged by Ci1 = Ci2 = 0)
//   "d3lin"      right stage as "d3l"; the four left stages are
//                budl_d3lqmuxin_1, precharged by In1 = In2 = 0 (the wave of
//                zeros from the right stage), so their Ci need no interface
//   "domino"     budl_dominoqmux_1 in every stage, clocked by dyn_clk
//   "exerciser"  the library exerciser: the x2 and x4 cells that the other
//                arrays leave out, one cell kind per stage, in the order
//                their precharge needs: right stage budl_dominoqmux_2
//                (clocked by dyn_clk, so F = 0 in precharge); left 1
//                budl_d3lqmuxin_2 (precharged by that wave of zeros on
//                In1 and In2); left 2 budl_d3lqmux_2, its Ci pair through
//                a budl_d3lif_1; left 4 budl_qmux_2 and left 8 budl_qmux_4
//                (static, after every dynamic stage)
//
// The arrays share one module so that the wiring of the five stages is
// written once; only the cells differ.  A version of the block is its
// registers, its control logic and the array ARRAY names
// (block/sara_version.vh): sara_static, and sara_block for a dynamic one.
// Two tops, one per routed design (block/orfs/config.mk):
//
//   sara_static   the static version (no dyn_clk), routed on the kit's cells
//                 alone and with Budl's (P3 compares the two)
//   sara_dynamic  the four dynamic versions side by side, each with its own
//                 registers, control logic, ports and dyn_clk
//                 (<array>_data_in, <array>_ctrl_in, <array>_data_out,
//                 <array>_dyn_clk), clk and rst_n shared: one floorplan, one
//                 route and one sign-off for the four arrays
//
// Wiring and control decode: budl/shifter_model.py (the reference model).
// Registers: module sara_dff, from a separate file (block/sara_regs_kit.v
// holds the kit's flip-flop, block/sara_regs_budl.v Budl's), so that
// another flip-flop drops in by file; its parameters INDEX and ARRAY let the
// file choose a cell per register and per array.
//
// Timing of the dynamic versions: dyn_clk is the array's own clock, as the
// paper's D3L_CLK and Domino_CLK (its Fig. 9): 0 precharges, 1 evaluates.
// The registers capture on one edge of clk (the kit's: rising; Budl's:
// falling); the array precharges after that edge, while the new inputs
// settle, and evaluates up to the next one, where the output registers
// capture its result; precharge starts only after the capture (hold).  With
// Budl's falling-edge registers dyn_clk is clk itself, delayed for hold.
// The static version has no dyn_clk.

`ifdef SARA_STATIC_CELL
  `define SARA_STATIC_QMUX budl_qmux_1
`else
  `define SARA_STATIC_QMUX sara_qmux
`endif

module sara_static (clk, rst_n, data_in, ctrl_in, data_out);
  localparam ARRAY = "static";
  wire dyn_clk = 1'b0;  // the static array has no phases
`include "sara_version.vh"
endmodule

module sara_dynamic (clk, rst_n,
                     d3l_dyn_clk, d3l_data_in, d3l_ctrl_in, d3l_data_out,
                     d3lin_dyn_clk, d3lin_data_in, d3lin_ctrl_in, d3lin_data_out,
                     domino_dyn_clk, domino_data_in, domino_ctrl_in, domino_data_out,
                     exerciser_dyn_clk, exerciser_data_in, exerciser_ctrl_in, exerciser_data_out);
  input clk, rst_n;
  input d3l_dyn_clk, d3lin_dyn_clk, domino_dyn_clk, exerciser_dyn_clk;
  input [15:0] d3l_data_in, d3lin_data_in, domino_data_in, exerciser_data_in;
  input [5:0] d3l_ctrl_in, d3lin_ctrl_in, domino_ctrl_in, exerciser_ctrl_in;
  output [15:0] d3l_data_out, d3lin_data_out, domino_data_out, exerciser_data_out;

  // Each instance is named as its array, so that its cells' names start with it.
  sara_block #(.ARRAY("d3l")) d3l (.clk(clk), .rst_n(rst_n), .dyn_clk(d3l_dyn_clk),
    .data_in(d3l_data_in), .ctrl_in(d3l_ctrl_in), .data_out(d3l_data_out));
  sara_block #(.ARRAY("d3lin")) d3lin (.clk(clk), .rst_n(rst_n), .dyn_clk(d3lin_dyn_clk),
    .data_in(d3lin_data_in), .ctrl_in(d3lin_ctrl_in), .data_out(d3lin_data_out));
  sara_block #(.ARRAY("domino")) domino (.clk(clk), .rst_n(rst_n), .dyn_clk(domino_dyn_clk),
    .data_in(domino_data_in), .ctrl_in(domino_ctrl_in), .data_out(domino_data_out));
  sara_block #(.ARRAY("exerciser")) exerciser (.clk(clk), .rst_n(rst_n), .dyn_clk(exerciser_dyn_clk),
    .data_in(exerciser_data_in), .ctrl_in(exerciser_ctrl_in), .data_out(exerciser_data_out));
endmodule

// One dynamic version of the block (its body: block/sara_version.vh).
module sara_block #(parameter ARRAY = "d3l") (clk, rst_n, dyn_clk, data_in, ctrl_in, data_out);
  input dyn_clk;
`include "sara_version.vh"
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

// The 80 qmux cells of the array ARRAY names.  Right stage cell q: In1 = bit q,
// In2 = bit q+1.  Left stage k cell j: In1 = bit j, In2 = bit j - 2^k (both mod 16).
// An ARRAY that is none of the five instantiates sara_array_unknown, which no
// file defines, so that elaboration stops there.
module sara_array #(parameter ARRAY = "static") (dyn_clk, data, right_ci1, right_ci2, left_ci1, left_ci2, result);
  input dyn_clk;  // 0: precharge, 1: evaluate (unused by the static array)
  input [15:0] data, right_ci1, right_ci2;
  input [3:0] left_ci1, left_ci2;
  output [15:0] result;

  wire [16 * 5 - 1:0] word;  // stage k, bit j: word[16 * k + j]
  assign result = word[16 * 5 - 1:16 * 4];

  genvar q, k, j;
  generate
    for (q = 0; q < 16; q = q + 1) begin : right_stage
      case (ARRAY)
        "exerciser": begin : domino_x2
          budl_dominoqmux_2 m (.F(word[q]), .Ci1(right_ci1[q]), .In1(data[q]),
                               .Ci2(right_ci2[q]), .In2(data[(q + 1) % 16]), .CLK(dyn_clk));
        end
        "domino": begin : domino
          budl_dominoqmux_1 m (.F(word[q]), .Ci1(right_ci1[q]), .In1(data[q]),
                               .Ci2(right_ci2[q]), .In2(data[(q + 1) % 16]), .CLK(dyn_clk));
        end
        "d3l", "d3lin": begin : d3l
          wire ci1, ci2;
          budl_d3lif_1 g (.Ci1o(ci1), .Ci2o(ci2), .Ci1(right_ci1[q]), .Ci2(right_ci2[q]), .CLK(dyn_clk));
          budl_d3lqmux_1 m (.F(word[q]), .Ci1(ci1), .In1(data[q]), .Ci2(ci2), .In2(data[(q + 1) % 16]));
        end
        "static": begin : ao22
          `SARA_STATIC_QMUX m (.F(word[q]), .Ci1(right_ci1[q]), .In1(data[q]),
                               .Ci2(right_ci2[q]), .In2(data[(q + 1) % 16]));
        end
        default: begin : unknown
          sara_array_unknown m ();
        end
      endcase
    end
    for (k = 0; k < 4; k = k + 1) begin : left_stage
      // The stage's Ci pair: through an interface cell where the stage is D3L
      // (held low in precharge), else straight from the control logic.
      wire ci1, ci2;
      if (ARRAY == "d3l" || (ARRAY == "exerciser" && k == 1)) begin : gated
        budl_d3lif_1 g (.Ci1o(ci1), .Ci2o(ci2), .Ci1(left_ci1[k]), .Ci2(left_ci2[k]), .CLK(dyn_clk));
      end else begin : direct
        assign ci1 = left_ci1[k];
        assign ci2 = left_ci2[k];
      end
      for (j = 0; j < 16; j = j + 1) begin : bits
        localparam IN1 = 16 * k + j, IN2 = 16 * k + (j + 16 - (1 << k)) % 16, F = 16 * (k + 1) + j;
        case (ARRAY)
          "exerciser": begin : exerciser  // one cell kind per stage
            case (k)
              0: begin : d3lin_x2
                budl_d3lqmuxin_2 m (.F(word[F]), .Ci1(ci1), .In1(word[IN1]), .Ci2(ci2), .In2(word[IN2]));
              end
              1: begin : d3l_x2
                budl_d3lqmux_2 m (.F(word[F]), .Ci1(ci1), .In1(word[IN1]), .Ci2(ci2), .In2(word[IN2]));
              end
              2: begin : static_x2
                budl_qmux_2 m (.F(word[F]), .Ci1(ci1), .In1(word[IN1]), .Ci2(ci2), .In2(word[IN2]));
              end
              default: begin : static_x4
                budl_qmux_4 m (.F(word[F]), .Ci1(ci1), .In1(word[IN1]), .Ci2(ci2), .In2(word[IN2]));
              end
            endcase
          end
          "domino": begin : domino
            budl_dominoqmux_1 m (.F(word[F]), .Ci1(ci1), .In1(word[IN1]), .Ci2(ci2), .In2(word[IN2]), .CLK(dyn_clk));
          end
          "d3l": begin : d3l
            budl_d3lqmux_1 m (.F(word[F]), .Ci1(ci1), .In1(word[IN1]), .Ci2(ci2), .In2(word[IN2]));
          end
          "d3lin": begin : d3lin
            budl_d3lqmuxin_1 m (.F(word[F]), .Ci1(ci1), .In1(word[IN1]), .Ci2(ci2), .In2(word[IN2]));
          end
          default: begin : ao22
            `SARA_STATIC_QMUX m (.F(word[F]), .Ci1(ci1), .In1(word[IN1]), .Ci2(ci2), .In2(word[IN2]));
          end
        endcase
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
