"""What a combinational cell does, for the views: its CDL functions parsed
(budl.boolexpr), their truth table, timing arcs and Verilog text.

The Verilog writer, the datasheet and the Liberty writer share these, so
that the views cannot disagree on what a cell does or on which side-input
states make an arc (a Liberty `when` and a specify `if` each).
"""
from __future__ import annotations

import itertools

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
