# ======================================================================
# devices.py  layout builder and device primitives
# ======================================================================

import math
from dataclasses import dataclass, field

import gdstk

from gucap import rules
from gucap.rules import rule

MOS_KINDS = ("nfet_01v8", "pfet_01v8", "pfet_01v8_hvt")
NARROW_MARGIN = 0.10


def snap(value):
    return round(round(value / rules.GRID) * rules.GRID, 3)


# ----------------------------------------------------------------------
# Layout builder
# ----------------------------------------------------------------------

class Layout:
    def __init__(self, name):
        self.name = name
        self.shapes = {}
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        if layer not in rules.LAYERS:
            raise KeyError(f"unknown layer {layer}")
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        if box[2] - box[0] <= 0 or box[3] - box[1] <= 0:
            raise ValueError(f"{self.name}: empty {layer} rectangle {box}")
        self.shapes.setdefault(layer, []).append(box)
        return box

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, snap(x), snap(y)))

    def boxes(self, layer):
        return list(self.shapes.get(layer, []))

    def cell(self):
        cell = gdstk.Cell(self.name)
        for layer, boxes in sorted(self.shapes.items()):
            number, datatype = rules.LAYERS[layer]
            polygons = [gdstk.rectangle((b[0], b[1]), (b[2], b[3])) for b in boxes]
            if layer.endswith(".pin") or layer in ("mcon", "licon1"):
                merged = polygons
            else:
                merged = gdstk.boolean(polygons, [], "or", precision=1e-4)
            for polygon in merged:
                polygon.layer = number
                polygon.datatype = datatype
                cell.add(polygon)
        for layer, text, x, y in self.labels:
            number, texttype = rules.LAYERS[layer]
            cell.add(gdstk.Label(text, (x, y), layer=number, texttype=texttype))
        return cell


# ----------------------------------------------------------------------
# Contact arrays
# ----------------------------------------------------------------------

def cut_count(span, size, space):
    return max(0, int(math.floor((span + space + 1e-9) / (size + space))))


def contact_column(layout, layer, x_center, y_low, y_high):
    """Cuts centred in x, spread evenly over [y_low, y_high]."""
    size = rule("licon.1") if layer == "licon1" else rule("ct.1")
    space = rule("licon.2") if layer == "licon1" else rule("ct.2")
    count = cut_count(y_high - y_low, size, space)
    if count == 0:
        raise ValueError(f"{layout.name}: no room for a {layer} cut in {y_high - y_low:.3f} um")
    pitch = snap((y_high - y_low - size) / (count - 1)) if count > 1 else 0.0
    start = snap((y_low + y_high) / 2 - (size + pitch * (count - 1)) / 2)
    cuts = []
    for index in range(count):
        y = snap(start + index * pitch)
        cuts.append(layout.rect(layer, x_center - size / 2, y, x_center + size / 2, y + size))
    return cuts


# ----------------------------------------------------------------------
# Fingered MOSFET on one diffusion strip
# ----------------------------------------------------------------------

@dataclass
class Mosfet:
    kind: str
    width: float
    lengths: list
    regions: list = field(default_factory=list)    # (x0, x1) of each source or drain
    gates: list = field(default_factory=list)      # (x0, x1) of each gate
    contacts: list = field(default_factory=list)   # licon boxes per region
    wires: list = field(default_factory=list)      # li1 box per region
    y0: float = 0.0

    @property
    def fingers(self):
        return len(self.gates)

    @property
    def y1(self):
        return snap(self.y0 + self.width)


def region_widths(count):
    edge = rule("licon.5a") + rule("licon.1") + rule("licon.11")
    inner = 2 * rule("licon.11") + rule("licon.1")
    return [snap(edge if i in (0, count - 1) else inner) for i in range(count)]


def mosfet(layout, kind, x0, y0, width, lengths, narrow=(), margins=None, regions=None, columns=None):
    """Diffusion strip from x0 with one gate per entry of lengths.

    Every source and drain region gets a licon column and li1.  Regions
    listed in narrow get li1 as wide as the contact, overlapping it in y
    instead, so that two such columns can face each other across a short
    gate.  regions overrides the region widths, and columns maps a region
    to the (x centre, y low, y high) of its contact column, for regions
    whose diffusion the caller extends past the strip.
    """
    if kind not in MOS_KINDS:
        raise ValueError(f"unknown device {kind}")
    if width < rule("difftap.2") - 1e-6:
        raise ValueError(f"{kind} width {width} is under difftap.2")
    for length in lengths:
        if length < rule("poly.1a"):
            raise ValueError(f"{kind} length {length} is under poly.1a")

    device = Mosfet(kind, snap(width), [snap(v) for v in lengths], y0=snap(y0))
    widths = list(regions) if regions else region_widths(len(lengths) + 1)
    if len(widths) != len(lengths) + 1:
        raise ValueError(f"{kind}: {len(widths)} regions for {len(lengths)} gates")
    x = snap(x0)
    for index, region_width in enumerate(widths):
        device.regions.append((x, snap(x + region_width)))
        x = snap(x + region_width)
        if index < len(lengths):
            device.gates.append((x, snap(x + lengths[index])))
            x = snap(x + lengths[index])

    y1 = device.y1
    layout.rect("diff", device.regions[0][0], y0, device.regions[-1][1], y1)

    for gate_x0, gate_x1 in device.gates:
        layout.rect("poly", gate_x0, y0 - rule("poly.8"), gate_x1, y1 + rule("poly.8"))

    # source and drain contacts
    enclose = rule("licon.5c")
    for index, (rx0, rx1) in enumerate(device.regions):
        if index == 0:
            centre = rx0 + rule("licon.5a") + rule("licon.1") / 2
        elif index == len(device.regions) - 1:
            centre = rx1 - rule("licon.5a") - rule("licon.1") / 2
        else:
            centre = (rx0 + rx1) / 2
        low_margin, high_margin = margins or (enclose, enclose)
        span_low, span_high = y0 + low_margin, y1 - high_margin
        if index in narrow:
            # li1 overlaps these cuts in y, so they stay further inside to
            # keep the li1 end li.3 clear of the li1 rail
            span_low, span_high = y0 + NARROW_MARGIN, y1 - NARROW_MARGIN
        if columns and index in columns:
            centre, span_low, span_high = columns[index]
        cuts = contact_column(layout, "licon1", centre, span_low, span_high)
        device.contacts.append(cuts)
        bottom, top = cuts[0][1], cuts[-1][3]
        if index in narrow:
            wire = layout.rect("li1", cuts[0][0], bottom - rule("li.5"),
                               cuts[0][2], top + rule("li.5"))
        else:
            wire = layout.rect("li1", cuts[0][0] - rule("li.5"), bottom,
                               cuts[0][2] + rule("li.5"), top)
        device.wires.append(wire)
    return device


# ----------------------------------------------------------------------
# Gate contact
# ----------------------------------------------------------------------

@dataclass
class GateContact:
    poly: tuple
    cut: tuple
    pad: tuple


def gate_contact(layout, x0, x1, cut_y, side, gate_edge):
    """Poly tab from a gate end (gate_edge) to a licon centred at cut_y.

    side is "top" for a tab above the gate and "bottom" for one below it.
    """
    size = rule("licon.1")
    if x1 - x0 < size + 2 * rule("licon.8") - 1e-6:
        raise ValueError(f"{layout.name}: gate tab {x1 - x0:.3f} um is too narrow for a licon")
    centre = (x0 + x1) / 2
    cut = layout.rect("licon1", centre - size / 2, cut_y - size / 2, centre + size / 2, cut_y + size / 2)
    if side == "top":
        poly = layout.rect("poly", x0, gate_edge, x1, cut[3] + rule("licon.8a"))
    elif side == "bottom":
        poly = layout.rect("poly", x0, cut[1] - rule("licon.8a"), x1, gate_edge)
    else:
        raise ValueError(f"gate contact side {side}")
    pad = layout.rect("li1", cut[0] - rule("li.5"), cut[1], cut[2] + rule("li.5"), cut[3])
    return GateContact(poly, cut, pad)


def stem_contact(layout, gate, cut_y):
    """Licon and li1 pad on a vertical poly stem of the given x extent."""
    size = rule("licon.1")
    if gate[1] - gate[0] < size + 2 * rule("licon.8") - 1e-6:
        raise ValueError(f"{layout.name}: a {gate[1] - gate[0]:.3f} um gate is too short for a stem contact")
    centre = (gate[0] + gate[1]) / 2
    cut = layout.rect("licon1", centre - size / 2, cut_y - size / 2, centre + size / 2, cut_y + size / 2)
    return layout.rect("li1", cut[0] - rule("li.5"), cut[1], cut[2] + rule("li.5"), cut[3])


# ----------------------------------------------------------------------
# Rails, pins and labels
# ----------------------------------------------------------------------

def rails(layout, width, height=rules.CELL_HEIGHT):
    half = rules.RAIL_WIDTH / 2
    li_half = rules.LI_RAIL_WIDTH / 2
    for net, y in (("VGND", 0.0), ("VPWR", height)):
        layout.rect("met1", 0, y - half, width, y + half)
        layout.rect("met1.pin", 0, y - half, width, y + half)
        layout.rect("li1", 0, y - li_half, width, y + li_half)
        sites = int(round(width / rules.SITE_WIDTH))
        for site in range(sites):
            centre = (site + 0.5) * rules.SITE_WIDTH
            layout.rect("mcon", centre - 0.085, y - 0.085, centre + 0.085, y + 0.085)
        layout.label("met1.label", net, rules.SITE_WIDTH / 2, y)

    # well pins, as the kit's cells carry them
    centre = rules.SITE_WIDTH / 2
    layout.rect("nwell.pin", centre - 0.085, height - 0.085, centre + 0.085, height + 0.085)
    layout.label("nwell.label", "VPB", centre, height)
    layout.rect("pwell.pin", centre - 0.085, -0.085, centre + 0.085, 0.085)
    layout.label("pwell.label", "VNB", centre, 0.0)
