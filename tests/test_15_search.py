import json
import math
import random
import shutil

import pytest

from siktafold import cli, plan, search, specification
from siktafold.specification import SpecificationError
from siktafold.topologies import fc_ota, fc_plain

CASES = "tests/cases/sizing"


def estimates(values, headroom=0.01, booster=None):
    """Estimates at the five corners that read the given figures everywhere."""
    figures = {"gain_db": 60.0, "gain_low_db": 60.0, "gain_high_db": 60.0, "gbw_mhz": 120.0, "phase_margin_deg": 70.0, "slew_vus": 60.0,
               "supply_ua": 400.0, "offset_mv": 1.0, "source_ratio": 1.3,
               "booster_gain": 50.0, "booster_range_mv": 20.0, "booster_unity_ratio": 2.0,
               "booster_pole_ratio": 0.5, **values}
    return {corner: plan.Estimate(corner, figures=dict(figures),
                                  headroom={"MNM1_low": headroom, "MSRC1_high": 0.02})
            for corner in plan.PROCESS_CORNERS}


# LEVELS WITH THE MARGINS
@pytest.mark.parametrize("quantity, figure", [
    ("gain", "gain_db"), ("gbw", "gbw_mhz"), ("phase_margin", "phase_margin_deg"),
    ("slew_rise", "slew_vus"), ("supply", "supply_ua"), ("offset", "offset_mv")])
def test_a_figure_just_past_its_level_misses(spec, measured, quantity, figure):
    problem = search.Problem(fc_plain, spec, measured)
    # the plan estimates one slew rate for both edges
    rows = [row for row in spec.rows if row.quantity == quantity
            or quantity == "slew_rise" and row.quantity == "slew_fall"]
    pick = max if rows[0].sense == "min" else min
    wanted = pick(search.level(problem, row) for row in rows)
    step = 1e-6 * abs(wanted)
    inside = wanted + step if rows[0].sense == "min" else wanted - step
    past = wanted - step if rows[0].sense == "min" else wanted + step
    assert not [miss for miss in search.misses_of(problem, estimates({figure: inside}))]
    found = search.misses_of(problem, estimates({figure: past}))
    assert found and {miss[0] for miss in found} <= {row.name for row in rows}


@pytest.mark.parametrize("figure, end", [("gain_low_db", "low"), ("gain_high_db", "high")])
def test_gain_at_an_end_of_the_output_range_just_past_misses(spec, measured, figure, end):
    problem = search.Problem(fc_ota, spec, measured)
    [row] = [row for row in spec.rows if row.name == "dc_gain"]
    wanted = search.level(problem, row, "swing")
    assert wanted == pytest.approx(54 + measured.values["extraction"]["swing"]
                                   + measured.values["estimator"]["swing"])
    assert not search.misses_of(problem, estimates({figure: wanted + 1e-6}))
    found = search.misses_of(problem, estimates({figure: wanted - 1e-6}))
    assert {miss[0] for miss in found} == {f"dc_gain at the {end} end"}


def test_levels_add_the_margins_of_each_kind(spec, measured):
    problem = search.Problem(fc_ota, spec, measured)
    [gain] = [row for row in spec.rows if row.name == "dc_gain"]
    [gain_mismatch] = [row for row in spec.rows if row.name == "dc_gain_mismatch"]
    values = measured.values
    assert search.level(problem, gain) == pytest.approx(
        54 + values["extraction"]["gain"] + values["estimator"]["gain"])
    assert search.level(problem, gain_mismatch) == pytest.approx(
        54 + values["extraction"]["gain"] + values["estimator"]["gain"]
        + values["mismatch"]["gain"])
    [supply] = [row for row in spec.rows if row.name == "supply_current"]
    assert search.level(problem, supply) == pytest.approx(
        600 / (1 + values["extraction"]["supply"]) / (1 + values["estimator"]["supply"]))


@pytest.mark.parametrize("headroom, misses", [(0.0, False), (-1e-4, True)])
def test_headroom_just_short_misses(spec, measured, headroom, misses):
    problem = search.Problem(fc_plain, spec, measured)
    found = search.misses_of(problem, estimates({}, headroom=headroom))
    assert bool(found) == misses
    if misses:
        assert found[0][0] == "headroom MNM1_low"


def test_booster_checks_only_on_the_boosted_topology(spec, measured):
    low = estimates({"booster_gain": 19.9})
    assert not search.misses_of(search.Problem(fc_plain, spec, measured), low)
    found = search.misses_of(search.Problem(fc_ota, spec, measured), low)
    assert {miss[0] for miss in found} == {"booster_gain"}


def test_a_nan_estimate_misses(spec, measured):
    problem = search.Problem(fc_plain, spec, measured)
    found = search.misses_of(problem, estimates({"phase_margin_deg": math.nan}))
    assert found and all(miss[4] == math.inf for miss in found)


# PICKS
def verdict(score, status="missed", supply=500.0, misses=()):
    return search.Verdict(score, status, supply, list(misses))


def test_best_of_takes_the_least_score_in_both_orders():
    low, high = ({"a": 1}, verdict(10.0)), ({"a": 2}, verdict(20.0))
    assert search.best_of([low, high]) is low
    assert search.best_of([high, low]) is low
    # equals keep the first, so the present point stays
    same = ({"a": 3}, verdict(10.0))
    assert search.best_of([low, same]) is low and search.best_of([same, low]) is same


def test_binding_miss_is_the_largest_in_both_orders():
    small = ("gbw", 99.0, 100.0, "ss", 0.01)
    large = ("dc_gain", 50.0, 54.0, "ff", 0.074)
    assert verdict(1e6, misses=[small, large]).binding == large
    assert verdict(1e6, misses=[large, small]).binding == large


def test_choice_of_topology_by_least_supply_in_both_orders():
    plain = verdict(420.0, "feasible", 420.0)
    boosted = verdict(480.0, "feasible", 480.0)
    assert search.choose({"fc_plain": plain, "fc_ota": boosted}) == "fc_plain"
    assert search.choose({"fc_ota": boosted, "fc_plain": plain}) == "fc_plain"
    cheaper = verdict(400.0, "feasible", 400.0)
    assert search.choose({"fc_plain": plain, "fc_ota": cheaper}) == "fc_ota"
    # a topology that meets every limit wins over one that draws less and misses
    missing = verdict(1e6 + 0.1, "missed", 300.0)
    assert search.choose({"fc_plain": missing, "fc_ota": boosted}) == "fc_ota"
    assert search.choose({"fc_ota": boosted, "fc_plain": missing}) == "fc_ota"
    # with no design, the nearest miss
    near, far = verdict(1e6 + 0.1), verdict(1e6 + 0.5)
    assert search.choose({"fc_plain": far, "fc_ota": near}) == "fc_ota"
    assert search.choose({"fc_ota": near, "fc_plain": far}) == "fc_ota"


# DESCENT AND RESTARTS
BOWL = [(name, (0, 1, 2, 3, 4)) for name in ("a", "b", "c", "d", "e", "f")]


def test_a_kick_moves_that_many_choices_to_other_values_of_their_grids():
    point = {name: 2 for name, _ in BOWL}
    for seed in range(20):
        moved = search.kicked(point, BOWL, random.Random(seed))
        changed = [name for name in point if moved[name] != point[name]]
        assert len(changed) == search.KICK
        assert all(moved[name] in values for name, values in BOWL)
    assert point == {name: 2 for name, _ in BOWL}


def test_a_kick_leaves_a_choice_of_one_value_where_it_is():
    grid = [(name, (1,)) for name in ("a", "b", "c", "d", "e")]
    point = {name: 1 for name, _ in grid}
    assert search.kicked(point, grid, random.Random(0)) == point


def test_search_descends_again_from_kicks_of_its_best_point(monkeypatch):
    """A bowl of six choices, which the first descent ends at its floor: every later
    descent starts from a kick of that floor and must climb back down."""
    def judge(problem, tables, point):
        score = sum((value - 2) ** 2 for value in point.values())
        return search.Verdict(float(score), "feasible", float(score), [])
    monkeypatch.setattr(search, "variables", lambda topology, tables: BOWL)
    monkeypatch.setattr(search, "start", lambda topology, tables: {name: 0 for name, _ in BOWL})
    monkeypatch.setattr(search, "judge_point", judge)
    problem = search.Problem(fc_plain, None, None)
    point, verdict, order, history = search.search(problem, None, 1000, workers=1,
                                                   log=lambda *args, **keywords: None)
    assert point == {name: 2 for name, _ in BOWL} and verdict.score == 0
    first = [entry for entry in history if entry.get("restart") == 0]
    again = [entry for entry in history if entry.get("restart", 0) > 0]
    assert len(first) == len(BOWL)
    # each restart ends back on the floor, so the search stops after that many in a row
    ends = history[-1]["ends"]
    assert len(ends) == 1 + search.RESTARTS_WITHOUT_GAIN
    assert all(end["point"] == point and end["score"] == 0 for end in ends)
    restarts = range(1, 1 + search.RESTARTS_WITHOUT_GAIN)
    assert {entry["restart"] for entry in again} == set(restarts)
    assert len(again) == search.KICK * search.RESTARTS_WITHOUT_GAIN
    assert len(order) > 1 + 2 * len(BOWL) * 4


# THE SPECIFICATION
def test_cases_read(request):
    for name in ("heavy_load", "light_load"):
        loaded = specification.load(request.config.rootpath / CASES / f"{name}.specification.toml")
        assert loaded.corners == ("tt", "ss", "ff", "sf", "fs")
        assert loaded.params()["cload"] == pytest.approx(loaded.load_pf * 1e-12)


@pytest.mark.parametrize("old, new, message", [
    ("load_pf = 2.0", "load_pf = 0", "load_pf must be positive"),
    ("load_pf = 2.0", "", "load_pf is missing"),
    ("supply_v = 1.2", "supply_v = 1.08", "not the specification's supply"),
    ("common_mode_v = 0.6", "common_mode_v = 0.8", "output range must hold the common mode"),
    ('limits = "fc_ota.limits.toml"', 'limits = "nokit.limits.toml"', "no such limits file"),
    ("reference_ua = 10 ", "reference = 10 ", "reference is not a field")])
def test_bad_specification_is_named(request, tmp_path, old, new, message):
    source = request.config.rootpath / "signoff"
    shutil.copy(source / "fc_ota.limits.toml", tmp_path)
    text = (source / "fc_ota.specification.toml").read_text()
    assert old in text
    path = tmp_path / "fc_ota.specification.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(SpecificationError, match=message):
        specification.load(path)


def test_a_row_the_tool_cannot_size_for_is_named(request, tmp_path):
    source = request.config.rootpath / "signoff"
    shutil.copy(source / "fc_ota.specification.toml", tmp_path)
    text = (source / "fc_ota.limits.toml").read_text()
    (tmp_path / "fc_ota.limits.toml").write_text(
        text.replace('figure = "ac.gbw_mhz"\nmin = 100', 'figure = "ac.ugf_hz"\nmin = 100', 1))
    with pytest.raises(SpecificationError, match="can't size for figure 'ac.ugf_hz'"):
        specification.load(tmp_path / "fc_ota.specification.toml")


@pytest.mark.parametrize("command", ["search", "size"])
@pytest.mark.parametrize("text", [None, "limits = \"fc_ota.limits.toml\"\nload_pf = [2"])
def test_missing_or_garbled_specification_fails_and_writes_nothing(project, monkeypatch, capsys,
                                                                  command, text):
    path = project / "signoff" / "case.specification.toml"
    if text is not None:
        path.write_text(text)
    monkeypatch.chdir(project)
    assert cli.main([command, str(path), "--budget", "2"]) == 2
    error = capsys.readouterr().err
    assert ("no such specification" if text is None else "not a readable TOML") in error
    assert not (project / "runs").exists() and not (project / "build").exists()


def test_unmet_specification_names_the_binding_limit(request, project, monkeypatch, capsys):
    """A specification past the reach of the plain topology: the search says which limit binds
    and by how much, and exits 1."""
    text = (project / "signoff" / "fc_ota.limits.toml").read_text()
    (project / "signoff" / "far.limits.toml").write_text(
        text.replace('figure = "op.idd_ua"\nmax = 600', 'figure = "op.idd_ua"\nmax = 50'))
    spec_text = (project / "signoff" / "fc_ota.specification.toml").read_text()
    (project / "signoff" / "far.specification.toml").write_text(
        spec_text.replace("fc_ota.limits.toml", "far.limits.toml"))
    (project / "build").mkdir(exist_ok=True)
    (project / "build" / "char").symlink_to(request.config.rootpath / "build" / "char")
    monkeypatch.chdir(project)
    status = cli.main(["search", "signoff/far.specification.toml", "--topology", "fc_plain",
                       "--budget", "12", "--jobs", "2", "--out", str(project / "out")])
    captured = capsys.readouterr()
    assert status == 1
    assert "no point meets every limit" in captured.out
    assert "supply_current binds" in captured.out or \
        "supply_current_mismatch binds" in captured.out
    record = json.loads((project / "out" / "search_fc_plain.json").read_text())
    assert record["points"] == 12 and record["status"] == "missed"


def test_search_variables_cover_every_planned_group(request):
    from siktafold import design, tables
    table = tables.Tables(request.config.rootpath / "build" / "char")
    for topology in (fc_plain, fc_ota):
        names = [name for name, _ in search.variables(topology, table)]
        for group in design.planned_groups(topology):
            for field in ("l", "finger_width", "gm_id"):
                assert f"group.{group}.{field}" in names
        assert "current.source_ratio" in names
        start = search.start(topology, table)
        assert set(start) == set(names)


def test_a_problem_sizes_its_own_topology_to_its_specification(request, spec, measured):
    from siktafold import tables
    table = tables.Tables(request.config.rootpath / "build" / "char")
    for topology, boosted in ((fc_plain, False), (fc_ota, True)):
        problem = search.Problem(topology, spec, measured)
        assert problem.boosted == boosted
        data = search.point_data(problem, search.start(topology, table))
        assert data["cell"] == topology.NAME
        assert data["target"]["output_pf"] == measured.output_pf
        assert data["target"]["gain_db"] == max(search.level(problem, row)
                                                for row in spec.quantity_rows("gain"))
        # only a boosted problem gives its boosters a bias, capped at the supply target
        assert ("booster" in data) == boosted
        if boosted:
            assert data["booster"]["bias_cap_ua"] == data["target"]["supply_ua"]


# THE RUN FOLDER
def committed_run(request, project, name="light_load"):
    """A copy of a committed run folder where size writes a specification of that name, with
    the tables, and its files as they were."""
    folder = project / "runs" / "sizing" / name
    shutil.copytree(request.config.rootpath / "runs" / "sizing" / name, folder)
    (project / "build").mkdir(exist_ok=True)
    (project / "build" / "char").symlink_to(request.config.rootpath / "build" / "char")
    return folder, contents(folder)


def contents(folder):
    return {path.name: path.read_bytes() for path in sorted(folder.iterdir())}


def specification_copy(request, target, file="specification", old=None, new=None):
    """The committed light_load specification and limits in another folder, one of them
    changed."""
    target.mkdir(parents=True, exist_ok=True)
    for kind in ("specification", "limits"):
        text = (request.config.rootpath / CASES / f"light_load.{kind}.toml").read_text()
        if kind == file and old is not None:
            assert old in text
            text = text.replace(old, new, 1)
        (target / f"light_load.{kind}.toml").write_text(text)
    return target / "light_load.specification.toml"


SIZE = ["--topology", "fc_plain", "--budget", "2", "--jobs", "1"]


@pytest.mark.parametrize("file, old, new", [
    ("specification", "load_pf = 1", "load_pf = 1.5"),
    ("limits", "max = 700", "max = 650")])
@pytest.mark.parametrize("options", [[], ["--reuse-search"], ["--resume"],
                                     ["--reuse-search", "--resume"]])
def test_size_refuses_the_run_folder_of_another_specification(request, project, monkeypatch,
                                                              capsys, file, old, new, options):
    folder, before = committed_run(request, project)
    path = specification_copy(request, project / "mine", file, old, new)
    monkeypatch.chdir(project)
    assert cli.main(["size", str(path), *SIZE, *options]) == 2
    error = capsys.readouterr().err
    assert "a record of another specification" in error
    assert "nothing was written" in error and "--out" in error
    assert contents(folder) == before
    assert not (project / "build" / "sizing").exists()


def test_search_refuses_the_run_folder_of_another_specification(request, project, monkeypatch,
                                                               capsys):
    folder, before = committed_run(request, project)
    path = specification_copy(request, project / "mine", "specification", "load_pf = 1",
                              "load_pf = 1.5")
    monkeypatch.chdir(project)
    assert cli.main(["search", str(path), *SIZE]) == 2
    assert "a record of another specification" in capsys.readouterr().err
    assert contents(folder) == before


@pytest.mark.parametrize("options", [[], ["--reuse-search"]])
def test_size_of_the_same_specification_without_resume_is_refused(request, project,
                                                                  monkeypatch, capsys, options):
    folder, before = committed_run(request, project)
    path = specification_copy(request, project / "mine")
    monkeypatch.chdir(project)
    assert cli.main(["size", str(path), *SIZE, *options]) == 2
    error = capsys.readouterr().err
    assert "a sizing of this specification has run here; nothing was written" in error
    assert "--resume" in error and "--out" in error
    assert contents(folder) == before
    assert not (project / "build" / "sizing").exists()


@pytest.mark.parametrize("garble, message", [
    (lambda folder: (folder / "ga.json").write_text("{"), "not a readable record"),
    (lambda folder: (folder / "search_fc_plain.json").write_text("[]"),
     "not a readable record"),
    (lambda folder: (folder / "search_fc_ota.json").write_text('{"budget": 2}'),
     "the record holds no hashes"),
    (lambda folder: [(folder / name).unlink() for name in
                     ("ga.json", "search_fc_ota.json", "search_fc_plain.json")],
     "holds files of a sizing but no record")])
def test_size_refuses_a_run_folder_it_can_not_place(request, project, monkeypatch, capsys,
                                                    garble, message):
    folder, _ = committed_run(request, project)
    garble(folder)
    before = contents(folder)
    path = specification_copy(request, project / "mine")
    monkeypatch.chdir(project)
    assert cli.main(["size", str(path), *SIZE, "--resume"]) == 2
    assert message in capsys.readouterr().err
    assert contents(folder) == before


def test_size_resume_without_a_run_record_is_refused(request, project, monkeypatch, capsys):
    folder, _ = committed_run(request, project)
    (folder / "ga.json").unlink()
    before = contents(folder)
    path = specification_copy(request, project / "mine")
    monkeypatch.chdir(project)
    assert cli.main(["size", str(path), *SIZE, "--reuse-search", "--resume"]) == 2
    assert "ga.json: no run record to resume" in capsys.readouterr().err
    assert contents(folder) == before


# THE TAIL FROM THE SLEW RATE
@pytest.mark.parametrize("slew_vus", [55.0, 90.0])
def test_tail_takes_the_larger_of_the_gbw_and_the_slew_rate(request, spec, slew_vus):
    from siktafold import design, tables
    table = tables.Tables(request.config.rootpath / "build" / "char")
    chosen = design.load(request.config.rootpath / "designs/fc_ota/point.toml", "fc_ota", spec)
    chosen = design.with_target(chosen, slew_vus=slew_vus)
    sized, steps = plan.size(chosen, table, fc_ota)
    load = (spec.load_pf + chosen.target["output_pf"]) * 1e-12
    gm_in = 2 * math.pi * chosen.target["gbw_mhz"] * 1e6 * load
    assert steps["gm_in_ms"] == pytest.approx(gm_in * 1e3)
    slew_tail = slew_vus * 1e6 * load
    assert steps["slew_tail_ua"] == pytest.approx(slew_tail * 1e6)
    # the tail comes in whole reference fingers at or above both needs
    assert steps["id5_ua"] >= max(2 * steps["id_in_ua"], slew_tail * 1e6) - 1e-9
    if slew_tail > 2 * gm_in / chosen.groups["input"].gm_id:
        # the pair carries half the tail, at the gm/ID that keeps gm_in
        assert steps["id_in_ua"] == pytest.approx(slew_tail / 2 * 1e6)
        assert steps["id5_ua"] > 180
    else:
        assert steps["id_in_ua"] == pytest.approx(gm_in / chosen.groups["input"].gm_id * 1e6)
