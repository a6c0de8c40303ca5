from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..errors import LayoutError
from .rules import layer

TOLERANCE = 0.0015          # um, below the 5 nm grid
SUPPLIES = ("vdd", "vss")
WIRING = ("Cont.drawing", "Metal1.drawing", "Via1.drawing", "Metal2.drawing", "Via2.drawing",
          "Metal3.drawing", "Via3.drawing", "Metal4.drawing")
LABELLED = ("Metal1", "Metal2", "Metal3", "Metal4")


@dataclass(frozen=True)
class Finger:
    kind: str               # nmos or pmos
    gate: str
    ends: frozenset         # source and drain nets
    width: float
    length: float


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
    return layout


def extract_fingers(path):
    """Every gate finger of the layout, unmerged, with the labelled nets on its terminals."""
    layout = read_layout(path)
    top = layout.top_cell()
    top.flatten(-1, True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(name):
        number, datatype = layer(name)
        return extractor.make_layer(layout.layer(number, datatype), name)

    active, poly, implant, well = (drawn(name) for name in
                                   ("Activ.drawing", "GatPoly.drawing", "pSD.drawing",
                                    "NWell.drawing"))
    wiring = [extractor.make_layer(layout.layer(*layer(name)), name) for name in WIRING]
    texts = {}
    for metal in LABELLED:
        number, datatype = layer(f"{metal}.text")
        texts[metal] = extractor.make_text_layer(layout.layer(number, datatype), f"{metal}.text")

    gate = active & poly
    diffusion = active - poly
    n_source = diffusion - implant - well
    p_source = diffusion & implant & well
    n_tap = diffusion - implant - n_source
    p_tap = diffusion & implant - p_source
    diffusions = (n_source, p_source, n_tap, p_tap)
    for region, name in zip((gate, *diffusions), ("gate", "n_source", "p_source", "n_tap",
                                                  "p_tap")):
        extractor.register(region, name)

    extractor.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"),
                              {"SD": n_source, "G": gate - well, "P": poly})
    extractor.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"),
                              {"SD": p_source, "G": gate & well, "P": poly})

    for shape in (poly, *diffusions, *wiring):
        extractor.connect(shape)
    contact = wiring[0]
    for lower in (poly, *diffusions):
        extractor.connect(lower, contact)
    for lower, upper in zip(wiring, wiring[1:]):
        extractor.connect(lower, upper)
    for metal, text in texts.items():
        extractor.connect(wiring[WIRING.index(f"{metal}.drawing")], text)
    extractor.extract_netlist()

    fingers = []
    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise LayoutError(f"{path}: no circuit extracted for {top.name}")
    for device in circuit.each_device():
        def net(terminal):
            found = device.net_for_terminal(terminal)
            return found.name if found is not None else None
        kind = "nmos" if device.device_class().name == "NMOS" else "pmos"
        fingers.append(Finger(kind, net("G"), frozenset((net("S"), net("D"))),
                              round(device.parameter("W"), 4), round(device.parameter("L"), 4)))
    return fingers


def compare(fingers, sizes, topology):
    """Problems found between the drawn fingers and the sizes; an empty list is a match."""
    owners = {}
    for entry in topology.DEVICES:
        kind = "nmos" if "nmos" in entry.model else "pmos"
        key = (kind, entry.gate, frozenset((entry.drain, entry.source)))
        # fingers are told apart by their nets alone, so two such devices would share them
        if key in owners:
            raise LayoutError(f"{owners[key]} and {entry.name} of {topology.NAME} have the same "
                              f"kind and nets, so their fingers cannot be told apart")
        owners[key] = entry.name
    drawn = {entry.name: [] for entry in topology.DEVICES}
    problems = []
    for finger in fingers:
        nets = {finger.gate, *finger.ends}
        if len(nets) == 1 and nets <= set(SUPPLIES):
            continue
        owner = owners.get((finger.kind, finger.gate, finger.ends))
        if owner is None:
            problems.append(f"a {finger.kind} finger with gate {finger.gate} and ends "
                            f"{sorted(map(str, finger.ends))} belongs to no device")
            continue
        drawn[owner].append(finger)
    for name, found in drawn.items():
        size = sizes[name]
        if len(found) != size.fingers:
            problems.append(f"{name}: {len(found)} fingers drawn, {size.fingers} sized")
        for finger in found:
            if abs(finger.width - size.finger_width) > TOLERANCE or \
                    abs(finger.length - size.l) > TOLERANCE:
                problems.append(f"{name}: a finger of W={finger.width} L={finger.length} drawn, "
                                f"W={size.finger_width} L={size.l} sized")
                break
    return problems


def check(path, sizes, topology):
    problems = compare(extract_fingers(path), sizes, topology)
    if problems:
        raise LayoutError(f"{path}: fingers differ from the sizes: " + "; ".join(problems))
