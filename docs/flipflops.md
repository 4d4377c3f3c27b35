# Flip-flops: the registers around the D3L array

Seven flip-flops bound a D3L or Domino array: they launch data into it and
capture its results. All seven capture on the **falling** clock edge.

## Why the falling edge

The array precharges while the clock is low and evaluates while it is high.
Its result is valid at the end of the evaluation phase, which is the clock's
falling edge, and its inputs must be stable through the evaluation phase,
which starts at the rising edge. A register clocked on the falling edge does
both jobs with the array's own clock: the output registers capture at the
end of evaluation, the input registers launch during precharge, half a cycle
before the inputs are needed.

The kit ships only rising-edge flip-flops (every `ff` group in its Liberty
has `clocked_on : "CLK"`), and users of the kit have asked for a
falling-edge one. With the kit's cells a designer needs an inverted clock
for every register group: an extra cell, an extra clock net, and skew
between the two clocks that eats into the half cycle. A falling-edge flop
has none of that.

Because the kit has no falling-edge flip-flop, no budl flip-flop duplicates
a shipped cell; the build checks this (below) rather than relying on it.

## The cells

| cell | function (`*.FF` line of its CDL) | devices | nearest shipped cell (devices, sites) |
|---|---|---|---|
| budl_sdfrbn_1 | scan, reset: `clocked_on=!CLK next_state=(SCE&SCD)\|(!SCE&D) clear=!RESET_B` | 36 | sg13g2_sdfrbp_1 (46, 38) |
| budl_sdfrbn_2 | as budl_sdfrbn_1, drive x2 | 36 | sg13g2_sdfrbp_2 (46, 40) |
| budl_sdfsbn_1 | scan, set: `... preset=!SET_B` | 36 | sg13g2_sdfrbp_1 (46, 38) |
| budl_sdfbbn_1 | scan, set and reset: `... clear=!RESET_B preset=!SET_B clear_preset_var1=L clear_preset_var2=L` | 40 | sg13g2_sdfbbp_1 (48, 35) |
| budl_edfrbn_1 | enable, reset: `clocked_on=!CLK next_state=(DE&D)\|(!DE&IQ) clear=!RESET_B` | 34 | sg13g2_sdfrbp_1 (46, 38) |
| budl_edfrbn_2 | as budl_edfrbn_1, drive x2 | 34 | sg13g2_sdfrbp_2 (46, 40) |
| budl_sedfrbn_1 | scan and enable, reset: `next_state=(SCE&SCD)\|(!SCE&((DE&D)\|(!DE&IQ)))` | 40 | sg13g2_sdfrbp_1 (46, 38) |

All have outputs Q (`IQ`) and Q_N (`IQN`); pin names follow the kit (CLK,
D, SCD, SCE, RESET_B, SET_B; DE is the data enable). Names follow the kit's
scheme with `n` for the negative (falling) clock edge where the kit's cells
end in `p`. "Nearest shipped cell" is the kit's flip-flop with as many
functions (a two-input next-state choice and the same asynchronous
controls); an enable flip-flop is a scan flip-flop whose second data input
is its own state, so the scan flip-flop is its comparison. Devices are the
transistor cards of each subcircuit (Budl's CDL, the kit's
`libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl`); the kit's sites are the
cell's `area` in its typ Liberty divided by one site (0.48 um x 3.78 um).
Budl's sites are those of the current build: `reports/cells.md` (`make
cells`), held against these by the rows `ff-sites-<cell>` of
`targets.toml` (`make unmet`).

### Circuit

One structure serves all seven (see each CDL's header):

- two clock inverters, `cn = !CLK` and `c1 = !cn`;
  budl_sdfrbn_1 and budl_sdfrbn_2 have one `c1` inverter per latch instead, `c1m = !cn` for
  the master and `c1s = !cn` for the slave, each half of the others'
  single one (n 0.48 um, p 0.47 um), so that on GatPoly and Metal1 alone
  neither phase has to cross the cell (Layout, "A floorplan in the CDL");
- the next-state choice as transmission gates before the master: scan mux
  (D or SCD), enable mux (D or the slave's `s2`, which carries the state),
  or both in series;
- master latch, open while CLK is high: transmission gate into `m1`, a
  NAND / NOR / OAI21 gate to `m2` that also takes the asynchronous
  controls, and a clocked-inverter feedback;
- slave latch, open while CLK is low: transmission gate `m2 -> s1`,
  `s2 = !s1` (a NAND with SET_B in the set cells), clocked feedback into
  `s1` (a clocked NAND with RESET_B in the reset cells);
- Q = !s1, one stage after the slave (the fast output); Q_N = !s2, two
  stages.

Set and reset act on `m2` in both clock phases and on the slave's feedback:
forced only through the master's feedback, `m2` would be unforced for a
moment at each falling clock edge while SET_B or RESET_B holds, and the
slave would copy it, a glitch on Q. The functional test in ngspice
(`budl/ffsim.py`, `tests/signoff/test_flipflops.py`) checks every output at
its rail at every sample and for glitches between samples.

### Sizing for clock-to-Q

Clock-to-Q after extraction is what a block times, and Magic's wiring
capacitance, not the diffusions, is what slowed it: without the wiring
capacitance the extracted cell gives the schematic's delays back.  The
nets that cost most are the clock phases `cn` and `c1` (coupled to each
other while they switch the other way) and the slave's `s1`.  Q falls when `s1` rises, which the slave's
transmission gate can do only once `c1` is low; at the falling clock edge
only `cn`'s pull-up drives that.  So every flip-flop has:

| device | width | why |
|---|---|---|
| MP0 (`cn` pull-up) | 2.48 um in two fingers | `cn` rises, and `c1` falls after it, faster at the falling clock edge |
| MN0 (`cn` pull-down) | 0.64 um in two fingers | keeps MP0's two gates in split-gate columns |
| MN1 (`c1` pull-down) | 0.96 um | `c1` falls sooner, opening the slave |

and, per cell, Q's pull-down (the nMOS of `Q = !s1`): 1.0 um in
budl_sdfrbn_1 and budl_sdfsbn_1, 0.92 um in budl_edfrbn_1, 0.84 um in
budl_sdfbbn_1 and budl_sedfrbn_1, 1.68 um in two fingers in the x2 cells.
Wider in the two 0.84 um cells, each variant built alone by `budl cells CELL
-j 1` in a copy of the tree with only MN18's width changed (the records and
code of commit b39aad4): budl_sdfbbn_1 at 0.92 um came out clean at 41
sites against its 36 (row ff-sites-sdfbbn_1 allows 35), at 1.0 um at no
width its search tried (35 to 52 sites); budl_sedfrbn_1 at 0.92 um came out
clean at its 42 sites, at 1.0 um at none (42 to 54 sites).  budl_sedfrbn_1
meets its clock-to-Q row with 0.84 um, so the smaller device stays.  budl_sdfsbn_1's `m2` is a NOR with
the set (two pMOS in series), which charges `s1` more weakly than the
reset cells' NAND; its two pMOS are 2.0 um in two fingers each.

Each cell is held against its nearest shipped flip-flop at every point of
the kit's clock-to-Q tables, typ and slow (rows `ff-clk2q-<cell>`, figure
`clk_to_q_ratio`, read from the Liberty that the latest run's `make lib`
wrote under build/lib/, never from the committed lib/); `make unmet`
prints the rows not met.

## Layout

A cell of `LARGE_CELL` devices or more (`budl/engines/native.py`; every
flip-flop) takes its own path through the native engine
(`native._synthesize_large`):

- placed for track demand (`budl/place.py`): the nets open across each
  column are charged, a transmission gate's pMOS and nMOS share one column
  of split gates, and lone gates cost more;
- spread evenly between all columns by the sites of the CDL's `*.SPREAD`
  line, which records the spread the engine's search found so that a build
  routes once; without the line, by each of `LARGE_SPREAD` in turn;
- routed by `budl/pool_route.py`: PathFinder-style negotiation whose every
  route joins a pool, from which CP-SAT (OR-Tools, one seeded worker)
  picks one route per net with no two nets too close every `SELECT_EVERY`
  sweeps, for at most `SWEEPS` sweeps; the CDL's `*.CHOICE` lines record
  CP-SAT's answers, so that a build takes them instead of solving the same
  models again (below, "What a build spends");
- Metal2 is allowed from the start; it is declared as OBS in the cell's
  LEF.  lclayout is not given cells of its `MAX_DEVICES` or more
  (`budl/engines/lclayout_engine.py`).

A flip-flop whose CDL has a `*.METAL1` record (README, "Metal1 only inside
cells") is routed on GatPoly and Metal1 alone instead, with every device
standing against the channel: GatPoly lanes then run beside the rails,
under the narrow devices and across the supply stubs, and reach gates at
their rail-side ends, as the kit's flip-flops run their clock lines.

A designer fixes the floorplan in `*.COLUMNS` lines (README, "Metal1 only
inside cells"; `budl/netlist.py`): the columns left to right, each device
with its diffusion nets in the order they stand.  The engine places them as
written (`place.place_columns`), spreads and opens them by `*.METAL1`, and
routes them on GatPoly and Metal1 alone, once: no placement is searched for
a cell that has a record.

budl_sdfrbn_1 is the first with a record (its CDL).  Its columns, left to
right: the scan mux, the `cn` inverter's two fingers, the `c1m` inverter,
the master (transmission gate, clocked feedback, its stack), the NAND, the
`c1s` inverter, the slave (transmission gate, clocked NAND feedback), the
output inverters; spread by 7 sites, one more before each of columns 10,
11 and 12 (`*.METAL1 7 10 11 12`).  Each latch's `c1` inverter stands just
before its transmission gate, so where `c1m` (or `c1s`) and `cn` meet, one
runs on GatPoly (the inverter's straight gate) and the other on Metal1 (its
output's drain join); with one `c1` for both latches the two phases had to
cross each other between the master's transmission gate and its clocked
feedback, and no floorplan of that circuit routed within 38 sites (README,
"Metal1 only inside cells"; row `find-ff-metal1-clock-crossing`).  Built
by `budl cells budl_sdfrbn_1` it is 38 sites (36 before, with Metal2), has
no Metal2 or Via1, is kit DRC and LVS clean alone and in the all-with-all
abutment array (`make drc lvs`), and routes in 9 sweeps (11 s with its
`*.CHOICE` line).  Characterised again from that layout (`budl lib
budl_sdfrbn_1`), its clock-to-Q worst ratio to sg13g2_sdfrbp_1 over the
kit's 98 points is 0.958 at typ and 0.967 at slow (0.973 and 0.980 with the
old layout): the split `c1` loads each inverter less.

budl_sdfrbn_2 (x2) has the same circuit change and floorplan with its
wider devices, the `s2` inverter in two fingers so that the rail lanes
pass under it, and the slave's clocked NAND stack ordered `s1`-`c1s`-`nc`-
`RESET_B`-`nd`-`s2`-VSS (one series stack, the same function), so that its
RESET_B and `s2` gates stand in straight columns: 40 sites (39 before, with
Metal2; row ff-sites allows 40), no Metal2 or Via1, clean in the same
checks, routed in 16 sweeps (6 s with its two `*.CHOICE` lines); clock-to-Q
worst ratio to sg13g2_sdfrbp_2 0.946 at typ and 0.951 at slow (0.978 and
0.968 before).

The sites, engine and checks of each built flip-flop are in
`reports/cells.md` (`make cells`).

### What a build spends, and the `*.CHOICE` records

Measured before the records, at commit fd8f09d, on one core of this
machine (`nice -n 19 taskset -c 7`; `uptime` load 9 to 10.5 on its 8
cores, so that a build got about half of its core: CPU seconds below, wall
seconds up to twice as many): `native.synthesize` with every log line
stamped with the process's CPU time, and `cProfile` of
`build.lay_out_cell` (both engines and the kit's LVS):

| cell | sweeps | CP-SAT choices (at sweep) | placement | first pool | other sweeps, drawing, self_check | CP-SAT models built | CP-SAT solving | layout, CPU s |
|---|---|---|---|---|---|---|---|---|
| budl_sdfbbn_1 | 25 | 3 (7, 15, 23) | 2.0 | 2.6 | 6.8 | 17.1 | 73.3 | 101.8 |
| budl_sedfrbn_1 | 17 | 2 (7, 15) | 3.7 | 6.6 | 12.9 | 26.4 | 67.7 | 117.3 |
| budl_sdfrbn_2 | 18 | 2 (7, 15) | 2.4 | 3.2 | 10.8 | 13.1 | 33.9 | 63.4 |
| budl_edfrbn_2 | 9 | 1 (7) | 3.8 | 5.3 | 3.4 | 9.7 | 28.4 | 50.6 |

Nothing else is searched: each cell routes on its first placement, at its
`*.SPREAD` (no other spread is tried), lclayout refuses it at once (0.0 s),
drawing and `self_check` take 0.3 s, and the kit's LVS 13 to 18 s (wall).
The CP-SAT choices were 74 to 89 % of the layout: building each model (up
to 716 000 clauses on 14 000 Booleans) and solving it, where CP-SAT's
presolve took most of the time (budl_sdfbbn_1's first choice: 35 of 46 s
wall before its search started); every choice ended OPTIMAL, at 5 to 14 of
its 20 deterministic seconds.  budl_sdfrbn_1, budl_sdfsbn_1 and
budl_edfrbn_1 route within 7 sweeps, before any choice.

Since CP-SAT runs one seeded worker to a deterministic limit, its answer is
a function of its model alone, and a CDL records it: one line per choice,

    *.CHOICE 7 448cea8c65b07f8e Q_N=184 s2=58 Q=45 ...

the sweep, a key, and for each net the number of the route it took (in
the order that net's routes joined the pool).  The key is a hash of what
the model is made of (every route of the pool with its cost, the hint,
which of the pool's steps crowd which, the code of `PoolRouter._select`,
`CLASH_WEIGHT`, the OR-Tools version and the solver's settings) and of the
answer.  The router still runs every sweep, since the pool the sweeps make
is the choice's input; at a choice it computes the key, and where the
record's key is that key for the record's routes, it lays them without
building or solving the model.  So a record can only hold CP-SAT's answer
to the very model the search reaches: the layout is the same with the
record as without it, and a record cannot make a build pass that the
search would fail.

A record whose key does not hold (a device changed, the router or the
solver changed, the line was edited) is stale: the build names it,
`CELL.cdl:LINE: *.CHOICE 7 ... is stale ...; CP-SAT chose instead`, CP-SAT
chooses as it would without the record, and the build prints the lines
to record in its place (`budl cells` at its end, as `note:` lines;
`budl synth CELL.cdl -o OUT.gds` prints them too).  The build goes on
rather than fail: its layout is then the search's own, the one a build
without the record makes, and a designer who resizes a device expects the
cell to build; what the stale record costs is time, which the note and the
row cells-stage-minutes (`targets.toml`) make visible.  A record of a sweep
at which the router made no choice is named as stale too.

Before and after the records (commit e2cafac), each flip-flop built alone
by

    PYTHONPATH=$PWD nice -n 19 taskset -c 7 .venv/bin/python -m budl cells CELL -j 1 --build DIR

(both engines, the kit's LVS and DRC), the two builds of each cell one
after the other, wall seconds (`budl cells`'s own total, and the cell's
layout and LVS from `DIR/cells.json`):

| cell | CP-SAT choices | before: total / layout and LVS / layout (load) | after: total / layout and LVS / layout (load) |
|---|---|---|---|
| budl_sdfbbn_1 | 3, recorded | 253 / 219.8 / 209.8 (9.6) | 81 / 52.6 / 42.6 (5.3) |
| budl_sedfrbn_1 | 2, recorded | 216 / 194.3 / 186.9 (5.3) | 59 / 36.1 / 28.4 (5.1) |
| budl_sdfrbn_2 | 2, recorded | 128 / 100.0 / 92.3 (5.8) | 56 / 29.4 / 21.4 (6.8) |
| budl_edfrbn_2 | 1, recorded | 86 / 63.3 / 55.4 (6.6) | 43 / 21.2 / 12.8 (6.4) |
| budl_sdfrbn_1 | none | 29 / 15.2 / 7.4 (5.5) | 41 / 17.8 / 9.8 (5.0) |
| budl_sdfsbn_1 | none | 45 / 19.8 / 10.6 (5.1) | 42 / 20.0 / 12.2 (6.0) |
| budl_edfrbn_1 | none | 36 / 16.0 / 9.1 (5.9) | 40 / 17.0 / 9.6 (5.5) |

(load: `uptime`'s one-minute load average as the build started, on 8
cores, 13:08 to 13:28.)  The rest of each total is the kit's DRC of the
one candidate (14 to 32 s, once per `budl cells` run: `make cells` pays
it once for the whole library) and start-up; the kit's LVS took 7 to 10 s
either way.  The four flip-flops with choices went from 577 to 139 s of
layout and LVS, the library's seven from 628 to 194 s; the three without a
choice change only with the machine's load.

The whole library by the same command without CELL (`budl cells -j 1`,
one core, commit e2cafac, load 5.3 to 7.6): 422 s, of which 163 s for the
seven flip-flops' layout and LVS, 228 s for the ten other cells (lclayout's
failed or set-aside tries about half of it: budl_d3lif_1 27 s, budl_qmux_4
22 s) and 30 s for the kit's DRC of all seventeen in one array; before the
records the four flip-flops with choices took 438 s more.

A stale record, tried on a copy of budl_edfrbn_2's CDL with one route
number of its record changed (`Q_N=183` for `Q_N=184`): `budl synth` named
the copy's line 8, CP-SAT chose (57 s; the table's build with the record laid it out in
12.8 s), the
lines it printed are the committed ones, and the layout is the committed
one (XOR empty, LEF byte-equal).

Each layout is the one before: the GDS of every flip-flop built with the
records has the geometry (XOR of every layer, empty) and the labels of the
library's build at commit fd8f09d (`make cells`, `build/gds/CELL.gds`), as
has each built before them, and its LEF (`lef.cell_lef`) is byte-equal to
the committed `cells/CELL/CELL.lef`.

## In the routed block

The dynamic design's registers are Budl's: `block/sara_regs_budl.v`
(`budl.block_synth.Registers`, the default of `python -m budl.block
--dynamic-registers`) makes every one of its 38 registers per array a Budl
falling-edge flip-flop.  The D3L, In-pair D3L and Domino arrays take the two
drawn on Metal1 alone, budl_sdfrbn_2 for every sixth register and
budl_sdfrbn_1 for the others; the library-exerciser array, which holds what
the others leave out, takes budl_sdfsbn_1, budl_sdfbbn_1, budl_edfrbn_1 and
budl_edfrbn_2 once each (registers 12, 18, 24 and 30), the rest as the
others.  Each has its scan inputs tied off, its enable on, an unused set
held off, and Q_N open.  budl_sedfrbn_1 is left out: OpenROAD's pin access
finds no access point on its SCD, which the cell's own Metal2 boxes in (row
`find-ff-pin-access`), so the library's seventeenth cell is in no routed
block (specification V6, figure `routed:library_cells_unused`).  The other
four Metal2 flip-flops sit in the exerciser once each because their pin
access is slow: OpenROAD's pin access took 867 CPU s in the run below
against 167 in an earlier `make block` of the same design with only the two
Metal1 flip-flops.

CI routes the design to the final GDS and signs it off
(`tests/signoff/test_block.py::test_dynamic_block_signs_off`, each array
placing its own cells and registers); `make block` routes it again with the
kit's registers (`block/sara_regs_kit.v`, sg13g2_dfrbpq_1 on the rising
edge), as the run sara_dynamic_budl_kit_registers.  The Q_N left open in
the block passes the kit's LVS with no waiver: the layout's extraction makes
no cell pin for a net that does not reach the parent, KLayout pairs the
schematic's pin with none, and the project's cross-reference check accepts
that only where every instance leaves the pin open (`checks.open_everywhere`,
`tests/signoff/test_open_output.py`).

block/sara.sdc counts the input and output delays from the registers'
capture edge (`SARA_CAPTURE_EDGE`, which `budl.block_synth.capture_edge`
reads from the register file's cells) and starts each array's `dyn_clk` at
the other edge, as the testbench drives it: either register set gives the
arrays' evaluation half a period.  Before, the delays counted from the
rising edge for both, which gave Budl's falling-edge registers 1.0 ns less
than the kit's for the same D3L path.

`NUM_CORES=4 taskset -c 2-5 make block BLOCK_ARGS=--reuse-orfs`
(reports/block.md as committed; every design's inputs had changed since its
last results, so ORFS's make ran each flow afresh inside the run):

| registers | instances | cell area um2 | util % | STA+SPEF slack typ / slow ns | kit DRC | kit LVS | routed Icarus | ORFS s | pin access / detailed route CPU s |
|---|---|---|---|---|---|---|---|---|---|
| Budl, block/sara_regs_budl.v (sara_dynamic_budl) | 1442 | 25516 | 54 | -0.452 / -1.316 | 0 | match | PASS, every array | 538 | 867 / 322 |
| kit (sara_dynamic_budl_kit_registers) | 1122 | 19855 | 42 | -0.326 / -1.121 | 0 | match | PASS, every array | 408 | 557 / 439 |

The kit's run shared the machine with a sign-off test's ORFS run on two
other cores, and its CPU times are the higher for it: an earlier `make
block` of the same design with the kit's registers on an otherwise idle
machine spent 151 CPU s in pin access and 158 in detailed route.

Budl's registers cost 28.5 % more cell area and 0.13 / 0.20 ns of slack:
they are scan flip-flops (a 2:1 mux before each latch pair, 38 and 40
sites for the two in most registers) standing in for the kit's plain one
(sg13g2_dfrbpq_1, 27 sites), and the flow ties each SCD and SCE low with a
tie cell of its own (300 sg13g2_tielo and 3 sg13g2_tiehi of 7.26 um2 each
in the routed netlist, 2200 of the 5661 um2 more).  The worst array of
either is the Domino one (reports/block.md, slack by array).

A trial made before budl_sdfrbn_1 and budl_sdfrbn_2 were drawn on Metal1
alone, with six of the seven flip-flops (those two then still on Metal2)
four times each,
failed the kit's DRC with 8 M2.b markers where the router's Metal2 passed the
flip-flops' own.  With the present layouts no such marker comes back: the
four Metal2 flip-flops four times each (once in each array, budl_sedfrbn_1
left out; a diagnostic run of the dynamic design on 3 cores) gave kit DRC 0,
LVS match and Icarus PASS, as does the run above with them once each.

## The build-time check against shipped cells

`python -m budl.ffcheck` (budl/ffcheck.py) reads the kit's typ Liberty at
run time and compares every budl flip-flop with every kit cell that has an
`ff` group: clocked_on, next_state, clear, preset, clear_preset_var1/2 and
the output functions must be the same boolean functions under some
matching of the pins. Pins are matched by role (the functions a pin appears
in), every matching within the roles is tried, outputs are matched too,
and the state may be described inverted, so renaming pins or writing IQ
and IQN the other way round does not hide a duplicate. A duplicate fails
the command (exit code 1), naming both cells and the pin matching;
`python -m budl.ffcheck tests/cases/flipflops/dup_sdfrbp.cdl` prints, first
of its two lines (the second names sg13g2_sdfrbp_2):

    error: tests/cases/flipflops/dup_sdfrbp.cdl:8: dup_sdfrbp duplicates the shipped sg13g2_sdfrbp_1 (...lib:29334):
    the same flip-flop with pins RN->RESET_B, DI->D, TI->SCD, TE->SCE, CK->CLK, QO->Q, QB->Q_N

`tests/cases/flipflops/dup_sdfrbp.cdl` is a real netlist (budl_sdfrbn_1
with its clock phases exchanged, so rising-edge, under other pin names);
the unit tests check that it and its inverted-state description are
refused, and that every budl flip-flop passes.

## Characterisation

`python -m budl.sequential CDL... [--netlist CELL=EXTRACTED] --corner typ --corner slow`
(budl/sequential.py) writes `budl_ff_<corner>.lib` with, per cell:

- clock-to-output arcs (timing_type falling_edge) and clear/preset arcs,
  cell_rise/fall and transitions on the kit's 7 x 7 slew x load grid
  of the cell's drive (the x2 cells on sg13g2_sdfrbp_2's loads, to 0.6 pF;
  `characterize.drive_loads`),
  internal power of the clock arcs;
- setup_falling and hold_falling of every next-state input (both edges),
  recovery_falling and removal_falling of every asynchronous pin, on a
  2 x 2 grid: the first two index values of the kit's CONSTRAINT_4x4
  (constrained pin slew x clock slew, read from its typ Liberty: 0.0186
  and 0.51636 ns); beyond the second STA extrapolates;
- min_pulse_width of both clock levels and of each asynchronous pin's
  active level (the same two points of the kit's mpw grid), the worse of the
  two clock levels for the asynchronous pins;
- input capacitance (both clock levels), leakage in four states.

Criteria: setup, hold, recovery and clock pulse width are the smallest
times at which the output still reaches its new value no later than 10 %
after its nominal clock-to-output delay (the delay with the constrained
event far away, `ConstraintJob.far`: for setup and recovery a quarter
spacing before the clock edge that opens the capturing latch, for the
clock level before the edge a whole spacing of it) and keeps it. Removal, and setup or hold of an enable
turning off before the edge or on after it, are the smallest times at which
the output stays within 10 % of the supply of its old level (the other
timing would have moved it). The asynchronous pulse width is the shortest
active pulse after which the output reaches its forced level within 10 %
of its nominal delay and keeps it. Each limit is found by bisection
sharpened by regula falsi on a continuous margin, to 3 ps
(`sequential.TOLERANCE_NS`), one ngspice run per step; all jobs of all
cells run on all cores with progress.

Why 2 x 2 and not the kit's 4 x 4 (`sequential.GRID_POINTS`): each
constraint point is a search of several ngspice runs, the full grid has
four times the points, and the runs at the kit's larger slews span longer
times; clock trees keep clock slews well under 0.5 ns, so the two
smaller slews cover the use.  The other points are a matter of compute
time, not of method: GRID_POINTS = (0, 1, 2, 3) gives the kit's grid.
The measured cost that set it is in the comment beside GRID_POINTS.

Clock-to-output runs take a maximum time step of at least
`sequential.OUTPUT_TMAX_MIN_NS`, and each output edge is followed by
`OUTPUT_SETTLE_NS` for the largest load's edge to settle; the comments
beside both constants in `budl/sequential.py` give the runs that set them.

`budl lib CELL... [--corner typ|slow]` characterises the named cells alone and puts them into
the committed Liberty files in place of their old entries. Delays
between 50 % points, slews 20-80 %, inputs shaped as budl.characterize's
pre-driver, as for the combinational cells.

### The nominal delay far from the edge: D's setup of budl_sedfrbn_1 at slow

An independent ngspice bench of the extracted cells (0.0186 ns slews) put
budl_sedfrbn_1's `setup_falling` `rise_constraint` of D at slow at 0.582
ns, where the Liberty characterised at commit c222470 had 0.524 ns.  0.582
ns is right; the characteriser measured against a nominal delay that was
itself already pushed out.

The bench `tests/cases/flipflops/sedfrbn_setup_sweep.sp` (linear ramps,
20-80 % 0.0186 ns; DE=1, SCE=0, SCD=0, RESET_B=1 and Q=0 before the edge,
the characteriser's setup case; Q unloaded) sweeps D's rising edge against
CLK's falling edge on the Magic extraction of the current layout
(`python -m budl cells budl_sedfrbn_1`, `python -m budl extract
budl_sedfrbn_1`), run as its header says; its `sweep.txt`, in part:

| D before CLK (ns) | Q captures | clock-to-Q (ps) | over the far delay |
|---|---|---|---|
| 3.0 | yes | 199.7 | 1.000 |
| 1.0 | yes | 200.6 | 1.004 |
| 0.8 | yes | 202.9 | 1.016 |
| 0.66 | yes | 208.5 | 1.044 |
| 0.64 | yes | 210.2 | 1.053 |
| 0.59 | yes | 217.8 | 1.091 |
| 0.58 | yes | 220.3 | 1.103 |
| 0.565 | yes | 225.0 | 1.127 |
| 0.525 | yes | 246.1 | 1.232 |
| 0.52 | yes | 249.8 | 1.251 |
| 0.50 | yes | 268.1 | 1.342 |
| 0.45 | yes | 388.4 | 1.944 |
| 0.44 | yes | 507.2 | 2.539 |
| 0.435 | no | | |

Interpolated in the sweep: Budl's criterion (10 % over the far delay) is
crossed at 0.582 ns, 5 % push-out at 0.646 ns, and Q is captured at all
down to 0.44 ns (not at 0.435).  10 % over the delay at 0.565 ns (225.0 ps)
is crossed at 0.523 ns: the committed number.  With SCD=1 (the deck's
`.param` line) the delays at 3.0 and 0.60 to 0.565 ns are within 0.1 ps of
these, at 0.44 ns within 0.8 ps, and Q is not captured at 0.435 ns.

Budl's own characteriser on the same netlist, the single point:

    PYTHONPATH=$PWD .venv/bin/python -c "
    import sys; from budl import characterize as ch, sequential as s, ffsim
    n, kind, pin = sys.argv[1:]; cdl = f'cells/{n}/{n}.cdl'; c = ch.conditions('slow')
    spec = ffsim.cell_spec(s.flipflop(cdl), cdl, f'build/extract/{n}/{n}.spice')
    print(s.ConstraintJob(cdl, spec, c, ch.predriver_shapes('slow', 'build/point'), kind, pin, True, 0.0186, 0.0186,
                          f'build/point/{n}_{kind}').run())" budl_sedfrbn_1 setup D

prints `value` 0.5238 ns, `nominal` 0.2286 ns at commit c2b9156 (the
committed 0.523768), and 0.5823 ns, nominal 0.2028 ns with `far`.  At
these slews a stimulus spacing is 1.130 ns, and the nominal delay was run
with D at the end of the search's wide bracket, half a spacing (0.565 ns)
before the edge: Q is 12.7 % late there (bench 225.0 / 199.7 ps,
characteriser 0.2286 / 0.2028 ns), so the limit was the point 10 % past a
late delay.  The true limit also lay beyond that end, where no search
could reach it: the bracket's passing end was measured against itself.
Not the cause: the side pins (the bench's SCD=1), the slews (both 0.0186
ns), the criterion (the bench reproduces 0.523 with the late reference),
the search (the bench's delay grows steadily as D nears the edge).

`ConstraintJob.far` now runs the nominal delay of setup and recovery a
quarter spacing before the clock's return edge, before the capturing latch
opens (1.413 ns before the edge here), and of the clock level before the
edge with that level a whole spacing long; the wide bracket reaches there
(`tests/unit/test_flipflop_views.py::test_constraint_limit_beyond_half_a_spacing_is_found`:
a made-up flip-flop whose limit lies past half a spacing).  The same
command with other cells, kinds and pins gives these points at slow,
0.0186 ns, which move by 5 ps or more:

| cell | kind, pin | committed (ns) | with `far` (ns) |
|---|---|---|---|
| budl_sedfrbn_1 | setup D | 0.524 | 0.582 |
| budl_edfrbn_2 | setup D | 0.407 | 0.414 |
| budl_sdfsbn_1 | setup SCE | 0.420 | 0.426 |
| budl_sdfbbn_1 | setup SCE | 0.409 | 0.415 |
| budl_edfrbn_2 | pulse_clock_before CLK | 0.484 | 0.507 |
| budl_sdfsbn_1 | pulse_clock_before CLK | 0.467 | 0.480 |
| budl_sdfbbn_1 | pulse_clock_before CLK | 0.438 | 0.445 |
| budl_edfrbn_1 | pulse_clock_before CLK | 0.426 | 0.432 |
| budl_sedfrbn_1 | pulse_clock_before CLK | 0.413 | 0.419 |

(`pulse_clock_before` is CLK's `min_pulse_width` `rise_constraint`, the
high level.)  The committed Liberty was re-characterised with `far`:
`budl lib` on the seven flip-flops and the x2 and x4 cells, `-j 6`
(typ 2546 s, slow 2187 s, six cores of this machine beside other runs),
merged into lib/ with every other cell's entry as it was; at slow its
entries at the nine points above are the "with `far`" column, to the
millisecond.

## Verilog models

`budl.views.verilog` writes each flip-flop's model from its `*.FF` line:
an edge-triggered block loading next_state, a level-sensitive block for
clear and preset (so that releasing one while the other holds is
modelled), clock-to-output and clear/preset paths, `$setuphold` for every
next-state input, `$recrem` for every asynchronous pin and `$width` for
both clock levels and each asynchronous pin, conditioned on the
asynchronous pins being off, all toggling a notifier that makes the state
unknown. Icarus Verilog parses the timing checks but does not evaluate
them ("Timing checks are not supported"); they act in simulators that do,
with SDF. The tests compare each model in Icarus with the function along a
random sequence of 200 cycles (`tests/unit/test_flipflop_views.py`).

## Yosys

`dfflibmap` cannot use these cells: every one has a scan or an enable
input, and dfflibmap only maps cells whose next_state is a single pin.
`lib/budl_ff_map.v` is a techmap for the four falling-edge cell types that
`dfflegalize` is told to produce:

    synth -top top -flatten
    # budl's falling-edge flip-flops: make every falling-edge FF one of four types ...
    dfflegalize -cell $_DFF_NN0_ x -cell $_DFFE_NN0P_ x -cell $_DFF_NN1_ x -cell $_DFFSR_NNN_ x \
        t:$_DFF_N* t:$_DFFE_N* t:$_DFFSR_N* t:$_DFFSRE_N*
    # ... and map them onto budl cells
    techmap -map lib/budl_ff_map.v
    # rising-edge flip-flops and logic: the kit's cells as usual
    dfflibmap -liberty $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    abc -liberty $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

The selection (`t:$_DFF_N*` ...) keeps dfflegalize off rising-edge flops,
which it would otherwise turn into falling-edge ones with a clock inverter.
dfflegalize adds inverters for active-high resets and enables, turns a
plain flop into one with its reset tied off, and unmaps an enable that no
budl cell has (enable with set) into a multiplexer. The map gives:

| Yosys cell | budl cell |
|---|---|
| `$_DFF_NN0_` (falling clock, active-low reset to 0) | budl_sdfrbn_1, SCE and SCD tied low |
| `$_DFFE_NN0P_` (the same with an active-high enable) | budl_edfrbn_1 |
| `$_DFF_NN1_` (active-low set) | budl_sdfsbn_1, scan tied off |
| `$_DFFSR_NNN_` (active-low set and reset; reset wins) | budl_sdfbbn_1, scan tied off |

Scan cells in their scan role (and budl_sedfrbn_1, whose scan and enable
are both used) come from a DFT tool or explicit instantiation. Run Yosys
with `TMPDIR=/tmp` (abc hangs with a long TMPDIR on this machine).
`tests/unit/test_flipflop_views.py` maps a design with two enable
flip-flops with reset on the falling edge and checks the mapped netlist
against the RTL in Icarus.
