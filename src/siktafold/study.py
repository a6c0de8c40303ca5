import math
from pathlib import Path

from . import netlist, plan, sizing
from .margins import read_values
from .errors import SiktaError
from .ga import encoding
from .sizes import FINGER_WIDTH_MAX_UM, Size

# Factors of the over-sized design, 1.0 to 2.0 in steps of 0.1
GRID = tuple(round(1 + step / 10, 1) for step in range(11))
DESIGNS = ("equation", "genetic", "oversized")
TITLES = {"equation": "equation-only", "genetic": "two-layer", "oversized": "over-sized"}
CORNERS = ("tt", "ss", "ff", "sf", "fs")

# Rows of the specification table that the study tabulates, in its order
ROWS = ("dc_gain", "dc_gain_swing", "gbw", "phase_margin", "slew_rise", "slew_fall",
        "supply_current", "dc_gain_mismatch", "gbw_mismatch", "phase_margin_mismatch",
        "slew_rise_mismatch", "slew_fall_mismatch", "supply_current_mismatch", "offset_sigma")


class StudyError(SiktaError):
    pass


# OVER-SIZED DESIGN
def oversize(planned, topology, factor):
    """Every device of the plan but the bias generator widened by one factor.

    The bias generator keeps its planned sizes, so every mirror ratio, and with it every
    branch current, grows with the factor while each device keeps its current density. A
    mirror output keeps its reference's finger width and takes the factor in whole fingers;
    any other device takes it on its finger width, and on its finger count where the width
    would pass the 10 um bound."""
    if not factor >= 1:
        raise StudyError(f"an over-sizing factor is 1 or more, found {factor}")
    outputs = set(topology.REFERENCES)
    table = {}
    for entry in topology.DEVICES:
        size = planned[entry.name]
        if entry.group == "bias":
            table[entry.name] = size
            continue
        if entry.name in outputs:
            width = size.finger_width
            fingers = max(1, math.floor(size.fingers * factor + 0.5))
        else:
            total = size.w * factor
            fingers = max(size.fingers, math.ceil(total / FINGER_WIDTH_MAX_UM - 1e-9))
            width = encoding.snap(total / fingers)
        table[entry.name] = Size(encoding.snap(width * fingers), size.l, width, fingers)
    return table


def least_factor(results):
    """The least factor whose design met every limit, from (factor, met) pairs in any order;
    None where none did."""
    met = [factor for factor, ok in results if ok]
    return min(met) if met else None


def judge_factors(evaluator, planned, topology, spec, grid=GRID):
    """(factor, met, worst) of the over-sized plan at each factor of the grid, judged on the
    schematic at the evaluator's corners against the specification's limits."""
    tables = [oversize(planned, topology, factor) for factor in grid]
    texts = [netlist.write_subckt(topology, table, f"the plan over-sized by {factor:g}")
             for factor, table in zip(grid, tables)]
    ratios = [_source_ratio(topology, table) for table in tables]
    results = []
    for factor, judgement in zip(grid, evaluator.evaluate_netlists(texts, ratios)):
        if judgement.status == "failed":
            raise StudyError(f"the plan over-sized by {factor:g} can't be simulated: "
                             f"{judgement.reason}")
        results.append((factor, sizing.meets_limits(spec, judgement.worst), judgement.worst))
    return results


def _source_ratio(topology, table):
    from .ga import evaluate
    return evaluate.source_ratio(topology, table)


def factor_table(results):
    """The grid's worst figures over the corners, a line a factor."""
    lines = [f"{'factor':>6}{'gain dB':>9}{'swing dB':>9}{'GBW MHz':>9}{'PM deg':>8}"
             f"{'SR V/us':>9}{'IDD uA':>8}  met"]
    for factor, met, worst in results:
        lines.append(f"{factor:>6.1f}{worst['gain_db']:>9.2f}{worst['swing_gain_db']:>9.2f}"
                     f"{worst['gbw_mhz']:>9.1f}{worst['pm_deg']:>8.2f}{worst['slew_vus']:>9.1f}"
                     f"{worst['idd_ua']:>8.1f}  {'yes' if met else 'no'}")
    return "\n".join(lines)


# AREA AND FIGURE OF MERIT
def gate_area(table):
    """Sum of W times L over every device, in um2."""
    return sum(size.w * size.l for size in table.values())


def figure_of_merit(gbw_mhz, load_pf, supply_ua):
    """GBW times the load over the supply current, in MHz pF/mA."""
    if not supply_ua > 0:
        raise StudyError(f"a supply current of {supply_ua} uA gives no figure of merit")
    return gbw_mhz * load_pf / (supply_ua / 1000)


# SIGN-OFF VALUES
def worst_of(values, sense):
    """(where, value) worst for the sense; a value that is not finite is always worst."""
    return plan.worst(values, sense)


def row_margins(values, limits):
    """(row, limit, sense, worst, where, margin) of each studied row; the margin is the
    room to the limit, negative where the limit is missed."""
    result = []
    for name in ROWS:
        if name not in values:
            raise StudyError(f"the values table has no row {name}")
        sense, limit = limits[name]
        where, value = worst_of(values[name], sense)
        margin = value - limit if sense == "min" else limit - value
        result.append((name, limit, sense, value, where, margin))
    return result


def supply_by_corner(values):
    found = values.get("supply_current", {})
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise StudyError(f"the values table has no supply current at {', '.join(missing)}")
    return {corner: found[corner] for corner in CORNERS}


def limits_of(spec):
    """{row name: (sense, limit)} of the studied rows, from the specification. The gain with
    the output at the ends of its range holds the gain's limit."""
    found = {row.name: (row.sense, row.limit) for row in spec.rows}
    found["dc_gain_swing"] = ("min", spec.limit("gain"))
    for name in ROWS:
        if name not in found:
            raise StudyError(f"{spec.limits_path}: no row {name} to study")
    return found
