import dataclasses
import shutil
import subprocess
import sys
from pathlib import Path

from .ga.commands import _shown
from .project import root as project_root
from .project import topology, write

STAGES = ("designs", "layouts", "signoff", "report")
SIGNOFF_CHECKS = "drc,lvs,pex,spec"


def command_study(args):
    from . import study

    root = project_root()
    cell = topology(args.cell)
    stages = args.stage.split(",") if args.stage else list(STAGES)
    unknown = sorted(set(stages) - set(STAGES))
    if unknown:
        raise study.StudyError(f"--stage {args.stage}: no stage {unknown[0]}; the stages are "
                               f"{', '.join(STAGES)}")
    for stage in STAGES:
        if stage in stages:
            STEPS[stage](root, args.cell, cell, args)


def folder_of(root, name):
    return root / "build" / "study" / name


def record_of(root, name):
    return root / "runs" / "study" / name


# DESIGNS
def stage_designs(root, name, cell, args):
    from . import netlist, sizes, specification, study
    from .ga import commands, cost, evaluate, plan_file

    spec = specification.for_cell(root, name)
    source = root / "build" / name / "plan.toml"
    planned = plan_file.load(source, cell)
    committed = sizes.load(root / "designs" / name / "sizes.toml", cell)

    # the grid on the schematic alone, at the five process corners
    settings = commands.settings_for(root, name, root / "designs" / name / "design.toml")
    settings = dataclasses.replace(settings, parasitics=None, corners=list(study.CORNERS))
    folder = root / "build" / "study" / "grid"
    evaluator = evaluate.Evaluator(cell, planned, settings, folder,
                                   specification.for_cell(root, name).params(),
                                   workers=args.jobs, root=root,
                                   cache=evaluate.Cache(folder / "cache", *evaluate.identity()))
    results = study.judge_factors(evaluator, planned, cell, spec)
    factor = study.least_factor([(value, met) for value, met, _ in results])
    lines = [f"# Written by 'siktafold study {name} --stage designs': the plan "
             f"({_shown(source, root)}) over-sized by each factor of the grid, judged on the "
             f"schematic at {', '.join(study.CORNERS)} against the limits of "
             f"{_shown(spec.limits_path, root)}; worst figures over the corners",
             "# The bias generator keeps its planned sizes, so every branch current grows "
             "with the factor",
             study.factor_table(results),
             f"least factor that meets every limit: "
             f"{f'{factor:g}' if factor is not None else 'none on the grid'}"]
    write(record_of(root, "oversize.txt"), "\n".join(lines) + "\n")
    print("\n".join(lines[2:]))

    tables = {"equation": (planned, f"the plan {_shown(source, root)} unchanged"),
              "genetic": (committed, f"the committed sizes designs/{name}/sizes.toml")}
    # at a factor of 1 the over-sized design is the plan, which is judged once
    shutil.rmtree(folder_of(root, "oversized"), ignore_errors=True)
    if factor is not None and factor > 1:
        tables["oversized"] = (study.oversize(planned, cell, factor),
                               f"the plan over-sized by {factor:g}, bias held")
    for design, (table, words) in tables.items():
        target = folder_of(root, design)
        write(target / "sizes.toml", sizes.dump(table, cell, [
            f"Sizes of the study's {study.TITLES[design]} design: {words}",
            f"Written by 'siktafold study {name} --stage designs'",
            "Lengths, widths and finger widths in um"]))
        write(target / f"{name}.spice", netlist.write_subckt(cell, table, words))
        print(f"wrote {_shown(target, root)}")


def designs_built(root, name):
    from . import study

    found = [design for design in study.DESIGNS
             if (folder_of(root, design) / "sizes.toml").is_file()]
    if "equation" not in found or "genetic" not in found:
        raise study.StudyError(f"build/study holds no designs; run 'siktafold study {name} "
                               f"--stage designs' first")
    return found


# LAYOUTS
def stage_layouts(root, name, cell, args):
    from . import currents, sizes, specification
    from .layout import fc_ota as drawing

    conditions = specification.for_cell(root, name).params()
    for design in designs_built(root, name):
        target = folder_of(root, design)
        table = sizes.load(target / "sizes.toml", cell)
        schematic = target / f"{name}.spice"
        readings = currents.run(schematic, target / "currents", conditions, cell,
                                workers=args.jobs)
        currents.check_supply(readings, cell)
        write(target / "currents.toml", currents.render(name, readings, schematic, cell,
                                                        _shown(schematic, root)))
        branch = currents.load(target / "currents.toml", cell, schematic)
        plan = drawing.write_gds(table, branch, target / f"{name}.gds")
        write(target / "wires.txt", drawing.wire_table(plan))
        print(f"wrote {_shown(target / f'{name}.gds', root)}")


# SIGN-OFF OF EACH DESIGN
def stage_signoff(root, name, cell, args):
    from . import study

    for design in designs_built(root, name):
        target = folder_of(root, design)
        if not (target / f"{name}.gds").is_file():
            raise study.StudyError(f"{_shown(target, root)} holds no layout; run "
                                   f"'siktafold study {name} --stage layouts' first")
        shown = _shown(target, root)
        command = ["signoff", "run", f"signoff/{name}.toml", "--only", SIGNOFF_CHECKS,
                   "-D", f"schematics={shown}", "-D", f"layouts={shown}"]
        print(f"{design}: {' '.join(command)}", file=sys.stderr, flush=True)
        done = subprocess.run(command, cwd=root, capture_output=True, text=True)
        lines = done.stdout.strip().splitlines()
        verdict = lines[-1] if lines else ""
        # a missed row is a finding of the study, but the layout must be clean and the
        # specification run whole
        states = {line.split()[1]: line.split()[0] for line in lines
                  if line.split()[:1] in (["PASS"], ["FAIL"]) and len(line.split()) > 1}
        unclean = [check for check in ("drc", "lvs", "pex") if states.get(check) != "PASS"]
        if unclean or "spec" not in states or not verdict.startswith(("SIGNOFF PARTIAL",
                                                                      "SIGNOFF FAIL")):
            raise study.StudyError(f"{design}: signoff run ended '{verdict}' (exit "
                                   f"{done.returncode}) with "
                                   f"{', '.join(unclean) or 'no spec check'} not passed; "
                                   f"{done.stderr.strip()[-400:]}")
        spec_folder = root / "build" / "signoff" / name / "spec"
        record = record_of(root, design)
        record.mkdir(parents=True, exist_ok=True)
        for file in ("table.md", "values.csv"):
            shutil.copyfile(spec_folder / file, record / file)
        write(record / "signoff.txt", f"# {' '.join(command)}\n" + done.stdout)
        print(f"{design}: {verdict}")


# REPORT
def stage_report(root, name, cell, args):
    from . import sizes, specification, study

    spec = specification.for_cell(root, name)
    limits = study.limits_of(spec)
    designs = [design for design in study.DESIGNS if (record_of(root, design)).is_dir()]
    if "equation" not in designs or "genetic" not in designs:
        raise study.StudyError(f"runs/study holds no sign-off values; run 'siktafold study "
                               f"{name} --stage signoff' first")
    found = {}
    for design in designs:
        values = study.read_values(record_of(root, design) / "values.csv")
        table = sizes.load(folder_of(root, design) / "sizes.toml", cell)
        supply = study.supply_by_corner(values)
        area = values.get("area", {})
        if len(area) != 1:
            raise study.StudyError(f"{design}: the values table has no bounding box")
        gbw = values["gbw"]["tt"]
        found[design] = {
            "supply": supply,
            "power": {corner: value * spec.supply_v / 1000 for corner, value in supply.items()},
            "gate": study.gate_area(table),
            "box": next(iter(area.values())),
            "merit": study.figure_of_merit(gbw, spec.load_pf, supply["tt"]),
            "rows": study.row_margins(values, limits)}
    text = render_report(name, spec, designs, found)
    write(record_of(root, "summary.txt"), text)
    print(text)


def render_report(name, spec, designs, found):
    from . import study

    width, label = 18, 32
    head = f"{'':<{label}}" + "".join(f"{study.TITLES[design]:>{width}}" for design in designs)
    lines = [f"# Written by 'siktafold study {name} --stage report' from runs/study/*/values.csv "
             f"and build/study/*/sizes.toml", "", "Supply current in uA and power in mW", head]
    for corner in study.CORNERS:
        lines.append(f"{corner:<{label}}" + "".join(
            f"{found[design]['supply'][corner]:>{width - 7}.1f} {found[design]['power'][corner]:>6.3f}"
            for design in designs))
    lines += ["", "Area", head,
              f"{'gate, sum of W L, um2':<{label}}" + "".join(
                  f"{found[design]['gate']:>{width}.1f}" for design in designs),
              f"{'bounding box, um2':<{label}}" + "".join(
                  f"{found[design]['box']:>{width}.1f}" for design in designs),
              f"{'GBW CL / IDD at tt':<{label}}" + "".join(
                  f"{found[design]['merit']:>{width}.1f}" for design in designs),
              "(MHz pF/mA)", "",
              "Worst figure after extraction and its margin to the limit (negative: missed)", head]
    for index, row in enumerate(study.ROWS):
        cells = []
        for design in designs:
            _, limit, sense, value, where, margin = found[design]["rows"][index]
            cells.append(f"{value:>{width - 8}.2f} {margin:>+7.2f}")
        _, limit, sense, _, _, _ = found[designs[0]]["rows"][index]
        title = f"{row} {'>=' if sense == 'min' else '<='} {limit:g}"
        lines.append(f"{title:<{label}}" + "".join(cells))
    where = 26
    lines += ["", "Where each worst figure was read",
              f"{'':<{label}}" + "".join(f"{study.TITLES[design]:>{where}}" for design in designs)]
    for index, row in enumerate(study.ROWS):
        lines.append(f"{row:<{label}}" + "".join(f"{found[design]['rows'][index][4]:>{where}}"
                                                 for design in designs))
    return "\n".join(lines) + "\n"


STEPS = {"designs": stage_designs, "layouts": stage_layouts, "signoff": stage_signoff,
         "report": stage_report}


def add_commands(subparsers):
    step = subparsers.add_parser("study", help="the equation-only, two-layer and over-sized "
                                               "designs, each judged after extraction")
    step.add_argument("cell")
    step.add_argument("--stage", help=f"stages to run, comma separated, of {', '.join(STAGES)} "
                                      f"(default all, in that order)")
    step.add_argument("--jobs", type=int, default=None, help="bench runs at once")
    step.set_defaults(run=command_study)
