# ------------------------------------------------------------------------------
# cap.test: branches stopped at the cap and their added check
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

set slews {10.0 23.0506 53.1329 122.474 282.311 650.743 1500.0}
set loads {0.5 1.2561 3.1554 7.9267 19.9129 50.0238 125.666}
set box   [list 10.0 1500.0 0.5 125.666]

# Training places on a lattice inside the box, far from its edges
set inner {}
foreach x {0.3 0.433 0.567 0.7} {
    foreach y {0.3 0.433 0.567 0.7} {
        lappend inner [elrig::fit::box_point $box $x $y]
    }
}

proc delay {s c} {
    set t [expr {$c + 2.0}]
    return [expr {5.0 + 0.05 * $s + 2.0 * $c + 0.4 * sqrt($t * ($s + 0.5 * $t))}]
}
proc slope {s c} {
    set t [expr {$c + 2.0}]
    return [expr {pow(pow(1.2 * $t, 3.0) + pow(0.3 * $s + 0.2 * sqrt($s * $t), 3.0), 1.0 / 3.0)}]
}

# Stand-in for the simulator with a ripple of 10 percent that no surface
# follows, so the rounds never come within the share and stop at the cap.
proc noisy {points jobs} {
    return [lmap point $points {
        set s [dict get $point slew]
        set c [dict get $point load]
        set ripple [expr {0.1 * sin(1.0e4 * log($s) * log($c + 1.0))}]
        dict merge $point [dict create \
            cell_rise       [expr {[delay $s $c] * (1.0 + $ripple)}] \
            cell_fall       [expr {0.8 * [delay $s $c]}] \
            rise_transition [slope $s $c] \
            fall_transition [expr {0.7 * [slope $s $c]}]]
    }]
}

# A model of one branch as the probe writes it, after its rounds stopped at
# the cap. It is built once.
proc capped_model {} {
    if {![info exists ::capped]} {
        set ::capped [build_capped]
    }
    return $::capped
}

proc build_capped {} {
    set branch [dict create related A output Y side {} follows 0 \
        figures {cell_rise rise_transition cell_fall fall_transition} stages 1]
    set id 0
    set start [noisy [elrig::fit::points $branch [elrig::fit::plan $::slews $::loads 9] id] 1]
    set state [dict create name "test A->Y" arc {sense negative_unate} branch $branch box $::box stages 1 \
        figures [dict get $branch figures] training $start start 9 rounds {} from 0 done 0 \
        seed [elrig::fit::round_seed 1 0]]
    set state [lindex [elrig::fit::rounds [list $state] noisy id 1] 0]
    set training [dict get $state training]
    set branch [dict merge $branch [dict create sense negative_unate box $::box \
        surfaces [elrig::fit::final_surfaces $state] \
        training [lmap point $training {list [dict get $point slew] [dict get $point load]}] \
        samples [lmap point $training {dict filter $point key slew load cell_rise cell_fall rise_transition fall_transition}] \
        start 9 rounds [dict get $state rounds] stop [dict get $state stop] budget [llength $training]]]
    return [dict create cell test library hdll corner tt_025C_1v80 seed 1 runs [llength $training] branches [list $branch]]
}

proc item {share {slew 100.0} {load 2.0}} {
    return [dict create figure fall_transition slew $slew load $load table 100.0 ngspice 100.0 share $share]
}

# A check result of one arc: the stratified part and, if given, the added part.
proc arc_result {share {added {}}} {
    set result [elrig::check::summary [list [item 0.2] [item $share]]]
    if {$added ne ""} {
        set part [elrig::check::summary [list [item 0.1 2140.0 0.5] [item $added 2140.0 0.5]]]
        dict set result added [dict merge $part {rounds {} places 2}]
        dict set result pass [expr {[dict get $result pass] && [dict get $part pass]}]
    }
    return $result
}

proc one_branch {stop} {
    return [dict create branches [list [dict create related A side {} follows 1 stop $stop]]]
}

# ==============================================================================
# Worst places of a round
# ==============================================================================

test cap-1.1 {worst_place: the larger of unequal errors with its place, in both orders} -body {
    set surface [dict create form bilinear kind plain theta {} coefficients {100.0 0.0 0.0 0.0} correction {}]
    list [elrig::fit::worst_place $surface {{10 1 100.0} {40 3 110.0} {200 9 104.0}}] \
         [elrig::fit::worst_place $surface {{200 9 104.0} {40 3 110.0} {10 1 100.0}}]
} -result {{2.597402597402597 40 3} {2.597402597402597 40 3}}

test cap-1.2 {greatest: the worst of unequal round errors keeps its place, in both orders} -body {
    list [elrig::fit::greatest {{cell_rise 0.4 {10 1}} {fall_transition 1.7 {900 2}}}] \
         [elrig::fit::greatest {{fall_transition 1.7 {900 2}} {cell_rise 0.4 {10 1}}}]
} -result {{fall_transition 1.7 {900 2}} {fall_transition 1.7 {900 2}}}

test cap-1.3 {judge_round: the place of the worst figure's worst point} -body {
    set close [dict create form bilinear kind plain theta {} coefficients {100.0 0.0 0.0 0.0} correction {}]
    set fits [dict create \
        cell_rise [dict create candidates [list $close] pick {bilinear plain} surface $close] \
        cell_fall [dict create candidates [list $close] pick {bilinear plain} surface $close]]
    set results {{slew 10 load 1 cell_rise 100.0 cell_fall 103.0} {slew 700 load 40 cell_rise 108.0 cell_fall 100.0}}
    set round [elrig::fit::judge_round $fits $results]
    list [dict get $round figure] [dict get $round place]
} -result {cell_rise {700 40}}

# ==============================================================================
# Added places
# ==============================================================================

test cap-2.1 {cell_midpoints: an inner cell of an unequal grid} -body {
    lmap place [elrig::check::cell_midpoints {10.0 40.0 1000.0} {1.0 4.0 100.0} 20.0 2.0] {
        lmap value $place {format %.4g $value}
    }
} -result {{20 1} {20 4} {10 2} {40 2} {20 2}}

test cap-2.2 {cell_midpoints: a place in the last interval of both axes, and on the last entry} -body {
    list [lmap place [elrig::check::cell_midpoints {10.0 40.0 1000.0} {1.0 4.0 100.0} 500.0 50.0] {
            lmap value $place {format %.4g $value}
         }] \
         [lmap place [elrig::check::cell_midpoints {10.0 40.0 1000.0} {1.0 4.0 100.0} 1000.0 100.0] {
            lmap value $place {format %.4g $value}
         }]
} -result {{{200 4} {200 100} {40 20} {1000 20} {200 20}} {{200 4} {200 100} {40 20} {1000 20} {200 20}}}

# With no round places the added places are the box's four corners and the
# off-grid midpoints on its four edges: 6 slew middles on each load edge and
# 6 load middles on each slew edge.
test cap-2.3 {added_places: the corners and the midpoints of the box's four edges} -body {
    set places [elrig::check::added_places $box $slews $loads $inner {}]
    set edges 0
    set corners 0
    foreach place $places {
        lassign $place s c
        incr edges [expr {$s == 10.0 || $s == 1500.0 || $c == 0.5 || $c == 125.666}]
        incr corners [expr {($s == 10.0 || $s == 1500.0) && ($c == 0.5 || $c == 125.666)}]
    }
    list [llength $places] $edges $corners
} -result {28 28 4}

# A training point at a corner takes the corner and the two edge middles
# beside it, which lie nearer to it than half its spacing.
test cap-2.3a {added_places: a corner that is a training point is refused} -body {
    set places [elrig::check::added_places $box $slews $loads [concat $inner {{1500.0 0.5}}] {}]
    list [llength $places] [expr {{1500.0 0.5} in $places}]
} -result {25 0}

# The cell of 30 ps and 80 fF is 23 to 53 ps by 50 to 126 fF. Its upper side
# lies on the box's edge and is among the edge places already.
test cap-2.4 {added_places: a round's worst place adds its grid cell, once} -body {
    set edges [elrig::check::added_places $box $slews $loads $inner {}]
    set places [elrig::check::added_places $box $slews $loads $inner {{30.0 80.0} {30.0 80.0}}]
    lmap place [lrange $places [llength $edges] end] {lmap value $place {format %.4g $value}}
} -result {{35 50.02} {23.05 79.29} {53.13 79.29} {35 79.29}}

# A training point at the cell's centre lies far from the others, so half its
# spacing refuses the whole cell and the edge place above it.
test cap-2.5 {added_places: a place that the unseen rule refuses is dropped} -body {
    set near [concat $inner {{35.0 79.3}}]
    set round {{30.0 80.0}}
    set far [elrig::check::added_places $box $slews $loads $inner $round]
    set close [elrig::check::added_places $box $slews $loads $near $round]
    lmap place $far {
        if {$place in $close} continue
        lmap value $place {format %.4g $value}
    }
} -result {{35 125.7} {35 50.02} {23.05 79.29} {53.13 79.29} {35 79.29}}

# ==============================================================================
# Round records
# ==============================================================================

test cap-3.1 {last_places: the places of the last two rounds} -body {
    set branch [dict create related A side {} rounds {{worst 2.5 place {10 1}} {worst 1.1 place {20 2}} {worst 0.9 place {30 3}}}]
    elrig::check::last_places test $branch [dict get $branch rounds]
} -result {{20 2} {30 3}}

test cap-3.2 {last_places: a missing or garbled round record fails} -body {
    list [failure {elrig::check::last_places test {related A side {}} {}}] \
         [failure {elrig::check::last_places test {related A side {} rounds {}} {}}] \
         [failure {elrig::check::last_places test {related A side {} rounds {{worst abc place {1 2}}}} {{worst abc place {1 2}}}}] \
         [failure {elrig::check::last_places test {related A side {} rounds {{worst 1.2}}} {{worst 1.2}}}] \
         [failure {elrig::check::last_places test {related A side {} rounds {{worst 1.2 place {10 -1}}}} {{worst 1.2 place {10 -1}}}}]
} -result {{{ELRIG INPUT} {test arc A () stopped at the cap with no round record}} {{ELRIG INPUT} {test arc A () stopped at the cap with no round record}} {{ELRIG INPUT} {test arc A (): a round record is garbled (worst abc place {1 2})}} {{ELRIG INPUT} {test arc A (): a round has no place of its worst error}} {{ELRIG INPUT} {test arc A (): a round's place '10 -1' is garbled}}}

test cap-3.3 {round_records: a capped round without a place fails at its replay when its points are gone} -body {
    set model [capped_model]
    set branch [lindex [dict get $model branches] 0]
    dict set branch rounds [lmap round [dict get $branch rounds] {dict remove $round place}]
    dict set branch samples [lreplace [dict get $branch samples] 9 9]
    dict set model branches [list $branch]
    lindex [failure {elrig::check::round_records $model}] 0
} -result {ELRIG FIT}

# ==============================================================================
# Replay
# ==============================================================================

test cap-4.1 {replay: the rounds of a capped branch again, with the places they recorded} -body {
    set model [capped_model]
    set branch [lindex [dict get $model branches] 0]
    set recorded [dict get $branch rounds]
    dict set branch rounds [lmap round $recorded {dict remove $round place}]
    dict set model branches [list $branch]
    set replayed [lindex [elrig::fit::replay $model] 0]
    list [dict get $branch stop] [llength $replayed] \
        [expr {[lmap round $replayed {dict get $round place}] eq [lmap round $recorded {dict get $round place}]}]
} -result {cap 7 1}

test cap-4.2 {compare_replay: a replayed round error that differs from the record fails, one that matches passes} -body {
    set branch [dict create related A rounds {{worst 2.5} {worst 1.1}}]
    list [failure {elrig::fit::compare_replay test [list $branch] {{{worst 2.5} {worst 1.3}}}}] \
         [failure {elrig::fit::compare_replay test [list $branch] {{{worst 2.5}}}}] \
         [elrig::fit::compare_replay test [list $branch] {{{worst 2.5} {worst 1.1}}}]
} -result {{{ELRIG FIT} {replay of test A: a round's error is 1.3, recorded 1.1}} {{ELRIG FIT} {replay of test A: 1 rounds, 2 recorded}} {}}

# ==============================================================================
# Resume
# ==============================================================================

test cap-4.3 {resume: the points of the added places judge but never train} -body {
    set model [capped_model]
    set before [llength [dict get [lindex [dict get $model branches] 0] samples]]
    set id 5000
    set branch [dict create related A output Y side {} follows 0]
    set points {}
    foreach place {{60.0 20.0} {400.0 20.0} {900.0 18.0} {25.0 22.0} {35.0 0.5} {200.0 0.5} {1500.0 3.0}} flag {0 0 0 0 1 1 1} {
        set point [lindex [noisy [elrig::fit::points $branch [list $place] id] 1] 0]
        lappend points [dict replace [dict filter $point key related side follows slew load cell_rise cell_fall rise_transition fall_transition] added $flag]
    }
    set check [dict create seed 1 pass 0 arcs {A {pass 0 worst {share 1.4}}} points $points]
    set resumed [elrig::fit::resume_model $model $check noisy 1]
    set branch [lindex [dict get $resumed branches] 0]
    list [expr {[llength [dict get $branch samples]] - $before}] [dict get [lindex [dict get $branch rounds] end] points]
} -result {4 4}

# ==============================================================================
# Training near the slow edge
# ==============================================================================

# A check of the capped model: one stratified point and one added place,
# neither near the slow edge.
proc edge_check {pass} {
    set id 6000
    set branch [dict create related A output Y side {} follows 0]
    set points {}
    foreach place {{60.0 20.0} {35.0 0.5}} flag {0 1} {
        set point [lindex [noisy [elrig::fit::points $branch [list $place] id] 1] 0]
        lappend points [dict replace [dict filter $point key related side follows slew load cell_rise cell_fall rise_transition fall_transition] added $flag]
    }
    return [dict create seed 2 pass $pass arcs [dict create A [dict create pass $pass worst {share 1.4}]] points $points]
}

test cap-6.1 {edge_places: a sixteenth and a thirty-second of the slew span inside the slow edge, at eight loads each while nothing judged is near} -body {
    set places [elrig::fit::edge_places $box {{10.0 0.5} {1500.0 1872.0} {100.0 30.0}} {{20.0 2.0}}]
    list [llength $places] [lsort -unique -real [lmap place $places {lindex $place 0}]] \
        [format %.4f [lindex [elrig::fit::spline_place $box {*}[lindex $places 0]] 1]] \
        [format %.4f [lindex [elrig::fit::spline_place $box {*}[lindex $places end]] 1]]
} -result [list 16 [list [lindex [elrig::fit::box_point $box 0.9375 0.0] 0] [lindex [elrig::fit::box_point $box 0.96875 0.0] 0]] 0.0625 0.9375]

# The unseen rule as a fixed radius of 0.05 in the box's log coordinates,
# so that which place blinds which point is plain
proc with_radius {script} {
    rename ::elrig::check::unseen ::saved_unseen
    proc ::elrig::check::unseen {box training candidate} {
        foreach point $training {
            if {[elrig::fit::log_distance $box $candidate $point] < 0.05} {
                return 0
            }
        }
        return 1
    }
    try {
        return [uplevel 1 $script]
    } finally {
        rename ::elrig::check::unseen {}
        rename ::saved_unseen ::elrig::check::unseen
    }
}

test cap-6.2 {edge_places: the places of both rows that would leave an unseen judged point seen are dropped, a point seen already blinds none} -body {
    set training {{10.0 0.5} {1500.0 125.666}}
    set near [elrig::fit::box_point $box 0.9375 0.3125]
    set other [elrig::fit::box_point $box 0.9375 0.6875]
    lassign $near s c
    set judged [list [list $s [expr {$c * 1.02}]] {10.0 0.51}]
    with_radius {
        set places [elrig::fit::edge_places $box $training $judged]
        list [llength $places] [expr {$near in $places}] [expr {$other in $places}] \
            [elrig::check::unseen $box [concat $training $places] [lindex $judged 0]]
    }
} -result {14 0 1 1}

test cap-6.3 {edge_model: the missed arc's branch gains its edge places as one judged round, the check's points stay unseen} -body {
    set model [dict replace [capped_model] resumed {seed 1 arcs {}}]
    set before [llength [dict get [lindex [dict get $model branches] 0] samples]]
    set check [edge_check 0]
    set edged [elrig::fit::edge_model $model $check noisy 1]
    set branch [lindex [dict get $edged branches] 0]
    set round [lindex [dict get $branch rounds] end]
    set was [dict get [lindex [dict get $model branches] 0] training]
    set unseen [lmap training [list $was [dict get $branch training]] {
        lmap point [dict get $check points] {elrig::check::unseen $box $training [list [dict get $point slew] [dict get $point load]]}
    }]
    list [expr {[llength [dict get $branch samples]] - $before}] [dict get $round points] [dict get $round edge] \
        [dict get $edged edged seed] [expr {[dict get $edged runs] - [dict get $model runs]}] \
        [expr {[lindex $unseen 0] eq [lindex $unseen 1]}] [expr {1 in [lindex $unseen 0]}]
} -result {16 16 2 2 16 1 1}

test cap-6.4 {edge_model: a model never resumed, one trained at its edge already, a passing check and a check with no points are refused} -body {
    set model [capped_model]
    list [failure {elrig::fit::edge_model $model [edge_check 0] noisy 1}] \
        [failure {elrig::fit::edge_model [dict replace $model resumed {seed 1 arcs {}} edged {seed 2 arcs {}}] [edge_check 0] noisy 1}] \
        [failure {elrig::fit::edge_model [dict replace $model resumed {seed 1 arcs {}}] [edge_check 1] noisy 1}] \
        [failure {elrig::fit::edge_model [dict replace $model resumed {seed 1 arcs {}}] [dict remove [edge_check 0] points] noisy 1}]
} -result {{{ELRIG FIT} {test: the model was never resumed, so it is resumed before it is trained on its slow edge}} {{ELRIG FIT} {test: the model was trained on its slow edge once already, after the check of seed 2}} {{ELRIG FIT} {test: the check of seed 2 passed, so there is nothing to train}} {{ELRIG INPUT} {test: the check of seed 2 holds no points}}}

test cap-6.5 {resume: -edge takes yes or no only} -body {
    failure {elrig::resume -cell sky130_fd_sc_hd__inv_4 -edge maybe}
} -result {{ELRIG USAGE} {resume: -edge must be yes or no, got 'maybe'}}

# ==============================================================================
# Written or left out
# ==============================================================================

test cap-5.1 {arc_miss: a capped branch whose check has no added places is left out} -body {
    elrig::liberty::arc_miss cell tt A [one_branch cap] [arc_result 0.5]
} -result {cell/A/tt: rests on 1 branch(es) stopped at the cap of points, and its check has no added places}

test cap-5.2 {arc_miss: added places just within the bound are written, just past are left out} -body {
    list [elrig::liberty::arc_miss cell tt A [one_branch cap] [arc_result 0.5 0.999]] \
         [elrig::liberty::arc_miss cell tt A [one_branch cap] [arc_result 0.5 -1.001]]
} -result {{} {cell/A/tt: worst at the added places 1.001 of the bound (fall_transition at 2140.0 ps, 0.50 fF: table 100.00 ps, ngspice 100.00 ps)}}

test cap-5.3 {arc_miss: a stratified miss is named as the worst, and a branch that stopped within needs no added places} -body {
    list [elrig::liberty::arc_miss cell tt A [one_branch cap] [arc_result 1.2 0.5]] \
         [elrig::liberty::arc_miss cell tt A [one_branch within] [arc_result 0.5]] \
         [elrig::liberty::arc_miss cell tt A [one_branch within] [arc_result 1.001]]
} -result {{cell/A/tt: worst 1.200 of the bound (fall_transition at 100.0 ps, 2.00 fF: table 100.00 ps, ngspice 100.00 ps)} {} {cell/A/tt: worst 1.001 of the bound (fall_transition at 100.0 ps, 2.00 fF: table 100.00 ps, ngspice 100.00 ps)}}

test cap-5.4 {arc_miss: a capped arc with no added place that the unseen rule allows is left out} -body {
    set result [arc_result 0.5]
    dict set result added {pass 0 rounds {} places 0}
    dict set result pass 0
    elrig::liberty::arc_miss cell tt A [one_branch cap] $result
} -result {cell/A/tt: rests on a branch stopped at the cap of points, and no added place satisfies the unseen rule}

test cap-5.5 {arc_miss: a share just past 1 keeps the digits that show it past 1} -body {
    lmap share {1.0004 1.002} {
        elrig::liberty::arc_miss cell tt A [one_branch within] [arc_result $share]
    }
} -result {{cell/A/tt: worst 1.0004 of the bound (fall_transition at 100.0 ps, 2.00 fF: table 100.00 ps, ngspice 100.00 ps)} {cell/A/tt: worst 1.002 of the bound (fall_transition at 100.0 ps, 2.00 fF: table 100.00 ps, ngspice 100.00 ps)}}

test cap-5.6 {score_miss: a score just past 1 is printed past 1} -body {
    set score [dict create seed 3 unseen 64 arcs [dict create A [dict create pass 0 worst [item -1.0004]]]]
    elrig::liberty::score_miss cell tt A $score
} -result {cell/A/tt: worst 1.0004 of the bound in the score of seed 3 at 64 points (fall_transition at 100.0 ps, 2.00 fF: table 100.00 ps, ngspice 100.00 ps)}

cleanupTests
