"""The LEF reader behind the LEF-versus-layout check (budl.views.lef.check,
V7, D4) and pin access (lef.pin_access, T2) on missing, empty, cut-short and
garbled LEF: each must fail naming the file (and line where there is one),
while the same call on the good LEF passes.

The good LEF is the kit's own macro of sg13g2_inv_1 and the layout the kit's
cell, both read from the kit at run time into tmp_path."""
import re
from pathlib import Path

import pytest

from budl import tech as techmod
from budl.views import lef

CELL = "sg13g2_inv_1"
TECH = techmod.load()


@pytest.fixture
def good_lef(tmp_path) -> str:
    """The kit LEF's header and its macro of CELL, as one library."""
    text = techmod.kit_path(*techmod.CELL_LEF).read_text()
    header = text[:text.index("\nMACRO ")]
    macro = re.search(rf"^MACRO {CELL}\n.*?^END {CELL}\n", text, re.S | re.M).group(0)
    return f"{header}\n{macro}\nEND LIBRARY\n"


@pytest.fixture
def gds(kit_copy) -> Path:
    return kit_copy(CELL, CELL)


def _check(tmp_path, gds, text: str | None, cells=None) -> list[str]:
    path = tmp_path / "doctored.lef"
    if text is not None:
        path.write_text(text)
    return lef.check(path, gds, TECH, cells)


def test_good_lef_passes(good_lef, gds, tmp_path):
    assert _check(tmp_path, gds, good_lef) == []
    assert _check(tmp_path, gds, good_lef, [CELL]) == []


def test_missing_lef_fails(gds, tmp_path):
    with pytest.raises(lef.LefError, match=f"{tmp_path / 'doctored.lef'}: no such LEF file"):
        _check(tmp_path, gds, None)


@pytest.mark.parametrize("cells", [None, [CELL]])
def test_empty_lef_fails(gds, tmp_path, cells):
    with pytest.raises(lef.LefError, match=r"doctored.lef: no END LIBRARY \(the file is cut short\)"):
        _check(tmp_path, gds, "", cells)


def test_lef_without_a_macro_compares_nothing_and_fails(good_lef, gds, tmp_path):
    """Deliberate test bug: the good LEF's header alone, its macro left out."""
    header = good_lef[:good_lef.index("\nMACRO ") + 1] + "END LIBRARY\n"
    [error] = _check(tmp_path, gds, header)
    assert error == f"{tmp_path / 'doctored.lef'}: holds no MACRO, so nothing was compared"
    assert _check(tmp_path, gds, header, [CELL]) == [f"{tmp_path / 'doctored.lef'}: no MACRO {CELL}"]


@pytest.mark.parametrize("keep", [0.5, 0.8, 0.95])
def test_lef_cut_inside_the_macro_fails_naming_the_macro_line(good_lef, gds, tmp_path, keep):
    """Deliberate test bug: the good LEF cut after a share `keep` of its
    lines, and never before its MACRO line's next."""
    lines = good_lef.splitlines(keepends=True)
    macro_line = next(no for no, line in enumerate(lines, 1) if line.startswith("MACRO "))
    cut = "".join(lines[:max(macro_line + 1, int(len(lines) * keep))])
    with pytest.raises(lef.LefError, match=rf"doctored.lef:{macro_line}: MACRO {CELL} has no END"):
        _check(tmp_path, gds, cut)


def test_lef_cut_before_end_library_fails(good_lef, gds, tmp_path):
    """Deliberate test bug: the good LEF without its END LIBRARY line."""
    with pytest.raises(lef.LefError, match="no END LIBRARY"):
        _check(tmp_path, gds, good_lef.replace("END LIBRARY\n", ""))


def _line_of(text: str, pattern: str) -> int:
    return next(no for no, line in enumerate(text.splitlines(), 1) if re.search(pattern, line))


@pytest.mark.parametrize("find, replace", [
    (r"RECT ", "RECTT "),                                    # an unknown statement
    (r"RECT (\S+) ", r"RECT \1 x "),                         # a number that is none
    (r"RECT (\S+) (\S+) (\S+) (\S+) ;", r"RECT \1 \2 \3 ;"),   # a rectangle short of a corner
    (r"RECT (\S+) (\S+) (\S+) (\S+) ;", r"POLYGON \1 \2 \3 \2 \3 \4 ;"),   # a shape the check cannot read
    (r"SIZE (\S+) BY", r"SIZE \1 BI"),
    (r"^  PIN A$", "  PIN"),
])
def test_garbled_lef_line_fails_naming_file_and_line(good_lef, gds, tmp_path, find, replace):
    """Deliberate test bug: the first line of the good LEF that holds `find`
    garbled by `replace`."""
    at = _line_of(good_lef, find)
    lines = good_lef.splitlines(keepends=True)
    lines[at - 1] = re.sub(find, replace, lines[at - 1], count=1)
    with pytest.raises(lef.LefError, match=rf"doctored.lef:{at}: "):
        _check(tmp_path, gds, "".join(lines))


def test_a_second_macro_of_the_same_name_fails(good_lef, gds, tmp_path):
    """Deliberate test bug: the good LEF with its macro written twice."""
    macro = good_lef[good_lef.index("\nMACRO ") + 1:good_lef.index("END LIBRARY")]
    with pytest.raises(lef.LefError, match=f"MACRO {CELL} again"):
        _check(tmp_path, gds, good_lef.replace("END LIBRARY", macro + "END LIBRARY"))


# ---------------------------------------------------------------- pin access

def test_pin_access_refuses_a_pin_without_port_metal(good_lef, tmp_path):
    """Deliberate test bug: the good LEF with PIN A's PORT block left out."""
    path = tmp_path / "inv.lef"
    path.write_text(good_lef)
    assert lef.pin_access(lef.read(path)[CELL], TECH) == {"A": 1, "Y": 1}
    bare = re.sub(r"(  PIN A\n.*?)    PORT\n.*?    END\n", r"\1", good_lef, count=1, flags=re.S)
    path.write_text(bare)
    mac = lef.read(path)[CELL]
    assert mac.pins["A"].rects == []
    with pytest.raises(lef.LefError, match=rf"{path}:{mac.pins['A'].line}: PIN A of MACRO {CELL} has no Metal1 PORT"):
        lef.pin_access(mac, TECH)


def test_kit_lef_reads_whole():
    """The kit's cell LEF, with its PROPERTYDEFINITIONS and SITE blocks, reads
    as its macros only (the reader once took a property name for a macro)."""
    macros = lef.read(techmod.kit_path(*techmod.CELL_LEF))
    assert all(name.startswith("sg13g2_") for name in macros) and CELL in macros
    assert all(mac.size is not None for mac in macros.values())


# ---------------------------------------------------------------- the layout side of the check

def test_missing_cut_short_or_cell_less_layout_fails(good_lef, kit_copy, tmp_path):
    """Deliberate test bug: a layout of another cell, the kit's nand2_1, then
    that layout cut to its first half."""
    path = tmp_path / "good.lef"
    path.write_text(good_lef)
    with pytest.raises(lef.LefError, match=f"{tmp_path / 'none.gds'}: no such GDS file"):
        lef.check(path, tmp_path / "none.gds", TECH)
    other = kit_copy("sg13g2_nand2_1", "sg13g2_nand2_1")
    with pytest.raises(lef.LefError, match=f"{other}: no cell named {CELL}"):
        lef.check(path, other, TECH)
    data = other.read_bytes()
    other.write_bytes(data[:len(data) // 2])
    with pytest.raises(lef.LefError, match=f"{other}: unreadable GDS"):
        lef.check(path, other, TECH)
