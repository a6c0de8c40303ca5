from dataclasses import dataclass

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    description: str


@dataclass(frozen=True)
class Device:
    name: str
    group: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str


def find(devices, name):
    for entry in devices:
        if entry.name == name:
            return entry
    raise KeyError(name)


def in_group(devices, group):
    return [entry for entry in devices if entry.group == group]
