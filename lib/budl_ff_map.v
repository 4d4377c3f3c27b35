// Yosys techmap: Yosys's falling-edge flip-flop cells onto Budl's flip-flops.
//
// dfflibmap cannot use scan or enable flip-flops (their next_state is not a
// single pin), and every Budl flip-flop has a scan or an enable input, so
// this file maps the fine-grained cells that `dfflegalize` leaves (see
// docs/flipflops.md for the whole script):
//   $_DFF_NN0_   falling clock, active-low reset       -> budl_sdfrbn_1 (scan off)
//   $_DFFE_NN0P_ the same with an active-high enable   -> budl_edfrbn_1
//   $_DFF_NN1_   falling clock, active-low set         -> budl_sdfsbn_1 (scan off)
//   $_DFFSR_NNN_ falling clock, active-low set, reset  -> budl_sdfbbn_1 (scan off)
// Yosys's $_DFFSR_ gives reset priority over set, as budl_sdfbbn_1 does.
// Scan cells come from a DFT tool or explicit instantiation; here their
// scan enable is tied low and their scan input to ground.

(* techmap_celltype = "$_DFF_NN0_" *)
module budl_map_dff_nn0 (input C, input R, input D, output Q);
  budl_sdfrbn_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .RESET_B(R), .SCD(1'b0), .SCE(1'b0), .Q(Q), .Q_N());
endmodule

(* techmap_celltype = "$_DFFE_NN0P_" *)
module budl_map_dffe_nn0p (input C, input R, input E, input D, output Q);
  budl_edfrbn_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .DE(E), .RESET_B(R), .Q(Q), .Q_N());
endmodule

(* techmap_celltype = "$_DFF_NN1_" *)
module budl_map_dff_nn1 (input C, input R, input D, output Q);
  budl_sdfsbn_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .SET_B(R), .SCD(1'b0), .SCE(1'b0), .Q(Q), .Q_N());
endmodule

(* techmap_celltype = "$_DFFSR_NNN_" *)
module budl_map_dffsr_nnn (input C, input S, input R, input D, output Q);
  budl_sdfbbn_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .SET_B(S), .RESET_B(R), .SCD(1'b0), .SCE(1'b0), .Q(Q), .Q_N());
endmodule
