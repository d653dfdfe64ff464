==========================
gucap design review record
==========================

1 Findings of the plan review
=============================

Findings R1 to R10 are those of the document "Design review of the gucap plan", which precedes the layout. Each finding below gives the failing case, its severity, the change that was made and the test or run that covers it. A finding whose test is not built yet names its row on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - finding
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - A cross-coupled cell powers up in its off-state, because the PMOS gate capacitance lifts Y with the nwell and the NMOS gate capacitance holds X at VGND. Only leakage turns it on, in microseconds.
     - Every cross-coupled cell carries a start-up aid: a pfet_01v8_hvt with its gate on X and the rest on VPWR, and an nfet_01v8 with its gate on Y and the rest on VGND. Its length was chosen in sweeps of both ramps, both corners and three temperatures, first on schematics and then on extracted layouts (section 3).
     - `python -m gucap.sizing --extracted` (doc/sizing_extracted.csv) chose the aid on extracted layouts, after the schematic sweep of `python -m gucap.sizing` (doc/sizing.csv). tb_CELL_power measures startup_ns on the extracted netlists in `signoff run`, and the startup rows of the six cross-coupled decaps (gu_xdecap_4, gu_xdecap_8, gu_xdecap_16, gu_xdecap_lc_8, gu_xdecap_pp_8 and gu_xdecap_pps_8) pass (section 4). tests/test_bench.py runs the same bench on tests/cases/gu_xdecap_8_noaid.spice, the schematic without the aid, at tt and 25 C, and requires over 1000 ns. That copy is still off at the end of both runs, 3001 ns after VPWR passed 90% of VDD on the 10 ns ramp and 4000 ns on the 10 us ramp.
   * - R2
     - high
     - In the thesis's first droop setup no cross-coupled cell of the first sizing droops less than the equal-width kit fill, so improved_cells would be 0 against a minimum of 3.
     - A schematic droop study over every planned cell, at tt and ss, before any cell after the first four is drawn. The row stays binding.
     - The droop study of section 5. No planned cell or candidate beats its kit fill, so gucap:spec:droop_improved stays on signoff/pending with the measured misses.
   * - R3
     - medium
     - The implant edges of the template allow an nfet at most 0.655 um and a pfet at most 0.875 um wide, so a 0.95 um pfet can't be drawn.
     - The device rows are placed from the kit's npc band and the rules, and the build fails if they leave the implant edges. The gates are contacted on the aid stems, 0.1 um inside the npc band (licon.15), so the nfet ends 0.19 um below the lower contact row (licon.14) at W 0.60 um, and the pfet starts 0.235 um above the upper one (licon.9) at W 0.875 um.
     - signoff drc and abutment on every cell, passing in the run of section 4.
   * - R4
     - high
     - A widened nwell that steps 0.205 um in from each side leaves notches under nwell.2a (1.27 um) between neighbours and between rows that share a VGND rail.
     - Every step stays at least 0.635 um from each cell side and from the VGND rail centre.
     - gu_xdecap_pp_8 steps its nwell 0.635 um from the left side and from the VGND rail centre, and 1.825 um from the right side, and tests/test_cells.py checks each distance on the drawn cell. signoff abutment placed it beside itself in every flip, beside the other cells and the kit's sample cells, and above and below itself across shared rails, with no violation on 150 side-by-side junctions in 17 rows, in the run of section 4. An earlier drawing cut the nsdm down to the VGND rail under the widened nwell, and abutment found a 0.19 um nsdm gap (nsdm.1, 0.38 um) between offset rows that share a VGND rail, so the nsdm is now kept whole below the window's P+ implant. gu_xdecap_pps_8 steps the same way, 1.705 um from the right side, and the same test covers it. The routed block places a gu_xdecap_pp_8 in an R0 row directly above a gu_xdecap_pps_8 in the MX row below, so that their windows face each other 1.27 um apart across the shared VGND rail, and passes DRC (section 10).
   * - R5
     - medium
     - A 4.2 V step held for 2 ns lets every gate node settle to the rail, so stress_ratio is 1.000 for every cell.
     - A pulse with 20 ps edges and 100 ps at 4.2 V, returning to VDD, and the peak over the pulse.
     - tb_CELL prints vox_100ps_v and the worst over holds of 100 ps, 1 ns and 10 ns as vox_peak_v and stress_ratio (T3, section 7). Held 100 ps, gu_xdecap_8 peaks at 3.79 V against 4.20 V for decap_8 at tt. Held 1 ns or longer it passes the kit's peak, so its stress ratio is above 1 (doc/cells.csv). tests/test_bench.py requires the kit fill against itself to give exactly 1 at every hold, compares the 100 ps pulse on tests/cases/gu_case_lag.spice, a gate behind 1 kohm and 100 fF, with the hand low-pass estimate (2% allowed), and checks the sense of the ratio on a gate behind 1 Mohm and 100 fF against a gate on the rail, in both orders. On gu_xdecap_8 itself no first-order estimate holds, because the worst device's gate (Y) is coupled up by the pulse and pulled down through the NMOS while X still rises.
   * - R6
     - medium
     - With the header off nothing discharges the virtual supply, so the Ctrl bench never turns on a discharged supply.
     - Every on edge starts from a discharged virtual supply after a stated off time, at -40, 25 and 100 C.
     - tb_gu_gdecap_12_power and tb_gu_gdecap_24_power (gucap/bench/gated.py) pull every virtual supply to 0 V through 10 kohm in each 20 ns off phase, print it before each on edge and fail above 5 mV, and print each on edge's charge against 64 times the one-cell estimate and the L di/dt estimate. In the sign-off run of section 13.4 the virtual supplies read at most 7 uV before an on edge, the charges lie 1.7% to 2.3% above the estimate (10% allowed) and the L di/dt estimates 0.83 to 1.04 times the measured deviation (a factor of 1.5 allowed), at tt and ss and -40, 25 and 100 C. tests/test_gated.py makes the same comparisons on the schematic at tt, and fails a run whose virtual supply is left charged.
   * - R7
     - medium
     - A passive cell's supply current in its on-state is a residue near 1e-17 A whose sign follows the simulator options.
     - Leakage carries the junction of the nwell to the substrate and runs at gmin 1e-18 S (T2, section 7). A figure under 1 fA is shown at that floor, and a negative current beyond the 0.5 fA residue band fails the run. The off header of a gated cell, with its virtual supply held at VGND, is the real leakage path that is compared with an estimate.
     - tests/test_characterise.py (values just inside and past the residue band, under and just past the floor, garbled and missing output) and tests/test_bench.py (two resistors read as the hand-calculated 2.7 nA, and the junction against its model card at 100 C). The off header of gu_gdecap_12 is set beside an estimate from one finger in tests/test_gated.py and in doc/header_check.csv (section 13.3). Its current is almost all gate-induced drain leakage, so the hand subthreshold estimate alone misses by 270 times and stands on signoff/pending as check:header_subthreshold_gu_gdecap_12.
   * - R8
     - medium
     - Exchanging the gate and drain leads of both devices only renames X and Y, so LVS matches it.
     - The fault is defined by its netlist. tests/faults/xdecap_8_gate_drain_swap.patch ties the drains to the rails, so the NMOS gate is on VPWR and its drain on VGND, and the PMOS gate is on VGND and its drain on VPWR.
     - The fault entry of signoff/gucap.toml, caught by lvs:gu_xdecap_8 in the run of section 4.
   * - R9
     - high
     - A fault that patches the generator keeps the clean GDS unless the copy is rebuilt, and a whole `make lib` per fault breaks the CI budget.
     - `make gds CELL=NAME` rewrites one cell's GDS in about a second, and every fault uses it as its build.
     - The faults check of the run of section 4, which catches both faults of signoff/gucap.toml (xdecap_8_gate_drain_swap and xdecap_lc_8_no_gate_contact), each built with `make gds CELL=NAME` from its patch in tests/faults/.
   * - R10
     - medium
     - Ranked by 10 MHz capacitance, the fill prefers the long-channel cell, which gives a tenth of the charge at the block's clock.
     - C_eff at 1 GHz is characterised as gu_ceff_1ghz_ff, and the fill ranks and counts by it.
     - tests/test_fill.py gives the fill the figures of this finding in both orders, and it ranks the two-finger cell ahead of the long-channel cell. The drawn gu_xdecap_lc_8 bears the case out: 24.8 fF at 10 MHz and 6.9 fF at 1 GHz at tt, against 25.6 fF and 12.4 fF for gu_xdecap_8 (doc/cells.csv), and the block's fill places gu_xdecap_lc_8 only once, as a row cell (section 6).

2 Cases of the second plan reading
==================================

A second reading of the plan raised the three cases below. S2 concerns the gated cells, which are not built yet, so its rule is carried in the description of their row on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - case
     - failing case
     - rule for the part
     - state
   * - S1
     - The fill step reads gu_ceff_1ghz_ff from the Liberty files while characterisation rewrites them. A layout change that halves a cell's capacitance leaves the block filled from the old figure, reported as meeting its target, and a file may be read half written.
     - The block's fill step runs only after characterisation of the same build has finished, and reads the figures of the layout being signed off.
     - The fill reads the Liberty files of both corners (build/lib/gucap__tt_025C_1v80.lib and build/lib/gucap__ss_100C_1v60.lib) and build/doc/cells.csv, ranks and counts each decap by the lower of its tt and ss figures, and its report names every file it read. `make test` starts the block flow only after `make lib` has characterised the cells. tests/test_fill.py fails the step on a missing or garbled Liberty attribute and on a cell table without a column.
   * - S2
     - The fill joins every gated cell to the one input decap_en with no limit, while the Ctrl rail rows are characterised for 64 cells. Two hundred cells switching together from discharged virtual supplies draw about three times the charge through the same feed.
     - At most 64 gated cells share one simultaneously switched Ctrl group. Further cells go on separate, staggered enables or are not placed, and the fill step fails if a group would exceed 64.
     - gucap/fill.py joins the gated cells to decap_en0, decap_en1 and so on, 64 to an input in row order, and `join_enable` refuses a 65th. tests/test_fill.py: test_one_enable_takes_64_gated_cells_and_refuses_a_65th and test_a_plan_of_65_gated_cells_puts_them_on_two_enables. tests/test_fill_step.py runs block/fill.tcl in OpenROAD on case blocks of 64 and 65 gated cells (one input, and inputs of 64 and 1). The gcd block's fill report lists decap_en0 with its 2 row cells (section 13.4).
   * - S3
     - density_ratio is taken at 10 MHz, where the two-finger cell has about 0.96 of the kit fill's capacitance per area. At 909 MHz it has about 0.34, so a slightly larger cell passes the row with a third of the kit's charge at the clock.
     - density_ratio is the lower of the 10 MHz and 1 GHz ratios, each against the equal-width kit fill at the same frequency. The limit stays at 1.
     - tb_CELL prints density_ratio as the lower ratio. tests/test_bench.py gives unequal ratios in both orders. At tt gu_xdecap_8 reads 0.74 at 10 MHz and 0.36 at 1 GHz, so it prints 0.356.

3 Start-up aid sizing
=====================

The aid is a MOS capacitor on each internal net. Its width is that of the diffusion strip it shares (0.60 um for the nfet, 0.875 um for the pfet), so the sweep varies its length. Its gate carries the contact of its net, so it is at least 0.27 um long. In the 8-site group the main fingers take what is left, L = (2.32 um - L_aid) / 2. The 4-site cell and the long-channel cell carry one finger a device, L = 0.76 um - L_aid and L = 2.60 um - L_aid, because two fingers beside the aid would leave fingers of about 0.17 um in the 4-site cell.

Every start-up figure below comes from the start-up bench of the tb_CELL_power sign-off benches (gucap/bench/transient.py), and every C_eff from the AC bench (gucap/bench/smallsignal.py) at tt, 25 C and 1.8 V. Each start-up figure is the worst over tt at 1.8 V and ss at 1.6 V, at -40, 25 and 100 C, after 10 ns and 10 us ramps, counted from VPWR passing 90% of VDD. A run still off after 3000 ns is repeated over 40,000 ns, and one still off then is given as a lower bound. The rows of every run are in doc/sizing.csv and doc/sizing_extracted.csv, whose first line names the command and the commit.

3.1 Schematic sweep
-------------------

The schematic sweep is `python -m gucap.sizing`, the first step of `make sizing`. Each point is a subcircuit written from the cell plan with the aid length of the point, whose devices carry no diffusion area and so no drain junctions. The following table was made by that command at commit e23e69366a.

.. list-table::
   :header-rows: 1

   * - cell
     - aid length (um)
     - main finger length (um)
     - worst start-up (ns)
     - where
     - C_eff at 10 MHz (fF)
   * - gu_xdecap_8
     - none
     - 1.025
     - over 40,000 (still off)
     - tt and ss, -40 C, both ramps
     - 23.91
   * - gu_xdecap_8
     - 0.27
     - 1.025
     - 1704.7
     - ss, -40 C, 10 us ramp
     - 23.91
   * - gu_xdecap_8
     - 0.31
     - 1.005
     - 1187.3
     - ss, -40 C, 10 us ramp
     - 23.46
   * - gu_xdecap_8
     - 0.35
     - 0.985
     - 846.7
     - ss, -40 C, 10 us ramp
     - 23.01
   * - gu_xdecap_8
     - 0.40
     - 0.960
     - 452.7
     - ss, -40 C, 10 us ramp
     - 22.44
   * - gu_xdecap_4
     - none
     - 0.490
     - 2999.5
     - ss, -40 C, 10 us ramp
     - 5.91
   * - gu_xdecap_4
     - 0.27
     - 0.490
     - 2.1
     - ss, -40 C, 10 ns ramp
     - 5.91
   * - gu_xdecap_4
     - 0.31
     - 0.450
     - 1.2
     - ss, -40 C, 10 ns ramp
     - 5.46
   * - gu_xdecap_4
     - 0.35
     - 0.410
     - 0.6
     - ss, -40 C, 10 ns ramp
     - 5.01
   * - gu_xdecap_lc_8
     - 0.35
     - 2.250
     - 12241.3
     - ss, -40 C, 10 us ramp
     - 25.67
   * - gu_xdecap_lc_8
     - 0.70
     - 1.900
     - 268.4
     - ss, -40 C, 10 ns ramp
     - 21.77
   * - gu_xdecap_lc_8
     - 1.00
     - 1.600
     - 23.2
     - ss, -40 C, 10 ns ramp
     - 18.41

The long-channel pair of Mod1 has large gates against its aid, so with a 0.35 um aid it needs 12.2 us to reach its on-state at ss and -40 C, against 1000 ns allowed.

3.2 Extracted layouts
---------------------

The drain junctions to the wells pull X toward VPWR and Y toward VGND during the ramp, so the extracted cells start faster than their schematics, and the aid lengths are chosen on extracted layouts with `python -m gucap.sizing --extracted`, the second step of `make sizing`. The chosen sizes are run on the library's own netlists in build/extracted. Every other aid length is drawn from the cell plan under its own name (gu_xdecap_8_aid0p30, for example) into build/sizing/variants/gds, its schematic is written from the same plan, and it is extracted by `signoff extract` with build/sizing/variants/sizing.toml, a configuration that includes the specification and lists only the variants.

The figures of the 8-site, 16-site, 4-site and pp cells, with the kit's decap_8 as a capacitance reference, are given in the following table, made by `python -m gucap.sizing --extracted` at commit f55aa6a483.

.. list-table::
   :header-rows: 1

   * - cell
     - aid length (um)
     - worst start-up (ns)
     - where
     - C_eff at 10 MHz (fF)
     - C_eff at 1 GHz (fF)
   * - gu_xdecap_8_aid0p30
     - 0.30
     - 570.2
     - ss, -40 C, 10 us ramp
     - 26.22
     - 12.19
   * - gu_xdecap_8 (chosen)
     - 0.35
     - 239.9
     - ss, -40 C, 10 us ramp
     - 25.64
     - 12.39
   * - gu_xdecap_8_aid0p40
     - 0.40
     - 148.2
     - ss, -40 C, 10 ns ramp
     - 25.06
     - 12.99
   * - gu_xdecap_16 (chosen)
     - 0.35
     - 230.9
     - ss, -40 C, 10 us ramp
     - 51.09
     - 24.58
   * - gu_xdecap_4 (chosen)
     - 0.27
     - 1.5
     - ss, -40 C, 10 ns ramp
     - 7.17
     - 6.33
   * - gu_xdecap_pp_8 (chosen)
     - 0.27
     - 0.2
     - ss, -40 C, 10 ns ramp
     - 17.69
     - 16.28
   * - sky130_fd_sc_hd__decap_8
     - none
     - none
     -
     - 34.82
     - 34.81

An aid of 0.35 um keeps the worst start-up of the 8-site group four times under the 1000 ns row, for 2% less capacitance at 10 MHz than 0.30 um, which leaves only 1.75 times the margin. The 4-site cell uses 0.27 um, the shortest aid that carries a gate contact, and starts within 1.5 ns. An earlier layout with gate tabs, at W 0.55 um and 0.87 um, capped the aid at 0.21 um, which is why the gates are now contacted on the aid stems. The binding start-up rows are judged by the tb_CELL_power benches in `signoff run` (section 4).

The pp cell gu_xdecap_pp_8 (Mod2) starts within 0.2 ns in every run with the shortest aids that carry a gate contact (0.27 um each), because its PMOS aid and drain junctions outweigh the 0.16 um2 of NMOS gate on X. Its main NMOS is also 0.27 um, the shortest that carries the X contact on the stem shared with the PMOS aid.

The long-channel cell gu_xdecap_lc_8 (Mod1) is given in the following table, from the same run of `python -m gucap.sizing --extracted` at commit f55aa6a483. The peak oxide voltage is the worst over 4.2 V rail pulses held 100 ps, 1 ns and 10 ns at tt, and the stress ratio divides it by the 4.2000 V of the kit's decap_8 on its extracted netlist. Every worst start-up is at ss and -40 C, and every peak is reached with the 10 ns hold.

.. list-table::
   :header-rows: 1

   * - aid length (um)
     - main length (um)
     - worst start-up (ns)
     - C_eff at 10 MHz (fF)
     - C_eff at 1 GHz (fF)
     - peak oxide voltage (V)
     - stress ratio
   * - 0.50
     - 2.10
     - 1018.9 (10 us ramp)
     - 26.53
     - 6.68
     - 4.3281
     - 1.0305
   * - 0.60
     - 2.00
     - 380.8 (10 us ramp)
     - 25.39
     - 6.83
     - 4.2856
     - 1.0204
   * - 0.65 (chosen)
     - 1.95
     - 205.0 (10 ns ramp)
     - 24.81
     - 6.90
     - 4.2696
     - 1.0166
   * - 0.70
     - 1.90
     - 138.1 (10 ns ramp)
     - 24.24
     - 6.97
     - 4.2608
     - 1.0145
   * - 0.80
     - 1.80
     - 65.9 (10 ns ramp)
     - 23.09
     - 7.12
     - 4.2444
     - 1.0106
   * - 1.00
     - 1.60
     - 18.9 (10 ns ramp)
     - 20.79
     - 6.79
     - 4.2176
     - 1.0042

An aid of 0.65 um keeps the worst start-up of gu_xdecap_lc_8 about five times under the row, as for the 8-site group, at 2% less capacitance than 0.60 um, whose margin is 2.6 times. Held 10 ns, every aid length peaks above the kit's 4.2 V, so the stress ratio is above 1 throughout. A longer aid lowers the peak slightly, from 4.33 V at 0.50 um to 4.22 V at 1.00 um, but the spread of 3% does not favour any length against the capacitance it costs, so the choice rests on start-up and C_eff.

The kit's decap_8 keeps its capacitance at 1 GHz, while gu_xdecap_8 falls to half, so case S3 holds. In the same area the 8-site cell has 0.74 of the kit cell's capacitance at 10 MHz and 0.36 at 1 GHz.

The sweep has no readers of its own. Its start-up, C_eff and oxide figures are those of the cell benches, whose readers tests/test_bench.py checks against case netlists with hand values, among them a 1 kohm and 10 fF series RC.

4 Sign-off state
================

`signoff run signoff/gucap.toml` in the CI run of commit c2b7223, on a clean clone limited to two cores, passes lock, drc, abutment, lvs, pex, lef, original, liberty, logic, rebuilt and faults for the seven cells, and routed for the gcd block with the pp above pps pair (section 10, LVS matching 7147 devices), and ends SIGNOFF OPEN. The faults check catches both faults, xdecap_8_gate_drain_swap and xdecap_lc_8_no_gate_contact, in lvs of their cells. The ceff_agree rows of the seven cells and the startup rows of the six decaps pass at both corners. A decap has no output, so the bench tb_CELL stands in for each cell in logic, and arcs has nothing to judge (N/A). The spec rows of cells not built yet stand on signoff/pending with their reasons, and so does droop_improved (section 5). The run is made by `make test` in every CI run.

The independent checks of tests/test_bench.py compare each kind of figure once with a hand value or a second simulation, at tt on gu_xdecap_8 unless stated. The results below are those of the benches at commit e23e69366a, when they were one module (gucap/bench.py), run as the tests run them, and are given in the following table. The AC, step and leakage benches are now in gucap/bench/smallsignal.py, and the pulse, droop, ramp and start-up benches in gucap/bench/transient.py. The sense checks of the ratios and the gain follow in a second table.

.. list-table::
   :header-rows: 1
   :widths: 22 40 22 16

   * - figure
     - compared with
     - result
     - allowed
   * - C_eff at 10 MHz
     - Cox W L of the devices that carry a voltage in the on-state, toxe from the model cards (23.9 fF)
     - 25.6 fF, 7% above
     - 25%
   * - C_eff, R_eff, step
     - tests/cases/gu_case_rc.spice, 1 kohm in series with 10 fF
     - 10.00 fF, 1000 ohm, 10 ps
     - 0.1%, 2% for the step
   * - step time constant
     - R_eff C_eff, 148.8 ps (5803 ohm, the higher of the two source and drain modes, doc/cells.csv of section 12.1)
     - 173.2 ps, 16.4% above
     - 15%, listed miss check:step_tau_gu_xdecap_8
   * - final droop
     - equation 4.4 of the thesis, with C_switched the charge that inv_2 and its load draw from an ideal supply over VDD (6.48 fF)
     - 0.04% for gu_xdecap_8 and for decap_8
     - 2%
   * - peak oxide voltage
     - hand low-pass estimate on tests/cases/gu_case_lag.spice held 100 ps (0.775 V of lag), and the kit fill against itself at every hold
     - 0.780 V of lag, 0.7% above, and exactly 1
     - 2%, exact
   * - start-up
     - the bench on the schematic without the aid
     - still off after 3001 ns (10 ns ramp) and 4000 ns (10 us ramp)
     - over 1000 ns
   * - start-up time step
     - the same bench at half the largest step, on gu_xdecap_pp_8 at ss and -40 C after a 10 ns ramp
     - 0.2237 ns against 0.2235 ns
     - 2% or 10 ps
   * - leakage
     - 1 and 2 Gohm from the rails, 2.7 nA
     - 2.700 nA
     - 0.1%
   * - nwell junction leakage
     - Js A + Jsw P of the pd2nw card at 100 C, with the card's temperature law (tref 30 C, xti 5.2, eg 1.17 eV, n 1.0791, and 1 for the sidewall, as ngspice takes it when the card gives none), 0.3821 pA
     - 0.3822 pA at tt and 100 C
     - 10%
   * - gmin
     - the same bench at the default gmin of 1e-12 S
     - 1.800 pA, refused
     - gmin at most 1e-18 S
   * - R_eff under NQS
     - the kit's decap_8, each channel a distributed RC line of R_ch from the model's drain current at Vds = 50 mV (R_ch/12 at low frequency), through the bench's fit, 1808 ohm (tests/test_channel.py, section 12.1)
     - 1642 ohm, 10% below the hand value
     - 15%
   * - C_eff at 1 GHz in both source and drain modes
     - the two modes of gu_xdecap_8 (V1), 12.39 and 12.85 fF
     - 12.40 and 12.84 fF
     - 1%

The sense checks of tests/test_bench.py run case netlists of tests/cases/ at tt against the extracted 8-site kit fill, or against each other, and are given in the following table. A copy of the benches (then gucap/bench.py) with the stress ratio and the density ratio inverted and the droop gain's sign flipped fails all of them. The three functions are now in gucap/bench/figures.py.

.. list-table::
   :header-rows: 1
   :widths: 22 40 22 16

   * - figure
     - case
     - result
     - required
   * - droop gain
     - plain capacitors of 2.01 and 0.503 times the kit fill's C_eff (gu_case_cap_double, gu_case_cap_half)
     - 130.9 mV and -200.5 mV
     - above 10 mV and below -10 mV
   * - density ratio
     - the capacitor of twice the kit fill's C_eff in the same area
     - 2.01
     - 2, within 10%
   * - stress ratio
     - a gate behind 1 Mohm and 100 fF (2.03 V at worst, held 10 ns) against a gate on the rail (4.20 V)
     - 0.483, and 2.07 the other way
     - below 1, and above 1

The step time constant is the first moment of the current that the 10 mV step draws, less half the edge, which equals R C for a series RC and for any RC network equals the low-frequency series resistance times C. The fit of R_eff over 10 MHz to 10 GHz reads 5803 ohm, under the 6847 ohm of the real part of Z at 10 MHz in the same mode, because the cell's channel resistance is distributed and its C_eff falls above 200 MHz. The miss stays listed and the fit is kept as the plan defines it.

5 Droop study
=============

The droop row asks for three cells that droop less than their equal-width kit fill in the first transient setup of the thesis (section 4.3). `make study` runs `signoff sim signoff/gucap.toml tb_droop --schematic` at tt and ss over the schematics of the library's cells and of candidates for the cells not drawn yet (cells/candidates/). Its first run, before any cell after the first four was drawn, used candidate schematics for gu_xdecap_lc_8, gu_xdecap_pp_8 and gu_xdecap_pps_8 as well, and all three are now run on the schematics of the drawn cells. The full table is doc/droop_study.csv and section 5 of doc/datasheet.rst, made at commit 8c77dc91ae, whose other rows equal those of the run at commit e23e69366a. The gains against the kit's schematic fill are given in the following table, in mV, where a positive gain is a win.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 54

   * - design
     - gain tt
     - gain ss
     - description
   * - gu_xdecap_4
     - -342.6
     - -309.8
     - cross-coupled N+P decap, one finger a device, start-up aid
   * - gu_xdecap_8
     - -316.3
     - -277.2
     - cross-coupled N+P decap, two fingers a device, start-up aid
   * - gu_xdecap_16
     - -258.4
     - -230.4
     - cross-coupled N+P decap, two fingers a device, start-up aid
   * - gu_xdecap_lc_8
     - -446.7
     - -397.6
     - long-channel cross-coupled N+P decap, one finger a device, start-up aid (Mod1)
   * - gu_xdecap_pp_8
     - -280.2
     - -257.2
     - cross-coupled decap, one NMOS replaced by a PMOS in a widened nwell, short NMOS, start-up aid (Mod2)
   * - gu_xdecap_pps_8
     - -272.6
     - -253.8
     - cross-coupled decap, one NMOS replaced by a PMOS in a widened nwell, smallest NMOS, start-up aid (Mod3)
   * - gu_xdecap_pps_16
     - -202.4
     - -186.6
     - two Mod3 groups
   * - gu_gdecap_12_a
     - -124.4
     - -109.6
     - header, both decap halves on the virtual supply
   * - gu_gdecap_12_b
     - -84.5
     - -75.3
     - header, gated NMOS half, plain PMOS half on VPWR
   * - gu_gdecap_24_a
     - -53.1
     - -46.2
     - header, both decap halves on the virtual supply
   * - gu_gdecap_24_b
     - -24.3
     - -21.5
     - header, gated NMOS half, plain PMOS half on VPWR
   * - gu_pdecap_8_ref
     - 9.5
     - 8.8
     - reference, not a cell of the plan: plain N+P decap on the gucap rows

No planned cell and no candidate wins at either corner, so improved_cells is 0 and the row stays binding and open. The kit's shipped cards, which are quasi-static, give a plain decap no channel resistance, while every cross-coupled cell charges its gates through a channel, and every gated cell through its header. The study runs on the shipped cards. Under the NQS copy of section 12 no library cell gains either (droop_gain_nqs_mv of doc/cells.csv). The closest design is the 24-site gated cell whose PMOS half is a plain decap, 21.5 mV short at ss and 24.3 mV at tt. The only design that wins is a reference outside the plan, a plain N+P decap on the gucap rows (gu_pdecap_8_ref), which gains 9.5 mV at tt because the gucap rows are a little wider than the kit's (nfet 0.60 um against 0.55 um). The row therefore can't be met by cross-coupled or gated cells in these models. The cross-coupled cells trade droop for a lower peak oxide voltage, as in the thesis (section 4.6). The candidates' sizes are estimates for layouts not yet drawn, taken from the template rows and the rules, and each cell is measured again once drawn. The sizing gave three findings for the cells to come, and the first two now stand against the drawn cells.

- Mod2 and Mod3 at 8 sites: the widened nwell's step keeps 0.635 um from the cell side (R4), 0.34 um from the NMOS diffusion and 0.18 um from the added P+ diffusion, which leaves a window of 0.90 um. Kept out of the channel band, the added PMOS would be 0.02 um wide, so it is drawn as the lower part of a top-row finger run through the band (W 0.795 um). The candidates then carry about 2.5 um2 of gate against 3.42 um2 for gu_xdecap_8 and 4.10 um2 for decap_8, so the same-area premise of the thesis (section 4.6) does not hold in this template. The drawn gu_xdecap_pp_8 runs one PMOS finger (W 1.67 um, L 0.33 um) from the top row down through the window, and joins the window's gates by a poly bar under the window to the long finger beside it. It carries 2.27 um2 of gate, aids included, and measures 17.7 fF at 10 MHz and 16.3 fF at 1 GHz at tt, with 2.3 kohm of R_eff against 5.8 kohm for gu_xdecap_8 (doc/cells.csv). The drawn gu_xdecap_pps_8 is given in section 10.
- Mod1: with a 0.35 um aid the long-channel pair reaches its on-state in 12.2 us at ss and -40 C, against 1000 ns allowed. An aid of 0.7 um gives 0.27 us and 1.0 um gives 23 ns in the same schematic sweep (doc/sizing.csv, `python -m gucap.sizing` at commit e23e69366a). The drawn cell carries a 0.65 um aid and starts in 205 ns at worst on its extracted netlist (section 3).
- Gated cells: the header sits in series with the gated half, so its on-resistance adds to the cell's R_eff, and the long-channel inverter that limits the Ctrl slew also slows the header gate. The header and the inverter are sized with the gated cells, and their figures come from those runs. The figures of a single header finger that an earlier draft of this section gave came from a run that no committed command makes, so they are left out.

6 Routed block
==============

The block is the gcd design of OpenROAD-flow-scripts on the sky130hd platform, configured in block/config.mk and built into build/block by `make block` and by every `make test`. Section 9.1 gives the fill report and the routed check of the repaired fill step in the CI run of commit 0927503, and section 10 gives the flow of commit 8c77dc91ae, which adds the pair of finding R4. The other figures name their runs.

The shipped configuration draws the core at 40% utilisation. In a trial flow of that configuration with the cells of commit 18cc794, timing repair at the 1.1 ns clock grew the cell area from 2750 um2 to 4902 um2, 88% of the core, and the fill step's reader found 510 free sites in its 4_cts.odb, mostly in gaps of one to three sites. That is too little for a fill, so the core is drawn at 30%. A trial at 25%, with the same cells, placed the last met4 VSS stripe at the core's right edge, where the stripe's via pads on met3 came within 0.3 um of four input wires on met3. The detailed router reported no violation at its end, but Magic and KLayout both found met3.2 there, so that floorplan was not kept. Since the fill is counted at the lower of its tt and ss figures (T5, section 9), the free area of the 30% core holds 1426.3 fF within the block's bound, 73.7 fF short of the target, so the core is now drawn at 27%. The shipped constraints leave the block's worst setup slack at -1.53 ns. The routed check does not judge timing.

The platform's copy of sky130_fd_sc_hd.gds differs from the kit's under PDK_ROOT in six cells (a2111o_1, a2111oi_0, and2_0, buf_16, clkdlybuf4s15_1 and clkdlybuf4s18_1), in poly, licon, npc or one marker layer. Magic's full rules find licon.8a twice in the platform's buf_16 and nothing in the kit's, and the 25% trial failed the routed check's DRC on it. The six cells were found by comparing the two files layer by layer with KLayout. The block therefore streams the kit's own GDS.

Until the repair of the fill step (section 9), the step counted the tt figures only and took the gaps in row order. The CI run of commit dd447cd placed 117 gu_xdecap_8 and the six row cells, 1504.4 fF at 1 GHz at tt, and its `signoff run` passed routed with LVS matching 6620 devices.

CI was timed on commit 95313c1, on a fresh clone with an empty HOME, once with eight cores and once limited to two (`taskset -c 0,1`). Both runs ended SIGNOFF OPEN with the routed check passing on the same 6620 devices and the same fill. The stages are given in the following table, in seconds, as `make test` and the flow print them.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - stage
     - 8 cores
     - 2 cores
   * - make lib: cells, views, extraction, characterisation
     - 54
     - 109
   * - pytest, as pytest reports it
     - 18
     - 16
   * - block flow, sum of its stages
     - 320
     - 332
   * - of which global placement
     - 65
     - 5
   * - of which global routing with timing repair
     - 145
     - 179
   * - of which detailed routing
     - 55
     - 95
   * - pytest beside the block flow, wall time
     - 376
     - 385
   * - signoff run
     - 59
     - 152
   * - make test
     - 489
     - 646
   * - .ci/run, wall time
     - 490
     - 646

Global placement took 65 s on eight threads beside pytest and 5 s on two, which makes the block flow about as long on both machines. Timing repair at the 1.1 ns clock takes most of the flow.

The characterisation grew with the three pulse holds, the leakage junction and the 0.1 ns start-up step. CI of commit dd447cd, on a clean clone with an empty HOME and limited to two cores, took the times of the following table, in seconds. CI of commit 0927503, with the kit widths as rows of the cell table and the fill of section 9.1, is given beside it, and CI of commit c2b7223, with gu_xdecap_pps_8 and the second transient setup on every decap and kit fill (section 10), beside that. The block flow of c2b7223 routed beside the longer pytest run, so its routing stages took longer on the same two cores.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - stage
     - dd447cd, 2 cores
     - 0927503, 2 cores
     - c2b7223, 2 cores
   * - make lib: cells, views, extraction, characterisation
     - 214
     - 214
     - 337
   * - pytest, as pytest reports it
     - 34
     - 38
     - 73
   * - block flow, sum of its stages
     - 198
     - 170
     - 308
   * - of which global routing with timing repair
     - 107
     - 64
     - 108
   * - of which detailed routing
     - 55
     - 67
     - 101
   * - pytest beside the block flow, wall time
     - 236
     - 207
     - 346
   * - signoff run
     - 233
     - 245
     - 338
   * - make test
     - 683
     - 666
     - 1021
   * - .ci/run, wall time
     - 683
     - 666
     - 1021

7 Cases of the third review
===========================

The third review of the plan worked cases through its characterisation and fill sections. T2, T3 and T4 concern the figures and are given in the following table. T1 and T5 concern the fill step's candidates and its corners, and are given with the repair of the fill step in section 9.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - case
     - severity
     - failing case
     - fix
     - covered by
   * - T2
     - high
     - The extraction leaves out the junction of the nwell to the substrate, which VDD reverse biases, and the leakage operating point ran at the default gmin of 1e-12 S. Every leakage row of doc/cells.csv was the 1 fA floor, and with the junction added gu_xdecap_8 reads 1.800 pA at 25 C whatever its size, all of it gmin.
     - The leakage bench adds the kit's sky130_fd_pr__model__parasitic__diode_pd2nw with the cell's in-row share of the nwell, drawn nwell inside the cell outline with only its lower boundary as perimeter, because the sides and top meet the neighbours' and the next row's nwell (gu_xdecap_8 5.207 um2 and 3.68 um, gu_xdecap_pp_8 6.025 um2 and 5.02 um with its step). The operating point runs at gmin 1e-18 S, and the bench refuses a larger one. The junction lies under every cell of a row, so a decap that replaces a filler adds none of its capacitance, and only a decap's leakage bench carries it. gu_fill_3, the bare template, carries it in every bench, so its C_eff holds the well junction that the symbiotic study needs.
     - tests/test_bench.py: the junction of gu_xdecap_8 at tt and 100 C against Js A + Jsw P under the card's temperature law (10% allowed), the default gmin read over 1 pA and refused, and the decks that carry the junction. Section 4 gives the figures.
   * - T3
     - high
     - Held 1 ns or 10 ns, the 4.2 V pulse takes gu_xdecap_8 to 4.30 V at tt and 4.32 V at ss, above the kit's 4.2 V, because its gate nodes follow the rail after about 1 ns and on the falling edge the NMOS sees X less Y beyond the rail. The 100 ps figure alone let a 4.0 V fill bound pass the cell.
     - The pulse runs held 100 ps, 1 ns and 10 ns for every decap and its kit fill at both corners. vox_peak_v, gu_vox_peak_v and stress_ratio are the worst of the three holds, and vox_100ps_v and gu_vox_100ps_v stand beside them. Until the fill's bound names its hold, the fill reads gu_vox_100ps_v and its report says so.
     - tb_CELL printing every hold, tests/test_bench.py (the worst hold in both orders and with a tie, the kit fill against itself at every hold, the sense of the ratio), and the peak oxide table and plot of doc/datasheet.rst.
   * - T4
     - medium
     - An off header leaves a gated cell's virtual supply floating, so its save-mode current follows gmin and never meets the hand estimate of the off header.
     - The header is checked with its virtual supply held at VGND, and the virtual supply's nwell is joined to the virtual supply.
     - The header check of gucap/bench/gated.py holds the virtual supply at VGND through a probe port, and the save-mode leakage is taken with the supply free at gmin 1e-18 S. The gated cells carry no nwell of their own (the header and the PMOS half sit in the row's nwell on VPB), so no junction is joined to the virtual supply. Section 13.3 gives the figures.

8 Cases of the published-figures review
=======================================

A review of the landed figures found that two of them could flip sense with no test noticing, that the datasheet left two of the five decaps out of its figure tables, and that the peak oxide voltage held for one pulse length only. The cases are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - case
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - high
     - With stress_ratio inverted (fill peak over cell peak) and the droop gain's sign flipped on a copy of the benches (then gucap/bench.py), every test passed, and improved_cells read 5, which passes the binding droop row. The only stress_ratio test divided a run by an identical run.
     - stress_ratio and the droop gain each have one function in gucap/bench/figures.py, used by tb_CELL, tb_droop and the characterisation.
     - tests/test_bench.py on case netlists of tests/cases/: a plain capacitor of twice the 8-site kit fill's C_eff gains 130.9 mV and one of half loses 200.5 mV, its density ratio is 2.01, and a gate behind 1 Mohm gives 0.483 against a gate on the rail and its inverse the other way. On a copy with the three figures inverted, those four tests and the density test on hand figures fail.
   * - 2
     - medium
     - The datasheet held the cells of its figure tables in a constant of three cells, so gu_xdecap_lc_8 and gu_xdecap_pp_8 were in no figure table, and a missing figure printed a blank.
     - The tables take every decap of the library's cell list and its equal-width kit fill, at both corners, and a missing or garbled figure stops the datasheet with the cell, corner and figure named.
     - tests/test_datasheet.py.
   * - 3
     - medium
     - The curves under build/doc/curves, doc/sizing.csv and doc/sizing_extracted.csv named no commit, and section 3 quoted aid sweeps of working copies.
     - Every generated table and curve names its command and commit, the datasheet refuses curves of another commit than doc/cells.csv, and the aid sweeps of section 3 are rerun by `python -m gucap.sizing` at a named commit.
     - tests/test_datasheet.py (a curve of another commit, of the same commit with changes, and of none), tests/test_characterise.py and tests/test_sizing.py (the banners).
   * - 4
     - high
     - Case T3 of section 7.
     - As for T3.
     - As for T3.
   * - 5
     - high
     - Case T2 of section 7, and a negative supply current was floored (1e-15 A returned for -3e-9 A).
     - As for T2, and a negative current beyond the 0.5 fA residue band fails the run.
     - As for T2, and tests/test_characterise.py on both sides of the band.
   * - 6
     - medium
     - Start-up was sampled with a 1 ns largest step, so the sub-ns figures were interpolation between samples, and gucap/sizing.py ran its own start-up bench with other simulator options (gu_xdecap_4, ss, -40 C, 10 ns ramp: 1.12 ns against 0.6 ns).
     - The start-up bench runs with a 0.1 ns largest step, and the sizing sweep calls the same bench.
     - tests/test_bench.py halves the step on gu_xdecap_pp_8 at ss, -40 C, after a 10 ns ramp, where the figure is smallest, and requires a change under 2% or 10 ps (0.2237 ns against 0.2235 ns).
   * - 7
     - low
     - The Liberty files did not name the model set, which moves C_eff at ss by 6% to 8% against the kit's older set.
     - The Liberty header, the cell table's first line and the datasheet name the kit's combined models.
     - tests/test_characterise.py and tests/test_datasheet.py.
   * - 8
     - low
     - The README said that the block's core is drawn at 25% utilisation, and block/config.mk draws it at 30%.
     - The README gives the utilisation of block/config.mk and the reason, 27% in both since the repair of the fill step (section 6).
     - README.md section 4.

9 Cases of the fill step repair
===============================

A trial of the fill step on a second block, an 826-cell datapath with a 5 ns clock flowed on sky130hd with this library's views, passed the routed check and showed four faults that the gcd block hides. A reading of the code found the others. The cases are given in the following table, with the third review's T1 and T5 and the fill placement reading's U1, U2 and U4. U3 came with the gated cells: the step creates every decap_enN input, places its pin with place_pin on met3 at a side edge, and fails if a Ctrl pin is left unconnected. tests/test_fill_step.py runs pin access after the step on case blocks of 64 and 65 gated cells, and a case block with a Ctrl left open stops the step with the instance named (section 13.4).

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - case
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - high
     - Started from a folder that holds a folder named gucap (a clone's parent), `python -m gucap.fill` imported that folder as the package, and the step failed with "module 'gucap.cells' has no attribute 'PLANS'".
     - The step runs the package's own script, build/venv/bin/gucap-fill, which never puts the working folder on the import path.
     - tests/test_fill.py runs the script from a temporary folder holding gucap/cells/.
   * - 2
     - medium
     - The flow's last line was the generic "the fill plan failed", with the reason on the line above.
     - block/fill.tcl stops the flow with the step's own reason. A row cell with no gap says that a lower target does not help and a larger core does.
     - The flow run that stopped with "Error: global_route.tcl, 121 gucap fill: PWR_NETS_VOLTAGES gives no voltage for the power net VDD" (section 9.2), the same step on the 30% floor, which stopped on its shortfall, and tests/test_fill.py (the reason is the last line on stderr, and the row cell's message).
   * - 3
     - high
     - Gaps were taken in row order until the target was met. On the second block at 40% utilisation all 122 fill cells landed in rows 1 to 19 of 47, while the step said that it spread the fill over the rows.
     - analyze_power_grid writes the static voltage of every instance's power pin. Each gap is tiled with the best-ranked decap that fits, and the tiles are taken in order of the worst drop among the instances of the same and the adjacent rows within 10 um. Buffers added by resizing and clock-tree synthesis have no supply pin joined until the flow's final report, so the step runs global_connect first (at 30% the analysis saw 365 of 538 instances without it).
     - tests/test_fill.py on case floors and voltage files with the worst drop at either end (both orders), and the next drop taken once the worst is full. Section 9.1 gives the gcd block's fill against its drop map.
   * - 4
     - high
     - A cell table without the decap_8 row, a repeated decap_4 row with a lower peak (it replaced the 4.2 V row, so the cell passed a 4.0 V bound), a repeated Liberty cell group, and a Liberty file of another corner than the table were all accepted.
     - Each fails with the cell, the file and, where the input has one, the line. The Liberty file's nominal voltage and temperature must be those of its corner's rows in the table, and a kit cell in a gucap Liberty file fails.
     - tests/test_fill.py, one case each, and a case with each kit width removed.
   * - T1
     - high
     - Case T1 of the third review: decap_3 and decap_6 had no row in the cell table, so a step that asks for them failed on every build.
     - Every width of the kit's decaps (decap_3, decap_4, decap_6, decap_8 and decap_12) is characterised as its own row of the cell table, with the same benches on its own extracted netlist, and the step reads the kit candidates from the table only.
     - The six new rows of doc/cells.csv, and tests/test_fill.py with each kit row removed.
   * - 5, T5
     - medium
     - The block's 117 gu_xdecap_8 and row cells gave 1503.8 fF at 1 GHz at tt and 1093.4 fF at ss, 27% under the target, while the report said that it was met.
     - Each candidate is ranked and counted by the lower of its 1 GHz figures at tt and ss, and the report gives the total at each corner. At 30% utilisation the free area then holds 1426.3 fF within the bound, 73.7 fF short, so the core is drawn at 27%.
     - tests/test_fill.py on case figures where tt and ss rank two cells in opposite orders, in both orders, and the block's report (section 9.1).
   * - 6
     - high
     - The bound read the pulse held 100 ps only, so a cell that passes the kit's 4.2 V when held longer was admitted without a word.
     - The bound names its hold (100 ps, 1 ns, 10 ns, or the worst of the three by default) and takes the higher of the corners' peaks. The Liberty files carry gu_vox_1ns_v and gu_vox_10ns_v beside gu_vox_100ps_v and gu_vox_peak_v. block/config.mk reads the bound at 100 ps and gives the reason.
     - tests/test_fill.py: gu_xdecap_8 of the case figures (3.80 V held 100 ps, 4.30 V held 10 ns) refused by a 4.0 V bound under the default hold and kept at 100 ps, and the higher corner taken in either order. Section 9.1 gives what the fill places under each hold.
   * - 7
     - medium
     - With a row cell giving 10.8 fF against a 5 fF target and a 3.0 V bound, the step failed with "no decap meets the stress bound" although the target was met.
     - When the row cells meet the target, no further decap is placed and the step passes. The report gives the row cells and the fill under the bound as separate sections.
     - tests/test_fill.py, and the report's sections.
   * - 8
     - low
     - `make lib` started one worker a core and `make block` gave the flow NUM_CORES from nproc, so neither could be held to fewer cores.
     - Both take JOBS (default nproc), and the README says so.
     - The Makefile, read with `make -n`.
   * - 9
     - low
     - tests/test_cells.py judged nwell.2a and difftap.9 distances and the LEF macro text, which signoff's drc, abutment and lef checks judge. The port-name instancing test rewrote tests/cases/reordered.spice, one test asserted the size of a time axis that it built itself, the unsettled start-up pick was tested in one order and with no tie, and the site tolerance, the row orientation check and the pulse top had no case just past their limits.
     - The duplicated tests are removed, keeping those of the generators' own parameters. The other tests write to a temporary folder, assert on the bench's output, and take each limit from both sides.
     - tests/test_cells.py, tests/test_characterise.py, tests/test_bench.py and tests/test_fill.py.
   * - 10
     - medium
     - gucap/bench.py held netlist parsing, the device under test, six benches and the sign-off entry in 969 lines, and imported gucap.candidates inside tb_droop to break a circle.
     - The benches are the subpackage gucap/bench/: netlist.py (netlists and the device under test), smallsignal.py (AC, step and leakage), transient.py (pulse, droop and start-up), figures.py (figures against the kit fill) and entry.py (the sign-off entry, the only module that imports gucap.candidates).
     - The characterisation rerun after the split: the 20 rows of doc/cells.csv equal those before it figure for figure, and the Liberty files are equal byte for byte.
   * - U1
     - high
     - insert_decap refused to run beside the row cells (DPL-0054), because the gucap cells are CLASS CORE SPACER like the kit's decaps, and remove_fillers would delete the row cells.
     - insert_decap is not used. The step places its own cells in the gaps ordered by the drop map.
     - The block flow with the row cells and the fill in one step, passing the routed check.
   * - U2
     - high
     - insert_decap stopped at 89 cells and 1006 fF of a 1500 fF target with 409 free sites left, said so in a log line only, and crashed when called again.
     - The step counts what it placed from its own figures, fails with the shortfall in fF, and reports the free area before the step, the area used and the area left.
     - tests/test_fill.py (the target just reached and just missed), and the block's report.
   * - U4
     - medium
     - analyze_power_grid crashes on a power net with no shapes and stops on one with its rails only (PSM-0069).
     - Before the analysis the step counts the power net's straps above its rails' layer and fails with the net named. It analyses the block's one power net and places on the same net.
     - tests/test_fill_step.py runs block/fill.tcl in OpenROAD on case blocks with no shape, a met1 rail, two met1 shapes, and a met1 rail with a met2 strap, which passes the check.

9.1 Fill of the gcd block
-------------------------

The fill below is that of the CI run of commit 0927503 on a clean clone limited to two cores. The core is drawn at 27%, the target is 1500 fF at 1 GHz, and the bound is 4.0 V held 100 ps (block/config.mk gives the reason). gu_xdecap_16 ranks first, at 0.921 fF/um2 counted at the lower corner, against 0.896 for gu_xdecap_8 and 0.587 for gu_xdecap_lc_8. gu_xdecap_4 (4.138 V), gu_xdecap_pp_8 (4.132 V) and the kit's decaps (4.2 V) are over the bound. The report's sections are given in the following table, in fF at 1 GHz and um2.

.. list-table::
   :header-rows: 1
   :widths: 30 10 14 14 14 18

   * - cell
     - count
     - C at tt
     - C at ss
     - area
     - vox_100ps (V)
   * - row cells, one of each
     - 6
     - 67.3
     - 54.2
     - 58.81
     - 4.138
   * - fill, gu_xdecap_16
     - 49
     - 1204.6
     - 903.7
     - 980.94
     - 3.788
   * - fill, gu_xdecap_8
     - 61
     - 755.7
     - 546.9
     - 610.59
     - 3.788
   * - block
     - 116
     - 2027.7
     - 1504.8
     - 1650.33
     - 4.138

Counted at each cell's lower corner the block holds 1504.7 fF. The free area before the step was 3422.03 um2, and within the bound it holds 1992.7 fF of the ranked decaps, so the target takes 75% of it. The previous step's fill of the 30% core gave 1504.4 fF at tt and about 1093 fF at ss.

The analysis at the fill step gives a worst static drop on VDD of 0.642 mV, in rows 12 to 15 at the middle of the core, and 0.06 to 0.16 mV in the rows at its lower and upper edges. The six row cells take the gaps next to the worst drop (rows 12, 13, 14 and 16, at 0.595 to 0.642 mV). The free gaps then hold 138 tiles. The fill takes 110 of them, from 0.595 mV down to 0.069 mV, and leaves the 28 of the lowest drop empty, 13 of them with no instance within 10 um. Rows 13, 15, 17 and 19 receive no fill, because their free sites lie in gaps of fewer than 8 sites.

`build/venv/bin/gucap-fill`, run again on the floor dump and voltage file of the same CI run with the bound and hold of each line, gives the fills of the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - bound
     - hold
     - fill
   * - 4.0 V
     - 100 ps
     - 49 gu_xdecap_16 and 61 gu_xdecap_8, as placed (1960.3 fF at tt and 1450.6 fF at ss, 1591.5 um2)
   * - 4.0 V
     - 1 ns, 10 ns or worst
     - none: the step stops, because no decap meets the bound and the row cells give 54.1 fF
   * - 4.2 V, or none
     - any
     - the kit's decaps only: 12 decap_12, 8 decap_8, 11 decap_6, 16 decap_4 and 9 decap_3 (1503.9 fF at tt and 1478.9 fF at ss, 456.7 um2)

The kit's decaps give the target in 29% of the area that the gucap cells need, and only the 100 ps hold separates them on oxide stress. Held 1 ns, gu_xdecap_lc_8 stays at 4.112 V at tt and 3.991 V at ss, so a bound of 4.12 V at that hold admits it alone, and the free area then holds 1300.4 fF, 199.6 fF short of the target.

The worst setup slack of the block is -1.543 ns with the fill and -1.509 ns without it, both from the same post-CTS database. The run without the fill repeated the flow from global routing on a copy of build/block with PRE_GLOBAL_ROUTE_TCL empty. After clock-tree synthesis the slack is -1.582 ns. The routed check does not judge timing.

`signoff run` of the same CI run passes routed with every row cell in the block. Magic and KLayout find no violation in 6_final.gds, and LVS matches 4532 devices.

9.2 Runs of the repair
----------------------

The first flow at 27% stopped with "Error: global_route.tcl, 121 gucap fill: PWR_NETS_VOLTAGES gives no voltage for the power net VDD", because the flow clears the platform's PWR_NETS_VOLTAGES before global routing. That line was the flow's last error, which case 2 asks for. The step now reads the platform's value as GUCAP_PWR_NETS_VOLTAGES, which block/config.mk sets. The same step run in OpenROAD on the 30% core's post-CTS database stopped with "gucap fill: the target of 1500.0 fF at 1 GHz is 73.7 fF short: the free area holds 1426.3 fF of the ranked decaps" as its error.

The characterisation was rerun after the bench split with the cells of commit b3a8da5. Its 20 rows equal those of doc/cells.csv at commit e23e69366a figure for figure, and its Liberty files equal the committed ones byte for byte. The characterisation with the kit widths added (commit a394b5a) adds the rows of decap_3, decap_6 and decap_12 at both corners and leaves the other 20 rows unchanged.

10 Mod3 cell
============

gu_xdecap_pps_8 is the circuit of gu_xdecap_pp_8 with the smallest NMOS that the rule table and the kit's model bins allow, W 0.42 um (difftap.2) and L 0.15 um (poly.1a). The nfet_01v8 model of the combined set has no bin below L 0.15 um or W 0.42 um. The NMOS strip keeps the order of the pp cell (aid, VGND source, main gate, Y drain at the right side) and sits at the bottom of the nfet row, from 0.235 um to 0.655 um. Its sizes and the choices behind them are listed below.

- The main gate runs up through the channel as the PMOS aid (XAP), so the aid is 0.15 um long, and a 0.15 um stem can't hold the X contact (licon.1 and licon.8 need 0.27 um). A poly pad 0.27 um wide widens the stem to the right, towards the Y drain, around the contact only. A first drawing widened the whole stem to 0.27 um towards the NMOS aid and kept a 0.27 um PMOS aid. signoff drc found li.3 between the two gate pads, 0.15 um apart, and poly.4 where the NMOS aid stem passed the end of the long PMOS finger. Mending both needs a 0.40 um VGND source region, which takes 0.12 um from the window.
- The two VPWR contact columns beside the 0.15 um PMOS aid are 0.10 um apart on li1, so they are merged, as beside the aid of the two-finger group.
- The shorter NMOS moves the widened nwell's right step 0.12 um nearer the cell's right side than in gu_xdecap_pp_8 (1.705 um against 1.825 um, finding R4), so the window is 0.12 um wider. The finger through the window grows from L 0.33 um to 0.45 um, and the PMOS gates on Y carry 1.91 um2 against 1.71 um2 (12% more), while the main NMOS gate falls from 0.162 um2 to 0.063 um2.
- The router completes X and Y on met1 in the channel, as it does Y in gu_xdecap_pp_8, and the LEF covers both with OBS.

The PMOS side was sized in `python -m gucap.sizing --extracted` at commit c9d5097654 (doc/sizing_extracted.csv), on drawn and extracted variants. A window trimmed from the NMOS side moves length from the finger through the window (W 1.67 um) to the long finger (W 0.875 um), and a 0.35 um NMOS aid narrows the window by 0.08 um. The results at tt, with the worst start-up over both ramps, both corners and three temperatures, are given in the following table. The stress ratio is the worst of the three holds against the kit's decap_8.

.. list-table::
   :header-rows: 1

   * - variant
     - aid length (um)
     - window trim (um)
     - deep finger L (um)
     - long finger L (um)
     - worst start-up (ns)
     - C_eff at 10 MHz (fF)
     - C_eff at 1 GHz (fF)
     - stress ratio
   * - gu_xdecap_pps_8 (chosen)
     - 0.27
     - 0
     - 0.45
     - 0.98
     - 0.9
     - 18.41
     - 16.68
     - 1.0009
   * - gu_xdecap_pps_8_trim0p10
     - 0.27
     - 0.10
     - 0.35
     - 1.08
     - 0.7
     - 17.79
     - 16.30
     - 1.0007
   * - gu_xdecap_pps_8_trim0p20
     - 0.27
     - 0.20
     - 0.25
     - 1.18
     - 0.5
     - 17.16
     - 15.92
     - 1.0006
   * - gu_xdecap_pps_8_aid0p35
     - 0.35
     - 0
     - 0.37
     - 1.06
     - 0.8
     - 17.92
     - 16.37
     - 1.0007

The capacitance at 1 GHz follows the PMOS gate area on Y, because the kit's shipped cards, which are quasi-static, give the PMOS channel no resistance (under the NQS copy of section 12 gu_xdecap_pps_8 keeps 16.33 fF at tt), and the small NMOS that charges those gates keeps the roll-off to 9% at 1 GHz. The widest window with the shortest aid that carries a contact gives the most, 16.68 fF at 1 GHz in 10.01 um2, and starts within 1 ns at worst (ss, -40 C, 10 ns ramp), so no longer aid is needed. Every variant peaks at 4.20 V to 4.21 V held 1 ns or 10 ns, so the sweep does not trade stress against capacitance.

The characterisation at commit 8c77dc91ae (doc/cells.csv) sets the cell beside gu_xdecap_pp_8 at tt as follows: 18.41 fF against 17.69 fF at 10 MHz, 16.68 fF against 16.28 fF at 1 GHz, R_eff 2482 ohm against 2316 ohm, and a 100 ps peak of 4.102 V against 4.132 V. At ss both give 14.4 fF at 1 GHz, so the fill counts them alike. The thesis's Mod3 (section 4.6) lowers R_eff greatly against Mod2. Here the fit reads 7% more R_eff for Mod3, although its NMOS has 26% more W/L, and the cause was not isolated. The second setup gives the two cells nearly the same response (2.23e4 A/s against 2.36e4 A/s, 17.38 fF against 16.79 fF), and section 3 of doc/datasheet.rst sets both beside the thesis's five designs.

The block's fill step places the pair of finding R4 before the other row cells: gu_xdecap_pp_8 in an R0 row directly above gu_xdecap_pps_8 in the MX row below, at the same x and at the worst drop where both rows have the sites, and fails with the pair named when no such place is free. tests/test_fill.py covers the pair (the worst drop at each of two places in both orders, an R0 row below an MX row never taken, one site short failing, one of the two alone placed as an ordinary row cell). In the flow of commit 8c77dc91ae (`make flow`), the step put gu_xdecap_pp_8 in ROW_12 above gu_xdecap_pps_8 in ROW_11 and then 109 fill cells (48 gu_xdecap_16 and 61 gu_xdecap_8), 1500.7 fF counted at 1 GHz. `signoff run signoff/gucap.toml` on that block passed routed, with no violation from Magic or KLayout and 7147 devices matched in LVS. With the 4.0 V bound held 100 ps, gu_xdecap_pps_8 (4.102 V) is placed only as a row cell.

The second transient setup of the thesis (section 4.3) is measured on every decap and its kit fill. VPWR falls by a tenth of VDD in 1 ns from an ideal source. The rise slope is 0.8 times the peak discharge current over the time between its 10% and 90% crossings, and the average capacitance is the charge over the ramp divided by the voltage step. The checks of tests/test_bench.py are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 40 22 16

   * - figure
     - compared with
     - result
     - allowed
   * - average capacitance
     - a plain 50 fF capacitor behind 10 ohm (tests/cases/gu_case_ramp_cap.spice)
     - 49.97 fF
     - 2%
   * - rise slope
     - 100 ohm in series with 30 fF (tests/cases/gu_case_ramp_rc.spice) against 0.8 C s / (R C ln 9), s being the ramp's slope, 6.554e5 A/s
     - 6.554e5 A/s, within 0.01%
     - 1%
   * - time step
     - the same bench at half the 0.1 ps step, on the extracted 3-site kit fill at tt, whose wiring draws a tenth of the peak within the first step
     - 0.15% (slope), under 0.001% (average capacitance)
     - 0.2%
   * - oxide voltage by device and terminal
     - vox_peak_v of the same run, at each hold on gu_xdecap_8, and case netlists with known gate voltages
     - the worst of the four equals vox_peak_v
     - exact

The peak oxide voltage is also given by device type and terminal, the source of a device being its terminal on a rail. On gu_xdecap_8 the PMOS's V_GD and the NMOS's V_GD are the same node pair, X against Y, so they are equal.

11 Cases of the fill and bench repair
=====================================

A review of the landed fill step and benches found that three drop picks of the fill step could turn into least-drop picks with no test failing, that several garbled inputs were accepted, that the stacked pair's search grew with the square of the block, and that the pulse, its holds, the corners and the start-up pick were written in several places. The cases are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - case
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - high
     - On a copy of gucap/fill.py with max turned into min in the drop map's worst drop of the instances in reach, in the stacked pair's worse of its two drops, or in the report's worst drop of a row, every test passed, because no case floor had two instances in reach, or two pair cells, with unequal drops.
     - Case floors with unequal drops in reach of one position, each run in both orders.
     - tests/test_fill.py: test_drop_map_takes_the_worst_of_two_instances_in_reach_in_both_orders (tests/cases/fill/floor_near.txt), test_pair_ranks_by_the_worse_of_two_unequal_drops_in_both_orders (floor_pair_both.txt) and test_report_gives_each_row_its_worst_drop_in_both_orders, which reads the report's section "placement against the drop". On three copies of the package, each with one pick turned into min, exactly the two cases of the test of that pick fail, and the other 111 tests of tests/test_fill.py pass.
   * - 2
     - medium
     - An instance box with x1 below x0 marked no site taken, so fill could land on the instance. A supply of zero or below, and a voltage below 0 V or above the supply, were read, and a voltage file of the ground net read as 1800 mV of drop everywhere. A bad row named the file only, and a blank line in the cell table shifted the line named for every later row by one.
     - Each fails with the file and line: an empty instance box, a supply of zero or below, a voltage outside 0 V to the supply, a terminal that is not a power pin of the power net (block/fill.tcl now writes those pin names on the floor's power line), a bad row, and a blank line in the cell table. An area that rounds to no whole site fails.
     - tests/test_fill.py, with each limit on both sides: x1 at x0 and one unit past it, a supply of 0 V and of 1 mV, voltages 1 uV below 0 V and 1 uV above 1.8 V against 0 V and 1.8 V, a ground-net file, and areas of 0, 0.0009 and 0.9991 sites.
   * - 3
     - high
     - The stacked pair's search compared every gap with every other. On stacked copies of the gcd floor, planning took 0.18 s for one copy and 38.9 s for 64, and indexing by row alone would stay square in the row width (V4).
     - The gaps of each VGND rail, above and below, are sorted by x and merged, so that a pair is tested only as the merge passes it, and the search fails the step if it ever tests more gap pairs than there are gaps. The drop map and the free-site reader find the rows of an instance by bisection instead of scanning every row, and the drop map finds the instances in reach by bisection.
     - tests/test_fill.py: the merge finds the same overlapping pairs as an all-pairs search on the gcd floor and on its 2 x 2 tile, the 8 x 8 tile plans with fewer pair tests than gaps, and a count one past the bound fails. `make bench` plans the committed gcd floor (tests/cases/fill/gcd_floor.txt and gcd_voltages.csv, written by the flow) tiled 1 x 1 to 8 x 8, as given below.
   * - 4
     - medium
     - A cell or kit fill whose layout draws nwell that gives no in-row share got nwell=None, and its leakage bench ran without the junction and read low. A kit fill dropped the whole junction when one part had no share.
     - A layout that draws nwell must give its share, or the bench fails with the cell named. A kit fill sums the shares of its parts, and a part that draws no nwell adds nothing.
     - tests/test_junction.py (nwell inside, outside and absent, on made-up layouts and a made-up kit GDS) and tests/test_bench.py (kit fills in both orders, and every cell and kit fill of the library carrying its junction).
   * - 5
     - medium
     - transient.py read every negative start-up figure as 0 ns, so a wrong net pair or probe order passed as a fast start-up.
     - A residue within one time step reads 0, and anything beyond it fails the run.
     - tests/test_bench.py at 0.99 and 1.01 of a step, and the same residue at half the step. The 72 start-up runs of the library's decaps are all positive, at least 0.028 ns.
   * - 6
     - medium
     - The pulse level and holds were typed again in characterise.py, fill.py, datasheet.py and tests/test_fill.py, the corners and temperatures in sizing.py and the datasheet, and the worst start-up was picked in two functions.
     - gucap/bench/transient.py defines the pulse, its holds, their table columns and their names in words. characterise.py, fill.py and datasheet.py build attributes, columns and sentences from them, sizing.py and the datasheet read the corners and temperatures from the specification, and characterise.worst_run calls transient.worst_startup.
     - tests/test_characterise.py (the hold attributes and the Liberty comment follow the pulse), tests/test_datasheet.py (a changed pulse reaches the datasheet, and the start-up sentence follows the corners), tests/test_sizing.py (the sweep's conditions follow the specification) and tests/test_fill.py (the report line built from the pulse's names).
   * - 7
     - medium
     - The thesis's first setup (section 4.3) switches about a tenth of the decap's capacitance, inverter included. The bench adds a tenth of the kit fill's C_eff on top of inv_2's own, so the 8-site droop switches 6.48 fF against 3.48 fF of load.
     - The setup is kept, because the specification's droop rows are measured with it. The switched capacitance (droop_csw_ff) and its ratio to the kit fill's C_eff (droop_csw_ratio) are measured on every kit fill and carried by each decap of that width, in the cell table, in the droop study (tb_droop prints them for every design) and beside every droop of the datasheet, which states the departure and its reason.
     - tests/test_bench.py (the published figure equals the ideal-supply run, and the ratio against a hand quotient), tests/test_study.py (a study run without either figure fails) and tests/test_datasheet.py (a missing, garbled or disagreeing figure stops the datasheet). At tt the 8-site kit fill switches 6.48 fF, 0.186 of its 34.82 fF (doc/cells.csv at 96c6ce75f6), and 6.16 fF, 0.194 of its schematic C_eff, in the droop study (doc/droop_study.csv at 709862f2f5).
   * - 8
     - low
     - The datasheet did not say that its rise slope is the project's own definition, paired V_GD NMOS with V_GS PMOS for a reason that does not hold, printed a stress ratio of 1 for the kit rows and rounded 4.2049 V and 1.0012 to 4.2 and 1, and showed no row of decap_3, decap_6 and decap_12. This review had stale lines, and the README named doc/cells.csv as the output of `python -m gucap liberty`.
     - The datasheet says both things of the slope, puts V_GD NMOS beside V_GD PMOS, which equals it by circuit, prints oxide voltages and ratios to four decimals and no stress ratio for a kit row, and has a table of every kit decap width at each corner. The stale lines of R1, R9, S1 and sections 3, 4, 6, 8 and 10 are corrected, and the README names build/doc/cells.csv.
     - tests/test_datasheet.py (every row of the cell table is in a datasheet table, a 0.1% difference shows, a kit row has no stress ratio).

11.1 Runs of the repair
-----------------------

`make bench` at commit e74b2b2 planned the committed gcd floor, tiled side by side and stacked, with the block's target of 1500 fF a copy and its 4.0 V bound held 100 ps, on the committed Liberty files and cell table. Each time is the least of five plans with the garbage collector held off, and is given in the following table.

.. list-table::
   :header-rows: 1

   * - tile
     - instances
     - gaps
     - gap pairs tested
     - fill cells
     - time (s)
     - over 1 x 1
   * - 1 x 1
     - 550
     - 315
     - 284
     - 109
     - 0.018
     - 1.0
   * - 2 x 2
     - 2200
     - 1196
     - 1114
     - 446
     - 0.091
     - 5.0
   * - 4 x 4
     - 8800
     - 4656
     - 4412
     - 1783
     - 0.387
     - 21.1
   * - 8 x 8
     - 35200
     - 18368
     - 17560
     - 7084
     - 1.188
     - 64.8

The ratio for 64 copies moved between 44 and 65 over repeated runs on this machine. The search that compared every gap with every other took 38.9 s for 64 stacked copies against 0.18 s for one, 216 times as long. On the committed gcd floor the plan of the package at commit 4110595 places the same 116 cells, at the same places and with the same drops, as that of commit 8d27643, which still compared every gap with every other.

The floor and voltage file in tests/cases/fill/ come from the fill step of a `make flow` run on commit 8d27643 with gucap/fill.py and block/fill.tcl of commit 4110595 in its tree. The characterisation at commit 96c6ce75f6 repeats that build's figures unchanged and adds only the two switched-capacitance columns. The step's report of that flow equals the report of the flow of commit 8d27643 line for line, but for the words of the stress bound.

12 Cases of the fourth reading
==============================

A probe of the kit's decap with the BSIM4 NQS flags set found that the shipped cards give a plain decap no channel resistance, so every decap and kit row is now characterised under the shipped cards and under a derived NQS copy of the models. The findings V1 to V3 of the fourth reading of the plan apply to that change, and are given in the following table. V4 is case 3 of section 11, and V5 belongs to the symbiotic study, which is not built yet (signoff/pending, unbuilt:study:symbiotic).

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - case
     - severity
     - failing case
     - fix
     - covered by
   * - V1
     - high
     - In its on-state a cross-coupled cell holds its inner devices at Vds = 0, and the sign of the operating point's residue picks BSIM4's source and drain mode. gu_xdecap_8 read 12.39 fF at 1 GHz at tt with the bench's nodeset and 12.85 fF without it, at the same node voltages. A limit on the spread would fail a cell that is in its on-state.
     - The AC bench runs once with 1 pA into X and out of Y and once the other way, and publishes the lower C_eff and the higher R_eff with the spread at 1 GHz as ceff_1g_mode_pct, which carries no limit. X and Y must lie within 1 mV of their rails at the operating point, or the run fails with the cell named.
     - tests/test_bench.py: test_both_modes_of_gu_xdecap_8_at_one_point (12.39 and 12.85 fF within 1%), test_cell_held_in_its_off_state_fails (tests/cases/gu_case_offstate.spice), test_operating_point_on_state_just_past_one_millivolt and test_published_mode_takes_lower_ceff_and_higher_reff_in_both_orders.
   * - V2
     - high
     - A bound read from the shipped figures alone admits a cross-coupled cell whose gate nodes lag further under NQS. gu_xdecap_8 peaks at 4.297 V over the three holds at tt with the shipped cards and at 4.645 V with NQS.
     - Every hold runs under both models (vox_100ps_nqs_v to vox_peak_nqs_v and stress_ratio_nqs). The fill ranks and counts each candidate by the lowest of its 1 GHz figures over tt and ss under both models, bounds it by the highest peak at the bound's hold over the same four, and reports the totals of all four.
     - tests/test_fill.py: test_a_cell_over_the_bound_under_one_charge_model_only_is_refused_in_both_orders, test_a_case_cell_within_the_bound_under_the_shipped_cards_only_is_refused, test_rank_and_count_take_the_lowest_of_the_four_views_in_both_orders, test_the_bound_reads_the_highest_view_in_either_order and test_report_totals_of_the_four_views_equal_a_hand_sum.
   * - V3
     - high
     - The kit's combined models copied to another folder stop at the first relative include of a corner file, which reaches into libs.ref, so every NQS run would stop.
     - gucap/models.py writes build/models/sky130.lib.spice with every include made absolute and build/models/continuous/models_fet.spice with trnqsmod and acnqsmod at 1. It fails unless each flag is set once on every card (373 cards, nine with trnqsmod on a line of its own), and reads both flags back with showmod on one nfet_01v8 and one pfet_01v8_hvt bin. The special, rf and legacy cards that the corner files take from libs.ref stay quasi-static.
     - tests/test_models.py: a case card set with a flag on a line of its own (counted) and one with a flag missing (fails), a flag set twice, missing kit files and the kit name nokit (fail), every include absolute and present, only the flags changed, the moved copy loaded with both flags read as 1, and the shipped cards failing the same check.

12.1 Runs of the repair
-----------------------

The hand check of R_eff (tests/test_channel.py) takes the kit's decap_8 at tt under NQS. Its channels give R_ch = 21.9 kohm (nfet_01v8) and 62.7 kohm (pfet_01v8_hvt) at Vds = 50 mV and abs(Vgs) = 1.8 V, so R_ch/12 is 1826 and 5229 ohm. With each channel as a distributed RC line fed at both ends, Cox W L from the card's toxe, and the rest of the cell's C_eff beside them, the bench's fit gives a hand estimate of 1808 ohm against 1642 ohm measured (10% above, 15% allowed). The two R_ch/12 in plain parallel give 1353 ohm, 18% below, because the fit weights each branch by its capacitance and averages over 10 MHz to 10 GHz. The figures are those of build/doc/reff_check.csv, which `make lib` writes and doc/reff_check.csv keeps.

The characterisation takes the AC, step, pulse, droop and ramp benches again under the NQS copy, and keeps leakage and start-up on the shipped cards.

12.2 Fill of the gcd block under both models
--------------------------------------------

The flow was rerun at commit bcbf40d with the Liberty files and cell table of its own `make lib` (commit df50fca315 in their banners). The core, the target of 1500 fF at 1 GHz and the bound of 4.0 V held 100 ps are unchanged. The step of commit 715e75b, run on the floor dump and voltage file of the same flow with the committed figures of that commit, gives the fill before the change. Both are given in the following table, in fF at 1 GHz as counted and um2.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - 
     - before, shipped cards at tt and ss
     - after, tt and ss under both models
   * - fill cells
     - 48 gu_xdecap_16 and 61 gu_xdecap_8
     - 178 gu_xdecap_8
   * - fill counted
     - 1432.1
     - 1445.5
   * - block counted, row cells included
     - 1500.7
     - 1507.9
   * - fill area
     - 1571.51
     - 1781.71

Every cell is now counted at ss under NQS, and at the lower of its two source and drain modes. gu_xdecap_8 falls from 8.97 to 8.12 fF and gu_xdecap_16 from 18.44 to 16.05 fF, so gu_xdecap_8 ranks first at 0.811 fF/um2 against 0.802 for gu_xdecap_16, and the fill takes 13% more area for the same target. The kit's decaps stay over the bound at 4.2 V under both models, and their counted capacitance falls most (decap_12 from 55.36 to 23.37 fF at ss). The bound's 100 ps figures rise little under NQS (gu_xdecap_8 at ss from 3.514 to 3.614 V), while the worst of the three holds of gu_xdecap_8 rises from 4.297 to 4.645 V at tt.

13 Gated cells
==============

gu_gdecap_12 and gu_gdecap_24 are built as the plan's section 2.3 describes, with the header that the gating study of section 13.1 chose. Findings R6, R7, S2, T4 and U3 apply to them, and their rows above name the tests and runs of this section.

13.1 Gating study
-----------------

The header cell (cells/gu_gdecap_12.spice) is set against a footer candidate (cells/candidates/gu_gdecap_12_footer.spice) in schematic at tt and 1.8 V by `make gating`, which writes doc/gating_study.csv. The footer is an nfet_01v8 of two fingers of W 0.58 um and L 0.5 um between a virtual ground and VGND, driven from Ctrl through two long-channel inverters, with the same decap devices as the header cell and the gated NMOS half's gate on VPWR, so that the NMOS oxide is still the gated one. The figures of the run at commit ecc31dee69, at 25 C with the worst Ctrl rail deviation over -40, 25 and 100 C, are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - gating
     - R_eff, shipped (ohm)
     - R_eff, NQS (ohm)
     - C_eff at 1 GHz, shipped (fF)
     - worst rail, shipped (%)
     - Ctrl low leakage (nA)
     - Ctrl high leakage (nA)
   * - header
     - 822
     - 1216
     - 34.15
     - 4.95
     - 1.44e-4
     - 2.26e-3
   * - footer
     - 942
     - 1245
     - 38.91
     - 1.49
     - 7.79e-4
     - 7.79e-4

The header is kept, because it gives 0.87 times the footer's R_eff on the shipped cards and 0.98 times on the NQS cards. The footer disturbs the rails less, and both stay far within the 10% of the ctrl_rail rows. With Ctrl low each virtual rail floats, so the Ctrl-low figures are the off currents of the header cell's inverter and of the footer's buffer, not of the gating devices, and the cards carry no gate current, so the saving of the gated oxide can't be shown. The first run of the study, on the first drawn design, read the same lower Ctrl-low current for the header and took it as the header's own; the datasheet now states what the figure measures.

13.2 Layout
-----------

Each cell is one row of strips. The inverter (nfet_01v8 W 0.6 um and pfet_01v8_hvt W 0.42 um, both L 0.15 um) sits at the left side, its gate one poly column across the channel. Its source and drain columns are one short gate apart, so the Ctrl pin stands left of the gate in the channel, a 0.17 um li1 strip over a licon on a poly tab. The inverter's drains face the header on the right and are joined by one li1 column. The top strip holds the header fingers (L 0.15 um) and then the plain PMOS half, all on VPWR and the row's nwell, and the bottom strip the gated NMOS half. The header gates are joined by a poly bar in the channel, contacted at its left end where the pad overlaps the inverter's drain column. The gated NMOS is contacted on a tab 0.21 um (poly.2) right of that bar at the low contact row, and the virtual supply runs on li1 from the header drains along that row. The source and drain columns of the gated NMOS sit on SLEEP, and a met1 strap along the low contact row joins them to the inverter's drain column, because the header drains cross the channel on li1. The plain PMOS is contacted on a tab on its last gate at the high contact row, placed clear of the SLEEP columns, and tied down to VGND on li1 over a gated NMOS gate. The gated NMOS is 0.58 um wide, 20 nm under the row, because a PMOS tab at the high contact row reaches down to 1.155 um and must clear the NMOS endcap at 0.945 um by poly.2. The fingers of each half (2 in gu_gdecap_12, 4 in gu_gdecap_24) are joined by poly bars over their inner regions, 0.075 um (poly.4) clear of the diffusion, so each half needs one contact. The first drawn design had no met1 inside, its gated NMOS on VGND and a 0.42/1.0 um inverter (section 14).

tests/test_gated_cells.py checks that the drawn sizes are those of the schematics, that the Ctrl pin is one li1 box holding its label, that the SLEEP strap lands on the inverter's drain and every gated NMOS region, and that a plan of 8 sites draws while 7 sites leaves no room for the plain PMOS tie and 6 sites leaves the PMOS half under poly.1a. tests/faults/gdecap_12_ctrl_open.patch removes the licon of the header's gate bar in gu_gdecap_12, its only contact, so that the header gates float apart from the inverter's output.

13.3 Independent checks
-----------------------

The checks of the first drawn gated cells' figures are given in the following table, and section 14.3 gives them for the cells as now drawn. The Ctrl figures come from the `make lib` run at commit 59e3b2cee5 (the doc/cells.csv and doc/header_check.csv of that commit), and the charge and L di/dt figures from the comment lines of tb_gu_gdecap_12_power and tb_gu_gdecap_24_power in the sign-off run of section 13.4.

.. list-table::
   :header-rows: 1
   :widths: 24 34 28 14

   * - figure
     - compared with
     - result
     - allowed
   * - charge of each on edge, 64 cells
     - 64 times the charge of one cell on ideal rails: its virtual supply from 0 V to VDD (driven through a probe port, header off), its header gate and its inverter
     - gu_gdecap_12 2.090 pC against 2.044 pC at tt and 25 C, every run of both cells 1.7% to 2.3% above
     - 10%
   * - worst rail deviation
     - (L_VPWR + L_VGND) di/dt plus the rails' IR, from that charge over the measured width of the supply current's pulse
     - gu_gdecap_12 37.60 mV against 36.96 mV at tt and 25 C, every run of both cells 0.83 to 1.04 times
     - factor 1.5
   * - Ctrl pin capacitance, charge over a 0 V to VDD ramp (Liberty)
     - mean of the AC input capacitance at 10 MHz over 73 bias points from 0 V to VDD
     - gu_gdecap_12 5.845 fF against 5.643 fF at tt (3.5% lower) and 5.720 fF against 5.502 fF at ss (3.8% lower), gu_gdecap_24 5.845 fF against 5.637 fF at tt (3.6% lower) and 5.720 fF against 5.446 fF at ss (4.8% lower)
     - 10%
   * - off header of gu_gdecap_12, virtual supply at VGND, tt and 25 C
     - one reference finger of the same W and L at the same bias, its subthreshold current extrapolated to Vgs = 0 from 0.2 V and 0.3 V plus its gate-induced drain leakage, times the finger count
     - 2.957 pA against an estimate of 2.957 pA (0.02% above)
     - 10%

The last check is a second simulation rather than a hand estimate. The off header's current is almost all gate-induced drain leakage in the kit's cards, and its subthreshold part alone, which a hand estimate gives, is 0.011 pA (0.37%) of it. That comparison stays in tests/test_gated.py as a listed miss and on signoff/pending as check:header_subthreshold_gu_gdecap_12.

13.4 Runs
---------

`make lib` at commit 59e3b2cee5 characterised the first drawn cells with the rest of the library. `signoff run signoff/gucap.toml` on the same build at commit ab257cf, which commits its views and tables, with the gcd block flowed from it, passes lock, drc, abutment, lvs, pex, lef, original, liberty, logic, rebuilt, routed and faults for the nine cells. The ceff_agree rows of the gated cells read at most 0.026%, their startup rows at most 0.10 ns (Ctrl tied high, the virtual supply follows VPWR), and their ctrl_rail rows at most 2.05% for gu_gdecap_12 and 3.10% for gu_gdecap_24 over tt and ss at -40, 25 and 100 C, against 10%. The faults check catches gdecap_12_ctrl_open in lvs:gu_gdecap_12. The block's fill step places both gated cells as row cells on decap_en0, whose pin sits on met3 at the left die edge, and the routed check matches 7229 devices, and the run ends SIGNOFF OPEN on droop_improved alone (signoff/pending). Under the 4.0 V bound held 100 ps the fill takes no gated cell, because they peak at 4.43 V (gu_gdecap_12) and 4.20 V (gu_gdecap_24) at that hold.

14 Cases of the fifth reading
=============================

The fifth reading of the plan worked cases through the two later sets and the scaled Ctrl rail bench, and a second set of decks found the gated cells' header oxide stress. W1 and W6 apply to the gated cells and are given in the following table. W2 to W5 belong to the redundant-contact and thick-oxide sets, which are not built yet (signoff/pending, unbuilt:set:redundant_contact and unbuilt:set:thick_oxide).

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - case
     - severity
     - failing case
     - fix
     - covered by
   * - W1
     - high
     - The 64 cells of the Ctrl rail bench took 63 s to 119 s of one core a run, 24 runs in the characterisation and the sign-off. An instance's m does not reach the kit's fets, and the fet subcircuits' mult enters only a mismatch term that MC_MM_SWITCH = 0 turns off, so one cell with mult = 64 draws one cell's current.
     - gucap/models.py writes a scaled copy of each charge model under build/models/scaled, whose 20 fet M lines carry m = {mult}, and fails unless every fet subcircuit that owns an M line took it once. The bench simulates one probe with mult = 64 on every fet, m = 64 on every capacitor, the nwell junction's area and perimeter and the discharge current times 64, and one unscaled buf_4. Under sign-off it writes its own header from the scaled copy for the corner's process, VDD and temperature.
     - tests/test_gated.py: test_scaled_rail_agrees_with_64_explicit_extracted_cells (the redrawn gu_gdecap_12 extracted at ecc31dee69 reads 4.0351% and 2.2133 pC on each edge in both forms, alike to 1e-6, at tt and 25 C), test_scaled_line, test_nwell_junction_scales_by_area_and_perimeter, test_scaled_deck_on_the_kit_cards_fails and test_fet_that_mult_does_not_scale_whole_fails. tests/test_models.py: test_case_subcircuit_without_its_m_line_fails, test_m_line_already_scaled_fails, test_kit_m_lines_each_carry_m_once, test_nothing_but_the_m_lines_changes, test_scaled_copy_gives_mult_times_the_drain_current and test_shipped_cards_ignore_mult.
   * - W6
     - high
     - Under the 4.2 V pulse the first drawn gu_gdecap_12 peaked at 4.76 V and gu_gdecap_24 at 4.78 V, between the header's gate and the virtual supply, 13% past the kit's decap_12. The header's gate capacitance coupled SLEEP about 0.9 V below VGND on the falling edge, where only the inverter's 0.42/1.0 um NMOS held it, while VV lagged VPWR by about 1 V.
     - The gated NMOS half has its source and drain on SLEEP, so that its gate capacitance ties SLEEP to VV, and the inverter is short-channel (NMOS W 0.6 um, PMOS W 0.42 um, L 0.15 um) to carry the half's charge to VGND. Both halves are split into 2 fingers (gu_gdecap_12) or 4 (gu_gdecap_24), which keeps their channels short under the NQS cards.
     - doc/cells.csv at ecc31dee69 (section 14.2), the header oxide trials of section 14.1 (doc/header_trials.csv), tests/test_bench.py test_stress_ratio_sense_of_a_header_gate (tests/cases/gu_case_header_weak.spice above its kit fill, gu_case_header_firm.spice within 1%, and the ratio of the two in both orders), and tests/test_gating.py test_committed_trials_put_the_drawn_header_within_the_kit_fill.

14.1 Header oxide trials
------------------------

`make gating` runs the trials of the header oxide beside the gating study, on 12-site schematics at tt, 1.8 V and 25 C under both charge models, against the schematic of the kit's decap_12 under the same pulse, and writes doc/header_trials.csv. The figures of the run at commit ecc31dee69 on the shipped cards are given in the following table, and the datasheet's section 3.1 gives both cards.

.. list-table::
   :header-rows: 1
   :widths: 24 30 10 10 10 8 8

   * - trial
     - circuit
     - peak oxide, shipped (V)
     - peak oxide, NQS (V)
     - C_eff at 1 GHz, NQS (fF)
     - worst rail (%)
     - Ctrl low leakage (nA)
   * - gu_gdecap_12_first
     - first drawn design
     - 4.7515
     - 4.7195
     - 29.70
     - 2.81
     - 9.66e-5
   * - gu_gdecap_12_clamp
     - first design, NMOS capacitor of W 0.84 um and L 4 um from SLEEP to VGND
     - 4.3227
     - 4.6815
     - 29.50
     - 2.00
     - 9.65e-5
   * - gu_gdecap_12_sleep_weak
     - first design, NMOS half on SLEEP
     - 4.2129
     - 4.2000
     - 20.59
     - 3.27
     - 1.17e-4
   * - gu_gdecap_12_sleep_wide
     - NMOS half on SLEEP, inverter NMOS W 3.36 um and L 0.15 um
     - 4.2092
     - 4.2000
     - 31.51
     - 1.68
     - 2.25e-3
   * - gu_gdecap_12
     - drawn: NMOS half on SLEEP in two fingers, inverter NMOS W 0.6 um and L 0.15 um
     - 4.2044
     - 4.2000
     - 33.30
     - 4.95
     - 1.44e-4

Only the trials with the NMOS half on SLEEP stay within 1% of the kit fill's 4.2 V on both cards. The capacitor to VGND brings the shipped peak down to 4.32 V, still 2.9% above the kit fill, and leaves 4.68 V under NQS. The weak inverter leaves the NMOS half's charge behind 0.42/1.0 um, so its C_eff at 1 GHz falls by 30%. The 3.36 um inverter NMOS of sleep_wide does not fit the 0.6 um nfet row, and its short channel at that width leaks 23 times more with Ctrl low than the first design. The drawn design keeps the 0.6 um row, wins back the charge by splitting both halves into shorter fingers, and leaks 1.5 times more with Ctrl low than the first design at tt. Its rail deviation rises to 4.95% at worst, because the short inverter switches the header faster, within the 10% of the ctrl_rail rows.

14.2 Figures of the redrawn cells
---------------------------------

`make lib` on a clean clone at commit ecc31dee69 characterised the redrawn cells with the rest of the library (doc/cells.csv). The figures that moved are given in the following table beside those of the first drawn cells (commit 59e3b2cee5). The stress ratio is the worst over the three holds, against the equal-width kit fill.

.. list-table::
   :header-rows: 1
   :widths: 16 8 19 19 19 19

   * - cell
     - corner
     - stress ratio, shipped and NQS, first
     - stress ratio, shipped and NQS, redrawn
     - C_eff at 1 GHz, shipped and NQS, first (fF)
     - C_eff at 1 GHz, shipped and NQS, redrawn (fF)
   * - gu_gdecap_12
     - tt
     - 1.1333, 1.1363
     - 1.0012, 1.0003
     - 35.68, 33.41
     - 38.00, 37.15
   * - gu_gdecap_12
     - ss
     - 1.1240, 1.0943
     - 1.0012, 1.0002
     - 33.77, 29.39
     - 34.68, 33.17
   * - gu_gdecap_24
     - tt
     - 1.1392, 1.1390
     - 1.0011, 1.0003
     - 90.34, 68.07
     - 80.86, 77.23
   * - gu_gdecap_24
     - ss
     - 1.1311, 1.0941
     - 1.0012, 1.0002
     - 84.60, 50.49
     - 71.49, 65.66

The lowest of the four 1 GHz views, which the fill counts, rises from 29.39 to 33.17 fF for gu_gdecap_12 and from 50.49 to 65.66 fF for gu_gdecap_24. gu_gdecap_24 loses 10% of its shipped figure at tt, because its NMOS half now charges through the inverter as well as the header. The worst Ctrl rail deviation is 4.13% for gu_gdecap_12 and 5.41% for gu_gdecap_24, both at tt and -40 C, against 2.05% and 3.10% before. With Ctrl low gu_gdecap_12 draws 1.09e-4 nA at tt and 0.0123 nA at ss, against 8.73e-5 and 0.00477 nA before, and with Ctrl high 2.25e-3 nA at tt against 6.73e-4 nA, because both inverter devices now have short channels.

14.3 Independent checks of the redrawn cells
--------------------------------------------

The charge of each on edge of the Ctrl rail bench agrees with 64 times the one-cell estimate within 4.8% on the schematic and within 5.9% on the extracted gu_gdecap_12 (2.2133 pC against 2.0826 pC) at tt and 25 C. The hand L di/dt estimate no longer agrees. With the NMOS half on SLEEP, the supply current of an on edge rises fast and carries a long tail while the inverter discharges SLEEP with the NMOS half's channel charge, so the edge's charge over the half width of the pulse gives twice the measured peak (11.4 mA), and the estimate reads 171.2 mV against 86.8 mV measured on the schematic (ratio 1.97) and 2.10 times the measured deviation on the extracted cell, where a factor of 1.5 is allowed. The test stays in as a listed miss, and signoff/pending carries check:ldidt_gu_gdecap_12. The Ctrl pin capacitance agrees with the AC admittance within 8.7% at every corner (gu_gdecap_24 at ss, 1.767 fF against 1.613 fF), and the off header of gu_gdecap_12 agrees with its second simulation within 0.02% (doc/header_check.csv).

