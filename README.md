# Budl

A standard-cell library for the IHP SG13G2 open 130 nm kit, and the generator that builds it
from hand-written transistor netlists (CDL): layout, LEF, Liberty (typ and slow), Verilog,
CDL and a datasheet per cell.  The cells are the qmux of Rafati et al. (F = Ci1·In1 + Ci2·In2)
in static, data-driven dynamic (D3L) and Domino form, the D3L control interface, and the
flip-flops that bound a D3L shift/rotate array.

## Two commands

```sh
make          # set up the venv, build every cell, sign it off, write the views and Liberty
make test     # fast unit tests, then the sign-off run (rebuilds the cells, kit DRC/LVS, faults)
```

`.ci/run` ends with a table of the test run's stages and their times (`make stages`), then the
unmet list (`make unmet`): every row of `targets.toml` that this run's evidence does not meet.
`targets.toml` has a row for every id of the brief and for every figure an issue set (cell widths,
clock-to-Q against the kit, the characteriser's error against the kit, the routed block against the
kit alone, CI's time on two cores), each with the evidence that meets it: tests that must have run
and passed (pytest's JUnit XML under `build/junit/`), stages of `make test` that must have passed
(`build/stages.jsonl`), and figures measured by the flow (`budl/figures.py`: sites from
`build/cells.json`, clock-to-Q from `lib/`, the JSON the flow's steps record under
`build/figures/`) with their thresholds.  A row leaves the list only by evidence; the thresholds are
held as stated by `tests/unit/test_unmet.py`.  The list is a record, not a gate: `make release`
(lef/, lib/, verilog/, cdl/, the GDS and datasheets as `build/release/budl-<version>.tar.gz`)
refuses, naming the rows, while it holds any.

The machine must have the kit at `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`), `$PYTHON_EXE`
(the Python whose KLayout runs the kit's `run_drc.py` / `run_lvs.py`, default
`/opt/eda/bin/python3`), and Magic, ngspice, Icarus, Yosys, OpenSTA and OpenROAD on `PATH`.
Python 3.11 packages are pinned in `requirements.txt` and installed into `.venv` by `make`.
`.ci/run` installs the Debian packages it needs (`make`, `time`, `libexpat1`), stops at once if a preinstalled
tool, the kit or ORFS is missing, and runs `make test` on a clean clone; it needs no HOME (pip
keeps no cache; Matplotlib, KLayout and Yosys keep their files under `build/`).
No test is skipped: a test that needs a missing tool fails, naming it (`tests/unit/test_no_skips.py`
keeps it so).

Other targets: `make cells` (layouts, with DRC and LVS of every candidate), `make drc`
(every built cell, and the all-with-all abutment array: every cell beside every other and
beside eight shipped cells, in R0 and MY, each row with its mirror in X sharing VDD,
`reports/abutment.md`), `make lvs`, `make xor` (no cell equals a shipped cell), `make lib`
(Magic extraction, then characterisation at tt 1.20 V 25 C and ss 1.08 V 125 C),
`make views` (LEF with antenna areas from the layout, Verilog, CDL, datasheets, and
`reports/pins.md`: pins with a Via1 landing on the platform's Metal1 x-tracks), `make block` (the shift/rotate block: Yosys and
OpenSTA, ORFS with the kit's DRC/LVS of the final GDS, routed simulation, D3L against Domino in
ngspice; `NUM_CORES` caps the cores, `python -m budl.block --help` for `--registers`,
`--d3l-registers`, `--reuse-orfs`; every version, kit-only and with Budl's cells, is routed to
the final GDS; `block/sara_regs_budl.v` holds falling-edge registers with one of each of Budl's
seven flip-flops, which the gate-level checks use for the D3L version),
`make d3l` (D3L against Domino on the extracted cells, `reports/d3l_vs_domino.md`),
`make unit`, `make signoff` (the sign-off tests run in parallel with pytest-xdist, the long ones
first, each ORFS block run on its worker's share of the cores), `make kpex`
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
| `cells/<cell>/<cell>.cdl` | the hand-written netlist: the LVS reference and the source of everything else (`*.PININFO`, `*.FUNCTION`, `*.PRECHARGE`, `*.FF` lines; `*.SPREAD`, the sites a flip-flop's layout is spread by first, as measured) |
| `cells/<cell>/<cell>.lef`, `lef/budl.lef` | LEF written from the layout |
| `lib/budl_typ_1p20V_25C.lib`, `lib/budl_slow_1p08V_125C.lib` | Liberty from the extracted layouts |
| `lib/budl_ff_map.v` | Yosys techmap of falling-edge flip-flops onto Budl's |
| `verilog/budl.v`, `cdl/budl.cdl` | models with specify blocks; all CDL in one file |
| `reports/` | short committed reports: `cells.md`, `abutment.md`, `pins.md`, `characterizer_validation.md`, `d3l_vs_domino.md`, `block.md` |
| `build/` | everything rebuilt: GDS, DRC/LVS runs, extraction, datasheets, plots (not committed) |

The package `budl/` has one job per module:

| module | job |
|---|---|
| `tech.py` | the technology: every rule value read from the kit's rule table (`sg13g2_tech_default.json`), or, for the few values the maximal deck hard-codes, from the deck's own rule messages; layers from the kit's `sg13g2.lyp`; `budl tech --dump` lists each value with its rule name |
| `template.py` | the frame: 3.78 um rows, 0.48 um sites, rails, ties under the rails, NWell and pSD edges measured on the kit's inv_1 so that cells abut; the frame rule at the sides (every other shape half its layer's spacing from the left and right edges, wide Metal1 M1.e less M1.b/2), which the engines draw to and the build checks |
| `netlist.py` | CDL reader; every error names file and line |
| `place.py` | folding and beam-search placement of the pMOS and nMOS rows (diffusion sharing) |
| `route.py` | grid router on GatPoly and Metal1 (Metal2 only as a last resort); source/drain contacts placed by the router; rip-up and reroute; pins as router terminals, each pad a Via1 landing centred on a Metal1 x-track of the platform (`make_tracks.tcl`); obstacles beyond the sides keep the frame rule |
| `pool_route.py` | the router of flip-flop-sized cells: negotiated congestion over a pool of whole routes, the choice from the pool made by CP-SAT |
| `engines/native.py`, `engines/lclayout_engine.py` | the two layout engines behind one interface |
| `build.py` | both engines per cell, kit DRC and LVS of each result, the smallest clean one kept |
| `checks.py`, `extract.py` | kit DRC/LVS, XOR against the kit, Magic (or klayout-pex) extraction |
| `abutment.py` | the all-with-all abutment array: sides of like shapes grouped, every pair of sides chained into rows, markers attributed to the cells they touch |
| `spice.py`, `characterize.py`, `characterize_dynamic.py`, `sequential.py` | ngspice runner and NLDM characterisation |
| `liberty.py`, `liberty_dynamic.py`, `views/` | Liberty, LEF, Verilog, CDL, datasheet writers |
| `dynamic.py`, `d3l_measure.py`, `d3l_report.py` | the dynamic cells' pass marks and the D3L-versus-Domino measurements |
| `block.py`, `block_synth.py`, `block_orfs.py`, `block_dynamic.py`, `block/` | the SARA block (issue 6): Yosys/OpenSTA/Icarus, ORFS and the kit's sign-off, the routed array in ngspice |
| `stages.py`, `figures.py`, `unmet.py`, `release.py` | the timed stages of `make test`, the measured figures, the unmet list against `targets.toml`, `make release` |

## Choices, and where a named package was not served

- **LibreCell lclayout**: PyPI serves it as `lclayout` (0.0.18, pinned in `requirements.txt`);
  the `librecell-layout` name is an empty shim (0.0.23) or does not build (0.0.16).  The venv
  keeps klayout 0.29.12 because lclayout crashes with klayout 0.30.  lclayout runs with its SMT
  placer, a fixed hash seed and address randomisation off (`setarch -R`), for repeatable results.
  Its results go through the same DRC and LVS; the build keeps the smaller clean layout of the two
  engines and says which in `reports/cells.md`.  Today it finishes the static qmux x1 and x2
  (8 and 9 sites, clean) and fails on the rest, so the native engine carries the library.
- **Extraction**: Magic is the default (0.4 s per cell, the kit's own magicrc, output devices as
  `sg13_lv_nmos/pmos`).  klayout-pex 0.6 (`--2.5D`, Python 3.12 venv in `build/kpex-venv`,
  `requirements-kpex.txt`, installed by `make kpex`) is selectable with `budl extract --engine kpex`;
  the sign-off tests run it on a kit cell against Magic.  Its Magic mode refuses the Magic 8.3.629
  on this machine.
- **Liberty reproduction**: the characteriser reproduces the kit's own a22oi_1 and inv_1 tables
  (see `reports/characterizer_validation.md`); the input edge is an inverter-shaped ramp scaled to
  the table's 20-80 % slew.
- **Metal1 only inside cells**: OpenROAD's detailed router did not converge around cells with
  horizontal Metal2 inside them (Metal2 is the platform's first vertical layer), so the native
  router draws every cell of the library on GatPoly and Metal1 alone, as the kit's cells are:
  the contact on a signal source/drain is placed by the router (any row of the diffusion, so
  Metal1 passes over the rest of it), supply stubs are tried with one contact at the rail's end
  first, and a placement that does not route is opened up one site at a time between the
  columns where rip-ups clustered (at most 3), the narrowest candidate of the six cheapest
  placements tried first.  Metal2 remains a last resort, reported in
  `reports/cells.md`; no cell below flip-flop size uses it.
- **Flip-flops** (24 devices or more) take another path (`native._synthesize_large`): placed for
  track demand, with a transmission gate's pMOS and nMOS in one column of split gates, spread
  evenly by a few sites, and routed by `budl.pool_route`: PathFinder-style negotiation, whose
  every route joins a pool from which OR-Tools' CP-SAT (`ortools` 9.12, PyPI) picks one route per
  net with no two nets too close.  Rip-up routing alone never finished a flip-flop on Metal1
  (`reports/flipflop_layout.md`); this path uses Metal2 from the start, for 6 to 12 nets of a
  flip-flop, declared as OBS in its LEF.  lclayout refuses cells of 24 devices or more at once.
- **No clock decides a layout**: every search is bounded by a count, so a cell comes out the
  same on a fast machine and on a loaded one, with any number of processes: the native engine
  stops after `MAX_PLACEMENT_TRIES` placement tries (28; the library needs at most 14), the
  router after 4 rip-ups per net, `pool_route` after 30 sweeps, and CP-SAT runs one seeded
  worker to a deterministic work limit.  lclayout's only time limit is a hang guard
  (`HANG_GUARD_S`, 600 s against 16 s at most today) that fails the cell's build by name rather
  than hand the cell to the other engine.  `tests/unit/test_no_clock.py` finds any clock read in
  the engines and what they import; `tests/signoff/test_repeatable_build.py` builds three cells
  with one pinned process and with two at once (`budl cells --build DIR`) and compares their
  LEF and geometry with `build/`.

## Checks and planted faults

Every check can fail, and a planted fault proves it does (`tests/signoff/`):
a rule table with Metal1 spacing below the kit's value regenerates a cell that the kit DRC
rejects; a removed gate contact, a cut inner node and swapped inputs of an asymmetric cell are
rejected by the kit LVS; a Metal2 box added to a cell is caught by the check that every library
cell below flip-flop size leaves Via1 and Metal2 to the block router; a moved LEF pin is caught by the LEF-versus-layout check; a halved
Liberty delay by re-simulation; a missing keeper by the dynamic hold mark, both in the netlist and
as a keeper loop cut in the layout and re-extracted; a shorted precharge
transistor by the crowbar mark.  DRC errors are counted from the `.lyrdb`, never from a log;
LVS is judged by the log and the `.lvsdb` cross-reference, because `run_lvs.py` exits 0 on a
mismatch.
