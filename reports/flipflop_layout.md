# Flip-flop layouts: where the native engine stands

## Session 5: against the targets (unchanged layouts)
Sizes against the nearest shipped flip-flop with as many functions (issue 5's target):

| cell | sites | shipped cell (sites) | target met |
|---|---|---|---|
| budl_sdfrbn_1 | 36 | sg13g2_sdfrbp_1 (38) | yes |
| budl_sdfsbn_1 | 35 | sg13g2_sdfrbp_1 (38) | yes |
| budl_edfrbn_1 | 33 | sg13g2_sdfrbp_1 (38) | yes |
| budl_sdfrbn_2 | 42 | sg13g2_sdfrbp_2 (40) | no, +2 |
| budl_edfrbn_2 | 42 | sg13g2_sdfrbp_2 (40) | no, +2 |
| budl_sdfbbn_1 | 38 | sg13g2_sdfbbp_1 (35) | no, +3 |
| budl_sedfrbn_1 | 50 | sg13g2_sdfrbp_1 (38) | no, +12 |

The four misses are the spread the router needed (`*.SPREAD` 12, 14, 6, 18), not the placement:
their placements before spreading are 30, 28, 32 and 32 sites.  Next: smaller spreads per cell
(a search over `*.SPREAD` below the recorded one), and the clock-to-output sizing (wider clock
inverters and slave transmission gate) that the extracted budl_sdfrbn_1 needs (below).

### Smaller spreads (measured, not landed)
A search over `*.SPREAD` below the recorded values; every kept layout is kit DRC 0 and LVS match:

| cell | recorded spread (sites) | best clean spread (sites) | target | what failed below it |
|---|---|---|---|---|
| budl_sdfrbn_2 | 12 (42) | 11 (41) | 40 | 10 and 8 route, but one Metal1 neck under M1.a (two diagonal contacts of one net near x 8.8, y 1.2-1.6 um); 9: c1/cn clash |
| budl_edfrbn_2 | 14 (42) | 13 (41) | 40 | 8-12: clashes (s2/x, c1/cn) |
| budl_sdfbbn_1 | 6 (38) | 6 (38) | 35 | 3-5: c1/cn clash; 2: no route for c1 |
| budl_sedfrbn_1 | 18 (50) | 9 (41) | 38 | 4-8: clashes |

Not applied: the committed LEF and Liberty are of the current layouts.  Next: square the Metal1
notch in the drawing step (sdfrbn_2 at 40 sites), and widen only where the router reports clashes
(as `native.widen` does for small cells) instead of spreading evenly.

### Clock-to-Q after extraction: cause and a fix for budl_sdfrbn_1 (measured, not landed)
- Cause: Magic's wiring capacitance, not the diffusions.  Without it the extracted cell gives the
  schematic's delays back; without only the extracted ad/as/pd/ps nothing changes.
- The nets that cost the most, rise/fall at 0.0234 pF: cn −29/−30 ps, s1 −24/−21 ps, c1
  −7/−24 ps.  Their wiring is cn 3.07 fF (0.68 fF of it coupled to c1, which switches the other
  way), c1 3.09 fF, s1 2.02 fF.
- Fall suffers most.  s1 can rise only once c1 is low (MN12, gated by c1, holds s1 low), and at
  the falling clock edge only MP0, pulling cn up, does the work.
- Upsizing 8 devices without extra fingers still gave 267 ps fall against the kit's 262.
- The fix, three CDL lines:

  | device | before | after |
  |---|---|---|
  | MP0 | `w=0.94u` | `w=2.48u ng=2` |
  | MN0 | `w=0.64u` | `w=0.64u ng=2` (keeps the column paired) |
  | MN1 | `w=0.64u` | `w=0.96u` |

- Result: 37 sites (was 36), kit DRC 0, LVS match.  Extracted clock-to-Q at typ, 0.0966 ns clock
  slew, is faster than sg13g2_sdfrbp_1 at all seven loads:
  - rise: 3.5–28.5 % faster (0.253 against 0.287 ns at 0.0234 pF);
  - fall: 3.8–16.6 % faster (0.249 against 0.262 ns).
- The schematic and extracted every-mode tests pass with it.  Not applied: the committed Liberty
  was characterised on the current layouts, and the other six flip-flops share these three lines
  but have not been rebuilt with them.

## Session 4: all seven route, DRC-clean and LVS-matched
The flip-flops are in `cells/library.txt`.  What made the difference (`native._synthesize_large`,
`budl/pool_route.py`):

- **Placement** from branch `ff2` (`budl/place.py`): charged for the nets open across each column
  (track demand), a transmission gate's pMOS and nMOS in one column of split gates.  Lone gates
  now cost 2.0 instead of 0.8.  On edfrbn_1 this takes the placement from 12 lone gates to none
  (6 split columns), 27 sites before spreading, at most 7 nets open across any column (width-only
  placement: 12).
- **Spreading**: the extra sites are shared evenly between all columns, not opened at one place.
  The routing grid gets a column at least every 0.3 um.
- **Routing**: the router keeps a pool of whole routes per net:
  - trunk-and-branch routes;
  - maze routes alone;
  - every reroute of PathFinder-style negotiation (a rising price for crossing, a history cost);
  - the reroutes of each still-clashing pair, together, in both orders.
  Every 8 sweeps, CP-SAT (OR-Tools) picks one route per net from the pool, with the fewest
  clashing pairs.  Sequential negotiation alone (branch `ff2`) stayed at 2-15 clashing pairs;
  with the choice over the pool it reaches 0.
- **Metal2** is allowed from the start.  Metal1 alone still stalls: 9-15 clashing pairs at 27-40
  sites on edfrbn_1.
- **lclayout** refuses cells of 24 devices or more at once; it never finished one.
- **Self-check**: `self_check` now also checks Metal1/Metal2/GatPoly width and M1.e.  One
  sedfrbn_1 route was drawn with an M1.e error, and the kit DRC caught it.
- **`*.SPREAD n`** in a flip-flop's CDL records the spread that the engine's search found, so that
  a build routes once.  Without the line, the engine tries LARGE_SPREAD = 8, 12, 16, 20 sites in turn.

| cell | devices | spread | sites | kit cell (sites) | Metal2 nets | DRC | LVS | layout s (7 jobs) |
|---|---|---|---|---|---|---|---|---|
| budl_sdfrbn_1 | 34 | 8 | 36 | sg13g2_sdfrbp_1 (38) | 8 | 0 | match | 99 |
| budl_sdfrbn_2 | 34 | 12 | 42 | sg13g2_sdfrbp_2 (40) | 6 | 0 | match | 68 |
| budl_sdfsbn_1 | 36 | 8 | 35 | sg13g2_sdfrbp_1 (38) | 9 | 0 | match | 56 |
| budl_sdfbbn_1 | 40 | 6 | 38 | sg13g2_sdfbbp_1 (35) | 12 | 0 | match | 235 |
| budl_edfrbn_1 | 34 | 6 | 33 | sg13g2_sdfrbp_1 (38) | 7 | 0 | match | 141 |
| budl_edfrbn_2 | 34 | 14 | 42 | sg13g2_sdfrbp_2 (40) | 7 | 0 | match | 174 |
| budl_sedfrbn_1 | 40 | 18 | 50 | sg13g2_sdfrbp_1 (38) | 8 | 0 | match | 64 |

Clock-to-Q of budl_sdfrbn_1 after extraction, against sg13g2_sdfrbp_1 (typ, CLK slew 0.0966 ns,
the kit's seven loads):
- rise: 0.210-1.069 ns against 0.228-1.059 ns; 8 % faster at the smallest load, up to 5 %
  slower at the others;
- fall: 0.232-0.848 ns against 0.210-0.873 ns; 3 % faster at the largest load, up to 17 %
  slower at the others (0.306 against 0.262 ns at 0.0234 pF).

So the target is missed after extraction; the schematic meets it (`tests/signoff/test_flipflops.py`).
Next: wider clock inverters and slave transmission gate, and clock nets kept off long poly runs.

Every mode is simulated on the extracted flip-flops (`tests/signoff/test_extracted.py`, 40
random cycles): at tt with 0.5 ns steps, as in the schematic sign-off, and at ss with 1.0 ns
steps.  At ss, reset to Q_N takes over 0.5 ns in the schematic too.

After extraction, four flip-flops first failed at tt: edfrbn_1/_2, sdfrbn_2 and sedfrbn_1.
- Q_N was still at 0 to 0.85 V 0.48 ns after RESET_B fell while CLK was high.
- The slave's reset pulls s1 up through two 0.42 um pMOS in series (the clocked NAND), and
  the extracted wiring loads s1.
- Those two pMOS are now 0.84 um and the master's reset pMOS 0.64 um, in every flip-flop
  with reset.
- All pass at 0.5 ns steps since.

## Before session 4

## Placement (tried, not landed)
- Wire length is now charged column by column for every net that is still open, rather than
  when a net closes.  Best placement: 27 sites with 11 nets crossing the middle before, 24-25
  sites with at most 8 now (`tests/unit/test_native_engine.py`).  Both are under the kit's
  dfrbp_1 (29) and sdfrbp_1 (38).
- Two placements could never be drawn or routed, and the placer now avoids both:
  - A narrow finger sharing a contacted diffusion with a wider one: its poly end cap sat
    0.04 um from the wider Activ (Gat.d 0.07).  `Spacing.shared_gap` moves the contact.
  - A lone gate between two channel-crossing poly lines at the Gat.b pitch had no room for a
    contact pad.  `_escape_floor` leaves one side `pad_clear` wide.
- Placement takes 7-9 s for a 34-device cell.
- Not landed: with these placement rules d3lqmux_2 came out at 9 sites instead of 8 under the
  old router.  Next, turn them on only for cells the size of the flip-flops, then check that
  the eight cells keep their sizes.

## Routing (tried, not landed)
- The rip-up router (4 retries per net) gives up after about 40 s per net order.  That is
  6 orders x 2 track modes x up to 12 placements: far over any CI budget.  The engine now stops
  at `SEARCH_SECONDS` (300 s) per cell (landed).  The router also keeps, per grid step, the list of
  steps it crowds; these marks are the same as before and cost 2-3x less time (landed).
- Also tried: negotiated congestion (PathFinder: a rising present cost and a history cost, up to
  40 rounds), Metal2 at 1.5x Metal1, and pads turned to their layer's direction (Via1-on-Metal2
  0.29 x 0.20 instead of 0.29 x 0.50).
  - On edfrbn_1 the conflicts settle at 9-13 nets and do not fall however long it runs, with
    either 25 sites or 26 sites (the placement spread so that every gate has room for a pad).
  - On the small cells the same router lost a site on d3lif_1 (10 instead of 9), so it was
    not kept.
- What the pictures show: Metal2 runs over the bands, but the Via1 pads and the vertical Metal1
  stubs leave too few free rows.  Much of the conflict is at gate contacts, where a gate's only
  pad position crowds a neighbour's output stub (an inverter's output crossing its own input's
  poly line in the channel).

## Next
1. Reserve Metal2 rows on a fixed pitch (0.41 um) instead of the 0.05 um Metal1 half-pitch rows
   the grid uses now.
2. Let a gate contact move sideways onto the poly over a diffusion break, so that it stops
   fighting the output stub.
3. Detect a net that crowds its own cuts inside one path.  The search sees only cuts already
   laid, so such a net stays in conflict forever.
## Composition (tried in session 2, not landed: the code produced no cell)
`budl/engines/compose.py` splits a cell into stages from its netlist (channel-connected
components; an oversized one cut at the source/drain net that balances it best; then pairs
merged while a stage has at most 10 devices, first where a net closes inside one stage),
orders the stages (all orders up to 7 stages, fewest overlapping crossing nets first), gives
each crossing net one Metal2 track (a row on the 0.41 um M2 pitch, centred on the channel),
and lays out each stage with the native engine.  Each stage is routed with the tracks over it
as fixed Metal2 (`native.synthesize(..., tracks=)`): a net that crosses joins its own track
with one Via1 (the router's Via1 is then allowed on track rows only, its Metal2 pad the
track's width), and the composed cell keeps each track from its first Via1 to its last.

Result: no flip-flop composes.  Measured on budl_edfrbn_1 (limit 10: 4 stages of 8, 8, 10
and 8 devices, 8 crossing nets, up to 7 over one stage):
- With the tracks on every row between the rails, no stage routes on Metal1 (12
  placements each, 36-120 s per stage); even a 2-device output inverter fails when its
  input's track is in the pMOS band.  A net that a stage reaches only through gates
  (cn, c1, m1, m2, s1, s2, RESET_B: seven of the eight) needs its Via1 beside a gate, and
  the only room for a Via1 pad (0.29 x 0.31 Metal1) is the channel between the widest
  nMOS and pMOS stubs: one row (1.75 um) next to a 0.84/1.12 um device, three next to
  0.42 um devices.  The stub rows of the bands take a Via1 only on a stub of the same net.
- `gate_rows` now states that limit and the engine refuses at once ("8 crossing nets do
  not fit on 6 Metal2 tracks"), for every flip-flop at stage limits 8, 10 and 12.
- Where the rows do fit (budl_d3lif_1 split in two stages, 2 tracks), the first stage
  still does not route: the Via1 pad in the middle of the channel takes the Metal1 that
  the stage's own nets need there (a1, Ci1 fail after rip-up).

So Metal2 runs along the cell do not add capacity to this frame: every crossing costs a
Via1 pad in the same channel that carries the Metal1.  What would: (1) stages whose crossing
nets are drains (stubs) in every stage, i.e. a split at diffusion nets rather than gate
nets (a latch's feedback inverter in the stage that its output feeds); (2) Via1 on the
gate's own poly column above a diffusion break, where no stub is within M1.b; (3) a second
channel (a double-height flip-flop, as some libraries do), which the frame does not offer
today.

## Session 3: Metal1-only engine, and an experiment on branch `ff2` (not landed)
The engine now draws every library cell on GatPoly and Metal1 alone (router-placed source/drain
contacts, short supply stubs, placements opened where rip-ups cluster; README, "Metal1 only
inside cells").  The flip-flops still fail within SEARCH_SECONDS: edfrbn_1 and sdfrbn_1 start
at 27 sites, sdfsbn_1 and edfrbn_2 at 28, and none routes opened up to 30.
Branch `ff2` (commits 719f109..673af53) tried, on top of that, without producing a cell:
- placement charged for the nets open across each column beyond 5 (edfrbn_1: at most 5 open,
  15 routed nets, 26-27 sites, where width-only placement left 12 open across one gap against
  about 9 Metal1 rows);
- a pad column 0.085 um off lone gates pressed against a neighbour's poly, and Activ abutting
  a narrow gate's poly so that the poly can leave the diffusion (three gates of edfrbn_1 had
  been unreachable);
- GatPoly tracks beside the rails, as the kit's flip-flops use (narrow diffusions set back
  0.23 um from the rail); one net per stretch of track;
- negotiated congestion (PathFinder, 30 rounds): edfrbn_1's contested steps fall from 930 to
  490 at 27 sites, 258 at 35 sites and 157 (10 nets) at 43 sites, never to 0.  What remains:
  the two clock nets' lone gates interleave on both rows and cross each other in poly in the
  channel, and the output stages' shared n/p drains stand Metal1 walls across it.
- M1.e (0.22 um beside a line wider than 0.3 um over 1 um) was hit once by a negotiated route
  of dominoqmux_1 at 9 sites; the kit DRC caught it (the build keeps only clean layouts).

A second pass on `ff2` (bec7995, db869db) added columns pairing a pMOS and an nMOS with
different gate nets that share a drain (the poly split in the channel, each gate contacted on
its own side; 5 such columns on edfrbn_1, 6 on sdfrbn_1) and charged open nets beyond 3 instead
of 5: edfrbn_1's contested steps fell to 339 at 28 sites and 112-119 at 42-46 sites, sdfrbn_1
to 253 at 27 and 147 at 35, but not to 0.  A placer charge for one rail track per clock net
made no difference and was dropped.  LibreCell's lclayout (branch `lcff`, 89b1335) fares no
better: its SMT placer does not finish a flip-flop in 20 minutes, and with a column placer of
Budl's its router stays at 100-300 collisions.
Where it stands: at 39-46 sites the remaining conflicts are pairs of nets on the same Metal1
row beside free rows, so the limit has moved from room to the router's grid (an opened gap adds
only one column where nets can change rows).  Next: more grid columns in opened gaps, then the
width search again.
