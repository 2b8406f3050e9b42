# ==============================================================================
# study.tcl   Ideal-loop study of the ring over process, R and temperature
# ==============================================================================
# Usage: tclsh benches/study/study.tcl well|shift [grid] [key value ...]
#
# The loops, the reference and the trim code are behavioural here, so the ring
# alone decides the spread. Results land in build/study/NAME/table.txt.

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $here study_decks.tcl]

lassign $argv attempt grid
if {$attempt ni {well shift}} {
    puts stderr "usage: tclsh benches/study/study.tcl well|shift \[locked|window|tuning|sweep\] \[key value ...\]"
    exit 2
}
if {$grid eq ""} {
    set grid sweep
}
set overrides [lrange $argv 2 end]

# ------------------------------------------------------------------ conditions
# locked: the three signed-off corners; sweep: every MOS corner with R high and
# low at 0 and 85 C; tuning: the locked corners with the tuning range in steps.
switch -- $grid {
    locked {
        set corners {{ss high 0 1.62} {tt nom 27 1.8} {ff low 85 1.98}}
        set vtunes  {0.8 1.0 1.2}
        set codes   {0 16 31}
    }
    window {
        set corners {{ss high 0 1.62} {tt nom 27 1.8} {ff low 85 1.98}}
        set vtunes  {1.0}
        set codes   {0 31}
    }
    tuning {
        set corners {{ss high 0 1.62} {tt nom 27 1.8} {ff low 85 1.98}}
        set vtunes  {0.8 0.9 1.0 1.1 1.2}
        set codes   {0 16 31}
    }
    sweep {
        set corners {}
        foreach process {ss tt ff} {
            foreach res {high low} {
                foreach temp {0 85} {
                    set vdd [dict get {ss 1.62 tt 1.8 ff 1.98} $process]
                    lappend corners [list $process $res $temp $vdd]
                }
            }
        }
        set vtunes {0.8 1.0 1.2}
        set codes  {0 31}
    }
    default {
        puts stderr "unknown grid $grid"
        exit 2
    }
}

set design [study::defaults $attempt]
foreach {key value} $overrides {
    if {![dict exists $design $key]} {
        puts stderr "unknown parameter $key"
        exit 2
    }
    dict set design $key $value
}

set name  ${attempt}_$grid
set folder [file join $root build study $name]
file delete -force $folder
file mkdir $folder

# ------------------------------------------------------------------ cell variant
# The product netlists are copied into the run folder; wdiode, wcross and
# wtune resize the diode, cross-coupled and tuning devices of the copy.
foreach file [glob [file join $root spice *.spice]] {
    file copy $file $folder
}
set cellFile [file join $folder aveloq_cell.spice]
set channel [open $cellFile]
set cell [read $channel]
close $channel
foreach {key devices} {wdiode {xdp xdn} wcross {xccp xccn} wtune {xtp xtn}} {
    if {![dict exists $design $key]} {
        continue
    }
    set finger [expr {[dict get $design $key] / 4.0}]
    set area   [format %.4g [expr {0.29 * $finger}]]
    set perim  [format %.4g [expr {2 * ($finger + 0.29)}]]
    foreach device $devices {
        for {set k 1} {$k <= 4} {incr k} {
            set pattern [string map [list DEVICE $device$k] {(\nDEVICE\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+ )w=\S+( l=\S+\n\+ )ad=\S+ as=\S+ pd=\S+ ps=\S+}]
            if {![regsub $pattern $cell "\\1w=$finger\\2ad=$area as=$area pd=$perim ps=$perim" cell]} {
                error "no device $device$k in aveloq_cell.spice"
            }
        }
    }
}
set channel [open $cellFile w]
puts -nonewline $channel $cell
close $channel
dict set design cellroot $folder

# ------------------------------------------------------------------ decks
set runs {}
foreach corner $corners {
    lassign $corner process res temp vdd
    foreach vtune $vtunes {
        foreach code $codes {
            set point [dict create process $process res $res temp $temp \
                vdd $vdd vtune $vtune code $code]
            set run [join [list $process $res $temp $vtune $code] _]
            set channel [open [file join $folder $run.sp] w]
            puts $channel [study::deck $root $attempt $design $point]
            close $channel
            lappend runs $run
        }
    }
}

# ------------------------------------------------------------------ simulate
# A fixed number of workers, one ngspice thread each.
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
set list [file join $folder runs.txt]
set channel [open $list w]
puts $channel [join $runs \n]
close $channel
exec sh -c "cd '$folder' && xargs -P $jobs -I{} sh -c 'ngspice -b {}.sp > {}.log 2>&1' < runs.txt"

# ------------------------------------------------------------------ table
set table [open [file join $folder table.txt] w]
puts $table [format "%-22s %9s %7s %6s %8s %8s %7s %6s" \
    run f_mhz kn_pf share strength control vbp swing]
foreach run $runs {
    set channel [open [file join $folder $run.log]]
    set text [read $channel]
    close $channel
    set row [list $run]
    foreach key {freq kn share strength control vbpv swing} {
        if {[regexp -line "^$key\\s*=\\s*(\\S+)" $text -> value]} {
            set value [expr {double($value)}]
        } else {
            set value NA
        }
        dict set values $run $key $value
    }
    set freq [dict get $values $run freq]
    puts $table [format "%-22s %9s %7s %6s %8s %8s %7s %6s" $run \
        [study::show $freq 1e-6 %.1f] \
        [study::show [dict get $values $run kn] 1 %.3f] \
        [study::show [dict get $values $run share] 1 %.3f] \
        [study::show [dict get $values $run strength] 1 %.2f] \
        [study::show [dict get $values $run control] 1 %.3g] \
        [study::show [dict get $values $run vbpv] 1 %.3f] \
        [study::show [dict get $values $run swing] 1 %.2f]]
}

# ------------------------------------------------------------------ summary
# Spread at a fixed code over every condition of the grid, at VTUNE = 1.0 V
puts $table ""
foreach code $codes {
    set found {}
    set stalled 0
    foreach run $runs {
        lassign [split $run _] process res temp vtune runCode
        if {$vtune != 1.0 || $runCode != $code} {
            continue
        }
        set freq [dict get $values $run freq]
        if {$freq eq "NA"} {
            incr stalled
        } else {
            lappend found $freq
        }
    }
    if {[llength $found]} {
        set low  [tcl::mathfunc::min {*}$found]
        set high [tcl::mathfunc::max {*}$found]
        puts $table [format "code %2d at 1.0 V: %.1f to %.1f MHz, spread %.3f, %d without oscillation" \
            $code [expr {$low / 1e6}] [expr {$high / 1e6}] [expr {$high / $low}] $stalled]
    }
}
set stalled 0
foreach run $runs {
    if {[dict get $values $run freq] eq "NA"} {
        incr stalled
    }
}
puts $table "runs without oscillation: $stalled of [llength $runs]"
close $table

set channel [open [file join $folder table.txt]]
puts -nonewline [read $channel]
close $channel
