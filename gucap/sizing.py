# ======================================================================
# sizing.py  start-up aid sizing sweep on the cell benches
# ======================================================================

import argparse
import csv
import dataclasses
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor

import gdstk

from gucap import cells, characterise, junction, template
from gucap.bench.figures import stress_ratio
from gucap.bench.netlist import ROOT, Dut, cell_dut, fill_dut, netlist_dut, own_conditions, plan_share, row_template
from gucap.bench.smallsignal import measure_ac
from gucap.bench.transient import (PULSE_HOLDS, RAMPS_NS, STARTUP_SPAN_NS, measure_startup, measure_stress_holds,
                                   worst_startup)
from gucap.characterise import source_commit
from gucap.spice import SimulationError

SCRATCH = os.path.join(ROOT, "build", "sizing")
VARIANTS = os.path.join("build", "sizing", "variants")
EXTRACTED = os.path.join(ROOT, "build", "extracted")
CSV_PATH = os.path.join(ROOT, "doc", "sizing.csv")
EXTRACTED_CSV = os.path.join(ROOT, "doc", "sizing_extracted.csv")
WORKERS = 3


class SizingError(SimulationError):
    pass


# ----------------------------------------------------------------------
# Devices and sweep points
# ----------------------------------------------------------------------

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
PORTS = ["VPWR", "VGND", "VPB", "VNB"]
FINGERS = {"xdecap": 2, "xdecap_single": 1, "xdecap_long": 1, "xdecap_pp": 1, "xdecap_pps": 1}

SCHEMATIC_AIDS = {"gu_xdecap_8": (0.27, 0.31, 0.35, 0.40),
                  "gu_xdecap_4": (0.27, 0.31, 0.35),
                  "gu_xdecap_lc_8": (0.35, 0.70, 1.00)}
NO_AID = {"gu_xdecap_8": 0.27, "gu_xdecap_4": 0.27}      # aid length that sets the main length

# aid lengths and window trims drawn and extracted beside the library's own
VARIANT_AIDS = {"gu_xdecap_8": (0.30, 0.40),
                "gu_xdecap_lc_8": (0.50, 0.60, 0.70, 0.80, 1.00),
                "gu_xdecap_pps_8": (0.35,)}
VARIANT_TRIMS = {"gu_xdecap_pps_8": (0.10, 0.20)}
STRESS_CELLS = ("gu_xdecap_lc_8", "gu_xdecap_pps_8")
KIT_CELL = "sky130_fd_sc_hd__decap_8"
KIT_SITES = 8


@dataclasses.dataclass(frozen=True)
class Point:
    plan: cells.CellPlan        # under the point's own name
    cell: str                   # the library cell it sizes
    aid: bool = True
    netlist: str = ""           # extracted netlist, empty for a schematic point

    @property
    def name(self):
        return self.plan.name

    @property
    def library(self):
        return self.plan == cells.PLANS.get(self.name)

    @property
    def fingers(self):
        return FINGERS.get(self.plan.circuit, 1) * self.plan.groups


def variant_name(cell, aid_length):
    if aid_length is None:
        return f"{cell}_noaid"
    return f"{cell}_aid{aid_length:.2f}".replace(".", "p")


def variant_plan(cell, aid_length):
    return dataclasses.replace(cells.PLANS[cell], name=variant_name(cell, aid_length), aid_length=aid_length)


def trim_plan(cell, trim):
    name = f"{cell}_trim{trim:.2f}".replace(".", "p")
    return dataclasses.replace(cells.PLANS[cell], name=name, window_trim=trim)


def schematic_points():
    points = []
    for cell, aids in SCHEMATIC_AIDS.items():
        points += [Point(variant_plan(cell, aid), cell) for aid in aids]
        if cell in NO_AID:
            plan = dataclasses.replace(cells.PLANS[cell], name=variant_name(cell, None), aid_length=NO_AID[cell])
            points.append(Point(plan, cell, aid=False))
    return points


def device_widths():
    rows = cells.device_rows(template.load())
    return round(rows.nfet[1] - rows.nfet[0], 3), round(rows.pfet[1] - rows.pfet[0], 3)


def schematic_text(plan, aid=True):
    """The cell's subcircuit as in cells/, for a plan of any aid length."""
    if plan.circuit not in FINGERS:
        raise SizingError(f"{plan.name}: no schematic for a {plan.circuit} circuit")
    if plan.circuit in cells.WIDENED:
        return widened_text(plan)
    nfet_w, pfet_w = device_widths()
    length = cells.main_length(plan)

    # Lengths and widths are bare numbers in um, because the kit's models
    # set scale=1u and a 'u' suffix would shrink them a millionfold.
    lines = [f".subckt {plan.name} {' '.join(PORTS)}"]
    for group, (x, y) in enumerate(cells.internal_nets(plan)):
        for finger in range(FINGERS[plan.circuit]):
            tag = f"{group}{finger}"
            lines.append(f"XMN{tag} {y} {x} VGND VNB {NFET} w={nfet_w:g} l={length:g}")
            lines.append(f"XMP{tag} {x} {y} VPWR VPB {PFET} w={pfet_w:g} l={length:g}")
        if aid:
            lines.append(f"XAN{group} VGND {y} VGND VNB {NFET} w={nfet_w:g} l={plan.aid_length:g}")
            lines.append(f"XAP{group} VPWR {x} VPWR VPB {PFET} w={pfet_w:g} l={plan.aid_length:g}")
    lines.append(f".ends {plan.name}")
    return "\n".join(lines) + "\n"


WIDENED_NETS = {"XMN": ("Y", "X", "VGND", "VNB", NFET), "XMP0": ("X", "Y", "VPWR", "VPB", PFET),
                "XMP1": ("X", "Y", "VPWR", "VPB", PFET), "XMP2": ("X", "Y", "VPWR", "VPB", PFET),
                "XAN": ("VGND", "Y", "VGND", "VNB", NFET), "XAP": ("VPWR", "X", "VPWR", "VPB", PFET)}


def widened_text(plan):
    """A pp or pps plan's subcircuit, with the sizes that its layout draws."""
    lines = [f".subckt {plan.name} {' '.join(PORTS)}"]
    for name, (width, length) in cells.widened_sizes(plan).items():
        lines.append(f"{name} {' '.join(WIDENED_NETS[name])} w={width:g} l={length:g}")
    lines.append(f".ends {plan.name}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Devices under test
# ----------------------------------------------------------------------

def schematic_dut(point):
    """A schematic point, with the plain template's nwell because it has no layout."""
    plan = point.plan
    share = junction.template_share(plan.sites, row_template())
    return Dut(plan.name, plan.sites, schematic_text(plan, point.aid), list(PORTS),
               cells.internal_nets(plan), nwell=share)


def variant_dut(point):
    plan = point.plan
    return netlist_dut(point.netlist, plan.name, plan.sites, cells.internal_nets(plan), nwell=plan_share(plan))


def library_dut(cell, folder=EXTRACTED):
    netlist = os.path.join(folder, cell + ".spice")
    if not os.path.isfile(netlist):
        raise SizingError(f"{netlist} is missing; run make extract first")
    return cell_dut(cell, netlist)


def kit_dut():
    return fill_dut(KIT_SITES, "extracted")


# ----------------------------------------------------------------------
# Variant layouts and their extraction
# ----------------------------------------------------------------------

def write_variant(plan, folder=VARIANTS):
    """GDS and schematic of one variant; returns their paths."""
    gds = os.path.join(ROOT, folder, "gds", plan.name + ".gds")
    schematic = os.path.join(ROOT, folder, "schematic", plan.name + ".spice")
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    os.makedirs(os.path.dirname(schematic), exist_ok=True)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cells.draw_plan(plan).cell())
    library.write_gds(gds)
    with open(schematic, "w") as handle:
        trim = f", window trimmed {plan.window_trim:g} um" if plan.window_trim else ""
        handle.write(f"* {plan.name}, {plan.aid_length:g} um start-up aid{trim}\n\n")
        handle.write(schematic_text(plan))
    return gds, schematic


def variant_config(plans, folder=VARIANTS):
    """A sign-off configuration that names the variants only, for signoff extract."""
    names = ", ".join(f'"{plan.name}"' for plan in plans)
    lines = ['include = "signoff/gucap.limits.toml"',
             'name    = "gucap-sizing"',
             "",
             "[library]",
             f"cells     = [{names}]",
             f'layout    = "{folder}/gds/{{cell}}.gds"',
             f'schematic = "{folder}/schematic/{{cell}}.spice"']
    for plan in plans:
        lines += ["", "[[cell]]", f'name  = "{plan.name}"', f'ports = "{" ".join(PORTS)}"']
    path = os.path.join(folder, "sizing.toml")
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def extract_variants(plans):
    """Draws and extracts the variants; returns their netlists by name."""
    for plan in plans:
        write_variant(plan)
        stale = os.path.join(EXTRACTED, plan.name + ".spice")
        if os.path.exists(stale):
            os.remove(stale)
    config = variant_config(plans)
    done = subprocess.run(["signoff", "extract", config, *(plan.name for plan in plans)], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SizingError(f"signoff extract {config} failed:\n{(done.stdout + done.stderr)[-2000:]}")
    netlists = {}
    for plan in plans:
        netlists[plan.name] = os.path.join(EXTRACTED, plan.name + ".spice")
        if not os.path.isfile(netlists[plan.name]):
            raise SizingError(f"signoff extract wrote no {netlists[plan.name]}")
    return netlists


def extracted_points():
    """The variants first, then every library cell with an aid, from make extract."""
    variants = [(cell, variant_plan(cell, aid)) for cell, aids in VARIANT_AIDS.items() for aid in aids]
    variants += [(cell, trim_plan(cell, trim)) for cell, trims in VARIANT_TRIMS.items() for trim in trims]
    netlists = extract_variants([plan for _, plan in variants])
    points = [Point(plan, cell, netlist=netlists[plan.name]) for cell, plan in variants]
    for cell in cells.CELLS:
        plan = cells.PLANS[cell]
        if plan.aid_length:
            points.append(Point(plan, cell, netlist=os.path.join(EXTRACTED, cell + ".spice")))
    return points


# ----------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------

TYPICAL = "tt"
SPANS_NS = (STARTUP_SPAN_NS, 40000.0)


def spec_conditions(headers, path=os.path.join(ROOT, characterise.LIMITS_FILE)):
    """Every corner of the specification at each power-up temperature, and the typical corner."""
    found = characterise.corners(path)
    sweep_conditions = [own_conditions(corner.process, corner.vdd, temp, headers)
                        for corner in found for temp in characterise.POWER_TEMPS]
    typical = [own_conditions(corner.process, corner.vdd, corner.temp, headers)
               for corner in found if corner.name == TYPICAL]
    if not typical:
        raise SizingError(f"{path} names no {TYPICAL} corner")
    return sweep_conditions, typical[0]


def startup_job(dut, conditions, folder, ramp_ns):
    """Start-up over the short span, then over the long one while the cell is still off."""
    for span_ns in SPANS_NS:
        ns, settled = measure_startup(dut, conditions, os.path.join(folder, f"span_{span_ns:g}ns"),
                                      ramp_ns, span_ns=span_ns)
        if settled:
            break
    return float(ns), settled, SPANS_NS.index(span_ns) + 1


def ac_job(dut, conditions, folder):
    figures = measure_ac(dut, conditions, folder)
    return {"ceff_ac_ff": figures["ceff_ac_ff"], "ceff_1g_ff": figures["ceff_1g_ff"]}, 1


def stress_job(dut, conditions, folder):
    figures = measure_stress_holds(dut, conditions, folder)
    return {"vox_peak_v": figures["vox_peak_v"], "vox_hold": figures["vox_hold"]}, len(PULSE_HOLDS)


def where(conditions, ramp_ns):
    ramp = f"{ramp_ns / 1000:g} us" if ramp_ns >= 1000 else f"{ramp_ns:g} ns"
    return f"{conditions.process} {conditions.vdd:g} V {conditions.temp:g} C {ramp} ramp"


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

FIELDS = ["cell", "netlist", "aid_l_um", "main_l_um", "window_trim_um", "fingers", "corner", "vdd_v", "temp_c", "ramp_ns",
          "startup_ns", "settled", "ceff_10meg_ff", "ceff_1g_ff", "vox_peak_v", "vox_hold", "stress_ratio"]


def banner(command, commit):
    return f"# generated by `{command}` at commit {commit}; edit the script, not this file"


def write_csv(rows, path, command, commit):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(banner(command, commit) + "\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS, restval="")
        writer.writeheader()
        writer.writerows(rows)


def base_row(point):
    netlist = os.path.relpath(point.netlist, ROOT) if point.netlist else "schematic"
    return {"cell": point.name, "netlist": netlist,
            "aid_l_um": f"{point.plan.aid_length:.2f}" if point.aid else "none",
            "main_l_um": f"{cells.main_length(point.plan):.3f}",
            "window_trim_um": f"{point.plan.window_trim:.2f}" if point.plan.circuit in cells.WIDENED else "",
            "fingers": point.fingers}


def condition_row(conditions):
    return {"corner": conditions.process, "vdd_v": f"{conditions.vdd:g}", "temp_c": f"{conditions.temp:g}"}


def print_summary(points, worst, figures, kit):
    print(f"{'cell':<26}{'aid_l':>6}{'main_l':>7}{'worst_ns':>11}  {'where':<28}"
          f"{'C10M_fF':>9}{'C1G_fF':>9}{'stress':>8}")
    for point in points:
        ns, settled, place = worst[point.name]
        row = base_row(point)
        text = f"{ns:.1f}" if settled else f">{ns:.0f}"
        entry = figures[point.name]
        stress = f"{entry['stress_ratio']:.3f}" if "stress_ratio" in entry else ""
        print(f"{point.name:<26}{row['aid_l_um']:>6}{row['main_l_um']:>7}{text:>11}  {place:<28}"
              f"{entry['ceff_ac_ff']:>9.2f}{entry['ceff_1g_ff']:>9.2f}{stress:>8}")
    if kit:
        stress = f"{kit['vox_peak_v']:.3f} V" if "vox_peak_v" in kit else ""
        print(f"{KIT_CELL:<58}{kit['ceff_ac_ff']:>9.2f}{kit['ceff_1g_ff']:>9.2f}  {stress}")


# ----------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------

def sweep(points, duts, kit, stress_names, mode):
    corners, typical = spec_conditions(os.path.join(SCRATCH, "headers"))
    folder = os.path.join(SCRATCH, mode)

    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        startup = {}
        for point in points:
            for conditions in corners:
                for ramp_ns in RAMPS_NS:
                    run_folder = os.path.join(folder, point.name,
                                              f"{conditions.process}_{conditions.temp:g}c_ramp{ramp_ns:g}ns")
                    startup[point.name, conditions, ramp_ns] = pool.submit(
                        startup_job, duts[point.name], conditions, run_folder, ramp_ns)
        others = {}
        stressed = set(stress_names) | ({KIT_CELL} if stress_names else set())
        for name, dut in {**duts, **({KIT_CELL: kit} if kit else {})}.items():
            others[name, "ac"] = pool.submit(ac_job, dut, typical, os.path.join(folder, name, "ac"))
            if name in stressed:
                others[name, "stress"] = pool.submit(stress_job, dut, typical, os.path.join(folder, name, "stress"))

        count = 0
        results = {}
        for key, job in startup.items():
            ns, settled, runs = job.result()
            results[key] = (ns, settled)
            count += runs
        figures = {}
        for (name, _), job in others.items():
            values, runs = job.result()
            figures.setdefault(name, {}).update(values)
            count += runs

    kit_figures = figures.pop(KIT_CELL, None)
    for name in stress_names:
        if not kit_figures:
            raise SizingError(f"the stress ratio of {name} needs the kit's {KIT_CELL}")
        figures[name]["stress_ratio"] = stress_ratio(figures[name]["vox_peak_v"], kit_figures["vox_peak_v"])
    return corners, typical, results, figures, kit_figures, count


def table_rows(points, corners, typical, results, figures, kit):
    rows, worst = [], {}
    for point in points:
        runs = []
        for conditions in corners:
            for ramp_ns in RAMPS_NS:
                ns, settled = results[point.name, conditions, ramp_ns]
                rows.append({**base_row(point), **condition_row(conditions), "ramp_ns": f"{ramp_ns:g}",
                             "startup_ns": f"{ns:.1f}", "settled": "yes" if settled else "no"})
                runs.append((ns, settled, where(conditions, ramp_ns)))
        worst[point.name] = worst_startup(runs)

    for point in points:
        rows.append({**base_row(point), **condition_row(typical), **figure_columns(figures[point.name])})
    if kit:
        rows.append({"cell": KIT_CELL, "netlist": os.path.relpath(os.path.join(EXTRACTED, KIT_CELL + ".spice"), ROOT),
                     **condition_row(typical), **figure_columns(kit)})
    return rows, worst


def figure_columns(entry):
    columns = {"ceff_10meg_ff": f"{entry['ceff_ac_ff']:.3f}", "ceff_1g_ff": f"{entry['ceff_1g_ff']:.3f}"}
    if "vox_peak_v" in entry:
        columns.update(vox_peak_v=f"{entry['vox_peak_v']:.4f}", vox_hold=entry["vox_hold"])
    if "stress_ratio" in entry:
        columns["stress_ratio"] = f"{entry['stress_ratio']:.4f}"
    return columns


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gucap.sizing")
    parser.add_argument("--extracted", action="store_true",
                        help="aid variants and the library cells on their extracted layouts")
    args = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        sys.exit("sizing: PDK_ROOT is not set")

    commit = source_commit()
    command = "python -m gucap.sizing" + (" --extracted" if args.extracted else "")
    started = time.monotonic()
    try:
        if args.extracted:
            points = extracted_points()
            duts = {p.name: library_dut(p.name) if p.library else variant_dut(p) for p in points}
            kit = kit_dut()
            stress_names = [p.name for p in points if p.cell in STRESS_CELLS]
            target, mode = EXTRACTED_CSV, "extracted"
        else:
            points = schematic_points()
            duts = {p.name: schematic_dut(p) for p in points}
            kit, stress_names = None, []
            target, mode = CSV_PATH, "schematic"
        corners, typical, results, figures, kit_figures, count = sweep(points, duts, kit, stress_names, mode)
    except SimulationError as error:
        sys.exit(f"sizing: {error}")

    rows, worst = table_rows(points, corners, typical, results, figures, kit_figures)
    write_csv(rows, target, command, commit)
    print_summary(points, worst, figures, kit_figures)
    print(f"{count} ngspice runs in {time.monotonic() - started:.0f} s on {WORKERS} workers, "
          f"wrote {os.path.relpath(target, ROOT)} at commit {commit}")


if __name__ == "__main__":
    main()
