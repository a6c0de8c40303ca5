import hashlib
import os
import subprocess
import sys
from pathlib import Path

import pytest

from siktafold.layout import primitives as draw
from siktafold.layout import rules

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "layout"
RECORD = CASES / "primitives.txt"


def shape_hash(layout, cell):
    """A digest of every shape under the cell, flattened, in database units."""
    lines = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        found = cell.begin_shapes_rec(index)
        while not found.at_end():
            shape = found.shape()
            trans = found.trans()
            if shape.is_text():
                text = shape.text.transformed(trans)
                lines.append(f"{info.layer}/{info.datatype} text {text.string} {text.x} {text.y}")
            else:
                polygon = shape.polygon.transformed(trans)
                lines.append(f"{info.layer}/{info.datatype} {polygon}")
            found.next()
    lines.sort()
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:16], len(lines)


def small_row(layout):
    segments = [
        draw.Segment("dummy", "nmos", 1.0, 0.13, 1, ("vss", "vss"), "vss", "top"),
        draw.Segment("MA", "nmos", 1.0, 0.13, 2, ("s", "a", "s"), "ga", "top"),
        draw.Segment("MB", "nmos", 1.0, 0.13, 2, ("s", "b", "s"), "gb", "bottom"),
    ]
    plan = draw.plan_row(layout, "small", segments, {"a": "left", "b": "right", "ga": "left",
                                                     "gb": "right", "vss": "both"})
    return draw.device_row(layout, plan)


BUILDERS = {
    "rectangle": lambda layout: draw.rectangle(layout),
    "via_stack": lambda layout: draw.via_stack(layout),
    "pin": lambda layout: draw.pin(layout),
    "guard_ring": lambda layout: draw.guard_ring(layout),
    "device_row": small_row,
}


def current():
    records = {}
    for name, build in BUILDERS.items():
        layout = draw.new_layout()
        cell = build(layout)
        digest, count = shape_hash(layout, cell)
        box = cell.dbbox()
        records[name] = (f"{name} cell={cell.name} shapes={count} "
                         f"bbox={box.left:.3f},{box.bottom:.3f},{box.right:.3f},{box.top:.3f} "
                         f"hash={digest}")
    return records


def read_record():
    records = {}
    for line in RECORD.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            records[line.split()[0]] = line.strip()
    return records


def test_primitives_match_record():
    records = current()
    if not RECORD.exists():
        RECORD.write_text("# name, cell name, shape count, bounding box and shape digest of each "
                          "primitive at its defaults\n" + "\n".join(records.values()) + "\n")
        pytest.fail(f"{RECORD} did not exist and was written; check it and commit it")
    stored = read_record()
    assert set(stored) == set(records), f"{RECORD} lists other primitives"
    for name, line in records.items():
        assert line == stored[name], f"{name} changed against {RECORD}"


def test_primitive_names_follow_parameters():
    layout = draw.new_layout()
    assert draw.via_stack(layout, "Metal1", "Metal3", 2, 1).name == "via_Metal1_Metal3_2x1"
    assert draw.via_stack(layout, "Metal1", "Metal3", 2, 1) is draw.via_stack(layout, "Metal1",
                                                                             "Metal3", 2, 1)
    assert draw.rectangle(layout, "Metal2.drawing", 0.5, 1.25).name == \
        "rect_Metal2_drawing_0p5x1p25"
    assert draw.guard_ring(layout, "ntap", 4.0, (2.0, 3.0)).name == "ntap_ring_4_2_3_1"


def test_everything_on_grid():
    layout = draw.new_layout()
    for build in BUILDERS.values():
        cell = build(layout)
        for index in layout.layer_indexes():
            found = cell.begin_shapes_rec(index)
            while not found.at_end():
                shape = found.shape()
                if not shape.is_text():
                    for point in shape.polygon.transformed(found.trans()).each_point_hull():
                        assert point.x % 5 == 0 and point.y % 5 == 0, (cell.name, point)
                found.next()


def test_refuses_bad_requests():
    layout = draw.new_layout()
    with pytest.raises(draw.LayoutError):
        draw.via_stack(layout, "Metal3", "Metal1")
    with pytest.raises(draw.LayoutError):
        draw.guard_ring(layout, "psub")


# KIT LOADING
def test_kit_loads_while_another_build_holds_its_temporary_files(tmp_path):
    modules = rules.kit_root() / "libs.tech/klayout/python/sg13g2_pycell_lib/ihp"
    held = sorted(f"{path.stem}_pre.py" for path in modules.glob("*_code.py"))
    assert "via_stack_code_pre.py" in held
    for name in held:
        (tmp_path / name).mkdir()
    script = ("from siktafold.layout import primitives as draw\n"
              "layout = draw.new_layout()\n"
              "print(draw.device_cell(layout, 'nmos', 1.0, 0.13, 2).bbox().empty())")
    environment = dict(os.environ, TMPDIR=str(tmp_path), PYTHONPATH=str(ROOT / "src"))
    run = subprocess.run([sys.executable, "-c", script], env=environment, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.strip() == "False"
    assert sorted(path.name for path in tmp_path.iterdir()) == held
