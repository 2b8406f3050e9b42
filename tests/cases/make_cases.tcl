#!/usr/bin/env tclsh
# ==============================================================================
# make_cases.tcl   Synthetic waveform cases for the measure tests
# ==============================================================================
#
# Writes every *.txt in this folder, in the layout of ngspice wrdata with
# wr_singlescale and wr_vecnames. That layout has no comment lines, so the
# files cannot say where they came from. They are generated, never edited by
# hand. Run with no argument to rewrite them here, or give another folder.

set folder [file dirname [file normalize [info script]]]
if {$argc > 0} {
    set folder [lindex $argv 0]
}
file mkdir $folder

# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

# One leading space and %.8e columns, as wrdata writes them. A diverged
# simulation prints nan, which %e cannot format.
proc row {values} {
    set text ""
    foreach value $values {
        if {$value eq "nan"} {
            append text [format " %-14s " $value]
        } else {
            append text [format " %.8e " $value]
        }
    }
    return [string trimright $text]
}

proc write_case {path names rows} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts $channel " [join $names {            }]"
    foreach values $rows {
        puts $channel [row $values]
    }
    close $channel
}

# Sorted times without duplicates once formatted.
proc time_axis {times} {
    set result {}
    set last ""
    foreach time [lsort -real $times] {
        set text [format %.8e $time]
        if {$text ne $last} {
            lappend result $text
            set last $text
        }
    }
    return $result
}

# Linear interpolation through vertices {t0 v0 t1 v1 ...}, held at both ends.
proc vertex_value {vertices time} {
    if {$time <= [lindex $vertices 0]} {
        return [lindex $vertices 1]
    }
    set count [expr {[llength $vertices] / 2}]
    for {set index 1} {$index < $count} {incr index} {
        set time0  [lindex $vertices [expr {2 * $index - 2}]]
        set value0 [lindex $vertices [expr {2 * $index - 1}]]
        set time1  [lindex $vertices [expr {2 * $index}]]
        set value1 [lindex $vertices [expr {2 * $index + 1}]]
        if {$time <= $time1} {
            return [expr {$value0 + ($value1 - $value0) * ($time - $time0) / ($time1 - $time0)}]
        }
    }
    return [lindex $vertices end]
}

# Vertex times plus a few points along each segment.
proc vertex_times {vertices steps} {
    set times {}
    foreach {time value} $vertices {
        lappend times $time
    }
    set result $times
    foreach time0 [lrange $times 0 end-1] time1 [lrange $times 1 end] {
        for {set step 1} {$step < $steps} {incr step} {
            lappend result [expr {$time0 + ($time1 - $time0) * $step / double($steps)}]
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Quadrature outputs
# ------------------------------------------------------------------------------

# Duty cycles of 52% on I and 45% on Q make a falling edge taken for a rising
# one move both the phase and the duty, where 50% would hide it.
set frequency 403.5e6
set period    [expr {1.0 / $frequency}]
set edge      60e-12
set swing     1.8
set firstRise 0.2e-9
set lagQ      93.0
set dutyI     0.52
set dutyQ     0.45
set cycles    10
set grid      250e-12
set stop      [expr {$firstRise + $cycles * $period - 0.1e-9}]

proc trapezoid_vertices {firstRise period duty edge swing cycles stop} {
    set vertices [list 0.0 0.0]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set rise [expr {$firstRise + $cycle * $period}]
        set fall [expr {$rise + $duty * $period}]
        lappend vertices $rise 0.0 [expr {$rise + $edge}] $swing
        lappend vertices $fall $swing [expr {$fall + $edge}] 0.0
    }
    lappend vertices $stop 0.0
    return $vertices
}

set verticesI [trapezoid_vertices $firstRise $period $dutyI $edge $swing \
    $cycles $stop]
set verticesQ [trapezoid_vertices \
    [expr {$firstRise + $lagQ / 360.0 * $period}] $period $dutyQ $edge $swing \
    $cycles $stop]

set times [concat [vertex_times $verticesI 2] [vertex_times $verticesQ 2]]
for {set step 0} {$step * $grid < $stop} {incr step} {
    lappend times [expr {$step * $grid}]
}

set rows {}
foreach time [time_axis $times] {
    if {$time > $stop} {
        continue
    }
    lappend rows [list $time [vertex_value $verticesI $time] \
        [vertex_value $verticesQ $time]]
}
set quadratureNames {time v(xdut.i) v(xdut.q)}
write_case [file join $folder quadrature.txt] $quadratureNames $rows
set quadratureRows $rows

# Q leading I by exactly 90 degrees, so the phase error sits on the wrap at
# 180 degrees. I starts a quarter period late to keep every edge inside.
set leadQ 90.0
set verticesI [trapezoid_vertices \
    [expr {$firstRise + $leadQ / 360.0 * $period}] $period $dutyI $edge $swing \
    $cycles $stop]
set verticesQ [trapezoid_vertices $firstRise $period $dutyQ $edge $swing \
    $cycles $stop]

set times [concat [vertex_times $verticesI 2] [vertex_times $verticesQ 2]]
for {set step 0} {$step * $grid < $stop} {incr step} {
    lappend times [expr {$step * $grid}]
}

set rows {}
foreach time [time_axis $times] {
    if {$time > $stop} {
        continue
    }
    lappend rows [list $time [vertex_value $verticesI $time] \
        [vertex_value $verticesQ $time]]
}
write_case [file join $folder lead.txt] $quadratureNames $rows

# ------------------------------------------------------------------------------
# Output start-up
# ------------------------------------------------------------------------------

# Enable at 10 ns, then one extreme per ns. The swing holds from the rise
# after the 0.4 V trough at 16 ns, which crosses 1.62 V at 16.9037 ns.
set extremes {1.2 0.5 1.7 0.1 1.7 0.4 1.75 0.05 1.75 0.05 1.75 0.05 1.75 0.05
              1.75 0.05 1.75 0.05}
set verticesOut [list 0.0 0.0 10e-9 0.0]
set verticesStall [list 0.0 0.0 10e-9 0.0]
set index 1
foreach level $extremes {
    set time [expr {10e-9 + $index * 1e-9}]
    lappend verticesOut $time $level
    if {$index <= 7} {
        lappend verticesStall $time [expr {$index % 2 ? 1.7 : 0.1}]
    }
    incr index
}
lappend verticesStall [lindex $verticesOut end-1] 1.7

set rows {}
foreach time [time_axis [concat [vertex_times $verticesOut 5] \
        [vertex_times $verticesStall 5]]] {
    lappend rows [list $time [vertex_value $verticesOut $time] \
        [vertex_value $verticesStall $time]]
}
write_case [file join $folder startup.txt] {time v(xdut.iout) v(xdut.stall)} $rows

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

# v(vctrl) leaves 1.0 V +/- 50 mV for the last time at 425 ns. v(ring) rings
# +/- 0.1 V to the end and stops at its mean. v(drift) is still moving.
set verticesControl {0.0 0.0 100e-9 0.0 200e-9 1.3 300e-9 0.85 400e-9 1.08
                     500e-9 0.96 600e-9 1.03 700e-9 1.0 1000e-9 1.0}
set verticesRing {0.0 1.0 800e-9 1.0}
for {set index 0} {$index < 40} {incr index} {
    lappend verticesRing [expr {802.5e-9 + $index * 5e-9}] \
        [expr {$index % 2 ? 0.9 : 1.1}]
}
lappend verticesRing 1000e-9 1.0
set verticesDrift {0.0 0.5 1000e-9 1.5}

set rows {}
foreach time [time_axis [concat [vertex_times $verticesControl 5] \
        [vertex_times $verticesRing 1]]] {
    lappend rows [list $time [vertex_value $verticesControl $time] \
        [vertex_value $verticesRing $time] [vertex_value $verticesDrift $time]]
}
write_case [file join $folder settle.txt] {time v(vctrl) v(ring) v(drift)} $rows

# ------------------------------------------------------------------------------
# Reader cases
# ------------------------------------------------------------------------------

set head [lrange $quadratureRows 0 11]

# Blank lines and trailing spaces, which the reader skips
set channel [open [file join $folder spaced.txt] w]
fconfigure $channel -translation lf
puts $channel "\n time            v(xdut.i)            v(xdut.q)\n"
foreach values [lrange $head 0 5] {
    puts $channel "[row $values]   "
}
puts $channel "  \t"
foreach values [lrange $head 6 end] {
    puts $channel [row $values]
}
puts $channel "\n\n"
close $channel

# A run cut off in the middle of a row
set channel [open [file join $folder garbled.txt] w]
fconfigure $channel -translation lf
puts $channel " [join $quadratureNames {            }]"
foreach values $head {
    puts $channel [row $values]
}
puts $channel [string range [row [lindex $quadratureRows 12]] 0 24]
close $channel

# A diverged run
set rows $head
lset rows 7 2 nan
write_case [file join $folder garbled_nan.txt] $quadratureNames $rows

# Two runs written into one file
write_case [file join $folder garbled_time.txt] $quadratureNames \
    [concat [lrange $head 0 7] [lrange $head 2 5]]

# No wr_vecnames, and a header with no rows
set channel [open [file join $folder no_header.txt] w]
fconfigure $channel -translation lf
foreach values $head {
    puts $channel [row $values]
}
close $channel
write_case [file join $folder header_only.txt] $quadratureNames {}

# Nothing at all
close [open [file join $folder empty.txt] w]
