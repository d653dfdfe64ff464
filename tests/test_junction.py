# ======================================================================
# test_junction.py  in-row nwell share and the junction's hand value
# ======================================================================

import os

import gdstk
import pytest

from conftest import made_up_kit
from gucap import junction, template
from gucap.devices import Layout
from gucap.junction import JunctionError, Share

CARD = {"js": 4.21e-18, "jsw": 4.94e-18, "n": 1.0791, "xti": 5.2, "eg": 1.17, "tref": 30.0}


# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

def test_plain_nwell_counts_its_lower_edge_only():
    # nwell past both sides and the top, as the kit draws it
    nwell = [gdstk.rectangle((-0.19, 1.305), (3.87, 2.91))]
    share = junction.row_share(nwell, 3.68, 2.72)
    assert share.area_um2 == pytest.approx(3.68 * 1.415)
    assert share.perimeter_um == pytest.approx(3.68)


def test_stepped_nwell_counts_its_step():
    # window 0.9 um wide stepping 1.0 um below the band, 0.635 um from the left side
    nwell = [gdstk.rectangle((-0.19, 1.305), (3.87, 2.91)), gdstk.rectangle((0.635, 0.305), (1.535, 1.4))]
    share = junction.row_share(nwell, 3.68, 2.72)
    assert share.area_um2 == pytest.approx(3.68 * 1.415 + 0.9 * 1.0)
    assert share.perimeter_um == pytest.approx(3.68 + 2 * 1.0)


def test_no_nwell_inside_the_cell():
    assert junction.row_share([gdstk.rectangle((0, 3.0), (1, 4.0))], 3.68, 2.72) is None


def test_kit_decap_share_and_missing_cell():
    gds = template.kit_gds()
    assert junction.kit_share("sky130_fd_sc_hd__decap_8", gds) == Share(5.2072, 3.68)
    with pytest.raises(JunctionError, match="sky130_fd_sc_hd__nocell"):
        junction.kit_share("sky130_fd_sc_hd__nocell", gds)
    with pytest.raises(JunctionError, match="missing"):
        junction.kit_share("sky130_fd_sc_hd__decap_8", "/nonexistent/kit.gds")


def test_layout_share_of_a_cell_box():
    layout = Layout("gu_case_plain")
    layout.rect("nwell", -0.19, 1.305, 3.87, 2.91)
    assert junction.layout_share(layout, 3.68, 2.72) == Share(round(3.68 * 1.415, 6), 3.68)


def test_layout_without_nwell_has_no_share():
    layout = Layout("gu_case_bare")
    layout.rect("li1", 0.0, 0.0, 3.68, 0.48)
    assert junction.layout_share(layout, 3.68, 2.72) is None


def test_layout_nwell_outside_the_cell_box_is_named():
    layout = Layout("gu_case_far")
    layout.rect("nwell", 0.0, 3.0, 3.68, 4.0)
    with pytest.raises(JunctionError, match="gu_case_far draws nwell"):
        junction.layout_share(layout, 3.68, 2.72)


def test_kit_share_inside_off_and_without_nwell(tmp_path):
    gds = made_up_kit(tmp_path / "kit.gds", {"gu_case_kit": [((-0.19, 1.305), (3.87, 2.91))],
                                             "gu_case_off": [((0.0, 3.0), (3.68, 4.0))],
                                             "gu_case_bare": []})
    assert junction.kit_share("gu_case_kit", gds) == Share(round(3.68 * 1.415, 6), 3.68)
    assert junction.kit_share("gu_case_bare", gds) is None
    with pytest.raises(JunctionError, match="gu_case_off draws nwell.*areaid.sc outline"):
        junction.kit_share("gu_case_off", gds)


def test_shares_add_and_write_the_kit_diode():
    share = Share(5.2072, 3.68) + Share(2.6036, 1.84)
    assert share == Share(7.8108, 5.52)
    assert Share(1.5, 2.0).line() == ("Xnwell 0 vpwr sky130_fd_pr__model__parasitic__diode_pd2nw "
                                      "area=1.5 perim=2")


# ----------------------------------------------------------------------
# Model card and hand value
# ----------------------------------------------------------------------

def test_card_of_the_kit():
    assert junction.model_card() == CARD


def write_card(root, text):
    folder = root / "sky130A" / os.path.dirname(junction.MODEL_FILE)
    folder.mkdir(parents=True)
    (folder / os.path.basename(junction.MODEL_FILE)).write_text(text)


def test_card_without_a_key_or_garbled_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    body = "".join(f"+ {key} = {value}\n" for key, value in CARD.items() if key != "xti")
    write_card(tmp_path / "short", f".subckt {junction.MODEL} a c\n{body}.ends\n")
    with pytest.raises(JunctionError, match="no plain xti"):
        junction.model_card(str(tmp_path / "short"))
    body = "".join(f"+ {key} = {value}\n" for key, value in CARD.items()).replace("= 5.2", "= {xti_param}")
    write_card(tmp_path / "garbled", f".subckt {junction.MODEL} a c\n{body}.ends\n")
    with pytest.raises(JunctionError, match="no plain xti"):
        junction.model_card(str(tmp_path / "garbled"))
    with pytest.raises(JunctionError, match="missing"):
        junction.model_card(str(tmp_path / "none"))


def test_unknown_kit_is_named(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(JunctionError, match="nokit"):
        junction.model_card()


def test_hand_current_at_the_card_temperature_and_above():
    share = Share(5.2072, 3.68)
    at_tref = CARD["js"] * 5.2072 + CARD["jsw"] * 3.68
    assert junction.hand_current(share, 30.0, CARD) == pytest.approx(at_tref)
    assert junction.hand_current(share, 100.0, CARD) > 1000 * at_tref
    assert junction.hand_current(share, 25.0, CARD) < at_tref
    # the sidewall term rises faster, because its emission coefficient is 1
    side = Share(0.0, 3.68)
    area = Share(5.2072, 0.0)
    rise = {name: junction.hand_current(s, 100.0, CARD) / junction.hand_current(s, 30.0, CARD)
            for name, s in (("side", side), ("area", area))}
    assert rise["side"] > rise["area"]
