# ==============================================================================
# macro_post.tcl   Start-up, duty and phase from the macro run
# ==============================================================================

source [file join [file dirname [info script]] post.tcl]

set wave [run_wave macro.txt]
set vdd  [supply]
set enable [lindex [measure::crossings [measure::scale $wave] \
    [measure::column $wave v(en)] [expr {$vdd / 2}] rise] 0]

# start-up: both outputs within 10% of each rail on every later cycle
set ready {}
foreach output {v(i) v(q)} {
    lappend ready [measure::full_swing_time $wave $output $enable \
        [expr {0.1 * $vdd}] [expr {0.9 * $vdd}]]
}
measure::print startup_ns [expr {([tcl::mathfunc::max {*}$ready] - $enable) * 1e9}]

# steady state over the last 300 ns
set from 0.4e-6
set to   0.7e-6
measure::print duty_pct [measure::duty $wave v(i) $from $to [expr {$vdd / 2}]]
measure::print duty_pct [measure::duty $wave v(q) $from $to [expr {$vdd / 2}]]
measure::print phase_deg [measure::phase_error $wave v(i) v(q) $from $to [expr {$vdd / 2}]]
measure::print freq_mhz [expr {[measure::frequency $wave v(i) $from $to [expr {$vdd / 2}]] / 1e6}]
