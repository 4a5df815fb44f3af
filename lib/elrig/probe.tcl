# ------------------------------------------------------------------------------
# probe.tcl: side-state scan, judged rounds and the probe command
# ------------------------------------------------------------------------------

# ==============================================================================
# Probe
# ==============================================================================

# Point dicts for the deck stage, one per (slew, load) pair of a branch.
proc elrig::fit::points {branch pairs firstName} {
    upvar 1 $firstName id
    set points {}
    foreach pair $pairs {
        lassign $pair s c
        lappend points [dict create id [incr id] related [dict get $branch related] \
            output [dict get $branch output] side [dict get $branch side] \
            follows [dict get $branch follows] slew $s load $c]
    }
    return $points
}

proc elrig::fit::samples {results figure} {
    return [lmap point $results {list [dict get $point slew] [dict get $point load] [dict get $point $figure]}]
}

# ==============================================================================
# Candidates
# ==============================================================================

namespace eval elrig::fit {
    # Refinement partition: slew bands, load bands. Each round adds one
    # point to every stratum.
    variable round_bands    {2 4}
    # Candidate places per stratum and axis
    variable lattice_count  6
}

# Every candidate surface of one figure on its samples: each form of the
# figure's class, plain and with the exact residual correction. A form that
# cannot be fitted drops out; when none can, the refusals are the error.
# Returns {candidates thetas}, each candidate a surface holding its kind.
proc elrig::fit::candidates {name figure samples box stages {warm {}}} {
    set result {}
    set refused {}
    set thetas {}
    foreach form [forms_of $figure $stages] {
        set start {}
        if {[dict exists $warm $form]} {
            set start [dict get $warm $form]
        }
        if {[catch {surface $form $samples "$name $figure" $start [expr {![llength $start]}]} plain]} {
            lappend refused $plain
            continue
        }
        dict set thetas $form [dict get $plain theta]
        lappend result [dict replace $plain kind plain] \
            [dict replace $plain kind corrected correction [spline $plain $samples $box]]
    }
    if {![llength $result]} {
        elrig::fail FIT [join $refused "; "]
    }
    return [list $result $thetas]
}

# Largest magnitude of the error at samples, as a share of the model's bound.
proc elrig::fit::worst_share {surface samples} {
    return [lindex [worst_place $surface $samples] 0]
}

# The same with its place: {share slew load}. Ties keep the first.
proc elrig::fit::worst_place {surface samples} {
    variable model_percent
    variable model_ps
    set worst [list 0.0 {} {}]
    foreach sample $samples {
        lassign $sample s c y
        set share [expr {abs([share [value $surface $s $c] $y $model_percent $model_ps])}]
        if {$share > [lindex $worst 0]} {
            set worst [list $share $s $c]
        }
    }
    return $worst
}

# The candidate with the least worst error at samples it has not seen; ties
# keep the first. Returns {surface worst}.
proc elrig::fit::judge {candidates samples} {
    set best {}
    foreach candidate $candidates {
        set worst [worst_share $candidate $samples]
        if {$best eq "" || $worst < [lindex $best 1]} {
            set best [list $candidate $worst]
        }
    }
    return $best
}

# The greatest of {figure worst ...} items by their second element; ties
# keep the first.
proc elrig::fit::greatest {errors} {
    set best {}
    foreach item $errors {
        if {$best eq "" || [lindex $item 1] > [lindex $best 1]} {
            set best $item
        }
    }
    return $best
}

# Before any round has judged them, the pick is the plain candidate of the
# least weighted cost on the training points.
proc elrig::fit::first_pick {candidates} {
    set best {}
    foreach candidate $candidates {
        if {[dict get $candidate kind] ne "plain"} {
            continue
        }
        if {$best eq "" || [dict get $candidate cost] < [dict get $best cost]} {
            set best $candidate
        }
    }
    return [list [dict get $best form] plain]
}

proc elrig::fit::pick_of {candidates pick} {
    lassign $pick form kind
    foreach candidate $candidates {
        if {[dict get $candidate form] eq $form && [dict get $candidate kind] eq $kind} {
            return $candidate
        }
    }
    elrig::fail FIT "no $kind candidate of form $form"
}

# ==============================================================================
# Judged rounds
# ==============================================================================

# Fits of a branch on every point it has simulated: per figure the
# candidates, the current pick (the surface that would be written) and the
# kriging surrogate with the pick's plain form as its trend.
proc elrig::fit::fit_branch {state} {
    set name     [dict get $state name]
    set box      [dict get $state box]
    set training [dict get $state training]
    set fits {}
    foreach figure [dict get $state figures] {
        set warm {}
        if {[dict exists $state warm $figure]} {
            set warm [dict get $state warm $figure]
        }
        set samples [samples $training $figure]
        lassign [candidates $name $figure $samples $box [dict get $state stages] $warm] list thetas
        dict set state warm $figure $thetas
        if {[dict exists $state picks $figure]} {
            set pick [dict get $state picks $figure]
            if {[catch {pick_of $list $pick}]} {
                set pick [first_pick $list]
            }
        } else {
            set pick [first_pick $list]
        }
        dict set state picks $figure $pick
        set plain [pick_of $list [list [lindex $pick 0] plain]]
        dict set fits $figure [dict create candidates $list pick $pick surface [pick_of $list $pick] \
            kriging [kriging $plain $samples $box "$name $figure"]]
    }
    return [list $state $fits]
}

# A further round fits under the cap of points per branch.
proc elrig::fit::room {count} {
    variable budget_most
    variable round_bands
    return [expr {$count + [tcl::mathop::* {*}$round_bands] <= $budget_most}]
}

# One new place in every stratum of the round partition. Where the surface
# that would be written and the kriging surrogate disagree by more than the
# model's share, the place is their greatest disagreement, as a share of the
# model's bound over every figure; elsewhere it is drawn from the stratum's
# free places with the branch's own seed, because where both surrogates agree
# only a place they did not choose can show an error that both share.
# Returns {places spread seed}, spread the greatest disagreement over every
# free candidate.
proc elrig::fit::placements {name fits box taken seed} {
    variable round_bands
    variable lattice_count
    set result {}
    set most 0.0
    foreach stratum [strata $round_bands] {
        set best -1.0
        set place {}
        set free {}
        foreach point [lattice $box $round_bands $stratum $lattice_count] {
            set seen 0
            foreach other $taken {
                if {[log_distance $box $point $other] < 1e-6} {
                    set seen 1
                    break
                }
            }
            if {$seen} {
                continue
            }
            lappend free $point
            lassign $point s c
            set spread 0.0
            dict for {figure fit} $fits {
                set surrogate [kriging_value [dict get $fit kriging] $s $c]
                set written [value [dict get $fit surface] $s $c]
                set spread [expr {max($spread, abs($written - $surrogate) / [model_bound $surrogate])}]
            }
            if {$spread > $best} {
                set best $spread
                set place $point
            }
        }
        if {$place eq ""} {
            elrig::fail FIT "$name: no free place left in stratum $stratum"
        }
        set draw [random seed]
        if {$best <= 1.0} {
            set place [lindex $free [expr {int($draw * [llength $free])}]]
        }
        lappend result $place
        set most [expr {max($most, $best)}]
    }
    return [list $result $most $seed]
}

# The round's judgement of the surfaces fitted before its points were seen.
# Its error is the worst figure's error of the pick, the surface that would
# have been written. A figure whose pick missed the model's share takes the
# candidate that did best at the round's points; a pick that passed stays, so
# that two passing rounds judge one surface.
proc elrig::fit::judge_round {fits results} {
    set picks {}
    set errors {}
    dict for {figure fit} $fits {
        set samples [samples $results $figure]
        lassign [worst_place [dict get $fit surface] $samples] worst s c
        lappend errors [list $figure $worst [list $s $c]]
        set pick [dict get $fit pick]
        if {$worst > 1.0} {
            set best [lindex [judge [dict get $fit candidates] $samples] 0]
            set pick [list [dict get $best form] [dict get $best kind]]
        }
        dict set picks $figure $pick
    }
    lassign [greatest $errors] figure worst place
    return [dict create points [llength $results] worst $worst figure $figure place $place picks $picks]
}

# Final surfaces of a branch: each figure's pick fitted on every point.
proc elrig::fit::final_surfaces {state} {
    set surfaces {}
    set box [dict get $state box]
    foreach figure [dict get $state figures] {
        set samples [samples [dict get $state training] $figure]
        lassign [dict get $state picks $figure] form kind
        set warm {}
        if {[dict exists $state warm $figure $form]} {
            set warm [dict get $state warm $figure $form]
        }
        set surface [surface $form $samples "[dict get $state name] $figure" $warm]
        if {$kind eq "corrected"} {
            set surface [dict replace $surface correction [spline $surface $samples $box]]
        }
        dict set surfaces $figure [dict replace $surface kind $kind]
    }
    return $surfaces
}

# The draws of a branch's rounds: a seed of their own from the probe's seed
# and the branch's place in the cell, apart from the plan's and the check's.
proc elrig::fit::round_seed {seed index} {
    return [expr {(7919 * $seed + 104729 * ($index + 1)) % 2147483648}]
}

# Whether a branch stops: 'within' when the last two rounds were within the
# model's share and the surrogates' spread since is too, 'cap' when a further
# round would pass the cap, else the empty string. 'worsts' holds the rounds'
# errors in order.
proc elrig::fit::stop_rule {worsts spread count} {
    if {[llength $worsts] >= 2 && [lindex $worsts end] <= 1.0 && [lindex $worsts end-1] <= 1.0 && $spread <= 1.0} {
        return within
    }
    if {![room $count]} {
        return cap
    }
    return ""
}

# Rounds over every branch of a cell at once, so that each round's points
# share the decks. A branch stops when two rounds running, each scored before
# its points train, are within the model's share and the two surrogates,
# fitted again with them, agree within the share at every candidate place of
# the next round; or when a further round would pass the cap. One passing
# round of 8 points alone stopped hd inv_4 at 17 points, and its unseen check
# missed at 1.65 of the bound. 'simulate' is a command that takes point
# dicts and a job count and returns the points with their figures. With a
# label, each judged round and each stop prints a progress line.
proc elrig::fit::rounds {states simulate firstName {jobs auto} {label ""}} {
    upvar 1 $firstName id
    while 1 {
        set pending {}
        set index 0
        foreach state $states {
            if {![dict get $state done]} {
                lassign [fit_branch $state] state fits
                set taken [lmap point [dict get $state training] {list [dict get $point slew] [dict get $point load]}]
                lassign [placements [dict get $state name] $fits [dict get $state box] $taken [dict get $state seed]] \
                    places spread seed
                dict set state seed $seed
                if {[llength [dict get $state rounds]]} {
                    set last [lindex [dict get $state rounds] end]
                    dict set last spread $spread
                    dict set state rounds [lreplace [dict get $state rounds] end end $last]
                }
                set worsts [lmap round [lrange [dict get $state rounds] [dict get $state from] end] {dict get $round worst}]
                set stop [stop_rule $worsts $spread [llength [dict get $state training]]]
                if {$stop ne ""} {
                    dict set state done 1
                    dict set state stop $stop
                    if {$label ne ""} {
                        elrig::ngspice::progress [stop_line $label $state]
                    }
                } else {
                    lappend pending [list $index $fits [points [dict get $state branch] $places id]]
                }
                lset states $index $state
            }
            incr index
        }
        if {![llength $pending]} {
            break
        }

        set all {}
        foreach item $pending {
            lappend all {*}[lindex $item 2]
        }
        set byid {}
        foreach point [{*}$simulate $all $jobs] {
            dict set byid [dict get $point id] $point
        }

        foreach item $pending {
            lassign $item index fits points
            set state [lindex $states $index]
            set results [lmap point $points {dict get $byid [dict get $point id]}]
            set round [judge_round $fits $results]
            dict lappend state rounds $round
            dict set state picks [dict get $round picks]
            dict set state training [concat [dict get $state training] $results]
            lset states $index $state
            if {$label ne ""} {
                elrig::ngspice::progress [round_line $label $state]
            }
        }
    }
    return $states
}

# Progress lines of a branch: its last judged round, and its stop.
proc elrig::fit::round_line {label state} {
    variable budget_most
    set round [lindex [dict get $state rounds] end]
    return "$label [branch_name $state]: round [llength [dict get $state rounds]],\
        worst [elrig::check::share_text [dict get $round worst]] of the model's bound\
        ([dict get $round figure]), [llength [dict get $state training]] of $budget_most points"
}

proc elrig::fit::stop_line {label state} {
    variable budget_most
    set count [llength [dict get $state training]]
    if {[dict get $state stop] eq "within"} {
        set reason "its last two rounds were within the model's bound"
    } else {
        set reason "a further round would pass the cap of $budget_most points"
    }
    return "$label [branch_name $state]: done at $count points, as $reason"
}

# A branch without side inputs drops their empty parentheses.
proc elrig::fit::branch_name {state} {
    return [regsub { \(\)$} [dict get $state name] {}]
}

# Branches of an arc: one per sense and side state. Within a sense, each
# state that is the slowest for an edge at any scan point supplies that
# edge, so a table entry can take the slowest of them.
proc elrig::fit::branches {cell arc scan} {
    set chosen {}
    set wins {}
    foreach follows {1 0} {
        set states [lmap state [dict get $arc states] {
            if {[dict get $state follows] != $follows} continue
            set state
        }]
        if {![llength $states]} {
            continue
        }
        if {[llength $states] == 1} {
            set key [list $follows [dict get [lindex $states 0] side]]
            dict set chosen $key {rise fall}
            continue
        }

        # Scan results of every state, on the places of the first
        set results {}
        foreach state $states {
            set key [list [dict get $arc related] [dict get $state side]]
            if {![dict exists $scan $key] || ![dict size [dict get $scan $key]]} {
                elrig::fail FIT "$cell: no side-state scan result for arc [dict get $arc related] with [dict get $state side]"
            }
            lappend results [dict get $scan $key]
        }
        set places [dict keys [lindex $results 0]]
        foreach edge {rise fall} {
            foreach place $places {
                set slowest {}
                set slowestDelay -Inf
                foreach state $states result $results {
                    if {![dict exists $result $place cell_$edge]} {
                        elrig::fail FIT "$cell: the side-state scan of arc [dict get $arc related] with [dict get $state side] has no cell_$edge at [join $place {ps, }] fF"
                    }
                    set delay [dict get $result $place cell_$edge]
                    if {$delay > $slowestDelay} {
                        set slowestDelay $delay
                        set slowest $state
                    }
                }
                set key [list $follows [dict get $slowest side]]
                if {![dict exists $chosen $key] || $edge ni [dict get $chosen $key]} {
                    dict lappend chosen $key $edge
                }
                dict lappend wins $key [list $edge {*}$place]
            }
        }
    }

    set branches {}
    dict for {key edges} $chosen {
        lassign $key follows side
        set figures {}
        foreach edge $edges {
            lappend figures cell_$edge ${edge}_transition
        }
        set won {}
        if {[dict exists $wins $key]} {
            set won [dict get $wins $key]
        }
        lappend branches [dict create related [dict get $arc related] output [dict get $arc output] \
            follows $follows side $side figures $figures wins $won]
    }
    return $branches
}

# The least starting budget: the first fit of a branch takes every candidate
# form of its figure on the starting points alone, so the form with the most
# parameters sets it. A direct form counts the parameters of its first start,
# drawn here from the four corners of a box.
proc elrig::fit::budget_least {} {
    variable figures
    variable forms
    set corners {{1.0 1.0 1.0} {1.0 2.0 2.0} {2.0 1.0 2.0} {2.0 2.0 3.0}}
    set least 0
    foreach figure $figures {
        foreach stages {1 2} {
            foreach form [forms_of $figure $stages] {
                if {[dict get $forms $form kind] eq "direct"} {
                    set count [llength [lindex [direct_starts $form $corners] 0]]
                } else {
                    set start [lindex [dict get $forms $form starts] 0]
                    set count [expr {[llength [basis $form 1.0 1.0 $start]] + [llength $start]}]
                }
                set least [expr {max($least, $count)}]
            }
        }
    }
    return $least
}

proc elrig::probe {args} {
    set options [options probe {-cell REQUIRED -budget 9 -corner tt_025C_1v80 -jobs auto -seed 1} $args]
    set cell   [dict get $options -cell]
    set corner [elrig::corner_option probe [dict get $options -corner]]
    set budget [integer probe -budget [dict get $options -budget] [elrig::fit::budget_least] $elrig::fit::budget_most]
    set seed   [integer probe -seed [dict get $options -seed] 1 2147483647]
    set jobs   [elrig::jobs probe [dict get $options -jobs]]
    set library [elrig::cell_option probe $cell]

    set model [elrig::fit::run_probe $cell $library $corner $budget $seed $jobs]
    elrig::write_text [file join [elrig::build model $cell] $corner.dict] $model
    elrig::fit::drop_scores $cell $corner
    return [elrig::fit::report $model]
}

proc elrig::fit::run_probe {cell library corner budget seed jobs} {
    set arcs [elrig::kit::arcs $cell]
    if {![llength $arcs]} {
        elrig::fail FIT "$cell: no timing arc found in its function"
    }

    # Side-state scan at the corners and the centre of the box, for every
    # sense that more than one state sensitizes
    set id 0
    set scanPoints {}
    set grids {}
    foreach arc $arcs {
        set related [dict get $arc related]
        lassign [trained_grid $cell $corner $related [dict get $arc output]] index1 index2
        dict set grids $related [list $index1 $index2]
        set places [scan_places $index1 $index2]
        foreach state [dict get $arc states] {
            set rivals 0
            foreach other [dict get $arc states] {
                incr rivals [expr {[dict get $other follows] == [dict get $state follows]}]
            }
            if {$rivals < 2} {
                continue
            }
            lappend scanPoints {*}[points [dict create related $related output [dict get $arc output] \
                side [dict get $state side] follows [dict get $state follows]] $places id]
        }
    }
    set scan {}
    if {[llength $scanPoints]} {
        foreach point [elrig::ngspice::simulate $cell $corner $scanPoints $jobs] {
            dict set scan [list [dict get $point related] [dict get $point side]] \
                [list [dict get $point slew] [dict get $point load]] $point
        }
    }

    # Starting points of every branch
    set stages [elrig::kit::stages $cell]
    set states {}
    set allPoints {}
    foreach arc $arcs {
        set related [dict get $arc related]
        lassign [dict get $grids $related] index1 index2
        set box [list [lindex $index1 0] [lindex $index1 end] [lindex $index2 0] [lindex $index2 end]]
        set plan [plan $index1 $index2 $budget $seed]
        foreach branch [branches $cell $arc $scan] {
            dict set branch stages $stages
            set start [points $branch $plan id]
            lappend states [dict create name "$cell [dict get $branch related]->[dict get $branch output] ([dict get $branch side])" \
                arc $arc branch $branch box $box stages $stages figures [dict get $branch figures] \
                training $start start [llength $start] rounds {} from 0 done 0 \
                seed [round_seed $seed [llength $states]]]
            lappend allPoints {*}$start
        }
    }
    set byid {}
    foreach point [elrig::ngspice::simulate $cell $corner $allPoints $jobs] {
        dict set byid [dict get $point id] $point
    }
    set states [lmap state $states {
        dict replace $state training [lmap point [dict get $state training] {dict get $byid [dict get $point id]}]
    }]

    # Judged rounds, then each figure's pick fitted on every point
    set states [rounds $states [list elrig::ngspice::simulate $cell $corner] id $jobs probe]
    set fitted {}
    set runs [llength $scanPoints]
    set scans [dict create {*}[concat {*}[lmap arc $arcs {list [dict get $arc related] 0}]]]
    foreach point $scanPoints {
        dict incr scans [dict get $point related]
    }
    foreach state $states {
        set training [dict get $state training]
        incr runs [llength $training]
        if {![dict exists $state picks]} {
            dict set state picks {}
            foreach figure [dict get $state figures] {
                dict set state picks $figure [first_pick [lindex [candidates [dict get $state name] $figure \
                    [samples $training $figure] [dict get $state box] $stages] 0]]
            }
        }
        lappend fitted [dict merge [dict get $state branch] [dict create sense [dict get $state arc sense] \
            box [dict get $state box] surfaces [final_surfaces $state] \
            training [lmap point $training {list [dict get $point slew] [dict get $point load]}] \
            samples [lmap point $training {dict filter $point key slew load cell_rise cell_fall rise_transition fall_transition}] \
            start [dict get $state start] rounds [dict get $state rounds] stop [dict get $state stop] \
            budget [llength $training]]]
    }

    # Pin capacitance
    set capacitance [pin_capacitance $cell $corner $arcs $grids $jobs]

    return [dict create cell $cell library $library corner $corner budget $budget seed $seed \
        arcs [lmap arc $arcs {dict remove $arc states}] grids $grids branches $fitted \
        capacitance $capacitance scan [llength $scanPoints] scans $scans runs $runs stamp [elrig::models::stamp cell]]
}

# ==============================================================================
# Resume after a missed check
# ==============================================================================

# A check that missed is one more judged round for the branches of the arcs
# it missed: its points score the surfaces that were fitted without them,
# a pick that missed is replaced, the points train, and the rounds go on
# while they fit under the cap, needing two passing rounds again. A fresh
# check with another seed then decides. A model is resumed once, so a check
# is never drawn again until it passes. The points of a cap-stopped branch's
# added places judge only and never train, so the next check finds them
# unseen again. With -edge yes a resumed model is trained once more, near
# the slow-input edge of its missed arcs (edge_model).
proc elrig::resume {args} {
    set options [options resume {-cell REQUIRED -corner tt_025C_1v80 -jobs auto -edge no} $args]
    if {[dict get $options -edge] ni {yes no}} {
        fail USAGE "resume: -edge must be yes or no, got '[dict get $options -edge]'"
    }
    set cell   [dict get $options -cell]
    set corner [elrig::corner_option resume [dict get $options -corner]]
    set library [elrig::cell_option resume $cell]
    elrig::jobs resume [dict get $options -jobs]
    set model [elrig::predict::load_model $cell $corner]
    set path [file join $elrig::root build check $cell $corner.$library.dict]
    if {![file exists $path]} {
        fail INPUT "$cell at $corner has no check on its own grid to resume from:\
            run 'elrig check -cell $cell -grid $library -corner $corner' first"
    }
    set check [elrig::read_text $path]
    set step [expr {[dict get $options -edge] eq "yes" ? "edge_model" : "resume_model"}]
    set model [elrig::fit::$step $model $check [list elrig::ngspice::simulate $cell $corner] [dict get $options -jobs] resume]
    elrig::write_text [file join [elrig::build model $cell] $corner.dict] $model
    elrig::fit::drop_scores $cell $corner
    return [elrig::fit::report $model]
}

# A fresh-seed score judges one model; a new fit makes it stale.
proc elrig::fit::drop_scores {cell corner} {
    foreach path [glob -nocomplain -directory [file join $elrig::root build check $cell] $corner.*.score.dict] {
        file delete $path
    }
}

proc elrig::fit::resume_model {model check simulate jobs {label ""}} {
    set cell [dict get $model cell]
    if {[dict exists $model resumed]} {
        elrig::fail FIT "$cell: the model was resumed once already, after the check of seed [dict get $model resumed seed]"
    }
    if {[dict get $check pass]} {
        elrig::fail FIT "$cell: the check of seed [dict get $check seed] passed, so there is nothing to resume"
    }
    if {![dict exists $check points]} {
        elrig::fail INPUT "$cell: the check of seed [dict get $check seed] holds no points to train on"
    }
    set missed [missed_arcs $check]

    # Branches of the missed arcs as round states
    set states {}
    set index 0
    foreach branch [dict get $model branches] {
        if {[dict get $branch related] ni $missed} {
            incr index
            continue
        }
        set name "$cell [dict get $branch related]->[dict get $branch output] ([dict get $branch side])"
        set seen [lmap point [dict get $check points] {
            if {[dict get $point related] ne [dict get $branch related] || [dict get $point side] ne [dict get $branch side]
                    || [dict get $point follows] != [dict get $branch follows]} continue
            if {[dict exists $point added] && [dict get $point added]} continue
            set point
        }]
        lappend states [branch_state $model $branch $index $name $seen 1]
        incr index
    }

    # The check's points judge, then train
    set states [lmap state $states {judged_first $state check [dict get $check seed] $label "the check's points"}]
    set id 0
    set states [rounds $states $simulate id $jobs $label]

    dict set model branches [trained_branches [dict get $model branches] $states]
    set first [dict map {related arc} [dict get $check arcs] {dict create pass [dict get $arc pass] worst [dict get $arc worst]}]
    dict set model resumed [dict create seed [dict get $check seed] arcs $first]
    dict set model runs [expr {[dict get $model runs] + [llength [dict get $check points]] + [resumed_runs $states]}]
    return $model
}

# A model that was resumed and still misses is trained once more, near the
# slow-input edge of the box of every branch of the arcs it misses, where
# the fit has the fewest points: a sixteenth and a thirty-second of the slew
# span inside that edge on a log scale, each at eight loads spread over the
# load span. A place is kept only while every point of the check that is
# unseen, its stratified points and its added places, stays unseen, so that
# the same check, with the same seed, judges the same places again and never
# draws anew. The places judge the surfaces fitted without them, then train,
# and the rounds go on as in a resume.
namespace eval elrig::fit {
    variable edge_slews {0.9375 0.96875}
    variable edge_loads {0.0625 0.1875 0.3125 0.4375 0.5625 0.6875 0.8125 0.9375}
}

proc elrig::fit::edge_places {box training judged} {
    variable edge_slews
    variable edge_loads
    set judged [lmap point $judged {
        if {![elrig::check::unseen $box $training $point]} continue
        set point
    }]
    set kept {}
    foreach x $edge_slews {
        foreach y $edge_loads {
            set place [box_point $box $x $y]
            set trial [concat $training $kept [list $place]]
            set blind 0
            foreach point $judged {
                if {![elrig::check::unseen $box $trial $point]} {
                    set blind 1
                    break
                }
            }
            if {!$blind} {
                lappend kept $place
            }
        }
    }
    return $kept
}

proc elrig::fit::edge_model {model check simulate jobs {label ""}} {
    set cell [dict get $model cell]
    if {![dict exists $model resumed]} {
        elrig::fail FIT "$cell: the model was never resumed, so it is resumed before it is trained on its slow edge"
    }
    if {[dict exists $model edged]} {
        elrig::fail FIT "$cell: the model was trained on its slow edge once already, after the check of seed [dict get $model edged seed]"
    }
    if {[dict get $check pass]} {
        elrig::fail FIT "$cell: the check of seed [dict get $check seed] passed, so there is nothing to train"
    }
    if {![dict exists $check points]} {
        elrig::fail INPUT "$cell: the check of seed [dict get $check seed] holds no points"
    }
    set missed [missed_arcs $check]

    # Every branch of a missed arc, with its places near the slow edge
    set states {}
    set index 0
    set id 0
    set all {}
    foreach branch [dict get $model branches] {
        set related [dict get $branch related]
        if {$related ni $missed} {
            incr index
            continue
        }
        set training {}
        foreach other [dict get $model branches] {
            if {[dict get $other related] eq $related} {
                lappend training {*}[dict get $other training]
            }
        }
        set judged [lmap point [dict get $check points] {
            if {[dict get $point related] ne $related} continue
            list [dict get $point slew] [dict get $point load]
        }]
        set places [edge_places [dict get $branch box] [lsort -unique $training] $judged]
        set name "$cell $related->[dict get $branch output] ([dict get $branch side])"
        if {![llength $places]} {
            elrig::fail FIT "$name: no place near the slow edge keeps every point of the check unseen"
        }
        set points [points $branch $places id]
        lappend all {*}$points
        lappend states [branch_state $model $branch $index $name $points 2]
        incr index
    }
    set byid {}
    foreach point [{*}$simulate $all $jobs] {
        dict set byid [dict get $point id] $point
    }

    # The edge's points judge, then train
    set states [lmap state $states {
        dict set state seen [lmap point [dict get $state seen] {dict get $byid [dict get $point id]}]
        judged_first $state edge [dict get $check seed] $label "near the slow edge"
    }]
    set states [rounds $states $simulate id $jobs $label]

    dict set model branches [trained_branches [dict get $model branches] $states]
    set first [dict map {related arc} [dict get $check arcs] {dict create pass [dict get $arc pass] worst [dict get $arc worst]}]
    dict set model edged [dict create seed [dict get $check seed] arcs $first]
    dict set model runs [expr {[dict get $model runs] + [llength $all] + [resumed_runs $states]}]
    return $model
}

# The arcs that a check missed.
proc elrig::fit::missed_arcs {check} {
    return [lmap {related arc} [dict get $check arcs] {
        if {[dict get $arc pass]} continue
        set related
    }]
}

# A committed branch as a round state again, with its picks, the points it
# is to be judged on and the offset of its rounds' seed.
proc elrig::fit::branch_state {model branch index name seen offset} {
    set picks [dict map {figure surface} [dict get $branch surfaces] {
        list [dict get $surface form] [dict get $surface kind]
    }]
    return [dict create index $index name $name arc [dict create sense [dict get $branch sense]] branch $branch \
        box [dict get $branch box] stages [dict get $branch stages] figures [dict get $branch figures] \
        training [dict get $branch samples] start [dict get $branch start] rounds [dict get $branch rounds] \
        picks $picks seen $seen done 0 seed [expr {[round_seed [dict get $model seed] $index] + $offset}]]
}

# A state's points of its 'seen' key judge the surfaces fitted without them
# as one round, recorded under 'key' with the seed of its check, then train;
# the rounds that follow start from it.
proc elrig::fit::judged_first {state key seed label note} {
    lassign [fit_branch $state] state fits
    set round [judge_round $fits [dict get $state seen]]
    dict set round $key $seed
    dict lappend state rounds $round
    dict set state picks [dict get $round picks]
    dict set state training [concat [dict get $state training] [dict get $state seen]]
    dict set state from [expr {[llength [dict get $state rounds]] - 1}]
    if {$label ne ""} {
        elrig::ngspice::progress "[round_line $label $state] ($note)"
    }
    return [dict remove $state seen]
}

# The model's branches with the trained states back in their places.
proc elrig::fit::trained_branches {branches states} {
    foreach state $states {
        set training [dict get $state training]
        set branch [dict merge [dict get $state branch] [dict create surfaces [final_surfaces $state] \
            training [lmap point $training {list [dict get $point slew] [dict get $point load]}] \
            samples [lmap point $training {dict filter $point key slew load cell_rise cell_fall rise_transition fall_transition}] \
            rounds [dict get $state rounds] stop [dict get $state stop] budget [llength $training]]]
        lset branches [dict get $state index] $branch
    }
    return $branches
}

# Points the resumed rounds simulated beyond the check's own.
proc elrig::fit::resumed_runs {states} {
    set count 0
    foreach state $states {
        set from [dict get $state from]
        foreach round [lrange [dict get $state rounds] [expr {$from + 1}] end] {
            incr count [dict get $round points]
        }
    }
    return $count
}

# Charge until the later of the input's delay threshold and the cell
# output's, over the input's swing by then, on each input with the side
# inputs of its first state, at the middle slew of its grid and the grid's
# lightest load. The later crossing counts the Miller charge that a lightly
# loaded receiver draws near its own switching. That charge slows the tail
# of a real edge, which the ramp-characterised tables do not see. The
# middle slew keeps a slow edge from putting a rising input's whole Miller
# charge ahead of its threshold, which overstates the load under a fast
# driver. The template pincap.sp states this rule, so that its stamp
# follows it.
proc elrig::fit::pin_capacitance {cell corner arcs grids jobs} {
    set points [capacitance_points $cell $arcs $grids]
    lassign [elrig::deck::pincap $cell $corner [lmap point $points {lindex $point 2}]] text measures
    set values [lindex [elrig::ngspice::run [list [dict create label "$cell $corner pin capacitance" text $text]] $jobs \
        "$cell pin capacitance at $corner"] 0]
    return [pin_values $cell $points $measures $values]
}

# One point per input pin, as {id pin point}: the middle slew of the pin's
# grid (the upper one of an even count) and its lightest load.
proc elrig::fit::capacitance_points {cell arcs grids} {
    set points {}
    set id 0
    foreach arc $arcs {
        set related [dict get $arc related]
        if {[lsearch -exact -index 1 $points $related] >= 0} {
            continue
        }
        if {![dict exists $grids $related]} {
            elrig::fail FIT "$cell: pin $related has no grid for its capacitance"
        }
        lassign [dict get $grids $related] index1 index2
        if {[llength $index1] < 2 || ![llength $index2]} {
            elrig::fail FIT "$cell: the grid of pin $related has too few slews or loads for its capacitance"
        }
        set state [lindex [dict get $arc states] 0]
        lappend points [list [incr id] $related [dict create id $id pin $related output [dict get $arc output] \
            side [dict get $state side] follows [dict get $state follows] \
            slew [lindex $index1 [expr {[llength $index1] / 2}]] load [lindex $index2 0]]]
    }
    return $points
}

# Capacitance in fF per pin and edge from the deck's charges, which read in
# volts per fC. The source gives charge on a rising edge, so its charge
# reads negative there, and takes it back on a falling one. The charge runs
# to the input's threshold, or to the output's crossing where that comes
# later, over the input's swing by then (the whole swing past the ramp).
proc elrig::fit::pin_values {cell points measures values} {
    set result {}
    foreach point $points {
        lassign $point id pin
        foreach {figure measure} [dict get $measures $id] {
            set read {}
            dict for {key name} [dict get $measure names] {
                if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
                    elrig::fail SPICE "$cell: measure $figure failed on pin $pin"
                }
                dict set read $key [dict get $values $name]
            }
            set from [dict get $measure from]
            set to   [dict get $measure to]
            set time [expr {[dict get $read time] * 1e12}]
            if {$time <= $from} {
                elrig::fail SPICE "$cell: the output crosses before the edge of pin $pin begins ($figure)"
            }
            if {$time > [dict get $measure at]} {
                set charge [expr {[dict get $read crossing] - [dict get $read start]}]
                set swing [expr {[dict get $measure full] * min(1.0, ($time - $from) / double($to - $from))}]
            } else {
                set charge [expr {[dict get $read threshold] - [dict get $read start]}]
                set swing [dict get $measure swing]
            }
            if {$figure eq "rise_capacitance"} {
                set charge [expr {-$charge}]
            }
            set farad [expr {$charge / $swing}]
            if {!($farad > 0.0)} {
                elrig::fail SPICE "$cell: $figure of pin $pin is not positive ([format %.4g $farad] fF)"
            }
            dict set result $pin $figure $farad
        }
        dict set result $pin capacitance [expr {([dict get $result $pin rise_capacitance] + [dict get $result $pin fall_capacitance]) / 2.0}]
    }
    return $result
}

# Four terms per arc and edge at the reference point common to both twins.
proc elrig::fit::report {model} {
    set cell   [dict get $model cell]
    set corner [dict get $model corner]
    set library [dict get $model library]
    set twin [elrig::kit::twin $cell]
    set derate [elrig::twin::derate $library $corner]
    set lines {}
    set scan [dict get $model scan]
    set start 0
    set judged 0
    foreach branch [dict get $model branches] {
        incr start [dict get $branch start]
        incr judged [expr {[dict get $branch budget] - [dict get $branch start]}]
    }
    lappend lines "$cell at $corner: starting budget [dict get $model budget] per branch, [dict get $model runs] points run ($scan side-state scan, $start starting points, $judged in judged rounds)"
    lappend lines "terms at the reference point shared with $twin, per ps of measured 20 to 80 percent slew, d0 with the load term removed"
    lappend lines [format "%-4s %-4s %-14s %9s %9s %9s %10s %9s %14s %6s %6s %6s %6s %6s" arc edge "side inputs" "slew (ps)" "load (fF)" \
        "d0 (ps)" "ks (ps/ps)" "Rd (kohm)" "ksc (ps/ps/fF)" points rounds worst spread stop]
    foreach arc [dict get $model arcs] {
        set related [dict get $arc related]
        lassign [elrig::twin::reference_point $cell $corner $related [dict get $arc output]] measured load
        foreach edge {rise fall} {
            set terms [elrig::twin::arc_terms $model $related $edge $measured $load $derate]
            set branch [dict get $terms branch]
            set side [join [lmap {pin bit} [dict get $terms side] {string cat $pin = $bit}] ,]
            if {$side eq ""} { set side - }
            set last [lindex [dict get $branch rounds] end]
            set figures {- -}
            if {$last ne ""} {
                set figures [lmap key {worst spread} {elrig::check::share_text [dict get $last $key]}]
            }
            lappend lines [format "%-4s %-4s %-14s %9.2f %9.3f %9.2f %10.4f %9.4f %14.6f %6d %6d %6s %6s %6s" \
                $related $edge $side $measured $load \
                [dict get $terms d0] [dict get $terms ks] [dict get $terms Rd] [dict get $terms ksc] \
                [dict get $branch budget] [llength [dict get $branch rounds]] {*}$figures [dict get $branch stop]]
        }
    }
    return [join $lines \n]
}

# ==============================================================================
# Replay of recorded rounds
# ==============================================================================

# The judged rounds of a model run again on its own recorded points, for a
# model made before rounds recorded the place of their worst error. Every
# place the rounds choose must be a recorded point of its branch, else the
# replay has left the recorded run and fails. Returns the rounds of every
# branch, in the model's order.
proc elrig::fit::replay {model} {
    set cell [dict get $model cell]
    set branches [dict get $model branches]
    foreach branch $branches {
        foreach key {start rounds samples box stages figures} {
            if {![dict exists $branch $key]} {
                elrig::fail INPUT "$cell: a branch of arc [dict get $branch related] has no $key, so its rounds cannot be replayed"
            }
        }
    }
    set simulate [list elrig::fit::recorded $branches]

    # Rounds of the probe
    set states {}
    set index 0
    foreach branch $branches {
        set samples [dict get $branch samples]
        set start [dict get $branch start]
        set probed [probed_rounds $branch]
        lappend states [dict create name "$cell [dict get $branch related]->[dict get $branch output] ([dict get $branch side])" \
            arc [dict create sense [dict get $branch sense]] branch $branch box [dict get $branch box] \
            stages [dict get $branch stages] figures [dict get $branch figures] \
            training [lrange $samples 0 $start-1] start $start rounds {} from 0 done 0 \
            seed [round_seed [dict get $model seed] $index]]
        incr index
    }
    set id 0
    set states [rounds $states $simulate id 1]
    set result [lmap state $states {dict get $state rounds}]
    if {![dict exists $model resumed]} {
        compare_replay $cell $branches $result
        return $result
    }

    # Rounds after the first check, for the branches of the arcs it missed
    set interim [dict create cell $cell seed [dict get $model seed] branches [lmap branch $branches state $states {
        dict merge $branch [dict create surfaces [final_surfaces $state] samples [dict get $state training] \
            training [lmap point [dict get $state training] {list [dict get $point slew] [dict get $point load]}] \
            rounds [dict get $state rounds] stop [dict get $state stop] budget [llength [dict get $state training]]]
    }] runs 0]
    set points {}
    foreach branch $branches state $states {
        set rounds [dict get $branch rounds]
        set at [lsearch -exact [lmap round $rounds {dict exists $round check}] 1]
        if {$at < 0} {
            continue
        }
        set first [llength [dict get $state training]]
        foreach sample [lrange [dict get $branch samples] $first [expr {$first + [dict get [lindex $rounds $at] points] - 1}]] {
            lappend points [dict merge [dict filter $branch key related side follows] $sample]
        }
    }
    set check [dict create pass 0 seed [dict get $model resumed seed] arcs [dict get $model resumed arcs] points $points]
    set resumed [resume_model $interim $check $simulate 1]
    set result [lmap branch [dict get $resumed branches] {dict get $branch rounds}]
    compare_replay $cell $branches $result
    return $result
}

# The recorded rounds of a branch before any resume.
proc elrig::fit::probed_rounds {branch} {
    set rounds {}
    foreach round [dict get $branch rounds] {
        if {[dict exists $round check]} {
            break
        }
        lappend rounds $round
    }
    return $rounds
}

# A stand-in for the simulator that answers from a model's recorded points.
proc elrig::fit::recorded {branches points jobs} {
    set result {}
    foreach point $points {
        set found {}
        foreach branch $branches {
            if {[dict get $branch related] ne [dict get $point related] || [dict get $branch side] ne [dict get $point side]
                    || [dict get $branch follows] != [dict get $point follows]} {
                continue
            }
            foreach sample [dict get $branch samples] {
                if {abs([dict get $sample slew] / [dict get $point slew] - 1.0) < 1e-9
                        && abs([dict get $sample load] / [dict get $point load] - 1.0) < 1e-9} {
                    set found $sample
                    break
                }
            }
            if {$found ne ""} {
                break
            }
        }
        if {$found eq ""} {
            elrig::fail FIT "replay: [dict get $point related] at [dict get $point slew] ps, [dict get $point load] fF\
                is no recorded point, so the replay has left the recorded run"
        }
        lappend result [dict merge $point $found]
    }
    return $result
}

# The replayed rounds must match the recorded ones in count and error.
proc elrig::fit::compare_replay {cell branches replayed} {
    foreach branch $branches rounds $replayed {
        set recorded [dict get $branch rounds]
        if {[llength $recorded] != [llength $rounds]} {
            elrig::fail FIT "replay of $cell [dict get $branch related]: [llength $rounds] rounds, [llength $recorded] recorded"
        }
        foreach was $recorded now $rounds {
            if {abs([dict get $was worst] - [dict get $now worst]) > 1e-6 * max(1.0, [dict get $was worst])} {
                elrig::fail FIT "replay of $cell [dict get $branch related]: a round's error is\
                    [dict get $now worst], recorded [dict get $was worst]"
            }
        }
    }
}
