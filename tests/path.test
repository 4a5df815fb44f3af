# ------------------------------------------------------------------------------
# path.test: timed path, wire load lengths, sensitization and SPEF
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $here lib]
package require elrig

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error: $message"
    }
    return "[lrange [dict get $options -errorcode] 0 1]: $message"
}

set report [elrig::read_text [file join $here tests cases path_report.txt]]
set hdLib  [file join $here libs elrig_hd__tt_025C_1v80.lib]
set hdCells {sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__nand2_2}

# Two inverters off a and a nand2 that needs b high
set tiny {
module tiny(a, b, y, z);
  input a;
  input b;
  output y;
  output z;
  wire n1;
  sky130_fd_sc_hd__nand2_2 u1 (
    .A(a),
    .B(b),
    .Y(n1)
  );
  sky130_fd_sc_hd__inv_4 u2 (
    .A(n1),
    .Y(y)
  );
  sky130_fd_sc_hd__inv_4 u3 (
    .A(a),
    .Y(z)
  );
endmodule
}

# A nand2 fed by a and its own complement: its output never moves
set reconverging {
module reconverging(a, y);
  input a;
  output y;
  wire n1;
  sky130_fd_sc_hd__inv_4 u1 (
    .A(a),
    .Y(n1)
  );
  sky130_fd_sc_hd__nand2_2 u2 (
    .A(a),
    .B(n1),
    .Y(y)
  );
endmodule
}

proc pin {name edge kind args} {
    return [dict merge [dict create pin $name edge $edge kind $kind slew 1.0 delay 1.0 time 1.0] $args]
}

# ==============================================================================
# Wire load lengths
# ==============================================================================

test path-1.1 {wire_length: on the pairs, between them, past the last and below the first} -body {
    lmap fanout {1 2 3 4 6 0} {elrig::path::wire_length {1 120 2 260 4 520} 130.0 $fanout}
} -result {120.0 260.0 390.0 520.0 780.0 0.0}

test path-1.2 {wire_length: unequal steps interpolate in the last interval} -body {
    elrig::path::wire_length {1 100 2 150 5 600} 150.0 4
} -result 450.0

test path-1.3 {wire_length: a garbled fanout fails} -body {
    failure {elrig::path::wire_length {1 120 2 260} 140.0 two}
} -result {ELRIG PATH: wire load: fanout must be a whole number, got 'two'}

test path-1.4 {wire_length: no pairs fails} -body {
    failure {elrig::path::wire_length {1} 140.0 2}
} -result {ELRIG PATH: wire load: no fanout_length pairs in '1'}

test path-1.5 {branches: a fanout-3 net is three branches of a third of its length} -body {
    elrig::path::branches {sinks {a b c}} {1 120 2 260 4 520} 130.0
} -result {130.0 130.0 130.0}

# ==============================================================================
# report_checks text
# ==============================================================================

test path-2.1 {read_report: the path, its pins and its arrival} -body {
    set path [lindex [elrig::path::read_report $report] 0]
    list [dict get $path start] [dict get $path end] [dict get $path arrival] [llength [dict get $path pins]] \
        [dict get [lindex [dict get $path pins] 0] fanout] [dict get [lindex [dict get $path pins] 0] cap] \
        [dict get [lindex [dict get $path pins] 1] pin] [dict get [lindex [dict get $path pins] 1] edge] \
        [dict get [lindex [dict get $path pins] 2] kind]
} -result {{b[0]} {sum[3]} 4310.296 24 2 91.591 _56_/B fall sky130_fd_sc_hd__nand2_2}

test path-2.2 {read_report: a garbled pin line fails and names it} -body {
    failure {elrig::path::read_report [string map {"493.542    5.554" "493.542 five"} $report]}
} -match glob -result {ELRIG PATH: report_checks line not understood: '493.542 five*_57_/A*'}

test path-2.3 {read_report: a path with no data arrival time fails} -body {
    failure {elrig::path::read_report [string map {"data arrival time" "data time"} $report]}
} -match glob -result {ELRIG PATH: report_checks line not understood: '4310.296   data time'}

test path-2.4 {read_report: a log with no path fails} -body {
    failure {elrig::path::read_report "No paths found.\n"}
} -result {ELRIG PATH: report_checks gave no path}

test path-2.5 {longest: the greater of two unequal arrivals, in either order} -body {
    set short {start a end y arrival 10.5 pins {}}
    set long  {start b end y arrival 20.25 pins {}}
    list [dict get [lindex [elrig::path::longest [list $short $long]] 0] start] \
         [dict get [lindex [elrig::path::longest [list $long $short]] 0] start]
} -result {b b}

test path-2.6 {longest: no path fails} -body {
    failure {elrig::path::longest {}}
} -result {ELRIG PATH: no path to choose from}

# ==============================================================================
# Verdict
# ==============================================================================

test path-3.1 {judge: just under 10 percent passes, just past fails, either side} -body {
    lmap predicted {1099.9 1100.1 900.1 899.9} {lindex [elrig::path::judge $predicted 1000.0] 1}
} -result {1 0 1 0}

test path-3.2 {judge: the error is signed against ngspice} -body {
    format %.4f [lindex [elrig::path::judge 950.0 1000.0] 0]
} -result -0.0500

test path-3.3 {judge: a garbled or zero delay fails} -body {
    list [failure {elrig::path::judge abc 1000.0}] [failure {elrig::path::judge 1000.0 0}]
} -result {{ELRIG PATH: path delay 'abc' is not a positive number} {ELRIG PATH: path delay '0' is not a positive number}}

test path-3.4 {slowest: the later of two unequal arrivals, in either order} -body {
    set early {vector 1 stages {{arrival 0.0} {arrival 400.0}}}
    set late  {vector 2 stages {{arrival 0.0} {arrival 410.0}}}
    list [dict get [elrig::path::slowest [list $early $late]] vector] [dict get [elrig::path::slowest [list $late $early]] vector]
} -result {2 2}

# ==============================================================================
# Netlist
# ==============================================================================

test path-4.1 {read_netlist and connect: drivers, sinks and ports} -body {
    set netlist [elrig::path::read_netlist $tiny tiny]
    set nets [elrig::path::connect $netlist $hdCells]
    list [dict get $netlist inputs] [dict get $nets a] [dict get $nets n1] [dict get $nets y]
} -result {{a b} {driver {port a} sinks {{pin u1 A} {pin u3 A}}} {driver {pin u1 Y} sinks {{pin u2 A}}} {driver {pin u2 Y} sinks {{port y}}}}

test path-4.2 {connect: a cell that the library lacks fails} -body {
    set netlist [elrig::path::read_netlist [string map {sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__xor2_1} $tiny] tiny]
    failure {elrig::path::connect $netlist $hdCells}
} -result {ELRIG PATH: netlist: instance u2 is a sky130_fd_sc_hd__xor2_1, which the library does not hold}

test path-4.3 {read_netlist: an assign fails} -body {
    failure {elrig::path::read_netlist [string map {"wire n1;" "wire n1;\n  assign z = a;"} $tiny] tiny}
} -result {ELRIG PATH: netlist: 'assign' is not read, only cell instances (assign z = a)}

test path-4.4 {read_netlist: a constant on a pin fails} -body {
    failure {elrig::path::read_netlist [string map {".B(b)" ".B(1'b1)"} $tiny] tiny}
} -result {ELRIG PATH: netlist: u1.B connects '1'b1', which is no single net (a constant or a concatenation)}

test path-4.5 {read_netlist: a missing module fails} -body {
    failure {elrig::path::read_netlist $tiny other}
} -result {ELRIG PATH: netlist holds no module other}

test path-4.6 {read_netlist: buses are bits, low index first} -body {
    dict get [elrig::path::read_netlist "module m(a, y);\n  input \[2:0\] a;\n  output y;\nendmodule\n" m] inputs
} -result {{a[0]} {a[1]} {a[2]}}

# ==============================================================================
# Stages and sensitization
# ==============================================================================

set tinyPath [dict create start a end y arrival 3.0 pins [list \
    [pin a rise in fanout 2] [pin u1/A rise sky130_fd_sc_hd__nand2_2] [pin u1/Y fall sky130_fd_sc_hd__nand2_2 fanout 1] \
    [pin u2/A fall sky130_fd_sc_hd__inv_4] [pin u2/Y rise sky130_fd_sc_hd__inv_4 fanout 1] [pin y rise out]]]

test path-5.1 {stages: nets and roles along the path} -body {
    set netlist [elrig::path::read_netlist $tiny tiny]
    set nets [elrig::path::connect $netlist $hdCells]
    lmap stage [elrig::path::stages $tinyPath $netlist $nets] {list [dict get $stage net] [dict get $stage role]}
} -result {{a start} {a input} {n1 output} {n1 input} {y output} {y end}}

test path-5.2 {stages: a fanout that differs from the netlist fails} -body {
    set netlist [elrig::path::read_netlist $tiny tiny]
    set nets [elrig::path::connect $netlist $hdCells]
    set pins [dict get $tinyPath pins]
    lset pins 2 [dict replace [lindex $pins 2] fanout 3]
    failure {elrig::path::stages [dict replace $tinyPath pins $pins] $netlist $nets}
} -result {ELRIG PATH: net n1 has 1 sinks in the netlist but fanout 3 in report_checks}

test path-5.3 {stages: pins of two cells in one stage fail} -body {
    set netlist [elrig::path::read_netlist $tiny tiny]
    set nets [elrig::path::connect $netlist $hdCells]
    set pins [dict get $tinyPath pins]
    lset pins 2 [dict replace [lindex $pins 2] pin u3/Y]
    failure {elrig::path::stages [dict replace $tinyPath pins $pins] $netlist $nets}
} -result {ELRIG PATH: path pins u1/A and u3/Y are not one cell's input and output}

test path-5.4 {sensitize: the nand2 path needs b high, one vector} -body {
    set netlist [elrig::path::read_netlist $tiny tiny]
    set nets [elrig::path::connect $netlist $hdCells]
    elrig::path::sensitize $netlist $nets [elrig::path::stages $tinyPath $netlist $nets]
} -result {{vector 1 levels {a 0 b 1} side {u1/B 1}}}

test path-5.5 {sensitize: a side input that moves with the start leaves no vector} -body {
    set netlist [elrig::path::read_netlist $reconverging reconverging]
    set nets [elrig::path::connect $netlist $hdCells]
    set path [dict create start a end y arrival 2.0 pins [list [pin a rise in fanout 2] \
        [pin u2/A rise sky130_fd_sc_hd__nand2_2] [pin u2/Y fall sky130_fd_sc_hd__nand2_2 fanout 1] [pin y fall out]]]
    failure {elrig::path::sensitize $netlist $nets [elrig::path::stages $path $netlist $nets]}
} -result {ELRIG PATH: no input vector carries the path from a with its side inputs held still}

test path-5.6 {through: report_checks options pin every edge} -body {
    set netlist [elrig::path::read_netlist $tiny tiny]
    set nets [elrig::path::connect $netlist $hdCells]
    elrig::path::through [elrig::path::stages $tinyPath $netlist $nets]
} -result {-rise_from [get_ports a] -rise_through [get_pins u1/A] -fall_through [get_pins u1/Y] -fall_through [get_pins u2/A] -rise_through [get_pins u2/Y] -rise_to [get_ports y]}

test path-5.7 {choose: every endpoint gets its longest carried path} -body {
    set netlist [elrig::path::read_netlist $tiny tiny]
    set nets [elrig::path::connect $netlist $hdCells]
    set toZ [dict create start a end z arrival 2.0 pins [list [pin a rise in fanout 2] \
        [pin u3/A rise sky130_fd_sc_hd__inv_4] [pin u3/Y fall sky130_fd_sc_hd__inv_4 fanout 1] [pin z fall out]]]
    lassign [elrig::path::choose [elrig::path::longest [list $toZ $tinyPath]] $netlist $nets] chosen unreached
    list [lmap entry $chosen {dict get $entry path end}] $unreached
} -result {{y z} {}}

test path-5.8 {choose: an endpoint with no carried path is named, the rest are timed} -body {
    set netlist [elrig::path::read_netlist $tiny tiny]
    set nets [elrig::path::connect $netlist $hdCells]
    # A rising a never raises the nand2's output, so the listed path to y is false
    set falseY [dict create start a end y arrival 9.0 pins [list [pin a rise in fanout 2] \
        [pin u1/A rise sky130_fd_sc_hd__nand2_2] [pin u1/Y rise sky130_fd_sc_hd__nand2_2 fanout 1] \
        [pin u2/A rise sky130_fd_sc_hd__inv_4] [pin u2/Y fall sky130_fd_sc_hd__inv_4 fanout 1] [pin y fall out]]]
    set toZ [dict create start a end z arrival 2.0 pins [list [pin a rise in fanout 2] \
        [pin u3/A rise sky130_fd_sc_hd__inv_4] [pin u3/Y fall sky130_fd_sc_hd__inv_4 fanout 1] [pin z fall out]]]
    lassign [elrig::path::choose [list $falseY $toZ] $netlist $nets] chosen unreached
    list [lmap entry $chosen {dict get $entry path end}] $unreached
} -result {z {{y: none of its 1 listed paths is carried by an input vector}}}

test path-5.9 {choose: no carried path at all fails} -body {
    set netlist [elrig::path::read_netlist $reconverging reconverging]
    set nets [elrig::path::connect $netlist $hdCells]
    set path [dict create start a end y arrival 2.0 pins [list [pin a rise in fanout 2] \
        [pin u2/A rise sky130_fd_sc_hd__nand2_2] [pin u2/Y fall sky130_fd_sc_hd__nand2_2 fanout 1] [pin y fall out]]]
    failure {elrig::path::choose [list $path] $netlist $nets}
} -result {ELRIG PATH: none of the 1 reported paths is carried by an input vector}

test path-5.10 {netlist_text: the chain takes each cell's twin in hdll} -body {
    set text [elrig::path::netlist_text chain hdll tt_025C_1v80]
    list [regexp {sky130_fd_sc_hd__} $text] [lsort -unique [regexp -all -inline {sky130_fd_sc_hdll__\w+} $text]]
} -result {0 {sky130_fd_sc_hdll__a21oi_2 sky130_fd_sc_hdll__buf_8 sky130_fd_sc_hdll__clkbuf_16 sky130_fd_sc_hdll__inv_4 sky130_fd_sc_hdll__mux2_1 sky130_fd_sc_hdll__nand2_2}}

test path-5.11 {chain: fanouts 1, 2, 4 and 5 on its path nets} -body {
    set netlist [elrig::path::read_netlist [elrig::path::netlist_text chain hd tt_025C_1v80] chain]
    set nets [elrig::path::connect $netlist [concat $hdCells sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__clkbuf_16]]
    lmap net {n1 n2 n3 n4 n5 y} {llength [dict get $nets $net sinks]}
} -result {1 2 4 5 1 1}

test path-5.12 {wireload_slope: the last two pairs, where it differs from length over fanout} -body {
    list [elrig::layers::wireload_slope {1 100 2 260 4 500}] [elrig::layers::wireload_slope {1 120 2 260 4 520}]
} -result {120.0 130.0}

# ==============================================================================
# ngspice figures
# ==============================================================================

set header {slew_derate_from_library 1.0}
set figures {{arrival a0 slew s0 before b0 final f0 node n1} {arrival a1 slew s1 before b1 final f1 node n2}}
set stagePair {{pin a edge rise} {pin y edge fall}}
set values {a0 1.0e-10 s0 5.0e-11 b0 0.0 f0 1.8 a1 3.5e-10 s1 8.0e-11 b1 1.8 f1 0.001}

test path-6.1 {timing: arrivals from the start's own crossing} -body {
    lmap stage [elrig::path::timing $values $figures $stagePair $header 1.8 test] {
        format "%.1f %.1f" [dict get $stage arrival] [dict get $stage slew]
    }
} -result {{0.0 50.0} {250.0 80.0}}

test path-6.2 {timing: a missing measure fails} -body {
    failure {elrig::path::timing [dict remove $values a1] $figures $stagePair $header 1.8 test}
} -result {ELRIG SPICE: measure arrival at y failed for test}

test path-6.3 {timing: a node that never settles fails} -body {
    failure {elrig::path::timing [dict replace $values f1 0.05] $figures $stagePair $header 1.8 test}
} -result {ELRIG SPICE: test: y is at 0.05 V final its edge, not at 0.0 V}

# ==============================================================================
# SPEF
# ==============================================================================

# Each net's capacitance sums to c_total times its wire load length, and each
# branch's resistance to r times its own length. met2's c_total is 17.5 x
# 0.14 + 2 x 37.76 x 0.6366 atan(0.02 x 17.5 x 0.14) + 2 x 50 / (0.14 + 0.3)
# = 2.45 + 2.3538 + 227.2727 = 232.077 aF/um, so 260 um hold 60.340 fF.
test path-7.1 {spef: totals of one net against the layer's r and c_total} -body {
    set netlist [elrig::path::read_netlist $tiny tiny]
    set nets [elrig::path::connect $netlist $hdCells]
    set parts [elrig::ladder::components [elrig::ladder::record] met2]
    set text [elrig::path::spef $netlist $nets $parts {1 120 2 260 4 520} 130.0]
    # A non-greedy first group keeps the whole expression non-greedy
    regexp {\*D_NET a (\S+?)\n\*CONN\n(.*?)\*CAP\n(.*?)\*RES\n(.*?)\*END} $text -> total conn caps resistors
    set capacitance [tcl::mathop::+ {*}[lmap {- n node value} [regexp -all -inline -line {^(\d+) (\S+) (\S+)$} $caps] {set value}]]
    set resistance [tcl::mathop::+ {*}[lmap {- n from to value} [regexp -all -inline -line {^(\d+) (\S+) (\S+) (\S+)$} $resistors] {set value}]]
    set record [dict get [elrig::layers::record sky130A nom] met2]
    list [format %.3f $total] [format %.3f $capacitance] [format %.3f [expr {260 * [dict get $record derived c_total value]}]] \
        [format %.3f $resistance] [format %.3f [expr {260 * [dict get $record derived r value]}]] [string trim $conn]
} -result {60.340 60.340 60.340 232.143 232.143 {*P a I
*I u1:A I
*I u3:A I}}

# ==============================================================================
# OpenSTA
# ==============================================================================

test path-8.1 {sta_problems: a warning or error line is a problem} -body {
    elrig::path::sta_problems "read ok\nWarning 168: t.tcl line 1, unknown field nets.\nError: wire load elrig_met9 not found.\nend"
} -result {{Warning 168: t.tcl line 1, unknown field nets.} {Error: wire load elrig_met9 not found.}}

test path-8.2 {run_sta: a missing wire_load group fails with OpenSTA's message} -body {
    set folder [file join [tcltest::temporaryDirectory] path-8.2]
    file mkdir $folder
    set wireload [file join $folder wl_met2.lib]
    elrig::wireload -layer met2 -fanout {1 120 2 260 4 520} -out $wireload -library hd
    set netlist [file join $here netlists small_design.hd__tt_025C_1v80.v]
    failure {elrig::path::run_sta [elrig::path::sta_script $hdLib $wireload $netlist small_design met3 {{paths report_checks}} 100.0] $folder missing}
} -cleanup {
    file delete -force $folder
} -match glob -result {ELRIG PATH: OpenSTA (*missing.tcl): *elrig_wireload_met3*}

# Hand checks on the committed hd library: the wire load capacitance of the
# net _57_/Y (fanout 1, 120 um of met2 and the a21oi_2 B1 pin) from a fresh
# OpenSTA run with the wire load of the current layer record, and the inv_4
# stage delay interpolated by hand at the slew and load of that report.
# OpenSTA's own delay uses the effective capacitance of the wire's pi model,
# so it may sit a little under the table at the whole load. By hand, 120 um
# of met2 hold 120 x 0.232077 = 27.849 fF (path-7.1), and the B1 pin adds its
# fall capacitance from the library.
# One fresh OpenSTA report through the inv_4 stage _57_ of the committed hd
# netlist, with the wire load of the current layer record.
proc fresh_report {name} {
    set folder [file join [tcltest::temporaryDirectory] $name]
    file mkdir $folder
    set wireload [file join $folder wl_met2.lib]
    elrig::wireload -layer met2 -fanout {1 120 2 260 4 520} -out $wireload -library hd
    set netlist [file join $::here netlists small_design.hd__tt_025C_1v80.v]
    set checks {paths "report_checks -path_delay max -fall_through [get_pins _57_/Y] -fields {slew cap input_pins fanout} -digits 3"}
    set log [elrig::path::run_sta [elrig::path::sta_script $::hdLib $wireload $netlist small_design met2 [list $checks] 100.0] $folder fresh]
    file delete -force $folder
    return [lindex [elrig::path::read_report [dict get [elrig::path::sections $log] paths]] 0]
}

test path-9.1 {hand check: one net's wire load capacitance against report_checks} -body {
    set path [fresh_report path-9.1]
    set written [elrig::liberty::read_tables $hdLib]
    set length [elrig::path::wire_length {1 120 2 260 4 520} 130.0 1]
    set pinCap [dict get $written cells sky130_fd_sc_hd__a21oi_2 inputs B1 fall_capacitance]
    format "%.1f um, %.3f fF by hand, %.3f fF reported" $length \
        [expr {$length * 0.232077 + $pinCap}] [dict get [lsearch -inline -regexp [dict get $path pins] {_57_/Y}] cap]
} -result {120.0 um, 31.448 fF by hand, 31.448 fF reported}

test path-9.2 {hand check: one stage's delay from the written table against report_checks} -body {
    set written [elrig::liberty::read_tables $hdLib]
    set arc [lindex [dict get $written cells sky130_fd_sc_hd__inv_4 outputs Y timing] 0]
    set path [fresh_report path-9.2]
    set input  [lsearch -inline -regexp [dict get $path pins] {_57_/A}]
    set output [lsearch -inline -regexp [dict get $path pins] {_57_/Y}]
    set slew [dict get $input slew]
    set load [dict get $output cap]

    # Bracketing entries and the four corners by hand
    set index1 [dict get $arc index_1]
    set index2 [dict get $arc index_2]
    for {set i 0} {[lindex $index1 [expr {$i + 1}]] < $slew} {incr i} {}
    for {set j 0} {[lindex $index2 [expr {$j + 1}]] < $load} {incr j} {}
    set table [dict get $arc cell_fall]
    set s0 [lindex $index1 $i]
    set s1 [lindex $index1 $i+1]
    set c0 [lindex $index2 $j]
    set c1 [lindex $index2 $j+1]
    set u [expr {($slew - $s0) / ($s1 - $s0)}]
    set v [expr {($load - $c0) / ($c1 - $c0)}]
    set hand [expr {(1 - $u) * (1 - $v) * [lindex $table $i $j] + $u * (1 - $v) * [lindex $table $i+1 $j]
        + (1 - $u) * $v * [lindex $table $i $j+1] + $u * $v * [lindex $table $i+1 $j+1]}]
    set reported [dict get $output delay]
    list [dict get $output edge] [expr {abs($hand - $reported) / $reported < 0.02}] [format "%.1f by hand, %.1f reported" $hand $reported]
} -result {fall 1 {115.1 by hand, 114.3 reported}}


# ==============================================================================
# Test netlists that name a cell or arc the library left out
# ==============================================================================

set misses_count 0
proc misses_file {lines} {
    set path [file join [temporaryDirectory] misses_[pid]_[incr ::misses_count].misses]
    elrig::write_text $path [join $lines \n]
    return $path
}

test path-10.1 {left_out: a used cell left out whole or by one arc is found, an unused one is not} -body {
    set path [misses_file {
        "sky130_fd_sc_hd__inv_4/A/tt_025C_1v80: worst 1.200 of the bound"
        "sky130_fd_sc_hd__buf_8/tt_025C_1v80: no arc passed its check, so the cell is left out"
        "sky130_fd_sc_hd__nand2_2/tt_025C_1v80: no arc passed its check, so the cell is left out"
        ""}]
    set found [elrig::path::left_out $tiny $path]
    file delete $path
    set found
} -result {{sky130_fd_sc_hd__inv_4/A/tt_025C_1v80: worst 1.200 of the bound} {sky130_fd_sc_hd__nand2_2/tt_025C_1v80: no arc passed its check, so the cell is left out}}

test path-10.2 {left_out: an empty list finds nothing, a garbled line and a missing list fail} -body {
    set empty [misses_file {}]
    set garbled [misses_file {"left out: something"}]
    set result [list [elrig::path::left_out $tiny $empty] \
        [string match "ELRIG INPUT: path: *unreadable line 'left out: something'" [failure {elrig::path::left_out $tiny $garbled}]] \
        [string match "ELRIG INPUT: path: cannot read */nothing.misses*" [failure {elrig::path::left_out $tiny /nothing.misses}]]]
    file delete $empty $garbled
    set result
} -result {{} 1 1}

test path-10.3 {listed: a key on the pending list is found, another is not, a garbled list fails} -body {
    set path [file join [temporaryDirectory] pending_[pid]]
    elrig::write_text $path "# rows\nelrig:case:chain/hdll/tt_025C_1v80   not timed: its cells are left out\n"
    set result [list [elrig::path::listed $path elrig:case:chain/hdll/tt_025C_1v80] \
        [elrig::path::listed $path elrig:case:chain/hd/tt_025C_1v80]]
    elrig::write_text $path "nocolon two words\n"
    lappend result [string match "ELRIG CHECK: *" [failure {elrig::path::listed $path elrig:case:chain/hd/tt_025C_1v80}]]
    file delete $path
    set result
} -result {1 0 1}

test path-10.4 {path: a drawn netlist with a left-out cell runs only while listed, and a listed one that can be timed fails} -setup {
    set saved $elrig::root
    set root [file join [temporaryDirectory] pathroot_[pid]]
    file mkdir [file join $root signoff] [file join $root build lib tt_025C_1v80] [file join $root tests cases]
    file copy [file join $here tests cases chain.v] [file join $root tests cases chain.v]
    elrig::write_text [file join $root build lib tt_025C_1v80 elrig_hd__tt_025C_1v80.lib] "library (x) { }\n"
    set elrig::root $root
    rename elrig::path::run saved_run
    proc elrig::path::run {args} {return -code error -errorcode {ELRIG TEST} "timed"}
} -body {
    set misses [file join $root build lib tt_025C_1v80 elrig_hd__tt_025C_1v80.misses]
    set pending [file join $root signoff pending]
    set result {}

    # Left out, not listed; then listed
    elrig::write_text $misses "sky130_fd_sc_hd__clkbuf_16/tt_025C_1v80: no arc passed its check, so the cell is left out\n"
    elrig::write_text $pending "# rows\n"
    lappend result [string match "ELRIG MISS: path: chain in hd at tt_025C_1v80 cannot be timed as drawn, and elrig:case:chain/hd/tt_025C_1v80 is not on*" \
        [failure {elrig::path -library hd -design chain}]]
    elrig::write_text $pending "elrig:case:chain/hd/tt_025C_1v80   not timed: clkbuf_16 is left out\n"
    lappend result [string match "chain in hd at tt_025C_1v80 is not timed, and stands on signoff/pending*" \
        [elrig::path -library hd -design chain]]

    # Listed, but nothing left out: a stale row fails before any run
    elrig::write_text $misses ""
    lappend result [string match "ELRIG MISS: path: elrig:case:chain/hd/tt_025C_1v80 stands on signoff/pending, but*" \
        [failure {elrig::path -library hd -design chain}]]

    # Neither: the design is timed
    elrig::write_text $pending "# rows\n"
    lappend result [failure {elrig::path -library hd -design chain}]
} -cleanup {
    rename elrig::path::run {}
    rename saved_run elrig::path::run
    set elrig::root $saved
    file delete -force $root
} -result {1 1 1 {ELRIG TEST: timed}}

test path-10.5 {left_out: a one-cell case needs its timed pin's arc and every other cell whole} -body {
    set select [elrig::read_text [file join $here tests cases select.v]]
    set path [misses_file {
        "sky130_fd_sc_hd__mux2_1/A0/tt_025C_1v80: worst 1.348 of the bound"
        ""}]
    set result [list [elrig::path::left_out $select $path select u2/S]]
    file delete $path

    # The timed pin's own arc, and an arc of another cell, block it
    set path [misses_file {
        "sky130_fd_sc_hd__mux2_1/S/tt_025C_1v80: worst 1.072 of the bound"
        "sky130_fd_sc_hd__inv_4/A/tt_025C_1v80: worst 1.100 of the bound"
        ""}]
    lappend result [llength [elrig::path::left_out $select $path select u2/S]]
    file delete $path

    # Without a timed pin every arc of a used cell blocks
    set path [misses_file {"sky130_fd_sc_hd__mux2_1/A0/tt_025C_1v80: worst 1.348 of the bound" ""}]
    lappend result [llength [elrig::path::left_out $select $path]]
    lappend result [string match "ELRIG PATH: select: the timed pin u2/Q is not in the netlist" \
        [failure {elrig::path::left_out $select $path select u2/Q}]]
    file delete $path
    set result
} -result {{} 2 1 1}

test path-10.6 {left_out: an arc of a cell drawn twice blocks a one-cell case} -body {
    set twice [string map {endmodule "  wire n3;\n  sky130_fd_sc_hd__mux2_1 u4 (.A0(a0), .A1(a1), .S(s), .X(n3));\nendmodule"} \
        [elrig::read_text [file join $here tests cases select.v]]]
    set path [misses_file {"sky130_fd_sc_hd__mux2_1/A0/tt_025C_1v80: worst 1.348 of the bound" ""}]
    set found [llength [elrig::path::left_out $twice $path select u2/S]]
    file delete $path
    set found
} -result 1

test path-10.7 {entry_name: a one-cell case names the endpoint edge and the pin edge} -body {
    set entry [dict create path [dict create end y pins [list [pin s rise in] [pin y fall out]]]]
    list [elrig::path::entry_name $entry] [elrig::path::entry_name [dict set entry through "u2/S rise"]]
} -result {y {y fall through u2/S rise}}

test path-10.8 {setting: a one-cell case leaves its receivers open on short met3, the designs take the defaults} -body {
    lmap design {select fanout8 fanout1 nand2a chain small_design} {
        lmap name {load layer fanout case transition} {elrig::path::setting $design $name}
    }
} -result {{0.0 met3 {1 1 2 2} {} 100.0} {0.0 met3 {1 1 2 2} {} 100.0} {0.0 met3 {1 1 2 2} {a1 1 a2 0} 100.0} {0.0 met3 {1 1 2 2} {b 1} 100.0} {10.0 met2 {1 120 2 260 4 520} {} 100.0} {10.0 met2 {1 120 2 260 4 520} {} 100.0}}

# Three side states of a path through a21oi_2 B1
set threeStates [dict create path [dict create end y] states [list \
    [dict create vector 0 levels {a 0 a1 0 a2 0} side {u2/A1 0 u2/A2 0}] \
    [dict create vector 1 levels {a 0 a1 1 a2 0} side {u2/A1 1 u2/A2 0}] \
    [dict create vector 2 levels {a 0 a1 0 a2 1} side {u2/A1 0 u2/A2 1}]]]

test path-10.9 {held: only the states with the held levels stay, in either order of the held ports} -body {
    list [lmap state [dict get [elrig::path::held $threeStates {a1 1 a2 0}] states] {dict get $state vector}] \
        [lmap state [dict get [elrig::path::held $threeStates {a2 0 a1 1}] states] {dict get $state vector}] \
        [lmap state [dict get [elrig::path::held $threeStates {a2 0}] states] {dict get $state vector}] \
        [lmap state [dict get [elrig::path::held $threeStates {}] states] {dict get $state vector}]
} -result {1 1 {0 1} {0 1 2}}

test path-10.10 {held: no state at the held levels, or a held port that is no input, fails} -body {
    list [failure {elrig::path::held $threeStates {a1 1 a2 1}}] [failure {elrig::path::held $threeStates {b 1}}]
} -result {{ELRIG PATH: no input vector with a1=1 a2=1 carries the path to y} {ELRIG PATH: the held port b is no input of the netlist}}

test path-10.11 {sta_script: a held port is a case and its sinks' arcs are disabled, at the given transition} -body {
    set lines [split [elrig::path::sta_script lib.lib wl.lib fanout1.v fanout1 met3 {} 30] \n]
    list [lsearch -inline -glob $lines set_input_transition*] [lsearch -all -inline -glob $lines set_case*] \
        [lsearch -all -inline -glob $lines set_disable*] \
        [llength [lsearch -all -glob [split [elrig::path::sta_script lib.lib wl.lib fanout8.v fanout8 met3 {} 30] \n] set_*_timing*]]
} -result {{set_input_transition 30 [all_inputs]} {{set_case_analysis 1 [get_ports a1]} {set_case_analysis 0 [get_ports a2]}} {{set_disable_timing [get_pins -of_objects [get_nets a1] -filter {direction == input}]} {set_disable_timing [get_pins -of_objects [get_nets a2] -filter {direction == input}]}} 0}

test path-10.12 {path: a transition that is no positive number fails before any run} -body {
    lmap value {0 -30 abc Inf} {failure {elrig::path -library hd -design fanout1 -transition $value}}
} -result {{ELRIG USAGE: path: -transition must be a positive number of ps, got '0'} {ELRIG USAGE: path: -transition must be a positive number of ps, got '-30'} {ELRIG USAGE: path: -transition must be a positive number of ps, got 'abc'} {ELRIG USAGE: path: -transition must be a positive number of ps, got 'Inf'}}

test path-10.13 {tag: a run's folder names its lengths and its transition only where they are not the design's own} -body {
    set own [elrig::layers::fanout_pairs {1 1 2 2}]
    list [elrig::path::tag fanout1 hdll ss_n40C_1v44 $own 100.0] [elrig::path::tag fanout1 hdll ss_n40C_1v44 $own 30] \
        [elrig::path::tag small_design hd tt_025C_1v80 [elrig::layers::fanout_pairs {1 480 2 1040 4 2080}] 100.0]
} -result {fanout1.hdll__ss_n40C_1v44 fanout1.hdll__ss_n40C_1v44.30ps small_design.hd__tt_025C_1v80.480.0_1040.0_2080.0}

cleanupTests
