import math

from .errors import SiktaError
from .ga import encoding

# the genetic algorithm of a sizing from the specification alone, a modest budget
BITS = 6
POPULATION = 16
GENERATIONS = 6
STALL_GENERATIONS = 3
SEED = 2
WEIGHTS = {"gain": 3.0, "swing": 0.5, "gbw": 0.5, "slew": 0.5}

# worst figure of a candidate for each quantity of a row over the corners
WORST = {"gain": ("gain_db",), "gbw": ("gbw_mhz",), "phase_margin": ("pm_deg",),
         "slew_rise": ("slew_vus",), "slew_fall": ("slew_vus",), "supply": ("idd_ua",)}


class SizingError(SiktaError):
    pass


def meets_limits(spec, worst):
    """Whether a candidate's worst figures over the judging corners meet every limit of the
    specification's rows over the corners, without margins. The gain holds at the ends of
    the output range too."""
    if not worst:
        return False
    for row in spec.rows:
        if row.mismatch or row.quantity not in WORST:
            continue
        names = WORST[row.quantity] + (("swing_gain_db",) if row.quantity == "gain" else ())
        for name in names:
            value = worst.get(name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                return False
            if row.sense == "min" and not value >= row.limit:
                return False
            if row.sense == "max" and not value <= row.limit:
                return False
    return True


def first_met(record, spec):
    """Candidates simulated, counted once a chromosome, until every limit was first met at the
    judging corners, and until the first that held every constraint with its margins; None
    where none did. Also the count of all."""
    seen = set()
    met = feasible = None
    for generation in record["generations"]:
        if "judged" not in generation:
            raise SizingError(f"generation {generation['generation']} of the run record has "
                              f"no list of judged candidates")
        for entry in generation["judged"]:
            chromosome = entry["chromosome"].replace(" ", "")
            if chromosome in seen:
                continue
            seen.add(chromosome)
            if met is None and meets_limits(spec, entry.get("worst")):
                met = len(seen)
            if feasible is None and entry.get("status") == "feasible":
                feasible = len(seen)
    return met, feasible, len(seen)


def decoded(record, planned, topology):
    best = record.get("best") or {}
    chromosome = encoding.from_text(best["chromosome"])
    return encoding.decode(chromosome, planned, topology, record["settings"]["bits"])


# CORNER TABLE
def corner_rows(spec, figures, boosted):
    """(row, limit, worst, corner, met) of every row over the corners, from the figures of each
    corner of the schematic, without margins."""
    rows = []
    for row in spec.rows:
        if row.mismatch:
            continue
        names = {"gain": ("gain_db",), "gbw": ("gbw_mhz",), "phase_margin": ("pm_deg",),
                 "slew_rise": ("slew_rise_vus",), "slew_fall": ("slew_fall_vus",),
                 "supply": ("idd_ua",)}[row.quantity]
        values = [(figures[corner][name], corner) for corner in row.corners for name in names]
        pick = min if row.sense == "min" else max
        value, corner = pick(values)
        met = value >= row.limit if row.sense == "min" else value <= row.limit
        rows.append((row.name, row.sense, row.limit, value, corner, met))
    gain = spec.limit("gain")
    values = [(figures[corner][name], f"{corner} {label}") for corner in spec.corners
              for name, label in (("gain_low_db", f"{spec.output_low_v:g} V"),
                                  ("gain_high_db", f"{spec.output_high_v:g} V"))]
    value, corner = min(values)
    rows.append(("dc_gain_swing", "min", gain, value, corner, value >= gain))
    if boosted:
        values = [(figures[corner][name], corner) for corner in spec.corners
                  for name in ("booster_gain_1", "booster_gain_2")]
        value, corner = min(values)
        rows.append(("booster_gain", "min", 20.0, value, corner, value >= 20.0))
    return rows
