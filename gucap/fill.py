# ======================================================================
# fill.py  decap fill step of the routed block
# ======================================================================

import argparse
import bisect
import csv
import heapq
import math
import os
import re
import sys
from dataclasses import dataclass, field

from gucap import cells, rules
from gucap.bench.figures import charge_key
from gucap.bench.netlist import KIT
from gucap.bench.transient import (HOLD_NAMES as PULSE_HOLD_NAMES, PULSE_HOLDS, VOX_KEYS, WORST_HOLD, holds_text,
                                   pulse_text, series)
from gucap.characterise import KIT_WIDTHS, USER_ATTRIBUTES
from gucap.models import CHARGE_MODELS, FLAGS

# ----------------------------------------------------------------------
# Figures read
# ----------------------------------------------------------------------

HOLDS = tuple(label for label, _ in PULSE_HOLDS) + (WORST_HOLD,)
HOLD_NAMES = {**{label: f"held {PULSE_HOLD_NAMES[label]}" for label, _ in PULSE_HOLDS},
              WORST_HOLD: f"at the worst of the {holds_text()} holds"}
DEFAULT_HOLD = WORST_HOLD
ATTRIBUTE = {key: name for name, key in USER_ATTRIBUTES}
TABLE_CEFF = {charge: tuple(charge_key(key, charge) for key in ("ceff_ac_ff", "ceff_1g_ff"))
              for charge in CHARGE_MODELS}
TABLE_STRESS = {charge: {hold: charge_key(VOX_KEYS[hold], charge) for hold in HOLDS} for charge in CHARGE_MODELS}
LIBERTY_CEFF = {charge: tuple(ATTRIBUTE[key] for key in keys) for charge, keys in TABLE_CEFF.items()}
LIBERTY_STRESS = {charge: {hold: ATTRIBUTE[key] for hold, key in stress.items()}
                  for charge, stress in TABLE_STRESS.items()}
WORST_TOLERANCE_V = 1e-3        # Liberty and table round to six digits
CARDS = {"shipped": "the kit's shipped cards", "nqs": f"the NQS copy of the cards ({' and '.join(FLAGS)} at 1)"}

KIT_DECAPS = tuple(f"{KIT}decap_{sites}" for sites in KIT_WIDTHS)
SITE_AREA = rules.SITE_WIDTH * rules.CELL_HEIGHT
SITE_TOLERANCE = 1e-3

# The stacked pair's search merges the gaps along each VGND rail, so it
# tests fewer gap pairs than there are gaps.
PAIR_TESTS_PER_GAP = 1

# A fill cell counts against the worst drop of the instances within this
# distance in its own row and the rows above and below.
NEIGHBOURHOOD_UM = 10.0

# Both cells widen their nwell down towards the VGND rail, so the block
# carries one of each stacked across a shared VGND rail for the routed DRC
# to cover. The upper cell sits in an R0 row, the lower in the MX row below.
STACKED = ("gu_xdecap_pp_8", "gu_xdecap_pps_8")

VOLTAGE_HEADER = ["Instance", "Terminal", "Layer", "X location", "Y location", "Voltage"]

# ----------------------------------------------------------------------
# Enables of the gated cells
# ----------------------------------------------------------------------

ENABLE_PIN = "Ctrl"             # high enables a gated cell
ENABLE_PREFIX = "decap_en"

# The Ctrl rail rows are characterised for 64 cells switching on one
# enable, so a further gated cell starts a new enable.
ENABLE_FANOUT = 64

# Enable pins go on the flow's horizontal pin layer (IO_PLACER_H of
# sky130hd) at the left or right die edge, within the rows' height. Each
# keeps this many track pitches clear of the pins already on its edge.
ENABLE_LAYER = "met3"
ENABLE_CLEARANCE_TRACKS = 2


class FillError(Exception):
    pass


@dataclass(frozen=True)
class Figures:
    ceff_ff: float
    ceff_1g_ff: float
    vox: tuple | None           # peak oxide voltage at each of HOLDS; None with no device

    def vox_at(self, hold):
        return None if self.vox is None else self.vox[HOLDS.index(hold)]


def view_name(corner, charge):
    """A corner under one charge model, as tt nqs. The shipped cards keep the bare corner, as their figures do."""
    return corner if charge == "shipped" else f"{corner} {charge}"


def view_parts(name):
    """The (corner, charge model) of a view name."""
    corner, _, charge = name.partition(" ")
    return corner, charge or "shipped"


@dataclass(frozen=True)
class Candidate:
    name: str
    sites: int
    area_um2: float
    views: tuple                # (view name, Figures) pairs, each corner under each charge model
    gated: bool = False         # its Ctrl input must be joined to an enable

    def at(self, view):
        return dict(self.views)[view]

    @property
    def ceff_1g_ff(self):
        """The lowest of the views' 1 GHz figures, which the fill ranks and counts by."""
        return min(figures.ceff_1g_ff for _, figures in self.views)

    @property
    def density(self):
        return self.ceff_1g_ff / self.area_um2

    @property
    def decap(self):
        return all(figures.vox is not None for _, figures in self.views)

    def vox(self, hold=DEFAULT_HOLD):
        """The highest of the views' peaks at HOLD; None for a cell with no device."""
        if not self.decap:
            return None
        return max(figures.vox_at(hold) for _, figures in self.views)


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
    line: int = 0


@dataclass(frozen=True)
class Instance:
    name: str
    box: tuple
    net: str
    line: int = 0


@dataclass
class Floor:
    power: str
    supply_v: float
    rows: list
    instances: list
    pins: tuple = ()            # power pin names on the power net
    die: tuple | None = None
    tracks: dict = field(default_factory=dict)          # (layer, axis): [(origin, count, step)]
    block_pins: list = field(default_factory=list)      # (name, layer, box) of every pin shape


@dataclass(frozen=True)
class Placement:
    name: str
    cell: Candidate
    row: Row
    site: int
    drop_mv: float | None = None

    @property
    def x(self):
        return self.row.x + self.site * self.row.site_width


def _sites(name, area, source):
    sites = area / SITE_AREA
    whole = round(sites)
    if whole < 1 or abs(sites - whole) > SITE_TOLERANCE:
        raise FillError(f"{source}: {name} has an area of {area} um2, which is no whole number of sites")
    return whole


def _number(text, what, source):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FillError(f"{source}: {what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise FillError(f"{source}: {what} is {text!r}, not a number")
    return value


def _stress(values, keys, name, source):
    """The peaks of one view in HOLDS order, read from VALUES by KEYS; the worst must be the highest of the three."""
    holds = tuple(values[keys[hold]] for hold in HOLDS)
    if abs(max(holds[:-1]) - holds[-1]) > WORST_TOLERANCE_V:
        raise FillError(f"{source}: {keys[WORST_HOLD]} of {name}, {holds[-1]:.4g} V, is not the highest "
                        f"of its holds ({', '.join(f'{value:.4g}' for value in holds[:-1])} V)")
    return holds


def _views(corner, sites, area, values, ceff, stress, decap, name, source):
    """{view name: (sites, area, Figures)} of one corner under every charge model."""
    found = {}
    for charge in CHARGE_MODELS:
        vox = _stress(values, stress[charge], name, source) if decap else None
        found[view_name(corner, charge)] = (sites, area, Figures(*(values[key] for key in ceff[charge]), vox))
    return found


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

def _line(text, index):
    return text.count("\n", 0, index) + 1


def _group_body(text, start):
    """The body of the group whose opening brace ends at START, None when it is not closed."""
    depth, index = 1, start
    while depth and index < len(text):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        index += 1
    return None if depth else text[start:index - 1]


def _liberty_cells(text, source):
    """Cell groups with their bodies and line numbers; a repeated group fails."""
    groups = {}
    for match in re.finditer(r"\bcell\s*\(\s*\"?([\w$]+)\"?\s*\)\s*\{", text):
        name, line = match.group(1), _line(text, match.start())
        if name in groups:
            raise FillError(f"{source}:{line}: cell {name} is defined again (first at line {groups[name][1]})")
        body = _group_body(text, match.end())
        if body is None:
            raise FillError(f"{source}:{line}: cell {name} is not closed")
        groups[name] = (body, line)
    return groups


def liberty_cell_names(path):
    """Names of the cell groups of a Liberty file, in file order."""
    try:
        with open(path) as handle:
            return list(_liberty_cells(handle.read(), path))
    except OSError as error:
        raise FillError(f"can't read {path}: {error.strerror}") from None


# pin, bus and bundle groups; the lookbehind leaves out pg_pin
SIGNAL_GROUP = re.compile(r"(?<![\w$])(pin|bus|bundle)\s*\(\s*\"?([^\")\s]+)\"?\s*\)\s*\{")
DIRECTION = re.compile(r"(?:^|[{;])\s*direction\s*:\s*\"?(\w+)\"?\s*;", re.MULTILINE)


def _signal_pins(body, name, where):
    """(kind, pin, direction) of every pin, bus and bundle group of a cell body."""
    found = []
    for match in SIGNAL_GROUP.finditer(body):
        kind, pin = match.groups()
        inner = _group_body(body, match.end())
        if inner is None:
            raise FillError(f"{where}: {kind} {pin} of {name} is not closed")
        direction = DIRECTION.search(inner)
        found.append((kind, pin, direction.group(1) if direction else None))
    return found


def _check_signal_pins(body, name, gated, where):
    """A gated cell has exactly one signal pin, the input Ctrl, and any other cell has none."""
    pins = _signal_pins(body, name, where)
    if not gated:
        if pins:
            kind, pin, _ = pins[0]
            raise FillError(f"{where}: {name} has the signal {kind} {pin}, which the fill step joins to a net only "
                            "on a gated cell")
        return
    for kind, pin, direction in pins:
        if (kind, pin, direction) != ("pin", ENABLE_PIN, "input"):
            raise FillError(f"{where}: {name} has the signal {kind} {pin} ({direction or 'no direction'}), and the "
                            f"fill step joins only the input {ENABLE_PIN} of a gated cell to a net")
    if len(pins) != 1:
        raise FillError(f"{where}: {name} is a gated cell with {len(pins)} input pins {ENABLE_PIN}, not one")


def _library_attribute(text, key, source):
    found = re.search(rf"^\s*{key}\s*:\s*([^;\s]+)\s*;", text, re.MULTILINE)
    if not found:
        raise FillError(f"{source}: the library has no {key}")
    return _number(found.group(1), key, source), _line(text, found.start(1))


def read_liberty(path, corner, names, decaps, conditions=None, gated=()):
    """Figures of NAMES from the gucap Liberty file of CORNER as {name: {view name: (sites, area, Figures)}}.

    Each cell gives one view under each charge model. CONDITIONS, when
    given, is the (vdd, temp) of the table's corner, which the file's
    nominal conditions must equal. The cells in GATED must carry the input
    Ctrl as their only signal pin, and the others no signal pin.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise FillError(f"can't read {path}: {error.strerror}") from None
    if conditions is not None:
        for key, expected in zip(("nom_voltage", "nom_temperature"), conditions):
            value, line = _library_attribute(text, key, path)
            if abs(value - expected) > 1e-6:
                raise FillError(f"{path}:{line}: {key} is {value:g}, not the {expected:g} of its corner in the "
                                "cell table, so the file is of another corner")
    groups = _liberty_cells(text, path)
    for name, (_, line) in groups.items():
        if name.startswith(KIT):
            raise FillError(f"{path}:{line}: {name} is a kit cell, which a gucap Liberty file never redefines")
    result = {}
    for name in names:
        if name not in groups:
            raise FillError(f"{path}: no cell {name}")
        body, line = groups[name]
        where = f"{path}:{line}"
        _check_signal_pins(body, name, name in gated, where)
        needed = ["area"]
        for charge in CHARGE_MODELS:
            needed += LIBERTY_CEFF[charge] + (tuple(LIBERTY_STRESS[charge].values()) if name in decaps else ())
        values = {}
        for key in needed:
            found = re.search(rf"^\s*{key}\s*:\s*([^;\s]+)\s*;", body, re.MULTILINE)
            if not found:
                raise FillError(f"{where}: {name} has no {key}")
            values[key] = _number(found.group(1), f"{key} of {name}", where)
        result[name] = _views(corner, _sites(name, values["area"], where), values["area"], values, LIBERTY_CEFF,
                              LIBERTY_STRESS, name in decaps, name, where)
    return result


# ----------------------------------------------------------------------
# Cell table
# ----------------------------------------------------------------------

def read_table(path, corners):
    """The kit's decaps at each of CORNERS under every charge model, and each corner's (vdd, temp).

    Returns ({name: {view name: (sites, area, Figures)}}, {corner: (vdd, temp)}).
    """
    try:
        with open(path, newline="") as handle:
            numbered = [(number, line) for number, line in enumerate(handle, 1) if not line.startswith("#")]
    except OSError as error:
        raise FillError(f"can't read {path}: {error.strerror}") from None

    # the reader skips blank lines, which would shift every later line number
    for number, line in numbered:
        if not line.strip():
            raise FillError(f"{path}:{number}: blank line in the cell table")
    reader = csv.DictReader(line for _, line in numbered)
    numbers = ["area_um2"]
    for charge in CHARGE_MODELS:
        numbers += TABLE_CEFF[charge] + tuple(TABLE_STRESS[charge].values())
    columns = ["cell", "corner", "vdd_v", "temp_c"] + numbers
    missing = [column for column in columns if column not in (reader.fieldnames or [])]
    if missing:
        raise FillError(f"{path}: the cell table has no column {', '.join(missing)}")

    kit, seen, conditions = {}, {}, {}
    for index, record in enumerate(reader, 1):
        number = numbered[index][0]
        where = f"{path}:{number}"
        if None in record or any(record.get(column) is None for column in columns):
            raise FillError(f"{where}: the row has {len(record) - (None in record)} fields, not those of the header")
        corner, name = record["corner"], record["cell"]
        if corner not in corners:
            continue
        supply = tuple(_number(record[key], f"{key} of {name}", where) for key in ("vdd_v", "temp_c"))
        conditions.setdefault(corner, (supply, number))
        if supply != conditions[corner][0]:
            raise FillError(f"{where}: {name} is at {supply[0]:g} V and {supply[1]:g} C, not at the conditions of "
                            f"corner {corner} in line {conditions[corner][1]}")
        if name not in KIT_DECAPS:
            continue
        if (name, corner) in seen:
            raise FillError(f"{where}: {name} at corner {corner} is repeated (first at line {seen[name, corner]})")
        seen[name, corner] = number
        values = {key: _number(record[key], f"{key} of {name}", where) for key in numbers}
        area = values["area_um2"]
        kit.setdefault(name, {}).update(_views(corner, _sites(name, area, where), area, values, TABLE_CEFF,
                                               TABLE_STRESS, True, name, where))
    for name in KIT_DECAPS:
        for corner in corners:
            if view_name(corner, "shipped") not in kit.get(name, {}):
                raise FillError(f"{path}: no row of the kit candidate {name} at corner {corner}")
    return kit, {corner: value for corner, (value, _) in conditions.items()}


def candidate(name, by_view, source, gated=False):
    """One candidate from its (sites, area, Figures) in each view."""
    shapes = {(sites, area) for sites, area, _ in by_view.values()}
    if len(shapes) != 1:
        raise FillError(f"{source}: {name} has a different area at each corner")
    sites, area = shapes.pop()
    return Candidate(name, sites, area, tuple((view, figures) for view, (_, _, figures) in by_view.items()), gated)


# ----------------------------------------------------------------------
# Floor and drop map
# ----------------------------------------------------------------------

def read_floor(path):
    """Power net, rows and their free site ranges, instances, die, tracks and pins, from block/fill.tcl."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FillError(f"can't read {path}: {error.strerror}") from None
    power, rows, instances, die, tracks, pins = None, [], [], None, {}, []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if line.startswith("#"):
            continue
        try:
            if words and words[0] == "power" and len(words) >= 4 and power is None:
                power = (words[1], float(words[2]), tuple(words[3:]), number)
            elif words and words[0] == "row" and len(words) == 8:
                rows.append(Row(words[1], *(int(word) for word in words[2:4]), words[4],
                                *(int(word) for word in words[5:]), line=number))
            elif words and words[0] == "inst" and len(words) == 7:
                instances.append(Instance(words[1], tuple(int(word) for word in words[2:6]), words[6], number))
            elif words and words[0] == "die" and len(words) == 5 and die is None:
                die = _box(words[1:], "the die", f"{path}:{number}")
            elif words and words[0] == "tracks" and len(words) == 6 and words[2] in ("X", "Y"):
                origin, count, step = (int(word) for word in words[3:])
                if count < 1 or step <= 0:
                    raise FillError(f"{path}:{number}: the {words[1]} tracks in {words[2]} have count {count} "
                                    f"and step {step}")
                tracks.setdefault((words[1], words[2]), []).append((origin, count, step))
            elif words and words[0] == "pin" and len(words) == 7:
                pins.append((words[1], words[2], _box(words[3:], f"pin {words[1]}", f"{path}:{number}")))
            else:
                raise ValueError
        except ValueError:
            raise FillError(f"{path}:{number}: can't read {line!r}") from None
    if power is None:
        raise FillError(f"{path}: no power line")
    name, supply, power_pins, number = power
    if not 0 < supply < math.inf:
        raise FillError(f"{path}:{number}: the supply of {name} is {supply:g} V")
    if not rows:
        raise FillError(f"{path}: no rows")
    for row in rows:
        if row.orient not in ("R0", "MX") or min(row.site_width, row.height, row.sites) <= 0:
            raise FillError(f"{path}:{row.line}: row {row.name} has orientation {row.orient} or no sites")
    for instance in instances:
        x0, y0, x1, y1 = instance.box
        if x1 <= x0 or y1 <= y0:
            raise FillError(f"{path}:{instance.line}: instance {instance.name} has the empty box "
                            f"{x0} {y0} {x1} {y1}")
    floor = build_floor(name, supply, rows, instances, power_pins)
    floor.die, floor.tracks, floor.block_pins = die, tracks, pins
    return floor


def _box(words, what, where):
    box = tuple(int(word) for word in words)
    if box[2] <= box[0] or box[3] <= box[1]:
        raise FillError(f"{where}: {what} has the empty box {' '.join(words)}")
    return box


class RowIndex:
    """Rows sorted by y, to find the rows an instance crosses without scanning them all."""

    def __init__(self, rows):
        self.rows = rows
        self.order = sorted(range(len(rows)), key=lambda number: rows[number].y)
        self.bottoms = [rows[number].y for number in self.order]
        self.tallest = max((row.height for row in rows), default=0)

    def across(self, low, high):
        """Numbers of the rows that overlap the span from LOW to HIGH in y."""
        first = bisect.bisect_left(self.bottoms, low - self.tallest)
        last = bisect.bisect_left(self.bottoms, high)
        return [number for number in self.order[first:last]
                if self.rows[number].y + self.rows[number].height > low]


def build_floor(power, supply_v, rows, instances, pins=()):
    """A floor whose rows carry the free site ranges that the instances leave."""
    rows = sorted(rows, key=lambda row: (row.y, row.x))
    for row in rows:
        row.free = []
    taken = [bytearray(row.sites) for row in rows]
    index = RowIndex(rows)
    for instance in instances:
        x0, y0, x1, y1 = instance.box
        for number in index.across(y0, y1):
            row = rows[number]
            first = max(0, (x0 - row.x) // row.site_width)
            last = min(row.sites, -(-(x1 - row.x) // row.site_width))
            if last > first:
                taken[number][first:last] = b"\x01" * (last - first)
    for row, sites in zip(rows, taken):
        site = 0
        while site < row.sites:
            start = sites.find(0, site)
            if start < 0:
                break
            end = sites.find(1, start)
            end = row.sites if end < 0 else end
            row.free.append((start, end))
            site = end
    return Floor(power, supply_v, rows, instances, tuple(pins))


def read_voltages(path, floor):
    """The lowest power-pin voltage of each instance on the floor's power net."""
    try:
        with open(path, newline="") as handle:
            records = [(number, record) for number, record in enumerate(csv.reader(handle), 1)
                       if not (record and record[0].startswith("#"))]
    except OSError as error:
        raise FillError(f"can't read {path}: {error.strerror}") from None
    if not records or records[0][1] != VOLTAGE_HEADER:
        raise FillError(f"{path}:{records[0][0] if records else 1}: the header is not that of "
                        "analyze_power_grid -voltage_file")
    known = {instance.name for instance in floor.instances}
    voltages = {}
    for number, record in records[1:]:
        if len(record) != len(VOLTAGE_HEADER):
            raise FillError(f"{path}:{number}: can't read {','.join(record)!r}")
        name, terminal = record[0], record[1]
        if name not in known:
            raise FillError(f"{path}:{number}: {name} is not an instance of the floor")
        # a file of the ground net reads as a drop of the whole supply everywhere
        if terminal not in floor.pins:
            raise FillError(f"{path}:{number}: {terminal} of {name} is not a power pin on {floor.power} "
                            f"({', '.join(floor.pins) or 'none named'}), so the file is of another net")
        value = _number(record[5], f"the voltage of {name}", f"{path}:{number}")
        if not 0 <= value <= floor.supply_v:
            raise FillError(f"{path}:{number}: {name} is at {value:g} V, outside 0 V to the "
                            f"{floor.supply_v:g} V supply of {floor.power}")
        voltages[name] = min(value, voltages.get(name, value))
    missing = [instance.name for instance in floor.instances
               if instance.net == floor.power and instance.name not in voltages]
    if missing:
        raise FillError(f"{path}: no voltage for {len(missing)} instances on {floor.power}, "
                        f"{', '.join(missing[:3])} first")
    return voltages


class DropMap:
    """Worst static drop near a row position, over the same and the adjacent rows."""

    def __init__(self, floor, voltages, reach_um=NEIGHBOURHOOD_UM, dbu_per_um=1000):
        self.reach = reach_um * dbu_per_um
        self.rows = floor.rows
        self.index = {id(row): number for number, row in enumerate(floor.rows)}
        members = [[] for _ in floor.rows]
        rows = RowIndex(floor.rows)
        for instance in floor.instances:
            if instance.name not in voltages:
                continue
            x0, y0, x1, y1 = instance.box
            drop = (floor.supply_v - voltages[instance.name]) * 1e3
            for number in rows.across(y0, y1):
                members[number].append(((x0 + x1) / 2, drop))
        self.members = [sorted(found) for found in members]
        self.centres = [[x for x, _ in found] for found in self.members]

    def near(self, number, centre):
        """Drops of the instances of row NUMBER within reach of CENTRE."""
        first = bisect.bisect_left(self.centres[number], centre - self.reach)
        last = bisect.bisect_right(self.centres[number], centre + self.reach)
        return [drop for _, drop in self.members[number][first:last]]

    def drop_mv(self, row, site, sites):
        number = self.index[id(row)]
        centre = row.x + (site + sites / 2) * row.site_width
        near = [drop for neighbour in range(max(0, number - 1), min(len(self.rows), number + 2))
                for drop in self.near(neighbour, centre)]
        return max(near) if near else None

    def row_worst(self, row):
        """The worst drop among the instances of ROW, None with none."""
        return max((drop for _, drop in self.members[self.index[id(row)]]), default=None)


# ----------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------

def rank(candidates, vox_max=None, hold=DEFAULT_HOLD):
    """Decaps within the stress bound at HOLD, most charge at 1 GHz per um2 first."""
    eligible = [cell for cell in candidates if cell.decap
                and (vox_max is None or cell.vox(hold) <= vox_max)]
    return sorted(eligible, key=lambda cell: (-cell.density, cell.name))


def _order(drop, row_number, site):
    # worst drop first; a position with no instance near it comes last
    return (-(drop if drop is not None else -math.inf), row_number, site)


def slots(gaps, ranked, drops):
    """Every gap tiled left to right with the best-ranked decap that fits the rest."""
    found = []
    smallest = min((cell.sites for cell in ranked), default=None)
    for row_number, (row, start, end) in enumerate(gaps):
        site = start
        while smallest is not None and end - site >= smallest:
            cell = next(cell for cell in ranked if cell.sites <= end - site)
            drop = drops.drop_mv(row, site, cell.sites) if drops else None
            found.append((_order(drop, row_number, site), cell, row, site, drop))
            site += cell.sites
    return found


def _take(gaps, index, site, sites):
    """Split the gap at INDEX around SITES sites from SITE, keeping the pieces in order."""
    row, start, end = gaps[index]
    gaps[index:index + 1] = [(row, low, high) for low, high in ((start, site), (site + sites, end)) if high > low]


def shares_vgnd(above, below):
    """True when ABOVE is an R0 row on the top edge of the MX row BELOW, where both have VGND."""
    return above.orient == "R0" and below.orient == "MX" and above.y == below.y + below.height


def _edges(gaps):
    """Gaps by the VGND rail that an MX row shares with the R0 row on its top edge.

    Each rail maps to (gaps above, gaps below), each a list of (x0, x1, gap
    index) sorted by x.
    """
    edges = {}
    for index, (row, start, end) in enumerate(gaps):
        if row.orient not in ("R0", "MX"):
            continue
        rail, side = (row.y, 0) if row.orient == "R0" else (row.y + row.height, 1)
        span = (row.x + start * row.site_width, row.x + end * row.site_width, index)
        edges.setdefault(rail, ([], []))[side].append(span)
    for above, below in edges.values():
        above.sort()
        below.sort()
    return edges


def overlapping_gaps(gaps):
    """Pairs (upper, lower) of gap indices that overlap in x across a shared VGND rail.

    Returns the pairs and the number of gap pairs tested. The gaps on each
    side of a rail are merged in x order, so a pair is tested only as the
    merge passes it, and the tests stay under the number of gaps.
    """
    pairs, tests = [], 0
    for above, below in _edges(gaps).values():
        first = second = 0
        while first < len(above) and second < len(below):
            tests += 1
            above_x0, above_x1, upper_index = above[first]
            below_x0, below_x1, lower_index = below[second]
            if min(above_x1, below_x1) > max(above_x0, below_x0):
                pairs.append((upper_index, lower_index))
            if above_x1 <= below_x1:
                first += 1
            else:
                second += 1
    return pairs, tests


def pair_tests(floor):
    """Gap pairs that the stacked pair's search tests on the free gaps of FLOOR."""
    return overlapping_gaps([(row, start, end) for row in floor.rows for start, end in row.free])[1]


def _stacked_positions(gaps, upper, lower, drops):
    """Every x where UPPER fits a gap directly above LOWER across a shared VGND rail.

    Returns the positions and the number of gap pairs tested. Each position
    is (order, (gap, site, drop) of UPPER, (gap, site, drop) of LOWER), and
    its drop is the worse of the two cells' drops.
    """
    pairs, tests = overlapping_gaps(gaps)
    found = []
    for upper_index, lower_index in pairs:
        found += _overlap_positions(gaps, upper_index, lower_index, upper, lower, drops)
    return found, tests


def _overlap_positions(gaps, upper_index, lower_index, upper, lower, drops):
    above, above_start, above_end = gaps[upper_index]
    below, start, end = gaps[lower_index]
    found = []
    for site in range(start, end - lower.sites + 1):
        above_site, remainder = divmod(below.x + site * below.site_width - above.x, above.site_width)
        if remainder or above_site < above_start or above_site + upper.sites > above_end:
            continue
        upper_drop = drops.drop_mv(above, above_site, upper.sites) if drops else None
        lower_drop = drops.drop_mv(below, site, lower.sites) if drops else None
        worst = max((drop for drop in (upper_drop, lower_drop) if drop is not None), default=None)
        found.append(((_order(worst, lower_index, site), upper_index),
                      (upper_index, above_site, upper_drop), (lower_index, site, lower_drop)))
    return found


def check_pair_tests(tests, gaps):
    """The stacked pair's search must stay linear in the gaps."""
    if tests > PAIR_TESTS_PER_GAP * gaps:
        raise FillError(f"the stacked pair's search tested {tests} gap pairs for {gaps} gaps, more than "
                        f"{PAIR_TESTS_PER_GAP} a gap")


def stacked_pair(placements):
    """The (upper, lower) placements of STACKED when both sit across a shared VGND rail at one x, else None."""
    found = {placement.cell.name: placement for placement in placements}
    if not all(name in found for name in STACKED):
        return None
    upper, lower = (found[name] for name in STACKED)
    return (upper, lower) if shares_vgnd(upper.row, lower.row) and upper.x == lower.x else None


def plan(floor, row_cells, candidates, target_ff, vox_max=None, hold=DEFAULT_HOLD, drops=None):
    """Row cells, then ranked decaps nearest the worst drop, up to TARGET_FF at 1 GHz.

    Returns (row cell placements, fill placements).
    """
    gaps = [(row, start, end) for row in floor.rows for start, end in row.free]
    rows, fill = [], []
    single = list(row_cells)

    # stacked pair at the worst drop where both rows are free
    named = {cell.name: cell for cell in row_cells}
    if all(name in named for name in STACKED):
        upper, lower = (named[name] for name in STACKED)
        positions, tests = _stacked_positions(gaps, upper, lower, drops)
        check_pair_tests(tests, len(gaps))
        if not positions:
            raise FillError(f"no MX row and the R0 row above it have free sites at the same x for {upper.name} "
                            f"above {lower.name} across their VGND rail; a lower fill target does not help, "
                            "a larger core (lower CORE_UTILIZATION) does")
        _, *pair = min(positions, key=lambda position: position[0])
        for cell, (index, site, drop) in zip((upper, lower), pair):
            rows.append(Placement(f"gucap_row_{len(rows)}", cell, gaps[index][0], site, drop))
            single.remove(cell)
        for cell, (index, site, _) in sorted(zip((upper, lower), pair), key=lambda item: -item[1][0]):
            _take(gaps, index, site, cell.sites)

    # row cells, widest first, each in the gap of worst drop that holds it
    for cell in sorted(single, key=lambda cell: (-cell.sites, cell.name)):
        fits = [(_order(drops.drop_mv(row, start, cell.sites) if drops else None, index, start), index)
                for index, (row, start, end) in enumerate(gaps) if end - start >= cell.sites]
        if not fits:
            raise FillError(f"no free gap of {cell.sites} sites is left for the row cell {cell.name}; a lower "
                            "fill target does not help, a larger core (lower CORE_UTILIZATION) does")
        _, index = min(fits)
        row, start, end = gaps[index]
        drop = drops.drop_mv(row, start, cell.sites) if drops else None
        rows.append(Placement(f"gucap_row_{len(rows)}", cell, row, start, drop))
        _take(gaps, index, start, cell.sites)

    total = sum(placement.cell.ceff_1g_ff for placement in rows)
    if total >= target_ff:
        return rows, fill
    ranked = rank(candidates, vox_max, hold)
    if not ranked:
        bound = "is a candidate" if vox_max is None else f"meets the stress bound of {vox_max:.3f} V {HOLD_NAMES[hold]}"
        raise FillError(f"no decap {bound}, and the row cells give {total:.1f} fF of the {target_ff:.1f} fF target")

    heap = slots(gaps, ranked, drops)
    heapq.heapify(heap)
    while total < target_ff and heap:
        _, cell, row, site, drop = heapq.heappop(heap)
        fill.append(Placement(f"gucap_fill_{len(fill)}", cell, row, site, drop))
        total += cell.ceff_1g_ff
    if total < target_ff:
        raise FillError(f"the target of {target_ff:.1f} fF at 1 GHz is {target_ff - total:.1f} fF short: "
                        f"the free area holds {total:.1f} fF of the ranked decaps")
    return rows, fill


# ----------------------------------------------------------------------
# Enables
# ----------------------------------------------------------------------

@dataclass
class Enable:
    name: str
    placements: tuple
    layer: str = ""
    edge: str = ""
    x: int = 0                  # die edge
    y: int = 0                  # track of the pin

    def centre(self):
        """Mean centre of its cells."""
        count = len(self.placements)
        return (sum(placement.x + placement.cell.sites * placement.row.site_width / 2
                    for placement in self.placements) / count,
                sum(placement.row.y + placement.row.height / 2 for placement in self.placements) / count)


def join_enable(name, placements):
    """The enable NAME carrying the gated PLACEMENTS, at most ENABLE_FANOUT of them."""
    if not placements:
        raise FillError(f"{name} would carry no gated cell")
    for placement in placements:
        if not placement.cell.gated:
            raise FillError(f"{placement.name} ({placement.cell.name}) has no {ENABLE_PIN} input to join to {name}")
    if len(placements) > ENABLE_FANOUT:
        raise FillError(f"{len(placements)} gated cells on {name}, more than the {ENABLE_FANOUT} that the Ctrl rows "
                        "are characterised for, so the step stops rather than join another")
    return Enable(name, tuple(placements))


def group_enables(placements):
    """The gated cells among PLACEMENTS in row and x order, ENABLE_FANOUT to an enable."""
    gated = sorted((placement for placement in placements if placement.cell.gated),
                   key=lambda placement: (placement.row.y, placement.x, placement.name))
    return [join_enable(f"{ENABLE_PREFIX}{index}", gated[start:start + ENABLE_FANOUT])
            for index, start in enumerate(range(0, len(gated), ENABLE_FANOUT))]


def place_enable_pins(floor, enables, layer=ENABLE_LAYER):
    """Give each enable a pin on a free track of LAYER at the die edge nearer its cells, nearest them in y."""
    if not enables:
        return enables
    names = series([enable.name for enable in enables])
    if floor.die is None:
        raise FillError(f"the floor gives no die area, so the pins of {names} can't be placed")
    patterns = floor.tracks.get((layer, "Y"))
    if not patterns:
        raise FillError(f"the floor gives no {layer} tracks in y, so the pins of {names} can't be placed")
    x0, _, x1, _ = floor.die
    low = min(row.y for row in floor.rows)
    high = max(row.y + row.height for row in floor.rows)
    clearance = ENABLE_CLEARANCE_TRACKS * min(step for _, _, step in patterns)
    tracks = sorted({origin + index * step for origin, count, step in patterns for index in range(count)
                     if low <= origin + index * step <= high})

    # spans in y of the pins already on each edge
    taken = {"left": [], "right": []}
    for _, pin_layer, (pin_x0, pin_y0, pin_x1, pin_y1) in floor.block_pins:
        if pin_layer == layer and pin_x0 <= x0:
            taken["left"].append((pin_y0, pin_y1))
        if pin_layer == layer and pin_x1 >= x1:
            taken["right"].append((pin_y0, pin_y1))

    for enable in enables:
        centre_x, centre_y = enable.centre()
        nearer = "left" if centre_x - x0 <= x1 - centre_x else "right"
        for edge in (nearer, "right" if nearer == "left" else "left"):
            free = [track for track in tracks
                    if all(track <= start - clearance or track >= end + clearance for start, end in taken[edge])]
            if free:
                break
        else:
            raise FillError(f"no {layer} track within the rows is {ENABLE_CLEARANCE_TRACKS} tracks clear of the pins "
                            f"on the left or right die edge, so the pin of {enable.name} can't be placed")
        enable.y = min(free, key=lambda track: (abs(track - centre_y), track))
        enable.layer, enable.edge, enable.x = layer, edge, x0 if edge == "left" else x1
        taken[edge].append((enable.y, enable.y))
    return enables


def summary(placements, views, hold=DEFAULT_HOLD):
    counts, chosen = {}, {}
    for placement in placements:
        counts[placement.cell.name] = counts.get(placement.cell.name, 0) + 1
        chosen[placement.cell.name] = placement.cell
    stressed = [placement.cell.vox(hold) for placement in placements if placement.cell.decap]
    return {"counts": counts, "cells": chosen,
            "ceff_ff": {view: sum(p.cell.at(view).ceff_ff for p in placements) for view in views},
            "ceff_1g_ff": {view: sum(p.cell.at(view).ceff_1g_ff for p in placements) for view in views},
            "counted_ff": sum(placement.cell.ceff_1g_ff for placement in placements),
            "area_um2": sum(placement.cell.area_um2 for placement in placements),
            "vox_peak_v": max(stressed) if stressed else None}


# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

def write_placements(path, placements, enables=()):
    """Enables with their pins, then placements, each gated cell with its enable."""
    joined = {placement.name: enable.name for enable in enables for placement in enable.placements}
    for placement in placements:
        if placement.cell.gated and placement.name not in joined:
            raise FillError(f"{placement.name} ({placement.cell.name}) is joined to no enable")
    for enable in enables:
        if not enable.layer:
            raise FillError(f"{enable.name} has no pin placed")
    with open(path, "w") as handle:
        for enable in enables:
            handle.write(f"enable {enable.name} {enable.layer} {enable.x} {enable.y} {len(enable.placements)}\n")
        for placement in placements:
            enable = f" {joined[placement.name]}" if placement.name in joined else ""
            handle.write(f"place {placement.name} {placement.cell.name} {placement.x} {placement.row.y} "
                         f"{placement.row.orient}{enable}\n")


def _shown(path):
    relative = os.path.relpath(path)
    return path if relative.startswith("..") else relative


def _section(title, placements, views, hold):
    figures = summary(placements, views, hold)
    wide = max((len(view) for view in views), default=0) + 8
    head = f"{'cell':<28}{'count':>6}"
    for view in views:
        head += f"{'C 10M ' + view:>{wide}}{'C 1G ' + view:>{wide}}"
    lines = [title, head + f"{'counted':>9}{'area um2':>10}{'vox V':>8}"]

    def line(label, count, scale, cell=None, totals=None):
        text = f"{label:<28}{count:>6}"
        for view in views:
            if cell is not None:
                text += f"{scale * cell.at(view).ceff_ff:>{wide}.1f}{scale * cell.at(view).ceff_1g_ff:>{wide}.1f}"
            else:
                text += f"{totals['ceff_ff'][view]:>{wide}.1f}{totals['ceff_1g_ff'][view]:>{wide}.1f}"
        return text

    for name, count in sorted(figures["counts"].items()):
        cell = figures["cells"][name]
        vox = "-" if not cell.decap else f"{cell.vox(hold):.3f}"
        lines.append(line(name, count, count, cell) + f"{count * cell.ceff_1g_ff:>9.1f}"
                     f"{count * cell.area_um2:>10.2f}{vox:>8}")
    worst = "-" if figures["vox_peak_v"] is None else f"{figures['vox_peak_v']:.3f}"
    lines.append(line("total", len(placements), 1, totals=figures) + f"{figures['counted_ff']:>9.1f}"
                 f"{figures['area_um2']:>10.2f}{worst:>8}")
    return lines


def drop_table(floor, row_placements, fill, drops):
    """Each row's worst drop and the cells it received."""
    lines = [f"{'row':<14}{'worst drop mV':>14}{'row cells':>10}{'fill cells':>11}"]

    def counts(placements):
        found = {}
        for placement in placements:
            found[placement.row.name] = found.get(placement.row.name, 0) + 1
        return found

    rows, placed = counts(row_placements), counts(fill)
    for row in floor.rows:
        worst = drops.row_worst(row) if drops else None
        shown = "-" if worst is None else f"{worst:.4f}"
        lines.append(f"{row.name:<14}{shown:>14}{rows.get(row.name, 0):>10}{placed.get(row.name, 0):>11}")
    return lines


def enable_table(enables, dbu_per_um=1000):
    """Each enable with its cell count and pin."""
    if not enables:
        return ["enables       none, no gated cell is placed"]
    lines = [f"enables, at most {ENABLE_FANOUT} gated cells each", f"{'enable':<14}{'cells':>6}  pin"]
    for enable in enables:
        lines.append(f"{enable.name:<14}{len(enable.placements):>6}  {enable.layer} on the {enable.edge} die edge "
                     f"at y {enable.y / dbu_per_um:.3f} um")
    return lines


def write_report(path, floor, row_placements, fill, sources, target_ff, vox_max, hold, drops=None, enables=()):
    views = [view for view, _ in (row_placements + fill)[0].cell.views] if row_placements + fill else []
    free_um2 = sum(end - start for row in floor.rows for start, end in row.free) * SITE_AREA
    used = summary(row_placements + fill, views, hold)
    bound = "none" if vox_max is None else f"{vox_max:.3f} V, peak oxide voltage under {pulse_text()} " \
                                           f"{HOLD_NAMES[hold]}, each cell at the highest of {series(views)}"
    cards = [f"{series([view for view in views if view_parts(view)[1] == charge])} with {CARDS[charge]}"
             for charge in CHARGE_MODELS if any(view_parts(view)[1] == charge for view in views)]
    lines = ["# generated by `gucap-fill` in the block's fill step; do not edit", ""]
    lines += [f"read          {_shown(source)}" for source in sources]
    lines += [f"views         {', '.join(cards)}",
              f"target        {target_ff:.1f} fF at 1 GHz, each cell counted at the lowest of {series(views)}",
              f"stress bound  {bound}",
              f"placement     worst static drop on {floor.power} within {NEIGHBOURHOOD_UM:g} um, "
              "same and adjacent rows", ""]
    lines += _section("row cells, one of each, placed whatever the bound", row_placements, views, hold)
    pair = stacked_pair(row_placements)
    if pair:
        upper, lower = pair
        lines.append(f"{upper.cell.name} above {lower.cell.name} across the VGND rail of "
                     f"{upper.row.name}/{lower.row.name} ({upper.name}, {lower.name})")
    lines += [""]
    lines += _section("fill under the bound", fill, views, hold) + [""]
    lines += [f"{'block':<28}{'C 10 MHz':>13}{'C 1 GHz':>13}"]
    for view in views:
        lines.append(f"{view:<28}{used['ceff_ff'][view]:>10.1f} fF{used['ceff_1g_ff'][view]:>10.1f} fF")
    lines += [f"{'counted':<28}{'':>13}{used['counted_ff']:>10.1f} fF",
              f"{'free area before the step':<28}{free_um2:>10.2f} um2",
              f"{'area used':<28}{used['area_um2']:>10.2f} um2",
              f"{'free area left':<28}{free_um2 - used['area_um2']:>10.2f} um2", ""]
    lines += enable_table(enables) + [""]
    lines += ["placement against the drop"] + drop_table(floor, row_placements, fill, drops)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def _corner_path(text):
    # a view name puts a space between the corner and its charge model
    corner, _, path = text.partition("=")
    if not re.fullmatch(r"\S+", corner) or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=PATH")
    return corner, path


def load(args):
    """Row cells and fill candidates in every view from the build's files."""
    unknown = [name for name in args.cells if name not in cells.PLANS]
    if unknown:
        raise FillError(f"{', '.join(unknown)} is no gucap cell")
    corners = [corner for corner, _ in args.liberty]
    if len(set(corners)) != len(corners):
        raise FillError(f"a corner is given twice in {' '.join(corners)}")
    kit, conditions = read_table(args.table, corners)
    decaps = [name for name in args.cells if cells.PLANS[name].circuit != "fill"]
    gated = []
    for name in args.cells:
        inputs = sorted(cells.enabled_inputs(cells.PLANS[name]))
        if inputs not in ([], [ENABLE_PIN]):
            raise FillError(f"{name} has the inputs {', '.join(inputs)}, and the fill step joins only {ENABLE_PIN}")
        if inputs:
            gated.append(name)
    ours = {}
    for corner, path in args.liberty:
        if corner not in conditions:
            raise FillError(f"{args.table}: no row at corner {corner}")
        for name, entry in read_liberty(path, corner, args.cells, decaps, conditions[corner], gated).items():
            ours.setdefault(name, {}).update(entry)
    sources = ", ".join(path for _, path in args.liberty)
    row_cells = [candidate(name, ours[name], sources, name in gated) for name in args.cells]
    kit_cells = [candidate(name, kit[name], args.table) for name in KIT_DECAPS]
    return row_cells, [cell for cell in row_cells if cell.decap] + kit_cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gucap-fill")
    parser.add_argument("--floor", required=True, help="power net, rows and instances written by block/fill.tcl")
    parser.add_argument("--voltages", required=True, help="analyze_power_grid -voltage_file of the power net")
    parser.add_argument("--liberty", required=True, nargs="+", type=_corner_path,
                        help="CORNER=PATH, a gucap Liberty of this build for each corner")
    parser.add_argument("--table", required=True, help="cell table of this build, for the kit's decaps")
    parser.add_argument("--cells", nargs="+", required=True, help="gucap row cells, each placed once")
    parser.add_argument("--target-ff", type=float, required=True, help="capacitance at 1 GHz to reach")
    parser.add_argument("--vox-max", type=float, default=None, help="largest peak oxide voltage of a fill cell")
    parser.add_argument("--vox-hold", choices=HOLDS, default=DEFAULT_HOLD, help="pulse hold of the bound")
    parser.add_argument("--placements", required=True, help="enables and placements for block/fill.tcl")
    parser.add_argument("--report", required=True)
    args = parser.parse_args(argv)

    try:
        row_cells, candidates = load(args)
        floor = read_floor(args.floor)
        drops = DropMap(floor, read_voltages(args.voltages, floor))
        rows, fill = plan(floor, row_cells, candidates, args.target_ff, args.vox_max, args.vox_hold, drops)
        enables = place_enable_pins(floor, group_enables(rows + fill))
        write_placements(args.placements, rows + fill, enables)
    except FillError as error:
        print(f"gucap fill: {error}", file=sys.stderr)
        return 1
    sources = [path for _, path in args.liberty] + [args.table, args.voltages]
    write_report(args.report, floor, rows, fill, sources, args.target_ff, args.vox_max, args.vox_hold, drops,
                 enables)
    with open(args.report) as handle:
        print(handle.read(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
