# ======================================================================
# gated.py  Ctrl benches and checks of the gated cells
# ======================================================================

import math
import os
from dataclasses import dataclass, replace

import numpy as np

from gucap import models
from gucap.bench.netlist import (BAND, KIT, BenchError, Dut, deck, is_fet, kit_spice, own_conditions, read_table,
                                 simulate, spice_number, subckt_text, subckts)
from gucap.bench.smallsignal import LEAK_GMIN, measure_leakage
from gucap.spice import floored_leakage, instance, read_values, run_ngspice

CTRL_CELLS = 64
CTRL_BUFFER = KIT + "buf_4"
CTRL_EDGE = 50e-12              # s, buffer input
RAIL_R = 0.1                    # ohm, each rail
RAIL_L = 0.2e-9                 # H, each rail

# Ctrl toggles on, off, on, off. Halving RAIL_TMAX to 5 ps moved the worst
# deviation of gu_gdecap_12 by at most 1.1% and its edge charge by under
# 0.1%, at tt from -40 C to 25 C under both charge models and at ss -40 C.
# A 20 ps step moved the deviation by 6% at tt -40 C.
ON_EDGES = 2
FIRST_ON = 4e-9
ON_TIME = 8e-9
OFF_TIME = 20e-9
AFTER_LAST = 8e-9
RAIL_TMAX = 10e-12
STATIC_SPAN = 1e-9              # end of each on phase, averaged for the static current
EDGE_WINDOW = 3e-9              # Ctrl at the cells must cross VDD/2 this soon after its input edge

# The models leave a virtual rail floating while its gating device is off,
# so each is pulled to its discharged rail over every off phase and let go
# before the next on edge. Under the NQS cards the gated NMOS returns its
# channel charge slowly, and a hold of 5 ns let the rail climb back to
# 25 mV after release, so the hold is 13 ns.
DISCHARGE_R = 10e3              # ohm, each cell
DISCHARGE_AFTER = 4e-9          # from the off edge
DISCHARGE_RAMP = 0.5e-9
DISCHARGE_BEFORE = 2e-9         # let go this long before the on edge
DISCHARGED_V = 5e-3             # V, largest virtual rail offset at an on edge

# one cell on ideal rails
PIECE_AT = 0.5e-9
PIECE_RAMP = 1e-9               # virtual rail swing
PIECE_SETTLE = 4e-9
PIECE_TMAX = 2e-12

CTRL_CAP_RAMP = 1e-9
CTRL_CAP_POINTS = 73            # DC bias points of the AC check, 0 to VDD
CTRL_AC_FREQ = 1e7

SUBTHRESHOLD_VGS = (0.2, 0.3)   # V, magnitude at the reference finger

CHARGE_LIMIT = 0.10
LDIDT_LIMIT = 1.5
LEAK_LIMIT = 0.10
CTRL_CAP_LIMIT = 0.10


# ----------------------------------------------------------------------
# Gating device and probe copy
# ----------------------------------------------------------------------

def rail_level(rail, vdd):
    return vdd if rail == "VPWR" else 0.0


@dataclass(frozen=True)
class Gating:
    kind: str
    virtual: str                # virtual rail
    gate: str                   # gate of the gating device
    switched: str               # rail that the gating device joins to the virtual rail
    rest: str                   # rail that a discharged virtual rail sits at

    def enabled(self, vdd):
        return rail_level(self.switched, vdd)

    def discharged(self, vdd):
        return rail_level(self.rest, vdd)

    def gate_off(self, vdd):
        return rail_level(self.switched, vdd)

    def gate_on(self, vdd):
        return rail_level(self.rest, vdd)

    @property
    def supplied(self):
        """True where the virtual rail's charge comes from VDD through the gating device."""
        return self.switched == "VPWR"


# keyed by the (high, low) pair of the on-state
GATINGS = {("VV", "SLEEP"): Gating("header", "VV", "SLEEP", "VPWR", "VGND"),
           ("EN", "VG"): Gating("footer", "VG", "EN", "VGND", "VPWR")}
RAIL_NODES = {"VPWR": "vpwr", "VGND": "vgnd"}


def gating_of(dut):
    pairs = [(high.upper(), low.upper()) for high, low in dut.state]
    if len(pairs) != 1 or pairs[0] not in GATINGS:
        raise BenchError(f"{dut.name} is no gated cell: its on-state nets are {dut.state}, expected one of "
                         f"{', '.join(f'{high} and {low}' for high, low in GATINGS)}")
    return GATINGS[pairs[0]]


def probe_name(dut):
    return f"{dut.name}_probe"


def net_names(body):
    words = set()
    for line in body:
        words.update(word.lower() for word in line.split()[1:] if "=" not in word)
    return words


def probe_text(dut, factor=1):
    """A copy of the cell's subcircuit with the virtual rail and the gate as extra ports, last, scaled factor times."""
    gating = gating_of(dut)
    extra = [gating.virtual, gating.gate]
    library = subckts(dut.text)
    if dut.name.lower() not in library:
        raise BenchError(f"the netlist of {dut.name} has no .subckt {dut.name}")
    ports, body = library[dut.name.lower()]
    missing = [net for net in extra if net.lower() not in net_names(body)]
    if missing:
        raise BenchError(f"{dut.name} has no net {' or '.join(missing)}, so no probe copy can be made")
    taken = [net for net in extra if net.lower() in (port.lower() for port in ports)]
    if taken:
        raise BenchError(f"{dut.name} already has {', '.join(taken)} as a port")
    if factor != 1:
        body = [scale_line(dut.name, line, factor) for line in body]
    name = probe_name(dut)
    return "\n".join([f".subckt {name} {' '.join(ports + extra)}", *body, f".ends {name}", ""])


def probe_dut(dut, factor=1):
    """The netlist with the probe copy added; ports as the cell's, then the virtual rail and the gate."""
    gating = gating_of(dut)
    return Dut(probe_name(dut), dut.sites, dut.text.rstrip() + "\n" + probe_text(dut, factor),
               list(dut.ports) + [gating.virtual, gating.gate], inputs=dict(dut.inputs), nwell=dut.nwell)


# ----------------------------------------------------------------------
# Scaled probe
# ----------------------------------------------------------------------

def scaled_word(word, factor):
    key, value = word.split("=", 1)
    return f"{key}={spice_number(value) * factor:.9g}"


def scale_line(name, line, factor):
    """One netlist line standing for factor copies of itself.

    Fets take mult, which the scaled model copy hands to the M line of the
    kit's subcircuit. Capacitors, diodes and resistors take m. A kit diode
    subcircuit, such as the nwell junction, ignores both, so its area and
    perimeter are scaled instead.
    """
    words = line.split()
    keys = {word.split("=", 1)[0].lower(): index for index, word in enumerate(words) if "=" in word}
    kind = words[0][0].lower()
    positional = [word for word in words[1:] if "=" not in word]
    model = positional[-1].lower() if positional else ""
    if kind in "cdr":
        targets = ["m"]
    elif kind == "x" and is_fet(model) and "m" not in keys:
        targets = ["mult"]
    elif kind == "x" and model.startswith("sky130_fd_pr__") and "diode" in model and {"area", "perim"} <= set(keys):
        targets = ["area", "perim"]
    else:
        raise BenchError(f"{name}: {words[0]} can't stand for {factor} copies of itself in a scaled probe ({line})")
    for key in targets:
        if key in keys:
            words[keys[key]] = scaled_word(words[keys[key]], factor)
        else:
            words.append(f"{key}={factor:g}")
    return " ".join(words)


def check_scalable(dut, charge):
    """Every fet of the cell is a kit subcircuit that mult scales whole in the scaled copy."""
    cards = models.scaled_cards(charge)
    partial = sorted({device.model for device in dut.devices()} - models.single_fets(cards))
    if partial:
        raise BenchError(f"{dut.name}: {', '.join(partial)} hold more than their M line in {cards}, so mult does not "
                         "scale them whole; run the Ctrl rail bench with explicit cells")


def scaled_conditions(conditions, folder):
    """The caller's process, VDD, temperature and charge model on the scaled model copy, derived where missing."""
    if conditions.scaled:
        return conditions
    if not os.path.isfile(os.path.join(models.copy_folder(conditions.charge, True), models.LIBRARY)):
        models.derive()
    return own_conditions(conditions.process, conditions.vdd, conditions.temp, os.path.join(folder, "headers"),
                          conditions.charge, scaled=True)


def disabled_inputs(dut):
    """Each input on the other rail than in the enabled state."""
    flipped = {"vpwr": "0", "0": "vpwr"}
    unknown = [port for port, node in dut.inputs.items() if node not in flipped]
    if unknown or not dut.inputs:
        raise BenchError(f"{dut.name} has no input on a rail to disable it with ({dut.inputs})")
    return {port: flipped[node] for port, node in dut.inputs.items()}


def ctrl_levels(dut, vdd):
    """Disabled and enabled level of the inputs, which the benches drive as one node."""
    levels = {(node, flipped) for node, flipped in zip(dut.inputs.values(), disabled_inputs(dut).values())}
    if len(levels) != 1:
        raise BenchError(f"the inputs of {dut.name} are enabled on different rails ({dut.inputs})")
    enabled, disabled = levels.pop()
    return (vdd if disabled == "vpwr" else 0.0), (vdd if enabled == "vpwr" else 0.0)


def ctrl_nodes(dut):
    """Probe nodes of one cell on ideal rails, its inputs on one node ctrl."""
    gating = gating_of(dut)
    nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", gating.virtual: "virtual", gating.gate: "gate"}
    nodes.update({port: "ctrl" for port in dut.inputs})
    return nodes


def local_nodes(dut, index):
    """Probe nodes of cell index on the local rails of the Ctrl rail bench."""
    gating = gating_of(dut)
    nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd",
             gating.virtual: f"virtual{index}", gating.gate: f"gate{index}"}
    nodes.update({port: "ctrl" for port in dut.inputs})
    return nodes


def gating_devices(dut):
    """The gating fingers: gate on the gate net, one diffusion on the virtual rail."""
    gating = gating_of(dut)
    gate, virtual = f"xdut.{gating.gate.lower()}", f"xdut.{gating.virtual.lower()}"
    fingers = [d for d in dut.devices() if d.gate == gate and virtual in (d.drain, d.source)]
    if not fingers:
        raise BenchError(f"{dut.name} has no device with its gate on {gating.gate} and a diffusion on {gating.virtual}")
    sizes = {(d.model, d.width, d.length) for d in fingers}
    if len(sizes) != 1:
        raise BenchError(f"the gating fingers of {dut.name} differ in model or size: {sorted(sizes)}")
    return fingers


# ----------------------------------------------------------------------
# Waveform figures
# ----------------------------------------------------------------------

def window(time, wave, start, end):
    """Points of wave from start to end, with both ends interpolated."""
    inside = (time > start) & (time < end)
    moment = np.concatenate([[start], time[inside], [end]])
    return moment, np.interp(moment, time, wave)


def pulse_charge(time, current, start, end, static_span=STATIC_SPAN):
    """Charge of a current pulse from start to end, less the static current of the window's last span."""
    if end - start <= static_span:
        raise BenchError(f"a window of {(end - start) * 1e9:.3g} ns holds no static span")
    if time[0] > start or time[-1] < end * (1 - 1e-6):
        raise BenchError(f"the run covers {time[0] * 1e9:.3g} to {time[-1] * 1e9:.3g} ns, "
                         f"not the window {start * 1e9:.3g} to {end * 1e9:.3g} ns")
    moment, drawn = window(time, current, start, end)
    late, tail = window(time, current, end - static_span, end)
    static = float(np.trapezoid(tail, late)) / static_span
    return float(np.trapezoid(drawn - static, moment)), static


def crossing_time(time, wave, index, level):
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t1 if v1 == v0 else t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def half_width(time, pulse):
    """Full width at half the peak of a pulse, interpolated at both sides."""
    peak = int(np.argmax(pulse))
    half = pulse[peak] / 2
    if pulse[peak] <= 0:
        raise BenchError("the supply current has no pulse")
    before = np.flatnonzero(pulse[:peak] < half)
    after = np.flatnonzero(pulse[peak:] < half)
    if before.size == 0 or after.size == 0:
        raise BenchError("the supply current pulse is cut off by its window")
    left = crossing_time(time, pulse, before[-1], half)
    right = crossing_time(time, pulse, peak + after[0] - 1, half)
    return float(right - left)


def edge_crossings(time, wave, level, rising):
    above = wave >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    if rising:
        index = index[~above[index]]
    else:
        index = index[above[index]]
    return [float(crossing_time(time, wave, i, level)) for i in index]


def worst_edge(edges):
    """The on edge of the largest deviation, the earlier of equal ones."""
    if not edges:
        raise BenchError("no on edge")
    return max(edges, key=lambda edge: (edge["deviation_mv"], -edge["at_ns"]))


# ----------------------------------------------------------------------
# Ctrl rail bench
# ----------------------------------------------------------------------

def schedule():
    """On and off edges of the buffer input, in s."""
    period = ON_TIME + OFF_TIME
    on = [FIRST_ON + k * period for k in range(ON_EDGES)]
    return on, [t + ON_TIME for t in on]


def rail_stop():
    return schedule()[1][-1] + AFTER_LAST


def ctrl_input(vdd):
    points = [(0.0, 0.0)]
    for start, end in zip(*schedule()):
        points += [(start, 0.0), (start + CTRL_EDGE, vdd), (end, vdd), (end + CTRL_EDGE, 0.0)]
    return "PWL(" + " ".join(f"{t:.6g} {v:g}" for t, v in points) + ")"


def discharge_control():
    """1 while the virtual rails are pulled to their discharged rail, 0 while they are let go."""
    on, off = schedule()
    release = on[0] - DISCHARGE_BEFORE
    points = [(0.0, 1), (release - DISCHARGE_RAMP, 1), (release, 0)]
    for end, start in zip(off, on[1:]):
        release = start - DISCHARGE_BEFORE
        points += [(end + DISCHARGE_AFTER, 0), (end + DISCHARGE_AFTER + DISCHARGE_RAMP, 1),
                   (release - DISCHARGE_RAMP, 1), (release, 0)]
    return "PWL(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"


def discharge_text(gating, vdd):
    return (f"virtual rails pulled to {gating.discharged(vdd):g} V through {DISCHARGE_R / 1e3:g} kohm from "
            f"{DISCHARGE_AFTER * 1e9:g} ns after each off edge until {DISCHARGE_BEFORE * 1e9:g} ns before the next "
            "on edge")


def buffer_lines():
    text = subckt_text(kit_spice(), CTRL_BUFFER)
    ports = subckts(text)[CTRL_BUFFER.lower()][0]
    nodes = {"A": "ctrl_in", "X": "ctrl", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    return [text.rstrip(), instance(CTRL_BUFFER, [p.upper() for p in ports], nodes, "Xbuf")]


def rail_form(count, scaled):
    """Probe instances in the deck and the cells that each stands for."""
    return (1, count) if scaled else (count, 1)


def rail_deck(dut, conditions, count, tmax=RAIL_TMAX, scaled=True):
    gating = gating_of(dut)
    probes, factor = rail_form(count, scaled)
    probe = probe_dut(dut, factor)
    vdd = conditions.vdd
    if ctrl_levels(dut, vdd) != (0.0, vdd):
        raise BenchError(f"{dut.name} is not enabled by Ctrl high, which the Ctrl rail bench drives")
    if scaled and not conditions.scaled:
        raise BenchError(f"{conditions.header} holds the kit's fets, which ignore mult, so no scaled probe can run "
                         "on it")
    rest = RAIL_NODES[gating.rest]
    discharge = f" * {factor}" if factor != 1 else ""
    lines = [f"Vsupply supply 0 {vdd:g}",
             f"Rpwr supply pwr_feed {RAIL_R:g}",
             f"Lpwr pwr_feed vpwr {RAIL_L:g}",
             f"Rgnd vgnd gnd_feed {RAIL_R:g}",
             f"Lgnd gnd_feed 0 {RAIL_L:g}",
             *buffer_lines(),
             f"Vin ctrl_in 0 {ctrl_input(vdd)}",
             f"Vdischarge discharge 0 {discharge_control()}"]
    for index in range(probes):
        virtual = f"virtual{index}"
        lines += [instance(probe.name, probe.ports, local_nodes(dut, index), f"Xc{index}"),
                  f"Bdischarge{index} {virtual} {rest} I = v({virtual}, {rest}) * v(discharge) / {DISCHARGE_R:g}"
                  f"{discharge}"]
    vectors = " ".join(f"v(virtual{index})" for index in range(probes))
    control = [f"tran {tmax:g} {rail_stop():g} 0 {tmax:g}",
               "let isupply = -i(vsupply)",
               f"wrdata rail.txt isupply v(vpwr) v(vgnd) v(ctrl) {vectors}"]
    cells = f"{count} cells as one probe scaled {count} times" if scaled else f"{count} cells"
    title = (f"{dut.name}, {cells} on one Ctrl line from {CTRL_BUFFER}, each rail {RAIL_R:g} ohm and "
             f"{RAIL_L * 1e9:g} nH, Ctrl on {ON_TIME * 1e9:g} ns and off {OFF_TIME * 1e9:g} ns twice, "
             f"{discharge_text(gating, vdd)}")
    return deck(title, conditions, probe, lines, control)


RAIL_COLUMNS = ["time", "isupply", "v(vpwr)", "v(vgnd)", "v(ctrl)"]


def read_rail(folder, count):
    header, data = read_table(folder, "rail.txt")
    expected = RAIL_COLUMNS + [f"v(virtual{index})" for index in range(count)]
    missing = [name for name in expected if name not in header]
    if missing:
        raise BenchError(f"{folder}/rail.txt has no {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    columns = {name: data[:, header.index(name)] for name in expected}
    time = columns["time"]
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{folder}/rail.txt: time does not rise")
    if time[-1] < rail_stop() * (1 - 1e-6):
        raise BenchError(f"{folder}: the Ctrl rail run stopped at {time[-1] * 1e9:.3f} ns of {rail_stop() * 1e9:g} ns")
    return columns


def check_edges(name, time, ctrl, vdd):
    """Ctrl at the cells crosses VDD/2 once after each input edge, in turn."""
    on, off = schedule()
    rising = edge_crossings(time, ctrl, vdd / 2, True)
    falling = edge_crossings(time, ctrl, vdd / 2, False)
    found = []
    for start, crossings, sense in [(t, rising, "on") for t in on] + [(t, falling, "off") for t in off]:
        near = [t for t in crossings if start <= t <= start + EDGE_WINDOW]
        if len(near) != 1:
            raise BenchError(f"{name}: the Ctrl {sense} edge after {start * 1e9:g} ns is missing "
                             f"({len(near)} crossings of VDD/2 within {EDGE_WINDOW * 1e9:g} ns)")
        found.append(near[0])
    if len(rising) != len(on) or len(falling) != len(off):
        raise BenchError(f"{name}: Ctrl crosses VDD/2 {len(rising)} times rising and {len(falling)} times falling, "
                         f"expected {len(on)} and {len(off)}")
    return found


def rise_time(time, wave, vdd, start):
    """10% to 90% rise of wave after start."""
    moment, values = window(time, wave, start, start + EDGE_WINDOW)
    low = edge_crossings(moment, values, 0.1 * vdd, True)
    high = edge_crossings(moment, values, 0.9 * vdd, True)
    if not low or not high or high[0] <= low[0]:
        raise BenchError(f"Ctrl does not rise from 10% to 90% of VDD within {EDGE_WINDOW * 1e9:g} ns "
                         f"of {start * 1e9:g} ns")
    return high[0] - low[0]


def virtual_before(name, columns, count, level, start):
    """The virtual rail of every probe at an on edge; fails on one that is not discharged."""
    values = [float(np.interp(start, columns["time"], columns[f"v(virtual{index})"])) for index in range(count)]
    worst = max(range(count), key=lambda index: abs(values[index] - level))
    if abs(values[worst] - level) > DISCHARGED_V:
        raise BenchError(f"{name}: cell {worst} holds its virtual rail at {values[worst] * 1e3:.1f} mV at the on "
                         f"edge of {start * 1e9:g} ns, more than {DISCHARGED_V * 1e3:g} mV from "
                         f"{level * 1e3:g} mV, so the edge did not start discharged")
    return values


def check_turned_on(name, columns, count, level, vdd, end):
    for index in range(count):
        value = float(np.interp(end, columns["time"], columns[f"v(virtual{index})"]))
        if abs(value - level) > BAND * vdd:
            raise BenchError(f"{name}: cell {index} holds its virtual rail at {value:.3f} V at the end of the on "
                             f"phase, so it did not turn on")


def rail_figures(name, columns, count, gating, vdd, cells=None):
    """Rail deviation, edge charges and the virtual rails before each on edge.

    count is the number of probes in the run and cells the number of cells
    that they stand for. Each cell of a probe reads that probe's virtual rail.
    """
    cells = cells or count
    if cells % count:
        raise BenchError(f"{name}: {count} probes can't stand for {cells} cells")
    time = columns["time"]
    check_edges(name, time, columns["v(ctrl)"], vdd)
    deviation = np.abs(columns["v(vpwr)"] - columns["v(vgnd)"] - vdd)
    worst = int(np.argmax(deviation))
    edges = []
    for start, end in zip(*schedule()):
        probed = virtual_before(name, columns, count, gating.discharged(vdd), start)
        before = [value for value in probed for _ in range(cells // count)]
        check_turned_on(name, columns, count, gating.enabled(vdd), vdd, end)
        charge, static = pulse_charge(time, columns["isupply"], start, end)
        moment, drawn = window(time, columns["isupply"], start, end)
        _, spread = window(time, deviation, start, end)
        edges.append({"at_ns": start * 1e9, "charge_pc": charge * 1e12, "static_na": static * 1e9,
                      "width_ps": half_width(moment, drawn - static) * 1e12,
                      "peak_ma": float(np.max(drawn - static)) * 1e3,
                      "deviation_mv": float(np.max(spread)) * 1e3, "virtual_before_v": before})
    return {"ctrl_rail_pct": float(deviation[worst]) / vdd * 100,
            "ctrl_rail_mv": float(deviation[worst]) * 1e3,
            "ctrl_rail_at_ns": float(time[worst]) * 1e9,
            "ctrl_rise_ps": rise_time(time, columns["v(ctrl)"], vdd, schedule()[0][0]) * 1e12,
            "edges": edges}


def ctrl_rail(dut, conditions, folder, count=CTRL_CELLS, scaled=True):
    """Rail deviation of count cells switched on together, with the charge and L di/dt checks of each on edge.

    The cells share their three nodes with no wire between them, so they
    move as one. The scaled form runs one probe with every device scaled
    count times on the scaled model copy of the caller's charge model, and
    the explicit form runs count probes on the caller's own models.
    """
    gating = gating_of(dut)
    probes, factor = rail_form(count, scaled)
    probe = probe_dut(dut, factor)
    rail_conditions = conditions
    if scaled:
        rail_conditions = scaled_conditions(conditions, folder)
        check_scalable(dut, conditions.charge)
    run = os.path.join(folder, "rail")
    simulate(run, probe, rail_deck(dut, rail_conditions, count, scaled=scaled))
    figures = rail_figures(dut.name, read_rail(run, probes), probes, gating, conditions.vdd, count)
    # a linear ramp of the same 10% to 90% slope, in whole ps
    ramp_ps = round(figures["ctrl_rise_ps"] / 0.8)
    pieces = charge_pieces(dut, conditions, os.path.join(folder, "pieces"), ramp_ps * 1e-12)
    estimate_pc = count * pieces["charge_cell_fc"] * 1e-3
    for edge in figures["edges"]:
        edge["charge_error"], edge["charge_agrees"] = charge_check(edge["charge_pc"], estimate_pc)
        edge["ldidt_mv"] = ldidt_estimate_mv(edge["charge_pc"], edge["width_ps"])
        edge["ldidt_ratio"], edge["ldidt_agrees"] = ldidt_check(edge["ldidt_mv"], edge["deviation_mv"])
    return {**figures, **pieces, "cells": count, "scaled": scaled, "gating": gating.kind,
            "virtual_net": gating.virtual,
            "charge_estimate_pc": estimate_pc, "worst_edge_ns": worst_edge(figures["edges"])["at_ns"],
            "virtual_before_v": [edge["virtual_before_v"] for edge in figures["edges"]],
            "charge_pc": [edge["charge_pc"] for edge in figures["edges"]]}


# ----------------------------------------------------------------------
# Charge of one cell on ideal rails
# ----------------------------------------------------------------------

def piece_deck(dut, conditions, title, sources, vectors, stop):
    """One probe copy on ideal rails, writing the current that each named source gives."""
    probe = probe_dut(dut)
    control = [f"tran {PIECE_TMAX:g} {stop:g} 0 {PIECE_TMAX:g}",
               *(f"let i{name} = -i(v{name})" for name in vectors),
               "wrdata piece.txt " + " ".join(f"i{name}" for name in vectors)]
    lines = [f"Vvpwr vpwr 0 {conditions.vdd:g}", *sources, instance(probe.name, probe.ports, ctrl_nodes(dut))]
    return probe, deck(title, conditions, probe, lines, control)


def ramp(start_v, end_v, duration):
    return f"PWL(0 {start_v:g} {PIECE_AT:g} {start_v:g} {PIECE_AT + duration:.6g} {end_v:g})"


def piece_charges(folder, names, stop):
    """Charge from each named source over the run, less its static current."""
    _, data = read_table(folder, "piece.txt", ["time"] + [f"i{name}" for name in names])
    time = data[:, 0]
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{folder}: the run stopped at {time[-1] * 1e9:.3f} ns of {stop * 1e9:g} ns")
    return {name: pulse_charge(time, data[:, index + 1], 0.0, stop)[0] for index, name in enumerate(names)}


def virtual_charge(dut, conditions, folder):
    """Charge that VDD gives the virtual rail over its swing, found with the gating device off.

    The virtual rail is driven through the probe port from its discharged
    level to its enabled level. The gated NMOS of a header cell swings from
    0 V through depletion into inversion, so its charge over the swing is
    not its small-signal C_eff at VDD times VDD, and C is taken here as
    charge per volt over the full swing. A header cell's virtual rail is
    charged from VDD through the header, so the probe's charge counts; a
    footer cell's is emptied into VGND, so only the charge that VPWR gives
    counts.
    """
    gating = gating_of(dut)
    vdd = conditions.vdd
    stop = PIECE_AT + PIECE_RAMP + PIECE_SETTLE
    sources = [f"Vctrl ctrl 0 {ctrl_levels(dut, vdd)[0]:g}",
               f"Vvirtual virtual 0 {ramp(gating.discharged(vdd), gating.enabled(vdd), PIECE_RAMP)}"]
    probe, text = piece_deck(dut, conditions, f"{dut.name} virtual rail swung with the gating device off",
                             sources, ["vpwr", "virtual"], stop)
    simulate(folder, probe, text)
    found = piece_charges(folder, ["vpwr", "virtual"], stop)
    return found["vpwr"] + (found["virtual"] if gating.supplied else 0.0)


def switching_charge(dut, conditions, folder, ctrl_ramp):
    """Charge that VDD gives one cell as Ctrl rises, its virtual rail held at the enabled level; and Ctrl's own."""
    gating = gating_of(dut)
    vdd = conditions.vdd
    stop = PIECE_AT + ctrl_ramp + PIECE_SETTLE
    sources = [f"Vctrl ctrl 0 {ramp(*ctrl_levels(dut, vdd), ctrl_ramp)}",
               f"Vvirtual virtual 0 {gating.enabled(vdd):g}"]
    probe, text = piece_deck(dut, conditions, f"{dut.name} Ctrl switched on over {ctrl_ramp * 1e12:.0f} ps, "
                             "virtual rail held enabled", sources, ["vpwr", "ctrl", "virtual"], stop)
    simulate(folder, probe, text)
    found = piece_charges(folder, ["vpwr", "ctrl", "virtual"], stop)
    total = found["vpwr"] + found["ctrl"] + (found["virtual"] if gating.supplied else 0.0)
    return total, found["ctrl"]


def gate_charge(dut, conditions, folder, ctrl_ramp):
    """Gate charge of the gating fingers alone, switched on, with both diffusions and the body on their rail."""
    gating = gating_of(dut)
    fingers = gating_devices(dut)
    vdd = conditions.vdd
    rail = "vpwr" if gating.supplied else "0"
    lines = [f"Vvpwr vpwr 0 {vdd:g}", f"Vgate gate 0 {ramp(gating.gate_off(vdd), gating.gate_on(vdd), ctrl_ramp)}"]
    lines += [f"Xg{index} {rail} gate {rail} {rail} {finger.model} w={finger.width:g} l={finger.length:g}"
              for index, finger in enumerate(fingers)]
    stop = PIECE_AT + ctrl_ramp + PIECE_SETTLE
    control = [f"tran {PIECE_TMAX:g} {stop:g} 0 {PIECE_TMAX:g}", "let ivpwr = -i(vvpwr)", "let igate = -i(vgate)",
               "wrdata piece.txt ivpwr igate"]
    empty = Dut("none", 0, "", [])
    simulate(folder, empty, deck(f"{dut.name} gate charge of {len(fingers)} gating fingers", conditions, empty,
                                 lines, control))
    found = piece_charges(folder, ["vpwr", "gate"], stop)
    return found["vpwr"] if gating.supplied else found["gate"]


def charge_pieces(dut, conditions, folder, ctrl_ramp):
    """Charge per cell of one on edge, in fC: virtual rail, gating device's gate, and the inverter with the rest.

    The inverter piece is the switching run's charge (Ctrl input, crossbar
    current and the gate node) less the gating fingers' own gate charge.
    """
    virtual = virtual_charge(dut, conditions, os.path.join(folder, "virtual"))
    switching, ctrl = switching_charge(dut, conditions, os.path.join(folder, "switching"), ctrl_ramp)
    gate = gate_charge(dut, conditions, os.path.join(folder, "gate"), ctrl_ramp)
    vdd = conditions.vdd
    for label, value in (("virtual rail", virtual), ("switching", switching), ("gate", gate)):
        if not value > 0:
            raise BenchError(f"{dut.name}: the {label} run drew {value:.4g} C from VDD")
    return {"charge_virtual_fc": virtual * 1e15, "virtual_cap_ff": virtual / vdd * 1e15,
            "charge_gate_fc": gate * 1e15, "charge_inverter_fc": (switching - gate) * 1e15,
            "charge_ctrl_fc": ctrl * 1e15, "charge_cell_fc": (virtual + switching) * 1e15}


def charge_check(measured_pc, estimate_pc, limit=CHARGE_LIMIT):
    """Relative error of the estimate against a measured edge charge, and whether it is within the limit."""
    if not (math.isfinite(measured_pc) and measured_pc > 0 and math.isfinite(estimate_pc)):
        raise BenchError(f"an edge charge of {measured_pc:.4g} pC can't be set against {estimate_pc:.4g} pC")
    error = (estimate_pc - measured_pc) / measured_pc
    return error, abs(error) <= limit


# ----------------------------------------------------------------------
# L di/dt hand estimate
# ----------------------------------------------------------------------

def ldidt_estimate_mv(charge_pc, width_ps, inductance=2 * RAIL_L, resistance=2 * RAIL_R):
    """Rail deviation of a sin^2 current pulse of the edge's charge Q and half width w.

    i(t) = I sin^2(pi t / 2w) over 0 < t < 2w carries Q = I w, so the peak is
    I = Q / w and the steepest slope is di/dt = (pi / 2) Q / w^2. The
    deviation is (L_VPWR + L_VGND) di/dt + (R_VPWR + R_VGND) I.
    """
    if not (charge_pc > 0 and width_ps > 0):
        raise BenchError(f"no L di/dt estimate from {charge_pc:.4g} pC over {width_ps:.4g} ps")
    charge, width = charge_pc * 1e-12, width_ps * 1e-12
    peak = charge / width
    return (inductance * math.pi / 2 * peak / width + resistance * peak) * 1e3


def ldidt_check(estimate_mv, measured_mv, limit=LDIDT_LIMIT):
    """Ratio of the estimate to the measured deviation, and whether it lies within a factor of limit."""
    if not (math.isfinite(estimate_mv) and math.isfinite(measured_mv) and measured_mv > 0 and estimate_mv > 0):
        raise BenchError(f"an L di/dt estimate of {estimate_mv:.4g} mV can't be set against {measured_mv:.4g} mV")
    ratio = estimate_mv / measured_mv
    return ratio, 1 / limit <= ratio <= limit


# ----------------------------------------------------------------------
# Ctrl capacitance
# ----------------------------------------------------------------------

def bias_points(vdd, count=CTRL_CAP_POINTS):
    return [vdd * index / (count - 1) for index in range(count)]


def ctrl_ac_deck(dut, conditions, points):
    gating = gating_of(dut)
    probe = probe_dut(dut)
    vdd = conditions.vdd
    control = []
    for index, level in enumerate(points):
        control += [f"alter @vctrl[dc] = {level:.6g}",
                    f"ac lin 1 {CTRL_AC_FREQ:g} {CTRL_AC_FREQ:g}",
                    f"let cap{index} = imag(-i(vctrl)) / (2 * pi * {CTRL_AC_FREQ:g}) * 1e15",
                    f"print cap{index}"]
    lines = [f"Vvpwr vpwr 0 {vdd:g}", "Vctrl ctrl 0 DC 0 AC 1", f"Vvirtual virtual 0 {gating.enabled(vdd):g}",
             instance(probe.name, probe.ports, ctrl_nodes(dut))]
    return probe, deck(f"{dut.name} Ctrl input admittance at {CTRL_AC_FREQ / 1e6:g} MHz over {len(points)} bias points",
                       conditions, probe, lines, control)


def mean_capacitance(points, values):
    """Mean over the swing of C at each bias point, by the trapezoid rule."""
    if len(points) < 2 or len(points) != len(values):
        raise BenchError(f"{len(values)} capacitances at {len(points)} bias points")
    return float(np.trapezoid(values, points)) / (points[-1] - points[0])


def ctrl_capacitance(dut, conditions, folder):
    """Ctrl pin capacitance as charge over swing, and the mean of its 10 MHz input capacitance over the swing."""
    vdd = conditions.vdd
    _, ctrl = switching_charge(dut, conditions, os.path.join(folder, "charge"), CTRL_CAP_RAMP)
    if not ctrl > 0:
        raise BenchError(f"{dut.name}: Ctrl took {ctrl:.4g} C over its swing")

    points = bias_points(vdd)
    probe, text = ctrl_ac_deck(dut, conditions, points)
    output = simulate(os.path.join(folder, "ac"), probe, text)
    values = read_values(output, [f"cap{index}" for index in range(len(points))])
    capacitances = [values[f"cap{index}"] for index in range(len(points))]
    charge_ff = ctrl / vdd * 1e15
    ac_ff = mean_capacitance(points, capacitances)
    error, agrees = capacitance_check(charge_ff, ac_ff)
    return {"ctrl_cap_ff": charge_ff, "ctrl_cap_ac_ff": ac_ff, "ctrl_cap_error": error,
            "ctrl_cap_agrees": agrees, "bias_v": points, "ctrl_cap_bias_ff": capacitances}


def capacitance_check(charge_ff, ac_ff, limit=CTRL_CAP_LIMIT):
    if not (math.isfinite(charge_ff) and charge_ff > 0 and math.isfinite(ac_ff)):
        raise BenchError(f"a Ctrl capacitance of {charge_ff:.4g} fF can't be set against {ac_ff:.4g} fF")
    error = (ac_ff - charge_ff) / charge_ff
    return error, abs(error) <= limit


# ----------------------------------------------------------------------
# Leakage in both Ctrl states and the off gating device
# ----------------------------------------------------------------------

def save_deck(dut, conditions, vdd):
    """The cell with Ctrl low and its virtual rail free."""
    gating = gating_of(dut)
    low = replace(dut, inputs=disabled_inputs(dut), state=[])
    gate = f"xdut.{gating.gate.lower()}"
    control = ["op", "let ileak = -i(vsrc)", f"print ileak v({gate})"]
    lines = [f"Vsrc vpwr 0 {vdd:g}", *low.lines(leakage=True), f".option gmin={LEAK_GMIN:g}"]
    return deck(f"{dut.name} supply leakage at {vdd:g} V with Ctrl low, virtual rail free", conditions, low,
                lines, control)


def check_gate_off(dut, gate_v, vdd, where):
    gating = gating_of(dut)
    if abs(gate_v - gating.gate_off(vdd)) > BAND * vdd:
        raise BenchError(f"{dut.name}: {gating.gate} sits at {gate_v:.4g} V with Ctrl low in {where}, "
                         f"so the gating device is not off")


def measure_save_leakage(dut, conditions, folder, vdd):
    gating = gating_of(dut)
    text = simulate(folder, dut, save_deck(dut, conditions, vdd))
    gate = f"v(xdut.{gating.gate.lower()})"
    values = read_values(text, ["ileak", gate])
    check_gate_off(dut, values[gate], vdd, folder)
    return floored_leakage(values["ileak"])


def ctrl_leakage(dut, conditions, folder, vdd=None):
    """Supply leakage in A with Ctrl high and with Ctrl low, at vdd."""
    vdd = conditions.vdd if vdd is None else vdd
    high = measure_leakage(dut, conditions, os.path.join(folder, "ctrl_high"), vdd)
    low = measure_save_leakage(dut, conditions, os.path.join(folder, "ctrl_low"), vdd)
    return high, low


def header_deck(dut, conditions):
    """Ctrl low and the virtual rail held at its discharged rail, so the whole supply sits across the gating device."""
    gating = gating_of(dut)
    probe = probe_dut(dut)
    vdd = conditions.vdd
    nodes = {**ctrl_nodes(dut), **disabled_inputs(dut)}
    lines = [f"Vsrc vpwr 0 {vdd:g}", f"Vhold virtual 0 {gating.discharged(vdd):g}",
             instance(probe.name, probe.ports, nodes), f".option gmin={LEAK_GMIN:g}"]
    sense = 1 if gating.supplied else -1
    control = ["op", f"let ioff = {sense} * i(vhold)", "print ioff v(gate)"]
    return probe, deck(f"{dut.name} off {gating.kind} with its virtual rail held at {gating.rest}", conditions,
                       probe, lines, control)


def reference_deck(finger, conditions, supplied):
    """One gating finger alone, the whole supply across it, at two subthreshold gate voltages and off."""
    vdd = conditions.vdd
    rail = "vpwr" if supplied else "0"
    device = f"m{finger.model}"
    lines = [f"* reference {finger.model} W {finger.width:g} um L {finger.length:g} um, subthreshold and off",
             f'.include "{conditions.header}"', f"Vvpwr vpwr 0 {vdd:g}", f"Vd d 0 {0.0 if supplied else vdd:g}",
             f".option gmin={LEAK_GMIN:g}"]
    control = ["op"]
    for index, magnitude in enumerate((*SUBTHRESHOLD_VGS, 0.0)):
        gate_v = vdd - magnitude if supplied else magnitude
        lines += [f"Vg{index} g{index} 0 {gate_v:g}",
                  f"Xr{index} d g{index} {rail} {rail} {finger.model} w={finger.width:g} l={finger.length:g}"]
        control.append(f"let channel{index} = abs(@m.xr{index}.{device}[id])")
    off = len(SUBTHRESHOLD_VGS)
    control += [f"let gidl = abs(@m.xr{off}.{device}[igidl]) + abs(@m.xr{off}.{device}[igisl])",
                "print " + " ".join(f"channel{index}" for index in range(off + 1)) + " gidl"]
    return "\n".join([*lines, ".control", *control, ".endc", ".end", ""])


def subthreshold_at_zero(currents, magnitudes=SUBTHRESHOLD_VGS):
    """Channel current at Vgs = 0 from two subthreshold points, by the exponential law.

    I(Vgs) = I0 10^(|Vgs| / S), with S = (V2 - V1) / log10(I2 / I1) in V per
    decade, so I0 = I1 10^(-V1 / S).
    """
    (low, high), (first, second) = magnitudes, currents
    if not (0 < first < second):
        raise BenchError(f"the reference currents {first:.4g} A and {second:.4g} A do not rise with |Vgs|, "
                         "so they are not subthreshold")
    slope = (high - low) / math.log10(second / first)
    return first * 10 ** (-low / slope), slope


def header_check(dut, conditions, folder):
    """Current of the off gating device against a hand estimate of its fingers.

    I_hand = (I0 + I_gidl) W_total / W_ref. I0 is the reference finger's
    channel current extrapolated to Vgs = 0 by subthreshold_at_zero, and
    I_gidl is its own gate-induced drain leakage at Vgs = 0 with the supply
    across it. W_ref is the cell's own finger W, so the model bin is that of
    the fingers. The GIDL term is needed because the kit's cards give an off
    pfet_01v8_hvt at tt, 25 C and 1.8 V about 300 times more GIDL than
    channel current.
    """
    gating = gating_of(dut)
    probe, text = header_deck(dut, conditions)
    output = simulate(os.path.join(folder, "off"), probe, text)
    values = read_values(output, ["ioff", "v(gate)"])
    check_gate_off(dut, values["v(gate)"], conditions.vdd, folder)
    if not values["ioff"] > 0:
        raise BenchError(f"{dut.name}: the off {gating.kind} carries {values['ioff']:.4g} A against its bias")

    fingers = gating_devices(dut)
    reference = fingers[0]
    names = [f"channel{index}" for index in range(len(SUBTHRESHOLD_VGS) + 1)] + ["gidl"]
    found = read_values(run_ngspice(reference_deck(reference, conditions, gating.supplied),
                                    os.path.join(folder, "reference")), names)
    at_zero, slope = subthreshold_at_zero([found[name] for name in names[:len(SUBTHRESHOLD_VGS)]])
    scale = sum(finger.width for finger in fingers) / reference.width
    subthreshold, gidl = at_zero * scale, found["gidl"] * scale
    error, agrees = leak_check(values["ioff"], subthreshold + gidl)
    return {"off_a": values["ioff"], "hand_a": subthreshold + gidl, "subthreshold_a": subthreshold, "gidl_a": gidl,
            "channel_off_a": found[names[len(SUBTHRESHOLD_VGS)]] * scale, "slope_mv_per_decade": slope * 1e3,
            "fingers": len(fingers), "w_total_um": scale * reference.width, "w_um": reference.width,
            "l_um": reference.length, "model": reference.model, "leak_error": error, "leak_agrees": agrees}


def leak_check(measured_a, hand_a, limit=LEAK_LIMIT):
    if not (math.isfinite(measured_a) and measured_a > 0 and math.isfinite(hand_a)):
        raise BenchError(f"an off current of {measured_a:.4g} A can't be set against {hand_a:.4g} A")
    error = (hand_a - measured_a) / measured_a
    return error, abs(error) <= limit


# ----------------------------------------------------------------------
# Liberty figures
# ----------------------------------------------------------------------

def ctrl_figures(dut, conditions, folder, vdd=None):
    """Ctrl pin capacitance by charge and by AC, and leakage in both Ctrl states at vdd, as the Liberty takes them."""
    capacitance = ctrl_capacitance(dut, conditions, os.path.join(folder, "ctrl_cap"))
    high, low = ctrl_leakage(dut, conditions, os.path.join(folder, "leakage"), vdd)
    return {"ctrl_cap_ff": capacitance["ctrl_cap_ff"], "ctrl_cap_ac_ff": capacitance["ctrl_cap_ac_ff"],
            "leak_ctrl_high_na": high * 1e9, "leak_ctrl_low_na": low * 1e9}
