# ==============================================================================
# pushing_post.tcl   Frequency change across the supply step
# ==============================================================================

source [file join [file dirname [info script]] post.tcl]

set wave [run_wave pushing.txt]

# Each supply level is counted over 100 ns, and the two halves of each
# window must agree within 0.02 %, or the bench has not settled there.
proc settled {wave from to level} {
    set half   [expr {($from + $to) / 2}]
    set first  [measure::frequency $wave v(i) $from $half $level]
    set second [measure::frequency $wave v(i) $half $to $level]
    if {abs($second / $first - 1) > 2e-4} {
        puts stderr "error: not settled from [expr {$from * 1e9}] ns:\
            [format %.4f [expr {$first / 1e6}]] then [format %.4f [expr {$second / 1e6}]] MHz"
        exit 1
    }
    return [measure::frequency $wave v(i) $from $to $level]
}

# 1.62 V from 200 to 300 ns, the step from 300 to 320 ns, 1.98 V from 520 ns.
# On the extracted core at ss the ring's frequency still falls by 0.03 %
# between the halves of 150 to 250 ns, and by 0.003 % from 200 ns on.
set low  [settled $wave 200e-9 300e-9 0.81]
set high [settled $wave 520e-9 620e-9 0.99]
measure::print f_low_mhz  [expr {$low / 1e6}]
measure::print f_high_mhz [expr {$high / 1e6}]
measure::print push_pct   [expr {($high - $low) / $low * 100}]
