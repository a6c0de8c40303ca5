import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import tomlfile
from .errors import SiktaError
from .plan import PROCESS_CORNERS


class MarginError(SiktaError):
    pass


# gain and phase margin shift by an amount, the rest scale
ABSOLUTE = ("gain", "swing", "phase_margin")
# swing is the gain with the output held at each end of its range
QUANTITIES = ("gain", "gbw", "phase_margin", "slew", "supply", "offset", "swing")
KINDS = ("extraction", "mismatch", "estimator")
SENSES = {"gain": "min", "gbw": "min", "phase_margin": "min", "slew": "min", "supply": "max",
          "offset": "max", "swing": "min"}
# each kind's quantities; offset is a statistic of its own samples, so only the estimator has one
MEASURED = {"extraction": QUANTITIES[:5] + ("swing",), "mismatch": QUANTITIES[:5],
            "estimator": QUANTITIES}
SWING_ROW = "dc_gain_swing"  # the project's row of the gain at the ends of the output range
# a line's corner may carry the parameters of the run, as in "ac_swing tt vout=0.45:"
RECORD_LINE = re.compile(r"^(\w+) (\w+(?: \w+=[^\s:]+)*)( mismatch)?: (.*)$")
SUMMARY_LINES = ("#", "row ", "Not a sign-off")
STATISTIC = re.compile(r"^([-+\d.eE]+)\.\.([-+\d.eE]+)\(sigma ([-+\d.eE]+)\)$")


@dataclass(frozen=True)
class Margins:
    path: Path
    output_pf: float
    values: dict        # {kind: {quantity: margin}}, in dB, deg or a fraction
    where: dict         # {kind: {quantity: the corner or sample it was found at}}

    def limit(self, quantity, limit, kinds):
        """The level that a figure must reach for a limit to hold with the given margins."""
        base = quantity.removesuffix("_rise").removesuffix("_fall")
        shifts = [self.values[kind].get(base, 0.0) for kind in kinds]
        if base in ABSOLUTE:
            total = sum(shifts)
            return limit + total if SENSES[base] == "min" else limit - total
        scale = math.prod(1 + shift for shift in shifts)
        return limit * scale if SENSES[base] == "min" else limit / scale


# RECORDS
def read_schematic(path):
    """Figures of a 'signoff sim' record: {bench: {corner: {figure: value}}}, and the sigma of
    each mismatch figure: {bench: {corner: {figure: sigma}}}."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path}: no such simulation record")
    figures, sigmas = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        # signoff's own summary of each row, and its closing line, repeat the figures
        if not line.strip() or line.startswith(SUMMARY_LINES):
            continue
        match = RECORD_LINE.match(line)
        if not match:
            raise MarginError(f"{path}:{number}: not a line of a simulation record: {line!r}")
        bench, corner, mismatch, body = match.groups()
        store = (sigmas if mismatch else figures).setdefault(bench, {}).setdefault(corner, {})
        for item in body.split(", "):
            name, _, text = item.partition("=")
            try:
                if mismatch:
                    found = STATISTIC.match(text)
                    if not found:
                        raise ValueError(text)
                    store[name] = float(found.group(3))
                else:
                    store[name] = float(text)
            except ValueError:
                raise MarginError(f"{path}:{number}: figure {name!r} has no number: "
                                  f"{text!r}") from None
    return figures, sigmas


def read_values(path):
    """The values table of a 'signoff run': {row: {where: value}}, extracted netlists only."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path}: no such values table")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(
                reader.fieldnames):
            raise MarginError(f"{path}: not a values table (row, where, value, netlist)")
        for number, entry in enumerate(reader, start=2):
            if entry["netlist"] != "layout":
                continue
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise MarginError(f"{path}:{number}: value {entry['value']!r} is not a "
                                  f"number") from None
            rows.setdefault(entry["row"], {})[entry["where"]] = value
    return rows


def _get(table, keys, where):
    for key in keys:
        if not isinstance(table, dict) or key not in table:
            raise MarginError(f"{where}: no {' '.join(keys)}")
        table = table[key]
    if not math.isfinite(table):
        raise MarginError(f"{where}: {' '.join(keys)} is not finite")
    return table


def loss(quantity, reference, other):
    """How much worse `other` is than `reference` for a quantity, in its own unit."""
    if quantity in ABSOLUTE:
        return reference - other if SENSES[quantity] == "min" else other - reference
    if SENSES[quantity] == "min":
        return (reference - other) / other
    return (other - reference) / reference


def worst_loss(items):
    """The largest (loss, where) of a list; a gain is no margin, so the least is zero."""
    if not items:
        raise MarginError("no figures to compare")
    found = max(items, key=lambda item: item[0])
    return (max(found[0], 0.0), found[1])


# MEASURE
SCHEMATIC = {"gain": [("ac", "gain_db")], "gbw": [("ac", "gbw_mhz")],
             "phase_margin": [("ac", "pm_deg")],
             "slew": [("tran", "slew_rise_vus"), ("tran", "slew_fall_vus")],
             "supply": [("op", "idd_ua")]}
ESTIMATE = {"gain": "gain_db", "gbw": "gbw_mhz", "phase_margin": "phase_margin_deg",
            "slew": "slew_vus", "supply": "supply_ua", "offset": "offset_mv"}


def _figure_of(quantity, row_name):
    """The schematic figure of a row: a slew row names its edge."""
    choices = SCHEMATIC[quantity]
    if len(choices) == 1:
        return choices[0]
    for bench, figure in choices:
        edge = figure.split("_")[1]
        if edge in row_name.split("_"):
            return bench, figure
    raise MarginError(f"row {row_name} names neither edge of the {quantity}")


def measure(spec, schematic, sigmas, values, estimates):
    """Margins of every kind, from the schematic's figures, the extracted values of the same
    sizes and the plan's estimates of those sizes at the five process corners."""
    names = {}
    for row in spec.rows:
        base = row.quantity.removesuffix("_rise").removesuffix("_fall")
        names.setdefault((base, row.mismatch), []).append(row.name)
    result = {kind: {} for kind in KINDS}
    where = {kind: {} for kind in KINDS}

    for quantity in QUANTITIES[:5]:
        items = []
        for row_name in names.get((quantity, False), []):
            for corner in PROCESS_CORNERS:
                extracted = _get(values, (row_name, corner), "extracted values")
                bench, figure = _figure_of(quantity, row_name)
                reference = _get(schematic, (bench, corner, figure), "schematic record")
                items.append((loss(quantity, reference, extracted), f"{row_name} {corner}"))
        result["extraction"][quantity], where["extraction"][quantity] = worst_loss(items)

    items = []
    for key, extracted in values.get(SWING_ROW, {}).items():
        reference = _get(schematic, ("ac_swing", key, "gain_swing_db"), "schematic record")
        items.append((loss("swing", reference, extracted), f"{SWING_ROW} {key}"))
    if len(items) != 2 * len(PROCESS_CORNERS):
        raise MarginError(f"extracted values: row {SWING_ROW} holds {len(items)} values, not "
                          f"one at each end of the output range at each process corner")
    result["extraction"]["swing"], where["extraction"]["swing"] = worst_loss(items)

    for quantity in MEASURED["mismatch"]:
        items = []
        for row_name in names.get((quantity, True), []):
            nominal_row = row_name.removesuffix("_mismatch")
            nominal = _get(values, (nominal_row, "tt"), "extracted values")
            samples = {key: value for key, value in values.get(row_name, {}).items()
                       if key.startswith("tt sample ")}
            if not samples:
                raise MarginError(f"extracted values: row {row_name} has no sample at tt")
            items += [(loss(quantity, nominal, value), f"{row_name} {key}")
                      for key, value in samples.items()]
        result["mismatch"][quantity], where["mismatch"][quantity] = worst_loss(items)

    for quantity in MEASURED["estimator"]:
        items = []
        for corner in PROCESS_CORNERS:
            if quantity == "swing":
                for end, level in (("low", spec.output_low_v), ("high", spec.output_high_v)):
                    estimate = _get(estimates, (corner, f"gain_{end}_db"), "estimates")
                    key = f"{corner} vout={level:g}"
                    simulated = _get(schematic, ("ac_swing", key, "gain_swing_db"),
                                     "schematic record")
                    items.append((loss(quantity, estimate, simulated), key))
                continue
            estimate = _get(estimates, (corner, ESTIMATE[quantity]), "estimates")
            if quantity == "offset":
                simulated = _get(sigmas, ("op", corner, "vos_mv"), "schematic record mismatch")
                items.append((loss(quantity, estimate, simulated), corner))
                continue
            for bench, figure in SCHEMATIC[quantity]:
                simulated = _get(schematic, (bench, corner, figure), "schematic record")
                items.append((loss(quantity, estimate, simulated), f"{corner} {figure}"))
        result["estimator"][quantity], where["estimator"][quantity] = worst_loss(items)
    return result, where


def output_capacitance(spec, schematic, estimate_tt):
    """Output capacitance beside the load, in pF, from the input gm that the plan estimates at
    tt and the GBW that the schematic shows there."""
    gbw = _get(schematic, ("ac", "tt", "gbw_mhz"), "schematic record") * 1e6
    gm = _get(estimate_tt, ("gm_in_ms",), "estimate at tt") * 1e-3
    value = gm / (2 * math.pi * gbw) * 1e12 - spec.load_pf
    if not value > 0:
        raise MarginError(f"the output capacitance beside the load comes out {value:.3g} pF; "
                          f"the estimate and the record do not describe one design")
    return value


# FILE
def render(result, where, output_pf, sources, command):
    lines = [f"# Generated by '{command}' from {', '.join(sources)}; do not edit",
             "# Gain in dB and phase margin in deg; the other margins are fractions of the figure",
             f"output_pf = {output_pf:.4f}   # beside the load, seen by the GBW at tt on the schematic",
             ""]
    titles = {"extraction": "schematic to extracted layout, worst of the five process corners",
              "mismatch": "nominal tt to the worst of the samples at tt, extracted",
              "estimator": "plan estimate to schematic simulation, worst of the five corners"}
    for kind in KINDS:
        lines.append(f"# {titles[kind]}")
        lines.append(f"[{kind}]")
        for quantity in MEASURED[kind]:
            lines.append(f"{quantity} = {result[kind][quantity]:.6g}   "
                         f"# {where[kind][quantity]}")
        lines.append("")
    return "\n".join(lines)


def load(path):
    path = Path(path)
    data = tomlfile.read(path, MarginError, "margins file")
    try:
        output_pf = float(data["output_pf"])
    except (KeyError, TypeError, ValueError):
        raise MarginError(f"{path}: output_pf is missing or not a number") from None
    values = {}
    for kind in KINDS:
        table = data.get(kind)
        if not isinstance(table, dict):
            raise MarginError(f"{path}: [{kind}] is missing")
        values[kind] = {}
        for quantity in MEASURED[kind]:
            value = table.get(quantity)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value < 0:
                raise MarginError(f"{path}: {kind}.{quantity} must be a number of at least 0, "
                                  f"found {value!r}")
            values[kind][quantity] = float(value)
    return Margins(path, output_pf, values, {})
