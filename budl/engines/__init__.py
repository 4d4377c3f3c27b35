"""Layout engines.  Each turns a netlist.Cell into a GDS cell in the Budl frame.

An engine is a module with `NAME` and
    synthesize(cell: netlist.Cell, tech: Tech, out_gds: Path) -> LayoutResult
It raises EngineError naming the cell and the rule or step it could not meet.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path


class EngineError(Exception):
    def __init__(self, cell: str, engine: str, reason: str):
        super().__init__(f"{cell}: {engine} engine: {reason}")
        self.cell, self.engine, self.reason = cell, engine, reason


@dataclass
class LayoutResult:
    cell: str
    engine: str
    gds: Path
    width_sites: int
    seconds: float
