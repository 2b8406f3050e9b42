#!/usr/bin/env tclsh
# ==============================================================================
# all.tcl   tcltest driver for the project test files
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5

set here    [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    aveloq_tests_[pid]]
file mkdir $scratch
tcltest::configure -testdir $here -tmpdir $scratch {*}$argv

# The last cleanup holds the totals of every file just before tcltest
# resets them, so they are kept here for the closing line.
set totals {0 0 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [list $numTests(Total) $numTests(Passed) $numTests(Failed)]
}

set fileErrors [tcltest::runAllTests]
file delete -force $scratch
lassign $totals total passed failed
puts "$passed passed, $failed failed"

# A file that dies before its tests, or a run with no tests, also fails
if {$fileErrors || $failed > 0 || $total == 0} {
    exit 1
}
exit 0
