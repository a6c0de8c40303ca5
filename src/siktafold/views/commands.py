import datetime
import subprocess
from pathlib import Path

from ..ga.commands import _shown
from ..project import root as project_root
from ..project import topology, write


def summary_path(root, cell):
    return root / "doc" / "runs" / f"signoff_{cell}_summary.toml"


def notes_path_of(root, cell):
    return root / "designs" / cell / "datasheet.toml"


def report_folder(root, cell):
    return root / "build" / "signoff" / cell


def commit_of(root):
    """The short commit of the checkout, marked dirty where tracked files differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                                capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=root, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{commit}-dirty" if dirty.strip() else commit


# SUMMARY
def command_summary(args):
    from . import datasheet

    root = project_root()
    topology(args.cell)
    folder = report_folder(root, args.cell)
    table = datasheet.read_table(folder / "spec" / "table.md")
    report = datasheet.read_report(folder / "report.json")
    date = args.date or datetime.date.today().isoformat()
    commit = args.commit or commit_of(root)
    text = datasheet.summarise(table, report, args.cell, date, commit)
    target = Path(args.out) if args.out else summary_path(root, args.cell)
    write(target, text)
    print(f"wrote {_shown(target, root)}: {len(table)} rows, SIGNOFF {report[0]} on {commit}")


# DATASHEET
def command_datasheet(args):
    from .. import specification
    from . import datasheet

    root = project_root()
    cell = topology(args.cell)
    source = summary_path(root, args.cell)
    summary = datasheet.load_summary(source)
    spec = specification.for_cell(root, args.cell)

    if args.check:
        _, figures = datasheet.read_report(report_folder(root, args.cell) / "report.json")
        found = datasheet.compare(summary, figures)
        for line in found:
            print(f"stale: {line}")
        if found:
            print(f"DATASHEET STALE: {len(found)} figures of {_shown(source, root)} differ from "
                  f"the fresh signoff run beyond their printed rounding; run 'siktafold summary "
                  f"{args.cell}' after a passing run")
            return 1
        print(f"DATASHEET CURRENT: {len(summary['row'])} rows of {_shown(source, root)} agree "
              f"with the fresh signoff run")
        return 0

    if args.figures:
        netlist = report_folder(root, args.cell) / "netlists" / f"{args.cell}.spice"
        if not netlist.is_file():
            raise datasheet.DatasheetError(f"{_shown(netlist, root)}: no extracted netlist; run "
                                           f"signoff run signoff/{args.cell}.toml first")
        drawn = datasheet.draw_figures(netlist, root / "build" / "views" / "figures",
                                       spec.params(), root / "doc" / "figures" / "datasheet",
                                       args.cell)
        for path in drawn:
            print(f"wrote {_shown(path, root)}")
        return 0

    notes_path = notes_path_of(root, args.cell)
    notes = datasheet.load_notes(notes_path)
    text = datasheet.render(summary, cell.PINS, spec, _shown(source, root), "figures/datasheet",
                            notes, _shown(notes_path, root))
    target = root / "build" / "views" / f"{args.cell}_datasheet.rst"
    write(target, text)
    print(f"wrote {_shown(target, root)}")
    return 0


def add_commands(subparsers):
    step = subparsers.add_parser("summary", help="the summary of the last signoff run that the "
                                                 "datasheet is generated from")
    step.add_argument("cell")
    step.add_argument("--date", help="the run's date (default today)")
    step.add_argument("--commit", help="the run's commit (default the checkout's)")
    step.add_argument("--out", help="a file other than doc/runs/signoff_CELL_summary.toml")
    step.set_defaults(run=command_summary)

    step = subparsers.add_parser("datasheet", help="the datasheet from the committed sign-off "
                                                   "summary, or its check against a fresh run")
    step.add_argument("cell")
    choice = step.add_mutually_exclusive_group()
    choice.add_argument("--check", action="store_true",
                        help="fail where the summary differs from build/signoff/CELL/report.json")
    choice.add_argument("--figures", action="store_true",
                        help="the Bode plot and step response of the extracted netlist at tt")
    step.set_defaults(run=command_datasheet)
