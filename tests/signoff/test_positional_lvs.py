"""Positional LVS (D7, budl.positional) of built cells: a copy of a cell's CDL
with two ports swapped in its .SUBCKT line, and nothing else changed, fails
it with a port mismatch on each of the two ports (each wired where the
schematic has the other), for one cell of each kind; the cell's own CDL
passes; and `budl lvs` fails such a cell, naming it and the same mismatch.
A single-cell LVS pairs pins by name and matches such a copy (D7), which is
why `make lvs` runs the positional one on every cell as well.  Needs `make
cells` first (the sign-off tier runs it)."""
import shutil
from pathlib import Path

import pytest

from budl import build, checks, positional

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "gds"

# One cell of each kind, with the two ports swapped in its copy: the rails (which the
# Verilog model leaves out, the LEF does not) on the static qmux, an input pair on the
# dynamic qmux, the output with an input on the D3L interface, the data inputs on a
# flip-flop.
SWAPS = {
    "budl_qmux_1": ("VDD", "VSS"),
    "budl_d3lqmux_1": ("Ci1", "In1"),
    "budl_d3lif_1": ("Ci1o", "CLK"),
    "budl_sdfrbn_1": ("D", "SCD"),
}


def swapped_copy(cdl: Path, cell: str, ports: tuple[str, str], out: Path) -> Path:
    """Deliberate test bug: out, cdl with the two ports swapped in cell's
    .SUBCKT line, and every other line as it is."""
    lines = cdl.read_text().splitlines(keepends=True)
    heads = [i for i, line in enumerate(lines) if line.split()[:2] == [".SUBCKT", cell]]
    assert len(heads) == 1, f"{cdl}: {len(heads)} .SUBCKT lines of {cell}"
    words = lines[heads[0]].split()
    a, b = (words.index(p, 2) for p in ports)
    words[a], words[b] = words[b], words[a]
    lines[heads[0]] = " ".join(words) + "\n"
    out.write_text("".join(lines))
    return out


def port_swap_reasons(cell: str, ports: tuple[str, str]) -> set[str]:
    """The reasons a positional LVS gives for two ports swapped in cell's
    .SUBCKT line, and no other: in the top cell, each port's pin wired where
    the schematic has the other port (KLayout's CDL reader gives the
    schematic's names in capitals)."""
    top = cell + positional.TOP_SUFFIX
    a, b = ports
    return {checks.PORT_MISPLACED.format(circuit=top, layout=a, schematic=b.upper()),
            checks.PORT_MISPLACED.format(circuit=top, layout=b, schematic=a.upper())}


@pytest.mark.parametrize("cell", SWAPS)
def test_two_ports_swapped_in_the_subckt_line_fail_the_positional_lvs(cell, tmp_path):
    gds = GDS / f"{cell}.gds"
    assert gds.is_file(), f"{gds} missing: run make cells first"
    good = positional.run_lvs(cell, gds, build.cdl_path(cell), tmp_path / "good")
    assert good.match, f"{cell} by position, its own CDL: {good.reasons}"
    ports = SWAPS[cell]
    copy = swapped_copy(build.cdl_path(cell), cell, ports, tmp_path / f"{cell}.cdl")
    bad = positional.run_lvs(cell, gds, copy, tmp_path / "swapped")
    assert not bad.match, f"{cell} by position with {' and '.join(ports)} swapped in {copy}: a match"
    assert set(bad.reasons) == port_swap_reasons(cell, ports), f"{cell}: not the port mismatch: {bad.reasons}"


def test_budl_lvs_fails_a_cell_whose_cdl_has_two_ports_swapped(tmp_path, monkeypatch, capsys):
    """`budl lvs` (make lvs) on budl_qmux_1 with Ci1 and In1 swapped in its CDL
    copy: the single-cell LVS matches, the positional one fails with the two
    ports' mismatch, and the command fails naming the cell."""
    from budl import cli
    cell = "budl_qmux_1"
    (tmp_path / "build" / "gds").mkdir(parents=True)
    shutil.copyfile(GDS / f"{cell}.gds", tmp_path / "build" / "gds" / f"{cell}.gds")
    ports = ("Ci1", "In1")
    copy = swapped_copy(build.cdl_path(cell), cell, ports, tmp_path / f"{cell}.cdl")
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    monkeypatch.setattr(build, "cdl_path", lambda name, root=ROOT: copy)
    with pytest.raises(SystemExit) as done:
        cli.main(["lvs", cell])
    out = capsys.readouterr().out
    assert done.value.code == 1, out
    [line] = [line for line in out.splitlines() if line.startswith(f"[1/1] {cell}:")]
    alone, by_position = line.split("; by position: ", 1)
    assert alone.endswith(": match") and by_position.startswith("MISMATCH "), line
    assert set(by_position.removeprefix("MISMATCH ").split("; ")) == port_swap_reasons(cell, ports), line
    assert f"failed: {cell}" in out


def test_a_port_the_lef_lacks_fails_naming_the_pin_count(tmp_path):
    """Deliberate test bug: a port, SPARE, added to a copy of the CDL's .SUBCKT
    line (its views not written again): the X line, in the LEF's order, is one
    port short."""
    cell = "budl_qmux_1"
    text = build.cdl_path(cell).read_text().replace(f".SUBCKT {cell} ", f".SUBCKT {cell} SPARE ", 1)
    (tmp_path / f"{cell}.cdl").write_text(text)
    result = positional.run_lvs(cell, GDS / f"{cell}.gds", tmp_path / f"{cell}.cdl", tmp_path / "lvs")
    assert not result.match
    assert "Pin count mismatch" in result.reasons[0] and "8 expected, got 7" in result.reasons[0], result.reasons
