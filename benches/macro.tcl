# ==============================================================================
# macro.tcl   Steady I/Q phase, duty and frequency, then start-up
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] post.tcl]

set root    [file normalize [file join [file dirname [info script]] ..]]
set folder  $::env(SIGNOFF_DIR)
set header  $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set vdd     [supply]

source [file join [file dirname [file normalize [info script]]] command.tcl]

# ------------------------------------------------------------------ conditions
# The header holds the run's parameters and the kit's mismatch switch.
set text [read [set channel [open $header]]][close $channel]
foreach name {vtune code MC_MM_SWITCH} {
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "the header sets no $name"
    }
    set parameter($name) $value
}

# The steady run serves the rows at VTUNE = 1.0 V (phase, duty, the span
# codes). The start-up run serves the untrimmed code 16 at VTUNE = 1.0 V and
# every code at the ends of the tuning range, but not the mismatch samples
# nor the span codes at VTUNE = 1.0 V, which no row judges for start-up.
set steady  [expr {abs($parameter(vtune) - 1.0) < 1e-6}]
set startup [expr {$parameter(MC_MM_SWITCH) == 0 && (!$steady || $parameter(code) == 16)}]
if {!$steady && !$startup} {
    error "a mismatch sample away from VTUNE = 1.0 V has nothing to measure"
}

# ------------------------------------------------------------------ wire estimates
# The macro bench stays on the schematic, so its core takes the estimated wire
# loads. A copy of the macro's subcircuit, with aveloq_core_wire in place of
# aveloq_core, is read ahead of spice/aveloq.spice, because ngspice keeps the
# first definition of a subcircuit. Its includes are left to the original.
set macro [read [set channel [open [file join $root spice aveloq.spice]]]][close $channel]
if {[regsub -all -line {(\s)aveloq_core$} $macro {\1aveloq_core_wire} macro] != 1} {
    error "spice/aveloq.spice does not hold exactly one aveloq_core instance"
}
regsub -all -line {^\.include\s.*$} $macro {} macro
write_file [file join $folder aveloq_wire.spice] $macro

set includes [common [file join $root spice aveloq_core_wire.spice] [file join $folder aveloq_wire.spice]]

proc fixture {enable} {
    global includes
    return [join [list \
        $includes \
        "vdd     vdd    0 {vdd}" \
        "xvctrl  vdd 0 vctrl vctrl_filter" \
        $enable \
        "xen     vdd 0 ensrc en enable_drive" \
        "xtrim   vdd 0 trim4 trim3 trim2 trim1 trim0 trim_drive" \
        "xdut    vdd 0 vctrl en trim4 trim3 trim2 trim1 trim0 i q aveloq" \
        "xload   vdd 0 i q lo_load"] \n]
}

# ------------------------------------------------------------------ steady
# From the operating point with EN high and one ring output pair set apart,
# the ring oscillates at once on settled bias and holds its frequency within
# 0.01 % after 100 ns at tt, but code 0 at ss still drifts by 0.024 % between
# 150 and 250 ns. The figures come from 200 to 300 ns, and the two halves of
# that window must agree, or the run has not settled.
if {$steady} {
    simulate steady [join [list \
        "Aveloq macro from the operating point: I/Q phase, duty and frequency" \
        [fixture "ven     ensrc  0 {vdd}"] \
        ".ic v(xdut.ri)={vdd} v(xdut.rib)={vdd-1.0}" \
        ".tran 50p 300n 0 50p" \
        ".control" \
        "save v(i) v(q) i(vdd)" \
        "run" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata steady.txt v(i) v(q) i(vdd)" \
        ".endc" \
        ".end"] \n]

    set wave [run_wave steady.txt]
    set mid  [expr {$vdd / 2}]
    set from 200e-9
    set half 250e-9
    set to   300e-9
    set frequencies {}
    set phases {}
    foreach {start end} [list $from $half $half $to] {
        lappend frequencies [measure::frequency $wave v(i) $start $end $mid]
        lappend phases [measure::phase_error $wave v(i) v(q) $start $end $mid]
    }
    lassign $frequencies first second
    lassign $phases early late
    if {abs($second / $first - 1) > 2e-4 || abs($late - $early) > 0.2} {
        error "not settled by $from s: [format %.4f [expr {$first / 1e6}]] then\
            [format %.4f [expr {$second / 1e6}]] MHz, phase error\
            [format %.3f $early] then [format %.3f $late] degrees"
    }

    measure::print phase_deg [measure::phase_error $wave v(i) v(q) $from $to $mid]
    measure::print duty_pct  [measure::duty $wave v(i) $from $to $mid]
    measure::print duty_pct  [measure::duty $wave v(q) $from $to $mid]
    measure::print freq_mhz  [expr {[measure::frequency $wave v(i) $from $to $mid] / 1e6}]

    # supply current, time-weighted over the window
    set times   [measure::scale $wave]
    set current [measure::column $wave i(vdd)]
    set charge 0.0
    set previous {}
    foreach time $times value $current {
        if {$time < $from || $time > $to} continue
        if {[llength $previous]} {
            lassign $previous before level
            set charge [expr {$charge + ($time - $before) * ($value + $level) / 2}]
        }
        set previous [list $time $value]
    }
    measure::print idd_ma [expr {-$charge / ($to - $from) * 1e3}]
}

# ------------------------------------------------------------------ start-up
# EN rises at 10 ns from the operating point with EN low. Both outputs must
# swing within 10% of each rail on every later cycle; a small-swing mode or a
# stall fails here, and prints no figure.
if {$startup} {
    simulate startup [join [list \
        "Aveloq macro start-up from enable" \
        [fixture "ven     ensrc  0 pulse(0 {vdd} 10n 100p 100p 1 2)"] \
        ".tran 100p 1.2u 0 100p" \
        ".control" \
        "save v(i) v(q) v(en)" \
        "run" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata startup.txt v(i) v(q) v(en)" \
        ".endc" \
        ".end"] \n]

    set wave [run_wave startup.txt]
    set enable [lindex [measure::crossings [measure::scale $wave] \
        [measure::column $wave v(en)] [expr {$vdd / 2}] rise] 0]
    set ready {}
    foreach output {v(i) v(q)} {
        lappend ready [measure::full_swing_time $wave $output $enable \
            [expr {0.1 * $vdd}] [expr {0.9 * $vdd}]]
    }
    measure::print startup_ns [expr {([tcl::mathfunc::max {*}$ready] - $enable) * 1e9}]
}
