import math
import re
from pathlib import Path

import pytest

from siktafold.errors import LayoutError
from siktafold.layout import density, rules

ROOT = Path(__file__).resolve().parents[1]
GRID = rules.GRID


# WIDTHS
@pytest.mark.parametrize("metal", list(density.WIRES))
def test_density_limit_sets_the_width(metal):
    limit_ua = density.WIRES[metal].limit_ma_per_um * 1e3
    at_limit = density.width_for(metal, 4 * limit_ua)

    assert at_limit == pytest.approx(4.0)
    assert density.width_for(metal, 4 * limit_ua + 0.01) == pytest.approx(4.0 + GRID)


@pytest.mark.parametrize("metal", [name for name, wire in density.WIRES.items()
                                   if wire.narrow_rule])
def test_narrow_line_current_holds_the_minimum_width(metal):
    wire = density.WIRES[metal]
    least = rules.rule(wire.minimum)

    assert density.width_for(metal, wire.narrow_ma * 1e3) == pytest.approx(least)
    assert density.width_for(metal, wire.narrow_ma * 1e3 + 0.01) == \
        pytest.approx(wire.narrow_width_um + GRID)


@pytest.mark.parametrize("metal", list(density.WIRES))
def test_small_current_gets_the_kit_minimum(metal):
    assert density.width_for(metal, 0) == rules.rule(density.WIRES[metal].minimum)
    assert density.width_for(metal, 1) == rules.rule(density.WIRES[metal].minimum)


def test_widths_are_on_the_grid():
    for metal in density.WIRES:
        for current in (0.7, 123.4, 777.7, 4321.0):
            assert rules.on_grid(density.width_for(metal, current)), (metal, current)


# CUTS
@pytest.mark.parametrize("cut", ["Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"])
def test_one_more_cut_just_past_the_limit(cut):
    limit_ua = density.CUTS[cut].limit_ma * 1e3

    assert density.cuts_for(cut, 0) == 1
    assert density.cuts_for(cut, limit_ua) == 1
    assert density.cuts_for(cut, limit_ua + 0.01) == 2
    assert density.cuts_for(cut, 3 * limit_ua) == 3
    assert density.cuts_for(cut, 3 * limit_ua + 0.01) == 4


# REFUSALS
@pytest.mark.parametrize("layer", ["Metal6", "metal1", "Via5", ""])
def test_unknown_layer_fails(layer):
    with pytest.raises(LayoutError, match="no current-density rule"):
        density.width_for(layer, 10)
    with pytest.raises(LayoutError, match="no current-density rule"):
        density.cuts_for(layer, 10)


@pytest.mark.parametrize("current", [-0.01, math.nan, math.inf, "10", None, True])
def test_garbled_current_fails(current):
    with pytest.raises(LayoutError, match="current"):
        density.width_for("Metal1", current)
    with pytest.raises(LayoutError, match="current"):
        density.cuts_for("Via1", current)


# KIT
def test_table_matches_the_technology_lef():
    lef = rules.kit_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    found = dict(re.findall(r"^LAYER (\w+)\b(?:(?!^END).)*?DCCURRENTDENSITY AVERAGE ([\d.]+)",
                            lef.read_text(), re.MULTILINE | re.DOTALL))
    table = {name: wire.limit_ma_per_um for name, wire in density.WIRES.items()}
    table.update({name: cut.limit_ma for name, cut in density.CUTS.items() if name != "Cont"})

    assert {name: float(value) for name, value in found.items()} == table
