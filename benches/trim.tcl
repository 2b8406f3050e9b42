# ==============================================================================
# trim.tcl   Production trim on transistors, then the tuning points
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] post.tcl]

set root    [file normalize [file join [file dirname [info script]] ..]]
set folder  $::env(SIGNOFF_DIR)
set header  $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set vdd     [supply]
set target  403.5e6

# ------------------------------------------------------------------ timing
# REF rises first at 0.1 us. RST_N is pulsed low before it, so the logic
# leaves reset at 1.1 us, samples START low at 1.6 us and high at 2.6 us, and
# raises EN at 3.1 us. DONE follows at 15.6 us, or 17.6 us for code 0.
set sample   2.6e-6
set deadline [expr {$sample + 15.0e-6 + 0.1e-6}]

# Each tuning point after DONE settles, then is counted. At tt every point is
# within 0.02 % of its final frequency 0.2 us after its step.
set settle  0.2e-6
set window  0.15e-6
set points  {1.1 1.2 0.9 0.8}

# step cap: 1/40 of the period at 400 MHz
set tmax    62.5e-12
set stop    [expr {$deadline + [llength $points] * ($settle + $window) + 0.1e-6}]

source [file join [file dirname [file normalize [info script]]] command.tcl]

# ------------------------------------------------------------------ deck
# The RTL image is linked in under a lower-case name, since ngspice lowers the
# case of sim_args.
set image [file join $root build rtl aveloq_trim.vvp]
if {![file exists $image]} {
    error "no $image: build the trim logic first (make rtl)"
}
file delete [file join $folder aveloq_trim.vvp]
file link -symbolic [file join $folder aveloq_trim.vvp] $image
set logic [read [set channel [open [file join $root benches trim_logic.spice]]]][close $channel]
write_file [file join $folder trim_logic.spice] \
    [string map [list {$ROOT/build/rtl/aveloq_trim.vvp} ./aveloq_trim.vvp] $logic]

set bits [list done error range code4 code3 code2 code1 code0 \
              count7 count6 count5 count4 count3 count2 count1 count0]

# Tuning points, each stepped through the loop-filter source after DONE
set tuning {}
foreach vtune $points {
    lappend tuning \
        "  alter v.xvctrl.vtune dc = $vtune" \
        "  let next = time\[length(time) - 1\] + [expr {$settle + $window}]" \
        "  stop when time > \$&next" \
        "  resume" \
        "  delete all"
}

# The run stops at DONE and then steps VTUNE through the points. The macro and
# its LO load sit behind a 0 V source, so i(vmacro) is their current alone.
# With the logic on a second ideal supply instead, every time point took 40
# Newton iterations while the ring was idle (30 times the CPU).
# ngspice lowers trtol from 7 to 1 once a circuit holds an XSPICE device,
# which more than doubles the time points of the ring; xtrtol puts back 7.
# Against a reference at 10 ps, trtol 1 and reltol 1e-4 (tt, code 16, fixed
# code), a 1 ns cap ran 0.48 % slow, 62.5 ps 0.13 % and 50 ps 0.08 % slow.
# A 125 ps cap saved a fifth of the CPU and ran 0.30 % slower than 62.5 ps.
# Device bypass saves 40 % of the CPU but is not used: it strayed by up to
# 0.3 % here, and left the macro testbench at 247 instead of 425 MHz.
# KLU saves a quarter of the matrix time. Its first operating-point attempts
# fail with the bridges in the circuit, and source stepping then finds the
# point.
set deck [join [list \
    "Aveloq trim search in d_cosim, then the tuning points at the read-back code" \
    [common] \
    ".include \"$folder/trim_logic.spice\"" \
    ".param vtune=1.0" \
    "vdd     vdd      0 {vdd}" \
    "vmacro  vdd      vddm 0" \
    "xvctrl  vdd 0 vctrl vctrl_filter" \
    "vref    refsrc   0 pulse(0 {vdd} 100n 100p 100p 499.9n 1u)" \
    "rref    refsrc   ref 50" \
    "vrst    rstsrc   0 pwl(0 {vdd} 10n {vdd} 10.1n 0 60n 0 60.1n {vdd})" \
    "rrst    rstsrc   rst_n 50" \
    "vstart  startsrc 0 pwl(0 0 2u 0 2.0001u {vdd} 2.9u {vdd} 2.9001u 0)" \
    "rstart  startsrc start 50" \
    "xlogic  vdd 0 ref rst_n start 0 0 0 0 0 0 clki en trim4 trim3 trim2 trim1 trim0" \
    "+ done error range code4 code3 code2 code1 code0" \
    "+ count7 count6 count5 count4 count3 count2 count1 count0 trim_logic" \
    "xdut    vddm 0 vctrl en trim4 trim3 trim2 trim1 trim0 i q aveloq" \
    "xload   vddm 0 i q clki lo_load_clock" \
    ".option klu" \
    ".tran 1n $stop 0 $tmax" \
    ".control" \
    "set xtrtol=7" \
    "save v(i) i(vmacro) [lmap bit $bits {string cat v($bit)}]" \
    "stop when v(done) > [expr {0.75 * $vdd}]" \
    "stop when time > $deadline" \
    "run" \
    "delete all" \
    "let last = length(time) - 1" \
    "let tuning_start = time\[last\]" \
    "print tuning_start" \
    "if v(done)\[last\] > [expr {0.75 * $vdd}]" \
    {*}$tuning \
    "end" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "wrdata search.txt v(i) i(vmacro) v(done) v(error) v(range)" \
    "let last = length(time) - 1" \
    "foreach bit [join $bits]" \
    "  let final_\$bit = v(\$bit)\[last\]" \
    "  print final_\$bit" \
    "end" \
    "rusage all" \
    ".endc" \
    ".end"] \n]
set text [simulate search $deck]

# ------------------------------------------------------------------ read-back
proc bit {text name} {
    global vdd
    return [expr {[measured $text final_$name] > $vdd / 2 ? 1 : 0}]
}
set code 0
foreach name {code4 code3 code2 code1 code0} { set code [expr {2 * $code + [bit $text $name]}] }
set count 0
foreach name {count7 count6 count5 count4 count3 count2 count1 count0} { set count [expr {2 * $count + [bit $text $name]}] }
measure::print trim_code $code
measure::print trim_count $count

set wave [run_wave search.txt]
set times [measure::scale $wave]
set done [lindex [measure::crossings $times [measure::column $wave v(done)] [expr {$vdd / 2}] rise] 0]
if {$done eq ""} {
    error "the search did not finish within [expr {$deadline * 1e6}] us"
}
measure::print trim_flag [bit $text error]
measure::print range_flag [bit $text range]
measure::print search_us [expr {($done - $sample) * 1e6}]

# The last count window belongs to the chosen code. A ring that has stopped
# there has no trimmed frequency, so the frequency rows get no figure.
set from [expr {$done - 0.9e-6}]
set to   [expr {$done - 0.1e-6}]
set tuned [dict create]
set stalled {}
try {
    set trimmed [measure::frequency $wave v(i) $from $to [expr {$vdd / 2}]]
    measure::print trim_freq_mhz [expr {$trimmed / 1e6}]
    measure::print error_pct [expr {($trimmed - $target) / $target * 100}]
    dict set tuned 1.0 $trimmed
} trap {MEASURE SIGNAL} message {
    puts "note: no oscillation in the last count window ($message)"
    lappend stalled 1.0
}

set supply [measure::column $wave i(vmacro)]
set first  [lsearch -sorted -real -bisect $times $from]
set last   [lsearch -sorted -real -bisect $times $to]
set charge 0.0
for {set index $first} {$index < $last} {incr index} {
    set charge [expr {$charge + ([lindex $supply $index] + [lindex $supply $index+1]) / 2.0
        * ([lindex $times $index+1] - [lindex $times $index])}]
}
measure::print idd_ma [expr {$charge / ([lindex $times $last] - [lindex $times $first]) * 1e3}]

# ------------------------------------------------------------------ tuning points
# Each point is counted over the end of its interval, and a second count over
# the last half shows whether it had settled. Only a signal without enough
# edges counts as a stall; a missing or garbled waveform is still an error.
set start [measured $text tuning_start]
foreach vtune $points {
    set from [expr {$start + $settle}]
    set to   [expr {$start + $settle + $window}]
    set start $to
    try {
        set frequency [measure::frequency $wave v(i) $from $to [expr {$vdd / 2}]]
    } trap {MEASURE SIGNAL} message {
        puts "note: no oscillation at VTUNE = $vtune V ($message)"
        lappend stalled $vtune
        continue
    }
    set half [measure::frequency $wave v(i) [expr {($from + $to) / 2}] $to [expr {$vdd / 2}]]
    if {abs($half / $frequency - 1) > 1e-3} {
        puts "note: VTUNE = $vtune V had not settled\
            ([format %.3f [expr {$frequency / 1e6}]] MHz over the window,\
            [format %.3f [expr {$half / 1e6}]] MHz over its second half)"
    }
    dict set tuned $vtune $frequency
}
set order [lsort -real [dict keys $tuned]]
foreach vtune $order {
    measure::print f_[string map {. p} $vtune]_mhz [expr {[dict get $tuned $vtune] / 1e6}]
}

# The range rows hold only for a curve that rises with VTUNE, and the lowest
# frequency is undefined where a point has stalled.
set falls {}
foreach low [lrange $order 0 end-1] high [lrange $order 1 end] {
    if {[dict get $tuned $high] <= [dict get $tuned $low]} {
        lappend falls "[format %.3f [expr {[dict get $tuned $low] / 1e6}]] MHz at $low V\
            to [format %.3f [expr {[dict get $tuned $high] / 1e6}]] MHz at $high V"
    }
}
set frequencies [dict values $tuned]
if {[llength $falls]} {
    puts "note: the tuning curve is not monotonic ([join $falls {, }]),\
        so neither tune_lo_mhz nor tune_hi_mhz is printed"
} else {
    if {[llength $stalled]} {
        puts "note: tune_lo_mhz is not printed, because the ring stalled at VTUNE = [join $stalled {, }] V"
    } elseif {[llength $frequencies]} {
        measure::print tune_lo_mhz [expr {[tcl::mathfunc::min {*}$frequencies] / 1e6}]
    }
    if {[llength $frequencies]} {
        measure::print tune_hi_mhz [expr {[tcl::mathfunc::max {*}$frequencies] / 1e6}]
    }
}
