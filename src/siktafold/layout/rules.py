import json
import math
import os
import re
import shutil
import sys
import tempfile
from functools import cache
from pathlib import Path

from ..errors import LayoutError

GRID = 0.005
EPSILON = 1e-6


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the SG13G2 kit cannot be found")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise LayoutError(f"{kit}: no such kit folder")
    return kit


def tech_file():
    return kit_root() / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"


def layer_file():
    return kit_root() / "libs.tech/klayout/tech/sg13g2.lyp"


@cache
def tech_params():
    path = tech_file()
    try:
        params = json.loads(path.read_text())["techParams"]
    except (OSError, ValueError, KeyError) as error:
        raise LayoutError(f"{path}: cannot read techParams ({error})") from None
    return params


def rule(name):
    """A rule value in um, read by its name in the kit's techParams."""
    params = tech_params()
    if name not in params:
        raise LayoutError(f"{tech_file()}: no rule named {name!r}")
    try:
        return float(params[name])
    except (TypeError, ValueError):
        raise LayoutError(f"{tech_file()}: rule {name!r} is not a number: "
                          f"{params[name]!r}") from None


@cache
def layer_table():
    path = layer_file()
    try:
        text = path.read_text()
    except OSError as error:
        raise LayoutError(f"{path}: cannot read the layer table ({error})") from None
    table = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", text):
        number, datatype = source.split("/")
        table.setdefault(name.strip(), (int(number), int(datatype)))
    return table


def layer(name):
    """GDS layer and datatype of a kit layer such as 'Metal1.pin'."""
    table = layer_table()
    if name not in table:
        raise LayoutError(f"{layer_file()}: no layer named {name!r}")
    return table[name]


def snap(value):
    """Round a coordinate in um onto the 5 nm grid."""
    steps = math.floor(value / GRID + 0.5 + EPSILON)
    return round(steps * GRID, 4)


def snap_up(value):
    return round(math.ceil(value / GRID - EPSILON) * GRID, 4)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < EPSILON


def kit_python_paths():
    python = kit_root() / "libs.tech/klayout/python"
    return [str(python), str(python / "pycell4klayout-api/source/python")]


@cache
def load_kit_cells():
    """Register the SG13_dev PCell library with klayout.db."""
    for path in reversed(kit_python_paths()):
        if path not in sys.path:
            sys.path.insert(0, path)
    # The kit writes each PCell module to a fixed name in the temporary folder and deletes it
    # after import, so two builds loading at once remove each other's file. It gets a folder
    # of its own for the import.
    shared = tempfile.tempdir
    tempfile.tempdir = tempfile.mkdtemp(prefix="sg13g2_pycells_")
    try:
        import pya  # noqa: F401
        import sg13g2_pycell_lib  # noqa: F401
    except ImportError as error:
        raise LayoutError(f"cannot load the SG13G2 PCells from {kit_python_paths()[0]} "
                          f"({error})") from None
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = shared
    return True
