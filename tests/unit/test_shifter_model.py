"""The SARA reference model: the 80-qmux array against a direct shift/rotate,
its control decode, and the committed vectors file."""
from __future__ import annotations

import random

import pytest

from budl import shifter_model as sm


def all_controls():
    return [sm.Control.from_word(w) for w in range(sm.CONTROL_WORDS)]


def test_control_word_round_trip():
    assert [c.word for c in all_controls()] == list(range(sm.CONTROL_WORDS))
    with pytest.raises(ValueError):
        sm.Control.from_word(64)


@pytest.mark.parametrize("ctrl", all_controls(), ids=lambda c: f"w{c.word:02d}")
def test_array_equals_reference(ctrl):
    rng = random.Random(ctrl.word)
    for data in [0, sm.MASK, 1, 0x8000, 0xA5C3] + [rng.getrandbits(16) for _ in range(50)]:
        assert sm.array(data, ctrl)[-1] == sm.reference(data, ctrl), f"data {data:04x}"


def test_reference_examples():
    assert sm.reference(0x8001, sm.Control(1, right=False, rotate=False)) == 0x0002
    assert sm.reference(0x8001, sm.Control(1, right=False, rotate=True)) == 0x0003
    assert sm.reference(0x8001, sm.Control(1, right=True, rotate=False)) == 0x4000
    assert sm.reference(0x8001, sm.Control(1, right=True, rotate=True)) == 0xC000
    assert sm.reference(0xFFFF, sm.Control(15, right=True, rotate=False)) == 0x0001


def test_array_has_five_stages_of_sixteen():
    assert sm.QMUX_COUNT == 80
    assert len(sm.array(0x1234, sm.Control(3, False, False))) == sm.STAGES


def test_left_stage_selects_are_complementary():
    for ctrl in all_controls():
        for stage in sm.LEFT_STAGES:
            ci1, ci2 = sm.left_stage_selects(ctrl, stage)
            assert ci1 + ci2 == 1


def test_right_stage_never_selects_both():
    # Both selects high would OR two bits: the array would not be a shifter.
    for ctrl in all_controls():
        for q in range(sm.WIDTH):
            assert sm.right_stage_selects(ctrl, q) != (1, 1)


def test_vectors_cover_every_control_word_and_extreme_data():
    vecs = sm.vectors()
    assert {v.control for v in vecs} == set(range(sm.CONTROL_WORDS))
    for word in range(sm.CONTROL_WORDS):
        datas = {v.data for v in vecs if v.control == word}
        assert {0, sm.MASK} <= datas
    assert sm.vectors() == vecs  # fixed seed


def test_committed_vectors_match_the_generator():
    assert sm.differences(sm.VECTORS) == [], "rerun python -m budl.shifter_model"


@pytest.mark.parametrize("which", [0, 191, 383], ids=["first", "middle", "last"])
def test_one_changed_word_among_the_committed_vectors_is_named(tmp_path, which):
    """Deliberate test bug: a copy of the committed vectors with one expected
    word off by its lowest bit: exactly that vector is named, by file and line."""
    lines = sm.VECTORS.read_text().splitlines()
    head = sum(1 for line in lines if line.startswith("//"))
    k = head + which
    control, data, expected = lines[k].split()
    lines[k] = f"{control} {data} {int(expected, 16) ^ 1:04x}"
    copy = tmp_path / "vectors.txt"
    copy.write_text("\n".join(lines) + "\n")
    found = sm.differences(copy)
    assert len(found) == 1 and found[0].startswith(f"{copy}:{k + 1}: "), found


def test_a_vector_left_out_is_counted(tmp_path):
    """Deliberate test bug: a copy of the committed vectors without the last one."""
    lines = sm.VECTORS.read_text().splitlines()
    copy = tmp_path / "vectors.txt"
    copy.write_text("\n".join(lines[:-1]) + "\n")
    assert sm.differences(copy) == [f"{copy}: 383 vectors, the model gives 384"]


def test_read_names_file_and_line(tmp_path):
    bad = tmp_path / "v.txt"
    bad.write_text("// head\n00 0000 0000\nzz\n")
    with pytest.raises(ValueError, match=r"v\.txt:3"):
        sm.read(bad)
