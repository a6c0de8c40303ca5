import dataclasses
import hashlib
import json
import re
from pathlib import Path

from .. import sizes, specification
from ..errors import SizesError
from ..project import root as project_root
from ..project import topology
from . import GaError, cost, encoding, evaluate, plan_file

NAME = re.compile(r"^[A-Za-z0-9_][A-Za-z0-9_.-]*$")


def _shown(path, root):
    path = Path(path).resolve()
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


def _plan_source(args, root, cell):
    return Path(args.plan_file) if args.plan_file else plan_file.path(root, cell)


def _record_path(root, name):
    if not NAME.match(name):
        raise GaError(f"--name {name!r}: use letters, digits, '_', '-' and '.'")
    return root / "runs" / "ga" / f"{name}.json"


def benches_digest(decks):
    digest = hashlib.sha256()
    for bench in sorted(decks):
        digest.update(bench.encode() + b"\0" + decks[bench].encode() + b"\0")
    return digest.hexdigest()


def _first(*values):
    return next(value for value in values if value is not None)


def settings_for(root, cell, design):
    """Settings of a cell's design file, with the constraints of its specification and the
    committed margins."""
    from .. import margins, specification

    spec = specification.for_cell(root, cell)
    measured = margins.load(Path(root) / "designs" / "margins.toml")
    return cost.load_settings(design, cell, spec, measured, hasattr(topology(cell), "BOOSTERS"))


# OPTIMISE
def command_optimise(args):
    from . import loop

    root = project_root()
    cell = topology(args.cell)
    name = args.name or args.cell
    record_path = _record_path(root, name)
    design = root / "designs" / args.cell / "design.toml"
    settings = settings_for(root, args.cell, design)

    # OVERRIDES, taken from the record on resume unless given again
    earlier = loop.read(record_path)["settings"] if args.resume else {}
    population = _first(args.population, earlier.get("population"), settings.population)
    generations = _first(args.generations, earlier.get("generations"), settings.generations)
    corners = _first(args.corners.split(",") if args.corners else None, earlier.get("corners"),
                     list(settings.corners))
    if not population >= 2:
        raise GaError(f"--population {population}: at least 2 individuals")
    if not generations >= 1:
        raise GaError(f"--generations {generations}: at least 1")
    corners = cost.check_corners("--corners", corners, "corners")
    if settings.typical and cost.TYPICAL_CORNER not in corners:
        raise GaError(f"--corners {','.join(corners)}: the rows over mismatch samples are "
                      f"judged at {cost.TYPICAL_CORNER}, so it must be among them")
    settings = dataclasses.replace(settings, population=population, generations=generations,
                                   corners=corners)

    source = _plan_source(args, root, args.cell)
    plan = plan_file.load(source, cell)
    decks = evaluate.bench_texts(root)
    conditions = specification.for_cell(root, args.cell).params()
    models, ngspice = evaluate.identity()
    identity = {"cell": args.cell, "name": name,
                "plan_file": _shown(source, root), "design_file": _shown(design, root),
                "groups": list(encoding.gene_groups(cell)),
                "counted_groups": list(encoding.counted_groups(cell)),
                "hashes": {"plan": plan_file.sizes_digest(source, cell),
                           "design": plan_file.digest(design),
                           "benches": benches_digest(decks),
                           "conditions": evaluate.sha(json.dumps(conditions, sort_keys=True)),
                           "models": models,
                           "ngspice": ngspice},
                "settings": settings.record()}
    if settings.parasitics:
        fit = root / settings.parasitics
        if not fit.is_file():
            raise GaError(f"{_shown(design, root)}: ga.parasitics names {settings.parasitics}, "
                          f"which does not exist; run make parasitic-fit")
        identity["hashes"]["parasitics"] = plan_file.digest(fit)

    folder = root / "build" / "ga" / name
    evaluator = evaluate.Evaluator(cell, plan, settings, folder, conditions, workers=args.jobs,
                                   decks=decks,
                                   source=f"{_shown(source, root)} and a chromosome",
                                   cache=evaluate.Cache(folder / "cache", models, ngspice),
                                   root=root)
    length = encoding.chromosome_length(cell, settings.bits)
    record = loop.optimise(evaluator, settings, record_path, identity, length,
                           resume=args.resume)
    print(f"{_shown(record_path, root)}: {len(record['generations'])} generations, "
          f"{evaluator.simulated} ngspice runs, {evaluator.cache.hits} from the cache")


# DECODE
def command_decode(args):
    from . import loop

    root = project_root()
    cell = topology(args.cell)
    target = root / "build" / args.cell / "sizes.toml"

    if args.plan or args.chromosome is not None:
        source = _plan_source(args, root, args.cell)
        table = plan_file.load(source, cell)
        command = f"siktafold decode {args.cell} --plan"
        if args.chromosome is not None:
            bits = settings_for(root, args.cell,
                                root / "designs" / args.cell / "design.toml").bits
            try:
                chromosome = encoding.from_text(args.chromosome)
                table = encoding.decode(chromosome, table, cell, bits)
            except (TypeError, ValueError) as error:
                raise GaError(f"--chromosome {args.chromosome!r} can't be decoded with {bits} "
                              f"bits a group ({error})") from None
            command = (f"siktafold decode {args.cell} "
                       f"--chromosome \"{encoding.to_text(chromosome, bits)}\"")
        header = [f"Sizes of {args.cell} decoded by '{command}'" if args.chromosome is not None
                  else f"Sizes of {args.cell}, the plan unchanged: {command}",
                  f"Plan {_shown(source, root)}, sha256 of its sizes "
                  f"{plan_file.sizes_digest(source, cell)[:16]}",
                  "Lengths, widths and finger widths in um"]
    else:
        record_path = _record_path(root, args.record)
        record = loop.read(record_path)
        if record.get("cell") != args.cell:
            raise GaError(f"{record_path}: field 'cell' is {record.get('cell')!r}, "
                          f"not {args.cell!r}")
        if not record["finished"]:
            raise GaError(f"{record_path}: the run has not finished; resume it with "
                          f"'siktafold optimise {args.cell} --name {args.record} --resume'")
        best = record.get("best") or {}
        if best.get("status") != "feasible":
            raise GaError(f"{record_path}: the best candidate is {best.get('status')!r}, "
                          f"not feasible ({best.get('reason', 'no reason recorded')}); "
                          f"nothing to decode")
        source = Path(args.plan_file) if args.plan_file else root / record["plan_file"]
        table = plan_file.load(source, cell)
        planned = plan_file.sizes_digest(source, cell)
        replanned = planned != record["hashes"].get("plan")
        if replanned and not args.replan:
            raise GaError(f"{_shown(source, root)}: the plan differs from the one that run "
                          f"{args.record} used (hashes.plan of {_shown(record_path, root)}); "
                          f"pass --replan to decode its best chromosome around this plan")
        bits = record["settings"].get("bits")
        chromosome = encoding.from_text(best["chromosome"])
        try:
            chromosome = encoding.with_vectors(chromosome, cell, bits,
                                               dict(pair.split("=", 1) for pair in args.set))
            table = encoding.decode(chromosome, table, cell, bits)
        except (TypeError, ValueError) as error:
            raise GaError(f"{record_path}: the best chromosome can't be decoded "
                          f"({error})") from None
        options = "".join(f" --set {pair}" for pair in args.set)
        header = [f"Sizes of {args.cell} decoded by 'siktafold decode {args.cell} "
                  f"--run {args.record}{' --replan' if args.replan else ''}{options}'",
                  f"Plan {_shown(source, root)}, chromosome "
                  f"{encoding.to_text(chromosome, bits)}, cost {best['cost']:.6g}",
                  "Lengths, widths and finger widths in um"]
        if args.set:
            header.insert(2, f"The run's best with {', '.join(args.set)} set after the run, so "
                             f"the cost is the run's best's and not this design's")
        if replanned:
            header.insert(2, f"The chromosome decoded around a later plan than the run's (sha256 "
                             f"of its sizes {planned[:16]}, the run's "
                             f"{str(record['hashes'].get('plan'))[:16]}), so the cost is the "
                             f"run's and not this design's")

    # checked as a whole file before it takes the place of the old one
    temporary = target.with_name(f"{target.name}.part")
    temporary.parent.mkdir(parents=True, exist_ok=True)
    temporary.write_text(sizes.dump(table, cell, header))
    try:
        sizes.load(temporary, cell)
    except SizesError:
        temporary.unlink()
        raise
    temporary.replace(target)
    print(f"wrote {_shown(target, root)}")


def command_plot_run(args):
    from . import plots

    root = project_root()
    target = plots.write(_record_path(root, args.record), Path(args.out))
    print(f"wrote {_shown(target, root)}")


def add_commands(subparsers):
    step = subparsers.add_parser("optimise",
                                 help="run the genetic algorithm around the plan, "
                                      "recorded in runs/ga/NAME.json")
    step.add_argument("cell")
    step.add_argument("--name", help="name of the run record (default: the cell)")
    step.add_argument("--resume", action="store_true",
                      help="go on from the last generation of the record")
    step.add_argument("--population", type=int, help="individuals in a generation")
    step.add_argument("--generations", type=int,
                      help="generations in all, the first (random) one included")
    step.add_argument("--corners", help="judging corners, comma separated (tt,ss,ff)")
    step.add_argument("--jobs", type=int, help="ngspice runs at once (default: the core count)")
    step.add_argument("--plan-file", help="planned sizes other than build/CELL/plan.toml")
    step.set_defaults(run=command_optimise)

    step = subparsers.add_parser("decode", help="write build/CELL/sizes.toml from the plan "
                                                "or from the best candidate of a run")
    step.add_argument("cell")
    choice = step.add_mutually_exclusive_group(required=True)
    # dest differs from --run because cli.py keeps the command function in args.run
    choice.add_argument("--run", dest="record", metavar="NAME",
                        help="name of the run record in runs/ga")
    choice.add_argument("--plan", action="store_true", help="the planned sizes unchanged")
    choice.add_argument("--chromosome", metavar="BITS",
                        help="a chromosome of the design file's bits a group, decoded around "
                             "the plan")
    step.add_argument("--plan-file", help="planned sizes other than build/CELL/plan.toml, "
                                          "or than the run's own")
    step.add_argument("--set", action="append", default=[], metavar="GROUP=BITS",
                      help="with --run, put this vector in place of the best chromosome's for "
                           "one group; may be given again")
    step.add_argument("--replan", action="store_true",
                      help="with --run, decode the best chromosome around a plan other than "
                           "the run's, for a plan whose fixed devices changed after the run")
    step.set_defaults(run=command_decode)

    step = subparsers.add_parser("plot-run", help="cost and distance against generation of a "
                                                  "run record")
    step.add_argument("cell")
    step.add_argument("--run", dest="record", metavar="NAME", required=True,
                      help="name of the run record in runs/ga")
    step.add_argument("--out", required=True, help="the PNG file to write")
    step.set_defaults(run=command_plot_run)
