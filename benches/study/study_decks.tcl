# ==============================================================================
# study_decks.tcl   Decks of the ideal-loop ring study
# ==============================================================================

namespace eval ::study {}

# ------------------------------------------------------------------ parameters
# beta: diode share of the base load at the swing bottom
# n0, n1: load slices and reference mirror of the product trim
# voff_share: V_OFF as a share of an NMOS diode voltage at Iref/10, unless
# voff_fixed sets it outright
# rref_l: length of the 1 um wide res_high_po reference
proc ::study::defaults {attempt} {
    set common {beta 0.55 n0 150 n1 36 voff_share 0.39 rref_l 11.3 tstop 300e-9 wdiode 2.6 wtune 5.72 wcross 22.68 off_lr 0 off_dr 0 off_rn 0 voff_fixed -1 start kick}
    if {$attempt eq "well"} {
        # the first cut's plain cell with the plan's n-well loop
        return [dict merge $common {wd 4 wt 5.7 wcc 22.7 fb_cold 0.6 fb_hot 0.4}]
    }
    return $common
}

proc ::study::show {value scale format} {
    if {$value eq "NA"} {
        return NA
    }
    return [format $format [expr {$value * $scale}]]
}

proc ::study::header {process res temp} {
    set kit $::env(PDK_ROOT)/sky130A/libs.tech/combined
    set rc  [dict get {nom typical high high low low} $res]
    set corner [expr {$res eq "nom" ? "nom" : $res}]
    return [join [list \
        "* $process, res $res, cap $res, $temp C" \
        ".param MC_MM_SWITCH=0" \
        ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" \
        ".param process_mc_factor=1" \
        ".param mismatch_factor=1" \
        ".include $kit/continuous/parameters_fet_$process.spice" \
        ".include $kit/continuous/parameters_res_$corner.spice" \
        ".include $kit/continuous/parameters_cap_$corner.spice" \
        ".include $kit/continuous/models_global.spice" \
        ".include $kit/continuous/models_fet.spice" \
        ".include $kit/continuous/models_bjt.spice" \
        ".include $kit/continuous/models_diodes.spice" \
        ".include $kit/continuous/models_resistors.spice" \
        ".include $kit/continuous/models_capacitors.spice" \
        ".include $kit/corners/$process.spice" \
        ".include $kit/corners/$process/specialized_cells.spice" \
        ".include $kit/rescap/res_${rc}__cap_${rc}.spice" \
        ".include $kit/rescap/res_${rc}__cap_${rc}__lin.spice" \
        ".temp $temp"] \n]
}

proc ::study::mos {name d g s b type w l {nf 1}} {
    set finger [expr {double($w) / $nf}]
    set drain  [expr {($nf + 1) / 2}]
    set source [expr {($nf + 2) / 2}]
    set ad [format %.4g [expr {$drain * 0.29 * $finger}]]
    set as [format %.4g [expr {$source * 0.29 * $finger}]]
    set pd [format %.4g [expr {2 * $drain * ($finger + 0.29)}]]
    set ps [format %.4g [expr {2 * $source * ($finger + 0.29)}]]
    set fingers [expr {$nf > 1 ? " nf=$nf" : ""}]
    return "$name $d $g $s $b sky130_fd_pr__${type}fet_01v8 w=$w l=$l$fingers ad=$ad as=$as pd=$pd ps=$ps"
}

# Integrator loop, settled by the initial operating point. The output is
# clamped to [low, high] and the integrator held at the clamp.
proc ::study::loop {name out error gain low high} {
    return [join [list \
        "bx$name 0 x$name i = $gain*($error) - 1e-3*(v(x$name) > $high ? v(x$name)-($high) : 0) - 1e-3*(v(x$name) < $low ? v(x$name)-($low) : 0)" \
        "cx$name x$name 0 10p" \
        "b$name $out 0 v = max($low, min($high, v(x$name)))"] \n]
}

# Four finger instances of one device, as the cell draws its devices
proc ::study::fingers {name d g s b type w l} {
    set lines {}
    for {set k 1} {$k <= 4} {incr k} {
        lappend lines [mos $name$k $d $g $s $b $type [expr {$w / 4.0}] $l]
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------ reference
# Iref = (1 + code/n1) (VTUNE - V_OFF) / R flows in vref; V_OFF is a share of
# an NMOS diode voltage at a tenth of the base current.
proc ::study::reference {design point} {
    dict with design {}
    dict with point {}
    set kref [expr {1.0 + double($code) / $n1}]
    return [join [list \
        "bref   rtop 0 v = v(vdd,vctrl) - [expr {$voff_fixed >= 0 ? $voff_fixed : "$voff_share*v(ngs)"}]" \
        "vrm    rtop rbot 0" \
        "xr     rbot 0 0 sky130_fd_pr__res_high_po w=1 l=$rref_l" \
        "fgs    0 ngs vrm 0.1" \
        [mos xgs ngs ngs 0 0 n 2 2]] \n]
}

# Output buffer input pairs on the four ring nodes
proc ::study::buffers {} {
    set lines {}
    foreach node {i ib q qb} {
        lappend lines [mos xbuf$node vdd $node buf$node 0 n 4 0.5]
        lappend lines "ibuf$node buf$node 0 20u"
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------ attempt 3: shifted load
proc ::study::deck_shift {root design point} {
    dict with design {}
    dict with point {}
    set lines {}
    lappend lines ".include [dict get $design cellroot]/aveloq_ring.spice"
    lappend lines [reference $design $point]

    # load replica: base diode (shifted) and base tuning load at VCTRL
    lappend lines [fingers xld lr glr vdd vdd p [dict get $design wdiode] 0.15]
    lappend lines "xshl   vdd 0 lr glr isn isp aveloq_shift"
    lappend lines [fingers xlt lr vbp vdd vdd p [dict get $design wtune] 0.15]
    lappend lines "blr    lr 0 i = [expr {1.0 + double($code) / $n1}]*i(vrm)"
    lappend lines [loop vbp vbp "v(lr)-v(vctrl)-($off_lr)" 1e-4 0 $vdd]

    # diode replica: base diode alone carries beta of the base load current
    lappend lines [fingers xdd dr gdr vdd vdd p [dict get $design wdiode] 0.15]
    lappend lines "xshd   vdd 0 dr gdr isn isp aveloq_shift"
    lappend lines "bdr    dr 0 i = [expr {$beta * (1.0 + double($code) / $n1)}]*i(vrm)"
    lappend lines [loop isn isn "v(vctrl)+($off_dr)-v(dr)" 2e-3 0 $vdd]

    # source bias of the shifters as in the product: a 16/0.5 diode at 8 uA
    lappend lines [mos xisp isp isp vdd vdd p 16 0.5]
    lappend lines "iisp   isp 0 8u"

    # probe: diode current at the swing bottom, and unshifted for comparison
    lappend lines "vpr    vctrl pr 0"
    lappend lines [fingers xpd pr gpr vdd vdd p [dict get $design wdiode] 0.15]
    lappend lines "xshp   vdd 0 pr gpr isn isp aveloq_shift"
    lappend lines "vpn    vctrl pn 0"
    lappend lines [fingers xpn pn pn vdd vdd p [dict get $design wdiode] 0.15]

    # replica half-cell: input on, cross-coupled device off, slices of the code
    lappend lines [fingers xrin rn vdd rt 0 n 18 0.72]
    lappend lines [fingers xrt rt vbn 0 0 n 40 1]
    lappend lines [fingers xrd rn grn vdd vdd p [dict get $design wdiode] 0.15]
    lappend lines "xshr   vdd 0 rn grn isn isp aveloq_shift"
    lappend lines [fingers xrtu rn vbp vdd vdd p [dict get $design wtune] 0.15]
    lappend lines [fingers xrcc rn grh vdd vdd p [dict get $design wcross] 0.15]
    lappend lines "xshh   vdd 0 vdd grh isn isp aveloq_shift"
    for {set bit 0} {$bit < 5} {incr bit} {
        if {($code >> $bit) & 1} {
            for {set unit 0} {$unit < (1 << $bit)} {incr unit} {
                lappend lines "xrs${bit}_$unit vdd rn vbp aveloq_slice"
            }
        }
    }
    lappend lines [loop vbn vbn "v(rn)-v(vctrl)-($off_rn)" 1e-4 0 $vdd]

    # slice gates and the ring
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "vgt$bit gt$bit [expr {($code >> $bit) & 1 ? "vbp" : "vdd"}] 0"
    }
    lappend lines "vring  vdd vddr 0"
    # the ring is held at one latched state by REL until 30 ns when start is
    # "release", or kicked out of its balance point when start is "kick"
    if {[dict get $design start] eq "release"} {
        lappend lines "vrel   rel 0 pwl(0 $vdd 30n $vdd 30.2n 0)"
    } else {
        lappend lines "vrel   rel 0 0"
    }
    lappend lines "xring  vddr 0 vbn vbp isn isp rel i ib q qb gt4 gt3 gt2 gt1 gt0 aveloq_ring"
    lappend lines [buffers]
    return $lines
}

# ------------------------------------------------------------------ attempt 2: n-well loop
# The plain first-cut cell, every load and cross-coupled PMOS on VNW, the
# diode share held by forward bias up to fb_cold at 0 C and fb_hot at 85 C.
proc ::study::deck_well {root design point} {
    dict with design {}
    dict with point {}
    set kload [expr {1.0 + double($code) / $n0}]
    set fb [expr {$fb_cold + ($fb_hot - $fb_cold) * $temp / 85.0}]
    set wts [format %.4g [expr {$wt + ($kload - 1.0) * ($wt + $wd)}]]
    set lines {}
    lappend lines [reference $design $point]

    lappend lines [fingers xld lr lr vdd vnw p $wd 0.15]
    lappend lines [fingers xlt lr vbp vdd vnw p $wt 0.15]
    lappend lines "blr    lr 0 i = [expr {1.0 + double($code) / $n1}]*i(vrm)"
    lappend lines [loop vbp vbp "v(lr)-v(vctrl)" 1e-4 0 $vdd]

    lappend lines [fingers xdd dr dr vdd vnw p $wd 0.15]
    lappend lines "bdr    dr 0 i = [expr {$beta * (1.0 + double($code) / $n1)}]*i(vrm)"
    lappend lines [loop vnw vnw "v(dr)-v(vctrl)" 2e-3 [expr {$vdd - $fb}] $vdd]
    lappend lines "bisn   isn 0 v = v(vnw)"

    lappend lines "vpr    vctrl pr 0"
    lappend lines [fingers xpd pr pr vdd vnw p $wd 0.15]
    lappend lines "vpn    vctrl pn 0"
    lappend lines [fingers xpn pn pn vdd vdd p $wd 0.15]

    lappend lines [mos xrin rn vdd rt 0 n 10 0.4]
    lappend lines [fingers xrt rt vbn 0 0 n 40 1]
    lappend lines [fingers xrd rn rn vdd vnw p $wd 0.15]
    lappend lines [fingers xrtu rn vbp vdd vnw p $wts 0.15]
    lappend lines [fingers xrcc rn vdd vdd vnw p $wcc 0.15]
    lappend lines [loop vbn vbn "v(rn)-v(vctrl)" 1e-4 0 $vdd]

    lappend lines ".subckt wellcell inp inn outp outn vbn vbp vnw vdd"
    lappend lines [mos xinp outn inp tail 0 n 10 0.4]
    lappend lines [mos xinn outp inn tail 0 n 10 0.4]
    lappend lines [mos xtail tail vbn 0 0 n 40 1]
    lappend lines [mos xccp outp outn vdd vnw p $wcc 0.15]
    lappend lines [mos xccn outn outp vdd vnw p $wcc 0.15]
    lappend lines [mos xdp outp outp vdd vnw p $wd 0.15]
    lappend lines [mos xtp outp vbp vdd vnw p $wts 0.15]
    lappend lines [mos xdn outn outn vdd vnw p $wd 0.15]
    lappend lines [mos xtn outn vbp vdd vnw p $wts 0.15]
    lappend lines "cwp outp 0 25f"
    lappend lines "cwn outn 0 25f"
    lappend lines ".ends"
    lappend lines "vring  vdd vddr 0"
    lappend lines "x1 q qb i ib vbn vbp vnw vddr wellcell"
    lappend lines "x2 ib i q qb vbn vbp vnw vddr wellcell"
    lappend lines [buffers]
    return $lines
}

# ------------------------------------------------------------------ deck
proc ::study::deck {root attempt design point} {
    dict with point {}
    set tstop [dict get $design tstop]
    set from  [expr {0.6 * $tstop}]
    set level [expr {$vdd - $vtune / 2.0}]
    set kref  [expr {1.0 + double($code) / [dict get $design n1]}]
    set lines [list "Aveloq ring study, $attempt, code $code, VTUNE $vtune V" \
        [header $process $res $temp] \
        ".param vdd=$vdd" \
        "vdd    vdd 0 $vdd" \
        "vctl   vdd vctrl $vtune"]
    lappend lines {*}[deck_$attempt $root $design $point]
    return [join [concat $lines [list \
        "* the ring starts from its balance point, so a short kick breaks the symmetry" \
        [expr {[dict get $design start] eq "kick" ? "ikick  i 0 pulse(0 300u 30n 0.1n 0.1n 1n 1)" : "* released"}] \
        ".tran 20p $tstop 0 25p" \
        ".control" \
        "set num_threads=1" \
        "run" \
        "meas tran period trig v(i) val=$level td=$from rise=1 targ v(i) val=$level td=$from rise=11" \
        "let freq = 10/period" \
        "print freq" \
        "meas tran iref find i(vrm) at=$tstop" \
        "meas tran idiode find i(vpr) at=$tstop" \
        "meas tran iplain find i(vpn) at=$tstop" \
        "let share = -idiode/(iref*$kref)" \
        "print share" \
        "let strength = $kref*iref*[dict get $design beta]/(-iplain)" \
        "print strength" \
        "meas tran control find v(isn) at=$tstop" \
        "meas tran vbpv find v(vbp) at=$tstop" \
        "meas tran imax max v(i) from=$from to=$tstop" \
        "meas tran imin min v(i) from=$from to=$tstop" \
        "let swing = (imax-imin)/$vtune" \
        "print swing" \
        "meas tran ring avg i(vring) from=$from to=$tstop" \
        "let kn = ring/2/(freq*$vtune)*1e12" \
        "print kn" \
        ".endc" \
        ".end"]] \n]
}
