# ------------------------------------------------------------------------------
# models.tcl: exports, imports and compares the committed models
# ------------------------------------------------------------------------------
set here [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $here lib]
package require elrig

set commands {export import compare places seed bind recap rejudge restamp}
lassign $argv command corner
set cells [lrange $argv 2 end]
if {$command ni $commands || $corner eq "" || ![llength $cells]} {
    puts stderr "usage: tclsh scripts/models.tcl export|import|compare|places|seed|bind|recap|rejudge|restamp CORNER CELL ...\
        (restamp also takes wire for the corner's wire model)"
    exit 2
}
if {[catch {elrig::kit::corner $corner; elrig::models::$command $corner $cells} message]} {
    puts stderr "models $command: $message"
    exit 1
}
puts $message
