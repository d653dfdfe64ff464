# ======================================================================
# netlist.py  netlists and devices under test of the benches
# ======================================================================

import functools
import os
import re
from dataclasses import dataclass, field

import numpy as np

from gucap import cells, junction, models, rules, template
from gucap.spice import SimulationError, instance, run_ngspice, subckt_ports

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

KIT = "sky130_fd_sc_hd__"
KIT_FILLS = {3: ["decap_3"], 4: ["decap_4"], 6: ["decap_6"], 8: ["decap_8"], 12: ["decap_12"],
             16: ["decap_12", "decap_4"], 24: ["decap_12", "decap_12"]}
DRIVER = KIT + "inv_2"
CANDIDATE_FOLDER = "cells/candidates"

POWER_PORTS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
BAND = 0.1


class BenchError(SimulationError):
    pass


# ----------------------------------------------------------------------
# Bench conditions
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Conditions:
    process: str
    vdd: float
    temp: float
    header: str
    charge: str = "shipped"
    scaled: bool = False                    # fets scaled by their mult


def model_section(process, charge="shipped", scaled=False):
    """The .lib section of a process corner, its includes made absolute, from either model set or its scaled copy."""
    try:
        path = models.library_path(charge, scaled)
    except models.ModelError as error:
        raise BenchError(str(error)) from error
    folder = os.path.dirname(path)
    lines, inside = [], False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == [".lib", process]:
                inside = True
            elif inside and words[:1] == [".endl"]:
                return lines
            elif inside and words[:1] == [".include"]:
                target = words[1].strip('"')
                lines.append(f".include {os.path.join(folder, target)}")
            elif inside and words[:1] == [".param"]:
                lines.append(line.strip())
    raise BenchError(f"{path} has no complete section .lib {process}")


def own_conditions(process, vdd, temp, folder, charge="shipped", scaled=False):
    """A header like the one signoff writes; .lib itself parses about 20 times slower."""
    os.makedirs(folder, exist_ok=True)
    suffix, note = ("_scaled", ", fets scaled by mult") if scaled else ("", "")
    path = os.path.join(folder, f"header_{process}_{temp:g}_{charge}{suffix}.spice")
    with open(path, "w") as handle:
        handle.write("\n".join([f"* {process}, {charge} charge model{note}", *model_section(process, charge, scaled),
                                ".option seed=1", f".temp {temp:g}", f".param vdd={vdd:g}", ""]))
    return Conditions(process, vdd, temp, os.path.abspath(path), charge, scaled)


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
               cells.enabled_inputs(plan), plan_share(plan))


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
    return Dut(name, sites, text + "\n".join(lines) + "\n", ["VPWR", "VGND", "VPB", "VNB"], nwell=fill_share(parts))


def kit_dut(cell, signals, sites=0):
    """A kit cell of the schematic netlist, held quiescent with its signal ports on the given nodes."""
    name = cell if cell.startswith(KIT) else KIT + cell
    text = subckt_text(kit_spice(), name)
    ports = subckts(text)[name.lower()][0]
    missing = [port for port in ports if port not in POWER_PORTS and port not in signals]
    if missing:
        raise BenchError(f"{name}: no node for {', '.join(missing)}")
    return Dut(name, sites, text, list(ports), inputs=dict(signals))


def fill_share(parts):
    """Sum of the parts' shares, where a part with no nwell adds nothing."""
    shares = [share for share in (kit_cell_share(part) for part in parts) if share is not None]
    return sum(shares[1:], shares[0]) if shares else None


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
