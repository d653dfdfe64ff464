# ======================================================================
# cells.py  cell generators for the gucap library
# ======================================================================

import os
from dataclasses import dataclass

import gdstk

from gucap import router, rules
from gucap.devices import Layout, mosfet, rails, snap, stem_contact
from gucap.rules import rule
from gucap.template import load as load_template

# ----------------------------------------------------------------------
# Sizing (from the start-up sweep, doc/sizing.csv)
# ----------------------------------------------------------------------

NFET_WIDTH   = 0.55
PFET_WIDTH   = 0.87
NFET_BOTTOM  = 0.235
PFET_BOTTOM  = 1.615
LOW_CONTACT  = (1.025, 1.195)     # licon rows on the aid stems
HIGH_CONTACT = (1.205, 1.375)
LOW_TRACK    = (1.025, 1.195)     # li1 trunks in the channel
HIGH_TRACK   = (1.365, 1.535)
PFET_CHANNEL_MARGIN = 0.09
GROUP_SITES  = 8


@dataclass(frozen=True)
class CellPlan:
    name: str
    sites: int
    circuit: str            # fill, xdecap or xdecap_single
    aid_length: float = 0.0
    groups: int = 1


PLANS = {
    "gu_fill_3":    CellPlan("gu_fill_3",    3,  "fill"),
    "gu_xdecap_4":  CellPlan("gu_xdecap_4",  4,  "xdecap_single", aid_length=0.27),
    "gu_xdecap_8":  CellPlan("gu_xdecap_8",  8,  "xdecap",        aid_length=0.35),
    "gu_xdecap_16": CellPlan("gu_xdecap_16", 16, "xdecap",        aid_length=0.35, groups=2),
}

CELLS = list(PLANS)


def main_length(plan):
    """Gate length of one main finger, from the width left after contacts."""
    if plan.circuit == "xdecap":
        return snap((GROUP_SITES * rules.SITE_WIDTH - 1.36 - plan.aid_length) / 2)
    if plan.circuit == "xdecap_single":
        return snap(plan.sites * rules.SITE_WIDTH - 1.08 - plan.aid_length)
    return 0.0


# ----------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------

def draw_template(layout, template, width, devices):
    height = template.height
    low, high = template.band("nwell")
    over = template.overhang["nwell"]
    layout.rect("nwell", -over, low, width + over, high)
    for layer in ("nsdm", "psdm", "hvtp") + (("npc",) if devices else ()):
        low, high = template.band(layer)
        layout.rect(layer, 0, low, width, high)
    layout.rect("areaid.sc", 0, 0, width, height)
    layout.rect("prBoundary", 0, 0, width, height)
    rails(layout, width, height)


def rail_obstacles(width, height):
    half, li_half = rules.RAIL_WIDTH / 2, rules.LI_RAIL_WIDTH / 2
    return [
        router.Obstacle("VGND", "met1", (0, -half, width, half)),
        router.Obstacle("VPWR", "met1", (0, height - half, width, height + half)),
        router.Obstacle("VGND", "li1", (0, -li_half, width, li_half)),
        router.Obstacle("VPWR", "li1", (0, height - li_half, width, height + li_half)),
    ]


def tie_to_rail(layout, wire, net, height, obstacles):
    x0, y0, x1, y1 = wire
    box = layout.rect("li1", x0, 0, x1, y1) if net == "VGND" else layout.rect("li1", x0, y0, x1, height)
    obstacles.append(router.Obstacle(net, "li1", box))


# ----------------------------------------------------------------------
# Cross-coupled group, two fingers a device
# ----------------------------------------------------------------------

def draw_xdecap_group(layout, x0, plan, x_net, y_net, height, obstacles):
    aid = plan.aid_length
    length = main_length(plan)
    left = x0 + rule("difftap.3") / 2

    # the PMOS source contacts sit higher, so that the X trunk on the high
    # track keeps li.3 to their li1
    nmos = mosfet(layout, "nfet_01v8", left, NFET_BOTTOM, NFET_WIDTH, [aid, length, length], narrow=(2,))
    pmos = mosfet(layout, "pfet_01v8_hvt", left, PFET_BOTTOM, PFET_WIDTH, [length, length, aid], narrow=(1,),
                  margins=(PFET_CHANNEL_MARGIN, rule("licon.5c")))

    # aid gates run across the channel into the opposite main finger
    layout.rect("poly", nmos.gates[0][0], nmos.y1, nmos.gates[0][1], pmos.y0)
    layout.rect("poly", pmos.gates[2][0], nmos.y1, pmos.gates[2][1], pmos.y0)

    # finger pairs joined beside their drains; each bar runs a poly width
    # into both fingers, because a bar that only touches them leaves a neck
    # under poly.1a at the joint
    overlap = rule("poly.1a")
    bar_low = nmos.y1 + rule("poly.4")
    layout.rect("poly", nmos.gates[1][1] - overlap, bar_low,
                nmos.gates[2][0] + overlap, bar_low + rule("poly.1a"))
    bar_high = pmos.y0 - rule("poly.4")
    layout.rect("poly", pmos.gates[0][1] - overlap, bar_high - rule("poly.1a"),
                pmos.gates[1][0] + overlap, bar_high)

    # gate contacts on the aid stems
    y_pad = stem_contact(layout, nmos.gates[0], sum(LOW_CONTACT) / 2)
    x_pad = stem_contact(layout, pmos.gates[2], sum(HIGH_CONTACT) / 2)

    # source columns either side of a short aid gate merge into one
    for first, second, low, high in ((*nmos.wires[:2], 0, nmos.wires[0][3]),
                                     (*pmos.wires[2:], pmos.wires[2][1], height)):
        if second[0] - first[2] < rule("li.3"):
            layout.rect("li1", first[0], low, second[2], high)

    for index in (0, 1, 3):
        tie_to_rail(layout, nmos.wires[index], "VGND", height, obstacles)
    for index in (0, 2, 3):
        tie_to_rail(layout, pmos.wires[index], "VPWR", height, obstacles)

    return [router.Pin(x_net, pmos.wires[1]), router.Pin(x_net, x_pad),
            router.Pin(y_net, nmos.wires[2]), router.Pin(y_net, y_pad)]


# ----------------------------------------------------------------------
# Cross-coupled pair, one finger a device
# ----------------------------------------------------------------------

def draw_xdecap_single(layout, plan, x_net, y_net, height, obstacles):
    aid = plan.aid_length
    length = main_length(plan)
    left = rule("difftap.3") / 2

    nmos = mosfet(layout, "nfet_01v8", left, NFET_BOTTOM, NFET_WIDTH, [aid, length], narrow=(2,))
    pmos = mosfet(layout, "pfet_01v8_hvt", left, PFET_BOTTOM, PFET_WIDTH, [length, aid], narrow=(0,),
                  margins=(PFET_CHANNEL_MARGIN, rule("licon.5c")))

    # aid gates run across the channel into the opposite main gate
    layout.rect("poly", nmos.gates[0][0], nmos.y1, nmos.gates[0][1], pmos.y0)
    layout.rect("poly", pmos.gates[1][0], nmos.y1, pmos.gates[1][1], pmos.y0)

    # gate contacts on the aid stems
    x_pad = stem_contact(layout, pmos.gates[1], sum(HIGH_CONTACT) / 2)
    y_pad = stem_contact(layout, nmos.gates[0], sum(LOW_CONTACT) / 2)

    tie_to_rail(layout, nmos.wires[0], "VGND", height, obstacles)
    tie_to_rail(layout, nmos.wires[1], "VGND", height, obstacles)
    tie_to_rail(layout, pmos.wires[1], "VPWR", height, obstacles)
    tie_to_rail(layout, pmos.wires[2], "VPWR", height, obstacles)

    return [router.Pin(x_net, pmos.wires[0]), router.Pin(x_net, x_pad),
            router.Pin(y_net, nmos.wires[2]), router.Pin(y_net, y_pad)]


# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

def internal_nets(plan):
    if plan.circuit == "fill":
        return []
    if plan.groups == 1:
        return [("X", "Y")]
    return [(f"X{group}", f"Y{group}") for group in range(plan.groups)]


def draw(name, template=None):
    if name not in PLANS:
        raise KeyError(f"unknown cell {name}; the cells are {', '.join(CELLS)}")
    plan = PLANS[name]
    template = template or load_template()
    width = snap(plan.sites * rules.SITE_WIDTH)
    height = template.height
    layout = Layout(name)
    draw_template(layout, template, width, plan.circuit != "fill")

    nets = internal_nets(plan)
    for group, (x_net, y_net) in enumerate(nets):
        obstacles = rail_obstacles(width, height)
        if plan.circuit == "xdecap":
            group_width = GROUP_SITES * rules.SITE_WIDTH
            pins = draw_xdecap_group(layout, group * group_width, plan, x_net, y_net, height, obstacles)
        else:
            pins = draw_xdecap_single(layout, plan, x_net, y_net, height, obstacles)
        routes = router.route(pins, [LOW_TRACK, HIGH_TRACK], obstacles)
        router.draw(layout, routes)

        # internal nets named for probes and for the extracted netlist
        for pin in pins[::2]:
            box = pin.box
            layout.label("li1.label", pin.net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return layout


def write_gds(name, folder="build/gds", template=None):
    layout = draw(name, template)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(layout.cell())
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".gds")
    library.write_gds(path)
    return path, layout
