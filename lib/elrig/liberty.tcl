# ------------------------------------------------------------------------------
# liberty.tcl: Liberty writer and table reader for elrig libraries
# ------------------------------------------------------------------------------

namespace eval elrig::liberty {
    variable table_order {cell_rise rise_transition cell_fall fall_transition}
    variable transitions {rise_transition fall_transition}
    variable senses      {positive_unate negative_unate non_unate}

    # Supply ports: name -> pg_type, related bias pin
    variable supplies {
        VGND {primary_ground VNB}
        VNB  {pwell          {}}
        VPB  {nwell          {}}
        VPWR {primary_power  VPB}
    }

    variable header_units {
        time_unit
        voltage_unit
        current_unit
        pulling_resistance_unit
        leakage_power_unit
    }
    variable header_numbers {
        input_threshold_pct_rise
        input_threshold_pct_fall
        output_threshold_pct_rise
        output_threshold_pct_fall
        slew_lower_threshold_pct_rise
        slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise
        slew_upper_threshold_pct_fall
        slew_derate_from_library
        nom_process
        nom_voltage
        nom_temperature
        default_max_transition
    }
}

# ==============================================================================
# Numbers and units
# ==============================================================================

proc elrig::liberty::finite {value} {
    return [expr {[string is double -strict $value]
                  && ![catch {expr {abs(double($value)) < Inf}} bounded] && $bounded}]
}

proc elrig::liberty::number {value} {
    if {![finite $value]} {
        elrig::fail LIBERTY "liberty number: not a finite number: '$value'"
    }
    set text [format %.6f $value]
    if {$text eq "-0.000000"} {
        return 0.000000
    }
    return $text
}

# Header numbers keep ten digits and a decimal point, as the kit writes them.
proc elrig::liberty::plain {value} {
    set text [format %.10g $value]
    if {![regexp {[.eE]} $text]} {
        append text .0
    }
    return $text
}

# Internal units per library unit: ps per time unit, fF per load unit, kohm
# per resistance unit.
proc elrig::liberty::scale {kind header} {
    switch -- $kind {
        time {
            set scales $elrig::kit::time_scales
            set field  time_unit
        }
        capacitance {
            set scales $elrig::kit::capacitance_scales
            set field  capacitive_load_unit
        }
        resistance {
            set scales {ohm 0.001 kohm 1.0}
            set field  pulling_resistance_unit
        }
        default {
            elrig::fail LIBERTY "liberty units: unknown kind '$kind' (known: time, capacitance, resistance)"
        }
    }
    if {![dict exists $header $field]} {
        elrig::fail LIBERTY "liberty units: header has no $field"
    }
    set unit [join [dict get $header $field] ""]
    if {![regexp {^([0-9]*\.?[0-9]+)\s*([A-Za-z]+)$} $unit - amount name]
            || ![dict exists $scales [string tolower $name]] || $amount <= 0} {
        elrig::fail LIBERTY "liberty units: unknown $field '[dict get $header $field]'"
    }
    return [expr {$amount * [dict get $scales [string tolower $name]]}]
}

proc elrig::liberty::to_library {kind value header} {
    if {![finite $value]} {
        elrig::fail LIBERTY "liberty units: $kind is not a finite number: '$value'"
    }
    return [elrig::kit::number [expr {double($value) / [scale $kind $header]}]]
}

# Both directions round to ten digits as the kit reader does, so that
# from_library equals what read_tables returns for a written number.
proc elrig::liberty::from_library {kind value header} {
    if {![finite $value]} {
        elrig::fail LIBERTY "liberty units: $kind is not a finite number: '$value'"
    }
    return [elrig::kit::number [expr {$value * [scale $kind $header]}]]
}

# The value a reader of the written file sees: formatted in library units
# and read back.
proc elrig::liberty::round_trip {kind value header} {
    return [from_library $kind [number [to_library $kind $value $header]] $header]
}

# Delay model and units, as the shipped header gives them.
proc elrig::liberty::unit_lines {header} {
    variable header_units
    set lines [list "    delay_model : \"[dict get $header delay_model]\";"]
    foreach field $header_units {
        lappend lines "    $field : \"[dict get $header $field]\";"
    }
    lassign [dict get $header capacitive_load_unit] amount unit
    lappend lines "    capacitive_load_unit([plain $amount], \"$unit\");"
    return $lines
}

# ==============================================================================
# Record checks
# ==============================================================================

proc elrig::liberty::field {record key context} {
    if {[catch {dict exists $record $key} present]} {
        elrig::fail LIBERTY "liberty write: $context is not a dict"
    }
    if {!$present} {
        elrig::fail LIBERTY "liberty write: $context has no $key"
    }
    return [dict get $record $key]
}

proc elrig::liberty::value {kind value header context} {
    if {![finite $value]} {
        elrig::fail LIBERTY "liberty write: $context is not a finite number: '$value'"
    }
    return [number [to_library $kind $value $header]]
}

proc elrig::liberty::pin_name {name context} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        elrig::fail LIBERTY "liberty write: $context has a bad pin name '$name'"
    }
    return $name
}

# Check the rounded text rather than the value: two points that round to the
# same six digits would reach the reader as a repeated index.
proc elrig::liberty::index {kind points header context} {
    if {[catch {llength $points} size] || $size == 0} {
        elrig::fail LIBERTY "liberty write: $context is empty or not a list"
    }
    set result {}
    set i 0
    foreach point $points {
        set text [value $kind $point $header "$context point $i"]
        if {$kind eq "time" && $text <= 0} {
            elrig::fail LIBERTY "liberty write: $context point $i is a transition that is not\
                positive: $text"
        }
        if {$kind eq "capacitance" && $text < 0} {
            elrig::fail LIBERTY "liberty write: $context point $i is a negative load: $text"
        }
        if {$i > 0 && $text <= [lindex $result end]} {
            elrig::fail LIBERTY "liberty write: $context is not strictly increasing at point $i\
                ([lindex $result end] then $text)"
        }
        lappend result $text
        incr i
    }
    return $result
}

proc elrig::liberty::table {name rows index_1 index_2 header context} {
    variable transitions
    set size_1 [llength $index_1]
    set size_2 [llength $index_2]
    if {[catch {llength $rows} count]} {
        elrig::fail LIBERTY "liberty write: $context $name is not a list of rows"
    }
    if {$count != $size_1} {
        elrig::fail LIBERTY "liberty write: $context $name has $count rows for the $size_1\
            points of index_1"
    }
    set result {}
    set i 0
    foreach row $rows {
        if {[catch {llength $row} width] || $width != $size_2} {
            elrig::fail LIBERTY "liberty write: $context $name row $i does not hold the $size_2\
                points of index_2: $row"
        }
        set written {}
        set j 0
        foreach entry $row {
            set text [value time $entry $header "$context $name entry ($i, $j)"]
            if {$name in $transitions && $text <= 0} {
                elrig::fail LIBERTY "liberty write: $context $name entry ($i, $j) is a transition\
                    that is not positive: $text"
            }
            lappend written $text
            incr j
        }
        lappend result $written
        incr i
    }
    return $result
}

proc elrig::liberty::check_arc {arc inputs header cell output} {
    variable table_order
    variable senses
    set context "$cell arc ? -> $output"
    set related [field $arc related_pin $context]
    set context "$cell arc $related -> $output"
    if {$related ni $inputs} {
        elrig::fail LIBERTY "liberty write: $context has related_pin $related, which is\
            not an input of the cell"
    }
    set sense [field $arc timing_sense $context]
    if {$sense ni $senses} {
        elrig::fail LIBERTY "liberty write: $context has unknown timing_sense '$sense'"
    }
    if {[dict exists $arc timing_type] && [dict get $arc timing_type] ne "combinational"} {
        elrig::fail LIBERTY "liberty write: $context has timing_type\
            [dict get $arc timing_type]; only combinational arcs are written"
    }

    set index_1 [index time        [field $arc index_1 $context] $header "$context index_1"]
    set index_2 [index capacitance [field $arc index_2 $context] $header "$context index_2"]
    set result [dict create related_pin $related timing_sense $sense \
        index_1 $index_1 index_2 $index_2]
    foreach name $table_order {
        set rows [field $arc $name $context]
        dict set result $name [table $name $rows $index_1 $index_2 $header $context]
    }
    return $result
}

proc elrig::liberty::check_cell {library cell header position} {
    variable supplies
    set context "cell record $position"
    set name [field $cell name $context]
    if {[catch {elrig::kit::library $name} owner] || $owner ne $library} {
        elrig::fail LIBERTY "liberty write: $context: $name is not a cell of the $library library"
    }
    set context $name
    set ports [elrig::kit::ports $name]

    # Area
    set area [field $cell area $context]
    if {![finite $area] || $area <= 0} {
        elrig::fail LIBERTY "liberty write: $context area is not a finite positive number: '$area'"
    }
    set result [dict create name $name area [plain $area] ports $ports inputs {} outputs {}]

    # Inputs
    set inputs [field $cell inputs $context]
    if {[catch {dict size $inputs}]} {
        elrig::fail LIBERTY "liberty write: $context inputs is not a dict"
    }
    foreach pin [lsort [dict keys $inputs]] {
        set where "$context input [pin_name $pin $context]"
        set record [dict get $inputs $pin]
        set written {}
        foreach key {capacitance rise_capacitance fall_capacitance} {
            set text [value capacitance [field $record $key $where] $header "$where $key"]
            if {$text < 0} {
                elrig::fail LIBERTY "liberty write: $where $key is negative: $text"
            }
            dict set written $key $text
        }
        dict set result inputs $pin $written
    }

    # Outputs
    set outputs [field $cell outputs $context]
    if {[catch {dict size $outputs}]} {
        elrig::fail LIBERTY "liberty write: $context outputs is not a dict"
    }
    foreach pin [lsort [dict keys $outputs]] {
        set where "$context output [pin_name $pin $context]"
        if {[dict exists $inputs $pin]} {
            elrig::fail LIBERTY "liberty write: $where is also an input"
        }
        set record [dict get $outputs $pin]
        set function [field $record function $where]
        if {$function eq "" || [regexp {["\\\n]} $function]} {
            elrig::fail LIBERTY "liberty write: $where has a bad function '$function'"
        }
        set load [value capacitance [field $record max_capacitance $where] $header \
            "$where max_capacitance"]
        if {$load <= 0} {
            elrig::fail LIBERTY "liberty write: $where max_capacitance is not positive: $load"
        }
        set arcs [field $record timing $where]
        if {[catch {llength $arcs}]} {
            elrig::fail LIBERTY "liberty write: $where timing is not a list"
        }
        set timing [lmap arc $arcs {check_arc $arc [dict keys $inputs] $header $name $pin}]
        dict set result outputs $pin [dict create function $function max_capacitance $load \
            timing $timing]
    }

    # Pins against the netlist ports
    set pins [concat [dict keys $inputs] [dict keys $outputs]]
    foreach pin $pins {
        if {$pin ni $ports} {
            elrig::fail LIBERTY "liberty write: $context pin $pin is not a port of the cell\
                ($ports)"
        }
    }
    foreach port $ports {
        if {![dict exists $supplies $port] && $port ni $pins} {
            elrig::fail LIBERTY "liberty write: $context has no record for port $port"
        }
    }
    return $result
}

# ==============================================================================
# Writer
# ==============================================================================

proc elrig::liberty::shape {arc} {
    return [list [llength [dict get $arc index_1]] [llength [dict get $arc index_2]]]
}

proc elrig::liberty::template_name {shape} {
    return elrig_delay_[join $shape x]
}

proc elrig::liberty::header_lines {name header templates command} {
    variable header_numbers

    # Comment block
    set shipped [dict get $header library]
    set command [string map {*/ {* /} \n { } \r { }} $command]
    set lines [list \
        /* \
        " * $name" \
        " * Generated by elrig from its own ngspice runs; the header repeats the values" \
        " * of the shipped $shipped library." \
        " * Command: $command" \
        " * Do not edit this file by hand: rerun the command to rebuild it." \
        " */" \
        "library (\"$name\") \{"]

    # Units
    lappend lines {*}[unit_lines $header]

    # Thresholds and nominal values
    foreach field $header_numbers {
        lappend lines "    $field : [plain [dict get $header $field]];"
    }

    # Operating conditions
    dict for {condition values} [dict get $header operating_conditions] {
        lappend lines "    operating_conditions (\"$condition\") \{"
        foreach field {voltage process temperature} {
            lappend lines "        $field : [plain [dict get $values $field]];"
        }
        lappend lines "        tree_type : \"[dict get $values tree_type]\";" "    \}"
    }
    set default [dict get $header default_operating_conditions]
    lappend lines "    default_operating_conditions : \"$default\";"
    dict for {rail voltage} [dict get $header voltage_map] {
        lappend lines "    voltage_map(\"$rail\", [plain $voltage]);"
    }

    # Templates
    foreach shape $templates {
        lappend lines "    lu_table_template (\"[template_name $shape]\") \{" \
            "        variable_1 : \"input_net_transition\";" \
            "        variable_2 : \"total_output_net_capacitance\";"
        foreach size $shape axis {1 2} {
            set points {}
            for {set i 1} {$i <= $size} {incr i} {
                lappend points [number $i]
            }
            lappend lines "        index_$axis\(\"[join $points {, }]\");"
        }
        lappend lines "    \}"
    }
    return $lines
}

proc elrig::liberty::cell_lines {cell} {
    variable supplies
    variable table_order
    set ports [dict get $cell ports]
    set lines [list "" \
        "    cell (\"[dict get $cell name]\") \{" \
        "        area : [dict get $cell area];"]

    # Supply pins
    set rails {}
    foreach {port values} $supplies {
        if {$port ni $ports} {
            continue
        }
        lassign $values type bias
        lappend lines "        pg_pin (\"$port\") \{" "            pg_type : \"$type\";"
        if {$bias ne "" && $bias in $ports} {
            lappend lines "            related_bias_pin : \"$bias\";"
        }
        lappend lines "            voltage_name : \"$port\";" "        \}"
        lappend rails $port
    }
    set related {}
    foreach {port attribute} {VPWR related_power_pin VGND related_ground_pin} {
        if {$port in $rails} {
            lappend related "            $attribute : \"$port\";"
        }
    }

    # Input pins
    dict for {pin values} [dict get $cell inputs] {
        lappend lines "        pin (\"$pin\") \{" "            direction : \"input\";"
        dict for {key text} $values {
            lappend lines "            $key : $text;"
        }
        lappend lines {*}$related "        \}"
    }

    # Output pins
    dict for {pin values} [dict get $cell outputs] {
        lappend lines "        pin (\"$pin\") \{" \
            "            direction : \"output\";" \
            "            function : \"[dict get $values function]\";" \
            "            max_capacitance : [dict get $values max_capacitance];" \
            {*}$related
        foreach arc [dict get $values timing] {
            lappend lines "            timing () \{" \
                "                related_pin : \"[dict get $arc related_pin]\";" \
                "                timing_sense : \"[dict get $arc timing_sense]\";" \
                "                timing_type : \"combinational\";"
            foreach name $table_order {
                lappend lines {*}[table_lines $name [template_name [shape $arc]] $arc]
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return $lines
}

proc elrig::liberty::table_lines {name template arc} {
    set pad [string repeat " " 16]
    set lines [list "$pad$name (\"$template\") \{"]
    foreach axis {index_1 index_2} {
        lappend lines "$pad    $axis\(\"[join [dict get $arc $axis] {, }]\");"
    }
    set lead "$pad    values("
    set gap [string repeat " " [string length $lead]]
    set rows [lmap row [dict get $arc $name] {string cat \" [join $row {, }] \"}]
    lappend lines "$lead[join $rows ", \\\n$gap"]);" "$pad\}"
    return $lines
}

proc elrig::liberty::write {library corner cells path {command bin/elrig}} {
    set header [elrig::kit::header $library $corner]
    set name elrig_${library}__$corner
    if {[catch {llength $cells} count] || $count == 0} {
        elrig::fail LIBERTY "liberty write: $name has no cells"
    }

    # Checked cells
    set checked {}
    set position 0
    foreach cell $cells {
        set record [check_cell $library $cell $header $position]
        set cell_name [dict get $record name]
        if {[dict exists $checked $cell_name]} {
            elrig::fail LIBERTY "liberty write: $cell_name is given twice"
        }
        dict set checked $cell_name $record
        incr position
    }

    # Table shapes
    set shapes {}
    dict for {cell_name record} $checked {
        dict for {pin values} [dict get $record outputs] {
            foreach arc [dict get $values timing] {
                lappend shapes [shape $arc]
            }
        }
    }
    set shapes [lsort -integer -index 0 [lsort -integer -index 1 [lsort -unique $shapes]]]

    # Text
    set lines [header_lines $name $header $shapes $command]
    foreach cell_name [lsort [dict keys $checked]] {
        lappend lines {*}[cell_lines [dict get $checked $cell_name]]
    }
    lappend lines "\}"
    elrig::write_text $path [join $lines \n]\n
    return $path
}

# ==============================================================================
# Reader
# ==============================================================================

proc elrig::liberty::read_tables {path} {
    set text [elrig::read_text $path]
    set items [elrig::kit::read_liberty $text $path]
    set library [lsearch -inline -index 1 $items library]
    if {$library eq "" || [lindex $library 0] ne "group"} {
        elrig::fail LIBERTY "$path: no library group"
    }
    set body [lindex $library 3]

    # Units and templates
    set header [dict create templates {}]
    foreach item $body {
        lassign $item kind name arguments inner
        if {$kind eq "attribute" && $name eq "time_unit"} {
            dict set header time_unit [lindex $arguments 0]
        } elseif {$kind eq "complex" && $name eq "capacitive_load_unit"} {
            dict set header capacitive_load_unit $arguments
        } elseif {$kind eq "group" && $name eq "lu_table_template"} {
            set template {}
            foreach entry $inner {
                dict set template [lindex $entry 1] [join [lindex $entry 2]]
            }
            dict set header templates [lindex $arguments 0] $template
        }
    }
    set scales [dict create time [scale time $header] capacitance [scale capacitance $header]]

    # Cells
    set cells {}
    foreach item $body {
        lassign $item kind name arguments inner line
        if {$kind ne "group" || $name ne "cell"} {
            continue
        }
        set cell [lindex $arguments 0]
        set result [dict create area {} inputs {} outputs {}]
        foreach entry $inner {
            lassign $entry kind name arguments pin_body
            if {$kind eq "attribute" && $name eq "area"} {
                set area [lindex $arguments 0]
                if {![finite $area]} {
                    elrig::fail LIBERTY "$path: cell $cell area is not a number: '$area'"
                }
                dict set result area [elrig::kit::number $area]
            }
            if {$kind ne "group" || $name ne "pin"} {
                continue
            }
            set pin [lindex $arguments 0]
            set attributes {}
            set timing {}
            foreach part $pin_body {
                lassign $part kind name arguments
                if {$kind eq "attribute"} {
                    dict set attributes $name [lindex $arguments 0]
                } elseif {$kind eq "group" && $name eq "timing"} {
                    set arc [elrig::kit::timing_group $part $header $scales]
                    lappend timing [arc_tables $arc $path [lindex $part 4]]
                }
            }
            if {![dict exists $attributes direction]} {
                continue
            }
            switch -- [dict get $attributes direction] {
                input {
                    set values {}
                    foreach key {capacitance rise_capacitance fall_capacitance} {
                        if {[dict exists $attributes $key]} {
                            dict set values $key \
                                [from_library capacitance [dict get $attributes $key] $header]
                        }
                    }
                    dict set result inputs $pin $values
                }
                output {
                    set values {}
                    if {[dict exists $attributes function]} {
                        dict set values function [dict get $attributes function]
                    }
                    if {[dict exists $attributes max_capacitance]} {
                        set load [dict get $attributes max_capacitance]
                        dict set values max_capacitance [from_library capacitance $load $header]
                    }
                    dict set values timing $timing
                    dict set result outputs $pin $values
                }
            }
        }
        dict set cells $cell $result
    }
    return [dict create cells $cells]
}

# The four tables share one pair of indices, as the writer gives them.
proc elrig::liberty::arc_tables {arc path line} {
    variable table_order
    set result {}
    foreach key {related_pin timing_sense timing_type when} {
        if {[dict get $arc $key] ne ""} {
            dict set result $key [dict get $arc $key]
        }
    }
    foreach name $table_order {
        if {![dict exists $arc $name]} {
            continue
        }
        set table [dict get $arc $name]
        foreach axis {index_1 index_2} {
            if {![dict exists $table $axis]} {
                continue
            }
            if {![dict exists $result $axis]} {
                dict set result $axis [dict get $table $axis]
            } elseif {[dict get $result $axis] ne [dict get $table $axis]} {
                elrig::fail LIBERTY "$path line $line: $name $axis differs from the other tables\
                    of its timing group"
            }
        }
        dict set result $name [dict get $table values]
    }
    return $result
}

# ==============================================================================
# Library command
# ==============================================================================

# Writes the arcs that passed check. An arc with no check result, or whose
# check missed, is left out and reported with its measured error.
proc elrig::library {args} {
    set options [options library {-library REQUIRED -corner tt_025C_1v80 -cells REQUIRED -out {}} $args]
    set library [dict get $options -library]
    set corner  [elrig::corner_option library [dict get $options -corner]]
    if {$library ni {hdll hd}} {
        fail USAGE "library: -library must be hdll or hd, got '$library'"
    }
    set cells [elrig::list_option library -cells [dict get $options -cells]]
    foreach cell $cells {
        if {[elrig::cell_option library $cell] ne $library} {
            fail USAGE "library: $cell is not a $library cell"
        }
    }
    set out [dict get $options -out]
    if {$out eq ""} {
        set out [file join [elrig::build lib $corner] elrig_${library}__$corner.lib]
        elrig::liberty::keep_cells $out $cells
    } else {
        elrig::output_option library -out $out
    }

    set records {}
    set lines {}
    set misses {}
    foreach cell $cells {
        lassign [elrig::liberty::cell_record $cell $library $corner] record left
        lappend misses {*}$left
        if {$record ne ""} {
            lappend records $record
        }
    }
    if {![llength $records]} {
        fail MISS "library: no arc of [join [dict get $options -cells] {, }] passed its check"
    }
    elrig::liberty::write $library $corner $records $out "bin/elrig library [join $args]"
    elrig::write_text [file rootname $out].misses [join $misses \n]
    lappend lines "wrote $out with [llength $records] cells"
    foreach miss $misses {
        lappend lines "  left out: $miss"
    }
    return [join $lines \n]
}

# The corner's written library is replaced only by one asked for every cell
# that it holds. A cell left out for a miss is listed with its reason, but a
# cell dropped from -cells would vanish without one.
proc elrig::liberty::keep_cells {path cells} {
    if {![file exists $path]} {
        return
    }
    if {[catch {dict keys [dict get [read_tables $path] cells]} written]} {
        elrig::fail INPUT "library: cannot read the cells of $path ([lindex [split $written \n] 0]):\
            remove it, or give -out FILE"
    }
    set lost [lmap cell $written {
        if {$cell in $cells} continue
        set cell
    }]
    if {[llength $lost]} {
        elrig::fail USAGE "library: $path holds [llength $written] cells and -cells leaves out [join $lost {, }]:\
            name them in -cells, or give -out FILE to write the smaller library elsewhere"
    }
}

# Why an arc is left out, or the empty string when it is written: its check
# missed, or it rests on a branch stopped at the cap of points and its check
# holds no added places.
proc elrig::liberty::arc_miss {cell corner related model result} {
    set capped [lmap branch [dict get $model branches] {
        if {[dict get $branch related] ne $related || [dict get $branch stop] ne "cap"} continue
        dict get $branch side
    }]
    if {[llength $capped] && ![dict exists $result added]} {
        return "$cell/$related/$corner: rests on [llength $capped] branch(es) stopped at the cap of points,\
            and its check has no added places"
    }
    if {[dict get $result pass]} {
        return ""
    }
    if {[dict exists $result added] && ![dict exists $result added worst]} {
        return "$cell/$related/$corner: rests on a branch stopped at the cap of points, and no added place\
            satisfies the unseen rule"
    }
    set part $result
    set label worst
    if {abs([dict get $result worst share]) <= 1.0} {
        set part [dict get $result added]
        set label "worst at the added places"
    }
    set worst [dict get $part worst]
    return [format "%s/%s/%s: %s %s of the bound (%s at %.1f ps, %.2f fF: table %.2f ps, ngspice %.2f ps)" \
        $cell $related $corner $label [elrig::check::share_text [dict get $worst share]] [dict get $worst figure] \
        [dict get $worst slew] [dict get $worst load] [dict get $worst table] [dict get $worst ngspice]]
}

# An arc that a fresh-seed score finds over the bound is left out like a
# miss of its check. A score without the arc leaves it out too.
proc elrig::liberty::score_miss {cell corner related score} {
    if {![dict exists $score arcs $related pass]} {
        return "$cell/$related/$corner: no result in the score of seed [dict get $score seed]"
    }
    if {[dict get $score arcs $related pass]} {
        return ""
    }
    set worst [dict get $score arcs $related worst]
    return [format "%s/%s/%s: worst %s of the bound in the score of seed %s at %s points (%s at %.1f ps, %.2f fF: table %.2f ps, ngspice %.2f ps)" \
        $cell $related $corner [elrig::check::share_text [dict get $worst share]] [dict get $score seed] [dict get $score unseen] \
        [dict get $worst figure] [dict get $worst slew] [dict get $worst load] [dict get $worst table] [dict get $worst ngspice]]
}

proc elrig::liberty::cell_record {cell library corner} {
    set model  [elrig::predict::load_model $cell $corner]
    set digest [elrig::predict::stored_digest $cell $corner]
    set path   [file join $elrig::root build model $cell $corner.$library.tables]
    set report [file join $elrig::root build check $cell $corner.$library.dict]
    set unchecked [list {} [list "$cell/$corner: not predicted and checked on the $library grid"]]
    if {![file exists $report]} {
        return $unchecked
    }

    # Check and tables of the model in build/model only. A check that
    # judged no arc is the one kept for a model whose tables could not be
    # predicted, and a check that judged arcs needs their tables.
    set checked [elrig::read_text $report]
    if {[catch {dict get $checked model} judged] || $judged ne $digest} {
        elrig::fail INPUT "$report did not judge the model now in build/model:\
            run 'elrig check -cell $cell -grid $library -corner $corner' again"
    }
    if {![file exists $path] && ![catch {dict size [dict get $checked arcs]} count] && !$count} {
        return $unchecked
    }
    set tables [elrig::predict::load_tables $cell $corner $library $digest]
    set function [elrig::kit::function $cell]
    set score {}
    set scorePath [file join $elrig::root build check $cell $corner.$library.score.dict]
    if {[file exists $scorePath]} {
        set score [elrig::read_text $scorePath]
        if {![dict exists $score model] || [dict get $score model] ne $digest} {
            return [list {} [list "$cell/$corner: its fresh-seed score was drawn on another model"]]
        }
    }

    set outputs {}
    set misses {}
    dict for {related arc} $tables {
        set output [dict get $arc output]
        if {![dict exists $checked arcs $related]} {
            lappend misses "$cell/$related/$corner: no check result"
            continue
        }
        set miss [arc_miss $cell $corner $related $model [dict get $checked arcs $related]]
        if {$miss eq "" && $score ne ""} {
            set miss [score_miss $cell $corner $related $score]
        }
        if {$miss ne ""} {
            lappend misses $miss
            continue
        }

        # A non-unate arc is written as one timing group per sense
        foreach {sense group} [elrig::predict::groups $arc] {
            dict lappend outputs $output [dict create related_pin $related timing_sense $sense \
                index_1 [dict get $group index_1] index_2 [dict get $group index_2] kit_index_2 [dict get $group kit_index_2] \
                cell_rise [dict get $group cell_rise] cell_fall [dict get $group cell_fall] \
                rise_transition [dict get $group rise_transition] fall_transition [dict get $group fall_transition]]
        }
    }
    if {![dict size $outputs]} {
        lappend misses "$cell/$corner: no arc passed its check, so the cell is left out"
        return [list {} $misses]
    }

    set pins {}
    dict for {output timing} $outputs {
        # The kit grid's last load, not the long-wire end of the written axis
        set largest [tcl::mathfunc::max {*}[lmap arc $timing {lindex [dict get $arc kit_index_2] end}]]
        dict set pins $output [dict create function [dict get $function outputs $output liberty] \
            max_capacitance $largest timing $timing]
    }
    set inputs {}
    dict for {pin values} [dict get $model capacitance] {
        dict set inputs $pin $values
    }
    set record [dict create name $cell area [elrig::kit::area $cell] inputs $inputs outputs $pins]
    return [list $record $misses]
}
