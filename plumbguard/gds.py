from pathlib import Path

import klayout.db as db

from .kit import LAYERS

CUTS = ("cont", "via1", "via2", "via3", "via4", "topvia1")


def write(name, rects, labels, path):
    """One top cell: the rectangles merged layer by layer, cuts left apart, and the labels as
    (text, layer, (x, y)) in nm; the file appears whole or not at all."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    regions = {}
    for layer, box in rects:
        regions.setdefault(layer, db.Region()).insert(db.Box(*box))
    for layer, region in regions.items():
        top.shapes(layout.layer(*LAYERS[layer])).insert(region if layer in CUTS else region.merged())
    for text, layer, (x, y) in labels:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.Text(text, db.Trans(x, y)))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial.gds")
    layout.write(str(partial))
    partial.replace(path)
    return path
