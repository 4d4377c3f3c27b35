"""Row V6: every cell of cells/library.txt sits in a block that the sign-off tier routed to
the final GDS and signed off (tests/signoff/test_block.py: the kit's DRC with no marker, the
kit's LVS match, the routed netlist in Icarus against the model).  It reads what those runs
recorded (build/figures/routed/: each run's verdict and the Budl cells its routed netlist
places), so it runs after them: `make signoff` runs this folder once tests/signoff has ended.
The figure itself is unit-tested on planted records (tests/unit/test_routed_figure.py)."""
from budl import figures


def test_every_library_cell_is_in_a_signed_off_routed_block():
    fig = figures.measure("routed:library_cells_unused")
    assert fig.value == 0, f"V6: {fig.note} ({figures.ROOT / 'build' / 'figures' / 'routed'})"
