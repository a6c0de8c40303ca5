"""Folded-cascode OTA with an NMOS input pair and a wide-swing NMOS cascode mirror, without
gain boosting."""

from .parts import NMOS, PMOS, Device, Pin, find, in_group

NAME = "fc_plain"

# PINS
PINS = (
    Pin("vdd", "supply", "1.2 V nominal"),
    Pin("vss", "ground", "substrate and analog ground"),
    Pin("inp", "input", "non-inverting input"),
    Pin("inn", "input", "inverting input"),
    Pin("out", "output", "single-ended output, 2 pF load"),
    Pin("ibias", "input", "10 uA reference current, sourced into the pin from vdd"),
)

# GROUPS, in the order of the chromosome
GROUPS = ("input", "tail", "source", "pcascode", "ncascode", "mirror", "bias")

# DEVICES
DEVICES = (
    # signal path
    Device("MIN1", "input", NMOS, "fold1", "inp", "tail", "vss"),
    Device("MIN2", "input", NMOS, "fold2", "inn", "tail", "vss"),
    Device("MTAIL", "tail", NMOS, "tail", "ibias", "vss", "vss"),
    Device("MSRC1", "source", PMOS, "fold1", "vbp", "vdd", "vdd"),
    Device("MSRC2", "source", PMOS, "fold2", "vbp", "vdd", "vdd"),
    Device("MPC1", "pcascode", PMOS, "mir", "vbpc", "fold1", "vdd"),
    Device("MPC2", "pcascode", PMOS, "out", "vbpc", "fold2", "vdd"),
    Device("MNC1", "ncascode", NMOS, "mir", "vbnc", "low1", "vss"),
    Device("MNC2", "ncascode", NMOS, "out", "vbnc", "low2", "vss"),
    Device("MNM1", "mirror", NMOS, "low1", "mir", "vss", "vss"),
    Device("MNM2", "mirror", NMOS, "low2", "mir", "vss", "vss"),
    # bias generator
    Device("MB1", "bias", NMOS, "ibias", "ibias", "vss", "vss"),
    Device("MB2", "bias", NMOS, "vbp", "ibias", "vss", "vss"),
    Device("MB3", "bias", PMOS, "vbp", "vbp", "vdd", "vdd"),
    Device("MB4", "bias", NMOS, "vbpc", "ibias", "vss", "vss"),
    Device("MB5", "bias", PMOS, "vbpc", "vbpc", "vdd", "vdd"),
    Device("MB6", "bias", PMOS, "vbnc", "vbp", "vdd", "vdd"),
    Device("MB7", "bias", NMOS, "vbnc", "vbnc", "vss", "vss"),
)

# Device pairs whose sizes must be equal
MATCHED = (("MIN1", "MIN2"), ("MSRC1", "MSRC2"), ("MPC1", "MPC2"),
           ("MNC1", "MNC2"), ("MNM1", "MNM2"))

# Each mirror output and the reference it copies, which share length and finger width
REFERENCES = {
    "MTAIL": "MB1",
    "MB2": "MB1",
    "MB4": "MB1",
    "MSRC1": "MB3",
    "MSRC2": "MB3",
    "MB6": "MB3",
}


def device(name):
    return find(DEVICES, name)


def group_devices(group):
    return in_group(DEVICES, group)


# DESIGN FILE FIELDS
BIAS_FIELDS = ("pcascode_diode_ratio", "ncascode_diode_ratio", "diode_l")
BOOSTER_FIELDS = ()
