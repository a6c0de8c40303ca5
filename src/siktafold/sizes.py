import math
from dataclasses import dataclass
from pathlib import Path

from . import tomlfile
from .errors import SizesError

GRID_UM = 0.01
FINGER_WIDTH_MIN_UM = 0.3
FINGER_WIDTH_MAX_UM = 10.0
LENGTH_MIN_UM = 0.13
LENGTH_MAX_UM = 10.0
FIELDS = ("w", "l", "finger_width", "fingers")


@dataclass(frozen=True)
class Size:
    w: float
    l: float
    finger_width: float
    fingers: int


def on_grid(value, grid=GRID_UM):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def load(path, topology):
    """Read and check a sizes file against a topology. Returns {device: Size}."""
    path = Path(path)
    data = tomlfile.read(path, SizesError, "sizes file", cell=topology.NAME)
    table = data.get("device")
    if not isinstance(table, dict):
        raise SizesError(f"{path}: no [device.NAME] tables")

    known = {entry.name for entry in topology.DEVICES}
    unknown = sorted(set(table) - known)
    if unknown:
        raise SizesError(f"{path}: device.{unknown[0]} is not a device of {topology.NAME}")

    for group in topology.GROUPS:
        members = [entry.name for entry in topology.group_devices(group)]
        absent = [name for name in members if name not in table]
        if len(absent) == len(members):
            raise SizesError(f"{path}: group '{group}' is missing "
                             f"(no table for {', '.join(members)})")
        if absent:
            raise SizesError(f"{path}: device.{absent[0]} of group '{group}' is missing")

    sizes = {name: _device(path, name, table[name]) for name in known}

    for first, second in topology.MATCHED:
        if sizes[first] != sizes[second]:
            raise SizesError(f"{path}: device.{second} must equal device.{first}, "
                             f"its matched partner")
    for output, reference in topology.REFERENCES.items():
        a, b = sizes[output], sizes[reference]
        if not (math.isclose(a.l, b.l) and math.isclose(a.finger_width, b.finger_width)):
            raise SizesError(f"{path}: device.{output} must have the length and finger width "
                             f"of its reference device.{reference}")
    return sizes


def _device(path, name, entry):
    if not isinstance(entry, dict):
        raise SizesError(f"{path}: device.{name} must be a table")
    for field in FIELDS:
        if field not in entry:
            raise SizesError(f"{path}: device.{name}.{field} is missing")
    extra = sorted(set(entry) - set(FIELDS))
    if extra:
        raise SizesError(f"{path}: device.{name}.{extra[0]} is not a field of a device")

    values = {}
    for field in ("w", "l", "finger_width"):
        value = entry[field]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizesError(f"{path}: device.{name}.{field} must be a finite number in um, "
                             f"found {value!r}")
        if not value > 0:
            raise SizesError(f"{path}: device.{name}.{field} must be positive, found {value}")
        if not on_grid(value):
            raise SizesError(f"{path}: device.{name}.{field} = {value} is off the 10 nm grid")
        values[field] = float(value)
    fingers = entry["fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizesError(f"{path}: device.{name}.fingers must be a whole number of at least 1, "
                         f"found {fingers!r}")

    finger_width = values["finger_width"]
    if not FINGER_WIDTH_MIN_UM - 1e-9 <= finger_width <= FINGER_WIDTH_MAX_UM + 1e-9:
        raise SizesError(f"{path}: device.{name}.finger_width = {finger_width} um is outside "
                         f"{FINGER_WIDTH_MIN_UM} to {FINGER_WIDTH_MAX_UM} um")
    if not LENGTH_MIN_UM - 1e-9 <= values["l"] <= LENGTH_MAX_UM + 1e-9:
        raise SizesError(f"{path}: device.{name}.l = {values['l']} um is outside "
                         f"{LENGTH_MIN_UM} to {LENGTH_MAX_UM} um")
    if not math.isclose(values["w"], finger_width * fingers, abs_tol=1e-6):
        raise SizesError(f"{path}: device.{name}.w = {values['w']} um is not "
                         f"finger_width x fingers = {finger_width * fingers:g} um")
    return Size(values["w"], values["l"], finger_width, fingers)


def dump(sizes, topology, header):
    lines = [f"# {line}" for line in header]
    lines += [f'cell = "{topology.NAME}"', ""]
    for entry in topology.DEVICES:
        size = sizes[entry.name]
        lines += [f"[device.{entry.name}]  # {entry.group}",
                  f"w = {size.w:g}",
                  f"l = {size.l:g}",
                  f"finger_width = {size.finger_width:g}",
                  f"fingers = {size.fingers}",
                  ""]
    return "\n".join(lines)
