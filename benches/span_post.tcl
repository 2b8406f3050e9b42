# ==============================================================================
# span_post.tcl   Frequency at one code and tuning voltage
# ==============================================================================

source [file join [file dirname [info script]] post.tcl]

set wave  [run_wave span.txt]
set level [expr {[supply] / 2}]

# Counted from 300 to 400 ns. Halves that differ by more than 0.02 % are
# reported, since the record keeps every figure.
set whole  [measure::frequency $wave v(i) 300e-9 400e-9 $level]
set first  [measure::frequency $wave v(i) 300e-9 350e-9 $level]
set second [measure::frequency $wave v(i) 350e-9 400e-9 $level]
measure::print freq_mhz  [expr {$whole / 1e6}]
measure::print drift_pct [expr {($second - $first) / $first * 100}]
