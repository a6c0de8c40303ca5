import math
from pathlib import Path

import pytest

from siktafold import headroom
from siktafold.errors import BenchError

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "fc_ota.spice"
# the boosted sizes of 8394ec0, which keep every device of the check in its margin
ROOMY = ROOT / "tests" / "cases" / "headroom" / "fc_ota_previous.spice"

FIGURES = {"msrc1_vds": 0.2554, "msrc1_vdss": 0.1895,
           "msrc2_vds": 0.2540, "msrc2_vdss": 0.1895,
           "mnm1_vds": 0.3035, "mnm1_vdss": 0.2376,
           "mnm2_vds": 0.3069, "mnm2_vdss": 0.2376}


# COMPARISON
def test_just_short_of_limit_fails():
    assert not headroom.judge("MSRC1", 0.2499, 0.2).ok


def test_just_past_limit_passes():
    assert headroom.judge("MSRC1", 0.2501, 0.2).ok


def test_pmos_signs_use_magnitudes():
    assert headroom.judge("MSRC1", -0.2501, -0.2).ok
    assert not headroom.judge("MSRC1", -0.2499, -0.2).ok


def test_worst_margin_in_either_order():
    tight = headroom.judge("MNM1", 0.26, 0.2)
    roomy = headroom.judge("MSRC2", 0.40, 0.2)

    assert headroom.worst([tight, roomy]) is tight
    assert headroom.worst([roomy, tight]) is tight


def test_nan_vds_fails():
    row = headroom.judge("MNM2", math.nan, 0.2)

    assert not row.ok
    assert headroom.worst([headroom.judge("MNM1", 0.3, 0.2), row]) is row


def test_device_missing_from_op_output_fails():
    figures = {name: value for name, value in FIGURES.items() if not name.startswith("mnm2")}
    table = {row.device: row for row in headroom.rows(figures)}

    assert [name for name, row in table.items() if not row.ok] == ["MNM2"]


def test_models_read_from_netlist():
    kinds = headroom.models(CELL.read_text())

    assert kinds == {"MSRC1": "sg13_lv_pmos", "MSRC2": "sg13_lv_pmos",
                     "MNM1": "sg13_lv_nmos", "MNM2": "sg13_lv_nmos"}


# RUNS
def test_garbled_netlist_fails(tmp_path, conditions):
    garbled = tmp_path / "fc_ota.spice"
    garbled.write_text(CELL.read_text().replace("* SOURCE", "this is not spice"))

    with pytest.raises(BenchError):
        headroom.check(garbled, "tt", tmp_path / "run", conditions)


def test_absent_netlist_fails(tmp_path, conditions):
    with pytest.raises(BenchError, match="not found"):
        headroom.check(tmp_path / "none.spice", "tt", tmp_path / "run", conditions)


def test_device_missing_from_netlist_fails(tmp_path, conditions):
    renamed = tmp_path / "fc_ota.spice"
    renamed.write_text(ROOMY.read_text().replace("XMNM2 ", "XMNMX "))

    table = headroom.check(renamed, "tt", tmp_path / "run", conditions)
    assert [row.device for row in table if not row.ok] == ["MNM2"]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "sf", "fs"])
def test_fc_ota_at_process_corners(tmp_path, conditions, corner):
    table = headroom.check(CELL, corner, tmp_path, conditions)

    assert [row.device for row in table] == list(headroom.DEVICES)
    assert all(row.ok for row in table), table


def test_command_line_exit_codes(tmp_path, capsys):
    garbled = tmp_path / "fc_ota.spice"
    garbled.write_text("this is not spice\n")

    assert headroom.main([str(ROOMY), "--corners", "tt", "--folder", str(tmp_path / "cell")]) == 0
    assert headroom.main([str(garbled), "--corners", "tt", "--folder", str(tmp_path / "bad")]) == 2
    assert capsys.readouterr().out.count("MSRC1") == 1


def test_command_line_exits_on_miss(tmp_path, monkeypatch, capsys):
    short = [headroom.judge("MSRC1", 0.30, 0.2), headroom.judge("MNM1", 0.2499, 0.2)]
    monkeypatch.setattr(headroom, "check", lambda netlist, corner, folder, conditions: short)

    assert headroom.main([str(CELL), "--corners", "tt", "ss", "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out.count("MISS") == 2


def test_command_line_refuses_cell_without_specification(tmp_path, capsys):
    status = headroom.main([str(CELL), "--corners", "tt", "--folder", str(tmp_path),
                            "--cell", "nokit_ota"])

    assert status == 2
    assert "nokit_ota.specification.toml" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())
