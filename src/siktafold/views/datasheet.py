import json
import math
import re
import tomllib
from pathlib import Path

from .. import benches, tomlfile
from ..errors import SiktaError

STATES = ("met", "missed", "met (stretch)", "missed (stretch)")
INPUT_SOURCE = "low impedance (the benches drive inp from an ideal source)"


class DatasheetError(SiktaError):
    pass


# SUMMARY OF A SIGN-OFF RUN
def read_table(path):
    """Rows of a sign-off specification table (table.md) as dicts of its cells, in order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no specification table")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("|") or line.startswith("| Row |") or line.startswith("|---"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{path}:{number}: a row of 8 cells, found {len(cells)}")
        title, limit, worst, unit, where, _, _, status = cells
        if status not in STATES:
            raise DatasheetError(f"{path}:{number}: status {status!r} is none of "
                                 f"{', '.join(STATES)}")
        sense, value = parse_limit(limit, f"{path}:{number}")
        printed_number(worst, f"{path}:{number}")
        rows.append({"title": title, "limit": limit, "sense": sense, "limit_value": value,
                     "worst": worst, "unit": unit, "where": where, "status": status})
    if not rows:
        raise DatasheetError(f"{path}: the specification table holds no rows")
    return rows


def parse_limit(text, where):
    found = re.fullmatch(r"at (least|most) (-?[0-9.eE+-]+)", text)
    if not found:
        raise DatasheetError(f"{where}: limit {text!r} is not 'at least N' or 'at most N'")
    return ("min" if found[1] == "least" else "max"), printed_number(found[2], where)


def printed_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def read_report(path):
    """Verdict and {row name: value} of the rows of a sign-off report, in the table's order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no sign-off report")
    try:
        report = json.loads(path.read_text())
        verdict, figures = report["verdict"], report["figures"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a readable sign-off report ({error})") from None
    rows = {name.removeprefix("spec."): value for name, value in figures.items()
            if name.startswith("spec.")}
    if not rows:
        raise DatasheetError(f"{path}: the report holds no specification figures")
    return verdict, rows


def rounding(printed):
    """Half a unit of the last printed digit."""
    mantissa = printed.lower().split("e")[0]
    digits = len(mantissa.split(".")[1]) if "." in mantissa else 0
    exponent = int(printed.lower().split("e")[1]) if "e" in printed.lower() else 0
    return 0.5 * 10 ** (exponent - digits)


def summarise(table, report, cell, date, commit):
    """The summary's text from a run's table and report; the two must agree row for row."""
    verdict, figures = report
    if len(figures) != len(table):
        raise DatasheetError(f"the report holds {len(figures)} specification figures and the "
                             f"table {len(table)} rows")
    lines = [f"# Summary of 'signoff run signoff/{cell}.toml', written by 'siktafold summary "
             f"{cell}' from its report and specification table; do not edit",
             f'cell = "{cell}"', f'date = "{date}"', f'commit = "{commit}"',
             f'verdict = "SIGNOFF {verdict}"', ""]
    for (name, value), row in zip(figures.items(), table):
        if abs(value - float(row["worst"])) > rounding(row["worst"]) * 1.0001:
            raise DatasheetError(f"row {name}: the report's {value} is not the table's "
                                 f"{row['worst']} of '{row['title']}'")
        lines += ["[[row]]", f'name = "{name}"', f'title = "{row["title"]}"',
                  f'limit = "{row["limit"]}"', f'worst = "{row["worst"]}"',
                  f'unit = "{row["unit"]}"', f'where = "{row["where"]}"',
                  f'status = "{row["status"]}"', ""]
    return "\n".join(lines)


def load_summary(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no sign-off summary; run 'siktafold summary' after a "
                             f"signoff run")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not a readable TOML file ({error})") from None
    for field in ("cell", "date", "commit", "verdict", "row"):
        if field not in data:
            raise DatasheetError(f"{path}: field {field!r} is missing")
    for index, row in enumerate(data["row"]):
        for field in ("name", "title", "limit", "worst", "unit", "where", "status"):
            if not isinstance(row.get(field), str):
                raise DatasheetError(f"{path}: row[{index}].{field} is missing")
        row["sense"], row["limit_value"] = parse_limit(row["limit"], f"{path}: row {row['name']}")
        printed_number(row["worst"], f"{path}: row {row['name']}")
        if row["status"] not in STATES:
            raise DatasheetError(f"{path}: row {row['name']}: status {row['status']!r}")
    return data


def compare(summary, figures):
    """Rows whose fresh figure differs from the summary's beyond its printed rounding, and
    rows that only one of the two holds; an empty list where they agree."""
    found = []
    named = {row["name"]: row for row in summary["row"]}
    for name in sorted(set(named) ^ set(figures)):
        found.append(f"{name}: only in the {'summary' if name in named else 'fresh run'}")
    for name, row in named.items():
        if name not in figures:
            continue
        value = figures[name]
        if not math.isfinite(value) or abs(value - float(row["worst"])) > rounding(
                row["worst"]) * 1.0001:
            found.append(f"{name}: {row['worst']} {row['unit']} in the summary, {value:.6g} in "
                         f"the fresh run")
    return found


# DATASHEET
def margin(row):
    worst = float(row["worst"])
    return worst - row["limit_value"] if row["sense"] == "min" else row["limit_value"] - worst


def temperatures(spec):
    """The temperature, or the range of temperatures, of the corners that bind the rows."""
    found = sorted({benches.CORNERS[name].temp for name in spec.corners})
    if not found:
        raise DatasheetError(f"{spec.path}: no binding corner gives the rows a temperature")
    low, high = found[0], found[-1]
    return f"{low:g} C" if low == high else f"{low:g} C to {high:g} C"


def load_notes(path):
    """The paragraphs that a block's datasheet prints under its operating conditions; none
    where the block has no notes file."""
    path = Path(path)
    if not path.exists():
        return ()
    data = tomlfile.read(path, DatasheetError, "datasheet notes file")
    unknown = sorted(set(data) - {"conditions"})
    if unknown:
        raise DatasheetError(f"{path}: unknown field {unknown[0]!r}; only 'conditions' is read")
    paragraphs = data.get("conditions")
    if not isinstance(paragraphs, list) or not paragraphs or not all(
            isinstance(text, str) and text.strip() for text in paragraphs):
        raise DatasheetError(f"{path}: 'conditions' must be a list of paragraphs of text")
    return tuple(" ".join(text.split()) for text in paragraphs)


def render(summary, pins, spec, source, figures_folder, notes=(), notes_source=None):
    """The datasheet in reStructuredText."""
    cell = summary["cell"]
    title = f"{cell} datasheet"
    sources = f"{source} and {notes_source}" if notes and notes_source else source
    lines = [f".. Generated by 'siktafold datasheet {cell}' from {sources}; do not edit.", "",
             title, "=" * len(title), "",
             f"Figures of ``signoff run signoff/{cell}.toml`` on commit {summary['commit']}, "
             f"run on {summary['date']}, verdict {summary['verdict']}. Every figure is the "
             f"worst over the corners or mismatch samples of its row, after extraction, as "
             f"the run printed it.", "",
             "Pins", "----", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Pin", "     - Direction", "     - Description"]
    for pin in pins:
        lines += [f"   * - {pin.name}", f"     - {pin.direction}", f"     - {pin.description}"]
    lines += ["", "Operating conditions", "--------------------", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Condition", "     - Value",
              "   * - Supply", f"     - {spec.supply_v:g} V",
              "   * - Load", f"     - {spec.load_pf:g} pF",
              "   * - Input common mode", f"     - {spec.common_mode_v:g} V",
              "   * - Output range", f"     - {spec.output_low_v:g} V to {spec.output_high_v:g} V",
              "   * - Reference current", f"     - {spec.reference_ua:g} uA into ibias",
              "   * - Temperature", f"     - {temperatures(spec)}",
              "   * - Input source", f"     - {INPUT_SOURCE}", ""]
    for paragraph in notes:
        lines += [paragraph, ""]
    binding = [row for row in summary["row"] if "stretch" not in row["status"]]
    stretch = [row for row in summary["row"] if "stretch" in row["status"]]
    for heading, rows in (("Specification", binding), ("Stretch rows", stretch)):
        lines += [heading, "-" * len(heading), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Row", "     - Limit", "     - Worst", "     - Unit", "     - Where",
                  "     - Margin", "     - Status"]
        for row in rows:
            lines += [f"   * - {row['title']}", f"     - {row['limit']}",
                      f"     - {row['worst']}", f"     - {row['unit'] or '-'}",
                      f"     - {row['where']}", f"     - {margin(row):+.4g}",
                      f"     - {row['status']}"]
        lines.append("")
    if stretch:
        lines += ["The stretch rows gate nothing. The layout bounding box is among them.", ""]
    lines += ["Response at tt after extraction", "-------------------------------", "",
              f".. figure:: {figures_folder}/{cell}_bode.png", "",
              "   Open-loop gain and phase of the extracted block at tt, as the ac bench "
              "measures them.", "",
              f".. figure:: {figures_folder}/{cell}_step.png", "",
              "   The extracted block as a unity-gain follower at tt, stepped across the output "
              "range and back, as the tran bench drives it.", ""]
    return "\n".join(lines)


# FIGURES
def read_columns(path, count):
    """Pairs of columns that ngspice's wrdata writes, (x, y1, y2, ...) as lists."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: ngspice wrote no data")
    x, values = [], [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise DatasheetError(f"{path}:{number}: {2 * count} columns, found {len(fields)}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a line of numbers") from None
        x.append(numbers[0])
        for index in range(count):
            values[index].append(numbers[2 * index + 1])
    if len(x) < 2:
        raise DatasheetError(f"{path}: fewer than two points")
    return x, values


def draw_figures(netlist_path, folder, conditions, target, cell):
    """Bode plot and follower step of a cell netlist at tt, as two PNG files in target."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    from .. import benches, tomlfile

    folder, target = Path(folder), Path(target)
    decks = benches.ROOT / "benches" / "datasheet"
    for name, expected in (("bode", ("gain_db",)), ("step", ("out_final",))):
        deck = decks / f"{name}.sp"
        if not deck.is_file():
            raise DatasheetError(f"{deck}: no such deck")
        benches.run_bench(name, netlist_path, "tt", folder / name, conditions,
                          deck_text=deck.read_text(), expected=expected)
    frequency, (gain, phase) = read_columns(folder / "bode" / "bode.txt", 2)
    time, (output, step) = read_columns(folder / "step" / "step.txt", 2)
    target.mkdir(parents=True, exist_ok=True)

    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 5.2))
    top.semilogx(frequency, gain)
    top.axhline(0, color="grey", linewidth=0.6)
    top.set_ylabel("gain (dB)")
    bottom.semilogx(frequency, phase)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(True, which="both", linewidth=0.3)
    figure.suptitle(f"{cell}, open loop at tt after extraction")
    figure.tight_layout()
    figure.savefig(target / f"{cell}_bode.png", dpi=110)
    pyplot.close(figure)

    # each edge in a window of its own, from 5 ns before the input step to 30 ns after it
    figure, panels = pyplot.subplots(1, 2, sharey=True, figsize=(7.2, 3.6))
    nanoseconds = [moment * 1e9 for moment in time]
    for axes, start, name in ((panels[0], 95, "rising"), (panels[1], 495, "falling")):
        shown = [index for index, moment in enumerate(nanoseconds)
                 if start <= moment <= start + 35]
        axes.plot([nanoseconds[index] for index in shown], [step[index] for index in shown],
                  label="input", linewidth=0.8)
        axes.plot([nanoseconds[index] for index in shown], [output[index] for index in shown],
                  label="output")
        axes.set_xlabel("time (ns)")
        axes.set_title(f"{name} edge")
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("voltage (V)")
    panels[1].legend()
    figure.suptitle(f"{cell}, follower step at tt after extraction")
    figure.tight_layout()
    figure.savefig(target / f"{cell}_step.png", dpi=110)
    pyplot.close(figure)
    return [target / f"{cell}_bode.png", target / f"{cell}_step.png"]
