"""PNG pictures of cells, for datasheets and for looking at a layout."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

COLOURS = {"NWell": ("#d0d0ff", 0.3), "pSD": ("#ffe0a0", 0.25), "Activ": ("#20a020", 0.5),
           "GatPoly": ("#d02020", 0.6), "Cont": ("#000000", 0.9), "Metal1": ("#2060ff", 0.45),
           "Via1": ("#ff00ff", 0.9), "Metal2": ("#c0a000", 0.45), "Metal1.pin": ("#00e0ff", 0.4)}


def plot_cell(gds: Path, cell: str, tech, png: Path, title: str | None = None) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    box = top.dbbox()
    fig, ax = plt.subplots(figsize=(max(4.0, box.width() * 1.6), box.height() * 1.6))
    for name, (colour, alpha) in COLOURS.items():
        li = layout.find_layer(*tech.layer(name))
        if li is None:
            continue
        for poly in db.Region(top.begin_shapes_rec(li)).merged().each():
            pts = [(p.x * layout.dbu, p.y * layout.dbu) for p in poly.to_simple_polygon().each_point()]
            ax.add_patch(Polygon(pts, closed=True, facecolor=colour, alpha=alpha, edgecolor=colour, lw=0.5))
    text_li = layout.find_layer(*tech.layer("Metal1.text"))
    if text_li is not None:
        for shape in top.shapes(text_li).each():
            if shape.is_text():
                ax.text(shape.text_dpos.x, shape.text_dpos.y, shape.text_string, fontsize=8, ha="center")
    ax.set_xlim(box.left - 0.3, box.right + 0.3)
    ax.set_ylim(box.bottom - 0.3, box.top + 0.3)
    ax.set_aspect("equal")
    ax.set_title(title or cell)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=110, bbox_inches="tight")
    plt.close(fig)
    return png
