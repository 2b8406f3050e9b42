# ==============================================================================
# loop_schematic.tcl   Bias loop margins on the schematic core
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] post.tcl]

set root    [file normalize [file join [file dirname [info script]] ..]]
set folder  $::env(SIGNOFF_DIR)
set header  $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)

source [file join [file dirname [file normalize [info script]]] command.tcl]

# ------------------------------------------------------------------ deck
# The loop testbench as it stands, with its core taken with the wire
# estimates
set body {}
foreach line [lindex [deck_parts [file join $root benches loop.sp]] 1] {
    lappend body [regsub {\maveloq_core\s*$} $line aveloq_core_wire]
}
if {[llength [lsearch -all -regexp $body {\maveloq_core_wire$}]] != 1} {
    error "benches/loop.sp no longer holds one core instance"
}

simulate loop [join [list \
    "Aveloq bias loops on the schematic core with its wire estimates" \
    [common [file join $root spice aveloq_core_wire.spice]] \
    {*}$body] \n]

# ------------------------------------------------------------------ figures
source [file join [file dirname [file normalize [info script]]] loop_post.tcl]
