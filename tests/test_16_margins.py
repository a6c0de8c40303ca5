import math

import pytest

from siktafold import margins, plan, sizing, specification
from siktafold.ga import cost
from siktafold.margins import MarginError

SCHEMATIC = "doc/runs/schematic_fc_ota_sim.txt"
VALUES = "doc/runs/signoff_fc_ota_values.csv"


@pytest.fixture(scope="module")
def records(request):
    root = request.config.rootpath
    schematic, sigmas = margins.read_schematic(root / SCHEMATIC)
    return schematic, sigmas, margins.read_values(root / VALUES)


# RECORDS
def test_records_read(records):
    schematic, sigmas, values = records
    assert schematic["ac"]["ss"]["pm_deg"] == 64.227
    assert schematic["ac_swing"]["tt vout=0.45"]["gain_swing_db"] == 64.162
    assert sigmas["op"]["tt"]["vos_mv"] == 1.05
    assert values["phase_margin"]["ss"] == pytest.approx(62.835, abs=1e-3)
    assert len([key for key in values["dc_gain_mismatch"] if key.startswith("tt sample")]) == 40


@pytest.mark.parametrize("line", ["ac tt gain_db=61.0", "ac tt: gain_db=sixty",
                                  "op tt mismatch: vos_mv=-3.0..3.1", "garbage"])
def test_garbled_record_line_fails(tmp_path, line):
    path = tmp_path / "record.txt"
    path.write_text(f"# a record\nac ss: gain_db=61.1, pm_deg=65.2\n{line}\n")
    with pytest.raises(MarginError, match="record.txt:3"):
        margins.read_schematic(path)


def test_missing_records_fail(tmp_path):
    with pytest.raises(MarginError, match="no such simulation record"):
        margins.read_schematic(tmp_path / "none.txt")
    with pytest.raises(MarginError, match="no such values table"):
        margins.read_values(tmp_path / "none.csv")
    (tmp_path / "bad.csv").write_text("row,where,value,netlist\ndc_gain,tt,high,layout\n")
    with pytest.raises(MarginError, match="not a number"):
        margins.read_values(tmp_path / "bad.csv")
    (tmp_path / "other.csv").write_text("name,value\n")
    with pytest.raises(MarginError, match="not a values table"):
        margins.read_values(tmp_path / "other.csv")


# MEASURES
def test_extraction_margin_of_the_phase_margin_by_hand(records, spec):
    """The phase margin lost to extraction, worst of the five corners, against a hand
    calculation from the two committed records: at ss 64.227 deg on the schematic and 62.835 deg
    after extraction, a loss of 1.392 deg, the largest of the five."""
    schematic, sigmas, values = records
    estimates = {corner: {"gain_db": 0, "gbw_mhz": 0, "phase_margin_deg": 0, "slew_vus": 0,
                          "supply_ua": 1, "offset_mv": 1, "gain_low_db": 0, "gain_high_db": 0}
                 for corner in sizing_corners()}
    result, where = margins.measure(spec, schematic, sigmas, values, estimates)
    assert result["extraction"]["phase_margin"] == pytest.approx(64.227 - 62.835, abs=2e-3)
    assert where["extraction"]["phase_margin"] == "phase_margin ss"
    # the mismatch spread of the falling slew rate: nominal 51.10 V/us at tt against the
    # least sample, 48.491 V/us, a fraction 0.0538 of the sample
    nominal = values["slew_fall"]["tt"]
    assert result["mismatch"]["slew"] == pytest.approx((nominal - 48.491) / 48.491, rel=1e-3)
    assert result["mismatch"]["slew"] == pytest.approx(0.0538, abs=5e-4)
    # the gain at the ends of the output range: at fs with the output at 0.75 V, 56.313 dB on
    # the schematic's record and 56.31273 dB after extraction, the largest loss
    assert result["extraction"]["swing"] == pytest.approx(
        schematic["ac_swing"]["fs vout=0.75"]["gain_swing_db"] - 56.31273, abs=1e-5)


def sizing_corners():
    return ("tt", "ss", "ff", "sf", "fs")


@pytest.mark.parametrize("quantity, reference, other, expected", [
    ("gain", 60.0, 58.5, 1.5), ("gain", 58.5, 60.0, -1.5),
    ("phase_margin", 64.0, 63.0, 1.0),
    ("gbw", 110.0, 100.0, 0.1), ("gbw", 100.0, 110.0, -10 / 110),
    ("supply", 500.0, 550.0, 0.1), ("supply", 550.0, 500.0, -50 / 550)])
def test_loss_keeps_the_sense_of_each_quantity(quantity, reference, other, expected):
    assert margins.loss(quantity, reference, other) == pytest.approx(expected)


def test_worst_loss_in_both_orders_and_never_below_zero():
    assert margins.worst_loss([(0.2, "a"), (0.5, "b")]) == (0.5, "b")
    assert margins.worst_loss([(0.5, "b"), (0.2, "a")]) == (0.5, "b")
    assert margins.worst_loss([(-0.3, "a"), (-0.1, "b")]) == (0.0, "b")
    with pytest.raises(MarginError):
        margins.worst_loss([])


def test_limit_with_margins_for_each_sense(tmp_path):
    measured = margins.Margins(tmp_path, 0.3, {
        "extraction": {"gain": 0.5, "gbw": 0.1, "phase_margin": 1.0, "slew": 0.05,
                       "supply": 0.02},
        "mismatch": {"gain": 1.0, "gbw": 0.0, "phase_margin": 0.5, "slew": 0.1,
                     "supply": 0.08},
        "estimator": {"gain": 0.0, "gbw": 0.0, "phase_margin": 5.0, "slew": 0.25,
                      "supply": 0.0, "offset": 0.3}}, {})
    assert measured.limit("gain", 54, ("extraction", "mismatch")) == pytest.approx(55.5)
    assert measured.limit("phase_margin", 60, ("extraction", "estimator")) == pytest.approx(66)
    assert measured.limit("gbw", 100, ("extraction",)) == pytest.approx(110)
    assert measured.limit("slew_fall", 40, ("extraction", "mismatch")) == pytest.approx(
        40 * 1.05 * 1.1)
    assert measured.limit("supply", 600, ("extraction", "mismatch")) == pytest.approx(
        600 / 1.02 / 1.08)
    assert measured.limit("offset", 3, ("estimator",)) == pytest.approx(3 / 1.3)


def test_margins_file_rebuilt_and_garbled(request, tmp_path):
    loaded = margins.load(request.config.rootpath / "designs" / "margins.toml")
    assert loaded.values["extraction"]["phase_margin"] > 0
    (tmp_path / "m.toml").write_text("output_pf = 0.3\n[extraction]\ngain = -1\n")
    with pytest.raises(MarginError, match="must be a number of at least 0"):
        margins.load(tmp_path / "m.toml")
    (tmp_path / "n.toml").write_text("output_pf = [\n")
    with pytest.raises(MarginError, match="not a readable TOML"):
        margins.load(tmp_path / "n.toml")


def test_output_capacitance_by_hand(records, spec):
    """gm 1.6 mS at tt and the schematic's 117.22 MHz give 1.6e-3 / (2 pi 117.22e6) = 2.172 pF
    in all, so 0.172 pF beside the 2 pF load."""
    schematic, _, _ = records
    value = margins.output_capacitance(spec, schematic, {"gm_in_ms": 1.6})
    assert value == pytest.approx(1.6e-3 / (2 * math.pi * 117.22e6) * 1e12 - 2.0)
    assert value == pytest.approx(0.172, abs=1e-3)
    with pytest.raises(MarginError):
        margins.output_capacitance(spec, schematic, {"gm_in_ms": 1.0})


# SETTLING CEILING
def test_settle_ceiling_by_hand(spec):
    """0.3 V at 40 V/us slews in 7.5 ns; ln(1000) / (2 pi 100 MHz) / 0.87 = 12.64 ns; with a
    quarter to spare, 25.17 ns."""
    assert cost.settle_ceiling(spec, 100, 40) == pytest.approx(1.25 * (7.5 + 12.637), rel=1e-3)


# COUNTS OF THE GENETIC ALGORITHM
def entry(chromosome, status, **worst):
    figures = {"gain_db": 60.0, "swing_gain_db": 58.0, "gbw_mhz": 110.0, "pm_deg": 64.0,
               "slew_vus": 50.0, "idd_ua": 550.0, **worst}
    return {"chromosome": chromosome, "status": status, "worst": figures}


def record(*generations):
    return {"generations": [{"generation": index, "judged": list(judged)}
                            for index, judged in enumerate(generations)]}


def test_first_met_counts_each_chromosome_once(spec):
    run = record([entry("00", "infeasible", gain_db=53.9), entry("01", "infeasible",
                                                                  pm_deg=59.0)],
                 [entry("00", "infeasible", gain_db=53.9), entry("10", "infeasible"),
                  entry("11", "feasible")])
    # the repeated 00 is not counted again: 10 is the third distinct candidate
    assert sizing.first_met(run, spec) == (3, 4, 4)


def test_first_met_none_when_no_candidate_meets(spec):
    run = record([entry("00", "infeasible", idd_ua=600.1), entry("01", "infeasible",
                                                                  swing_gain_db=53.99)])
    assert sizing.first_met(run, spec) == (None, None, 2)


@pytest.mark.parametrize("name, inside, past", [
    ("gain_db", 54.0, 53.999), ("swing_gain_db", 54.0, 53.999), ("gbw_mhz", 100.0, 99.999),
    ("pm_deg", 60.0, 59.999), ("slew_vus", 40.0, 39.999), ("idd_ua", 600.0, 600.001)])
def test_meets_limits_just_inside_and_just_past(spec, name, inside, past):
    assert sizing.meets_limits(spec, entry("0", "x", **{name: inside})["worst"])
    assert not sizing.meets_limits(spec, entry("0", "x", **{name: past})["worst"])
    assert not sizing.meets_limits(spec, entry("0", "x", **{name: math.nan})["worst"])


def test_a_record_without_judged_candidates_fails(spec):
    with pytest.raises(sizing.SizingError, match="no list of judged candidates"):
        sizing.first_met({"generations": [{"generation": 0, "population": []}]}, spec)


# THE CANDIDATE HANDED OVER
def run_record(best, *judged):
    return {"best": best, "generations": [{"generation": 0, "judged": list(judged)}]}


def costed(chromosome, status, cost_value, **worst):
    found = entry(chromosome, status, **worst)
    found["cost"] = cost_value
    return found


def test_a_feasible_best_is_handed_over(spec):
    best = costed("11", "feasible", 0.3)
    chosen, why = sizing.deliverable(run_record(best, costed("00", "infeasible", 1000.2),
                                                best), spec)
    assert chosen is best and "held every constraint" in why


def test_least_cost_that_meets_the_limits_in_both_orders(spec):
    best = costed("00", "infeasible", 1000.01, swing_gain_db=53.5)
    low = costed("01", "infeasible", 1000.02)
    high = costed("10", "infeasible", 1000.05)
    for order in ((low, high), (high, low)):
        chosen, why = sizing.deliverable(run_record(best, best, *order), spec)
        assert chosen is low and "met every limit" in why


def test_best_is_handed_over_when_no_candidate_meets_the_limits(spec):
    best = costed("00", "infeasible", 1000.01, swing_gain_db=53.5)
    other = costed("01", "infeasible", 1000.02, gbw_mhz=99.0)
    chosen, why = sizing.deliverable(run_record(best, best, other), spec)
    assert chosen is best and "no candidate met every limit" in why
    with pytest.raises(sizing.SizingError, match="no best candidate"):
        sizing.deliverable({"best": None, "generations": []}, spec)


# CORNER TABLE
def corner_figures(booster_gain=40.0, **changed):
    figures = {"gain_db": 60.0, "gain_low_db": 58.0, "gain_high_db": 57.0, "gbw_mhz": 210.0,
               "pm_deg": 65.0, "slew_rise_vus": 70.0, "slew_fall_vus": 65.0, "idd_ua": 650.0,
               "settle_rise_ns": 9.0, "settle_fall_ns": 10.0, "booster_gain_1": booster_gain,
               "booster_gain_2": booster_gain + 1, **changed}
    return {corner: dict(figures) for corner in ("tt", "ss", "ff", "sf", "fs")}


def corner_table(spec, figures, boosted=True):
    from siktafold.topologies import fc_ota
    best = costed("01", "feasible", 0.2)
    run = {"stop": "6 generations", "generations": [{"generation": 0, "judged": [best]}]}
    return sizing.report(spec, fc_ota, figures, 1, 1, 1, best, "a test", run, boosted)


@pytest.mark.parametrize("name, low, high", [("wide_swing", "0.35 V", "0.85 V"),
                                             ("light_load", "0.45 V", "0.75 V")])
def test_corner_table_titles_the_specification_output_levels(request, name, low, high):
    case = specification.load(request.config.rootpath / "tests/cases/sizing"
                              / f"{name}.specification.toml")
    text = corner_table(case, corner_figures(gain_low_db=56.5))
    [header] = [line for line in text.splitlines() if line.startswith("corner")]
    assert header.split()[3:7] == [*low.split(), *high.split()]
    [row] = [line for line in text.splitlines() if line.startswith("dc_gain_swing")]
    assert row.split()[6:8] == low.split()


@pytest.mark.parametrize("gain, state", [(plan.BOOSTER_GAIN_MIN, "met"),
                                         (plan.BOOSTER_GAIN_MIN - 0.01, "MISSED")])
def test_booster_row_of_the_corner_table_just_inside_and_just_past(request, gain, state):
    case = specification.load(request.config.rootpath / "tests/cases/sizing"
                              / "light_load.specification.toml")
    [row] = [line for line in corner_table(case, corner_figures(gain)).splitlines()
             if line.startswith("booster_gain")]
    assert row.split()[-1] == state
    assert row.split()[3] == f"{plan.BOOSTER_GAIN_MIN:g}"


def test_the_optimiser_and_the_corner_table_hold_the_plan_limits(spec, measured, monkeypatch):
    monkeypatch.setattr(plan, "SOURCE_RATIO_MIN", 1.37)
    monkeypatch.setattr(plan, "BOOSTER_GAIN_MIN", 27)
    constraints, _ = cost.constraints_of(spec, measured, True)
    assert constraints["source_ratio"] == 1.37 and constraints["booster_gain"] == 27
    [row] = [line for line in corner_table(spec, corner_figures(26.99)).splitlines()
             if line.startswith("booster_gain")]
    assert row.split()[3] == "27" and row.split()[-1] == "MISSED"
