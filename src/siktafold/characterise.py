import hashlib
import json
import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import executor, sizes, spice, tomlfile
from .errors import CharError, SiktaError

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
QUANTITIES = ("ids", "gm", "gmb", "gds", "vth", "vdss", "cgg", "cgd", "cgdol", "cgsol", "cdd",
              "cjd")
MODEL_FILES = ("libs.tech/ngspice/models/cornerMOSlv.lib",
               "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
               "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
               "libs.tech/ngspice/models/sg13g2_moslv_stat.lib",
               "libs.tech/ngspice/osdi/psp103.osdi")
SWEEP_FIELDS = ("lengths", "vds", "vsb", "vgs", "fingers", "finger_widths", "cells",
                "conditions", "max_points")
DECK_VERSION = 2


@dataclass(frozen=True)
class Job:
    device: str
    corner: str
    temp: float
    finger_width: float
    fingers: int
    lengths: tuple
    vds: tuple
    vsb: tuple
    vgs: tuple

    @property
    def points(self):
        return len(self.lengths) * len(self.vds) * len(self.vsb) * len(self.vgs)

    @property
    def name(self):
        return f"{self.device}_{self.corner}_{self.temp:g}C_fw{self.finger_width:g}"


# KIT AND TOOL IDENTITY
def model_hash(kit=spice.KIT):
    root = spice.kit_root(kit)
    digest = hashlib.sha256()
    for name in MODEL_FILES:
        path = root / name
        if not path.is_file():
            raise CharError(f"{path}: model file of kit {kit} not found")
        digest.update(name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def ngspice_version(ngspice="ngspice"):
    if shutil.which(ngspice) is None:
        raise CharError(f"{ngspice} not found on PATH; characterisation needs ngspice")
    result = subprocess.run([ngspice, "-v"], capture_output=True, text=True, timeout=60,
                            env=spice.environment())
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if result.returncode != 0 or not match:
        raise CharError(f"{ngspice} -v printed no version")
    return match.group(1)


# SWEEP SETTINGS
def load_sweep(path, name, root):
    path = Path(path)
    data = tomlfile.read(path, CharError, "sweep file")
    sweeps = data.get("sweep", {})
    if name not in sweeps:
        raise CharError(f"{path}: no [sweep.{name}]; known: {', '.join(sweeps) or 'none'}")
    entry = sweeps[name]
    for field in SWEEP_FIELDS:
        if field not in entry:
            raise CharError(f"{path}: sweep.{name}.{field} is missing")
    extra = sorted(set(entry) - set(SWEEP_FIELDS))
    if extra:
        raise CharError(f"{path}: sweep.{name}.{extra[0]} is not a field of a sweep")

    where = f"{path}: sweep.{name}"
    lengths = _numbers(entry["lengths"], f"{where}.lengths", low=sizes.LENGTH_MIN_UM,
                       high=sizes.LENGTH_MAX_UM)
    vds = _numbers(entry["vds"], f"{where}.vds", low=0.05, high=1.5)
    vsb = _per_device(entry["vsb"], f"{where}.vsb", low=0, high=1.2)
    start, stop, step = _numbers(entry["vgs"], f"{where}.vgs", low=0, high=1.5, count=3,
                                 ordered=False)
    if not (step > 0 and stop > start):
        raise CharError(f"{where}.vgs must be start, stop, step with stop > start and step > 0")
    count = int(round((stop - start) / step)) + 1
    vgs = tuple(round(start + index * step, 9) for index in range(count))
    fingers = entry["fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise CharError(f"{where}.fingers must be a whole number of at least 1")

    widths = {"nmos": set(), "pmos": set()}
    for value in _numbers(entry["finger_widths"], f"{where}.finger_widths",
                          low=sizes.FINGER_WIDTH_MIN_UM, high=sizes.FINGER_WIDTH_MAX_UM,
                          allow_empty=True):
        widths["nmos"].add(value)
        widths["pmos"].add(value)
    for cell in entry["cells"]:
        for device, width in cell_finger_widths(cell, root):
            widths[device].add(width)

    conditions = []
    for item in entry["conditions"]:
        if (not isinstance(item, list) or len(item) != 2 or item[0] not in spice.CORNERS
                or isinstance(item[1], bool) or not isinstance(item[1], (int, float))
                or not -55 <= item[1] <= 150):
            raise CharError(f"{where}.conditions: {item!r} is not [corner, temperature] with a "
                            f"corner of {', '.join(spice.CORNERS)}")
        conditions.append((item[0], float(item[1])))

    jobs = [Job(device, corner, temp, width, fingers, lengths, vds, vsb[device], vgs)
            for device in MODELS for corner, temp in conditions
            for width in sorted(widths[device])]
    if not jobs:
        raise CharError(f"{where}: no finger widths to sweep")
    points = sum(job.points for job in jobs)
    limit = entry["max_points"]
    if isinstance(limit, bool) or not isinstance(limit, int) or limit < 1:
        raise CharError(f"{where}.max_points must be a whole number")
    if points > limit:
        raise CharError(f"{where}: {points} points exceed max_points = {limit}")
    return jobs


def _numbers(value, where, low, high, count=None, ordered=True, allow_empty=False):
    if not isinstance(value, list) or (not value and not allow_empty):
        raise CharError(f"{where} must be a list of numbers")
    if count is not None and len(value) != count:
        raise CharError(f"{where} must hold {count} numbers")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise CharError(f"{where}: {item!r} is not a finite number")
        if ordered and not low - 1e-9 <= item <= high + 1e-9:
            raise CharError(f"{where}: {item} is outside {low} to {high}")
    numbers = tuple(float(item) for item in value)
    if ordered and list(numbers) != sorted(set(numbers)):
        raise CharError(f"{where} must rise without repeats")
    return numbers


def _per_device(value, where, **limits):
    """One list for both devices, or a table of one list for each."""
    if not isinstance(value, dict):
        numbers = _numbers(value, where, **limits)
        return dict.fromkeys(MODELS, numbers)
    for device in MODELS:
        if device not in value:
            raise CharError(f"{where}.{device} is missing")
    extra = sorted(set(value) - set(MODELS))
    if extra:
        raise CharError(f"{where}.{extra[0]} is not a device; give {' and '.join(MODELS)}")
    return {device: _numbers(value[device], f"{where}.{device}", **limits) for device in MODELS}


def cell_finger_widths(cell, root):
    """Finger widths that the plan reads: the committed design point's, or the sizes file's
    before the point exists. The genetic algorithm judges its widths by simulation, not
    tables."""
    from . import design, specification
    from .project import topology

    module = topology(cell)
    kinds = {module.NMOS: "nmos", module.PMOS: "pmos"}
    point_file = Path(root) / "designs" / cell / "point.toml"
    if point_file.is_file():
        chosen = design.load(point_file, cell, specification.for_cell(root, cell))
        return sorted({(kinds[entry.model], chosen.groups[entry.group].finger_width)
                       for entry in module.DEVICES if entry.group in chosen.groups})
    table = sizes.load(Path(root) / "designs" / cell / "sizes.toml", module)
    return sorted({(kinds[entry.model], table[entry.name].finger_width)
                   for entry in module.DEVICES})


# DECK
def deck(job):
    """A DC sweep of VGS with one instance for each length, drain and bulk voltage.

    Every source sits at 0 V and the terminals are driven relative to it, so VGS, VDS and
    VSB are exact. The PMOS deck drives the same magnitudes with the opposite sign."""
    sign = 1 if job.device == "nmos" else -1
    model = MODELS[job.device]
    lines = [f"* characterisation of {model}, {job.corner} at {job.temp:g} C, "
             f"{job.finger_width:g} um fingers",
             f".lib cornerMOSlv.lib mos_{job.corner}",
             f".temp {job.temp:g}",
             "vg g 0 0"]
    lines += [f"vd{index} d{index} 0 {sign * value:g}" for index, value in enumerate(job.vds)]
    lines += [f"vb{index} b{index} 0 {-sign * value:g}" for index, value in enumerate(job.vsb)]
    width = job.finger_width * job.fingers
    names = []
    for li, length in enumerate(job.lengths):
        for di in range(len(job.vds)):
            for bi in range(len(job.vsb)):
                name = f"xl{li}d{di}b{bi}"
                names.append(name)
                lines.append(f"{name} d{di} g 0 b{bi} {model} w={width:g}u l={length:g}u "
                             f"ng={job.fingers}")
    start, stop = job.vgs[0], job.vgs[-1]
    step = (stop - start) / (len(job.vgs) - 1)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for name in names:
        vectors = " ".join(f"@n.{name}.n{model}[{quantity}]" for quantity in QUANTITIES)
        lines.append(f"save {vectors}")
    lines.append(f"dc vg {sign * start:g} {sign * stop:g} {sign * step:.6g}")
    for name in names:
        vectors = " ".join(f"@n.{name}.n{model}[{quantity}]" for quantity in QUANTITIES)
        lines.append(f"wrdata {name}.txt {vectors}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def read_columns(path, expected_rows):
    """Read one wrdata file: a header of vector names, then one row for each VGS step."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: ngspice wrote no table")
    rows = path.read_text().splitlines()
    if not rows:
        raise CharError(f"{path}: empty table")
    header = rows[0].split()
    if len(header) != len(QUANTITIES) + 1:
        raise CharError(f"{path}: header has {len(header)} columns, "
                        f"expected {len(QUANTITIES) + 1}")
    for quantity, column in zip(QUANTITIES, header[1:]):
        if not column.endswith(f"[{quantity}]"):
            raise CharError(f"{path}: column {column} is not {quantity}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        if len(fields) != len(header):
            raise CharError(f"{path}: line {number} has {len(fields)} fields")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise CharError(f"{path}: line {number} is not numeric: {row.strip()}") from None
    if len(values) != expected_rows:
        raise CharError(f"{path}: {len(values)} rows, expected {expected_rows}")
    array = np.array(values)
    if not np.all(np.isfinite(array)):
        raise CharError(f"{path}: a value is not finite")
    return array


# ONE JOB
def job_key(job, models, version):
    text = json.dumps({"job": job.__dict__, "models": models, "ngspice": version,
                       "deck": DECK_VERSION}, sort_keys=True, default=list)
    return hashlib.sha256(text.encode()).hexdigest()


def table_path(folder, job):
    return Path(folder) / f"{job.name}.npz"


def stored_key(path):
    try:
        with np.load(path, allow_pickle=False) as data:
            return str(data["key"])
    except Exception:
        return None


def simulate(job, run_folder, key, models, version, target):
    """Run one job's deck in the worker's folder and save its table."""
    text, names = deck(job)
    for stale in Path(run_folder).glob("*.txt"):
        stale.unlink()
    try:
        spice.run(text, run_folder, timeout=1800)
    except SiktaError as error:
        raise CharError(f"{job.name}: {error}") from None

    shape = (len(job.lengths), len(job.vds), len(job.vsb), len(job.vgs))
    arrays = {quantity: np.empty(shape) for quantity in QUANTITIES}
    index = 0
    for li in range(len(job.lengths)):
        for di in range(len(job.vds)):
            for bi in range(len(job.vsb)):
                columns = read_columns(Path(run_folder) / f"{names[index]}.txt", len(job.vgs))
                sweep = np.abs(columns[:, 0])
                if not np.allclose(sweep, job.vgs, atol=1e-6):
                    raise CharError(f"{job.name}: VGS steps of {names[index]} differ from the plan")
                for qi, quantity in enumerate(QUANTITIES):
                    arrays[quantity][li, di, bi, :] = columns[:, qi + 1]
                index += 1
    # drain current is negative for the PMOS in ngspice's sign; the table holds magnitudes
    arrays["ids"] = np.abs(arrays["ids"])

    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(target.name + ".part.npz")
    np.savez(partial, key=key, models=models, ngspice=version, device=job.device,
             model=MODELS[job.device], corner=job.corner, temp=job.temp,
             finger_width=job.finger_width, fingers=job.fingers,
             lengths=np.array(job.lengths), vds=np.array(job.vds), vsb=np.array(job.vsb),
             vgs=np.array(job.vgs), **arrays)
    partial.replace(target)
    return job.points


def run(jobs, folder, workers=None, kit=spice.KIT, ngspice="ngspice", log=print):
    """Simulate every job whose table is missing or was made from other inputs."""
    folder = Path(folder)
    models = model_hash(kit)
    version = ngspice_version(ngspice)

    # a table of another sweep would be read beside this one's, so it goes
    wanted = {table_path(folder, job).name for job in jobs}
    stale = sorted(path for path in folder.glob("*.npz") if path.name not in wanted)
    for path in stale:
        path.unlink()
    if stale:
        log(f"characterise: removed {len(stale)} tables of another sweep from {folder}")

    pending, reused = [], 0
    for job in jobs:
        key = job_key(job, models, version)
        target = table_path(folder, job)
        if target.is_file() and stored_key(target) == key:
            reused += 1
        else:
            pending.append((job, key, target))
    log(f"characterise: {len(jobs)} tables, {reused} reused, {len(pending)} to simulate "
        f"({sum(job.points for job, _, _ in pending)} points)")
    if pending:
        executor.run_all(pending,
                         lambda item, path: simulate(item[0], path, item[1], models, version,
                                                     item[2]),
                         folder / "run", workers=workers, label="characterise")
    return [table_path(folder, job) for job in jobs], len(pending)
