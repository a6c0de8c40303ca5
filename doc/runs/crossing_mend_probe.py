import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from siktafold import benches, specification

CORNERS = [benches.Corner("tt", "tt", 1.2, 27), benches.Corner("ff", "ff", 1.2, 27),
           benches.Corner("ss_1v08_cold", "ss", 1.08, -40),
           benches.Corner("ff_1v08_hot", "ff", 1.08, 125),
           benches.Corner("sf_1v08_hot", "sf", 1.08, 125),
           benches.Corner("fs_1v08_hot", "fs", 1.08, 125)]
NODES = ("g1", "g2", "low1", "low2", "mir", "vref", "out", "vbnc", "gs1", "gd1", "gd2")
DEVICES = {"mnc1": "nmos", "mnc2": "nmos", "mgl1": "pmos", "mgl2": "pmos", "mnm1": "nmos",
           "mnm2": "nmos", "mb8": "nmos", "mgc1": "nmos", "mgk1": "pmos", "mgd1": "nmos"}
PARAMETERS = ("vgs", "vds", "vdss", "vth", "ids")


def deck():
    lines = []
    for node in NODES:
        probe = "out" if node == "out" else f"xdut.{node}"    # out is a port of the bench
        lines += [f"let n_{node} = v({probe})", f"print n_{node}"]
    for device, kind in DEVICES.items():
        for parameter in PARAMETERS:
            lines += [f"let {device}_{parameter} = @n.xdut.x{device}.nsg13_lv_{kind}[{parameter}]",
                      f"print {device}_{parameter}"]
    text = benches.deck_path("op").read_text()
    return text.replace(".endc", "\n".join(lines) + "\n.endc", 1)


netlist, folder = Path(sys.argv[1]), Path(sys.argv[2])
conditions = specification.for_cell(benches.ROOT, "fc_ota").params()
text = deck()


def one(corner):
    return corner.name, benches.run_bench("op", netlist, corner, folder / corner.name, conditions,
                                          deck_text=text, expected=())


with ThreadPoolExecutor(2) as pool:
    results = dict(pool.map(one, CORNERS))
names = list(results)

# NODES AND DEVICES
print(f"{'':14}" + "".join(f"{name:>13}" for name in names))
print("node voltages, V")
for node in NODES:
    print(f"{node:14}" + "".join(f"{results[name][f'n_{node}']:>13.4f}" for name in names))
for device in DEVICES:
    print(device)
    for parameter in PARAMETERS:
        scale = 1e6 if parameter == "ids" else 1
        print(f"  {parameter:12}" + "".join(
            f"{results[name][f'{device}_{parameter}'] * scale:>13.4f}" for name in names))
    print(f"  {'vds-vdss':12}" + "".join(
        f"{(abs(results[name][f'{device}_vds']) - abs(results[name][f'{device}_vdss'])) * 1e3:>13.1f}"
        for name in names))
