import dataclasses
import json
import math
import re
from dataclasses import dataclass, field

from . import benches, sizes, spice
from .errors import SiktaError
from .sizes import Size

PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
EXTREMES = ("ss_hot", "ff_cold")
ITERATIONS = 6
SOURCE_RATIO_MIN = 1.2  # every source current over ID5 (O1)
BOOSTER_GAIN_MIN = 20   # DC gain of each booster at every process corner
# The bias mirrors' share of the supply current's mismatch sigma. Forty samples reach about
# 2.5 sigma, so the worst of them stays within 4 % of the nominal supply.
SUPPLY_SIGMA_MAX = 0.016
BIAS_SCALE_STEP = 0.25  # grid of the NMOS reference family's length and width scale
MISMATCH_FILE = "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"


class PlanError(SiktaError):
    pass


# SLEW RELATION (O1)
def slew_current(id5, source):
    """The current that slews the load: one input device taking the whole tail leaves
    2 Isource - ID5 for the output branch, so a source below ID5 starves it."""
    return min(id5, 2 * source - id5)


# CHECKS
@dataclass(frozen=True)
class Check:
    name: str
    value: float
    target: float
    sense: str          # "min": value must reach the target, "max": must stay under it
    where: str

    @property
    def passed(self):
        # written so that a NaN fails
        if self.sense == "min":
            return self.value >= self.target
        return self.value <= self.target

    def line(self):
        word = "at least" if self.sense == "min" else "at most"
        state = "pass" if self.passed else "FAIL"
        return f"{state}  {self.name:<22} {self.value:10.4g} ({word} {self.target:g}) at {self.where}"


def worst(values, sense):
    """The (key, value) that is worst for a row of the given sense; a NaN is always worst."""
    items = list(values.items())
    if not items:
        raise PlanError("no values to judge")
    for key, value in items:
        if not math.isfinite(value):
            return key, value
    if sense == "min":
        return min(items, key=lambda item: item[1])
    return max(items, key=lambda item: item[1])


# KIT MISMATCH
def kit_mismatch(kit=spice.KIT):
    """Threshold sigma (V um) and current-factor sigma (um) of one device, from the kit."""
    path = spice.kit_root(kit) / MISMATCH_FILE
    if not path.is_file():
        raise PlanError(f"{path}: mismatch parameters of kit {kit} not found")
    found = dict(re.findall(r"\.param\s+sg13g2_lv_(\w+_mm)\s*=\s*(\S+)", path.read_text()))
    result = {}
    for device in ("nmos", "pmos"):
        try:
            result[device] = (float(found[f"{device}_delvto_mm"]),
                              float(found[f"{device}_factuo_mm"]))
        except (KeyError, ValueError):
            raise PlanError(f"{path}: no delvto and factuo mismatch of lv_{device}") from None
    return result


# SUPPLY CURRENT OVER MISMATCH
NMOS_SETTERS = ("MB1", "MB2", "MB4", "MGN1", "MGM1", "MGN2", "MGM2")


def supply_setters(currents, boosted):
    """The supply current that each mirror device sets, {device: A}.

    A reference's threshold shift moves every copy of it together, so MB1 sets all that its
    copies set, MB2 the MB3 branch with what MB3 sets, and MB3 its copies MB6 and the sources.
    MTAIL sets none, because the tail is drawn from the sources, and neither does a booster
    tail, because each booster draws its two sinks' current from the supply whatever its tail
    carries."""
    source, reference = currents["source"], currents["MB2"]
    copies_of_mb3 = currents["MB6"] + 2 * source
    setters = {"MB2": reference + copies_of_mb3, "MB4": currents["MB4"], "MB3": copies_of_mb3,
               "MB6": currents["MB6"], "MSRC1": source, "MSRC2": source}
    if boosted:
        for name in ("MGN1", "MGM1", "MGN2", "MGM2"):
            setters[name] = currents["booster_sink"]
    setters["MB1"] = sum(setters[name] for name in setters
                         if name not in ("MB3", "MB6", "MSRC1", "MSRC2"))
    return setters


def supply_sigma(sized, currents, gm_over_id, boosted):
    """Sigma of the supply current over mismatch from the bias mirrors, in A, and each
    device's share of its variance.

    Each device adds the current it sets times its threshold sigma from the kit's mismatch
    library times its gm/ID, with the current-factor sigma beside it."""
    mismatch = kit_mismatch()
    variances = {}
    for name, current in supply_setters(currents, boosted).items():
        size = sized[name]
        kind = "nmos" if name in NMOS_SETTERS else "pmos"
        sigma_vt, sigma_beta = (value / math.sqrt(size.w * size.l) for value in mismatch[kind])
        variances[name] = current ** 2 * ((gm_over_id[name] * sigma_vt) ** 2 + sigma_beta ** 2)
    total = sum(variances.values())
    return math.sqrt(total), {name: value / total for name, value in variances.items()}


# OPEN LOOP
def open_loop(gm_in, rout, load, f_fold, f_mirror, f_low):
    """Unity-gain frequency and phase margin of the folded cascode's open loop.

    Half of the signal current reaches the output through the folding node alone, the other
    half through the folding node, the mirror node and the mirror cascode's source. A low
    mirror pole therefore halves the gain above it as well as turning its phase. The plan
    reports GBW as gm_in over the load (equation 3), and this crossing beside it."""
    def response(frequency):
        s = 2j * math.pi * frequency
        fold = 1 / (1 + s / (2 * math.pi * f_fold))
        mirror = 1 / ((1 + s / (2 * math.pi * f_mirror)) * (1 + s / (2 * math.pi * f_low)))
        output = rout / (1 + s * rout * load)
        return gm_in * output * fold * (1 + mirror) / 2

    low, high = 1.0, 1e11
    if not abs(response(low)) > 1 or not abs(response(high)) < 1:
        raise PlanError("the open loop has no unity-gain crossing between 1 Hz and 100 GHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(response(middle)) > 1:
            low = middle
        else:
            high = middle
    unity = math.sqrt(low * high)
    return unity, 180 + math.degrees(math.atan2(response(unity).imag, response(unity).real))


# OPERATING ESTIMATE AT ONE CORNER
@dataclass
class Estimate:
    corner: str
    figures: dict = field(default_factory=dict)
    nodes: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)
    headroom: dict = field(default_factory=dict)
    booster_range: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)


class Circuit:
    """Device sizes with the tables, solved for node voltages and currents at one corner."""

    def __init__(self, tables, sized, design, corner):
        self.tables = tables
        self.sizes = sized
        self.design = design
        self.corner = benches.CORNERS[corner]
        self.estimate = Estimate(corner)
        self.spans = {}
        self.vref_guess = None

    def _edge(self, kind, name, axis, value):
        """The value, or the nearest end of the device's own table axis with a note."""
        key = (kind, axis)
        if key not in self.spans:
            self.spans[key] = self.tables.span(kind, self.corner.process, self.corner.temp,
                                               axis)
        low, high = self.spans[key]
        if low <= value <= high:
            return value
        edge = min(max(value, low), high)
        self.estimate.notes.append(f"{name}: {axis.upper()} {value:.3f} V read at the table "
                                   f"edge, {edge:g} V")
        return edge

    def point(self, kind, name, vds, vsb=0.0, **bias):
        size = self.sizes[name]
        vds = self._edge(kind, name, "vds", vds)
        vsb = self._edge(kind, name, "vsb", vsb)
        if "id_a" in bias:
            bias = {"id_per_w": bias.pop("id_a") / size.w}
        return self.tables.point(kind, self.corner.process, self.corner.temp, size.l,
                                 size.finger_width, vds, vsb, **bias)

    def diode(self, kind, name, current, vsb=0.0):
        notes = self.estimate.notes
        mark = len(notes)
        vgs = 0.45
        for _ in range(ITERATIONS):
            # only the last iterate's table edges are the circuit's
            del notes[mark:]
            vgs = self.point(kind, name, vgs, vsb, id_a=current).vgs
        return vgs

    def copy(self, kind, reference, output, vgs, vds_reference, vds_output, current):
        """Current of a mirror output sharing the reference's VGS, length and finger width."""
        ratio = self.sizes[output].w / self.sizes[reference].w
        at_output = self.point(kind, output, vds_output, vgs=vgs).id_per_w
        at_reference = self.point(kind, reference, vds_reference, vgs=vgs).id_per_w
        return current * ratio * at_output / at_reference

    def solve(self, vout, vin=None):
        """Nodes and currents with the output at vout and both inputs at vin, the common mode
        unless given."""
        target = self.design.target
        vdd = self.corner.vdd
        vcm = target["common_mode_v"] if vin is None else vin
        iref = self.design.current["reference_ua"] * 1e-6
        nodes = {"vbp": vdd - 0.45, "vbpc": vdd - 0.6, "vbnc": 0.6, "fold": vdd - 0.3,
                 "tail": 0.25, "low": 0.25, "mir": 0.5}
        vgs1 = self.diode("nmos", "MB1", iref)
        i2 = i4 = i6 = iref
        notes = self.estimate.notes
        mark = len(notes)
        for _ in range(ITERATIONS):
            del notes[mark:]
            vsg3 = self.diode("pmos", "MB3", i2)
            nodes["vbp"] = vdd - vsg3
            i2 = self.copy("nmos", "MB1", "MB2", vgs1, vgs1, nodes["vbp"], iref)
            i4 = self.copy("nmos", "MB1", "MB4", vgs1, vgs1, nodes["vbpc"], iref)
            nodes["vbpc"] = vdd - self.diode("pmos", "MB5", i4)
            i6 = self.copy("pmos", "MB3", "MB6", vsg3, vsg3, vdd - nodes["vbnc"], i2)
            if self.design.boosted:
                nodes["vref"], nodes["vbnc"] = self.replica(i6)
            else:
                nodes["vbnc"] = self.diode("nmos", "MB7", i6)

            id5 = self.copy("nmos", "MB1", "MTAIL", vgs1, vgs1, nodes["tail"], iref)
            source = self.copy("pmos", "MB3", "MSRC1", vsg3, vsg3, vdd - nodes["fold"], i2)
            cascode = source - id5 / 2
            if not cascode > 0:
                raise PlanError(f"{self.corner.name}: the sources carry less than half the tail")
            vgs_in = self.point("nmos", "MIN1", nodes["fold"] - nodes["tail"], nodes["tail"],
                                id_a=id5 / 2).vgs
            nodes["tail"] = vcm - vgs_in
            vsg_pc = self.point("pmos", "MPC1", nodes["fold"] - vout, vdd - nodes["fold"],
                                id_a=cascode).vgs
            nodes["fold"] = nodes["vbpc"] + vsg_pc
            vgs_nc = self.point("nmos", "MNC1", vout - nodes["low"], nodes["low"],
                                id_a=cascode).vgs
            if self.design.boosted:
                # the booster holds the cascode's source at vref and moves the gate
                nodes["low"] = nodes["vref"]
                nodes["gate"] = nodes["low"] + vgs_nc
            else:
                nodes["low"] = nodes["vbnc"] - vgs_nc
            nodes["mir"] = self.point("nmos", "MNM1", nodes["low"], id_a=cascode).vgs
        currents = {"reference": iref, "MB2": i2, "MB4": i4, "MB6": i6, "tail": id5,
                    "source": source, "cascode": cascode}
        if self.design.boosted:
            self.booster(nodes, currents, vsg3, vgs1)
        return nodes, currents

    def booster_stacks(self, nodes, currents):
        vdd = self.corner.vdd
        tail, sink, branch = (currents[name] for name in
                              ("booster_tail", "booster_sink", "booster_branch"))
        sense, top = nodes["booster_sense"], nodes["booster_tail"]
        return {
            "MGT1": ("pmos", vdd - top, 0.0, tail),
            "MGS1": ("pmos", top - sense, vdd - top, tail / 2),
            "MGN1": ("nmos", sense, 0.0, sink),
            "MGC1": ("nmos", nodes["gate"] - sense, sense, branch),
            "MGL1": ("pmos", vdd - nodes["gate"], 0.0, branch),
        }

    def booster_range(self, end, vout, nodes, currents, margin):
        """How far the booster's output stays inside its range at the gate voltage that MNC
        needs (G1), with MNC at its quiescent current and at the source current, which it
        carries when its input device is off during a step."""
        vdd = self.corner.vdd
        low = nodes["low"]
        sense = nodes["booster_sense"]
        branch = currents["booster_branch"]
        for label, current in (("quiescent", currents["cascode"]),
                               ("source", currents["source"])):
            gate = low + self.point("nmos", "MNC1", max(vout - low, 0.0), low,
                                    id_a=current).vgs
            load = self.point("pmos", "MGL1", max(vdd - gate, 0.0), id_a=branch)
            inner = self.point("nmos", "MGC1", max(gate - sense, 0.0), sense, id_a=branch)
            self.estimate.booster_range[f"{end}_{label}_top"] = vdd - load.vdss - margin - gate
            self.estimate.booster_range[f"{end}_{label}_bottom"] = (
                gate - sense - inner.vdss - margin)

    def booster_small_signal(self, nodes, currents):
        """DC gain, unity-gain frequency into the cascode's gate, and input offset sigma of
        booster 1 at its own operating point."""
        vdd = self.corner.vdd
        sense, top, gate = nodes["booster_sense"], nodes["booster_tail"], nodes["gate"]
        branch, tail = currents["booster_branch"], currents["booster_tail"]
        w = {name: self.sizes[name].w for name in ("MGS1", "MGN1", "MGC1", "MGL1", "MNC1")}
        pair = self.point("pmos", "MGS1", top - sense, vdd - top, id_a=tail / 2)
        sink = self.point("nmos", "MGN1", sense, id_a=currents["booster_sink"])
        inner = self.point("nmos", "MGC1", gate - sense, sense, id_a=branch)
        load = self.point("pmos", "MGL1", vdd - gate, id_a=branch)
        cascode = self.point("nmos", "MNC1", 0.3, nodes["low"], id_a=currents["cascode"])
        gm = pair.gm_per_w * w["MGS1"]
        down = ((inner.gm_per_w + inner.gmb_per_w) / inner.gds_per_w
                / (pair.gds_per_w * w["MGS1"] + sink.gds_per_w * w["MGN1"]))
        up = 1 / (load.gds_per_w * w["MGL1"])
        gain = gm * down * up / (down + up)
        c_gate = (cascode.cgg_per_w * w["MNC1"] + load.cdd_per_w * w["MGL1"]
                  + inner.cdd_per_w * w["MGC1"])

        # offset of the pair and of the load mirror, at the booster's input
        mismatch = kit_mismatch()
        variance = 0.0
        for name, kind, transconductance in (("MGS1", "pmos", gm),
                                             ("MGL1", "pmos", load.gm_per_w * w["MGL1"])):
            size = self.sizes[name]
            sigma_vt = mismatch[kind][0] / math.sqrt(size.w * size.l)
            variance += 2 * (sigma_vt * transconductance / gm) ** 2
        return {"booster_gain": gain, "booster_unity_hz": gm / (2 * math.pi * c_gate),
                "booster_offset": math.sqrt(variance),
                "booster_input_f": pair.cgg_per_w * w["MGS1"]}

    def replica(self, current):
        """vref and vbnc of the MB7 and MB8 stack: MB7 is a diode on vref, and MB8, whose
        gate is vbnc, carries the same current below saturation."""
        def excess(vref):
            vbnc = vref + self.diode("nmos", "MB7", current, vsb=vref)
            return self.point("nmos", "MB8", vref, vgs=vbnc).id_per_w * self.sizes["MB8"].w \
                - current

        # bisection to 10 uV, from the last solution's neighbourhood when it brackets; only the
        # solution's table edges are the circuit's, so the probes' notes are dropped
        notes = self.estimate.notes
        mark = len(notes)
        low, high = 0.02, 0.6
        last = self.vref_guess
        if last is not None and excess(max(low, last - 0.02)) < 0 < excess(min(high, last + 0.02)):
            low, high = max(low, last - 0.02), min(high, last + 0.02)
        while high - low > 1e-5:
            vref = (low + high) / 2
            if excess(vref) > 0:
                high = vref
            else:
                low = vref
        vref = (low + high) / 2
        self.vref_guess = vref
        del notes[mark:]
        return vref, vref + self.diode("nmos", "MB7", current, vsb=vref)

    def booster(self, nodes, currents, vsg3, vgs1):
        """Nodes and currents of booster 1, which booster 2 repeats."""
        vdd = self.corner.vdd
        iref = currents["reference"]
        nodes.setdefault("booster_tail", vdd - 0.4)
        nodes.setdefault("booster_sense", 0.25)
        for _ in range(ITERATIONS):
            tail = self.copy("pmos", "MB3", "MGT1", vsg3, vsg3, vdd - nodes["booster_tail"],
                             currents["MB2"])
            sink = self.copy("nmos", "MB1", "MGN1", vgs1, vgs1, nodes["booster_sense"], iref)
            branch = sink - tail / 2
            if not branch > 0:
                raise PlanError(f"{self.corner.name}: the booster sinks carry less than half "
                                f"the booster tail")
            vsg_pair = self.point("pmos", "MGS1", nodes["booster_tail"] - nodes["booster_sense"],
                                  vdd - nodes["booster_tail"], id_a=tail / 2).vgs
            nodes["booster_tail"] = nodes["low"] + vsg_pair
            vgs_inner = self.point("nmos", "MGC1", nodes["gate"] - nodes["booster_sense"],
                                   nodes["booster_sense"], id_a=branch).vgs
            nodes["booster_sense"] = nodes["vbnc"] - vgs_inner
        nodes["booster_diode"] = vdd - self.diode("pmos", "MGK1", branch)
        currents.update(booster_tail=tail, booster_sink=sink, booster_branch=branch)

    def small_signal(self, vout, nodes, currents):
        """Operating points, transconductances and output resistance with the output at
        vout."""
        vdd = self.corner.vdd
        id5, source, cascode = currents["tail"], currents["source"], currents["cascode"]
        fold, tail, low = nodes["fold"], nodes["tail"], nodes["low"]
        found = {
            "MIN1": self.point("nmos", "MIN1", fold - tail, tail, id_a=id5 / 2),
            "MSRC1": self.point("pmos", "MSRC1", vdd - fold, id_a=source),
            # the output side's devices, matched to MPC1 and MNC1
            "MPC1": self.point("pmos", "MPC2", max(fold - vout, 0.0), vdd - fold, id_a=cascode),
            "MNC1": self.point("nmos", "MNC2", max(vout - low, 0.0), low, id_a=cascode),
            "MNM1": self.point("nmos", "MNM1", low, id_a=cascode)}
        w = {name: self.sizes[name].w for name in found}
        inp, src, pc, nc, mirror = (found[name] for name in ("MIN1", "MSRC1", "MPC1", "MNC1",
                                                             "MNM1"))
        gm_in = inp.gm_per_w * w["MIN1"]
        gds = {name: point.gds_per_w * w[name] for name, point in found.items()}
        # a cascode's source moves with the signal, so its body transconductance adds
        gm_pc = (pc.gm_per_w + pc.gmb_per_w) * w["MPC1"]
        gm_nc = (nc.gm_per_w + nc.gmb_per_w) * w["MNC1"]
        # corrected equation 6 (O4): the input device sits in parallel with the source
        upper = gm_pc / gds["MPC1"] / (gds["MSRC1"] + gds["MIN1"])
        lower = gm_nc / gds["MNC1"] / gds["MNM1"]
        boost = self.booster_small_signal(nodes, currents) if self.design.boosted else {}
        lower *= 1 + boost.get("booster_gain", 0.0)
        found.update(w=w, gds=gds, boost=boost, gm_in=gm_in, gm_pc=gm_pc, gm_nc=gm_nc,
                     gm_m=mirror.gm_per_w * w["MNM1"], gm_src=src.gm_per_w * w["MSRC1"],
                     rout=upper * lower / (upper + lower))
        return found

    def run(self):
        target = self.design.target
        vdd = self.corner.vdd
        estimate = self.estimate
        margin = target["headroom_mv"] * 1e-3

        # HEADROOM AT BOTH ENDS OF THE OUTPUT RANGE
        # At the low end the inputs are taken where the follower's step leaves them, so the
        # tail node sits one VGS under vlow, where MTAIL can leave saturation (M4). At the high
        # end they stay at the common mode, as the swing bench holds them.
        ends = {}
        for end, vout in (("low", target["output_low_v"]), ("high", target["output_high_v"])):
            nodes, currents = self.solve(vout, vin=vout if end == "low" else None)
            ends[end] = nodes, currents
            cascode = currents["cascode"]
            stacks = {
                "MSRC1": ("pmos", vdd - nodes["fold"], 0.0, currents["source"]),
                "MPC2": ("pmos", nodes["fold"] - vout, vdd - nodes["fold"], cascode),
                "MNC1": ("nmos", nodes["mir"] - nodes["low"], nodes["low"], cascode),
                "MNC2": ("nmos", vout - nodes["low"], nodes["low"], cascode),
                "MNM1": ("nmos", nodes["low"], 0.0, cascode),
                "MTAIL": ("nmos", nodes["tail"], 0.0, currents["tail"]),
                "MIN1": ("nmos", nodes["fold"] - nodes["tail"], nodes["tail"],
                         currents["tail"] / 2),
            }
            if self.design.boosted:
                # the booster holds low1 at vref whether MNC1 saturates or not, and MNC1's
                # drain is the mirror's low-impedance input, so its headroom is not judged
                del stacks["MNC1"]
                stacks.update(self.booster_stacks(nodes, currents))
                self.booster_range(end, vout, nodes, currents, margin)
            for name, (kind, vds, vsb, current) in stacks.items():
                point = self.point(kind, name, max(vds, 0.0), vsb, id_a=current)
                estimate.headroom[f"{name}_{end}"] = vds - point.vdss - margin

        # GAIN AT BOTH ENDS OF THE OUTPUT RANGE, as the swing bench holds the output there
        swing = {}
        for end, vout in (("low", target["output_low_v"]), ("high", target["output_high_v"])):
            nodes, currents = self.solve(vout)
            found = self.small_signal(vout, nodes, currents)
            swing[f"gain_{end}_db"] = 20 * math.log10(found["gm_in"] * found["rout"])

        # SMALL SIGNAL AT THE COMMON MODE
        vout = target["common_mode_v"]
        nodes, currents = self.solve(vout)
        estimate.nodes = nodes
        estimate.currents = currents
        id5, source, cascode = currents["tail"], currents["source"], currents["cascode"]
        found = self.small_signal(vout, nodes, currents)
        inp, src, pc, nc, mirror = (found[name] for name in ("MIN1", "MSRC1", "MPC1", "MNC1",
                                                             "MNM1"))
        w, gds, boost = found["w"], found["gds"], found["boost"]
        gm_in, gm_pc, gm_nc, gm_m, gm_src, rout = (
            found[name] for name in ("gm_in", "gm_pc", "gm_nc", "gm_m", "gm_src", "rout"))
        load = (target["load_pf"] + target["output_pf"]) * 1e-12
        gbw = gm_in / (2 * math.pi * load)

        # NON-DOMINANT POLES
        # a cascode's source sees its gate capacitance less the part to the drain
        c_fold = (src.cdd_per_w * w["MSRC1"] + inp.cdd_per_w * w["MIN1"]
                  + (pc.cgg_per_w - pc.cgd_per_w) * w["MPC1"])
        c_mirror = (2 * mirror.cgg_per_w * w["MNM1"] + nc.cdd_per_w * w["MNC1"]
                    + pc.cdd_per_w * w["MPC1"])
        c_low = mirror.cdd_per_w * w["MNM1"] + (nc.cgg_per_w - nc.cgd_per_w) * w["MNC1"]
        if self.design.boosted:
            # the booster's input device senses the cascode's source
            c_low += boost["booster_input_f"]
        f_fold = gm_pc / (2 * math.pi * c_fold)
        f_mirror = gm_m / (2 * math.pi * c_mirror)
        f_low = gm_nc / (2 * math.pi * c_low)
        unity, margin = open_loop(gm_in, rout, load, f_fold, f_mirror, f_low)

        # OFFSET FROM THE KIT'S MISMATCH
        mismatch = kit_mismatch()
        variance = 0.0
        for name, kind, gm, current in (("MIN1", "nmos", gm_in, id5 / 2),
                                        ("MNM1", "nmos", gm_m, cascode),
                                        ("MSRC1", "pmos", gm_src, source)):
            size = self.sizes[name]
            area = size.w * size.l
            sigma_vt, sigma_beta = (value / math.sqrt(area) for value in mismatch[kind])
            variance += 2 * ((sigma_vt * gm / gm_in) ** 2 + (sigma_beta * current / gm_in) ** 2)

        bias_supply = currents["reference"] + currents["MB2"] + currents["MB4"] + currents["MB6"]
        booster_supply = 0.0
        if self.design.boosted:
            # each booster draws its tail and both branches from the supply (G2)
            booster_supply = 2 * (currents["booster_tail"] + 2 * currents["booster_branch"])
            variance += 2 * (boost["booster_offset"] * gds["MNM1"] / gm_in) ** 2
            boost["booster_unity_ratio"] = boost["booster_unity_hz"] / gbw
            boost["booster_pole_ratio"] = boost["booster_unity_hz"] / f_low
        supply = bias_supply + booster_supply + 2 * source
        sigma, _ = planned_sigma(self.design, self.sizes, currents)

        # SLEW WITH THE TAIL AT THE STEP'S LOW END, where the falling edge ends and the rising
        # one starts
        low_nodes, low_currents = ends["low"]
        id5_low = low_currents["tail"]
        estimate.figures = {
            "gain_db": 20 * math.log10(gm_in * rout),
            "gbw_mhz": gbw / 1e6,
            "unity_mhz": unity / 1e6,
            "phase_margin_deg": margin,
            "slew_vus": slew_current(id5_low, low_currents["source"]) / load / 1e6,
            "tail_low_v": low_nodes["tail"],
            "tail_low_ua": id5_low * 1e6,
            "supply_ua": supply * 1e6,
            "supply_sigma_pct": 100 * sigma / supply,
            "offset_mv": math.sqrt(variance) * 1e3,
            "source_ratio": source / id5,
            "gm_in_ms": gm_in * 1e3,
            "fold_pole_mhz": f_fold / 1e6,
            "mirror_pole_mhz": f_mirror / 1e6,
            "low_pole_mhz": f_low / 1e6,
            "bias_supply_ua": (bias_supply + booster_supply) * 1e6,
            **swing,
        }
        if self.design.boosted:
            estimate.figures.update(
                booster_gain=boost["booster_gain"],
                booster_unity_mhz=boost["booster_unity_hz"] / 1e6,
                booster_unity_ratio=boost["booster_unity_ratio"],
                booster_pole_ratio=boost["booster_pole_ratio"],
                booster_supply_ua=booster_supply * 1e6,
                booster_offset_mv=boost["booster_offset"] * 1e3,
                booster_range_mv=min(estimate.booster_range.values()) * 1e3,
                # a booster offset moves MNM2's drain, and so the output current
                booster_offset_gain=gds["MNM1"] / gm_in)
        for key, value in estimate.figures.items():
            if not math.isfinite(value):
                raise PlanError(f"{self.corner.name}: estimate {key} is not finite")
        return estimate


# SIZING
def _fingers(width, finger_width, even=False):
    count = max(1, math.ceil(width / finger_width - 1e-9))
    if even and count % 2:
        count += 1
    return count


def _size(l, finger_width, fingers):
    finger_width = round(finger_width, 2)
    return Size(round(finger_width * fingers, 6), l, finger_width, fingers)


def _width_at(tables, kind, corner, l, current, finger_width, **bias):
    """Fingers of finger_width that carry current at the bias, at least one."""
    point = tables.point(kind, corner, 27, l, finger_width, **bias)
    return _fingers(current / point.id_per_w, finger_width)


def size_boosters(design, tables, sized, fingers_reference, fingers_source_reference, tail):
    """Boosters and the vref replica, into `sized`; returns the planned booster currents.

    Each booster's unity-gain frequency into its cascode's gate sets its input gm. Its tail
    copies MB3 and its sinks copy MB1, so both currents come in whole reference fingers."""
    groups, booster, target = design.groups, design.booster, design.target
    iref = design.current["reference_ua"] * 1e-6
    vref = design.bias["vref_v"]
    cascode, pair, load = (groups[name] for name in ("ncascode", "booster_pair", "booster_load"))
    inner = groups["booster_cascode"]
    unity = 2 * math.pi * booster["unity_ratio"] * target["gbw_mhz"] * 1e6
    gate = tables.point("nmos", cascode.gm_id_corner, 27, cascode.l, cascode.finger_width,
                        0.3, vref, gm_id=cascode.gm_id)
    c_gate = gate.cgg_per_w * sized["MNC1"].w
    c_out = 0.0
    for _ in range(2):
        gm_pair = unity * (c_gate + c_out)
        i_pair = gm_pair / pair.gm_id
        fingers_tail = max(1, math.ceil(2 * i_pair / iref * fingers_source_reference - 1e-9))
        i_tail = fingers_tail / fingers_source_reference * iref
        fingers_sink = max(1, math.ceil(i_tail / 2 * (1 + booster["branch_ratio"]) / iref
                                        * fingers_reference - 1e-9))
        i_sink = fingers_sink / fingers_reference * iref
        i_branch = i_sink - i_tail / 2
        sized["MGS1"] = _size(pair.l, pair.finger_width, _width_at(
            tables, "pmos", pair.gm_id_corner, pair.l, i_tail / 2, pair.finger_width,
            vds=0.3, vsb=0.45, gm_id=pair.gm_id))
        sized["MGL1"] = _size(load.l, load.finger_width, _width_at(
            tables, "pmos", load.gm_id_corner, load.l, i_branch, load.finger_width,
            vds=0.3, vsb=0.0, gm_id=load.gm_id))
        sized["MGC1"] = _size(inner.l, inner.finger_width, _width_at(
            tables, "nmos", inner.gm_id_corner, inner.l, i_branch, inner.finger_width,
            vds=0.3, vsb=vref, gm_id=inner.gm_id))
        # the booster's own drains load its output
        drains = [(tables.point("pmos", load.gm_id_corner, 27, load.l, load.finger_width, 0.3,
                                0.0, gm_id=load.gm_id), sized["MGL1"]),
                  (tables.point("nmos", inner.gm_id_corner, 27, inner.l, inner.finger_width,
                                0.3, vref, gm_id=inner.gm_id), sized["MGC1"])]
        c_out = sum(point.cdd_per_w * size.w for point, size in drains)
    source = groups["source"]
    for index in (1, 2):
        sized[f"MGS{index}"] = sized[f"MGR{index}"] = sized["MGS1"]
        sized[f"MGL{index}"] = sized[f"MGK{index}"] = sized["MGL1"]
        sized[f"MGC{index}"] = sized[f"MGD{index}"] = sized["MGC1"]
        sized[f"MGT{index}"] = _size(source.l, source.finger_width, fingers_tail)
        sized[f"MGN{index}"] = sized[f"MGM{index}"] = _size(tail.l, tail.finger_width,
                                                            fingers_sink)

    # REPLICA: MB7 at the booster cascode's current density, MB8 wide enough for vref at tt
    fingers_diode = max(1, round(iref / i_branch * sized["MGC1"].fingers))
    sized["MB7"] = _size(inner.l, inner.finger_width, fingers_diode)
    vgs = 0.45
    for _ in range(ITERATIONS):
        vgs = tables.point("nmos", "tt", 27, inner.l, inner.finger_width, vgs, vref,
                           id_per_w=iref / sized["MB7"].w).vgs
    replica_l = design.bias["replica_l"]
    width = 1.0
    for _ in range(3):
        density = tables.point("nmos", "tt", 27, replica_l, min(max(width, 0.5), 10), vref,
                               vgs=vref + vgs).id_per_w
        width = round(iref / density, 2)
    if not sizes.FINGER_WIDTH_MIN_UM <= width <= sizes.FINGER_WIDTH_MAX_UM:
        raise PlanError(f"{design.path}: MB8 comes out {width:g} um wide at L = {replica_l:g} "
                        f"um, outside one finger of {sizes.FINGER_WIDTH_MIN_UM} to "
                        f"{sizes.FINGER_WIDTH_MAX_UM} um; change bias.replica_l or bias.vref_v")
    sized["MB8"] = _size(replica_l, width, 1)
    return {"booster_gm_ms": gm_pair * 1e3, "booster_tail_ua": i_tail * 1e6,
            "booster_branch_ua": i_branch * 1e6, "booster_gate_ff": (c_gate + c_out) * 1e15}


def size(design, tables, topology, gm_scale=1.0, fingers_source=None):
    """The equation plan: W, L, finger width and finger count of every device.

    gm_scale raises the input gm over its first value, and fingers_source sets the source
    finger count in place of the ratio's, for the later passes of plan(). The NMOS reference
    MB1 and every device it sets take the least length and width scale on the grid that
    holds the bias mirrors' supply sigma to SUPPLY_SIGMA_MAX, at the same W/L."""
    tail = design.groups["tail"]
    longest = tables.span("nmos", tail.gm_id_corner, 27, "lengths")[1]
    most = min(sizes.FINGER_WIDTH_MAX_UM / tail.finger_width, longest / tail.l)
    scale = 1.0
    while True:
        sized, steps = _size_at(design, tables, topology, gm_scale, fingers_source, scale)
        if steps["bias_sigma_pct"] <= SUPPLY_SIGMA_MAX * 100:
            break
        if scale + BIAS_SCALE_STEP > most + 1e-9:
            break
        scale += BIAS_SCALE_STEP
    return sized, steps


def planned_sigma(design, sized, currents):
    """The bias mirrors' supply sigma at each group's planned gm/ID, in A."""
    groups = design.groups
    gm_over_id = {name: groups["tail"].gm_id for name in NMOS_SETTERS}
    gm_over_id.update({name: groups["source"].gm_id for name in ("MB3", "MB6", "MSRC1",
                                                                   "MSRC2")})
    return supply_sigma(sized, currents, gm_over_id, design.boosted)


def _size_at(design, tables, topology, gm_scale, fingers_source, bias_scale):
    target, groups = design.target, design.groups
    iref = design.current["reference_ua"] * 1e-6
    load = (target["load_pf"] + target["output_pf"]) * 1e-12
    steps = {}

    # INPUT FROM THE GBW TARGET
    group = groups["input"]
    gm_in = 2 * math.pi * target["gbw_mhz"] * 1e6 * load * gm_scale
    point = tables.point("nmos", group.gm_id_corner, 27, group.l, group.finger_width, 0.6, 0.25,
                         gm_id=group.gm_id)
    id_in = gm_in / group.gm_id

    # TAIL FROM THE SLEW RATE ON THE LOAD
    # Where the slew rate asks more tail than the GBW, the pair carries half of it at the
    # lower gm/ID that keeps its gm at the GBW's
    slew_tail = target["slew_vus"] * 1e6 * load
    if slew_tail > 2 * id_in:
        id_in = slew_tail / 2
        point = tables.point("nmos", group.gm_id_corner, 27, group.l, group.finger_width, 0.6,
                             0.25, gm_id=gm_in / id_in)
    fingers_in = _fingers(id_in / point.id_per_w, group.finger_width, even=True)
    steps.update(gm_in_ms=gm_in * 1e3, id_in_ua=id_in * 1e6, slew_tail_ua=slew_tail * 1e6)

    # TAIL AND SOURCES AS MIRRORS OF THE REFERENCE, AT THEIR OWN CURRENT DENSITY
    source = groups["source"]
    tail = dataclasses.replace(groups["tail"], l=round(groups["tail"].l * bias_scale, 2),
                               finger_width=round(groups["tail"].finger_width * bias_scale, 2))
    density = {}
    for name, kind, chosen in (("tail", "nmos", tail), ("source", "pmos", source)):
        density[name] = tables.point(kind, chosen.gm_id_corner, 27, chosen.l,
                                     chosen.finger_width, 0.25, 0.0, gm_id=chosen.gm_id).id_per_w
    fingers_reference = max(1, round(iref / (density["tail"] * tail.finger_width)))
    fingers_tail = max(1, math.ceil(2 * id_in / iref * fingers_reference - 1e-9))
    id5 = fingers_tail / fingers_reference * iref
    fingers_source_reference = max(1, round(iref / (density["source"] * source.finger_width)))
    fingers_source = fingers_source or math.ceil(design.current["source_ratio"] * id5 / iref
                               * fingers_source_reference - 1e-9)
    isource = fingers_source / fingers_source_reference * iref
    cascode = isource - id5 / 2
    steps.update(id5_ua=id5 * 1e6, source_ua=isource * 1e6, cascode_ua=cascode * 1e6)

    sized = {}
    pair = groups["input"]
    sized["MIN1"] = sized["MIN2"] = _size(pair.l, pair.finger_width, fingers_in)
    sized["MTAIL"] = _size(tail.l, tail.finger_width, fingers_tail)
    sized["MSRC1"] = sized["MSRC2"] = _size(source.l, source.finger_width, fingers_source)
    for name, kind, devices in (("pcascode", "pmos", ("MPC1", "MPC2")),
                                ("ncascode", "nmos", ("MNC1", "MNC2")),
                                ("mirror", "nmos", ("MNM1", "MNM2"))):
        group = groups[name]
        point = tables.point(kind, group.gm_id_corner, 27, group.l, group.finger_width, 0.25,
                             0.0, gm_id=group.gm_id)
        fingers = _fingers(cascode / point.id_per_w, group.finger_width)
        for device in devices:
            sized[device] = _size(group.l, group.finger_width, fingers)

    # BIAS GENERATOR: copies of the two references and the cascode diodes at reduced W/L (O5)
    sized["MB1"] = sized["MB2"] = sized["MB4"] = _size(tail.l, tail.finger_width,
                                                       fingers_reference)
    sized["MB3"] = sized["MB6"] = _size(source.l, source.finger_width, fingers_source_reference)
    diodes = [("MB5", "MPC1", design.bias["pcascode_diode_ratio"])]
    if design.boosted:
        steps.update(size_boosters(design, tables, sized, fingers_reference,
                                   fingers_source_reference, tail))
    else:
        diodes.append(("MB7", "MNC1", design.bias["ncascode_diode_ratio"]))
    diode_l = design.bias["diode_l"]
    for name, cascode_device, ratio in diodes:
        per_ua = sized[cascode_device].w / sized[cascode_device].l / (cascode * 1e6)
        width = per_ua / ratio * iref * 1e6 * diode_l
        width = round(width, 2)
        if not sizes.FINGER_WIDTH_MIN_UM <= width <= sizes.FINGER_WIDTH_MAX_UM:
            raise PlanError(f"{design.path}: {name} comes out {width:g} um wide at "
                            f"L = {diode_l:g} um, outside one finger of "
                            f"{sizes.FINGER_WIDTH_MIN_UM} to {sizes.FINGER_WIDTH_MAX_UM} um; "
                            f"change bias.diode_l")
        sized[name] = _size(diode_l, width, 1)
    missing = {entry.name for entry in topology.DEVICES} - set(sized)
    if missing:
        raise PlanError(f"the plan sized no {sorted(missing)[0]}")

    # SUPPLY SIGMA OF THE BIAS MIRRORS, every mirror at its reference's current
    currents = {"source": isource, "MB2": iref, "MB4": iref, "MB6": iref}
    if design.boosted:
        currents["booster_sink"] = (steps["booster_branch_ua"]
                                    + steps["booster_tail_ua"] / 2) * 1e-6
    sigma, _ = planned_sigma(design, sized, currents)
    supply = 3 * iref + 2 * isource + 4 * currents.get("booster_sink", 0.0)
    steps.update(bias_scale=bias_scale, bias_sigma_ua=sigma * 1e6,
                 bias_sigma_pct=100 * sigma / supply)
    return sized, steps


def plan(design, tables, topology, passes=6):
    """Size, then raise the input gm by what the estimate falls short of the GBW target at its
    corner, and set the source finger count to the fewest that give the design's source
    ratio at the corner of least ratio. The mirrors' drain voltages differ from their
    references', so the finger ratios alone miss both."""
    gm_scale = 1.0
    corner = design.target["gbw_corner"]
    for _ in range(passes):
        sized, steps = size(design, tables, topology, gm_scale)
        short = design.target["gbw_mhz"] / Circuit(tables, sized, design, corner).run().figures[
            "gbw_mhz"]
        if short <= 1:
            break
        # aim a little over, so that the next whole finger lands above the target
        gm_scale *= short * 1.005

    def least_ratio(count):
        trial, _ = size(design, tables, topology, gm_scale, count)
        return min(Circuit(tables, trial, design, name).run().figures["source_ratio"]
                   for name in PROCESS_CORNERS)

    count = sized["MSRC1"].fingers
    wanted = design.current["source_ratio"]
    most = 4 * count
    while least_ratio(count) < wanted:
        count += 1
        if count > most:
            raise PlanError(f"{design.path}: no source of up to {most} fingers reaches "
                            f"current.source_ratio = {wanted:g} at every process corner")
    while count > 1 and least_ratio(count - 1) >= wanted:
        count -= 1
    sized, steps = size(design, tables, topology, gm_scale, count)
    steps.update(gm_scale=gm_scale)
    return sized, steps


def evaluate(design, tables, sized):
    return {corner: Circuit(tables, sized, design, corner).run()
            for corner in (*PROCESS_CORNERS, *EXTREMES)}


def checks(design, estimates):
    """The plan's checks in order; the first that fails is named."""
    target = design.target
    binding = {corner: estimates[corner] for corner in PROCESS_CORNERS}

    def row(name, figure, sense, target_value, corners=binding):
        corner, value = worst({key: item.figures[figure] for key, item in corners.items()}, sense)
        return Check(name, value, target_value, sense, corner)

    result = []
    gbw_corner = target["gbw_corner"]
    result.append(Check("gbw", estimates[gbw_corner].figures["gbw_mhz"], target["gbw_mhz"],
                        "min", gbw_corner))
    result.append(row("gain", "gain_db", "min", target["gain_db"]))
    fastest, _ = worst({key: item.figures["gbw_mhz"] for key, item in binding.items()}, "max")
    result.append(Check("phase_margin", binding[fastest].figures["phase_margin_deg"],
                        target["phase_margin_deg"], "min", fastest))
    result.append(row("slew", "slew_vus", "min", target["slew_vus"]))
    result.append(row("source_ratio", "source_ratio", "min", SOURCE_RATIO_MIN))
    result.append(row("supply", "supply_ua", "max", target["supply_ua"]))
    margins = {f"{corner} {device}": value for corner, item in binding.items()
               for device, value in item.headroom.items()}
    where, value = worst(margins, "min")
    result.append(Check("headroom", value * 1e3, 0.0, "min", where))
    result.append(row("offset", "offset_mv", "max", target["offset_mv"]))
    result.append(row("supply_sigma", "supply_sigma_pct", "max", SUPPLY_SIGMA_MAX * 100,
                      {"tt": binding["tt"]}))
    if design.boosted:
        result.append(row("booster_gain", "booster_gain", "min", BOOSTER_GAIN_MIN))
        result.append(row("booster_range", "booster_range_mv", "min", 0.0))
        result.append(row("booster_unity", "booster_unity_ratio", "min", 1.0))
        result.append(row("booster_pole", "booster_pole_ratio", "max", 1.0))
        result.append(row("bias_supply", "bias_supply_ua", "max",
                          design.booster["bias_cap_ua"]))
    return result


def render(design, sized, steps, estimates, results, topology, source_line):
    failed = next((check for check in results if not check.passed), None)
    lines = [f"# Written by 'siktafold plan {design.cell}' from {source_line}; do not edit.",
             f"# The equation plan: sizes from the design file and the characterisation tables.",
             f'cell = "{design.cell}"', ""]
    lines += ["[plan]",
              f'first_failed_check = "{failed.name if failed else ""}"']
    lines += [f"{key} = {value:.6g}" for key, value in steps.items()]
    lines.append("")
    for entry in topology.DEVICES:
        size = sized[entry.name]
        lines += [f"[device.{entry.name}]  # {entry.group}",
                  f"w = {size.w:g}", f"l = {size.l:g}",
                  f"finger_width = {size.finger_width:g}", f"fingers = {size.fingers}", ""]
    for check in results:
        lines += [f"[check.{check.name}]", f"value = {check.value:.6g}",
                  f"target = {check.target:g}", f'sense = "{check.sense}"',
                  f'where = "{check.where}"', f"passed = {str(check.passed).lower()}", ""]
    for corner, estimate in estimates.items():
        lines.append(f"[estimate.{corner}]")
        lines += [f"{key} = {value:.6g}" for key, value in estimate.figures.items()]
        lines += [f"node_{key} = {value:.5g}" for key, value in estimate.nodes.items()]
        lines += [f"headroom_mv_{key} = {value * 1e3:.4g}"
                  for key, value in estimate.headroom.items()]
        notes = sorted(set(estimate.notes))
        lines.append(f"notes = {json.dumps(notes)}")
        lines.append("")
    return "\n".join(lines)


# REPORTING
TABLE_FIGURES = (("gain_db", "gain dB", 2), ("gbw_mhz", "GBW MHz", 1),
                 ("phase_margin_deg", "PM deg", 1), ("slew_vus", "SR V/us", 1),
                 ("supply_ua", "IDD uA", 1), ("offset_mv", "offset mV", 2),
                 ("source_ratio", "Isrc/ID5", 2))


def table_text(estimates):
    header = f"{'corner':<8}" + "".join(f"{label:>11}" for _, label, _ in TABLE_FIGURES)
    lines = [header]
    for corner, estimate in estimates.items():
        lines.append(f"{corner:<8}" + "".join(f"{estimate.figures[key]:>11.{digits}f}"
                                              for key, _, digits in TABLE_FIGURES))
    return "\n".join(lines)


def pending_checks(path):
    """Names of the plan checks that a pending list keeps open (rows project:plan:CHECK)."""
    if not path.is_file():
        raise PlanError(f"{path}: no such pending list")
    names = set()
    for line in path.read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key.startswith("project:plan:"):
            names.add(key.removeprefix("project:plan:"))
    return names
