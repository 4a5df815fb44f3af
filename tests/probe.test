# ------------------------------------------------------------------------------
# probe.test: side-state scan and branches of an arc
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elrig

# ==============================================================================
# Side-state scan
# ==============================================================================

set cell sky130_fd_sc_hdll__mux2_1
set arcs [elrig::kit::arcs $cell]
set a0 [lindex $arcs 0]
set s  [lindex $arcs 2]

# Scan results keyed as the probe keys them: related pin and side state.
proc scan_of {related entries} {
    set scan {}
    foreach {side rise fall} $entries {
        dict set scan [list $related $side] [dict create cell_rise $rise cell_fall $fall]
    }
    return $scan
}

proc summary {branches} {
    lmap branch $branches {list [dict get $branch follows] [dict get $branch side] [dict get $branch figures]}
}

test probe-1.1 {one state slowest on both edges gives one branch} -body {
    summary [elrig::fit::branches $cell $a0 [scan_of A0 {{A1 0 S 0} 80.0 70.0 {A1 1 S 0} 90.0 75.0}]]
} -result {{1 {A1 1 S 0} {cell_rise rise_transition cell_fall fall_transition}}}

test probe-1.2 {the slowest state wins whichever order the states come in} -body {
    set first  [summary [elrig::fit::branches $cell $a0 [scan_of A0 {{A1 0 S 0} 95.0 70.0 {A1 1 S 0} 90.0 75.0}]]]
    set second [summary [elrig::fit::branches $cell $a0 [scan_of A0 {{A1 1 S 0} 90.0 75.0 {A1 0 S 0} 95.0 70.0}]]]
    list $first $second
} -result {{{1 {A1 0 S 0} {cell_rise rise_transition}} {1 {A1 1 S 0} {cell_fall fall_transition}}} {{1 {A1 0 S 0} {cell_rise rise_transition}} {1 {A1 1 S 0} {cell_fall fall_transition}}}}

test probe-1.3 {a non-unate arc keeps one branch per sense} -body {
    summary [elrig::fit::branches $cell $s [scan_of S {{A0 0 A1 1} 100.0 90.0 {A0 1 A1 0} 110.0 95.0}]]
} -result {{1 {A0 0 A1 1} {cell_rise rise_transition cell_fall fall_transition}} {0 {A0 1 A1 0} {cell_rise rise_transition cell_fall fall_transition}}}

test probe-1.4 {a state missing from the scan is an error} -body {
    elrig::fit::branches $cell $a0 [scan_of A0 {{A1 0 S 0} 80.0 70.0}]
} -returnCodes error -result {sky130_fd_sc_hdll__mux2_1: no side-state scan result for arc A0 with A1 1 S 0}

# ==============================================================================
# Options
# ==============================================================================

test probe-2.1 {a budget under 4 or over 25 is a usage error} -body {
    list [catch {elrig::probe -cell sky130_fd_sc_hdll__inv_4 -budget 3} message] [lindex $::errorCode 1] \
         [catch {elrig::probe -cell sky130_fd_sc_hdll__inv_4 -budget 26}] [lindex $::errorCode 1]
} -result {1 USAGE 1 USAGE}

test probe-2.2 {an unknown option and a missing cell are usage errors} -body {
    list [catch {elrig::probe -cell sky130_fd_sc_hdll__inv_4 -budjet 9}] [lindex $::errorCode 1] \
         [catch {elrig::probe -budget 9}] [lindex $::errorCode 1]
} -result {1 USAGE 1 USAGE}

test probe-2.3 {a cell of no known library is an error} -body {
    elrig::probe -cell nokit__inv_4
} -returnCodes error -match glob -result {*nokit__inv_4*}

cleanupTests
