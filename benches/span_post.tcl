# ==============================================================================
# span_post.tcl   Frequency at the ends of the trim range
# ==============================================================================

source [file join [file dirname [info script]] post.tcl]

set wave [run_wave span.txt]
set mid  [expr {[supply] / 2}]
measure::print f_code0_mhz  [expr {[measure::frequency $wave v(i) 550e-9 700e-9 $mid] / 1e6}]
measure::print f_code31_mhz [expr {[measure::frequency $wave v(i) 850e-9 1000e-9 $mid] / 1e6}]
