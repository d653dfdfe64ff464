# ======================================================================
# gated.tcl  fill step on a case block with gated cells
# ======================================================================

set platform $::env(FLOW_HOME)/platforms/sky130hd
set cases [file dirname [file normalize [info script]]]
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_lef $cases/gated.lef
read_liberty $platform/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $cases/gated.v
link_design -hier gated
source $platform/setRC.tcl

# floor, pins and power grid as the flow makes them
initialize_floorplan -die_area {0 0 60 60} -core_area {5 5 55 55} -site unithd
source $platform/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2
set block [ord::get_db_block]
foreach {name x} {u1 20240 u2 30360 u3 40480} {
    set inst [$block findInst $name]
    $inst setLocation $x 27200
    $inst setPlacementStatus PLACED
}
source $platform/pdn.tcl
pdngen

# a gated cell placed before the step, with its Ctrl open
if {[info exists ::env(CASE_STRAY)]} {
    set stray [odb::dbInst_create $block [[ord::get_db] findMaster gu_gdecap_12] stray]
    $stray setLocation 5060 48960
    $stray setPlacementStatus FIRM
}

source $::env(GUCAP_ROOT)/block/fill.tcl

# enables and pins after the step
foreach net [$block getNets] {
    if {[string match decap_en* [$net getName]]} {
        set loads {}
        foreach iterm [$net getITerms] {
            lappend loads [[$iterm getMTerm] getName]
        }
        set bterm [$block findBTerm [$net getName]]
        puts "case enable [$net getName] [llength $loads] [lsort -unique $loads] [$bterm getIoType]"
    }
}
foreach bterm [$block getBTerms] {
    foreach bpin [$bterm getBPins] {
        foreach box [$bpin getBoxes] {
            puts "case pin [$bterm getName] [[$box getTechLayer] getName]\
                [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
        }
    }
}
pin_access
puts "case pin_access ran"
