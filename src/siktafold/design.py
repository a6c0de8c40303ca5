import math
from dataclasses import dataclass, replace
from pathlib import Path

from . import sizes, spice, tomlfile
from .errors import SiktaError
from .project import topology


class DesignError(SiktaError):
    pass


TARGET_FIELDS = ("gbw_mhz", "gbw_corner", "gain_db", "phase_margin_deg", "slew_vus",
                 "supply_ua", "offset_mv", "output_pf", "headroom_mv")
# the operating conditions, which only the specification gives
SPECIFIED_FIELDS = ("load_pf", "common_mode_v", "output_low_v", "output_high_v")
# groups whose sizes follow from references alone
UNPLANNED_GROUPS = ("bias", "booster_tail")
CURRENT_FIELDS = ("source_ratio",)


def planned_groups(module):
    return tuple(group for group in module.GROUPS if group not in UNPLANNED_GROUPS)


@dataclass(frozen=True)
class Group:
    name: str
    l: float
    finger_width: float
    gm_id: float | None
    gm_id_corner: str | None


@dataclass(frozen=True)
class Design:
    path: Path
    cell: str
    target: dict
    groups: dict
    current: dict
    bias: dict
    data: dict
    booster: dict = None

    @property
    def boosted(self):
        return bool(self.booster)


def _number(value, where, low=None, high=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{where} must be a finite number, found {value!r}")
    if low is not None and not value >= low:
        raise DesignError(f"{where} = {value} is below {low}")
    if high is not None and not value <= high:
        raise DesignError(f"{where} = {value} is above {high}")
    return float(value)


def _table(data, name, path):
    entry = data.get(name)
    if not isinstance(entry, dict):
        raise DesignError(f"{path}: [{name}] is missing")
    return entry


def _fields(entry, fields, where):
    for field in fields:
        if field not in entry:
            raise DesignError(f"{where}.{field} is missing")


def load(path, cell, spec):
    """Read and check a design point, the plan's choices for one topology, and take the
    operating conditions from the specification."""
    path = Path(path)
    data = tomlfile.read(path, DesignError, "design point", cell=cell)
    return from_data(data, path, cell, spec)


def from_data(data, path, cell, spec):
    module = topology(cell)
    planned = planned_groups(module)

    entry = _table(data, "target", path)
    _fields(entry, TARGET_FIELDS, f"{path}: target")
    typed = [field for field in SPECIFIED_FIELDS if field in entry]
    if typed:
        raise DesignError(f"{path}: target.{typed[0]} is the specification's "
                          f"({spec.path}), not the design point's")
    target = {field: getattr(spec, field) for field in SPECIFIED_FIELDS}
    for field in TARGET_FIELDS:
        if field == "gbw_corner":
            if entry[field] not in spice.CORNERS:
                raise DesignError(f"{path}: target.gbw_corner must be one of "
                                  f"{', '.join(spice.CORNERS)}, found {entry[field]!r}")
            target[field] = entry[field]
        else:
            target[field] = _number(entry[field], f"{path}: target.{field}", low=0)
    if not target["output_low_v"] < target["common_mode_v"] < target["output_high_v"]:
        raise DesignError(f"{path}: target output range must hold the common mode")

    table = _table(data, "group", path)
    groups = {}
    for name in planned:
        if name not in table:
            raise DesignError(f"{path}: group '{name}' is missing ([group.{name}])")
        item = table[name]
        where = f"{path}: group.{name}"
        _fields(item, ("l", "finger_width"), where)
        l = _number(item["l"], f"{where}.l", sizes.LENGTH_MIN_UM, sizes.LENGTH_MAX_UM)
        width = _number(item["finger_width"], f"{where}.finger_width",
                        sizes.FINGER_WIDTH_MIN_UM, sizes.FINGER_WIDTH_MAX_UM)
        for field, value in (("l", l), ("finger_width", width)):
            if not sizes.on_grid(value):
                raise DesignError(f"{where}.{field} = {value} is off the 10 nm grid")
        _fields(item, ("gm_id", "gm_id_corner"), where)
        gm_id = _number(item["gm_id"], f"{where}.gm_id", 1, 35)
        corner = item["gm_id_corner"]
        if corner not in spice.CORNERS:
            raise DesignError(f"{where}.gm_id_corner must be one of "
                              f"{', '.join(spice.CORNERS)}, found {corner!r}")
        groups[name] = Group(name, l, width, gm_id, corner)
    unknown = sorted(set(table) - set(planned))
    if unknown:
        raise DesignError(f"{path}: group.{unknown[0]} is not a planned group")

    entry = _table(data, "current", path)
    _fields(entry, CURRENT_FIELDS, f"{path}: current")
    if "reference_ua" in entry:
        raise DesignError(f"{path}: current.reference_ua is the specification's "
                          f"({spec.path}), not the design point's")
    current = {"reference_ua": spec.reference_ua,
               "source_ratio": _number(entry["source_ratio"], f"{path}: current.source_ratio",
                                       low=1.2)}

    entry = _table(data, "bias", path)
    _fields(entry, module.BIAS_FIELDS, f"{path}: bias")
    bias = {field: _number(entry[field], f"{path}: bias.{field}", low=0.01)
            for field in module.BIAS_FIELDS}
    for field in ("diode_l", "replica_l"):
        if field in bias and not sizes.on_grid(bias[field]):
            raise DesignError(f"{path}: bias.{field} = {bias[field]} is off the 10 nm grid")

    booster = None
    if module.BOOSTER_FIELDS:
        entry = _table(data, "booster", path)
        _fields(entry, module.BOOSTER_FIELDS, f"{path}: booster")
        booster = {field: _number(entry[field], f"{path}: booster.{field}", low=0.01)
                   for field in module.BOOSTER_FIELDS}
    return Design(path, cell, target, groups, current, bias, data, booster)


def with_target(chosen, **changes):
    """The same design with some plan targets changed."""
    return replace(chosen, target={**chosen.target, **changes})
