import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from siktafold import cli, sizes, study
from siktafold.errors import SiktaError
from siktafold.sizes import Size
from siktafold.topologies import fc_ota

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def committed():
    return sizes.load(ROOT / "designs" / "fc_ota" / "sizes.toml", fc_ota)


# OVER-SIZED DESIGN
def test_oversize_holds_the_bias_and_scales_the_rest(committed):
    table = study.oversize(committed, fc_ota, 1.5)
    for entry in fc_ota.DEVICES:
        before, after = committed[entry.name], table[entry.name]
        assert after.l == before.l
        if entry.group == "bias":
            assert after == before
        elif entry.name in fc_ota.REFERENCES:
            # a mirror output keeps its reference's finger width, in whole fingers
            assert after.finger_width == before.finger_width
            assert after.fingers == max(1, math.floor(before.fingers * 1.5 + 0.5))
        else:
            assert after.w == pytest.approx(before.w * 1.5, abs=0.01 * after.fingers)
        assert sizes.on_grid(after.w) and sizes.on_grid(after.finger_width)
        assert after.finger_width <= sizes.FINGER_WIDTH_MAX_UM


def test_oversize_adds_fingers_past_the_width_bound():
    planned = {entry.name: Size(16, 1, 8, 2) for entry in fc_ota.DEVICES}
    table = study.oversize(planned, fc_ota, 1.5)
    # 24 um at 8 um a finger would need 12 um fingers, so three fingers of 8 um
    assert table["MPC1"] == Size(24, 1, 8, 3)
    assert table["MTAIL"] == Size(24, 1, 8, 3)
    assert table["MB1"] == Size(16, 1, 8, 2)


def test_oversize_at_one_is_the_plan(committed):
    assert study.oversize(committed, fc_ota, 1.0) == committed


def test_oversize_refuses_a_factor_under_one(committed):
    with pytest.raises(study.StudyError, match="1 or more"):
        study.oversize(committed, fc_ota, 0.9)


@pytest.mark.parametrize("results, expected", [
    ([(1.0, False), (1.1, True), (1.2, True)], 1.1),
    ([(1.2, True), (1.1, True), (1.0, False)], 1.1),
    ([(1.0, True), (1.1, False)], 1.0),
    ([(1.1, False), (1.0, False)], None),
])
def test_least_factor_in_both_orders(results, expected):
    assert study.least_factor(results) == expected


class FakeEvaluator:
    """Judges each over-sized netlist by its phase margin alone, which falls with the
    factor; a netlist named in `broken` fails."""

    def __init__(self, margins, broken=()):
        self.margins = margins
        self.broken = broken

    def evaluate_netlists(self, texts, ratios):
        result = []
        for text in texts:
            factor = float(text.split("over-sized by ")[1].split()[0].rstrip(","))
            worst = {"gain_db": 60.0, "swing_gain_db": 56.0, "gbw_mhz": 110.0,
                     "slew_vus": 50.0, "idd_ua": 500.0, "pm_deg": self.margins[factor]}
            status = "failed" if factor in self.broken else "feasible"
            result.append(SimpleNamespace(status=status, reason="a deck error", worst=worst))
        return result


def test_grid_judged_against_the_limits_just_past_and_just_inside(committed, spec):
    margins = {1.0: 59.99, 1.1: 60.0, 1.2: 60.5}
    results = study.judge_factors(FakeEvaluator(margins), committed, fc_ota, spec,
                                  grid=(1.0, 1.1, 1.2))
    assert [(factor, met) for factor, met, _ in results] == [(1.0, False), (1.1, True),
                                                             (1.2, True)]
    assert study.least_factor([(factor, met) for factor, met, _ in results]) == 1.1
    assert "no" in study.factor_table(results).splitlines()[1]


def test_grid_with_a_failed_run_fails(committed, spec):
    evaluator = FakeEvaluator({1.0: 61.0, 1.1: 61.0}, broken=(1.1,))
    with pytest.raises(study.StudyError, match="over-sized by 1.1 can't be simulated"):
        study.judge_factors(evaluator, committed, fc_ota, spec, grid=(1.0, 1.1))


# AREA AND FIGURE OF MERIT
def test_gate_area_and_figure_of_merit_by_hand():
    table = {"A": Size(10, 0.5, 5, 2), "B": Size(4, 2, 4, 1)}
    assert study.gate_area(table) == pytest.approx(13.0)
    # 118 MHz into 2 pF at 0.559 mA: 422.2 MHz pF/mA
    assert study.figure_of_merit(118, 2, 559) == pytest.approx(118 * 2 / 0.559)
    with pytest.raises(study.StudyError):
        study.figure_of_merit(118, 2, 0)


# SIGN-OFF VALUES
def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},{where},{value},x,layout\n" for row, where, value in rows))
    return path


def test_values_missing_or_garbled_fail(tmp_path):
    with pytest.raises(SiktaError, match="no such values table"):
        study.read_values(tmp_path / "none.csv")
    (tmp_path / "other.csv").write_text("name,value\n")
    with pytest.raises(SiktaError, match="not a values table"):
        study.read_values(tmp_path / "other.csv")
    write_values(tmp_path / "bad.csv", [("gbw", "tt", "fast")])
    with pytest.raises(SiktaError, match="bad.csv:2"):
        study.read_values(tmp_path / "bad.csv")


@pytest.mark.parametrize("values, sense, expected", [
    ({"tt": 1.0, "ss": 2.0}, "min", ("tt", 1.0)),
    ({"ss": 2.0, "tt": 1.0}, "min", ("tt", 1.0)),
    ({"tt": 1.0, "ss": 2.0}, "max", ("ss", 2.0)),
    ({"ss": 2.0, "tt": 1.0}, "max", ("ss", 2.0)),
])
def test_worst_in_both_orders(values, sense, expected):
    assert study.worst_of(values, sense) == expected


def test_worst_takes_a_value_that_is_not_finite():
    where, value = study.worst_of({"tt": 61.0, "ss": math.nan}, "min")
    assert where == "ss" and math.isnan(value)
    with pytest.raises(SiktaError):
        study.worst_of({}, "min")


def test_margins_just_past_and_just_inside(tmp_path, spec):
    limits = study.limits_of(spec)
    rows = [(name, "tt", 100.0) for name in study.ROWS]
    values = study.read_values(write_values(tmp_path / "v.csv", rows))
    values["phase_margin"] = {"ff": 59.99, "tt": 60.5}
    values["supply_current"] = {"ff": 600.01, "tt": 550.0}
    values["dc_gain_swing"] = {"ff vout=0.75": 54.0}
    found = {row[0]: row for row in study.row_margins(values, limits)}
    assert found["phase_margin"][3:] == (59.99, "ff", pytest.approx(-0.01))
    assert found["supply_current"][5] == pytest.approx(-0.01)
    assert found["dc_gain_swing"][1] == 54 and found["dc_gain_swing"][5] == pytest.approx(0)
    del values["gbw"]
    with pytest.raises(study.StudyError, match="no row gbw"):
        study.row_margins(values, limits)


def test_supply_needs_every_corner():
    with pytest.raises(study.StudyError, match="no supply current at sf, fs"):
        study.supply_by_corner({"supply_current": {"tt": 1, "ss": 1, "ff": 1}})


# COMMAND
def test_unknown_stage_fails(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert cli.main(["study", "fc_ota", "--stage", "designs,everything"]) != 0
    assert "no stage everything" in capsys.readouterr().err
