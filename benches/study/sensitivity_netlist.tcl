# ==============================================================================
# sensitivity_netlist.tcl   Macro netlist with offset sources per device group
# ==============================================================================

namespace eval ::netlist {}

# ------------------------------------------------------------------ study options
# Corners of the study runs, as the sign-off corners set them
set ::netlist::corners {
    tt {process tt res typ cap typ vdd 1.8  temp 27}
    ss {process ss res high cap high vdd 1.62 temp 0}
    ff {process ff res low cap low vdd 1.98 temp 85}
}

# KEY VALUE pairs over a dictionary of defaults; an unknown key ends the run
proc ::netlist::options {defaults arguments} {
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            puts stderr "unknown option $key"
            exit 2
        }
        dict set defaults $key $value
    }
    return $defaults
}

# ------------------------------------------------------------------ cards
# Continuation lines are joined, and comments, inline comments and .include
# cards dropped, since the copy is written as one file.
proc ::netlist::read {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set cards {}
    foreach line [split $text \n] {
        regsub {\s\$.*$} $line {} line
        set line [string trimright $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
            continue
        }
        if {[string match -nocase .include* $line]} {
            continue
        }
        lappend cards $line
    }
    return $cards
}

# The cards of one subcircuit, .subckt and .ends included
proc ::netlist::subckt {cards name} {
    set result {}
    set inside 0
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        if {[string equal -nocase [lindex $words 0] .subckt]
                && [string equal -nocase [lindex $words 1] $name]} {
            set inside 1
        }
        if {$inside} {
            lappend result $card
            if {[string equal -nocase [lindex $words 0] .ends]} {
                return $result
            }
        }
    }
    error "no subcircuit $name"
}

proc ::netlist::rename {cards name} {
    set words [regexp -all -inline {\S+} [lindex $cards 0]]
    lset words 1 $name
    lset cards 0 [join $words]
    set last [expr {[llength $cards] - 1}]
    lset cards $last ".ends $name"
    return $cards
}

# Instances whose name matches one of the patterns use another subcircuit
proc ::netlist::retarget {cards patterns subckt} {
    set found 0
    set index 0
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        if {[Matches [lindex $words 0] $patterns]} {
            set position [Model $words]
            lset words $position $subckt
            lset cards $index [join $words]
            incr found
        }
        incr index
    }
    if {!$found} {
        error "no instance $patterns to retarget"
    }
    return $cards
}

# Position of the model or subcircuit name: the last word before the first
# name=value word
proc ::netlist::Model {words} {
    set position [expr {[llength $words] - 1}]
    set index 0
    foreach word $words {
        if {[string first = $word] >= 0} {
            set position [expr {$index - 1}]
            break
        }
        incr index
    }
    return $position
}

proc ::netlist::Matches {name patterns} {
    foreach pattern $patterns {
        if {[string match -nocase $pattern $name]} {
            return 1
        }
    }
    return 0
}

# ------------------------------------------------------------------ offsets
# Every instance that matches moves its node at word `port` (2 is a MOSFET's
# gate) onto a new node, which a source holds {param} mV above the old one.
proc ::netlist::offset {cards patterns port param} {
    set nets {}
    set index 0
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        if {[Matches [lindex $words 0] $patterns]} {
            set net [string tolower [lindex $words $port]]
            lset words $port ${net}_$param
            lset cards $index [join $words]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
        incr index
    }
    if {![llength $nets]} {
        error "no instance $patterns for $param"
    }
    set ends [lindex $cards end]
    set cards [lrange $cards 0 end-1]
    foreach net $nets {
        lappend cards "vo_${param}_$net ${net}_$param $net {1e-3*$param}"
    }
    lappend cards $ends
    return $cards
}

# Every instance that matches scales its key (l of a resistor, w of a
# capacitor) by 1 + {param}/100.
proc ::netlist::scale {cards patterns key param} {
    set found 0
    set index 0
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        if {[Matches [lindex $words 0] $patterns]} {
            set position [lsearch -glob -nocase $words $key=*]
            if {$position < 0} {
                error "[lindex $words 0] has no $key"
            }
            set value [string range [lindex $words $position] [string length $key=] end]
            lset words $position "$key={$value*(1+0.01*$param)}"
            lset cards $index [join $words]
            incr found
        }
        incr index
    }
    if {!$found} {
        error "no instance $patterns for $param"
    }
    return $cards
}

# ------------------------------------------------------------------ groups
# name, instances, kind and what the group is. Kinds: gate (MOSFET gate),
# slice (a slice's gate port), the shift copy's sink, source, res and cap,
# and the amplifier copy's input and mirror.
proc ::netlist::cellGroups {} {
    return {
        inp     {xinp*}     gate   "input fingers, INP"
        inn     {xinn*}     gate   "input fingers, INN"
        tail    {xtail*}    gate   "tail fingers"
        dp      {xdp*}      gate   "diode fingers, OUTP"
        dn      {xdn*}      gate   "diode fingers, OUTN"
        ccp     {xccp*}     gate   "cross-coupled fingers, OUTP"
        ccn     {xccn*}     gate   "cross-coupled fingers, OUTN"
        tp      {xtp*}      gate   "tuning fingers, OUTP"
        tn      {xtn*}      gate   "tuning fingers, OUTN"
        s4p     {xs4p*}     slice  "slice bit 4, OUTP"
        s3p     {xs3p*}     slice  "slice bit 3, OUTP"
        s2p     {xs2p*}     slice  "slice bit 2, OUTP"
        s1p     {xs1p*}     slice  "slice bit 1, OUTP"
        s0p     {xs0p*}     slice  "slice bit 0, OUTP"
        s4n     {xs4n*}     slice  "slice bit 4, OUTN"
        s3n     {xs3n*}     slice  "slice bit 3, OUTN"
        s2n     {xs2n*}     slice  "slice bit 2, OUTN"
        s1n     {xs1n*}     slice  "slice bit 1, OUTN"
        s0n     {xs0n*}     slice  "slice bit 0, OUTN"
        sinkp   xshp        sink   "shift sink, OUTP"
        sinkn   xshn        sink   "shift sink, OUTN"
        sourcep xshp        source "shift source, OUTP"
        sourcen xshn        source "shift source, OUTN"
        resp    xshp        res    "shift resistor, OUTP"
        resn    xshn        res    "shift resistor, OUTN"
        capp    xshp        cap    "shift capacitor, OUTP"
        capn    xshn        cap    "shift capacitor, OUTN"
    }
}

proc ::netlist::biasGroups {} {
    return {
        ldr        xldr        gate   "load replica diode"
        ltr        xltr        gate   "load replica tuning device"
        ddr        xddr        gate   "diode replica"
        rin        {xrin*}     gate   "half-cell input"
        rtail      {xrtail*}   gate   "half-cell tail"
        rd         {xrd?}      gate   "half-cell diode"
        rt         {xrt?}      gate   "half-cell tuning device"
        rcc        {xrcc*}     gate   "half-cell cross-coupled device"
        rs4        {xrs4_*}    gate   "half-cell slice bit 4"
        rs0        {xrs0_*}    gate   "half-cell slice bit 0 (off)"
        shl_sink   xshl        sink   "load replica shift sink"
        shl_source xshl        source "load replica shift source"
        shl_res    xshl        res    "load replica shift resistor"
        shd_sink   xshd        sink   "diode replica shift sink"
        shd_source xshd        source "diode replica shift source"
        shd_res    xshd        res    "diode replica shift resistor"
        shr_sink   xshr        sink   "half-cell shift sink"
        shr_source xshr        source "half-cell shift source"
        shr_res    xshr        res    "half-cell shift resistor"
        shh_sink   xshh        sink   "half-cell latch shift sink"
        shh_source xshh        source "half-cell latch shift source"
        shh_res    xshh        res    "half-cell latch shift resistor"
        aref_in    xaref       input  "reference amplifier input"
        aref_mir   xaref       mirror "reference amplifier mirror"
        ashift_in  xashift     input  "shift amplifier input"
        ashift_mir xashift     mirror "shift amplifier mirror"
        aload_in   xaload      input  "VBP amplifier input"
        aload_mir  xaload      mirror "VBP amplifier mirror"
        atail_in   xatail      input  "VBN amplifier input"
        atail_mir  xatail      mirror "VBN amplifier mirror"
        mref       {xmref*}    gate   "reference array, 18 double units"
        lb         {xlb*}      gate   "LR base array, 18 double units"
        db         {xdb*}      gate   "DR base array, 18 double units"
        l4         {xl4_*}     gate   "LR bit 4, 8 double units"
        d4         {xd4_*}     gate   "DR bit 4, 8 double units"
        mf         xmf         gate   "reference follower"
        pbp        {xpbp*}     gate   "VBP diode"
        r1         xr1         res1   "reference resistor R1"
        ra         xra         res1   "divider resistor RA"
    }
}

# ------------------------------------------------------------------ macro
# One file with the product's subcircuits, each ring cell its own copy with
# its own parameters (c1_*, c2_*), and the bias with b_*. Returns the file's
# text and the parameter names.
proc ::netlist::macro {root} {
    foreach block {slice shift amp bias cell ring core buffer {}} {
        set file [expr {$block eq "" ? "aveloq.spice" : "aveloq_$block.spice"}]
        set cards($block) [read [file join $root spice $file]]
    }
    set params {}
    set out {}
    lappend out {*}[subckt $cards(slice) aveloq_slice]
    lappend out {*}[subckt $cards(shift) aveloq_shift]
    lappend out {*}[subckt $cards(shift) aveloq_shift_dc]
    lappend out {*}[subckt $cards(amp) aveloq_amp]

    # ring cells
    set ring [subckt $cards(ring) aveloq_ring]
    foreach k {1 2} {
        set cell [rename [subckt $cards(cell) aveloq_cell] aveloq_cell_$k]
        set shifts {}
        foreach {name patterns kind what} [cellGroups] {
            set param c${k}_$name
            lappend params $param
            switch -- $kind {
                gate  { set cell [offset $cell $patterns 2 $param] }
                slice { set cell [offset $cell $patterns 3 $param] }
                default {
                    dict lappend shifts $patterns [list $kind $param]
                }
            }
        }
        foreach instance [dict keys $shifts] {
            set copy aveloq_shift_c${k}_$instance
            set shift [rename [subckt $cards(shift) aveloq_shift] $copy]
            foreach item [dict get $shifts $instance] {
                lassign $item kind param
                set shift [ShiftChange $shift $kind $param]
            }
            lappend out {*}$shift
            set cell [retarget $cell $instance $copy]
        }
        lappend out {*}$cell
        set ring [retarget $ring xcell$k aveloq_cell_$k]
    }
    lappend out {*}$ring

    # bias
    set bias [subckt $cards(bias) aveloq_bias]
    set copies {}
    foreach {name patterns kind what} [biasGroups] {
        set param b_$name
        lappend params $param
        switch -- $kind {
            gate { set bias [offset $bias $patterns 2 $param] }
            res1 { set bias [scale $bias $patterns l $param] }
            sink - source - res {
                dict lappend copies $patterns [list $kind $param shift]
            }
            input - mirror {
                dict lappend copies $patterns [list $kind $param amp]
            }
        }
    }
    foreach instance [dict keys $copies] {
        set items [dict get $copies $instance]
        set base [expr {[lindex $items 0 2] eq "shift" ? "aveloq_shift_dc" : "aveloq_amp"}]
        set source [expr {$base eq "aveloq_amp" ? $cards(amp) : $cards(shift)}]
        set copy ${base}_[string range $instance 1 end]
        set block [rename [subckt $source $base] $copy]
        foreach item $items {
            lassign $item kind param
            switch -- $kind {
                input  { set block [offset $block xina 2 $param] }
                mirror { set block [offset $block xmirb 2 $param] }
                default { set block [ShiftChange $block $kind $param] }
            }
        }
        lappend out {*}$block
        set bias [retarget $bias $instance $copy]
    }
    lappend out {*}$bias

    lappend out {*}[subckt $cards(core) aveloq_core]
    lappend out {*}[subckt $cards(buffer) aveloq_buffer]
    lappend out {*}[subckt $cards() aveloq]
    return [list [join $out \n] $params]
}

proc ::netlist::ShiftChange {cards kind param} {
    switch -- $kind {
        sink   { return [offset $cards xsink 2 $param] }
        source { return [offset $cards xsource 2 $param] }
        res    { return [scale $cards xrs l $param] }
        cap    { return [scale $cards xcs w $param] }
    }
    error "unknown shift change $kind"
}

# ------------------------------------------------------------------ kit
# Model cards of one section of the kit's combined library, with the passive
# corner of the run, as signoff writes them
proc ::netlist::models {process res cap mismatch} {
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set section $process[expr {$mismatch ? "_mm" : ""}]
    set lines [Section [file join $folder sky130.lib.spice] $section]
    if {$res ne "typ"} {
        set lines [string map [list res_nom res_$res cap_nom cap_$cap \
            res_typical__cap_typical res_${res}__cap_$cap] $lines]
    }
    return $lines
}

proc ::netlist::Section {path name} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    if {![regexp -line -indices "^\\.lib $name\[ \t\]*$" $text start]} {
        error "no section $name in $path"
    }
    set body [string range $text [lindex $start 1]+1 end]
    set body [string range $body 0 [string first "\n.endl" $body]]
    set lines {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        set words [lmap word $words {string trim $word {"'}}]
        if {[string match .lib* $line]} {
            lappend lines {*}[Section [file join [file dirname $path] [lindex $words 1]] [lindex $words 2]]
        } elseif {[string match .include* $line]} {
            lappend lines ".include [file join [file dirname $path] [lindex $words 1]]"
        } elseif {[string match .* $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# The two kit cells of the fixture, from the kit's library
proc ::netlist::kitCells {} {
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set cards [read $path]
    set out {}
    foreach name {sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__clkbuf_1} {
        lappend out {*}[subckt $cards $name]
    }
    return [join $out \n]
}

# The start-up file that signoff writes for the kit
proc ::netlist::spiceinit {folder} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join {
        "set num_threads=1"
        "set ng_nomodcheck"
        "set norefvalue"
        "set numdgt=10"
        "set ngbehavior=hsa"
    } \n]
    close $channel
}
