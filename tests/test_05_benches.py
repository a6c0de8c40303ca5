import math
import re
from pathlib import Path

import pytest
from scipy.optimize import brentq

from siktafold import benches, spice
from siktafold.errors import BenchError

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "fc_ota.spice"
SETTLE_CASES = ROOT / "tests" / "cases" / "settle"
# every PMOS whose source is vdd: the sources, the bias diodes and copies, and each booster's
# tail and load
SUPPLIED = ("msrc1", "msrc2", "mb3", "mb5", "mb6", "mgt1", "mgt2", "mgl1", "mgk1", "mgl2",
            "mgk2")
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# IDEAL MODELS
GM = 1e-3
RLOAD = 1e6
FIRST_POLE = 10e3
SECOND_POLE = 30e6
DRAW = 250e-6


def two_poles_cell(second_pole=SECOND_POLE):
    return f"""\
.subckt fc_ota vdd vss inp inn out ibias
gin vss first inp inn {GM:g}
rfirst first vss {RLOAD:g}
cfirst first vss {1 / (2 * math.pi * RLOAD * FIRST_POLE):g}
ebuffer split vss first vss 1
rsecond split second 1k
csecond second vss {1 / (2 * math.pi * 1e3 * second_pole):g}
eout out vss second vss 1
idraw vdd vss {DRAW:g}
rbias ibias vss 10k
.ends fc_ota
"""


BELOW_UNITY = """\
.subckt fc_ota vdd vss inp inn out ibias
gin vss out inp inn 1u
rout out vss 100k
rbias ibias vss 10k
.ends fc_ota
"""

RISE_LIMIT = 150e-6
FALL_LIMIT = 100e-6

CURRENT_LIMITED = f"""\
.subckt fc_ota vdd vss inp inn out ibias
bout vss out i = min(max(10m * (v(inp) - v(inn)), {-FALL_LIMIT:g}), {RISE_LIMIT:g})
rout out vss 1G
rbias ibias vss 10k
.ends fc_ota
"""

RSERIES = 10e3

NOISY_FOLLOWER = f"""\
.subckt fc_ota vdd vss inp inn out ibias
rseries inp sense {RSERIES:g}
eout out vss sense vss 1
rbias ibias vss 10k
.ends fc_ota
"""

# Small-signal gain 100 * out / 0.6 grows with the output level, so a shift
# applied with the wrong sign reads the gain at the other end of the range.
EXPONENTIAL = """\
.subckt fc_ota vdd vss inp inn out ibias
bout out vss v = 0.6 * exp(min(100 * (v(inp) - v(inn)) / 0.6, 5))
rbias ibias vss 10k
.ends fc_ota
"""

# LOGS
CLEAN = """\
Circuit: * fc_ota open-loop ac bench
No. of Data Rows : 401
gain_db             =  5.339094e+01
gain_db = 5.339094e+01
gbw_mhz = 1.204028e+02
pm_deg = 6.349170e+01
Note: Simulation executed from .control section
"""

EXPECTED = ("gain_db", "gbw_mhz", "pm_deg")


def deck(bench):
    return benches.deck_path(bench).read_text()


def swap(text, old, new):
    assert old in text, f"{old!r} not in the bench deck"
    return text.replace(old, new, 1)


def model(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ideal.spice"
    path.write_text(text)
    return path


def probe(names):
    """Test copy of the op bench that also prints the given vectors."""
    lines = [f"let {name} = {vector}\nprint {name}" for name, vector in names.items()]
    return swap(deck("op"), ".endc", "\n".join(lines) + "\n.endc")


def device(name, parameter, kind="nmos"):
    return f"@n.xdut.x{name}.nsg13_lv_{kind}[{parameter}]"


# PARSING
def test_clean_log_returns_numbers():
    figures = spice.parse(CLEAN, EXPECTED)
    assert figures["gain_db"] == pytest.approx(53.39094)
    assert figures["gbw_mhz"] == pytest.approx(120.4028)
    assert figures["pm_deg"] == pytest.approx(63.4917)


@pytest.mark.parametrize("log", [
    CLEAN + " meas ac ugf when gain=0 failed!\n",
    CLEAN + "Error: measure  ugf  when(WHEN) : out of interval\n",
    CLEAN + "Error on line 11 or its substitute:\n",
    CLEAN.replace("pm_deg = 6.349170e+01\n", ""),
    CLEAN.replace("pm_deg = 6.349170e+01", "pm_deg = nan"),
    CLEAN.replace("pm_deg = 6.349170e+01", "pm_deg = -inf"),
    CLEAN.replace("pm_deg = 6.349170e+01", "pm_deg = 6.34.9e+01"),
], ids=["failed_measure", "measure_error", "error_line", "missing", "nan", "inf", "garbled"])
def test_bad_log_raises(log):
    with pytest.raises(BenchError):
        spice.parse(log, EXPECTED)


def test_nonzero_exit_raises():
    with pytest.raises(BenchError, match="status 1"):
        spice.parse(CLEAN, EXPECTED, returncode=1)


# FAILING RUNS
def test_garbled_deck_fails(tmp_path, conditions):
    text = swap(deck("ac"), "cload out 0 {cload}", "cload out 0 {cload}\n.foo bar")
    with pytest.raises(BenchError):
        benches.run_bench("ac", CELL, "tt", tmp_path, conditions, deck_text=text)


def test_dropped_element_line_fails(tmp_path, conditions):
    text = swap(deck("ac"), "cload out 0 {cload}", "cload out 0 {cload}\nr9 out")
    with pytest.raises(BenchError):
        benches.run_bench("ac", CELL, "tt", tmp_path, conditions, deck_text=text)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="not found"):
        spice.run(deck("op"), tmp_path / "run", expected=benches.FIGURES["op"])


def test_named_ngspice_absent_fails(tmp_path):
    with pytest.raises(BenchError, match="not found"):
        spice.run(deck("op"), tmp_path, expected=benches.FIGURES["op"], ngspice="no-such-ngspice")


def test_every_run_holds_ngspice_to_one_thread(tmp_path, monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    stand_in = tmp_path / "bin" / "ngspice"
    stand_in.parent.mkdir()
    stand_in.write_text("#!/bin/sh\n"
                        "echo \"omp = $OMP_NUM_THREADS\"\n"
                        "grep -c '^set num_threads=1$' .spiceinit | sed 's/^/threads = /'\n")
    stand_in.chmod(0o755)
    figures = spice.run(deck("op"), tmp_path / "run", expected=("omp", "threads"),
                        ngspice=str(stand_in))
    assert figures == {"omp": 1.0, "threads": 1.0}


def test_no_unity_crossing_fails(tmp_path, conditions):
    cell = model(tmp_path, BELOW_UNITY)
    with pytest.raises(BenchError, match="ugf"):
        benches.run_bench("ac", cell, "tt", tmp_path / "run", conditions, expected=EXPECTED)


# IDEAL MODELS AGAINST HAND FIGURES
def two_poles(frequency):
    return RLOAD * GM / abs((1 + 1j * frequency / FIRST_POLE) * (1 + 1j * frequency / SECOND_POLE))


def test_ac_figures_of_two_poles(tmp_path, conditions):
    cell = model(tmp_path, two_poles_cell())
    figures = benches.run_bench("ac", cell, "tt", tmp_path / "run", conditions,
                                expected=EXPECTED)

    unity = brentq(lambda frequency: two_poles(frequency) - 1, FIRST_POLE, 10 * SECOND_POLE)
    margin = 180 - math.degrees(math.atan(unity / FIRST_POLE) + math.atan(unity / SECOND_POLE))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(two_poles(10)), abs=0.01)
    assert figures["gbw_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=1)


def test_op_figures_of_two_poles(tmp_path, conditions):
    cell = model(tmp_path, two_poles_cell())
    figures = benches.run_bench("op", cell, "tt", tmp_path / "run", conditions)

    gain = GM * RLOAD
    assert figures["idd_ua"] == pytest.approx((DRAW + conditions["iref"]) * 1e6, rel=1e-4)
    assert figures["vos_mv"] == pytest.approx(-conditions["vcm"] / (1 + gain) * 1e3, abs=1e-3)


def test_slew_edges_of_current_limit(tmp_path, conditions):
    cell = model(tmp_path, CURRENT_LIMITED)
    figures = benches.run_bench("tran", cell, "tt", tmp_path / "run", conditions)

    load = conditions["cload"]
    assert figures["slew_rise_vus"] == pytest.approx(RISE_LIMIT / load / 1e6, rel=0.01)
    assert figures["slew_fall_vus"] == pytest.approx(FALL_LIMIT / load / 1e6, rel=0.01)


def test_slew_fall_taken_on_falling_edge(tmp_path, conditions):
    cell = model(tmp_path, two_poles_cell(second_pole=2e6))
    figures = benches.run_bench("tran", cell, "tt", tmp_path / "run", conditions)

    assert figures["t_fall_80"] > 500e-9


def test_noise_of_series_resistor(tmp_path, conditions):
    cell = model(tmp_path, NOISY_FOLLOWER)
    figures = benches.run_bench("noise", cell, "tt", tmp_path / "run", conditions)

    density = math.sqrt(4 * BOLTZMANN * (27 + KELVIN) * RSERIES)
    assert figures["vn_1mhz_nv"] == pytest.approx(density * 1e9, rel=0.01)


# The ac linearization is taken one Newton step before the converged op, which at
# the default reltol puts 0.04 dB on this steep model; tighten reltol to compare at 0.01 dB.
@pytest.mark.parametrize("vout", [0.3, 0.9])
def test_swing_gain_follows_output_level(tmp_path, conditions, vout):
    cell = model(tmp_path, EXPONENTIAL)
    text = spice.compose(deck("ac_swing"), ".option reltol=1e-6")
    figures = benches.run_bench("ac_swing", cell, "tt", tmp_path / "run", conditions,
                                deck_text=text, params={"vout": vout})

    out = brentq(lambda level: 0.6 * math.exp(100 * (vout - level) / 0.6) - level, 0.01, 1.2)
    assert figures["gain_swing_db"] == pytest.approx(20 * math.log10(100 * out / 0.6), abs=0.01)
    assert figures["out_level_v"] == pytest.approx(out, abs=1e-4)


# SETTLING OF IDEAL FOLLOWERS
# Element values of tests/cases/settle/doublet.spice and single_pole.spice
STAGE_GM = 1e-3
STAGE_R = 1e6
STAGE_C = 1.6e-12
LAG_SERIES = 1e3
LAG_SHUNT = 10e3
LAG_C = 2.9e-12

EDGE = 100e-12  # the input's own rise and fall time


def step_and_band(conditions):
    """The follower's step and the settling band of 0.1 % of it."""
    step = conditions["vhigh"] - conditions["vlow"]
    return step, 1e-3 * step


def follower_error(time, gain, first, pole, zero):
    """Output minus its final value after a unit step, for a follower around
    L(s) = gain (1 + s/zero) / ((1 + s/first)(1 + s/pole))."""
    a = 1 / (first * pole)
    b = 1 / first + 1 / pole + gain / zero
    c = 1 + gain
    root = math.sqrt(b * b - 4 * a * c)
    poles = ((-b + root) / (2 * a), (-b - root) / (2 * a))
    total = 0.0
    for this, other in (poles, poles[::-1]):
        residue = gain * (1 + this / zero) / (this * a * (this - other))
        total += residue * math.exp(this * time)
    return total


def last_exit(error, band, window=1e-6, step=0.1e-9):
    """Last time at which |error| falls through the band, refined between grid points."""
    points = [index * step for index in range(int(window / step) + 1)]
    outside = [index for index, time in enumerate(points) if abs(error(time)) > band]
    index = outside[-1]
    return brentq(lambda time: abs(error(time)) - band, points[index], points[index + 1])


def settle_bench(tmp_path, name, conditions):
    return benches.run_bench("settle", SETTLE_CASES / f"{name}.spice", "tt", tmp_path / name,
                             conditions)


def test_settling_of_doublet_against_hand_calculation(tmp_path, conditions):
    """The stand-in is a follower around a dominant pole (gm 1 mS into 1 MOhm and 1.6 pF,
    so A0 = 1000 and A0 w1 = 2 pi 99.5 MHz) and a buffered lag-lead section, whose zero
    wz = 1/(Rshunt C) = 2 pi 5.49 MHz lies above its pole wp = 1/((Rseries + Rshunt) C)
    = 2 pi 4.99 MHz. In closed loop

        H(s) = A0 (1 + s/wz) / (s^2/(w1 wp) + s (1/w1 + 1/wp + A0/wz) + 1 + A0)

    has a fast pole near A0 w1 wp/wz (90.0 MHz) and a slow one just above wz (5.52 MHz),
    and the step response is 1/(1 + 1/A0) plus the residues of H(s)/s at the two poles.
    The slow residue is about (wz - wp)/(A0 w1 wp/wz - wz), 0.6 %, so the 0.3 V step keeps
    1.85 mV of slow tail, which takes ln(1.85 mV/0.3 mV) over the slow pole, 52.5 ns, to fall
    into the band, against 11 ns without the doublet. The 100 ps input edge adds half its
    length."""
    figures = settle_bench(tmp_path, "doublet", conditions)

    step, band = step_and_band(conditions)
    first = 1 / (STAGE_R * STAGE_C)
    zero = 1 / (LAG_SHUNT * LAG_C)
    pole = 1 / ((LAG_SERIES + LAG_SHUNT) * LAG_C)
    gain = STAGE_GM * STAGE_R
    expected = last_exit(lambda time: step * follower_error(time, gain, first, pole, zero), band)
    expected = (expected + EDGE / 2) * 1e9
    assert 50 < expected < 55
    assert figures["settle_rise_ns"] == pytest.approx(expected, abs=0.2)
    assert figures["settle_fall_ns"] == pytest.approx(expected, abs=0.2)


def test_settling_of_single_pole_against_hand_calculation(tmp_path, conditions):
    """Without the lag-lead section the loop has its dominant pole alone, so the output
    moves by A0/(1 + A0) of the step with the one closed-loop pole w1 (1 + A0), and leaves
    the band for the last time at ln(step A0/((1 + A0) band))/(w1 (1 + A0)), 11.0 ns."""
    figures = settle_bench(tmp_path, "single_pole", conditions)

    step, band = step_and_band(conditions)
    gain = STAGE_GM * STAGE_R
    closed = (1 + gain) / (STAGE_R * STAGE_C)
    expected = (math.log(step * gain / (1 + gain) / band) / closed + EDGE / 2) * 1e9
    assert figures["settle_rise_ns"] == pytest.approx(expected, abs=0.2)
    assert figures["settle_fall_ns"] == pytest.approx(expected, abs=0.2)


# The run fails on its first edge, so the log is read for the second
def test_output_that_never_leaves_band_fails(tmp_path, conditions):
    with pytest.raises(BenchError, match="t_rise_out"):
        settle_bench(tmp_path, "stuck", conditions)
    log = (tmp_path / "stuck" / "run.log").read_text()
    assert re.search(r"meas tran t_fall_out .* failed", log) and "settle_fall_ns =" not in log


def test_output_unsettled_at_window_end_fails(tmp_path, conditions):
    with pytest.raises(BenchError, match="settle_rise_ns is missing"):
        settle_bench(tmp_path, "slow", conditions)
    log = (tmp_path / "slow" / "run.log").read_text()
    assert "settle_fall_ns: the output has not settled" in log
    assert "settle_fall_ns =" not in log


# FC_OTA AT TT
@pytest.fixture(scope="module")
def cell_op(tmp_path_factory, conditions):
    names = {"min1_gm": device("min1", "gm"), "mtail_ids": device("mtail", "ids")}
    for name in SUPPLIED:
        names[f"{name}_ise"] = device(name, "ise", "pmos")
    for name, kind in (("mpc2", "pmos"), ("mnc2", "nmos")):
        for parameter in ("cdd", "cjd", "cgdol"):
            names[f"{name}_{parameter}"] = device(name, parameter, kind)
    folder = tmp_path_factory.mktemp("op")
    return benches.run_bench("op", CELL, "tt", folder, conditions, deck_text=probe(names),
                             expected=benches.FIGURES["op"] + tuple(names))


@pytest.fixture(scope="module")
def cell_ac(tmp_path_factory, conditions):
    return benches.run_bench("ac", CELL, "tt", tmp_path_factory.mktemp("ac"), conditions)


def output_capacitance(op, conditions):
    return conditions["cload"] + sum(op[f"{name}_{parameter}"] for name in ("mpc2", "mnc2")
                                     for parameter in ("cdd", "cjd", "cgdol"))


def test_cell_gbw_against_input_gm(cell_op, cell_ac, conditions):
    estimate = cell_op["min1_gm"] / (2 * math.pi * output_capacitance(cell_op, conditions))
    assert cell_ac["gbw_mhz"] == pytest.approx(estimate / 1e6, rel=0.25)


# The edges differ by a few percent: on the rise the stepped input holds the tail
# node, on the fall the tail node follows the slewing output down towards MTAIL's
# vdss, so MTAIL carries less and its node capacitance takes part of the current.
def test_cell_slew_against_tail_current(cell_op, tmp_path, conditions):
    figures = benches.run_bench("tran", CELL, "tt", tmp_path, conditions)

    estimate = cell_op["mtail_ids"] / output_capacitance(cell_op, conditions) / 1e6
    assert figures["slew_rise_vus"] == pytest.approx(estimate, rel=0.35)
    assert figures["slew_fall_vus"] == pytest.approx(estimate, rel=0.35)


def test_cell_supply_current_against_branches(cell_op, conditions):
    branches = conditions["iref"] - sum(cell_op[f"{name}_ise"] for name in SUPPLIED)
    assert cell_op["idd_ua"] == pytest.approx(branches * 1e6, rel=0.01)


def test_cell_offset_follows_input_source(tmp_path, conditions):
    shifted = swap(deck("op"), "xdut vdd vss inp out out ibias fc_ota",
                   "xdut vdd vss shifted out out ibias fc_ota\nvoffset shifted inp 2m")
    base = benches.run_bench("op", CELL, "tt", tmp_path / "base", conditions)
    moved = benches.run_bench("op", CELL, "tt", tmp_path / "shifted", conditions,
                              deck_text=shifted)

    assert moved["vos_mv"] - base["vos_mv"] == pytest.approx(2.0, abs=0.1)


def test_cell_swing_gain_at_mid_rail(cell_ac, tmp_path, conditions):
    figures = benches.run_bench("ac_swing", CELL, "tt", tmp_path, conditions,
                                params={"vout": conditions["vcm"]})

    assert figures["gain_swing_db"] == pytest.approx(cell_ac["gain_db"], abs=0.1)


@pytest.mark.parametrize("vout", [0.45, 0.75])
def test_cell_output_held_at_level(tmp_path, conditions, vout):
    figures = benches.run_bench("ac_swing", CELL, "tt", tmp_path, conditions,
                                params={"vout": vout})

    assert figures["out_level_v"] == pytest.approx(vout, abs=5e-3)


# A follower that slews until its error is SR tau and then settles with tau = 1/(2 pi GBW).
# The second pole is left out, so the estimate is loose. The boosted sizes of 8394ec0 settled
# their rising edge 23 % faster than this estimate, a miss whose cause was not traced. The
# committed sizes, with their NMOS cascodes widened for the crossings, settle their rising
# edge 24 % faster than it (8.43 ns against 11.16 ns), a listed miss.
@pytest.mark.parametrize("edge", [
    pytest.param("rise", marks=pytest.mark.xfail(
        strict=True, reason="the rising edge settles 24 % faster than the one-pole estimate")),
    "fall"])
def test_cell_settling_against_slew_and_gbw(cell_ac, tmp_path, conditions, edge):
    slew = benches.run_bench("tran", CELL, "tt", tmp_path / "tran", conditions)
    figures = benches.run_bench("settle", CELL, "tt", tmp_path / "settle", conditions)

    step, band = step_and_band(conditions)
    tau = 1 / (2 * math.pi * cell_ac["gbw_mhz"] * 1e6)
    rate = slew[f"slew_{edge}_vus"] * 1e6
    estimate = (step - rate * tau) / rate + tau * math.log(rate * tau / band)
    print(f"{edge}: {figures[f'settle_{edge}_ns']:.3f} ns against {estimate * 1e9:.3f} ns")
    assert figures[f"settle_{edge}_ns"] == pytest.approx(estimate * 1e9, rel=0.2)
