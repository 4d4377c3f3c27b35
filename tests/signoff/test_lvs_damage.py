"""D6: a device's W or L one manufacturing-grid step off, caught by the kit's LVS alone.

The kit's deck sets parameter tolerances only for its inductor and diode
(rule_decks/custom_devices.lvs); sg13_lv_nmos/pmos are compared on W and L
with KLayout's default, a relative tolerance of 1e-6 of the two values' mean
(default_relative_tolerance in KLayout's src/db/db/dbDeviceClass.cc).  One
grid step of the technology (budl.tech's grid) is far past it, so it is the
smallest damage a netlist or a layout can carry, and LVS must see it.

Each damage is a doctored copy of a built cell's reference CDL or GDS, read
back to make sure that exactly one device changed, by exactly one step; the
real CDL and GDS are left as they are.  Needs `make cells` (the sign-off tier
runs it)."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from budl import build, checks, netlist, spice
from budl import tech as techmod

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "gds"
# One cell of each kind: static, dynamic (D3L), flip-flop.
CELLS = ["budl_qmux_1", "budl_d3lqmux_1", "budl_sdfrbn_1"]
RELATIVE_TOLERANCE = 1e-6   # KLayout's default_relative_tolerance, which the kit's deck keeps for MOS
UNITS = {"u": 1e-6, "n": 1e-9}


def built_gds(cell: str) -> Path:
    path = GDS / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path} missing: run make cells first")
    return path


def _first_mos_card(lines: list[str], where: Path) -> int:
    for i, line in enumerate(lines):
        words = line.split()
        if line[:1] in "Mm" and len(words) >= 6 and words[5] in spice.KIT_MOS_MODELS:
            return i
    raise AssertionError(f"{where}: no sg13_lv MOS card")


def _written(value_um: float, unit: str) -> str:
    """value_um as a SPICE number in unit ('u' or 'n'), without float noise."""
    return f"{value_um * 1e-6 / UNITS[unit]:.9f}".rstrip("0").rstrip(".") + unit


def cdl_param_changed(cdl: Path, out: Path, param: str, change) -> tuple[Path, str, str]:
    """Deliberate test bug: a copy of cdl whose first MOS card has its `param`
    (w or l) written as change(value in um, the unit the card uses).  Returns
    the copy and the parameter's text before and after."""
    lines = cdl.read_text().splitlines()
    index = _first_mos_card(lines, cdl)
    words = lines[index].split()
    at = next((k for k, w in enumerate(words) if w.lower().startswith(param + "=")), None)
    if at is None:
        raise AssertionError(f"{cdl}:{index + 1}: the MOS card has no {param}=")
    old = words[at]
    text = old.split("=", 1)[1]
    unit = text[-1].lower()
    if unit not in UNITS:
        raise AssertionError(f"{cdl}:{index + 1}: {old} is not in u or n")
    words[at] = f"{param}={change(netlist.number(text, f'{cdl}:{index + 1}') * 1e6, unit)}"
    lines[index] = " ".join(words)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out, old, words[at]


def _devices_differing(a: Path, b: Path) -> list[tuple[netlist.Device, netlist.Device]]:
    return [(x, y) for x, y in zip(netlist.read(a).devices, netlist.read(b).devices) if x != y]


def activ_one_step_wider(gds: Path, cell_name: str, out: Path, grid: float) -> tuple[Path, float]:
    """Deliberate test bug: a copy of a built cell with one device's channel one
    grid step wider: Activ grown by a step at the end of its gate (the
    leftmost, then lowest) where the diffusion stops, a step beyond the gate on
    either side so that source and drain run along the longer gate.  Returns
    the copy and the gate's width before, in um."""
    tech = techmod.load()
    layout = checks.read_layout(gds)
    cell = checks.find_cell(layout, cell_name, gds)
    activ_layer = layout.layer(*tech.layer("Activ"))

    def channels() -> list[db.Box]:
        poly = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("GatPoly"))))
        gates = db.Region(cell.begin_shapes_rec(activ_layer)) & poly
        return sorted(p.bbox() for p in gates.merged().each())

    before = channels()
    gate = min(before, key=lambda b: (b.left, b.bottom))
    step = round(grid / layout.dbu)
    activ = db.Region(cell.begin_shapes_rec(activ_layer))
    # The engines draw vertical gates: the channel's height is the device's W.
    ends = [db.Box(gate.left - step, gate.top, gate.right + step, gate.top + step),
            db.Box(gate.left - step, gate.bottom - step, gate.right + step, gate.bottom)]
    free = [end for end in ends if (activ & db.Region(end)).is_empty()]
    if not free:
        raise AssertionError(f"{gds}: {cell_name}: the diffusion goes on past both ends of the gate at {gate}")
    cell.shapes(activ_layer).insert(free[0])
    after = channels()
    grown = [b for b in after if b not in before]
    if len(after) != len(before) or len(grown) != 1 or grown[0].height() != gate.height() + step:
        raise AssertionError(f"{gds}: {cell_name}: the copy's gates are not the original's with one a step wider")
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out, gate.height() * layout.dbu


def _lvs(gds: Path, cdl: Path, cell: str, run_dir: Path) -> checks.LvsResult:
    res = checks.run_lvs(gds, cdl, cell, run_dir)
    print(f"{cell} {run_dir.name}: {'match' if res.match else 'mismatch'} ({res.seconds:.1f} s) {res.reasons[:2]}")
    return res


@pytest.mark.parametrize("cell", CELLS)
def test_a_grid_step_in_w_or_l_fails_lvs(cell, tmp_path):
    """W one step wider and L one step longer on one card of a copy of the
    reference CDL, and one gate's Activ one step wider in a copy of the layout:
    each a mismatch, the device named in the .lvsdb.  The same W written in
    the other unit (0.74u as 740n) is no change, and matches."""
    grid = techmod.load().rule("grid")
    gds, cdl = built_gds(cell), build.cdl_path(cell)
    wider, old, new = cdl_param_changed(cdl, tmp_path / "w" / cdl.name, "w", lambda v, u: _written(v + grid, u))
    longer, *_ = cdl_param_changed(cdl, tmp_path / "l" / cdl.name, "l", lambda v, u: _written(v + grid, u))
    other_unit, _, same = cdl_param_changed(cdl, tmp_path / "unit" / cdl.name, "w",
                                            lambda v, u: _written(v, "n" if u == "u" else "u"))
    for copy, what in ((wider, "w"), (longer, "l")):
        (a, b), = _devices_differing(cdl, copy)
        assert round(getattr(b, what) - getattr(a, what), 9) == grid, (a, b)
    assert same != old and _devices_differing(cdl, other_unit) == [], (old, same)
    layout, w = activ_one_step_wider(gds, cell, tmp_path / "activ" / gds.name, grid)

    assert _lvs(gds, other_unit, cell, tmp_path / "lvs_unit").match, f"{old} written as {same}"
    for name, (g, c) in {"cdl_w": (gds, wider), "cdl_l": (gds, longer), "activ": (layout, cdl)}.items():
        res = _lvs(g, c, cell, tmp_path / f"lvs_{name}")
        assert not res.match, f"{cell}: {name} one grid step ({grid} um) off passed LVS"
        assert any(": device " in r for r in res.reasons), (name, res.reasons)
    print(f"{cell}: {old} -> {new}, a {w:.3f} um gate of the layout {w + grid:.3f} um")


def test_the_lvs_tolerance_is_relative_one_in_a_million(tmp_path):
    """The edge of the deck's MOS tolerance: budl_qmux_1's first W 0.95e-6 of
    itself wider matches, 1.05e-6 wider does not (740.000703n and 740.000777n
    for 0.74u)."""
    cell = "budl_qmux_1"
    gds, cdl = built_gds(cell), build.cdl_path(cell)
    verdicts = {}
    for factor in (0.95, 1.05):
        copy, _, new = cdl_param_changed(cdl, tmp_path / str(factor) / cdl.name, "w",
                                         lambda v, u: _written(v * (1 + factor * RELATIVE_TOLERANCE), "n"))
        verdicts[new] = _lvs(gds, copy, cell, tmp_path / f"lvs_{factor}").match
    assert list(verdicts.values()) == [True, False], verdicts
