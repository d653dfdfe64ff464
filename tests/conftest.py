# ======================================================================
# conftest.py  shared test settings
# ======================================================================

import os
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
CASES = os.path.join(ROOT, "tests", "cases")


def made_up_kit(path, nwell):
    """A GDS with one cell per entry, each with an areaid.sc outline of 3.68 x 2.72 um and its nwell boxes.

    The outline sits away from the origin, so a reader must take the boxes relative to it.
    """
    from gucap import rules

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for name, boxes in nwell.items():
        cell = library.new_cell(name)
        cell.add(gdstk.rectangle((10.0, 20.0), (13.68, 22.72), *rules.LAYERS["areaid.sc"]))
        for (x0, y0), (x1, y1) in boxes:
            cell.add(gdstk.rectangle((10.0 + x0, 20.0 + y0), (10.0 + x1, 20.0 + y1), *rules.LAYERS["nwell"]))
    library.write_gds(str(path))
    return str(path)
