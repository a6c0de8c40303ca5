import dataclasses
import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..errors import LayoutError
from ..topologies import fc_ota as topology
from . import primitives as draw
from .rules import snap, snap_up

# NET SIDES
# Each half of the amplifier and its booster leave their rows on their own side, so the two
# halves are routed as mirror images. A net and its partner share a column number, and the
# booster's output and sensed node take the columns nearest the rings.
LEFT = ("g1", "low1", "gs1", "gr1", "gd1", "gt1", "fold1", "mir", "inp", "tail", "vbp", "ibias")
RIGHT = ("g2", "low2", "gs2", "gr2", "gd2", "gt2", "fold2", "out", "inn", "vbpc", "vbnc", "vref")
SUPPLIES = ("vdd", "vss")
INTERNAL = ("tail", "fold1", "fold2", "mir", "low1", "low2", "vbp", "vbpc", "vbnc", "vref",
            "g1", "g2", "gs1", "gs2", "gr1", "gr2", "gd1", "gd2", "gt1", "gt2")

ROW_MARGIN_X = 0.6          # outer active to tap bar
ROW_MARGIN_Y = 0.9          # strip region to tap bar
BLOCK_GAP = 1.0             # n-well edge to the ptap ring below it
CHANNEL_GAP = 1.0           # outermost ring or well to the first column

MIN_TARGET = 12.0           # narrowest row width that groups fold to
FOLD_SLACK = 1.15           # a group folds once it is this much wider than the input pair
SIDE_GAP = 3.0              # least room between the parts of a spread row


@dataclass
class Floorplan:
    sizes: dict
    rows: dict = field(default_factory=dict)       # row name -> list of segments
    plans: dict = field(default_factory=dict)      # row name -> RowPlan
    origins: dict = field(default_factory=dict)    # row name -> (x, y) of the row cell
    points: dict = field(default_factory=dict)     # net -> [y] where its column takes a via
    columns: dict = field(default_factory=dict)    # net -> x
    rings: dict = field(default_factory=dict)      # "nmos"/"pmos" -> (x0, y0, x1, y1) outer box
    blocks: dict = field(default_factory=dict)     # row name -> "nmos"/"pmos"
    spread: dict = field(default_factory=dict)     # row name -> segments that room goes before
    well: tuple = None
    target: float = MIN_TARGET


def route_of(net):
    if net in LEFT:
        return "left"
    if net in RIGHT:
        return "right"
    if net in SUPPLIES:
        return "both"
    raise LayoutError(f"net {net!r} of {topology.NAME} has no routing side")


def supply_of(kind):
    return "vss" if kind == "nmos" else "vdd"


def kind_of(name):
    model = topology.device(name).model
    return "nmos" if "nmos" in model else "pmos"


def strips_of(name, fingers, flipped=False):
    entry = topology.device(name)
    nets = tuple(entry.source if k % 2 == 0 else entry.drain for k in range(fingers + 1))
    return tuple(reversed(nets)) if flipped else nets


def whole(sizes, name, flipped=False, side="top", fingers=None):
    """A device, or some of its fingers, drawn as one multi-finger PCell."""
    size = sizes[name]
    fingers = fingers or size.fingers
    return draw.Segment(name, kind_of(name), size.finger_width, size.l, fingers,
                        strips_of(name, fingers, flipped), topology.device(name).gate, side)


def unit(sizes, name, flipped, side="top"):
    """One finger of a device as its own PCell."""
    size = sizes[name]
    return draw.Segment(name, kind_of(name), size.finger_width, size.l, 1,
                        strips_of(name, 1, flipped), topology.device(name).gate, side)


def dummy(sizes, name, side="top"):
    size = sizes[name]
    supply = supply_of(kind_of(name))
    return draw.Segment("dummy", kind_of(name), size.finger_width, size.l, 1,
                        (supply, supply), supply, side)


def alternate(count):
    """ABBA ABBA ... over 2 x count places, as True for A."""
    return [(position % 4) in (0, 3) for position in range(2 * count)]


def units_in_order(sizes, pattern, first, second, sides=("top", "top")):
    """Unit fingers in the given A/B pattern; the right half is flipped so the row is symmetric."""
    segments = []
    for position, is_first in enumerate(pattern):
        flipped = position >= len(pattern) / 2
        name, side = (first, sides[0]) if is_first else (second, sides[1])
        segments.append(unit(sizes, name, flipped, side))
    return segments


# PLACEMENT
def estimate_width(segments):
    """Row width from the kit's finger pitch, before any PCell is drawn."""
    actives = sum(segment.fingers * (segment.length + 0.38) + 0.3 for segment in segments)
    return actives + draw.SEGMENT_GAP * (len(segments) - 1)


def parts_for(plan, segments):
    """How many rows a group folds into to stay near the width of the input pair."""
    return max(1, math.ceil(estimate_width(segments) / (plan.target * FOLD_SLACK)))


def split(count, parts):
    return [count // parts + (1 if part < count % parts else 0) for part in range(parts)]


def place_input_pair(plan):
    """Two rows of unit fingers in a common centroid, a dummy at each end of each row.

        upper row:  D  A B B A  A B B A ...  D
        lower row:  D  B A A B  B A A B ...  D

    A is MIN1 (gate inp, contacted above), B is MIN2 (gate inn, contacted below). The lower row
    is the upper row with A and B exchanged, so every column holds one finger of each and both
    centroids fall on the centre of the pair."""
    sizes = plan.sizes
    fingers = sizes["MIN1"].fingers
    upper = [(position % 4) in (0, 3) for position in range(fingers)]
    lower = [not is_first for is_first in upper]
    for row, pattern in (("pair_lower", lower), ("pair_upper", upper)):
        segments = units_in_order(sizes, pattern, "MIN1", "MIN2", ("top", "bottom"))
        plan.rows[row] = [dummy(sizes, "MIN1"), *segments, dummy(sizes, "MIN1")]
    plan.target = max(MIN_TARGET, estimate_width(plan.rows["pair_upper"]))


def place_pair_rows(plan, group, first, second, extras=()):
    """A matched pair of multi-finger devices side by side, folded over several rows."""
    sizes = plan.sizes
    whole_row = [whole(sizes, first), *extras, whole(sizes, second, flipped=True)]
    parts = parts_for(plan, whole_row)
    for part, count in enumerate(split(sizes[first].fingers, parts)):
        if count == 0:
            continue
        plan.rows[f"{group}_{part}"] = [whole(sizes, first, fingers=count),
                                        whole(sizes, second, flipped=True, fingers=count)]


def place_interdigitated(plan, group, first, second):
    """A matched pair as unit fingers, ABBA ABBA ..., with a dummy at each end of each row."""
    sizes = plan.sizes
    every = units_in_order(sizes, alternate(sizes[first].fingers), first, second)
    parts = parts_for(plan, every)
    for part, count in enumerate(split(sizes[first].fingers, parts)):
        if count == 0:
            continue
        segments = units_in_order(sizes, alternate(count), first, second)
        plan.rows[f"{group}_{part}"] = [dummy(sizes, first), *segments, dummy(sizes, first)]


def place_tail(plan):
    sizes = plan.sizes
    parts = parts_for(plan, [whole(sizes, name)
                             for name in ("MB2", "MB1", "MTAIL", "MB4", "MB7", "MB8")])
    for part, count in enumerate(split(sizes["MTAIL"].fingers, parts)):
        if count:
            plan.rows[f"tail_{part}"] = [whole(sizes, "MTAIL", fingers=count)]


def place_sources(plan):
    place_pair_rows(plan, "source", "MSRC1", "MSRC2",
                    [whole(plan.sizes, "MB3"), whole(plan.sizes, "MB6")])


def place_cascodes(plan):
    place_pair_rows(plan, "pcascode", "MPC1", "MPC2", [whole(plan.sizes, "MB5")])


def place_mirror(plan):
    place_interdigitated(plan, "mirror", "MNM1", "MNM2")


def place_bias(plan):
    """Each reference sits beside the devices that copy its current, in the middle of their row.

    MB3 and MB6 go to the first and last source row, MB5 to the first pcascode row, and the
    NMOS references and their copies around the first part of the tail, where MB8 follows MB7."""
    sizes = plan.sizes
    sources = [name for name in plan.rows if name.startswith("source_")]
    if len(sources) == 1:
        beside = {sources[0]: ["MB3", "MB6"]}
    else:
        beside = {sources[0]: ["MB3"], sources[-1]: ["MB6"]}
    for name, devices in beside.items():
        row = plan.rows[name]
        middle = len(row) // 2
        plan.rows[name] = [*row[:middle], *(whole(sizes, device) for device in devices),
                           *row[middle:]]
    row = plan.rows["pcascode_0"]
    plan.rows["pcascode_0"] = [row[0], whole(sizes, "MB5"), *row[1:]]
    row = plan.rows["tail_0"]
    plan.rows["tail_0"] = [whole(sizes, "MB2"), whole(sizes, "MB1"), *row,
                           whole(sizes, "MB4"), whole(sizes, "MB7", side="bottom"),
                           whole(sizes, "MB8", side="bottom")]


# BOOSTERS
def partners():
    """The second half's devices and nets by those of the first, read from the boosters."""
    first, second = topology.BOOSTERS["MNC1"][2], topology.BOOSTERS["MNC2"][2]
    devices = {"MNC1": "MNC2", **{first[role]: second[role] for role in first}}
    nets = {}
    for one, other in devices.items():
        for terminal in ("drain", "gate", "source"):
            net = getattr(topology.device(one), terminal)
            partner = getattr(topology.device(other), terminal)
            if nets.setdefault(net, partner) != partner:
                raise LayoutError(f"net {net} of {one} has two partners, {nets[net]} and "
                                  f"{partner}")
    return devices, nets


def mirrored(plan, segments):
    """The partners of the segments in reverse order, each flipped."""
    devices, nets = partners()
    result = []
    for segment in reversed(segments):
        partner = devices[segment.device]
        if plan.sizes[partner] != plan.sizes[segment.device]:
            raise LayoutError(f"{partner} is drawn as the mirror image of {segment.device}, "
                              f"but their sizes differ")
        strips = tuple(nets[net] for net in reversed(segment.strips))
        result.append(dataclasses.replace(segment, device=partner, strips=strips,
                                          gate=nets[segment.gate]))
    return result


def spread_parts(plan, segments):
    """How many spread rows a group folds into when each row holds it twice."""
    width = 2 * estimate_width(segments) + SIDE_GAP
    return max(1, math.ceil(width / (plan.target * FOLD_SLACK)))


def add_spread(plan, name, left, middle=()):
    """A row of the left part, the middle and the left part's mirror image, to be spread to the
    width of its ring so that both parts reach their columns."""
    plan.rows[name] = [*left, *middle, *mirrored(plan, left)]
    plan.spread[name] = (len(left), len(left) + len(middle)) if middle else (len(left),)


def shares(sizes, devices, parts):
    """The segments of each part when every device, given as (name, flipped, side), splits its
    fingers over the parts."""
    counts = [split(sizes[name].fingers, parts) for name, _, _ in devices]
    return [[whole(sizes, name, flipped, side, fingers=count[part])
             for (name, flipped, side), count in zip(devices, counts) if count[part]]
            for part in range(parts)]


def place_boosters(plan):
    """Booster 1 beside MNC1 against the left columns, booster 2 as its mirror image.

    MNC1 and the booster's NMOS cascodes share the top rows of the NMOS ring, the booster pair
    takes the bottom rows of the PMOS ring just above them, and the sinks, loads and tail go to
    the ends of the mirror, pcascode and source rows. MNC1 and MNC2 are not interleaved.
    Each booster holds its cascode's source at vref whatever the cascodes' mismatch, and split
    halves keep g1, g2, low1 and low2 out of the middle of the array."""
    sizes = plan.sizes
    roles = topology.BOOSTERS["MNC1"][2]

    # cascodes
    cascodes = [("MNC1", False, "top"), (roles["cascode"], True, "bottom"),
                (roles["cascode_reference"], True, "bottom")]
    parts = spread_parts(plan, [whole(sizes, name) for name, _, _ in cascodes])
    for part, left in enumerate(shares(sizes, cascodes, parts)):
        if left:
            add_spread(plan, f"ncascode_{part}", left)

    # booster pair
    sense, reference = roles["sense"], roles["reference"]
    count = sizes[sense].fingers
    parts = spread_parts(plan, units_in_order(sizes, alternate(count), sense, reference))
    for part, share in enumerate(split(count, parts)):
        if share:
            left = units_in_order(sizes, alternate(share), sense, reference, ("top", "bottom"))
            add_spread(plan, f"booster_pair_{part}", left)

    # sinks, loads and tail over the rows they share a gate side with
    beside = {
        "mirror": [(roles["sink"], True, "bottom"), (roles["sink_reference"], False, "bottom")],
        "pcascode": [(roles["load"], True, "bottom"), (roles["diode"], False, "bottom")],
        "source": [(roles["tail"], True, "top")],
    }
    for group, devices in beside.items():
        rows = sorted(name for name in plan.rows if name.rsplit("_", 1)[0] == group)
        for name, left in zip(rows, shares(sizes, devices, len(rows))):
            if left:
                add_spread(plan, name, left, plan.rows[name])


def stacking(plan):
    """Row names of the NMOS ring and of the PMOS ring, bottom to top."""
    order = ("tail", "pair_lower", "pair_upper", "mirror", "ncascode", "booster_pair",
             "pcascode", "source")
    names = sorted(plan.rows, key=lambda name: (order.index(name.rsplit("_", 1)[0]
                                                            if name[-1].isdigit() else name),
                                                name))
    nmos = [name for name in names if plan.rows[name][0].kind == "nmos"]
    pmos = [name for name in names if plan.rows[name][0].kind == "pmos"]
    return nmos, pmos


# RINGS
def add_guard_rings(plan, layout, top):
    """Stack the rows in a ptap ring (NMOS) and an ntap ring in one n-well (PMOS) above it."""
    routes = {}
    for name, segments in plan.rows.items():
        nets = {net for segment in segments for net in (*segment.strips, segment.gate)}
        routes[name] = {net: route_of(net) for net in nets}
        plan.plans[name] = draw.plan_row(layout, name, segments, routes[name])
    spread_rows(plan, layout, routes)

    y = 0.0
    for kind, names in zip(("ptap", "ntap"), stacking(plan)):
        rows = [plan.plans[name] for name in names]
        inner = max(row.width for row in rows) + 2 * ROW_MARGIN_X
        heights = [row.height + 2 * ROW_MARGIN_Y for row in rows]
        if kind == "ntap":
            y += draw.WELL_MARGIN + BLOCK_GAP
        ring = draw.guard_ring(layout, kind, inner, heights)
        x0 = snap(-inner / 2 - draw.BAR)
        draw.place(top, ring, x0, y)
        box = (x0, y, snap(x0 + inner + 2 * draw.BAR),
               snap(y + sum(heights) + (len(heights) + 1) * draw.BAR))
        if kind == "ntap":
            plan.well = (box[0] - draw.WELL_MARGIN, box[1] - draw.WELL_MARGIN,
                         box[2] + draw.WELL_MARGIN, box[3] + draw.WELL_MARGIN)
        plan.rings["nmos" if kind == "ptap" else "pmos"] = box
        for name, row, opening in zip(names, rows, draw.ring_openings(heights)):
            origin = (snap(-row.width / 2), snap(y + opening + ROW_MARGIN_Y))
            plan.origins[name] = origin
            plan.blocks[name] = "nmos" if kind == "ptap" else "pmos"
            draw.place(top, draw.device_row(layout, row), *origin)
        y = box[3]


def spread_rows(plan, layout, routes):
    """Plan each spread row again at the full width of its ring.

    The PMOS rows stop short by the n-well's margin, so the n-well ends where the ptap ring does
    and the columns stay as close as the widest row lets them."""
    nmos, pmos = stacking(plan)

    def needed(names):
        return max(plan.plans[name].width + SIDE_GAP * len(plan.spread.get(name, ()))
                   for name in names)

    half = snap_up(max(needed(nmos) / 2, needed(pmos) / 2 + draw.WELL_MARGIN))
    for name, gaps in plan.spread.items():
        width = 2 * half if name in nmos else 2 * (half - draw.WELL_MARGIN)
        plan.plans[name] = draw.plan_row(layout, name, plan.rows[name], routes[name],
                                         snap(width), gaps)


# ROUTING
def choose_columns(plan):
    edge = max(abs(x) for box in (*plan.rings.values(), plan.well) for x in (box[0], box[2]))
    for number, net in enumerate(LEFT):
        plan.columns[net] = snap(-(edge + CHANNEL_GAP + number * draw.COLUMN_PITCH))
    for number, net in enumerate(RIGHT):
        plan.columns[net] = snap(edge + CHANNEL_GAP + number * draw.COLUMN_PITCH)


def metal2(top, x0, x1, y):
    half = draw.WIRE / 2
    draw.add_box(top, "Metal2.drawing", x0, y - half, x1, y + half)


def route_tracks(plan, layout, top):
    """Carry each row track out to its column, or across the ring on a supply."""
    bar_via = draw.via_stack(layout, "Metal1", "Metal2")
    for name, row in plan.plans.items():
        x, y = plan.origins[name]
        ring = plan.rings[plan.blocks[name]]
        for net, track in row.tracks.items():
            low, high = (x + value for value in row.spans[net])
            track_y = y + track
            if net in SUPPLIES:
                left, right = ring[0] + draw.BAR / 2, ring[2] - draw.BAR / 2
                metal2(top, left - 0.15, right + 0.15, track_y)
                draw.place(top, bar_via, left, track_y)
                draw.place(top, bar_via, right, track_y)
                continue
            column = plan.columns[net]
            if column < low:
                metal2(top, column - 0.15, low, track_y)
            else:
                metal2(top, high, column + 0.15, track_y)
            plan.points.setdefault(net, []).append(track_y)


def route_gates(plan, layout, top):
    """Carry each gate bus from its via out to its column on Metal2."""
    for name, row in plan.plans.items():
        x, y = plan.origins[name]
        for bus in row.buses:
            if bus.via_x is None:
                continue
            column = plan.columns[bus.net]
            metal2(top, x + bus.via_x, column + (0.15 if column > 0 else -0.15), y + bus.y)
            plan.points.setdefault(bus.net, []).append(y + bus.y)


def route_columns(plan, layout, top):
    via = draw.via_stack(layout, "Metal2", "Metal3")
    half = draw.WIRE / 2
    for net, points in plan.points.items():
        x = plan.columns[net]
        draw.add_box(top, "Metal3.drawing", x - half, min(points) - 0.15, x + half,
                     max(points) + 0.15)
        for y in sorted(set(points)):
            draw.place(top, via, x, y)


def add_pins(plan, layout, top, internal_labels=True):
    half = draw.WIRE / 2
    for pin in topology.PINS:
        if pin.name in SUPPLIES:
            ring = plan.rings["nmos" if pin.name == "vss" else "pmos"]
            y = ring[1] + draw.BAR / 2 if pin.name == "vss" else ring[3] - draw.BAR / 2
            shape = db.DBox(-1.0, snap(y - 0.3), 1.0, snap(y + 0.3))
            draw.pin(layout, "Metal1", pin.name, shape, cell=top)
            continue
        x = plan.columns[pin.name]
        low = min(plan.points[pin.name]) - 0.15
        shape = db.DBox(snap(x - half), snap(low), snap(x + half), snap(low + 1.0))
        draw.pin(layout, "Metal3", pin.name, shape, cell=top)
    if internal_labels:
        for net in INTERNAL:
            x = plan.columns[net]
            points = sorted(plan.points[net])
            y = snap((points[0] + points[-1]) / 2)
            shape = db.DBox(snap(x - half), y - 0.1, snap(x + half), y + 0.1)
            draw.pin(layout, "Metal3", net, shape, cell=top, text_only=True)


# TOP
def check_sizes(sizes):
    missing = [entry.name for entry in topology.DEVICES if entry.name not in sizes]
    if missing:
        raise LayoutError(f"no size for {', '.join(missing)}")


def build(sizes):
    """The fc_ota layout as a klayout.db Layout and its top cell."""
    check_sizes(sizes)
    layout = draw.new_layout()
    top = layout.create_cell(topology.NAME)
    plan = Floorplan(sizes)

    place_input_pair(plan)
    place_tail(plan)
    place_sources(plan)
    place_cascodes(plan)
    place_mirror(plan)
    place_bias(plan)
    place_boosters(plan)
    add_guard_rings(plan, layout, top)

    choose_columns(plan)
    route_tracks(plan, layout, top)
    route_gates(plan, layout, top)
    route_columns(plan, layout, top)
    add_pins(plan, layout, top)
    return layout, top


def write_gds(sizes, path):
    layout, top = build(sizes)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".part.gds")
    layout.write(str(temporary))
    temporary.replace(path)
    return path
