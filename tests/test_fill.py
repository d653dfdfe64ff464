# ======================================================================
# test_fill.py  ranking, counting and readers of the fill step
# ======================================================================

import os

import pytest

from conftest import CASES
from gucap import fill
from gucap.fill import Candidate, FillError

FILL = os.path.join(CASES, "fill")
R10_LIB = os.path.join(FILL, "r10.lib")
NAMES = ["gu_fill_3", "gu_xdecap_4", "gu_xdecap_8", "gu_xdecap_lc_8"]
DECAPS = NAMES[1:]


@pytest.fixture
def r10():
    return fill.read_liberty(R10_LIB, NAMES, DECAPS)


def edited(tmp_path, old, new):
    text = open(R10_LIB).read()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, 1))
    return str(path)


# ----------------------------------------------------------------------
# Ranking
# ----------------------------------------------------------------------

def test_r10_figures_put_the_two_finger_cell_ahead_of_lc_8(r10):
    two_finger, long_channel = r10["gu_xdecap_8"], r10["gu_xdecap_lc_8"]
    assert long_channel.ceff_ff > two_finger.ceff_ff
    for order in ([two_finger, long_channel], [long_channel, two_finger]):
        assert [cell.name for cell in fill.rank(order)] == ["gu_xdecap_8", "gu_xdecap_lc_8"]


def test_rank_leaves_out_the_bare_template(r10):
    assert "gu_fill_3" not in [cell.name for cell in fill.rank(r10.values())]


def test_stress_bound_keeps_a_cell_at_the_bound_and_drops_one_just_past(r10):
    cells = [r10["gu_xdecap_8"], r10["gu_xdecap_lc_8"]]
    assert [cell.name for cell in fill.rank(cells, vox_max=3.80)] == ["gu_xdecap_8", "gu_xdecap_lc_8"]
    assert [cell.name for cell in fill.rank(cells, vox_max=3.799)] == ["gu_xdecap_lc_8"]


def test_kit_decaps_win_with_no_bound_and_leave_under_one(r10):
    kit = fill.read_kit_table(os.path.join(FILL, "cells.csv"), "tt")
    cells = list(r10.values()) + list(kit.values())
    assert fill.rank(cells)[0].name == "sky130_fd_sc_hd__decap_8"
    assert all(not cell.name.startswith("sky130") for cell in fill.rank(cells, vox_max=4.19))


# ----------------------------------------------------------------------
# Counting
# ----------------------------------------------------------------------

def test_plan_places_every_row_cell_then_fills_free_sites_only(r10):
    rows = fill.read_floor(os.path.join(FILL, "floor.txt"))
    free = {(row.name, site) for row in rows for start, end in row.free for site in range(start, end)}
    placements = fill.plan(rows, [r10[name] for name in NAMES], [r10[name] for name in DECAPS], 50.0)

    names = [placement.cell.name for placement in placements]
    assert set(NAMES) <= set(names)
    used = set()
    for placement in placements:
        sites = {(placement.row.name, placement.site + index) for index in range(placement.cell.sites)}
        assert sites <= free and not sites & used
        used |= sites
    assert sum(placement.cell.ceff_1g_ff for placement in placements) >= 50.0
    assert {placement.row.orient for placement in placements if placement.row.name == "ROW_1"} <= {"MX"}


def test_target_just_reached_passes_and_just_past_fails_with_the_shortfall(r10):
    cells = [r10["gu_xdecap_8"]]
    placements = fill.plan(fill.read_floor(os.path.join(FILL, "floor_16.txt")), [], cells, 21.6)
    assert len(placements) == 2
    with pytest.raises(FillError, match=r"0\.1 fF short"):
        fill.plan(fill.read_floor(os.path.join(FILL, "floor_16.txt")), [], cells, 21.7)


def test_a_row_cell_with_no_room_fails():
    wide = Candidate("gu_case_17", 17, 17 * fill.SITE_AREA, 1.0, 1.0, 1.0)
    with pytest.raises(FillError, match="17 sites"):
        fill.plan(fill.read_floor(os.path.join(FILL, "floor_16.txt")), [wide], [], 0.0)


def test_no_cell_within_the_bound_fails(r10):
    rows = fill.read_floor(os.path.join(FILL, "floor_16.txt"))
    with pytest.raises(FillError, match="stress bound"):
        fill.plan(rows, [], fill.rank([r10["gu_xdecap_8"]]), 5.0, vox_max=3.0)


def test_summary_takes_the_greatest_oxide_voltage_in_either_order(r10):
    row = fill.read_floor(os.path.join(FILL, "floor_16.txt"))[0]
    low, high = r10["gu_xdecap_lc_8"], r10["gu_xdecap_8"]
    for first, second in ((low, high), (high, low)):
        placements = [fill.Placement("a", first, row, 0), fill.Placement("b", second, row, 8)]
        assert fill.summary(placements)["vox_peak_v"] == 3.80


# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------

def test_floor_gives_free_site_ranges():
    rows = fill.read_floor(os.path.join(FILL, "floor.txt"))
    assert [row.free for row in rows] == [[(2, 8), (10, 40)], [(1, 20), (24, 40)]]


@pytest.mark.parametrize("line", ["row ROW_2 0 8160 R0 460 2720", "inst _4_ 0 0 460 x", "wire a b"])
def test_a_garbled_floor_line_fails(tmp_path, line):
    path = tmp_path / "floor.txt"
    path.write_text(open(os.path.join(FILL, "floor.txt")).read() + line + "\n")
    with pytest.raises(FillError, match="can't read"):
        fill.read_floor(str(path))


def test_a_missing_or_empty_floor_fails(tmp_path):
    with pytest.raises(FillError):
        fill.read_floor(str(tmp_path / "none.txt"))
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(FillError, match="no rows"):
        fill.read_floor(str(tmp_path / "empty.txt"))


@pytest.mark.parametrize("old, new, message", [
    ("gu_ceff_1ghz_ff : 3.6;", "", "has no gu_ceff_1ghz_ff"),
    ("gu_vox_100ps_v : 3.80;", "", "has no gu_vox_100ps_v"),
    ("gu_ceff_ff : 30.4;", "gu_ceff_ff : 30.4x;", "not a number"),
    ("area : 10.0096;", "area : 10.2;", "no whole number of sites"),
    ("pg_pin (VPWR) { pg_type : primary_power; }\n        pg_pin (VGND) { pg_type : primary_ground; }\n    }\n    cell (gu_xdecap_lc_8)",
     "pin (Ctrl) { direction : input; }\n    }\n    cell (gu_xdecap_lc_8)", "signal pin"),
])
def test_a_missing_or_garbled_liberty_attribute_fails(tmp_path, old, new, message):
    with pytest.raises(FillError, match=message):
        fill.read_liberty(edited(tmp_path, old, new), NAMES, DECAPS)


def test_a_missing_liberty_file_or_cell_fails(tmp_path):
    with pytest.raises(FillError, match="can't read"):
        fill.read_liberty(str(tmp_path / "none.lib"), NAMES, DECAPS)
    with pytest.raises(FillError, match="no cell gu_xdecap_16"):
        fill.read_liberty(R10_LIB, NAMES + ["gu_xdecap_16"], DECAPS)


def test_kit_table_keeps_single_kit_decaps_of_the_corner():
    kit = fill.read_kit_table(os.path.join(FILL, "cells.csv"), "tt")
    assert sorted(kit) == ["sky130_fd_sc_hd__decap_4", "sky130_fd_sc_hd__decap_8"]
    assert kit["sky130_fd_sc_hd__decap_8"].ceff_1g_ff == 34.81
    assert kit["sky130_fd_sc_hd__decap_8"].sites == 8


def test_a_kit_table_without_a_column_or_a_kit_decap_fails(tmp_path):
    text = open(os.path.join(FILL, "cells.csv")).read()
    (tmp_path / "no_column.csv").write_text(text.replace("vox_100ps_v", "vox_v"))
    with pytest.raises(FillError, match="lacks one of the columns"):
        fill.read_kit_table(str(tmp_path / "no_column.csv"), "tt")
    with pytest.raises(FillError, match="no kit decap at corner ff"):
        fill.read_kit_table(os.path.join(FILL, "cells.csv"), "ff")


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def arguments(tmp_path, target):
    return ["--floor", os.path.join(FILL, "floor.txt"), "--liberty", R10_LIB,
            "--table", os.path.join(FILL, "cells.csv"), "--cells", *NAMES, "--target-ff", str(target),
            "--vox-max", "4.15", "--placements", str(tmp_path / "places.txt"),
            "--report", str(tmp_path / "fill.rpt")]


def test_command_writes_placements_and_a_report_naming_its_inputs(tmp_path):
    assert fill.main(arguments(tmp_path, 60.0)) == 0
    report = (tmp_path / "fill.rpt").read_text()
    assert os.path.relpath(R10_LIB) in report and os.path.relpath(os.path.join(FILL, "cells.csv")) in report
    assert "4.150 V" in report and "sky130" not in report.split("target")[1]
    lines = (tmp_path / "places.txt").read_text().splitlines()
    assert all(line.split()[0] == "place" and len(line.split()) == 6 for line in lines)


def test_command_fails_on_an_unknown_cell_or_a_short_target(tmp_path, capsys):
    assert fill.main(arguments(tmp_path, 1e6)) == 1
    assert "short" in capsys.readouterr().err
    args = arguments(tmp_path, 10.0)
    args[args.index("gu_fill_3")] = "nokit_decap_8"
    assert fill.main(args) == 1
    assert "no gucap cell" in capsys.readouterr().err


def test_report_totals_equal_a_hand_sum(tmp_path, r10):
    # two gu_xdecap_8 of the R10 case: 2 x 30.4 fF, 2 x 10.8 fF, 2 x 10.0096 um2
    cells = [r10["gu_xdecap_8"]]
    placements = fill.plan(fill.read_floor(os.path.join(FILL, "floor_16.txt")), [], cells, 21.6)
    fill.write_report(str(tmp_path / "fill.rpt"), placements, [R10_LIB], 21.6, None)
    total = (tmp_path / "fill.rpt").read_text().splitlines()[-1].split()
    assert total == ["total", "2", "60.8", "21.6", "20.02", "3.800"]
