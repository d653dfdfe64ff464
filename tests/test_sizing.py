# ======================================================================
# test_sizing.py  sweep points, variants and tables of the aid sizing
# ======================================================================

import pytest

from gucap import cells, characterise, sizing
from gucap.bench import netlist, transient


def point(name):
    return next(p for p in sizing.schematic_points() if p.name == name)


# ----------------------------------------------------------------------
# Schematic points
# ----------------------------------------------------------------------

def test_two_finger_point_subcircuit():
    dut = sizing.schematic_dut(point("gu_xdecap_8_aid0p31"))
    ports, body = netlist.subckts(dut.text)["gu_xdecap_8_aid0p31"]
    assert ports == ["VPWR", "VGND", "VPB", "VNB"] == dut.ports
    assert len(body) == 6
    devices = dut.devices()
    assert sorted(d.length for d in devices) == [0.31, 0.31, 1.005, 1.005, 1.005, 1.005]
    assert sorted(d.width for d in devices) == [0.6, 0.6, 0.6, 0.875, 0.875, 0.875]
    assert dut.state == [("X", "Y")]


def test_long_channel_point_takes_what_the_aid_leaves():
    for aid in (0.35, 0.70, 1.00):
        dut = sizing.schematic_dut(point(sizing.variant_name("gu_xdecap_lc_8", aid)))
        lengths = sorted(d.length for d in dut.devices())
        assert len(lengths) == 4
        assert lengths == sorted([aid, aid, round(2.60 - aid, 3), round(2.60 - aid, 3)])


def test_point_without_aid_keeps_the_main_length():
    dut = sizing.schematic_dut(point("gu_xdecap_4_noaid"))
    assert [d.length for d in dut.devices()] == [0.49, 0.49]


def test_aid_gates_sit_on_their_rails():
    devices = sizing.schematic_dut(point("gu_xdecap_8_aid0p35")).devices()
    aids = [d for d in devices if d.length == 0.35]
    assert {(d.drain, d.gate, d.source) for d in aids} == {("0", "xdut.y", "0"), ("vpwr", "xdut.x", "vpwr")}


# ----------------------------------------------------------------------
# Variants and netlists
# ----------------------------------------------------------------------

def test_variant_draws_under_its_own_name():
    plan = sizing.variant_plan("gu_xdecap_8", 0.30)
    layout = cells.draw_plan(plan)
    assert plan.name == layout.name == "gu_xdecap_8_aid0p30"
    gates = {round(box[2] - box[0], 3) for box in layout.boxes("poly")}
    assert 0.30 in gates and 1.01 in gates
    assert 0.35 not in gates
    assert cells.PLANS["gu_xdecap_8"].aid_length == 0.35


def test_variant_schematic_matches_its_plan():
    plan = sizing.variant_plan("gu_xdecap_lc_8", 0.50)
    ports, body = netlist.subckts(sizing.schematic_text(plan))["gu_xdecap_lc_8_aid0p50"]
    assert ports == sizing.PORTS
    assert sorted(line.split()[-1] for line in body) == ["l=0.5", "l=0.5", "l=2.1", "l=2.1"]


def test_widened_variant_schematic_carries_the_library_circuit():
    library = netlist.subckts(open("cells/gu_xdecap_pps_8.spice").read())["gu_xdecap_pps_8"][1]
    for plan, deep, long in ((cells.PLANS["gu_xdecap_pps_8"], 0.45, 0.98),
                             (sizing.trim_plan("gu_xdecap_pps_8", 0.10), 0.35, 1.08)):
        ports, body = netlist.subckts(sizing.schematic_text(plan))[plan.name.lower()]
        assert ports == sizing.PORTS
        assert [line.split()[:6] for line in body] == [line.split()[:6] for line in library]
        lengths = {line.split()[0]: float(line.split()[-1][2:]) for line in body}
        assert (lengths["XMP1"], lengths["XMP2"]) == (pytest.approx(deep), pytest.approx(long))
    assert sizing.trim_plan("gu_xdecap_pps_8", 0.10).name == "gu_xdecap_pps_8_trim0p10"


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="gu_xdecap_8.spice is missing; run make extract"):
        sizing.library_dut("gu_xdecap_8", str(tmp_path))


# ----------------------------------------------------------------------
# Worst start-up and tables
# ----------------------------------------------------------------------

def test_worst_start_up_in_both_orders_and_a_tie():
    # the sweep's runs carry their place as a third field
    fast, slow = (28.9, True, "tt"), (239.3, True, "ss")
    assert transient.worst_startup([fast, slow]) == slow
    assert transient.worst_startup([slow, fast]) == slow
    off = (239.3, False, "ss 10 us")
    assert transient.worst_startup([off, slow]) == off
    assert transient.worst_startup([slow, off]) == off
    first, second = (239.3, True, "ss -40 C"), (239.3, True, "ss 25 C")
    assert transient.worst_startup([first, second]) == first
    assert transient.worst_startup([second, first]) == second


def test_sweep_conditions_follow_the_specification(tmp_path):
    sweep, typical = sizing.spec_conditions(str(tmp_path / "headers"))
    assert [(c.process, c.vdd, c.temp) for c in sweep] == [("tt", 1.8, -40), ("tt", 1.8, 25), ("tt", 1.8, 100),
                                                          ("ss", 1.6, -40), ("ss", 1.6, 25), ("ss", 1.6, 100)]
    assert (typical.process, typical.vdd, typical.temp) == ("tt", 1.8, 25)
    assert sizing.condition_row(typical) == {"corner": "tt", "vdd_v": "1.8", "temp_c": "25"}
    assert [sizing.where(c, 10000.0) for c in sweep[:2]] == ["tt 1.8 V -40 C 10 us ramp", "tt 1.8 V 25 C 10 us ramp"]


def test_sweep_conditions_without_corners_fail(tmp_path):
    spec = tmp_path / "limits.toml"
    spec.write_text('[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.6\ntemp = 100\n')
    with pytest.raises(sizing.SizingError, match="no tt corner"):
        sizing.spec_conditions(str(tmp_path / "headers"), str(spec))
    spec.write_text('name = "gucap"\n')
    with pytest.raises(characterise.CharacteriseError, match="names no corner"):
        sizing.spec_conditions(str(tmp_path / "headers"), str(spec))
    with pytest.raises(FileNotFoundError):
        sizing.spec_conditions(str(tmp_path / "headers"), str(tmp_path / "none.toml"))


def test_banner_names_the_commit(tmp_path):
    path = tmp_path / "sizing.csv"
    sizing.write_csv([], str(path), "python -m gucap.sizing", "0123abcd45+changes")
    first = path.read_text().splitlines()[0]
    assert first == ("# generated by `python -m gucap.sizing` at commit 0123abcd45+changes; "
                     "edit the script, not this file")
