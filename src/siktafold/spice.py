import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .errors import BenchError

KIT = "ihp-sg13g2"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILED_MEASURE = re.compile(r"meas\w*\s.*failed|measure.*failed|Error: measure", re.IGNORECASE)
ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:", re.IGNORECASE)
DROPPED = re.compile(r"ignored|not a valid|unknown (model|subckt|device|parameter)|"
                     r"could not find", re.IGNORECASE)
UNDEFINED = re.compile(r"undefined parameter", re.IGNORECASE)
CORNERS = ("tt", "ss", "ff", "sf", "fs")


def kit_root(kit=KIT):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / kit
    if not path.is_dir():
        raise BenchError(f"PDK_ROOT={root}: kit {kit} not found")
    return path


def environment():
    env = dict(os.environ)
    env["PDK"] = KIT
    env["PDK_ROOT"] = str(kit_root().parent)
    env["OMP_NUM_THREADS"] = "1"
    return env


def header(process="tt", vdd=1.2, temp=27, mismatch=False, seed=None, cells=(), params=None):
    """Model, supply and temperature lines that signoff would supply to a bench deck."""
    if process not in CORNERS:
        raise BenchError(f"process corner {process!r} is not one of {', '.join(CORNERS)}")
    section = f"mos_{process}_mismatch" if mismatch else f"mos_{process}"
    lines = [f".lib cornerMOSlv.lib {section}",
             f".param vdd={vdd:g}",
             f".temp {temp:g}"]
    lines += [f".param {name}={value:g}" for name, value in (params or {}).items()]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [f".include {Path(cell).resolve()}" for cell in cells]
    return "\n".join(lines)


def compose(deck_text, head):
    """Put the header lines after the deck's title line."""
    title, _, body = deck_text.partition("\n")
    return f"{title}\n{head}\n{body}"


def run(deck_text, folder, expected=(), timeout=600, ngspice="ngspice"):
    """Run one deck in its own folder with one thread and return its figures.

    A run with an error, a failed measure, or an expected figure that is missing or
    not finite raises BenchError with the reason."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # this ngspice is built with OpenMP: the thread count is set in .spiceinit, and
    # OMP_NUM_THREADS=1 in its environment too, because two runs without it were seen to hang
    init = (kit_root() / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck_text)
    if shutil.which(ngspice, path=environment().get("PATH")) is None:
        raise BenchError(f"{ngspice} not found on PATH")
    try:
        result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment(),
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{folder}: ngspice ran past {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    return parse(log, expected, folder, result.returncode)


def parse(log, expected=(), where="run", returncode=0):
    # a parameter that nobody supplied stops ngspice with status 1; the line naming it is
    # more use than the status
    for line in log.splitlines():
        if UNDEFINED.search(line):
            raise BenchError(f"{where}: ngspice error: {line.strip()}")
    if returncode != 0:
        raise BenchError(f"{where}: ngspice exited with status {returncode}")
    for line in log.splitlines():
        if FAILED_MEASURE.search(line):
            raise BenchError(f"{where}: a measure failed: {line.strip()}")
        if ERROR.search(line) and "warning" not in line.lower():
            raise BenchError(f"{where}: ngspice error: {line.strip()}")
        # ngspice drops a line it can't read with no more than a warning and simulates the rest
        if DROPPED.search(line):
            raise BenchError(f"{where}: ngspice dropped part of the deck: {line.strip()}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            figures[name] = float(text)
        except ValueError:
            raise BenchError(f"{where}: figure {name} has no number: {line.strip()}") from None
    for name in expected:
        if name not in figures:
            raise BenchError(f"{where}: figure {name} is missing")
        if not math.isfinite(figures[name]):
            raise BenchError(f"{where}: figure {name} = {figures[name]} is not finite")
    return figures
