import os
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

from . import spice
from .errors import SiktaError

DECK = "libs.tech/klayout/tech/drc/run_drc.py"


class AntennaError(SiktaError):
    pass


def read_report(path):
    """Violations by rule in the kit deck's report; every rule it ran is a key."""
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"{path}: no antenna report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise AntennaError(f"{path}: not a readable report ({error})") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise AntennaError(f"{path}: the report has no categories or items section")
    rules = [entry.findtext("name", "").strip() for entry in categories.findall("category")]
    if not rules or not all(rule.startswith("Ant.") for rule in rules):
        raise AntennaError(f"{path}: the report names no antenna rule")
    counts = Counter({rule: 0 for rule in rules})
    for item in items.findall("item"):
        rule = item.findtext("category", "").strip().strip("'")
        if rule not in counts:
            raise AntennaError(f"{path}: an item of rule {rule!r}, which the report does not list")
        counts[rule] += 1
    return dict(counts)


def run(layout, cell, folder, timeout=600):
    """The kit's antenna deck on one layout; returns violations by rule."""
    layout = Path(layout)
    if not layout.is_file():
        raise AntennaError(f"{layout}: no layout; run siktafold layout {cell} first")
    script = spice.kit_root() / DECK
    if not script.is_file():
        raise AntennaError(f"{script}: the kit's DRC runner is missing")
    python = os.environ.get("PYTHON_EXE") or "python3"
    if shutil.which(python) is None:
        raise AntennaError(f"{python} not found; set PYTHON_EXE to a Python with klayout")
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = [python, str(script), f"--path={layout.resolve()}", "--antenna_only",
               f"--run_dir={folder.resolve()}", f"--topcell={cell}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise AntennaError(f"the antenna deck ran past {timeout} s") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    # the runner exits 1 when it found a violation, and that must agree with its report
    if result.returncode not in (0, 1):
        raise AntennaError(f"the antenna deck exited with status {result.returncode}; "
                           f"see {folder / 'run.log'}")
    reports = sorted(folder.glob("*_antenna.lyrdb"))
    if len(reports) != 1:
        raise AntennaError(f"{folder}: {len(reports)} antenna reports, expected one")
    counts = read_report(reports[0])
    if (result.returncode == 1) != any(counts.values()):
        raise AntennaError(f"the antenna deck exited with status {result.returncode}, but its "
                           f"report holds {sum(counts.values())} violations")
    return counts
