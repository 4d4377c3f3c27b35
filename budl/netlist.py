"""Reading hand-written CDL cells.

A cell is one .SUBCKT of sg13_lv_nmos / sg13_lv_pmos M cards, with a
*.PININFO line giving each port's direction (I, O, B; the supplies VDD and VSS
are recognised by name).  Every error names the file and line.

A dynamic cell states when it precharges with one comment line, e.g.
`*.PRECHARGE Ci1=0 Ci2=0`: the cell precharges (its output is forced to the
precharged value) while every listed input has its listed level.  It becomes
`Cell.precharge` ({input: level}; empty for a static cell).

A flip-flop-sized cell may say how many sites its layout is spread by
before routing, `*.SPREAD 8` (Cell.spread): the native engine tries that
first (budl.engines.native.LARGE_SPREAD lists what it tries next).  It is the
measured result of the engine's own search, kept so that a build does not
repeat the search.

A flip-flop-sized cell laid out on Metal1 alone records its placement
instead, `*.METAL1 6 31 35` (Cell.metal1): spread evenly by 6 sites, then
one site more before column 31 and before column 35 of its placement
(budl.engines.native.metal1_search finds them).

A flip-flop-sized cell may carry its floorplan, written by its designer
from the circuit: `*.COLUMNS` lines (Cell.columns), read in order, each
naming columns left to right as `PMOS/NMOS`, each side a device with the
diffusion nets on its left and right, `left:DEVICE:right` (a device folded
into fingers is named once per finger), or `-` for none, e.g.
`*.COLUMNS VDD:MP16:Q_N/VSS:MN16:Q_N -/Q:MN15:VSS`.  The native engine
takes the order as given (budl.place.place_columns) and spreads it by the
cell's *.METAL1 record; the devices must each appear exactly as often as
they have fingers.

A flip-flop-sized cell records the route choices budl.pool_route's CP-SAT
made while routing it, one line per choice, `*.CHOICE 7 0123456789abcdef
D=3 Q=0 ...` (Cell.choices): at sweep 7, for each net the route it took, as
the number of the route in the order that net's routes joined the pool,
and a key that seals the choice's input (the pool, the hint, which steps
crowd which, the model's code, the solver and its settings) with that
answer.  Where the key is the one the router computes, the routes are
CP-SAT's answer to that very model, so the build takes them instead of
solving it again.  `budl synth` prints the lines of a cell.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
CHOICE_KEY_DIGITS = 16   # hex digits of a *.CHOICE key
_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str  # "n" or "p"
    d: str
    g: str
    s: str
    b: str
    w: float  # um, total over fingers and multiplier
    l: float  # um
    fingers: int
    line: int
    model: str = ""

    @property
    def finger_w(self) -> float:
        return self.w / self.fingers


@dataclass
class Choice:
    """A *.CHOICE record: the routes CP-SAT chose at one sweep of budl.pool_route."""
    sweep: int
    key: str
    routes: dict[str, int]   # net -> number of its route in the pool (from 0, in the order routes joined)
    where: str               # "path:line" of the record

    def line(self) -> str:
        return choice_line(self.sweep, self.key, self.routes)


def choice_line(sweep: int, key: str, routes: dict[str, int]) -> str:
    """The *.CHOICE line of a choice, as a CDL records it."""
    return f"*.CHOICE {sweep} {key} " + " ".join(f"{net}={k}" for net, k in routes.items())


@dataclass(frozen=True)
class FingerSpec:
    """One side of a *.COLUMNS column: a device and its diffusion nets, left and right."""
    device: str
    left: str
    right: str


@dataclass(frozen=True)
class ColumnSpec:
    """One column of a *.COLUMNS record."""
    p: FingerSpec | None
    n: FingerSpec | None
    where: str   # "path:line" of the record

    def text(self) -> str:
        return "/".join("-" if f is None else f"{f.left}:{f.device}:{f.right}" for f in (self.p, self.n))


@dataclass
class Cell:
    name: str
    ports: list[str]
    directions: dict[str, str]  # port -> "input" | "output" | "inout" | "power" | "ground"
    devices: list[Device]
    path: Path
    line: int
    functions: dict[str, str] = field(default_factory=dict)
    precharge: dict[str, int] = field(default_factory=dict)  # input -> level while precharging
    spread: int | None = None  # sites the native engine spreads a large cell by first
    metal1: tuple | None = None  # (sites spread evenly, (column opened before, ...)) of a Metal1-only layout
    choices: dict[int, Choice] = field(default_factory=dict)  # sweep -> recorded CP-SAT choice of budl.pool_route
    columns: list["ColumnSpec"] = field(default_factory=list)  # the *.COLUMNS floorplan, left to right

    @property
    def inputs(self) -> list[str]:
        return [p for p in self.ports if self.directions[p] == "input"]

    @property
    def outputs(self) -> list[str]:
        return [p for p in self.ports if self.directions[p] == "output"]

    def nets(self) -> set[str]:
        return {n for dev in self.devices for n in (dev.d, dev.g, dev.s)}


def number(text: str, where: str) -> float:
    """A SPICE number with its scale suffix (0.42u, 1.5e-16, 2meg); `where` names the place of a bad one."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk]?)", text.strip().lower())
    if not m:
        raise NetlistError(f"{where}: cannot read the number '{text}'")
    return float(m.group(1)) * _SI[m.group(2)]


def _logical_lines(path: Path):
    """Yield (line number, text) with '+' continuations joined."""
    pending, start = None, 0
    for no, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if pending is None:
                raise NetlistError(f"{path}:{no}: continuation line with nothing to continue")
            pending += " " + line[1:]
            continue
        if pending is not None:
            yield start, pending
        pending, start = line, no
    if pending is not None:
        yield start, pending


def read(path: str | Path, cell: str | None = None, min_w: float = 0.15, min_l: float = 0.13) -> Cell:
    """Read one subcircuit (the only one, or the one named `cell`)."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    cells: dict[str, Cell] = {}
    current: Cell | None = None
    precharge_line = 0  # line of the current cell's *.PRECHARGE, checked at .ENDS
    for no, line in _logical_lines(path):
        where = f"{path}:{no}"
        text = line.strip()
        if not text:
            continue
        upper = text.upper()
        if upper.startswith("*.PININFO"):
            if current is None:
                raise NetlistError(f"{where}: *.PININFO outside a .SUBCKT")
            for item in text.split()[1:]:
                if ":" not in item:
                    raise NetlistError(f"{where}: malformed PININFO item '{item}'")
                pin, d = item.split(":", 1)
                if pin not in current.ports:
                    raise NetlistError(f"{where}: PININFO names '{pin}', which is not a port")
                if d.upper() not in ("I", "O", "B"):
                    raise NetlistError(f"{where}: direction '{d}' of '{pin}' is not I, O or B")
                current.directions[pin] = {"I": "input", "O": "output", "B": "inout"}[d.upper()]
            continue
        if upper.startswith("*.PRECHARGE"):
            if current is None:
                raise NetlistError(f"{where}: *.PRECHARGE outside a .SUBCKT")
            if precharge_line:
                raise NetlistError(f"{where}: second *.PRECHARGE line (the first is line {precharge_line})")
            current.precharge = _precharge(text.split()[1:], current, where)
            precharge_line = no
            continue
        if upper.startswith("*.SPREAD"):
            if current is None:
                raise NetlistError(f"{where}: *.SPREAD outside a .SUBCKT")
            words = text.split()
            if len(words) != 2 or not words[1].isdigit():
                raise NetlistError(f"{where}: *.SPREAD takes one whole number of sites, not '{text}'")
            current.spread = int(words[1])
            continue
        if upper.startswith("*.METAL1"):
            if current is None:
                raise NetlistError(f"{where}: *.METAL1 outside a .SUBCKT")
            words = text.split()
            if len(words) < 2 or not all(w.isdigit() for w in words[1:]):
                raise NetlistError(f"{where}: *.METAL1 takes whole numbers (sites spread, then columns opened "
                                   f"before), not '{text}'")
            current.metal1 = (int(words[1]), tuple(int(w) for w in words[2:]))
            continue
        if upper.startswith("*.COLUMNS"):
            if current is None:
                raise NetlistError(f"{where}: *.COLUMNS outside a .SUBCKT")
            current.columns += _columns(text.split()[1:], where)
            continue
        if upper.startswith("*.CHOICE"):
            if current is None:
                raise NetlistError(f"{where}: *.CHOICE outside a .SUBCKT")
            choice = _choice(text.split()[1:], where)
            if choice.sweep in current.choices:
                raise NetlistError(f"{where}: second *.CHOICE of sweep {choice.sweep} (the first is "
                                   f"{current.choices[choice.sweep].where})")
            current.choices[choice.sweep] = choice
            continue
        if text.startswith("*"):
            fm = re.match(r"\*\.FUNCTION\s+(\w+)\s*=\s*(.+)", text, re.I)
            if fm and current is not None:
                current.functions[fm.group(1)] = fm.group(2).strip()
            continue
        words = text.split()
        if upper.startswith(".SUBCKT"):
            if current is not None:
                raise NetlistError(f"{where}: .SUBCKT inside .SUBCKT {current.name}")
            if len(words) < 3:
                raise NetlistError(f"{where}: .SUBCKT needs a name and ports")
            current = Cell(words[1], words[2:], {}, [], path, no)
            if len(set(current.ports)) != len(current.ports):
                raise NetlistError(f"{where}: a port is listed twice")
            continue
        if upper.startswith(".ENDS"):
            if current is None:
                raise NetlistError(f"{where}: .ENDS without .SUBCKT")
            _finish(current, where, min_w, min_l)
            routed = current.nets() - set(SUPPLIES)
            for choice in current.choices.values():
                unknown = [net for net in choice.routes if net not in routed]
                if unknown:
                    raise NetlistError(f"{choice.where}: *.CHOICE names {', '.join(unknown)}, "
                                       f"not a signal net of {current.name}")
            if current.columns:
                _check_columns(current)
            for pin in current.precharge:
                if current.directions[pin] != "input":
                    raise NetlistError(f"{path}:{precharge_line}: *.PRECHARGE names {pin}, "
                                       f"which is not an input ({current.directions[pin]})")
            cells[current.name] = current
            current, precharge_line = None, 0
            continue
        if upper.startswith((".END", ".GLOBAL", ".PARAM", ".INCLUDE")):
            continue
        if current is None:
            raise NetlistError(f"{where}: card outside a .SUBCKT: '{words[0]}'")
        if upper[0] != "M":
            raise NetlistError(f"{where}: only M device cards are allowed, found '{words[0]}'")
        current.devices.append(_device(words, where, no))
    if current is not None:
        raise NetlistError(f"{path}:{current.line}: .SUBCKT {current.name} has no .ENDS")
    if not cells:
        raise NetlistError(f"{path}: no .SUBCKT found")
    if cell is None:
        if len(cells) > 1:
            raise NetlistError(f"{path}: several subcircuits, name one with --cell: {', '.join(cells)}")
        return next(iter(cells.values()))
    if cell not in cells:
        raise NetlistError(f"{path}: no subcircuit named {cell} (found {', '.join(cells)})")
    return cells[cell]


def _precharge(items: list[str], cell: Cell, where: str) -> dict[str, int]:
    """`PIN=0 PIN=1 ...` of a *.PRECHARGE line."""
    if not items:
        raise NetlistError(f"{where}: *.PRECHARGE names no input")
    out: dict[str, int] = {}
    for item in items:
        pin, _, level = item.partition("=")
        if level not in ("0", "1"):
            raise NetlistError(f"{where}: malformed PRECHARGE item '{item}' (expected PIN=0 or PIN=1)")
        if pin not in cell.ports:
            raise NetlistError(f"{where}: PRECHARGE names '{pin}', which is not a port")
        if pin in out:
            raise NetlistError(f"{where}: PRECHARGE names '{pin}' twice")
        out[pin] = int(level)
    return out


def _columns(items: list[str], where: str) -> list[ColumnSpec]:
    """The columns of one *.COLUMNS line: `left:DEVICE:right/left:DEVICE:right`, `-` for no device."""
    if not items:
        raise NetlistError(f"{where}: *.COLUMNS names no column")
    out = []
    for item in items:
        sides = item.split("/")
        if len(sides) != 2 or sides == ["-", "-"]:
            raise NetlistError(f"{where}: column '{item}' is not PMOS/NMOS (each side left:DEVICE:right or -)")
        specs = []
        for side in sides:
            parts = side.split(":")
            if side == "-":
                specs.append(None)
            elif len(parts) == 3 and all(parts):
                specs.append(FingerSpec(parts[1], parts[0], parts[2]))
            else:
                raise NetlistError(f"{where}: '{side}' of column '{item}' is not left:DEVICE:right or -")
        out.append(ColumnSpec(specs[0], specs[1], where))
    return out


def _check_columns(cell: Cell) -> None:
    """Each *.COLUMNS side names a device of its row with its own diffusion nets, and
    every device stands in a column (that it stands in as many as it has fingers is
    checked when the engine places the record, against the folding)."""
    devices = {d.name: d for d in cell.devices}
    seen: set[str] = set()
    for col in cell.columns:
        for kind, spec in (("p", col.p), ("n", col.n)):
            if spec is None:
                continue
            dev = devices.get(spec.device)
            if dev is None:
                raise NetlistError(f"{col.where}: column {col.text()} names {spec.device}, not a device of {cell.name}")
            if dev.kind != kind:
                raise NetlistError(f"{col.where}: column {col.text()} has {spec.device}, a {dev.kind}MOS, "
                                   f"on its {kind}MOS side")
            if {spec.left, spec.right} != {dev.d, dev.s}:
                raise NetlistError(f"{col.where}: column {col.text()}: {spec.device}'s diffusions are "
                                   f"{dev.s} and {dev.d}, not {spec.left} and {spec.right}")
            seen.add(spec.device)
    missing = [d.name for d in cell.devices if d.name not in seen]
    if missing:
        raise NetlistError(f"{cell.columns[0].where}: *.COLUMNS leaves out {', '.join(missing)}")


def _choice(items: list[str], where: str) -> Choice:
    """`SWEEP KEY NET=K ...` of a *.CHOICE line."""
    usage = "*.CHOICE takes a sweep, a key of 16 hex digits and NET=ROUTE items"
    if len(items) < 3:
        raise NetlistError(f"{where}: {usage}, not '{' '.join(['*.CHOICE'] + items)}'")
    sweep, key = items[0], items[1]
    if not sweep.isdigit():
        raise NetlistError(f"{where}: {usage}; the sweep '{sweep}' is not a whole number")
    if not re.fullmatch(f"[0-9a-f]{{{CHOICE_KEY_DIGITS}}}", key):
        raise NetlistError(f"{where}: {usage}; the key '{key}' is not {CHOICE_KEY_DIGITS} hex digits")
    routes: dict[str, int] = {}
    for item in items[2:]:
        net, _, k = item.partition("=")
        if not net or not k.isdigit():
            raise NetlistError(f"{where}: {usage}; malformed item '{item}' (expected NET=ROUTE, ROUTE a whole number)")
        if net in routes:
            raise NetlistError(f"{where}: *.CHOICE names '{net}' twice")
        routes[net] = int(k)
    return Choice(int(sweep), key, routes, where)


def _device(words: list[str], where: str, no: int) -> Device:
    pos = [w for w in words[1:] if "=" not in w]
    params = {}
    for w in words[1:]:
        if "=" in w:
            k, v = w.split("=", 1)
            params[k.lower()] = v
    if len(pos) != 5:
        raise NetlistError(f"{where}: M card needs drain gate source bulk model, got {' '.join(pos)}")
    d, g, s, b, model = pos
    if model not in MODELS:
        raise NetlistError(f"{where}: unknown device model '{model}' (allowed: {', '.join(MODELS)})")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: {words[0]} has no {key}=")
    w = number(params["w"], where) * 1e6
    l = number(params["l"], where) * 1e6
    m = int(number(params.get("m", "1"), where))
    ng = int(number(params.get("ng", params.get("nf", "1")), where))
    if m < 1 or ng < 1:
        raise NetlistError(f"{where}: m and ng must be at least 1")
    return Device(words[0], MODELS[model], d, g, s, b, round(w * m, 4), round(l, 4), ng * m, no, model)


def _finish(cell: Cell, where: str, min_w: float, min_l: float) -> None:
    path = cell.path
    for port in cell.ports:
        if port in SUPPLIES:
            cell.directions[port] = SUPPLIES[port].lower()
        elif port not in cell.directions:
            raise NetlistError(f"{path}:{cell.line}: port {port} has no direction in *.PININFO")
    for s in SUPPLIES:
        if s not in cell.ports:
            raise NetlistError(f"{path}:{cell.line}: {cell.name} has no {s} port")
    if not cell.devices:
        raise NetlistError(f"{path}:{cell.line}: {cell.name} has no devices")
    for dev in cell.devices:
        at = f"{path}:{dev.line}"
        if dev.finger_w < min_w - 1e-9:
            raise NetlistError(f"{at}: {dev.name} finger width {dev.finger_w:.3f}u is below the kit minimum {min_w}u")
        if dev.l < min_l - 1e-9:
            raise NetlistError(f"{at}: {dev.name} length {dev.l:.3f}u is below the kit minimum {min_l}u")
        want = "VSS" if dev.kind == "n" else "VDD"
        if dev.b != want:
            raise NetlistError(f"{at}: {dev.name} bulk is {dev.b}, expected {want}")
    driven = {n for dev in cell.devices for n in (dev.d, dev.s)}
    gates = {dev.g for dev in cell.devices}
    for dev in cell.devices:
        if dev.g not in cell.ports and dev.g not in driven:
            raise NetlistError(f"{path}:{dev.line}: gate of {dev.name} is floating: net {dev.g} is no port and nothing drives it")
    counts: dict[str, int] = {}
    for dev in cell.devices:
        for n in {dev.d, dev.s, dev.g}:
            counts[n] = counts.get(n, 0) + 1
    for dev in cell.devices:
        for n in (dev.d, dev.s):
            if n not in cell.ports and counts[n] < 2 and n not in gates:
                raise NetlistError(f"{path}:{dev.line}: net {n} of {dev.name} connects nothing else")
    for port in cell.ports:
        if port not in counts:
            raise NetlistError(f"{path}:{cell.line}: port {port} connects to no device")
