# ======================================================================
# spice.py  ngspice runs, netlist ports and printed values
# ======================================================================

import math
import os
import re
import subprocess

LEAKAGE_FLOOR = 1e-15          # A
LEAKAGE_RESIDUE = 5e-16        # A; rounding residue of a cell with no current path
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset rndseed=1\n"


class SimulationError(RuntimeError):
    pass


def run_ngspice(deck, folder):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed in {folder} (exit {result.returncode})")
    return result.stdout


def subckt_ports(netlist, cell):
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", re.IGNORECASE)
    with open(netlist) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                return [word for word in match.group(1).split() if "=" not in word]
    raise SimulationError(f"{netlist} has no .subckt line for {cell}")


def instance(cell, ports, nodes, name="Xdut"):
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise SimulationError(f"{cell}: the bench has no node for port {', '.join(missing)}")
    return f"{name} {' '.join(nodes[port] for port in ports)} {cell}"


VALUE = re.compile(r"^\s*([A-Za-z_][\w.()]*)\s*=\s*(\S+)\s*$")


def read_values(text, names):
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match.group(1).lower() in names:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise SimulationError(f"garbled ngspice line: {line.strip()}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"ngspice output has no {', '.join(missing)}")
    for name, value in values.items():
        if math.isnan(value) or math.isinf(value):
            raise SimulationError(f"ngspice gave {value} for {name}")
    return values


def floored_leakage(amps):
    """Supply leakage shown at the floor; a real negative current fails."""
    if math.isnan(amps) or math.isinf(amps):
        raise SimulationError(f"leakage {amps} is not a number")
    if amps < -LEAKAGE_RESIDUE:
        raise SimulationError(f"the cell returns {-amps:.3g} A to the supply, beyond the "
                              f"{LEAKAGE_RESIDUE:g} A residue band")
    return max(amps, LEAKAGE_FLOOR)
