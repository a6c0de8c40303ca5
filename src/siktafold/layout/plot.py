from pathlib import Path

from ..errors import LayoutError
from .readback import read_layout
from .rules import layer_file

WIDTH = 1600    # pixels
HEIGHT = 1800


def save_image(gds, out, width=WIDTH, height=HEIGHT):
    """A picture of a GDS in the kit's layer colours, the whole top cell in view."""
    import klayout.lay as lay

    read_layout(gds)
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_file()))
    view.max_hier()
    view.zoom_fit()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_suffix(".part.png")
    view.save_image(str(temporary), width, height)
    if not temporary.is_file() or temporary.read_bytes()[:8] != b"\x89PNG\r\n\x1a\n":
        temporary.unlink(missing_ok=True)
        raise LayoutError(f"{gds}: KLayout wrote no picture")
    temporary.replace(out)
    return out
