#!/bin/sh
# ------------------------------------------------------------------------------
# recheck.sh: committed model checked again and scored
# ------------------------------------------------------------------------------
# The committed model is imported unchanged and predicted, then checked again
# with the seed of its committed check under today's rule of added places,
# running only the places that the committed check has not measured. A model
# not resumed yet whose check misses is resumed and checked with seed 2, as
# make characterise does. With 'score' set, a fresh-seed score is drawn on a
# resumed model or one without a score. The model and its checks are
# exported together, and a miss is left to the library step, which lists it.
cell=$1
corner=$2
unseen=$3
jobs=$4
score=$5
score_seed=$6
score_unseen=$7
stage="sh scripts/stage.sh"

seed=$(tclsh scripts/models.tcl seed "$corner" "$cell") || exit 1
library=${cell#sky130_fd_sc_}
library=${library%%__*}

$stage "import $cell $corner" tclsh scripts/models.tcl import "$corner" "$cell" || exit 1
$stage "predict $cell $corner" bin/elrig predict -cell "$cell" -corner "$corner" || exit 1
$stage "check $cell $corner seed $seed" bin/elrig check -cell "$cell" -unseen "$unseen" -corner "$corner" -seed "$seed" \
    -jobs "$jobs" -reuse yes
status=$?
[ $status -le 1 ] || exit 1

# A model not resumed yet goes on as make characterise would take it
resumed=no
if [ $status -eq 1 ] && [ "$seed" = 1 ]; then
    $stage "resume $cell $corner" bin/elrig resume -cell "$cell" -corner "$corner" -jobs "$jobs" || exit 1
    $stage "predict $cell $corner" bin/elrig predict -cell "$cell" -corner "$corner" || exit 1
    $stage "check $cell $corner seed 2" bin/elrig check -cell "$cell" -unseen "$unseen" -corner "$corner" -seed 2 -jobs "$jobs"
    [ $? -le 1 ] || exit 1
    resumed=yes
fi
if [ "$score" = yes ] && { [ $resumed = yes ] || [ ! -f "build/check/$cell/$corner.$library.score.dict" ]; }; then
    $stage "score $cell $corner seed $score_seed" bin/elrig check -cell "$cell" -unseen "$score_unseen" -corner "$corner" \
        -seed "$score_seed" -jobs "$jobs" -score yes
    [ $? -le 1 ] || exit 1
fi
$stage "export $cell $corner" tclsh scripts/models.tcl export "$corner" "$cell"
