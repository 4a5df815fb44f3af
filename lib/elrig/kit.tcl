# ------------------------------------------------------------------------------
# kit.tcl: sky130A cell libraries, corners and cell views
# ------------------------------------------------------------------------------

namespace eval elrig::kit {
    # Cells of the written libraries, by their names in both kits
    variable cell_set {inv_4 buf_8 nand2_2 a21oi_2 mux2_1 clkbuf_16}
    variable kit sky130A

    variable corner_table {
        tt_025C_1v80 {process tt vdd 1.8  temp 25}
        ss_n40C_1v44 {process ss vdd 1.44 temp -40}
        ff_100C_1v95 {process ff vdd 1.95 temp 100}
    }
    set corner_table [dict map {name values} $corner_table {list {*}$values}]

    variable prefixes {
        hdll sky130_fd_sc_hdll__
        hd   sky130_fd_sc_hd__
    }

    # Folders under PDK_ROOT
    variable layout {
        hdll {
            folder  sky130_fd_sc_hdll
            netlist cdl/sky130_fd_sc_hdll.cdl
            lef     lef/sky130_fd_sc_hdll_merged.lef
            verilog verilog/sky130_fd_sc_hdll.v
            liberty nldm/sky130_fd_sc_hdll__CORNER.lib.gz
        }
        hd {
            folder  sky130A/libs.ref/sky130_fd_sc_hd
            netlist spice/sky130_fd_sc_hd.spice
            lef     lef/sky130_fd_sc_hd.lef
            verilog verilog/sky130_fd_sc_hd.v
            liberty lib/sky130_fd_sc_hd__CORNER.lib
        }
    }
    variable models sky130A/libs.tech/combined/sky130.lib.spice

    # Caches, per process
    variable texts     ;# path -> file text
    variable liberties ;# library,corner -> whole Liberty text
    variable headers   ;# library,corner -> header dict
    variable offsets   ;# library,corner -> cell name -> offset in that text
    variable tables    ;# library,corner,cell -> cell_tables dict
    variable actives   ;# library -> Verilog text with inactive branches blanked
    variable modules   ;# library -> module name -> offsets in that text
    variable functions ;# cell -> function dict
    array set texts     {}
    array set liberties {}
    array set headers   {}
    array set offsets   {}
    array set tables    {}
    array set actives   {}
    array set modules   {}
    array set functions {}

    # Liberty reader state
    variable tokens  {}
    variable lines   {}
    variable at      0
    variable count   0
    variable partial 0
    variable where   {}
}

# ==============================================================================
# Kit and corners
# ==============================================================================

proc elrig::kit::check_kit {name} {
    variable kit
    if {$name ne $kit} {
        elrig::fail KIT "unknown kit '$name' (known: $kit)"
    }
}

proc elrig::kit::corners {} {
    variable corner_table
    return $corner_table
}

proc elrig::kit::corner {name} {
    variable corner_table
    if {![dict exists $corner_table $name]} {
        elrig::fail KIT "unknown corner '$name' (known: [join [dict keys $corner_table] {, }])"
    }
    return [dict get $corner_table $name]
}

proc elrig::kit::library {cell} {
    variable prefixes
    dict for {library prefix} $prefixes {
        if {[string match $prefix* $cell] && [regexp {^[A-Za-z0-9_]+$} $cell]
                && [string length $cell] > [string length $prefix]} {
            return $library
        }
    }
    elrig::fail KIT "cell '$cell' belongs to neither sky130_fd_sc_hdll nor sky130_fd_sc_hd"
}

proc elrig::kit::twin {cell} {
    variable prefixes
    set library [library $cell]
    set other [expr {$library eq "hdll" ? "hd" : "hdll"}]
    set suffix [string range $cell [string length [dict get $prefixes $library]] end]
    set result [dict get $prefixes $other]$suffix
    if {$result ni [macros $other]} {
        elrig::fail KIT "$cell has no twin: $result is not in [source_file $other lef]"
    }
    return $result
}

# ==============================================================================
# Files
# ==============================================================================

proc elrig::kit::root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        elrig::fail KIT "PDK_ROOT is not set; point it at the folder holding sky130A"
    }
    set folder $::env(PDK_ROOT)
    if {![file isdirectory $folder]} {
        elrig::fail KIT "PDK_ROOT folder $folder is missing"
    }
    return $folder
}

proc elrig::kit::source_file {library kind {corner ""}} {
    variable layout
    if {![dict exists $layout $library]} {
        elrig::fail KIT "unknown library '$library' (known: [join [dict keys $layout] {, }])"
    }
    set relative [dict get $layout $library $kind]
    if {$kind eq "liberty"} {
        corner $corner
        set relative [string map [list CORNER $corner] $relative]
    }
    set path [file join [root] [dict get $layout $library folder] $relative]
    if {![file readable $path]} {
        elrig::fail KIT "missing kit file $path"
    }
    return $path
}

proc elrig::kit::kit_text {path} {
    variable texts
    if {![info exists texts($path)]} {
        if {![file readable $path]} {
            elrig::fail KIT "cannot read $path"
        }
        set texts($path) [elrig::read_text $path]
    }
    return $texts($path)
}

proc elrig::kit::model_library {} {
    variable models
    set path [file join [root] $models]
    if {![file readable $path]} {
        elrig::fail KIT "missing model library $path"
    }
    return $path
}

proc elrig::kit::line_of {text offset} {
    return [expr {[regexp -all {\n} [string range $text 0 [expr {$offset - 1}]]] + 1}]
}

proc elrig::kit::number {value} {
    return [expr {double([format %.10g $value])}]
}

# Comments become their own newlines, so line numbers survive.
proc elrig::kit::blank_comments {text} {
    set result ""
    set from 0
    while {[set open [string first /* $text $from]] >= 0} {
        set close [string first */ $text [expr {$open + 2}]]
        if {$close < 0} {
            return -code error -errorcode {ELRIG COMMENT} $open
        }
        append result [string range $text $from [expr {$open - 1}]]
        append result [string repeat \n [regexp -all {\n} [string range $text $open $close]]]
        set from [expr {$close + 2}]
    }
    append result [string range $text $from end]
    return $result
}

# ==============================================================================
# Liberty reader
# ==============================================================================

# An item is {kind name arguments body line}: kind is attribute, complex or
# group; an attribute holds its value as the only argument. Lines count from
# the start of the text; place turns them into file lines.
proc elrig::kit::read_liberty {text source {open 0} {whole ""} {base 0}} {
    variable tokens
    variable lines
    variable at
    variable count
    variable partial
    variable where

    set where [list $source $whole $base]
    set partial $open
    try {
        set clean [blank_comments $text]
    } trap {ELRIG COMMENT} {offset} {
        elrig::fail KIT "[place [line_of $text $offset]]: comment is never closed"
    }

    # Tokens and their lines
    set newlines [lmap span [regexp -all -inline -indices {\n} $clean] {lindex $span 0}]
    set tokens {}
    set lines {}
    foreach span [regexp -all -inline -indices {"[^"\n]*"|[(){}:;,]|[^\s(){}:;,"\\]+} $clean] {
        set first [lindex $span 0]
        lappend tokens [string range $clean $first [lindex $span 1]]
        lappend lines [expr {[lsearch -integer -sorted -bisect $newlines [expr {$first - 1}]] + 2}]
    }
    set at 0
    set count [llength $tokens]
    return [read_items 0]
}

proc elrig::kit::place {line} {
    variable where
    lassign $where source whole base
    if {$base > 0} {
        incr line [expr {[line_of $whole $base] - 1}]
    }
    return "$source line $line"
}

proc elrig::kit::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

proc elrig::kit::read_items {depth} {
    variable tokens
    variable lines
    variable at
    variable count
    variable partial

    set items {}
    while {$at < $count} {
        set name [lindex $tokens $at]
        set line [lindex $lines $at]
        if {$name eq "\}"} {
            return $items
        }
        if {[string first $name "(){}:;,"] >= 0 || [string index $name 0] eq "\""} {
            elrig::fail KIT "[place $line]: unexpected '$name'"
        }
        incr at
        switch -- [lindex $tokens $at] {
            : {
                # Simple attribute
                incr at
                set value ""
                while {[set token [lindex $tokens $at]] ne ";"} {
                    if {$at >= $count || $token in {\{ \}}} {
                        elrig::fail KIT "[place $line]: attribute $name has no closing ';'"
                    }
                    append value [unquote $token]
                    incr at
                }
                incr at
                if {$value eq ""} {
                    elrig::fail KIT "[place $line]: attribute $name has no value"
                }
                lappend items [list attribute $name [list $value] {} $line]
            }
            ( {
                # Group or complex attribute
                incr at
                set arguments [read_arguments $name $line]
                if {[lindex $tokens $at] eq "\{"} {
                    incr at
                    set body [read_items [expr {$depth + 1}]]
                    if {$at < $count} {
                        incr at
                    } elseif {!$partial} {
                        elrig::fail KIT "[place $line]: group $name is never closed"
                    }
                    lappend items [list group $name $arguments $body $line]
                } else {
                    if {[lindex $tokens $at] eq ";"} {
                        incr at
                    }
                    lappend items [list complex $name $arguments {} $line]
                }
            }
            default {
                elrig::fail KIT "[place $line]: expected ':' or '(' after $name"
            }
        }
    }
    return $items
}

proc elrig::kit::read_arguments {name line} {
    variable tokens
    variable at
    variable count

    set arguments {}
    set argument ""
    set seen 0
    while 1 {
        if {$at >= $count} {
            elrig::fail KIT "[place $line]: $name (...) is never closed"
        }
        set token [lindex $tokens $at]
        incr at
        switch -- $token {
            , {
                lappend arguments $argument
                set argument ""
                set seen 1
            }
            ) {
                if {$seen || $argument ne ""} {
                    lappend arguments $argument
                }
                return $arguments
            }
            \{ - \} - ; - : - ( {
                elrig::fail KIT "[place $line]: unexpected '$token' in $name (...)"
            }
            default {
                append argument [unquote $token]
                set seen 1
            }
        }
    }
}

proc elrig::kit::first_cell {text {from 0}} {
    if {[regexp -indices -start $from {(?:^|\n)[ \t]*cell[ \t]*\(} $text match]} {
        return [lindex $match 0]
    }
    return -1
}

# ==============================================================================
# Liberty header
# ==============================================================================

namespace eval elrig::kit {
    variable numeric_fields {
        input_threshold_pct_rise      percent
        input_threshold_pct_fall      percent
        output_threshold_pct_rise     percent
        output_threshold_pct_fall     percent
        slew_lower_threshold_pct_rise percent
        slew_lower_threshold_pct_fall percent
        slew_upper_threshold_pct_rise percent
        slew_upper_threshold_pct_fall percent
        slew_derate_from_library      derate
        nom_process                   any
        nom_voltage                   positive
        nom_temperature               any
        default_max_transition        positive
    }
    variable unit_fields {
        time_unit               s
        voltage_unit            V
        current_unit            A
        pulling_resistance_unit ohm
        leakage_power_unit      W
    }
    variable text_fields {delay_model default_operating_conditions}

    variable time_scales        {fs 0.001 ps 1 ns 1000 us 1e6 ms 1e9 s 1e12}
    variable capacitance_scales {ff 1 pf 1000 nf 1e6 uf 1e9}
}

proc elrig::kit::parse_header {text source} {
    variable numeric_fields
    variable unit_fields
    variable text_fields
    variable capacitance_scales

    set end [first_cell $text]
    if {$end >= 0} {
        set text [string range $text 0 [expr {$end - 1}]]
    }

    # Library group
    set items [read_liberty $text $source 1]
    set library [lsearch -inline -index 1 $items library]
    if {$library eq "" || [lindex $library 0] ne "group"} {
        elrig::fail KIT "$source: no library group"
    }
    lassign $library - - arguments body line
    if {[llength $arguments] != 1 || [lindex $arguments 0] eq ""} {
        elrig::fail KIT "[place $line]: library group has no name"
    }

    # Fields
    set found {}
    set voltage_map {}
    set conditions {}
    set templates {}
    foreach item $body {
        lassign $item kind name arguments inner line
        set value [lindex $arguments 0]
        if {$kind eq "attribute" && [dict exists $numeric_fields $name]} {
            set value [header_number $name $value $line [dict get $numeric_fields $name]]
            record found $name $value $line
        } elseif {$kind eq "attribute" && [dict exists $unit_fields $name]} {
            set base [dict get $unit_fields $name]
            if {![regexp "^(\[0-9\]*\\.?\[0-9\]+)(\[fpnumk\]?)$base\$" $value]} {
                elrig::fail KIT "[place $line]: $name is not a unit of $base: '$value'"
            }
            record found $name $value $line
        } elseif {$kind eq "attribute" && $name in $text_fields} {
            record found $name $value $line
        } elseif {$kind eq "complex" && $name eq "capacitive_load_unit"} {
            lassign $arguments scale unit
            if {[llength $arguments] != 2 || ![string is double -strict $scale] || $scale <= 0
                    || ![dict exists $capacitance_scales [string tolower $unit]]} {
                elrig::fail KIT "[place $line]: capacitive_load_unit is garbled: ($arguments)"
            }
            record found $name [list [expr {double($scale)}] $unit] $line
        } elseif {$kind eq "complex" && $name eq "voltage_map"} {
            lassign $arguments rail voltage
            if {[llength $arguments] != 2 || $rail eq "" || ![string is double -strict $voltage]} {
                elrig::fail KIT "[place $line]: voltage_map is garbled: ($arguments)"
            }
            set voltage [expr {double($voltage)}]
            if {[dict exists $voltage_map $rail] && [dict get $voltage_map $rail] != $voltage} {
                elrig::fail KIT "[place $line]: voltage_map $rail given twice with different values"
            }
            dict set voltage_map $rail $voltage
        } elseif {$kind eq "group" && $name eq "operating_conditions"} {
            dict set conditions [lindex $arguments 0] [header_conditions $inner $line]
        } elseif {$kind eq "group" && $name eq "lu_table_template"} {
            set template {}
            foreach entry $inner {
                lassign $entry - key values
                dict set template $key [join $values]
            }
            dict set templates [lindex $arguments 0] $template
        }
    }

    # Assembly
    set header [dict create library [lindex $library 2 0]]
    foreach name [concat [dict keys $unit_fields] capacitive_load_unit \
            [dict keys $numeric_fields] $text_fields] {
        if {![dict exists $found $name]} {
            elrig::fail KIT "$source: header has no $name"
        }
        dict set header $name [dict get $found $name value]
    }
    if {[dict size $conditions] == 0} {
        elrig::fail KIT "$source: header has no operating_conditions"
    }
    if {[dict size $voltage_map] == 0} {
        elrig::fail KIT "$source: header has no voltage_map"
    }
    set default [dict get $header default_operating_conditions]
    if {![dict exists $conditions $default]} {
        elrig::fail KIT "[place [dict get $found default_operating_conditions line]]:\
            default_operating_conditions $default names no operating_conditions group"
    }
    dict set header operating_conditions $conditions
    dict set header voltage_map $voltage_map
    dict set header templates $templates
    return $header
}

proc elrig::kit::header_number {name value line range} {
    if {![string is double -strict $value]} {
        elrig::fail KIT "[place $line]: $name is not a number: '$value'"
    }
    set value [expr {double($value)}]
    switch -- $range {
        percent  {set good [expr {$value >= 0 && $value <= 100}]}
        derate   {set good [expr {$value > 0 && $value <= 1}]}
        positive {set good [expr {$value > 0}]}
        default  {set good 1}
    }
    if {!$good} {
        elrig::fail KIT "[place $line]: $name is out of range: $value"
    }
    return $value
}

proc elrig::kit::header_conditions {body line} {
    set result {}
    foreach item $body {
        lassign $item kind name arguments
        if {$kind ne "attribute"} {
            continue
        }
        set value [lindex $arguments 0]
        if {$name in {voltage process temperature}} {
            set value [header_number $name $value [lindex $item 4] any]
        }
        dict set result $name $value
    }
    foreach name {voltage process temperature tree_type} {
        if {![dict exists $result $name]} {
            elrig::fail KIT "[place $line]: operating_conditions has no $name"
        }
    }
    return [dict filter $result key voltage process temperature tree_type]
}

proc elrig::kit::record {store name value line} {
    upvar 1 $store found
    if {[dict exists $found $name]} {
        set before [dict get $found $name]
        if {[dict get $before value] ne $value} {
            elrig::fail KIT "[place $line]: $name given twice with different values\
                ([dict get $before value] at line [dict get $before line], $value here)"
        }
        return
    }
    dict set found $name [dict create value $value line $line]
}

proc elrig::kit::header {library corner} {
    variable headers
    variable liberties
    set corner_values [corner $corner]
    set path [source_file $library liberty $corner]
    if {[info exists headers($library,$corner)]} {
        return $headers($library,$corner)
    }

    # Header text
    if {[info exists liberties($library,$corner)]} {
        set text $liberties($library,$corner)
    } else {
        set text [header_text $path]
    }
    set header [parse_header $text $path]

    # Corner check
    foreach {field key} {nom_voltage vdd nom_temperature temp} {
        if {abs([dict get $header $field] - [dict get $corner_values $key]) > 1e-6} {
            elrig::fail KIT "$path: $field [dict get $header $field] does not match corner $corner"
        }
    }
    set headers($library,$corner) $header
    return $header
}

# Reads only up to the first cell, so a header costs one small read.
proc elrig::kit::header_text {path} {
    set channel [open $path r]
    try {
        if {[string match *.gz $path]} {
            zlib push gunzip $channel
        }
        set text ""
        while {![eof $channel]} {
            set from [expr {max(0, [string length $text] - 64)}]
            append text [read $channel 65536]
            if {[first_cell $text $from] >= 0} {
                break
            }
        }
        return $text
    } on error {message} {
        elrig::fail KIT "cannot read $path: $message"
    } finally {
        close $channel
    }
}

# ==============================================================================
# Liberty cells
# ==============================================================================

namespace eval elrig::kit {
    variable table_names {cell_rise cell_fall rise_transition fall_transition}
    variable variable_kinds {
        input_net_transition                     time
        related_pin_transition                   time
        constrained_pin_transition               time
        input_transition_time                    time
        total_output_net_capacitance             capacitance
        related_out_total_output_net_capacitance capacitance
    }
}

proc elrig::kit::liberty_text {library corner} {
    variable liberties
    if {![info exists liberties($library,$corner)]} {
        set path [source_file $library liberty $corner]
        if {[catch {elrig::read_text $path} text]} {
            elrig::fail KIT "cannot read $path: $text"
        }
        set liberties($library,$corner) $text
    }
    return $liberties($library,$corner)
}

# One pass over the text finds every cell, so each later look-up is cheap.
proc elrig::kit::cell_offsets {library corner} {
    variable offsets
    if {[info exists offsets($library,$corner)]} {
        return $offsets($library,$corner)
    }
    set text [liberty_text $library $corner]
    set result {}
    set from 0
    while {[set at [string first "cell (\"" $text $from]] >= 0} {
        set from [expr {$at + 7}]
        set close [string first "\")" $text $from]
        if {$close > $from && [string is space [string index $text [expr {$at - 1}]]]} {
            dict set result [string range $text $from [expr {$close - 1}]] $at
        }
    }
    set offsets($library,$corner) $result
    return $result
}

proc elrig::kit::unit_scale {value scales what source} {
    if {![regexp {^([0-9]*\.?[0-9]+)\s*([A-Za-z]+)$} $value - amount unit]
            || ![dict exists $scales [string tolower $unit]]} {
        elrig::fail KIT "$source: cannot scale $what unit '$value'"
    }
    return [expr {$amount * [dict get $scales [string tolower $unit]]}]
}

proc elrig::kit::cell_tables {library corner cell} {
    variable tables
    variable time_scales
    variable capacitance_scales
    if {[library $cell] ne $library} {
        elrig::fail KIT "$cell is not a cell of the $library library"
    }
    if {[info exists tables($library,$corner,$cell)]} {
        return $tables($library,$corner,$cell)
    }
    set header [header $library $corner]
    set path [source_file $library liberty $corner]
    set text [liberty_text $library $corner]

    # Scales to ps and fF
    set time_scale [unit_scale [dict get $header time_unit] $time_scales time $path]
    set load_unit [join [dict get $header capacitive_load_unit] ""]
    set capacitance_scale [unit_scale $load_unit $capacitance_scales capacitance $path]
    set scales [dict create time $time_scale capacitance $capacitance_scale]

    # Cell block
    set offsets [cell_offsets $library $corner]
    if {![dict exists $offsets $cell]} {
        elrig::fail KIT "$cell is not in $path"
    }
    set start [dict get $offsets $cell]
    set end [first_cell $text [expr {$start + 1}]]
    if {$end < 0} {
        set end [string length $text]
    }
    set items [read_liberty [string range $text $start [expr {$end - 1}]] $path 0 $text $start]
    set group [lindex $items 0]
    lassign $group kind name arguments body line
    if {$kind ne "group" || $name ne "cell" || $arguments ne [list $cell]} {
        elrig::fail KIT "[place $line]: cannot read cell $cell"
    }

    # Area and pins
    set result [dict create area {} inputs {} outputs {}]
    set inputs {}
    set outputs {}
    foreach item $body {
        lassign $item kind name arguments inner line
        if {$kind eq "attribute" && $name eq "area"} {
            dict set result area [liberty_number [lindex $arguments 0] 1 area $line]
        } elseif {$kind eq "group" && $name eq "pin"} {
            set pin [lindex $arguments 0]
            set direction [lindex [lsearch -inline -index 1 $inner direction] 2 0]
            if {$direction eq "input"} {
                dict set inputs $pin [pin_capacitance $inner $capacitance_scale $pin $line]
            } elseif {$direction eq "output"} {
                set timings {}
                foreach entry $inner {
                    if {[lindex $entry 0] eq "group" && [lindex $entry 1] eq "timing"} {
                        lappend timings [timing_group $entry $header $scales]
                    }
                }
                dict set outputs $pin $timings
            }
        }
    }
    if {[dict get $result area] eq ""} {
        elrig::fail KIT "[place [lindex $group 4]]: cell $cell has no area"
    }
    dict set result inputs $inputs
    dict set result outputs $outputs
    set tables($library,$corner,$cell) $result
    return $result
}

proc elrig::kit::liberty_number {value scale what line} {
    if {![string is double -strict $value]} {
        elrig::fail KIT "[place $line]: $what is not a number: '$value'"
    }
    return [number [expr {$value * $scale}]]
}

proc elrig::kit::pin_capacitance {body scale pin line} {
    set result {}
    foreach name {capacitance rise_capacitance fall_capacitance} {
        set item [lsearch -inline -index 1 $body $name]
        if {$item ne ""} {
            dict set result $name [liberty_number [lindex $item 2 0] $scale $name [lindex $item 4]]
        }
    }
    if {![dict exists $result capacitance]} {
        elrig::fail KIT "[place $line]: input pin $pin has no capacitance"
    }
    return $result
}

proc elrig::kit::timing_group {group header scales} {
    variable table_names
    set result [dict create related_pin "" timing_sense "" timing_type "" when ""]
    foreach item [lindex $group 3] {
        lassign $item kind name arguments body line
        if {$kind eq "attribute" && [dict exists $result $name]} {
            dict set result $name [lindex $arguments 0]
        } elseif {$kind eq "attribute" && $name eq "related_bus_pins"} {
            dict set result related_pin [lindex $arguments 0]
        } elseif {$kind eq "group" && $name in $table_names} {
            dict set result $name [lookup_table $item $header $scales]
        }
    }
    if {[dict get $result related_pin] eq ""} {
        elrig::fail KIT "[place [lindex $group 4]]: timing group has no related_pin"
    }
    return $result
}

proc elrig::kit::lookup_table {group header scales} {
    variable variable_kinds
    lassign $group - name arguments body line
    set template_name [lindex $arguments 0]
    set templates [dict get $header templates]
    if {$template_name eq "scalar"} {
        set template {}
    } elseif {[dict exists $templates $template_name]} {
        set template [dict get $templates $template_name]
    } else {
        elrig::fail KIT "[place $line]: $name uses unknown template '$template_name'"
    }

    # Indexes follow the template's variables
    set result {}
    foreach axis {1 2 3} {
        set item [lsearch -inline -index 1 $body index_$axis]
        if {$item ne ""} {
            set values [lindex $item 2 0]
            set line [lindex $item 4]
        } elseif {[dict exists $template index_$axis]} {
            set values [dict get $template index_$axis]
        } else {
            continue
        }
        if {![dict exists $template variable_$axis]} {
            elrig::fail KIT "[place $line]: $name index_$axis has no template variable"
        }
        set variable [dict get $template variable_$axis]
        if {![dict exists $variable_kinds $variable]} {
            elrig::fail KIT "[place $line]: $name index_$axis has unknown variable $variable"
        }
        set scale [dict get $scales [dict get $variable_kinds $variable]]
        dict set result index_$axis [lmap value [split_numbers $values] {
            liberty_number $value $scale "$name index_$axis" $line
        }]
    }

    # Values are times
    set item [lsearch -inline -index 1 $body values]
    if {$item eq ""} {
        elrig::fail KIT "[place [lindex $group 4]]: $name has no values"
    }
    set scale [dict get $scales time]
    dict set result values [lmap row [lindex $item 2] {
        lmap value [split_numbers $row] {
            liberty_number $value $scale "$name values" [lindex $item 4]
        }
    }]
    return $result
}

proc elrig::kit::split_numbers {text} {
    return [regexp -all -inline {[^,\s]+} $text]
}

# ==============================================================================
# Netlists
# ==============================================================================

namespace eval elrig::kit {
    variable kept_parameters {m w l mult sa sb sd}
}

proc elrig::kit::subckt_cards {cell} {
    set library [library $cell]
    set path [source_file $library netlist]
    set text [kit_text $path]
    if {![regexp -nocase -line -indices "^\\.subckt\[ \t\]+${cell}(\[ \t\]|\$)" $text match]} {
        elrig::fail KIT "$cell is not in $path"
    }
    set start [lindex $match 0]
    if {![regexp -nocase -line -indices -start $start {^\.ends\M[^\n]*} $text match]} {
        elrig::fail KIT "$path line [line_of $text $start]: .subckt $cell has no .ends"
    }
    set first [line_of $text $start]
    set cards {}
    set number $first
    foreach row [split [string range $text $start [lindex $match 1]] \n] {
        set row [string trimright $row]
        if {[string index $row 0] eq "+" && [llength $cards]} {
            lset cards end 1 "[lindex $cards end 1] [string trim [string range $row 1 end]]"
        } elseif {$row ne ""} {
            lappend cards [list $number $row]
        }
        incr number
    }
    return [list $path $cards]
}

proc elrig::kit::ports {cell} {
    lassign [subckt_cards $cell] path cards
    set ports {}
    foreach word [lrange [regexp -all -inline {\S+} [lindex $cards 0 1]] 2 end] {
        if {[string first = $word] < 0} {
            lappend ports $word
        }
    }
    return $ports
}

proc elrig::kit::netlist {cell} {
    set library [library $cell]
    if {$library eq "hd"} {
        set done {}
        return [spice_netlist $cell done]
    }
    return [cdl_netlist $cell]
}

# Hierarchical cells get the subcircuits they use placed before them.
proc elrig::kit::spice_netlist {cell done_name} {
    variable prefixes
    upvar 1 $done_name done
    lassign [subckt_cards $cell] path cards
    set result ""
    foreach card [lrange $cards 1 end] {
        set words [regexp -all -inline {\S+} [lindex $card 1]]
        if {![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        set model [lindex [lsearch -all -inline -not $words *=*] end]
        if {[string match [dict get $prefixes hd]* $model] && $model ni $done && $model ne $cell} {
            lappend done $model
            append result [spice_netlist $model done]
        }
    }
    foreach card $cards {
        append result [lindex $card 1] \n
    }
    return $result
}

proc elrig::kit::cdl_netlist {cell} {
    lassign [subckt_cards $cell] path cards
    set result ""
    foreach card $cards {
        lassign $card line text
        set words [regexp -all -inline {\S+} $text]
        set first [lindex $words 0]
        if {[string match -nocase {.subckt} $first] || [string match -nocase {.ends} $first]} {
            append result $text \n
        } elseif {[string match -nocase {\*.pininfo} $first]} {
            continue
        } elseif {[string index $first 0] eq "*"} {
            append result $text \n
        } elseif {[string match -nocase m* $first]} {
            append result [transistor_card $words $path $line] \n
        } else {
            elrig::fail KIT "$path line $line: cannot convert card $first of $cell"
        }
    }
    return $result
}

proc elrig::kit::transistor_card {words path line} {
    variable kept_parameters
    lassign $words name drain gate source bulk model
    if {[llength $words] < 6 || [string first = $model] >= 0} {
        elrig::fail KIT "$path line $line: transistor $name is garbled"
    }
    if {![regexp {^(special_)?[np]fet_\w+$} $model]} {
        elrig::fail KIT "$path line $line: transistor $name has unknown model $model"
    }
    set card [list X$name $drain $gate $source $bulk sky130_fd_pr__$model]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([^=]+)=(.+)$} $word - key value]} {
            elrig::fail KIT "$path line $line: transistor $name has a stray word '$word'"
        }
        if {[string tolower $key] in $kept_parameters} {
            lappend card $word
        }
    }
    return [join $card " "]
}

# ==============================================================================
# Layout
# ==============================================================================

# Stages between the inputs and the outputs: 1 when every transistor on an
# output has its gate on an input pin, else 2.
proc elrig::kit::stages {cell} {
    set function [function $cell]
    set inputs  [dict get $function inputs]
    set outputs [dict keys [dict get $function outputs]]
    set found 0
    foreach line [split [netlist $cell] \n] {
        set words [split [string trim $line]]
        if {![string match -nocase {[xm]*} [lindex $words 0]] || [llength $words] < 5} {
            continue
        }
        lassign $words - drain gate source
        if {$drain ni $outputs && $source ni $outputs} {
            continue
        }
        set found 1
        if {$gate ni $inputs} {
            return 2
        }
    }
    if {!$found} {
        elrig::fail KIT "$cell: no transistor of its netlist drives [join $outputs {, }]"
    }
    return 1
}

proc elrig::kit::macros {library} {
    set text [kit_text [source_file $library lef]]
    return [lmap {- name} [regexp -all -inline -line {^MACRO[ \t]+(\S+)} $text] {set name}]
}

proc elrig::kit::area {cell} {
    set path [source_file [library $cell] lef]
    set text [kit_text $path]
    if {![regexp -line -indices "^MACRO\[ \t\]+$cell\[ \t\]*\$" $text match]} {
        elrig::fail KIT "$cell is not in $path"
    }
    set start [lindex $match 0]
    if {![regexp -line -indices -start $start "^END\[ \t\]+$cell\[ \t\]*\$" $text match]} {
        elrig::fail KIT "$path line [line_of $text $start]: MACRO $cell has no END"
    }
    set block [string range $text $start [lindex $match 1]]
    if {![regexp {\mSIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $block - width height]
            || ![string is double -strict $width] || ![string is double -strict $height]} {
        elrig::fail KIT "$path line [line_of $text $start]: MACRO $cell has no readable SIZE"
    }
    return [number [expr {$width * $height}]]
}

# ==============================================================================
# Function
# ==============================================================================

namespace eval elrig::kit {
    variable gates {and nand or nor xor xnor not buf}
    variable defined {FUNCTIONAL}
}

# Picks the non-power functional branch of every `ifdef; inactive text keeps
# only its newlines, so line numbers still match the file.
proc elrig::kit::verilog_active {library} {
    variable actives
    variable modules
    variable defined
    if {[info exists actives($library)]} {
        return $actives($library)
    }
    set path [source_file $library verilog]
    set text [kit_text $path]

    set defines {}
    foreach name $defined {
        dict set defines $name 1
    }
    set active 1
    set stack {}
    set result ""
    set from 0

    # Directives
    set pattern {^[ \t]*`(ifdef|ifndef|elsif|else|endif|define|undef)\M[ \t]*(\w*)[^\n]*}
    foreach {span kind_span name_span} [regexp -all -inline -indices -line $pattern $text] {
        set kind [string range $text {*}$kind_span]
        set name [string range $text {*}$name_span]
        set chunk [string range $text $from [expr {[lindex $span 0] - 1}]]
        if {$active} {
            append result $chunk
        } else {
            append result [string repeat \n [regexp -all {\n} $chunk]]
        }
        set from [expr {[lindex $span 1] + 1}]

        switch -- $kind {
            ifdef - ifndef {
                set holds [dict exists $defines $name]
                if {$kind eq "ifndef"} {
                    set holds [expr {!$holds}]
                }
                lappend stack [list $active $holds]
                set active [expr {$active && $holds}]
            }
            elsif - else {
                if {![llength $stack]} {
                    set line [line_of $text [lindex $span 0]]
                    elrig::fail KIT "$path line $line: `$kind without `ifdef"
                }
                lassign [lindex $stack end] outer taken
                set holds [expr {$kind eq "else" || [dict exists $defines $name]}]
                set active [expr {$outer && !$taken && $holds}]
                lset stack end 1 [expr {$taken || $holds}]
            }
            endif {
                if {![llength $stack]} {
                    set line [line_of $text [lindex $span 0]]
                    elrig::fail KIT "$path line $line: `endif without `ifdef"
                }
                set active [lindex $stack end 0]
                set stack [lrange $stack 0 end-1]
            }
            define {
                if {$active} {
                    dict set defines $name 1
                }
            }
            undef {
                if {$active} {
                    dict unset defines $name
                }
            }
        }
    }
    if {[llength $stack]} {
        elrig::fail KIT "$path: `ifdef left open at the end"
    }
    append result [string range $text $from end]
    set actives($library) $result

    # Module index
    set modules($library) {}
    foreach {span name_span} [regexp -all -inline -indices {\mmodule\s+([\w$]+)} $result] {
        dict lappend modules($library) [string range $result {*}$name_span] [lindex $span 0]
    }
    return $result
}

proc elrig::kit::verilog_module {library name} {
    variable modules
    set text [verilog_active $library]
    if {![dict exists $modules($library) $name]} {
        return {}
    }
    set start [lindex [dict get $modules($library) $name] 0]
    if {[llength [dict get $modules($library) $name]] > 1} {
        elrig::fail KIT "[verilog_place $library $start 0]: module $name is defined twice"
    }
    if {![regexp -indices -start $start {\mendmodule\M} $text close]} {
        elrig::fail KIT "[verilog_place $library $start 0]: module $name has no endmodule"
    }
    set body [string range $text $start [expr {[lindex $close 0] - 1}]]
    regsub -all {//[^\n]*} $body {} body
    regsub -all {`\w+} $body {} body
    try {
        set body [blank_comments $body]
    } trap {ELRIG COMMENT} {offset} {
        set line [line_of $body $offset]
        elrig::fail KIT "[verilog_place $library $start $line]: comment is never closed"
    }

    # Header
    set open [string first ( $body]
    set close [string first ) $body $open]
    set ports {}
    set directions {}
    foreach entry [split [string range $body [expr {$open + 1}] [expr {$close - 1}]] ,] {
        set words [regexp -all -inline {\S+} $entry]
        if {![llength $words]} {
            continue
        }
        lappend ports [lindex $words end]
        if {[lindex $words 0] in {input output}} {
            dict set directions [lindex $words end] [lindex $words 0]
        }
    }
    set semicolon [string first ";" $body $close]

    # Statements and their lines
    set statements {}
    set from [expr {$semicolon + 1}]
    while {[set semicolon [string first ";" $body $from]] >= 0} {
        set chunk [string range $body $from $semicolon]
        set lead [string length [regexp -inline {^\s*} $chunk]]
        set line [line_of $body [expr {$from + $lead}]]
        set statement [string trim [regsub -all {\s+} [string range $chunk 0 end-1] " "]]
        if {$statement ne ""} {
            lappend statements [list $line $statement]
        }
        set from [expr {$semicolon + 1}]
    }
    if {[string trim [string range $body $from end]] ne ""} {
        elrig::fail KIT "[verilog_place $library $start 1]: module $name ends without ';'"
    }
    return [list $start $ports $directions $statements]
}

proc elrig::kit::verilog_place {library start line} {
    set text [verilog_active $library]
    return "[source_file $library verilog] line [expr {[line_of $text $start] + $line - 1}]"
}

# Trees: {var NAME}, {const 0|1}, {not T}, {and T ...}, {or T ...},
# {xor T ...}, {mux S A0 A1}.
proc elrig::kit::module_trees {library name {depth 0}} {
    if {$depth > 8} {
        elrig::fail KIT "module $name nests too deep"
    }
    set module [verilog_module $library $name]
    if {$module eq ""} {
        elrig::fail KIT "module $name is not in [source_file $library verilog]"
    }
    lassign $module start ports directions statements
    set where [list $library $start]

    # Declarations and instances
    set drivers {}
    foreach statement $statements {
        lassign $statement at text
        if {[regexp {^(input|output)\s+(.*)$} $text - direction names]} {
            foreach port [split $names ,] {
                dict set directions [string trim $port] $direction
            }
            continue
        }
        if {[regexp {^(wire|supply0|supply1|tri|reg)\M} $text]} {
            continue
        }
        set pattern {^([A-Za-z_][\w$]*)\s+(?:[A-Za-z_][\w$]*\s*)?\((.*)\)$}
        if {![regexp $pattern $text - type arguments]} {
            elrig::fail KIT "[verilog_place $library $start $at]: cannot read statement '$text'"
        }
        set kind [instance_kind $library $type]
        if {$kind eq ""} {
            elrig::fail KIT "[verilog_place $library $start $at]: unknown primitive $type"
        }
        if {$kind eq "module"} {
            set submodule [module_trees $library $type [expr {$depth + 1}]]
            set connections [module_connections $arguments [dict get $submodule ports]]
            dict for {output tree} [dict get $submodule outputs] {
                if {[dict exists $connections $output]} {
                    dict set drivers [dict get $connections $output] \
                        [list submodule $tree $connections $at]
                }
            }
            continue
        }
        set nets [lmap net [split $arguments ,] {string trim $net}]
        if {$kind in {buf not}} {
            set outputs [lrange $nets 0 end-1]
            set inputs [lrange $nets end end]
        } else {
            set outputs [lrange $nets 0 0]
            set inputs [lrange $nets 1 end]
        }
        if {![llength $outputs] || ![llength $inputs] || "" in $nets} {
            elrig::fail KIT "[verilog_place $library $start $at]: $type has a bad port list"
        }
        if {$kind eq "mux" && [llength $inputs] != 3} {
            elrig::fail KIT "[verilog_place $library $start $at]: $type takes (X, A0, A1, S)"
        }
        foreach output $outputs {
            if {[dict exists $drivers $output]} {
                elrig::fail KIT "[verilog_place $library $start $at]: net $output has two drivers"
            }
            dict set drivers $output [list $kind $inputs $at $type]
        }
    }

    # Trees of the outputs
    set inputs {}
    set outputs {}
    foreach port $ports {
        if {![dict exists $directions $port]} {
            elrig::fail KIT "[verilog_place $library $start 1]: port $port has no direction"
        }
        if {[dict get $directions $port] eq "input"} {
            lappend inputs $port
        }
    }
    foreach port $ports {
        if {[dict get $directions $port] eq "output"} {
            dict set outputs $port [net_tree $port $drivers $inputs {} $where]
        }
    }
    return [dict create ports $ports inputs $inputs outputs $outputs]
}

proc elrig::kit::instance_kind {library type} {
    variable gates
    variable prefixes
    set prefix [dict get $prefixes $library]
    if {$type in $gates} {
        return $type
    }
    switch -glob -- $type {
        *__udp_mux_2to1   {return mux}
        *__udp_mux_2to1_N {return mux_n}
        *__udp_pwrgood*   {return pass}
    }
    if {[string match $prefix* $type] && ![string match *__udp_* $type]
            && [verilog_module $library $type] ne ""} {
        return module
    }
    return ""
}

proc elrig::kit::module_connections {arguments ports} {
    set result {}
    if {[string match .* [string trim $arguments]]} {
        foreach {- port net} [regexp -all -inline {\.(\w+)\s*\(([^)]*)\)} $arguments] {
            dict set result $port [string trim $net]
        }
    } else {
        foreach port $ports net [split $arguments ,] {
            dict set result $port [string trim $net]
        }
    }
    return $result
}

proc elrig::kit::net_tree {net drivers inputs visiting where} {
    if {$net in $inputs} {
        return [list var $net]
    }
    if {[regexp {^1'b([01])$} $net - bit]} {
        return [list const $bit]
    }
    if {![dict exists $drivers $net]} {
        elrig::fail KIT "[verilog_place {*}$where 1]: net $net has no driver"
    }
    if {$net in $visiting} {
        elrig::fail KIT "[verilog_place {*}$where 1]: net $net closes a loop"
    }
    lappend visiting $net
    set driver [dict get $drivers $net]
    lassign $driver kind arguments at

    if {$kind eq "submodule"} {
        lassign $driver - tree connections
        return [substitute $tree $connections $drivers $inputs $visiting $where]
    }
    set children [lmap input $arguments {net_tree $input $drivers $inputs $visiting $where}]
    switch -- $kind {
        buf   {return [lindex $children 0]}
        pass  {return [lindex $children 0]}
        not   {return [list not [lindex $children 0]]}
        and   {return [list and {*}$children]}
        or    {return [list or {*}$children]}
        xor   {return [list xor {*}$children]}
        nand  {return [list not [list and {*}$children]]}
        nor   {return [list not [list or {*}$children]]}
        xnor  {return [list not [list xor {*}$children]]}
        mux   {return [list mux {*}[lmap i {2 0 1} {lindex $children $i}]]}
        mux_n {return [list not [list mux {*}[lmap i {2 0 1} {lindex $children $i}]]]}
    }
}

proc elrig::kit::substitute {tree connections drivers inputs visiting where} {
    if {[lindex $tree 0] eq "var"} {
        set port [lindex $tree 1]
        if {![dict exists $connections $port]} {
            elrig::fail KIT "[verilog_place {*}$where 1]: submodule input $port is not connected"
        }
        return [net_tree [dict get $connections $port] $drivers $inputs $visiting $where]
    }
    if {[lindex $tree 0] eq "const"} {
        return $tree
    }
    return [list [lindex $tree 0] {*}[lmap child [lrange $tree 1 end] {
        substitute $child $connections $drivers $inputs $visiting $where
    }]]
}

proc elrig::kit::tcl_form {tree} {
    set operands [lrange $tree 1 end]
    switch -- [lindex $tree 0] {
        var   {return "\$[lindex $tree 1]"}
        const {return [lindex $tree 1]}
        not   {return "![tcl_operand [lindex $operands 0]]"}
        and   {return [join [lmap operand $operands {tcl_operand $operand}] " && "]}
        or    {return [join [lmap operand $operands {tcl_operand $operand}] " || "]}
        xor   {return [join [lmap operand $operands {tcl_operand $operand}] " ^ "]}
        mux   {
            lassign [lmap operand $operands {tcl_operand $operand}] select low high
            return "$select ? $high : $low"
        }
    }
}

proc elrig::kit::tcl_operand {tree} {
    if {[lindex $tree 0] in {var const not}} {
        return [tcl_form $tree]
    }
    return "([tcl_form $tree])"
}

proc elrig::kit::liberty_form {tree} {
    set operands [lrange $tree 1 end]
    switch -- [lindex $tree 0] {
        var   {return [lindex $tree 1]}
        const {return [lindex $tree 1]}
        not   {return "![liberty_operand [lindex $operands 0]]"}
        and   {return [join [lmap operand $operands {liberty_operand $operand}] &]}
        or    {return [join [lmap operand $operands {liberty_operand $operand}] |]}
        xor   {return [join [lmap operand $operands {liberty_operand $operand}] ^]}
        mux   {
            lassign [lmap operand $operands {liberty_operand $operand}] select low high
            return "($select&$high)|(!$select&$low)"
        }
    }
}

proc elrig::kit::liberty_operand {tree} {
    if {[lindex $tree 0] in {var const not}} {
        return [liberty_form $tree]
    }
    return "([liberty_form $tree])"
}

proc elrig::kit::function {cell} {
    variable functions
    if {[info exists functions($cell)]} {
        return $functions($cell)
    }
    set library [library $cell]
    set name $cell
    if {[verilog_module $library $name] eq ""} {
        regsub {_[0-9]+$} $cell "" name
        if {$name eq $cell || [verilog_module $library $name] eq ""} {
            elrig::fail KIT "$cell is not in the functional view of [source_file $library verilog]"
        }
    }
    set trees [module_trees $library $name]
    set outputs {}
    dict for {output tree} [dict get $trees outputs] {
        dict set outputs $output [dict create expr [tcl_form $tree] liberty [liberty_form $tree]]
    }
    set result [dict create inputs [dict get $trees inputs] outputs $outputs]
    set functions($cell) $result
    return $result
}

# ==============================================================================
# Arcs
# ==============================================================================

proc elrig::kit::arcs {cell} {
    set function [function $cell]
    set inputs [dict get $function inputs]

    # Inputs in port order
    set order {}
    foreach port [ports $cell] {
        if {$port in $inputs} {
            lappend order $port
        }
    }
    foreach input $inputs {
        if {$input ni $order} {
            lappend order $input
        }
    }

    set arcs {}
    foreach related $order {
        set others [lsearch -all -inline -exact -not $order $related]
        set size [llength $others]
        dict for {output forms} [dict get $function outputs] {
            set lambda [list $inputs [list expr [dict get $forms expr]]]

            # States where the output toggles
            set states {}
            for {set code 0} {$code < (1 << $size)} {incr code} {
                set side {}
                set shift $size
                foreach other $others {
                    dict set side $other [expr {($code >> [incr shift -1]) & 1}]
                }
                set values [dict merge $side [list $related 0]]
                set low [apply $lambda {*}[lmap input $inputs {dict get $values $input}]]
                dict set values $related 1
                set high [apply $lambda {*}[lmap input $inputs {dict get $values $input}]]
                if {!$low != !$high} {
                    lappend states [dict create side $side follows [expr {$high ? 1 : 0}]]
                }
            }
            if {![llength $states]} {
                continue
            }

            # Sense
            set follows [lmap state $states {dict get $state follows}]
            if {0 ni $follows} {
                set sense positive_unate
            } elseif {1 ni $follows} {
                set sense negative_unate
            } else {
                set sense non_unate
            }
            lappend arcs [dict create related $related output $output sense $sense states $states]
        }
    }
    return $arcs
}
