import klayout.db as kdb
import pytest

from siktafold import antenna, cli
from siktafold.antenna import AntennaError

FIXTURE = "tests/fixtures/antenna/fc_ota_clean.lyrdb"
ITEM = (" <items>\n  <item>\n   <category>'{rule}'</category>\n   <cell>fc_ota</cell>\n"
        "   <values>\n   </values>\n  </item>\n </items>")


def report(root, tmp_path, rule="Ant.b_Metal1", count=1):
    text = (root / FIXTURE).read_text()
    items = "".join(ITEM.format(rule=rule).split(" <items>\n", 1)[1].rsplit(" </items>", 1)[0]
                    for _ in range(count))
    path = tmp_path / "report.lyrdb"
    path.write_text(text.replace(" <items>\n </items>", f" <items>\n{items} </items>"))
    return path


# REPORT
def test_clean_report_lists_every_rule_without_violation(root):
    counts = antenna.read_report(root / FIXTURE)
    assert len(counts) == 31 and set(counts.values()) == {0}


@pytest.mark.parametrize("count", [1, 3])
def test_violations_are_counted_by_rule(root, tmp_path, count):
    counts = antenna.read_report(report(root, tmp_path, count=count))
    assert counts["Ant.b_Metal1"] == count
    assert sum(counts.values()) == count


@pytest.mark.parametrize("garble", [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace("<categories>", "<groups>").replace("</categories>", "</groups>"),
    lambda text: text.replace(" <items>\n </items>\n", ""),
    lambda text: text.replace("<name>Ant.", "<name>M1."),
])
def test_garbled_report_fails(root, tmp_path, garble):
    path = tmp_path / "report.lyrdb"
    path.write_text(garble((root / FIXTURE).read_text()))
    with pytest.raises(AntennaError):
        antenna.read_report(path)


def test_item_of_an_unlisted_rule_fails(root, tmp_path):
    with pytest.raises(AntennaError, match="Ant.z"):
        antenna.read_report(report(root, tmp_path, rule="Ant.z"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(AntennaError, match="no antenna report"):
        antenna.read_report(tmp_path / "none.lyrdb")


# THE KIT'S DECK
def gate_with_plate(path, plate_um, cell="probe"):
    """One gate of 0.13 um by 1 um whose poly is contacted to a square Metal1 plate."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    shapes = {name: top.shapes(layout.layer(*number)) for name, number in
              {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0)}.items()}
    shapes["activ"].insert(kdb.DBox(0, 0, 1.0, 1.0))
    shapes["poly"].insert(kdb.DBox(0.435, -0.5, 0.565, 1.5))
    shapes["poly"].insert(kdb.DBox(0.25, 1.5, 0.75, 2.0))
    shapes["cont"].insert(kdb.DBox(0.42, 1.67, 0.58, 1.83))
    shapes["metal1"].insert(kdb.DBox(0.5 - plate_um / 2, 1.6, 0.5 + plate_um / 2,
                                     1.6 + plate_um))
    layout.write(str(path))


def test_deck_catches_a_plate_past_the_metal1_ratio(tmp_path):
    # 0.13 um2 of gate allows 26 um2 of Metal1; a 20 um square is 400 um2
    gate_with_plate(tmp_path / "probe.gds", 20)
    counts = antenna.run(tmp_path / "probe.gds", "probe", tmp_path / "run")
    assert counts["Ant.b_Metal1"] >= 1


def test_deck_passes_a_plate_inside_the_metal1_ratio(tmp_path):
    gate_with_plate(tmp_path / "probe.gds", 4)
    counts = antenna.run(tmp_path / "probe.gds", "probe", tmp_path / "run")
    assert counts["Ant.b_Metal1"] == 0


def test_missing_layout_fails(tmp_path):
    with pytest.raises(AntennaError, match="no layout"):
        antenna.run(tmp_path / "none.gds", "fc_ota", tmp_path / "run")


def test_missing_python_fails(tmp_path, monkeypatch):
    gate_with_plate(tmp_path / "probe.gds", 4)
    monkeypatch.setenv("PYTHON_EXE", "no-such-python")
    with pytest.raises(AntennaError, match="not found"):
        antenna.run(tmp_path / "probe.gds", "probe", tmp_path / "run")


def test_command_fails_on_a_violation(project, monkeypatch, capsys):
    (project / "build" / "gds").mkdir(parents=True)
    gate_with_plate(project / "build" / "gds" / "fc_ota.gds", 20, cell="fc_ota")
    monkeypatch.chdir(project)
    assert cli.main(["antenna", "fc_ota"]) == 1
    assert "ANTENNA FAIL" in capsys.readouterr().out
