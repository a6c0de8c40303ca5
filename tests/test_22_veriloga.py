import math
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from siktafold import cli
from siktafold.views import veriloga
from siktafold.views.veriloga import ViewError

ROOT = Path(__file__).resolve().parents[1]
VALUES = ROOT / "doc" / "runs" / "signoff_fc_ota_values.csv"
COMMITTED = ROOT / "views" / "fc_ota.va"
CASES = ROOT / "tests" / "cases" / "views"
SWAPPED_SLEW = ROOT / "tests" / "faults" / "veriloga_swapped_slew.patch"
SLEW_ROWS = {"slew_rise_vus", "slew_fall_vus"}

# GARBLED VALUES TABLES
GARBLED = {
    "veriloga_no_tt.csv": "no tt row",
    "veriloga_row_missing.csv": "no tt row for slew_fall",
    "veriloga_not_a_number.csv": "is not a number",
    "veriloga_row_twice.csv": "given twice",
    "veriloga_wrong_unit.csv": "not MHz",
    "veriloga_schematic_row.csv": "not the extracted layout",
    "veriloga_not_a_table.csv": "not a values table",
    "veriloga_short_row.csv": "does not have the table's 5 fields",
}

# A HAND-CALCULATED POINT
HAND_FIGURES = {"gain_db": 60.0, "gbw_mhz": 100.0, "pm_deg": 60.0, "slew_rise_vus": 50.0,
                "slew_fall_vus": 40.0, "idd_ua": 500.0}
HAND_CONDITIONS = {"cload": 2e-12, "iref": 10e-6, "vcm": 0.6, "vlow": 0.45, "vhigh": 0.75}


def run_command(monkeypatch, *arguments):
    monkeypatch.chdir(ROOT)
    return cli.main(["veriloga", "fc_ota", *map(str, arguments)])


@pytest.fixture(scope="module")
def extracted():
    return veriloga.read_values(VALUES)


@pytest.fixture(scope="module")
def conditions():
    from siktafold import specification
    return specification.for_cell(ROOT, "fc_ota").params()


# INPUTS
def test_values_at_tt(extracted):
    """The model's reader against the margins' reader of the same record."""
    from siktafold import margins

    rows = margins.read_values(ROOT / "doc" / "runs" / "signoff_fc_ota_values.csv")
    assert extracted == {"gain_db": rows["dc_gain"]["tt"], "gbw_mhz": rows["gbw"]["tt"],
                         "pm_deg": rows["phase_margin"]["tt"],
                         "slew_rise_vus": rows["slew_rise"]["tt"],
                         "slew_fall_vus": rows["slew_fall"]["tt"],
                         "idd_ua": rows["supply_current"]["tt"]}


def test_missing_values_file_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    target = tmp_path / "fc_ota.va"
    assert run_command(monkeypatch, "--values", tmp_path / "absent.csv", "--out", target) == 2
    assert "no such values table" in capsys.readouterr().err
    assert not target.exists()


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_values_fail_and_write_nothing(case, tmp_path, monkeypatch, capsys):
    target = tmp_path / "fc_ota.va"
    with pytest.raises(ViewError, match=GARBLED[case]):
        veriloga.read_values(CASES / case)
    assert run_command(monkeypatch, "--values", CASES / case, "--out", target) == 2
    assert GARBLED[case] in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


# FIT
def test_fit_against_hand_calculation():
    model = veriloga.fit(HAND_FIGURES, HAND_CONDITIONS)

    # The second pole takes the 30 deg left by a 60 deg margin, and gm makes up what it costs
    # in magnitude at 100 MHz. The first pole's own 1/A0 rad of phase is left out here, which
    # moves the second pole by 0.23 %.
    capacitance = 2e-12 + veriloga.OUTPUT_CAPACITANCE
    pole = 100e6 / math.tan(math.radians(30))
    gm = 2 * math.pi * 100e6 * capacitance * math.sqrt(1 + (100e6 / pole) ** 2)
    assert model.pole_hz == pytest.approx(pole, rel=0.005)
    assert model.gm == pytest.approx(gm, rel=0.005)
    assert model.rout == pytest.approx(1000 / model.gm, rel=1e-12)
    assert model.cout == veriloga.OUTPUT_CAPACITANCE
    assert model.iq == pytest.approx(490e-6, rel=1e-12)
    assert model.rbias == pytest.approx(veriloga.BIAS_VOLTAGE / 10e-6, rel=1e-12)

    # each slew current lies a little above slew rate times the whole load
    assert 1 < model.irise / (50e6 * capacitance) < 1.1
    assert 1 < model.ifall / (40e6 * capacitance) < 1.1


def test_two_poles_give_back_gain_bandwidth_and_margin(extracted, conditions):
    model = veriloga.fit(extracted, conditions)
    capacitance = conditions["cload"] + model.cout
    omega = 2 * math.pi * extracted["gbw_mhz"] * 1e6
    response = model.gm * model.rout / ((1 + 1j * omega * model.rout * capacitance)
                                        * (1 + 1j * omega / (2 * math.pi * model.pole_hz)))
    assert abs(response) == pytest.approx(1, rel=1e-9)
    assert 180 + math.degrees(math.atan2(response.imag, response.real)) == \
        pytest.approx(extracted["pm_deg"], abs=1e-6)


def test_slew_currents_give_back_the_slopes(extracted, conditions):
    model = veriloga.fit(extracted, conditions)
    low, high = conditions["vlow"], conditions["vhigh"]
    rise = veriloga.follower_slew(model, conditions["cload"], 1.2, low, high)
    fall = veriloga.follower_slew(model, conditions["cload"], 1.2, high, low)
    assert rise == pytest.approx(extracted["slew_rise_vus"] * 1e6, rel=1e-6)
    assert fall == pytest.approx(extracted["slew_fall_vus"] * 1e6, rel=1e-6)


@pytest.mark.parametrize("irise, ifall", [(100e-6, 50e-6), (50e-6, 100e-6)])
def test_fast_follower_slews_at_current_over_capacitance(irise, ifall):
    # a transconductance of 1 S clips the current at every level the slope is read between
    model = veriloga.Fit(gm=1.0, rout=1e9, cout=0.0, pole_hz=1e12, irise=irise, ifall=ifall,
                         iq=0.0, rbias=1.0)
    rise = veriloga.follower_slew(model, 2e-12, 1.2, 0.45, 0.75)
    fall = veriloga.follower_slew(model, 2e-12, 1.2, 0.75, 0.45)
    assert rise == pytest.approx(irise / 2e-12, rel=0.002)
    assert fall == pytest.approx(ifall / 2e-12, rel=0.002)


@pytest.mark.parametrize("name, value, says", [
    ("pm_deg", 95.0, "can't come from two poles"),
    ("idd_ua", 9.0, "not above the 10 uA reference"),
    ("gain_db", -3.0, "below unity"),
    ("slew_rise_vus", 500.0, "no irise"),
])
def test_fit_refuses_figures_the_model_cannot_take(extracted, conditions, name, value, says):
    with pytest.raises(ViewError, match=says):
        veriloga.fit({**extracted, name: value}, conditions)


# GENERATOR
def test_committed_model_is_rebuilt():
    assert veriloga.generate(ROOT, "fc_ota") == COMMITTED.read_text()
    assert cli.VIEW_UPDATES["views/{cell}.va"] == "build/views/{cell}.va"
    configuration = tomllib.loads((ROOT / "signoff" / "fc_ota.toml").read_text())
    assert {"committed": "views/fc_ota.va",
            "built": "build/views/fc_ota.va"} in configuration["rebuilt"]


def test_command_writes_the_model(tmp_path, monkeypatch):
    target = tmp_path / "fc_ota.va"
    assert run_command(monkeypatch, "--out", target) == 0
    assert target.read_text() == COMMITTED.read_text()


# COMPARISON
def moved(extracted, figure, share):
    """The extracted figures with one moved by `share` of its tolerance."""
    tolerance = veriloga.TOLERANCES[figure]
    value = extracted[figure]
    if tolerance.relative:
        value *= 1 + share * tolerance.amount
    else:
        value += share * tolerance.amount
    return {**extracted, figure: value}


@pytest.mark.parametrize("share, passes", [(0.99, True), (-0.99, True), (1.01, False),
                                           (-1.01, False)])
@pytest.mark.parametrize("figure", sorted(veriloga.TOLERANCES))
def test_each_tolerance_just_inside_and_just_past(extracted, figure, share, passes):
    rows = {row.figure: row for row in veriloga.compare(moved(extracted, figure, share),
                                                        extracted)}
    assert rows[figure].passed is passes
    assert all(row.passed for name, row in rows.items() if name != figure)


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("figure", sorted(veriloga.TOLERANCES))
def test_factor_of_two_fails(extracted, figure, factor):
    model = dict(extracted)
    if figure == "gain_db":
        model[figure] += 20 * math.log10(factor)
    else:
        model[figure] *= factor
    rows = {row.figure: row for row in veriloga.compare(model, extracted)}
    assert not rows[figure].passed


def test_swapped_slew_figures_fail(extracted):
    model = {**extracted, "slew_rise_vus": extracted["slew_fall_vus"],
             "slew_fall_vus": extracted["slew_rise_vus"]}
    failed = {row.figure for row in veriloga.compare(model, extracted) if not row.passed}
    assert failed == SLEW_ROWS


def test_worst_takes_the_largest_share_in_both_orders(extracted):
    model = moved(moved(extracted, "gain_db", 0.8), "slew_fall_vus", -0.3)
    rows = veriloga.compare(model, extracted)
    assert veriloga.worst(rows).figure == "gain_db"
    assert veriloga.worst(rows[::-1]).figure == "gain_db"

    model = moved(moved(extracted, "gain_db", 0.3), "slew_fall_vus", -0.8)
    rows = veriloga.compare(model, extracted)
    assert veriloga.worst(rows).figure == "slew_fall_vus"
    assert veriloga.worst(rows[::-1]).figure == "slew_fall_vus"


def test_worst_of_nothing_fails():
    with pytest.raises(ViewError):
        veriloga.worst([])


@pytest.mark.parametrize("value", [None, math.nan, "62.1", math.inf])
def test_comparison_refuses_a_figure_that_is_not_a_number(extracted, value):
    with pytest.raises(ViewError, match="no number for slew_rise_vus"):
        veriloga.compare({**extracted, "slew_rise_vus": value}, extracted)
    with pytest.raises(ViewError, match="no number for slew_rise_vus"):
        veriloga.compare(extracted, {**extracted, "slew_rise_vus": value})


def test_comparison_refuses_a_missing_figure(extracted):
    model = {name: value for name, value in extracted.items() if name != "idd_ua"}
    with pytest.raises(ViewError, match="model figures have no number for idd_ua"):
        veriloga.compare(model, extracted)


# COMPILED MODEL IN NGSPICE
@pytest.fixture(scope="module")
def simulated(tmp_path_factory, conditions):
    folder = tmp_path_factory.mktemp("veriloga")
    return veriloga.simulate(COMMITTED, folder, conditions, "fc_ota"), folder


def test_model_matches_extracted_block_at_tt(simulated, extracted):
    figures, folder = simulated
    rows = veriloga.compare(figures, extracted)
    print(veriloga.table(rows))
    assert [row.figure for row in rows if not row.passed] == []
    assert (folder / "fc_ota.osdi").is_file()


def test_model_follower_has_no_offset_and_ibias_sits_at_its_voltage(simulated):
    _, folder = simulated
    assert "vos_mv = 0.000000e+00" in (folder / "op" / "run.log").read_text()

    # the tran bench's log prints its initial solution, node by node
    tran_log = (folder / "tran" / "run.log").read_text()
    ibias = [line.split()[-1] for line in tran_log.splitlines() if line.startswith("ibias ")]
    assert float(ibias[0]) == pytest.approx(veriloga.BIAS_VOLTAGE, rel=1e-6)


def test_admittance_deck_reads_back_the_model_constants(simulated, conditions):
    from siktafold import benches

    _, folder = simulated
    deck = ROOT / "benches" / "veriloga" / "output_admittance.sp"
    figures = benches.run_bench("output_admittance", folder / "fc_ota_model.spice", "tt",
                                folder / "admittance", conditions, deck_text=deck.read_text(),
                                expected=("ibias_v", "cout_1mhz_pf", "cout_100mhz_pf"))
    assert figures["ibias_v"] == pytest.approx(veriloga.BIAS_VOLTAGE, rel=1e-4)
    assert figures["cout_1mhz_pf"] == pytest.approx(veriloga.OUTPUT_CAPACITANCE * 1e12, rel=1e-4)
    assert figures["cout_100mhz_pf"] == pytest.approx(veriloga.OUTPUT_CAPACITANCE * 1e12,
                                                      rel=1e-4)


def test_swapped_slew_edges_fail_the_comparison(tmp_path, extracted, conditions):
    copy = tmp_path / "project"
    (copy / "views").mkdir(parents=True)
    shutil.copy(COMMITTED, copy / "views" / "fc_ota.va")
    result = subprocess.run(["patch", "-p1", "--input", str(SWAPPED_SLEW)], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    figures = veriloga.simulate(copy / "views" / "fc_ota.va", tmp_path / "run", conditions,
                                "fc_ota")
    failed = {row.figure for row in veriloga.compare(figures, extracted) if not row.passed}
    assert failed == SLEW_ROWS


def test_missing_openvaf_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ViewError, match="openvaf not found"):
        veriloga.compile_model(COMMITTED, tmp_path / "run")


def test_garbled_model_fails_to_compile(tmp_path):
    source = tmp_path / "fc_ota.va"
    source.write_text(COMMITTED.read_text().replace("endmodule", ""))
    with pytest.raises(ViewError, match="openvaf exited"):
        veriloga.compile_model(source, tmp_path / "run")
    assert not (tmp_path / "run" / "fc_ota.osdi").exists()


def test_model_file_missing_fails(tmp_path):
    with pytest.raises(ViewError, match="no such Verilog-A file"):
        veriloga.compile_model(tmp_path / "absent.va", tmp_path / "run")

