# ======================================================================
# test_channel.py  channel resistance and the R_eff hand check
# ======================================================================

import math
import os

import numpy as np
import pytest

from conftest import ROOT
from gucap.bench import channel, netlist
from gucap.bench.netlist import BenchError, Device
from gucap.spice import SimulationError

KIT_DECAP = "sky130_fd_sc_hd__decap_8"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
BENCH_FREQ = 1e6 * 10 ** (np.arange(87) / 20)

# as printed for the kit decap; the pfet's current leaves its drain, so id0 is negative
CHANNEL_TEXT = """id0 = -7.96877e-07
id1 = 2.281918e-06
 BSIM4v5 models (Berkeley Short Channel IGFET Model-4)
      model  xc0:phighvt_model.35
       toxe              4.23e-09
     epsrox                   3.9
 BSIM4v5 models (Berkeley Short Channel IGFET Model-4)
      model   xc1:nshort_model.35
       toxe             4.148e-09
     epsrox                   3.9
"""

DECAP_DEVICES = [Device("xdut.x0", PFET, "vpwr", "0", "vpwr", "vpwr", 0.87, 2.89),
                 Device("xdut.x1", NFET, "0", "vpwr", "0", "0", 0.55, 2.89)]


@pytest.fixture(scope="module")
def kit_decap(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reff_check")
    nqs = netlist.own_conditions("tt", 1.8, 25, str(folder / "headers"), "nqs")
    dut = netlist.netlist_dut(os.path.join(ROOT, "build", "extracted", KIT_DECAP + ".spice"), KIT_DECAP, 8)
    return channel.reff_check(dut, nqs, str(folder))


def line(resistance, capacitance_ff):
    return {"r_ch_ohm": resistance, "c_channel_ff": capacitance_ff}


# ----------------------------------------------------------------------
# Hand check against the NQS bench (ngspice)
# ----------------------------------------------------------------------

def test_kit_decap_reff_against_hand_channels(kit_decap):
    assert [device["model"] for device in kit_decap["devices"]] == [PFET, NFET]
    assert kit_decap["rest_ff"] > 0
    assert channel.within(kit_decap["reff_nqs_ohm"], kit_decap["reff_hand_ohm"], channel.REFF_LIMIT)
    assert kit_decap["reff_hand_agrees"]


def test_hand_reff_with_channels_doubled_fails(kit_decap):
    doubled = [{**device, "r_ch_ohm": 2 * device["r_ch_ohm"]} for device in kit_decap["devices"]]
    hand = channel.hand_reff(doubled, kit_decap["ceff_nqs_ff"], kit_decap["sweep_hz"])
    assert not channel.within(kit_decap["reff_nqs_ohm"], hand, channel.REFF_LIMIT)


def test_reff_check_refuses_shipped_cards(tmp_path):
    shipped = netlist.own_conditions("tt", 1.8, 25, str(tmp_path / "headers"))
    dut = netlist.netlist_dut(os.path.join(ROOT, "build", "extracted", KIT_DECAP + ".spice"), KIT_DECAP, 8)
    with pytest.raises(BenchError, match="NQS"):
        channel.reff_check(dut, shipped, str(tmp_path / "run"))


# ----------------------------------------------------------------------
# Distributed line and hand R_eff
# ----------------------------------------------------------------------

def test_line_low_frequency_real_part_is_a_twelfth():
    admittance = channel.line_admittance(2 * math.pi * 1e3, 21911.0, 13.2e-15)
    assert (1 / admittance).real == pytest.approx(21911.0 / 12, rel=1e-3)


def test_line_without_resistance_is_a_lumped_capacitor():
    omega = 2 * math.pi * BENCH_FREQ
    assert channel.line_admittance(omega, 0.0, 13.2e-15) == pytest.approx(1j * omega * 13.2e-15, rel=1e-12)


def test_hand_reff_weights_each_branch_by_its_charge():
    # a short line of R/12 = 10 ohm and 10 fF beside 10 fF with no resistance:
    # R_eff = 10 ohm (10 fF / 20 fF)^2 = 2.5 ohm
    assert channel.hand_reff([line(120.0, 10.0)], 20.0, BENCH_FREQ) == pytest.approx(2.5, rel=5e-3)
    with pytest.raises(BenchError, match="more than the cell"):
        channel.hand_reff([line(120.0, 10.0)], 9.0, BENCH_FREQ)


@pytest.mark.parametrize("ratio, agrees", [(1.151, False), (1.149, True), (0.851, True), (0.849, False)])
def test_within_limit_on_each_side(ratio, agrees):
    assert channel.within(1642.0, 1642.0 * ratio, channel.REFF_LIMIT) is agrees


def test_within_refuses_a_measurement_that_is_not_positive():
    with pytest.raises(BenchError):
        channel.within(0.0, 1642.0, channel.REFF_LIMIT)


# ----------------------------------------------------------------------
# Readers and device bias
# ----------------------------------------------------------------------

def test_reader_takes_the_printed_values():
    pfet, nfet = channel.read_channels(CHANNEL_TEXT, DECAP_DEVICES)
    assert nfet["r12_ohm"] == pytest.approx(0.05 / 2.281918e-06 / 12, rel=1e-9)
    assert pfet["c_channel_ff"] == pytest.approx(3.9 * 8.8541878e-12 / 4.23e-9 * 0.87 * 2.89 * 1e3, rel=1e-9)


@pytest.mark.parametrize("old, new, message", [
    ("id1 = 2.281918e-06\n", "", "no id1"),
    ("id1 = 2.281918e-06", "id1 = 2.28e-06x", "garbled"),
    ("id1 = 2.281918e-06", "id1 = -2.281918e-06", "against its bias"),
    ("       toxe             4.148e-09\n", "", "no toxe for xc1"),
    ("     epsrox                   3.9\n", "     epsrox                   n/a\n", "garbled showmod"),
])
def test_reader_fails_on_a_missing_or_garbled_value(old, new, message):
    text = CHANNEL_TEXT.replace(old, new, 1)
    assert text != CHANNEL_TEXT
    with pytest.raises(SimulationError, match=message):
        channel.read_channels(text, DECAP_DEVICES)


def test_deck_biases_each_device_from_its_rails():
    conditions = netlist.Conditions("tt", 1.8, 25, "header.spice", "nqs")
    text = channel.channel_deck(DECAP_DEVICES, conditions)
    assert "Vd0 d0 0 1.75\nxc0 d0 0 vpwr vpwr " + PFET in text
    assert "Vd1 d1 0 0.05\nxc1 d1 vpwr 0 0 " + NFET in text


@pytest.mark.parametrize("device, message", [
    (Device("xdut.x5", NFET, "vpwr", "vpwr", "vpwr", "0", 0.55, 2.89), "own diffusion"),
    (Device("xdut.x6", NFET, "0", "xdut.x", "0", "0", 0.55, 2.89), "internal net xdut.x"),
    (Device("xdut.x7", NFET, "0", "vpwr", "xdut.y", "0", 0.55, 2.89), "not both on one rail"),
    (Device("xdut.x8", PFET, "vpwr", "0", "vpwr", "xdut.nw", 0.87, 2.89), "body on the internal net"),
    (Device("xdut.x9", PFET, "0", "vpwr", "0", "vpwr", 0.87, 2.89), "is off"),
])
def test_device_that_is_no_mos_capacitor_fails_by_name(device, message):
    with pytest.raises(BenchError, match=f"{device.name}.*{message}"):
        channel.channel_bias(device)
