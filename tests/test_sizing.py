# ======================================================================
# test_sizing.py  start-up and capacitance readers of the sizing sweep
# ======================================================================

import math

import numpy as np
import pytest

from gucap import sizing
from gucap.sizing import SimulationError

VDD = 1.8


def waves(x_final=1.8, y_final=0.0, x_on=50e-9, y_on=60e-9, stop=100e-9):
    time = np.linspace(0, stop, 1001)
    supply = np.clip(time / 20e-9, 0, 1) * VDD
    x = np.where(time < x_on, 0.2, x_final)
    y = np.where(time < y_on, 1.7, y_final)
    return np.column_stack([time, supply, x, y])


def test_startup_counts_from_ninety_percent():
    value, t90 = sizing.startup_ns(waves(), VDD, 100)
    assert t90 == pytest.approx(18e-9, rel=1e-3)
    assert value == pytest.approx(60 - 18, abs=0.2)


def test_band_edge_just_past_limit():
    inside, _ = sizing.startup_ns(waves(x_final=0.9 * VDD + 0.001), VDD, 100)
    outside, _ = sizing.startup_ns(waves(x_final=0.9 * VDD - 0.001), VDD, 100)
    assert inside is not None
    assert outside is None
    low, _ = sizing.startup_ns(waves(y_final=0.1 * VDD - 0.001), VDD, 100)
    high, _ = sizing.startup_ns(waves(y_final=0.1 * VDD + 0.001), VDD, 100)
    assert low is not None and high is None


def test_later_of_the_two_nets_counts():
    early_x, _ = sizing.startup_ns(waves(x_on=30e-9, y_on=70e-9), VDD, 100)
    early_y, _ = sizing.startup_ns(waves(x_on=70e-9, y_on=30e-9), VDD, 100)
    assert early_x == pytest.approx(early_y, abs=0.2)
    assert early_x == pytest.approx(70 - 18, abs=0.2)


def test_short_run_and_missing_ramp_fail():
    with pytest.raises(SimulationError, match="stopped"):
        sizing.startup_ns(waves(stop=80e-9), VDD, 100)
    flat = waves()
    flat[:, 1] = 0.5
    with pytest.raises(SimulationError, match="90%"):
        sizing.startup_ns(flat, VDD, 100)


def test_worst_is_kept_in_both_orders():
    for order in ([("a", 100.0, "tt"), ("b", 200.0, "ss")], [("b", 200.0, "ss"), ("a", 100.0, "tt")]):
        worst = {}
        for entry in order:
            sizing.keep_worst(worst, "cell", entry)
        assert worst["cell"][1] == 200.0
    worst = {}
    sizing.keep_worst(worst, "cell", (">40000", math.inf, "tt"))
    sizing.keep_worst(worst, "cell", ("5", 5.0, "ss"))
    assert worst["cell"][0] == ">40000"


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(SimulationError, match="no tran.txt"):
        sizing.read_table(tmp_path, "tran.txt", 4)
    (tmp_path / "tran.txt").write_text("time v(vpwr)\n0 0\n1e-9 nan\n")
    with pytest.raises(SimulationError, match="malformed"):
        sizing.read_table(tmp_path, "tran.txt", 2)
    (tmp_path / "three.txt").write_text("time a b\n0 0 0\n")
    with pytest.raises(SimulationError, match="malformed"):
        sizing.read_table(tmp_path, "three.txt", 4)


def test_capacitance_read_at_its_frequency(tmp_path):
    (tmp_path / "ac_10meg.txt").write_text("frequency cap\n1e7 24.5\n")
    (tmp_path / "ac_1g.txt").write_text("frequency cap\n1e9 12.1\n")
    assert sizing.read_ceff(tmp_path) == {"10meg": 24.5, "1g": 12.1}
    (tmp_path / "ac_1g.txt").write_text("frequency cap\n1e8 12.1\n")
    with pytest.raises(SimulationError, match="does not hold"):
        sizing.read_ceff(tmp_path)


def test_capacitance_bench_reads_a_plain_capacitor():
    values = sizing.check_ceff_sign()
    assert values["10meg"] == pytest.approx(sizing.CHECK_FF, rel=1e-3)
    assert values["1g"] == pytest.approx(sizing.CHECK_FF, rel=1e-3)
