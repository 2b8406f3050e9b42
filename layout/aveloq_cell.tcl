# ==============================================================================
# aveloq_cell.tcl   Magic drawing of the differential delay cell
# ==============================================================================
# Run by Magic in the output folder: writes aveloq_cell.mag and aveloq_cell.gds.
# Sizes are in nm and follow spice/aveloq_cell.spice and spice/aveloq_slice.spice.

source [file join [file dirname [info script]] draw.tcl]

set cell aveloq_cell

# ------------------------------------------------------------------ nets
draw::pairs {OUTP OUTN  INP INN  GD2P GD2N  GD3P GD3N  GD4P GD4N}

draw::ports {VDD VSS INP INN OUTP OUTN VBN VBP VNW T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0}

# ------------------------------------------------------------------ cross-coupled pair
# xccp A, xccn B, in A A B B B B A A with the drains OUTP, OUTN, OUTN, OUTP
draw::strip cross p 3500 150 VNW \
    {VDD  OUTP VDD  OUTN VDD  OUTN VDD  OUTP VDD} \
    {OUTN OUTN OUTP OUTP OUTP OUTP OUTN OUTN}

# ------------------------------------------------------------------ base load
# xbdp and xbtp as two fingers each
draw::strip loadp p 2430 150 VDD \
    {VDD  OUTP VDD  OUTP VDD} \
    {OUTP OUTP VBP  VBP}
draw::mirror loadn loadp

# ------------------------------------------------------------------ trim slices
# One unit is diode then tuning device, VDD to the output and back. The bits
# are interleaved so that each has its centroid at the middle of the array.
set slices {4 3 1 4 2 0 4 1 3 4}
set diffusions VDD
set gates {}
foreach bit $slices {
    lappend diffusions OUTP VDD
    lappend gates [expr {$bit < 2 ? "VDD" : "GD${bit}P"}] GT$bit
}
draw::strip slicep p 420 150 VDD $diffusions $gates
draw::mirror slicen slicep

# ------------------------------------------------------------------ gate switches, PMOS
# pull-up and transmission PMOS of each diode gate share the gate node
draw::strip switchp p 420 150 VDD \
    {VDD GD4P OUTP GD3P VDD GD2P OUTP} \
    {T4  TB4  TB3  T3   T2  TB2} left
draw::mirror switchn switchp
draw::strip switcht p 420 150 VDD \
    {VDD GT0 VBP GT1 VDD GT2 VBP GT3 VDD GT4 VBP} \
    {T0  TB0 TB1 T1  T2  TB2 TB3 T3  T4  TB4} left

# ------------------------------------------------------------------ input pair and tail
# xinp A, xinn B, in A A B B B B A A around the shared TAIL
draw::strip pair n 1000 150 VSS \
    {TAIL OUTN TAIL OUTP TAIL OUTP TAIL OUTN TAIL} \
    {INP  INP  INN  INN  INN  INN  INP  INP}
draw::strip tail n 2000 500 VSS \
    {VSS TAIL VSS TAIL VSS} \
    {VBN VBN  VBN VBN}

# ------------------------------------------------------------------ gate switches, NMOS
draw::strip nswitchp n 420 150 VSS {GD4P OUTP GD3P} {T4 T3} none
draw::strip nswitch2p n 420 150 VSS {OUTP GD2P} {T2} none
draw::mirror nswitchn nswitchp
draw::mirror nswitch2n nswitch2p
draw::strip nswitcht1 n 420 150 VSS {GT0 VBP GT1} {T0 T1} none
draw::strip nswitcht2 n 420 150 VSS {GT2 VBP GT3} {T2 T3} none
draw::strip nswitcht3 n 420 150 VSS {GT4 VBP} {T4} none

# ------------------------------------------------------------------ floorplan
draw::row cross   0    cross
draw::row load    1000 loadp loadn
draw::row slice   1000 slicep slicen
draw::row switch  600  switchp switcht switchn
draw::row pair    0    pair
draw::row tail    0    tail
draw::row nswitch 600  nswitchp nswitch2p nswitcht1 nswitcht2 nswitcht3 nswitch2n nswitchn

draw::region cross VNW VNW {cross}
draw::region load  VDD VDD {load slice switch}
draw::region nmos  {}  VSS {pair tail nswitch}

# ------------------------------------------------------------------ ring ties
draw::tie cross_well cross bottom VNW
draw::tie load_well  load  top    VDD
draw::tie substrate  nmos  bottom VSS

# ------------------------------------------------------------------ output
# load reads an existing .mag, so an earlier run's cell is removed first and
# the new drawing is not painted over the old one.
file delete -force $cell.mag
load $cell -force
draw::build $cell
save $cell.mag
gds write $cell.gds
quit -noprompt
