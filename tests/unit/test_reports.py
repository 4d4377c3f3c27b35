"""The committed reports against what their generators write from the
committed inputs, where the generator is cheap enough for the unit tier:

- reports/pins.md, whole: budl.views.pin_report of the committed
  lef/budl.lef and the kit's LEF (`make views` writes it);
- reports/d3l_vs_domino.md, its head: budl.d3l_report.head from the cells'
  CDL and budl.dynamic's thresholds (`make d3l` writes it above the
  measured part).

Not covered, because their generators run the flow rather than read
committed files:
- reports/cells.md (`make cells`: both layout engines, the kit's LVS and
  DRC on every cell);
- reports/abutment.md (`make drc`: the kit's DRC on the all-with-all array
  of the built cells);
- reports/characterizer_validation.md (`python -m budl.characterize
  --validate`: ngspice on the kit's inv_1 and a22oi_1 at every table point);
- reports/d3l_vs_domino.md below its head (`make d3l`: Magic extraction of
  build/gds, then ngspice);
- reports/block.md (`make block`: Yosys, OpenSTA, ORFS, the kit's DRC and
  LVS of each routed block, ngspice on the routed arrays).
"""
from pathlib import Path

from budl import d3l_report
from budl import tech as techmod
from budl.views import __main__ as views
from budl.views import lef

ROOT = Path(__file__).resolve().parents[2]
PINS = ROOT / "reports" / "pins.md"
D3L = ROOT / "reports" / "d3l_vs_domino.md"


def differences(report: Path, generated: str, whole: bool = True) -> list[str]:
    """'file:line: ...' for every line where the committed report departs from
    the generated text; whole: the report must also end where the text does
    (else the text is only the report's head)."""
    if not report.is_file():
        return [f"{report}: missing"]
    want = generated.splitlines()
    have = report.read_text().splitlines()
    if not whole:
        have = have[:len(want)]
    out = [f"{report}:{n}: committed {a!r}, the generator writes {b!r}"
           for n, (a, b) in enumerate(zip(have, want), 1) if a != b]
    if len(have) != len(want):
        out.append(f"{report}:{min(len(have), len(want)) + 1}: committed has {len(have)} lines, "
                   f"the generator writes {len(want)}")
    elif whole and not out and report.read_text() != generated:
        out.append(f"{report}:{len(have)}: the file's end differs from the generator's (line ends)")
    return out


def doctored(report: Path, old: str, new: str, out: Path) -> Path:
    """Deliberate test bug: a copy of the report with one figure changed
    (the first `old` becomes `new`), the rest as committed."""
    text = report.read_text()
    assert text.count(old) >= 1, f"{report}: no {old!r} to change"
    out.write_text(text.replace(old, new, 1))
    return out


def pins_generated() -> str:
    return views.pin_report(lef.read(ROOT / "lef" / "budl.lef"), techmod.load())


def d3l_head() -> str:
    return "\n".join(d3l_report.head("extracted")) + "\n"


def test_pins_report_is_what_make_views_writes(tmp_path):
    generated = pins_generated()
    assert differences(PINS, generated) == []
    bad = doctored(PINS, "| budl_qmux_1 | 5 | 5 |", "| budl_qmux_1 | 5 | 4 |", tmp_path / "pins.md")
    found = differences(bad, generated)
    line = bad.read_text().splitlines().index("| budl_qmux_1 | 5 | 4 | 1 | 0 |") + 1
    assert len(found) == 1 and found[0].startswith(f"{bad}:{line}: "), found


def test_a_report_cut_short_or_missing_fails(tmp_path):
    """Deliberate test bug: a copy of reports/pins.md without its last line, and no report at all."""
    generated = pins_generated()
    short = tmp_path / "pins.md"
    short.write_text("\n".join(PINS.read_text().splitlines()[:-1]) + "\n")
    assert differences(short, generated) == [f"{short}:{len(generated.splitlines())}: committed has "
                                             f"{len(generated.splitlines()) - 1} lines, the generator writes "
                                             f"{len(generated.splitlines())}"]
    assert differences(tmp_path / "none.md", generated) == [f"{tmp_path / 'none.md'}: missing"]


def test_d3l_report_head_is_what_make_d3l_writes(tmp_path):
    head = d3l_head()
    assert differences(D3L, head, whole=False) == []
    bad = doctored(D3L, "q at least 98 % VDD", "q at least 97 % VDD", tmp_path / "d3l_vs_domino.md")
    found = differences(bad, head, whole=False)
    line = next(n for n, text in enumerate(bad.read_text().splitlines(), 1) if "q at least 97 % VDD" in text)
    assert len(found) == 1 and found[0].startswith(f"{bad}:{line}: "), found
