import re
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .errors import BenchError

ROOT = Path(__file__).resolve().parents[2]
BENCH_CELL = "fc_ota"  # the subcircuit name that every deck instantiates


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {
    "tt": Corner("tt", "tt", 1.2, 27),
    "ss": Corner("ss", "ss", 1.2, 27),
    "ff": Corner("ff", "ff", 1.2, 27),
    "sf": Corner("sf", "sf", 1.2, 27),
    "fs": Corner("fs", "fs", 1.2, 27),
    "ss_hot": Corner("ss_hot", "ss", 1.08, 125),
    "ff_cold": Corner("ff_cold", "ff", 1.32, -40),
}

FIGURES = {
    "ac": ("gain_db", "gbw_mhz", "pm_deg"),
    "booster": ("booster_gain_1", "booster_gain_2"),
    "tran": ("slew_rise_vus", "slew_fall_vus"),
    "op": ("idd_ua", "vos_mv"),
    "noise": ("vn_1mhz_nv",),
    "ac_swing": ("gain_swing_db", "out_level_v"),
    "settle": ("settle_rise_ns", "settle_fall_ns"),
}


def deck_path(bench, root=ROOT):
    return Path(root) / "benches" / f"{bench}.sp"


def parameters(conditions, params=None):
    """The bench conditions with a run's own parameters, none of them named twice."""
    if not isinstance(conditions, dict) or not conditions:
        raise BenchError(f"bench conditions must be a table of parameters, found {conditions!r}")
    merged = dict(conditions)
    for name, value in (params or {}).items():
        if name in merged:
            raise BenchError(f"parameter {name} is given both as a bench condition "
                             f"({merged[name]}) and for the run ({value})")
        merged[name] = value
    # the header sets vdd from the corner
    if "vdd" in merged:
        raise BenchError("parameter vdd comes from the corner, not from the conditions")
    return merged


def for_block(text, name, where="deck"):
    """A deck's text with its device under test instantiated as the block's subcircuit.

    Only the cell name at the end of the xdut line changes, so the block's decks probe the
    same nets as fc_ota's."""
    pattern = re.compile(rf"^(xdut\s.*\s){BENCH_CELL}[ \t]*$", re.MULTILINE | re.IGNORECASE)
    renamed, count = pattern.subn(lambda match: match.group(1) + name, text)
    if count != 1:
        raise BenchError(f"{where}: expected one xdut line that instantiates {BENCH_CELL}, "
                         f"found {count}")
    return renamed


def run_bench(bench, netlist, corner, folder, conditions, seed=None, deck_text=None,
              expected=None, params=None):
    """One bench at one corner on a cell netlist under the bench conditions (the load, the
    reference current, the common mode and the output range), in its own folder."""
    corner = CORNERS[corner] if isinstance(corner, str) else corner
    params = parameters(conditions, params)
    text = deck_text if deck_text is not None else deck_path(bench).read_text()
    head = spice.header(corner.process, corner.vdd, corner.temp,
                        mismatch=seed is not None, seed=seed, cells=[netlist], params=params)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "conditions.toml").write_text(
        f'bench = "{bench}"\ncorner = "{corner.name}"\nprocess = "{corner.process}"\n'
        f"vdd = {corner.vdd}\ntemp = {corner.temp}\nseed = {seed if seed is not None else -1}\n"
        + "".join(f"{name} = {value}\n" for name, value in params.items()))
    wanted = FIGURES.get(bench, ()) if expected is None else expected
    return spice.run(spice.compose(text, head), folder, expected=wanted)
