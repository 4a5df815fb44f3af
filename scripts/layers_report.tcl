# ------------------------------------------------------------------------------
# layers_report.tcl: writes the layer RC report
# ------------------------------------------------------------------------------
set here [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $here lib]
package require elrig

set out [expr {[llength $argv] ? [lindex $argv 0] : [file join $here reports layers.md]}]
set commit [exec git -C $here rev-parse --short HEAD]
set command "bin/elrig layers -kit sky130A"
set table [exec tclsh [file join $here bin elrig] layers -kit sky130A]

set records {}
foreach corner {min nom max} {
    dict set records $corner [elrig::layers::record sky130A $corner]
}
set layers [dict keys [dict get $records nom]]
set flow [elrig::layers::flow_rc]

proc value {records corner layer part key} {
    return [dict get $records $corner $layer $part $key value]
}

proc line_of {records corner layer key} {
    return [lindex [dict get $records $corner $layer components $key source] 1]
}

# ==============================================================================
# Blocks of the tech file
# ==============================================================================

set tech_lines [split [elrig::read_text [file join [elrig::kit::root] $elrig::layers::tech_file]] \n]

# The variants line that opens the block holding a line.
proc block_of {lines line} {
    for {set i [expr {$line - 1}]} {$i >= 0} {incr i -1} {
        if {[regexp {^\s*(variants\s+\S+)} [lindex $lines $i] - text]} {
            return "line [expr {$i + 1}], $text"
        }
    }
    return "no variants line"
}

set block_rows {}
foreach corner {min nom max} {
    lappend block_rows [format "| %s | (%s) | %s | %s |" $corner \
        [dict get $elrig::layers::variants $corner] \
        [block_of $tech_lines [line_of $records $corner met1 sheet]] \
        [block_of $tech_lines [line_of $records $corner met1 areacap]]]
}

# ==============================================================================
# Corner table
# ==============================================================================

set corner_rows {}
foreach layer $layers {
    lappend corner_rows [format "| %s | %s | %s | %s | %s | %d, %d, %d |" $layer \
        [format %.6g [value $records min $layer components sheet]] \
        [format %.6g [value $records nom $layer components sheet]] \
        [format %.6g [value $records max $layer components sheet]] \
        [format %.6g [dict get $elrig::layers::reference $layer]] \
        [line_of $records min $layer sheet] [line_of $records nom $layer sheet] [line_of $records max $layer sheet]]
}

set total_rows {}
set min_above {}
set max_below {}
foreach layer $layers {
    set totals [lmap corner {min nom max} {value $records $corner $layer derived c_total}]
    set offsets [lmap corner {min nom max} {format %.6g [value $records $corner $layer components offset]}]
    lappend total_rows [format "| %s | %.4f | %.4f | %.4f | %.4f | %.4f | %.4f | %s |" $layer {*}$totals \
        {*}[lmap corner {min nom max} {value $records $corner $layer derived c_couple}] [join $offsets {, }]]
    if {[lindex $totals 0] > [lindex $totals 1]} {
        lappend min_above $layer
    }
    if {[lindex $totals 2] < [lindex $totals 1]} {
        lappend max_below $layer
    }
}

# ==============================================================================
# Flow comparison
# ==============================================================================

set flow_rows {}
foreach layer $layers {
    set r [value $records nom $layer derived r]
    set c [value $records nom $layer derived c_total]
    if {[dict exists $flow reason]} {
        set cells [list "not read: [dict get $flow reason]" - "not read" -]
    } elseif {[dict exists $flow layers $layer reason]} {
        set cells [list "not read: [dict get $flow layers $layer reason]" - "not read" -]
    } else {
        set flow_r [dict get $flow layers $layer r]
        set flow_c [dict get $flow layers $layer c]
        set cells [list [format %.4g $flow_r] [format %.2f [expr {$flow_r / $r}]] \
            [format %.4g $flow_c] [format %.2f [expr {$flow_c / $c}]]]
    }
    lappend flow_rows [format "| %s | %.4g | %s | %s | %.4g | %s | %s |" $layer $r \
        [lindex $cells 0] [lindex $cells 1] $c [lindex $cells 2] [lindex $cells 3]]
}

# ==============================================================================
# LEF values beside the tech file
# ==============================================================================

set lef_path [file join [elrig::kit::root] $elrig::layers::lef_file]
set lef_text [elrig::read_text $lef_path]
set lef_rows {}
foreach layer $layers {
    if {![regexp "LAYER $layer\\s.*?END $layer" $lef_text block]} {
        lappend lef_rows "| $layer | not found | | | |"
        continue
    }
    set rpersq [expr {[regexp {RESISTANCE RPERSQ ([0-9.eE+-]+)} $block - value] ? $value : "none"}]
    set cpersq [expr {[regexp {CAPACITANCE CPERSQDIST ([0-9.eE+-]+)} $block - value] ? $value * 1e6 : "none"}]
    lappend lef_rows [format "| %s | %s | %.6g | %s | %.6g |" $layer $rpersq \
        [value $records nom $layer components sheet] \
        [expr {$cpersq eq "none" ? $cpersq : [format %.6g $cpersq]}] \
        [value $records nom $layer components areacap]]
}

# ==============================================================================
# Magic's extraction
# ==============================================================================

# A layer that Magic cannot extract stops the report; a refused layer is
# reported as refused.
set magic_rows {}
set refused {}
set version ""
foreach layer $layers {
    set result [elrig::extract::layer sky130A nom $layer]
    set version [dict get $result version]
    set ground [dict get $result ground]
    set couple [dict get $result couple]
    dict set extracted $layer $result
    lappend magic_rows [format "| %s | %.6f | %.6f | %+.4f | %.6f | %.6f | %+.4f | %s | %.1f | %s |" $layer \
        [dict get $ground record] [dict get $ground magic] [expr {100.0 * [dict get $ground share]}] \
        [dict get $couple record] [dict get $couple magic] [expr {100.0 * [dict get $couple share]}] \
        [dict get $couple side] [dict get $result seconds] [expr {[dict get $result passes] ? "pass" : "refused"}]]
    if {![dict get $result passes]} {
        lappend refused $layer
    }
}
if {[llength $refused]} {
    set magic_text "The layers [join $refused {, }] are refused, because a figure lies more than 2 percent from Magic's."
} else {
    set magic_text "Every layer from li1 to met5 agrees with Magic within 2 percent in both figures."
}

# ==============================================================================
# Hand check of met1
# ==============================================================================

# Each step is worked here from the kit's numbers, apart from the shielding
# procedure of the package.
proc part {records layer key} {
    return [dict get $records nom $layer components $key]
}
proc cite {entry} {
    lassign [dict get $entry source] file line
    return "[file tail $file] line $line"
}
set areacap   [part $records met1 areacap]
set width     [part $records met1 width]
set space     [part $records met1 space]
set perimeter [part $records met1 perimeter]
set sidehalo  [part $records met1 sidehalo]
set a  [dict get $areacap value]
set w  [dict get $width value]
set d  [dict get $space value]
set p  [dict get $perimeter value]
set h  [dict get $sidehalo value]
if {$d >= $h} {
    puts stderr "layers_report: met1 spacing $d um is not inside the sidehalo of $h um"
    exit 1
}
set hand_area   [expr {$a * $w}]
set multiplier  [expr {0.02 * $a}]
set argument    [expr {$multiplier * $d}]
set angle       [expr {atan($argument)}]
set share       [expr {0.6366 * $angle}]
set edge        [expr {$p * $share}]
set hand_ground [expr {$hand_area + 2.0 * $edge}]
set open_ground [expr {$hand_area + 2.0 * $p}]
set met1_result [dict get $extracted met1]
set hand_lines [list \
    [format "1. Area: areacap x width = %s aF/um^2 (%s) x %s um (%s) = %.5f aF/um." \
        [dict get $areacap value] [cite $areacap] [dict get $width value] [cite $width] $hand_area] \
    [format "2. The neighbour lies %s um away (%s), inside the sidehalo of %s um (%s), so it shields the fringe." \
        $d [cite $space] $h [cite $sidehalo]] \
    [format "3. Multiplier: 0.02 x areacap = 0.02 x %s = %.4f per um, and times the spacing %.6f." \
        $a $multiplier $argument] \
    [format "4. atan(%.6f) = %.6f, and 0.6366 x %.6f = %.6f is the share of the fringe left on the substrate." \
        $argument $angle $angle $share] \
    [format "5. Each edge keeps %s aF/um (%s) x %.6f = %.5f aF/um, both edges %.5f aF/um." \
        $p [cite $perimeter] $share $edge [expr {2.0 * $edge}]] \
    [format "6. c_ground = %.5f + %.5f = %.5f aF/um, that is %.7f fF/um." \
        $hand_area [expr {2.0 * $edge}] $hand_ground [expr {$hand_ground / 1000.0}]]]
set hand_rows [list \
    [format "| by hand, steps 1 to 6 | %.7f |" [expr {$hand_ground / 1000.0}]] \
    [format "| record, c_area + c_fringe | %.7f |" [dict get $met1_result ground record]] \
    [format "| Magic, (C at 1000 um - C at 100 um) / 900 um | %.7f |" [dict get $met1_result ground magic]] \
    [format "| unshielded, area + both perimeters | %.7f |" [expr {$open_ground / 1000.0}]]]

# ==============================================================================
# Report
# ==============================================================================

# The min and max blocks against Magic's extraction with the same blocks
set corner_worst 0.0
set corner_refused {}
foreach corner {min max} {
    foreach layer $layers {
        set result [elrig::extract::layer sky130A $corner $layer]
        if {![dict get $result passes]} {
            lappend corner_refused "[dict get $result message] ($corner)"
        }
        foreach figure {ground couple} {
            set corner_worst [expr {max($corner_worst, abs([dict get $result $figure share]))}]
        }
    }
}
set corner_magic_text [format "Magic's extraction of the three lines with the min and max blocks (\`bin/elrig extract -corner\
min|max\`) agrees with the record within %.4f percent on every layer." [expr {100.0 * $corner_worst}]]
if {[llength $corner_refused]} {
    set corner_magic_text "Magic's extraction with the min and max blocks refuses: [join $corner_refused {; }]."
}

set order_text "c_total is ordered min, nom, max on every layer."
if {[llength $min_above] || [llength $max_below]} {
    set parts {}
    if {[llength $min_above]} {
        lappend parts "the min corner is above nom on [join $min_above {, }]"
    }
    if {[llength $max_below]} {
        lappend parts "the max corner is below nom on [join $max_below {, }]"
    }
    set order_text "c_total is not ordered min, nom, max on every layer: [join $parts { and }].\
The corner blocks of the tech file give the sidewall lines other offsets than the nominal block\
(last column), and at minimum spacing the change in the coupling term outweighs the change in the\
area and fringe terms. The values are reported as the kit gives them."
}

set text "Generated by `$command` and `bin/elrig extract` at commit $commit, through scripts/layers_report.tcl. Do not edit.

# Layer RC of sky130A

## 1. Design

`elrig::layers` reads the resistance and capacitance rules of the Magic tech file (section
extract, style ngspice) and the minimum width and spacing of the hd technology LEF, and keeps
them apart from the values derived from them. Each kit value carries the file, relative to
PDK_ROOT, and the line it was read from. The derived values are per um of a minimum-width wire
with a neighbour at minimum spacing on each side: r is sheet / width, c_area is areacap x width,
c_fringe is the perimeter capacitance of both edges as the neighbours shield it, and c_couple is
2 x sidewall / (space + offset). Magic adds sidewall coupling as sidewall x run / (separation +
offset) for each facing pair of edges. For each edge with a neighbour closer than the sidehalo it
leaves the share 0.6366 atan(0.02 areacap d) of the perimeter capacitance on the substrate, where
d is the distance to the neighbour, and c_fringe follows that rule. The unshielded value, 2 x
perimeter, is printed beside it and is used nowhere else. The corner nom reads the variant () of
the style, max reads (hrhc) and min reads (lrlc), so resistance and capacitance come from the
blocks of the same variant. `elrig::wireload` writes these values as a
Liberty wire_load group in the units of the shipped hdll library.

## 2. Nominal layer RC

The table below is the output of `$command`. The reference and ORFS values are
compared only and are never pass marks.

```
$table
```

## 3. Record against Magic's extraction

Magic $version (`bin/elrig extract`) extracts three parallel lines of each layer at minimum width
and spacing with the kit's tech file in the style ngspice(), 100 and 1000 um long. The difference
of the two runs over 900 um gives the middle line's capacitance to substrate and to each
neighbour per um with the line ends cancelled. The record's c_ground is c_area + c_fringe and its
coupling to one neighbour is c_couple / 2. A layer passes when |record - Magic| <= 0.02 |Magic|
in both figures, and the coupling shown is that of the neighbour further from the record. The
table below gives the figures in fF per um, the differences in percent and the run time in s.

| layer | c_ground record | c_ground Magic | difference | c_couple record | c_couple Magic | difference | neighbour | run time | verdict |
|---|---|---|---|---|---|---|---|---|---|
[join $magic_rows \n]

$magic_text

## 4. Hand check of met1's c_ground

met1's shielded c_ground is worked by hand from the lines of the tech file and the LEF below.
Magic's extractor takes the multiplier 0.02 per um for each aF/um^2 of area capacitance and the
constant 0.6366 for 2 / pi.

[join $hand_lines \n]

The hand value is given below beside the record, Magic and the unshielded sum, in fF per um.

| source | c_ground of met1 (fF/um) |
|---|---|
[join $hand_rows \n]

## 5. Sheet resistance at the corners

The tech file holds three resistance blocks and three capacitance blocks (nominal, high and low),
and each corner reads one of each. The blocks read for met1 are given below by the variants line
that opens them.

| corner | variant | resistance block | capacitance block |
|---|---|---|---|
[join $block_rows \n]

Sheet resistance in ohm per square at the three corners is given below with its tech file lines.
The reference value is nominal.

| layer | min | nom | max | reference | lines (min, nom, max) |
|---|---|---|---|---|---|
[join $corner_rows \n]

## 6. Capacitance at the corners

Total and coupling capacitance in fF per um at the three corners are given below, with the
sidewall offset in um that each corner reads.

| layer | c_total min | c_total nom | c_total max | c_couple min | c_couple nom | c_couple max | offset (min, nom, max) |
|---|---|---|---|---|---|---|---|
[join $total_rows \n]

$order_text

$corner_magic_text

## 7. OpenROAD flow values

The sky130hd platform of the OpenROAD flow sets its own per-layer RC, read from
FLOW_HOME platforms/sky130hd/setRC.tcl at run time. Its file states pF per um for capacitance.
Resistance is read as kohm per um. The flow values are correlated against routed designs, so
they are compared with the minimum-pitch values here and not adopted.

| layer | r elrig (ohm/um) | r ORFS (ohm/um) | ORFS / elrig | c_total elrig (fF/um) | c ORFS (fF/um) | ORFS / elrig |
|---|---|---|---|---|---|---|
[join $flow_rows \n]

## 8. Notes on the kit files

The routing layers of the LEF give their minimum spacing only as the WIDTH 0 row of a
SPACINGTABLE, because the plain SPACING lines are commented out. That row is used and the
wide-metal rows are not. The LEF also carries its own RPERSQ and CPERSQDIST values, which are not
read by the command. They are listed below beside the tech file values.

| layer | LEF RPERSQ (ohm/sq) | tech sheet (ohm/sq) | LEF CPERSQDIST (aF/um^2) | tech areacap (aF/um^2) |
|---|---|---|---|---|
[join $lef_rows \n]

The min and max corners use the widths and spacings of the nom LEF.
"
elrig::write_text $out $text
puts "wrote $out"
