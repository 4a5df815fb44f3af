# ------------------------------------------------------------------------------
# r37.test: four arcs left out since the first release, at their listed places
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $here lib]
package require elrig

# Each arc's place is the one where its check missed at the added places,
# with the figure that check read there (ps).
set places {
    mux2_1_tt    {cell sky130_fd_sc_hd__mux2_1 corner tt_025C_1v80 related S output X sense negative_unate
                  side {A0 1 A1 0} follows 0 slew 1500.0 load 5.635685228967281 figure fall_transition check 53.86002}
    mux2_1_ff    {cell sky130_fd_sc_hd__mux2_1 corner ff_100C_1v95 related S output X sense negative_unate
                  side {A0 1 A1 0} follows 0 slew 1500.0 load 1.697593590939834 figure cell_fall check 41.2571}
    clkbuf_16_ss {cell sky130_fd_sc_hdll__clkbuf_16 corner ss_n40C_1v44 related A output X sense positive_unate
                  side {} follows 1 slew 5000.0 load 49.00480988000055 figure fall_transition check 143.60546666666667}
    a21oi_2_ff   {cell sky130_fd_sc_hd__a21oi_2 corner ff_100C_1v95 related A2 output Y sense negative_unate
                  side {A1 1 B1 0} follows 0 slew 1500.0 load 8.916226864543097 figure rise_transition check 255.1398}
}

proc fresh {entry} {
    set point [dict create id 1 related [dict get $entry related] output [dict get $entry output] \
        side [dict get $entry side] follows [dict get $entry follows] slew [dict get $entry slew] load [dict get $entry load]]
    return [dict get [lindex [elrig::ngspice::simulate [dict get $entry cell] [dict get $entry corner] [list $point] 1] 0] \
        [dict get $entry figure]]
}

# The written arc of one sense in a committed library, or {} where the
# library leaves it out.
proc written_arc {entry} {
    set cell [dict get $entry cell]
    set corner [dict get $entry corner]
    set library [elrig::kit::library $cell]
    set tables [elrig::liberty::read_tables [file join $::here libs elrig_${library}__$corner.lib]]
    if {![dict exists $tables cells $cell outputs [dict get $entry output] timing]} {
        return {}
    }
    foreach arc [dict get $tables cells $cell outputs [dict get $entry output] timing] {
        if {[dict get $arc related_pin] eq [dict get $entry related] && [dict get $arc timing_sense] eq [dict get $entry sense]} {
            return $arc
        }
    }
    return {}
}

set values {}
test r37-1.1 {each place in one deck of its own reads the figure of the check that missed there, within 0.5 percent} -body {
    set result {}
    dict for {name entry} $places {
        set value [fresh $entry]
        dict set ::values $name $value
        lappend result [expr {abs($value / [dict get $entry check] - 1.0) <= 0.005 ? "agrees" : "$name reads $value ps"}]
    }
    set result
} -result {agrees agrees agrees agrees}

# Each arc must be written and hold its bound at its place; while it does
# not, it stands on signoff/pending by name, and once it does, its row must
# leave the list.
test r37-1.2 {each arc is written and holds its place, or stands on signoff/pending as a listed miss} -body {
    set rows [elrig::check::pending_rows [elrig::read_text [file join $here signoff pending]]]
    set result {}
    dict for {name entry} $places {
        set key elrig:arc:[dict get $entry cell]/[dict get $entry related]/[dict get $entry corner]
        set measured [expr {[dict exists $values $name] ? [dict get $values $name] : [fresh $entry]}]
        set arc [written_arc $entry]
        if {$arc eq ""} {
            set miss "not written"
        } else {
            set table [elrig::predict::interpolate [dict get $arc index_1] [dict get $arc index_2] \
                [dict get $arc [dict get $entry figure]] [dict get $entry slew] [dict get $entry load]]
            set share [elrig::check::error_share $table $measured]
            set miss [expr {abs($share) <= 1.0 ? "" : [format "written with %.3f of the bound (table %.2f ps, ngspice %.2f ps)" $share $table $measured]}]
        }
        if {$miss eq ""} {
            lappend result [expr {[dict exists $rows $key] ? "$name holds, so $key must leave signoff/pending" : "ok"}]
        } else {
            puts [outputChannel] "r37-1.2 listed miss: $name $miss"
            lappend result [expr {[dict exists $rows $key] ? "ok" : "$name $miss and $key is not on signoff/pending"}]
        }
    }
    set result
} -result {ok ok ok ok}

cleanupTests
