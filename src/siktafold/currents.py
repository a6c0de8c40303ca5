import hashlib
import math
from dataclasses import dataclass
from pathlib import Path

from . import benches, executor, headroom, spice, tomlfile
from .errors import BenchError
from .topologies import fc_ota

TEMPERATURE_C = 125  # of the current-density rules that the layout sizes its wires by
VDD = 1.2
CORNERS = tuple(benches.Corner(name, name, VDD, TEMPERATURE_C) for name in spice.CORNERS)
SUPPLY_TOLERANCE = 0.02
REFERENCE = "iref"  # the op bench's bias current source, fed from vdd


@dataclass(frozen=True)
class Reading:
    corner: str
    currents: dict  # device -> |ID| in uA
    idd_ua: float
    reference_ua: float


def figure(device):
    return f"id_{device.lower()}_ua"


def vector(device, model):
    # ide is the PSP model's drain terminal current, channel and junction together
    return f"@n.xdut.x{device.lower()}.n{model}[ide]"


def deck(kinds, text=None, name=None):
    text = benches.deck_path("op").read_text() if text is None else text
    if name is not None and name != benches.BENCH_CELL:
        text = benches.for_block(text, name, benches.deck_path("op"))
    if ".endc" not in text:
        raise BenchError(f"{benches.deck_path('op')}: no .endc to print the currents before")
    lines = []
    for device, model in kinds.items():
        lines.append(f"let {figure(device)} = {vector(device, model)} * 1e6")
        lines.append(f"print {figure(device)}")
    lines.append(f"let reference_ua = @{REFERENCE}[current] * 1e6")
    lines.append("print reference_ua")
    return text.replace(".endc", "\n".join(lines) + "\n.endc", 1)


def models(netlist_path, topology=fc_ota):
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise BenchError(f"{netlist_path}: netlist not found")
    names = [device.name for device in topology.DEVICES]
    kinds = headroom.models(netlist_path.read_text(), names)
    missing = [name for name in names if name not in kinds]
    if missing:
        raise BenchError(f"{netlist_path}: no instance of {', '.join(missing)}")
    return kinds


# RUNS
def measure(netlist_path, corner, folder, conditions, topology=fc_ota, name=None):
    """Drain current of every device in the op bench at one corner."""
    kinds = models(netlist_path, topology)
    expected = [figure(device) for device in kinds] + ["idd_ua", "reference_ua"]
    figures = benches.run_bench("op", netlist_path, corner, folder, conditions,
                                deck_text=deck(kinds, name=name), expected=expected)
    currents = {name: abs(figures[figure(name)]) for name in kinds}
    return Reading(corner.name, currents, figures["idd_ua"], abs(figures["reference_ua"]))


def run(netlist_path, folder, conditions, topology=fc_ota, corners=CORNERS, workers=None,
        name=None):
    netlist_path = Path(netlist_path).resolve()
    models(netlist_path, topology)

    def work(corner, path):
        return measure(netlist_path, corner, path / "bench", conditions, topology, name)

    return executor.run_all(corners, work, folder, workers=workers, label="currents")


# FIGURES
def largest(readings):
    """Each device's largest current over the readings, with its corner; a tie keeps the first."""
    if not readings:
        raise BenchError("no corner was read")
    worst = {}
    for reading in readings:
        for device, current in reading.currents.items():
            if not math.isfinite(current):
                raise BenchError(f"{reading.corner}: current of {device} is {current}")
            if device not in worst or current > worst[device][0]:
                worst[device] = (current, reading.corner)
    return worst


def vdd_side(reading, topology=fc_ota):
    """Current drawn from vdd by the devices whose source is on it, and by the reference."""
    return sum(reading.currents[device.name] for device in topology.DEVICES
               if device.source == "vdd") + reading.reference_ua


def supply_error(reading, topology=fc_ota):
    return vdd_side(reading, topology) / reading.idd_ua - 1


def check_supply(readings, topology=fc_ota, tolerance=SUPPLY_TOLERANCE):
    for reading in readings:
        if not reading.idd_ua > 0:
            raise BenchError(f"{reading.corner}: the op bench's supply current is "
                             f"{reading.idd_ua} uA")
        error = supply_error(reading, topology)
        if not abs(error) <= tolerance:
            raise BenchError(f"{reading.corner}: the vdd side of the cell draws "
                             f"{vdd_side(reading, topology):.3f} uA against the op bench's "
                             f"{reading.idd_ua:.3f} uA, {error:+.2%}, more than "
                             f"{tolerance:.0%} apart")


def digest(netlist_path):
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise BenchError(f"{netlist_path}: netlist not found")
    return hashlib.sha256(netlist_path.read_bytes()).hexdigest()


def render(cell, readings, netlist_path, topology=fc_ota, shown=None):
    worst = largest(readings)
    lines = [f"# Generated by 'siktafold currents {cell}' from {shown or netlist_path} in "
             f"benches/op.sp; do not edit",
             f'cell = "{topology.NAME}"',
             f'netlist_sha256 = "{digest(netlist_path)}"',
             f"temperature_c = {TEMPERATURE_C}",
             f"vdd_v = {VDD}",
             "corners = [" + ", ".join(f'"{reading.corner}"' for reading in readings) + "]",
             "",
             "# Largest |ID| of each device over the corners",
             "[devices]"]
    for device in topology.DEVICES:
        current, corner = worst[device.name]
        lines.append(f'{device.name} = {{ current_ua = {current:.4f}, corner = "{corner}" }}')
    lines += ["", "# Supply current of the op bench, and the sum over the devices with their "
                  "source on vdd plus the reference",
              "[supply]"]
    for reading in readings:
        lines.append(f"{reading.corner} = {{ idd_ua = {reading.idd_ua:.4f}, "
                     f"vdd_side_ua = {vdd_side(reading, topology):.4f} }}")
    return "\n".join(lines) + "\n"


# FILE
def load(path, topology=fc_ota, netlist_path=None):
    """{device: current in uA} from a currents file of every corner at 125 C.

    With `netlist_path`, the file must have been made from that schematic."""
    data = tomlfile.read(path, BenchError, "currents file", topology.NAME)
    if netlist_path is not None and data.get("netlist_sha256") != digest(netlist_path):
        raise BenchError(f"{path}: made from another schematic than {netlist_path}; run "
                         f"'siktafold currents {topology.NAME}' again")
    if data.get("temperature_c") != TEMPERATURE_C:
        raise BenchError(f"{path}: field 'temperature_c' must be {TEMPERATURE_C}, found "
                         f"{data.get('temperature_c')!r}")
    corners = data.get("corners")
    if not isinstance(corners, list) or sorted(map(str, corners)) != sorted(spice.CORNERS):
        raise BenchError(f"{path}: field 'corners' must list {', '.join(spice.CORNERS)}, found "
                         f"{corners!r}")
    devices = data.get("devices")
    if not isinstance(devices, dict):
        raise BenchError(f"{path}: no table 'devices'")
    names = [device.name for device in topology.DEVICES]
    unknown = sorted(set(devices) - set(names))
    if unknown:
        raise BenchError(f"{path}: {', '.join(unknown)} not in {topology.NAME}")
    missing = [name for name in names if name not in devices]
    if missing:
        raise BenchError(f"{path}: no current for {', '.join(missing)}")
    table = {}
    for name in names:
        entry = devices[name]
        current = entry.get("current_ua") if isinstance(entry, dict) else None
        if isinstance(current, bool) or not isinstance(current, (int, float)) \
                or not math.isfinite(current) or current < 0:
            raise BenchError(f"{path}: devices.{name}.current_ua must be a current in uA, "
                             f"found {current!r}")
        if entry.get("corner") not in corners:
            raise BenchError(f"{path}: devices.{name}.corner {entry.get('corner')!r} is not "
                             f"one of the file's corners")
        table[name] = float(current)
    return table
