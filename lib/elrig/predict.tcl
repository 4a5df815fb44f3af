# ------------------------------------------------------------------------------
# predict.tcl: timing prediction and Liberty table lookup
# ------------------------------------------------------------------------------

namespace eval elrig::predict {}

# ==============================================================================
# Table interpolation
# ==============================================================================

proc elrig::predict::number {context value} {
    if {![string is double -strict $value]
        || [catch {expr {abs(double($value)) < Inf}} bounded] || !$bounded} {
        elrig::fail INPUT "interpolate: $context is not a finite number: '$value'"
    }
    return [expr {double($value)}]
}

proc elrig::predict::axis {name index} {
    if {[catch {llength $index} size] || $size == 0} {
        elrig::fail INPUT "interpolate: $name is empty or not a list"
    }
    set result {}
    set i 0
    foreach value $index {
        set value [number "$name entry $i" $value]
        if {$i > 0 && $value <= [lindex $result end]} {
            elrig::fail INPUT "interpolate: $name is not strictly increasing at entry $i: $index"
        }
        lappend result $value
        incr i
    }
    return $result
}

# Returns the lower point of the interval and the fraction across it. The edge
# interval is used outside the axis, so such points extrapolate linearly.
proc elrig::predict::locate {index x} {
    set size [llength $index]
    if {$size == 1} {
        return {0 0.0}
    }

    set lower 0
    if {$x >= [lindex $index end]} {
        set lower [expr {$size - 2}]
    } elseif {$x > [lindex $index 0]} {
        while {$x >= [lindex $index [expr {$lower + 1}]]} {
            incr lower
        }
    }

    set low  [lindex $index $lower]
    set high [lindex $index [expr {$lower + 1}]]
    return [list $lower [expr {($x - $low) / ($high - $low)}]]
}

proc elrig::predict::interpolate {index1 index2 values x1 x2} {
    set index1 [axis index_1 $index1]
    set index2 [axis index_2 $index2]
    set x1     [number "point on index_1" $x1]
    set x2     [number "point on index_2" $x2]

    # Table shape
    set size1 [llength $index1]
    set size2 [llength $index2]
    if {[catch {llength $values} rows]} {
        elrig::fail INPUT "interpolate: table is not a list"
    }
    if {$rows != $size1} {
        elrig::fail INPUT "interpolate: table has $rows rows, index_1 has $size1 points"
    }
    set table {}
    set i 0
    foreach row $values {
        if {[catch {llength $row} width] || $width != $size2} {
            elrig::fail INPUT "interpolate: table row $i does not have the $size2 entries of index_2: $row"
        }
        set checked {}
        set j 0
        foreach value $row {
            lappend checked [number "table entry ($i, $j)" $value]
            incr j
        }
        lappend table $checked
        incr i
    }

    return [lookup $index1 $index2 $table $x1 $x2]
}

# Bilinear lookup on a table already checked by interpolate.
proc elrig::predict::lookup {index1 index2 table x1 x2} {
    set size1 [llength $index1]
    set size2 [llength $index2]
    lassign [locate $index1 $x1] i d1
    lassign [locate $index2 $x2] j d2
    set i1 [expr {min($i + 1, $size1 - 1)}]
    set j1 [expr {min($j + 1, $size2 - 1)}]
    set y00 [lindex $table $i  $j]
    set y01 [lindex $table $i  $j1]
    set y10 [lindex $table $i1 $j]
    set y11 [lindex $table $i1 $j1]

    return [expr {(1.0 - $d1) * (1.0 - $d2) * $y00
                  + $d1 * (1.0 - $d2) * $y10
                  + $d1 * $d2 * $y11
                  + (1.0 - $d1) * $d2 * $y01}]
}

# ==============================================================================
# Model lookup
# ==============================================================================

namespace eval elrig::predict {
    variable interpolation_percent 1.0
    variable interpolation_ps      0.4
    variable insertion_passes      8
}

proc elrig::predict::load_model {cell corner} {
    set path [file join $elrig::root build model $cell $corner.dict]
    if {![file exists $path]} {
        elrig::fail INPUT "[missing_models [list $cell] $corner]"
    }
    return [elrig::read_text $path]
}

# What to run for cells with no model in build/: a committed model is
# imported in seconds, where a probe takes minutes of ngspice.
proc elrig::predict::missing_models {cells corner} {
    set committed [lmap cell $cells {
        if {![file exists [elrig::models::path $cell $corner]]} continue
        set cell
    }]
    set names [join $cells " and "]
    if {[llength $committed] == [llength $cells]} {
        return "$names at $corner [expr {[llength $cells] > 1 ? "have" : "has"}] no model in build/:\
            run 'make lib' to import every committed model, or 'tclsh scripts/models.tcl import $corner [join $cells]'"
    }
    set cell [lindex [lmap cell $cells {if {$cell in $committed} continue; set cell}] 0]
    return "$cell at $corner has no model: run 'elrig probe -cell $cell -corner $corner' first"
}

# Value of one figure of an arc: the worst (largest) over its side states,
# of one sense of a non-unate arc when 'sense' is given.
proc elrig::predict::arc_value {model related figure s c {sense {}}} {
    set found 0
    set worst -Inf
    foreach branch [dict get $model branches] {
        if {[dict get $branch related] ne $related || $figure ni [dict get $branch figures]
                || ($sense ne "" && [group_sense $branch] ne $sense)} {
            continue
        }
        set found 1
        set worst [expr {max($worst, [elrig::fit::value [dict get $branch surfaces $figure] $s $c])}]
    }
    if {!$found} {
        elrig::fail INPUT "[dict get $model cell]: no model of $figure for arc $related[expr {$sense eq "" ? "" : " ($sense)"}]"
    }
    return $worst
}

# The timing group that a branch is written in: its own sense where its arc
# is non-unate, since each sense has its own tables, else the arc's one group.
proc elrig::predict::group_sense {branch} {
    if {[dict get $branch sense] ne "non_unate"} {
        return ""
    }
    return [expr {[dict get $branch follows] ? "positive_unate" : "negative_unate"}]
}

proc elrig::predict::arc_senses {model related} {
    set senses {}
    foreach branch [dict get $model branches] {
        if {[dict get $branch related] eq $related && [group_sense $branch] ni $senses} {
            lappend senses [group_sense $branch]
        }
    }
    return [lsort $senses]
}

# The tables of one timing group of a written arc, with the arc's indices.
# An arc of one group holds its tables itself.
proc elrig::predict::group {arc sense} {
    if {$sense eq "" && ![dict exists $arc senses]} {
        return $arc
    }
    if {$sense eq "" || ![dict exists $arc senses $sense]} {
        elrig::fail INPUT "an arc of timing groups [join [expr {[dict exists $arc senses] ? [dict keys [dict get $arc senses]] : {one}}] {, }] has no group '$sense'"
    }
    return [dict merge [dict filter $arc key index_1 index_2 kit_index_1 kit_index_2 output model] [dict get $arc senses $sense]]
}

# Timing groups of a written arc as {sense tables} pairs, the sense being
# the one written in the library.
proc elrig::predict::groups {arc} {
    if {![dict exists $arc senses]} {
        return [list [dict get $arc sense] $arc]
    }
    set result {}
    dict for {sense tables} [dict get $arc senses] {
        lappend result $sense [group $arc $sense]
    }
    return $result
}

# Box covered by training: the written grid must lie inside it.
proc elrig::predict::trained_box {model related} {
    set box {}
    foreach branch [dict get $model branches] {
        if {[dict get $branch related] ne $related} {
            continue
        }
        set slews [lmap point [dict get $branch training] {lindex $point 0}]
        set loads [lmap point [dict get $branch training] {lindex $point 1}]
        set here [list [tcl::mathfunc::min {*}$slews] [tcl::mathfunc::max {*}$slews] \
                       [tcl::mathfunc::min {*}$loads] [tcl::mathfunc::max {*}$loads]]
        if {$box eq ""} {
            set box $here
        } else {
            lassign $box a b c d
            lassign $here e f g h
            set box [list [expr {max($a, $e)}] [expr {min($b, $f)}] [expr {max($c, $g)}] [expr {min($d, $h)}]]
        }
    }
    return $box
}

proc elrig::predict::inside {box s c} {
    lassign $box s0 s1 c0 c1
    set slack 1e-9
    return [expr {$s >= $s0 * (1 - $slack) && $s <= $s1 * (1 + $slack) && $c >= $c0 * (1 - $slack) && $c <= $c1 * (1 + $slack)}]
}

# ==============================================================================
# Point insertion
# ==============================================================================

# The values of one figure on a grid. 'seenName' names a dict in the
# caller, keyed by figure, slew and load, that keeps every value evaluated, so
# that a value is evaluated once however many passes ask for it.
proc elrig::predict::table {model related figure index1 index2 seenName {sense {}}} {
    upvar 1 $seenName seen
    return [lmap s $index1 {lmap c $index2 {value_once $model $related $figure $s $c seen $sense}}]
}

proc elrig::predict::value_once {model related figure s c seenName {sense {}}} {
    upvar 1 $seenName seen
    set key [list $sense $figure $s $c]
    if {![dict exists $seen $key]} {
        dict set seen $key [arc_value $model $related $figure $s $c $sense]
    }
    return [dict get $seen $key]
}

# Inserts the arithmetic middle of an interval wherever the bilinear value
# there misses the model by more than 1 percent or 0.4 ps, until none does.
# The timing groups of a non-unate arc share one grid, refined for both.
proc elrig::predict::refine_grid {model related index1 index2} {
    variable interpolation_percent
    variable interpolation_ps
    variable insertion_passes
    set keys {}
    foreach sense [arc_senses $model $related] {
        foreach figure $elrig::fit::figures {
            lappend keys [list $sense $figure]
        }
    }
    set seen {}
    for {set pass 0} {$pass < $insertion_passes} {incr pass} {
        set tables {}
        foreach key $keys {
            lassign $key sense figure
            dict set tables $key [table $model $related $figure $index1 $index2 seen $sense]
            interpolate $index1 $index2 [dict get $tables $key] [lindex $index1 0] [lindex $index2 0]
        }
        set add1 {}
        set add2 {}
        set middle1 [lmap low [lrange $index1 0 end-1] high [lrange $index1 1 end] {expr {($low + $high) / 2.0}}]
        set middle2 [lmap low [lrange $index2 0 end-1] high [lrange $index2 1 end] {expr {($low + $high) / 2.0}}]
        foreach key $keys {
            lassign $key sense figure
            set values [dict get $tables $key]
            foreach s [concat $index1 $middle1] {
                foreach c [concat $index2 $middle2] {
                    if {$s in $index1 && $c in $index2} {
                        continue
                    }
                    set model_value [value_once $model $related $figure $s $c seen $sense]
                    set table_value [lookup $index1 $index2 $values $s $c]
                    if {abs([elrig::fit::share $table_value $model_value $interpolation_percent $interpolation_ps]) > 1.0} {
                        if {$s ni $index1} { lappend add1 $s }
                        if {$c ni $index2} { lappend add2 $c }
                    }
                }
            }
        }
        if {![llength $add1] && ![llength $add2]} {
            set result {}
            dict for {key values} $tables {
                lassign $key sense figure
                if {$sense eq ""} {
                    dict set result $figure $values
                } else {
                    dict set result senses $sense $figure $values
                }
            }
            return [list $index1 $index2 $result]
        }
        set index1 [lsort -real -unique [concat $index1 $add1]]
        set index2 [lsort -real -unique [concat $index2 $add2]]
    }
    elrig::fail PREDICT "[dict get $model cell] arc $related: interpolation still misses the model after $insertion_passes passes of point insertion ([llength $index1] by [llength $index2])"
}

# ==============================================================================
# Command
# ==============================================================================

proc elrig::predict {args} {
    set options [options predict {-cell REQUIRED -grid {} -corner tt_025C_1v80} $args]
    set cell   [dict get $options -cell]
    set corner [elrig::corner_option predict [dict get $options -corner]]
    set grid   [dict get $options -grid]
    set library [elrig::cell_option predict $cell]
    if {$grid eq ""} {
        set grid $library
    }
    elrig::grid_option predict $grid

    # Old tables go first, so that a failed prediction never leaves them to
    # the library step
    set path [file join $elrig::root build model $cell $corner.$grid.tables]
    file delete -force $path
    set model [elrig::predict::load_model $cell $corner]
    set tables [elrig::predict::checked_tables [file join $elrig::root build model $cell $corner.dict] $model $grid]

    # Every arc carries the digest of the model that made it
    set digest [elrig::predict::stored_digest $cell $corner]
    dict for {related arc} $tables {
        dict set tables $related model $digest
    }
    elrig::write_text $path $tables

    set lines [list "$cell at $corner on the $grid grid: $path"]
    dict for {related arc} $tables {
        lappend lines [format "  %-4s %d by %d entries (kit grid %d by %d)" $related \
            [llength [dict get $arc index_1]] [llength [dict get $arc index_2]] \
            [llength [dict get $arc kit_index_1]] [llength [dict get $arc kit_index_2]]]
    }
    return [join $lines \n]
}

# ==============================================================================
# Model digests
# ==============================================================================

# The digest that binds tables, checks and scores to the model text they
# were made from.
proc elrig::predict::digest {model} {
    return [sha2::sha256 -hex $model]
}

# The digest of a cell's model as build/model holds it, read apart from the
# lookup that the tables use, so that it binds the stored text alone.
proc elrig::predict::stored_digest {cell corner} {
    set path [file join $elrig::root build model $cell $corner.dict]
    if {![file exists $path]} {
        elrig::fail INPUT "[missing_models [list $cell] $corner]"
    }
    return [digest [elrig::read_text $path]]
}

# Tables of a model read from a file. A model that does not evaluate, such
# as one with a word in place of a coefficient, is named by its path.
proc elrig::predict::checked_tables {path model grid} {
    try {
        return [tables $model $grid]
    } trap ELRIG {message options} {
        return -options $options $message
    } on error {message} {
        elrig::fail INPUT "$path is garbled: [lindex [split $message \n] 0]"
    }
}

# Tables of a grid as predict wrote them, refused when they carry no
# digest or the digest of another model than the one given.
proc elrig::predict::load_tables {cell corner grid digest} {
    set path [file join $elrig::root build model $cell $corner.$grid.tables]
    set again "run 'elrig predict -cell $cell -grid $grid -corner $corner'"
    if {![file exists $path]} {
        elrig::fail INPUT "$cell at $corner has no $grid tables: $again first"
    }
    set tables [elrig::read_text $path]
    if {[catch {dict size $tables} count] || !$count} {
        elrig::fail INPUT "$path is not a dict of arcs: $again again"
    }
    dict for {related arc} $tables {
        if {[catch {dict get $arc model} made] || $made ne $digest} {
            elrig::fail INPUT "$path was not predicted from the model now in build/model: $again again"
        }
    }
    return $tables
}

proc elrig::predict::tables {model grid} {
    set cell   [dict get $model cell]
    set corner [dict get $model corner]
    set header [elrig::kit::header $grid $corner]
    set result {}
    foreach arc [dict get $model arcs] {
        set related [dict get $arc related]
        set output  [dict get $arc output]
        lassign [elrig::fit::kit_grid $cell $grid $corner $related $output] kit1 kit2

        # The kit's entries and the long-wire loads beyond them are taken as
        # they will be written, so that every written value belongs to its
        # written index.
        set index1 [lmap value $kit1 {elrig::liberty::round_trip time $value $header}]
        set index2 [lmap value [concat $kit2 [elrig::fit::extension $kit2 [elrig::fit::long_load $corner]]] {
            elrig::liberty::round_trip capacitance $value $header
        }]
        set box [trained_box $model $related]
        foreach s $index1 {
            foreach c $index2 {
                if {![inside $box $s $c]} {
                    elrig::fail PREDICT "$cell arc $related: the $grid grid entry ($s ps, $c fF) lies outside the trained box $box"
                }
            }
        }
        lassign [refine_grid $model $related $index1 $index2] index1 index2 values
        dict set result $related [dict merge [dict create output $output sense [dict get $arc sense] \
            index_1 $index1 index_2 $index2 kit_index_1 $kit1 kit_index_2 $kit2] $values]
    }
    return $result
}
