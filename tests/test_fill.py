# ======================================================================
# test_fill.py  ranking, placement and readers of the fill step
# ======================================================================

import argparse
import dataclasses
import os
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from gucap import characterise, fill, fillbench
from gucap.bench.transient import HOLD_NAMES as PULSE_HOLD_NAMES, pulse_text
from gucap.fill import Candidate, FillError, Figures
from gucap.models import CHARGE_MODELS

FILL = os.path.join(CASES, "fill")
TT_LIB = os.path.join(FILL, "gucap_tt.lib")
SS_LIB = os.path.join(FILL, "gucap_ss.lib")
TABLE = os.path.join(FILL, "cells.csv")
NAMES = ["gu_fill_3", "gu_xdecap_4", "gu_xdecap_8", "gu_xdecap_lc_8"]
DECAPS = NAMES[1:]
GATED = ["gu_gdecap_12", "gu_gdecap_24"]
UPPER, LOWER = fill.STACKED
CONDITIONS = {"tt": (1.8, 25.0), "ss": (1.6, 100.0)}
VIEWS = ("tt", "tt nqs", "ss", "ss nqs")
NQS_ATTRIBUTES = ("gu_ceff_nqs_ff", "gu_ceff_1ghz_nqs_ff", "gu_vox_100ps_nqs_v", "gu_vox_1ns_nqs_v",
                  "gu_vox_10ns_nqs_v", "gu_vox_peak_nqs_v")
NQS_COLUMNS = ("ceff_ac_nqs_ff", "ceff_1g_nqs_ff", "vox_100ps_nqs_v", "vox_1ns_nqs_v", "vox_10ns_nqs_v",
               "vox_peak_nqs_v")


def case(name):
    return os.path.join(FILL, name)


def gucap_cells(tt=TT_LIB, ss=SS_LIB, names=NAMES):
    found = {}
    for corner, path in (("tt", tt), ("ss", ss)):
        for name, entry in fill.read_liberty(path, corner, names, names[1:] if names is NAMES else names,
                                             CONDITIONS[corner]).items():
            found.setdefault(name, {}).update(entry)
    return {name: fill.candidate(name, entry, "case") for name, entry in found.items()}


@pytest.fixture
def r10():
    return gucap_cells()


@pytest.fixture
def pair():
    return gucap_cells(names=[UPPER, LOWER])


def floor(name="floor.txt", voltages="voltages.csv"):
    found = fill.read_floor(case(name))
    return found, fill.DropMap(found, fill.read_voltages(case(voltages), found))


def viewed(name, sites, ceff_1g, vox=None):
    """A candidate with the 1 GHz figure and the peaks of each view, in the order given."""
    vox = vox or dict.fromkeys(ceff_1g, (4.0, 4.0, 4.0, 4.0))
    figures = tuple((view, Figures(value, value, vox[view])) for view, value in ceff_1g.items())
    return Candidate(name, sites, sites * fill.SITE_AREA, figures)


def made_up(name, sites, tt_1g, ss_1g):
    """A candidate with the same figures under both charge models."""
    return viewed(name, sites, {fill.view_name(corner, charge): value
                                for corner, value in (("tt", tt_1g), ("ss", ss_1g)) for charge in CHARGE_MODELS})


def gated(name, sites, ceff_1g=10.0):
    """A made-up gated candidate with the same figures in every view."""
    return dataclasses.replace(viewed(name, sites, dict.fromkeys(VIEWS, ceff_1g)), gated=True)


def edited(tmp_path, path, old, new, count=1):
    text = open(path).read()
    assert old in text
    target = tmp_path / os.path.basename(path)
    target.write_text(text.replace(old, new, count))
    return str(target)


# ----------------------------------------------------------------------
# Ranking
# ----------------------------------------------------------------------

def test_r10_figures_put_the_two_finger_cell_ahead_of_lc_8(r10):
    two_finger, long_channel = r10["gu_xdecap_8"], r10["gu_xdecap_lc_8"]
    assert long_channel.at("tt").ceff_ff > two_finger.at("tt").ceff_ff
    for order in ([two_finger, long_channel], [long_channel, two_finger]):
        assert [cell.name for cell in fill.rank(order)] == ["gu_xdecap_8", "gu_xdecap_lc_8"]


def test_rank_leaves_out_the_bare_template(r10):
    assert "gu_fill_3" not in [cell.name for cell in fill.rank(r10.values())]


def test_stress_bound_keeps_a_cell_at_the_bound_and_drops_one_just_past(r10):
    cells = [r10["gu_xdecap_8"], r10["gu_xdecap_lc_8"]]
    assert [cell.name for cell in fill.rank(cells, 3.97, "100ps")] == ["gu_xdecap_8", "gu_xdecap_lc_8"]
    assert [cell.name for cell in fill.rank(cells, 3.969, "100ps")] == ["gu_xdecap_lc_8"]


def test_rank_and_count_take_the_lower_corner_where_tt_and_ss_disagree():
    # tt puts fast ahead, ss puts steady ahead; the lower corner decides
    fast, steady = made_up("gu_case_fast", 8, 20.0, 10.0), made_up("gu_case_steady", 8, 15.0, 14.0)
    for order in ([fast, steady], [steady, fast]):
        assert [cell.name for cell in fill.rank(order)] == ["gu_case_steady", "gu_case_fast"]
    assert fast.ceff_1g_ff == 10.0 and steady.ceff_1g_ff == 14.0


def test_a_cell_under_the_bound_at_100ps_and_over_it_at_10ns_is_refused_by_default(r10):
    cell = r10["gu_xdecap_8"]
    assert cell.vox("100ps") < 4.0 < cell.vox("10ns")
    assert fill.rank([cell], 4.0) == []
    assert fill.rank([cell], 4.0, "worst") == []
    assert fill.rank([cell], 4.0, "100ps") == [cell]


def test_the_bound_reads_the_highest_view_in_either_order(r10):
    cell = r10["gu_xdecap_lc_8"]          # held 1 ns: 4.11, 4.58, 3.99 and 4.46 V
    flipped = Candidate(cell.name, cell.sites, cell.area_um2, tuple(reversed(cell.views)))
    for each in (cell, flipped):
        assert each.vox("1ns") == 4.58
        assert fill.rank([each], 4.57, "1ns") == []
        assert fill.rank([each], 4.58, "1ns") == [each]


def test_rank_and_count_take_the_lowest_of_the_four_views_in_both_orders():
    # ss nqs alone puts shipped_low ahead; shipped_low is lowest at tt
    nqs_low = viewed("gu_case_nqs_low", 8, {"tt": 20.0, "tt nqs": 18.0, "ss": 16.0, "ss nqs": 9.0})
    shipped_low = viewed("gu_case_shipped_low", 8, {"tt": 11.0, "tt nqs": 15.0, "ss": 14.0, "ss nqs": 13.0})
    for order in ([nqs_low, shipped_low], [shipped_low, nqs_low]):
        assert [cell.name for cell in fill.rank(order)] == ["gu_case_shipped_low", "gu_case_nqs_low"]

    for cell, counted in ((nqs_low, 9.0), (shipped_low, 11.0)):
        flipped = Candidate(cell.name, cell.sites, cell.area_um2, tuple(reversed(cell.views)))
        assert cell.ceff_1g_ff == flipped.ceff_1g_ff == counted
        _, placed = fill.plan(fill.read_floor(case("floor_16.txt")), [], [flipped], 2 * counted)
        assert len(placed) == 2
        with pytest.raises(FillError, match=r"0\.1 fF short"):
            fill.plan(fill.read_floor(case("floor_16.txt")), [], [cell], 2 * counted + 0.1)


@pytest.mark.parametrize("high", ["tt nqs", "tt"])
def test_a_cell_over_the_bound_under_one_charge_model_only_is_refused_in_both_orders(high):
    # 4.25 V held 1 ns in three views, 4.79 V in the fourth under either model
    peaks = {view: (4.05, 4.79, 4.40, 4.79) if view == high else (3.90, 4.25, 4.20, 4.25) for view in VIEWS}
    cell = viewed("gu_case_pair", 8, dict.fromkeys(VIEWS, 10.0), peaks)
    assert cell.vox("1ns") == 4.79
    assert fill.rank([cell], 4.5, "1ns") == []
    assert fill.rank([cell], 4.79, "1ns") == [cell]


def test_a_case_cell_within_the_bound_under_the_shipped_cards_only_is_refused(r10):
    cell = r10["gu_xdecap_8"]
    assert max(cell.at(view).vox_at("1ns") for view in ("tt", "ss")) < 4.5 < cell.vox("1ns")
    assert fill.rank([cell], 4.5, "1ns") == []


def test_kit_decaps_win_with_no_bound_and_leave_under_one(r10):
    kit, _ = fill.read_table(TABLE, ["tt", "ss"])
    kit_cells = [fill.candidate(name, kit[name], TABLE) for name in fill.KIT_DECAPS]
    cells = list(r10.values()) + kit_cells
    assert fill.rank(cells)[0].name.startswith(fill.KIT)
    assert all(not cell.name.startswith(fill.KIT) for cell in fill.rank(cells, 4.19))


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

def test_plan_places_every_row_cell_then_fills_free_sites_only(r10):
    rows, drops = floor()
    free = {(row.name, site) for row in rows.rows for start, end in row.free for site in range(start, end)}
    row_cells, placed = fill.plan(rows, [r10[name] for name in NAMES], [r10[name] for name in DECAPS], 40.0,
                                  drops=drops)

    assert sorted(placement.cell.name for placement in row_cells) == sorted(NAMES)
    used = set()
    for placement in row_cells + placed:
        sites = {(placement.row.name, placement.site + index) for index in range(placement.cell.sites)}
        assert sites <= free and not sites & used
        used |= sites
    assert sum(placement.cell.ceff_1g_ff for placement in row_cells + placed) >= 40.0
    assert {placement.row.orient for placement in row_cells + placed if placement.row.name == "ROW_1"} <= {"MX"}


@pytest.mark.parametrize("voltages, near", [("voltages_left.csv", "left"), ("voltages_right.csv", "right")])
def test_fill_lands_nearest_the_worst_drop_in_both_orders(r10, voltages, near):
    rows, drops = floor("floor_drop.txt", voltages)
    _, placed = fill.plan(rows, [], [r10["gu_xdecap_8"]], 7.0, drops=drops)
    assert len(placed) == 1
    centre_um = (placed[0].x + placed[0].cell.sites * 460 / 2) / 1000
    if near == "left":
        assert placed[0].row.name in ("ROW_0", "ROW_1") and centre_um <= fill.NEIGHBOURHOOD_UM
    else:
        assert placed[0].row.name in ("ROW_1", "ROW_2") and centre_um >= 46.0 - fill.NEIGHBOURHOOD_UM
    assert placed[0].drop_mv == pytest.approx(2.0)


def test_fill_takes_the_next_worst_drop_once_the_worst_is_full(r10):
    rows, drops = floor("floor_drop.txt", "voltages_left.csv")
    _, placed = fill.plan(rows, [], [r10["gu_xdecap_8"]], 7.5 * 8 - 0.1, drops=drops)
    assert [round(placement.drop_mv, 3) for placement in placed] == [2.0] * 6 + [1.0] * 2


@pytest.mark.parametrize("voltages", ["voltages_near_a.csv", "voltages_near_b.csv"])
def test_drop_map_takes_the_worst_of_two_instances_in_reach_in_both_orders(r10, voltages):
    # a and b are both within reach of the left tiles, at 2.0 and 0.5 mV in
    # either order; c at the right end stands at 1.0 mV
    rows, drops = floor("floor_near.txt", voltages)
    assert drops.drop_mv(rows.rows[1], 0, 8) == pytest.approx(2.0)
    _, placed = fill.plan(rows, [], [r10["gu_xdecap_8"]], 7.0, drops=drops)
    assert [(placement.row.name, placement.site) for placement in placed] == [("ROW_0", 5)]
    assert placed[0].drop_mv == pytest.approx(2.0)


@pytest.mark.parametrize("voltages", ["voltages_near_a.csv", "voltages_near_b.csv"])
def test_report_gives_each_row_its_worst_drop_in_both_orders(tmp_path, r10, voltages):
    rows, drops = floor("floor_near.txt", voltages)
    row_cells, placed = fill.plan(rows, [], [r10["gu_xdecap_8"]], 7.0, drops=drops)
    fill.write_report(str(tmp_path / "fill.rpt"), rows, row_cells, placed, [TT_LIB], 7.0, None, "worst", drops)
    section = (tmp_path / "fill.rpt").read_text().split("placement against the drop\n")[1].splitlines()
    assert section[1].split() == ["ROW_0", "2.0000", "0", "1"]
    assert section[2].split() == ["ROW_1", "-", "0", "0"]


def test_target_just_reached_passes_and_just_past_fails_with_the_shortfall(r10):
    cells = [r10["gu_xdecap_8"]]       # counted at its ss nqs 7.5 fF
    rows, drops = floor("floor_16.txt", "voltages_none.csv")
    _, placed = fill.plan(rows, [], cells, 15.0, drops=drops)
    assert len(placed) == 2
    with pytest.raises(FillError, match=r"0\.1 fF short"):
        fill.plan(floor("floor_16.txt", "voltages_none.csv")[0], [], cells, 15.1)


def test_a_row_cell_with_no_room_fails_and_points_at_the_core():
    wide = made_up("gu_case_17", 17, 1.0, 1.0)
    with pytest.raises(FillError, match="17 sites.*lower fill target does not help, a larger core"):
        fill.plan(fill.read_floor(case("floor_16.txt")), [wide], [], 0.0)


def test_no_cell_within_the_bound_fails_while_the_row_cells_fall_short(r10):
    rows = fill.read_floor(case("floor_16.txt"))
    with pytest.raises(FillError, match="stress bound of 3.000 V held 100 ps"):
        fill.plan(rows, [], [r10["gu_xdecap_8"]], 5.0, 3.0, "100ps")


def test_no_candidate_at_all_fails_with_no_bound():
    with pytest.raises(FillError, match="no decap is a candidate"):
        fill.plan(fill.read_floor(case("floor_16.txt")), [], [], 5.0)


def test_row_cells_that_meet_the_target_need_no_decap_under_the_bound(r10):
    rows = fill.read_floor(case("floor_16.txt"))
    row_cells, placed = fill.plan(rows, [r10["gu_xdecap_8"]], [r10["gu_xdecap_8"]], 5.0, 3.0)
    assert [placement.cell.name for placement in row_cells] == ["gu_xdecap_8"] and placed == []


def test_summary_takes_the_greatest_oxide_voltage_in_either_order(r10):
    row = fill.read_floor(case("floor_16.txt")).rows[0]
    low, high = r10["gu_xdecap_lc_8"], r10["gu_xdecap_8"]
    for first, second in ((low, high), (high, low)):
        placements = [fill.Placement("a", first, row, 0), fill.Placement("b", second, row, 8)]
        assert fill.summary(placements, VIEWS, "100ps")["vox_peak_v"] == 3.97


# ----------------------------------------------------------------------
# Stacked pair
# ----------------------------------------------------------------------

def assert_stacked(upper, lower):
    assert (upper.cell.name, lower.cell.name) == (UPPER, LOWER)
    assert (upper.row.orient, lower.row.orient) == ("R0", "MX")
    assert upper.row.y == lower.row.y + lower.row.height
    assert upper.x == lower.x


def test_pair_lands_in_an_mx_row_and_the_r0_row_above_before_the_other_row_cells(r10, pair):
    rows, drops = floor("floor_pair.txt", "voltages_pair.csv")
    free = {(row.name, site) for row in rows.rows for start, end in row.free for site in range(start, end)}
    row_cells, _ = fill.plan(rows, [r10["gu_xdecap_8"], pair[LOWER], r10["gu_xdecap_4"], pair[UPPER]], [], 0.0,
                             drops=drops)

    upper, lower = row_cells[:2]
    assert_stacked(upper, lower)
    assert (upper.row.name, upper.site, lower.row.name, lower.site) == ("ROW_2", 32, "ROW_1", 32)
    assert upper.drop_mv == pytest.approx(1.0) and lower.drop_mv == pytest.approx(1.0)
    assert sorted(placement.cell.name for placement in row_cells) == sorted([UPPER, LOWER, "gu_xdecap_8",
                                                                              "gu_xdecap_4"])
    used = set()
    for placement in row_cells:
        sites = {(placement.row.name, placement.site + index) for index in range(placement.cell.sites)}
        assert sites <= free and not sites & used
        used |= sites


@pytest.mark.parametrize("voltages, near", [("voltages_left.csv", "left"), ("voltages_right.csv", "right")])
def test_pair_takes_the_worst_drop_in_both_orders(pair, voltages, near):
    rows, drops = floor("floor_drop.txt", voltages)
    row_cells, _ = fill.plan(rows, [pair[UPPER], pair[LOWER]], [], 0.0, drops=drops)
    upper, lower = row_cells
    assert_stacked(upper, lower)
    assert (upper.row.name, lower.row.name) == ("ROW_2", "ROW_1")
    # the hot instance's centre is at 0.23 um (left) or 45.77 um (right)
    centre_um = (lower.x + lower.cell.sites * 460 / 2) / 1000
    if near == "left":
        assert centre_um <= 0.23 + fill.NEIGHBOURHOOD_UM
    else:
        assert centre_um >= 45.77 - fill.NEIGHBOURHOOD_UM
    assert max(drop for drop in (upper.drop_mv, lower.drop_mv) if drop is not None) == pytest.approx(2.0)


@pytest.mark.parametrize("voltages, near", [("voltages_top.csv", "right"), ("voltages_bottom.csv", "left")])
def test_pair_counts_the_worse_of_its_two_cells_in_both_orders(pair, voltages, near):
    # the top instance is seen from the upper row only, the bottom one from the lower row only
    rows, drops = floor("floor_pair_drop.txt", voltages)
    upper, lower = fill.plan(rows, [pair[UPPER], pair[LOWER]], [], 0.0, drops=drops)[0]
    assert_stacked(upper, lower)
    assert (upper.row.name, lower.row.name) == ("ROW_2", "ROW_1")
    if near == "right":
        assert (upper.drop_mv, lower.drop_mv) == (pytest.approx(2.0), None)
    else:
        assert (upper.drop_mv, lower.drop_mv) == (None, pytest.approx(2.0))


@pytest.mark.parametrize("voltages", ["voltages_pair_up.csv", "voltages_pair_down.csv"])
def test_pair_ranks_by_the_worse_of_two_unequal_drops_in_both_orders(pair, voltages):
    # at the left end one cell of the pair sees 2.0 mV and the other 0.5 mV,
    # at the right end both see 1.0 mV
    rows, drops = floor("floor_pair_both.txt", voltages)
    upper, lower = fill.plan(rows, [pair[UPPER], pair[LOWER]], [], 0.0, drops=drops)[0]
    assert_stacked(upper, lower)
    assert (upper.row.name, lower.row.name, lower.site) == ("ROW_2", "ROW_1", 0)
    assert sorted([upper.drop_mv, lower.drop_mv]) == [pytest.approx(0.5), pytest.approx(2.0)]


def test_pair_never_takes_an_r0_row_below_an_mx_row(pair):
    # ROW_0 and ROW_1 share VPWR and sit at ten times the drop of ROW_1 and ROW_2
    rows, drops = floor("floor_pair.txt", "voltages_pair.csv")
    assert drops.drop_mv(rows.rows[0], 1, 8) == pytest.approx(10.0)
    row_cells, _ = fill.plan(rows, [pair[UPPER], pair[LOWER]], [], 0.0, drops=drops)
    assert [placement.row.name for placement in row_cells] == ["ROW_2", "ROW_1"]


@pytest.mark.parametrize("wall_end, fails", [(14720, False), (15180, True)])
def test_pair_fails_when_the_row_above_lacks_one_free_site(tmp_path, pair, wall_end, fails):
    path = edited(tmp_path, case("floor_pair.txt"), "inst wall 0 5440 14720", f"inst wall 0 5440 {wall_end}")
    rows = fill.read_floor(path)
    assert rows.rows[2].free == [(wall_end // 460, 40)]
    if fails:
        with pytest.raises(FillError, match=rf"{UPPER} above {LOWER} .*a larger core \(lower CORE_UTILIZATION\)"):
            fill.plan(rows, [pair[UPPER], pair[LOWER]], [], 0.0)
    else:
        assert_stacked(*fill.plan(rows, [pair[UPPER], pair[LOWER]], [], 0.0)[0])


@pytest.mark.parametrize("origin, fails", [("460", False), ("230", True)])
def test_pair_compares_x_across_rows_of_other_origins(tmp_path, pair, origin, fails):
    # the R0 row starts one site, or half a site, right of the MX row below
    rows = fill.read_floor(edited(tmp_path, case("floor_flipped.txt"), "ROW_1 460", f"ROW_1 {origin}"))
    if fails:
        with pytest.raises(FillError, match=f"{UPPER} above {LOWER}"):
            fill.plan(rows, [pair[UPPER], pair[LOWER]], [], 0.0)
        return
    upper, lower = fill.plan(rows, [pair[UPPER], pair[LOWER]], [], 0.0)[0]
    assert_stacked(upper, lower)
    assert (upper.row.name, upper.site, lower.row.name, lower.site) == ("ROW_1", 0, "ROW_0", 1)


@pytest.mark.parametrize("alone", [UPPER, LOWER])
def test_one_cell_of_the_pair_alone_is_an_ordinary_row_cell(pair, alone):
    # the gap of worst drop starts at site 1 of ROW_0, an R0 row
    rows, drops = floor("floor_drop.txt", "voltages_left.csv")
    row_cells, _ = fill.plan(rows, [pair[alone]], [], 0.0, drops=drops)
    assert [(placement.cell.name, placement.row.name, placement.site) for placement in row_cells] == \
        [(alone, "ROW_0", 1)]
    assert fill.stacked_pair(row_cells) is None


# ----------------------------------------------------------------------
# Enables
# ----------------------------------------------------------------------

def placed(cell, count, row=0, site=0, prefix="gucap_fill"):
    """COUNT placements of CELL side by side from SITE of a row of floor_gated.txt, wrapping to the rows above."""
    rows = fill.read_floor(case("floor_gated.txt")).rows
    found = []
    for index in range(count):
        number, offset = divmod(site + index * cell.sites, rows[0].sites - rows[0].sites % cell.sites)
        found.append(fill.Placement(f"{prefix}_{index}", cell, rows[row + number], offset))
    return found


@pytest.mark.parametrize("count, fails", [(1, False), (64, False), (65, True)])
def test_one_enable_takes_64_gated_cells_and_refuses_a_65th(count, fails):
    cells = placed(gated("gu_case_gated_4", 4), count)
    if fails:
        with pytest.raises(FillError, match=r"^65 gated cells on decap_en3, more than the 64 that the Ctrl rows"):
            fill.join_enable("decap_en3", cells)
    else:
        assert fill.join_enable("decap_en3", cells).placements == tuple(cells)


def test_an_enable_with_no_cell_fails():
    with pytest.raises(FillError, match="decap_en0 would carry no gated cell"):
        fill.join_enable("decap_en0", [])


def test_an_enable_refuses_a_cell_that_is_not_gated(r10):
    cells = placed(gated("gu_case_gated_4", 4), 2) + placed(r10["gu_xdecap_4"], 1, site=20, prefix="gucap_row")
    with pytest.raises(FillError, match="gucap_row_0 \\(gu_xdecap_4\\) has no Ctrl input to join to decap_en0"):
        fill.join_enable("decap_en0", cells)


@pytest.mark.parametrize("count, sizes", [(0, []), (1, [1]), (64, [64]), (65, [64, 1]), (128, [64, 64]),
                                          (129, [64, 64, 1])])
def test_gated_cells_are_grouped_64_to_an_enable(count, sizes):
    cells = placed(gated("gu_case_gated_1", 1), count)
    enables = fill.group_enables(cells)
    assert [len(enable.placements) for enable in enables] == sizes
    assert [enable.name for enable in enables] == [f"decap_en{index}" for index in range(len(sizes))]


def test_a_plan_of_65_gated_cells_puts_them_on_two_enables(r10):
    # the row cells give 17.5 fF, so 64 gated cells of 10 fF fill, one more than an enable takes with the gated
    # row cell
    rows = fill.read_floor(case("floor_gated.txt"))
    small, large = gated("gu_case_gated_4", 4, 10.0), gated("gu_case_gated_8", 8, 10.0)
    row_cells, placed_ = fill.plan(rows, [large, r10["gu_xdecap_8"]], [small], 650.0)
    assert sum(placement.cell.gated for placement in row_cells + placed_) == 65
    enables = fill.group_enables(row_cells + placed_)
    assert [(enable.name, len(enable.placements)) for enable in enables] == [("decap_en0", 64), ("decap_en1", 1)]
    assert {placement.name for enable in enables for placement in enable.placements} == \
        {placement.name for placement in row_cells + placed_ if placement.cell.gated}


def enables_at(floor_, *spots):
    """One enable of one 4-site gated cell at each (row, site)."""
    cell = gated("gu_case_gated_4", 4)
    return [fill.Enable(f"decap_en{index}", (fill.Placement(f"gucap_fill_{index}", cell, floor_.rows[row], site),))
            for index, (row, site) in enumerate(spots)]


@pytest.mark.parametrize("row, edge, track", [(1, "left", 7820), (2, "left", 11900), (0, "left", 6460),
                                              (1, "right", 8500), (2, "right", 12580)])
def test_an_enable_pin_takes_the_nearest_free_track_on_the_nearer_edge(row, edge, track):
    # pin a blocks the left edge from 8500 to 11220, pin z the right edge from 9180 to 11900
    floor_ = fill.read_floor(case("floor_gated.txt"))
    site = 0 if edge == "left" else 100
    enable, = fill.place_enable_pins(floor_, enables_at(floor_, (row, site)))
    assert (enable.layer, enable.edge, enable.x, enable.y) == ("met3", edge, 0 if edge == "left" else 60000, track)


@pytest.mark.parametrize("bottom, track", [(7820, 6460), (7819, 5780), (5480, 7140), (5481, 7820)])
def test_an_enable_pin_keeps_two_tracks_clear_of_a_pin_above_or_below_and_not_one_less(tmp_path, bottom, track):
    # ROW_0's centre at 6800 lies between the tracks at 6460 and 7140
    path = edited(tmp_path, case("floor_gated.txt"), "pin a met3 0 9710 800 10010",
                  f"pin a met3 0 {bottom} 800 {bottom + 300}")
    floor_ = fill.read_floor(path)
    enable, = fill.place_enable_pins(floor_, enables_at(floor_, (0, 0)))
    assert enable.y == track


def test_enable_pins_keep_two_tracks_from_one_another():
    floor_ = fill.read_floor(case("floor_gated.txt"))
    enables = fill.place_enable_pins(floor_, enables_at(floor_, (0, 0), (0, 10), (0, 20)))
    # the third is kept off the second by two tracks and off pin a by its clearance
    assert [(enable.edge, enable.y) for enable in enables] == [("left", 6460), ("left", 7820), ("left", 11900)]


def test_an_enable_pin_takes_the_other_edge_when_the_nearer_is_full_and_fails_when_both_are(tmp_path):
    wall = "pin wall met3 0 0 800 60000\n"
    path = tmp_path / "floor.txt"
    path.write_text(open(case("floor_gated.txt")).read() + wall)
    floor_ = fill.read_floor(str(path))
    enable, = fill.place_enable_pins(floor_, enables_at(floor_, (0, 0)))
    assert (enable.edge, enable.y) == ("right", 6460)
    path.write_text(open(case("floor_gated.txt")).read() + wall + wall.replace("0 0 800", "59200 0 60000"))
    floor_ = fill.read_floor(str(path))
    with pytest.raises(FillError, match="the pin of decap_en0 can't be placed"):
        fill.place_enable_pins(floor_, enables_at(floor_, (0, 0)))


def test_pins_on_other_layers_or_away_from_the_edge_leave_the_tracks_free(tmp_path):
    path = tmp_path / "floor.txt"
    extra = "pin b met2 0 6000 800 7000\npin c met3 900 6000 1700 7000\n"
    path.write_text(open(case("floor_gated.txt")).read() + extra)
    floor_ = fill.read_floor(str(path))
    enable, = fill.place_enable_pins(floor_, enables_at(floor_, (0, 0)))
    assert enable.y == 6460


@pytest.mark.parametrize("removed, message", [("die 0 0 60000 60000\n", "no die area"),
                                              ("tracks met3 Y 340 88 680\n", "no met3 tracks in y")])
def test_enable_pins_without_a_die_or_tracks_fail(tmp_path, removed, message):
    floor_ = fill.read_floor(edited(tmp_path, case("floor_gated.txt"), removed, ""))
    with pytest.raises(FillError, match=f"{message}, so the pins of decap_en0 and decap_en1 can't be placed"):
        fill.place_enable_pins(floor_, enables_at(floor_, (0, 0), (1, 0)))
    assert fill.place_enable_pins(floor_, []) == []


def test_placements_carry_each_enable_and_its_pin(tmp_path, r10):
    floor_ = fill.read_floor(case("floor_gated.txt"))
    cells = placed(gated("gu_case_gated_4", 4), 65) + placed(r10["gu_xdecap_8"], 1, row=3, prefix="gucap_row")
    enables = fill.place_enable_pins(floor_, fill.group_enables(cells))
    fill.write_placements(str(tmp_path / "places.txt"), cells, enables)
    lines = [line.split() for line in (tmp_path / "places.txt").read_text().splitlines()]
    assert lines[:2] == [["enable", "decap_en0", "met3", "0", "7820", "64"],
                         ["enable", "decap_en1", "met3", "0", "11900", "1"]]
    assert [line[-1] for line in lines[2:]] == ["decap_en0"] * 64 + ["decap_en1", "MX"]
    assert all(len(line) == 7 for line in lines[2:-1]) and len(lines[-1]) == 6


def test_placements_with_a_gated_cell_off_every_enable_or_an_unplaced_pin_fail(tmp_path):
    cells = placed(gated("gu_case_gated_4", 4), 2)
    with pytest.raises(FillError, match=r"gucap_fill_1 \(gu_case_gated_4\) is joined to no enable"):
        fill.write_placements(str(tmp_path / "places.txt"), cells, [fill.join_enable("decap_en0", cells[:1])])
    with pytest.raises(FillError, match="decap_en0 has no pin placed"):
        fill.write_placements(str(tmp_path / "places.txt"), cells, [fill.join_enable("decap_en0", cells)])


def test_report_lists_each_enable_with_its_cell_count(tmp_path, r10):
    floor_ = fill.read_floor(case("floor_gated.txt"))
    cells = placed(gated("gu_case_gated_4", 4), 65)
    enables = fill.place_enable_pins(floor_, fill.group_enables(cells))
    fill.write_report(str(tmp_path / "fill.rpt"), floor_, [], cells, [TT_LIB], 10.0, None, "worst", None, enables)
    section = (tmp_path / "fill.rpt").read_text().split("enables, at most 64 gated cells each\n")[1].splitlines()
    assert section[1].split()[:2] == ["decap_en0", "64"] and section[2].split()[:2] == ["decap_en1", "1"]
    assert "met3 on the left die edge at y 7.820 um" in section[1]
    fill.write_report(str(tmp_path / "none.rpt"), floor_, placed(r10["gu_xdecap_8"], 1), [], [TT_LIB], 0.0, None,
                      "worst")
    assert "enables       none, no gated cell is placed" in (tmp_path / "none.rpt").read_text()


# ----------------------------------------------------------------------
# Floor and drop map
# ----------------------------------------------------------------------

def test_floor_gives_free_site_ranges_and_the_power_net():
    found = fill.read_floor(case("floor.txt"))
    assert [row.free for row in found.rows] == [[(2, 8), (10, 40)], [(1, 20), (24, 40)]]
    assert (found.power, found.supply_v) == ("VDD", 1.8)


@pytest.mark.parametrize("line", ["row ROW_2 0 8160 R0 460 2720", "inst _4_ 0 0 460 x VDD", "inst _4_ 0 0 460 8",
                                  "wire a b", "power VSS 0.0"])
def test_a_garbled_floor_line_fails(tmp_path, line):
    path = tmp_path / "floor.txt"
    path.write_text(open(case("floor.txt")).read() + line + "\n")
    with pytest.raises(FillError, match="can't read"):
        fill.read_floor(str(path))


@pytest.mark.parametrize("x1, fails", [(460, True), (900, True), (901, False)])
def test_an_instance_box_with_x1_not_past_x0_fails_with_its_line(tmp_path, x1, fails):
    path = tmp_path / "floor.txt"
    text = open(case("floor.txt")).read() + f"inst _4_ 900 0 {x1} 2720 VDD\n"
    path.write_text(text)
    if fails:
        with pytest.raises(FillError, match=rf"floor\.txt:{len(text.splitlines())}: instance _4_ has the empty box"):
            fill.read_floor(str(path))
    else:
        assert fill.read_floor(str(path)).instances[-1].box == (900, 0, 901, 2720)


@pytest.mark.parametrize("supply, fails", [("0", True), ("-1.8", True), ("nan", True), ("inf", True),
                                            ("0.001", False)])
def test_a_supply_of_zero_or_below_fails_with_its_line(tmp_path, supply, fails):
    path = edited(tmp_path, case("floor.txt"), "power VDD 1.8", f"power VDD {supply}")
    if fails:
        with pytest.raises(FillError, match=r"floor\.txt:1: the supply of VDD is"):
            fill.read_floor(path)
    else:
        assert fill.read_floor(path).supply_v == 0.001


def test_a_bad_row_names_its_line(tmp_path):
    path = edited(tmp_path, case("floor.txt"), "ROW_1 1380 5440 MX", "ROW_1 1380 5440 R90")
    with pytest.raises(FillError, match=r"floor\.txt:3: row ROW_1 has orientation R90"):
        fill.read_floor(path)


def test_a_power_line_without_pin_names_fails(tmp_path):
    with pytest.raises(FillError, match=r"floor\.txt:1: can't read 'power VDD 1.8'"):
        fill.read_floor(edited(tmp_path, case("floor.txt"), "power VDD 1.8 VPB VPWR", "power VDD 1.8"))


def test_floor_gives_the_die_tracks_and_block_pins():
    found = fill.read_floor(case("floor_gated.txt"))
    assert found.die == (0, 0, 60000, 60000)
    assert found.tracks[("met3", "Y")] == [(340, 88, 680)]
    assert found.block_pins[0] == ("a", "met3", (0, 9710, 800, 10010))
    assert [name for name, _, _ in found.block_pins] == ["a", "z", "clk", "VDD"]


DIE, TRACKS, PIN = "die 0 0 60000 60000", "tracks met3 Y 340 88 680", "pin clk met2 2000 0 2140 485"


@pytest.mark.parametrize("old, new, message", [
    (DIE, "die 0 0 60000", "can't read"), (DIE, f"{DIE}\n{DIE}", "can't read"),
    (DIE, "die 0 0 0 60000", "the die has the empty box"), (DIE, "die 0 0 60000 -1", "the die has the empty box"),
    (TRACKS, "tracks met3 Z 340 88 680", "can't read"), (TRACKS, "tracks met3 Y 340 x 680", "can't read"),
    (TRACKS, "tracks met3 Y 340 0 680", "count 0"), (TRACKS, "tracks met3 Y 340 88 0", "step 0"),
    (PIN, "pin clk met2 2000 0 2140", "can't read"), (PIN, "pin clk met2 2140 0 2000 485", "pin clk has the empty box"),
])
def test_a_garbled_die_tracks_or_pin_line_fails_with_its_line(tmp_path, old, new, message):
    path = edited(tmp_path, case("floor_gated.txt"), old, new)
    number = max(index for index, line in enumerate(open(path).read().splitlines(), 1) if line == new.split("\n")[-1])
    with pytest.raises(FillError, match=rf"floor_gated\.txt:{number}: .*{message}"):
        fill.read_floor(path)


def test_a_missing_or_empty_floor_or_power_line_fails(tmp_path):
    with pytest.raises(FillError):
        fill.read_floor(str(tmp_path / "none.txt"))
    (tmp_path / "empty.txt").write_text("power VDD 1.8 VPWR\n")
    with pytest.raises(FillError, match="no rows"):
        fill.read_floor(str(tmp_path / "empty.txt"))
    (tmp_path / "unpowered.txt").write_text("row ROW_0 0 0 R0 460 2720 16\n")
    with pytest.raises(FillError, match="no power line"):
        fill.read_floor(str(tmp_path / "unpowered.txt"))


@pytest.mark.parametrize("orient, sites, fails", [("R0", 1, False), ("MX", 1, False), ("R180", 1, True),
                                                  ("MY", 1, True), ("R0", 0, True)])
def test_row_orientation_and_site_count_just_past_their_limits(tmp_path, orient, sites, fails):
    path = tmp_path / "floor.txt"
    path.write_text(f"power VDD 1.8 VPWR\nrow ROW_0 0 0 {orient} 460 2720 {sites}\n")
    if fails:
        with pytest.raises(FillError, match="orientation"):
            fill.read_floor(str(path))
    else:
        assert fill.read_floor(str(path)).rows[0].free == [(0, 1)]


def test_drop_map_takes_the_lowest_voltage_of_an_instance_in_either_order(tmp_path):
    found = fill.read_floor(case("floor.txt"))
    lines = open(case("voltages.csv")).read().splitlines()
    for extra in (["_3_,VPB,li1,11.5,5.44,1.797000"], ["_3_,VPB,li1,11.5,5.44,1.799000"]):
        for order in (lines + extra, lines[:1] + extra + lines[1:]):
            (tmp_path / "v.csv").write_text("\n".join(order) + "\n")
            voltages = fill.read_voltages(str(tmp_path / "v.csv"), found)
            assert voltages["_3_"] == min(1.798, float(extra[0].split(",")[-1]))


@pytest.mark.parametrize("old, new, message", [
    ("Instance,Terminal", "Name,Terminal", "header"),
    ("_2_,VPWR,li1,5.3300,4.0800,1.799500", "_2_,VPWR,li1,5.3300,4.0800,volts", "not a number"),
    ("_2_,VPWR,li1,5.3300,4.0800,1.799500", "_2_,VPWR,li1,5.3300", "can't read"),
    ("_2_,VPWR", "_9_,VPWR", "not an instance of the floor"),
    ("_2_,VPWR,li1,5.3300,4.0800,1.799500\n", "", "no voltage for 1 instances on VDD, _2_"),
])
def test_a_garbled_or_incomplete_voltage_file_fails(tmp_path, old, new, message):
    found = fill.read_floor(case("floor.txt"))
    with pytest.raises(FillError, match=message):
        fill.read_voltages(edited(tmp_path, case("voltages.csv"), old, new), found)


@pytest.mark.parametrize("voltage, fails", [("-0.000001", True), ("0.000000", False), ("1.800000", False),
                                             ("1.800001", True)])
def test_a_voltage_outside_ground_and_the_supply_fails_with_its_line(tmp_path, voltage, fails):
    path = edited(tmp_path, case("voltages.csv"), "_2_,VPWR,li1,5.3300,4.0800,1.799500",
                  f"_2_,VPWR,li1,5.3300,4.0800,{voltage}")
    found = fill.read_floor(case("floor.txt"))
    if fails:
        with pytest.raises(FillError, match=rf"voltages\.csv:3: _2_ is at {float(voltage):g} V, outside 0 V"):
            fill.read_voltages(path, found)
    else:
        assert fill.read_voltages(path, found)["_2_"] == float(voltage)


def test_a_voltage_file_of_the_ground_net_fails_with_its_line(tmp_path):
    lines = open(case("voltages.csv")).read().splitlines()
    ground = [lines[0]] + [line.replace(",VPWR,", ",VGND,").replace(",1.79", ",0.00").replace(",1.80", ",0.00")
                           for line in lines[1:]]
    (tmp_path / "ground.csv").write_text("\n".join(ground) + "\n")
    with pytest.raises(FillError, match=r"ground\.csv:2: VGND of _1_ is not a power pin on VDD \(VPB, VPWR\)"):
        fill.read_voltages(str(tmp_path / "ground.csv"), fill.read_floor(case("floor.txt")))


def test_a_missing_voltage_file_fails(tmp_path):
    with pytest.raises(FillError, match="can't read"):
        fill.read_voltages(str(tmp_path / "none.csv"), fill.read_floor(case("floor.txt")))


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("gu_ceff_1ghz_ff : 3.6;", "", "has no gu_ceff_1ghz_ff"),
    ("gu_vox_100ps_v : 3.80;", "", "has no gu_vox_100ps_v"),
    ("gu_vox_1ns_v : 4.29;", "", "has no gu_vox_1ns_v"),
    ("gu_vox_10ns_v : 4.30;", "", "has no gu_vox_10ns_v"),
    ("gu_vox_peak_v : 4.30;", "", "has no gu_vox_peak_v"),
    ("gu_vox_peak_v : 4.30;", "gu_vox_peak_v : 4.20;", "not the highest"),
    ("gu_ceff_ff : 30.4;", "gu_ceff_ff : 30.4x;", "not a number"),
    ("area : 10.0096;", "area : 10.2;", "no whole number of sites"),
    ("pg_pin (VPWR) { pg_type : primary_power; }\n        pg_pin (VGND) { pg_type : primary_ground; }\n    }\n"
     "    cell (gu_xdecap_lc_8)",
     "pin (Ctrl) { direction : input; }\n    }\n    cell (gu_xdecap_lc_8)", "signal pin"),
])
def test_a_missing_or_garbled_liberty_attribute_fails(tmp_path, old, new, message):
    with pytest.raises(FillError, match=message):
        fill.read_liberty(edited(tmp_path, TT_LIB, old, new), "tt", NAMES, DECAPS)


@pytest.mark.parametrize("attribute", NQS_ATTRIBUTES)
def test_a_liberty_cell_without_one_nqs_figure_fails_with_its_name(tmp_path, attribute):
    text = open(SS_LIB).read()
    start = text.index("cell (gu_xdecap_lc_8)")
    found = re.compile(rf"^        {attribute} : [^;]+;\n", re.MULTILINE).search(text, start)
    (tmp_path / "gucap_ss.lib").write_text(text[:found.start()] + text[found.end():])
    line = text.count("\n", 0, start) + 1
    with pytest.raises(FillError, match=rf"gucap_ss\.lib:{line}: gu_xdecap_lc_8 has no {attribute}$"):
        fill.read_liberty(str(tmp_path / "gucap_ss.lib"), "ss", NAMES, DECAPS)


def test_sites_tolerance_just_past_its_limit(tmp_path):
    inside = f"{(8 + 0.9e-3) * fill.SITE_AREA:.6f}"
    outside = f"{(8 + 1.1e-3) * fill.SITE_AREA:.6f}"
    assert fill.read_liberty(edited(tmp_path, TT_LIB, "area : 10.0096;", f"area : {inside};"),
                             "tt", NAMES, DECAPS)["gu_xdecap_8"]["tt"][0] == 8
    with pytest.raises(FillError, match="no whole number of sites"):
        fill.read_liberty(edited(tmp_path, TT_LIB, "area : 10.0096;", f"area : {outside};"), "tt", NAMES, DECAPS)


@pytest.mark.parametrize("sites, fails", [(0.0, True), (0.9e-3, True), (1 - 0.9e-3, False), (1.0, False)])
def test_sites_just_past_the_least_whole_site(sites, fails):
    if fails:
        with pytest.raises(FillError, match="no whole number of sites"):
            fill._sites("gu_case", sites * fill.SITE_AREA, "case")
    else:
        assert fill._sites("gu_case", sites * fill.SITE_AREA, "case") == 1


def test_a_repeated_liberty_cell_group_fails_with_both_lines(tmp_path):
    text = open(TT_LIB).read()
    group = text[text.index("    cell (gu_xdecap_4)"):text.rindex("}")]
    path = tmp_path / "repeated.lib"
    path.write_text(text[:text.rindex("}")] + group + "}\n")
    with pytest.raises(FillError, match=r"repeated\.lib:\d+: cell gu_xdecap_4 is defined again \(first at line \d+\)"):
        fill.read_liberty(str(path), "tt", NAMES, DECAPS)


def test_a_liberty_file_of_another_corner_fails_with_its_line():
    with pytest.raises(FillError, match=r"gucap_ss\.lib:\d+: nom_voltage is 1.6, not the 1.8 of its corner"):
        fill.read_liberty(SS_LIB, "tt", NAMES, DECAPS, CONDITIONS["tt"])
    with pytest.raises(FillError, match=r"gucap_tt\.lib:\d+: nom_voltage is 1.8, not the 1.6 of its corner"):
        fill.read_liberty(TT_LIB, "ss", NAMES, DECAPS, CONDITIONS["ss"])


def test_a_kit_cell_in_a_gucap_liberty_file_fails(tmp_path):
    path = edited(tmp_path, TT_LIB, "cell (gu_xdecap_4)", "cell (sky130_fd_sc_hd__decap_4)")
    with pytest.raises(FillError, match=r"gucap_tt\.lib:\d+: sky130_fd_sc_hd__decap_4 is a kit cell"):
        fill.read_liberty(path, "tt", ["gu_fill_3", "gu_xdecap_8"], ["gu_xdecap_8"])


def test_a_missing_liberty_file_or_cell_fails(tmp_path):
    with pytest.raises(FillError, match="can't read"):
        fill.read_liberty(str(tmp_path / "none.lib"), "tt", NAMES, DECAPS)
    with pytest.raises(FillError, match="no cell gu_xdecap_16"):
        fill.read_liberty(TT_LIB, "tt", NAMES + ["gu_xdecap_16"], DECAPS)


def test_the_characterisation_liberty_carries_every_figure_the_step_reads(tmp_path):
    corner = characterise.Corner("ss", "ss", 1.6, 100)
    shipped = {"ceff_ac_ff": 25.2, "ceff_1g_ff": 8.97, "reff_ohm": 9000.0,
               "vox_100ps_v": 3.51, "vox_1ns_v": 4.31, "vox_10ns_v": 4.32, "vox_peak_v": 4.32}
    nqs = {"ceff_ac_nqs_ff": 25.0, "ceff_1g_nqs_ff": 7.9, "reff_nqs_ohm": 9900.0,
           "vox_100ps_nqs_v": 3.68, "vox_1ns_nqs_v": 4.77, "vox_10ns_nqs_v": 4.46, "vox_peak_nqs_v": 4.77}
    figures = {"gu_xdecap_8": {"area_um2": 10.0096, "leak_a": 1e-15, **shipped, **nqs},
               "gu_fill_3": {"area_um2": 3.7536, "leak_a": 1e-15, "ceff_ac_ff": 0.92, "ceff_1g_ff": 0.92,
                             "ceff_ac_nqs_ff": 0.92, "ceff_1g_nqs_ff": 0.92}}
    path = tmp_path / "gucap__ss_100C_1v60.lib"
    path.write_text(characterise.liberty(corner, figures))
    found = fill.read_liberty(str(path), "ss", ["gu_fill_3", "gu_xdecap_8"], ["gu_xdecap_8"], (1.6, 100.0))
    assert found["gu_xdecap_8"] == {"ss": (8, 10.0096, Figures(25.2, 8.97, (3.51, 4.31, 4.32, 4.32))),
                                    "ss nqs": (8, 10.0096, Figures(25.0, 7.9, (3.68, 4.77, 4.46, 4.77)))}
    assert [figures.vox for _, _, figures in found["gu_fill_3"].values()] == [None, None]


def test_a_gated_cell_with_ctrl_as_its_only_input_is_read():
    found = fill.read_liberty(TT_LIB, "tt", GATED, GATED, CONDITIONS["tt"], GATED)
    assert found["gu_gdecap_12"]["tt nqs"] == (12, 15.0144, Figures(39.8, 12.2, (3.55, 4.30, 4.25, 4.30)))
    assert found["gu_gdecap_24"]["tt"][:2] == (24, 30.0288)


CTRL = "pin (Ctrl) { direction : input; capacitance : 0.0021;"


@pytest.mark.parametrize("new, message", [
    ("pin (Ctrl) { direction : output; capacitance : 0.0021;", "the signal pin Ctrl (output), and the fill step joins "
                                                                "only the input Ctrl"),
    ("pin (En) { direction : input; capacitance : 0.0021;", "the signal pin En (input)"),
    ("pin (Y) { direction : output; }\n        " + CTRL, "the signal pin Y (output)"),
    ("pin (Ctrl) { capacitance : 0.0021;", "the signal pin Ctrl (no direction)"),
    ("bus (Ctrl) { direction : input; capacitance : 0.0021;", "the signal bus Ctrl (input)"),
    (CTRL + " }\n        " + CTRL, "a gated cell with 2 input pins Ctrl, not one"),
])
def test_a_gated_cell_with_any_other_signal_pin_fails_naming_the_cell_and_file(tmp_path, new, message):
    text = open(TT_LIB).read()
    line = text.count("\n", 0, text.index("cell (gu_gdecap_12)")) + 1
    path = edited(tmp_path, TT_LIB, CTRL, new)
    with pytest.raises(FillError, match=rf"gucap_tt\.lib:{line}: gu_gdecap_12 (has|is) {re.escape(message)}"):
        fill.read_liberty(path, "tt", GATED, GATED, gated=GATED)


def test_a_gated_cell_without_its_ctrl_pin_fails(tmp_path):
    text = open(TT_LIB).read()
    start = text.index(CTRL)
    path = tmp_path / "gucap_tt.lib"
    path.write_text(text[:start] + text[text.index("}", start) + 1:])
    with pytest.raises(FillError, match=r"gu_gdecap_12 is a gated cell with 0 input pins Ctrl, not one"):
        fill.read_liberty(str(path), "tt", GATED, GATED, gated=GATED)


def test_a_ctrl_pin_on_a_cell_that_is_not_gated_fails():
    with pytest.raises(FillError, match=r"gucap_tt\.lib:\d+: gu_gdecap_24 has the signal pin Ctrl, which the fill "
                                        "step joins to a net only on a gated cell"):
        fill.read_liberty(TT_LIB, "tt", GATED, GATED, gated=["gu_gdecap_12"])


def test_the_characterisation_liberty_of_a_gated_cell_is_read_with_its_ctrl_pin(tmp_path):
    corner = characterise.Corner("tt", "tt", 1.8, 25)
    figures = {"area_um2": 15.0144, "leak_a": 1e-12, "ceff_ac_ff": 40.0, "ceff_1g_ff": 13.0, "reff_ohm": 900.0,
               "vox_100ps_v": 3.4, "vox_1ns_v": 4.15, "vox_10ns_v": 4.2, "vox_peak_v": 4.2,
               "ceff_ac_nqs_ff": 39.8, "ceff_1g_nqs_ff": 12.2, "reff_nqs_ohm": 950.0,
               "vox_100ps_nqs_v": 3.55, "vox_1ns_nqs_v": 4.3, "vox_10ns_nqs_v": 4.25, "vox_peak_nqs_v": 4.3,
               **dict.fromkeys(characterise.CTRL_FIGURES, 1.0)}
    path = tmp_path / "gucap__tt_025C_1v80.lib"
    path.write_text(characterise.liberty(corner, {"gu_gdecap_12": figures}))
    found = fill.read_liberty(str(path), "tt", ["gu_gdecap_12"], ["gu_gdecap_12"], (1.8, 25.0), ["gu_gdecap_12"])
    assert found["gu_gdecap_12"]["tt"] == (12, 15.0144, Figures(40.0, 13.0, (3.4, 4.15, 4.2, 4.2)))


# ----------------------------------------------------------------------
# Cell table
# ----------------------------------------------------------------------

def test_table_gives_every_kit_width_at_each_corner():
    kit, conditions = fill.read_table(TABLE, ["tt", "ss"])
    assert sorted(kit) == sorted(fill.KIT_DECAPS)
    assert all(tuple(kit[name]) == VIEWS for name in kit)
    assert kit["sky130_fd_sc_hd__decap_8"]["tt"][2].ceff_1g_ff == 34.81
    assert kit["sky130_fd_sc_hd__decap_8"]["ss nqs"][2] == Figures(34.1, 28.4, (4.2, 4.2, 4.2, 4.2))
    assert kit["sky130_fd_sc_hd__decap_6"]["ss"][0] == 6
    assert conditions == CONDITIONS


@pytest.mark.parametrize("removed", fill.KIT_DECAPS)
def test_a_table_without_a_kit_row_fails_naming_the_cell(tmp_path, removed):
    lines = open(TABLE).read().splitlines()
    kept = [line for line in lines if not line.startswith(f"{removed},tt,")]
    (tmp_path / "cells.csv").write_text("\n".join(kept) + "\n")
    with pytest.raises(FillError, match=rf"cells\.csv: no row of the kit candidate {removed} at corner tt"):
        fill.read_table(str(tmp_path / "cells.csv"), ["tt", "ss"])


def test_a_repeated_kit_row_fails_with_both_lines_even_with_a_lower_peak(tmp_path):
    lines = open(TABLE).read().splitlines()
    first = next(number for number, line in enumerate(lines, 1) if line.startswith("sky130_fd_sc_hd__decap_4,tt,"))
    lower = lines[first - 1].replace("4.2,4.2,4.2,4.2", "3.9,3.9,3.9,3.9")
    (tmp_path / "cells.csv").write_text("\n".join(lines + [lower]) + "\n")
    with pytest.raises(FillError, match=rf"cells\.csv:{len(lines) + 1}: sky130_fd_sc_hd__decap_4 at corner tt "
                                        rf"is repeated \(first at line {first}\)"):
        fill.read_table(str(tmp_path / "cells.csv"), ["tt", "ss"])


def test_a_table_without_a_column_or_with_a_ragged_row_fails(tmp_path):
    text = open(TABLE).read()
    (tmp_path / "no_column.csv").write_text(text.replace("vox_10ns_v", "vox_v"))
    with pytest.raises(FillError, match=r"no_column\.csv: the cell table has no column vox_10ns_v$"):
        fill.read_table(str(tmp_path / "no_column.csv"), ["tt"])
    (tmp_path / "ragged.csv").write_text(text.replace("4.2,4.2,4.2,4.2\n", "4.2,4.2\n", 1))
    with pytest.raises(FillError, match=r"ragged\.csv:4: the row has"):
        fill.read_table(str(tmp_path / "ragged.csv"), ["tt"])


@pytest.mark.parametrize("column", NQS_COLUMNS)
def test_a_table_without_one_nqs_figure_fails_with_its_name(tmp_path, column):
    lines = open(TABLE).read().splitlines()
    index = lines[1].split(",").index(column)

    def rewritten(line, kept):
        values = line.split(",")
        return ",".join(values[:index] + kept + values[index + 1:])

    # the column gone, then one value gone from the row of decap_6 at tt (line 6)
    (tmp_path / "no_column.csv").write_text("\n".join(lines[:1] + [rewritten(line, []) for line in lines[1:]]))
    with pytest.raises(FillError, match=rf"no_column\.csv: the cell table has no column {column}$"):
        fill.read_table(str(tmp_path / "no_column.csv"), ["tt", "ss"])
    (tmp_path / "no_value.csv").write_text("\n".join(lines[:5] + [rewritten(lines[5], [""])] + lines[6:]))
    with pytest.raises(FillError, match=rf"no_value\.csv:6: {column} of sky130_fd_sc_hd__decap_6 is ''"):
        fill.read_table(str(tmp_path / "no_value.csv"), ["tt", "ss"])


def test_a_blank_line_in_the_table_fails_with_its_line(tmp_path):
    lines = open(TABLE).read().splitlines()
    (tmp_path / "cells.csv").write_text("\n".join(lines[:4] + [""] + lines[4:]) + "\n")
    with pytest.raises(FillError, match=r"cells\.csv:5: blank line in the cell table"):
        fill.read_table(str(tmp_path / "cells.csv"), ["tt", "ss"])


def test_a_table_with_no_row_at_a_corner_fails():
    with pytest.raises(FillError, match="no row of the kit candidate .* at corner ff"):
        fill.read_table(TABLE, ["tt", "ff"])


def test_a_table_row_at_other_conditions_than_its_corner_fails(tmp_path):
    path = edited(tmp_path, TABLE, "sky130_fd_sc_hd__decap_3,tt,1.8,25", "sky130_fd_sc_hd__decap_3,tt,1.6,100")
    with pytest.raises(FillError, match="not at the conditions of corner tt"):
        fill.read_table(path, ["tt"])


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def arguments(tmp_path, target, *extra, floor_name="floor.txt", voltages="voltages.csv", names=NAMES):
    return ["--floor", case(floor_name), "--voltages", case(voltages),
            "--liberty", f"tt={TT_LIB}", f"ss={SS_LIB}", "--table", TABLE, "--cells", *names,
            "--target-ff", str(target), "--vox-max", "4.15", "--vox-hold", "100ps",
            "--placements", str(tmp_path / "places.txt"), "--report", str(tmp_path / "fill.rpt"), *extra]


def test_command_writes_placements_and_a_report_in_sections(tmp_path):
    assert fill.main(arguments(tmp_path, 40.0)) == 0
    report = (tmp_path / "fill.rpt").read_text()
    assert os.path.relpath(TT_LIB) in report and os.path.relpath(TABLE) in report
    assert f"4.150 V, peak oxide voltage under {pulse_text()} held {PULSE_HOLD_NAMES['100ps']}, each cell at the " \
           "highest of tt, tt nqs, ss and ss nqs" in report
    assert "each cell counted at the lowest of tt, tt nqs, ss and ss nqs" in report
    rows, placed = report.split("row cells")[1].split("fill under the bound")
    assert "gu_fill_3" in rows and "gu_fill_3" not in placed.split("block")[0]
    assert "sky130" not in placed
    lines = (tmp_path / "places.txt").read_text().splitlines()
    assert all(line.split()[0] == "place" and len(line.split()) == 6 for line in lines)


def test_command_runs_from_a_folder_that_holds_a_gucap_folder(tmp_path):
    # a clone's parent folder: its gucap/cells/ must not hide the package
    (tmp_path / "gucap" / "cells").mkdir(parents=True)
    script = os.path.join(os.path.dirname(sys.executable), "gucap-fill")
    result = subprocess.run([script, *arguments(tmp_path, 40.0)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "fill.rpt").is_file()


def test_command_fails_with_its_reason_on_the_last_line(tmp_path, capsys):
    assert fill.main(arguments(tmp_path, 1e6)) == 1
    assert capsys.readouterr().err.splitlines()[-1].startswith("gucap fill: the target of 1000000.0 fF")
    args = arguments(tmp_path, 10.0)
    args[args.index("gu_fill_3")] = "nokit_decap_8"
    assert fill.main(args) == 1
    assert "no gucap cell" in capsys.readouterr().err
    args = arguments(tmp_path, 10.0)
    args[args.index(f"ss={SS_LIB}")] = f"tt={SS_LIB}"
    assert fill.main(args) == 1
    assert "a corner is given twice" in capsys.readouterr().err


def test_report_totals_of_the_four_views_equal_a_hand_sum(tmp_path, r10):
    # two gu_xdecap_8 of 10.0096 um2, each counted at its 7.5 fF in ss nqs and at its 4.83 V in tt nqs
    totals = {"tt": ["60.8", "21.6"], "tt nqs": ["60.6", "20.2"], "ss": ["60.0", "15.6"], "ss nqs": ["59.8", "15.0"]}
    rows, drops = floor("floor_16.txt", "voltages_none.csv")
    row_cells, placed = fill.plan(rows, [], [r10["gu_xdecap_8"]], 15.0, drops=drops)
    fill.write_report(str(tmp_path / "fill.rpt"), rows, row_cells, placed, [TT_LIB], 15.0, None, "worst", drops)
    text = (tmp_path / "fill.rpt").read_text()

    section = text.split("fill under the bound")[1].split("\n\n")[0].splitlines()
    head = [f"C {frequency} {view}" for view in VIEWS for frequency in ("10M", "1G")]
    assert re.findall(r"C 1?0?[MG] \w+(?: nqs)?", section[1]) == head
    assert section[-1].split() == ["total", "2", *sum(totals.values(), []), "15.0", "20.02", "4.830"]

    block = text.split("\nblock")[1].split("\n\n")[0].splitlines()
    assert block[0].split() == ["C", "10", "MHz", "C", "1", "GHz"]
    assert [line[:28].strip() for line in block[1:5]] == list(VIEWS)
    for line in block[1:5]:
        assert line[28:].split() == [totals[line[:28].strip()][0], "fF", totals[line[:28].strip()][1], "fF"]
    assert block[5].split() == ["counted", "15.0", "fF"]


def test_command_places_the_pair_and_names_its_rows_in_the_row_cells(tmp_path):
    names = NAMES + [LOWER, UPPER]
    assert fill.main(arguments(tmp_path, 60.0, floor_name="floor_drop.txt", voltages="voltages_left.csv",
                               names=names)) == 0
    report = (tmp_path / "fill.rpt").read_text()
    rows = report.split("row cells")[1].split("fill under the bound")[0]
    assert UPPER in rows and LOWER in rows
    assert f"{UPPER} above {LOWER} across the VGND rail of ROW_2/ROW_1 (gucap_row_0, gucap_row_1)" in rows
    lines = [line.split() for line in (tmp_path / "places.txt").read_text().splitlines()]
    assert all(len(line) == 6 and line[0] == "place" for line in lines)
    assert lines[0][1:] == ["gucap_row_0", UPPER, lines[1][3], "5440", "R0"]
    assert lines[1][1:] == ["gucap_row_1", LOWER, lines[0][3], "2720", "MX"]


def test_command_places_both_gated_cells_as_row_cells_and_joins_each_to_an_enable(tmp_path):
    assert fill.main(arguments(tmp_path, 40.0, floor_name="floor_gated.txt", voltages="voltages_none.csv",
                               names=NAMES + GATED)) == 0
    report = (tmp_path / "fill.rpt").read_text()
    rows = report.split("row cells")[1].split("fill under the bound")[0]
    assert all(re.search(rf"^{name} +1 ", rows, re.MULTILINE) for name in GATED)
    lines = [line.split() for line in (tmp_path / "places.txt").read_text().splitlines()]
    enables = {line[1]: int(line[5]) for line in lines if line[0] == "enable"}
    joined = [line[6] for line in lines if line[0] == "place" and line[2] in GATED]
    assert len(joined) >= 2 and enables == {"decap_en0": len(joined)} and set(joined) == {"decap_en0"}
    assert all(len(line) == 6 for line in lines if line[0] == "place" and line[2] not in GATED)
    assert re.search(rf"^decap_en0 +{len(joined)}  met3 on the left die edge", report, re.MULTILINE)


def test_gated_cells_are_ranked_and_counted_as_the_decaps_are(tmp_path):
    args = argparse.Namespace(cells=NAMES + GATED, liberty=[("tt", TT_LIB), ("ss", SS_LIB)], table=TABLE)
    row_cells, candidates = fill.load(args)
    found = {cell.name: cell for cell in candidates}
    assert [found[name].gated for name in GATED] == [True, True]
    assert not any(cell.gated for cell in candidates if cell.name not in GATED)
    assert found["gu_gdecap_12"].ceff_1g_ff == 10.0 and found["gu_gdecap_24"].vox("100ps") == 3.45
    ranked = [cell.name for cell in fill.rank(candidates, 4.15, "100ps")]
    assert ranked.index("gu_gdecap_12") < ranked.index("gu_gdecap_24")
    assert [cell.name for cell in row_cells] == NAMES + GATED


def test_command_fails_on_a_floor_without_a_die_when_a_gated_cell_is_placed(tmp_path, capsys):
    floor_ = edited(tmp_path, case("floor_gated.txt"), "die 0 0 60000 60000\n", "")
    assert fill.main(arguments(tmp_path, 10.0, floor_name=floor_, voltages="voltages_none.csv",
                               names=NAMES + GATED)) == 1
    assert capsys.readouterr().err.splitlines()[-1] == "gucap fill: the floor gives no die area, so the pins of " \
                                                       "decap_en0 can't be placed"
    assert not (tmp_path / "places.txt").exists()


def test_a_cell_whose_plan_has_another_input_fails(monkeypatch):
    monkeypatch.setattr(fill.cells, "enabled_inputs",
                        lambda plan: {"Sleep": "vgnd"} if plan.name == "gu_gdecap_24" else {})
    args = argparse.Namespace(cells=NAMES + GATED, liberty=[("tt", TT_LIB), ("ss", SS_LIB)], table=TABLE)
    with pytest.raises(FillError, match="gu_gdecap_24 has the inputs Sleep, and the fill step joins only Ctrl"):
        fill.load(args)


def test_command_fails_naming_the_pair_where_no_vgnd_rail_is_shared(tmp_path, capsys):
    # floor.txt holds an MX row above an R0 row, which share VPWR only
    assert fill.main(arguments(tmp_path, 10.0, names=NAMES + [UPPER, LOWER])) == 1
    last = capsys.readouterr().err.splitlines()[-1]
    assert last.startswith(f"gucap fill: no MX row and the R0 row above it have free sites at the same x for {UPPER}")
    assert "larger core (lower CORE_UTILIZATION)" in last


def test_command_fails_when_a_liberty_file_lacks_the_lower_cell(tmp_path, capsys):
    args = arguments(tmp_path, 10.0, floor_name="floor_drop.txt", voltages="voltages_left.csv",
                     names=NAMES + [UPPER, LOWER])
    args[args.index(f"ss={SS_LIB}")] = "ss=" + edited(tmp_path, SS_LIB, f"cell ({LOWER})", "cell (gu_case_other)")
    assert fill.main(args) == 1
    assert f"no cell {LOWER}" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Scale
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def gcd():
    found = fill.read_floor(case("gcd_floor.txt"))
    return found, fill.read_voltages(case("gcd_voltages.csv"), found)


def tiled(floor_and_voltages, count):
    floor_, voltages = floor_and_voltages
    rows, instances, tiled_voltages = fillbench.tile(floor_, voltages, count, count)
    return fill.build_floor(floor_.power, floor_.supply_v, rows, instances, floor_.pins), tiled_voltages


def all_pairs(gaps):
    """Every pair of gaps across a shared VGND rail that overlaps in x, tested one against another."""
    found = set()
    for lower_index, (below, start, end) in enumerate(gaps):
        for upper_index, (above, above_start, above_end) in enumerate(gaps):
            if fill.shares_vgnd(above, below) and \
                    min(above.x + above_end * above.site_width, below.x + end * below.site_width) > \
                    max(above.x + above_start * above.site_width, below.x + start * below.site_width):
                found.add((upper_index, lower_index))
    return found


def test_tile_joins_the_rows_of_copies_side_by_side_and_stacks_them():
    floor_ = fill.read_floor(case("floor_near.txt"))
    voltages = fill.read_voltages(case("voltages_near_a.csv"), floor_)
    rows, instances, tiled_voltages = fillbench.tile(floor_, voltages, 2, 3)
    assert len(rows) == 6 and {row.sites for row in rows} == {200}
    assert [row.orient for row in sorted(rows, key=lambda row: row.y)] == ["R0", "MX"] * 3
    assert len(instances) == 18 and len(tiled_voltages) == 18
    moved = next(instance for instance in instances if instance.name == "c_1_2")
    assert moved.box == (45540 + 46000, 2 * 5440, 46000 + 46000, 2720 + 2 * 5440)
    assert tiled_voltages["c_1_2"] == voltages["c"]
    built = fill.build_floor("VDD", 1.8, rows, instances, ("VPWR",))
    assert built.rows[0].free == [(1, 4), (5, 99), (101, 104), (105, 199)]


@pytest.mark.parametrize("name, across, up, message", [("floor_flipped.txt", 2, 2, "differ in origin"),
                                                        ("floor_near.txt", 0, 1, "0 x 1")])
def test_tile_of_rows_that_can_not_be_joined_or_of_no_copy_fails(name, across, up, message):
    floor_ = fill.read_floor(case(name))
    with pytest.raises(FillError, match=message):
        fillbench.tile(floor_, {}, across, up)


@pytest.mark.parametrize("count", [1, 2])
def test_merged_pair_search_finds_every_overlap_of_the_all_pairs_search(gcd, count):
    found, _ = tiled(gcd, count)
    gaps = [(row, start, end) for row in found.rows for start, end in row.free]
    pairs, tests = fill.overlapping_gaps(gaps)
    assert set(pairs) == all_pairs(gaps) and len(pairs) == len(set(pairs))
    assert tests <= len(gaps)


def test_pair_tests_on_the_8_by_8_tile_stay_within_one_a_gap(gcd):
    found, voltages = tiled(gcd, 8)
    gaps = sum(len(row.free) for row in found.rows)
    assert len(found.instances) == 64 * len(gcd[0].instances)
    assert fill.pair_tests(found) <= fill.PAIR_TESTS_PER_GAP * gaps
    row_cells, candidates = fillbench.candidates()
    rows, placed = fill.plan(found, row_cells, candidates, 64 * fillbench.TARGET_FF, fillbench.VOX_MAX_V,
                             fillbench.VOX_HOLD, fill.DropMap(found, voltages))
    assert fill.stacked_pair(rows) and len(placed) > 64 * 100


@pytest.mark.parametrize("extra, fails", [(0, False), (1, True)])
def test_pair_tests_just_past_the_bound_fail(extra, fails):
    tests = fill.PAIR_TESTS_PER_GAP * 100 + extra
    if fails:
        with pytest.raises(FillError, match=f"tested {tests} gap pairs for 100 gaps"):
            fill.check_pair_tests(tests, 100)
    else:
        fill.check_pair_tests(tests, 100)


def test_bench_plans_the_cells_of_the_committed_liberty_files_and_refuses_a_mismatch(tmp_path):
    (tmp_path / "lib").mkdir()
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "cells.csv").write_text(open(TABLE).read())
    (tmp_path / "lib" / "gucap__tt_025C_1v80.lib").write_text(open(TT_LIB).read())
    (tmp_path / "lib" / "gucap__ss_100C_1v60.lib").write_text(open(SS_LIB).read())
    row_cells, _ = fillbench.candidates(str(tmp_path))
    held = NAMES + [UPPER, LOWER] + GATED
    assert [cell.name for cell in row_cells] == [name for name in fill.cells.CELLS if name in held]
    (tmp_path / "lib" / "gucap__ss_100C_1v60.lib").write_text(open(SS_LIB).read().replace("gu_gdecap_24", "gu_case"))
    with pytest.raises(FillError, match="the committed Liberty files hold different cells: gu_case, gu_gdecap_24"):
        fillbench.candidates(str(tmp_path))


def test_bench_prints_each_tile_over_one_copy(monkeypatch, capsys):
    monkeypatch.setattr(fillbench, "TILES", (1, 2))
    monkeypatch.setattr(fillbench, "REPEATS", 1)
    assert fillbench.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split()[-5:] == ["seconds", "over", "1", "x", "1"]
    assert [line.split()[:3] for line in lines[1:]] == [["1", "x", "1"], ["2", "x", "2"]]
    assert lines[1].split()[-1] == "1.0"
