#!/bin/sh
# ------------------------------------------------------------------------------
# edge.sh: a resumed model that still misses, trained once near its slow edge
# ------------------------------------------------------------------------------
# The committed model and its check are imported. Where that check misses,
# the model is trained once near the slow-input edge of its missed arcs
# (elrig resume -edge yes) and checked again with the same seed, whose
# places the training keeps unseen; with 'score' set, the score is drawn
# again with its seed. The model and its checks are exported together, and
# a miss is left to the library step, which lists it.
cell=$1
corner=$2
unseen=$3
jobs=$4
score=$5
score_seed=$6
score_unseen=$7
stage="sh scripts/stage.sh"

seed=$(tclsh scripts/models.tcl seed "$corner" "$cell") || exit 1
$stage "import $cell $corner" tclsh scripts/models.tcl import "$corner" "$cell" || exit 1
$stage "edge $cell $corner" bin/elrig resume -cell "$cell" -corner "$corner" -jobs "$jobs" -edge yes || exit 1
$stage "predict $cell $corner" bin/elrig predict -cell "$cell" -corner "$corner" || exit 1
$stage "check $cell $corner seed $seed" bin/elrig check -cell "$cell" -unseen "$unseen" -corner "$corner" -seed "$seed" \
    -jobs "$jobs"
[ $? -le 1 ] || exit 1
if [ "$score" = yes ]; then
    $stage "score $cell $corner seed $score_seed" bin/elrig check -cell "$cell" -unseen "$score_unseen" -corner "$corner" \
        -seed "$score_seed" -jobs "$jobs" -score yes
    [ $? -le 1 ] || exit 1
fi
$stage "export $cell $corner" tclsh scripts/models.tcl export "$corner" "$cell"
