# ======================================================================
# test_gated.py  Ctrl benches of the gated cells and their checks
# ======================================================================

import math
import os
import re
import time

import numpy as np
import pytest

from conftest import CASES, ROOT
from gucap import cells, junction, models
from gucap.bench import entry, gated, netlist
from gucap.bench.netlist import BenchError
from gucap.spice import SimulationError

GATED = (("VV", "SLEEP"),)
ENABLED = {"Ctrl": "vpwr"}


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    return netlist.own_conditions("tt", 1.8, 25, str(tmp_path_factory.mktemp("headers")))


def schematic():
    return netlist.cell_dut("gu_gdecap_12", os.path.join(ROOT, "cells", "gu_gdecap_12.spice"))


def case(name):
    return netlist.netlist_dut(os.path.join(CASES, name + ".spice"), name, 12, GATED, ENABLED)


def extracted():
    return netlist.cell_dut("gu_gdecap_12", os.path.join(ROOT, "build", "extracted", "gu_gdecap_12.spice"))


@pytest.fixture(scope="module")
def rail(tt, tmp_path_factory):
    return gated.ctrl_rail(schematic(), tt, str(tmp_path_factory.mktemp("ctrl_rail")))


# ----------------------------------------------------------------------
# Real runs on the schematic (ngspice)
# ----------------------------------------------------------------------

def test_every_on_edge_starts_discharged(rail):
    assert len(rail["virtual_before_v"]) == gated.ON_EDGES
    for before in rail["virtual_before_v"]:
        assert len(before) == gated.CTRL_CELLS
        assert max(abs(value) for value in before) < gated.DISCHARGED_V
    assert rail["gating"] == "header" and rail["virtual_net"] == "VV"


def test_edge_charge_against_the_one_cell_estimate(rail):
    pieces = ("charge_virtual_fc", "charge_gate_fc", "charge_inverter_fc")
    assert sum(rail[piece] for piece in pieces) == pytest.approx(rail["charge_cell_fc"], rel=1e-9)
    assert all(rail[piece] > 0 for piece in pieces)
    for edge in rail["edges"]:
        assert edge["charge_agrees"], edge["charge_error"]
        assert abs(edge["charge_pc"] - rail["charge_estimate_pc"]) <= gated.CHARGE_LIMIT * edge["charge_pc"]


@pytest.mark.xfail(strict=True, reason="listed miss on signoff/pending (check:ldidt_gu_gdecap_12): since the NMOS "
                                       "half sits on SLEEP, the supply current of an on edge is a fast rise with a "
                                       "long tail rather than a sin^2 pulse, and Q over its half width gives twice "
                                       "the measured peak")
def test_ldidt_estimate_against_the_measured_deviation(rail):
    for edge in rail["edges"]:
        assert edge["ldidt_agrees"], edge["ldidt_ratio"]
        assert edge["deviation_mv"] <= rail["ctrl_rail_mv"]
    assert 0 < rail["ctrl_rail_pct"] < 10


def test_nmos_half_inverts_in_the_switching_piece_not_the_virtual_swing(rail):
    # With Ctrl low SLEEP sits at VDD, so the NMOS half never inverts while
    # its gate swings, and its channel charge comes when SLEEP falls.
    width, length, count = cells.gated_sizes(cells.PLANS["gu_gdecap_12"])["XDN"]
    oxide_ff = 8.3 * width * length * count
    assert 0 < rail["virtual_cap_ff"] < 0.5 * oxide_ff
    assert rail["charge_inverter_fc"] > 0.5 * oxide_ff * 1.8


def test_off_header_against_its_hand_estimate(tt, tmp_path):
    check = gated.header_check(schematic(), tt, str(tmp_path))
    assert (check["fingers"], check["w_total_um"], check["l_um"]) == (2, 1.75, 0.15)
    assert check["leak_agrees"], check["leak_error"]
    assert 60 < check["slope_mv_per_decade"] < 110


@pytest.mark.xfail(strict=True, reason="listed miss on signoff/pending (check:header_subthreshold_gu_gdecap_12): "
                                       "the off pfet_01v8_hvt header's current is 99% GIDL in the kit's cards, and "
                                       "its subthreshold part alone is 0.4% of it")
def test_off_header_against_a_subthreshold_estimate_alone(tt, tmp_path):
    check = gated.header_check(schematic(), tt, str(tmp_path))
    assert gated.leak_check(check["off_a"], check["subthreshold_a"])[1]


def test_off_header_of_an_extracted_netlist(tt, tmp_path):
    # the second finger lists its supply as the drain, as extraction may
    check = gated.header_check(case("gu_case_gated_flat"), tt, str(tmp_path))
    assert check["fingers"] == 2 and check["leak_agrees"], check["leak_error"]


def test_ctrl_capacitance_by_charge_and_by_admittance(tt, tmp_path):
    found = gated.ctrl_capacitance(schematic(), tt, str(tmp_path))
    assert found["ctrl_cap_agrees"], found["ctrl_cap_error"]
    assert len(found["ctrl_cap_bias_ff"]) == gated.CTRL_CAP_POINTS
    # the inverter's gates alone
    sizes = cells.gated_sizes(cells.PLANS["gu_gdecap_12"])
    oxide_ff = sum(8.3 * sizes[name][0] * sizes[name][1] for name in ("XIN", "XIP"))
    assert 0.5 * oxide_ff < found["ctrl_cap_ff"] < 2 * oxide_ff


def test_liberty_figures_carry_exactly_their_keys(tt, tmp_path):
    found = gated.ctrl_figures(schematic(), tt, str(tmp_path), vdd=1.6)
    assert set(found) == {"ctrl_cap_ff", "ctrl_cap_ac_ff", "leak_ctrl_high_na", "leak_ctrl_low_na"}
    assert all(value >= 1e-6 for value in found.values())
    deck = (tmp_path / "leakage" / "ctrl_low" / "deck.sp").read_text()
    assert "Vsrc vpwr 0 1.6" in deck and "gmin=1e-18" in deck
    assert re.search(r"^Xdut 0 vpwr 0 vpwr 0 gu_gdecap_12$", deck, re.MULTILINE)


def test_virtual_supply_left_charged_fails(tt, tmp_path, monkeypatch):
    # with no discharge the operating point leaves VV where the header's leakage holds it
    monkeypatch.setattr(gated, "discharge_control", lambda: "PWL(0 0 1 0)")
    with pytest.raises(BenchError, match="did not start discharged"):
        gated.ctrl_rail(schematic(), tt, str(tmp_path), count=2)


def test_probe_copy_of_a_netlist_without_vv_fails(tt, tmp_path):
    dut = case("gu_case_gated_novv")
    with pytest.raises(BenchError, match="gu_case_gated_novv has no net VV"):
        gated.probe_text(dut)
    with pytest.raises(BenchError, match="gu_case_gated_novv has no net VV"):
        gated.ctrl_rail(dut, tt, str(tmp_path), count=2)


# ----------------------------------------------------------------------
# Scaled form against explicit cells (ngspice, slow)
# ----------------------------------------------------------------------

AGREEMENT = 0.01


@pytest.mark.slow
def test_scaled_rail_agrees_with_64_explicit_extracted_cells(tt, tmp_path):
    # wall times are printed for the log and never limited
    found = {}
    for scaled, name in ((True, "scaled"), (False, "explicit")):
        start = time.perf_counter()
        found[name] = gated.ctrl_rail(extracted(), tt, str(tmp_path / name), scaled=scaled)
        print(f"{name} Ctrl rail bench: {time.perf_counter() - start:.1f} s")
        deck = (tmp_path / name / "rail" / "deck.sp").read_text()
        assert len(re.findall(r"^Xc\d+ ", deck, re.MULTILINE)) == (1 if scaled else gated.CTRL_CELLS)
    scaled, explicit = found["scaled"], found["explicit"]
    assert scaled["cells"] == explicit["cells"] == gated.CTRL_CELLS
    assert scaled["ctrl_rail_pct"] == pytest.approx(explicit["ctrl_rail_pct"], rel=AGREEMENT)
    for one, many in zip(scaled["edges"], explicit["edges"], strict=True):
        assert one["charge_pc"] == pytest.approx(many["charge_pc"], rel=AGREEMENT)
        assert len(one["virtual_before_v"]) == len(many["virtual_before_v"]) == gated.CTRL_CELLS
    assert (tmp_path / "scaled" / "headers" / "header_tt_25_shipped_scaled.spice").is_file()


# ----------------------------------------------------------------------
# Probe copy and gating device
# ----------------------------------------------------------------------

def test_probe_copy_keeps_the_ports_and_adds_vv_and_sleep():
    for dut in (schematic(), case("gu_case_gated_flat")):
        probe = gated.probe_dut(dut)
        ports, body = netlist.subckts(probe.text)[probe.name.lower()]
        assert ports == ["Ctrl", "VPWR", "VGND", "VPB", "VNB", "VV", "SLEEP"] == probe.ports
        assert body == netlist.subckts(dut.text)[dut.name.lower()][1]
        assert dut.name.lower() in netlist.subckts(probe.text)


def test_probe_copy_of_a_flat_netlist_joins_continued_lines():
    body = netlist.subckts(gated.probe_dut(case("gu_case_gated_flat")).text)["gu_case_gated_flat_probe"][1]
    assert " ".join(body[0].split()).endswith("ps=1.36 w=0.42 l=1")


def test_gating_of_a_cell_that_is_not_gated_fails():
    for state in ([], [("X", "Y")], [("VV", "SLEEP"), ("X", "Y")]):
        with pytest.raises(BenchError, match="gu_case is no gated cell"):
            gated.gating_of(netlist.Dut("gu_case", 12, "", [], state))


def test_probe_port_already_taken_fails():
    text = ".subckt gu_case Ctrl VPWR VGND VPB VNB VV\nR1 VV SLEEP 1k\n.ends gu_case\n"
    dut = netlist.Dut("gu_case", 12, text, ["Ctrl", "VPWR", "VGND", "VPB", "VNB", "VV"], list(GATED), ENABLED)
    with pytest.raises(BenchError, match="already has VV"):
        gated.probe_text(dut)


def test_gating_fingers_of_both_candidates():
    fingers = gated.gating_devices(schematic())
    assert [(f.model, f.width, f.length) for f in fingers] == [("sky130_fd_pr__pfet_01v8_hvt", 0.875, 0.15)] * 2
    footer = netlist.netlist_dut(os.path.join(ROOT, "cells", "candidates", "gu_gdecap_12_footer.spice"),
                                 "gu_gdecap_12_footer", 12, [("EN", "VG")], ENABLED)
    assert gated.gating_of(footer).kind == "footer"
    assert [(f.model, f.width, f.length) for f in gated.gating_devices(footer)] == \
        [("sky130_fd_pr__nfet_01v8", 0.58, 0.5)] * 2


def test_ctrl_input_enabled_low_is_refused_by_the_rail_bench(tt):
    dut = schematic()
    dut.inputs = {"Ctrl": "0"}
    with pytest.raises(BenchError, match="not enabled by Ctrl high"):
        gated.rail_deck(dut, tt, 2)


# ----------------------------------------------------------------------
# Scaled probe
# ----------------------------------------------------------------------

SCALED_TT = netlist.Conditions("tt", 1.8, 25, "header.spice", "shipped", True)
HEADER_FINGER = "X4 vv sleep VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15"


@pytest.mark.parametrize("line, scaled", [
    (HEADER_FINGER, HEADER_FINGER + " mult=64"),
    (HEADER_FINGER + " mult=2", HEADER_FINGER + " mult=128"),
    ("Cw0 Ctrl VGND 1.315e-16", "Cw0 Ctrl VGND 1.315e-16 m=64"),
    ("D1 VGND VPWR case_diode m=2", "D1 VGND VPWR case_diode m=128"),
    ("R1 sleep vv 10", "R1 sleep vv 10 m=64"),
])
def test_scaled_line(line, scaled):
    assert gated.scale_line("gu_case", line, 64) == scaled


def test_nwell_junction_scales_by_area_and_perimeter():
    line = junction.Share(10.5, 7.25).line("vgnd", "vpwr")
    assert gated.scale_line("gu_case", line, 64) == f"Xnwell vgnd vpwr {junction.MODEL} area=672 perim=464"


@pytest.mark.parametrize("line", [
    "XK VGND Ctrl VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=2",
    "XI Ctrl SLEEP VPWR VGND VPB VNB gu_case_inverter",
    f"Xnwell vgnd vpwr {junction.MODEL} area=10.5",
    "Vhold vv 0 0",
])
def test_line_that_cannot_be_scaled_fails(line):
    with pytest.raises(BenchError, match="gu_case: X?\\w+ can't stand for 64 copies"):
        gated.scale_line("gu_case", line, 64)


def test_scaled_probe_scales_every_line():
    body = netlist.subckts(gated.probe_text(case("gu_case_gated_flat"), 64))["gu_case_gated_flat_probe"][1]
    assert len(body) == 9
    assert all(line.endswith(" mult=64") for line in body[:6]) and all(line.endswith(" m=64") for line in body[6:])
    with pytest.raises(BenchError, match="XI can't stand for 64 copies"):
        gated.probe_text(case("gu_case_gated"), 64)


def test_scaled_deck_holds_one_probe_and_an_unscaled_buffer(tt):
    deck = gated.rail_deck(schematic(), SCALED_TT, 64)
    assert re.findall(r"^Xc\d+ .*$", deck, re.MULTILINE) == \
        ["Xc0 ctrl vpwr vgnd vpwr vgnd virtual0 gate0 gu_gdecap_12_probe"]
    assert "Bdischarge0 virtual0 vgnd I = v(virtual0, vgnd) * v(discharge) / 10000 * 64" in deck
    assert "mult" not in deck and "wrdata rail.txt isupply v(vpwr) v(vgnd) v(ctrl) v(virtual0)\n" in deck
    explicit = gated.rail_deck(schematic(), tt, 64, scaled=False)
    assert len(re.findall(r"^Xc\d+ ", explicit, re.MULTILINE)) == 64 and "* 64" not in explicit


def test_scaled_deck_on_the_kit_cards_fails(tt):
    with pytest.raises(BenchError, match="ignore mult"):
        gated.rail_deck(schematic(), tt, 64)


def test_fet_that_mult_does_not_scale_whole_fails(tt, tmp_path):
    text = (".subckt gu_case Ctrl VPWR VGND VPB VNB\nXH VV SLEEP VPWR VPB sky130_fd_pr__pfet_g5v0d16v0 w=5 l=0.66\n"
            ".ends gu_case\n")
    dut = netlist.Dut("gu_case", 12, text, ["Ctrl", "VPWR", "VGND", "VPB", "VNB"], list(GATED), ENABLED)
    with pytest.raises(BenchError, match="sky130_fd_pr__pfet_g5v0d16v0 hold more than their M line"):
        gated.ctrl_rail(dut, tt, str(tmp_path))
    gated.check_scalable(schematic(), "shipped")


def test_signoff_header_of_the_scaled_copy_sits_in_the_signoff_folder(monkeypatch, tt, tmp_path):
    monkeypatch.setattr(models, "FOLDER", str(tmp_path / "models"))
    signoff_environment(monkeypatch, tt, tmp_path / "signoff", os.path.join(ROOT, "cells", "gu_gdecap_12.spice"))
    found = gated.scaled_conditions(netlist.signoff_conditions(), str(tmp_path / "signoff" / "ctrl_rail"))
    assert (found.process, found.vdd, found.temp, found.charge, found.scaled) == ("tt", 1.8, 25, "shipped", True)
    assert found.header.startswith(str(tmp_path / "signoff"))
    copy = tmp_path / "models" / "scaled" / "shipped"
    assert f"{copy / models.FET_CARDS}" in open(found.header).read()
    assert (copy / models.LIBRARY).is_file()


def test_scaled_copy_that_cannot_be_derived_fails(monkeypatch, tt, tmp_path):
    monkeypatch.setattr(models, "FOLDER", str(tmp_path / "models"))
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(models.ModelError, match="nokit"):
        gated.scaled_conditions(tt, str(tmp_path))


# ----------------------------------------------------------------------
# Limits, each side
# ----------------------------------------------------------------------

@pytest.mark.parametrize("estimate, agrees", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_charge_limit(estimate, agrees):
    assert gated.charge_check(1.0, estimate)[1] is agrees


@pytest.mark.parametrize("estimate, agrees", [(1.499, True), (1.501, False), (1 / 1.499, True), (1 / 1.501, False)])
def test_ldidt_limit(estimate, agrees):
    assert gated.ldidt_check(estimate * 40.0, 40.0)[1] is agrees


@pytest.mark.parametrize("hand, agrees", [(1.0999e-12, True), (1.1001e-12, False), (0.9001e-12, True),
                                          (0.8999e-12, False)])
def test_leakage_limit(hand, agrees):
    assert gated.leak_check(1e-12, hand)[1] is agrees


@pytest.mark.parametrize("ac, agrees", [(5.4995, True), (5.5005, False), (4.5005, True), (4.4995, False)])
def test_ctrl_capacitance_limit(ac, agrees):
    assert gated.capacitance_check(5.0, ac)[1] is agrees


def test_checks_refuse_what_they_cannot_compare():
    with pytest.raises(BenchError, match="edge charge"):
        gated.charge_check(0.0, 1.0)
    with pytest.raises(BenchError, match="L di/dt"):
        gated.ldidt_check(10.0, float("nan"))
    with pytest.raises(BenchError, match="off current"):
        gated.leak_check(-1e-12, 1e-12)
    with pytest.raises(BenchError, match="Ctrl capacitance"):
        gated.capacitance_check(5.0, float("inf"))


# ----------------------------------------------------------------------
# Waveform figures
# ----------------------------------------------------------------------

def sin2_pulse(time, start, charge, width):
    """i = I sin^2(pi (t - start) / 2w) over 2w, carrying the given charge."""
    phase = (time - start) / (2 * width)
    inside = (phase > 0) & (phase < 1)
    return np.where(inside, charge / width * np.sin(math.pi * phase) ** 2, 0.0)


def test_ldidt_estimate_of_a_sin2_pulse():
    # the estimate adds the peaks of L di/dt and R i, which come a quarter pulse apart
    time = np.linspace(0, 2e-9, 200001)
    current = sin2_pulse(time, 0.5e-9, 1.8e-12, 160e-12)
    width = gated.half_width(time, current)
    assert width == pytest.approx(160e-12, rel=1e-4)
    exact = np.max(2 * gated.RAIL_L * np.gradient(current, time) + 2 * gated.RAIL_R * current) * 1e3
    estimate = gated.ldidt_estimate_mv(1.8, width * 1e12)
    assert estimate == pytest.approx(2 * gated.RAIL_L * math.pi / 2 * 1.8e-12 / 160e-12 ** 2 * 1e3
                                     + 2 * gated.RAIL_R * 1.8e-12 / 160e-12 * 1e3, rel=1e-3)
    assert exact < estimate < 1.05 * exact
    with pytest.raises(BenchError, match="no L di/dt"):
        gated.ldidt_estimate_mv(0.0, 160.0)


def test_pulse_charge_less_its_static_current():
    time = np.linspace(0, 8e-9, 8001)
    current = 2e-9 + sin2_pulse(time, 1e-9, 1e-12, 200e-12)
    charge, static = gated.pulse_charge(time, current, 0.0, 8e-9)
    assert charge == pytest.approx(1e-12, rel=1e-4) and static == pytest.approx(2e-9)
    with pytest.raises(BenchError, match="not the window"):
        gated.pulse_charge(time[:-10], current[:-10], 0.0, 8e-9)
    with pytest.raises(BenchError, match="no static span"):
        gated.pulse_charge(time, current, 0.0, 0.5e-9)


def test_pulse_cut_off_by_its_window_fails():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(BenchError, match="cut off"):
        gated.half_width(time, np.exp(-time / 100e-12))
    with pytest.raises(BenchError, match="no pulse"):
        gated.half_width(time, -np.ones_like(time))


def edge(at_ns, deviation_mv):
    return {"at_ns": at_ns, "deviation_mv": deviation_mv}


def test_worst_edge_in_both_orders():
    low, high = edge(4.0, 40.1), edge(32.0, 43.3)
    assert gated.worst_edge([low, high]) is high
    assert gated.worst_edge([high, low]) is high
    first, second = edge(4.0, 43.3), edge(32.0, 43.3)
    assert gated.worst_edge([second, first]) is first
    with pytest.raises(BenchError, match="no on edge"):
        gated.worst_edge([])


def test_subthreshold_extrapolation_of_an_exponential():
    # 80 mV a decade from 1 fA at Vgs = 0
    currents = [1e-15 * 10 ** (v / 0.08) for v in gated.SUBTHRESHOLD_VGS]
    at_zero, slope = gated.subthreshold_at_zero(currents)
    assert at_zero == pytest.approx(1e-15, rel=1e-9) and slope == pytest.approx(0.08, rel=1e-9)
    with pytest.raises(BenchError, match="not subthreshold"):
        gated.subthreshold_at_zero(currents[::-1])
    with pytest.raises(BenchError, match="not subthreshold"):
        gated.subthreshold_at_zero([0.0, 1e-12])


def test_mean_capacitance_over_the_swing():
    points = gated.bias_points(1.8, 5)
    assert points == pytest.approx([0, 0.45, 0.9, 1.35, 1.8])
    assert gated.mean_capacitance(points, [4.0, 4.0, 8.0, 4.0, 4.0]) == pytest.approx(5.0)
    with pytest.raises(BenchError, match="bias points"):
        gated.mean_capacitance(points, [4.0] * 4)


# ----------------------------------------------------------------------
# Rail table: a made-up run of two cells
# ----------------------------------------------------------------------

VDD = 1.8
COUNT = 2


def made_up_run(before=(0.0, 0.0), drop_edge=None):
    """Ctrl edges 300 ps after each input edge, a 1 pC sin^2 pulse over each, rails that follow L di/dt."""
    time = np.arange(0, gated.rail_stop() + 1e-12, 1e-12)
    on, off = gated.schedule()
    ctrl = np.zeros_like(time)
    for index, (start, end) in enumerate(zip(on, off)):
        if index != drop_edge:
            ctrl = np.where((time >= start + 300e-12) & (time < end + 300e-12), VDD, ctrl)
    current = 1e-9 + sum(sin2_pulse(time, start + 300e-12, 1e-12, 150e-12) for start in on)
    drop = gated.RAIL_L * np.gradient(current, time) + gated.RAIL_R * current
    virtual = [np.where(ctrl > 0, VDD, 0.0) for _ in range(COUNT)]
    for index, value in enumerate(before):
        for start in on:
            virtual[index] = np.where((time > start - 1e-9) & (time <= start), value, virtual[index])
    return {"time": time, "isupply": current, "v(vpwr)": VDD - drop, "v(vgnd)": drop, "v(ctrl)": ctrl,
            **{f"v(virtual{index})": virtual[index] for index in range(COUNT)}}


def write_run(folder, columns, stride=10):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])[::stride]
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in table)
    (folder / "rail.txt").write_text(" ".join(names) + "\n" + rows + "\n")


def test_made_up_run_gives_its_figures(tmp_path):
    write_run(tmp_path, made_up_run())
    columns = gated.read_rail(str(tmp_path), COUNT)
    found = gated.rail_figures("gu_case", columns, COUNT, gated.GATINGS["VV", "SLEEP"], VDD)
    for item in found["edges"]:
        assert item["charge_pc"] == pytest.approx(1.0, rel=1e-3)
        assert item["width_ps"] == pytest.approx(150.0, rel=1e-2)
        assert item["virtual_before_v"] == [0.0, 0.0]
    time, current = columns["time"], columns["isupply"]
    exact = np.max(np.abs(2 * gated.RAIL_L * np.gradient(current, time) + 2 * gated.RAIL_R * current)) * 1e3
    assert found["ctrl_rail_mv"] == pytest.approx(max(item["deviation_mv"] for item in found["edges"]))
    assert found["ctrl_rail_mv"] == pytest.approx(exact, rel=0.02)


def test_virtual_supply_not_discharged_fails(tmp_path):
    gating = gated.GATINGS["VV", "SLEEP"]
    for before, fails in (((0.0, 4.9e-3), False), ((5.1e-3, 0.0), True), ((0.0, -5.1e-3), True)):
        write_run(tmp_path, made_up_run(before))
        columns = gated.read_rail(str(tmp_path), COUNT)
        if fails:
            with pytest.raises(BenchError, match="did not start discharged"):
                gated.rail_figures("gu_case", columns, COUNT, gating, VDD)
        else:
            gated.rail_figures("gu_case", columns, COUNT, gating, VDD)


def test_footer_starts_from_its_virtual_ground_at_vdd(tmp_path):
    columns = made_up_run()
    for index in range(COUNT):
        columns[f"v(virtual{index})"] = np.where(columns["v(ctrl)"] > 0, 0.0, VDD)
    write_run(tmp_path, columns)
    found = gated.rail_figures("gu_case", gated.read_rail(str(tmp_path), COUNT), COUNT,
                               gated.GATINGS["EN", "VG"], VDD)
    assert found["edges"][0]["virtual_before_v"] == pytest.approx([VDD, VDD])


def test_probes_stand_for_more_cells(tmp_path):
    write_run(tmp_path, made_up_run(before=(1e-3, 2e-3)))
    columns = gated.read_rail(str(tmp_path), COUNT)
    gating = gated.GATINGS["VV", "SLEEP"]
    found = gated.rail_figures("gu_case", columns, COUNT, gating, VDD, cells=64)
    for item in found["edges"]:
        assert item["virtual_before_v"] == pytest.approx([1e-3] * 32 + [2e-3] * 32)
    with pytest.raises(BenchError, match="2 probes can't stand for 63 cells"):
        gated.rail_figures("gu_case", columns, COUNT, gating, VDD, cells=63)


@pytest.mark.parametrize("drop_edge", [0, 1])
def test_missing_ctrl_edge_fails(tmp_path, drop_edge):
    write_run(tmp_path, made_up_run(drop_edge=drop_edge))
    columns = gated.read_rail(str(tmp_path), COUNT)
    with pytest.raises(BenchError, match="edge after .* ns is missing"):
        gated.rail_figures("gu_case", columns, COUNT, gated.GATINGS["VV", "SLEEP"], VDD)


def test_cell_that_never_turns_on_fails(tmp_path):
    columns = made_up_run()
    columns["v(virtual1)"] = np.zeros_like(columns["time"])
    write_run(tmp_path, columns)
    with pytest.raises(BenchError, match="cell 1 .* did not turn on"):
        gated.rail_figures("gu_case", gated.read_rail(str(tmp_path), COUNT), COUNT,
                           gated.GATINGS["VV", "SLEEP"], VDD)


@pytest.mark.parametrize("name", ["v(vpwr)", "v(vgnd)", "v(ctrl)", "isupply", "v(virtual1)"])
def test_rail_table_without_a_waveform_fails(tmp_path, name):
    columns = made_up_run()
    del columns[name]
    write_run(tmp_path, columns)
    with pytest.raises(BenchError, match=re.escape(f"has no {name}")):
        gated.read_rail(str(tmp_path), COUNT)


def test_rail_table_missing_garbled_or_short_fails(tmp_path):
    with pytest.raises(BenchError, match="no rail.txt"):
        gated.read_rail(str(tmp_path), COUNT)
    columns = made_up_run()
    write_run(tmp_path, columns)
    lines = (tmp_path / "rail.txt").read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    (tmp_path / "rail.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="garbled"):
        gated.read_rail(str(tmp_path), COUNT)
    short = columns["time"] < gated.rail_stop() - 1e-9
    write_run(tmp_path, {name: wave[short] for name, wave in columns.items()})
    with pytest.raises(BenchError, match="stopped at"):
        gated.read_rail(str(tmp_path), COUNT)


def test_garbled_ngspice_output_fails():
    from gucap.spice import read_values
    with pytest.raises(SimulationError, match="garbled"):
        read_values("cap0 = 4.3x\n", ["cap0"])
    with pytest.raises(SimulationError, match="no cap1"):
        read_values("cap0 = 4.3\n", ["cap0", "cap1"])


# ----------------------------------------------------------------------
# Power bench entry
# ----------------------------------------------------------------------

RAIL = {"cells": 64, "virtual_net": "VV", "ctrl_rail_mv": 43.27, "ctrl_rail_at_ns": 32.913, "ctrl_rail_pct": 2.4,
        "charge_virtual_fc": 19.4, "virtual_cap_ff": 10.8, "charge_gate_fc": 3.2, "charge_inverter_fc": 5.8,
        "charge_estimate_pc": 1.817,
        "edges": [{"at_ns": at, "virtual_before_v": [3e-6, 4e-6], "charge_pc": 1.8475, "charge_error": -0.016,
                   "charge_agrees": True, "ldidt_mv": 46.7, "deviation_mv": 43.3, "ldidt_ratio": 1.08,
                   "ldidt_agrees": True} for at in (4.0, 32.0)]}


def signoff_environment(monkeypatch, tt, tmp_path, netlist_path):
    monkeypatch.setenv("SIGNOFF_HEADER", tt.header)
    monkeypatch.setenv("SIGNOFF_VDD", f"{tt.vdd:g}")
    monkeypatch.setenv("SIGNOFF_TEMP", f"{tt.temp:g}")
    monkeypatch.setenv("SIGNOFF_PROCESS", tt.process)
    monkeypatch.setenv("SIGNOFF_NETLIST", netlist_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_power_bench_of_a_passive_cell_is_unchanged(monkeypatch, tt, tmp_path, capsys):
    signoff_environment(monkeypatch, tt, tmp_path, os.path.join(ROOT, "build", "extracted", "gu_xdecap_8.spice"))
    monkeypatch.setattr(entry, "measure_startup", lambda dut, conditions, folder, ramp: (28.9 + ramp / 1e3, True))
    monkeypatch.setattr(entry, "ctrl_rail", lambda *args: pytest.fail("a passive cell has no Ctrl rail bench"))
    assert entry.main(["power", "gu_xdecap_8"]) == 0
    assert capsys.readouterr().out == "* 10 ns ramp: 28.9 ns\n* 10000 ns ramp: 38.9 ns\nstartup_ns = 38.9\n"


def test_power_bench_of_a_gated_cell_prints_its_ctrl_rail(monkeypatch, tt, tmp_path, capsys):
    signoff_environment(monkeypatch, tt, tmp_path, os.path.join(ROOT, "cells", "gu_gdecap_12.spice"))
    monkeypatch.setattr(entry, "measure_startup", lambda dut, conditions, folder, ramp: (0.5, True))
    monkeypatch.setattr(entry, "ctrl_rail", lambda dut, conditions, folder: RAIL)
    assert entry.main(["power", "gu_gdecap_12"]) == 0
    out = capsys.readouterr().out
    assert re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE) == [("startup_ns", "0.5"), ("ctrl_rail_pct", "2.4")]
    assert all(line.startswith("*") for line in out.splitlines() if " = " not in line)
    assert out.count("VV before the edge (mV) 0.003 0.004") == 2
    assert "charge 1.8475 pC against 1.8170 pC estimated (-1.6%, within 10%)" in out
    assert "L di/dt estimate 46.70 mV against 43.30 mV measured (ratio 1.080, within a factor of 1.5)" in out


def test_power_bench_fails_when_the_ctrl_rail_fails(monkeypatch, tt, tmp_path, capsys):
    signoff_environment(monkeypatch, tt, tmp_path, os.path.join(ROOT, "cells", "gu_gdecap_12.spice"))
    monkeypatch.setattr(entry, "measure_startup", lambda dut, conditions, folder, ramp: (0.5, True))

    def failing(dut, conditions, folder):
        raise BenchError("gu_gdecap_12: cell 3 holds its virtual rail at 25.2 mV")

    monkeypatch.setattr(entry, "ctrl_rail", failing)
    assert entry.main(["power", "gu_gdecap_12"]) == 1
    assert "cell 3 holds its virtual rail" in capsys.readouterr().err
