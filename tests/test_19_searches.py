import argparse
import dataclasses
import io
import json
from pathlib import Path

import numpy as np
import pytest

from siktafold import margins, searches, specification
from siktafold.ga import cost, encoding, loop, plan_file
from siktafold.topologies import fc_ota

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "searches"
PLAN = ROOT / "tests" / "cases" / "ga" / "plan.toml"
DESIGN = ROOT / "designs" / "fc_ota" / "design.toml"
SPEC = specification.for_cell(ROOT, "fc_ota")
MARGINS = margins.load(ROOT / "designs" / "margins.toml")
BITS = 6
LENGTH = 48
WIDTH_GROUPS = ("input", "pcascode", "ncascode", "mirror", "booster_pair", "booster_load")


def planned():
    return plan_file.load(PLAN, fc_ota)


def settings(**changes):
    return dataclasses.replace(cost.load_settings(DESIGN, "fc_ota", SPEC, MARGINS, True),
                               **changes)


def read_case(name):
    return json.loads((CASES / name).read_text())


# COUNT OF A RECORD
def test_count_of_a_record_whose_fourth_candidate_first_meets():
    """Unique candidates 1 to 3 each miss one limit, the first is judged again, the fourth
    meets every limit without margins, the fifth holds every constraint, and the sixth lies
    past the budget of five."""
    found = searches.outcome(searches.read(CASES / "first_met_fourth.json"), SPEC)
    assert (found.met, found.feasible, found.candidates) == (4, 5, 5)
    assert found.best_cost == 0.4
    assert found.best_so_far == [1000.02, 1000.02, 1000.01, 1000.003, 0.4]


def test_repeated_candidate_is_counted_once_where_it_first_came():
    record = read_case("first_met_fourth.json")
    names = [entry["chromosome"] for entry in searches.counted(record)]
    assert len(names) == len(set(names)) == 5
    assert names[0] == "000000 000000"


def test_a_record_where_none_meets_counts_none_with_its_best_cost():
    record = read_case("first_met_fourth.json")
    for generation in record["generations"]:
        for entry in generation["judged"]:
            entry["worst"]["gbw_mhz"] = 99.9
    found = searches.outcome(record, SPEC)
    assert found.met is None and found.feasible == 5
    assert found.best_cost == 0.4


def test_a_point_key_counts_as_a_candidate_name():
    record = read_case("first_met_fourth.json")
    record["search"]["method"] = "de"
    for generation in record["generations"]:
        for entry in generation["judged"]:
            entry["chromosome"] = ",".join(str(int(bit) + 1) for bit in entry["chromosome"]
                                           if bit != " ")
    assert searches.outcome(record, SPEC).met == 4


# MISSING AND GARBLED RECORDS
def test_missing_record_fails(tmp_path):
    with pytest.raises(searches.SearchError, match="no such search record"):
        searches.read(tmp_path / "de_seed1.json")


def test_garbled_record_fails():
    with pytest.raises(searches.SearchError, match="not a readable search record"):
        searches.read(CASES / "garbled.json")


@pytest.mark.parametrize("change, words", [
    (lambda record: record.pop("search"), "field 'search'"),
    (lambda record: record["search"].update(method="random"), "search.method"),
    (lambda record: record["search"].update(budget="96"), "search.budget"),
    (lambda record: record["generations"][1].pop("judged"), "no list of judged"),
    (lambda record: record["generations"][0]["judged"][1].pop("cost"), "without a name"),
    (lambda record: record["generations"][0]["judged"][1].update(worst=None),
     "without a name"),
    (lambda record: record.update(generations=[]), "no generation"),
    (lambda record: record.update(finished=False), "--resume"),
])
def test_record_without_a_field_fails(tmp_path, change, words):
    record = read_case("first_met_fourth.json")
    change(record)
    path = tmp_path / "two_layer_seed7.json"
    path.write_text(json.dumps(record))
    with pytest.raises(searches.SearchError, match=words):
        searches.read(path)


def test_summary_fails_when_one_of_the_nine_is_missing(tmp_path):
    record = read_case("first_met_fourth.json")
    for method in searches.METHODS:
        for seed in searches.SEEDS:
            if (method, seed) != ("de", 3):
                record["search"].update(method=method, seed=seed)
                searches.write(searches.record_path(tmp_path, method, seed), record)
    with pytest.raises(searches.SearchError, match="de_seed3.json: no such search record"):
        searches.outcomes(tmp_path, SPEC)


def test_summary_fails_on_records_of_unequal_budgets(tmp_path):
    record = read_case("first_met_fourth.json")
    for method in searches.METHODS:
        for seed in searches.SEEDS:
            record["search"].update(method=method, seed=seed,
                                    budget=6 if (method, seed) == ("classical", 2) else 5)
            searches.write(searches.record_path(tmp_path, method, seed), record)
    with pytest.raises(searches.SearchError, match="budgets 5, 6"):
        searches.outcomes(tmp_path, SPEC)


# CLASSICAL DECODER
def test_ranges_are_the_decoders_clamp_and_largest_count():
    """tests/cases/ga/plan.toml plans 20 tail and 22 source fingers: 20 x 1.484375 = 29.69
    and 22 x 1.484375 = 32.66 round to 30 and 33."""
    found = searches.ranges(planned(), fc_ota, BITS)
    assert searches.largest_factor(BITS) == 1.484375
    assert found["tail"] == (1, 30) and found["source"] == (1, 33)
    for group in WIDTH_GROUPS:
        assert found[group] == (0.3, 10.0)


def sizes_of(vector):
    genes = encoding.from_text(vector * len(encoding.gene_groups(fc_ota)))
    return searches.classical_sizes(genes, planned(), fc_ota, BITS)


@pytest.mark.parametrize("vector, width, tail, source", [
    ("000000", 0.3, 1, 1),
    ("111111", 10.0, 30, 33),
    # 32/63 of the way: 0.3 + 4.927 um, 1 + 14.73 fingers, 1 + 16.25 fingers
    ("100000", 5.23, 16, 17),
    ("011111", 5.07, 15, 17),
    ("000001", 0.45, 1, 2),
])
def test_classical_decoder_at_its_bounds_and_between(vector, width, tail, source):
    plan = planned()
    table = sizes_of(vector)
    for entry in fc_ota.DEVICES:
        before, after = plan[entry.name], table[entry.name]
        assert after.l == before.l
        if entry.group in WIDTH_GROUPS:
            assert after.finger_width == width and after.fingers == before.fingers
        elif entry.group == "tail":
            assert after.fingers == tail and after.finger_width == before.finger_width
        elif entry.group == "source":
            assert after.fingers == source and after.finger_width == before.finger_width
        else:
            assert after == before
        assert after.w == encoding.snap(after.finger_width * after.fingers)


def test_classical_decoder_reads_the_first_bit_as_most_significant():
    assert searches.linear("100000") == 32 / 63
    assert searches.linear("000001") == 1 / 63
    with pytest.raises(ValueError):
        searches.linear("0120")


# ROUNDING OF A POINT
def test_point_rounds_to_the_grid_and_to_whole_fingers():
    point = [4.874, 14.5, 14.49, 0.305, 9.996, 2.2449, 1.0, 0.3]
    assert searches.rounded(point, planned(), fc_ota, BITS) == \
        (4.87, 15, 14, 0.31, 10.0, 2.24, 1.0, 0.3)
    assert searches.point_key(searches.rounded(point, planned(), fc_ota, BITS)) == \
        "4.87,15,14,0.31,10,2.24,1,0.3"


def test_point_is_kept_within_its_range():
    point = [0.29, 0.2, 40.0, 10.2, 5, 5, 5, 5]
    assert searches.rounded(point, planned(), fc_ota, BITS)[:4] == (0.3, 1, 33, 10.0)


def test_point_sizes_move_only_the_gene_groups():
    plan = planned()
    table = searches.point_sizes([4.874, 14.6, 30.2, 2, 2, 2, 2, 2], plan, fc_ota, BITS)
    assert table["MIN1"].finger_width == table["MIN2"].finger_width == 4.87
    assert table["MIN1"].fingers == plan["MIN1"].fingers
    assert table["MTAIL"].fingers == 15 and table["MSRC2"].fingers == 30
    assert table["MB1"] == plan["MB1"]


def test_point_of_a_wrong_length_or_not_finite_fails():
    with pytest.raises(searches.SearchError, match="holds 8 values"):
        searches.rounded([1.0] * 7, planned(), fc_ota, BITS)
    with pytest.raises(searches.SearchError, match="not a finite"):
        searches.rounded([float("nan")] + [1.0] * 7, planned(), fc_ota, BITS)


# SUMMARY
@pytest.mark.parametrize("counts, middle, least, most", [
    ([12, 40, 25], 25, 12, 40),
    ([40, 25, 12], 25, 12, 40),
    ([None, 8, 30], 30, 8, None),
    ([30, 8, None], 30, 8, None),
    ([None, 8, None], None, 8, None),
    ([10, 20], 15, 10, 20),
    ([20, 10], 15, 10, 20),
    ([None, 10], None, 10, None),
])
def test_median_and_spread(counts, middle, least, most):
    assert searches.median(counts) == middle
    assert searches.spread(counts) == (least, most)


def outcome(method, seed, met, best):
    return searches.Outcome(method, seed, 96, met, None, 96, best, "0", "infeasible",
                            [best] * 96)


def test_summary_ratios_and_a_never_met_run():
    found = {"two_layer": [outcome("two_layer", 1, 4, 0.2), outcome("two_layer", 2, 1, 0.3),
                           outcome("two_layer", 3, 10, 0.25)],
             "classical": [outcome("classical", 1, 40, 0.5), outcome("classical", 2, None, 1000.3),
                           outcome("classical", 3, 20, 0.6)],
             "de": [outcome("de", 1, None, 1000.2), outcome("de", 2, None, 1000.1),
                    outcome("de", 3, 50, 0.7)]}
    table = searches.summarise(found)
    assert table["two_layer"]["median"] == 4 and table["two_layer"]["ratio"] == 1
    assert table["classical"]["median"] == 40 and table["classical"]["ratio"] == 10
    assert table["classical"]["spread"] == (20, None)
    assert table["classical"]["never_met"] == [2]
    assert table["classical"]["best_costs"] == [0.5, 1000.3, 0.6]
    assert table["de"]["median"] is None and table["de"]["ratio"] is None
    text = searches.summary_text(table)
    assert "none in 96" in text and "1000.3  infeasible" in text
    # never met in 96 against a median of 4: more than 24 times as many
    assert ">24.00" in text


def test_plot_writes_a_png(tmp_path):
    records = [outcome("two_layer", 1, 4, 0.2), outcome("de", 2, None, 1000.1)]
    path = searches.plot(records, tmp_path / "plot.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(searches.SearchError):
        searches.plot([], tmp_path / "none.png")


def test_plot_takes_a_search_record(tmp_path):
    record = searches.read(CASES / "first_met_fourth.json")
    path = searches.plot([record], tmp_path / "plot.png", SPEC)
    assert path.read_bytes()[:4] == b"\x89PNG"


# SEARCHES WITH A STAND-IN EVALUATOR
class StandIn:
    """Cost is the distance of the input finger width from 5 um and of the tail from 15
    fingers; a candidate meets every limit within 1 of it. No ngspice."""

    def __init__(self, sizes):
        self.sizes = sizes
        self.plan = planned()
        self.topology = fc_ota
        self.settings = settings(population=16)
        self.calls = []

    def __call__(self, candidates):
        self.calls.append(len(candidates))
        judgements = []
        for candidate in candidates:
            table = self.sizes(candidate)
            distance = (abs(table["MIN1"].finger_width - 5)
                        + abs(table["MTAIL"].fingers - 15) / 10)
            worst = {"gain_db": 60.0 - distance * 6, "swing_gain_db": 58.0, "gbw_mhz": 110.0,
                     "pm_deg": 64.0, "slew_vus": 50.0, "idd_ua": 550.0}
            judgements.append(cost.Judgement(distance, "feasible", "", distance, worst))
        return judgements


def test_genetic_algorithm_stops_at_the_budget_of_unique_candidates(tmp_path):
    stand_in = StandIn(lambda genes: searches.classical_sizes(genes, planned(), fc_ota, BITS))
    budget = 40
    record_settings = settings(population=16, generations=12, stall_generations=12, seed=1)
    identity = {"cell": "fc_ota", "name": "classical_seed1", "hashes": {},
                "settings": record_settings.record(),
                "search": {"method": "classical", "seed": 1, "budget": budget}}

    def enough(record):
        return "budget" if len(searches.counted(record)) >= budget else None

    path = tmp_path / "classical_seed1.json"
    loop.optimise(stand_in, record_settings, path, identity, LENGTH, stream=io.StringIO(),
                  planned=False, enough=enough)
    record = searches.read(path)
    assert record["stop"] == "budget" and record["planned"] is None
    # three generations of 16 reach 40
    assert len(record["generations"]) == 3
    first = [entry["chromosome"] for entry in record["generations"][0]["judged"]]
    assert len(first) == 16 and encoding.to_text(np.zeros(LENGTH), BITS) not in first
    found = searches.outcome(record, SPEC)
    assert found.candidates == budget and len(found.best_so_far) == budget


def test_two_layer_first_generation_holds_the_planned_chromosome(tmp_path):
    stand_in = StandIn(lambda genes: encoding.decode(genes, planned(), fc_ota, BITS))
    record_settings = settings(population=16, generations=1, stall_generations=1, seed=1)
    identity = {"cell": "fc_ota", "name": "two_layer_seed1", "hashes": {},
                "settings": record_settings.record(),
                "search": {"method": "two_layer", "seed": 1, "budget": 16}}
    path = tmp_path / "two_layer_seed1.json"
    loop.optimise(stand_in, record_settings, path, identity, LENGTH, stream=io.StringIO())
    record = searches.read(path)
    assert record["generations"][0]["judged"][0]["chromosome"] == \
        encoding.to_text(np.zeros(LENGTH), BITS)
    assert record["planned"]["status"] == "feasible"


def test_differential_evolution_judges_generations_of_sixteen_rounded_points(tmp_path):
    stand_in = StandIn(lambda point: searches.point_sizes(point, planned(), fc_ota, BITS))
    bounds = list(searches.ranges(planned(), fc_ota, BITS).values())
    record = {"version": searches.RECORD_VERSION,
              "search": {"method": "de", "seed": 2, "budget": 48},
              "generations": [], "finished": False}
    path = tmp_path / "de_seed2.json"
    searches.differential_evolution(searches.Points(stand_in), bounds,
                                    stand_in.settings.__class__(**{
                                        **dataclasses.asdict(stand_in.settings), "seed": 2}),
                                    48, path, record, io.StringIO())
    record = searches.read(path)
    assert record["de"]["popsize"] == 2 and record["de"]["rng"] == 2
    assert all(len(generation["judged"]) == 16 for generation in record["generations"])
    assert max(stand_in.calls) <= 16
    names = [entry["chromosome"] for entry in searches.counted(record)]
    assert len(names) == 48
    for name in names:
        values = [float(value) for value in name.split(",")]
        assert values[1] == int(values[1]) and values[2] == int(values[2])
        assert values[0] == encoding.snap(values[0])
    again = tmp_path / "again.json"
    record_again = {**record, "generations": [], "finished": False}
    searches.differential_evolution(searches.Points(StandIn(stand_in.sizes)), bounds,
                                    dataclasses.replace(stand_in.settings, seed=2), 48, again,
                                    record_again, io.StringIO())
    assert searches.read(again)["generations"] == record["generations"]


def test_a_population_that_is_no_multiple_of_the_variables_fails(tmp_path):
    stand_in = StandIn(lambda point: searches.point_sizes(point, planned(), fc_ota, BITS))
    bounds = list(searches.ranges(planned(), fc_ota, BITS).values())
    with pytest.raises(searches.SearchError, match="no whole multiple"):
        searches.differential_evolution(searches.Points(stand_in), bounds,
                                        dataclasses.replace(stand_in.settings, population=12),
                                        48, tmp_path / "de.json", {"generations": []},
                                        io.StringIO())


# COMMAND
def test_existing_record_is_refused_without_resume(tmp_path):
    path = searches.record_path(tmp_path, "two_layer", 1)
    path.write_text("{}")
    with pytest.raises(searches.SearchError, match="pass --resume"):
        searches.run(ROOT, "two_layer", 1, folder=tmp_path)
    path = searches.record_path(tmp_path, "de", 1)
    path.write_text("{}")
    with pytest.raises(searches.SearchError, match="can't be resumed"):
        searches.run(ROOT, "de", 1, resume=True, folder=tmp_path)


@pytest.mark.parametrize("method, seed, budget, words", [
    ("random", 1, 96, "--method"), ("de", -1, 96, "--seed"), ("de", 1, 0, "--budget")])
def test_wrong_arguments_fail(tmp_path, method, seed, budget, words):
    with pytest.raises(searches.SearchError, match=words):
        searches.run(ROOT, method, seed, budget, folder=tmp_path)


def test_summary_command_writes_its_table_and_plot(tmp_path, monkeypatch, capsys):
    record = read_case("first_met_fourth.json")
    for method in searches.METHODS:
        for seed in searches.SEEDS:
            record["search"].update(method=method, seed=seed)
            searches.write(searches.record_path(tmp_path, method, seed), record)
    monkeypatch.chdir(ROOT)
    args = argparse.Namespace(cell="fc_ota", summary=True, plot=None, out=str(tmp_path),
                              method=None, seed=None)
    assert searches.command(args) == 0
    text = (tmp_path / searches.SUMMARY).read_text()
    assert "two_layer             4  4 to 4" in text
    assert (tmp_path / searches.PLOT).read_bytes()[:4] == b"\x89PNG"
    assert capsys.readouterr().out.startswith("Unique candidates")


def test_command_of_another_cell_fails(tmp_path):
    args = argparse.Namespace(cell="fc_plain", summary=True, plot=None, out=str(tmp_path),
                              method=None, seed=None)
    with pytest.raises(searches.SearchError, match="of fc_ota"):
        searches.command(args)
