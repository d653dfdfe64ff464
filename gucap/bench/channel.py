# ======================================================================
# channel.py  channel resistance and hand R_eff of MOS decaps
# ======================================================================

import math
import os
import re

import numpy as np

from gucap.bench.netlist import BenchError, is_fet
from gucap.bench.smallsignal import fit_series_rc, measure_ac
from gucap.spice import read_values, run_ngspice

EPSILON_0 = 8.8541878e-12       # F/m
PROBE_VDS = 0.05                # V, drain to source
REFF_LIMIT = 0.15               # hand R_eff against the NQS bench
RAILS = {"vpwr": "VPWR", "0": "VGND"}
OXIDE_FIELDS = ("toxe", "epsrox")


# ----------------------------------------------------------------------
# Device bias
# ----------------------------------------------------------------------

def channel_bias(device):
    """Gate rail, diffusion rail and sense (+1 for the gate above) of a MOS capacitor in inversion."""
    name = device.name
    if not is_fet(device.model):
        raise BenchError(f"{name} ({device.model}) is not a kit MOS device")
    if device.gate in (device.drain, device.source):
        raise BenchError(f"{name} has its gate on its own diffusion node {device.gate}, so it is no MOS capacitor")
    if device.gate not in RAILS:
        raise BenchError(f"{name} has its gate on the internal net {device.gate}, so it is no plain MOS capacitor")
    if device.drain != device.source or device.drain not in RAILS:
        raise BenchError(f"{name} has its diffusions on {device.drain} and {device.source}, not both on one rail")
    if device.body not in RAILS:
        raise BenchError(f"{name} has its body on the internal net {device.body}")

    sense = 1 if device.gate == "vpwr" else -1
    wanted = 1 if "nfet" in device.model else -1
    if sense != wanted:
        raise BenchError(f"{name} ({device.model}) has its gate on {RAILS[device.gate]}, so its channel is off")
    return device.gate, device.drain, sense


# ----------------------------------------------------------------------
# Channel resistance and oxide, DC
# ----------------------------------------------------------------------

def channel_deck(devices, conditions):
    """Each device on its own drain source, Vgs at VDD and Vds at PROBE_VDS."""
    rail_v = {"vpwr": conditions.vdd, "0": 0.0}
    lines = [f"* channel resistance of {len(devices)} devices at Vds {PROBE_VDS * 1e3:g} mV",
             f'.include "{conditions.header}"',
             f"Vsrc vpwr 0 {conditions.vdd:g}"]
    control = ["op"]
    for index, device in enumerate(devices):
        gate, diffusion, sense = channel_bias(device)
        drain_v = rail_v[diffusion] + sense * PROBE_VDS
        lines += [f"Vd{index} d{index} 0 {drain_v:g}",
                  f"xc{index} d{index} {gate} {diffusion} {device.body} {device.model} "
                  f"w={device.width:g} l={device.length:g}"]
        control.append(f"let id{index} = -i(vd{index})")
    control.append("print " + " ".join(f"id{index}" for index in range(len(devices))))

    # one showmod per device, because a shared one prints its columns in reverse order
    for index, device in enumerate(devices):
        control.append(f"showmod m.xc{index}.m{device.model} : {' '.join(OXIDE_FIELDS)}")
    return "\n".join([*lines, ".control", *control, ".endc", ".end", ""])


MODEL_LINE = re.compile(r"^\s*model\s+(.*?)\s*$")
FIELD_LINE = re.compile(r"^\s*(" + "|".join(OXIDE_FIELDS) + r")\s+(.*?)\s*$")


def read_oxide(text, names):
    """Oxide capacitance in F/m2 of each named instance, from its own showmod block."""
    shown, current = {}, None
    for line in text.splitlines():
        model = MODEL_LINE.match(line)
        field = FIELD_LINE.match(line)
        if model:
            columns = model.group(1).split()
            if len(columns) != 1 or ":" not in columns[0]:
                raise BenchError(f"showmod block not understood: {line.strip()}")
            current = columns[0].split(":")[0].lower()
            shown[current] = {}
        elif field:
            if current is None:
                raise BenchError(f"showmod value outside a block: {line.strip()}")
            try:
                value = float(field.group(2))
            except ValueError as error:
                raise BenchError(f"garbled showmod line: {line.strip()}") from error
            if not math.isfinite(value) or value <= 0:
                raise BenchError(f"showmod gave {field.group(1)} {value} for {current}")
            shown[current][field.group(1)] = value

    oxide = {}
    for name in names:
        values = shown.get(name, {})
        missing = [field for field in OXIDE_FIELDS if field not in values]
        if missing:
            raise BenchError(f"showmod printed no {', '.join(missing)} for {name}")
        oxide[name] = values["epsrox"] * EPSILON_0 / values["toxe"]
    return oxide


def read_channels(text, devices):
    """R_ch, Cox and the channel capacitance of each device from the channel deck's output."""
    currents = read_values(text, [f"id{index}" for index in range(len(devices))])
    oxide = read_oxide(text, [f"xc{index}" for index in range(len(devices))])
    channels = []
    for index, device in enumerate(devices):
        _, _, sense = channel_bias(device)
        current = currents[f"id{index}"] * sense
        if current <= 0:
            raise BenchError(f"{device.name} draws {current:.4g} A against its bias at Vds {PROBE_VDS:g} V")
        cox = oxide[f"xc{index}"]
        resistance = PROBE_VDS / current
        channels.append({"device": device.name, "model": device.model,
                         "w_um": device.width, "l_um": device.length,
                         "id_a": current,
                         "r_ch_ohm": resistance,
                         "r12_ohm": resistance / 12,
                         "cox_ff_per_um2": cox * 1e3,
                         "c_channel_ff": cox * device.width * device.length * 1e3})
    return channels


def measure_channels(dut, conditions, folder):
    devices = dut.devices()
    if not devices:
        raise BenchError(f"{dut.name} holds no MOS device")
    text = run_ngspice(channel_deck(devices, conditions), folder)
    return read_channels(text, devices)


# ----------------------------------------------------------------------
# Hand R_eff
# ----------------------------------------------------------------------

def line_admittance(omega, resistance, capacitance):
    """A channel fed at both ends, as two open RC lines of R/2 and C/2, each fed from one end."""
    s = 1j * np.asarray(omega, dtype=float)
    gamma = np.sqrt(s * (resistance / 2) * (capacitance / 2))

    # tanh(g)/g tends to 1 as g goes to 0; the guard keeps a line without resistance finite
    small = np.abs(gamma) < 1e-6
    ratio = np.where(small, 1 - gamma ** 2 / 3, np.tanh(gamma) / np.where(small, 1, gamma))
    return s * capacitance * ratio


def rest_capacitance_ff(channels, ceff_ff):
    """The cell's C_eff less its channels, held as wiring and overlap with no resistance."""
    rest = ceff_ff - sum(channel["c_channel_ff"] for channel in channels)
    if rest < 0:
        raise BenchError(f"the channels hold {ceff_ff - rest:.4g} fF, more than the cell's C_eff of {ceff_ff:.4g} fF")
    return rest


def hand_reff(channels, ceff_ff, freq):
    """R_eff of the channel lines and the rest of the cell in parallel, through the bench's fit."""
    freq = np.asarray(freq, dtype=float)
    omega = 2 * math.pi * freq
    admittance = 1j * omega * rest_capacitance_ff(channels, ceff_ff) * 1e-15
    for channel in channels:
        admittance = admittance + line_admittance(omega, channel["r_ch_ohm"], channel["c_channel_ff"] * 1e-15)
    resistance, _ = fit_series_rc(freq, admittance)
    return resistance


def within(measured, hand, limit):
    if not (math.isfinite(measured) and measured > 0 and math.isfinite(hand)):
        raise BenchError(f"R_eff {measured:.4g} ohm measured against a hand estimate of {hand:.4g} ohm can't be compared")
    return abs(hand - measured) <= limit * measured


def reff_check(dut, conditions, folder):
    """Hand R_eff of a MOS decap beside the NQS bench's R_eff, with each device's figures."""
    if conditions.charge != "nqs":
        raise BenchError(f"the R_eff hand check needs the NQS cards, not {conditions.charge}; "
                         "the shipped cards carry no channel resistance")
    channels = measure_channels(dut, conditions, os.path.join(folder, "channel"))
    ac = measure_ac(dut, conditions, os.path.join(folder, "ac"))

    freq = ac["sweep"][0]
    hand = hand_reff(channels, ac["ceff_ac_ff"], freq)
    measured = ac["reff_ohm"]
    agrees = within(measured, hand, REFF_LIMIT)
    return {"cell": dut.name,
            "devices": channels,
            "ceff_nqs_ff": ac["ceff_ac_ff"],
            "rest_ff": rest_capacitance_ff(channels, ac["ceff_ac_ff"]),
            "reff_hand_ohm": hand,
            "reff_nqs_ohm": measured,
            "reff_hand_pct": (hand - measured) / measured * 100,
            "reff_hand_agrees": agrees,
            "sweep_hz": freq}
