# ------------------------------------------------------------------------------
# models.tcl: committed models, exported, imported and compared
# ------------------------------------------------------------------------------
namespace eval elrig::models {
    # Deck templates in the stamp of each kind of model, and the deck kinds
    # whose reltol it holds. A new kind of model takes a line of its own, so
    # landing its templates and tolerances leaves the stamps of the other
    # kinds as they are. The ideal-line deck of the wire fit has no template.
    variable kinds {
        cell {templates {arc.sp pincap.sp} decks {arc pincap}}
        wire {templates {ladder.sp}        decks {ladder ideal}}
    }

    # Stamps made before stamps by kind held one digest of these templates
    variable old_templates {arc.sp pincap.sp ladder.sp path.sp}
}

# ==============================================================================
# Stamps
# ==============================================================================

# The settings a kind of model is made under: the start-up settings, the
# digest of each of its deck templates, the model library's top file, the
# stimulus rule, the relative tolerance per deck kind and the ngspice
# version line.
proc elrig::models::stamp {kind} {
    variable kinds
    if {![dict exists $kinds $kind]} {
        elrig::fail INPUT "no kind of model '$kind' (known: [join [dict keys $kinds] {, }])"
    }
    set templates [dict create]
    foreach name [dict get $kinds $kind templates] {
        dict set templates $name [sha2::sha256 -hex [elrig::deck::template $name]]
    }
    set reltol [dict create]
    foreach deck [dict get $kinds $kind decks] {
        if {![dict exists $elrig::deck::reltol $deck]} {
            elrig::fail INPUT "no reltol for deck kind '$deck' of $kind models"
        }
        dict set reltol $deck [dict get $elrig::deck::reltol $deck]
    }
    return [dict create \
        startup       [sha2::sha256 -hex [elrig::ngspice::startup]] \
        templates     $templates \
        model_library [sha2::sha256 -hex [elrig::read_text [elrig::kit::model_library]]] \
        stimulus      $elrig::deck::stimulus \
        reltol        $reltol \
        ngspice       [elrig::ngspice::version]]
}

# The stamp that the rule before stamps by kind gives today, with one
# digest of every template.
proc elrig::models::old_stamp {} {
    variable old_templates
    set text ""
    foreach name $old_templates {
        append text "$name\n[elrig::deck::template $name]\n"
    }
    return [dict replace [stamp cell] templates [sha2::sha256 -hex $text] reltol [dict create {*}$elrig::deck::reltol]]
}

proc elrig::models::old_rule {templates} {
    return [regexp {^[0-9a-f]{64}$} $templates]
}

# A stamp that is missing, garbled or differs from the current settings of
# its kind in any one of them refuses the model, naming the file and the
# setting or template.
proc elrig::models::stamp_check {path stamp kind} {
    if {[catch {dict size $stamp}] || ![dict size $stamp]} {
        elrig::fail INPUT "$path has no stamp of the settings that made it: characterise it again"
    }
    if {[dict exists $stamp templates] && [old_rule [dict get $stamp templates]]} {
        elrig::fail INPUT "$path: the stamp holds one digest of every deck template, the rule before stamps by kind\
            of model: run 'tclsh scripts/models.tcl restamp CORNER NAME' on the committed model"
    }
    settings $path $stamp [stamp $kind] $kind
}

proc elrig::models::settings {path stamp current kind} {
    dict for {key value} $current {
        if {![dict exists $stamp $key]} {
            elrig::fail INPUT "$path: the stamp has no $key: characterise it again"
        }
        set held [dict get $stamp $key]
        if {$key eq "reltol" && ![catch {dict create {*}$held} canonical]} {
            set held $canonical
        }

        # Templates one by one, so that a refusal names the template
        if {$key eq "templates" && ![catch {dict size $held}] && ![catch {dict size $value}]} {
            dict for {name digest} $value {
                if {![dict exists $held $name]} {
                    elrig::fail INPUT "$path: the stamp holds no digest of template $name, which makes every $kind model:\
                        characterise it again"
                }
                if {[dict get $held $name] ne $digest} {
                    elrig::fail INPUT "$path: template $name differs from the one that made the model: characterise it again"
                }
            }
            foreach name [dict keys $held] {
                if {![dict exists $value $name]} {
                    elrig::fail INPUT "$path: the stamp holds template $name, which makes no $kind model"
                }
            }
            continue
        }

        if {$held ne $value} {
            elrig::fail INPUT "$path: the stamp differs in $key (model '$held', now '$value'): characterise it again"
        }
    }
    foreach key [dict keys $stamp] {
        if {![dict exists $current $key]} {
            elrig::fail INPUT "$path: the stamp holds an unknown setting $key"
        }
    }
}

# ==============================================================================
# Files
# ==============================================================================

# A committed model holds the fitted model and its unseen check, behind a
# comment line that names its generator. The check carries the digest of
# the model text that it judged.
proc elrig::models::path {cell corner} {
    return [file join $elrig::root models $cell $corner.dict]
}

proc elrig::models::committed {cell corner} {
    set text [read_committed $cell $corner]
    stamp_check [path $cell $corner] [dict get $text model stamp] cell
    return $text
}

# A committed model's shape, with its stamp unread
proc elrig::models::read_committed {cell corner} {
    set path [path $cell $corner]
    set text [elrig::read_generated $path]
    if {[catch {dict size $text}] || ![dict exists $text model] || ![dict exists $text check]} {
        elrig::fail INPUT "$path is not a committed model (a dict of model and check)"
    }
    foreach key {cell corner branches arcs capacitance} {
        if {![dict exists $text model $key]} {
            elrig::fail INPUT "$path: the model has no $key"
        }
    }
    if {[dict get $text model cell] ne $cell || [dict get $text model corner] ne $corner} {
        elrig::fail INPUT "$path holds [dict get $text model cell] at [dict get $text model corner], not $cell at $corner"
    }
    foreach key {pass arcs grid} {
        if {![dict exists $text check $key]} {
            elrig::fail INPUT "$path: the check has no $key"
        }
    }
    if {![dict exists $text model stamp]} {
        elrig::fail INPUT "$path has no stamp of the settings that made it: characterise it again"
    }
    return $text
}

proc elrig::models::export {corner cells} {
    set lines {}
    foreach cell $cells {
        set library [elrig::kit::library $cell]
        set modelPath [file join $elrig::root build model $cell $corner.dict]
        set model [elrig::read_text $modelPath]
        stamp_check $modelPath [expr {[dict exists $model stamp] ? [dict get $model stamp] : {}}] cell
        set check [export_check $cell $corner $library $model]
        set text "# Generated by scripts/models.tcl export from the model and checks in build/ (make characterise, make recheck or scripts/edge.sh). Do not edit.\n"
        append text "model [list $model]\ncheck [list $check]\n"

        # A fresh-seed score of this same model, if one was drawn
        set scorePath [file join $elrig::root build check $cell $corner.$library.score.dict]
        if {[file exists $scorePath]} {
            set score [elrig::read_text $scorePath]
            if {![dict exists $score model] || [dict get $score model] ne [elrig::predict::digest $model]} {
                elrig::fail INPUT "$scorePath was drawn on another model of $cell at $corner: draw it again or remove it"
            }
            append text "score [list $score]\n"
        }
        elrig::write_text [path $cell $corner] $text
        lappend lines "wrote [path $cell $corner]"
    }
    return [join $lines \n]
}

# The check exported with a model: the one in build/check when it judged
# this model. A model whose tables cannot be predicted has no such check, so
# it is kept with one that judged no arc and gives the reason, and the
# library step leaves the cell out.
proc elrig::models::export_check {cell corner library model} {
    set digest [elrig::predict::digest $model]
    set checkPath [file join $elrig::root build check $cell $corner.$library.dict]
    if {[file exists $checkPath]} {
        set check [elrig::read_text $checkPath]
        if {![catch {dict get $check model} judged] && $judged eq $digest} {
            return $check
        }
    }
    try {
        elrig::predict::checked_tables [file join $elrig::root build model $cell $corner.dict] $model $library
    } trap {ELRIG PREDICT} {message} {
        return [dict create pass 0 grid $library arcs {} model $digest unpredicted $message]
    }
    elrig::fail INPUT "$cell at $corner: $checkPath is missing or judged another model, and the model's tables\
        predict: run 'elrig check -cell $cell -corner $corner' before the export"
}

# A committed model is imported, compared or seeded only with the check
# that judged it: the check and any score carry the digest of the model text.
proc elrig::models::bound {cell corner committed} {
    set path [path $cell $corner]
    set digest [elrig::predict::digest [dict get $committed model]]
    if {![dict exists $committed check model]} {
        elrig::fail INPUT "$path: the check records no digest of the model it judged:\
            run 'tclsh scripts/models.tcl bind $corner $cell'"
    }
    set judged [dict get $committed check model]
    if {$judged ne $digest} {
        set word [garbled_word [dict get $committed model]]
        if {$word ne ""} {
            elrig::fail INPUT "$path: the model is garbled ($word) and is not the one its check judged:\
                restore the committed file"
        }
        elrig::fail INPUT "$path: the model is not the one its check judged (digest [string range $digest 0 11],\
            check of [string range $judged 0 11]): restore the committed file or characterise the cell again"
    }
    if {[dict exists $committed score] && (![dict exists $committed score model]
            || [dict get $committed score model] ne $digest)} {
        elrig::fail INPUT "$path: the score was drawn on another model: restore the committed file or draw it again"
    }
}

# Where a model's surfaces hold a word that is not a number, or the empty
# string when every one is a number.
proc elrig::models::garbled_word {model} {
    try {
        foreach branch [dict get $model branches] {
            dict for {figure surface} [dict get $branch surfaces] {
                set numbers [concat [dict get $surface theta] [dict get $surface coefficients]]
                set correction [dict get $surface correction]
                if {[dict size $correction]} {
                    lappend numbers {*}[dict get $correction box] {*}[concat {*}[dict get $correction places]] \
                        {*}[dict get $correction weights] {*}[dict get $correction affine]
                }
                foreach word $numbers {
                    if {![string is double -strict $word]} {
                        return "arc [dict get $branch related] $figure holds '$word' for a number"
                    }
                }
            }
        }
    } on error {} {
        return "its branches and surfaces do not read as dicts"
    }
    return ""
}

proc elrig::models::import {corner cells} {
    set lines {}
    foreach cell $cells {
        set library [elrig::kit::library $cell]
        set committed [committed $cell $corner]
        bound $cell $corner $committed
        elrig::write_text [file join [elrig::build model $cell] $corner.dict] [dict get $committed model]
        elrig::write_text [file join [elrig::build check $cell] $corner.$library.dict] [dict get $committed check]
        set scorePath [file join [elrig::build check $cell] $corner.$library.score.dict]
        file delete $scorePath
        if {[dict exists $committed score]} {
            elrig::write_text $scorePath [dict get $committed score]
        }
        lappend lines "imported [path $cell $corner]"
    }
    return [join $lines \n]
}

# ==============================================================================
# Round places
# ==============================================================================

# Committed models made before judged rounds recorded the place of their
# worst error gain those places from a replay of their rounds on their own
# points. The replay must reproduce every recorded round error, so the
# model's fit is left exactly as it was.
proc elrig::models::places {corner cells} {
    set lines {}
    foreach cell $cells {
        set committed [committed $cell $corner]
        set model [dict get $committed model]
        set missing 0
        foreach branch [dict get $model branches] {
            foreach round [dict get $branch rounds] {
                incr missing [expr {![dict exists $round place]}]
            }
        }
        if {!$missing} {
            lappend lines "[path $cell $corner]: every round holds its place"
            continue
        }
        if {[dict exists $committed check model]} {
            elrig::fail INPUT "[path $cell $corner]: the check is bound to the model text, which the places would change:\
                characterise the cell again"
        }
        set replayed [elrig::fit::replay $model]
        set branches [lmap branch [dict get $model branches] rounds $replayed {
            set merged [lmap was [dict get $branch rounds] now $rounds {
                dict replace $was place [dict get $now place]
            }]
            dict replace $branch rounds $merged
        }]
        dict set model branches $branches
        set text "# Generated by scripts/models.tcl export from make characterise, with round places\n"
        append text "# added by scripts/models.tcl places. Do not edit.\n"
        append text "model [list $model]\ncheck [list [dict get $committed check]]\n"
        elrig::write_text [path $cell $corner] $text
        lappend lines "[path $cell $corner]: $missing round places from a replay"
    }
    return [join $lines \n]
}

# ==============================================================================
# Check digests
# ==============================================================================

# Committed checks made before a check recorded the digest of its model
# gain it only from a replay. The model's tables are predicted afresh, and
# every table value that the check recorded must come back exactly, which
# holds only for a model whose tables are the ones the check judged. The
# count of values replayed is kept beside the digest, and the model text is
# left as it was.
proc elrig::models::bind {corner cells} {
    set lines {}
    foreach cell $cells {
        set path [path $cell $corner]
        set committed [committed $cell $corner]
        if {[dict exists $committed check model]} {
            bound $cell $corner $committed
            lappend lines "$path: the check holds the digest of its model"
            continue
        }
        set model [dict get $committed model]
        set check [dict get $committed check]
        set count [replay $path $model $check]
        dict set check model [elrig::predict::digest $model]
        dict set check replayed $count

        set text [join [comment_lines $path] \n]
        append text "\n# The check's digest of its model added by scripts/models.tcl bind from a replay.\n"
        append text "model [list $model]\ncheck [list $check]\n"
        if {[dict exists $committed score]} {
            append text "score [list [dict get $committed score]]\n"
        }
        elrig::write_text $path $text
        bound $cell $corner [committed $cell $corner]
        lappend lines "$path: $count table values of the check replayed, digest added"
    }
    return [join $lines \n]
}

# The count of table values of a check that the model's tables give
# exactly. A check that judged no arc stands for a model whose tables cannot
# be predicted, and holds only while they still cannot.
proc elrig::models::replay {path model check} {
    set grid [dict get $check grid]
    set judged [dict get $check arcs]
    if {![dict size $judged]} {
        try {
            elrig::predict::checked_tables $path $model $grid
        } trap {ELRIG PREDICT} {} {
            return 0
        }
        elrig::fail INPUT "$path: the check judged no arc, but the model's $grid tables predict: check it again"
    }

    # Arcs of the model against arcs of the check
    set arcs [lmap arc [dict get $model arcs] {dict get $arc related}]
    if {[lsort $arcs] ne [lsort [dict keys $judged]]} {
        elrig::fail INPUT "$path: the check judged arcs [join [lsort [dict keys $judged]] {, }],\
            the model holds [join [lsort $arcs] {, }]"
    }

    set tables [elrig::predict::checked_tables $path $model $grid]
    set header [elrig::kit::header $grid [dict get $model corner]]
    set count 0
    set differ {}
    foreach related $arcs {
        if {![dict exists $judged $related items]} {
            elrig::fail INPUT "$path: the check records no table values of arc $related"
        }
        set items [dict get $judged $related items]
        if {[dict exists $judged $related added items]} {
            lappend items {*}[dict get $judged $related added items]
        }
        foreach item $items {
            if {[catch {
                lassign [lmap key {figure slew load table} {dict get $item $key}] figure slew load table
                set value [elrig::check::written $header [dict get $tables $related] $figure $slew $load]
            }]} {
                elrig::fail INPUT "$path: a recorded value of arc $related is garbled ([string range $item 0 60])"
            }
            incr count
            if {![string is double -strict $table] || $value != $table} {
                lappend differ [format "arc %s %s at %.1f ps, %.2f fF: check %s ps, model %s ps" \
                    $related $figure $slew $load $table $value]
            }
        }
    }
    if {!$count} {
        elrig::fail INPUT "$path: the check records no table value to replay"
    }
    if {[llength $differ]} {
        elrig::fail INPUT "$path: [llength $differ] of the $count table values that the check recorded differ\
            from the model's tables (first [lindex $differ 0]), so the check did not judge this model"
    }
    return $count
}

# ==============================================================================
# Verdicts judged again
# ==============================================================================

# A committed check and score judged again from their own ngspice points
# against the tables as the model now predicts them, for when the way
# tables are written changes and the model does not. The verdicts of an
# arc whose tables are unchanged must come back exactly, so a replay that
# differs there refuses the model.
proc elrig::models::rejudge {corner cells} {
    set lines {}
    foreach cell $cells {
        set path [path $cell $corner]
        set committed [committed $cell $corner]
        bound $cell $corner $committed
        set model [dict get $committed model]
        set check [dict get $committed check]
        if {![dict size [dict get $check arcs]]} {
            lappend lines "$path: the check judged no arc, nothing to judge again"
            continue
        }
        set grid [dict get $check grid]
        set tables [elrig::predict::checked_tables $path $model $grid]
        set header [elrig::kit::header $grid $corner]
        set changed {}
        set text $committed
        foreach part {check score} {
            if {![dict exists $committed $part]} {
                continue
            }
            set old [dict get $committed $part]
            set new [judged_again $path $part $model $tables $header $old]
            foreach related [dict keys [dict get $old arcs]] {
                set was [dict get $old arcs $related]
                set now [dict get $new arcs $related]
                if {$was eq $now} {
                    continue
                }
                if {![dict exists $tables $related senses]} {
                    elrig::fail INPUT "$path: the $part of arc $related, whose tables are written as before, does not\
                        come back from its own points"
                }
                lappend changed [format "%s %s worst %.3f -> %.3f" $part $related \
                    [dict get $was worst share] [dict get $now worst share]]
            }
            dict set text $part $new
        }
        if {![llength $changed]} {
            lappend lines "$path: every verdict as committed"
            continue
        }
        set out [join [lsearch -all -inline -not [comment_lines $path] "# Verdicts*"] \n]
        append out "\n# Verdicts judged again by scripts/models.tcl rejudge from the check's and score's own ngspice points.\n"
        foreach part {model check score} {
            if {[dict exists $text $part]} {
                append out "$part [list [dict get $text $part]]\n"
            }
        }
        elrig::write_text $path $out
        bound $cell $corner [committed $cell $corner]
        lappend lines "$path: [join $changed {; }]"
    }
    return [join $lines \n]
}

proc elrig::models::judged_again {path part model tables header old} {
    if {![dict exists $old points] || ![llength [dict get $old points]]} {
        elrig::fail INPUT "$path: the $part holds no ngspice points to judge again"
    }
    set points [dict get $old points]
    set added {}
    dict for {related arc} [dict get $old arcs] {
        if {![dict exists $arc added]} {
            continue
        }
        set places {}
        foreach point $points {
            if {[dict get $point related] eq $related && [dict get $point added]} {
                set place [list [dict get $point slew] [dict get $point load]]
                if {$place ni $places} {
                    lappend places $place
                }
            }
        }
        dict set added $related [dict create rounds [dict get $arc added rounds] places $places]
    }
    lassign [elrig::check::judge $model $tables $header $points] measured
    lassign [elrig::check::verdicts $measured $added] arcs pass
    return [dict replace $old arcs $arcs pass $pass]
}

# ==============================================================================
# Stamps by kind
# ==============================================================================

# Committed models made before each kind of model had a stamp of its own
# hold one digest of all four templates. Such a stamp is replaced by the
# stamp of the model's kind only when it is exactly the stamp that the old
# rule gives today, so a model made with another template is still refused.
# The stamp lies inside the model text that the check's digest covers:
# a check and score bound to the old text are bound to the new one, which
# differs from it in the stamp alone. NAME is a cell or wire.
proc elrig::models::restamp {corner names} {
    variable old_templates
    set lines {}
    foreach name $names {
        if {$name eq "wire"} {
            set kind wire
            set path [elrig::wire::model_path $corner]
            set text [elrig::read_generated $path]
            if {[catch {dict size $text}] || ![dict exists $text stamp]} {
                elrig::fail INPUT "$path is not a wire model with a stamp"
            }
            set held [dict get $text stamp]
        } else {
            elrig::kit::library $name
            set kind cell
            set path [path $name $corner]
            set text [read_committed $name $corner]
            set held [dict get $text model stamp]
        }

        # Stamps of the new rule are held to it as they are
        if {[catch {dict size $held}] || ![dict exists $held templates]} {
            elrig::fail INPUT "$path: the stamp is garbled or holds no templates: characterise it again"
        }
        if {![old_rule [dict get $held templates]]} {
            stamp_check $path $held $kind
            lappend lines "$path: stamped by kind already"
            continue
        }

        # The old rule's stamp of today, setting by setting
        set old [old_stamp]
        if {[dict get $held templates] ne [dict get $old templates]} {
            elrig::fail INPUT "$path: the stamp's digest of the deck templates is not that of today's\
                [join $old_templates {, }]: one of them changed since the model was made, so characterise it again"
        }
        settings $path $held $old $kind
        set fresh [stamp $kind]

        # The stamp and any bound digest are the only words replaced
        set raw [elrig::read_text $path]
        set before "stamp [list $held]"
        set start [string first $before $raw]
        if {$start < 0 || [string first $before $raw [expr {$start + 1}]] >= 0} {
            elrig::fail INPUT "$path: the stamp is not written once as the model holds it: characterise it again"
        }
        set written [string replace $raw $start [expr {$start + [string length $before] - 1}] "stamp [list $fresh]"]
        set bound 0
        if {$kind eq "cell" && ([dict exists $text check model] || [dict exists $text score])} {
            # A score is drawn on a bound model, and a check made before
            # checks recorded a digest may still stand beside it
            set was [elrig::predict::digest [dict get $text model]]
            if {[dict exists $text check model]} {
                bound $name $corner $text
                incr bound
            }
            if {[dict exists $text score]} {
                if {![dict exists $text score model] || [dict get $text score model] ne $was} {
                    elrig::fail INPUT "$path: the score was drawn on another model: restore the committed file or draw it again"
                }
                incr bound
            }
            if {[regexp -all -- "***=$was" $written] != $bound} {
                elrig::fail INPUT "$path: the digest of the model is written other than once in the check and once in\
                    any score: restore the committed file"
            }
            set digest [elrig::predict::digest [dict get [generated $written] model]]
            set written [string map [list $was $digest] $written]
        }

        # The new text read back before it is written
        try {
            set again [generated $written]
            if {$kind eq "cell"} {
                set same [expr {[dict get $again model stamp] eq $fresh
                    && [dict remove [dict get $again model] stamp] eq [dict remove [dict get $text model] stamp]}]
                foreach key {check score} {
                    if {[dict exists $text $key]} {
                        set same [expr {$same
                            && [dict remove [dict get $again $key] model] eq [dict remove [dict get $text $key] model]}]
                    }
                }
                foreach key {check score} {
                    if {[dict exists $text $key model]} {
                        set same [expr {$same && [dict get $again $key model] eq [elrig::predict::digest [dict get $again model]]}]
                    }
                }
            } else {
                set same [expr {[dict get $again stamp] eq $fresh && [dict remove $again stamp] eq [dict remove $text stamp]}]
            }
        } on error {} {
            set same 0
        }
        if {!$same} {
            elrig::fail INPUT "$path: the restamped text does not read back as the model with the new stamp"
        }
        elrig::write_text $path $written

        # The file as every reader takes it
        if {$kind eq "wire"} {
            elrig::wire::load_model $corner
        } else {
            set committed [committed $name $corner]
            if {[dict exists $committed check model]} {
                bound $name $corner $committed
            } elseif {[dict exists $committed score]
                    && [dict get $committed score model] ne [elrig::predict::digest [dict get $committed model]]} {
                elrig::fail INPUT "$path: the score was not bound anew to the restamped model"
            }
        }
        lappend lines "$path: stamped as a $kind model[expr {$bound ? ", check or score bound anew" : ""}]"
    }
    return [join $lines \n]
}

# ==============================================================================
# Pin capacitance
# ==============================================================================

# Committed models measured under an earlier pin capacitance rule take the
# capacitance that today's pincap deck measures, and today's stamp. The old
# stamp must be today's in every setting but the digest of pincap.sp, so the
# arc tables were made as today's would be. The check and any score judge the
# arc tables alone, so they are bound to the new text once it reads back as
# the old model in every key but capacitance and stamp.
proc elrig::models::recap {corner cells {jobs auto}} {
    set note "# The pin capacitance measured again by scripts/models.tcl recap."
    set lines {}
    foreach cell $cells {
        elrig::kit::library $cell
        set path [path $cell $corner]
        set text [read_committed $cell $corner]
        bound $cell $corner $text
        set model [dict get $text model]

        # Today's stamp but for the pincap template
        set held [dict get $model stamp]
        set fresh [stamp cell]
        if {[catch {dict get $held templates pincap.sp} digest] || ![regexp {^[0-9a-f]{64}$} $digest]} {
            elrig::fail INPUT "$path: the stamp is garbled or holds no digest of pincap.sp: characterise it again"
        }
        if {$digest eq [dict get $fresh templates pincap.sp]} {
            stamp_check $path $held cell
            lappend lines "$path: measured under today's pin capacitance rule already"
            continue
        }
        settings $path [dict replace $held templates [dict replace [dict get $held templates] \
            pincap.sp [dict get $fresh templates pincap.sp]]] $fresh cell

        # The pins of today's arcs, measured afresh
        set arcs [elrig::kit::arcs $cell]
        set pairs [lmap arc $arcs {list [dict get $arc related] [dict get $arc output]}]
        if {[catch {lmap arc [dict get $model arcs] {list [dict get $arc related] [dict get $arc output]}} listed] || $listed ne $pairs} {
            elrig::fail INPUT "$path: the model's arcs are not the kit's arcs of $cell today: characterise it again"
        }
        if {![dict exists $model grids]} {
            elrig::fail INPUT "$path: the model has no grids"
        }
        set capacitance [elrig::fit::pin_capacitance $cell $corner $arcs [dict get $model grids] $jobs]
        if {[lsort [dict keys $capacitance]] ne [lsort [dict keys [dict get $model capacitance]]]} {
            elrig::fail INPUT "$path: the model holds the capacitance of pins [join [lsort [dict keys [dict get $model capacitance]]] {, }],\
                today's deck measures [join [lsort [dict keys $capacitance]] {, }]"
        }
        set recapped [dict replace $model capacitance $capacitance stamp $fresh]
        set digest [elrig::predict::digest $recapped]

        # Comment lines kept, the note added once
        set comments [comment_lines $path]
        if {$note ni $comments} {
            lappend comments $note
        }
        set written "[join $comments \n]\nmodel [list $recapped]\ncheck [list [dict replace [dict get $text check] model $digest]]\n"
        if {[dict exists $text score]} {
            append written "score [list [dict replace [dict get $text score] model $digest]]\n"
        }

        # The new text read back before it is written
        try {
            set again [generated $written]
            set same [expr {[dict get $again model stamp] eq $fresh
                && [dict get $again model capacitance] eq $capacitance
                && [dict remove [dict get $again model] capacitance stamp] eq [dict remove $model capacitance stamp]
                && [lsort [dict keys $again]] eq [lsort [dict keys $text]]}]
            foreach key {check score} {
                if {[dict exists $text $key]} {
                    set same [expr {$same && [dict get $again $key model] eq [elrig::predict::digest [dict get $again model]]
                        && [dict remove [dict get $again $key] model] eq [dict remove [dict get $text $key] model]}]
                }
            }
        } on error {} {
            set same 0
        }
        if {!$same} {
            elrig::fail INPUT "$path: the recapped text does not read back as the model with only its capacitance and stamp new"
        }
        elrig::write_text $path $written
        bound $cell $corner [committed $cell $corner]

        set values [lmap {pin figures} $capacitance {
            format "%s rise %.3f fall %.3f fF" $pin [dict get $figures rise_capacitance] [dict get $figures fall_capacitance]
        }]
        lappend lines "$path: [join $values {, }]; check[expr {[dict exists $text score] ? " and score" : ""}] bound anew"
    }
    return [join $lines \n]
}

# The '#' comment lines of a committed file, which name its generators
proc elrig::models::comment_lines {path} {
    return [lsearch -all -inline [split [elrig::read_text $path] \n] #*]
}

# Text of a generated file without its '#' comment lines
proc elrig::models::generated {text} {
    return [join [lmap line [split $text \n] {
        if {[string match #* $line]} continue
        set line
    }] \n]
}

# The seed of a committed check, one line per cell.
proc elrig::models::seed {corner cells} {
    set lines {}
    foreach cell $cells {
        set committed [committed $cell $corner]
        bound $cell $corner $committed
        if {![dict exists $committed check seed]} {
            elrig::fail INPUT "[path $cell $corner]: the committed check has no seed"
        }
        lappend lines [dict get $committed check seed]
    }
    return [join $lines \n]
}

# ==============================================================================
# Comparison
# ==============================================================================

# Verdict of one arc in an unseen check.
proc elrig::models::verdict {check related} {
    if {![dict exists $check arcs $related pass]} {
        return "has no result"
    }
    return [expr {[dict get $check arcs $related pass] ? "passes" : "misses"}]
}

# The fresh model of a cell (in build/model) against its committed model:
# both are evaluated at every entry of the written grid, and the largest
# difference must stay within the interpolation share (1 percent or 0.4 ps).
# The fresh unseen check must pass and miss on exactly the arcs that the
# committed one does, so that the arcs left out of the library are the ones
# that miss afresh.
proc elrig::models::compare {corner cells} {
    set worst 0.0
    set lines {}
    set verdicts {}
    foreach cell $cells {
        set entry [committed $cell $corner]
        bound $cell $corner $entry
        set fresh [elrig::predict::load_model $cell $corner]
        set committed [dict get $entry model]
        set library [elrig::kit::library $cell]

        # Verdicts of the unseen checks
        set checkPath [file join $elrig::root build check $cell $corner.$library.dict]
        if {![file exists $checkPath]} {
            elrig::fail MISS "$cell at $corner: no fresh check ($checkPath)"
        }
        set freshCheck [elrig::read_text $checkPath]
        set committedCheck [dict get $entry check]
        foreach related [lsort -unique [concat [dict keys [dict get $committedCheck arcs]] [dict keys [dict get $freshCheck arcs]]]] {
            set was [verdict $committedCheck $related]
            set now [verdict $freshCheck $related]
            if {$was ne $now} {
                lappend verdicts "$cell arc $related at $corner $now afresh but $was in the committed check"
            }
        }

        set tables [elrig::predict::tables $fresh $library]
        set most 0.0
        set where {}
        dict for {related arc} $tables {
            foreach figure $elrig::fit::figures {
                foreach s [dict get $arc index_1] {
                    foreach c [dict get $arc index_2] {
                        set a [elrig::predict::arc_value $fresh $related $figure $s $c]
                        set b [elrig::predict::arc_value $committed $related $figure $s $c]
                        set share [expr {abs([elrig::fit::share $a $b $elrig::predict::interpolation_percent \
                            $elrig::predict::interpolation_ps])}]
                        if {$share > $most} {
                            set most $share
                            set where [format "%s %s at %.1f ps, %.2f fF: fresh %.3f ps, committed %.3f ps" \
                                $related $figure $s $c $a $b]
                        }
                    }
                }
            }
        }
        lappend lines [format "%-32s %6.3f of the interpolation share %s" $cell $most $where]
        set worst [expr {max($worst, $most)}]
    }
    if {$worst > 1.0} {
        elrig::fail MISS "[join $lines \n]\nfresh and committed models differ by more than the interpolation share"
    }
    if {[llength $verdicts]} {
        elrig::fail MISS "[join $lines \n]\n[join $verdicts \n]"
    }
    return [join $lines \n]
}
