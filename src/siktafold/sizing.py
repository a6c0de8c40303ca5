import dataclasses
import json
import math

from . import plan
from .errors import SiktaError
from .ga import commands, cost, encoding

# the genetic algorithm of a sizing from the specification alone, a modest budget
BITS = 6
POPULATION = 16
GENERATIONS = 6
STALL_GENERATIONS = 3
SEED = 2
WEIGHTS = {"gain": 3.0, "swing": 0.5, "gbw": 0.5, "slew": 0.5}
CHECKED_POINTS = 8        # the search's best points simulated at tt before the optimiser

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
    for entry in judged(record):
        chromosome = entry["chromosome"].replace(" ", "")
        if chromosome in seen:
            continue
        seen.add(chromosome)
        if met is None and meets_limits(spec, entry.get("worst")):
            met = len(seen)
        if feasible is None and entry.get("status") == "feasible":
            feasible = len(seen)
    return met, feasible, len(seen)


def judged(record):
    """Every candidate of a run record in the order it was judged."""
    for generation in record["generations"]:
        if "judged" not in generation:
            raise SizingError(f"generation {generation['generation']} of the run record has "
                              f"no list of judged candidates")
        yield from generation["judged"]


def deliverable(record, spec):
    """The candidate that the sizing hands over, and why: the run's best where it held every
    constraint, or else the one of least cost among those that met every limit at the
    judging corners, or else the run's best. The first of equal costs is taken."""
    best = record.get("best")
    if not best or "chromosome" not in best:
        raise SizingError("the run record has no best candidate")
    if best.get("status") == "feasible":
        return best, "the run's best, which held every constraint"
    chosen = None
    for entry in judged(record):
        if meets_limits(spec, entry.get("worst")) and (
                chosen is None or entry["cost"] < chosen["cost"]):
            chosen = entry
    if chosen is not None:
        return chosen, ("no candidate held every constraint; the one of least cost that met "
                        "every limit at the judging corners")
    return best, "no candidate met every limit; the run's best"


def decoded(entry, planned, topology, bits):
    chromosome = encoding.from_text(entry["chromosome"])
    return encoding.decode(chromosome, planned, topology, bits)


# RUN FOLDER
# files that size writes into a run folder beside its search records
WRITTEN = ("check.json", "point.toml", "ga.json", "sizes.toml", "corners.txt")
ELSEWHERE = "--out for another folder"


def check_records(folder, spec, shown):
    """Refuse a run folder that holds records of another specification, or files of a sizing
    without a record that names its specification, before anything is written to it."""
    from . import search

    sources = {"specification": spec.path, "limits": spec.limits_path}
    records = [path for path in sorted(folder.glob("search_*.json")) + [folder / "ga.json"]
               if path.is_file()]
    for path in records:
        try:
            hashes = json.loads(path.read_text()).get("hashes")
        except (ValueError, UnicodeDecodeError, AttributeError) as error:
            raise SizingError(f"{shown(path)}: not a readable record ({error}), so the "
                              f"specification of the folder is unknown; nothing was written. "
                              f"Remove the folder's records, or pass {ELSEWHERE}") from None
        if not isinstance(hashes, dict):
            raise SizingError(f"{shown(path)}: the record holds no hashes, so the "
                              f"specification of the folder is unknown; nothing was written. "
                              f"Remove the folder's records, or pass {ELSEWHERE}")
        for name, source in sources.items():
            if hashes.get(name) != search.digest(source):
                raise SizingError(f"{shown(path)}: a record of another specification (its "
                                  f"hashes.{name} is not that of {shown(source)}); nothing "
                                  f"was written. Give the specification another name, "
                                  f"or pass {ELSEWHERE}")
    if not records and any((folder / name).is_file() for name in WRITTEN):
        raise SizingError(f"{shown(folder)}: holds files of a sizing but no record that names "
                          f"their specification; nothing was written. Remove them, "
                          f"or pass {ELSEWHERE}")


def check_run_folder(folder, spec, resume, shown):
    """check_records, and a run record that --resume must go on from, or that a new run
    would overwrite."""
    check_records(folder, spec, shown)
    record = folder / "ga.json"
    if record.is_file() and not resume:
        raise SizingError(f"{shown(record)}: a sizing of this specification has run here; "
                          f"nothing was written. Pass --resume to go on from its record "
                          f"(with --reuse-search to keep its search), or pass {ELSEWHERE}")
    if resume and not record.is_file():
        raise SizingError(f"{shown(record)}: no run record to resume")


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
        rows.append(("booster_gain", "min", plan.BOOSTER_GAIN_MIN, value, corner,
                     value >= plan.BOOSTER_GAIN_MIN))
    return rows


def ga_settings(spec, margins, boosted, population=None, generations=None):
    population = population or POPULATION
    generations = generations or GENERATIONS
    if not population >= 2 or not generations >= 1:
        raise SizingError(f"a run needs at least 2 individuals and 1 generation, asked "
                          f"{population} and {generations}")
    return cost.settings_of(spec, margins, boosted, BITS, population, generations,
                            STALL_GENERATIONS, SEED, WEIGHTS)


benches_digest = commands.benches_digest


def corner_figures(evaluator, chromosome):
    """Figures of one candidate at each judging corner, from the evaluator's benches."""
    text = evaluator.netlist_text(chromosome)
    [result] = evaluator.figures_of_netlists([text])
    if isinstance(result, str):
        raise SizingError(f"the best candidate can't be simulated: {result}")
    return result


def report(spec, topology, figures, met, feasible, total, best, why, record, boosted):
    """The corner table of the candidate handed over, on the schematic, with the genetic
    algorithm's counts."""
    low, high = (f"{level:g} V" for level in (spec.output_low_v, spec.output_high_v))
    lines = [f"# Sizing of {spec.name} from {spec.path.name} by 'siktafold size'; topology "
             f"{topology.NAME}",
             f"# Genetic algorithm: {total} candidates simulated in "
             f"{len(record['generations'])} generations, stopped after {record['stop']}",
             f"# Every limit first met at the judging corners by candidate "
             f"{met if met is not None else 'none'}, every constraint with its margins by "
             f"candidate {feasible if feasible is not None else 'none'}",
             f"# Handed over: {best['chromosome']} ({best['status']}"
             + (f": {best['reason']}" if best.get('reason') else "") + ")",
             f"# Chosen as {why}",
             "",
             f"{'corner':<8}{'gain dB':>9}{low:>8}{high:>8}{'GBW MHz':>9}"
             f"{'PM deg':>8}{'SR+ V/us':>9}{'SR- V/us':>9}{'IDD uA':>8}{'settle ns':>10}"]
    for corner, values in figures.items():
        lines.append(f"{corner:<8}{values['gain_db']:>9.2f}{values['gain_low_db']:>8.2f}"
                     f"{values['gain_high_db']:>8.2f}{values['gbw_mhz']:>9.1f}"
                     f"{values['pm_deg']:>8.1f}{values['slew_rise_vus']:>9.1f}"
                     f"{values['slew_fall_vus']:>9.1f}{values['idd_ua']:>8.1f}"
                     f"{max(values['settle_rise_ns'], values['settle_fall_ns']):>10.2f}")
    lines += ["", f"{'row':<24}{'limit':>12}{'worst':>10}  {'where':<14}state"]
    for name, sense, limit, value, where, ok in corner_rows(spec, figures, boosted):
        word = "at least" if sense == "min" else "at most"
        lines.append(f"{name:<24}{word:>8}{limit:>4g}{value:>10.2f}  {where:<14}"
                     f"{'met' if ok else 'MISSED'}")
    return "\n".join(lines) + "\n"


# THE SEARCH'S POINTS AT TT
def check_points(problem, tables, points, settings, spec, folder, decks, models, ngspice,
                 workers=None):
    """Each point planned and simulated at tt on the optimiser's benches, judged by its
    constraints at tt: [{"status", "cost", "reason", "worst"}] in the order of the points."""
    from . import search
    from .ga import evaluate

    typical = dataclasses.replace(settings, corners=(cost.TYPICAL_CORNER,))
    cache = evaluate.Cache(folder / "cache", models, ngspice)
    found = []
    for index, point in enumerate(points):
        try:
            _, planned, _, _ = search.size_point(problem, tables, point)
        except SiktaError as error:
            found.append({"status": "failed", "cost": cost.FAILED, "reason": str(error),
                          "worst": {}})
            continue
        evaluator = evaluate.Evaluator(problem.topology, planned, typical,
                                       folder / f"point{index}", spec.params(),
                                       workers=workers, decks=decks, source="a search point",
                                       cache=cache)
        length = encoding.chromosome_length(problem.topology, settings.bits)
        [judgement] = evaluator([[False] * length])
        found.append({"status": judgement.status, "cost": judgement.cost,
                      "reason": judgement.reason, "worst": judgement.worst})
    return found


def pick_checked(checks):
    """The first point that holds every constraint at tt, or else the one of least cost."""
    for index, check in enumerate(checks):
        if check["status"] == "feasible":
            return index
    return min(range(len(checks)), key=lambda index: checks[index]["cost"])
