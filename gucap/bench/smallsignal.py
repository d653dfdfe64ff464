# ======================================================================
# smallsignal.py  C_eff, R_eff and leakage benches
# ======================================================================

import math
import os

import numpy as np

from gucap.bench.netlist import BenchError, check_start, check_state, deck, probes, read_table, simulate
from gucap.spice import floored_leakage, read_values

AC_POINTS = 20                  # per decade, 1 MHz to 20 GHz
AC_SPOTS = (("10meg", 1e7), ("1g", 1e9))
FIT_BAND = (1e7, 1e10)

STEP_V = 0.01
STEP_EDGE = 10e-12
STEP_AT = 1e-9
STEP_SPAN = 20e-9

LEAK_V = 1.8
LEAK_GMIN = 1e-18               # S; the default 1e-12 S across the nwell junction swamps it

# At Vds = 0 the sign of the operating point's residue picks BSIM4's source
# and drain mode of a bistable cell's inner devices, and the two modes
# differ at 1 GHz. Each small-signal run sets the sign with a pA, once each
# way, and the lower C_eff and higher R_eff are published.
MODE_CURRENT = 1e-12            # A
MODES = (("into_high", 1), ("into_low", -1))
ON_STATE_V = 1e-3


# ----------------------------------------------------------------------
# Capacitance and resistance, AC
# ----------------------------------------------------------------------

def mode_lines(dut, sense):
    """Current sources that push MODE_CURRENT into each high net and out of each low one, or the reverse."""
    current = f"{sense * MODE_CURRENT:g}"
    lines = []
    for index, (high, low) in enumerate(dut.state_nodes()):
        lines += [f"Imode{index}h 0 {high} {current}", f"Imode{index}l {low} 0 {current}"]
    return lines


def check_on_state(dut, values, vdd, where):
    """Each internal net within ON_STATE_V of its rail at the operating point."""
    for high, low in dut.state_nodes():
        up, down = values[f"v({high})"], values[f"v({low})"]
        if abs(up - vdd) > ON_STATE_V or abs(down) > ON_STATE_V:
            raise BenchError(f"{dut.name} is not in its on-state at the operating point of {where} "
                             f"({high}={up:.6g} V, {low}={down:.6g} V, {ON_STATE_V * 1e3:g} mV allowed)")


def ac_deck(dut, conditions, sense=0):
    control = ["op"]
    if dut.state:
        control.append(f"print {probes(dut)}")
    for label, freq in AC_SPOTS:
        control += [f"ac lin 1 {freq:g} {freq:g}",
                    f"let cap_{label} = imag(-i(vsrc)) / (2 * pi * {freq:g}) * 1e15",
                    f"print cap_{label}"]
    control += [f"ac dec {AC_POINTS} 1meg 20g",
                "let yre = real(-i(vsrc))",
                "let yim = imag(-i(vsrc))",
                "wrdata ac.txt yre yim"]
    lines = [f"Vsrc vpwr 0 DC {conditions.vdd:g} AC 1", *dut.lines(), *dut.nodeset(conditions.vdd)]
    if sense:
        lines += mode_lines(dut, sense)
    return deck(f"{dut.name} C_eff and R_eff", conditions, dut, lines, control)


def fit_series_rc(freq, admittance):
    """Least-squares fit of Z = R + 1/(j w C) over the fit band; returns (R, C)."""
    low, high = FIT_BAND
    pick = (freq >= low * (1 - 1e-3)) & (freq <= high * (1 + 3e-3))
    if pick.sum() < 10:
        raise BenchError(f"only {pick.sum()} AC points between {low:g} and {high:g} Hz")
    omega = 2 * math.pi * freq[pick]
    impedance = 1 / admittance[pick]
    resistance = float(np.mean(impedance.real))
    elastance = float(np.sum(-impedance.imag / omega) / np.sum(1 / omega ** 2))
    if elastance <= 0:
        raise BenchError("the fitted capacitance is not positive")
    return resistance, 1 / elastance


def read_ac(dut, folder, text, vdd):
    names = [f"cap_{label}" for label, _ in AC_SPOTS]
    names += [f"v({n})" for pair in dut.state_nodes() for n in pair]
    values = read_values(text, names)
    check_on_state(dut, values, vdd, folder)
    _, data = read_table(folder, "ac.txt", ["frequency", "yre", "yim"])
    freq, admittance = data[:, 0], data[:, 1] + 1j * data[:, 2]
    resistance, capacitance = fit_series_rc(freq, admittance)
    return {"ceff_ac_ff": values["cap_10meg"], "ceff_1g_ff": values["cap_1g"],
            "reff_ohm": resistance, "fit_c_ff": capacitance * 1e15,
            "sweep": (freq, admittance.imag / (2 * math.pi * freq) * 1e15)}


def published(runs):
    """The lower C_eff and higher R_eff over the modes, with the 1 GHz spread in %."""
    if not runs:
        raise BenchError("no small-signal run")
    low = min(runs, key=lambda run: run["ceff_1g_ff"])
    high = max(run["ceff_1g_ff"] for run in runs)
    if low["ceff_1g_ff"] <= 0:
        raise BenchError(f"C_eff at 1 GHz is {low['ceff_1g_ff']:.4g} fF")
    return {**low, "ceff_ac_ff": min(run["ceff_ac_ff"] for run in runs),
            "reff_ohm": max(run["reff_ohm"] for run in runs),
            "ceff_1g_mode_pct": (high - low["ceff_1g_ff"]) / low["ceff_1g_ff"] * 100}


def measure_ac(dut, conditions, folder):
    if not dut.state:
        text = simulate(folder, dut, ac_deck(dut, conditions))
        return read_ac(dut, folder, text, conditions.vdd)
    runs = []
    for label, sense in MODES:
        where = os.path.join(folder, label)
        text = simulate(where, dut, ac_deck(dut, conditions, sense))
        runs.append(read_ac(dut, where, text, conditions.vdd))
    return published(runs)


# ----------------------------------------------------------------------
# Capacitance, rail step
# ----------------------------------------------------------------------

def step_deck(dut, conditions):
    vdd, start = conditions.vdd, STEP_AT
    source = f"PWL(0 {vdd:g} {start:g} {vdd:g} {start + STEP_EDGE:g} {vdd + STEP_V:g})"
    control = [f"tran 1p {start + STEP_SPAN:g} 0 2p",
               "let isupply = -i(vsrc)",
               f"wrdata step.txt isupply {probes(dut)}".rstrip()]
    lines = [f"Vsrc vpwr 0 {source}", *dut.lines(), *dut.nodeset(vdd)]
    return deck(f"{dut.name} C_eff from a {STEP_V * 1e3:g} mV rail step", conditions, dut, lines, control)


def step_figures(time, current):
    """Charge and time constant of the current drawn after the step."""
    if time[-1] < STEP_AT + STEP_SPAN * (1 - 1e-6):
        raise BenchError(f"the step run stopped at {time[-1] * 1e9:.3f} ns")
    before = current[time <= STEP_AT]
    if before.size == 0:
        raise BenchError("the step run has no point before the step")
    pick = (time >= STEP_AT) & (time <= STEP_AT + STEP_SPAN)
    moment_t, drawn = time[pick] - STEP_AT, current[pick] - before[-1]
    charge = float(np.trapezoid(drawn, moment_t))
    if charge <= 0:
        raise BenchError(f"the step drew a charge of {charge:.3g} C")
    # first moment of the current, less half the edge: exactly RC for a series RC
    tau = float(np.trapezoid(drawn * moment_t, moment_t)) / charge - STEP_EDGE / 2
    return charge / STEP_V, tau


def measure_step(dut, conditions, folder):
    simulate(folder, dut, step_deck(dut, conditions))
    header, data = read_table(folder, "step.txt")
    if header[:2] != ["time", "isupply"]:
        raise BenchError(f"{folder}/step.txt: columns {' '.join(header)}")
    check_start(dut, header, data, conditions.vdd, folder)
    capacitance, tau = step_figures(data[:, 0], data[:, 1])
    return {"ceff_step_ff": capacitance * 1e15, "step_tau_ps": tau * 1e12}


# ----------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------

def leakage_deck(dut, conditions, vdd, gmin=LEAK_GMIN):
    control = ["op", "let ileak = -i(vsrc)", f"print ileak {probes(dut)}".rstrip()]
    lines = [f"Vsrc vpwr 0 {vdd:g}", *dut.lines(leakage=True), *dut.nodeset(vdd), f".option gmin={gmin:g}"]
    return deck(f"{dut.name} supply leakage at {vdd:g} V", conditions, dut, lines, control)


def measure_leakage(dut, conditions, folder, vdd=LEAK_V, gmin=LEAK_GMIN):
    if gmin > LEAK_GMIN:
        raise BenchError(f"gmin {gmin:g} S is above {LEAK_GMIN:g} S, so it would swamp the nwell junction")
    text = simulate(folder, dut, leakage_deck(dut, conditions, vdd, gmin))
    names = ["ileak"] + [f"v({n})" for pair in dut.state_nodes() for n in pair]
    values = read_values(text, names)
    check_state(dut, values, vdd, folder)
    return floored_leakage(values["ileak"])
