# D3L against Domino in SG13G2 (issue 4)

The dynamic qmux family of Rafati, Fakhraie and Smith, "A 16-bit barrel-shifter implemented in
data-driven dynamic logic (D3L)", IEEE TCAS-I 2006 (0.6 um, 5 V), rebuilt in IHP SG13G2 at 1.2 V,
F = Ci1*In1 + Ci2*In2.  Numbers below the "generated" mark come from `python -m budl.d3l_report`
on the cells **extracted** by Magic from their built layouts (`--netlists schematic` gives the hand-CDL
figures; wiring adds 15-40 % to every delay and 10-20 % to every power figure, and leaves the ratios
within a few percent).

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
  phase <= 2 x the reference netlist's current in the same phase.  The reference is another netlist
  of the same cell: the hand CDL for an extracted cell, the extracted cell for a hand CDL (the kit's
  model computes junction areas for schematic devices, so schematic and extracted leakage are
  comparable).  The mark refuses a netlist as its own reference, where the ratio would be 1 whatever
  the netlist does.  The sign-off test (tests/signoff/test_dynamic_marks.py::test_no_crowbar) gives
  ratios of 1.001-1.018 at tt and ss for the hand CDLs.  The switch-level unit test
  (tests/unit/test_dynamic_netlists.py) separately proves no input state of the hand CDLs joins
  VDD to VSS.
- **Planted faults** (tests/signoff/test_planted.py, applied by tests/signoff/test_dynamic_marks.py to
  copies written into the test's run folder; this report no longer runs them): keeper gate tied to
  VDD fails the hold mark for all six dynamic cells; the keeper loop of
  budl_d3lqmux_1 cut in its layout (a 0.05 um slit in the Activ beside the keeper's gate, since both
  its diffusions are shared in the Metal1-only layout; the copy re-extracted by Magic;
  tests/signoff/test_extracted.py) fails it at tt and ss.  The cut is made in
  the diffusion, not the gate wiring, because a cut gate floats and ngspice's gmin then holds it at 0 V,
  a keeper stuck on rather than open; each precharge pMOS shorted (1 ohm), one at a time, fails the
  crowbar mark for all six dynamic cells against the same extracted reference that the good schematic
  passes, by a factor 1e5-2e6.

## Reading the comparison

- The measurements use chains of 1 and 5 stages.  Every stage of the D3L and Domino chains has its
  own interface cell, and the kit's sg13g2_buf_1 drives the clock.  In the paper one interface output
  drives 16 qmux and a clock tree drives 80 Domino cells.  Here the interface is a large share of the
  total (half to two thirds at word 0000), which pulls both ratios towards 1.  The per-supply split (cells /
  interface / clock) is given so the cell-only and clock-only ratios can be read off directly.
- The paper's power advantage for D3L at 0000 comes from the Domino clock network.  Per cell here,
  Domino's clock power is 1.2-1.4x D3L's, but D3L's interface costs 1.1x Domino's (each Ci drives a
  pMOS and an nMOS instead of one nMOS).
- Speed follows the paper's direction.  Over the 5-stage chain D3L evaluates 18-29 % faster than Domino in the gear runs
  (paper: 23 %): two series nMOS against three (one stage alone: 12-18 %).  It precharges 1.4-2.0x slower
  (paper 1.38x), because its precharge passes through the interface gate and then a series pMOS pair.
  The right shift (s discharging with q) is 153 ps slower than the reverse over the 5-stage chain at ss
  (paper: 80 ps), and 60 ps at tt with the same integration.  The 5-stage tt reverse row is the one where
  ngspice's gear integration stalls on D3L's chain and budl.d3l_measure falls back to trap
  (`INTEGRATIONS` in budl/d3l_measure.py): 876 ps against Domino's 966 ps (gear), 9 % faster.  The
  extracted netlists come out the same on every run (budl.extract puts Magic's capacitor cards,
  which Magic writes in another order each time, in one order), so the row does too.  (The cells
  are drawn on Metal1 alone; the earlier layouts with Metal2 gave 19-23 %, 54 ps and 69 ps.)
- The In-precharged D3L (Fig. 8) shows the paper's conditional evaluation: at 0000 nothing in the
  chain moves except the first interface.  Its precharge ripples through the chain (the precharge
  wave of Section IV-D).

<!-- generated -->

Generated by `python -m budl.d3l_report --netlists extracted` on the cells extracted by Magic (with coupling capacitance) from their layouts in build/gds.

## Speed (Table III)

Buffered clock to the last output, all-1 word, 10 fF on the last output.  Paper: 5-stage SARA, 0.6 um, 5 V, worst case.

| chain | corner | case | D3L pre / eval (ps) | D3L-In pre / eval (ps) | Domino pre / eval (ps) | D3L/Domino pre | D3L/Domino eval | paper D3L/Domino pre | paper eval |
|---|---|---|---|---|---|---|---|---|---|
| 1 | tt | right shift Ci=10 | 251 / 256 | 234 / 251 | 131 / 294 | 1.92 | 0.87 | 1.38 | 0.77 |
| 1 | tt | reverse Ci=01 | 241 / 239 | 237 / 247 | 131 / 290 | 1.84 | 0.82 | 1.38 | 0.77 |
| 1 | ss | right shift Ci=10 | 398 / 412 | 371 / 401 | 202 / 469 | 1.97 | 0.88 | 1.38 | 0.77 |
| 1 | ss | reverse Ci=01 | 375 / 381 | 370 / 397 | 204 / 462 | 1.83 | 0.82 | 1.38 | 0.77 |
| 5 | tt | right shift Ci=10 | 290 / 767 | 824 / 790 | 187 / 930 | 1.55 | 0.82 | 1.38 | 0.77 |
| 5 | tt | reverse Ci=01 | 296 / 876 | 821 / 781 | 188 / 966 | 1.57 | 0.91 | 1.38 | 0.77 |
| 5 | ss | right shift Ci=10 | 452 / 1244 | 1299 / 1294 | 303 / 1542 | 1.50 | 0.81 | 1.38 | 0.77 |
| 5 | ss | reverse Ci=01 | 440 / 1091 | 1299 / 1300 | 305 / 1526 | 1.44 | 0.71 | 1.38 | 0.77 |

## Power (Tables I and IV)

Average power at tt 25 C, 1.2 V over two clock cycles, right-shift select (Ci1=1, Ci2=0).  Total = qmux cells + interface cells + clock buffer (the paper adds its clock buffers to Domino).  Paper: post-layout simulation of the whole 16-bit SARA (80 qmux), mW; ours: one chain, uW.

### 1-stage chain

| word | f (MHz) | D3L total (uW) | D3L-In total | Domino total | D3L cells / if / clk | Domino cells / if / clk | D3L/Domino | D3L-In/Domino | paper D3L/Domino |
|---|---|---|---|---|---|---|---|---|---|
| 0000 | 1 | 0.047 | 0.019 | 0.049 | 0.001 / 0.026 / 0.020 | 0.001 / 0.023 / 0.024 | 0.95 | 0.38 | 0.64 |
| 0000 | 5 | 0.229 | 0.090 | 0.242 | 0.002 / 0.129 / 0.098 | 0.006 / 0.115 / 0.120 | 0.95 | 0.37 | 0.65 |
| 0000 | 10 | 0.457 | 0.179 | 0.481 | 0.004 / 0.257 / 0.197 | 0.011 / 0.230 / 0.240 | 0.95 | 0.37 | 0.65 |
| 0000 | 15 | 0.686 | 0.271 | 0.725 | 0.006 / 0.384 / 0.297 | 0.016 / 0.346 / 0.363 | 0.95 | 0.37 | 0.65 |
| 1111 | 1 | 0.090 | 0.106 | 0.096 | 0.042 / 0.028 / 0.020 | 0.046 / 0.025 / 0.025 | 0.93 | 1.10 | 0.81 |
| 1111 | 5 | 0.444 | 0.526 | 0.477 | 0.207 / 0.139 / 0.098 | 0.230 / 0.121 / 0.126 | 0.93 | 1.10 | 0.82 |
| 1111 | 10 | 0.886 | 1.052 | 0.951 | 0.413 / 0.276 / 0.197 | 0.459 / 0.241 / 0.251 | 0.93 | 1.11 | 0.82 |
| 1111 | 15 | 1.327 | 1.584 | 1.430 | 0.617 / 0.412 / 0.298 | 0.688 / 0.361 / 0.380 | 0.93 | 1.11 | 0.82 |

### 5-stage chain

| word | f (MHz) | D3L total (uW) | D3L-In total | Domino total | D3L cells / if / clk | Domino cells / if / clk | D3L/Domino | D3L-In/Domino | paper D3L/Domino |
|---|---|---|---|---|---|---|---|---|---|
| 0000 | 1 | 0.201 | 0.019 | 0.216 | 0.002 / 0.137 / 0.063 | 0.007 / 0.124 / 0.085 | 0.93 | 0.09 | 0.64 |
| 0000 | 5 | 0.945 | 0.091 | 1.056 | 0.005 / 0.615 / 0.324 | 0.025 / 0.607 / 0.424 | 0.89 | 0.09 | 0.65 |
| 0000 | 10 | 1.968 | 0.180 | 2.100 | 0.007 / 1.335 / 0.626 | 0.046 / 1.208 / 0.846 | 0.94 | 0.09 | 0.65 |
| 0000 | 15 | 2.925 | 0.271 | 3.148 | 0.014 / 1.975 / 0.937 | 0.065 / 1.812 / 1.270 | 0.93 | 0.09 | 0.65 |
| 1111 | 1 | 0.371 | 0.239 | 0.391 | 0.164 / 0.143 / 0.064 | 0.182 / 0.117 / 0.091 | 0.95 | 0.61 | 0.81 |
| 1111 | 5 | 1.842 | 1.185 | 1.936 | 0.819 / 0.705 / 0.317 | 0.906 / 0.576 / 0.455 | 0.95 | 0.61 | 0.82 |
| 1111 | 10 | 3.675 | 2.372 | 3.864 | 1.637 / 1.405 / 0.633 | 1.809 / 1.146 / 0.909 | 0.95 | 0.61 | 0.82 |
| 1111 | 15 | 5.488 | 3.553 | 5.888 | 2.460 / 2.081 / 0.948 | 2.744 / 1.775 / 1.368 | 0.93 | 0.60 | 0.82 |

Paper Table I (10 MHz, mW, total with clock buffers): D3L/Domino = 0.62 for input 0000, 0.92 for FFFF.

## Pass marks on the extracted netlists

| cell | corner | full rail: min q precharged (V) / worst F error (mV) | keeper hold: q droop / off VDD after 10 ns / F max (mV) | crowbar: worst IDD / leakage of the schematic netlist |
|---|---|---|---|---|
| budl_d3lqmux_1 | tt | 1.2000 / 0.00 pass | 0.68 / 0.12 / 4.03 pass | 1.00 pass |
| budl_d3lqmux_1 | ss | 1.0800 / 0.00 pass | 0.47 / 0.06 / 5.19 pass | 1.03 pass |
| budl_d3lqmux_2 | tt | 1.2000 / 0.00 pass | 0.42 / 0.10 / 3.86 pass | 1.01 pass |
| budl_d3lqmux_2 | ss | 1.0800 / 0.00 pass | 0.47 / 0.04 / 4.44 pass | 1.02 pass |
| budl_d3lqmuxin_1 | tt | 1.2000 / 0.00 pass | 0.68 / 0.12 / 4.02 pass | 1.00 pass |
| budl_d3lqmuxin_1 | ss | 1.0800 / 0.00 pass | 0.48 / 0.06 / 5.20 pass | 1.03 pass |
| budl_d3lqmuxin_2 | tt | 1.2000 / 0.00 pass | 0.42 / 0.10 / 3.85 pass | 1.01 pass |
| budl_d3lqmuxin_2 | ss | 1.0800 / 0.00 pass | 0.47 / 0.04 / 4.44 pass | 1.02 pass |
| budl_dominoqmux_1 | tt | 1.2000 / 0.00 pass | 0.72 / 0.07 / 5.39 pass | 1.03 pass |
| budl_dominoqmux_1 | ss | 1.0800 / 0.00 pass | 0.73 / 0.08 / 7.02 pass | 1.02 pass |
| budl_dominoqmux_2 | tt | 1.2000 / 0.00 pass | 0.32 / 0.03 / 2.57 pass | 1.02 pass |
| budl_dominoqmux_2 | ss | 1.0800 / 0.00 pass | 0.18 / 0.06 / 3.48 pass | 1.01 pass |

### Keeper hold in the worst state (budl_d3lqmux_1, state Ci1=1 In1=0 Ci2=0 In2=1)

q is watched for 1 us after Ci1 rises.  Droop is measured over the whole microsecond; abs(q - VDD) from 10 ns on, when the keeper has long pulled back the kick that the Ci1 edge couples into q (through the Ci1 pMOS's gate overlap into s, which stays joined to q).

This report shows the marks on good netlists only.  The planted faults that the marks must reject (keeper gate tied to VDD, keeper diffusion slit in the layout, a precharge pMOS shorted) are run by the sign-off tests (tests/signoff/test_dynamic_marks.py, tests/signoff/test_extracted.py), not here: their numbers are in those tests' output, no longer in this table.

| netlist | corner | max droop below VDD (mV) | max abs(q - VDD) after 10 ns (mV) | q - VDD at 1 us (mV) | mark |
|---|---|---|---|---|---|
| schematic | tt | 0.15 | 0.1 | -0.0 | pass |
| extracted | tt | 0.17 | 0.1 | -0.0 | pass |
| schematic | ss | 0.53 | 0.1 | -0.0 | pass |
| extracted | ss | 0.45 | 0.1 | -0.0 | pass |
