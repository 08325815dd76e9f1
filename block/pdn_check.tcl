# After pdngen: the Metal1 rails sit where the double-height cells have theirs, and no strap
# column or via stack of VDD or VSS comes within the keep-out of an interface cell.

source $::env(BLOCK_DIR)/keepout.tcl

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set margin [amvel_keepout::dbu $amvel_keepout::clearance_um $dbu]
set core [$block getCoreArea]
set pair [amvel_keepout::dbu 7.56 $dbu]
set half [expr {$pair / 2}]

set interface {}
foreach inst [$block getInsts] {
    set site [[$inst getMaster] getSite]
    if {$site ne "NULL" && [$site getName] eq "AmvelCoreDbl"} {
        lappend interface $inst
    }
}
if {[llength $interface] == 0} {
    error "amvel pdn check: no interface cell in the block"
}

set rails 0
foreach name {VDD VSS} {
    set net [$block findNet $name]
    foreach swire [$net getSWires] {
        foreach box [$swire getWires] {
            if {[$box isVia]} {
                set via [$box getTechVia]
                if {$via eq "NULL"} {
                    set via [$box getBlockVia]
                }
                set layers [list [$via getBottomLayer] [$via getTopLayer]]
            } else {
                set layers [list [$box getTechLayer]]
            }
            set layer_names [lmap layer $layers {$layer getName}]

            # rails: VSS on the pair boundaries, VDD half way
            if {[$box isVia] == 0 && $layer_names eq "Metal1"} {
                set middle [expr {([$box yMin] + [$box yMax]) / 2 - [$core yMin]}]
                set expected [expr {$name eq "VSS" ? 0 : $half}]
                if {($middle % $pair) != $expected} {
                    error "amvel pdn check: $name rail at y = [expr {([$box yMin] + [$box yMax]) / 2.0 / $dbu}] um"
                }
                incr rails
                continue
            }

            # TopMetal2 runs over the cells and meets only TopMetal1; everything else of VDD and
            # VSS keeps the margin from every interface cell
            if {[$box isVia] == 0 && $layer_names eq "TopMetal2"} {
                continue
            }
            foreach inst $interface {
                set cell [$inst getBBox]
                set columns [list [list [$box xMin] [$box xMax]]]
                set overlaps_y [expr {[$box yMax] > [$cell yMin] && [$box yMin] < [$cell yMax]}]
                if {$overlaps_y && ![amvel_keepout::clear [$cell xMin] [$cell xMax] $columns $margin]} {
                    error "amvel pdn check: $name on $layer_names at\
                        [expr {[$box xMin] / double($dbu)}] um is within the keep-out of [$inst getName]"
                }
            }
        }
    }
}
if {$rails == 0} {
    error "amvel pdn check: no Metal1 rail found"
}
puts "amvel pdn check: $rails Metal1 rails placed, [llength $interface] interface cells clear"
