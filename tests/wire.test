# ------------------------------------------------------------------------------
# wire.test: reduced load, effective capacitance and wire terms
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elrig

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error: $message"
    }
    return "[lrange [dict get $options -errorcode] 0 1]: $message"
}

customMatch near6 {apply {{expected actual} {
    foreach e $expected a $actual {
        if {abs($e - $a) > 1e-6 * max(1.0, abs($e))} {
            return 0
        }
    }
    return [expr {[llength $expected] == [llength $actual]}]
}}}

# ==============================================================================
# Moments and pi model
# ==============================================================================

# One section by hand: R 1, C 1, receiver 0.5. The far half 0.5 and the
# receiver make 1.0 behind the resistor: y1 1.0, y2 -1 * 1.0^2 = -1.0,
# y3 = 1 * 1.0^3 = 1.0; the near half adds 0.5 to y1.
test wire-1.1 {moments: one pi section by hand} -body {
    elrig::wire::moments 1.0 1.0 0.5 1
} -match near6 -result {1.5 -1.0 1.0}

# A distributed line (R, C) into C_L has y1 = C + C_L, y2 = -R (C^2/3 + C C_L
# + C_L^2) and y3 = R^2 (2 C^3/15 + 2 C^2 C_L/3 + 4 C C_L^2/3 + C_L^3). For
# R 1, C 1, C_L 0.5: 1.5, -1.083333 and 0.925.
test wire-1.2 {moments: many sections approach the distributed line} -body {
    lmap value [elrig::wire::moments 1.0 1.0 0.5 1000] exact {1.5 -1.0833333 0.925} {
        expr {abs($value - $exact) < 1e-6 ? "ok" : "$value against $exact"}
    }
} -result {ok ok ok}

# The same line as a pi: far C2 = y2^2 / y3 = 1.173611 / 0.925 = 1.268769,
# near 1.5 - 1.268769 = 0.231231, R = -y3^2 / y2^3 = 0.855625 / 1.271412 = 0.672972.
test wire-1.3 {pi: the distributed line's moments by hand} -body {
    elrig::wire::pi 1.5 -1.0833333333333333 0.925
} -match near6 -result {0.231231 0.672972 1.268769}

test wire-1.4 {pi: moments of no RC load are refused} -body {
    list [failure {elrig::wire::pi 1.0 1.0 1.0}] [failure {elrig::wire::pi 1.0 -1.0 -1.0}] [failure {elrig::wire::pi 0.0 -1.0 1.0}]
} -match glob -result {{ELRIG WIRE: pi model: *} {ELRIG WIRE: pi model: *} {ELRIG WIRE: pi model: *}}

test wire-1.5 {moments: a garbled or negative value fails} -body {
    list [failure {elrig::wire::moments x 1 1 1}] [failure {elrig::wire::moments 1 -1 1 1}] \
         [failure {elrig::wire::moments 1 1 1 0}] [failure {elrig::wire::moments 1 1 Inf 2}]
} -match glob -result {{ELRIG WIRE: moments: resistance *} {ELRIG WIRE: moments: capacitance *} {ELRIG WIRE: moments: sections *} {ELRIG WIRE: moments: receiver *}}

# ==============================================================================
# Effective capacitance
# ==============================================================================

# Near 100 fF, 1 kohm, far 200 fF under a 400 ps ramp: tau 200 ps, half the
# ramp 200 ps, share 1 - 1 * (1 - e^-1) = 0.367879, so Ceff = 173.5759 fF.
test wire-2.1 {ceff_of: charge to the 50 percent point by hand} -body {
    elrig::wire::ceff_of {100.0 1.0 200.0} 400.0
} -match near6 -result 173.575888

test wire-2.2 {ceff_of: a slow ramp sees the whole load, a fast one the near part} -body {
    list [expr {[elrig::wire::ceff_of {100.0 1.0 200.0} 1e7] > 299.9}] [expr {[elrig::wire::ceff_of {100.0 1.0 200.0} 1e-3] < 100.01}]
} -result {1 1}

# The ramp 2 ps per fF gives the fixed point C = 100 + 200 (1 - 200 / C
# (1 - e^(-C / 200))), which the iteration must satisfy.
test wire-2.3 {ceff: the fixed point satisfies its own equation} -body {
    set load [elrig::wire::ceff {100.0 1.0 200.0} {apply {{c} {expr {2.0 * $c}}}} "test wire"]
    expr {abs([elrig::wire::ceff_of {100.0 1.0 200.0} [expr {2.0 * $load}]] - $load) < 1e-3 * $load}
} -result 1

test wire-2.4 {ceff: an iteration that does not converge is an error naming the wire} -body {
    # A ramp that jumps between two values never settles
    set ::flip 0
    failure {elrig::wire::ceff {100.0 1.0 200.0} {apply {{c} {set ::flip [expr {!$::flip}]; expr {$::flip ? 10.0 : 1e6}}}} "inv_4 on 4 mm of met2"}
} -match glob -result {ELRIG WIRE: inv_4 on 4 mm of met2: the effective capacitance does not converge in * passes*}

# ==============================================================================
# Wire terms
# ==============================================================================

set curve {{0 0.38} {0.5 0.59} {1 0.58} {20 0.50}}

test wire-3.1 {ideal_kappa: on a curve point, between points in log (rho + 0.01), past the last as 1 / rho} -body {
    # Between 0.5 and 1: x = ln 0.76, x0 = ln 0.51, x1 = ln 1.01, share
    # (ln 0.76 - ln 0.51) / (ln 1.01 - ln 0.51) = 0.39891 / 0.68330 = 0.58380,
    # so 0.59 - 0.01 * 0.58380 = 0.584162. Past 20, at 40: 0.5 + 0.0 * 0.5 = 0.5.
    list [elrig::wire::ideal_kappa $::curve 0.5] [elrig::wire::ideal_kappa $::curve 0.75] [elrig::wire::ideal_kappa $::curve 40]
} -match near6 -result {0.59 0.584162 0.5}

test wire-3.2 {kappa_check: just inside and just past 0.30 and 0.70} -body {
    list [elrig::wire::kappa_check 0.3001 t] [elrig::wire::kappa_check 0.6999 t] \
         [failure {elrig::wire::kappa_check 0.2999 met4}] [failure {elrig::wire::kappa_check 0.7001 met4}]
} -result {0.3001 0.6999 {ELRIG WIRE: met4: kappa 0.2999 lies outside 0.30 to 0.70} {ELRIG WIRE: met4: kappa 0.7001 lies outside 0.30 to 0.70}}

test wire-3.3 {kappa: the ideal curve at a scaled rho, e^p0 rho^p1} -body {
    # e^0 0.5^1 = 0.5 gives the curve point 0.59
    elrig::wire::kappa $::curve {0.0 1.0} 0.5 t
} -match near6 -result 0.59

test wire-3.4 {sigma_squared: a + b rho, coefficients just inside and just past their bounds} -body {
    list [elrig::wire::sigma_squared {0.32 1.0} 2.0 t] [elrig::wire::sigma_squared {0.2001 1.9999} 1.0 t] \
         [failure {elrig::wire::sigma_squared {0.1999 1.0} 1.0 met2}] [failure {elrig::wire::sigma_squared {0.32 2.0001} 1.0 met2}] \
         [failure {elrig::wire::sigma_squared {0.5001 1.0} 1.0 met2}] [failure {elrig::wire::sigma_squared {0.32 -0.0001} 1.0 met2}]
} -match glob -result {2.32 2.2* {ELRIG WIRE: met2: sigma coefficient a = 0.1999 lies outside 0.2 to 0.5} {ELRIG WIRE: met2: sigma coefficient b = 2.0001 lies outside 0.0 to 2.0} {ELRIG WIRE: met2: sigma coefficient a = 0.5001 *} {ELRIG WIRE: met2: sigma coefficient b = -0.0001 *}}

# A part by hand: near 100 ps, rho 0.5, R 1 kohm, C 1000 fF (R C 1000 ps),
# receiver 10 fF, lumped transition 400 ps at derate 0.75 (300 ps measured).
# kappa 0.59 gives 100 + 590 + 10 = 700 ps; sigma^2 = 0.32 + 1.0 * 0.5 = 0.82,
# so the far end is sqrt(300^2 + 0.82 * 1000^2) / 0.75 = 953.94 / 0.75 = 1271.92 ps.
test wire-3.5 {apply_terms: far-end delay and transition by hand} -body {
    set part [dict create context t edge rise near_delay 100.0 rho 0.5 resistance 1.0 capacitance 1000.0 \
        receiver 10.0 product 1000.0 lumped 400.0 derate 0.75]
    set terms [dict create curve $::curve rise [dict create kappa {0.0 1.0} sigma {0.32 1.0}]]
    set result [elrig::wire::apply_terms $part $terms]
    list [dict get $result far_delay] [dict get $result far_transition]
} -match near6 -result {700.0 1271.919}

# ==============================================================================
# Worst error and the committed model
# ==============================================================================

test wire-4.1 {worst: the largest magnitude, in either order} -body {
    set a [dict create share 0.4 layer met2]
    set b [dict create share -0.9 layer met4]
    list [dict get [elrig::check::worst [list $a $b]] layer] [dict get [elrig::check::worst [list $b $a]] layer]
} -result {met4 met4}

proc write_model {text} {
    set path [file join [temporaryDirectory] wire_model.dict]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc with_model {text script} {
    set saved [info body elrig::wire::model_path]
    set path [write_model $text]
    proc elrig::wire::model_path {corner} [list return $path]
    try {
        return [uplevel 1 $script]
    } finally {
        proc elrig::wire::model_path {corner} $saved
        file delete $path
    }
}

set stamp [elrig::models::stamp wire]
set good_layers {}
foreach layer {met1 met2 met3 met4 met5} {
    lappend good_layers $layer {status pass rise {kappa {0.0 1.0} sigma {0.3 0.5}} fall {kappa {0.0 1.0} sigma {0.3 0.5}}}
}

test wire-4.2 {load_model: a good file reads, a withheld layer is refused with its reason} -body {
    set layers [dict replace $::good_layers met4 {status withheld reason {worst 1.20 of the bound}}]
    with_model "# generated\n[list curve $::curve stamp $::stamp layers $layers]\n" {
        set model [elrig::wire::load_model tt_025C_1v80]
        list [dict size [elrig::wire::terms $model met2 tt_025C_1v80]] [failure {elrig::wire::terms $model met4 tt_025C_1v80}]
    }
} -result {3 {ELRIG MISS: wire: the met4 wire model at tt_025C_1v80 is withheld: worst 1.20 of the bound}}

test wire-4.3 {terms: li1 and the layer name nokit are refused} -body {
    with_model [list curve $::curve stamp $::stamp layers $::good_layers] {
        set model [elrig::wire::load_model tt_025C_1v80]
        list [failure {elrig::wire::terms $model li1 tt_025C_1v80}] [failure {elrig::wire::terms $model nokit tt_025C_1v80}]
    }
} -match glob -result {{ELRIG USAGE: wire: li1 has no wire model: *} {ELRIG USAGE: wire: unknown layer 'nokit' *}}

test wire-4.4 {load_model: a missing, garbled or short file fails with its path} -body {
    set results {}
    lappend results [failure {with_model "curve \{" {elrig::wire::load_model tt}}]
    lappend results [failure {with_model [list curve $::curve stamp $::stamp layers [dict remove $::good_layers met3]] {elrig::wire::load_model tt}}]
    lappend results [failure {with_model [list curve $::curve stamp $::stamp layers [dict replace $::good_layers met1 {status pass rise {kappa {x 1.0} sigma {0.3 0.5}} fall {kappa {0.0 1.0} sigma {0.3 0.5}}}]] {elrig::wire::load_model tt}}]
    lappend results [failure {with_model [list curve {{0 nokit}} layers $::good_layers] {elrig::wire::load_model tt}}]
    set saved [info body elrig::wire::model_path]
    proc elrig::wire::model_path {corner} {return /nonexistent/wire.dict}
    lappend results [failure {elrig::wire::load_model tt}]
    proc elrig::wire::model_path {corner} $saved
    set results
} -match glob -result {{ELRIG INPUT: * is not a wire model *} {ELRIG INPUT: *: layer met3 has no status} {ELRIG INPUT: *: layer met1 rise kappa coefficient 'x' is not a number} {ELRIG INPUT: *: curve entry '0 nokit' is not a pair of numbers} {ELRIG INPUT: cannot read /nonexistent/wire.dict}}

test wire-4.4a {load_model: a wire model without a stamp, or of other settings, is refused with its path} -body {
    list [failure {with_model [list curve $::curve layers $::good_layers] {elrig::wire::load_model tt}}] \
         [failure {with_model [list curve $::curve stamp [dict replace $::stamp reltol {arc 1e-3 pincap 1e-3 ladder 1e-3 path 1e-3 ideal 1e-3}] layers $::good_layers] {elrig::wire::load_model tt}}]
} -match glob -result {{ELRIG INPUT: *wire_model.dict has no stamp of the settings that made it*} {ELRIG INPUT: *wire_model.dict: the stamp differs in reltol *}}

# ==============================================================================
# Written tables
# ==============================================================================

# Table with all corners different: 1 + s + 2 c at s 10, 100 and c 1, 10.
set arc [dict create index_1 {10.0 100.0} index_2 {1.0 10.0} cell_rise {{13.0 31.0} {103.0 121.0}}]
set long_arc [dict create index_1 {10.0 100.0} index_2 {1.0 1000.0}]

test wire-5.1 {table_at: off the grid in both axes, in the last interval} -body {
    elrig::wire::table_at $::arc cell_rise 55.0 5.5 t
} -match near6 -result 67.0

test wire-5.2 {table_at: a point past either end of either axis is refused} -body {
    list [failure {elrig::wire::table_at $::arc cell_rise 9.0 5.0 t}] [failure {elrig::wire::table_at $::arc cell_rise 101.0 5.0 t}] \
         [failure {elrig::wire::table_at $::arc cell_rise 50.0 0.9 t}] [failure {elrig::wire::table_at $::arc cell_rise 50.0 10.1 t}]
} -match glob -result {{ELRIG WIRE: t: slew 9.0 ps lies outside *} {ELRIG WIRE: t: slew 101.0 ps lies outside *} {ELRIG WIRE: t: load 0.9 fF lies outside *} {ELRIG WIRE: t: load 10.1 fF lies outside *}}

test wire-5.3 {drive_resistance: the delay slope over ln 2} -body {
    # slope 2 ps per fF over ln 2 = 2.885390
    elrig::wire::drive_resistance $::arc cell_rise 50.0 5.0 t
} -match near6 -result 2.885390

# Tables to 1000 fF, a receiver of 10 fF and 0.2 fF per um: 990 fF of wire
# (4950 um) is the most that they cover.
test wire-5.4 {load_check: the tables' last load passes, just past it the error gives pF and the longest wire} -body {
    list [elrig::wire::load_check $::long_arc 990.0 10.0 0.2 met2 ctx] [failure {elrig::wire::load_check $::long_arc 991.0 10.0 0.2 met2 ctx}]
} -result {{} {ELRIG WIRE: ctx: the wire and its receiver load the driver with 1.001 pF, past 1.000 pF, the largest load of the written tables. The longest met2 wire that they cover is 4950 um, so give lengths of 4950 um or less for this cell.}}

test wire-4.5 {wireload: li1 and a withheld layer get no wire_load group} -body {
    set layers [dict replace $::good_layers met4 {status withheld reason {worst 1.20 of the bound}}]
    set out [file join [temporaryDirectory] refused.lib]
    with_model [list curve $::curve stamp $::stamp layers $layers] {
        list [failure {elrig::wireload -layer li1 -fanout {1 120 2 260} -out $out}] \
             [failure {elrig::wireload -layer met4 -fanout {1 120 2 260} -out $out}] [file exists $out]
    }
} -match glob -result {{ELRIG USAGE: wireload: li1 gets no wire_load group: *} {ELRIG MISS: wireload: the met4 wire model at tt_025C_1v80 is withheld: worst 1.20 of the bound} 0}

# ==============================================================================
# Review cases
# ==============================================================================

# The committed library and wire model stand in for the built ones, so the
# case runs before make lib.
proc committed_written {library corner} {
    set path [file join $elrig::root libs elrig_${library}__$corner.lib]
    set tables [elrig::liberty::read_tables $path]
    dict set tables header [elrig::kit::header $library $corner]
    dict set tables path $path
    return $tables
}

# R16: the bare root sum of squares with the line's step transition read
# about 2500 ps against a 40-section ladder's 3061 ps (18 percent low).
test wire-6.1 {R16: hd inv_4 fall at 100 ps on 4 mm of met2 into 5 fF, far-end transition against the ladder} -body {
    set corner tt_025C_1v80
    set written [committed_written hd $corner]
    set terms [elrig::wire::terms [elrig::wire::load_model $corner] met2 $corner]
    set estimate [elrig::wire::estimate $written sky130_fd_sc_hd__inv_4 A fall 100.0 met2 4000 $terms 5.0]
    set point [dict create id r16 cell sky130_fd_sc_hd__inv_4 related A output Y side {} follows 0 \
        slew 100.0 layer met2 length 4000 receiver 5.0]
    set ladder [lindex [elrig::ladder::simulate $corner [list $point] 1] 0]
    set model [dict get $estimate far_transition]
    set actual [dict get $ladder far_transition fall]
    set share [elrig::fit::share $model $actual 5.0 2.0]
    puts [outputChannel] [format "R16 case: far-end fall transition %.1f ps against the ladder's %.1f ps (%.2f of the bound)" $model $actual $share]
    expr {abs($share) <= 1.0}
} -result 1

# A 12 mm met2 wire on hdll inv_4 once failed with "ramp: load
# 2793.9408422372708 fF": it now names the wire and gives the load in pF.
test wire-6.2 {estimate: a wire past the written tables names the wire, the load in pF and the longest length} -body {
    set corner tt_025C_1v80
    set terms [elrig::wire::terms [elrig::wire::load_model $corner] met2 $corner]
    failure {elrig::wire::estimate [committed_written hdll $corner] sky130_fd_sc_hdll__inv_4 A rise 35.0 met2 12000 $terms}
} -match glob -result {ELRIG WIRE: sky130_fd_sc_hdll__inv_4 A rise on 12000 um of met2 at an input slew of 35.0 ps: the wire and its receiver load the driver with 2.794 pF, past 1.873 pF, the largest load of the written tables. The longest met2 wire that they cover is * um, so give lengths of * um or less for this cell.}

test wire-6.3 {compare: a wire past the written tables fails before any ladder runs} -setup {
    set cached [array get elrig::wire::written_cache hdll,tt_025C_1v80]
    set elrig::wire::written_cache(hdll,tt_025C_1v80) [committed_written hdll tt_025C_1v80]
    rename elrig::ladder::simulate saved_simulate
    proc elrig::ladder::simulate {args} {error "ladders ran"}
    rename elrig::predict::load_model saved_load_model
    proc elrig::predict::load_model {cell corner} {return {branches {{related A output Y side {} follows 0}}}}
} -body {
    failure {elrig::wire::compare sky130_fd_sc_hdll__inv_4 tt_025C_1v80 met2 {1500 12000} {35.0} 1}
} -cleanup {
    rename elrig::ladder::simulate {}
    rename saved_simulate elrig::ladder::simulate
    rename elrig::predict::load_model {}
    rename saved_load_model elrig::predict::load_model
    unset elrig::wire::written_cache(hdll,tt_025C_1v80)
    array set elrig::wire::written_cache $cached
} -match glob -result {ELRIG WIRE: sky130_fd_sc_hdll__inv_4 A rise on 12000 um of met2 *2.794 pF*}

test wire-6.4 {report: every column names its unit, and a share just past 1 reads past it} -body {
    set row [dict create cell sky130_fd_sc_hdll__inv_4 related A layer met2 length 1500 slew 35.0 edge rise \
        figure far_delay model 100.2 ngspice 100.0 share 1.002]
    set lines [elrig::wire::report [list $row]]
    list [regexp -all {\([^)]+\)} [lindex $lines 0]] [lindex [lindex $lines 1] end]
} -result {5 1.002}

# ==============================================================================
# Ladder points
# ==============================================================================

# A model of nand2_2 with branches for A and B, and a written library that
# holds only arc B: the points of arc A are not made, and a cell with no
# written arc fails.
test wire-7.1 {ladder_points: only the arcs of the written library} -setup {
    set savedRoot $elrig::root
    set elrig::root [file join [temporaryDirectory] wire-7.1]
    file mkdir [file join $elrig::root build model sky130_fd_sc_hd__nand2_2]
    elrig::write_text [file join $elrig::root build model sky130_fd_sc_hd__nand2_2 nokit_case.dict] \
        {branches {{related A output Y side {B 1} follows 0} {related B output Y side {A 1} follows 0}}}
    set elrig::wire::written_cache(hd,nokit_case) {path written.lib cells {sky130_fd_sc_hd__nand2_2 {outputs {Y {timing {{related_pin B}}}}}}}
} -body {
    set id 0
    set points [elrig::wire::ladder_points sky130_fd_sc_hd__nand2_2 nokit_case met2 {1000 2000} {35.0} id]
    set elrig::wire::written_cache(hd,nokit_case) {path written.lib cells {}}
    list [lsort -unique [lmap point $points {dict get $point related}]] [llength $points] \
        [failure {elrig::wire::ladder_points sky130_fd_sc_hd__nand2_2 nokit_case met2 {1000} {35.0} id}]
} -cleanup {
    file delete -force $elrig::root
    set elrig::root $savedRoot
    unset -nocomplain elrig::wire::written_cache(hd,nokit_case)
} -result {B 2 {ELRIG WIRE: sky130_fd_sc_hd__nand2_2 has no arc in written.lib}}

test wire-7.2 {receiver_capacitance: the model's pin when the written library leaves inv_4 out, else a failure} -setup {
    set savedRoot $elrig::root
    set elrig::root [file join [temporaryDirectory] wire-7.2]
    file mkdir [file join $elrig::root build model sky130_fd_sc_hd__inv_4]
    elrig::write_text [file join $elrig::root build model sky130_fd_sc_hd__inv_4 nokit_case.dict] \
        {capacitance {A {rise_capacitance 8.86 fall_capacitance 8.85 capacitance 8.855}}}
} -body {
    set written {path written.lib corner nokit_case cells {sky130_fd_sc_hd__inv_4 {inputs {A {capacitance 9.004}}}}}
    set own [elrig::wire::receiver_capacitance $written hd]
    set model [elrig::wire::receiver_capacitance [dict replace $written cells {}] hd]
    file delete [file join $elrig::root build model sky130_fd_sc_hd__inv_4 nokit_case.dict]
    list $own $model [failure {elrig::wire::receiver_capacitance [dict replace $written cells {}] hd}]
} -cleanup {
    file delete -force $elrig::root
    set elrig::root $savedRoot
} -result {9.004 8.855 {ELRIG INPUT: sky130_fd_sc_hd__inv_4 at nokit_case has no model: run 'elrig probe -cell sky130_fd_sc_hd__inv_4 -corner nokit_case' first}}

cleanupTests
