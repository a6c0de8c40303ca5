import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..errors import SiktaError
from ..layout.rules import kit_root, layer

DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "supply": "INOUT", "ground": "INOUT"}
USES = {"supply": "POWER", "ground": "GROUND"}


class LefError(SiktaError):
    pass


@dataclass(frozen=True)
class Metal:
    name: str      # the kit's LEF name
    drawing: tuple
    pin: tuple
    text: tuple


@dataclass(frozen=True)
class Port:
    name: str
    metal: str
    box: db.Box


@dataclass
class Abstract:
    cell: str
    dbu: float
    box: db.Box
    pins: dict                  # name: [Port]
    obstructions: dict = field(default_factory=dict)  # metal: [db.Box]


def tech_lef():
    return kit_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def kit_metals():
    """The kit's routing layers from the bottom up, with their GDS layers."""
    path = tech_lef()
    try:
        text = path.read_text()
    except OSError as error:
        raise LefError(f"{path}: cannot read the kit's technology LEF ({error.strerror})") from None
    names = re.findall(r"^\s*LAYER\s+(\S+)\s*\n\s*TYPE\s+ROUTING\s*;", text, re.MULTILINE)
    if not names:
        raise LefError(f"{path}: no LAYER of TYPE ROUTING")
    return [Metal(name, layer(f"{name}.drawing"), layer(f"{name}.pin"), layer(f"{name}.text"))
            for name in names]


# READING THE LAYOUT
def region(layout, cell, number_datatype):
    index = layout.find_layer(*number_datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def top_shapes(layout, cell, number_datatype, kind):
    index = layout.find_layer(*number_datatype)
    return [] if index is None else list(cell.shapes(index).each(kind))


def at(box, dbu):
    return (f"({micron(box.left, dbu)}, {micron(box.bottom, dbu)}; "
            f"{micron(box.right, dbu)}, {micron(box.top, dbu)})")


def labelled_pins(path, layout, top, metals, names):
    """Every pin shape of the top cell with the port named by the label inside it."""
    dbu = layout.dbu
    found = []
    for metal in metals:
        drawn = region(layout, top, metal.drawing)
        labels = [(shape.text_string, db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y))
                  for shape in top_shapes(layout, top, metal.text, db.Shapes.STexts)]
        boxes = []
        for shape in top_shapes(layout, top, metal.pin, db.Shapes.SBoxes | db.Shapes.SPolygons
                                 | db.Shapes.SPaths):
            polygon = shape.polygon
            if not polygon.is_box():
                raise LefError(f"{path}: the {metal.name} pin shape at "
                               f"{at(polygon.bbox(), dbu)} is not a rectangle")
            boxes.append(polygon.bbox())

        for box in boxes:
            inside = sorted({text for text, point in labels if box.contains(point)})
            if not inside:
                raise LefError(f"{path}: the {metal.name} pin shape at {at(box, dbu)} carries "
                               f"no label")
            if len(inside) > 1:
                raise LefError(f"{path}: the {metal.name} pin shape at {at(box, dbu)} carries "
                               f"{len(inside)} labels ({', '.join(inside)})")
            name = inside[0]
            if name not in names:
                raise LefError(f"{path}: the {metal.name} pin shape at {at(box, dbu)} is "
                               f"labelled {name}, which is no port of {top.name}")
            if not (db.Region(box) - drawn).is_empty():
                raise LefError(f"{path}: the pin {name} at {at(box, dbu)} lies on no "
                               f"{metal.name}")
            found.append(Port(name, metal.name, box))

        # a port's label with no pin shape under it is a pin that the abstract would miss
        for text, point in labels:
            if text in names and not any(box.contains(point) for box in boxes):
                where = db.Box(point, point)
                bare = drawn.interacting(db.Region(where.enlarged(1, 1))).is_empty()
                under = "lies on no" if bare else "has no pin shape on"
                raise LefError(f"{path}: the label {text} at ({micron(point.x, dbu)}, "
                               f"{micron(point.y, dbu)}) {under} {metal.name}")
    return found


def read(path, topology):
    """The abstract of the topology's cell in a GDS file: bounding box, pins and obstructions."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no layout; run siktafold layout {topology.NAME}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: cannot read the GDS ({str(error).splitlines()[0]})") from None
    top = layout.cell(topology.NAME)
    if top is None or top.cell_index() not in [cell.cell_index() for cell in layout.top_cells()]:
        raise LefError(f"{path}: no top cell named {topology.NAME}")
    if top.bbox().empty():
        raise LefError(f"{path}: the cell {topology.NAME} is empty")

    unknown = [pin.name for pin in topology.PINS if pin.direction not in DIRECTIONS]
    if unknown:
        raise LefError(f"topology {topology.NAME}: pin {', '.join(unknown)} has a direction "
                       f"other than {', '.join(DIRECTIONS)}")
    metals = kit_metals()
    order = [metal.name for metal in metals]
    names = [pin.name for pin in topology.PINS]
    ports = labelled_pins(path, layout, top, metals, names)
    missing = [name for name in names if not any(port.name == name for port in ports)]
    if missing:
        raise LefError(f"{path}: no labelled pin shape for {', '.join(missing)} in the top cell "
                       f"{topology.NAME}")
    pins = {name: sorted((port for port in ports if port.name == name),
                         key=lambda port: (order.index(port.metal), port.box.bottom, port.box.left))
            for name in names}

    abstract = Abstract(topology.NAME, layout.dbu, top.bbox(), pins)
    for metal in metals:
        drawn = region(layout, top, metal.drawing)
        if drawn.is_empty():
            continue
        holes = db.Region([port.box for port in ports if port.metal == metal.name])
        cover = (db.Region(drawn.bbox()) - holes).decompose_trapezoids_to_region(
            db.Polygon.TD_htrapezoids)
        abstract.obstructions[metal.name] = sorted((shape.bbox() for shape in cover.each()),
                                                   key=lambda box: (box.bottom, box.left))
    check_reach(path, abstract, metals)
    return abstract


def check_reach(path, abstract, metals):
    """Refuse a pin whose own layer is blocked around it and the layer above over it."""
    order = [metal.name for metal in metals]
    for name, ports in abstract.pins.items():
        for port in ports:
            above = order.index(port.metal) + 1
            if above == len(order):
                continue
            blocked = [box for box in abstract.obstructions.get(order[above], [])
                       if box.overlaps(port.box)]
            if blocked:
                raise LefError(f"{path}: the pin {name} at {at(port.box, abstract.dbu)} on "
                               f"{port.metal} lies under the {order[above]} obstruction, so no "
                               f"router could reach it")


# WRITING
def micron(value, dbu):
    text = f"{value * dbu:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def rect(box, dbu):
    return (f"RECT {micron(box.left, dbu)} {micron(box.bottom, dbu)} {micron(box.right, dbu)} "
            f"{micron(box.top, dbu)} ;")


def render(abstract, topology, shown):
    dbu, box = abstract.dbu, abstract.box
    lines = [f"# Generated by 'siktafold lef {topology.NAME}' from {shown}; do not edit",
             "VERSION 5.7 ;",
             'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;',
             "",
             f"MACRO {abstract.cell}",
             "  CLASS BLOCK ;",
             f"  ORIGIN {micron(-box.left, dbu)} {micron(-box.bottom, dbu)} ;",
             f"  FOREIGN {abstract.cell} 0 0 ;",
             f"  SIZE {micron(box.width(), dbu)} BY {micron(box.height(), dbu)} ;"]

    for pin in topology.PINS:
        lines += [f"  PIN {pin.name}",
                  f"    DIRECTION {DIRECTIONS[pin.direction]} ;",
                  f"    USE {USES.get(pin.direction, 'SIGNAL')} ;",
                  "    PORT"]
        metal = None
        for port in abstract.pins[pin.name]:
            if port.metal != metal:
                metal = port.metal
                lines.append(f"      LAYER {metal} ;")
            lines.append(f"        {rect(port.box, dbu)}")
        lines += ["    END", f"  END {pin.name}"]

    lines.append("  OBS")
    for metal, boxes in abstract.obstructions.items():
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      {rect(shape, dbu)}" for shape in boxes]
    lines += ["  END", f"END {abstract.cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)
