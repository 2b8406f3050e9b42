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
# The loop testbench as it stands, with each core taken with its wire
# estimates. Its includes and parameter defaults are dropped, since the
# header and the common includes take their place.
set text [read [set channel [open [file join $root benches loop.sp]]]][close $channel]
set body {}
foreach line [lrange [split $text \n] 1 end] {
    if {[regexp -nocase {^\s*\.(include|param)\M} $line]} {
        continue
    }
    lappend body [regsub {\maveloq_core\s*$} $line aveloq_core_wire]
}
if {[llength [lsearch -all -regexp $body {\maveloq_core_wire$}]] != 4} {
    error "benches/loop.sp no longer holds four cores"
}

set log [simulate loop [join [list \
    "Aveloq bias loops on the schematic core with its wire estimates" \
    [common] \
    ".include \"$root/spice/aveloq_core_wire.spice\"" \
    {*}$body] \n]]

# ------------------------------------------------------------------ figures
set margins [regexp -all -inline -line {^pm_deg\s*=\s*(\S+)} $log]
if {[llength $margins] != 8} {
    error "the run printed [expr {[llength $margins] / 2}] phase margins, not four"
}
foreach {- value} $margins {
    measure::print pm_deg $value %.10g
}
