import math
from dataclasses import dataclass
from pathlib import Path

from . import benches, tomlfile
from .errors import SiktaError


class SpecificationError(SiktaError):
    pass


# the operating conditions that a product team states beside its limits
FIELDS = ("limits", "supply_v", "load_pf", "common_mode_v", "output_low_v", "output_high_v",
          "reference_ua")

# Bench figures that the tool sizes for, by the quantity the plan and the optimiser know them as
QUANTITIES = {
    "ac.gain_db": "gain",
    "ac.gbw_mhz": "gbw",
    "ac.pm_deg": "phase_margin",
    "tran.slew_rise_vus": "slew_rise",
    "tran.slew_fall_vus": "slew_fall",
    "op.idd_ua": "supply",
    "op.vos_mv": "offset",
}
SENSES = {"gain": "min", "gbw": "min", "phase_margin": "min", "slew_rise": "min",
          "slew_fall": "min", "supply": "max", "offset": "max"}
TYPICAL = "tt"


@dataclass(frozen=True)
class Row:
    name: str
    quantity: str
    sense: str            # "min" or "max"
    limit: float
    corners: tuple
    samples: int          # 0 for a row judged at the corners alone
    statistic: str        # "" for every sample, or the limits file's statistic

    @property
    def mismatch(self):
        return self.samples > 0


@dataclass(frozen=True)
class Specification:
    path: Path
    name: str
    limits_path: Path
    supply_v: float
    load_pf: float
    common_mode_v: float
    output_low_v: float
    output_high_v: float
    reference_ua: float
    rows: tuple           # binding rows that the tool sizes for
    ignored: tuple        # (row name, reason) of the rows it does not size for
    corners: tuple        # the corners that the binding rows name
    goals: dict           # {quantity: limit} of the stretch rows at those corners

    def params(self):
        """Bench parameters: every deck reads the load, the reference current, the common
        mode and the ends of the output range from these."""
        return {"cload": self.load_pf * 1e-12, "iref": self.reference_ua * 1e-6,
                "vcm": self.common_mode_v, "vlow": self.output_low_v,
                "vhigh": self.output_high_v}

    def quantity_rows(self, quantity):
        return [row for row in self.rows if row.quantity == quantity]

    def limit(self, quantity):
        """The tightest limit of a quantity over its binding rows, or None."""
        rows = self.quantity_rows(quantity)
        if not rows:
            return None
        values = [row.limit for row in rows]
        return max(values) if SENSES[quantity] == "min" else min(values)

    @property
    def slew_limit(self):
        limits = [value for value in (self.limit("slew_rise"), self.limit("slew_fall"))
                  if value is not None]
        return max(limits) if limits else None


def _number(value, where, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecificationError(f"{where} must be a finite number, found {value!r}")
    if positive and not value > 0:
        raise SpecificationError(f"{where} must be positive, found {value}")
    return float(value)


def _corners(limits, path):
    found = {}
    for index, entry in enumerate(limits.get("corner", [])):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise SpecificationError(f"{path}: corner {index + 1} has no name")
        found[entry["name"]] = entry
    return found


def _row(entry, index, path, corners):
    where = f"{path}: spec {entry.get('name', index + 1)!s}"
    name = entry.get("name")
    figure = entry.get("figure")
    if not isinstance(name, str) or not isinstance(figure, str):
        raise SpecificationError(f"{where}: a row needs a name and a figure")
    if entry.get("stretch", False):
        return None, (name, "a stretch row, judged but not sized for")
    quantity = QUANTITIES.get(figure)
    if quantity is None:
        raise SpecificationError(f"{where}: the tool can't size for figure {figure!r}; it "
                                 f"knows {', '.join(sorted(QUANTITIES))}")
    sense = SENSES[quantity]
    if sense not in entry or ({"min", "max"} - {sense}).pop() in entry:
        raise SpecificationError(f"{where}: figure {figure} needs a {sense} limit and no other")
    limit = _number(entry[sense], f"{where}.{sense}", positive=False)
    samples = entry.get("samples", 0)
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
        raise SpecificationError(f"{where}.samples must be a whole number, found {samples!r}")
    statistic = entry.get("statistic", "")
    if quantity == "offset" and statistic != "sigma":
        raise SpecificationError(f"{where}: the offset is sized as the sigma over mismatch "
                                 f"samples; give samples and statistic = \"sigma\"")
    if statistic not in ("", "sigma"):
        raise SpecificationError(f"{where}: statistic {statistic!r} is not sized for")
    named = entry.get("corners")
    if named is None:
        named = [TYPICAL] if samples else list(corners)
    if not isinstance(named, list) or not named:
        raise SpecificationError(f"{where}.corners must be a list of corner names")
    for corner in named:
        if corner not in corners:
            raise SpecificationError(f"{where}: corner {corner!r} is not a corner of the "
                                     f"limits file")
    return Row(name, quantity, sense, limit, tuple(named), samples, statistic), None


def load(path):
    """Read a specification and the limits file it names, and check both."""
    path = Path(path)
    data = tomlfile.read(path, SpecificationError, "specification")
    unknown = sorted(set(data) - set(FIELDS))
    if unknown:
        raise SpecificationError(f"{path}: {unknown[0]} is not a field of a specification "
                                 f"({', '.join(FIELDS)})")
    for field in FIELDS:
        if field not in data:
            raise SpecificationError(f"{path}: {field} is missing")
    if not isinstance(data["limits"], str) or not data["limits"]:
        raise SpecificationError(f"{path}: limits must name the limits file")
    values = {field: _number(data[field], f"{path}: {field}") for field in FIELDS[1:]}
    if not values["output_low_v"] < values["common_mode_v"] < values["output_high_v"] \
            < values["supply_v"]:
        raise SpecificationError(f"{path}: the output range must hold the common mode and "
                                 f"stay under the supply (output_low_v < common_mode_v < "
                                 f"output_high_v < supply_v)")

    limits_path = (path.parent / data["limits"]).resolve()
    limits = tomlfile.read(limits_path, SpecificationError, "limits file")
    corners = _corners(limits, limits_path)
    if not corners:
        raise SpecificationError(f"{limits_path}: no [[corner]] tables")
    entries = limits.get("spec")
    if not isinstance(entries, list) or not entries:
        raise SpecificationError(f"{limits_path}: no [[spec]] rows")
    rows, ignored = [], []
    for index, entry in enumerate(entries):
        if not isinstance(entry, dict):
            raise SpecificationError(f"{limits_path}: spec {index + 1} is not a table")
        row, skipped = _row(entry, index, limits_path, corners)
        if row:
            rows.append(row)
        else:
            ignored.append(skipped)
    if not rows:
        raise SpecificationError(f"{limits_path}: no binding row that the tool sizes for")
    for quantity in ("gain", "gbw", "phase_margin", "supply"):
        if not any(row.quantity == quantity for row in rows):
            raise SpecificationError(f"{limits_path}: no binding row holds the "
                                     f"{quantity.replace('_', ' ')}, which every amplifier "
                                     f"needs")

    # the binding corners must be the tool's own, at the stated supply
    named = []
    for row in rows:
        named += [corner for corner in row.corners if corner not in named]
    for corner in named:
        entry = corners[corner]
        known = benches.CORNERS.get(corner)
        if known is None or entry.get("process") != known.process \
                or entry.get("temp") != known.temp:
            raise SpecificationError(f"{limits_path}: binding corner {corner!r} is not one "
                                     f"of the tool's corners ({', '.join(benches.CORNERS)}) "
                                     f"with its process and temperature")
        if entry.get("vdd") != values["supply_v"] or known.vdd != values["supply_v"]:
            raise SpecificationError(f"{limits_path}: binding corner {corner!r} is at "
                                     f"{entry.get('vdd')} V, not the specification's supply "
                                     f"of {values['supply_v']:g} V")
    # stretch goals at the binding corners, which the optimiser aims at
    goals = {}
    for entry in entries:
        quantity = QUANTITIES.get(entry.get("figure"))
        sense = SENSES.get(quantity)
        if not entry.get("stretch", False) or quantity is None or entry.get("samples") \
                or sense not in entry or not set(entry.get("corners", named)) <= set(named):
            continue
        value = _number(entry[sense], f"{limits_path}: spec {entry.get('name')}.{sense}",
                        positive=False)
        tighter = max if sense == "min" else min
        goals[quantity] = value if quantity not in goals else tighter(goals[quantity], value)
    name = path.name.removesuffix(".toml").removesuffix(".specification")
    return Specification(path, name, limits_path, rows=tuple(rows), ignored=tuple(ignored),
                         corners=tuple(named), goals=goals, **values)


def path_of(root, cell):
    return Path(root) / "signoff" / f"{cell}.specification.toml"


def for_cell(root, cell):
    """The committed specification of a cell of the project."""
    return load(path_of(root, cell))
