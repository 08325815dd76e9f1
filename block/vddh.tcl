# VDDH for the interface cells: pdngen serves one power and one ground net a domain, so the
# net is drawn here. Each row pair that holds interface cells gets one Metal3 strap over its
# cells' VDDH bars, with a Via2 on each bar, and a Metal4 spine joins the straps to the pin.

source $::env(BLOCK_DIR)/keepout.tcl

set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set dbu [$block getDbUnitsPerMicron]

set core [$block getCoreArea]
set die [$block getDieArea]
set margin [amvel_keepout::dbu $amvel_keepout::clearance_um $dbu]
set columns [amvel_keepout::strap_columns [$core xMin] [$core xMax] $dbu]

set metal2 [$tech findLayer Metal2]
set metal3 [$tech findLayer Metal3]
set metal4 [$tech findLayer Metal4]
set strap_width [amvel_keepout::dbu 0.30 $dbu]
set spine_width [amvel_keepout::dbu 0.30 $dbu]
set track3 [amvel_keepout::dbu 0.48 $dbu]
set track4 [amvel_keepout::dbu 0.42 $dbu]

# a cut of 0.19 um with 0.05 um of metal on every side
proc amvel_via {name bottom cut top dbu} {
    set block [ord::get_db_block]
    set via [$block findVia $name]
    if {$via ne "NULL"} {
        return $via
    }
    set via [odb::dbVia_create $block $name]
    set tech [[ord::get_db] getTech]
    set cut_half [amvel_keepout::dbu 0.095 $dbu]
    set metal_half [amvel_keepout::dbu 0.145 $dbu]
    odb::dbBox_create $via [$tech findLayer $bottom] -$metal_half -$metal_half $metal_half $metal_half
    odb::dbBox_create $via [$tech findLayer $cut] -$cut_half -$cut_half $cut_half $cut_half
    odb::dbBox_create $via [$tech findLayer $top] -$metal_half -$metal_half $metal_half $metal_half
    return $via
}
set via2 [amvel_via amvel_via2 Metal2 Via2 Metal3 $dbu]
set via3 [amvel_via amvel_via3 Metal3 Via3 Metal4 $dbu]

set net [$block findNet VDDH]
if {$net eq "NULL"} {
    error "amvel vddh: no net VDDH; the PDN script connects it"
}
$net setSpecial
$net setSigType POWER

# the VDDH bars of every interface cell, by row pair
set bars {}
foreach inst [$block getInsts] {
    set iterm [$inst findITerm VDDH]
    if {$iterm eq "NULL"} {
        continue
    }
    if {[$iterm getNet] ne $net} {
        error "amvel vddh: [$inst getName] VDDH is not on net VDDH"
    }
    set cell [$inst getBBox]
    set found 0
    foreach mpin [[$iterm getMTerm] getMPins] {
        foreach geometry [$mpin getGeometry] {
            if {[$geometry getTechLayer] ne $metal2} {
                continue
            }
            set rect [amvel_keepout::placed [list [$geometry xMin] [$geometry yMin] [$geometry xMax] [$geometry yMax]] \
                [$inst getOrient] [$cell xMin] [$cell yMin] [[$inst getMaster] getWidth]]
            # the bar is the Metal2 shape that spans the cell's height
            if {[lindex $rect 3] - [lindex $rect 1] >= [amvel_keepout::dbu 7.0 $dbu]} {
                dict lappend bars [[$inst getBBox] yMin] $rect
                set found 1
            }
        }
    }
    if {!$found} {
        error "amvel vddh: no Metal2 VDDH bar in [$inst getName]"
    }
}
if {[dict size $bars] == 0} {
    error "amvel vddh: no interface cell"
}

# spine on a Metal4 track left of every bar, clear of the strap columns
set leftmost [tcl::mathfunc::min {*}[lmap {y list} $bars {tcl::mathfunc::min {*}[lmap bar $list {lindex $bar 0}]}]]
set spine_x [expr {(($leftmost - [amvel_keepout::dbu 1.0 $dbu] - [$die xMin]) / $track4) * $track4 + [$die xMin]}]
while {![amvel_keepout::clear [expr {$spine_x - $spine_width / 2}] [expr {$spine_x + $spine_width / 2}] $columns $margin]} {
    set spine_x [expr {$spine_x - $track4}]
}

set swire [odb::dbSWire_create $net ROUTED]
set lowest {}
foreach {bottom list} [lsort -stride 2 -integer -index 0 $bars] {
    # the strap runs on a Metal3 track in the lower row of the pair
    set strap_y [expr {(($bottom + [amvel_keepout::dbu 1.89 $dbu] - [$die yMin]) / $track3) * $track3 + [$die yMin]}]
    set right [tcl::mathfunc::max {*}[lmap bar $list {lindex $bar 2}]]
    odb::dbSBox_create $swire $metal3 [expr {$spine_x - $spine_width / 2}] [expr {$strap_y - $strap_width / 2}] \
        [expr {$right}] [expr {$strap_y + $strap_width / 2}] STRIPE
    foreach bar $list {
        lassign $bar bar_left bar_bottom bar_right bar_top
        if {$strap_y - [amvel_keepout::dbu 0.145 $dbu] < $bar_bottom || $strap_y + [amvel_keepout::dbu 0.145 $dbu] > $bar_top} {
            error "amvel vddh: the strap at $strap_y misses a bar"
        }
        odb::dbSBox_create $swire $via2 [expr {($bar_left + $bar_right) / 2}] $strap_y STRIPE
    }
    odb::dbSBox_create $swire $via3 $spine_x $strap_y STRIPE
    if {$lowest eq ""} {
        set lowest $strap_y
    }
    puts "amvel vddh: strap at y = [expr {$strap_y / double($dbu)}] um over [llength $list] bars"
}

# spine from the lowest strap to the top edge, where the pin is
odb::dbSBox_create $swire $metal4 [expr {$spine_x - $spine_width / 2}] [expr {$lowest - $spine_width / 2}] \
    [expr {$spine_x + $spine_width / 2}] [$die yMax] STRIPE

set bterm [$block findBTerm VDDH]
if {$bterm eq "NULL"} {
    set bterm [odb::dbBTerm_create $net VDDH]
}
$bterm setIoType INOUT
$bterm setSigType POWER
set bpin [odb::dbBPin_create $bterm]
odb::dbBox_create $bpin $metal4 [expr {$spine_x - $spine_width / 2}] [expr {[$die yMax] - [amvel_keepout::dbu 1.0 $dbu]}] \
    [expr {$spine_x + $spine_width / 2}] [$die yMax]
$bpin setPlacementStatus FIRM
puts "amvel vddh: spine at x = [expr {$spine_x / double($dbu)}] um"
