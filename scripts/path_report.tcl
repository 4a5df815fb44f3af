# ------------------------------------------------------------------------------
# path_report.tcl: writes the timed path report
# ------------------------------------------------------------------------------
set here [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $here lib]
package require elrig

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/path_report.tcl CORNER OUT"
    exit 2
}
lassign $argv corner out
set commit [string trim [exec git -C $here rev-parse --short HEAD]]

set designs {small_design chain}
set results {}
set pending [elrig::check::pending_rows [elrig::read_text [file join $here signoff pending]]]
set untimed {}
foreach design $designs {
    foreach library {hdll hd} {
        set path [file join $here build path $design.${library}__$corner result.dict]

        # A drawn design that the library cannot time stands on the list
        set key elrig:case:$design/$library/$corner
        if {$design ne "small_design" && [dict exists $pending $key]} {
            dict set untimed $design/$library "[dict get $pending $key] ($key on signoff/pending)"
            continue
        }
        if {![file exists $path]} {
            puts stderr "path_report: no path result of $design in $library at $corner ($path): run 'make path' first"
            exit 1
        }
        dict set results $design $library [elrig::read_text $path]
    }
}

proc percent {value} {
    return [format %+.2f%% [expr {100.0 * $value}]]
}

proc spef_error {result} {
    return [expr {([dict get $result spef] - [dict get $result measured]) / [dict get $result measured]}]
}

# Wire delays of a path: the increments at the cells' input pins and the end
proc wire_sum {path source} {
    set measured {}
    foreach run [dict get $path runs] {
        if {[dict get $run vector] == [dict get $path slowest]} {
            set measured [dict get $run stages]
        }
    }
    set total 0.0
    set previous 0.0
    foreach stage [dict get $path stages] spice $measured {
        if {[dict get $stage role] in {input end}} {
            set total [expr {$total + ($source eq "sta" ? [dict get $stage delay] : [dict get $spice arrival] - $previous)}]
        }
        set previous [dict get $spice arrival]
    }
    return $total
}

# Hand checks on one stage of a result: the first inv_4 on the path
proc hand_checks {result} {
    set written [elrig::liberty::read_tables [dict get $result liberty]]
    set record  [dict get [elrig::layers::record sky130A nom] [dict get $result layer]]
    set stages  [dict get [lindex [dict get $result paths] 0] stages]
    for {set k 1} {$k < [llength $stages] - 1} {incr k 2} {
        set input  [lindex $stages $k]
        set output [lindex $stages $k+1]
        if {[string match *__inv_4 [dict get $input kind]]} {
            break
        }
    }
    set sink [lindex $stages $k+2]
    set cell [dict get $input kind]

    # Wire load of the stage's output net
    set length [elrig::path::wire_length [dict get $result fanout] [dict get $result slope] [dict get $output fanout]]
    set wire [expr {$length * [dict get $record derived c_total value]}]
    set pins 0.0
    if {[dict get $output fanout] != 1 || [dict get $sink role] ne "input"} {
        error "the first inv_4 stage does not drive one cell input"
    }
    set sinkCell [dict get $sink kind]
    set pinCap [dict get $written cells $sinkCell inputs [dict get $sink port] [dict get $sink edge]_capacitance]

    # Stage delay by hand from the four bracketing entries
    set arc [lindex [dict get $written cells $cell outputs Y timing] 0]
    set figure cell_[dict get $output edge]
    set slew [dict get $input slew]
    set load [dict get $output cap]
    set index1 [dict get $arc index_1]
    set index2 [dict get $arc index_2]
    for {set i 0} {[lindex $index1 $i+1] < $slew} {incr i} {}
    for {set j 0} {[lindex $index2 $j+1] < $load} {incr j} {}
    set table [dict get $arc $figure]
    set u [expr {($slew - [lindex $index1 $i]) / ([lindex $index1 $i+1] - [lindex $index1 $i])}]
    set v [expr {($load - [lindex $index2 $j]) / ([lindex $index2 $j+1] - [lindex $index2 $j])}]
    set corners [list [lindex $table $i $j] [lindex $table $i+1 $j] [lindex $table $i $j+1] [lindex $table $i+1 $j+1]]
    lassign $corners d00 d10 d01 d11
    set hand [expr {(1 - $u) * (1 - $v) * $d00 + $u * (1 - $v) * $d10 + (1 - $u) * $v * $d01 + $u * $v * $d11}]
    return [dict create instance [dict get $input instance] cell $cell net [dict get $output net] \
        fanout [dict get $output fanout] length $length wire $wire sink "[dict get $sink pin]" pin_cap $pinCap \
        by_hand [expr {$wire + $pinCap}] reported_cap $load \
        figure $figure slew $slew slews [list [lindex $index1 $i] [lindex $index1 $i+1]] \
        loads [list [lindex $index2 $j] [lindex $index2 $j+1]] corners $corners u $u v $v \
        hand $hand delay [dict get $output delay]]
}

# ==============================================================================
# Text
# ==============================================================================

set hd [dict get $results small_design hd]
set lines {}
lappend lines "# Timed paths at $corner" ""
lappend lines "Generated by scripts/path_report.tcl at commit $commit from the result dicts that \`make path\` and" \
    "\`make path-long\` (bin/elrig path) left in build/path; the runs behind them are named in section 7 (Runs)" \
    "of the README. Do not edit." ""
lappend lines "## 1. Design" ""
lappend lines \
    "Two netlists are timed in each written library. The small design (a 4-bit ripple-carry adder" \
    "and a 4-to-1 multiplexer, tests/cases/small_design.v) is mapped by Yosys with the library alone" \
    "(\`abc -liberty\`), and the mapped netlists are committed in netlists/. The chain" \
    "(tests/cases/chain.v) holds inv_4, nand2_2, a21oi_2, mux2_1, buf_8 and clkbuf_16 in a row with" \
    "nets of fanout 1, 2, 4 and 5, written in hd cells and taken with each cell's twin for hdll." ""
lappend lines \
    "OpenSTA reads the written library and a wire_load file written by \`elrig wireload\`, with" \
    "\`set_wire_load_model\` and \`set_wire_load_mode top\`, an input transition of [dict get $hd transition] ps on" \
    "every input and [dict get $hd load] fF on every output. report_checks lists up to 8 paths per endpoint," \
    "and for every endpoint the longest path that an input vector carries, with every side input of" \
    "its cells held still, is timed. Every such path is held to the bound of 10 percent."
lappend lines "" \
    "The same netlist is run in ngspice from the kit's transistor netlists, every cell of it, so that" \
    "every side load and side input is as in the netlist. Each net is the balanced tree that the" \
    "library's tree_type names and that OpenSTA builds from the wire load: a branch of L / n to each" \
    "of its n sinks, where L is the wire_load length for fanout n. Each branch is a ladder of the" \
    "layer's components from the Magic tech file, in sections of at most 100 um. OpenSTA lumps each" \
    "branch's capacitance at its sink, where the ladder spreads it, so its wire delays read higher." \
    "One deck is run per distinct set of side-input levels, and the slowest gives the path delay." \
    "The same trees are written as SPEF, and OpenSTA's delay calculation from them gives a second" \
    "figure, which is compared only."
lappend lines "" "The wire load used is given below." ""
lappend lines "| layer | fanout and length (um) | slope (um per fanout) | tree |" "|---|---|---|---|"
lappend lines "| [dict get $hd layer] | [join [lmap {f l} [dict get $hd fanout] {string cat "$f: $l"}] {, }] | [dict get $hd slope] | balanced_tree |"

lappend lines "" "## 2. Path delays" ""
lappend lines "The path delays and their errors against ngspice are given below, one row per endpoint." \
    "The bound is 10 percent on the wire load model's figure. The SPEF figure is compared only." ""
lappend lines "| design | library | path | stages | wire load model (ps) | SPEF (ps) | ngspice (ps) | error, wire load model | error, SPEF | verdict |" \
    "|---|---|---|---|---|---|---|---|---|---|"
dict for {design byLibrary} $results {
    dict for {library result} $byLibrary {
        foreach path [dict get $result paths] {
            set stages [dict get $path stages]
            set first [lindex $stages 0]
            set last  [lindex $stages end]
            lappend lines [format "| %s | %s | %s %s to %s %s | %d | %.1f | %.1f | %.1f | %s | %s | %s |" $design $library \
                [dict get $first pin] [dict get $first edge] [dict get $last pin] [dict get $last edge] \
                [expr {([llength $stages] - 2) / 2}] [dict get $path predicted] [dict get $path spef] [dict get $path measured] \
                [percent [dict get $path error]] [percent [spef_error $path]] [expr {[dict get $path pass] ? "pass" : "miss"}]]
        }
    }
}
lappend lines "" "The worst error of each run is given below." ""
lappend lines "| design | library | paths timed | paths listed | endpoints not timed | worst error |" "|---|---|---|---|---|---|"
dict for {design byLibrary} $results {
    dict for {library result} $byLibrary {
        lappend lines [format "| %s | %s | %d | %d | %s | %s |" $design $library [llength [dict get $result paths]] \
            [dict get $result listed] [expr {[llength [dict get $result unreached]] ? [join [dict get $result unreached] "; "] : "none"}] \
            [percent [dict get $result worst]]]
    }
}

set section 3
dict for {design byLibrary} $results {
    dict for {library result} $byLibrary {
        set path [lindex [dict get $result paths] 0]
        lappend lines "" "## $section. Longest path, $design in $library" ""
        lappend lines [format "The path is number %d of the paths listed to %s. ngspice ran one deck per side state." \
            [dict get $path rank] [dict get $path end]]
        foreach run [dict get $path runs] {
            lappend lines "" [format "Vector %d%s holds the side inputs at %s." [dict get $run vector] \
                [expr {[dict get $run vector] == [dict get $path slowest] ? " (the slowest)" : ""}] \
                [join [lmap {pin value} [dict get $run side] {string cat "$pin = $value"}] {, }]]
            if {[dict get $run vector] == [dict get $path slowest]} {
                set measured [dict get $run stages]
            }
        }
        lappend lines "" "Each pin's delay, arrival and slew are given below, OpenSTA with the wire load model beside ngspice." ""
        lappend lines "| pin | cell | edge | OpenSTA delay (ps) | ngspice delay (ps) | OpenSTA arrival (ps) | ngspice arrival (ps) | OpenSTA slew (ps) | ngspice slew (ps) | SPEF arrival (ps) |" \
            "|---|---|---|---|---|---|---|---|---|---|"
        set previous 0.0
        foreach stage [dict get $path stages] spice $measured spef [dict get $path spef_stages] {
            lappend lines [format "| %s | %s | %s | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f |" \
                [dict get $stage pin] [dict get $stage kind] [dict get $stage edge] \
                [dict get $stage delay] [expr {[dict get $spice arrival] - $previous}] [dict get $stage time] \
                [dict get $spice arrival] [dict get $stage slew] [dict get $spice slew] [dict get $spef time]]
            set previous [dict get $spice arrival]
        }
        incr section
    }
}

set longPath [file join $here build path small_design.hd__$corner.480.0_1040.0_2080.0 result.dict]
if {![file exists $longPath]} {
    puts stderr "path_report: no run at four times the lengths ($longPath): run 'make path-long' first"
    exit 1
}
set long [elrig::read_text $longPath]
lappend lines "" "## $section. Longer wires" ""
lappend lines "The small design was run once more in hd at four times the fanout lengths" \
    "([join [lmap {f l} [dict get $long fanout] {string cat "$f: $l um"}] {, }]), by \`make path-long\`, outside CI." \
    "On the longest path the far ends' wire delays sum to [format %.0f [wire_sum [lindex [dict get $long paths] 0] sta]] ps in OpenSTA and" \
    "[format %.0f [wire_sum [lindex [dict get $long paths] 0] spice]] ps in ngspice. Its paths are given below." ""
lappend lines "| path | wire load model (ps) | SPEF (ps) | ngspice (ps) | error, wire load model | error, SPEF |" "|---|---|---|---|---|---|"
foreach path [dict get $long paths] {
    set stages [dict get $path stages]
    lappend lines [format "| %s %s to %s %s | %.1f | %.1f | %.1f | %s | %s |" \
        [dict get [lindex $stages 0] pin] [dict get [lindex $stages 0] edge] [dict get [lindex $stages end] pin] [dict get [lindex $stages end] edge] \
        [dict get $path predicted] [dict get $path spef] [dict get $path measured] [percent [dict get $path error]] [percent [spef_error $path]]]
}
incr section

lappend lines "" "## $section. Hand checks" ""
lappend lines "Each check below takes the first inv_4 stage of the small design's longest path. The net's" \
    "capacitance is the wire_load length for its fanout times the layer's c_total, plus the sink" \
    "pin's capacitance of that edge in the written library. The stage delay is the written table" \
    "interpolated by hand between its four bracketing entries at OpenSTA's input slew and load." \
    "OpenSTA's own delay uses the effective capacitance of the net's pi model, so it may lie a little" \
    "under the table at the whole load." ""
lappend lines "| library | stage | net | length (um) | wire (fF) | sink pin (fF) | by hand (fF) | report_checks (fF) | table | slew (ps) | load (fF) | four entries (ps) | by hand (ps) | report_checks (ps) |" \
    "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
dict for {library result} [dict get $results small_design] {
    set check [hand_checks $result]
    lappend lines [format "| %s | %s (%s) | %s | %.1f | %.3f | %.3f | %.3f | %.3f | %s | %.3f | %.3f | %s | %.1f | %.1f |" $library \
        [dict get $check instance] [dict get $check cell] [dict get $check net] [dict get $check length] [dict get $check wire] \
        [dict get $check pin_cap] [dict get $check by_hand] [dict get $check reported_cap] [dict get $check figure] \
        [dict get $check slew] [dict get $check reported_cap] [join [lmap value [dict get $check corners] {format %.2f $value}] ", "] \
        [dict get $check hand] [dict get $check delay]]
}
incr section

# One-cell cases at every corner
set caseRows {}
set caseRuns {}
foreach caseCorner {tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95} {
    foreach design {select fanout8 fanout1 nand2a} {
        foreach library {hdll hd} {
            foreach transition {30 100 800} {
                set key elrig:case:$design/$library/$caseCorner
                if {[dict exists $pending $key]} {
                    lappend caseRows "| $design | $library | $caseCorner | $transition | [dict get $pending $key] | | | |"
                    continue
                }
                set tag [elrig::path::tag $design $library $caseCorner [elrig::layers::fanout_pairs [elrig::path::setting $design fanout]] $transition]
                set path [file join $here build path $tag result.dict]
                if {![file exists $path]} {
                    puts stderr "path_report: no path result of $design in $library at $caseCorner and $transition ps ($path): run 'make path' first"
                    exit 1
                }
                foreach timed [dict get [elrig::read_text $path] paths] {
                    lappend caseRows [format "| %s | %s | %s | %s | %s | %.1f | %.1f | %s |" $design $library $caseCorner $transition \
                        [dict get $timed end] [dict get $timed predicted] [dict get $timed measured] [percent [dict get $timed error]]]
                }
                lappend caseRuns "    bin/elrig path -library $library -design $design -corner $caseCorner -transition $transition"
            }
        }
    }
}
lappend lines "" "## $section. One-cell cases" ""
lappend lines "select drives mux2_1 S from an inv_4 into one inv_4 receiver, and fanout8 drives nand2_2 A from an" \
    "inv_4 into eight inv_4 receivers. fanout1 drives a21oi_2 B1, with A1 held at 1 and A2 at 0, and" \
    "nand2a drives nand2_2 A, with B held at 1, each from an inv_4 into one inv_4 receiver. Every case" \
    "lies on 1 to 8 um of met3 with open receiver outputs and takes input transitions of 30, 100 and" \
    "800 ps. For each edge of the cell's pin and each endpoint edge the longest carried path is timed," \
    "in ps, against ngspice of the whole netlist." "" \
    "| design | library | corner | transition (ps) | path | OpenSTA | ngspice | error |" "|---|---|---|---|---|---|---|---|" {*}$caseRows
incr section

lappend lines "" "## $section. Runs" ""
lappend lines "The figures above are from these commands at commit $commit, after \`make lib map\`:" ""
foreach design $designs {
    foreach library {hdll hd} {
        if {[dict exists $untimed $design/$library]} {
            continue
        }
        lappend lines "    bin/elrig path -library $library -design $design -corner $corner"
    }
}
lappend lines {*}$caseRuns

lappend lines "    bin/elrig path -library hd -design small_design -corner $corner -fanout \"1 480 2 1040 4 2080\"" \
    "" "The unit tests path-9.1 and path-9.2 repeat the hand checks on the committed hd library."
if {[dict size $untimed]} {
    lappend lines "" "These designs were not timed, as their libraries leave out a cell or arc that they name:" ""
    dict for {name reason} $untimed {
        lappend lines "- $name: $reason"
    }
}

elrig::write_text $out [join $lines \n]\n
puts "wrote $out"
