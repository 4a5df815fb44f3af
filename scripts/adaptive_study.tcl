# ------------------------------------------------------------------------------
# adaptive_study.tcl: the probe's adaptive fit replayed on the study sweeps
# ------------------------------------------------------------------------------
set here [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $here lib]
package require elrig

lassign $argv refinementCount
set files [lrange $argv 1 end]
set elrig::fit::refinement $refinementCount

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
        set byKey {}
        foreach point $mine {
            dict set byKey [list [dict get $point slew] [dict get $point load]] $point
        }
        set plan [elrig::fit::plan $index1 $index2 9]
        set pool [lmap key [dict keys $byKey] {
            lassign $key s c
            if {$s in $index1 && $c in $index2} continue
            set key
        }]
        set refine [elrig::fit::spread $box $pool $plan $refinementCount 1]
        set branch [dict create figures $elrig::fit::figures]
        set result [elrig::fit::adapt "$cell $related" $branch [lmap key $plan {dict get $byKey $key}] \
            [lmap key $refine {dict get $byKey $key}] $box]
        set training [lmap point [dict get $result training] {list [dict get $point slew] [dict get $point load]}]
        set line [format "%-28s %-3s budget %2d refine %.2f |" $cell $related [llength $training] [dict get $result worst]]
        foreach figure $elrig::fit::figures {
            set worst 0.0
            foreach key $pool {
                if {$key in $refine || ![elrig::check::unseen $box $training $refine $key]} continue
                lassign $key s c
                set share [elrig::fit::share [elrig::fit::value [dict get $result surfaces $figure] $s $c] [dict get $byKey $key $figure] 5.0 2.0]
                set worst [expr {max($worst, abs($share))}]
            }
            append line [format " %s %.2f" $figure $worst]
        }
        puts $line
    }
}
