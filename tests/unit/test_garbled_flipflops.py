"""The flip-flop checks' reader (budl.ffspec, behind budl.ffcheck's C7h check
and every flip-flop view and sign-off) on a garbled *.FF line: each must fail
naming the file and line, and the build-time check must exit non-zero, while
the committed netlist passes.  A *.FF line the reader does not recognise
would otherwise make the flip-flop a combinational cell, checked by nothing
that checks flip-flops."""
from pathlib import Path

import pytest

from budl import ffcheck, ffspec

GOOD = Path(__file__).resolve().parents[2] / "cells" / "budl_sdfrbn_1" / "budl_sdfrbn_1.cdl"
FF = "*.FF IQ IQN clocked_on=!CLK next_state=(SCE&SCD)|(!SCE&D) clear=!RESET_B"


def _with_ff_line(tmp_path, line: str) -> tuple[Path, int]:
    """Deliberate test bug: a copy of the committed netlist with its *.FF
    line replaced by `line`; the copy and that line's number."""
    text = GOOD.read_text().splitlines()
    no = text.index(FF)
    text[no] = line
    path = tmp_path / GOOD.name
    path.write_text("\n".join(text) + "\n")
    return path, no + 1


def test_committed_ff_line_reads_and_passes_the_check(capsys):
    assert ffspec.is_flipflop(GOOD) and ffspec.from_cdl(GOOD).clock == "CLK"
    assert ffcheck.main([str(GOOD)]) == 0
    assert "none duplicates a shipped cell" in capsys.readouterr().out


@pytest.mark.parametrize("line, words", [
    ("*.FF", "needs the two state variables"),
    ("*.FF IQ", "needs the two state variables"),
    ("*.ff   ", "needs the two state variables"),
    ("*.FF IQ IQN clocked_on=!CLK garbled next_state=(SCE&SCD)|(!SCE&D) clear=!RESET_B",
     "cannot read 'garbled next_state"),
    ("*.FF IQ IQN clocked_on=!CLK next_state (SCE&SCD)|(!SCE&D) clear=!RESET_B", "cannot read 'next_state"),
    ("*.FF IQ IQN clocked_on=!CLK next_state=(SCE&SCD)|(!SCE&D) clocked_on=CLK clear=!RESET_B",
     "clocked_on given twice"),
    ("*.FF IQ IQN clocked_on=!CLK next_state=(SCE&SCD)|(!SCE&D clear=!RESET_B", ""),
])
def test_garbled_ff_line_fails_naming_file_and_line(tmp_path, capsys, line, words):
    path, no = _with_ff_line(tmp_path, line)
    with pytest.raises(ffspec.FFError, match=rf"{path}:{no}: .*{words}"):
        ffspec.from_cdl(path)
    assert ffcheck.main([str(path)]) == 1
    assert f"{path}:{no}:" in capsys.readouterr().err


def test_garbled_ff_line_fails_the_search_for_flipflops(tmp_path):
    """ffcheck's default set (every cells/*/*.cdl with a *.FF line) must not lose a
    flip-flop whose *.FF line is garbled."""
    (tmp_path / "budl_sdfrbn_1").mkdir()
    path, no = _with_ff_line(tmp_path / "budl_sdfrbn_1", "*.FF IQ")
    with pytest.raises(ffspec.FFError, match=rf"{path}:{no}: "):
        ffcheck.repo_flipflops(tmp_path)
