# ------------------------------------------------------------------------------
# check.test: error measure, unseen points and written tables
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elrig

# ==============================================================================
# Helpers
# ==============================================================================

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error: $message"
    }
    return [list [dict get $options -errorcode] $message]
}

proc verdict {share} {
    return [list [format %.3f $share] [expr {abs($share) <= 1.0 ? "pass" : "miss"}]]
}

proc item {name share} {
    return [dict create name $name share $share]
}

# Counts per bin, read back from the histogram lines.
proc counts {lines} {
    return [lmap line $lines {
        if {![regexp {\s(\d+) #*$} $line -> count]} {
            return -code error "histogram line without a count: '$line'"
        }
        set count
    }]
}

# Box corners 10 to 1000 ps and 1 to 100 fF; x and y are log slew and log
# load scaled to the box, from 0 to 1.
set box {10 1000 1 100}

proc place {x y} {
    return [list [expr {10.0 * 100.0 ** $x}] [expr {100.0 ** $y}]]
}

set corners [list [place 0 0] [place 0 1] [place 1 0] [place 1 1]]
set centre  [place 0.5 0.5]

proc on_grid {point index1 index2} {
    lassign $point s c
    foreach entry $index1 {
        if {abs($s / $entry - 1.0) < 1e-9} {
            foreach other $index2 {
                if {abs($c / $other - 1.0) < 1e-9} {
                    return 1
                }
            }
        }
    }
    return 0
}

# ==============================================================================
# Error measure
# ==============================================================================

test check-1.1 {share: 5 percent of 400 ps, just inside and just past, both signs} -body {
    lmap table {419.9 420.1 380.1 379.9} {verdict [elrig::fit::share $table 400.0 5.0 2.0]}
} -result {{0.995 pass} {1.005 miss} {-0.995 pass} {-1.005 miss}}

test check-1.2 {share: 2 ps floor under 10 ps, just inside and just past, both signs} -body {
    lmap table {11.99 12.01 8.01 7.99} {verdict [elrig::fit::share $table 10.0 5.0 2.0]}
} -result {{0.995 pass} {1.005 miss} {-0.995 pass} {-1.005 miss}}

test check-1.3 {error_share: the check bound of 5 percent or 2 ps} -body {
    list {*}[lmap table {419.9 420.1 380.1 379.9} {verdict [elrig::check::error_share $table 400.0]}] \
         {*}[lmap table {11.99 12.01 8.01 7.99} {verdict [elrig::check::error_share $table 10.0]}]
} -result {{0.995 pass} {1.005 miss} {-0.995 pass} {-1.005 miss} {0.995 pass} {1.005 miss} {-0.995 pass} {-1.005 miss}}

# ==============================================================================
# Summaries
# ==============================================================================

test check-2.1 {worst: larger share second} -body {
    dict get [elrig::check::worst [list [item a 0.3] [item b 0.8]]] name
} -result b

test check-2.2 {worst: larger share first} -body {
    dict get [elrig::check::worst [list [item b 0.8] [item a 0.3]]] name
} -result b

test check-2.3 {worst: negative share larger in magnitude, second} -body {
    dict get [elrig::check::worst [list [item a 0.6] [item b -0.9]]] name
} -result b

test check-2.4 {worst: negative share larger in magnitude, first} -body {
    dict get [elrig::check::worst [list [item b -0.9] [item a 0.6]]] name
} -result b

test check-3.1 {median: odd count, two orders} -body {
    list [elrig::check::median {9 1 5}] [elrig::check::median {1 9 5}]
} -result {5 5}

test check-3.2 {median: even count, two orders} -body {
    list [elrig::check::median {8 2 6 4}] [elrig::check::median {4 6 2 8}]
} -result {5.0 5.0}

test check-3.3 {median: no values is an error} -body {
    failure {elrig::check::median {}}
} -result {{ELRIG CHECK} {median of no values}}

test check-4.1 {histogram: edges fall in the lower bin, over 1.0 in the last} -body {
    counts [elrig::check::histogram {0.05 0.1 0.10001 -0.25 0.3 0.95 1.0 1.2 -3}]
} -result {2 1 2 0 0 0 0 0 0 2 2}

test check-4.2 {histogram: eleven lines, the last one for over 1.0} -body {
    set lines [elrig::check::histogram {0.5}]
    list [llength $lines] [string trim [lindex $lines end]]
} -result {11 {> 1.0       0}}

# ==============================================================================
# Report lines
# ==============================================================================

proc arc_part {share} {
    return [dict create median 0.4 worst [dict create figure cell_rise slew 100.0 load 5.0 \
        table 210.0 ngspice 200.0 share $share]]
}

test check-4.3 {worst_line: 1.002 reads past 1.00 beside MISS, 1.000 exact passes, 0.9996 rounds to a pass} -body {
    lmap share {1.002 -1.002 1.0 0.9996} {
        lrange [regexp -inline {worst +(\S+) of the bound.*  (\S+)$} [elrig::check::worst_line "arc A   " [arc_part $share]]] 1 2
    }
} -result {{1.002 MISS} {1.002 MISS} {1.000 pass} {1.000 pass}}

test check-4.4 {share_text: a share just past 1 takes the digits that show it past 1} -body {
    lmap share {1.0004 1.00000004 -1.0000000000000002 0.35 2.5} {elrig::check::share_text $share}
} -result {1.0004 1.00000004 1.0000000000000002 0.350 2.500}

# A report run on no cell finds no sweep: section 4 keeps its heading and
# gives the reason and the command in place of an empty table.
test check-4.5 {accuracy report: section 4 without sweeps says why and names the command} -body {
    set out [file join [temporaryDirectory] accuracy_none_[pid].md]
    exec tclsh [file join $elrig::root scripts accuracy_report.tcl] tt_025C_1v80 $out
    set text [elrig::read_text $out]
    file delete $out
    regexp {## 4\. [^\n]*\n\n(.*?)\n\n## 5\.} $text -> section
    list [string match "No dense comparison is made, because*not been run at tt_025C_1v80*`tclsh scripts/study_sweep.tcl tt_025C_1v80 JOBS CELL ...`*" $section] \
        [string match *|* $section]
} -result {1 0}

# ==============================================================================
# Unseen points
# ==============================================================================

# Corners and centre: the centre's nearest neighbours are the corners, at
# hypot(0.5, 0.5) in the scaled box.
test check-5.1 {unseen: just past half the spacing passes} -body {
    set spacing [expr {hypot(0.5, 0.5)}]
    set candidate [place [expr {0.5 + 0.5 * $spacing * 1.01}] 0.5]
    elrig::check::unseen $box [concat $corners [list $centre]] $candidate
} -result 1

test check-5.2 {unseen: just short of half the spacing fails} -body {
    set spacing [expr {hypot(0.5, 0.5)}]
    set candidate [place [expr {0.5 + 0.5 * $spacing * 0.99}] 0.5]
    elrig::check::unseen $box [concat $corners [list $centre]] $candidate
} -result 0

# A second point 0.1 from the first corner makes the spacing there 0.1, so a
# candidate 0.05 from that corner is far enough.
test check-5.3 {unseen: the spacing is local to the nearest training point} -body {
    set training [concat $corners [list $centre [place 0.1 0]]]
    list [elrig::check::unseen $box $training [place 0 [expr {0.5 * 0.1 * 1.01}]]] \
         [elrig::check::unseen $box $training [place 0 [expr {0.5 * 0.1 * 0.99}]]]
} -result {1 0}

test check-5.4 {unseen: a training point is never unseen} -body {
    set training [concat $corners [list $centre]]
    elrig::check::unseen $box $training $centre
} -result 0

test check-5.5 {unseen: no training points is an error} -body {
    failure {elrig::check::unseen $box {} [place 0.5 0.5]}
} -result {{ELRIG CHECK} {unseen rule: no training points}}

# A written grid of 9 slews and 17 loads over the box, trained on the 3 by 3
# plan of its first, middle and last entries.
set index1 [lmap k {0 1 2 3 4 5 6 7 8} {expr {10.0 * 100.0 ** ($k / 8.0)}}]
set index2 [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {expr {100.0 ** ($k / 16.0)}}]
set plan3  [elrig::fit::plan $index1 $index2 9]

proc strata_of {points bands} {
    lsort [lmap point $points {elrig::fit::stratum $::box $bands {*}$point}]
}

test check-6.1 {bands: 16 is 4 by 4, 32 is 4 by 8, 24 is 4 by 6} -body {
    list [elrig::check::bands 16] [elrig::check::bands 32] [elrig::check::bands 24]
} -result {{4 4} {4 8} {4 6}}

test check-6.2 {bands: 15, 18 and 12 have no partition and are usage errors} -body {
    lmap count {15 18 12} {lindex [failure {elrig::check::bands $count}] 0}
} -result {{ELRIG USAGE} {ELRIG USAGE} {ELRIG USAGE}}

test check-6.2a {check command: -unseen 15 is refused before any run} -body {
    set result [failure {elrig::check -cell sky130_fd_sc_hdll__nand2_2 -unseen 15}]
    list [lindex $result 0] [string match "*-unseen 15 has no partition*" [lindex $result 1]]
} -result {{ELRIG USAGE} 1}

test check-6.3 {plan: 16 points, exactly one in every stratum of 4 by 4} -body {
    set points [elrig::check::plan $box $index1 $index2 $plan3 16 1]
    list [llength $points] [expr {[strata_of $points {4 4}] eq [elrig::fit::strata {4 4}]}]
} -result {16 1}

test check-6.4 {plan: 32 points, exactly one in every stratum of 4 by 8} -body {
    set points [elrig::check::plan $box $index1 $index2 $plan3 32 7]
    list [llength $points] [expr {[strata_of $points {4 8}] eq [elrig::fit::strata {4 8}]}]
} -result {32 1}

test check-6.5 {plan: every point distinct, off the grid, inside the box and unseen} -body {
    set points [elrig::check::plan $box $index1 $index2 $plan3 32 1]
    list [llength [lsort -unique $points]] \
        [lsort -unique [lmap point $points {on_grid $point $index1 $index2}]] \
        [lsort -unique [lmap point $points {elrig::predict::inside $box {*}$point}]] \
        [lsort -unique [lmap point $points {elrig::check::unseen $box $plan3 $point}]]
} -result {32 0 1 1}

test check-6.6 {plan: the same seed gives the same points, another seed others} -body {
    set first [elrig::check::plan $box $index1 $index2 $plan3 16 1]
    list [expr {$first eq [elrig::check::plan $box $index1 $index2 $plan3 16 1]}] \
         [expr {$first eq [elrig::check::plan $box $index1 $index2 $plan3 16 2]}]
} -result {1 0}

# The coarse 3 by 3 grid has midpoints in only some strata of 4 by 4, so the
# plan draws places inside the others.
test check-6.7 {plan: a stratum without a midpoint gets a drawn place inside it} -body {
    set coarse [elrig::fit::plan {10 100 1000} {1 10 100} 9]
    set points [elrig::check::plan $box {10 100 1000} {1 10 100} $coarse 16 1]
    set midpoints [elrig::fit::midpoints {10 100 1000} {1 10 100}]
    list [expr {[strata_of $points {4 4}] eq [elrig::fit::strata {4 4}]}] \
        [lsort -unique [lmap point $points {elrig::check::unseen $box $coarse $point}]] \
        [expr {[llength [lmap point $points {if {$point in $midpoints} continue; set point}]] > 0}]
} -result {1 1 1}

# Trained on the four corners alone, every place of the corner stratum lies
# within half the spacing (0.5) of its corner, so the plan is refused with
# the stratum named.
test check-6.8 {plan: a stratum where no place is unseen is refused} -body {
    failure {elrig::check::plan $box $index1 $index2 $corners 16 1}
} -result {{ELRIG CHECK} {no place in stratum 0 0 of the 4 by 4 partition satisfies the unseen rule}}

test check-6.9 {stratum: the lower edge of a band belongs to it, the box's upper edge to the last band} -body {
    list [elrig::fit::stratum $box {4 4} {*}[place 0.25 0.5]] [elrig::fit::stratum $box {4 4} {*}[place 0.2499 0.4999]] \
        [elrig::fit::stratum $box {4 4} {*}[place 1 1]] [elrig::fit::stratum $box {4 4} {*}[place 0 0]]
} -result {{1 2} {0 1} {3 3} {0 0}}

# ==============================================================================
# Written tables
# ==============================================================================

set header [elrig::kit::header hdll tt_025C_1v80]

proc worst_round_trip {header arc} {
    set worst 0.0
    foreach s [dict get $arc index_1] row [dict get $arc cell_rise] {
        foreach c [dict get $arc index_2] value $row {
            set written [elrig::check::written $header $arc cell_rise $s $c]
            set worst [expr {max($worst, abs($written - $value))}]
        }
    }
    return $worst
}

test check-7.1 {written: a grid point reads back within half of 0.001 ps} -body {
    set rows [lmap s {10 100 1000} {
        lmap c {1 10 100} {expr {20.1234567 + 0.2345678 * $s + 1.5432109 * $c + 0.0012345 * $s * $c}}
    }]
    set arc [dict create index_1 {10 100 1000} index_2 {1 10 100} cell_rise $rows]
    set ends [list [lindex $rows 0 0] [lindex $rows 0 2] [lindex $rows 2 0] [lindex $rows 2 2]]
    list [llength [lsort -unique -real $ends]] [expr {[worst_round_trip $header $arc] <= 0.0005 + 1e-9}]
} -result {4 1}

# The kit's own grid holds a seventh decimal of ns and pF that the written
# number drops, so predict takes the entries as written before it fills the
# table. Read back at the written entries, the table gives its own values.
test check-7.2 {written: predict's table on the kit's grid reads back within half of 0.001 ps} -body {
    set surface [dict create form bilinear theta {} coefficients {20.1234567 0.2345678 1.5432109 0.0012345} correction {}]
    set surfaces {}
    foreach figure $elrig::fit::figures {
        dict set surfaces $figure $surface
    }
    set branch [dict create related A output Y follows 0 side {} sense negative_unate figures $elrig::fit::figures surfaces $surfaces \
        training {{10.0 0.5} {10.0 2493.0} {1500.0 0.5} {1500.0 2493.0}} box {10.0 1500.0 0.5 2493.0}]
    set model [dict create cell sky130_fd_sc_hdll__inv_4 corner tt_025C_1v80 \
        arcs {{related A output Y sense negative_unate}} branches [list $branch]]
    set arc [dict get [elrig::predict::tables $model hdll] A]
    set worst [worst_round_trip $header $arc]
    list [lrange [dict get $arc index_1] 0 1] [expr {$worst <= 0.0005 + 1e-9 ? "within" : [format "off by %.4f ps" $worst]}]
} -result {{10.0 23.051} within}

# ==============================================================================
# Checks made again on their own points
# ==============================================================================

proc reuse_root {seed unseen} {
    set root [file join [temporaryDirectory] reuse_[pid]]
    file delete -force $root
    file mkdir [file join $root build model cellx] [file join $root build check cellx]
    elrig::write_text [file join $root build model cellx tt_025C_1v80.dict] "model text"
    set point [dict create related A side {} follows 0 slew 10.0 load 1.0 cell_rise 1.0 cell_fall 1.0 \
        rise_transition 1.0 fall_transition 1.0 added 0]
    elrig::write_text [file join $root build check cellx tt_025C_1v80.hdll.dict] \
        [dict create model [elrig::predict::digest "model text"] seed $seed unseen $unseen points [list $point]]
    return $root
}

test check-8.1 {reusable: the points of the check of this model, seed and count, keyed by place and state} -setup {
    set saved $elrig::root
    set elrig::root [reuse_root 1 32]
} -body {
    list [elrig::check::reusable cellx tt_025C_1v80 hdll 32 1 0] \
        [dict keys [elrig::check::reusable cellx tt_025C_1v80 hdll 32 1 1]]
} -cleanup {
    file delete -force $elrig::root
    set elrig::root $saved
} -result {{} {{A {} 0 10.0 1.0}}}

test check-8.2 {reusable: another seed, count or model, or no check, fails} -setup {
    set saved $elrig::root
    set elrig::root [reuse_root 1 32]
} -body {
    set result [list [failure {elrig::check::reusable cellx tt_025C_1v80 hdll 32 2 1}] \
        [failure {elrig::check::reusable cellx tt_025C_1v80 hdll 16 1 1}]]
    elrig::write_text [file join $elrig::root build model cellx tt_025C_1v80.dict] "other model"
    lappend result [failure {elrig::check::reusable cellx tt_025C_1v80 hdll 32 1 1}]
    lappend result [string match "*holds no check*" [failure {elrig::check::reusable cellx tt_025C_1v80 hd 32 1 1}]]
} -cleanup {
    file delete -force $elrig::root
    set elrig::root $saved
} -match glob -result {{{ELRIG INPUT} {check -reuse: * was not made with seed 2}} {{ELRIG INPUT} {check -reuse: * was not made with unseen 16}} {{ELRIG INPUT} {check -reuse: * was not made with model *}} 1}

test check-8.3 {measure: a reused place is not run again, a new one is} -setup {
    rename elrig::ngspice::simulate saved_simulate
    proc elrig::ngspice::simulate {cell corner points jobs} {
        set ::simulated [lmap point $points {list [dict get $point slew] [dict get $point load]}]
        return [lmap point $points {dict merge $point {cell_rise 2.0 cell_fall 2.0 rise_transition 2.0 fall_transition 2.0}}]
    }
} -body {
    set branch [dict create related A output Y side {} follows 0 sense negative_unate figures $elrig::fit::figures]
    set model [dict create branches [list $branch]]
    set reused [dict create {A {} 0 10.0 1.0} [dict create related A side {} follows 0 slew 10.0 load 1.0 \
        cell_rise 1.0 cell_fall 1.0 rise_transition 1.0 fall_transition 1.0]]
    rename elrig::check::judge saved_judge
    proc elrig::check::judge {model tables header results} {return [list {} 1]}
    lassign [elrig::check::measure $model {} {} [dict create A {{10.0 1.0} {20.0 2.0}}] cellx tt_025C_1v80 1 $reused] arcs pass results
    rename elrig::check::judge {}
    rename saved_judge elrig::check::judge
    list $::simulated [lmap point $results {dict get $point cell_rise}]
} -cleanup {
    rename elrig::ngspice::simulate {}
    rename saved_simulate elrig::ngspice::simulate
} -result {{{20.0 2.0}} {1.0 2.0}}

cleanupTests
