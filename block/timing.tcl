# Checks around the worst setup and hold slack of a linked design. A Liberty that cannot be
# read, an instance without a Liberty cell, a net without parasitics, an SDC problem that
# check_setup reports, a side with no path and a negative slack all stop the script.

namespace eval amvel_timing {
    # slacks beyond this are OpenSTA's infinity, which means no path
    variable no_path_ns 1e20

    proc read_libraries {files} {
        if {[llength $files] == 0} {
            error "amvel timing: no Liberty given"
        }
        foreach file $files {
            if {![file isfile $file] || ![file readable $file]} {
                error "amvel timing: cannot read Liberty $file"
            }
            read_liberty $file
            puts "liberty = $file"
        }
    }

    # instances whose master has a signal pin but no Liberty cell
    proc cells_without_liberty {} {
        set result {}
        foreach inst [[ord::get_db_block] getInsts] {
            set master [$inst getMaster]
            if {[sta::find_liberty_cell [$master getName]] ne "NULL"} {
                continue
            }
            foreach mterm [$master getMTerms] {
                if {[$mterm getSigType] eq "SIGNAL"} {
                    lappend result "[$inst getName] ([$master getName])"
                    break
                }
            }
        }
        return $result
    }

    # every driver's net annotated in full, from report_parasitic_annotation's two counts
    proc require_parasitics {} {
        sta::redirect_string_begin
        report_parasitic_annotation -report_unannotated
        set text [sta::redirect_string_end]
        if {![regexp {Found (\d+) unannotated drivers} $text -> none]
                || ![regexp {Found (\d+) partially unannotated drivers} $text -> partly]} {
            error "amvel timing: no counts in the parasitic annotation report: $text"
        }
        if {$none > 0 || $partly > 0} {
            error "amvel timing: parasitics missing on $none drivers and partly on $partly:\n$text"
        }
        puts "parasitics: every driver annotated"
    }

    proc report {} {
        variable no_path_ns
        set missing [cells_without_liberty]
        if {[llength $missing] > 0} {
            error "amvel timing: no Liberty cell for [join $missing {, }]"
        }

        # every check of check_setup: inputs and outputs without delay, register clocks
        # without a clock, unconstrained endpoints, loops, generated clocks
        set problems [sta::check_timing_cmd 1 1 1 1 1 1 1]
        if {[llength $problems] > 0} {
            error "amvel timing: [join [lmap problem $problems {concat [lindex $problem 0] [lrange $problem 1 end]}] {; }]"
        }

        report_checks -path_delay max -format full_clock_expanded -digits 3
        report_checks -path_delay min -format full_clock_expanded -digits 3

        set failed {}
        foreach {side flag} {setup -max hold -min} {
            set slack [sta::worst_slack $flag]
            if {abs($slack) >= $no_path_ns} {
                error "amvel timing: no $side path"
            }
            puts "${side}_slack_ns = [format %.3f $slack]"
            if {$slack < 0} {
                lappend failed $side
            }
        }
        if {[llength $failed] > 0} {
            error "amvel timing: negative [join $failed { and }] slack"
        }
    }
}
