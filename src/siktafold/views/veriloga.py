import csv
import math
import shutil
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from .. import benches, specification
from ..errors import SiktaError
from ..project import root as project_root
from ..project import topology, write


class ViewError(SiktaError):
    pass


CORNER = "tt"
FIELDS = ["row", "where", "value", "unit", "netlist"]

# Each sign-off row the model is fitted to, as the bench figure it is measured by and its unit
ROWS = {
    "dc_gain": ("gain_db", "dB"),
    "gbw": ("gbw_mhz", "MHz"),
    "phase_margin": ("pm_deg", "deg"),
    "slew_rise": ("slew_rise_vus", "V/us"),
    "slew_fall": ("slew_fall_vus", "V/us"),
    "supply_current": ("idd_ua", "uA"),
}
BENCHES = ("ac", "tran", "op")

# MODEL CONSTANTS
# The extracted block's output reads 0.149 pF at 1 MHz and 0.159 pF at 100 MHz at tt with the
# output held at the common mode. The model carries it so that a load other than the
# specification's is shared out as on the block.
OUTPUT_CAPACITANCE = 150e-15
# The extracted block's ibias sits at 0.305 V with the reference flowing at tt
BIAS_VOLTAGE = 0.30
STEP_EDGE = 100e-12          # the slew bench's input edge
FIT_ITERATIONS = 60

# TOLERANCES
# Each model figure against the extracted block's at tt. A factor of 2 on gm or rout moves the
# gain by 6 dB, on gm the bandwidth by 46 % or more, and on the second pole the phase margin
# by 11 deg or more. The two slew rates lie 16 % apart. Every bound is far inside those.
GAIN_TOLERANCE_DB = 0.1      # the fit sets gm * rout exactly and the bench reads it at 10 Hz
GBW_TOLERANCE = 0.01         # the bench interpolates the unity crossing between 40 points a decade
PM_TOLERANCE_DEG = 0.5       # the phase at that crossing carries the same interpolation
SLEW_TOLERANCE = 0.02        # the fit integrates the follower in Python, ngspice with its own steps
SUPPLY_TOLERANCE = 0.001     # the model draws a constant current, so only rounding is left


@dataclass(frozen=True)
class Tolerance:
    amount: float
    relative: bool           # a fraction of the extracted figure, else in its own unit


TOLERANCES = {
    "gain_db": Tolerance(GAIN_TOLERANCE_DB, False),
    "gbw_mhz": Tolerance(GBW_TOLERANCE, True),
    "pm_deg": Tolerance(PM_TOLERANCE_DEG, False),
    "slew_rise_vus": Tolerance(SLEW_TOLERANCE, True),
    "slew_fall_vus": Tolerance(SLEW_TOLERANCE, True),
    "idd_ua": Tolerance(SUPPLY_TOLERANCE, True),
}


@dataclass(frozen=True)
class Fit:
    gm: float                # S
    rout: float              # Ohm
    cout: float              # F
    pole_hz: float           # the second pole
    irise: float             # A, the largest current into out
    ifall: float             # A, the largest current out of out
    iq: float                # A, vdd to vss, the reference excluded
    rbias: float             # Ohm, ibias to vss


@dataclass(frozen=True)
class Comparison:
    figure: str
    model: float
    extracted: float
    difference: float        # model less extracted, as a fraction where the tolerance is one
    tolerance: Tolerance

    @property
    def passed(self):
        return abs(self.difference) <= self.tolerance.amount

    @property
    def share(self):
        """The difference as a share of its tolerance."""
        return abs(self.difference) / self.tolerance.amount


# SIGN-OFF VALUES
def read_values(path, corner=CORNER):
    """The extracted block's figures at one corner from a sign-off values table, keyed by
    bench figure."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path}: no such values table")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != FIELDS:
            raise ViewError(f"{path}: not a values table ({', '.join(FIELDS)})")
        for number, entry in enumerate(reader, start=2):
            if entry["row"] not in ROWS or entry["where"] != corner:
                continue
            figure, unit = ROWS[entry["row"]]
            where = f"{path}:{number}: {entry['row']} at {corner}"
            if None in entry or None in entry.values():
                raise ViewError(f"{where} does not have the table's {len(FIELDS)} fields")
            if figure in found:
                raise ViewError(f"{where} is given twice")
            if entry["unit"] != unit:
                raise ViewError(f"{where} is in {entry['unit']!r}, not {unit}")
            if entry["netlist"] != "layout":
                raise ViewError(f"{where} is of the {entry['netlist']!r} netlist, not the "
                                f"extracted layout")
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise ViewError(f"{where}: value {entry['value']!r} is not a number") from None
            if not math.isfinite(value) or value <= 0:
                raise ViewError(f"{where}: value {value} is not a positive number")
            found[figure] = value
    missing = [row for row, (figure, _) in ROWS.items() if figure not in found]
    if missing:
        raise ViewError(f"{path}: no {corner} row for {', '.join(missing)}")
    return found


# FIT
def two_poles(gain, unity_hz, margin_deg, capacitance):
    """gm and the second pole that give an amplifier of DC gain `gain`, whose first pole is
    set by rout = gain / gm on `capacitance`, its unity-gain frequency and phase margin."""
    omega = 2 * math.pi * unity_hz
    phase = math.pi - math.radians(margin_deg)
    gm = omega * capacitance

    # The phase sets the second pole for the first pole of the last gm, and the magnitude
    # then sets gm. The first pole lies a thousand times below the crossing, so this settles
    # in a few steps.
    for _ in range(FIT_ITERATIONS):
        first = gm / (gain * capacitance)
        second_phase = phase - math.atan(omega / first)
        if not 0 < second_phase < math.pi / 2:
            raise ViewError(f"a phase margin of {margin_deg} deg at {unity_hz / 1e6} MHz and a "
                            f"gain of {gain:.4g} can't come from two poles")
        second = omega / math.tan(second_phase)
        squared = gain ** 2 / (1 + (omega / second) ** 2) - 1
        if squared <= 0:
            raise ViewError(f"a gain of {gain:.4g} is below unity at {unity_hz / 1e6} MHz")
        gm = omega / math.sqrt(squared) * gain * capacitance

    # the last step must have settled
    first = gm / (gain * capacitance)
    second = omega / math.tan(phase - math.atan(omega / first))
    magnitude = gain / math.sqrt((1 + (omega / first) ** 2) * (1 + (omega / second) ** 2))
    if not math.isclose(magnitude, 1, rel_tol=1e-9):
        raise ViewError(f"the two-pole fit did not settle in {FIT_ITERATIONS} steps")
    return gm, second / (2 * math.pi)


def limited(drive, irise, ifall):
    """The output current for an unlimited drive: linear near zero, within -ifall and irise."""
    limit = irise if drive > 0 else ifall
    return drive / math.sqrt(math.sqrt(1 + (drive / limit) ** 4))


def follower_slew(fit, load, supply, start, end):
    """The 20 % to 80 % slope (V/s) of the model as the slew bench's follower, for a step from
    `start` to `end`, integrated from the settled state before the step."""
    capacitance = load + fit.cout
    omega = 2 * math.pi * fit.pole_hz
    middle = supply / 2

    def output_current(lag, out):
        return limited(fit.gm * lag, fit.irise, fit.ifall) - (out - middle) / fit.rout

    def held(out):
        return output_current(start - out, out)

    settled = brentq(held, start - 0.5, start + 0.5, xtol=1e-15)

    def derivative(time, state):
        lag, out = state
        driven = start + (end - start) * min(time / STEP_EDGE, 1)
        return [omega * (driven - out - lag), output_current(lag, out) / capacitance]

    rising = end > start
    low, high = min(start, end), max(start, end)
    level_20 = low + 0.2 * (high - low)
    level_80 = low + 0.8 * (high - low)
    first, last = (level_20, level_80) if rising else (level_80, level_20)

    def crossed_first(time, state):
        return state[1] - first

    def crossed_last(time, state):
        return state[1] - last

    crossed_first.direction = crossed_last.direction = 1 if rising else -1
    crossed_last.terminal = True
    result = solve_ivp(derivative, (0, 400e-9), [start - settled, settled], method="Radau",
                       rtol=1e-10, atol=1e-13, max_step=STEP_EDGE,
                       events=(crossed_first, crossed_last))
    if not result.success or not len(result.t_events[0]) or not len(result.t_events[1]):
        raise ViewError(f"the model's follower does not pass both slew levels from {start} V "
                        f"to {end} V")
    return abs(last - first) / (result.t_events[1][0] - result.t_events[0][0])


def fit(figures, conditions, supply=benches.CORNERS[CORNER].vdd,
        cout=OUTPUT_CAPACITANCE):
    """The model's parameters from the extracted block's figures under the bench conditions."""
    load = conditions["cload"]
    reference = conditions["iref"]
    capacitance = load + cout
    gain = 10 ** (figures["gain_db"] / 20)
    gm, pole_hz = two_poles(gain, figures["gbw_mhz"] * 1e6, figures["pm_deg"], capacitance)
    iq = figures["idd_ua"] * 1e-6 - reference
    if iq <= 0:
        raise ViewError(f"a supply current of {figures['idd_ua']} uA is not above the "
                        f"{reference * 1e6:g} uA reference")

    # Each slew current starts from the slew rate on the whole load and is then solved so
    # that the follower, integrated as the model stands, reads the bench's slope. The
    # bench's 0.3 V step is only a few times the input's linear range, so the slope between
    # 20 % and 80 % falls short of current over capacitance.
    rise = figures["slew_rise_vus"] * 1e6
    fall = figures["slew_fall_vus"] * 1e6
    model = Fit(gm, gain / gm, cout, pole_hz, rise * capacitance, fall * capacitance, iq,
                BIAS_VOLTAGE / reference)
    low, high = conditions["vlow"], conditions["vhigh"]

    def solve(name, target, start, end):
        def miss(current):
            trial = replace(model, **{name: current})
            return follower_slew(trial, load, supply, start, end) - target

        guess = target * capacitance
        try:
            return brentq(miss, 0.5 * guess, 4 * guess, xtol=1e-15, rtol=1e-12)
        except ValueError:
            raise ViewError(f"no {name} between {0.5 * guess:.3g} A and {4 * guess:.3g} A gives "
                            f"the follower a slope of {target / 1e6:g} V/us") from None

    model = replace(model, irise=solve("irise", rise, low, high))
    model = replace(model, ifall=solve("ifall", fall, high, low))
    return model


# VERILOG-A
def render(cell, model, shown):
    return f"""\
// Generated by 'siktafold veriloga {cell}' from {shown} at {CORNER}; do not edit
`include "disciplines.vams"
`include "constants.vams"

module {cell}(vdd, vss, inp, inn, out, ibias);
    inout vdd, vss, inp, inn, out, ibias;
    electrical vdd, vss, inp, inn, out, ibias;
    electrical lag;

    // FITTED AT TT
    parameter real gm = {model.gm:.6e} from (0:inf);          // S
    parameter real rout = {model.rout:.6e} from (0:inf);        // Ohm
    parameter real cout = {model.cout:.6e} from [0:inf);        // F
    parameter real fp2 = {model.pole_hz:.6e} from (0:inf);         // Hz, second pole
    parameter real irise = {model.irise:.6e} from (0:inf);       // A, largest current into out
    parameter real ifall = {model.ifall:.6e} from (0:inf);       // A, largest current out of out
    parameter real iq = {model.iq:.6e} from [0:inf);          // A, vdd to vss
    parameter real rbias = {model.rbias:.6e} from (0:inf);       // Ohm, ibias to vss

    real drive, limit;

    analog begin
        // SECOND POLE
        // The input difference reaches the transconductance through a first-order lag,
        // held on a 1 mS conductance so that its currents stay small.
        I(lag, vss) <+ 1e-3 * (V(lag, vss) - V(inp, inn));
        I(lag, vss) <+ 1e-3 * ddt(V(lag, vss)) / (2 * `M_PI * fp2);

        // LIMITED TRANSCONDUCTANCE
        // The clip departs from gm times the input only at the fifth order, so the
        // small-signal transconductance is exactly gm.
        drive = gm * V(lag, vss);
        if (drive > 0)
            limit = irise;
        else
            limit = ifall;
        I(vss, out) <+ drive / sqrt(sqrt(1 + pow(drive / limit, 4)));

        // OUTPUT
        // rout returns to mid-supply, so the follower has no offset at a 0.6 V common mode.
        I(out, vss) <+ (V(out, vss) - V(vdd, vss) / 2) / rout;
        I(out, vss) <+ ddt(cout * V(out, vss));

        // SUPPLY AND REFERENCE
        // The block is class A, so its supply current stays constant while it slews.
        I(vdd, vss) <+ iq;
        I(ibias, vss) <+ V(ibias, vss) / rbias;
    end
endmodule
"""


def generate(root, cell, values=None):
    """The Verilog-A text of a cell from its sign-off values at tt."""
    topology(cell)
    source = Path(values) if values else root / "doc" / "runs" / f"signoff_{cell}_values.csv"
    figures = read_values(source)
    conditions = specification.for_cell(root, cell).params()
    model = fit(figures, conditions)
    resolved = source.resolve()
    shown = resolved.relative_to(root) if resolved.is_relative_to(root) else source
    return render(cell, model, shown)


# SIMULATION
def compile_model(source, folder, openvaf="openvaf"):
    """Compile a Verilog-A file with openvaf into `folder`; returns the .osdi file."""
    source = Path(source)
    folder = Path(folder)
    if not source.is_file():
        raise ViewError(f"{source}: no such Verilog-A file")
    if shutil.which(openvaf) is None:
        raise ViewError(f"{openvaf} not found on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{source.stem}.osdi"
    target.unlink(missing_ok=True)
    try:
        result = subprocess.run([openvaf, str(source.resolve()), "-o", str(target.resolve())],
                                capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise ViewError(f"{source}: openvaf ran past 300 s") from None
    log = result.stdout + result.stderr
    (folder / "openvaf.log").write_text(log)
    if result.returncode != 0 or not target.is_file():
        lines = [line for line in log.splitlines() if line.strip()]
        raise ViewError(f"{source}: openvaf exited with status {result.returncode}: "
                        f"{lines[-1] if lines else 'no output'}")
    return target


def wrapper(osdi, module, folder):
    """A netlist that holds the compiled model as the subcircuit every bench instantiates."""
    osdi = Path(osdi).resolve()
    if any(character.isspace() or character in "'\"" for character in str(osdi)):
        raise ViewError(f"{osdi}: ngspice can't load a path with spaces or quotes")
    cell = benches.BENCH_CELL
    # pre_osdi loads the library before the netlist is parsed, from a file that the bench
    # header includes
    text = (f"* {cell} as its Verilog-A model {module}\n"
            f".control\npre_osdi {osdi}\n.endc\n"
            f".subckt {cell} vdd vss inp inn out ibias\n"
            f"nmodel vdd vss inp inn out ibias {module}_model\n"
            f".model {module}_model {module}\n"
            f".ends {cell}\n")
    target = Path(folder) / f"{module}_model.spice"
    write(target, text)
    return target


def measure(netlist, folder, conditions):
    """The model's figures from the ac, tran and op benches at tt."""
    figures = {}
    for bench in BENCHES:
        figures.update(benches.run_bench(bench, netlist, CORNER, Path(folder) / bench,
                                         conditions))
    return {figure: figures[figure] for figure, _ in ROWS.values()}


def simulate(source, folder, conditions, module):
    """Compile a Verilog-A file and run the benches on it."""
    osdi = compile_model(source, folder)
    return measure(wrapper(osdi, module, folder), folder, conditions)


# COMPARISON
def compare(model_figures, extracted_figures):
    """Each figure of the model against the extracted block's, with its tolerance."""
    rows = []
    for figure, tolerance in TOLERANCES.items():
        values = []
        for name, table in (("model", model_figures), ("extracted", extracted_figures)):
            value = table.get(figure) if isinstance(table, dict) else None
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ViewError(f"the {name} figures have no number for {figure}: {value!r}")
            values.append(float(value))
        model, extracted = values
        if tolerance.relative:
            if extracted == 0:
                raise ViewError(f"the extracted {figure} is zero, so no relative difference")
            difference = model / extracted - 1
        else:
            difference = model - extracted
        rows.append(Comparison(figure, model, extracted, difference, tolerance))
    return rows


def worst(rows):
    """The row whose difference takes the largest share of its tolerance."""
    if not rows:
        raise ViewError("no comparison to judge")
    return max(rows, key=lambda row: row.share)


def table(rows):
    lines = [f"{'figure':14s} {'model':>10s} {'extracted':>10s} {'difference':>11s} "
             f"{'tolerance':>10s}  status"]
    for row in rows:
        if row.tolerance.relative:
            difference = f"{row.difference * 100:+.2f} %"
            bound = f"{row.tolerance.amount * 100:g} %"
        else:
            difference = f"{row.difference:+.3f}"
            bound = f"{row.tolerance.amount:g}"
        lines.append(f"{row.figure:14s} {row.model:10.4f} {row.extracted:10.4f} "
                     f"{difference:>11s} {bound:>10s}  {'pass' if row.passed else 'FAIL'}")
    return "\n".join(lines)


# COMMAND
def command(args):
    root = project_root()
    text = generate(root, args.cell, args.values)
    target = Path(args.out) if args.out else root / "build" / "views" / f"{args.cell}.va"
    target = target.resolve()
    write(target, text)
    print(f"wrote {target.relative_to(root) if target.is_relative_to(root) else target}")
    if not args.check:
        return 0

    model_file = Path(args.model) if args.model else root / "views" / f"{args.cell}.va"
    values = Path(args.values) if args.values else \
        root / "doc" / "runs" / f"signoff_{args.cell}_values.csv"
    extracted = read_values(values)
    conditions = specification.for_cell(root, args.cell).params()
    folder = root / "build" / "views" / "veriloga"
    rows = compare(simulate(model_file, folder, conditions, args.cell), extracted)
    print(table(rows))
    failed = [row.figure for row in rows if not row.passed]
    if failed:
        print(f"VERILOG-A CHECK FAIL: {', '.join(failed)} outside tolerance")
        return 1
    largest = worst(rows)
    print(f"VERILOG-A CHECK PASS: the largest difference is {largest.figure} at "
          f"{largest.share * 100:.0f} % of its tolerance")
    return 0


def add_command(subparsers):
    step = subparsers.add_parser("veriloga",
                                 help="write build/views/CELL.va, the Verilog-A model fitted to "
                                      "the sign-off values at tt")
    step.add_argument("cell")
    step.add_argument("--values", help="values table of the sign-off run "
                                       "(default doc/runs/signoff_CELL_values.csv)")
    step.add_argument("--out", help="a file other than build/views/CELL.va")
    step.add_argument("--check", action="store_true",
                      help="then compile the model with openvaf, run the ac, tran and op benches "
                           "on it at tt and compare it with the values; exits 1 on a miss")
    step.add_argument("--model", help="with --check, a model other than views/CELL.va")
    step.set_defaults(run=command)
