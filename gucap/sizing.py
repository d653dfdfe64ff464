# ======================================================================
# sizing.py  start-up aid sizing sweep in ngspice
# ======================================================================

import csv
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gucap import cells, template
from gucap.bench import model_section, startup_ns
from gucap.spice import SimulationError, instance, subckt_ports

ROOT      = Path(__file__).resolve().parent.parent
SCRATCH   = ROOT / "build" / "sizing"
CSV_PATH  = ROOT / "doc" / "sizing.csv"
EXTRACTED_CSV = ROOT / "doc" / "sizing_extracted.csv"
WORKERS   = 6

# ----------------------------------------------------------------------
# Devices and geometry
# ----------------------------------------------------------------------

NFET      = "sky130_fd_pr__nfet_01v8"
PFET      = "sky130_fd_pr__pfet_01v8_hvt"
AID_8     = (0.27, 0.31, 0.35, 0.40)
AID_4     = (0.27, 0.31, 0.35)


def device_widths():
    rows = cells.device_rows(template.load())
    return round(rows.nfet[1] - rows.nfet[0], 3), round(rows.pfet[1] - rows.pfet[0], 3)


NFET_W, PFET_W = device_widths()


@dataclass(frozen=True)
class Point:
    cell:    str
    aid_l:   float | None
    main_l:  float
    fingers: int
    copies:  int
    netlist: str | None = None

    @property
    def tag(self):
        if self.netlist:
            return f"{self.cell}_extracted"
        aid = "none" if self.aid_l is None else f"{self.aid_l:.2f}".replace(".", "p")
        return f"{self.cell}_aid_{aid}"


def point_8(aid_l, copies=1, cell="gu_xdecap_8"):
    plan = cells.CellPlan(cell, 8, "xdecap", aid_length=AID_8[0] if aid_l is None else aid_l)
    return Point(cell, aid_l, cells.main_length(plan), 2, copies)


def point_4(aid_l):
    plan = cells.CellPlan("gu_xdecap_4", 4, "xdecap_single", aid_length=AID_4[0] if aid_l is None else aid_l)
    return Point("gu_xdecap_4", aid_l, cells.main_length(plan), 1, 1)


def sweep_points():
    points = []
    for aid_l in AID_8 + (None,):
        points.append(point_8(aid_l))
    for aid_l in AID_4 + (None,):
        points.append(point_4(aid_l))
    return points


# ----------------------------------------------------------------------
# Bench conditions
# ----------------------------------------------------------------------

CORNERS   = (("tt", 1.8), ("ss", 1.6))
TEMPS_C   = (-40, 25, 100)
RAMPS_NS  = (10.0, 10000.0)
DELAY_NS  = 10.0
SPANS_NS  = (3000.0, 40000.0)
TMAX_NS   = 1.0
BAND      = 0.1
SERIES_R  = 1.0
AC_FREQS  = (("10meg", 1e7), ("1g", 1e9))
CHECK_FF  = 10.0


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def mos(name, drain, gate, source, body, model, width, length):
    return f"X{name} {drain} {gate} {source} {body} {model} w={width:.4g} l={length:.4g}"


def extracted_point(cell):
    plan = cells.PLANS[cell]
    fingers = 2 if plan.circuit == "xdecap" else 1
    netlist = str(ROOT / "build" / "extracted" / f"{cell}.spice")
    if not os.path.isfile(netlist):
        raise SimulationError(f"{netlist} is missing; run make extract first")
    return Point(cell, plan.aid_length, cells.main_length(plan), fingers, plan.groups, netlist)


def kit_point(cell):
    netlist = str(ROOT / "build" / "extracted" / f"{cell}.spice")
    if not os.path.isfile(netlist):
        raise SimulationError(f"{netlist} is missing; run signoff extract signoff/gucap.toml {cell}")
    return Point(cell, None, 0.0, 0, 0, netlist)


def cell_lines(point):
    if point.netlist:
        ports = subckt_ports(point.netlist, point.cell)
        nodes = {"VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}
        return [f'.include "{point.netlist}"', instance(point.cell, ports, nodes)]
    # Lengths and widths are plain numbers in um: the kit's models set
    # .option scale=1u, so a 'u' suffix would shrink them a millionfold.
    lines = []
    for copy in range(point.copies):
        x, y = f"x{copy}", f"y{copy}"
        for finger in range(point.fingers):
            lines.append(mos(f"MN{copy}{finger}", y, x, "0", "0", NFET, NFET_W, point.main_l))
            lines.append(mos(f"MP{copy}{finger}", x, y, "vpwr", "vpwr", PFET, PFET_W, point.main_l))
        if point.aid_l is not None:
            lines.append(mos(f"MAP{copy}", "vpwr", x, "vpwr", "vpwr", PFET, PFET_W, point.aid_l))
            lines.append(mos(f"MAN{copy}", "0", y, "0", "0", NFET, NFET_W, point.aid_l))
    return lines


def state_nodes(point):
    if point.netlist:
        if point.cell not in cells.PLANS:
            return []
        return [(f"xdut.{x.lower()}", f"xdut.{y.lower()}") for x, y in cells.internal_nets(cells.PLANS[point.cell])]
    return [(f"x{c}", f"y{c}") for c in range(point.copies)]


def header(corner, temp_c):
    return [
        "* gucap sizing bench",
        *model_section(corner),
        f".temp {temp_c}",
        ".option method=gear itl1=500 itl4=100",
    ]


# ----------------------------------------------------------------------
# ngspice runner
# ----------------------------------------------------------------------

SPICEINIT = """\
set ngbehavior=hsa
set skywaterpdk
set num_threads=1
set rndseed=1
"""


def run_ngspice(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "bench.spice").write_text("\n".join(lines) + "\n.end\n")

    done = subprocess.run(["ngspice", "-b", "bench.spice"], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "ngspice.log").write_text(done.stdout)
    if done.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exit {done.returncode}\n{done.stdout[-2000:]}")


def read_table(folder, name, columns):
    path = folder / name
    if not path.exists():
        raise SimulationError(f"{folder}: no {name}, see ngspice.log")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] == 0 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise SimulationError(f"{folder}: {name} is empty or malformed")
    return data


# ----------------------------------------------------------------------
# Start-up transient
# ----------------------------------------------------------------------

def transient_lines(point, corner, vdd, temp_c, ramp_ns, stop_ns):
    probes = " ".join(f"v({x}) v({y})" for x, y in state_nodes(point))
    start  = DELAY_NS
    end    = DELAY_NS + ramp_ns
    lines  = header(corner, temp_c)
    lines += [
        f"VSRC vsrc 0 PWL(0 0 {start}n 0 {end}n {vdd})",
        f"RSRC vsrc vpwr {SERIES_R}",
        *cell_lines(point),
        ".ic " + " ".join(f"v({x})=0 v({y})=0" for x, y in state_nodes(point)),
        ".control",
        f"tran 0.1n {stop_ns}n 0 {TMAX_NS}n uic",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata tran.txt v(vpwr) {probes}",
        "quit 0",
        ".endc",
    ]
    return lines


def keep_worst(worst, key, entry):
    """Keeps the slowest start-up of each key; entry is (text, ns, where)."""
    if key not in worst or entry[1] > worst[key][1]:
        worst[key] = entry


def startup_job(point, corner, vdd, temp_c, ramp_ns):
    runs = 0
    for span_ns in SPANS_NS:
        stop_ns = DELAY_NS + ramp_ns + span_ns
        folder  = SCRATCH / "tran" / f"{point.tag}_{corner}_{temp_c}c_r{ramp_ns:g}ns_s{span_ns:g}ns"
        run_ngspice(folder, transient_lines(point, corner, vdd, temp_c, ramp_ns, stop_ns))
        runs += 1
        columns = 2 + 2 * point.copies
        value, t90 = startup_ns(read_table(folder, "tran.txt", columns), vdd, stop_ns)
        if value is not None:
            return f"{value:.1f}", value, runs
    limit = stop_ns - t90 * 1e9
    return f">{limit:.0f}", math.inf, runs


# ----------------------------------------------------------------------
# Effective capacitance
# ----------------------------------------------------------------------

def ac_lines(load, vdd, nodesets):
    lines  = header("tt", 25)
    lines += [
        f"VSRC vsrc 0 DC {vdd} AC 1",
        f"RSRC vsrc vpwr {SERIES_R}",
        *load,
    ]
    if nodesets:
        lines.append(".nodeset " + " ".join(nodesets))
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let vsupply = v(vpwr)",
        "wrdata op.txt vsupply " + " ".join(n.split("=")[0] for n in nodesets),
    ]
    for label, freq in AC_FREQS:
        lines += [
            f"ac lin 1 {freq:g} {freq:g}",
            "let admittance = -i(vsrc) / v(vpwr)",
            "let cap_ff = imag(admittance) / (2 * pi * frequency) * 1e15",
            f"wrdata ac_{label}.txt real(cap_ff)",
        ]
    lines += ["quit 0", ".endc"]
    return lines


def read_ceff(folder):
    values = {}
    for label, freq in AC_FREQS:
        data = read_table(folder, f"ac_{label}.txt", 2)
        if data.shape[0] != 1 or abs(data[0, 0] - freq) > 1e-6 * freq:
            raise SimulationError(f"{folder}: ac_{label}.txt does not hold {freq:g} Hz")
        values[label] = float(data[0, 1])
    return values


def ceff_job(point, vdd=1.8):
    folder   = SCRATCH / "ac" / point.tag
    nodesets = []
    for x, y in state_nodes(point):
        nodesets += [f"v({x})={vdd}", f"v({y})=0"]
    run_ngspice(folder, ac_lines(cell_lines(point), vdd, nodesets))

    # The op plot has no scale, so wrdata puts an arbitrary vector first;
    # the columns are therefore matched by their header names.
    names  = (folder / "op.txt").read_text().split("\n", 1)[0].split()
    values = read_table(folder, "op.txt", len(names))[0]
    state  = dict(zip(names, values))
    for x, y in state_nodes(point):
        high, low = state[f"v({x})"], state[f"v({y})"]
        if not (high > (1 - BAND) * vdd and low < BAND * vdd):
            raise SimulationError(f"{folder}: not in the on-state, {x}={high:.3f} {y}={low:.3f}")
    return read_ceff(folder)


def check_ceff_sign():
    folder = SCRATCH / "ac" / "check_capacitor"
    run_ngspice(folder, ac_lines([f"CCHECK vpwr 0 {CHECK_FF}f"], 1.8, []))
    values = read_ceff(folder)
    for label, value in values.items():
        if abs(value - CHECK_FF) > 1e-3 * CHECK_FF:
            raise SimulationError(f"{CHECK_FF} fF check reads {value:.4f} fF at {label}")
    return values


# ----------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------

FIELDS = ["cell", "aid_l_um", "main_l_um", "fingers", "corner", "vdd_v", "temp_c",
          "ramp_ns", "startup_ns", "ceff_10meg_ff", "ceff_1g_ff"]


def base_row(point):
    if point.copies == 0:
        return {"cell": point.cell, "aid_l_um": "", "main_l_um": "", "fingers": ""}
    return {
        "cell":      point.cell,
        "aid_l_um":  "none" if point.aid_l is None else f"{point.aid_l:.2f}",
        "main_l_um": f"{point.main_l:.3f}",
        "fingers":   point.fingers * point.copies,
    }


def write_csv(rows, path=CSV_PATH, command="python -m gucap.sizing"):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by `{command}`; edit the script, not this file\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS, restval="")
        writer.writeheader()
        writer.writerows(rows)


def print_summary(points, worst, ceff):
    print(f"{'cell':<14}{'aid_l':>7}{'main_l':>8}{'worst_ns':>11}  {'where':<24}"
          f"{'C10M_fF':>9}{'C1G_fF':>9}")
    for point in points:
        text, _, where = worst[point]
        row = base_row(point)
        print(f"{point.cell:<14}{row['aid_l_um']:>7}{row['main_l_um']:>8}{text:>11}  {where:<24}"
              f"{ceff[point]['10meg']:>9.2f}{ceff[point]['1g']:>9.2f}")


def main():
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    started = time.monotonic()
    extracted = "--extracted" in sys.argv[1:]
    if extracted:
        points = [extracted_point(cell) for cell in cells.CELLS if cells.PLANS[cell].aid_length]
        references = [kit_point("sky130_fd_sc_hd__decap_8")]
    else:
        points = sweep_points()
        references = []
    target = EXTRACTED_CSV if extracted else CSV_PATH

    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        check   = pool.submit(check_ceff_sign)
        ac_runs = {point: pool.submit(ceff_job, point) for point in points + references}
        tran_runs = {}
        for point in points:
            for corner, vdd in CORNERS:
                for temp_c in TEMPS_C:
                    for ramp_ns in RAMPS_NS:
                        key = (point, corner, vdd, temp_c, ramp_ns)
                        tran_runs[key] = pool.submit(startup_job, *key)

        check.result()
        ceff  = {point: job.result() for point, job in ac_runs.items()}
        rows  = []
        worst = {}
        count = 1 + len(ac_runs)
        for (point, corner, vdd, temp_c, ramp_ns), job in tran_runs.items():
            text, value, runs = job.result()
            count += runs
            rows.append({**base_row(point), "corner": corner, "vdd_v": vdd, "temp_c": temp_c,
                         "ramp_ns": f"{ramp_ns:g}", "startup_ns": text})
            where = f"{corner} {vdd}V {temp_c}C {ramp_ns:g}ns"
            keep_worst(worst, point, (text, value, where))

    for point in points + references:
        rows.append({**base_row(point), "corner": "tt", "vdd_v": 1.8, "temp_c": 25,
                     "ceff_10meg_ff": f"{ceff[point]['10meg']:.3f}",
                     "ceff_1g_ff":    f"{ceff[point]['1g']:.3f}"})
    write_csv(rows, target, "python -m gucap.sizing" + (" --extracted" if extracted else ""))

    print_summary(points, worst, ceff)
    for point in references:
        print(f"{point.cell:<32}{ceff[point]['10meg']:>9.2f}{ceff[point]['1g']:>9.2f}")
    print(f"{count} ngspice runs in {time.monotonic() - started:.0f} s, wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
