# ==============================================================================
# bias_post.tcl   Settling of the bias loops after the supply ramp
# ==============================================================================

source [file join [file dirname [info script]] post.tcl]

set wave [run_wave bias.txt]
set ramp 100e-9
set end  [lindex [measure::scale $wave] end]

# Each loop must end up holding its replica node at VCTRL within 50 mV, and is
# settled once its error stays within 10 mV of that final value. A loop that
# never holds, or never settles within the record, reports the whole record
# after the ramp: a lower bound that still fails the limit.
set settled {}
foreach error {nb_error dr_error lr_error rn_error} {
    set final [lindex [measure::column $wave $error] end]
    if {abs($final) > 0.05} {
        puts "note: $error ends at $final V, so that loop does not hold"
        set time $end
    } elseif {[catch {measure::settling_time $wave $error $ramp 0.01} time]} {
        puts "note: $error did not settle within the record ($time)"
        set time $end
    }
    lappend settled $time
}
measure::print settle_ns [expr {([tcl::mathfunc::max {*}$settled] - $ramp) * 1e9}]
