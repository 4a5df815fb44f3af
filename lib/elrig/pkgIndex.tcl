# ------------------------------------------------------------------------------
# pkgIndex.tcl: package index for elrig
# ------------------------------------------------------------------------------
package ifneeded elrig 0.1 [list source [file join $dir elrig.tcl]]
