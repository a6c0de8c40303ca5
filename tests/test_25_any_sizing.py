import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from siktafold import cli, currents, sizes
from siktafold.errors import LayoutError
from siktafold.layout import fc_ota as drawing
from siktafold.layout import fingerprint, readback
from siktafold.layout.rules import layer
from siktafold.topologies import fc_ota as topology

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout"
CURRENTS = ROOT / "designs" / "fc_ota" / "currents.toml"
SIZES = {
    "committed": ROOT / "designs" / "fc_ota" / "sizes.toml",
    "sizing_fc_ota": ROOT / "runs" / "sizing" / "fc_ota" / "sizes.toml",
    "light_load": ROOT / "runs" / "sizing" / "light_load" / "sizes.toml",
    "heavy_load": ROOT / "runs" / "sizing" / "heavy_load" / "sizes.toml",
    "long": CASES / "sizes_long.toml",
}


def drawn(name):
    table = sizes.load(SIZES[name], topology)
    layout, top, plan = drawing.build(table, currents.load(CURRENTS, topology))
    return table, layout, top, plan


@pytest.fixture(scope="module", params=sorted(SIZES))
def case(request):
    return request.param, *drawn(request.param)


# COMMITTED LAYOUT
def test_committed_layout_keeps_every_layer(tmp_path):
    table = sizes.load(SIZES["committed"], topology)
    path = tmp_path / "fc_ota.gds"
    drawing.write_gds(table, currents.load(CURRENTS, topology), path)
    record = fingerprint.read_table(CASES / "committed_layers.txt")
    assert fingerprint.digests(path) == record


def test_digests_see_one_added_box_on_its_own_layer(tmp_path):
    table = sizes.load(SIZES["committed"], topology)
    path = tmp_path / "fc_ota.gds"
    layout, top, _ = drawing.build(table, currents.load(CURRENTS, topology))
    layout.write(str(path))
    before = fingerprint.digests(path)
    number, datatype = layer("Metal2.drawing")
    top.shapes(layout.layer(number, datatype)).insert(db.DBox(0.0, -50.0, 0.29, -49.0))
    layout.write(str(path))
    after = fingerprint.digests(path)
    changed = {key for key in before if before[key] != after[key]}
    assert changed == {f"{number}/{datatype}"}


def test_digests_refuse_a_missing_or_garbled_layout(tmp_path):
    with pytest.raises(LayoutError, match="no such layout"):
        fingerprint.digests(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(LayoutError):
        fingerprint.digests(garbled)


def test_digest_table_refuses_garbled_lines(tmp_path):
    path = tmp_path / "layers.txt"
    path.write_text("10/0 abc\n")
    with pytest.raises(LayoutError, match="not a layer"):
        fingerprint.read_table(path)
    path.write_text("# only a comment\n")
    with pytest.raises(LayoutError, match="no layer"):
        fingerprint.read_table(path)


# PROPORTIONS
def test_every_sizing_draws_within_the_bounds(case):
    name, table, _, top, _ = case
    measured = drawing.proportions(table, top)
    print(f"{name}: {measured.width:.1f} um by {measured.height:.1f} um, box {measured.box:.0f} "
          f"um2, gate {measured.gate_area:.0f} um2, aspect {measured.aspect:.2f}, box to gate "
          f"{measured.box_to_gate:.2f}")
    assert measured.problems() == []


def test_every_sizing_reads_back_its_fingers(case, tmp_path):
    _, table, layout, _, _ = case
    path = tmp_path / "fc_ota.gds"
    layout.write(str(path))
    assert readback.compare(readback.extract_fingers(path), table, topology) == []


def test_committed_proportions_as_recorded():
    table, kept, top, _ = drawn("committed")
    measured = drawing.proportions(table, top)
    assert (measured.width, measured.height) == pytest.approx((62.3, 117.6), abs=0.05)


@pytest.mark.parametrize("width, height", [(10.0, 30.0), (30.0, 10.0)])
def test_proportions_at_and_just_past_the_aspect_bound(width, height):
    area = width * height / drawing.BOX_MOST
    assert drawing.Proportions(width, height, area).problems() == []
    longer = (width * 1.01, height) if width > height else (width, height * 1.01)
    problems = drawing.Proportions(*longer, area * 1.01).problems()
    assert len(problems) == 1 and "aspect" in problems[0]


def test_proportions_just_past_the_box_bound():
    area = 100.0 / drawing.BOX_MOST
    assert drawing.Proportions(10.0, 10.0, area).problems() == []
    problems = drawing.Proportions(10.0, 10.0, area * 0.99).problems()
    assert len(problems) == 1 and "gate area" in problems[0]


def test_proportions_refuse_an_empty_cell_or_no_gate_area():
    layout = db.Layout()
    with pytest.raises(LayoutError, match="empty"):
        drawing.proportions({}, layout.create_cell("empty"))
    table = sizes.load(SIZES["committed"], topology)
    kept, top, _ = drawing.build(table, currents.load(CURRENTS, topology))
    none = {name: size.__class__(0.0, size.l, size.finger_width, 0) for name, size in table.items()}
    with pytest.raises(LayoutError, match="no gate area"):
        drawing.proportions(none, top)


# FOLDING
def test_long_case_is_the_written_one(tmp_path):
    script = CASES / "make_sizes_long.py"
    copy = tmp_path / "tests" / "cases" / "layout"
    copy.mkdir(parents=True)
    shutil.copy(script, copy / script.name)
    (tmp_path / "designs" / "fc_ota").mkdir(parents=True)
    shutil.copy(SIZES["committed"], tmp_path / "designs" / "fc_ota" / "sizes.toml")
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "src")}
    subprocess.run([sys.executable, str(copy / script.name)], check=True, env=environment)
    assert (copy / "sizes_long.toml").read_text() == SIZES["long"].read_text()
    table = sizes.load(SIZES["long"], topology)
    assert (table["MNC1"].fingers, table["MNC1"].finger_width) == (151, 0.69)
    assert table["MNC2"] == table["MNC1"]
    assert table["MTAIL"].fingers == 103
    reference = table[topology.REFERENCES["MTAIL"]]
    assert (table["MTAIL"].finger_width, table["MTAIL"].l) == (reference.finger_width,
                                                                reference.l)


def test_long_rows_fold_near_the_target(case):
    name, _, _, _, plan = case
    widest = max(row.width for row in plan.plans.values())
    assert widest <= plan.target * drawing.FOLD_SLACK * drawing.TAIL_SLACK + 2.0, name
    if name == "long":
        assert sum(row.startswith("mirror") for row in plan.rows) > 1
        assert sum(row.startswith("tail") for row in plan.rows) > 2


def test_committed_rows_do_not_fold_further():
    _, _, _, plan = drawn("committed")
    assert sorted(plan.rows) == sorted(["pair_0", "pair_1", "mirror", "tail_0", "tail_1",
                                        "source_0", "source_1", "source_2", "source_3",
                                        "pcascode_0", "pcascode_1"])


def test_rows_stack_in_number_order(case):
    _, _, _, _, plan = case
    for names in drawing.stacking(plan):
        for group in {name.split("_")[0] for name in names}:
            numbers = [int(name.partition("_")[2] or -1) for name in names
                       if name.split("_")[0] == group]
            assert numbers == sorted(numbers)


# CURRENTS
def test_a_sizing_with_larger_currents_is_refused():
    table = sizes.load(SIZES["long"], topology)
    larger = {name: 4.0 * value for name, value in currents.load(CURRENTS, topology).items()}
    with pytest.raises(LayoutError, match="carries"):
        drawing.build(table, larger)


# SIGN-OFF
def test_sizing_run_passes_drc_and_lvs(project, monkeypatch):
    if shutil.which("signoff") is None:
        pytest.fail("the signoff command is not installed")
    shutil.copytree(ROOT / "cells", project / "cells")
    monkeypatch.chdir(project)
    folder = project / "build" / "study"
    assert cli.main(["netlist", "fc_ota", "--sizes", str(SIZES["sizing_fc_ota"]),
                     "--out", str(folder)]) == 0
    assert cli.main(["layout", "fc_ota", "--sizes", str(SIZES["sizing_fc_ota"])]) == 0
    shutil.copy(project / "build" / "gds" / "fc_ota.gds", folder / "fc_ota.gds")
    result = subprocess.run(["signoff", "run", "signoff/fc_ota.toml", "--only", "drc,lvs",
                             "-D", "schematics=build/study", "-D", "layouts=build/study"],
                            capture_output=True, text=True, timeout=300)
    lines = result.stdout.splitlines()
    print(result.stdout, result.stderr)
    assert any(line.startswith("PASS  drc") for line in lines)
    assert any(line.startswith("PASS  lvs") for line in lines)
    assert not any(line.startswith("FAIL") for line in lines)


@pytest.mark.xfail(strict=True, reason="MB1, MB2 and MB4 sit together in tail_0 and do not "
                   "fold, so references of many fingers draw a wide cell")
def test_references_of_many_fingers_draw_within_the_bounds():
    table = sizes.load(SIZES["committed"], topology)
    for name in ("MB1", "MB2", "MB4"):
        size = table[name]
        table[name] = size.__class__(round(60 * size.finger_width, 6), size.l,
                                     size.finger_width, 60)
    layout, top, _ = drawing.build(table, currents.load(CURRENTS, topology))
    assert drawing.proportions(table, top).problems() == []
