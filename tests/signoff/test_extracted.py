"""Sign-off on the extracted cells (specification rows V4, V5, V7, V8 and
M1-M3): logic at tt and ss against the Verilog function, the dynamic pass
marks, the committed views against regenerated ones, a few table points per
cell re-simulated, OpenSTA reading both Liberty files.  Needs `make cells` (the sign-off tier runs it)."""
import itertools
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from budl import build, characterize, dynamic, extract, ffspec, liberty, netlist, sequential, spice
from budl import tech as techmod
from budl.views import cdl as cdlview
from budl.views import lef as lefview
from budl.views import logic

import test_planted as planted

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "gds"
LIBS = {"typ": ROOT / "lib" / "budl_typ_1p20V_25C.lib", "slow": ROOT / "lib" / "budl_slow_1p08V_125C.lib"}
MOS = {"typ": "tt", "slow": "ss"}
CELLS = build.cell_names()
FLIPFLOPS = [c for c in CELLS if ffspec.is_flipflop(build.cdl_path(c))]
DYNAMIC = [c for c in CELLS if netlist.read(build.cdl_path(c)).precharge]
STATIC = [c for c in CELLS if c not in DYNAMIC + FLIPFLOPS]
# Cells whose Liberty tables are checked by one re-simulated point of a combinational arc.
CHARACTERISED = [c for c in CELLS if c not in FLIPFLOPS]


# The schematic sign-off's sequence (tests/signoff/test_flipflops.py), with
# steps twice as long at ss 1.08 V 125 C, where reset to Q_N alone takes
# over 0.5 ns in the schematic too.
FF_CYCLES, FF_SEED, FF_SLEW_NS = 40, 1, 0.1
FF_STEP_NS = {"typ": 0.5, "slow": 1.0}


def _logic_deck(cell: netlist.Cell, subckt: str, vdd: float, step: float = 2e-9):
    """Every input combination in turn; F sampled at the end of each step."""
    combos = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    ports = spice.subckt_ports(subckt, cell.name, cell.name)
    lines = [spice.cdl_to_ngspice(subckt, cell.name, cell.name), f"Vdd VDD 0 {vdd}", "Vss VSS 0 0"]
    for k, pin in enumerate(cell.inputs):
        pts = []
        for n, combo in enumerate(combos):
            v = combo[k] * vdd
            pts += [f"{n * step + 50e-12:.4g} {v}", f"{(n + 1) * step:.4g} {v}"]
        lines.append(f"V{pin} {pin} 0 PWL(0 {combos[0][k] * vdd} {' '.join(pts)})")
    for out in cell.outputs:
        lines.append(f"C{out} {out} 0 5f")
    lines.append(f"X1 {' '.join(ports)} {cell.name}")
    lines.append(f".tran 10p {len(combos) * step:.4g} 0 20p")
    measures = []
    for out in cell.outputs:
        for n in range(len(combos)):
            name = f"v_{out}_{n}".lower()  # ngspice reports measures in lower case
            lines.append(f".measure tran {name} FIND v({out}) AT={(n + 1) * step - 1e-10:.4g}")
            measures.append((out, n, name))
    return "\n".join(lines) + "\n.end\n", combos, measures


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("name", STATIC)
def test_extracted_static_cell_follows_its_function(name, corner, extracted, tmp_path):
    cell = netlist.read(build.cdl_path(name))
    vdd = characterize.conditions(corner).voltage
    functions = logic.cell_functions(cell)
    deck, combos, measures = _logic_deck(cell, Path(extracted[name]).read_text(), vdd)
    got = spice.simulate(deck, tmp_path, MOS[corner], name)
    for out, n, key in measures:
        want = functions[out].eval(dict(zip(cell.inputs, combos[n])))
        level = got[key] / vdd
        assert abs(level - want) < 0.02, f"{name} {out} at {dict(zip(cell.inputs, combos[n]))}: {got[key]:.3f} V"


@pytest.mark.parametrize("corner", sorted(dynamic.CORNERS))
@pytest.mark.parametrize("name", DYNAMIC)
def test_extracted_dynamic_marks(name, corner, extracted, tmp_path):
    for mark in (dynamic.full_rail_mark, dynamic.keeper_hold_mark, dynamic.crowbar_mark):
        result = mark(extracted[name], corner, tmp_path / mark.__name__, cell=name)
        assert result.passed, str(result)


@pytest.mark.parametrize("corner", sorted(dynamic.CORNERS))
def test_keeper_cut_in_the_layout_fails_hold(corner, extracted, tmp_path):
    """Planted fault (F2): the keeper loop of the Ci-pair D3L qmux cut in its
    layout, the copy re-extracted; the hold mark that passes the extracted cell
    must fail on it."""
    cell = "budl_d3lqmux_1"
    good = dynamic.keeper_hold_mark(extracted[cell], corner, tmp_path / "good", cell=cell)
    assert good.passed, str(good)
    cut = planted.keeper_open_in_layout(GDS / f"{cell}.gds", cell, tmp_path / f"{cell}.gds")
    spice = extract.extract(cut, cell, tmp_path / "extract").spice
    assert len(dynamic.mos_devices(spice.read_text())) == len(netlist.read(build.cdl_path(cell)).devices)
    result = dynamic.keeper_hold_mark(spice, corner, tmp_path, cell=cell)
    print(result)
    assert not result.passed, f"keeper cut in the layout not caught:\n{result}"


def test_committed_lef_equals_regenerated(tmp_path):
    """Each cell's LEF and the library's, written again from the rebuilt
    layouts, equal the committed ones; the regenerated library LEF is this
    run's evidence of pin access (figure pin_access, rows T2 and
    pins-on-tracks), the committed one only what it is compared against."""
    import klayout.db as db
    from budl import figures
    tech = techmod.load()
    merged = db.Layout()
    for c in CELLS:
        merged.read(str(GDS / f"{c}.gds"))
    merged.write(str(tmp_path / "all.gds"))
    for c in CELLS:
        cell = netlist.read(build.cdl_path(c))
        committed = (ROOT / "cells" / c / f"{c}.lef").read_text()
        assert committed == lefview.cell_lef(cell, GDS / f"{c}.gds", tech), \
            f"{c}: the committed LEF differs from the one written from the rebuilt layout"
    # In the order `make views` writes them: the CDL files' order.
    entries = [(cell, GDS / f"{cell.name}.gds") for cell in cdlview.read_cells(ROOT / "cells") if cell.name in CELLS]
    regenerated = tmp_path / "budl.lef"
    regenerated.write_text(lefview.library_lef(entries, tech))
    assert regenerated.read_text() == (ROOT / "lef" / "budl.lef").read_text(), \
        "lef/budl.lef differs from the library LEF written from the rebuilt layouts"
    assert lefview.check(regenerated, tmp_path / "all.gds", tech, CELLS) == []
    figures.record_pin_access(lefview.read(regenerated), "the library LEF regenerated from the rebuilt layouts")


def _state(when: str) -> dict[str, int]:
    return {t.lstrip("!"): 0 if t.startswith("!") else 1 for t in re.split(r"\s*&\s*", when.strip("()\" ")) if t}


# At ss the sequence runs twice as long: every flip-flop at tt, and at ss the two
# that hold every function between them (set with reset; scan with enable), so that
# the sign-off fits CI's 60 minutes on two cores (all seven at ss: about 16 CPU-minutes).
FF_CORNERS = [(n, "typ") for n in FLIPFLOPS] + [(n, "slow") for n in FLIPFLOPS
                                                 if n in ("budl_sdfbbn_1", "budl_sedfrbn_1")]


@pytest.mark.parametrize("name,corner", FF_CORNERS)
def test_extracted_flipflop_works_in_every_mode(name, corner, extracted, tmp_path):
    """The extracted flip-flop through the schematic sign-off's sequence (capture on
    the falling edge, scan shift, enable hold, set/reset in both clock phases)."""
    from budl import ffsim
    path = build.cdl_path(name)
    ff = ffspec.from_cdl(path)
    cond = characterize.conditions(corner)
    shapes = characterize.predriver_shapes(corner, str(tmp_path))
    run = ffsim.functional_steps(ff, ffspec.random_steps(ff, FF_CYCLES, FF_SEED), FF_STEP_NS[corner], FF_SLEW_NS)
    spec = ffsim.cell_spec(ff, path, extracted[name])
    assert ffsim.run_functional(ff, spec, cond, shapes, run, tmp_path / name) == []


@dataclass(frozen=True)
class Point:
    """One committed number: the `kind` table of the first timing group of `pin`
    whose attributes include `timing`, at row i (slew) and column j (load)."""
    pin: str
    timing: tuple[tuple[str, str], ...]
    kind: str
    i: int
    j: int


def _timing(lib: liberty.Group, name: str, pin: str, attrs: tuple[tuple[str, str], ...]) -> liberty.Group:
    """The first timing group of name/pin whose attributes include attrs."""
    cell = lib.get("cell", name)
    assert cell is not None, f"no {name} in the committed Liberty"
    group = cell.get("pin", pin)
    assert group is not None, f"{name}: no pin {pin} in the committed Liberty"
    found = [g for g in group.all("timing") if all(g.attrs.get(k) == v for k, v in attrs)]
    assert found, f"{name}/{pin}: no timing {attrs} in the committed Liberty"
    return found[0]


def _ff_timing(lib: liberty.Group, name: str, pin: str, timing_type: str) -> liberty.Group:
    return _timing(lib, name, pin, (("timing_type", timing_type),))


def _committed_table(lib: liberty.Group, name: str, point: Point) -> liberty.Group:
    tables = _timing(lib, name, point.pin, point.timing).all(point.kind)
    assert tables, f"{name}/{point.pin}: no {point.kind} table in timing {point.timing}"
    return tables[0]


def _allowed(kind: str, committed: float) -> float:
    """10 % of a delay; for a constraint 10 % or the search tolerance plus 10 ps,
    whichever is larger (a setup near zero)."""
    if kind.endswith("_constraint"):
        return max(0.10 * abs(committed), sequential.TOLERANCE_NS + 0.010)
    return 0.10 * committed


def resimulation_errors(lib_path: Path, name: str, simulated: list[tuple[Point, float]]) -> list[str]:
    """Each committed number of cell `name` in lib_path that its re-simulated value
    (ns) misses by more than _allowed; the one check the committed files and the
    planted faults below both go through."""
    lib = liberty.read(lib_path)
    errors = []
    for point, got in simulated:
        want = liberty.table_values(_committed_table(lib, name, point), str(lib_path))[point.i][point.j]
        if abs(got - want) > _allowed(point.kind, want):
            errors.append(f"{lib_path}: {name}/{point.pin} {point.kind} [{point.i}][{point.j}]: "
                          f"re-simulated {got:.4f} ns, committed {want:.4f} ns")
    return errors


def _planted_fault_caught(lib_path: Path, name: str, simulated, point: Point, change, out: Path) -> list[str]:
    """The check above on a copy of lib_path whose table at `point` took change()."""
    table = _committed_table(liberty.read(lib_path), name, point)
    errors = resimulation_errors(planted.liberty_table_changed(lib_path, table, change, out), name, simulated)
    print("planted fault:", *errors or ["not caught"], sep="\n  ")
    return errors


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("name", CHARACTERISED)
def test_one_arc_per_cell_resimulated_within_10_percent(name, corner, extracted, tmp_path):
    """The committed table point at the middle of the grid, re-simulated on
    the rebuilt, re-extracted cell (so a doctored table or a changed layout
    fails); the same check rejects a copy of the Liberty file with that delay
    table halved (D5)."""
    lib = liberty.read(LIBS[corner])
    cell = lib.get("cell", name)
    assert cell is not None, f"{LIBS[corner]} has no {name}"
    out = next(p for p in cell.all("pin") if p.attrs.get("direction") == "output")
    timing = next(g for g in out.all("timing") if "when" in g.attrs)
    table = next(t for t in timing.groups if t.kind in ("cell_rise", "cell_fall"))
    # Budl's tables carry their own axes: index_1 slews, index_2 loads.
    slews, loads = liberty.index(table, 1), liberty.index(table, 2)
    i, j = len(slews) // 2, len(loads) // 2
    point = Point(out.name, tuple((k, timing.attrs[k]) for k in ("related_pin", "timing_type", "when")
                                  if k in timing.attrs), table.kind, i, j)
    spec = characterize.budl_cell_spec(build.cdl_path(name), extracted[name])
    got = characterize.simulate_point(spec, corner, timing.attrs["related_pin"], out.name,
                                      _state(timing.attrs["when"]), slews[i], loads[j], tmp_path)
    simulated = [(point, got[table.kind])]
    assert resimulation_errors(LIBS[corner], name, simulated) == []
    assert _planted_fault_caught(LIBS[corner], name, simulated, point, lambda v: v / 2, tmp_path / "halved.lib"), \
        f"{name}: a copy of {LIBS[corner]} with its {table.kind} table halved passes the re-simulation check"


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("name", FLIPFLOPS)
def test_flipflop_liberty_resimulated_within_10_percent(name, corner, extracted, tmp_path):
    """Three committed numbers of each flip-flop, re-simulated on the rebuilt,
    re-extracted cell: Q's clock-to-output delay (rise and fall) at the middle
    slew and load, and D's rising setup at the constraint grid's first point
    (within 10 %, or the search tolerance plus 10 ps for a setup near zero).
    The same check, on the same simulations, rejects a copy of the Liberty
    file with Q's delay table halved and one with D's setup table lowered by
    twice its tolerance."""
    from budl import ffsim
    cdl = str(build.cdl_path(name))
    ff = sequential.flipflop(cdl)
    cond = characterize.conditions(corner)
    shapes = characterize.predriver_shapes(corner, str(tmp_path))
    spec = ffsim.cell_spec(ff, cdl, extracted[name])
    edge = sequential.edge_word(ff)
    lib = liberty.read(LIBS[corner])

    arc = _ff_timing(lib, name, "Q", f"{edge}_edge")
    slews, loads = liberty.index(arc.all("cell_rise")[0], 1), liberty.index(arc.all("cell_rise")[0], 2)
    i, j = len(slews) // 2, len(loads) // 2
    job = sequential.OutputJob(cdl, spec, cond, shapes, ff.clock, slews[i], (loads[j],), str(tmp_path / "ckq"))
    m = job.run()
    _, edges, _, _ = job.plan()
    at_edge = (("timing_type", f"{edge}_edge"),)
    simulated = [(Point("Q", at_edge, "cell_rise" if sequential.output_level(ff, "Q", state) else "cell_fall", i, j),
                  m[f"d{e}_0"] * 1e9)   # Q's instance comes first
                 for e, (_, _, state) in enumerate(edges, 1)]

    setup = _ff_timing(lib, name, "D", f"setup_{edge}").all("rise_constraint")[0]
    pin_slews, clock_slews = liberty.index(setup, 1), liberty.index(setup, 2)
    job = sequential.ConstraintJob(cdl, spec, cond, shapes, "setup", "D", True, pin_slews[0], clock_slews[0],
                                   str(tmp_path / "setup"))
    setup_point = Point("D", (("timing_type", f"setup_{edge}"),), "rise_constraint", 0, 0)
    simulated.append((setup_point, job.run()["value"]))
    assert resimulation_errors(LIBS[corner], name, simulated) == []

    delay = simulated[0][0]
    assert _planted_fault_caught(LIBS[corner], name, simulated, delay, lambda v: v / 2, tmp_path / "halved.lib"), \
        f"{name}: a copy of {LIBS[corner]} with Q's {delay.kind} table halved passes the re-simulation check"
    shift = 2 * _allowed(setup_point.kind, liberty.table_values(setup)[0][0])
    assert _planted_fault_caught(LIBS[corner], name, simulated, setup_point, lambda v: v - shift,
                                 tmp_path / "setup_short.lib"), \
        f"{name}: a copy of {LIBS[corner]} with D's setup {shift:.4f} ns short passes the re-simulation check"


def test_flipflop_liberty_has_every_constraint():
    """Both committed Liberty files: each flip-flop's ff group, a clock-to-output arc of
    each output on the active edge, setup and hold of every next-state input (rise and
    fall), recovery and removal of every asynchronous pin, minimum pulse widths."""
    for corner, path in LIBS.items():
        lib = liberty.read(path)
        for name in FLIPFLOPS:
            ff = sequential.flipflop(str(build.cdl_path(name)))
            edge = sequential.edge_word(ff)
            cell = lib.get("cell", name)
            assert cell is not None and cell.all("ff"), f"{path}: no ff group in {name}"
            for out in ff.outputs:
                assert _ff_timing(lib, name, out, f"{edge}_edge").all("cell_fall")
            for pin in ff.data_pins:
                for kind in ("setup", "hold"):
                    t = _ff_timing(lib, name, pin, f"{kind}_{edge}")
                    assert t.all("rise_constraint") and t.all("fall_constraint"), \
                        f"{path}: {name}/{pin} {kind}"
            for pin in ff.async_pins:
                for kind in ("recovery", "removal"):
                    _ff_timing(lib, name, pin, f"{kind}_{edge}")
                _ff_timing(lib, name, pin, "min_pulse_width")
            _ff_timing(lib, name, ff.clock, "min_pulse_width")


def test_opensta_times_a_netlist_of_the_cells(tmp_path):
    verilog = tmp_path / "two.v"
    verilog.write_text("module two (a, b, c, d, y);\n input a, b, c, d;\n output y;\n wire f;\n"
                       " budl_qmux_1 u1 (.Ci1(a), .In1(b), .Ci2(c), .In2(d), .F(f));\n"
                       " budl_qmux_4 u2 (.Ci1(a), .In1(f), .Ci2(c), .In2(d), .F(y));\nendmodule\n")
    for corner, lib in LIBS.items():
        script = tmp_path / f"{corner}.tcl"
        script.write_text(f"read_liberty {lib}\nread_verilog {verilog}\nlink_design two\n"
                          "set_input_delay 0 [all_inputs]\nset_output_delay 0 [all_outputs]\n"
                          "set_load 0.01 [all_outputs]\nreport_checks -unconstrained -path_delay max\nexit\n")
        run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
        report = run.stdout + run.stderr
        assert run.returncode == 0, report
        assert "budl_qmux_4" in report and "data arrival time" in report, report
        assert "Error" not in report, report


def test_committed_liberty_equals_regenerated_for_the_static_qmux(extracted, tmp_path):
    """The whole typ table set of budl_qmux_1, regenerated from the rebuilt,
    re-extracted layout, against the committed file.  ngspice is repeatable
    here, but the layout is rebuilt, so numbers are compared to the Liberty
    module's stated tolerance (2 %, with absolute floors), not bytes.  The
    other cells' tables, and every slow table, are only sampled, by the two
    tests above: per combinational cell one delay (the middle of one arc's
    table), per flip-flop Q's clock-to-output rise and fall at the middle
    point and D's rising setup at the first, at typ and slow.  Row V7 of
    targets.toml stays unmet until every cell's tables are regenerated and
    compared in CI."""
    name = "budl_qmux_1"
    committed = liberty.read(LIBS["typ"])
    area = float(committed.get("cell", name).attrs["area"])
    spec = characterize.budl_cell_spec(build.cdl_path(name), extracted[name], area)
    cells = characterize.characterize([spec], "typ", run_root=tmp_path, quiet=True)
    fresh = characterize.write_library(tmp_path / "fresh.lib", "typ", cells)
    ours = {k: v for k, v in liberty.numbers(committed).items() if k[0] == name}
    assert liberty.compare(ours, liberty.numbers(liberty.read(fresh))) == []


_JUDGE_LIB = """library (t) { cell (budl_x) { pin (Q) { direction : output;
  timing () { related_pin : "CLK"; timing_type : falling_edge;
    cell_rise (t) { index_1 ("0.1, 0.5"); index_2 ("0.001, 0.01"); values ("0.20, 0.30", "0.25, 0.40"); } } }
  pin (D) { direction : input;
  timing () { related_pin : "CLK"; timing_type : setup_falling;
    rise_constraint (t) { index_1 ("0.1, 0.5"); index_2 ("0.1, 0.5"); values ("0.050, 0.060", "0.002, 0.080"); } } }
} }
"""


@pytest.mark.parametrize("where", ["first", "last"])
@pytest.mark.parametrize("point", [Point("Q", (("timing_type", "falling_edge"),), "cell_rise", 1, 1),
                                   Point("D", (("timing_type", "setup_falling"),), "rise_constraint", 1, 0)],
                         ids=["delay 10 %", "setup near zero: tolerance + 10 ps"])
@pytest.mark.parametrize("sign", [1, -1], ids=["slower", "faster"])
@pytest.mark.parametrize("past", [True, False], ids=["just past", "just inside"])
def test_resimulation_judge_names_the_one_point_past(tmp_path, where, point, sign, past):
    """The judge of the two tests above on a small Liberty: four re-simulated
    points, three on their committed value, one moved just past (or just
    inside) its allowance either way, listed first or last."""
    lib = tmp_path / "t.lib"
    lib.write_text(_JUDGE_LIB)
    others = [Point("Q", (("timing_type", "falling_edge"),), "cell_rise", i, j) for i, j in ((0, 0), (0, 1), (1, 0))]
    committed = liberty.table_values(_committed_table(liberty.read(lib), "budl_x", point))[point.i][point.j]
    moved = committed + sign * _allowed(point.kind, committed) * (1.001 if past else 0.999)
    simulated = [(p, liberty.table_values(_committed_table(liberty.read(lib), "budl_x", p))[p.i][p.j]) for p in others]
    simulated = [(point, moved)] + simulated if where == "first" else simulated + [(point, moved)]
    errors = resimulation_errors(lib, "budl_x", simulated)
    if not past:
        assert errors == []
        return
    assert len(errors) == 1 and f"budl_x/{point.pin} {point.kind} [{point.i}][{point.j}]" in errors[0], errors
