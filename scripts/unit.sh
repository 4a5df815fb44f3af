#!/bin/sh
# ------------------------------------------------------------------------------
# unit.sh: the unit tests, with the R37 deck beside the other files
# ------------------------------------------------------------------------------
# tests/stimulus.test runs one deck of a fast point beside a 2.49 pF load,
# about four minutes on one core, so it runs beside the other files and both
# cores work. Either failing fails the stage.
mkdir -p build
tclsh tests/all.tcl -file stimulus.test > build/stimulus.log 2>&1 &
pid=$!
tclsh tests/all.tcl -notfile stimulus.test
rest=$?
wait $pid
stimulus=$?
cat build/stimulus.log
[ $rest -eq 0 ] && [ $stimulus -eq 0 ]
