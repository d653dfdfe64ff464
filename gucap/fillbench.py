# ======================================================================
# fillbench.py  fill planning time on tiled copies of a floor
# ======================================================================

import argparse
import gc
import os
import sys
import time

from gucap import fill

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOOR = os.path.join(ROOT, "tests", "cases", "fill", "gcd_floor.txt")
VOLTAGES = os.path.join(ROOT, "tests", "cases", "fill", "gcd_voltages.csv")
TILES = (1, 2, 4, 8)
REPEATS = 5

# the block's own fill options (block/config.mk)
TARGET_FF = 1500.0
VOX_MAX_V = 4.0
VOX_HOLD = "100ps"


# ----------------------------------------------------------------------
# Tiling
# ----------------------------------------------------------------------

def tile(floor, voltages, across, up):
    """ACROSS by UP copies of FLOOR, side by side and stacked, as one floor.

    Copies abut at the core's edges, so each row of a copy joins the same
    row of the copies beside it into one row ACROSS times as wide. Returns
    the rows and instances, unplanned, and the voltages of the copies.
    """
    if across < 1 or up < 1:
        raise fill.FillError(f"a tile of {across} x {up} copies")
    origins = {(row.x, row.sites, row.site_width) for row in floor.rows}
    if len(origins) != 1:
        raise fill.FillError("the floor's rows differ in origin or width, so its copies can't be joined")
    x, sites, site_width = origins.pop()
    width = sites * site_width
    bottom = min(row.y for row in floor.rows)
    height = max(row.y + row.height for row in floor.rows) - bottom

    rows = [fill.Row(f"{row.name}_{copy}", x, row.y + copy * height, row.orient, site_width, row.height,
                     sites * across)
            for copy in range(up) for row in floor.rows]
    instances, tiled = [], {}
    for column in range(across):
        for copy in range(up):
            for instance in floor.instances:
                x0, y0, x1, y1 = instance.box
                name = f"{instance.name}_{column}_{copy}"
                instances.append(fill.Instance(name, (x0 + column * width, y0 + copy * height,
                                                      x1 + column * width, y1 + copy * height), instance.net))
                if instance.name in voltages:
                    tiled[name] = voltages[instance.name]
    return rows, instances, tiled


def plan_tile(power, supply_v, pins, tiled, row_cells, candidates, copies):
    """The fill step's planning on a tile: its free gaps, its drop map and its plan."""
    rows, instances, voltages = tiled
    floor = fill.build_floor(power, supply_v, rows, instances, pins)
    drops = fill.DropMap(floor, voltages)
    placed = fill.plan(floor, row_cells, candidates, TARGET_FF * copies, VOX_MAX_V, VOX_HOLD, drops)
    return placed, floor


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def candidates(root=ROOT):
    """Row cells and fill candidates from the committed Liberty files and cell table.

    The row cells are the library's cells that the committed Liberty files
    hold, so a cell that is drawn but not yet characterised is left out.
    """
    liberty = [("tt", os.path.join(root, "lib", "gucap__tt_025C_1v80.lib")),
               ("ss", os.path.join(root, "lib", "gucap__ss_100C_1v60.lib"))]
    held = [set(fill.liberty_cell_names(path)) for _, path in liberty]
    if held[0] != held[1]:
        raise fill.FillError("the committed Liberty files hold different cells: "
                             f"{', '.join(sorted(held[0] ^ held[1]))}")
    arguments = argparse.Namespace(cells=[name for name in fill.cells.CELLS if name in held[0]], liberty=liberty,
                                   table=os.path.join(root, "doc", "cells.csv"))
    return fill.load(arguments)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gucap.fillbench")
    parser.add_argument("--floor", default=FLOOR)
    parser.add_argument("--voltages", default=VOLTAGES)
    args = parser.parse_args(argv)
    try:
        floor = fill.read_floor(args.floor)
        voltages = fill.read_voltages(args.voltages, floor)
        row_cells, found = candidates()
        print(f"{'tile':<8}{'instances':>10}{'gaps':>8}{'pair tests':>12}{'fill cells':>12}"
              f"{'seconds':>10}{'over 1 x 1':>12}")
        base = None
        for count in TILES:
            best = None
            for _ in range(REPEATS):
                copy = tile(floor, voltages, count, count)

                # the collector is held off while timing, as timeit does, because
                # its passes over the tile's objects come at random
                gc.collect()
                gc.disable()
                try:
                    start = time.perf_counter()
                    (_, placed), planned = plan_tile(floor.power, floor.supply_v, floor.pins, copy, row_cells,
                                                     found, count * count)
                    spent = time.perf_counter() - start
                finally:
                    gc.enable()
                best = spent if best is None else min(best, spent)
            base = base or best
            gaps = sum(len(row.free) for row in planned.rows)
            tests = fill.pair_tests(planned)
            print(f"{f'{count} x {count}':<8}{len(planned.instances):>10}{gaps:>8}{tests:>12}{len(placed):>12}"
                  f"{best:>10.3f}{best / base:>12.1f}")
    except fill.FillError as error:
        print(f"gucap fillbench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
