import argparse
import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from siktafold import benches, margins, netlist, sizes, specification
from siktafold.errors import BenchError, SiktaError
from siktafold.ga import GaError, commands, cost, encoding, evaluate, loop, plan_file
from siktafold.topologies import fc_ota, fc_plain

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ga"
DESIGN = ROOT / "designs" / "fc_ota" / "design.toml"
PLAN = CASES / "plan.toml"
BITS = 6
LENGTH = 48
GROUPS = ("input", "tail", "source", "pcascode", "ncascode", "mirror", "booster_pair",
          "booster_load")


SPEC = specification.for_cell(ROOT, "fc_ota")
MARGINS = margins.load(ROOT / "designs" / "margins.toml")


def settings(**changes):
    return dataclasses.replace(cost.load_settings(DESIGN, "fc_ota", SPEC, MARGINS, True),
                               **changes)


def planned():
    return plan_file.load(PLAN, fc_ota)


def chromosome(**vectors):
    return encoding.from_text("".join(vectors.get(group, "000000") for group in GROUPS))


def reloaded(table, tmp_path):
    path = tmp_path / "decoded.toml"
    path.write_text(sizes.dump(table, fc_ota, ["decoded in a test"]))
    return sizes.load(path, fc_ota)


# DECODER
@pytest.mark.parametrize("vector, expected", [
    ("000000", 1.0), ("011111", 1.484375), ("111111", 0.515625), ("010000", 1.25),
    ("110000", 0.75), ("100000", 1.0)])
def test_decoder_fixed_vectors(vector, expected):
    assert encoding.factor(vector) == expected
    table = encoding.decode(chromosome(input=vector), with_input(4.0), fc_ota, BITS)
    assert table["MIN1"].finger_width == encoding.snap(4.0 * expected)


def test_decoder_order_of_groups():
    assert encoding.gene_groups(fc_ota) == GROUPS
    assert encoding.counted_groups(fc_ota) == ("tail", "source")
    assert encoding.chromosome_length(fc_ota, BITS) == LENGTH


def test_decoded_sizes_load_and_keep_planned_geometry(tmp_path):
    plan = planned()
    draws = np.random.default_rng(5).random((20, LENGTH)) < 0.5
    for genes in draws:
        table = encoding.decode(genes, plan, fc_ota, BITS)
        assert reloaded(table, tmp_path) == table
        for entry in fc_ota.DEVICES:
            before, after = plan[entry.name], table[entry.name]
            assert after.l == before.l
            if entry.group == "bias":
                assert after == before
            elif entry.group in ("tail", "source"):
                assert after.finger_width == before.finger_width
            else:
                assert after.fingers == before.fingers


def test_planned_chromosome_decodes_to_plan():
    assert encoding.decode(np.zeros(LENGTH, bool), planned(), fc_ota, BITS) == planned()


def test_tail_and_source_deviate_by_fingers():
    table = encoding.decode(chromosome(tail="010000", source="111111"), planned(), fc_ota, BITS)
    assert table["MTAIL"] == sizes.Size(100, 1, 4, 25)
    assert table["MSRC1"] == table["MSRC2"] == sizes.Size(88, 1, 8, 11)


def with_input(finger_width):
    plan = planned()
    fingers = plan["MIN1"].fingers
    size = sizes.Size(encoding.snap(finger_width * fingers), plan["MIN1"].l, finger_width, fingers)
    return {**plan, "MIN1": size, "MIN2": size}


@pytest.mark.parametrize("finger_width, vector, expected", [
    (0.5, "111111", 0.3),    # 0.258 um, clamped
    (0.6, "111111", 0.31),   # 0.309 um, just inside
    (8, "011111", 10.0),     # 11.875 um, clamped
    (6.6, "011111", 9.8)])   # 9.797 um, just inside
def test_decoder_finger_width_bounds(tmp_path, finger_width, vector, expected):
    table = encoding.decode(chromosome(input=vector), with_input(finger_width), fc_ota, BITS)
    assert table["MIN1"].finger_width == expected
    assert table["MIN1"].w == encoding.snap(expected * table["MIN1"].fingers)
    reloaded(table, tmp_path)


def test_decoder_refuses_bad_chromosomes():
    for text in ("", "0120"):
        with pytest.raises(ValueError):
            encoding.from_text(text)
    with pytest.raises(ValueError):
        encoding.decode(encoding.from_text("01"), planned(), fc_ota, BITS)
    with pytest.raises(ValueError):
        encoding.factor("0")


# COST
def corner(**changes):
    figures = {"gain_db": 58.0, "gain_low_db": 57.5, "gain_high_db": 57.8, "gbw_mhz": 120.0,
               "pm_deg": 70.0, "slew_rise_vus": 60.0, "slew_fall_vus": 62.0, "idd_ua": 500.0,
               "out_low_v": 0.45, "out_high_v": 0.75, "settle_rise_ns": 13.0,
               "settle_fall_ns": 14.0, "booster_gain_1": 120.0, "booster_gain_2": 125.0}
    return {**figures, **changes}


# the rows over mismatch samples have tests of their own
TWO = settings(corners=("tt", "ss"), typical={})


def judge(figures, source_ratio=1.3):
    return cost.judge(TWO, figures, source_ratio)


def test_error_sum_of_targets():
    judgement = judge({"tt": corner(), "ss": corner()})
    weights = TWO.weights
    targets = TWO.targets
    expected = (weights["gain"] * abs(targets["gain_db"] - 58) / targets["gain_db"]
                + weights["swing"] * abs(targets["gain_db"] - 57.5) / targets["gain_db"]
                + weights["gbw"] * abs(targets["gbw_mhz"] - 120) / targets["gbw_mhz"]
                + weights["slew"] * abs(targets["slew_vus"] - 60) / targets["slew_vus"])
    assert judgement.feasible
    assert judgement.cost == pytest.approx(expected)


@pytest.mark.parametrize("name, low, high, worst", [
    ("gain_db", 55.0, 56.0, "gain"),
    ("gain_low_db", 54.0, 56.0, "swing"),
    ("gain_high_db", 53.0, 56.0, "swing"),
    ("gbw_mhz", 101.0, 130.0, "gbw"),
    ("slew_rise_vus", 41.0, 70.0, "slew"),
    ("slew_fall_vus", 42.0, 70.0, "slew"),
    ("pm_deg", 64.0, 80.0, "pm"),
    ("booster_gain_1", 30.0, 90.0, "booster"),
    ("booster_gain_2", 31.0, 90.0, "booster")])
def test_least_over_corners_in_both_orders(name, low, high, worst):
    figure = {"gain": "gain_db", "swing": "swing_gain_db", "gbw": "gbw_mhz", "slew": "slew_vus",
              "pm": "pm_deg", "booster": "booster_gain"}[worst]
    for first, second in ((low, high), (high, low)):
        judgement = judge({"tt": corner(**{name: first}), "ss": corner(**{name: second})})
        assert judgement.worst[figure] == low
        assert judgement.worst[f"{worst}_corner"] == ("tt" if first == low else "ss")


def test_most_supply_over_corners_in_both_orders():
    for first, second in ((450.0, 550.0), (550.0, 450.0)):
        judgement = judge({"tt": corner(idd_ua=first), "ss": corner(idd_ua=second)})
        assert judgement.worst["idd_ua"] == 550.0


@pytest.mark.parametrize("name, other", [("settle_rise_ns", "settle_fall_ns"),
                                         ("settle_fall_ns", "settle_rise_ns")])
def test_slowest_settling_over_edges_and_corners(name, other):
    for first, second in ((16.0, 18.0), (18.0, 16.0)):
        judgement = judge({"tt": corner(**{name: first, other: 15.0}),
                           "ss": corner(**{name: second, other: 17.0})})
        assert judgement.worst["settle_ns"] == 18.0
        assert judgement.worst["settle_corner"] == ("tt" if first == 18.0 else "ss")
    # the edge that settles last decides, whichever it is
    judgement = judge({"tt": corner(**{name: 12.0, other: 19.0}), "ss": corner()})
    assert judgement.worst["settle_ns"] == 19.0 and judgement.worst["settle_corner"] == "tt"


@pytest.mark.parametrize("figure, constraint, step, feasible", [
    ("pm_deg", "phase_margin_deg", 0.0, True), ("pm_deg", "phase_margin_deg", -0.01, False),
    ("idd_ua", "supply_ua", 0.0, True), ("idd_ua", "supply_ua", 0.01, False),
    ("gbw_mhz", "gbw_mhz", 0.0, True), ("gbw_mhz", "gbw_mhz", -0.01, False),
    ("slew_fall_vus", "slew_vus", 0.0, True), ("slew_fall_vus", "slew_vus", -0.01, False),
    (None, "source_ratio", 0.0, True), (None, "source_ratio", -0.001, False),
    ("settle_rise_ns", "settle_ns", 0.0, True), ("settle_rise_ns", "settle_ns", 0.01, False),
    ("settle_fall_ns", "settle_ns", 0.0, True), ("settle_fall_ns", "settle_ns", 0.01, False),
    ("gain_db", "gain_db", 0.0, True), ("gain_db", "gain_db", -0.01, False),
    ("gain_low_db", "swing_gain_db", 0.0, True), ("gain_low_db", "swing_gain_db", -0.01, False),
    ("gain_high_db", "swing_gain_db", 0.0, True),
    ("gain_high_db", "swing_gain_db", -0.01, False),
    ("booster_gain_1", "booster_gain", 0.0, True), ("booster_gain_1", "booster_gain", -0.01, False),
    ("booster_gain_2", "booster_gain", 0.0, True), ("booster_gain_2", "booster_gain", -0.01, False)])
def test_constraint_limits(figure, constraint, step, feasible):
    value = TWO.constraints[constraint] + step
    if figure is None:
        judgement = judge({"tt": corner(), "ss": corner()}, source_ratio=value)
    else:
        judgement = judge({"tt": corner(**{figure: value}), "ss": corner()})
    assert judgement.feasible == feasible
    if feasible:
        assert judgement.cost < cost.PENALTY
    else:
        assert judgement.status == "infeasible"
        assert cost.PENALTY < judgement.cost < cost.FAILED


def test_penalty_grows_with_miss_and_beats_any_feasible_cost():
    near = judge({"tt": corner(pm_deg=60.0), "ss": corner()})
    far = judge({"tt": corner(pm_deg=50.0), "ss": corner()})
    both = judge({"tt": corner(pm_deg=60.0, idd_ua=650.0), "ss": corner()})
    absurd = judge({"tt": corner(gbw_mhz=1e9), "ss": corner()})
    assert absurd.feasible and absurd.cost < near.cost < far.cost
    assert near.cost < both.cost


@pytest.mark.parametrize("name", cost.CORNER_FIGURES)
def test_nan_figure_fails(name):
    judgement = judge({"tt": corner(), "ss": corner(**{name: math.nan})})
    assert judgement.failed and judgement.cost == cost.FAILED
    assert name in judgement.reason


def test_missing_figure_or_corner_fails():
    partial = corner()
    del partial["gbw_mhz"]
    assert judge({"tt": corner(), "ss": partial}).failed
    assert judge({"tt": corner()}).failed


@pytest.mark.parametrize("name", ["settle_rise_ns", "settle_fall_ns"])
def test_missing_settling_figure_fails(name):
    partial = corner()
    del partial[name]
    judgement = judge({"tt": corner(), "ss": partial})
    assert judgement.failed and judgement.cost == cost.FAILED
    assert judgement.reason == f"ss: figure {name} is missing"


def test_booster_gain_miss_names_the_corner_and_limit():
    limit = TWO.constraints["booster_gain"]
    judgement = judge({"tt": corner(booster_gain_2=limit - 5), "ss": corner()})
    assert judgement.status == "infeasible"
    assert judgement.reason == f"booster gain {limit - 5:.1f} at tt is below {limit:g}"


def test_settling_miss_names_figure_corner_and_limit():
    limit = TWO.constraints["settle_ns"]
    judgement = judge({"tt": corner(), "ss": corner(settle_fall_ns=limit + 2.5)})
    assert judgement.status == "infeasible"
    assert judgement.reason == (f"settling time {limit + 2.5:.2f} ns at ss is above {limit:g}")
    assert judgement.cost == pytest.approx(cost.PENALTY + 2.5 / limit)


# The committed run records were written with this level, so the tests below hold the
# number itself and not cost.PENALTY, which would move with a change of the level
RECORD_PENALTY = 1000.0


def test_infeasible_cost_is_1000_plus_relative_misses():
    margin = TWO.constraints["phase_margin_deg"]
    supply = TWO.constraints["supply_ua"]
    judgement = judge({"tt": corner(pm_deg=margin - 3.0), "ss": corner(idd_ua=supply + 20.0)})
    assert judgement.status == "infeasible"
    assert judgement.cost == pytest.approx(RECORD_PENALTY + 3.0 / margin + 20.0 / supply,
                                           rel=1e-12)


# RUN RECORDS REJUDGED
# worst figure: the corner figures that it is the least or greatest of, its corner's key,
# and whether the greatest is the worst
WORST_FIGURES = {
    "gain_db": (("gain_db",), "gain_corner", False),
    "swing_gain_db": (("gain_low_db", "gain_high_db"), "swing_corner", False),
    "gbw_mhz": (("gbw_mhz",), "gbw_corner", False),
    "slew_vus": (("slew_rise_vus", "slew_fall_vus"), "slew_corner", False),
    "pm_deg": (("pm_deg",), "pm_corner", False),
    "idd_ua": (("idd_ua",), "idd_corner", True),
    "booster_gain": (("booster_gain_1", "booster_gain_2"), "booster_corner", False),
    "settle_ns": (("settle_rise_ns", "settle_fall_ns"), "settle_corner", True)}
RECORDS = ("runs/ga/fc_ota.json", "runs/sizing/fc_ota/ga.json",
           "runs/sizing/heavy_load/ga.json", "runs/sizing/light_load/ga.json")


def recorded_settings(record):
    """The settings of a run record without the rows over mismatch samples, whose figures at
    tt the record does not keep."""
    values = {**record["settings"], "corners": tuple(record["settings"]["corners"]),
              "typical": {}}
    return cost.Settings(**values)


def figures_of_worst(settings, worst):
    """Figures at every judging corner with each worst value at its own corner and a
    better one at the others."""
    figures = {}
    for name in settings.corners:
        table = {"out_low_v": settings.output_low_v, "out_high_v": settings.output_high_v}
        for figure, (names, corner_key, greatest) in WORST_FIGURES.items():
            value = worst[figure]
            if name != worst[corner_key]:
                value = value - 1.0 if greatest else value + 1.0
            table.update(dict.fromkeys(names, value))
        figures[name] = table
    return figures


@pytest.mark.parametrize("name", RECORDS)
def test_committed_infeasible_costs_rejudge_to_the_same_cost(name):
    record = loop.read(ROOT / name)
    settings = recorded_settings(record)
    rejudged = 0
    for generation in record["generations"]:
        for entry in generation["population"] + generation.get("judged", []):
            # a miss at tt over mismatch samples needs figures that the record lacks
            if entry["status"] != "infeasible" or "spread of mismatch" in entry["reason"]:
                continue
            worst = entry["worst"]
            judgement = cost.judge(settings, figures_of_worst(settings, worst),
                                   worst["source_ratio"])
            assert judgement.reason == entry["reason"]
            assert judgement.cost == pytest.approx(entry["cost"], abs=1e-9)
            rejudged += 1
    assert rejudged >= 5


@pytest.mark.parametrize("held, fails", [(0.469, False), (0.471, True), (0.431, False),
                                         (0.429, True)])
def test_swing_level_held(held, fails):
    judgement = judge({"tt": corner(out_low_v=held), "ss": corner()})
    assert judgement.failed == fails


# DESIGN FILE
def test_design_file_loads():
    loaded = settings()
    assert loaded.bits == BITS and loaded.corners == ("tt", "ss", "ff", "sf", "fs")
    assert (loaded.output_low_v, loaded.output_high_v) == (0.45, 0.75)


def test_garbled_design_file_fails():
    with pytest.raises(GaError, match="design_garbled.toml: not a readable TOML"):
        cost.load_settings(CASES / "design_garbled.toml", "fc_ota", SPEC, MARGINS, True)


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(GaError, match="no such design file"):
        cost.load_settings(tmp_path / "design.toml", "fc_ota", SPEC, MARGINS, True)


@pytest.mark.parametrize("old, new, field", [
    ("population = 24", "population = 1", "ga.population"),
    ("bits = 6", "bits = 6.0", "ga.bits"),
    ("stall_generations = 4", "stall_generation = 4", "ga.stall_generation"),
    ("[ga.weights]\ngain = 3", "[ga.weights]\ngain = -3", "ga.weights.gain"),
    ("[ga.weights]\ngain = 3", "[ga.weights]\ngain = nan", "ga.weights.gain"),
    ("seed = 2", "seed = -2", "ga.seed"),
    ("[ga.weights]", "[ga.constraints]\ngain_db = 55\n\n[ga.weights]", "ga.constraints")])
def test_bad_design_field_is_named(tmp_path, old, new, field):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(GaError, match=f"{path}: {field}"):
        cost.load_settings(path, "fc_ota", SPEC, MARGINS, True)


# CONSTRAINTS FROM THE SPECIFICATION
def test_constraints_are_the_limits_with_the_margins():
    loaded = settings()
    extraction, mismatch = MARGINS.values["extraction"], MARGINS.values["mismatch"]
    assert loaded.constraints["gain_db"] == pytest.approx(54 + extraction["gain"])
    assert loaded.constraints["phase_margin_deg"] == pytest.approx(
        60 + extraction["phase_margin"])
    assert loaded.constraints["gbw_mhz"] == pytest.approx(100 * (1 + extraction["gbw"]))
    assert loaded.constraints["supply_ua"] == pytest.approx(600 / (1 + extraction["supply"]))
    assert loaded.typical["gain_db"] == pytest.approx(
        54 + extraction["gain"] + mismatch["gain"])
    assert loaded.typical["supply_ua"] == pytest.approx(
        600 / (1 + extraction["supply"]) / (1 + mismatch["supply"]))
    assert loaded.constraints["swing_gain_db"] == pytest.approx(54 + extraction["swing"])
    # the stretch row's 60 dB is the gain's target
    assert loaded.targets["gain_db"] == pytest.approx(60 + extraction["gain"])


def test_plain_topology_has_no_booster_constraint():
    loaded = cost.load_settings(DESIGN, "fc_ota", SPEC, MARGINS, False)
    assert loaded.constraints["booster_gain"] is None
    assert loaded.constraints["settle_ns"] is None
    figures = {name: corner() for name in ("tt", "ss")}
    for values in figures.values():
        del values["booster_gain_1"], values["booster_gain_2"]
    judgement = cost.judge(dataclasses.replace(loaded, corners=("tt", "ss")), figures, 1.3)
    assert judgement.feasible


@pytest.mark.parametrize("figure, constraint", [
    ("gain_db", "gain_db"), ("pm_deg", "phase_margin_deg"), ("gbw_mhz", "gbw_mhz"),
    ("slew_rise_vus", "slew_vus"), ("slew_fall_vus", "slew_vus"), ("idd_ua", "supply_ua")])
def test_typical_constraint_holds_at_tt_alone(figure, constraint):
    both = settings(corners=("tt", "ss"))
    limit = both.typical[constraint]
    step = 0.01 if constraint == "supply_ua" else -0.01
    inside = cost.judge(both, {"tt": corner(**{figure: limit}), "ss": corner()}, 1.3)
    past = cost.judge(both, {"tt": corner(**{figure: limit + step}), "ss": corner()}, 1.3)
    elsewhere = cost.judge(both, {"tt": corner(), "ss": corner(**{figure: limit + step})}, 1.3)
    assert inside.feasible and elsewhere.feasible
    assert past.status == "infeasible" and "with the spread of mismatch" in past.reason


def test_typical_rows_need_the_typical_corner(tmp_path):
    with pytest.raises(GaError, match="judged at tt"):
        cost.settings_of(dataclasses.replace(SPEC, corners=("ss", "ff")), MARGINS, True, 6, 4,
                         2, 2, 1, {"gain": 1, "swing": 0, "gbw": 0, "slew": 0})


# EVALUATION WITH NGSPICE
def test_tail_current_follows_tail_vector(tmp_path, conditions):
    deck = (CASES / "op_tail.sp").read_text()
    currents = {}
    widths = {}
    for vector in ("010000", "110000"):
        table = encoding.decode(chromosome(tail=vector), planned(), fc_ota, BITS)
        cell = tmp_path / f"{vector}.spice"
        cell.write_text(netlist.write_subckt(fc_ota, table, "a test"))
        figures = benches.run_bench("op", cell, "tt", tmp_path / vector, conditions,
                                    deck_text=deck, expected=("tail_ua",))
        currents[vector] = figures["tail_ua"]
        widths[vector] = table["MTAIL"].w
    assert widths["010000"] / widths["110000"] == pytest.approx(25 / 15)
    ratio = currents["010000"] / currents["110000"]
    assert ratio == pytest.approx(widths["010000"] / widths["110000"], rel=0.03)


def test_cache_keeps_mismatch_seeds_apart_and_misses_an_edited_bench(tmp_path, conditions):
    cache = evaluate.Cache(tmp_path / "cache", *evaluate.identity())
    text = netlist.write_subckt(fc_ota, planned(), "a test")
    deck = benches.deck_path("op").read_text()
    folder = tmp_path / "run"
    first = evaluate.run_cached(cache, "op", deck, text, "tt", folder, conditions, seed=1)
    second = evaluate.run_cached(cache, "op", deck, text, "tt", folder, conditions, seed=2)
    assert len(cache.entries()) == 2
    assert first["vos_mv"] != second["vos_mv"]

    again = evaluate.run_cached(cache, "op", deck, text, "tt", folder, conditions, seed=1)
    assert again == first and cache.hits == 1 and len(cache.entries()) == 2

    edited = deck.replace(".control", "* edited\n.control")
    evaluate.run_cached(cache, "op", edited, text, "tt", folder, conditions, seed=1)
    assert cache.hits == 1 and len(cache.entries()) == 3


def test_cache_misses_other_conditions(tmp_path, conditions):
    cache = evaluate.Cache(tmp_path / "cache", *evaluate.identity())
    text = netlist.write_subckt(fc_ota, planned(), "a test")
    deck = benches.deck_path("op").read_text()
    first = evaluate.run_cached(cache, "op", deck, text, "tt", tmp_path / "run", conditions)
    doubled = {**conditions, "iref": 2 * conditions["iref"]}
    second = evaluate.run_cached(cache, "op", deck, text, "tt", tmp_path / "run", doubled)

    assert cache.hits == 0 and len(cache.entries()) == 2
    assert second["idd_ua"] > first["idd_ua"]


def test_cache_key_covers_models_version_corner_conditions_and_level(conditions):
    one = evaluate.Cache("unused", "models-a", "45")
    level = {"vout": 0.45}
    key = one.key("netlist", "deck", "tt", conditions, None, level)
    assert key != evaluate.Cache("unused", "models-b", "45").key("netlist", "deck", "tt",
                                                                 conditions, None, level)
    assert key != evaluate.Cache("unused", "models-a", "44").key("netlist", "deck", "tt",
                                                                 conditions, None, level)
    assert key != one.key("netlist", "deck", "ss", conditions, None, level)
    assert key != one.key("netlist", "deck", "tt", conditions, None, {"vout": 0.75})
    assert key != one.key("netlist", "deck", "tt", conditions, 0, level)
    for name in conditions:
        other = {**conditions, name: 1.5 * conditions[name]}
        assert key != one.key("netlist", "deck", "tt", other, None, level)
    assert key == one.key("netlist", "deck", "tt", dict(conditions), None, level)


def test_cache_key_refuses_a_level_named_as_a_condition(conditions):
    with pytest.raises(BenchError, match="vcm"):
        evaluate.Cache("unused", "models-a", "45").key("netlist", "deck", "tt", conditions,
                                                        None, {"vcm": 0.5})


def test_booster_bench_runs_only_for_a_boosted_topology():
    assert [run.bench for run in evaluate.runs(fc_ota)].count("booster") == 1
    assert "booster" not in [run.bench for run in evaluate.runs(fc_plain)]
    boosted = {target for run in evaluate.runs(fc_ota) if run.bench == "booster"
               for target in run.figures.values()}
    assert boosted == {"booster_gain_1", "booster_gain_2"}
    assert list(evaluate.runs(fc_plain)) == [run for run in evaluate.RUNS
                                             if run.bench != "booster"]


def test_evaluator_needs_conditions(tmp_path):
    with pytest.raises(TypeError, match="conditions"):
        evaluate.Evaluator(fc_ota, planned(), settings(corners=("tt",)), tmp_path / "run")


def evaluator(tmp_path, conditions, **options):
    return evaluate.Evaluator(fc_ota, planned(), settings(corners=("tt",)), tmp_path / "run",
                              conditions, workers=2, **options)


def test_garbled_deck_fails_candidate(tmp_path, conditions):
    decks = {**evaluate.bench_texts(), "ac": (CASES / "ac_garbled.sp").read_text()}
    judgement = evaluator(tmp_path, conditions, decks=decks)(np.zeros((1, LENGTH), bool))[0]
    assert judgement.failed and judgement.cost == cost.FAILED
    assert judgement.reason.startswith("tt ac:") and "exited with status" in judgement.reason


def test_no_unity_gain_crossing_fails_candidate(tmp_path, conditions):
    cell = (CASES / "below_unity.spice").read_text()
    judgement = evaluator(tmp_path, conditions).evaluate_netlists([cell], [1.3])[0]
    assert judgement.failed
    assert "ugf" in judgement.reason


def test_absent_ngspice_fails_candidate_and_stops_run(tmp_path, monkeypatch, conditions):
    monkeypatch.setenv("PATH", str(tmp_path))
    check = evaluator(tmp_path, conditions)
    assert check.cache.ngspice.startswith("unavailable")
    judgement = check(np.zeros((1, LENGTH), bool))[0]
    assert judgement.failed and "not found" in judgement.reason
    with pytest.raises(GaError, match="planned chromosome failed"):
        loop.optimise(check, settings(population=4), tmp_path / "run.json", IDENTITY, LENGTH)
    assert not (tmp_path / "run.json").exists()


# LOOP WITH A STAND-IN EVALUATOR
IDENTITY = {"cell": "fc_ota", "name": "test", "hashes": {"plan": "p", "design": "d"},
            "settings": settings(population=6, generations=6, stall_generations=20).record()}
AIM = np.random.default_rng(7).random(LENGTH) < 0.5


class Killed(Exception):
    pass


class StandIn:
    """Cost is the distance to a fixed chromosome, so every run is quick and repeatable."""

    def __init__(self, kill_at=None, fail=lambda genes: False):
        self.calls = 0
        self.kill_at = kill_at
        self.fail = fail

    def __call__(self, chromosomes):
        self.calls += 1
        if self.calls == self.kill_at:
            raise Killed()
        judgements = []
        for genes in chromosomes:
            if self.fail(genes):
                judgements.append(cost.failed("failed by the stand-in"))
                continue
            distance = float(np.sum(genes != AIM)) / LENGTH
            judgements.append(cost.Judgement(distance, "feasible", "", distance, {}))
        return judgements


LOOP = settings(population=6, generations=6, stall_generations=20)


def test_killed_run_resumes_to_unbroken_record(tmp_path):
    unbroken = loop.optimise(StandIn(), LOOP, tmp_path / "unbroken.json", IDENTITY, LENGTH)
    assert len(unbroken["generations"]) == 6

    # calls: the planned chromosome, the rest of generation 0, then one a generation
    with pytest.raises(Killed):
        loop.optimise(StandIn(kill_at=5), LOOP, tmp_path / "killed.json", IDENTITY, LENGTH)
    assert len(loop.read(tmp_path / "killed.json")["generations"]) == 3

    resumed = loop.optimise(StandIn(), LOOP, tmp_path / "killed.json", IDENTITY, LENGTH,
                            resume=True)
    assert resumed == unbroken
    assert (tmp_path / "killed.json").read_text() == (tmp_path / "unbroken.json").read_text()


def test_record_holds_generations(tmp_path):
    record = loop.optimise(StandIn(), LOOP, tmp_path / "run.json", IDENTITY, LENGTH)
    first, last = record["generations"][0], record["generations"][-1]
    assert first["population"][0]["cost"] <= first["population"][-1]["cost"]
    assert last["best_cost"] <= first["best_cost"]
    assert record["best"]["chromosome"] == last["best"]
    assert len(last["population"]) == LOOP.population
    assert set(last["random_state"]) >= {"bit_generator", "state"}
    assert record["planned"]["status"] == "feasible"


class KnownFeasible(StandIn):
    """Feasible exactly where the first gene is 0, so each generation's count is known."""

    def __call__(self, chromosomes):
        judgements = []
        for genes, judgement in zip(chromosomes, super().__call__(chromosomes)):
            status = "infeasible" if genes[0] else "feasible"
            judgements.append(dataclasses.replace(judgement, status=status,
                                                  cost=judgement.cost + 10 * bool(genes[0])))
        return judgements


def test_feasible_count_of_each_generation(tmp_path):
    record = loop.optimise(KnownFeasible(), LOOP, tmp_path / "run.json", IDENTITY, LENGTH)
    counts = []
    for entry in record["generations"]:
        known = sum(member["chromosome"].replace(" ", "")[0] == "0"
                    for member in entry["population"])
        assert entry["feasible"] == known
        counts.append(known)
    # the count is neither always full nor always empty in this run
    assert 0 < min(counts) and min(counts) < LOOP.population


def test_resume_refuses_other_hashes(tmp_path):
    path = tmp_path / "run.json"
    with pytest.raises(Killed):
        loop.optimise(StandIn(kill_at=4), LOOP, path, IDENTITY, LENGTH)
    other = {**IDENTITY, "hashes": {**IDENTITY["hashes"], "plan": "q"}}
    with pytest.raises(GaError, match="hashes.plan"):
        loop.optimise(StandIn(), LOOP, path, other, LENGTH, resume=True)


@pytest.mark.parametrize("garble", [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace('"random_state"', '"random"', 1),
    lambda text: text.replace('"chromosome": "', '"chromosome": "2', 1)])
def test_garbled_record_is_refused(tmp_path, garble):
    path = tmp_path / "run.json"
    with pytest.raises(Killed):
        loop.optimise(StandIn(kill_at=4), LOOP, path, IDENTITY, LENGTH)
    path.write_text(garble(path.read_text()))
    with pytest.raises(GaError, match="run.json"):
        loop.optimise(StandIn(), LOOP, path, IDENTITY, LENGTH, resume=True)


def test_existing_record_is_not_overwritten(tmp_path):
    path = tmp_path / "run.json"
    path.write_text("{}")
    with pytest.raises(GaError, match="exists"):
        loop.optimise(StandIn(), LOOP, path, IDENTITY, LENGTH)


def test_planned_chromosome_failing_stops_run(tmp_path):
    with pytest.raises(GaError, match="planned chromosome failed"):
        loop.optimise(StandIn(fail=lambda genes: not genes.any()), LOOP, tmp_path / "run.json",
                      IDENTITY, LENGTH)


def test_failed_generation_stops_run(tmp_path):
    with pytest.raises(GaError, match="every candidate of generation 1 failed"):
        loop.optimise(StandIn(fail=lambda genes: genes.any()), LOOP, tmp_path / "run.json",
                      IDENTITY, LENGTH)


def test_stall_stops_run(tmp_path):
    stalled = settings(population=4, generations=30, stall_generations=2)
    identity = {**IDENTITY, "settings": stalled.record()}
    record = loop.optimise(StandIn(), stalled, tmp_path / "run.json", identity, LENGTH)
    assert record["generations"][-1]["stall"] == 2
    assert "without improvement" in record["stop"]


def test_mean_distance():
    assert loop.mean_distance([[0, 0, 0], [1, 1, 0], [1, 0, 0]]) == pytest.approx(4 / 3)


# COMMANDS
def parse(*arguments):
    top = argparse.ArgumentParser()
    commands.add_commands(top.add_subparsers(dest="command", required=True))
    return top.parse_args(arguments)


def with_plan(project):
    path = plan_file.path(project, "fc_ota")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(PLAN.read_text())
    return path


def test_optimise_and_decode_commands(project, monkeypatch):
    monkeypatch.chdir(project)
    with_plan(project)
    args = parse("optimise", "fc_ota", "--name", "short", "--population", "2", "--generations",
                 "1", "--corners", "tt", "--jobs", "2")
    args.run(args)
    record = loop.read(project / "runs/ga/short.json")
    assert record["settings"]["corners"] == ["tt"] and record["finished"]
    assert record["planned"]["worst"]["settle_corner"] == "tt"
    assert record["hashes"]["plan"] == plan_file.sizes_digest(PLAN, fc_ota)
    assert record["hashes"]["conditions"]
    assert list(project.glob("build/ga/short/cache/*/*.json"))
    committed = (project / "designs/fc_ota/sizes.toml").read_text()

    args = parse("decode", "fc_ota", "--run", "short")
    if record["best"]["status"] == "feasible":
        args.run(args)
        decoded = sizes.load(project / "build/fc_ota/sizes.toml", fc_ota)
        best = encoding.from_text(record["best"]["chromosome"])
        assert decoded == encoding.decode(best, planned(), fc_ota, BITS)
    else:
        with pytest.raises(GaError, match="not feasible"):
            args.run(args)
    assert (project / "designs/fc_ota/sizes.toml").read_text() == committed


def test_optimise_refuses_garbled_design_file(project, monkeypatch):
    monkeypatch.chdir(project)
    (project / "designs/fc_ota/design.toml").write_text((CASES / "design_garbled.toml").read_text())
    with_plan(project)
    args = parse("optimise", "fc_ota")
    with pytest.raises(GaError, match="designs/fc_ota/design.toml: not a readable TOML"):
        args.run(args)
    assert not (project / "runs").exists()


def test_optimise_refuses_a_missing_specification(project, monkeypatch):
    monkeypatch.chdir(project)
    (project / "signoff/fc_ota.specification.toml").unlink()
    with_plan(project)
    args = parse("optimise", "fc_ota")
    with pytest.raises(SiktaError, match="fc_ota.specification.toml"):
        args.run(args)
    assert not (project / "runs").exists()


def test_decode_plan_copies_device_tables(project, monkeypatch):
    monkeypatch.chdir(project)
    with_plan(project)
    args = parse("decode", "fc_ota", "--plan")
    args.run(args)
    assert sizes.load(project / "build/fc_ota/sizes.toml", fc_ota) == planned()


def test_decode_chromosome_around_the_plan(project, monkeypatch):
    monkeypatch.chdir(project)
    with_plan(project)
    text = "101100 000100 010100 011001 111110 010110 000011 111110"
    args = parse("decode", "fc_ota", "--chromosome", text)
    args.run(args)
    decoded = sizes.load(project / "build/fc_ota/sizes.toml", fc_ota)
    assert decoded == encoding.decode(encoding.from_text(text), planned(), fc_ota, BITS)
    assert text in (project / "build/fc_ota/sizes.toml").read_text().splitlines()[0]


@pytest.mark.parametrize("text", ["", "0120", "101100 000100"])
def test_decode_refuses_a_garbled_chromosome(project, monkeypatch, text):
    monkeypatch.chdir(project)
    with_plan(project)
    args = parse("decode", "fc_ota", "--chromosome", text)
    with pytest.raises(GaError, match="--chromosome"):
        args.run(args)
    assert not (project / "build/fc_ota/sizes.toml").exists()


def test_decode_refuses_missing_plan(project, monkeypatch):
    monkeypatch.chdir(project)
    args = parse("decode", "fc_ota", "--plan")
    with pytest.raises(GaError, match="plan.toml: no plan"):
        args.run(args)
    assert not (project / "build/fc_ota/sizes.toml").exists()


def record_with_best(project, status):
    path = project / "runs/ga/made.json"
    with_plan(project)
    identity = {**IDENTITY, "hashes": {"plan": plan_file.sizes_digest(PLAN, fc_ota)},
                "plan_file": "build/fc_ota/plan.toml"}
    record = loop.optimise(StandIn(), LOOP, path, identity, LENGTH)
    record["best"]["status"] = status
    path.write_text(json.dumps(record))
    return record


def test_decode_refuses_infeasible_best(project, monkeypatch):
    monkeypatch.chdir(project)
    record_with_best(project, "infeasible")
    args = parse("decode", "fc_ota", "--run", "made")
    with pytest.raises(GaError, match="not feasible"):
        args.run(args)
    assert not (project / "build/fc_ota/sizes.toml").exists()


def test_decode_refuses_changed_plan(project, monkeypatch):
    monkeypatch.chdir(project)
    record = record_with_best(project, "feasible")
    plan = plan_file.path(project, "fc_ota")
    # an estimate or a comment may differ, the planned sizes may not
    plan.write_text(plan.read_text() + "\n# changed\n")
    args = parse("decode", "fc_ota", "--run", "made")
    args.run(args)
    resized = PLAN.read_text().replace("w = 1.33\nl = 1\nfinger_width = 1.33",
                                       "w = 1.34\nl = 1\nfinger_width = 1.34")
    assert resized != PLAN.read_text()
    plan.write_text(resized)
    args = parse("decode", "fc_ota", "--run", "made")
    with pytest.raises(GaError, match="differs from the one"):
        args.run(args)
    plan.write_text(PLAN.read_text())
    args.run(args)
    decoded = sizes.load(project / "build/fc_ota/sizes.toml", fc_ota)
    assert decoded == encoding.decode(encoding.from_text(record["best"]["chromosome"]),
                                      planned(), fc_ota, BITS)


def test_plot_of_a_record(tmp_path):
    from siktafold.ga import plots

    path = tmp_path / "run.json"
    loop.optimise(StandIn(), LOOP, path, IDENTITY, LENGTH)
    assert plots.write(path, tmp_path / "run.png").stat().st_size > 1000
    path.write_text("{")
    with pytest.raises(GaError, match="not a readable run record"):
        plots.write(path, tmp_path / "again.png")


@pytest.mark.parametrize("ratio", [None, math.nan, "1.3"])
def test_missing_source_ratio_fails(ratio):
    assert judge({"tt": corner(), "ss": corner()}, source_ratio=ratio).failed


def test_source_ratio_from_finger_counts():
    table = planned()
    ratio = evaluate.source_ratio(fc_ota, table)
    expected = ((table["MSRC1"].w / table["MB3"].w) / (table["MTAIL"].w / table["MB1"].w))
    assert ratio == pytest.approx(expected)
    wider_tail = encoding.decode(chromosome(tail="010000"), table, fc_ota, BITS)
    assert evaluate.source_ratio(fc_ota, wider_tail) < ratio
