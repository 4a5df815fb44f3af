# ------------------------------------------------------------------------------
# pincap.test: pin capacitance to the delay threshold and its recap
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $here lib]
package require elrig
package require sha256

set cell   sky130_fd_sc_hdll__inv_4
set corner tt_025C_1v80

# ==============================================================================
# Helpers
# ==============================================================================

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error: $message"
    }
    return "[lrange [dict get $options -errorcode] 0 1]: $message"
}

# Measure lines of a deck: name -> the rest of the line
proc measure_lines {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\.measure tran (\S+) (.*)$} $line -> name rest]} {
            dict set result $name $rest
        }
    }
    return $result
}

# Corners of the pin's pulse source: {t1 t2 t3 t4} in ps
proc corners {text id} {
    if {![regexp -line "^v$id a$id 0 pwl\\(0 0 (\\S+)p 0 (\\S+)p \\{vdd\\} (\\S+)p \\{vdd\\} (\\S+)p 0\\)\$" $text -> t1 t2 t3 t4]} {
        return "no pulse of point $id"
    }
    return [list $t1 $t2 $t3 $t4]
}

# The kit's header with other input thresholds while a script runs
proc with_thresholds {rise fall script} {
    rename ::elrig::kit::header ::elrig::kit::saved_header
    proc ::elrig::kit::header {library corner} \
        "dict replace \[saved_header \$library \$corner\] input_threshold_pct_rise $rise input_threshold_pct_fall $fall"
    try {
        return [uplevel 1 $script]
    } finally {
        rename ::elrig::kit::header {}
        rename ::elrig::kit::saved_header ::elrig::kit::header
    }
}

proc point {slew load} {
    return [dict create id 1 pin A output Y side {} follows 0 slew $slew load $load]
}

# One point's measures as offsets from its edges: {rise_start
# rise_threshold fall_start fall_threshold rise_swing fall_swing}, and the
# output crossings' lines
proc offsets {slew {follows 0}} {
    set point [dict replace [point $slew 5.0] follows $follows]
    lassign [elrig::deck::pincap $::cell $::corner [list $point]] text measures
    lassign [corners $text 1] t1 t2 t3 t4
    set lines [measure_lines $text]
    set at {}
    foreach name {p1_r0 p1_ri p1_f0 p1_fi} {
        regexp {at=(\S+)p$} [dict get $lines $name] -> time
        lappend at $time
    }
    lassign $at r0 ri f0 fi
    return [list [expr {$r0 - $t1}] [format %.4f [expr {$ri - $t1}]] [expr {$f0 - $t3}] [format %.4f [expr {$fi - $t3}]] \
        [format %.4f [dict get $measures 1 rise_capacitance swing]] [format %.4f [dict get $measures 1 fall_capacitance swing]] \
        [dict get $lines p1_rt] [dict get $lines p1_ft]]
}

proc rounded {capacitance} {
    dict map {pin figures} $capacitance {
        dict map {figure value} $figures {format %.4f $value}
    }
}

# ==============================================================================
# Measure windows
# ==============================================================================

# hdll at tt: slew derate 0.75 over the 20 to 80 percent thresholds, so a
# 120 ps slew is a 150 ps ramp; vdd 1.8 V; the pulse starts at 20 ps.
test pincap-1.1 {deck: each edge reads the charge at its start, at the 50 percent crossing of the ramp and at the output's crossing, which an inverting pin takes on the other edge} -body {
    offsets 120.0
} -result {0.0 75.0000 0.0 75.0000 0.9000 0.9000 {when v(y1)=0.9 fall=1 td=20.0p} {when v(y1)=0.9 rise=1 td=1399.5p}}

test pincap-1.2 {deck: unequal thresholds in both orders move each threshold and swing with its own edge; a following pin crosses on its own edge} -body {
    list [lrange [with_thresholds 30.0 40.0 {offsets 120.0 1}] 0 5] [lrange [with_thresholds 40.0 30.0 {offsets 120.0 1}] 0 5] \
        [lrange [offsets 120.0 1] 6 7]
} -result {{0.0 45.0000 0.0 90.0000 0.5400 1.0800} {0.0 60.0000 0.0 105.0000 0.7200 1.2600} {{when v(y1)=0.9 rise=1 td=20.0p} {when v(y1)=0.9 fall=1 td=1399.5p}}}

test pincap-1.3 {deck: the run holds the falling edge as long as the rising one, and the charge is integrated on a node of its own} -body {
    lassign [elrig::deck::pincap $cell $corner [list [point 650.743 0.5]]] text measures stop
    lassign [corners $text 1] t1 t2 t3 t4
    regexp -line {^\.tran \S+ (\S+)p } $text -> end
    list [expr {$stop - $t4 >= $t3 - $t2 - 1}] [expr {$end >= $stop}] \
        [regexp -line {^f1 0 q1 v1 1$} $text] [regexp -line {^cq1 q1 0 1f$} $text]
} -result {1 1 1 1}

test pincap-1.4 {crossings: thresholds just inside 0 and 100 percent are taken, the limits, past them and garbled are refused} -body {
    list [elrig::deck::crossings 20.0 120.0 500.0 600.0 0.1 99.9] \
        [failure {elrig::deck::crossings 20.0 120.0 500.0 600.0 0.0 50.0}] \
        [failure {elrig::deck::crossings 20.0 120.0 500.0 600.0 50.0 100.0}] \
        [failure {elrig::deck::crossings 20.0 120.0 500.0 600.0 -0.1 50.0}] \
        [failure {elrig::deck::crossings 20.0 120.0 500.0 600.0 50.0 100.1}] \
        [failure {elrig::deck::crossings 20.0 120.0 500.0 600.0 half 50.0}]
} -result {{20.1000 500.1000} {ELRIG DECK: input threshold must lie between 0 and 100 percent, got '0.0'}\
    {ELRIG DECK: input threshold must lie between 0 and 100 percent, got '100.0'}\
    {ELRIG DECK: input threshold must lie between 0 and 100 percent, got '-0.1'}\
    {ELRIG DECK: input threshold must lie between 0 and 100 percent, got '100.1'}\
    {ELRIG DECK: input threshold must lie between 0 and 100 percent, got 'half'}}

test pincap-1.5 {points: the middle slew of each pin's grid, the upper middle of an even count, and its lightest load, once per pin} -body {
    set arcs [list \
        [dict create related A output Y states [list [dict create side {B 1} follows 0]]] \
        [dict create related B output Y states [list [dict create side {A 1} follows 0] [dict create side {A 0} follows 0]]] \
        [dict create related A output Y states [list [dict create side {B 0} follows 0]]]]
    set grids [dict create A {{10.0 23.0 53.0 122.0 282.0 650.0 1500.0} {0.5 2.0 9.0}} B {{10.0 20.0 40.0 80.0} {0.5 2.0}}]
    lmap point [elrig::fit::capacitance_points nand2 $arcs $grids] {
        lassign $point id pin record
        list $id $pin [dict get $record slew] [dict get $record load] [dict get $record side]
    }
} -result {{1 A 122.0 0.5 {B 1}} {2 B 40.0 0.5 {A 1}}}

test pincap-1.6 {points: a pin with no grid, one slew or no load is refused with its pin} -body {
    set arcs [list [dict create related A output Y states [list [dict create side {} follows 0]]]]
    list [failure {elrig::fit::capacitance_points inv $arcs {}}] \
        [failure {elrig::fit::capacitance_points inv $arcs {A {{10.0} {0.5}}}}] \
        [failure {elrig::fit::capacitance_points inv $arcs {A {{10.0 20.0} {}}}}] \
        [llength [elrig::fit::capacitance_points inv $arcs {A {{10.0 20.0} {0.5}}}]]
} -result {{ELRIG FIT: inv: pin A has no grid for its capacitance} {ELRIG FIT: inv: the grid of pin A has too few slews or loads for its capacitance} {ELRIG FIT: inv: the grid of pin A has too few slews or loads for its capacitance} 1}

# ==============================================================================
# Values from the measures
# ==============================================================================

# A ramp from 100 to 200 ps with its threshold at 150 ps, half of 1.8 V
set pins {{1 A}}
proc edge_measure {tag} {
    dict create names [dict create start p1_${tag}0 threshold p1_${tag}i crossing p1_${tag}o time p1_${tag}t] \
        from 100.0 to 200.0 at 150.0 swing 0.9 full 1.8
}
set measures [dict create 1 [dict create rise_capacitance [edge_measure r] fall_capacitance [edge_measure f]]]

# Charges in fC from the edge's start, the output's crossing at a time in ps
proc readings {rise_threshold rise_crossing rise_time fall_threshold fall_crossing fall_time} {
    dict create p1_r0 1.0 p1_ri [expr {1.0 + $rise_threshold}] p1_ro [expr {1.0 + $rise_crossing}] p1_rt [expr {$rise_time * 1e-12}] \
        p1_f0 2.0 p1_fi [expr {2.0 + $fall_threshold}] p1_fo [expr {2.0 + $fall_crossing}] p1_ft [expr {$fall_time * 1e-12}]
}

test pincap-2.1 {values: the charge to the input's threshold where the output crosses first, to the output's crossing where it crosses later, in both orders} -body {
    list [rounded [elrig::fit::pin_values $cell $pins $measures [readings -9.0 -8.0 140.0 7.2 10.125 175.0]]] \
        [rounded [elrig::fit::pin_values $cell $pins $measures [readings -9.0 -13.5 175.0 7.2 6.0 140.0]]]
} -result {{A {rise_capacitance 10.0000 fall_capacitance 7.5000 capacitance 8.7500}}\
    {A {rise_capacitance 10.0000 fall_capacitance 8.0000 capacitance 9.0000}}}

test pincap-2.2 {values: a crossing just past the threshold takes its own swing, one past the ramp the whole swing, one at the threshold the threshold's charge} -body {
    list [rounded [elrig::fit::pin_values $cell $pins $measures [readings -9.0 -9.18 151.0 7.2 18.0 260.0]]] \
        [rounded [elrig::fit::pin_values $cell $pins $measures [readings -9.0 -20.0 150.0 7.2 9.0 150.0]]]
} -result {{A {rise_capacitance 10.0000 fall_capacitance 10.0000 capacitance 10.0000}}\
    {A {rise_capacitance 10.0000 fall_capacitance 8.0000 capacitance 9.0000}}}

test pincap-2.3 {values: a failed, missing or garbled measure is refused with the pin} -body {
    set good [readings -9.0 -8.0 140.0 7.2 9.0 175.0]
    list [failure {elrig::fit::pin_values $cell $pins $measures [dict remove $good p1_ft]}] \
        [failure {elrig::fit::pin_values $cell $pins $measures [dict remove $good p1_ri]}] \
        [failure {elrig::fit::pin_values $cell $pins $measures [dict replace $good p1_fo failed]}] \
        [failure {elrig::fit::pin_values $cell $pins $measures {}}]
} -result [list "ELRIG SPICE: $cell: measure fall_capacitance failed on pin A" \
    "ELRIG SPICE: $cell: measure rise_capacitance failed on pin A" \
    "ELRIG SPICE: $cell: measure fall_capacitance failed on pin A" \
    "ELRIG SPICE: $cell: measure rise_capacitance failed on pin A"]

test pincap-2.4 {values: a charge of the wrong sign or none, and an output crossing at or before the edge's start, are refused} -body {
    list [failure {elrig::fit::pin_values $cell $pins $measures [readings 9.0 8.0 140.0 7.2 9.0 175.0]}] \
        [failure {elrig::fit::pin_values $cell $pins $measures [readings -9.0 -8.0 140.0 -7.2 -9.0 175.0]}] \
        [failure {elrig::fit::pin_values $cell $pins $measures [readings 0.0 0.0 140.0 7.2 9.0 175.0]}] \
        [failure {elrig::fit::pin_values $cell $pins $measures [readings -9.0 -8.0 100.0 7.2 9.0 175.0]}]
} -result [list "ELRIG SPICE: $cell: rise_capacitance of pin A is not positive (-10 fF)" \
    "ELRIG SPICE: $cell: fall_capacitance of pin A is not positive (-6.667 fF)" \
    "ELRIG SPICE: $cell: rise_capacitance of pin A is not positive (-0 fF)" \
    "ELRIG SPICE: $cell: the output crosses before the edge of pin A begins (rise_capacitance)"]

# ==============================================================================
# Recap of committed models
# ==============================================================================

# The committed hdll inv_4 model at tt, in a root of its own with today's
# templates, stamped as today's but for the digest of pincap.sp and bound.
proc enter_root {} {
    set source [elrig::models::path $::cell $::corner]
    set root [file join [temporaryDirectory] pincap_root]
    file delete -force $root
    file mkdir $root
    file copy [file join $elrig::root templates] $root
    set ::saved_root $elrig::root
    set elrig::root $root
    set ::source_text [elrig::read_generated $source]
}

proc leave_root {} {
    file delete -force $elrig::root
    set elrig::root $::saved_root
}

proc old_stamp {} {
    set stamp [elrig::models::stamp cell]
    dict set stamp templates pincap.sp [sha2::sha256 -hex "an earlier pincap.sp"]
    return $stamp
}

proc commit {stamp} {
    set model [dict replace [dict get $::source_text model] stamp $stamp]
    set check [dict replace [dict get $::source_text check] model [elrig::predict::digest $model]]
    set text "# test model\nmodel [list $model]\ncheck [list $check]\n"
    elrig::write_text [elrig::models::path $::cell $::corner] $text
    return $text
}

proc cell_text {} {
    elrig::read_text [elrig::models::path $::cell $::corner]
}

test pincap-3.1 {recap: a model of the earlier rule takes today's capacitance and stamp, every other key as it was, its check bound anew} -setup {
    enter_root
    set before [commit [old_stamp]]
} -body {
    set refused [failure {elrig::models::committed $cell $corner}]
    set line [elrig::models::recap $corner [list $cell] 1]
    set was [elrig::models::generated $before]
    set now [elrig::models::committed $cell $corner]
    elrig::models::bound $cell $corner $now
    set rise [dict get $now model capacitance A rise_capacitance]
    set fall [dict get $now model capacitance A fall_capacitance]
    list $refused [string match "*/models/$cell/$corner.dict: A rise * fall * fF; check bound anew" $line] \
        [expr {[dict get $now model stamp] eq [elrig::models::stamp cell]}] \
        [expr {[dict remove [dict get $now model] capacitance stamp] eq [dict remove [dict get $was model] capacitance stamp]}] \
        [expr {[dict remove [dict get $now check] model] eq [dict remove [dict get $was check] model]}] \
        [expr {$rise > $fall && $fall > 0.0}] \
        [expr {abs([dict get $now model capacitance A capacitance] - ($rise + $fall) / 2.0) < 1e-12}] \
        [lrange [split [cell_text] \n] 0 1] \
        [elrig::models::recap $corner [list $cell] 1]
} -cleanup {
    leave_root
} -match glob -result [list "ELRIG INPUT: */models/$cell/$corner.dict: template pincap.sp differs from the one that made the model: characterise it again" \
    1 1 1 1 1 1 {{# test model} {# The pin capacitance measured again by scripts/models.tcl recap.}} \
    "*/models/$cell/$corner.dict: measured under today's pin capacitance rule already"]

test pincap-3.2 {recap: a garbled model is refused and its file kept} -setup {
    enter_root
    set before [commit [old_stamp]]
    regsub {coefficients \{} $before "coefficients \{x" garbled
    elrig::write_text [elrig::models::path $cell $corner] $garbled
} -body {
    list [failure {elrig::models::recap $corner [list $cell] 1}] [expr {[cell_text] eq $garbled}]
} -cleanup {
    leave_root
} -match glob -result [list "ELRIG INPUT: */models/$cell/$corner.dict: the model is garbled (arc A * holds 'x*' for a number) and is not the one its check judged: restore the committed file" 1]

test pincap-3.3 {recap: a stamp that differs from today's in anything but pincap.sp is refused with the setting, the file kept} -setup {
    enter_root
} -body {
    set results {}
    foreach {key value} [list reltol {arc 1e-4 pincap 1e-3} ngspice ngspice-44 \
            templates [dict create arc.sp [string repeat 0 64] pincap.sp [string repeat 1 64]]] {
        set before [commit [dict replace [old_stamp] $key $value]]
        lappend results [failure {elrig::models::recap $corner [list $cell] 1}] [expr {[cell_text] eq $before}]
    }
    set results
} -cleanup {
    leave_root
} -match glob -result [list \
    "ELRIG INPUT: */models/$cell/$corner.dict: the stamp differs in reltol (model 'arc 1e-4 pincap 1e-3', now 'arc 1e-3 pincap 1e-3'): characterise it again" 1 \
    "ELRIG INPUT: */models/$cell/$corner.dict: the stamp differs in ngspice (model 'ngspice-44', now '*'): characterise it again" 1 \
    "ELRIG INPUT: */models/$cell/$corner.dict: template arc.sp differs from the one that made the model: characterise it again" 1]

test pincap-3.4 {recap: a garbled stamp, an unbound check, an unknown cell and a cell of no library are refused} -setup {
    enter_root
} -body {
    set stamp [old_stamp]
    dict set stamp templates pincap.sp "not a digest"
    commit $stamp
    set garbled [failure {elrig::models::recap $corner [list $cell] 1}]
    set text [commit [old_stamp]]
    set model [dict get [elrig::models::generated $text] model]
    elrig::write_text [elrig::models::path $cell $corner] \
        "model [list $model]\ncheck [list [dict remove [dict get [elrig::models::generated $text] check] model]]\n"
    list $garbled [failure {elrig::models::recap $corner [list $cell] 1}] \
        [failure {elrig::models::recap $corner [list sky130_fd_sc_hdll__nocell_1] 1}] \
        [failure {elrig::models::recap $corner [list nokit_inv_4] 1}]
} -cleanup {
    leave_root
} -match glob -result [list \
    "ELRIG INPUT: */models/$cell/$corner.dict: the stamp is garbled or holds no digest of pincap.sp: characterise it again" \
    "ELRIG INPUT: */models/$cell/$corner.dict: the check records no digest of the model it judged:*" \
    "ELRIG INPUT: cannot read */models/sky130_fd_sc_hdll__nocell_1/$corner.dict" \
    "ELRIG KIT: cell 'nokit_inv_4' belongs to neither sky130_fd_sc_hdll nor sky130_fd_sc_hd"]

# ==============================================================================
# Hand check
# ==============================================================================

# A second deck of its own: one instance per edge from its DC state, a finer
# step and reltol, and the charge found by when measures on the running
# integral of the source current, at the input's half supply and at the
# output's, the later of the two over the input's swing by then.
proc hand_deck {cell corner slew load} {
    set header [elrig::kit::header [elrig::kit::library $cell] $corner]
    set facts  [elrig::kit::corner $corner]
    set vdd    [dict get $facts vdd]
    set span   [expr {([dict get $header slew_upper_threshold_pct_rise] - [dict get $header slew_lower_threshold_pct_rise]) / 100.0}]
    set ramp   [expr {$slew * [dict get $header slew_derate_from_library] / $span}]
    set end    [format %.1f [expr {20.0 + $ramp}]]
    set half   [expr {$vdd / 2.0}]
    set lines [list "* hand check of the pin capacitance" \
        ".lib \"[elrig::kit::model_library]\" [dict get $facts process]" ".temp [dict get $facts temp]" \
        ".param vdd=$vdd" [string trim [elrig::kit::netlist $cell]] "vsupply vpwr 0 {vdd}" \
        "vup up 0 pwl(0 0 20p 0 ${end}p {vdd})" [elrig::deck::instance up $cell {A up Y yup}] "cup yup 0 ${load}f" \
        "vdown down 0 pwl(0 {vdd} 20p {vdd} ${end}p 0)" [elrig::deck::instance down $cell {A down Y ydown}] "cdown ydown 0 ${load}f" \
        ".options reltol=1e-4" ".tran 0.1p [format %.1f [expr {$end + 1000.0}]]p 0 0.25p" \
        ".control" "run" "let qup = integ(i(vup))" "let qdown = integ(i(vdown))" \
        "meas tran in_up find qup when v(up)=$half rise=1" \
        "meas tran in_down find qdown when v(down)=$half fall=1" \
        "meas tran out_up find qup when v(yup)=$half fall=1" \
        "meas tran out_down find qdown when v(ydown)=$half rise=1" \
        "meas tran at_up when v(yup)=$half fall=1" \
        "meas tran at_down when v(ydown)=$half rise=1" ".endc" ".end"]
    return [list [join $lines \n] $half $vdd [expr {20.0 + $ramp / 2.0}] $ramp]
}

# The later of the two charges over the swing by then, in fF
proc hand_value {values edge half vdd threshold ramp} {
    set at [expr {[dict get $values at_$edge] * 1e12}]
    if {$at > $threshold} {
        set swing [expr {$vdd * min(1.0, ($at - 20.0) / $ramp)}]
        return [expr {abs([dict get $values out_$edge]) / $swing * 1e15}]
    }
    return [expr {abs([dict get $values in_$edge]) / $half * 1e15}]
}

test pincap-4.1 {hand check: hdll inv_4 A at tt agrees within 2 percent on each edge with a second ngspice deck} -body {
    set arcs [elrig::kit::arcs $cell]
    lassign [elrig::fit::trained_grid $cell $corner A Y] index1 index2
    set grids [dict create A [list $index1 $index2]]
    set measured [elrig::fit::pin_capacitance $cell $corner $arcs $grids 1]
    set point [lindex [elrig::fit::capacitance_points $cell $arcs $grids] 0 2]
    lassign [hand_deck $cell $corner [dict get $point slew] [dict get $point load]] text half vdd threshold ramp
    set values [lindex [elrig::ngspice::run [list [dict create label "hand check" text $text]] 1] 0]
    set rise [hand_value $values up $half $vdd $threshold $ramp]
    set fall [hand_value $values down $half $vdd $threshold $ramp]
    set ::hand [list $rise $fall $measured]
    list [expr {abs([dict get $measured A rise_capacitance] / $rise - 1.0) < 0.02}] \
        [expr {abs([dict get $measured A fall_capacitance] / $fall - 1.0) < 0.02}] \
        [expr {$rise / $fall > 1.1}] [expr {[dict get $values at_up] * 1e12 > $threshold}] [expr {[dict get $values at_down] * 1e12 > $threshold}]
} -result {1 1 1 1 1}

cleanupTests
