# ======================================================================
# test_bench.py  cell measurements against hand values and readers
# ======================================================================

import math
import os
import re

import numpy as np
import pytest

from conftest import CASES, ROOT
from gucap import bench, junction
from gucap.bench import BenchError

EPSILON_0 = 8.854e-12
OXIDE_K = 3.9


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    return bench.own_conditions("tt", 1.8, 25, str(tmp_path_factory.mktemp("headers")))


def extracted(cell):
    return bench.cell_dut(cell, os.path.join(ROOT, "build", "extracted", cell + ".spice"))


def case(name, state=()):
    return bench.netlist_dut(os.path.join(CASES, name + ".spice"), name, 8, state)


# ----------------------------------------------------------------------
# Hand values and second simulations (ngspice)
# ----------------------------------------------------------------------

def test_series_rc_case_reads_its_values(tt, tmp_path):
    # 1 kohm in series with 10 fF: R_eff 1000 ohm, C_eff 10 fF, step time constant 10 ps
    dut = case("gu_case_rc")
    ac = bench.measure_ac(dut, tt, str(tmp_path / "ac"))
    step = bench.measure_step(dut, tt, str(tmp_path / "step"))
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
    measured = bench.measure_ac(dut, tt, str(tmp_path / "ac"))["ceff_ac_ff"]
    assert measured == pytest.approx(total * 1e15, rel=0.25)


@pytest.mark.xfail(strict=True, reason="listed miss on signoff/pending (check:step_tau_gu_xdecap_8): the step's "
                                       "time constant is 17% above R_eff C_eff")
def test_step_time_constant_against_reff_ceff(tt, tmp_path):
    dut = extracted("gu_xdecap_8")
    ac = bench.measure_ac(dut, tt, str(tmp_path / "ac"))
    step = bench.measure_step(dut, tt, str(tmp_path / "step"))
    assert step["step_tau_ps"] == pytest.approx(ac["reff_ohm"] * ac["ceff_ac_ff"] * 1e-3, rel=0.15)


@pytest.mark.parametrize("sites", [8])
def test_final_droop_against_equation_4_4(tt, tmp_path, sites):
    # C_switched is the charge that inv_2 and its load draw from an ideal
    # supply over VDD, so it holds the driver's own gate and junction charge
    fill = bench.fill_figures(sites, "extracted", tt, str(tmp_path / "fill"))
    switched = bench.switched_capacitance(tt, str(tmp_path / "supply"), fill["load_ff"])
    assert switched > fill["load_ff"]
    dut = extracted("gu_xdecap_8")
    own = bench.measure_droop(dut, tt, str(tmp_path / "cell"), fill["load_ff"])
    ceff = bench.measure_ac(dut, tt, str(tmp_path / "ac"))["ceff_ac_ff"]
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
    figures = bench.measure_stress(case("gu_case_lag"), tt, str(tmp_path / "lag"), 100e-12)
    expected = lowpass_peak(tt.vdd, bench.PULSE_V, 100e-12, bench.PULSE_EDGE, 100e-12)
    lag = bench.PULSE_V - figures["vox_peak_v"]
    assert lag == pytest.approx(bench.PULSE_V - expected, rel=0.02)
    assert figures["vox_device"].endswith(" gs")


def test_kit_fill_stress_ratio_against_itself(tt, tmp_path):
    fill = bench.fill_figures(8, "extracted", tt, str(tmp_path / "fill"))
    again = bench.measure_stress_holds(bench.fill_dut(8, "extracted"), tt, str(tmp_path / "again"))
    assert bench.stress_ratio(again["vox_peak_v"], fill["vox_peak_v"]) == 1.0
    for label, _ in bench.PULSE_HOLDS:
        assert fill[f"vox_{label}_v"] == pytest.approx(bench.PULSE_V, abs=1e-3)


def test_stress_ratio_sense(tt, tmp_path):
    # a gate behind 1 Mohm and 100 fF lags even the 10 ns hold, a gate on the rail does not
    slow = bench.measure_stress_holds(case("gu_case_slow_gate"), tt, str(tmp_path / "slow"))
    rail = bench.measure_stress_holds(case("gu_case_rail_gate"), tt, str(tmp_path / "rail"))
    assert slow["vox_hold"] == "10 ns" and slow["vox_peak_v"] < 2.2
    assert rail["vox_peak_v"] == pytest.approx(bench.PULSE_V, abs=1e-3)
    assert bench.stress_ratio(slow["vox_peak_v"], rail["vox_peak_v"]) < 1
    assert bench.stress_ratio(rail["vox_peak_v"], slow["vox_peak_v"]) > 1


@pytest.fixture(scope="module")
def fill_8(tt, tmp_path_factory):
    return bench.fill_figures(8, "extracted", tt, str(tmp_path_factory.mktemp("fill_8")))


@pytest.mark.parametrize("name, sense", [("gu_case_cap_double", 1), ("gu_case_cap_half", -1)])
def test_droop_gain_sense(tt, tmp_path, fill_8, name, sense):
    dut = case(name)
    ratio = bench.measure_ac(dut, tt, str(tmp_path / "ac"))["ceff_ac_ff"] / fill_8["ceff_ac_ff"]
    assert ratio == pytest.approx(2.0 if sense > 0 else 0.5, rel=0.1)
    gain = bench.droop_against(dut, fill_8, tt, str(tmp_path / "droop"))["droop_gain_mv"]
    assert gain * sense > 10


def test_density_ratio_sense(tt, tmp_path, fill_8):
    dut = case("gu_case_cap_double")
    figures = bench.measure_ac(dut, tt, str(tmp_path / "ac"))
    assert bench.density_ratio(figures, fill_8, dut.area_um2, fill_8["area_um2"]) == pytest.approx(2.0, rel=0.1)


def test_startup_without_aid_is_slow(tt, tmp_path):
    dut = case("gu_xdecap_8_noaid", [("X", "Y")])
    runs = [bench.measure_startup(dut, tt, str(tmp_path / f"ramp_{ramp:g}"), ramp) for ramp in bench.RAMPS_NS]
    assert bench.worst_startup(runs)[0] > 1000


def test_leakage_bench_against_hand_calculation(tt, tmp_path):
    # 1.8 V over 1 Gohm from VPWR and 2 Gohm from VPB: 2.7 nA in all
    dut = bench.netlist_dut(os.path.join(CASES, "gu_case_leak.spice"), "gu_case_leak", 8)
    assert bench.measure_leakage(dut, tt, str(tmp_path / "leak")) == pytest.approx(2.7e-9, rel=1e-3)


def test_nwell_junction_against_its_model_card(tmp_path):
    hot = bench.own_conditions("tt", 1.8, 100, str(tmp_path / "headers"))
    dut = extracted("gu_xdecap_8")
    assert dut.nwell == junction.Share(5.2072, 3.68)
    expected = junction.hand_current(dut.nwell, 100, junction.model_card())
    assert expected > 1e-13
    assert bench.measure_leakage(dut, hot, str(tmp_path / "leak")) == pytest.approx(expected, rel=0.1)


def test_junction_in_the_leakage_bench_of_a_decap_only(tt):
    decap, template = extracted("gu_xdecap_8"), extracted("gu_fill_3")
    assert "Xnwell" not in bench.ac_deck(decap, tt) and "Xnwell" not in bench.step_deck(decap, tt)
    assert "Xnwell 0 vpwr" in bench.leakage_deck(decap, tt, 1.8)
    assert "Xnwell 0 vpwr" in bench.ac_deck(template, tt)
    assert bench.fill_dut(16, "extracted").nwell == junction.Share(10.4144, 7.36)


def test_default_gmin_swamps_the_junction_and_is_refused(tt, tmp_path):
    dut = extracted("gu_xdecap_8")
    text = bench.simulate(str(tmp_path / "default"), dut, bench.leakage_deck(dut, tt, 1.8, 1e-12))
    assert bench.read_values(text, ["ileak"])["ileak"] > 1e-12
    with pytest.raises(BenchError, match="gmin"):
        bench.measure_leakage(dut, tt, str(tmp_path / "refused"), gmin=1e-12)


def test_startup_time_step_halved(tmp_path):
    # the fastest cell at its slowest point, where the step matters most
    cold = bench.own_conditions("ss", 1.6, -40, str(tmp_path / "headers"))
    dut = extracted("gu_xdecap_pp_8")
    coarse, settled = bench.measure_startup(dut, cold, str(tmp_path / "coarse"), 10.0)
    fine, _ = bench.measure_startup(dut, cold, str(tmp_path / "fine"), 10.0,
                                    tmax_ns=bench.STARTUP_TMAX_NS / 2)
    assert settled and coarse > 0.05
    assert abs(coarse - fine) < max(0.02 * fine, 0.010)


# ----------------------------------------------------------------------
# Readers and the worst, least and greatest
# ----------------------------------------------------------------------

def test_fit_recovers_a_series_rc():
    freq = np.logspace(6, np.log10(2e10), 87)
    admittance = 1 / (1000 + 1 / (2j * math.pi * freq * 20e-15))
    resistance, capacitance = bench.fit_series_rc(freq, admittance)
    assert resistance == pytest.approx(1000, rel=1e-6)
    assert capacitance == pytest.approx(20e-15, rel=1e-6)
    band = np.logspace(7, 8, 10)
    bench.fit_series_rc(band, 1 / (1000 + 1 / (2j * math.pi * band * 20e-15)))
    with pytest.raises(BenchError, match="only 9 AC points"):
        bench.fit_series_rc(band[:9], 1 / (1000 + 1 / (2j * math.pi * band[:9] * 20e-15)))
    with pytest.raises(BenchError, match="not positive"):
        bench.fit_series_rc(freq, admittance.conj())


def test_step_figures_of_an_exponential():
    time = np.concatenate([[0, 0.5e-9], bench.STEP_AT + np.linspace(0, bench.STEP_SPAN, 20001)])
    after = np.clip(time - bench.STEP_AT, 0, None)
    current = 1e-12 + np.where(time > bench.STEP_AT, bench.STEP_V / 5000 * np.exp(-after / 100e-12), 0)
    capacitance, tau = bench.step_figures(time, current)
    assert capacitance == pytest.approx(20e-15, rel=1e-3)
    assert tau == pytest.approx(100e-12 - bench.STEP_EDGE / 2, rel=1e-2)
    with pytest.raises(BenchError, match="stopped"):
        bench.step_figures(time[:-100], current[:-100])
    with pytest.raises(BenchError, match="before the step"):
        bench.step_figures(time[3:], current[3:])
    with pytest.raises(BenchError, match="charge"):
        bench.step_figures(time, -current)


def test_agreement_and_its_zero():
    assert bench.agree_pct(26.0, 25.0) == pytest.approx(4.0)
    assert bench.agree_pct(24.0, 25.0) == pytest.approx(4.0)
    with pytest.raises(BenchError, match="10 MHz"):
        bench.agree_pct(1.0, 0.0)


def test_density_ratio_takes_the_lower_in_both_orders():
    fill = {"ceff_ac_ff": 30.0, "ceff_1g_ff": 30.0}
    low_at_1g = {"ceff_ac_ff": 27.0, "ceff_1g_ff": 12.0}
    low_at_10m = {"ceff_ac_ff": 12.0, "ceff_1g_ff": 27.0}
    assert bench.density_ratio(low_at_1g, fill, 10.0, 10.0) == pytest.approx(0.4)
    assert bench.density_ratio(low_at_10m, fill, 10.0, 10.0) == pytest.approx(0.4)
    assert bench.density_ratio({"ceff_ac_ff": 30.0, "ceff_1g_ff": 30.0}, fill, 5.0, 10.0) == pytest.approx(2.0)
    with pytest.raises(BenchError, match="kit fill"):
        bench.density_ratio(low_at_1g, {"ceff_ac_ff": 30.0, "ceff_1g_ff": 0.0}, 10.0, 10.0)


def test_worst_hold_in_both_orders():
    low, high = {"vox_peak_v": 3.79}, {"vox_peak_v": 4.30}
    assert bench.worst_hold({"100ps": low, "10ns": high}) == "10ns"
    assert bench.worst_hold({"10ns": high, "100ps": low}) == "10ns"
    assert bench.worst_hold({"1ns": high, "100ps": low}) == "1ns"
    assert bench.worst_hold({"10ns": dict(high), "1ns": dict(high)}) == "1ns"
    with pytest.raises(BenchError, match="no pulse"):
        bench.worst_hold({})


def test_worst_oxide_voltage_in_both_orders():
    low, high = (3.1, "xdut.x0", "gs"), (3.8, "xdut.x5", "gd")
    assert bench.worst_peak([low, high]) == high
    assert bench.worst_peak([high, low]) == high


def test_oxide_peaks_read_gate_against_source_and_drain():
    time = np.linspace(0, 1, 5)
    waves = {"v(vpwr)": np.array([1.8, 4.2, 4.2, 1.8, 1.8]),
             "v(xdut.x)": np.array([1.8, 2.5, 3.0, 2.0, 1.8]),
             "v(xdut.y)": np.array([0.0, 1.4, 0.4, -0.8, 0.0])}
    devices = [bench.Device("p", "sky130_fd_pr__pfet_01v8_hvt", "vpwr", "xdut.y", "xdut.x", "vpwr", 1, 1),
               bench.Device("n", "sky130_fd_pr__nfet_01v8", "xdut.y", "xdut.x", "0", "0", 1, 1)]
    peaks = {(name, terminal): value for value, name, terminal in bench.oxide_peaks(devices, waves)}
    assert peaks["p", "gd"] == pytest.approx(3.8)
    assert peaks["p", "gs"] == pytest.approx(2.8)
    assert peaks["n", "gs"] == pytest.approx(3.0)
    assert peaks["n", "gd"] == pytest.approx(2.8)
    with pytest.raises(BenchError, match="no waveform"):
        bench.oxide_peaks([bench.Device("q", "m", "xdut.z", "xdut.x", "0", "0", 1, 1)], waves)
    assert time.size == 5


def test_worst_startup_in_both_orders():
    assert bench.worst_startup([(28.9, True), (239.3, True)]) == (239.3, True)
    assert bench.worst_startup([(239.3, True), (28.9, True)]) == (239.3, True)
    assert bench.worst_startup([(3010.0, False), (239.3, True)]) == (3010.0, False)
    with pytest.raises(BenchError, match="no start-up"):
        bench.worst_startup([])


def startup_waves(x_final=1.8, y_final=0.0, x_on=50e-9, y_on=60e-9, stop=100e-9):
    time = np.linspace(0, stop, 1001)
    supply = np.clip(time / 20e-9, 0, 1) * 1.8
    x = np.where(time < x_on, 0.2, x_final)
    y = np.where(time < y_on, 1.7, y_final)
    return np.column_stack([time, supply, x, y])


def test_startup_band_edge_just_past_limit():
    assert bench.startup_ns(startup_waves(x_final=1.621), 1.8, 100)[0] is not None
    assert bench.startup_ns(startup_waves(x_final=1.619), 1.8, 100)[0] is None
    assert bench.startup_ns(startup_waves(y_final=0.179), 1.8, 100)[0] is not None
    assert bench.startup_ns(startup_waves(y_final=0.181), 1.8, 100)[0] is None
    with pytest.raises(BenchError, match="pairs"):
        bench.startup_ns(startup_waves()[:, :3], 1.8, 100)


def test_improved_cells_count_just_past_zero():
    assert bench.count_improved({"a": 1e-6, "b": 0.0, "c": -300.0}) == (1, ["b", "c"])
    assert bench.count_improved({"c": -300.0, "b": 0.0, "a": 1e-6}) == (1, ["c", "b"])
    assert bench.count_improved({"a": 5.0, "b": 12.0}) == (2, [])


def test_on_state_band_just_past_limit():
    dut = bench.Dut("gu_case", 8, "", [], [("X", "Y")])
    bench.check_state(dut, {"v(xdut.x)": 1.621, "v(xdut.y)": 0.179}, 1.8, "case")
    with pytest.raises(BenchError, match="on-state"):
        bench.check_state(dut, {"v(xdut.x)": 1.619, "v(xdut.y)": 0.1}, 1.8, "case")
    with pytest.raises(BenchError, match="on-state"):
        bench.check_state(dut, {"v(xdut.x)": 1.8, "v(xdut.y)": 0.181}, 1.8, "case")


def test_transient_start_in_the_on_state():
    dut = bench.Dut("gu_case", 8, "", [], [("X", "Y")])
    header = ["time", "v(vpwr)", "v(xdut.x)", "v(xdut.y)"]
    bench.check_start(dut, header, np.array([[0, 1.8, 1.8, 0.0], [1, 4.2, 0.2, 1.7]]), 1.8, "case")
    with pytest.raises(BenchError, match="on-state"):
        bench.check_start(dut, header, np.array([[0, 1.8, 0.4, 1.64], [1, 1.8, 1.8, 0.0]]), 1.8, "case")
    with pytest.raises(BenchError, match="no waveform of xdut.y"):
        bench.check_start(dut, header[:3], np.array([[0, 1.8, 1.8]]), 1.8, "case")


def test_droop_figures_and_their_faults():
    time = np.linspace(0, bench.DROOP_STOP, 101)
    supply = 1.8 - 0.3 * np.sin(np.linspace(0, 1, 101)) ** 2
    droop, final = bench.droop_figures(time, supply, 1.8)
    assert droop == pytest.approx(0.3 * math.sin(1) ** 2 * 1e3)
    assert final == supply[-1]
    with pytest.raises(BenchError, match="stopped"):
        bench.droop_figures(time[:50], supply[:50], 1.8)
    bench.droop_figures(time, supply - 0.0017, 1.8)
    with pytest.raises(BenchError, match="starts at"):
        bench.droop_figures(time, supply - 0.0019, 1.8)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(BenchError, match="no ac.txt"):
        bench.read_table(str(tmp_path), "ac.txt")
    (tmp_path / "garbled.txt").write_text("frequency yre yim\n1e6 2e-10 1.6e-07\n1e7 2e-10 x\n")
    with pytest.raises(BenchError, match="garbled"):
        bench.read_table(str(tmp_path), "garbled.txt")
    (tmp_path / "ragged.txt").write_text("time a b\n0 0 0\n1 1\n")
    with pytest.raises(BenchError, match="ragged"):
        bench.read_table(str(tmp_path), "ragged.txt")
    (tmp_path / "nan.txt").write_text("time a\n0 nan\n")
    with pytest.raises(BenchError, match="not a number"):
        bench.read_table(str(tmp_path), "nan.txt")
    (tmp_path / "other.txt").write_text("time a\n0 1\n")
    with pytest.raises(BenchError, match="expected"):
        bench.read_table(str(tmp_path), "other.txt", ["time", "b"])


def test_missing_measure_fails(tt, tmp_path):
    dut = case("gu_case_rc")
    deck = bench.ac_deck(dut, tt).replace("print cap_1g", "")
    text = bench.simulate(str(tmp_path), dut, deck)
    with pytest.raises(bench.SimulationError, match="no cap_1g"):
        bench.read_ac(dut, str(tmp_path), text, tt.vdd)


# ----------------------------------------------------------------------
# Netlists, kit fills and the kit
# ----------------------------------------------------------------------

def test_spice_numbers():
    assert bench.spice_number("650000u") == pytest.approx(0.65)
    assert bench.spice_number("1e+06u") == pytest.approx(1.0)
    assert bench.spice_number("2.89e+06u") == pytest.approx(2.89)
    assert bench.spice_number("0.985") == pytest.approx(0.985)
    assert bench.spice_number("10meg") == pytest.approx(1e7)
    with pytest.raises(BenchError, match="not a SPICE number"):
        bench.spice_number("0.6um2")


def test_kit_fill_of_sixteen_sites_is_flattened():
    fill = bench.fill_dut(16, "schematic")
    devices = fill.devices()
    assert len(devices) == 4 and fill.area_um2 == pytest.approx(20.0192)
    assert {d.gate for d in devices} == {"vpwr", "0"}
    with pytest.raises(BenchError, match="no equal-width kit fill"):
        bench.fill_dut(5, "schematic")


def test_unknown_subcircuit_and_device_line_fail():
    text = ".subckt top VPWR VGND\nX1 VPWR VGND missing_cell\n.ends\n"
    with pytest.raises(BenchError, match="missing_cell"):
        bench.flatten(bench.subckts(text), "top", ["vpwr", "0"], "xdut")
    text = ".subckt top VPWR VGND\nX1 VPWR VGND sky130_fd_pr__nfet_01v8 w=1\n.ends\n"
    with pytest.raises(BenchError, match="not understood"):
        bench.flatten(bench.subckts(text), "top", ["vpwr", "0"], "xdut")


def test_netlist_mode_tells_schematic_from_extracted(tmp_path):
    schematic = os.path.join(ROOT, "cells", "gu_xdecap_8.spice")
    assert bench.netlist_mode("gu_xdecap_8", schematic) == "schematic"
    assert bench.netlist_mode("gu_xdecap_8", os.path.join(ROOT, "build", "extracted", "gu_xdecap_8.spice")) \
        == "extracted"
    other = tmp_path / "other.spice"
    other.write_text(".subckt gu_xdecap_8 VPWR VGND VPB VNB\nR1 VPWR VGND 1k\n.ends\n")
    with pytest.raises(BenchError, match="matches neither"):
        bench.netlist_mode("gu_xdecap_8", str(other))
    with pytest.raises(BenchError, match="no .subckt"):
        bench.netlist_mode("gu_xdecap_4", str(other))


def test_unknown_kit_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(BenchError, match="nokit"):
        bench.own_conditions("tt", 1.8, 25, str(tmp_path))
    with pytest.raises(BenchError, match="nokit"):
        bench.fill_dut(8, "schematic")


def test_unknown_process_is_named(tmp_path):
    with pytest.raises(BenchError, match=r"\.lib xx"):
        bench.own_conditions("xx", 1.8, 25, str(tmp_path))


def test_emit_refuses_what_is_not_a_number(capsys):
    bench.emit("improved_cells", 2)
    assert capsys.readouterr().out == "improved_cells = 2\n"
    with pytest.raises(BenchError, match="nan"):
        bench.emit("droop_mv", float("nan"))


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    for bench_name in ("cell", "power", "droop"):
        assert bench.main([bench_name, "gu_xdecap_8"]) == 1
        assert "SIGNOFF_HEADER" in capsys.readouterr().err
