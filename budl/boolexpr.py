"""Boolean functions as written in Liberty and in Budl's CDL *.FUNCTION lines.

    f = parse("!((A1*A2)+(B1*B2))")      # Liberty: ! ' * & + | ^, juxtaposition is AND
    f.eval({"A1": 1, ...}) -> 0 or 1
    f.inputs -> names in order of first use
    str(f) -> canonical Liberty text with ! & | ^ and full parentheses

Precedence, loosest first: | (+), ^, & (* or juxtaposition), ! (prefix) and ' (postfix).
"""
from __future__ import annotations

import re
from dataclasses import dataclass

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])|(.))")


class ExprError(Exception):
    pass


@dataclass(frozen=True)
class Expr:
    op: str  # "var", "const", "not", "and", "or", "xor"
    args: tuple = ()
    name: str = ""

    def eval(self, values: dict[str, int]) -> int:
        if self.op == "var":
            if self.name not in values:
                raise ExprError(f"no value for input {self.name}")
            return 1 if values[self.name] else 0
        if self.op == "const":
            return int(self.name)
        vals = [a.eval(values) for a in self.args]
        if self.op == "not":
            return 1 - vals[0]
        if self.op == "and":
            return int(all(vals))
        if self.op == "or":
            return int(any(vals))
        return vals[0] ^ vals[1]

    @property
    def inputs(self) -> list[str]:
        if self.op == "var":
            return [self.name]
        seen: list[str] = []
        for a in self.args:
            seen += [n for n in a.inputs if n not in seen]
        return seen

    def __str__(self) -> str:
        if self.op in ("var", "const"):
            return self.name
        if self.op == "not":
            inner = str(self.args[0])
            return "!" + (inner if self.args[0].op in ("var", "const") else f"({inner})")
        sym = {"and": "&", "or": "|", "xor": "^"}[self.op]
        return "(" + sym.join(str(a) for a in self.args) + ")"


def parse(text: str) -> Expr:
    tokens: list[tuple[str, str]] = []
    for m in _TOKEN.finditer(text.strip()):
        if m.group(1):
            tokens.append(("name", m.group(1)))
        elif m.group(2):
            tokens.append(("const", m.group(2)))
        elif m.group(3):
            tokens.append(("op", m.group(3)))
    pos = 0

    def peek() -> tuple[str, str] | None:
        return tokens[pos] if pos < len(tokens) else None

    def take() -> tuple[str, str]:
        nonlocal pos
        if pos >= len(tokens):
            raise ExprError(f"'{text}': unexpected end")
        pos += 1
        return tokens[pos - 1]

    def binary(op: str, symbols: str, lower) -> Expr:
        args = [lower()]
        while (t := peek()) and t[0] == "op" and t[1] in symbols:
            take()
            args.append(lower())
        if len(args) == 1:
            return args[0]
        if op == "xor":  # left-associative pairs
            out = args[0]
            for a in args[1:]:
                out = Expr("xor", (out, a))
            return out
        return Expr(op, tuple(args))

    def p_or() -> Expr:
        return binary("or", "+|", p_xor)

    def p_xor() -> Expr:
        return binary("xor", "^", p_and)

    def p_and() -> Expr:
        args = [p_not()]
        while (t := peek()) and (t[0] in ("name", "const") or t[1] in "*&!("):
            if t[1] in "*&":
                take()
            args.append(p_not())
        return args[0] if len(args) == 1 else Expr("and", tuple(args))

    def p_not() -> Expr:
        t = peek()
        if t and t[0] == "op" and t[1] == "!":
            take()
            return Expr("not", (p_not(),))
        e = p_atom()
        while (t := peek()) and t[0] == "op" and t[1] == "'":
            take()
            e = Expr("not", (e,))
        return e

    def p_atom() -> Expr:
        kind, val = take()
        if kind == "name":
            return Expr("var", name=val)
        if kind == "const":
            return Expr("const", name=val)
        if val == "(":
            e = p_or()
            if take() != ("op", ")"):
                raise ExprError(f"'{text}': missing ')'")
            return e
        raise ExprError(f"'{text}': unexpected '{val}'")

    expr = p_or()
    if pos != len(tokens):
        raise ExprError(f"'{text}': unexpected '{tokens[pos][1]}'")
    return expr
