# ======================================================================
# test_template.py  row template reader
# ======================================================================

import os

import gdstk
import pytest

from conftest import CASES
from gucap import rules, template

REFERENCE = "ref_decap"

# layer -> (x0, y0, x1, y1) of the case cell, 1.38 um wide
SHAPES = {
    "areaid.sc": (0.0, 0.0, 1.38, 2.72),
    "nwell":     (-0.19, 1.305, 1.57, 2.91),
    "nsdm":      (0.0, -0.19, 1.38, 1.015),
    "psdm":      (0.0, 1.485, 1.38, 2.91),
    "hvtp":      (0.0, 1.25, 1.38, 2.72),
    "npc":       (0.0, 0.925, 1.38, 1.475),
}


def write_case(name, skip=()):
    os.makedirs(CASES, exist_ok=True)
    cell = gdstk.Cell(REFERENCE)
    for layer, box in SHAPES.items():
        if layer in skip:
            continue
        number, datatype = rules.LAYERS[layer]
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))
    library = gdstk.Library()
    library.add(cell)
    path = os.path.join(CASES, name)
    library.write_gds(path)
    return path


def test_edges_of_case_cell():
    found = template.read_template(write_case("template_ref.gds"), REFERENCE)
    assert found.width == pytest.approx(1.38)
    assert found.height == pytest.approx(2.72)
    assert found.edges["nwell"] == (1.305, 2.91)
    assert found.edges["nsdm"] == (-0.19, 1.015)
    assert found.edges["psdm"] == (1.485, 2.91)
    assert found.edges["hvtp"] == (1.25, 2.72)
    assert found.edges["npc"] == (0.925, 1.475)
    assert found.overhang["nwell"] == pytest.approx(0.19)
    assert found.overhang["nsdm"] == 0.0


def test_missing_cell_is_named():
    path = write_case("template_ref.gds")
    with pytest.raises(template.TemplateError, match="sky130_fd_sc_hd__nothing"):
        template.read_template(path, "sky130_fd_sc_hd__nothing")


def test_missing_layer_is_named():
    path = write_case("template_no_npc.gds", skip=("npc",))
    with pytest.raises(template.TemplateError, match="no npc layer"):
        template.read_template(path, REFERENCE)


def test_missing_outline_fails():
    path = write_case("template_no_outline.gds", skip=("areaid.sc",))
    with pytest.raises(template.TemplateError, match="areaid.sc"):
        template.read_template(path, REFERENCE)


def test_wrong_kit_names_the_file():
    path = template.kit_gds("nokit", pdk_root=CASES)
    assert "nokit" in path
    with pytest.raises(template.TemplateError, match="nokit"):
        template.read_template(path)


def test_garbled_gds_fails():
    path = os.path.join(CASES, "template_garbled.gds")
    with open(path, "wb") as handle:
        handle.write(b"not a stream file")
    with pytest.raises(template.TemplateError, match="can't be read"):
        template.read_template(path)


def test_kit_reference_cell():
    found = template.load()
    assert found.reference == rules.REFERENCE_CELL
    assert found.height == pytest.approx(rules.CELL_HEIGHT)
    assert set(found.edges) == set(rules.TEMPLATE_LAYERS)
