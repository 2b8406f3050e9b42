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

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One ngspice run, started in the run folder so that relative paths resolve
# there. Any error or failed measure in its log is fatal.
proc simulate {name deck} {
    global folder
    write_file [file join $folder $name.sp] $deck
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp >& $log} message]
    cd $here
    if {$failed} {
        error "ngspice run $name failed: $message (see $log)"
    }
    set text [read [set channel [open $log]]][close $channel]
    set fatal {^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|Unable to open|[Mm]ismatched|failed!}
    foreach line [split $text \n] {
        if {[regexp $fatal $line]} {
            error "ngspice run $name: $line (see $log)"
        }
    }
    return $text
}

proc measured {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "the run printed no $name"
    }
    return $value
}

proc common {} {
    global header netlist root
    return [join [list \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$root/spice/aveloq.spice\"" \
        ".include \"$root/benches/fixture.spice\""] \n]
}

# ------------------------------------------------------------------ search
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

set stop 16.6e-6
set search [join [list \
    "Aveloq trim search with the trim logic in d_cosim" \
    [common] \
    ".include \"$folder/trim_logic.spice\"" \
    ".param vtune=1.0" \
    "vdd     vdd   0 {vdd}" \
    "xvctrl  vdd 0 vctrl vctrl_filter" \
    "vref    refsrc   0 pulse(0 {vdd} 0 100p 100p 499.9n 1u)" \
    "rref    refsrc   ref 50" \
    "vrst    rstsrc   0 pwl(0 0 1.2u 0 1.2001u {vdd})" \
    "rrst    rstsrc   rst_n 50" \
    "vstart  startsrc 0 pwl(0 0 1.3u 0 1.3001u {vdd} 1.7u {vdd} 1.7001u 0)" \
    "rstart  startsrc start 50" \
    "xlogic  vdd 0 ref rst_n start 0 0 0 0 0 0 i q en trim4 trim3 trim2 trim1 trim0" \
    "+ done error code4 code3 code2 code1 code0" \
    "+ count7 count6 count5 count4 count3 count2 count1 count0 trim_logic" \
    "xdut    vdd 0 vctrl en trim4 trim3 trim2 trim1 trim0 i q aveloq" \
    "cmixi   i 0 100f" \
    "cmixq   q 0 100f" \
    ".tran 50p $stop" \
    ".control" \
    "save v(i) v(done) v(error) v(code4) v(code3) v(code2) v(code1) v(code0)" \
    "+ v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)" \
    "run" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "wrdata search.txt v(i) v(done) v(error)" \
    "foreach bit code4 code3 code2 code1 code0 count7 count6 count5 count4 count3 count2 count1 count0" \
    "  meas tran final_\$bit find v(\$bit) at=[expr {$stop - 10e-9}]" \
    "end" \
    ".endc" \
    ".end"] \n]
set text [simulate search $search]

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
set done [lindex [measure::crossings [measure::scale $wave] [measure::column $wave v(done)] [expr {$vdd / 2}] rise] 0]
if {$done eq ""} {
    error "the search did not finish within [expr {$stop * 1e6}] us"
}
set flagged [lindex [measure::column $wave v(error)] end]
measure::print trim_flag [expr {$flagged > $vdd / 2 ? 1 : 0}]

# the last count window belongs to the chosen code
set trimmed [measure::frequency $wave v(i) [expr {$done - 0.9e-6}] [expr {$done - 0.1e-6}] [expr {$vdd / 2}]]
measure::print trim_freq_mhz [expr {$trimmed / 1e6}]
measure::print error_pct [expr {($trimmed - $target) / $target * 100}]

# ------------------------------------------------------------------ tuning points
# Each point runs 0.8 us, because the VBP loop needs up to 0.5 us after enable.
set tuned {}
foreach vtune {0.8 1.0 1.2} {
    set name tune_[string map {. p} $vtune]
    set deck [join [list \
        "Aveloq at the trimmed code, VTUNE = $vtune V" \
        [common] \
        ".param vtune=$vtune code=$code" \
        "vdd     vdd   0 {vdd}" \
        "xvctrl  vdd 0 vctrl vctrl_filter" \
        "xcode   0 trim4 trim3 trim2 trim1 trim0 trim_code" \
        "ven     ensrc 0 pulse(0 {vdd} 10n 100p 100p 1 2)" \
        "ren     ensrc en 50" \
        "xdut    vdd 0 vctrl en trim4 trim3 trim2 trim1 trim0 i q aveloq" \
        "xload   vdd 0 i q lo_load" \
        ".tran 50p 800n" \
        ".control" \
        "run" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $name.txt v(i)" \
        "meas tran supply avg i(vdd) from=550n to=800n" \
        ".endc" \
        ".end"] \n]
    set text [simulate $name $deck]
    if {$vtune == 1.0} {
        measure::print idd_ma [expr {-[measured $text supply] * 1e3}]
    }

    # A ring that stops at a tuning point has no frequency there. The lowest
    # frequency over the range is then undefined and is not printed, so its
    # row fails; the highest still comes from the points that run.
    # Only a signal without enough edges counts as a stall; a missing or garbled
    # waveform is still an error.
    set wave [run_wave $name.txt]
    try {
        set frequency [measure::frequency $wave v(i) 550e-9 800e-9 [expr {$vdd / 2}]]
    } trap {MEASURE SIGNAL} message {
        puts "note: no oscillation at VTUNE = $vtune V ($message)"
        set stalled 1
        continue
    }
    measure::print f_[string map {. p} $vtune]_mhz [expr {$frequency / 1e6}]
    lappend tuned $frequency
}
if {![info exists stalled]} {
    measure::print tune_lo_mhz [expr {[tcl::mathfunc::min {*}$tuned] / 1e6}]
}
if {[llength $tuned]} {
    measure::print tune_hi_mhz [expr {[tcl::mathfunc::max {*}$tuned] / 1e6}]
}
