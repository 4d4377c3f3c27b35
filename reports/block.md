# SARA block: Yosys, OpenSTA, ORFS and sign-off

## Status (issue 6), by hand

- **Routing with Budl's cells is blocked by the cells' Metal2.** Every Budl cell carries Metal2
  wiring inside (LEF OBS): horizontal straps across most of the cell (budl_qmux_1: x 0.11-2.44 at
  y 3.10-3.30, x 1.64-2.65 at y 2.42-2.62; budl_d3lqmux_1: x 0.42-3.815 at y 0.48-0.68;
  budl_dominoqmux_1: part of F itself, x 0.155-2.495 at y 3.05-3.25).  Metal2 is the platform's first
  vertical layer (0.42 um pitch), and every pin is a small Metal1 pad (0.26 x 0.35 um), so each pin
  must escape on a short Metal2 stub between those straps.  Measured (1 thread each):
  - pin access: 3:25-4:32 min CPU with Budl's cells against 1:42 for the kit-only block;
  - detailed route, D3L version (1-site padding, density 0.6): 380 violations after iteration 0,
    8 after 5, then 2 left from iteration 8 to 11 (over an hour).  Both are Metal2 spacing between
    net right_ci1[15] and budl_d3lif_1 (instance array.right_stage[15].g, MX at 64.80, 34.02):
    cell coordinates x 1.42-1.46, y 2.32-2.82, i.e. the only way up from pin Ci1 (Metal1 x 1.40-1.66,
    y 1.495-1.845) passes 0.01-0.04 um from the cell's Metal2 OBS at x <= 1.42, y 2.32-2.82 (M2.b
    needs 0.21 um); below the pin, Metal2 OBS x 0.62-1.93, y 0.89-1.19 closes the way down.
  - static (budl_qmux_1) and Domino versions did not converge: 300-450 Metal2 spacing/short
    violations after 1-2 iterations (186 of the first 340 on the static version touch a qmux's
    Metal2 OBS), with 1, 2 or 3 padding sites, Metal2 kept half free in global route, Metal3 as the
    lowest routing layer, or placement density 0.3.  Each was stopped after 10-30 min.
- **What the cell layout needs** (owned by the layout engine): internal wiring in Metal1 and GatPoly
  only, as the kit's cells do; where Metal2 cannot be avoided, short vertical pieces on the 0.42 um
  track grid, at least 0.21 um + half a via pad from every pin's column, never a strap across the
  cell; and pins with room for two Via1 positions on different Metal2 tracks.
- **So in this report:** static and Domino with Budl's cells go to global route (pin access, CTS and
  resizing done; the netlist of 5_1_grt.odb simulated).  D3L vs Domino is measured on 5-stage chains
  of the Magic-extracted cells (build/extract); budl/block_dynamic.py simulates the whole routed
  array (OpenRCX capacitance, split supplies) and takes over when both dynamic blocks route.
- **CI** (tests/signoff/test_block.py): the kit-only block to the final GDS with the kit's DRC, LVS
  and Icarus, each shown to fail on a planted fault (a Metal1 sliver, a flip-flop's nets swapped in
  the CDL, one register D on the wrong net); the three versions with Budl's cells to global route,
  simulated, and failing with one wrong connection.  The full route of the Budl versions cannot fit
  in CI (it does not finish in an hour on one core), which is why CI stops there.
- Registers: kit sg13g2_dfrbpq_1 via block/sara_regs_kit.v (module sara_dff); `--registers FILE`
  swaps in Budl's flip-flops.  No fast-corner Budl Liberty exists, so ADDITIONAL_FAST_LIBS is unset.
