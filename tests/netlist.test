# ==============================================================================
# netlist.test   Junction areas and multipliers in the product netlists
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here    [file dirname [file normalize [info script]]]
set root    [file dirname $here]
set cases   [file join $here cases]
set checker [file join $root scripts check_netlist.tcl]
source $checker

# Problems with paths relative to the given folder, one a line
proc problems {folder pattern} {
    set previous [pwd]
    cd $folder
    try {
        lassign [netlist::check [lsort [glob $pattern]]] problems devices
    } finally {
        cd $previous
    }
    return [join $problems \n]
}

proc write_case {name text} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------

test rule-1.1 {one finger: 0.29 um of diffusion on each side} -body {
    dict map {key value} [netlist::junctions 2.0 1] {format %.4g $value}
} -result {ad 0.58 as 0.58 pd 4.58 ps 4.58}

test rule-1.2 {two fingers: drain on the inner strip} -body {
    dict map {key value} [netlist::junctions 4.0 2] {format %.4g $value}
} -result {ad 0.58 as 1.16 pd 4.58 ps 9.16}

test rule-1.3 {three fingers: two strips each} -body {
    dict map {key value} [netlist::junctions 3.0 3] {format %.4g $value}
} -result {ad 0.58 as 0.58 pd 5.16 ps 5.16}

test rule-1.4 {four fingers: two drain strips, three source strips} -body {
    dict map {key value} [netlist::junctions 4.0 4] {format %.4g $value}
} -result {ad 0.58 as 0.87 pd 5.16 ps 7.74}

# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

test checker-1.1 {every planted fault is found and every good device passes} -body {
    problems $cases junctions.spice
} -result {junctions.spice:38: xwide in junctions: ad = 11.6, expected 4.06 for w = 14
junctions.spice:38: xwide in junctions: as = 11.6, expected 4.06 for w = 14
junctions.spice:38: xwide in junctions: pd = 80.58, expected 28.58 for w = 14
junctions.spice:38: xwide in junctions: ps = 80.58, expected 28.58 for w = 14
junctions.spice:41: xhigh in junctions: ad = 0.3, expected 0.29 for w = 1
junctions.spice:43: xbare in junctions: no ad, as, pd, ps
junctions.spice:45: xshort in junctions: no l, ps
junctions.spice:47: xsplit in junctions: ad = 1.16, expected 0.58 for w = 4, nf = 2
junctions.spice:47: xsplit in junctions: pd = 8.58, expected 4.58 for w = 4, nf = 2
junctions.spice:47: xsplit in junctions: ps = 8.58, expected 9.16 for w = 4, nf = 2
junctions.spice:49: xparam in junctions: w = {wn} is not a plain number
junctions.spice:51: xhalf in junctions: nf = 1.5 is not a whole number of at least 1
junctions.spice:53: xcopy1 in junctions: m = 2 on subcircuit unit, whose copies would share one mismatch draw
junctions.spice:54: xcopy2 in junctions: mult = 4 on subcircuit unit, whose copies would share one mismatch draw}

test checker-1.2 {every MOSFET of the case is counted} -body {
    lindex [netlist::check [list [file join $cases junctions.spice]]] 1
} -result 16

test checker-1.3 {the command line lists the faults and exits with 1} -body {
    set code [catch {exec [info nameofexecutable] $checker \
        [file join $cases junctions.spice]} output options]
    list $code [lindex [dict get $options -errorcode] 0] [lindex [split $output \n] end-1]
} -result {1 CHILDSTATUS {1 netlists, 16 MOSFETs, 14 problems}}

test checker-2.1 {a missing netlist fails} -body {
    netlist::check [list [file join $cases absent.spice]]
} -returnCodes error -match glob -result {cannot read *absent.spice: no such file}

test checker-2.2 {a continuation with nothing before it fails} -setup {
    set path [write_case orphan.spice "* title\n+ w=1 l=0.15\n"]
} -body {
    netlist::check [list $path]
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*orphan.spice:2: continuation line with nothing to continue}

# ------------------------------------------------------------------------------
# Product netlists
# ------------------------------------------------------------------------------

test netlist-1.1 {the product netlists hold MOSFETs to check} -body {
    set paths [glob -nocomplain -directory [file join $root spice] *.spice]
    list [expr {[llength $paths] > 0}] \
        [expr {[lindex [netlist::check $paths] 1] > 0}]
} -result {1 1}

test netlist-1.2 {every instance in spice/ keeps the junction and multiplier rules} -body {
    problems $root spice/*.spice
} -result {}

cleanupTests
