import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from siktafold import benches, conditions as generator, specification
from siktafold.errors import BenchError

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "fc_ota.spice"
CASES = ROOT / "tests" / "cases" / "conditions"
SETTLE_CASES = ROOT / "tests" / "cases" / "settle"
COMMITTED = ROOT / "benches" / "fc_ota_conditions.sp"
SIGNOFF = ROOT / "signoff" / "fc_ota.toml"
NAMES = ("cload", "iref", "vcm", "vlow", "vhigh")

# the parameters that each deck's circuit has a place for
AMPLIFIER = {"cload", "iref", "vcm"}
STEPPED = {"cload", "iref", "vlow", "vhigh"}
NEEDS = {"ac": AMPLIFIER, "booster": AMPLIFIER, "ac_swing": AMPLIFIER, "op": AMPLIFIER,
         "noise": AMPLIFIER, "tran": STEPPED, "settle": STEPPED}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
            "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[fpnumkgt])?(?![\w.])",
                    re.IGNORECASE)

# A stand-in's closed-loop pole: gm 1 mS into 1 MOhm and its capacitor, with A0 = 1000
STAGE_GAIN = 1e3
SLOW_TAU = 1e6 * 20e-12 / (1 + STAGE_GAIN)
SINGLE_POLE_TAU = 1e6 * 1.6e-12 / (1 + STAGE_GAIN)
EDGE = 100e-12
AMPLIFIER_GAIN = 100
DRAW = 250e-6


def decks():
    found = {path.stem: path.read_text() for path in sorted((ROOT / "benches").glob("*.sp"))
             if not path.name.endswith("_conditions.sp")}
    assert found, "no deck in benches/"
    return found


def code_lines(text):
    return [line for line in text.splitlines()[1:] if line.strip() and not line.startswith("*")]


def netlist_lines(text):
    return code_lines(text.split("\n.control", 1)[0])


def value(match):
    digits, exponent, suffix = match.groups()
    return float(digits + (exponent or "")) * SUFFIXES.get((suffix or "").lower(), 1)


def typed_conditions(text, conditions):
    """Numbers in the deck's own lines that equal a condition or a level derived from one."""
    step = conditions["vhigh"] - conditions["vlow"]
    derived = [*conditions.values(), conditions["vlow"] + 0.2 * step,
               conditions["vlow"] + 0.8 * step, step, 0.6 * step, 1e-3 * step]
    found = []
    for line in code_lines(text):
        for match in NUMBER.finditer(line):
            if any(math.isclose(value(match), known, rel_tol=1e-9) for known in derived):
                found.append(f"{match.group(0)} in {line.strip()!r}")
    return found


def load_lines(text):
    return [line for line in netlist_lines(text)
            if re.match(r"c\w*\s+(out\s+\S+|\S+\s+out)\s", line, re.IGNORECASE)]


def source_levels(line):
    """The DC or pulse levels of a voltage source line, and its negative node."""
    name, positive, negative, rest = line.split(maxsplit=3)
    pulse = re.search(r"pulse\s*\(([^)]*)\)", rest, re.IGNORECASE)
    if pulse:
        return pulse.group(1).split()[:2], negative
    tokens = re.sub(r"\bac\s+\S+", "", rest, flags=re.IGNORECASE).split()
    if tokens and tokens[0].lower() == "dc":
        tokens = tokens[1:]
    return tokens[:1], negative


def check_deck(name, text, conditions):
    """Every way a deck can type a condition rather than read it; empty for a clean deck."""
    problems = []
    loads = load_lines(text)
    if [line.split()[-1] for line in loads] != ["{cload}"]:
        problems.append(f"{name}: the load on out is {loads!r}, not one capacitor of {{cload}}")
    references = [line for line in netlist_lines(text)
                  if re.match(r"i\w*\s", line, re.IGNORECASE)]
    if [line.split()[3:] for line in references] != [["{iref}"]]:
        problems.append(f"{name}: the reference source is {references!r}, not {{iref}}")
    for line in netlist_lines(text):
        if not re.match(r"v(cm|in)\b", line, re.IGNORECASE):
            continue
        levels, negative = source_levels(line)
        for level in levels:
            # a source that rides on the common mode node has a level of its own of 0
            if not level.startswith("{") and not (negative != "0" and level == "0"):
                problems.append(f"{name}: typed level {level} in {line.strip()!r}")
    used = {name for expression in re.findall(r"\{([^}]*)\}", text)
            for name in re.findall(r"[A-Za-z_]\w*", expression)} & set(NAMES)
    if used != NEEDS.get(name):
        problems.append(f"{name}: reads {sorted(used)}, not {sorted(NEEDS.get(name, ()))}")
    problems += [f"{name}: typed condition {found}" for found in typed_conditions(text, conditions)]
    return problems


def with_conditions(conditions, **changes):
    return {**conditions, **changes}


# DECK TEXTS
def test_every_deck_is_known_and_keeps_its_title():
    assert set(decks()) == set(benches.FIGURES) == set(NEEDS)
    for name, text in decks().items():
        assert text.startswith("* fc_ota "), name


@pytest.mark.parametrize("name", sorted(NEEDS))
def test_deck_reads_the_conditions_and_types_none(conditions, name):
    assert check_deck(name, decks()[name], conditions) == []


def test_every_condition_is_read_by_some_deck():
    assert set().union(*NEEDS.values()) == set(NAMES)


@pytest.mark.parametrize("old, new", [
    ("cload out 0 {cload}", "cload out 0 2p"),
    ("cload out 0 {cload}", "cload out 0 {cload}\ncextra out 0 1p"),
    ("iref vdd ibias {iref}", "iref vdd ibias 10u"),
    ("vcm cm 0 {vcm}", "vcm cm 0 0.6"),
    ("vin inp cm dc 0 ac 1", "vin inp cm dc 0.1 ac 1"),
    ("meas ac ugf when gain=0", "meas ac ugf when gain=0\nlet level = 0.45")])
def test_check_finds_a_typed_condition(conditions, old, new):
    text = decks()["ac"]
    assert old in text
    assert check_deck("ac", text.replace(old, new, 1), conditions)


@pytest.mark.parametrize("old, new", [
    ("pulse({vlow} {vhigh}", "pulse(0.45 {vhigh}"),
    ("let band = 1e-3 * (v(level_high)[0] - v(level_low)[0])", "let band = 0.3e-3")])
def test_check_finds_a_typed_level(conditions, old, new):
    text = decks()["settle"]
    assert old in text
    assert check_deck("settle", text.replace(old, new, 1), conditions)


def test_swing_shift_is_read_from_the_common_mode():
    assert "vshift fb inn {vout - vcm}" in decks()["ac_swing"].splitlines()


# RUNS UNDER OTHER CONDITIONS
def test_load_sets_the_unity_crossing(conditions, tmp_path):
    """The cell adds output capacitance of its own, so the ratio sits a little over 2/4."""
    light = benches.run_bench("ac", CELL, "tt", tmp_path / "2p",
                              with_conditions(conditions, cload=2e-12))
    heavy = benches.run_bench("ac", CELL, "tt", tmp_path / "4p",
                              with_conditions(conditions, cload=4e-12))
    print(f"gbw {light['gbw_mhz']:.2f} MHz at 2 pF, {heavy['gbw_mhz']:.2f} MHz at 4 pF")
    assert heavy["gbw_mhz"] / light["gbw_mhz"] == pytest.approx(2 / 4, rel=0.10)


@pytest.mark.parametrize("changes", [{}, {"vcm": 0.5, "iref": 20e-6}, {"vcm": 0.7}])
def test_op_follows_common_mode_and_reference(conditions, tmp_path, changes):
    chosen = with_conditions(conditions, **changes)
    figures = benches.run_bench("op", CASES / "linear_amplifier.spice", "tt", tmp_path,
                                chosen)

    assert figures["idd_ua"] == pytest.approx((DRAW + chosen["iref"]) * 1e6, rel=1e-4)
    assert figures["vos_mv"] == pytest.approx(-chosen["vcm"] / (1 + AMPLIFIER_GAIN) * 1e3,
                                              rel=1e-4)


@pytest.mark.parametrize("vcm", [0.5, 0.7])
def test_swing_level_is_held_away_from_the_common_mode(conditions, tmp_path, vcm):
    figures = benches.run_bench("ac_swing", CASES / "linear_amplifier.spice", "tt", tmp_path,
                                with_conditions(conditions, vcm=vcm), params={"vout": 0.45})

    held = 0.45 * AMPLIFIER_GAIN / (1 + AMPLIFIER_GAIN)
    assert figures["out_level_v"] == pytest.approx(held, abs=1e-4)


def crossing(level, start, end, tau):
    """Time after a step from start to end at which a follower of gain A0/(1 + A0) passes
    a level."""
    gain = STAGE_GAIN / (1 + STAGE_GAIN)
    return -tau * math.log(1 - (level / gain - start) / (end - start))


@pytest.mark.parametrize("low, high", [(0.45, 0.75), (0.3, 0.9)])
def test_slew_levels_follow_the_output_range(conditions, tmp_path, low, high):
    figures = benches.run_bench("tran", CASES / "slow_follower.spice", "tt", tmp_path,
                                with_conditions(conditions, vlow=low, vhigh=high))

    first, last = (low + fraction * (high - low) for fraction in (0.2, 0.8))
    rise = (last - first) / (crossing(last, low, high, SLOW_TAU)
                             - crossing(first, low, high, SLOW_TAU))
    fall = (last - first) / (crossing(first, high, low, SLOW_TAU)
                             - crossing(last, high, low, SLOW_TAU))
    assert figures["slew_rise_vus"] == pytest.approx(rise / 1e6, rel=0.01)
    assert figures["slew_fall_vus"] == pytest.approx(fall / 1e6, rel=0.01)


@pytest.mark.parametrize("low, high", [(0.45, 0.75), (0.3, 0.9)])
def test_settling_band_follows_the_output_range(conditions, tmp_path, low, high):
    figures = benches.run_bench("settle", SETTLE_CASES / "single_pole.spice", "tt", tmp_path,
                                with_conditions(conditions, vlow=low, vhigh=high))

    step = high - low
    gain = STAGE_GAIN / (1 + STAGE_GAIN)
    expected = (SINGLE_POLE_TAU * math.log(step * gain / (1e-3 * step)) + EDGE / 2) * 1e9
    assert figures["settle_rise_ns"] == pytest.approx(expected, abs=0.2)
    assert figures["settle_fall_ns"] == pytest.approx(expected, abs=0.2)


# PARAMETERS NOBODY SUPPLIED
def test_missing_condition_fails_the_run(conditions, tmp_path):
    short = {name: number for name, number in conditions.items() if name != "cload"}
    with pytest.raises(BenchError, match=r"(?i)undefined parameter.*cload"):
        benches.run_bench("op", CELL, "tt", tmp_path, short)


def test_deck_naming_an_unknown_parameter_fails(conditions, tmp_path):
    text = decks()["op"].replace("cload out 0 {cload}", "cload out 0 {cload + ctrim}")
    with pytest.raises(BenchError, match=r"(?i)undefined parameter.*ctrim"):
        benches.run_bench("op", CELL, "tt", tmp_path, conditions, deck_text=text)


def test_run_needs_conditions(tmp_path):
    with pytest.raises(TypeError, match="conditions"):
        benches.run_bench("op", CELL, "tt", tmp_path)


@pytest.mark.parametrize("bad", [None, {}, [("cload", 2e-12)]])
def test_conditions_that_are_no_table_fail(tmp_path, bad):
    with pytest.raises(BenchError, match="conditions"):
        benches.run_bench("op", CELL, "tt", tmp_path, bad)
    assert not any(tmp_path.iterdir())


def test_condition_given_again_for_the_run_fails(conditions, tmp_path):
    with pytest.raises(BenchError, match="vcm"):
        benches.run_bench("ac_swing", CELL, "tt", tmp_path, conditions,
                          params={"vout": 0.45, "vcm": 0.5})
    with pytest.raises(BenchError, match="vdd"):
        benches.run_bench("op", CELL, "tt", tmp_path, with_conditions(conditions, vdd=1.0))
    assert not any(tmp_path.iterdir())


def test_run_folder_records_the_conditions(conditions, tmp_path):
    benches.run_bench("ac_swing", CELL, "tt", tmp_path, conditions, params={"vout": 0.45})
    recorded = tomllib.loads((tmp_path / "conditions.toml").read_text())

    assert {name: recorded[name] for name in conditions} == conditions
    assert recorded["vout"] == 0.45 and recorded["bench"] == "ac_swing"


# GENERATOR
def run_cli(project, *args):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "siktafold", *args], cwd=project,
                          capture_output=True, text=True, env=environment)


def test_generated_file_equals_the_committed_one(project):
    result = run_cli(project, "conditions", "fc_ota")
    assert result.returncode == 0, result.stderr
    built = project / "build" / "fc_ota" / "conditions.sp"

    assert built.read_text() == COMMITTED.read_text()
    assert built.read_text().splitlines()[0] == (
        "* Generated by 'siktafold conditions fc_ota' from "
        "signoff/fc_ota.specification.toml; do not edit")


def test_committed_file_holds_the_specification(conditions):
    lines = COMMITTED.read_text().splitlines()
    assert len(lines) == 2 and lines[1].startswith(".param ")
    written = dict(pair.split("=") for pair in lines[1].split()[1:])

    assert list(written) == list(NAMES)
    assert {name: float(text) for name, text in written.items()} == pytest.approx(conditions)


def test_render_names_its_source():
    spec = specification.for_cell(ROOT, "fc_ota")
    text = generator.render(spec, "signoff/fc_ota.specification.toml")
    assert text == COMMITTED.read_text()


@pytest.mark.parametrize("damage", ["missing", "garbled", "range", "field"])
def test_generator_refuses_a_bad_specification_and_writes_nothing(project, damage):
    path = project / "signoff" / "fc_ota.specification.toml"
    text = path.read_text()
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text((CASES / "garbled.specification.toml").read_text())
    elif damage == "range":
        assert "output_low_v = 0.45" in text
        path.write_text(text.replace("output_low_v = 0.45", "output_low_v = 0.65"))
    else:
        assert "reference_ua = 10" in text
        path.write_text(text.replace("reference_ua = 10", "reference_ua = \"10u\""))
    result = run_cli(project, "conditions", "fc_ota")

    assert result.returncode == 2
    assert "fc_ota.specification.toml" in result.stderr
    assert not (project / "build").exists()


def test_generator_refuses_a_cell_without_specification(project):
    result = run_cli(project, "conditions", "nokit_ota")

    assert result.returncode == 2
    assert "nokit_ota.specification.toml" in result.stderr
    assert not (project / "build").exists()


# SIGN-OFF CONFIGURATION
@pytest.fixture(scope="module")
def configuration():
    return tomllib.loads(SIGNOFF.read_text())


def test_signoff_includes_the_committed_conditions(configuration):
    assert configuration["spice"]["include"] == ["benches/fc_ota_conditions.sp"]
    assert {"committed": "benches/fc_ota_conditions.sp",
            "built": "build/fc_ota/conditions.sp"} in configuration["rebuilt"]


def test_signoff_runs_every_deck(configuration):
    named = {bench["name"]: bench["deck"] for bench in configuration["bench"]}
    assert named == {name: f"benches/{name}.sp" for name in benches.FIGURES}


def test_signoff_reads_the_booster_gains_from_their_bench(configuration):
    figures = {row["name"]: row["figure"] for row in configuration["spec"]}
    assert figures["booster_gain_1"] == "booster.booster_gain_1"
    assert figures["booster_gain_2"] == "booster.booster_gain_2"
    for figure in figures.values():
        bench, name = figure.split(".")
        assert name in benches.FIGURES[bench], figure


def test_signoff_swing_levels_are_the_output_range(configuration):
    spec = specification.for_cell(ROOT, "fc_ota")
    row = next(row for row in configuration["spec"] if row["name"] == "dc_gain_swing")
    assert row["at"]["vout"] == [spec.output_low_v, spec.output_high_v]


def test_signoff_target_builds_the_conditions_first():
    makefile = (ROOT / "Makefile").read_text()
    target = re.search(r"^signoff:(.*)$", makefile, re.MULTILINE)
    assert target and "conditions" in target.group(1).split()
    assert "\t$(SIKTAFOLD) conditions $(CELL)" in makefile.split("\nconditions:", 1)[1]
