# ==============================================================================
# draw.tcl   Device strips, channels and rings for Magic layouts
# ==============================================================================
# Lengths are integer nanometres on the 5 nm grid. Sources and drains are
# strapped up to the channel above their row and gates down to the channel
# below, each to a metal2 track of its net. A metal3 riser joins the tracks of
# a net that reaches more than one channel, of a port, of a ring supply and of
# a capacitor plate. Resistor ends are strapped like sources or gates, and
# capacitor plates reach their risers on metal4.

namespace eval draw {
    variable rule

    # strips
    array set rule {
        sd          330
        island      270
        cut         170
        cut_inset    60
        tap_inset   120
        endcap      130
        pad_top     220
        pad_bottom  550
        pad_width   270
        pcon_top    300
        gate_li     880
        gate_mcon   630
        gate_stub   570
        sd_li       380
        sd_mcon     130
        sd_stub      70
        strap       260
        strap_end   170
    }

    # channels and risers
    array set rule {
        track       300
        track_pitch 500
        track_ext   200
        channel_gap 400
        riser       400
        riser_pitch 800
        riser_ext   200
        riser_min  1000
    }

    # rings and regions
    array set rule {
        ring        420
        ring_gap    600
        well_margin 180
        region_gap 2000
        side_margin 600
    }

    # resistor banks
    array set rule {
        res_head    2160
        res_gap      500
        res_trim     160
        res_slot     420
        res_slot0    250
        res_slots      5
    }

    # capacitors
    array set rule {
        cap_plate    140
        cap_ledge   1500
        cap_via      900
        cap_contact  200
        cap_top      100
        cap_gap     2500
        cap_strap    400
        cap_via3     320
        cap_margin  1000
    }

    variable strips  [dict create]
    variable caps    [list]
    variable rows    [dict create]
    variable regions [list]
    variable swap    [dict create]
    variable ports   [list]
    variable ties    [list]
    variable spaced  [list]
}

# ------------------------------------------------------------------ painting

# Magic's internal unit is 5 nm once the script has set snap internal.
proc draw::rect {layer x0 y0 x1 y1} {
    box values [expr {$x0 / 5}] [expr {$y0 / 5}] [expr {$x1 / 5}] [expr {$y1 / 5}]
    paint $layer
}

# ------------------------------------------------------------------ description

proc draw::pairs {list} {
    variable swap
    foreach {a b} $list {
        dict set swap $a $b
        dict set swap $b $a
    }
}

# strip NAME TYPE W L BULK DIFFUSIONS GATES ?DUMMY?
# TYPE is n, p or plvt. DUMMY is both, left, right or none. A dummy shares the
# end diffusion when that diffusion is on the bulk net, and otherwise stands
# apart as an island; every dummy has gate, source and drain on the bulk net.
proc draw::strip {name type w l bulk diffusions gates {dummy both}} {
    variable strips
    if {[llength $diffusions] != [llength $gates] + 1} {
        error "strip $name: [llength $gates] gates need [expr {[llength $gates] + 1}] diffusions"
    }
    dict set strips $name [dict create kind mos type $type w $w l $l bulk $bulk \
        diffusions $diffusions gates $gates dummy $dummy]
}

# tap NAME TYPE W NET: a substrate (ptap) or well (ntap) contact of height W
# within a row, strapped like a source
proc draw::tap {name type w net} {
    strip $name $type $w 0 $net [list $net] {} none
}

# resistor NAME W L CHAINS: a bank of horizontal res_high_po segments, each of
# width W and model length L, stacked top down. A chain lists the nets at its
# ends and joints, with - for an unnamed joint, so {NA - NB} is two segments in
# series. Every chain meanders, and each starts on the other side from the one
# above, so that its end straps share the head columns with fewer others.
proc draw::resistor {name w l chains} {
    variable strips
    set count 0
    foreach chain $chains {
        incr count [expr {[llength $chain] - 1}]
    }
    dict set strips $name [dict create kind bank w $w l $l chains $chains segments $count]
}

# capacitor NAME TOP BOTTOM SIZE SIDE REGION OFFSET: a square MIM capacitor
# beside the risers (SIDE left or right), its top edge OFFSET below the top of
# REGION's ring. Both plates reach their risers on metal4.
proc draw::capacitor {name top bottom size side region offset} {
    variable caps
    lappend caps [dict create name $name top $top bottom $bottom size $size \
        side $side region $region offset $offset]
}

proc draw::mirror {name from} {
    variable strips
    variable swap
    set spec [dict get $strips $from]
    foreach key {diffusions gates} {
        set mirrored {}
        foreach net [lreverse [dict get $spec $key]] {
            lappend mirrored [expr {[dict exists $swap $net] ? [dict get $swap $net] : $net}]
        }
        dict set spec $key $mirrored
    }
    set dummy [dict get $spec dummy]
    dict set spec dummy [string map {left right right left} $dummy]
    dict set strips $name $spec
}

# row NAME GAP STRIP ...: the strips side by side, GAP apart, centred on x = 0
proc draw::row {name gap args} {
    variable rows
    dict set rows $name [list $gap $args]
}

proc draw::region {name well ring rowlist} {
    variable regions
    lappend regions [dict create name $name well $well ring $ring rows $rowlist]
}

proc draw::ports {list} {
    variable ports
    set ports $list
}

# spaced NETS: the risers of these nets get no neighbour at the riser pitch
proc draw::spaced {list} {
    variable spaced
    set spaced $list
}

# tie NAME REGION SIDE NET: the via stack from a ring's metal1 to the riser of NET
proc draw::tie {name region side net} {
    variable ties
    lappend ties [dict create name $name region $region side $side net $net]
}

# ------------------------------------------------------------------ strip geometry

# The diffusions and gates of a strip with its dummies, as a list of islands,
# each {x0 diffusions gates}, x relative to the strip's left edge.
proc draw::islands {spec} {
    variable rule
    set diffusions [dict get $spec diffusions]
    set gates [dict get $spec gates]
    set bulk [dict get $spec bulk]
    set dummy [dict get $spec dummy]
    set pitch [expr {$rule(sd) + [dict get $spec l]}]
    set before {}
    set after {}
    if {$dummy in {both left}} {
        if {[lindex $diffusions 0] eq $bulk} {
            set diffusions [linsert $diffusions 0 $bulk]
            set gates [linsert $gates 0 $bulk]
        } else {
            set before [list $bulk $bulk]
        }
    }
    if {$dummy in {both right}} {
        if {[lindex $diffusions end] eq $bulk} {
            lappend diffusions $bulk
            lappend gates $bulk
        } else {
            set after [list $bulk $bulk]
        }
    }
    set result {}
    set x 0
    if {$before ne {}} {
        lappend result [list $x $before [list $bulk]]
        set x [expr {$x + 2 * $rule(sd) + [dict get $spec l] + $rule(island)}]
    }
    lappend result [list $x $diffusions $gates]
    set x [expr {$x + [llength $diffusions] * $rule(sd) + [llength $gates] * [dict get $spec l]}]
    if {$after ne {}} {
        set x [expr {$x + $rule(island)}]
        lappend result [list $x $after [list $bulk]]
        set x [expr {$x + 2 * $rule(sd) + [dict get $spec l]}]
    }
    return [list $x $result]
}

proc draw::paint_strip {spec x0 base} {
    variable rule
    if {[dict get $spec kind] eq "bank"} {
        paint_bank $spec $x0 $base
        return
    }
    set type [dict get $spec type]
    set lvt [expr {$type eq "plvt"}]
    set diffusion [dict get {n ndiffusion p pdiffusion plvt pdiffusion
        ptap psubstratepdiff ntap nsubstratendiff} $type]
    set contact [dict get {n ndcontact p pdcontact plvt pdcontact
        ptap psubstratepcontact ntap nsubstratencontact} $type]
    set w [dict get $spec w]
    set l [dict get $spec l]
    set sd $rule(sd)
    set half [expr {$rule(cut) / 2}]
    set strap [expr {$rule(strap) / 2}]
    set inset [expr {$type in {ptap ntap} ? $rule(tap_inset) : $rule(cut_inset)}]
    lassign [islands $spec] width islands
    foreach island $islands {
        lassign $island dx diffusions gates
        set left [expr {$x0 + $dx}]
        set right [expr {$left + [llength $diffusions] * $sd + [llength $gates] * $l}]
        rect $diffusion $left $base $right [expr {$base + $w}]
        set index 0
        foreach net $diffusions {
            set x [expr {$left + $index * ($sd + $l) + $sd / 2}]
            rect $contact [expr {$x - $half}] [expr {$base + $inset}] \
                [expr {$x + $half}] [expr {$base + $w - $inset}]
            rect locali [expr {$x - $half}] [expr {$base + $rule(cut_inset) - 80}] \
                [expr {$x + $half}] [expr {$base + $w + $rule(sd_li)}]
            set mcon [expr {$base + $w + $rule(sd_mcon)}]
            rect viali [expr {$x - $half}] $mcon [expr {$x + $half}] [expr {$mcon + $rule(cut)}]
            rect metal1 [expr {$x - $strap}] [expr {$base + $w + $rule(sd_stub)}] \
                [expr {$x + $strap}] [expr {$mcon + $rule(cut) + 60}]
            incr index
        }
        set index 0
        foreach net $gates {
            set x [expr {$left + ($index + 1) * $sd + $index * $l + $l / 2}]
            set pad [expr {max($l, $rule(pad_width)) / 2}]
            rect polysilicon [expr {$x - $l / 2}] [expr {$base - $rule(pad_bottom)}] \
                [expr {$x + $l - $l / 2}] [expr {$base + $w + $rule(endcap)}]
            if {$lvt} {
                rect pfetlvt [expr {$x - $l / 2}] $base [expr {$x + $l - $l / 2}] [expr {$base + $w}]
            }
            rect polysilicon [expr {$x - $pad}] [expr {$base - $rule(pad_bottom)}] \
                [expr {$x + $pad}] [expr {$base - $rule(pad_top)}]
            set top [expr {$base - $rule(pcon_top)}]
            rect pcontact [expr {$x - $half}] [expr {$top - $rule(cut)}] [expr {$x + $half}] $top
            rect locali [expr {$x - $half}] [expr {$base - $rule(gate_li)}] \
                [expr {$x + $half}] [expr {$base - $rule(pad_top)}]
            set mcon [expr {$base - $rule(gate_mcon)}]
            rect viali [expr {$x - $half}] [expr {$mcon - $rule(cut)}] [expr {$x + $half}] $mcon
            rect metal1 [expr {$x - $strap}] [expr {$mcon - $rule(cut) - 60}] \
                [expr {$x + $strap}] [expr {$base - $rule(gate_stub)}]
            incr index
        }
    }
}

proc draw::width {name} {
    variable strips
    variable rule
    set spec [dict get $strips $name]
    if {[dict get $spec kind] eq "bank"} {
        return [expr {2 * $rule(res_head) + [dict get $spec l] - $rule(res_trim)}]
    }
    return [lindex [islands $spec] 0]
}

# height of a strip above its base
proc draw::height {spec} {
    variable rule
    if {[dict get $spec kind] eq "bank"} {
        set n [dict get $spec segments]
        return [expr {$n * [dict get $spec w] + ($n - 1) * $rule(res_gap)}]
    }
    return [dict get $spec w]
}

# terminals {kind net x dy} of a strip whose left edge is at x = LEFT, with dy
# the strap's end relative to the base; sd straps rise to the channel above,
# gate straps fall to the channel below
proc draw::terminals {spec left} {
    variable rule
    if {[dict get $spec kind] eq "bank"} {
        set result {}
        foreach t [lindex [bank $spec] 1] {
            lassign $t kind net dx dy
            lappend result [list $kind $net [expr {$left + $dx}] $dy]
        }
        return $result
    }
    set result {}
    set sd $rule(sd)
    set l [dict get $spec l]
    set w [dict get $spec w]
    foreach island [lindex [islands $spec] 1] {
        lassign $island dx diffusions gates
        set x0 [expr {$left + $dx}]
        set index 0
        foreach net $diffusions {
            lappend result [list sd $net [expr {$x0 + $index * ($sd + $l) + $sd / 2}] \
                [expr {$w + $rule(sd_stub)}]]
            incr index
        }
        set index 0
        foreach net $gates {
            lappend result [list gate $net [expr {$x0 + ($index + 1) * $sd + $index * $l + $l / 2}] \
                [expr {-$rule(gate_stub)}]]
            incr index
        }
    }
    return $result
}

# ------------------------------------------------------------------ resistor banks

# Segments, joints and terminals of a bank, relative to its left edge and base:
# {segments jumpers terminals}, with segments {y0 y1}, jumpers {side upper} and
# terminals {kind net dx dy}. Side 0 is the left head column, side 1 the right.
proc draw::bank {spec} {
    variable rule
    set w [dict get $spec w]
    set n [dict get $spec segments]
    set pitch [expr {$w + $rule(res_gap)}]
    set top [expr {$n * $w + ($n - 1) * $rule(res_gap)}]
    set body [expr {[dict get $spec l] - $rule(res_trim)}]
    set columns [list 0 [expr {$rule(res_head) + $body}]]
    set segments {}
    for {set k 0} {$k < $n} {incr k} {
        lappend segments [list [expr {$top - $k * $pitch - $w}] [expr {$top - $k * $pitch}]]
    }
    set jumpers {}
    set terminals {}
    set used {0 0}
    set first 0
    set index 0
    foreach chain [dict get $spec chains] {
        set start [expr {$index % 2}]
        set length [expr {[llength $chain] - 1}]
        set joint 0
        foreach net $chain {
            set side [expr {$start ^ ($joint % 2)}]
            set segment [expr {$first + max($joint - 1, 0)}]
            if {$joint > 0 && $joint < $length} {
                lappend jumpers [list $side $segment]
            }
            if {$net ne "-"} {
                set slot [lindex $used $side]
                if {$slot >= $rule(res_slots)} {
                    error "resistor bank: more than $rule(res_slots) ends in one head column"
                }
                lset used $side [expr {$slot + 1}]
                set dx [expr {[lindex $columns $side] + $rule(res_slot0) + $slot * $rule(res_slot)}]
                lassign [lindex $segments $segment] y0 y1
                set yc [expr {($y0 + $y1) / 2}]
                if {$segment < $n / 2.0} {
                    lappend terminals [list sd $net $dx [expr {$yc - $rule(cut) / 2 - 60}]]
                } else {
                    lappend terminals [list gate $net $dx [expr {$yc + $rule(cut) / 2 + 60}]]
                }
            }
            incr joint
        }
        incr first $length
        incr index
    }
    return [list $segments $terminals $jumpers $columns]
}

proc draw::paint_bank {spec x0 base} {
    variable rule
    lassign [bank $spec] segments terminals jumpers columns
    set head $rule(res_head)
    set body [expr {[dict get $spec l] - $rule(res_trim)}]
    foreach segment $segments {
        lassign $segment y0 y1
        set y0 [expr {$base + $y0}]
        set y1 [expr {$base + $y1}]
        rect xpc $x0 $y0 [expr {$x0 + $head}] $y1
        rect xhrpoly [expr {$x0 + $head}] $y0 [expr {$x0 + $head + $body}] $y1
        rect xpc [expr {$x0 + $head + $body}] $y0 [expr {$x0 + 2 * $head + $body}] $y1
    }
    foreach jumper $jumpers {
        lassign $jumper side upper
        set left [expr {$x0 + [lindex $columns $side]}]
        set top [lindex $segments $upper 1]
        set bottom [lindex $segments [expr {$upper + 1}] 0]
        rect locali $left [expr {$base + $bottom}] [expr {$left + $head}] [expr {$base + $top}]
    }
    set half [expr {$rule(cut) / 2}]
    foreach t $terminals {
        lassign $t kind net dx dy
        set x [expr {$x0 + $dx}]
        set yc [expr {$base + $dy + ($kind eq "sd" ? $half + 60 : -$half - 60)}]
        rect viali [expr {$x - $half}] [expr {$yc - $half}] [expr {$x + $half}] [expr {$yc + $half}]
    }
}

# ------------------------------------------------------------------ channels

# Left-edge packing of one section: {net slot} for spans {net x0 x1}.
proc draw::pack {spans} {
    set ends {}
    set slots {}
    foreach span [lsort -integer -index 1 $spans] {
        lassign $span net x0 x1
        set slot 0
        while {$slot < [llength $ends] && [lindex $ends $slot] + 140 >= $x0} {
            incr slot
        }
        if {$slot == [llength $ends]} {
            lappend ends $x1
        } else {
            lset ends $slot $x1
        }
        lappend slots [list $net $slot]
    }
    return [list [llength $ends] $slots]
}

proc draw::via1 {x y} {
    rect m2contact [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]
}

proc draw::via2 {x y} {
    rect m3contact [expr {$x - 140}] [expr {$y - 140}] [expr {$x + 140}] [expr {$y + 140}]
}

proc draw::ring {type net x0 y0 x1 y1} {
    variable rule
    set b $rule(ring)
    set tap [expr {$type eq "n" ? "nsubstratendiff" : "psubstratepdiff"}]
    set contact [expr {$type eq "n" ? "nsubstratencontact" : "psubstratepcontact"}]
    set inset [expr {($b - $rule(cut)) / 2}]
    foreach {a0 c0 a1 c1} [list $x0 $y0 $x1 [expr {$y0 + $b}] $x0 [expr {$y1 - $b}] $x1 $y1 \
                               $x0 $y0 [expr {$x0 + $b}] $y1 [expr {$x1 - $b}] $y0 $x1 $y1] {
        rect $tap $a0 $c0 $a1 $c1
        rect locali $a0 $c0 $a1 $c1
        rect metal1 $a0 $c0 $a1 $c1
    }
    set corner [expr {$b + 300}]
    foreach {a0 c0 a1 c1} [list \
            [expr {$x0 + $corner}] [expr {$y0 + $inset}] [expr {$x1 - $corner}] [expr {$y0 + $inset + $rule(cut)}] \
            [expr {$x0 + $corner}] [expr {$y1 - $inset - $rule(cut)}] [expr {$x1 - $corner}] [expr {$y1 - $inset}] \
            [expr {$x0 + $inset}] [expr {$y0 + $corner}] [expr {$x0 + $inset + $rule(cut)}] [expr {$y1 - $corner}] \
            [expr {$x1 - $inset - $rule(cut)}] [expr {$y0 + $corner}] [expr {$x1 - $inset}] [expr {$y1 - $corner}]] {
        rect $contact $a0 $c0 $a1 $c1
        rect viali $a0 $c0 $a1 $c1
    }
}

# ------------------------------------------------------------------ build

proc draw::build {cell} {
    variable rule
    units internal
    snap internal
    variable strips
    variable rows
    variable regions
    variable ports
    variable ties
    variable caps
    variable spaced

    # terminals by row, x only
    set placed [dict create]
    set xmin 0
    set xmax 0
    foreach region $regions {
        foreach rowname [dict get $region rows] {
            set list {}
            set wmax 0
            lassign [dict get $rows $rowname] gap names
            set total [expr {$gap * ([llength $names] - 1)}]
            foreach name $names {
                incr total [width $name]
            }
            set left [expr {-$total / 2 / 10 * 10}]
            foreach name $names {
                set spec [dict get $strips $name]
                set margin [expr {[dict get $spec kind] eq "bank" ? $rule(ring) + $rule(ring_gap) : 0}]
                set xmin [expr {min($xmin, $left - $margin)}]
                set wmax [expr {max($wmax, [height $spec])}]
                lappend list [list $name $left]
                set left [expr {$left + [width $name] + $gap}]
                set xmax [expr {max($xmax, $left - $gap + $margin)}]
            }
            dict set placed $rowname [dict create strips $list wmax $wmax]
        }
    }

    # a dry run of the strips gives the terminal x positions
    set sections {}
    set count [dict create]
    set sum [dict create]
    foreach region $regions {
        set names [dict get $region rows]
        set n [llength $names]
        for {set k 0} {$k <= $n} {incr k} {
            set gate {}
            set sd {}
            if {$k > 0} {
                set gate [terminals_of [lindex $names [expr {$k - 1}]] $placed gate]
            }
            if {$k < $n} {
                set sd [terminals_of [lindex $names $k] $placed sd]
            }
            foreach part [list $gate $sd] {
                set seen {}
                foreach t $part {
                    lassign $t kind net x
                    dict lappend sum $net $x
                    if {$net ni $seen} {
                        lappend seen $net
                        dict incr count $net
                    }
                }
            }
            lappend sections [list [dict get $region name] $k $gate $sd]
        }
    }

    # risers, ordered by the mean x of their terminals
    set rings {}
    foreach tie $ties {
        lappend rings [dict get $tie net]
    }
    foreach cap $caps {
        lappend rings [dict get $cap top] [dict get $cap bottom]
    }
    set risers {}
    dict for {net number} $count {
        if {$number > 1 || $net in $ports || $net in $rings} {
            set xs [dict get $sum $net]
            lappend risers [list $net [expr {double([tcl::mathop::+ {*}$xs]) / [llength $xs]}]]
        }
    }
    foreach net [concat $ports $rings] {
        if {![dict exists $count $net] && [lsearch -index 0 $risers $net] < 0} {
            lappend risers [list $net 0.0]
        }
    }
    set risers [lsort -real -index 1 [lsort -index 0 $risers]]

    # an empty position on each side of a spaced net's riser
    set slots {}
    foreach item $risers {
        set net [lindex $item 0]
        if {$net in $spaced && [llength $slots] && [lindex $slots end] ne ""} {
            lappend slots ""
        }
        lappend slots $net
        if {$net in $spaced} {
            lappend slots ""
        }
    }
    if {[lindex $slots end] eq ""} {
        set slots [lrange $slots 0 end-1]
    }
    set span [expr {([llength $slots] - 1) * $rule(riser_pitch)}]
    set riser_x [dict create]
    set index 0
    foreach net $slots {
        if {$net ne ""} {
            set x [expr {-$span / 2 + $index * $rule(riser_pitch)}]
            dict set riser_x $net [expr {$x / 10 * 10}]
        }
        incr index
    }
    set xmin [expr {min($xmin, -$span / 2 - $rule(riser)) - $rule(side_margin)}]
    set xmax [expr {max($xmax, $span / 2 + $rule(riser)) + $rule(side_margin)}]

    # capacitors beside the risers, x only
    set band [expr {$span / 2 + $rule(riser) / 2 + $rule(cap_gap)}]
    set capx [dict create]
    foreach cap $caps {
        set size [dict get $cap size]
        set outer [expr {$band + $rule(cap_ledge) + $size}]
        if {[dict get $cap side] eq "left"} {
            dict set capx [dict get $cap name] [list [expr {-$outer}] -1]
            set xmin [expr {min($xmin, -$outer - $rule(cap_plate) - $rule(cap_margin))}]
        } else {
            dict set capx [dict get $cap name] [list $outer 1]
            set xmax [expr {max($xmax, $outer + $rule(cap_plate) + $rule(cap_margin))}]
        }
    }

    # tracks of each section
    set layout [dict create]
    foreach section $sections {
        lassign $section regionname k gate sd
        set parts {}
        foreach part [list $gate $sd] {
            set spans [dict create]
            foreach t $part {
                lassign $t kind net x
                if {[dict exists $spans $net]} {
                    lassign [dict get $spans $net] a b
                    dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
                } else {
                    dict set spans $net [list $x $x]
                }
            }
            set list {}
            dict for {net ab} $spans {
                lassign $ab a b
                if {[dict exists $riser_x $net]} {
                    set r [dict get $riser_x $net]
                    set a [expr {min($a, $r)}]
                    set b [expr {max($b, $r)}]
                }
                lappend list [list $net [expr {$a - $rule(track_ext)}] [expr {$b + $rule(track_ext)}]]
            }
            lassign [pack $list] slots assignment
            set tracks {}
            foreach pair $assignment {
                lassign $pair net slot
                set ab [lsearch -inline -index 0 $list $net]
                lappend tracks [list $net $slot [lindex $ab 1] [lindex $ab 2]]
            }
            lappend parts [list $slots $tracks]
        }
        dict set layout $regionname,$k $parts
    }

    # vertical placement, top down
    set y 0
    set boxes [dict create]
    set via2s [dict create]
    set regionboxes {}
    set pending {}
    set pitch $rule(track_pitch)
    foreach region $regions {
        set name [dict get $region name]
        set names [dict get $region rows]
        set n [llength $names]
        set ring_top $y
        set y [expr {$y - $rule(ring) - $rule(ring_gap)}]
        for {set k 0} {$k <= $n} {incr k} {
            lassign [dict get $layout $name,$k] gatepart sdpart
            lassign $gatepart gslots gtracks
            lassign $sdpart sslots stracks
            if {$k > 0} {
                set y [expr {$y - $rule(gate_li) - $rule(channel_gap)}]
            }
            set top $y
            foreach {tracks offset kind} [list $gtracks 0 gate $stracks $gslots sd] {
                foreach track $tracks {
                    lassign $track net slot a b
                    set ty [expr {$top - ($offset + $slot) * $pitch}]
                    rect metal2 $a [expr {$ty - $rule(track) / 2}] $b [expr {$ty + $rule(track) / 2}]
                    dict set trackmap $name,$k,$kind,$net $ty
                    if {[dict exists $riser_x $net]} {
                        set r [dict get $riser_x $net]
                        via2 $r $ty
                        dict lappend via2s $net $ty
                    }
                }
            }
            set slots [expr {$gslots + $sslots}]
            if {$slots > 0} {
                set y [expr {$top - ($slots - 1) * $pitch}]
            }
            if {$k < $n} {
                set rowname [lindex $names $k]
                set wmax [dict get $placed $rowname wmax]
                set base [expr {$y - $rule(channel_gap) - $rule(sd_li) - $wmax}]
                if {$slots == 0} {
                    set base [expr {$y - $rule(sd_li) - $wmax}]
                }
                set base [expr {$base / 10 * 10}]
                lappend pending [list $name $k $rowname $base]
                set y $base
            }
        }
        set y [expr {$y - $rule(ring_gap)}]
        set ring_bottom [expr {$y - $rule(ring)}]
        ring [expr {[dict get $region well] eq "" ? "p" : "n"}] [dict get $region ring] \
            $xmin $ring_bottom $xmax $ring_top
        if {[dict get $region well] ne ""} {
            set m $rule(well_margin)
            rect nwell [expr {$xmin - $m}] [expr {$ring_bottom - $m}] [expr {$xmax + $m}] [expr {$ring_top + $m}]
        }
        dict set regionboxes $name [list $ring_bottom $ring_top]
        dict set boxes $name [list $xmin $ring_bottom $xmax $ring_top]
        set y [expr {$ring_bottom - $rule(region_gap)}]
    }

    # strips and their straps
    foreach item $pending {
        lassign $item name k rowname base
        foreach placement [dict get $placed $rowname strips] {
            lassign $placement strip left
            set spec [dict get $strips $strip]
            paint_strip $spec $left $base
            foreach t [terminals $spec $left] {
                lassign $t kind net x dy
                set ty [expr {$base + $dy}]
                set key [expr {$kind eq "gate" ? "$name,[expr {$k + 1}],gate,$net" : "$name,$k,sd,$net"}]
                set track [dict get $trackmap $key]
                if {$kind eq "gate"} {
                    rect metal1 [expr {$x - $rule(strap) / 2}] [expr {$track - $rule(strap_end)}] \
                        [expr {$x + $rule(strap) / 2}] $ty
                } else {
                    rect metal1 [expr {$x - $rule(strap) / 2}] $ty \
                        [expr {$x + $rule(strap) / 2}] [expr {$track + $rule(strap_end)}]
                }
                via1 $x $track
            }
        }
    }

    # ties of the rings to their risers
    foreach tie $ties {
        set net [dict get $tie net]
        lassign [dict get $regionboxes [dict get $tie region]] bottom top
        set ty [expr {[dict get $tie side] eq "top" ? $top - $rule(ring) / 2 : $bottom + $rule(ring) / 2}]
        set x [dict get $riser_x $net]
        via1 $x $ty
        rect metal2 [expr {$x - 200}] [expr {$ty - 150}] [expr {$x + 200}] [expr {$ty + 150}]
        via2 $x $ty
        dict lappend via2s $net $ty
    }

    # capacitors and their metal4 straps
    set straps {}
    foreach cap $caps {
        set name [dict get $cap name]
        set size [dict get $cap size]
        lassign [dict get $capx $name] outer sign
        lassign [dict get $regionboxes [dict get $cap region]] bottom top
        set y1 [expr {($top - [dict get $cap offset]) / 10 * 10}]
        set y0 [expr {$y1 - $size}]
        set inner [expr {$outer - $sign * $size}]
        set ledge [expr {$inner - $sign * $rule(cap_ledge)}]
        set p $rule(cap_plate)
        rect metal3 [expr {min($outer + $sign * $p, $ledge)}] [expr {$y0 - $p}] \
            [expr {max($outer + $sign * $p, $ledge)}] [expr {$y1 + $p}]
        rect mimcap [expr {min($outer, $inner)}] $y0 [expr {max($outer, $inner)}] $y1
        set c $rule(cap_contact)
        rect mimcc [expr {min($outer, $inner) + $c}] [expr {$y0 + $c}] \
            [expr {max($outer, $inner) - $c}] [expr {$y1 - $c}]
        set t $rule(cap_top)
        rect metal4 [expr {min($outer, $inner) + $t}] [expr {$y0 + $t}] \
            [expr {max($outer, $inner) - $t}] [expr {$y1 - $t}]
        set half [expr {$rule(cap_strap) / 2}]
        set v [expr {$rule(cap_via3) / 2}]
        foreach {net from y} [list \
                [dict get $cap top] [expr {$inner + $sign * 2 * $t}] [expr {($y1 - $size / 4) / 10 * 10}] \
                [dict get $cap bottom] [expr {$inner - $sign * $rule(cap_via)}] [expr {($y0 + $size / 4) / 10 * 10}]] {
            set x [dict get $riser_x $net]
            set a [expr {min($from, $x) - $half}]
            set b [expr {max($from, $x) + $half}]
            foreach other $straps {
                lassign $other oa ob oy
                if {abs($oy - $y) < 4 * $half && $a < $ob + $half && $oa < $b + $half} {
                    error "capacitor $name: metal4 strap at y = $y crosses another"
                }
            }
            lappend straps [list $a $b $y]
            rect metal4 $a [expr {$y - $half}] $b [expr {$y + $half}]
            rect via3 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
            dict lappend via2s $net $y
            if {$net eq [dict get $cap bottom]} {
                rect via3 [expr {$from - $v}] [expr {$y - $v}] [expr {$from + $v}] [expr {$y + $v}]
            }
        }
    }

    # risers and labels
    dict for {net x} $riser_x {
        set ys [lsort -integer [dict get $via2s $net]]
        set y0 [expr {[lindex $ys 0] - $rule(riser_ext)}]
        set y1 [expr {[lindex $ys end] + $rule(riser_ext)}]
        if {$y1 - $y0 < $rule(riser_min)} {
            set y1 [expr {$y0 + $rule(riser_min)}]
        }
        set half [expr {$rule(riser) / 2}]
        rect metal3 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
        set ly [expr {($y0 + $y1) / 2 / 10 * 10}]
        box values [expr {($x - 100) / 5}] [expr {($ly - 100) / 5}] [expr {($x + 100) / 5}] [expr {($ly + 100) / 5}]
        label $net c metal3
        set index [lsearch $ports $net]
        if {$index >= 0} {
            port make [expr {$index + 1}]
        }
    }
    foreach net $ports {
        if {![dict exists $riser_x $net]} {
            error "port $net has no riser"
        }
    }
    return [list $xmin $xmax]
}

proc draw::terminals_of {rowname placed kind} {
    variable strips
    set result {}
    foreach item [dict get $placed $rowname strips] {
        lassign $item name left
        foreach t [terminals [dict get $strips $name] $left] {
            lassign $t tkind net x
            if {$tkind eq $kind} {
                lappend result [list $kind $net $x]
            }
        }
    }
    return $result
}

# ------------------------------------------------------------------ hierarchy

# instance CELL X Y ?ORIENTATION?: CELL, already loaded, with its origin at
# (X, Y) in the edit cell; ORIENTATION as Magic's getcell takes it (v mirrors
# about the x axis)
proc draw::instance {cell x y {orientation {}}} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [expr {$x / 5}] [expr {$y / 5}] {*}$orientation
    select clear
}

# risers FILE: {net {x y0 y1}} for every labelled metal3 riser of a drawn
# cell, read from its .mag, in nm
proc draw::risers {file} {
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    set shapes {}
    set labels {}
    set layer {}
    foreach line $lines {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1] &&
            $layer in {metal3 via2 via3}} {
            lappend shapes [list [expr {$x0 * 5}] [expr {$y0 * 5}] [expr {$x1 * 5}] [expr {$y1 * 5}]]
        }
        if {[regexp {^rlabel metal3 (-?\d+) -?\d+ (-?\d+) -?\d+ \d+ (\S+)} $line -> x0 x1 net]} {
            lappend labels $net [expr {($x0 + $x1) * 5 / 2}]
        }
    }
    set result [dict create]
    foreach {net x} $labels {
        set low {}
        set high {}
        foreach shape $shapes {
            lassign $shape x0 y0 x1 y1
            if {$x0 >= $x - 200 && $x1 <= $x + 200} {
                set low [expr {$low eq {} ? $y0 : min($low, $y0)}]
                set high [expr {$high eq {} ? $y1 : max($high, $y1)}]
            }
        }
        dict set result $net [list $x $low $high]
    }
    return $result
}

# ------------------------------------------------------------------ routing

# wire LAYER WIDTH X0 Y0 X1 Y1 ...: a path of horizontal and vertical
# segments, each drawn past its corners by half the width
proc draw::wire {layer width args} {
    set half [expr {$width / 2}]
    foreach {x0 y0} [lrange $args 0 end-2] {x1 y1} [lrange $args 2 end] {
        if {$x0 != $x1 && $y0 != $y1} {
            error "wire on $layer: ($x0, $y0) to ($x1, $y1) is not straight"
        }
        rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# pin NET LAYER X Y INDEX: a label on LAYER at (X, Y), a port when INDEX > 0
proc draw::pin {net layer x y index} {
    box values [expr {($x - 100) / 5}] [expr {($y - 100) / 5}] [expr {($x + 100) / 5}] [expr {($y + 100) / 5}]
    label $net c $layer
    if {$index > 0} {
        port make $index
    }
}

# Via landings with the wider enclosure in one direction that via1 and via2
# need: metal1 and metal3 run long in y, metal2 long in x.
proc draw::landing1 {x y} {
    rect metal1 [expr {$x - 130}] [expr {$y - 200}] [expr {$x + 130}] [expr {$y + 200}]
    rect metal2 [expr {$x - 230}] [expr {$y - 150}] [expr {$x + 230}] [expr {$y + 150}]
    via1 $x $y
}

proc draw::landing2 {x y} {
    rect metal2 [expr {$x - 250}] [expr {$y - 150}] [expr {$x + 250}] [expr {$y + 150}]
    rect metal3 [expr {$x - 200}] [expr {$y - 250}] [expr {$x + 200}] [expr {$y + 250}]
    via2 $x $y
}

# labels FILE: {net layer x y} for every label of a drawn cell, read from its
# .mag, in nm
proc draw::labels {file} {
    set handle [open $file]
    set result {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> layer x0 y0 x1 y1 net]} {
            lappend result [list $net $layer [expr {($x0 + $x1) * 5 / 2}] [expr {($y0 + $y1) * 5 / 2}]]
        }
    }
    close $handle
    return $result
}

# bounds CELL: the extent {x0 y0 x1 y1} in nm of a loaded cell, which becomes
# the edit cell
proc draw::bounds {cell} {
    load $cell
    select top cell
    set result {}
    foreach value [box values] {
        lappend result [expr {$value * 5}]
    }
    select clear
    return $result
}
