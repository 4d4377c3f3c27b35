# Running checks in parallel

Every parallel step of Budl sizes itself from the cores its process may use
(`os.sched_getaffinity`, which `taskset -c` sets; `nproc`, the Makefile's
default for `JOBS`, follows it too), unless a variable or option names a
number.  So `taskset -c 2,3 make lvs` runs two LVS processes on those two
cores, and several commands share a machine without crowding one another
when each is given its own cores.

| command | what runs at once | how many | where each writes |
|---|---|---|---|
| `make cells` (`budl cells -j $(JOBS)`) | one process per cell: both engines, the side and pin checks, then the kit's LVS of its candidates; the largest cells start first.  Then the kit's DRC once, on an array of every cell's preferred candidate | `JOBS` | the cell's own files under the build folder (`--build DIR`, default `build/`); the DRC rounds in `build/drc/candidates-<round>` |
| `make lvs` (`budl lvs`) | two kit LVS runs per cell, alone and called by position, each a KLayout process | the cores of the affinity | `build/lvs/<cell>`, `build/lvs_positional/<cell>` |
| `make drc` (`budl drc`) | the kit's DRC of every cell in one run, then of the all-with-all abutment array, in `run_drc.py`'s parallel mode (`--mp`, one KLayout process per rule table) when it holds at least `abutment.MP_MIN_PLACED` placed cells (the library's array does; a test's one-cell array runs in one process) | `checks.drc_workers()`: the cores, at least 2 | `build/drc/cells`, `build/drc/abutment` |
| `make xor` | one cell after another | 1 | nothing (compared in memory) |
| `make lib` (`budl lib -j $(JOBS)`) | one ngspice process per characterisation run | `JOBS` | a folder per corner, cell and arc under `build/characterize` (flip-flops: `build/sequential`) |
| `make d3l` (`--jobs $(JOBS)`) | one ngspice process per measurement | `JOBS` | `build/d3l/runs/<run>` |
| `make block` | the ORFS runs one after another, each with `NUM_CORES` threads; then the ngspice runs of the routed arrays | `NUM_CORES` where set, else the cores (`block_orfs.cores()`); `--spice-jobs` likewise | `build/block/orfs` (a folder per design and library set), `build/block/signoff/<run>`, `build/block/spice` |
| `make signoff` (`pytest -n $(JOBS)`) | pytest-xdist workers; the tests marked `long` start first and are handed out one at a time (`tests/conftest.py`), so that the workers share them and end together | `JOBS` | each test's own `tmp_path` under pytest's base folder in `TMPDIR` (the Makefile sets `/tmp`); each worker has its own |

Rules that hold underneath:

- **One thread per ngspice run.**  `budl.spice` writes `.options num_threads=1`
  into every deck: ngspice otherwise starts two OpenMP threads per run
  whatever `OMP_NUM_THREADS` says, and with one run per core they spin
  against each other.
- **ORFS inside the sign-off tier** takes its worker's share of the cores:
  where `NUM_CORES` is not set, the `orfs_cores` fixture of
  `tests/signoff/test_block.py` sets it to the cores divided by the xdist
  workers, so that a block run's threads do not crowd the other workers'
  tests.
- **One run folder per worker.**  Two processes never write one folder:
  the build's folders are per cell, per run or per version, and a test
  writes only in its `tmp_path`, or an entry of the pytest run's shared
  results (below), made in a scratch folder of its own and renamed.  A
  second checkout on the same machine has its own `build/`; `budl cells --build DIR` lays the cells out in another
  folder (`tests/signoff/test_repeatable_build.py` builds there with one
  process and with two).
- **No result depends on the count.**  A layout search is bounded by counts,
  not time, and CP-SAT in `budl.pool_route` runs one seeded worker, so a
  cell comes out the same with one process or many (README, "No clock
  decides a layout").

**One extraction and one ngspice run per input in a sign-off run.**  The
sign-off's tests read the built cells' netlists from the `extracted` fixture
of `tests/conftest.py`, which extracts a cell on first use with
`budl.extract.extract_cached` into `extract-cache` in the run's shared folder
(pytest's base folder; under pytest-xdist the one that holds every worker's
own, so all workers see it), and every sign-off test's ngspice runs go through
`spice-results` beside it (`budl.spice.share_results`): a deck that another
test of the run already ran, the same text to the byte, is read back, as the
extracted cells' crowbar marks and the schematic's share their leakage runs
and every test of a corner its pre-driver runs.  An entry is named by the
hash of what its result depends on (the GDS file's bytes, the cell, the engine
and which Magic or kpex and kit ran it; the deck's text, which ngspice and the
kit's models), so a planted fault's damaged layout or doctored netlist never
meets a good entry and is extracted and simulated on its own
(`tests/unit/test_shared_results.py`).  One process makes an entry, under a
lock on its key (`budl.shared`), in a scratch folder or temporary file of its
own that it then renames into place: no two workers write one file, a worker
that asks for an entry being made waits for it, and each result is that of a
fresh run whatever the count of workers.  A run that failed is not kept, and
a deck with a `.control` block (which may write files of its own) always runs.
The folder goes with pytest's base folder, so the next `make signoff`
extracts and simulates afresh; unit tests share nothing.

## Hosts of other speeds: calibration units

CI's time is judged in minutes on two cores (V10, and the row
ci-headroom-minutes of `targets.toml`), but CI hosts differ in speed: one
run took 36 minutes on one host and 85 on a 2.0 GHz Xeon.  So `.ci/run`
first runs `make calibrate` (`budl/calibration.py`), a fixed single-core
workload of about two seconds: one ngspice run, through `budl.spice` as every
characterisation run is (the kit's models, one thread), of a chain of
`CHAIN_STAGES` inverters of the kit's inv_1 devices for `CHAIN_RUN_NS`, and
one pure-Python loop of `PYTHON_LOOP_STEPS` steps from a fixed seed.  Each
part runs `REPEATS` times and the fastest is kept, since a repeat can only be
slowed by the host; one calibration unit is the sum of the two.  The record
(`build/calibration.jsonl`) carries the run, and `make stages` prints it
above the table and each stage's seconds divided by it beside its minutes: a
stage of 900 units took 900 times the workload, on whatever host.  Compare
units between runs, minutes within one; units compare only runs with the
same workload (the record's `workload` fingerprint).  The unmet list still
judges minutes, as the specification states them.  A run without its own
calibration shows minutes only and says so; a calibration whose ngspice is
missing or whose delay cannot be read back fails, naming why, and records
nothing.

## CI's budget

CI's stages on two cores (`.ci/run` on a clean clone, `taskset -c 0,1`,
empty HOME, this 8-core machine with other runs on the other cores), in
minutes and, where the run had a calibration, in calibration units; the
stage table that `make stages` prints at the end of each run.

| stage | before: commit 0402b9a | commit 70f17a2 | commit 9210657 | commit ee1ba12 | units at ee1ba12 |
|---|---|---|---|---|---|
| calibrate | - | - | 0.1 | 0.1 | 3.1 |
| setup | 0.7 | 0.8 | 0.6 | 0.5 | 18 |
| unit | 1.7 | 1.3 | 1.6 | 1.5 | 51 |
| kpex | 0.3 | 0.3 | 0.3 | 0.2 | 8.4 |
| cells | 4.0 | 3.7 | 1.9 | 1.7 | 60 |
| drc | 2.0 | 1.6 | 1.5 | 1.5 | 51 |
| lvs | 1.1 | 0.9 | 1.0 | 0.9 | 31 |
| signoff | 26.0 | 23.8 | 23.1 | 20.5 | 711 |
| **whole run** | **35.9** | **32.6** | **30.4** | **27.1** | **939** |

One calibration unit was 1.68 s in the run at 9210657 (load 3.2 when
measured) and 1.74 s in the run at ee1ba12 (load 0.2; ngspice 0.93 s, Python
0.81 s).  What moved: the cells stage by the flip-flops' `*.CHOICE` records
(no CP-SAT model solved at build time, docs/flipflops.md, Layout); the
sign-off's extracted-cell tests by one extraction and one ngspice run per
input; the block tests by routing the four dynamic arrays as one block.

The sign-off tier, the sum of each file's test times on its two workers
(JUnit of the run):

| file | 9210657 (test-min) | ee1ba12 (test-min) |
|---|---|---|
| test_block.py | 20.6 (six ORFS block runs, each 3 to 4 min) | 16.3 (three: kit-only static 3.7, static with Budl 2.8, the dynamic design 9.6) |
| test_extracted.py | 9.1 | 9.1 |
| test_dynamic_marks.py | 3.3 | 3.0 |
| test_characterize.py | 2.5 | 2.8 |
| test_flipflops.py | 2.4 | 2.4 |
| test_one_bad_cell.py | 1.8 | 1.9 |
| the other nine files | 4.9 | 5.5 |

### The block runs

Each ORFS run of the block spends nearly all its time in two steps: in the
dynamic design's run (the logs of `make block`, 4 cores), 5_1_grt 41 s of
wall time (160 CPU s, OpenROAD's pin access) and 5_2_route 58 s (110 CPU s);
each of the other eighteen steps from synthesis to the final report took
3.2 s or less, so no step left out would save time worth a check.  What
repeated was the whole run: the D3L, In-pair D3L and Domino arrays and the
library exerciser were four designs, each placed, routed, checked by the
kit's DRC and LVS and simulated on its own.  They are now the four arrays of
one design, `sara_dynamic` (block/sara.v), side by side with their own
registers, control, ports and dyn_clk: one floorplan, one route, one DRC,
one LVS, one Icarus run in which the testbench judges each array's 384
vectors on its own ("SARA PASS 384 vectors: <array>"), and OpenSTA with
the SPEF at typ and slow giving each array's slack (a path group per array,
`block_synth.group_slacks`).  Every check stays, per array: its cells
placed, a wrong connection among its registers caught by its own vectors
and no other's, the exerciser's swapped inputs, LVS refusing a cell of the
wrong drive.  The static version keeps its two runs, the kit alone and the
kit with Budl's cells, under one SDC (P3).  Sign-off tests: 200 before, 195
after: the four per-version sign-off tests (D3L, In-pair D3L, Domino, static
with Budl) and the exerciser's became one for the dynamic design and one for
the static design with Budl; the four gate-level checks (one version each,
only D3L with Budl's registers) became two (all four arrays with the kit's
registers, all four with Budl's).

Room left: 17.9 minutes under the 45 of row ci-headroom-minutes on this
machine.  A slower host stretches every stage alike; its calibration unit
says by how much, so a CI time from there is read against this table in
units (939 for the whole run at ee1ba12).  No run was made on the slower
host this table's first paragraph names, so its calibration unit is not
known; what is known of it: the drc, lvs and kpex stages, whose work is
much the same in both runs (17 cells and one abutment array), took 2 to 3
times as long there (drc 4.2 min against 1.5, lvs 2.7
against 0.9, kpex 0.6 against 0.2), so the whole run there would be about
55 to 80 minutes, past the 45.
