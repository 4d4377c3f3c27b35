"""Flip-flop functions: the *.FF reader, the behaviour model, and the build-time
check that no budl flip-flop duplicates a shipped one (budl.ffspec, budl.ffcheck)."""
from __future__ import annotations

from pathlib import Path

import pytest

from budl import ffcheck, ffspec

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / "tests" / "cases" / "flipflops"
FLIPFLOPS = ffcheck.repo_flipflops(REPO / "cells")
BUDL_FF_NAMES = {"budl_sdfrbn_1", "budl_sdfrbn_2", "budl_sdfsbn_1", "budl_sdfbbn_1",
                 "budl_edfrbn_1", "budl_edfrbn_2", "budl_sedfrbn_1"}


@pytest.fixture(scope="module")
def kit():
    return ffcheck.kit_flipflops()


def test_the_seven_flipflops_are_found():
    assert {p.stem for p in FLIPFLOPS} == BUDL_FF_NAMES


@pytest.mark.parametrize("path", FLIPFLOPS, ids=lambda p: p.stem)
def test_every_budl_flipflop_reads_and_captures_on_the_falling_edge(path):
    ff = ffspec.from_cdl(path)
    assert ff.clock == "CLK" and ff.falling_edge
    assert set(ff.outputs) == {"Q", "Q_N"}
    assert ff.async_pins and not any(ff.async_active(ff.async_inactive()))


# ---- behaviour

def _ff(name: str) -> ffspec.FlipFlop:
    return ffspec.from_cdl(REPO / "cells" / name / f"{name}.cdl")


def _run(ff, states):
    model = ffspec.Behaviour(ff)
    return [model.apply(s) for s in states]


def test_scan_flipflop_loads_d_or_scd_on_the_falling_edge():
    ff = _ff("budl_sdfrbn_1")
    base = {"CLK": 1, "D": 1, "RESET_B": 1, "SCD": 0, "SCE": 0}
    outs = _run(ff, [base, {**base, "CLK": 0}, {**base, "CLK": 1, "SCE": 1}, {**base, "CLK": 0, "SCE": 1},
                     {**base, "CLK": 1, "SCE": 1, "SCD": 1}])
    assert outs[0]["Q"] is None                        # nothing loaded yet
    assert outs[1] == {"Q": 1, "Q_N": 0}               # D on the falling edge
    assert outs[2]["Q"] == 1                           # the rising edge does nothing
    assert outs[3] == {"Q": 0, "Q_N": 1}               # SCD when SCE=1
    assert outs[4]["Q"] == 0


def test_enable_flipflop_holds_when_de_is_low():
    ff = _ff("budl_edfrbn_1")
    s = {"CLK": 1, "D": 1, "DE": 1, "RESET_B": 1}
    outs = _run(ff, [s, {**s, "CLK": 0}, {**s, "CLK": 1, "D": 0, "DE": 0}, {**s, "CLK": 0, "D": 0, "DE": 0}])
    assert outs[1]["Q"] == 1 and outs[3]["Q"] == 1


def test_set_and_reset_together_give_both_outputs_low_and_release_to_the_other():
    ff = _ff("budl_sdfbbn_1")
    s = {"CLK": 1, "D": 0, "RESET_B": 1, "SCD": 0, "SCE": 0, "SET_B": 1}
    outs = _run(ff, [s, {**s, "RESET_B": 0, "SET_B": 0}, {**s, "RESET_B": 1, "SET_B": 0}, {**s, "CLK": 0, "SET_B": 0}])
    assert outs[1] == {"Q": 0, "Q_N": 0}
    assert outs[2] == {"Q": 1, "Q_N": 0}               # reset released, set still on
    assert outs[3] == {"Q": 1, "Q_N": 0}               # the clock edge is ignored while set holds


def test_random_steps_never_move_data_with_the_clock():
    ff = _ff("budl_sedfrbn_1")
    steps = ffspec.random_steps(ff, 50, 3)
    for a, b in zip(steps, steps[1:]):
        if a["CLK"] != b["CLK"]:
            assert all(a[p] == b[p] for p in ff.data_pins)
    _run(ff, steps)   # Behaviour refuses data moving with the clock


# ---- reader errors name file and line

@pytest.mark.parametrize("ff_line, words", [
    ("*.FF IQ IQN next_state=D clear=!RESET_B", "has no clocked_on"),
    ("*.FF IQ IQN clocked_on=!CLK next_state=D clear=!RESET_B preset=!RESET_B", "clear_preset_var1/2"),
    ("*.FF IQ IQN clocked_on=!CLK next_state=D&E clear=!RESET_B", "uses E, which are no inputs"),
    ("*.FF IQ IQN clocked_on=!CLK next_state=D clear=!RESET_B speed=fast", "unknown ff attribute"),
    ("*.FF IQ IQN clocked_on=CLK&D next_state=D", "clocked_on must name one pin"),
])
def test_bad_ff_line_names_file_and_line(tmp_path, ff_line, words):
    text = (REPO / "cells" / "budl_sdfrbn_1" / "budl_sdfrbn_1.cdl").read_text().splitlines()
    no = next(i for i, line in enumerate(text) if line.startswith("*.FF"))
    text[no] = ff_line
    path = tmp_path / "budl_sdfrbn_1.cdl"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(ffspec.FFError, match=rf"budl_sdfrbn_1.cdl:{no + 1}: .*{words}"):
        ffspec.from_cdl(path)


def test_kit_flipflop_from_liberty(kit):
    sdfrbp = next(ff for ff in kit if ff.name == "sg13g2_sdfrbp_1")
    assert sdfrbp.clock == "CLK" and not sdfrbp.falling_edge
    assert sdfrbp.role_inputs("clear") == ["RESET_B"]
    assert set(sdfrbp.data_pins) == {"D", "SCD", "SCE"}    # the cell's ff, not its test_cell's


# ---- the build-time check

def test_no_budl_flipflop_duplicates_a_shipped_one(kit):
    assert ffcheck.duplicates([ffspec.from_cdl(p) for p in FLIPFLOPS], kit) == []


def test_a_netlist_equal_to_sdfrbp_1_is_refused(kit):
    """tests/cases/flipflops/dup_sdfrbp.cdl: sg13g2_sdfrbp_1's function, other pin names."""
    errors = ffcheck.duplicates([ffspec.from_cdl(CASES / "dup_sdfrbp.cdl")], kit)
    assert any("dup_sdfrbp duplicates the shipped sg13g2_sdfrbp_1" in e for e in errors)
    assert all(e.startswith(f"{CASES / 'dup_sdfrbp.cdl'}:8:") for e in errors)
    assert "CK->CLK" in errors[0] and "TI->SCD" in errors[0] and "QB->Q_N" in errors[0]


def test_the_duplicate_is_refused_when_described_by_its_inverted_state(tmp_path, kit):
    """Deliberate test bug: the duplicate of sg13g2_sdfrbp_1 described by its
    inverted state S (next_state inverted, the reset a preset of S, each
    output read from the other state variable)."""
    text = (CASES / "dup_sdfrbp.cdl").read_text()
    text = text.replace("*.FF IQ IQN clocked_on=CK next_state=(TE&TI)|(!TE&DI) clear=!RN",
                        "*.FF S SN clocked_on=CK next_state=!((TE&TI)|(!TE&DI)) preset=!RN")
    text = text.replace("*.FUNCTION QO = IQ", "*.FUNCTION QO = SN").replace("*.FUNCTION QB = IQN", "*.FUNCTION QB = S")
    path = tmp_path / "dup_sdfrbp.cdl"
    path.write_text(text)
    errors = ffcheck.duplicates([ffspec.from_cdl(path)], kit)
    assert any("sg13g2_sdfrbp_1" in e for e in errors)


def test_a_different_function_is_not_a_duplicate(tmp_path, kit):
    """The duplicate with its reset made active-high is no shipped cell."""
    text = (CASES / "dup_sdfrbp.cdl").read_text().replace("clear=!RN", "clear=RN")
    path = tmp_path / "dup_sdfrbp.cdl"
    path.write_text(text)
    assert ffcheck.duplicates([ffspec.from_cdl(path)], kit) == []


def test_ffcheck_command_fails_on_the_duplicate(capsys):
    assert ffcheck.main([str(CASES / "dup_sdfrbp.cdl")]) == 1
    err = capsys.readouterr().err
    assert "dup_sdfrbp" in err and "sg13g2_sdfrbp_1" in err
    assert ffcheck.main([]) == 0
