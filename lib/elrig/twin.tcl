# ------------------------------------------------------------------------------
# twin.tcl: fitted terms of an hdll cell beside its hd twin
# ------------------------------------------------------------------------------
namespace eval elrig::twin {
    variable terms {d0 ks Rd ksc}
    variable units {d0 ps ks ps/ps Rd kohm ksc ps/ps/fF}
}

# ==============================================================================
# Reference point
# ==============================================================================

# Measured 20 to 80 percent slew of a table slew, and back.
proc elrig::twin::derate {library corner} {
    return [dict get [elrig::kit::header $library $corner] slew_derate_from_library]
}

# The geometric centre of the box common to both twins' kit grids, in
# measured slew (ps) and load (fF). Grids that do not overlap are an error.
proc elrig::twin::reference {boxes derates context} {
    set low_s 0.0
    set high_s Inf
    set low_c 0.0
    set high_c Inf
    foreach box $boxes derate $derates {
        lassign $box s0 s1 c0 c1
        set low_s  [expr {max($low_s,  $s0 * $derate)}]
        set high_s [expr {min($high_s, $s1 * $derate)}]
        set low_c  [expr {max($low_c,  $c0)}]
        set high_c [expr {min($high_c, $c1)}]
    }
    if {$low_s <= 0.0 || $low_c <= 0.0 || $low_s > $high_s || $low_c > $high_c} {
        elrig::fail TWIN "$context: the twins' kit grids have no common part"
    }
    return [list [expr {sqrt($low_s * $high_s)}] [expr {sqrt($low_c * $high_c)}]]
}

# Reference point of an arc, the same from either twin. It is taken on the
# kit grids because each twin's model covers their common part and the probe
# must find the point before the twin has a model.
proc elrig::twin::reference_point {cell corner related output} {
    set boxes {}
    set derates {}
    foreach library {hdll hd} {
        lassign [elrig::fit::kit_grid $cell $library $corner $related $output] index1 index2
        lappend boxes [list [lindex $index1 0] [lindex $index1 end] [lindex $index2 0] [lindex $index2 end]]
        lappend derates [derate $library $corner]
    }
    set hdll $cell
    if {[elrig::kit::library $cell] ne "hdll"} {
        set hdll [elrig::kit::twin $cell]
    }
    return [reference $boxes $derates "$hdll arc $related"]
}

# ==============================================================================
# Terms
# ==============================================================================

# Terms of one arc and edge at a measured slew and a load: the branch that is
# slowest there supplies them. Slopes are per ps of measured slew, and d0 is
# the delay with the load term removed (the value less Rd times the load).
proc elrig::twin::arc_terms {model related edge measured load derate} {
    set figure cell_$edge
    set slew [expr {$measured / $derate}]
    set best {}
    foreach branch [dict get $model branches] {
        if {[dict get $branch related] ne $related || $figure ni [dict get $branch figures]} {
            continue
        }
        set value [elrig::fit::value [dict get $branch surfaces $figure] $slew $load]
        if {$best eq "" || $value > [dict get $best value]} {
            set best [dict create value $value branch $branch]
        }
    }
    if {$best eq ""} {
        elrig::fail TWIN "[dict get $model cell]: no model of $figure for arc $related"
    }
    set branch [dict get $best branch]
    set raw [elrig::fit::terms [dict get $branch surfaces $figure] $slew $load]
    set Rd [dict get $raw Rd]
    return [dict create \
        d0  [expr {[dict get $raw d0] - $Rd * $load}] \
        ks  [expr {[dict get $raw ks] / $derate}] \
        Rd  $Rd \
        ksc [expr {[dict get $raw ksc] / $derate}] \
        delay [dict get $raw d0] side [dict get $branch side] follows [dict get $branch follows] branch $branch]
}

proc elrig::twin::ratio {a b} {
    if {$b == 0.0} {
        return ""
    }
    return [expr {double($a) / $b}]
}

# ==============================================================================
# Command
# ==============================================================================

proc elrig::twin {args} {
    if {[llength $args] % 2 == 1} {
        set args [linsert $args 0 -cell]
    }
    set options [options twin {-cell REQUIRED -corner tt_025C_1v80} $args]
    set cell   [dict get $options -cell]
    set corner [dict get $options -corner]
    elrig::kit::corner $corner
    set result [elrig::twin::compare $cell $corner]
    elrig::write_text [file join [elrig::build twin] [dict get $result hdll].$corner.dict] $result
    return [elrig::twin::report $result]
}

proc elrig::twin::compare {cell corner} {
    variable terms
    if {[elrig::kit::library $cell] eq "hdll"} {
        set cells [list $cell [elrig::kit::twin $cell]]
    } else {
        set cells [list [elrig::kit::twin $cell] $cell]
    }
    set models  [lmap name $cells {elrig::predict::load_model $name $corner}]
    set derates [list [derate hdll $corner] [derate hd $corner]]

    set arcs {}
    foreach arc [dict get [lindex $models 0] arcs] {
        set related [dict get $arc related]
        if {$related ni [lmap other [dict get [lindex $models 1] arcs] {dict get $other related}]} {
            elrig::fail TWIN "[lindex $cells 1] has no arc from $related"
        }
        lassign [reference_point [lindex $cells 0] $corner $related [dict get $arc output]] measured load
        set edges {}
        foreach edge {rise fall} {
            set pair [lmap model $models derate $derates {arc_terms $model $related $edge $measured $load $derate}]
            set row {}
            foreach term $terms {
                set a [dict get [lindex $pair 0] $term]
                set b [dict get [lindex $pair 1] $term]
                dict set row $term [list $a $b [ratio $a $b]]
            }
            dict set row sides [lmap found $pair {dict get $found side}]
            dict set edges $edge $row
        }
        dict set arcs $related [dict create measured $measured load $load \
            slews [lmap derate $derates {expr {$measured / $derate}}] edges $edges]
    }
    return [dict create hdll [lindex $cells 0] hd [lindex $cells 1] corner $corner arcs $arcs]
}

proc elrig::twin::report {result} {
    variable terms
    variable units
    set lines [list "[dict get $result hdll] beside [dict get $result hd] at [dict get $result corner]"]
    dict for {related arc} [dict get $result arcs] {
        lassign [dict get $arc slews] hdll_slew hd_slew
        lappend lines [format "arc %s: measured slew %.2f ps (table slew %.2f ps hdll, %.2f ps hd), load %.3f fF" \
            $related [dict get $arc measured] $hdll_slew $hd_slew [dict get $arc load]]
        lappend lines [format "  %-4s %-4s %-10s %12s %12s %8s" edge term unit hdll hd ratio]
        dict for {edge row} [dict get $arc edges] {
            foreach term $terms {
                lassign [dict get $row $term] a b r
                if {$r ne ""} {
                    set r [format %.3f $r]
                } else {
                    set r -
                }
                lappend lines [format "  %-4s %-4s %-10s %12.5g %12.5g %8s" $edge $term [dict get $units $term] $a $b $r]
            }
        }
    }
    return [join $lines \n]
}
