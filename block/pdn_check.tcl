# After pdngen: the Metal1 rails sit where the double-height cells have theirs, and no strap
# column or via stack of VDD or VSS comes within the keep-out of an interface cell.

source $::env(BLOCK_DIR)/keepout.tcl

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set margin [amvel_keepout::dbu $amvel_keepout::clearance_um $dbu]
set core [$block getCoreArea]
set pair [amvel_keepout::dbu 7.56 $dbu]
set half [expr {$pair / 2}]

# interface cells with their pin shapes where the orientation puts them
set cells {}
set orients {}
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set site [$master getSite]
    if {$site eq "NULL" || [$site getName] ne "AmvelCoreDbl"} {
        continue
    }
    set box [$inst getBBox]
    set pins {}
    foreach mterm [$master getMTerms] {
        foreach mpin [$mterm getMPins] {
            foreach geometry [$mpin getGeometry] {
                set layer [$geometry getTechLayer]
                if {$layer eq "NULL"} {
                    continue
                }
                set rect [amvel_keepout::placed [list [$geometry xMin] [$geometry yMin] [$geometry xMax] [$geometry yMax]] \
                    [$inst getOrient] [$box xMin] [$box yMin] [$master getWidth]]
                lappend pins [list [$mterm getName] [$layer getName] {*}$rect]
            }
        }
    }
    lappend cells [list [$inst getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax] $pins]
    dict incr orients [$inst getOrient]
}
if {[llength $cells] == 0} {
    error "amvel pdn check: no interface cell in the block"
}

set rails 0
set shapes {}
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
            set label "$name on [join $layer_names { to }] at [expr {[$box xMin] / double($dbu)}] um"
            lappend shapes [list $label $layer_names [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
        }
    }
}
if {$rails == 0} {
    error "amvel pdn check: no Metal1 rail found"
}

set found [amvel_keepout::intrusions $shapes $cells $margin]
if {[llength $found] > 0} {
    foreach intrusion $found {
        lassign $intrusion label name pins
        puts "amvel pdn check: $label is within the keep-out of $name[expr {[llength $pins] ? ", over [join $pins {, }]" : ""}]"
    }
    error "amvel pdn check: [llength $found] supply shapes within the keep-out of an interface cell"
}
puts "amvel pdn check: $rails Metal1 rails placed, [llength $cells] interface cells clear\
    ([join [lmap {orient count} $orients {string cat "$count $orient"}] {, }]), [llength $shapes] supply shapes checked"
