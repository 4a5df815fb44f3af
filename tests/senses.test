# ------------------------------------------------------------------------------
# senses.test: timing groups of non-unate arcs
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $here lib]
package require elrig

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return "[lrange [dict get $options -errorcode] 0 1]: $message"
    }
    return "no failure"
}

# ==============================================================================
# A select-like arc: one branch per sense, each a plane of its own
# ==============================================================================

proc plane {d0 ks kc} {
    return [dict create form bilinear theta {} coefficients [list $d0 $ks $kc 0.0] correction {}]
}

proc branch {follows d0} {
    set surfaces {}
    set k 0
    foreach figure $elrig::fit::figures {
        dict set surfaces $figure [plane [expr {$d0 + 10.0 * $k}] 0.1 [expr {1.0 + 0.5 * $follows}]]
        incr k
    }
    return [dict create related S output X follows $follows side [list A0 [expr {!$follows}] A1 $follows] \
        sense non_unate figures $elrig::fit::figures surfaces $surfaces \
        training {{10.0 0.5} {10.0 400.0} {1500.0 0.5} {1500.0 400.0}} box {10.0 1500.0 0.5 400.0}]
}

proc select_model {order} {
    set branches [list [branch 1 50.0] [branch 0 80.0]]
    if {$order eq "reversed"} {
        set branches [lreverse $branches]
    }
    return [dict create cell test_mux corner tt_025C_1v80 branches $branches \
        arcs {{related S output X sense non_unate}}]
}

# ==============================================================================
# Values and grids
# ==============================================================================

test senses-1.1 {arc_value: each sense alone, and the worse of the two without one, in either order} -body {
    set result {}
    foreach order {given reversed} {
        set model [select_model $order]
        lappend result [elrig::predict::arc_value $model S cell_rise 100.0 100.0 positive_unate] \
            [elrig::predict::arc_value $model S cell_rise 100.0 100.0 negative_unate] \
            [elrig::predict::arc_value $model S cell_rise 100.0 100.0]
    }
    set result
} -result {210.0 190.0 210.0 210.0 190.0 210.0}

test senses-1.2 {arc_value: a sense that the arc lacks fails} -body {
    set model [select_model given]
    dict set model branches [lrange [dict get $model branches] 0 0]
    failure {elrig::predict::arc_value $model S cell_rise 100.0 100.0 negative_unate}
} -match glob -result {ELRIG INPUT: test_mux: no model of cell_rise for arc S (negative_unate)}

test senses-1.3 {group_sense: a non-unate branch takes its own sense, a unate one the arc's group} -body {
    list [elrig::predict::group_sense [branch 1 0.0]] [elrig::predict::group_sense [branch 0 0.0]] \
        [elrig::predict::group_sense [dict replace [branch 1 0.0] sense positive_unate]]
} -result {positive_unate negative_unate {}}

test senses-1.4 {refine_grid: both groups on one grid, each with its own values} -body {
    lassign [elrig::predict::refine_grid [select_model given] S {10.0 100.0 1500.0} {0.5 20.0 400.0}] index1 index2 values
    list $index1 $index2 [lsort [dict keys $values]] [lsort [dict keys [dict get $values senses]]] \
        [lindex [dict get $values senses positive_unate cell_rise] 0 0] \
        [lindex [dict get $values senses negative_unate cell_rise] 0 0]
} -result {{10.0 100.0 1500.0} {0.5 20.0 400.0} senses {negative_unate positive_unate} 51.75 81.5}

# ==============================================================================
# Groups of a written arc
# ==============================================================================

set written [dict create output X sense non_unate index_1 {10.0 1500.0} index_2 {0.5 400.0} \
    kit_index_1 {10.0 1500.0} kit_index_2 {0.5 400.0} model abc \
    senses [dict create \
        negative_unate {cell_rise {{1 2} {3 4}} cell_fall {{5 6} {7 8}} rise_transition {{1 1} {1 1}} fall_transition {{2 2} {2 2}}} \
        positive_unate {cell_rise {{9 8} {7 6}} cell_fall {{5 4} {3 2}} rise_transition {{3 3} {3 3}} fall_transition {{4 4} {4 4}}}]]

test senses-2.1 {group: one sense's tables with the arc's indices} -body {
    set group [elrig::predict::group $written positive_unate]
    list [dict get $group index_1] [dict get $group cell_rise] [dict exists $group senses]
} -result {{10.0 1500.0} {{9 8} {7 6}} 0}

test senses-2.2 {group: a missing or empty sense of a non-unate arc fails, a unate arc is its own group} -body {
    set unate [dict create output Y sense negative_unate index_1 {1 2} index_2 {1 2} cell_rise {{1 2} {3 4}}]
    list [string match "ELRIG INPUT: *has no group 'rise_unate'" [failure {elrig::predict::group $written rise_unate}]] \
        [string match "ELRIG INPUT: *has no group ''" [failure {elrig::predict::group $written {}}]] \
        [expr {[elrig::predict::group $unate {}] eq $unate}]
} -result {1 1 1}

test senses-2.3 {groups: two timing groups named by their senses, a unate arc one under its own} -body {
    set unate [dict create output Y sense negative_unate index_1 {1 2} index_2 {1 2}]
    list [dict keys [elrig::predict::groups $written]] [dict keys [elrig::predict::groups $unate]]
} -result {{negative_unate positive_unate} negative_unate}

# ==============================================================================
# Judging per group
# ==============================================================================

proc tables_of {model} {
    set index1 {10.0 1500.0}
    set index2 {0.5 400.0}
    lassign [elrig::predict::refine_grid $model S $index1 $index2] index1 index2 values
    return [dict create S [dict merge [dict create output X sense non_unate index_1 $index1 index_2 $index2] $values]]
}

# A measured point of one branch: the model's own values, some replaced
proc measured {model follows s c figures} {
    set branch [lindex [lsearch -inline -index 0 [lmap b [dict get $model branches] {list [dict get $b follows] $b}] $follows] 1]
    set sense [elrig::predict::group_sense $branch]
    set point [dict create related S side [dict get $branch side] follows $follows slew $s load $c]
    foreach figure $elrig::fit::figures {
        dict set point $figure [elrig::predict::arc_value $model S $figure $s $c $sense]
    }
    return [dict merge $point $figures]
}

test senses-3.1 {judge: each group against its own branch, the slower group never standing in} -body {
    set model [select_model given]
    set header [elrig::kit::header hdll tt_025C_1v80]
    set tables [tables_of $model]

    # The faster sense measured 4 percent over its own table, which the
    # slower group's table would put at 20 percent
    set fast [expr {1.04 * [elrig::predict::arc_value $model S cell_fall 100.0 100.0 negative_unate]}]
    set slow [elrig::predict::arc_value $model S cell_fall 100.0 100.0 positive_unate]
    set results [list [measured $model 0 100.0 100.0 [dict create cell_fall $fast]] \
        [measured $model 1 100.0 100.0 [dict create cell_fall $slow]]]
    lassign [elrig::check::judge $model $tables $header $results] arcs pass
    set items [dict get $arcs S items]
    list $pass [lsort -unique [lmap item $items {dict get $item sense}]] \
        [format %.2f [tcl::mathfunc::max {*}[lmap item $items {expr {abs([dict get $item share])}}]]]
} -result {1 {negative_unate positive_unate} 0.77}

test senses-3.2 {judge: just within the bound in one group passes, just past fails, in either order of branches} -body {
    set result {}
    foreach order {given reversed} {
        set model [select_model $order]
        set header [elrig::kit::header hdll tt_025C_1v80]
        set tables [tables_of $model]
        foreach factor {1.0520 1.0535} {
            set value [expr {$factor * [elrig::predict::arc_value $model S cell_fall 100.0 100.0 negative_unate]}]
            lassign [elrig::check::judge $model $tables $header [list [measured $model 0 100.0 100.0 [dict create cell_fall $value]]]] arcs pass
            lappend result $pass
        }
    }
    set result
} -result {1 0 1 0}

test senses-3.3 {judge: a point of no branch fails} -body {
    set model [select_model given]
    set header [elrig::kit::header hdll tt_025C_1v80]
    set point [dict replace [measured $model 1 100.0 100.0 [dict create cell_fall 1.0]] side {A0 1 A1 1}]
    failure {elrig::check::judge $model [tables_of $model] $header [list $point]}
} -match glob -result {ELRIG CHECK: a measured point of arc S (A0 1 A1 1) belongs to no branch of the model}

# ==============================================================================
# Committed verdicts judged again
# ==============================================================================

proc rejudge_root {} {
    set root [file join [temporaryDirectory] rejudge_[pid]]
    file delete -force $root
    set cell sky130_fd_sc_hdll__mux2_1
    file mkdir [file join $root models $cell]
    file copy [file join $::here models $cell tt_025C_1v80.dict] [file join $root models $cell]
    file copy [file join $::here templates] $root
    return $root
}

test senses-5.1 {rejudge: a committed model judged on its groups comes back as committed} -setup {
    set saved $elrig::root
    set elrig::root [rejudge_root]
} -body {
    elrig::models::rejudge tt_025C_1v80 sky130_fd_sc_hdll__mux2_1
} -cleanup {
    file delete -force $elrig::root
    set elrig::root $saved
} -match glob -result {*tt_025C_1v80.dict: every verdict as committed}

test senses-5.2 {rejudge: a unate arc whose verdict does not come back, or a check without points, fails} -setup {
    set saved $elrig::root
    set elrig::root [rejudge_root]
} -body {
    set path [elrig::models::path sky130_fd_sc_hdll__mux2_1 tt_025C_1v80]
    set text [elrig::read_generated $path]
    set points [dict get $text check points]
    set index [lsearch -index 1 $points A1]
    set point [lindex $points $index]
    lset points $index [dict replace $point cell_rise [expr {[dict get $point cell_rise] * 1.5}]]
    set bent [dict replace $text check [dict replace [dict get $text check] points $points]]
    elrig::write_text $path "# test copy\nmodel [list [dict get $bent model]]\ncheck [list [dict get $bent check]]\nscore [list [dict get $bent score]]\n"
    set result [string match "ELRIG INPUT: *the check of arc A1, whose tables are written as before, does not*" \
        [failure {elrig::models::rejudge tt_025C_1v80 sky130_fd_sc_hdll__mux2_1}]]
    set empty [dict replace $text check [dict replace [dict get $text check] points {}]]
    elrig::write_text $path "# test copy\nmodel [list [dict get $empty model]]\ncheck [list [dict get $empty check]]\n"
    lappend result [string match "ELRIG INPUT: *the check holds no ngspice points*" \
        [failure {elrig::models::rejudge tt_025C_1v80 sky130_fd_sc_hdll__mux2_1}]]
} -cleanup {
    file delete -force $elrig::root
    set elrig::root $saved
} -result {1 1}

test senses-2.4 {the committed libraries write mux2_1 S as a positive_unate and a negative_unate group, or leave it out} -body {
    set result {}
    foreach library {hdll hd} {
        set written 0
        foreach corner {tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95} {
            set tables [elrig::liberty::read_tables [file join $here libs elrig_${library}__$corner.lib]]
            set groups [lmap arc [dict get $tables cells sky130_fd_sc_${library}__mux2_1 outputs X timing] {
                if {[dict get $arc related_pin] ne "S"} continue
                set arc
            }]
            set senses [lsort [lmap arc $groups {dict get $arc timing_sense}]]
            if {$senses eq "negative_unate positive_unate"
                    && [dict get [lindex $groups 0] cell_rise] ne [dict get [lindex $groups 1] cell_rise]} {
                incr written
            } elseif {$senses ne ""} {
                lappend result "$library $corner writes S as $senses"
            }
        }
        lappend result [expr {$written > 0}]
    }
    set result
} -result {1 1}

# ==============================================================================
# Wire model's view of a pin with two groups
# ==============================================================================

test senses-4.1 {wire arc_of: two groups of one pin taken entry by entry at the slower, in either order} -body {
    set a [dict create related_pin S timing_sense positive_unate index_1 {1 2} index_2 {1 2} \
        cell_rise {{1 5} {3 4}} cell_fall {{2 2} {9 1}} rise_transition {{1 1} {1 1}} fall_transition {{1 1} {1 1}}]
    set b [dict create related_pin S timing_sense negative_unate index_1 {1 2} index_2 {1 2} \
        cell_rise {{2 4} {3 6}} cell_fall {{1 3} {8 2}} rise_transition {{1 2} {1 1}} fall_transition {{1 1} {3 1}}]
    set result {}
    foreach pair [list [list $a $b] [list $b $a]] {
        set written [dict create path test.lib cells [dict create mux [dict create outputs [dict create X [dict create timing $pair]]]]]
        set arc [elrig::wire::arc_of $written mux S]
        lappend result [dict get $arc cell_rise] [dict get $arc cell_fall]
    }
    set result
} -result {{{2 5} {3 6}} {{2 3} {9 2}} {{2 5} {3 6}} {{2 3} {9 2}}}

test senses-4.2 {wire arc_of: groups on different indices fail} -body {
    set a [dict create related_pin S index_1 {1 2} index_2 {1 2} cell_rise {{1 1} {1 1}} cell_fall {{1 1} {1 1}} \
        rise_transition {{1 1} {1 1}} fall_transition {{1 1} {1 1}}]
    set b [dict replace $a index_2 {1 3}]
    set written [dict create path test.lib cells [dict create mux [dict create outputs [dict create X [dict create timing [list $a $b]]]]]]
    failure {elrig::wire::arc_of $written mux S}
} -result {ELRIG WIRE: mux: the timing groups of arc S in test.lib differ in index_2}

cleanupTests
