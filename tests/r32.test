# ------------------------------------------------------------------------------
# r32.test: slow-input, light-load edge of two arcs at ff
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elrig

# ==============================================================================
# Points outside the check's strata
# ==============================================================================

# Decks written apart from the project, at the library's own corner with an
# ideal ramp and capacitor, read these figures, each within 0.07 percent of
# a run at half the time step. The tables written at 216b455 gave 42.20,
# 292.83 and 45.07 ps there.
set corner ff_100C_1v95
set points {
    buf_8   {cell sky130_fd_sc_hdll__buf_8 related A side {} follows 1 slew 1500.0 load 0.5
             figures {rise_transition 39.37 cell_fall 277.86}}
    a21oi_2 {cell sky130_fd_sc_hd__a21oi_2 related A2 side {A1 1 B1 0} follows 0 slew 1326.0 load 6.25
             figures {cell_fall 42.82}}
}

proc fresh {entry} {
    set point [dict create id 1 related [dict get $entry related] output [expr {[dict get $entry cell] eq "sky130_fd_sc_hdll__buf_8" ? "X" : "Y"}] \
        side [dict get $entry side] follows [dict get $entry follows] slew [dict get $entry slew] load [dict get $entry load]]
    return [lindex [elrig::ngspice::simulate [dict get $entry cell] $::corner [list $point] 1] 0]
}

test r32-1.1 {the points in one deck each, within 0.5 percent of the decks written apart} -body {
    set result {}
    dict for {name entry} $points {
        set values [fresh $entry]
        dict for {figure expected} [dict get $entry figures] {
            set value [dict get $values $figure]
            lappend result [expr {abs($value / $expected - 1.0) <= 0.005 ? "agrees" : "$name $figure reads $value ps"}]
        }
    }
    set result
} -result {agrees agrees agrees}

# The table written from the committed model must hold each figure within
# the bound, or the arc must be left out of the library by its check or
# score.
test r32-1.2 {where the written table misses the bound there, the arc is left out} -body {
    set result {}
    dict for {name entry} $points {
        set cell [dict get $entry cell]
        set related [dict get $entry related]
        set library [elrig::kit::library $cell]
        set committed [elrig::models::committed $cell $corner]
        set tables [elrig::predict::tables [dict get $committed model] $library]
        set header [elrig::kit::header $library $corner]
        set miss [elrig::liberty::arc_miss $cell $corner $related [dict get $committed model] [dict get $committed check arcs $related]]
        if {$miss eq "" && [dict exists $committed score]} {
            set miss [elrig::liberty::score_miss $cell $corner $related [dict get $committed score]]
        }
        dict for {figure expected} [dict get $entry figures] {
            set table [elrig::check::written $header [dict get $tables $related] $figure [dict get $entry slew] [dict get $entry load]]
            set share [elrig::check::error_share $table $expected]
            lappend result [expr {abs($share) <= 1.0 || $miss ne "" ? "holds" :
                "$name $figure written with [format %.2f $share] of the bound at the point"}]
        }
    }
    set result
} -result {holds holds holds}

cleanupTests
