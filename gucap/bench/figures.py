# ======================================================================
# figures.py  figures of one cell against its kit fill
# ======================================================================

import os

from gucap.bench.netlist import BenchError, fill_dut
from gucap.bench.smallsignal import measure_ac, measure_leakage, measure_step
from gucap.bench.transient import (PULSE_HOLDS, VOX_KEYS, WORST_HOLD, measure_droop, measure_ramp,
                                   measure_stress_holds, switched_capacitance)

DROOP_LOAD = 0.1                # share of the kit fill's C_eff
RAMP_FIGURES = ("ramp_slope_a_per_s", "ramp_cavg_ff")
SWITCHED_FIGURES = ("droop_csw_ff", "droop_csw_ratio")
UNITS = ("_a_per_s", "_ohm", "_pct", "_ff", "_mv", "_ps", "_na", "_v")


def charge_key(key, charge):
    """A figure's name under a charge model, as ceff_1g_nqs_ff for ceff_1g_ff under nqs."""
    if charge == "shipped":
        return key
    unit = next((unit for unit in UNITS if key.endswith(unit)), "")
    return f"{key[:len(key) - len(unit)]}_{charge}{unit}"


def agree_pct(step_ff, ac_ff):
    if ac_ff <= 0:
        raise BenchError(f"C_eff at 10 MHz is {ac_ff:.4g} fF, so the step can't be compared with it")
    return abs(step_ff - ac_ff) / ac_ff * 100


def density_ratio(cell, fill, cell_area, fill_area):
    """The lower of the 10 MHz and 1 GHz ratios of C_eff per um2 to the kit fill's."""
    ratios = []
    for key in ("ceff_ac_ff", "ceff_1g_ff"):
        if fill[key] <= 0:
            raise BenchError(f"the kit fill's {key} is {fill[key]:.4g} fF")
        ratios.append((cell[key] / cell_area) / (fill[key] / fill_area))
    return min(ratios)


def stress_ratio(cell_peak, fill_peak):
    """Above 1 where the cell stresses its oxide more than the kit fill."""
    if fill_peak <= 0:
        raise BenchError(f"the kit fill's peak oxide voltage is {fill_peak:.4g} V")
    return cell_peak / fill_peak


def switched_ratio(switched_ff, fill_ceff_ff):
    """Switched capacitance of the droop bench over the kit fill's C_eff at 10 MHz."""
    if fill_ceff_ff <= 0:
        raise BenchError(f"the kit fill's C_eff at 10 MHz is {fill_ceff_ff:.4g} fF")
    return switched_ff / fill_ceff_ff


def droop_gain_mv(cell_droop_mv, fill_droop_mv):
    """Above 0 where the cell droops less than the kit fill."""
    return fill_droop_mv - cell_droop_mv


def basic_figures(dut, conditions, folder):
    ac = measure_ac(dut, conditions, os.path.join(folder, "ac"))
    step = measure_step(dut, conditions, os.path.join(folder, "step"))
    figures = {**ac, **step, "ceff_agree_pct": agree_pct(step["ceff_step_ff"], ac["ceff_ac_ff"])}

    # the charge model acts in AC and transient runs only, so leakage is the shipped cards' own
    if conditions.charge == "shipped":
        figures["leak_na"] = measure_leakage(dut, conditions, os.path.join(folder, "leakage")) * 1e9
    return figures


def fill_figures(sites, mode, conditions, folder):
    fill = fill_dut(sites, mode)
    figures = {**basic_figures(fill, conditions, folder),
               **measure_stress_holds(fill, conditions, os.path.join(folder, "stress")),
               **measure_ramp(fill, conditions, os.path.join(folder, "ramp"))}
    load_ff = DROOP_LOAD * figures["ceff_ac_ff"]
    figures.update(measure_droop(fill, conditions, os.path.join(folder, "droop"), load_ff))
    figures["load_ff"] = load_ff
    figures["area_um2"] = fill.area_um2

    # The switched capacitance holds inv_2's own charge beside the load, so it
    # is measured on an ideal supply rather than taken as load_ff.
    switched = switched_capacitance(conditions, os.path.join(folder, "supply"), load_ff)
    figures["droop_csw_ff"] = switched
    figures["droop_csw_ratio"] = switched_ratio(switched, figures["ceff_ac_ff"])
    return figures


def droop_against(dut, fill, conditions, folder):
    droop = measure_droop(dut, conditions, folder, fill["load_ff"])
    return {**droop, "droop_gain_mv": droop_gain_mv(droop["droop_mv"], fill["droop_mv"])}


def decap_figures(dut, fill, conditions, folder):
    stress = measure_stress_holds(dut, conditions, os.path.join(folder, "stress"))
    droop = droop_against(dut, fill, conditions, os.path.join(folder, "droop"))
    ramp = measure_ramp(dut, conditions, os.path.join(folder, "ramp"))
    return {**stress, **droop, **ramp, "stress_ratio": stress_ratio(stress["vox_peak_v"], fill["vox_peak_v"]),
            **{f"fill_{key}": fill[key] for key in RAMP_FIGURES},
            **{key: fill[key] for key in SWITCHED_FIGURES}}


def cell_figures(dut, mode, conditions, folder, fill=None):
    figures = basic_figures(dut, conditions, os.path.join(folder, dut.name))
    if not dut.decap:
        del figures["reff_ohm"], figures["fit_c_ff"]
    else:
        fill = fill or fill_figures(dut.sites, mode, conditions, os.path.join(folder, f"kitfill_{dut.sites}"))
        figures.update(decap_figures(dut, fill, conditions, os.path.join(folder, dut.name)))
        figures["density_ratio"] = density_ratio(figures, fill, dut.area_um2, fill["area_um2"])
    return figures


TB_FIGURES = ["ceff_ac_ff", "ceff_step_ff", "ceff_agree_pct", "ceff_1g_ff", "leak_na"]
TB_DECAP_FIGURES = ["reff_ohm", "density_ratio", *(VOX_KEYS[label] for label, _ in PULSE_HOLDS),
                    VOX_KEYS[WORST_HOLD], "stress_ratio", "droop_mv", "droop_gain_mv", *RAMP_FIGURES,
                    *(f"fill_{key}" for key in RAMP_FIGURES)]
