# ======================================================================
# test_cells.py  cell plans, layouts and views
# ======================================================================

import dataclasses

import pytest

from conftest import CASES, ROOT
from gucap import cells, rules, template, views
from gucap.bench.netlist import BenchError
from gucap.devices import Layout


@pytest.fixture(scope="module")
def layouts():
    return {name: cells.draw(name) for name in cells.CELLS}


def test_widths_follow_sites(layouts):
    for name, layout in layouts.items():
        boundary = layout.boxes("prBoundary")[0]
        assert boundary[2] == pytest.approx(cells.PLANS[name].sites * rules.SITE_WIDTH)
        assert boundary[3] == pytest.approx(rules.CELL_HEIGHT)


def test_fill_has_no_device(layouts):
    assert not layouts["gu_fill_3"].boxes("poly")
    assert not layouts["gu_fill_3"].boxes("diff")


def test_two_finger_cells_route_on_li1(layouts):
    for name in ("gu_xdecap_8", "gu_xdecap_16"):
        rails = [b for b in layouts[name].boxes("met1") if b[1] < 0 or b[3] > rules.CELL_HEIGHT]
        assert len(layouts[name].boxes("met1")) == len(rails) == 2


def test_four_site_cell_needs_met1(layouts):
    assert len(layouts["gu_xdecap_4"].boxes("met1")) > 2


def test_main_length_fills_the_group():
    plan = cells.PLANS["gu_xdecap_8"]
    assert 2 * cells.main_length(plan) + plan.aid_length == pytest.approx(8 * rules.SITE_WIDTH - 1.36)


def test_aid_just_past_contact_limit():
    from gucap.devices import Layout
    rows = cells.device_rows(template.load())
    short = cells.CellPlan("gu_case_8", 8, "xdecap", aid_length=0.265)
    with pytest.raises(ValueError, match="stem contact"):
        cells.draw_xdecap_group(Layout("case"), rows, 0, short, "X", "Y", rules.CELL_HEIGHT, [])
    enough = cells.CellPlan("gu_case_8", 8, "xdecap", aid_length=0.27)
    assert len(cells.draw_xdecap_group(Layout("case"), rows, 0, enough, "X", "Y", rules.CELL_HEIGHT, [])) == 4


def test_device_rows_follow_the_kit():
    rows = cells.device_rows(template.load())
    assert rows.nfet == (0.235, 0.835)
    assert rows.pfet == (1.61, 2.485)
    assert rows.high_track[0] - rows.low_track[1] == pytest.approx(rules.rule("li.3"))


def test_implant_edge_just_past_limit():
    kit = template.load()
    edges = dict(kit.edges)
    edges["nsdm"] = (edges["nsdm"][0], 0.96)
    assert cells.device_rows(dataclasses.replace(kit, edges=edges)).nfet[1] == pytest.approx(0.835)
    edges["nsdm"] = (edges["nsdm"][0], 0.955)
    with pytest.raises(ValueError, match="nsdm"):
        cells.device_rows(dataclasses.replace(kit, edges=edges))
    edges = dict(kit.edges)
    edges["psdm"] = (1.49, edges["psdm"][1])
    with pytest.raises(ValueError, match="psdm"):
        cells.device_rows(dataclasses.replace(kit, edges=edges))


def test_unknown_cell_is_named():
    with pytest.raises(KeyError, match="gu_nothing"):
        cells.draw("gu_nothing")


def test_internal_nets_are_labelled(layouts):
    texts = {label[1] for label in layouts["gu_xdecap_16"].labels}
    assert {"X0", "Y0", "X1", "Y1"} <= texts


def test_verilog_ports_in_order():
    text = views.verilog("gu_xdecap_8")
    assert "module gu_xdecap_8 (VPWR, VGND, VPB, VNB);" in text


def test_long_channel_cell_is_one_finger(layouts):
    plan = cells.PLANS["gu_xdecap_lc_8"]
    assert cells.main_length(plan) + plan.aid_length == pytest.approx(8 * rules.SITE_WIDTH - 0.27 - 0.81)
    gates = [b for b in layouts["gu_xdecap_lc_8"].boxes("poly") if b[3] - b[1] > 0.6]
    assert len({round(b[2] - b[0], 3) for b in gates}) == 2


def test_widened_nwell_room_just_past_limit():
    width = 8 * rules.SITE_WIDTH
    fits = cells.CellPlan("gu_case_pp", 8, "xdecap_pp", aid_length=0.27, nmos_length=0.45)
    low, _, high = cells.pp_window(fits, width).diffusion
    assert high - low == pytest.approx(0.68)
    short = cells.CellPlan("gu_case_pp", 8, "xdecap_pp", aid_length=0.27, nmos_length=0.455)
    with pytest.raises(ValueError, match="no room"):
        cells.pp_window(short, width)


def test_deep_finger_runs_through_the_window(layouts):
    layout = layouts["gu_xdecap_pp_8"]
    deep = [b for b in layout.boxes("diff") if b[1] > 0.5 and b[3] < 1.7]
    assert len(deep) == 1
    rows = cells.device_rows(template.load())
    assert rows.pfet[1] - deep[0][1] == pytest.approx(1.67)


def window_box(layout):
    band_low = template.load().band("nwell")[0]
    boxes = [b for b in layout.boxes("nwell") if b[1] < band_low - 1e-6]
    assert len(boxes) == 1
    return boxes[0]


@pytest.mark.parametrize("name", ["gu_xdecap_pp_8", "gu_xdecap_pps_8"])
def test_widened_nwell_steps_keep_half_of_nwell_spacing(layouts, name):
    half = rules.rule("nwell.2a") / 2
    width = cells.PLANS[name].sites * rules.SITE_WIDTH
    x0, y0, x1, _ = window_box(layouts[name])
    assert x0 >= half - 1e-6
    assert width - x1 >= half - 1e-6
    assert y0 >= half - 1e-6


def test_mod3_nmos_is_the_smallest_of_rules_and_bins(layouts):
    plan = cells.PLANS["gu_xdecap_pps_8"]
    assert (plan.nmos_width, plan.nmos_length) == (rules.rule("difftap.2"), rules.rule("poly.1a"))
    strip = [b for b in layouts["gu_xdecap_pps_8"].boxes("diff") if b[3] < 1.0]
    assert len(strip) == 1
    assert strip[0][3] - strip[0][1] == pytest.approx(0.42)
    main = [b for b in layouts["gu_xdecap_pps_8"].boxes("poly")
            if b[2] - b[0] == pytest.approx(0.15) and b[1] < strip[0][1] and b[3] > strip[0][3]]
    assert main


def test_narrow_stem_carries_its_contact_on_a_pad(layouts):
    layout = layouts["gu_xdecap_pps_8"]
    rows = cells.device_rows(template.load())
    cut_y = sum(rows.high_contact) / 2
    cuts = [b for b in layout.boxes("licon1") if b[1] < cut_y < b[3] and b[0] > 2.5]
    assert len(cuts) == 1
    pads = [b for b in layout.boxes("poly") if b[0] <= cuts[0][0] - 0.05 + 1e-6 and b[2] >= cuts[0][2] + 0.05 - 1e-6
            and b[1] < cuts[0][1] and b[3] > cuts[0][3]]
    assert pads
    assert min(p[2] - p[0] for p in pads) == pytest.approx(0.27)


def test_nmos_width_just_past_limits():
    rows = cells.device_rows(template.load())
    plan = cells.PLANS["gu_xdecap_pps_8"]
    assert cells.nmos_row(rows, plan) == (0.235, 0.655)
    for width in (0.415, 0.605):
        with pytest.raises(ValueError, match="NMOS width"):
            cells.nmos_row(rows, dataclasses.replace(plan, nmos_width=width))
    assert cells.nmos_row(rows, dataclasses.replace(plan, nmos_width=0.6)) == (0.235, 0.835)


def schematic_sizes(name):
    sizes = {}
    with open(f"cells/{name}.spice") as handle:
        for line in handle:
            words = line.split()
            if words and words[0].startswith("X"):
                params = dict(word.split("=") for word in words if "=" in word)
                sizes[words[0]] = (float(params["w"]), float(params["l"]))
    return sizes


@pytest.mark.parametrize("name", ["gu_xdecap_pp_8", "gu_xdecap_pps_8"])
def test_widened_sizes_are_those_of_the_schematic(name):
    drawn = cells.widened_sizes(cells.PLANS[name])
    drawn_in_schematic = schematic_sizes(name)
    assert drawn.keys() == drawn_in_schematic.keys()
    for device, size in drawn.items():
        assert size == pytest.approx(drawn_in_schematic[device]), device


def test_window_trim_moves_length_from_the_deep_finger_to_the_long_one():
    plan = cells.PLANS["gu_xdecap_pps_8"]
    base = cells.widened_sizes(plan)
    trimmed = cells.widened_sizes(dataclasses.replace(plan, window_trim=0.1))
    assert base["XMP1"][1] - trimmed["XMP1"][1] == pytest.approx(0.1)
    assert trimmed["XMP2"][1] - base["XMP2"][1] == pytest.approx(0.1)


# ----------------------------------------------------------------------
# Views of the gated cells
# ----------------------------------------------------------------------

GATED_PIN = (0.735, 0.36, 1.065, 1.92)


def gated_layout(name="gu_gdecap_12", label=(0.9, 1.14), pin=True):
    """Rails, wells, the Ctrl pin with a pad inside it, a strap leaving it, and one inner li1 and met1 shape."""
    layout = Layout(name)
    width = cells.PLANS[name].sites * rules.SITE_WIDTH
    for y in (0.0, rules.CELL_HEIGHT):
        layout.rect("met1", 0.0, y - 0.24, width, y + 0.24)
        layout.rect("met1.pin", 0.0, y - 0.24, width, y + 0.24)
    layout.rect("nwell", -0.19, 1.305, width + 0.19, 2.91)
    layout.rect("pwell.pin", 0.145, -0.085, 0.315, 0.085)
    layout.rect("li1", *GATED_PIN)
    if pin:
        layout.rect("li1.pin", *GATED_PIN)
    layout.label("li1.label", "Ctrl", *label)
    layout.rect("li1", 0.735, 0.36, 1.065, 0.53)
    layout.rect("li1", 0.9, 1.205, 1.94, 1.375)
    layout.rect("li1", 2.405, 1.025, 3.32, 1.195)
    layout.rect("met1", 2.0, 1.0, 2.5, 1.3)
    return layout


def lef_block(text, start, end):
    lines = text.splitlines()
    return lines[lines.index(start):lines.index(end) + 1]


def test_gated_macro_has_a_ctrl_input_on_li1():
    text = views.macro("gu_gdecap_12", gated_layout())
    assert "  CLASS CORE ;" in text and "SPACER" not in text
    assert lef_block(text, "  PIN Ctrl", "  END Ctrl") == [
        "  PIN Ctrl",
        "    DIRECTION INPUT ;",
        "    USE SIGNAL ;",
        "    ANTENNAGATEAREA 0.153000 ;",
        "    PORT",
        "      LAYER li1 ;",
        "        RECT 0.735 0.360 1.065 1.920 ;",
        "    END",
        "  END Ctrl"]
    assert text.index("  PIN Ctrl") < text.index("  PIN VGND")


def test_gated_obstruction_leaves_out_the_pin_metal_only():
    text = views.macro("gu_gdecap_12", gated_layout())
    obstruction = lef_block(text, "  OBS", "  END")
    assert obstruction == [
        "  OBS",
        "    LAYER li1 ;",
        "      RECT 0.900 1.205 1.940 1.375 ;",
        "      RECT 2.405 1.025 3.320 1.195 ;",
        "    LAYER met1 ;",
        "      RECT 2.000 1.000 2.500 1.300 ;",
        "  END"]


def test_gated_pin_needs_its_label_and_pin_box():
    with pytest.raises(BenchError, match="gu_gdecap_12.*li1.label Ctrl"):
        views.macro("gu_gdecap_12", gated_layout(label=(2.5, 1.1)))
    with pytest.raises(BenchError, match="gu_gdecap_12.*no li1.pin"):
        views.macro("gu_gdecap_12", gated_layout(pin=False))
    edge = views.macro("gu_gdecap_12", gated_layout(label=(1.065, 1.92)))
    assert "  PIN Ctrl" in edge


def test_antenna_gate_area_sums_every_gate_on_ctrl():
    # inverter child 2 x 0.42 x 1.0, and a gate of 0.5 x 0.5 at m=2
    path = f"{CASES}/gu_case_gated.spice"
    assert views.antenna_gate_area("gu_case_gated", path) == pytest.approx(1.34)
    assert views.antenna_gate_area("gu_gdecap_24") == pytest.approx(0.6 * 0.15 + 0.42 * 0.15)
    with pytest.raises(BenchError, match="gu_case_ungated.*no device"):
        views.antenna_gate_area("gu_case_ungated", f"{CASES}/gu_case_ungated.spice")
    with pytest.raises(BenchError, match="none.spice"):
        views.antenna_gate_area("gu_case_gated", f"{CASES}/none.spice")
    with pytest.raises(BenchError, match="no .subckt gu_case_other"):
        views.antenna_gate_area("gu_case_other", path)
    with pytest.raises(BenchError, match="no Ctrl port"):
        views.antenna_gate_area("gu_case_rc", f"{CASES}/gu_case_rc.spice")


def test_gated_verilog_has_the_ctrl_input():
    text = views.verilog("gu_gdecap_12")
    assert "module gu_gdecap_12 (Ctrl, VPWR, VGND, VPB, VNB);\n  input Ctrl;\n  inout VPWR;\n" in text
    assert "input" not in views.verilog("gu_xdecap_8")


def test_passive_views_equal_the_committed_ones(tmp_path):
    names = [name for name in cells.CELLS if not cells.is_gated(name)]
    views.write(names, str(tmp_path / "lef"), str(tmp_path / "verilog"))
    with open(f"{ROOT}/lef/gucap.lef") as handle:
        library = handle.read()
    for name in names:
        for folder, suffix in (("lef", ".lef"), ("verilog", ".v")):
            with open(f"{ROOT}/{folder}/{name}{suffix}") as handle:
                assert (tmp_path / folder / (name + suffix)).read_text() == handle.read(), name
        built = (tmp_path / "lef" / (name + ".lef")).read_text()
        assert built[built.index(f"MACRO {name}\n"):built.index(f"END {name}\n")] in library
