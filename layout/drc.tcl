# ==============================================================================
# drc.tcl   Magic full-rule DRC of a drawn cell
# ==============================================================================
# Runs beside CELL.gds, with CELL set in the environment.

set cell $env(CELL)
gds read $cell.gds
load $cell
select top cell
expand
drc euclidean on
drc style drc(full)

# A marker lies beside its shape, so the checked area reaches past the cell.
box grow center 10um
drc check
drc catchup

set count 0
units microns
foreach {why boxes} [drc listall why] {
    foreach area $boxes {
        puts "DRC $why at $area"
        incr count
    }
}
puts "DRC COUNT $count"
if {$count > 0} {
    exit 1
}
quit -noprompt
