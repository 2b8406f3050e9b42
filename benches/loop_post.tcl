# ==============================================================================
# loop_post.tcl   Phase margin of each bias loop
# ==============================================================================

source [file join [file dirname [info script]] post.tcl]

set wave [run_wave loop.txt]
set frequencies [measure::scale $wave]

proc pairs {wave part loop} {
    measure::complex_column $wave ${part}_re_$loop ${part}_im_$loop
}

# reference, shift, VBP and VBN loop, in that order
foreach loop {ref shift load tail} {
    set ratios [measure::return_ratio [pairs $wave ret $loop] [pairs $wave amp $loop] \
        [pairs $wave series $loop]]
    set result [measure::phase_margin $frequencies $ratios]
    measure::print unity_mhz_$loop [expr {[dict get $result unity] / 1e6}] %.4g
    measure::print pm_deg [dict get $result margin] %.4f
}
