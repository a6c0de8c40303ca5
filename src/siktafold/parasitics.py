import hashlib
import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import benches, netlist, spice, tomlfile
from .errors import ParasiticsError, SiktaError
from .project import write

SUPPLIES = ("vdd", "vss")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
MEASURE = "width"

# DATA POINTS
# Each group of a point takes one of these deviations, drawn with a fixed seed. The first
# point is the plan itself.
LEVELS = ("111000", "100110", "000000", "000110", "011000")  # 0.625, 0.8125, 1, 1.1875, 1.375
POINTS = 8
SEED = 11

PM_TOLERANCE_DEG = 1.0
SIGNOFF_TIMEOUT_S = 900


# READER
@dataclass(frozen=True)
class Extraction:
    cell: str
    ports: tuple
    capacitance: dict  # net -> F, every capacitor that touches the net
    capacitors: int


def value(text, where):
    """A SPICE number with an optional scale suffix (1.5e-15, 1.5f, 2meg)."""
    match = NUMBER.match(text)
    if not match:
        raise ParasiticsError(f"{where}: {text!r} is not a number")
    number = float(match.group(1))
    suffix = match.group(2)
    return number * SCALE[suffix.lower()] if suffix else number


def logical_lines(text, where):
    """(line number, text) of each statement, with its continuation lines joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ParasiticsError(f"{where}:{number}: a continuation line with no line "
                                      f"before it")
            first, joined = lines[-1]
            lines[-1] = (first, f"{joined} {line[1:].strip()}")
            continue
        lines.append((number, line))
    return lines


def read_text(text, where="netlist"):
    """Capacitance of each net of a flat extracted subcircuit.

    A capacitor between two nets counts in full on both, as if the other end were grounded.
    Devices are skipped, and any other line fails."""
    cell, ports, ended = None, (), False
    capacitance, count = {}, 0
    for number, line in logical_lines(text, where):
        place = f"{where}:{number}"
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if cell is not None:
                raise ParasiticsError(f"{place}: a second .subckt; the netlist must be flat")
            if len(fields) < 2:
                raise ParasiticsError(f"{place}: .subckt without a name")
            cell, ports = fields[1], tuple(fields[2:])
        elif head == ".ends":
            if cell is None or ended:
                raise ParasiticsError(f"{place}: .ends without its .subckt")
            ended = True
        elif head == ".end" and ended:
            continue
        elif cell is None or ended:
            raise ParasiticsError(f"{place}: a line outside the subcircuit: {line}")
        elif head[0] in "xm":
            continue
        elif head[0] == "c":
            if len(fields) != 4:
                raise ParasiticsError(f"{place}: a capacitor must read 'Cname net net value', "
                                      f"found: {line}")
            first, second, farads = fields[1], fields[2], value(fields[3], place)
            if not math.isfinite(farads) or farads < 0:
                raise ParasiticsError(f"{place}: capacitance {fields[3]} is not a finite "
                                      f"positive value")
            count += 1
            if first != second:
                for net in (first, second):
                    capacitance[net] = capacitance.get(net, 0.0) + farads
        elif head[0] == "r":
            raise ParasiticsError(f"{place}: a resistor; the reader takes a capacitance-only "
                                  f"extraction (parasitics = \"c\")")
        else:
            raise ParasiticsError(f"{place}: can't read this line: {line}")
    if cell is None:
        raise ParasiticsError(f"{where}: no .subckt")
    if not ended:
        raise ParasiticsError(f"{where}: subcircuit {cell} has no .ends")
    if count == 0:
        raise ParasiticsError(f"{where}: no capacitor in {cell}; was it extracted with "
                              f"parasitics?")
    return Extraction(cell, ports, capacitance, count)


def read_extracted(path):
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"{path}: no extracted netlist")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ParasiticsError(f"{path}: not a text netlist") from None
    return read_text(text, str(path))


# WIDTH MEASURE
def members(topology, net):
    """Devices whose drain, gate or source is on the net, each once."""
    return tuple(entry.name for entry in topology.DEVICES
                 if net in (entry.drain, entry.gate, entry.source))


def fitted_nets(topology):
    nets = []
    for entry in topology.DEVICES:
        for net in (entry.drain, entry.gate, entry.source):
            if net not in SUPPLIES and net not in nets:
                nets.append(net)
    return tuple(nets)


def width(sizes, devices):
    """Sum of the drawn widths, in um."""
    missing = [name for name in devices if name not in sizes]
    if missing:
        raise ParasiticsError(f"no size for {', '.join(missing)}")
    return sum(sizes[name].w for name in devices)


# FIT
@dataclass(frozen=True)
class NetFit:
    devices: tuple
    offset_ff: float
    slope_ff_per_um: float
    residual_ff: float  # largest over the data points

    def capacitance_ff(self, sizes):
        return self.offset_ff + self.slope_ff_per_um * width(sizes, self.devices)


@dataclass(frozen=True)
class Fit:
    cell: str
    nets: dict  # net -> NetFit


def fit_line(widths, capacitances, what):
    """Least-squares offset, slope and largest residual of capacitance against width."""
    x = np.asarray(widths, dtype=float)
    y = np.asarray(capacitances, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ParasiticsError(f"{what}: {x.size} widths against {y.size} capacitances")
    if x.size < 2:
        raise ParasiticsError(f"{what}: {x.size} data point; a slope needs two")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ParasiticsError(f"{what}: a width or capacitance is not finite")
    spread = x - x.mean()
    if np.sum(spread ** 2) <= (1e-9 * max(1.0, float(np.abs(x).max()))) ** 2:
        raise ParasiticsError(f"{what}: every point has the width {x[0]:g} um; a slope needs "
                              f"two widths")
    slope = float(np.sum(spread * (y - y.mean())) / np.sum(spread ** 2))
    offset = float(y.mean() - slope * x.mean())
    residual = float(np.max(np.abs(y - offset - slope * x)))
    return offset, slope, residual


@dataclass(frozen=True)
class Point:
    chromosome: str
    sizes: dict
    capacitance_ff: dict


def fit_points(topology, points):
    nets = {}
    for net in fitted_nets(topology):
        devices = members(topology, net)
        missing = [point.chromosome for point in points if net not in point.capacitance_ff]
        if missing:
            raise ParasiticsError(f"net {net}: no capacitor in the extraction of chromosome "
                                  f"{missing[0]}")
        widths = [width(point.sizes, devices) for point in points]
        values = [point.capacitance_ff[net] for point in points]
        if len(points) >= 2 and max(widths) - min(widths) <= 1e-9 * max(1.0, max(widths)):
            # every device on the net keeps its planned size (O2), so its capacitance is a
            # constant, the mean of the points
            mean = sum(values) / len(values)
            nets[net] = NetFit(devices, mean, 0.0, max(abs(value - mean) for value in values))
        else:
            nets[net] = NetFit(devices, *fit_line(widths, values, f"net {net}"))
    return Fit(topology.NAME, nets)


# FIT FILE
def render(fit, points, plan_source, plan_digest, layout_commit, bits):
    lines = [f"# Generated by 'siktafold parasitics {fit.cell}' in a checkout at {layout_commit} "
             f"from the plan {plan_source} decoded at the {len(points)} chromosomes of the "
             f"[[point]] tables, each drawn and extracted; do not edit",
             "# Capacitance of each net from signoff extract, every capacitor that touches it, "
             "against the sum of the drawn widths of the devices on the net",
             f'cell = "{fit.cell}"',
             f'measure = "{MEASURE}"',
             f'plan = "{plan_source}"',
             f'plan_sizes_sha256 = "{plan_digest}"',
             f'layout_commit = "{layout_commit}"',
             f"bits = {bits}",
             f"seed = {SEED}",
             ""]
    for net, entry in fit.nets.items():
        devices = ", ".join(f'"{name}"' for name in entry.devices)
        lines += [f"[net.{net}]",
                  f"devices = [{devices}]",
                  f"offset_ff = {entry.offset_ff:.8g}",
                  f"slope_ff_per_um = {entry.slope_ff_per_um:.8g}",
                  f"largest_residual_ff = {entry.residual_ff:.6g}",
                  ""]
    for point in points:
        widths = ", ".join(f"{name} = {size.w:g}" for name, size in point.sizes.items())
        values = ", ".join(f"{net} = {point.capacitance_ff[net]:.8g}" for net in fit.nets)
        lines += ["[[point]]",
                  f'chromosome = "{point.chromosome}"',
                  f"w_um = {{{widths}}}",
                  f"capacitance_ff = {{{values}}}",
                  ""]
    return "\n".join(lines)


def _number(path, entry, name):
    number = entry.get(name)
    if isinstance(number, bool) or not isinstance(number, (int, float)) \
            or not math.isfinite(number):
        raise ParasiticsError(f"{path}: {name} must be a finite number, found {number!r}")
    return float(number)


def load(path, topology=None):
    """The fit file. With a topology, each net's devices must be the ones on that net."""
    path = Path(path)
    data = tomlfile.read(path, ParasiticsError, "parasitic fit")
    if data.get("measure") != MEASURE:
        raise ParasiticsError(f"{path}: measure must be \"{MEASURE}\", found "
                              f"{data.get('measure')!r}")
    table = data.get("net")
    if not isinstance(table, dict) or not table:
        raise ParasiticsError(f"{path}: no [net.NAME] tables")
    nets = {}
    for net, entry in table.items():
        where = f"{path}: net.{net}"
        if not isinstance(entry, dict):
            raise ParasiticsError(f"{where} must be a table")
        devices = entry.get("devices")
        if not isinstance(devices, list) or not devices \
                or not all(isinstance(name, str) for name in devices):
            raise ParasiticsError(f"{where}.devices must be a list of device names")
        if topology is not None and tuple(devices) != members(topology, net):
            raise ParasiticsError(f"{where}.devices are {devices}, but the devices on {net} "
                                  f"in {topology.NAME} are {list(members(topology, net))}")
        nets[net] = NetFit(tuple(devices), _number(where, entry, "offset_ff"),
                           _number(where, entry, "slope_ff_per_um"),
                           _number(where, entry, "largest_residual_ff"))
    return Fit(str(data.get("cell", "")), nets)


# ANNOTATION
def subckt_nets(lines):
    nets = set()
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            nets.update(fields[2:])
        elif head[0] in "xm":
            nodes = [field for field in fields[1:] if "=" not in field]
            nets.update(nodes[:-1])
        elif head[0] == "c":
            nets.update(fields[1:3])
    return nets


def before_ends(lines, added):
    ends = [index for index, line in enumerate(lines)
            if line.split()[:1] and line.split()[0].lower() == ".ends"]
    if len(ends) != 1:
        raise ParasiticsError(f"the subcircuit text holds {len(ends)} .ends lines, not one")
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


def annotate(subckt_text, sizes, fit):
    """The subcircuit with a capacitor to vss on each net of the fit, for the optimiser's
    estimate only."""
    lines = subckt_text.splitlines()
    nets = subckt_nets(lines)
    unknown = [net for net in fit.nets if net not in nets]
    if unknown:
        raise ParasiticsError(f"net {unknown[0]} of the fit is not in the subcircuit")
    if "vss" not in nets:
        raise ParasiticsError("the subcircuit has no net vss")

    added = ["* PARASITICS"]
    for net, entry in fit.nets.items():
        farads = entry.capacitance_ff(sizes)
        if not farads > 0:
            raise ParasiticsError(f"net {net}: the fit gives {farads:.4g} fF at "
                                  f"{width(sizes, entry.devices):g} um")
        added.append(f"CPAR_{net} {net} vss {farads:.6g}f")
    return before_ends(lines, added)


def without_capacitors(text):
    """An extracted netlist with its capacitor statements, continuation lines and all, taken out."""
    kept, dropping = [], False
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        dropping = stripped[:1].lower() == "c"
        if not dropping:
            kept.append(line)
    return "\n".join(kept) + "\n"


def grounded(text, extraction):
    """An extracted netlist with each net's total capacitance to vss in place of its
    capacitors, the convention of the fit."""
    added = ["* GROUNDED WIRING"]
    added += [f"CGND_{net} {net} vss {farads * 1e15:.6g}f"
              for net, farads in extraction.capacitance.items() if net not in SUPPLIES]
    return before_ends(without_capacitors(text).splitlines(), added)


# RUNS OF SIGNOFF
def run_signoff(root, arguments, timeout=SIGNOFF_TIMEOUT_S):
    if shutil.which("signoff") is None:
        raise ParasiticsError("signoff not found on PATH")
    try:
        result = subprocess.run(["signoff", *arguments], cwd=root, env=spice.environment(),
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ParasiticsError(f"signoff {arguments[0]} ran past {timeout} s") from None
    return result.returncode, result.stdout + result.stderr


def tail(text, count=8):
    return "\n".join(text.strip().splitlines()[-count:])


def shown(path, root):
    path = Path(path).resolve()
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


def extract(root, cell, folder):
    """signoff extract of build/gds/CELL.gds against FOLDER/cells/CELL.spice."""
    config = f"signoff/{cell}.toml"
    target = folder / "extracted" / f"{cell}.spice"
    target.unlink(missing_ok=True)
    status, output = run_signoff(root, ["extract", config, cell, "-j", "1",
                                        "-D", f"schematics={shown(folder / 'cells', root)}",
                                        "--to", shown(folder / "extracted", root),
                                        "--out", shown(folder / "signoff", root)])
    (folder / "extract.log").write_text(output)
    if status != 0:
        raise ParasiticsError(f"signoff extract of {shown(folder, root)} exited with status "
                              f"{status}:\n{tail(output)}")
    return read_extracted(target)


def sim_figures(output, bench, corner, where):
    """Figures of one bench and corner from the output of signoff sim."""
    lines = [line for line in output.splitlines() if line.startswith(f"{bench} {corner}: ")]
    if len(lines) != 1:
        raise ParasiticsError(f"{where}: {len(lines)} lines of '{bench} {corner}:' in the "
                              f"output of signoff sim, not one")
    figures = {}
    for item in lines[0].split(": ", 1)[1].split(", "):
        name, equals, text = item.partition("=")
        if not equals:
            raise ParasiticsError(f"{where}: can't read {item!r} in {lines[0]!r}")
        try:
            figures[name.strip()] = float(text)
        except ValueError:
            raise ParasiticsError(f"{where}: figure {name} has no number: {lines[0]!r}") from None
    return figures


def simulate(root, cell, bench, corner, folder, schematic=False):
    config = f"signoff/{cell}.toml"
    arguments = ["sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1",
                 "-D", f"schematics={shown(folder / 'cells', root)}",
                 "--out", shown(folder / ("signoff_schematic" if schematic else "signoff_sim"),
                                root)]
    if schematic:
        arguments.append("--schematic")
    status, output = run_signoff(root, arguments)
    (folder / f"sim_{'schematic' if schematic else 'extracted'}.log").write_text(output)
    # signoff sim exits 1 when a row is missed, which leaves its figures good
    if status not in (0, 1):
        raise ParasiticsError(f"signoff sim exited with status {status}:\n{tail(output)}")
    return sim_figures(output, bench, corner, f"signoff sim {bench} --corner {corner}")


# LAYOUTS
def layout_writer(root, cell):
    """The layout generator, holding the committed design's branch currents, which size the
    wires of every layout drawn here."""
    from . import currents
    from .layout import fc_ota as drawing

    if drawing.topology.NAME != cell:
        raise ParasiticsError(f"the layout generator draws {drawing.topology.NAME}, not {cell}")
    try:
        branch = currents.load(Path(root) / "designs" / cell / "currents.toml", drawing.topology)
    except SiktaError as error:
        raise ParasiticsError(str(error)) from None
    return lambda table, path: drawing.write_gds(table, branch, path)


class KeptLayout:
    """Puts back build/gds/CELL.gds as it was, since every point draws over it."""

    def __init__(self, root, cell, folder):
        self.path = Path(root) / "build" / "gds" / f"{cell}.gds"
        self.copy = Path(folder) / "kept.gds"

    def __enter__(self):
        self.kept = self.path.is_file()
        if self.kept:
            self.copy.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(self.path, self.copy)
        return self

    def __exit__(self, *exception):
        if self.kept:
            shutil.copyfile(self.copy, self.path)
        else:
            self.path.unlink(missing_ok=True)


def draw_and_extract(root, cell, topology, table, folder, source):
    folder.mkdir(parents=True, exist_ok=True)
    write(folder / "cells" / f"{cell}.spice", netlist.write_subckt(topology, table, source))
    try:
        layout_writer(root, cell)(table, Path(root) / "build" / "gds" / f"{cell}.gds")
    except SiktaError as error:
        raise ParasiticsError(f"layout of {shown(folder, root)}: {error}") from None
    return extract(root, cell, folder)


# GENERATOR
def chromosomes(topology, bits, count=POINTS, seed=SEED):
    from .ga import encoding

    if any(len(level) != bits for level in LEVELS):
        raise ParasiticsError(f"the deviations of the data points have {len(LEVELS[0])} bits, "
                              f"the design's vectors {bits}")
    groups = len(encoding.gene_groups(topology))
    draws = np.random.default_rng(seed).integers(len(LEVELS), size=(count - 1, groups))
    rows = [["0" * bits] * groups] + [[LEVELS[index] for index in row] for row in draws]
    return [" ".join(row) for row in rows]


def collect(root, topology, plan, bits, folder, source):
    from .ga import encoding

    cell = topology.NAME
    points = []
    with KeptLayout(root, cell, folder):
        for number, text in enumerate(chromosomes(topology, bits)):
            table = encoding.decode(encoding.from_text(text), plan, topology, bits)
            extraction = draw_and_extract(root, cell, topology, table, folder / f"point{number}",
                                          f"{source} and chromosome {text.replace(' ', '')}")
            points.append(Point(text, table, {net: farads * 1e15 for net, farads
                                              in extraction.capacitance.items()}))
            print(f"point {number}: {text}, {extraction.capacitors} capacitors")
    return points


def layout_commit(root):
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root,
                                capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    return result.stdout.strip() if result.returncode == 0 else "unknown"


# COMPARISON
def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


def sizes_digest(table):
    text = "\n".join(f"{name} {size.w!r} {size.l!r} {size.finger_width!r} {size.fingers}"
                     for name, size in sorted(table.items()))
    return digest(text)


def compare(root, topology, table, fit, fit_text, corner, folder, source, conditions):
    """Phase margin of the ac bench on the extracted layout and on the schematic with the
    fit's capacitors, with the runs that part the difference, as the lines of a TOML record."""
    cell = topology.NAME
    folder.mkdir(parents=True, exist_ok=True)
    extraction = draw_and_extract(root, cell, topology, table, folder, source)
    by_signoff = simulate(root, cell, "ac", corner, folder)
    schematic_by_signoff = simulate(root, cell, "ac", corner, folder, schematic=True)

    # NETLISTS OF THE BENCH RUNS
    schematic = netlist.write_subckt(topology, table, source)
    extracted = (folder / "extracted" / f"{cell}.spice").read_text()
    texts = {"schematic": schematic,
             "annotated": annotate(schematic, table, fit),
             "extracted": extracted,
             "devices_only": without_capacitors(extracted),
             "grounded": grounded(extracted, extraction)}
    figures = {}
    for name, text in texts.items():
        write(folder / name / f"{cell}.spice", text)
        figures[name] = benches.run_bench("ac", folder / name / f"{cell}.spice", corner,
                                          folder / name / "bench", conditions)
    difference = figures["annotated"]["pm_deg"] - by_signoff["pm_deg"]

    # RECORD
    absent = [net for net in fit.nets if net not in extraction.capacitance]
    if absent:
        raise ParasiticsError(f"net {absent[0]} of the fit has no capacitor in the extraction "
                              f"of {shown(folder, root)}")
    nets = ", ".join(f"{net} = {extraction.capacitance[net] * 1e15:.5g}" for net in fit.nets)
    estimates = ", ".join(f"{net} = {entry.capacitance_ff(table):.5g}"
                          for net, entry in fit.nets.items())
    lines = [f'cell = "{cell}"',
             f'corner = "{corner}"',
             f'layout_commit = "{layout_commit(root)}"',
             f'sizes_sha256 = "{sizes_digest(table)}"',
             f'fit_sha256 = "{digest(fit_text)}"',
             f"pm_difference_deg = {difference:.4f}",
             "",
             "# ac bench figures: signoff sim on the extracted layout and on the schematic,",
             "# then benches.run_bench on each netlist",
             "[signoff]",
             f"pm_extracted_deg = {by_signoff['pm_deg']:.4f}",
             f"gbw_extracted_mhz = {by_signoff['gbw_mhz']:.4f}",
             f"pm_schematic_deg = {schematic_by_signoff['pm_deg']:.4f}",
             f"gbw_schematic_mhz = {schematic_by_signoff['gbw_mhz']:.4f}",
             "",
             "[bench]"]
    for name in texts:
        lines += [f"pm_{name}_deg = {figures[name]['pm_deg']:.4f}",
                  f"gbw_{name}_mhz = {figures[name]['gbw_mhz']:.4f}"]
    lines += ["",
              "[capacitance_ff]",
              f"extracted = {{{nets}}}",
              f"fit = {{{estimates}}}",
              ""]
    return difference, "\n".join(lines)
