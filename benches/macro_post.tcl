# ==============================================================================
# macro_post.tcl   Start-up, then duty, phase and frequency after it
# ==============================================================================

source [file join [file dirname [info script]] post.tcl]

set wave [run_wave macro.txt]
set vdd  [supply]
set times [measure::scale $wave]
set enable [lindex [measure::crossings $times \
    [measure::column $wave v(en)] [expr {$vdd / 2}] rise] 0]

# start-up: both outputs within 10% of each rail on every later cycle; a
# small-swing mode or a stall fails here, with no figure after it
set ready {}
foreach output {v(i) v(q)} {
    lappend ready [measure::full_swing_time $wave $output $enable \
        [expr {0.1 * $vdd}] [expr {0.9 * $vdd}]]
}
set ready [tcl::mathfunc::max {*}$ready]
measure::print startup_ns [expr {($ready - $enable) * 1e9}]

# Duty, phase and frequency over 250 ns that start 150 ns after both outputs
# reach full swing, once the bias loops have settled behind the ring. A
# record too short for that window fails rather than measure early.
set from [expr {$ready + 150e-9}]
set to   [expr {$from + 250e-9}]
if {$to > [lindex $times end]} {
    puts stderr "error: the record ends at [lindex $times end] s, before the\
        window after start-up ($from to $to s)"
    exit 1
}
puts "note: duty, phase and frequency from [format %.0f [expr {$from * 1e9}]]\
    to [format %.0f [expr {$to * 1e9}]] ns"
measure::print duty_pct [measure::duty $wave v(i) $from $to [expr {$vdd / 2}]]
measure::print duty_pct [measure::duty $wave v(q) $from $to [expr {$vdd / 2}]]
measure::print phase_deg [measure::phase_error $wave v(i) v(q) $from $to [expr {$vdd / 2}]]
measure::print freq_mhz [expr {[measure::frequency $wave v(i) $from $to [expr {$vdd / 2}]] / 1e6}]

# supply current over the same window, time-weighted, for the datasheet (the
# idd row is the trim bench's, at the trimmed code)
set current [measure::column $wave i(vdd)]
set charge 0.0
set previous ""
foreach time $times value $current {
    if {$time >= $from && $time <= $to} {
        if {$previous ne ""} {
            lassign $previous t0 v0
            set charge [expr {$charge + ($time - $t0) * ($value + $v0) / 2}]
        }
        set previous [list $time $value]
    }
}
if {$previous eq "" || $charge == 0.0} {
    puts stderr "error: no supply current in the window"
    exit 1
}
measure::print idd_ma [expr {-$charge / ($to - $from) * 1e3}]
