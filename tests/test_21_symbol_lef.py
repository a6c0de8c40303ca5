import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as kdb
import pytest

from siktafold.topologies import fc_ota
from siktafold.topologies.parts import Pin
from siktafold.views import lef, symbol

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "views"
ORDER = ["vdd", "vss", "inp", "inn", "out", "ibias"]

# GDS layers of the kit's metals, from its layer map
DRAWING = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
           "Metal5": (67, 0)}
PIN = {name: (number, 2) for name, (number, _) in DRAWING.items()}
TEXT = {name: (number, 25) for name, (number, _) in DRAWING.items()}


def run_cli(folder, *args):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "siktafold", *args], cwd=folder,
                          capture_output=True, text=True, env=environment)


# SYMBOL
def symbol_pins(text):
    return re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) dir=(\S+)\}", text, re.MULTILINE)


@pytest.fixture
def with_cells(project):
    shutil.copytree(ROOT / "cells", project / "cells")
    return project


def test_symbol_pins_read_back_in_the_schematic_order(with_cells):
    result = run_cli(with_cells, "symbol", "fc_ota")
    assert result.returncode == 0, result.stderr
    built = (with_cells / "build" / "views" / "fc_ota.sym").read_text()

    assert symbol_pins(built) == [("vdd", "inout"), ("vss", "inout"), ("inp", "in"),
                                  ("inn", "in"), ("out", "out"), ("ibias", "in")]
    assert built.startswith("v {xschem version=3.4.7 file_version=1.2\n")
    assert 'format="@name @pinlist @symname"' in built and "type=subcircuit" in built
    assert built == (ROOT / "views" / "fc_ota.sym").read_text()


def test_schematic_and_topology_list_the_same_ports():
    assert symbol.subckt_ports(ROOT / "cells" / "fc_ota.spice", "fc_ota") == ORDER
    assert [pin.name for pin in fc_ota.PINS] == ORDER


def test_subckt_line_with_continuation_and_parameters(tmp_path):
    path = tmp_path / "probe.spice"
    path.write_text(".subckt other a b\n.ends\n.SUBCKT fc_ota vdd vss\n+ inp inn out ibias "
                    "gain=2\n.ends\n")
    assert symbol.subckt_ports(path, "fc_ota") == ORDER


def xschem_netlist(folder, symbol_text):
    """The SPICE netlist that xschem writes of the case schematic around the given symbol."""
    (folder / "home" / ".xschem").mkdir(parents=True)
    (folder / "fc_ota.sym").write_text(symbol_text)
    shutil.copy(CASES / "symbol_place.sch", folder / "symbol_place.sch")
    (folder / "xschemrc").write_text(
        f"set XSCHEM_LIBRARY_PATH {folder}:${{XSCHEM_SHAREDIR}}/xschem_library/devices\n")
    (folder / "netlist").mkdir()
    # xschem leaves without a netlist, and exits 1, when HOME has no .xschem folder
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "-o", str(folder / "netlist"), "--rcfile",
         str(folder / "xschemrc"), "-l", str(folder / "xschem.log"),
         str(folder / "symbol_place.sch")],
        capture_output=True, text=True, timeout=120, env=dict(os.environ, HOME=str(folder / "home")))
    assert result.returncode == 0, (result.stdout, result.stderr)
    log = (folder / "xschem.log").read_text()
    assert "Error" not in log, log
    return (folder / "netlist" / "symbol_place.spice").read_text()


def test_xschem_netlists_the_symbol_in_the_schematic_order(tmp_path):
    netlist = xschem_netlist(tmp_path, (ROOT / "views" / "fc_ota.sym").read_text())
    instances = [line for line in netlist.splitlines() if line.startswith("x1 ")]
    assert instances == ["x1 vdd vss inp inn out ibias fc_ota"]


def test_xschem_shows_a_symbol_with_two_pins_swapped(tmp_path):
    text = (ROOT / "views" / "fc_ota.sym").read_text()
    first = re.search(r"^B 5 .*name=inp .*$", text, re.MULTILINE).group(0)
    second = re.search(r"^B 5 .*name=inn .*$", text, re.MULTILINE).group(0)
    swapped = text.replace(first, "\0").replace(second, first).replace("\0", second)
    netlist = xschem_netlist(tmp_path, swapped)
    assert "x1 vdd vss inn inp out ibias fc_ota" in netlist.splitlines()


@pytest.mark.parametrize("damage, message", [
    ("missing", "cannot read the schematic"),
    ("no_subckt", "no .subckt line for fc_ota"),
    ("five_ports", ".subckt fc_ota has 5 ports"),
    ("seven_ports", ".subckt fc_ota has 7 ports"),
    ("swapped", ".subckt fc_ota lists vdd vss inn inp out ibias, and the topology vdd vss inp"),
])
def test_symbol_refuses_a_bad_schematic_and_writes_nothing(with_cells, damage, message):
    path = with_cells / "cells" / "fc_ota.spice"
    text = path.read_text()
    line = ".subckt fc_ota vdd vss inp inn out ibias"
    assert line in text
    if damage == "missing":
        path.unlink()
    elif damage == "no_subckt":
        path.write_text(text.replace(line, "* " + line))
    elif damage == "five_ports":
        path.write_text(text.replace(line, ".subckt fc_ota vdd vss inp inn out"))
    elif damage == "seven_ports":
        path.write_text(text.replace(line, line + " vref"))
    else:
        path.write_text(text.replace(line, ".subckt fc_ota vdd vss inn inp out ibias"))
    result = run_cli(with_cells, "symbol", "fc_ota")

    assert result.returncode == 2
    assert f"cells/fc_ota.spice: {message}" in result.stderr
    assert not (with_cells / "build").exists()


# LEF OF THE BUILT LAYOUT
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """A project copy with the committed fc_ota drawn and its LEF written."""
    folder = tmp_path_factory.mktemp("drawn")
    for name in ("pyproject.toml", "designs", "cells"):
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name)
        else:
            shutil.copy(source, folder / name)
    for args in (("layout", "fc_ota"), ("lef", "fc_ota")):
        result = run_cli(folder, *args)
        assert result.returncode == 0, result.stderr
    return folder


def lef_macro(text):
    """ORIGIN, SIZE, each pin's direction, use and port shapes, and the obstructions."""
    origin = tuple(map(float, re.search(r"^\s*ORIGIN (\S+) (\S+) ;", text, re.MULTILINE).groups()))
    size = tuple(map(float, re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.MULTILINE).groups()))
    pins = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.MULTILINE | re.DOTALL):
        pins[name] = {"direction": re.search(r"DIRECTION (\S+) ;", body).group(1),
                      "use": re.search(r"USE (\S+) ;", body).group(1),
                      "shapes": shapes(body)}
    obstructions = shapes(re.search(r"^  OBS\n(.*?)^  END$", text, re.MULTILINE | re.DOTALL)
                          .group(1))
    return origin, size, pins, obstructions


def shapes(body):
    found, metal = [], None
    for line in body.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            metal = words[1]
        elif words[:1] == ["RECT"]:
            found.append((metal, kdb.DBox(*map(float, words[1:5]))))
    return found


def test_built_lef_equals_the_committed_one(drawn):
    built = (drawn / "build" / "views" / "fc_ota.lef").read_text()
    assert built == (ROOT / "views" / "fc_ota.lef").read_text()


def test_size_and_origin_are_the_cell_bounding_box(drawn):
    layout = kdb.Layout()
    layout.read(str(drawn / "build" / "gds" / "fc_ota.gds"))
    box = layout.cell("fc_ota").dbbox()
    origin, size, _, _ = lef_macro((drawn / "build" / "views" / "fc_ota.lef").read_text())

    assert origin == pytest.approx((-box.left, -box.bottom), abs=1e-6)
    assert size == pytest.approx((box.width(), box.height()), abs=1e-6)


def test_every_pin_has_a_port_on_its_labelled_metal(drawn):
    layout = kdb.Layout()
    layout.read(str(drawn / "build" / "gds" / "fc_ota.gds"))
    top = layout.cell("fc_ota")
    _, _, pins, _ = lef_macro((drawn / "build" / "views" / "fc_ota.lef").read_text())
    assert list(pins) == ORDER

    expected = {"vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"),
                "inp": ("INPUT", "SIGNAL"), "inn": ("INPUT", "SIGNAL"),
                "out": ("OUTPUT", "SIGNAL"), "ibias": ("INPUT", "SIGNAL")}
    for name, pin in pins.items():
        assert (pin["direction"], pin["use"]) == expected[name]
        assert pin["shapes"], name
        for metal, box in pin["shapes"]:
            drawn_metal = kdb.Region(top.begin_shapes_rec(layout.layer(*DRAWING[metal])))
            port = kdb.Region(box.to_itype(layout.dbu))
            assert (port - drawn_metal).is_empty(), (name, metal, box)
            labels = [shape.text for shape in top.shapes(layout.layer(*TEXT[metal])).each()
                      if shape.is_text() and shape.text_string == name]
            assert any(box.contains(kdb.DPoint(label.x, label.y) * layout.dbu)
                       for label in labels), (name, metal)


def test_all_metal_lies_under_a_pin_or_an_obstruction(drawn):
    layout = kdb.Layout()
    layout.read(str(drawn / "build" / "gds" / "fc_ota.gds"))
    top = layout.cell("fc_ota")
    _, _, pins, obstructions = lef_macro((drawn / "build" / "views" / "fc_ota.lef").read_text())
    covered = [*obstructions, *(shape for pin in pins.values() for shape in pin["shapes"])]
    for metal, layer in DRAWING.items():
        cover = kdb.Region([box.to_itype(layout.dbu) for name, box in covered if name == metal])
        bare = kdb.Region(top.begin_shapes_rec(layout.layer(*layer))) - cover
        assert bare.is_empty(), (metal, bare.bbox())


def test_lef_needs_neither_sizes_nor_schematic(drawn, tmp_path):
    (tmp_path / "designs").mkdir()
    shutil.copy(ROOT / "pyproject.toml", tmp_path / "pyproject.toml")
    (tmp_path / "build" / "gds").mkdir(parents=True)
    shutil.copy(drawn / "build" / "gds" / "fc_ota.gds", tmp_path / "build" / "gds")
    result = run_cli(tmp_path, "lef", "fc_ota")

    assert result.returncode == 0, result.stderr
    assert (tmp_path / "build" / "views" / "fc_ota.lef").read_text() == \
        (drawn / "build" / "views" / "fc_ota.lef").read_text()


def damaged_copy(source, target, damage):
    layout = kdb.Layout()
    layout.read(str(source))
    top = layout.cell("fc_ota")
    texts = top.shapes(layout.layer(*TEXT["Metal3"]))
    boxes = top.shapes(layout.layer(*PIN["Metal3"]))
    label = next(shape for shape in texts.each() if shape.text_string == "inp")
    place = label.text.trans.disp
    pin = next(shape for shape in boxes.each() if shape.box.contains(kdb.Point(place.x, place.y)))
    if damage == "no_labels":
        for number in (TEXT["Metal1"], TEXT["Metal3"]):
            top.shapes(layout.layer(*number)).clear()
    elif damage == "one_label":
        texts.erase(label)
    elif damage == "label_on_no_metal":
        away = kdb.Vector(0, -pin.box.bottom - 5000)
        label.text = label.text.moved(away)
        pin.box = pin.box.moved(away)
    target.parent.mkdir(parents=True, exist_ok=True)
    if damage == "garbled":
        target.write_bytes(source.read_bytes()[:2000])
    else:
        layout.write(str(target))


@pytest.mark.parametrize("damage, message", [
    ("missing", "no layout"),
    ("garbled", "cannot read the GDS"),
    ("no_labels", r"the Metal1 pin shape at \(-1, [0-9.]+; 1, [0-9.]+\) carries no label"),
    ("one_label", r"the Metal3 pin shape at \(-1.945, [0-9.]+; -1.655, [0-9.]+\) carries no label"),
    ("label_on_no_metal", r"the pin inp at \(-1.945, -5; -1.655, -4\) lies on no Metal3"),
])
def test_lef_refuses_a_bad_layout_and_writes_nothing(drawn, tmp_path, damage, message):
    (tmp_path / "designs").mkdir()
    shutil.copy(ROOT / "pyproject.toml", tmp_path / "pyproject.toml")
    gds = tmp_path / "build" / "gds" / "fc_ota.gds"
    if damage != "missing":
        damaged_copy(drawn / "build" / "gds" / "fc_ota.gds", gds, damage)
    result = run_cli(tmp_path, "lef", "fc_ota")

    assert result.returncode == 2
    assert re.search(f"build/gds/fc_ota.gds: {message}", result.stderr), result.stderr
    assert not (tmp_path / "build" / "views").exists()
    assert list(tmp_path.rglob("*.lef*")) == []


# LEF OF A SMALL CASE
PROBE = SimpleNamespace(NAME="probe", PINS=(Pin("vdd", "supply", ""), Pin("a", "input", ""),
                                             Pin("b", "output", "")))


def probe_gds(path, pins=True, labels=True, extra=()):
    """Metal1 rail with the vdd pin, a Metal2 wire with pin a, a Metal3 wire with pin b, and a
    Metal5 plate with no pin; nothing on Metal4."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")

    def draw(layer, box):
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))

    draw(DRAWING["Metal1"], (-2, -1, 8, 0))
    draw(DRAWING["Metal2"], (0, 1, 6, 3))
    draw(DRAWING["Metal3"], (0, 4, 2, 7))
    draw(DRAWING["Metal5"], (6, 5, 8, 7))
    for metal, name, box in (("Metal1", "vdd", (-2, -1, 0, 0)), ("Metal2", "a", (5, 1, 6, 3)),
                             ("Metal3", "b", (0, 6, 2, 7)), *extra):
        if pins:
            draw(PIN[metal], box)
        if labels:
            centre = kdb.DBox(*box).center()
            top.shapes(layout.layer(*TEXT[metal])).insert(kdb.DText(name, centre.x, centre.y))
    layout.write(str(path))
    return path


def test_small_case_abstract(tmp_path):
    path = probe_gds(tmp_path / "probe.gds")
    abstract = lef.read(path, PROBE)
    origin, size, pins, obstructions = lef_macro(lef.render(abstract, PROBE, "probe.gds"))

    # the box runs from (-2, -1) to (8, 7)
    assert origin == (2, 1) and size == (10, 8)
    assert {name: [(metal, box.left, box.bottom, box.right, box.top)
                   for metal, box in pin["shapes"]] for name, pin in pins.items()} == {
        "vdd": [("Metal1", -2, -1, 0, 0)], "a": [("Metal2", 5, 1, 6, 3)],
        "b": [("Metal3", 0, 6, 2, 7)]}
    # Metal1, Metal2, Metal3 and Metal5 are drawn, Metal4 is not
    assert sorted({metal for metal, _ in obstructions}) == ["Metal1", "Metal2", "Metal3",
                                                              "Metal5"]
    # each wire's box less its pin is one rectangle, and the plate is its own
    assert sorted((metal, box.left, box.bottom, box.right, box.top)
                  for metal, box in obstructions) == [
        ("Metal1", 0, -1, 8, 0), ("Metal2", 0, 1, 5, 3), ("Metal3", 0, 4, 2, 6),
        ("Metal5", 6, 5, 8, 7)]


@pytest.mark.parametrize("pins, labels, extra, message", [
    (False, False, (), "no labelled pin shape for vdd, a, b"),
    (True, False, (), "carries no label"),
    (False, True, (), "the label vdd at (-1, -0.5) has no pin shape on Metal1"),
    (True, True, (("Metal4", "b", (3, 3, 4, 4)),), "the pin b at (3, 3; 4, 4) lies on no Metal4"),
    (True, True, (("Metal3", "c", (0, 4, 2, 5)),), "labelled c, which is no port of probe"),
])
def test_small_case_refusals(tmp_path, pins, labels, extra, message):
    path = probe_gds(tmp_path / "probe.gds", pins, labels, extra)
    with pytest.raises(lef.LefError) as caught:
        lef.read(path, PROBE)
    assert str(caught.value).startswith(f"{path}: ")
    assert message in str(caught.value)


def test_second_pin_shape_is_one_more_port(tmp_path):
    path = probe_gds(tmp_path / "probe.gds", extra=(("Metal3", "a", (0, 4, 2, 5)),))
    abstract = lef.read(path, PROBE)
    assert [port.metal for port in abstract.pins["a"]] == ["Metal2", "Metal3"]


def test_label_on_no_metal_at_all(tmp_path):
    path = probe_gds(tmp_path / "probe.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    layout.cell("probe").shapes(layout.layer(*TEXT["Metal2"])).insert(kdb.DText("a", 3, 6))
    layout.write(str(path))
    with pytest.raises(lef.LefError, match=r"the label a at \(3, 6\) lies on no Metal2"):
        lef.read(path, PROBE)


def test_pin_under_the_metal_above_is_refused(tmp_path):
    path = probe_gds(tmp_path / "probe.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    # a Metal2 strap over the vdd rail's pin leaves no way down to it
    layout.cell("probe").shapes(layout.layer(*DRAWING["Metal2"])).insert(kdb.DBox(-2, -1, 0, 3))
    layout.write(str(path))
    with pytest.raises(lef.LefError, match="vdd .* lies under the Metal2 obstruction"):
        lef.read(path, PROBE)


def test_pin_beside_the_metal_above_is_reached(tmp_path):
    path = probe_gds(tmp_path / "probe.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    # the strap ends where the pin begins, so it abuts and does not cover
    layout.cell("probe").shapes(layout.layer(*DRAWING["Metal2"])).insert(kdb.DBox(0, -1, 1, 3))
    layout.write(str(path))
    assert lef.read(path, PROBE).obstructions["Metal2"]
