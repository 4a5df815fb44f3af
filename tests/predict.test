# ------------------------------------------------------------------------------
# predict.test: point insertion and the trained box
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elrig

# ==============================================================================
# Synthetic models
# ==============================================================================

# A curved surface (hyp form) for every figure, trained on the box corners.
proc curved_model {} {
    set surface [dict create form hyp theta {1.0 -2.0} coefficients {5.0 0.1 1.2 0.8} correction {}]
    set surfaces {}
    foreach figure $elrig::fit::figures {
        dict set surfaces $figure $surface
    }
    set branch [dict create related A output Y follows 0 side {} sense negative_unate figures $elrig::fit::figures \
        surfaces $surfaces training {{10.0 0.5} {10.0 400.0} {1500.0 0.5} {1500.0 400.0}} \
        box {10.0 1500.0 0.5 400.0}]
    return [dict create cell test_cell branches [list $branch]]
}

proc flat_model {} {
    set surface [dict create form bilinear theta {} coefficients {5.0 0.1 1.2 0.002} correction {}]
    set model [curved_model]
    set branch [lindex [dict get $model branches] 0]
    foreach figure $elrig::fit::figures {
        dict set branch surfaces $figure $surface
    }
    dict set model branches [list $branch]
    return $model
}

# ==============================================================================
# Point insertion
# ==============================================================================

test predict-1.1 {a bilinear surface needs no inserted point} -body {
    lassign [elrig::predict::refine_grid [flat_model] A {10.0 100.0 1500.0} {0.5 20.0 400.0}] index1 index2
    list $index1 $index2
} -result {{10.0 100.0 1500.0} {0.5 20.0 400.0}}

test predict-1.2 {a curved surface gains points until every midpoint is within 1 percent or 0.4 ps} -body {
    set model [curved_model]
    lassign [elrig::predict::refine_grid $model A {10.0 100.0 1500.0} {0.5 20.0 400.0}] index1 index2 tables
    set worst 0.0
    set values [dict get $tables cell_rise]
    foreach low1 [lrange $index1 0 end-1] high1 [lrange $index1 1 end] {
        foreach low2 [lrange $index2 0 end-1] high2 [lrange $index2 1 end] {
            set s [expr {($low1 + $high1) / 2.0}]
            set c [expr {($low2 + $high2) / 2.0}]
            set model_value [elrig::predict::arc_value $model A cell_rise $s $c]
            set table_value [elrig::predict::interpolate $index1 $index2 $values $s $c]
            set worst [expr {max($worst, abs([elrig::fit::share $table_value $model_value 1.0 0.4]))}]
        }
    }
    list [expr {[llength $index1] > 3 || [llength $index2] > 3}] [expr {$worst <= 1.0}] \
        [expr {10.0 in $index1 && 1500.0 in $index1 && 0.5 in $index2 && 400.0 in $index2}]
} -result {1 1 1}

test predict-1.2a {insertion evaluates each value once, and every table entry is the model's own value} -body {
    set model [curved_model]
    set calls 0
    rename elrig::predict::arc_value counted_arc_value
    proc elrig::predict::arc_value {args} {
        incr ::calls
        counted_arc_value {*}$args
    }
    try {
        lassign [elrig::predict::refine_grid $model A {10.0 100.0 1500.0} {0.5 20.0 400.0}] index1 index2 tables
    } finally {
        rename elrig::predict::arc_value {}
        rename counted_arc_value elrig::predict::arc_value
    }
    set distinct [expr {(2 * [llength $index1] - 1) * (2 * [llength $index2] - 1) * [llength $elrig::fit::figures]}]
    set same 1
    foreach s $index1 row [dict get $tables fall_transition] {
        foreach c $index2 value $row {
            if {$value != [elrig::predict::arc_value $model A fall_transition $s $c]} {
                set same 0
            }
        }
    }
    list [expr {$calls <= $distinct}] $same
} -result {1 1}

test predict-1.3 {insertion that does not settle within its passes is an error} -body {
    set saved $elrig::predict::insertion_passes
    set elrig::predict::insertion_passes 1
    try {
        elrig::predict::refine_grid [curved_model] A {10.0 1500.0} {0.5 400.0}
    } finally {
        set elrig::predict::insertion_passes $saved
    }
} -returnCodes error -match glob -result {*still misses the model after 1 passes*}

# ==============================================================================
# Trained box
# ==============================================================================

test predict-2.1 {the trained box is the span of the training points} -body {
    elrig::predict::trained_box [curved_model] A
} -result {10.0 1500.0 0.5 400.0}

test predict-2.2 {entries on the box edge are inside, entries just past it are not} -body {
    set box {10.0 1500.0 0.5 400.0}
    list [elrig::predict::inside $box 10.0 0.5] [elrig::predict::inside $box 1500.0 400.0] \
         [elrig::predict::inside $box 1500.1 400.0] [elrig::predict::inside $box 10.0 400.1] \
         [elrig::predict::inside $box 9.99 20.0] [elrig::predict::inside $box 100.0 0.49]
} -result {1 1 0 0 0 0}

test predict-2.3 {an arc with no model of a figure is an error} -body {
    elrig::predict::arc_value [curved_model] B cell_rise 100.0 10.0
} -returnCodes error -match glob -result {*no model of cell_rise for arc B*}

test predict-2.4 {a non-unate arc takes the larger of its senses, in either order} -body {
    set model [curved_model]
    set low  [lindex [dict get $model branches] 0]
    set high $low
    set surface [dict create form bilinear theta {} coefficients {500.0 0.0 0.0 0.0} correction {}]
    foreach figure $elrig::fit::figures {
        dict set high surfaces $figure $surface
    }
    dict set high follows 1
    dict set model branches [list $low $high]
    set first [elrig::predict::arc_value $model A cell_fall 100.0 10.0]
    dict set model branches [list $high $low]
    set second [elrig::predict::arc_value $model A cell_fall 100.0 10.0]
    list $first $second
} -result {500.0 500.0}

test predict-2.5 {a missing model is an error that names the probe command} -body {
    elrig::predict::load_model sky130_fd_sc_hdll__inv_4 nokit_corner
} -returnCodes error -match glob -result {*has no model: run 'elrig probe*}

cleanupTests
