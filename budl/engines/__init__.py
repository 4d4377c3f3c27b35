"""Layout engines.  Each turns a netlist.Cell into a GDS cell in the Budl frame.

An engine is a module with `NAME` and
    synthesize(cell: netlist.Cell, tech: Tech, out_gds: Path) -> LayoutResult
It raises EngineError naming the cell and the rule or step it could not meet.

No engine reads the clock to decide anything: its searches are bounded by
counts, so that a cell comes out the same on a fast machine and on a loaded
one (the caller times it).  A wall-clock limit exists only as a guard that
turns a hang into EngineHang, which fails the cell's build.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path


class EngineError(Exception):
    """The engine has no layout for the cell: a candidate that lost."""

    def __init__(self, cell: str, engine: str, reason: str):
        super().__init__(f"{cell}: {engine} engine: {reason}")
        self.cell, self.engine, self.reason = cell, engine, reason


class EngineHang(Exception):
    """The engine ran past its hang guard.  Not an EngineError on purpose:
    a candidate lost to the clock would let the build keep the other
    engine's layout, so the result would depend on the machine's speed;
    this fails the cell's build instead."""

    def __init__(self, cell: str, engine: str, limit_s: float, guard: str):
        self.cell, self.engine = cell, engine
        self.reason = (f"still running after {limit_s:.0f} s, the hang guard ({guard}): the build of {cell} "
                       "fails rather than keep the other engine's layout")
        super().__init__(f"{cell}: {engine} engine: {self.reason}")


@dataclass
class LayoutResult:
    cell: str
    engine: str
    gds: Path
    width_sites: int
    notes: list = field(default_factory=list)   # what the designer should know, e.g. a stale record
