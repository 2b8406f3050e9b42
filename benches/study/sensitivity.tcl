# ==============================================================================
# sensitivity.tcl   Phase, duty and frequency per device-group offset
# ==============================================================================
# Usage: tclsh benches/study/sensitivity.tcl check|nominal|pair|shift|short|table|cell|cell2|bias|GROUP \
#            [corner CORNER] [vtune V] [code N] [settle NS] [window NS] [step MV]
#
# Every run starts from the operating point with EN high and cell 1 latched
# (I high), except the check's enable-started run. Results land in
# $OUT/sensitivity_CORNER (OUT defaults to build/study) as results.txt.

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $here sensitivity_netlist.tcl]
source [file join $root benches post.tcl]

set mode [lindex $argv 0]
set options [::netlist::options [dict create corner tt vtune "" code 16 settle 150 window 100 step 1] [lrange $argv 1 end]]
dict with options {}

# ------------------------------------------------------------------ corner
set corners $::netlist::corners
if {![dict exists $corners $corner]} {
    puts stderr "unknown corner $corner"
    exit 2
}
dict with corners $corner {}
if {$vtune eq ""} {
    set vtune 1.0
}

# ------------------------------------------------------------------ netlist
set out [expr {[info exists env(OUT)] ? $env(OUT) : [file join $root build study]}]
set name sensitivity_${corner}_[string map {. p} $vtune]_$code
set folder [file join [file normalize $out] $name]
file mkdir $folder
lassign [netlist::macro $root] text params
foreach {file content} [list \
        macro.spice $text \
        kit_cells.spice [netlist::kitCells] \
        models.spice [join [netlist::models $process $res $cap 0] \n]] {
    set channel [open [file join $folder $file] w]
    puts $channel $content
    close $channel
}

# ------------------------------------------------------------------ runs
# name, parameter and amount (mV, or % for res and cap); nominal first
set groups [dict create]
foreach {group patterns kind what} [netlist::cellGroups] {
    foreach k {1 2} {
        dict set groups c${k}_$group [list $kind "cell $k, $what"]
    }
}
foreach {group patterns kind what} [netlist::biasGroups] {
    dict set groups b_$group [list $kind $what]
}

set cellTwo {c2_inp c2_dp c2_ccp c2_ccn c2_tp c2_sinkp c2_resp}

# One side of every group that carries current at code 16, in both cells, and
# the other side of the input pair as a check of the symmetry
set oneSide {inp tail dp ccp tp s4p sinkp sourcep resp}
switch -- $mode {
    check {
        set runs {nominal enable}
    }
    nominal {
        set runs nominal
    }
    short {
        set runs {nominal c1_inp c1_dp c1_ccp c1_tp c1_sinkp c1_sourcep c2_sinkp}
    }
    pair {
        set runs {nominal c1_sinkp c1_tp}
    }
    shift {
        set runs {nominal c1_sinkp c1_sourcep}
    }
    table {
        set runs nominal
        foreach k {1 2} {
            foreach group $oneSide {
                lappend runs c${k}_$group
            }
        }
        lappend runs c1_inn
    }
    cell {
        set runs [list nominal {*}[lsearch -all -inline [dict keys $groups] c1_*]]
    }
    cell2 {
        set runs [list nominal {*}$cellTwo]
    }
    bias {
        set runs [list nominal {*}[lsearch -all -inline [dict keys $groups] b_*]]
    }
    default {
        set runs [list nominal {*}[lrange $argv 0 0]]
        if {![dict exists $groups $mode]} {
            puts stderr "usage: tclsh benches/study/sensitivity.tcl check|nominal|pair|shift|short|table|cell|cell2|bias|GROUP \[key value ...\]"
            exit 2
        }
    }
}

# The operating point is found with I and IB held apart, so the ring leaves
# its balance point at once; the enable-started run is the macro testbench's.
set stop [expr {$settle + $window + 2}]
foreach run $runs {
    set runFolder [file join $folder $run]
    file mkdir $runFolder
    set channel [open [file join $runFolder params.spice] w]
    foreach param $params {
        set value [expr {$param eq $run ? $step : 0}]
        puts $channel ".param $param=$value"
    }
    close $channel
    if {$run eq "enable"} {
        set map [list @ENABLE@ "pulse(0 {vdd} 10n 100p 100p 1 2)" @KICK@ "" \
            @STOP@ 1.2u @SAVE@ "v(en)"]
    } else {
        set map [list @ENABLE@ "{vdd}" \
            @KICK@ ".ic v(xdut.ri)={vdd} v(xdut.rib)={vdd-vtune}" \
            @STOP@ ${stop}n @SAVE@ ""]
    }
    lappend map @ROOT@ $root @TEMP@ $temp @VDD@ $vdd @VTUNE@ $vtune @CODE@ $code
    set template [open [file join $here sensitivity.sp]]
    set deck [string map $map [read $template]]
    close $template
    set channel [open [file join $runFolder run.sp] w]
    puts -nonewline $channel $deck
    close $channel
    netlist::spiceinit $runFolder
}

# ------------------------------------------------------------------ simulate
# A fixed number of workers, one ngspice thread each
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
set list [file join $folder runs.txt]
set channel [open $list w]
puts $channel [join $runs \n]
close $channel
exec sh -c "cd '$folder' && xargs -P $jobs -I{} sh -c 'cd {} && SPICE_USERINIT_DIR=. ngspice -b run.sp > run.log 2>&1' < runs.txt"

# ------------------------------------------------------------------ measure
# Window of window ns from settle ns, or for the enable-started run 150 ns after
# both outputs reach full swing, as the macro testbench measures
proc measureRun {folder run settle window vdd} {
    set wave [measure::read_wave [file join $folder $run wave.txt]]
    set times [measure::scale $wave]
    if {$run eq "enable"} {
        set enable [lindex [measure::crossings $times \
            [measure::column $wave v(en)] [expr {$vdd / 2}] rise] 0]
        set ready {}
        foreach output {v(i) v(q)} {
            lappend ready [measure::full_swing_time $wave $output $enable \
                [expr {0.1 * $vdd}] [expr {0.9 * $vdd}]]
        }
        set from [expr {[tcl::mathfunc::max {*}$ready] + 150e-9}]
    } else {
        set from [expr {$settle * 1e-9}]
    }
    set to [expr {$from + $window * 1e-9}]
    if {$to > [lindex $times end]} {
        error "$run: the record ends before the window"
    }
    set level [expr {$vdd / 2}]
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
    return [dict create \
        from  [expr {$from * 1e9}] \
        phase [measure::phase_error $wave v(i) v(q) $from $to $level] \
        dutyI [measure::duty $wave v(i) $from $to $level] \
        dutyQ [measure::duty $wave v(q) $from $to $level] \
        freq  [expr {[measure::frequency $wave v(i) $from $to $level] / 1e6}] \
        idd   [expr {-$charge / ($to - $from) * 1e3}]]
}

set results [dict create]
set failed 0
foreach run $runs {
    if {[catch {measureRun $folder $run $settle $window $vdd} values]} {
        puts stderr "$run: $values"
        incr failed
        continue
    }
    dict set results $run $values
}

# ------------------------------------------------------------------ table
# Changes per mV of gate offset (per % for resistors and capacitors)
set table [open [file join $folder results.txt] a]
puts $table "# $mode at $corner, VTUNE $vtune V, code $code, window from $settle ns, step $step"
puts $table [format "%-16s %8s %10s %9s %9s %10s %7s %11s %10s %10s %10s" \
    run from_ns phase_deg dutyI_pct dutyQ_pct freq_mhz idd_ma \
    dphase dpct_dutyI dpct_dutyQ dpct_freq]
if {[dict exists $results nominal]} {
    set base [dict get $results nominal]
}
foreach run $runs {
    if {![dict exists $results $run]} {
        puts $table [format "%-16s failed" $run]
        continue
    }
    dict with results $run {}
    set line [format "%-16s %8.1f %10.4f %9.4f %9.4f %10.4f %7.4f" \
        $run $from $phase $dutyI $dutyQ $freq $idd]
    if {$run ni {nominal enable} && [info exists base]} {
        append line [format " %11.5f %10.5f %10.5f %10.5f" \
            [expr {($phase - [dict get $base phase]) / $step}] \
            [expr {($dutyI - [dict get $base dutyI]) / $step}] \
            [expr {($dutyQ - [dict get $base dutyQ]) / $step}] \
            [expr {100.0 * ($freq / [dict get $base freq] - 1) / $step}]]
        if {[dict exists $groups $run]} {
            append line "  [lindex [dict get $groups $run] 1]"
        }
    }
    puts $table $line
}
puts $table ""
close $table

set channel [open [file join $folder results.txt]]
puts -nonewline [read $channel]
close $channel
exit [expr {$failed > 0}]
