import bisect
import itertools
import math
from collections import OrderedDict
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterise, spice
from .errors import CharError

AXES = ("lengths", "vds", "vsb", "vgs")
TOLERANCE = 1e-9
UNSCALED = ("vth", "vdss")     # volts, not divided by the width
IDS = characterise.QUANTITIES.index("ids")
GM = characterise.QUANTITIES.index("gm")
POINTS_KEPT = 16384           # operating points cached by their exact arguments


@dataclass(frozen=True)
class OperatingPoint:
    """Process terms of one device at one bias, per um of width where a width enters."""
    device: str
    corner: str
    temp: float
    l: float                # um
    finger_width: float     # um
    vds: float
    vsb: float
    vgs: float
    id_per_w: float         # A/um
    gm_per_w: float         # S/um
    gmb_per_w: float        # S/um
    gds_per_w: float        # S/um
    vth: float
    vdss: float
    cgg_per_w: float        # F/um, intrinsic with both overlaps
    cgd_per_w: float        # F/um, intrinsic with the drain overlap
    cdd_per_w: float        # F/um, intrinsic with the junction and the drain overlap

    @property
    def gm_id(self):
        return self.gm_per_w / self.id_per_w

    @property
    def va(self):
        return self.id_per_w / self.gds_per_w

    @property
    def intrinsic_gain(self):
        return self.gm_per_w / self.gds_per_w

    @property
    def k(self):
        """K = gm^2 / (2 ID W/L) in A/V^2, which needs no overdrive voltage."""
        return self.gm_per_w ** 2 * self.l / (2 * self.id_per_w)

    @property
    def k_overdrive(self):
        """Square-law K = 2 ID / ((W/L) (VGS - vth)^2), printed as a diagnostic only.

        It is meaningless near or below threshold, where the overdrive is about zero."""
        overdrive = self.vgs - self.vth
        if overdrive == 0:
            return math.inf
        return 2 * self.id_per_w * self.l / overdrive ** 2


class Table:
    def __init__(self, path, models):
        self.path = Path(path)
        try:
            with np.load(self.path, allow_pickle=False) as data:
                fields = {name: data[name] for name in data.files}
        except Exception as error:
            raise CharError(f"{self.path}: not a readable table ({error})") from None
        needed = ("models", "device", "corner", "temp", "finger_width", *AXES,
                  *characterise.QUANTITIES)
        for name in needed:
            if name not in fields:
                raise CharError(f"{self.path}: field {name} is missing")
        if str(fields["models"]) != models:
            raise CharError(f"{self.path}: made from other model files than the kit's "
                            f"(hash {str(fields['models'])[:12]} against {models[:12]}); "
                            f"run siktafold characterise again")
        self.device = str(fields["device"])
        self.corner = str(fields["corner"])
        self.temp = float(fields["temp"])
        self.finger_width = float(fields["finger_width"])
        self.axes = {name: np.asarray(fields[name], dtype=float) for name in AXES}
        shape = tuple(len(self.axes[name]) for name in AXES)
        self.data = {}
        for quantity in characterise.QUANTITIES:
            array = np.asarray(fields[quantity], dtype=float)
            if array.shape != shape:
                raise CharError(f"{self.path}: {quantity} has shape {array.shape}, "
                                f"expected {shape}")
            bad = np.argwhere(~np.isfinite(array))
            if len(bad):
                li, di, bi, gi = bad[0]
                raise CharError(f"{self.path}: {quantity} is not finite at "
                                f"L = {self.axes['lengths'][li]:g} um, "
                                f"VDS = {self.axes['vds'][di]:g} V, "
                                f"VSB = {self.axes['vsb'][bi]:g} V, "
                                f"VGS = {self.axes['vgs'][gi]:g} V")
            self.data[quantity] = array
        self.width = self.finger_width * int(fields.get("fingers", 1))

        # per-width curves
        # The axes are also kept as tuples of numpy floats, so that a bracket is found by
        # bisection and its arithmetic stays that of the arrays.
        self.grid = {name: tuple(self.axes[name]) for name in AXES}
        self.per_width = np.stack(
            [self.data[quantity] if quantity in UNSCALED else self.data[quantity] / self.width
             for quantity in characterise.QUANTITIES], axis=-1)   # L, VDS, VSB, VGS, quantity
        rises = np.diff(self.per_width[..., IDS], axis=-1) > 0
        self.rising = rises.all(axis=-1) & (rises.shape[-1] > 0)   # ID strictly rises in VGS


class Tables:
    """The characterisation tables of one folder, checked against the kit's model files."""

    def __init__(self, folder, kit=spice.KIT):
        self.folder = Path(folder)
        paths = sorted(self.folder.glob("*.npz"))
        paths = [path for path in paths if not path.name.endswith(".part.npz")]
        if not paths:
            raise CharError(f"{self.folder}: no tables; run siktafold characterise")
        models = characterise.model_hash(kit)
        self.tables = [Table(path, models) for path in paths]
        self.groups = {}
        for key in {(table.device, table.corner, table.temp) for table in self.tables}:
            found = self._search(*key)
            self.groups[key] = (found, tuple(table.finger_width for table in found))
        self.points = OrderedDict()

    def _search(self, device, corner, temp):
        found = [table for table in self.tables if table.device == device
                 and table.corner == corner and abs(table.temp - temp) < TOLERANCE]
        if not found:
            raise CharError(f"{self.folder}: no table of {device} at {corner}, {temp:g} C")
        return sorted(found, key=lambda table: table.finger_width)

    def _group(self, device, corner, temp):
        """The tables of a device and condition by finger width, and their finger widths."""
        group = self.groups.get((device, corner, temp))
        if group is None:
            found = self._search(device, corner, temp)
            group = (found, tuple(table.finger_width for table in found))
        return group

    def span(self, device, corner, temp, axis):
        """The range of one axis that every table of a device and condition covers."""
        tables, _ = self._group(device, corner, temp)
        return (max(float(table.axes[axis][0]) for table in tables),
                min(float(table.axes[axis][-1]) for table in tables))

    def point(self, device, corner, temp, l, finger_width, vds, vsb=0.0, vgs=None, gm_id=None,
              id_per_w=None):
        """Interpolate one operating point at a VGS, at a gm/ID on the strong side of its peak,
        or at a current density in A/um.

        Length, finger width, VDS and VSB are interpolated linearly between table values,
        and a value outside the table is refused."""
        key = (device, corner, temp, l, finger_width, vds, vsb, vgs, gm_id, id_per_w)
        if 0 in key:
            # 0.0 and -0.0 are one key, but the point echoes the sign of its arguments
            key += tuple(math.copysign(1.0, value) for value in key[2:] if value == 0)
        point = self.points.get(key)
        if point is not None:
            self.points.move_to_end(key)
            return point

        point = self._interpolate(device, corner, temp, l, finger_width, vds, vsb, vgs, gm_id,
                                  id_per_w)
        self.points[key] = point
        if len(self.points) > POINTS_KEPT:
            self.points.popitem(last=False)
        return point

    def _interpolate(self, device, corner, temp, l, finger_width, vds, vsb, vgs, gm_id,
                     id_per_w):
        if sum(value is not None for value in (vgs, gm_id, id_per_w)) != 1:
            raise CharError("give exactly one of vgs, gm_id and id_per_w")
        for name, value in (("l", l), ("finger_width", finger_width), ("vds", vds),
                            ("vsb", vsb), ("vgs", vgs), ("gm_id", gm_id),
                            ("id_per_w", id_per_w)):
            if value is not None and not math.isfinite(value):
                raise CharError(f"{name} = {value} is not finite")
        tables, widths = self._group(device, corner, temp)
        where = f"{device} at {corner}, {temp:g} C"
        width_pairs = _bracket(widths, finger_width,
                               lambda: f"finger width {finger_width:g} um of {where}")

        # interpolation cells
        # Refusal messages are built only when raised, to keep string formatting out of
        # every lookup.
        vgs_sum = 0.0
        sums = np.zeros(len(characterise.QUANTITIES))
        for wi, width_weight in width_pairs:
            table = tables[wi]
            grid = table.grid
            brackets = [
                _bracket(grid["lengths"], l, lambda: f"L = {l:g} um of {where}"),
                _bracket(grid["vds"], vds, lambda: f"VDS = {vds:g} V of {where}"),
                _bracket(grid["vsb"], vsb, lambda: f"VSB = {vsb:g} V of {where}"),
            ]
            for (li, lw), (di, dw), (bi, bw) in itertools.product(*brackets):
                weight = width_weight * lw * dw * bw
                if weight == 0:
                    continue
                curve = table.per_width[li, di, bi]

                def label():
                    return f"{where}, L = {grid['lengths'][li]:g} um"

                if vgs is not None:
                    at = vgs
                elif gm_id is not None:
                    at = _vgs_at_gm_id(grid["vgs"], curve[:, GM], curve[:, IDS], gm_id,
                                       lambda: f"gm/ID = {gm_id:g} of {label()}")
                else:
                    at = _vgs_at_density(grid["vgs"], curve[:, IDS], id_per_w,
                                         table.rising[li, di, bi],
                                         lambda: f"ID/W = {id_per_w:.4g} A/um of {label()}")
                values = _along(grid["vgs"], curve, at, lambda: f"VGS = {at:g} V of {where}")
                vgs_sum += weight * at
                sums += weight * values

        # checks
        sums = {"vgs": vgs_sum, **dict(zip(characterise.QUANTITIES, sums))}
        for quantity, value in sums.items():
            if not math.isfinite(value):
                raise CharError(f"{where}: {quantity} is not finite at this point")
        sums = {quantity: float(value) for quantity, value in sums.items()}
        point = OperatingPoint(
            device=device, corner=corner, temp=float(temp), l=float(l),
            finger_width=float(finger_width), vds=float(vds), vsb=float(vsb),
            vgs=sums["vgs"], id_per_w=sums["ids"], gm_per_w=sums["gm"], gmb_per_w=sums["gmb"],
            gds_per_w=sums["gds"], vth=sums["vth"], vdss=sums["vdss"],
            cgg_per_w=sums["cgg"] + sums["cgsol"] + sums["cgdol"],
            cgd_per_w=sums["cgd"] + sums["cgdol"],
            cdd_per_w=sums["cdd"] + sums["cjd"] + sums["cgdol"])
        if not (point.id_per_w > 0 and point.gm_per_w > 0 and point.gds_per_w > 0):
            raise CharError(f"{where}: ID, gm and gds must be positive at this point")
        return point


def _bracket(axis, value, what):
    """Indices and weights of the two table values around `value`, or one exact value.

    The axis is a rising sequence, and `what` gives the name of the value for a refusal."""
    if not axis[0] - TOLERANCE <= value <= axis[-1] + TOLERANCE:
        raise CharError(f"{what()} is outside the table ({axis[0]:g} to {axis[-1]:g})")
    # the axis rises, so only the two values around the search point can match
    upper = bisect.bisect_right(axis, value)
    for index in (upper - 1, upper):
        if 0 <= index < len(axis) and abs(axis[index] - value) <= TOLERANCE * max(1, abs(value)):
            return ((index, 1.0),)
    low, high = axis[upper - 1], axis[upper]
    fraction = (value - low) / (high - low)
    return ((upper - 1, 1 - fraction), (upper, fraction))


def _along(vgs_axis, curve, vgs, what):
    """Every quantity of a curve (VGS by quantity) at one VGS."""
    [(index, weight), *rest] = _bracket(vgs_axis, vgs, what)
    values = weight * curve[index]
    for index, weight in rest:
        values += weight * curve[index]
    return values


def _vgs_at_gm_id(vgs_axis, gm, ids, target, what):
    """The VGS above the gm/ID peak where gm/ID falls to the target."""
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = gm / ids
    valid = np.isfinite(ratio) & (ids > 0)
    if not valid.any():
        raise CharError(f"{what()}: the table has no conducting point")
    peak = int(np.nanargmax(np.where(valid, ratio, -np.inf)))
    falling = ratio[peak:]
    if not falling[-1] <= target <= falling[0]:
        raise CharError(f"{what()} is outside the table "
                        f"({falling[-1]:.3g} to {falling[0]:.3g})")
    inside = (falling[:-1] >= target) & (target >= falling[1:])
    if not inside.any():
        raise CharError(f"{what()}: gm/ID does not fall monotonically past its peak")

    # the first interval past the peak, at the fraction where linearly interpolated gm and
    # ID give the target exactly
    index = peak + int(inside.argmax())
    gm0, gm1 = gm[index], gm[index + 1]
    id0, id1 = ids[index], ids[index + 1]
    slope = (gm1 - gm0) - target * (id1 - id0)
    fraction = 0.0 if slope == 0 else (target * id0 - gm0) / slope
    fraction = min(max(fraction, 0.0), 1.0)
    return vgs_axis[index] + fraction * (vgs_axis[index + 1] - vgs_axis[index])


def _vgs_at_density(vgs_axis, density, target, rising, what):
    """The VGS where the current density first rises through the target."""
    if not density[0] <= target <= density[-1]:
        raise CharError(f"{what()} is outside the table "
                        f"({density[0]:.3g} to {density[-1]:.3g})")
    if rising:
        # on a strictly rising curve the first interval that holds the target ends at the
        # first value not below it
        index = max(int(density.searchsorted(target)) - 1, 0)
    else:
        low, high = density[:-1], density[1:]
        inside = (low <= target) & (target <= high) & (high > low)
        if not inside.any():
            raise CharError(f"{what()}: the current density does not rise with VGS")
        index = int(inside.argmax())
    low, high = density[index], density[index + 1]
    fraction = (target - low) / (high - low)
    return vgs_axis[index] + fraction * (vgs_axis[index + 1] - vgs_axis[index])
