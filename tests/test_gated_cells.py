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
def test_sleep_strap_lands_on_the_inverter_drain_and_every_gated_nmos_region(layouts, name):
    layout = layouts[name]
    plan = cells.PLANS[name]
    height = rules.CELL_HEIGHT
    inner = [b for b in layout.boxes("met1") if b[1] > 0 and b[3] < height]
    cuts = [b for b in layout.boxes("mcon") if b[1] > 0.1 and b[3] < height - 0.1]
    assert inner and len(cuts) == 1 + plan.decap_fingers + 1

    # the inverter drain is the leftmost landing, the rest lie on the gated NMOS
    strips = cells.gated_rows(plan, plan.sites * rules.SITE_WIDTH)
    xs = sorted((b[0] + b[2]) / 2 for b in cuts)
    assert xs[0] < strips.strip_x0 < xs[1] and xs[-1] < strips.strip_x1


def test_narrowest_gated_cell_that_draws():
    plan = cells.PLANS["gu_gdecap_12"]
    cells.draw_plan(dataclasses.replace(plan, name="gu_gdecap_8", sites=8))

    # at 7 sites the plain PMOS tie finds no gap between the SLEEP columns,
    # and at 6 sites the plain PMOS is under its shortest length
    with pytest.raises(ValueError, match="no room for a gate tab"):
        cells.draw_plan(dataclasses.replace(plan, name="gu_gdecap_7", sites=7))
    assert cells.gated_sizes(dataclasses.replace(plan, sites=7))["XDP"][1] >= rules.rule("poly.1a")
    with pytest.raises(ValueError, match="under poly.1a"):
        cells.draw_plan(dataclasses.replace(plan, name="gu_gdecap_6", sites=6))


def test_wider_cell_keeps_the_header_and_lengthens_the_decap():
    small, large = (cells.gated_sizes(cells.PLANS[name]) for name in GATED)
    assert small["XIN"] == large["XIN"] and small["XH"][:2] == large["XH"][:2]
    assert large["XDN"][1] * large["XDN"][2] > 2 * small["XDN"][1] * small["XDN"][2]
