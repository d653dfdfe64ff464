# ======================================================================
# fill.tcl  gucap decap fill step before global routing
# ======================================================================

# The flow sources this file inside its own procedure, so the step keeps
# its variables in a procedure of its own.
proc gucap_fill {} {
    foreach name {GUCAP_ROOT GUCAP_PYTHON GUCAP_CELLS GUCAP_FILL_TARGET_FF} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "gucap fill: $name is not set"
        }
    }
    set db [ord::get_db]
    set block [ord::get_db_block]
    set floor $::env(OBJECTS_DIR)/gucap_floor.txt
    set placements $::env(OBJECTS_DIR)/gucap_placements.txt
    set report $::env(REPORTS_DIR)/gucap_fill.rpt

    # rows and placed instances
    set handle [open $floor w]
    foreach row [$block getRows] {
        set site [$row getSite]
        lassign [$row getOrigin] x y
        puts $handle "row [$row getName] $x $y [$row getOrient] [$row getSpacing]\
            [$site getHeight] [$row getSiteCount]"
    }
    foreach inst [$block getInsts] {
        set box [$inst getBBox]
        puts $handle "inst [$inst getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
    }
    close $handle

    # plan from the figures of this build
    set command [list $::env(GUCAP_PYTHON) -m gucap.fill \
        --floor $floor \
        --liberty $::env(GUCAP_ROOT)/build/lib/gucap__tt_025C_1v80.lib \
        --table $::env(GUCAP_ROOT)/build/doc/cells.csv \
        --cells {*}$::env(GUCAP_CELLS) \
        --target-ff $::env(GUCAP_FILL_TARGET_FF) \
        --placements $placements --report $report]
    if {[info exists ::env(GUCAP_FILL_VOX_MAX_V)] && $::env(GUCAP_FILL_VOX_MAX_V) ne ""} {
        lappend command --vox-max $::env(GUCAP_FILL_VOX_MAX_V)
    }
    if {[catch {exec {*}$command 2>@1} output]} {
        puts $output
        error "gucap fill: the fill plan failed"
    }
    puts $output

    # supply nets
    set power {}
    set ground {}
    foreach net [$block getNets] {
        switch [$net getSigType] {
            POWER  { lappend power $net }
            GROUND { lappend ground $net }
        }
    }
    if {[llength $power] != 1 || [llength $ground] != 1} {
        error "gucap fill: the block has [llength $power] power and [llength $ground] ground nets, not one each"
    }

    # instances
    set handle [open $placements]
    set count 0
    while {[gets $handle line] >= 0} {
        lassign $line word name master x y orient
        set cell [$db findMaster $master]
        if {$word ne "place" || $cell eq "NULL"} {
            error "gucap fill: can't place '$line'"
        }
        set inst [odb::dbInst_create $block $cell $name]
        $inst setOrient $orient
        $inst setLocation $x $y
        $inst setPlacementStatus FIRM
        foreach iterm [$inst getITerms] {
            switch [[$iterm getMTerm] getSigType] {
                POWER   { $iterm connect $power }
                GROUND  { $iterm connect $ground }
                default { error "gucap fill: $master has the signal pin [[$iterm getMTerm] getName]" }
            }
        }
        incr count
    }
    close $handle
    puts "gucap fill: placed $count cells"
}

gucap_fill
