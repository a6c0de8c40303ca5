import re
import sys
from pathlib import Path

from siktafold import spice

CORNERS = {"tt": ("tt", 1.2, 27), "ff": ("ff", 1.2, 27), "ff_1v08_hot": ("ff", 1.08, 125),
           "sf_1v08_hot": ("sf", 1.08, 125), "fs_1v08_hot": ("fs", 1.08, 125)}
FIGURE = re.compile(r"^(\w+) = ([-0-9.eE+]+)", re.MULTILINE)

probe, netlist = Path(sys.argv[1]), Path(sys.argv[2]).read_text()
size = {match[1].upper(): match.groups()[1:] for match in re.finditer(
    r"^X(MNC\d)\s.*\bw=(\S+)\s+l=(\S+)\s+ng=(\d+)", netlist, re.MULTILINE)}

# GATE VOLTAGE EACH CASCODE NEEDS
# The cascode alone, its source at vref and its drain where the op run put it, carrying the
# op run's current; the booster can give it vdd less its load's saturation voltage.
print(f"{'corner':14}{'device':8}{'vds':>8}{'vgs':>8}{'gate':>8}{'ceiling':>9}{'room':>7}")
for corner, (process, vdd, temp) in CORNERS.items():
    op = {name: float(value) for name, value in FIGURE.findall((probe / corner / "run.log").read_text())}
    for index, drain in ((1, op["n_mir"]), (2, op["n_out"])):
        width, length, fingers = size[f"MNC{index}"]
        deck = "\n".join([
            "* cascode gate demand", spice.header(process, vdd, temp),
            f"xm d g s 0 sg13_lv_nmos w={width} l={length} ng={fingers}",
            f"vd d 0 {drain}", f"vs s 0 {op['n_vref']}", "vg g 0 0",
            ".control", "dc vg 0 1.3 0.0005",
            f"meas dc gate_v find v(g) when i(vs)={op[f'mnc{index}_ids']}",
            "print gate_v", ".endc", ".end"])
        gate = spice.run(deck, probe / "demand" / f"{corner}_{index}", expected=("gate_v",))["gate_v"]
        ceiling = vdd - abs(op[f"mgl{index}_vdss"])
        print(f"{corner:14}MNC{index:<5}{drain - op['n_vref']:8.3f}{gate - op['n_vref']:8.3f}"
              f"{gate:8.3f}{ceiling:9.3f}{(ceiling - gate) * 1e3:7.0f}")
