import hashlib
import math
from dataclasses import dataclass, field

import klayout.db as db

from ..errors import LayoutError
from .rules import layer, load_kit_cells, rule, snap, snap_up

KIT_LIBRARY = "SG13_dev"
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
        ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}

# ROUTING DIMENSIONS
WIRE = 0.29               # Metal2 tracks, Metal3 columns and via pads
TRACK_PITCH = 0.52
METAL2_LENGTH = 0.5       # shortest Metal2 piece at WIRE, for the area rule Mn.d
LANE_PITCH = 0.52         # gate stub lanes beyond a row's gate bus
MAX_LANES = 4
COLUMN_PITCH = 0.6
GATE_GAP = 0.25           # strip end to gate bus
SEGMENT_GAP = 0.4         # active to active between devices of a row
BAR = 1.0                 # tap bar width; an ntap1 narrower than 1 um fails NBL.a
WELL_MARGIN = 1.3         # n-well beyond the ntap bars
BAR_JOINT = 0.3           # plain Activ where a side bar meets a cross bar


def new_layout():
    load_kit_cells()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def index(layout, name):
    number, datatype = layer(name)
    return layout.layer(number, datatype)


def box(x0, y0, x1, y1):
    return db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def add_box(cell, name, x0, y0, x1, y1):
    shape = box(x0, y0, x1, y1)
    if shape.width() <= 0 or shape.height() <= 0:
        raise LayoutError(f"empty {name} shape in cell {cell.name}: {shape}")
    cell.shapes(index(cell.layout(), name)).insert(shape)
    return shape


def place(parent, child, x, y):
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))


def tag(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace("-", "m").replace(".", "p")


def existing(layout, name):
    return layout.cell(name)


def kit_cell(layout, name, params):
    cell = layout.create_cell(name, KIT_LIBRARY, params)
    if cell is None:
        raise LayoutError(f"the kit library {KIT_LIBRARY} has no PCell {name}")
    return cell


def micron(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


# RECTANGLE
def rectangle(layout, name="Metal1.drawing", width=1.0, height=1.0):
    """A box on one layer, centred on the origin."""
    cell_name = f"rect_{name.replace('.', '_')}_{tag(width)}x{tag(height)}"
    cell = existing(layout, cell_name)
    if cell is None:
        cell = layout.create_cell(cell_name)
        add_box(cell, name, -width / 2, -height / 2, width / 2, height / 2)
    return cell


# VIA STACK
def via_stack(layout, bottom="Metal1", top="Metal2", columns=1, rows=1):
    """Cuts from one metal up to another, centred on the origin, each metal padded by 50 nm."""
    if bottom not in METALS or top not in METALS or METALS.index(bottom) >= METALS.index(top):
        raise LayoutError(f"no via stack from {bottom} to {top}")
    cell_name = f"via_{bottom}_{top}_{columns}x{rows}"
    cell = existing(layout, cell_name)
    if cell is not None:
        return cell
    cell = layout.create_cell(cell_name)
    size, space, enclosure = rule("V1_a"), rule("V1_b"), rule("V1_c1")
    pitch = size + space
    half_x = (columns * size + (columns - 1) * space) / 2
    half_y = (rows * size + (rows - 1) * space) / 2
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        add_box(cell, f"{metal}.drawing", -half_x - enclosure, -half_y - enclosure,
                half_x + enclosure, half_y + enclosure)
    for lower, upper in zip(levels, levels[1:]):
        for column in range(columns):
            for row in range(rows):
                x = -half_x + column * pitch
                y = -half_y + row * pitch
                add_box(cell, f"{CUTS[(lower, upper)]}.drawing", x, y, x + size, y + size)
    return cell


# PIN AND LABEL
def pin(layout, metal="Metal1", net="vdd", shape=None, cell=None, text_only=False):
    """A pin shape on the metal's pin layer and the net's name on its text layer.

    Draws into the given cell, which must be the top cell for the name to be seen."""
    shape = shape or db.DBox(-0.5, -0.5, 0.5, 0.5)
    if cell is None:
        kind = "label" if text_only else "pin"
        cell_name = f"{kind}_{metal}_{net}_{tag(shape.width())}x{tag(shape.height())}"
        cell = existing(layout, cell_name) or layout.create_cell(cell_name)
    if not text_only:
        add_box(cell, f"{metal}.pin", shape.left, shape.bottom, shape.right, shape.top)
    centre = shape.center()
    text = db.DText(net, db.DTrans(db.DVector(snap(centre.x), snap(centre.y))))
    text.size = 0.2
    cell.shapes(index(layout, f"{metal}.text")).insert(text)
    return cell


# GUARD RING
def ring_openings(heights, bar=BAR):
    """Lower edge of each opening of a ring, from the ring's lower edge."""
    edges, y = [], bar
    for height in heights:
        edges.append(snap(y))
        y += height + bar
    return edges


def guard_ring(layout, kind="ptap", width=10.0, heights=(5.0,), bar=BAR, well_margin=WELL_MARGIN):
    """A ring of tap bars around one or more openings stacked upwards, with Metal1 over the bars.

    An ntap ring also draws the n-well over all openings, beyond the bars by well_margin."""
    if kind not in ("ptap", "ntap"):
        raise LayoutError(f"no guard ring of kind {kind!r}")
    heights = tuple(snap(height) for height in heights)
    width = snap(width)
    cell_name = f"{kind}_ring_{tag(width)}_{'_'.join(tag(h) for h in heights)}_{tag(bar)}"
    cell = existing(layout, cell_name)
    if cell is not None:
        return cell
    cell = layout.create_cell(cell_name)
    outer_width = width + 2 * bar
    outer_height = sum(heights) + (len(heights) + 1) * bar
    inset = rule("Cnt_c") + 0.01
    tap = f"{kind}1"

    bars = [0.0] + [edge + height for edge, height in zip(ring_openings(heights, bar), heights)]
    for y in bars:
        piece = kit_cell(layout, tap, {"w": micron(outer_width), "l": micron(bar)})
        place(cell, piece, 0, y)
        add_box(cell, "Metal1.drawing", inset, y + inset, outer_width - inset, y + bar - inset)
    # The kit packs a bar's contacts close to its ends, so bars that abut put contacts of two
    # bars closer than Cnt.b. The side bars stop short and plain Activ fills the joints.
    joint = BAR_JOINT
    for y, height in zip(ring_openings(heights, bar), heights):
        piece = kit_cell(layout, tap, {"w": micron(bar), "l": micron(height - 2 * joint)})
        for x in (0.0, outer_width - bar):
            place(cell, piece, x, y + joint)
            add_box(cell, "Metal1.drawing", x + inset, y - 2 * inset, x + bar - inset,
                    y + height + 2 * inset)
            for low in (y, y + height - joint):
                add_box(cell, "Activ.drawing", x, low, x + bar, low + joint)
                if kind == "ptap":
                    grow = rule("pSD_c1")
                    add_box(cell, "pSD.drawing", x - grow, low - grow, x + bar + grow,
                            low + joint + grow)

    if kind == "ntap":
        add_box(cell, "NWell.drawing", -well_margin, -well_margin, outer_width + well_margin,
                outer_height + well_margin)
    return cell


# DEVICE ROW
@dataclass(frozen=True)
class Segment:
    device: str            # schematic name, or "dummy"
    kind: str              # nmos or pmos
    width: float           # finger width
    length: float
    fingers: int
    strips: tuple          # net of each source or drain strip, left to right
    gate: object           # net of every gate, or a tuple with the net of each finger
    side: object = "top"   # gate contacts above or below the active, or a tuple by finger

    def gate_of(self, finger):
        return self.gate if isinstance(self.gate, str) else self.gate[finger]

    def side_of(self, finger):
        return self.side if isinstance(self.side, str) else self.side[finger]

    @property
    def gates(self):
        return {self.gate_of(finger) for finger in range(self.fingers)}

    @property
    def tied(self):
        return set(self.strips) | self.gates == {self.strips[0]}


@dataclass
class Bus:
    net: str
    side: str
    y: float
    x0: float
    x1: float
    via_x: float = None
    column: float = None                           # column x that a Metal2 stub runs to
    lane: int = 0                                  # stub lanes out from the bus

    @property
    def stub_y(self):
        return self.y + (1 if self.side == "top" else -1) * self.lane * LANE_PITCH


@dataclass
class RowPlan:
    name: str
    segments: tuple
    routes: dict
    offsets: list = field(default_factory=list)
    strips: list = field(default_factory=list)     # (segment index, x0, x1, net)
    gates: list = field(default_factory=list)      # (segment index, x0, x1, net, side)
    tracks: dict = field(default_factory=dict)     # net -> y
    widths: dict = field(default_factory=dict)     # net -> track width
    cuts: dict = field(default_factory=dict)       # net -> Via1 cuts of each strip via
    spans: dict = field(default_factory=dict)      # net -> (x0, x1) of its strips
    buses: list = field(default_factory=list)
    width: float = 0.0
    height: float = 0.0                            # strip region
    top_bus: float = 0.0
    bottom_bus: float = 0.0

    def lanes(self, side):
        return max([bus.lane for bus in self.buses if bus.side == side], default=0)

    @property
    def upper(self):
        return self.top_bus + self.lanes("top") * LANE_PITCH

    @property
    def lower(self):
        return self.bottom_bus - self.lanes("bottom") * LANE_PITCH


def device_cell(layout, kind, width, length, fingers):
    if kind not in ("nmos", "pmos"):
        raise LayoutError(f"no device kind {kind!r}")
    return kit_cell(layout, kind, {"w": micron(width * fingers), "l": micron(length),
                                   "ng": int(fingers)})


def device_geometry(layout, cell):
    """Active box, source/drain strips and gate fingers that the PCell drew."""
    def boxes(name):
        found = {(round(s.dbox.left, 4), round(s.dbox.bottom, 4), round(s.dbox.right, 4),
                  round(s.dbox.top, 4)) for s in cell.shapes(index(layout, name)).each()
                 if s.is_box() or s.is_polygon()}
        return sorted(found)

    actives = boxes("Activ.drawing")
    active = max(actives, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    strips = [(b[0], b[2]) for b in boxes("Metal1.drawing")]
    gates = [(b[0], b[2]) for b in boxes("GatPoly.drawing")]
    return active, strips, gates


def assign_slots(intervals):
    """Greedy interval colouring: the slot of each net so that nets sharing a slot never overlap."""
    slots = []
    result = {}
    for net, (x0, x1) in intervals:
        for number, used in enumerate(slots):
            if all(x1 + 1.0 < a or x0 - 1.0 > b for a, b in used):
                used.append((x0, x1))
                result[net] = number
                break
        else:
            slots.append([(x0, x1)])
            result[net] = len(slots) - 1
    return result, len(slots)


def plan_row(layout, name, segments, routes, widths=None, cuts=None):
    """Place the segments of a row left to right and work out its tracks and gate buses.

    routes maps a net to where its track goes: left or right out of the row, both for a supply
    that crosses it, or the x of a column in row coordinates that the track reaches and the
    gate bus takes a via to. Any other net stays inside the row. widths gives a track's width
    where it is not WIRE, and cuts the number of Via1 cuts in each of a net's strip vias where
    it is not one."""
    plan = RowPlan(name, tuple(segments), dict(routes))
    plan.cuts = {net: count for net, count in (cuts or {}).items() if count != 1}
    drawn = []
    for segment in segments:
        if len(segment.strips) != segment.fingers + 1:
            raise LayoutError(f"row {name}: {segment.device} has {segment.fingers} fingers "
                              f"but {len(segment.strips)} strip nets")
        for value in (segment.gate, segment.side):
            if not isinstance(value, str) and len(value) != segment.fingers:
                raise LayoutError(f"row {name}: {segment.device} has {segment.fingers} fingers "
                                  f"but {len(value)} gate nets or sides")
        cell = device_cell(layout, segment.kind, segment.width, segment.length, segment.fingers)
        active, strips, gates = device_geometry(layout, cell)
        if len(strips) != segment.fingers + 1 or len(gates) != segment.fingers:
            raise LayoutError(f"row {name}: the kit drew {len(strips)} strips and {len(gates)} "
                              f"gates for {segment.device}")
        drawn.append((active, strips, gates))

    x = 0.0
    for number, (segment, (active, strips, gates)) in enumerate(zip(segments, drawn)):
        offset = snap(x - active[0])
        plan.offsets.append(offset)
        for (x0, x1), net in zip(strips, segment.strips):
            plan.strips.append((number, offset + x0, offset + x1, net))
        for finger, (x0, x1) in enumerate(gates):
            plan.gates.append((number, offset + x0, offset + x1, segment.gate_of(finger),
                               segment.side_of(finger)))
        x = offset + active[2] + SEGMENT_GAP
    plan.width = snap(x - SEGMENT_GAP)

    # tracks
    for _, x0, x1, net in plan.strips:
        low, high = plan.spans.get(net, (x0, x1))
        plan.spans[net] = (min(low, x0), max(high, x1))
    intervals = []
    for net in sorted(plan.spans, key=lambda net: (routes.get(net) != "both", net)):
        x0, x1 = plan.spans[net]
        route = routes.get(net)
        if isinstance(route, (int, float)):
            x0, x1 = min(x0, route - WIRE / 2), max(x1, route + WIRE / 2)
            plan.spans[net] = (x0, x1)
        intervals.append((net, (-math.inf if route in ("left", "both") else x0,
                                math.inf if route in ("right", "both") else x1)))
    slots, count = assign_slots(intervals)
    plan.widths = {net: snap_up((widths or {}).get(net, WIRE)) for net in plan.spans}
    pitches = [max(plan.widths[net] for net, slot in slots.items() if slot == number)
               + TRACK_PITCH - WIRE for number in range(count)]
    tallest = max(segment.width for segment in segments)
    plan.height = snap_up(max(tallest, sum(pitches)))
    spare = (plan.height - sum(pitches)) / count
    bottoms = [sum(pitches[:number]) + number * spare for number in range(count)]
    for net, slot in slots.items():
        plan.tracks[net] = snap(bottoms[slot] + (pitches[slot] + spare) / 2)

    # gate buses
    contact = rule("Cnt_a")
    bus_height = contact + 2 * rule("M1_c1")
    plan.top_bus = snap(plan.height + GATE_GAP + bus_height / 2)
    plan.bottom_bus = snap(-GATE_GAP - bus_height / 2)
    for side in ("top", "bottom"):
        pieces = []
        for number, x0, x1, net, gate_side in plan.gates:
            if gate_side != side:
                continue
            segment = segments[number]
            key = (net, number if segment.tied else None)
            if pieces and pieces[-1][0] == key:
                pieces[-1][1].append((x0, x1))
            else:
                pieces.append((key, [(x0, x1)]))
        for (net, tied), fingers in pieces:
            y = plan.top_bus if side == "top" else plan.bottom_bus
            first = (fingers[0][0] + fingers[0][1]) / 2
            last = (fingers[-1][0] + fingers[-1][1]) / 2
            bus = Bus(net, side, y, snap(min(first - 0.2, fingers[0][0])),
                      snap(max(last + 0.2, fingers[-1][1])))
            route = routes.get(net)
            if tied is not None:
                own = [(x0, x1) for n, x0, x1, _ in plan.strips if n == tied]
                bus.x0, bus.x1 = snap(own[0][0]), snap(own[-1][1])
            elif isinstance(route, (int, float)):
                bus.via_x = snap(min(max(route, first), last))
                if bus.via_x != snap(route):
                    bus.column = snap(route)
            elif net in routes:
                bus.via_x = snap(last if route == "right" else first)
            plan.buses.append(bus)
    check_stubs(plan)
    return plan


def check_stubs(plan):
    """Give each gate stub a lane beyond its bus where it would otherwise join two nets on
    Metal2, and refuse a row whose via pads meet or whose stubs need more than MAX_LANES.

    A stub on lane k runs from its bus via straight out to the lane and along it to the
    column. It must clear every other net's stub on its own lane, and the lanes that its
    rise crosses must be clear at its via."""
    space = rule("Mn_b")
    for side in ("top", "bottom"):
        placed = []                                # (x0, x1, net, lane, via_x)
        buses = [bus for bus in plan.buses if bus.side == side and bus.via_x is not None]
        # pads first, then the shortest stubs, whose rise would otherwise be cut by a longer one
        def reach(bus):
            return 0.0 if bus.column is None else abs(bus.column - bus.via_x)

        for bus in sorted(buses, key=lambda bus: (bus.column is not None, reach(bus), bus.via_x)):
            if bus.column is None:
                half = METAL2_LENGTH / 2
                x0, x1 = bus.via_x - half, bus.via_x + half
            else:
                low, high = sorted((bus.via_x, bus.column))
                x0, x1 = low - WIRE / 2, high + WIRE / 2
            rise = (bus.via_x - WIRE / 2, bus.via_x + WIRE / 2)

            def clear(lane):
                for other_x0, other_x1, net, other_lane, other_via in placed:
                    if net == bus.net:
                        continue
                    if other_lane == lane and other_x0 < x1 + space and x0 < other_x1 + space:
                        return False
                    if other_lane < lane and other_x0 < rise[1] + space and \
                            rise[0] < other_x1 + space:
                        return False
                    if lane < other_lane and x0 < other_via + WIRE / 2 + space and \
                            other_via - WIRE / 2 < x1 + space:
                        return False
                return True

            lanes = [0] if bus.column is None else range(MAX_LANES + 1)
            lane = next((lane for lane in lanes if clear(lane)), None)
            if lane is None:
                blocking = [net for other_x0, other_x1, net, _, _ in placed
                            if net != bus.net and other_x0 < x1 + space and x0 < other_x1 + space]
                raise LayoutError(f"row {plan.name}: the {side} gate buses of {bus.net} and "
                                  f"{blocking[0] if blocking else 'another net'} meet on Metal2 "
                                  f"near x = {x0:.3f}")
            bus.lane = lane
            placed.append((x0, x1, bus.net, lane, bus.via_x))


def row_cell_name(plan):
    key = (plan.segments, sorted(plan.routes.items()), sorted(plan.widths.items()))
    if plan.cuts:
        key = (*key, sorted(plan.cuts.items()))
    digest = hashlib.sha1(repr(key).encode())
    return f"row_{plan.name}_{digest.hexdigest()[:8]}"


def device_row(layout, plan):
    """The devices of a row with their gate contacts, strip vias and local Metal2 tracks."""
    cell_name = row_cell_name(plan)
    cell = existing(layout, cell_name)
    if cell is not None:
        return cell
    cell = layout.create_cell(cell_name)
    contact = rule("Cnt_a")
    poly_enclosure = rule("Cnt_d")
    metal_endcap = rule("M1_c1")
    contact_space = rule("Cnt_b")
    strip_via = via_stack(layout, "Metal1", "Metal2")

    # devices
    for segment, offset in zip(plan.segments, plan.offsets):
        device = device_cell(layout, segment.kind, segment.width, segment.length, segment.fingers)
        place(cell, device, offset, 0.0)

    # one implant over the whole PMOS row, as the kit's own implants leave notches between devices
    implants = []
    for segment, offset in zip(plan.segments, plan.offsets):
        if segment.kind == "pmos":
            device = device_cell(layout, segment.kind, segment.width, segment.length,
                                 segment.fingers)
            shapes = device.shapes(index(layout, "pSD.drawing"))
            implants += [shape.dbox.moved(offset, 0.0) for shape in shapes.each()]
    if len(implants) > 1:
        left = min(shape.left for shape in implants)
        right = max(shape.right for shape in implants)
        add_box(cell, "pSD.drawing", left, min(shape.bottom for shape in implants), right,
                max(shape.top for shape in implants))

    # strips up to the track region, and to the gate bus on a tied dummy
    for number, x0, x1, net in plan.strips:
        segment = plan.segments[number]
        low, high = 0.0, plan.height
        if segment.tied:
            if segment.side_of(0) == "top":
                high = plan.top_bus + (contact / 2 + metal_endcap)
            else:
                low = plan.bottom_bus - (contact / 2 + metal_endcap)
        if low < 0.0:
            add_box(cell, "Metal1.drawing", x0, low, x1, 0.0)
        if high > segment.width:
            add_box(cell, "Metal1.drawing", x0, segment.width, x1, high)
        if net in plan.tracks:
            via = via_stack(layout, "Metal1", "Metal2", 1, plan.cuts[net]) if net in plan.cuts \
                else strip_via
            place(cell, via, (x0 + x1) / 2, plan.tracks[net])

    # tracks over the strips
    for net, (x0, x1) in plan.spans.items():
        half = plan.widths.get(net, WIRE) / 2
        x0, x1 = x0 - 0.07, x1 + 0.07
        grow = max(0.0, METAL2_LENGTH - (x1 - x0)) / 2
        add_box(cell, "Metal2.drawing", x0 - grow, plan.tracks[net] - half, x1 + grow,
                plan.tracks[net] + half)

    # gate contacts and buses
    for number, x0, x1, net, side in plan.gates:
        segment = plan.segments[number]
        y = plan.top_bus if side == "top" else plan.bottom_bus
        sign = 1 if side == "top" else -1
        edge = segment.width if side == "top" else 0.0
        far = y + sign * (contact / 2 + poly_enclosure)
        near = y - sign * (contact / 2 + poly_enclosure)
        add_box(cell, "GatPoly.drawing", x0, edge, x1, far)
        centre = (x0 + x1) / 2
        pad_half = max((x1 - x0) / 2, contact / 2 + poly_enclosure)
        add_box(cell, "GatPoly.drawing", centre - pad_half, near, centre + pad_half, far)
        room = x1 - x0 - 2 * poly_enclosure + contact_space
        count = max(1, int(room // (contact + contact_space)))
        run = count * contact + (count - 1) * contact_space
        for k in range(count):
            left = centre - run / 2 + k * (contact + contact_space)
            add_box(cell, "Cont.drawing", left, y - contact / 2, left + contact, y + contact / 2)
    bus_half = contact / 2 + metal_endcap
    bus_via = via_stack(layout, "Metal1", "Metal2")
    for bus in plan.buses:
        add_box(cell, "Metal1.drawing", bus.x0, bus.y - bus_half, bus.x1, bus.y + bus_half)
        if bus.via_x is not None:
            place(cell, bus_via, bus.via_x, bus.y)
            if bus.column is None:
                add_box(cell, "Metal2.drawing", bus.via_x - METAL2_LENGTH / 2, bus.y - WIRE / 2,
                        bus.via_x + METAL2_LENGTH / 2, bus.y + WIRE / 2)
    return cell
