import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .. import plan, tomlfile
from ..benches import CORNERS
from . import GaError

# Every feasible cost is held below PENALTY, so a constraint miss always ranks behind it
PENALTY = 1000.0
FEASIBLE_CEILING = 999.0
FAILED = 1.0e6
SWING_TOLERANCE_V = 0.02  # the swing bench must hold the output this close to its level

# FIGURES OF ONE CORNER
CORNER_FIGURES = ("gain_db", "gain_low_db", "gain_high_db", "gbw_mhz", "pm_deg",
                  "slew_rise_vus", "slew_fall_vus", "idd_ua", "out_low_v", "out_high_v",
                  "booster_gain_1", "booster_gain_2", "settle_rise_ns", "settle_fall_ns")

GA_FIELDS = {"bits", "population", "generations", "stall_generations", "seed", "weights",
             "parasitics"}
TARGETS = ("gain_db", "gbw_mhz", "slew_vus")
WEIGHTS = ("gain", "swing", "gbw", "slew")
CONSTRAINTS = ("gain_db", "swing_gain_db", "phase_margin_deg", "supply_ua", "gbw_mhz",
               "slew_vus", "source_ratio", "booster_gain", "settle_ns")
# floors and ceilings at the typical corner alone, from the rows over mismatch samples
TYPICAL_CONSTRAINTS = ("gain_db", "phase_margin_deg", "supply_ua", "gbw_mhz", "slew_vus")
TYPICAL_CORNER = "tt"
SETTLE_TOLERANCE = 1e-3  # the settle bench's band, a fraction of the step
SETTLE_SPARE = 1.25      # the settling time's ceiling over its estimate


@dataclass(frozen=True)
class Settings:
    bits: int
    population: int
    generations: int
    stall_generations: int
    seed: int
    corners: tuple
    targets: dict
    weights: dict
    constraints: dict
    output_low_v: float
    output_high_v: float
    parasitics: str = ""  # the wiring capacitance fit that each candidate is annotated with
    typical: dict = field(default_factory=dict)  # constraints at the typical corner alone

    def record(self):
        values = asdict(self)
        values["corners"] = list(self.corners)
        return values


@dataclass
class Judgement:
    cost: float
    status: str  # feasible, infeasible or failed
    reason: str = ""
    error: float | None = None
    worst: dict = field(default_factory=dict)

    @property
    def failed(self):
        return self.status == "failed"

    @property
    def feasible(self):
        return self.status == "feasible"

    def record(self):
        return asdict(self)


def failed(reason):
    return Judgement(FAILED, "failed", reason)


# DESIGN FILE, SPECIFICATION AND MARGINS
QUANTITY_CONSTRAINT = {"gain": "gain_db", "gbw": "gbw_mhz", "phase_margin": "phase_margin_deg",
                       "slew_rise": "slew_vus", "slew_fall": "slew_vus", "supply": "supply_ua"}


def settle_ceiling(spec, gbw_mhz, slew_vus):
    """Settling time of a follower at the floors of GBW and slew rate, with spare: it slews the
    whole step, and its single pole, slowed by 1/0.87 for a second pole at 60 deg of phase
    margin, settles to the band."""
    step = spec.output_high_v - spec.output_low_v
    slewing = step / slew_vus * 1e3
    linear = math.log(1 / SETTLE_TOLERANCE) / (2 * math.pi * gbw_mhz * 1e6) / 0.87 * 1e9
    return SETTLE_SPARE * (slewing + linear)


def constraints_of(spec, margins, boosted):
    """Floors and ceilings of the genetic algorithm: every binding row of the specification
    with the margins for extraction, and for mismatch on the rows over samples."""
    constraints = dict.fromkeys(CONSTRAINTS)
    typical = dict.fromkeys(TYPICAL_CONSTRAINTS)
    for row in spec.rows:
        name = QUANTITY_CONSTRAINT.get(row.quantity)
        if name is None:
            continue
        kinds = ("extraction", "mismatch") if row.mismatch else ("extraction",)
        level = margins.limit(row.quantity, row.limit, kinds)
        table = typical if row.mismatch and row.corners == (TYPICAL_CORNER,) else constraints
        tighter = max if row.sense == "min" else min
        table[name] = level if table[name] is None else tighter(table[name], level)
    for name in ("gain_db", "phase_margin_deg", "supply_ua", "gbw_mhz", "slew_vus"):
        if constraints[name] is None:
            raise GaError(f"{spec.limits_path}: no binding row over the corners gives "
                          f"{name}")
    # the gain holds at each end of the output range as at the common mode
    gains = [row.limit for row in spec.rows if row.quantity == "gain" and not row.mismatch]
    constraints["swing_gain_db"] = margins.limit("swing", max(gains), ("extraction",))
    constraints["source_ratio"] = plan.SOURCE_RATIO_MIN
    if boosted:
        constraints["booster_gain"] = plan.BOOSTER_GAIN_MIN
        # a slow booster's doublet shows in the follower's settling tail
        constraints["settle_ns"] = settle_ceiling(spec, constraints["gbw_mhz"],
                                                  constraints["slew_vus"])
    return constraints, {name: value for name, value in typical.items() if value is not None}


def targets_of(spec, margins, constraints):
    """Targets of the error sum: the floors, and the stretch goal of the gain where there is
    one, with its margin for extraction."""
    gain = constraints["gain_db"]
    goal = spec.goals.get("gain")
    if goal is not None:
        gain = max(gain, margins.limit("gain", goal, ("extraction",)))
    return {"gain_db": gain, "gbw_mhz": constraints["gbw_mhz"],
            "slew_vus": constraints["slew_vus"]}


def load_settings(path, cell, spec, margins, boosted):
    path = Path(path)
    data = tomlfile.read(path, GaError, "design file", cell=cell)

    ga = _table(path, data, "ga")
    unknown = sorted(set(ga) - GA_FIELDS)
    if unknown:
        raise GaError(f"{path}: ga.{unknown[0]} is not a setting of the genetic algorithm")

    bits = _whole(path, ga, "ga.bits", 2, 16)
    population = _whole(path, ga, "ga.population", 2, 10000)
    generations = _whole(path, ga, "ga.generations", 1, 10000)
    stall = _whole(path, ga, "ga.stall_generations", 1, 10000)
    seed = _whole(path, ga, "ga.seed", 0, 2 ** 63 - 1)

    weights = _numbers(path, ga, "weights", WEIGHTS)
    for name, value in weights.items():
        if not value >= 0:
            raise GaError(f"{path}: ga.weights.{name} must not be negative, found {value}")
    if not sum(weights.values()) > 0:
        raise GaError(f"{path}: ga.weights are all zero")
    parasitics = ga.get("parasitics", "")
    if not isinstance(parasitics, str):
        raise GaError(f"{path}: ga.parasitics must be the path of a fit file, found "
                      f"{parasitics!r}")
    return settings_of(spec, margins, boosted, bits, population, generations, stall, seed,
                       weights, parasitics)


def settings_of(spec, margins, boosted, bits, population, generations, stall, seed, weights,
                parasitics=""):
    """Settings for a specification: its binding corners judge, and its rows with the margins
    are the constraints."""
    corners = check_corners(spec.limits_path, list(spec.corners), "binding corners")
    constraints, typical = constraints_of(spec, margins, boosted)
    if typical and TYPICAL_CORNER not in corners:
        raise GaError(f"{spec.limits_path}: rows over mismatch samples are judged at "
                      f"{TYPICAL_CORNER}, which is not a binding corner")
    targets = targets_of(spec, margins, constraints)
    return Settings(bits, population, generations, stall, seed, corners, targets, weights,
                    constraints, spec.output_low_v, spec.output_high_v, parasitics, typical)


def check_corners(path, corners, name):
    if not isinstance(corners, list) or not corners:
        raise GaError(f"{path}: {name} must be a list of corner names, found {corners!r}")
    for corner in corners:
        if corner not in CORNERS:
            raise GaError(f"{path}: {name} holds {corner!r}, not one of {', '.join(CORNERS)}")
    if len(set(corners)) != len(corners):
        raise GaError(f"{path}: {name} names a corner twice")
    return tuple(corners)


def _table(path, data, name):
    table = data.get(name)
    if not isinstance(table, dict):
        raise GaError(f"{path}: no [{name}] table")
    return table


def _whole(path, table, name, low, high):
    value = table.get(name.rsplit(".", 1)[-1])
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise GaError(f"{path}: {name} must be a whole number from {low} to {high}, "
                      f"found {value!r}")
    return value


def _number(path, table, name):
    value = table.get(name.rsplit(".", 1)[-1])
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GaError(f"{path}: {name} must be a finite number, found {value!r}")
    return float(value)


def _numbers(path, ga, name, fields):
    table = ga.get(name)
    if not isinstance(table, dict):
        raise GaError(f"{path}: no [ga.{name}] table")
    unknown = sorted(set(table) - set(fields))
    if unknown:
        raise GaError(f"{path}: ga.{name}.{unknown[0]} is not one of {', '.join(fields)}")
    return {entry: _number(path, table, f"ga.{name}.{entry}") for entry in fields}


# COST
def _least(figures, names):
    return min((min(figures[corner][name] for name in names), corner) for corner in figures)


def _most(figures, names):
    return max((max(figures[corner][name] for name in names), corner) for corner in figures)


def judge(settings, figures, source_ratio=None):
    """Cost of one candidate from its figures {corner: {figure: value}} at the judging corners
    and its source current over ID5 as the finger counts give it."""
    if isinstance(source_ratio, bool) or not isinstance(source_ratio, (int, float)) \
            or not math.isfinite(source_ratio):
        return failed(f"source ratio {source_ratio!r} is not a number")
    boosted = settings.constraints.get("booster_gain") is not None
    needed = [name for name in CORNER_FIGURES
              if boosted or name not in ("booster_gain_1", "booster_gain_2")]
    for corner in settings.corners:
        if corner not in figures:
            return failed(f"{corner}: no figures")
        for name in needed:
            value = figures[corner].get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                return failed(f"{corner}: figure {name} is missing")
            if not math.isfinite(value):
                return failed(f"{corner}: figure {name} = {value} is not finite")
        for name, level in (("out_low_v", settings.output_low_v),
                            ("out_high_v", settings.output_high_v)):
            held = figures[corner][name]
            if not abs(held - level) <= SWING_TOLERANCE_V:
                return failed(f"{corner}: the swing bench held the output at {held:.4f} V "
                              f"instead of {level} V")
    figures = {corner: figures[corner] for corner in settings.corners}

    # WORST OVER CORNERS
    gain, gain_corner = _least(figures, ("gain_db",))
    swing, swing_corner = _least(figures, ("gain_low_db", "gain_high_db"))
    gbw, gbw_corner = _least(figures, ("gbw_mhz",))
    slew, slew_corner = _least(figures, ("slew_rise_vus", "slew_fall_vus"))
    margin, margin_corner = _least(figures, ("pm_deg",))
    supply, supply_corner = _most(figures, ("idd_ua",))
    boost, boost_corner = (_least(figures, ("booster_gain_1", "booster_gain_2")) if boosted
                           else (math.nan, ""))
    settle, settle_corner = _most(figures, ("settle_rise_ns", "settle_fall_ns"))
    worst = {"source_ratio": source_ratio,
             "booster_gain": boost, "booster_corner": boost_corner,
             "gain_db": gain, "gain_corner": gain_corner,
             "swing_gain_db": swing, "swing_corner": swing_corner,
             "gbw_mhz": gbw, "gbw_corner": gbw_corner,
             "slew_vus": slew, "slew_corner": slew_corner,
             "pm_deg": margin, "pm_corner": margin_corner,
             "idd_ua": supply, "idd_corner": supply_corner,
             "settle_ns": settle, "settle_corner": settle_corner}

    # WEIGHTED ERROR, EQUATIONS 16 AND 17
    # The gain at the ends of the output range is a fourth term against the same target,
    # so that a candidate which spends the headroom there is seen
    targets, weights = settings.targets, settings.weights
    error = (weights["gain"] * abs(targets["gain_db"] - gain) / targets["gain_db"]
             + weights["swing"] * abs(targets["gain_db"] - swing) / targets["gain_db"]
             + weights["gbw"] * abs(targets["gbw_mhz"] - gbw) / targets["gbw_mhz"]
             + weights["slew"] * abs(targets["slew_vus"] - slew) / targets["slew_vus"])
    if not math.isfinite(error):
        return failed(f"the error sum is {error}")

    # CONSTRAINTS
    # (constraint, value, "min" or "max", what a miss says, the limit's unit in the reason)
    bounds = (
        ("gain_db", gain, "min", f"gain {gain:.2f} dB at {gain_corner}", ""),
        ("swing_gain_db", swing, "min",
         f"gain at the ends of the output range {swing:.2f} dB at {swing_corner}", ""),
        ("booster_gain", boost, "min", f"booster gain {boost:.1f} at {boost_corner}", ""),
        ("phase_margin_deg", margin, "min",
         f"phase margin {margin:.2f} deg at {margin_corner}", ""),
        ("supply_ua", supply, "max", f"supply current {supply:.1f} uA at {supply_corner}", ""),
        # the least GBW and slew rate a candidate may trade down to for gain
        ("gbw_mhz", gbw, "min", f"GBW {gbw:.1f} MHz at {gbw_corner}", ""),
        ("slew_vus", slew, "min", f"slew rate {slew:.1f} V/us at {slew_corner}", ""),
        # every source at 1.2 ID5 or more by its finger count (O1); the drain voltages add
        # 5 % to 10 % in the circuit, which this leaves as margin
        ("source_ratio", source_ratio, "min",
         f"source current {source_ratio:.3f} ID5 by finger count", " ID5"),
        # a slow booster's doublet shows in the follower's settling tail, not in the phase
        # margin
        ("settle_ns", settle, "max", f"settling time {settle:.2f} ns at {settle_corner}", ""),
    )
    # the rows over mismatch samples, at the typical corner alone with their spread
    typical = figures.get(TYPICAL_CORNER, {})
    typical_values = {
        "gain_db": (typical.get("gain_db"), "min", "gain"),
        "phase_margin_deg": (typical.get("pm_deg"), "min", "phase margin"),
        "supply_ua": (typical.get("idd_ua"), "max", "supply current"),
        "gbw_mhz": (typical.get("gbw_mhz"), "min", "GBW"),
        "slew_vus": (min(typical["slew_rise_vus"], typical["slew_fall_vus"])
                     if typical else None, "min", "slew rate")}
    for name in settings.typical:
        value, sense, words = typical_values[name]
        if value is None:
            return failed(f"{TYPICAL_CORNER}: no figures for the rows over mismatch samples")
        bounds += ((f"typical.{name}", value, sense,
                    f"{words} {value:.2f} at {TYPICAL_CORNER}", ""),)
    misses = []
    reasons = []
    for name, value, sense, text, unit in bounds:
        if name.startswith("typical."):
            limit = settings.typical[name.removeprefix("typical.")]
            text += " (with the spread of mismatch)"
        else:
            limit = settings.constraints[name]
        if limit is None:
            continue
        # written so that a NaN misses
        if sense == "min" and not value >= limit:
            misses.append((limit - value) / limit)
            reasons.append(f"{text} is below {limit:g}{unit}")
        elif sense == "max" and not value <= limit:
            misses.append((value - limit) / limit)
            reasons.append(f"{text} is above {limit:g}{unit}")
    if misses:
        return Judgement(PENALTY + sum(misses), "infeasible", "; ".join(reasons), error, worst)
    return Judgement(min(error, FEASIBLE_CEILING), "feasible", "", error, worst)
