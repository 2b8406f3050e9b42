# ==============================================================================
# loop.test   Return ratio and phase margin of the loop testbench
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set auto_path [linsert $auto_path 0 [file join $root scripts]]
package require aveloq_measure 1.0

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# ------------------------------------------------------------------------------
# Complex helpers
# ------------------------------------------------------------------------------

proc cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc cneg {a} {
    list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]
}

# Admittance of R in parallel with C at f
proc shunt {r c f} {
    list [expr {1.0 / $r}] [expr {2.0 * acos(-1.0) * $f * $c}]
}

# ------------------------------------------------------------------------------
# Known loops
# ------------------------------------------------------------------------------
# A transconductance gm senses the amplifier side (rin, cin) and drives an
# output node (ro, co), which returns through rf to the replica side (cx). Both
# sides of the break carry a load, so the voltage ratio alone is wrong. The
# return ratio of gm is
#   T = gm (Zo || (rf + Zb)) Zb / (rf + Zb),  Zb = rin || (cin + cx).

set loops {
    ref   {gm 1e-3 ro 100e3 co 1e-12   rf 10e3 cx 0.5e-12 rin 50e3  cin 2e-12}
    shift {gm 4e-4 ro 300e3 co 0.3e-12 rf 40e3 cx 0.1e-12 rin 200e3 cin 1e-12}
    load  {gm 2e-3 ro 20e3  co 5e-12   rf 1e3  cx 1e-12   rin 20e3  cin 0.2e-12}
    tail  {gm 1e-3 ro 50e3  co 0.2e-12 rf 20e3 cx 0.2e-12 rin 100e3 cin 4e-12}
}

proc known {values f} {
    dict with values {}
    set zb [cdiv {1.0 0.0} [shunt $rin [expr {$cin + $cx}] $f]]
    set branch [cadd [list $rf 0.0] $zb]
    set node [cadd [shunt $ro $co $f] [cdiv {1.0 0.0} $branch]]
    set zo [cdiv {1.0 0.0} $node]
    cmul [list $gm 0.0] [cmul $zo [cdiv $zb $branch]]
}

# Phase margin of the known loop, by bisection on its own formula
proc known_margin {values} {
    set low 1e3
    set high 1e10
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        if {[cabs [known $values $middle]] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [known $values $low] real imaginary
    set phase [expr {atan2($imaginary, $real) * 180.0 / acos(-1.0)}]
    if {$phase > 0} {
        set phase [expr {$phase - 360.0}]
    }
    expr {180.0 + $phase}
}

# The known loops with the injection sources, analysis and control lines of
# the loop testbench, run in a scratch folder
proc run_known {} {
    global root loops
    set folder [file join [temporaryDirectory] known_loop]
    file delete -force $folder
    file mkdir $folder

    set text [read [set channel [open [file join $root benches loop.sp]]]][close $channel]
    set deck [list "known loops with the loop testbench's injection"]
    dict for {name values} $loops {
        dict with values {}
        lappend deck \
            "g_$name   out_$name 0 amp_$name 0 $gm" \
            "ro_$name  out_$name 0 $ro" \
            "co_$name  out_$name 0 $co" \
            "rf_$name  out_$name ret_$name $rf" \
            "cx_$name  ret_$name 0 $cx" \
            "rin_$name amp_$name 0 $rin" \
            "cin_$name amp_$name 0 $cin"
    }
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.control} $line]} {
            set inside 1
        }
        if {$inside || [regexp -nocase {^\s*(vinj_|iinj_|\.ac\M)} $line]} {
            lappend deck $line
        }
        if {[regexp -nocase {^\s*\.endc} $line]} {
            set inside 0
        }
    }
    lappend deck .end

    set channel [open [file join $folder known.sp] w]
    puts $channel [join $deck \n]
    close $channel
    set previous [pwd]
    cd $folder
    try {
        exec ngspice -b known.sp >& known.log
    } finally {
        cd $previous
    }
    return $folder
}

set folder [run_known]
set wave [measure::read_wave [file join $folder loop.txt]]

proc pairs {wave part loop} {
    measure::complex_column $wave ${part}_re_$loop ${part}_im_$loop
}

# ------------------------------------------------------------------------------
# Return ratio
# ------------------------------------------------------------------------------

# wrdata keeps nine digits, so the error is taken against the larger of the
# ratio and unity: the small ratios far above crossover lose digits.
test ratio-1.1 {double injection gives the known return ratio within 1e-6} -body {
    set worst 0.0
    dict for {name values} $loops {
        set ratios [measure::return_ratio [pairs $wave ret $name] [pairs $wave amp $name] \
            [pairs $wave series $name]]
        foreach f [measure::scale $wave] ratio $ratios {
            set expected [known $values $f]
            set error [expr {[cabs [cadd $ratio [cneg $expected]]] / max([cabs $expected], 1.0)}]
            set worst [expr {max($worst, $error)}]
        }
    }
    near $worst 0.0 1e-6
} -result ok

test ratio-1.2 {the voltage ratio alone misses the known loops by over 10%} -body {
    set missed {}
    dict for {name values} $loops {
        set f 1e7
        set index [lsearch -sorted -real -bisect [measure::scale $wave] $f]
        set f [lindex [measure::scale $wave] $index]
        set voltage [cneg [cdiv [lindex [pairs $wave ret $name] $index] [lindex [pairs $wave amp $name] $index]]]
        set expected [known $values $f]
        if {[cabs [cadd $voltage [cneg $expected]]] > 0.1 * [cabs $expected]} {
            lappend missed $name
        }
    }
    set missed
} -result {ref shift load tail}

test ratio-1.3 {a synthetic break: T = K Zy / (Zx + Zy) from Tv = K + Zx/Zy and Ti = (K + 1) Zy/Zx} -body {
    set k  {30.0 -12.0}
    set zx {2e4 -5e4}
    set zy {1e4 -3e4}
    set tv [cadd $k [cdiv $zx $zy]]
    set ti [cdiv [cmul [cadd $k {1.0 0.0}] $zy] $zx]
    # amplifier side at 1 V, replica side at -Tv, series current -1 / (1 + Ti)
    set series [cneg [cdiv {1.0 0.0} [cadd {1.0 0.0} $ti]]]
    set ratio [lindex [measure::return_ratio [list [cneg $tv]] {{1.0 0.0}} [list $series]] 0]
    set expected [cdiv [cmul $k $zy] [cadd $zx $zy]]
    near [expr {[cabs [cadd $ratio [cneg $expected]]] / [cabs $expected]}] 0.0 1e-12
} -result ok

test ratio-1.4 {complex_column pairs the two columns row by row} -body {
    lrange [measure::complex_column $wave ret_re_ref ret_im_ref] 0 0
} -result [list [list [lindex [measure::column $wave ret_re_ref] 0] [lindex [measure::column $wave ret_im_ref] 0]]]

test ratio-2.1 {unequal lists fail} -body {
    measure::return_ratio {{1 0} {1 0}} {{1 0}} {{1 0} {1 0}}
} -returnCodes error -match glob -result {2 replica, 1 amplifier and 2 series values*}

test ratio-2.2 {a value without its imaginary part fails} -body {
    measure::return_ratio {1} {{1 0}} {{1 0}}
} -returnCodes error -match glob -result {replica voltage must be a real and an imaginary part*}

test ratio-2.3 {nan fails} -body {
    measure::return_ratio {{nan 0}} {{1 0}} {{1 0}}
} -returnCodes error -match glob -result {*must be a number*}

# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

test margin-1.1 {the loop testbench's figures on the known loops within 0.3 degrees} -body {
    set output [exec env SIGNOFF_DIR=$folder [info nameofexecutable] \
        [file join $root benches loop_post.tcl]]
    set margins [regexp -all -inline -line {^pm_deg = (\S+)$} $output]
    set result {}
    foreach {- margin} $margins name [dict keys $loops] {
        lappend result $name [near $margin [known_margin [dict get $loops $name]] 0.3]
    }
    set result
} -result {ref ok shift ok load ok tail ok}

# Two poles at 1 and 30 MHz and a DC gain of 100, 40 points a decade
proc two_poles {gain} {
    set frequencies {}
    set ratios {}
    for {set k 0} {$k <= 240} {incr k} {
        set f [expr {1e4 * 10.0 ** ($k / 40.0)}]
        set pole1 [list 1.0 [expr {$f / 1e6}]]
        set pole2 [list 1.0 [expr {$f / 30e6}]]
        lappend frequencies $f
        lappend ratios [cdiv [list $gain 0.0] [cmul $pole1 $pole2]]
    }
    list $frequencies $ratios
}

test margin-1.2 {two poles: margin and unity frequency against the formula} -body {
    lassign [two_poles 100.0] frequencies ratios
    set low 1e6
    set high 1e9
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($low * $high)}]
        set gain [expr {100.0 / hypot(1.0, $f / 1e6) / hypot(1.0, $f / 30e6)}]
        if {$gain > 1.0} {set low $f} else {set high $f}
    }
    set expected [expr {180.0 - (atan($low / 1e6) + atan($low / 30e6)) * 180.0 / acos(-1.0)}]
    set result [measure::phase_margin $frequencies $ratios]
    list [near [dict get $result margin] $expected 0.2] \
        [near [expr {[dict get $result unity] / $low}] 1.0 0.01]
} -result {ok ok}

# A gain with two dips below unity, each crossed at a phase that holds across
# it: the falling crossings' margins are the two given, the rising one lies
# between them, and the smaller is taken in either order.
proc dips {first second} {
    set gains  {10.0 10.0 0.5 10.0 0.5}
    set phases [list 0.0 [expr {$first - 180.0}] [expr {$first - 180.0}] \
        [expr {$second - 180.0}] [expr {$second - 180.0}]]
    set ratios {}
    foreach gain $gains phase $phases {
        set angle [expr {$phase * acos(-1.0) / 180.0}]
        lappend ratios [list [expr {$gain * cos($angle)}] [expr {$gain * sin($angle)}]]
    }
    measure::phase_margin {1e3 1e4 1e5 1e6 1e7} $ratios
}

test margin-1.3 {the worst crossing is taken, worse one last} -body {
    set result [dips 60.0 30.0]
    list [format %.3f [dict get $result margin]] [expr {[dict get $result unity] > 1e6}]
} -result {30.000 1}

test margin-1.4 {the worst crossing is taken, worse one first} -body {
    set result [dips 30.0 60.0]
    list [format %.3f [dict get $result margin]] [expr {[dict get $result unity] < 1e5}]
} -result {30.000 1}

test margin-2.1 {a positive loop fails} -body {
    lassign [two_poles -100.0] frequencies ratios
    measure::phase_margin $frequencies $ratios
} -returnCodes error -match glob -result {the loop is positive at*}

test margin-2.2 {a gain below unity from the start fails} -body {
    lassign [two_poles 0.5] frequencies ratios
    measure::phase_margin $frequencies $ratios
} -returnCodes error -match glob -result {the loop gain is below unity*}

test margin-2.3 {a gain still above unity at the end fails} -body {
    lassign [two_poles 100.0] frequencies ratios
    measure::phase_margin [lrange $frequencies 0 40] [lrange $ratios 0 40]
} -returnCodes error -match glob -result {the loop gain is still above unity*}

test margin-2.4 {falling frequencies fail} -body {
    measure::phase_margin {1e6 1e5} {{10 0} {0.1 0}}
} -returnCodes error -match glob -result {frequencies must be positive and rising*}

test margin-2.5 {a missing file fails in the testbench's post-processor} -body {
    set empty [file join [temporaryDirectory] no_loop]
    file mkdir $empty
    exec env SIGNOFF_DIR=$empty [info nameofexecutable] [file join $root benches loop_post.tcl]
} -cleanup {
    file delete -force $empty
} -returnCodes error -match glob -result {*loop.txt*no such file*}

file delete -force $folder
cleanupTests
