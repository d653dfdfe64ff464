# ======================================================================
# transient.py  oxide stress, droop and start-up benches
# ======================================================================

import os

import numpy as np

from gucap.bench.netlist import (BAND, DRIVER, BenchError, Dut, check_start, deck, kit_spice, probes,
                                 read_table, simulate, subckt_text, subckts)
from gucap.spice import instance

PULSE_V = 4.2
PULSE_EDGE = 20e-12
PULSE_HOLDS = (("100ps", 100e-12), ("1ns", 1e-9), ("10ns", 10e-9))
HOLD_NAMES = {"100ps": "100 ps", "1ns": "1 ns", "10ns": "10 ns"}
WORST_HOLD = "worst"
VOX_KEYS = {**{label: f"vox_{label}_v" for label, _ in PULSE_HOLDS}, WORST_HOLD: "vox_peak_v"}
PULSE_AT = 100e-12
PULSE_AFTER = 2e-9
OXIDE_SPLIT = ("vox_gd_p_v", "vox_gs_p_v", "vox_gd_n_v", "vox_gs_n_v")

DROOP_STOP = 2e-9
DROOP_EDGE = (30e-12, 60e-12)

RAMPS_NS = (10.0, 10000.0)
RAMP_DELAY_NS = 10.0
STARTUP_SPAN_NS = 3000.0
STARTUP_TMAX_NS = 0.1           # halving it moves no figure by 2% or 10 ps

FALL_AT = 1e-9
FALL_TIME = 1e-9
FALL_SHARE = 0.1                # of VDD
FALL_AFTER = 1e-9
FALL_TMAX = 0.1e-12             # halving it moves no figure by 0.2%
RISE_FLOOR = 1e-9               # A, the discharge of 5.6 aF at 1.8 V


# ----------------------------------------------------------------------
# Oxide stress under a rail pulse
# ----------------------------------------------------------------------

def series(words, last="and"):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} {last} {words[-1]}"


def holds_text():
    """The holds in words, as in "100 ps, 1 ns and 10 ns"."""
    return series(HOLD_NAMES[label] for label, _ in PULSE_HOLDS)


def pulse_text():
    return f"a {PULSE_V:g} V rail pulse"


def stress_probes(devices):
    nets = sorted({n for d in devices for n in (d.drain, d.gate, d.source)} - {"0"})
    return [f"v({net})" for net in nets]


def stress_deck(dut, conditions, hold):
    vdd, t0, edge = conditions.vdd, PULSE_AT, PULSE_EDGE
    source = (f"PWL(0 {vdd:g} {t0:g} {vdd:g} {t0 + edge:g} {PULSE_V:g} "
              f"{t0 + edge + hold:g} {PULSE_V:g} {t0 + 2 * edge + hold:g} {vdd:g})")
    vectors = ["v(vpwr)"] + [p for p in stress_probes(dut.devices()) if p != "v(vpwr)"]
    control = [f"tran 0.5p {pulse_stop(hold):g} 0 1p", f"wrdata stress.txt {' '.join(vectors)}"]
    lines = [f"Vsrc vpwr 0 {source}", *dut.lines(), *dut.nodeset(vdd)]
    title = f"{dut.name} oxide voltage under a {PULSE_V:g} V rail pulse held {hold * 1e12:g} ps"
    return deck(title, conditions, dut, lines, control)


def pulse_stop(hold):
    return PULSE_AT + 2 * PULSE_EDGE + hold + PULSE_AFTER


def oxide_peaks(devices, waves):
    """Peak abs(Vgs) and abs(Vgd) of each device; waves maps node names to arrays."""
    def wave(net):
        if net == "0":
            return np.zeros_like(waves["v(vpwr)"])
        if f"v({net})" not in waves:
            raise BenchError(f"no waveform for net {net}")
        return waves[f"v({net})"]

    peaks = []
    for device in devices:
        gate = wave(device.gate)
        for terminal, net in (("gs", device.source), ("gd", device.drain)):
            peaks.append((float(np.max(np.abs(gate - wave(net)))), device.name, terminal))
    if not peaks:
        raise BenchError("no device to stress")
    return peaks


def worst_peak(peaks):
    return max(peaks, key=lambda peak: (peak[0], peak[1], peak[2]))


def fet_kind(model):
    kinds = [kind for kind in ("pfet", "nfet") if kind in model]
    if len(kinds) != 1:
        raise BenchError(f"model {model} is not one of pfet and nfet")
    return kinds[0][0]


def rail_terminal(device, terminal, supplies):
    """gs or gd of the netlist's order, with the source taken as the terminal on a supply node.

    Extraction may list drain and source either way round, so the two swap
    where only the drain is on a supply, and the netlist's order is kept
    otherwise.
    """
    if device.drain in supplies and device.source not in supplies:
        return {"gs": "gd", "gd": "gs"}[terminal]
    return terminal


def split_peaks(devices, peaks, supplies):
    """The peaks of oxide_peaks by device type and terminal, as vox_gd_p_v and the like.

    A type with no device gets no key.
    """
    listed = {(name, terminal): value for value, name, terminal in peaks}
    found = {}
    for device in devices:
        kind = fet_kind(device.model)
        for terminal in ("gs", "gd"):
            own = rail_terminal(device, terminal, supplies)
            if (device.name, own) not in listed:
                raise BenchError(f"no oxide peak of {device.name} {own}")
            found.setdefault(f"vox_{terminal}_{kind}_v", []).append(listed[device.name, own])
    return {key: max(found[key]) for key in OXIDE_SPLIT if key in found}


def check_pulse_top(wave):
    if np.max(wave) < PULSE_V - 1e-6:
        raise BenchError("the rail pulse never reached its top")


def measure_stress(dut, conditions, folder, hold):
    simulate(folder, dut, stress_deck(dut, conditions, hold))
    header, data = read_table(folder, "stress.txt")
    if header[0] != "time":
        raise BenchError(f"{folder}/stress.txt has no time column")
    if data[-1, 0] < pulse_stop(hold) * (1 - 1e-6):
        raise BenchError(f"the pulse run stopped at {data[-1, 0] * 1e9:.3f} ns")
    check_start(dut, header, data, conditions.vdd, folder)
    waves = {name.lower(): data[:, index] for index, name in enumerate(header)}
    check_pulse_top(waves["v(vpwr)"])
    devices = dut.devices()
    peaks = oxide_peaks(devices, waves)
    value, name, terminal = worst_peak(peaks)
    supplies = {dut.nodes()["VPWR"], dut.nodes()["VGND"]}
    worst = next(device for device in devices if device.name == name)
    return {"vox_peak_v": value, "vox_device": f"{name} {rail_terminal(worst, terminal, supplies)}",
            **split_peaks(devices, peaks, supplies)}


def worst_hold(by_hold):
    """The hold of the highest peak; by_hold maps a hold's label to its figures."""
    if not by_hold:
        raise BenchError("no pulse run")
    order = [label for label, _ in PULSE_HOLDS]
    return max(by_hold, key=lambda label: (by_hold[label]["vox_peak_v"], -order.index(label)))


def measure_stress_holds(dut, conditions, folder):
    """Peak oxide voltage at each hold of the pulse, and the worst of them."""
    by_hold = {label: measure_stress(dut, conditions, os.path.join(folder, f"hold_{label}"), hold)
               for label, hold in PULSE_HOLDS}
    worst = worst_hold(by_hold)
    figures = {VOX_KEYS[label]: by_hold[label]["vox_peak_v"] for label in by_hold}
    figures.update({VOX_KEYS[WORST_HOLD]: by_hold[worst]["vox_peak_v"], "vox_hold": HOLD_NAMES[worst],
                    "vox_device": by_hold[worst]["vox_device"]})

    # by type and terminal, each hold and the worst of them
    for key in OXIDE_SPLIT:
        held = {label: by_hold[label][key] for label in by_hold if key in by_hold[label]}
        if held:
            figures.update({f"{key[:-2]}_{label}_v": value for label, value in held.items()})
            figures[key] = max(held.values())
    return figures


# ----------------------------------------------------------------------
# Droop, thesis first setup
# ----------------------------------------------------------------------

def driver_text():
    return subckt_text(kit_spice(), DRIVER)


def driver_lines(vdd, load_ff):
    """The kit's inv_2 on VPWR, its input falling from 30 ps to 60 ps, and its load."""
    start, end = DROOP_EDGE
    text = driver_text()
    ports = subckts(text)[DRIVER.lower()][0]
    nodes = {"A": "in", "Y": "out", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    return [text.rstrip(),
            instance(DRIVER, [p.upper() for p in ports], nodes, "Xdrv"),
            f"Cload out 0 {load_ff:.6g}f",
            f"Vin in 0 PWL(0 {vdd:g} {start:g} {vdd:g} {end:g} 0)"]


def droop_deck(dut, conditions, load_ff):
    vdd = conditions.vdd
    lines = [*driver_lines(vdd, load_ff), *dut.lines(), f".ic v(vpwr)={vdd:g}", *dut.nodeset(vdd)]
    control = [f"tran 0.5p {DROOP_STOP:g} 0 1p", f"wrdata droop.txt v(vpwr) v(out) {probes(dut)}".rstrip()]
    return deck(f"{dut.name} droop, no supply, inv_2 switching {load_ff:.3g} fF", conditions, dut, lines, control)


def droop_figures(time, supply, vdd):
    if time[-1] < DROOP_STOP * (1 - 1e-6):
        raise BenchError(f"the droop run stopped at {time[-1] * 1e9:.3f} ns")
    if abs(supply[0] - vdd) > 1e-3 * vdd:
        raise BenchError(f"VPWR starts at {supply[0]:.4f} V, not at {vdd:g} V")
    return (vdd - float(np.min(supply))) * 1e3, float(supply[-1])


def switched_capacitance(conditions, folder, load_ff):
    """Charge that the driver and its load draw from an ideal supply, over VDD."""
    vdd = conditions.vdd
    lines = [*driver_lines(vdd, load_ff), f"Vsrc vpwr 0 {vdd:g}"]
    control = [f"tran 0.5p {DROOP_STOP:g} 0 1p", "let isupply = -i(vsrc)", "wrdata supply.txt isupply"]
    empty = Dut("none", 0, "", [])
    simulate(folder, empty, deck("driver and load on an ideal supply", conditions, empty, lines, control))
    _, data = read_table(folder, "supply.txt", ["time", "isupply"])
    if data[-1, 0] < DROOP_STOP * (1 - 1e-6):
        raise BenchError(f"the supply run stopped at {data[-1, 0] * 1e9:.3f} ns")
    charge = float(np.trapezoid(data[:, 1] - data[0, 1], data[:, 0]))
    return charge / vdd * 1e15


def measure_droop(dut, conditions, folder, load_ff):
    simulate(folder, dut, droop_deck(dut, conditions, load_ff))
    header, data = read_table(folder, "droop.txt")
    if header[:3] != ["time", "v(vpwr)", "v(out)"]:
        raise BenchError(f"{folder}/droop.txt: columns {' '.join(header)}")
    check_start(dut, header, data, conditions.vdd, folder)
    droop_mv, final_v = droop_figures(data[:, 0], data[:, 1], conditions.vdd)
    return {"droop_mv": droop_mv, "droop_final_v": final_v, "wave": (data[:, 0], data[:, 1])}


# ----------------------------------------------------------------------
# Supply ramp, thesis second setup
# ----------------------------------------------------------------------

def fall_stop():
    return FALL_AT + FALL_TIME + FALL_AFTER


def ramp_deck(dut, conditions, tmax=FALL_TMAX):
    vdd, start, end = conditions.vdd, FALL_AT, FALL_AT + FALL_TIME
    source = f"PWL(0 {vdd:g} {start:g} {vdd:g} {end:g} {vdd * (1 - FALL_SHARE):.6g})"
    control = [f"tran {tmax:g} {fall_stop():g} 0 {tmax:g}",
               "let isupply = -i(vsrc)",
               f"wrdata ramp.txt isupply {probes(dut)}".rstrip()]
    lines = [f"Vsrc vpwr 0 {source}", *dut.lines(), *dut.nodeset(vdd)]
    title = f"{dut.name} supply current, VPWR falling {FALL_SHARE * 100:g}% in {FALL_TIME * 1e9:g} ns"
    return deck(title, conditions, dut, lines, control)


def first_rise(time, wave, level):
    """First time that wave reaches level, interpolated, and the index of the point that does."""
    above = np.flatnonzero(wave >= level)
    if above.size == 0 or above[0] == 0:
        raise BenchError(f"the supply current does not rise to {level:.4g} A over the ramp")
    return crossing(time, wave, level, above[0] - 1), above[0]


def ramp_figures(time, current, vdd):
    """Average capacitance over the ramp (equation 4.7) and the rise slope of the discharge current.

    current is drawn from the supply, so it turns negative while the falling
    rail discharges the cell.
    """
    start, end = FALL_AT, FALL_AT + FALL_TIME
    if np.any(np.diff(time) <= 0):
        raise BenchError("the ramp run's time does not rise")
    if time[-1] < fall_stop() * (1 - 1e-6):
        raise BenchError(f"the ramp run stopped at {time[-1] * 1e9:.3f} ns")
    if time[0] > start:
        raise BenchError("the ramp run has no point before the ramp")
    inside = (time > start) & (time < end)
    if inside.sum() < 10:
        raise BenchError(f"only {inside.sum()} points over the ramp")

    # window edges interpolated, baseline at the start of the ramp
    moment = np.concatenate([[start], time[inside], [end]])
    drawn = np.interp(moment, time, current)
    discharge = drawn[0] - drawn
    peak = float(np.max(discharge))
    if peak < RISE_FLOOR:
        raise BenchError(f"the supply current never rises over the ramp (peak {peak:.3g} A)")
    average = float(np.trapezoid(discharge, moment)) / FALL_TIME
    if average <= 0:
        raise BenchError(f"the ramp draws an average of {average:.3g} A out of the cell")

    low, low_index = first_rise(moment, discharge, 0.1 * peak)
    high, high_index = first_rise(moment, discharge, 0.9 * peak)
    if high_index == low_index:
        raise BenchError(f"the supply current rises from 10% to 90% within one time step at {low * 1e9:.4f} ns")
    return average * FALL_TIME / (FALL_SHARE * vdd), 0.8 * peak / (high - low)


def read_ramp(dut, folder, vdd):
    header, data = read_table(folder, "ramp.txt")
    if header[:2] != ["time", "isupply"]:
        raise BenchError(f"{folder}/ramp.txt: columns {' '.join(header)}")
    check_start(dut, header, data, vdd, folder)
    capacitance, slope = ramp_figures(data[:, 0], data[:, 1], vdd)
    return {"ramp_cavg_ff": float(capacitance * 1e15), "ramp_slope_a_per_s": float(slope)}


def measure_ramp(dut, conditions, folder, tmax=FALL_TMAX):
    simulate(folder, dut, ramp_deck(dut, conditions, tmax))
    return read_ramp(dut, folder, conditions.vdd)


# ----------------------------------------------------------------------
# Start-up after a supply ramp
# ----------------------------------------------------------------------

def startup_deck(dut, conditions, ramp_ns, stop_ns, tmax_ns=STARTUP_TMAX_NS):
    vdd, start, end = conditions.vdd, RAMP_DELAY_NS, RAMP_DELAY_NS + ramp_ns
    lines = [f"Vsrc vsrc 0 PWL(0 0 {start:g}n 0 {end:g}n {vdd:g})",
             "Rsrc vsrc vpwr 1",
             *dut.lines(),
             ".ic " + " ".join(f"v({h})=0 v({l})=0" for h, l in dut.state_nodes())]
    control = [f"tran {tmax_ns:g}n {stop_ns:g}n 0 {tmax_ns:g}n uic",
               f"wrdata tran.txt v(vpwr) {probes(dut)}"]
    return deck(f"{dut.name} start-up after a {ramp_ns:g} ns ramp", conditions, dut, lines, control)


def crossing(time, wave, level, index):
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    if v1 == v0:
        return t1
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def settle_time(time, wave, level, above):
    inside = wave > level if above else wave < level
    if not inside[-1]:
        return None
    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        return time[0]
    return crossing(time, wave, level, outside[-1])


def startup_ns(data, vdd, stop_ns, tmax_ns=STARTUP_TMAX_NS):
    """Time from VPWR passing 90% of VDD until every internal net stays in its band; None if never."""
    time = data[:, 0]
    if abs(time[-1] * 1e9 - stop_ns) > 1e-3 * stop_ns:
        raise BenchError(f"transient stopped at {time[-1] * 1e9:.1f} ns of {stop_ns} ns")
    if data.shape[1] < 4 or data.shape[1] % 2:
        raise BenchError("the start-up table needs VPWR and pairs of internal nets")

    supply = data[:, 1]
    rising = np.flatnonzero((supply[:-1] < 0.9 * vdd) & (supply[1:] >= 0.9 * vdd))
    if rising.size == 0:
        raise BenchError("VPWR never passed 90% of VDD")
    t90 = crossing(time, supply, 0.9 * vdd, rising[0])

    settled = []
    for column in range(2, data.shape[1], 2):
        high = settle_time(time, data[:, column], (1 - BAND) * vdd, above=True)
        low = settle_time(time, data[:, column + 1], BAND * vdd, above=False)
        if high is None or low is None:
            return None, t90
        settled += [high, low]

    # An internal net can't settle before VPWR passes 90%, so a residue
    # within one time step is interpolation and reads 0. Anything earlier
    # points at a wrong net pair or probe order.
    value = (max(settled) - t90) * 1e9
    if value < -tmax_ns:
        raise BenchError(f"the internal nets settle {-value:.4g} ns before VPWR passes 90% of VDD, more than "
                         f"one {tmax_ns:g} ns time step, which points at a wrong net pair or probe order")
    return max(0.0, value), t90


def measure_startup(dut, conditions, folder, ramp_ns, span_ns=STARTUP_SPAN_NS, tmax_ns=STARTUP_TMAX_NS):
    """Start-up in ns; a cell still off at the end reads as the whole span, a lower bound."""
    if not dut.state:
        raise BenchError(f"{dut.name} has no internal nets to watch")
    stop_ns = RAMP_DELAY_NS + ramp_ns + span_ns
    simulate(folder, dut, startup_deck(dut, conditions, ramp_ns, stop_ns, tmax_ns))
    _, data = read_table(folder, "tran.txt")
    value, t90 = startup_ns(data, conditions.vdd, stop_ns, tmax_ns)
    if value is None:
        return stop_ns - t90 * 1e9, False
    return value, True


def worst_startup(results):
    """The slower of the ramps; results are (ns, settled) pairs."""
    if not results:
        raise BenchError("no start-up run")
    return max(results, key=lambda result: (result[0], not result[1]))
