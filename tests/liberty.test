# ------------------------------------------------------------------------------
# liberty.test: Liberty writer, units and table reader
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elrig

set folder [makeDirectory liberty_[pid]]

# ==============================================================================
# Helpers
# ==============================================================================

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error: $message"
    }
    return "[dict get $options -errorcode]: $message"
}

# What a reader of the written file sees for an internal value.
proc seen {kind value header} {
    set text [elrig::liberty::number [elrig::liberty::to_library $kind $value $header]]
    return [elrig::liberty::from_library $kind $text $header]
}

proc same {left right} {
    if {[llength $left] != [llength $right]} {
        return 0
    }
    foreach a $left b $right {
        if {$a != $b} {
            return 0
        }
    }
    return 1
}

# Half of the last written digit: 0.0005 ps and 0.0005 fF.
proc close_to {left right} {
    if {[llength $left] != [llength $right]} {
        return 0
    }
    foreach a $left b $right {
        if {abs($a - $b) > 0.0005 + 1e-9} {
            return 0
        }
    }
    return 1
}

# Errors about the one arc of the inverter, shortened to what follows its name.
proc arc_failure {script} {
    set text [uplevel 1 [list failure $script]]
    set prefix "ELRIG LIBERTY: liberty write: sky130_fd_sc_hdll__inv_4 arc A -> Y"
    if {[string first $prefix $text] == 0} {
        return "arc:[string range $text [string length $prefix] end]"
    }
    return $text
}

# Whole headers compare, leaving out the library name and the templates.
proc same_header {written shipped} {
    expr {[dict remove $written library templates] eq [dict remove $shipped library templates]}
}

proc script_file {name text} {
    return [elrig::write_text [file join $::folder $name] $text]
}

# Log lines of OpenSTA reading the file, or the reason it could not run.
proc sta_log {path} {
    set script [script_file sta_read.tcl \
        "[list read_liberty $path]\nputs \"cells \[llength \[get_lib_cells */*\]\]\"\n"]
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} log]} {
        return [list failed $log]
    }
    return [list [lsearch -all -inline -regexp [split $log \n] {Warning|Error}] \
        [lsearch -all -inline -glob [split $log \n] {cells *}]]
}

proc yosys_log {path} {
    if {[catch {exec yosys -p "read_liberty -lib \"$path\"" 2>@1} log]} {
        return [list failed $log]
    }
    return [list [lsearch -all -inline -glob [split $log \n] *ERROR*] \
        [lsearch -all -inline -glob [split $log \n] {Imported *}]]
}

# ==============================================================================
# Cell records
# ==============================================================================

# Made-up numbers in ps and fF; the table corners all differ.
set inverter_arc {
    related_pin     A
    timing_sense    negative_unate
    index_1         {10.0 53.1329 282.311}
    index_2         {0.5 13.7416 125.146}
    cell_rise {
        {12.10432 30.48877 120.71159}
        {18.32005 38.91264 131.28843}
        {35.61977 62.03518 160.44702}
    }
    cell_fall {
        {9.80316 24.11742 96.35508}
        {15.04021 31.70349 104.96877}
        {30.21664 52.84193 133.07421}
    }
    rise_transition {
        {8.51128 40.26671 210.39904}
        {14.13657 44.80012 212.65238}
        {40.77439 65.32186 225.90017}
    }
    fall_transition {
        {6.22473 28.40915 150.17736}
        {11.95082 32.04461 152.48120}
        {33.56213 50.61390 164.83379}
    }
}

proc inverter {name {arc ""}} {
    if {$arc eq ""} {
        set arc $::inverter_arc
    }
    return [dict create \
        name    $name \
        area    7.5072 \
        inputs  {A {capacitance 9.102 rise_capacitance 9.664 fall_capacitance 8.541}} \
        outputs [dict create Y [dict create \
            function        (!A) \
            max_capacitance 377.665 \
            timing          [list $arc]]]]
}

# A 4x3 arc: one point inserted into index_1.
set inserted_arc {
    related_pin     A
    timing_sense    negative_unate
    index_1         {10.0 53.1329 120.0 282.311}
    index_2         {0.5 13.7416 125.146}
    cell_rise       {{15.1 40.2 190.3} {22.4 48.9 201.7} {31.8 60.5 214.0} {45.6 82.0 240.4}}
    cell_fall       {{11.7 31.1 150.3} {18.0 38.7 158.9} {26.2 48.3 170.2} {36.2 64.8 193.0}}
    rise_transition {{10.5 60.2 330.3} {16.1 64.8 332.6} {27.5 72.0 338.1} {48.7 88.3 351.9}}
    fall_transition {{7.2 41.4 236.1} {13.9 45.0 238.4} {23.0 52.6 242.7} {39.5 66.6 250.8}}
}

proc with_arc {cell key value} {
    set arc [lindex [dict get $cell outputs Y timing] 0]
    dict set arc {*}$key $value
    dict set cell outputs Y timing [list $arc]
    return $cell
}

proc without_arc_key {cell key} {
    set arc [lindex [dict get $cell outputs Y timing] 0]
    dict unset arc $key
    dict set cell outputs Y timing [list $arc]
    return $cell
}

proc changed {cell key value} {
    dict set cell {*}$key $value
    return $cell
}

proc dropped {cell key} {
    dict unset cell {*}$key
    return $cell
}

proc write_one {cell} {
    elrig::liberty::write hdll tt_025C_1v80 [list $cell] [file join $::folder error.lib]
}

set hdll_header [elrig::kit::header hdll tt_025C_1v80]
set hd_header   [elrig::kit::header hd ss_n40C_1v44]

set hdll_path [file join $folder hdll.lib]
set hd_path   [file join $folder hd.lib]
set two_path  [file join $folder two.lib]
elrig::liberty::write hdll tt_025C_1v80 [list [inverter sky130_fd_sc_hdll__inv_4]] $hdll_path
elrig::liberty::write hd ss_n40C_1v44 [list [inverter sky130_fd_sc_hd__inv_4]] $hd_path
elrig::liberty::write hdll ff_100C_1v95 [list \
    [inverter sky130_fd_sc_hdll__inv_4] \
    [inverter sky130_fd_sc_hdll__inv_2 $inserted_arc]] $two_path "bin/elrig predict -library hdll"

# ==============================================================================
# Numbers and units
# ==============================================================================

test liberty-1.1 {six fixed digits in library units} -body {
    lmap value {0.0123456789 1 1500 0.0005 2.5e-7} {elrig::liberty::number $value}
} -result {0.012346 1.000000 1500.000000 0.000500 0.000000}

test liberty-1.2 {negative zero is written as zero} -body {
    list [elrig::liberty::number -0.0] [elrig::liberty::number -0.0000004] \
        [elrig::liberty::number -0.0000006]
} -result {0.000000 0.000000 -0.000001}

test liberty-1.3 {a non-finite number is an error} -body {
    lmap value {Inf -Inf NaN 1e400 abc} {failure {elrig::liberty::number $value}}
} -match glob -result {{ELRIG LIBERTY: *Inf*} {ELRIG LIBERTY: *-Inf*} {ELRIG LIBERTY: *NaN*}\
    {ELRIG LIBERTY: *1e400*} {ELRIG LIBERTY: *abc*}}

test liberty-1.4 {ps to ns and fF to pF from the header} -body {
    list [elrig::liberty::to_library time 1500.0 $hdll_header] \
        [elrig::liberty::to_library capacitance 377.665 $hdll_header] \
        [elrig::liberty::from_library time 1.5 $hdll_header] \
        [elrig::liberty::from_library capacitance 0.377665 $hdll_header]
} -result {1.5 0.377665 1500.0 377.665}

test liberty-1.5 {other units scale too} -body {
    set header {time_unit 10ps capacitive_load_unit {1 ff}}
    list [elrig::liberty::to_library time 25.0 $header] \
        [elrig::liberty::to_library capacitance 3.5 $header]
} -result {2.5 3.5}

test liberty-1.6 {an unknown unit or kind is an error} -body {
    list \
        [failure {elrig::liberty::to_library time 1 {time_unit 1fortnight}}] \
        [failure {elrig::liberty::from_library capacitance 1 {capacitive_load_unit {1.0 lb}}}] \
        [failure {elrig::liberty::to_library time 1 {capacitive_load_unit {1.0 pf}}}] \
        [failure {elrig::liberty::to_library voltage 1 $hdll_header}]
} -match glob -result {{ELRIG LIBERTY: *1fortnight*} {ELRIG LIBERTY: *lb*}\
    {ELRIG LIBERTY: *no time_unit*} {ELRIG LIBERTY: *voltage*}}

# ==============================================================================
# Written file
# ==============================================================================

test liberty-2.1 {round trip gives the values a reader sees} -body {
    set read [elrig::liberty::read_tables $hdll_path]
    set cell [dict get $read cells sky130_fd_sc_hdll__inv_4]
    set arc [lindex [dict get $cell outputs Y timing] 0]
    set result {}
    foreach {key kind} {
        index_1 time index_2 capacitance
        cell_rise time rise_transition time cell_fall time fall_transition time
    } {
        set given [join [dict get $inverter_arc $key]]
        set got   [join [dict get $arc $key]]
        set expected [lmap value $given {seen $kind $value $hdll_header}]
        lappend result $key [same $got $expected] [close_to $got $given]
    }
    lappend result [dict get $arc related_pin] [dict get $arc timing_sense] \
        [dict get $arc timing_type] [dict keys [dict get $read cells]]
} -result {index_1 1 1 index_2 1 1 cell_rise 1 1 rise_transition 1 1 cell_fall 1 1\
    fall_transition 1 1 A negative_unate combinational sky130_fd_sc_hdll__inv_4}

test liberty-2.2 {round trip of area, pin capacitance, function and load limit} -body {
    set cell [dict get [elrig::liberty::read_tables $hdll_path] cells sky130_fd_sc_hdll__inv_4]
    list [dict get $cell area] [dict get $cell inputs] \
        [dict get $cell outputs Y function] [dict get $cell outputs Y max_capacitance]
} -result {7.5072 {A {capacitance 9.102 rise_capacitance 9.664 fall_capacitance 8.541}}\
    (!A) 377.665}

test liberty-2.3 {hdll header equals the shipped one; derate 0.75} -body {
    set written [elrig::kit::parse_header [elrig::read_text $hdll_path] $hdll_path]
    list [dict get $written library] [dict get $written slew_derate_from_library] \
        [same_header $written $hdll_header]
} -result {elrig_hdll__tt_025C_1v80 0.75 1}

test liberty-2.4 {hd header equals the shipped one; derate 1.0} -body {
    set written [elrig::kit::parse_header [elrig::read_text $hd_path] $hd_path]
    list [dict get $written library] [dict get $written slew_derate_from_library] \
        [dict keys [dict get $written voltage_map]] \
        [same_header $written $hd_header]
} -result {elrig_hd__ss_n40C_1v44 1.0 {KAPWR LOWLVPWR VGND VNB VPB VPWR VPWRIN} 1}

test liberty-2.5 {a second write gives the same bytes} -body {
    set again [file join $folder again.lib]
    elrig::liberty::write hdll tt_025C_1v80 [list [inverter sky130_fd_sc_hdll__inv_4]] $again
    set first [elrig::read_text $again]
    elrig::liberty::write hdll tt_025C_1v80 [list [inverter sky130_fd_sc_hdll__inv_4]] $again
    list [expr {$first eq [elrig::read_text $again]}] \
        [expr {$first eq [elrig::read_text $hdll_path]}]
} -result {1 1}

test liberty-2.6 {cells come out sorted by name} -body {
    set text [elrig::read_text $two_path]
    list [lmap {- name} [regexp -all -inline {cell \("([^"]+)"\)} $text] {set name}] \
        [dict keys [dict get [elrig::liberty::read_tables $two_path] cells]]
} -result {{sky130_fd_sc_hdll__inv_2 sky130_fd_sc_hdll__inv_4}\
    {sky130_fd_sc_hdll__inv_2 sky130_fd_sc_hdll__inv_4}}

test liberty-2.7 {one template per shape; each table carries its own indices} -body {
    set text [elrig::read_text $two_path]
    set arc [lindex [dict get [elrig::liberty::read_tables $two_path] \
        cells sky130_fd_sc_hdll__inv_2 outputs Y timing] 0]
    list [lmap {- name} [regexp -all -inline {lu_table_template \("([^"]+)"\)} $text] {set name}] \
        [regexp -all {cell_rise \("elrig_delay_4x3"\)} $text] \
        [dict get $arc index_1] [llength [dict get $arc cell_rise]]
} -result {{elrig_delay_3x3 elrig_delay_4x3} 1 {10.0 53.133 120.0 282.311} 4}

test liberty-2.8 {the comment block names the command and holds no date} -body {
    set text [elrig::read_text $two_path]
    list [regexp -line {^ \* Command: bin/elrig predict -library hdll$} $text] \
        [regexp -line {^ \* Command: bin/elrig$} [elrig::read_text $hdll_path]] \
        [regexp -nocase {do not edit} $text] \
        [regexp {20[0-9][0-9]-[0-9][0-9]|[0-9]+:[0-9][0-9]:[0-9][0-9]} $text]
} -result {1 1 1 0}

test liberty-2.9 {supply pins follow the netlist ports} -body {
    set text [elrig::read_text $hdll_path]
    list [lmap {- name} [regexp -all -inline {pg_pin \("([^"]+)"\)} $text] {set name}] \
        [regexp {pg_pin \("VPWR"\) \{\s*pg_type : "primary_power";\s*related_bias_pin : "VPB";} \
            $text] \
        [regexp {pg_pin \("VGND"\) \{\s*pg_type : "primary_ground";\s*related_bias_pin : "VNB";} \
            $text]
} -result {{VGND VNB VPB VPWR} 1 1}

# ==============================================================================
# Errors
# ==============================================================================

set inverter_4 [inverter sky130_fd_sc_hdll__inv_4]

test liberty-3.1 {no cells is an error} -body {
    failure {elrig::liberty::write hdll tt_025C_1v80 {} [file join $folder error.lib]}
} -match glob -result {ELRIG LIBERTY: *elrig_hdll__tt_025C_1v80 has no cells}

test liberty-3.2 {a cell record missing a field is an error naming the cell} -body {
    list [failure {write_one [dict remove $inverter_4 area]}] \
        [failure {write_one [dict remove $inverter_4 inputs]}] \
        [failure {write_one [dict remove $inverter_4 name]}] \
        [failure {write_one [changed $inverter_4 {inputs A} {capacitance 9.1}]}] \
        [failure {write_one [dropped $inverter_4 {outputs Y function}]}]
} -match glob -result {{ELRIG LIBERTY: *sky130_fd_sc_hdll__inv_4 has no area}\
    {ELRIG LIBERTY: *sky130_fd_sc_hdll__inv_4 has no inputs}\
    {ELRIG LIBERTY: *cell record 0 has no name}\
    {ELRIG LIBERTY: *sky130_fd_sc_hdll__inv_4 input A has no rise_capacitance}\
    {ELRIG LIBERTY: *sky130_fd_sc_hdll__inv_4 output Y has no function}}

test liberty-3.3 {an arc missing a field is an error naming cell and arc} -body {
    list [arc_failure {write_one [without_arc_key $inverter_4 cell_fall]}] \
        [arc_failure {write_one [without_arc_key $inverter_4 index_2]}] \
        [failure {write_one [without_arc_key $inverter_4 related_pin]}]
} -match glob -result {{arc: has no cell_fall} {arc: has no index_2}\
    {ELRIG LIBERTY: *sky130_fd_sc_hdll__inv_4 arc ? -> Y has no related_pin}}

test liberty-3.4 {a table whose shape does not match its indices is an error} -body {
    list \
        [arc_failure {write_one [with_arc $inverter_4 cell_rise {{1 2 3} {4 5 6}}]}] \
        [arc_failure {write_one [with_arc $inverter_4 fall_transition {{1 2 3} {4 5} {7 8 9}}]}] \
        [arc_failure {write_one [with_arc $inverter_4 index_2 {0.5 13.7416}]}]
} -match glob -result {{arc: cell_rise has 2 rows for the 3 points of index_1}\
    {arc: fall_transition row 1 does not hold the 3 points of index_2*}\
    {arc: cell_rise row 0 does not hold the 2 points of index_2*}}

test liberty-3.5 {a non-finite number is an error naming cell and arc} -body {
    list \
        [arc_failure {write_one [with_arc $inverter_4 cell_fall {{1 2 3} {4 Inf 6} {7 8 9}}]}] \
        [arc_failure {write_one [with_arc $inverter_4 index_1 {10.0 NaN 282.311}]}] \
        [failure {write_one [changed $inverter_4 {outputs Y max_capacitance} -Inf]}] \
        [failure {write_one [changed $inverter_4 area NaN]}]
} -match glob -result {{arc: cell_fall entry (1, 1) is not a finite number: 'Inf'}\
    {arc: index_1 point 1 is not a finite number: 'NaN'}\
    {ELRIG LIBERTY: *sky130_fd_sc_hdll__inv_4 output Y max_capacitance is not a finite number*}\
    {ELRIG LIBERTY: *sky130_fd_sc_hdll__inv_4 area is not a finite positive number*}}

test liberty-3.6 {an index not strictly increasing is an error, also after rounding} -body {
    list \
        [arc_failure {write_one [with_arc $inverter_4 index_1 {10.0 282.311 53.1329}]}] \
        [arc_failure {write_one [with_arc $inverter_4 index_2 {0.5 0.5 125.146}]}] \
        [arc_failure {write_one [with_arc $inverter_4 index_1 {10.0 10.0001 282.311}]}]
} -match glob -result {{arc: index_1 is not strictly increasing at point 2*}\
    {arc: index_2 is not strictly increasing at point 1*}\
    {arc: index_1 is not strictly increasing at point 1 (0.010000 then 0.010000)}}

test liberty-3.7 {a transition that is not positive is an error naming cell and arc} -body {
    set tables {
        rise_transition {{0 2 3} {4 5 6} {7 8 9}}
        fall_transition {{1 2 3} {4 5 6} {7 8 -9}}
        rise_transition {{1 2 3} {4 0.0004 6} {7 8 9}}
        index_1         {0.0 53.1329 282.311}
    }
    lmap {key value} $tables {arc_failure {write_one [with_arc $inverter_4 $key $value]}}
} -match glob -result {{arc: rise_transition entry (0, 0) is a transition that is not positive*}\
    {arc: fall_transition entry (2, 2) is a transition that is not positive*}\
    {arc: rise_transition entry (1, 1) is a transition that is not positive*}\
    {arc: index_1 point 0 is a transition that is not positive*}}

test liberty-3.8 {a negative delay is written as it is} -body {
    set path [file join $folder negative.lib]
    elrig::liberty::write hdll tt_025C_1v80 \
        [list [with_arc $inverter_4 cell_fall {{-1.5 2 3} {4 5 6} {7 8 9}}]] $path
    set arc [lindex [dict get [elrig::liberty::read_tables $path] \
        cells sky130_fd_sc_hdll__inv_4 outputs Y timing] 0]
    lindex [dict get $arc cell_fall] 0 0
} -result -1.5

test liberty-3.9 {wrong library, repeated cell, unknown pin, sense or type are errors} -body {
    list \
        [failure {write_one [inverter sky130_fd_sc_hd__inv_4]}] \
        [failure {elrig::liberty::write hdll tt_025C_1v80 [list $inverter_4 $inverter_4] \
            [file join $folder error.lib]}] \
        [failure {write_one [with_arc $inverter_4 related_pin B]}] \
        [arc_failure {write_one [with_arc $inverter_4 timing_sense sideways]}] \
        [arc_failure {write_one [with_arc $inverter_4 timing_type setup_rising]}]
} -match glob -result {{ELRIG LIBERTY: *sky130_fd_sc_hd__inv_4 is not a cell of the hdll library}\
    {ELRIG LIBERTY: *sky130_fd_sc_hdll__inv_4 is given twice}\
    {ELRIG LIBERTY: *sky130_fd_sc_hdll__inv_4 arc B -> Y has related_pin B, which is not an input*}\
    {arc: has unknown timing_sense 'sideways'}\
    {arc: has timing_type setup_rising; only combinational arcs are written}}

test liberty-3.10 {a failed write leaves no file behind} -body {
    set path [file join $folder never.lib]
    catch {elrig::liberty::write hdll tt_025C_1v80 [list [dict remove $inverter_4 area]] $path}
    file exists $path
} -result 0

# ==============================================================================
# Tools
# ==============================================================================

# A missing tool fails these tests; it never skips them.
test liberty-4.1 {OpenSTA reads the hdll file with no warning or error} -body {
    sta_log $hdll_path
} -result {{} {{cells 1}}}

test liberty-4.2 {OpenSTA reads the hd file with no warning or error} -body {
    sta_log $hd_path
} -result {{} {{cells 1}}}

test liberty-4.3 {OpenSTA reads the file of two shapes with no warning or error} -body {
    sta_log $two_path
} -result {{} {{cells 2}}}

test liberty-4.4 {yosys reads each file with no error} -body {
    lmap path [list $hdll_path $hd_path $two_path] {yosys_log $path}
} -result {{{} {{Imported 1 cell types from liberty file.}}}\
    {{} {{Imported 1 cell types from liberty file.}}}\
    {{} {{Imported 2 cell types from liberty file.}}}}

removeDirectory liberty_[pid]
cleanupTests
