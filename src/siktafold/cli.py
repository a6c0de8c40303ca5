import argparse
import shutil
import sys
from pathlib import Path

from . import conditions, netlist, sizes
from .errors import SiktaError
from .project import root as project_root
from .project import block as find_block
from .project import topology, write


def sizes_path(root, cell, built):
    if built:
        return root / "build" / cell / "sizes.toml"
    return root / "designs" / cell / "sizes.toml"


def chosen_sizes(args):
    """The project root, the block's topology, sizes file and checked sizes that a command
    works from."""
    root = project_root()
    cell = find_block(args.cell, root).topology
    source = Path(args.sizes) if args.sizes else sizes_path(root, args.cell, False)
    return root, cell, source, sizes.load(source, cell)


def command_netlist(args):
    root, cell, source, table = chosen_sizes(args)
    shown = source.resolve().relative_to(root) if source.resolve().is_relative_to(root) else source
    folder = Path(args.out) if args.out else root / "build" / "cells"
    target = folder.resolve() / f"{args.cell}.spice"
    write(target, netlist.write_subckt(cell, table, shown, args.cell))
    print(f"wrote {target.relative_to(root) if target.is_relative_to(root) else target}")


def command_layout(args):
    from . import currents
    from .layout import fc_ota as drawing

    root, cell, source, table = chosen_sizes(args)
    # the committed branch currents must come from the committed schematic; other sizes are
    # drawn with them too, as an estimate of their own
    committed = None if args.sizes else root / "cells" / f"{args.cell}.spice"
    branch = currents.load(root / "designs" / args.cell / "currents.toml", cell, committed)
    target = root / "build" / "gds" / f"{args.cell}.gds"
    plan = drawing.write_gds(table, branch, target)
    if args.cell != cell.NAME:
        rename_top(target, args.cell)
    record = root / "build" / args.cell / "wires.txt"
    write(record, f"# made by 'siktafold layout {args.cell}' from "
                  f"{source.resolve().relative_to(root) if source.resolve().is_relative_to(root) else source}"
                  f" and designs/{args.cell}/currents.toml\n" + drawing.wire_table(plan))
    print(f"wrote {target.relative_to(root)} and {record.relative_to(root)}")


def rename_top(path, name):
    """The drawing's top cell takes the topology's name; a block of another name renames it
    so that LVS and the antenna deck find the block's cell."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SiktaError(f"{path}: expected one top cell, found {len(tops)}")
    if layout.cell(name) is not None:
        raise SiktaError(f"{path}: a cell named {name} is already drawn inside the block")
    tops[0].name = name
    temporary = path.with_suffix(".part.gds")
    layout.write(str(temporary))
    temporary.replace(path)


def command_plot_layout(args):
    from .layout import plot

    root = project_root()
    find_block(args.cell, root)
    gds = root / "build" / "gds" / f"{args.cell}.gds"
    out = plot.save_image(gds, Path(args.out))
    print(f"wrote {out}")


def command_plan(args):
    from . import design, plan, specification, tables

    root = project_root()
    cell = topology(args.cell)
    design_file = Path(args.point) if args.point else root / "designs" / args.cell / "point.toml"
    spec = specification.load(Path(args.specification) if args.specification
                              else specification.path_of(root, args.cell))
    chosen = design.load(design_file, args.cell, spec)
    table = tables.Tables(Path(args.tables) if args.tables else root / "build" / "char")
    sized, steps = plan.plan(chosen, table, cell)
    estimates = plan.evaluate(chosen, table, sized)
    results = plan.checks(chosen, estimates)
    shown = design_file.resolve().relative_to(root) if design_file.resolve().is_relative_to(root) \
        else design_file
    target = root / "build" / args.cell / "plan.toml"
    write(target, plan.render(chosen, sized, steps, estimates, results, cell, shown))
    print(plan.table_text(estimates))
    for check in results:
        print(check.line())
    print(f"wrote {target.relative_to(root)}")

    failed = [check for check in results if not check.passed]
    listed = plan.pending_checks(Path(args.pending)) if args.pending else set()
    unlisted = [check.name for check in failed if check.name not in listed]
    # a row that covers no failing check must go, as signoff run asks of its own rows
    stale = sorted(listed - {check.name for check in failed})
    if failed:
        print(f"first failed check: {failed[0].name}")
    if unlisted:
        print(f"PLAN FAIL: {', '.join(unlisted)} {'is' if len(unlisted) == 1 else 'are'} "
              f"not on the pending list")
    if stale:
        print(f"PLAN FAIL: pending {'row' if len(stale) == 1 else 'rows'} "
              f"{', '.join(f'project:plan:{name}' for name in stale)} "
              f"{'covers' if len(stale) == 1 else 'cover'} no failing check; remove "
              f"{'it' if len(stale) == 1 else 'them'}")
    if unlisted or stale:
        return 1
    if failed:
        print("PLAN OPEN: every failed check is on the pending list")
        return 0
    print("PLAN PASS")
    return 0


def command_fingers(args):
    from .layout import readback

    root, cell, source, table = chosen_sizes(args)
    layout = root / "build" / "gds" / f"{args.cell}.gds"
    readback.check(layout, table, cell)
    print(f"{layout.relative_to(root)}: finger width and count of every device match {source.name}")


def command_antenna(args):
    from . import antenna

    root = project_root()
    find_block(args.cell, root)
    layout = root / "build" / "gds" / f"{args.cell}.gds"
    counts = antenna.run(layout, args.cell, root / "build" / "antenna" / args.cell)
    broken = {rule: count for rule, count in counts.items() if count}
    for rule, count in sorted(broken.items()):
        print(f"{rule}: {count} {'violation' if count == 1 else 'violations'}")
    if broken:
        print(f"ANTENNA FAIL: {sum(broken.values())} violations in {len(broken)} of "
              f"{len(counts)} rules of the kit's deck")
        return 1
    print(f"ANTENNA PASS: {len(counts)} rules of the kit's deck, no violation")
    return 0


def command_parasitics(args):
    from . import parasitics
    from .ga import commands as ga_commands
    from .ga import plan_file

    root = project_root()
    cell = topology(args.cell)
    parasitics.layout_writer(root, args.cell)
    if not (root / "signoff" / f"{args.cell}.toml").is_file():
        raise SiktaError(f"signoff/{args.cell}.toml: no signoff configuration to extract with")
    source = Path(args.plan_file) if args.plan_file else plan_file.path(root, args.cell)
    plan = plan_file.load(source, cell)
    bits = ga_commands.settings_for(root, args.cell,
                                    root / "designs" / args.cell / "design.toml").bits
    shown = parasitics.shown(source, root)

    points = parasitics.collect(root, cell, plan, bits, root / "build" / "parasitics" / args.cell,
                                shown)
    fit = parasitics.fit_points(cell, points)
    target = Path(args.out) if args.out else root / "designs" / args.cell / "parasitics.toml"
    write(target, parasitics.render(fit, points, shown, plan_file.sizes_digest(source, cell),
                                    parasitics.layout_commit(root), bits))
    for net, entry in fit.nets.items():
        print(f"{net:8s} {entry.offset_ff:8.3f} fF + {entry.slope_ff_per_um:7.4f} fF/um x "
              f"{'+'.join(entry.devices)}, largest residual {entry.residual_ff:.3f} fF")
    print(f"wrote {parasitics.shown(target, root)}")


def command_parasitic_check(args):
    from . import parasitics, specification
    from .benches import CORNERS

    root = project_root()
    cell = topology(args.cell)
    if args.corner not in CORNERS:
        raise SiktaError(f"--corner {args.corner}: not one of {', '.join(CORNERS)}")
    parasitics.layout_writer(root, args.cell)
    if not (root / "signoff" / f"{args.cell}.toml").is_file():
        raise SiktaError(f"signoff/{args.cell}.toml: no signoff configuration to simulate with")
    source = Path(args.sizes) if args.sizes else sizes_path(root, args.cell, False)
    table = sizes.load(source, cell)
    fit_path = Path(args.fit) if args.fit else root / "designs" / args.cell / "parasitics.toml"
    fit = parasitics.load(fit_path, cell)
    conditions = specification.for_cell(root, args.cell).params()
    folder = root / "build" / args.cell / "parasitic_check"
    difference, record = parasitics.compare(root, cell, table, fit, fit_path.read_text(),
                                            args.corner, folder, parasitics.shown(source, root),
                                            conditions)
    target = root / "build" / args.cell / "parasitic_check.toml"
    write(target, f"# Generated by 'siktafold parasitic-check {args.cell} --corner {args.corner}' "
                  f"in a checkout at {parasitics.layout_commit(root)} "
                  f"from {parasitics.shown(source, root)} and "
                  f"{parasitics.shown(fit_path, root)}; do not edit\n" + record)
    print(record, end="")
    print(f"wrote {target.relative_to(root)}")
    if abs(difference) > parasitics.PM_TOLERANCE_DEG:
        print(f"PARASITIC CHECK FAIL: the annotated schematic's phase margin is "
              f"{difference:+.2f} deg from the extracted layout's, more than "
              f"{parasitics.PM_TOLERANCE_DEG:g} deg")
        return 1
    print(f"PARASITIC CHECK PASS: {difference:+.2f} deg from the extracted layout's phase margin")
    return 0


def command_currents(args):
    from . import currents, specification

    root = project_root()
    block = find_block(args.cell, root)
    cell = block.topology
    conditions = specification.load(block.specification).params()
    source = Path(args.netlist) if args.netlist else root / "cells" / f"{args.cell}.spice"
    shown = source.resolve().relative_to(root) if source.resolve().is_relative_to(root) else source
    readings = currents.run(source, root / "build" / args.cell / "currents", conditions, cell,
                            workers=args.jobs, name=args.cell)
    currents.check_supply(readings, cell)
    text = currents.render(args.cell, readings, source, cell, shown)
    target = root / "designs" / args.cell / "currents.toml"
    write(target, text)
    worst = currents.largest(readings)
    for device in cell.DEVICES:
        current, corner = worst[device.name]
        print(f"{device.name:6s} {current:10.3f} uA  {corner}")
    for reading in readings:
        print(f"{reading.corner}: supply {reading.idd_ua:.3f} uA, vdd side "
              f"{currents.vdd_side(reading, cell):.3f} uA")
    print(f"wrote {target.relative_to(root)}")


def shown_path(path, root):
    path = Path(path).resolve()
    return path.relative_to(root) if path.is_relative_to(root) else path


def command_symbol(args):
    from .views import symbol

    root = project_root()
    cell = topology(args.cell)
    source = Path(args.schematic) if args.schematic else root / "cells" / f"{args.cell}.spice"
    pins = symbol.checked_pins(source, cell)
    target = root / "build" / "views" / f"{args.cell}.sym"
    write(target, symbol.render(cell, pins, shown_path(source, root)))
    print(f"wrote {target.relative_to(root)}")


def command_lef(args):
    from .views import lef

    root = project_root()
    cell = topology(args.cell)
    source = Path(args.gds) if args.gds else root / "build" / "gds" / f"{args.cell}.gds"
    abstract = lef.read(source, cell)
    target = root / "build" / "views" / f"{args.cell}.lef"
    write(target, lef.render(abstract, cell, shown_path(source, root)))
    print(f"wrote {target.relative_to(root)}")


UPDATES = {
    "designs/{cell}/sizes.toml": "build/{cell}/sizes.toml",
    "cells/{cell}.spice": "build/cells/{cell}.spice",
}
# Views that a cell has once it is signed off; a cell with a committed view must rebuild it
VIEW_UPDATES = {
    "views/{cell}.sym": "build/views/{cell}.sym",
    "views/{cell}.lef": "build/views/{cell}.lef",
    "doc/{cell}_datasheet.rst": "build/views/{cell}_datasheet.rst",
    "views/{cell}.va": "build/views/{cell}.va",
}


def command_update(args):
    root = project_root()
    find_block(args.cell, root)
    pairs = []
    views = {committed: built for committed, built in VIEW_UPDATES.items()
             if (root / committed.format(cell=args.cell)).is_file()
             or (root / built.format(cell=args.cell)).is_file()}
    updates = dict(UPDATES)
    # only a block decoded from a run of its own name has built sizes
    if not (root / "runs" / "ga" / f"{args.cell}.json").is_file():
        del updates["designs/{cell}/sizes.toml"]
    for committed, built in {**updates, **views}.items():
        source = root / built.format(cell=args.cell)
        if not source.is_file():
            raise SiktaError(f"{source.relative_to(root)} is not built; run the stage that writes it")
        pairs.append((source, root / committed.format(cell=args.cell)))
    for source, target in pairs:
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, target)
        print(f"{source.relative_to(root)} -> {target.relative_to(root)}")


def command_characterise(args):
    import time

    from . import characterise

    root = project_root()
    sweep_file = Path(args.sweep_file) if args.sweep_file else root / "designs" / "characterisation.toml"
    jobs = characterise.load_sweep(sweep_file, args.sweep, root)
    folder = Path(args.out) if args.out else root / "build" / "char"
    start = time.monotonic()
    paths, simulated = characterise.run(jobs, folder, workers=args.jobs)
    seconds = time.monotonic() - start
    models = characterise.model_hash()
    points = sum(job.points for job in jobs)
    run_name = f"sweep {args.sweep}, models {models[:8]}"
    record = (f'sweep = "{args.sweep}"\ntables = {len(paths)}\npoints = {points}\n'
              f"simulated_tables = {simulated}\nreused_tables = {len(paths) - simulated}\n"
              f"seconds = {seconds:.1f}\n"
              f'models = "{models}"\nngspice = "{characterise.ngspice_version()}"\n')
    write(folder / "run.toml", record)
    print(f"characterise: {len(paths)} tables, {points} points, {seconds:.1f} s, in {folder}")
    if args.plots:
        from . import charplots

        target = Path(args.plots)
        written = charplots.write(paths, target, run_name)
        write(target / "run.toml", "# the run that made these figures, written by "
                                   "siktafold characterise --plots\n" + record)
        print(f"characterise: {len(written)} figures in {target}")


def parser():
    top = argparse.ArgumentParser(prog="siktafold", description="Amplifier sizing on IHP SG13G2")
    commands = top.add_subparsers(dest="command", required=True)

    step = commands.add_parser("netlist", help="write build/cells/CELL.spice from the sizes")
    step.add_argument("cell")
    step.add_argument("--sizes", help="a sizes file other than designs/CELL/sizes.toml")
    step.add_argument("--out", help="a folder other than build/cells")
    step.set_defaults(run=command_netlist)

    step = commands.add_parser("layout", help="write build/gds/CELL.gds from the sizes")
    step.add_argument("cell")
    step.add_argument("--sizes", help="a sizes file other than designs/CELL/sizes.toml")
    step.set_defaults(run=command_layout)

    step = commands.add_parser("plot-layout", help="a picture of build/gds/CELL.gds")
    step.add_argument("cell")
    step.add_argument("--out", required=True, help="the PNG file to write")
    step.set_defaults(run=command_plot_layout)

    step = commands.add_parser("plan", help="the equation plan, into build/CELL/plan.toml")
    step.add_argument("cell")
    step.add_argument("--point", help="a design point other than designs/CELL/point.toml")
    step.add_argument("--specification",
                      help="a specification other than signoff/CELL.specification.toml")
    step.add_argument("--tables", help="a table folder other than build/char")
    step.add_argument("--pending", help="a pending list whose project:plan:CHECK rows keep "
                                        "those failed checks open rather than failing")
    step.set_defaults(run=command_plan)

    step = commands.add_parser("fingers",
                               help="read each device's fingers back from the built GDS")
    step.add_argument("cell")
    step.add_argument("--sizes", help="a sizes file other than designs/CELL/sizes.toml")
    step.set_defaults(run=command_fingers)

    step = commands.add_parser("antenna",
                               help="the kit's antenna rules on build/gds/CELL.gds")
    step.add_argument("cell")
    step.set_defaults(run=command_antenna)

    step = commands.add_parser("parasitics",
                               help="fit each net's extracted capacitance against device width, "
                                    "into designs/CELL/parasitics.toml")
    step.add_argument("cell")
    step.add_argument("--plan-file", help="planned sizes other than build/CELL/plan.toml")
    step.add_argument("--out", help="a fit file other than designs/CELL/parasitics.toml")
    step.set_defaults(run=command_parasitics)

    step = commands.add_parser("parasitic-check",
                               help="phase margin of the schematic with the fit's capacitors "
                                    "against the extracted layout's")
    step.add_argument("cell")
    step.add_argument("--corner", default="ff", help="the corner of both runs (default ff)")
    step.add_argument("--sizes", help="a sizes file other than designs/CELL/sizes.toml")
    step.add_argument("--fit", help="a fit file other than designs/CELL/parasitics.toml")
    step.set_defaults(run=command_parasitic_check)

    step = commands.add_parser("characterise",
                               help="operating-point tables of the kit's devices, in build/char")
    step.add_argument("--sweep", default="full", help="a sweep of the sweep file (full, reduced)")
    step.add_argument("--sweep-file", help="a sweep file other than designs/characterisation.toml")
    step.add_argument("--jobs", type=int, help="ngspice runs at once (default: the core count)")
    step.add_argument("--out", help="a table folder other than build/char")
    step.add_argument("--plots", help="write the figures into this folder")
    step.set_defaults(run=command_characterise)

    step = commands.add_parser("currents",
                               help="each device's largest drain current over the corners at "
                                    "125 C, into designs/CELL/currents.toml")
    step.add_argument("cell")
    step.add_argument("--netlist", help="a schematic other than cells/CELL.spice")
    step.add_argument("--jobs", type=int, help="ngspice runs at once (default: the core count)")
    step.set_defaults(run=command_currents)

    step = commands.add_parser("conditions",
                               help="write build/CELL/conditions.sp, the bench conditions of "
                                    "the specification as parameters for signoff")
    step.add_argument("cell")
    step.set_defaults(run=conditions.command)

    step = commands.add_parser("symbol", help="write build/views/CELL.sym, the xschem symbol")
    step.add_argument("cell")
    step.add_argument("--schematic", help="a schematic other than cells/CELL.spice")
    step.set_defaults(run=command_symbol)

    step = commands.add_parser("lef", help="write build/views/CELL.lef from the built layout")
    step.add_argument("cell")
    step.add_argument("--gds", help="a layout other than build/gds/CELL.gds")
    step.set_defaults(run=command_lef)

    step = commands.add_parser("update", help="copy built files over the committed ones")
    step.add_argument("cell")
    step.set_defaults(run=command_update)

    from . import configure
    step = commands.add_parser("configure", help="write signoff/CELL.toml, the block's sign-off "
                                                 "configuration, from its topology's template")
    step.add_argument("cell")
    step.set_defaults(run=configure.command)

    step = commands.add_parser("decks", help="write the decks of signoff/CELL.toml that live in "
                                             "build/CELL/benches, with the block as the device "
                                             "under test")
    step.add_argument("cell")
    step.set_defaults(run=configure.command_decks)

    from .ga import commands as ga_commands
    ga_commands.add_commands(commands)
    from . import sizing_commands
    sizing_commands.add_commands(commands)
    from . import study_commands
    study_commands.add_commands(commands)
    from .views import commands as view_commands
    view_commands.add_commands(commands)
    from . import crossings
    crossings.add_commands(commands)
    from .views import veriloga
    veriloga.add_command(commands)
    from . import searches
    searches.add_command(commands)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        status = args.run(args)
    except SiktaError as error:
        print(f"siktafold: error: {error}", file=sys.stderr)
        return 2
    return status or 0
