"""figures.metal2_cells, the figure of row ff-metal1-only: it counts each
library cell that draws Metal2 or Via1, names them, and measures nothing
while a cell is not built."""

import json

import klayout.db as db
import pytest

from budl import figures, stages
from budl import tech as techmod

CELLS = ("budl_a_1", "budl_b_1", "budl_c_1")


def _tree(root, drawn: dict[str, str | None]):
    """cells/library.txt and a GDS per cell under build/gds, each with one box
    on the layer `drawn` names (None: Metal1 only), and build/cells.json as
    the latest run's `make cells` writes it; a cell missing from `drawn` is
    listed but not built."""
    tech = techmod.load()
    (root / "cells").mkdir()
    (root / "cells" / "library.txt").write_text("\n".join(CELLS) + "\n")
    (root / "build" / "gds").mkdir(parents=True)
    for name in CELLS:
        (root / "cells" / name).mkdir()
        (root / "cells" / name / f"{name}.cdl").write_text(f".SUBCKT {name} A Y VDD VSS\n.ENDS\n")
        if name not in drawn:
            continue
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(name)
        for layer in ("Metal1", drawn[name]):
            if layer:
                top.shapes(layout.layer(*tech.layer(layer))).insert(db.DBox(0.5, 1.0, 0.7, 1.5))
        layout.write(str(root / "build" / "gds" / f"{name}.gds"))
    run = stages.append("cells", 0.0, 0, root / "build" / "stages.jsonl").run
    (root / "build" / "cells.json").write_text(json.dumps([{"cell": name, "run": run} for name in drawn]))


@pytest.mark.parametrize("drawn, value, named", [
    ({"budl_a_1": None, "budl_b_1": None, "budl_c_1": None}, 0.0, "none"),
    ({"budl_a_1": None, "budl_b_1": "Metal2", "budl_c_1": None}, 1.0, "budl_b_1"),
    ({"budl_a_1": "Via1", "budl_b_1": None, "budl_c_1": None}, 1.0, "budl_a_1"),
    ({"budl_a_1": None, "budl_b_1": "Via1", "budl_c_1": "Metal2"}, 2.0, "budl_b_1, budl_c_1"),
])
def test_counts_the_cells_on_the_block_router_layers(tmp_path, drawn, value, named):
    _tree(tmp_path, drawn)
    figure = figures.metal2_cells(tmp_path)
    assert (figure.value, figure.note) == (value, named)


def test_a_cell_not_built_measures_nothing(tmp_path):
    _tree(tmp_path, {"budl_a_1": None, "budl_c_1": None})
    figure = figures.metal2_cells(tmp_path)
    assert figure.value is None and "budl_b_1 not built" in figure.note


def test_cells_an_earlier_run_built_measure_nothing(tmp_path):
    """GDS and build/cells.json rows of an earlier run, the latest run (a unit stage alone) built nothing."""
    _tree(tmp_path, {"budl_a_1": None, "budl_b_1": None, "budl_c_1": None})
    rows = json.loads((tmp_path / "build" / "cells.json").read_text())
    (tmp_path / "build" / "cells.json").write_text(json.dumps([{**r, "run": "earlier"} for r in rows]))
    figure = figures.metal2_cells(tmp_path)
    assert figure.value is None and "budl_a_1 not built in the latest run" in figure.note
