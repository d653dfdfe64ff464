# ======================================================================
# test_bench.py  cell measurements against hand values and readers
# ======================================================================

import dataclasses
import math
import os
import re

import numpy as np
import pytest

from conftest import CASES, ROOT, made_up_kit
from gucap import cells, junction
from gucap.devices import Layout
from gucap.bench import entry, figures, netlist, smallsignal, transient
from gucap.bench.netlist import BenchError
from gucap.spice import SimulationError, read_values

EPSILON_0 = 8.854e-12
OXIDE_K = 3.9


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    return netlist.own_conditions("tt", 1.8, 25, str(tmp_path_factory.mktemp("headers")))


def extracted(cell):
    return netlist.cell_dut(cell, os.path.join(ROOT, "build", "extracted", cell + ".spice"))


def case(name, state=()):
    return netlist.netlist_dut(os.path.join(CASES, name + ".spice"), name, 8, state)


# ----------------------------------------------------------------------
# Hand values and second simulations (ngspice)
# ----------------------------------------------------------------------

def test_series_rc_case_reads_its_values(tt, tmp_path):
    # 1 kohm in series with 10 fF: R_eff 1000 ohm, C_eff 10 fF, step time constant 10 ps
    dut = case("gu_case_rc")
    ac = smallsignal.measure_ac(dut, tt, str(tmp_path / "ac"))
    step = smallsignal.measure_step(dut, tt, str(tmp_path / "step"))
    assert ac["ceff_ac_ff"] == pytest.approx(10.0, rel=1e-3)
    assert ac["ceff_1g_ff"] == pytest.approx(10.0 / (1 + (2 * math.pi * 1e9 * 1e3 * 10e-15) ** 2), rel=1e-3)
    assert ac["reff_ohm"] == pytest.approx(1000.0, rel=1e-3)
    assert step["ceff_step_ff"] == pytest.approx(10.0, rel=1e-3)
    assert step["step_tau_ps"] == pytest.approx(10.0, rel=2e-2)


def toxe(model):
    root = os.path.join(os.environ["PDK_ROOT"], os.environ.get("PDK", "sky130A"), "libs.tech", "combined")
    with open(os.path.join(root, "continuous", "models_fet.spice")) as handle:
        text = handle.read()
    start = re.search(rf"^\.subckt\s+{model}\s", text, re.MULTILINE).start()
    return float(re.search(r"toxe\s*=\s*([\d.eE+-]+)", text[start:]).group(1))


def test_ceff_against_oxide_capacitance(tt, tmp_path):
    # in the on-state X sits on VPWR and Y on VGND; the aid devices then
    # have no voltage across them, so only the main fingers count
    dut = extracted("gu_xdecap_8")
    on_state = {"xdut.x": "vpwr", "xdut.y": "0"}
    total = 0.0
    for device in dut.devices():
        gate, source = (on_state.get(n, n) for n in (device.gate, device.source))
        if gate != source:
            cox = OXIDE_K * EPSILON_0 / toxe(device.model)
            total += cox * device.width * device.length * 1e-12
    assert total * 1e15 == pytest.approx(23.9, abs=0.1)
    measured = smallsignal.measure_ac(dut, tt, str(tmp_path / "ac"))["ceff_ac_ff"]
    assert measured == pytest.approx(total * 1e15, rel=0.25)


def test_both_modes_of_gu_xdecap_8_at_one_point(tt, tmp_path):
    # 12.39 fF with 1 pA into X and out of Y, 12.85 fF the other way
    ac = smallsignal.measure_ac(extracted("gu_xdecap_8"), tt, str(tmp_path / "ac"))
    assert ac["ceff_1g_ff"] == pytest.approx(12.39, rel=0.01)
    assert ac["ceff_1g_ff"] * (1 + ac["ceff_1g_mode_pct"] / 100) == pytest.approx(12.85, rel=0.01)
    into_high, into_low = (read_values(open(tmp_path / "ac" / label / "run.log").read(), ["cap_1g"])["cap_1g"]
                           for label, _ in smallsignal.MODES)
    assert into_high < into_low


def test_cell_held_in_its_off_state_fails(tt, tmp_path):
    dut = case("gu_case_offstate", [("X", "Y")])
    with pytest.raises(BenchError, match="gu_case_offstate is not in its on-state"):
        smallsignal.measure_ac(dut, tt, str(tmp_path / "ac"))


@pytest.mark.xfail(strict=True, reason="listed miss on signoff/pending (check:step_tau_gu_xdecap_8): the step's "
                                       "time constant is 16% above R_eff C_eff")
def test_step_time_constant_against_reff_ceff(tt, tmp_path):
    dut = extracted("gu_xdecap_8")
    ac = smallsignal.measure_ac(dut, tt, str(tmp_path / "ac"))
    step = smallsignal.measure_step(dut, tt, str(tmp_path / "step"))
    assert step["step_tau_ps"] == pytest.approx(ac["reff_ohm"] * ac["ceff_ac_ff"] * 1e-3, rel=0.15)


@pytest.mark.parametrize("sites", [8])
def test_final_droop_against_equation_4_4(tt, tmp_path, sites):
    # C_switched is the charge that inv_2 and its load draw from an ideal
    # supply over VDD, so it holds the driver's own gate and junction charge
    fill = figures.fill_figures(sites, "extracted", tt, str(tmp_path / "fill"))
    switched = transient.switched_capacitance(tt, str(tmp_path / "supply"), fill["load_ff"])
    assert switched > fill["load_ff"]
    dut = extracted("gu_xdecap_8")
    own = transient.measure_droop(dut, tt, str(tmp_path / "cell"), fill["load_ff"])
    ceff = smallsignal.measure_ac(dut, tt, str(tmp_path / "ac"))["ceff_ac_ff"]
    for capacitance, final in ((ceff, own["droop_final_v"]), (fill["ceff_ac_ff"], fill["droop_final_v"])):
        expected = capacitance / (capacitance + switched) * tt.vdd
        assert final == pytest.approx(expected, rel=0.02)


def lowpass_peak(vdd, top, tau, edge, hold):
    """Peak of a first-order RC low-pass driven by the trapezoidal rail pulse."""
    slope = (top - vdd) / edge
    overshoot = (1 - math.exp(-edge / tau)) * math.exp(-hold / tau)
    return top - slope * tau * math.log(1 + overshoot)


def test_stress_lag_against_hand_rc(tt, tmp_path):
    # 1 kohm and 100 fF: the nfet's gate trails the rail with tau = 100 ps
    stress = transient.measure_stress(case("gu_case_lag"), tt, str(tmp_path / "lag"), 100e-12)
    expected = lowpass_peak(tt.vdd, transient.PULSE_V, 100e-12, transient.PULSE_EDGE, 100e-12)
    lag = transient.PULSE_V - stress["vox_peak_v"]
    assert lag == pytest.approx(transient.PULSE_V - expected, rel=0.02)
    assert stress["vox_device"].endswith(" gs")


def test_kit_fill_stress_ratio_against_itself(tt, tmp_path):
    fill = figures.fill_figures(8, "extracted", tt, str(tmp_path / "fill"))
    again = transient.measure_stress_holds(netlist.fill_dut(8, "extracted"), tt, str(tmp_path / "again"))
    assert figures.stress_ratio(again["vox_peak_v"], fill["vox_peak_v"]) == 1.0
    for label, _ in transient.PULSE_HOLDS:
        assert fill[f"vox_{label}_v"] == pytest.approx(transient.PULSE_V, abs=1e-3)


def test_stress_ratio_sense(tt, tmp_path):
    # a gate behind 1 Mohm and 100 fF lags even the 10 ns hold, a gate on the rail does not
    slow = transient.measure_stress_holds(case("gu_case_slow_gate"), tt, str(tmp_path / "slow"))
    rail = transient.measure_stress_holds(case("gu_case_rail_gate"), tt, str(tmp_path / "rail"))
    assert slow["vox_hold"] == "10 ns" and slow["vox_peak_v"] < 2.2
    assert rail["vox_peak_v"] == pytest.approx(transient.PULSE_V, abs=1e-3)
    assert figures.stress_ratio(slow["vox_peak_v"], rail["vox_peak_v"]) < 1
    assert figures.stress_ratio(rail["vox_peak_v"], slow["vox_peak_v"]) > 1


def gated_case(name):
    return netlist.netlist_dut(os.path.join(CASES, name + ".spice"), name, 12, [("VV", "SLEEP")], {"Ctrl": "vpwr"})


def test_stress_ratio_sense_of_a_header_gate(tt, tmp_path):
    # a header gate held by the inverter alone is coupled past VGND on the
    # pulse's falling edge, one tied to the virtual supply by the gated NMOS is not
    fill = transient.measure_stress_holds(netlist.fill_dut(12, "schematic"), tt, str(tmp_path / "fill"))
    weak = transient.measure_stress_holds(gated_case("gu_case_header_weak"), tt, str(tmp_path / "weak"))
    firm = transient.measure_stress_holds(gated_case("gu_case_header_firm"), tt, str(tmp_path / "firm"))
    assert figures.stress_ratio(weak["vox_peak_v"], fill["vox_peak_v"]) > 1.05
    assert figures.stress_ratio(firm["vox_peak_v"], fill["vox_peak_v"]) <= 1.01
    assert figures.stress_ratio(weak["vox_peak_v"], firm["vox_peak_v"]) > 1
    assert figures.stress_ratio(firm["vox_peak_v"], weak["vox_peak_v"]) < 1
    assert weak["vox_device"] in ("xdut.xh0 gd", "xdut.xh1 gd")


@pytest.fixture(scope="module")
def fill_8(tt, tmp_path_factory):
    return figures.fill_figures(8, "extracted", tt, str(tmp_path_factory.mktemp("fill_8")))


@pytest.mark.parametrize("name, sense", [("gu_case_cap_double", 1), ("gu_case_cap_half", -1)])
def test_droop_gain_sense(tt, tmp_path, fill_8, name, sense):
    dut = case(name)
    ratio = smallsignal.measure_ac(dut, tt, str(tmp_path / "ac"))["ceff_ac_ff"] / fill_8["ceff_ac_ff"]
    assert ratio == pytest.approx(2.0 if sense > 0 else 0.5, rel=0.1)
    gain = figures.droop_against(dut, fill_8, tt, str(tmp_path / "droop"))["droop_gain_mv"]
    assert gain * sense > 10


def test_kit_fill_publishes_its_switched_capacitance(tt, tmp_path, fill_8):
    switched = transient.switched_capacitance(tt, str(tmp_path / "supply"), fill_8["load_ff"])
    assert fill_8["droop_csw_ff"] == pytest.approx(switched, rel=1e-9)
    assert fill_8["droop_csw_ratio"] == pytest.approx(switched / fill_8["ceff_ac_ff"], rel=1e-9)
    assert fill_8["droop_csw_ratio"] > figures.DROOP_LOAD


def test_density_ratio_sense(tt, tmp_path, fill_8):
    dut = case("gu_case_cap_double")
    ac = smallsignal.measure_ac(dut, tt, str(tmp_path / "ac"))
    assert figures.density_ratio(ac, fill_8, dut.area_um2, fill_8["area_um2"]) == pytest.approx(2.0, rel=0.1)


def test_startup_without_aid_is_slow(tt, tmp_path):
    dut = case("gu_xdecap_8_noaid", [("X", "Y")])
    runs = [transient.measure_startup(dut, tt, str(tmp_path / f"ramp_{ramp:g}"), ramp) for ramp in transient.RAMPS_NS]
    assert transient.worst_startup(runs)[0] > 1000


def test_leakage_bench_against_hand_calculation(tt, tmp_path):
    # 1.8 V over 1 Gohm from VPWR and 2 Gohm from VPB: 2.7 nA in all
    dut = netlist.netlist_dut(os.path.join(CASES, "gu_case_leak.spice"), "gu_case_leak", 8)
    assert smallsignal.measure_leakage(dut, tt, str(tmp_path / "leak")) == pytest.approx(2.7e-9, rel=1e-3)


def test_nwell_junction_against_its_model_card(tmp_path):
    hot = netlist.own_conditions("tt", 1.8, 100, str(tmp_path / "headers"))
    dut = extracted("gu_xdecap_8")
    assert dut.nwell == junction.Share(5.2072, 3.68)
    expected = junction.hand_current(dut.nwell, 100, junction.model_card())
    assert expected > 1e-13
    assert smallsignal.measure_leakage(dut, hot, str(tmp_path / "leak")) == pytest.approx(expected, rel=0.1)


def test_junction_in_the_leakage_bench_of_a_decap_only(tt):
    decap, template = extracted("gu_xdecap_8"), extracted("gu_fill_3")
    assert "Xnwell" not in smallsignal.ac_deck(decap, tt) and "Xnwell" not in smallsignal.step_deck(decap, tt)
    assert "Xnwell 0 vpwr" in smallsignal.leakage_deck(decap, tt, 1.8)
    assert "Xnwell 0 vpwr" in smallsignal.ac_deck(template, tt)
    assert netlist.fill_dut(16, "extracted").nwell == junction.Share(10.4144, 7.36)


def test_default_gmin_swamps_the_junction_and_is_refused(tt, tmp_path):
    dut = extracted("gu_xdecap_8")
    text = netlist.simulate(str(tmp_path / "default"), dut, smallsignal.leakage_deck(dut, tt, 1.8, 1e-12))
    assert read_values(text, ["ileak"])["ileak"] > 1e-12
    with pytest.raises(BenchError, match="gmin"):
        smallsignal.measure_leakage(dut, tt, str(tmp_path / "refused"), gmin=1e-12)


def test_startup_time_step_halved(tmp_path):
    # the fastest cell at its slowest point, where the step matters most
    cold = netlist.own_conditions("ss", 1.6, -40, str(tmp_path / "headers"))
    dut = extracted("gu_xdecap_pp_8")
    coarse, settled = transient.measure_startup(dut, cold, str(tmp_path / "coarse"), 10.0)
    fine, _ = transient.measure_startup(dut, cold, str(tmp_path / "fine"), 10.0,
                                        tmax_ns=transient.STARTUP_TMAX_NS / 2)
    assert settled and coarse > 0.05
    assert abs(coarse - fine) < max(0.02 * fine, 0.010)


def test_ramp_plain_capacitor_reads_its_value(tt, tmp_path):
    # 50 fF behind 10 ohm: the 0.5 ps lag costs 0.05% of the average
    ramp = transient.measure_ramp(case("gu_case_ramp_cap"), tt, str(tmp_path / "cap"))
    assert ramp["ramp_cavg_ff"] == pytest.approx(50.0, rel=0.02)


def test_ramp_series_rc_slope_against_hand_value(tt, tmp_path):
    # 100 ohm and 30 fF, tau 3 ps as in the kit's decaps: 0.364 s / R
    resistance, capacitance, tau = 100.0, 30e-15, 3e-12
    slope = transient.FALL_SHARE * tt.vdd / transient.FALL_TIME
    ramp = transient.measure_ramp(case("gu_case_ramp_rc"), tt, str(tmp_path / "rc"))
    hand = 0.8 * capacitance * slope / (tau * math.log(9))
    assert hand == pytest.approx(0.364 * slope / resistance, rel=1e-3)
    assert ramp["ramp_slope_a_per_s"] == pytest.approx(hand, rel=0.01)
    assert ramp["ramp_cavg_ff"] == pytest.approx(30.0 * (1 - tau / transient.FALL_TIME), rel=1e-3)


def test_ramp_of_a_constant_current_fails(tt, tmp_path):
    with pytest.raises(BenchError, match="never rises"):
        transient.measure_ramp(case("gu_case_ramp_flat"), tt, str(tmp_path / "flat"))


def test_ramp_time_step_halved(tt, tmp_path):
    # the narrowest kit fill moves most, because its wiring capacitance
    # draws a tenth of the peak within the first step
    fill = netlist.fill_dut(3, "extracted")
    coarse = transient.measure_ramp(fill, tt, str(tmp_path / "coarse"))
    fine = transient.measure_ramp(fill, tt, str(tmp_path / "fine"), tmax=transient.FALL_TMAX / 2)
    for key in ("ramp_cavg_ff", "ramp_slope_a_per_s"):
        assert fine[key] == pytest.approx(coarse[key], rel=2e-3)


def test_oxide_split_against_the_peak_of_each_hold(tt, tmp_path):
    # X2 and X5 of gu_xdecap_8 list their supply terminal as the drain
    dut = extracted("gu_xdecap_8")
    stress = transient.measure_stress_holds(dut, tt, str(tmp_path / "stress"))
    for label, _ in transient.PULSE_HOLDS:
        held = [stress[f"{key[:-2]}_{label}_v"] for key in transient.OXIDE_SPLIT]
        assert max(held) == stress[f"vox_{label}_v"]
    assert max(stress[key] for key in transient.OXIDE_SPLIT) == stress["vox_peak_v"]
    assert stress["vox_gs_p_v"] == pytest.approx(transient.PULSE_V, abs=1e-3)
    assert stress["vox_gd_p_v"] > transient.PULSE_V + 0.05
    assert stress["vox_device"].endswith(" gd")


def test_oxide_split_of_an_nfet_only_case(tt, tmp_path):
    stress = transient.measure_stress(case("gu_case_lag"), tt, str(tmp_path / "lag"), 100e-12)
    assert stress["vox_gs_n_v"] == stress["vox_gd_n_v"] == stress["vox_peak_v"]
    assert "vox_gs_p_v" not in stress and "vox_gd_p_v" not in stress


def test_kit_fill_and_decap_carry_the_ramp(tt, tmp_path, fill_8, monkeypatch, capsys):
    # the bench prints the kit fill's own run, so its figures match the fixture's
    for key in figures.RAMP_FIGURES + transient.OXIDE_SPLIT:
        assert fill_8[key] > 0
    assert fill_8["ramp_slope_a_per_s"] > 1e5
    monkeypatch.setenv("SIGNOFF_HEADER", tt.header)
    monkeypatch.setenv("SIGNOFF_VDD", f"{tt.vdd:g}")
    monkeypatch.setenv("SIGNOFF_TEMP", f"{tt.temp:g}")
    monkeypatch.setenv("SIGNOFF_PROCESS", tt.process)
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(ROOT, "build", "extracted", "gu_xdecap_8.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert entry.main(["cell", "gu_xdecap_8"]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.MULTILINE))
    assert list(printed) == figures.TB_FIGURES + figures.TB_DECAP_FIGURES
    for key in figures.RAMP_FIGURES:
        assert float(printed[f"fill_{key}"]) == pytest.approx(fill_8[key], rel=1e-5)
    assert 0 < float(printed["ramp_slope_a_per_s"]) < fill_8["ramp_slope_a_per_s"]
    assert 0 < float(printed["ramp_cavg_ff"]) < fill_8["ramp_cavg_ff"]


# ----------------------------------------------------------------------
# Readers and the worst, least and greatest
# ----------------------------------------------------------------------

def test_fit_recovers_a_series_rc():
    freq = np.logspace(6, np.log10(2e10), 87)
    admittance = 1 / (1000 + 1 / (2j * math.pi * freq * 20e-15))
    resistance, capacitance = smallsignal.fit_series_rc(freq, admittance)
    assert resistance == pytest.approx(1000, rel=1e-6)
    assert capacitance == pytest.approx(20e-15, rel=1e-6)
    band = np.logspace(7, 8, 10)
    smallsignal.fit_series_rc(band, 1 / (1000 + 1 / (2j * math.pi * band * 20e-15)))
    with pytest.raises(BenchError, match="only 9 AC points"):
        smallsignal.fit_series_rc(band[:9], 1 / (1000 + 1 / (2j * math.pi * band[:9] * 20e-15)))
    with pytest.raises(BenchError, match="not positive"):
        smallsignal.fit_series_rc(freq, admittance.conj())


def test_step_figures_of_an_exponential():
    time = np.concatenate([[0, 0.5e-9], smallsignal.STEP_AT + np.linspace(0, smallsignal.STEP_SPAN, 20001)])
    after = np.clip(time - smallsignal.STEP_AT, 0, None)
    current = 1e-12 + np.where(time > smallsignal.STEP_AT, smallsignal.STEP_V / 5000 * np.exp(-after / 100e-12), 0)
    capacitance, tau = smallsignal.step_figures(time, current)
    assert capacitance == pytest.approx(20e-15, rel=1e-3)
    assert tau == pytest.approx(100e-12 - smallsignal.STEP_EDGE / 2, rel=1e-2)
    with pytest.raises(BenchError, match="stopped"):
        smallsignal.step_figures(time[:-100], current[:-100])
    with pytest.raises(BenchError, match="before the step"):
        smallsignal.step_figures(time[3:], current[3:])
    with pytest.raises(BenchError, match="charge"):
        smallsignal.step_figures(time, -current)


def test_agreement_and_its_zero():
    assert figures.agree_pct(26.0, 25.0) == pytest.approx(4.0)
    assert figures.agree_pct(24.0, 25.0) == pytest.approx(4.0)
    with pytest.raises(BenchError, match="10 MHz"):
        figures.agree_pct(1.0, 0.0)


def test_density_ratio_takes_the_lower_in_both_orders():
    fill = {"ceff_ac_ff": 30.0, "ceff_1g_ff": 30.0}
    low_at_1g = {"ceff_ac_ff": 27.0, "ceff_1g_ff": 12.0}
    low_at_10m = {"ceff_ac_ff": 12.0, "ceff_1g_ff": 27.0}
    assert figures.density_ratio(low_at_1g, fill, 10.0, 10.0) == pytest.approx(0.4)
    assert figures.density_ratio(low_at_10m, fill, 10.0, 10.0) == pytest.approx(0.4)
    assert figures.density_ratio({"ceff_ac_ff": 30.0, "ceff_1g_ff": 30.0}, fill, 5.0, 10.0) == pytest.approx(2.0)
    with pytest.raises(BenchError, match="kit fill"):
        figures.density_ratio(low_at_1g, {"ceff_ac_ff": 30.0, "ceff_1g_ff": 0.0}, 10.0, 10.0)


def test_switched_ratio_over_the_kit_fill_ceff():
    # 6.48 fF switched against a kit fill of 34.8 fF
    assert figures.switched_ratio(6.48, 34.8) == pytest.approx(0.186207, rel=1e-5)
    with pytest.raises(BenchError, match="kit fill's C_eff"):
        figures.switched_ratio(6.48, 0.0)


def test_decap_carries_the_switched_capacitance_of_its_kit_fill(monkeypatch):
    fill = {"vox_peak_v": 4.2, "droop_mv": 300.0, "load_ff": 3.48, "ceff_ac_ff": 34.8, "droop_csw_ff": 6.48,
            "droop_csw_ratio": 6.48 / 34.8, "ramp_slope_a_per_s": 2e5, "ramp_cavg_ff": 33.0}
    monkeypatch.setattr(figures, "measure_stress_holds", lambda dut, conditions, folder: {"vox_peak_v": 3.9})
    monkeypatch.setattr(figures, "measure_droop", lambda dut, conditions, folder, load_ff: {"droop_mv": 250.0})
    monkeypatch.setattr(figures, "measure_ramp", lambda dut, conditions, folder: {"ramp_cavg_ff": 20.0})
    found = figures.decap_figures(None, fill, None, "unused")
    assert (found["droop_csw_ff"], found["droop_csw_ratio"]) == (6.48, pytest.approx(0.186207, rel=1e-5))
    del fill["droop_csw_ratio"]
    with pytest.raises(KeyError, match="droop_csw_ratio"):
        figures.decap_figures(None, fill, None, "unused")


def test_worst_hold_in_both_orders():
    low, high = {"vox_peak_v": 3.79}, {"vox_peak_v": 4.30}
    assert transient.worst_hold({"100ps": low, "10ns": high}) == "10ns"
    assert transient.worst_hold({"10ns": high, "100ps": low}) == "10ns"
    assert transient.worst_hold({"1ns": high, "100ps": low}) == "1ns"
    assert transient.worst_hold({"10ns": dict(high), "1ns": dict(high)}) == "1ns"
    with pytest.raises(BenchError, match="no pulse"):
        transient.worst_hold({})


def test_worst_oxide_voltage_in_both_orders():
    low, high = (3.1, "xdut.x0", "gs"), (3.8, "xdut.x5", "gd")
    assert transient.worst_peak([low, high]) == high
    assert transient.worst_peak([high, low]) == high


def test_oxide_peaks_read_gate_against_source_and_drain():
    waves = {"v(vpwr)": np.array([1.8, 4.2, 4.2, 1.8, 1.8]),
             "v(xdut.x)": np.array([1.8, 2.5, 3.0, 2.0, 1.8]),
             "v(xdut.y)": np.array([0.0, 1.4, 0.4, -0.8, 0.0])}
    devices = [netlist.Device("p", "sky130_fd_pr__pfet_01v8_hvt", "vpwr", "xdut.y", "xdut.x", "vpwr", 1, 1),
               netlist.Device("n", "sky130_fd_pr__nfet_01v8", "xdut.y", "xdut.x", "0", "0", 1, 1)]
    found = transient.oxide_peaks(devices, waves)
    peaks = {(name, terminal): value for value, name, terminal in found}
    assert len(found) == len(peaks) == 4
    assert peaks["p", "gd"] == pytest.approx(3.8)
    assert peaks["p", "gs"] == pytest.approx(2.8)
    assert peaks["n", "gs"] == pytest.approx(3.0)
    assert peaks["n", "gd"] == pytest.approx(2.8)
    with pytest.raises(BenchError, match="no waveform"):
        transient.oxide_peaks([netlist.Device("q", "m", "xdut.z", "xdut.x", "0", "0", 1, 1)], waves)


def test_worst_startup_in_both_orders():
    assert transient.worst_startup([(28.9, True), (239.3, True)]) == (239.3, True)
    assert transient.worst_startup([(239.3, True), (28.9, True)]) == (239.3, True)
    with pytest.raises(BenchError, match="no start-up"):
        transient.worst_startup([])


def test_worst_startup_takes_the_unsettled_run_in_both_orders():
    off, on = (3010.0, False), (239.3, True)
    assert transient.worst_startup([off, on]) == off
    assert transient.worst_startup([on, off]) == off
    assert transient.worst_startup([(28.9, True), on, off]) == off
    assert transient.worst_startup([off, (28.9, True), on]) == off


def test_worst_startup_tie_goes_to_the_unsettled_run():
    off, on = (3010.0, False), (3010.0, True)
    assert transient.worst_startup([off, on]) == off
    assert transient.worst_startup([on, off]) == off


def test_pulse_top_just_past_limit():
    transient.check_pulse_top(np.array([1.8, transient.PULSE_V - 0.9e-6, 1.8]))
    with pytest.raises(BenchError, match="never reached its top"):
        transient.check_pulse_top(np.array([1.8, transient.PULSE_V - 1.1e-6, 1.8]))


def startup_waves(x_final=1.8, y_final=0.0, x_on=50e-9, y_on=60e-9, stop=100e-9):
    time = np.linspace(0, stop, 1001)
    supply = np.clip(time / 20e-9, 0, 1) * 1.8
    x = np.where(time < x_on, 0.2, x_final)
    y = np.where(time < y_on, 1.7, y_final)
    return np.column_stack([time, supply, x, y])


def test_startup_band_edge_just_past_limit():
    assert transient.startup_ns(startup_waves(x_final=1.621), 1.8, 100)[0] is not None
    assert transient.startup_ns(startup_waves(x_final=1.619), 1.8, 100)[0] is None
    assert transient.startup_ns(startup_waves(y_final=0.179), 1.8, 100)[0] is not None
    assert transient.startup_ns(startup_waves(y_final=0.181), 1.8, 100)[0] is None
    with pytest.raises(BenchError, match="pairs"):
        transient.startup_ns(startup_waves()[:, :3], 1.8, 100)


def residue_waves(settle_ns):
    """VPWR passing 90% at 18 ns, Y low from 5 ns and X crossing its band edge at settle_ns."""
    time = np.linspace(0, 100e-9, 1001)
    supply = np.clip(time / 20e-9, 0, 1) * 1.8
    x = np.clip((time - (settle_ns - 9.0) * 1e-9) / 10e-9, 0, 1) * 1.8
    y = np.where(time < 5e-9, 1.7, 0.0)
    return np.column_stack([time, supply, x, y])


def test_startup_below_zero_just_past_one_time_step():
    step = transient.STARTUP_TMAX_NS
    value, t90 = transient.startup_ns(residue_waves(18.0 + 0.5), 1.8, 100)
    assert value == pytest.approx(0.5, abs=1e-6) and t90 == pytest.approx(18e-9)
    assert transient.startup_ns(residue_waves(18.0 - 0.99 * step), 1.8, 100)[0] == 0.0
    with pytest.raises(BenchError, match="more than one 0.1 ns time step"):
        transient.startup_ns(residue_waves(18.0 - 1.01 * step), 1.8, 100)
    with pytest.raises(BenchError, match="wrong net pair or probe order"):
        transient.startup_ns(residue_waves(18.0 - 0.99 * step), 1.8, 100, tmax_ns=step / 2)


def test_improved_cells_count_just_past_zero():
    assert entry.count_improved({"a": 1e-6, "b": 0.0, "c": -300.0}) == (1, ["b", "c"])
    assert entry.count_improved({"c": -300.0, "b": 0.0, "a": 1e-6}) == (1, ["c", "b"])
    assert entry.count_improved({"a": 5.0, "b": 12.0}) == (2, [])


def test_on_state_band_just_past_limit():
    dut = netlist.Dut("gu_case", 8, "", [], [("X", "Y")])
    netlist.check_state(dut, {"v(xdut.x)": 1.621, "v(xdut.y)": 0.179}, 1.8, "case")
    with pytest.raises(BenchError, match="on-state"):
        netlist.check_state(dut, {"v(xdut.x)": 1.619, "v(xdut.y)": 0.1}, 1.8, "case")
    with pytest.raises(BenchError, match="on-state"):
        netlist.check_state(dut, {"v(xdut.x)": 1.8, "v(xdut.y)": 0.181}, 1.8, "case")


def test_operating_point_on_state_just_past_one_millivolt():
    dut = netlist.Dut("gu_case", 8, "", [], [("X", "Y")])
    smallsignal.check_on_state(dut, {"v(xdut.x)": 1.7991, "v(xdut.y)": -0.0009}, 1.8, "case")
    smallsignal.check_on_state(dut, {"v(xdut.x)": 1.8009, "v(xdut.y)": 0.0009}, 1.8, "case")
    for x, y in ((1.7989, 0.0), (1.8011, 0.0), (1.8, 0.0011), (1.8, -0.0011)):
        with pytest.raises(BenchError, match="gu_case is not in its on-state"):
            smallsignal.check_on_state(dut, {"v(xdut.x)": x, "v(xdut.y)": y}, 1.8, "case")


def test_published_mode_takes_lower_ceff_and_higher_reff_in_both_orders():
    first = {"ceff_ac_ff": 25.643, "ceff_1g_ff": 12.39, "reff_ohm": 5803.0, "fit_c_ff": 25.0}
    second = {"ceff_ac_ff": 25.644, "ceff_1g_ff": 12.85, "reff_ohm": 5524.0, "fit_c_ff": 26.0}
    for runs in ([first, second], [second, first]):
        figures = smallsignal.published(runs)
        assert figures["ceff_1g_ff"] == 12.39 and figures["ceff_ac_ff"] == 25.643
        assert figures["reff_ohm"] == 5803.0 and figures["fit_c_ff"] == 25.0
        assert figures["ceff_1g_mode_pct"] == pytest.approx((12.85 - 12.39) / 12.39 * 100)
    with pytest.raises(BenchError, match="no small-signal run"):
        smallsignal.published([])


def test_mode_currents_push_into_the_high_net_or_the_low_one():
    dut = netlist.Dut("gu_case", 8, "", [], [("X", "Y")])
    assert smallsignal.mode_lines(dut, 1) == ["Imode0h 0 xdut.x 1e-12", "Imode0l xdut.y 0 1e-12"]
    assert smallsignal.mode_lines(dut, -1) == ["Imode0h 0 xdut.x -1e-12", "Imode0l xdut.y 0 -1e-12"]


def test_transient_start_in_the_on_state():
    dut = netlist.Dut("gu_case", 8, "", [], [("X", "Y")])
    header = ["time", "v(vpwr)", "v(xdut.x)", "v(xdut.y)"]
    netlist.check_start(dut, header, np.array([[0, 1.8, 1.8, 0.0], [1, 4.2, 0.2, 1.7]]), 1.8, "case")
    with pytest.raises(BenchError, match="on-state"):
        netlist.check_start(dut, header, np.array([[0, 1.8, 0.4, 1.64], [1, 1.8, 1.8, 0.0]]), 1.8, "case")
    with pytest.raises(BenchError, match="no waveform of xdut.y"):
        netlist.check_start(dut, header[:3], np.array([[0, 1.8, 1.8]]), 1.8, "case")


def test_droop_figures_and_their_faults():
    time = np.linspace(0, transient.DROOP_STOP, 101)
    supply = 1.8 - 0.3 * np.sin(np.linspace(0, 1, 101)) ** 2
    droop, final = transient.droop_figures(time, supply, 1.8)
    assert droop == pytest.approx(0.3 * math.sin(1) ** 2 * 1e3)
    assert final == supply[-1]
    with pytest.raises(BenchError, match="stopped"):
        transient.droop_figures(time[:50], supply[:50], 1.8)
    transient.droop_figures(time, supply - 0.0017, 1.8)
    with pytest.raises(BenchError, match="starts at"):
        transient.droop_figures(time, supply - 0.0019, 1.8)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(BenchError, match="no ac.txt"):
        netlist.read_table(str(tmp_path), "ac.txt")
    (tmp_path / "garbled.txt").write_text("frequency yre yim\n1e6 2e-10 1.6e-07\n1e7 2e-10 x\n")
    with pytest.raises(BenchError, match="garbled"):
        netlist.read_table(str(tmp_path), "garbled.txt")
    (tmp_path / "ragged.txt").write_text("time a b\n0 0 0\n1 1\n")
    with pytest.raises(BenchError, match="ragged"):
        netlist.read_table(str(tmp_path), "ragged.txt")
    (tmp_path / "nan.txt").write_text("time a\n0 nan\n")
    with pytest.raises(BenchError, match="not a number"):
        netlist.read_table(str(tmp_path), "nan.txt")
    (tmp_path / "other.txt").write_text("time a\n0 1\n")
    with pytest.raises(BenchError, match="expected"):
        netlist.read_table(str(tmp_path), "other.txt", ["time", "b"])


def test_missing_measure_fails(tt, tmp_path):
    dut = case("gu_case_rc")
    deck = smallsignal.ac_deck(dut, tt).replace("print cap_1g", "")
    text = netlist.simulate(str(tmp_path), dut, deck)
    with pytest.raises(SimulationError, match="no cap_1g"):
        smallsignal.read_ac(dut, str(tmp_path), text, tt.vdd)


def ramp_wave(rise, fall, peak=6e-6, baseline=2e-9, step=0.1e-12):
    """Supply current of a discharge rising with tau rise over the ramp and falling with tau fall after it."""
    start, end = transient.FALL_AT, transient.FALL_AT + transient.FALL_TIME
    time = np.concatenate([np.linspace(0, start, 11)[:-1], np.arange(start, transient.fall_stop() + step / 2, step)])
    during = peak * (1 - np.exp(-np.clip(time - start, 0, None) / rise))
    after = peak * (1 - math.exp(-(end - start) / rise)) * np.exp(-np.clip(time - end, 0, None) / fall)
    return time, baseline - np.where(time <= end, during, after)


def test_ramp_figures_of_a_series_rc():
    time, current = ramp_wave(3e-12, 3e-12)
    capacitance, slope = transient.ramp_figures(time, current, 1.8)
    assert capacitance == pytest.approx(6e-6 * (1 - 3e-12 / 1e-9) / 0.18e9, rel=1e-4)
    assert slope == pytest.approx(0.8 * 6e-6 / (3e-12 * math.log(9)), rel=1e-3)


@pytest.mark.parametrize("rise, fall", [(3e-12, 60e-12), (60e-12, 3e-12)])
def test_ramp_slope_on_the_rising_edge_in_both_orders(rise, fall):
    time, current = ramp_wave(rise, fall)
    _, slope = transient.ramp_figures(time, current, 1.8)
    assert slope == pytest.approx(0.8 * 6e-6 / (rise * math.log(9)), rel=2e-3)


def test_ramp_rise_within_one_time_step_just_past_limit():
    start = transient.FALL_AT
    time = np.concatenate([[0.0], start + np.arange(0, 3e-9 + 1e-15, 10e-12)])
    current = np.zeros_like(time)
    current[2:] = -1e-6

    # 89% of the peak at the first step after the start: 90% falls in the second
    current[2] = -0.89e-6
    low, high = 0.1 / 0.89 * 10e-12, 10e-12 + 0.01 / 0.11 * 10e-12
    _, slope = transient.ramp_figures(time, current, 1.8)
    assert slope == pytest.approx(0.8e-6 / (high - low), rel=1e-6)
    current[2] = -0.91e-6
    with pytest.raises(BenchError, match="within one time step"):
        transient.ramp_figures(time, current, 1.8)


def test_ramp_current_that_never_rises_fails():
    time, current = ramp_wave(3e-12, 3e-12)
    with pytest.raises(BenchError, match="never rises"):
        transient.ramp_figures(time, np.full_like(current, 2e-9), 1.8)
    with pytest.raises(BenchError, match="never rises"):
        transient.ramp_figures(time, 4e-9 - current, 1.8)
    transient.ramp_figures(*ramp_wave(3e-12, 3e-12, peak=transient.RISE_FLOOR * 1.01), 1.8)
    with pytest.raises(BenchError, match="never rises"):
        transient.ramp_figures(*ramp_wave(3e-12, 3e-12, peak=transient.RISE_FLOOR * 0.99), 1.8)
    with pytest.raises(BenchError, match="does not rise to"):
        transient.first_rise(time, np.zeros_like(time), 1e-9)
    with pytest.raises(BenchError, match="does not rise to"):
        transient.first_rise(time, np.ones_like(time), 0.5)


def test_ramp_average_below_zero_fails():
    # a short rise, then the cell draws more than its baseline for the rest of the ramp
    time, current = ramp_wave(3e-12, 3e-12)
    current = np.where(time > transient.FALL_AT + 20e-12, 2e-9 + 1e-6, current)
    with pytest.raises(BenchError, match="average"):
        transient.ramp_figures(time, current, 1.8)


def write_ramp(folder, time, columns, names=("isupply",)):
    rows = [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack([time, *columns])]
    (folder / "ramp.txt").write_text(" ".join(("time",) + tuple(names)) + "\n" + "\n".join(rows) + "\n")


def test_ramp_tables_missing_garbled_and_short_fail(tmp_path):
    dut = netlist.Dut("gu_case", 8, "", [])
    time, current = ramp_wave(3e-12, 3e-12)
    with pytest.raises(BenchError, match="no ramp.txt"):
        transient.read_ramp(dut, str(tmp_path), 1.8)
    write_ramp(tmp_path, time, [current])
    assert transient.read_ramp(dut, str(tmp_path), 1.8)["ramp_cavg_ff"] == pytest.approx(33.23, rel=1e-3)
    text = (tmp_path / "ramp.txt").read_text().splitlines()
    (tmp_path / "ramp.txt").write_text("\n".join(text[:5000] + [text[5000].replace("e", "x", 1)] + text[5001:]))
    with pytest.raises(BenchError, match="garbled"):
        transient.read_ramp(dut, str(tmp_path), 1.8)
    short = time < transient.fall_stop() - 0.5e-9
    write_ramp(tmp_path, time[short], [current[short]])
    with pytest.raises(BenchError, match="stopped at 2.500 ns"):
        transient.read_ramp(dut, str(tmp_path), 1.8)
    late = time > transient.FALL_AT + 1e-12
    write_ramp(tmp_path, time[late], [current[late]])
    with pytest.raises(BenchError, match="before the ramp"):
        transient.read_ramp(dut, str(tmp_path), 1.8)
    repeated = np.concatenate([time[:3000], time[2999:]])
    write_ramp(tmp_path, repeated, [np.concatenate([current[:3000], current[2999:]])])
    with pytest.raises(BenchError, match="time does not rise"):
        transient.read_ramp(dut, str(tmp_path), 1.8)


def test_ramp_points_over_the_ramp_just_past_limit():
    start, end = transient.FALL_AT, transient.FALL_AT + transient.FALL_TIME
    time, current = ramp_wave(300e-12, 300e-12)
    for points in (10, 9):
        sparse = np.concatenate([[0.0], start + np.linspace(0, transient.FALL_TIME, points + 2),
                                 end + np.linspace(0, transient.FALL_AFTER, 5)[1:]])
        if points == 10:
            transient.ramp_figures(sparse, np.interp(sparse, time, current), 1.8)
        else:
            with pytest.raises(BenchError, match="only 9 points"):
                transient.ramp_figures(sparse, np.interp(sparse, time, current), 1.8)


def test_ramp_tables_with_other_columns_fail(tmp_path):
    dut = netlist.Dut("gu_case", 8, "", [])
    time, current = ramp_wave(3e-12, 3e-12)
    write_ramp(tmp_path, time, [current], ["v(vpwr)"])
    with pytest.raises(BenchError, match="columns"):
        transient.read_ramp(dut, str(tmp_path), 1.8)
    write_ramp(tmp_path, time, [current])
    with pytest.raises(BenchError, match="no waveform of xdut.x"):
        transient.read_ramp(netlist.Dut("gu_case", 8, "", [], [("X", "Y")]), str(tmp_path), 1.8)


SPLIT_WAVES = {"v(vpwr)": np.array([1.8, 4.2, 1.8]),
               "v(xdut.x)": np.array([1.8, 3.1, 1.8]),
               "v(xdut.y)": np.array([0.0, 0.9, 0.0]),
               "v(xdut.z)": np.array([0.9, 0.2, 1.5])}
SUPPLIES = {"vpwr", "0"}


def split(devices):
    peaks = transient.oxide_peaks(devices, SPLIT_WAVES)
    found = transient.split_peaks(devices, peaks, SUPPLIES)
    assert max(found.values()) == transient.worst_peak(peaks)[0]
    return found


def fet(name, kind, drain, gate, source):
    return netlist.Device(name, f"sky130_fd_pr__{kind}_01v8", drain, gate, source, "0", 1, 1)


def test_oxide_split_with_known_values():
    # the pfet lists its supply as the source, the nfet lists it as the drain
    pfet = fet("p", "pfet", "xdut.z", "xdut.y", "vpwr")
    nfet = fet("n", "nfet", "0", "xdut.x", "xdut.y")
    expected = {"vox_gs_p_v": 3.3, "vox_gd_p_v": 1.5, "vox_gs_n_v": 3.1, "vox_gd_n_v": 2.2}
    for devices in ([pfet, nfet], [nfet, pfet]):
        found = split(devices)
        assert found.keys() == expected.keys()
        for key, value in expected.items():
            assert found[key] == pytest.approx(value)


def test_oxide_split_takes_the_higher_device_in_both_orders():
    low = fet("low", "pfet", "xdut.z", "xdut.y", "vpwr")
    high = fet("high", "pfet", "xdut.x", "xdut.z", "vpwr")
    for devices in ([low, high], [high, low]):
        found = split(devices)
        assert found["vox_gs_p_v"] == pytest.approx(4.0)
        assert found["vox_gd_p_v"] == pytest.approx(2.9)
        assert "vox_gs_n_v" not in found and "vox_gd_n_v" not in found


def test_oxide_split_off_and_on_both_supplies():
    # neither terminal on a supply keeps the netlist's order
    found = split([fet("q", "nfet", "xdut.y", "xdut.x", "xdut.z")])
    assert found == {"vox_gd_n_v": pytest.approx(2.2), "vox_gs_n_v": pytest.approx(2.9)}
    found = split([fet("q", "nfet", "xdut.z", "xdut.x", "xdut.y")])
    assert found == {"vox_gd_n_v": pytest.approx(2.9), "vox_gs_n_v": pytest.approx(2.2)}
    found = split([fet("r", "pfet", "vpwr", "xdut.y", "vpwr")])
    assert found == {"vox_gd_p_v": pytest.approx(3.3), "vox_gs_p_v": pytest.approx(3.3)}
    found = split([fet("s", "nfet", "0", "xdut.x", "vpwr")])
    assert found == {"vox_gd_n_v": pytest.approx(3.1), "vox_gs_n_v": pytest.approx(1.1)}


def test_oxide_split_faults():
    with pytest.raises(BenchError, match="not one of pfet and nfet"):
        transient.split_peaks([netlist.Device("c", "sky130_fd_pr__cap_mim", "vpwr", "xdut.x", "0", "0", 1, 1)],
                              [(1.0, "c", "gs"), (1.0, "c", "gd")], SUPPLIES)
    with pytest.raises(BenchError, match="no oxide peak of n gd"):
        transient.split_peaks([fet("n", "nfet", "xdut.y", "xdut.x", "0")], [(1.0, "n", "gs")], SUPPLIES)


def test_oxide_split_worst_hold_in_both_orders(monkeypatch):
    runs = {100e-12: {"vox_peak_v": 3.8, "vox_device": "a gs", "vox_gd_p_v": 3.8, "vox_gs_n_v": 2.0},
            1e-9: {"vox_peak_v": 3.9, "vox_device": "b gd", "vox_gd_p_v": 3.1, "vox_gs_n_v": 3.9},
            10e-9: {"vox_peak_v": 3.5, "vox_device": "b gd", "vox_gd_p_v": 3.5, "vox_gs_n_v": 3.0}}
    for order in (runs, dict(reversed(runs.items()))):
        monkeypatch.setattr(transient, "measure_stress", lambda dut, conditions, folder, hold: order[hold])
        found = transient.measure_stress_holds(None, None, "unused")
        assert found["vox_gd_p_v"] == 3.8 and found["vox_gs_n_v"] == 3.9
        assert found["vox_gd_p_10ns_v"] == 3.5 and found["vox_gs_n_100ps_v"] == 2.0
        assert "vox_gs_p_v" not in found and "vox_gd_n_v" not in found


# ----------------------------------------------------------------------
# Netlists, kit fills and the kit
# ----------------------------------------------------------------------

def test_spice_numbers():
    assert netlist.spice_number("650000u") == pytest.approx(0.65)
    assert netlist.spice_number("1e+06u") == pytest.approx(1.0)
    assert netlist.spice_number("2.89e+06u") == pytest.approx(2.89)
    assert netlist.spice_number("0.985") == pytest.approx(0.985)
    assert netlist.spice_number("10meg") == pytest.approx(1e7)
    with pytest.raises(BenchError, match="not a SPICE number"):
        netlist.spice_number("0.6um2")


BAND_NWELL = ((-0.19, 1.305), (3.87, 2.91))
OFF_NWELL = ((0.0, 3.0), (3.68, 4.0))


@pytest.mark.parametrize("small, expected", [([BAND_NWELL], 2), ([], 1)])
def test_kit_fill_sums_the_junction_of_every_part_with_nwell(monkeypatch, tmp_path, small, expected):
    # a part that draws no nwell adds nothing, and the other part keeps its junction
    gds = made_up_kit(tmp_path / "kit.gds", {netlist.KIT + "decap_12": [BAND_NWELL], netlist.KIT + "decap_4": small})
    monkeypatch.setattr(netlist, "kit_cell_share", lambda part: junction.kit_share(part, gds))
    share = netlist.fill_dut(16, "schematic").nwell
    assert share == junction.Share(round(expected * 3.68 * 1.415, 6), round(expected * 3.68, 6))


def test_kit_fill_with_nwell_off_its_outline_fails_with_the_part_named(monkeypatch, tmp_path):
    for first, second in ((OFF_NWELL, BAND_NWELL), (BAND_NWELL, OFF_NWELL)):
        gds = made_up_kit(tmp_path / "kit.gds", {netlist.KIT + "decap_12": [first], netlist.KIT + "decap_4": [second]})
        off = "decap_12" if first == OFF_NWELL else "decap_4"
        monkeypatch.setattr(netlist, "kit_cell_share", lambda part: junction.kit_share(part, gds))
        with pytest.raises(junction.JunctionError, match=f"{netlist.KIT}{off} draws nwell"):
            netlist.fill_dut(16, "schematic")


def test_cell_with_nwell_off_its_box_fails_with_the_cell_named(monkeypatch, tmp_path):
    plan = dataclasses.replace(cells.PLANS["gu_xdecap_8"], name="gu_case_far")
    layout = Layout("gu_case_far")
    layout.rect("nwell", 0.0, 3.0, 3.68, 4.0)
    monkeypatch.setitem(cells.PLANS, "gu_case_far", plan)
    monkeypatch.setattr(cells, "draw_plan", lambda plan, template: layout)
    path = tmp_path / "gu_case_far.spice"
    path.write_text(".subckt gu_case_far VPWR VGND VPB VNB\n.ends gu_case_far\n")
    with pytest.raises(junction.JunctionError, match="gu_case_far draws nwell"):
        netlist.cell_dut("gu_case_far", str(path))


def test_every_cell_and_kit_fill_carries_its_junction():
    for cell in cells.CELLS:
        assert netlist.plan_share(cells.PLANS[cell]).area_um2 > 0, cell
    for sites in netlist.KIT_FILLS:
        assert netlist.fill_dut(sites, "schematic").nwell.area_um2 > 0, sites


def test_kit_fill_of_sixteen_sites_is_flattened():
    fill = netlist.fill_dut(16, "schematic")
    devices = fill.devices()
    assert len(devices) == 4 and fill.area_um2 == pytest.approx(20.0192)
    assert {d.gate for d in devices} == {"vpwr", "0"}
    with pytest.raises(BenchError, match="no equal-width kit fill"):
        netlist.fill_dut(5, "schematic")


def test_unknown_subcircuit_and_device_line_fail():
    text = ".subckt top VPWR VGND\nX1 VPWR VGND missing_cell\n.ends\n"
    with pytest.raises(BenchError, match="missing_cell"):
        netlist.flatten(netlist.subckts(text), "top", ["vpwr", "0"], "xdut")
    text = ".subckt top VPWR VGND\nX1 VPWR VGND sky130_fd_pr__nfet_01v8 w=1\n.ends\n"
    with pytest.raises(BenchError, match="not understood"):
        netlist.flatten(netlist.subckts(text), "top", ["vpwr", "0"], "xdut")


def test_netlist_mode_tells_schematic_from_extracted(tmp_path):
    schematic = os.path.join(ROOT, "cells", "gu_xdecap_8.spice")
    assert netlist.netlist_mode("gu_xdecap_8", schematic) == "schematic"
    assert netlist.netlist_mode("gu_xdecap_8", os.path.join(ROOT, "build", "extracted", "gu_xdecap_8.spice")) \
        == "extracted"
    other = tmp_path / "other.spice"
    other.write_text(".subckt gu_xdecap_8 VPWR VGND VPB VNB\nR1 VPWR VGND 1k\n.ends\n")
    with pytest.raises(BenchError, match="matches neither"):
        netlist.netlist_mode("gu_xdecap_8", str(other))
    with pytest.raises(BenchError, match="no .subckt"):
        netlist.netlist_mode("gu_xdecap_4", str(other))


@pytest.fixture(scope="module")
def tt_nqs(tmp_path_factory):
    from gucap import models
    if not os.path.isfile(os.path.join(models.FOLDER, models.LIBRARY)):
        models.derive()
    return netlist.own_conditions("tt", 1.8, 25, str(tmp_path_factory.mktemp("headers")), "nqs")


def test_kit_logic_cell_serves_either_charge_model(tt, tt_nqs, tmp_path):
    dut = netlist.kit_dut("inv_1", {"A": "0", "Y": "out"})
    shipped = smallsignal.measure_ac(dut, tt, str(tmp_path / "shipped"))
    nqs = smallsignal.measure_ac(dut, tt_nqs, str(tmp_path / "nqs"))
    assert shipped["ceff_ac_ff"] > 0 and nqs["ceff_ac_ff"] == pytest.approx(shipped["ceff_ac_ff"], rel=1e-3)
    assert nqs["ceff_1g_ff"] < shipped["ceff_1g_ff"]
    assert nqs["reff_ohm"] > shipped["reff_ohm"]


def test_kit_logic_cell_without_a_node_or_unknown_fails():
    with pytest.raises(BenchError, match="no node for Y"):
        netlist.kit_dut("inv_1", {"A": "0"})
    with pytest.raises(BenchError, match="no .subckt sky130_fd_sc_hd__inv_0"):
        netlist.kit_dut("inv_0", {"A": "0", "Y": "out"})


def test_figure_names_under_each_charge_model():
    assert figures.charge_key("ceff_1g_ff", "nqs") == "ceff_1g_nqs_ff"
    assert figures.charge_key("reff_ohm", "nqs") == "reff_nqs_ohm"
    assert figures.charge_key("vox_peak_v", "nqs") == "vox_peak_nqs_v"
    assert figures.charge_key("droop_gain_mv", "nqs") == "droop_gain_nqs_mv"
    assert figures.charge_key("ramp_slope_a_per_s", "nqs") == "ramp_slope_nqs_a_per_s"
    assert figures.charge_key("stress_ratio", "nqs") == "stress_ratio_nqs"
    assert figures.charge_key("ceff_1g_mode_pct", "shipped") == "ceff_1g_mode_pct"


def test_unknown_kit_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(BenchError, match="nokit"):
        netlist.own_conditions("tt", 1.8, 25, str(tmp_path))
    with pytest.raises(BenchError, match="nokit"):
        netlist.fill_dut(8, "schematic")


def test_unknown_process_is_named(tmp_path):
    with pytest.raises(BenchError, match=r"\.lib xx"):
        netlist.own_conditions("xx", 1.8, 25, str(tmp_path))


def test_emit_refuses_what_is_not_a_number(capsys):
    entry.emit("improved_cells", 2)
    assert capsys.readouterr().out == "improved_cells = 2\n"
    with pytest.raises(BenchError, match="nan"):
        entry.emit("droop_mv", float("nan"))


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    for bench_name in ("cell", "power", "droop"):
        assert entry.main([bench_name, "gu_xdecap_8"]) == 1
        assert "SIGNOFF_HEADER" in capsys.readouterr().err
