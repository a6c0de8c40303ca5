import dataclasses
import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import SiktaError
from .ga import cost, encoding, evaluate
from .sizes import FINGER_WIDTH_MAX_UM, FINGER_WIDTH_MIN_UM, Size

CELL = "fc_ota"
METHODS = ("two_layer", "classical", "de")
SEEDS = (1, 2, 3)
BUDGET = 96
POPULATION = 16
# a search that repeats itself may go on past budget / population generations, up to this many
# times as many
GENERATION_CAP = 4
RECORD_VERSION = 1
FOLDER = Path("runs") / "study" / "searches"
PLOT = "best_cost.png"
SUMMARY = "summary.txt"


class SearchError(SiktaError):
    pass


# VARIABLES OF THE SEARCHES WITHOUT THE PLAN
def largest_factor(bits):
    """Equation 13's largest factor at this vector length (1.484375 at 6 bits)."""
    return encoding.factor([0] + [1] * (bits - 1))


def ranges(plan, topology, bits):
    """{group: (least, most)} of the variables of the searches without the plan, which are the
    genetic algorithm's own gene groups. A width group (input, pcascode, ncascode, mirror,
    booster_pair, booster_load) moves its finger width from 0.3 um to 10 um, the decoder's
    clamp. A counted group (tail, source) moves its finger count from 1 to the planned count
    times the decoder's largest factor, rounded. Lengths, the finger counts of the width
    groups, the boosters' tails, sinks and cascodes and the bias devices stay at the plan's
    values, as in the two-layer method."""
    counted = encoding.counted_groups(topology)
    found = {}
    for group in encoding.gene_groups(topology):
        planned = plan[topology.group_devices(group)[0].name]
        if group in counted:
            most = max(1, math.floor(planned.fingers * largest_factor(bits) + 0.5))
            found[group] = (1, most)
        else:
            found[group] = (FINGER_WIDTH_MIN_UM, FINGER_WIDTH_MAX_UM)
    return found


def rounded(point, plan, topology, bits):
    """A point of the variables, each finger width on the 10 nm grid and each finger count
    whole, both kept within their range."""
    bounds = ranges(plan, topology, bits)
    counted = encoding.counted_groups(topology)
    values = [float(value) for value in np.asarray(point, dtype=float).ravel()]
    if len(values) != len(bounds):
        raise SearchError(f"a point of {topology.NAME} holds {len(bounds)} values, "
                          f"found {len(values)}")
    found = []
    for value, (group, (least, most)) in zip(values, bounds.items()):
        if not math.isfinite(value):
            raise SearchError(f"{group}: {value} is not a finite value")
        if group in counted:
            found.append(min(max(math.floor(value + 0.5), least), most))
        else:
            found.append(min(max(encoding.snap(value), least), most))
    return tuple(found)


def point_key(values):
    """Text of a rounded point, the record's name of the candidate."""
    return ",".join(f"{value:g}" for value in values)


def point_sizes(point, plan, topology, bits):
    """Sizes of every device at a point: a width group takes the point's finger width on its
    planned finger count, a counted group the point's finger count on its planned finger width.
    Every other device keeps its planned size."""
    values = dict(zip(encoding.gene_groups(topology), rounded(point, plan, topology, bits)))
    counted = encoding.counted_groups(topology)
    table = {}
    for entry in topology.DEVICES:
        planned = plan[entry.name]
        if entry.group not in values:
            table[entry.name] = planned
            continue
        if entry.group in counted:
            width, fingers = planned.finger_width, values[entry.group]
        else:
            width, fingers = values[entry.group], planned.fingers
        table[entry.name] = Size(encoding.snap(width * fingers), planned.l, width, fingers)
    return table


def linear(vector):
    """A vector of bits as a fraction from 0 (all zeros) to 1 (all ones), the first bit the
    most significant."""
    bits = [int(bit) for bit in vector]
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"a vector of 0 and 1 is needed, found {vector!r}")
    return int("".join(map(str, bits)), 2) / (2 ** len(bits) - 1)


def classical_point(chromosome, plan, topology, bits):
    """The point of a classical chromosome: each group's vector spread linearly over the
    group's whole range."""
    vectors = encoding.split(chromosome, topology, bits)
    return [least + linear(vectors[group]) * (most - least)
            for group, (least, most) in ranges(plan, topology, bits).items()]


def classical_sizes(chromosome, plan, topology, bits):
    return point_sizes(classical_point(chromosome, plan, topology, bits), plan, topology, bits)


class ClassicalEvaluator(evaluate.Evaluator):
    def sizes(self, chromosome):
        return classical_sizes(chromosome, self.plan, self.topology, self.settings.bits)


class PointEvaluator(evaluate.Evaluator):
    def sizes(self, point):
        return point_sizes(point, self.plan, self.topology, self.settings.bits)


# DIFFERENTIAL EVOLUTION
def differential_evolution(evaluate_points, bounds, settings, budget, path, record,
                           stream=None):
    """scipy's differential evolution over the bounds [(least, most)], its population that of
    the settings, one generation judged at once. evaluate_points(points) returns one
    cost.Judgement a point and rounds each point itself; key(point) names a rounded point.

    It stops after the generation in which the budget of unique points was reached, or at
    GENERATION_CAP times budget / population generations."""
    from scipy import optimize

    stream = stream or sys.stderr
    count = len(bounds)
    if settings.population % count:
        raise SearchError(f"a population of {settings.population} is no whole multiple of "
                          f"the {count} variables")
    popsize = settings.population // count
    generations = GENERATION_CAP * math.ceil(budget / settings.population)
    judged = {}
    start = time.monotonic()
    record["de"] = {"strategy": "best1bin", "popsize": popsize, "maxiter": generations - 1,
                    "mutation": [0.5, 1.0], "recombination": 0.7, "init": "latinhypercube",
                    "tol": 0, "atol": 0, "polish": False, "updating": "deferred",
                    "vectorized": True, "rng": settings.seed}

    def energies(points):
        points = np.atleast_2d(np.asarray(points, dtype=float).T)
        keys = [evaluate_points.key(point) for point in points]
        fresh = {}
        for key, point in zip(keys, points):
            if key not in judged and key not in fresh:
                fresh[key] = point
        if fresh:
            for key, judgement in zip(fresh, evaluate_points(list(fresh.values()))):
                judged[key] = {"chromosome": key, **judgement.record()}
        entries = [judged[key] for key in keys]
        index = len(record["generations"])
        if all(entry["status"] == "failed" for entry in entries):
            raise SearchError(f"every candidate of generation {index} failed, so the run "
                              f"stops; the first: {entries[0]['reason']}")
        costs = [entry["cost"] for entry in entries]
        best = min(judged.values(), key=lambda entry: entry["cost"])
        record["generations"].append({"generation": index, "best_cost": best["cost"],
                                      "best": best["chromosome"],
                                      "best_status": best["status"],
                                      "evaluated": len(fresh), "judged": entries})
        write(path, record)
        stream.write(f"generation {index}: {len(judged)}/{budget} unique points, best "
                     f"{best['cost']:.4g} ({best['status']}), "
                     f"{time.monotonic() - start:.1f} s\n")
        stream.flush()
        return np.array(costs, dtype=float)

    def enough(intermediate_result):
        return len(judged) >= budget

    result = optimize.differential_evolution(
        energies, bounds, strategy="best1bin", maxiter=generations - 1, popsize=popsize,
        tol=0, atol=0, mutation=(0.5, 1.0), recombination=0.7, rng=settings.seed,
        callback=enough, polish=False, init="latinhypercube", updating="deferred",
        vectorized=True)
    record["finished"] = True
    record["stop"] = (f"{budget} unique points" if len(judged) >= budget
                      else f"{len(record['generations'])} generations ({result.message})")
    record["best"] = min(judged.values(), key=lambda entry: entry["cost"])
    write(path, record)
    stream.write(f"stopped after {record['stop']}; best {record['best']['chromosome']} cost "
                 f"{record['best']['cost']:.4g} ({record['best']['status']})\n")
    return record


class Points:
    """Rounds each point and hands the rounded points to an evaluator."""

    def __init__(self, evaluator):
        self.evaluator = evaluator

    def key(self, point):
        evaluator = self.evaluator
        return point_key(rounded(point, evaluator.plan, evaluator.topology,
                                 evaluator.settings.bits))

    def __call__(self, points):
        evaluator = self.evaluator
        return evaluator([rounded(point, evaluator.plan, evaluator.topology,
                                  evaluator.settings.bits) for point in points])


# RECORD
def record_path(folder, method, seed):
    return Path(folder) / f"{method}_seed{seed}.json"


def write(path, record):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(path.suffix + ".part")
    temporary.write_text(json.dumps(record, indent=1) + "\n")
    temporary.replace(path)


def read(path):
    """A finished search record, or SearchError naming what is missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"{path}: no such search record")
    try:
        record = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise SearchError(f"{path}: not a readable search record ({error})") from None
    if not isinstance(record, dict):
        raise SearchError(f"{path}: a search record is a JSON object")
    for name in ("version", "search", "generations", "finished"):
        if name not in record:
            raise SearchError(f"{path}: field {name!r} of the search record is missing")
    if record["version"] != RECORD_VERSION:
        raise SearchError(f"{path}: search record version {record['version']!r}, this tool "
                          f"writes {RECORD_VERSION}")
    search = record["search"]
    if not isinstance(search, dict) or search.get("method") not in METHODS:
        raise SearchError(f"{path}: search.method is not one of {', '.join(METHODS)}")
    for name in ("seed", "budget"):
        value = search.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise SearchError(f"{path}: search.{name} is not a whole number, found {value!r}")
    if search["budget"] < 1:
        raise SearchError(f"{path}: search.budget must be at least 1")
    if not isinstance(record["generations"], list) or not record["generations"]:
        raise SearchError(f"{path}: the record holds no generation")
    for index, generation in enumerate(record["generations"]):
        judged = generation.get("judged") if isinstance(generation, dict) else None
        if not isinstance(judged, list) or not judged:
            raise SearchError(f"{path}: generations[{index}] holds no list of judged "
                              f"candidates")
        for entry in judged:
            if not _judged_entry(entry):
                raise SearchError(f"{path}: generations[{index}] holds a candidate without a "
                                  f"name, a cost, a status and its worst figures: "
                                  f"{str(entry)[:80]}")
    if record["finished"] is not True:
        raise SearchError(f"{path}: the search has not finished; go on with 'siktafold "
                          f"searches {CELL} --method {search['method']} --seed "
                          f"{search['seed']} --resume', or remove the record to run it again")
    return record


def _judged_entry(entry):
    if not isinstance(entry, dict):
        return False
    name, value = entry.get("chromosome"), entry.get("cost")
    return (isinstance(name, str) and bool(name.replace(" ", ""))
            and isinstance(value, (int, float)) and not isinstance(value, bool)
            and not math.isnan(value)
            and entry.get("status") in ("feasible", "infeasible", "failed")
            and isinstance(entry.get("worst"), dict))


@dataclass
class Outcome:
    method: str
    seed: int
    budget: int
    met: int | None          # unique candidates until every limit was first met
    feasible: int | None     # until one first held every constraint with its margins
    candidates: int          # unique candidates counted, at most the budget
    best_cost: float
    best: str                # the candidate of least cost
    best_status: str
    best_so_far: list        # least cost after each unique candidate


def counted(record):
    """The first budget unique candidates of a record in the order they were judged; a
    candidate judged again later is counted once, where it first came."""
    from . import sizing

    budget = record["search"]["budget"]
    seen = set()
    found = []
    for entry in sizing.judged(record):
        name = entry["chromosome"].replace(" ", "")
        if name in seen:
            continue
        seen.add(name)
        found.append(entry)
        if len(found) == budget:
            break
    return found


def outcome(record, spec):
    """The counts, best cost and best-so-far curve of one search record over its budget.

    The count is the number of unique candidates (chromosomes, or points after rounding)
    judged until one first met every limit of the specification's rows over the corners at
    the judging corners, without margins (sizing.meets_limits on its worst figures), or None
    where none did among the first budget of them."""
    from . import sizing

    entries = counted(record)
    met, feasible, total = sizing.first_met({"generations": [{"generation": 0,
                                                              "judged": entries}]}, spec)
    costs = [entry["cost"] for entry in entries]
    best = min(entries, key=lambda entry: entry["cost"])
    return Outcome(record["search"]["method"], record["search"]["seed"],
                   record["search"]["budget"], met, feasible, total, best["cost"],
                   best["chromosome"], best["status"],
                   [float(value) for value in np.minimum.accumulate(costs)])


# SUMMARY
def _order(count):
    return math.inf if count is None else count


def median(counts):
    """Median of the counts, a count of None (never met) ranking above every number; None
    where the median falls on a never-met run."""
    ranked = sorted(counts, key=_order)
    if not ranked:
        raise SearchError("no counts to take the median of")
    middle = len(ranked) // 2
    if len(ranked) % 2:
        return ranked[middle]
    low, high = ranked[middle - 1], ranked[middle]
    return None if low is None or high is None else (low + high) / 2


def spread(counts):
    """(least, most) of the counts, None (never met) being the most."""
    ranked = sorted(counts, key=_order)
    return ranked[0], ranked[-1]


def ratio(value, reference):
    if value is None or reference is None:
        return None
    return value / reference


def outcomes(folder, spec, methods=METHODS, seeds=SEEDS):
    """{method: [Outcome of each seed]} from the records of a folder, every one of which must
    be there, finished and readable, at one budget."""
    found = {method: [outcome(read(record_path(folder, method, seed)), spec)
                      for seed in seeds] for method in methods}
    budgets = {entry.budget for entries in found.values() for entry in entries}
    if len(budgets) != 1:
        raise SearchError(f"{folder}: the records were run at budgets "
                          f"{', '.join(map(str, sorted(budgets)))}, so their counts can't be "
                          f"set side by side")
    return found


def summarise(found, reference="two_layer"):
    """{method: {"counts", "median", "spread", "ratio", "best_costs", "never_met"}} of the
    outcomes, the ratio being each median over the reference method's."""
    base = median([entry.met for entry in found[reference]])
    table = {}
    for method, entries in found.items():
        counts = [entry.met for entry in entries]
        middle = median(counts)
        table[method] = {"seeds": [entry.seed for entry in entries],
                         "counts": counts,
                         "median": middle,
                         "spread": spread(counts),
                         "ratio": ratio(middle, base),
                         "best_costs": [entry.best_cost for entry in entries],
                         "best_status": [entry.best_status for entry in entries],
                         "feasible": [entry.feasible for entry in entries],
                         "candidates": [entry.candidates for entry in entries],
                         "budget": entries[0].budget,
                         "never_met": [entry.seed for entry in entries if entry.met is None]}
    return table


def summary(root, folder=None):
    """The summary of the nine records under runs/study/searches of a checkout."""
    from . import specification

    root = Path(root)
    spec = specification.for_cell(root, CELL)
    return summarise(outcomes(Path(folder) if folder else root / FOLDER, spec))


def _count_text(count, budget):
    return f"none in {budget}" if count is None else f"{count:g}"


def summary_text(table, reference="two_layer"):
    budget = next(iter(table.values()))["budget"]
    lines = [f"Unique candidates until every limit of the rows over the corners was first met "
             f"at the judging corners, budget {budget} a run", "",
             f"{'method':<11}{'seed':>5}{'met':>12}{'margins':>12}{'best cost':>12}  status"]
    for method, entry in table.items():
        for seed, met, feasible, value, status in zip(
                entry["seeds"], entry["counts"], entry["feasible"], entry["best_costs"],
                entry["best_status"]):
            lines.append(f"{method:<11}{seed:>5}{_count_text(met, budget):>12}"
                         f"{_count_text(feasible, budget):>12}{value:>12.6g}  {status}")
    lines += ["", f"{'method':<11}{'median':>12}  {'spread':<26}{'ratio':>8}"]
    for method, entry in table.items():
        least, most = (_count_text(count, budget) for count in entry["spread"])
        if entry["ratio"] is not None:
            share = f"{entry['ratio']:.2f}"
        elif method != reference and entry["median"] is None \
                and table[reference]["median"] is not None:
            share = f">{budget / table[reference]['median']:.2f}"
        else:
            share = "-"
        lines.append(f"{method:<11}{_count_text(entry['median'], budget):>12}  "
                     f"{least + ' to ' + most:<26}{share:>8}")
    lines += ["", f"met: every limit met without margins; margins: every constraint of the "
                  f"genetic algorithm held; ratio: median over the {reference} median"]
    return "\n".join(lines) + "\n"


# PLOT
STYLES = {"two_layer": "tab:blue", "classical": "tab:orange", "de": "tab:green"}
LINES = ("-", "--", ":")


def plot(records, path, spec=None):
    """Least cost so far against unique candidates judged, one line a record, the candidate
    that first met every limit marked. records are Outcomes, or search records read by read()
    and counted against spec (the committed specification of fc_ota by default). The cost
    axis is logarithmic, because a constraint miss costs 1000 and more and a failed candidate
    10^6."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not records:
        raise SearchError("no search records to plot")
    if any(isinstance(found, dict) for found in records) and spec is None:
        from . import specification
        from .project import root as project_root
        spec = specification.for_cell(project_root(), CELL)
    records = [outcome(found, spec) if isinstance(found, dict) else found
               for found in records]
    figure, axes = plt.subplots(figsize=(7, 4), dpi=100)
    for found in records:
        line = LINES[(found.seed - 1) % len(LINES)]
        steps = range(1, len(found.best_so_far) + 1)
        axes.step(steps, found.best_so_far, where="post", linestyle=line,
                  color=STYLES.get(found.method, "black"),
                  label=f"{found.method}, seed {found.seed}")
        if found.met is not None:
            axes.plot(found.met, found.best_so_far[found.met - 1], marker="o",
                      color=STYLES.get(found.method, "black"))
    axes.axhline(cost.PENALTY, color="grey", linewidth=0.8)
    axes.set_yscale("log")
    axes.set_xlabel("unique candidates judged")
    axes.set_ylabel("least cost so far")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    axes.set_title("fc_ota: cost above 1000 misses a constraint; a dot marks every limit "
                   "first met", fontsize=9)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return path


# RUNS
def _identity(root, method, seed, budget, settings, source, design, decks, conditions,
              topology):
    from .ga import commands, plan_file

    models, ngspice = evaluate.identity()
    identity = {"cell": CELL, "name": f"{method}_seed{seed}",
                "search": {"method": method, "seed": seed, "budget": budget},
                "plan_file": commands._shown(source, root),
                "design_file": commands._shown(design, root),
                "groups": list(encoding.gene_groups(topology)),
                "counted_groups": list(encoding.counted_groups(topology)),
                "hashes": {"plan": plan_file.sizes_digest(source, topology),
                           "design": plan_file.digest(design),
                           "benches": commands.benches_digest(decks),
                           "conditions": evaluate.sha(json.dumps(conditions, sort_keys=True)),
                           "models": models,
                           "ngspice": ngspice},
                "settings": settings.record()}
    if settings.parasitics:
        fit = Path(root) / settings.parasitics
        if not fit.is_file():
            raise SearchError(f"{commands._shown(design, root)}: ga.parasitics names "
                              f"{settings.parasitics}, which does not exist; run make "
                              f"parasitic-fit")
        identity["hashes"]["parasitics"] = plan_file.digest(fit)
    return identity, models, ngspice


def run(root, method, seed, budget=BUDGET, jobs=None, resume=False, folder=None, stream=None):
    """One search of fc_ota, written to FOLDER/METHOD_seedN.json.

    Every method judges a candidate as 'siktafold optimise fc_ota' does: the settings of the
    design file with the specification's constraints and the committed margins, the same
    benches at the judging corners, the specification's bench conditions, the wiring fit that
    the design file names, the same cost, and the plan build/fc_ota/plan.toml, with 16
    individuals a generation and the seed given. Each runs whole generations until it has
    judged the budget of unique candidates, at most GENERATION_CAP times budget / 16
    generations, and only the first budget of them are counted.

    two_layer is the project's genetic algorithm around the plan (equation 13), its first
    generation holding the planned chromosome. classical is the same pymoo algorithm,
    operators and cost on the same gene groups and bits, each group's vector read as a binary
    number spread linearly over the group's whole range (ranges), with a first generation
    that is all random. de is scipy's differential evolution over the same variables and
    bounds, continuous, each point rounded to the 10 nm grid and to whole fingers before it is
    judged, a population of 16 (popsize 2 for 8 variables), best1bin, no polish, deferred
    updating, one generation judged at once."""
    from . import specification
    from .ga import commands, loop, plan_file
    from .project import topology as topology_of

    stream = stream or sys.stderr
    if method not in METHODS:
        raise SearchError(f"--method {method!r}: one of {', '.join(METHODS)}")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise SearchError(f"--seed {seed!r}: a whole number")
    if not isinstance(budget, int) or budget < 1:
        raise SearchError(f"--budget {budget!r}: at least 1 candidate")
    root = Path(root)
    topology = topology_of(CELL)
    folder = Path(folder) if folder else root / FOLDER
    path = record_path(folder, method, seed)
    shown = commands._shown(path, root)
    if path.exists() and not resume:
        raise SearchError(f"{shown}: a search of this method and seed exists; pass --resume to "
                          f"go on from it, or remove it to run it again")
    if resume and method == "de":
        raise SearchError(f"{shown}: differential evolution can't be resumed; remove the "
                          f"record to run it again")

    # SETTINGS OF OPTIMISE
    design = root / "designs" / CELL / "design.toml"
    base = commands.settings_for(root, CELL, design)
    generations = GENERATION_CAP * math.ceil(budget / POPULATION)
    settings = dataclasses.replace(base, population=POPULATION, generations=generations,
                                   stall_generations=generations, seed=seed)
    source = plan_file.path(root, CELL)
    plan = plan_file.load(source, topology)
    decks = evaluate.bench_texts(root)
    conditions = specification.for_cell(root, CELL).params()
    identity, models, ngspice = _identity(root, method, seed, budget, settings, source, design,
                                          decks, conditions, topology)
    if resume:
        earlier = loop.read(path)
        if earlier.get("search") != identity["search"]:
            raise SearchError(f"{shown}: the record's search is {earlier.get('search')!r}, "
                              f"the resumed run asks for {identity['search']!r}")

    # EVALUATOR
    work = root / "build" / "searches" / CELL
    kind = {"two_layer": evaluate.Evaluator, "classical": ClassicalEvaluator,
            "de": PointEvaluator}[method]
    evaluator = kind(topology, plan, settings, work / f"{method}_seed{seed}", conditions,
                     workers=jobs, decks=decks,
                     source=f"{commands._shown(source, root)} and a {method} candidate",
                     cache=evaluate.Cache(work / "cache", models, ngspice), root=root)
    start = time.monotonic()

    if method == "de":
        bounds = list(ranges(plan, topology, settings.bits).values())
        record = {"version": RECORD_VERSION, **identity,
                  "bounds": {group: list(pair) for group, pair
                             in ranges(plan, topology, settings.bits).items()},
                  "generations": [], "finished": False, "stop": None, "best": None}
        differential_evolution(Points(evaluator), bounds, settings, budget, path, record,
                               stream)
    else:
        if method == "classical":
            identity["bounds"] = {group: list(pair) for group, pair
                                  in ranges(plan, topology, settings.bits).items()}

        def enough(record):
            unique = len(counted(record))
            stream.write(f"{unique}/{budget} unique candidates\n")
            return f"{budget} unique candidates" if unique >= budget else None

        loop.optimise(evaluator, settings, path, identity,
                      encoding.chromosome_length(topology, settings.bits), resume=resume,
                      stream=stream, elsewhere="remove it to run it again",
                      planned=method == "two_layer", enough=enough)

    record = json.loads(path.read_text())
    record["seconds"] = round(time.monotonic() - start, 1) + (record.get("seconds") or 0)
    record["ngspice_runs"] = evaluator.simulated + (record.get("ngspice_runs") or 0)
    record["cache_hits"] = evaluator.cache.hits + (record.get("cache_hits") or 0)
    write(path, record)
    return read(path)


# COMMAND
def command(args):
    from . import specification
    from .ga import commands
    from .project import root as project_root

    root = project_root()
    if args.cell != CELL:
        raise SearchError(f"the searches of the study are of {CELL}, not {args.cell!r}")
    folder = Path(args.out) if args.out else root / FOLDER
    if args.summary:
        spec = specification.for_cell(root, CELL)
        found = outcomes(folder, spec)
        table = summarise(found)
        text = summary_text(table)
        target = Path(args.plot) if args.plot else folder / PLOT
        plot([entry for entries in found.values() for entry in entries], target)
        (folder / SUMMARY).write_text(text)
        print(text, end="")
        print(f"wrote {commands._shown(folder / SUMMARY, root)} and "
              f"{commands._shown(target, root)}")
        return 0
    if args.method is None or args.seed is None:
        raise SearchError("name a search with --method and --seed, or pass --summary")
    record = run(root, args.method, args.seed, args.budget, args.jobs, args.resume, folder)
    found = outcome(record, specification.for_cell(root, CELL))
    met = (f"every limit first met by candidate {found.met} of {found.candidates}"
           if found.met is not None
           else f"no candidate of {found.candidates} met every limit")
    print(f"{commands._shown(record_path(folder, args.method, args.seed), root)}: {met}, "
          f"best cost "
          f"{found.best_cost:.4g} ({found.best_status}), {record['seconds']:.0f} s, "
          f"{record['ngspice_runs']} ngspice runs")
    return 0


def add_command(subparsers):
    step = subparsers.add_parser("searches",
                                 help="candidates until every limit is met, for the two-layer "
                                      "method, a classical GA and differential evolution, "
                                      "recorded in runs/study/searches")
    step.add_argument("cell")
    step.add_argument("--method", choices=METHODS)
    step.add_argument("--seed", type=int)
    step.add_argument("--budget", type=int, default=BUDGET,
                      help=f"unique candidates a search judges (default {BUDGET})")
    step.add_argument("--jobs", type=int, help="ngspice runs at once (default: the core count)")
    step.add_argument("--resume", action="store_true",
                      help="go on from the record of an unfinished genetic algorithm")
    step.add_argument("--summary", action="store_true",
                      help="the counts of the nine records, with the plot of best cost")
    step.add_argument("--plot", help=f"the PNG of --summary (default FOLDER/{PLOT})")
    step.add_argument("--out", help="folder of the records (default runs/study/searches)")
    step.set_defaults(run=command)
