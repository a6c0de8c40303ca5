"""Folded-cascode OTA with an NMOS input pair, a wide-swing NMOS cascode mirror and a gain
booster on each NMOS cascode."""

from . import fc_plain
from .fc_plain import PINS
from .parts import NMOS, PMOS, Device, find, in_group

NAME = "fc_ota"

# GROUPS, in the order of the chromosome
GROUPS = ("input", "tail", "source", "pcascode", "ncascode", "mirror", "booster_pair",
          "booster_load", "booster_tail", "booster_cascode", "bias")

# BOOSTERS
# Each NMOS cascode has its own PMOS-input folded-cascode booster. The booster senses the
# cascode's source against vref and drives the cascode's gate from its PMOS load side, so
# its output can rise to about vdd less one saturation voltage (G1).
BOOSTERS = {
    # cascode: (sensed node, output node, devices by role)
    "MNC1": ("low1", "g1", {"tail": "MGT1", "sense": "MGS1", "reference": "MGR1",
                            "sink": "MGN1", "sink_reference": "MGM1", "cascode": "MGC1",
                            "cascode_reference": "MGD1", "load": "MGL1", "diode": "MGK1"}),
    "MNC2": ("low2", "g2", {"tail": "MGT2", "sense": "MGS2", "reference": "MGR2",
                            "sink": "MGN2", "sink_reference": "MGM2", "cascode": "MGC2",
                            "cascode_reference": "MGD2", "load": "MGL2", "diode": "MGK2"}),
}


def _booster(index):
    low, out, diode, tail = f"low{index}", f"g{index}", f"gd{index}", f"gt{index}"
    sense, reference = f"gs{index}", f"gr{index}"
    return (
        Device(f"MGS{index}", "booster_pair", PMOS, sense, low, tail, "vdd"),
        Device(f"MGR{index}", "booster_pair", PMOS, reference, "vref", tail, "vdd"),
        Device(f"MGL{index}", "booster_load", PMOS, out, diode, "vdd", "vdd"),
        Device(f"MGK{index}", "booster_load", PMOS, diode, diode, "vdd", "vdd"),
        Device(f"MGT{index}", "booster_tail", PMOS, tail, "vbp", "vdd", "vdd"),
        Device(f"MGN{index}", "booster_tail", NMOS, sense, "ibias", "vss", "vss"),
        Device(f"MGM{index}", "booster_tail", NMOS, reference, "ibias", "vss", "vss"),
        Device(f"MGC{index}", "booster_cascode", NMOS, out, "vbnc", sense, "vss"),
        Device(f"MGD{index}", "booster_cascode", NMOS, diode, "vbnc", reference, "vss"),
    )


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
    Device("MNC1", "ncascode", NMOS, "mir", "g1", "low1", "vss"),
    Device("MNC2", "ncascode", NMOS, "out", "g2", "low2", "vss"),
    Device("MNM1", "mirror", NMOS, "low1", "mir", "vss", "vss"),
    Device("MNM2", "mirror", NMOS, "low2", "mir", "vss", "vss"),
    # boosters
    *_booster(1),
    *_booster(2),
    # bias generator
    Device("MB1", "bias", NMOS, "ibias", "ibias", "vss", "vss"),
    Device("MB2", "bias", NMOS, "vbp", "ibias", "vss", "vss"),
    Device("MB3", "bias", PMOS, "vbp", "vbp", "vdd", "vdd"),
    Device("MB4", "bias", NMOS, "vbpc", "ibias", "vss", "vss"),
    Device("MB5", "bias", PMOS, "vbpc", "vbpc", "vdd", "vdd"),
    Device("MB6", "bias", PMOS, "vbnc", "vbp", "vdd", "vdd"),
    # replica of the cascode source: MB8 runs below saturation and sets vref, MB7 gives
    # the boosters' cascode gate
    Device("MB7", "bias", NMOS, "vbnc", "vbnc", "vref", "vss"),
    Device("MB8", "bias", NMOS, "vref", "vbnc", "vss", "vss"),
)

# Devices that run below saturation by design: MB8 sets vref from its triode region
BELOW_SATURATION = ("MB8",)

# DESIGN FILE FIELDS
BIAS_FIELDS = ("pcascode_diode_ratio", "diode_l", "vref_v", "replica_l")
BOOSTER_FIELDS = ("unity_ratio", "branch_ratio", "bias_cap_ua")

# Device pairs whose sizes must be equal
MATCHED = (("MIN1", "MIN2"), ("MSRC1", "MSRC2"), ("MPC1", "MPC2"),
           ("MNC1", "MNC2"), ("MNM1", "MNM2"),
           ("MGS1", "MGR1"), ("MGS1", "MGS2"), ("MGS2", "MGR2"),
           ("MGL1", "MGK1"), ("MGL1", "MGL2"), ("MGL2", "MGK2"),
           ("MGT1", "MGT2"), ("MGN1", "MGM1"), ("MGN1", "MGN2"), ("MGN2", "MGM2"),
           ("MGC1", "MGD1"), ("MGC1", "MGC2"), ("MGC2", "MGD2"))

# Each mirror output and the reference it copies, which share length and finger width
REFERENCES = {
    **fc_plain.REFERENCES,
    "MGN1": "MB1",
    "MGM1": "MB1",
    "MGN2": "MB1",
    "MGM2": "MB1",
    "MGT1": "MB3",
    "MGT2": "MB3",
}


def device(name):
    return find(DEVICES, name)


def group_devices(group):
    return in_group(DEVICES, group)
