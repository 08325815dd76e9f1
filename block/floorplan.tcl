# Interface cells go in FIRM before global placement, on double-height rows with VSS at the
# bottom, and clear of the TopMetal1 strap columns; the nets they drive are dont_touch.

source $::env(BLOCK_DIR)/keepout.tcl

# row pair, counted from the core's bottom edge, and the instances in it from left to right with
# their orientation (MY is FN in DEF); each cell type has at least one in MY, because the
# strap hazard differs by orientation
set amvel_plan {
    4 {u_lift_en R0 u_lift_enb MY u_lift_en_mux R0 u_gate MY}
    6 {u_lift_s R0 u_lift_sn MY u_conv R0 u_mux MY}
}
set amvel_gap_sites 2
set amvel_start_um 17.0

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

set core [$block getCoreArea]
set core_left [$core xMin]
set core_right [$core xMax]
set core_bottom [$core yMin]

set columns [amvel_keepout::strap_columns $core_left $core_right $dbu]
set margin [amvel_keepout::dbu $amvel_keepout::clearance_um $dbu]

# double-height rows by their lower edge
set double_rows {}
foreach row [$block getRows] {
    if {[[$row getSite] getName] eq "AmvelCoreDbl" && [$row getOrient] eq "R0"} {
        dict set double_rows [lindex [$row getOrigin] 1] $row
    }
}

set planned {}
foreach {pair names} $amvel_plan {
    set y [expr {$core_bottom + $pair * [amvel_keepout::dbu 7.56 $dbu]}]
    if {![dict exists $double_rows $y]} {
        error "amvel floorplan: no R0 AmvelCoreDbl row at row pair $pair (y = $y)"
    }
    set row [dict get $double_rows $y]
    set site [[$row getSite] getWidth]
    set row_left [lindex [$row getOrigin] 0]
    set x [expr {$core_left + [amvel_keepout::dbu $amvel_start_um $dbu]}]
    foreach {name orient} $names {
        set inst [$block findInst $name]
        if {$inst eq "NULL"} {
            error "amvel floorplan: no instance $name"
        }
        set width [[$inst getMaster] getWidth]
        set x [amvel_keepout::next_clear $x $width $row_left $site $core_right $columns $margin]
        $inst setOrient $orient
        $inst setLocation $x $y
        $inst setPlacementStatus FIRM
        lappend planned $name
        puts "amvel floorplan: $name at [expr {$x / double($dbu)}] [expr {$y / double($dbu)}] um, $orient"
        set x [expr {$x + $width + $amvel_gap_sites * $site}]
    }
}

# every double-height cell must be in the plan, and the nets they drive belong to VDDH
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set site [$master getSite]
    if {$site eq "NULL" || [$site getName] ne "AmvelCoreDbl"} {
        continue
    }
    if {[lsearch -exact $planned [$inst getName]] < 0} {
        error "amvel floorplan: [$inst getName] ([$master getName]) is not in the plan"
    }
    foreach iterm [$inst getITerms] {
        if {[$iterm isOutputSignal] && [$iterm getNet] ne "NULL"} {
            [$iterm getNet] setDoNotTouch 1
        }
    }
}
