# ==============================================================================
# kit_sigma.tcl   Kit mismatch sigma of the macro's device geometries
# ==============================================================================
# Usage: tclsh benches/study/kit_sigma.tcl [corner CORNER] [count N] [seed S]
#            [simulate 0|1] [only NAME,NAME...]
#
# Each geometry is drawn count times in one operating point with the kit's
# mismatch switched on: every instance evaluates its own draw. A MOSFET is
# diode-connected at its current, and the spread of its gate voltage is its
# gate offset; a resistor carries 1 uA, and its spread is in % of R. Results
# land in $OUT/kit_sigma_CORNER (OUT defaults to build/study).

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $here sensitivity_netlist.tcl]

set options [::netlist::options [dict create corner tt count 200 seed 1 simulate 1 only ""] $argv]
dict with options {}

set corners $::netlist::corners
dict with corners $corner {}

# ------------------------------------------------------------------ geometries
# name, device, W, L, fingers, current per finger (A), where it is used.
# Currents are the cell's at the kicked operating point, averaged over both
# sides, and the bias's own; groups of fingers share drain and gate.
set geometries {
    input      n    4.5  0.72 1  25e-6  "cell and half-cell input finger"
    input4     n    4.5  0.72 4  25e-6  "cell input, four fingers"
    tail       n    10   1    1  50e-6  "cell and half-cell tail finger"
    tail4      n    10   1    4  50e-6  "cell tail, four fingers"
    diode      p    0.65 0.15 1  8e-6   "cell and replica diode finger"
    diode4     p    0.65 0.15 4  8e-6   "cell diode, four fingers"
    cross      p    5.67 0.15 1  15e-6  "cell and half-cell cross-coupled finger"
    cross4     p    5.67 0.15 4  15e-6  "cell cross-coupled, four fingers"
    tuning     p    1.43 0.15 1  8e-6   "cell, replica and VBP tuning finger"
    tuning4    p    1.43 0.15 4  8e-6   "cell tuning, four fingers"
    slice      p    0.42 0.84 1  1e-6   "slice finger"
    slice32    p    0.42 0.84 32 1e-6   "slice bit 4, 32 fingers"
    sink       n    4    1    1  5e-6   "shift sink"
    source     p    6    0.5  1  3e-6   "shift source"
    ampin      plvt 16   0.35 1  2.5e-6 "amplifier input"
    mirror     n    1    0.5  1  2.5e-6 "amplifier mirror"
    array      n    1.52 2    1  2.4e-6 "reference, LR array double unit"
    array18    n    1.52 2    18 2.4e-6 "reference, LR base array"
    darray     n    0.84 2    1  1.3e-6 "DR array double unit"
    darray18   n    0.84 2    18 1.3e-6 "DR base array"
    follower   n    40   1    1  40e-6  "reference follower"
    shiftres   r    0.35 100  1  1e-6   "shift resistor"
    r1         r    1    45   1  1e-6   "reference resistor R1"
    ra         r    0.35 177  1  1e-6   "divider resistor RA"
    sink16     n    16   4    1  5e-6   "shift sink, sixteen times the area"
    source24   p    24   2    1  3e-6   "shift source, sixteen times the area"
    diode4l    p    1.3  0.3  4  8e-6   "cell diode, four times the area, four fingers"
    tuning4l   p    2.86 0.3  4  8e-6   "cell tuning, four times the area, four fingers"
}

# a subset by name, for a quick look at new sizes
if {$only ne ""} {
    set chosen {}
    foreach {name device w l fingers current what} $geometries {
        if {$name in [split $only ,]} {
            lappend chosen $name $device $w $l $fingers $current $what
        }
    }
    set geometries $chosen
}

# ------------------------------------------------------------------ deck
set out [expr {[info exists env(OUT)] ? $env(OUT) : [file join $root build study]}]
set folder [file join [file normalize $out] kit_sigma_$corner[expr {$only eq "" ? "" : "_subset"}]]
file mkdir $folder
set channel [open [file join $folder models.spice] w]
puts $channel [join [netlist::models $process $res $cap 1] \n]
close $channel

set lines {}
foreach {name device w l fingers current what} $geometries {
    for {set k 1} {$k <= $count} {incr k} {
        set node ${name}_$k
        set total [expr {$fingers * $current}]
        if {$device eq "r"} {
            lappend lines "x${node} $node 0 0 sky130_fd_pr__res_high_po w=$w l=$l"
            lappend lines "i$node 0 $node $total"
            continue
        }
        set model [dict get {n nfet_01v8 p pfet_01v8 plvt pfet_01v8_lvt} $device]
        set area  [format %.4g [expr {0.29 * $w}]]
        set perim [format %.4g [expr {2 * ($w + 0.29)}]]
        for {set f 1} {$f <= $fingers} {incr f} {
            if {$device eq "n"} {
                lappend lines "x${node}_$f $node $node 0 0 sky130_fd_pr__$model w=$w l=$l ad=$area as=$area pd=$perim ps=$perim"
            } else {
                lappend lines "x${node}_$f $node $node vdd vdd sky130_fd_pr__$model w=$w l=$l ad=$area as=$area pd=$perim ps=$perim"
            }
        }
        if {$device eq "n"} {
            lappend lines "i$node vdd $node $total"
        } else {
            lappend lines "i$node $node 0 $total"
        }
    }
}
set channel [open [file join $folder devices.spice] w]
puts $channel [join $lines \n]
close $channel

set template [open [file join $here kit_sigma.sp]]
set deck [string map [list @SEED@ $seed @TEMP@ $temp @VDD@ $vdd] [read $template]]
close $template
set channel [open [file join $folder run.sp] w]
puts -nonewline $channel $deck
close $channel
netlist::spiceinit $folder

# ------------------------------------------------------------------ simulate
# simulate 0 reads the operating point of an earlier run of the same deck
if {$simulate} {
    exec sh -c "cd '$folder' && SPICE_USERINIT_DIR=. ngspice -b run.sp > run.log 2>&1"
}

# ------------------------------------------------------------------ read
set channel [open [file join $folder op.raw]]
set text [read $channel]
close $channel
# string search, since a lazy regular expression over the whole file stalls
set start [string first "\nVariables:" $text]
set split [string first "\nValues:" $text]
if {$start < 0 || $split < $start} {
    error "op.raw holds no operating point"
}
set variables [string range $text [expr {$start + 11}] $split]
set values [string range $text [expr {$split + 8}] end]
set names {}
foreach line [split [string trim $variables] \n] {
    lappend names [string tolower [lindex $line 1]]
}
set numbers [lrange [regexp -all -inline {\S+} $values] 1 end]
if {[llength $numbers] != [llength $names]} {
    error "op.raw: [llength $names] names but [llength $numbers] values"
}
foreach name $names number $numbers {
    set voltage($name) $number
}

# ------------------------------------------------------------------ table
# Gate offset: sigma of VGS (mV), or of R (%); the kit's own sigma of the
# threshold shift, sw_mm / sqrt(W L) with the kit's size factors, beside it
set table [open [file join $folder table.txt] w]
puts $table "# $corner, $count draws per geometry, seed $seed, kit mismatch on"
puts $table [format "%-10s %-5s %6s %6s %4s %9s %9s %9s %8s  %s" \
    name device w l n i_ua mean sigma unit what]
foreach {name device w l fingers current what} $geometries {
    set samples {}
    for {set k 1} {$k <= $count} {incr k} {
        set node [string tolower ${name}_$k]
        if {![info exists voltage(v($node))]} {
            error "no voltage of $node in op.raw"
        }
        set value [set voltage(v($node))]
        switch -- $device {
            n    { lappend samples [expr {1e3 * $value}] }
            r    { lappend samples [expr {$value / ($fingers * $current)}] }
            default { lappend samples [expr {1e3 * ($vdd - $value)}] }
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set sum 0.0
    foreach sample $samples {
        set sum [expr {$sum + ($sample - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    if {$device eq "r"} {
        set unit %
        set sigma [expr {100.0 * $sigma / $mean}]
        set mean  [expr {$mean / 1e3}]
        set label kohm
    } else {
        set unit mV
    }
    puts $table [format "%-10s %-5s %6s %6s %4d %9.3g %9.4g %9.4f %8s  %s" \
        $name $device $w $l $fingers [expr {$current * 1e6}] $mean $sigma $unit $what]
}
close $table

set channel [open [file join $folder table.txt]]
puts -nonewline [read $channel]
close $channel
