import json
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from siktafold import specification
from siktafold.topologies import fc_ota
from siktafold.views import datasheet
from siktafold.views.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
SUMMARY = ROOT / "doc" / "runs" / "signoff_fc_ota_summary.toml"
NOTES = ROOT / "designs" / "fc_ota" / "datasheet.toml"
HEADER = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
          "|---|---|---|---|---|---|---|---|\n")


def table_file(tmp_path, rows):
    path = tmp_path / "table.md"
    path.write_text(HEADER + "".join(f"| {row} |\n" for row in rows))
    return path


def report_file(tmp_path, figures, verdict="PASS"):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": verdict,
                                "figures": {f"spec.{name}": value
                                            for name, value in figures.items()}}))
    return path


GAIN = "DC gain | at least 54 | 61.278 | dB | sf | 61.278 | 61.375 | met"
SUPPLY = "Supply current | at most 600 | 575.97 | uA | ff | 542.72 | 575.97 | met"
NOISE = "Noise, stretch | at most 10 | 10.725 | nV/rtHz | ss | 10.297 | 10.725 | missed (stretch)"


# READERS
def test_table_and_report_read(tmp_path):
    rows = datasheet.read_table(table_file(tmp_path, [GAIN, SUPPLY, NOISE]))
    assert [row["title"] for row in rows] == ["DC gain", "Supply current", "Noise, stretch"]
    assert (rows[1]["sense"], rows[1]["limit_value"]) == ("max", 600.0)
    verdict, figures = datasheet.read_report(report_file(tmp_path, {"dc_gain": 61.27757}))
    assert verdict == "PASS" and figures == {"dc_gain": 61.27757}


@pytest.mark.parametrize("row, message", [
    ("DC gain | at least 54 | 61.278 | dB | sf | 61.278 | met", "8 cells"),
    ("DC gain | at least 54 | 61.278 | dB | sf | 61.278 | 61.375 | fine", "status"),
    ("DC gain | above 54 | 61.278 | dB | sf | 61.278 | 61.375 | met", "not 'at least N'"),
    ("DC gain | at least 54 | high | dB | sf | 61.278 | 61.375 | met", "not a number"),
])
def test_garbled_table_fails(tmp_path, row, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_table(table_file(tmp_path, [GAIN, row]))


def test_missing_or_empty_inputs_fail(tmp_path):
    with pytest.raises(DatasheetError, match="no specification table"):
        datasheet.read_table(tmp_path / "none.md")
    with pytest.raises(DatasheetError, match="holds no rows"):
        datasheet.read_table(table_file(tmp_path, []))
    with pytest.raises(DatasheetError, match="no sign-off report"):
        datasheet.read_report(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(DatasheetError, match="not a readable sign-off report"):
        datasheet.read_report(tmp_path / "bad.json")
    with pytest.raises(DatasheetError, match="no specification figures"):
        datasheet.read_report(report_file(tmp_path, {}))
    with pytest.raises(DatasheetError, match="no sign-off summary"):
        datasheet.load_summary(tmp_path / "none.toml")


@pytest.mark.parametrize("printed, half", [("61.278", 0.0005), ("114.77", 0.005), ("600", 0.5),
                                           ("1.1233", 0.00005), ("2.5e-3", 0.00005)])
def test_rounding_is_half_the_last_printed_digit(printed, half):
    assert datasheet.rounding(printed) == pytest.approx(half)


# SUMMARY
def test_summary_needs_the_report_and_the_table_to_agree(tmp_path):
    table = datasheet.read_table(table_file(tmp_path, [GAIN, SUPPLY]))
    good = ("PASS", {"dc_gain": 61.27757, "supply_current": 575.9726})
    text = datasheet.summarise(table, good, "fc_ota", "2026-12-26", "abc1234")
    (tmp_path / "summary.toml").write_text(text)
    summary = datasheet.load_summary(tmp_path / "summary.toml")
    assert summary["verdict"] == "SIGNOFF PASS" and summary["commit"] == "abc1234"
    assert [row["name"] for row in summary["row"]] == ["dc_gain", "supply_current"]
    with pytest.raises(DatasheetError, match="not the table's 61.278"):
        datasheet.summarise(table, ("PASS", {"dc_gain": 61.2790, "supply_current": 575.97}),
                            "fc_ota", "2026-12-26", "abc1234")
    with pytest.raises(DatasheetError, match="2 rows"):
        datasheet.summarise(table, ("PASS", {"dc_gain": 61.278}), "fc_ota", "d", "c")


def test_summary_with_a_missing_field_fails(tmp_path):
    text = re.sub(r'^worst = ".*"$', "", SUMMARY.read_text(), count=1, flags=re.MULTILINE)
    (tmp_path / "summary.toml").write_text(text)
    with pytest.raises(DatasheetError, match=r"row\[0\].worst is missing"):
        datasheet.load_summary(tmp_path / "summary.toml")


# CHECK AGAINST A FRESH RUN
@pytest.fixture(scope="module")
def committed():
    return datasheet.load_summary(SUMMARY)


def fresh(summary):
    return {row["name"]: float(row["worst"]) for row in summary["row"]}


def test_committed_summary_agrees_with_itself(committed):
    assert datasheet.compare(committed, fresh(committed)) == []


@pytest.mark.parametrize("steps, stale", [(0.8, False), (-0.8, False), (1.2, True),
                                          (-1.2, True)])
def test_check_just_inside_and_just_past_the_rounding(committed, steps, stale):
    """The fresh gain moved by a fraction of the half digit that the summary printed."""
    row = next(row for row in committed["row"] if row["name"] == "dc_gain")
    figures = fresh(committed)
    figures["dc_gain"] = float(row["worst"]) + steps * datasheet.rounding(row["worst"])
    assert bool(datasheet.compare(committed, figures)) == stale


def test_check_names_rows_in_one_only_and_a_value_that_is_not_finite(committed):
    figures = fresh(committed)
    del figures["gbw"]
    figures["new_row"] = 1.0
    figures["phase_margin"] = math.nan
    found = datasheet.compare(committed, figures)
    assert "gbw: only in the summary" in found
    assert "new_row: only in the fresh run" in found
    assert any(line.startswith("phase_margin:") for line in found)


# DATASHEET
def test_margin_in_both_senses():
    gain = {"worst": "61.301", "sense": "min", "limit_value": 54.0}
    supply = {"worst": "575.96", "sense": "max", "limit_value": 600.0}
    # 61.301 dB against at least 54, and 575.96 uA against at most 600
    assert datasheet.margin(gain) == pytest.approx(7.301)
    assert datasheet.margin(supply) == pytest.approx(24.04)


def test_datasheet_holds_the_pins_in_order_and_every_row(committed):
    spec = specification.for_cell(ROOT, "fc_ota")
    text = datasheet.render(committed, fc_ota.PINS, spec, "the summary", "figures/datasheet")
    pins = [line.split("- ")[1] for line in text.splitlines()
            if line.startswith("   * - ") and line[7:] in {pin.name for pin in fc_ota.PINS}]
    assert pins == ["vdd", "vss", "inp", "inn", "out", "ibias"]
    for row in committed["row"]:
        assert f"   * - {row['title']}" in text
    assert committed["commit"] in text and committed["verdict"] in text


def test_committed_datasheet_is_the_generated_one(committed):
    spec = specification.for_cell(ROOT, "fc_ota")
    notes = datasheet.load_notes(NOTES)
    text = datasheet.render(committed, fc_ota.PINS, spec, "doc/runs/signoff_fc_ota_summary.toml",
                            "figures/datasheet", notes, "designs/fc_ota/datasheet.toml")
    assert (ROOT / "doc" / "fc_ota_datasheet.rst").read_text() == text


# OPERATING CONDITIONS
def test_conditions_give_the_temperature_and_the_input_source(committed):
    spec = specification.for_cell(ROOT, "fc_ota")
    notes = datasheet.load_notes(NOTES)
    text = datasheet.render(committed, fc_ota.PINS, spec, "the summary", "figures/datasheet",
                            notes, "the notes")
    conditions = text.split("Operating conditions")[1].split("Specification\n")[0]
    assert "   * - Temperature\n     - 27 C\n" in conditions
    assert "   * - Input source\n     - low impedance (the benches drive inp from an ideal " \
           "source)\n" in conditions
    assert len(notes) == 2 and all(f"\n{paragraph}\n" in conditions for paragraph in notes)
    assert "from the summary and the notes; do not edit" in text
    # without notes the header names the summary alone
    bare = datasheet.render(committed, fc_ota.PINS, spec, "the summary", "figures/datasheet")
    assert "from the summary; do not edit" in bare and notes[0] not in bare


@pytest.mark.parametrize("corners, shown", [
    (("tt", "ss", "ff"), "27 C"),
    (("ss_hot", "tt", "ff_cold"), "-40 C to 125 C"),
    (("ff_cold", "tt", "ss_hot"), "-40 C to 125 C"),
    (("tt", "ss_hot"), "27 C to 125 C"),
])
def test_temperature_is_the_range_of_the_binding_corners(corners, shown):
    assert datasheet.temperatures(SimpleNamespace(corners=corners, path="spec")) == shown


def test_no_binding_corner_gives_no_temperature():
    with pytest.raises(DatasheetError, match="no binding corner"):
        datasheet.temperatures(SimpleNamespace(corners=(), path="spec"))


def test_notes_read_and_refused(tmp_path):
    path = tmp_path / "datasheet.toml"
    assert datasheet.load_notes(path) == ()
    path.write_text('conditions = ["""One\n    paragraph.""", "Two."]\n')
    assert datasheet.load_notes(path) == ("One paragraph.", "Two.")
    for text, message in (('conditions = ["One"\n', "not a readable TOML file"),
                          ('condition = ["One."]\n', "unknown field 'condition'"),
                          ("conditions = []\n", "a list of paragraphs"),
                          ('conditions = "One."\n', "a list of paragraphs"),
                          ('conditions = ["One.", 2]\n', "a list of paragraphs"),
                          ('conditions = ["One.", "  "]\n', "a list of paragraphs")):
        path.write_text(text)
        with pytest.raises(DatasheetError, match=message):
            datasheet.load_notes(path)


def test_wave_data_read_and_garbled(tmp_path):
    path = tmp_path / "bode.txt"
    path.write_text(" 1 61.3 1 -0.1\n 10 61.3 10 -0.9\n")
    x, (gain, phase) = datasheet.read_columns(path, 2)
    assert x == [1, 10] and gain == [61.3, 61.3] and phase == [-0.1, -0.9]
    path.write_text(" 1 61.3 1\n")
    with pytest.raises(DatasheetError, match="4 columns"):
        datasheet.read_columns(path, 2)
    path.write_text(" 1 a 1 b\n 2 3 2 4\n")
    with pytest.raises(DatasheetError, match="not a line of numbers"):
        datasheet.read_columns(path, 2)
    with pytest.raises(DatasheetError, match="no data"):
        datasheet.read_columns(tmp_path / "none.txt", 2)


# COMMANDS
def test_check_command_fails_on_a_stale_summary(project, monkeypatch, capsys):
    from siktafold import cli

    (project / "doc" / "runs").mkdir(parents=True)
    (project / "doc" / "runs" / SUMMARY.name).write_text(SUMMARY.read_text())
    summary = datasheet.load_summary(SUMMARY)
    figures = {row["name"]: float(row["worst"]) for row in summary["row"]}
    folder = project / "build" / "signoff" / "fc_ota"
    folder.mkdir(parents=True)
    monkeypatch.chdir(project)
    report_file(folder, figures)
    assert cli.main(["datasheet", "fc_ota", "--check"]) == 0
    assert "DATASHEET CURRENT" in capsys.readouterr().out
    figures["gbw"] += 1.0
    report_file(folder, figures)
    assert cli.main(["datasheet", "fc_ota", "--check"]) == 1
    assert "stale: gbw" in capsys.readouterr().out


def test_summary_command_writes_nothing_on_a_garbled_table(project, monkeypatch, capsys):
    from siktafold import cli

    folder = project / "build" / "signoff" / "fc_ota"
    (folder / "spec").mkdir(parents=True)
    table_file(folder / "spec", [GAIN.replace("| met", "| maybe")])
    report_file(folder, {"dc_gain": 61.27757})
    monkeypatch.chdir(project)
    assert cli.main(["summary", "fc_ota"]) == 2
    assert "status 'maybe'" in capsys.readouterr().err
    assert not (project / "doc" / "runs" / SUMMARY.name).exists()


def test_update_takes_the_views_a_cell_has_and_refuses_one_not_built(project, monkeypatch,
                                                                     capsys):
    from siktafold import cli

    monkeypatch.chdir(project)
    for cell in ("fc_ota", "fc_plain"):
        (project / "build" / cell).mkdir(parents=True)
        (project / "build" / cell / "sizes.toml").write_text(f"# built {cell}\n")
        (project / "build" / "cells").mkdir(parents=True, exist_ok=True)
        (project / "build" / "cells" / f"{cell}.spice").write_text(f"* built {cell}\n")
    # fc_plain has no views, so its sizes and schematic are all that update copies
    assert cli.main(["update", "fc_plain"]) == 0
    assert (project / "cells" / "fc_plain.spice").read_text() == "* built fc_plain\n"
    # a cell with a committed datasheet must have it rebuilt first
    (project / "doc").mkdir(exist_ok=True)
    (project / "doc" / "fc_ota_datasheet.rst").write_text("committed\n")
    assert cli.main(["update", "fc_ota"]) == 2
    assert "build/views/fc_ota_datasheet.rst is not built" in capsys.readouterr().err
    assert (project / "doc" / "fc_ota_datasheet.rst").read_text() == "committed\n"
