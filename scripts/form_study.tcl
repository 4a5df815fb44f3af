# ------------------------------------------------------------------------------
# form_study.tcl: scores surface forms on the study sweeps
# ------------------------------------------------------------------------------
set here [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $here lib]
package require elrig

set corner [lindex $argv 0]
set files  [lrange $argv 1 end]
set figures {cell_rise cell_fall rise_transition fall_transition}
set budgets {9 16 25}

proc bound_error {model actual} {
    return [expr {($model - $actual) / max(0.05 * abs($actual), 2.0)}]
}

puts [format "%-28s %-4s %-16s %-9s %6s %8s %8s %8s" cell arc figure form budget worst worst+sp median]
foreach file $files {
    set points [elrig::read_text $file]
    set cell [lindex [split [file tail $file] .] 0]
    foreach related [lsort -unique [lmap point $points {dict get $point related}]] {
        set mine [lmap point $points {if {[dict get $point related] ne $related} continue; set point}]
        set slews [lsort -real -unique [lmap point $mine {dict get $point slew}]]
        set loads [lsort -real -unique [lmap point $mine {dict get $point load}]]
        set index1 [lmap {a b} $slews {set a}]
        set index2 [lmap {a b} $loads {set a}]
        set box [list [lindex $slews 0] [lindex $slews end] [lindex $loads 0] [lindex $loads end]]
        foreach figure $figures {
            set table {}
            foreach point $mine {
                dict set table [list [dict get $point slew] [dict get $point load]] [dict get $point $figure]
            }
            foreach budget $budgets {
                set plan [elrig::fit::plan $index1 $index2 $budget]
                set samples [lmap key $plan {concat $key [dict get $table $key]}]
                foreach form [elrig::fit::form_names] {
                    if {[catch {elrig::fit::surface $form $samples "$related $figure"} surface]} {
                        puts [format "%-28s %-4s %-16s %-9s %6d %s" $cell $related $figure $form $budget "no fit: [string range $surface 0 60]"]
                        continue
                    }
                    set corrected [dict replace $surface correction [elrig::fit::spline $surface $samples $box]]
                    set errors {}
                    set errors2 {}
                    dict for {key actual} $table {
                        lassign $key s c
                        if {[lsearch -exact $index1 $s] >= 0 && [lsearch -exact $index2 $c] >= 0} {
                            continue
                        }
                        lappend errors  [expr {abs([bound_error [elrig::fit::value $surface $s $c] $actual])}]
                        lappend errors2 [expr {abs([bound_error [elrig::fit::value $corrected $s $c] $actual])}]
                    }
                    set sorted [lsort -real $errors]
                    puts [format "%-28s %-4s %-16s %-9s %6d %8.2f %8.2f %8.2f" $cell $related $figure $form $budget \
                        [lindex $sorted end] [tcl::mathfunc::max {*}$errors2] [lindex $sorted [expr {[llength $sorted] / 2}]]]
                }
            }
        }
    }
}
