#!/bin/sh
# ------------------------------------------------------------------------------
# unit.sh: the unit tests, in two processes that share the cores
# ------------------------------------------------------------------------------
# tests/stimulus.test runs one deck of a fast point beside a 2.49 pF load,
# about three minutes on one core. It runs with cap.test and handcheck.test
# beside the other files, so that both halves take about the same time on
# two cores. Either failing fails the stage.
mkdir -p build
side="stimulus.test cap.test handcheck.test"
tclsh tests/all.tcl -file "$side" > build/unit_side.log 2>&1 &
pid=$!
tclsh tests/all.tcl -notfile "$side"
rest=$?
wait $pid
beside=$?
cat build/unit_side.log
[ $rest -eq 0 ] && [ $beside -eq 0 ]
