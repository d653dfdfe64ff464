# ======================================================================
# rules.py  SKY130 layers and layout rules for the generators
# ======================================================================

from dataclasses import dataclass

# ----------------------------------------------------------------------
# Layers (kit names, GDS layer and datatype)
# ----------------------------------------------------------------------

LAYERS = {
    "nwell":           (64, 20),
    "nwell.pin":       (64, 16),
    "nwell.label":     (64, 5),
    "pwell.label":     (64, 59),
    "pwell.pin":       (122, 16),
    "diff":            (65, 20),
    "poly":            (66, 20),
    "licon1":          (66, 44),
    "li1":             (67, 20),
    "li1.pin":         (67, 16),
    "li1.label":       (67, 5),
    "mcon":            (67, 44),
    "met1":            (68, 20),
    "met1.pin":        (68, 16),
    "met1.label":      (68, 5),
    "hvtp":            (78, 44),
    "areaid.sc":       (81, 4),
    "nsdm":            (93, 44),
    "psdm":            (94, 20),
    "npc":             (95, 20),
    "prBoundary":      (236, 0),
}


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    layer: str
    text: str


# ----------------------------------------------------------------------
# Rules (um), periphery values of the SKY130 rule manual
# ----------------------------------------------------------------------

_TABLE = [
    Rule("poly.1a",    0.150, "poly",   "poly width"),
    Rule("poly.2",     0.210, "poly",   "poly spacing"),
    Rule("poly.4",     0.075, "poly",   "poly spacing to diffusion"),
    Rule("poly.7",     0.250, "diff",   "diffusion extension past gate"),
    Rule("poly.8",     0.130, "poly",   "poly extension past diffusion"),
    Rule("difftap.1",  0.150, "diff",   "diffusion width"),
    Rule("difftap.2",  0.420, "diff",   "diffusion width of a transistor"),
    Rule("difftap.3",  0.270, "diff",   "diffusion spacing"),
    Rule("licon.1",    0.170, "licon1", "contact size"),
    Rule("licon.2",    0.170, "licon1", "contact spacing"),
    Rule("licon.4",    0.090, "npc",    "npc spacing to a diffusion contact"),
    Rule("licon.5a",   0.040, "licon1", "diffusion enclosure of contact"),
    Rule("licon.5c",   0.060, "licon1", "diffusion enclosure of contact, one direction"),
    Rule("licon.8",    0.050, "licon1", "poly enclosure of contact"),
    Rule("licon.8a",   0.080, "licon1", "poly enclosure of contact, one direction"),
    Rule("licon.9",    0.235, "licon1", "poly contact to P diffusion"),
    Rule("licon.11",   0.055, "licon1", "diffusion contact to gate"),
    Rule("licon.14",   0.190, "licon1", "poly contact to diffusion"),
    Rule("licon.15",   0.100, "npc",    "npc enclosure of poly contact"),
    Rule("li.1",       0.170, "li1",    "li1 width"),
    Rule("li.3",       0.170, "li1",    "li1 spacing"),
    Rule("li.5",       0.080, "li1",    "li1 enclosure of licon, one direction"),
    Rule("ct.1",       0.170, "mcon",   "mcon size"),
    Rule("ct.2",       0.190, "mcon",   "mcon spacing"),
    Rule("m1.1",       0.140, "met1",   "met1 width"),
    Rule("m1.2",       0.140, "met1",   "met1 spacing"),
    Rule("m1.4",       0.030, "met1",   "met1 enclosure of mcon"),
    Rule("m1.5",       0.060, "met1",   "met1 enclosure of mcon, one direction"),
    Rule("nwell.2a",   1.270, "nwell",  "nwell spacing"),
    Rule("difftap.8",  0.180, "nwell",  "nwell enclosure of P+ diffusion"),
    Rule("difftap.9",  0.340, "nwell",  "N+ diffusion spacing to nwell"),
    Rule("nsd.5a",     0.125, "nsdm",   "nsdm enclosure of diffusion"),
    Rule("psd.5a",     0.125, "psdm",   "psdm enclosure of diffusion"),
]

RULES = {rule.name: rule for rule in _TABLE}


def rule(name):
    return RULES[name].value


# ----------------------------------------------------------------------
# Row template
# ----------------------------------------------------------------------

SITE_WIDTH      = 0.46
CELL_HEIGHT     = 2.72
RAIL_WIDTH      = 0.48
LI_RAIL_WIDTH   = 0.17
GRID            = 0.005

KIT_LIBRARY     = "sky130_fd_sc_hd"
REFERENCE_CELL  = "sky130_fd_sc_hd__decap_8"
TEMPLATE_LAYERS = ("nwell", "nsdm", "psdm", "hvtp", "npc")
