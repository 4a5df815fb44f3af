# ------------------------------------------------------------------------------
# handcheck.test: a written delay against a second simulation
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $here lib]
package require elrig

# ==============================================================================
# Second simulation
# ==============================================================================

# A deck written apart from templates/arc.sp: one instance, a PULSE source in
# place of the PWL ramp and a ten times finer maximum step, set off the 0.1 ps
# grid as the decks set theirs (0.2 ps stops ngspice at the end time).
proc second_simulation {cell corner slew load} {
    set facts [elrig::kit::corner $corner]
    set vdd   [dict get $facts vdd]
    set ramp  [format %.1f [expr {$slew / 0.6}]]
    set text [join [list \
        "* second simulation: $cell A rising, B high, $slew ps slew, $load fF" \
        ".lib \"[elrig::kit::model_library]\" [dict get $facts process]" \
        ".temp [dict get $facts temp]" \
        [elrig::kit::netlist $cell] \
        "vsupply vpwr 0 $vdd" \
        "va a 0 pulse(0 $vdd 50p ${ramp}p ${ramp}p 20n 60n)" \
        "x1 a vpwr 0 0 vpwr vpwr y $cell" \
        "cload y 0 ${load}f" \
        ".tran 0.1p 10n 0 0.1975p" \
        ".measure tran fall trig v(a) val=[expr {$vdd / 2}] rise=1 targ v(y) val=[expr {$vdd / 2}] fall=1" \
        ".end"] \n]
    set values [lindex [elrig::ngspice::run [list [dict create label "second simulation" text $text]] 1] 0]
    return [expr {[dict get $values fall] * 1e12}]
}

# ==============================================================================
# Written delay
# ==============================================================================

test handcheck-1.1 {hd nand2_2 cell_fall at the grid centre agrees with a second simulation} -body {
    set cell sky130_fd_sc_hd__nand2_2
    set library [elrig::liberty::read_tables [file join $here libs elrig_hd__tt_025C_1v80.lib]]
    set arc [lindex [dict get $library cells $cell outputs Y timing] 0]
    set index1 [dict get $arc index_1]
    set index2 [dict get $arc index_2]
    set slew [expr {sqrt([lindex $index1 0] * [lindex $index1 end])}]
    set load [expr {sqrt([lindex $index2 0] * [lindex $index2 end])}]
    set table [elrig::predict::interpolate $index1 $index2 [dict get $arc cell_fall] $slew $load]
    set other [elrig::predict::interpolate $index1 $index2 [dict get $arc cell_rise] $slew $load]
    set simulated [second_simulation $cell tt_025C_1v80 $slew $load]

    # A swapped edge must stand out: the rise entry misses the simulated fall.
    list [expr {abs($table - $simulated) <= 0.05 * $simulated}] [expr {abs($other - $simulated) > 0.05 * $simulated}] \
        [dict get $arc related_pin]
} -result {1 1 A}

# ==============================================================================
# Twin ratio
# ==============================================================================

# Rise delay of a buffer (A to X) from a deck written apart from the arc
# template, as above, at a table slew and a load.
proc buffer_rise {cell corner slew load} {
    set facts  [elrig::kit::corner $corner]
    set vdd    [dict get $facts vdd]
    set header [elrig::kit::header [elrig::kit::library $cell] $corner]
    set ramp   [format %.1f [expr {$slew * [dict get $header slew_derate_from_library] / 0.6}]]
    set text [join [list \
        "* second simulation: $cell A rising, $slew ps table slew, $load fF" \
        ".lib \"[elrig::kit::model_library]\" [dict get $facts process]" \
        ".temp [dict get $facts temp]" \
        [elrig::kit::netlist $cell] \
        "vsupply vpwr 0 $vdd" \
        "va a 0 pulse(0 $vdd 50p ${ramp}p ${ramp}p 20n 60n)" \
        "x1 a 0 0 vpwr vpwr x $cell" \
        "cload x 0 ${load}f" \
        ".tran 0.1p 10n 0 0.1975p" \
        ".measure tran rise trig v(a) val=[expr {$vdd / 2}] rise=1 targ v(x) val=[expr {$vdd / 2}] rise=1" \
        ".end"] \n]
    set values [lindex [elrig::ngspice::run [list [dict create label "second simulation" text $text]] 1] 0]
    return [expr {[dict get $values rise] * 1e12}]
}

# Cells of a report table row, trimmed.
proc report_row {text pattern} {
    foreach line [split $text \n] {
        if {[string match $pattern $line]} {
            return [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        }
    }
    error "no row matches $pattern"
}

test handcheck-2.1 {twin report: buf_8 A rise Rd of both twins against direct runs at the reference point} -body {
    set text [elrig::read_text [file join $here reports twin_tt_025C_1v80.md]]
    lassign [report_row $text "| sky130_fd_sc_hdll__buf_8 | A | *"] - - measured hdllSlew hdSlew load
    lassign [lrange [report_row $text "| sky130_fd_sc_hdll__buf_8 | A | rise | Rd (kohm) |*"] 4 6] hdllRd hdRd ratio
    set hdllFall [lindex [report_row $text "| sky130_fd_sc_hdll__buf_8 | A | fall | Rd (kohm) |*"] 4]
    set direct {}
    foreach cell {sky130_fd_sc_hdll__buf_8 sky130_fd_sc_hd__buf_8} slew [list $hdllSlew $hdSlew] {
        set low  [buffer_rise $cell tt_025C_1v80 $slew [expr {0.9 * $load}]]
        set high [buffer_rise $cell tt_025C_1v80 $slew [expr {1.1 * $load}]]
        lappend direct [expr {($high - $low) / (0.2 * $load)}]
    }
    lassign $direct hdllDirect hdDirect
    set directRatio [expr {$hdllDirect / $hdDirect}]

    # Each Rd within 10 percent of its direct slope and the ratio within 5
    # percent, which a factor of 2 cannot meet; the fall edge's Rd must miss
    # the rise slope, so a swapped edge cannot pass either. A miss must stand
    # on the pending list with its figures, and a listed row must be a miss.
    set within [list [expr {abs($hdllRd - $hdllDirect) <= 0.10 * $hdllDirect}] [expr {abs($hdRd - $hdDirect) <= 0.10 * $hdDirect}] \
        [expr {abs($ratio - $directRatio) <= 0.05 * $directRatio}] [expr {abs($hdllFall - $hdllDirect) > 0.10 * $hdllDirect}]]
    set rows [elrig::check::pending_rows [elrig::read_text [file join $here signoff pending]]]
    set listed [dict exists $rows elrig:handcheck:twin_rd_ratio]
    set figures [format "ratio %.3f against %.3f (%+.1f%%), Rd hdll %.4f against %.4f, Rd hd %.4f against %.4f kohm" \
        $ratio $directRatio [expr {100.0 * ($ratio - $directRatio) / $directRatio}] $hdllRd $hdllDirect $hdRd $hdDirect]
    if {$within eq {1 1 1 1}} {
        set verdict [expr {$listed ? "within the bounds, so elrig:handcheck:twin_rd_ratio must leave signoff/pending" : "ok"}]
    } else {
        puts [outputChannel] "handcheck-2.1 listed miss: $figures"
        set verdict [expr {$listed ? "ok" : "miss not on signoff/pending: $figures"}]
    }
    set verdict
} -result ok

cleanupTests
