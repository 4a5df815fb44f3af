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
