# ------------------------------------------------------------------------------
# interpolate.test: bilinear lookup in Liberty NLDM tables
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elrig

# ==============================================================================
# Helpers
# ==============================================================================

proc near {expected actual} {
    expr {[string is double -strict $actual]
          && abs($actual - $expected) <= 1e-9 * max(1.0, abs($expected))}
}
customMatch near near

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error: $message"
    }
    return [list [dict get $options -errorcode] $message]
}

# Entry (i, j) is 1 + 2i + 3j + 5ij, so the cross term keeps it off a plane.
set index1 {0.01 0.05 0.2}
set index2 {0.001 0.004 0.02}
set table {
    {1  4  7}
    {3 11 19}
    {5 18 31}
}

# ==============================================================================
# Lookup
# ==============================================================================

test interpolate-1.1 {first interval on both axes} -match near -body {
    elrig::predict::interpolate $index1 $index2 $table 0.02 0.0025
} -result 3.625

test interpolate-1.2 {last interval on both axes} -match near -body {
    elrig::predict::interpolate $index1 $index2 $table 0.08 0.008
} -result 14.65

test interpolate-1.3 {on a grid point} -match near -body {
    elrig::predict::interpolate $index1 $index2 $table 0.05 0.02
} -result 19

test interpolate-1.4 {on the grid in index_1 only} -match near -body {
    elrig::predict::interpolate $index1 $index2 $table 0.2 0.0025
} -result 11.5

test interpolate-1.5 {past the table, extrapolated from the last interval} -match near -body {
    elrig::predict::interpolate $index1 $index2 $table 0.26 0.028
} -result 43.3

test interpolate-1.6 {below the table, extrapolated from the first interval} -match near -body {
    elrig::predict::interpolate $index1 $index2 $table 0.0 -0.0005
} -result -0.375

test interpolate-1.7 {first corner} -match near -body {
    elrig::predict::interpolate $index1 $index2 $table 0.01 0.001
} -result 1

test interpolate-1.8 {one-point index_1} -match near -body {
    elrig::predict::interpolate {0.1} $index2 {{1 4 7}} 3.0 0.0025
} -result 2.5

test interpolate-1.9 {one-point index_2} -match near -body {
    elrig::predict::interpolate $index1 {0.004} {{4} {11} {18}} 0.125 9.0
} -result 14.5

test interpolate-1.10 {one-point table} -match near -body {
    elrig::predict::interpolate {0.1} {0.004} {{7.5}} 0.3 0.0
} -result 7.5

# ==============================================================================
# Bad tables
# ==============================================================================

test interpolate-2.1 {repeated index_1 entry} -match glob -body {
    failure {elrig::predict::interpolate {0.01 0.05 0.05} $index2 $table 0.02 0.002}
} -result {{ELRIG INPUT} {*index_1 is not strictly increasing at entry 2*}}

test interpolate-2.2 {decreasing index_2} -match glob -body {
    failure {elrig::predict::interpolate $index1 {0.02 0.004 0.001} $table 0.02 0.002}
} -result {{ELRIG INPUT} {*index_2 is not strictly increasing at entry 1*}}

test interpolate-2.3 {missing table row} -match glob -body {
    failure {elrig::predict::interpolate $index1 $index2 {{1 4 7} {3 11 19}} 0.02 0.002}
} -result {{ELRIG INPUT} {*table has 2 rows, index_1 has 3 points}}

test interpolate-2.4 {short table row} -match glob -body {
    failure {elrig::predict::interpolate $index1 $index2 {{1 4 7} {3 11} {5 18 31}} 0.02 0.002}
} -result {{ELRIG INPUT} {*table row 1 does not have the 3 entries*}}

test interpolate-2.5 {non-numeric table entry} -match glob -body {
    failure {elrig::predict::interpolate $index1 $index2 {{1 4 7} {3 1l 19} {5 18 31}} 0.02 0.002}
} -result {{ELRIG INPUT} {*table entry (1, 1) is not a finite number: '1l'}}

test interpolate-2.6 {non-numeric index entry} -match glob -body {
    failure {elrig::predict::interpolate {0.01 abc 0.2} $index2 $table 0.02 0.002}
} -result {{ELRIG INPUT} {*index_1 entry 1 is not a finite number*}}

test interpolate-2.7 {non-numeric point} -match glob -body {
    failure {elrig::predict::interpolate $index1 $index2 $table 0.02 {}}
} -result {{ELRIG INPUT} {*point on index_2 is not a finite number*}}

test interpolate-2.8 {empty index} -match glob -body {
    failure {elrig::predict::interpolate {} $index2 {} 0.02 0.002}
} -result {{ELRIG INPUT} {*index_1 is empty*}}

cleanupTests
