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
    set voltages $::env(OBJECTS_DIR)/gucap_voltages.csv
    set placements $::env(OBJECTS_DIR)/gucap_placements.txt
    set report $::env(REPORTS_DIR)/gucap_fill.rpt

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
    set power_name [$power getName]

    # analyze_power_grid crashes on a net with no shapes and stops on one
    # with its rails only, so the straps above the rails' layer are counted
    # first.
    set levels {}
    foreach swire [$power getSWires] {
        foreach box [$swire getWires] {
            if {![$box isVia]} {
                lappend levels [[$box getTechLayer] getRoutingLevel]
            }
        }
    }
    set rails [tcl::mathfunc::min 1000 {*}$levels]
    if {[llength [lsearch -all -integer -inline -not -exact $levels $rails]] == 0} {
        error "gucap fill: the power net $power_name has no straps above its rails, so its drop can't be analysed"
    }
    if {![info exists ::env(GUCAP_PWR_NETS_VOLTAGES)] || ![dict exists $::env(GUCAP_PWR_NETS_VOLTAGES) $power_name]} {
        error "gucap fill: GUCAP_PWR_NETS_VOLTAGES gives no voltage for the power net $power_name"
    }
    set supply [dict get $::env(GUCAP_PWR_NETS_VOLTAGES) $power_name]

    # drop map
    # Buffers added by resizing and clock-tree synthesis keep their supply
    # pins unconnected until the flow's final report, and the analysis
    # leaves out an instance with no supply pin joined.
    global_connect
    set_pdnsim_net_voltage -net $power_name -voltage $supply
    analyze_power_grid -net $power_name -voltage_file $voltages

    # power net with its pin names, rows and placed instances
    set pins {}
    set lines {}
    foreach inst [$block getInsts] {
        set box [$inst getBBox]
        set net -
        foreach iterm [$inst getITerms] {
            if {[[$iterm getMTerm] getSigType] eq "POWER" && [$iterm getNet] ne "NULL"} {
                set net [[$iterm getNet] getName]
                if {$net eq $power_name} {
                    dict set pins [[$iterm getMTerm] getName] 1
                }
            }
        }
        lappend lines "inst [$inst getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax] $net"
    }
    set handle [open $floor w]
    puts $handle "# written by block/fill.tcl in the flow's fill step (make flow)"
    puts $handle "power $power_name $supply [lsort [dict keys $pins]]"
    foreach row [$block getRows] {
        set site [$row getSite]
        lassign [$row getOrigin] x y
        puts $handle "row [$row getName] $x $y [$row getOrient] [$row getSpacing]\
            [$site getHeight] [$row getSiteCount]"
    }
    foreach line $lines {
        puts $handle $line
    }

    # die, tracks and block pins, for the enable pins
    set die [$block getDieArea]
    puts $handle "die [$die xMin] [$die yMin] [$die xMax] [$die yMax]"
    foreach grid [$block getTrackGrids] {
        set layer [[$grid getTechLayer] getName]
        for {set index 0} {$index < [$grid getNumGridPatternsX]} {incr index} {
            puts $handle "tracks $layer X [$grid getGridPatternX $index]"
        }
        for {set index 0} {$index < [$grid getNumGridPatternsY]} {incr index} {
            puts $handle "tracks $layer Y [$grid getGridPatternY $index]"
        }
    }
    foreach bterm [$block getBTerms] {
        foreach bpin [$bterm getBPins] {
            foreach box [$bpin getBoxes] {
                puts $handle "pin [$bterm getName] [[$box getTechLayer] getName]\
                    [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
            }
        }
    }
    close $handle

    # plan from the figures of this build
    # The command is the package's own script, which never puts the working
    # folder on the import path, so a folder named gucap there is harmless.
    set command [list [file dirname $::env(GUCAP_PYTHON)]/gucap-fill \
        --floor $floor \
        --voltages $voltages \
        --liberty tt=$::env(GUCAP_ROOT)/build/lib/gucap__tt_025C_1v80.lib \
                  ss=$::env(GUCAP_ROOT)/build/lib/gucap__ss_100C_1v60.lib \
        --table $::env(GUCAP_ROOT)/build/doc/cells.csv \
        --cells {*}$::env(GUCAP_CELLS) \
        --target-ff $::env(GUCAP_FILL_TARGET_FF) \
        --placements $placements --report $report]
    foreach {name option} {GUCAP_FILL_VOX_MAX_V --vox-max GUCAP_FILL_VOX_HOLD --vox-hold} {
        if {[info exists ::env($name)] && $::env($name) ne ""} {
            lappend command $option $::env($name)
        }
    }
    if {[catch {exec {*}$command 2>@1} output]} {
        puts $output
        set lines [lsearch -all -inline [split $output "\n"] "gucap fill:*"]
        if {[llength $lines] == 0} {
            error "gucap fill: the fill plan stopped with no reason given: [lindex [split $output "\n"] end]"
        }
        error [lindex $lines end]
    }
    puts $output

    # plan
    set enables {}
    set places {}
    set handle [open $placements]
    while {[gets $handle line] >= 0} {
        switch -- [lindex $line 0] {
            enable  { dict set enables [lindex $line 1] [lrange $line 2 end] }
            place   { lappend places $line }
            default { error "gucap fill: can't read '$line'" }
        }
    }
    close $handle

    # enables, each a block input with its pin placed
    # A new input without a pin shape crashes the flow's pin access, so
    # every enable is placed here, on the track that the plan chose clear of
    # the block's pins.
    dict for {name entry} $enables {
        lassign $entry layer x y count
        if {[$block findNet $name] ne "NULL" || [$block findBTerm $name] ne "NULL"} {
            error "gucap fill: the block already has a net or pin $name"
        }
        set routing [[$db getTech] findLayer $layer]
        if {$routing eq "NULL"} {
            error "gucap fill: the plan puts the pin of $name on $layer, which the technology lacks"
        }
        set net [odb::dbNet_create $block $name]
        set bterm [odb::dbBTerm_create $net $name]
        $bterm setIoType INPUT
        $bterm setSigType SIGNAL
        place_pin -pin_name $name -layer $layer -force_to_die_boundary \
            -location [list [ord::dbu_to_microns $x] [ord::dbu_to_microns $y]]

        # place_pin moves a pin that it finds blocked, which would void the
        # plan's clearance, so the pin must sit on the planned track
        set shape [$bterm getBBox]
        if {[$routing getDirection] eq "HORIZONTAL"} {
            set placed [expr {([$shape yMin] + [$shape yMax]) / 2}]
            set track $y
        } else {
            set placed [expr {([$shape xMin] + [$shape xMax]) / 2}]
            set track $x
        }
        if {[llength [$bterm getBPins]] != 1 || $placed != $track} {
            error "gucap fill: place_pin put $name at [ord::dbu_to_microns $placed] um, not on the track at\
                [ord::dbu_to_microns $track] um that the plan chose clear of the block's pins"
        }
    }

    # instances, each gated cell's Ctrl on its enable
    set masters {}
    set joined {}
    foreach line $places {
        lassign $line word name master x y orient enable
        set cell [$db findMaster $master]
        if {$cell eq "NULL" || [llength $line] > 7} {
            error "gucap fill: can't place '$line'"
        }
        dict set masters $master 1
        set inst [odb::dbInst_create $block $cell $name]
        $inst setOrient $orient
        $inst setLocation $x $y
        $inst setPlacementStatus FIRM
        foreach iterm [$inst getITerms] {
            set pin [[$iterm getMTerm] getName]
            switch [[$iterm getMTerm] getSigType] {
                POWER   { $iterm connect $power }
                GROUND  { $iterm connect $ground }
                default {
                    if {$pin ne "Ctrl" || $enable eq "" || ![dict exists $enables $enable]} {
                        error "gucap fill: the plan joins the $pin pin of $name ($master) to no enable"
                    }
                    $iterm connect [$block findNet $enable]
                    dict incr joined $enable
                }
            }
        }
    }

    # no enable off its count, no Ctrl left floating
    dict for {name entry} $enables {
        set count [lindex $entry 3]
        set carried [expr {[dict exists $joined $name] ? [dict get $joined $name] : 0}]
        if {$carried != $count} {
            error "gucap fill: $name carries $carried gated cells, not the $count of the plan"
        }
    }
    foreach inst [$block getInsts] {
        if {![dict exists $masters [[$inst getMaster] getName]]} {
            continue
        }
        foreach iterm [$inst getITerms] {
            set type [[$iterm getMTerm] getSigType]
            if {$type ne "POWER" && $type ne "GROUND" && [$iterm getNet] eq "NULL"} {
                error "gucap fill: the [[$iterm getMTerm] getName] pin of [$inst getName]\
                    ([[$inst getMaster] getName]) is left floating"
            }
        }
    }
    puts "gucap fill: placed [llength $places] cells, [tcl::mathop::+ 0 {*}[dict values $joined]] gated on\
        [dict size $enables] enables"
}

gucap_fill
