"""What a cell does, for the views: its CDL functions parsed (budl.boolexpr),
their truth table, timing arcs and Verilog text; for a dynamic cell also
its output in every state (low while precharging) and its evaluation and
precharge arcs.

The Verilog writer, the datasheet and the Liberty writer share these, so
that the views cannot disagree on what a cell does or on which side-input
states make an arc (a Liberty `when` and a specify `if` each).
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from budl import boolexpr
from budl.boolexpr import Expr


class LogicError(Exception):
    pass


def parse(text: str, where: str = "<function>") -> Expr:
    try:
        return boolexpr.parse(text)
    except boolexpr.ExprError as exc:
        raise LogicError(f"{where}: {exc}") from None


def verilog(expr: Expr) -> str:
    """Verilog text; every nested binary operator parenthesised."""
    if expr.op in ("var", "const"):
        return expr.name
    if expr.op == "not":
        return "~" + (verilog(expr.args[0]) if expr.args[0].op in ("var", "const") else f"({verilog(expr.args[0])})")
    sym = {"and": " & ", "or": " | ", "xor": " ^ "}[expr.op]
    return sym.join(verilog(a) if a.op in ("var", "const", "not") else f"({verilog(a)})" for a in expr.args)


def cell_functions(cell) -> dict[str, Expr]:
    """Parsed functions of a netlist.Cell, one per output, checked against its ports."""
    where = f"{cell.path}:{cell.line}"
    if not cell.functions:
        raise LogicError(f"{where}: {cell.name} has no *.FUNCTION line")
    out = {}
    for pin in cell.outputs:
        if pin not in cell.functions:
            raise LogicError(f"{where}: output {pin} of {cell.name} has no *.FUNCTION")
        expr = parse(cell.functions[pin], where)
        unknown = set(expr.inputs) - set(cell.inputs)
        if unknown:
            raise LogicError(f"{where}: function of {pin} uses {', '.join(sorted(unknown))}, which are no inputs")
        out[pin] = expr
    extra = set(cell.functions) - set(cell.outputs)
    if extra:
        raise LogicError(f"{where}: *.FUNCTION names {', '.join(sorted(extra))}, which are no outputs")
    return out


def combinations(inputs: list[str]):
    """Every input state, the first input the most significant bit."""
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


def truth_table(functions: dict[str, Expr], inputs: list[str]) -> list[tuple[dict[str, int], dict[str, int]]]:
    return [(state, {o: f.eval(state) for o, f in functions.items()}) for state in combinations(inputs)]


def sensitising_states(expr: Expr, inputs: list[str], pin: str) -> list[dict[str, int]]:
    """States of the other inputs in which a change of `pin` changes the output:
    one timing arc (and one Liberty `when`) each."""
    others = [i for i in inputs if i != pin]
    return [side for side in combinations(others)
            if expr.eval({**side, pin: 0}) != expr.eval({**side, pin: 1})]


def unateness(expr: Expr, inputs: list[str], pin: str) -> str:
    """'positive_unate', 'negative_unate' or 'non_unate' (Liberty's timing_sense)."""
    senses = {expr.eval({**side, pin: 1}) for side in sensitising_states(expr, inputs, pin)}
    if senses == {1}:
        return "positive_unate"
    if senses == {0}:
        return "negative_unate"
    return "non_unate"


# ------------------------------------------------------------- dynamic cells
#
# A dynamic cell (netlist.Cell.precharge not empty) precharges while every
# listed input has its listed level: its output is then 0, whatever the
# *.FUNCTION says.  Otherwise it evaluates: the output can rise once, when
# the function becomes 1, and falls again only when the cell precharges (a
# discharged dynamic node has no pull-up but the precharge devices).

@dataclass(frozen=True)
class DynamicArc:
    """One input -> output arc of a dynamic cell in one side-input state.

    `rises_with_pin`: the output rises (evaluates) when the pin rises, i.e.
    the evaluation edge of the pin is its rising edge.  `precharges`: the
    opposite edge of the pin precharges the cell, so it makes the output
    fall (a precharge arc); without it that edge leaves the output where it
    is and there is no arc."""
    pin: str
    state: tuple[tuple[str, int], ...]  # the side inputs
    rises_with_pin: bool
    precharges: bool


def precharging(precharge: dict[str, int], state: dict[str, int]) -> bool:
    return bool(precharge) and all(state[p] == v for p, v in precharge.items())


def precharge_text(precharge: dict[str, int]) -> str:
    """The precharge condition as a Liberty expression, e.g. '!Ci1&!Ci2'."""
    return "&".join(p if v else f"!{p}" for p, v in precharge.items())


def effective_function(expr: Expr, inputs: list[str], precharge: dict[str, int]) -> Expr:
    """The output's value in every input state: 0 while precharging, else the
    function.  When the function is already 0 in every precharging state
    (D3L: the precharging inputs are literals of every product term) it is
    returned unchanged."""
    if not precharge or all(expr.eval(s) == 0 for s in combinations(inputs) if precharging(precharge, s)):
        return expr
    literals = [Expr("var", name=p) if v == 0 else Expr("not", (Expr("var", name=p),))
                for p, v in precharge.items()]
    active = literals[0] if len(literals) == 1 else Expr("or", tuple(literals))
    return Expr("and", (active, expr))


def dynamic_arcs(expr: Expr, inputs: list[str], precharge: dict[str, int]) -> list[DynamicArc]:
    """Every arc of a dynamic output (function `expr`), pin by pin, states in counting order.

    Evaluation arcs: every side state in which the pin controls the
    effective function; the pin's edge that makes it 1 makes the output
    rise.  Precharge arcs: the same states where the other edge of the pin
    puts the cell into its precharge condition."""
    effective = effective_function(expr, inputs, precharge)
    arcs = []
    for pin in inputs:
        for side in sensitising_states(effective, inputs, pin):
            rises = effective.eval({**side, pin: 1}) == 1
            low_state = {**side, pin: 0 if rises else 1}  # where the output is 0
            arcs.append(DynamicArc(pin, tuple(side.items()), rises, precharging(precharge, low_state)))
    return arcs


def output_functions(cell) -> dict[str, Expr]:
    """The value of each output in every input state: cell_functions, with a
    dynamic cell's output forced low while it precharges."""
    return {out: effective_function(expr, cell.inputs, cell.precharge)
            for out, expr in cell_functions(cell).items()}
