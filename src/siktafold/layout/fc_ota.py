import dataclasses
import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..errors import LayoutError
from ..topologies import fc_ota as topology
from . import density
from . import primitives as draw
from .rules import rule, snap, snap_up

SUPPLIES = ("vdd", "vss")
INTERNAL = ("tail", "fold1", "fold2", "mir", "low1", "low2", "vbp", "vbpc", "vbnc", "vref",
            "g1", "g2", "gs1", "gs2", "gr1", "gr2", "gd1", "gd2", "gt1", "gt2")

# COLUMNS
# Every signal net has one Metal3 column over the rows. The folding nodes sit either side of
# a vss column in the middle, with the next column on their other side left empty, so both
# see the same neighbours. A vss column on that side too would add 5 fF to each (10 fF and
# 0.15 deg of phase margin at ff for both sides together, measured on the committed sizes).
# The partners of each pair take columns at the same distance from the middle; the other
# nets take the free column nearest the middle of what they connect.
SHIELDS = (0,)                              # vss columns, in column pitches from the middle
FOLDS = {"fold1": -1, "fold2": 1}
EMPTY = (-2, 2)
PAIRS = (("mir", "out"), ("inp", "inn"), ("low1", "low2"), ("g1", "g2"), ("gd1", "gd2"),
         ("gs1", "gs2"), ("gr1", "gr2"), ("gt1", "gt2"))
SINGLES = ("tail", "vbpc", "vbp", "ibias", "vbnc", "vref")

ROW_MARGIN_X = 0.6          # outer active to the ring's side bar
RING_GAP = 0.3              # ring bar to the outline of the nearest row
ROW_GAP = 0.6               # outline to outline between rows
BUS_REACH = 0.3             # gate bus centre to the row's outline
BLOCK_GAP = 1.0             # n-well edge to the ptap ring below it
LU_MARGIN = 1.0             # kept inside the latch-up rules' distance to a tap

MIN_TARGET = 12.0           # narrowest row width that groups fold to
FOLD_SLACK = 1.1            # a group folds once it is this much wider than the rows that can't
SQUARE = 1.5                # the input pair folds once wider than the root of this times the gate area
MOST_ROWS = 64              # most rows a group folds over
MOST_SPLITS = 20000         # ways of splitting a ring into openings tried one by one
TAIL_SLACK = 1.2            # the first tail row beyond the limit before its MTAIL share is cut
TALLEST = 2.5               # a cell taller than this times its width is drawn again wider
RETRIES = 8

# PROPORTIONS
# Every sizing must draw within these, measured on the cell's bounding box with its n-well.
# The committed sizes draw at 1.89 and 3.78.
ASPECT_MOST = 3.0           # longer side over shorter side
BOX_MOST = 6.0              # bounding box over the summed gate area of every device


@dataclass(frozen=True)
class Finger:
    device: str             # schematic name, or "dummy"
    kind: str
    width: float
    length: float
    gate: str
    side: str
    left: str               # net of the strip on each side of the gate
    right: str


@dataclass
class Floorplan:
    sizes: dict
    currents: dict = field(default_factory=dict)   # device -> largest DC current in uA
    flows: dict = field(default_factory=dict)      # row name -> net -> current in uA
    rows: dict = field(default_factory=dict)       # row name -> segments
    plans: dict = field(default_factory=dict)      # row name -> RowPlan
    origins: dict = field(default_factory=dict)    # row name -> (x, y) of the row cell
    points: dict = field(default_factory=dict)     # net -> [y] where its column takes a via
    columns: dict = field(default_factory=dict)    # net -> x
    rings: dict = field(default_factory=dict)      # "nmos"/"pmos" -> (x0, y0, x1, y1) outer box
    blocks: dict = field(default_factory=dict)     # row name -> "nmos"/"pmos"
    well: tuple = None
    target: float = MIN_TARGET


def supply_of(kind):
    return "vss" if kind == "nmos" else "vdd"


def kind_of(name):
    model = topology.device(name).model
    return "nmos" if "nmos" in model else "pmos"


# FINGERS
def finger(sizes, name, side="top"):
    entry, size = topology.device(name), sizes[name]
    return Finger(name, kind_of(name), size.finger_width, size.l, entry.gate, side,
                  entry.source, entry.drain)


def dummy(sizes, name, side="top"):
    size, kind = sizes[name], kind_of(name)
    supply = supply_of(kind)
    return Finger("dummy", kind, size.finger_width, size.l, supply, side, supply, supply)


def fingers_of(sizes, name, count=None, side="top"):
    return [finger(sizes, name, side)] * (sizes[name].fingers if count is None else count)


def turned(item):
    return dataclasses.replace(item, left=item.right, right=item.left)


def joins(first, second):
    """Whether two neighbouring fingers can share a strip in one active."""
    return ("dummy" not in (first.device, second.device)
            and (first.kind, first.width, first.length) ==
            (second.kind, second.width, second.length)
            and first.right == second.left)


def orient(items):
    """Turn the fingers so that as many neighbours as possible share a strip.

    A finger keeps its drawn direction where turning it gains nothing."""
    if not items:
        return []
    options = [(item, turned(item)) for item in items]
    best = [(0, 0), (0, -1)]                  # shared strips so far, less the turns
    back = []
    for position in range(1, len(items)):
        step, links = [], []
        for choice, current in enumerate(options[position]):
            scores = []
            for before, previous in enumerate(options[position - 1]):
                shared, turns = best[before]
                scores.append((shared + joins(previous, current), turns - choice, before))
            top = max(scores)
            step.append(top[:2])
            links.append(top[2])
        best = step
        back.append(links)
    choice = max(range(2), key=lambda number: best[number])
    chosen = [choice]
    for links in reversed(back):
        choice = links[choice]
        chosen.append(choice)
    return [options[position][choice] for position, choice in enumerate(reversed(chosen))]


def merge(items):
    """Fingers in order as segments, one for each run of fingers in one active."""
    segments, run = [], []
    for item in items:
        if run and not joins(run[-1], item):
            segments.append(segment_of(run))
            run = []
        run.append(item)
    if run:
        segments.append(segment_of(run))
    return segments


def segment_of(run):
    def single(values):
        return values[0] if len(set(values)) == 1 else tuple(values)

    first = run[0]
    return draw.Segment(single([item.device for item in run]), first.kind, first.width,
                        first.length, len(run), (first.left, *(item.right for item in run)),
                        single([item.gate for item in run]), single([item.side for item in run]))


def centroid_pattern(count):
    """Places of two devices of count fingers each, as True for the first: ABBA ABBA ... and
    its mirror image, so both centroids fall on the middle. An odd count puts one finger of
    each in the middle, off the centre by half a finger."""
    half = count // 2
    first = [(position % 4) in (0, 3) for position in range(2 * half)]
    return first + ([True, False] if count % 2 else []) + first[::-1]


def interleave(sizes, first, second, count, sides=("top", "top"), swap=False):
    pattern = centroid_pattern(count)
    return [finger(sizes, first if is_first != swap else second,
                   sides[0] if is_first != swap else sides[1]) for is_first in pattern]


def quad(sizes, first, second, counts, row, sides=("top", "top")):
    """One row of a cross-coupled pair: the first device's block, then the second's, and the
    other way round on odd rows, so that two rows put both centroids on the middle while each
    device's drains stay on one side of each row."""
    blocks = [[finger(sizes, first, sides[0])] * counts[0],
              [finger(sizes, second, sides[1])] * counts[1]]
    return blocks[0] + blocks[1] if row % 2 == 0 else blocks[1] + blocks[0]


def halves(count):
    """Fingers of each device in the even row and in the odd row."""
    return (count + 1) // 2, count // 2


def split(count, parts):
    return [count // parts + (1 if part < count % parts else 0) for part in range(parts)]


def estimate_width(items):
    """Row width from the kit's finger pitch, before any PCell is drawn."""
    if not items:
        return 0.0
    segments = merge(orient(items))
    actives = sum(segment.fingers * (segment.length + 0.38) + 0.3 for segment in segments)
    return actives + draw.SEGMENT_GAP * (len(segments) - 1)


def parts_for(plan, items):
    return max(1, math.ceil(estimate_width(items) / (plan.target * FOLD_SLACK)))


def limit(plan):
    return plan.target * FOLD_SLACK


def row_items(plan, left, middle):
    """Every finger of a row drawn by add_row, for its estimated width."""
    left = orient(left)
    return [*left, *middle, *mirrored(plan.sizes, left)]


def fits(plan, rows):
    return all(estimate_width(row_items(plan, left, middle)) <= limit(plan)
               for left, middle in rows)


def least_rows(plan, layout_of, most):
    """The rows of layout_of(parts) for the fewest parts whose rows all fit the limit."""
    for parts in range(1, max(1, most) + 1):
        rows = layout_of(parts)
        if fits(plan, rows):
            return rows
    return layout_of(max(1, most))


def add_side_rows(plan, prefix, first_number, builder, count):
    """Booster 1's fingers of one kind from builder(share) in rows of their own, booster 2's
    as their mirror image at the other end, folded over as few rows as fit the limit."""
    def layout_of(parts):
        return [(builder(share), []) for share in split(count, parts) if share]

    rows = least_rows(plan, layout_of, min(count, MOST_ROWS))
    for number, (left, middle) in enumerate(rows, first_number):
        add_row(plan, f"{prefix}_{number}", left, middle)
    return first_number + len(rows)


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


def mirrored(sizes, items):
    """The partners of oriented fingers in reverse order, each turned."""
    devices, nets = partners()
    result = []
    for item in reversed(items):
        if item.device == "dummy":
            result.append(turned(item))
            continue
        partner = devices[item.device]
        if sizes[partner] != sizes[item.device]:
            raise LayoutError(f"{partner} is drawn as the mirror image of {item.device}, "
                              f"but their sizes differ")
        result.append(dataclasses.replace(item, device=partner, gate=nets[item.gate],
                                          left=nets[item.right], right=nets[item.left]))
    return result


def roles(index):
    return topology.BOOSTERS[f"MNC{index}"][2]


def add_row(plan, name, left, middle):
    """A row of booster 1's fingers, the middle and booster 2's as their mirror image.

    Each part is merged on its own, so the two ends stay mirror images whatever the middle
    shares."""
    left = orient(left)
    plan.rows[name] = [*merge(left), *merge(orient(middle)),
                       *merge(mirrored(plan.sizes, left))]


# PLACEMENT
def place_input_pair(plan):
    """Two rows of one active each, MIN1 and MIN2 cross-coupled between end dummies:

        D  A A A ... A  B B B ... B  D
        D  B B B ... B  A A A ... A  D

    Within a device the strips run tail, fold, tail, so each folding strip serves two fingers
    and each folding node's track covers one half of each row only. MIN1's gates are
    contacted above, MIN2's below. A pair much wider than a square of its sizing's gate area
    is spread over more pairs of rows in the same way."""
    sizes = plan.sizes
    even, odd = halves(sizes["MIN1"].fingers)
    rows = ((even, odd), (odd, even))
    widest = draw_width(merge([dummy(sizes, "MIN1"),
                               *orient(quad(sizes, "MIN1", "MIN2", rows[0], 0)),
                               dummy(sizes, "MIN1")]))
    square = max(MIN_TARGET, math.sqrt(SQUARE * gate_area(sizes)))
    if widest > square * FOLD_SLACK:
        rows = quad_shares(sizes["MIN1"].fingers, math.ceil(widest / (square * FOLD_SLACK)))
    for row, counts in enumerate(rows):
        items = quad(sizes, "MIN1", "MIN2", counts, row, ("top", "bottom"))
        plan.rows[f"pair_{row}"] = merge([dummy(sizes, "MIN1"), *orient(items),
                                          dummy(sizes, "MIN1")])


def gate_area(sizes):
    return sum(size.fingers * size.finger_width * size.l for size in sizes.values())


def quad_shares(count, pairs):
    """Each row's finger counts of a cross-coupled pair over 2 * pairs rows."""
    shares = split(count, 2 * pairs)
    return [(shares[row], shares[2 * pairs - 1 - row]) for row in range(2 * pairs)]


def draw_width(segments):
    return sum(segment.fingers * (segment.length + 0.38) + 0.3 for segment in segments) + \
        draw.SEGMENT_GAP * (len(segments) - 1)


def place_tail(plan):
    """MB1 in the middle of MTAIL with MB2 and MB4 beside it, so that the reference sits at
    the centroid of what it sets, the replica at the row's inner ends and the booster sinks at
    its outer ends."""
    sizes = plan.sizes
    sinks = [dummy(sizes, "MTAIL"),
             *interleave(sizes, roles(1)["sink"], roles(1)["sink_reference"],
                         sizes[roles(1)["sink"]].fingers)]
    references = [*fingers_of(sizes, "MB2"), *fingers_of(sizes, "MB1"), *fingers_of(sizes, "MB4")]
    replica = (fingers_of(sizes, "MB7", side="bottom"), fingers_of(sizes, "MB8", side="bottom"))
    tail = fingers_of(sizes, "MTAIL")
    everything = [*sinks, *replica[0], *tail, *references, *replica[1], *sinks]
    fixed = [*replica[0], *references, *replica[1]]
    own_rows = not fits(plan, [(sinks, fixed)])
    if own_rows:
        # the booster sinks alone make the first row too long, so they take rows of their own
        sinks = []
        everything = [*fixed, *tail]
    shares = split(sizes["MTAIL"].fingers, parts_for(plan, everything))
    first = [*sinks, *fixed, *fingers_of(sizes, "MTAIL", shares[0]), *sinks]
    if estimate_width(first) > limit(plan) * TAIL_SLACK:
        shares = tail_shares(plan, sinks, fixed)
    if own_rows:
        add_side_rows(plan, "tail", len(shares), lambda share: [
            dummy(sizes, "MTAIL"),
            *interleave(sizes, roles(1)["sink"], roles(1)["sink_reference"], share)],
            sizes[roles(1)["sink"]].fingers)
    for part, count in enumerate(shares):
        if part == 0:
            before, after = split(count, 2)
            middle = [*replica[0], *fingers_of(sizes, "MTAIL", before), *references,
                      *fingers_of(sizes, "MTAIL", after), *replica[1]]
            add_row(plan, "tail_0", sinks, middle)
        elif count:
            plan.rows[f"tail_{part}"] = merge([dummy(sizes, "MTAIL"),
                                               *orient(fingers_of(sizes, "MTAIL", count)),
                                               dummy(sizes, "MTAIL")])


def tail_shares(plan, sinks, fixed):
    """MTAIL's fingers in each tail row, the first row holding fewer beside the references,
    over the fewest rows that fit the limit."""
    sizes, count = plan.sizes, plan.sizes["MTAIL"].fingers
    for parts in range(1, MOST_ROWS + 1):
        for first in range(math.ceil(count / parts), -1, -1):
            rest = split(count - first, parts - 1) if parts > 1 else []
            if parts == 1 and first != count:
                continue
            rows = [(sinks, [*fixed, *fingers_of(sizes, "MTAIL", first)]),
                    *(([], [dummy(sizes, "MTAIL"), *fingers_of(sizes, "MTAIL", share),
                            dummy(sizes, "MTAIL")]) for share in rest)]
            if fits(plan, rows):
                return [first, *rest]
    return split(count, MOST_ROWS)


def mirror_width(sizes):
    """Width of the mirror's common centroid between its dummies, which does not fold."""
    return draw_width(merge([dummy(sizes, "MNM1"),
                             *orient(interleave(sizes, "MNM1", "MNM2", sizes["MNM1"].fingers)),
                             dummy(sizes, "MNM1")]))


def place_mirror(plan):
    """The mirror as a common centroid in the middle, each NMOS cascode beside it on its own
    side and the booster cascodes beyond."""
    sizes = plan.sizes
    cascodes = [*interleave(sizes, roles(1)["cascode"], roles(1)["cascode_reference"],
                            sizes[roles(1)["cascode"]].fingers, ("bottom", "bottom")),
                *fingers_of(sizes, "MNC1")]
    mirror = [dummy(sizes, "MNM1"),
              *interleave(sizes, "MNM1", "MNM2", sizes["MNM1"].fingers),
              dummy(sizes, "MNM1")]
    if fits(plan, [(cascodes, mirror)]):
        add_row(plan, "mirror", cascodes, mirror)
        return
    # the cascodes fold into rows of their own above the mirror, each row holding a share of
    # every cascode so that each booster cascode stays beside its own NMOS cascode
    add_row(plan, "mirror", [], mirror)
    boosters, own = sizes[roles(1)["cascode"]].fingers, sizes["MNC1"].fingers

    def layout_of(parts):
        return [([*interleave(sizes, roles(1)["cascode"], roles(1)["cascode_reference"], first,
                              ("bottom", "bottom")),
                  *fingers_of(sizes, "MNC1", second)], [])
                for first, second in zip(split(boosters, parts), split(own, parts))
                if first or second]

    rows = least_rows(plan, layout_of, min(max(boosters, own), MOST_ROWS))
    for number, (left, middle) in enumerate(rows, 1):
        add_row(plan, f"mirror_{number}", left, middle)


def quad_rows(plan, first, extras=()):
    """Each row's finger counts of a cross-coupled pair, over as many pairs of rows as keep
    the widest row near the input pair's width: (first's, second's) for every row."""
    count = plan.sizes[first].fingers
    even, odd = halves(count)
    widest = estimate_width([*extras, *[finger(plan.sizes, first)] * (even + odd), *extras])
    pairs = max(1, math.ceil(widest / (plan.target * FOLD_SLACK)))
    shares = split(count, 2 * pairs)
    return [(shares[row], shares[2 * pairs - 1 - row]) for row in range(2 * pairs)]


def place_sources(plan):
    """MSRC1 and MSRC2 cross-coupled over two rows or more like the input pair, MB3 and MB6
    interleaved between the two blocks of the first row, at the centroid of the sources, and
    the booster tails at its ends."""
    sizes = plan.sizes
    tails = [dummy(sizes, "MSRC1"), *fingers_of(sizes, roles(1)["tail"])]
    if sizes["MB3"].fingers == sizes["MB6"].fingers:
        references = interleave(sizes, "MB3", "MB6", sizes["MB3"].fingers)
    else:
        before, after = split(sizes["MB6"].fingers, 2)
        references = [*fingers_of(sizes, "MB6", before), *fingers_of(sizes, "MB3"),
                      *fingers_of(sizes, "MB6", after)]
    rows = quad_rows(plan, "MSRC1", [*tails, *references])
    first = [*[finger(sizes, "MSRC1")] * rows[0][0], *references,
             *[finger(sizes, "MSRC2")] * rows[0][1]]
    if not fits(plan, [(tails, first)]):
        # the booster tails take rows of their own above the sources
        tails = []
        rows = quad_rows(plan, "MSRC1", references)
        add_side_rows(plan, "source", len(rows), lambda share: [
            dummy(sizes, "MSRC1"), *fingers_of(sizes, roles(1)["tail"], share)],
            sizes[roles(1)["tail"]].fingers)
    for row, counts in enumerate(rows):
        if row == 0:
            middle = [*[finger(sizes, "MSRC1")] * counts[0], *references,
                      *[finger(sizes, "MSRC2")] * counts[1]]
            add_row(plan, "source_0", tails, middle)
        else:
            items = quad(sizes, "MSRC1", "MSRC2", counts, row)
            plan.rows[f"source_{row}"] = merge([dummy(sizes, "MSRC1"), *orient(items),
                                                dummy(sizes, "MSRC1")])


def place_cascodes(plan):
    """MPC1 and MPC2 cross-coupled over two rows between dummies. The first row holds MB5 and
    the booster loads at its ends, the second each booster's input pair as a common centroid,
    booster 1 left of the cascodes and booster 2 as its mirror image right of them."""
    sizes = plan.sizes
    loads = interleave(sizes, roles(1)["load"], roles(1)["diode"], sizes[roles(1)["load"]].fingers,
                       ("bottom", "bottom"))
    sense, reference = roles(1)["sense"], roles(1)["reference"]
    pair = [dummy(sizes, sense),
            *interleave(sizes, sense, reference, sizes[sense].fingers, ("top", "bottom")),
            dummy(sizes, sense)]
    even, odd = halves(sizes["MPC1"].fingers)

    def cascode_rows(counts, sides):
        rows = []
        for row, share in enumerate(counts):
            items = [dummy(sizes, "MPC1"), *quad(sizes, "MPC1", "MPC2", share, row),
                     dummy(sizes, "MPC1")]
            rows.append((sides[row] if row < len(sides) else [],
                         [*fingers_of(sizes, "MB5"), *items] if row == 0 else items))
        return rows

    rows = cascode_rows(((even, odd), (odd, even)), (loads, pair))
    if not fits(plan, rows):
        # the booster loads and input pairs take rows of their own, and the cascodes fold
        # over as many pairs of rows as fit the limit
        rows = least_rows(plan, lambda pairs: cascode_rows(
            quad_shares(sizes["MPC1"].fingers, pairs), ()), MOST_ROWS // 2)
        number = add_side_rows(plan, "pcascode", len(rows), lambda share: interleave(
            sizes, roles(1)["load"], roles(1)["diode"], share, ("bottom", "bottom")),
            sizes[roles(1)["load"]].fingers)
        add_side_rows(plan, "pcascode", number, lambda share: [
            dummy(sizes, sense), *interleave(sizes, sense, reference, share, ("top", "bottom")),
            dummy(sizes, sense)], sizes[sense].fingers)
    for row, (left, middle) in enumerate(rows):
        add_row(plan, f"pcascode_{row}", left, middle)


def stacking(plan):
    """Row names of the NMOS ring and of the PMOS ring, bottom to top.

    The pair sits at the top of the NMOS ring and the PMOS cascodes and sources above it in
    the PMOS ring, so the folding nodes' columns stay short."""
    order = ("tail", "mirror", "pair", "pcascode", "source")
    def key(name):
        group, _, number = name.partition("_")
        return order.index(group), int(number or -1)

    names = sorted(plan.rows, key=key)
    nmos = [name for name in names if plan.rows[name][0].kind == "nmos"]
    pmos = [name for name in names if plan.rows[name][0].kind == "pmos"]
    return nmos, pmos


# COLUMNS
def connections(plan):
    """Each routed net's spans in x over every row: its strips and its gate buses."""
    found = {}
    for name, row in plan.plans.items():
        x = -row.width / 2
        for net, (x0, x1) in row.spans.items():
            found.setdefault(net, []).append((x + x0, x + x1))
        for bus in row.buses:
            found.setdefault(bus.net, []).append((x + bus.x0, x + bus.x1))
    return {net: spans for net, spans in found.items() if net not in SUPPLIES}


def desired(spans):
    """The x that brings the least Metal2 to a column: a median of the spans' ends."""
    ends = sorted(end for span in spans for end in span)
    middle = len(ends) // 2
    return (ends[middle - 1] + ends[middle]) / 2


def choose_columns(plan):
    pitch = draw.COLUMN_PITCH
    spans = connections(plan)
    taken = set(SHIELDS) | set(FOLDS.values()) | set(EMPTY)
    numbers = dict(FOLDS)

    def nearest(wanted, accept):
        for distance in range(0, 1000):
            for number in (wanted - distance, wanted + distance):
                if accept(number):
                    return number
        raise LayoutError("no free column for a net")

    for first, second in PAIRS:
        if first not in spans or second not in spans:
            raise LayoutError(f"{first} or {second} connects nothing in the rows")
        wanted = min(-3, round((desired(spans[first]) - desired(spans[second])) / 2 / pitch))
        number = nearest(wanted, lambda k: k < 0 and k not in taken and -k not in taken)
        numbers[first], numbers[second] = number, -number
        taken |= {number, -number}
    for net in SINGLES:
        if net not in spans:
            raise LayoutError(f"{net} connects nothing in the rows")
        number = nearest(round(desired(spans[net]) / pitch), lambda k: k not in taken)
        numbers[net] = number
        taken.add(number)
    missing = sorted(set(spans) - set(numbers))
    if missing:
        raise LayoutError(f"no column for {', '.join(missing)}")
    plan.columns = {net: snap(number * pitch) for net, number in numbers.items()}


# WIRE SIZING
def device_at(segment, finger):
    return segment.device if isinstance(segment.device, str) else segment.device[finger]


def add_flows(plan):
    """Each row's current on each net, and each strip's, from the devices' DC currents.

    A finger carries its device's current over its finger count. A row's track on a net
    carries the sum over every finger that the net touches in that row, which is the most
    that can flow between its strips and its column or ring."""
    missing = sorted({entry.name for entry in topology.DEVICES} - set(plan.currents))
    if missing:
        raise LayoutError(f"no branch current for {', '.join(missing)}")
    for name, segments in plan.rows.items():
        flows, strips = {}, {}
        for number, segment in enumerate(segments):
            for finger_number in range(segment.fingers):
                device = device_at(segment, finger_number)
                if device == "dummy":
                    continue
                share = plan.currents[device] / plan.sizes[device].fingers
                for strip in (finger_number, finger_number + 1):
                    net = segment.strips[strip]
                    flows[net] = flows.get(net, 0.0) + share
                    strips[(number, strip)] = strips.get((number, strip), 0.0) + share
        plan.flows[name] = flows
        plan.flows[name, "strips"] = strips


def pad_height(cuts):
    return cuts * rule("V1_a") + (cuts - 1) * rule("V1_b") + 2 * rule("V1_c1")


def wiring(plan, name):
    """Track widths and strip via cuts of a row from its currents."""
    flows, strips = plan.flows[name], plan.flows[name, "strips"]
    cuts = {}
    for (number, strip), current in strips.items():
        net = plan.rows[name][number].strips[strip]
        cuts[net] = max(cuts.get(net, 1), density.cuts_for("Via1", current))
    widths = {}
    for net, current in flows.items():
        widths[net] = max(draw.WIRE, density.width_for("Metal2", current),
                          snap_up(pad_height(cuts.get(net, 1))))
    return widths, cuts


def column_currents(plan):
    """Each signal net's column current: half the sum of its fingers' currents, which is what
    enters the net and leaves it again."""
    total = {}
    for name in plan.rows:
        for net, current in plan.flows[name].items():
            total[net] = total.get(net, 0.0) + current / 2
    return {net: current for net, current in total.items() if net not in SUPPLIES}


def check_columns(plan):
    for net, current in column_currents(plan).items():
        needed = density.width_for("Metal3", current)
        if needed > draw.WIRE:
            raise LayoutError(f"the column of {net} carries {current:.1f} uA and needs "
                              f"{needed} um of Metal3, more than its {draw.WIRE} um")
        if density.cuts_for("Via2", current) > 1:
            raise LayoutError(f"the column of {net} carries {current:.1f} uA, more than one "
                              f"Via2 cut takes")


def check_rings(plan):
    width = draw.BAR - 2 * (rule("Cnt_c") + 0.01)
    for kind, supply in (("nmos", "vss"), ("pmos", "vdd")):
        current = sum(plan.flows[name].get(supply, 0.0) for name in plan.rows
                      if plan.rows[name][0].kind == kind)
        if density.width_for("Metal1", current) > width:
            raise LayoutError(f"the {supply} ring's Metal1 carries {current:.1f} uA, more than "
                              f"its {width:.2f} um take")


def wire_table(plan):
    """Lines of the record of every row's supply and signal currents and their wires."""
    lines = ["# row, net, current in uA, track or column width in um, cuts of each via (Via1 "
             "of a strip or ring tie, Via2 of a column)",
             f"# current-density limits at {density.TEMPERATURE_C} C, used at 125 C"]
    for name in sum(stacking(plan), []):
        row = plan.plans[name]
        for net in sorted(row.widths):
            current = plan.flows[name].get(net, 0.0)
            cuts = ring_cuts(current) if net in SUPPLIES else row.cuts.get(net, 1)
            lines.append(f"{name:12s} {net:6s} {current:8.1f} {row.widths[net]:6.3f} {cuts}")
    for net, current in sorted(column_currents(plan).items()):
        lines.append(f"{'column':12s} {net:6s} {current:8.1f} {draw.WIRE:6.3f} 1")
    return "\n".join(lines) + "\n"


def ring_cuts(current):
    """Via1 cuts where a supply track meets a ring bar, each end sized for the whole row."""
    return density.cuts_for("Via1", current)


# ROWS AND RINGS
def plan_rows(plan, layout):
    """Plan every row twice: once to find where its nets lie, then with their columns."""
    for name, segments in plan.rows.items():
        plan.plans[name] = draw.plan_row(layout, name, segments, {})
    choose_columns(plan)
    add_flows(plan)
    check_columns(plan)
    check_rings(plan)
    for name, segments in plan.rows.items():
        nets = {net for segment in segments for net in (*segment.strips, *segment.gates)}
        width = plan.plans[name].width
        routes = {net: ("both" if net in SUPPLIES else snap(plan.columns[net] + width / 2))
                  for net in nets}
        widths, cuts = wiring(plan, name)
        for supply in SUPPLIES:
            if supply in widths:
                widths[supply] = max(widths[supply], snap_up(pad_height(
                    math.ceil(ring_cuts(plan.flows[name].get(supply, 0.0)) / 2))))
        plan.plans[name] = draw.plan_row(layout, name, segments, routes, widths, cuts)
        if plan.plans[name].width != width:
            raise LayoutError(f"row {name} changed width between its two plans")


def openings(outlines):
    """Split rows, given by their outline heights, into the fewest openings of a ring that
    keep every device within LU.a and LU.b of a tap bar, as evenly as the rows allow.

    Returns the number of rows in each opening and each opening's height."""
    def height(group):
        return sum(group) + ROW_GAP * (len(group) - 1) + 2 * RING_GAP

    # the middle of an opening is half its height from the nearest bar
    tallest = 2 * (min(rule("LU_a"), rule("LU_b")) - LU_MARGIN)
    if any(height([outline]) > tallest for outline in outlines):
        raise LayoutError(f"a row of {max(outlines):.2f} um does not fit between two tap bars "
                          f"within {tallest / 2:.2f} um of each")
    for count in range(1, len(outlines) + 1):
        if math.comb(len(outlines) - 1, count - 1) > MOST_SPLITS:
            return balanced_openings(outlines, height, tallest)
        best = None
        for cuts in itertools.combinations(range(1, len(outlines)), count - 1):
            edges = (0, *cuts, len(outlines))
            groups = [outlines[start:end] for start, end in zip(edges, edges[1:])]
            highest = max(height(group) for group in groups)
            if highest <= tallest and (best is None or highest < best[0]):
                best = (highest, groups)
        if best is not None:
            return [len(group) for group in best[1]], [height(group) for group in best[1]]
    raise LayoutError("the rows do not split into openings")


def balanced_openings(outlines, height, tallest):
    """openings() for many rows: the fewest openings and, for that count, the least tallest
    opening, by dynamic programming over where each opening ends."""
    total = len(outlines)
    for count in range(1, total + 1):
        # best[groups][end]: (tallest opening, start of the last) over outlines[:end]
        best = [{0: (0.0, None)}]
        for groups in range(1, count + 1):
            step = {}
            for end in range(groups, total + 1):
                options = [(max(best[groups - 1][start][0], height(outlines[start:end])), start)
                           for start in range(groups - 1, end) if start in best[groups - 1]]
                if options:
                    step[end] = min(options)
            best.append(step)
        if total in best[count] and best[count][total][0] <= tallest:
            edges, end = [total], total
            for groups in range(count, 0, -1):
                end = best[groups][end][1]
                edges.append(end)
            edges.reverse()
            groups = [outlines[start:end] for start, end in zip(edges, edges[1:])]
            return [len(group) for group in groups], [height(group) for group in groups]
    raise LayoutError("the rows do not split into openings")


def add_guard_rings(plan, layout, top):
    """The NMOS rows in one ptap ring and the PMOS rows in one ntap ring in an n-well above it.

    A ring taller than the latch-up rules allow gets a tap bar across it between two rows."""
    y = 0.0
    for kind, names in zip(("ptap", "ntap"), stacking(plan)):
        rows = [plan.plans[name] for name in names]
        inner = max(row.width for row in rows) + 2 * ROW_MARGIN_X
        outlines = [row.upper - row.lower + 2 * BUS_REACH for row in rows]
        counts, heights = openings(outlines)
        if kind == "ntap":
            y += draw.WELL_MARGIN + BLOCK_GAP
        ring = draw.guard_ring(layout, kind, inner, heights)
        x0 = snap(-inner / 2 - draw.BAR)
        draw.place(top, ring, x0, y)
        total = sum(snap(height) for height in heights) + (len(heights) + 1) * draw.BAR
        box = (x0, y, snap(x0 + inner + 2 * draw.BAR), snap(y + total))
        if kind == "ntap":
            plan.well = (box[0] - draw.WELL_MARGIN, box[1] - draw.WELL_MARGIN,
                         box[2] + draw.WELL_MARGIN, box[3] + draw.WELL_MARGIN)
        block = "nmos" if kind == "ptap" else "pmos"
        plan.rings[block] = box
        placed = 0
        for count, edge in zip(counts, draw.ring_openings([snap(h) for h in heights])):
            level = y + edge + RING_GAP
            for name, row, outline in zip(names[placed:placed + count],
                                          rows[placed:placed + count],
                                          outlines[placed:placed + count]):
                origin = (snap(-row.width / 2), snap(level + BUS_REACH - row.lower))
                plan.origins[name] = origin
                plan.blocks[name] = block
                draw.place(top, draw.device_row(layout, row), *origin)
                level += outline + ROW_GAP
            placed += count
        y = box[3]


# ROUTING
def metal2(top, x0, x1, y, width=draw.WIRE):
    draw.add_box(top, "Metal2.drawing", x0, y - width / 2, x1, y + width / 2)


def route_tracks(plan, layout, top):
    """Tie each supply track to the ring's bars and mark where each signal track meets its
    column."""
    for name, row in plan.plans.items():
        x, y = plan.origins[name]
        ring = plan.rings[plan.blocks[name]]
        for net, track in row.tracks.items():
            track_y = y + track
            if net in SUPPLIES:
                cuts = ring_cuts(plan.flows[name].get(net, 0.0))
                columns = min(cuts, 2)
                bar_via = draw.via_stack(layout, "Metal1", "Metal2", columns,
                                         math.ceil(cuts / columns))
                left, right = ring[0] + draw.BAR / 2, ring[2] - draw.BAR / 2
                reach = pad_height(columns) / 2
                metal2(top, left - reach, right + reach, track_y, row.widths[net])
                draw.place(top, bar_via, left, track_y)
                draw.place(top, bar_via, right, track_y)
                if net == "vss":
                    plan.points.setdefault("vss", []).append(track_y)
                continue
            plan.points.setdefault(net, []).append(track_y)


def route_gates(plan, layout, top):
    """Take each gate bus to its column: at the bus's own via, or by a Metal2 stub."""
    for name, row in plan.plans.items():
        x, y = plan.origins[name]
        for bus in row.buses:
            if bus.via_x is None:
                continue
            if bus.column is not None:
                low, high = sorted((x + bus.via_x, x + bus.column))
                grow = max(0.15, (draw.METAL2_LENGTH - (high - low)) / 2)
                metal2(top, low - grow, high + grow, y + bus.stub_y)
            if bus.lane:
                half = draw.WIRE / 2
                draw.add_box(top, "Metal2.drawing", x + bus.via_x - half, y + bus.y,
                             x + bus.via_x + half, y + bus.stub_y)
            plan.points.setdefault(bus.net, []).append(y + bus.stub_y)


def route_columns(plan, layout, top):
    via = draw.via_stack(layout, "Metal2", "Metal3")
    half = draw.WIRE / 2
    for net, points in plan.points.items():
        if net in SUPPLIES:
            continue
        x = plan.columns[net]
        draw.add_box(top, "Metal3.drawing", x - half, min(points) - 0.15, x + half,
                     max(points) + 0.15)
        for y in sorted(set(points)):
            draw.place(top, via, x, y)


def route_shields(plan, layout, top):
    """vss columns beside the folding nodes, over their whole length, tied to every vss track
    that they cross."""
    via = draw.via_stack(layout, "Metal2", "Metal3")
    half = draw.WIRE / 2
    reach = [y for net in FOLDS for y in plan.points[net]]
    low, high = min(reach) - 0.15, max(reach) + 0.15
    ties = sorted(set(plan.points.get("vss", [])))
    if not any(low <= y <= high for y in ties):
        raise LayoutError("no vss track crosses the folding nodes' columns")
    for number in SHIELDS:
        x = snap(number * draw.COLUMN_PITCH)
        bottom = min(low, min(ties) - 0.15)
        draw.add_box(top, "Metal3.drawing", x - half, bottom, x + half, high)
        for y in ties:
            if y <= high:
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


def floorplan(sizes, currents, target=0.0):
    """The rows of every group. The input pair and the mirror's common centroid do not fold
    beyond their own rows, so the widest of them, or target if wider, is the width that the
    other groups fold to."""
    plan = Floorplan(sizes, dict(currents))
    place_input_pair(plan)
    plan.target = max(MIN_TARGET, max(draw_width(segments) for segments in plan.rows.values()),
                      mirror_width(plan.sizes), target)
    place_mirror(plan)
    place_tail(plan)
    place_sources(plan)
    place_cascodes(plan)
    return plan


def arrange(sizes, currents, target=0.0):
    layout = draw.new_layout()
    top = layout.create_cell(topology.NAME)
    plan = floorplan(sizes, currents, target)
    plan_rows(plan, layout)
    add_guard_rings(plan, layout, top)
    return layout, top, plan


def extent(plan):
    x0, y0 = min(box[0] for box in plan.rings.values()), min(box[1] for box in plan.rings.values())
    x1, y1 = max(box[2] for box in plan.rings.values()), max(box[3] for box in plan.rings.values())
    return x1 - x0, y1 - y0


def strain(sizes, plan):
    """How far a floorplan's rings are from the bounds, and whether it should be drawn again."""
    width, height = extent(plan)
    ratio = width * height / gate_area(sizes)
    worst = max(max(width, height) / min(width, height) / ASPECT_MOST, ratio / BOX_MOST)
    return worst, height > TALLEST * width or ratio > BOX_MOST


def build(sizes, currents):
    """The fc_ota layout as a klayout.db Layout, its top cell and its floorplan.

    currents gives each device's largest DC current in uA, which sizes the wires."""
    check_sizes(sizes)
    layout, top, plan = arrange(sizes, currents)

    # A sizing whose groups fold into many narrow rows, or into rows much narrower than the
    # ring that holds them, is drawn again with wider targets, spaced evenly in ratio up to
    # twice its widest row, keeping the try that is furthest inside the bounds.
    score = strain(sizes, plan)
    if score[1]:
        low, high = plan.target, 2 * max(row.width for row in plan.plans.values())
        for step in range(1, RETRIES + 1):
            wider = arrange(sizes, currents, low * (high / low) ** (step / RETRIES))
            if strain(sizes, wider[2]) < score:
                (layout, top, plan), score = wider, strain(sizes, wider[2])

    route_tracks(plan, layout, top)
    route_gates(plan, layout, top)
    route_columns(plan, layout, top)
    route_shields(plan, layout, top)
    add_pins(plan, layout, top)
    return layout, top, plan


@dataclass(frozen=True)
class Proportions:
    width: float
    height: float
    gate_area: float

    @property
    def box(self):
        return self.width * self.height

    @property
    def aspect(self):
        return max(self.width, self.height) / min(self.width, self.height)

    @property
    def box_to_gate(self):
        return self.box / self.gate_area

    def problems(self):
        found = []
        if self.aspect > ASPECT_MOST:
            found.append(f"aspect ratio {self.aspect:.2f} over {ASPECT_MOST:g}")
        if self.box_to_gate > BOX_MOST:
            found.append(f"box {self.box_to_gate:.2f} times the gate area, over {BOX_MOST:g}")
        return found


def proportions(sizes, top):
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise LayoutError(f"cell {top.name} is empty")
    area = gate_area(sizes)
    if area <= 0:
        raise LayoutError("the sizes have no gate area")
    return Proportions(box.width(), box.height(), area)


def write_gds(sizes, currents, path):
    layout, top, plan = build(sizes, currents)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".part.gds")
    layout.write(str(temporary))
    temporary.replace(path)
    return plan
