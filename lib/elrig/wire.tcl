# ------------------------------------------------------------------------------
# wire.tcl: wire-loaded delay and far-end transition
# ------------------------------------------------------------------------------
namespace eval elrig::wire {
    variable layers          {met1 met2 met3 met4 met5}
    variable ceff_passes     40
    variable ceff_tolerance  1e-5
}

# ==============================================================================
# Reduced load
# ==============================================================================

# First three admittance moments (y1 fF, y2 ps fF, y3 ps^2 fF) of a ladder of
# equal pi sections with a receiver at its far end. Resistance in kohm and
# capacitances in fF, so that kohm times fF is ps.
proc elrig::wire::moments {resistance capacitance receiver sections} {
    foreach {name value} [list resistance $resistance capacitance $capacitance receiver $receiver] {
        if {![string is double -strict $value] || $value < 0.0 || !($value < Inf)} {
            elrig::fail WIRE "moments: $name must be a finite number of zero or more, got '$value'"
        }
    }
    if {![string is entier -strict $sections] || $sections < 1} {
        elrig::fail WIRE "moments: sections must be a positive integer, got '$sections'"
    }
    set r [expr {double($resistance) / $sections}]
    set c [expr {double($capacitance) / $sections / 2.0}]

    # From the far end: a shunt half, the series resistor, the near half
    lassign [list [expr {double($receiver)}] 0.0 0.0] y1 y2 y3
    for {set k 0} {$k < $sections} {incr k} {
        set y1 [expr {$y1 + $c}]
        lassign [list $y1 [expr {$y2 - $r * $y1 * $y1}] [expr {$y3 - 2.0 * $r * $y1 * $y2 + $r * $r * $y1 ** 3}]] y1 y2 y3
        set y1 [expr {$y1 + $c}]
    }
    return [list $y1 $y2 $y3]
}

# Pi model {near fF, resistance kohm, far fF} with the same three moments.
proc elrig::wire::pi {y1 y2 y3} {
    if {!($y1 > 0.0) || !($y2 < 0.0) || !($y3 > 0.0)} {
        elrig::fail WIRE "pi model: moments $y1, $y2, $y3 are not those of an RC load"
    }
    set far  [expr {$y2 * $y2 / $y3}]
    set near [expr {$y1 - $far}]
    set resistance [expr {-$y3 * $y3 / ($y2 ** 3)}]
    if {$near < 0.0} {
        elrig::fail WIRE "pi model: moments $y1, $y2, $y3 give a negative near capacitance $near fF"
    }
    return [list $near $resistance $far]
}

# Effective capacitance of a pi load under a ramp of full-swing time 'ramp'
# (ps): the capacitance that takes the same charge up to the 50 percent point.
proc elrig::wire::ceff_of {pi ramp} {
    lassign $pi near resistance far
    set tau [expr {$resistance * $far}]
    if {$tau <= 0.0 || $far <= 0.0} {
        return [expr {$near + $far}]
    }
    set half [expr {$ramp / 2.0}]
    set share [expr {1.0 - $tau / $half * (1.0 - exp(-$half / $tau))}]
    return [expr {$near + $far * $share}]
}

# Fixed point of the effective capacitance, where 'ramp_of' is a command
# prefix that returns the driver's full-swing ramp (ps) at a load (fF). A
# load that does not settle is an error naming the wire.
proc elrig::wire::ceff {pi ramp_of context} {
    variable ceff_passes
    variable ceff_tolerance
    lassign $pi near resistance far
    set load [expr {$near + $far}]
    for {set pass 0} {$pass < $ceff_passes} {incr pass} {
        set ramp [{*}$ramp_of $load]
        set next [ceff_of $pi $ramp]
        if {abs($next - $load) <= $ceff_tolerance * $load} {
            return $next
        }
        set load $next
    }
    elrig::fail WIRE "$context: the effective capacitance does not converge in $ceff_passes passes (last $load fF)"
}

# ==============================================================================
# Driver view of the written Liberty
# ==============================================================================

namespace eval elrig::wire {
    variable written_cache
    array set written_cache {}
}

proc elrig::wire::library_path {library corner} {
    return [file join $elrig::root build lib $corner elrig_${library}__$corner.lib]
}

# Tables of a written library, in ps and fF, with the shipped header's
# thresholds and derate.
proc elrig::wire::written {library corner} {
    variable written_cache
    if {[info exists written_cache($library,$corner)]} {
        return $written_cache($library,$corner)
    }
    set path [library_path $library $corner]
    if {![file exists $path]} {
        elrig::fail INPUT "no written $library library at $corner: run 'make lib' first ($path)"
    }
    set tables [elrig::liberty::read_tables $path]
    dict set tables header [elrig::kit::header $library $corner]
    dict set tables path $path
    set written_cache($library,$corner) $tables
    return $tables
}

proc elrig::wire::arc_of {written cell related} {
    if {![dict exists $written cells $cell]} {
        elrig::fail WIRE "$cell is not in [dict get $written path]"
    }
    dict for {output values} [dict get $written cells $cell outputs] {
        foreach arc [dict get $values timing] {
            if {[dict get $arc related_pin] eq $related} {
                return $arc
            }
        }
    }
    elrig::fail WIRE "$cell has no arc from $related in [dict get $written path]"
}

# A table value at a point inside its index; the wire model never extrapolates.
proc elrig::wire::table_at {arc figure slew load context} {
    set index1 [dict get $arc index_1]
    set index2 [dict get $arc index_2]
    set slack 1e-9
    if {$slew < [lindex $index1 0] * (1 - $slack) || $slew > [lindex $index1 end] * (1 + $slack)} {
        elrig::fail WIRE "$context: slew $slew ps lies outside the written $figure table ([lindex $index1 0] to [lindex $index1 end] ps)"
    }
    if {$load < [lindex $index2 0] * (1 - $slack) || $load > [lindex $index2 end] * (1 + $slack)} {
        elrig::fail WIRE "$context: load $load fF lies outside the written $figure table ([lindex $index2 0] to [lindex $index2 end] fF)"
    }
    return [elrig::predict::interpolate $index1 $index2 [dict get $arc $figure] $slew $load]
}

# Receiver pin: the inv_4 of the same library, as the ladders end in it.
proc elrig::wire::receiver {library} {
    return sky130_fd_sc_${library}__inv_4
}

proc elrig::wire::receiver_capacitance {written library} {
    set cell [receiver $library]
    if {![dict exists $written cells $cell inputs A capacitance]} {
        elrig::fail WIRE "[dict get $written path] has no input capacitance of $cell A, the receiver of every wire"
    }
    return [dict get $written cells $cell inputs A capacitance]
}
