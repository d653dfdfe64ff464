# ======================================================================
# bench.py  cell measurements and sign-off benches in ngspice
# ======================================================================

import argparse
import functools
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field

import numpy as np

from gucap import cells, junction, rules, template
from gucap.spice import SimulationError, floored_leakage, instance, read_values, run_ngspice, subckt_ports

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

KIT = "sky130_fd_sc_hd__"
KIT_FILLS = {3: ["decap_3"], 4: ["decap_4"], 8: ["decap_8"], 12: ["decap_12"],
             16: ["decap_12", "decap_4"], 24: ["decap_12", "decap_12"]}
DRIVER = KIT + "inv_2"
CANDIDATE_FOLDER = "cells/candidates"

POWER_PORTS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}

# ----------------------------------------------------------------------
# Bench conditions
# ----------------------------------------------------------------------

AC_POINTS = 20                  # per decade, 1 MHz to 20 GHz
AC_SPOTS = (("10meg", 1e7), ("1g", 1e9))
FIT_BAND = (1e7, 1e10)
STEP_V = 0.01
STEP_EDGE = 10e-12
STEP_AT = 1e-9
STEP_SPAN = 20e-9
LEAK_V = 1.8
LEAK_GMIN = 1e-18               # S; the default 1e-12 S across the nwell junction swamps it
PULSE_V = 4.2
PULSE_EDGE = 20e-12
PULSE_HOLDS = (("100ps", 100e-12), ("1ns", 1e-9), ("10ns", 10e-9))
HOLD_NAMES = {"100ps": "100 ps", "1ns": "1 ns", "10ns": "10 ns"}
PULSE_AT = 100e-12
PULSE_AFTER = 2e-9
DROOP_STOP = 2e-9
DROOP_EDGE = (30e-12, 60e-12)
DROOP_LOAD = 0.1                # share of the kit fill's C_eff
RAMPS_NS = (10.0, 10000.0)
RAMP_DELAY_NS = 10.0
STARTUP_SPAN_NS = 3000.0
STARTUP_TMAX_NS = 0.1           # halving it moves no figure by 2% or 10 ps
BAND = 0.1


class BenchError(SimulationError):
    pass


@dataclass(frozen=True)
class Conditions:
    process: str
    vdd: float
    temp: float
    header: str


def model_section(process):
    """The kit's .lib section of a process corner, its includes made absolute."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the device models can't be found")
    folder = os.path.join(root, os.environ.get("PDK", "sky130A"), "libs.tech", "combined")
    path = os.path.join(folder, "sky130.lib.spice")
    if not os.path.isfile(path):
        raise BenchError(f"the kit's model library {path} is missing")
    lines, inside = [], False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == [".lib", process]:
                inside = True
            elif inside and words[:1] == [".endl"]:
                return lines
            elif inside and words[:1] == [".include"]:
                lines.append(f".include {os.path.join(folder, words[1])}")
            elif inside and words[:1] == [".param"]:
                lines.append(line.strip())
    raise BenchError(f"{path} has no complete section .lib {process}")


def own_conditions(process, vdd, temp, folder):
    """A header like the one signoff writes; .lib itself parses about 20 times slower."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"header_{process}_{temp:g}.spice")
    with open(path, "w") as handle:
        handle.write("\n".join([f"* {process}", *model_section(process), ".option seed=1",
                                f".temp {temp:g}", f".param vdd={vdd:g}", ""]))
    return Conditions(process, vdd, temp, os.path.abspath(path))


def signoff_conditions():
    names = ["SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run by signoff only: {', '.join(missing)} not set")
    return Conditions(os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                      float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_HEADER"])


# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise BenchError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subckts(text):
    """Each .subckt of a netlist as name: (ports, body lines), names in lower case."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif head == ".ends" and current:
            found[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(line)
    return found


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float


def is_fet(model):
    return model.startswith("sky130_fd_pr__") and ("nfet" in model or "pfet" in model)


def flatten(library, cell, nodes, path):
    """Devices of cell with each terminal on a top-level node or a path.net name."""
    ports, body = library[cell]
    local = {port.lower(): node for port, node in zip(ports, nodes)}

    def node(net):
        net = net.lower()
        return local.get(net, f"{path}.{net}" if path else net)

    devices = []
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind not in "xm":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        params = {key.lower(): value for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
        model = positional[-1].lower()
        terminals = positional[:-1]
        name = f"{path}.{words[0].lower()}" if path else words[0].lower()
        if is_fet(model):
            if len(terminals) != 4 or "w" not in params or "l" not in params:
                raise BenchError(f"{cell}: device line not understood: {line}")
            mult = spice_number(params.get("mult", "1")) * spice_number(params.get("m", "1"))
            # netlist sizes are in um, because the kit's models set scale=1u
            devices.append(Device(name, model, *(node(t) for t in terminals),
                                  spice_number(params["w"]) * mult, spice_number(params["l"])))
        elif kind == "x":
            if model not in library:
                raise BenchError(f"{cell}: subcircuit {model} of {words[0]} is not in the netlist")
            devices += flatten(library, model, [node(t) for t in terminals], name)
    return devices


def kit_spice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's netlists can't be found")
    path = os.path.join(root, os.environ.get("PDK", "sky130A"), "libs.ref", "sky130_fd_sc_hd", "spice",
                        "sky130_fd_sc_hd.spice")
    if not os.path.isfile(path):
        raise BenchError(f"the kit's SPICE netlist {path} is missing")
    return path


def subckt_text(path, cell):
    """One .subckt block of a netlist file, as written there."""
    with open(path) as handle:
        text = handle.read()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"{path} has no .subckt {cell}")
    return match.group(0) + "\n"


def normal_body(text, cell):
    library = subckts(text)
    if cell.lower() not in library:
        return None
    ports, body = library[cell.lower()]
    return [p.lower() for p in ports], sorted(" ".join(line.lower().split()) for line in body)


def netlist_mode(cell, netlist, root=ROOT):
    """Tells a schematic from an extracted netlist by comparing it with both."""
    with open(netlist) as handle:
        given = normal_body(handle.read(), cell)
    if given is None:
        raise BenchError(f"{netlist} has no .subckt {cell}")
    for mode, path in (("schematic", os.path.join(root, "cells", cell + ".spice")),
                       ("schematic", os.path.join(root, CANDIDATE_FOLDER, cell + ".spice")),
                       ("extracted", os.path.join(root, "build", "extracted", cell + ".spice"))):
        if os.path.isfile(path):
            with open(path) as handle:
                if normal_body(handle.read(), cell) == given:
                    return mode
    raise BenchError(f"{netlist} matches neither cells/{cell}.spice nor build/extracted/{cell}.spice; "
                     "run make extract")


# ----------------------------------------------------------------------
# Devices under test
# ----------------------------------------------------------------------

@dataclass
class Dut:
    name: str
    sites: int
    text: str                               # netlist holding the subckt and its children
    ports: list
    state: list = field(default_factory=list)   # (high, low) internal nets in the on-state
    inputs: dict = field(default_factory=dict)  # other ports and their nodes
    nwell: junction.Share | None = None         # in-row share of the nwell junction

    @property
    def area_um2(self):
        return self.sites * rules.SITE_WIDTH * rules.CELL_HEIGHT

    @property
    def decap(self):
        return bool(self.devices())

    def devices(self):
        nodes = self.nodes()
        return flatten(subckts(self.text), self.name.lower(), [nodes[p] for p in self.ports], "xdut")

    def nodes(self):
        return {**POWER_PORTS, **self.inputs}

    def instance(self, nodes=None):
        return instance(self.name, self.ports, nodes or self.nodes())

    def lines(self, leakage=False):
        """The cell, and its nwell junction where the bench counts it.

        The extraction leaves the junction out. It lies under every cell of a
        row, so a decap that replaces a filler adds none of its capacitance, and
        only its leakage bench carries it. A cell with no device is the
        template itself and carries it in every bench.
        """
        nodes = self.nodes()
        junction_line = self.nwell.line(nodes["VNB"], nodes["VPB"]) if self.nwell else None
        if junction_line and (leakage or not self.decap):
            return [self.instance(), junction_line]
        return [self.instance()]

    def state_nodes(self):
        return [(f"xdut.{high.lower()}", f"xdut.{low.lower()}") for high, low in self.state]

    def nodeset(self, vdd):
        pairs = [f"v({high})={vdd:g} v({low})=0" for high, low in self.state_nodes()]
        return [".nodeset " + " ".join(pairs)] if pairs else []


@functools.cache
def row_template():
    return template.load()


@functools.cache
def plan_share(plan):
    """In-row nwell share of a cell plan, from its drawn layout."""
    width = round(plan.sites * rules.SITE_WIDTH, 3)
    return junction.layout_share(cells.draw_plan(plan, row_template()), width, row_template().height)


@functools.cache
def kit_cell_share(cell):
    return junction.kit_share(cell, template.kit_gds())


def cell_dut(cell, netlist):
    with open(netlist) as handle:
        text = handle.read()
    plan = cells.PLANS.get(cell)
    if plan is None:
        raise BenchError(f"unknown cell {cell}")
    return Dut(cell, plan.sites, text, subckt_ports(netlist, cell), cells.internal_nets(plan),
               nwell=plan_share(plan))


def netlist_dut(path, name, sites, state=(), inputs=None, nwell=None):
    if not os.path.isfile(path):
        raise BenchError(f"netlist {path} is missing")
    with open(path) as handle:
        text = handle.read()
    return Dut(name, sites, text, subckt_ports(path, name), list(state), inputs or {}, nwell)


def fill_dut(sites, mode, root=ROOT):
    """The kit's decap cells abutted to the given width, largest first."""
    if sites not in KIT_FILLS:
        raise BenchError(f"no equal-width kit fill of {sites} sites")
    parts = [KIT + name for name in KIT_FILLS[sites]]
    text = ""
    for part in sorted(set(parts)):
        if mode == "schematic":
            text += subckt_text(kit_spice(), part)
        else:
            path = os.path.join(root, "build", "extracted", part + ".spice")
            if not os.path.isfile(path):
                raise BenchError(f"{path} is missing; run make extract")
            text += subckt_text(path, part)
    library = subckts(text)
    name = f"gu_kitfill_{sites}"
    lines = [f".subckt {name} VPWR VGND VPB VNB"]
    for index, part in enumerate(parts):
        ports = library[part.lower()][0]
        lines.append(f"X{index} {' '.join(p.upper() for p in ports)} {part}")
    lines.append(f".ends {name}")
    shares = [kit_cell_share(part) for part in parts]
    nwell = sum(shares[1:], shares[0]) if all(shares) else None
    return Dut(name, sites, text + "\n".join(lines) + "\n", ["VPWR", "VGND", "VPB", "VNB"], nwell=nwell)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def deck(title, conditions, dut, lines, control):
    return "\n".join([f"* {title}",
                      f'.include "{conditions.header}"',
                      '.include "dut.spice"',
                      *lines,
                      ".control",
                      "set wr_singlescale",
                      "set wr_vecnames",
                      *control,
                      ".endc",
                      ".end",
                      ""])


def simulate(folder, dut, text):
    os.makedirs(folder, exist_ok=True)
    for name in os.listdir(folder):
        if name.endswith(".txt"):
            os.remove(os.path.join(folder, name))
    with open(os.path.join(folder, "dut.spice"), "w") as handle:
        handle.write(dut.text)
    return run_ngspice(text, folder)


def read_table(folder, name, columns=None):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise BenchError(f"{folder}: ngspice wrote no {name}, see run.log")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, 2):
            words = line.split()
            try:
                rows.append([float(word) for word in words])
            except ValueError as error:
                raise BenchError(f"{path}:{number}: garbled line") from error
    if columns and header != columns:
        raise BenchError(f"{path}: columns {' '.join(header)}, expected {' '.join(columns)}")
    if not rows or any(len(row) != len(header) for row in rows):
        raise BenchError(f"{path}: empty or ragged table")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: holds a value that is not a number")
    return header, data


def check_state(dut, values, vdd, where):
    for high, low in dut.state_nodes():
        up, down = values[f"v({high})"], values[f"v({low})"]
        if up < (1 - BAND) * vdd or down > BAND * vdd:
            raise BenchError(f"{dut.name} is not in its on-state in {where} ({high}={up:.3g} V, {low}={down:.3g} V)")


def probes(dut):
    return " ".join(f"v({high}) v({low})" for high, low in dut.state_nodes())


def check_start(dut, header, data, vdd, where):
    """The on-state at the first point of a transient run."""
    names = [name.lower() for name in header]
    missing = [n for pair in dut.state_nodes() for n in pair if f"v({n})" not in names]
    if missing:
        raise BenchError(f"{where} has no waveform of {', '.join(missing)}")
    check_state(dut, {name: data[0, index] for index, name in enumerate(names)}, vdd, where)


# ----------------------------------------------------------------------
# Capacitance and resistance, AC
# ----------------------------------------------------------------------

def ac_deck(dut, conditions):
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
    check_state(dut, values, vdd, folder)
    _, data = read_table(folder, "ac.txt", ["frequency", "yre", "yim"])
    freq, admittance = data[:, 0], data[:, 1] + 1j * data[:, 2]
    resistance, capacitance = fit_series_rc(freq, admittance)
    return {"ceff_ac_ff": values["cap_10meg"], "ceff_1g_ff": values["cap_1g"],
            "reff_ohm": resistance, "fit_c_ff": capacitance * 1e15,
            "sweep": (freq, admittance.imag / (2 * math.pi * freq) * 1e15)}


def measure_ac(dut, conditions, folder):
    text = simulate(folder, dut, ac_deck(dut, conditions))
    return read_ac(dut, folder, text, conditions.vdd)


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


# ----------------------------------------------------------------------
# Oxide stress under a rail pulse
# ----------------------------------------------------------------------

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


def measure_stress(dut, conditions, folder, hold):
    simulate(folder, dut, stress_deck(dut, conditions, hold))
    header, data = read_table(folder, "stress.txt")
    if header[0] != "time":
        raise BenchError(f"{folder}/stress.txt has no time column")
    if data[-1, 0] < pulse_stop(hold) * (1 - 1e-6):
        raise BenchError(f"the pulse run stopped at {data[-1, 0] * 1e9:.3f} ns")
    check_start(dut, header, data, conditions.vdd, folder)
    waves = {name.lower(): data[:, index] for index, name in enumerate(header)}
    if np.max(waves["v(vpwr)"]) < PULSE_V - 1e-6:
        raise BenchError("the rail pulse never reached its top")
    peaks = oxide_peaks(dut.devices(), waves)
    value, device, terminal = worst_peak(peaks)
    return {"vox_peak_v": value, "vox_device": f"{device} {terminal}"}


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
    figures = {f"vox_{label}_v": by_hold[label]["vox_peak_v"] for label in by_hold}
    figures.update({"vox_peak_v": by_hold[worst]["vox_peak_v"], "vox_hold": HOLD_NAMES[worst],
                    "vox_device": by_hold[worst]["vox_device"]})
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


def startup_ns(data, vdd, stop_ns):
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

    # an internal net can't pass 90% before VPWR does; a slightly negative
    # figure is interpolation noise
    return max(0.0, (max(settled) - t90) * 1e9), t90


def measure_startup(dut, conditions, folder, ramp_ns, span_ns=STARTUP_SPAN_NS, tmax_ns=STARTUP_TMAX_NS):
    """Start-up in ns; a cell still off at the end reads as the whole span, a lower bound."""
    if not dut.state:
        raise BenchError(f"{dut.name} has no internal nets to watch")
    stop_ns = RAMP_DELAY_NS + ramp_ns + span_ns
    simulate(folder, dut, startup_deck(dut, conditions, ramp_ns, stop_ns, tmax_ns))
    _, data = read_table(folder, "tran.txt")
    value, t90 = startup_ns(data, conditions.vdd, stop_ns)
    if value is None:
        return stop_ns - t90 * 1e9, False
    return value, True


def worst_startup(results):
    """The slower of the ramps; results are (ns, settled) pairs."""
    if not results:
        raise BenchError("no start-up run")
    return max(results, key=lambda result: (result[0], not result[1]))


# ----------------------------------------------------------------------
# Figures of one cell against its kit fill
# ----------------------------------------------------------------------

def agree_pct(step_ff, ac_ff):
    if ac_ff <= 0:
        raise BenchError(f"C_eff at 10 MHz is {ac_ff:.4g} fF, so the step can't be compared with it")
    return abs(step_ff - ac_ff) / ac_ff * 100


def density_ratio(cell, fill, cell_area, fill_area):
    """The lower of the 10 MHz and 1 GHz ratios of C_eff per um2 to the kit fill's."""
    ratios = []
    for key in ("ceff_ac_ff", "ceff_1g_ff"):
        if fill[key] <= 0:
            raise BenchError(f"the kit fill's {key} is {fill[key]:.4g} fF")
        ratios.append((cell[key] / cell_area) / (fill[key] / fill_area))
    return min(ratios)


def stress_ratio(cell_peak, fill_peak):
    """Above 1 where the cell stresses its oxide more than the kit fill."""
    if fill_peak <= 0:
        raise BenchError(f"the kit fill's peak oxide voltage is {fill_peak:.4g} V")
    return cell_peak / fill_peak


def droop_gain_mv(cell_droop_mv, fill_droop_mv):
    """Above 0 where the cell droops less than the kit fill."""
    return fill_droop_mv - cell_droop_mv


def basic_figures(dut, conditions, folder):
    ac = measure_ac(dut, conditions, os.path.join(folder, "ac"))
    step = measure_step(dut, conditions, os.path.join(folder, "step"))
    leak = measure_leakage(dut, conditions, os.path.join(folder, "leakage"))
    return {**ac, **step, "ceff_agree_pct": agree_pct(step["ceff_step_ff"], ac["ceff_ac_ff"]),
            "leak_na": leak * 1e9}


def fill_figures(sites, mode, conditions, folder):
    fill = fill_dut(sites, mode)
    figures = {**basic_figures(fill, conditions, folder),
               **measure_stress_holds(fill, conditions, os.path.join(folder, "stress"))}
    load_ff = DROOP_LOAD * figures["ceff_ac_ff"]
    figures.update(measure_droop(fill, conditions, os.path.join(folder, "droop"), load_ff))
    figures["load_ff"] = load_ff
    figures["area_um2"] = fill.area_um2
    return figures


def droop_against(dut, fill, conditions, folder):
    droop = measure_droop(dut, conditions, folder, fill["load_ff"])
    return {**droop, "droop_gain_mv": droop_gain_mv(droop["droop_mv"], fill["droop_mv"])}


def decap_figures(dut, fill, conditions, folder):
    stress = measure_stress_holds(dut, conditions, os.path.join(folder, "stress"))
    droop = droop_against(dut, fill, conditions, os.path.join(folder, "droop"))
    return {**stress, **droop, "stress_ratio": stress_ratio(stress["vox_peak_v"], fill["vox_peak_v"])}


def cell_figures(dut, mode, conditions, folder, fill=None):
    figures = basic_figures(dut, conditions, os.path.join(folder, dut.name))
    if not dut.decap:
        del figures["reff_ohm"], figures["fit_c_ff"]
    else:
        fill = fill or fill_figures(dut.sites, mode, conditions, os.path.join(folder, f"kitfill_{dut.sites}"))
        figures.update(decap_figures(dut, fill, conditions, os.path.join(folder, dut.name)))
        figures["density_ratio"] = density_ratio(figures, fill, dut.area_um2, fill["area_um2"])
    return figures


TB_FIGURES = ["ceff_ac_ff", "ceff_step_ff", "ceff_agree_pct", "ceff_1g_ff", "leak_na"]
TB_DECAP_FIGURES = ["reff_ohm", "density_ratio", "vox_100ps_v", "vox_1ns_v", "vox_10ns_v", "vox_peak_v",
                    "stress_ratio", "droop_mv", "droop_gain_mv"]


# ----------------------------------------------------------------------
# Sign-off benches
# ----------------------------------------------------------------------

def emit(name, value, out=None):
    if not isinstance(value, (int, float)) or math.isnan(value) or math.isinf(value):
        raise BenchError(f"{name} is {value}")
    print(f"{name} = {value:.6g}", file=out)


def tb_cell(cell):
    conditions = signoff_conditions()
    netlist = os.environ["SIGNOFF_NETLIST"]
    mode = netlist_mode(cell, netlist)
    dut = cell_dut(cell, netlist)
    figures = cell_figures(dut, mode, conditions, os.environ["SIGNOFF_DIR"])
    print(f"* {cell}, {mode} netlist, {conditions.process} {conditions.vdd:g} V {conditions.temp:g} C")
    for name in TB_FIGURES + (TB_DECAP_FIGURES if dut.decap else []):
        emit(name, figures[name])
    if dut.decap:
        print(f"* worst oxide voltage on {figures['vox_device']}, held {figures['vox_hold']}")


def tb_power(cell):
    conditions = signoff_conditions()
    dut = cell_dut(cell, os.environ["SIGNOFF_NETLIST"])
    results = []
    for ramp_ns in RAMPS_NS:
        folder = os.path.join(os.environ["SIGNOFF_DIR"], f"ramp_{ramp_ns:g}ns")
        value, settled = measure_startup(dut, conditions, folder, ramp_ns)
        state = "" if settled else f", still off after {STARTUP_SPAN_NS:g} ns (lower bound)"
        print(f"* {ramp_ns:g} ns ramp: {value:.1f} ns{state}")
        results.append((value, settled))
    value, _ = worst_startup(results)
    emit("startup_ns", value)


def library_cells(config):
    with open(config, "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def count_improved(gains):
    """Cells whose droop gain over the kit fill is above zero, and the misses."""
    improved = [cell for cell, gain in gains.items() if gain > 0]
    misses = [cell for cell, gain in gains.items() if not gain > 0]
    return len(improved), misses


def droop_gains(duts, mode, conditions, folder):
    fills, gains, rows = {}, {}, {}
    for dut in duts:
        if dut.sites not in fills:
            fills[dut.sites] = fill_figures(dut.sites, mode, conditions, os.path.join(folder, f"kitfill_{dut.sites}"))
        fill = fills[dut.sites]
        droop = droop_against(dut, fill, conditions, os.path.join(folder, dut.name, "droop"))
        gains[dut.name] = droop["droop_gain_mv"]
        rows[dut.name] = (droop["droop_mv"], fill["droop_mv"])
    return gains, rows


def tb_droop(cell, config):
    from gucap import candidates

    conditions = signoff_conditions()
    netlist = os.environ["SIGNOFF_NETLIST"]
    mode = netlist_mode(cell, netlist)
    duts = []
    for name in library_cells(config):
        if name == cell:
            dut = cell_dut(name, netlist)
        elif mode == "schematic":
            dut = cell_dut(name, os.path.join(ROOT, "cells", name + ".spice"))
        else:
            dut = cell_dut(name, os.path.join(ROOT, "build", "extracted", name + ".spice"))
        if dut.decap:
            duts.append(dut)
    others = candidates.duts() if mode == "schematic" else []

    folder = os.environ["SIGNOFF_DIR"]
    gains, rows = droop_gains(duts + others, mode, conditions, folder)
    library = {dut.name: gains[dut.name] for dut in duts}
    improved, misses = count_improved(library)
    print(f"* {mode} netlists, {conditions.process} {conditions.vdd:g} V {conditions.temp:g} C")
    for dut in duts + others:
        own, kit = rows[dut.name]
        emit(f"droop_mv_{dut.name}", own)
        emit(f"fill_droop_mv_{dut.name}", kit)
        emit(f"gain_mv_{dut.name}", gains[dut.name])
    for name in misses:
        own, kit = rows[name]
        print(f"* miss: {name} droops {own:.1f} mV, its kit fill {kit:.1f} mV")
    emit("improved_cells", improved)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gucap.bench")
    parser.add_argument("bench", choices=["cell", "power", "droop"])
    parser.add_argument("cell")
    parser.add_argument("--config", default="signoff/gucap.toml")
    args = parser.parse_args(argv)
    try:
        if args.bench == "cell":
            tb_cell(args.cell)
        elif args.bench == "power":
            tb_power(args.cell)
        else:
            tb_droop(args.cell, args.config)
    except (SimulationError, KeyError, OSError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
