import hashlib
import json
import math
import multiprocessing
import os
import random
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import design, plan
from .errors import SiktaError

# GRIDS
# gm/ID of every group, read at tt; the lengths and finger widths are the characterised ones
GM_ID = (6, 8, 10, 12, 14, 16, 18, 20, 22, 24)
SOURCE_RATIO = (1.2, 1.3, 1.4, 1.5, 1.6)
PCASCODE_DIODE_RATIO = (6, 8, 10, 12, 14, 16)
NCASCODE_DIODE_RATIO = (4, 6, 8, 10, 12)
DIODE_L = (0.5, 1, 2)
VREF_V = (0.2, 0.23, 0.27, 0.3, 0.35)
REPLICA_L = (1, 2, 3, 4)
UNITY_RATIO = (1.5, 2, 3)
BRANCH_RATIO = (0.5, 1, 2)
# The estimator's margins were measured on fc_ota, whose groups run from 0.35 um to 2 um in
# length and from 2 um to 8 um in finger width. The longer characterised lengths and the
# fingers under 1 um, which the tables hold for the bias diodes, are left out, because the
# estimator ignores the input pair's gate and the booster's own poles, which grow there.
LENGTH_MAX_UM = 2
FINGER_WIDTH_MIN_UM = 1
HEADROOM_MV = 50          # over vdss for every stack device at both ends of the output range
GM_PASSES = 3             # sizings of the input gm to the least GBW over the corners
SWEEPS = 8                # sweeps of one descent at most
KICK = 4                  # choices moved at random for each new start
RESTARTS_WITHOUT_GAIN = 4
SEED = 7
FAILED = math.inf
NO_LIMIT = 1.0e6
MISSED = 1.0e6            # every point that misses a limit ranks behind every one that meets all

# the search starts every group from here
START = {"l": 1, "finger_width": 4, "gm_id": {
    "input": 16, "tail": 10, "source": 12, "pcascode": 14, "ncascode": 14, "mirror": 8,
    "booster_pair": 16, "booster_load": 8, "booster_cascode": 14}}
START_BIAS = {"pcascode_diode_ratio": 12, "ncascode_diode_ratio": 8, "diode_l": 1,
              "vref_v": 0.27, "replica_l": 2}
START_BOOSTER = {"unity_ratio": 1.5, "branch_ratio": 1}
START_SOURCE_RATIO = 1.3


class SearchError(SiktaError):
    pass


@dataclass(frozen=True)
class Problem:
    """What one search judges: a topology against a specification, with the margins."""
    topology: object
    spec: object
    margins: object

    @property
    def boosted(self):
        return bool(self.topology.BOOSTER_FIELDS)


def group_kinds(topology):
    kinds = {topology.NMOS: "nmos", topology.PMOS: "pmos"}
    found = {}
    for entry in topology.DEVICES:
        found.setdefault(entry.group, kinds[entry.model])
    return found


def characterised(tables, kind=None):
    """Lengths that every table holds, or the finger widths of one device's tables, within
    the range where the estimator's error was measured."""
    found = [table for table in tables.tables if kind is None or table.device == kind]
    if not found:
        raise SearchError(f"{tables.folder}: no tables{' of ' + kind if kind else ''}")
    if kind is None:
        common = set.intersection(*(set(float(value) for value in table.axes["lengths"])
                                    for table in found))
        return tuple(sorted(value for value in common if value <= LENGTH_MAX_UM))
    return tuple(sorted({table.finger_width for table in found
                         if table.finger_width >= FINGER_WIDTH_MIN_UM}))


def variables(topology, tables):
    """The searched choices in order, each as (name, values)."""
    lengths = characterised(tables)
    found = []
    for group in design.planned_groups(topology):
        kind = group_kinds(topology)[group]
        found += [(f"group.{group}.l", lengths),
                  (f"group.{group}.finger_width", characterised(tables, kind)),
                  (f"group.{group}.gm_id", GM_ID)]
    found.append(("current.source_ratio", SOURCE_RATIO))
    grids = {"pcascode_diode_ratio": PCASCODE_DIODE_RATIO,
             "ncascode_diode_ratio": NCASCODE_DIODE_RATIO, "diode_l": DIODE_L,
             "vref_v": VREF_V, "replica_l": REPLICA_L}
    found += [(f"bias.{name}", grids[name]) for name in topology.BIAS_FIELDS]
    grids = {"unity_ratio": UNITY_RATIO, "branch_ratio": BRANCH_RATIO}
    found += [(f"booster.{name}", grids[name]) for name in topology.BOOSTER_FIELDS
              if name in grids]
    return found


def start(topology, tables):
    point = {}
    for name, values in variables(topology, tables):
        section, *rest = name.split(".")
        if section == "group":
            group, field = rest
            wanted = START["gm_id"][group] if field == "gm_id" else START[field]
        elif section == "bias":
            wanted = START_BIAS[rest[0]]
        elif section == "booster":
            wanted = START_BOOSTER[rest[0]]
        else:
            wanted = START_SOURCE_RATIO
        # the nearest value of the grid
        point[name] = min(values, key=lambda value: (abs(value - wanted), value))
    return point


# LEVELS
def level(problem, row, quantity=None):
    """The estimate that meets a row with the margins for extraction, the estimator and, on a
    row over samples, mismatch. The offset is a statistic of mismatch already."""
    quantity = quantity or row.quantity
    if quantity == "offset":
        kinds = ("estimator",)
    elif row.mismatch:
        kinds = ("extraction", "mismatch", "estimator")
    else:
        kinds = ("extraction", "estimator")
    return problem.margins.limit(quantity, row.limit, kinds)


def targets(problem):
    """The plan targets of a search point: the strictest level of each quantity."""
    spec = problem.spec

    def strictest(quantity, sense):
        values = [level(problem, row) for row in spec.rows
                  if row.quantity.startswith(quantity)]
        if not values:
            return None
        return max(values) if sense == "min" else min(values)

    supply = strictest("supply", "max")
    # a specification without an offset row asks none, and the plan's check needs a number
    offset = strictest("offset", "max")
    return {"gbw_mhz": strictest("gbw", "min"), "gbw_corner": "tt",
            "gain_db": strictest("gain", "min"),
            "phase_margin_deg": strictest("phase_margin", "min"),
            "slew_vus": strictest("slew", "min") or 0.0,
            "supply_ua": supply, "offset_mv": offset if offset is not None else NO_LIMIT,
            "output_pf": problem.margins.output_pf, "headroom_mv": HEADROOM_MV}


def point_data(problem, point):
    """The design point as the plan reads it."""
    target = targets(problem)
    data = {"cell": problem.topology.NAME, "target": target, "group": {}, "current": {},
            "bias": {}}
    for name, value in point.items():
        section, *rest = name.split(".")
        if section == "group":
            group, field = rest
            entry = data["group"].setdefault(group, {"gm_id_corner": "tt"})
            entry[field] = value
        else:
            data.setdefault(section, {})[rest[0]] = value
    if problem.boosted:
        # the boosters' bias is judged with the rest of the supply current
        data["booster"]["bias_cap_ua"] = target["supply_ua"]
    return data


# JUDGING ONE POINT
@dataclass
class Verdict:
    score: float
    status: str           # feasible, missed or failed
    supply_ua: float = math.nan
    misses: list = None   # (what, value, level, corner, fraction)
    reason: str = ""

    @property
    def binding(self):
        """The miss that is largest for its limit."""
        return max(self.misses, key=lambda miss: miss[4]) if self.misses else None


ESTIMATED = {"gain": "gain_db", "gbw": "gbw_mhz", "phase_margin": "phase_margin_deg",
             "slew_rise": "slew_vus", "slew_fall": "slew_vus", "supply": "supply_ua",
             "offset": "offset_mv"}


def misses_of(problem, estimates):
    """Every limit that the estimates miss at a corner, with the margins."""
    found = []

    def judge(what, value, wanted, sense, corner):
        # written so that a NaN misses
        # a level of zero is judged against 100 of the figure's unit
        scale = abs(wanted) or 100.0
        if sense == "min" and not value >= wanted:
            fraction = (wanted - value) / scale if math.isfinite(value) else math.inf
        elif sense == "max" and not value <= wanted:
            fraction = (value - wanted) / scale if math.isfinite(value) else math.inf
        else:
            return
        found.append((what, value, wanted, corner, fraction))

    for row in problem.spec.rows:
        wanted = level(problem, row)
        for corner in row.corners:
            judge(row.name, estimates[corner].figures[ESTIMATED[row.quantity]], wanted,
                  row.sense, corner)
        if row.quantity == "gain" and not row.mismatch:
            # the gain holds with the output at each end of its range too
            wanted = level(problem, row, "swing")
            for corner in row.corners:
                for end in ("low", "high"):
                    judge(f"{row.name} at the {end} end", estimates[corner].figures[
                        f"gain_{end}_db"], wanted, row.sense, corner)
    for corner in plan.PROCESS_CORNERS:
        estimate = estimates[corner]
        judge("source_ratio", estimate.figures["source_ratio"], plan.SOURCE_RATIO_MIN, "min",
              corner)
        device, margin = plan.worst(estimate.headroom, "min")
        if not margin >= 0:
            # a stack device 0.1 V short of its headroom counts as one whole limit missed
            found.append((f"headroom {device}", margin * 1e3, 0.0, corner,
                          -margin / 0.1 if math.isfinite(margin) else math.inf))
        if problem.boosted:
            judge("booster_gain", estimate.figures["booster_gain"], plan.BOOSTER_GAIN_MIN,
                  "min", corner)
            judge("booster_range_mv", estimate.figures["booster_range_mv"], 0.0, "min", corner)
            judge("booster_unity_ratio", estimate.figures["booster_unity_ratio"], 1.0, "min",
                  corner)
            judge("booster_pole_ratio", estimate.figures["booster_pole_ratio"], 1.0, "max",
                  corner)
    return found


def size_point(problem, tables, point):
    """Sizes of a point, with the input gm raised until the estimated GBW reaches its level at
    every corner, and the estimates of the last sizing."""
    chosen = design.from_data(point_data(problem, point), Path("search point"),
                              problem.topology.NAME, problem.spec)
    gbw_rows = [row for row in problem.spec.rows if row.quantity == "gbw"]
    scale = 1.0
    for _ in range(GM_PASSES):
        sized, steps = plan.size(chosen, tables, problem.topology, scale)
        estimates = {corner: plan.Circuit(tables, sized, chosen, corner).run()
                     for corner in plan.PROCESS_CORNERS}
        short = max(level(problem, row) / estimates[corner].figures["gbw_mhz"]
                    for row in gbw_rows for corner in row.corners)
        if short <= 1:
            break
        # aim a little over, so that the next whole finger lands above the level
        scale *= short * 1.005
    return chosen, sized, steps, estimates


def judge_point(problem, tables, point):
    try:
        _, _, _, estimates = size_point(problem, tables, point)
    except (SiktaError, ValueError, ZeroDivisionError) as error:
        return Verdict(FAILED, "failed", reason=str(error))
    supply = max(estimate.figures["supply_ua"] for estimate in estimates.values())
    misses = misses_of(problem, estimates)
    if misses:
        return Verdict(MISSED + sum(min(miss[4], 1e3) for miss in misses), "missed", supply,
                       misses)
    return Verdict(supply, "feasible", supply, [])


# WORKERS
_WORKER = {}


def _work(item):
    key, point = item
    return key, judge_point(_WORKER["problem"], _WORKER["tables"], point)


def key_of(point):
    return json.dumps(point, sort_keys=True)


class Judge:
    """Judges points, several at once in forked processes, each point once."""

    def __init__(self, problem, tables, workers=None):
        self.problem = problem
        self.tables = tables
        self.workers = max(1, workers or os.cpu_count() or 1)
        self.seen = {}
        self.order = []
        self.pool = None

    def __enter__(self):
        if self.workers > 1:
            _WORKER.update(problem=self.problem, tables=self.tables)
            self.pool = multiprocessing.get_context("fork").Pool(self.workers)
        return self

    def __exit__(self, *exc):
        if self.pool:
            self.pool.terminate()
            self.pool.join()

    def within(self, points, budget):
        """The points up to the budget, counting only those not judged yet."""
        kept, fresh = [], set()
        for point in points:
            key = key_of(point)
            if key not in self.seen and key not in fresh:
                if len(self.seen) + len(fresh) >= budget:
                    break
                fresh.add(key)
            kept.append(point)
        return kept

    def __call__(self, points):
        fresh = []
        for point in points:
            key = key_of(point)
            if key not in self.seen and key not in (item[0] for item in fresh):
                fresh.append((key, point))
        if self.pool:
            results = self.pool.map(_work, fresh, chunksize=1)
        else:
            results = [(key, judge_point(self.problem, self.tables, point))
                       for key, point in fresh]
        for (key, point), (_, verdict) in zip(fresh, results):
            self.seen[key] = verdict
            self.order.append((point, verdict))
        return [self.seen[key_of(point)] for point in points]


# SEARCH
def better(first, second):
    """Whether the first verdict ranks ahead of the second; equal scores keep the second."""
    return first.score < second.score


def best_of(candidates):
    """The (point, verdict) of least score, the first of equals."""
    chosen = None
    for candidate in candidates:
        if chosen is None or better(candidate[1], chosen[1]):
            chosen = candidate
    return chosen


def descend(problem, judge, grid, current, verdict, budget, history, began, log, restart):
    """Coordinate descent over the grids: each choice in turn takes the value of least score
    with the others held, until a sweep changes nothing or the budget of points is spent."""
    for sweep in range(1, SWEEPS + 1):
        changed = False
        for name, values in grid:
            if len(judge.seen) >= budget:
                break
            trials = judge.within([dict(current, **{name: value}) for value in values], budget)
            verdicts = judge(trials)
            point, found = best_of([(current, verdict)] + list(zip(trials, verdicts)))
            if point is not current:
                changed = True
                history.append({"restart": restart, "sweep": sweep, "choice": name,
                                "value": point[name], "score": found.score,
                                "status": found.status})
            current, verdict = point, found
            shown = (f"{verdict.supply_ua:.1f} uA, {verdict.status}"
                     if verdict.status != "failed" else "failed")
            log(f"search {problem.topology.NAME}: start {restart}, sweep {sweep}, {name} = "
                f"{current[name]:g}, {len(judge.seen)}/{budget} points, {shown}, "
                f"{time.monotonic() - began:.0f} s", file=sys.stderr)
        if not changed or len(judge.seen) >= budget:
            break
    return current, verdict


def kicked(point, grid, rng):
    """The point with KICK choices moved to another value of their grids at random."""
    moved = dict(point)
    for name, values in rng.sample(grid, KICK):
        others = [value for value in values if value != point[name]]
        if others:
            moved[name] = rng.choice(others)
    return moved


def search(problem, tables, budget, workers=None, log=print):
    """Coordinate descent from the start, then from random kicks of the best point found,
    until the budget of points is spent or RESTARTS_WITHOUT_GAIN kicks in a row bring no
    better point. The kicks are drawn with a fixed seed, so a search repeats exactly."""
    grid = variables(problem.topology, tables)
    rng = random.Random(SEED)
    history = []
    began = time.monotonic()
    with Judge(problem, tables, workers) as judge:
        current = start(problem.topology, tables)
        verdict = judge([current])[0]
        best = descend(problem, judge, grid, current, verdict, budget, history, began, log, 0)
        finals = [best]
        restart, idle = 0, 0
        while len(judge.seen) < budget and idle < RESTARTS_WITHOUT_GAIN:
            restart += 1
            current = kicked(best[0], grid, rng)
            verdict = judge(judge.within([current], budget))
            if not verdict:
                break
            found = descend(problem, judge, grid, current, verdict[0], budget, history, began,
                            log, restart)
            finals.append(found)
            if better(found[1], best[1]):
                best, idle = found, 0
            else:
                idle += 1
        history.append({"ends": [{"point": point, "score": finite(found.score),
                                  "status": found.status} for point, found in finals]})
        return best[0], best[1], judge.order, history


def choose(verdicts):
    """The topology of least supply current among those that meet every limit, or else the
    nearest miss, which still gives the genetic algorithm a start; the first of equals."""
    feasible = [name for name, verdict in verdicts.items() if verdict.status == "feasible"]
    names = feasible or list(verdicts)
    key = (lambda name: verdicts[name].supply_ua) if feasible else \
        (lambda name: verdicts[name].score)
    chosen = names[0]
    for name in names[1:]:
        if key(name) < key(chosen):
            chosen = name
    return chosen


# RECORD AND POINT FILE
def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def record(problem, point, verdict, order, history, budget):
    binding = verdict.binding
    return {
        "topology": problem.topology.NAME,
        "specification": str(problem.spec.path),
        "hashes": {"specification": digest(problem.spec.path),
                   "limits": digest(problem.spec.limits_path),
                   "margins": digest(problem.margins.path)},
        "budget": budget,
        "points": len(order),
        "status": verdict.status,
        "supply_ua": verdict.supply_ua if math.isfinite(verdict.supply_ua) else None,
        "binding": None if binding is None else {
            "what": binding[0], "value": binding[1], "level": binding[2],
            "corner": binding[3], "fraction": binding[4]},
        "choice": point,
        "history": history,
        "variables": [name for name in point],
        "judged_fields": list(JUDGED_FIELDS),
        "judged": [judged_row(entry, result, point) for entry, result in order],
    }


JUDGED_FIELDS = ("score", "status", "supply_ua", "binding", "values")


def finite(value):
    """A figure for the record to six digits, or None where it is not finite, which JSON
    can't hold."""
    return float(f"{value:.6g}") if math.isfinite(value) else None


def judged_row(point, verdict, order):
    """One judged point, short: its score, status, supply current, binding miss and values."""
    binding = verdict.binding

    return [finite(verdict.score), verdict.status, finite(verdict.supply_ua),
            binding[0] if binding else (verdict.reason[:80] if verdict.reason else ""),
            [point[name] for name in order]]


def write_record(data):
    """The record as JSON, one judged point a line."""
    rows = data.pop("judged")
    text = json.dumps(data, indent=1)
    lines = ",\n".join("  " + json.dumps(row) for row in rows)
    return text[:-2] + ',\n "judged": [\n' + lines + "\n ]\n}\n"


def render_point(problem, point, command):
    data = point_data(problem, point)
    lines = [f"# Written by '{command}'; do not edit. The design point that the search chose",
             f"# for {problem.spec.path.name}: plan targets with the margins, and every group's",
             "# geometry and bias. Lengths and finger widths in um, currents in uA.",
             f'cell = "{problem.topology.NAME}"', "", "[target]"]
    for key, value in data["target"].items():
        lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value:.6g}")
    for group, fields in data["group"].items():
        lines += ["", f"[group.{group}]"]
        for key in ("l", "finger_width", "gm_id"):
            lines.append(f"{key} = {fields[key]:g}")
        lines.append(f'gm_id_corner = "{fields["gm_id_corner"]}"')
    for section in ("booster", "current", "bias"):
        if data.get(section):
            lines += ["", f"[{section}]"]
            lines += [f"{key} = {value:g}" for key, value in data[section].items()]
    return "\n".join(lines) + "\n"


def ranked(record, count):
    """Up to `count` points of a search record, best first, each once: the end of every
    descent, which lie apart, then the points of least score."""
    names = record["variables"]
    ends = [end for entry in record["history"] for end in entry.get("ends", [])
            if end["score"] is not None]
    ends.sort(key=lambda end: end["score"])
    entries = [dict(zip(record["judged_fields"], row)) for row in record["judged"]]
    entries = [entry for entry in entries if entry["score"] is not None]
    entries.sort(key=lambda entry: entry["score"])
    points = []
    for point in [end["point"] for end in ends] + [dict(zip(names, entry["values"]))
                                                   for entry in entries]:
        if point not in points:
            points.append(point)
        if len(points) == count:
            break
    return points


def missing_text(verdict):
    """What a point that meets no design says: the binding limit and by how much."""
    if verdict.status == "failed":
        return f"every point failed; the last reason: {verdict.reason}"
    what, value, wanted, corner, fraction = verdict.binding
    return (f"{what} binds at {corner}: the estimate {value:.4g} against {wanted:.4g} with "
            f"the margins, short by {fraction * 100:.1f} %")
