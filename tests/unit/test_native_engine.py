"""The native engine on small cells: placement, routing, frame; no kit checks here."""
import math
from pathlib import Path

import klayout.db as db
import pytest

from budl import netlist, place, template
from budl import tech as techmod
from budl.engines import native

CASES = Path(__file__).resolve().parent.parent / "cases" / "netlists"
# A flip-flop with no floorplan record, placed by the engine's search (budl_sdfrbn_1 has a record).
SEARCHED_FF = Path(__file__).resolve().parent.parent / "cases" / "flipflops" / "sdfrbn_one_c1.cdl"


@pytest.fixture(scope="module")
def tech():
    return techmod.load()


def test_tech_has_no_typed_rules(tech, tech_with_rule):
    """A kit whose rule table says otherwise changes what the engines use."""
    assert tech_with_rule("M1_b", 0.12).rule("M1.b") == 0.12
    assert tech.rule("M1.b") == 0.18


def test_dump_names_every_rule(tech):
    dump = tech.dump()
    for rule in ("M1.b", "Cnt.f", "Gat.b", "pSD.c", "NW.c"):
        assert f"\n{rule} " in dump


def test_inverter_shares_nothing_and_fits_three_sites(tech, tmp_path):
    cell = netlist.read(CASES / "good_inv.cdl")
    result = native.synthesize(cell, tech, tmp_path / "t_inv.gds", log=lambda *_: None)
    assert result.width_sites <= 3
    layout = db.Layout()
    layout.read(str(tmp_path / "t_inv.gds"))
    top = layout.cell("t_inv")
    labels = {s.text_string for s in top.shapes(layout.layer(*tech.layer("Metal1.text"))).each() if s.is_text()}
    assert labels == {"A", "Y", "VDD", "VSS"}
    assert not list(tmp_path.glob("*.tmp.gds")), "a temporary file was left behind"


def test_placement_shares_diffusion_of_series_stacks(tech):
    cell = netlist.read(Path(__file__).resolve().parents[2] / "cells" / "budl_qmux_1" / "budl_qmux_1.cdl")
    f = template.frame(tech)
    best = place.place(cell, tech, {"n": f.n_top - f.n_bottom, "p": f.p_top - f.p_bottom})[0]
    # Four AOI gates plus the inverter: no more than one diffusion break per row.
    assert len(best.columns) == 5
    assert best.width <= 8 * f.site


def test_frame_matches_the_kit_edges(tech):
    f = template.frame(tech)
    assert f.height == tech.template["cell_height"]
    assert f.n_top <= f.nwell_bottom - tech.rule("NW.d") + 1e-9
    assert f.p_bottom >= f.nwell_bottom + tech.rule("NW.c") - 1e-9


def test_synth_command_refuses_bad_input_and_leaves_nothing(tmp_path):
    import subprocess
    import sys
    root = Path(__file__).resolve().parents[2]
    out = tmp_path / "out" / "t_bad.gds"
    run = subprocess.run([sys.executable, "-m", "budl", "synth", str(CASES / "bad_model.cdl"), "-o", str(out)],
                         capture_output=True, text=True, cwd=root, env={**__import__("os").environ, "PYTHONPATH": str(root)})
    assert run.returncode == 2
    assert "bad_model.cdl:3:" in run.stderr and "sg13_hv_nmos" in run.stderr
    assert not out.parent.exists()


def test_synth_command_writes_gds_and_lef(tmp_path):
    import os
    import subprocess
    import sys
    root = Path(__file__).resolve().parents[2]
    out = tmp_path / "t_inv.gds"
    run = subprocess.run([sys.executable, "-m", "budl", "synth", str(CASES / "good_inv.cdl"), "-o", str(out)],
                         capture_output=True, text=True, cwd=root, env={**os.environ, "PYTHONPATH": str(root)})
    assert run.returncode == 0, run.stderr
    assert out.is_file() and out.with_suffix(".lef").is_file()
    assert "MACRO t_inv" in out.with_suffix(".lef").read_text()


def test_search_stops_at_its_count_of_placement_tries(tech, tmp_path):
    """The search is bounded by a count, not a clock: budl_qmux_1 routes on
    its third placement try; allowed two, the search gives up, names the
    limit and leaves no GDS."""
    from budl.engines import EngineError
    cell = netlist.read(Path(__file__).resolve().parents[2] / "cells" / "budl_qmux_1" / "budl_qmux_1.cdl")
    lines = []
    native.synthesize(cell, tech, tmp_path / "q.gds", log=lines.append, max_tries=3)
    assert any("routed on placement try 3 of at most 3" in line for line in lines), lines
    with pytest.raises(EngineError, match="in 2 placement tries"):
        native.synthesize(cell, tech, tmp_path / "none.gds", log=lambda *_: None, max_tries=2)
    assert not (tmp_path / "none.gds").exists()


def test_qmux_routes_on_metal1_alone(tech, tmp_path):
    """A block router needs the cell's Metal2 free: the static qmux is drawn
    with no Metal2 or Via1 at all, its source/drain contacts placed by the
    router so that Metal1 passes over the diffusion."""
    cell = netlist.read(Path(__file__).resolve().parents[2] / "cells" / "budl_qmux_1" / "budl_qmux_1.cdl")
    result = native.synthesize(cell, tech, tmp_path / "q.gds", log=lambda *_: None)
    assert result.width_sites <= 8
    layout = db.Layout()
    layout.read(str(tmp_path / "q.gds"))
    top = layout.cell("budl_qmux_1")
    for name in ("Metal2", "Via1"):
        assert top.bbox_per_layer(layout.layer(*tech.layer(name))).empty(), name
    # It keeps the frame rule at its sides, and each pin pad sits on a Metal1 x-track of the platform.
    assert template.edge_violations(top, tech) == []
    width = result.width_sites * tech.template["site_width"]
    tracks = native.pin_tracks(width, tech)
    pads = [s.dbox for s in top.shapes(layout.layer(*tech.layer("Metal1.pin"))).each()
            if s.dbox.width() < width - 1e-6]
    assert len(pads) == 5
    assert all(min(abs(p.center().x - t) for t in tracks) < 1e-6 for p in pads), [p.center().x for p in pads]


def test_pin_tracks_keep_the_pad_inside_the_frame_rule(tech):
    """Tracks every 0.48 um from the cell's origin (the platform's Metal1 x-tracks); a pad
    centred on x = 0 or on the right edge would cross the side, so those are left out."""
    assert native.pin_tracks(8 * 0.48, tech) == pytest.approx([0.48 * k for k in range(1, 8)])
    assert native.pin_tracks(2 * 0.48, tech) == pytest.approx([0.48])


def test_router_keeps_routed_shapes_off_the_sides(tech):
    """A pin pad (0.21 um wide) on a column 0.17 um from the left side would come 0.065 um
    from it; the side obstacle refuses it, and accepts it 0.195 um in (0.09 = M1.b / 2 clear)."""
    from budl.route import M1, Router
    router = Router(tech, [0.17, 0.195, 1.0], [1.0, 2.0])
    router.keep_clear_of_sides(1.92, {M1: template.edge_clearance(tech)["Metal1"]})
    assert not router.legal("A", ("pin", 0, 0))
    assert router.legal("A", ("pin", 1, 0))
    router.pin_columns = {0, 2}
    assert not router.legal("A", ("pin", 1, 0)), "off the pin columns"


def test_router_keeps_pin_metal1_a_landing_away_from_the_sides(tech):
    """A pin's Metal1 keeps V1.a/2 + V1.c1 + M1.b/2 = 0.235 um from a side: an edge of Metal1
    (0.16 wide) on a column 0.31 um in reaches 0.23 from the left side and is refused for the
    pin A, accepted 0.315 in (0.235 clear) and for any other net; the right side likewise."""
    from budl.route import M1, Router
    width = 2.4
    xs = [0.31, 0.315, 1.0, width - 0.315, width - 0.31]
    router = Router(tech, xs, [1.0, 2.0])
    router.keep_pins_clear_of_sides(width, template.pin_side_clearance(tech), {"A"})
    edge = lambda i: ("edge", M1, (i, 0), (i, 1))
    assert not router.legal("A", edge(0))
    assert router.legal("A", edge(1))
    assert router.legal("x", edge(0)), "an inner net keeps only the frame rule"
    assert router.legal("A", edge(3))
    assert not router.legal("A", edge(4))


def test_widen_opens_the_crowded_gap(tech):
    cell = netlist.read(Path(__file__).resolve().parents[2] / "cells" / "budl_qmux_1" / "budl_qmux_1.cdl")
    f = template.frame(tech)
    best = place.place(cell, tech, {"n": f.n_top - f.n_bottom, "p": f.p_top - f.p_bottom})[0]
    xs = [c.x for c in best.columns]
    crowded = (xs[1] + xs[2]) / 2
    wider = native.widen(best, [crowded, crowded, xs[-1]], f.site, 0.11)
    assert [c.x for c in wider.columns] == xs[:2] + [round(x + f.site, 4) for x in xs[2:]]
    assert wider.width == pytest.approx(best.width + f.site)
    with pytest.raises(native.RoutingError):
        native.widen(best, [], f.site, 0.11)


def test_widen_opens_a_side_by_the_pin_shift(tech):
    """Trouble at an end column (a pin's contact that cannot keep its clearance from the side)
    opens that side by place.pin_shift, 0.11 um, not a whole site."""
    cell = netlist.read(Path(__file__).resolve().parents[2] / "cells" / "budl_qmux_1" / "budl_qmux_1.cdl")
    f = template.frame(tech)
    best = place.place(cell, tech, {"n": f.n_top - f.n_bottom, "p": f.p_top - f.p_bottom})[0]
    xs = [c.x for c in best.columns]
    shift = place.pin_shift(tech)
    assert shift == pytest.approx(0.11)
    left = native.widen(best, [xs[0], xs[0], xs[1]], f.site, shift)
    assert [c.x for c in left.columns] == [round(x + shift, 4) for x in xs]
    right = native.widen(best, [xs[-1], xs[-1]], f.site, shift)
    assert [c.x for c in right.columns] == xs and right.width == pytest.approx(best.width + shift)


def _finger(kind, left, right, device):
    return place.Finger(device, kind, "g", left, right, 0.42, 0.13)


def test_crossings_counts_joins_that_cross_between_the_rows():
    """Two inverters on one gate: Q's pMOS drain right of s2's but its nMOS drain left of it is
    one crossing; with the nMOS drains the other way round, none."""
    crossed = [place.Column(_finger("p", "s2", "VDD", "P0"), _finger("n", "Q", "VSS", "N0"), 0.5),
               place.Column(_finger("p", "VDD", "Q", "P1"), _finger("n", "VSS", "s2", "N1"), 1.0)]
    assert place.crossings(crossed) == 1
    straight = [place.Column(_finger("p", "s2", "VDD", "P0"), _finger("n", "s2", "VSS", "N0"), 0.5),
                place.Column(_finger("p", "VDD", "Q", "P1"), _finger("n", "VSS", "Q", "N1"), 1.0)]
    assert place.crossings(straight) == 0


def test_untangle_uncrosses_a_flipflop_and_keeps_its_columns(tech):
    """A scan flip-flop's output stage (tests/cases/flipflops/sdfrbn_one_c1.cdl) pairs the
    pMOS of s2 = !s1 with the nMOS of Q = !s1: their joins cross.  Untangled, none do, and
    every column keeps its place and its gates."""
    cell = netlist.read(SEARCHED_FF)
    f = template.frame(tech)
    band = {"n": round(f.n_top - f.n_bottom, 3), "p": round(f.p_top - f.p_bottom, 3)}
    tangled = place.place(cell, tech, band, **dict(native.METAL1_PLACEMENT, untangled=False), keep=1)[0]
    untangled = place.place(cell, tech, band, **native.METAL1_PLACEMENT, keep=1)[0]
    assert place.crossings(tangled.columns) == 1
    assert place.crossings(untangled.columns) == 0
    assert untangled.width == tangled.width
    assert [(c.x, c.p and c.p.gate, c.n and c.n.gate) for c in untangled.columns] == \
        [(c.x, c.p and c.p.gate, c.n and c.n.gate) for c in tangled.columns]


def test_metal1_search_refuses_a_width_below_the_placement(tech, tmp_path):
    """A scan flip-flop's searched placement (sdfrbn_one_c1.cdl) is 28.1 sites wide: a search
    within 28 sites routes nothing, says why, and writes no layout."""
    cell = netlist.read(SEARCHED_FF)
    out = tmp_path / "ff.gds"
    with pytest.raises(native.EngineError, match=r"no site left to open \(28\.1 sites before spreading\)"):
        native.metal1_search(cell, tech, 28, out, log=lambda _: None)
    assert not out.exists()


def test_rail_lanes_stand_devices_against_the_channel(tech):
    """On Metal1 alone a flip-flop's devices stand against the channel (every nMOS Activ up to
    the band's top, every pMOS Activ down to the band's bottom), so that the grid has GatPoly
    lanes beside the rails, Gat.d from the tie under each, and a narrow gate is reached at its
    rail-side end as well as in the channel: sdfrbn_one_c1.cdl's MN12 (c1, 0.42 um)."""
    cell = netlist.read(SEARCHED_FF)
    f = template.frame(tech)
    placement = native._large_placement(cell, tech, native.METAL1_PLACEMENT)
    width = round(math.ceil(placement.width / f.site) * f.site, 3)
    geo = native.Geometry(placement, tech, width, supply_contacts=1, rail_lanes=True)
    for _, y1, _, y2 in geo.activ:
        assert y2 == pytest.approx(f.n_top) or y1 == pytest.approx(f.p_bottom)
    xs, ys = native._grid(geo, tech, native.LARGE_COLUMN_GAP)
    lane = f.tie_half + tech.rule("Gat.d") + tech.rule("Gat.a") / 2
    assert ys[0] == pytest.approx(lane) and ys[-1] == pytest.approx(f.height - lane)
    column = next(c for c in placement.columns if c.n is not None and c.n.device == "MN12.0")
    rail_end = f.n_top - column.n.w - tech.rule("Gat.c")
    channel_end = f.n_top + tech.rule("Gat.c")
    c1 = next(q for q in native._requests(geo, cell, xs, ys) if q.name == "c1")
    gate = next(t for t in c1.terminals if {xs[i] for _, i, _ in t.nodes} == {round(column.x, 4)}
                and t.nodes[0][0] == native.POLY)
    rows = {round(ys[j], 3) for _, _, j in gate.nodes}
    assert round(rail_end, 3) in rows and round(channel_end, 3) in rows


def test_choice_notes_name_the_record_and_give_the_lines_to_keep(tech):
    """After a routing, the designer is told which *.CHOICE record (file and
    line) was stale or not used, and, where CP-SAT chose, the lines to record;
    a routing that took every record says nothing."""
    from types import SimpleNamespace
    cell = netlist.read(CASES / "good_choice.cdl")
    where = f"{CASES / 'good_choice.cdl'}"
    stale = f"{where}:4: *.CHOICE 7 0123456789abcdef is stale: ...; CP-SAT chose instead"
    routed = SimpleNamespace(stale=[stale], choices=[(7, "00000000000000aa", {"A": 1, "Y": 0}, False)],
                             record_lines=lambda: ["*.CHOICE 7 00000000000000aa A=1 Y=0"])
    notes = native.choice_notes(cell, routed)
    assert notes[0] == stale
    assert notes[1] == f"{where}:5: *.CHOICE 15 fedcba9876543210 is stale: the router made no choice at sweep 15"
    assert notes[2].startswith(f"CP-SAT chose at sweep 7; these *.CHOICE lines in {where}")
    assert notes[2].endswith(":\n*.CHOICE 7 00000000000000aa A=1 Y=0")
    taken = SimpleNamespace(stale=[], choices=[(7, "0123456789abcdef", {"A": 0, "Y": 2}, True),
                                               (15, "fedcba9876543210", {"Y": 1, "A": 3}, True)],
                            record_lines=lambda: [])
    assert native.choice_notes(cell, taken) == []
    none_made = SimpleNamespace(stale=[], choices=[], record_lines=lambda: [])
    assert native.choice_notes(cell, none_made)[-1] == \
        f"this routing makes no choice: remove the *.CHOICE lines of {where}"


def test_a_small_cell_says_its_choice_records_are_not_used(tech, tmp_path):
    cell = netlist.read(CASES / "good_choice.cdl")
    result = native.synthesize(cell, tech, tmp_path / "t_inv.gds", log=lambda *_: None)
    assert [n.split(": *.CHOICE")[0] for n in result.notes] == [f"{CASES / 'good_choice.cdl'}:{k}" for k in (4, 5)]
    assert all("fewer than LARGE_CELL devices" in n for n in result.notes)
