# ------------------------------------------------------------------------------
# check.tcl: written tables against fresh ngspice at unseen points
# ------------------------------------------------------------------------------
namespace eval elrig::check {
    variable bound_percent 5.0
    variable bound_ps      2.0
    variable bins          {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}
}

# ==============================================================================
# Unseen points
# ==============================================================================

# The spacing of a training point is the distance to its nearest neighbour
# in the training set, in log slew and log load scaled to the box.
proc elrig::check::spacing {box training point} {
    set nearest Inf
    foreach other $training {
        set distance [elrig::fit::log_distance $box $point $other]
        if {$distance < 1e-12} {
            continue
        }
        set nearest [expr {min($nearest, $distance)}]
    }
    return $nearest
}

# An unseen point is no training point and lies at least half the local
# training spacing away from its nearest training point.
proc elrig::check::unseen {box training candidate} {
    set nearest Inf
    set nearestPoint {}
    foreach point $training {
        set distance [elrig::fit::log_distance $box $candidate $point]
        if {$distance < $nearest} {
            set nearest $distance
            set nearestPoint $point
        }
    }
    if {$nearestPoint eq ""} {
        elrig::fail CHECK "unseen rule: no training points"
    }
    return [expr {$nearest > 1e-9 && $nearest >= 0.5 * [spacing $box $training $nearestPoint]}]
}

# The check's partition of the written box: 4 slew bands by count / 4 load
# bands, so that every region of the table gets a point.
proc elrig::check::bands {count} {
    if {![string is entier -strict $count] || $count < 16 || $count % 4} {
        elrig::fail USAGE "check: -unseen $count has no partition into 4 slew bands and 4 or more load bands\
            (give a multiple of 4 from 16: 16 is 4 by 4, 32 is 4 by 8)"
    }
    return [list 4 [expr {$count / 4}]]
}

# One unseen point per stratum of the written box, drawn with the seed: an
# off-grid midpoint of the written grid where the stratum holds one that the
# unseen rule allows, else a place drawn inside the stratum. 'box' is the
# trained box, in whose scale the unseen rule measures.
proc elrig::check::plan {box index1 index2 training count seed} {
    set bands [bands $count]
    set written [list [lindex $index1 0] [lindex $index1 end] [lindex $index2 0] [lindex $index2 end]]
    set allowed {}
    foreach candidate [elrig::fit::midpoints $index1 $index2] {
        lassign $candidate s c
        if {[elrig::predict::inside $box $s $c] && [unseen $box $training $candidate]} {
            dict lappend allowed [elrig::fit::stratum $written $bands $s $c] $candidate
        }
    }

    set state $seed
    set points {}
    foreach stratum [elrig::fit::strata $bands] {
        if {[dict exists $allowed $stratum]} {
            set pool [dict get $allowed $stratum]
            lappend points [lindex $pool [expr {int([elrig::fit::random state] * [llength $pool])}]]
            continue
        }
        lassign $bands slewBands loadBands
        lassign $stratum i j
        set found {}
        for {set draw 0} {$draw < 200 && $found eq ""} {incr draw} {
            set x [expr {($i + [elrig::fit::random state]) / $slewBands}]
            set y [expr {($j + [elrig::fit::random state]) / $loadBands}]
            set candidate [elrig::fit::box_point $written $x $y]
            if {[elrig::predict::inside $box {*}$candidate] && [unseen $box $training $candidate]} {
                set found $candidate
            }
        }
        if {$found eq ""} {
            elrig::fail CHECK "no place in stratum $stratum of the [join $bands { by }] partition satisfies the unseen rule"
        }
        lappend points $found
    }
    return $points
}

# Added places of every arc: the four corners and every off-grid midpoint on
# the four edges of the written box, where the fit has the fewest points to
# hold it, and for a branch that stopped at the cap of points the midpoints
# of the written grid cell around the worst place of each of its last two
# judged rounds. A place that the unseen rule refuses is dropped.
proc elrig::check::added_places {box index1 index2 training places} {
    set s0 [lindex $index1 0]
    set s1 [lindex $index1 end]
    set c0 [lindex $index2 0]
    set c1 [lindex $index2 end]
    set candidates [list [list $s0 $c0] [list $s0 $c1] [list $s1 $c0] [list $s1 $c1]]
    foreach candidate [elrig::fit::midpoints $index1 $index2] {
        lassign $candidate s c
        if {$s == $s0 || $s == $s1 || $c == $c0 || $c == $c1} {
            lappend candidates $candidate
        }
    }
    foreach place $places {
        lappend candidates {*}[cell_midpoints $index1 $index2 {*}$place]
    }
    set result {}
    foreach candidate $candidates {
        if {$candidate in $result} {
            continue
        }
        if {[elrig::predict::inside $box {*}$candidate] && [unseen $box $training $candidate]} {
            lappend result $candidate
        }
    }
    return $result
}

# The midpoints of the four sides and the centre of the grid cell that holds
# a place.
proc elrig::check::cell_midpoints {index1 index2 s c} {
    lassign [elrig::predict::locate $index1 $s] i
    lassign [elrig::predict::locate $index2 $c] j
    set sa [lindex $index1 $i]
    set sb [lindex $index1 $i+1]
    set ca [lindex $index2 $j]
    set cb [lindex $index2 $j+1]
    set sm [expr {sqrt($sa * $sb)}]
    set cm [expr {sqrt($ca * $cb)}]
    return [list [list $sm $ca] [list $sm $cb] [list $sa $cm] [list $sb $cm] [list $sm $cm]]
}

# ==============================================================================
# Errors
# ==============================================================================

# The written value: formatted in library units and read back, then
# interpolated as OpenSTA interpolates.
proc elrig::check::written {header arc figure s c} {
    set index1 [lmap value [dict get $arc index_1] {elrig::liberty::round_trip time $value $header}]
    set index2 [lmap value [dict get $arc index_2] {elrig::liberty::round_trip capacitance $value $header}]
    set values [lmap row [dict get $arc $figure] {lmap value $row {elrig::liberty::round_trip time $value $header}}]
    return [elrig::predict::interpolate $index1 $index2 $values $s $c]
}

proc elrig::check::error_share {table actual} {
    variable bound_percent
    variable bound_ps
    return [elrig::fit::share $table $actual $bound_percent $bound_ps]
}

# The largest magnitude with its item; ties keep the first.
proc elrig::check::worst {items} {
    set best {}
    foreach item $items {
        if {$best eq "" || abs([dict get $item share]) > abs([dict get $best share])} {
            set best $item
        }
    }
    return $best
}

proc elrig::check::median {values} {
    set count [llength $values]
    if {!$count} {
        elrig::fail CHECK "median of no values"
    }
    set sorted [lsort -real $values]
    set half [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $half]
    }
    return [expr {([lindex $sorted $half-1] + [lindex $sorted $half]) / 2.0}]
}

proc elrig::check::histogram {shares} {
    variable bins
    set counts [lrepeat [expr {[llength $bins] + 1}] 0]
    foreach share $shares {
        set magnitude [expr {abs($share)}]
        set slot [llength $bins]
        set index 0
        foreach edge $bins {
            if {$magnitude <= $edge} {
                set slot $index
                break
            }
            incr index
        }
        lset counts $slot [expr {[lindex $counts $slot] + 1}]
    }
    set most [tcl::mathfunc::max 1 {*}$counts]
    set lines {}
    set low 0.0
    foreach edge [concat $bins over] count $counts {
        if {$edge eq "over"} {
            set label [format "  > %.1f   " $low]
        } else {
            set label [format "%4.1f-%3.1f  " $low $edge]
            set low $edge
        }
        lappend lines [format "%s %4d %s" $label $count [string repeat # [expr {int(ceil(40.0 * $count / $most))}]]]
    }
    return $lines
}

# ==============================================================================
# Command
# ==============================================================================

proc elrig::check {args} {
    set options [options check {-cell REQUIRED -unseen 16 -corner tt_025C_1v80 -seed 1 -jobs auto -grid {} -score no -reuse no} $args]
    set cell   [dict get $options -cell]
    set corner [elrig::corner_option check [dict get $options -corner]]
    set count  [integer check -unseen [dict get $options -unseen] 1 200]
    elrig::check::bands $count
    set seed   [integer check -seed [dict get $options -seed] 1 2147483647]
    elrig::jobs check [dict get $options -jobs]
    elrig::cell_option check $cell
    set grid   [dict get $options -grid]
    if {$grid eq ""} {
        set grid [elrig::check::grid_of $cell $corner]
    }
    elrig::grid_option check $grid
    set score [dict get $options -score]
    if {$score ni {yes no}} {
        fail USAGE "check: -score must be yes or no, got '$score'"
    }
    set reuse [dict get $options -reuse]
    if {$reuse ni {yes no}} {
        fail USAGE "check: -reuse must be yes or no, got '$reuse'"
    }
    if {$reuse eq "yes" && $score eq "yes"} {
        fail USAGE "check: -reuse takes the points of a check, not of a score"
    }

    # A score is a fresh draw kept apart from the check that the model was
    # resumed on: it adds no cap places and is never trained on, and the
    # library leaves out an arc that it finds missing
    set result [elrig::check::run $cell $corner $grid $count $seed [dict get $options -jobs] [expr {$score eq "no"}] \
        [expr {$reuse eq "yes"}]]
    set name [expr {$score eq "yes" ? "$corner.$grid.score.dict" : "$corner.$grid.dict"}]
    elrig::write_text [file join [elrig::build check $cell] $name] $result
    set text [elrig::check::report $result]
    if {![dict get $result pass]} {
        fail MISS "$text\n$cell misses the bound of 5 percent or 2 ps"
    }
    return $text
}

# The grid that predict wrote tables on, when the check is not given one:
# the only grid whose tables the model in build/model made, else the cell's
# own library grid. Tables of an earlier model, as make lib leaves them
# before a new probe, do not count.
proc elrig::check::grid_of {cell corner} {
    set written {}
    set digest {}
    catch {set digest [elrig::predict::stored_digest $cell $corner]}
    foreach grid {hdll hd} {
        if {$digest ne "" && ![catch {elrig::predict::load_tables $cell $corner $grid $digest}]} {
            lappend written $grid
        }
    }
    if {[llength $written] == 1} {
        return [lindex $written 0]
    }
    return [elrig::kit::library $cell]
}

# The measured points of the check in build/check that judged this same
# model with this seed and count, keyed by arc, side state, sense, slew and
# load, when 'reuse' is set: a check made again under a new rule runs only
# the places it has not measured.
proc elrig::check::reusable {cell corner grid count seed reuse} {
    if {!$reuse} {
        return {}
    }
    set path [file join $elrig::root build check $cell $corner.$grid.dict]
    if {![file exists $path]} {
        elrig::fail INPUT "check -reuse: $path holds no check to take points from"
    }
    set old [elrig::read_text $path]
    foreach {key value} [list model [elrig::predict::stored_digest $cell $corner] seed $seed unseen $count] {
        if {[catch {dict get $old $key} held] || $held ne $value} {
            elrig::fail INPUT "check -reuse: $path was not made with $key $value"
        }
    }
    set result {}
    foreach point [dict get $old points] {
        dict set result [point_key $point] $point
    }
    return $result
}

proc elrig::check::point_key {point} {
    return [lmap key {related side follows slew load} {dict get $point $key}]
}

proc elrig::check::run {cell corner grid count seed jobs {cap 1} {reuse 0}} {
    set model  [elrig::predict::load_model $cell $corner]
    set tables [elrig::predict::load_tables $cell $corner $grid [elrig::predict::stored_digest $cell $corner]]
    set header [elrig::kit::header $grid $corner]

    # Unseen points per arc, and its added places
    set plans {}
    set added {}
    set rounds {}
    foreach arc [dict get $model arcs] {
        set related [dict get $arc related]
        set training {}
        set worst {}
        set index 0
        foreach branch [dict get $model branches] {
            if {[dict get $branch related] eq $related} {
                lappend training {*}[dict get $branch training]
                set box [dict get $branch box]
                if {$cap && [dict get $branch stop] eq "cap"} {
                    if {$rounds eq ""} {
                        set rounds [round_records $model]
                    }
                    lappend worst {*}[last_places $cell $branch [lindex $rounds $index]]
                }
            }
            incr index
        }
        set training [lsort -unique $training]
        set table [dict get $tables $related]
        set stratified [plan $box [dict get $table index_1] [dict get $table index_2] $training $count $seed]
        set extra {}
        if {$cap} {
            foreach place [added_places $box [dict get $table index_1] [dict get $table index_2] $training $worst] {
                if {$place ni $stratified} {
                    lappend extra $place
                }
            }
            dict set added $related [dict create rounds $worst places $extra]
        }
        dict set plans $related [concat $stratified $extra]
    }
    lassign [measure $model $tables $header $plans $cell $corner $jobs [reusable $cell $corner $grid $count $seed $reuse]] \
        measured pass results
    lassign [verdicts $measured $added] arcs pass

    # Points of the added places judge only: a resume never trains on them
    set kept [lmap point $results {
        set extra {}
        if {[dict exists $added [dict get $point related]]} {
            set extra [dict get $added [dict get $point related] places]
        }
        dict replace [dict filter $point key related side follows slew load cell_rise cell_fall rise_transition fall_transition] \
            added [expr {[list [dict get $point slew] [dict get $point load]] in $extra}]
    }]
    return [dict create cell $cell corner $corner grid $grid unseen $count seed $seed model [elrig::predict::stored_digest $cell $corner] \
        pass $pass arcs $arcs \
        runs [llength $results] points $kept]
}

# Stratified and added verdicts apart, per arc. 'added' holds the rounds
# and places of each arc with added places. Returns {arcs pass}.
proc elrig::check::verdicts {measured added} {
    set arcs {}
    set pass 1
    dict for {related arc} $measured {
        set extra {}
        if {[dict exists $added $related]} {
            set extra [dict get $added $related places]
        }
        set items {}
        set more {}
        foreach item [dict get $arc items] {
            if {[list [dict get $item slew] [dict get $item load]] in $extra} {
                lappend more $item
            } else {
                lappend items $item
            }
        }
        set result [summary $items]
        if {[dict exists $added $related]} {
            # An arc whose added places the unseen rule refuses every one
            # of is unchecked there, and so misses
            set extraResult [dict create pass 0]
            if {[llength $more]} {
                set extraResult [summary $more]
            }
            set extraResult [dict merge $extraResult [dict create rounds [dict get $added $related rounds] \
                places [llength $extra]]]
            dict set result added $extraResult
            dict set result pass [expr {[dict get $result pass] && [dict get $extraResult pass]}]
        }
        set pass [expr {$pass && [dict get $result pass]}]
        dict set arcs $related $result
    }
    return [list $arcs $pass]
}

# Fresh ngspice at the given places per arc ('plans', related -> {slew load}
# pairs), every fitted state at each, against the written table. Returns
# {arcs pass results}.
proc elrig::check::measure {model tables header plans cell corner jobs {reused {}}} {
    set points {}
    set results {}
    set id 0
    dict for {related places} $plans {
        foreach branch [dict get $model branches] {
            if {[dict get $branch related] ne $related} {
                continue
            }
            foreach point [elrig::fit::points $branch $places id] {
                set key [point_key $point]
                if {[dict exists $reused $key]} {
                    lappend results [dict get $reused $key]
                } else {
                    lappend points $point
                }
            }
        }
    }
    if {[llength $points]} {
        lappend results {*}[elrig::ngspice::simulate $cell $corner $points $jobs]
    }

    lassign [judge $model $tables $header $results] arcs pass
    return [list $arcs $pass $results]
}

# Measured points against the written tables, per arc. Returns {arcs pass}.
proc elrig::check::judge {model tables header results} {
    # Actual value per arc, timing group, figure and point: the worst over
    # the branches of the group
    set actual {}
    foreach point $results {
        set related [dict get $point related]
        set key [list [dict get $point slew] [dict get $point load]]
        set found 0
        foreach branch [dict get $model branches] {
            if {[dict get $branch related] ne $related || [dict get $branch side] ne [dict get $point side]
                || [dict get $branch follows] != [dict get $point follows]} {
                continue
            }
            set found 1
            set sense [elrig::predict::group_sense $branch]
            foreach figure [dict get $branch figures] {
                set value [dict get $point $figure]
                if {[dict exists $actual $related $sense $figure $key]} {
                    set value [expr {max($value, [dict get $actual $related $sense $figure $key])}]
                }
                dict set actual $related $sense $figure $key $value
            }
        }
        if {!$found} {
            elrig::fail CHECK "a measured point of arc $related ([dict get $point side]) belongs to no branch of the model"
        }
    }

    set arcs {}
    set pass 1
    dict for {related senses} $actual {
        set items {}
        dict for {sense figures} $senses {
            set arc [elrig::predict::group [dict get $tables $related] $sense]
            dict for {figure values} $figures {
                dict for {key value} $values {
                    lassign $key s c
                    set table [written $header $arc $figure $s $c]
                    set item [dict create figure $figure slew $s load $c table $table ngspice $value \
                        share [error_share $table $value]]
                    if {$sense ne ""} {
                        dict set item sense $sense
                    }
                    lappend items $item
                }
            }
        }
        set result [summary $items]
        set pass [expr {$pass && [dict get $result pass]}]
        dict set arcs $related $result
    }
    return [list $arcs $pass]
}

# Verdict of a list of items: the worst, the median magnitude and the items.
proc elrig::check::summary {items} {
    if {![llength $items]} {
        elrig::fail CHECK "an arc has no measured point"
    }
    set worst [worst $items]
    return [dict create pass [expr {abs([dict get $worst share]) <= 1.0}] worst $worst \
        median [median [lmap item $items {expr {abs([dict get $item share])}}]] items $items]
}

# ==============================================================================
# Branches stopped at the cap
# ==============================================================================

# The rounds of every branch with the place of each round's worst error. A
# model made before rounds recorded their places is replayed on its own
# points.
proc elrig::check::round_records {model} {
    set branches [dict get $model branches]
    foreach branch $branches {
        if {[dict get $branch stop] ne "cap"} {
            continue
        }
        foreach round [rounds_of [dict get $model cell] $branch] {
            if {![dict exists $round place]} {
                return [elrig::fit::replay $model]
            }
        }
    }
    return [lmap branch $branches {dict get $branch rounds}]
}

proc elrig::check::rounds_of {cell branch} {
    set name "$cell arc [dict get $branch related] ([dict get $branch side])"
    if {![dict exists $branch rounds] || [catch {llength [dict get $branch rounds]} count] || !$count} {
        elrig::fail INPUT "$name stopped at the cap with no round record"
    }
    foreach round [dict get $branch rounds] {
        if {[catch {dict get $round worst} worst] || ![string is double -strict $worst]} {
            elrig::fail INPUT "$name: a round record is garbled ([string range $round 0 60])"
        }
    }
    return [dict get $branch rounds]
}

# The worst places of the last two judged rounds of a branch.
proc elrig::check::last_places {cell branch rounds} {
    rounds_of $cell $branch
    set places {}
    foreach round [lrange $rounds end-1 end] {
        if {![dict exists $round place] || [llength [dict get $round place]] != 2} {
            elrig::fail INPUT "$cell arc [dict get $branch related] ([dict get $branch side]): a round has no place of its worst error"
        }
        lassign [dict get $round place] s c
        if {![string is double -strict $s] || ![string is double -strict $c] || $s <= 0 || $c <= 0} {
            elrig::fail INPUT "$cell arc [dict get $branch related] ([dict get $branch side]): a round's place '[dict get $round place]' is garbled"
        }
        lappend places [list $s $c]
    }
    return $places
}

proc elrig::check::report {result} {
    set lines [list "[dict get $result cell] at [dict get $result corner], [dict get $result grid] grid: [dict get $result unseen] unseen points per arc, [dict get $result runs] runs"]
    set shares {}
    dict for {related arc} [dict get $result arcs] {
        lappend lines [worst_line "arc [format %-4s $related]" $arc]
        lappend shares {*}[lmap item [dict get $arc items] {dict get $item share}]
        if {![dict exists $arc added]} {
            continue
        }
        set where "on the box's corners and edges"
        if {[llength [dict get $arc added rounds]]} {
            append where " and beside the cap-stopped rounds"
        }
        if {![dict exists $arc added worst]} {
            lappend lines "    added: no place $where satisfies the unseen rule  MISS"
        } else {
            set added [dict get $arc added]
            lappend lines [worst_line "  added at [dict get $added places] places $where," $added]
            lappend shares {*}[lmap item [dict get $added items] {dict get $item share}]
        }
    }
    lappend lines "  error as a share of max(5 percent, 2 ps), all arcs and figures:"
    foreach line [histogram $shares] {
        lappend lines "    $line"
    }
    return [join $lines \n]
}

proc elrig::check::worst_line {label part} {
    set worst [dict get $part worst]
    set share [expr {abs([dict get $worst share])}]
    set error [expr {[dict get $worst table] - [dict get $worst ngspice]}]
    return [format "  %s worst %5s of the bound (%s at %.1f ps, %.2f fF: table %.2f ps, ngspice %.2f ps, %+.2f ps, %+.2f%%), median %.2f  %s" \
        $label [share_text $share] [dict get $worst figure] [dict get $worst slew] [dict get $worst load] \
        [dict get $worst table] [dict get $worst ngspice] $error [expr {100.0 * $error / abs([dict get $worst ngspice])}] \
        [dict get $part median] [expr {$share <= 1.0 ? "pass" : "MISS"}]]
}

# A share of the bound as printed beside a verdict: three decimals, and
# more where three would show a share over 1 as 1.000, so that the figure
# never reads as a pass beside a miss.
proc elrig::check::share_text {share} {
    set share [expr {abs($share)}]
    for {set digits 3} {$digits < 17} {incr digits} {
        set text [format %.*f $digits $share]
        if {$share <= 1.0 || $text > 1.0} {
            break
        }
    }
    return $text
}

# ==============================================================================
# Pending list
# ==============================================================================

namespace eval elrig::check {
    # Accuracy gates never stand on the pending list: signoff's comparison
    # with the kit's tables (reference), the unseen points and the timed path.
    variable gate_patterns {*:reference *:reference:* elrig:gate:* *unseen* *kit_median* *timed_path*}
}

# Rows of the pending list: {key reason} pairs. A row needs a key with a
# check and a reason of three words or more.
proc elrig::check::pending_rows {text} {
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set key [lindex [split $line] 0]
        set reason [string trim [string range $line [string length $key] end]]
        if {[llength [split $key :]] < 2 || [lindex [split $key :] 1] eq ""} {
            elrig::fail CHECK "pending line $number: '$key' is not NAME:CHECK\[:ITEM\]"
        }
        if {[llength $reason] < 3} {
            elrig::fail CHECK "pending line $number: $key needs a reason of three words or more"
        }
        if {[dict exists $rows $key]} {
            elrig::fail CHECK "pending line $number: $key is listed twice"
        }
        dict set rows $key $reason
    }
    return $rows
}

proc elrig::check::gate_rows {rows} {
    variable gate_patterns
    set found {}
    foreach key [dict keys $rows] {
        foreach pattern $gate_patterns {
            if {[string match $pattern $key]} {
                lappend found $key
                break
            }
        }
    }
    return $found
}

# Misses written by the library step ('CELL/ARC/CORNER: text' lines) must
# each stand as elrig:arc:CELL/ARC/CORNER, and every such row of a corner
# whose libraries were written ('built', and every corner of a miss line)
# must be a miss. Rows of a corner not written stay until it is.
proc elrig::check::miss_rows {rows misses {built {}}} {
    set problems {}
    set wanted {}
    foreach line $misses {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^([^/\s]+)/([^/\s]+)/([^/\s]+): (.+)$} $line -> cell arc corner text]} {
            set key elrig:arc:$cell/$arc/$corner
        } elseif {[regexp {^([^/\s]+)/([^/\s]+): (.+)$} $line -> cell corner text]} {
            set key elrig_[elrig::kit::library $cell]:liberty:$cell/$corner/present
        } else {
            elrig::fail CHECK "unreadable miss line: $line"
        }
        lappend built $corner
        dict set wanted $key $text
        if {![dict exists $rows $key]} {
            lappend problems "$key misses ($text) and is not on the pending list"
        }
    }
    foreach key [dict keys $rows] {
        if {[regexp {^elrig:arc:[^/]+/[^/]+/([^/]+)$} $key -> corner]
                || [regexp {^elrig_\w+:liberty:[^/]+/([^/]+)/present$} $key -> corner]} {
            if {$corner in $built && ![dict exists $wanted $key]} {
                lappend problems "$key stands on the pending list but no longer misses"
            }
        }
    }
    return $problems
}

# A corner of the kit with no library written must stand as
# NAME:liberty:CORNER/present for both libraries, and a corner with one
# written must not.
proc elrig::check::corner_rows {rows built} {
    set problems {}
    foreach corner [dict keys [elrig::kit::corners]] {
        foreach library {hdll hd} {
            set key elrig_$library:liberty:$corner/present
            if {$corner ni $built && ![dict exists $rows $key]} {
                lappend problems "$key is not on the pending list, but no library was written at $corner"
            }
            if {$corner in $built && [dict exists $rows $key]} {
                lappend problems "$key stands on the pending list, but the libraries of $corner were written"
            }
        }
    }
    return $problems
}

# Withheld wire layers ('LAYER: reason' pairs) must each stand as
# elrig:wire:LAYER/CORNER, and every such row must be withheld.
proc elrig::check::layer_rows {rows withheld} {
    set problems {}
    foreach {item reason} $withheld {
        if {![dict exists $rows elrig:wire:$item]} {
            lappend problems "elrig:wire:$item is withheld ($reason) and is not on the pending list"
        }
    }
    foreach key [dict keys $rows elrig:wire:*] {
        if {![dict exists $withheld [string range $key [string length elrig:wire:] end]]} {
            lappend problems "$key stands on the pending list but the layer is not withheld"
        }
    }
    return $problems
}
