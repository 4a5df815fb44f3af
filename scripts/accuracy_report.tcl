# ------------------------------------------------------------------------------
# accuracy_report.tcl: writes the accuracy report from build results
# ------------------------------------------------------------------------------
set here [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $here lib]
package require elrig

lassign $argv corner out
set cells [lrange $argv 2 end]
set commit [exec git -C $here rev-parse --short HEAD]

proc stats {shares} {
    set magnitudes [lmap share $shares {expr {abs($share)}}]
    return [list [tcl::mathfunc::max {*}$magnitudes] [elrig::check::median $magnitudes]]
}

# Arcs and cells that the library step left out
set missesPaths [glob -nocomplain -directory [file join $here build lib $corner] *.misses]
if {[llength $cells] && [llength $missesPaths] != 2} {
    puts stderr "accuracy report: build/lib/$corner holds [llength $missesPaths] misses lists, not one per library: run make lib"
    exit 1
}
set leftOut {}
foreach path $missesPaths {
    foreach line [split [elrig::read_text $path] \n] {
        if {[regexp {^([^/\s]+)/([^/\s]+)/[^/\s]+: } $line -> name arc]} {
            dict set leftOut $name/$arc 1
        } elseif {[regexp {^([^/\s]+)/[^/\s]+: } $line -> name]} {
            dict set leftOut $name 1
        } elseif {[string trim $line] ne ""} {
            puts stderr "accuracy report: $path: unreadable line '$line'"
            exit 1
        }
    }
}

set rows {}
set hand {}
set runRows {}
foreach cell $cells {
    set library [elrig::kit::library $cell]
    set header [elrig::kit::header $library $corner]
    set model [elrig::predict::load_model $cell $corner]
    set result [elrig::read_text [file join $here build check $cell $corner.$library.dict]]
    set tablesPath [file join $here build model $cell $corner.$library.tables]
    if {![file exists $tablesPath]} {
        lappend rows "| $cell | every arc | - | - | - | - | - | - | - | - | left out: its tables could not be predicted |"
        continue
    }
    set tables [elrig::read_text $tablesPath]
    foreach arc [dict get $model arcs] {
        set related [dict get $arc related]
        set checked [dict get $result arcs $related]

        # Runs by kind beside a direct 7 by 7 sweep of one state
        set mine [lmap branch [dict get $model branches] {
            if {[dict get $branch related] ne $related} continue
            set branch
        }]
        set scan [dict get $model scans $related]
        set start 0
        set judged 0
        set rounds {}
        foreach branch $mine {
            incr start [dict get $branch start]
            incr judged [expr {[dict get $branch budget] - [dict get $branch start]}]
            lappend rounds "[llength [dict get $branch rounds]] ([dict get $branch stop])"
        }
        set checkRuns [llength [lmap point [dict get $result points] {
            if {[dict get $point related] ne $related} continue
            set point
        }]]
        set verdict [expr {[dict exists $leftOut $cell] || [dict exists $leftOut $cell/$related] ? "left out" : "written"}]
        lappend runRows [format "| %s | %s | %d | %d | %d | %d | %s | %d | %d |" $cell $related [llength $mine] \
            $scan $start $judged [join $rounds ", "] $checkRuns [expr {$scan + $start + $judged + $checkRuns}]]
        foreach edge {rise fall} {
            set branches [lmap branch [dict get $model branches] {
                if {[dict get $branch related] ne $related || "cell_$edge" ni [dict get $branch figures]} continue
                set branch
            }]
            set budget [join [lmap branch $branches {dict get $branch budget}] +]
            set states [join [lmap branch $branches {
                set side [join [lmap {pin bit} [dict get $branch side] {string cat $pin = $bit}] ,]
                expr {$side eq "" ? "-" : $side}
            }] "; "]
            foreach figure [list cell_$edge ${edge}_transition] {
                set items [lmap item [dict get $checked items] {
                    if {[dict get $item figure] ne $figure} continue
                    set item
                }]
                lassign [stats [lmap item $items {dict get $item share}]] worst median

                # Baseline: the bilinear form on the same training points,
                # the slowest of the branches of the item's timing group as
                # the table takes it
                set baselines [lmap branch $branches {
                    set samples [lmap sample [dict get $branch samples] {
                        list [dict get $sample slew] [dict get $sample load] [dict get $sample $figure]
                    }]
                    list [elrig::predict::group_sense $branch] [elrig::fit::surface bilinear $samples "$cell $related $figure"]
                }]
                set shares [lmap item $items {
                    set value -Inf
                    set sense [expr {[dict exists $item sense] ? [dict get $item sense] : ""}]
                    foreach pair $baselines {
                        lassign $pair group baseline
                        if {$group ne $sense} continue
                        set value [expr {max($value, [elrig::fit::value $baseline [dict get $item slew] [dict get $item load]])}]
                    }
                    elrig::check::error_share $value [dict get $item ngspice]
                }]
                lassign [stats $shares] baseWorst baseMedian
                lappend rows [format "| %s | %s | %s | %s | %s | %s | %.2f | %.2f | %.2f | %.2f | %s |" \
                    $cell $related $states $edge $figure $budget $worst $median $baseWorst $baseMedian \
                    $verdict]
            }

            # Rd against the slope of the written table around the centre,
            # per timing group
            lassign [elrig::predict::trained_box $model $related] s0 s1 c0 c1
            set s [expr {sqrt($s0 * $s1)}]
            set c [expr {sqrt($c0 * $c1)}]
            set step [expr {0.01 * $c}]
            foreach sense [elrig::predict::arc_senses $model $related] {
                set Rd [expr {([elrig::predict::arc_value $model $related cell_$edge $s [expr {$c + $step}] $sense]
                             - [elrig::predict::arc_value $model $related cell_$edge $s [expr {$c - $step}] $sense]) / (2.0 * $step)}]
                set table [elrig::predict::group [dict get $tables $related] $sense]
                set index2 [dict get $table index_2]
                set upper [lsearch -real -sorted -bisect $index2 $c]
                set low  [lindex $index2 $upper]
                set high [lindex $index2 [expr {$upper + 1}]]
                set dLow  [elrig::check::written $header $table cell_$edge $s $low]
                set dHigh [elrig::check::written $header $table cell_$edge $s $high]
                set slope [expr {($dHigh - $dLow) / ($high - $low)}]
                set name [expr {$sense eq "" ? $related : "$related ($sense)"}]
                lappend hand [format "| %s | %s | %s | %.4f | %.4f | %.2f to %.2f | %+.1f%% |" $cell $name $edge \
                    $Rd $slope $low $high [expr {100.0 * ($Rd - $slope) / $slope}]]
            }
        }
    }
}

# Dense comparison: the model against the study sweeps of scripts/study_sweep.tcl
# (13 by 13 points per arc), where the sweep's side state is the only state
# that the model fitted for the arc
set dense {}
set unswept {}
foreach cell $cells {
    set path [file join $here build study $cell.$corner.dict]
    if {![file exists $path]} {
        lappend unswept $cell
        continue
    }
    set model [elrig::predict::load_model $cell $corner]
    set points [elrig::read_text $path]
    foreach arc [dict get $model arcs] {
        set related [dict get $arc related]
        set branches [lmap branch [dict get $model branches] {
            if {[dict get $branch related] ne $related} continue
            set branch
        }]
        set mine [lmap point $points {
            if {[dict get $point related] ne $related} continue
            set point
        }]
        if {[llength $branches] != 1 || [dict get [lindex $branches 0] side] ne [dict get [lindex $mine 0] side]} {
            continue
        }
        set cells_row [list $cell $related [llength $mine]]
        foreach figure $elrig::fit::figures {
            set shares [lmap point $mine {
                elrig::check::error_share [elrig::predict::arc_value $model $related $figure [dict get $point slew] [dict get $point load]] \
                    [dict get $point $figure]
            }]
            set over 0
            foreach share $shares {
                incr over [expr {abs($share) > 1.0}]
            }
            lassign [stats $shares] worst
            lappend cells_row [format "%.2f (%d over)" $worst $over]
        }
        lappend dense "| [join $cells_row { | }] |"
    }
}

# A section without rows keeps its heading and says why, with the command
# that makes the sweeps
set sweep "tclsh scripts/study_sweep.tcl $corner JOBS"
if {[llength $unswept] == [llength $cells]} {
    set denseText "No dense comparison is made, because the form study's full sweeps (169 points per arc) have
not been run at $corner, which \`$sweep CELL ...\` does for the cells of section 1
before this report is written again."
} elseif {![llength $dense]} {
    set denseText "No dense comparison is made, because no swept arc at $corner has the sweep's side state as
the only state that its model fitted, and the sweep holds one state per arc."
} else {
    set denseText "The model is also compared, without interpolation, with the full sweeps of the form study (the
kit's 7 by 7 grid and its midpoints, 169 points per arc). This is compared only, since many of
these points trained the model. An arc is left out of this table where the model fitted a side
state other than the sweep's, because the sweep holds one state per arc. Each entry is the worst
share of the bound and the number of points over it.

| cell | arc | points | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
[join $dense \n]"
}
if {[llength $unswept] && [llength $unswept] < [llength $cells]} {
    append denseText "

[llength $unswept] of the [llength $cells] cells have no sweep at $corner and are left out
([join $unswept {, }]). \`$sweep [join $unswept { }]\` sweeps them."
}

# Kit median from signoff's reference check, where signoff has run
package require json
set medians {}
foreach name {elrig_hdll elrig_hd} {
    set path [file join $here build signoff $name report.json]
    if {![file exists $path]} {
        lappend medians "| $name | not run | | |"
        continue
    }
    set report [json::json2dict [elrig::read_text $path]]
    set key kit_median_error_${corner}_plain_pct
    if {![dict exists $report checks reference items] || ![dict exists $report figures $key]} {
        lappend medians "| $name | no reference figure at $corner in $path | | |"
        continue
    }
    set item {}
    foreach candidate [dict get $report checks reference items] {
        if {[dict get $candidate name] eq "$corner/plain"} {
            set item $candidate
        }
    }
    if {$item eq ""} {
        lappend medians "| $name | no reference item $corner/plain in $path | | |"
        continue
    }
    lappend medians [format "| %s | %.2f %% | %s | signoff %s |" $name [dict get $report figures $key] \
        [dict get $item text] [dict get $report version]]
}

set text "# Accuracy at unseen points, $corner

Generated by scripts/accuracy_report.tcl at commit $commit from the checks of \`make characterise\` and
\`make recheck\` (committed under models/; the runs are named in section 7 (Runs) of the README) and the
libraries of \`make lib\`
(probe -budget 9, predict on each cell's own grid, check -unseen 32 with seed 1, or with seed 2 after a
resume). Do not edit.

## 1. Written tables against ngspice

Each error is a share of the bound max(5 percent, 2 ps) at the 32 unseen points of the arc: 1.00
is on the bound. The table as written, interpolated as OpenSTA does, is compared with fresh
ngspice. The baseline is the bilinear form d0 + ks s + Rd C + ksc s C fitted on the same training
points and compared at the same points. Where more than one side state is the slowest somewhere
in the box, each is fitted and listed, the table takes the slowest of them per entry (of each
sense, for mux2_1 S, whose two senses are written as two timing groups), and the budget is given
per state. The library column follows the library step's list of misses, which
also leaves out an arc whose added places or fresh-seed score missed (reports/cap_rule.md).

| cell | arc | side states | edge | figure | budget | worst | median | baseline worst | baseline median | library |
|---|---|---|---|---|---|---|---|---|---|---|
[join $rows \n]

## 2. Runs per arc

The runs of each arc are counted by kind: the side-state scan, the starting points and the judged
rounds of every fitted branch, and the unseen check, which simulates every fitted branch at each
unseen point and at each added place of section 3 of the README. A direct 7 by 7
sweep of one state would take 49 runs. Each branch's rounds are
given with the reason it stopped (within the model's share, or at the cap of 65 points).

| cell | arc | branches | scan | starting | judged rounds | rounds per branch | check | total |
|---|---|---|---|---|---|---|---|---|
[join $runRows \n]

## 3. Hand check of Rd

Rd is the slope of the modelled delay against load at the centre of the trained box. It is set
beside the slope of the written table between the two load entries around the centre, at the
centre slew.

| cell | arc | edge | Rd (kohm) | table slope (kohm) | loads (fF) | difference |
|---|---|---|---|---|---|---|
[join $hand \n]

## 4. Dense comparison with the study sweeps

$denseText

## 5. Median against the kit's tables

signoff's reference check compares every delay and slew entry of the written library with the
kit's own table at $corner (plain netlists, limit 25 percent). Its median is the size of the
difference and carries no sign. Elrig simulates the plain netlists, which hold no wiring, so most
of its entries lie below the kit's and its delays are the faster ones. The figures below are read
from signoff's report.json of \`signoff run\` on the libraries of the same \`make lib\`.

| configuration | kit median | signoff's item | run |
|---|---|---|---|
[join $medians \n]
"
elrig::write_text $out $text
puts $out
