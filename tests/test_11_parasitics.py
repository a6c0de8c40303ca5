import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from siktafold import benches, cli, netlist, parasitics, sizes
from siktafold.errors import LayoutError, ParasiticsError
from siktafold.parasitics import NetFit, Point
from siktafold.topologies import fc_ota, fc_plain

ROOT = Path(__file__).resolve().parents[1]
CUT = ROOT / "tests" / "fixtures" / "parasitics" / "fc_plain_extracted_cut.spice"
SIM_OUTPUT = ROOT / "tests" / "fixtures" / "parasitics" / "signoff_sim_ac_ff.txt"
CASES = ROOT / "tests" / "cases" / "parasitics"
PLAIN_SIZES = ROOT / "designs" / "fc_plain" / "sizes.toml"
PLAIN_FIT = ROOT / "designs" / "fc_plain" / "parasitics.toml"
PLAIN_RECORD = ROOT / "doc" / "runs" / "parasitic_check_fc_plain.toml"
BOOSTED_FIT = ROOT / "designs" / "fc_ota" / "parasitics.toml"
BOOSTED_RECORD = ROOT / "doc" / "runs" / "parasitic_check_fc_ota.toml"


def plain_sizes():
    return sizes.load(PLAIN_SIZES, fc_plain)


def femto(value):
    return pytest.approx(value * 1e-15, rel=1e-9)


# READER
def test_cut_of_an_extraction_sums_by_hand():
    extraction = parasitics.read_extracted(CUT)
    assert extraction.cell == "fc_ota"
    assert extraction.ports == ("vdd", "vss", "inp", "inn", "out", "ibias")
    assert extraction.capacitors == 23
    # Cw0 to Cw11
    assert extraction.capacitance["fold1"] == femto(
        6.78146 + 0.02265 + 2.31897 + 8.71073 + 0.15745 + 8.17923 + 0.00135 + 22.2563
        + 6.08711 + 1.7186 + 8.92294 + 12.2167)
    # Cw5, Cw33, Cw41, Cw48, Cw54, Cw60 to Cw66
    assert extraction.capacitance["mir"] == femto(
        8.17923 + 0.01047 + 0.02452 + 6.47045 + 5.93261 + 2.17691 + 0.00832 + 4.83297
        + 0.33008 + 1.82672 + 2.10911 + 10.0079)
    assert extraction.capacitance["vss"] == femto(12.2167 + 10.0079)
    assert extraction.capacitance["out"] == femto(0.00135 + 2.17691)


def test_scale_suffixes_and_continuation_lines():
    extraction = parasitics.read_extracted(CASES / "units.spice")
    assert extraction.capacitors == 7
    assert extraction.capacitance == {"a": femto(4.75), "b": femto(2.25), "c": femto(5),
                                      "vss": femto(7.5)}


@pytest.mark.parametrize("text, farads", [
    ("1.5f", 1.5e-15), ("250a", 2.5e-16), ("0.002p", 2e-15), ("2e-9U", 2e-15),
    ("3F", 3e-15), (".5n", 5e-10), ("1meg", 1e6), ("3M", 3e-3), ("1e-15", 1e-15),
    ("6.78146e-15", 6.78146e-15)])
def test_number_with_suffix(text, farads):
    assert parasitics.value(text, "test") == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["1e-15x", "f", "1..2", "", "--1", "1e", "1 f"])
def test_garbled_number_fails(text):
    with pytest.raises(ParasiticsError, match="is not a number"):
        parasitics.value(text, "test")


@pytest.mark.parametrize("case, message", [
    ("garbled_value.spice", "'1e-15x' is not a number"),
    ("extra_field.spice", "must read 'Cname net net value'"),
    ("resistor.spice", "capacitance-only"),
    ("no_capacitors.spice", "no capacitor in units"),
])
def test_garbled_case_fails(case, message):
    with pytest.raises(ParasiticsError, match=message):
        parasitics.read_extracted(CASES / case)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace(".ends fc_ota", ""), "has no .ends"),
    (lambda text: text.replace(".subckt fc_ota vdd vss inp inn out ibias", ".subckt"),
     ".subckt without a name"),
    (lambda text: text.replace("X0 ", ".subckt inner a\nX0 ", 1), "a second .subckt"),
    (lambda text: "+ vss 1f\n" + text, "continuation line with no line before it"),
    (lambda text: text + "Cw99 mir vss 1f\n", "outside the subcircuit"),
    (lambda text: text.replace("Cw66 mir vss 1.00079e-14", "Cw66 mir vss -1e-14"),
     "not a finite positive"),
    (lambda text: text.replace("Cw66 mir vss 1.00079e-14", "V1 mir vss 0"), "can't read"),
    (lambda text: text.replace(".subckt fc_ota vdd vss inp inn out ibias\n", ""),
     "outside the subcircuit"),
])
def test_garbled_extraction_fails(tmp_path, garble, message):
    path = tmp_path / "garbled.spice"
    path.write_text(garble(CUT.read_text()))
    with pytest.raises(ParasiticsError, match=message):
        parasitics.read_extracted(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ParasiticsError, match="no extracted netlist"):
        parasitics.read_extracted(tmp_path / "fc_ota.spice")


def test_empty_netlist_fails():
    with pytest.raises(ParasiticsError, match="no .subckt"):
        parasitics.read_text("* nothing here\n", "empty")


# WIDTH MEASURE
def test_devices_on_each_net():
    assert parasitics.members(fc_plain, "fold1") == ("MIN1", "MSRC1", "MPC1")
    assert parasitics.members(fc_plain, "mir") == ("MPC1", "MNC1", "MNM1", "MNM2")
    assert parasitics.members(fc_plain, "vbnc") == ("MNC1", "MNC2", "MB6", "MB7")
    assert parasitics.members(fc_ota, "low1") == ("MNC1", "MNM1", "MGS1")
    assert parasitics.members(fc_ota, "g1") == ("MNC1", "MGL1", "MGC1")


def test_fitted_nets_leave_out_the_supplies():
    nets = parasitics.fitted_nets(fc_plain)
    assert set(nets) == {"fold1", "fold2", "mir", "out", "low1", "low2", "tail", "inp", "inn",
                         "ibias", "vbp", "vbpc", "vbnc"}
    assert "vref" in parasitics.fitted_nets(fc_ota) and "vdd" not in parasitics.fitted_nets(fc_ota)


def test_width_is_the_sum_of_drawn_widths():
    assert parasitics.width(plain_sizes(), ("MIN1", "MSRC1", "MPC1")) == pytest.approx(
        219.24 + 136 + 73.26)


def test_width_of_a_device_without_size_fails():
    with pytest.raises(ParasiticsError, match="no size for MGS1"):
        parasitics.width(plain_sizes(), ("MIN1", "MGS1"))


# LINE FIT
def test_line_through_exact_points():
    widths = [10.0, 20.0, 35.0, 50.0]
    offset, slope, residual = parasitics.fit_line(widths, [5 + 0.2 * w for w in widths], "net")
    assert (offset, slope) == (pytest.approx(5), pytest.approx(0.2))
    assert residual < 1e-12


@pytest.mark.parametrize("capacitances, offset, slope", [
    ([0, 0, 0, 4], -0.8, 1.2),
    ([4, 0, 0, 0], 2.8, -1.2)])
def test_largest_residual_by_hand_in_both_orders(capacitances, offset, slope):
    # residuals 0.8, -0.4, -1.6, 1.2 and their mirror: the largest is negative
    result = parasitics.fit_line([0, 1, 2, 3], capacitances, "net")
    assert result == (pytest.approx(offset), pytest.approx(slope), pytest.approx(1.6))


def test_one_point_fails():
    with pytest.raises(ParasiticsError, match="a slope needs two"):
        parasitics.fit_line([10.0], [5.0], "net fold1")


@pytest.mark.parametrize("widths, capacitances, message", [
    ([10.0, 10.0, 10.0], [1.0, 2.0, 3.0], "a slope needs two widths"),
    ([10.0, 20.0], [1.0, math.nan], "not finite"),
    ([10.0, 20.0, 30.0], [1.0, 2.0], "3 widths against 2"),
    ([], [], "0 data point"),
])
def test_unfit_data_fails(widths, capacitances, message):
    with pytest.raises(ParasiticsError, match=message):
        parasitics.fit_line(widths, capacitances, "net")


def synthetic_points(offsets, slopes, scales=(0.6, 0.8, 1.0, 1.3)):
    """Points whose capacitances follow offset + slope x width exactly, widths scaled per net."""
    planned = plain_sizes()
    points = []
    for number, scale in enumerate(scales):
        table = {name: sizes.Size(size.w * scale ** (1 + index % 3), size.l, size.finger_width,
                                  size.fingers)
                 for index, (name, size) in enumerate(planned.items())}
        values = {net: offsets[net] + slopes[net]
                  * parasitics.width(table, parasitics.members(fc_plain, net))
                  for net in parasitics.fitted_nets(fc_plain)}
        points.append(Point(f"point {number}", table, values))
    return points


def test_fit_of_each_net_recovers_known_coefficients():
    nets = parasitics.fitted_nets(fc_plain)
    offsets = {net: 10.0 + index for index, net in enumerate(nets)}
    slopes = {net: 0.05 * (index + 1) for index, net in enumerate(nets)}
    fit = parasitics.fit_points(fc_plain, synthetic_points(offsets, slopes))
    assert set(fit.nets) == set(nets)
    for net, entry in fit.nets.items():
        assert entry.offset_ff == pytest.approx(offsets[net])
        assert entry.slope_ff_per_um == pytest.approx(slopes[net])
        assert entry.residual_ff < 1e-9
        assert entry.devices == parasitics.members(fc_plain, net)


def test_fit_with_a_net_missing_from_an_extraction_fails():
    nets = parasitics.fitted_nets(fc_plain)
    points = synthetic_points(dict.fromkeys(nets, 10.0), dict.fromkeys(nets, 0.1))
    del points[2].capacitance_ff["mir"]
    with pytest.raises(ParasiticsError, match="net mir: no capacitor in the extraction of "
                                              "chromosome point 2"):
        parasitics.fit_points(fc_plain, points)


def test_net_of_fixed_devices_is_fitted_as_its_mean():
    """vbnc carries only bias devices, which keep their planned sizes in every point."""
    nets = parasitics.fitted_nets(fc_plain)
    points = synthetic_points(dict.fromkeys(nets, 10.0), dict.fromkeys(nets, 0.1))
    fixed = {name: size for name, size in points[0].sizes.items()}
    values = (40.0, 41.0, 43.0, 40.0)
    points = [Point(point.chromosome, {**point.sizes, **{name: fixed[name] for name in
                                                          parasitics.members(fc_plain, "vbnc")}},
                    {**point.capacitance_ff, "vbnc": value})
              for point, value in zip(points, values)]
    fit = parasitics.fit_points(fc_plain, points)
    assert fit.nets["vbnc"].slope_ff_per_um == 0.0
    assert fit.nets["vbnc"].offset_ff == pytest.approx(41.0)
    assert fit.nets["vbnc"].residual_ff == pytest.approx(2.0)


def test_fit_with_one_point_fails():
    nets = parasitics.fitted_nets(fc_plain)
    points = synthetic_points(dict.fromkeys(nets, 10.0), dict.fromkeys(nets, 0.1), (1.0,))
    with pytest.raises(ParasiticsError, match="1 data point; a slope needs two"):
        parasitics.fit_points(fc_plain, points)


# FIT FILE
def test_fit_file_round_trip(tmp_path):
    nets = parasitics.fitted_nets(fc_plain)
    points = synthetic_points({net: 12.5 for net in nets}, {net: 0.125 for net in nets})
    fit = parasitics.fit_points(fc_plain, points)
    text = parasitics.render(fit, points, "build/fc_plain/plan.toml", "0" * 64, "abc1234", 6)
    assert text.startswith("# Generated by 'siktafold parasitics fc_plain'")
    path = tmp_path / "parasitics.toml"
    path.write_text(text)
    loaded = parasitics.load(path, fc_plain)
    assert set(loaded.nets) == set(nets)
    for net, entry in loaded.nets.items():
        assert entry.devices == fit.nets[net].devices
        assert entry.offset_ff == pytest.approx(12.5, rel=1e-5)
        assert entry.slope_ff_per_um == pytest.approx(0.125, rel=1e-5)
    assert len(tomllib.loads(text)["point"]) == len(points)


def test_committed_plain_fit_refits_from_its_points():
    """np.polyfit on the widths and capacitances that the file keeps, apart from fit_line."""
    data = tomllib.loads(PLAIN_FIT.read_text())
    fit = parasitics.load(PLAIN_FIT, fc_plain)
    assert len(data["point"]) == parasitics.POINTS
    for net, entry in fit.nets.items():
        widths = np.array([sum(point["w_um"][name] for name in entry.devices)
                           for point in data["point"]])
        values = np.array([point["capacitance_ff"][net] for point in data["point"]])
        slope, offset = np.polyfit(widths, values, 1)
        assert entry.slope_ff_per_um == pytest.approx(slope, rel=1e-5, abs=1e-8)
        assert entry.offset_ff == pytest.approx(offset, rel=1e-5)
        largest = np.max(np.abs(values - offset - slope * widths))
        assert entry.residual_ff == pytest.approx(largest, rel=1e-4, abs=1e-5)


def test_committed_plain_fit_names_its_data():
    first = PLAIN_FIT.read_text().splitlines()[0]
    assert first.startswith("# Generated by 'siktafold parasitics fc_ota' in a checkout at 51ba047")
    assert "8 chromosomes of the [[point]] tables" in first


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace('measure = "width"', 'measure = "extent"'), "measure must be"),
    (lambda text: re.sub(r"slope_ff_per_um = \S+\n", "", text, count=1), "slope_ff_per_um must be"),
    (lambda text: re.sub(r"offset_ff = (\S+)", r'offset_ff = "\1"', text, count=1),
     "offset_ff must be"),
    (lambda text: text.replace('devices = ["MIN1", "MSRC1", "MPC1"]', 'devices = "MIN1"'),
     "devices must be a list"),
    (lambda text: text.replace('devices = ["MIN1", "MSRC1", "MPC1"]',
                               'devices = ["MIN1", "MPC1"]'), "but the devices on fold1"),
    (lambda text: text.split("[net.")[0], "no \\[net.NAME\\] tables"),
    (lambda text: text.replace("[net.fold1]", "[net.fold1"), "not a readable TOML file"),
])
def test_garbled_fit_file_fails(tmp_path, garble, message):
    text = PLAIN_FIT.read_text()
    garbled = garble(text)
    assert garbled != text
    path = tmp_path / "parasitics.toml"
    path.write_text(garbled)
    with pytest.raises(ParasiticsError, match=message):
        parasitics.load(path, fc_plain)


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(ParasiticsError, match="no such parasitic fit"):
        parasitics.load(tmp_path / "parasitics.toml")


# ANNOTATION
def two_net_fit():
    return parasitics.Fit("fc_plain", {
        "fold1": NetFit(("MIN1", "MSRC1", "MPC1"), 10.0, 0.1, 0.0),
        "mir": NetFit(("MPC1", "MNC1", "MNM1", "MNM2"), 30.0, 0.02, 0.0)})


def test_annotate_adds_one_capacitor_per_net():
    table = plain_sizes()
    text = netlist.write_subckt(fc_plain, table, "designs/fc_plain/sizes.toml")
    annotated = parasitics.annotate(text, table, two_net_fit())
    added = [line for line in annotated.splitlines() if line not in text.splitlines()]
    # 10 + 0.1 x (219.24 + 136 + 73.26) and 30 + 0.02 x (73.26 + 84.4 + 7.71 + 7.71)
    assert added == ["* PARASITICS", "CPAR_fold1 fold1 vss 52.85f", "CPAR_mir mir vss 33.4616f"]
    lines = annotated.splitlines()
    assert lines[-1] == ".ends fc_plain" and lines[-2] == "CPAR_mir mir vss 33.4616f"
    assert [line for line in lines if not line.startswith(("CPAR", "* PARASITICS"))] \
        == text.splitlines()


def test_annotate_refuses_a_net_not_in_the_subcircuit():
    table = plain_sizes()
    text = netlist.write_subckt(fc_plain, table, "test")
    fit = two_net_fit()
    fit.nets["g1"] = NetFit(("MNC1",), 5.0, 0.1, 0.0)
    with pytest.raises(ParasiticsError, match="net g1 of the fit is not in the subcircuit"):
        parasitics.annotate(text, table, fit)


def test_annotate_refuses_a_capacitance_below_zero():
    table = plain_sizes()
    fit = parasitics.Fit("fc_plain", {"mir": NetFit(("MNM1",), -5.0, 0.1, 0.0)})
    with pytest.raises(ParasiticsError, match="net mir: the fit gives -4.229 fF at 7.71 um"):
        parasitics.annotate(netlist.write_subckt(fc_plain, table, "test"), table, fit)


def test_annotate_refuses_text_without_one_ends():
    table = plain_sizes()
    text = netlist.write_subckt(fc_plain, table, "test").replace(".ends fc_plain", "")
    with pytest.raises(ParasiticsError, match="0 .ends lines"):
        parasitics.annotate(text, table, two_net_fit())


# VARIANTS OF AN EXTRACTED NETLIST
def test_without_capacitors_keeps_devices_and_their_continuations():
    text = parasitics.without_capacitors((CASES / "units.spice").read_text())
    assert "+ l=1u ng=1" in text and "X1 a b vss vss" in text
    assert "+ vss 0.002p" not in text
    assert not [line for line in text.splitlines() if line[:1] in ("C", "c")]


def test_grounded_keeps_each_net_total():
    text = (CASES / "units.spice").read_text()
    extraction = parasitics.read_text(text)
    moved = parasitics.read_text(parasitics.grounded(text, extraction))
    for net in ("a", "b", "c"):
        assert moved.capacitance[net] == pytest.approx(extraction.capacitance[net], rel=1e-6)
    assert moved.capacitance["vss"] == femto(4.75 + 2.25 + 5)


# OUTPUT OF SIGNOFF SIM
def test_figures_of_signoff_sim():
    figures = parasitics.sim_figures(SIM_OUTPUT.read_text(), "ac", "ff", "test")
    assert figures["pm_deg"] == 57.379 and figures["gbw_mhz"] == 119.84


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("ac ff:", "ac tt:"), "0 lines of 'ac ff:'"),
    (lambda text: text + "ac ff: pm_deg=58\n", "2 lines of 'ac ff:'"),
    (lambda text: text.replace("gbw_mhz=119.84", "gbw_mhz 119.84"), "can't read"),
    (lambda text: text.replace("pm_deg=57.379", "pm_deg=nope"), "pm_deg has no number"),
])
def test_garbled_signoff_sim_output_fails(garble, message):
    with pytest.raises(ParasiticsError, match=message):
        parasitics.sim_figures(garble(SIM_OUTPUT.read_text()), "ac", "ff", "test")


# RUNS OF THE GENERATOR
def test_chromosomes_of_the_data_points():
    rows = parasitics.chromosomes(fc_plain, 6)
    assert len(rows) == parasitics.POINTS == 8
    assert rows[0] == " ".join(["000000"] * 6)
    assert rows == parasitics.chromosomes(fc_plain, 6)
    assert len(set(rows)) == len(rows)
    assert all(vector in parasitics.LEVELS for row in rows[1:] for vector in row.split())
    assert len(parasitics.chromosomes(fc_ota, 6)[1].split()) == 8


def test_chromosomes_for_other_vector_lengths_fail():
    with pytest.raises(ParasiticsError, match="6 bits, the design's vectors 5"):
        parasitics.chromosomes(fc_plain, 5)


@pytest.fixture
def scratch(tmp_path):
    (tmp_path / "build" / "gds").mkdir(parents=True)
    (tmp_path / "build" / "gds" / "fc_plain.gds").write_bytes(b"drawn before")
    return tmp_path


def stand_in_layout(monkeypatch, fault=None):
    def draw(table, path):
        if fault:
            raise fault
        Path(path).write_bytes(b"drawn for a point")
    monkeypatch.setattr(parasitics, "layout_writer", lambda root, cell: draw)


def collect(scratch):
    planned = plain_sizes()
    return parasitics.collect(scratch, fc_plain, planned, 6, scratch / "build" / "fit", "test")


def test_failed_extraction_fails_the_fit_and_puts_the_layout_back(scratch, monkeypatch):
    stand_in_layout(monkeypatch)
    calls = []

    def refused(root, arguments):
        calls.append(arguments)
        return 1, "FAIL  fc_plain: the layout does not match the schematic: XMIN1 is ..."
    monkeypatch.setattr(parasitics, "run_signoff", refused)
    with pytest.raises(ParasiticsError, match="signoff extract of build/fit/point0 exited with "
                                              "status 1:\nFAIL  fc_plain: the layout does not"):
        collect(scratch)
    assert len(calls) == 1
    assert (scratch / "build" / "gds" / "fc_plain.gds").read_bytes() == b"drawn before"


def test_extraction_that_writes_no_netlist_fails(scratch, monkeypatch):
    stand_in_layout(monkeypatch)
    monkeypatch.setattr(parasitics, "run_signoff", lambda root, arguments: (0, ""))
    with pytest.raises(ParasiticsError, match="point0/extracted/fc_plain.spice: no extracted"):
        collect(scratch)


def test_failed_layout_names_its_point(scratch, monkeypatch):
    stand_in_layout(monkeypatch, LayoutError("net 'vref' of fc_ota has no routing side"))
    with pytest.raises(ParasiticsError, match="layout of build/fit/point0: net 'vref'"):
        collect(scratch)
    assert (scratch / "build" / "gds" / "fc_plain.gds").read_bytes() == b"drawn before"


def test_missing_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ParasiticsError, match="signoff not found on PATH"):
        parasitics.run_signoff(tmp_path, ["extract", "signoff/fc_ota.toml"])


@pytest.mark.parametrize("status", [2, 3])
def test_signoff_sim_that_can_not_run_fails(tmp_path, monkeypatch, status):
    monkeypatch.setattr(parasitics, "run_signoff",
                        lambda root, arguments: (status, SIM_OUTPUT.read_text()))
    with pytest.raises(ParasiticsError, match=f"exited with status {status}"):
        parasitics.simulate(tmp_path, "fc_ota", "ac", "ff", tmp_path)


@pytest.mark.parametrize("status", [0, 1])
def test_signoff_sim_with_a_missed_row_keeps_its_figures(tmp_path, monkeypatch, status):
    monkeypatch.setattr(parasitics, "run_signoff",
                        lambda root, arguments: (status, SIM_OUTPUT.read_text()))
    assert parasitics.simulate(tmp_path, "fc_ota", "ac", "ff", tmp_path)["pm_deg"] == 57.379


# COMMANDS
def test_fit_of_a_cell_the_layout_generator_does_not_draw_fails(capsys):
    assert cli.main(["parasitics", "fc_plain"]) == 2
    assert "the layout generator draws fc_ota, not fc_plain" in capsys.readouterr().err


def test_check_at_an_unknown_corner_fails(capsys):
    assert cli.main(["parasitic-check", "fc_ota", "--corner", "xx"]) == 2
    assert "--corner xx: not one of" in capsys.readouterr().err


def test_fit_without_a_signoff_configuration_fails(project, monkeypatch, capsys):
    monkeypatch.chdir(project)
    (project / "signoff/fc_ota.toml").unlink()
    assert cli.main(["parasitics", "fc_ota"]) == 2
    assert "signoff/fc_ota.toml: no signoff configuration" in capsys.readouterr().err


class Reached(Exception):
    pass


def test_fit_loads_the_committed_settings_before_it_draws(project, monkeypatch):
    calls = []

    def stop(root, topology, plan, bits, folder, source):
        calls.append((topology.NAME, sorted(plan), bits, folder))
        raise Reached
    monkeypatch.setattr(parasitics, "collect", stop)
    monkeypatch.chdir(project)
    design = tomllib.loads((project / "designs/fc_ota/design.toml").read_text())
    with pytest.raises(Reached):
        cli.main(["parasitics", "fc_ota", "--plan-file", "designs/fc_ota/sizes.toml"])
    assert calls == [("fc_ota", sorted(device.name for device in fc_ota.DEVICES), design["ga"]["bits"],
                      project / "build" / "parasitics" / "fc_ota")]


# PHASE MARGIN AGAINST THE EXTRACTED LAYOUT
def read_record(path):
    first = path.read_text().splitlines()[0]
    assert first.startswith("# Generated by 'siktafold parasitic-check ")
    return tomllib.loads(path.read_text())


def annotated_phase_margin(topology, table, fit, folder, conditions):
    """The ac bench on the annotated schematic, run under the name fc_ota that the bench
    instantiates."""
    text = parasitics.annotate(netlist.write_subckt(topology, table, "test"), table, fit)
    if topology.NAME != "fc_ota":
        renamed = text.replace(f".subckt {topology.NAME} ", ".subckt fc_ota ") \
                      .replace(f".ends {topology.NAME}", ".ends fc_ota")
        assert renamed.count("fc_ota") == 2
        text = renamed
    cell = folder / "fc_ota.spice"
    cell.parent.mkdir(parents=True, exist_ok=True)
    cell.write_text(text)
    return benches.run_bench("ac", cell, "ff", folder / "bench", conditions,
                             expected=("pm_deg",))["pm_deg"]


def check_record(record, fit_path, topology, table, tmp_path, conditions):
    assert record["corner"] == "ff"
    assert record["fit_sha256"] == parasitics.digest(fit_path.read_text())
    assert record["sizes_sha256"] == parasitics.sizes_digest(table)
    extracted = record["signoff"]["pm_extracted_deg"]
    annotated = record["bench"]["pm_annotated_deg"]
    assert abs(annotated - extracted) <= 1.0
    assert record["pm_difference_deg"] == pytest.approx(annotated - extracted, abs=1e-3)
    # the same figure again, from the committed fit and sizes
    fit = parasitics.load(fit_path, topology)
    assert annotated_phase_margin(topology, table, fit, tmp_path / "annotated", conditions) \
        == pytest.approx(annotated, abs=0.01)


def test_plain_fit_meets_extracted_phase_margin_at_ff(tmp_path, conditions):
    check_record(read_record(PLAIN_RECORD), PLAIN_FIT, fc_plain, plain_sizes(), tmp_path,
                 conditions)


def test_plain_record_agrees_with_second_simulations():
    record = read_record(PLAIN_RECORD)
    signoff, bench = record["signoff"], record["bench"]
    assert bench["pm_extracted_deg"] == pytest.approx(signoff["pm_extracted_deg"], abs=0.01)
    assert bench["pm_schematic_deg"] == pytest.approx(signoff["pm_schematic_deg"], abs=0.01)
    assert bench["gbw_extracted_mhz"] == pytest.approx(signoff["gbw_extracted_mhz"], rel=1e-3)
    # the fit's convention, each net's total to ground, against the extracted capacitors
    assert bench["pm_grounded_deg"] == pytest.approx(bench["pm_extracted_deg"], abs=0.1)
    assert bench["pm_schematic_deg"] > bench["pm_devices_only_deg"] > bench["pm_extracted_deg"]


def test_boosted_fit_meets_extracted_phase_margin_at_ff(tmp_path, conditions):
    table = sizes.load(ROOT / "designs" / "fc_ota" / "sizes.toml", fc_ota)
    check_record(read_record(BOOSTED_RECORD), BOOSTED_FIT, fc_ota, table, tmp_path, conditions)
