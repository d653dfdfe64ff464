# ======================================================================
# config.mk  flow configuration of the gcd block with gucap cells
# ======================================================================

# GUCAP_ROOT, GUCAP_CELLS and GUCAP_PYTHON come from the project's
# Makefile, which runs the flow in build/block/.

export DESIGN_NAME     = gcd
export DESIGN_NICKNAME = gcd
export PLATFORM        = sky130hd

# ----------------------------------------------------------------------
# Design, read where it lies under FLOW_HOME
# ----------------------------------------------------------------------

export VERILOG_FILES = $(FLOW_HOME)/designs/src/gcd/gcd.v
export SDC_FILE      = $(FLOW_HOME)/designs/sky130hd/gcd/constraint.sdc

# The shipped 40% ends near 88% after timing repair at the 1.1 ns clock,
# which leaves no gap for the fill, so the core is drawn larger. At 30%
# the free area holds 73.7 fF less than the fill's target counted at the
# lower corner. At 25% the last met4 VSS stripe lands on the core edge,
# and its met3 via pads break met3.2 against input wires that the router
# passes as clean.
export ADDER_MAP_FILE       :=
export CORE_UTILIZATION     = 27
export TNS_END_PERCENT      = 100
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1

# ----------------------------------------------------------------------
# gucap views of this build
# ----------------------------------------------------------------------

export ADDITIONAL_LEFS = $(foreach cell,$(GUCAP_CELLS),$(GUCAP_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS  = $(foreach cell,$(GUCAP_CELLS),$(GUCAP_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(GUCAP_ROOT)/build/lib/gucap__tt_025C_1v80.lib

# The platform's copy of the kit GDS differs from the kit's in six cells,
# and its buf_16 breaks licon.8a, so the kit's own GDS is streamed.
override export GDS_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds \
                            $(ADDITIONAL_GDS)

# ----------------------------------------------------------------------
# Decap fill step and seeds
# ----------------------------------------------------------------------

# The target is counted at 1 GHz, near the 909 MHz clock. The bound is
# read at the 100 ps hold, because it guards the short overshoot of the
# block's own switching, where the cross-coupled cells' gate lag gives
# relief. Held 10 ns every gucap decap passes the kit's 4.2 V, so under
# the default worst hold a bound below 4.2 V admits no decap. At 100 ps,
# 4.0 V keeps out the kit's decaps (4.2 V), gu_xdecap_4, gu_xdecap_pp_8
# and gu_xdecap_pps_8.
export PRE_GLOBAL_ROUTE_TCL  = $(GUCAP_ROOT)/block/fill.tcl
export GUCAP_FILL_TARGET_FF  = 1500
export GUCAP_FILL_VOX_MAX_V  = 4.0
export GUCAP_FILL_VOX_HOLD   = 100ps

# The flow clears PWR_NETS_VOLTAGES before global routing, so the fill
# step reads the platform's value under a name of its own.
export GUCAP_PWR_NETS_VOLTAGES = $(PWR_NETS_VOLTAGES)
export OR_SEED = 1
