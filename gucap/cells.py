# ======================================================================
# cells.py  cell generators for the gucap library
# ======================================================================

import os
from dataclasses import dataclass

import gdstk

from gucap import router, rules
from gucap.devices import NARROW_MARGIN, Layout, mosfet, rails, region_widths, snap, stem_contact
from gucap.rules import rule
from gucap.template import load as load_template

GROUP_SITES = 8


# ----------------------------------------------------------------------
# Device rows from the template
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Rows:
    nfet: tuple             # diffusion y extent
    pfet: tuple
    low_contact: tuple      # licon rows on the aid stems, inside the npc band
    high_contact: tuple
    low_track: tuple        # li1 trunks in the channel
    high_track: tuple
    pfet_margin: float      # PMOS source contacts kept clear of the high track


def device_rows(template):
    """Diffusion and channel rows, each at its rule distance from the kit's edges."""
    cut = rule("licon.1")
    npc_low, npc_high = template.band("npc")
    low_contact = (snap(npc_low + rule("licon.15")), snap(npc_low + rule("licon.15") + cut))
    high_contact = (snap(npc_high - rule("licon.15") - cut), snap(npc_high - rule("licon.15")))

    nfet_bottom = rule("poly.8") + rule("poly.2") / 2
    nfet = (snap(nfet_bottom), snap(low_contact[0] - rule("licon.14")))
    pfet = (snap(high_contact[1] + rule("licon.9")), snap(template.height - nfet_bottom))

    low_track = low_contact
    high_track = (snap(low_track[1] + rule("li.3")), snap(low_track[1] + rule("li.3") + rule("li.1")))
    margin = snap(high_track[1] + rule("li.3") - pfet[0])

    # the diffusion must sit inside its implant and clear of the other well
    nwell_low = template.band("nwell")[0]
    checks = [
        ("nsdm", nfet[1] <= template.band("nsdm")[1] - rule("nsd.5a")),
        ("psdm", pfet[0] >= template.band("psdm")[0] + rule("psd.5a")),
        ("nwell", nfet[1] <= nwell_low - rule("difftap.9") and pfet[0] >= nwell_low + rule("difftap.8")),
    ]
    for layer, fits in checks:
        if not fits:
            raise ValueError(f"the {layer} edge of {template.reference} leaves no room for the device rows")
    return Rows(nfet, pfet, low_contact, high_contact, low_track, high_track, margin)


@dataclass(frozen=True)
class CellPlan:
    name: str
    sites: int
    circuit: str            # a key of CIRCUITS
    aid_length: float = 0.0
    groups: int = 1
    nmos_length: float = 0.0    # pp and pps: main NMOS
    nmos_width: float = 0.0     # pp and pps: 0 for the template's full row
    window_trim: float = 0.0    # pp and pps: widened nwell pulled in from the NMOS side
    header_fingers: int = 0     # gated: pfet_01v8_hvt header fingers
    decap_fingers: int = 1      # gated: fingers of each decap half


PLANS = {
    "gu_fill_3":       CellPlan("gu_fill_3",       3,  "fill"),
    "gu_xdecap_4":     CellPlan("gu_xdecap_4",     4,  "xdecap_single", aid_length=0.27),
    "gu_xdecap_8":     CellPlan("gu_xdecap_8",     8,  "xdecap",        aid_length=0.35),
    "gu_xdecap_16":    CellPlan("gu_xdecap_16",    16, "xdecap",        aid_length=0.35, groups=2),
    "gu_xdecap_lc_8":  CellPlan("gu_xdecap_lc_8",  8,  "xdecap_long",   aid_length=0.65),
    "gu_xdecap_pp_8":  CellPlan("gu_xdecap_pp_8",  8,  "xdecap_pp",     aid_length=0.27, nmos_length=0.27),
    "gu_xdecap_pps_8": CellPlan("gu_xdecap_pps_8", 8,  "xdecap_pps",    aid_length=0.27, nmos_length=0.15,
                                nmos_width=0.42),
    "gu_gdecap_12":    CellPlan("gu_gdecap_12",    12, "gated",         header_fingers=2, decap_fingers=2),
    "gu_gdecap_24":    CellPlan("gu_gdecap_24",    24, "gated",         header_fingers=4, decap_fingers=4),
}

CELLS = list(PLANS)

CIRCUITS = {"fill": "bare row template: rails, wells and implants",
            "xdecap_single": "cross-coupled N+P decap, one finger a device, start-up aid",
            "xdecap": "cross-coupled N+P decap, two fingers a device, start-up aid",
            "xdecap_long": "long-channel cross-coupled N+P decap, one finger a device, start-up aid (Mod1)",
            "xdecap_pp": "cross-coupled decap, one NMOS replaced by a PMOS in a widened nwell, "
                         "short NMOS, start-up aid (Mod2)",
            "xdecap_pps": "cross-coupled decap, one NMOS replaced by a PMOS in a widened nwell, "
                          "smallest NMOS, start-up aid (Mod3)",
            "gated": "gated decap: pfet_01v8_hvt header, gated NMOS half on the header gate, plain PMOS half, "
                     "inverter on Ctrl"}

SINGLE = ("xdecap_single", "xdecap_long")
WIDENED = ("xdecap_pp", "xdecap_pps")
GATED = ("gated",)
ENABLED = {"Ctrl": "vpwr"}      # Ctrl high enables a gated cell


def main_length(plan):
    """Gate length of one main finger, from the width left after contacts."""
    if plan.circuit == "xdecap":
        fixed = rule("difftap.3") + sum(region_widths(4))
        return snap((GROUP_SITES * rules.SITE_WIDTH - fixed - plan.aid_length) / 2)
    if plan.circuit in SINGLE:
        fixed = rule("difftap.3") + sum(region_widths(3))
        return snap(plan.sites * rules.SITE_WIDTH - fixed - plan.aid_length)
    if plan.circuit in WIDENED:
        return plan.nmos_length
    return 0.0


# ----------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Window:
    """Widened nwell under the PMOS row: x0 to x1, down to y0."""
    x0: float
    x1: float
    y0: float
    npc_gap: tuple          # x extent kept free of npc around the window's contacts

    @property
    def diffusion(self):
        enclose = rule("difftap.8")
        return (snap(self.x0 + enclose), snap(self.y0 + enclose), snap(self.x1 - enclose))


def draw_template(layout, template, width, devices, window=None):
    height = template.height
    low, high = template.band("nwell")
    over = template.overhang["nwell"]
    layout.rect("nwell", -over, low, width + over, high)
    for layer in ("nsdm", "psdm", "hvtp") + (("npc",) if devices else ()):
        low, high = template.band(layer)
        gap = {"nsdm": window_implant(window), "npc": window.npc_gap}.get(layer) if window else None
        for x0, x1 in ([(0, gap[0]), (gap[1], width)] if gap else [(0, width)]):
            layout.rect(layer, x0, low, x1, high)
    if window:
        # the widened nwell, its P+ implant and its hvtp; the nsdm stays
        # whole below the P+ implant, so that an offset row across the VGND
        # rail leaves no nsdm gap under nsdm.1
        implant_low = window.diffusion[1] - rule("psd.5a")
        layout.rect("nsdm", 0, template.band("nsdm")[0], width, implant_low)
        layout.rect("nwell", window.x0, window.y0, window.x1, template.band("nwell")[0])
        layout.rect("hvtp", window.x0, window.y0, window.x1, template.band("hvtp")[0])
        x0, x1 = window_implant(window)
        layout.rect("psdm", x0, implant_low, x1, template.band("psdm")[0])
    layout.rect("areaid.sc", 0, 0, width, height)
    layout.rect("prBoundary", 0, 0, width, height)
    rails(layout, width, height)


def window_implant(window):
    x0, _, x1 = window.diffusion
    return snap(x0 - rule("psd.5a")), snap(x1 + rule("psd.5a"))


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

def draw_xdecap_group(layout, rows, x0, plan, x_net, y_net, height, obstacles):
    aid = plan.aid_length
    length = main_length(plan)
    left = x0 + rule("difftap.3") / 2

    # the PMOS source contacts sit higher, so that the X trunk on the high
    # track keeps li.3 to their li1
    nmos = mosfet(layout, "nfet_01v8", left, rows.nfet[0], rows.nfet[1] - rows.nfet[0],
                  [aid, length, length], narrow=(2,))
    pmos = mosfet(layout, "pfet_01v8_hvt", left, rows.pfet[0], rows.pfet[1] - rows.pfet[0],
                  [length, length, aid], narrow=(1,), margins=(rows.pfet_margin, rule("licon.5c")))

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
    y_pad = stem_contact(layout, nmos.gates[0], sum(rows.low_contact) / 2)
    x_pad = stem_contact(layout, pmos.gates[2], sum(rows.high_contact) / 2)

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

def draw_xdecap_single(layout, rows, plan, x_net, y_net, height, obstacles):
    aid = plan.aid_length
    length = main_length(plan)
    left = rule("difftap.3") / 2

    nmos = mosfet(layout, "nfet_01v8", left, rows.nfet[0], rows.nfet[1] - rows.nfet[0],
                  [aid, length], narrow=(2,))
    pmos = mosfet(layout, "pfet_01v8_hvt", left, rows.pfet[0], rows.pfet[1] - rows.pfet[0],
                  [length, aid], narrow=(0,), margins=(rows.pfet_margin, rule("licon.5c")))

    # aid gates run across the channel into the opposite main gate
    layout.rect("poly", nmos.gates[0][0], nmos.y1, nmos.gates[0][1], pmos.y0)
    layout.rect("poly", pmos.gates[1][0], nmos.y1, pmos.gates[1][1], pmos.y0)

    # gate contacts on the aid stems
    x_pad = stem_contact(layout, pmos.gates[1], sum(rows.high_contact) / 2)
    y_pad = stem_contact(layout, nmos.gates[0], sum(rows.low_contact) / 2)

    tie_to_rail(layout, nmos.wires[0], "VGND", height, obstacles)
    tie_to_rail(layout, nmos.wires[1], "VGND", height, obstacles)
    tie_to_rail(layout, pmos.wires[1], "VPWR", height, obstacles)
    tie_to_rail(layout, pmos.wires[2], "VPWR", height, obstacles)

    return [router.Pin(x_net, pmos.wires[0]), router.Pin(x_net, x_pad),
            router.Pin(y_net, nmos.wires[2]), router.Pin(y_net, y_pad)]


# ----------------------------------------------------------------------
# PMOS in a widened nwell, short or smallest NMOS (pp and pps)
# ----------------------------------------------------------------------

def nmos_row(rows, plan):
    low, high = rows.nfet
    if not plan.nmos_width:
        return low, high
    if plan.nmos_width < rule("difftap.2") - 1e-6 or plan.nmos_width > high - low + 1e-6:
        raise ValueError(f"{plan.name}: NMOS width {plan.nmos_width} is outside {rule('difftap.2')} to "
                         f"{high - low:.3f} um")
    return low, snap(low + plan.nmos_width)


def nmos_extent(plan, width):
    """x extent of the short NMOS strip, which sits against the right side."""
    right = width - rule("difftap.3") / 2
    return snap(right - sum(region_widths(3)) - plan.aid_length - plan.nmos_length), snap(right)


def pp_window(plan, width):
    """Widened nwell left of the NMOS.

    Its steps keep half of nwell.2a from the cell side and from the VGND
    rail centre, so that two cells side by side or in rows that share a
    VGND rail leave no nwell notch under nwell.2a.
    """
    step = snap(rule("nwell.2a") / 2)
    right = snap(nmos_extent(plan, width)[0] - rule("difftap.9") - plan.window_trim)
    low_x, _, high_x = Window(step, right, step, ()).diffusion
    if high_x - low_x < 2 * region_widths(3)[0] + rule("poly.1a") - 1e-6:
        raise ValueError(f"{plan.name}: the widened nwell leaves no room for its PMOS")
    gap = (snap(low_x + rule("licon.5a") - rule("licon.4")), snap(high_x - rule("licon.5a") + rule("licon.4")))
    return Window(step, right, step, gap)


@dataclass(frozen=True)
class WidenedRow:
    """Gate x extents of the pp and pps PMOS row and of the NMOS strip."""
    left: tuple             # Y finger left of the window
    deep: tuple             # Y finger down through the window
    long: tuple             # Y finger over the NMOS aid
    stem: tuple             # main NMOS, and the PMOS aid above it, X
    nmos_x0: float

    @property
    def lengths(self):
        return [snap(gate[1] - gate[0]) for gate in (self.left, self.deep, self.long, self.stem)]

    @property
    def regions(self):
        stack, inner, _ = region_widths(3)
        edge = rule("difftap.3") / 2
        return [snap(self.left[0] - edge), snap(self.deep[0] - self.left[1]), snap(self.long[0] - self.deep[1]),
                inner, stack]


def widened_row(plan, window, width):
    """The stem continues the main NMOS gate as the PMOS aid, and the long
    finger ends one source region before it."""
    edge = rule("difftap.3") / 2
    stack, inner, _ = region_widths(3)
    low_x, _, high_x = window.diffusion
    nmos_x0, _ = nmos_extent(plan, width)
    stem_x0 = snap(nmos_x0 + stack + inner + plan.aid_length)
    stem = (stem_x0, snap(stem_x0 + plan.nmos_length))
    return WidenedRow(left=(snap(edge + stack), snap(low_x - rule("poly.4"))),
                      deep=(snap(low_x + stack), snap(high_x - stack)),
                      long=(snap(high_x + rule("poly.4")), snap(stem[0] - inner)),
                      stem=stem, nmos_x0=nmos_x0)


def widened_sizes(plan, rows=None):
    """(W, L) of each device of a pp or pps plan, as its schematic names them."""
    rows = rows or device_rows(load_template())
    width = snap(plan.sites * rules.SITE_WIDTH)
    window = pp_window(plan, width)
    row = widened_row(plan, window, width)
    nmos_low, nmos_high = nmos_row(rows, plan)
    nmos_width, pmos_width = snap(nmos_high - nmos_low), snap(rows.pfet[1] - rows.pfet[0])
    left, deep, long, stem = row.lengths
    return {"XMN": (nmos_width, plan.nmos_length),
            "XMP0": (pmos_width, left),
            "XMP1": (snap(rows.pfet[1] - window.diffusion[1]), deep),
            "XMP2": (pmos_width, long),
            "XAN": (nmos_width, plan.aid_length),
            "XAP": (pmos_width, stem)}


def stem_pad(layout, stem, cut_y):
    """x extent that carries the stem's contact.

    A stem under a contact's width gets a poly pad that widens it to the
    right, towards the NMOS drain, only around the contact, because a
    wider stem would crowd the aid stem on its left.
    """
    needed = snap(rule("licon.1") + 2 * rule("licon.8"))
    if stem[1] - stem[0] >= needed - 1e-6:
        return stem
    half = rule("licon.1") / 2 + rule("licon.8a")
    layout.rect("poly", stem[0], cut_y - half, stem[0] + needed, cut_y + half)
    return stem[0], snap(stem[0] + needed)


def draw_xdecap_pp(layout, rows, plan, window, width, x_net, y_net, height, obstacles):
    edge = rule("difftap.3") / 2
    low_x, low_y, high_x = window.diffusion
    nmos_low, nmos_high = nmos_row(rows, plan)
    row = widened_row(plan, window, width)
    deep_gate = row.deep

    # contact columns of the two deep regions run the full height
    pfet_top = rows.pfet[1]
    columns = {1: (deep_gate[0] - rule("licon.11") - rule("licon.1") / 2,
                   low_y + rule("licon.5c"), pfet_top - rule("licon.5c")),
               2: (deep_gate[1] + rule("licon.11") + rule("licon.1") / 2,
                   low_y + rule("licon.5c"), pfet_top - NARROW_MARGIN)}
    pmos = mosfet(layout, "pfet_01v8_hvt", edge, rows.pfet[0], rows.pfet[1] - rows.pfet[0], row.lengths,
                  narrow=(1, 2), margins=(rows.pfet_margin, rule("licon.5c")), regions=row.regions,
                  columns=columns)
    nmos = mosfet(layout, "nfet_01v8", row.nmos_x0, nmos_low, nmos_high - nmos_low,
                  [plan.aid_length, plan.nmos_length], narrow=(2,))
    layout.rect("diff", low_x, low_y, high_x, pmos.y0)

    # gate poly: the deep finger runs down to a bar under the window, which
    # joins the left finger and, through a stem beside the window, the long
    # finger
    bar_high = snap(low_y - rule("poly.4"))
    bar_low = snap(bar_high - rule("poly.1a"))
    bar_stem = (row.long[0], snap(row.long[0] + rule("poly.1a")))
    layout.rect("poly", pmos.gates[1][0], bar_low, pmos.gates[1][1], pmos.y0)
    layout.rect("poly", pmos.gates[0][0], bar_low, row.left[1], pmos.y0)
    layout.rect("poly", bar_stem[0], bar_low, bar_stem[1], pmos.y0)
    layout.rect("poly", pmos.gates[0][0], bar_low, bar_stem[1], bar_high)

    # aid gates run across the channel into the opposite finger
    layout.rect("poly", nmos.gates[0][0], nmos.y1, nmos.gates[0][1], pmos.y0)
    layout.rect("poly", pmos.gates[3][0], nmos.y1, pmos.gates[3][1], pmos.y0)
    y_pad = stem_contact(layout, nmos.gates[0], sum(rows.low_contact) / 2)
    x_pad = stem_contact(layout, stem_pad(layout, row.stem, sum(rows.high_contact) / 2), sum(rows.high_contact) / 2)

    # the left drain reaches the deep drain on li1 under the window
    under_high = snap(pmos.wires[1][1] - rule("li.3"))
    under_low = snap(under_high - rule("li.1"))
    left, deep = pmos.wires[0], pmos.wires[2]
    for box in ((left[0], under_low, left[2], left[3]), (left[0], under_low, deep[2], under_high),
                (deep[0], under_low, deep[2], deep[3])):
        obstacles.append(router.Obstacle(x_net, "li1", layout.rect("li1", *box)))

    # source columns either side of a short PMOS aid merge into one
    first, second = pmos.wires[3:5]
    if second[0] - first[2] < rule("li.3"):
        layout.rect("li1", first[0], first[1], second[2], height)

    for index in (0, 1):
        tie_to_rail(layout, nmos.wires[index], "VGND", height, obstacles)
    for index in (1, 3, 4):
        tie_to_rail(layout, pmos.wires[index], "VPWR", height, obstacles)

    return [router.Pin(x_net, pmos.wires[2]), router.Pin(x_net, x_pad),
            router.Pin(y_net, nmos.wires[2]), router.Pin(y_net, y_pad)]



# ----------------------------------------------------------------------
# Gated decap: inverter, header, gated NMOS, plain PMOS
# ----------------------------------------------------------------------

INVERTER_LENGTH = 0.15
INVERTER_PMOS_WIDTH = 0.42
HEADER_LENGTH = 0.15
# The gated NMOS is kept 20 nm under the row, so that a PMOS gate's tab at
# the high contact row clears its endcap by poly.2.
GATED_NMOS_WIDTH = 0.58


@dataclass(frozen=True)
class GatedRows:
    """x extents of the gated cell's strips; all lengths in um."""
    inverter_x0: float
    strip_x0: float
    strip_x1: float
    pmos_length: float
    nmos_length: float


def gated_rows(plan, width):
    edge = rule("difftap.3") / 2
    inverter_x1 = snap(edge + 2 * region_widths(2)[0] + INVERTER_LENGTH)
    strip_x0 = snap(inverter_x1 + rule("difftap.3"))
    strip_x1 = snap(width - edge)
    span = strip_x1 - strip_x0
    top = plan.header_fingers + plan.decap_fingers
    pmos = (span - sum(region_widths(top + 1)) - plan.header_fingers * HEADER_LENGTH) / plan.decap_fingers
    nmos = (span - sum(region_widths(plan.decap_fingers + 1))) / plan.decap_fingers
    return GatedRows(edge, strip_x0, strip_x1, grid_floor(pmos), grid_floor(nmos))


def grid_floor(value):
    return round(int(value / rules.GRID + 1e-6) * rules.GRID, 3)


def gated_sizes(plan):
    """(W, L, count) of each device group of a gated plan, as its schematic names them."""
    rows = gated_rows(plan, snap(plan.sites * rules.SITE_WIDTH))
    template_rows = device_rows(load_template())
    nfet = snap(template_rows.nfet[1] - template_rows.nfet[0])
    pfet = snap(template_rows.pfet[1] - template_rows.pfet[0])
    return {"XIN": (nfet, INVERTER_LENGTH, 1), "XIP": (INVERTER_PMOS_WIDTH, INVERTER_LENGTH, 1),
            "XH": (pfet, HEADER_LENGTH, plan.header_fingers),
            "XDN": (GATED_NMOS_WIDTH, rows.nmos_length, plan.decap_fingers),
            "XDP": (pfet, rows.pmos_length, plan.decap_fingers)}


def poly_tab(layout, x0, cut_y, reach_y):
    """Poly tab of a contact's width from a gate edge at reach_y to a licon centred at cut_y, from x0."""
    size = rule("licon.1")
    x1 = snap(x0 + size + 2 * rule("licon.8a"))
    centre = (x0 + x1) / 2
    cut = layout.rect("licon1", centre - size / 2, cut_y - size / 2, centre + size / 2, cut_y + size / 2)
    if reach_y > cut_y:
        layout.rect("poly", x0, cut[1] - rule("licon.8"), x1, reach_y)
    else:
        layout.rect("poly", x0, reach_y, x1, cut[3] + rule("licon.8"))
    return cut, layout.rect("li1", x0, cut[1], x1, cut[3])


def ctrl_contact(layout, gate, cut_y, low, high):
    """Ctrl licon on a poly tab left of the inverter gate, with a li1 pin from low to high.

    The inverter's source and drain columns are one short gate apart, so the
    pin can't run over the gate. It stands in the channel left of the gate,
    between the source columns' ends.
    """
    size = rule("licon.1")
    x0 = snap(rule("poly.2") / 2)
    centre = snap(x0 + rule("licon.8") + size / 2)
    cut = layout.rect("licon1", centre - size / 2, cut_y - size / 2, centre + size / 2, cut_y + size / 2)
    layout.rect("poly", x0, cut[1] - rule("licon.8a"), gate[1], cut[3] + rule("licon.8a"))
    return layout.rect("li1", cut[0], min(low, cut[1] - rule("li.5")), cut[2], max(high, cut[3] + rule("li.5")))


def clear_tab(gate, blocked):
    """x0 of the rightmost contact tab centred on gate whose li1 keeps li.3 from every blocked box."""
    width = rule("licon.1") + 2 * rule("licon.8a")
    space = rule("li.3")
    x0 = snap(gate[1] - width / 2)
    while x0 + width / 2 >= gate[0] - 1e-9:
        if all(x0 + width <= box[0] - space + 1e-9 or x0 >= box[2] + space - 1e-9 for box in blocked):
            return x0
        x0 = snap(x0 - rules.GRID)
    raise ValueError(f"no room for a gate tab on {gate[0]:.3f} to {gate[1]:.3f} um clear of the gated NMOS "
                     "contacts")


def draw_gated(layout, rows, plan, width, height):
    """Returns the li1 box of the Ctrl pin and a labelled box of each internal net."""
    strips = gated_rows(plan, width)
    poly_space = rule("poly.2")
    low_cut = sum(rows.low_contact) / 2
    high_cut = sum(rows.high_contact) / 2
    obstacles = []

    # inverter, its drains on the right
    x0 = strips.inverter_x0
    inv_n = mosfet(layout, "nfet_01v8", x0, rows.nfet[0], rows.nfet[1] - rows.nfet[0], [INVERTER_LENGTH],
                   narrow=(0, 1))
    inv_p = mosfet(layout, "pfet_01v8_hvt", x0, rows.pfet[0], INVERTER_PMOS_WIDTH, [INVERTER_LENGTH],
                   narrow=(0, 1))
    gate = inv_n.gates[0]
    layout.rect("poly", gate[0], inv_n.y1, gate[1], inv_p.y0)
    space = rule("li.3")
    ctrl = ctrl_contact(layout, gate, high_cut, snap(inv_n.wires[0][3] + space), snap(inv_p.wires[0][1] - space))
    tie_to_rail(layout, inv_n.wires[0], "VGND", height, obstacles)
    tie_to_rail(layout, inv_p.wires[0], "VPWR", height, obstacles)
    sleep = layout.rect("li1", inv_n.wires[1][0], inv_n.wires[1][1], inv_n.wires[1][2], inv_p.wires[1][3])

    # header and plain PMOS on one strip, gated NMOS below
    fingers = plan.header_fingers
    lengths = [HEADER_LENGTH] * fingers + [strips.pmos_length] * plan.decap_fingers
    pmos = mosfet(layout, "pfet_01v8_hvt", strips.strip_x0, rows.pfet[0], rows.pfet[1] - rows.pfet[0], lengths,
                  narrow=tuple(range(fingers + 1)), margins=(rows.pfet_margin, rule("licon.5c")))
    nmos = mosfet(layout, "nfet_01v8", strips.strip_x0, rows.nfet[0], GATED_NMOS_WIDTH,
                  [strips.nmos_length] * plan.decap_fingers)
    for index, wire in enumerate(pmos.wires):
        if index > fingers or index % 2 == 0:
            tie_to_rail(layout, wire, "VPWR", height, obstacles)

    # header gates joined by a bar in the channel, contacted at its left
    # end, where the pad overlaps the inverter's drain column
    endcap = snap(pmos.y0 - rule("poly.8"))
    bar_x0 = snap(gate[1] + poly_space)
    bar_x1 = pmos.gates[fingers - 1][1]
    layout.rect("poly", bar_x0, snap(high_cut - rule("licon.1") / 2 - rule("licon.8")), bar_x1, endcap)
    poly_tab(layout, bar_x0, high_cut, endcap)

    # decap fingers joined across their inner regions, clear of the diffusion
    if plan.decap_fingers > 1:
        low_bar = (snap(nmos.y1 + rule("poly.4")), snap(nmos.y1 + rule("poly.4") + rule("poly.1a")))
        high_bar = (snap(pmos.y0 - rule("poly.4") - rule("poly.1a")), snap(pmos.y0 - rule("poly.4")))
        for first, second in zip(nmos.gates, nmos.gates[1:]):
            layout.rect("poly", first[1] - rule("poly.1a"), low_bar[0], second[0] + rule("poly.1a"), low_bar[1])
        top = pmos.gates[fingers:]
        for first, second in zip(top, top[1:]):
            layout.rect("poly", first[1] - rule("poly.1a"), high_bar[0], second[0] + rule("poly.1a"), high_bar[1])

    # gated NMOS: one tab right of the header bar, wired to the header drains
    nmos_endcap = snap(nmos.y1 + rule("poly.8"))
    _, vv_pad = poly_tab(layout, snap(bar_x1 + poly_space), low_cut, nmos_endcap)
    drains = [pmos.wires[index] for index in range(1, fingers + 1, 2)]
    for wire in drains:
        layout.rect("li1", wire[0], vv_pad[1], wire[2], wire[1])
    layout.rect("li1", drains[0][0], vv_pad[1], vv_pad[2], vv_pad[3])

    # plain PMOS: one tab on its last gate, wired down to VGND over a gated
    # NMOS gate, clear of the gated NMOS's SLEEP columns
    tab_x0 = clear_tab(pmos.gates[-1], nmos.wires)
    cut, _ = poly_tab(layout, tab_x0, high_cut, endcap)
    layout.rect("li1", cut[0], 0, cut[2], cut[3])

    # The gated NMOS sits on SLEEP, so that its gate capacitance ties the
    # header gate to the virtual supply under a rail pulse. A met1 strap
    # joins its source and drain columns to the inverter's drain, because
    # the header drains cross the channel on li1.
    pins = [router.Pin("SLEEP", sleep)] + [router.Pin("SLEEP", wire) for wire in nmos.wires]
    strap = router.met1_option("SLEEP", pins, snap(low_cut))
    router.draw(layout, {"SLEEP": strap})
    return ctrl, {"VV": drains[0], "SLEEP": sleep}

# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

def internal_nets(plan):
    """(high, low) pairs of the on-state; a gated cell's virtual supply and header gate."""
    if plan.circuit == "fill":
        return []
    if plan.circuit in GATED:
        return [("VV", "SLEEP")]
    if plan.groups == 1:
        return [("X", "Y")]
    return [(f"X{group}", f"Y{group}") for group in range(plan.groups)]


def is_gated(name):
    return name in PLANS and PLANS[name].circuit in GATED


def enabled_inputs(plan):
    """Signal ports and their bench nodes in the enabled state."""
    return dict(ENABLED) if plan.circuit in GATED else {}


def draw(name, template=None):
    if name not in PLANS:
        raise KeyError(f"unknown cell {name}; the cells are {', '.join(CELLS)}")
    return draw_plan(PLANS[name], template)


def draw_plan(plan, template=None):
    """Any plan under its own name, so that a variant of a library cell can be drawn."""
    template = template or load_template()
    width = snap(plan.sites * rules.SITE_WIDTH)
    height = template.height
    layout = Layout(plan.name)
    rows = device_rows(template)
    window = pp_window(plan, width) if plan.circuit in WIDENED else None
    draw_template(layout, template, width, plan.circuit != "fill", window)

    if plan.circuit in GATED:
        ctrl, nets = draw_gated(layout, rows, plan, width, height)
        layout.rect("li1.pin", *ctrl)
        layout.label("li1.label", "Ctrl", (ctrl[0] + ctrl[2]) / 2, (ctrl[1] + ctrl[3]) / 2)
        for net, box in nets.items():
            layout.label("li1.label", net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        return layout

    nets = internal_nets(plan)
    for group, (x_net, y_net) in enumerate(nets):
        obstacles = rail_obstacles(width, height)
        if plan.circuit == "xdecap":
            group_width = GROUP_SITES * rules.SITE_WIDTH
            pins = draw_xdecap_group(layout, rows, group * group_width, plan, x_net, y_net, height, obstacles)
        elif plan.circuit in WIDENED:
            pins = draw_xdecap_pp(layout, rows, plan, window, width, x_net, y_net, height, obstacles)
        else:
            pins = draw_xdecap_single(layout, rows, plan, x_net, y_net, height, obstacles)
        routes = router.route(pins, [rows.low_track, rows.high_track], obstacles)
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
