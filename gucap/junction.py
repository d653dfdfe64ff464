# ======================================================================
# junction.py  nwell-to-substrate junction of a cell in a row
# ======================================================================

import math
import os
import re
from dataclasses import dataclass

import gdstk

from gucap import rules
from gucap.spice import SimulationError

MODEL = "sky130_fd_pr__model__parasitic__diode_pd2nw"
MODEL_FILE = os.path.join("libs.tech", "combined", "continuous", "models_diodes.spice")
BOLTZMANN_OVER_Q = 8.617333e-5        # V/K
KELVIN = 273.15
EDGE = 1e-4                           # um, tolerance on the cell box


class JunctionError(SimulationError):
    pass


@dataclass(frozen=True)
class Share:
    """The cell's own part of the row's nwell junction."""
    area_um2: float
    perimeter_um: float

    def __add__(self, other):
        return Share(round(self.area_um2 + other.area_um2, 6), round(self.perimeter_um + other.perimeter_um, 6))

    def line(self, anode="0", cathode="vpwr", name="Xnwell"):
        return f"{name} {anode} {cathode} {MODEL} area={self.area_um2:.6g} perim={self.perimeter_um:.6g}"


# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

def row_share(polygons, width, height):
    """Nwell area inside the cell box, and its edges off the box.

    The sides and the top edge are shared with the neighbours and with the
    row above, which meet the same nwell, so only the lower boundary counts.
    """
    box = gdstk.rectangle((0, 0), (width, height))
    inside = gdstk.boolean(gdstk.boolean(polygons, [], "or", precision=1e-4), box, "and", precision=1e-4)
    if not inside:
        return None
    area = sum(polygon.area() for polygon in inside)
    perimeter = 0.0
    for polygon in inside:
        points = polygon.points
        for (x0, y0), (x1, y1) in zip(points, list(points[1:]) + [points[0]]):
            on_side = any(abs(x0 - x) < EDGE and abs(x1 - x) < EDGE for x in (0.0, width))
            on_top = abs(y0 - height) < EDGE and abs(y1 - height) < EDGE
            if not (on_side or on_top):
                perimeter += math.hypot(x1 - x0, y1 - y0)
    return Share(round(area, 6), round(perimeter, 6))


def drawn_share(name, polygons, width, height, where):
    """Share of a cell's nwell, or None where the cell draws no nwell at all.

    An nwell that misses the cell box would leave the leakage bench without
    its junction and read low, so it fails with the cell named.
    """
    if not polygons:
        return None
    share = row_share(polygons, width, height)
    if share is None:
        raise JunctionError(f"{name} draws nwell, but none of it lies inside {where}")
    return share


def layout_share(layout, width, height):
    polygons = [gdstk.rectangle((b[0], b[1]), (b[2], b[3])) for b in layout.boxes("nwell")]
    return drawn_share(layout.name, polygons, width, height, f"its {width:g} x {height:g} um box")


def kit_share(cell, gds):
    """In-row nwell share of a kit cell, read from the kit's GDS."""
    if not os.path.isfile(gds):
        raise JunctionError(f"kit GDS {gds} is missing")
    wanted = {rules.LAYERS["nwell"], rules.LAYERS["areaid.sc"]}
    library = gdstk.read_gds(gds, filter=wanted)
    found = {c.name: c for c in library.cells}
    if cell not in found:
        raise JunctionError(f"{cell} is not in {gds}")
    polygons = found[cell].get_polygons()
    outline = [p for p in polygons if (p.layer, p.datatype) == rules.LAYERS["areaid.sc"]]
    if not outline:
        raise JunctionError(f"{cell} has no areaid.sc outline in {gds}")
    (x0, y0), (x1, y1) = outline[0].bounding_box()
    nwell = [p.copy().translate(-x0, -y0) for p in polygons if (p.layer, p.datatype) == rules.LAYERS["nwell"]]
    return drawn_share(cell, nwell, x1 - x0, y1 - y0, f"its areaid.sc outline in {gds}")


def template_share(sites, template):
    """Share of a plain template nwell, for schematics with no layout."""
    width = sites * rules.SITE_WIDTH
    return Share(round(width * (template.height - template.band("nwell")[0]), 6), round(width, 6))


# ----------------------------------------------------------------------
# Model card and hand value
# ----------------------------------------------------------------------

CARD_KEYS = ("js", "jsw", "n", "xti", "eg", "tref")


def model_card(root=None):
    """js, jsw, n, xti, eg and tref of the kit's pd2nw diode card."""
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise JunctionError("PDK_ROOT is not set, so the diode card can't be found")
    path = os.path.join(root, os.environ.get("PDK", "sky130A"), MODEL_FILE)
    if not os.path.isfile(path):
        raise JunctionError(f"the kit's diode models {path} are missing")
    with open(path) as handle:
        text = handle.read()
    match = re.search(rf"^\.subckt\s+{MODEL}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise JunctionError(f"{path} has no .subckt {MODEL}")
    card = {}
    for key in CARD_KEYS:
        found = re.search(rf"^\+\s*{key}\s*=\s*([-+\d.eE]+)\s*$", match.group(0), re.MULTILINE)
        if not found:
            raise JunctionError(f"{MODEL} in {path} gives no plain {key}")
        card[key] = float(found.group(1))
    return card


def saturation_factor(temp_c, card, emission):
    """ngspice's law for a saturation current from tref to temp_c."""
    temp, nominal = temp_c + KELVIN, card["tref"] + KELVIN
    thermal = BOLTZMANN_OVER_Q * temp * emission
    return math.exp((temp / nominal - 1) * card["eg"] / thermal
                    + card["xti"] / emission * math.log(temp / nominal))


def hand_current(share, temp_c, card):
    """Reverse current of the junction well past a few thermal voltages, in A.

    The card gives no sidewall emission coefficient, so ngspice takes 1 for
    the sidewall term, and so does this estimate.
    """
    return (card["js"] * share.area_um2 * saturation_factor(temp_c, card, card["n"])
            + card["jsw"] * share.perimeter_um * saturation_factor(temp_c, card, 1.0))
