# ==============================================================================
# aveloq_core.tcl   Magic drawing of the core: bias, ring and trim drivers
# ==============================================================================
# Run by Magic in the output folder after aveloq_ring and aveloq_bias: writes
# aveloq_drivers, aveloq_core.mag and aveloq_core.gds. Follows
# spice/aveloq_core.spice.

source [file join [file dirname [info script]] draw.tcl]

set cell aveloq_core
set bits {4 3 2 1 0}

# ------------------------------------------------------------------ drivers
# The enable inverter, the trim inverters and the slice gate switches form a
# drawn cell of their own, which netgen flattens into the core.
set driver_ports {VDD VSS EN ENB VBP}
foreach bit $bits {
    lappend driver_ports TRIM$bit TB$bit T$bit GT$bit
}
draw::ports $driver_ports

set inverters_p {}
set inverters_n {}
set switches_p {}
set switches_n {}
foreach bit $bits {
    draw::strip driver${bit}_p p 1000 150 VDD [list TB$bit VDD T$bit] [list TRIM$bit TB$bit] none
    draw::strip driver${bit}_n n 500 150 VSS [list TB$bit VSS T$bit] [list TRIM$bit TB$bit] none
    draw::strip switch${bit}_p p 840 150 VDD [list VBP GT$bit VDD] [list TB$bit T$bit] none
    draw::strip switch${bit}_n n 840 150 VSS [list VBP GT$bit] [list T$bit] none
    lappend inverters_p driver${bit}_p
    lappend inverters_n driver${bit}_n
    lappend switches_p switch${bit}_p
    lappend switches_n switch${bit}_n
}
draw::strip enable_p p 2000 150 VDD {ENB VDD} {EN} none
draw::strip enable_n n 1000 150 VSS {ENB VSS} {EN} none

draw::row inverters_p 1000 {*}$inverters_p enable_p
draw::row switches_p  1000 {*}$switches_p
draw::row inverters_n 1000 {*}$inverters_n enable_n
draw::row switches_n  1000 {*}$switches_n

draw::region pmos VDD VDD {inverters_p switches_p}
draw::region nmos {}  VSS {switches_n inverters_n}
draw::tie driver_well pmos top    VDD
draw::tie driver_sub  nmos bottom VSS

file delete -force aveloq_drivers.mag
load aveloq_drivers -force
draw::build aveloq_drivers
save aveloq_drivers.mag

# ------------------------------------------------------------------ ports
set ports {VDD VSS VCTRL EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 I IB Q QB VBN ENB
           NB NBS DR DRS LR LRS RN RNS}

proc port_index {net} {
    global ports
    return [expr {[lsearch -exact $ports $net] + 1}]
}

# ------------------------------------------------------------------ floorplan
# The bias generator sits above a routing channel, the ring and the drivers
# below it. The riser bands of the three never share an x, so every riser
# runs straight to the channel and meets its net's metal2 track there.
set bias_x       30000
set drivers_left 58000
set rel_x        56000
set beside       {VBN {-56000 2400} ISN {-56800 -2400}}
set margin       2000
set pitch        800

set cell_risers   [draw::risers aveloq_cell.mag]
set bias_risers   [draw::risers aveloq_bias.mag]
set driver_risers [draw::risers aveloq_drivers.mag]
set ring_labels   [draw::labels aveloq_ring.mag]

units internal
snap internal
set cell_box   [draw::bounds aveloq_cell]
set ring_box   [draw::bounds aveloq_ring]
set bias_box   [draw::bounds aveloq_bias]
set driver_box [draw::bounds aveloq_drivers]

# cell 1 is the upper cell of the ring
set cell_y [expr {[lindex $ring_box 3] - [lindex $cell_box 3]}]

# channel levels, bottom up
set levels {VSS VDD VBN VBP ISN ISP REL EN ENB}
foreach bit $bits {
    lappend levels GT$bit T$bit TB$bit
}
set channel_bottom [expr {[lindex $ring_box 3] + $margin}]
set first_level    [expr {$channel_bottom + 1500}]
set channel_top    [expr {$first_level + ([llength $levels] - 1) * $pitch + 1500}]
set bias_y         [expr {$channel_top + $margin - [lindex $bias_box 1]}]
set drivers_x      [expr {$drivers_left - [lindex $driver_box 0]}]
set drivers_y      [expr {[lindex $ring_box 3] - [lindex $driver_box 3]}]

file delete -force $cell.mag
load $cell -force
draw::instance aveloq_ring 0 0
draw::instance aveloq_bias $bias_x $bias_y
draw::instance aveloq_drivers $drivers_x $drivers_y

proc level {net} {
    global levels first_level pitch
    return [expr {$first_level + [lsearch -exact $levels $net] * $pitch}]
}

# column X Y0 Y1: a metal3 riser extension
proc column {x y0 y1} {
    draw::rect metal3 [expr {$x - 200}] [expr {min($y0, $y1) - 200}] [expr {$x + 200}] [expr {max($y0, $y1) + 200}]
}

# ------------------------------------------------------------------ channel
# Each riser end {x y} on a net's list reaches down or up to its level.
set ends [dict create]
foreach net $levels {
    if {[dict exists $bias_risers $net]} {
        lassign [dict get $bias_risers $net] x y0 y1
        dict lappend ends $net [list [expr {$bias_x + $x}] [expr {$bias_y + $y0 + 100}]]
    }
    if {[dict exists $driver_risers $net]} {
        lassign [dict get $driver_risers $net] x y0 y1
        dict lappend ends $net [list [expr {$drivers_x + $x}] [expr {$drivers_y + $y1 - 100}]]
    }
    if {[dict exists $cell_risers $net] && ![dict exists $beside $net]} {
        lassign [dict get $cell_risers $net] x y0 y1
        dict lappend ends $net [list $x [expr {$cell_y + $y1 - 100}]]
    }
}

# VBN and ISN flank OUTP in a cell, so their risers are not taken up past it,
# which would load I alone. They leave the ring's gap on metal2 instead and
# climb beside the ring.
dict for {net place} $beside {
    lassign $place x_side y
    set x [lindex [dict get $cell_risers $net] 0]
    draw::landing2 $x $y
    draw::wire metal2 300 $x $y $x_side $y
    draw::landing2 $x_side $y
    dict lappend ends $net [list $x_side $y]
}

# REL leaves the ring's gap on metal2 and climbs beside the ring.
set rel [lsearch -inline -index 0 $ring_labels REL]
lassign $rel - - x y
draw::wire metal2 300 $x $y $rel_x $y
draw::landing2 $rel_x $y
dict lappend ends REL [list $rel_x $y]

foreach net $levels {
    set y [level $net]
    set xs {}
    foreach end [dict get $ends $net] {
        lassign $end x y_end
        column $x $y_end $y
        draw::landing2 $x $y
        lappend xs $x
    }
    set xs [lsort -integer $xs]
    set width [expr {$net in {VDD VSS} ? 600 : 300}]
    draw::wire metal2 $width [expr {[lindex $xs 0] - 100}] $y [expr {[lindex $xs end] + 100}] $y
    if {[port_index $net] > 0} {
        draw::pin $net metal2 [expr {([lindex $xs 0] + [lindex $xs 1]) / 2 / 10 * 10}] $y [port_index $net]
    }
}

# ------------------------------------------------------------------ ports off the channel
foreach net {VCTRL NB NBS DR DRS LR LRS RN RNS} {
    lassign [dict get $bias_risers $net] x y0 y1
    set x [expr {$bias_x + $x}]
    column $x [expr {$bias_y + $y0 + 100}] [expr {$channel_top - 500}]
    draw::pin $net metal3 $x [expr {$channel_top - 500}] [port_index $net]
}
foreach bit $bits {
    lassign [dict get $driver_risers TRIM$bit] x y0 y1
    set x [expr {$drivers_x + $x}]
    column $x [expr {$drivers_y + $y1 - 100}] [expr {$channel_bottom + 500}]
    draw::pin TRIM$bit metal3 $x [expr {$channel_bottom + 500}] [port_index TRIM$bit]
}
foreach net {I IB Q QB} {
    lassign [lsearch -inline -index 0 $ring_labels $net] - layer x y
    draw::rect metal2 [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y + 150}]
    draw::pin $net metal2 $x $y [port_index $net]
}

# ------------------------------------------------------------------ output
save $cell.mag
gds write $cell.gds
quit -noprompt
