# ------------------------------------------------------------------------------
# models.test: committed models read back and compared with a fresh fit
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elrig

set cell   sky130_fd_sc_hd__inv_4
set corner tt_025C_1v80

# A model of hd inv_4 whose four figures are one bilinear surface, trained
# over the corners of the kit grid.
proc model {d0} {
    set surface [dict create form bilinear theta {} coefficients [list $d0 0.2 2.0 0.0] correction {}]
    set branch [dict create related A output Y side {} follows 0 sense negative_unate \
        figures {cell_rise rise_transition cell_fall fall_transition} \
        surfaces [dict create cell_rise $surface cell_fall $surface rise_transition $surface fall_transition $surface] \
        training {{10.0 0.5} {10.0 2493.0} {1500.0 0.5} {1500.0 2493.0}}]
    return [dict create cell $::cell library hd corner $::corner branches [list $branch] \
        arcs {{related A output Y sense negative_unate}} capacitance {A {capacitance 2.0}} \
        stamp [elrig::models::stamp cell]]
}

proc check_result {} {
    return [dict create pass 1 grid hd arcs {A {pass 1}}]
}

# The stamp digests the deck templates, so they come along.
proc enter_root {} {
    set root [file join [temporaryDirectory] models_root]
    file delete -force $root
    file mkdir $root
    file copy [file join $elrig::root templates] $root
    set ::saved_root $elrig::root
    set elrig::root $root
}

proc leave_root {} {
    file delete -force $elrig::root
    set elrig::root $::saved_root
}

# The committed check carries the digest of the model it judged.
proc commit {model {check {}}} {
    if {$check eq ""} {
        set check [check_result]
    }
    dict set check model [elrig::predict::digest $model]
    elrig::write_text [elrig::models::path $::cell $::corner] \
        "# test model\nmodel [list $model]\ncheck [list $check]\n"
}

proc fresh {model {check {}}} {
    if {$check eq ""} {
        set check [check_result]
    }
    elrig::write_text [file join $elrig::root build model $::cell $::corner.dict] $model
    elrig::write_text [file join $elrig::root build check $::cell $::corner.hd.dict] $check
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error: $message"
    }
    return "[lrange [dict get $options -errorcode] 0 1]: $message"
}

# ==============================================================================
# Reading
# ==============================================================================

test models-1.1 {a committed model reads back as written} -setup {
    enter_root
    commit [model 20.0]
} -body {
    dict get [elrig::models::committed $cell $corner] model cell
} -cleanup {
    leave_root
} -result sky130_fd_sc_hd__inv_4

test models-1.2 {a missing committed model is an error naming its path} -setup {
    enter_root
} -body {
    failure {elrig::models::committed $cell $corner}
} -cleanup {
    leave_root
} -match glob -result "ELRIG INPUT: cannot read */models/$cell/$corner.dict"

test models-1.3 {a garbled committed model is an error naming its path} -setup {
    enter_root
    elrig::write_text [elrig::models::path $cell $corner] "# test model\nmodel \{unbalanced\n"
} -body {
    failure {elrig::models::committed $cell $corner}
} -cleanup {
    leave_root
} -match glob -result "ELRIG INPUT: */models/$cell/$corner.dict is not a committed model*"

test models-1.4 {a committed model of another cell is an error} -setup {
    enter_root
    commit [dict replace [model 20.0] cell sky130_fd_sc_hd__nand2_2]
} -body {
    failure {elrig::models::committed $cell $corner}
} -cleanup {
    leave_root
} -match glob -result "ELRIG INPUT: * holds sky130_fd_sc_hd__nand2_2 at $corner, not $cell at $corner"

test models-1.5 {import writes the model and its check into the build} -setup {
    enter_root
    commit [model 20.0]
} -body {
    elrig::models::import $corner [list $cell]
    list [dict get [elrig::predict::load_model $cell $corner] cell] \
        [dict get [elrig::read_text [file join $elrig::root build check $cell $corner.hd.dict]] pass]
} -cleanup {
    leave_root
} -result {sky130_fd_sc_hd__inv_4 1}

# ==============================================================================
# Comparison
# ==============================================================================

# The smallest value of the surface is 20 + 0.2 * 10 + 2 * 0.5 = 23 ps, where
# the share's floor of 0.4 ps applies, so an offset of 0.39 ps is inside and
# 0.41 ps is just past it.
test models-2.1 {compare: a fresh fit just inside the interpolation share passes} -setup {
    enter_root
    commit [model 20.0]
    fresh [model 20.39]
} -body {
    string match "*0.975 of the interpolation share*" [elrig::models::compare $corner [list $cell]]
} -cleanup {
    leave_root
} -result 1

test models-2.2 {compare: a fresh fit just past the interpolation share fails} -setup {
    enter_root
    commit [model 20.0]
    fresh [model 20.41]
} -body {
    failure {elrig::models::compare $corner [list $cell]}
} -cleanup {
    leave_root
} -match glob -result "ELRIG MISS: *1.025 of the interpolation share*differ by more than the interpolation share"

test models-2.3 {compare: a difference in either direction counts} -setup {
    enter_root
    commit [model 20.41]
    fresh [model 20.0]
} -body {
    failure {elrig::models::compare $corner [list $cell]}
} -cleanup {
    leave_root
} -match glob -result "ELRIG MISS: *"

test models-2.4 {compare: a fresh check that misses where the committed one passed fails} -setup {
    enter_root
    commit [model 20.0]
    fresh [model 20.0] [dict create pass 0 grid hd arcs {A {pass 0}}]
} -body {
    failure {elrig::models::compare $corner [list $cell]}
} -cleanup {
    leave_root
} -match glob -result "ELRIG MISS: *sky130_fd_sc_hd__inv_4 arc A at tt_025C_1v80 misses afresh but passes in the committed check"

test models-2.5 {compare: a fresh check that passes where the committed one missed fails} -setup {
    enter_root
    commit [model 20.0] [dict create pass 0 grid hd arcs {A {pass 0}}]
    fresh [model 20.0]
} -body {
    failure {elrig::models::compare $corner [list $cell]}
} -cleanup {
    leave_root
} -match glob -result "ELRIG MISS: *sky130_fd_sc_hd__inv_4 arc A at tt_025C_1v80 passes afresh but misses in the committed check"

test models-2.6 {compare: equal misses in both checks pass} -setup {
    enter_root
    commit [model 20.0] [dict create pass 0 grid hd arcs {A {pass 0}}]
    fresh [model 20.0] [dict create pass 0 grid hd arcs {A {pass 0}}]
} -body {
    string match "*0.000 of the interpolation share*" [elrig::models::compare $corner [list $cell]]
} -cleanup {
    leave_root
} -result 1

test models-2.7 {compare: a missing fresh check fails with its path} -setup {
    enter_root
    commit [model 20.0]
    fresh [model 20.0]
    file delete [file join $elrig::root build check $::cell $::corner.hd.dict]
} -body {
    failure {elrig::models::compare $corner [list $cell]}
} -cleanup {
    leave_root
} -match glob -result "ELRIG MISS: sky130_fd_sc_hd__inv_4 at tt_025C_1v80: no fresh check (*build/check/sky130_fd_sc_hd__inv_4/tt_025C_1v80.hd.dict)"

# A committed check with no digest, and one whose digest is of the model
# with d0 at 20.39 ps, each beside the model with d0 at 20 ps.
proc unbound {how} {
    set check [check_result]
    if {$how eq "other"} {
        dict set check seed 1
        dict set check model [elrig::predict::digest [model 20.39]]
    }
    elrig::write_text [elrig::models::path $::cell $::corner] \
        "# test model\nmodel [list [model 20.0]]\ncheck [list $check]\n"
}

test models-2.8 {compare: a committed model whose check is not bound to it is refused with its path} -setup {
    enter_root
    fresh [model 20.0]
} -body {
    lmap how {none other} {
        unbound $how
        failure {elrig::models::compare $corner [list $cell]}
    }
} -cleanup {
    leave_root
} -match glob -result [list \
    "ELRIG INPUT: */models/$cell/$corner.dict: the check records no digest of the model it judged:*bind $corner $cell'" \
    "ELRIG INPUT: */models/$cell/$corner.dict: the model is not the one its check judged*"]

test models-2.9 {seed: a committed model whose check is not bound to it is refused, a bound one gives its seed} -setup {
    enter_root
} -body {
    set result [lmap how {none other} {
        unbound $how
        failure {elrig::models::seed $corner [list $cell]}
    }]
    commit [model 20.0] [dict replace [check_result] seed 2]
    lappend result [elrig::models::seed $corner [list $cell]]
} -cleanup {
    leave_root
} -match glob -result [list \
    "ELRIG INPUT: */models/$cell/$corner.dict: the check records no digest of the model it judged:*" \
    "ELRIG INPUT: */models/$cell/$corner.dict: the model is not the one its check judged*" \
    "2"]

# ==============================================================================
# Stamps
# ==============================================================================

# One setting changed at a time, each in a fresh copy of the stamp.
test models-3.1 {stamp: a model whose stamp differs in one setting is refused with its path and the setting} -setup {
    enter_root
} -body {
    set result {}
    foreach {key value} {
        startup       0000
        templates     0000
        model_library 0000
        stimulus      {one pulse per point, rise, hold and fall}
        reltol        {arc 1e-3 pincap 1e-3 ladder 1e-3 path 1e-3 ideal 1e-3}
        ngspice       {ngspice-44 : Circuit level simulation program}
    } {
        set model [model 20.0]
        dict set model stamp $key $value
        commit $model
        set message [failure {elrig::models::committed $cell $corner}]
        lappend result [list $key [string match "ELRIG INPUT: *models/$cell/$corner.dict: the stamp differs in $key *" $message]]
    }
    set result
} -cleanup {
    leave_root
} -result {{startup 1} {templates 1} {model_library 1} {stimulus 1} {reltol 1} {ngspice 1}}

test models-3.2 {stamp: the same reltol written in another layout passes} -setup {
    enter_root
    set model [model 20.0]
    dict set model stamp reltol "arc  1e-3\n   pincap 1e-3"
    commit $model
} -body {
    dict get [elrig::models::committed $cell $corner] model cell
} -cleanup {
    leave_root
} -result sky130_fd_sc_hd__inv_4

test models-3.3 {stamp: a missing, an empty or a garbled stamp fails with its path} -setup {
    enter_root
} -body {
    set result {}
    foreach stamp [list none {} "startup \{unbalanced" {startup}] {
        set model [model 20.0]
        if {$stamp eq "none"} {
            dict unset model stamp
        } else {
            dict set model stamp $stamp
        }
        commit $model
        lappend result [string match "ELRIG INPUT: *models/$cell/$corner.dict*stamp*" [failure {elrig::models::committed $cell $corner}]]
    }
    set result
} -cleanup {
    leave_root
} -result {1 1 1 1}

test models-3.4 {stamp: a stamp holding a setting that is not known fails} -setup {
    enter_root
    set model [model 20.0]
    dict set model stamp seed 7
    commit $model
} -body {
    failure {elrig::models::committed $cell $corner}
} -cleanup {
    leave_root
} -match glob -result "ELRIG INPUT: *the stamp holds an unknown setting seed"

test models-3.5 {stamp: export refuses a build model of other settings} -setup {
    enter_root
    set model [model 20.0]
    dict set model stamp stimulus {one pulse per point, rise, hold and fall}
    fresh $model
} -body {
    failure {elrig::models::export $corner [list $cell]}
} -cleanup {
    leave_root
} -match glob -result "ELRIG INPUT: *build/model/$cell/$corner.dict: the stamp differs in stimulus *"

test models-3.6 {stamp: every committed model of every corner carries the current settings} -body {
    set refused {}
    foreach corner [dict keys [elrig::kit::corners]] {
        foreach library {hdll hd} {
            foreach name $elrig::kit::cell_set {
                set cell sky130_fd_sc_${library}__$name
                if {[catch {elrig::models::committed $cell $corner} message]} {
                    lappend refused $message
                }
            }
        }
    }
    set refused
} -result {}

cleanupTests
