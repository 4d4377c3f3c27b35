"""Planted run records for the unit tests of the unmet list and its figures
(budl.stages: only the latest run's records are evidence)."""
from pathlib import Path

from budl import stages


def begin(root: Path, stage: str = "unit") -> str:
    """Make this process's run the latest of the checkout at `root`: one passing
    stage recorded in root/build/stages.jsonl.  Returns the run."""
    stages.append(stage, 0.0, 0, root / "build" / "stages.jsonl")
    return stages.current_run()
