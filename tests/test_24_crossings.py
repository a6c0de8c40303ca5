import math
from pathlib import Path

import pytest

from siktafold import crossings, sizes
from siktafold.crossings import CrossingError, Region, Result
from siktafold.topologies import fc_ota

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "fc_ota.spice"


@pytest.fixture(scope="module")
def committed():
    return sizes.load(ROOT / "designs" / "fc_ota" / "sizes.toml", fc_ota)


@pytest.fixture(scope="module")
def limits(spec):
    return crossings.limits_of(spec)


def figures_meeting():
    return {"gain_db": 60.0, "gbw_mhz": 110.0, "pm_deg": 62.0, "slew_rise_vus": 50.0,
            "slew_fall_vus": 45.0, "idd_ua": 560.0}


# JUDGEMENT
@pytest.mark.parametrize("name, value, missed", [
    ("gain_db", 54.0, False), ("gain_db", 53.99, True),
    ("pm_deg", 60.0, False), ("pm_deg", 59.99, True),
    ("idd_ua", 600.0, False), ("idd_ua", 600.01, True),
])
def test_crossing_just_past_a_limit_is_a_miss(limits, name, value, missed):
    figures = figures_meeting()
    figures[name] = value
    assert [miss[0] for miss in crossings.misses(figures, limits)] == ([name] if missed else [])


def test_missing_or_nan_figure_is_a_miss(limits):
    figures = figures_meeting()
    del figures["gbw_mhz"]
    figures["slew_fall_vus"] = math.nan
    assert [miss[0] for miss in crossings.misses(figures, limits)] == ["gbw_mhz", "slew_fall_vus"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_over_crossings_in_both_orders(order):
    values = {"a": {"gain_db": 52.0, "idd_ua": 600.0}, "b": {"gain_db": 57.0, "idd_ua": 650.0}}
    results = {name: values[name] for name in order}
    assert crossings.worst(results, "gain_db", "min") == ("a", 52.0)
    assert crossings.worst(results, "idd_ua", "max") == ("b", 650.0)


def test_worst_takes_a_missing_figure():
    where, value = crossings.worst({"a": {"gain_db": 60.0}, "b": {}}, "gain_db", "min")
    assert where == "b" and math.isnan(value)


# DEVICES
def test_schematic_instances_map_to_their_own_devices(committed):
    found = crossings.instances(CELL.read_text())
    owners = {item.name: crossings.device_of(item, fc_ota, committed) for item in found}
    assert {name.upper(): device for name, device in owners.items()} == {
        f"X{entry.name}": entry.name for entry in fc_ota.DEVICES}


def test_a_finger_with_drain_and_source_swapped_and_a_dummy(committed):
    finger = crossings.Instance("x7", "fold1", "vbpc", "mir", "sg13_lv_pmos", 0.5)
    assert crossings.device_of(finger, fc_ota, committed) == "MPC1"
    dummy = crossings.Instance("x8", "vss", "vss", "vss", "sg13_lv_nmos", 1.0)
    assert crossings.device_of(dummy, fc_ota, committed) == "dummy"


def test_an_instance_of_no_device_fails(committed):
    stray = crossings.Instance("x9", "fold1", "vbpc", "mir", "sg13_lv_pmos", 0.8)
    with pytest.raises(CrossingError, match="matches no device"):
        crossings.device_of(stray, fc_ota, committed)


def test_a_netlist_without_transistors_or_lengths_fails():
    with pytest.raises(CrossingError, match="no transistor instance"):
        crossings.instances("* empty\n.subckt fc_ota a b\n.ends\n")
    with pytest.raises(CrossingError, match="has no length"):
        crossings.instances("X1 a b c d sg13_lv_nmos w=1u\n")


@pytest.mark.parametrize("first, second", [(0.05, -0.02), (-0.02, 0.05)])
def test_worst_finger_in_both_orders_and_a_missing_finger(first, second):
    found = [crossings.Instance("x1", "a", "g", "s", "sg13_lv_nmos", 1.0),
             crossings.Instance("x2", "a", "g", "s", "sg13_lv_nmos", 1.0),
             crossings.Instance("x3", "b", "g", "s", "sg13_lv_nmos", 1.0)]
    owners = {"x1": "MNM1", "x2": "MNM1", "x3": "MNM2"}
    figures = {"x1_vds": 0.3, "x1_vdss": 0.3 - first, "x2_vds": 0.3, "x2_vdss": 0.3 - second}
    regions = crossings.regions(figures, found, owners)
    assert regions["MNM1"].margin == pytest.approx(-0.02)
    assert not regions["MNM1"].saturated
    assert math.isnan(regions["MNM2"].margin) and not regions["MNM2"].saturated


# REPORT
def test_report_names_misses_failures_and_triode_devices(limits):
    corner = crossings.CROSSINGS[0]
    good = Result(corner, figures_meeting(), {"MNM1": Region("MNM1", 0.02, "x1")})
    bad_figures = figures_meeting()
    bad_figures["gain_db"] = 52.5
    bad = Result(corner, bad_figures, {"MGL1": Region("MGL1", -0.131, "x5"),
                                       "MB8": Region("MB8", -0.08, "x6")})
    broken = Result(corner, {}, {}, failure="op: no convergence")
    text = crossings.table({"one": good, "two": bad, "three": broken}, limits, ("MB8",))
    assert "one: every row met, every device saturated" in text
    assert "missed gain_db 52.5 against 54" in text
    assert "out of saturation: MGL1 (-131 mV)" in text
    assert "below saturation by design: MB8" in text
    assert "three: FAILED RUN: op: no convergence" in text


def test_missing_extracted_netlist_fails(committed, tmp_path, conditions):
    with pytest.raises(CrossingError, match="no extracted netlist"):
        crossings.run(tmp_path / "none.spice", fc_ota, committed, conditions, tmp_path)


def test_garbled_bench_output_fails_the_crossing(committed, tmp_path, conditions, monkeypatch):
    from siktafold import benches
    from siktafold.errors import BenchError

    def garbled(bench, netlist, corner, folder, conditions, **keys):
        raise BenchError(f"{folder}: line 'gain_db = lots' is not a number")

    monkeypatch.setattr(benches, "run_bench", garbled)
    results = crossings.run(CELL, fc_ota, committed, conditions, tmp_path,
                            crossings=crossings.CROSSINGS[:1], workers=1)
    [result] = results.values()
    assert "is not a number" in result.failure and result.figures == {}


# AGAINST SIGN-OFF AT ONE POINT
def test_nominal_crossing_against_the_signoff_record_and_the_headroom_check(committed, tmp_path,
                                                                          conditions):
    """At tt, 1.2 V and 27 C on the committed schematic, the crossing runs give signoff sim's
    figures of doc/runs/schematic_fc_ota_sim.txt, and the mirror's room to saturation is the
    headroom check's VDS - VDSS."""
    from siktafold import benches, headroom, margins

    nominal = crossings.Crossing("tt", benches.CORNERS["tt"])
    [result] = crossings.run(CELL, fc_ota, committed, conditions, tmp_path / "crossing",
                             crossings=(nominal,), workers=2).values()
    assert not result.failure
    record, _ = margins.read_schematic(ROOT / "doc" / "runs" / "schematic_fc_ota_sim.txt")
    for bench, names in (("ac", ("gain_db", "gbw_mhz", "pm_deg")), ("op", ("idd_ua",)),
                         ("tran", ("slew_rise_vus", "slew_fall_vus"))):
        for name in names:
            assert result.figures[name] == pytest.approx(record[bench]["tt"][name], rel=2e-3)
    rows = {row.device: row for row in headroom.check(CELL, "tt", tmp_path / "headroom",
                                                       conditions)}
    assert result.regions["MNM1"].margin == pytest.approx(rows["MNM1"].vds - rows["MNM1"].vdss,
                                                          abs=1e-4)
