import hashlib
from pathlib import Path

import klayout.db as db

from ..errors import LayoutError
from .readback import read_layout


def digests(path):
    """A digest of each layer's merged polygons and texts over the flattened top cell, by
    "layer/datatype", so that two drawings of one geometry compare equal however their cells
    are split."""
    layout = read_layout(path)
    top = layout.top_cells()[0]
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        polygons = sorted(str(polygon) for polygon in region.each())
        texts = []
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                text = shape.text.transformed(iterator.trans())
                texts.append(f"{text.string} {text.x} {text.y}")
            iterator.next()
        if not polygons and not texts:
            continue
        digest = hashlib.sha256("\n".join([*polygons, *sorted(texts)]).encode()).hexdigest()
        found[f"{info.layer}/{info.datatype}"] = digest
    return found


def table(found):
    return "".join(f"{key} {value}\n" for key, value in sorted(found.items()))


def read_table(path):
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split()
        if len(parts) != 2 or len(parts[1]) != 64:
            raise LayoutError(f"{path}:{number}: not a layer and its digest: {line!r}")
        found[parts[0]] = parts[1]
    if not found:
        raise LayoutError(f"{path} lists no layer")
    return found
