# ------------------------------------------------------------------------------
# fit.tcl: least squares by Householder QR and Levenberg-Marquardt
# ------------------------------------------------------------------------------

namespace eval elrig::fit {
    variable rank_limit    1e-10
    variable step_relative 1e-7
    variable step_floor    1e-6
    variable damping_start 1e-3
    variable damping_least 1e-15
    variable damping_most  1e32
}

# ==============================================================================
# Checks
# ==============================================================================

proc elrig::fit::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }

    # NaN makes abs() raise rather than compare false.
    if {[catch {expr {abs(double($value)) < Inf}} bounded]} {
        return 0
    }
    return $bounded
}

proc elrig::fit::finite_list {context values} {
    set index 0
    foreach value $values {
        if {![finite $value]} {
            elrig::fail FIT "$context: entry $index is not a finite number: '$value'"
        }
        incr index
    }
}

proc elrig::fit::check_system {A b} {
    if {[catch {llength $A} rows] || [catch {llength $b} length]} {
        elrig::fail FIT "lstsq: matrix or right side is not a list"
    }
    if {$rows == 0} {
        elrig::fail FIT "lstsq: matrix has no rows"
    }
    if {$rows != $length} {
        elrig::fail FIT "lstsq: matrix has $rows rows but right side has $length entries"
    }

    set columns [llength [lindex $A 0]]
    if {$columns == 0} {
        elrig::fail FIT "lstsq: matrix has no columns"
    }
    set i 0
    foreach row $A {
        if {[catch {llength $row} width]} {
            elrig::fail FIT "lstsq: row $i is not a list"
        }
        if {$width != $columns} {
            elrig::fail FIT "lstsq: row $i has $width entries, row 0 has $columns"
        }
        finite_list "lstsq: row $i" $row
        incr i
    }
    finite_list "lstsq: right side" $b

    if {$rows < $columns} {
        elrig::fail FIT "lstsq: $rows rows cannot fix $columns unknowns"
    }
    return [list $rows $columns]
}

# ==============================================================================
# Householder QR
# ==============================================================================

# Caller has checked shapes and entries. limit is the least |R_kk| relative to
# the norm of column k; a column under it is reported as dependent.
proc elrig::fit::solve {A b limit} {
    set rows    [llength $A]
    set columns [llength [lindex $A 0]]

    # Column storage
    set matrix {}
    set norms  {}
    for {set j 0} {$j < $columns} {incr j} {
        set column {}
        set sum 0.0
        foreach row $A {
            set value [expr {double([lindex $row $j])}]
            lappend column $value
            set sum [expr {$sum + $value * $value}]
        }
        lappend matrix $column
        lappend norms [expr {sqrt($sum)}]
    }
    set right {}
    foreach value $b {
        lappend right [expr {double($value)}]
    }

    # Reflections
    set diagonal {}
    for {set k 0} {$k < $columns} {incr k} {
        set column [lindex $matrix $k]
        set sum 0.0
        for {set i $k} {$i < $rows} {incr i} {
            set value [lindex $column $i]
            set sum [expr {$sum + $value * $value}]
        }
        set length [expr {sqrt($sum)}]
        if {$length == 0.0} {
            lappend diagonal 0.0
            continue
        }

        set head [lindex $column $k]
        set alpha [expr {$head >= 0.0 ? -$length : $length}]
        set v [list [expr {$head - $alpha}]]
        for {set i [expr {$k + 1}]} {$i < $rows} {incr i} {
            lappend v [lindex $column $i]
        }
        set vv [expr {$sum - $head * $head + ($head - $alpha) * ($head - $alpha)}]

        lset matrix $k $k $alpha
        for {set i [expr {$k + 1}]} {$i < $rows} {incr i} {
            lset matrix $k $i 0.0
        }
        for {set j [expr {$k + 1}]} {$j < $columns} {incr j} {
            set target [lindex $matrix $j]
            set dot 0.0
            set i $k
            foreach vi $v {
                set dot [expr {$dot + $vi * [lindex $target $i]}]
                incr i
            }
            set scale [expr {2.0 * $dot / $vv}]
            set i $k
            foreach vi $v {
                lset target $i [expr {[lindex $target $i] - $scale * $vi}]
                incr i
            }
            lset matrix $j $target
        }
        set dot 0.0
        set i $k
        foreach vi $v {
            set dot [expr {$dot + $vi * [lindex $right $i]}]
            incr i
        }
        set scale [expr {2.0 * $dot / $vv}]
        set i $k
        foreach vi $v {
            lset right $i [expr {[lindex $right $i] - $scale * $vi}]
            incr i
        }
        lappend diagonal $alpha
    }

    # Rank
    for {set k 0} {$k < $columns} {incr k} {
        set pivot [expr {abs([lindex $diagonal $k])}]
        set norm  [lindex $norms $k]
        if {$pivot == 0.0 || $pivot <= $limit * $norm} {
            set ratio [expr {$norm > 0.0 ? $pivot / $norm : 0.0}]
            elrig::fail FIT [format "lstsq: rank deficient, column %d (from 0) depends on the columns before it (|R| %.3g of column norm %.3g, ratio %.3g, limit %.3g)" \
                $k $pivot $norm $ratio $limit]
        }
    }

    # Back substitution
    set x [lrepeat $columns 0.0]
    for {set k [expr {$columns - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $right $k]
        for {set j [expr {$k + 1}]} {$j < $columns} {incr j} {
            set sum [expr {$sum - [lindex $matrix $j $k] * [lindex $x $j]}]
        }
        lset x $k [expr {$sum / [lindex $diagonal $k]}]
    }
    foreach value $x {
        if {![finite $value]} {
            elrig::fail FIT "lstsq: solution overflowed: $x"
        }
    }
    return $x
}

# ==============================================================================
# Linear least squares
# ==============================================================================

proc elrig::fit::lstsq {A b} {
    variable rank_limit
    check_system $A $b
    return [solve $A $b $rank_limit]
}

proc elrig::fit::weighted {A b w} {
    if {[catch {llength $w} count] || [catch {llength $A} rows]} {
        elrig::fail FIT "weighted: weights or matrix is not a list"
    }
    if {$count != $rows} {
        elrig::fail FIT "weighted: $count weights for $rows rows"
    }
    finite_list "weighted: weights" $w
    check_system $A $b

    set scaled_rows  {}
    set scaled_right {}
    foreach row $A value $b weight $w {
        set scaled {}
        foreach entry $row {
            lappend scaled [expr {$weight * $entry}]
        }
        lappend scaled_rows $scaled
        lappend scaled_right [expr {$weight * $value}]
    }
    return [lstsq $scaled_rows $scaled_right]
}

# ==============================================================================
# Levenberg-Marquardt
# ==============================================================================

# Returns the residual vector, or the empty string for a point where the model
# overflows. Anything else that is not a list of numbers is an error.
proc elrig::fit::evaluate {name residual p count where} {
    try {
        set r [{*}$residual $p]
    } trap {ARITH} {} {
        return ""
    }
    if {[catch {llength $r} length]} {
        elrig::fail FIT "lm $name: residual at $where is not a list"
    }
    if {$count >= 0 && $length != $count} {
        elrig::fail FIT "lm $name: residual at $where has $length entries, expected $count"
    }
    foreach value $r {
        if {![string is double -strict $value]} {
            elrig::fail FIT "lm $name: residual at $where holds a non-number: '$value'"
        }
        if {![finite $value]} {
            return ""
        }
    }
    return $r
}

proc elrig::fit::cost {r} {
    set sum 0.0
    foreach value $r {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# A parameter at or near zero is stepped as if it were step_floor in size, so
# the step stays clear of the roundoff in the residual.
proc elrig::fit::jacobian {name residual p r} {
    variable step_relative
    variable step_floor
    set count [llength $r]

    set columns {}
    set j 0
    foreach value $p {
        set step    [expr {$step_relative * max(abs($value), $step_floor)}]
        set moved   [expr {$value + $step}]
        set step    [expr {$moved - $value}]
        set point   [lreplace $p $j $j $moved]
        set shifted [evaluate $name $residual $point $count "parameter $j step"]
        if {$shifted eq ""} {
            elrig::fail FIT "lm $name: residual is not finite at the difference step of parameter $j"
        }
        set column {}
        foreach high $shifted low $r {
            lappend column [expr {($high - $low) / $step}]
        }
        lappend columns $column
        incr j
    }
    return $columns
}

proc elrig::fit::lm {residual p0 args} {
    variable damping_start
    variable damping_least
    variable damping_most

    # Options
    set options [elrig::options "lm" {-iterations 200 -tolerance 1e-10 -name fit} $args]
    set name       [dict get $options -name]
    set iterations [elrig::integer "lm $name" -iterations [dict get $options -iterations]]
    set tolerance  [dict get $options -tolerance]
    if {![finite $tolerance] || $tolerance <= 0.0} {
        elrig::fail USAGE "lm $name: -tolerance must be a positive number, got '$tolerance'"
    }

    # Start point
    if {[catch {llength $p0} count] || $count == 0} {
        elrig::fail FIT "lm $name: no start parameters"
    }
    finite_list "lm $name: start parameters" $p0
    set p {}
    foreach value $p0 {
        lappend p [expr {double($value)}]
    }
    set r [evaluate $name $residual $p -1 start]
    if {$r eq ""} {
        elrig::fail FIT "lm $name: residual is not finite at the start point $p"
    }
    set length [llength $r]
    if {$length < $count} {
        elrig::fail FIT "lm $name: $length residuals cannot fix $count parameters"
    }
    set cost [cost $r]

    set lambda    $damping_start
    set scales    [lrepeat $count 0.0]
    set fresh     1
    set done      [expr {$cost == 0.0}]
    set iteration 0

    while {!$done} {
        if {$iteration >= $iterations} {
            elrig::fail FIT [format "lm %s: no convergence in %d iterations (cost %.6g, parameters %s)" \
                $name $iterations $cost $p]
        }
        incr iteration

        # Jacobian and column scale
        if {$fresh} {
            set columns [jacobian $name $residual $p $r]
            set j 0
            foreach column $columns {
                set norm [expr {sqrt([cost $column])}]
                if {$norm > [lindex $scales $j]} {
                    lset scales $j $norm
                }
                incr j
            }
            set fresh 0
        }

        # Damped step
        set rows  {}
        set right {}
        for {set i 0} {$i < $length} {incr i} {
            set row {}
            foreach column $columns {
                lappend row [lindex $column $i]
            }
            lappend rows $row
            lappend right [expr {-[lindex $r $i]}]
        }
        set root [expr {sqrt($lambda)}]
        set j 0
        foreach scale $scales {
            set row [lrepeat $count 0.0]
            lset row $j [expr {$root * ($scale > 0.0 ? $scale : 1.0)}]
            lappend rows $row
            lappend right 0.0
            incr j
        }

        # The damping rows keep the system full rank, so only a zero pivot fails.
        if {[catch {solve $rows $right 0.0} delta]} {
            set lambda [expr {$lambda * 10.0}]
            if {$lambda > $damping_most} {
                elrig::fail FIT "lm $name: damped step cannot be solved at parameters $p"
            }
            continue
        }

        # Trial point
        set trial     {}
        set step_size 0.0
        set size      0.0
        foreach value $p change $delta scale $scales {
            set weight [expr {$scale > 0.0 ? $scale : 1.0}]
            lappend trial [expr {$value + $change}]
            set step_size [expr {$step_size + ($weight * $change) ** 2}]
            set size [expr {$size + ($weight * $value) ** 2}]
        }
        set step_size [expr {sqrt($step_size)}]
        set size      [expr {sqrt($size)}]
        set trial_r [evaluate $name $residual $trial $length "iteration $iteration"]
        set trial_cost [expr {$trial_r eq "" ? Inf : [cost $trial_r]}]

        # Accept or reject
        if {$trial_cost < $cost} {
            set drop [expr {($cost - $trial_cost) / $cost}]
            set p      $trial
            set r      $trial_r
            set cost   $trial_cost
            set fresh  1
            set lambda [expr {max($lambda / 10.0, $damping_least)}]
            if {$drop <= $tolerance || $cost == 0.0} {
                set done 1
            }
        } else {
            set lambda [expr {$lambda * 10.0}]
        }

        # Stop tests
        if {$step_size <= $tolerance * $size} {
            set done 1
        }

        # Damping this large means no step lowers the cost: a stationary point.
        if {$lambda > $damping_most} {
            set done 1
        }
    }

    return [dict create params $p cost $cost iterations $iteration]
}

# ==============================================================================
# Surface forms
# ==============================================================================

# Forms of delay and transition against input slew s (ps) and load c (fF).
# A projected form is a sum of basis terms whose coefficients come from least
# squares inside the nonlinear fit, so Levenberg-Marquardt only sees theta. A
# direct form is nonlinear in all its parameters. Parameters that must stay
# positive are fitted as logarithms.
#
#   bilinear  d0 + ks s + Rd c + ksc s c
#   root      a + b s + r c + k sqrt(s (c + ci))
#   hyp       a + b s + r c + k sqrt(T (s + x0 T)),      T = c + ci
#   stage     a + b s + r c + m s c + k sqrt(s + s1) + q sqrt(c + ci)
#   stagelog  a + b s + r c + m s c + k ln(s + s1) + q sqrt(c + ci)
#   stagehyp  a + b s + r c + k sqrt(s + s1) + q sqrt(T (s + x0 T))
#   knee      ((g T)^p + (b s + k sqrt(s T))^p)^(1/p),  T = c + ci
#   kneetwo   ((g T)^p + (b s + k sqrt(s (c + cs)))^p)^(1/p)
#   kneepow   ((g T)^p + (k s^q (c + cs)^r)^p)^(1/p)
namespace eval elrig::fit {
    variable forms {
        bilinear {kind projected starts {{}}}
        root     {kind projected starts {{0.0} {2.3} {4.6}}}
        hyp      {kind projected starts {{0.0 -2.0} {1.6 -2.0} {0.0 1.0} {1.6 1.0}}}
        stage    {kind projected starts {{0.0 2.3} {2.3 2.3} {0.0 4.6} {2.3 4.6}}}
        stagelog {kind projected starts {{0.0 2.3} {2.3 2.3} {0.0 4.6} {2.3 4.6}}}
        stagehyp {kind projected starts {{0.0 2.3 -2.0} {1.6 4.6 -2.0} {0.0 4.6 1.0} {1.6 2.3 1.0}}}
        knee     {kind direct}
        kneetwo  {kind direct}
        kneepow  {kind direct}
    }
}

proc elrig::fit::basis {form s c theta} {
    switch -- $form {
        bilinear {
            return [list 1.0 $s $c [expr {$s * $c}]]
        }
        root {
            set ci [expr {exp([lindex $theta 0])}]
            return [list 1.0 $s $c [expr {sqrt($s * ($c + $ci))}]]
        }
        hyp {
            lassign $theta u v
            set t [expr {$c + exp($u)}]
            return [list 1.0 $s $c [expr {sqrt($t * ($s + exp($v) * $t))}]]
        }
        stage {
            lassign [lmap value $theta {bounded $value}] u v
            return [list 1.0 $s $c [expr {$s * $c}] [expr {sqrt($s + exp($v))}] [expr {sqrt($c + exp($u))}]]
        }
        stagehyp {
            lassign [lmap value $theta {bounded $value}] u v w
            set t [expr {$c + exp($u)}]
            return [list 1.0 $s $c [expr {sqrt($s + exp($v))}] [expr {sqrt($t * ($s + exp($w) * $t))}]]
        }
        stagelog {
            lassign [lmap value $theta {bounded $value}] u v
            return [list 1.0 $s $c [expr {$s * $c}] [expr {log($s + exp($v))}] [expr {sqrt($c + exp($u))}]]
        }
        default {
            elrig::fail FIT "unknown projected form '$form'"
        }
    }
}

# The offsets of the stage forms are held to 0.001 to 160000 (ps or fF).
# Beyond that range their terms turn into a constant or a line, the basis
# loses rank and the least-squares step fails.
proc elrig::fit::bounded {value} {
    return [expr {min(max($value, -7.0), 12.0)}]
}

# The p-norm of the fast and slow parts, scaled by the larger of them so that
# the powers stay in range for large p.
proc elrig::fit::knee_blend {fast slow p} {
    set big [expr {max($fast, $slow)}]
    return [expr {$big * pow(pow($fast / $big, $p) + pow($slow / $big, $p), 1.0 / $p)}]
}

proc elrig::fit::direct {form s c params} {
    switch -- $form {
        knee {
            lassign $params lg lb lk lp lci
            set t [expr {$c + exp($lci)}]
            set p [expr {exp($lp)}]
            set fast [expr {exp($lg) * $t}]
            set slow [expr {exp($lb) * $s + exp($lk) * sqrt($s * $t)}]
            return [knee_blend $fast $slow $p]
        }
        kneetwo {
            lassign $params lg lb lk lp lci lcs
            set t [expr {$c + exp($lci)}]
            set p [expr {exp($lp)}]
            set fast [expr {exp($lg) * $t}]
            set slow [expr {exp($lb) * $s + exp($lk) * sqrt($s * ($c + exp($lcs)))}]
            return [knee_blend $fast $slow $p]
        }
        kneepow {
            lassign $params lg lk q r lp lci lcs
            set t [expr {$c + exp($lci)}]
            set p [expr {exp($lp)}]
            set fast [expr {exp($lg) * $t}]
            set slow [expr {exp($lk) * pow($s, $q) * pow($c + exp($lcs), $r)}]
            return [knee_blend $fast $slow $p]
        }
        default {
            elrig::fail FIT "unknown direct form '$form'"
        }
    }
}

# Fixed starting points of a direct form, scaled from the samples' corners.
proc elrig::fit::direct_starts {form samples} {
    set fast 0.0
    set slow 0.0
    set smax 0.0
    set cmax 0.0
    foreach sample $samples {
        lassign $sample s c y
        set smax [expr {max($smax, $s)}]
        set cmax [expr {max($cmax, $c)}]
    }
    set smin Inf
    set cmin Inf
    foreach sample $samples {
        lassign $sample s c y
        set smin [expr {min($smin, $s)}]
        set cmin [expr {min($cmin, $c)}]
    }
    foreach sample $samples {
        lassign $sample s c y
        if {$s == $smin && $c == $cmax} { set fast [expr {max(abs($y), 1.0) / $c}] }
        if {$s == $smax && $c == $cmin} { set slow [expr {max(abs($y), 1.0) / $s}] }
    }
    if {$fast <= 0.0 || $slow <= 0.0} {
        elrig::fail FIT "form $form needs the corners (least slew, largest load) and (largest slew, least load) among the samples"
    }
    set starts {}
    foreach p {2.0 8.0} {
        foreach ci {1.0 5.0} {
            set start [list [expr {log($fast)}] [expr {log(0.5 * $slow)}] [expr {log(0.5)}] [expr {log($p)}] [expr {log($ci)}]]
            if {$form eq "kneetwo"} {
                lappend starts [concat $start [expr {log($ci)}]] [concat $start [expr {log($ci) + 2.0}]]
            } elseif {$form eq "kneepow"} {
                lassign $start lg lb lk lp lci
                foreach q {0.5 0.8} {
                    lappend starts [list $lg [expr {$lb - 2.0}] $q 0.3 $lp $lci $lci]
                }
            } else {
                lappend starts $start
            }
        }
    }
    return $starts
}

# Residuals are weighted by the bound, max(5 percent of the value, 2 ps).
proc elrig::fit::weight {value} {
    return [expr {1.0 / max(0.05 * abs($value), 2.0)}]
}

proc elrig::fit::linear_part {form samples theta} {
    set rows {}
    set targets {}
    set weights {}
    foreach sample $samples {
        lassign $sample s c y
        lappend rows [basis $form $s $c $theta]
        lappend targets $y
        lappend weights [weight $y]
    }
    set coefficients [weighted $rows $targets $weights]
    set residuals {}
    foreach row $rows y $targets w $weights {
        set value 0.0
        foreach a $row b $coefficients {
            set value [expr {$value + $a * $b}]
        }
        lappend residuals [expr {($value - $y) * $w}]
    }
    return [list $coefficients $residuals]
}

proc elrig::fit::projected {form samples theta} {
    return [lindex [linear_part $form $samples $theta] 1]
}

proc elrig::fit::direct_residuals {form samples params} {
    set residuals {}
    foreach sample $samples {
        lassign $sample s c y
        lappend residuals [expr {([direct $form $s $c $params] - $y) * [weight $y]}]
    }
    return $residuals
}

# samples: list of {s c value}. Returns a surface dict; the fit with the least
# weighted cost over the fixed starts, and a warm start (the parameters of an
# earlier fit of the same form) where one is given, is kept.
proc elrig::fit::surface {form samples {name surface} {warm {}}} {
    variable forms
    if {![dict exists $forms $form]} {
        elrig::fail FIT "$name: unknown surface form '$form'"
    }
    set kind [dict get $forms $form kind]
    if {$kind eq "direct"} {
        set starts [direct_starts $form $samples]
    } else {
        set starts [dict get $forms $form starts]
    }
    if {[llength $warm]} {
        set starts [linsert $starts 0 $warm]
    }

    set best {}
    if {$kind eq "direct"} {
        set count [llength [lindex $starts 0]]
        if {[llength $samples] < $count} {
            elrig::fail FIT "$name: form $form needs $count points, got [llength $samples]"
        }
        set refused {}
        foreach start $starts {
            if {[catch {lm [list elrig::fit::direct_residuals $form $samples] $start -name "$name ($form)" -iterations 400} result]} {
                lappend refused $result
                continue
            }
            set params [dict get $result params]
            set cost [dict get $result cost]
            if {$best eq "" || $cost < [dict get $best cost]} {
                set best [dict create form $form theta $params coefficients {} cost $cost correction {}]
            }
        }
        if {$best eq ""} {
            elrig::fail FIT "$name: no start of form $form converged: [join $refused {; }]"
        }
        return $best
    }

    set count [expr {[llength [basis $form 1.0 1.0 [lindex $starts 0]]] + [llength [lindex $starts 0]]}]
    if {[llength $samples] < $count} {
        elrig::fail FIT "$name: form $form needs $count points, got [llength $samples]"
    }
    set refused {}
    foreach start $starts {
        if {![llength $start]} {
            set theta {}
        } elseif {[catch {lm [list elrig::fit::projected $form $samples] $start -name "$name ($form)" -iterations 2000} result]} {
            lappend refused $result
            continue
        } else {
            set theta [dict get $result params]
        }
        lassign [linear_part $form $samples $theta] coefficients residuals
        set cost [cost $residuals]
        if {$best eq "" || $cost < [dict get $best cost]} {
            set best [dict create form $form theta $theta coefficients $coefficients cost $cost correction {}]
        }
    }
    if {$best eq ""} {
        elrig::fail FIT "$name: no start of form $form converged: [join $refused {; }]"
    }
    return $best
}

proc elrig::fit::value {surface s c} {
    set form [dict get $surface form]
    if {[llength [dict get $surface coefficients]]} {
        set row [basis $form $s $c [dict get $surface theta]]
        set value 0.0
        foreach a $row b [dict get $surface coefficients] {
            set value [expr {$value + $a * $b}]
        }
    } else {
        set value [direct $form $s $c [dict get $surface theta]]
    }
    set correction [dict get $surface correction]
    if {[llength $correction]} {
        set value [expr {$value + [spline_value $correction $s $c]}]
    }
    return $value
}

# ==============================================================================
# Residual correction
# ==============================================================================

# A thin-plate spline in log slew and log load, through the residuals at the
# training points. Coordinates are scaled to the trained box.
proc elrig::fit::spline_place {box s c} {
    lassign $box s0 s1 c0 c1
    return [list [expr {log($s / $s0) / log($s1 / $s0)}] [expr {log($c / $c0) / log($c1 / $c0)}]]
}

proc elrig::fit::kernel {r} {
    if {$r <= 0.0} {
        return 0.0
    }
    return [expr {$r * $r * log($r)}]
}

proc elrig::fit::spline {surface samples box} {
    set places {}
    set residuals {}
    foreach sample $samples {
        lassign $sample s c y
        lappend places [spline_place $box $s $c]
        set plain [dict merge $surface {correction {}}]
        lappend residuals [expr {$y - [value $plain $s $c]}]
    }
    set count [llength $places]
    set rows {}
    foreach here $places {
        set row {}
        foreach there $places {
            lappend row [kernel [expr {hypot([lindex $here 0] - [lindex $there 0], [lindex $here 1] - [lindex $there 1])}]]
        }
        lappend rows [concat $row 1.0 $here]
    }
    foreach column {0 1 2} {
        set row {}
        foreach place $places {
            lappend row [expr {$column == 0 ? 1.0 : [lindex $place [expr {$column - 1}]]}]
        }
        lappend rows [concat $row 0.0 0.0 0.0]
    }
    set solution [lstsq $rows [concat $residuals 0.0 0.0 0.0]]
    return [dict create box $box places $places weights [lrange $solution 0 $count-1] \
        affine [lrange $solution $count end]]
}

proc elrig::fit::spline_value {spline s c} {
    set here [spline_place [dict get $spline box] $s $c]
    lassign $here x y
    lassign [dict get $spline affine] a0 a1 a2
    set value [expr {$a0 + $a1 * $x + $a2 * $y}]
    foreach place [dict get $spline places] w [dict get $spline weights] {
        set value [expr {$value + $w * [kernel [expr {hypot($x - [lindex $place 0], $y - [lindex $place 1])}]]}]
    }
    return $value
}

# ==============================================================================
# Named terms
# ==============================================================================

# d0, ks, Rd and ksc are the value, slopes and cross slope of the surface at
# the centre of the grid (ps, ps/ps, kohm, ps/ps/fF), by central differences.
proc elrig::fit::terms {surface s c} {
    set hs [expr {0.01 * $s}]
    set hc [expr {0.01 * $c}]
    set f00 [value $surface $s $c]
    set fp0 [value $surface [expr {$s + $hs}] $c]
    set fm0 [value $surface [expr {$s - $hs}] $c]
    set f0p [value $surface $s [expr {$c + $hc}]]
    set f0m [value $surface $s [expr {$c - $hc}]]
    set fpp [value $surface [expr {$s + $hs}] [expr {$c + $hc}]]
    set fpm [value $surface [expr {$s + $hs}] [expr {$c - $hc}]]
    set fmp [value $surface [expr {$s - $hs}] [expr {$c + $hc}]]
    set fmm [value $surface [expr {$s - $hs}] [expr {$c - $hc}]]
    return [dict create \
        d0  $f00 \
        ks  [expr {($fp0 - $fm0) / (2.0 * $hs)}] \
        Rd  [expr {($f0p - $f0m) / (2.0 * $hc)}] \
        ksc [expr {($fpp - $fpm - $fmp + $fmm) / (4.0 * $hs * $hc)}]]
}

# ==============================================================================
# Plans
# ==============================================================================

# A small linear congruential generator, so that plans depend only on the seed.
proc elrig::fit::random {stateName} {
    upvar 1 $stateName state
    set state [expr {(1103515245 * $state + 12345) % 2147483648}]
    return [expr {$state / 2147483648.0}]
}

proc elrig::fit::log_distance {box a b} {
    lassign [spline_place $box {*}$a] x0 y0
    lassign [spline_place $box {*}$b] x1 y1
    return [expr {hypot($x1 - $x0, $y1 - $y0)}]
}

# Greedy maximin: each pick is the candidate farthest from all points chosen
# so far; ties go to the first in a seeded shuffle.
proc elrig::fit::spread {box candidates chosen count seed} {
    set state $seed
    set order [lmap candidate $candidates {list [random state] $candidate}]
    set pool [lmap item [lsort -real -index 0 $order] {lindex $item 1}]
    set picked {}
    while {[llength $picked] < $count && [llength $pool]} {
        set best -1
        set bestDistance -1.0
        set index 0
        foreach candidate $pool {
            set nearest Inf
            foreach other [concat $chosen $picked] {
                set nearest [expr {min($nearest, [log_distance $box $candidate $other])}]
            }
            if {$nearest > $bestDistance} {
                set bestDistance $nearest
                set best $index
            }
            incr index
        }
        lappend picked [lindex $pool $best]
        set pool [lreplace $pool $best $best]
    }
    return $picked
}

# Training plan on the written grid: the 3 by 3 product of the smallest, the
# middle and the largest index for a budget of 9, else the four corners and
# a seeded space-filling pick of the other grid points.
proc elrig::fit::plan {index1 index2 budget {seed 1}} {
    set count1 [llength $index1]
    set count2 [llength $index2]
    if {$budget < 4 || $budget > $count1 * $count2} {
        elrig::fail USAGE "plan: budget $budget must be from 4 to [expr {$count1 * $count2}] for a $count1 by $count2 grid"
    }
    set box [list [lindex $index1 0] [lindex $index1 end] [lindex $index2 0] [lindex $index2 end]]
    if {$budget == 9 && $count1 >= 3 && $count2 >= 3} {
        set points {}
        foreach s [list [lindex $index1 0] [middle $index1] [lindex $index1 end]] {
            foreach c [list [lindex $index2 0] [middle $index2] [lindex $index2 end]] {
                lappend points [list $s $c]
            }
        }
        return $points
    }
    set corners {}
    foreach s [list [lindex $index1 0] [lindex $index1 end]] {
        foreach c [list [lindex $index2 0] [lindex $index2 end]] {
            lappend corners [list $s $c]
        }
    }
    set candidates {}
    foreach s $index1 {
        foreach c $index2 {
            if {[list $s $c] ni $corners} {
                lappend candidates [list $s $c]
            }
        }
    }
    return [concat $corners [spread $box $candidates $corners [expr {$budget - 4}] $seed]]
}

# The pool points nearest each corner of the box. The spread keeps away from
# the training corners, so without these the corners' neighbourhoods went
# unrefined (hd buf_8 cell_rise at 2775 ps and 0.5 fF, 6.8 percent off).
proc elrig::fit::corner_points {box pool count} {
    lassign $box s0 s1 c0 c1
    set result {}
    foreach corner [list [list $s0 $c0] [list $s0 $c1] [list $s1 $c0] [list $s1 $c1]] {
        set ranked [lsort -real -index 0 [lmap point $pool {list [log_distance $box $point $corner] $point}]]
        foreach item [lrange $ranked 0 [expr {$count - 1}]] {
            set point [lindex $item 1]
            if {$point ni $result} {
                lappend result $point
            }
        }
    }
    return $result
}

# Side-state scan places: the four corners of the grid's box and its centre.
proc elrig::fit::scan_places {index1 index2} {
    set places {}
    foreach s [list [lindex $index1 0] [lindex $index1 end]] {
        foreach c [list [lindex $index2 0] [lindex $index2 end]] {
            lappend places [list $s $c]
        }
    }
    lappend places [list [middle $index1] [middle $index2]]
    return $places
}

# The index entry nearest the geometric middle of the axis.
proc elrig::fit::middle {index} {
    set target [expr {sqrt([lindex $index 0] * [lindex $index end])}]
    set best [lindex $index 0]
    foreach value $index {
        if {abs(log($value / $target)) < abs(log($best / $target))} {
            set best $value
        }
    }
    return $best
}

# ==============================================================================
# Grids and errors
# ==============================================================================

namespace eval elrig::fit {
    variable figures        {cell_rise cell_fall rise_transition fall_transition}
    variable model_percent  3.5
    variable model_ps       1.4
    variable budget_most    25
    variable refinement     48
}

# Candidate forms by figure and cell class. Delay takes hyp or stagehyp for
# one stage, and for two stages the forms whose first-stage slew term does
# not scale with the load. The refinement points choose among the candidates,
# and a candidate that cannot be fitted on a training set drops out.
proc elrig::fit::forms_of {figure stages} {
    if {![string match cell_* $figure]} {
        return {knee kneetwo kneepow}
    }
    return [expr {$stages == 1 ? "hyp stagehyp" : "stage stagehyp"}]
}

# Error as a share of a bound max(percent of the value, floor): 1.0 is on the bound.
proc elrig::fit::share {model actual percent floor} {
    return [expr {($model - $actual) / max($percent / 100.0 * abs($actual), $floor)}]
}

# The kit's index grid of one arc, taken from its cell_rise table.
proc elrig::fit::kit_grid {cell library corner related output} {
    set own [elrig::kit::library $cell]
    if {$library ne $own} {
        set cell [elrig::kit::twin $cell]
    }
    set tables [elrig::kit::cell_tables $library $corner $cell]
    if {![dict exists $tables outputs $output]} {
        elrig::fail FIT "$cell: the kit's $library library has no output $output"
    }
    foreach group [dict get $tables outputs $output] {
        if {[dict get $group related_pin] eq $related && [dict exists $group cell_rise index_1]} {
            return [list [dict get $group cell_rise index_1] [dict get $group cell_rise index_2]]
        }
    }
    elrig::fail FIT "$cell: the kit's $library library has no table for $related to $output"
}

# ==============================================================================
# Trained box
# ==============================================================================

namespace eval elrig::fit {
    variable wire_most_um 8000.0
    variable load_ratio   2.0
}

# Largest load of the trained box and of every written table: 8 mm of the
# heaviest metal layer and the largest input pin of the cell set, in whole fF.
# The wire is summed from the tech file's components, so the axis does not
# move with the derived per-um values that the wire model reads.
proc elrig::fit::long_load {corner} {
    variable wire_most_um
    elrig::kit::corner $corner
    set heaviest 0.0
    set record [elrig::ladder::record]
    foreach layer $elrig::wire::layers {
        set wire [elrig::ladder::totals [elrig::ladder::components $record $layer] $wire_most_um]
        set heaviest [expr {max($heaviest, [dict get $wire capacitance])}]
    }
    set receiver 0.0
    foreach library {hdll hd} {
        foreach name $elrig::kit::cell_set {
            set cell sky130_fd_sc_${library}__$name
            dict for {pin values} [dict get [elrig::kit::cell_tables $library $corner $cell] inputs] {
                set receiver [expr {max($receiver, [dict get $values capacitance])}]
            }
        }
    }
    return [expr {int(ceil($heaviest + $receiver))}]
}

# Loads beyond an axis's last entry up to the long-wire load, in whole fF and
# at most a factor of 2 apart. An axis that already reaches it gains none.
proc elrig::fit::extension {index most} {
    variable load_ratio
    set last [lindex $index end]
    if {$last <= 0.0 || $most <= 0.0} {
        elrig::fail FIT "load extension: loads must be positive, got $last and $most fF"
    }
    if {$last >= $most} {
        return {}
    }
    set count [expr {int(ceil(log(double($most) / $last) / log($load_ratio) - 1e-9))}]
    set loads {}
    for {set k 1} {$k < $count} {incr k} {
        set load [expr {round($last * pow(double($most) / $last, double($k) / $count))}]
        if {$load > $last && $load < $most && $load ni $loads} {
            lappend loads $load
        }
    }
    lappend loads $most
    return $loads
}

# Training grid of one arc: the union of both twins' kit grids, so that
# either grid can be written, with loads carried out to long wires.
proc elrig::fit::trained_grid {cell corner related output} {
    set library [elrig::kit::library $cell]
    set twin [elrig::kit::library [elrig::kit::twin $cell]]
    lassign [kit_grid $cell $library $corner $related $output] own1 own2
    lassign [kit_grid $cell $twin $corner $related $output] twin1 twin2
    set index1 [lsort -real -unique [concat $own1 $twin1]]
    set index2 [lsort -real -unique [concat $own2 $twin2]]
    return [list $index1 [concat $index2 [extension $index2 [long_load $corner]]]]
}

# Off-grid quarter points: a quarter and three quarters of the way between
# neighbouring entries in log space, crossed with the entries and the quarter
# points of the other axis. They never meet the midpoints, so the refinement
# set drawn from them leaves every midpoint to the unseen check.
proc elrig::fit::quarterpoints {index1 index2} {
    set axes {}
    foreach index [list $index1 $index2] {
        set quarters {}
        foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
            lappend quarters [expr {pow($low, 0.75) * pow($high, 0.25)}] [expr {pow($low, 0.25) * pow($high, 0.75)}]
        }
        lappend axes [concat $index $quarters]
    }
    set points {}
    foreach s [lindex $axes 0] {
        foreach c [lindex $axes 1] {
            if {$s in $index1 && $c in $index2} {
                continue
            }
            lappend points [list $s $c]
        }
    }
    return $points
}

# Off-grid midpoints: geometric middles of neighbouring entries on each axis,
# crossed with the entries and the middles of the other axis.
proc elrig::fit::midpoints {index1 index2} {
    set middle1 [lmap low [lrange $index1 0 end-1] high [lrange $index1 1 end] {expr {sqrt($low * $high)}}]
    set middle2 [lmap low [lrange $index2 0 end-1] high [lrange $index2 1 end] {expr {sqrt($low * $high)}}]
    set points {}
    foreach s [concat $index1 $middle1] {
        foreach c [concat $index2 $middle2] {
            if {$s in $index1 && $c in $index2} {
                continue
            }
            lappend points [list $s $c]
        }
    }
    return $points
}

# ==============================================================================
# Probe
# ==============================================================================

# Point dicts for the deck stage, one per (slew, load) pair of a branch.
proc elrig::fit::points {branch pairs firstName} {
    upvar 1 $firstName id
    set points {}
    foreach pair $pairs {
        lassign $pair s c
        lappend points [dict create id [incr id] related [dict get $branch related] \
            output [dict get $branch output] side [dict get $branch side] \
            follows [dict get $branch follows] slew $s load $c]
    }
    return $points
}

proc elrig::fit::samples {results figure} {
    return [lmap point $results {list [dict get $point slew] [dict get $point load] [dict get $point $figure]}]
}

# Fits one figure in each candidate form, with and without the residual
# correction, and keeps the fit with the smallest worst error on the
# refinement points. A candidate that cannot be fitted drops out; when none
# can, the refusals are the error.
proc elrig::fit::figure_surface {name figure training refinement box stages {warm {}}} {
    variable model_percent
    variable model_ps
    set candidates {}
    set refused {}
    set thetas {}
    foreach form [forms_of $figure $stages] {
        set start {}
        if {[dict exists $warm $form]} {
            set start [dict get $warm $form]
        }
        if {[catch {surface $form $training "$name $figure" $start} plain]} {
            lappend refused $plain
            continue
        }
        dict set thetas $form [dict get $plain theta]
        lappend candidates $plain
        if {[llength $training] >= 4} {
            lappend candidates [dict replace $plain correction [spline $plain $training $box]]
        }
    }
    if {![llength $candidates]} {
        elrig::fail FIT [join $refused "; "]
    }
    set best {}
    foreach candidate $candidates {
        set worst 0.0
        foreach sample $refinement {
            lassign $sample s c y
            set worst [expr {max($worst, abs([share [value $candidate $s $c] $y $model_percent $model_ps]))}]
        }
        if {$best eq "" || $worst < [dict get $best worst]} {
            set best [dict create surface $candidate worst $worst]
        }
    }
    dict set best thetas $thetas
    return $best
}

# Fit of a branch on its training points, with the worst refinement point
# moved into training while the refinement error exceeds the model's share.
proc elrig::fit::adapt {name branch training refinement box} {
    variable budget_most
    set warm {}
    while 1 {
        set surfaces {}
        set worst 0.0
        set worstPoint -1
        foreach figure [dict get $branch figures] {
            set start {}
            if {[dict exists $warm $figure]} {
                set start [dict get $warm $figure]
            }
            set fitted [figure_surface $name $figure [samples $training $figure] [samples $refinement $figure] $box \
                [dict get $branch stages] $start]
            dict set surfaces $figure [dict get $fitted surface]
            dict set warm $figure [dict get $fitted thetas]
        }
        set index 0
        foreach point $refinement {
            foreach figure [dict get $branch figures] {
                set error [share [value [dict get $surfaces $figure] [dict get $point slew] [dict get $point load]] \
                    [dict get $point $figure] $elrig::fit::model_percent $elrig::fit::model_ps]
                if {abs($error) > $worst} {
                    set worst [expr {abs($error)}]
                    set worstPoint $index
                }
            }
            incr index
        }
        if {$worst <= 1.0 || [llength $training] >= $budget_most || $worstPoint < 0} {
            return [dict create surfaces $surfaces training $training refinement $refinement worst $worst]
        }
        lappend training [lindex $refinement $worstPoint]
        set refinement [lreplace $refinement $worstPoint $worstPoint]
    }
}

# Branches of an arc: one per sense and side state. Within a sense, each
# state that is the slowest for an edge at any scan point supplies that
# edge, so a table entry can take the slowest of them.
proc elrig::fit::branches {cell arc scan} {
    set chosen {}
    set wins {}
    foreach follows {1 0} {
        set states [lmap state [dict get $arc states] {
            if {[dict get $state follows] != $follows} continue
            set state
        }]
        if {![llength $states]} {
            continue
        }
        if {[llength $states] == 1} {
            set key [list $follows [dict get [lindex $states 0] side]]
            dict set chosen $key {rise fall}
            continue
        }

        # Scan results of every state, on the places of the first
        set results {}
        foreach state $states {
            set key [list [dict get $arc related] [dict get $state side]]
            if {![dict exists $scan $key] || ![dict size [dict get $scan $key]]} {
                elrig::fail FIT "$cell: no side-state scan result for arc [dict get $arc related] with [dict get $state side]"
            }
            lappend results [dict get $scan $key]
        }
        set places [dict keys [lindex $results 0]]
        foreach edge {rise fall} {
            foreach place $places {
                set slowest {}
                set slowestDelay -Inf
                foreach state $states result $results {
                    if {![dict exists $result $place cell_$edge]} {
                        elrig::fail FIT "$cell: the side-state scan of arc [dict get $arc related] with [dict get $state side] has no cell_$edge at [join $place {ps, }] fF"
                    }
                    set delay [dict get $result $place cell_$edge]
                    if {$delay > $slowestDelay} {
                        set slowestDelay $delay
                        set slowest $state
                    }
                }
                set key [list $follows [dict get $slowest side]]
                if {![dict exists $chosen $key] || $edge ni [dict get $chosen $key]} {
                    dict lappend chosen $key $edge
                }
                dict lappend wins $key [list $edge {*}$place]
            }
        }
    }

    set branches {}
    dict for {key edges} $chosen {
        lassign $key follows side
        set figures {}
        foreach edge $edges {
            lappend figures cell_$edge ${edge}_transition
        }
        set won {}
        if {[dict exists $wins $key]} {
            set won [dict get $wins $key]
        }
        lappend branches [dict create related [dict get $arc related] output [dict get $arc output] \
            follows $follows side $side figures $figures wins $won]
    }
    return $branches
}

proc elrig::probe {args} {
    set options [options probe {-cell REQUIRED -budget 9 -corner tt_025C_1v80 -jobs auto -seed 1} $args]
    set cell   [dict get $options -cell]
    set corner [dict get $options -corner]
    set budget [integer probe -budget [dict get $options -budget] 4 $elrig::fit::budget_most]
    set seed   [integer probe -seed [dict get $options -seed] 1 2147483647]
    set jobs   [dict get $options -jobs]
    set library [elrig::kit::library $cell]
    elrig::kit::corner $corner

    set model [elrig::fit::run_probe $cell $library $corner $budget $seed $jobs]
    elrig::write_text [file join [elrig::build model $cell] $corner.dict] $model
    return [elrig::fit::report $model]
}

proc elrig::fit::run_probe {cell library corner budget seed jobs} {
    variable refinement
    set arcs [elrig::kit::arcs $cell]
    if {![llength $arcs]} {
        elrig::fail FIT "$cell: no timing arc found in its function"
    }

    # Side-state scan at the corners and the centre of the box, for every
    # sense that more than one state sensitizes
    set id 0
    set scanPoints {}
    set grids {}
    foreach arc $arcs {
        set related [dict get $arc related]
        lassign [trained_grid $cell $corner $related [dict get $arc output]] index1 index2
        dict set grids $related [list $index1 $index2]
        set places [scan_places $index1 $index2]
        foreach state [dict get $arc states] {
            set rivals 0
            foreach other [dict get $arc states] {
                incr rivals [expr {[dict get $other follows] == [dict get $state follows]}]
            }
            if {$rivals < 2} {
                continue
            }
            lappend scanPoints {*}[points [dict create related $related output [dict get $arc output] \
                side [dict get $state side] follows [dict get $state follows]] $places id]
        }
    }
    set scan {}
    if {[llength $scanPoints]} {
        foreach point [elrig::ngspice::simulate $cell $corner $scanPoints $jobs] {
            dict set scan [list [dict get $point related] [dict get $point side]] \
                [list [dict get $point slew] [dict get $point load]] $point
        }
    }

    # Training and refinement points of every branch
    set stages [elrig::kit::stages $cell]
    set runs {}
    set allPoints {}
    foreach arc $arcs {
        set related [dict get $arc related]
        lassign [dict get $grids $related] index1 index2
        set box [list [lindex $index1 0] [lindex $index1 end] [lindex $index2 0] [lindex $index2 end]]
        set plan [plan $index1 $index2 $budget $seed]
        set pool [quarterpoints $index1 $index2]
        set edge [corner_points $box $pool 2]
        set rest [lmap point $pool {if {$point in $edge} continue; set point}]
        set refine [concat $edge [spread $box $rest [concat $plan $edge] $refinement $seed]]
        foreach branch [branches $cell $arc $scan] {
            dict set branch stages $stages
            set training [points $branch $plan id]
            set checking [points $branch $refine id]
            lappend runs [dict create arc $arc branch $branch box $box training $training refinement $checking]
            lappend allPoints {*}$training {*}$checking
        }
    }
    set results [elrig::ngspice::simulate $cell $corner $allPoints $jobs]
    set byid {}
    foreach point $results {
        dict set byid [dict get $point id] $point
    }

    # Fits
    set fitted {}
    foreach run $runs {
        set branch [dict get $run branch]
        set name "$cell [dict get $branch related]->[dict get $branch output] ([dict get $branch side])"
        set training   [lmap point [dict get $run training]   {dict get $byid [dict get $point id]}]
        set refinement [lmap point [dict get $run refinement] {dict get $byid [dict get $point id]}]
        set result [adapt $name $branch $training $refinement [dict get $run box]]
        lappend fitted [dict merge $branch [dict create sense [dict get $run arc sense] box [dict get $run box] \
            surfaces [dict get $result surfaces] \
            training [lmap point [dict get $result training] {list [dict get $point slew] [dict get $point load]}] \
            refinement [lmap point [dict get $result refinement] {list [dict get $point slew] [dict get $point load]}] \
            samples [lmap point [dict get $result training] {dict filter $point key slew load cell_rise cell_fall rise_transition fall_transition}] \
            budget [llength [dict get $result training]] refinement_worst [dict get $result worst]]]
    }

    # Pin capacitance
    set capacitance [pin_capacitance $cell $corner $arcs $grids $jobs]

    return [dict create cell $cell library $library corner $corner budget $budget seed $seed \
        arcs [lmap arc $arcs {dict remove $arc states}] grids $grids branches $fitted \
        capacitance $capacitance scan [llength $scanPoints] runs [expr {[llength $scanPoints] + [llength $allPoints]}]]
}

# Charge over swing on each input, with the side inputs of its first state and
# the centre of its grid.
proc elrig::fit::pin_capacitance {cell corner arcs grids jobs} {
    set vdd [dict get [elrig::kit::corner $corner] vdd]
    set points {}
    set id 0
    foreach arc $arcs {
        set related [dict get $arc related]
        if {[lsearch -exact -index 1 $points $related] >= 0} {
            continue
        }
        lassign [dict get $grids $related] index1 index2
        set state [lindex [dict get $arc states] 0]
        lappend points [list [incr id] $related [dict create id $id pin $related output [dict get $arc output] \
            side [dict get $state side] follows [dict get $state follows] \
            slew [middle $index1] load [middle $index2]]]
    }
    lassign [elrig::deck::pincap $cell $corner [lmap point $points {lindex $point 2}]] text measures
    set values [lindex [elrig::ngspice::run [list [dict create label "$cell $corner pin capacitance" text $text]] $jobs] 0]
    set result {}
    foreach point $points {
        lassign $point id pin
        foreach {figure name} [dict get $measures $id] {
            if {![dict exists $values $name]} {
                elrig::fail SPICE "$cell: measure $figure failed on pin $pin"
            }
            set farad [expr {abs([dict get $values $name]) / $vdd * 1e15}]
            if {$farad <= 0.0} {
                elrig::fail SPICE "$cell: $figure of pin $pin is not positive"
            }
            dict set result $pin $figure $farad
        }
        dict set result $pin capacitance [expr {([dict get $result $pin rise_capacitance] + [dict get $result $pin fall_capacitance]) / 2.0}]
    }
    return $result
}

# Four terms per arc and edge at the reference point common to both twins.
proc elrig::fit::report {model} {
    set cell   [dict get $model cell]
    set corner [dict get $model corner]
    set library [dict get $model library]
    set twin [elrig::kit::twin $cell]
    set derate [elrig::twin::derate $library $corner]
    set lines {}
    set scan [dict get $model scan]
    lappend lines "$cell at $corner: starting budget [dict get $model budget] per arc, [dict get $model runs] points run ($scan side-state scan, [expr {[dict get $model runs] - $scan}] training and refinement)"
    lappend lines "terms at the reference point shared with $twin, per ps of measured 20 to 80 percent slew, d0 with the load term removed"
    lappend lines [format "%-4s %-4s %-14s %9s %9s %9s %10s %9s %14s %6s %6s" arc edge "side inputs" "slew (ps)" "load (fF)" \
        "d0 (ps)" "ks (ps/ps)" "Rd (kohm)" "ksc (ps/ps/fF)" budget refine]
    foreach arc [dict get $model arcs] {
        set related [dict get $arc related]
        lassign [elrig::twin::reference_point $cell $corner $related [dict get $arc output]] measured load
        foreach edge {rise fall} {
            set terms [elrig::twin::arc_terms $model $related $edge $measured $load $derate]
            set branch [dict get $terms branch]
            set side [join [lmap {pin bit} [dict get $terms side] {string cat $pin = $bit}] ,]
            if {$side eq ""} { set side - }
            lappend lines [format "%-4s %-4s %-14s %9.2f %9.3f %9.2f %10.4f %9.4f %14.6f %6d %6.2f" \
                $related $edge $side $measured $load \
                [dict get $terms d0] [dict get $terms ks] [dict get $terms Rd] [dict get $terms ksc] \
                [dict get $branch budget] [dict get $branch refinement_worst]]
        }
    }
    return [join $lines \n]
}
