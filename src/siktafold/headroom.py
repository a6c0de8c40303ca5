import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

from . import benches, specification
from .errors import BenchError, SiktaError

LIMIT = 0.05  # volts above vdss
DEVICES = ("MSRC1", "MSRC2", "MNM1", "MNM2")  # under the PMOS and NMOS cascodes
INSTANCE = re.compile(r"^\s*x(\w+)\s+(?:\S+\s+){4}(sg13_\w+)", re.IGNORECASE)


class Headroom(NamedTuple):
    device: str
    vds: float
    vdss: float
    margin: float

    @property
    def ok(self):
        return self.margin >= 0  # a NaN margin compares false and fails


def judge(device, vds, vdss, limit=LIMIT):
    return Headroom(device, vds, vdss, abs(vds) - (abs(vdss) + limit))


def worst(rows):
    return min(rows, key=lambda row: -math.inf if math.isnan(row.margin) else row.margin)


def models(netlist_text, devices=DEVICES):
    """Kit model of each device instance found in the cell netlist."""
    found = {}
    for line in netlist_text.splitlines():
        match = INSTANCE.match(line)
        if match:
            found[match.group(1).upper()] = match.group(2).lower()
    return {device: found[device.upper()] for device in devices if device.upper() in found}


def vector(device, model, parameter):
    return f"@n.xdut.x{device.lower()}.n{model}[{parameter}]"


def deck(kinds):
    lines = []
    for device, model in kinds.items():
        for parameter in ("vds", "vdss"):
            lines.append(f"let {device.lower()}_{parameter} = {vector(device, model, parameter)}")
            lines.append(f"print {device.lower()}_{parameter}")
    text = benches.deck_path("op").read_text()
    if ".endc" not in text:
        raise BenchError(f"{benches.deck_path('op')}: no .endc to print the device values before")
    return text.replace(".endc", "\n".join(lines) + "\n.endc", 1)


def rows(figures, devices=DEVICES):
    """One row per device; a device absent from the op output gets NaN and fails."""
    table = []
    for device in devices:
        vds = figures.get(f"{device.lower()}_vds", math.nan)
        vdss = figures.get(f"{device.lower()}_vdss", math.nan)
        table.append(judge(device, vds, vdss))
    return table


def check(netlist_path, corner, folder, conditions, devices=DEVICES):
    """Headroom of the devices under the cascodes in the unity-gain follower at the common
    mode."""
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise BenchError(f"{netlist_path}: netlist not found")
    kinds = models(netlist_path.read_text(), devices)
    figures = benches.run_bench("op", netlist_path, corner, folder, conditions,
                                deck_text=deck(kinds))
    return rows(figures, devices)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m siktafold.headroom",
                                     description="VDS headroom of the devices under the cascodes")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--corners", nargs="+", default=["tt"], choices=list(benches.CORNERS))
    parser.add_argument("--folder", type=Path, default=Path("build/headroom"))
    parser.add_argument("--cell", default="fc_ota",
                        help="the cell whose specification sets the bench conditions")
    args = parser.parse_args(argv)

    try:
        conditions = specification.for_cell(benches.ROOT, args.cell).params()
    except SiktaError as error:
        print(error, file=sys.stderr)
        return 2
    missed = False
    print(f"{'device':8} {'corner':8} {'vds':>8} {'vdss':>8} {'margin':>8}")
    for corner in args.corners:
        try:
            table = check(args.netlist, corner, args.folder / corner, conditions)
        except SiktaError as error:
            print(f"{corner}: {error}", file=sys.stderr)
            return 2
        for row in table:
            verdict = "ok" if row.ok else f"MISS, needs vds >= vdss + {LIMIT * 1e3:.0f} mV"
            print(f"{row.device:8} {corner:8} {row.vds:8.4f} {row.vdss:8.4f} {row.margin:8.4f}  {verdict}")
            missed = missed or not row.ok
    return 1 if missed else 0


if __name__ == "__main__":
    raise SystemExit(main())
