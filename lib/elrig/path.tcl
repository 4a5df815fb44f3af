# ------------------------------------------------------------------------------
# path.tcl: timed path of a mapped netlist against ngspice
# ------------------------------------------------------------------------------
namespace eval elrig::path {
    # Designs by name: the netlist's source, and for a one-cell case the
    # pin whose two edges are timed, its own near-zero wire lengths, the
    # layer of those wires (met3, whose wire terms every corner writes), the
    # load of its ports, whose receivers are left open, and the input ports
    # held at one level in ngspice; OpenSTA holds them by set_case_analysis
    # and disables their sinks' arcs, because with set_case_analysis alone it
    # still merges their slews at the cell output
    variable designs {
        small_design {source mapped}
        chain        {source tests/cases/chain.v}
        select       {source tests/cases/select.v  through u2/S fanout {1 1 2 2} layer met3 load 0.0}
        fanout8      {source tests/cases/fanout8.v through u2/Y fanout {1 1 2 2} layer met3 load 0.0}
        fanout1      {source tests/cases/fanout1.v through u2/B1 fanout {1 1 2 2} layer met3 load 0.0 case {a1 1 a2 0}}
        nand2a       {source tests/cases/nand2a.v  through u2/A  fanout {1 1 2 2} layer met3 load 0.0 case {b 1}}
    }
    variable case         {}
    variable fanout       {1 120 2 260 4 520}
    variable layer        met2
    variable transition   100.0
    variable load         10.0
    variable period       100000.0
    variable bound        0.10
    variable start_ps     100.0
    variable group_count  200
    variable per_endpoint 8
    variable most_inputs  20
    variable most_states  16
    variable settle_share 0.01
}

# ==============================================================================
# Mapped netlist
# ==============================================================================

# Bits of one declaration, low index first.
proc elrig::path::bits {range names} {
    set result {}
    foreach name $names {
        if {$range eq ""} {
            lappend result $name
            continue
        }
        lassign $range high low
        for {set bit [expr {min($high, $low)}]} {$bit <= max($high, $low)} {incr bit} {
            lappend result "$name\[$bit\]"
        }
    }
    return $result
}

# A netlist as write_verilog -noattr writes it: ports, plain nets and
# instances with named connections. Anything else is refused, because a
# constant or a merged net would change the path that is simulated.
proc elrig::path::read_netlist {text top} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text " " text
    if {![regexp "(?s)\\mmodule\\s+[string map {\\ \\\\} $top]\\s*\\((.*?)\\)\\s*;(.*?)\\mendmodule\\M" $text -> ports body]} {
        elrig::fail PATH "netlist holds no module $top"
    }
    set inputs    {}
    set outputs   {}
    set buses     {}
    set instances {}
    foreach statement [split $body ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} {
            continue
        }
        if {[regexp {^(input|output|wire)( wire)?( \[(\d+):(\d+)\])? (.+)$} $statement -> kind - - high low names]} {
            set names [lmap name [split $names ,] {string trim $name}]
            set range [expr {$high eq "" ? "" : [list $high $low]}]
            foreach name $names {
                if {$range ne ""} {
                    dict set buses $name $range
                }
            }
            switch -- $kind {
                input  { lappend inputs  {*}[bits $range $names] }
                output { lappend outputs {*}[bits $range $names] }
            }
            continue
        }
        if {[regexp {^(assign|inout)\M} $statement word]} {
            elrig::fail PATH "netlist: '$word' is not read, only cell instances ($statement)"
        }
        if {![regexp {^(\\?\S+) (\\?\S+) ?\((.*)\)$} $statement -> cell name connections]} {
            elrig::fail PATH "netlist: cannot read the statement '$statement'"
        }
        set pins {}
        set rest [regsub -all {\.(\w+) ?\(([^()]*)\)} $connections ""]
        if {[string trim $rest " ,"] ne ""} {
            elrig::fail PATH "netlist: instance $name connects by position or holds '$rest'"
        }
        foreach {- pin net} [regexp -all -inline {\.(\w+) ?\(([^()]*)\)} $connections] {
            dict set pins $pin [net_name [string trim $net] $name.$pin $buses]
        }
        if {[dict exists $instances $name]} {
            elrig::fail PATH "netlist: instance $name is given twice"
        }
        dict set instances $name [dict create cell [string trimleft $cell \\] pins $pins]
    }
    if {![llength $inputs] || ![llength $outputs]} {
        elrig::fail PATH "netlist: module $top has no inputs or no outputs"
    }
    return [dict create top $top inputs $inputs outputs $outputs instances $instances]
}

proc elrig::path::net_name {net where buses} {
    if {$net eq ""} {
        elrig::fail PATH "netlist: $where is left open"
    }
    if {[regexp {^(\\?[A-Za-z_][\w$]*) ?\[(\d+)\]$} $net -> name bit]} {
        return "$name\[$bit\]"
    }
    if {[regexp {^\\?[A-Za-z_][\w$]*$} $net]} {
        if {[dict exists $buses $net] && [lindex [dict get $buses $net] 0] != [lindex [dict get $buses $net] 1]} {
            elrig::fail PATH "netlist: $where connects the whole bus $net"
        }
        return $net
    }
    elrig::fail PATH "netlist: $where connects '$net', which is no single net (a constant or a concatenation)"
}

# Nets with their driver and sinks, every pin sorted by its direction from
# the cell's function. Cells must all be in the library.
proc elrig::path::connect {netlist cells} {
    set nets {}
    foreach input [dict get $netlist inputs] {
        dict set nets $input [dict create driver [list port $input] sinks {}]
    }
    dict for {name instance} [dict get $netlist instances] {
        set cell [dict get $instance cell]
        if {$cell ni $cells} {
            elrig::fail PATH "netlist: instance $name is a $cell, which the library does not hold"
        }
        set function [elrig::kit::function $cell]
        set outputs [dict keys [dict get $function outputs]]
        foreach pin [concat [dict get $function inputs] $outputs] {
            if {![dict exists $instance pins $pin]} {
                elrig::fail PATH "netlist: pin $pin of instance $name ($cell) is not connected"
            }
        }
        dict for {pin net} [dict get $instance pins] {
            if {$pin in $outputs} {
                if {[dict exists $nets $net driver]} {
                    elrig::fail PATH "netlist: net $net has two drivers ([join [dict get $nets $net driver] /] and $name/$pin)"
                }
                dict set nets $net driver [list pin $name $pin]
                if {![dict exists $nets $net sinks]} {
                    dict set nets $net sinks {}
                }
            } elseif {$pin in [dict get $function inputs]} {
                add_sink nets $net [list pin $name $pin]
            } else {
                elrig::fail PATH "netlist: $cell has no signal pin $pin (instance $name)"
            }
        }
    }
    foreach output [dict get $netlist outputs] {
        add_sink nets $output [list port $output]
    }
    dict for {net record} $nets {
        if {![dict exists $record driver]} {
            elrig::fail PATH "netlist: net $net has no driver"
        }
    }
    return $nets
}

proc elrig::path::add_sink {name net sink} {
    upvar 1 $name nets
    set sinks {}
    if {[dict exists $nets $net sinks]} {
        set sinks [dict get $nets $net sinks]
    }
    dict set nets $net sinks [linsert $sinks end $sink]
}

# ==============================================================================
# Wire load
# ==============================================================================

# Length of a net of the given fanout from fanout_length pairs, as Liberty's
# wire_load group defines it: linear between pairs, the slope beyond the last
# pair and below the first, never below zero.
proc elrig::path::wire_length {pairs slope fanout} {
    if {![string is entier -strict $fanout] || $fanout < 0} {
        elrig::fail PATH "wire load: fanout must be a whole number, got '$fanout'"
    }
    if {[llength $pairs] < 2 || [llength $pairs] % 2} {
        elrig::fail PATH "wire load: no fanout_length pairs in '$pairs'"
    }
    set fanouts [lmap {f l} $pairs {set f}]
    set lengths [lmap {f l} $pairs {set l}]
    if {$fanout <= [lindex $fanouts 0]} {
        return [expr {max(0.0, [lindex $lengths 0] - ([lindex $fanouts 0] - $fanout) * double($slope))}]
    }
    if {$fanout >= [lindex $fanouts end]} {
        return [expr {[lindex $lengths end] + ($fanout - [lindex $fanouts end]) * double($slope)}]
    }
    foreach f0 [lrange $fanouts 0 end-1] f1 [lrange $fanouts 1 end] l0 [lrange $lengths 0 end-1] l1 [lrange $lengths 1 end] {
        if {$fanout <= $f1} {
            return [expr {$l0 + ($l1 - $l0) * double($fanout - $f0) / ($f1 - $f0)}]
        }
    }
}

# One net as the balanced tree of the wire_load model: a branch of
# length L / n to each of its n sinks, as OpenSTA builds it.
proc elrig::path::branches {record pairs slope} {
    set count [llength [dict get $record sinks]]
    if {!$count} {
        return {}
    }
    set length [wire_length $pairs $slope $count]
    return [lrepeat $count [expr {double($length) / $count}]]
}

# ==============================================================================
# OpenSTA
# ==============================================================================

# A design's own fanout, layer or port load, else the one every design takes.
proc elrig::path::setting {design name} {
    variable designs
    if {[dict exists $designs $design $name]} {
        return [dict get $designs $design $name]
    }
    variable $name
    return [set $name]
}

proc elrig::path::sta_script {liberty wireload netlist top layer reports transition} {
    variable period
    set load [setting $top load]
    set lines [list \
        "read_liberty [list $liberty]" \
        "read_liberty [list $wireload]" \
        "read_verilog [list $netlist]" \
        "link_design $top" \
        "set_cmd_units -time ps -capacitance fF" \
        "set_wire_load_model -name elrig_$layer -library elrig_wireload_$layer" \
        "set_wire_load_mode top" \
        "create_clock -name vclk -period $period" \
        "set_input_delay 0 -clock vclk \[all_inputs\]" \
        "set_output_delay 0 -clock vclk \[all_outputs\]" \
        "set_input_transition $transition \[all_inputs\]" \
        "set_load $load \[all_outputs\]"]
    dict for {port level} [setting $top case] {
        lappend lines "set_case_analysis $level \[get_ports [list $port]\]" \
            "set_disable_timing \[get_pins -of_objects \[get_nets [list $port]\] -filter {direction == input}\]"
    }
    foreach report $reports {
        lappend lines "puts \"elrig report: [lindex $report 0]\"" {*}[lrange $report 1 end]
    }
    return [join $lines \n]\n
}

# Errors and warnings of an OpenSTA log. Every one is a problem: the
# written Liberty, wire load and SPEF files must read cleanly.
proc elrig::path::sta_problems {log} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|Warning)\M} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc elrig::path::run_sta {script folder name} {
    if {[auto_execok sta] eq ""} {
        elrig::fail PATH "OpenSTA (sta) is not on PATH"
    }
    set path [file join $folder $name.tcl]
    set log  [file join $folder $name.log]
    elrig::write_text $path $script
    set status [catch {exec sta -no_init -no_splash -exit $path > $log 2>@1} message]
    if {![file exists $log]} {
        elrig::fail PATH "OpenSTA wrote no log: $message"
    }
    set text [elrig::read_text $log]
    set problems [sta_problems $text]
    if {$status} {
        lappend problems "OpenSTA stopped: $message"
    }
    if {[llength $problems]} {
        elrig::fail PATH "OpenSTA ($path): [join [lrange $problems 0 4] {; }]"
    }
    return $text
}

# Reports of one OpenSTA log by the name printed before each.
proc elrig::path::sections {log} {
    set result {}
    set name {}
    foreach line [split $log \n] {
        if {[regexp {^elrig report: (\S+)$} $line -> name]} {
            dict set result $name {}
            continue
        }
        if {$name ne ""} {
            dict append result $name $line\n
        }
    }
    return $result
}

# Paths of a report_checks text run with -fields {slew cap input_pins
# fanout}. Each path is {startpoint endpoint arrival pins}, each pin a dict
# of pin, edge, kind (in, out or the cell), slew, delay, time and, on a
# driver, fanout and cap.
proc elrig::path::read_report {text} {
    set paths {}
    set blocks [regexp -all -inline -indices -line {^Startpoint: } $text]
    if {![llength $blocks]} {
        elrig::fail PATH "report_checks gave no path"
    }
    set starts [lmap block $blocks {lindex $block 0}]
    lappend starts [string length $text]
    foreach from [lrange $starts 0 end-1] to [lrange $starts 1 end] {
        lappend paths [read_path [string range $text $from [expr {$to - 1}]]]
    }
    return $paths
}

proc elrig::path::read_path {text} {
    set number {-?\d+(?:\.\d+)?}
    if {![regexp -line {^Startpoint: (\S+)} $text -> start] || ![regexp -line {^Endpoint: (\S+)} $text -> end]} {
        elrig::fail PATH "report_checks path without start or end point: [string range $text 0 200]"
    }
    set pins {}
    set inside 0
    set arrival {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "*input external delay" $line]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp "^($number) +data arrival time\$" $line -> arrival]} {
            break
        }
        if {[regexp "^(\\d+) +($number) +($number) +($number) +($number) (\\^|v) (\\S+) \\((\\S+)\\)\$" $line -> fanout cap slew delay time edge pin kind]} {
            lappend pins [dict create pin $pin edge [expr {$edge eq "^" ? "rise" : "fall"}] kind $kind \
                slew $slew delay $delay time $time fanout $fanout cap $cap]
        } elseif {[regexp "^($number) +($number) +($number) (\\^|v) (\\S+) \\((\\S+)\\)\$" $line -> slew delay time edge pin kind]} {
            lappend pins [dict create pin $pin edge [expr {$edge eq "^" ? "rise" : "fall"}] kind $kind \
                slew $slew delay $delay time $time]
        } else {
            elrig::fail PATH "report_checks line not understood: '$line'"
        }
    }
    if {$arrival eq ""} {
        elrig::fail PATH "report_checks path from $start to $end has no data arrival time"
    }
    if {[llength $pins] < 2} {
        elrig::fail PATH "report_checks path from $start to $end lists no pins"
    }
    return [dict create start $start end $end arrival $arrival pins $pins]
}

# Paths by falling arrival; lsort is a merge sort, so equal arrivals keep
# the report's order.
proc elrig::path::longest {paths} {
    if {![llength $paths]} {
        elrig::fail PATH "no path to choose from"
    }
    return [lsort -decreasing -command {apply {{a b} {
        expr {[dict get $a arrival] < [dict get $b arrival] ? -1 : [dict get $a arrival] > [dict get $b arrival]}
    }}} $paths]
}

# Stages of a reported path: its start port, then each cell's input and
# output pin, then its end port, each tied to its net in the netlist.
proc elrig::path::stages {path netlist nets} {
    set pins [dict get $path pins]
    set first [lindex $pins 0]
    set last  [lindex $pins end]
    if {[dict get $first kind] ne "in" || [dict get $last kind] ne "out" || [llength $pins] % 2} {
        elrig::fail PATH "path from [dict get $path start] does not run from an input port through cells to an output port"
    }
    set result {}
    set net [dict get $first pin]
    if {$net ni [dict get $netlist inputs]} {
        elrig::fail PATH "path starts at [dict get $first pin], which is no input of the netlist"
    }
    if {[dict exists $first fanout] && [dict get $first fanout] != [llength [dict get $nets $net sinks]]} {
        elrig::fail PATH "net $net has [llength [dict get $nets $net sinks]] sinks in the netlist but fanout [dict get $first fanout] in report_checks"
    }
    lappend result [dict merge $first [dict create net $net role start]]
    foreach {input output} [lrange $pins 1 end-1] {
        if {![regexp {^(.+)/([^/]+)$} [dict get $input pin] -> instance pin]
                || ![regexp {^(.+)/([^/]+)$} [dict get $output pin] -> other out]
                || $instance ne $other} {
            elrig::fail PATH "path pins [dict get $input pin] and [dict get $output pin] are not one cell's input and output"
        }
        if {![dict exists $netlist instances $instance pins $pin]} {
            elrig::fail PATH "path pin [dict get $input pin] is not in the netlist"
        }
        if {[dict get $netlist instances $instance pins $pin] ne $net} {
            elrig::fail PATH "path pin [dict get $input pin] is not on net $net"
        }
        lappend result [dict merge $input [dict create net $net role input instance $instance port $pin]]
        set net [dict get $netlist instances $instance pins $out]
        lappend result [dict merge $output [dict create net $net role output instance $instance port $out]]

        # The netlist's fanout must be the one OpenSTA sized the wire for
        set count [llength [dict get $nets $net sinks]]
        if {[dict exists $output fanout] && [dict get $output fanout] != $count} {
            elrig::fail PATH "net $net has $count sinks in the netlist but fanout [dict get $output fanout] in report_checks"
        }
    }
    if {[dict get $last pin] ne $net || $net ni [dict get $netlist outputs]} {
        elrig::fail PATH "path ends at [dict get $last pin], which is not the output on net $net"
    }
    lappend result [dict merge $last [dict create net $net role end]]
    return $result
}

# report_checks options that pin one path and its edges.
proc elrig::path::through {stages} {
    set words {}
    foreach stage $stages {
        set edge [dict get $stage edge]
        switch -- [dict get $stage role] {
            start  { lappend words -${edge}_from "\[get_ports [list [dict get $stage pin]]\]" }
            end    { lappend words -${edge}_to "\[get_ports [list [dict get $stage pin]]\]" }
            default { lappend words -${edge}_through "\[get_pins [list [dict get $stage pin]]\]" }
        }
    }
    return [join $words]
}

# ==============================================================================
# Sensitization
# ==============================================================================

# A cell function as a bitwise expression over big integers, one bit per
# input vector, masked to the vector count.
proc elrig::path::bitwise {cell output} {
    set form [dict get [elrig::kit::function $cell] outputs $output liberty]
    if {[regexp {[^A-Za-z0-9_&|^!() ]} $form bad]} {
        elrig::fail PATH "$cell $output: function '$form' holds '$bad'"
    }
    regsub -all {[A-Za-z_][A-Za-z0-9_]*} $form {$v(\0)} form
    return "(([string map {! ~} $form]) & \$v(mask))"
}

# Values of every net over all vectors of the inputs.
proc elrig::path::evaluate {netlist nets values mask} {
    set pending [dict keys [dict get $netlist instances]]
    while {[llength $pending]} {
        set left {}
        foreach name $pending {
            set instance [dict get $netlist instances $name]
            set cell [dict get $instance cell]
            set function [elrig::kit::function $cell]
            set ready 1
            foreach pin [dict get $function inputs] {
                if {![dict exists $values [dict get $instance pins $pin]]} {
                    set ready 0
                }
            }
            if {!$ready} {
                lappend left $name
                continue
            }
            array unset v
            set v(mask) $mask
            foreach pin [dict get $function inputs] {
                set v($pin) [dict get $values [dict get $instance pins $pin]]
            }
            foreach output [dict keys [dict get $function outputs]] {
                dict set values [dict get $instance pins $output] [expr [bitwise $cell $output]]
            }
        }
        if {[llength $left] == [llength $pending]} {
            elrig::fail PATH "netlist: instances [join [lrange $left 0 4] {, }] never get all their inputs (a loop or an undriven net)"
        }
        set pending $left
    }
    return $values
}

# Input vectors that carry the path's edge from its start to its end with
# every other input of every cell on it held still. Vectors count the other
# inputs in netlist order, the first input being the lowest bit. One vector
# per distinct set of side-input levels, the lowest first.
proc elrig::path::sensitize {netlist nets stages} {
    variable most_inputs
    variable most_states
    set start [dict get [lindex $stages 0] net]
    set others [lsearch -all -inline -exact -not [dict get $netlist inputs] $start]
    if {[llength $others] > $most_inputs} {
        elrig::fail PATH "netlist has [llength $others] inputs besides $start, more than the $most_inputs that the vector search takes"
    }
    set count [expr {1 << [llength $others]}]
    set mask [expr {(1 << $count) - 1}]

    # Input patterns
    set before {}
    set after  {}
    set bit 0
    foreach input $others {
        set width [expr {1 << $bit}]
        set pattern [expr {((1 << $width) - 1) << $width}]
        for {set span [expr {2 * $width}]} {$span < $count} {set span [expr {2 * $span}]} {
            set pattern [expr {$pattern | ($pattern << $span)}]
        }
        set pattern [expr {$pattern & $mask}]
        dict set before $input $pattern
        dict set after  $input $pattern
        incr bit
    }
    set rising [expr {[dict get [lindex $stages 0] edge] eq "rise"}]
    dict set before $start [expr {$rising ? 0 : $mask}]
    dict set after  $start [expr {$rising ? $mask : 0}]
    set before [evaluate $netlist $nets $before $mask]
    set after  [evaluate $netlist $nets $after $mask]

    # Vectors that carry the path
    set good $mask
    set sides {}
    foreach stage $stages {
        set net [dict get $stage net]
        set rises [expr {[dict get $stage edge] eq "rise"}]
        set was [expr {$rises ? ~[dict get $before $net] & $mask : [dict get $before $net]}]
        set now [expr {$rises ? [dict get $after $net] : ~[dict get $after $net] & $mask}]
        set good [expr {$good & $was & $now}]
        if {[dict get $stage role] eq "input"} {
            set instance [dict get $stage instance]
            dict for {pin side} [dict get $netlist instances $instance pins] {
                if {$pin eq [dict get $stage port] || $pin ni [dict get [elrig::kit::function [dict get $netlist instances $instance cell]] inputs]} {
                    continue
                }
                set good [expr {$good & ~([dict get $before $side] ^ [dict get $after $side]) & $mask}]
                lappend sides [list $instance $pin $side]
            }
        }
    }
    if {$good == 0} {
        elrig::fail PATH "no input vector carries the path from $start with its side inputs held still"
    }

    # One vector per side state
    set states {}
    set seen {}
    for {set vector 0} {$vector < $count} {incr vector} {
        if {!(($good >> $vector) & 1)} {
            continue
        }
        set key [lmap side $sides {expr {([dict get $before [lindex $side 2]] >> $vector) & 1}}]
        if {$key in $seen} {
            continue
        }
        lappend seen $key
        if {[llength $seen] > $most_states} {
            elrig::fail PATH "the path from $start has more than $most_states side states"
        }
        set levels {}
        foreach input [dict get $netlist inputs] {
            if {$input eq $start} {
                dict set levels $input [expr {!$rising}]
            } else {
                dict set levels $input [expr {([dict get $before $input] >> $vector) & 1}]
            }
        }
        set side {}
        foreach entry $sides value $key {
            dict set side [join [lrange $entry 0 1] /] $value
        }
        lappend states [dict create vector $vector levels $levels side $side]
    }
    return $states
}

# ==============================================================================
# ngspice
# ==============================================================================

proc elrig::path::node_names {nets} {
    set result {}
    set index 0
    dict for {net record} $nets {
        dict set result $net [incr index]
    }
    return $result
}

# The whole netlist at transistor level, each net the balanced tree of its
# wire load, with the start input ramped and every other input held at its
# level. Returns {text measures stop}.
proc elrig::path::deck {corner library netlist nets stages state parts pairs slope stop transition} {
    variable start_ps
    set load [setting [dict get $netlist top] load]
    set header [elrig::kit::header $library $corner]
    set facts  [elrig::kit::corner $corner]
    set vdd    [dict get $facts vdd]
    set ramp   [elrig::deck::ramp $header $transition]
    set index  [node_names $nets]

    # Nets
    set lines {}
    set sink_node {}
    dict for {net record} $nets {
        set k [dict get $index $net]
        lappend lines "* net $net"
        set j 0
        foreach sink [dict get $record sinks] length [branches $record $pairs $slope] {
            incr j
            set count [elrig::ladder::sections $length]
            lappend lines "vw${k}x$j n$k w${k}x${j}_0 0" \
                {*}[elrig::ladder::wire w${k}x$j $parts $length $count]
            set far w${k}x${j}_$count
            dict set sink_node [join [lrange $sink 1 end] /] $far
            if {[lindex $sink 0] eq "port"} {
                lappend lines "cload$k $far 0 [format %.6g $load]f"
            }
        }
    }

    # Inputs
    set levels [dict get $state levels]
    set start  [dict get [lindex $stages 0] net]
    foreach input [dict get $netlist inputs] {
        set k [dict get $index $input]
        set level [expr {[dict get $levels $input] ? "{vdd}" : "0"}]
        if {$input eq $start} {
            set other [expr {[dict get $levels $input] ? "0" : "{vdd}"}]
            set t1 [elrig::deck::round $start_ps]
            set t2 [elrig::deck::round [expr {$start_ps + $ramp}]]
            lappend lines "vin$k n$k 0 pwl(0 $level ${t1}p $level ${t2}p $other)"
        } else {
            lappend lines "vin$k n$k 0 $level"
        }
    }

    # Cells
    set cells {}
    set seen {}
    dict for {name instance} [dict get $netlist instances] {
        set cell [dict get $instance cell]
        if {$cell ni $cells} {
            lappend cells $cell
        }
        set label [regsub -all {[^A-Za-z0-9_]} $name _]
        if {$label in $seen} {
            elrig::fail PATH "instances clash as $label in the deck"
        }
        lappend seen $label
        set nodes {}
        dict for {pin net} [dict get $instance pins] {
            if {[dict exists $sink_node $name/$pin]} {
                dict set nodes $pin [dict get $sink_node $name/$pin]
            } else {
                dict set nodes $pin n[dict get $index $net]
            }
        }
        lappend lines [elrig::deck::instance $label $cell $nodes]
    }

    # Measures
    set measures {}
    set saves {}
    set figures {}
    set i 0
    foreach stage $stages {
        set net [dict get $index [dict get $stage net]]
        switch -- [dict get $stage role] {
            start - output { set node n$net }
            input { set node [dict get $sink_node [dict get $stage instance]/[dict get $stage port]] }
            end   { set node [dict get $sink_node [dict get $stage pin]] }
        }
        set edge [dict get $stage edge]
        set field [expr {[dict get $stage role] eq "output" ? "output_threshold_pct_$edge" : "input_threshold_pct_$edge"}]
        set level [elrig::deck::threshold $header $vdd $field]
        set lower [elrig::deck::threshold $header $vdd slew_lower_threshold_pct_$edge]
        set upper [elrig::deck::threshold $header $vdd slew_upper_threshold_pct_$edge]
        lappend saves v($node)
        lappend measures ".measure tran a$i when v($node)=$level $edge=LAST"
        if {$edge eq "rise"} {
            lappend measures ".measure tran s$i trig v($node) val=$lower rise=LAST targ v($node) val=$upper rise=LAST"
        } else {
            lappend measures ".measure tran s$i trig v($node) val=$upper fall=LAST targ v($node) val=$lower fall=LAST"
        }
        lappend measures \
            ".measure tran b$i find v($node) at=[elrig::deck::seconds $start_ps]" \
            ".measure tran f$i find v($node) at=[elrig::deck::seconds $stop]"
        lappend figures [dict create arrival a$i slew s$i before b$i final f$i node $node]
        incr i
    }

    set text [elrig::deck::render path.sp [dict create \
        TITLE         "elrig path deck: [dict get $netlist top] in $library at $corner, vector [dict get $state vector]" \
        MODEL_LIBRARY [elrig::kit::model_library] \
        PROCESS       [dict get $facts process] \
        TEMP          [dict get $facts temp] \
        VDD           $vdd \
        NETLIST       [elrig::ladder::netlists $cells] \
        CIRCUIT       [join $lines \n] \
        STEP          [elrig::deck::seconds 1.0] \
        STOP          [elrig::deck::round [expr {$stop + 1.0}]]p \
        OPTIONS       [elrig::deck::options path] \
        MAX_STEP      [elrig::deck::nudge [elrig::deck::step $ramp]] \
        SAVES         [join [lsort -unique $saves]] \
        MEASURES      [join $measures \n]]]
    return [list $text $figures]
}

# Arrival and slew of every stage in ps, the start's own crossing as zero.
# Each node must sit at its rail before the edge and settle at the other.
proc elrig::path::timing {values figures stages header vdd what} {
    variable settle_share
    set derate [dict get $header slew_derate_from_library]
    set result {}
    set zero {}
    foreach figure $figures stage $stages {
        set rises [expr {[dict get $stage edge] eq "rise"}]
        foreach key {before final} level [list [expr {!$rises}] $rises] {
            set name [dict get $figure $key]
            if {![dict exists $values $name]} {
                elrig::fail SPICE "$what: no $key level at [dict get $stage pin]"
            }
            set value [dict get $values $name]
            if {abs($value - $level * $vdd) > $settle_share * $vdd} {
                elrig::fail SPICE "$what: [dict get $stage pin] is at $value V $key its edge, not at [expr {$level * $vdd}] V"
            }
        }
        set arrival [elrig::ngspice::figure $values [dict get $figure arrival] "arrival at [dict get $stage pin]" $derate $what]
        set slew [elrig::ngspice::figure $values [dict get $figure slew] "transition at [dict get $stage pin]" $derate $what]
        if {$zero eq ""} {
            set zero $arrival
        }
        lappend result [dict create arrival [expr {$arrival - $zero}] slew $slew]
    }
    return $result
}

# ==============================================================================
# SPEF
# ==============================================================================

# The same balanced trees as the ngspice deck, in SPEF: every section's
# ground and coupling capacitance to ground, as the quiet neighbours are.
proc elrig::path::spef {netlist nets parts pairs slope} {
    set lines [list \
        {*SPEF "IEEE 1481-1998"} \
        "*DESIGN \"[dict get $netlist top]\"" \
        {*DATE "none"} \
        {*VENDOR "elrig"} \
        {*PROGRAM "elrig path"} \
        {*VERSION "0.1"} \
        {*DESIGN_FLOW "PIN_CAP NONE"} \
        {*DIVIDER /} \
        {*DELIMITER :} \
        {*BUS_DELIMITER [ ]} \
        {*T_UNIT 1 PS} \
        {*C_UNIT 1 FF} \
        {*R_UNIT 1 OHM} \
        {*L_UNIT 1 HENRY} \
        ""]
    dict with parts {}
    dict for {net record} $nets {
        if {![llength [dict get $record sinks]]} {
            continue
        }
        set driver [spef_pin [dict get $record driver]]
        set caps {}
        set resistors {}
        set conn [list "[expr {[lindex [dict get $record driver] 0] eq "port" ? "*P" : "*I"}] $driver [expr {[lindex [dict get $record driver] 0] eq "port" ? "I" : "O"}]"]
        set inner 0
        foreach sink [dict get $record sinks] length [branches $record $pairs $slope] {
            set count [elrig::ladder::sections $length]
            set piece [expr {$length / $count}]
            set series [expr {$sheet * $piece / $width}]
            set shunt [expr {[dict get [elrig::ladder::totals $parts $piece] capacitance] / 2.0}]
            set sinkName [spef_pin $sink]
            lappend conn "[expr {[lindex $sink 0] eq "port" ? "*P" : "*I"}] $sinkName [expr {[lindex $sink 0] eq "port" ? "O" : "I"}]"
            set from $driver
            for {set s 1} {$s <= $count} {incr s} {
                set to [expr {$s == $count ? $sinkName : "$net:[incr inner]"}]
                lappend resistors [list $from $to $series]
                foreach node [list $from $to] {
                    set value [expr {[dict exists $caps $node] ? [dict get $caps $node] : 0.0}]
                    dict set caps $node [expr {$value + $shunt}]
                }
                set from $to
            }
        }
        set total [tcl::mathop::+ 0.0 {*}[dict values $caps]]
        lappend lines "*D_NET $net [format %.6g $total]" "*CONN" {*}$conn "*CAP"
        set n 0
        dict for {node value} $caps {
            lappend lines "[incr n] $node [format %.6g $value]"
        }
        lappend lines "*RES"
        set n 0
        foreach resistor $resistors {
            lassign $resistor from to value
            lappend lines "[incr n] $from $to [format %.6g $value]"
        }
        lappend lines "*END" ""
    }
    return [join $lines \n]
}

proc elrig::path::spef_pin {entry} {
    if {[lindex $entry 0] eq "port"} {
        return [lindex $entry 1]
    }
    return [lindex $entry 1]:[lindex $entry 2]
}

# ==============================================================================
# Command
# ==============================================================================

proc elrig::path {args} {
    set options [options path {-library REQUIRED -corner tt_025C_1v80 -layer {} -design small_design -fanout {} -transition {} -jobs auto} $args]
    set library [dict get $options -library]
    set corner  [elrig::corner_option path [dict get $options -corner]]
    set design  [dict get $options -design]
    if {$library ni {hdll hd}} {
        fail USAGE "path: -library must be hdll or hd, got '$library'"
    }
    if {![dict exists $elrig::path::designs $design]} {
        fail USAGE "path: -design must be one of [join [dict keys $elrig::path::designs] {, }], got '$design'"
    }
    foreach name {layer fanout transition} {
        set $name [dict get $options -$name]
        if {[set $name] eq ""} {
            set $name [elrig::path::setting $design $name]
        }
    }
    set layer [elrig::wire::layer_option path $layer]
    if {![string is double -strict $transition] || !($transition > 0.0 && $transition < Inf)} {
        fail USAGE "path: -transition must be a positive number of ps, got '$transition'"
    }
    set jobs [elrig::jobs path [dict get $options -jobs]]
    set case [dict get $elrig::path::designs $design]
    set pairs [elrig::layers::fanout_pairs $fanout path]
    set liberty [elrig::wire::library_path $library $corner]
    if {![file readable $liberty]} {
        fail INPUT "path: cannot read $liberty (run 'make lib' first)"
    }

    # A test netlist that names a cell or arc the library left out cannot
    # be timed as drawn, so it runs only while it stands on the pending list
    set key elrig:case:$design/$library/$corner
    set listed 0
    set missing {}
    if {[dict get $case source] ne "mapped"} {
        set through {}
        if {[dict exists $case through]} {
            set through [dict get $case through]
        }
        set listed [elrig::path::listed [file join $elrig::root signoff pending] $key]
        set missing [elrig::path::left_out [elrig::path::netlist_text $design $library $corner] \
            [file rootname $liberty].misses $design $through]
    }
    if {[llength $missing] && $listed} {
        return "$design in $library at $corner is not timed, and stands on signoff/pending as $key:\n  [join $missing "\n  "]"
    }
    if {[llength $missing]} {
        fail MISS "path: $design in $library at $corner cannot be timed as drawn, and $key is not on signoff/pending:\n  [join $missing "\n  "]"
    }
    if {$listed} {
        fail MISS "path: $key stands on signoff/pending, but the library holds every cell and arc of $design"
    }

    set result [elrig::path::run $library $corner $layer $design $pairs $liberty $jobs $transition]
    set lines [elrig::path::report $result]
    if {![dict get $result pass]} {
        fail MISS "[join $lines \n]\npath: a path delay misses the bound of 10 percent"
    }
    return [join $lines \n]
}

# The lines of the library step's misses list that name a cell of the
# netlist, whole or by one of its arcs. A case timed through one pin needs
# only that pin's arc of its cell, with every other cell whole.
proc elrig::path::left_out {text misses {design {}} {through {}}} {
    if {![file readable $misses]} {
        elrig::fail INPUT "path: cannot read $misses, the library's list of what it left out (run 'make lib' first)"
    }
    set cells [lsort -unique [regexp -all -inline {sky130_fd_sc_\w+} $text]]
    set pinned {}
    if {$through ne ""} {
        lassign [split $through /] instance pin
        set netlist [read_netlist $text $design]
        if {![dict exists $netlist instances $instance pins $pin]} {
            elrig::fail PATH "$design: the timed pin $through is not in the netlist"
        }
        set pinned [list [dict get $netlist instances $instance cell] $pin]
    }
    set found {}
    foreach line [split [elrig::read_text $misses] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(sky130_fd_sc_\w+)/(?:([^/\s]+)/)?} $line -> cell arc]} {
            elrig::fail INPUT "path: $misses: unreadable line '$line'"
        }
        if {$cell ni $cells} {
            continue
        }
        if {$arc ne "" && [lindex $pinned 0] eq $cell && [lindex $pinned 1] ne $arc
                && [llength [regexp -all -inline "\\m$cell\\M" $text]] == 1} {
            continue
        }
        lappend found $line
    }
    return $found
}

# Whether a key stands on the pending list.
proc elrig::path::listed {pending key} {
    return [dict exists [elrig::check::pending_rows [elrig::read_text $pending]] $key]
}

# The netlist of a design in the library's cells: the mapped netlist of the
# build, or a test netlist written in hd cells with each cell's twin taken
# for hdll.
proc elrig::path::netlist_text {design library corner} {
    variable designs
    set source [dict get $designs $design source]
    if {$source eq "mapped"} {
        set path [file join $elrig::root build map $design.${library}__$corner.v]
        if {![file readable $path]} {
            elrig::fail INPUT "path: cannot read $path (run 'make map CORNER=$corner' first)"
        }
        return [elrig::read_text $path]
    }
    set text [elrig::read_text [file join $elrig::root $source]]
    if {$library eq "hd"} {
        return $text
    }
    set names {}
    foreach cell [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} $text]] {
        lappend names $cell [elrig::kit::twin $cell]
    }
    return [string map $names $text]
}

proc elrig::path::run {library corner layer design pairs liberty jobs {transition {}}} {
    variable group_count
    variable per_endpoint
    if {$transition eq ""} {
        set transition [setting $design transition]
    }
    set load [setting $design load]
    set folder [elrig::build path [tag $design $library $corner $pairs $transition]]

    # Netlist and wire load
    set netlistPath [file join $folder $design.v]
    elrig::write_text $netlistPath [netlist_text $design $library $corner]
    set netlist [read_netlist [elrig::read_text $netlistPath] $design]
    set nets [connect $netlist [elrig::mapping::library_cells $liberty]]
    set text [elrig::read_text $liberty]
    foreach {- tree} [regexp -all -inline {tree_type\s*:\s*"?(\w+)"?} $text] {
        if {$tree ne "balanced_tree"} {
            elrig::fail PATH "$liberty: tree_type $tree, but the ngspice nets are built as balanced trees"
        }
    }
    set wireload [file join $folder wl_$layer.lib]
    elrig::wireload -layer $layer -fanout $pairs -out $wireload -library $library -lib_corner $corner
    set slope [elrig::layers::wireload_slope $pairs]
    set parts [elrig::ladder::components [elrig::ladder::record] $layer]

    # Paths by OpenSTA with the wire load model: the longest per endpoint,
    # or for a one-cell case the longest through each edge of its pin
    set case [dict get $elrig::path::designs $design]
    set options "-path_delay max -group_path_count $group_count -endpoint_path_count $per_endpoint\
        -unique_paths_to_endpoint -fields {slew cap input_pins fanout} -digits 3"
    if {[dict exists $case through]} {
        set pin [dict get $case through]
        set reports {}
        foreach edge {rise fall} {
            foreach end {rise fall} {
                lappend reports [list ${edge}_$end \
                    "report_checks $options -${edge}_through \[get_pins [list $pin]\] -${end}_to \[all_outputs\]"]
            }
        }
    } else {
        set reports [list [list paths "report_checks $options"]]
    }
    set log [sections [run_sta [sta_script $liberty $wireload $netlistPath $design $layer $reports $transition] $folder paths]]
    set chosen {}
    set unreached {}
    set listed 0
    set carried {}
    foreach report $reports {
        set name [lindex $report 0]
        set text [dict get $log $name]

        # A pin edge carries only the endpoint edges that its cells' senses
        # give, so a pair of edges with no path is passed over
        if {[dict exists $case through] && [regexp -line {^No paths found\.$} [string trim $text]]} {
            continue
        }
        set paths [longest [read_report $text]]
        incr listed [llength $paths]
        lassign [choose $paths $netlist $nets] found missed
        if {[dict exists $case through]} {
            set edge [lindex [split $name _] 0]
            set found [lmap entry $found {dict set entry through "$pin $edge"}]
            dict set carried $edge 1
        }
        lappend chosen {*}$found
        lappend unreached {*}$missed
    }
    if {[dict exists $case through] && [dict size $carried] != 2} {
        elrig::fail PATH "$design: report_checks finds no path through $pin with one of its edges"
    }
    set chosen [lmap entry $chosen {held $entry [setting $design case]}]

    # The chosen paths again with their edges pinned, then from SPEF
    set spefPath [file join $folder $design.spef]
    elrig::write_text $spefPath [spef $netlist $nets $parts $pairs $slope]
    set reports {}
    set index 0
    foreach entry $chosen {
        lappend reports [list wire_load$index "report_checks -path_delay max [through [dict get $entry stages]] -fields {slew cap input_pins fanout} -digits 3"]
        incr index
    }
    lappend reports [list read_spef "read_spef [list $spefPath]"]
    set index 0
    foreach entry $chosen {
        lappend reports [list spef$index "report_checks -path_delay max [through [dict get $entry stages]] -fields {slew cap input_pins fanout} -digits 3"]
        incr index
    }
    set sections [sections [run_sta [sta_script $liberty $wireload $netlistPath $design $layer $reports $transition] $folder chosen]]
    set index 0
    set entries {}
    foreach entry $chosen {
        set wirePath [lindex [read_report [dict get $sections wire_load$index]] 0]
        set spefReport [lindex [read_report [dict get $sections spef$index]] 0]
        if {abs([dict get $wirePath arrival] - [dict get $entry path arrival]) > 0.002} {
            elrig::fail PATH "the pinned path to [dict get $entry path end] arrives at [dict get $wirePath arrival] ps, listed at [dict get $entry path arrival] ps"
        }
        if {[llength [dict get $spefReport pins]] != [llength [dict get $entry stages]]} {
            elrig::fail PATH "the SPEF report to [dict get $entry path end] lists [llength [dict get $spefReport pins]] pins, the path [llength [dict get $entry stages]]"
        }
        lappend entries [dict merge $entry [dict create spef_report $spefReport]]
        incr index
    }

    # ngspice of every side state of every path
    set header [elrig::kit::header $library $corner]
    set vdd [dict get [elrig::kit::corner $corner] vdd]
    set ramp [elrig::deck::ramp $header $transition]
    set decks {}
    set plans {}
    set stagesOf {}
    foreach entry $entries {
        set name [entry_name $entry]
        dict set stagesOf $name [dict get $entry stages]
        set stop [expr {$elrig::path::start_ps + $ramp + 2.0 * [dict get $entry path arrival] + 1000.0}]
        foreach state [dict get $entry states] {
            lassign [deck $corner $library $netlist $nets [dict get $entry stages] $state $parts $pairs $slope $stop $transition] text figures
            lappend decks [dict create label "$design $library $corner path to $name, vector [dict get $state vector]" text $text]
            lappend plans [list $name $state $figures]
        }
    }
    set results [elrig::ngspice::run $decks $jobs \
        "$design paths of $library at $corner ([elrig::ngspice::counted [llength $entries] path])"]
    set runs {}
    foreach plan $plans values $results {
        lassign $plan end state figures
        set stages [dict get $stagesOf $end]
        set what "path deck to $end, vector [dict get $state vector]"
        dict lappend runs $end [dict merge $state [dict create stages [timing $values $figures $stages $header $vdd $what]]]
    }

    # Errors
    set results {}
    set worst 0.0
    set pass 1
    foreach entry $entries {
        set path [dict get $entry path]
        set end [entry_name $entry]
        set slowest [slowest [dict get $runs $end]]
        set measured [dict get [lindex [dict get $slowest stages] end] arrival]
        lassign [judge [dict get $path arrival] $measured] error ok
        set worst [expr {abs($error) > abs($worst) ? $error : $worst}]
        set pass [expr {$pass && $ok}]
        set spefReport [dict get $entry spef_report]
        lappend results [dict create start [dict get $path start] end $end rank [dict get $entry rank] \
            skipped [dict get $entry skipped] stages [dict get $entry stages] spef_stages [dict get $spefReport pins] \
            runs [dict get $runs $end] slowest [dict get $slowest vector] predicted [dict get $path arrival] \
            spef [dict get $spefReport arrival] measured $measured error $error pass $ok]
    }
    set result [dict create library $library corner $corner layer $layer design $design liberty $liberty netlist $netlistPath \
        fanout $pairs slope $slope transition $transition load $load listed $listed unreached $unreached \
        decks [llength $decks] paths $results worst $worst pass $pass]
    elrig::write_text [file join $folder result.dict] $result
    return $result
}

# The name of a run's folder under build/path: the design, library and
# corner, then its lengths and its transition where they are not the
# design's own.
proc elrig::path::tag {design library corner pairs transition} {
    set tag $design.${library}__$corner
    if {$pairs ne [elrig::layers::fanout_pairs [setting $design fanout]]} {
        append tag .[join [lmap {f l} $pairs {set l}] _]
    }
    if {$transition != [setting $design transition]} {
        append tag .[format %g $transition]ps
    }
    return $tag
}

# A chosen path with only the side states whose inputs stand at the levels
# that the design holds.
proc elrig::path::held {entry levels} {
    set states {}
    foreach state [dict get $entry states] {
        set kept 1
        dict for {port level} $levels {
            if {![dict exists $state levels $port]} {
                elrig::fail PATH "the held port $port is no input of the netlist"
            }
            if {[dict get $state levels $port] != $level} {
                set kept 0
            }
        }
        if {$kept} {
            lappend states $state
        }
    }
    if {![llength $states]} {
        elrig::fail PATH "no input vector with [join [lmap {port level} $levels {string cat $port=$level}] { }] carries the path to [dict get $entry path end]"
    }
    return [dict set entry states $states]
}

# An endpoint, with the pin and edge that a one-cell case pins its path to.
proc elrig::path::entry_name {entry} {
    set name [dict get $entry path end]
    if {[dict exists $entry through]} {
        append name " [dict get [lindex [dict get $entry path pins] end] edge] through [dict get $entry through]"
    }
    return $name
}

# For every endpoint, the longest of its listed paths that an input vector
# carries, endpoints in the order of their longest path. Returns {chosen
# unreached}; each chosen entry holds the path, its stages, its side states,
# its rank among the endpoint's paths and the paths passed over.
proc elrig::path::choose {paths netlist nets} {
    set byEnd {}
    foreach path $paths {
        dict lappend byEnd [dict get $path end] $path
    }
    set chosen {}
    set unreached {}
    dict for {end list} $byEnd {
        set skipped {}
        set rank 0
        set found 0
        foreach path $list {
            incr rank
            set stages [stages $path $netlist $nets]
            if {[catch {sensitize $netlist $nets $stages} states options]} {
                if {[lindex [dict get $options -errorcode] 1] ne "PATH" || ![string match "no input vector*" $states]} {
                    return -options $options $states
                }
                lappend skipped [format "%s to %s, %.1f ps" [dict get $path start] $end [dict get $path arrival]]
                continue
            }
            lappend chosen [dict create path $path stages $stages states $states rank $rank skipped $skipped]
            set found 1
            break
        }
        if {!$found} {
            lappend unreached "$end: none of its [llength $list] listed paths is carried by an input vector"
        }
    }
    if {![llength $chosen]} {
        elrig::fail PATH "none of the [llength $paths] reported paths is carried by an input vector"
    }
    return [list $chosen $unreached]
}

# Error of the wire load model's path delay against ngspice, and whether it
# lies within the bound.
proc elrig::path::judge {predicted measured} {
    variable bound
    foreach value [list $predicted $measured] {
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            elrig::fail PATH "path delay '$value' is not a positive number"
        }
    }
    set error [expr {($predicted - $measured) / double($measured)}]
    return [list $error [expr {abs($error) <= $bound}]]
}

# The run whose path arrives last.
proc elrig::path::slowest {runs} {
    if {![llength $runs]} {
        elrig::fail PATH "no ngspice run of the path"
    }
    set best [lindex $runs 0]
    foreach run [lrange $runs 1 end] {
        if {[dict get [lindex [dict get $run stages] end] arrival] > [dict get [lindex [dict get $best stages] end] arrival]} {
            set best $run
        }
    }
    return $best
}

proc elrig::path::report {result} {
    set lines [list [format "%s in %s at %s: wire_load elrig_%s, fanout lengths %s um, input transition %s ps, output load %s fF" \
        [dict get $result design] [dict get $result library] [dict get $result corner] [dict get $result layer] \
        [dict get $result fanout] [dict get $result transition] [dict get $result load]]]
    set case [dict get $elrig::path::designs [dict get $result design]]
    if {[dict exists $case through]} {
        lappend lines [format "%d paths listed by report_checks; for each edge of %s and each endpoint the longest that an input vector carries" \
            [dict get $result listed] [dict get $case through]]
    } else {
        lappend lines [format "%d paths listed by report_checks; for each endpoint the longest that an input vector carries" \
            [dict get $result listed]]
    }
    foreach line [dict get $result unreached] {
        lappend lines "  not timed: $line"
    }
    foreach path [dict get $result paths] {
        lappend lines "" [format "path to %s: from %s, number %d of its endpoint's paths" \
            [dict get $path end] [dict get $path start] [dict get $path rank]]
        foreach skip [dict get $path skipped] {
            lappend lines "  passed over (no vector carries it): $skip"
        }
        foreach run [dict get $path runs] {
            set mark [expr {[dict get $run vector] == [dict get $path slowest] ? " (slowest)" : ""}]
            lappend lines [format "  vector %d%s: side inputs %s" [dict get $run vector] $mark \
                [join [lmap {pin value} [dict get $run side] {string cat $pin=$value}] " "]]
            if {[dict get $run vector] == [dict get $path slowest]} {
                set measured [dict get $run stages]
            }
        }
        lappend lines [format "  %-34s %-4s %9s %9s %9s %9s %9s %9s %9s" pin edge "sta incr" "spice" "sta time" "spice" "sta slew" "spice" "spef time"]
        set previous 0.0
        foreach stage [dict get $path stages] spice $measured spef [dict get $path spef_stages] {
            lappend lines [format "  %-34s %-4s %9.1f %9.1f %9.1f %9.1f %9.1f %9.1f %9.1f" \
                "[dict get $stage pin] ([dict get $stage kind])" [dict get $stage edge] \
                [dict get $stage delay] [expr {[dict get $spice arrival] - $previous}] \
                [dict get $stage time] [dict get $spice arrival] [dict get $stage slew] [dict get $spice slew] [dict get $spef time]]
            set previous [dict get $spice arrival]
        }
        set measured [dict get $path measured]
        lappend lines [format "  path delay: wire load model %.1f ps, SPEF %.1f ps, ngspice %.1f ps; error %+.2f%% (bound 10%%), SPEF %+.2f%% (compared only)" \
            [dict get $path predicted] [dict get $path spef] $measured \
            [expr {100.0 * [dict get $path error]}] [expr {100.0 * ([dict get $path spef] - $measured) / $measured}]]
    }
    lappend lines "" [format "worst path error %+.2f%% over %d paths (bound 10%%)" [expr {100.0 * [dict get $result worst]}] [llength [dict get $result paths]]]
    return $lines
}
