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
