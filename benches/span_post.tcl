# ==============================================================================
# span_post.tcl   Frequency at one code and tuning voltage
# ==============================================================================

source [file join [file dirname [info script]] post.tcl]

set wave  [run_wave span.txt]
set level [expr {[supply] / 2}]

# Counted over the last 50 ns, about 20 periods. The drift between its two
# halves is printed, so the record shows how far each run had settled.
set whole  [measure::frequency $wave v(i) 200e-9 250e-9 $level]
set first  [measure::frequency $wave v(i) 200e-9 225e-9 $level]
set second [measure::frequency $wave v(i) 225e-9 250e-9 $level]
measure::print freq_mhz  [expr {$whole / 1e6}]
measure::print drift_pct [expr {($second - $first) / $first * 100}]
