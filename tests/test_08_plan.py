import math
import shutil

import numpy as np
import pytest

from siktafold import benches, cli, design, netlist, plan, sizes, tables
from siktafold.errors import CharError
from siktafold.topologies import fc_ota

DESIGN = "designs/fc_ota/point.toml"
# the design choices before the PMOS stack was taken near weak inversion, whose plan reads
# MPC2 at the edge of its table at ss_hot
DENSE_PMOS = "tests/cases/plan/fc_ota_dense_pmos.toml"


@pytest.fixture(scope="module")
def table(request):
    folder = request.config.rootpath / "build" / "char"
    if not folder.is_dir():
        pytest.fail("build/char holds no tables; run make characterise first")
    return tables.Tables(folder)


@pytest.fixture(scope="module")
def planned(request, table, spec):
    chosen = design.load(request.config.rootpath / DESIGN, "fc_ota", spec)
    sized, steps = plan.plan(chosen, table, fc_ota)
    estimates = plan.evaluate(chosen, table, sized)
    return chosen, sized, estimates


@pytest.fixture(scope="module")
def plan_netlist(planned, tmp_path_factory):
    _, sized, _ = planned
    path = tmp_path_factory.mktemp("plan") / "fc_ota.spice"
    path.write_text(netlist.write_subckt(fc_ota, sized, "the plan"))
    return path


# O1
def test_slew_current_with_source_below_and_above_the_tail():
    assert plan.slew_current(200e-6, 150e-6) == pytest.approx(100e-6)
    assert plan.slew_current(200e-6, 240e-6) == pytest.approx(200e-6)
    assert plan.slew_current(200e-6, 100e-6) == pytest.approx(0.0)


# O4
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_gain_estimate_against_the_ac_bench(planned, plan_netlist, tmp_path, conditions, corner):
    _, _, estimates = planned
    figures = benches.run_bench("ac", plan_netlist, corner, tmp_path, conditions)
    estimate = estimates[corner].figures["gain_db"]
    print(f"{corner}: plan {estimate:.2f} dB, ac bench {figures['gain_db']:.2f} dB")
    assert abs(estimate - figures["gain_db"]) <= 1.5


# B2
@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_supply_estimate_against_the_op_bench(planned, plan_netlist, tmp_path, conditions,
                                              corner):
    _, _, estimates = planned
    figures = benches.run_bench("op", plan_netlist, corner, tmp_path, conditions)
    estimate = estimates[corner].figures["supply_ua"]
    print(f"{corner}: plan {estimate:.1f} uA, op bench {figures['idd_ua']:.1f} uA")
    assert estimate == pytest.approx(figures["idd_ua"], rel=0.10)


# B3
@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold"])
def test_extreme_estimates_beside_the_ac_bench(planned, plan_netlist, tmp_path, conditions,
                                               corner):
    _, _, estimates = planned
    figures = benches.run_bench("ac", plan_netlist, corner, tmp_path, conditions)
    estimate = estimates[corner].figures
    print(f"{corner}: gain plan {estimate['gain_db']:.2f} dB, bench {figures['gain_db']:.2f} dB; "
          f"GBW plan {estimate['gbw_mhz']:.1f} MHz, bench {figures['gbw_mhz']:.1f} MHz")
    assert math.isfinite(estimate["gain_db"]) and math.isfinite(estimate["gbw_mhz"])


def test_gbw_estimate_against_the_ac_bench_at_ss(planned, plan_netlist, tmp_path, conditions):
    _, _, estimates = planned
    figures = benches.run_bench("ac", plan_netlist, "ss", tmp_path, conditions)
    assert estimates["ss"].figures["gbw_mhz"] == pytest.approx(figures["gbw_mhz"], rel=0.10)


# PHASE MARGIN AND UNITY CROSSING
def test_open_loop_one_pole_against_hand_calculation():
    gm, rout, load = 2e-3, 1e6, 2e-12
    unity, margin = plan.open_loop(gm, rout, load, 1e15, 1e15, 1e15)
    gain = gm * rout
    assert unity == pytest.approx(math.sqrt(gain ** 2 - 1) / (2 * math.pi * rout * load),
                                  rel=1e-6)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(gain ** 2 - 1))),
                                   abs=1e-4)
    assert margin == pytest.approx(90, abs=0.1)


def test_open_loop_second_pole_against_hand_calculation():
    # a folding pole at twice gm/(2 pi C): x^4/4 + x^2 - 1 = 0 with x the crossing over gm/C
    gm, rout, load = 2e-3, 1e9, 2e-12
    first = gm / (2 * math.pi * load)
    unity, margin = plan.open_loop(gm, rout, load, 2 * first, 1e15, 1e15)
    ratio = math.sqrt(2 * (math.sqrt(2) - 1))
    assert unity == pytest.approx(ratio * first, rel=1e-4)
    assert margin == pytest.approx(90 - math.degrees(math.atan(ratio / 2)), abs=0.01)


# The plan lumps each node's capacitance into one pole and leaves out the zeros and the
# coupling through gate-drain capacitance, so it reads 1.3 deg over the ac bench at tt and
# 3.1 deg at ff on the equation-only design. 4 deg holds that and still fails a margin read
# at half or twice its value, or as 180 deg less the margin.
PHASE_MARGIN_TOLERANCE_DEG = 4.0
# Its unity crossing reads 6 % to 9 % under the bench's, and 12 % fails a factor of 2.
UNITY_TOLERANCE = 0.12


@pytest.fixture(scope="module")
def plain(request, table, spec, tmp_path_factory):
    """The plain topology's equation-only design, its estimates and its netlist."""
    from siktafold.topologies import fc_plain
    chosen = design.load(request.config.rootpath / "designs/fc_plain/point.toml", "fc_plain",
                         spec)
    sized, _ = plan.plan(chosen, table, fc_plain)
    estimates = plan.evaluate(chosen, table, sized)
    # the benches instantiate fc_ota, so the plain subcircuit takes that name here
    text = netlist.write_subckt(fc_plain, sized, "the plain plan").replace("fc_plain", "fc_ota")
    path = tmp_path_factory.mktemp("plain") / "fc_ota.spice"
    path.write_text(text)
    return chosen, sized, estimates, path


def phase_margin_against_the_bench(estimates, netlist_path, tmp_path, corner, conditions):
    figures = benches.run_bench("ac", netlist_path, corner, tmp_path, conditions)
    estimate = estimates[corner].figures
    print(f"{corner}: phase margin plan {estimate['phase_margin_deg']:.2f} deg, "
          f"bench {figures['pm_deg']:.2f} deg; unity plan {estimate['unity_mhz']:.1f} MHz, "
          f"bench {figures['gbw_mhz']:.1f} MHz")
    assert abs(estimate["phase_margin_deg"] - figures["pm_deg"]) <= PHASE_MARGIN_TOLERANCE_DEG
    assert estimate["unity_mhz"] == pytest.approx(figures["gbw_mhz"], rel=UNITY_TOLERANCE)


@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_phase_margin_and_unity_against_the_ac_bench_plain(plain, tmp_path, conditions, corner):
    _, _, estimates, path = plain
    phase_margin_against_the_bench(estimates, path, tmp_path, corner, conditions)


# A listed miss: on the boosted equation-only design the plan reads 5.5 to 6 deg over the ac
# bench. An ideal boost in place of the two boosters moves the bench by 0.7 deg only, so
# most of the gap lies in the main amplifier's poles at the shorter cascode lengths, which
# the open-loop model does not follow; it was not traced further.
@pytest.mark.xfail(strict=True, reason="the plan's phase margin of the boosted design reads "
                   "5.5 to 6 deg over the ac bench, past the 4 deg tolerance")
@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_phase_margin_and_unity_against_the_ac_bench(planned, plan_netlist, tmp_path, conditions,
                                                     corner):
    _, _, estimates = planned
    phase_margin_against_the_bench(estimates, plan_netlist, tmp_path, corner, conditions)


# TABLE-EDGE NOTES
def test_table_edge_notes_of_the_solved_circuit(request, table, spec):
    chosen = design.load(request.config.rootpath / DENSE_PMOS, "fc_ota", spec)
    estimates = plan.evaluate(chosen, table, plan.plan(chosen, table, fc_ota)[0])
    assert estimates["tt"].notes == []
    assert sorted(set(estimates["ss_hot"].notes)) == [
        "MPC2: VDS 0.000 V read at the table edge, 0.05 V"]


def test_table_edge_note_names_device_and_both_voltages(planned, table):
    chosen, sized, _ = planned
    circuit = plan.Circuit(table, sized, chosen, "tt")
    inside = circuit.point("nmos", "MNM1", 0.3, id_a=50e-6)
    assert circuit.estimate.notes == []
    edge = circuit.point("nmos", "MNM1", 1.5, id_a=50e-6)
    assert circuit.estimate.notes == ["MNM1: VDS 1.500 V read at the table edge, 0.9 V"]
    assert edge.vgs != inside.vgs


@pytest.mark.parametrize("kind, name, top", [("nmos", "MNC1", 0.45), ("pmos", "MPC1", 0.6)])
def test_vsb_is_read_up_to_the_device_table_top(planned, table, kind, name, top):
    chosen, sized, _ = planned
    circuit = plan.Circuit(table, sized, chosen, "tt")
    current = 50e-6
    density = current / sized[name].w
    for vsb in (0.0, 0.4, top):
        read = circuit.point(kind, name, 0.3, vsb, id_a=current)
        direct = table.point(kind, "tt", 27, sized[name].l, sized[name].finger_width, 0.3, vsb,
                             id_per_w=density)
        assert read.vgs == direct.vgs
    assert circuit.estimate.notes == []
    assert circuit.point(kind, name, 0.3, 0.4, id_a=current).vgs != circuit.point(
        kind, name, 0.3, 0.3, id_a=current).vgs

    past = circuit.point(kind, name, 0.3, top + 0.01, id_a=current)
    below = circuit.point(kind, name, 0.3, -0.01, id_a=current)
    assert circuit.estimate.notes == [
        f"{name}: VSB {top + 0.01:.3f} V read at the table edge, {top:g} V",
        f"{name}: VSB -0.010 V read at the table edge, 0 V"]
    assert past.vgs == circuit.point(kind, name, 0.3, top, id_a=current).vgs
    assert below.vgs == circuit.point(kind, name, 0.3, 0.0, id_a=current).vgs


def test_plan_sizes_are_a_valid_sizes_file(planned, tmp_path):
    chosen, sized, estimates = planned
    text = plan.render(chosen, sized, {"gm_in_ms": 1.0}, estimates,
                       plan.checks(chosen, estimates), fc_ota, "a test")
    path = tmp_path / "plan.toml"
    path.write_text(text)
    assert sizes.load(path, fc_ota) == sized


def test_plan_keeps_each_reference_at_its_output_geometry(planned):
    _, sized, _ = planned
    for output, reference in fc_ota.REFERENCES.items():
        assert sized[output].l == sized[reference].l
        assert sized[output].finger_width == sized[reference].finger_width


# CHECKS
@pytest.mark.parametrize("sense, inside, past", [("min", 54.001, 53.999), ("max", 599.9, 600.1)])
def test_check_just_inside_and_just_past(sense, inside, past):
    target = 54 if sense == "min" else 600
    assert plan.Check("row", inside, target, sense, "tt").passed
    assert not plan.Check("row", past, target, sense, "tt").passed
    assert not plan.Check("row", float("nan"), target, sense, "tt").passed


@pytest.mark.parametrize("name, figure, target_key", [
    ("gain", "gain_db", "gain_db"),
    ("slew", "slew_vus", "slew_vus"),
    ("supply", "supply_ua", "supply_ua"),
    ("offset", "offset_mv", "offset_mv"),
])
def test_each_plan_check_just_past_and_just_inside(planned, name, figure, target_key):
    chosen, _, estimates = planned
    found = next(check for check in plan.checks(chosen, estimates) if check.name == name)
    room = 1e-3 if found.sense == "min" else -1e-3
    for target_value, passes in ((found.value - room, True), (found.value + room, False)):
        target = dict(chosen.target, **{target_key: target_value})
        moved = design.Design(chosen.path, chosen.cell, target, chosen.groups, chosen.current,
                              chosen.bias, chosen.data)
        result = next(check for check in plan.checks(moved, estimates) if check.name == name)
        assert result.passed == passes


def test_headroom_check_just_past_and_just_inside(planned):
    chosen, _, estimates = planned
    for offset, passes in ((1e-4, True), (-1e-4, False)):
        moved = {corner: plan.Estimate(corner, item.figures, item.nodes, item.currents,
                                       {key: offset for key in item.headroom}, item.notes)
                 for corner, item in estimates.items()}
        result = next(check for check in plan.checks(chosen, moved) if check.name == "headroom")
        assert result.passed == passes


def test_worst_picks_in_both_orders():
    assert plan.worst({"tt": 53.0, "ss": 52.0}, "min") == ("ss", 52.0)
    assert plan.worst({"ss": 52.0, "tt": 53.0}, "min") == ("ss", 52.0)
    assert plan.worst({"tt": 530.0, "ff": 550.0}, "max") == ("ff", 550.0)
    assert plan.worst({"ff": 550.0, "tt": 530.0}, "max") == ("ff", 550.0)
    assert math.isnan(plan.worst({"tt": 53.0, "ss": float("nan")}, "min")[1])


def test_phase_margin_is_judged_at_the_corner_of_highest_gbw(planned):
    chosen, _, estimates = planned
    fastest = max(plan.PROCESS_CORNERS, key=lambda corner: estimates[corner].figures["gbw_mhz"])
    result = next(check for check in plan.checks(chosen, estimates) if check.name == "phase_margin")
    assert result.where == fastest


# REFUSALS
@pytest.fixture
def project(tmp_path, request):
    root = request.config.rootpath
    shutil.copy(root / "pyproject.toml", tmp_path / "pyproject.toml")
    shutil.copytree(root / "designs", tmp_path / "designs")
    shutil.copytree(root / "signoff", tmp_path / "signoff")
    return tmp_path


def run_plan(project, monkeypatch, *extra):
    monkeypatch.chdir(project)
    tables_folder = project.parent / "unused"
    return cli.main(["plan", "fc_ota", "--tables", str(tables_folder), *extra])


def test_garbled_design_file_fails_and_writes_nothing(project, monkeypatch, capsys):
    (project / DESIGN).write_text("[target\ngbw_mhz = ")
    assert run_plan(project, monkeypatch) == 2
    assert "point.toml: not a readable TOML" in capsys.readouterr().err
    assert not (project / "build").exists()


def test_missing_group_fails_and_writes_nothing(project, monkeypatch, capsys):
    text = (project / DESIGN).read_text()
    start = text.index("[group.mirror]")
    end = text.index("# CURRENTS")
    (project / DESIGN).write_text(text[:start] + text[end:])
    assert run_plan(project, monkeypatch) == 2
    assert "group 'mirror' is missing" in capsys.readouterr().err
    assert not (project / "build").exists()


def test_nan_table_value_fails_and_writes_nothing(project, monkeypatch, capsys, request):
    source = sorted((request.config.rootpath / "build" / "char").glob("nmos_tt_27C_*.npz"))[0]
    folder = project / "char"
    folder.mkdir()
    with np.load(source) as data:
        fields = {name: data[name] for name in data.files}
    fields["gds"] = fields["gds"].copy()
    fields["gds"][1, 2, 0, 50] = np.nan
    np.savez(folder / source.name, **fields)
    monkeypatch.chdir(project)
    assert cli.main(["plan", "fc_ota", "--tables", str(folder)]) == 2
    assert "gds is not finite" in capsys.readouterr().err
    assert not (project / "build").exists()
    with pytest.raises(CharError):
        tables.Tables(folder)


def test_failed_checks_fail_unless_pending(project, monkeypatch, capsys, request):
    tables_folder = str(request.config.rootpath / "build" / "char")
    monkeypatch.chdir(project)
    assert cli.main(["plan", "fc_ota", "--tables", tables_folder]) == 1
    out = capsys.readouterr().out
    assert "first failed check:" in out and "PLAN FAIL" in out
    assert (project / "build" / "fc_ota" / "plan.toml").is_file()

    failed = [line.split()[1] for line in out.splitlines() if line.startswith("FAIL ")]
    pending = project / "pending"
    pending.write_text("".join(f"project:plan:{name}  open\n" for name in failed))
    assert cli.main(["plan", "fc_ota", "--tables", tables_folder, "--pending", str(pending)]) == 0
    assert "PLAN OPEN" in capsys.readouterr().out
    pending.write_text("".join(f"project:plan:{name}  open\n" for name in failed[1:]))
    assert cli.main(["plan", "fc_ota", "--tables", tables_folder, "--pending", str(pending)]) == 1
    assert f"PLAN FAIL: {failed[0]} is not on the pending list" in capsys.readouterr().out


def test_pending_row_without_a_failing_check_fails(project, monkeypatch, capsys, request):
    tables_folder = str(request.config.rootpath / "build" / "char")
    monkeypatch.chdir(project)
    assert cli.main(["plan", "fc_ota", "--tables", tables_folder]) == 1
    out = capsys.readouterr().out
    failed = [line.split()[1] for line in out.splitlines() if line.startswith("FAIL ")]
    passed = [line.split()[1] for line in out.splitlines() if line.startswith("pass ")]
    assert failed and passed

    # every failed check listed, and one row more over a check that passes
    pending = project / "pending"
    rows = [*failed, passed[0]]
    pending.write_text("".join(f"project:plan:{name}  open\n" for name in rows))
    assert cli.main(["plan", "fc_ota", "--tables", tables_folder, "--pending", str(pending)]) == 1
    out = capsys.readouterr().out
    assert f"PLAN FAIL: pending row project:plan:{passed[0]} covers no failing check" in out
    assert "PLAN OPEN" not in out

    # the other order: the extra row first, then the failed checks
    pending.write_text("".join(f"project:plan:{name}  open\n" for name in reversed(rows)))
    assert cli.main(["plan", "fc_ota", "--tables", tables_folder, "--pending", str(pending)]) == 1
    assert f"project:plan:{passed[0]} covers no failing check" in capsys.readouterr().out


def test_kit_mismatch_is_read_from_the_kit():
    values = plan.kit_mismatch()
    assert values["nmos"][0] == pytest.approx(0.0039)
    assert values["pmos"][0] == pytest.approx(0.0022)
    with pytest.raises(Exception, match="nokit"):
        plan.kit_mismatch("nokit")


# BOOSTERS
BOOSTER_CASES = "tests/cases/booster"


def booster_run(request, deck, cell_text, corner, folder, expected):
    from siktafold import spice
    corner = benches.CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "cell.spice"
    cell.write_text(cell_text)
    head = spice.header(corner.process, corner.vdd, corner.temp, cells=[cell])
    text = (request.config.rootpath / BOOSTER_CASES / deck).read_text()
    return spice.run(spice.compose(text, head), folder / "run", expected=expected)


def with_lines(cell_text, old, new, extra):
    """The cell with one device line changed and test elements added before .ends."""
    assert old in cell_text
    text = cell_text.replace(old, new)
    return text.replace(".ends fc_ota", "\n".join(extra) + "\n.ends fc_ota")


# G2
@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_booster_currents_against_the_op_bench(request, planned, plan_netlist, tmp_path, corner):
    _, _, estimates = planned
    figures = booster_run(request, "op_currents.sp", plan_netlist.read_text(), corner, tmp_path,
                          ("idd_ua", "booster_tail_ua", "booster_sink_ua", "booster_branch_ua"))
    currents = estimates[corner].currents
    supply = estimates[corner].figures["supply_ua"]
    print(f"{corner}: tail {currents['booster_tail'] * 1e6:.2f} / "
          f"{figures['booster_tail_ua']:.2f} uA, branch {currents['booster_branch'] * 1e6:.2f} / "
          f"{figures['booster_branch_ua']:.2f} uA, supply {supply:.1f} / "
          f"{figures['idd_ua']:.1f} uA")
    assert currents["booster_tail"] * 1e6 == pytest.approx(figures["booster_tail_ua"], abs=1.5)
    assert currents["booster_sink"] * 1e6 == pytest.approx(figures["booster_sink_ua"], abs=1.5)
    assert currents["booster_branch"] * 1e6 == pytest.approx(figures["booster_branch_ua"],
                                                             abs=1.5)
    assert supply == pytest.approx(figures["idd_ua"], abs=6)


# G1
def test_booster_gate_and_vref_against_the_op_bench(request, planned, plan_netlist, tmp_path):
    _, _, estimates = planned
    figures = booster_run(request, "op_currents.sp", plan_netlist.read_text(), "tt", tmp_path,
                          ("gate_v", "low_v", "vref_v"))
    nodes = estimates["tt"].nodes
    print(f"gate {nodes['gate']:.3f} / {figures['gate_v']:.3f} V, "
          f"vref {nodes['vref']:.3f} / {figures['vref_v']:.3f} V")
    assert nodes["vref"] == pytest.approx(figures["vref_v"], abs=0.03)
    assert nodes["gate"] == pytest.approx(figures["gate_v"], abs=0.04)
    # the booster holds the cascode's source at vref
    assert figures["low_v"] == pytest.approx(figures["vref_v"], abs=0.005)


def test_booster_gain_and_unity_against_the_opened_booster(request, planned, plan_netlist,
                                                           tmp_path):
    _, _, estimates = planned
    line = next(line for line in plan_netlist.read_text().splitlines()
                if line.startswith("XMGS2 "))
    opened = with_lines(plan_netlist.read_text(), line, line.replace(" low2 ", " bx2 ", 1),
                        ["Lbreak low2 bx2 1e9", "Cdrive bx2 drive 1e9",
                         "Vdrive drive 0 dc 0 ac 1"])
    figures = booster_run(request, "loop.sp", opened, "tt", tmp_path,
                          ("booster_dc", "booster_unity_mhz"))
    estimate = estimates["tt"].figures
    print(f"gain {estimate['booster_gain']:.1f} / {figures['booster_dc']:.1f}, unity "
          f"{estimate['booster_unity_mhz']:.1f} / {figures['booster_unity_mhz']:.1f} MHz")
    assert estimate["booster_gain"] == pytest.approx(figures["booster_dc"], rel=0.25)
    assert estimate["booster_unity_mhz"] == pytest.approx(figures["booster_unity_mhz"], rel=0.25)


def test_booster_offset_reaches_the_input_through_the_mirror(request, planned, plan_netlist,
                                                             tmp_path):
    _, _, estimates = planned
    text = plan_netlist.read_text()
    line = next(line for line in text.splitlines() if line.startswith("XMGR2 "))
    levels = {}
    for shift in (0.0, 0.01):
        shifted = with_lines(text, line, line.replace(" vref ", " vrefb ", 1),
                             [f"Vshift vrefb vref {shift}"])
        levels[shift] = booster_run(request, "follower_out.sp", shifted, "tt",
                                    tmp_path / f"shift{shift}", ("out_v",))["out_v"]
    moved = abs(levels[0.01] - levels[0.0]) / 0.01
    estimate = estimates["tt"].figures["booster_offset_gain"]
    print(f"output over booster offset: plan {estimate:.4f}, bench {moved:.4f}")
    assert estimate == pytest.approx(moved, rel=0.35)


@pytest.mark.parametrize("step, passed", [(-1.0, True), (1.0, False)])
def test_booster_range_check_just_inside_and_just_past(planned, table, step, passed):
    chosen, sized, estimates = planned
    first = estimates["tt"].figures["booster_range_mv"]
    target = dict(chosen.target)
    target["headroom_mv"] = chosen.target["headroom_mv"] + first + step
    moved = design.Design(chosen.path, chosen.cell, target, chosen.groups, chosen.current,
                          chosen.bias, chosen.data, chosen.booster)
    estimate = plan.Circuit(table, sized, moved, "tt").run()
    check = plan.Check("booster_range", estimate.figures["booster_range_mv"], 0.0, "min", "tt")
    assert estimate.figures["booster_range_mv"] == pytest.approx(-step, abs=0.05)
    assert check.passed == passed


def test_booster_gain_at_every_corner_on_the_booster_bench(planned, plan_netlist, tmp_path,
                                                           conditions):
    for corner in plan.PROCESS_CORNERS:
        figures = benches.run_bench("booster", plan_netlist, corner, tmp_path / corner,
                                    conditions)
        print(f"{corner}: booster gains {figures['booster_gain_1']:.1f}, "
              f"{figures['booster_gain_2']:.1f}")
        assert min(figures["booster_gain_1"], figures["booster_gain_2"]) >= plan.BOOSTER_GAIN_MIN


def test_booster_checks_are_judged_only_on_a_boosted_design(planned):
    chosen, _, estimates = planned
    names = {check.name for check in plan.checks(chosen, estimates)}
    assert {"booster_gain", "booster_range", "booster_unity", "booster_pole",
            "bias_supply"} <= names


def test_the_plain_topology_keeps_its_own_plan(plain):
    from siktafold.topologies import fc_plain
    chosen, sized, estimates, _ = plain
    assert not chosen.boosted
    assert set(sized) == {entry.name for entry in fc_plain.DEVICES}
    names = {check.name for check in plan.checks(chosen, estimates)}
    assert "booster_gain" not in names and "gain" in names


# SUPPLY CURRENT OVER MISMATCH
def test_supply_sigma_against_hand_calculation():
    sized = {name: sizes.Size(4, 1, 4, 1) for name in
             ("MB1", "MB2", "MB3", "MB4", "MB6", "MSRC1", "MSRC2", "MGN1", "MGM1", "MGN2",
              "MGM2")}
    currents = {"source": 200e-6, "MB2": 10e-6, "MB4": 10e-6, "MB6": 10e-6,
                "booster_sink": 10e-6}
    gm_over_id = dict.fromkeys(sized, 10.0)
    sigma, shares = plan.supply_sigma(sized, currents, gm_over_id, boosted=True)

    # MB1 sets 470 uA, MB2 420, MB3 410, the sources 200 each, the rest 10 each; one 4 um2
    # NMOS adds (10 x 1.95 mV)^2 + 0.25 %^2 per uA^2, one PMOS (10 x 1.1 mV)^2 + 0.165 %^2
    nmos = (470 ** 2 + 420 ** 2 + 10 ** 2 + 4 * 10 ** 2) * (0.0195 ** 2 + 0.0025 ** 2)
    pmos = (410 ** 2 + 10 ** 2 + 2 * 200 ** 2) * (0.011 ** 2 + 0.00165 ** 2)
    assert sigma * 1e6 == pytest.approx(math.sqrt(nmos + pmos), rel=1e-6)
    assert sigma * 1e6 == pytest.approx(13.58, abs=0.01)
    assert sum(shares.values()) == pytest.approx(1.0)
    assert max(shares, key=shares.get) == "MB1"


def test_tail_and_booster_tails_set_no_supply_current():
    currents = {"source": 200e-6, "MB2": 10e-6, "MB4": 10e-6, "MB6": 10e-6,
                "booster_sink": 12e-6}
    setters = plan.supply_setters(currents, boosted=True)
    assert "MTAIL" not in setters and "MGT1" not in setters
    assert setters["MB1"] == pytest.approx((10 + 10 + 400 + 10 + 4 * 12) * 1e-6)
    assert setters["MB3"] == pytest.approx(410e-6)
    plain = plan.supply_setters(currents, boosted=False)
    assert "MGN1" not in plain and plain["MB1"] == pytest.approx(430e-6)


@pytest.mark.parametrize("order", [("MB2", "MB3"), ("MB3", "MB2")])
def test_larger_reference_takes_the_smaller_share(order):
    sized = {name: sizes.Size(4, 1, 4, 1) for name in
             ("MB1", "MB2", "MB3", "MB4", "MB6", "MSRC1", "MSRC2")}
    sized[order[0]] = sizes.Size(16, 4, 4, 4)
    currents = {"source": 200e-6, "MB2": 10e-6, "MB4": 10e-6, "MB6": 10e-6}
    gm_over_id = dict.fromkeys(sized, 10.0)
    _, shares = plan.supply_sigma(sized, currents, gm_over_id, boosted=False)
    assert shares[order[0]] < shares[order[1]]


def test_bias_scale_is_the_least_that_holds_the_supply_sigma(planned, table, spec):
    chosen, sized, _ = planned
    scale = sized["MB1"].l / chosen.groups["tail"].l
    assert scale > 1
    for name in ("MB2", "MB4", "MTAIL", "MGN1", "MGM1", "MGN2", "MGM2"):
        assert (sized[name].l, sized[name].finger_width) == (sized["MB1"].l,
                                                             sized["MB1"].finger_width)
    _, below = plan._size_at(chosen, table, fc_ota, 1.0, None, scale - plan.BIAS_SCALE_STEP)
    _, at = plan._size_at(chosen, table, fc_ota, 1.0, None, scale)
    assert below["bias_sigma_pct"] > plan.SUPPLY_SIGMA_MAX * 100 >= at["bias_sigma_pct"]


@pytest.mark.parametrize("offset, chosen_step", [(-1e-4, 0), (1e-4, -1)])
def test_bias_scale_just_past_and_just_inside(planned, table, monkeypatch, offset, chosen_step):
    chosen, sized, _ = planned
    scale = sized["MB1"].l / chosen.groups["tail"].l
    lower = scale - plan.BIAS_SCALE_STEP
    _, steps = plan._size_at(chosen, table, fc_ota, 1.0, None, lower)
    # a budget just under the lower scale's sigma keeps the scale, just over it takes the lower
    monkeypatch.setattr(plan, "SUPPLY_SIGMA_MAX", steps["bias_sigma_pct"] / 100 + offset / 100)
    found, _ = plan.size(chosen, table, fc_ota)
    expected = scale + chosen_step * plan.BIAS_SCALE_STEP
    assert found["MB1"].l == pytest.approx(round(chosen.groups["tail"].l * expected, 2))


def test_supply_sigma_check_fails_when_no_scale_reaches_it(planned, table, monkeypatch):
    chosen, _, _ = planned
    monkeypatch.setattr(plan, "SUPPLY_SIGMA_MAX", 0.001)
    sized, steps = plan.size(chosen, table, fc_ota)
    assert sized["MB1"].finger_width == pytest.approx(sizes.FINGER_WIDTH_MAX_UM)
    estimates = plan.evaluate(chosen, table, sized)
    check = next(item for item in plan.checks(chosen, estimates) if item.name == "supply_sigma")
    assert not check.passed and check.where == "tt"


def test_supply_sigma_estimate_against_40_samples(planned, plan_netlist, tmp_path, conditions):
    _, _, estimates = planned
    figures = estimates["tt"].figures
    supplies = [benches.run_bench("op", plan_netlist, "tt", tmp_path / f"seed_{seed}",
                                  conditions, seed=seed)["idd_ua"] for seed in range(1, 41)]
    simulated = float(np.std(supplies, ddof=1))
    estimate = figures["supply_sigma_pct"] / 100 * figures["supply_ua"]
    print(f"supply sigma: plan {estimate:.2f} uA, 40 samples {simulated:.2f} uA")
    assert 0.75 <= estimate / simulated <= 1.33


# M4
def test_tail_at_the_low_end_of_the_step_against_an_op_run_at_ss(request, planned, plan_netlist,
                                                                 tmp_path, conditions):
    _, _, estimates = planned
    deck = (request.config.rootpath / "tests" / "cases" / "plan" / "op_tail_low.sp").read_text()
    figures = benches.run_bench("op", plan_netlist, "ss", tmp_path, conditions, deck_text=deck,
                                expected=("tail_v", "tail_ua"))
    estimate = estimates["ss"].figures
    print(f"ss, input at vlow: tail {estimate['tail_low_v']:.3f} / {figures['tail_v']:.3f} V, "
          f"{estimate['tail_low_ua']:.1f} / {figures['tail_ua']:.1f} uA")
    assert estimate["tail_low_v"] == pytest.approx(figures["tail_v"], abs=0.02)
    assert estimate["tail_low_ua"] == pytest.approx(figures["tail_ua"], rel=0.05)


def test_headroom_of_the_tail_is_judged_at_the_low_end_of_the_step(planned):
    chosen, _, estimates = planned
    drop = chosen.target["common_mode_v"] - chosen.target["output_low_v"]
    for estimate in estimates.values():
        low, high = estimate.headroom["MTAIL_low"], estimate.headroom["MTAIL_high"]
        # the inputs sit at vlow at the low end and at the common mode at the high end
        assert high - low == pytest.approx(drop, abs=0.03)
        assert estimate.figures["tail_low_v"] == pytest.approx(estimate.nodes["tail"] - drop,
                                                               abs=0.03)
