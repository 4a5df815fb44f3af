# ------------------------------------------------------------------------------
# all.tcl: runs every unit test file under tests/
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]

file mkdir [file join [file dirname $here] build tests]
configure -testdir $here -tmpdir [file join [file dirname $here] build tests] -file *.test -singleproc 1 {*}$argv

# runAllTests returns 1 when a test failed or a test file raised an error.
exit [runAllTests]
