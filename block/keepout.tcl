# TopMetal1 strap columns and the clearance every interface cell keeps from them.
# Lengths are integers in database units, so that a 0.30 um gap is never read as 0.2999.

namespace eval amvel_keepout {
    variable clearance_um 0.30

    # the platform's TopMetal1 and TopMetal2 straps, in um from the core's lower left corner;
    # these are namespace variables because the flow sources its hooks inside a procedure
    variable strap_offset_um 13.6
    variable strap_pitch_um 75.6
    variable strap_width_um 2.2

    proc dbu {um per_micron} {
        return [expr {round($um * $per_micron)}]
    }

    proc require_lengths {values} {
        foreach value $values {
            if {![string is wide -strict $value]} {
                error "amvel_keepout: '$value' is not a length in database units"
            }
        }
    }

    # strap columns as {left right} pairs over the core; pdngen puts a strap of each net in
    # every pitch, half a pitch apart, and offset is the centre of the first
    proc columns {core_left core_right offset pitch width} {
        set result {}
        set half_width [expr {$width / 2}]
        for {set centre [expr {$core_left + $offset}]} {$centre - $half_width < $core_right} {incr centre [expr {$pitch / 2}]} {
            lappend result [list [expr {$centre - $half_width}] [expr {$centre + $half_width}]]
        }
        return $result
    }

    proc strap_columns {core_left core_right per_micron} {
        variable strap_offset_um
        variable strap_pitch_um
        variable strap_width_um
        return [columns $core_left $core_right [dbu $strap_offset_um $per_micron] \
            [dbu $strap_pitch_um $per_micron] [dbu $strap_width_um $per_micron]]
    }

    # true when [left, right] keeps margin to every column
    proc clear {left right columns margin} {
        require_lengths [list $left $right $margin {*}[concat {*}$columns]]
        foreach column $columns {
            lassign $column column_left column_right
            if {$right + $margin > $column_left && $left < $column_right + $margin} {
                return 0
            }
        }
        return 1
    }

    # first x from start, on the site grid counted from origin, whose span of width is clear
    proc next_clear {start width origin site limit columns margin} {
        require_lengths [list $start $width $origin $site $limit]
        set offset [expr {($start - $origin) % $site}]
        set x [expr {$offset == 0 ? $start : $start + $site - $offset}]
        while {$x + $width <= $limit} {
            if {[clear $x [expr {$x + $width}] $columns $margin]} {
                return $x
            }
            incr x $site
        }
        error "amvel_keepout: no clear place of width $width from $start before $limit"
    }

    # a {left bottom right top} rect of a master in the block, for a cell whose placed lower
    # left corner is at x y; R0 is DEF's N and MY its FN, the two that a double-height row takes
    proc placed {rect orient x y width} {
        require_lengths [list {*}$rect $x $y $width]
        lassign $rect left bottom right top
        switch -- $orient {
            R0 {
                return [list [expr {$x + $left}] [expr {$y + $bottom}] [expr {$x + $right}] [expr {$y + $top}]]
            }
            MY {
                return [list [expr {$x + $width - $right}] [expr {$y + $bottom}] [expr {$x + $width - $left}] [expr {$y + $top}]]
            }
            default {
                error "amvel_keepout: orientation $orient is not R0 or MY"
            }
        }
    }

    # Supply shapes {label layers left bottom right top} that overlap a cell {name left bottom
    # right top pins} in y and come within margin of it in x, as {label name pins}, where pins
    # are those of the cell's {pin layer left bottom right top} that the shape covers on one
    # of its layers.
    proc intrusions {shapes cells margin} {
        set result {}
        foreach shape $shapes {
            lassign $shape label layers left bottom right top
            require_lengths [list $left $bottom $right $top]
            foreach cell $cells {
                lassign $cell name cell_left cell_bottom cell_right cell_top pins
                require_lengths [list $cell_bottom $cell_top]
                if {$top <= $cell_bottom || $bottom >= $cell_top} {
                    continue
                }
                if {[clear $cell_left $cell_right [list [list $left $right]] $margin]} {
                    continue
                }
                set covered {}
                foreach pin $pins {
                    lassign $pin pin_name layer pin_left pin_bottom pin_right pin_top
                    require_lengths [list $pin_left $pin_bottom $pin_right $pin_top]
                    if {[lsearch -exact $layers $layer] >= 0 && $pin_right > $left && $pin_left < $right
                            && $pin_top > $bottom && $pin_bottom < $top && [lsearch -exact $covered $pin_name] < 0} {
                        lappend covered $pin_name
                    }
                }
                lappend result [list $label $name $covered]
            }
        }
        return $result
    }
}
