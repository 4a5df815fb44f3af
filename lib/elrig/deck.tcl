# ------------------------------------------------------------------------------
# deck.tcl: SPICE deck rendering from templates
# ------------------------------------------------------------------------------
namespace eval elrig::deck {
    variable start_ps         20.0
    variable max_step_ps      2.0
    # A model load takes about as long as 45000 time steps of one cell
    # instance (11 s against 2.4e-4 s, hd buf_8 decks at tt).
    variable load_cost        45000.0

    # Relative tolerance per deck kind. Ladder decks at the default of 1e-3
    # read rising far ends 0.6 percent early (Design review record, R41).
    variable reltol {
        arc     1e-3
        pincap  1e-3
        ladder  1e-4
        path    1e-3
        ideal   1e-3
    }

    # Largest-step factor; the convergence runs halve it
    variable step_factor      1.0

    # Stimulus rule of arc and ladder decks, held in every model's stamp
    variable stimulus "each edge from the DC state of its input vector, two instances per point"
}

# ==============================================================================
# Templates
# ==============================================================================

proc elrig::deck::template {name} {
    return [elrig::read_text [file join $elrig::root templates $name]]
}

proc elrig::deck::render {name mapping} {
    set pairs {}
    dict for {key value} $mapping {
        lappend pairs %$key% $value
    }
    set text [string map $pairs [template $name]]
    if {[regexp {%[A-Z_]+%} $text left]} {
        elrig::fail DECK "template $name: $left has no value"
    }
    return $text
}

# Simulator options line of a deck kind.
proc elrig::deck::options {kind} {
    variable reltol
    if {![dict exists $reltol $kind]} {
        elrig::fail DECK "no relative tolerance for deck kind '$kind'"
    }
    return "reltol=[dict get $reltol $kind]"
}

# ==============================================================================
# Times
# ==============================================================================

# Every PWL corner is rounded to 0.1 ps, because unrounded breakpoints can stop
# ngspice with "Timestep too small".
proc elrig::deck::round {ps} {
    return [format %.1f $ps]
}

proc elrig::deck::seconds {ps} {
    return [round $ps]p
}

# Full-swing ramp time whose slew-threshold crossings are slew times derate apart.
proc elrig::deck::ramp {header slew_ps} {
    set lower   [dict get $header slew_lower_threshold_pct_rise]
    set upper   [dict get $header slew_upper_threshold_pct_rise]
    set derate  [dict get $header slew_derate_from_library]
    if {$slew_ps <= 0} {
        elrig::fail DECK "input slew must be positive, got $slew_ps ps"
    }
    return [expr {$slew_ps * $derate * 100.0 / ($upper - $lower)}]
}

# Hold after each edge: ten Elmore sums plus five ramps, from the largest of each.
proc elrig::deck::hold {elmore_ps ramp_ps} {
    return [expr {10.0 * $elmore_ps + 5.0 * $ramp_ps}]
}

# Largest step of one point: 2 ps or a twentieth of its ramp, whichever is
# smaller, and never below a 250th of its Elmore sum. A point on a long-wire
# load settles over tens of ns, and its slow edges need no fine step (hd
# nand2_2 at 2.5 pF, tt: 30 ps and 0.82 ps steps agree within 0.03 percent).
proc elrig::deck::step {ramp_ps {elmore_ps 0.0}} {
    variable max_step_ps
    variable step_factor
    return [expr {$step_factor * max(min($max_step_ps, $ramp_ps / 20.0), $elmore_ps / 250.0)}]
}

# The step is set a little off the 0.1 ps grid of the breakpoints. A step on
# that grid can end a few ulps short of a breakpoint after a long hold and stop
# ngspice with "Timestep too small" (seen with 0.6 ps and 2.0 ps).
proc elrig::deck::nudge {step_ps} {
    set step [expr {$step_ps * 0.987654321}]
    while {abs($step / 0.1 - round($step / 0.1)) < 1e-6} {
        set step [expr {$step * 0.987654321}]
    }
    return [format %.9gp $step]
}

# ==============================================================================
# Instances
# ==============================================================================

# Ports of the kit's cells: supplies to their rails, signals to the point's nodes.
proc elrig::deck::instance {name cell nodes} {
    set words [list x$name]
    foreach port [elrig::kit::ports $cell] {
        switch -- $port {
            VPWR - VPB { lappend words vpwr }
            VGND - VNB { lappend words 0 }
            default {
                if {![dict exists $nodes $port]} {
                    elrig::fail DECK "$cell: port $port has no node in point $name"
                }
                lappend words [dict get $nodes $port]
            }
        }
    }
    lappend words $cell
    return [join $words]
}

proc elrig::deck::level {bit} {
    if {$bit ni {0 1}} {
        elrig::fail DECK "side input level must be 0 or 1, got '$bit'"
    }
    return [expr {$bit ? "vpwr" : "0"}]
}

# One edge from the DC level before it: the operating point that ngspice
# solves before the transient settles every internal node, so the edge never
# inherits the drift of an earlier one (Design review record, R37).
proc elrig::deck::edge {source node start ramp rising} {
    set t1 [round $start]
    set t2 [round [expr {$t1 + $ramp}]]
    set from [expr {$rising ? "0" : "{vdd}"}]
    set to   [expr {$rising ? "{vdd}" : "0"}]
    set line "v$source $node 0 pwl(0 $from ${t1}p $from ${t2}p $to)"
    return [list $line $t1 $t2]
}

# Rise, hold, fall: one input pulse gives both edges of a charge measure.
proc elrig::deck::pulse {source node start ramp hold} {
    set t1 [round $start]
    set t2 [round [expr {$t1 + $ramp}]]
    set t3 [round [expr {$t2 + $hold}]]
    set t4 [round [expr {$t3 + $ramp}]]
    set line "v$source $node 0 pwl(0 0 ${t1}p 0 ${t2}p {vdd} ${t3}p {vdd} ${t4}p 0)"
    return [list $line $t1 $t2 $t3 $t4]
}

# ==============================================================================
# Deck frame
# ==============================================================================

# Drive resistances (kohm) and own load (fF) of a cell, used only to size the
# hold and the step. The hold's resistance is the one that the steepest load
# slope of the kit's own tables implies (delay 0.69 R C, 20 to 80 percent
# transition 1.39 R C), so that the slowest edge settles. The step's is the
# least delay slope at the fastest slew over every arc and edge, so that the
# fastest edge gets a fine enough step: at ss the steepest slope is 4 to 10
# times the falling edge's (Design review record, finding R19). The own load
# is the largest intercept over slope at the fastest slew, which holds the
# internal nodes that dominate at the lightest loads. The settle measures
# stop any run whose hold proves too short.
proc elrig::deck::drive {cell corner} {
    variable drives
    if {[info exists drives($cell,$corner)]} {
        return $drives($cell,$corner)
    }
    set library [elrig::kit::library $cell]
    set derate [dict get [elrig::kit::header $library $corner] slew_derate_from_library]
    set tables [elrig::kit::cell_tables $library $corner $cell]
    set most 0.0
    set own 0.0
    set least Inf
    dict for {output timings} [dict get $tables outputs] {
        foreach timing $timings {
            foreach figure {cell_rise cell_fall rise_transition fall_transition} {
                if {![dict exists $timing $figure index_2]} {
                    continue
                }
                set loads [dict get $timing $figure index_2]
                if {[llength $loads] < 2} {
                    continue
                }
                set step [expr {[lindex $loads end] - [lindex $loads end-1]}]
                set factor [expr {[string match cell_* $figure] ? 1.0 / log(2.0) : $derate / log(4.0)}]
                foreach row [dict get $timing $figure values] {
                    set slope [expr {([lindex $row end] - [lindex $row end-1]) / $step}]
                    set most [expr {max($most, $factor * $slope)}]
                }
                set row [lindex [dict get $timing $figure values] 0]
                set slope [expr {([lindex $row end] - [lindex $row end-1]) / $step}]
                if {[string match cell_* $figure] && $slope > 0.0} {
                    set least [expr {min($least, $factor * $slope)}]
                }
                set slope [expr {([lindex $row 1] - [lindex $row 0]) / ([lindex $loads 1] - [lindex $loads 0])}]
                if {$slope > 0.0} {
                    set intercept [expr {[lindex $row 0] - $slope * [lindex $loads 0]}]
                    set own [expr {max($own, $intercept / $slope)}]
                }
            }
        }
    }
    if {$most <= 0.0 || !($least < Inf)} {
        elrig::fail DECK "$cell: the kit's $library tables at $corner give no load slope to size the hold and step"
    }
    set drives($cell,$corner) [list $most $own $least]
    return $drives($cell,$corner)
}

# Elmore sums (ps) of one point of a cell: {hold step}, from the hold's and
# the step's drive resistance.
proc elrig::deck::elmore {cell corner load} {
    lassign [drive $cell $corner] slowest own fastest
    return [list [expr {$slowest * ($load + $own)}] [expr {$fastest * ($load + $own)}]]
}

# Hold and largest step of a deck from its points' {ramp hold_elmore
# step_elmore} triples: the hold of the largest ramp and hold Elmore sum, the
# least step of any point.
proc elrig::deck::timing {scales} {
    set elmore  0.0
    set longest 0.0
    set step    Inf
    foreach scale $scales {
        lassign $scale ramp slow fast
        set elmore  [expr {max($elmore, $slow)}]
        set longest [expr {max($longest, $ramp)}]
        set step    [expr {min($step, [step $ramp $fast])}]
    }
    return [list [hold $elmore $longest] $step]
}

# Header, corner, hold and largest step shared by the points of one deck.
proc elrig::deck::setup {cell corner points} {
    if {![llength $points]} {
        elrig::fail DECK "$cell: a deck needs at least one point"
    }
    set header [elrig::kit::header [elrig::kit::library $cell] $corner]
    set facts  [elrig::kit::corner $corner]
    set scales [lmap point $points {
        list [ramp $header [dict get $point slew]] {*}[elmore $cell $corner [dict get $point load]]
    }]
    return [list $header $facts {*}[timing $scales]]
}

proc elrig::deck::fill {template title cell corner facts points_text measure_text stop step} {
    return [render $template [dict create \
        OPTIONS       [options [file rootname $template]] \
        TITLE         "$title: $cell at $corner" \
        MODEL_LIBRARY [elrig::kit::model_library] \
        PROCESS       [dict get $facts process] \
        TEMP          [dict get $facts temp] \
        VDD           [dict get $facts vdd] \
        NETLIST       [string trim [elrig::kit::netlist $cell]] \
        POINTS        [join $points_text \n] \
        STEP          [seconds 1.0] \
        STOP          ${stop}p \
        MAX_STEP      [nudge $step] \
        MEASURES      [join $measure_text \n]]]
}

# ==============================================================================
# Arc deck
# ==============================================================================

# A point is a dict: id related output side follows slew load (ps, fF).
# Each point is two instances with their own source and load: in the first
# the related input rises, in the second it falls. Returns {text measures
# stop}, measures mapping each point id to the measure names of its figures
# and settle checks.
proc elrig::deck::arc {cell corner points} {
    variable start_ps

    lassign [setup $cell $corner $points] header facts hold step
    set vdd [dict get $facts vdd]

    set points_text {}
    set measure_text {}
    set measures {}
    set stop 0.0
    foreach point $points {
        set id      [dict get $point id]
        set related [dict get $point related]
        set output  [dict get $point output]
        set ramp    [ramp $header [dict get $point slew]]
        set load    [dict get $point load]
        if {$load <= 0} {
            elrig::fail DECK "$cell point $id: load must be positive, got $load fF"
        }

        lappend points_text "* point $id: $related to $output, side [dict get $point side]"
        foreach edge {1 2} rising {1 0} {
            set name $id[expr {$rising ? "r" : "f"}]
            set nodes [dict create $related a$name $output y$name]
            dict for {pin bit} [dict get $point side] {
                dict set nodes $pin [level $bit]
            }
            lassign [edge $name a$name $start_ps $ramp $rising] source t1 t2
            lappend points_text [instance $name $cell $nodes] $source "c$name y$name 0 [format %.6g $load]f"
            lappend measure_text ".save v(a$name) v(y$name)" \
                ".measure tran p${id}_${edge}b find v(y$name) at=[seconds $t1]" \
                ".measure tran p${id}_${edge}e find v(y$name) at=@STOP@"
            set stop [expr {max($stop, $t2 + $hold)}]
        }
        lappend points_text ""
        lappend measure_text {*}[edge_measures $header $vdd $id [dict get $point follows]] ""
        dict set measures $id [figure_names $id [dict get $point follows]]
    }
    set stop [round $stop]
    set measure_text [lmap line $measure_text {string map [list @STOP@ ${stop}p] $line}]

    # The run goes 1 ps past the last measure, because a run can end a few
    # ulps short of its stop time and a measure there is out of interval.
    set text [fill arc.sp "elrig arc deck" $cell $corner $facts $points_text $measure_text [round [expr {$stop + 1.0}]] $step]
    return [list $text $measures $stop]
}

# Edge 1 is the input rising, edge 2 the input falling. The output follows or
# opposes the related input, so edge 1 gives a rise or a fall.
proc elrig::deck::figure_names {id follows} {
    if {$follows} {
        return [dict create cell_rise p${id}_d1 rise_transition p${id}_t1 \
                            cell_fall p${id}_d2 fall_transition p${id}_t2]
    }
    return [dict create cell_fall p${id}_d1 fall_transition p${id}_t1 \
                        cell_rise p${id}_d2 rise_transition p${id}_t2]
}

proc elrig::deck::edge_measures {header vdd id follows} {
    set lines {}
    foreach edge {1 2} input {rise fall} name [list ${id}r ${id}f] {
        if {$follows} {
            set output $input
        } else {
            set output [expr {$input eq "rise" ? "fall" : "rise"}]
        }
        set input_level  [threshold $header $vdd input_threshold_pct_$input]
        set output_level [threshold $header $vdd output_threshold_pct_$output]
        lappend lines ".measure tran p${id}_d$edge trig v(a$name) val=$input_level $input=1 targ v(y$name) val=$output_level $output=1"

        set lower [threshold $header $vdd slew_lower_threshold_pct_$output]
        set upper [threshold $header $vdd slew_upper_threshold_pct_$output]
        if {$output eq "rise"} {
            lappend lines ".measure tran p${id}_t$edge trig v(y$name) val=$lower rise=1 targ v(y$name) val=$upper rise=1"
        } else {
            lappend lines ".measure tran p${id}_t$edge trig v(y$name) val=$upper fall=1 targ v(y$name) val=$lower fall=1"
        }
    }
    return $lines
}

proc elrig::deck::threshold {header vdd field} {
    return [format %.6g [expr {$vdd * [dict get $header $field] / 100.0}]]
}

# ==============================================================================
# Pin capacitance deck
# ==============================================================================

# A point is a dict: id pin output side follows slew load. On each edge of
# the pin the charge drawn from its source from the start of the edge until
# the later of two crossings, the input's delay threshold and the cell
# output's, over the input's swing by then, is its capacitance: the driver's
# delay ends at the first, and a receiver has drawn the Miller charge of its
# own switching only by the second. The source's current is integrated on a
# node of its own, one volt per fC. The measures map each point id to
# {figure {names {start threshold crossing time} from to at swing full}}:
# the measure names of the charge at the edge's start, at the input's
# threshold and at the output's crossing and of the crossing's time, the
# ramp's ends, the threshold's time (ps) and the swing to it and the whole
# swing (V).
proc elrig::deck::pincap {cell corner points} {
    variable start_ps

    lassign [setup $cell $corner $points] header facts hold step
    set vdd [dict get $facts vdd]
    set rise [dict get $header input_threshold_pct_rise]
    set fall [dict get $header input_threshold_pct_fall]

    set points_text {}
    set measure_text {}
    set measures {}
    set stop 0.0
    foreach point $points {
        set id   [dict get $point id]
        set pin  [dict get $point pin]
        set ramp [ramp $header [dict get $point slew]]
        set nodes [dict create $pin a$id [dict get $point output] y$id]
        dict for {side bit} [dict get $point side] {
            dict set nodes $side [level $bit]
        }
        lassign [pulse $id a$id $start_ps $ramp $hold] source t1 t2 t3 t4
        lassign [crossings $t1 $t2 $t3 $t4 $rise $fall] up down
        lappend points_text "* point $id: pin $pin, side [dict get $point side]" \
            [instance $id $cell $nodes] $source \
            "c$id y$id 0 [format %.6g [dict get $point load]]f" \
            "f$id 0 q$id v$id 1" "cq$id q$id 0 1f" "rq$id q$id 0 1e15" ""
        foreach input {rise fall} tag {r f} from [list $t1 $t3] to [list $t2 $t4] at [list $up $down] {
            set output [expr {[dict get $point follows] ? $input : ($input eq "rise" ? "fall" : "rise")}]
            set level [threshold $header $vdd output_threshold_pct_$output]
            set when "when v(y$id)=$level $output=1 td=[seconds $from]"
            lappend measure_text \
                ".measure tran p${id}_${tag}0 find v(q$id) at=[seconds $from]" \
                ".measure tran p${id}_${tag}i find v(q$id) at=${at}p" \
                ".measure tran p${id}_${tag}o find v(q$id) $when" \
                ".measure tran p${id}_${tag}t $when"
            set swing [expr {$input eq "rise" ? $vdd * $rise / 100.0 : $vdd * (100.0 - $fall) / 100.0}]
            dict set measures $id ${input}_capacitance [dict create \
                names [dict create start p${id}_${tag}0 threshold p${id}_${tag}i crossing p${id}_${tag}o time p${id}_${tag}t] \
                from $from to $to at $at swing $swing full $vdd]
        }
        set stop [expr {max($stop, $t4 + $hold)}]
    }

    # The run holds the falling edge as long as the rising one, so that the
    # output's crossing after it is inside the run
    set stop [round $stop]
    set text [fill pincap.sp "elrig pin capacitance deck" $cell $corner $facts $points_text $measure_text $stop $step]
    return [list $text $measures $stop]
}

# Times (ps) at which the pulse's rising ramp t1 to t2 and falling ramp t3 to
# t4 cross the input thresholds, in percent of the supply. They lie between
# the rounded corners and are left unrounded: they are no breakpoints.
proc elrig::deck::crossings {t1 t2 t3 t4 rise fall} {
    foreach pct [list $rise $fall] {
        if {![string is double -strict $pct] || $pct <= 0.0 || $pct >= 100.0} {
            elrig::fail DECK "input threshold must lie between 0 and 100 percent, got '$pct'"
        }
    }
    return [list [format %.4f [expr {$t1 + ($t2 - $t1) * $rise / 100.0}]] \
                 [format %.4f [expr {$t3 + ($t4 - $t3) * (100.0 - $fall) / 100.0}]]]
}

# ==============================================================================
# Deck groups
# ==============================================================================

# Arc points as {hold step point} items, packed into decks.
proc elrig::deck::groups {cell corner points {size 24}} {
    set header [elrig::kit::header [elrig::kit::library $cell] $corner]
    set items {}
    foreach point $points {
        set ramp [ramp $header [dict get $point slew]]
        lassign [elmore $cell $corner [dict get $point load]] slow fast
        lappend items [list [hold $slow $ramp] [step $ramp $fast] $point]
    }
    return [pack $items $size]
}

# Items are {hold step point}. Points whose ramps allow the full 2 ps step
# share decks apart from the fast ones, so that only the fast decks pay for
# the finer step. Within each group points are sorted by the hold they need,
# and a point joins the open deck only while the extra steps it forces on that
# deck's points cost less than a model load of a deck of its own, so that a
# heavy load never stretches a deck of light ones. Decks hold at most 'size'
# points, so that runs can share the cores.
proc elrig::deck::pack {items {size 24}} {
    variable max_step_ps
    variable load_cost
    set slow {}
    set fast {}
    foreach item $items {
        if {[lindex $item 1] >= $max_step_ps} {
            lappend slow $item
        } else {
            lappend fast $item
        }
    }
    set groups {}
    foreach group [list $fast $slow] {
        set deck {}
        foreach item [lsort -real -index 0 $group] {
            lassign $item hold step point
            if {[llength $deck]} {
                set count [llength $deck]
                set extra [expr {$count * (2.0 * $hold / min($step, $deckStep) - 2.0 * $deckHold / $deckStep)}]
                if {$count >= $size || $extra > $load_cost} {
                    lappend groups $deck
                    set deck {}
                }
            }
            if {![llength $deck]} {
                set deckStep $step
            }
            set deckHold $hold
            set deckStep [expr {min($deckStep, $step)}]
            lappend deck $point
        }
        if {[llength $deck]} {
            lappend groups $deck
        }
    }
    return $groups
}
