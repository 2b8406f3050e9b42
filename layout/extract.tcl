# ==============================================================================
# extract.tcl   Magic extraction of a drawn cell for LVS or PEX
# ==============================================================================
# Runs beside CELL.gds, with CELL and MODE (lvs or pex) set in the environment.

set cell $env(CELL)
set mode $env(MODE)
gds read $cell.gds
load $cell
select top cell
extract do local
extract no resistance
if {$mode eq "lvs"} {
    extract no capacitance
    extract no coupling
} else {
    extract do capacitance
    extract do coupling
}
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
if {$mode eq "lvs"} {
    ext2spice lvs
} else {
    ext2spice cthresh 0
    ext2spice rthresh 0
}
ext2spice -o $cell.$mode.spice

# Magic names a res_high_po of one of the kit's fixed widths by the kit's
# wrapper of that width, which calls the generic device. The schematics use the
# generic device, so the wrapper names are replaced by it and its width.
set file [open $cell.$mode.spice]
set netlist [read $file]
close $file
foreach {suffix width} {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73} {
    regsub -all "sky130_fd_pr__res_high_po_$suffix " $netlist "sky130_fd_pr__res_high_po w=$width " netlist
}
set file [open $cell.$mode.spice w]
puts -nonewline $file $netlist
close $file
quit -noprompt
