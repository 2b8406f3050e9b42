# ==============================================================================
# edge_centre.tcl   I/Q phase on rising edges and on pulse centres
# ==============================================================================
# Usage: tclsh benches/study/edge_centre.tcl FOLDER VDD
#
# FOLDER holds one run folder per mismatch sample of the macro testbench, each
# with its steady.txt. The phase between the centres of the high pulses is the
# phase that a perfect duty correction on both outputs would leave.

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here .. post.tcl]

lassign $argv folder vdd
if {$folder eq "" || ![string is double -strict $vdd]} {
    puts stderr "usage: tclsh benches/study/edge_centre.tcl FOLDER VDD"
    exit 2
}
set level [expr {$vdd / 2}]

# ------------------------------------------------------------------ helpers
proc complement {wave name vdd} {
    set values {}
    foreach value [measure::column $wave $name] {
        lappend values [expr {$vdd - $value}]
    }
    dict set wave columns ${name}_low $values
    dict lappend wave names ${name}_low
    return $wave
}

proc statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [format "mean %.2f, sigma %.2f degrees over %d samples" \
        $mean [expr {sqrt($sum / ($count - 1))}] $count]
}

# ------------------------------------------------------------------ samples
# The macro testbench's window, 200 to 300 ns
set rising {}
set centres {}
puts [format "%-14s %9s %9s %9s %8s %8s" run rise_deg fall_deg centre_deg dutyI dutyQ]
foreach run [lsort -dictionary [glob -nocomplain -type d [file join $folder *sample*]]] {
    set path [file join $run steady.txt]
    if {[catch {
        set wave [measure::read_wave $path]
        set wave [complement $wave v(i) $vdd]
        set wave [complement $wave v(q) $vdd]
        set rise [measure::phase_error $wave v(i) v(q) 200e-9 300e-9 $level]
        set fall [measure::phase_error $wave v(i)_low v(q)_low 200e-9 300e-9 $level]
        set dutyI [measure::duty $wave v(i) 200e-9 300e-9 $level]
        set dutyQ [measure::duty $wave v(q) 200e-9 300e-9 $level]
    } message]} {
        puts [format "%-14s no phase: %s" [file tail $run] [lindex [split $message \n] 0]]
        continue
    }
    set centre [expr {($rise + $fall) / 2}]
    lappend rising $rise
    lappend centres $centre
    puts [format "%-14s %9.2f %9.2f %9.2f %8.2f %8.2f" \
        [file tail $run] $rise $fall $centre $dutyI $dutyQ]
}
if {[llength $rising] < 2} {
    puts stderr "fewer than two samples with a phase in $folder"
    exit 1
}
puts "rising edges: [statistics $rising]"
puts "centres:      [statistics $centres]"
