"""What a flip-flop does: its Liberty-style `ff` group, read from a budl CDL or a Liberty cell.

A budl flip-flop's CDL states its function in comment lines that
budl.netlist passes over, in the words of Liberty's `ff` group:

    *.FF IQ IQN clocked_on=!CLK next_state=(SCE&SCD)|(!SCE&D) clear=!RESET_B
    *.FUNCTION Q = IQ
    *.FUNCTION Q_N = IQN

Keys: clocked_on and next_state (required), clear, preset,
clear_preset_var1/2 (L, H, N, T or X: the state when clear and preset are
both active; required when both exist).  A value runs to the next blank or
is "quoted".  Output functions may use the two state variables and inputs.

    ff = from_cdl("cells/budl_sdfrbn_1/budl_sdfrbn_1.cdl")
    ff = from_liberty(kit_lib.get("cell", "sg13g2_sdfrbp_1"), where)
    model = Behaviour(ff); model.apply({...inputs...}) -> {output: 0/1}

Behaviour is the reference the simulations (ngspice, Icarus) are judged
against: asynchronous controls act at once; the state loads next_state,
evaluated with the inputs just before the edge, when clocked_on rises.
"""
from __future__ import annotations

import random
import re
from dataclasses import dataclass, field
from pathlib import Path

from budl import boolexpr, netlist
from budl.boolexpr import Expr

FF_KEYS = ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2")
FUNCTION_KEYS = ("clocked_on", "next_state", "clear", "preset")
BOTH_ACTIVE_VALUES = ("L", "H", "N", "T", "X")
_FF_START = re.compile(r"^\*\.FF(\s|$)", re.I)
_FF_LINE = re.compile(r"^\*\.FF\s+(\S+)\s+(\S+)\s*(.*)$", re.I)
_ITEM = re.compile(r'\s*(\w+)\s*=\s*("[^"]*"|\S+)\s*')


class FFError(Exception):
    pass


@dataclass
class FlipFlop:
    name: str
    iq: str                       # state variable names as written (IQ, IQN)
    iqn: str
    inputs: list[str]             # in port order
    outputs: dict[str, Expr]      # output pin -> function of iq, iqn (and inputs)
    clocked_on: Expr
    next_state: Expr
    clear: Expr | None = None
    preset: Expr | None = None
    both_active: tuple[str, str] | None = None  # clear_preset_var1, _var2
    where: str = ""
    ports: list[str] = field(default_factory=list)  # .subckt order, CDL only

    def function(self, key: str) -> Expr | None:
        return getattr(self, key)

    def role_inputs(self, key: str) -> list[str]:
        f = self.function(key)
        return [] if f is None else [n for n in f.inputs if n not in (self.iq, self.iqn)]

    @property
    def clock(self) -> str:
        pins = self.role_inputs("clocked_on")
        if len(pins) != 1:
            raise FFError(f"{self.where}: clocked_on must name one pin, found {pins}")
        return pins[0]

    @property
    def falling_edge(self) -> bool:
        return self.clocked_on.eval({self.clock: 0}) == 1

    @property
    def async_pins(self) -> list[str]:
        return [p for key in ("clear", "preset") for p in self.role_inputs(key)]

    @property
    def data_pins(self) -> list[str]:
        """Inputs of next_state, in port order."""
        used = set(self.role_inputs("next_state"))
        return [p for p in self.inputs if p in used]

    def async_inactive(self) -> dict[str, int]:
        """Levels of the asynchronous pins that leave clear and preset off."""
        for values in _assignments(self.async_pins):
            if not any(self.async_active(values)):
                return values
        raise FFError(f"{self.where}: clear or preset is active whatever the inputs")

    def async_active(self, values: dict[str, int]) -> tuple[bool, bool]:
        return (bool(self.clear and self.clear.eval(values)), bool(self.preset and self.preset.eval(values)))

    def output_values(self, iq: int, iqn: int, inputs: dict[str, int]) -> dict[str, int]:
        state = {**inputs, self.iq: iq, self.iqn: iqn}
        return {pin: f.eval(state) for pin, f in self.outputs.items()}

    def liberty_attrs(self) -> list[tuple[str, str]]:
        """(key, value) of the ff group as Liberty writes them."""
        out = [(k, str(self.function(k))) for k in FUNCTION_KEYS if self.function(k) is not None]
        if self.both_active:
            out += [("clear_preset_var1", self.both_active[0]), ("clear_preset_var2", self.both_active[1])]
        return sorted(out)


def _assignments(pins: list[str]):
    for n in range(2 ** len(pins)):
        yield {p: (n >> (len(pins) - 1 - i)) & 1 for i, p in enumerate(pins)}


def _parse(text: str, where: str) -> Expr:
    try:
        return boolexpr.parse(text)
    except boolexpr.ExprError as exc:
        raise FFError(f"{where}: {exc}") from None


def _build(name: str, iq: str, iqn: str, inputs: list[str], attrs: dict[str, str],
           outputs: dict[str, str], where: str, ports: list[str] | None = None) -> FlipFlop:
    unknown = set(attrs) - set(FF_KEYS)
    if unknown:
        raise FFError(f"{where}: unknown ff attribute(s) {', '.join(sorted(unknown))} (known: {', '.join(FF_KEYS)})")
    for key in ("clocked_on", "next_state"):
        if key not in attrs:
            raise FFError(f"{where}: the ff of {name} has no {key}")
    funcs = {k: _parse(attrs[k], where) for k in FUNCTION_KEYS if k in attrs}
    known = set(inputs) | {iq, iqn}
    for key, f in funcs.items():
        extra = [n for n in f.inputs if n not in known]
        if extra:
            raise FFError(f"{where}: {key} of {name} uses {', '.join(extra)}, which are no inputs")
    both = None
    if "clear" in funcs and "preset" in funcs:
        both = (attrs.get("clear_preset_var1", ""), attrs.get("clear_preset_var2", ""))
        if not all(v in BOTH_ACTIVE_VALUES for v in both):
            raise FFError(f"{where}: {name} has clear and preset: give clear_preset_var1/2 as one of "
                          f"{', '.join(BOTH_ACTIVE_VALUES)}")
    out_funcs = {}
    for pin, text in outputs.items():
        f = _parse(text, where)
        extra = [n for n in f.inputs if n not in known]
        if extra:
            raise FFError(f"{where}: function of {pin} uses {', '.join(extra)}, which are no inputs or state")
        out_funcs[pin] = f
    ff = FlipFlop(name, iq, iqn, list(inputs), out_funcs, funcs["clocked_on"], funcs["next_state"],
                  funcs.get("clear"), funcs.get("preset"), both, where, list(ports or []))
    if ff.clock not in inputs:
        raise FFError(f"{where}: the clock {ff.clock} of {name} is no input")
    return ff


def ff_line(path: str | Path) -> tuple[int, re.Match] | None:
    """(line number, match) of the *.FF line of a CDL file, or None for a combinational cell."""
    found = None
    for no, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not _FF_START.match(line.strip()):
            continue
        m = _FF_LINE.match(line.strip())
        if m is None:   # read as no *.FF line, the flip-flop would pass as a combinational cell
            raise FFError(f"{path}:{no}: a *.FF line needs the two state variables and the ff attributes")
        if found:
            raise FFError(f"{path}:{no}: a second *.FF line (the first is line {found[0]})")
        found = (no, m)
    return found


def _items(text: str, where: str) -> dict[str, str]:
    """key=value items of a *.FF line: a word that is no item, or a key given
    twice, is refused rather than passed over."""
    attrs, pos = {}, 0
    while pos < len(text):
        m = _ITEM.match(text, pos)
        if m is None:
            raise FFError(f"{where}: cannot read '{text[pos:].strip()}' (ff attributes are key=value)")
        if m.group(1) in attrs:
            raise FFError(f"{where}: {m.group(1)} given twice")
        attrs[m.group(1)] = m.group(2).strip('"')
        pos = m.end()
    return attrs


def is_flipflop(path: str | Path) -> bool:
    return ff_line(path) is not None


def from_cdl(path: str | Path) -> FlipFlop:
    path = Path(path)
    cell = netlist.read(path)
    found = ff_line(path)
    if found is None:
        raise FFError(f"{path}:{cell.line}: {cell.name} has no *.FF line")
    no, m = found
    where = f"{path}:{no}"
    attrs = _items(m.group(3), where)
    missing = [o for o in cell.outputs if o not in cell.functions]
    if missing:
        raise FFError(f"{path}:{cell.line}: output(s) {', '.join(missing)} of {cell.name} have no *.FUNCTION")
    return _build(cell.name, m.group(1), m.group(2), cell.inputs, attrs,
                  {o: cell.functions[o] for o in cell.outputs}, where, cell.ports)


def from_liberty(cell, where: str) -> FlipFlop | None:
    """The ff of a Liberty cell group (budl.liberty.Group), None if it has none.
    Only the cell's own ff counts, not the one inside its test_cell."""
    groups = cell.all("ff")
    if not groups:
        return None
    ff = groups[0]
    at = f"{where}:{ff.line}"
    if len(ff.args) != 2:
        raise FFError(f"{at}: ff group of {cell.name} needs two state variables")
    pins = cell.all("pin")
    inputs = [p.name for p in pins if p.attrs.get("direction") == "input"]
    outputs = {p.name: p.attrs["function"] for p in pins
               if p.attrs.get("direction") == "output" and "function" in p.attrs}
    return _build(cell.name, ff.args[0].strip(), ff.args[1].strip(), inputs, dict(ff.attrs), outputs, at)


# ------------------------------------------------------------------ behaviour

class Behaviour:
    """Event-level model: apply() one change of inputs at a time, read the outputs."""

    def __init__(self, ff: FlipFlop, iq: int | None = None):
        self.ff = ff
        self.iq = iq
        self.iqn = None if iq is None else 1 - iq
        self.inputs: dict[str, int] | None = None

    def apply(self, inputs: dict[str, int]) -> dict[str, int | None]:
        ff = self.ff
        clear, preset = ff.async_active(inputs)
        if clear and preset:
            self.iq, self.iqn = (_both_value(v, s) for v, s in zip(ff.both_active, (self.iq, self.iqn)))
        elif clear:
            self.iq, self.iqn = 0, 1
        elif preset:
            self.iq, self.iqn = 1, 0
        elif self.inputs is not None and self._edge(self.inputs, inputs):
            changed = [p for p in ff.data_pins if inputs[p] != self.inputs[p]]
            if changed:
                raise FFError(f"{ff.name}: {', '.join(changed)} change together with the clock edge")
            # From an unknown state the result is known only where next_state does not depend on it.
            olds = (0, 1) if self.iq is None else (self.iq,)
            loads = {ff.next_state.eval({**self.inputs, ff.iq: q, ff.iqn: 1 - q}) for q in olds}
            self.iq = loads.pop() if len(loads) == 1 else None
            self.iqn = None if self.iq is None else 1 - self.iq
        self.inputs = dict(inputs)
        return self.outputs()

    def _edge(self, before: dict[str, int], after: dict[str, int]) -> bool:
        return self.ff.clocked_on.eval(before) == 0 and self.ff.clocked_on.eval(after) == 1

    def outputs(self) -> dict[str, int | None]:
        if self.iq is None or self.iqn is None or self.inputs is None:
            return {o: None for o in self.ff.outputs}
        return self.ff.output_values(self.iq, self.iqn, self.inputs)


def _both_value(code: str, old: int | None) -> int | None:
    return {"L": 0, "H": 1, "N": old, "T": None if old is None else 1 - old, "X": None}[code]


def random_steps(ff: FlipFlop, cycles: int, seed: int, async_rate: float = 0.3) -> list[dict[str, int]]:
    """Input states for a functional run: each cycle changes the data pins while the
    clock waits before its active edge, makes the active edge, returns the clock;
    asynchronous pins toggle at random in either clock phase (so they are
    asserted, released and held across edges in both phases)."""
    rng = random.Random(seed)
    clock = ff.clock
    before = 1 if ff.falling_edge else 0   # the level that precedes the active edge
    state = {p: 0 for p in ff.inputs}
    state.update(ff.async_inactive())
    state[clock] = before
    steps = [dict(state)]

    def step(**changes):
        state.update(changes)
        steps.append(dict(state))

    for _ in range(cycles):
        step(**{p: rng.randint(0, 1) for p in ff.data_pins})
        step(**{clock: 1 - before})
        for level in (before, None):
            if ff.async_pins and rng.random() < async_rate:
                pin = rng.choice(ff.async_pins)
                step(**{pin: 1 - state[pin]})
            if level is not None:
                step(**{clock: level})
    return steps
