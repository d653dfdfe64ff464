# ======================================================================
# fill.py  decap fill step of the routed block
# ======================================================================

import argparse
import csv
import math
import os
import re
import sys
from dataclasses import dataclass, field

from gucap import cells, rules

ATTRIBUTES = ("gu_ceff_ff", "gu_ceff_1ghz_ff")

# The bound reads the 100 ps pulse until it can name its hold, because held
# 1 ns or longer the cross-coupled cells pass the kit's 4.2 V.
STRESS_ATTRIBUTE = "gu_vox_100ps_v"
STRESS_COLUMN = "vox_100ps_v"
STRESS_NAME = "peak oxide voltage under the 4.2 V pulse held 100 ps"
DECAP_ATTRIBUTES = ATTRIBUTES + (STRESS_ATTRIBUTE,)
KIT_DECAP = re.compile(r"^sky130_fd_sc_hd__decap_\d+$")
SITE_AREA = rules.SITE_WIDTH * rules.CELL_HEIGHT


class FillError(Exception):
    pass


@dataclass(frozen=True)
class Candidate:
    name: str
    sites: int
    area_um2: float
    ceff_ff: float
    ceff_1g_ff: float
    vox_peak_v: float | None    # None for a cell with no device

    @property
    def density(self):
        return self.ceff_1g_ff / self.area_um2


@dataclass
class Row:
    name: str
    x: int
    y: int
    orient: str
    site_width: int
    height: int
    sites: int
    free: list = field(default_factory=list)


@dataclass(frozen=True)
class Placement:
    name: str
    cell: Candidate
    row: Row
    site: int

    @property
    def x(self):
        return self.row.x + self.site * self.row.site_width


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def _sites(name, area, source):
    sites = area / SITE_AREA
    if sites < 0.5 or abs(sites - round(sites)) > 1e-3:
        raise FillError(f"{source}: {name} has an area of {area} um2, which is no whole number of sites")
    return round(sites)


def _number(text, what, source):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FillError(f"{source}: {what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise FillError(f"{source}: {what} is {text!r}, not a number")
    return value


def _liberty_cells(text, source):
    # cell groups at the library's own level, each with its body
    groups = {}
    for match in re.finditer(r"\bcell\s*\(\s*\"?([\w$]+)\"?\s*\)\s*\{", text):
        depth, index = 1, match.end()
        while depth and index < len(text):
            depth += {"{": 1, "}": -1}.get(text[index], 0)
            index += 1
        if depth:
            raise FillError(f"{source}: cell {match.group(1)} is not closed")
        groups[match.group(1)] = text[match.end():index - 1]
    return groups


def read_liberty(path, names, decaps):
    """Candidates for NAMES from a Liberty file; DECAPS must carry the stress attribute."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise FillError(f"can't read {path}: {error.strerror}") from None
    groups = _liberty_cells(text, path)
    result = {}
    for name in names:
        if name not in groups:
            raise FillError(f"{path}: no cell {name}")
        body = groups[name]
        if re.search(r"\bpin\s*\(", body):
            raise FillError(f"{path}: {name} has a signal pin, which the fill step can't join to a net")
        values = {}
        needed = DECAP_ATTRIBUTES if name in decaps else ATTRIBUTES
        for key in ("area",) + needed:
            found = re.search(rf"^\s*{key}\s*:\s*([^;\s]+)\s*;", body, re.MULTILINE)
            if not found:
                raise FillError(f"{path}: {name} has no {key}")
            values[key] = _number(found.group(1), f"{key} of {name}", path)
        result[name] = Candidate(name, _sites(name, values["area"], path), values["area"],
                                 values["gu_ceff_ff"], values["gu_ceff_1ghz_ff"],
                                 values.get(STRESS_ATTRIBUTE))
    return result


def read_kit_table(path, corner):
    """The kit's decaps at CORNER from the cell table of the same characterisation."""
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise FillError(f"can't read {path}: {error.strerror}") from None
    reader = csv.DictReader(lines)
    columns = ("cell", "corner", "area_um2", "ceff_ac_ff", "ceff_1g_ff", STRESS_COLUMN)
    if reader.fieldnames is None or any(column not in reader.fieldnames for column in columns):
        raise FillError(f"{path}: the cell table lacks one of the columns {', '.join(columns)}")
    result = {}
    for record in reader:
        if record["corner"] != corner or not KIT_DECAP.match(record["cell"]):
            continue
        name = record["cell"]
        figures = {key: _number(record[key], f"{key} of {name}", path) for key in columns[2:]}
        result[name] = Candidate(name, _sites(name, figures["area_um2"], path), figures["area_um2"],
                                 figures["ceff_ac_ff"], figures["ceff_1g_ff"], figures[STRESS_COLUMN])
    if not result:
        raise FillError(f"{path}: no kit decap at corner {corner}")
    return result


# ----------------------------------------------------------------------
# Floor
# ----------------------------------------------------------------------

def read_floor(path):
    """Rows and their free site ranges from the dump that block/fill.tcl writes."""
    rows, boxes = [], []
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FillError(f"can't read {path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            if words and words[0] == "row" and len(words) == 8:
                rows.append(Row(words[1], *(int(word) for word in words[2:4]), words[4],
                                *(int(word) for word in words[5:])))
            elif words and words[0] == "inst" and len(words) == 6:
                boxes.append(tuple(int(word) for word in words[2:]))
            else:
                raise ValueError
        except ValueError:
            raise FillError(f"{path}:{number}: can't read {line!r}") from None
    if not rows:
        raise FillError(f"{path}: no rows")
    for row in rows:
        if row.orient not in ("R0", "MX") or min(row.site_width, row.height, row.sites) <= 0:
            raise FillError(f"{path}: row {row.name} has orientation {row.orient} or no sites")
        taken = [False] * row.sites
        top = row.y + row.height
        for x0, y0, x1, y1 in boxes:
            if y1 <= row.y or y0 >= top:
                continue
            first = max(0, (x0 - row.x) // row.site_width)
            last = min(row.sites, -(-(x1 - row.x) // row.site_width))
            for site in range(first, last):
                taken[site] = True
        site = 0
        while site < row.sites:
            if taken[site]:
                site += 1
                continue
            start = site
            while site < row.sites and not taken[site]:
                site += 1
            row.free.append((start, site))
    return rows


# ----------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------

def rank(candidates, vox_max=None):
    """Decaps within the stress bound, best capacitance at 1 GHz per um2 first."""
    eligible = [cell for cell in candidates if cell.vox_peak_v is not None
                and (vox_max is None or cell.vox_peak_v <= vox_max)]
    return sorted(eligible, key=lambda cell: (-cell.density, cell.name))


def _take(gaps, index, cell, placements):
    row, start, end = gaps[index]
    placements.append(Placement(f"gucap_fill_{len(placements)}", cell, row, start))
    gaps[index] = (row, start + cell.sites, end)


def plan(rows, row_cells, candidates, target_ff, vox_max=None):
    """One instance of every row cell, then ranked decaps up to TARGET_FF at 1 GHz."""
    gaps = [(row, start, end) for row in rows for start, end in row.free]
    placements = []

    for cell in sorted(row_cells, key=lambda cell: (-cell.sites, cell.name)):
        index = next((index for index, (_, start, end) in enumerate(gaps) if end - start >= cell.sites), None)
        if index is None:
            raise FillError(f"no free gap of {cell.sites} sites is left for {cell.name}")
        _take(gaps, index, cell, placements)

    ranked = rank(candidates, vox_max)
    if not ranked and target_ff > 0:
        raise FillError(f"no decap meets the stress bound of {vox_max} V")
    total = sum(placement.cell.ceff_1g_ff for placement in placements)

    # one cell a gap in each round, so that the fill spreads over the rows
    while total < target_ff:
        placed = False
        for index, (_, start, end) in enumerate(gaps):
            cell = next((cell for cell in ranked if cell.sites <= end - start), None)
            if cell is None:
                continue
            _take(gaps, index, cell, placements)
            total += cell.ceff_1g_ff
            placed = True
            if total >= target_ff:
                break
        if not placed:
            raise FillError(f"the target of {target_ff:.1f} fF at 1 GHz is {target_ff - total:.1f} fF short: "
                            f"the free area holds {total:.1f} fF of the ranked decaps")
    return placements


def summary(placements):
    counts = {}
    for placement in placements:
        counts[placement.cell.name] = counts.get(placement.cell.name, 0) + 1
    cells = {placement.cell.name: placement.cell for placement in placements}
    stressed = [placement.cell.vox_peak_v for placement in placements if placement.cell.vox_peak_v is not None]
    return {"counts": counts, "cells": cells,
            "ceff_ff": sum(placement.cell.ceff_ff for placement in placements),
            "ceff_1g_ff": sum(placement.cell.ceff_1g_ff for placement in placements),
            "area_um2": sum(placement.cell.area_um2 for placement in placements),
            "vox_peak_v": max(stressed) if stressed else None}


# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

def write_placements(path, placements):
    with open(path, "w") as handle:
        for placement in placements:
            handle.write(f"place {placement.name} {placement.cell.name} {placement.x} {placement.row.y} "
                         f"{placement.row.orient}\n")


def _shown(path):
    relative = os.path.relpath(path)
    return path if relative.startswith("..") else relative


def write_report(path, placements, sources, target_ff, vox_max):
    figures = summary(placements)
    lines = ["# generated by `python -m gucap.fill` in the block's fill step; do not edit", ""]
    lines += [f"read          {_shown(source)}" for source in sources]
    lines += [f"target        {target_ff:.1f} fF at 1 GHz",
              f"stress bound  {'none' if vox_max is None else f'{vox_max:.3f} V'}, {STRESS_NAME} ({STRESS_COLUMN})",
              "row cells     one of each, placed whatever the bound", "",
              f"{'cell':<28}{'count':>6}{'C 10 MHz fF':>13}{'C 1 GHz fF':>12}{'area um2':>10}{'vox V':>8}"]
    for name, count in sorted(figures["counts"].items()):
        cell = figures["cells"][name]
        vox = "-" if cell.vox_peak_v is None else f"{cell.vox_peak_v:.3f}"
        lines.append(f"{name:<28}{count:>6}{count * cell.ceff_ff:>13.1f}{count * cell.ceff_1g_ff:>12.1f}"
                     f"{count * cell.area_um2:>10.2f}{vox:>8}")
    worst = "-" if figures["vox_peak_v"] is None else f"{figures['vox_peak_v']:.3f}"
    lines.append(f"{'total':<28}{len(placements):>6}{figures['ceff_ff']:>13.1f}{figures['ceff_1g_ff']:>12.1f}"
                 f"{figures['area_um2']:>10.2f}{worst:>8}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gucap.fill")
    parser.add_argument("--floor", required=True, help="rows and instances written by block/fill.tcl")
    parser.add_argument("--liberty", required=True, help="gucap Liberty of this build")
    parser.add_argument("--table", required=True, help="cell table of this build, for the kit's decaps")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", nargs="+", required=True, help="gucap row cells, each placed once")
    parser.add_argument("--target-ff", type=float, required=True, help="capacitance at 1 GHz to reach")
    parser.add_argument("--vox-max", type=float, default=None, help="largest peak oxide voltage of a fill cell")
    parser.add_argument("--placements", required=True)
    parser.add_argument("--report", required=True)
    args = parser.parse_args(argv)

    try:
        unknown = [name for name in args.cells if name not in cells.PLANS]
        if unknown:
            raise FillError(f"{', '.join(unknown)} is no gucap cell")
        decaps = [name for name in args.cells if cells.PLANS[name].circuit != "fill"]
        ours = read_liberty(args.liberty, args.cells, decaps)
        kit = read_kit_table(args.table, args.corner)
        rows = read_floor(args.floor)
        placements = plan(rows, [ours[name] for name in args.cells],
                          [ours[name] for name in decaps] + list(kit.values()), args.target_ff, args.vox_max)
    except FillError as error:
        print(f"gucap fill: {error}", file=sys.stderr)
        return 1
    write_placements(args.placements, placements)
    write_report(args.report, placements, [args.liberty, args.table], args.target_ff, args.vox_max)
    print(open(args.report).read(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
