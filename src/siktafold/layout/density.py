import math
from dataclasses import dataclass
from numbers import Real

from ..errors import LayoutError
from . import rules


@dataclass(frozen=True)
class Wire:
    rule: str  # the document's name of the density limit
    limit_ma_per_um: float
    minimum: str  # techParams rule of the least drawn width
    narrow_rule: str | None = None
    narrow_ma: float = 0.0  # carried by every width from the minimum up to narrow_width_um
    narrow_width_um: float = 0.0


@dataclass(frozen=True)
class Cut:
    rule: str
    limit_ma: float


# DC CURRENT DENSITY
# SG13G2 Process Specification Rev. 1.2, section 2.15 "Maximum Current Densities", with
# measurement condition A.v of Attachment A. The limits are set for less than 0.01 % failures
# after 11 years at 105 C. The kit gives no limits at 125 C and no rule to derate them, so
# these 105 C figures are applied unchanged at 125 C, where the life they buy is shorter than
# the stated 11 years. The DCCURRENTDENSITY AVERAGE figures of the kit's technology LEF are the
# same numbers without a temperature.
WIRES = {
    "Metal1": Wire("JMAXM1", 1.0, "M1_a", "IMAXM1", 0.36, 0.36),
    "Metal2": Wire("JMAXM2", 2.0, "Mn_a", "IMAXM2", 0.6, 0.3),
    "Metal3": Wire("JMAXM3", 2.0, "Mn_a", "IMAXM3", 0.6, 0.3),
    "Metal4": Wire("JMAXM4", 2.0, "Mn_a", "IMAXM4", 0.6, 0.3),
    "Metal5": Wire("JMAXM5", 2.0, "Mn_a", "IMAXM5", 0.6, 0.3),
    "TopMetal1": Wire("JMAXM6", 15.0, "TM1_a"),
    "TopMetal2": Wire("JMAXM7", 16.0, "TM2_a"),
}

CUTS = {
    "Cont": Cut("JMAXCNT", 0.3),
    "Via1": Cut("JMAXVIA1", 0.4),
    "Via2": Cut("JMAXVIA2", 0.4),
    "Via3": Cut("JMAXVIA3", 0.4),
    "Via4": Cut("JMAXVIA4", 0.4),
    "TopVia1": Cut("JMAXTVIA1", 1.4),
    "TopVia2": Cut("JMAXTVIA2", 10.0),
}

TEMPERATURE_C = 105  # of the limits above
RELATIVE = 1e-9  # a ratio this close to a whole number is that number


def _current_ma(current_ua, what):
    if isinstance(current_ua, bool) or not isinstance(current_ua, Real):
        raise LayoutError(f"{what}: current {current_ua!r} is not a number of uA")
    value = float(current_ua)
    if not math.isfinite(value) or value < 0:
        raise LayoutError(f"{what}: current {current_ua!r} uA must be finite and not negative")
    return value * 1e-3


def width_for(metal, current_ua):
    """Least drawn width in um of a wire on `metal` that carries `current_ua` DC.

    Widths from the kit's minimum up to the narrow-line width carry the narrow-line current
    (IMAXMn); above it the density limit (JMAXMn) sets the width."""
    if metal not in WIRES:
        raise LayoutError(f"no current-density rule for metal {metal!r}; known: "
                          f"{', '.join(WIRES)}")
    wire = WIRES[metal]
    current = _current_ma(current_ua, metal)
    least = rules.rule(wire.minimum)
    if wire.narrow_rule and current <= wire.narrow_ma * (1 + RELATIVE):
        return rules.snap_up(least)
    return rules.snap_up(max(least, current / wire.limit_ma_per_um))


def cuts_for(cut, current_ua):
    """Least number of `cut` cuts that carry `current_ua` DC; a connection has at least one."""
    if cut not in CUTS:
        raise LayoutError(f"no current-density rule for cut layer {cut!r}; known: "
                          f"{', '.join(CUTS)}")
    current = _current_ma(current_ua, cut)
    return max(1, math.ceil(current / CUTS[cut].limit_ma - RELATIVE))
