# ------------------------------------------------------------------------------
# fit.test: least squares and Levenberg-Marquardt solver
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elrig

# ==============================================================================
# Helpers
# ==============================================================================

proc near {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a]
            || abs($a - $e) > $tolerance * max(1.0, abs($e))} {
            return 0
        }
    }
    return 1
}
customMatch near9 {near 1e-9}
customMatch near6 {near 1e-6}
customMatch near5 {near 1e-5}

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error: $message"
    }
    return [list [dict get $options -errorcode] $message]
}

proc decay {xs ys p} {
    lassign $p a b c
    set r {}
    foreach x $xs y $ys {
        lappend r [expr {$a * exp(-$b * $x) + $c - $y}]
    }
    return $r
}

proc line {xs ys p} {
    lassign $p c0 c1
    set r {}
    foreach x $xs y $ys {
        lappend r [expr {$c0 + $c1 * $x - $y}]
    }
    return $r
}

set decay_x {}
set decay_y {}
for {set i 0} {$i <= 10} {incr i} {
    set x [expr {0.5 * $i}]
    lappend decay_x $x
    lappend decay_y [expr {2.5 * exp(-0.7 * $x) + 0.3}]
}

# ==============================================================================
# Linear least squares
# ==============================================================================

test fit-1.1 {lstsq: line through four points} -match near9 -body {
    elrig::fit::lstsq {{1 0} {1 1} {1 2} {1 3}} {1 3 4 7}
} -result {0.9 1.9}

test fit-1.2 {lstsq: exactly determined 3x3 system} -match near9 -body {
    elrig::fit::lstsq {{2 1 -1} {-3 -1 2} {-2 1 2}} {8 -11 -3}
} -result {2 3 -1}

test fit-1.3 {weighted: zero weight drops a row} -match near9 -body {
    elrig::fit::weighted {{1 0} {1 1} {1 2} {1 3}} {1 3 4 7} {1 1 0 1}
} -result {1 2}

test fit-1.4 {lstsq: well-conditioned near case just inside the limit} -match near5 -body {
    elrig::fit::lstsq {
        {1 1 1.000000001}
        {1 2 2.000000004}
        {1 3 3.000000009}
        {1 4 4.000000016}
    } {3.000000001 5.000000004 7.000000009 9.000000016}
} -result {1 1 1}

# ==============================================================================
# Rank
# ==============================================================================

test fit-2.1 {lstsq: two equal columns} -match glob -body {
    failure {elrig::fit::lstsq {{1 1 2} {2 2 3} {3 3 5} {4 4 1}} {1 2 3 4}}
} -result {{ELRIG FIT} {*rank deficient, column 1 *}}

test fit-2.2 {lstsq: dependent part 1e-13 of the column} -match glob -body {
    failure {
        elrig::fit::lstsq {
            {1 1 1.0000000000001}
            {1 2 2.0000000000004}
            {1 3 3.0000000000009}
            {1 4 4.0000000000016}
        } {3 5 7 9}
    }
} -result {{ELRIG FIT} {*rank deficient, column 2 *}}

test fit-2.3 {lstsq: dependent part just past the limit} -match glob -body {
    failure {
        elrig::fit::lstsq {
            {1 1 1.0000000001}
            {1 2 2.0000000004}
            {1 3 3.0000000009}
            {1 4 4.0000000016}
        } {3 5 7 9}
    }
} -result {{ELRIG FIT} {*rank deficient, column 2 *}}

test fit-2.4 {lstsq: zero column} -match glob -body {
    failure {elrig::fit::lstsq {{0 1} {0 2} {0 3}} {1 2 3}}
} -result {{ELRIG FIT} {*rank deficient, column 0 *}}

# ==============================================================================
# Bad input
# ==============================================================================

test fit-3.1 {lstsq: ragged rows} -match glob -body {
    failure {elrig::fit::lstsq {{1 2} {3} {5 6}} {1 2 3}}
} -result {{ELRIG FIT} {*row 1 has 1 entries*}}

test fit-3.2 {lstsq: right side missing an entry} -match glob -body {
    failure {elrig::fit::lstsq {{1 2} {3 4} {5 6}} {1 2}}
} -result {{ELRIG FIT} {*3 rows but right side has 2*}}

test fit-3.3 {lstsq: fewer rows than columns} -match glob -body {
    failure {elrig::fit::lstsq {{1 2 3} {4 5 7}} {1 2}}
} -result {{ELRIG FIT} {*2 rows cannot fix 3 unknowns*}}

test fit-3.4 {lstsq: non-numeric matrix entry} -match glob -body {
    failure {elrig::fit::lstsq {{1 2} {3 x4} {5 6}} {1 2 3}}
} -result {{ELRIG FIT} {*row 1: entry 1 is not a finite number: 'x4'}}

test fit-3.5 {lstsq: non-numeric right side} -match glob -body {
    failure {elrig::fit::lstsq {{1 2} {3 4} {5 6}} {1 two 3}}
} -result {{ELRIG FIT} {*right side: entry 1 *}}

test fit-3.6 {lstsq: infinite entry} -match glob -body {
    failure {elrig::fit::lstsq {{1 2} {3 Inf} {5 6}} {1 2 3}}
} -result {{ELRIG FIT} {*not a finite number: 'Inf'}}

test fit-3.7 {lstsq: NaN entry} -match glob -body {
    failure {elrig::fit::lstsq {{1 2} {3 4} {5 6}} {1 2 NaN}}
} -result {{ELRIG FIT} {*not a finite number: 'NaN'}}

test fit-3.8 {lstsq: empty matrix} -match glob -body {
    failure {elrig::fit::lstsq {} {}}
} -result {{ELRIG FIT} {*no rows*}}

test fit-3.9 {lstsq: row that is not a list} -match glob -body {
    failure {elrig::fit::lstsq [list {1 2} "3 \{4" {5 6}] {1 2 3}}
} -result {{ELRIG FIT} {*row 1 is not a list*}}

test fit-3.10 {weighted: weight count differs from rows} -match glob -body {
    failure {elrig::fit::weighted {{1 0} {1 1} {1 2}} {1 2 3} {1 1}}
} -result {{ELRIG FIT} {*2 weights for 3 rows*}}

# ==============================================================================
# Levenberg-Marquardt
# ==============================================================================

test fit-4.1 {lm: recovers a decaying exponential} -match near6 -body {
    dict get [elrig::fit::lm [list decay $decay_x $decay_y] {1 1 0}] params
} -result {2.5 0.7 0.3}

test fit-4.2 {lm: result dict} -body {
    set result [elrig::fit::lm [list decay $decay_x $decay_y] {1 1 0}]
    list [lsort [dict keys $result]] \
        [expr {[dict get $result cost] < 1e-20}] \
        [expr {[dict get $result iterations] > 1 && [dict get $result iterations] <= 200}]
} -result {{cost iterations params} 1 1}

test fit-4.3 {lm: same answer on every run} -body {
    set first  [elrig::fit::lm [list decay $decay_x $decay_y] {1 1 0}]
    set second [elrig::fit::lm [list decay $decay_x $decay_y] {1 1 0}]
    expr {$first eq $second}
} -result 1

test fit-4.4 {lm: linear problem matches the hand solution} -match near6 -body {
    dict get [elrig::fit::lm [list line {0 1 2 3} {1 3 4 7}] {0 0}] params
} -result {0.9 1.9}

test fit-4.5 {lm: no convergence within the count names the fit} -match glob -body {
    failure {elrig::fit::lm [list decay $decay_x $decay_y] {1 1 0} -iterations 1 -name A_to_Y_rise}
} -result {{ELRIG FIT} {lm A_to_Y_rise: no convergence in 1 iterations*}}

test fit-4.6 {lm: non-number in the residual} -match glob -body {
    failure {elrig::fit::lm {apply {p {list 1 abc 2}}} {1 1} -name A_to_Y_fall}
} -result {{ELRIG FIT} {lm A_to_Y_fall: *non-number: 'abc'}}

test fit-4.7 {lm: non-finite residual at the start} -match glob -body {
    failure {elrig::fit::lm {apply {p {list 1 Inf 2}}} {1 1} -name A_to_Y_fall}
} -result {{ELRIG FIT} {lm A_to_Y_fall: residual is not finite at the start*}}

test fit-4.8 {lm: fewer residuals than parameters} -match glob -body {
    failure {elrig::fit::lm {apply {p {list 1 2}}} {1 1 1} -name A_to_Y_fall}
} -result {{ELRIG FIT} {lm A_to_Y_fall: 2 residuals cannot fix 3 parameters}}

test fit-4.9 {lm: residual length changes between calls} -match glob -body {
    failure {elrig::fit::lm {apply {p {lrange {1 2 3 4} 0 [expr {[lindex $p 0] == 1 ? 3 : 2}]}}} {1 1}}
} -result {{ELRIG FIT} {lm fit: residual at * has 3 entries, expected 4}}

test fit-4.10 {lm: zero iteration count is a usage error} -match glob -body {
    failure {elrig::fit::lm [list decay $decay_x $decay_y] {1 1 0} -iterations 0}
} -result {{ELRIG USAGE} {*-iterations must be an integer*}}

test fit-4.11 {lm: non-positive tolerance is a usage error} -match glob -body {
    failure {elrig::fit::lm [list decay $decay_x $decay_y] {1 1 0} -tolerance 0}
} -result {{ELRIG USAGE} {*-tolerance must be a positive number*}}

cleanupTests
