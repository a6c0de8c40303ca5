import dataclasses
import itertools
import math
from pathlib import Path

import numpy as np
import pytest

from siktafold import characterise
from siktafold.errors import CharError
from siktafold.tables import TOLERANCE, OperatingPoint, Tables, _vgs_at_density, _vgs_at_gm_id

ROOT = Path(__file__).resolve().parents[1]
SEED = 14
SAMPLES = 600


# REFERENCE
# The reader as it was before the tables were indexed and the searches vectorised, copied
# unchanged apart from the names, so that every point can be checked bit for bit.

def reference_tables(self, device, corner, temp):
    found = [table for table in self.tables if table.device == device
             and table.corner == corner and abs(table.temp - temp) < TOLERANCE]
    if not found:
        raise CharError(f"{self.folder}: no table of {device} at {corner}, {temp:g} C")
    return sorted(found, key=lambda table: table.finger_width)


def reference_point(self, device, corner, temp, l, finger_width, vds, vsb=0.0, vgs=None,
                    gm_id=None, id_per_w=None):
    if sum(value is not None for value in (vgs, gm_id, id_per_w)) != 1:
        raise CharError("give exactly one of vgs, gm_id and id_per_w")
    for name, value in (("l", l), ("finger_width", finger_width), ("vds", vds),
                        ("vsb", vsb), ("vgs", vgs), ("gm_id", gm_id),
                        ("id_per_w", id_per_w)):
        if value is not None and not math.isfinite(value):
            raise CharError(f"{name} = {value} is not finite")
    tables = reference_tables(self, device, corner, temp)
    where = f"{device} at {corner}, {temp:g} C"
    width_pairs = reference_bracket([table.finger_width for table in tables], finger_width,
                                    f"finger width {finger_width:g} um of {where}")
    sums = dict.fromkeys(("vgs", *characterise.QUANTITIES), 0.0)
    for wi, width_weight in width_pairs:
        table = tables[wi]
        axes = table.axes
        brackets = [
            reference_bracket(axes["lengths"], l, f"L = {l:g} um of {where}"),
            reference_bracket(axes["vds"], vds, f"VDS = {vds:g} V of {where}"),
            reference_bracket(axes["vsb"], vsb, f"VSB = {vsb:g} V of {where}"),
        ]
        for corner_of_cell in itertools.product(*brackets):
            (li, lw), (di, dw), (bi, bw) = corner_of_cell
            weight = width_weight * lw * dw * bw
            if weight == 0:
                continue
            curve = {quantity: table.data[quantity][li, di, bi, :] / (
                table.width if quantity not in ("vth", "vdss") else 1)
                for quantity in characterise.QUANTITIES}
            label = f"{where}, L = {axes['lengths'][li]:g} um"
            if vgs is not None:
                at = vgs
            elif gm_id is not None:
                at = reference_vgs_at_gm_id(axes["vgs"], curve, gm_id,
                                            f"gm/ID = {gm_id:g} of {label}")
            else:
                at = reference_vgs_at_density(axes["vgs"], curve, id_per_w,
                                              f"ID/W = {id_per_w:.4g} A/um of {label}")
            values = reference_along(axes["vgs"], curve, at, f"VGS = {at:g} V of {where}")
            sums["vgs"] += weight * at
            for quantity, value in values.items():
                sums[quantity] += weight * value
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


def reference_bracket(axis, value, what):
    if not axis[0] - TOLERANCE <= value <= axis[-1] + TOLERANCE:
        raise CharError(f"{what} is outside the table ({axis[0]:g} to {axis[-1]:g})")
    upper = int(np.searchsorted(axis, value, side="right"))
    for index in (upper - 1, upper):
        if 0 <= index < len(axis) and abs(axis[index] - value) <= TOLERANCE * max(1, abs(value)):
            return [(index, 1.0)]
    low, high = axis[upper - 1], axis[upper]
    fraction = (value - low) / (high - low)
    return [(upper - 1, 1 - fraction), (upper, fraction)]


def reference_along(vgs_axis, curve, vgs, what):
    [(index, weight), *rest] = reference_bracket(vgs_axis, vgs, what)
    values = {quantity: weight * array[index] for quantity, array in curve.items()}
    for index, weight in rest:
        for quantity, array in curve.items():
            values[quantity] += weight * array[index]
    return values


def reference_vgs_at_gm_id(vgs_axis, curve, target, what):
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = curve["gm"] / curve["ids"]
    valid = np.isfinite(ratio) & (curve["ids"] > 0)
    if not valid.any():
        raise CharError(f"{what}: the table has no conducting point")
    peak = int(np.nanargmax(np.where(valid, ratio, -np.inf)))
    falling = ratio[peak:]
    if not falling[-1] <= target <= falling[0]:
        raise CharError(f"{what} is outside the table ({falling[-1]:.3g} to {falling[0]:.3g})")
    for offset in range(len(falling) - 1):
        high, low = falling[offset], falling[offset + 1]
        if high >= target >= low:
            index = peak + offset
            gm0, gm1 = curve["gm"][index], curve["gm"][index + 1]
            id0, id1 = curve["ids"][index], curve["ids"][index + 1]
            slope = (gm1 - gm0) - target * (id1 - id0)
            fraction = 0.0 if slope == 0 else (target * id0 - gm0) / slope
            fraction = min(max(fraction, 0.0), 1.0)
            return vgs_axis[index] + fraction * (vgs_axis[index + 1] - vgs_axis[index])
    raise CharError(f"{what}: gm/ID does not fall monotonically past its peak")


def reference_vgs_at_density(vgs_axis, curve, target, what):
    density = curve["ids"]
    if not density[0] <= target <= density[-1]:
        raise CharError(f"{what} is outside the table ({density[0]:.3g} to {density[-1]:.3g})")
    for index in range(len(density) - 1):
        low, high = density[index], density[index + 1]
        if low <= target <= high and high > low:
            fraction = (target - low) / (high - low)
            return vgs_axis[index] + fraction * (vgs_axis[index + 1] - vgs_axis[index])
    raise CharError(f"{what}: the current density does not rise with VGS")


# HELPERS
@pytest.fixture(scope="module")
def tables():
    try:
        return Tables(ROOT / "build" / "char")
    except CharError as error:
        pytest.fail(f"{error}; run make characterise first")


def bits(point):
    """Every field, with floats as hex so that a sign of zero or a last bit counts."""
    return [(field.name, value.hex() if isinstance(value, float) else value)
            for field in dataclasses.fields(point)
            for value in [getattr(point, field.name)]]


def outcome(function, *args, **kwargs):
    try:
        return bits(function(*args, **kwargs))
    except CharError as error:
        return f"CharError: {error}"


def search(function, *args):
    try:
        return float(function(*args)).hex()
    except CharError as error:
        return f"CharError: {error}"


def draw(rng, axis, outside=0.05):
    """An axis value, a value between two axis values, or one a little past either end."""
    low, high = float(axis[0]), float(axis[-1])
    choice = rng.random()
    if choice < 0.4:
        return float(rng.choice(axis))
    if choice < 1 - outside:
        return float(rng.uniform(low, high))
    return float(rng.choice([low - 0.1 * (high - low), high + 0.1 * (high - low)]))


def samples(tables):
    rng = np.random.default_rng(SEED)
    conditions = sorted({(table.device, table.corner, table.temp) for table in tables.tables})
    for _ in range(SAMPLES):
        device, corner, temp = conditions[rng.integers(len(conditions))]
        group = reference_tables(tables, device, corner, temp)
        table = group[rng.integers(len(group))]
        widths = [entry.finger_width for entry in group]
        arguments = (device, corner, temp, draw(rng, table.axes["lengths"]),
                     draw(rng, widths), draw(rng, table.axes["vds"]),
                     draw(rng, table.axes["vsb"]))
        mode = ("vgs", "gm_id", "id_per_w")[rng.integers(3)]
        if mode == "vgs":
            bias = draw(rng, table.axes["vgs"], outside=0.02)
        elif mode == "gm_id":
            bias = float(rng.uniform(2, 30))
        else:
            bias = float(10 ** rng.uniform(-10, -3))
        yield arguments, {mode: bias}


# AGAINST THE REFERENCE
def test_points_match_the_reference_bit_for_bit(tables):
    found = dict.fromkeys(("vgs", "gm_id", "id_per_w"), 0)
    refused = 0
    for arguments, bias in samples(tables):
        expected = outcome(reference_point, tables, *arguments, **bias)
        assert outcome(tables.point, *arguments, **bias) == expected, (arguments, bias)
        assert outcome(tables.point, *arguments, **bias) == expected, (arguments, bias)
        if isinstance(expected, str):
            refused += 1
        else:
            found[next(iter(bias))] += 1
    assert min(found.values()) >= 50, found
    assert refused >= 30


def test_cache_stays_within_its_bound(tables, monkeypatch):
    monkeypatch.setattr("siktafold.tables.POINTS_KEPT", 8)
    tables.points.clear()
    for arguments, bias in itertools.islice(samples(tables), 100):
        expected = outcome(reference_point, tables, *arguments, **bias)
        assert outcome(tables.point, *arguments, **bias) == expected
        assert len(tables.points) <= 8


def test_point_between_table_widths_matches_the_reference(tables):
    widths = sorted({table.finger_width for table in tables.tables if table.device == "nmos"
                     and table.corner == "tt" and table.temp == 27})
    assert len(widths) >= 2
    for low, high in itertools.pairwise(widths):
        width = (low + high) / 2
        for bias in ({"vgs": 0.55}, {"gm_id": 12}, {"id_per_w": 2e-6}):
            arguments = ("nmos", "tt", 27, 0.75, width, 0.4, 0.2)
            expected = outcome(reference_point, tables, *arguments, **bias)
            assert not isinstance(expected, str), expected
            assert outcome(tables.point, *arguments, **bias) == expected


def test_signed_zero_is_kept_as_the_reference_keeps_it(tables):
    for vsb in (0.0, -0.0, 0.0):
        expected = outcome(reference_point, tables, "nmos", "tt", 27, 1, 2, 0.6, vsb, vgs=0.5)
        assert outcome(tables.point, "nmos", "tt", 27, 1, 2, 0.6, vsb, vgs=0.5) == expected


@pytest.mark.parametrize("arguments, bias, message", [
    (("nmos", "tt", 27, 5, 2, 0.6, 0), {"vgs": 0.5}, r"L = 5 um of nmos at tt, 27 C is outside"),
    (("nmos", "tt", 27, 1, 12, 0.6, 0), {"vgs": 0.5}, r"finger width 12 um .* outside"),
    (("pmos", "tt", 27, 1, 2, 0.3, 0.65), {"gm_id": 15}, r"VSB = 0.65 V .* outside"),
    (("nmos", "tt", 27, 1, 2, 0.04, 0), {"id_per_w": 1e-6}, r"VDS = 0.04 V .* outside"),
    (("nmos", "tt", 27, 1, 2, 0.6, 0), {"vgs": 2.5}, r"VGS = 2.5 V .* outside"),
    (("nmos", "tt", 27, 1, 2, 0.6, 0), {"id_per_w": 1}, r"ID/W = 1 A/um .* outside"),
    (("nmos", "tt", 27, 1, 2, 0.6, 0), {"gm_id": 40}, r"gm/ID = 40 of .* outside"),
    (("pmos", "tt", 27, 0.5, 3, 0.3, 0.2), {"gm_id": 45}, r"gm/ID = 45 of .* outside"),
    (("nmos", "xx", 27, 1, 2, 0.6, 0), {"vgs": 0.5}, r"no table of nmos at xx, 27 C"),
    (("nmos", "tt", 26, 1, 2, 0.6, 0), {"vgs": 0.5}, r"no table of nmos at tt, 26 C"),
    (("nmos", "tt", 27, math.nan, 2, 0.6, 0), {"vgs": 0.5}, r"l = nan is not finite"),
    (("nmos", "tt", 27, 1, 2, 0.6, 0), {"vgs": 0.5, "gm_id": 10}, r"exactly one of"),
])
def test_refusals_match_the_reference(tables, arguments, bias, message):
    with pytest.raises(CharError, match=message) as expected:
        reference_point(tables, *arguments, **bias)
    with pytest.raises(CharError) as found:
        tables.point(*arguments, **bias)
    assert str(found.value) == str(expected.value)


# SEARCHES ON MADE-UP CURVES
# The committed tables rise strictly in ID, so flat and falling stretches are made up here.
def uneven_curve(rng, points):
    steps = rng.choice([0.0, 1.0, -0.3], p=[0.2, 0.6, 0.2], size=points) * rng.random(points)
    return 1e-6 * (1 + np.cumsum(steps))


def test_density_search_matches_the_reference():
    rng = np.random.default_rng(SEED)
    vgs_axis = np.linspace(0, 1.2, 25)
    kinds = {"uneven": 0, "rising": 0}
    for count in range(400):
        if count % 2:
            density = uneven_curve(rng, len(vgs_axis))
        else:
            density = 1e-6 * np.cumsum(rng.random(len(vgs_axis)) + 1e-3)
        rising = bool(np.all(np.diff(density) > 0))
        kinds["rising" if rising else "uneven"] += 1
        for target in (float(rng.uniform(density.min(), density.max())),
                       float(rng.choice(density)), float(density[0]), float(density[-1])):
            expected = search(reference_vgs_at_density, vgs_axis, {"ids": density}, target,
                              "ID/W")
            assert search(_vgs_at_density, tuple(vgs_axis), density, target, rising,
                          lambda: "ID/W") == expected
            if rising:
                assert search(_vgs_at_density, tuple(vgs_axis), density, target, False,
                              lambda: "ID/W") == expected
    assert min(kinds.values()) >= 20, kinds


def test_gm_id_search_matches_the_reference():
    rng = np.random.default_rng(SEED)
    vgs_axis = np.linspace(0, 1.2, 25)
    for _ in range(400):
        ids = np.cumsum(rng.random(len(vgs_axis))) * 1e-6
        ids[: rng.integers(3)] = 0
        gm = uneven_curve(rng, len(vgs_axis)) * rng.uniform(5, 30)
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = gm / ids
        finite = ratio[np.isfinite(ratio)]
        for target in (float(rng.uniform(finite.min(), finite.max())), float(rng.choice(finite)),
                       float(finite.max()) * 1.01):
            expected = search(reference_vgs_at_gm_id, vgs_axis, {"gm": gm, "ids": ids}, target,
                              "gm/ID")
            assert search(_vgs_at_gm_id, tuple(vgs_axis), gm, ids, target,
                          lambda: "gm/ID") == expected


FLAT = np.full(5, 1e-6)
RISING = np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-6


@pytest.mark.parametrize("gm, ids, target, message", [
    (RISING, np.zeros(5), 10.0, "no conducting point"),
    (RISING * np.array([1, 2, 4, 8, 16]), RISING, 16.0, "does not fall monotonically"),
    (RISING[::-1] * 10, np.array([1, 2, 0, 4, 5]) * 1e-6, 3.0, None),
    (RISING[::-1] * 10, RISING, 60.0, "outside the table"),
])
def test_gm_id_refusals_match_the_reference(gm, ids, target, message):
    vgs_axis = np.linspace(0, 0.8, 5)
    expected = search(reference_vgs_at_gm_id, vgs_axis, {"gm": gm, "ids": ids}, target, "gm/ID")
    if message:
        assert message in expected
    assert search(_vgs_at_gm_id, tuple(vgs_axis), gm, ids, target, lambda: "gm/ID") == expected


def test_flat_density_is_refused_as_the_reference_refuses_it():
    vgs_axis = np.linspace(0, 0.8, 5)
    expected = search(reference_vgs_at_density, vgs_axis, {"ids": FLAT}, 1e-6, "ID/W")
    assert "does not rise" in expected
    assert search(_vgs_at_density, tuple(vgs_axis), FLAT, 1e-6, False, lambda: "ID/W") == \
        expected


def test_span_matches_every_table_of_the_condition(tables):
    for device, corner, temp in {(table.device, table.corner, table.temp)
                                 for table in tables.tables}:
        group = reference_tables(tables, device, corner, temp)
        for axis in ("lengths", "vds", "vsb", "vgs"):
            assert tables.span(device, corner, temp, axis) == (
                max(float(table.axes[axis][0]) for table in group),
                min(float(table.axes[axis][-1]) for table in group))
