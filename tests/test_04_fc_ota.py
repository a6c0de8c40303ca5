import dataclasses
import os
import subprocess
import sys
import types
from pathlib import Path

import klayout.db as db
import pytest

from siktafold import currents, sizes
from siktafold.errors import LayoutError
from siktafold.layout import fc_ota as drawing
from siktafold.layout import readback
from siktafold.layout.rules import layer
from siktafold.topologies import fc_ota as topology

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout"
SIZES = {
    "committed": ROOT / "designs" / "fc_ota" / "sizes.toml",
    "other": CASES / "sizes_other.toml",
}
PIN_METALS = ("Metal1", "Metal2", "Metal3")
CURRENTS = ROOT / "designs" / "fc_ota" / "currents.toml"


@pytest.fixture(scope="module", params=sorted(SIZES))
def built(request, tmp_path_factory):
    table = sizes.load(SIZES[request.param], topology)
    path = tmp_path_factory.mktemp(request.param) / "fc_ota.gds"
    drawing.write_gds(table, currents.load(CURRENTS, topology), path)
    layout = db.Layout()
    layout.read(str(path))
    return table, layout, path


def region(layout, name):
    number, datatype = layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index))


def top_texts(layout, name):
    number, datatype = layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    return [shape.text for shape in layout.top_cell().shapes(index).each() if shape.is_text()]


def gate_nets(layout):
    """Each gate area (GatPoly over Activ) with the name of the net on its poly."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))
    names = {}
    for name in ("GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Via1.drawing",
                 "Metal2.drawing", "Via2.drawing", "Metal3.drawing"):
        number, datatype = layer(name)
        names[name] = extractor.make_polygon_layer(layout.layer(number, datatype), name)
    for metal in PIN_METALS:
        number, datatype = layer(f"{metal}.text")
        texts = extractor.make_text_layer(layout.layer(number, datatype), f"{metal}.text")
        extractor.connect(names[f"{metal}.drawing"], texts)
    stack = ("GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Via1.drawing",
             "Metal2.drawing", "Via2.drawing", "Metal3.drawing")
    for name in stack:
        extractor.connect(names[name])
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(names[lower], names[upper])
    extractor.extract_netlist()

    gates = region(layout, "GatPoly.drawing") & region(layout, "Activ.drawing")
    found = []
    for polygon in gates.each():
        centre = polygon.bbox().center()
        net = extractor.probe_net(names["GatPoly.drawing"], centre)
        found.append((net.name if net is not None else None, polygon))
    return found


def test_all_pins_labelled_in_top_cell(built):
    _, layout, _ = built
    for pin in topology.PINS:
        placed = False
        for metal in PIN_METALS:
            for text in top_texts(layout, f"{metal}.text"):
                if text.string != pin.name:
                    continue
                point = db.Point(text.x, text.y)
                pins = region(layout, f"{metal}.pin")
                wires = region(layout, f"{metal}.drawing")
                probe = db.Region(db.Box(point, point).enlarged(1))
                placed = placed or (not (pins & probe).is_empty()
                                    and not (wires & probe).is_empty())
        assert placed, f"no pin shape with the label {pin.name} on metal in the top cell"


def test_input_pair_common_centroid(built):
    table, layout, _ = built
    gates = gate_nets(layout)
    halves = {}
    for net, polygon in gates:
        if net in ("inp", "inn"):
            halves.setdefault(net, []).append(polygon)
    fingers = table["MIN1"].fingers
    assert len(halves.get("inp", [])) == fingers and len(halves.get("inn", [])) == fingers

    def centroid(polygons):
        xs = [polygon.bbox().center().x for polygon in polygons]
        ys = [polygon.bbox().center().y for polygon in polygons]
        return sum(xs) / len(xs) * layout.dbu, sum(ys) / len(ys) * layout.dbu

    first, second = centroid(halves["inp"]), centroid(halves["inn"])
    assert abs(first[0] - second[0]) <= 0.005 and abs(first[1] - second[1]) <= 0.005, \
        f"centroids of MIN1 {first} and MIN2 {second} differ"


def test_gate_area_matches_sizes(built):
    table, layout, _ = built
    area = {}
    for net, polygon in gate_nets(layout):
        area[net] = area.get(net, 0) + polygon.area() * layout.dbu ** 2
    for name in ("MIN1", "MIN2"):
        entry, size = topology.device(name), table[name]
        assert area[entry.gate] == pytest.approx(size.w * size.l, rel=1e-6)


def gates_by_net(layout):
    found = {}
    for net, polygon in gate_nets(layout):
        found.setdefault(net, []).append(polygon.bbox().to_dtype(layout.dbu))
    return found


def test_booster_gate_area_matches_sizes(built):
    table, layout, _ = built
    area = {}
    for net, boxes in gates_by_net(layout).items():
        area[net] = sum(box.area() for box in boxes)
    for index in (1, 2):
        gated = {f"low{index}": [f"MGS{index}"], f"gd{index}": [f"MGL{index}", f"MGK{index}"],
                 f"g{index}": [f"MNC{index}"]}
        for net, names in gated.items():
            expected = sum(table[name].w * table[name].l for name in names)
            assert area[net] == pytest.approx(expected, rel=1e-6), net
    assert area["vref"] == pytest.approx(2 * table["MGR1"].w * table["MGR1"].l, rel=1e-6)


def test_boosters_are_mirror_images(built):
    _, layout, _ = built
    gates = gates_by_net(layout)
    for first, second in (("g1", "g2"), ("low1", "low2"), ("gd1", "gd2"), ("vref", "vref")):
        mirrored = sorted((-box.right, box.bottom, -box.left, box.top) for box in gates[first])
        own = sorted((box.left, box.bottom, box.right, box.top) for box in gates[second])
        assert len(mirrored) == len(own), f"{first} and {second}"
        for image, box in zip(mirrored, own):
            assert image == pytest.approx(box, abs=0.005), f"{first} and {second}"


def test_each_booster_on_its_cascode_side(built):
    _, layout, _ = built
    gates = gates_by_net(layout)
    for net in ("g1", "low1", "gd1"):
        assert all(box.right < 0 for box in gates[net]), f"a gate on {net} right of the middle"
    for net in ("g2", "low2", "gd2"):
        assert all(box.left > 0 for box in gates[net]), f"a gate on {net} left of the middle"


def test_garbled_sizes_fail_and_write_nothing(tmp_path):
    (tmp_path / "pyproject.toml").write_text("")
    (tmp_path / "designs").mkdir()
    garbled = CASES / "sizes_garbled.toml"
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    run = subprocess.run([sys.executable, "-m", "siktafold", "layout", "fc_ota", "--sizes",
                          str(garbled)], cwd=tmp_path, env=environment, capture_output=True,
                         text=True)
    assert run.returncode != 0
    assert str(garbled) in run.stderr
    assert not (tmp_path / "build" / "gds" / "fc_ota.gds").exists()


def test_mirror_refuses_partners_of_other_sizes():
    table = sizes.load(SIZES["committed"], topology)
    left = drawing.orient(drawing.fingers_of(table, "MGS1"))
    assert {item.device for item in drawing.mirrored(table, left)} == {"MGS2"}
    size = table["MGS2"]
    for fingers in (size.fingers + 1, size.fingers - 1):
        other = dataclasses.replace(size, fingers=fingers, w=size.finger_width * fingers)
        with pytest.raises(LayoutError, match="MGS2"):
            drawing.mirrored(dict(table, MGS2=other), left)


def test_partners_pair_the_two_halves():
    devices, nets = drawing.partners()
    assert devices["MNC1"] == "MNC2" and devices["MGS1"] == "MGS2" and devices["MGK1"] == "MGK2"
    assert {nets[net] for net in ("g1", "low1", "gs1", "gr1", "gd1", "gt1", "mir")} == \
        {"g2", "low2", "gs2", "gr2", "gd2", "gt2", "out"}
    assert all(nets[net] == net for net in ("vref", "vbnc", "ibias", "vbp", "vdd", "vss"))


def test_sizes_cases_exist():
    for path in (*SIZES.values(), CASES / "sizes_garbled.toml"):
        assert path.is_file(), f"{path} is missing"


def test_fingers_read_back(built):
    table, _, path = built
    assert readback.compare(readback.extract_fingers(path), table, topology) == []


def test_readback_sees_other_finger_count(built):
    table, _, path = built
    size = table["MIN1"]
    other = dataclasses.replace(size, finger_width=size.finger_width / 2, fingers=size.fingers * 2)
    assert other.w == size.w
    changed = dict(table, MIN1=other, MIN2=other)
    problems = readback.compare(readback.extract_fingers(path), changed, topology)
    assert any(problem.startswith("MIN1:") for problem in problems)
    assert any(problem.startswith("MIN2:") for problem in problems)
    with pytest.raises(LayoutError):
        readback.check(path, changed, topology)


def test_readback_sees_booster_finger_count(built):
    table, _, path = built
    size = table["MGS1"]
    other = dataclasses.replace(size, finger_width=size.finger_width / 2, fingers=size.fingers * 2)
    problems = readback.compare(readback.extract_fingers(path), dict(table, MGS1=other), topology)
    assert problems and all(problem.startswith("MGS1:") for problem in problems)
    with pytest.raises(LayoutError, match="MGS1"):
        readback.check(path, dict(table, MGS1=other), topology)


@pytest.mark.parametrize("name", ["MB8", "MGK2", "MGC1", "MGT2", "MGN1"])
def test_readback_misses_no_device(built, name):
    table, _, path = built
    entry = topology.device(name)
    ends = frozenset((entry.drain, entry.source))
    fingers = [finger for finger in readback.extract_fingers(path)
               if (finger.gate, finger.ends) != (entry.gate, ends)]
    problems = readback.compare(fingers, table, topology)
    assert problems == [f"{name}: 0 fingers drawn, {table[name].fingers} sized"]


def test_readback_refuses_devices_it_cannot_tell_apart(built):
    table, _, path = built
    devices = [dataclasses.replace(entry, drain="gs1", gate="low1", source="gt1")
               if entry.name == "MGS2" else entry for entry in topology.DEVICES]
    twin = types.SimpleNamespace(NAME=topology.NAME, DEVICES=tuple(devices))
    with pytest.raises(LayoutError, match="MGS1 and MGS2"):
        readback.compare(readback.extract_fingers(path), table, twin)


def test_readback_refuses_missing_or_garbled_layout(tmp_path, built):
    table = built[0]
    with pytest.raises(LayoutError, match="no such layout"):
        readback.check(tmp_path / "absent.gds", table, topology)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is no layout\n" * 10)
    with pytest.raises(LayoutError, match="garbled.gds"):
        readback.check(garbled, table, topology)



def test_fingers_command_refuses_a_regrouped_cascode(tmp_path, monkeypatch, capsys):
    from siktafold import cli

    (tmp_path / "pyproject.toml").write_text((ROOT / "pyproject.toml").read_text())
    (tmp_path / "designs" / "fc_ota").mkdir(parents=True)
    committed = SIZES["committed"].read_text()
    (tmp_path / "designs" / "fc_ota" / "sizes.toml").write_text(committed)
    (tmp_path / "designs" / "fc_ota" / "currents.toml").write_text(CURRENTS.read_text())
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "fc_ota.spice").write_text((ROOT / "cells" / "fc_ota.spice").read_text())
    monkeypatch.chdir(tmp_path)
    assert cli.main(["layout", "fc_ota"]) == 0
    assert cli.main(["fingers", "fc_ota"]) == 0

    # the same total width of a matched pair in more fingers, the fewest whose width stays on
    # the 10 nm grid: the NMOS cascodes where their width allows, else the next pair that does
    table = sizes.load(SIZES["committed"], topology)
    for first, second in (("MNC1", "MNC2"), ("MNM1", "MNM2"), ("MPC1", "MPC2")):
        device = table[first]
        steps = round(device.w * 100)
        count = next((count for count in range(device.fingers + 1, steps + 1)
                      if steps % count == 0 and steps // count >= 30), None)
        if count is not None:
            break
    assert count is not None, "no matched pair of the committed sizes can be regrouped"
    text = committed
    for name in (first, second):
        group = topology.device(name).group
        old = (f"[device.{name}]  # {group}\nw = {device.w:g}\nl = {device.l:g}\n"
               f"finger_width = {device.finger_width:g}\nfingers = {device.fingers}")
        new = (f"[device.{name}]  # {group}\nw = {device.w:g}\nl = {device.l:g}\n"
               f"finger_width = {steps // count / 100:g}\nfingers = {count}")
        assert old in text
        text = text.replace(old, new)
    regrouped = tmp_path / "regrouped.toml"
    regrouped.write_text(text)
    assert cli.main(["layout", "fc_ota", "--sizes", str(regrouped)]) == 0
    capsys.readouterr()
    assert cli.main(["fingers", "fc_ota"]) == 2
    assert first in capsys.readouterr().err


def test_layout_picture_of_the_built_gds(built, tmp_path):
    from siktafold.layout import plot

    _, _, path = built
    picture = plot.save_image(path, tmp_path / "layout.png", 200, 200)
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_layout_picture_refuses_a_missing_or_garbled_gds(tmp_path):
    from siktafold.layout import plot

    with pytest.raises(LayoutError, match="no such layout"):
        plot.save_image(tmp_path / "absent.gds", tmp_path / "layout.png")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is no layout\n" * 10)
    with pytest.raises(LayoutError, match="garbled.gds"):
        plot.save_image(garbled, tmp_path / "layout.png")
    assert not (tmp_path / "layout.png").exists()
