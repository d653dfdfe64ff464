# ======================================================================
# test_fill_step.py  block/fill.tcl in OpenROAD on case blocks
# ======================================================================

import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

NO_STRAPS = "gucap fill: the power net VDD has no straps above its rails"
FILL = os.path.join(CASES, "fill")
CLEARANCE = 2 * 680             # two met3 track pitches


def run_step(tmp_path, layers):
    env = {**os.environ, "CASE_LAYERS": " ".join(layers), "GUCAP_ROOT": ROOT, "GUCAP_PYTHON": sys.executable,
           "GUCAP_CELLS": "gu_xdecap_8", "GUCAP_FILL_TARGET_FF": "10", "GUCAP_PWR_NETS_VOLTAGES": "VDD 1.8",
           "OBJECTS_DIR": str(tmp_path), "REPORTS_DIR": str(tmp_path)}
    if not env.get("FLOW_HOME"):
        pytest.fail("FLOW_HOME is not set, so the platform's LEF can't be read")
    result = subprocess.run(["openroad", "-no_init", "-exit", os.path.join(CASES, "fill", "straps.tcl")],
                            env=env, cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return result.returncode, (result.stdout + result.stderr).strip().splitlines()


@pytest.mark.parametrize("layers", [[], ["met1"], ["met1", "met1"]])
def test_a_power_net_without_straps_stops_the_step_with_the_net_named(tmp_path, layers):
    status, lines = run_step(tmp_path, layers)
    assert status != 0
    assert NO_STRAPS in lines[-1]


def test_a_strap_one_layer_above_the_rails_passes_the_check(tmp_path):
    # the case block has no via, so the analysis itself then stops
    status, lines = run_step(tmp_path, ["met1", "met2"])
    assert status != 0
    assert not any(NO_STRAPS in line for line in lines)
    assert "PSM-0069" in lines[-1]


# ----------------------------------------------------------------------
# Gated cells
# ----------------------------------------------------------------------

def run_gated(tmp_path, target_ff, stray=False):
    """The step on the gated case block, with the case Liberty files and cell table as the build's."""
    root = tmp_path / "root"
    (root / "build" / "lib").mkdir(parents=True)
    (root / "build" / "doc").mkdir()
    os.symlink(os.path.join(ROOT, "block"), root / "block")
    shutil.copy(os.path.join(FILL, "gucap_tt.lib"), root / "build" / "lib" / "gucap__tt_025C_1v80.lib")
    shutil.copy(os.path.join(FILL, "gucap_ss.lib"), root / "build" / "lib" / "gucap__ss_100C_1v60.lib")
    shutil.copy(os.path.join(FILL, "cells.csv"), root / "build" / "doc" / "cells.csv")

    # under 4.1 V held 100 ps only the gated cells are candidates, gu_gdecap_12 first
    env = {**os.environ, "GUCAP_ROOT": str(root), "GUCAP_PYTHON": sys.executable,
           "GUCAP_CELLS": "gu_gdecap_12 gu_gdecap_24", "GUCAP_FILL_TARGET_FF": str(target_ff),
           "GUCAP_FILL_VOX_MAX_V": "4.1", "GUCAP_FILL_VOX_HOLD": "100ps", "GUCAP_PWR_NETS_VOLTAGES": "VDD 1.8",
           "OBJECTS_DIR": str(tmp_path), "REPORTS_DIR": str(tmp_path)}
    if stray:
        env["CASE_STRAY"] = "1"
    if not env.get("FLOW_HOME"):
        pytest.fail("FLOW_HOME is not set, so the platform's LEF can't be read")
    result = subprocess.run(["openroad", "-no_init", "-exit", os.path.join(FILL, "gated.tcl")],
                            env=env, cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return result.returncode, (result.stdout + result.stderr).strip().splitlines()


def case_lines(lines, kind):
    return [line.split()[2:] for line in lines if line.startswith(f"case {kind} ")]


def assert_pins_clear(pins):
    """Every enable pin sits on met3 at a side edge, two tracks clear of every other pin there."""
    enables = [pin for pin in pins if pin[0].startswith("decap_en")]
    assert enables
    for name, layer, *box in enables:
        x0, y0, x1, y1 = map(int, box)
        assert layer == "met3" and (x0 == 0 or x1 == 60000)
        for other, other_layer, *other_box in pins:
            ox0, oy0, ox1, oy1 = map(int, other_box)
            if other == name or other_layer != layer or min(x1, ox1) <= max(x0, ox0):
                continue
            centre = (y0 + y1) // 2
            assert centre <= oy0 - CLEARANCE or centre >= oy1 + CLEARANCE, (name, other)


def test_65_gated_cells_go_on_two_enables_of_64_and_1_with_placed_pins(tmp_path):
    # the row cells give 29 fF, and 63 gu_gdecap_12 of 10 fF reach 655 fF
    status, lines = run_gated(tmp_path, 655)
    assert status == 0, "\n".join(lines[-20:])
    assert case_lines(lines, "enable") == [["decap_en0", "64", "Ctrl", "INPUT"], ["decap_en1", "1", "Ctrl", "INPUT"]]
    assert_pins_clear(case_lines(lines, "pin"))
    assert "gucap fill: placed 65 cells, 65 gated on 2 enables" in lines
    assert "case pin_access ran" in lines
    report = (tmp_path / "gucap_fill.rpt").read_text()
    assert re.search(r"^decap_en0 +64  met3 on the \w+ die edge", report, re.MULTILINE)
    assert re.search(r"^decap_en1 +1  met3 on the \w+ die edge", report, re.MULTILINE)


def test_64_gated_cells_share_one_enable(tmp_path):
    status, lines = run_gated(tmp_path, 645)
    assert status == 0, "\n".join(lines[-20:])
    assert case_lines(lines, "enable") == [["decap_en0", "64", "Ctrl", "INPUT"]]
    assert_pins_clear(case_lines(lines, "pin"))
    assert "case pin_access ran" in lines


def test_a_gated_cell_left_with_its_ctrl_open_stops_the_step_with_the_instance_named(tmp_path):
    status, lines = run_gated(tmp_path, 29, stray=True)
    assert status != 0
    assert lines[-1].endswith("gucap fill: the Ctrl pin of stray (gu_gdecap_12) is left floating")
