"""Build-time check: no budl flip-flop may do what a shipped cell already does.

    python -m budl.ffcheck                 # every cells/*/*.cdl with a *.FF line
    python -m budl.ffcheck a.cdl b.cdl     # these; exit code 1 when one duplicates a kit cell

Each budl flip-flop (budl.ffspec, from its CDL) is compared with every cell
of the kit's typ Liberty that has an `ff` group: clocked_on, next_state,
clear, preset, clear_preset_var1/2 and the output functions must all be the
same boolean functions for some matching of the pins.  Pins are matched by
role (clock, next-state input, clear, preset: the functions a pin appears
in), and every matching within the roles is tried, so renamed pins do not
hide a duplicate; so are output pins, and the state variable may be
inverted (an ff written with IQ and IQN swapped, next_state negated and
clear and preset exchanged is the same cell).  Functions are compared by
their truth tables over the inputs and the stored value.
"""
from __future__ import annotations

import argparse
import itertools
import sys
from pathlib import Path

from budl import boolexpr, ffspec, liberty
from budl.boolexpr import Expr
from budl.tech import kit_path

REPO = Path(__file__).resolve().parent.parent
KIT_TYP_LIB = ("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")


def kit_flipflops(path: str | Path | None = None) -> list[ffspec.FlipFlop]:
    """Every cell of the kit Liberty that has an ff group."""
    path = Path(path) if path else kit_path(*KIT_TYP_LIB)
    lib = liberty.read(path)
    found = [ff for ff in (ffspec.from_liberty(cell, str(path)) for cell in lib.all("cell")) if ff is not None]
    if not found:   # nothing to compare with would pass every flip-flop
        raise ffspec.FFError(f"{path}: no cell with an ff group, so no shipped flip-flop to compare with")
    return found


def _roles(ff: ffspec.FlipFlop) -> dict[str, tuple[bool, ...]]:
    return {p: tuple(p in ff.role_inputs(k) for k in ffspec.FUNCTION_KEYS) for p in ff.inputs}


def inverted(ff: ffspec.FlipFlop) -> ffspec.FlipFlop:
    """The same cell described with the complement of its state as the state."""
    both = None if ff.both_active is None else (ff.both_active[1], ff.both_active[0])
    return ffspec.FlipFlop(ff.name, ff.iqn, ff.iq, ff.inputs, ff.outputs, ff.clocked_on,
                           Expr("not", (ff.next_state,)), ff.preset, ff.clear, both, ff.where, ff.ports)


def _table(f: Expr | None, names: list[str], rows: list[tuple[int, ...]]) -> tuple | None:
    if f is None:
        return None
    return tuple(f.eval(dict(zip(names, row))) for row in rows)


def match(ours: ffspec.FlipFlop, theirs: ffspec.FlipFlop) -> dict[str, str] | None:
    """A pin mapping (ours -> theirs, inputs and outputs) under which both flip-flops are the same function, or None."""
    for candidate in (theirs, inverted(theirs)):
        found = _match_same_state(ours, candidate)
        if found is not None:
            return found
    return None


def _match_same_state(a: ffspec.FlipFlop, b: ffspec.FlipFlop) -> dict[str, str] | None:
    if len(a.inputs) != len(b.inputs) or len(a.outputs) != len(b.outputs):
        return None
    if a.both_active != b.both_active:
        return None
    ra, rb = _roles(a), _roles(b)
    if sorted(ra.values()) != sorted(rb.values()):
        return None
    classes = sorted(set(ra.values()))
    groups_a = [[p for p in a.inputs if ra[p] == role] for role in classes]
    groups_b = [[p for p in b.inputs if rb[p] == role] for role in classes]
    # Rows: every input level with a consistent stored value (IQN = !IQ).
    rows = [bits + (q, 1 - q) for bits in itertools.product((0, 1), repeat=len(a.inputs)) for q in (0, 1)]
    names_a = a.inputs + [a.iq, a.iqn]
    want = {k: _table(a.function(k), names_a, rows) for k in ffspec.FUNCTION_KEYS}
    out_a = {o: _table(f, names_a, rows) for o, f in a.outputs.items()}
    for perms in itertools.product(*(itertools.permutations(g) for g in groups_b)):
        mapping = {pa: pb for ga, gb in zip(groups_a, perms) for pa, pb in zip(ga, gb)}
        names_b = [mapping[p] for p in a.inputs] + [b.iq, b.iqn]
        if not all(_table(b.function(k), names_b, rows) == want[k] for k in ffspec.FUNCTION_KEYS):
            continue
        out_b = {o: _table(f, names_b, rows) for o, f in b.outputs.items()}
        for order in itertools.permutations(out_b):
            if all(out_a[oa] == out_b[ob] for oa, ob in zip(out_a, order)):
                return {**mapping, **dict(zip(out_a, order))}
    return None


def duplicates(ours: list[ffspec.FlipFlop], kit: list[ffspec.FlipFlop]) -> list[str]:
    """One message per budl flip-flop that equals a shipped one, naming both."""
    errors = []
    for ff in ours:
        for shipped in kit:
            mapping = match(ff, shipped)
            if mapping is not None:
                pins = ", ".join(f"{p}->{q}" for p, q in mapping.items())
                errors.append(f"{ff.where}: {ff.name} duplicates the shipped {shipped.name} ({shipped.where}): "
                              f"the same flip-flop with pins {pins}")
    return errors


def repo_flipflops(cells_dir: str | Path = REPO / "cells") -> list[Path]:
    return sorted(p for p in Path(cells_dir).glob("*/*.cdl") if ffspec.is_flipflop(p))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m budl.ffcheck", description=__doc__.split("\n\n")[0])
    ap.add_argument("cdl", nargs="*", help="flip-flop CDL files (default: every cells/*/*.cdl with a *.FF line)")
    ap.add_argument("--kit-lib", default=None, help="the kit Liberty to compare with (default: its typ corner)")
    args = ap.parse_args(argv)
    try:
        paths = [Path(p) for p in args.cdl] or repo_flipflops()
        if not paths:
            raise ffspec.FFError(f"{REPO / 'cells'}: no */*.cdl with a *.FF line: no Budl flip-flop to check")
        ours = [ffspec.from_cdl(p) for p in paths]
        kit = kit_flipflops(args.kit_lib)
    except (ffspec.FFError, liberty.LibertyError, boolexpr.ExprError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    errors = duplicates(ours, kit)
    for e in errors:
        print(f"error: {e}", file=sys.stderr)
    if not errors:
        print(f"ffcheck: {len(ours)} budl flip-flop(s) against {len(kit)} shipped: none duplicates a shipped cell")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
