import re
import sys
from pathlib import Path

from siktafold import benches, crossings, sizes, specification
from siktafold.project import topology

# The hot crossings at low supply where the boosters railed, and the coldest one
NAMES = ("ss_1v08_cold", "ff_1v08_hot", "sf_1v08_hot", "fs_1v08_hot")
LENGTH = re.compile(r"^X(\w+)\s.*\bl=([0-9.]+)u", re.IGNORECASE)

netlist, folder = Path(sys.argv[1]), Path(sys.argv[2])
cell = topology("fc_ota")
spec = specification.for_cell(benches.ROOT, "fc_ota")
table = sizes.load(benches.ROOT / "designs/fc_ota/sizes.toml", cell)

# Lengths from the netlist, because the crossings match each instance by its length
for line in netlist.read_text().splitlines():
    match = LENGTH.match(line)
    if match and match[1].upper() in table:
        held = table[match[1].upper()]
        table[match[1].upper()] = sizes.Size(held.w, float(match[2]), held.finger_width, held.fingers)

chosen = [crossing for crossing in crossings.CROSSINGS if crossing.name in NAMES]
results = crossings.run(netlist, cell, table, spec.params(), folder, crossings=chosen, workers=2)
print(crossings.table(results, crossings.limits_of(spec)))
print("\nRoom of each booster's output devices to saturation, mV (|VDS| - VDSS)")
print("\n".join(crossings.booster_lines(results, cell)))
print("\nRoom of the NMOS cascodes and the mirror, mV")
for name, result in results.items():
    print(f"{name:<14}" + ", ".join(
        f"{device} {result.regions[device].margin * 1e3:+.0f}"
        for device in ("MNC1", "MNC2", "MNM1", "MNM2")))
sys.exit(1 if any(result.failure for result in results.values()) else 0)
