# ======================================================================
# cli.py  command line of the gucap package
# ======================================================================

import argparse
import os
import shutil
import sys

from gucap import cells, characterise, router, template, views
from gucap.spice import SimulationError


def _gds(args):
    for name in args.cells or cells.CELLS:
        path, _ = cells.write_gds(name, os.path.join(args.out, "gds"))
        print(f"wrote {path}")


def _views(args):
    views.write(lef_folder=os.path.join(args.out, "lef"), verilog_folder=os.path.join(args.out, "verilog"))
    print(f"wrote LEF and Verilog under {args.out}")


def _liberty(args):
    characterise.characterise(lib_folder=os.path.join(args.out, "lib"),
                              table=os.path.join(args.out, "doc", "cells.csv"),
                              workers=args.workers)
    print(f"wrote Liberty under {args.out}/lib")


def _models(args):
    count = characterise.derive_models(os.path.join(args.out, "sim"))
    print(f"wrote the NQS and scaled model copies under build/models, {count} fet cards with both flags at 1")


def _datasheet(args):
    from gucap import datasheet
    print(f"wrote {datasheet.write(curves=os.path.join(args.out, 'doc', 'curves'))}")


def _study(args):
    from gucap import candidates
    rows = candidates.study()
    print(f"wrote doc/droop_study.csv, {len(rows)} rows")


def _gating(args):
    from gucap import gating
    rows, trials = gating.study(sim_folder=os.path.join(args.out, "sim", "gating"))
    print(f"wrote doc/gating_study.csv, {len(rows)} rows, and doc/header_trials.csv, {len(trials)} rows")


def _update(args):
    # committed views are copies of the built ones, which signoff's rebuilt check compares
    pairs = [("lef", "lef"), ("verilog", "verilog"), ("lib", "lib")]
    for built, committed in pairs:
        source = os.path.join(args.out, built)
        os.makedirs(committed, exist_ok=True)
        for name in sorted(os.listdir(source)):
            shutil.copy(os.path.join(source, name), os.path.join(committed, name))
    for table in ("cells.csv", "reff_check.csv", "header_check.csv"):
        shutil.copy(os.path.join(args.out, "doc", table), os.path.join("doc", table))
    print("copied the built views into lef/, verilog/, lib/ and doc/")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gucap")
    parser.add_argument("--out", default="build", help="build folder")
    commands = parser.add_subparsers(dest="command", required=True)

    gds = commands.add_parser("gds", help="draw cells into OUT/gds")
    gds.add_argument("cells", nargs="*")
    gds.set_defaults(run=_gds)

    commands.add_parser("views", help="write LEF and Verilog").set_defaults(run=_views)

    liberty = commands.add_parser("liberty", help="characterise and write Liberty")
    liberty.add_argument("--workers", type=int, default=None)
    liberty.set_defaults(run=_liberty)

    commands.add_parser("models", help="write the NQS and scaled copies of the kit's models").set_defaults(run=_models)
    commands.add_parser("update", help="copy built views into the committed folders").set_defaults(run=_update)
    commands.add_parser("study", help="droop study on the schematics").set_defaults(run=_study)
    commands.add_parser("gating", help="header against footer study and header oxide trials on the schematics") \
        .set_defaults(run=_gating)
    commands.add_parser("datasheet", help="write doc/datasheet.rst and its plots").set_defaults(run=_datasheet)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (template.TemplateError, router.RouteError, SimulationError, KeyError) as error:
        print(f"gucap: {error}", file=sys.stderr)
        return 1
    return 0
