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
    dict set tables corner $corner
    set written_cache($library,$corner) $tables
    return $tables
}

# The pins of a cell's written arcs, none where the library leaves it out.
proc elrig::wire::written_arcs {written cell} {
    set arcs {}
    if {[dict exists $written cells $cell]} {
        dict for {output values} [dict get $written cells $cell outputs] {
            foreach arc [dict get $values timing] {
                if {[dict get $arc related_pin] ni $arcs} {
                    lappend arcs [dict get $arc related_pin]
                }
            }
        }
    }
    return $arcs
}

# The written arc of a pin. The two timing groups of a non-unate arc share
# their indices and are taken entry by entry at the slower, as the ladder
# runs take the slowest side state.
proc elrig::wire::arc_of {written cell related} {
    if {![dict exists $written cells $cell]} {
        elrig::fail WIRE "$cell is not in [dict get $written path]"
    }
    set found {}
    dict for {output values} [dict get $written cells $cell outputs] {
        foreach arc [dict get $values timing] {
            if {[dict get $arc related_pin] ne $related} {
                continue
            }
            if {$found eq ""} {
                set found $arc
                continue
            }
            foreach axis {index_1 index_2} {
                if {[dict get $arc $axis] ne [dict get $found $axis]} {
                    elrig::fail WIRE "$cell: the timing groups of arc $related in [dict get $written path] differ in $axis"
                }
            }
            foreach figure $elrig::fit::figures {
                dict set found $figure [lmap rowA [dict get $found $figure] rowB [dict get $arc $figure] {
                    lmap a $rowA b $rowB {expr {max($a, $b)}}
                }]
            }
        }
    }
    if {$found eq ""} {
        elrig::fail WIRE "$cell has no arc from $related in [dict get $written path]"
    }
    return $found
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

# A receiver left out of the written library for its timing still has the
# pin capacitance of its model, measured by its own pin-capacitance deck.
proc elrig::wire::receiver_capacitance {written library} {
    set cell [receiver $library]
    if {[dict exists $written cells $cell inputs A capacitance]} {
        return [dict get $written cells $cell inputs A capacitance]
    }
    set model [elrig::predict::load_model $cell [dict get $written corner]]
    if {[dict exists $model capacitance A capacitance]} {
        return [dict get $model capacitance A capacitance]
    }
    elrig::fail WIRE "[dict get $written path] has no input capacitance of $cell A, the receiver of every wire, nor has its model"
}

# ==============================================================================
# Wire terms
# ==============================================================================

namespace eval elrig::wire {
    variable kappa_least  0.30
    variable kappa_most   0.70
    variable sigma_bounds {a {0.2 0.5} b {0.0 2.0}}
    variable lambda       1.0
}

# kappa of the ideal line at rho, from the curve of the project's own runs
# ({rho kappa} pairs, rho rising from 0). Past its last point the spread
# falls toward 0.5 as 1 / rho, as the line's own runs show.
proc elrig::wire::ideal_kappa {curve rho} {
    set last [lindex $curve end]
    lassign $last rhoLast kappaLast
    if {$rho >= $rhoLast} {
        return [expr {0.5 + ($kappaLast - 0.5) * $rhoLast / $rho}]
    }
    set x [expr {log($rho + 0.01)}]
    foreach low [lrange $curve 0 end-1] high [lrange $curve 1 end] {
        lassign $low r0 k0
        lassign $high r1 k1
        if {$rho <= $r1} {
            set x0 [expr {log($r0 + 0.01)}]
            set x1 [expr {log($r1 + 0.01)}]
            return [expr {$k0 + ($k1 - $k0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

proc elrig::wire::kappa_check {kappa context} {
    variable kappa_least
    variable kappa_most
    if {!($kappa >= $kappa_least && $kappa <= $kappa_most)} {
        elrig::fail WIRE "$context: kappa $kappa lies outside $kappa_least to $kappa_most"
    }
    return $kappa
}

proc elrig::wire::sigma_check {a b context} {
    variable sigma_bounds
    foreach name {a b} {
        lassign [dict get $sigma_bounds $name] least most
        set value [set $name]
        if {!($value >= $least && $value <= $most)} {
            elrig::fail WIRE "$context: sigma coefficient $name = $value lies outside $least to $most"
        }
    }
}

# kappa of a driver: the ideal curve at a scaled rho, rho' = e^p0 rho^p1.
proc elrig::wire::kappa {curve coefficients rho context} {
    lassign $coefficients p0 p1
    return [kappa_check [ideal_kappa $curve [expr {exp($p0) * pow($rho, $p1)}]] $context]
}

# sigma squared, a + b rho: the pure line gives a = 0.32 (a step's far-end
# 20 to 80 percent time of 0.565 R C) and a linear driver b = 1.3.
proc elrig::wire::sigma_squared {coefficients rho context} {
    lassign $coefficients a b
    sigma_check $a $b $context
    return [expr {$a + $b * $rho}]
}

# ==============================================================================
# Estimate
# ==============================================================================

# Drive resistance (kohm) from the written delay table's slope about a load.
proc elrig::wire::drive_resistance {arc figure slew load context} {
    set last [lindex [dict get $arc index_2] end]
    set high [expr {min($load * 1.2, $last)}]
    set low  [expr {$high / 1.44}]
    set slope [expr {([table_at $arc $figure $slew $high $context] - [table_at $arc $figure $slew $low $context]) / ($high - $low)}]
    if {$slope <= 0.0} {
        elrig::fail WIRE "$context: the written $figure table does not rise with load near $load fF"
    }
    return [expr {$slope / log(2.0)}]
}

# The whole load of the wire and its receiver must lie on the written
# tables, because the effective capacitance starts there and the lumped
# transition is read there. Past the tables, the error gives the longest
# wire of the layer that they cover (c_total in fF per um).
proc elrig::wire::load_check {arc capacitance receiver c_total layer context} {
    set last [lindex [dict get $arc index_2] end]
    set total [expr {$capacitance + $receiver}]
    if {$total <= $last * (1 + 1e-9)} {
        return
    }
    set longest [expr {int(floor(($last - $receiver) / $c_total))}]
    elrig::fail WIRE [format "%s: the wire and its receiver load the driver with %#.4g pF, past %#.4g pF,\
        the largest load of the written tables. The longest %s wire that they cover is %d um, so give\
        lengths of %d um or less for this cell." $context [expr {$total / 1000.0}] [expr {$last / 1000.0}] \
        $layer $longest $longest]
}

# The driver's part of a wire estimate, from the written Liberty and the
# layer record's derived r and c_total: the near end at the effective
# capacitance, rho, and the transition at the whole load.
proc elrig::wire::driver_part {written cell related edge slew layer length {receiver {}} {rc nom}} {
    variable layers
    set context "$cell $related $edge on $length um of $layer at an input slew of $slew ps"
    if {$layer ni $layers} {
        elrig::fail WIRE "$context: no wire model for layer $layer (wire models cover [join $layers {, }])"
    }
    set record [dict get [elrig::layers::record sky130A $rc] $layer derived]
    set resistance  [expr {[dict get $record r value] * $length / 1000.0}]
    set capacitance [expr {[dict get $record c_total value] * $length}]
    set library [elrig::kit::library $cell]
    if {$receiver eq ""} {
        set receiver [receiver_capacitance $written $library]
    }
    set arc [arc_of $written $cell $related]
    set header [dict get $written header]
    set derate [dict get $header slew_derate_from_library]
    set span [expr {([dict get $header slew_upper_threshold_pct_$edge] - [dict get $header slew_lower_threshold_pct_$edge]) / 100.0}]
    set delay cell_$edge
    set transition ${edge}_transition
    load_check $arc $capacitance $receiver [dict get $record c_total value] $layer $context

    # Near end at the effective capacitance
    set pi [pi {*}[moments $resistance $capacitance $receiver [elrig::ladder::sections $length]]]
    set ramp_of [list apply {{arc transition slew scale context load} {
        expr {[elrig::wire::table_at $arc $transition $slew $load $context] * $scale}
    }} $arc $transition $slew [expr {$derate / $span}] $context]
    set ceff [ceff $pi $ramp_of $context]
    set near [table_at $arc $delay $slew $ceff $context]
    # rho takes the fastest slew's slope: at slow slews the slope grows with
    # the input ramp while the wire's spread does not
    set rd   [drive_resistance $arc $delay [lindex [dict get $arc index_1] 0] $ceff $context]
    set lumped [table_at $arc $transition $slew [expr {$capacitance + $receiver}] $context]

    return [dict create context $context edge $edge near_delay $near ceff $ceff rd $rd rho [expr {$rd / $resistance}] \
        resistance $resistance capacitance $capacitance receiver $receiver product [expr {$resistance * $capacitance}] \
        lumped $lumped derate $derate]
}

# Far-end delay: the near end plus kappa R C and lambda R C_L. Far-end
# transition: the transition at the whole load and sigma R C in root sum of
# squares, in measured 20 to 80 percent time.
proc elrig::wire::apply_terms {part terms} {
    variable lambda
    set edge    [dict get $part edge]
    set context [dict get $part context]
    set rho     [dict get $part rho]
    set product [dict get $part product]
    set derate  [dict get $part derate]
    set kappa  [kappa [dict get $terms curve] [dict get $terms $edge kappa] $rho $context]
    set spread [sigma_squared [dict get $terms $edge sigma] $rho $context]
    set far [expr {[dict get $part near_delay] + $kappa * $product + $lambda * [dict get $part resistance] * [dict get $part receiver]}]
    set farTransition [expr {sqrt(pow([dict get $part lumped] * $derate, 2) + $spread * $product * $product) / $derate}]
    return [dict merge $part [dict create far_delay $far far_transition $farTransition kappa $kappa sigma [expr {sqrt($spread)}]]]
}

# rc names the tech file's resistance block (nom, min or max) of the layer's r.
proc elrig::wire::estimate {written cell related edge slew layer length terms {receiver {}} {rc nom}} {
    return [apply_terms [driver_part $written $cell $related $edge $slew $layer $length $receiver $rc] $terms]
}

# ==============================================================================
# Committed wire model
# ==============================================================================

proc elrig::wire::model_path {corner} {
    return [file join $elrig::root models wire $corner.dict]
}

# The wire model of a corner: the ideal curve, and per layer its status, its
# reason when withheld, and per output edge the kappa and sigma coefficients.
proc elrig::wire::load_model {corner} {
    variable layers
    set path [model_path $corner]
    set model [elrig::read_generated $path]
    if {[catch {dict size $model}] || ![dict exists $model curve] || ![dict exists $model layers]} {
        elrig::fail INPUT "$path is not a wire model (a dict of curve and layers)"
    }
    foreach pair [dict get $model curve] {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]] || ![string is double -strict [lindex $pair 1]]} {
            elrig::fail INPUT "$path: curve entry '$pair' is not a pair of numbers"
        }
    }
    foreach layer $layers {
        if {![dict exists $model layers $layer status]} {
            elrig::fail INPUT "$path: layer $layer has no status"
        }
        set status [dict get $model layers $layer status]
        if {$status eq "withheld"} {
            if {![dict exists $model layers $layer reason]} {
                elrig::fail INPUT "$path: withheld layer $layer has no reason"
            }
            continue
        }
        if {$status ne "pass"} {
            elrig::fail INPUT "$path: layer $layer has status '$status', not pass or withheld"
        }
        foreach edge {rise fall} {
            foreach {term count} {kappa 2 sigma 2} {
                if {![dict exists $model layers $layer $edge $term]
                        || [llength [dict get $model layers $layer $edge $term]] != $count} {
                    elrig::fail INPUT "$path: layer $layer has no $count $term coefficients for $edge"
                }
                foreach value [dict get $model layers $layer $edge $term] {
                    if {![string is double -strict $value]} {
                        elrig::fail INPUT "$path: layer $layer $edge $term coefficient '$value' is not a number"
                    }
                }
            }
        }
    }
    elrig::models::stamp_check $path [expr {[dict exists $model stamp] ? [dict get $model stamp] : {}}] wire
    return $model
}

# A layer named on the command line. li1 has a record but no wire model, and
# each command gives its own reason.
proc elrig::wire::layer_option {command layer} {
    variable layers
    set reasons {
        wire     {li1 has no wire model: 8 mm of it is about 602 kohm, and its settling alone costs minutes and gigabytes per point}
        wireload {li1 gets no wire_load group: one is written only for a layer whose wire model holds against ladder runs, and the wire models cover met1 to met5}
        path     {li1 gets no wire_load group, since the wire models cover met1 to met5, so no path is timed on it}
    }
    if {$layer eq "li1" && [dict exists $reasons $command]} {
        elrig::fail USAGE "$command: [dict get $reasons $command]"
    }
    if {$layer ni $layers} {
        elrig::fail USAGE "$command: unknown layer '$layer' (known: [join [dict keys $elrig::layers::layers] {, }])"
    }
    return $layer
}

# Terms of one layer, or an error with the reason it was withheld.
proc elrig::wire::terms {model layer corner} {
    variable layers
    if {$layer eq "li1"} {
        elrig::fail USAGE "wire: li1 has no wire model: 8 mm of it is about 602 kohm, and its settling alone costs minutes and gigabytes per point"
    }
    if {$layer ni $layers} {
        elrig::fail USAGE "wire: unknown layer '$layer' (wire models cover [join $layers {, }])"
    }
    set entry [dict get $model layers $layer]
    if {[dict get $entry status] eq "withheld"} {
        elrig::fail MISS "wire: the $layer wire model at $corner is withheld: [dict get $entry reason]"
    }
    return [dict create curve [dict get $model curve] rise [dict get $entry rise] fall [dict get $entry fall]]
}

# ==============================================================================
# Check against ladders
# ==============================================================================

namespace eval elrig::wire {
    variable bound_percent 5.0
    variable bound_ps      2.0
}

# Ladder points for every fitted side state of every arc of a cell.
proc elrig::wire::ladder_points {cell corner layer lengths slews firstName} {
    upvar 1 $firstName id
    set model [elrig::predict::load_model $cell $corner]
    set library [elrig::kit::library $cell]

    # Arcs left out of the written library have no prediction to check
    set written [written $library $corner]
    set arcs [written_arcs $written $cell]
    if {![llength $arcs]} {
        elrig::fail WIRE "$cell has no arc in [dict get $written path]"
    }
    set points {}
    foreach branch [dict get $model branches] {
        if {[dict get $branch related] ni $arcs} {
            continue
        }
        foreach length $lengths {
            foreach slew $slews {
                lappend points [dict create id w[incr id] cell $cell related [dict get $branch related] \
                    output [dict get $branch output] side [dict get $branch side] follows [dict get $branch follows] \
                    slew $slew layer $layer length $length receiver [receiver $library]]
            }
        }
    }
    return $points
}

# Predicted against simulated far-end delay and transition, per arc, length,
# slew and output edge. The simulated value is the slowest over the arc's
# fitted side states, as the table entry is.
proc elrig::wire::compare {cell corner layer lengths slews jobs {wireModel {}}} {
    if {$wireModel eq ""} {
        set wireModel [load_model $corner]
    }
    set terms [terms $wireModel $layer $corner]
    set id 0
    set points [ladder_points $cell $corner $layer $lengths $slews id]

    # Estimates first, so that a wire past the written tables fails before
    # its ladders run
    set written [written [elrig::kit::library $cell] $corner]
    foreach point $points {
        foreach edge {rise fall} {
            estimate $written $cell [dict get $point related] $edge [dict get $point slew] $layer [dict get $point length] $terms
        }
    }
    return [rows $corner $terms [elrig::ladder::simulate $corner $points $jobs]]
}

# Rows of model against ngspice from ladder results of one cell and layer.
proc elrig::wire::rows {corner terms results} {
    variable bound_percent
    variable bound_ps
    set actual {}
    foreach point $results {
        set key [list [dict get $point cell] [dict get $point layer] [dict get $point related] \
            [dict get $point length] [dict get $point slew]]
        foreach edge {rise fall} {
            foreach figure {far_delay far_transition} {
                set value [dict get $point $figure $edge]
                if {[dict exists $actual $key $edge $figure]} {
                    set value [expr {max($value, [dict get $actual $key $edge $figure])}]
                }
                dict set actual $key $edge $figure $value
            }
        }
    }

    set rows {}
    dict for {key edges} $actual {
        lassign $key cell layer related length slew
        set written [written [elrig::kit::library $cell] $corner]
        dict for {edge figures} $edges {
            set estimate [estimate $written $cell $related $edge $slew $layer $length $terms]
            foreach figure {far_delay far_transition} {
                set model [dict get $estimate $figure]
                set value [dict get $figures $figure]
                lappend rows [dict create cell $cell related $related layer $layer length $length slew $slew \
                    edge $edge figure $figure model $model ngspice $value \
                    share [elrig::fit::share $model $value $bound_percent $bound_ps] rho [dict get $estimate rho]]
            }
        }
    }
    return $rows
}

proc elrig::wire::report {rows} {
    set lines [list [format "%-28s %-4s %-5s %11s %9s %-4s %-14s %10s %12s %9s %14s" cell arc layer "length (um)" "slew (ps)" \
        edge figure "model (ps)" "ngspice (ps)" "error (%)" "share of bound"]]
    foreach row $rows {
        lappend lines [format "%-28s %-4s %-5s %11s %9s %-4s %-14s %10.1f %12.1f %+9.2f %14s" \
            [dict get $row cell] [dict get $row related] [dict get $row layer] [dict get $row length] [dict get $row slew] \
            [dict get $row edge] [dict get $row figure] [dict get $row model] [dict get $row ngspice] \
            [expr {100.0 * ([dict get $row model] - [dict get $row ngspice]) / [dict get $row ngspice]}] \
            [elrig::check::share_text [dict get $row share]]]
    }
    return $lines
}

proc elrig::wire {args} {
    set options [options wire {-cell REQUIRED -layer REQUIRED -lengths REQUIRED -slews {35.0 430.0} -corner tt_025C_1v80 -jobs auto} $args]
    set cell    [dict get $options -cell]
    set corner  [elrig::corner_option wire [dict get $options -corner]]
    set layer   [elrig::wire::layer_option wire [dict get $options -layer]]
    set lengths [elrig::numbers wire -lengths [dict get $options -lengths]]
    set slews   [elrig::numbers wire -slews [dict get $options -slews]]
    set jobs    [elrig::jobs wire [dict get $options -jobs]]
    elrig::cell_option wire $cell
    set rows [elrig::wire::compare $cell $corner $layer $lengths $slews $jobs]
    set worst [elrig::check::worst $rows]
    set lines [elrig::wire::report $rows]
    lappend lines [format "worst %s of the bound of 5 percent or 2 ps (%s %s %s at %s um, %s ps)" \
        [elrig::check::share_text [dict get $worst share]] [dict get $worst related] [dict get $worst edge] [dict get $worst figure] \
        [dict get $worst length] [dict get $worst slew]]
    if {abs([dict get $worst share]) > 1.0} {
        fail MISS "[join $lines \n]\n$cell on $layer misses the bound"
    }
    return [join $lines \n]
}
