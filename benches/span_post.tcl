# ==============================================================================
# span_post.tcl   Frequency at the ends of the trim range
# ==============================================================================

source [file join [file dirname [info script]] post.tcl]

set wave [run_wave span.txt]
set mid  [expr {[supply] / 2}]
measure::print f_code0_mhz  [expr {[measure::frequency $wave v(i) 300e-9 450e-9 $mid] / 1e6}]
measure::print f_code31_mhz [expr {[measure::frequency $wave v(i) 750e-9 900e-9 $mid] / 1e6}]
