import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import benches, executor
from .errors import SiktaError

# CROSSINGS that the report runs outside CI
@dataclass(frozen=True)
class Crossing:
    name: str
    corner: benches.Corner
    reference: float = 1.0    # the reference current over the specification's
    why: str = ""


CROSSINGS = (
    Crossing("ss_1v08", benches.Corner("ss_1v08", "ss", 1.08, 27), why="process at low supply"),
    Crossing("ss_1v32", benches.Corner("ss_1v32", "ss", 1.32, 27), why="process at high supply"),
    Crossing("ff_1v08", benches.Corner("ff_1v08", "ff", 1.08, 27), why="process at low supply"),
    Crossing("ff_1v32", benches.Corner("ff_1v32", "ff", 1.32, 27), why="process at high supply"),
    Crossing("ss_1v08_cold", benches.Corner("ss_1v08_cold", "ss", 1.08, -40),
             why="slow and cold, least headroom for the tail and the pair"),
    Crossing("ff_1v08_hot", benches.Corner("ff_1v08_hot", "ff", 1.08, 125),
             why="fast and hot at low supply, least intrinsic gain"),
    Crossing("sf_1v08_hot", benches.Corner("sf_1v08_hot", "sf", 1.08, 125),
             why="skewed and hot at low supply"),
    Crossing("fs_1v08_hot", benches.Corner("fs_1v08_hot", "fs", 1.08, 125),
             why="skewed and hot at low supply"),
    Crossing("tt_iref_high", benches.Corner("tt_iref_high", "tt", 1.2, 27), 1.2,
             why="reference current 20 % high"),
    Crossing("tt_iref_low", benches.Corner("tt_iref_low", "tt", 1.2, 27), 0.8,
             why="reference current 20 % low"),
)

# The benches at each crossing and the figures judged against the specification's rows
BENCHES = ("op", "ac", "tran", "settle")
ROWS = (("gain_db", "gain", "min"), ("gbw_mhz", "gbw", "min"), ("pm_deg", "phase_margin", "min"),
        ("slew_rise_vus", "slew_rise", "min"), ("slew_fall_vus", "slew_fall", "min"),
        ("idd_ua", "supply", "max"))
INSTANCE = re.compile(r"^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)\s+(.*)$",
                      re.IGNORECASE)
SUPPLIES = {"vdd", "vss"}


class CrossingError(SiktaError):
    pass


# DEVICES OF THE EXTRACTED NETLIST
@dataclass(frozen=True)
class Instance:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    length: float


def instances(netlist_text, where="netlist"):
    """Every kit transistor instance of a flat extracted netlist."""
    found = []
    for line in netlist_text.splitlines():
        match = INSTANCE.match(line)
        if not match:
            continue
        name, drain, gate, source, _, model, rest = match.groups()
        length = re.search(r"\bl=([0-9.eE+-]+)(u?)", rest)
        if not length:
            raise CrossingError(f"{where}: instance {name} has no length")
        value = float(length[1]) * (1 if length[2] else 1e6)
        found.append(Instance(name.lower(), drain.lower(), gate.lower(), source.lower(),
                              model.lower(), round(value, 4)))
    if not found:
        raise CrossingError(f"{where}: no transistor instance of the kit")
    return found


def device_of(instance, topology, sizes):
    """The schematic device that an extracted finger belongs to, matched by model, length,
    gate and the drain and source in either order; 'dummy' for a device with every terminal
    on a supply."""
    if {instance.drain, instance.gate, instance.source} <= SUPPLIES:
        return "dummy"
    found = [entry.name for entry in topology.DEVICES
             if entry.model == instance.model and entry.gate == instance.gate
             and {entry.drain, entry.source} == {instance.drain, instance.source}
             and abs(sizes[entry.name].l - instance.length) < 1e-3]
    if len(found) != 1:
        raise CrossingError(f"extracted instance {instance.name} ({instance.model}, d "
                            f"{instance.drain}, g {instance.gate}, s {instance.source}, "
                            f"l {instance.length:g} um) matches "
                            f"{', '.join(found) if found else 'no device'} of the schematic")
    return found[0]


def region_deck(instances_found):
    """The op bench with each instance's VDS and saturation voltage printed."""
    lines = []
    for instance in instances_found:
        for parameter in ("vds", "vdss"):
            lines.append(f"let {instance.name}_{parameter} = "
                         f"@n.xdut.{instance.name}.n{instance.model}[{parameter}]")
            lines.append(f"print {instance.name}_{parameter}")
    text = benches.deck_path("op").read_text()
    return text.replace(".endc", "\n".join(lines) + "\n.endc", 1)


@dataclass
class Region:
    device: str
    margin: float        # |VDS| - |VDSS| of its worst finger, in V
    finger: str

    @property
    def saturated(self):
        return self.margin >= 0     # a NaN margin compares false


def regions(figures, instances_found, owners):
    """The worst finger of each schematic device; a finger missing from the output gets NaN."""
    found = {}
    for instance in instances_found:
        device = owners[instance.name]
        if device == "dummy":
            continue
        vds = figures.get(f"{instance.name}_vds", math.nan)
        vdss = figures.get(f"{instance.name}_vdss", math.nan)
        margin = abs(vds) - abs(vdss)
        held = found.get(device)
        if held is None or not margin >= held.margin:
            found[device] = Region(device, margin, instance.name)
    return found


# JUDGEMENT
def limits_of(spec):
    """{quantity: (sense, limit)} of the binding rows over the corners."""
    found = {}
    for _, quantity, sense in ROWS:
        limit = spec.limit(quantity)
        if limit is None:
            raise CrossingError(f"{spec.limits_path}: no binding row of {quantity}")
        found[quantity] = (sense, limit)
    return found


def misses(figures, limits):
    """(figure, value, limit) of every row that a crossing's figures miss; a figure that is
    missing or not finite is a miss."""
    found = []
    for name, quantity, _ in ROWS:
        sense, limit = limits[quantity]
        value = figures.get(name, math.nan)
        met = value >= limit if sense == "min" else value <= limit
        if not met:
            found.append((name, value, limit))
    return found


def worst(results, name, sense):
    """(crossing, value) worst over the crossings for one figure; a missing figure is NaN,
    which is worst."""
    from .plan import worst as pick

    return pick({crossing: figures.get(name, math.nan)
                 for crossing, figures in results.items()}, sense)


# RUNS
@dataclass
class Result:
    crossing: Crossing
    figures: dict = field(default_factory=dict)
    regions: dict = field(default_factory=dict)
    failure: str = ""


def run(netlist_path, topology, sizes, conditions, folder, crossings=CROSSINGS, workers=None):
    """Every bench and the device regions at each crossing, on an extracted netlist."""
    netlist_path, folder = Path(netlist_path), Path(folder)
    if not netlist_path.is_file():
        raise CrossingError(f"{netlist_path}: no extracted netlist; run 'signoff extract "
                            f"signoff/{topology.NAME}.toml' first")
    found = instances(netlist_path.read_text(), str(netlist_path))
    owners = {instance.name: device_of(instance, topology, sizes) for instance in found}
    deck = region_deck(found)

    jobs = []
    for crossing in crossings:
        params = dict(conditions)
        params["iref"] = conditions["iref"] * crossing.reference
        for bench in (*BENCHES, "regions"):
            jobs.append((crossing, bench, params))

    def work(job, run_folder):
        crossing, bench, params = job
        text = deck if bench == "regions" else None
        expected = () if bench == "regions" else benches.FIGURES[bench]
        try:
            return benches.run_bench("op" if bench == "regions" else bench, netlist_path,
                                     crossing.corner, folder / crossing.name / bench, params,
                                     deck_text=text, expected=expected)
        except SiktaError as error:
            return str(error)

    done = executor.run_all(jobs, work, folder / "workers", workers=workers, label="crossing runs")
    results = {crossing.name: Result(crossing) for crossing in crossings}
    for (crossing, bench, _), outcome in zip(jobs, done):
        result = results[crossing.name]
        if isinstance(outcome, str):
            result.failure = f"{result.failure}; {bench}: {outcome}".lstrip("; ")
            continue
        if bench == "regions":
            result.regions = regions(outcome, found, owners)
        else:
            result.figures.update(outcome)
    return results


# REPORT
def table(results, limits, expected=()):
    """The figures at each crossing with every miss and every device out of saturation; the
    devices in expected run below saturation by design and are named apart."""
    head = (f"{'crossing':<14}{'gain dB':>9}{'GBW MHz':>9}{'PM deg':>8}{'SR+ V/us':>9}"
            f"{'SR- V/us':>9}{'IDD uA':>8}{'settle ns':>10}")
    lines = [head]
    for name, result in results.items():
        values = result.figures
        settle = max(values.get("settle_rise_ns", math.nan), values.get("settle_fall_ns", math.nan))
        lines.append(f"{name:<14}" + "".join(
            f"{values.get(key, math.nan):>{width}.{digits}f}" for key, width, digits in
            (("gain_db", 9, 2), ("gbw_mhz", 9, 1), ("pm_deg", 8, 2), ("slew_rise_vus", 9, 1),
             ("slew_fall_vus", 9, 1), ("idd_ua", 8, 1))) + f"{settle:>10.2f}")
    lines.append("")
    for name, result in results.items():
        notes = []
        if result.failure:
            notes.append(f"FAILED RUN: {result.failure}")
        for figure, value, limit in misses(result.figures, limits):
            notes.append(f"missed {figure} {value:.4g} against {limit:g}")
        triode = sorted((region for region in result.regions.values() if not region.saturated),
                        key=lambda region: region.device)
        named = [region for region in triode if region.device not in expected]
        if named:
            notes.append("out of saturation: " + ", ".join(
                f"{region.device} ({region.margin * 1e3:+.0f} mV)" for region in named))
        designed = [region.device for region in triode if region.device in expected]
        if designed:
            notes.append(f"below saturation by design: {', '.join(designed)}")
        lines.append(f"{name}: {'; '.join(notes) if notes else 'every row met, every device saturated'}")
    return "\n".join(lines)


def booster_lines(results, topology):
    """Each booster's output devices' room to saturation at each crossing, in mV."""
    if not hasattr(topology, "BOOSTERS"):
        return []
    lines = []
    for name, result in results.items():
        cells = []
        for cascode, (_, _, roles) in topology.BOOSTERS.items():
            for role in ("load", "cascode"):
                region = result.regions.get(roles[role])
                value = region.margin * 1e3 if region else math.nan
                cells.append(f"{roles[role]} {value:+.0f}")
        lines.append(f"{name:<14}" + ", ".join(cells))
    return lines


# COMMAND
def command_crossings(args):
    from . import sizes, specification
    from .ga.commands import _shown
    from .project import root as project_root
    from .project import topology, write
    from .views.commands import commit_of

    root = project_root()
    cell = topology(args.cell)
    spec = specification.for_cell(root, args.cell)
    limits = limits_of(spec)
    netlist = Path(args.netlist) if args.netlist else root / "build" / "extracted" / f"{args.cell}.spice"
    table_sizes = sizes.load(root / "designs" / args.cell / "sizes.toml", cell)
    results = run(netlist, cell, table_sizes, spec.params(), root / "build" / "crossings" / args.cell,
                  workers=args.jobs)
    lines = [f"# Written by 'siktafold crossings {args.cell}' on {_shown(netlist, root)}, "
             f"extracted from the layout of designs/{args.cell}/sizes.toml at {commit_of(root)}",
             "# op, ac, tran and settle at each crossing; limits of "
             f"{_shown(spec.limits_path, root)}; a device is out of saturation where its worst "
             "finger's |VDS| is under its saturation voltage",
             "", "crossing       process  vdd V  temp C  iref   why"]
    for crossing in CROSSINGS:
        lines.append(f"{crossing.name:<14} {crossing.corner.process:<8} {crossing.corner.vdd:<6g} "
                     f"{crossing.corner.temp:<7g} {crossing.reference:<6g} {crossing.why}")
    lines += ["", table(results, limits, getattr(cell, "BELOW_SATURATION", ())), "",
              "Room of each booster's output devices to saturation, mV (|VDS| - VDSS)"]
    lines += booster_lines(results, cell)
    lines += ["", "Worst of each figure over the crossings"]
    for name, quantity, sense in ROWS:
        where, value = worst({key: result.figures for key, result in results.items()}, name,
                             sense)
        lines.append(f"{name:<14} {value:>10.4g}  {where}  (limit {limits[quantity][1]:g})")
    text = "\n".join(lines) + "\n"
    target = Path(args.out) if args.out else root / "doc" / "runs" / f"crossings_{args.cell}.txt"
    write(target, text)
    print(text)
    failed = [name for name, result in results.items() if result.failure]
    if failed:
        print(f"CROSSINGS FAILED: the block stopped working or a run failed at "
              f"{', '.join(failed)}")
        return 1
    return 0


def add_commands(subparsers):
    step = subparsers.add_parser("crossings", help="op, ac, tran and settle on the extracted "
                                                   "block at the crossings that CI does not run")
    step.add_argument("cell")
    step.add_argument("--netlist", help="an extracted netlist other than build/extracted/CELL.spice")
    step.add_argument("--out", help="a record other than doc/runs/crossings_CELL.txt")
    step.add_argument("--jobs", type=int, default=None, help="bench runs at once")
    step.set_defaults(run=command_crossings)
