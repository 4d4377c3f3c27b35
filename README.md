# Budl

A standard-cell library for the IHP SG13G2 open 130 nm kit, and the generator that builds it
from hand-written transistor netlists (CDL): layout, LEF, Liberty (typ and slow), Verilog,
CDL and a datasheet per cell.  The cells are the qmux (F = Ci1·In1 + Ci2·In2) of Rafati,
Fakhraie and Smith, "A 16-Bit Barrel-Shifter Implemented in Data-Driven Dynamic Logic (D3L)"
(Sections IV-B to IV-D), in static, data-driven dynamic (D3L) and Domino form, the D3L control
interface of its Fig. 5(b), and the flip-flops that bound a D3L shift/rotate array.

## Two commands

```sh
make          # set up the venv, build every cell, sign it off, write the views and Liberty
make test     # fast unit tests, then the sign-off run (rebuilds the cells, kit DRC/LVS, faults)
```

`.ci/run` first times a fixed single-core workload (`make calibrate`: one ngspice run of an
inverter chain of the kit's devices and one pure-Python loop, each the fastest of three repeats,
`budl/calibration.py`), since CI hosts differ in speed.  It ends with a table of the test run's
stages and their times (`make stages`), each in minutes and, beside them, in calibration units
(the stage's seconds over the workload's; `docs/parallel.md`), with the calibration figure above
it, then the unmet list (`make unmet`): every row of `targets.toml` that this run's evidence does not meet.
`targets.toml` has a row for every id of the specification (`../shared/specification.md`: cell widths,
clock-to-Q against the kit, the characteriser's error against the kit, the routed block against the
kit alone, CI's time on two cores), each with the evidence that meets it: tests that must have run
and passed (pytest's JUnit XML under `build/junit/<run>/`), stages that must have passed
(`build/stages.jsonl`), and figures measured by the flow (`budl/figures.py`: sites from
`build/cells.json`, clock-to-Q from the Liberty `make lib` wrote under `build/lib/`, pin access
from the LEF that `make views` or the sign-off wrote, the JSON the flow's steps record under
`build/figures/`) with their thresholds.  Evidence is the latest run's alone: each invocation of
`make` is one run (`BUDL_RUN`, set once by the Makefile, or by `.ci/run` for the whole of CI), and
every stage, JUnit file, figure record and `build/cells.json` row carries it, so a kept `build/`
lends nothing of an earlier run to a later, partial one (`tests/unit/test_run_evidence.py`).  The
committed `lib/` and `lef/` are what a run compares against, never evidence: a row that needs
Liberty or LEF written is unmet until the run wrote it (CI's `make test` characterises nothing, so
the rows judged on a fresh characterisation, ff-clk2q-*, C8d and C8e, say "make lib").  A row
leaves the list only by evidence; the thresholds are held as stated by `tests/unit/test_unmet.py`.  The list is a record, not a gate: `make release`
(lef/, lib/, verilog/, cdl/, the GDS and datasheets as `build/release/budl-<version>.tar.gz`)
refuses, naming the rows, while it holds any.

The machine must have the kit at `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`), `$PYTHON_EXE`
(the Python whose KLayout runs the kit's `run_drc.py` / `run_lvs.py`, default
`/opt/eda/bin/python3`), and Magic, ngspice, Icarus, Yosys, OpenSTA and OpenROAD on `PATH`.
Python 3.11 packages are pinned in `requirements.txt` and installed into `.venv` by `make`.
`.ci/run` installs the Debian packages it needs (`make`, `time`, `libexpat1`), stops at once if a preinstalled
tool, the kit or ORFS is missing, and runs `make calibrate`, then `make test`, on a clean clone (a
calibration that fails, its ngspice run missing or unread, fails CI, naming why); it needs no HOME (pip
keeps no cache; Matplotlib, KLayout and Yosys keep their files under `build/`).
No test is skipped: a test that needs a missing tool fails, naming it (`tests/unit/test_no_skips.py`
keeps it so).

Other targets: `make cells` (layouts; the kit's LVS and DRC on the candidates, smallest first, until one passes), `make drc`
(every built cell, and the all-with-all abutment array: every cell beside every other and
beside eight shipped cells, in R0 and MY, each row with its mirror in X sharing VDD,
`reports/abutment.md`), `make lvs` (each cell against its CDL, and called by position in its LEF's port order), `make xor` (no cell equals a shipped cell), `make lib`
(Magic extraction, then characterisation at tt 1.20 V 25 C and ss 1.08 V 125 C),
`make views` (LEF with antenna areas from the layout, Verilog, CDL, datasheets, and
`reports/pins.md`: pins with a Via1 landing on the platform's Metal1 x-tracks), `make block` (the shift/rotate block: Yosys and
OpenSTA, ORFS with the kit's DRC/LVS of the final GDS, routed simulation, D3L against Domino in
ngspice; `NUM_CORES` caps the cores, `python -m budl.block --help` for `--registers`,
`--dynamic-registers`, `--reuse-orfs`; a run that leaves a part out (`--no-orfs`, `--no-spice`, fewer
`--orfs-designs`, a design skipped for a missing view) exits 1 and its report opens with what was
not run and why; four runs reach the final GDS: the static version on the kit alone and with
Budl's cells, and the dynamic design, the D3L, In-pair D3L, Domino and library-exerciser arrays
side by side in one block (the exerciser is the array built of the x2 and x4 cells that the others
leave out), each array with its own registers, control and dyn_clk and checked on its own by the
testbench, its registers Budl's falling-edge flip-flops (`block/sara_regs_budl.v`, the default:
the two drawn on Metal1 alone in every array, four of the other five once each in the exerciser),
and the same design with the kit's registers for comparison; block/sara.sdc counts the I/O delays
from the registers' capture edge: docs/flipflops.md, In the routed block),
`make d3l` (D3L against Domino on the extracted cells, `reports/d3l_vs_domino.md`),
`make unit`, `make signoff` (the sign-off tests run in parallel with pytest-xdist, the long ones
first, each ORFS block run on its worker's share of the cores: `docs/parallel.md`; whether every
library cell sits in a signed-off routed block, V6, is the unmet list's figure
`routed:library_cells_unused`, read from the runs' records), `make kpex`
(klayout-pex in `build/kpex-venv`, made with `python3.12` or pyenv's 3.12, `KPEX_PYTHON=` to choose
another; the sign-off tier installs it).

Cells are listed in `cells/library.txt`; a CDL in `cells/` that is not listed there is work in
progress.  The seven flip-flops (falling-edge scan, set/reset and enable flip-flops that bound
the D3L array, `docs/flipflops.md`) are built, DRC- and LVS-clean, simulated after extraction
and characterised at typ and slow with setup, hold, recovery, removal and pulse-width tables.
`make cells` first refuses any flip-flop equal in function to a shipped one (`budl.ffcheck`).
`budl lib CELL...` re-characterises the named cells alone and replaces their entries in `lib/`.
`lib/budl_ff_map.v` maps Yosys's falling-edge flip-flops onto them (`docs/flipflops.md`).

## What is where

| path | what |
|---|---|
| `cells/<cell>/<cell>.cdl` | the hand-written netlist: the LVS reference and the source of everything else (`*.PININFO`, `*.FUNCTION`, `*.PRECHARGE`, `*.FF` lines; `*.SPREAD`, the sites a flip-flop's layout is spread by first, as measured; `*.METAL1`, a flip-flop's Metal1-only placement as `budl synth --metal1-sites` found it) |
| `cells/<cell>/<cell>.lef`, `lef/budl.lef` | LEF written from the layout |
| `lib/budl_typ_1p20V_25C.lib`, `lib/budl_slow_1p08V_125C.lib` | Liberty from the extracted layouts |
| `lib/budl_ff_map.v` | Yosys techmap of falling-edge flip-flops onto Budl's |
| `verilog/budl.v`, `cdl/budl.cdl` | models with specify blocks; all CDL in one file |
| `reports/` | short committed reports: `cells.md`, `abutment.md`, `pins.md`, `characterizer_validation.md`, `d3l_vs_domino.md`, `block.md` |
| `docs/` | `flipflops.md` (the flip-flops: function, layout, characterisation, Yosys mapping), `parallel.md` (how the commands share the cores, one run folder per worker) |
| `build/` | everything rebuilt: GDS, DRC/LVS runs, extraction, datasheets, plots (not committed) |

The package `budl/` has one job per module:

| module | job |
|---|---|
| `tech.py` | the technology: every rule value read from the kit's rule table (`sg13g2_tech_default.json`), or, for the few values the maximal deck hard-codes, from the deck's own rule messages; layers from the kit's `sg13g2.lyp`; `budl tech --dump` lists each value with its rule name |
| `template.py` | the frame: 3.78 um rows, 0.48 um sites, rails, ties under the rails, NWell and pSD edges measured on the kit's inv_1 so that cells abut; the frame rule at the sides (every other shape half its layer's spacing from the left and right edges, wide Metal1 M1.e less M1.b/2), which the engines draw to and the build checks |
| `netlist.py` | CDL reader; every error names file and line |
| `place.py` | folding and beam-search placement of the pMOS and nMOS rows (diffusion sharing) |
| `route.py` | grid router on GatPoly and Metal1 (Metal2 only as a last resort); source/drain contacts placed by the router; rip-up and reroute; pins as router terminals, each pad a Via1 landing centred on a Metal1 x-track of the platform (`make_tracks.tcl`); obstacles beyond the sides keep the frame rule |
| `route_kernels.py` | the router's inner loops compiled with numba: the step tables (which steps crowd which, what the fixed geometry forbids), the marks of routed nets, the cheapest-path search |
| `pool_route.py` | the router of flip-flop-sized cells: negotiated congestion over a pool of whole routes, the choice from the pool made by CP-SAT |
| `engines/native.py`, `engines/lclayout_engine.py` | the two layout engines behind one interface |
| `build.py` | both engines per cell, the smallest clean result kept: kit LVS per cell, then kit DRC once on an array of every cell's preferred candidate |
| `checks.py`, `extract.py` | kit DRC/LVS, XOR against the kit, Magic (or klayout-pex) extraction |
| `shared.py` | results made once and read by several processes: entries named by the hash of their inputs, made under a lock and renamed into place (the sign-off's shared extractions and ngspice runs) |
| `positional.py` | the positional LVS (D7): the cell placed in a top cell with its pins labelled, called by an X line in its LEF's port order |
| `abutment.py` | the all-with-all abutment array: sides of like shapes grouped, every pair of sides chained into rows, markers attributed to the cells they touch |
| `spice.py`, `characterize.py`, `characterize_dynamic.py`, `sequential.py` | ngspice runner and NLDM characterisation |
| `liberty.py`, `liberty_dynamic.py`, `views/` | Liberty, LEF, Verilog, CDL, datasheet writers |
| `dynamic.py`, `d3l_measure.py`, `d3l_report.py` | the dynamic cells' pass marks and the D3L-versus-Domino measurements |
| `block.py`, `block_synth.py`, `block_orfs.py`, `block_dynamic.py`, `block/` | the SARA block (the 16-bit shift/rotate block, P1-P4): Yosys/OpenSTA/Icarus, ORFS and the kit's sign-off, the routed array in ngspice |
| `stages.py`, `calibration.py`, `figures.py`, `unmet.py`, `release.py` | the timed stages of `make test`, the host's calibration figure, the measured figures, the unmet list against `targets.toml`, `make release` |

## Choices, and where a named package was not served

- **LibreCell lclayout**: PyPI serves it as `lclayout` (0.0.18, pinned in `requirements.txt`);
  the `librecell-layout` name is an empty shim (0.0.23) or does not build (0.0.16).  The venv
  keeps klayout 0.29.12 because lclayout crashes with klayout 0.30.  lclayout runs with its SMT
  placer, a fixed hash seed and address randomisation off (`setarch -R`), for repeatable results.
  Its results go through the same checks; the build keeps the smaller clean layout of the two
  engines and says which in `reports/cells.md` (`make cells`).  There it lays out budl_qmux_1 and
  budl_qmux_2 (8 and 9 sites, as the native engine does) with every one of their 5 signal pins off
  the platform's Metal1 x-tracks, so neither goes on to the kit's DRC and LVS, and it fails on the
  other cells: the native engine carries the library.
- **Extraction**: Magic is the default (the kit's own magicrc, output devices as
  `sg13_lv_nmos/pmos`).  klayout-pex 0.6 (`--2.5D`, Python 3.12 venv in `build/kpex-venv`,
  `requirements-kpex.txt`, installed by `make kpex`) is selectable with `budl extract --engine kpex`;
  the sign-off tests run it on a kit cell against Magic.  Its Magic mode refuses the Magic 8.3.629
  on this machine.
- **Liberty reproduction**: the characteriser reproduces the kit's own a22oi_1 and inv_1 tables
  (`python -m budl.characterize --validate`, `reports/characterizer_validation.md`); the input
  edge is an inverter-shaped ramp scaled to the table's 20-80 % slew.
- **Metal1 only inside cells**: OpenROAD's detailed router did not converge around cells with
  horizontal Metal2 inside them (Metal2 is the platform's first vertical layer), so the native
  router draws every cell of the library on GatPoly and Metal1 alone, as the kit's cells are:
  the contact on a signal source/drain is placed by the router (any row of the diffusion, so
  Metal1 passes over the rest of it), supply stubs are tried with one contact at the rail's end
  first, and a placement that does not route is opened up one site at a time between the
  columns where rip-ups clustered (at most `MAX_OPENINGS` sites), the narrowest candidate of the
  `M1_PLACEMENTS` cheapest placements tried first (`budl/engines/native.py`).  Metal2 remains a
  last resort; no cell below flip-flop size uses it
  (`tests/signoff/test_layout_faults.py::test_cells_leave_metal2_to_the_block_router`).
- **Flip-flops** (`LARGE_CELL` devices or more) take another path (`native._synthesize_large`): placed for
  track demand, with a transmission gate's pMOS and nMOS in one column of split gates, spread
  evenly by a few sites, and routed by `budl.pool_route`: PathFinder-style negotiation, whose
  every route joins a pool from which OR-Tools' CP-SAT (`ortools` 9.12, PyPI) picks one route per
  net with no two nets too close.  This path uses Metal2 from the start, for 6 to 12 nets of a
  flip-flop, declared as OBS in the cell's LEF (`docs/flipflops.md`, Layout).  lclayout refuses
  cells of its `MAX_DEVICES` or more at once.
  CP-SAT's choices were most of a flip-flop's build, so a flip-flop's CDL records them: a
  `*.CHOICE` line per choice holds the route each net took and a key that seals the choice's
  model (pool, hint, crowding, the model's code, the solver's version and settings) with that
  answer.  Where the key is the one the router computes, the build takes the recorded routes
  instead of solving the same model again, so the layout is the one CP-SAT gives; any other
  record is stale, and the build says so (the CDL's file and line), lets CP-SAT choose and prints
  the lines to record (`budl cells` and `budl synth` print them).
  A flip-flop whose CDL has a `*.METAL1` record is instead routed on Metal1 alone, on a placement
  with its pMOS/nMOS joins untangled and nets across a drain wall dear, spread and opened as
  recorded; `budl synth CDL -o OUT.gds --metal1-sites N` searches for such a record (openings
  moved one site at a time to where the router clashed, `native.metal1_search`).  A flip-flop's
  designer may fix its floorplan instead, in `*.COLUMNS` lines: the columns left to right, each
  `PMOS/NMOS` with each device's diffusion nets in the order they stand,
  `left:DEVICE:right` or `-` (`budl/netlist.py` says it in full).  The engine then places those
  columns as written, each as near its neighbour as the rules allow (`place.place_columns`),
  spreads and opens them by the `*.METAL1` record and routes them on Metal1 alone; a record that
  names a device that is not there, leaves one out, gives a device nets it does not have, or
  pairs two devices that share neither gate nor diffusion is refused with its file and line.  On that path
  every device stands against the channel rather than its rail (`Geometry(rail_lanes=True)`),
  as the kit's flip-flops set their narrow devices back: beside each rail two GatPoly lanes run
  under the narrow devices and cross the supply stubs, which no source/drain join between the
  rows does, and a gate is reached at its rail-side end as well as in the channel; the channel
  itself, now as wide in every column, gets a GatPoly row Gat.d from each row's Activ, so that
  two nets can cross a drain wall there one above the other.  budl_sdfrbn_1 and budl_sdfrbn_2
  carry a record and route so, at their 38 and 40 sites with no Metal2 or Via1 (`budl synth
  cells/CELL/CELL.cdl -o OUT.gds`: 9 and 16 sweeps, 11 and 6 s with their `*.CHOICE` lines):
  their circuit gives each latch its own `c1` inverter (docs/flipflops.md, Circuit), since with
  one `c1` for both latches the two clock phases must cross each other between the master's
  transmission gate and its clocked feedback.  That crossing stopped every floorplan of the
  one-`c1` circuit: by the search at 38 sites (`--metal1-sites 38`, on the code of commit
  ab5d0e2) at 1 clashing pair (c1/cn), and at 44 sites still at 1, so width was not what was
  missing; by floorplans written from the circuit (`*.COLUMNS`, about 90 routings over
  floorplans, spreads and openings) at 1 as well, and the same record spread to 40, 42, 44 and
  46 sites (at commit 6b04fca) still ends with c1/cn.  The other five flip-flops keep their
  Metal2 (row ff-metal1-only): with c1 per latch and other circuit variants, about 380 further
  routings (`budl synth` and the same router drawing its plan; the router of commit 6b04fca,
  unchanged since) left budl_edfrbn_1 at 1 clashing pair at 38 sites,
  budl_sdfsbn_1 at 1 at 39 to 41, budl_sedfrbn_1 at 1 at 43, budl_edfrbn_2 at 2 at 43 and
  budl_sdfbbn_1 at 5 at 36; the best record of each is kept in `tests/cases/finds/`, its circuit
  checked in budl.ffsim's functional run (rows
  find-ff-metal1-clock-crossing and find-ff-metal1-set-and-enable say what clashes and why).
- **No clock decides a layout**: every search is bounded by a count, so a cell comes out the
  same on a fast machine and on a loaded one, with any number of processes: the native engine
  stops after `MAX_PLACEMENT_TRIES` placement tries (`budl/engines/native.py` says how that
  count was chosen), the router after `Router.RETRIES` rip-ups per net, `pool_route` after
  `SWEEPS` sweeps, and CP-SAT runs one seeded worker to a deterministic work limit (so that its
  answer to one model is one answer, which a `*.CHOICE` record may hold).  lclayout's
  only time limit is a hang guard (`HANG_GUARD_S`, whose comment in
  `budl/engines/lclayout_engine.py` gives its reason) that fails the cell's build by name rather
  than hand the cell to the other engine.  `tests/unit/test_no_clock.py` finds any clock read in
  the engines and what they import; `tests/signoff/test_repeatable_build.py` builds three cells
  with one pinned process and with two at once (`budl cells --build DIR`) and compares their
  LEF and geometry with `build/`.

## Checks and planted faults

A check is trusted only once a planted fault has made it fail: a doctored copy of the real input,
given to the real check, which must reject it.  Below are the checks that `make test` runs on the
cells, their views, their timing and the block, and those that judge the run itself; first those
that have a planted fault today, with the test that plants it, then those that have none, each a
row of the unmet list (`targets.toml`) until a test gives it one.  A planted fault is never a
switch of the product: the Metal1-spacing fault is a patch (`tests/cases/faults/`) applied to a
copy of the kit's rule table in a kit tree that `budl synth` is given through `PDK_ROOT`.

| Check | Planted fault it rejects | Test |
|---|---|---|
| Kit DRC of a cell, errors counted from the `.lyrdb` (`make drc`, V2) | budl_qmux_1 regenerated by `budl synth` from a kit whose rule table has M1.b at 0.11 um instead of 0.18 um: M1.b markers, none from the same kit tree unpatched (F3, D1) | `tests/signoff/test_layout_faults.py::test_metal1_spacing_below_the_rule_is_caught` |
| | a Metal1 box of the kit's a22oi_1 moved 60 nm towards its neighbour, checked with two clean cells in one run: M1.b on that cell alone (Magic's DRC agrees) | `tests/signoff/test_kit_checks.py::test_drc_of_many_cells_in_one_run_maps_violations_back` |
| | a Metal1 square below M1.a in the routed kit-only block | `tests/signoff/test_block.py::test_routed_kit_block_signs_off` |
| All-with-all abutment array (`make drc`, T1) | a Metal1 box 0.05 um from budl_qmux_1's right edge (at 0.09 um, half M1.b, none); the kit's inv_1 with its frame cut from 3 sites to 2 | `tests/signoff/test_layout_faults.py::test_all_with_all_array_catches_metal1_near_the_side`, `tests/signoff/test_kit_checks.py::test_abutment_catches_drawing_outside_the_frame` |
| The frame rule at the sides, on every candidate | Metal1 one grid step nearer a side than half M1.b, on either side; Metal1 outside the frame | `tests/unit/test_abutment.py::test_metal1_a_grid_step_nearer_fails_on_either_side`, `tests/unit/test_abutment.py::test_metal1_outside_the_frame_fails` |
| A flip-flop's `*.CHOICE` record taken only where its key seals the choice (`make cells`) | budl_qmux_1's choice over its first pool recorded, then one net's route number changed, or the key: CP-SAT chooses, to the routes of a routing without the record, and the record's file and line are named; the unchanged record routes it with no CP-SAT run, to the same routes; a CDL record with a bad key, item, sweep or net, or two of one sweep, fails naming file and line | `tests/unit/test_pool_route.py::test_a_stale_record_gives_way_to_cp_sat`, `tests/unit/test_pool_route.py::test_a_recorded_choice_is_taken_without_solving`, `tests/unit/test_netlist.py::test_bad_netlist_names_file_and_line` |
| The build's choice of candidate (`make cells`) | a candidate refused by DRC or LVS; a DRC marker in no candidate cell | `tests/unit/test_build_choice.py::test_a_candidate_refused_by_drc_gives_way_to_the_next`, `tests/unit/test_build_choice.py::test_a_candidate_refused_by_lvs_never_reaches_drc`, `tests/unit/test_build_choice.py::test_a_drc_marker_in_no_cell_fails_the_build` |
| Kit LVS against the hand CDL (`make lvs`, V3) | gate contacts removed (D2); an inner node cut and two inputs of the D3L qmux swapped (D3); the kit's a22oi_1 with inputs swapped on two transistors, port names swapped, a port label removed; D and SCD swapped on the devices of budl_sedfrbn_1 and of each scan flip-flop whose CDL carries its floorplan, budl_sdfrbn_1 and budl_sdfrbn_2 (F1); two nets of a flip-flop swapped in the block's CDL; in the dynamic block's CDL, one of the library exerciser's budl_qmux_4 made a budl_qmux_2 and one budl_d3lqmux_2 a budl_d3lqmux_1 (same pins and function, another drive) | `tests/signoff/test_layout_faults.py::test_removed_gate_contacts_are_caught`, `tests/signoff/test_layout_faults.py::test_cut_inner_node_is_caught`, `tests/signoff/test_layout_faults.py::test_swapped_inputs_of_an_asymmetric_cell_are_caught`, `tests/signoff/test_kit_checks.py::test_lvs_catches_inputs_swapped_on_two_transistors`, `tests/signoff/test_kit_checks.py::test_lvs_catches_swapped_port_names`, `tests/signoff/test_kit_checks.py::test_lvs_catches_a_missing_port_label`, `tests/signoff/test_flipflops.py::test_d_and_scd_swapped_in_a_scan_flipflop_fail_lvs`, `tests/signoff/test_block.py::test_routed_kit_block_signs_off`, `tests/signoff/test_block.py::test_dynamic_block_signs_off` |
| Kit LVS of device sizes (D6) | on budl_qmux_1, budl_d3lqmux_1 and budl_sdfrbn_1: one card of a copy of the CDL with W one grid step wider, one with L one step longer, and one gate's Activ one step wider in a copy of the layout (the same W in the other unit, 0.74u as 740n, matches); on budl_qmux_1, W wider by 1.05e-6 of itself (0.95e-6 matches) | `tests/signoff/test_lvs_damage.py::test_a_grid_step_in_w_or_l_fails_lvs`, `tests/signoff/test_lvs_damage.py::test_the_lvs_tolerance_is_relative_one_in_a_million` |
| The library's checks, one bad cell among many (`make lvs`, `make xor`, `make drc`'s array of every cell, each on a copy of the built library given with `--build`) | budl_d3lqmux_1 with one gate's Activ a grid step wider: LVS 16 of 17 match; budl_qmux_2 replaced by the kit's a22oi_1 under its name: XOR; budl_qmux_4 with one Metal2 square under M2.d: one marker (the abutment array stood in for by a clean one): each command fails, naming that cell and no other | `tests/signoff/test_one_bad_cell.py::test_lvs_of_the_library_names_the_one_bad_cell`, `tests/signoff/test_one_bad_cell.py::test_xor_of_the_library_names_the_one_shipped_cell`, `tests/signoff/test_one_bad_cell.py::test_drc_of_the_library_names_the_one_cell_with_a_marker` |
| Positional LVS: each cell placed in a top cell with its pins labelled, and called by an X line in the port order of its LEF and Verilog model, two levels in the deck's strict port mode (`make lvs`, D7) | a copy of the cell's CDL with two ports swapped in its `.SUBCKT` line, which the single-cell LVS matches: VDD and VSS of budl_qmux_1, Ci1 and In1 of budl_d3lqmux_1, Ci1o and CLK of budl_d3lif_1, D and SCD of budl_sdfrbn_1, each beside the cell's own CDL, which passes; Ci1 and In1 of budl_qmux_1 swapped, through `budl lvs`, which fails naming the cell; each swap's only reasons are the two ports' mismatch, each port wired where the schematic has the other; a port added to budl_qmux_1's `.SUBCKT` line, which the X line lacks (KLayout's pin count error named); a LEF or Verilog model missing, cut short, garbled, or in another order | `tests/signoff/test_positional_lvs.py::test_two_ports_swapped_in_the_subckt_line_fail_the_positional_lvs`, `tests/signoff/test_positional_lvs.py::test_budl_lvs_fails_a_cell_whose_cdl_has_two_ports_swapped`, `tests/signoff/test_positional_lvs.py::test_a_port_the_lef_lacks_fails_naming_the_pin_count`, `tests/unit/test_positional.py::test_a_missing_or_garbled_view_fails_naming_the_file` |
| XOR against every kit cell (`make xor`, V9) | a kit cell renamed; a kit cell mirrored | `tests/unit/test_checks.py::test_xor_finds_a_renamed_kit_cell`, `tests/unit/test_checks.py::test_xor_finds_a_mirrored_kit_cell` |
| No Via1 or Metal2 below flip-flop size | a Metal2 box added to budl_qmux_1 | `tests/signoff/test_layout_faults.py::test_cells_leave_metal2_to_the_block_router` |
| LEF against the layout (D4) | a pin moved off its shape; ANTENNADIFFAREA left out, ANTENNAGATEAREA halved; SIZE changed, a pin removed | `tests/unit/test_views.py::test_lef_check_catches_a_moved_pin`, `tests/unit/test_views.py::test_lef_check_catches_a_missing_antenna_area`, `tests/unit/test_views.py::test_lef_check_catches_size_and_missing_pin` |
| Pin access on the platform's Metal1 x-tracks, pins clear of the sides (T2) | a pin of budl_qmux_1 moved 0.05 um off its only track; a landing a grid step off the track; a pin a grid step nearer a side than allowed | `tests/unit/test_abutment.py::test_pin_access_catches_a_pin_moved_off_its_track`, `tests/unit/test_abutment.py::test_a_landing_a_grid_step_off_the_track_does_not`, `tests/unit/test_abutment.py::test_pins_near_sides_at_the_limit` |
| Liberty against Liberty, number by number (V7 for budl_qmux_1) | one delay halved (D5); a cell missing; one number a hair past 2 % of the reference plus its floor, above or below (a delay point, a capacitance, a fall_capacitance at its 1e-5 pF floor, a leakage; a hair inside passes); nan or inf in a table or a capacitance, one entry among good ones or the whole table, on either side, in the numbers or in a copy of the file (refused naming file and line) | `tests/unit/test_liberty.py::test_halved_delay_is_caught`, `tests/unit/test_liberty.py::test_missing_cell_is_reported`, `tests/unit/test_extremes.py::test_liberty_comparison_names_the_one_number_past_its_tolerance`, `tests/unit/test_garbled_liberty.py::test_a_number_that_is_not_finite_fails_the_comparison_on_either_side`, `tests/unit/test_garbled_liberty.py::test_a_table_value_that_is_not_finite_fails_naming_file_and_line` |
| Keeper hold mark (M2) | the keeper loop cut in each dynamic cell's netlist, and in budl_d3lqmux_1's layout, re-extracted (F2), each beside the good cell in the same test | `tests/signoff/test_dynamic_marks.py::test_keeper_hold`, `tests/signoff/test_extracted.py::test_keeper_cut_in_the_layout_fails_hold` |
| Crowbar mark (M3) | each precharge pMOS of each dynamic cell (Domino's clock pMOS too) shorted in turn, against the cell extracted from its layout; a netlist given as its own reference is refused | `tests/signoff/test_dynamic_marks.py::test_no_crowbar`, `tests/unit/test_dynamic_netlists.py::test_crowbar_mark_refuses_the_measured_netlist_as_its_reference` |
| Re-simulation of a committed table point within 10 % (V8) | a Liberty copy with the checked delay table halved, every characterised cell at typ and slow; for each flip-flop a copy with the Q delay halved and one with D's setup lowered by twice its tolerance; the D3L evaluation table halved; the kit's inv_1 cell_rise halved (D5) | `tests/signoff/test_extracted.py::test_one_arc_per_cell_resimulated_within_10_percent`, `tests/signoff/test_extracted.py::test_flipflop_liberty_resimulated_within_10_percent`, `tests/signoff/test_dynamic_liberty.py::test_halved_delay_is_caught`, `tests/signoff/test_characterize.py::test_halved_delay_would_be_caught` |
| Flip-flop function in ngspice, every mode | D and SCD swapped on the devices of budl_sedfrbn_1 and of each scan flip-flop whose CDL carries its floorplan, budl_sdfrbn_1 and budl_sdfrbn_2 (F1) | `tests/signoff/test_flipflops.py::test_d_and_scd_swapped_in_a_scan_flipflop_fail` |
| Setup and hold search criterion | 20 ps inside the value found | `tests/signoff/test_flipflops.py::test_constraint_point_meets_its_criterion` |
| No flip-flop duplicates a shipped one (`make ffcheck`, C7h) | a netlist of sg13g2_sdfrbp_1's function under other pin names, also described by its inverted state | `tests/unit/test_flipflop_function.py::test_a_netlist_equal_to_sdfrbp_1_is_refused`, `tests/unit/test_flipflop_function.py::test_the_duplicate_is_refused_when_described_by_its_inverted_state`, `tests/unit/test_flipflop_function.py::test_ffcheck_command_fails_on_the_duplicate` |
| Verilog models against the function in Icarus (C8c) | an AND turned OR in budl_qmux_1's model; a flip-flop model on the wrong edge, with D and SCD swapped, with clear setting | `tests/unit/test_views.py::test_icarus_check_catches_wrong_model`, `tests/unit/test_flipflop_views.py::test_icarus_check_catches_a_damaged_model` |
| Committed block vectors equal to the model's (P2) | a copy with one expected word changed (the first, a middle or the last vector): that vector alone named by file and line; a copy with one vector left out | `tests/unit/test_shifter_model.py::test_one_changed_word_among_the_committed_vectors_is_named`, `tests/unit/test_shifter_model.py::test_a_vector_left_out_is_counted` |
| The block's testbench in Icarus (P2), each array of a design judged on its own | vectors of a shifter that rotates where it should shift; one wrong connection in each routed static netlist, and in each of the four arrays of the routed dynamic netlist (that array fails, the other three pass); in the library exerciser's array, two inputs of one instance exchanged, for each of its six Budl cell kinds in turn (the exerciser fails, the others pass); the 384 vectors on the RTL with one expected word wrong, the first or the last: 1 of 384 fails; a design whose arrays do not all print a pass | `tests/signoff/test_block.py::test_testbench_catches_a_wrong_shifter`, `tests/signoff/test_block.py::test_routed_kit_block_signs_off`, `tests/signoff/test_block.py::test_static_budl_block_signs_off`, `tests/signoff/test_block.py::test_dynamic_block_signs_off`, `tests/unit/test_verdicts.py::test_testbench_fails_one_wrong_vector_among_all`, `tests/unit/test_block_flow.py::test_the_dynamic_design_passes_only_where_every_array_passes` |
| The unmet list | a figure just past its threshold; a named test failed in one parametrisation; a stage failed; a failed test beside a figure past its target (both listed) | `tests/unit/test_unmet.py::test_a_figure_just_inside_passes_and_just_past_is_listed`, `tests/unit/test_unmet.py::test_a_named_test_must_have_run_and_passed_in_every_parametrisation`, `tests/unit/test_unmet.py::test_a_stage_must_have_run_and_passed`, `tests/unit/test_unmet.py::test_a_failed_test_and_a_figure_past_its_target_are_both_listed` |
| The unmet list's evidence is the latest run's (`budl.stages`: one run per invocation of `make`) | an earlier run's passing JUnit XML and stage beside a later run's other stage; an earlier run's figure record and `build/cells.json` rows; stage records without a run; the committed `lib/` with no Liberty written by the run; no build at all (every row of `targets.toml` listed) | `tests/unit/test_run_evidence.py`, `tests/unit/test_unmet.py::test_clock_to_q_ratio_reads_no_committed_liberty` |
| Clock-to-Q ratio and pin access measure only what they can judge | one NaN in Q's cell_rise or cell_fall, first or last point (no value, naming file and line); the kit's LEF, which holds none of the library's cells; a LEF lacking one cell; no signal pin | `tests/unit/test_unmet.py::test_clock_to_q_ratio_of_a_table_holding_nan_measures_nothing`, `tests/unit/test_run_evidence.py::test_pin_access_of_a_lef_without_the_librarys_cells_measures_nothing`, `tests/unit/test_run_evidence.py::test_pin_access_of_one_missing_cell_names_it`, `tests/unit/test_run_evidence.py::test_pin_access_over_no_signal_pin_measures_nothing` |
| Every library cell in a signed-off routed block (V6), from the routed runs' records | a cell only in a run that failed its sign-off; a cell in no run; no run recorded | `tests/unit/test_routed_figure.py::test_a_cell_only_in_a_failed_run_counts_as_unrouted`, `tests/unit/test_routed_figure.py::test_a_cell_in_no_run_is_named`, `tests/unit/test_routed_figure.py::test_no_routed_run_measures_nothing` |
| Committed reports against their generators where these read only committed files (`reports/pins.md` from `lef/budl.lef`, `make views`; the head of `reports/d3l_vs_domino.md` from the CDLs and the marks' thresholds, `make d3l`) | a copy with one figure changed, a copy cut short, a missing report: each fails naming the file and line | `tests/unit/test_reports.py::test_pins_report_is_what_make_views_writes`, `tests/unit/test_reports.py::test_a_report_cut_short_or_missing_fails`, `tests/unit/test_reports.py::test_d3l_report_head_is_what_make_d3l_writes` |
| No skipped test | a test that skips | `tests/unit/test_no_skips.py::test_scan_finds_a_planted_skip` |
| Every fault planter says so ("Deliberate test bug:"), by the planting word its name starts with | a planter without the label: no docstring, another first line, a nested edit, a fixture | `tests/unit/test_planted_labels.py::test_scan_finds_an_unlabelled_planter` |
| Magic's DRC, the second opinion | a stand-in `magic` that prints the whole report and exits 1 (exit 0 is read) | `tests/unit/test_checks.py::test_magic_drc_fails_a_non_zero_exit_after_a_whole_report` |
| The nets the LVS cross-reference may leave out (a net on one subcircuit pin and nothing else) | that net with a port beside its pin; nets with two subcircuit pins, a terminal or a port beside the pin, a lone terminal or port | `tests/unit/test_checks.py::test_the_unused_outputs_open_net_is_the_one_the_compare_leaves_out`, `tests/unit/test_checks.py::test_only_a_net_on_one_subcircuit_pin_alone_is_open` |
| The flow's reports read for a routed run (area, slack, instances, router CPU, wall time) and the pin access probe's log | excerpts of real ORFS output (`tests/fixtures/orfs/`) with the line read removed or garbled, or the file removed; a probe log without its completion line, from a failed run, or with a no-access line garbled | `tests/unit/test_orfs_logs.py::test_a_finish_report_without_its_line_fails_naming_it`, `tests/unit/test_orfs_logs.py::test_a_step_log_without_its_wall_time_fails_naming_it`, `tests/unit/test_orfs_logs.py::test_a_pin_access_log_without_its_line_fails_naming_it`, `tests/unit/test_orfs_logs.py::test_a_pin_access_log_of_a_failed_run_that_names_no_pin_fails` |
| Each array's slack in the routed dynamic design (OpenSTA with SPEF, one path group per array) | a real OpenSTA report (`tests/fixtures/sta/`) with an array's group removed, a group outside every array, the design's worst slack 0.1 ps either side of the least of the arrays' or written as the greatest, two arrays' slacks exchanged (each stays with its array), a slack line garbled, no report | `tests/unit/test_sta_groups.py` |
| OpenRCX capacitance on every net of the routed block's SPICE deck (`python -m budl.block_dynamic`) | a SPEF copy with one net's `*D_NET` left out | `tests/unit/test_block_dynamic.py::test_a_routed_net_without_spef_capacitance_fails_naming_the_spef_and_the_net` |
| No clock decides a layout | a search with a deadline; a timeout used as a budget | `tests/unit/test_no_clock.py::test_the_check_finds_a_deadline`, `tests/unit/test_no_clock.py::test_the_check_finds_a_timeout_that_is_a_budget` |

No planted fault today, each a row of the unmet list:

| Check | Test that runs it | Row |
|---|---|---|
| The characteriser against the kit's own tables (median and worst delay error) | `tests/signoff/test_characterize.py::test_characteriser_reproduces_the_kits_tables` | fault-characteriser-validation |
| Full-rail mark (M1) | `tests/signoff/test_dynamic_marks.py::test_full_rail`, `tests/signoff/test_extracted.py::test_extracted_dynamic_marks` | fault-full-rail |
| The extracted static cells follow their function in ngspice (V4) | `tests/signoff/test_extracted.py::test_extracted_static_cell_follows_its_function` | fault-extracted-function |
| OpenSTA reads the Liberty files (V5) | `tests/signoff/test_extracted.py::test_opensta_times_a_netlist_of_the_cells`, `tests/unit/test_precharge.py::test_opensta_reads_dynamic_liberty_and_times_only_real_arcs` | fault-opensta-reads-liberty |
| Committed cell LEF equal to the one regenerated from the rebuilt layout (V7) | `tests/signoff/test_extracted.py::test_committed_lef_equals_regenerated` | fault-committed-lef |
| Every flip-flop's Liberty holds every constraint arc | `tests/signoff/test_extracted.py::test_flipflop_liberty_has_every_constraint` | fault-flipflop-constraint-arcs |
| The flip-flop stimulus covers every mode | `tests/signoff/test_flipflops.py::test_the_sequence_covers_every_mode` | fault-flipflop-coverage |
| No dynamic Liberty arc where the circuit has none | `tests/signoff/test_dynamic_liberty.py::test_no_arc_where_the_circuit_has_none` | fault-dynamic-arcs |
| Flip-flop clock-to-Q no slower than the shipped one's | `tests/signoff/test_flipflops.py::test_clock_to_q_no_slower_than_the_kit` | fault-clock-to-q |
| The block with Budl against the kit alone: area and slack (P3) | `tests/signoff/test_block.py::test_static_gate_level_matches_model`, `tests/signoff/test_block.py::test_static_budl_block_signs_off` | fault-block-comparison |
| Magic and klayout-pex extraction of a kit cell | `tests/signoff/test_kit_checks.py::test_magic_extraction_of_a_kit_cell`, `tests/signoff/test_kit_checks.py::test_kpex_extraction` | fault-extraction |
| The same cells from one process and from two | `tests/signoff/test_repeatable_build.py::test_same_cells_from_one_and_two_processes_under_load`, `tests/signoff/test_lclayout_qmux.py::test_repeatable` | fault-repeatable-build |

DRC errors are counted from the `.lyrdb`, never from a log; LVS is judged by the log and the
`.lvsdb` cross-reference, because `run_lvs.py` exits 0 on a mismatch.

The LVS tolerance on transistor sizes (D6): the kit's deck sets parameter tolerances only for its
inductor and diode devices (`libs.tech/klayout/tech/lvs/rule_decks/custom_devices.lvs`), so
sg13_lv_nmos and sg13_lv_pmos are compared on their primary parameters, W and L, with KLayout's
default: a relative tolerance of 1e-6 of the two values' mean and no absolute one
(`default_relative_tolerance` in KLayout's `src/db/db/dbDeviceClass.cc`; the API's
`EqualDeviceParameters` is how a deck would set another).  AS, AD, PS, PD are not compared.
On budl_qmux_1's first gate (0.74 um) a W wider by 0.95e-6 of itself matches and one wider by
1.05e-6 does not (`tests/signoff/test_lvs_damage.py::test_the_lvs_tolerance_is_relative_one_in_a_million`,
`make signoff`).  One manufacturing-grid step (0.005 um, the rule table's
grid) is about 6800 times that on a 0.74 um device, so a step in W or L, in the CDL or in the layout, is a
mismatch.
