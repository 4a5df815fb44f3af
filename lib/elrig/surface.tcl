# ------------------------------------------------------------------------------
# surface.tcl: delay and transition surfaces and their corrections
# ------------------------------------------------------------------------------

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
# earlier fit of the same form) where one is given, is kept. With 'fixed' 0 a
# warm start alone is tried, which the judged rounds use between their first
# and final fits because a direct form takes seconds per start at 60 points.
proc elrig::fit::surface {form samples {name surface} {warm {}} {fixed 1}} {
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
        if {!$fixed} {
            set starts [list $warm]
        }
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
    # dict size keeps the correction a dict: llength would turn it into a
    # list, and every later dict get would rebuild it
    set correction [dict get $surface correction]
    if {[dict size $correction]} {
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
# Kriging
# ==============================================================================

namespace eval elrig::fit {
    # Length scales tried, in the box scaled to 1 on each axis; the one of
    # greatest likelihood is kept
    variable kriging_lengths {0.1 0.15 0.25 0.4 0.6 1.0}
    # Least pivot of the covariance factor, as a share of its diagonal
    variable pivot_limit     1e-12
}

# Matern covariance of smoothness 5/2 at a distance, for a length scale.
proc elrig::fit::matern {distance length} {
    set u [expr {sqrt(5.0) * $distance / $length}]
    return [expr {(1.0 + $u + $u * $u / 3.0) * exp(-$u)}]
}

# Lower Cholesky factor of a symmetric matrix given as rows. A pivot under
# pivot_limit of its diagonal entry means the matrix is singular for the
# solver's purposes.
proc elrig::fit::cholesky {matrix name} {
    variable pivot_limit
    set size [llength $matrix]
    set lower {}
    for {set i 0} {$i < $size} {incr i} {
        set row [lrepeat $size 0.0]
        for {set j 0} {$j <= $i} {incr j} {
            set sum [lindex $matrix $i $j]
            set upper [expr {$j < $i ? [lindex $lower $j] : $row}]
            for {set k 0} {$k < $j} {incr k} {
                set sum [expr {$sum - [lindex $row $k] * [lindex $upper $k]}]
            }
            if {$i == $j} {
                set diagonal [lindex $matrix $i $i]
                if {!($sum > $pivot_limit * $diagonal)} {
                    elrig::fail FIT [format "%s: kriging system is singular at point %d (pivot %.3g of diagonal %.3g)" \
                        $name $i $sum $diagonal]
                }
                lset row $j [expr {sqrt($sum)}]
            } else {
                lset row $j [expr {$sum / [lindex $upper $j]}]
            }
        }
        lappend lower $row
    }
    return $lower
}

# Solves L L' x = b.
proc elrig::fit::cholesky_solve {lower b} {
    set size [llength $lower]
    set y {}
    for {set i 0} {$i < $size} {incr i} {
        set row [lindex $lower $i]
        set sum [lindex $b $i]
        for {set k 0} {$k < $i} {incr k} {
            set sum [expr {$sum - [lindex $row $k] * [lindex $y $k]}]
        }
        lappend y [expr {$sum / [lindex $row $i]}]
    }
    set x [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $y $i]
        for {set k [expr {$i + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $lower $k $i] * [lindex $x $k]}]
        }
        lset x $i [expr {$sum / [lindex $lower $i $i]}]
    }
    return $x
}

# The model's bound at a value: max(3.5 percent, 1.4 ps).
proc elrig::fit::model_bound {value} {
    variable model_percent
    variable model_ps
    return [expr {max($model_percent / 100.0 * abs($value), $model_ps)}]
}

# Kriging with a plain surface as its trend: the trend's residuals at the
# samples, each as a share of the model's bound, interpolated by a Gaussian
# process in log slew and log load scaled to the box. The length scale of
# greatest concentrated likelihood is kept.
proc elrig::fit::kriging {trend samples box name} {
    variable kriging_lengths
    set places {}
    set shares {}
    foreach sample $samples {
        lassign $sample s c y
        lappend places [spline_place $box $s $c]
        set plain [value $trend $s $c]
        lappend shares [expr {($y - $plain) / [model_bound $plain]}]
    }
    set count [llength $places]
    if {$count < 2} {
        elrig::fail FIT "$name: kriging needs two points or more, got $count"
    }
    set distances {}
    foreach here $places {
        lappend distances [lmap there $places {
            expr {hypot([lindex $here 0] - [lindex $there 0], [lindex $here 1] - [lindex $there 1])}
        }]
    }

    set best {}
    set refused {}
    foreach length $kriging_lengths {
        set matrix [lmap row $distances {lmap distance $row {matern $distance $length}}]
        if {[catch {cholesky $matrix $name} lower]} {
            lappend refused "length $length: $lower"
            continue
        }
        set weights [cholesky_solve $lower $shares]
        set energy 0.0
        foreach z $shares w $weights {
            set energy [expr {$energy + $z * $w}]
        }
        set logdet 0.0
        for {set i 0} {$i < $count} {incr i} {
            set logdet [expr {$logdet + 2.0 * log([lindex $lower $i $i])}]
        }
        set score [expr {$count * log(max($energy, 1e-300) / $count) + $logdet}]
        if {$best eq "" || $score < [dict get $best score]} {
            set best [dict create trend $trend box $box places $places weights $weights length $length score $score]
        }
    }
    if {$best eq ""} {
        elrig::fail FIT "$name: kriging system is singular at every length scale ([lindex $refused 0])"
    }
    return $best
}

proc elrig::fit::kriging_value {model s c} {
    lassign [spline_place [dict get $model box] $s $c] x y
    set length [dict get $model length]
    set sum 0.0
    foreach place [dict get $model places] w [dict get $model weights] {
        set sum [expr {$sum + $w * [matern [expr {hypot($x - [lindex $place 0], $y - [lindex $place 1])}] $length]}]
    }
    set plain [value [dict get $model trend] $s $c]
    return [expr {$plain + [model_bound $plain] * $sum}]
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
