# ------------------------------------------------------------------------------
# form_study.tcl: scores surface forms on the study sweeps
# ------------------------------------------------------------------------------
set here [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $here lib]
package require elrig

lassign $argv corner out
set files [lrange $argv 2 end]
set figures $elrig::fit::figures
set forms {bilinear root hyp stage stagelog stagehyp knee kneetwo kneepow}
set kinds {
    delay      {bilinear root hyp stage stagelog stagehyp}
    transition {bilinear hyp knee kneetwo kneepow}
}
set budgets {9 16 25}
set commit [exec git -C $here rev-parse --short HEAD]

proc share {model actual} {
    return [expr {abs([elrig::fit::share $model $actual 5.0 2.0])}]
}

# Sweep of one arc: the kit grid (even entries) and its geometric midpoints
proc arc_sweep {points related} {
    set mine [lmap point $points {if {[dict get $point related] ne $related} continue; set point}]
    set slews [lsort -real -unique [lmap point $mine {dict get $point slew}]]
    set loads [lsort -real -unique [lmap point $mine {dict get $point load}]]
    set table {}
    foreach point $mine {
        dict set table [list [dict get $point slew] [dict get $point load]] $point
    }
    return [list [lmap {a b} $slews {set a}] [lmap {a b} $loads {set a}] \
        [list [lindex $slews 0] [lindex $slews end] [lindex $loads 0] [lindex $loads end]] $table]
}

set fixedRows {}
set adaptiveRows {}
set summary {}
foreach file $files {
    set points [elrig::read_text $file]
    set cell [lindex [split [file tail $file] .] 0]
    set stages [elrig::kit::stages $cell]
    set class [expr {$stages == 1 ? "one stage" : "two stages"}]
    foreach related [lsort -unique [lmap point $points {dict get $point related}]] {
        lassign [arc_sweep $points $related] index1 index2 box table
        set offgrid [lmap key [dict keys $table] {
            lassign $key s c
            if {$s in $index1 && $c in $index2} continue
            set key
        }]

        # Fixed plans, every form, with and without the residual correction
        foreach figure $figures {
            foreach budget $budgets {
                set plan [elrig::fit::plan $index1 $index2 $budget]
                set samples [lmap key $plan {concat $key [dict get $table $key $figure]}]
                set cells [list $cell $related $figure $budget]
                set kind [expr {[string match cell_* $figure] ? "delay" : "transition"}]
                foreach form $forms {
                    if {$form ni [dict get $kinds $kind]} {
                        lappend cells -
                        continue
                    }
                    if {[catch {elrig::fit::surface $form $samples "$related $figure"} surface]} {
                        lappend cells "no fit"
                        continue
                    }
                    set corrected [dict replace $surface correction [elrig::fit::spline $surface $samples $box]]
                    set plain 0.0
                    set spline 0.0
                    foreach key $offgrid {
                        lassign $key s c
                        set actual [dict get $table $key $figure]
                        set plain  [expr {max($plain,  [share [elrig::fit::value $surface $s $c] $actual])}]
                        set spline [expr {max($spline, [share [elrig::fit::value $corrected $s $c] $actual])}]
                    }
                    lappend cells [format "%.2f / %.2f" $plain $spline]
                    dict lappend summary [list $class $form $kind $budget] $plain
                }
                lappend fixedRows "| [join $cells { | }] |"
            }
        }

        # The probe's adaptive fit on the sweep: 9 grid points, 32 refinement
        # midpoints, since the sweeps hold no quarter points
        set plan [elrig::fit::plan $index1 $index2 9]
        set refine [elrig::fit::spread $box $offgrid $plan 32 1]
        set result [elrig::fit::adapt "$cell $related" [dict create figures $figures stages $stages] \
            [lmap key $plan {dict get $table $key}] [lmap key $refine {dict get $table $key}] $box]
        set training [lmap point [dict get $result training] {list [dict get $point slew] [dict get $point load]}]
        set cells [list $cell $related [llength $training]]
        foreach figure $figures {
            set worst 0.0
            set count 0
            foreach key $offgrid {
                if {$key in $refine || ![elrig::check::unseen $box $training $refine $key]} continue
                lassign $key s c
                set worst [expr {max($worst, [share [elrig::fit::value [dict get $result surfaces $figure] $s $c] [dict get $table $key $figure]])}]
                incr count
            }
            set surface [dict get $result surfaces $figure]
            lappend cells [format "%.2f (%s%s)" $worst [dict get $surface form] \
                [expr {[llength [dict get $surface correction]] ? " + spline" : ""}]]
        }
        lappend cells $count
        lappend adaptiveRows "| [join $cells { | }] |"
    }
}

set summaryRows {}
foreach key [lsort -dictionary [dict keys $summary]] {
    lassign $key class form kind budget
    set values [dict get $summary $key]
    lappend summaryRows [format "| %s | %s | %s | %d | %.2f | %.2f |" $class $form $kind $budget \
        [tcl::mathfunc::max {*}$values] [elrig::check::median $values]]
}

set text "# Form study, $corner

Generated by scripts/form_study.tcl at commit $commit from the sweeps of scripts/study_sweep.tcl
(the kit's 7 by 7 grid of each arc with the geometric midpoints between its entries, 13 by 13
points, one ngspice run each). The sweeps are study data and are not committed. Do not edit.

## 1. Method

Each candidate form is fitted on a training plan of the kit grid and scored on the 120 off-grid
midpoints, which no plan contains. An error is a share of the bound max(5 percent, 2 ps), so 1.00
is on the bound. The model's own share of the bound is 0.70 (3.5 percent or 1.4 ps). Plans of 9
points are the 3 by 3 product of the first, middle and last entries, and plans of 16 and 25 take
the four corners and a seeded space-filling pick of the other grid points.

The forms are listed below (s is the input slew in ps, c the load in fF, T = c + ci).

| form | surface |
|---|---|
| bilinear | d0 + ks s + Rd c + ksc s c (the baseline) |
| root | a + b s + r c + k sqrt(s (c + ci)) |
| hyp | a + b s + r c + k sqrt(T (s + x0 T)) |
| stage | a + b s + r c + m s c + k sqrt(s + s1) + q sqrt(c + ci) |
| stagelog | a + b s + r c + m s c + k ln(s + s1) + q sqrt(c + ci) |
| stagehyp | a + b s + r c + k sqrt(s + s1) + q sqrt(T (s + x0 T)) |
| knee | ((g T)^p + (b s + k sqrt(s T))^p)^(1/p) |
| kneetwo | ((g T)^p + (b s + k sqrt(s (c + cs)))^p)^(1/p) |
| kneepow | ((g T)^p + (k s^q (c + cs)^r)^p)^(1/p) |

The correction is a thin-plate spline in log slew and log load through the training residuals.

## 2. Worst error by form, fixed plans

The worst and median of the per-table worst errors over all cells, arcs and figures of a kind
are given below, without the correction.

| cells | form | figure kind | budget | worst | median |
|---|---|---|---|---|---|
[join $summaryRows \n]

## 3. Choice

One-stage delay has two candidates, hyp and stagehyp, so that a training set on which one of them
cannot be fitted (hyp on hdll a21oi_2 A1 loses rank) still has a form. Two-stage delay has two
candidates, stage and stagehyp, whose
first-stage term sqrt(s + s1) does not scale with the load. The slow input of a two-stage cell
first raises its delay and then lowers it (hd buf_8 cell_rise falls to -28 ps at 5 ns and
0.5 fF), which hyp cannot follow. stagehyp adds the output stage's slew and load term and follows
the slow-input corner that stage misses. Transition has three candidates, knee, kneetwo and
kneepow, because the slow-input rise of a two-stage cell's transition grows with the load in a way
that the single knee does not follow on the wide hd grids. The bilinear baseline misses by
several times the bound at every budget. No form meets the model's share on fixed plans alone,
so the budget is adaptive (section 4). Each candidate is fitted with and without the correction,
and the fit with the least worst error on the refinement points is kept.

## 4. Adaptive fit as the probe runs it

Training starts from the 9-point plan. While the worst error on the refinement points exceeds the
model's share, the worst of them joins training, up to 25 points. The sweeps hold only the grid
and its midpoints, so here the refinement set is 32 midpoints, where the probe draws 48 quarter
points. The worst error is then taken over all remaining midpoints that satisfy the unseen rule,
more than the check draws, and the form kept for each figure is given with it.

| cell | arc | budget | cell_rise | cell_fall | rise_transition | fall_transition | unseen points |
|---|---|---|---|---|---|---|---|
[join $adaptiveRows \n]

## 5. Tables per arc, fixed plans

Each entry is the worst error without and with the correction, and a dash marks a form that is
not a candidate for that kind of figure.

| cell | arc | figure | budget | [join $forms { | }] |
|---|---|---|---|[string repeat ---| [llength $forms]]
[join $fixedRows \n]
"
elrig::write_text $out $text
puts $out
