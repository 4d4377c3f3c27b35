"""Reference model of the 16-bit shift-and-rotate array (SARA) of Rafati et
al. (IEEE TVLSI, D3L barrel shifter, Fig. 4) and its test vectors.

  python -m budl.shifter_model [--out tests/cases/sara_vectors.txt]

The array is 80 qmux cells, F = Ci1&In1 | Ci2&In2, in five stages of 16:
one right stage, then left stages of 1, 2, 4 and 8 positions.  A static
control-logic block decodes the 6-bit control word into the Ci pairs.

The paper's text does not give Fig. 4's wiring, so this is one wiring that
meets its description (one right stage, four left stages, 80 qmux, shift
with zero fill or rotate, both directions, 0..15 positions):

- The right stage passes bit q (left) or bit q+1 (right: a rotation right
  by one) and clears the bits that a shift drops: for a left shift by s
  the top s source bits, for a right shift the bottom s.  Clearing them
  before the rotation is what makes the rotation a zero-fill shift.
- The four left stages rotate left by L = s (left) or L = 1 - s mod 16
  (right: one right plus 1 - s left is s right).  Their Ci pairs are
  complementary and shared by the 16 cells of a stage.

Control word bits: [3:0] length s, [4] direction (1 = right), [5] type
(1 = rotate, 0 = shift with zero fill).
"""
from __future__ import annotations

import argparse
import random
from dataclasses import dataclass
from pathlib import Path

WIDTH = 16
MASK = (1 << WIDTH) - 1
LEFT_STAGES = (1, 2, 4, 8)
STAGES = 1 + len(LEFT_STAGES)
QMUX_COUNT = WIDTH * STAGES
CONTROL_WORDS = 64
SEED = 20240606  # fixed: the vectors file must not change between runs
RANDOM_WORDS_PER_CONTROL = 4
VECTORS = Path(__file__).resolve().parent.parent / "tests" / "cases" / "sara_vectors.txt"


@dataclass(frozen=True)
class Control:
    length: int
    right: bool
    rotate: bool

    @classmethod
    def from_word(cls, word: int) -> "Control":
        if not 0 <= word < CONTROL_WORDS:
            raise ValueError(f"control word {word} is not 6 bits")
        return cls(word & 15, bool(word >> 4 & 1), bool(word >> 5 & 1))

    @property
    def word(self) -> int:
        return self.length | self.right << 4 | self.rotate << 5


def reference(data: int, ctrl: Control) -> int:
    """What the shifter must do, written without the array."""
    s = ctrl.length
    if ctrl.rotate:
        if ctrl.right:
            return ((data >> s) | (data << (WIDTH - s))) & MASK
        return ((data << s) | (data >> (WIDTH - s))) & MASK
    return (data >> s) if ctrl.right else (data << s) & MASK


def left_rotation(ctrl: Control) -> int:
    """Rotation of the four left stages: L = s, or 1 - s (mod 16) after the right stage."""
    return (1 - ctrl.length) % WIDTH if ctrl.right else ctrl.length


def right_stage_selects(ctrl: Control, q: int) -> tuple[int, int]:
    """(Ci1, Ci2) of right-stage cell q: In1 = bit q, In2 = bit q+1 (mod 16).
    A select is low for a source bit that the shift drops."""
    s = ctrl.length
    keep_q = ctrl.rotate or q <= WIDTH - 1 - s          # left shift drops the top s bits
    keep_next = ctrl.rotate or (q + 1) % WIDTH >= s      # right shift drops the bottom s bits
    return int(not ctrl.right and keep_q), int(ctrl.right and keep_next)


def left_stage_selects(ctrl: Control, stage: int) -> tuple[int, int]:
    """(Ci1, Ci2) shared by every cell of the left stage moving by `stage`:
    In1 = bit j (stay), In2 = bit j - stage (mod 16, move)."""
    move = bool(left_rotation(ctrl) & stage)
    return int(not move), int(move)


def qmux(ci1: int, in1: int, ci2: int, in2: int) -> int:
    return (ci1 & in1) | (ci2 & in2)


def bit(word: int, i: int) -> int:
    return word >> (i % WIDTH) & 1


def array(data: int, ctrl: Control) -> list[int]:
    """The array cell by cell; the word after each of the five stages."""
    words = []
    word = 0
    for q in range(WIDTH):
        ci1, ci2 = right_stage_selects(ctrl, q)
        word |= qmux(ci1, bit(data, q), ci2, bit(data, q + 1)) << q
    words.append(word)
    for stage in LEFT_STAGES:
        ci1, ci2 = left_stage_selects(ctrl, stage)
        word = sum(qmux(ci1, bit(words[-1], j), ci2, bit(words[-1], j - stage)) << j for j in range(WIDTH))
        words.append(word)
    return words


def shift(data: int, word: int) -> int:
    """The array's output for a data word and a 6-bit control word."""
    return array(data, Control.from_word(word))[-1]


@dataclass(frozen=True)
class Vector:
    control: int
    data: int
    expected: int


def vectors(seed: int = SEED) -> list[Vector]:
    """Every control word with all-0, all-1 and random data words."""
    rng = random.Random(seed)
    out = []
    for word in range(CONTROL_WORDS):
        datas = [0, MASK] + [rng.getrandbits(WIDTH) for _ in range(RANDOM_WORDS_PER_CONTROL)]
        out += [Vector(word, d, shift(d, word)) for d in datas]
    return out


def write(path: Path, vecs: list[Vector]) -> None:
    """One vector a line, hexadecimal: control data expected (Icarus $fscanf-readable)."""
    lines = ["// SARA vectors written by budl.shifter_model: control data expected (hex)",
             f"// {len(vecs)} vectors, seed {SEED}"]
    lines += [f"{v.control:02x} {v.data:04x} {v.expected:04x}" for v in vecs]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def _read_numbered(path: Path) -> list[tuple[int, str, Vector]]:
    """(line number, line, vector) of each vector line; comments and blank lines left out."""
    out = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("//"):
            continue
        try:
            control, data, expected = (int(f, 16) for f in line.split())
        except ValueError:
            raise ValueError(f"{path}:{number}: expected 'control data expected' in hex, got {line!r}") from None
        out.append((number, line, Vector(control, data, expected)))
    return out


def read(path: Path) -> list[Vector]:
    return [v for _, _, v in _read_numbered(path)]


def differences(path: Path, seed: int = SEED) -> list[str]:
    """Where a vectors file departs from the model's vectors: 'file:line: ...'
    for each vector that differs, and the count if there are more or fewer."""
    want = vectors(seed)
    got = _read_numbered(path)
    out = [f"{path}:{n}: {line.strip()!r}, the model gives {w.control:02x} {w.data:04x} {w.expected:04x}"
           for (n, line, g), w in zip(got, want) if g != w]
    if len(got) != len(want):
        out.append(f"{path}: {len(got)} vectors, the model gives {len(want)}")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m budl.shifter_model", description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=VECTORS)
    args = ap.parse_args(argv)
    vecs = vectors()
    write(args.out, vecs)
    print(f"[shifter_model] wrote {len(vecs)} vectors to {args.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
