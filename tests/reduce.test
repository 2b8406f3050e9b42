# ==============================================================================
# reduce.test   Parallel transistors merged for simulation
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases]
source [file join $root scripts reduce.tcl]

proc reduced {name} {
    global cases
    return [split [string trim [reduce::netlist [list [file join $cases $name]]]] \n]
}

# The lines of one subcircuit in the reduced case
proc body {name} {
    set lines [reduced reduce.spice]
    set first [lsearch -regexp $lines "^\\.subckt $name\\M"]
    set last  [lsearch -start $first -regexp $lines {^\.ends}]
    return [lrange $lines $first+1 $last-1]
}

# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------

test merge-1.1 {three copies, one with drain and source exchanged, become one} -body {
    lsearch -inline -all [body pair] xa*
} -result {{xa1 OUT A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3 m=3 mult=3} {xa4 OUT A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.15 pd=1.3 ps=1.3}}

test merge-1.2 {another gate, length or model is kept apart} -body {
    llength [lsearch -all [body pair] xb*]
} -result 3

test merge-1.3 {a device with all four nets on one is dropped, one with its own body kept} -body {
    lsearch -all -inline -regexp [body pair] {^xd}
} -result {{xd2 VDD VDD VDD VNW sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58}}

test merge-1.4 {devices already multiplied and other elements pass unchanged} -body {
    lsearch -all -inline -regexp [body pair] {^(xm|r|c)}
} -result {{xm1  OUT  A  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2} {xm2  OUT  A  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2} {r1   OUT  VDD  10k} {c1   OUT  VSS  1f}}

test merge-1.5 {the first definition of a subcircuit is the one used} -body {
    list [llength [lsearch -all [reduced reduce.spice] {.subckt slice *}]] [body slice]
} -result {1 {{xunita OUT GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2}}}

# ------------------------------------------------------------------------------
# Leaf subcircuits
# ------------------------------------------------------------------------------

test leaf-1.1 {three slices of two units become one device of six} -body {
    lsearch -all -inline [body pair] xs*
} -result {{xs1_xunita OUT A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 mult=6}}

test leaf-1.2 {a subcircuit with an inner net stays an instance} -body {
    lsearch -all -inline [body pair] xn*
} -result {{xn1  VDD  OUT  A  inner} {xn2  VDD  OUT  A  inner}}

test leaf-1.3 {an instance with the wrong number of nets fails} -body {
    reduce::netlist [list [file join $cases reduce_ports.spice]]
} -returnCodes error -result {xs1 gives 2 nets to slice of 3 ports}

# ------------------------------------------------------------------------------
# Broken input
# ------------------------------------------------------------------------------

test input-1.1 {a subcircuit without .ends fails} -body {
    reduce::netlist [list [file join $cases reduce_open.spice]]
} -returnCodes error -result {subcircuit open has no .ends}

test input-1.2 {a continuation with nothing before it fails} -body {
    reduce::netlist [list [file join $cases reduce_continued.spice]]
} -returnCodes error -match glob -result {*reduce_continued.spice: continuation with nothing before it}

test input-1.3 {a missing include fails} -body {
    reduce::netlist [list [file join $cases reduce_missing.spice]]
} -returnCodes error -match glob -result {couldn't open *reduce_absent.spice*}

test input-1.4 {a missing file fails} -body {
    reduce::netlist [list [file join $cases reduce_none.spice]]
} -returnCodes error -match glob -result {couldn't open *}

cleanupTests
