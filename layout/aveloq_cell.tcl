# ==============================================================================
# aveloq_cell.tcl   Magic drawing of the differential delay cell
# ==============================================================================
# Run by Magic in the output folder: writes aveloq_cell.mag and aveloq_cell.gds.
# Sizes are in nm and follow spice/aveloq_cell.spice, spice/aveloq_slice.spice
# and spice/aveloq_shift.spice.

source [file join [file dirname [info script]] draw.tcl]

set cell aveloq_cell

# ------------------------------------------------------------------ nets
draw::pairs {OUTP OUTN  INP INN  GP GN}

draw::ports {VDD VSS INP INN OUTP OUTN VBN VBP ISN ISP GT4 GT3 GT2 GT1 GT0}

# The ring nodes' risers keep a free position on each side, because a riser
# beside its complement or a bias line added several fF to every ring node.
draw::spaced {OUTP OUTN INP INN}

# ------------------------------------------------------------------ loads
# Every load is four fingers a side in A A B B B B A A, A on OUTP.
set outputs {VDD OUTP VDD OUTN VDD OUTN VDD OUTP VDD}
draw::strip cross p 5670 150 VDD $outputs {GN GN GP GP GP GP GN GN}
draw::strip diode p 650 150 VDD $outputs {GP GP GN GN GN GN GP GP}
draw::strip tuning p 1430 150 VDD $outputs {VBP VBP VBP VBP VBP VBP VBP VBP}

# ------------------------------------------------------------------ trim slices
# One device of every slice in a strip, bit 0 in the middle and each bit
# centred on it. Two rows of strips hold the two devices of each slice.
set slices {4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 0 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4}
set diffusions VDD
set gates {}
set index 0
foreach bit $slices {
    lappend gates GT$bit
    lappend diffusions [expr {$index % 2 ? "VDD" : "OUTP"}]
    incr index
}
draw::strip slice_upper_p p 420 840 VDD $diffusions $gates
draw::mirror slice_upper_n slice_upper_p
draw::strip slice_lower_p p 420 840 VDD $diffusions $gates
draw::mirror slice_lower_n slice_lower_p

# ------------------------------------------------------------------ shift
draw::strip shift_source p 6000 500 VDD {GP VDD GN} {ISP ISP} none
draw::strip shift_sink n 4000 1000 VSS {GP VSS GN} {ISNF ISNF} none
draw::resistor shift 350 100000 {{OUTP GP} {OUTN GN}}

# ------------------------------------------------------------------ input pair and tail
# xinp A, xinn B, in A A B B B B A A around the shared TAIL
draw::strip pair n 4500 720 VSS \
    {TAIL OUTN TAIL OUTP TAIL OUTP TAIL OUTN TAIL} \
    {INP  INP  INN  INN  INN  INN  INP  INP}
draw::strip tail n 10000 1000 VSS {VSS TAIL VSS TAIL VSS TAIL VSS TAIL VSS} \
    {VBNF VBNF VBNF VBNF VBNF VBNF VBNF VBNF}

# well taps beside the tuning loads, the middle of the load region, and
# substrate taps beside the tail, both too far from the rings for latch-up
draw::tap tuning_tap_a ntap 1430 VDD
draw::tap tuning_tap_b ntap 1430 VDD
draw::tap tail_tap_a ptap 10000 VSS
draw::tap tail_tap_b ptap 10000 VSS

# ------------------------------------------------------------------ bias filters
draw::resistor filter_vbn 350 20000 {{VBN VBNF}}
draw::resistor filter_isn 350 50000 {{ISN ISNF}}

# ------------------------------------------------------------------ floorplan
draw::row cross   0    cross
draw::row diode   0    diode
draw::row tuning  1000 tuning_tap_a tuning tuning_tap_b
draw::row upper   1000 slice_upper_p slice_upper_n
draw::row lower   1000 slice_lower_p slice_lower_n
draw::row source  0    shift_source
draw::row pair    0    pair
draw::row tail    1000 shift_sink tail_tap_a tail tail_tap_b
draw::row shift   0    shift
draw::row filter  1500 filter_vbn filter_isn

# Each region stays low enough for every diffusion to lie within 15 um of its ring.
# The input pair sits next to the poly region, and the shift resistors below
# the filters, so the ring nets drop to the ring's gap over the shortest way
# and the shift resistor ends share no channel with the filter ends.
draw::region load  VDD VDD {cross diode tuning source}
draw::region slice VDD VDD {upper lower}
draw::region nmos  {}  VSS {tail pair}
draw::region poly  {}  VSS {filter shift}

# ------------------------------------------------------------------ ring ties
draw::tie load_well  load  top    VDD
draw::tie slice_well slice top    VDD
draw::tie nmos_sub   nmos  bottom VSS
draw::tie poly_sub   poly  bottom VSS

# ------------------------------------------------------------------ capacitors
# OUTP and OUTN on the top plates; the bottom plates' wiring loads GP and GN
draw::capacitor shift_p    OUTP GP   7000  left  load 2000
draw::capacitor shift_n    OUTN GN   7000  right load 4500
draw::capacitor filter_vbn VBNF VSS  15000 left  nmos 2000
draw::capacitor filter_isn ISNF VSS  12000 right nmos 5500

# ------------------------------------------------------------------ output
# load reads an existing .mag, so an earlier run's cell is removed first and
# the new drawing is not painted over the old one.
file delete -force $cell.mag
load $cell -force
draw::build $cell
save $cell.mag
gds write $cell.gds
quit -noprompt
