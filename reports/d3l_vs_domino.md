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
  phase <= 2 x the reference netlist's current in the same phase.  The reference is the cell's hand
  CDL (the kit's model computes junction areas for schematic devices, so schematic and extracted
  leakage are comparable).  On the schematic itself the ratio is 1 by construction: the mark's teeth
  are the planted faults below and, later, the extracted netlists.  The switch-level unit test
  (tests/unit/test_dynamic_netlists.py) separately proves no input state of the hand CDLs joins
  VDD to VSS.
- **Planted faults** (tests/signoff/test_dynamic_marks.py, copies written into the test's run folder):
  keeper gate tied to VDD fails the hold mark for all four qmux cells; the keeper loop of
  budl_d3lqmux_1 cut in its layout (a 0.05 um slit in the Activ beside the keeper's gate, since both
  its diffusions are shared in the Metal1-only layout; the copy re-extracted by Magic;
  tests/signoff/test_extracted.py) fails it at tt and ss.  The cut is made in
  the diffusion, not the gate wiring, because a cut gate floats and ngspice's gmin then holds it at 0 V,
  a keeper stuck on rather than open; each series precharge pMOS
  shorted (1 ohm) fails the crowbar mark for the three D3L cells, by a factor 1e5-1e6.

## Reading the comparison

- The measurements use chains of 1 and 5 stages.  Every stage of the D3L and Domino chains has its
  own interface cell, and the kit's sg13g2_buf_1 drives the clock.  In the paper one interface output
  drives 16 qmux and a clock tree drives 80 Domino cells.  Here the interface is a large share of the
  total (half to two thirds at word 0000), which pulls both ratios towards 1.  The per-supply split (cells /
  interface / clock) is given so the cell-only and clock-only ratios can be read off directly.
- The paper's power advantage for D3L at 0000 comes from the Domino clock network.  Per cell here,
  Domino's clock power is 1.2-1.4x D3L's, but D3L's interface costs 1.1x Domino's (each Ci drives a
  pMOS and an nMOS instead of one nMOS).
- Speed follows the paper's direction.  Over the 5-stage chain D3L evaluates 16-29 % faster than Domino
  (paper: 23 %): two series nMOS against three (one stage alone: 11-15 %).  It precharges 1.4-1.9x slower
  (paper 1.38x), because its precharge passes through the interface gate and then a series pMOS pair.
  The right shift (s discharging with q) is 47 ps slower than the reverse over the 5-stage chain at tt
  and 131 ps at ss (paper: 80 ps).  (Cells as drawn Metal1-only since session 3; the earlier layouts
  gave 19-23 %, 54 ps and 69 ps.)
- The In-precharged D3L (Fig. 8) shows the paper's conditional evaluation: at 0000 nothing in the
  chain moves except the first interface.  Its precharge ripples through the chain (the precharge
  wave of Section IV-D).

<!-- generated -->

Generated by `python -m budl.d3l_report --netlists extracted` on the cells extracted by Magic (with coupling capacitance) from their layouts in build/gds.

## Speed (Table III)

Buffered clock to the last output, all-1 word, 10 fF on the last output.  Paper: 5-stage SARA, 0.6 um, 5 V, worst case.

| chain | corner | case | D3L pre / eval (ps) | D3L-In pre / eval (ps) | Domino pre / eval (ps) | D3L/Domino pre | D3L/Domino eval | paper D3L/Domino pre | paper eval |
|---|---|---|---|---|---|---|---|---|---|
| 1 | tt | right shift Ci=10 | 249 / 252 | 237 / 251 | 129 / 286 | 1.92 | 0.88 | 1.38 | 0.77 |
| 1 | tt | reverse Ci=01 | 243 / 242 | 239 / 252 | 129 / 284 | 1.89 | 0.85 | 1.38 | 0.77 |
| 1 | ss | right shift Ci=10 | 391 / 407 | 372 / 402 | 202 / 457 | 1.93 | 0.89 | 1.38 | 0.77 |
| 1 | ss | reverse Ci=01 | 389 / 388 | 371 / 403 | 201 / 456 | 1.93 | 0.85 | 1.38 | 0.77 |
| 5 | tt | right shift Ci=10 | 287 / 754 | 821 / 789 | 192 / 895 | 1.50 | 0.84 | 1.38 | 0.77 |
| 5 | tt | reverse Ci=01 | 280 / 707 | 827 / 792 | 195 / 1000 | 1.43 | 0.71 | 1.38 | 0.77 |
| 5 | ss | right shift Ci=10 | 460 / 1235 | 1303 / 1317 | 308 / 1483 | 1.49 | 0.83 | 1.38 | 0.77 |
| 5 | ss | reverse Ci=01 | 441 / 1104 | 1309 / 1319 | 323 / 1539 | 1.37 | 0.72 | 1.38 | 0.77 |

## Power (Tables I and IV)

Average power at tt 25 C, 1.2 V over two clock cycles, right-shift select (Ci1=1, Ci2=0).  Total = qmux cells + interface cells + clock buffer (the paper adds its clock buffers to Domino).  Paper: post-layout simulation of the whole 16-bit SARA (80 qmux), mW; ours: one chain, uW.

### 1-stage chain

| word | f (MHz) | D3L total (uW) | D3L-In total | Domino total | D3L cells / if / clk | Domino cells / if / clk | D3L/Domino | D3L-In/Domino | paper D3L/Domino |
|---|---|---|---|---|---|---|---|---|---|
| 0000 | 1 | 0.046 | 0.019 | 0.049 | 0.001 / 0.025 / 0.021 | 0.001 / 0.022 / 0.025 | 0.95 | 0.40 | 0.64 |
| 0000 | 5 | 0.228 | 0.094 | 0.239 | 0.002 / 0.122 / 0.104 | 0.006 / 0.108 / 0.126 | 0.95 | 0.39 | 0.65 |
| 0000 | 10 | 0.455 | 0.188 | 0.476 | 0.004 / 0.243 / 0.208 | 0.011 / 0.214 / 0.251 | 0.96 | 0.39 | 0.65 |
| 0000 | 15 | 0.683 | 0.280 | 0.717 | 0.005 / 0.363 / 0.315 | 0.016 / 0.324 / 0.378 | 0.95 | 0.39 | 0.65 |
| 1111 | 1 | 0.089 | 0.108 | 0.095 | 0.042 / 0.027 / 0.021 | 0.045 / 0.023 / 0.027 | 0.95 | 1.14 | 0.81 |
| 1111 | 5 | 0.443 | 0.535 | 0.469 | 0.208 / 0.131 / 0.104 | 0.222 / 0.115 / 0.132 | 0.94 | 1.14 | 0.82 |
| 1111 | 10 | 0.883 | 1.068 | 0.936 | 0.414 / 0.260 / 0.209 | 0.444 / 0.229 / 0.264 | 0.94 | 1.14 | 0.82 |
| 1111 | 15 | 1.329 | 1.597 | 1.407 | 0.620 / 0.392 / 0.317 | 0.666 / 0.344 / 0.397 | 0.94 | 1.14 | 0.82 |

### 5-stage chain

| word | f (MHz) | D3L total (uW) | D3L-In total | Domino total | D3L cells / if / clk | Domino cells / if / clk | D3L/Domino | D3L-In/Domino | paper D3L/Domino |
|---|---|---|---|---|---|---|---|---|---|
| 0000 | 1 | 0.191 | 0.020 | 0.212 | 0.002 / 0.119 / 0.071 | 0.006 / 0.115 / 0.090 | 0.90 | 0.09 | 0.64 |
| 0000 | 5 | 0.940 | 0.095 | 1.037 | 0.005 / 0.583 / 0.352 | 0.025 / 0.565 / 0.447 | 0.91 | 0.09 | 0.65 |
| 0000 | 10 | 1.876 | 0.188 | 2.060 | 0.008 / 1.165 / 0.702 | 0.044 / 1.122 / 0.893 | 0.91 | 0.09 | 0.65 |
| 0000 | 15 | 2.807 | 0.280 | 3.097 | 0.011 / 1.744 / 1.051 | 0.063 / 1.693 / 1.341 | 0.91 | 0.09 | 0.65 |
| 1111 | 1 | 0.372 | 0.243 | 0.383 | 0.168 / 0.135 / 0.070 | 0.175 / 0.111 / 0.097 | 0.97 | 0.63 | 0.81 |
| 1111 | 5 | 1.831 | 1.203 | 1.902 | 0.821 / 0.664 / 0.346 | 0.874 / 0.529 / 0.499 | 0.96 | 0.63 | 0.82 |
| 1111 | 10 | 3.644 | 2.388 | 3.777 | 1.630 / 1.324 / 0.690 | 1.730 / 1.081 / 0.967 | 0.96 | 0.63 | 0.82 |
| 1111 | 15 | 5.288 | 3.571 | 5.641 | 2.421 / 1.800 / 1.067 | 2.567 / 1.627 / 1.447 | 0.94 | 0.63 | 0.82 |

Paper Table I (10 MHz, mW, total with clock buffers): D3L/Domino = 0.62 for input 0000, 0.92 for FFFF.

## Pass marks on the extracted netlists

| cell | corner | full rail: min q precharged (V) / worst F error (mV) | keeper hold: q droop / off VDD after 10 ns / F max (mV) | crowbar: worst IDD / leakage |
|---|---|---|---|---|
| budl_d3lqmux_1 | tt | 1.2000 / 0.00 pass | 0.68 / 0.12 / 4.23 pass | 1.00 pass |
| budl_d3lqmux_1 | ss | 1.0800 / 0.00 pass | 0.48 / 0.06 / 5.44 pass | 1.03 pass |
| budl_d3lqmux_2 | tt | 1.2000 / 0.00 pass | 0.42 / 0.10 / 3.98 pass | 1.02 pass |
| budl_d3lqmux_2 | ss | 1.0800 / 0.00 pass | 0.33 / 0.04 / 4.58 pass | 1.02 pass |
| budl_d3lqmuxin_1 | tt | 1.2000 / 0.00 pass | 0.68 / 0.12 / 4.22 pass | 1.00 pass |
| budl_d3lqmuxin_1 | ss | 1.0800 / 0.00 pass | 0.48 / 0.06 / 5.45 pass | 1.03 pass |
| budl_d3lqmuxin_2 | tt | 1.2000 / 0.00 pass | 0.42 / 0.10 / 3.97 pass | 1.02 pass |
| budl_d3lqmuxin_2 | ss | 1.0800 / 0.00 pass | 0.33 / 0.04 / 4.57 pass | 1.02 pass |
| budl_dominoqmux_1 | tt | 1.2000 / 0.00 pass | 0.73 / 0.07 / 2.83 pass | 1.03 pass |
| budl_dominoqmux_1 | ss | 1.0800 / 0.00 pass | 0.73 / 0.08 / 4.01 pass | 1.02 pass |
| budl_dominoqmux_2 | tt | 1.2000 / 0.00 pass | 0.24 / 0.03 / 2.41 pass | 1.02 pass |
| budl_dominoqmux_2 | ss | 1.0800 / 0.00 pass | 0.44 / 0.07 / 3.27 pass | 1.01 pass |

### Keeper hold with and without the keeper (budl_d3lqmux_1, state Ci1=1 In1=0 Ci2=0 In2=1)

q is watched for 1 us after Ci1 rises.  Droop is measured over the whole microsecond; abs(q - VDD) from 10 ns on, when a keeper has long pulled back the kick that the Ci1 edge couples into q (through the Ci1 pMOS's gate overlap into s, which stays joined to q).

| netlist | corner | max droop below VDD (mV) | max abs(q - VDD) after 10 ns (mV) | q - VDD at 1 us (mV) | mark |
|---|---|---|---|---|---|
| schematic, with keeper | tt | 0.15 | 0.1 | -0.0 | pass |
| schematic, keeper gate tied to VDD | tt | 0.09 | 79.0 | +40.6 | FAIL |
| extracted, with keeper | tt | 0.17 | 0.1 | -0.0 | pass |
| extracted, keeper diffusion slit in the layout | tt | 0.02 | 67.3 | +42.0 | FAIL |
| schematic, with keeper | ss | 0.53 | 0.1 | -0.0 | pass |
| schematic, keeper gate tied to VDD | ss | 0.03 | 68.6 | +0.1 | FAIL |
| extracted, with keeper | ss | 0.43 | 0.1 | -0.0 | pass |
| extracted, keeper diffusion slit in the layout | ss | 0.06 | 57.8 | +8.0 | FAIL |

### Crowbar with a shorted series precharge pMOS (budl_d3lqmux_1)

| shorted pMOS gate | corner | worst IDD / leakage | mark |
|---|---|---|---|
| Ci1 | tt | 2.03e+06 | FAIL |
| Ci2 | tt | 1.51e+06 | FAIL |
| Ci1 | ss | 1.11e+05 | FAIL |
| Ci2 | ss | 1.37e+05 | FAIL |
