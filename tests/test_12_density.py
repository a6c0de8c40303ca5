import math
import re
from pathlib import Path

import pytest

from siktafold import benches, cli, currents
from siktafold.errors import BenchError, LayoutError
from siktafold.layout import density, rules
from siktafold.topologies import fc_ota

ROOT = Path(__file__).resolve().parents[1]
GRID = rules.GRID


# WIDTHS
@pytest.mark.parametrize("metal", list(density.WIRES))
def test_density_limit_sets_the_width(metal):
    limit_ua = density.WIRES[metal].limit_ma_per_um * 1e3
    at_limit = density.width_for(metal, 4 * limit_ua)

    assert at_limit == pytest.approx(4.0)
    assert density.width_for(metal, 4 * limit_ua + 0.01) == pytest.approx(4.0 + GRID)


@pytest.mark.parametrize("metal", [name for name, wire in density.WIRES.items()
                                   if wire.narrow_rule])
def test_narrow_line_current_holds_the_minimum_width(metal):
    wire = density.WIRES[metal]
    least = rules.rule(wire.minimum)

    assert density.width_for(metal, wire.narrow_ma * 1e3) == pytest.approx(least)
    assert density.width_for(metal, wire.narrow_ma * 1e3 + 0.01) == \
        pytest.approx(wire.narrow_width_um + GRID)


@pytest.mark.parametrize("metal", list(density.WIRES))
def test_small_current_gets_the_kit_minimum(metal):
    assert density.width_for(metal, 0) == rules.rule(density.WIRES[metal].minimum)
    assert density.width_for(metal, 1) == rules.rule(density.WIRES[metal].minimum)


def test_widths_are_on_the_grid():
    for metal in density.WIRES:
        for current in (0.7, 123.4, 777.7, 4321.0):
            assert rules.on_grid(density.width_for(metal, current)), (metal, current)


# CUTS
@pytest.mark.parametrize("cut", ["Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"])
def test_one_more_cut_just_past_the_limit(cut):
    limit_ua = density.CUTS[cut].limit_ma * 1e3

    assert density.cuts_for(cut, 0) == 1
    assert density.cuts_for(cut, limit_ua) == 1
    assert density.cuts_for(cut, limit_ua + 0.01) == 2
    assert density.cuts_for(cut, 3 * limit_ua) == 3
    assert density.cuts_for(cut, 3 * limit_ua + 0.01) == 4


# REFUSALS
@pytest.mark.parametrize("layer", ["Metal6", "metal1", "Via5", ""])
def test_unknown_layer_fails(layer):
    with pytest.raises(LayoutError, match="no current-density rule"):
        density.width_for(layer, 10)
    with pytest.raises(LayoutError, match="no current-density rule"):
        density.cuts_for(layer, 10)


@pytest.mark.parametrize("current", [-0.01, math.nan, math.inf, "10", None, True])
def test_garbled_current_fails(current):
    with pytest.raises(LayoutError, match="current"):
        density.width_for("Metal1", current)
    with pytest.raises(LayoutError, match="current"):
        density.cuts_for("Via1", current)


# KIT
def test_table_matches_the_technology_lef():
    lef = rules.kit_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    found = dict(re.findall(r"^LAYER (\w+)\b(?:(?!^END).)*?DCCURRENTDENSITY AVERAGE ([\d.]+)",
                            lef.read_text(), re.MULTILINE | re.DOTALL))
    table = {name: wire.limit_ma_per_um for name, wire in density.WIRES.items()}
    table.update({name: cut.limit_ma for name, cut in density.CUTS.items() if name != "Cont"})

    assert {name: float(value) for name, value in found.items()} == table


# SG13G2 Process Specification Rev. 1.2, section 2.15 "Maximum Current Densities", whose
# limits hold for 11 years at 105 C. A wire is (density rule, mA/um, narrow-line rule, mA,
# least width in um, widest narrow line in um), a cut is (rule, mA).
SPECIFICATION_TEMPERATURE_C = 105
SPECIFICATION_WIRES = {
    "Metal1": ("JMAXM1", 1.0, "IMAXM1", 0.36, 0.16, 0.36),
    "Metal2": ("JMAXM2", 2.0, "IMAXM2", 0.6, 0.2, 0.3),
    "Metal3": ("JMAXM3", 2.0, "IMAXM3", 0.6, 0.2, 0.3),
    "Metal4": ("JMAXM4", 2.0, "IMAXM4", 0.6, 0.2, 0.3),
    "Metal5": ("JMAXM5", 2.0, "IMAXM5", 0.6, 0.2, 0.3),
    "TopMetal1": ("JMAXM6", 15.0, None, 0.0, None, 0.0),
    "TopMetal2": ("JMAXM7", 16.0, None, 0.0, None, 0.0),
}
SPECIFICATION_CUTS = {
    "Cont": ("JMAXCNT", 0.3), "Via1": ("JMAXVIA1", 0.4), "Via2": ("JMAXVIA2", 0.4),
    "Via3": ("JMAXVIA3", 0.4), "Via4": ("JMAXVIA4", 0.4), "TopVia1": ("JMAXTVIA1", 1.4),
    "TopVia2": ("JMAXTVIA2", 10.0),
}


def test_limits_are_the_process_specification_at_105_c():
    assert density.TEMPERATURE_C == SPECIFICATION_TEMPERATURE_C
    assert list(density.WIRES) == list(SPECIFICATION_WIRES)
    for metal, wire in density.WIRES.items():
        rule, limit, narrow_rule, narrow_ma, least, narrow_width = SPECIFICATION_WIRES[metal]
        assert (wire.rule, wire.limit_ma_per_um) == (rule, limit), metal
        assert (wire.narrow_rule, wire.narrow_ma, wire.narrow_width_um) == \
            (narrow_rule, narrow_ma, narrow_width), metal
        if least is not None:
            assert rules.rule(wire.minimum) == least, metal
    assert {name: (cut.rule, cut.limit_ma) for name, cut in density.CUTS.items()} == \
        SPECIFICATION_CUTS


# BRANCH CURRENTS
CELL = ROOT / "cells" / "fc_ota.spice"
COMMITTED = ROOT / "designs" / "fc_ota" / "currents.toml"


def reading(corner, currents_ua, idd_ua=100.0, reference_ua=10.0):
    return currents.Reading(corner, currents_ua, idd_ua, reference_ua)


def test_largest_current_in_either_order():
    low = reading("ss", {"MIN1": 70.0, "MTAIL": 150.5})
    high = reading("ff", {"MIN1": 75.0, "MTAIL": 150.0})

    for readings in ([low, high], [high, low]):
        worst = currents.largest(readings)
        assert worst["MIN1"] == (75.0, "ff")
        assert worst["MTAIL"] == (150.5, "ss")


def test_nan_current_fails():
    with pytest.raises(BenchError, match="MIN1"):
        currents.largest([reading("tt", {"MIN1": math.nan})])


def supply_reading(idd_ua):
    table = {device.name: 0.0 for device in fc_ota.DEVICES}
    table["MSRC1"] = table["MSRC2"] = 45.0
    return reading("tt", table, idd_ua=idd_ua, reference_ua=10.0)


@pytest.mark.parametrize("idd_ua", [100.0 / 1.0199, 100.0 / 0.9801])
def test_supply_within_two_percent_passes(idd_ua):
    currents.check_supply([supply_reading(idd_ua)])


@pytest.mark.parametrize("idd_ua", [100.0 / 1.0201, 100.0 / 0.9799])
def test_supply_past_two_percent_fails(idd_ua):
    with pytest.raises(BenchError, match="vdd side"):
        currents.check_supply([supply_reading(idd_ua)])


@pytest.mark.parametrize("idd_ua", [0.0, -100.0, math.nan])
def test_supply_of_no_current_fails(idd_ua):
    with pytest.raises(BenchError, match="supply current"):
        currents.check_supply([supply_reading(idd_ua)])


def test_supply_current_matches_the_op_bench(tmp_path, conditions):
    corner = currents.CORNERS[0]
    measured = currents.measure(CELL, corner, tmp_path / "currents", conditions)
    bench = benches.run_bench("op", CELL, corner, tmp_path / "op", conditions)

    assert corner.temp == 125
    assert measured.reference_ua == pytest.approx(conditions["iref"] * 1e6)
    assert currents.vdd_side(measured) == pytest.approx(bench["idd_ua"], rel=0.02)


# CURRENTS FILE
def test_committed_file_covers_every_device_of_its_schematic():
    table = currents.load(COMMITTED, netlist_path=CELL)

    assert list(table) == [device.name for device in fc_ota.DEVICES]
    assert all(value > 0 for value in table.values())
    assert COMMITTED.read_text().startswith("# Generated by 'siktafold currents fc_ota'")


def test_missing_currents_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no such currents file"):
        currents.load(tmp_path / "currents.toml")


def test_garbled_currents_file_fails():
    with pytest.raises(BenchError, match="not a readable TOML"):
        currents.load(ROOT / "tests" / "cases" / "currents" / "garbled.toml")


@pytest.mark.parametrize("old, new, message", [
    ("MB8 = {", "MBX = {", "MBX not in fc_ota"),
    ("\nMB8 = {", "\n# MB8 = {", "no current for MB8"),
    # MIN1's current, the first in the file, is put in for CURRENT
    ("current_ua = CURRENT", "current_ua = -CURRENT", "MIN1.current_ua"),
    ("current_ua = CURRENT", 'current_ua = "CURRENT"', "MIN1.current_ua"),
    ("current_ua = CURRENT", "current_ua = nan", "MIN1.current_ua"),
    ('CURRENT, corner = "ff"', 'CURRENT, corner = "hot"', "MIN1.corner"),
    ('corners = ["tt", "ss", "ff", "sf", "fs"]', 'corners = ["tt"]', "corners"),
    ("temperature_c = 125", "temperature_c = 27", "temperature_c"),
    ('cell = "fc_ota"', 'cell = "fc_plain"', "cell"),
])
def test_faulty_currents_file_fails(tmp_path, old, new, message):
    text = COMMITTED.read_text()
    current = re.search(r"^MIN1 = \{ current_ua = ([0-9.]+)", text, re.MULTILINE).group(1)
    old, new = old.replace("CURRENT", current), new.replace("CURRENT", current)
    assert old in text
    faulty = tmp_path / "currents.toml"
    faulty.write_text(text.replace(old, new, 1))

    with pytest.raises(BenchError, match=message):
        currents.load(faulty)


def test_file_of_another_schematic_fails(tmp_path):
    other = tmp_path / "fc_ota.spice"
    text = CELL.read_text()
    changed = re.sub(r"^(XMB1 .* w=)([0-9.]+)u", lambda found: f"{found[1]}{float(found[2]) + 0.5:g}u",
                     text, count=1, flags=re.MULTILINE)
    assert changed != text
    other.write_text(changed)

    with pytest.raises(BenchError, match="another schematic"):
        currents.load(COMMITTED, netlist_path=other)


# COMMAND
@pytest.mark.parametrize("old, new", [
    ("XMB8 ", "XMBX "),
    ("* BIAS", "this is not spice"),
])
def test_failed_run_writes_nothing(project, monkeypatch, capsys, old, new):
    target = project / "designs" / "fc_ota" / "currents.toml"
    target.unlink()
    (project / "cells").mkdir()
    (project / "cells" / "fc_ota.spice").write_text(CELL.read_text().replace(old, new, 1))
    monkeypatch.chdir(project)

    assert cli.main(["currents", "fc_ota", "--jobs", "1"]) == 2
    assert not target.exists()
    assert "error" in capsys.readouterr().err


def test_supply_mismatch_writes_nothing(project, monkeypatch):
    target = project / "designs" / "fc_ota" / "currents.toml"
    target.unlink()
    (project / "cells").mkdir()
    (project / "cells" / "fc_ota.spice").write_text(CELL.read_text())
    monkeypatch.setattr(currents, "run", lambda *args, **kwargs: [supply_reading(90.0)])
    monkeypatch.chdir(project)

    assert cli.main(["currents", "fc_ota"]) == 2
    assert not target.exists()
