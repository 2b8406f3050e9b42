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
quit -noprompt
