# ==============================================================================
# bias_post.tcl   Settling of the replica loop after the supply ramp
# ==============================================================================

source [file join [file dirname [info script]] post.tcl]

set wave [run_wave bias.txt]
set ramp 100e-9
set end  [lindex [measure::scale $wave] end]

# Settled means the replica low level holds VCTRL within 20 mV. A loop that
# never gets there reports the whole record after the ramp, a lower bound that
# still fails the limit.
if {[catch {measure::settling_time $wave rn_error $ramp 0.02 0.0} settled]} {
    puts "note: the replica loop did not settle within the record ($settled)"
    set settled $end
}
measure::print settle_ns [expr {($settled - $ramp) * 1e9}]
