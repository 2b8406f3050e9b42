# ==============================================================================
# aveloq_bias.tcl   Magic drawing of the replica-bias generator
# ==============================================================================
# Run by Magic in the output folder: writes aveloq_bias.mag and aveloq_bias.gds.
# Sizes are in nm and follow spice/aveloq_bias.spice, spice/aveloq_amp.spice
# and spice/aveloq_shift.spice.

source [file join [file dirname [info script]] draw.tcl]

set cell aveloq_bias

# ------------------------------------------------------------------ ports
draw::ports {VDD VSS VCTRL EN ENB T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0
             GT4 GT3 GT2 GT1 GT0 VBN VBP ISN ISP REL NB NBS DR DRS LR LRS RN RNS}

# ------------------------------------------------------------------ unit arrays
# One side of an array, from the centre outwards. R is a reference unit, B a
# base unit and a digit a unit of that code bit. Sources alternate with drains,
# and two neighbouring units share a drain, so the innermost unit has a drain
# of its own at the centre and the units after it pair up. The other side is
# the mirror image, so every group has its centroid on the centre, where the
# one unit of bit 1 stands alone.
proc unit_side {order drains} {
    set count [llength $order]
    set diffusions {}
    for {set index 0} {$index <= $count} {incr index} {
        if {($index + $count) % 2} {
            lappend diffusions [dict get $drains [lindex $order $index]]
        } else {
            lappend diffusions VSS
        }
    }
    set gates {}
    foreach unit $order {
        lappend gates [expr {$unit in {R B} ? "VGR" : "CG$unit"}]
    }
    return [list $diffusions $gates]
}

# Pairs of units that share a drain must share its net; the script stops on a
# pair of a reference and a load unit.
proc check_pairs {order drains} {
    set start [expr {[llength $order] % 2}]
    for {set k $start} {$k < [llength $order]} {incr k 2} {
        set a [dict get $drains [lindex $order $k]]
        set b [dict get $drains [lindex $order [expr {$k + 1}]]]
        if {$a ne $b} {
            error "units $k and [expr {$k + 1}] share a drain but not a net"
        }
    }
}

# load and reference units, 1.52/2: 9 R, 9 B, one unit of bit 2 and the units
# of bits 3 and 4 on each side
set load_order {R B 4 R R B 3 B 4 R R 2 B B 4 R R B 3 B 4 R R B B}
set load_drains {R NA B LR 1 LR 2 LR 3 LR 4 LR}
check_pairs $load_order $load_drains
lassign [unit_side $load_order $load_drains] diffusions gates
draw::strip load_right n 1520 2000 VSS $diffusions $gates right
draw::strip load_left n 1520 2000 VSS [lreverse $diffusions] [lreverse $gates] left
draw::strip load_centre n 1520 2000 VSS {LR VSS} {CG1} none

# diode units, 0.84/2: the load array's order without its reference units
set diode_order {B 4 B 3 B 4 2 B B 4 B 3 B 4 B B}
set diode_drains {B DR 1 DR 2 DR 3 DR 4 DR}
lassign [unit_side $diode_order $diode_drains] diffusions gates
draw::strip diode_right n 840 2000 VSS $diffusions $gates right
draw::strip diode_left n 840 2000 VSS [lreverse $diffusions] [lreverse $gates] left
draw::strip diode_centre n 840 2000 VSS {DR VSS} {CG1} none

# bit 0 of both arrays, a single unit each, between the code-gate switches
draw::strip load_lsb n 760 2000 VSS {LR VSS} {CG0} none
draw::strip diode_lsb n 420 2000 VSS {VSS DR} {CG0} none

# ------------------------------------------------------------------ code-gate switches
# each bit's gate node passes VGR through the NMOS and is pulled to VSS by the other
draw::strip gate_switch_low n 420 150 VSS \
    {VGR CG0 VSS CG1 VGR} \
    {T0  TB0 TB1 T1} none
draw::strip gate_switch_high n 420 150 VSS \
    {VGR CG2 VSS CG3 VGR CG4 VSS} \
    {T2  TB2 TB3 T3  T4  TB4} none
draw::strip gate_switch_p_a p 420 150 VDD {CG0 VGR CG1} {TB0 TB1} none
draw::strip gate_switch_p_b p 420 150 VDD {CG2 VGR CG3} {TB2 TB3} none
draw::strip gate_switch_p_c p 420 150 VDD {CG4 VGR} {TB4} none

# ------------------------------------------------------------------ amplifiers
# Each input pair shares its tail node between its two devices, with the tail
# source beside. Every tail, the ISP diode and the shift sources copy ISP.
# The shift and VBN loops' pairs are longer and the shift loop's mirror is
# larger, as in the schematic.
foreach {amp ina inb out pair_w pair_l mirror_w mirror_l} {
    ref   NBS   VCTRL VGR 16000 350 1000  500
    shift VCTRL DRS   ISN  8000 700 2000 1000
    tail  RNS   VCTRL VBN  8000 700 1000  500
} {
    set tail TAIL_[string toupper $amp]
    set da DA_[string toupper $amp]
    draw::strip pair_$amp plvt $pair_w $pair_l VDD [list $da $tail $out] [list $ina $inb] none
    draw::strip tail_$amp p 8000 500 VDD [list VDD $tail] {ISP} none
    draw::strip tail_mirror_$amp n $mirror_w $mirror_l VSS [list $da VSS $out] [list $da $da] none
}

# symmetric amplifier of the VBP loop
draw::strip pair_load plvt 16000 350 VDD {DA_LOAD TAIL_LOAD DB_LOAD} {VCTRL LRS} none
draw::strip tail_load p 16000 500 VDD {VDD TAIL_LOAD} {ISP} none
draw::strip mirror_a_load n 1000 500 VSS {VGP VSS DA_LOAD VSS} {DA_LOAD DA_LOAD DA_LOAD} none
draw::strip mirror_b_load n 1000 500 VSS {DC_LOAD VSS DB_LOAD VSS DC_LOAD} \
    {DB_LOAD DB_LOAD DB_LOAD DB_LOAD} none
draw::strip mirror_p_load p 1000 500 VDD {VGP VDD DC_LOAD VDD} {DC_LOAD DC_LOAD DC_LOAD} none
draw::strip isp_diode p 16000 500 VDD {VDD ISP} {ISP} none

# well taps within the row, whose middle lies too far from the ring for latch-up
draw::tap amp_tap_a ntap 16000 VDD
draw::tap amp_tap_b ntap 16000 VDD

# ------------------------------------------------------------------ start-up and enable, PMOS
draw::strip startup_pullup p 420 8000 VDD {VDD SUM REL} {ENB ENB} none
draw::strip enable_p p 1000 150 VDD {ISP VDD VBP} {EN EN} none

# ------------------------------------------------------------------ replica loads
# All VBP-gated loads, the VBP diode among them, share one diffusion. The
# shift sources of the replicas stand beside the loads.
draw::strip shift_source_a p 6000 500 VDD {GLR VDD GDR} {ISP ISP} none
draw::strip shift_source_b p 6000 500 VDD {GRN VDD GRH} {ISP ISP} none
draw::strip replica_diodes p 650 150 VDD {LR VDD DR} {GLR GDR} none
draw::strip replica_cell_diodes p 650 150 VDD {RN VDD RN} {GRN GRN} none
draw::strip replica_tuning p 1430 150 VDD {LR VDD RN VDD VBP VDD} {VBP VBP VBP VBP VBP} none
draw::strip replica_cross p 5670 150 VDD {RN VDD RN} {GRH GRH} none

# slice units of the replica half-cell, each bit centred
set slices {4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 0 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4}
set diffusions VDD
set gates {}
set index 0
foreach bit $slices {
    lappend gates GT$bit
    lappend diffusions [expr {$index % 2 ? "VDD" : "RN"}]
    incr index
}
draw::strip replica_slices p 420 840 VDD $diffusions $gates none

# ------------------------------------------------------------------ NMOS
draw::strip replica_input n 4500 720 VSS {RT RN RT} {VDD VDD} none
draw::strip replica_tail n 10000 1000 VSS {VSS RT VSS RT VSS} {VBN VBN VBN VBN} none
draw::strip shift_sink_a n 4000 1000 VSS {GLR VSS GDR} {ISN ISN} none
draw::strip shift_sink_b n 4000 1000 VSS {GRN VSS GRH} {ISN ISN} none
draw::strip follower n 40000 1000 VSS {VDD NF} {NA} none
draw::strip follower_sink n 3420 2000 VSS {NF VSS} {VGR} none
draw::strip amp_bias n 6840 2000 VSS {VSS ISP} {VGR} none
draw::strip vbp_driver n 8000 1000 VSS {VSS VBP} {VGP} none
draw::strip startup_sense n 2000 1000 VSS {VSS REL} {VGR} none
draw::strip startup_follower n 2000 500 VSS {VDD VGR} {REL} none
draw::strip startup_kick n 2000 500 VSS {ISP VSS} {REL} none
draw::strip enable_n_a n 1000 150 VSS {VGR VSS ISN} {ENB ENB} none
draw::strip enable_n_b n 1000 150 VSS {VGP VSS VBN} {ENB ENB} none
draw::strip enable_n_c n 1000 150 VSS {REL VSS} {ENB} none

# substrate taps within the tall row, which lies too far from the ring for latch-up
draw::tap big_tap_a ptap 40000 VSS
draw::tap big_tap_b ptap 40000 VSS

# ------------------------------------------------------------------ resistors
# One straight segment per schematic resistor. The NB end of xrb and the NA
# end of xr1 face the risers, because wiring on these high-impedance nodes
# costs the reference loop its phase margin; NF and VDD take the far ends.
draw::resistor divider_a 350 177000 {{NA NB}}
draw::resistor divider_b 350 123000 {{NF NB}}
draw::resistor reference 1000 55000 {{NA VDD}}
draw::resistor shift 350 100000 {{LR GLR} {DR GDR} {RN GRN} {VDD GRH}}

# ------------------------------------------------------------------ floorplan
draw::row amp      600  tail_ref pair_ref tail_shift pair_shift amp_tap_a isp_diode \
                        amp_tap_b pair_load tail_load pair_tail tail_tail
draw::row pmisc    1000 startup_pullup gate_switch_p_a gate_switch_p_b gate_switch_p_c enable_p \
                        mirror_p_load
draw::row loads    1000 shift_source_a replica_diodes replica_tuning replica_cross \
                        replica_cell_diodes shift_source_b
draw::row slices   0    replica_slices
draw::row nmos     1000 startup_sense startup_follower startup_kick tail_mirror_ref tail_mirror_shift \
                        shift_sink_a replica_input follower_sink big_tap_a follower big_tap_b \
                        replica_tail shift_sink_b vbp_driver amp_bias mirror_a_load mirror_b_load tail_mirror_tail \
                        enable_n_a enable_n_b enable_n_c
draw::row load     600  load_left load_centre load_right
draw::row diode    600  diode_left diode_centre diode_right
draw::row switch   600  gate_switch_low load_lsb diode_lsb gate_switch_high
draw::row divider  1000 divider_a
draw::row feedback 1500 divider_b reference
draw::row shift    1500 shift

draw::region amp     VDD VDD {amp pmisc}
draw::region replica VDD VDD {loads slices}
draw::region nmos    {}  VSS {nmos}
draw::region array   {}  VSS {load diode switch}
draw::region poly    {}  VSS {divider feedback shift}

# ------------------------------------------------------------------ ring ties
draw::tie amp_well     amp     top    VDD
draw::tie replica_well replica top    VDD
draw::tie nmos_sub     nmos    bottom VSS
draw::tie array_sub    array   bottom VSS
draw::tie poly_sub     poly    bottom VSS

# ------------------------------------------------------------------ loop capacitors
draw::capacitor vgr VGR VSS 30000 left  amp     3000
draw::capacitor isn ISN VSS 30000 right amp     5000
draw::capacitor vgp VGP VSS 20000 left  nmos    2000
draw::capacitor vbp VBP VDD 10000 right nmos    2000
draw::capacitor vbn VBN VSS 20000 right nmos   15000
draw::capacitor divider NB NA 12000 left nmos  24000

# ------------------------------------------------------------------ output
# load reads an existing .mag, so an earlier run's cell is removed first and
# the new drawing is not painted over the old one.
file delete -force $cell.mag
load $cell -force
draw::build $cell
save $cell.mag
gds write $cell.gds
quit -noprompt
