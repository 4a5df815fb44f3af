# ------------------------------------------------------------------------------
# kit.test: kit files, headers, tables, netlists and functions
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elrig

set cases [file join [file dirname [file normalize [info script]]] cases]

# ==============================================================================
# Helpers
# ==============================================================================

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return "[dict get $options -errorcode]: $message"
}

# Mismatching input vectors of an output against an expected expr.
proc mismatches {cell output expected} {
    set function [elrig::kit::function $cell]
    set inputs [dict get $function inputs]
    set forms [dict get $function outputs $output]
    set liberty [string map {& " && " | " || "} [dict get $forms liberty]]
    regsub -all {\m([A-Za-z_]\w*)} $liberty {$\1} liberty
    set result {}
    for {set code 0} {$code < (1 << [llength $inputs])} {incr code} {
        set vector {}
        set shift [llength $inputs]
        foreach input $inputs {
            dict set vector $input [expr {($code >> [incr shift -1]) & 1}]
        }
        set want [apply [list $inputs [list expr $expected]] {*}[dict values $vector]]
        set got [apply [list $inputs [list expr [dict get $forms expr]]] {*}[dict values $vector]]
        set text [apply [list $inputs [list expr $liberty]] {*}[dict values $vector]]
        if {!$want != !$got || !$want != !$text} {
            lappend result $vector
        }
    }
    return $result
}

proc arc {cell related output} {
    foreach arc [elrig::kit::arcs $cell] {
        if {[dict get $arc related] eq $related && [dict get $arc output] eq $output} {
            return $arc
        }
    }
    return {}
}

proc near {left right} {
    if {[llength $left] != [llength $right]} {
        return 0
    }
    foreach a $left b $right {
        if {abs($a - $b) > 1e-9 * max(1.0, abs($b))} {
            return 0
        }
    }
    return 1
}

# ==============================================================================
# Handmade headers
# ==============================================================================

# The cases are committed files in tests/cases; each differs from
# good_header.lib in one field.
proc case_header {name} {
    set path [file join $::cases $name]
    return [elrig::kit::parse_header [elrig::read_text $path] $path]
}

# ==============================================================================
# Kit and corners
# ==============================================================================

test kit-1.1 {sky130A is the kit} -body {
    elrig::kit::check_kit sky130A
} -result {}

test kit-1.2 {any other kit name is an error} -body {
    failure {elrig::kit::check_kit nokit}
} -match glob -result {ELRIG KIT: *nokit*}

test kit-1.3 {an unset PDK_ROOT is an error} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    failure {elrig::kit::model_library}
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -match glob -result {ELRIG KIT: *PDK_ROOT is not set*}

test kit-1.4 {a missing PDK_ROOT folder is an error} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $cases no_such_folder]
} -body {
    failure {elrig::kit::model_library}
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -match glob -result {ELRIG KIT: *no_such_folder is missing*}

test kit-2.1 {three corners with process, supply and temperature} -body {
    set corners [elrig::kit::corners]
    list [dict keys $corners] [dict get $corners ss_n40C_1v44]
} -result {{tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95} {process ss vdd 1.44 temp -40}}

test kit-2.2 {one corner; an unknown corner is an error} -body {
    list [elrig::kit::corner tt_025C_1v80] [failure {elrig::kit::corner nocorner}]
} -match glob -result {{process tt vdd 1.8 temp 25} {ELRIG KIT: *nocorner*}}

test kit-3.1 {library from the cell prefix} -body {
    list [elrig::kit::library sky130_fd_sc_hdll__inv_4] [elrig::kit::library sky130_fd_sc_hd__inv_4]
} -result {hdll hd}

test kit-3.2 {a cell of neither library is an error} -body {
    failure {elrig::kit::library nolib__inv_4}
} -match glob -result {ELRIG KIT: *neither*}

test kit-3.3 {twins swap the library prefix} -body {
    list [elrig::kit::twin sky130_fd_sc_hdll__nand2_2] [elrig::kit::twin sky130_fd_sc_hd__mux2_1]
} -result {sky130_fd_sc_hd__nand2_2 sky130_fd_sc_hdll__mux2_1}

test kit-3.4 {a twin missing from the other library is an error} -body {
    failure {elrig::kit::twin sky130_fd_sc_hd__fa_1}
} -match glob -result {ELRIG KIT: *no twin*}

# ==============================================================================
# Liberty headers
# ==============================================================================

test kit-4.1 {hdll tt header} -body {
    set header [elrig::kit::header hdll tt_025C_1v80]
    list [dict get $header slew_derate_from_library] \
        [dict get $header input_threshold_pct_rise] [dict get $header output_threshold_pct_fall] \
        [dict get $header slew_lower_threshold_pct_rise] [dict get $header slew_upper_threshold_pct_fall] \
        [dict get $header voltage_map VPWR] [dict get $header capacitive_load_unit] \
        [dict get $header time_unit] [dict get $header library]
} -result {0.75 50.0 50.0 20.0 80.0 1.8 {1.0 pf} 1ns sky130_fd_sc_hdll__tt_025C_1v80}

test kit-4.2 {hd tt header} -body {
    set header [elrig::kit::header hd tt_025C_1v80]
    list [dict get $header slew_derate_from_library] \
        [dict get $header input_threshold_pct_fall] [dict get $header output_threshold_pct_rise] \
        [dict get $header slew_lower_threshold_pct_fall] [dict get $header slew_upper_threshold_pct_rise] \
        [dict get $header voltage_map VPWR] [dict get $header default_operating_conditions] \
        [dict get $header operating_conditions tt_025C_1v80 temperature]
} -result {1.0 50.0 50.0 20.0 80.0 1.8 tt_025C_1v80 25.0}

test kit-4.3 {every shipped header describes its corner} -body {
    set result {}
    foreach library {hdll hd} {
        dict for {corner values} [elrig::kit::corners] {
            set header [elrig::kit::header $library $corner]
            lappend result [expr {[dict get $header voltage_map VPWR] == [dict get $values vdd]}]
        }
    }
    set result
} -result {1 1 1 1 1 1}

test kit-4.4 {voltage_map keeps file order} -body {
    lrange [dict keys [dict get [elrig::kit::header hdll tt_025C_1v80] voltage_map]] 0 1
} -result {VPWR VGND}

test kit-4.5 {a handmade header reads} -body {
    set header [case_header good_header.lib]
    list [dict get $header library] [dict get $header slew_derate_from_library] \
        [dict get $header operating_conditions] [dict get $header voltage_map]
} -result {case_header 0.5 {case_corner {voltage 1.8 process 1.0 temperature 25.0 tree_type balanced_tree}} {VPWR 1.8 VGND 0.0}}

test kit-4.6 {a non-numeric derate is an error naming file and line} -body {
    failure {case_header garbled_header.lib}
} -match glob -result {ELRIG KIT: *garbled_header.lib line 18: slew_derate_from_library is not a number*}

test kit-4.7 {a header missing a threshold is an error} -body {
    failure {case_header missing_threshold_header.lib}
} -match glob -result {ELRIG KIT: *has no input_threshold_pct_fall*}

test kit-4.8 {a field given twice with different values is an error} -body {
    failure {case_header twice_header.lib}
} -match glob -result {ELRIG KIT: *nom_voltage given twice*}

test kit-4.9 {header text works without a file} -body {
    dict get [elrig::kit::parse_header [elrig::read_text [file join $::cases good_header.lib]] inline] default_max_transition
} -result 1.5

# ==============================================================================
# Liberty reader
# ==============================================================================

set reader_text [string map {CONTINUE \\} {cell ("case") { /* a
 comment */
  area : 2.5;
  pin ("Y") {
    values("1, 2", CONTINUE
      "3, 4");
    function : "(!A)";
  }
}
}]
set unclosed_text "cell (\"case\") \x7b\n  pin (\"Y\") \x7b\n    area : 1;\n"

test kit-4.10 {reader takes comments, continuations and quoted rows} -body {
    set cell [lindex [elrig::kit::read_liberty $reader_text inline] 0]
    set pin [lindex $cell 3 1]
    list [lrange $cell 0 2] [lindex $cell 3 0] [lindex $pin 3 0 2] [lindex $pin 3 0 4] [lindex $pin 3 1 2]
} -result {{group cell case} {attribute area 2.5 {} 3} {{1, 2} {3, 4}} 5 (!A)}

test kit-4.11 {an unclosed group is an error with its line} -body {
    failure {elrig::kit::read_liberty $unclosed_text inline}
} -match glob -result {ELRIG KIT: inline line 2: group pin is never closed}

# ==============================================================================
# Liberty cells
# ==============================================================================

test kit-5.1 {hdll inv_4 tables in ps and fF} -body {
    set tables [elrig::kit::cell_tables hdll tt_025C_1v80 sky130_fd_sc_hdll__inv_4]
    set timing [lindex [dict get $tables outputs Y] 0]
    set rise [dict get $timing cell_rise]
    list [near [dict get $rise index_1] {10 23.0506 53.1329 122.474 282.311 650.743 1500}] \
        [lindex [dict get $rise index_2] 0] \
        [llength [dict get $rise values]] [llength [lindex [dict get $rise values] 0]] \
        [dict get $timing related_pin] [dict get $timing timing_sense] [dict get $timing timing_type] \
        [dict get $tables inputs A capacitance] [dict get $tables area]
} -result {1 0.5 7 7 A negative_unate combinational 9.102 7.5072}

test kit-5.2 {hd nand2_2 has one arc per input} -body {
    set tables [elrig::kit::cell_tables hd tt_025C_1v80 sky130_fd_sc_hd__nand2_2]
    set result {}
    foreach timing [dict get $tables outputs Y] {
        lappend result [dict get $timing related_pin] [dict get $timing timing_sense]
        lappend result [lsort [dict keys [dict filter $timing key *_rise *_fall *_transition]]]
    }
    lappend result [lsort [dict keys [dict get $tables inputs]]]
} -result {A negative_unate {cell_fall cell_rise fall_transition rise_transition} B negative_unate {cell_fall cell_rise fall_transition rise_transition} {A B}}

test kit-5.3 {a cell missing from the Liberty file is an error} -body {
    failure {elrig::kit::cell_tables hd tt_025C_1v80 sky130_fd_sc_hd__nosuch_1}
} -match glob -result {ELRIG KIT: *sky130_fd_sc_hd__nosuch_1 is not in *sky130_fd_sc_hd__tt_025C_1v80.lib}

test kit-5.4 {a cell asked of the wrong library is an error} -body {
    failure {elrig::kit::cell_tables hd tt_025C_1v80 sky130_fd_sc_hdll__inv_4}
} -match glob -result {ELRIG KIT: *not a cell of the hd library*}

# ==============================================================================
# Netlists, ports, area and models
# ==============================================================================

test kit-6.1 {hdll inv_4 CDL becomes model instances} -body {
    set text [elrig::kit::netlist sky130_fd_sc_hdll__inv_4]
    set cards [regexp -all -inline -line {^X.*$} $text]
    list [llength $cards] \
        [llength [regexp -all -inline {\mm=4\M} $text]] \
        [regexp {sa=\S+ sb=\S+ sd=\S+} [lindex $cards 0]] \
        [regexp -nocase {area=|perim=|topography|pininfo} $text] \
        [lsort [lmap card $cards {lindex $card 5}]] \
        [string match XMMIP1* [lindex $cards 0]]
} -result {2 2 1 0 {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt} 1}

test kit-6.2 {hd inv_4 netlist as shipped} -body {
    set text [elrig::kit::netlist sky130_fd_sc_hd__inv_4]
    list [llength [regexp -all -inline -line {^X\d+ .*sky130_fd_pr__} $text]] \
        [string match {.subckt sky130_fd_sc_hd__inv_4 *} $text] [string match -nocase {*.ends*} $text]
} -result {8 1 1}

test kit-6.3 {ports in .subckt order} -body {
    list [elrig::kit::ports sky130_fd_sc_hdll__a21oi_2] [elrig::kit::ports sky130_fd_sc_hd__mux2_1]
} -result {{A1 A2 B1 VGND VNB VPB VPWR Y} {A0 A1 S VGND VNB VPB VPWR X}}

test kit-6.4 {an unknown cell has no netlist} -body {
    list [failure {elrig::kit::netlist sky130_fd_sc_hdll__nosuch_1}] \
        [failure {elrig::kit::ports sky130_fd_sc_hd__nosuch_1}]
} -match glob -result {{ELRIG KIT: *nosuch_1 is not in *.cdl} {ELRIG KIT: *nosuch_1 is not in *.spice}}

test kit-7.1 {area is the LEF SIZE product} -body {
    list [elrig::kit::area sky130_fd_sc_hdll__inv_4] [elrig::kit::area sky130_fd_sc_hd__inv_4]
} -result {7.5072 6.256}

test kit-7.2 {an unknown cell has no area} -body {
    failure {elrig::kit::area sky130_fd_sc_hd__nosuch_1}
} -match glob -result {ELRIG KIT: *nosuch_1 is not in *.lef}

test kit-7.3 {model library with a section per process} -body {
    set path [elrig::kit::model_library]
    set text [elrig::read_text $path]
    lmap corner [dict keys [elrig::kit::corners]] {
        regexp -line "^\\.lib [dict get [elrig::kit::corner $corner] process]\\s*\$" $text
    }
} -result {1 1 1}

# ==============================================================================
# Functions
# ==============================================================================

set expected {
    inv_4     {Y {!$A}}
    buf_8     {X {$A}}
    clkbuf_16 {X {$A}}
    nand2_2   {Y {!($A && $B)}}
    a21oi_2   {Y {!(($A1 && $A2) || $B1)}}
    mux2_1    {X {$S ? $A1 : $A0}}
}

set number 0
foreach library {hdll hd} {
    dict for {suffix truth} $expected {
        lassign $truth output form
        set cell sky130_fd_sc_${library}__$suffix
        test kit-8.[incr number] "$cell function" -body {
            mismatches $cell $output $form
        } -result {}
    }
}

test kit-8.20 {inputs and output forms} -body {
    set function [elrig::kit::function sky130_fd_sc_hd__nand2_2]
    list [dict get $function inputs] [dict keys [dict get $function outputs]] \
        [dict keys [dict get $function outputs Y]]
} -result {{A B} Y {expr liberty}}

test kit-8.21 {an unknown primitive is an error} -body {
    failure {elrig::kit::function sky130_fd_sc_hd__dfxtp_1}
} -match glob -result {ELRIG KIT: *sky130_fd_sc_hd.v line *: unknown primitive sky130_fd_sc_hd__udp_dff*}

test kit-8.22 {a cell missing from the Verilog is an error} -body {
    failure {elrig::kit::function sky130_fd_sc_hdll__nosuch_1}
} -match glob -result {ELRIG KIT: *nosuch_1 is not in the functional view*}

# ==============================================================================
# Arcs
# ==============================================================================

test kit-9.1 {nand2_2 arcs} -body {
    elrig::kit::arcs sky130_fd_sc_hdll__nand2_2
} -result {{related A output Y sense negative_unate states {{side {B 1} follows 0}}} {related B output Y sense negative_unate states {{side {A 1} follows 0}}}}

test kit-9.2 {mux2_1 select arc is non-unate} -body {
    arc sky130_fd_sc_hd__mux2_1 S X
} -result {related S output X sense non_unate states {{side {A0 0 A1 1} follows 1} {side {A0 1 A1 0} follows 0}}}

test kit-9.3 {mux2_1 data arcs follow} -body {
    set arc [arc sky130_fd_sc_hdll__mux2_1 A0 X]
    list [dict get $arc sense] [lmap state [dict get $arc states] {dict get $state side}]
} -result {positive_unate {{A1 0 S 0} {A1 1 S 0}}}

test kit-9.4 {arcs follow the .subckt port order} -body {
    lmap arc [elrig::kit::arcs sky130_fd_sc_hd__a21oi_2] {
        list [dict get $arc related] [dict get $arc sense] [llength [dict get $arc states]]
    }
} -result {{A1 negative_unate 1} {A2 negative_unate 1} {B1 negative_unate 3}}

test kit-9.5 {buffers have one positive arc} -body {
    list [elrig::kit::arcs sky130_fd_sc_hd__buf_8] [elrig::kit::arcs sky130_fd_sc_hdll__inv_4]
} -result {{{related A output X sense positive_unate states {{side {} follows 1}}}} {{related A output Y sense negative_unate states {{side {} follows 0}}}}}

test kit-10.1 {stages: one for gates driven from their inputs, two behind an internal node} -body {
    lmap cell {sky130_fd_sc_hdll__inv_4 sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__buf_8 sky130_fd_sc_hdll__mux2_1} {
        elrig::kit::stages $cell
    }
} -result {1 1 2 2}

cleanupTests
