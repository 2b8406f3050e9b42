# ==============================================================================
# pushing_post.tcl   Frequency change across the supply step
# ==============================================================================

source [file join [file dirname [info script]] post.tcl]

set wave [run_wave pushing.txt]

# both windows settled: 0.8 us after enable at 1.62 V, 0.5 us after the step
set low  [measure::frequency $wave v(i) 0.5e-6 0.8e-6 0.81]
set high [measure::frequency $wave v(i) 1.3e-6 1.6e-6 0.99]
measure::print f_low_mhz  [expr {$low / 1e6}]
measure::print f_high_mhz [expr {$high / 1e6}]
measure::print push_pct   [expr {($high - $low) / $low * 100}]
