# ------------------------------------------------------------------------------
# stimulus.test: one value per point, whatever deck holds it
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elrig

# ==============================================================================
# Design review finding R37
# ==============================================================================

# hdll a21oi_2 A1 at ss, 14 ps and 2.62 fF, B1 low and A2 high. Under a pulse
# its rising output read 155.8 ps after a 0.3 ns hold and 167.4 ps from DC.
# Each edge now starts from its own DC level, so the point must read the same
# beside a light load and beside a 2.49 pF load whose hold is over a
# microsecond.
set cell   sky130_fd_sc_hdll__a21oi_2
set corner ss_n40C_1v44
set point  [dict create id 1 related A1 output Y side {A2 1 B1 0} follows 0 slew 14 load 2.62]

# The point's figures from one deck that holds every point given, rendered
# and run as it stands: simulate would give the heavy load a deck of its own
# (stimulus-1.2), so the shared deck is run here directly.
proc figures {points} {
    lassign [elrig::deck::arc $::cell $::corner $points] text measures
    set values [lindex [elrig::ngspice::run [list [dict create label "R37 deck" text $text]] 1] 0]
    set derate [dict get [elrig::kit::header [elrig::kit::library $::cell] $::corner] slew_derate_from_library]
    elrig::ngspice::settled $::cell $::point $values [dict get [elrig::kit::corner $::corner] vdd]
    return [lmap figure {cell_rise cell_fall rise_transition fall_transition} {
        elrig::ngspice::figure $values [dict get $measures 1 $figure] $figure $derate "the R37 point"
    }]
}

test stimulus-1.1 {R37: a point in a deck with a light load and in one deck with a 2.49 pF load, within 0.1 percent} -body {
    set decks [list [list $point [dict replace $point id 2 load 10]] [list $point [dict replace $point id 3 load 2490]]]
    lassign [lmap points $decks {figures $points}] light heavy
    set stops [lmap points $decks {lindex [elrig::deck::arc $cell $corner $points] 2}]
    set spread [tcl::mathfunc::max {*}[lmap a $light b $heavy {expr {abs($a - $b) / $b}}]]
    list [expr {[lindex $stops 1] > 100.0 * [lindex $stops 0]}] [expr {$spread <= 0.001}] \
        [expr {[lindex $heavy 0] > 160.0 && [lindex $heavy 0] < 175.0}]
} -result {1 1 1}

test stimulus-1.2 {groups: the heavy load gets a deck of its own all the same} -body {
    llength [elrig::deck::groups $cell $corner [list $point [dict replace $point id 3 load 2490]]]
} -result 2

cleanupTests
