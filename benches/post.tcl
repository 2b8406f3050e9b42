# ==============================================================================
# post.tcl   Shared set-up for the testbench post-processors
# ==============================================================================

lappend auto_path [file join [file dirname [file normalize [info script]]] .. scripts]
package require aveloq_measure

# The run folder holds what the deck wrote; outside sign-off, the current folder.
proc run_wave {file} {
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [pwd]}]
    return [measure::read_wave [file join $folder $file]]
}

proc supply {} {
    return [expr {[info exists ::env(SIGNOFF_VDD)] ? double($::env(SIGNOFF_VDD)) : 1.8}]
}
