# ======================================================================
# entry.py  sign-off entry of the cell benches
# ======================================================================

import argparse
import math
import os
import sys
import tomllib

from gucap import candidates, cells
from gucap.bench.figures import TB_DECAP_FIGURES, TB_FIGURES, cell_figures, droop_against, fill_figures
from gucap.bench.gated import CHARGE_LIMIT, LDIDT_LIMIT, ctrl_rail
from gucap.bench.netlist import ROOT, BenchError, cell_dut, netlist_mode, signoff_conditions
from gucap.bench.transient import RAMPS_NS, STARTUP_SPAN_NS, measure_startup, worst_startup
from gucap.spice import SimulationError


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
    if cells.is_gated(cell):
        rail = ctrl_rail(dut, conditions, os.path.join(os.environ["SIGNOFF_DIR"], "ctrl_rail"))
        print_ctrl_rail(rail)
        emit("ctrl_rail_pct", rail["ctrl_rail_pct"])


def verdict(agrees):
    return "within" if agrees else "outside"


def print_ctrl_rail(rail, out=None):
    """Comment lines of the Ctrl rail bench: each on edge's virtual rails, charge and L di/dt."""
    net = rail["virtual_net"]
    print(f"* {rail['cells']} cells, worst rail deviation {rail['ctrl_rail_mv']:.2f} mV at "
          f"{rail['ctrl_rail_at_ns']:.3f} ns", file=out)
    print(f"* estimate a cell: {net} {rail['charge_virtual_fc']:.2f} fC ({rail['virtual_cap_ff']:.2f} fF over the "
          f"swing), gate {rail['charge_gate_fc']:.2f} fC, inverter {rail['charge_inverter_fc']:.2f} fC", file=out)
    for edge in rail["edges"]:
        at = f"* on edge at {edge['at_ns']:g} ns:"
        values = " ".join(f"{value * 1e3:.3f}" for value in edge["virtual_before_v"])
        print(f"{at} {net} before the edge (mV) {values}", file=out)
        print(f"{at} charge {edge['charge_pc']:.4f} pC against {rail['charge_estimate_pc']:.4f} pC estimated "
              f"({edge['charge_error'] * 100:+.1f}%, {verdict(edge['charge_agrees'])} {CHARGE_LIMIT * 100:g}%)",
              file=out)
        print(f"{at} L di/dt estimate {edge['ldidt_mv']:.2f} mV against {edge['deviation_mv']:.2f} mV measured "
              f"(ratio {edge['ldidt_ratio']:.3f}, {verdict(edge['ldidt_agrees'])} a factor of {LDIDT_LIMIT:g})",
              file=out)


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
        rows[dut.name] = (droop["droop_mv"], fill["droop_mv"], fill["droop_csw_ff"], fill["droop_csw_ratio"])
    return gains, rows


def tb_droop(cell, config):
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
        own, kit, switched, ratio = rows[dut.name]
        emit(f"droop_mv_{dut.name}", own)
        emit(f"fill_droop_mv_{dut.name}", kit)
        emit(f"csw_ff_{dut.name}", switched)
        emit(f"csw_ratio_{dut.name}", ratio)
        emit(f"gain_mv_{dut.name}", gains[dut.name])
    for name in misses:
        own, kit, _, _ = rows[name]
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
