from pathlib import Path

from .ga.commands import _shown
from .project import root as project_root
from .project import topology, write


# MARGINS
def command_margins(args):
    from . import design, margins, plan, sizes, specification, tables

    root = project_root()
    cell = topology(args.cell)
    spec = specification.for_cell(root, args.cell)
    schematic_path = Path(args.schematic) if args.schematic \
        else root / "doc" / "runs" / f"schematic_{args.cell}_sim.txt"
    values_path = Path(args.values) if args.values \
        else root / "doc" / "runs" / f"signoff_{args.cell}_values.csv"
    sizes_file = root / "designs" / args.cell / "sizes.toml"
    point_file = root / "designs" / args.cell / "point.toml"
    schematic, sigmas = margins.read_schematic(schematic_path)
    values = margins.read_values(values_path)
    table = sizes.load(sizes_file, cell)
    chosen = design.load(point_file, args.cell, spec)
    folder = tables.Tables(Path(args.tables) if args.tables else root / "build" / "char")

    # the output capacitance first, from the gm at tt, which does not depend on it
    first = plan.Circuit(folder, table, chosen, "tt").run()
    output_pf = margins.output_capacitance(spec, schematic, first.figures)
    chosen = design.with_target(chosen, output_pf=output_pf)
    estimates = {corner: plan.Circuit(folder, table, chosen, corner).run().figures
                 for corner in plan.PROCESS_CORNERS}
    result, where = margins.measure(spec, schematic, sigmas, values, estimates)
    sources = [_shown(path, root) for path in (schematic_path, values_path, sizes_file,
                                               point_file)]
    target = Path(args.out) if args.out else root / "designs" / "margins.toml"
    write(target, margins.render(result, where, output_pf, sources,
                                 f"siktafold margins {args.cell}") + "\n")
    for kind, found in result.items():
        print(f"{kind:<11}" + "  ".join(f"{name} {value:.4g}" for name, value in found.items()))
    print(f"wrote {_shown(target, root)}")


def add_commands(subparsers):
    step = subparsers.add_parser("margins",
                                 help="margins for extraction, mismatch and the plan's estimator, "
                                      "measured on a committed design, into designs/margins.toml")
    step.add_argument("cell")
    step.add_argument("--schematic", help="record of the schematic simulation "
                                          "(default doc/runs/schematic_CELL_sim.txt)")
    step.add_argument("--values", help="values table of the signoff run "
                                       "(default doc/runs/signoff_CELL_values.csv)")
    step.add_argument("--tables", help="a table folder other than build/char")
    step.add_argument("--out", help="a file other than designs/margins.toml")
    step.set_defaults(run=command_margins)

    step = subparsers.add_parser("search", help="the design point of each topology for a "
                                                "specification, by the plan's estimator")
    search_arguments(step)
    step.set_defaults(run=command_search)

    step = subparsers.add_parser("size", help="size a block from its specification alone: "
                                              "search, plan, genetic algorithm, five corners")
    search_arguments(step)
    step.add_argument("--reuse-search", action="store_true",
                      help="start from the search already recorded in the run folder, "
                           "rather than search again")
    step.add_argument("--population", type=int, default=None,
                      help="individuals in a generation (default 16)")
    step.add_argument("--generations", type=int, default=None,
                      help="generations in all (default 6)")
    step.add_argument("--resume", action="store_true",
                      help="go on from the last generation of the run record; without it, "
                           "a folder that holds one is refused")
    step.set_defaults(run=command_size)

    step = subparsers.add_parser("adopt", help="make a sizing run's design point and sizes "
                                               "the block's, in designs/NAME/")
    step.add_argument("specification", help="a specification file (NAME.specification.toml)")
    step.add_argument("--from", dest="source",
                      help="folder of the sizing run (default runs/sizing/NAME)")
    step.set_defaults(run=command_adopt)


def search_arguments(step):
    step.add_argument("specification", help="a specification file (NAME.specification.toml)")
    step.add_argument("--topology", help="topologies to search, comma separated "
                                         "(default fc_plain,fc_ota)")
    step.add_argument("--budget", type=int, default=2000,
                      help="points the search judges for each topology at most (default 2000)")
    step.add_argument("--jobs", type=int, help="processes or ngspice runs at once "
                                               "(default: the core count)")
    step.add_argument("--out", help="folder of the records (default runs/sizing/NAME)")


# SEARCH
def run_search(root, spec_path, names, budget, jobs, folder, log=print):
    """The design search for each named topology; returns {topology: (problem, point,
    verdict)} and the name of the one chosen, the least supply current among those that meet
    every limit."""
    import json

    from . import margins, search, specification, tables

    spec = specification.load(spec_path)
    measured = margins.load(root / "designs" / "margins.toml")
    table = tables.Tables(root / "build" / "char")
    found = {}
    for name in names:
        problem = search.Problem(topology(name), spec, measured)
        point, verdict, order, history = search.search(problem, table, budget, jobs)
        found[name] = (problem, point, verdict)
        data = search.record(problem, point, verdict, order, history, budget)
        data["specification"] = _shown(spec_path, root)
        write(folder / f"search_{name}.json", search.write_record(data))
        if verdict.status == "feasible":
            log(f"search {name}: {verdict.supply_ua:.1f} uA at the worst corner, "
                f"{len(order)} points")
        else:
            log(f"search {name}: no point meets every limit in {len(order)} points; "
                f"{search.missing_text(verdict)}")
    chosen = search.choose({name: verdict for name, (_, _, verdict) in found.items()})
    problem, point, verdict = found[chosen]
    command = f"siktafold search {_shown(spec_path, root)}"
    write(folder / "point.toml", search.render_point(problem, point, command))
    return found, chosen


def command_search(args):
    root = project_root()
    spec_path = Path(args.specification).resolve()
    from . import sizing, specification
    spec = specification.load(spec_path)
    folder = Path(args.out) if args.out else root / "runs" / "sizing" / spec.name
    sizing.check_records(folder, spec, lambda path: _shown(path, root))
    names = args.topology.split(",") if args.topology else ["fc_plain", "fc_ota"]
    found, chosen = run_search(root, spec_path, names, args.budget, args.jobs, folder)
    verdict = found[chosen][2]
    print(f"chose {chosen} ({verdict.status}); wrote {_shown(folder / 'point.toml', root)}")
    return 0 if verdict.status == "feasible" else 1


# SIZING FROM THE SPECIFICATION ALONE
def command_size(args):
    import json

    from . import margins, parasitics, plan, search, sizes, sizing, specification, tables
    from .ga import encoding, evaluate, loop

    root = project_root()
    spec_path = Path(args.specification).resolve()
    spec = specification.load(spec_path)
    folder = Path(args.out) if args.out else root / "runs" / "sizing" / spec.name
    sizing.check_run_folder(folder, spec, args.resume, lambda path: _shown(path, root))
    work = root / "build" / "sizing" / spec.name
    measured = margins.load(root / "designs" / "margins.toml")
    table = tables.Tables(root / "build" / "char")

    # DESIGN POINT
    if args.reuse_search:
        point_file = folder / "point.toml"
        if not point_file.is_file():
            raise sizing.SizingError(f"{_shown(point_file, root)}: no search to reuse")
        from . import tomlfile
        chosen = tomlfile.read(point_file, sizing.SizingError, "design point").get("cell")
        if chosen not in ("fc_plain", "fc_ota"):
            raise sizing.SizingError(f"{_shown(point_file, root)}: cell {chosen!r} is not a "
                                     f"topology of the tool")
    else:
        names = args.topology.split(",") if args.topology else ["fc_plain", "fc_ota"]
        _, chosen = run_search(root, spec_path, names, args.budget, args.jobs, folder)
    record_path = folder / f"search_{chosen}.json"
    cell = topology(chosen)
    problem = search.Problem(cell, spec, measured)
    boosted = bool(cell.BOOSTER_FIELDS)
    settings = sizing.ga_settings(spec, measured, boosted, args.population, args.generations)
    models, ngspice = evaluate.identity()
    decks = evaluate.bench_texts(root)

    # THE SEARCH'S BEST POINTS SIMULATED AT TT
    # The estimator was measured on one design only, so its best points are simulated and the
    # first that holds the constraints at tt is taken
    candidates = search.ranked(json.loads(record_path.read_text()), sizing.CHECKED_POINTS)
    checks = sizing.check_points(problem, table, candidates, settings, spec, work / "check",
                                 decks, models, ngspice, args.jobs)
    point = candidates[sizing.pick_checked(checks)]
    write(folder / "check.json", json.dumps({"points": candidates, "checks": checks},
                                            indent=1) + "\n")
    write(folder / "point.toml", search.render_point(problem, point, f"siktafold size "
                                                    f"{_shown(spec_path, root)}"))

    # PLAN OF THE POINT
    chosen_design, planned, steps, _ = search.size_point(problem, table, point)
    estimates = plan.evaluate(chosen_design, table, planned)
    results = plan.checks(chosen_design, estimates)
    write(work / "plan.toml", plan.render(chosen_design, planned, steps, estimates, results,
                                          cell, f"{_shown(folder / 'point.toml', root)}"))
    print(plan.table_text(estimates))

    # GENETIC ALGORITHM AROUND IT
    identity = {"cell": cell.NAME, "name": spec.name, "specification": _shown(spec_path, root),
                "plan_file": _shown(work / "plan.toml", root),
                "groups": list(encoding.gene_groups(cell)),
                "counted_groups": list(encoding.counted_groups(cell)),
                "hashes": {"plan": parasitics.sizes_digest(planned),
                           "specification": search.digest(spec_path),
                           "limits": search.digest(spec.limits_path),
                           "margins": search.digest(measured.path),
                           "benches": sizing.benches_digest(decks),
                           "models": models, "ngspice": ngspice},
                "settings": settings.record()}
    evaluator = evaluate.Evaluator(cell, planned, settings, work / "ga", spec.params(),
                                   workers=args.jobs, decks=decks,
                                   source=f"{_shown(folder / 'point.toml', root)} and a "
                                          f"chromosome",
                                   cache=evaluate.Cache(work / "ga" / "cache", models, ngspice),
                                   root=root)
    record = loop.optimise(evaluator, settings, folder / "ga.json", identity,
                           encoding.chromosome_length(cell, settings.bits), resume=args.resume,
                           elsewhere=sizing.ELSEWHERE)

    # THE DESIGN AT THE FIVE CORNERS
    best, why = sizing.deliverable(record, spec)
    decoded = sizing.decoded(best, planned, cell, record["settings"]["bits"])
    write(folder / "sizes.toml", sizes.dump(decoded, cell, [
        f"Sizes of {spec.name} decoded from {_shown(folder / 'ga.json', root)}, chromosome "
        f"{best['chromosome']}, cost {best['cost']:.6g} ({best['status']}), {why}",
        "Lengths, widths and finger widths in um"]))
    figures = sizing.corner_figures(evaluator, encoding.from_text(best["chromosome"]))
    met, feasible, total = sizing.first_met(record, spec)
    text = sizing.report(spec, cell, figures, met, feasible, total, best, why, record,
                         boosted)
    write(folder / "corners.txt", text)
    print(text)
    adopt(root, spec_path, folder)
    return 0


# HAND-OVER TO THE BLOCK
def adopt(root, spec_path, folder):
    """Copy a sizing run's design point and sizes into designs/NAME/ with the block file that
    names the topology and specification. Every input is read and checked before anything is
    written, and a folder that holds another specification's block is refused."""
    from . import project, sizes, sizing, specification, tomlfile

    spec = specification.load(spec_path)
    if not project.BLOCK_NAME.fullmatch(spec.name):
        raise sizing.SizingError(f"{_shown(spec_path, root)}: {spec.name!r} is not a block name "
                                 f"(lower case letters, digits and _)")
    sizes_file = folder / "sizes.toml"
    point_file = folder / "point.toml"
    for path in (sizes_file, point_file):
        if not path.is_file():
            raise sizing.SizingError(f"{_shown(path, root)}: not written; run siktafold size "
                                     f"{_shown(spec_path, root)} first")
    chosen = tomlfile.read(sizes_file, sizing.SizingError, "sizes file").get("cell")
    if chosen not in project.TOPOLOGIES:
        raise sizing.SizingError(f"{_shown(sizes_file, root)}: cell {chosen!r} is not a "
                                 f"topology of the tool")
    sizes.load(sizes_file, project.TOPOLOGIES[chosen])
    tomlfile.read(point_file, sizing.SizingError, "design point", cell=chosen)

    target = root / "designs" / spec.name
    record = project.render_block(chosen, _shown(spec_path, root))
    placed = project.block_file(root, spec.name)
    if spec.name in project.TOPOLOGIES and not placed.is_file():
        raise sizing.SizingError(f"designs/{spec.name}: the committed design of topology "
                                 f"{spec.name}; a block needs a name of its own")
    if placed.is_file() and placed.read_text() != record:
        raise sizing.SizingError(f"{_shown(placed, root)}: the block {spec.name} is already "
                                 f"another specification's or topology's; remove it first")
    copies = {target / "sizes.toml": sizes_file.read_text(),
              target / "point.toml": point_file.read_text(),
              placed: record}
    for path, text in copies.items():
        write(path, text)
        print(f"wrote {_shown(path, root)}")


def command_adopt(args):
    root = project_root()
    spec_path = Path(args.specification).resolve()
    from . import specification
    spec = specification.load(spec_path)
    folder = Path(args.source).resolve() if args.source else root / "runs" / "sizing" / spec.name
    adopt(root, spec_path, folder)
    return 0
