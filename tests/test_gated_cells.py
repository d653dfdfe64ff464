# ======================================================================
# test_gated_cells.py  layout of the gated decaps
# ======================================================================

import dataclasses
import re

import pytest

from gucap import cells, rules
from test_cells import schematic_sizes

GATED = ["gu_gdecap_12", "gu_gdecap_24"]


@pytest.fixture(scope="module")
def layouts():
    return {name: cells.draw(name) for name in GATED}


def schematic_groups(name):
    """(W, L, count) of each device group of cells/NAME.spice, XH0 and XH1 counted as XH."""
    groups = {}
    for device, size in schematic_sizes(name).items():
        key = re.sub(r"\d+$", "", device)
        width, length, count = groups.get(key, (*size, 0))
        assert (width, length) == size, device
        groups[key] = (width, length, count + 1)
    return groups


@pytest.mark.parametrize("name", GATED)
def test_gated_sizes_are_those_of_the_schematic(name):
    drawn = cells.gated_sizes(cells.PLANS[name])
    assert drawn == schematic_groups(name)


@pytest.mark.parametrize("name", GATED)
def test_ctrl_pin_is_one_li1_box_with_its_label(layouts, name):
    layout = layouts[name]
    pins = layout.boxes("li1.pin")
    assert len(pins) == 1 and pins[0] in layout.boxes("li1")
    x0, y0, x1, y1 = pins[0]
    texts = [(text, x, y) for layer, text, x, y in layout.labels if layer == "li1.label"]
    assert [text for text, x, y in texts if x0 <= x <= x1 and y0 <= y <= y1] == ["Ctrl"]
    assert {"VV", "SLEEP"} <= {text for text, _, _ in texts}


@pytest.mark.parametrize("name", GATED)
def test_gated_cells_route_on_li1(layouts, name):
    rails = [b for b in layouts[name].boxes("met1") if b[1] < 0 or b[3] > rules.CELL_HEIGHT]
    assert len(layouts[name].boxes("met1")) == len(rails) == 2


def test_pmos_half_just_past_its_shortest_length():
    plan = cells.PLANS["gu_gdecap_12"]
    shortest = dataclasses.replace(plan, name="gu_gdecap_8", sites=8)
    assert cells.gated_sizes(shortest)["XDP"][1] >= rules.rule("poly.1a")
    cells.draw_plan(shortest)
    with pytest.raises(ValueError, match="under poly.1a"):
        cells.draw_plan(dataclasses.replace(plan, name="gu_gdecap_7", sites=7))


def test_wider_cell_keeps_the_header_and_lengthens_the_decap():
    small, large = (cells.gated_sizes(cells.PLANS[name]) for name in GATED)
    assert small["XIN"] == large["XIN"] and small["XH"][:2] == large["XH"][:2]
    assert large["XDN"][1] * large["XDN"][2] > 2 * small["XDN"][1] * small["XDN"][2]
