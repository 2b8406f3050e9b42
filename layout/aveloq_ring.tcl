# ==============================================================================
# aveloq_ring.tcl   Magic drawing of the two-cell quadrature ring
# ==============================================================================
# Run by Magic in the output folder after aveloq_cell: writes aveloq_ring.mag
# and aveloq_ring.gds. Follows spice/aveloq_ring.spice.

source [file join [file dirname [info script]] draw.tcl]

set cell aveloq_ring

# ------------------------------------------------------------------ ports
set ports {VDD VSS VBN VBP ISN ISP REL I IB Q QB GT4 GT3 GT2 GT1 GT0}
set shared {VDD VSS VBN VBP ISN ISP GT4 GT3 GT2 GT1 GT0}

# cell net -> ring net, cell 1 above the gap and cell 2 below
set upper {INP QB INN Q OUTP I OUTN IB}
set lower {INP I INN IB OUTP Q OUTN QB}

# ------------------------------------------------------------------ floorplan
# Both cells face the gap with their substrate rings. The risers of a cell
# keep one x each, so every shared riser runs straight through the gap into
# its twin, and the crossed nets change columns on metal2 in the gap.
set gap 6000
set pitch 800
set risers [draw::risers aveloq_cell.mag]

file delete -force $cell.mag
load aveloq_cell
units internal
snap internal
select top cell
set offset [expr {$gap / 2 - [lindex [box values] 1] * 5}]
load $cell -force
draw::instance aveloq_cell 0 $offset
draw::instance aveloq_cell 0 [expr {-$offset}] v

# riser ends next to the gap, in the ring's coordinates
proc riser_end {net side} {
    global risers offset
    lassign [dict get $risers $net] x y0 y1
    return [list $x [expr {$side * ($y0 + $offset)}]]
}

# ------------------------------------------------------------------ shared nets
foreach net $shared {
    lassign [riser_end $net 1] x top
    draw::rect metal3 [expr {$x - 200}] [expr {-$top - 100}] [expr {$x + 200}] [expr {$top + 100}]
    draw::pin $net metal3 $x 0 [expr {[lsearch $ports $net] + 1}]
}

# ------------------------------------------------------------------ crossed nets
# Each net drops from its riser in cell 1 to its own level and climbs to it
# from cell 2. The loop makes the order of levels circular, so IB leaves
# cell 1 on the top level and reaches cell 2 on the bottom one through a
# column of its own to the right of the risers.
set levels {IB 2 QB 1 I 0 Q -1 IB_LOW -2}
set jog [expr {[lindex [dict get $risers OUTN] 0] + $pitch}]

proc drop {net side level} {
    global pitch
    lassign [riser_end $net $side] x end
    set y [expr {$level * $pitch}]
    draw::rect metal3 [expr {$x - 200}] [expr {min($y, $end) - 200}] [expr {$x + 200}] [expr {max($y, $end) + 200}]
    draw::landing2 $x $y
    return $x
}

foreach {port net} $upper {
    set level [dict get $levels $net]
    set xa [drop $port 1 $level]
    set xb [drop [lindex $lower [expr {[lsearch $lower $net] - 1}]] -1 \
        [dict get $levels [expr {$net eq "IB" ? "IB_LOW" : $net}]]]
    set y [expr {$level * $pitch}]
    if {$net eq "IB"} {
        set low [expr {[dict get $levels IB_LOW] * $pitch}]
        draw::wire metal2 300 $xa $y $jog $y
        draw::landing2 $jog $y
        draw::wire metal3 400 $jog $y $jog $low
        draw::landing2 $jog $low
        draw::wire metal2 300 $jog $low $xb $low
    } else {
        draw::wire metal2 300 $xa $y $xb $y
    }
    set x [expr {$net eq "IB" ? ($xa + $jog) / 2 : ($xa + $xb) / 2 / 10 * 10}]
    draw::pin $net metal2 $x $y [expr {[lsearch $ports $net] + 1}]
}

# ------------------------------------------------------------------ release
# xrel stands in the gap right of the jog column. Its drain reaches the jog
# on metal2, its source rises on metal1 into the ring of cell 1 and its gate
# leaves on metal2 for the REL pin.
draw::strip release n 1000 150 VSS {IB VSS} {REL} none
set left [expr {$jog + 1200}]
set base -1200
draw::paint_strip [dict get $draw::strips release] $left $base
foreach terminal [draw::terminals [dict get $draw::strips release] $left] {
    lassign $terminal kind net x dy
    switch $net {
        IB {
            draw::wire metal1 260 $x [expr {$base + $dy}] $x 0
            draw::landing1 $x 0
            draw::wire metal2 300 $x 0 $jog 0
            draw::landing2 $jog 0
        }
        VSS {
            draw::wire metal1 260 $x [expr {$base + $dy}] $x [expr {$gap / 2 + 300}]
        }
        REL {
            set y [expr {$base - 715}]
            draw::landing1 $x $y
            draw::wire metal2 300 $x $y [expr {$x + 2000}] $y
            draw::pin REL metal2 [expr {$x + 2000}] $y [expr {[lsearch $ports REL] + 1}]
        }
    }
}

# ------------------------------------------------------------------ output
save $cell.mag
gds write $cell.gds
quit -noprompt
