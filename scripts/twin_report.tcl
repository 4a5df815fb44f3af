# ------------------------------------------------------------------------------
# twin_report.tcl: writes the twin report from the built models
# ------------------------------------------------------------------------------
set here [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $here lib]
package require elrig

lassign $argv corner out check_cell check_arc check_edge
set cells [lrange $argv 5 end]
set commit [exec git -C $here rev-parse --short HEAD]
set units $elrig::twin::units

# Term tables
set rows {}
set points {}
set marked 0
foreach cell $cells {
    set result [elrig::twin::compare $cell $corner]
    dict for {related arc} [dict get $result arcs] {
        lassign [dict get $arc slews] hdllSlew hdSlew
        lappend points [format "| %s | %s | %.2f | %.2f | %.2f | %.3f |" [dict get $result hdll] $related \
            [dict get $arc measured] $hdllSlew $hdSlew [dict get $arc load]]
        dict for {edge row} [dict get $arc edges] {
            foreach term $elrig::twin::terms {
                lassign [dict get $row $term] a b ratio near
                if {$ratio ne ""} {
                    set ratio [format %.3f $ratio]
                } else {
                    set ratio -
                }
                if {$near ne "" && $near} {
                    append ratio " ~"
                    set marked 1
                }
                lappend rows [format "| %s | %s | %s | %s (%s) | %.5g | %.5g | %s |" [dict get $result hdll] $related $edge \
                    $term [dict get $units $term] $a $b $ratio]
            }
        }
    }
}

# Hand check: Rd of both twins from direct runs at the reference point, by
# the difference of two loads 10 percent either side
set result [elrig::twin::compare $check_cell $corner]
set arc [dict get $result arcs $check_arc]
set load [dict get $arc load]
set direct {}
foreach cell [list [dict get $result hdll] [dict get $result hd]] slew [dict get $arc slews] \
        sides [dict get $arc edges $check_edge sides] {
    set model [elrig::predict::load_model $cell $corner]
    foreach branch [dict get $model branches] {
        if {[dict get $branch related] eq $check_arc && [dict get $branch side] eq $sides
                && "cell_$check_edge" in [dict get $branch figures]} {
            break
        }
    }
    set id 0
    set pointList {}
    foreach scale {0.9 1.1} {
        lappend pointList [dict create id [incr id] related $check_arc output [dict get $branch output] \
            side $sides follows [dict get $branch follows] slew $slew load [expr {$scale * $load}]]
    }
    set values [elrig::ngspice::simulate $cell $corner $pointList 2]
    set low  [dict get [lindex $values 0] cell_$check_edge]
    set high [dict get [lindex $values 1] cell_$check_edge]
    dict set direct $cell [expr {($high - $low) / (0.2 * $load)}]
}
lassign [dict values $direct] hdllRd hdRd
lassign [dict get $arc edges $check_edge Rd] modelHdll modelHd modelRatio
set otherEdge [expr {$check_edge eq "rise" ? "fall" : "rise"}]
set otherRatio [lindex [dict get $arc edges $otherEdge Rd] 2]
set directRatio [expr {$hdllRd / $hdRd}]
set handRows [list \
    [format "| Rd hdll (kohm) | %.4f | %.4f | %+.1f%% |" $modelHdll $hdllRd [expr {100.0 * ($modelHdll - $hdllRd) / $hdllRd}]] \
    [format "| Rd hd (kohm) | %.4f | %.4f | %+.1f%% |" $modelHd $hdRd [expr {100.0 * ($modelHd - $hdRd) / $hdRd}]] \
    [format "| ratio | %.3f | %.3f | %+.1f%% |" $modelRatio $directRatio [expr {100.0 * ($modelRatio - $directRatio) / $directRatio}]]]

# Wire-loaded rise delays of both twins from their written libraries, at one
# measured input slew so that both see the same ramp
set wireModel   [elrig::wire::load_model $corner]
set wireSlew    35.0
set wireLayers  {met5 met4}
set wireLength  2000
set written [dict create hdll [elrig::wire::written hdll $corner] hd [elrig::wire::written hd $corner]]
set derates [dict create hdll [elrig::twin::derate hdll $corner] hd [elrig::twin::derate hd $corner]]
set wireRows {}
set candidates {}
foreach layer $wireLayers {
    set terms [elrig::wire::terms $wireModel $layer $corner]
    foreach cell $cells {
        set twin [elrig::kit::twin $cell]
        set compared [elrig::twin::compare $cell $corner]
        foreach related [dict keys [dict get $compared arcs]] {
            # An arc that either written library leaves out has no estimate
            set missing {}
            foreach library {hdll hd} name [list $cell $twin] {
                if {$related ni [elrig::wire::written_arcs [dict get $written $library] $name]} {
                    lappend missing $name
                }
            }
            if {[llength $missing]} {
                lappend wireRows "| $cell | $related | $layer | $wireLength | left out of the written library: [join $missing {, }] | | | | |"
                continue
            }
            set delays {}
            foreach library {hdll hd} name [list $cell $twin] {
                set slew [expr {$wireSlew / [dict get $derates $library]}]
                lappend delays [dict get [elrig::wire::estimate [dict get $written $library] $name $related rise \
                    $slew $layer $wireLength $terms] far_delay]
            }
            lassign $delays hdllDelay hdDelay
            set share [elrig::fit::share $hdllDelay $hdDelay $elrig::wire::bound_percent $elrig::wire::bound_ps]
            set ratio [lindex [dict get $compared arcs $related edges rise Rd] 2]
            set row [dict create cell $cell twin $twin related $related layer $layer length $wireLength \
                hdll $hdllDelay hd $hdDelay difference [expr {100.0 * ($hdllDelay - $hdDelay) / $hdDelay}] share $share ratio $ratio]
            lappend wireRows [format "| %s | %s | %s | %d | %.1f | %.1f | %+.1f%% | %.2f | %.3f |" $cell $related $layer $wireLength \
                $hdllDelay $hdDelay [dict get $row difference] [expr {abs($share)}] $ratio]
            if {abs($share) > 1.0} {
                lappend candidates $row
            }
        }
    }
}

# Arc for the twin drive-resistance fault: of the rise arcs whose twins
# differ beyond the bound, the one whose drive resistances differ most
set chosen {}
foreach row $candidates {
    if {$chosen eq "" || abs(1.0 - [dict get $row ratio]) > abs(1.0 - [dict get $chosen ratio])} {
        set chosen $row
    }
}
if {$chosen ne ""} {
    set choice [format "Of the rise arcs whose twins differ beyond the bound on %d um, the twin drive-resistance
fault takes the one whose rise Rd ratio (section 2) lies farthest from 1: %s arc %s on %s,
with twins %+.1f percent apart (%.2f times the bound) and an Rd ratio of %.3f." $wireLength \
        [dict get $chosen twin] [dict get $chosen related] [dict get $chosen layer] [dict get $chosen difference] \
        [expr {abs([dict get $chosen share])}] [dict get $chosen ratio]]
} else {
    set choice "No rise arc on $wireLength um of met5 or met4 has twins that differ beyond the bound, so no arc
is named for the twin drive-resistance fault."
}

set text "# Twin comparison, $corner

Generated by scripts/twin_report.tcl at commit $commit from the committed models of \`make characterise\`, the
written libraries of \`make lib\` and the committed wire terms; the runs behind them are named in section 7
(Runs) of the README. Do not edit.

## 1. Reference points

Each hdll cell is set beside its hd twin at one point per arc, the geometric centre of the box
that both twins' kit grids share. The slew there is the measured 20 to 80 percent time, so
the table slews of the two libraries differ by their derates (0.75 hdll, 1.0 hd).

| hdll cell | arc | measured slew (ps) | hdll table slew (ps) | hd table slew (ps) | load (fF) |
|---|---|---|---|---|---|
[join $points \n]

## 2. Terms

The terms are those of the side state that is slowest at the reference point. d0 is the delay at
the reference point with the load term Rd times the load removed, and ks and ksc are per ps of
measured slew. The ratio is hdll over hd.

| hdll cell | arc | edge | term | hdll | hd | ratio |
|---|---|---|---|---|---|---|
[join $rows \n]
[expr {$marked ? "\n[elrig::twin::legend].\n" : ""}]
## 3. Hand check of one ratio

Rd of $check_cell arc $check_arc, $check_edge edge, is set beside a direct run of both twins at the
reference point, with the slope taken between loads 10 percent below and above it. The runs
use the arc deck but none of the fitted terms. The $otherEdge edge's ratio, [format %.3f $otherRatio],
is given for comparison.

| figure | twin report | direct runs | difference |
|---|---|---|---|
[join $handRows \n]

## 4. Wire-loaded rise delays

The rise delay at the far end of a met5 and a met4 wire is predicted by the wire model for each
arc of both twins, from each twin's written library and the committed wire terms, with the
library's own inv_4 as receiver. The input slew is [format %.0f $wireSlew] ps of measured time on both twins
(table slews [format %.2f [expr {$wireSlew / [dict get $derates hdll]}]] ps hdll and [format %.2f [expr {$wireSlew / [dict get $derates hd]}]] ps hd), and the wires are [expr {$wireLength / 1000}] mm long.
The difference is hdll over hd less one, and its share is taken of the bound of [format %.0f $elrig::wire::bound_percent] percent or
[format %.0f $elrig::wire::bound_ps] ps on the hd delay. The rise Rd ratio of section 2 is repeated beside it.

The delays and their difference are given below.

| hdll cell | arc | layer | length (um) | hdll delay (ps) | hd delay (ps) | difference | share of the bound | Rd ratio, rise |
|---|---|---|---|---|---|---|---|---|
[join $wireRows \n]

$choice
"
elrig::write_text [file join $here $out] $text
puts $out
