# D3L against Domino in SG13G2 (issue 4)

The dynamic qmux family of Rafati, Fakhraie and Smith, "A 16-bit barrel-shifter implemented in
data-driven dynamic logic (D3L)", IEEE TCAS-I 2006 (0.6 um, 5 V), rebuilt in IHP SG13G2 at 1.2 V,
F = Ci1*In1 + Ci2*In2.  Numbers below the "generated" mark come from `python -m budl.d3l_report`
on the **schematic** (hand CDL) netlists; the extracted netlists replace them once the layouts exist.

## Cells and sizing

| cell | figure | devices | pull-up of q | pull-down of q | keeper | output inverter |
|---|---|---|---|---|---|---|
| budl_d3lqmux_1 | 7 | 9 | pMOS Ci1 (VDD-s) in series with pMOS Ci2 (s-q), 1.12u each | (In1 over Ci1) parallel (In2 over Ci2), 0.74u, no footer | pMOS 0.15u/0.13u gated by F | 0.74u / 1.12u (as inv_1) |
| budl_d3lqmux_2 | 7 | 9 | as x1 | as x1 | as x1 | 1.48u / 2.24u, 2 fingers (as inv_2) |
| budl_d3lqmuxin_1 | 8 | 9 | pMOS In1 (VDD-s) in series with pMOS In2 (s-q), 1.12u | (Ci1 over In1) parallel (Ci2 over In2), 0.74u | as x1 | as x1 |
| budl_dominoqmux_1 | 6 | 9 | one pMOS CLK, 1.12u | (In1 over Ci1) parallel (In2 over Ci2) over a shared 0.74u CLK footer | as x1 | as x1 |
| budl_d3lif_1 | 5b | 11 | - | - | - | Ci1o = Ci1*CLK, Ci2o = Ci2*CLK: two NAND2 sharing one 1.48u CLK foot nMOS, each into an inv_1-sized inverter |

Choices and why:
- nMOS 0.74u and precharge pMOS 1.12u as the kit's a22oi_1 / inv_1, and one width everywhere, as the
  paper does for its fair comparison (all nMOS 2.7u, all pMOS 4u, keeper 1u).
- Keeper at the kit minimum 0.15u/0.13u: W/L 1.15 against 2.85 for one 0.74u series pair, so a single
  evaluating branch wins easily at ss 125 C, and it still holds q at VDD against leakage (see the hold
  numbers).  A longer keeper was not needed.
- Which input sits next to q: in the Ci-precharged cells the In (late, data) transistors sit next to q,
  so an nMOS gated by Ci = 1 keeps its inner node discharged; in the In-precharged cell the Ci
  transistors sit next to q, because a branch with Ci = 0 must isolate its inner node from q while
  its In rises (the other order shares q's charge with an inner node left low).
- Node s: in the right-shift case (Ci1 = 1, Ci2 = 0) the Ci2 pMOS stays on and s discharges with q,
  as the paper describes; the reverse case leaves s on VDD.
- The interface is not an and2: one CLK input gates both selects through a shared foot transistor
  (11 devices instead of 12 for two and2 cells).

## Pass marks and their thresholds (budl/dynamic.py)

- **Full rail**: every held-input state, each followed by every state of the precharging inputs
  (10 ns phases): q >= 98 % VDD at the end of precharge, F within 2 % of its rail at the end of
  each phase.
- **Keeper hold**: every evaluating state whose output is 0 (q held by the keeper alone), 1 us:
  q never below 95 % VDD, F never above 2 % VDD, and **from 10 ns on abs(q - VDD) <= 1 % VDD**.
  Why the 1 % restore band: with the kit's models a keeper-less q does not droop in this state
  in the direction one expects.  The Ci1 edge that starts evaluation couples charge through the
  Ci1 pMOS's gate overlap into s, which is joined to q, and kicks q 55-85 mV *above* VDD.  Only a
  working keeper pulls it back (within 0.1 mV in a few ns).  A floating q stays tens of mV off VDD
  for much of the microsecond.  At ss 125 C the off precharge pMOS's leakage even returns it to VDD
  by the end.  So the issue's 5 % droop band (60 mV) alone passes a cut keeper in both corners
  (measured droop below VDD: 0.09 mV tt, 0.03 mV ss).  The 1 % band sits 100x above the
  keeper-held offset and several times below the keeper-less one.  The droop numbers of 75 mV
  (tt) / 130 mV (ss) quoted in the issue were not reproduced in this state.
- **No crowbar**: the same cycles with 10 us phases (a node charging through a device that slides
  into subthreshold carries ~C nkT/q / t, a few nA 10 ns after an edge, 30x the leakage; after 10 us
  the current is within 5 % of its 100 us value), VDD current averaged over the last 2 us of each
  phase <= 2 x the reference netlist's current in the same phase.  The reference is the cell's hand
  CDL (the kit's model computes junction areas for schematic devices, so schematic and extracted
  leakage are comparable).  On the schematic itself the ratio is 1 by construction: the mark's teeth
  are the planted faults below and, later, the extracted netlists.  The switch-level unit test
  (tests/unit/test_dynamic_netlists.py) separately proves no input state of the hand CDLs joins
  VDD to VSS.
- **Planted faults** (tests/signoff/test_dynamic_marks.py, copies written into the test's run folder):
  keeper gate tied to VDD fails the hold mark for all four qmux cells; each series precharge pMOS
  shorted (1 ohm) fails the crowbar mark for the three D3L cells, by a factor 1e5-1e6.

## Reading the comparison

- The measurements use chains of 1 and 5 stages.  Every stage of the D3L and Domino chains has its
  own interface cell, and the kit's sg13g2_buf_1 drives the clock.  In the paper one interface output
  drives 16 qmux and a clock tree drives 80 Domino cells.  Here the interface is a large share of the
  total (about half at word 0000), which pulls both ratios towards 1.  The per-supply split (cells /
  interface / clock) is given so the cell-only and clock-only ratios can be read off directly.
- The paper's power advantage for D3L at 0000 comes from the Domino clock network.  Per cell here,
  Domino's clock power is 1.2-1.4x D3L's, but D3L's interface costs 1.1x Domino's (each Ci drives a
  pMOS and an nMOS instead of one nMOS).
- The In-precharged D3L (Fig. 8) shows the paper's conditional evaluation: at 0000 nothing in the
  chain moves except the first interface.  Its precharge ripples through the chain (the precharge
  wave of Section IV-D).

