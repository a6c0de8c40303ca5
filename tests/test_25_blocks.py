import hashlib
import shutil
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from siktafold import benches, cli, configure, project as projects
from siktafold.errors import BenchError

ROOT = Path(__file__).resolve().parents[1]
LIGHT = "tests/cases/sizing/light_load.specification.toml"
HIGH = "tests/cases/blocks/high_gain.specification.toml"


def snapshot(folder):
    return {path.relative_to(folder): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted(folder.rglob("*")) if path.is_file()}


@pytest.fixture
def blocks(project, monkeypatch):
    """The scratch project with the light load run, also standing as the run of high_gain."""
    for name in ("tests/cases/sizing", "tests/cases/blocks"):
        shutil.copytree(ROOT / name, project / name)
    (project / "cells").mkdir()
    run = ROOT / "runs" / "sizing" / "light_load"
    for name in ("light_load", "high_gain"):
        target = project / "runs" / "sizing" / name
        target.mkdir(parents=True)
        for file in ("sizes.toml", "point.toml"):
            shutil.copy(run / file, target / file)
    monkeypatch.chdir(project)
    return project


def hand_over(name, specification):
    assert cli.main(["adopt", specification]) == 0
    assert cli.main(["netlist", name]) == 0
    shutil.copy(f"build/cells/{name}.spice", f"cells/{name}.spice")
    assert cli.main(["currents", name, "--jobs", "1"]) == 0
    assert cli.main(["layout", name]) == 0
    assert cli.main(["conditions", name]) == 0
    shutil.copy(f"build/{name}/conditions.sp", f"benches/{name}_conditions.sp")
    assert cli.main(["configure", name]) == 0
    assert cli.main(["decks", name]) == 0


# TWO BLOCKS SIDE BY SIDE
def test_two_blocks_of_one_topology_write_no_file_of_the_other(blocks):
    start = snapshot(blocks)
    hand_over("light_load", LIGHT)
    first = snapshot(blocks)
    hand_over("high_gain", HIGH)
    second = snapshot(blocks)

    # high_gain leaves every file of light_load as it was, and light_load's rerun every one
    # of high_gain
    assert {path: digest for path, digest in second.items() if path in first} == first
    added = set(second) - set(first)
    assert added and all("high_gain" in str(path) for path in added)
    assert all("light_load" in str(path) for path in set(first) - set(start))
    hand_over("light_load", LIGHT)
    third = snapshot(blocks)
    assert {path: third[path] for path in added} == {path: second[path] for path in added}

    # each block is its own cell in the schematic, the layout, the decks and sign-off
    for name in ("light_load", "high_gain"):
        schematic = (blocks / "cells" / f"{name}.spice").read_text()
        assert f".subckt {name} vdd vss inp inn out ibias" in schematic
        layout = db.Layout()
        layout.read(str(blocks / "build" / "gds" / f"{name}.gds"))
        assert [cell.name for cell in layout.top_cells()] == [name]
        for deck in (blocks / "build" / name / "benches").glob("*.sp"):
            assert f" {name}\n" in deck.read_text()
        configuration = tomllib.loads((blocks / "signoff" / f"{name}.toml").read_text())
        assert configuration["library"]["cells"] == [name]
        assert configuration["spice"]["include"] == [f"benches/{name}_conditions.sp"]
        other = "high_gain" if name == "light_load" else "light_load"
        for path in (blocks / "signoff" / f"{name}.toml", blocks / "cells" / f"{name}.spice",
                     blocks / "designs" / name / "currents.toml"):
            assert other not in path.read_text()


# CONFIGURATION
def test_configuration_edited_by_hand_is_refused(blocks, capsys):
    assert cli.main(["adopt", LIGHT]) == 0
    assert cli.main(["configure", "light_load"]) == 0
    target = blocks / "signoff" / "light_load.toml"
    assert cli.main(["configure", "light_load"]) == 0
    edited = target.read_text().replace("min = 54", "min = 50", 1)
    target.write_text(edited)
    assert cli.main(["configure", "light_load"]) == 2
    assert "edited since siktafold configure wrote it" in capsys.readouterr().err
    assert target.read_text() == edited


def test_configuration_without_its_header_is_refused(blocks, capsys):
    assert cli.main(["adopt", LIGHT]) == 0
    target = blocks / "signoff" / "light_load.toml"
    kept = (ROOT / "tests" / "cases" / "sizing" / "light_load.limits.toml").read_text()
    target.write_text(kept)
    assert cli.main(["configure", "light_load"]) == 2
    assert "not written by siktafold configure" in capsys.readouterr().err
    assert target.read_text() == kept


@pytest.mark.parametrize("name, specification, gain", [("light_load", LIGHT, 54),
                                                       ("high_gain", HIGH, 57)])
def test_swing_row_holds_the_specifications_gain_limit(blocks, name, specification, gain):
    assert cli.main(["adopt", specification]) == 0
    assert cli.main(["configure", name]) == 0
    configuration = tomllib.loads((blocks / "signoff" / f"{name}.toml").read_text())
    rows = {row["name"]: row for row in configuration["spec"]}
    assert rows["dc_gain_swing"]["min"] == gain
    assert rows["dc_gain_swing"]["at"] == {"vout": [0.45, 0.75]}
    assert configuration["include"] == f"tests/cases/{'sizing' if gain == 54 else 'blocks'}/" \
                                       f"{name}.limits.toml"


def test_fc_ota_configuration_is_its_rebuild():
    block = projects.block("fc_ota", ROOT)
    committed = (ROOT / "signoff" / "fc_ota.toml").read_text()
    assert configure.render(ROOT, block) == committed
    configure.check_unedited(ROOT / "signoff" / "fc_ota.toml")


def test_block_of_another_name_carries_no_views_and_no_decoder_faults(blocks):
    assert cli.main(["adopt", LIGHT]) == 0
    assert cli.main(["configure", "light_load"]) == 0
    configuration = tomllib.loads((blocks / "signoff" / "light_load.toml").read_text())
    assert "lef" not in configuration["library"]
    assert [pair["committed"] for pair in configuration["rebuilt"]] == [
        "cells/light_load.spice", "benches/light_load_conditions.sp"]
    assert [fault["name"] for fault in configuration["fault"]] == [
        "halved_input_pair", "halved_booster_pair"]
    assert {fault["build"] for fault in configuration["fault"]} == {
        "make layout CELL=light_load"}
    assert {bench["deck"] for bench in configuration["bench"]} == {
        f"build/light_load/benches/{name}.sp"
        for name in ("ac", "tran", "op", "noise", "ac_swing", "settle", "booster")}


@pytest.mark.parametrize("template, message", [
    ("#if views\na\n", "#if without #endif"),
    ("a\n#endif\n", "#endif without #if"),
    ("#if colours\na\n#endif\n", "unknown part 'colours'"),
    ("#if views\n#if views\n#endif\n", "#if inside #if"),
    ("name = \"@block@\"\n", "unknown field @block@"),
])
def test_garbled_template_fails(template, message):
    with pytest.raises(configure.ConfigureError, match=message):
        configure.fill(template, {"name": "x"}, {"views": True})


def test_template_keeps_only_the_chosen_parts():
    template = "a\n#if views\nb\n#endif\n#if decoded\nc @name@\n#endif\n"
    assert configure.fill(template, {"name": "x"}, {"views": False, "decoded": True}) == \
        "a\nc x\n"


# MISSING OR GARBLED INPUTS
def test_missing_specification_fails_and_writes_nothing(blocks, capsys):
    before = snapshot(blocks)
    assert cli.main(["adopt", "tests/cases/blocks/absent.specification.toml"]) == 2
    assert "no such specification" in capsys.readouterr().err
    assert snapshot(blocks) == before


def test_garbled_specification_fails_and_writes_nothing(blocks, capsys):
    garbled = blocks / "tests" / "cases" / "blocks" / "garbled.specification.toml"
    garbled.write_text("limits = \"high_gain.limits.toml\"\nsupply_v = = 1.2\n")
    shutil.copytree(blocks / "runs" / "sizing" / "high_gain", blocks / "runs" / "sizing" /
                    "garbled")
    before = snapshot(blocks)
    assert cli.main(["adopt", str(garbled)]) == 2
    assert "not a readable TOML file" in capsys.readouterr().err
    assert snapshot(blocks) == before


@pytest.mark.parametrize("command", ["configure", "conditions", "currents", "decks"])
def test_block_whose_specification_went_missing_fails_and_writes_nothing(blocks, capsys,
                                                                         command):
    assert cli.main(["adopt", HIGH]) == 0
    assert cli.main(["netlist", "high_gain"]) == 0
    shutil.copy("build/cells/high_gain.spice", "cells/high_gain.spice")
    (blocks / HIGH).unlink()
    before = snapshot(blocks)
    assert cli.main([command, "high_gain"]) == 2
    assert "high_gain" in capsys.readouterr().err
    assert snapshot(blocks) == before


def test_specification_with_a_field_missing_fails_and_writes_nothing(blocks, capsys):
    path = blocks / HIGH
    path.write_text(path.read_text().replace("load_pf = 1\n", ""))
    before = snapshot(blocks)
    assert cli.main(["adopt", HIGH]) == 2
    assert "load_pf is missing" in capsys.readouterr().err
    assert snapshot(blocks) == before


def test_adopt_without_a_sizing_run_fails_and_writes_nothing(blocks, capsys):
    shutil.rmtree(blocks / "runs" / "sizing" / "high_gain")
    before = snapshot(blocks)
    assert cli.main(["adopt", HIGH]) == 2
    assert "run siktafold size" in capsys.readouterr().err
    assert snapshot(blocks) == before


def test_adopt_refuses_the_name_of_a_topology(blocks, capsys):
    shutil.copytree(blocks / "runs" / "sizing" / "light_load", blocks / "runs" / "sizing" /
                    "fc_ota")
    before = snapshot(blocks)
    assert cli.main(["adopt", "signoff/fc_ota.specification.toml"]) == 2
    assert "a block needs a name of its own" in capsys.readouterr().err
    assert snapshot(blocks) == before


def test_adopt_refuses_a_block_of_another_specification(blocks, capsys):
    assert cli.main(["adopt", HIGH]) == 0
    other = blocks / "tests" / "cases" / "sizing" / "high_gain.specification.toml"
    shutil.copy(blocks / HIGH, other)
    shutil.copy(blocks / "tests" / "cases" / "blocks" / "high_gain.limits.toml",
                other.with_name("high_gain.limits.toml"))
    before = snapshot(blocks)
    assert cli.main(["adopt", str(other)]) == 2
    assert "already another specification's" in capsys.readouterr().err
    assert snapshot(blocks) == before


@pytest.mark.parametrize("text, message", [
    ('topology = "fc_nokit"\nspecification = "x/light_load.specification.toml"\n',
     "field 'topology' must be one of"),
    ('topology = "fc_ota"\nspecification = "x/other.specification.toml"\n',
     "must name light_load.specification.toml"),
    ('topology = "fc_ota"\nspecification = "x/light_load.specification.toml"\ncolour = 1\n',
     "colour is not a field of a block file"),
    ('topology = "fc_ota"\n[', "not a readable TOML file"),
])
def test_garbled_block_file_fails(blocks, capsys, text, message):
    folder = blocks / "designs" / "light_load"
    folder.mkdir(exist_ok=True)
    (folder / "block.toml").write_text(text)
    assert cli.main(["conditions", "light_load"]) == 2
    assert message in capsys.readouterr().err
    assert not (blocks / "build" / "light_load").exists()


def test_unknown_block_fails(blocks, capsys):
    assert cli.main(["netlist", "absent"]) == 2
    assert "unknown cell 'absent'" in capsys.readouterr().err


# DECKS
def test_deck_for_a_block_renames_its_device_under_test():
    text = (ROOT / "benches" / "ac.sp").read_text()
    renamed = benches.for_block(text, "light_load")
    assert "xdut vdd vss inp inn out ibias light_load\n" in renamed
    assert renamed.replace(" light_load\n", " fc_ota\n") == text


@pytest.mark.parametrize("text", ["* no dut\nvsup vdd 0 1.2\n.end\n",
                                  "xdut a b fc_ota\nxdut c d fc_ota\n",
                                  "xdut a b fc_plain\n"])
def test_deck_without_exactly_one_device_under_test_fails(text):
    with pytest.raises(BenchError, match="expected one xdut line"):
        benches.for_block(text, "light_load")
