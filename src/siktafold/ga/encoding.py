"""Chromosome of the genetic algorithm and its decoder (equations 13 to 15 of "An Operational
Transconductance Amplifier Sizing Methodology with Genetic Algorithm-Based Optimization",
section IV).

Each group keeps its planned length. Most groups keep their finger count too, so the
deviation acts on the finger width. The tail and source groups are mirror outputs of bias
devices that stay at their planned sizes (O2), and a mirror copies its current only when the
output and its reference share length and finger width (O6). For those two groups the finger
width stays at the reference's and the deviation acts on the finger count instead, rounded to
a whole finger and at least one.
"""

import math

import numpy as np

from ..sizes import FINGER_WIDTH_MAX_UM, FINGER_WIDTH_MIN_UM, GRID_UM, Size

# bias devices, and the boosters' tails, sinks and cascodes, keep their planned sizes (O2)
FIXED_GROUPS = ("bias", "booster_tail", "booster_cascode")


def gene_groups(topology):
    return tuple(group for group in topology.GROUPS if group not in FIXED_GROUPS)


def counted_groups(topology):
    """Groups with a mirror output among their devices, which deviate by finger count."""
    groups = {topology.device(output).group for output in topology.REFERENCES}
    return tuple(group for group in gene_groups(topology) if group in groups)


def chromosome_length(topology, bits):
    return bits * len(gene_groups(topology))


def factor(vector):
    """Equation 13 for one group: 1 + (-1)^b1 (b2/2^2 + ... + bn/2^n)."""
    bits = [int(bit) for bit in vector]
    if len(bits) < 2 or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"a deviation vector holds a sign bit and at least one fraction bit "
                         f"of 0 or 1, found {vector!r}")
    sign = -1.0 if bits[0] else 1.0
    fraction = sum(bit / 2 ** index for index, bit in enumerate(bits[1:], start=2))
    return 1.0 + sign * fraction


def split(chromosome, topology, bits):
    """The chromosome as {group: vector}, in the order of the groups."""
    genes = np.asarray(chromosome).astype(int).ravel()
    groups = gene_groups(topology)
    if genes.size != bits * len(groups):
        raise ValueError(f"a chromosome of {len(groups)} groups at {bits} bits holds "
                         f"{bits * len(groups)} bits, found {genes.size}")
    return {group: genes[index * bits:(index + 1) * bits] for index, group in enumerate(groups)}


def with_vectors(chromosome, topology, bits, vectors):
    """The chromosome with the vectors of some groups, {group: "010101"}, put in place."""
    found = split(chromosome, topology, bits)
    for group, text in vectors.items():
        if group not in found:
            raise ValueError(f"no gene group {group!r}; the groups are "
                             f"{', '.join(found)}")
        genes = [character for character in text if character in "01"]
        if len(genes) != bits or len(genes) != len(text):
            raise ValueError(f"group {group}: a vector of {bits} bits of 0 and 1, found "
                             f"{text!r}")
        found[group] = np.array([int(gene) for gene in genes])
    return np.concatenate([found[group] for group in gene_groups(topology)])


def snap(value, grid=GRID_UM):
    """Nearest point of the grid, halves rounded up."""
    return round(math.floor(value / grid + 0.5) * grid, 6)


def finger_width(planned, scale):
    return min(max(snap(planned * scale), FINGER_WIDTH_MIN_UM), FINGER_WIDTH_MAX_UM)


def decode(chromosome, plan, topology, bits):
    """Sizes of every device for one chromosome, from the planned sizes {device: Size}."""
    vectors = split(chromosome, topology, bits)
    counted = counted_groups(topology)
    table = {}
    for entry in topology.DEVICES:
        planned = plan[entry.name]
        if entry.group not in vectors:
            table[entry.name] = planned
            continue

        scale = factor(vectors[entry.group])
        if entry.group in counted:
            width = planned.finger_width
            fingers = max(1, math.floor(planned.fingers * scale + 0.5))
        else:
            width = finger_width(planned.finger_width, scale)
            fingers = planned.fingers
        table[entry.name] = Size(snap(width * fingers), planned.l, width, fingers)
    return table


def to_text(chromosome, bits=None):
    """Bits as a string of 0 and 1, a space between groups when the vector length is given."""
    genes = "".join(str(int(bit)) for bit in np.asarray(chromosome).ravel())
    if not bits:
        return genes
    return " ".join(genes[start:start + bits] for start in range(0, len(genes), bits))


def from_text(text):
    genes = text.replace(" ", "")
    if not genes or set(genes) - {"0", "1"}:
        raise ValueError(f"a chromosome is a string of 0 and 1, found {text!r}")
    return np.array([gene == "1" for gene in genes], dtype=bool)
