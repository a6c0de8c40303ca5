import itertools
import random
import shutil
from pathlib import Path

import pytest

from siktafold import cli, currents, sizes
from siktafold.errors import LayoutError
from siktafold.layout import density
from siktafold.layout import fc_ota as drawing
from siktafold.layout import primitives as draw
from siktafold.topologies import fc_ota as topology

ROOT = Path(__file__).resolve().parents[1]
SIZES = {
    "committed": ROOT / "designs" / "fc_ota" / "sizes.toml",
    "other": ROOT / "tests" / "cases" / "layout" / "sizes_other.toml",
}
CURRENTS = ROOT / "designs" / "fc_ota" / "currents.toml"
WIRE_RECORD = ROOT / "doc" / "runs" / "wires_fc_ota.txt"


@pytest.fixture(scope="module", params=sorted(SIZES))
def planned(request):
    table = sizes.load(SIZES[request.param], topology)
    plan = drawing.floorplan(table, currents.load(CURRENTS, topology))
    drawing.plan_rows(plan, draw.new_layout())
    return table, plan


def item(device, left, right, width=1.0, length=0.5, kind="nmos"):
    return drawing.Finger(device, kind, width, length, "g", "top", left, right)


def shared(items):
    return sum(drawing.joins(first, second) for first, second in zip(items, items[1:]))


# PATTERNS
@pytest.mark.parametrize("count", range(1, 13))
def test_centroid_pattern_holds_each_device_and_centres_even_counts(count):
    pattern = drawing.centroid_pattern(count)
    first = [place for place, is_first in enumerate(pattern) if is_first]
    second = [place for place, is_first in enumerate(pattern) if not is_first]
    assert len(first) == len(second) == count
    offset = sum(first) / count - sum(second) / count
    if count % 2 == 0:
        assert offset == 0
    else:
        assert abs(offset) <= 1.0 / count + 1e-9


def test_quad_swaps_its_blocks_on_odd_rows():
    table = sizes.load(SIZES["committed"], topology)
    even = drawing.quad(table, "MIN1", "MIN2", (3, 2), 0)
    odd = drawing.quad(table, "MIN1", "MIN2", (2, 3), 1)
    assert [entry.device for entry in even] == ["MIN1"] * 3 + ["MIN2"] * 2
    assert [entry.device for entry in odd] == ["MIN2"] * 3 + ["MIN1"] * 2


# ORIENTATION
def best_by_search(items):
    best = 0
    for turns in itertools.product((False, True), repeat=len(items)):
        chosen = [drawing.turned(entry) if turn else entry for entry, turn in zip(items, turns)]
        best = max(best, shared(chosen))
    return best


def test_orient_shares_as_many_strips_as_a_full_search():
    generator = random.Random(11)
    devices = [("MA", "s", "a"), ("MB", "s", "b"), ("MC", "a", "b"), ("MD", "t", "s")]
    for _ in range(40):
        items = []
        for _ in range(generator.randint(2, 8)):
            name, source, drain = generator.choice(devices)
            items.append(item(name, source, drain))
        assert shared(drawing.orient(items)) == best_by_search(items), items


def test_orient_looks_past_a_greedy_first_choice():
    # the reference shares vdd with the first source finger only when both are turned
    items = [item("MB3", "vdd", "vbp"), item("MS1", "vdd", "f1"), item("MS2", "vdd", "f2"),
             item("MS2", "vdd", "f2"), item("MS1", "vdd", "f1")]
    oriented = drawing.orient(items)
    assert shared(oriented) == best_by_search(items) == 3


def test_merge_keeps_dummies_and_other_sizes_apart():
    items = [item("dummy", "vss", "vss"), item("MA", "vss", "a"), item("MA", "a", "vss"),
             item("MB", "vss", "b", width=2.0), item("dummy", "vss", "vss")]
    segments = drawing.merge(items)
    assert [segment.fingers for segment in segments] == [1, 2, 1, 1]
    assert segments[1].strips == ("vss", "a", "vss")


# ROWS
def test_pair_rows_are_one_active_each_and_share_every_folding_strip(planned):
    table, plan = planned
    strips = {"fold1": 0, "fold2": 0}
    for name in ("pair_0", "pair_1"):
        segments = plan.rows[name]
        assert [segment.device for segment in (segments[0], segments[-1])] == ["dummy"] * 2
        assert len(segments) == 3, f"{name} is not one active between its dummies"
        for net in strips:
            strips[net] += segments[1].strips.count(net)
    fingers = table["MIN1"].fingers
    for net, count in strips.items():
        assert count <= (fingers + 3) // 2, f"{net}: {count} strips for {fingers} fingers"


def test_rows_with_matched_devices_end_in_dummies(planned):
    _, plan = planned
    for name in ("tail_0", "source_0", "source_1", "pair_0", "pair_1"):
        segments = plan.rows[name]
        assert segments[0].device == segments[-1].device == "dummy", name
    mirror = [segment.device for segment in plan.rows["mirror"]]
    places = [place for place, device in enumerate(mirror) if "MNM1" in device]
    assert mirror[places[0] - 1] == mirror[places[-1] + 1] == "dummy"


def test_booster_pairs_drawn_alike(planned):
    _, plan = planned
    devices, _ = drawing.partners()

    def names(segment):
        return {segment.device} if isinstance(segment.device, str) else set(segment.device)

    for name, segments in plan.rows.items():
        firsts = [(segment.fingers, segment.strips) for segment in segments
                  if names(segment) & set(devices)]
        seconds = [(segment.fingers, segment.strips) for segment in segments
                   if names(segment) & set(devices.values())]
        assert [fingers for fingers, _ in firsts] == [fingers for fingers, _ in seconds][::-1]
        assert len(firsts) == len(seconds), name


# COLUMNS
def test_folding_columns_either_side_of_the_shield(planned):
    _, plan = planned
    pitch = draw.COLUMN_PITCH
    assert plan.columns["fold1"] == pytest.approx(-pitch)
    assert plan.columns["fold2"] == pytest.approx(pitch)
    used = {round(x / pitch) for x in plan.columns.values()}
    assert not used & {0, -2, 2}, "a signal column next to a folding node's outer side"
    assert len(used) == len(plan.columns), "two nets share a column"


def test_partners_take_mirrored_columns(planned):
    _, plan = planned
    for first, second in drawing.PAIRS:
        assert plan.columns[first] == pytest.approx(-plan.columns[second]), first


def test_folding_tracks_stop_at_their_last_strip(planned):
    _, plan = planned
    for name, row in plan.plans.items():
        for net in ("fold1", "fold2"):
            if net not in row.spans:
                continue
            column = plan.columns[net] + row.width / 2
            strips = [(x0, x1) for _, x0, x1, strip in row.strips if strip == net]
            low = min(min(x0 for x0, _ in strips), column - draw.WIRE / 2)
            high = max(max(x1 for _, x1 in strips), column + draw.WIRE / 2)
            assert row.spans[net] == pytest.approx((low, high), abs=1e-6), (name, net)


# GATE STUBS
def stub_row(first_column, second_column):
    segments = [draw.Segment("MA", "nmos", 1.0, 0.13, 2, ("s", "a", "s"), "ga", "top"),
                draw.Segment("MB", "nmos", 1.0, 0.13, 2, ("s", "b", "s"), "gb", "top")]
    return draw.plan_row(draw.new_layout(), "stubs", segments,
                         {"ga": first_column, "gb": second_column, "s": "both"})


def test_gate_stubs_that_cross_are_refused():
    with pytest.raises(LayoutError, match="ga and gb|gb and ga"):
        stub_row(8.0, -3.0)
    plan = stub_row(-3.0, 8.0)
    assert {bus.net: bus.column for bus in plan.buses} == {"ga": -3.0, "gb": 8.0}
    assert {bus.lane for bus in plan.buses} == {0}


def test_a_stub_over_a_shorter_one_takes_the_next_lane():
    plan = stub_row(-3.0 + 12.0, -3.0 + 12.0 - 0.4)
    lanes = {bus.net: bus.lane for bus in plan.buses if bus.via_x is not None}
    assert lanes == {"ga": 1, "gb": 0}
    assert plan.upper == pytest.approx(plan.top_bus + draw.LANE_PITCH)
    assert plan.lower == plan.bottom_bus


def nested_plan(count, reverse=False):
    plan = draw.RowPlan("nested", (), {})
    plan.buses = [draw.Bus(f"g{number}", "top", 1.0, number - 0.2, number + 0.2, float(number),
                           100.0 - number) for number in range(count)]
    if reverse:
        plan.buses.reverse()
    return plan


@pytest.mark.parametrize("reverse", [False, True])
def test_nested_stubs_up_to_the_most_lanes_in_either_order(reverse):
    plan = nested_plan(draw.MAX_LANES + 1, reverse)
    draw.check_stubs(plan)
    lanes = {bus.net: bus.lane for bus in plan.buses}
    assert lanes == {f"g{number}": draw.MAX_LANES - number
                     for number in range(draw.MAX_LANES + 1)}
    with pytest.raises(LayoutError, match="meet on Metal2"):
        draw.check_stubs(nested_plan(draw.MAX_LANES + 2, reverse))


def test_track_reaches_its_column_and_keeps_its_width():
    segments = [draw.Segment("MA", "nmos", 1.0, 0.13, 2, ("s", "a", "s"), "ga", "top")]
    plan = draw.plan_row(draw.new_layout(), "reach", segments, {"a": 5.0, "s": "both"},
                         widths={"s": 0.6})
    strips = [x1 for _, _, x1, net in plan.strips if net == "a"]
    assert plan.spans["a"][1] == pytest.approx(5.0 + draw.WIRE / 2)
    assert plan.spans["a"][0] < max(strips)
    assert plan.widths["s"] == 0.6
    assert abs(plan.tracks["s"] - plan.tracks["a"]) >= (0.6 + draw.WIRE) / 2 + 0.21 - 1e-6


def test_plan_row_refuses_a_gate_tuple_of_another_length():
    segments = [draw.Segment("MA", "nmos", 1.0, 0.13, 2, ("s", "a", "s"), ("ga",), "top")]
    with pytest.raises(LayoutError, match="gate nets or sides"):
        draw.plan_row(draw.new_layout(), "bad", segments, {})


# WIRE SIZING
def planned_with(scale, drop=None):
    table = sizes.load(SIZES["committed"], topology)
    branch = {name: current * scale for name, current in currents.load(CURRENTS).items()
              if name != drop}
    plan = drawing.floorplan(table, branch)
    drawing.plan_rows(plan, draw.new_layout())
    return plan


def test_wires_widen_and_vias_multiply_with_the_current():
    committed = planned_with(1.0)
    current = committed.flows["source_0"]["vdd"]
    assert committed.plans["source_0"].widths["vdd"] == draw.WIRE
    assert drawing.ring_cuts(current) == 1
    assert drawing.ring_cuts(450.0) == density.cuts_for("Via1", 450.0) == 2

    # a track past the narrow-line current of Metal2 takes the width of the density limit
    committed.flows["source_0"]["vdd"] = 1500.0
    widths, _ = drawing.wiring(committed, "source_0")
    assert widths["vdd"] == density.width_for("Metal2", 1500.0) == pytest.approx(0.75)
    for number, strip in list(committed.flows["source_0", "strips"]):
        if committed.rows["source_0"][number].strips[strip] == "fold1":
            committed.flows["source_0", "strips"][number, strip] = 900.0
            break
    widths, cuts = drawing.wiring(committed, "source_0")
    assert cuts["fold1"] == 3
    assert widths["fold1"] >= drawing.pad_height(3) - 1e-9


def test_a_column_past_its_current_is_refused():
    with pytest.raises(LayoutError, match="the column of"):
        planned_with(20.0)


def test_a_device_without_a_current_is_refused():
    with pytest.raises(LayoutError, match="MB8"):
        planned_with(1.0, drop="MB8")


def test_the_wire_record_lists_every_row():
    plan = planned_with(1.0)
    record = drawing.wire_table(plan)
    rows = {line.split()[0] for line in record.splitlines() if not line.startswith("#")}
    assert rows == set(plan.rows) | {"column"}


def test_the_wire_record_names_the_temperature_of_its_limits():
    header = [line for line in drawing.wire_table(planned_with(1.0)).splitlines()
              if line.startswith("#")]
    # the process specification gives its limits at 105 C, and the currents are read at 125 C
    assert header[-1] == "# current-density limits at 105 C, used at 125 C"
    assert currents.TEMPERATURE_C == 125


def test_built_wire_record_equals_the_committed_one(project, monkeypatch):
    shutil.copytree(ROOT / "cells", project / "cells")
    monkeypatch.chdir(project)
    assert cli.main(["layout", "fc_ota"]) == 0
    built = (project / "build" / "fc_ota" / "wires.txt").read_text().splitlines()
    assert built == WIRE_RECORD.read_text().splitlines()


def test_a_ring_past_its_current_is_refused():
    committed = planned_with(1.0)
    ring = sum(committed.flows[name].get("vss", 0.0) for name in committed.rows
               if committed.rows[name][0].kind == "nmos")
    scale = 1.05 * 840.0 / ring
    # the columns must still take the scaled currents, so that the ring is what is refused
    assert max(drawing.column_currents(committed).values()) * scale < 400.0
    with pytest.raises(LayoutError, match="vss ring"):
        planned_with(scale)


# RINGS
def test_rows_split_into_openings_within_the_latch_up_distance():
    tallest = 2 * (20.0 - drawing.LU_MARGIN)
    assert drawing.openings([8.0, 8.0, 8.0]) == ([3], [pytest.approx(25.8)])
    counts, heights = drawing.openings([9.0] * 6)
    assert counts == [3, 3] and max(heights) <= tallest
    # unequal rows in both orders split where the taller opening is least
    for outlines in ([14.0, 6.0, 6.0, 6.0, 14.0], [6.0, 14.0, 14.0, 6.0, 6.0]):
        counts, heights = drawing.openings(outlines)
        assert len(counts) == 2 and sum(counts) == 5 and max(heights) <= tallest
        best = min(max(sum(outlines[:cut]) + 0.6 * (cut - 1), sum(outlines[cut:])
                       + 0.6 * (len(outlines) - cut - 1)) for cut in range(1, 5)) + 0.6
        assert max(heights) == pytest.approx(best)


def test_a_row_taller_than_the_latch_up_distance_is_refused():
    with pytest.raises(LayoutError, match="tap bars"):
        drawing.openings([40.0])


# LIMITS OF THE CHECKS
def bus_plan(second_via):
    plan = draw.RowPlan("buses", (), {})
    plan.buses = [draw.Bus("ga", "top", 1.0, -1.0, 1.0, 0.0),
                  draw.Bus("gb", "top", 1.0, 0.5, 2.0, second_via)]
    return plan


def test_gate_via_pads_just_apart_and_just_too_close():
    space = draw.rule("Mn_b")
    apart = draw.METAL2_LENGTH + space
    draw.check_stubs(bus_plan(apart))
    with pytest.raises(LayoutError, match="meet on Metal2"):
        draw.check_stubs(bus_plan(apart - 0.005))
    # the same pair the other way round
    plan = bus_plan(apart - 0.005)
    plan.buses.reverse()
    with pytest.raises(LayoutError, match="meet on Metal2"):
        draw.check_stubs(plan)


def test_opening_just_within_and_just_past_the_latch_up_distance():
    tallest = 2 * (20.0 - drawing.LU_MARGIN)
    fitting = tallest - 2 * drawing.RING_GAP
    assert drawing.openings([fitting])[0] == [1]
    with pytest.raises(LayoutError, match="tap bars"):
        drawing.openings([fitting + 0.01])
    # two rows that just fit one opening, and just do not
    half = (fitting - drawing.ROW_GAP) / 2
    assert drawing.openings([half, half])[0] == [2]
    assert drawing.openings([half, half + 0.01])[0] == [1, 1]


def test_a_ring_just_within_its_current_is_drawn():
    committed = planned_with(1.0)
    ring = sum(committed.flows[name].get("vss", 0.0) for name in committed.rows
               if committed.rows[name][0].kind == "nmos")
    planned_with(0.99 * 840.0 / ring)


def test_strip_vias_take_the_most_current_of_a_net_in_either_order():
    plan = planned_with(1.0)
    strips = [key for key in plan.flows["source_1", "strips"]
              if plan.rows["source_1"][key[0]].strips[key[1]] == "fold1"][:2]
    for first, second in ((900.0, 100.0), (100.0, 900.0)):
        plan.flows["source_1", "strips"][strips[0]] = first
        plan.flows["source_1", "strips"][strips[1]] = second
        _, cuts = drawing.wiring(plan, "source_1")
        assert cuts["fold1"] == density.cuts_for("Via1", 900.0) == 3


def test_many_rows_split_as_the_full_search_does():
    generator = random.Random(5)
    tallest = 2 * (20.0 - drawing.LU_MARGIN)

    def height(group):
        return sum(group) + drawing.ROW_GAP * (len(group) - 1) + 2 * drawing.RING_GAP

    for _ in range(60):
        outlines = [round(generator.uniform(3.0, 15.0), 2) for _ in range(generator.randint(1, 10))]
        for order in (outlines, outlines[::-1]):
            searched = drawing.openings(order)
            balanced = drawing.balanced_openings(order, height, tallest)
            assert len(balanced[0]) == len(searched[0]), order
            assert max(balanced[1]) == pytest.approx(max(searched[1])), order
    counts, heights = drawing.openings([9.0] * 60)
    assert counts == [3] * 20 and max(heights) <= tallest
    with pytest.raises(LayoutError, match="tap bars"):
        drawing.openings([9.0] * 59 + [40.0])
