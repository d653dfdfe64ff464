# ======================================================================
# template.py  row template edges read from the kit GDS
# ======================================================================

import os
from dataclasses import dataclass, field

import gdstk

from gucap import rules


class TemplateError(RuntimeError):
    pass


@dataclass
class Template:
    reference: str
    width: float
    height: float
    edges: dict = field(default_factory=dict)      # layer -> (y_low, y_high)
    overhang: dict = field(default_factory=dict)   # layer -> x past each side

    def band(self, layer):
        return self.edges[layer]


def kit_gds(pdk=None, pdk_root=None):
    pdk = pdk or os.environ.get("PDK", "sky130A")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TemplateError("PDK_ROOT is not set, so the kit GDS can't be found")
    library = rules.KIT_LIBRARY
    return os.path.join(pdk_root, pdk, "libs.ref", library, "gds", library + ".gds")


def _snap(value):
    return round(round(value / rules.GRID) * rules.GRID, 3)


def read_template(path, reference=rules.REFERENCE_CELL, layers=rules.TEMPLATE_LAYERS):
    if not os.path.isfile(path):
        raise TemplateError(f"kit GDS {path} is missing")

    wanted = {rules.LAYERS[name] for name in layers}
    wanted.add(rules.LAYERS["areaid.sc"])
    try:
        library = gdstk.read_gds(path, filter=wanted)
    except Exception as error:
        raise TemplateError(f"kit GDS {path} can't be read: {error}") from error

    cells = {cell.name: cell for cell in library.cells}
    if reference not in cells:
        raise TemplateError(f"reference cell {reference} is not in {path}")
    cell = cells[reference]
    polygons = cell.get_polygons()

    # cell outline from the standard-cell marker
    outline = [p for p in polygons if (p.layer, p.datatype) == rules.LAYERS["areaid.sc"]]
    if not outline:
        raise TemplateError(f"reference cell {reference} has no areaid.sc outline")
    (x0, y0), (x1, y1) = _bounds(outline)
    template = Template(reference, _snap(x1 - x0), _snap(y1 - y0))

    # one band per layer, with its overhang past the cell sides
    for name in layers:
        shapes = [p for p in polygons if (p.layer, p.datatype) == rules.LAYERS[name]]
        if not shapes:
            raise TemplateError(f"reference cell {reference} has no {name} layer")
        (sx0, sy0), (sx1, sy1) = _bounds(shapes)
        template.edges[name] = (_snap(sy0 - y0), _snap(sy1 - y0))
        template.overhang[name] = _snap(max(x0 - sx0, sx1 - x1, 0.0))
    return template


def load(pdk=None):
    return read_template(kit_gds(pdk))


def _bounds(polygons):
    xs = [x for p in polygons for x, _ in p.points]
    ys = [y for p in polygons for _, y in p.points]
    return (min(xs), min(ys)), (max(xs), max(ys))
