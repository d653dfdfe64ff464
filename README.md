# gucap

gucap draws, characterises and signs off decoupling-capacitor standard cells for SKY130. The cells sit in the 2.72 um row template of sky130_fd_sc_hd and abut its cells. Every layout is generated from source with gdstk, from one rule table and the nwell and implant edges read from the kit's GDS.

## 1 Cells

The library holds the cells in the following table. Widths are in 0.46 um sites.

| cell | sites | circuit |
|---|---|---|
| gu_fill_3 | 3 | bare row template: rails, wells and implants |
| gu_xdecap_4 | 4 | cross-coupled N+P decap, one finger a device, start-up aid |
| gu_xdecap_8 | 8 | cross-coupled N+P decap, two fingers a device, start-up aid |
| gu_xdecap_16 | 16 | two groups of the 8-site circuit |
| gu_xdecap_lc_8 | 8 | long-channel cross-coupled N+P decap, one finger a device, start-up aid (Mod1) |
| gu_xdecap_pp_8 | 8 | cross-coupled decap, one NMOS replaced by a PMOS in a widened nwell, short NMOS, start-up aid (Mod2) |
| gu_xdecap_pps_8 | 8 | cross-coupled decap, one NMOS replaced by a PMOS in a widened nwell, smallest NMOS (W 0.42 um, L 0.15 um), start-up aid (Mod3) |
| gu_gdecap_12 | 12 | gated decap: pfet_01v8_hvt header (2 fingers) to a virtual supply, gated NMOS half (2 fingers) with its source and drain on the header gate, plain PMOS half (2 fingers), inverter on Ctrl |
| gu_gdecap_24 | 24 | as gu_gdecap_12, with 4 header fingers and four fingers in each half |

Mod1, Mod2 and Mod3 are the modifications of section 4.6 of "Decoupling Capacitor Design Issues in 90nm CMOS". The widened nwell of gu_xdecap_pp_8 and gu_xdecap_pps_8 steps down only inside the cell, at least 0.635 um (half of nwell.2a) from each side and from the VGND rail centre, so each cell abuts itself, the other and the kit's cells in every flip and in rows that share a VGND rail.

The ports are VPWR, VGND, VPB and VNB, in that order, in the schematic, the LEF and the Verilog. A gated cell adds the input Ctrl in front of them, on li1 in its LEF (CLASS CORE, where the passive cells are CORE SPACER). Ctrl high turns the header on and enables the cell, and Ctrl low leaves the virtual supply free (save mode). The gated NMOS half has its source and drain on the header gate (SLEEP) rather than on VGND, so that its gate capacitance ties SLEEP to the virtual supply under a rail pulse, and a met1 strap joins them to the inverter's drain. The header was chosen over an nfet_01v8 footer, and that tie over the other remedies of the header's oxide stress, in schematic studies at tt (`make gating`, doc/gating_study.csv and doc/header_trials.csv), which the datasheet gives. The figures of every cell at each corner, with plots and the droop study, are in doc/datasheet.rst. The design review and its record of findings are in doc/design_review.rst.

## 2 Set-up and test

The project needs the EDA tools of the machine (ngspice, Magic, Netgen, KLayout, Yosys, OpenROAD) with the sky130A kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, and the sign-off command `signoff`. Python packages are installed into build/venv from PyPI.

```
make lib     # every cell, view, extraction and Liberty file, under build/
make block   # the same, then the routed gcd block with the decap fill, in build/block/
make test    # make lib, then pytest beside the block flow, then the whole sign-off
```

`make lib` runs the characterisation on one worker a core and `make block` gives the flow one thread a core. Both take `JOBS` (for example `make test JOBS=2`), which holds them to fewer cores on a shared machine. `make gds CELL=NAME` rewrites one cell's GDS, `make sizing` reruns the start-up aid sweep of doc/design_review.rst, and `make update` copies the built LEF, Verilog, Liberty, cell table, R_eff hand check and header check over the committed ones. `make study` reruns the droop study on the schematics (doc/droop_study.csv), `make gating` reruns the header against footer study and the header oxide trials of the gated cells (doc/gating_study.csv and doc/header_trials.csv), `make bench` times the fill step's planning on the committed gcd floor tiled 1 x 1, 2 x 2, 4 x 4 and 8 x 8 and prints each time over that of one copy, and `make datasheet` writes doc/datasheet.rst and its plots from the committed cell table, the committed R_eff hand check (doc/reff_check.csv) and the curves of the last `make lib`, which must all come from the same commit. The datasheet needs matplotlib, which that target installs.

## 3 Characterisation

Every figure is measured by the package gucap/bench/ with ngspice, on the netlist that `signoff extract` writes and with the kit's combined models (libs.tech/combined/sky130.lib.spice), which the Liberty files, the cell table and the datasheet name. The extraction leaves out the junction of the nwell to the substrate, so the benches add it from the kit's diode model with the cell's share of the row's nwell. `python -m gucap liberty` runs the benches over both corners and writes the Liberty files, whose cells carry gu_ceff_ff (10 MHz), gu_ceff_1ghz_ff, gu_reff_ohm, gu_vox_peak_v (worst of the three pulse holds), gu_vox_100ps_v, gu_vox_1ns_v and gu_vox_10ns_v as user attributes, each beside its NQS twin (gu_ceff_1ghz_nqs_ff, gu_reff_nqs_ohm, gu_vox_peak_nqs_v and so on), and build/doc/cells.csv, whose first line names the commit of the run and which `make update` copies to doc/cells.csv. The cell table also holds every width of the kit's decaps (decap_3, decap_4, decap_6, decap_8 and decap_12) as its own row, measured with the same benches on its extracted netlist, and the equal-width kit fills of the wider cells (decap_12+decap_4). The table also gives, for every decap and kit row, the peak oxide voltage by device type and terminal (vox_gd_p_v, vox_gs_p_v, vox_gd_n_v and vox_gs_n_v, the worst of the three holds, and the same four held 100 ps), where the source of a device is its terminal on a rail, and the figures of the thesis's second transient setup, in which VPWR falls by a tenth of VDD in 1 ns: the rise slope of the supply current (ramp_slope_a_per_s, 0.8 times the peak current over its 10% to 90% rise time) and the average capacitance over the ramp (ramp_cavg_ff). The droop of the thesis's first setup comes with the capacitance that its driver switches (droop_csw_ff, the charge that the kit's inv_2 and its load draw from an ideal supply, over VDD) and that capacitance over the kit fill's C_eff (droop_csw_ratio). The kit's BSIM4 cards set trnqsmod and acnqsmod to 0, so a plain decap's channel resistance is absent from them, and the kit's decap_8 reads 57 ohm of R_eff. Every decap and kit row is therefore measured twice. The shipped cards give the primary figures. `python -m gucap models` writes a copy of the combined models under build/models with trnqsmod and acnqsmod at 1 on every fet card of continuous/models_fet.spice and every include made absolute, counts its 373 cards, and checks both flags with showmod in one ngspice run. It also writes a scaled copy of each charge model under build/models/scaled, in which the M line of every fet subcircuit (20 of them) carries m = {mult}, and checks that an nfet_01v8 at mult = 64 draws 64 times one device's current. `python -m gucap liberty` writes these copies itself and gives its figures the suffix _nqs before the unit (ceff_1g_nqs_ff, reff_nqs_ohm, vox_peak_nqs_v, droop_gain_nqs_mv and the rest, listed in gucap/characterise.py). Leakage and start-up stay on the shipped cards, and so do the specification's rows. The kit's decap_8 at tt is also set beside a hand estimate from R_ch/12 of each channel, written to build/doc/reff_check.csv.

A gated cell is measured with Ctrl tied high by every bench above. Its Liberty cell also carries the Ctrl pin's capacitance (charge over a 0 V to VDD ramp, against the AC input admittance at 10 MHz over the same range, within 10%) and a leakage_power group for each Ctrl state at the corner's VDD, and the cell table gives the same figures with the Ctrl rail deviation (ctrl_cap_ff, ctrl_cap_ac_ff, leak_ctrl_high_na, leak_ctrl_low_na, ctrl_rail_pct and ctrl_rail_where). The rail deviation is taken with 64 cells on one Ctrl line driven by the kit's buf_4 from a 50 ps input edge, each rail fed through 0.1 ohm and 0.2 nH, Ctrl toggled on, off, on and off, and every virtual supply pulled to 0 V through 10 kohm in each 20 ns off phase, from 4 ns after the off edge to 2 ns before the next on edge, because nothing in the models discharges it while the header is off. The 64 cells share their three nodes with no wire between them, so the bench simulates one cell scaled 64 times on the scaled model copy (mult = 64 on every fet, m = 64 on every capacitor, and the junction's area, perimeter and discharge current times 64), because an instance's m does not reach the kit's fets. A test runs the scaled form against 64 explicit cells at tt and 25 C. At tt the off header of gu_gdecap_12, with its virtual supply held at VGND, is set beside an estimate from one finger (its subthreshold current extrapolated to Vgs = 0 and its gate-induced drain leakage, scaled by the header's width), written to build/doc/header_check.csv.

The inner devices of a cross-coupled cell sit at Vds = 0 in its on-state, where the sign of the operating point's residue picks BSIM4's source and drain mode. The AC bench therefore runs once with 1 pA into X and out of Y and once the other way, publishes the lower C_eff and the higher R_eff, and gives the spread at 1 GHz as ceff_1g_mode_pct. X and Y must sit within 1 mV of their rails at the operating point, or the run fails with the cell named.

The same code runs as the sign-off benches of the following table, each a [[bench]] of signoff/gucap.toml.

| bench | figures |
|---|---|
| tb_CELL | ceff_ac_ff, ceff_step_ff, ceff_agree_pct, ceff_1g_ff, leak_na, and for decaps reff_ohm, density_ratio, vox_100ps_v, vox_1ns_v, vox_10ns_v, vox_peak_v, stress_ratio, droop_mv, droop_gain_mv, ramp_slope_a_per_s, ramp_cavg_ff, fill_ramp_slope_a_per_s, fill_ramp_cavg_ff |
| tb_CELL_power | startup_ns, the worse of the 10 ns and 10 us ramps, sampled at 0.1 ns or finer; for a gated cell also ctrl_rail_pct, with the virtual supply before each on edge, each on edge's charge against 64 times the one-cell estimate and the L di/dt estimate as comment lines |
| tb_droop | improved_cells, and every cell's droop against its equal-width kit fill |

## 4 Block

The block is the gcd design of OpenROAD-flow-scripts on the sky130hd platform, read where it lies under `$FLOW_HOME` and configured in block/config.mk with the gucap LEF, GDS and Liberty of the same build. The core is drawn at 27% utilisation, because the shipped 40% leaves almost no free site after timing repair at the 1.1 ns clock, the free area of a 30% core holds 73.7 fF less than the fill's target at the lower corner, and a 25% core put the last met4 stripe on the core edge, where Magic and KLayout found met3.2.

The decap fill step (block/fill.tcl, the flow's PRE_GLOBAL_ROUTE_TCL) runs after clock-tree synthesis. It places one instance of every gucap row cell, whatever the stress bound, with gu_xdecap_pp_8 in an R0 row directly above gu_xdecap_pps_8 in the MX row below, across their shared VGND rail, so that the routed check covers the two widened nwells facing each other. It finds that place by merging the free gaps above and below each VGND rail in x order, so its cost grows with the block and not with its square. It then fills row gaps with decaps until the capacitance at 1 GHz reaches the target. Every placed gated cell's Ctrl is joined to a block input, at most 64 cells on one input (decap_en0, decap_en1 and so on, in row order), because the Ctrl rail rows are characterised for 64. The step creates each input and places its pin on met3 at the nearer side edge of the die with `place_pin`, at least two tracks from any other pin, and fails rather than put a 65th cell on one input or leave a Ctrl pin unconnected. The candidates are the gucap decaps, read from the Liberty files of both corners, and every width of the kit's decaps, read from the cell table. Each is ranked and counted by the lowest of its 1 GHz figures at tt and ss under both charge models, among those whose peak oxide voltage at the bound's hold is within the bound at both corners under both models. The figures come from build/lib and build/doc/cells.csv, never from the committed copies.

The gaps are filled nearest the supply drop. The step joins every instance's supply pins, checks that the block's power net has straps above met1, and runs `analyze_power_grid -voltage_file` on that net. Each gap is tiled left to right with the best-ranked decap that fits, and the tiles are taken in order of the worst static drop among the instances of the same and the adjacent rows within 10 um, until the target is reached. The placed cells are fixed, and the kit's fill cells close the remaining gaps at the flow's filler step. The options are set in block/config.mk and listed in the following table.

| variable | meaning | block value |
|---|---|---|
| GUCAP_FILL_TARGET_FF | capacitance at 1 GHz that the fill must reach, in fF, each cell counted at its lowest corner and charge model | 1500 |
| GUCAP_FILL_VOX_MAX_V | largest peak oxide voltage of a fill cell under the 4.2 V pulse, in V; empty for no bound | 4.0 |
| GUCAP_FILL_VOX_HOLD | hold of the pulse that the bound reads: 100ps, 1ns, 10ns or worst (the default) | 100ps |

The step fails when a row cell or the stacked pair finds no gap (a larger core helps, a lower target does not), when the free area can't reach the target (it names the shortfall), when no decap meets the bound and the row cells fall short, and when the power net has no straps above met1. A missing or garbled Liberty attribute, cell table row, floor line or voltage, an instance with an empty box, a supply of zero or below, a voltage outside 0 V to the supply or of a pin that is not a power pin of the power net, a blank line in the cell table, a repeated cell group or table row, a kit cell in a gucap Liberty file, and a Liberty file of another corner than its table rows also fail the step, with the file and line named. The reason is the error that the flow stops on. The report, build/block/reports/sky130hd/gcd/base/gucap_fill.rpt, names the files it read and gives the row cells and the fill under the bound in separate sections, with the capacitance at 10 MHz and 1 GHz at each corner under each charge model, the area and the worst peak oxide voltage at the bound's hold, then the free area, each enable input with its cell count and pin, and each row's worst drop beside the fill cells it received. The step runs as the package's script build/venv/bin/gucap-fill, so it works from any folder.

## 5 Sign-off

Sign-off is `signoff run signoff/gucap.toml`, configured in signoff/gucap.toml. signoff/gucap.limits.toml is the specification and a locked copy. Its routed check reads build/block/6_final.odb and 6_final.gds. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, the one list of what is not met or not built yet, and CI prints it.
