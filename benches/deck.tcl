# ==============================================================================
# deck.tcl   A plain testbench deck on the merged netlist
# ==============================================================================
# tclsh benches/deck.tcl DECK POST: the deck runs with the run's header and
# cells in place of its own includes and parameter defaults, then POST reads
# what it wrote.

source [file join [file dirname [file normalize [info script]]] post.tcl]

lassign $argv deck post
set root    [file normalize [file join [file dirname [info script]] ..]]
set folder  $::env(SIGNOFF_DIR)
set header  $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)

source [file join [file dirname [file normalize [info script]]] command.tcl]

lassign [deck_parts [file join $root $deck]] title body
simulate [file rootname [file tail $deck]] [join [list $title [common] {*}$body] \n]

source [file join $root $post]
