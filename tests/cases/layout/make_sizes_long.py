"""Write sizes_long.toml: the committed sizes with the NMOS cascodes and the tail in long rows.

Run from the repository root with PYTHONPATH=src."""
import dataclasses
from pathlib import Path

from siktafold import sizes
from siktafold.topologies import fc_ota as topology

ROOT = Path(__file__).resolve().parents[3]
CASCODE_FINGERS, CASCODE_FINGER_WIDTH = 151, 0.69
TAIL_FINGERS = 103


def resized(size, fingers, finger_width=None, length=None):
    finger_width = size.finger_width if finger_width is None else finger_width
    length = size.l if length is None else length
    return dataclasses.replace(size, w=round(fingers * finger_width, 2), l=length,
                               finger_width=finger_width, fingers=fingers)


def main():
    table = sizes.load(ROOT / "designs" / "fc_ota" / "sizes.toml", topology)
    for name in ("MNC1", "MNC2"):
        table[name] = resized(table[name], CASCODE_FINGERS, CASCODE_FINGER_WIDTH)
    reference = table[topology.REFERENCES["MTAIL"]]
    table["MTAIL"] = resized(table["MTAIL"], TAIL_FINGERS, reference.finger_width, reference.l)
    header = ["The committed sizes of fc_ota with MNC1 and MNC2 at 151 fingers of 0.69 um and",
              "MTAIL at 103 fingers, a sizing that drew a long cell in single rows",
              "Written by tests/cases/layout/make_sizes_long.py",
              "Lengths, widths and finger widths in um"]
    text = sizes.dump(table, topology, header)
    (Path(__file__).parent / "sizes_long.toml").write_text(text)


if __name__ == "__main__":
    main()
