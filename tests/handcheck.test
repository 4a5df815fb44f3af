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

cleanupTests
